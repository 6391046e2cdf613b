package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set runs [file join $root build tests layout]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run one layout script in a folder of its own, with the dict as the cell's
# dict, and return the exit status, the files left in build/gds and the
# script's messages. A stale GDS and part file are put in build/gds first,
# and a file that still holds them is listed as stale.
proc draw {cell name {dict ""}} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder build gds]
    if {$dict eq ""} {
        set dict [file join $::cases $name.dict]
    }
    if {[file exists $dict]} {
        file copy $dict [file join $folder cells $cell.dict]
    }
    foreach stale [list $cell.gds $cell.gds.part] {
        set channel [open [file join $folder build gds $stale] w]
        puts -nonewline $channel stale
        close $channel
    }
    set here [pwd]
    cd $folder
    set status 0
    try {
        if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc \
                [file join $::root layout $cell.tcl] << "" 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return "exec failed: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set left {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder build gds] *]] {
        set channel [open $path]
        set text [read $channel 5]
        close $channel
        lappend left [expr {$text eq "stale" ? "[file tail $path] (stale)" : [file tail $path]}]
    }
    set messages [lsearch -all -inline [split $output \n] "$cell:*"]
    return [list $status $left [join $messages \n]]
}

# Copy the Makefile, scripts and dicts into a scratch folder and run make
# there with the given environment, so the real build/ is never touched.
proc copy_tree {name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach item {Makefile layout cells lib sizing} {
        file copy [file join $::root $item] $folder
    }
    return $folder
}

proc run_make {folder environment args} {
    set status 0
    if {[catch {exec env {*}$environment make --no-print-directory -C $folder {*}$args 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
    }
    set left [lmap path [glob -nocomplain -directory [file join $folder build gds] *] {file tail $path}]
    return [list [expr {$status != 0}] [lsort $left] $output]
}

# PAIR
# The pair is drawn from a sizing dict in NOTAFFA_SIZING, so each case is
# sizing/paper.tcl with its edits, written under build/tests.
lappend auto_path [file join $root lib]
package require notaffa::netlist

proc pair_sizing {name edits} {
    set body [netlist::read_dict [file join $::root sizing paper.tcl]]
    foreach {path value} $edits {
        dict set body {*}$path $value
    }
    set folder [file join $::runs sizing]
    file mkdir $folder
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel $body
    close $channel
    return $path
}

proc both {key value} {
    return [list [list devices M1A $key] $value [list devices M1B $key] $value]
}

# Draws the pair with the sizing dict at SIZING and the arrangement DICT,
# as cell CELL; the run's messages name the sizing file from build/tests on.
proc draw_pair {name sizing {dict ""} {cell ""}} {
    if {$dict eq ""} {
        set dict [file join $::root cells affc_pair.dict]
    }
    set saved [array get ::env NOTAFFA_*]
    set ::env(NOTAFFA_SIZING) $sizing
    if {$cell ne ""} {
        set ::env(NOTAFFA_CELL) $cell
    }
    try {
        set result [draw affc_pair $name $dict]
    } finally {
        array unset ::env NOTAFFA_*
        array set ::env $saved
    }
    return [string map [list $::runs/ {}] $result]
}

test layout-pair-committed {the amplifier's pair is drawn from the committed dicts} -body {
    draw_pair pair_committed [file join $root sizing paper.tcl]
} -result {0 affc_pair.gds {}}

test layout-pair-cell-name {a smallest pair is drawn under its own cell name} -body {
    draw_pair pair_cell_name [pair_sizing smallest [concat [both w 1] [both l 0.13] [both count 4]]] \
        "" affc_pair_smallest
} -result {0 {{affc_pair.gds (stale)} {affc_pair.gds.part (stale)} affc_pair_smallest.gds} {}}

test layout-pair-narrowest {1 um units are drawn} -body {
    draw_pair pair_narrowest [pair_sizing narrowest [both w 1]]
} -result {0 affc_pair.gds {}}

test layout-pair-widest {10 um units are drawn} -body {
    draw_pair pair_widest [pair_sizing widest [both w 10]]
} -result {0 affc_pair.gds {}}

test layout-pair-shortest {0.13 um gates are drawn} -body {
    draw_pair pair_shortest [pair_sizing shortest [both l 0.13]]
} -result {0 affc_pair.gds {}}

test layout-pair-longest {8 um gates are drawn} -body {
    draw_pair pair_longest [pair_sizing longest [both l 8]]
} -result {0 affc_pair.gds {}}

test layout-pair-fewest {four units a device are drawn} -body {
    draw_pair pair_fewest [pair_sizing fewest [both count 4]]
} -result {0 affc_pair.gds {}}

test layout-pair-most {48 units a device are drawn} -body {
    draw_pair pair_most [pair_sizing most [both count 48]]
} -result {0 affc_pair.gds {}}

test layout-pair-end-dummies {four dummies at each row end are drawn} -body {
    draw_pair pair_end_dummies [pair_sizing end_dummies [both count 4]] \
        [file join $cases pair_end_dummies_most.dict]
} -result {0 affc_pair.gds {}}

test layout-pair-unequal {a second device with fewer units fails} -body {
    draw_pair pair_unequal [pair_sizing unequal {{devices M1B count} 36}]
} -result {1 {} {affc_pair: device M1B count: 36, but M1A has 40}}

test layout-pair-unequal-swapped {a first device with fewer units fails} -body {
    draw_pair pair_unequal_swapped [pair_sizing unequal_swapped {{devices M1A count} 36}]
} -result {1 {} {affc_pair: device M1B count: 40, but M1A has 36}}

test layout-pair-two-fingers {nf 2 fails} -body {
    draw_pair pair_two_fingers [pair_sizing two_fingers [both nf 2]]
} -result {1 {} {affc_pair: device M1A nf: 2, but the pair draws every unit with one finger}}

test layout-pair-too-wide {a finger just over 10 um fails} -body {
    draw_pair pair_too_wide [pair_sizing too_wide [both w 10.005]]
} -result {1 {} {affc_pair: sizing/too_wide.tcl: device M1A w/nf: a finger of 10.005 um is wider than 10 um}}

test layout-pair-odd {a count that does not split into rows of equal halves fails} -body {
    draw_pair pair_odd [pair_sizing odd [both count 41]]
} -result {1 {} {affc_pair: device M1A count: 41 units do not split into rows of equal halves}}

test layout-pair-kind {a pmos pair fails} -body {
    draw_pair pair_kind [pair_sizing kind [both type pmos]]
} -result {1 {} {affc_pair: device M1A type: pmos, but the pair is drawn for nmos}}

test layout-pair-no-group-member {a sizing dict without the pair group fails} -body {
    draw_pair pair_no_group_member [pair_sizing no_group_member [both group input]]
} -result {1 {} {affc_pair: devices: no member of group pair in the sizing dict}}

test layout-pair-no-group {an arrangement without its group fails} -body {
    draw_pair pair_no_group [file join $root sizing paper.tcl] [file join $cases pair_no_group.dict]
} -result {1 {} {affc_pair: group: missing from cells/affc_pair.dict}}

test layout-pair-unbalanced {an arrangement with unbalanced braces fails} -body {
    draw_pair pair_unbalanced [file join $root sizing paper.tcl] [file join $cases pair_unbalanced.dict]
} -result {1 {} {affc_pair: cells/affc_pair.dict is not a Tcl dict}}

test layout-pair-missing {a missing arrangement fails} -body {
    draw_pair pair_missing [file join $root sizing paper.tcl] [file join $cases pair_absent.dict]
} -result {1 {} {affc_pair: cannot read cells/affc_pair.dict}}

test layout-pair-no-sizing {a missing sizing dict fails} -body {
    draw_pair pair_no_sizing [file join $runs sizing absent.tcl]
} -result {1 {} {affc_pair: sizing/absent.tcl: no such sizing file}}

test layout-pair-sizing-unset {no sizing dict named fails} -body {
    draw_pair pair_sizing_unset ""
} -result {1 {} {affc_pair: NOTAFFA_SIZING does not name a sizing dict}}

# CAP ARRAY

lappend auto_path [file join $root lib]
package require notaffa::netlist
set paper [netlist::read_dict [file join $root sizing paper.tcl]]

# Draws the cap array in a folder of its own from a sizing dict made of
# sizing/paper.tcl with EDITS (key path, value) and the arrangement dict
# ARRANGEMENT, and returns what draw returns. The sizing dict is written as
# sizing.tcl in that folder unless an edit is "absent".
proc draw_caparray {name edits {arrangement ""} {cell affc_caparray}} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder build gds]
    if {$arrangement eq ""} {
        set arrangement [file join $::root cells affc_caparray.dict]
    }
    if {[file exists $arrangement]} {
        file copy $arrangement [file join $folder cells affc_caparray.dict]
    }
    if {$edits ne "absent"} {
        set sizing $::paper
        foreach {path value} $edits {
            if {$value eq ""} {
                dict unset sizing {*}$path
            } else {
                dict set sizing {*}$path $value
            }
        }
        set channel [open [file join $folder sizing.tcl] w]
        puts $channel $sizing
        close $channel
    }
    foreach stale [list $cell.gds $cell.gds.part] {
        set channel [open [file join $folder build gds $stale] w]
        puts -nonewline $channel stale
        close $channel
    }
    set here [pwd]
    cd $folder
    set status 0
    try {
        if {[catch {exec env NOTAFFA_SIZING=sizing.tcl NOTAFFA_CELL=$cell \
                magic -dnull -noconsole -rcfile $::magicrc \
                [file join $::root layout affc_caparray.tcl] << "" 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return "exec failed: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set left {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder build gds] *]] {
        set channel [open $path]
        set text [read $channel 5]
        close $channel
        lappend left [expr {$text eq "stale" ? "[file tail $path] (stale)" : [file tail $path]}]
    }
    set messages [lsearch -all -inline [split $output \n] "$cell:*"]
    return [list $status $left [join $messages \n]]
}

# Both capacitors get the same unit
proc unit {w l} {
    return [list {caps CA unit} [list w $w l $l] {caps CM unit} [list w $w l $l]]
}

test layout-caparray-committed {the amplifier's sizing is drawn} -body {
    draw_caparray caparray_committed {}
} -result {0 affc_caparray.gds {}}

test layout-caparray-smallest {the kit's smallest unit, 1.14 um by 1.145 um, is drawn} -body {
    draw_caparray caparray_smallest [unit 1.14 1.145]
} -result {0 affc_caparray.gds {}}

test layout-caparray-side-small {a side just under 1.14 um fails} -body {
    draw_caparray caparray_side_small [unit 1.135 2]
} -result {1 {} {affc_caparray: sizing.tcl: cap CA unit w: 1.135 um is below 1.14 um}}

test layout-caparray-area-small {a 1.14 um square, just under the kit's MIM area, fails} -body {
    draw_caparray caparray_area_small [unit 1.14 1.14]
} -result {1 {} {affc_caparray: cap CA unit: w 1.14 l 1.14 is 1.2996 um2, below the kit's 1.3 um2}}

test layout-caparray-largest {a 20 um unit is drawn} -body {
    draw_caparray caparray_largest [unit 20 20]
} -result {0 affc_caparray.gds {}}

test layout-caparray-too-large {a side just over 20 um fails} -body {
    draw_caparray caparray_too_large [unit 10 20.005]
} -result {1 {} {affc_caparray: cap CA unit l: 20.005 um is above 20 um}}

test layout-caparray-off-grid {a side off the 5 nm grid fails} -body {
    draw_caparray caparray_off_grid [unit 10.002 10]
} -result {1 {} {affc_caparray: cap CA unit w: 10.002 um is off the 0.005 um grid}}

test layout-caparray-non-square {a unit of 7.5 um by 5 um is drawn} -body {
    draw_caparray caparray_non_square [unit 7.5 5]
} -result {0 affc_caparray.gds {}}

test layout-caparray-counts {10 units of Ca and 60 of Cm are drawn} -body {
    draw_caparray caparray_counts {{caps CA count} 10 {caps CM count} 60}
} -result {0 affc_caparray.gds {}}

test layout-caparray-count-small {9 units fail} -body {
    draw_caparray caparray_count_small {{caps CA count} 9}
} -result {1 {} {affc_caparray: cap CA count: 9 is below 10}}

test layout-caparray-count-large {61 units fail} -body {
    draw_caparray caparray_count_large {{caps CM count} 61}
} -result {1 {} {affc_caparray: cap CM count: 61 is above 60}}

test layout-caparray-unequal-second {a second capacitor with a longer unit fails} -body {
    draw_caparray caparray_unequal_second {{caps CM unit} {w 10 l 12}}
} -result {1 {} {affc_caparray: cap CM unit: w 10 l 12 differs from the unit of CA (w 10 l 10)}}

test layout-caparray-unequal-first {a first capacitor with a longer unit fails} -body {
    draw_caparray caparray_unequal_first {{caps CA unit} {w 10 l 12}}
} -result {1 {} {affc_caparray: cap CM unit: w 10 l 10 differs from the unit of CA (w 10 l 12)}}

test layout-caparray-one-cap {a group of one capacitor fails} -body {
    draw_caparray caparray_one_cap {{caps CM group} miller}
} -result {1 {} {affc_caparray: group caps: needs two capacitors, not 1 (CA)}}

test layout-caparray-three-caps {a group of three capacitors fails} -body {
    draw_caparray caparray_three_caps {{caps CC} {group caps stage compensation role {third}
        unit {w 10 l 10} count 10 pins {top V1 bottom OUT} c 1.516e-12}}
} -result {1 {} {affc_caparray: group caps: needs two capacitors, not 3 (CA, CM, CC)}}

test layout-caparray-shared-top {two capacitors on one top net fail} -body {
    draw_caparray caparray_shared_top {{caps CM pins} {top X1 bottom OUT}}
} -result {1 {} {affc_caparray: cap CM pins top: X1 is also the top of CA}}

test layout-caparray-ground {a plate on the dummies' net fails} -body {
    draw_caparray caparray_ground {{caps CM pins} {top V2 bottom VSS}}
} -result {1 {} {affc_caparray: cap CM pins bottom: VSS is the net of the dummy units}}

test layout-caparray-two-bottoms {bottoms on two nets are drawn with a port each} -body {
    draw_caparray caparray_two_bottoms {{caps CM pins} {top V2 bottom X2}}
} -result {0 affc_caparray.gds {}}

test layout-caparray-other-cell {another cell name is drawn from the same arrangement} -body {
    draw_caparray caparray_other_cell [unit 1.14 1.145] {} affc_caparray_smallest
} -result {0 affc_caparray_smallest.gds {}}

test layout-caparray-rings-two {two rings of dummies are drawn} -body {
    draw_caparray caparray_rings_two {} [file join $cases caparray_rings_two.dict]
} -result {0 affc_caparray.gds {}}

test layout-caparray-rings-three {three rings of dummies fail} -body {
    draw_caparray caparray_rings_three {} [file join $cases caparray_rings_three.dict]
} -result {1 {} {affc_caparray: dummy_rings: '3' is not a whole number from 1 to 2}}

test layout-caparray-rings-zero {no ring of dummies fails} -body {
    draw_caparray caparray_rings_zero {} [file join $cases caparray_rings_zero.dict]
} -result {1 {} {affc_caparray: dummy_rings: '0' is not a whole number from 1 to 2}}

test layout-caparray-missing-key {an arrangement without dummy_rings fails} -body {
    draw_caparray caparray_missing_key {} [file join $cases caparray_missing_key.dict]
} -result {1 {} {affc_caparray: dummy_rings: missing from cells/affc_caparray.dict}}

test layout-caparray-unknown-key {an arrangement with a typed pitch fails} -body {
    draw_caparray caparray_unknown_key {} [file join $cases caparray_unknown_key.dict]
} -result {1 {} {affc_caparray: pitch: unknown key in cells/affc_caparray.dict}}

test layout-caparray-other-group {an arrangement naming a group without capacitors fails} -body {
    draw_caparray caparray_other_group {} [file join $cases caparray_other_group.dict]
} -result {1 {} {affc_caparray: caps: no member of group compensation in the sizing dict}}

test layout-caparray-unbalanced {an arrangement with unbalanced braces fails} -body {
    draw_caparray caparray_unbalanced {} [file join $cases caparray_unbalanced.dict]
} -result {1 {} {affc_caparray: cells/affc_caparray.dict is not a Tcl dict}}

test layout-caparray-missing {a missing arrangement fails} -body {
    draw_caparray caparray_absent {} [file join $cases caparray_absent.dict]
} -result {1 {} {affc_caparray: cannot read cells/affc_caparray.dict}}

test layout-caparray-no-sizing {a missing sizing dict fails} -body {
    draw_caparray caparray_no_sizing absent
} -result {1 {} {affc_caparray: sizing.tcl: no such sizing file}}

# MAKE

test layout-make-broken {make on a broken dict fails and removes the GDS it had built} -body {
    set folder [copy_tree make_broken]
    file mkdir [file join $folder build gds]
    set gds [file join $folder build gds affc_pair.gds]
    set channel [open $gds w]
    puts -nonewline $channel stale
    close $channel
    file mtime $gds [expr {[clock seconds] - 3600}]
    set dict [file join $folder cells affc_pair.dict]
    file copy -force [file join $cases pair_unbalanced.dict] $dict
    file mtime $dict [clock seconds]
    lrange [run_make $folder {} build/gds/affc_pair.gds] 0 1
} -result {1 {}}

test layout-make-no-pdk {make without PDK_ROOT fails first and says what to set} -body {
    set folder [copy_tree make_no_pdk]
    run_make $folder {-u PDK_ROOT}
} -match glob -result {1 {} {PDK_ROOT must name the folder that holds ihp-sg13g2 (PDK_ROOT is '')*}}

test layout-make-no-kit {make with a PDK_ROOT that holds no ihp-sg13g2 fails the same way} -body {
    set folder [copy_tree make_no_kit]
    run_make $folder [list PDK_ROOT=[file join $folder nokit]]
} -match glob -result "1 {} {PDK_ROOT must name the folder that holds ihp-sg13g2 (PDK_ROOT is '*nokit')*}"

cleanupTests
