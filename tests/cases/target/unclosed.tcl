set pm_target 62

list name unclosed supply {nominal 1.2 min 1.08 max 1.32 \
    load {c 100e-12 r 25e3}
