# Notaffa

Notaffa sizes a three-stage amplifier with active-feedback frequency
compensation (AFFC) for one sensor chip at a time. A target chip is described
by a Tcl dict. From it Notaffa writes a sized SPICE netlist, a Magic layout
drawn by Tcl, ngspice benches and a report, and the result is proved in
ngspice and in sign-off. The first block is the AFFC output amplifier `affc`
on IHP SG13G2 (1.2 V, sg13_lv_nmos, sg13_lv_pmos, cap_cmim) driving 100 pF in
parallel with 25 kOhm. The second is a resistive-bridge front end built from
the same amplifier.

The first two cells of `affc` are drawn from the sizing dict, at the
amplifier's sizes. The tool reads and checks target
dicts, and it characterises both MOS devices over corner, temperature and
channel length into the gm/ID tables that sizing will read. The amplifier
itself exists at transistor level from a hand-chosen design point
(`sizing/paper.tcl`), which `bin/notaffa netlist` writes as
`build/paper/affc.spice`. Sign-off measures every row of the specification
on that schematic at every locked corner, the offset over 30 Monte Carlo
samples. Every binding row holds there, and of the stretch rows the
settling and the negative slew hold while the supply rejection and the
noise miss, as budgeted. Nothing is signed off yet, because `affc` has no
layout. The amplifier, its design point and
its measured figures are described in `doc/affc.rst`.

| cell | contents | devices (sizing group) | arrangement |
|---|---|---|---|
| affc_pair | NMOS input pair, common centroid in two or four rows with a dummy at every row end, inside a ptap ring | M1A, M1B (`pair`) | `cells/affc_pair.dict` |
| affc_caparray | Ca and Cm as arrays of unit cap_cmim with one shared ring of dummy units | CA, CM (`caps`) | `cells/affc_caparray.dict` |

Each layout script draws the devices of one group of the sizing dict, and
the cell's own dict holds only the group's name and what the arrangement
cannot derive (dummies at each row end, dummy rings). Pitches, tracks,
buses and ring spacing are derived from the drawn sizes and the kit's rules
in `lib/pair.tcl` and `lib/caparray.tcl`, which the schematic writers
load too, and the drawing helpers that both scripts use are in
`lib/layout.tcl`. A size that a script cannot draw stops it with one line
that names the device or capacitor and the key. The pair draws 1 to 10 um
fingers, L of 0.13 to 8 um and 4 to 48 units a device; the array draws
units from the kit's least MIM (1.14 um a side and 1.3 um2) to 20 um a
side, square or not, and 10 to 60 units a capacitor. The ends of these
ranges (`cells/sizes.dict`) are drawn as cells of their own,
affc_pair_smallest, affc_pair_largest, affc_caparray_smallest and
affc_caparray_largest, and sign-off judges them with the two cells.
`tclsh doc/size_sweep.tcl` draws both cells over the grid in
`doc/cells.rst` and runs sign-off's drc and lvs on each, outside CI.

At commit d2e8acd, `.ci/run` on a clean clone with an empty HOME passed
all 1232 tcltest cases; `tests/misses` lists none.
`signoff run signoff/affc.toml` then passed drc, lvs, pex and faults for
both cells and the four cells at the ends of their sizes, measured every
row of `affc` on the schematic at every locked corner and input level, and
ended with

    SIGNOFF OPEN affc (not signed off): 4 passed; open: spec; not applicable: lock, lef, rebuilt, goals

because `affc` has no layout yet, so its rows stay open for the extracted
netlist. The lock check has nothing to compare in a clone outside the
project's folder. Run in the project's own folder at commit 9fcfd37, the
same command passed lock as well (5 passed). Every open item is listed in
`signoff/pending`.

The paper's AFFC model is derived from node equations in
`doc/derivation.rst`, and `lib/theory.tcl` recomputes both of the paper's
strategies through it. The same derivation for our own structure, whose
folding node moves the zero, is not done yet.

The stages of `bin/notaffa` from `size` on are not built yet. Their rules
and the review cases that bind them are in `doc/design_review.rst`. The
figures that sign-off reports for the cells are in `doc/cells.rst`, and the
gm/ID characterisation is described in `doc/gmid.rst`.

## Getting started

On a fresh machine, from the project's root:

    make -j8      # GDS of both cells and their sizes, gm/ID tables and netlist of targets/paper.tcl
    make test     # tcltest suite, then signoff run signoff/affc.toml, whole

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and `make` stops
with that message when it does not. Each layout script writes
`build/gds/CELL.gds.part` and renames it only when Magic succeeded and the
file is not empty, so a failed run leaves no GDS behind.

`make` writes the checked target to `build/paper/target.dict` and runs
`bin/notaffa characterise targets/paper.tcl`, which checks the target and
lists the gm/ID tables it needs. It then builds each table with
`bin/notaffa sweep NAME`, one ngspice deck per table, so `-j` spreads the
240 decks over the cores. `make TARGET=NAME` does the same for
`targets/NAME.tcl`.

`make` then writes `build/paper/affc.spice` with
`bin/notaffa netlist targets/paper.tcl` from the sizing dict
`sizing/paper.tcl`, which the size stage will write once it exists. The
cells are drawn from the same dict: make runs each layout script in Magic
with `NOTAFFA_SIZING` naming the sizing dict and `NOTAFFA_CELL` the cell.
The cells' schematics are generated from the same dict by
`tclsh cells/affc_pair_spice.tcl SIZING [CELL [OUTPUT]]` and
`tclsh cells/affc_caparray_spice.tcl SIZING [CELL [OUTPUT]]` and committed
as `cells/affc_pair.spice` and `cells/affc_caparray.spice`, and tests check
that each committed file is what its script writes. For the sizes,
`tclsh cells/sizes.tcl NAME SIZING OUTPUT` writes the target's sizing with
the changes of `cells/sizes.dict` to `build/sizes/NAME.tcl`, and make draws
and writes the cell's schematic from it. Each entry names, under `cell`, the
layout script that draws it, and sizes.tcl refuses an entry without one, a
key given twice and a device or key that the sizing does not hold; a
capacitor's `c` is rewritten as its units' sum by the kit's model
(tests/sizes.test compares an oblong unit with ngspice).

`make test` runs the tcltest suite and then sign-off, whatever the suite
printed, and fails when either failed. A failing test that is listed in
`tests/misses` (name, then the reason) does not fail the suite. Each run
of `tclsh tests/all.tcl` writes its tcltest summary into
`build/tests/runs/PID/all.out` and prints that path; `-outdir DIR` names a
fixed folder instead. The test files' own run folders under
`build/tests/NAME` are shared, so two whole runs at once still overwrite
each other's simulations.

## Targets

A target is a Tcl file in `targets/` whose last command returns the dict
below. It is evaluated in a safe interpreter with a command limit, in a
child tclsh limited to 100 MB of memory, so it can hold comments and
variables but cannot run a program, open a file, loop forever or fill the
memory.

| key | paper | rule |
|---|---|---|
| name | paper | lower case, equal to the file's name; also the build folder |
| supply | {nominal 1.2 min 1.08 max 1.32} | V, 0 < min <= nominal <= max <= 1.5 |
| load | {c 100e-12 r 25e3} | F and Ohm, both above 0; the resistor returns to mid-rail |
| strategy | lowpower | butterworth or lowpower |
| pm_target | 62 | deg, lowest predicted crossover phase margin, 60 to below 90 |
| gbw_min | 1.2 | MHz, lowest predicted unity-gain frequency, at least 1.15 |
| corners | {tt ss ff sf fs} | MOS corners, at least one, no repeats |
| temperature | {-40 27 125} | deg C, distinct, each above -273.15 |
| ibias | 5e-6 | A, reference current, above 0 |

A missing or unknown key, a value out of range, a garbled number or a file
that does not parse stops the tool with one line that names the file and
the key, and nothing under `build/` is written.

    bin/notaffa check targets/paper.tcl

prints the checked dict and the target's own corners (every MOS corner at
both supply ends and both temperature ends, with ibias at 0.85 and 1.15
times nominal). A corner whose supply, temperature or ibias lies outside the
locked sign-off corners (1.08 V to 1.32 V, -40 C to 125 C, 4.25 uA to
5.75 uA) is marked `not signed off`, whatever signoff prints. The last line
names the locked corners that the target's ranges contain.
`bin/notaffa target targets/paper.tcl` writes the checked dict to
`build/paper/target.dict`.

## gm/ID tables

    bin/notaffa gmid nmos 1u tt 27 20 --vds 0.6 --vsb 0

prints `name = value` lines in SI units (vgs, vds, vsb, w, l, id_w, gm_gds,
vdsat, cgg_w, ft) interpolated at the asked gm/ID from
`build/gmid/nmos_tt_27C_1um.csv`. An L between characterised lengths takes
the nearest one, and `l` says which. A gm/ID outside the table's range, an L
or temperature outside what was characterised, a VDS or VSB that was not
swept, and an unknown device or corner are refused. The tables, their
reference width and the checks against second simulations are in
`doc/gmid.rst`.

Each device of `sizing/paper.tcl` records the lookup that gives its drawn
width. `tclsh sizing/lookups.tcl paper` simulates `build/paper/affc.spice` as
a follower at tt and vcm 0 and prints, for every device, its total current
and the gm/ID at which the lookup carries that current in the drawn width,
at the characterised VDS and VSB nearest to the device's own.
`tests/sizing.test` checks that every recorded lookup gives the drawn width
within 1 % and that gma/gm1 (MPC1 over M1A) lies within 1.8 to 2.2.

Every figure that the tool takes from ngspice goes through
`lib/results.tcl`, because a failed `meas` still lets ngspice exit 0. A
missing, empty or non-numeric figure, a figure printed twice, any line that
holds `Error` and any line of a form that ngspice-45 was not seen to print
in the runs recorded under `tests/fixtures/results/` fail the run, naming the deck and the
figure.

## The paper's model and the margin routine

`notaffa::theory` (`lib/theory.tcl`) holds the paper's Fig. 1 in two forms,
as `doc/derivation.rst` derives them: the full transfer function, solved
from the node equations with nothing neglected, and the reduced form that
the paper's assumptions give. The paper's two strategies are solved through
the reduced form at w = GBW:

    bin/notaffa relations
    tclsh doc/lowpower_ratio.tcl

The first prints gma/gm1, Ca relative to Butterworth, Q, w0/GBW and the
phase margin with the zero's share for both strategies, beside the figures
that the paper prints, and compares the paper's GBW and power gains without
holding them. The second adds two lowpower variants. `tests/paper.test`
holds the strategies to the paper (lowpower Ca within 0.5 % of 24 % below
Butterworth, Q within 0.005, the margins at GBW within 0.5 deg), and both
forms to ngspice `.pz` and `.ac` of Fig. 1 built from ideal elements
(`tests/cases/paper/fig1.cir`).

    bin/notaffa margin --gain-db 60 --beta 0.1 --poles "-1e6 -5e6 -50e6"

prints the crossover, phase margin and gain margin of a loop given by its
midband gain, feedback ratio, poles and optional zeros in Hz. Left
half-plane roots have negative real parts, and a complex pair is written
re,im. The crossover is found by a root search on the loop's magnitude, not
read at GBW. A loop gain of 1 or less, a pole with a real part of 0 or
more, a zero on the imaginary axis, and a loop that crosses unity more than
once are refused with a message. A right-half-plane zero is taken as phase
lag and named. `tests/theory.test` holds the routine to hand calculations
and to the Feedback Amplifiers article's three-pole example (21.16 MHz,
-6.93 deg).

## Amplifier netlist and benches

A sizing dict holds, per device, its stage, role, type, W of one instance,
L, fingers, number of repeated instances and pins, with the current, gm/ID
and gm/ID lookup that gave its width, and per stage its current, and Ca and
Cm as counts of a unit cap_cmim. The netlist writer checks it and writes one
subcircuit a stage and the top cell `affc` (INP INN OUT IBIAS VDD VSS),
repeating instances instead of using `m=`.

| bench | prints |
|---|---|
| `benches/loop.sp` | gain_db at 0.1 Hz, gbw_mhz and pm_deg from a double-injection probe between OUT and INN, input at VDD/2 + vcm |
| `benches/supply.sp` | iq_ua (VDD current plus reference current) and vos_mv (OUT minus INP), input at mid-rail |
| `benches/offset.sp` | vos_mv and iq_ua as the supply bench, run once a Monte Carlo sample with the kit's mismatch |
| `benches/step.sp` | settle_us (1 % of the 0.3 V step from VDD/2 - 0.15 V to VDD/2 + 0.15 V and back, worse edge), slew_neg_vpus (falling, 80 % to 20 %), each edge's settling time and the overshoot and undershoot in mV |
| `benches/psrr.sp` | psrr_db from VDD to OUT at 10 kHz, input held at mid-rail |
| `benches/noise.sp` | vn_nv, the input-referred noise density at 1 kHz |

All are plain ngspice decks in unity gain with the full load, which
sign-off runs with its models, corner parameters and the netlist. The offset
bench runs at tt over 30 fixed-seed samples, the others at every locked
corner.

    bin/notaffa offset targets/paper.tcl [--samples N]

runs our own Monte Carlo of the offset bench at tt (seeds 1 to N, 30 by
default, as sign-off numbers its samples) and prints the mean, the sigma and
3 sigma of the offset, the least and greatest supply current, and the
Pelgrom estimate of the sigma from the kit's mismatch parameters, split
into the input pair, the fold's sources and the mirror.

    bin/notaffa headroom targets/paper.tcl

runs an operating point of the netlist at every locked corner with the input
at VDD/2 - 0.15 V and VDD/2 + 0.15 V, and prints the device with the least
VDS - VDSAT at each. It fails when any device keeps less than 50 mV.
Diode-connected devices are left out, and the first lines name them.
`doc/crossings.tcl` runs the loop, supply and step benches at the crossings
beyond the locked corners, outside CI, for `doc/crossings.rst`.

## Ring check

`make rings` runs the own guard-ring check on each cell and its groups
listed in the Makefile's `RINGS` (now the pair and its two sizes, group
`pair`), against the target's sizing dict, or a size's own:

    checks/rings SIZING GDS [CELL [GROUP ...]]

The sizing dict is read and checked by the netlist writer's own code, so a
dict that `bin/notaffa netlist` refuses is refused here with the same
message. Every MOS group of the dict (the `group` key of its devices) is
expected to hold count x nf gates of each finger size of its devices. When
GROUPs are named, only those are judged. Groups of capacitors have no ring
and cannot be named.

The GDS is searched with KLayout for a ring around each group. A ring
passes when it is a closed tap of the right kind (ptap around NMOS, ntap
around PMOS), carries contacts under Metal1 on each of its four sides,
shares no Activ with the devices and, for ntap, lies in the devices' NWell.
Shapes under the kit's EdgeSeal layer never count as a ring.

- A group of one finger size passes when one sound ring holds all of its
  gates. The ring may hold more gates of that size, because dummies are not
  in the sizing dict.
- A group of several finger sizes (mirror, nbias, out_p) is judged whole.
  It passes when all of its gates, of every size, lie in sound rings of its
  kind. When it fails, its message names the sizes that are not ringed.
- Gates taken by a one-size group that passed are not counted again for a
  group of several sizes.
- Gates whose size matches no judged group are not judged.

| exit | meaning |
|---|---|
| 0 | every judged group is ringed |
| 1 | `rings: GROUP: reason` for each group that is not |
| 2 | bad input: a sizing dict that is missing or refused, an unknown GROUP or a group of capacitors, an unreadable GDS, a GDS whose top cell is ambiguous when no CELL is named, or a missing tclsh or klayout module (point `PYTHON_EXE` at a python that imports `klayout.db`) |

The check cannot tell the gates of one group from those of another group,
or of unlisted devices, of the same kind and size.

## Common-centroid check

`make centroid` runs our own common-centroid check on the input pair and
its two sizes:

    checks/centroid SIZING GDS [CELL [GROUP]]

It reads the two MOS devices of a group (`pair` unless named) from a sizing
dict with tclsh, and their gates from the GDS with KLayout. A gate is
Activ under GatPoly. It belongs to a device when its GatPoly reaches a label
of the device's gate net through Cont, the metals and their vias, with
labels read from the kit's text layers (Metal3 text is 30/25). Gates on the
bulk net or on no labelled net are dummies or other devices and are not
counted. A net that carries two of the gate and bulk labels at once is
reported, and its gates are not counted either. A row is a set of gates
whose centres lie within one grid step (0.005 um) of each other in y, and
rows are numbered from the top. The pair passes when

- each device has exactly count x nf gates,
- the centroids of the two devices' gate centres are at most one grid step apart in x and in y,
- both devices have the same number of gates in every row.

| exit | output |
|---|---|
| 0 | one line per device with its units, centroid and units per row |
| 1 | the same lines, then `centroid: reason` for every failed condition, naming the devices and figures |
| 2 | `centroid: ...` on bad input: a missing or garbled sizing dict, an unknown group, a group that is not exactly two MOS devices, a missing or unreadable GDS, a top cell that is ambiguous or absent, or a missing tclsh or klayout module |

## CI

`.ci/run` does the same as `make test` from a clean tree. It installs the
Debian packages it uses (tcl, tcllib, make, patch), checks that every tool below is
on PATH, runs `make clean` and `make all`, runs `make test` and saves its
output in `build/ci/test.out`. `.ci/verdict` then reads the last tests
summary and the last `SIGNOFF` line of that output and fails on a test that
failed and is not listed in `tests/misses`, on a skipped test, on SIGNOFF
FAIL, ERROR or PARTIAL, and on a missing or garbled summary or verdict. The
run prints sign-off's table of measured rows, `signoff/pending` and
`tests/misses` and ends with
`N passed, N failed`, which counts tcltest cases only.

`tests/faults/broken_assertion.patch` is a deliberate test bug (one
assertion expects the wrong value). Applied by hand to a clone, it must make
`.ci/run` exit non-zero, and so must `tests/faults/cmim_spacing.patch`.

## Tools

The project needs these tools of the machine, each on PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off: kit DRC, LVS, RC extraction, specification rows, planted faults |
| Magic | drawing every layout from Tcl with the kit's device generators |
| KLayout (Python module, `$PYTHON_EXE` or `python3`) | the geometry of the own guard-ring check `checks/rings` and common-centroid check `checks/centroid` |
| netgen | LVS, called by signoff |
| ngspice | simulation, called by signoff, the gm/ID characterisation, the benches, the headroom check and the tests' second simulations |
| Tcl 8.6 with tcltest and tcllib (csv) | the tool, the dict readers, the schematic writers, the gm/ID tables and the tests |

The IHP SG13G2 kit is taken from `$PDK_ROOT/ihp-sg13g2`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/affc.toml` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, and those rows are still unmet. The specification's
corners and limits are in `signoff/affc.limits.toml`, which is locked and
must not be edited.

## Layout

| folder | contents |
|---|---|
| bin/ | `notaffa`, the entry point |
| lib/ | Tcl packages of the tool: `target` (target dicts), `results` (ngspice output), `gmid` (tables and lookup), `netlist` (sizing dicts and the netlist writer), `headroom` (saturation margins), `theory` (transfer functions from node equations, roots, the margin routine, and the paper's model and strategies), `offset` (Pelgrom estimate and own Monte Carlo), `step` (a second reading of the step waveform), `layout` (drawing helpers and kit rules for the Magic scripts), `pair` and `caparray` (each cell's checks and arrangement, derived from its sizes and the kit's rules) |
| sizing/ | hand-chosen sizing dicts, one a target |
| benches/ | ngspice decks that sign-off runs |
| cells/ | cell schematics in SPICE with their generators, the cells' arrangement dicts, and the smallest and largest sizes (`sizes.dict`, `sizes.tcl`) |
| layout/ | Magic Tcl scripts that draw the cells |
| checks/ | own layout checks |
| .ci/ | the CI script and its verdict |
| targets/ | target dicts |
| signoff/ | sign-off configuration, locked limits, pending rows |
| tests/ | tcltest files, `cases/` (inputs the project writes), `fixtures/` (inputs from elsewhere), `faults/` (deliberate test bugs), `misses` (known failing tests) |
| doc/ | design notes |
