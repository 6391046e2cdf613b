Design review
=============

The AFFC amplifier was planned as a three-stage amplifier with an NMOS input
pair in weak inversion, a Miller-compensated high-gain path, a feedforward
output stage and an active feedback stage through Ca. The plan went through
two design reviews before the circuit was built. The first worked its cases
with single-device ngspice probes, the kit's mismatch library and a numeric
loop-gain model. The second worked from the plan and the specification
alone. Of its cases only the lowpower ratio (S4) could be evaluated with what
is built so far, by ``doc/lowpower_ratio.tcl``. The bridge gain of S5 was
recomputed by hand (1 + 45 kOhm / 7.5 kOhm = 7). The other cases bind parts
that are not built yet and enter as rules below.

Each case below is either fixed in the design rules or still open. The last
column names the test or run that covers it. Where that test does not exist
yet, it names the step of the work order that adds it, and the matching row
stays in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A 20 uA first stage at gm/ID 4.7 left the tail sink with no voltage
       across it (tail node below ground at tt and slow_cold with the input
       at mid-rail). The feedback stage at gm/ID 6.3 had the same fault.
     - serious
     - Input pair at about 3 uA a side and gm/ID of 16 or more, feedback
       stage at about 10 uA. Sizing holds 0.15 V or more across the tail and
       sink devices at slow_cold.
     - ``bin/notaffa headroom`` and ``tests/headroom.test``
       headroom-paper-keeps (every device that is not diode-connected keeps
       50 mV at every locked corner and both step levels); step 5 (sizing
       headroom test)
   * - R2
     - With a fixed cascode bias on the NMOS pair no bias value works at
       both slow_cold and fast_hot over the 0.3 V step.
     - serious
     - The cascode bias follows the input common mode, or the stage is
       folded. Every device keeps 50 mV of VDS - VDSAT at every corner and
       both step levels, and V1 stays at 0.58 V or more at slow_cold.
     - ``bin/notaffa headroom`` at both step levels (the stage is folded,
       see F1); step 5 (saturation test in sizing), step 6 (step bench)
   * - R3
     - In the follower connection of the feedback stage, w0 and Q do not
       depend on gma or Ca, so the paper's relations cannot come from it.
     - serious
     - The paper's model is derived on its own and its relations are kept
       as theory tests. Our own feedback-stage connection is pinned, derived
       with C1, C2 and the mirror, and checked with ``.pz`` before sizing.
     - ``tests/paper.test`` (the paper's model derived on its own in
       ``doc/derivation.rst``, both strategies held to the paper,
       paper-pz-* and paper-full-* against ngspice ``.pz`` and ``.ac`` of
       Fig. 1 from ideal elements);
       step 4 (our connection and its ``.pz`` check)
   * - R4
     - The ideal lowpower point gives 60 deg at w = GBW but 56.6 deg at the
       real crossover, and parasitic poles take it lower, below the 55 deg
       row and outside the 5 deg prediction window.
     - serious
     - Crossover and phase margin are predicted at the exact crossover of
       the full macro-model. pm_target is a crossover figure (62 deg for the
       paper target).
     - step 6 (prediction check at tt), step 8 (loop bench at
       slow_hot_lowcap)
   * - R5
     - At ss, 125 C, -15 % reference and wcs capacitors the crossover falls
       to about 0.98 MHz, and no corner covered that case.
     - serious
     - slow_hot uses wcs passives and slow_hot_lowcap uses bcs. Tables are
       characterised over temperature. gm1/Ca is sized for 1.75 MHz at tt.
     - ``tests/gmid_check.test`` gmid_check-temp-order and
       gmid_check-temp-taken (tables at -40, 27 and 125 C); signoff
       gbw/schematic at slow_hot; step 8 (loop bench after extraction)
   * - R6
     - A sizing that applies the Butterworth conditions while reporting
       lowpower agrees with its own ``.pz`` run and passes every row.
     - serious
     - The ``.pz`` poles are also held to the figures that the named
       strategy demands, taken from the target and the theory.
     - step 4 (fault butterworth_as_lowpower)
   * - R7
     - A ring check that reads the drawing script's own ring list passes
       when a ring is deleted or forgotten.
     - serious
     - ``checks/rings`` reads the device groups from the ``group`` keys of
       the sizing dict, which the drawing code never writes, and searches
       the GDS for a closed tap ring of the right kind around each group.
     - ``tests/rings.test`` (present, missing, open and wrong-kind rings,
       uncontacted taps, rings merged with device diffusion, ntap rings in
       an NWell of their own, the seal ring, unlisted groups, groups of one
       size, nested rings in both orders, the GDS, dict and tool input
       cases, rings-affc-pair and the smallest and largest sizes);
       ``tests/rings_kit.test`` (29 layouts drawn
       by the kit's generators, table in ``doc/cells.rst``); fault
       ring_removed in ``signoff/affc.toml``
   * - R8
     - The DC-gain budget counted gmf in the gain path and gave the output
       stage 30 dB, leaving 2 to 3 dB of margin at the hot corners.
     - minor
     - Output stage budgeted at 20 dB from gm3 alone. Stages 1 and 2 sized
       for 80 dB at tt. Sizing checks the gain at every corner.
     - signoff dc_gain/schematic at every locked corner and input level;
       step 8 (loop bench after extraction)
   * - R9
     - MIM arrays with a dummy ring and the kit's MIM spacing and Metal5
       enclosure need far more than the first area budget.
     - minor
     - Area budget rewritten for unit arrays with one shared dummy ring.
     - area of affc_caparray from signoff (``doc/cells.rst``); spec row
       area at step 8
   * - R10
     - Noise and PSRR miss their rows by a wide margin as budgeted, and the
       negative slew needs 2.6 uA or more in the Cm-charging branch.
     - minor
     - Noise and PSRR stay stretch rows that print their figures. The
       Cm-charging branch gets 2.6 uA or more.
     - signoff stretch rows settling, slew_neg, psrr and noise on the
       schematic at every locked corner (``doc/affc.rst``; the pull-up
       carries 4.1 uA at tt); step 8 (stretch rows after extraction)
   * - R11
     - ngspice ignores a temperature set before ``reset``, a failed
       ``meas`` exits 0, tclsh exits 0 after failed tests, and a test under
       a tool constraint is skipped.
     - minor
     - One deck per corner, temperature and L with ``.temp``. Parsers fail
       on a missing figure and on any Error line. ``tests/all.tcl`` exits
       non-zero on a failed or skipped test.
     - ``tests/driver.test`` (all.tcl exits non-zero on a failed, skipped
       or erroring test file and when no test ran); ``tests/verdict.test``
       (the CI verdict refuses a failed test, a skipped test and SIGNOFF
       FAIL or ERROR); ``tests/results.test`` results-figures-1 to -4
       (missing, garbled and empty figure, Error line);
       ``tests/gmid.test`` gmid-make-temperature and
       ``tests/gmid_check.test`` gmid_check-temp-taken (125 C against
       27 C)
   * - R12
     - Halving the feedback-stage width moves the phase margin only 2.6
       deg, inside the prediction window.
     - minor
     - The fault patches the netlist writer while the layout is drawn from
       sizing, so LVS catches it.
     - step 8 (fault fbs_width_half)
   * - R13
     - Work items were days long, and every fault was gathered at the end.
     - serious
     - Items of about three hours, each ending with CI green. Each fault
       lands with the part it tests.
     - the issue list
   * - R14
     - Project rows for next-release items block every release of the
       first amplifier.
     - minor
     - None. The pending list holds every planned item until it is built,
       and signoff does not judge the project's own rows.
     - none

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - Sizing and sign-off run only the locked corners, so a target whose
       supply, temperature or ibias range is wider (1.0 V, 150 C) can print
       SIGNOFF PASS and lose its first stage on the chip.
     - serious
     - Each target is sized and benched at corners built from its own
       supply, temperature and ibias (plus and minus 15 %) besides the
       locked five. A target whose ranges go past the locked corners is
       reported as not signed off.
     - ``tests/target.test`` (target validation, target-corners-* and
       target-check-* for the target's corners and the not-signed-off
       marks); step 5 (sizing at the target's corners), row notaffa:sizing
   * - S2
     - No corner measures the phase margin cold with bcs capacitors, where
       the weak-inversion input pair gains most gm, and the crossings ran
       only the supply bench, which prints no margin.
     - serious
     - The crossings run the loop and step benches, add ss and ff at -40 C
       with bcs passives, and run first on the schematic at step 6.
     - ``doc/crossings.rst`` (loop, supply and step benches on the
       schematic at the crossings); step 12 (extracted layout); row
       notaffa:crossings
   * - S3
     - The target has no bandwidth key, so the 2.0 MHz is fixed in the
       code, and a chip that needs another speed is sized wrongly without a
       message.
     - serious
     - A required key ``gbw_min`` (MHz, lowest unity-gain frequency over
       the target's corners) sizes gm1/Ca and is checked against the
       predicted crossover. The paper target first set 1.0. A later review
       of the revised plan raised the floor to 1.15 MHz, so that a 15 %
       prediction error cannot take the measured figure below the 1 MHz
       row, and ``targets/paper.tcl`` sets 1.2.
     - ``tests/target.test`` (gbw_min required, target-limit-gbw-min);
       step 5, row notaffa:sizing
   * - S4
     - The lowpower rule "w0 = 2 GBW" read literally gives 75.4 deg at GBW
       with Q = 0.762, so a strategy check built on it rejects a correct
       lowpower sizing.
     - serious
     - w0 is twice the Butterworth GBW, so the final lowpower design has
       w0 = 2 Q GBW (1.524 at 60 deg at GBW, 1.70 at 62 deg at the
       crossover). Sizing and the ``.pz`` strategy check both use this.
     - ``tests/paper.test`` paper-lowpower-w0 (w0 = 2 Q GBW at the
       paper's lowpower point); step 4, row notaffa:pz_check
   * - S5
     - The bridge front end does not say where the second bridge output and
       the gain resistor return, and the bridge's source resistance changes
       the gain (7 instead of 10 for 5 kOhm arms).
     - serious
     - The front end's ports, the Rg return and the bridge resistance range
       are defined. Sizing includes the source resistance, and a bench with
       a real bridge measures differential gain and common-mode error.
     - step 11; rows notaffa:bridge and notaffa:bridge:loop_gain
   * - S6
     - The two levels of the 0.3 V step are not given, and the input pair or
       the tail leaves saturation when sizing and bench assume different
       levels.
     - serious
     - The step runs from mid-rail - 0.15 V to mid-rail + 0.15 V. Sizing,
       the step bench and the datasheet's input range use these levels, and
       the loop gain is checked at both.
     - signoff loop rows at vcm -0.15, 0 and 0.15 V, ``bin/notaffa
       headroom`` at both levels, ``benches/step.sp`` between the two
       levels; step 5; row notaffa:sizing

Review of the revised plan
--------------------------

A third review read the plan after the transistor-level study had changed
the first stage. Its four cases are below. The figures quoted are from the
sign-off run at commit c8ef4df on the hand-chosen design point
(``sizing/paper.tcl``), which ``doc/affc.rst`` tabulates.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - With the fold's cascode as gma, the V1-side half of the pair's
       current enters the folding node X1 together with Ca, so the forward
       zero moves from gma/Ca to 2 gma/Ca. A macro-model without X1
       over-predicts the phase margin by 9 to 12 deg.
     - serious
     - X1 is explicit in the derivation and the macro-model, and the
       strategies are derived again on that form. A separate common-gate
       branch for Ca is the fallback.
     - step 4 (``.pz`` test that removing the pair half from X1 moves the
       zero by 2), step 6 (prediction check at tt); rows notaffa:pz_check
       and notaffa:prediction_check. The transistor-level loop bench
       measures the real structure now (least phase margin 70.4 deg, at
       fast_cold and vcm +0.15 V).
   * - V2
     - A ``.pz`` strategy check that holds gma/gm1, w0/GBW and Q to the
       ideal strategy fails every clean design, because Ca is solved at
       the worst corner.
     - serious
     - The strategy is held by z/GBW = 2 gma/gm1. Sizing moves Ca and Cm
       only, never gma/gm1.
     - step 4 (``.pz`` check and the butterworth_as_lowpower fault). The
       design point keeps gma/gm1 near 2 at tt, which ``tests/sizing.test``
       computes from the lookup records.
   * - V3
     - The tail cannot be cascoded (0.14 V on its drain at slow_cold with
       the input at 0.39 V), and a plain tail that moves with its VDS
       changes gma, which is the fold current minus half the tail.
     - medium
     - The tail is the one plain mirror, L of 8 um, and the fold's sources
       take their current from a cascoded replica of the tail (MTR, MTRC).
     - ``bin/notaffa headroom`` at slow_cold and vcm -0.15 V (every device
       keeps 50 mV there, the tail included); signoff
       phase_margin/schematic at fast_cold, vcm +0.15 V
   * - V4
     - gbw_min equal to the 1 MHz row leaves no room for the prediction's
       error, and the prediction was held only at tt.
     - medium
     - gbw_min of 1.15 MHz or more (1.2 for the paper target). The
       prediction is held at tt, slow_hot (vcm -0.15 V) and fast_cold (vcm
       +0.15 V).
     - ``tests/target.test`` target-limit-gbw-min; signoff gbw/schematic
       (least 1.53 MHz at slow_hot, vcm -0.15 V); step 6 (prediction check
       at the three corners)

Review of the block layout
--------------------------

A fourth review read the plan's block layout with the design point of the
schematic and its measured figures. It reported seven cases, none serious.
L2 to L6 bind cells and steps that are not drawn yet and stay open until
then.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A ring check that wants one tap ring of one kind around a group
       fails a clean block whose groups mix NMOS and PMOS or follow the
       netlist's stages.
     - medium
     - Every device and capacitor of the sizing dict has a ``group`` key,
       and a group holds one kind. The drawing scripts and the ring check
       read the key, and the drawing code never writes it. A group whose
       devices differ in size is judged whole.
     - ``tests/netlist.test`` netlist-refuse-group_missing, -group_upper,
       -group_empty, -group_nmos_pmos, -group_pmos_nmos,
       -group_cap_device and netlist-group-caps-shared;
       ``tests/rings.test`` rings-two-present (two groups, each in its own
       ring), rings-named-*, rings-mixed-* (groups of two sizes) and
       rings-affc-pair; every further cell at steps 8 and 9
   * - L2
     - Ca cut to a third is already caught by the phase-margin row on the
       schematic, yet was to land with the extracted block, and the two LVS
       faults waited one step past the first top-level LVS.
     - medium
     - The ca_third fault lands with compensation sizing, the fbs_width_half
       and second_to_fbs_short faults with the assembled layout.
     - pending rows notaffa:fault:ca_third, notaffa:fault:fbs_width_half
       and notaffa:fault:second_to_fbs_short
   * - L3
     - The kit deck's LU.b flags a diffusion only when no part of it is
       near a tie, so a six-row bias bank without tap rows passes it.
     - medium
     - Our own LU.b measurement lands with affc_nbias and runs on every
       cell. The pair takes four rows only when its ring stays within 36 um
       in its shorter direction.
     - pending row notaffa:rule_lu_b; ``tests/pair.test`` pair-rows-span
       and pair-rows-span-inside
   * - L4
     - V1 was put at 0.8 pF, where the gates on it measure about 0.165 pF.
     - minor
     - Number corrected.
     - post-layout loop bench at step 10
   * - L5
     - The Ca plate resistance was given as the reason for RC extraction,
       but its zero lies near 6 GHz.
     - minor
     - RC extraction stays because the specification asks for it.
     - none needed
   * - L6
     - X1 and V2 cannot be kept away from INP and INN inside the pair, and
       V2 would have crossed the input region.
     - minor
     - V2's pull-up moves into the output cell, the array faces the
       transistors with its V2 side, and the rule holds for V1 and V2
       outside the pair.
     - extracted coupling from V2 to INP and INN at step 9
   * - L7
     - The cap array drawn at the amplifier's 36 and 32 units fails a test
       that holds Ca and Cm near 5 pF and 4 pF, and the pair's schematic was
       written by hand at an old size.
     - minor
     - Both cells are drawn from the sizing dict, and their schematics are
       written from it by ``cells/affc_pair_spice.tcl`` and
       ``cells/affc_caparray_spice.tcl``. The tests take their targets from
       the sizing dict.
     - ``tests/caparray.test`` caparray-netlist-1, caparray-ca,
       caparray-cm and the extracted runs; ``tests/pair.test``
       pair-netlist-1; ``tests/layout.test`` (both cells drawn from the
       sizing dict at every limit and refused just past it);
       ``tests/centroid.test`` centroid-affc-pair; the cells
       affc_pair_smallest, affc_pair_largest, affc_caparray_smallest and
       affc_caparray_largest in ``signoff/affc.toml``; the size sweep in
       ``doc/cells.rst``

Boundary cases of the measurement code
--------------------------------------

A random draw of 60 one-token changes to the project's measurement code (a
comparison or an operator at a time, seed 5005) was run against the whole
tcltest suite, and eight of the changes passed it. Each now has a case that
tells the two apart, in the test file of its package. Each change was
applied again to a copy of commit 93f50a3, and the package's test file was
run on the copy: every new case named below failed on its change, and all
pass on the code as it stands. The Newton polygon's line holds four
subtractions and the bias match two comparisons with 1e-9, and the draw
does not say which one it changed, so all were run; the first subtraction
was already caught by theory-roots-fourfold. No change was left without a
test.

.. list-table::
   :header-rows: 1
   :widths: 22 16 30 32

   * - code
     - change
     - case that no test held
     - test that tells them apart
   * - ``offset::op_deck``, anchor search
     - ``< 0`` to ``<= 0``
     - a bench whose print line is its first text
     - ``tests/offset.test`` offset-op-deck-anchor-first
   * - ``gmid::convert``, column search
     - ``< 0`` to ``<= 0``
     - a sweep whose wanted vector is its first column
     - ``tests/gmid.test`` gmid-convert-columns (v(g) moved to the first
       column converts to the same table)
   * - ``results::table``, row count
     - ``< 2`` to ``<= 2``
     - a table with one data row
     - ``tests/results.test`` results-table-one-row
   * - ``step::edge``, backward scan
     - ``>`` to ``>=`` against the band
     - a sample exactly on the edge of the 1 % band
     - ``tests/step.test`` step-band-edge and step-band-edge-swapped: 3 mV
       from a level of 0 V is exactly 0.01 x 0.3 V in binary, and on the
       edge counts as inside
   * - ``theory::scan_points``
     - ``<=`` to ``<``
     - the last point of the crossing scan
     - ``tests/theory.test`` theory-scan-ends (901 points from 1e-6 to
       1000 times the root, both ends held)
   * - ``theory::poly_multiply``
     - ``||`` to ``&&``
     - a product with one empty polynomial
     - ``tests/theory.test`` theory-poly-multiply-empty, in both orders
   * - ``theory::start_radii``, hull test
     - one ``-`` to ``+``
     - the starting radii of the root finder
     - ``tests/theory.test`` theory-start-radii-spread (the second and third
       subtraction) and theory-start-radii-pair (the fourth, which differs
       only where the hull edge starts above power 0)
   * - ``gmid::branch``, bias match
     - ``< 1e-9`` to ``<= 1e-9``
     - a table bias exactly 1e-9 V from the asked one
     - ``tests/gmid.test`` gmid-refuse-vsb-limit and gmid-lookup-vsb-limit
       (vsb 1e-9 and 0.5e-9 V against the tables' 0 V), gmid-branch-vds-limit
       and gmid-branch-vds-inside (the same on rows of vds 0 given to the
       branch search, because no double lies exactly 1e-9 from the tables'
       vds of 0.1 and 0.6 V)

Rules for parts not built yet
-----------------------------

These rules come from the second review. They bind the parts that later
steps add.

Target dict
   ``gbw_min`` is a required key in MHz. ``supply``, ``temperature`` and
   ``ibias`` define extra corners (every MOS corner at the supply and
   temperature extremes, ibias plus and minus 15 %), which sizing and the
   benches run besides the locked corners. A target whose ranges go past
   the locked corners (1.08 V to 1.32 V, -40 C to 125 C, 4.25 uA to
   5.75 uA) is reported as not signed off, whatever signoff prints.

Step levels
   The 0.3 V step runs between VDD/2 - 0.15 V and VDD/2 + 0.15 V at every
   corner (0.39 V to 0.69 V at 1.08 V). Sizing holds saturation at both
   levels, the step bench uses them, and the loop gain is measured at both.

Lowpower strategy
   The lowpower design keeps gma = 2 gm1, so w0 stays at twice the
   Butterworth GBW. With Ca = c Ca_butterworth, Q = c and w0/GBW = 2c. We
   evaluated the paper's model numerically (``tclsh doc/lowpower_ratio.tcl``,
   run for this note, again at commit fdd9feb after it was moved onto
   ``lib/paper.tcl``, and at commit 979b548 on ``lib/theory.tcl``, whose
   crossovers come from the margin routine, with the same figures) and got:

   =============================  =====  ======  =========  =========  =========
   design                         Q      w0/GBW  PM at GBW  crossover  PM there
   =============================  =====  ======  =========  =========  =========
   butterworth                    0.707  2.828   74.3 deg   1.023 GBW  73.9 deg
   lowpower, 60 deg at GBW        0.762  1.523   60.0 deg   1.077 GBW  56.6 deg
   lowpower, 62 deg at crossover  0.850  1.699   69.9 deg   1.202 GBW  62.0 deg
   w0 = 2 GBW taken literally     0.762  2.000   75.4 deg   1.143 GBW  71.7 deg
   =============================  =====  ======  =========  =========  =========

Bridge front end
   One bridge output drives INP and the other is the return of Rg, so the
   bridge's common mode passes to OUT at unity and OUT sits near mid-rail.
   The differential gain is 1 + Rf/(Rg + Rs), where Rs is the bridge's
   source resistance (half an arm for an equal-arm bridge), and sizing sets
   Rg for a gain of 10 over the arm range that the target gives. A bench
   with a real rppd bridge measures the differential gain and the
   common-mode error.
