# The paper's two strategies and two lowpower variants, from the paper's
# model in lib/theory.tcl. Frequencies are in units of GBW.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require notaffa::theory

# Any circuit that keeps the derivation's assumptions gives the same ratios.
set circuit {gm1 10e-6 gm2 2e-6 gm3 16e-3 gmf 22e-6 r1 1e9 r2 1e9 rl 25e3
    c1 0.1e-12 cm 10e-12 cl 100e-12}

proc row {name q ratio margin crossover crossover_margin} {
    puts [format "%-30s Q %.3f  w0/GBW %.3f  PM at GBW %.1f  crossover %.3f GBW  PM %.1f" \
        $name $q $ratio $margin $crossover $crossover_margin]
}

proc design_row {name design} {
    row $name {*}[lmap key {q w0_gbw margin crossover_gbw crossover_margin} {dict get $design $key}]
}

proc crossover_margin {gma ca} {
    dict get [theory::paper::design $::circuit $gma $ca] crossover_margin
}

set butterworth [theory::paper::butterworth $circuit]
set lowpower [theory::paper::lowpower $circuit]
design_row butterworth $butterworth
design_row "lowpower, 60 deg at GBW" $lowpower

# lowpower gma with Ca solved for 62 deg at the crossover instead. From 1.45
# times the Butterworth Ca the pair peaks through 1 again, and the loop has
# no single margin, so the search stops at 1.2.
set gma [dict get $lowpower gma]
set reference [dict get $butterworth ca]
set ca [theory::solve [list crossover_margin $gma] [expr {0.5 * $reference}] [expr {1.2 * $reference}] \
    62.0 "the crossover margin over Ca"]
design_row "lowpower, 62 deg at crossover" [theory::paper::design $circuit $gma $ca]

# Q = 0.762 with w0 = 2 GBW, a reading of the first criterion that the
# paper's model does not give
set figures {adc 1e12 p1 1e-12 gbw 1.0 z 2.0 w0 2.0 q 0.762}
lassign [theory::paper::crossover $figures] crossover crossover_margin
row "w0 = 2 GBW taken literally" 0.762 2.0 [lindex [theory::paper::response $figures 1.0] 1] $crossover $crossover_margin
