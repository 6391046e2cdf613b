package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop_check]
set runs [file join $root build tests loop_check]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::results
package require notaffa::netlist
source [file join $cases decks.tcl]

# Agreement of the second method with the benches
set tolerances {
    gain_db {0.5 absolute}
    gbw_mhz {0.03 relative}
    pm_deg  {2 absolute}
    iq_ua   {0.01 relative}
}
set sense_limit 5                               ;# deg, loop phase at 0.1 Hz
set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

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

# NETLIST
# make rebuilds the netlist whenever the sizing dict or the writer changed.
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

# RUNS
# Run folder and ngspice output of a deck at one corner
proc run {path corner vcm {text ""}} {
    if {$text eq ""} {
        set text [read_text $path]
    }
    set folder [corner_folder $::runs $path $text $corner $vcm [netlist]]
    return [list $folder [results::simulate $folder [file tail $path]]]
}

proc bench_loop {corner vcm} {
    lassign [run [file join $::root benches loop.sp] $corner $vcm] folder output
    return [results::figures loop.sp $output {gain_db gbw_mhz pm_deg}]
}

proc bench_supply {corner} {
    lassign [run [file join $::root benches supply.sp] $corner 0] folder output
    return [results::figures supply.sp $output {iq_ua}]
}

# Runs at tt are shared by several tests, so each is made once.
proc once {key script} {
    if {![dict exists $::made $key]} {
        dict set ::made $key [uplevel 1 $script]
    }
    return [dict get $::made $key]
}
set made {}

# LOOP FIGURES
# Gain and phase at 0.1 Hz, then the first fall through unity gain and the
# phase margin there, from the wrdata table of the break deck. The crossing
# is interpolated linearly in dB against log frequency.
proc loop_figures {deck file} {
    lassign [results::table $deck $file] names rows
    foreach column {frequency t_db t_deg} {
        set index($column) [lsearch -exact $names $column]
        if {$index($column) < 0} {
            error "$deck: $file has no column $column"
        }
    }
    set values {}
    foreach row $rows {
        lappend values [list [lindex $row $index(frequency)] [lindex $row $index(t_db)] \
            [lindex $row $index(t_deg)]]
    }

    lassign [lindex $values 0] frequency gain low_deg
    if {abs($frequency - 0.1) > 1e-9} {
        error "$deck: $file starts at $frequency Hz, not 0.1 Hz"
    }
    if {$gain <= 0} {
        error "$deck: loop gain at 0.1 Hz is $gain dB, not above unity"
    }

    set number 2
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        lassign $previous f0 db0 deg0
        lassign $next f1 db1 deg1
        if {$f1 <= $f0} {
            error "$deck: $file frequency does not rise at row $number"
        }
        if {$db1 <= 0} {
            set part [expr {double($db0) / ($db0 - $db1)}]
            set crossing [expr {exp(log($f0) + $part * (log($f1) - log($f0)))}]
            set phase [expr {$deg0 + $part * ($deg1 - $deg0)}]
            return [dict create gain_db $gain gbw_mhz [expr {$crossing / 1e6}] \
                pm_deg [expr {180 + $phase}] low_deg $low_deg]
        }
        incr number
    }
    error "$deck: loop gain stays above unity up to [lindex $values end 0] Hz"
}

proc break_loop {corner vcm} {
    lassign [run [file join $::cases break.sp] $corner $vcm] folder output
    results::figures break.sp $output {}
    return [loop_figures break.sp [file join $folder break.txt]]
}

# Inductor and capacitor of the break deck, in H and F
proc break_parts {} {
    set text [read_text [file join $::cases break.sp]]
    if {![regexp -line {^LFB +out +inn +(\S+)$} $text -> inductor]
            || ![regexp -line {^CDRV +drive +inn +(\S+)$} $text -> capacitor]} {
        error "break.sp: no LFB out inn or CDRV drive inn line"
    }
    foreach value [list $inductor $capacitor] {
        if {![string is double -strict $value]} {
            error "break.sp: '$value' is not a bare number"
        }
    }
    return [list $inductor $capacitor]
}

# The bench with one more meas, the loop phase at 0.1 Hz
proc bench_sense {corner vcm} {
    set path [file join $::root benches loop.sp]
    set anchor "meas ac gain_db find loop_db at=0.1\n"
    set text [read_text $path]
    if {[string first $anchor $text] < 0} {
        error "benches/loop.sp holds no line '[string trim $anchor]'"
    }
    set text [string map [list $anchor "${anchor}meas ac low_deg find loop_deg at=0.1\n"] $text]
    lassign [run $path $corner $vcm $text] folder output
    return [dict get [results::figures loop.sp $output {low_deg}] low_deg]
}

# COMPARISON
proc compare {figure bench second} {
    lassign [dict get $::tolerances $figure] limit kind
    if {$kind eq "absolute"} {
        set difference [expr {abs($second - $bench)}]
    } else {
        set difference [expr {abs($second / $bench - 1)}]
    }
    if {$difference <= $limit} {
        return ok
    }
    return "$figure: bench $bench, second method $second, [format %.4g $difference] $kind beyond $limit"
}

proc sense {deg} {
    if {abs($deg) <= $::sense_limit} {
        return ok
    }
    return "loop phase at 0.1 Hz is $deg deg, not within $::sense_limit deg of 0"
}

# SUPPLY BRANCHES
# Operating-point name and type of every instance whose source is VDD
# Every instance with a source or drain on VDD, as vector and the sign that
# turns its printed ids into current drawn from VDD. The kit's PSP prints a
# PMOS's ids positive from source to drain (sign.sp), an NMOS's from drain
# to source.
proc vdd_branches {sizing} {
    set branches {}
    dict for {name device} [dict get $sizing devices] {
        set type [dict get $device type]
        set pins [dict get $device pins]
        if {[dict get $pins s] eq "VDD"} {
            set sign [expr {$type eq "pmos" ? 1 : -1}]
        } elseif {[dict get $pins d] eq "VDD"} {
            set sign [expr {$type eq "pmos" ? -1 : 1}]
        } else {
            continue
        }
        set stage [string tolower [dict get $device stage]]
        set model [dict get $::models $type]
        for {set i 1} {$i <= [dict get $device count]} {incr i} {
            lappend branches "@n.xdut.x$stage.x[string tolower $name]_$i.n$model\[ids\]" $sign
        }
    }
    return $branches
}

# Current that VDD delivers into the branches
proc supply_current {branches figures} {
    set sum 0.0
    foreach {name sign} $branches {
        set sum [expr {$sum + $sign * [dict get $figures $name]}]
    }
    return $sum
}

proc branch_supply {corner} {
    set path [file join $::root sizing paper.tcl]
    set sizing [netlist::check sizing/paper.tcl [netlist::read_dict $path]]
    set branches [vdd_branches $sizing]
    set prints {}
    foreach {name type} $branches {
        lappend prints "print $name"
    }
    set text [string map [list "\nBRANCHES\n" "\n[join $prints \n]\n"] \
        [read_text [file join $::cases branches.sp]]]
    lassign [run [file join $::cases branches.sp] $corner 0 $text] folder output
    set figures [results::figures branches.sp $output [dict keys $branches]]
    set iref [lindex [corner_row $corner] end]
    return [list [llength [dict keys $branches]] \
        [expr {([supply_current $branches $figures] + $iref) * 1e6}]]
}

# LOOP, BREAK AGAINST BENCH AT TT
test loop-check-gain {gain at 0.1 Hz of the break deck within 0.5 dB of the bench} -body {
    set bench [once bench_tt {bench_loop tt 0}]
    set second [once break_tt {break_loop tt 0}]
    record "loop tt 0 bench $bench break [dict remove $second low_deg]"
    compare gain_db [dict get $bench gain_db] [dict get $second gain_db]
} -result ok

test loop-check-gbw {unity crossing of the break deck within 3 % of the bench} -body {
    set bench [once bench_tt {bench_loop tt 0}]
    set second [once break_tt {break_loop tt 0}]
    compare gbw_mhz [dict get $bench gbw_mhz] [dict get $second gbw_mhz]
} -result ok

test loop-check-pm {phase margin of the break deck within 2 deg of the bench} -body {
    set bench [once bench_tt {bench_loop tt 0}]
    set second [once break_tt {break_loop tt 0}]
    compare pm_deg [dict get $bench pm_deg] [dict get $second pm_deg]
} -result ok

test loop-check-sense-break {the break deck's loop phase at 0.1 Hz is near 0, so its feedback is negative} -body {
    sense [dict get [once break_tt {break_loop tt 0}] low_deg]
} -result ok

test loop-check-sense-bench {the bench's loop phase at 0.1 Hz is near 0, so its feedback is negative} -body {
    sense [bench_sense tt 0]
} -result ok

test loop-check-corner {the L-C corner of the break deck lies below 1 mHz even lowered by the loop gain} -body {
    lassign [break_parts] inductor capacitor
    set gain [expr {10 ** ([dict get [once break_tt {break_loop tt 0}] gain_db] / 20.0)}]
    set corner [expr {1 / (2 * acos(-1) * sqrt($inductor * $capacitor))}]
    set lifted [expr {1 / (2 * acos(-1) * sqrt($inductor / (1 + $gain) * $capacitor))}]
    list [expr {$corner < 1e-6}] [expr {$lifted < 1e-3}]
} -result {1 1}

test loop-check-drive {the drive reaches INN whole at 0.1 Hz} -body {
    set folder [file join $runs break_tt_0]
    once break_tt {break_loop tt 0}
    lassign [results::table break.sp [file join $folder break.txt]] names rows
    set inn_db [lindex $rows 0 [lsearch -exact $names inn_db]]
    expr {abs($inn_db) < 0.01}
} -result 1

# SUPPLY, BRANCH SUM AGAINST BENCH AT TT
test supply-check-iq {iq of the bench within 1 % of the VDD branch currents plus iref} -body {
    set bench [dict get [bench_supply tt] iq_ua]
    lassign [branch_supply tt] count second
    record "supply tt bench $bench branches $count sum $second"
    compare iq_ua $bench $second
} -result ok

test supply-check-sign {the kit prints a PMOS's ids and vds positive, an NMOS's ids from drain to source} -body {
    set folder [file join $runs sign]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases sign.sp] $folder
    set figures [results::figures sign.sp [results::simulate $folder sign.sp] \
        {pmos_supply nmos_supply @n.xmp.nsg13_lv_pmos[ids] @n.xmn.nsg13_lv_nmos[ids] @n.xmp.nsg13_lv_pmos[vds]}]
    set pmos [supply_current {@n.xmp.nsg13_lv_pmos[ids] 1} $figures]
    set nmos [supply_current {@n.xmn.nsg13_lv_nmos[ids] -1} $figures]
    list [expr {abs($pmos / [dict get $figures pmos_supply] - 1) < 1e-4}] \
        [expr {abs($nmos / [dict get $figures nmos_supply] - 1) < 1e-4}] \
        [expr {[dict get $figures @n.xmp.nsg13_lv_pmos\[vds\]] > 0}]
} -result {1 1 1}

# SUPPLY BRANCH LIST
test supply-branches-list {every repeat of every device with its source or drain on VDD, with the sign of its ids} -body {
    set path [file join $cases sizing_small.tcl]
    vdd_branches [netlist::check $path [netlist::read_dict $path]]
} -result [list {@n.xdut.xbias.xmpb_1.nsg13_lv_pmos[ids]} 1 {@n.xdut.xbias.xmpb_2.nsg13_lv_pmos[ids]} 1 \
    {@n.xdut.xoutput.xmnf_1.nsg13_lv_nmos[ids]} 1 \
    {@n.xdut.xoutput.xmnu_1.nsg13_lv_nmos[ids]} -1 {@n.xdut.xoutput.xmnu_2.nsg13_lv_nmos[ids]} -1 \
    {@n.xdut.xoutput.xmnu_3.nsg13_lv_nmos[ids]} -1]

test supply-branches-name {the name of MB0 repeat 1 is the one ISSUE8.md gives} -body {
    vdd_branches {devices {MB0 {group nbias stage bias type nmos count 1 pins {d IBIAS g IBIAS s VDD b VSS}}}}
} -result {{@n.xdut.xbias.xmb0_1.nsg13_lv_nmos[ids]} -1}

test supply-branches-sum {ids of a PMOS source and an NMOS drain on VDD adds, of an NMOS source takes away} -body {
    set path [file join $cases sizing_small.tcl]
    set branches [vdd_branches [netlist::check $path [netlist::read_dict $path]]]
    set figures {}
    foreach {name sign} $branches {
        dict set figures $name [expr {[string match *xmpb* $name] ? 3e-6 : [string match *xmnf* $name] ? 2e-6 : 1e-6}]
    }
    format %.3g [supply_current $branches $figures]
} -result 5e-06

test supply-branches-missing-figure {a branch that ngspice did not print fails} -body {
    supply_current {@n.xdut.xbias.xmpb_1.nsg13_lv_pmos[ids] 1} {}
} -returnCodes error -match glob -result {key "@n.xdut.xbias.xmpb_1.nsg13_lv_pmos\[ids\]" not known in dictionary}

test supply-branches-no-pins {a sizing dict with a device without pins fails} -body {
    set path [file join $cases sizing_no_pins.tcl]
    vdd_branches [netlist::check $path [netlist::read_dict $path]]
} -returnCodes error -result "[file join $cases sizing_no_pins.tcl]: device MNU: no key 'pins'"

test supply-branches-no-file {a missing sizing file fails} -body {
    netlist::read_dict [file join $cases sizing_none.tcl]
} -returnCodes error -result "[file join $cases sizing_none.tcl]: no such sizing file"

# LOOP FIGURES FROM A TABLE
test loop-figures-crossing {the crossing is interpolated in log frequency, the phase with it} -body {
    set figures [loop_figures t.sp [file join $cases crossing.txt]]
    list [dict get $figures gain_db] [format %.6g [dict get $figures gbw_mhz]] \
        [format %.6g [dict get $figures pm_deg]] [dict get $figures low_deg]
} -result {40 0.00316228 90 -1}

test loop-figures-on-grid {a row at exactly 0 dB is the crossing} -body {
    set figures [loop_figures t.sp [file join $cases on_grid.txt]]
    list [format %.6g [dict get $figures gbw_mhz]] [format %.6g [dict get $figures pm_deg]]
} -result {0.01 60}

test loop-figures-first-worse-later {of two crossings the first is taken when the later has less margin} -body {
    set figures [loop_figures t.sp [file join $cases crossings_worse_later.txt]]
    list [format %.6g [dict get $figures gbw_mhz]] [format %.6g [dict get $figures pm_deg]]
} -result {3.16228e-05 90}

test loop-figures-first-worse-first {of two crossings the first is taken when it has less margin} -body {
    set figures [loop_figures t.sp [file join $cases crossings_worse_first.txt]]
    list [format %.6g [dict get $figures gbw_mhz]] [format %.6g [dict get $figures pm_deg]]
} -result {3.16228e-05 40}

test loop-figures-below-unity {a loop gain below unity at 0.1 Hz fails} -body {
    loop_figures t.sp [file join $cases below_unity.txt]
} -returnCodes error -result {t.sp: loop gain at 0.1 Hz is -3 dB, not above unity}

test loop-figures-no-crossing {a loop gain that stays above unity fails} -body {
    loop_figures t.sp [file join $cases no_crossing.txt]
} -returnCodes error -result {t.sp: loop gain stays above unity up to 1.0e+04 Hz}

test loop-figures-no-phase {a table without the phase column fails} -body {
    loop_figures t.sp [file join $cases no_phase.txt]
} -returnCodes error -result "t.sp: [file join $cases no_phase.txt] has no column t_deg"

test loop-figures-wrong-start {a table that does not start at 0.1 Hz fails} -body {
    loop_figures t.sp [file join $cases wrong_start.txt]
} -returnCodes error -result "t.sp: [file join $cases wrong_start.txt] starts at 1.0e+00 Hz, not 0.1 Hz"

test loop-figures-falling-frequency {a frequency that falls fails} -body {
    loop_figures t.sp [file join $cases falling_frequency.txt]
} -returnCodes error -result "t.sp: [file join $cases falling_frequency.txt] frequency does not rise at row 3"

test loop-figures-garbled {a garbled gain fails} -body {
    loop_figures t.sp [file join $cases garbled.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases garbled.txt] line 3 column t_db: '1O' is not a finite number"

test loop-figures-missing {a missing table fails} -body {
    loop_figures t.sp [file join $cases none.txt]
} -returnCodes error -errorCode NOTAFFA -result "t.sp: no wrdata file [file join $cases none.txt]"

# TOLERANCES
test compare-gain {0.5 dB either side} -body {
    list [compare gain_db 76.0 76.49] [compare gain_db 76.0 75.51] \
        [compare gain_db 76.0 76.51] [compare gain_db 76.0 75.49]
} -result {ok ok {gain_db: bench 76.0, second method 76.51, 0.51 absolute beyond 0.5} {gain_db: bench 76.0, second method 75.49, 0.51 absolute beyond 0.5}}

test compare-gbw {3 % either side} -body {
    list [compare gbw_mhz 1.0 1.029] [compare gbw_mhz 1.0 0.971] \
        [compare gbw_mhz 1.0 1.031] [compare gbw_mhz 1.0 0.969]
} -result {ok ok {gbw_mhz: bench 1.0, second method 1.031, 0.031 relative beyond 0.03} {gbw_mhz: bench 1.0, second method 0.969, 0.031 relative beyond 0.03}}

test compare-pm {2 deg either side} -body {
    list [compare pm_deg 45.0 46.99] [compare pm_deg 45.0 43.01] \
        [compare pm_deg 45.0 47.01] [compare pm_deg 45.0 42.99]
} -result {ok ok {pm_deg: bench 45.0, second method 47.01, 2.01 absolute beyond 2} {pm_deg: bench 45.0, second method 42.99, 2.01 absolute beyond 2}}

test compare-iq {1 % either side} -body {
    list [compare iq_ua 100.0 100.99] [compare iq_ua 100.0 99.01] \
        [compare iq_ua 100.0 101.01] [compare iq_ua 100.0 98.99]
} -result {ok ok {iq_ua: bench 100.0, second method 101.01, 0.0101 relative beyond 0.01} {iq_ua: bench 100.0, second method 98.99, 0.0101 relative beyond 0.01}}

test compare-garbled {a garbled figure fails} -body {
    compare pm_deg 45.0 4S.0
} -returnCodes error -result {can't use non-numeric string as operand of "-"}

test compare-unknown {a figure without a tolerance fails} -body {
    compare psrr_db 60 60
} -returnCodes error -result {key "psrr_db" not known in dictionary}

test sense-limits {5 deg either side of 0, and a swapped sign near 180 deg} -body {
    list [sense 4.9] [sense -4.9] [sense 5.1] [sense -5.1] [sense -179.9]
} -result {ok ok {loop phase at 0.1 Hz is 5.1 deg, not within 5 deg of 0} {loop phase at 0.1 Hz is -5.1 deg, not within 5 deg of 0} {loop phase at 0.1 Hz is -179.9 deg, not within 5 deg of 0}}

# BENCHES AT EVERY LOCKED CORNER
foreach {corner process vdd temp cap iref} $corners {
    foreach vcm $offsets {
        test loop-bench-$corner-$vcm "the loop bench gives its figures at $corner, vcm $vcm" -body {
            set figures [bench_loop $corner $vcm]
            record "loop $corner $vcm $figures"
            dict keys $figures
        } -result {gain_db gbw_mhz pm_deg}
    }
    test supply-bench-$corner "the supply bench gives its figure at $corner" -body {
        set figures [bench_supply $corner]
        record "supply $corner $figures"
        dict keys $figures
    } -result {iq_ua}
}

cleanupTests
