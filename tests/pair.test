package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::netlist
package require notaffa::pair

set cases [file join $root tests cases layout]
set runs [file join $root build tests pair]
set generator [file join $root cells affc_pair_spice.tcl]
file mkdir $runs

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SIZING CASES
# sizing/paper.tcl with EDITS (key path, value) applied, written to NAME.tcl
proc sizing_case {name edits} {
    set body [netlist::read_dict [file join $::root sizing paper.tcl]]
    foreach {path value} $edits {
        dict set body {*}$path $value
    }
    set path [file join $::runs $name.tcl]
    set channel [open $path w]
    puts $channel $body
    close $channel
    return $path
}

# the same edit on both devices of the pair
proc both {key value} {
    return [list [list devices M1A $key] $value [list devices M1B $key] $value]
}

# The checked plan of a sizing case, or the message that refuses it
proc plan_of {name edits {arrangement ""}} {
    if {$arrangement eq ""} {
        set arrangement [file join $::root cells affc_pair.dict]
    }
    set path [sizing_case $name $edits]
    try {
        return [pair::plan [netlist::check $name [netlist::read_dict $path $name]] \
            [pair::arrangement $arrangement]]
    } trap NOTAFFA message {
        return "refused: $message"
    }
}

# Runs the schematic writer and returns its exit status and messages
proc generate {arguments {environment {}}} {
    set status 0
    if {[catch {exec env {*}$environment [info nameofexecutable] $::generator {*}$arguments 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string map [list $::runs/ {}] $output]]
}

# GEOMETRY CHECKS
# Each device's units a row, and each device's centroid
proc centroids {plan} {
    set result {}
    foreach device [list [dict get $plan devices first] [dict get $plan devices second]] {
        set xs {}
        set ys {}
        set per_row {}
        foreach unit [dict get $plan units] {
            if {[dict get $unit device] eq $device} {
                lappend xs [dict get $unit x]
                lappend ys [dict get $unit y]
                dict incr per_row [dict get $unit row]
            }
        }
        set x [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set y [expr {[::tcl::mathop::+ {*}$ys] / [llength $ys]}]
        lappend result [lsort -unique [dict values $per_row]] [format %.4f $x] [format %.4f $y]
    }
    return $result
}

# Units and tracks turned half a turn about the cell's centre with the two
# devices' nets exchanged; the result lists whatever does not land on its
# counterpart.
proc unmatched {plan} {
    lassign [dict get $plan ports] gate_first gate_second drain_first drain_second
    set swap [dict create $gate_first $gate_second $gate_second $gate_first \
        $drain_first $drain_second $drain_second $drain_first]
    set first [dict get $plan devices first]
    set second [dict get $plan devices second]
    set other [dict create $first $second $second $first "" ""]
    lassign [dict get $plan ring] left bottom right top
    set units {}
    foreach unit [dict get $plan units] {
        lappend units [list [dict get $unit device] [format %.3f [dict get $unit x]] \
            [format %.3f [dict get $unit y]] [dict get $unit drain_side]]
    }
    set missing {}
    foreach unit $units {
        lassign $unit device x y side
        set turned [list [dict get $other $device] [format %.3f [expr {$left + $right - $x}]] \
            [format %.3f [expr {$bottom + $top - $y}]] [expr {-$side}]]
        if {$turned ni $units} {
            lappend missing $unit
        }
    }
    set tracks [lsort -unique [lmap track [dict get $plan tracks] {lrange $track 0 1}]]
    foreach track $tracks {
        lassign $track net y
        if {[dict exists $swap $net]} {
            set net [dict get $swap $net]
        }
        if {[list $net [layout::snap [expr {$bottom + $top - $y}]]] ni $tracks} {
            lappend missing $track
        }
    }
    set straps [lmap strap [dict get $plan straps] {list [lindex $strap 0] [format %.3f [lindex $strap 1]]}]
    foreach strap $straps {
        lassign $strap net x
        if {[dict exists $swap $net]} {
            set net [dict get $swap $net]
        }
        if {[list $net [format %.3f [expr {$left + $right - $x}]]] ni $straps} {
            lappend missing $strap
        }
    }
    return $missing
}

# SCHEMATIC

test pair-netlist-1 {the committed schematic is what the generator writes} -body {
    set output [file join $runs affc_pair.spice]
    file delete $output
    set result [generate [list [file join $root sizing paper.tcl] affc_pair $output]]
    list $result [expr {[read_text $output] eq [read_text [file join $root cells affc_pair.spice]]}]
} -result {{0 {}} 1}

test pair-netlist-count {one instance a unit and a dummy at each end of four rows} -body {
    set text [read_text [file join $root cells affc_pair.spice]]
    list [llength [regexp -all -inline -line {^XM1A_\d+ X1 INP TAIL VSS } $text]] \
        [llength [regexp -all -inline -line {^XM1B_\d+ X2 INN TAIL VSS } $text]] \
        [llength [regexp -all -inline -line {^XMD\d+ VSS VSS VSS VSS } $text]]
} -result {40 40 8}

test pair-netlist-cell {a cell name and output are taken from the command line} -body {
    set output [file join $runs smallest.spice]
    set path [sizing_case smallest [concat [both w 1] [both l 0.13] [both count 4]]]
    generate [list $path affc_pair_smallest $output]
    lrange [split [read_text $output] \n] 1 3
} -result {{* 2 rows, each with 4 units and 1 dummy at either end} {.subckt affc_pair_smallest INP INN X1 X2 TAIL VSS} {XM1A_1 X1 INP TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1}}

test pair-netlist-unequal {a second device with fewer units is refused} -body {
    generate [list [sizing_case unequal {{devices M1B count} 36}] affc_pair [file join $runs unequal.spice]]
} -result {1 {affc_pair: device M1B count: 36, but M1A has 40}}

test pair-netlist-unequal-swapped {a first device with fewer units is refused} -body {
    generate [list [sizing_case unequal_swapped {{devices M1A count} 36}] affc_pair [file join $runs unequal.spice]]
} -result {1 {affc_pair: device M1B count: 40, but M1A has 36}}

test pair-netlist-fingers {nf 2 is refused} -body {
    generate [list [sizing_case fingers [both nf 2]] affc_pair [file join $runs fingers.spice]]
} -result {1 {affc_pair: device M1A nf: 2, but the pair draws every unit with one finger}}

test pair-netlist-odd {an odd count is refused} -body {
    generate [list [sizing_case odd [both count 41]] affc_pair [file join $runs odd.spice]]
} -result {1 {affc_pair: device M1A count: 41 units do not split into rows of equal halves}}

test pair-netlist-kind {a pmos pair is refused} -body {
    generate [list [sizing_case kind [both type pmos]] affc_pair [file join $runs kind.spice]]
} -result {1 {affc_pair: device M1A type: pmos, but the pair is drawn for nmos}}

test pair-netlist-missing {a missing sizing dict is refused} -body {
    generate [list [file join $runs absent.tcl] affc_pair [file join $runs absent.spice]]
} -result {1 {affc_pair: build/tests/pair/absent.tcl: no such sizing file}}

test pair-netlist-garbled {a sizing dict with unbalanced braces is refused} -body {
    set path [file join $runs garbled.tcl]
    set channel [open $path w]
    puts $channel "target paper\ndevices \{M1A \{w 5"
    close $channel
    generate [list $path affc_pair [file join $runs garbled.spice]]
} -result {1 {affc_pair: build/tests/pair/garbled.tcl: not a Tcl dict}}

test pair-netlist-cell-name {a cell name that is not lower case is refused} -body {
    generate [list [file join $root sizing paper.tcl] Affc [file join $runs cell.spice]]
} -result {1 {affc_pair: CELL: 'Affc' is not a cell name}}

test pair-netlist-usage {no sizing dict is a usage error} -body {
    generate {}
} -result {2 {usage: tclsh cells/affc_pair_spice.tcl SIZING [CELL [OUTPUT]]}}

test pair-netlist-no-pdk {without PDK_ROOT the kit generator cannot be read} -body {
    generate [list [file join $root sizing paper.tcl] affc_pair [file join $runs nopdk.spice]] {-u PDK_ROOT}
} -result {1 {affc_pair: PDK_ROOT is not set, so the kit's sg13_lv_nmos generator cannot be read}}

test pair-netlist-no-kit {a PDK_ROOT without the kit is refused} -body {
    generate [list [file join $root sizing paper.tcl] affc_pair [file join $runs nokit.spice]] \
        [list PDK_ROOT=[file join $runs nokit]]
} -result {1 {affc_pair: no kit generator setup at nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tcl}}

# KIT UNIT
# Read from the GDS of one 5/2 um unit drawn by the kit's generator in
# Magic, relative to the centre of its Activ.
test pair-unit-1 {a 5/2 um unit is placed as the kit draws it} -body {
    set unit [pair::unit 5 2]
    lmap key {active_x active_y strip_x strip_half strip_end pad_near pad_far pad_half
            poly_contact_side poly_far_side} {format %.3f [dict get $unit $key]}
} -result {1.340 2.500 1.190 0.130 2.430 2.640 2.800 0.980 2.870 2.680}

test pair-unit-short {a 1/0.13 um unit keeps the smallest gate contact} -body {
    set unit [pair::unit 1 0.13]
    lmap key {active_x strip_x pad_half poly_contact_side} {format %.3f [dict get $unit $key]}
} -result {0.405 0.255 0.130 0.870}

# PITCHES

test pair-pitches-1 {pitches at 5/2 um follow from the rules} -body {
    set pitch [pair::pitches [pair::unit 5 2]]
    concat [lmap key {column track across sd_inset gate_offset m3_pitch} {dict get $pitch $key}] \
        [pair::ring_gaps [pair::unit 5 2] $pitch 2]
} -result {2.890 0.420 0.480 0.220 0.290 0.510 0.210 1.080}

# ROWS

test pair-rows-paper {the amplifier's pair takes four rows} -body {
    set plan [plan_of paper {}]
    list [dict get $plan rows] [dict get $plan columns] [dict get $plan edge]
} -result {4 22 {-0.030 -0.030 65.020 28.010}}

test pair-rows-wide {10 um units take two rows, since four would be over 36 um} -body {
    set plan [plan_of wide [both w 10]]
    list [dict get $plan rows] [dict get $plan edge]
} -result {2 {-0.030 -0.030 122.820 24.750}}

test pair-rows-few {four units a device take two rows, which are closer to square} -body {
    dict get [plan_of few [both count 4]] rows
} -result 2

test pair-rows-span {7 um units take two rows, since four would be 36.04 um high} -body {
    dict get [plan_of span [both w 7]] rows
} -result 2

test pair-rows-span-inside {6.9 um units take four rows at 35.64 um} -body {
    set plan [plan_of span_inside [both w 6.9]]
    list [dict get $plan rows] [lindex [dict get $plan edge] 3]
} -result {4 35.610}

# CENTROIDS AND SYMMETRY

test pair-centroid-paper {both devices share rows and centroid at the amplifier's size} -body {
    lassign [centroids [plan_of paper {}]] rows_a x_a y_a rows_b x_b y_b
    list $rows_a $rows_b [expr {$x_a == $x_b}] [expr {$y_a == $y_b}]
} -result {10 10 1 1}

test pair-centroid-odd {three units a device a row still share one centroid} -body {
    set plan [plan_of odd_rows [both count 6]]
    lassign [centroids $plan] rows_a x_a y_a rows_b x_b y_b
    list [dict get $plan rows] $rows_a $rows_b [expr {$x_a == $x_b}] [expr {$y_a == $y_b}]
} -result {2 3 3 1 1}

test pair-centroid-odd-four {three units a device in four rows share one centroid} -body {
    set plan [plan_of odd_four [both count 12]]
    lassign [centroids $plan] rows_a x_a y_a rows_b x_b y_b
    list [dict get $plan rows] $rows_a $rows_b [expr {$x_a == $x_b}] [expr {$y_a == $y_b}]
} -result {4 3 3 1 1}

test pair-symmetry-paper {a half turn with the nets exchanged maps the pair onto itself} -body {
    unmatched [plan_of paper {}]
} -result {}

test pair-symmetry-two-rows {the same holds in two rows} -body {
    unmatched [plan_of symmetry_two [both w 10]]
} -result {}

# LIMITS

test pair-limit-width-least {a 1 um unit is planned} -body {
    dict get [plan_of width_least [both w 1]] rows
} -result 4

test pair-limit-width-under {a 0.995 um unit is refused} -body {
    plan_of width_under [both w 0.995]
} -result {refused: device M1A w: 0.995 um is below 1.0 um}

test pair-limit-width-most {a 10 um unit is planned} -body {
    dict get [plan_of width_most [both w 10]] rows
} -result 2

test pair-limit-width-over {a 10.005 um finger is refused} -body {
    plan_of width_over [both w 10.005]
} -result {refused: width_over: device M1A w/nf: a finger of 10.005 um is wider than 10 um}

test pair-limit-length-least {a 0.13 um gate is planned} -body {
    dict get [plan_of length_least [both l 0.13]] rows
} -result 4

test pair-limit-length-under {a 0.125 um gate is refused} -body {
    plan_of length_under [both l 0.125]
} -result {refused: length_under: device M1A l: 0.125 um is below 0.13 um}

test pair-limit-length-most {an 8 um gate is planned} -body {
    dict get [plan_of length_most [both l 8]] rows
} -result 4

test pair-limit-length-over {an 8.005 um gate is refused} -body {
    plan_of length_over [both l 8.005]
} -result {refused: device M1A l: 8.005 um is above 8.0 um}

test pair-limit-count-least {four units a device are planned} -body {
    dict get [plan_of count_least [both count 4]] columns
} -result 6

test pair-limit-count-under {three units a device are refused} -body {
    plan_of count_under [both count 3]
} -result {refused: device M1A count: 3 is below 4}

test pair-limit-count-most {48 units a device are planned} -body {
    dict get [plan_of count_most [both count 48]] columns
} -result 26

test pair-limit-count-over {49 units a device are refused} -body {
    plan_of count_over [both count 49]
} -result {refused: device M1A count: 49 is above 48}

# GROUP

test pair-group-three {a group of three devices is refused} -body {
    plan_of three {{devices MT group} pair}
} -result {refused: group pair holds MT, M1A, M1B, but the pair takes exactly two devices}

test pair-group-one {a group of one device is refused} -body {
    plan_of one {{devices M1B group} input}
} -result {refused: group pair holds M1A, but the pair takes exactly two devices}

test pair-group-none {a sizing dict without the group is refused} -body {
    plan_of none [both group input]
} -result {refused: devices: no member of group pair in the sizing dict}

test pair-group-drain {two devices on one drain net are refused} -body {
    plan_of drain {{devices M1B pins d} X1 {devices MPS2 pins d} X1 {devices MPC2 pins s} X1}
} -result {refused: device M1B pins d: X1 is M1A's too}

# ARRANGEMENT

test pair-arrangement-commented {whole-line comments are allowed} -body {
    pair::arrangement [file join $cases pair_commented.dict]
} -result {group pair end_dummies 1}

test pair-arrangement-dummies-most {four dummies at each end are planned} -body {
    dict get [plan_of dummies_most {} [file join $cases pair_end_dummies_most.dict]] columns
} -result 28

test pair-arrangement-dummies-none {no dummies are refused} -body {
    catch {pair::arrangement [file join $cases pair_end_dummies_none.dict]} message
    string map [list $cases/ {}] $message
} -result {end_dummies: '0' in pair_end_dummies_none.dict is not a whole number from 1 to 4}

test pair-arrangement-dummies-over {five dummies at each end are refused} -body {
    catch {pair::arrangement [file join $cases pair_end_dummies_over.dict]} message
    string map [list $cases/ {}] $message
} -result {end_dummies: '5' in pair_end_dummies_over.dict is not a whole number from 1 to 4}

test pair-arrangement-dummies-garbled {a fraction of a dummy is refused} -body {
    catch {pair::arrangement [file join $cases pair_end_dummies_garbled.dict]} message
    string map [list $cases/ {}] $message
} -result {end_dummies: '1.5' in pair_end_dummies_garbled.dict is not a whole number from 1 to 4}

test pair-arrangement-unknown {an unknown key is refused} -body {
    catch {pair::arrangement [file join $cases pair_unknown_key.dict]} message
    string map [list $cases/ {}] $message
} -result {rows: unknown key in pair_unknown_key.dict}

test pair-arrangement-no-group {a dict without its group is refused} -body {
    catch {pair::arrangement [file join $cases pair_no_group.dict]} message
    string map [list $cases/ {}] $message
} -result {group: missing from pair_no_group.dict}

test pair-arrangement-twice {a key given twice is refused, not taken from its last line} -body {
    catch {pair::arrangement [file join $cases pair_group_twice.dict]} message
    string map [list $cases/ {}] $message
} -result {pair_group_twice.dict: 'group' given twice}

test pair-arrangement-group-name {a group that is no group name is refused} -body {
    catch {pair::arrangement [file join $cases pair_group_upper.dict]} message
    string map [list $cases/ {}] $message
} -result {group: 'Pair' in pair_group_upper.dict is not a group name}

cleanupTests
