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

Stages (in order): target characterise size predict netlist bench layout views.
Built so far: target, characterise, netlist, check, gmid, sweep,
headroom and offset. Until the size stage exists, netlist reads the hand-chosen
sizing/NAME.tcl. The cells
affc_pair and affc_caparray are drawn from cells/*.dict by `make`."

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

test notaffa-built-words {the usage lists target, characterise, netlist, check, gmid, sweep, headroom and offset as built} -body {
    built_words
} -result {characterise check gmid headroom netlist offset sweep target}

test notaffa-built-dispatch {every built word without arguments prints its own usage} -body {
    lmap word [built_words] {
        lassign [notaffa $word] status output errors
        list $word $status [string match "notaffa: usage: notaffa $word *" $errors]
    }
} -result {{characterise 1 1} {check 1 1} {gmid 1 1} {headroom 1 1} {netlist 1 1} {offset 1 1} {sweep 1 1} {target 1 1}}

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

cleanupTests
