# Notaffa

Notaffa sizes a three-stage amplifier with active-feedback frequency
compensation (AFFC) for one sensor chip at a time. A target chip is described
by a Tcl dict. From it Notaffa writes a sized SPICE netlist, a Magic layout
drawn by Tcl, ngspice benches and a report, and the result is proved in
ngspice and in sign-off. The first block is the AFFC output amplifier `affc`
on IHP SG13G2 (1.2 V, sg13_lv_nmos, sg13_lv_pmos, cap_cmim) driving 100 pF in
parallel with 25 kOhm. The second is a resistive-bridge front end built from
the same amplifier.

So far the first two cells of `affc` are drawn and signed off as cells:

| cell | contents | sizes from |
|---|---|---|
| affc_pair | NMOS input pair, common-centroid in two rows with dummies, inside a ptap ring | `cells/affc_pair.dict` |
| affc_caparray | Ca and Cm as arrays of unit cap_cmim with one shared ring of dummy units | `cells/affc_caparray.dict` |

The sizing stages of `bin/notaffa` are not built yet. Their rules and the
review cases that bind them are in `doc/design_review.rst`, and the figures
that sign-off reports for the cells are in `doc/cells.rst`.

## Getting started

On a fresh machine, from the project's root:

    make          # builds every layout and netlist of the default target into build/
    make test     # tcltest suite, then signoff run signoff/affc.toml, whole

For now the default target is the two cells. Their schematic netlists are
sources in `cells/` (the cap array's is written by
`tclsh cells/affc_caparray_spice.tcl`, and a test checks that the committed
file is what it writes), so `make` draws their GDS from the dicts.

`make rings` runs the own guard-ring check `checks/rings DICT GDS` on the
pair. It reads the device groups from the cell's dict and looks in the GDS
for a closed tap ring of the right kind (ptap around NMOS, ntap around PMOS)
around each group, and exits non-zero with the group's name when one is
missing, open or of the wrong kind.

`.ci/run` does the same as `make test` from a clean tree, installs the Debian packages it
uses (tcl, tcllib, make, patch), checks that every tool below is on PATH, and
ends with a line `N passed, N failed`.

## Tools

The project needs these tools of the machine, each on PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off: kit DRC, LVS, RC extraction, specification rows, planted faults |
| Magic | drawing every layout from Tcl with the kit's device generators |
| KLayout (Python module, `$PYTHON_EXE` or `python3`) | the own guard-ring check `checks/rings` |
| netgen | LVS, called by signoff |
| ngspice | simulation, called by signoff and later by the benches |
| Tcl 8.6 with tcllib and tcltest | the tool, the schematic writers and the tests |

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
| lib/ | Tcl packages of the tool |
| cells/ | cell schematics in SPICE and the dicts that size them |
| layout/ | Magic Tcl scripts that draw the cells |
| checks/ | own layout checks |
| targets/ | target dicts |
| signoff/ | sign-off configuration, locked limits, pending rows |
| tests/ | tcltest files, `cases/` (inputs the project writes), `fixtures/` (inputs from elsewhere), `faults/` (planted test bugs), `misses` (known failing tests) |
| doc/ | design notes |
