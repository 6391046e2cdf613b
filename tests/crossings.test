package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc crossings.tcl]

# CASES
test crossings-cases-count {22 cases, 16 of them sf or fs} -body {
    set names [lmap {name process vdd temp cap iref} $crossings::cases {set name}]
    set skewed [lmap {name process vdd temp cap iref} $crossings::cases {
        if {$process ni {sf fs}} continue
        set name
    }]
    list [llength $names] [llength [lsort -unique $names]] [llength $skewed]
} -result {22 22 16}

test crossings-cases-swap {each sf and fs crossing runs at both iref values, paired first} -body {
    set pairs {}
    foreach {name process vdd temp cap iref} $crossings::cases {
        if {$process in {sf fs}} {
            dict lappend pairs "$process $vdd $temp $cap" $iref
        }
    }
    lsort -unique [lmap {key irefs} $pairs {list [lindex $key 1] $irefs}]
} -result {{1.08 {4.25e-6 5.75e-6}} {1.32 {5.75e-6 4.25e-6}}}

test crossings-deck-head {models, temperature, parameters and netlist follow the title line} -body {
    set text [crossings::deck loop cell.spice sf 1.08 -40 typ 5.75e-6 -0.15]
    lrange [split $text \n] 0 5
} -result {{* loop: loop gain of affc in unity-gain feedback, double injection between OUT and INN} {.lib cornerMOSlv.lib mos_sf} {.lib cornerCAP.lib cap_typ} {.temp -40} {.param vdd=1.08 iref=5.75e-6 vcm=-0.15} {.include cell.spice}}

# LIMITS
test crossings-cell-gain {gain just under 85 dB misses, 85 dB does not} -body {
    list [crossings::cell gain_db 84.99] [crossings::cell gain_db 85]
} -result {{{85.0 MISS (min 85)} 1} {85.0 0}}

test crossings-cell-gbw {gbw just under 1 MHz misses, 1 MHz does not} -body {
    list [crossings::cell gbw_mhz 0.999] [crossings::cell gbw_mhz 1.0]
} -result {{{1.00 MISS (min 1.0)} 1} {1.00 0}}

test crossings-cell-pm {phase margin just under 55 deg misses, 55 deg does not} -body {
    list [crossings::cell pm_deg 54.99] [crossings::cell pm_deg 55]
} -result {{{55.0 MISS (min 55)} 1} {55.0 0}}

test crossings-cell-iq {iq just over 180 uA misses, 180 uA does not} -body {
    list [crossings::cell iq_ua 180.01] [crossings::cell iq_ua 180]
} -result {{{180.0 MISS (max 180)} 1} {180.0 0}}

test crossings-cell-garbled {a value that is not a number fails} -body {
    crossings::cell gain_db 8x.5
} -returnCodes error -result {gain_db = '8x.5', not a finite number}

test crossings-cell-empty {an empty value fails} -body {
    crossings::cell pm_deg {}
} -returnCodes error -result {pm_deg = '', not a finite number}

test crossings-cell-nan {NaN fails} -body {
    crossings::cell iq_ua NaN
} -returnCodes error -result {iq_ua = 'NaN', not a finite number}

test crossings-cell-settle {settling just over 3 us misses, 3 us does not} -body {
    list [crossings::cell settle_us 3.0] [crossings::cell settle_us 3.001]
} -result {{3.00 0} {{3.00 MISS (max 3)} 1}}

test crossings-cell-slew {negative slew just under 0.5 V/us misses, 0.5 V/us does not} -body {
    list [crossings::cell slew_neg_vpus 0.5] [crossings::cell slew_neg_vpus 0.499]
} -result {{0.50 0} {{0.50 MISS (min 0.5)} 1}}

test crossings-cell-unknown {a figure with no row fails} -body {
    crossings::cell slew 1.0
} -returnCodes error -result {no row for figure 'slew'}

# WORST CASES
test crossings-worst-min-first {the lower gain is worst when it comes first} -body {
    crossings::worst gain_db {{a 0 86.1} {b 0.15 90.2}}
} -result {a 0 86.1}

test crossings-worst-min-later {the lower gain is worst when it comes later} -body {
    crossings::worst gain_db {{b 0.15 90.2} {a 0 86.1}}
} -result {a 0 86.1}

test crossings-worst-max-first {the higher iq is worst when it comes first} -body {
    crossings::worst iq_ua {{a 0 110.5} {b 0 79.9}}
} -result {a 0 110.5}

test crossings-worst-max-later {the higher iq is worst when it comes later} -body {
    crossings::worst iq_ua {{b 0 79.9} {a 0 110.5}}
} -result {a 0 110.5}

test crossings-worst-tie {of equal values the first is kept} -body {
    crossings::worst pm_deg {{a 0 70} {b 0 70} {c 0 80}}
} -result {a 0 70}

test crossings-worst-none {no values fails} -body {
    crossings::worst gbw_mhz {}
} -returnCodes error -result {no values of gbw_mhz}

test crossings-worst-garbled {a garbled value among good ones fails} -body {
    crossings::worst gbw_mhz {{a 0 2.1} {b 0 two}}
} -returnCodes error -result {gbw_mhz = 'two', not a finite number}

cleanupTests
