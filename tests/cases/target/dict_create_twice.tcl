# ibias is given twice, and dict create alone would keep the second
dict create \
    name dict_create_twice \
    supply [dict create nominal 1.2 min 1.08 max 1.32] \
    load [dict create c 100e-12 r 25e3] \
    strategy lowpower \
    pm_target 62 \
    gbw_min 1.2 \
    corners {tt ss ff sf fs} \
    temperature {-40 27 125} \
    ibias 5e-6 \
    ibias 6e-6
