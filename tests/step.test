package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases step]
set runs [file join $root build tests step]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::results
package require notaffa::step
source [file join $root tests cases loop_check decks.tcl]

# Agreement of the reader with the bench
set tolerances {
    settle_us     {0.02 relative}
    slew_neg_vpus {0.02 relative}
}
set printed {settle_us slew_neg_vpus settle_rise_us settle_fall_us overshoot_rise_mv undershoot_fall_mv}

# Timing of the synthetic tables: edges at 2 us and 12 us, end at 22 us, 0.3 V step
set synthetic {2e-6 12e-6 22e-6 0.3}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record {line} {
    set channel [open [file join $::runs figures.txt] a]
    puts $channel $line
    close $channel
}

proc netlist {} {
    if {![info exists ::netlist_path]} {
        if {[catch {exec make --no-print-directory -C $::root netlist 2>@1} message]} {
            error "make netlist failed: $message"
        }
        set path [file join $::root build paper affc.spice]
        if {![file isfile $path]} {
            error "make netlist left no build/paper/affc.spice"
        }
        set ::netlist_path $path
    }
    return $::netlist_path
}

proc once {key script} {
    if {![dict exists $::made $key]} {
        dict set ::made $key [uplevel 1 $script]
    }
    return [dict get $::made $key]
}
set made {}

# Synthetic table through the reader, figures rounded to 6 digits
proc read_case {name {keys {settle_us worse settle_rise_us settle_fall_us}}} {
    set figures [step::figures t.sp [file join $::cases $name] {*}$::synthetic]
    set result {}
    foreach key $keys {
        set value [dict get $figures $key]
        lappend result [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
    }
    return $result
}

# EDGE TIMING
# Rise, fall and end times in s and the step in V, from the VINP pulse and
# the tran line of the deck. The fall begins after the pulse's rise time and
# width, as SPICE defines it.
proc spice_number {deck text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} \
            $text -> mantissa prefix]} {
        error "$deck: '$text' is not a number with an optional unit prefix"
    }
    return [expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $prefix]}]
}

proc edge_timing {deck text} {
    set value {[-+.0-9a-zA-Z]+}
    set pattern [string map [list VALUE $value] \
        {^VINP +inp +0 +pulse\(\{vdd/2 ([-+]) ([0-9.]+)\} +\{vdd/2 ([-+]) ([0-9.]+)\} +(VALUE) +(VALUE) +(VALUE) +(VALUE) +(VALUE)\)$}]
    if {![regexp -line $pattern $text -> low_sign low high_sign high delay rising falling width period]} {
        error "$deck: no VINP line of the form 'VINP inp 0 pulse({vdd/2 - V1} {vdd/2 + V2} TD TR TF PW PER)'"
    }
    if {![regexp -line [string map [list VALUE $value] {^tran +(VALUE) +(VALUE)}] $text -> print stop]} {
        error "$deck: no line 'tran TSTEP TSTOP ...'"
    }
    foreach name {low high} {
        set $name [spice_number $deck [set ${name}_sign][set $name]]
    }
    foreach name {delay rising width period stop} {
        set $name [spice_number $deck [set $name]]
    }

    set size [expr {$high - $low}]
    set fall [expr {$delay + $rising + $width}]
    if {$size <= 0} {
        error "$deck: VINP steps by $size V, not up"
    }
    if {$stop <= $fall || $delay + $period < $stop} {
        error "$deck: the run ends at [format %.6g $stop] s, not between the fall at\
            [format %.6g $fall] s and the next pulse"
    }
    return [list $delay $fall $stop $size]
}

# RUNS
# The bench with a wrdata table of time and v(out) after its figures
proc with_table {deck text} {
    set anchor "print settle_us slew_neg_vpus settle_rise_us settle_fall_us overshoot_rise_mv undershoot_fall_mv\n"
    if {[string first $anchor $text] < 0} {
        error "$deck holds no line '[string trim $anchor]'"
    }
    return [string map [list $anchor "${anchor}set wr_vecnames\nset wr_singlescale\nwrdata step.txt v(out)\n"] $text]
}

# Figures of the bench and of the reader, run as NAME with the affc of NETLIST
proc bench_step {name netlist} {
    set text [read_text [file join $::root benches step.sp]]
    set timing [edge_timing benches/step.sp $text]
    set text [with_table benches/step.sp $text]
    set folder [corner_folder $::runs $name.sp $text tt 0 $netlist]
    set output [results::simulate $folder $name.sp]
    set bench [results::figures $name.sp $output $::printed]
    set second [step::figures $name.sp [file join $folder step.txt] {*}$timing]
    return [list $bench $second]
}

proc compare {figure bench second} {
    lassign [dict get $::tolerances $figure] limit kind
    set difference [expr {abs($second / $bench - 1)}]
    if {$difference <= $limit} {
        return ok
    }
    return "$figure: bench $bench, second method $second, [format %.4g $difference] $kind beyond $limit"
}

# Whether the deck took its slower edge, and which edge that is
proc deck_choice {bench} {
    set rise [dict get $bench settle_rise_us]
    set fall [dict get $bench settle_fall_us]
    set slower [expr {$fall > $rise ? "fall" : "rise"}]
    return [list [expr {[dict get $bench settle_us] == max($rise, $fall)}] $slower]
}

# BENCH AGAINST READER AT TT
test step-check-settle {1 % settling of the reader within 2 % of the bench at tt} -body {
    lassign [once tt {bench_step step [netlist]}] bench second
    record "step tt 0 bench $bench reader [dict remove $second high_v low_v]"
    compare settle_us [dict get $bench settle_us] [dict get $second settle_us]
} -result ok

test step-check-slew {falling slew of the reader within 2 % of the bench at tt} -body {
    lassign [once tt {bench_step step [netlist]}] bench second
    compare slew_neg_vpus [dict get $bench slew_neg_vpus] [dict get $second slew_neg_vpus]
} -result ok

test step-check-falls {the falling edge falls, by the reader's slope and the bench's slew} -body {
    lassign [once tt {bench_step step [netlist]}] bench second
    list [expr {[dict get $second slope_fall_vpus] < 0}] [expr {[dict get $bench slew_neg_vpus] > 0}]
} -result {1 1}

test step-check-worse-edge {the reader takes the same edge as the bench at tt} -body {
    lassign [once tt {bench_step step [netlist]}] bench second
    lassign [deck_choice $bench] took slower
    list $took [expr {[dict get $second worse] eq $slower}]
} -result {1 1}

# BENCH CHOICE OF THE WORSE EDGE
# The fake affc slews 0.3 V/us on its slow edge and 3 V/us on the other.
foreach slow {rise fall} {
    test step-fake-$slow-deck "the bench's settle_us is its slower edge when the $slow is slower" -body {
        lassign [once fake_$slow [list bench_step step_${slow}_slow \
            [file join $cases fake_${slow}_slow.spice]]] bench second
        record "step fake $slow slow bench $bench reader [dict remove $second high_v low_v]"
        deck_choice $bench
    } -result [list 1 $slow]

    test step-fake-$slow-reader "the reader picks the $slow and agrees within 2 % when the $slow is slower" -body {
        lassign [once fake_$slow [list bench_step step_${slow}_slow \
            [file join $cases fake_${slow}_slow.spice]]] bench second
        list [dict get $second worse] [compare settle_us [dict get $bench settle_us] [dict get $second settle_us]]
    } -result [list $slow ok]
}

# WORSE EDGE
test step-worse-rise {the rise is taken when it settles later} -body {
    read_case rise_worse.txt
} -result {0.5 rise 0.5 0.3}

test step-worse-fall {the fall is taken when it settles later} -body {
    read_case fall_worse.txt
} -result {0.5 fall 0.3 0.5}

# BAND
test step-band-outside {a late excursion 0.01 mV outside the band counts, above the level on the rise and below it on the fall} -body {
    read_case band_outside.txt {settle_rise_us settle_fall_us}
} -result {4.00033 5.00033}

test step-band-outside-swapped {a late excursion 0.01 mV outside the band counts, below the level on the rise and above it on the fall} -body {
    read_case band_outside_swapped.txt {settle_rise_us settle_fall_us}
} -result {4.00033 5.00033}

test step-band-inside {a late excursion 0.01 mV inside the band is ignored, above the level on the rise and below it on the fall} -body {
    read_case band_inside.txt {settle_rise_us settle_fall_us}
} -result {0.5 0.3}

test step-band-inside-swapped {a late excursion 0.01 mV inside the band is ignored, below the level on the rise and above it on the fall} -body {
    read_case band_inside_swapped.txt {settle_rise_us settle_fall_us}
} -result {0.5 0.3}

# SLEW AND PEAKS
# The band is 0.01 x 0.3 V = 3 mV, and 3 mV from a level of 0 V is exactly
# that in binary as well, so a late sample lies on the band's edge. On the
# edge counts as inside.
test step-band-edge {a late sample exactly on the band's edge is ignored, above the falling edge's level of 0 V} -body {
    read_case band_edge.txt {settle_rise_us settle_fall_us}
} -result {0.5 0.3}

test step-band-edge-swapped {a late sample exactly on the band's edge is ignored, below the falling edge's level of 0 V} -body {
    read_case band_edge_swapped.txt {settle_rise_us settle_fall_us}
} -result {0.5 0.3}

test step-slew-ramp {a straight fall of 0.3 V in 0.6 us slews 0.5 V/us} -body {
    read_case ramp.txt {slew_neg_vpus slope_fall_vpus}
} -result {0.5 -0.5}

test step-peaks {an overshoot above the high level and an undershoot below the low level are both positive} -body {
    read_case peaks.txt {overshoot_rise_mv undershoot_fall_mv}
} -result {30 20}

test step-peaks-none {edges that approach their level from one side give no overshoot or undershoot} -body {
    read_case ramp.txt {overshoot_rise_mv undershoot_fall_mv}
} -result {0 0}

# READER FAILURES
test step-missing {a missing table fails} -body {
    read_case none.txt
} -returnCodes error -errorCode NOTAFFA -result "t.sp: no wrdata file [file join $cases none.txt]"

test step-garbled {a garbled output value fails} -body {
    read_case garbled.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases garbled.txt] line 6 column v(out): '0.7A9' is not a finite number"

test step-no-output {a table without v(out) fails} -body {
    read_case no_output.txt
} -returnCodes error -errorCode NOTAFFA -result "t.sp: [file join $cases no_output.txt] has no column v(out)"

test step-no-time {a table without time fails} -body {
    read_case no_time.txt
} -returnCodes error -errorCode NOTAFFA -result "t.sp: [file join $cases no_time.txt] has no column time"

test step-falling-time {time that falls fails} -body {
    read_case falling_time.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases falling_time.txt] time does not rise at line 6 (2.4e-6 s after 2.6e-6 s)"

test step-fall-rises {a falling edge whose output rises fails} -body {
    read_case fall_rises.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases fall_rises.txt]: the falling edge at 12 us does not fall (0.75 V before it, 0.9 V after it)"

test step-fall-order {a falling edge that passes 20 % before 80 % fails} -body {
    read_case fall_order.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases fall_order.txt]: the falling edge at 12 us passes 0.51 V at 12.08 us, not after 0.69 V at 12.24 us"

test step-gap {an edge window without samples fails} -body {
    read_case gap.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases gap.txt] has no samples from 2 us to 11.99 us"

test step-short {a table that ends before the last window fails} -body {
    read_case short.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases short.txt] runs from 0 us to 15 us, so it holds no output at 21.99 us"

test step-unsettled {an output still ringing outside the band at the end of its window fails} -body {
    read_case unsettled.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases unsettled.txt]: the rising edge at 2 us is still 18 mV from its final level at 11.9 us, outside its band of 3 mV"

test step-flat {an output that never leaves the band fails} -body {
    read_case flat.txt
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases flat.txt]: the output never leaves the band of 3 mV after the rising edge at 2 us"

test step-edges-order {edges out of order fail} -body {
    step::figures t.sp [file join $cases rise_worse.txt] 12e-6 2e-6 22e-6 0.3
} -returnCodes error -errorCode NOTAFFA -result "t.sp: edges at 12e-6 s and 2e-6 s and the end at 22e-6 s are not in order"

test step-edges-garbled {a garbled edge time fails} -body {
    step::figures t.sp [file join $cases rise_worse.txt] 2u 12e-6 22e-6 0.3
} -returnCodes error -errorCode NOTAFFA -result "t.sp: edge time or step '2u' is not a finite number"

test step-size {a step that is not above 0 fails} -body {
    step::figures t.sp [file join $cases rise_worse.txt] 2e-6 12e-6 22e-6 -0.3
} -returnCodes error -errorCode NOTAFFA -result "t.sp: input step -0.3 V is not above 0"

# EDGE TIMING OF THE DECK
test step-timing-bench {benches/step.sp rises at 2 us, falls at 12 us, ends at 22 us, steps 0.3 V} -body {
    set timing [edge_timing step.sp [read_text [file join $root benches step.sp]]]
    lmap value $timing {format %.6g $value}
} -result {2e-06 1.2e-05 2.2e-05 0.3}

test step-timing-no-pulse {a deck whose VINP is no pulse fails} -body {
    edge_timing t.sp "* t\nVINP inp 0 {vdd/2}\n.control\ntran 2n 22u 0 5n\n.endc\n"
} -returnCodes error -result {t.sp: no VINP line of the form 'VINP inp 0 pulse({vdd/2 - V1} {vdd/2 + V2} TD TR TF PW PER)'}

test step-timing-garbled {a garbled pulse time fails} -body {
    edge_timing t.sp "VINP inp 0 pulse({vdd/2 - 0.15} {vdd/2 + 0.15} 2x 1n 1n 10u 40u)\ntran 2n 22u 0 5n\n"
} -returnCodes error -result {t.sp: '2x' is not a number with an optional unit prefix}

test step-timing-no-tran {a deck without a tran line fails} -body {
    edge_timing t.sp "VINP inp 0 pulse({vdd/2 - 0.15} {vdd/2 + 0.15} 2u 1n 1n 10u 40u)\n"
} -returnCodes error -result {t.sp: no line 'tran TSTEP TSTOP ...'}

test step-timing-down {a pulse that steps down first fails} -body {
    edge_timing t.sp "VINP inp 0 pulse({vdd/2 + 0.15} {vdd/2 - 0.15} 2u 1n 1n 10u 40u)\ntran 2n 22u 0 5n\n"
} -returnCodes error -result {t.sp: VINP steps by -0.3 V, not up}

test step-timing-end {a run that ends before the fall fails} -body {
    edge_timing t.sp "VINP inp 0 pulse({vdd/2 - 0.15} {vdd/2 + 0.15} 2u 1n 1n 10u 40u)\ntran 2n 11u 0 5n\n"
} -returnCodes error -result {t.sp: the run ends at 1.1e-05 s, not between the fall at 1.2001e-05 s and the next pulse}

test step-anchor {a deck without the print line fails} -body {
    with_table t.sp "* t\n.control\ntran 2n 22u\nquit\n.endc\n"
} -returnCodes error -result {t.sp holds no line 'print settle_us slew_neg_vpus settle_rise_us settle_fall_us overshoot_rise_mv undershoot_fall_mv'}

# TOLERANCES
test compare-settle {2 % either side} -body {
    list [compare settle_us 1.0 1.019] [compare settle_us 1.0 0.981] \
        [compare settle_us 1.0 1.021] [compare settle_us 1.0 0.979]
} -result {ok ok {settle_us: bench 1.0, second method 1.021, 0.021 relative beyond 0.02} {settle_us: bench 1.0, second method 0.979, 0.021 relative beyond 0.02}}

test compare-slew {2 % either side} -body {
    list [compare slew_neg_vpus 0.5 0.5095] [compare slew_neg_vpus 0.5 0.4905] \
        [compare slew_neg_vpus 0.5 0.5105] [compare slew_neg_vpus 0.5 0.4895]
} -result {ok ok {slew_neg_vpus: bench 0.5, second method 0.5105, 0.021 relative beyond 0.02} {slew_neg_vpus: bench 0.5, second method 0.4895, 0.021 relative beyond 0.02}}

test deck-choice-order {the deck's choice is checked with either edge slower} -body {
    list [deck_choice {settle_us 0.8 settle_rise_us 0.8 settle_fall_us 0.4}] \
        [deck_choice {settle_us 0.8 settle_rise_us 0.4 settle_fall_us 0.8}] \
        [deck_choice {settle_us 0.4 settle_rise_us 0.4 settle_fall_us 0.8}]
} -result {{1 rise} {1 fall} {0 fall}}

cleanupTests
