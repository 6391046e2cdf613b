# The test puts small.tcl, whose target is small, in as sizing/mismatch.tcl
list name mismatch supply {nominal 1.2 min 1.08 max 1.32} load {c 100e-12 r 25e3} \
    strategy lowpower pm_target 62 gbw_min 1.2 corners {tt ss ff sf fs} \
    temperature {-40 27 125} ibias 5e-6
