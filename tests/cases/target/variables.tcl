# SUPPLY
set nominal 1.2
set spread 0.1

proc rail {nominal fraction} {
    return [expr {round($nominal * (1 + $fraction) * 1000) / 1000.0}]
}

# TEMPERATURES
set temperatures {}
for {set step 0} {$step < 3} {incr step} {
    lappend temperatures [expr {-40 + 55 * $step}]
}

set corners {}
foreach corner {tt ss ff} {
    lappend corners $corner
}

list \
    name variables \
    supply [list nominal $nominal min [rail $nominal -$spread] max [rail $nominal $spread]] \
    load {c 100e-12 r 25e3} \
    strategy lowpower \
    pm_target 62 \
    gbw_min 1.2 \
    corners $corners \
    temperature $temperatures \
    ibias 5e-6
