list \
    name narrow \
    supply {nominal 1.2 min 1.1 max 1.32} \
    load {c 100e-12 r 25e3} \
    strategy lowpower \
    pm_target 62 \
    gbw_min 1.2 \
    corners {tt ff} \
    temperature {27 -40 100} \
    ibias 5.5e-6
