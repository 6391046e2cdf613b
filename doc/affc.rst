The affc amplifier
==================

``affc`` is a three-stage amplifier with active-feedback frequency
compensation. It drives an off-chip load of 100 pF in parallel with
25 kOhm returned to mid-rail, from a 1.08 V to 1.32 V supply, and draws its
bias from a 5 uA reference current. It is built from the kit's
sg13_lv_nmos, sg13_lv_pmos and cap_cmim only. The design point below is
chosen by hand for the paper target (``targets/paper.tcl``). It is written
as the sizing dict that the size stage will later produce
(``sizing/paper.tcl``), and ``bin/notaffa netlist targets/paper.tcl`` turns
it into ``build/paper/affc.spice``, which is the schematic that sign-off
measures. Nothing is laid out yet.

Ports
-----

=====  =========  =====================================================
port   direction  function
=====  =========  =====================================================
INP    in         non-inverting input
INN    in         inverting input, on the mirror-diode side of the fold
OUT    out        output, push-pull
IBIAS  in         reference current, 5 uA sunk into the cell
VDD    supply     1.2 V nominal, 1.08 V to 1.32 V
VSS    supply     ground and substrate
=====  =========  =====================================================

IBIAS is the gate and drain of the diode MB0, one NMOS gate-source voltage
above VSS (0.22 V at tt, 0.29 V at slow_cold and 0.13 V at fast_hot in the
operating points of the design).

Circuit
-------

The netlist has one subcircuit a stage, with the node names used below.

Input stage (``affc_input``)
   An NMOS pair (M1A on INP, M1B on INN, 200/2 um each, gm/ID about 32)
   sits on the tail MT and folds into the PMOS sources MPS1 and MPS2. The
   PMOS cascodes MPC1 and MPC2 carry the folded current down into an NMOS
   cascode mirror. The mirror's diode side is D, on the INN side, and its
   output is V1. Its bottom devices MNB1 and MNB2 take their gate B from D
   through the level shift MNLS, which the diode MNLD loads, and both
   cascodes have their gate on D. The level shift keeps about one gate
   voltage across each bottom device, so the mirror needs no bias line of
   its own and its two sides run at equal VDS.

Feedback stage
   The V1-side cascode MPC1 is the feedback stage gma. Ca runs from OUT to
   its source X1, and MPC1 carries the feedback current into V1 as a
   common-gate buffer. gma/gm1 is 2.04 at tt (gm of MPC1 over gm of M1A in
   the tt operating point, 1.95 from the gm/ID lookup records), the
   lowpower strategy's value.

Second stage (``affc_second``)
   MP2R is a replica of gmf at 1/20, driven from V1 into the NMOS diode
   MN2D, which MN2M mirrors onto V2 at 4/3. The cascoded PMOS pull-up MP2U
   and MP2C carries 4.1 uA at tt, which is also the current that charges
   Cm on a falling output. The mirror ratio lets the pull-up carry a third
   more than the replica, so the negative slew holds at the slow corners
   without raising the output stage's current. With a ratio of 1 and
   3.1 uA in the pull-up the step bench gave 0.42 V/us at slow_hot.

Output stage (``affc_output``)
   gmf (MPF, from V1) and gm3 (MN3, from V2) form the push-pull output. Its
   quiescent current is the replica's current (0.69 of the pull-up
   current at tt, where MN2D and MN2M differ in VDS) times the gmf/replica
   ratio of 20. MPF is drawn in fingers of 1.06 um, the width of its replica, so the
   ratio is one of equal fingers. Cm runs from V2 to OUT.

Bias (``affc_bias``)
   Every branch is a ratio of IBIAS through the diode MB0 (L 8 um). MTR is
   a replica of the tail at the same size, cascoded by MTRC, and its current
   sets the fold sources through MPR, so the feedback stage's current (the
   source current less half the tail) follows the tail over the corners.
   The NMOS cascode bias VCN is two stacked diodes (MNCT, MNCB) and the PMOS
   cascode bias VCP is one long diode (MPCB).

Every NMOS mirror is cascoded or runs at matched VDS, with three
exceptions. The tail MT is a plain mirror, as planned, because its drain is
only 0.16 V above VSS at slow_cold with the input at 0.39 V. The sinks MNS0
and MNS1 are plain too. MNS0 feeds the branch that makes VCN, so a cascode
on VCN would give the bias a second, zero-current state. MNS1 feeds the VCP
diode, which sits at about 0.4 V at slow_cold and leaves no room for a
cascode. Both only set a gate voltage, and a 20 % error in their current
moves that voltage by a few mV.

Ca and Cm are arrays of unit cap_cmim cells, 10 um by 10 um, with the top
plate on X1 and V2 and the bottom plate on OUT, where its substrate
capacitance adds to the 100 pF load.

Design point
------------

The sizes were settled by running the operating point and the loop bench at
every locked corner and both step levels and moving one device at a time.
Each device in ``sizing/paper.tcl`` records its current at the tt operating
point and the gm/ID lookup (device, L, tt, 27 C, gm/ID, VDS and VSB of the
nearest characterised values) that gives its drawn width, as
``tclsh sizing/lookups.tcl paper`` finds it. The gm/ID column below is the
operating point's own (gm over ids). It differs from the lookup's where the
device's VDS or VSB lies between the characterised values. The stage
currents at tt are:

==========  ==========  ============================================
stage       current     branches
==========  ==========  ============================================
bias        14.8 uA     IBIAS and the four branches from VDD
input       22.4 uA     both fold sources and the level shift
second      6.9 uA      replica and pull-up
output      55.4 uA     gmf and gm3
==========  ==========  ============================================

=======  ========================  ============  ======  ========  ========
device   role                      W x count     L (um)  id (uA)   gm/ID op
=======  ========================  ============  ======  ========  ========
M1A/B    input pair                5 x 40        2       2.73      31.7
MT       tail                      5 x 12        8       5.48      20.2
MPS1/2   fold sources              5 x 10        2       10.26     15.7
MPC1/2   fold cascodes (gma)       5 x 8         0.5     7.53      23.5
MNC1/2   mirror cascodes           5 x 2         0.5     7.53      22.7
MNB1/2   mirror                    5 x 4         4       7.53      16.2
MNLS     level shift               2.2 x 1       2       1.86      15.4
MNLD     level shift diode         5 x 1         4       1.86      16.2
MP2R     gmf replica               1.06 x 1      0.75    2.83      8.8
MN2D     second-stage diode        5 x 3         2       2.83      23.3
MN2M     second-stage mirror       5 x 4         2       4.10      23.0
MP2U     V2 pull-up                5 x 4         2       4.10      15.7
MP2C     V2 pull-up cascode        5 x 4         0.5     4.10      23.5
MPF      gmf                       5.3 x 4       0.75    55.4      8.8
MN3      gm3                       5 x 4         0.5     55.4      15.8
=======  ========================  ============  ======  ========  ========

The table gives W of one instance and the number of repeated instances.
MPF's instances each have 5 fingers. The bias devices are in
``sizing/paper.tcl``. Ca is 36 units (5.46 pF at typ) and Cm 32 units
(4.85 pF), taken from the AC current of one unit in ngspice with cap_typ
(151.6 fF).

The systematic offset of the study (2 to 8 mV) came from a mirror whose two
sides ran at different VDS. Here the bottom devices of the mirror share
their gate and their cascodes share theirs, so both sides sit at the same
VDS, and the supply bench measures 0.08 mV at tt (OUT minus INP in unity
gain at mid-rail). Over the corners it stays within 1 mV (table below).

Measured on the schematic
-------------------------

The figures below come from ``signoff run signoff/affc.toml`` at commit
50bbeba, read from its ``build/signoff/affc/spec/values.csv`` and the
supply runs' logs. The loop bench breaks the feedback wire between OUT and
INN with a double injection, the input at VDD/2 + vcm.

===============  ======  =========  =========  ========
corner           vcm     gain (dB)  UGF (MHz)  PM (deg)
===============  ======  =========  =========  ========
tt               -0.15   95.80      2.82       90.48
tt               0       96.25      3.10       89.53
tt               +0.15   96.29      3.38       88.08
slow_cold        -0.15   97.50      2.33       92.40
slow_cold        0       98.28      2.60       92.30
slow_cold        +0.15   98.51      2.87       91.84
slow_hot         -0.15   88.52      1.56       92.79
slow_hot         0       88.75      1.67       92.76
slow_hot         +0.15   88.43      1.77       92.54
slow_hot_lowcap  -0.15   88.52      2.03       89.49
slow_hot_lowcap  0       88.75      2.20       88.55
slow_hot_lowcap  +0.15   88.43      2.37       87.17
fast_hot         -0.15   92.34      3.30       82.24
fast_hot         0       92.41      3.51       80.30
fast_hot         +0.15   91.84      3.69       78.16
fast_cold        -0.15   101.93     5.81       75.07
fast_cold        0       102.56     6.38       69.16
fast_cold        +0.15   102.71     6.79       64.25
===============  ======  =========  =========  ========

The step, supply-rejection and noise benches run in the same follower, the
step bench from VDD/2 - 0.15 V to VDD/2 + 0.15 V at 2 us and back at 12 us,
the supply-rejection bench with the input held at VDD/2, and the noise
bench with the input source as the noise input.

===============  ========  =========  ========  ===========  ===========  ========  ===========
corner           iq (uA)   vos (mV)   settle    slew         undershoot   PSRR      noise
                                      (us)      (V/us)       (mV)         (dB)      (nV/rtHz)
===============  ========  =========  ========  ===========  ===========  ========  ===========
tt               99.46     0.08       0.67      0.73         56.4         47.15     235.2
slow_cold        81.51     -0.51      0.77      0.56         39.8         46.12     220.7
slow_hot         85.13     -0.12      0.91      0.55         52.3         42.66     312.2
slow_hot_lowcap  85.13     -0.12      0.82      0.65         64.6         43.91     312.2
fast_hot         119.45    0.98       0.66      0.85         79.1         47.69     262.5
fast_cold        114.14    0.27       0.53      0.94         61.3         51.50     175.8
===============  ========  =========  ========  ===========  ===========  ========  ===========

Every binding row holds at every locked corner and input level. The least
margins are 3.4 dB of gain at slow_hot (vcm +0.15 V), 0.56 MHz of
unity-gain frequency at slow_hot (vcm -0.15 V), 9.3 deg of phase margin at
fast_cold (vcm +0.15 V) and 60.5 uA of supply current at fast_hot. The gain
is the tightest row. It falls at the hot corners, where the output stage
gives gm3 times 25 kOhm in parallel with the output devices. The crossings
beyond the locked corners are in ``doc/crossings.rst`` and keep every
binding row and both step rows too.

The unity-gain frequency is above the budget's 2.1 MHz at tt, and the phase
margin is higher than the study's, because gmf is small (21 um at L
0.75 um, 0.13 pF of gate capacitance with overlaps in a tt operating point
of MPF alone at VSG 0.55 V) and the pole at V1 lies far out. At the
worst locked corner for the unity-gain frequency (slow_hot, vcm -0.15 V)
the design gives 1.56 MHz times 100 pF over 85.1 uA, or 1,830 MHz pF/mA,
short of the 3,000 that we aim at.

The stretch rows settling and slew_neg hold at every locked corner, the
slew with the least margin (0.55 V/us at slow_hot). Supply rejection and
noise miss theirs at every corner, as the budget expected. Each falling
edge undershoots by 40 to 79 mV before it settles, while the rising edge
overshoots by less than 0.001 mV. The falling edge is the one that slews,
on the Cm-charging current, and the undershoot is its recovery. The study
saw 37 to 76 mV.

Offset and matching
-------------------

The offset comes from the first stage's three matched pairs: the input
pair, the fold's sources and the mirror's bottom devices. The last two
enter through their gm over gm1, so the loads count for more than the pair.
``bin/notaffa offset targets/paper.tcl`` sums the kit's Pelgrom terms
(A_VT of 3.9 mV um for the NMOS and 2.2 mV um for the PMOS, and the
mobility terms) with gm from the tt operating point, and runs 30
Monte Carlo samples of ``benches/offset.sp`` at tt with the seeds that
sign-off uses. At commit 50bbeba it printed:

===========  ===================  ==================
pair         sigma (mV)           share of variance
===========  ===================  ==================
M1A/M1B      0.276                7 %
MPS1/MPS2    0.579                29 %
MNB1/MNB2    0.867                65 %
total        1.078
===========  ===================  ==================

The 30 samples have a mean of 0.043 mV, which is the systematic part, and
a sigma of 0.867 mV, so 3 sigma is 2.60 mV. Sign-off's offset_3sigma row
reads 2.64 mV on the worse side of the mean in the same run of seeds,
which leaves 3.4 mV of the 6 mV row for the layout. The supply current of
the samples lies between 95.1 uA and 104.1 uA. The estimate lies 24 %
above the samples' sigma, which is within the spread of a sigma taken from
30 samples (about 13 %) and the terms that it leaves out (W and L
mismatch, the cascodes and the later stages).

The pair is 40 units of 5/2 um a device, 400 um2, where the budget allows
about 120 um2. We kept it. In weak inversion the wide pair runs at gm/ID
31.6, against about 29.5 for 60/2 um at the same current (the gm/ID table
at tt and L 2 um), so it gives gm1 and the unity-gain frequency 7 % more,
and the loads' share of offset and noise referred to the input falls with
it. A pair of 120 um2 would raise the estimated sigma by about 0.15 mV,
through its own term and the loss of gm1. The mirror dominates the
offset, and halving its part would take four times its 80 um2 a device.

Supply rejection and noise
--------------------------

The supply rejection is the first stage's gain from the input to V1. gmf is
a PMOS from VDD with its gate on V1, so V1 must carry the supply's ripple to
hold gmf's current, while the first stage's output is set against VSS by
its NMOS mirror. The loop makes V1 follow VDD by unbalancing the input
stage, and that input error is the ripple over the first stage's gain. In
a copy of the supply-rejection bench that also prints V1 and the gain from
the input to V1, run at tt on the netlist of commit 50bbeba, V1's ripple
equals VDD's within 0.01 dB,
and the rejection equals that gain within 0.01 dB: 53.6 dB at 100 Hz and
47.2 dB at 10 kHz, where the first stage's gain has begun to fall. At
slow_hot the two agree again, at 49.0 dB and 42.7 dB. Meeting 60 dB at
10 kHz would need about 13 dB more first-stage gain at 10 kHz, or a V1 that
follows VDD by itself, for example from a first-stage load referred to VDD.
The fold's headroom at 1.08 V leaves no room for either in this structure,
so we leave the row as a stretch miss.

The noise at 1 kHz is flicker noise of the first stage's loads. The
second method in ``tests/noise_check.test`` sums, by hand, the thermal and
flicker noise of the pair, the fold's sources and the mirror's bottom
devices, each referred to the input through its gm over gm1, with each
device's flicker constant taken from a one-transistor noise run at its own
tt bias. In a run of that test on the netlist of commit 50bbeba it gave
233.7 nV/rtHz against the bench's 235.2:

=========  =================  =================  ================
part       thermal (nV/rtHz)  flicker (nV/rtHz)  share of power
=========  =================  =================  ================
pair       15.2               24.9               1.6 %
sources    21.7               203.2              76.5 %
mirror     18.9               107.9              22.0 %
all        32.6               231.4
=========  =================  =================  ================

The sources run at gm/ID 15.7 with 10.3 uA, because they carry the fold's
cascode current for gma as well as the pair's, so their gm is 1.85 times
gm1. Meeting 60 nV/rtHz would need the noise power cut 15 times. At the
loads' present current density that is about 15 times their gate area,
some 1,500 um2 a device for the sources and 1,200 um2 for the mirror
(5,500 um2 in all, whose capacitance on X1 and on the mirror's gate would
also move the non-dominant poles), or a chopped input stage. Running the
loads at a lower gm/ID would cut their weight, but the fold keeps only
about 50 mV of headroom at slow_cold. The noise is worst at slow_hot
(312 nV/rtHz) and least at fast_cold (176 nV/rtHz).

Second methods
--------------

Each bench's figure is compared once with a second simulation or a hand
calculation by a test, at tt. The figures below come from runs of those
tests on the netlist of commit 50bbeba.

============  ==========================================  ===========  ===========  =========
bench         second method                               bench        second       tolerance
============  ==========================================  ===========  ===========  =========
loop          loop broken by 1e12 H, INN driven by 1 F    96.250 dB    96.250 dB    0.5 dB
loop          (same)                                      3.101 MHz    3.091 MHz    3 %
loop          (same)                                      89.53 deg    89.65 deg    2 deg
supply        drain currents of the 38 instances on VDD   99.464 uA    99.464 uA    1 %
step          own reading of the waveform, settling       0.6678 us    0.6678 us    2 %
step          own reading of the waveform, slew           0.7274 V/us  0.7274 V/us  2 %
offset        Pelgrom estimate against our Monte Carlo    0.867 mV     1.078 mV     x 1.5
offset        M1A widened by 4 units, shift of vos        +2.998 mV    +3.002 mV    x 1.5
psrr          transient, 10 mV at 10 kHz on VDD           47.153 dB    47.151 dB    1 dB
noise         output noise over the closed-loop gain      235.25       235.25       1 dB
noise         hand sum of the first stage                 235.25       233.71       x 1.5
============  ==========================================  ===========  ===========  =========

``tests/loop_check.test``, ``tests/step.test``, ``tests/offset.test``,
``tests/psrr_check.test`` and ``tests/noise_check.test`` hold them. The
step test also runs the bench on two behavioural stand-ins for ``affc``,
one slow on the rising edge and one on the falling edge, and sees the
bench pick the slower edge each time. The offset test widens M1B instead
as well and sees the offset move by the same amount the other way. The
noise figures are in nV/rtHz. The output noise over the gain is nearly the
bench's own input-referred noise, since the closed-loop gain at 1 kHz is
0.999996, and the hand sum takes its flicker constants from the same
transistor model, so it checks which devices carry the noise and how they
are weighted, not the kit's noise model.

Headroom
--------

``bin/notaffa headroom targets/paper.tcl`` runs an operating point at every
locked corner with the input at both step levels and prints the device with
the least VDS - VDSAT. Diode-connected devices are left out, because a
diode is saturated by construction and PSP's VDSAT of a weak-inversion diode
at 125 C lies above its VGS (MB0 at fast_hot). At commit 50bbeba it printed:

===============  ========  ======  =============
corner           vcm (V)   device  margin (mV)
===============  ========  ======  =============
tt               -0.15     MP2U    73.9
tt               +0.15     MP2U    74.0
slow_cold        -0.15     MPS2    51.7
slow_cold        +0.15     MP2U    53.1
slow_hot         -0.15     MP2U    70.9
slow_hot         +0.15     MP2U    71.0
slow_hot_lowcap  -0.15     MP2U    70.9
slow_hot_lowcap  +0.15     MP2U    71.0
fast_hot         -0.15     MNB2    56.9
fast_hot         +0.15     MNB2    54.9
fast_cold        -0.15     MPS1    78.6
fast_cold        +0.15     MP2U    78.8
===============  ========  ======  =============

Every device keeps the 50 mV, but only just. The fold's sources and the V2
pull-up run short at slow_cold, where VCP puts X1 close to VDD, and the
mirror runs short at fast_hot, where V1 rises toward X1. V1 spans 0.48 V at
slow_cold to 0.83 V at fast_hot (operating points at both step levels at
commit 50bbeba), and the
window between the mirror's floor and the cascode's ceiling is only about
15 mV wider than that. A resize that moves V1, VCP or the level shift
should be checked with this command before anything else.

Limits of this design point
---------------------------

- The narrow devices MNCT (1 um), MNLS (2.2 um), MPCB (3.6 um), MP2R and
  MPF (1.06 um fingers) have fingers other than the 5 um of the gm/ID
  tables. Their lookup gives the width at the tables' current density, and
  their real gm/ID differs from it by the narrow-width effect.
- Supply rejection and noise miss their stretch rows by a wide margin
  (see above), and the negative slew holds its stretch row by only 9 % at
  slow_hot.
- The pair takes 400 um2 a device against the budget's 120 um2 (see
  Offset and matching).
- No layout exists, so every row is met on the schematic only and stays
  pending for the extracted netlist.
