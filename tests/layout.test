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
    foreach item {Makefile layout cells} {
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

test layout-pair-committed {the committed dict is drawn} -body {
    draw affc_pair pair_committed [file join $root cells affc_pair.dict]
} -result {0 affc_pair.gds {}}

test layout-pair-widest {a 10 um finger is drawn} -body {
    draw affc_pair pair_widest
} -result {0 affc_pair.gds {}}

test layout-pair-too-wide {a finger just over 10 um fails} -body {
    draw affc_pair pair_too_wide
} -result {1 {} {affc_pair: groups pair w: finger width 10.005 um is over 10 um}}

test layout-pair-two-fingers {nf 2 fails, since the routing is drawn for nf 1} -body {
    draw affc_pair pair_two_fingers
} -result {1 {} {affc_pair: groups pair nf: 2, but the routing is drawn for nf 1}}

test layout-pair-unequal {devices of unequal unit counts fail} -body {
    draw affc_pair pair_unequal
} -result {1 {} {affc_pair: groups pair units: M1 has 4 and M2 has 2, but they need equal counts}}

test layout-pair-rows-odd {three rows fail, since every row holds both halves of the centroid} -body {
    draw affc_pair pair_rows_odd
} -result {1 {} {affc_pair: layout pair rows: 4 units a device do not split into '3' rows of equal halves}}

test layout-pair-dummies-short {three dummies for two rows fail} -body {
    draw affc_pair pair_dummies_short
} -result {1 {} {affc_pair: groups pair dummies: 3, but 2 rows need two each (4)}}

test layout-pair-nonnumeric {a width that is no number fails} -body {
    draw affc_pair pair_nonnumeric
} -result {1 {} {affc_pair: groups pair w: '5.O' is not a positive number}}

test layout-pair-missing-key {a group without its gate length fails} -body {
    draw affc_pair pair_missing_key
} -result {1 {} {affc_pair: groups pair l: missing from cells/affc_pair.dict}}

test layout-pair-no-group {a dict without groups pair fails} -body {
    draw affc_pair pair_no_group
} -result {1 {} {affc_pair: groups pair: missing from cells/affc_pair.dict}}

test layout-pair-unbalanced {a dict with unbalanced braces fails} -body {
    draw affc_pair pair_unbalanced
} -result {1 {} {affc_pair: cells/affc_pair.dict is not a Tcl dict}}

test layout-pair-missing {a missing dict fails} -body {
    draw affc_pair pair_absent
} -result {1 {} {affc_pair: cannot read cells/affc_pair.dict}}

# CAP ARRAY

test layout-caparray-committed {the committed dict is drawn} -body {
    draw affc_caparray caparray_committed [file join $root cells affc_caparray.dict]
} -result {0 affc_caparray.gds {}}

test layout-caparray-smallest {a 5 um unit is accepted} -body {
    draw affc_caparray caparray_smallest
} -result {0 affc_caparray.gds {}}

test layout-caparray-too-small {a unit just under 5 um fails} -body {
    draw affc_caparray caparray_too_small
} -result {1 {} {affc_caparray: unit w: 4.995 um is outside 5 um to 10 um}}

test layout-caparray-too-large {a unit just over 10 um fails} -body {
    draw affc_caparray caparray_too_large
} -result {1 {} {affc_caparray: unit w: 10.005 um is outside 5 um to 10 um}}

test layout-caparray-nonnumeric {a unit width that is no number fails} -body {
    draw affc_caparray caparray_nonnumeric
} -result {1 {} {affc_caparray: unit w: '1O.0' is not a number}}

test layout-caparray-nonnumeric-pitch {a pitch that is no number fails} -body {
    draw affc_caparray caparray_nonnumeric_pitch
} -result {1 {} {affc_caparray: pitch: '12.O' is not a positive number}}

test layout-caparray-missing-key {a routing table without its spine width fails} -body {
    draw affc_caparray caparray_missing_key
} -result {1 {} {affc_caparray: routing spine: missing from cells/affc_caparray.dict}}

test layout-caparray-miscount {a Ca count that the rows do not hold fails} -body {
    draw affc_caparray caparray_miscount
} -result {1 {} {affc_caparray: ca: 3, but the rows hold 2 units a}}

test layout-caparray-letter {a unit that is neither a nor m fails} -body {
    draw affc_caparray caparray_letter
} -result {1 {} {affc_caparray: rows: row 1 holds 'x', not a or m}}

test layout-caparray-ragged {rows of unequal length fail} -body {
    draw affc_caparray caparray_ragged
} -result {1 {} {affc_caparray: rows: row 2 holds 3 units, not 4 like row 1}}

test layout-caparray-staircase {Ca left of and above Cm along a stepped boundary is drawn} -body {
    draw affc_caparray caparray_staircase
} -result {0 affc_caparray.gds {}}

test layout-caparray-checkerboard {interleaved Ca and Cm fail} -body {
    draw affc_caparray caparray_checkerboard
} -result {1 {} {affc_caparray: rows: row 1 from the top has an a right of an m}}

test layout-caparray-row-swapped {one Ca unit swapped right across the boundary in a row fails} -body {
    draw affc_caparray caparray_row_swapped
} -result {1 {} {affc_caparray: rows: row 1 from the top has an a right of an m}}

test layout-caparray-column-swapped {one Ca unit swapped down across the boundary in a column fails} -body {
    draw affc_caparray caparray_column_swapped
} -result {1 {} {affc_caparray: rows: column 2 from the left has an a below an m}}

test layout-caparray-unbalanced {a dict with unbalanced braces fails} -body {
    draw affc_caparray caparray_unbalanced
} -result {1 {} {affc_caparray: cells/affc_caparray.dict is not a Tcl dict}}

test layout-caparray-missing {a missing dict fails} -body {
    draw affc_caparray caparray_absent
} -result {1 {} {affc_caparray: cannot read cells/affc_caparray.dict}}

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
    file copy -force [file join $cases pair_too_wide.dict] $dict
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
