package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::results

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

# EXTRACTED ARRAY

proc ac_run {} {
    set folder [file join $::root build tests caparray_ac]
    file delete -force $folder
    file mkdir $folder
    exec signoff extract [file join $::root signoff affc.toml] affc_caparray \
        --out [file join $folder signoff] --to $folder 2>@1
    file copy [file join $::root tests cases caparray ac.cir] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 ngspice -b ac.cir 2>@1]
    } finally {
        cd $here
    }
    return [results::figures [file join $folder ac.cir] $output \
        {ca_pf cm_pf top_coupling_ff bottom_coupling_ff}]
}

set extracted {}

test caparray-extracted-run {the AC deck runs on the extracted array} -body {
    set extracted [ac_run]
    dict keys $extracted
} -result {ca_pf cm_pf top_coupling_ff bottom_coupling_ff}

# Wiring and substrate add about 2 % to each capacitor
test caparray-extracted-ca {extracted Ca is the units' sum plus at most 3 %} -body {
    set units [expr {[dict get $sizes ca] * [unit_ff $sizes] / 1000.0}]
    set ca [dict get $extracted ca_pf]
    expr {$ca >= $units && $ca <= 1.03 * $units}
} -result 1

test caparray-extracted-cm {extracted Cm is the units' sum plus at most 3 %} -body {
    set units [expr {[dict get $sizes cm] * [unit_ff $sizes] / 1000.0}]
    set cm [dict get $extracted cm_pf]
    expr {$cm >= $units && $cm <= 1.03 * $units}
} -result 1

test caparray-extracted-coupling {Ca and Cm couple by less than 10 fF at either plate} -body {
    list [expr {[dict get $extracted top_coupling_ff] < 10.0}] \
        [expr {[dict get $extracted bottom_coupling_ff] < 10.0}]
} -result {1 1}

cleanupTests
