# Sizing's predicted crossover is aimed above the 55 deg and 1 MHz that must
# be met, because the prediction may be off by up to 5 deg in phase margin and
# 15 % in unity-gain frequency (the prediction check holds it to that). So
# 62 - 5 > 55 deg and 1.2 / 1.15 > 1.0 MHz. The phase lost after extraction
# is still to be measured on the first layout and must fit in what is left.
set pm_target 62
set gbw_min 1.2

list \
    name paper \
    supply {nominal 1.2 min 1.08 max 1.32} \
    load {c 100e-12 r 25e3} \
    strategy lowpower \
    pm_target $pm_target \
    gbw_min $gbw_min \
    corners {tt ss ff sf fs} \
    temperature {-40 27 125} \
    ibias 5e-6
