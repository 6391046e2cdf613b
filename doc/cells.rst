Cells of the AFFC amplifier
===========================

The first two cells of ``affc`` are the ones whose matching depends most on
the drawing: the input pair and the two compensation capacitors. Both are
drawn by Magic Tcl scripts in ``layout/`` with the kit's device generators,
from the same sizing dict as the amplifier's netlist (``sizing/paper.tcl``
for the paper target), so that a resize redraws them. Each script draws one
group of that dict, and the cell's own dict in ``cells/`` holds only the
group's name and the few choices that the sizes cannot settle.

affc_pair
---------

The input pair is the sizing group named in ``cells/affc_pair.dict``
(``group pair``), which must hold exactly two nmos devices of equal w, l, nf
and count. In ``sizing/paper.tcl`` these are M1A (gate INP, drain X1) and
M1B (gate INN, drain X2), each 40 units of 5 um / 2 um with nf 1, source
TAIL and bulk VSS. Every unit is its own kit sg13_lv_nmos with one finger,
and the same script draws any size that the sizing dict asks for within
these limits, or stops with one line that names the device and key:

- finger width 1 um to 10 um, L 0.13 um to 8 um, 4 to 48 units a device;
- an even count, so that every row holds the same number of units of each
  device, and nf 1.

The arrangement dict holds nothing else but ``end_dummies`` (1 to 4
dummies at each row end, 1 by default). Rows, pitches and tracks are
derived, and ``lib/pair.tcl`` holds that derivation for both the layout
script and the schematic writer.

Arrangement
~~~~~~~~~~~

The units stand in two or four rows, with the dummies at both ends of every
row. We take four rows only when the count splits into four and the ringed
group then stays within 36 um in its shorter direction (LU.b asks for every
NMOS diffusion within 20 um of a tie, and the ring is the only tie), and
only when four rows give the outline that is closer to square. Otherwise
the pair takes two rows. The amplifier's pair takes four rows of 20 units.

With N units of each device a row, a row reads A B A B ... for its first N
places. For even N the second half mirrors the first, so the row is
symmetric about its centre (A B A B B A B A for N = 4). For odd N the row
simply alternates. Every second row exchanges the two devices. Both
devices therefore have the same number of units in every row and one
common centroid in x and y, and for odd N the pair of rows supplies the
symmetry that a single row cannot. The drain of every unit faces the
nearer row end.

The gate contacts of row 0 face the top of the ring and those of row 1 face
down, so rows 0 and 1 share one source/drain channel between them, and in
four rows rows 1 and 2 share one gate channel. Each row has its own two
drain tracks (Metal2) in the channel, the nearer of them over the ends of
its source and drain strips, and the two rows share the TAIL track in the
middle. Each row has its own two gate tracks. Drain and gate tracks never
share a channel. The Metal1 strips of a unit run straight down (or up) to
their track, and the gate strap runs from the pad to its track.

Every second row exchanges its tracks as well: row 0 takes X1 on the track
nearer its units and INP on the gate track nearer its units, row 1 takes X2
and INN there. Five Metal3 straps (X1, INP, TAIL, INN, X2) stand at the
centre of the rows, mirrored about the centre column, and run the full
height of the cell, so that every strap crosses every track. For even N a
half turn of the cell about its centre, with the nets of the two devices
exchanged, maps every unit, track and strap onto its counterpart, which
``tests/pair.test`` checks.

The dummies have drain, source and gate on one Metal1 plate that runs into
the ring. One closed ptap ring (0.6 um of Activ under Metal1 with contacts
along every side) surrounds the group and is the VSS port.

Pitches
~~~~~~~

The pitches follow from the size of the unit and from the kit's rules. The
unit is placed as the kit's generator places it: its source and drain
strips stand ``L/2 + gate_to_diffcont`` from the gate centre, its Activ ends
``diff_surround`` and half a contact beyond them, and its gate contact
stands ``gate_to_polycont`` beyond the Activ. These come from the
generator's own rule set in the kit's ``ihp-sg13g2.tcl``, which
``lib/pair.tcl`` reads. The layout script compares the first unit that the
kit draws with the size that these rules give and stops when they differ.
The other spacings are the kit's DRC rules, as ``layout::rule`` lists them.

==================  ===========================================  =========
quantity            derived from                                 at 5/2 um
==================  ===========================================  =========
column pitch        Activ width and space; Metal1 strips with    2.89 um
                    the wide-line space beside a dummy's plate;
                    gate pads; Via1 space
track pitch         Metal2 width and space, Via1 space           0.42 um
opposite rows       Via1 with both end caps and Metal1 space,    0.48 um
                    where strips of two rows meet
first s/d track     inside the Activ, one via and end cap        0.22 um
                    beyond the strip end
first gate track    one via and end cap beyond the pad edge      0.29 um
Metal3 strap pitch  via with end caps, Metal3 space              0.51 um
ring gap, x         Activ space, pSD to N+ Activ                 0.21 um
ring gap, y         gate strap end and Metal1 wide-line space    1.08 um
==================  ===========================================  =========

A gate strap is lengthened where its pad alone would leave Metal1 under its
least area, which is the case at L = 0.13 um.

Ports
~~~~~

The ports are named by the nets of the sizing dict, in this order:

=====  =========  ============================================
port   layer      function
=====  =========  ============================================
INP    Metal3     gate of the first device (M1A), top edge
INN    Metal3     gate of the second device (M1B), top edge
X1     Metal3     drain of the first device, top edge
X2     Metal3     drain of the second device, top edge
TAIL   Metal3     common source, top edge
VSS    Metal1     ptap ring and dummies, left edge
=====  =========  ============================================

The schematic ``cells/affc_pair.spice`` is generated by
``tclsh cells/affc_pair_spice.tcl sizing/paper.tcl`` with one instance a
unit and one a dummy (every terminal on VSS), and ``tests/pair.test``
checks that the committed file is what the script writes.

Extracted figures
~~~~~~~~~~~~~~~~~

``signoff run signoff/affc.toml --only drc,lvs,pex`` at commit 1d42722
passed drc, lvs (88 devices and 6 ports) and pex for the pair drawn from
``sizing/paper.tcl``. The cell is 65.05 um by 28.04 um (1824 um2, pSD of
the ring included), and its wiring is 413.7 fF. The couplings of the
extracted netlist between the pair's nets are:

=============  ========
nets           fF
=============  ========
X1 to INN      2.377
X2 to INP      2.377
X1 to INP      16.96
X2 to INN      16.96
X1 to X2       51.52
X1 to TAIL     50.34
X2 to TAIL     50.34
INP to INN     67.75
=============  ========

The same run checked the ends of the sizes in ``cells/sizes.dict``, drawn
by the same script, and both passed drc, lvs and pex:

==================  ====================  ====  ===============  ============
cell                units a device        rows  box (um)         X1 to INN,
                                                                 X2 to INP
==================  ====================  ====  ===============  ============
affc_pair_smallest  4 of 1 um / 0.13 um   2     7.59 x 6.78      0.097 fF
affc_pair           40 of 5 um / 2 um     4     65.05 x 28.04    2.377 fF
affc_pair_largest   48 of 10 um / 8 um    2     445.97 x 24.78   9.399 fF
==================  ====================  ====  ===============  ============

The drawing before this one gave 0.74 fF from X1 (then D1) to INN against
1.31 fF from X2 (then D2) to INP. Note that X1 now carries about 127 fF of
wiring in all, most of it to X2 and TAIL along the 57 um source/drain
channels. At the plan's rate of about 0.4 deg of phase margin for 30 fF on
X1, that is about 1.7 deg.

affc_caparray
-------------

Ca and Cm are the two capacitors of the sizing dict's group ``caps``, CA and
CM in ``sizing/paper.tcl``. Both are arrays of 10 um by 10 um cap_cmim units,
36 for Ca and 32 for Cm. The kit's model gives 151.6 fF a unit (1.5 fF/um2 of
area and 0.04 fF/um of perimeter), so Ca is 5.458 pF and Cm 4.851 pF, the
dict's ``c``. The bottom plate (Metal5) of both is OUT, which is driven, and
the top plates take X1 (Ca) and V2 (Cm). The script ``layout/affc_caparray.tcl``
draws the group that ``cells/affc_caparray.dict`` names, and that dict holds
nothing else but the number of dummy rings (1). Every length of the drawing is
derived from the unit and the kit's rules in ``lib/caparray.tcl``, which the
schematic writer loads as well.

Arrangement
~~~~~~~~~~~

The core holds the N units of both capacitors in rows and columns that are
derived from the counts so that the core is as near square in um as whole
rows allow:

- columns = ceil(sqrt(N * pitch_y / pitch_x)),
- rows = ceil(N / columns),
- columns = ceil(N / rows), the fewest columns for those rows.

The core is filled column by column from the top left, first with the
capacitor that comes first in the sizing dict (CA) and then with the second
(CM). Ca therefore stands left of and above Cm in every row and column, and
the boundary between them is a staircase. The last step leaves fewer empty
places than rows, and these stand at the foot of the last column, where they
are drawn as dummies tied to the ring on their right. One ring of dummy units
with both plates on VSS surrounds the core and serves both capacitors.

For the amplifier's 68 units this gives a core of 8 rows by 9 columns with 4
empty places, so the array holds 110 units, 42 of them dummies. The staircase
keeps the coupling between the feedback path (Ca) and the Miller path (Cm)
small, because each row's top-plate bus and each column's bottom-plate lane
runs over units of one capacitor only. The price is that the centroids of Ca
and Cm lie about 50 um apart, so a process gradient shifts their ratio,
which in the AFFC loop moves Q slightly.

The pitch is the largest of the spaces below, rounded up to the 5 nm grid.
For the 10 um unit it is 11.80 um across and 12.71 um up, set by the Metal5
plates in both directions.

================================  ============================================
term                              rule
================================  ============================================
Metal5 plate and its space        MIM.c (0.6 um at the sides), Via4 in the
                                  margin above and below the MIM at MIM.i
                                  (0.81 um) with one row of cuts, then the
                                  Metal5 space for the widest plate or frame
                                  side (M5.b, M5.e, M5.f)
TopMetal1 plate and its space     TM1.a, TM1.b, and a TopVia2 landing
MIM to another unit's TopMetal1   MIM.e
MIM space                         MIM.b
TopMetal2 bands                   TM2.a, TM2.b, TV2.a with TV2.c and TV2.d
================================  ============================================

MIM.i (Via4 to MIM) and the 1.17 um from TopVia1 to the MIM contact come
from the kit's Magic rules, since the KLayout deck does not check them.

Routing
~~~~~~~

Every unit has its own Metal5 plate, and its top plate reaches TopMetal1
through the MIM contact over the whole MIM. Each row holds one TopMetal2 band
over the middle of its units, 2 um wide. Ca's part of the band runs left to
the X1 spine and Cm's part runs right to the V2 spine, so in a row that holds
both the two parts meet end to end, 2 um apart. TopVia2 joins the band to
each unit's TopMetal1 plate.

Each column holds one Metal4 lane as wide as the Metal5 plate, under the
units. Ca's part runs up to a Metal4 spine above the array, Cm's part down
to a spine below, and Via4 joins each unit's plate in its margins. When both
capacitors have one bottom net, as in the amplifier, a Metal4 strap under
the right side of the frame joins the two spines into one port. When the
bottoms differ, each spine is a port of its own.

The Metal5 plates of the dummies are joined into one frame, and their
TopMetal1 plates into one TopMetal1 ring, which reaches down to the cell's
lower edge over the Metal4 spine. A row of TopVia1 outside the left and right
sides of the frame ties the two to VSS together.

Limits
~~~~~~

The script draws every size that the limits below allow and refuses any
other size with one line that names the key, for example
``affc_caparray: cap CM unit w: 25 um is above 20 um``.

==========================  =================================================
key                         drawn
==========================  =================================================
cap unit w, l               1.14 um (MIM.a) to 20 um, on the 5 nm grid, and
                            at least 1.3 um2 of MIM (MIM.f), so the smallest
                            unit is 1.14 um by 1.145 um
cap count                   10 to 60 units a capacitor
group                       exactly two capacitors with the same unit
cap pins                    two different top nets; no plate on VSS and no
                            bottom on the other capacitor's top
dummy_rings                 1 or 2
==========================  =================================================

The smallest side comes from the netlist check's ``unit_min`` (1.14 um), and
``tests/caparray.test`` holds it equal to the kit's MIM width. A 1.14 um
square is refused because its 1.2996 um2 fails MIM.f in the kit's deck.

Ports
~~~~~

The ports take the sizing dict's nets, in the order below. They are labelled
at the cell's edge, each on one metal layer.

======  ==========  =============  ============================================
port    layer       edge           function
======  ==========  =============  ============================================
X1      TopMetal2   left           top plate of Ca
V2      TopMetal2   right          top plate of Cm
OUT     Metal4      lower          bottom plates of Ca and Cm
VSS     TopMetal1   lower          both plates of every dummy
======  ==========  =============  ============================================

With two bottom nets, Ca's bottom is labelled on the upper spine and Cm's on
the lower spine, and both come before VSS. In ``affc`` the array faces the
transistors with its V2 side.

The schematic ``cells/affc_caparray.spice`` is written by
``tclsh cells/affc_caparray_spice.tcl sizing/paper.tcl`` from the same group
and the same derivation of rows and columns, one instance a unit and a
dummy. ``tests/caparray.test`` checks that the committed file is what the
script writes, that each capacitor's count times the unit from the kit's
model is the dict's ``c`` within 0.1 %, and that every pair of counts from 10
to 60 gives a staircase with fewer empty places than rows.

The array has no substrate tie of its own, so the extracted plates couple to
a node ``untied_substrate``, which the extracted netlist returns to ground. In
``affc`` that node is the VSS substrate, tied by the rings of the transistor
groups.

Sign-off and extraction
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/affc.toml --only drc,lvs,pex`` at commit 70f661d gave
for the amplifier's array:

=====  ===================================================================
check  result
=====  ===================================================================
drc    pass, no violation
lvs    pass, 110 devices and 4 ports match (X1 V2 OUT VSS)
pex    pass, 667 fF of wiring
area   18,298.71 um2 (140.22 um by 130.50 um)
=====  ===================================================================

The area is within the budget of about 19,000 um2 for the 68 units with
their ring. ``tests/faults/cmim_spacing.patch`` moves the lower left dummy
until its MIM is 0.4 um from its neighbour. Applied to a clone of the same
commit, it made drc fail on MIM.b only, and ``signoff run signoff/affc.toml
--only faults`` passed both faults.

``tests/cases/caparray/ac.cir`` drives the extracted array at 100 kHz, first
both top plates with OUT and VSS grounded, then X1 alone, then every port but
VSS. ``tclsh tests/all.tcl -file caparray.test`` at commit 70f661d, which
extracts the array with ``signoff extract`` and runs the deck in ngspice 45,
passed 15 tests and gave:

==========================  ==========  ==================================
figure                      extracted   units of the kit's model
==========================  ==========  ==================================
Ca (X1 to OUT and ground)   5.567 pF    36 units of 151.6 fF = 5.458 pF
Cm (V2 to OUT and ground)   4.958 pF    32 units of 151.6 fF = 4.851 pF
X1 to V2                    7.59 fF
X1 to VSS and substrate     52.3 fF
V2 to VSS and substrate     56.0 fF
==========================  ==========  ==================================

Ca and Cm lie 2.0 % and 2.2 % above the unit sums. Of Ca's 109 fF, 57 fF is
wiring from X1 to OUT in parallel with Ca, and 52 fF loads X1 to ground,
mostly where the X1 bands cross the dummy ring and along the X1 spine. The
tests hold Ca and Cm within 3 % above the unit sums and the coupling of the
top plates below 10 fF.

Other sizes were drawn by hand at commit 70f661d from copies of
``sizing/paper.tcl`` with the unit and the counts changed, each as a cell
of its own with its schematic from ``affc_caparray_spice.tcl``, and checked
with ``signoff run --only drc,lvs,pex`` on a scratch configuration. Every
one passed drc, lvs and pex:

==================  ==============  =====  ======  =========  ========  =========
unit w by l (um)    Ca, Cm units    rows   cols    pitch um   dummies   area um2
==================  ==============  =====  ======  =========  ========  =========
1.14 by 1.145       10, 10          4      5       3.90 4.00  22        1,002
20 by 20            60, 60          10     12      21.8 22.7  48        87,086
7.5 by 5            36, 32          9      8       9.14 7.35  42        8,629
20 by 1.14          10, 60          18     4       21.8 4.00  50        11,757
1.14 by 20          60, 10          4      18      3.90 22.7  50        12,215
10 by 10            36, 32          8      9       11.8 12.7  42        18,299
==================  ==============  =====  ======  =========  ========  =========

The last row had Cm's bottom on another net, so LVS matched 5 ports. Ten
further sizes with units and counts drawn at random in the allowed ranges
passed as well.

Sizes
-----

Sizing may ask either cell for any size within the limits above, so both
scripts were run over a grid of sizes outside CI with
``tclsh doc/size_sweep.tcl`` at commit 9fcfd37. For each size it writes the
paper sizing with the pair's or the array's sizes changed
(``cells/sizes.tcl --sizes``), draws the cell, writes its schematic with the
cell's generator, and runs ``signoff run --only drc,lvs`` on all drawn sizes.
The pairs were judged in one run. Each cap array was judged in a run of its
own, because the kit's recommended rule MIM.gR bounds the MIM area of a
whole chip, and in one run it added up the arrays of every size (a first
sweep failed every array on MIM.gR and nothing else). The run took 4 min.

The pair was drawn with M1A and M1B of equal size:

=================  ============================  ============================
finger width um    L um                          units a device
=================  ============================  ============================
1, 2.5, 5, 10      0.13, 0.5, 2, 8               4, 16, 40, 48
5                  2                             6, 10
=================  ============================  ============================

All 66 sizes passed drc and lvs. The array was drawn with both capacitors
on one unit:

=============================================  ===============================
unit w by l um                                 Ca, Cm units
=============================================  ===============================
1.14 by 1.145, 2 by 2, 5 by 5, 10 by 10,       10 and 10, 36 and 32, 60 and 60
20 by 20, 1.14 by 20, 20 by 1.14, 5 by 10,
7.5 by 5
10 by 10                                       10 and 60, 60 and 10
=============================================  ===============================

All 29 sizes passed drc and lvs. The sizes just past the limits were
refused before anything was drawn, each with one line that names the key:

==========================  ==================================================
size                        refusal
==========================  ==================================================
pair, w 10.5 um             ``device M1A w/nf: a finger of 10.5 um is wider
                            than 10 um`` (the sizing dict's own check)
pair, L 0.12 um             ``device M1A l: 0.12 um is below 0.13 um`` (the
                            sizing dict's own check)
array, 1.14 by 1.14 um      ``cap CA unit: w 1.14 l 1.14 is 1.2996 um2, below
                            the kit's 1.3 um2``
array, 1.13 by 2 um         ``cap CA unit w: 1.13 um is below 1.14 um`` (the
                            sizing dict's own check)
array, 20.5 by 20 um        ``cap CA unit w: 20.5 um is above 20 um``
array, 9 units of Ca        ``cap CA count: 9 is below 10``
array, 61 units of Cm       ``cap CM count: 61 is above 60``
==========================  ==================================================

No size of the grid was both drawn and failed, so none is a listed miss.

Results
-------

``signoff run signoff/affc.toml``, whole, in the project's folder at commit
9fcfd37 ended ``SIGNOFF OPEN`` with only the specification rows of ``affc``
open, so no cell is signed off yet. It judged both cells and the four cells
at the ends of their sizes (``cells/sizes.dict``):

======================  =====  =====================  =========  ========
cell                    drc    lvs                    wiring fF  area um2
======================  =====  =====================  =========  ========
affc_pair               pass   88 devices, 6 ports    413.7      1,824
affc_pair_smallest      pass   12 devices, 6 ports    18.06      51.46
affc_pair_largest       pass   100 devices, 6 ports   1,742      11,051
affc_caparray           pass   110 devices, 4 ports   667        18,299
affc_caparray_smallest  pass   42 devices, 4 ports    54.76      1,001.9
affc_caparray_largest   pass   168 devices, 4 ports   2,119      87,086
======================  =====  =====================  =========  ========

The wiring is pex's figure, extracted with capacitance only, as for every
cell but ``affc``.

Both planted faults were caught in the same run: cmim_spacing (one dummy
moved so that the MIM space is 0.4 um) failed drc, and ring_removed failed
the own ring check ``make rings``. ``make rings`` and ``make centroid``
pass on the pair and its two sizes, and ``tests/rings.test`` and
``tests/centroid.test`` run both checks on them. ``make centroid`` at
commit 3cd4046 printed, for the amplifier's pair:

====  =====  ==================  ============
dev   units  centroid x, y um    units a row
====  =====  ==================  ============
M1A   40     32.495, 13.99       10 10 10 10
M1B   40     32.495, 13.99       10 10 10 10
====  =====  ==================  ============

Ring check on kit layouts
-------------------------

To see how the own ring check ``checks/rings`` judges devices drawn by the
kit rather than by our own test scripts, we drew 29 single-device layouts with the kit's Magic generators
(``sg13_lv_nmos`` and ``sg13_lv_pmos``). ``tests/cases/rings_kit/draw.tcl``
writes them into ``build/tests/rings_kit/``, one GDS with one top cell each,
and each has a dict of one group named after the layout. Twenty use the
generator alone, with and without its guard ring and with some of the ring's
contact sides switched off. Nine use a device without guard ring and a ring
painted in the script (0.6 um of tap, 0.3 um of contacts, 0.5 um of Metal1,
1 um from the device), so that gaps, wrong tap kinds, missing contacts and a
separate NWell can be drawn.

Before judging, we read every layout with ``tests/cases/rings_kit/survey.py``
(KLayout), which lists the gates, the closed taps around them, the contacts
and Metal1 on each tap and, for ntap, whether the ring's NWell is the one the
pmos sits in. A group should pass when a closed tap of its kind surrounds all
its gates, carries contacts under Metal1 on each of its four sides and, for
ntap, lies in the pmos NWell. Metal1 need not close. The rule asks for
contacts on every side, as the generator draws its guard ring by default,
because a side that is tied only through the tap from another side holds
the substrate or the well beside the devices less firmly. The expected
verdicts are recorded in ``tests/cases/rings_kit/truth.txt``, and
``tests/rings_kit.test`` runs the check on each layout and compares the exit
status and the group named in its output.

The check's verdicts below are from ``tclsh tests/all.tcl -file
rings_kit.test`` at commit e447491, which ended with 30 passed and 0 failed.
The contents are from ``survey.py`` on the layouts of that run. In the device
column, guard 1 means the generator's guard ring with contacts on all four
sides, and a hand ring is the painted ring described above.

===================  ====================================  ========================================  ========  =====
layout               device and options                    what it holds                             expected  check
===================  ====================================  ========================================  ========  =====
n_guard_w5_l1        nmos w 5 l 1 nf 1, guard 1            closed ptap, 42 contacts, closed Metal1   pass      pass
n_guard_w2_l05_nf4   nmos w 2 l 0.5 nf 4, guard 1          closed ptap, 40 contacts, closed Metal1   pass      pass
n_guard_w1_l013_nf2  nmos w 1 l 0.13 nf 2, guard 1         closed ptap, 18 contacts, closed Metal1   pass      pass
n_guard_w10_l2_nf2   nmos w 10 l 2 nf 2, guard 1           closed ptap, 92 contacts, closed Metal1   pass      pass
n_guard_m2           nmos w 3 l 0.5 nf 1 m 2, guard 1      closed ptap around both units, 52         pass      pass
                                                           contacts, closed Metal1
p_guard_w5_l1        pmos w 5 l 1 nf 1, guard 1            closed ntap in the pmos NWell, 42         pass      pass
                                                           contacts, closed Metal1
p_guard_w2_l05_nf4   pmos w 2 l 0.5 nf 4, guard 1          closed ntap in the pmos NWell, 40         pass      pass
                                                           contacts, closed Metal1
p_guard_w1_l013_nf2  pmos w 1 l 0.13 nf 2, guard 1         closed ntap in the pmos NWell, 18         pass      pass
                                                           contacts, closed Metal1
p_guard_w4_l2_nf3    pmos w 4 l 2 nf 3, guard 1            closed ntap in the pmos NWell, 70         pass      pass
                                                           contacts, closed Metal1
n_guard_left         nmos w 2 l 0.5 nf 2, guard 1, grc     closed ptap, 8 contacts on the left side  fail      fail
                     gtc gbc 0                             only, closed Metal1
n_guard_sides        nmos w 2 l 0.5 nf 2, guard 1, gtc     closed ptap, 16 contacts left and right,  fail      fail
                     gbc 0                                 closed Metal1
n_guard_cut_metal    nmos w 2 l 0.5 nf 2, guard 1,         closed ptap, 28 contacts, Metal1 only     pass      pass
                     full_metal 0                          over the contacts
n_guard_nocont       nmos w 2 l 0.5 nf 2, guard 1, glc     closed ptap under closed Metal1, no       fail      fail
                     grc gtc gbc 0                         contacts
p_guard_right        pmos w 2 l 0.5 nf 2, guard 1, glc     closed ntap in the pmos NWell, 8          fail      fail
                     gtc gbc 0                             contacts on the right side only
p_guard_topbottom    pmos w 2 l 0.5 nf 2, guard 1, glc     closed ntap in the pmos NWell, 12         fail      fail
                     grc 0                                 contacts top and bottom
p_guard_nocont       pmos w 2 l 0.5 nf 2, guard 1, glc     closed ntap in the pmos NWell, no         fail      fail
                     grc gtc gbc 0, full_metal 0           contacts, no Metal1
n_bare_w5_l1         nmos w 5 l 1 nf 1, guard 0            no tap                                    fail      fail
n_bare_w2_l05_nf4    nmos w 2 l 0.5 nf 4, guard 0          no tap                                    fail      fail
p_bare_w5_l1         pmos w 5 l 1 nf 1, guard 0            no tap                                    fail      fail
p_bare_w2_l05_nf4    pmos w 2 l 0.5 nf 4, guard 0          no tap                                    fail      fail
n_hand_ring          nmos w 2 l 0.5 nf 2, hand ptap ring   closed ptap, 56 contacts, closed Metal1   pass      pass
n_hand_gap           nmos w 2 l 0.5 nf 2, hand ptap ring   ptap open at the gap                      fail      fail
                     with a 0.4 um gap
n_hand_ntap          nmos w 2 l 0.5 nf 2, hand ntap ring   closed ntap, 56 contacts, around an nmos  fail      fail
                     in its own NWell
n_hand_nocont        nmos w 2 l 0.5 nf 2, hand ptap ring   closed ptap under closed Metal1, no       fail      fail
                     without contacts                      contacts
p_hand_ring          pmos w 2 l 0.5 nf 2, hand ntap ring,  closed ntap in the pmos NWell, 60         pass      pass
                     one NWell over device and ring        contacts, closed Metal1
p_hand_gap           pmos w 2 l 0.5 nf 2, as p_hand_ring   ntap open at the gap                      fail      fail
                     with a 0.4 um gap
p_hand_ptap          pmos w 2 l 0.5 nf 2, hand ptap ring   closed ptap, 60 contacts, around a pmos   fail      fail
                     outside the NWell
p_hand_own_well      pmos w 2 l 0.5 nf 2, hand ntap ring   closed ntap, 72 contacts, in an NWell     fail      fail
                     1.5 um out, in its own NWell          apart from the pmos NWell
p_hand_nocont        pmos w 2 l 0.5 nf 2, as p_hand_ring   closed ntap in the pmos NWell under       fail      fail
                     without contacts                      closed Metal1, no contacts
===================  ====================================  ========================================  ========  =====

The check gave the expected verdict on all 29 layouts. It passed the
generator's guard ring in every size we drew, also with Metal1 cut to the
contact strips, and it failed every layout without a tap. It reported the
failures as follows:

=====================================  ==============================================
layouts                                message of ``checks/rings``
=====================================  ==============================================
n_guard_left, p_guard_right            ring not contacted on three sides (named)
n_guard_sides, p_guard_topbottom       ring not contacted on two sides (named)
n_guard_nocont, p_guard_nocont,        ring not contacted
n_hand_nocont, p_hand_nocont
n_bare_*, p_bare_*                     ring missing: no ptap (ntap) around its gates
n_hand_gap, p_hand_gap                 ring open
n_hand_ntap, p_hand_ptap               wrong ring kind
p_hand_own_well                        ring not in the devices' NWell
=====================================  ==============================================

Before the check was rewritten to ask for contacts and for the devices'
NWell, at commit 4b76066, it passed the four layouts without contacts and
p_hand_own_well, and the four layouts contacted on only some sides were
then expected to pass.
