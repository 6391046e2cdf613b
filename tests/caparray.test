package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# cap_cmim model: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
proc unit_ff {sizes} {
    set width [dict get $sizes unit w]
    set length [dict get $sizes unit l]
    return [expr {1.5 * $width * $length + 0.04 * 2 * ($width + $length)}]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance * $target}]
}

set sizes [read_text [file join $root cells affc_caparray.dict]]

test caparray-netlist-1 {the committed netlist is what the generator writes} -body {
    set output [file join $root build tests affc_caparray.spice]
    set same 0
    file delete $output
    exec [info nameofexecutable] [file join $root cells affc_caparray_spice.tcl] $output
    set same [expr {[read_text $output] eq [read_text [file join $root cells affc_caparray.spice]]}]
} -cleanup {
    if {$same} {
        file delete $output
    }
} -result 1

test caparray-rows-1 {the rows hold the Ca and Cm unit counts} -body {
    set units [concat {*}[dict get $sizes rows]]
    list [llength [lsearch -all $units a]] [llength [lsearch -all $units m]]
} -result [list [dict get $sizes ca] [dict get $sizes cm]]

test caparray-ca-1 {Ca is within 5 % of 5 pF} -body {
    within [expr {[dict get $sizes ca] * [unit_ff $sizes]}] 5000.0 0.05
} -result 1

test caparray-cm-1 {Cm is within 5 % of 4 pF} -body {
    within [expr {[dict get $sizes cm] * [unit_ff $sizes]}] 4000.0 0.05
} -result 1

cleanupTests
