package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set runs [file join $root build tests sizing]
file delete -force $runs
file mkdir $runs
source [file join $root sizing lookups.tcl]

# Value, or refused and the message of a NOTAFFA error
proc outcome {script} {
    try {
        set value [uplevel 1 $script]
    } trap NOTAFFA {message} {
        return [list refused $message]
    } on error {message} {
        return [list error $message]
    }
    return [list ok $value]
}

proc case {name} {
    return [netlist::read_dict [file join $::cases $name.tcl] tests/cases/sizing/$name.tcl]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set sizing [netlist::check sizing/paper.tcl \
    [netlist::read_dict [file join $root sizing paper.tcl] sizing/paper.tcl]]
set built [file join $root build gmid]
set gmid::tables $built

# NEAREST BIAS

test sizing-nearest-vds {0.34 V takes 0.1 V and 0.36 V takes 0.6 V, in both orders} -body {
    list [lookups::nearest 0.34 {0.1 0.6 1.1}] [lookups::nearest 0.34 {1.1 0.6 0.1}] \
        [lookups::nearest 0.36 {0.1 0.6 1.1}] [lookups::nearest 0.36 {1.1 0.6 0.1}]
} -result {0.1 0.1 0.6 0.6}

test sizing-nearest-tie {a tie goes to the smaller value, in both orders} -body {
    list [lookups::nearest 0.15 {0 0.3}] [lookups::nearest 0.15 {0.3 0}]
} -result {0 0}

test sizing-nearest-ends {values beyond the list take its ends} -body {
    list [lookups::nearest 1.3 {0.1 0.6 1.1}] [lookups::nearest 0.02 {0.6 1.1 0.1}]
} -result {1.1 0.1}

test sizing-nearest-empty {an empty list is refused} -body {
    outcome {lookups::nearest 0.3 {}}
} -result {refused {nothing to choose from for 0.3}}

# BISECTION ON CANNED TABLES
# nmos_tt_27C_1um of tests/cases/gmid gives id_w 0.1 A/m at gm/ID 16, 1 A/m
# at 10 and sqrt(0.1) A/m at 13; its branch runs from id_w 0.01 to 4 A/m.

test sizing-solve-hand {the bisection finds gm/ID 13 for id_w sqrt(0.1) A/m} -setup {
    set gmid::tables [file join $root tests cases gmid]
} -body {
    set value [lookups::solve nmos 1u tt 27 [expr {sqrt(0.1)}] 0.6 0]
    expr {abs($value - 13) < 1e-9 ? "ok" : $value}
} -cleanup {
    set gmid::tables $built
} -result ok

test sizing-solve-ends {the ends of the branch give its gm/ID maximum and minimum} -setup {
    set gmid::tables [file join $root tests cases gmid]
} -body {
    lmap id_w {0.01 4} {format %.9f [lookups::solve nmos 1u tt 27 $id_w 0.6 0]}
} -cleanup {
    set gmid::tables $built
} -result {20.000000000 5.000000000}

foreach {label id_w} {above 4.0001 below 0.009999} {
    test sizing-solve-$label "id_w $id_w A/m, just $label the branch, is refused" -setup {
        set gmid::tables [file join $root tests cases gmid]
    } -body {
        outcome {lookups::solve nmos 1u tt 27 $id_w 0.6 0}
    } -cleanup {
        set gmid::tables $built
    } -result "refused {nmos_tt_27C_1um: id_w $id_w A/m is outside 0.01 to 4 A/m along the gm/ID branch at vds 0.6 vsb 0}"
}

# OPERATING POINTS

set pair {target paper corner tt temperature 27 devices {
    MA {group pair stage input type nmos w 5 l 1 count 2 id 1e-6 gmid 20 lookup {}}
    MB {group pbias stage bias type pmos w 5 l 2 count 1 id 1e-6 gmid 12 lookup {}}}}
set printed [join {
    {ma_1_ids = 1.000000e-06} {ma_1_vds = 3.000000e-01} {ma_1_vsb = 1.000000e-01}
    {ma_2_ids = 1.000000e-06} {mb_1_ids = 2.000000e-06} {mb_1_vds = 6.000000e-01}
    {mb_1_vsb = 2.000000e-01}} \n]

test sizing-points {the total current is one instance's times the count} -body {
    lookups::operating_points pair.cir $printed $pair
} -result {MA {id 2e-6 vds 0.3 vsb 0.1} MB {id 2e-6 vds 0.6 vsb 0.2}}

test sizing-points-unequal {instances of one device that carry different currents fail} -body {
    outcome {lookups::operating_points pair.cir \
        [string map {{ma_2_ids = 1.000000e-06} {ma_2_ids = 1.100000e-06}} $printed] $pair}
} -result {refused {pair.cir: MA_2 carries 1.1e-6 A, MA_1 1e-6 A}}

test sizing-points-missing {a figure that ngspice did not print fails} -body {
    outcome {lookups::operating_points pair.cir \
        [string map {{mb_1_vsb = 2.000000e-01} {}} $printed] $pair}
} -result {refused {pair.cir: ngspice printed no mb_1_vsb}}

test sizing-points-garbled {a figure that is no number fails} -body {
    outcome {lookups::operating_points pair.cir \
        [string map {{ma_1_vds = 3.000000e-01} {ma_1_vds = nan}} $printed] $pair}
} -result {refused {pair.cir: ngspice printed ma_1_vds = 'nan', not a finite number}}

test sizing-deck-fields {the deck asks ids of every instance and vds and vsb of the first} -body {
    set corner [lsearch -inline -index 1 [target::locked [file join $root signoff affc.limits.toml]] tt]
    set lines [split [lookups::deck $corner $pair affc.spice] \n]
    list [lrange $lines 1 5] [lsearch -all -inline $lines print*] \
        [lsearch -inline $lines {let mb_1_vsb *}]
} -result {{{.lib cornerMOSlv.lib mos_tt} {.lib cornerCAP.lib cap_typ} {.temp 27} {.param vdd=1.2 iref=5.0e-6 vcm=0} {.include affc.spice}} {{print ma_1_ids ma_1_vds ma_1_vsb} {print ma_2_ids} {print mb_1_ids mb_1_vds mb_1_vsb}} {let mb_1_vsb = @n.xdut.xbias.xmb_1.nsg13_lv_pmos[vsb]}}

# RECORDED LOOKUPS OF sizing/paper.tcl
# These read build/gmid, so `make` must have run first.

test sizing-paper-lengths {every length of the design point was characterised} -body {
    set missing {}
    dict for {name device} [dict get $sizing devices] {
        if {[dict get $device l] ni $gmid::lengths} {
            lappend missing "$name [dict get $device l] um"
        }
    }
    set missing
} -result {}

dict for {name device} [dict get $sizing devices] {
    test sizing-paper-$name "the recorded lookup of $name gives its drawn width within 1 %" -body {
        lookups::check $sizing $name
    } -result {}
}

test sizing-paper-ratio {gma/gm1 from the recorded lookups lies within 1.8 to 2.2} -body {
    set ratio [lookups::gm_ratio $sizing]
    puts [outputChannel] [format "sizing/paper.tcl: gma/gm1 = %.3f (gm of MPC1 over gm of M1A)" $ratio]
    lookups::ratio_problems $ratio
} -result {}

# The operating point is simulated again, so the recorded figures must be
# those that the current netlist and tables give.
test sizing-paper-current {id, gmid and lookup are what sizing/lookups.tcl writes now} -body {
    lassign [lookups::run paper [file join $runs run]] corner records
    set wrong {}
    dict for {name record} $records {
        foreach key {id gmid lookup} {
            if {[dict get $record $key] ne [dict get $sizing devices $name $key]} {
                lappend wrong "$name $key [dict get $record $key], recorded\
                    [dict get $sizing devices $name $key]"
            }
        }
    }
    list [dict get $corner name] [dict size $records] $wrong
} -result [list tt [dict size [dict get $sizing devices]] {}]

# EDITED COPIES
# Each case holds a device or two of sizing/paper.tcl with one edit.

foreach {label name pattern} {
    missing MPF {MPF: lookup '' is not {TYPE L CORNER TEMP GMID --vds V --vsb V}}
    garbled MPF {MPF: lookup '*' is not {TYPE L CORNER TEMP GMID --vds V --vsb V}}
    garbled-gmid MPF {MPF: GMID '*x' is not a number}
    off-up MPF {MPF: the lookup gives W * um, drawn 22 um (+3.0? %)}
    off-down MPF {MPF: the lookup gives W * um, drawn 22 um (-3.0? %)}
    past-up MN3 {MN3: the lookup gives W * um, drawn 20 um (+1.1? %)}
    past-down MN3 {MN3: the lookup gives W * um, drawn 20 um (-1.1? %)}
    type MN3 {MN3: lookup type pmos is not the device's nmos}
    length MPF {MPF: lookup L 1 um is not the device's 0.75 um}
    corner MN3 {MN3: lookup at ss 27 C, the dict at tt 27 C}
    gmid MN3 {MN3: lookup gm/ID * is not the device's gmid *}
    branch MN3 {MN3: gm/ID 45 is outside * S/A in nmos_tt_27C_0.5um at vds * vsb *}
} {
    test sizing-case-$label "tests/cases/sizing/$label.tcl fails" -body {
        set problems [lookups::check [case $label] $name]
        list [expr {[llength $problems] > 0}] [expr {[lsearch -glob $problems $pattern] >= 0}] $problems
    } -match glob -result "1 1 *"
}

foreach {label name} {inside-up MN3 inside-down MN3 uncharacterised MPF} {
    test sizing-case-$label "tests/cases/sizing/$label.tcl passes" -body {
        lookups::check [case $label] $name
    } -result {}
}

foreach {label message} {
    ratio-high {gma/gm1 2.210 is outside 1.8 to 2.2}
    ratio-low {gma/gm1 1.790 is outside 1.8 to 2.2}
} {
    test sizing-case-$label "tests/cases/sizing/$label.tcl is out of range" -body {
        lookups::ratio_problems [lookups::gm_ratio [case $label]]
    } -result [list $message]
}

foreach label {ratio-inside-high ratio-inside-low} {
    test sizing-case-$label "tests/cases/sizing/$label.tcl is in range" -body {
        lookups::ratio_problems [lookups::gm_ratio [case $label]]
    } -result {}
}

test sizing-case-ratio-missing {a ratio without the pair device is refused} -body {
    outcome {lookups::gm_ratio [case ratio-missing]}
} -result {refused {no device M1A}}

test sizing-case-ratio-garbled {a ratio from a garbled lookup is refused} -body {
    outcome {lookups::gm_ratio [case ratio-garbled]}
} -result {refused {M1A: lookup 'nmos 2u tt 27 abc --vds 0.6 --vsb 0.3' is not {TYPE L CORNER TEMP GMID --vds V --vsb V}}}

cleanupTests
