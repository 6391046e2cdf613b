package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::results
package require notaffa::caparray

set cases [file join $root tests cases caparray]
set runs [file join $root build tests caparray]
file mkdir $runs

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs DECK in ngspice in a folder of its own, with the kit's .spiceinit
proc ngspice {folder deck text names} {
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    return [results::figures [file join $folder $deck] $output $names]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance * $target}]
}

set paper [file join $root sizing paper.tcl]
set array [caparray::load $paper [file join $root cells affc_caparray.dict]]
set caps [dict get $array caps]
set geometry [dict get $array geometry]
lassign [dict get $caps names] first second

# SCHEMATIC

test caparray-netlist-1 {the committed netlist is what the generator writes} -body {
    set output [file join $runs affc_caparray.spice]
    file delete $output
    set here [pwd]
    cd $root
    try {
        exec [info nameofexecutable] cells/affc_caparray_spice.tcl sizing/paper.tcl affc_caparray $output
    } finally {
        cd $here
    }
    expr {[read_text $output] eq [read_text [file join $root cells affc_caparray.spice]]}
} -result 1

test caparray-netlist-counts {the committed netlist holds every unit and every dummy} -body {
    set text [read_text [file join $root cells affc_caparray.spice]]
    lmap prefix [list X${first}_ X${second}_ XDUMMY_] {
        llength [regexp -all -inline -line "^$prefix\[0-9\]+ " $text]
    }
} -result [list 36 32 42]

test caparray-netlist-missing {a missing sizing dict stops the generator with one line} -body {
    set output [file join $runs missing.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] [file join $root cells affc_caparray_spice.tcl] \
        [file join $runs nokit.tcl] affc_caparray $output} message]
    list $status [string map [list $runs/ {}] $message] [file exists $output]
} -result {1 {affc_caparray: nokit.tcl: no such sizing file} 0}

test caparray-netlist-cell-name {a cell name that is no cell name stops the generator with one line} -body {
    set output [file join $runs Affc.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] [file join $root cells affc_caparray_spice.tcl] \
        $paper Affc $output} message]
    list $status $message [file exists $output]
} -result {1 {Affc: CELL: 'Affc' is not a cell name} 0}

test caparray-netlist-usage {the generator without a sizing dict prints its usage} -body {
    catch {exec [info nameofexecutable] [file join $root cells affc_caparray_spice.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {usage: tclsh cells/affc_caparray_spice.tcl SIZING [CELL [OUTPUT]]}}

test caparray-ports {the schematic's ports are the ones signoff compares} -body {
    regexp -line {^\.subckt affc_caparray (.*)$} \
        [read_text [file join $root cells affc_caparray.spice]] - ports
    regexp {name = "affc_caparray"\s+ports = "([^"]*)"} \
        [read_text [file join $root signoff affc.toml]] - configured
    list $ports $configured
} -result {{X1 V2 OUT VSS} {X1 V2 OUT VSS}}

# UNIT AND COUNTS

test caparray-unit-min {the netlist check's smallest side is the kit's MIM width} -body {
    expr {$netlist::unit_min == [layout::rule mim_width]}
} -result 1

set unit_ff {}

test caparray-unit-run {the kit's model gives the value of one unit} -body {
    set deck [read_text [file join $cases unit.cir]]
    foreach side {w l} {
        regsub -line "^\\.param unit_$side = .*$" $deck \
            ".param unit_$side = [dict get $caps $side]u" deck
    }
    set unit_ff [dict get [ngspice [file join $runs unit] unit.cir $deck unit_ff] unit_ff]
    expr {$unit_ff > 0}
} -result 1

test caparray-ca {the first capacitor's units give its c within 0.1 %} -body {
    set c [dict get $array sizing caps $first c]
    within [expr {[dict get $caps $first count] * $unit_ff * 1e-15}] $c 0.001
} -result 1

test caparray-cm {the second capacitor's units give its c within 0.1 %} -body {
    set c [dict get $array sizing caps $second c]
    within [expr {[dict get $caps $second count] * $unit_ff * 1e-15}] $c 0.001
} -result 1

# ARRANGEMENT

# Fails naming the first row or column in which the second capacitor stands
# left of or above the first, or a hole that is not at the foot of the last
# column.
proc staircase {geometry} {
    set rings [dict get $geometry rings]
    set rows [dict get $geometry rows]
    set columns [dict get $geometry columns]
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            append line [string index [caparray::kind $geometry [expr {$row + $rings}] [expr {$column + $rings}]] 0]
        }
        if {![regexp {^f*s*h?$} $line]} {
            return "row $row: $line"
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        set line {}
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            append line [string index [caparray::kind $geometry [expr {$row + $rings}] [expr {$column + $rings}]] 0]
        }
        if {![regexp {^f*s*h*$} $line] || ([string match *h* $line] && $column != $columns - 1)} {
            return "column $column: $line"
        }
    }
    return {}
}

test caparray-paper-grid {the amplifier's 68 units stand in 8 rows of 9 with 42 dummies} -body {
    list [dict get $geometry rows] [dict get $geometry columns] [caparray::dummies $geometry] \
        [staircase $geometry]
} -result {8 9 42 {}}

test caparray-every-count {every pair of counts at three unit sizes gives a staircase, fewer holes than rows} -body {
    set wrong {}
    foreach {w l} {1.14 1.145 10 10 20 1.14} {
        foreach count_first {10 11 23 36 59 60} {
            for {set count_second 10} {$count_second <= 60} {incr count_second} {
                set pair [dict create names {CA CM} w $w l $l \
                    CA [dict create count $count_first] CM [dict create count $count_second]]
                set grid [caparray::geometry $pair 1]
                set holes [expr {[dict get $grid rows] * [dict get $grid columns] - $count_first - $count_second}]
                set problem [staircase $grid]
                if {$holes < 0 || $holes >= [dict get $grid rows] || $problem ne ""} {
                    lappend wrong "$w $l $count_first $count_second: $holes holes $problem"
                }
            }
        }
    }
    set wrong
} -result {}

# EXTRACTED ARRAY

proc ac_run {} {
    set folder [file join $::runs ac]
    file delete -force $folder
    file mkdir $folder
    exec signoff extract [file join $::root signoff affc.toml] affc_caparray \
        --out [file join $folder signoff] --to $folder 2>@1
    return [ngspice $folder ac.cir [read_text [file join $::cases ac.cir]] \
        {ca_pf cm_pf top_coupling_ff x1_vss_ff v2_vss_ff out_vss_ff}]
}

set extracted {}

test caparray-extracted-run {the AC deck runs on the extracted array} -body {
    set extracted [ac_run]
    dict keys $extracted
} -result {ca_pf cm_pf top_coupling_ff x1_vss_ff v2_vss_ff out_vss_ff}

# Wiring and substrate add about 2 % to each capacitor
test caparray-extracted-ca {extracted Ca is the units' sum plus at most 3 %} -body {
    set units [expr {[dict get $caps $first count] * $unit_ff / 1000.0}]
    set ca [dict get $extracted ca_pf]
    expr {$ca >= $units && $ca <= 1.03 * $units}
} -result 1

test caparray-extracted-cm {extracted Cm is the units' sum plus at most 3 %} -body {
    set units [expr {[dict get $caps $second count] * $unit_ff / 1000.0}]
    set cm [dict get $extracted cm_pf]
    expr {$cm >= $units && $cm <= 1.03 * $units}
} -result 1

test caparray-extracted-coupling {the top plates of Ca and Cm couple by less than 10 fF} -body {
    expr {[dict get $extracted top_coupling_ff] < 10.0}
} -result 1

test caparray-arrangement-twice {a key given twice is refused, not taken from its last line} -body {
    set path [file join $root tests cases layout caparray_rings_twice.dict]
    catch {caparray::arrangement $path} message
    string map [list $path PATH] $message
} -result {PATH: 'dummy_rings' given twice}

cleanupTests
