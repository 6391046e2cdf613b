package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set notaffa [file join $root bin notaffa]
set runs [file join $root build tests notaffa]
file mkdir $runs

# Run bin/notaffa through its own #! line and return the exit status, the
# standard output and the standard error.
proc notaffa {args} {
    set output [file join $::runs stdout]
    set errors [file join $::runs stderr]
    set status 0
    if {[catch {exec $::notaffa {*}$args > $output 2> $errors} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $problem"
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

set usage "usage: notaffa STAGE TARGET
       notaffa check TARGET
       notaffa gmid DEVICE L CORNER TEMP GMID \[--vds V\] \[--vsb V\]
       notaffa sweep TABLE
       notaffa headroom TARGET
       notaffa offset TARGET \[--samples N\]
       notaffa relations
       notaffa margin --gain-db G --beta B --poles \"P1 P2 ...\" \[--zeros \"Z1 ...\"\]

Stages (in order): target characterise size predict netlist bench layout views.
Built so far: target, characterise, netlist, check, gmid, sweep,
headroom, offset, relations and margin. Until the size stage exists,
netlist reads the hand-chosen sizing/NAME.tcl. `make` draws the cells
affc_pair and affc_caparray from the same sizing dict."

# HELP

foreach {name word} {word help short -h long --help} {
    test notaffa-help-$name "notaffa $word prints the usage and exits 0" -body {
        notaffa $word
    } -result [list 0 $usage {}]
}

test notaffa-bare {notaffa without a stage prints the usage and exits 1} -body {
    notaffa
} -result [list 1 {} $usage]

# STAGES

foreach stage {size predict bench layout views} {
    test notaffa-stage-$stage "the planned stage $stage is not built yet" -body {
        notaffa $stage affc
    } -result [list 1 {} "notaffa: stage '$stage' is not built yet"]
}

# The built words are the ones the usage lists, and each runs its own command.
proc built_words {} {
    lassign [notaffa help] status output errors
    regexp {Built so far: ([^.]*)\.} $output -> words
    lsort [regsub -all {,|\s+and\s+|\s+} [string trim $words] { }]
}

test notaffa-built-words {the usage lists target, characterise, netlist, check, gmid, sweep, headroom, offset, relations and margin as built} -body {
    built_words
} -result {characterise check gmid headroom margin netlist offset relations sweep target}

# relations takes no arguments, so it is given one that it must refuse.
test notaffa-built-dispatch {every built word without arguments, or relations with one, prints its own usage} -body {
    lmap word [built_words] {
        lassign [expr {$word eq "relations" ? [notaffa $word extra] : [notaffa $word]}] status output errors
        list $word $status [string match "notaffa: usage: notaffa $word*" $errors]
    }
} -result {{characterise 1 1} {check 1 1} {gmid 1 1} {headroom 1 1} {margin 1 1} {netlist 1 1} {offset 1 1} {relations 1 1} {sweep 1 1} {target 1 1}}

foreach word {netlist headroom} {
    test notaffa-built-$word "notaffa $word is built and prints its own usage without a target" -body {
        notaffa $word
    } -result [list 1 {} "notaffa: usage: notaffa $word TARGET"]

    test notaffa-built-$word-missing "notaffa $word refuses a target file that is not there" -body {
        notaffa $word affc
    } -result {1 {} {notaffa: affc: no such file}}
}

# UNKNOWN WORDS

foreach {name word} {plural sizes capital Layout kit nokit option --verbose} {
    test notaffa-unknown-$name "notaffa $word is refused as an unknown stage" -body {
        notaffa $word affc
    } -result [list 1 {} "notaffa: unknown stage '$word'\n$usage"]
}

# TARGET AND CHECK

# Target files are named from the project's root, as a user runs the tool.
proc notaffa_at_root {args} {
    set here [pwd]
    cd $::root
    try {
        return [notaffa {*}$args]
    } finally {
        cd $here
    }
}

test notaffa-check-paper {notaffa check prints paper's dict, corners and locked corners} -body {
    lassign [notaffa_at_root check targets/paper.tcl] status output errors
    set lines [split $output \n]
    list $status $errors [lrange $lines 0 1] [lindex $lines 10] [llength $lines] \
        [llength [lsearch -all $lines {* not signed off*}]] [lindex $lines end]
} -result {0 {} {{name         paper} {supply       nominal 1.2 min 1.08 max 1.32}} {target corners (40)} 55 0 {locked corners the target contains (6 of 6): tt slow_cold slow_hot slow_hot_lowcap fast_hot fast_cold}}

foreach word {check target} {
    test notaffa-$word-refusal "notaffa $word refuses a broken target with one line" -setup {
        file delete -force [file join $root build load_c_negative]
    } -body {
        list {*}[notaffa_at_root $word tests/cases/target/load_c_negative.tcl] \
            [file exists [file join $root build load_c_negative]]
    } -result {1 {} {notaffa: tests/cases/target/load_c_negative.tcl: load c: -1e-10 is not above 0} 0}

    test notaffa-$word-missing "notaffa $word refuses a target file that is not there" -body {
        notaffa_at_root $word targets/nokit.tcl
    } -result {1 {} {notaffa: targets/nokit.tcl: no such file}}

    test notaffa-$word-usage "notaffa $word without a target prints its usage" -body {
        notaffa_at_root $word
    } -result [list 1 {} "notaffa: usage: notaffa $word TARGET"]
}

# MARGIN AND RELATIONS
# The routine itself is held in tests/theory.test; these hold the command.

test notaffa-margin-article {notaffa margin prints the article's three-pole loop} -body {
    notaffa margin --gain-db 60 --beta 0.1 --poles "-1e6 -5e6 -50e6"
} -result {0 {loop_gain_db         40.000
crossover_hz         2.11572e+07
pm_deg               -6.93
gm_db                -3.44
phase_crossover_hz   1.74642e+07} {}}

test notaffa-margin-right-zero {a right-half-plane zero and a phase that never reaches -180 deg are said plainly} -body {
    notaffa margin --gain-db 40 --beta 1 --poles "-1e3" --zeros "1e6"
} -result {0 {loop_gain_db         40.000
crossover_hz         100499
pm_deg               84.83
gm_db                none
phase_crossover_hz   none (the loop phase never reaches -180 deg)
note: right-half-plane zero at 1e+06 Hz, taken as phase lag} {}}

# The pair re,im is both roots, so a Q = 500 pair at 1 MHz peaks through 1.
test notaffa-margin-pair {a complex pair given as re,im can make the loop cross more than once, which is refused} -body {
    notaffa margin --gain-db 40 --beta 1 --poles "-1 -1e3,1e6" --zeros "-1e4"
} -match glob -result {1 {} {notaffa: the loop gain crosses 1 3 times, at 100 (down, 91.15 deg), *}}

test notaffa-margin-gain-limit {a gain of 300 dB is taken and one of 300.1 dB is refused} -body {
    list [lindex [notaffa margin --gain-db 300 --beta 1e-9 --poles "-1"] 1] \
        [notaffa margin --gain-db 300.1 --beta 1 --poles "-1"]
} -result {{loop_gain_db         120.000
crossover_hz         1e+06
pm_deg               90.00
gm_db                none
phase_crossover_hz   none (the loop phase never reaches -180 deg)} {1 {} {notaffa: --gain-db: 300.1 is beyond 300 dB}}}

foreach {name arguments message} {
    unity {--gain-db 20 --beta 0.1 --poles "-1e6"}
        {no crossover: the loop gain at DC is 1 (0.000 dB), not above 1}
    beta-zero {--gain-db 60 --beta 0 --poles "-1e6"}
        {--beta: 0.0 is not above 0 and at most 1}
    beta-above {--gain-db 60 --beta 1.0001 --poles "-1e6"}
        {--beta: 1.0001 is not above 0 and at most 1}
    right-pole {--gain-db 60 --beta 0.1 --poles "-1e6 5e6"}
        {pole 5e+06: its real part is not negative, so the open loop is not stable and a phase margin does not apply}
    real-pair {--gain-db 60 --beta 0.1 --poles "-1e6,0"}
        {--poles: '-1e6,0' has no imaginary part; give a real root as one number}
    half-pair {--gain-db 60 --beta 0.1 --poles "-1e6,"}
        {--poles: '-1e6,': '' is not a number}
    garbled-gain {--gain-db 6x --beta 0.1 --poles "-1e6"}
        {--gain-db: '6x' is not a number}
    empty {--gain-db 60 --beta 0.1 --poles ""}
        {--poles: no poles given}
    twice {--gain-db 60 --beta 0.1 --poles "-1e6" --poles "-2e6"}
        {--poles is given twice}
    odd {--gain-db 60 --beta 0.1 --poles}
        {usage: notaffa margin --gain-db G --beta B --poles "P1 P2 ..." ?--zeros "Z1 ..."?}
} {
    test notaffa-margin-$name "notaffa margin refuses $arguments" -body {
        notaffa margin {*}$arguments
    } -result [list 1 {} "notaffa: $message"]
}

test notaffa-margin-garbled-list {a pole list that is not a Tcl list is refused} -body {
    notaffa margin --gain-db 60 --beta 0.1 --poles "\{-1e6"
} -result [list 1 {} "notaffa: --poles: '\{-1e6' is not a list of frequencies"]

test notaffa-margin-missing {a missing --poles is named, with the usage} -body {
    notaffa margin --gain-db 60 --beta 0.1
} -result {1 {} {notaffa: --poles is missing
usage: notaffa margin --gain-db G --beta B --poles "P1 P2 ..." ?--zeros "Z1 ..."?}}

test notaffa-relations {notaffa relations prints both strategies beside the paper} -body {
    lassign [notaffa relations] status output errors
    set lines [split $output \n]
    list $status $errors [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 8] \
        [lindex $lines 9] [lindex $lines end-2]
} -result {0 {} {gma/gm1                4.000        2.000        halved by lowpower} {Ca/Ca_butterworth      1.000        0.762        0.76 (24 % less)} {Q                      0.707        0.762        0.707, 0.761} {PM at GBW (deg)        74.3         60.0         74, 60} {from the zero (deg)    14.0         26.6         14 (butterworth)} {  dominant capacitor Ca: -23.8 % (the paper: -24 %)}}

cleanupTests
