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
   MN2D, which MN2M mirrors onto V2. The cascoded PMOS pull-up MP2U and
   MP2C carries 3.1 uA at tt, which is also the current that charges Cm
   on a falling output.

Output stage (``affc_output``)
   gmf (MPF, from V1) and gm3 (MN3, from V2) form the push-pull output. Its
   quiescent current is the pull-up current times the gmf/replica ratio of
   20. MPF is drawn in fingers of 1.06 um, the width of its replica, so the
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
second      5.9 uA      replica and pull-up
output      54.6 uA     gmf and gm3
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
MP2R     gmf replica               1.06 x 1      0.75    2.79      8.9
MN2D/M   second-stage mirror       5 x 4         2       2.79      24.8
MP2U     V2 pull-up                5 x 3         2       3.08      15.7
MP2C     V2 pull-up cascode        5 x 3         0.5     3.08      23.5
MPF      gmf                       5.3 x 4       0.75    54.6      8.9
MN3      gm3                       5 x 4         0.5     54.6      15.9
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
c8ef4df, read from its ``build/signoff/affc/spec/values.csv`` and the supply
runs' logs. The loop bench breaks the feedback wire between OUT and INN with
a double injection, the input at VDD/2 + vcm.

===============  ======  =========  =========  ========
corner           vcm     gain (dB)  UGF (MHz)  PM (deg)
===============  ======  =========  =========  ========
tt               -0.15   95.43      2.73       88.59
tt               0       95.88      2.96       87.93
tt               +0.15   95.91      3.19       86.98
slow_cold        -0.15   97.22      2.29       90.80
slow_cold        0       97.98      2.53       90.71
slow_cold        +0.15   98.21      2.78       90.39
slow_hot         -0.15   88.10      1.53       91.44
slow_hot         0       88.31      1.63       91.47
slow_hot         +0.15   87.98      1.73       91.34
slow_hot_lowcap  -0.15   88.10      1.98       87.64
slow_hot_lowcap  0       88.31      2.12       86.93
slow_hot_lowcap  +0.15   87.98      2.26       85.93
fast_hot         -0.15   91.62      3.07       81.06
fast_hot         0       91.67      3.24       79.88
fast_hot         +0.15   91.09      3.39       78.55
fast_cold        -0.15   101.62     5.12       77.67
fast_cold        0       102.24     5.60       74.11
fast_cold        +0.15   102.37     6.02       70.42
===============  ======  =========  =========  ========

===============  =========  ========
corner           iq (uA)    vos (mV)
===============  =========  ========
tt               97.61      0.08
slow_cold        80.10      -0.51
slow_hot         83.31      -0.11
slow_hot_lowcap  83.31      -0.11
fast_hot         115.85     0.99
fast_cold        112.19     0.27
===============  =========  ========

Every loop and supply row holds at every locked corner and input level.
The least margins are 3.0 dB of gain at slow_hot (vcm +0.15 V), 0.53 MHz
of unity-gain frequency at slow_hot (vcm -0.15 V), 15.4 deg of phase margin
at fast_cold (vcm +0.15 V) and 64 uA of supply current at fast_hot. The
gain is the tightest row. It falls at the hot corners, where the output
stage gives gm3 times 25 kOhm in parallel with the output devices. The
crossings beyond the locked corners are in ``doc/crossings.rst`` and keep
every row too.

The unity-gain frequency is above the budget's 2.1 MHz at tt, and the phase
margin is higher than the study's, because gmf is small (21 um at L
0.75 um, 0.13 pF of gate capacitance with overlaps in a tt operating point
of MPF alone at VSG 0.55 V) and the pole at V1 lies far out.

Second methods
--------------

``tests/loop_check.test`` breaks the loop at tt and vcm 0 with a 1e12 H
inductor in the feedback wire and drives INN through a 1 F capacitor, and
compares T = -v(out)/v(inn) with the bench. In the run of that test at
commit c8ef4df the bench gave 95.877 dB, 2.964 MHz and 87.93 deg and the
break gave 95.877 dB, 2.957 MHz and 88.03 deg, inside 0.5 dB, 3 % and
2 deg. The same test sums the drain currents of the 37 instances on VDD in
an operating point and adds the reference. It gave 97.609 uA against the
supply bench's 97.609 uA.

Headroom
--------

``bin/notaffa headroom targets/paper.tcl`` runs an operating point at every
locked corner with the input at both step levels and prints the device with
the least VDS - VDSAT. Diode-connected devices are left out, because a
diode is saturated by construction and PSP's VDSAT of a weak-inversion diode
at 125 C lies above its VGS (MB0 at fast_hot). At commit c8ef4df it printed:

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
fast_hot         -0.15     MPC1    54.5
fast_hot         +0.15     MNB2    54.9
fast_cold        -0.15     MPS1    78.6
fast_cold        +0.15     MP2U    78.8
===============  ========  ======  =============

Every device keeps the 50 mV, but only just. The fold's sources and the V2
pull-up run short at slow_cold, where VCP puts X1 close to VDD, and the
feedback stage MPC1 and the mirror run short at fast_hot, where V1 rises
toward X1. V1 spans 0.49 V at slow_cold to 0.84 V at fast_hot, and the
window between the mirror's floor and the cascode's ceiling is only about
15 mV wider than that. A resize that moves V1, VCP or the level shift
should be checked with this command before anything else.

Limits of this design point
---------------------------

- The narrow devices MNCT (1 um), MNLS (2.2 um), MPCB (3.6 um), MP2R and
  MPF (1.06 um fingers) have fingers other than the 5 um of the gm/ID
  tables. Their lookup gives the width at the tables' current density, and
  their real gm/ID differs from it by the narrow-width effect.
- The offset over mismatch, the step, the supply rejection and the noise
  are not measured yet (row notaffa:benches).
- No layout exists, so every row is met on the schematic only and stays
  pending for the extracted netlist.
