package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::headroom

set cases [file join $root tests cases headroom]
set fixtures [file join $root tests fixtures headroom]
set runs [file join $root build tests headroom]
file delete -force [file join $runs tree]
file mkdir $runs

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fixture {name} {
    return [read_text [file join $::fixtures $name]]
}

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

# Instance names of the sizing dict that the fixtures were recorded with
set recorded [netlist::check paper_sizing.tcl \
    [netlist::read_dict [file join $cases paper_sizing.tcl]]]
set names [lmap item [headroom::instances $recorded] {lindex $item 0}]

proc margins_of {name text {asked {}}} {
    if {$asked eq ""} {
        set asked $::names
    }
    outcome {headroom::margins $name $text $asked}
}

# Fixture text with the lines matching a pattern removed
proc drop_lines {text pattern} {
    join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n
}

set locked [target::locked [file join $root signoff affc.limits.toml]]
proc corner {name} {
    lsearch -inline -index 1 $::locked $name
}

# INSTANCES

test headroom-instances-count {the recorded sizing has 141 repeats, of which the 16 of its diodes are left out} -body {
    list [llength $names] [lrange $names 0 1] [lindex $names end]
} -result {125 {MTR_1 MTR_2} MN3_8}

test headroom-instances-diodes {the diodes of the recorded sizing are MB0 (8), MPR (5), MNCT, MPCP and MN2D} -body {
    list [headroom::diodes $recorded] [lsearch -all -inline -regexp $names {^(MB0|MPR|MNCT|MPCP|MN2D)_}]
} -result {{MB0 MPR MNCT MPCP MN2D} {}}

test headroom-instances-stage {an instance carries its stage and type} -body {
    lsearch -inline -index 0 [headroom::instances $recorded] MPC1_6
} -result {MPC1_6 input pmos}

# The recorded sizing with the drain of MTRC (gate VCN, source RT, bulk VSS)
# moved to another net
proc moved_drain {net} {
    set sizing $::recorded
    dict set sizing devices MTRC pins d $net
    netlist::check moved_drain $sizing
}

foreach {name net result} {
    gate        VCN {123 {MB0 MTRC MPR MNCT MPCP MN2D} {MTR_8 MPN_1}}
    source      RT  {125 {MB0 MPR MNCT MPCP MN2D} {MTR_8 MTRC_1}}
    bulk        VSS {125 {MB0 MPR MNCT MPCP MN2D} {MTR_8 MTRC_1}}
    other_gate  VCP {125 {MB0 MPR MNCT MPCP MN2D} {MTR_8 MTRC_1}}
} {
    test headroom-instances-drain-$name "MTRC with its drain on $net is [expr {$name eq "gate" ? "a diode and left out" : "kept"}]" -body {
        set sizing [moved_drain $net]
        set kept [lmap item [headroom::instances $sizing] {lindex $item 0}]
        set at [lsearch $kept MTR_8]
        list [llength $kept] [headroom::diodes $sizing] [lrange $kept $at [expr {$at + 1}]]
    } -result $result
}

test headroom-instances-all-diodes {a sizing dict of diodes only leaves nothing to check and fails} -body {
    set sizing [netlist::check all_diodes.tcl [netlist::read_dict [file join $cases all_diodes.tcl]]]
    list [headroom::diodes $sizing] [outcome {headroom::instances $sizing}] \
        [outcome {headroom::title paper $sizing}]
} -result {{MB0 MPI MPO} {refused {every device is diode-connected, so no instance is left to check}} {refused {every device is diode-connected, so no instance is left to check}}}

# TITLE

test headroom-title-diodes {the title counts the checked instances and names the diodes left out} -body {
    split [headroom::title paper $recorded] \n
} -result {{headroom of paper: least |vds| - |vdss| over 125 device instances} {diode-connected, left out: MB0 MPR MNCT MPCP MN2D}}

test headroom-title-moved-diode {a device made diode-connected is named in the title in dict order} -body {
    split [headroom::title paper [moved_drain VCN]] \n
} -result {{headroom of paper: least |vds| - |vdss| over 123 device instances} {diode-connected, left out: MB0 MTRC MPR MNCT MPCP MN2D}}

test headroom-title-no-diodes {without diodes the title is one line} -body {
    headroom::title paper {devices {MK {group out_n stage output type nmos count 3 pins {d OUT g V2 s VSS b VSS}}}}
} -result {headroom of paper: least |vds| - |vdss| over 3 device instances}

# DECK

test headroom-deck-corner {slow_hot_lowcap at +0.15 V takes mos_ss, cap_bcs, 125 C and its supply and current} -body {
    set text [headroom::deck [corner slow_hot_lowcap] 0.15 {{MB0_1 bias nmos}} ../../affc.spice]
    lrange [split $text \n] 0 5
} -result {{* headroom: affc as a follower at slow_hot_lowcap, vcm +0.15 V} {.lib cornerMOSlv.lib mos_ss} {.lib cornerCAP.lib cap_bcs} {.temp 125} {.param vdd=1.08 iref=4.25e-6 vcm=0.15} {.include ../../affc.spice}}

test headroom-deck-follower {the deck is the follower with the 25 kOhm and 100 pF load to VDD/2} -body {
    set lines [split [headroom::deck [corner tt] -0.15 {{MB0_1 bias nmos}} affc.spice] \n]
    lmap pattern {XDUT* VDD* IREF* VINP* VMID* RL* CL*} {lsearch -inline $lines $pattern}
} -result {{XDUT inp out out ib vdd 0 affc} {VDD vdd 0 {vdd}} {IREF 0 ib {iref}} {VINP inp 0 {vdd/2 + vcm}} {VMID mid 0 {vdd/2}} {RL out mid 25k} {CL out mid 100p}}

test headroom-deck-vectors {each instance gets its vds and vdss under its stage and model} -body {
    set lines [split [headroom::deck [corner tt] -0.15 {{MB0_2 bias nmos} {MPC1_3 input pmos}} affc.spice] \n]
    lsearch -all -inline -regexp $lines {^(let|print) }
} -result {{let mb0_2_vds = @n.xdut.xbias.xmb0_2.nsg13_lv_nmos[vds]} {let mb0_2_vdss = @n.xdut.xbias.xmb0_2.nsg13_lv_nmos[vdss]} {print mb0_2_vds mb0_2_vdss} {let mpc1_3_vds = @n.xdut.xinput.xmpc1_3.nsg13_lv_pmos[vds]} {let mpc1_3_vdss = @n.xdut.xinput.xmpc1_3.nsg13_lv_pmos[vdss]} {print mpc1_3_vds mpc1_3_vdss}}

test headroom-deck-recorded {the deck of the recorded sizing asks for the 125 instances and no diode} -body {
    set lines [split [headroom::deck [corner tt] -0.15 [headroom::instances $recorded] affc.spice] \n]
    set asked [lsearch -all -inline -regexp $lines {^let }]
    list [llength $asked] [llength [lsearch -all -regexp $lines {^print }]] \
        [lsearch -all -inline -regexp $asked {^let (mb0|mpr|mnct|mpcp|mn2d)_}]
} -result {250 125 {}}

# PARSING THE RECORDED OUTPUT

# A recorded output must print exactly the figures that the deck asks for,
# in the deck's order, or it was recorded from another deck.
test headroom-fixture-deck {each fixture prints the figures of the recorded deck in order} -body {
    set deck [split [headroom::deck [corner tt] -0.15 [headroom::instances $recorded] affc.spice] \n]
    set asked [lmap line [lsearch -all -inline -regexp $deck {^let }] {lindex $line 1}]
    lmap name {tt_-0.15 fast_hot_+0.15} {
        set printed [lmap line [lsearch -all -inline -regexp [split [fixture $name.out] \n] { = }] {
            if {[string match {Doing analysis*} $line]} continue
            lindex $line 0
        }]
        expr {$printed eq $asked}
    }
} -result {1 1}

test headroom-fixture-tt {the tt output at -0.15 V gives a margin for each of the 125 instances} -body {
    lassign [margins_of tt.cir [fixture tt_-0.15.out]] status margins
    list $status [dict size $margins] [dict keys $margins] \
        [format %.7e [dict get $margins MTR_1]] [format %.7e [dict get $margins MPF_1]]
} -result [list ok 125 $names [format %.7e [expr {1.783815e-01 - 1.300501e-01}]] \
    [format %.7e [expr {7.431396e-01 - 1.248290e-01}]]]

test headroom-fixture-tt-least {the least margin of the tt output is MPC1_1 at -189.6 mV} -body {
    lassign [margins_of tt.cir [fixture tt_-0.15.out]] status margins
    lassign [headroom::least $margins] instance margin
    list $status $instance [headroom::millivolts $margin]
} -result {ok MPC1_1 -189.6}

test headroom-fixture-fast-hot-least {the least margin of the fast_hot output at +0.15 V is M1B_1 at -445.9 mV} -body {
    lassign [margins_of fast_hot.cir [fixture fast_hot_+0.15.out]] status margins
    lassign [headroom::least $margins] instance margin
    list $status [dict size $margins] $instance [headroom::millivolts $margin]
} -result {ok 125 M1B_1 -445.9}

test headroom-fixture-gmin-notes {the recorded outputs hold the two gmin stepping notes} -body {
    lmap name {tt_-0.15 fast_hot_+0.15} {llength [lsearch -all [split [fixture $name.out] \n] {Note: *gmin stepping*}]}
} -result {2 2}

# REFUSED OUTPUTS

test headroom-parse-missing {an instance that ngspice did not print fails} -body {
    margins_of tt.cir [drop_lines [fixture tt_-0.15.out] {^mt_3_vds = }]
} -result {refused {tt.cir: ngspice printed no mt_3_vds}}

test headroom-parse-missing-vdss {an instance with vds but no vdss fails} -body {
    margins_of tt.cir [drop_lines [fixture tt_-0.15.out] {^mn3_8_vdss = }]
} -result {refused {tt.cir: ngspice printed no mn3_8_vdss}}

test headroom-parse-garbled {a garbled value fails} -body {
    margins_of tt.cir [string map {"mpc1_1_vdss = 1.978028e-01" "mpc1_1_vdss = 1.97.8028e-01"} \
        [fixture tt_-0.15.out]]
} -result {refused {tt.cir: ngspice printed mpc1_1_vdss = '1.97.8028e-01', not a finite number}}

test headroom-parse-nan {a value that is not a number fails} -body {
    margins_of tt.cir [string map {"mtr_1_vds = 1.783815e-01" "mtr_1_vds = nan"} \
        [fixture tt_-0.15.out]]
} -result {refused {tt.cir: ngspice printed mtr_1_vds = 'nan', not a finite number}}

test headroom-parse-empty {an empty value fails} -body {
    margins_of tt.cir [string map {"mtr_1_vds = 1.783815e-01" "mtr_1_vds ="} \
        [fixture tt_-0.15.out]]
} -result {refused {tt.cir: ngspice printed mtr_1_vds with no value}}

test headroom-parse-twice {an instance printed twice fails} -body {
    set text [string map {"mtr_1_vds = 1.783815e-01\n" "mtr_1_vds = 1.783815e-01\nmtr_1_vds = 1.783815e-01\n"} \
        [fixture tt_-0.15.out]]
    margins_of tt.cir $text
} -result {refused {tt.cir: ngspice printed mtr_1_vds 2 times}}

test headroom-parse-error {an Error line fails} -body {
    set text [string map {"No. of Data Rows" "Error: no such device or model name n.xdut.xinput.xmpc1_7.nsg13_lv_pmos\nNo. of Data Rows"} \
        [fixture tt_-0.15.out]]
    lassign [margins_of tt.cir $text] status message
    list $status [string match {tt.cir: ngspice printed 'Error: no such device*} $message]
} -result {refused 1}

test headroom-parse-unknown {a line of no known form fails} -body {
    set text [string map {"No. of Data Rows" "Warning from checkvalid: vector mpc1_7_vds is not available or has zero length.\nNo. of Data Rows"} \
        [fixture tt_-0.15.out]]
    lassign [margins_of tt.cir $text] status message
    list $status [string match {tt.cir: ngspice line of no known form 'Warning from checkvalid*} $message]
} -result {refused 1}

test headroom-parse-other-note {a stepping note other than the two recorded ones fails} -body {
    set text [string map {"Note: Dynamic gmin stepping completed" "Warning: Dynamic gmin stepping failed"} \
        [fixture tt_-0.15.out]]
    lassign [margins_of tt.cir $text] status message
    list $status [string match {tt.cir: ngspice line of no known form 'Warning: Dynamic gmin*} $message]
} -result {refused 1}

test headroom-parse-unasked {a printed instance that was not asked for fails} -body {
    margins_of tt.cir [fixture tt_-0.15.out] [lrange $names 0 end-1]
} -result {refused {tt.cir: ngspice printed mn3_8_vds, which belongs to no asked instance}}

test headroom-parse-asked-twice {an instance asked for twice fails} -body {
    margins_of tt.cir [fixture tt_-0.15.out] [concat $names MTR_1]
} -result {refused {tt.cir: instance MTR_1 asked for twice}}

test headroom-parse-diode {a diode instance that ngspice printed anyway fails} -body {
    set text [string map {"mtr_1_vds = " "mb0_1_vds = 2.410240e-01\nmb0_1_vdss = 1.300501e-01\nmtr_1_vds = "} \
        [fixture tt_-0.15.out]]
    margins_of tt.cir $text
} -result {refused {tt.cir: ngspice printed mb0_1_vds, which belongs to no asked instance}}

test headroom-parse-pmos-sign {a negative vds and vdss count by their size} -body {
    set text "mpf_1_vds = -7.000000e-01\nmpf_1_vdss = -1.000000e-01\nngspice-45 done\n"
    lassign [margins_of op.cir $text MPF_1] status margins
    list $status [format %.3f [dict get $margins MPF_1]]
} -result {ok 0.600}

# LEAST MARGIN

foreach {name margins} {
    low_first  {MPC1_1 0.08 MN3_2 0.21}
    low_last   {MN3_2 0.21 MPC1_1 0.08}
} {
    test headroom-least-$name "the least of two unequal margins is picked, $name" -body {
        headroom::least $margins
    } -result {MPC1_1 0.08}
}

foreach {name margins} {
    negative_first {MNCB_1 -0.05 MB0_1 0.11 MT_4 0.02}
    negative_last  {MB0_1 0.11 MT_4 0.02 MNCB_1 -0.05}
} {
    test headroom-least-$name "a negative margin is the least of three, $name" -body {
        headroom::least $margins
    } -result {MNCB_1 -0.05}
}

test headroom-least-empty {no margins fail} -body {
    outcome {headroom::least {}}
} -result {refused {no margins to pick the least from}}

# LIMIT

proc verdict {margin} {
    lassign [headroom::report title [list [list tt -0.15 [list MPC1_1 $margin MB0_1 0.3]]]] text misses
    list $misses [lindex [split $text \n] 2] [lindex [split $text \n] end]
}

test headroom-limit-below {49.9 mV is a miss} -body {
    verdict 0.0499
} -result {1 {tt               -0.15    MPC1_1    49.9  below 50 mV} {headroom: 1 below 50 mV (of 1 operating points)}}

test headroom-limit-above {50.1 mV keeps the limit} -body {
    verdict 0.0501
} -result {0 {tt               -0.15    MPC1_1    50.1} {headroom: every device keeps 50 mV, least margin 50.1 mV (MPC1_1 at tt, vcm -0.15 V)}}

test headroom-limit-exact {exactly 50 mV keeps the limit} -body {
    lindex [verdict 0.050] 0
} -result 0

foreach {name points} {
    worst_first {{fast_hot 0.15 {M1B_1 0.071}} {tt -0.15 {MPC1_1 0.093}}}
    worst_last  {{tt -0.15 {MPC1_1 0.093}} {fast_hot 0.15 {M1B_1 0.071}}}
} {
    test headroom-report-$name "the final line names the least margin over all points, $name" -body {
        lassign [headroom::report title $points] text misses
        list $misses [lindex [split $text \n] end]
    } -result {0 {headroom: every device keeps 50 mV, least margin 71.0 mV (M1B_1 at fast_hot, vcm +0.15 V)}}
}

test headroom-report-count {the final line counts the points with a device below 50 mV} -body {
    lassign [headroom::report title {{tt -0.15 {MPC1_1 0.02}} {tt 0.15 {MPC1_1 0.06}} {fast_hot 0.15 {M1B_1 -0.1}}}] text misses
    list $misses [lindex [split $text \n] end]
} -result {2 {headroom: 2 below 50 mV (of 3 operating points)}}

# COMMAND IN A COPIED TREE

set tree [file join $runs tree]
file mkdir $tree
foreach item {bin lib signoff sizing targets} {
    file copy [file join $root $item] $tree
}

proc tree_notaffa {args} {
    set status 0
    set here [pwd]
    cd $::tree
    try {
        if {[catch {exec bin/notaffa {*}$args > [file join $::runs stdout] \
                2> [file join $::runs stderr]} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return "exec failed: $problem"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set result [list $status]
    foreach name {stdout stderr} {
        lappend result [string trim [read_text [file join $::runs $name]]]
    }
    return $result
}

test headroom-cli-usage {headroom takes exactly one target} -body {
    tree_notaffa headroom
} -result {1 {} {notaffa: usage: notaffa headroom TARGET}}

test headroom-cli-no-netlist {without build/paper/affc.spice headroom asks for make netlist} -setup {
    file delete -force [file join $tree build]
} -body {
    list {*}[tree_notaffa headroom targets/paper.tcl] [file exists [file join $tree build paper headroom]]
} -result {1 {} {notaffa: build/paper/affc.spice: no such netlist (run make netlist)} 0}

test headroom-cli-stale-netlist {a netlist of other sizes is refused} -setup {
    file delete -force [file join $tree build]
    tree_notaffa netlist targets/paper.tcl
    set path [file join $tree build paper affc.spice]
    set text [string map {"w=5u l=8u" "w=4u l=8u"} [read_text $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    tree_notaffa headroom targets/paper.tcl
} -result {1 {} {notaffa: build/paper/affc.spice: not the netlist of sizing/paper.tcl (run make netlist)}}

test headroom-cli-no-sizing {a target without a sizing dict is refused} -setup {
    file copy -force [file join $tree sizing paper.tcl] [file join $runs paper_sizing_saved.tcl]
    file delete [file join $tree sizing paper.tcl]
} -body {
    tree_notaffa headroom targets/paper.tcl
} -cleanup {
    file copy -force [file join $runs paper_sizing_saved.tcl] [file join $tree sizing paper.tcl]
} -result {1 {} {notaffa: sizing/paper.tcl: no such sizing file}}

test headroom-cli-all-diodes {a sizing dict of diodes only fails before any deck is run} -setup {
    file delete -force [file join $tree build]
    file copy -force [file join $tree sizing paper.tcl] [file join $runs paper_sizing_saved.tcl]
    file copy -force [file join $cases all_diodes.tcl] [file join $tree sizing paper.tcl]
    tree_notaffa netlist targets/paper.tcl
} -body {
    list {*}[tree_notaffa headroom targets/paper.tcl] [file exists [file join $tree build paper headroom]]
} -cleanup {
    file copy -force [file join $runs paper_sizing_saved.tcl] [file join $tree sizing paper.tcl]
} -result {1 {} {notaffa: every device is diode-connected, so no instance is left to check} 0}

# PAPER

# The twelve operating points of paper, run once through bin/notaffa from
# the project's root
proc paper_run {} {
    if {[info exists ::paper_result]} {
        return $::paper_result
    }
    set status 0
    set here [pwd]
    cd $::root
    try {
        if {[catch {exec bin/notaffa headroom targets/paper.tcl > [file join $::runs paper.stdout] \
                2> [file join $::runs paper.stderr]} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return [list exec $problem {}]
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set output [string trim [read_text [file join $::runs paper.stdout]]]
    set errors [string trim [read_text [file join $::runs paper.stderr]]]
    set ::paper_result [list $status $output $errors]
    return $::paper_result
}

# Corner and level of each table row, whether the run passed or failed
proc paper_points {} {
    lassign [paper_run] status output errors
    set text [expr {$status == 0 ? $output : [regsub {^notaffa: } $errors {}]}]
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) +([-+]0\.15) +(\S+) +(-?[0-9.]+)} $line -> corner level]} {
            lappend points [list $corner $level]
        }
    }
    list $status [lindex [split $text \n] 0] [lindex [split $text \n] end] $points
}

test headroom-paper-points {headroom of paper prints a row for every locked corner and level, then the final line} -body {
    lassign [paper_points] status title final points
    list [expr {$status in {0 1}}] [string match {headroom of paper: least |vds| - |vdss| over * device instances} $title] \
        [string match {headroom: *} $final] $points
} -result {1 1 1 {{tt -0.15} {tt +0.15} {slow_cold -0.15} {slow_cold +0.15} {slow_hot -0.15} {slow_hot +0.15} {slow_hot_lowcap -0.15} {slow_hot_lowcap +0.15} {fast_hot -0.15} {fast_hot +0.15} {fast_cold -0.15} {fast_cold +0.15}}}

test headroom-paper-title {the title of paper counts its checked instances and names its diodes} -body {
    lassign [paper_run] status output errors
    set text [expr {$status == 0 ? $output : [regsub {^notaffa: } $errors {}]}]
    set sizing [netlist::check sizing/paper.tcl [netlist::read_dict [file join $root sizing paper.tcl]]]
    list [expr {[join [lrange [split $text \n] 0 1] \n] eq [headroom::title paper $sizing]}] \
        [expr {"MB0" in [headroom::diodes $sizing]}]
} -result {1 1}

test headroom-paper-decks {each point has its own run folder with deck and output} -body {
    paper_run
    lmap corner $locked {
        lmap level {-0.15 +0.15} {
            set folder [file join $root build paper headroom [dict get $corner name]_$level]
            expr {[file isfile [file join $folder headroom.cir]] && [file isfile [file join $folder ngspice.out]]}
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test headroom-paper-keeps {paper keeps 50 mV at every corner and level} -body {
    lassign [paper_run] status output errors
    list $status [regexp {^headroom: every device keeps 50 mV} [lindex [split $output \n] end]] $errors
} -result {0 1 {}}

cleanupTests
