package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set runs [file join $root build tests layout]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run one layout script in a folder of its own, with the case's dict as the
# cell's dict, and return the exit status, the output and whether a GDS came out.
proc draw {cell name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir [file join $folder cells]
    set dict [file join $::cases $name.dict]
    if {[file exists $dict]} {
        file copy $dict [file join $folder cells $cell.dict]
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
    set gds [file exists [file join $folder build gds $cell.gds]]
    set messages [lsearch -all -inline [split $output \n] "$cell:*"]
    return [list $status $gds [join $messages \n]]
}

# PAIR

test layout-pair-widest {a 10 um finger is drawn} -body {
    draw affc_pair pair_widest
} -result {0 1 {}}

test layout-pair-too-wide {a finger just over 10 um fails} -body {
    draw affc_pair pair_too_wide
} -match glob -result {1 0 {affc_pair: finger width 10.005 um is over 10 um}}

test layout-pair-two-fingers {nf 2 fails, since the routing is drawn for nf 1} -body {
    draw affc_pair pair_two_fingers
} -match glob -result {1 0 {*drawn for nf 1*}}

test layout-pair-unequal {devices of unequal unit counts fail} -body {
    draw affc_pair pair_unequal
} -match glob -result {1 0 {*equal unit counts*}}

test layout-pair-nonnumeric {a width that is no number fails} -body {
    draw affc_pair pair_nonnumeric
} -match glob -result {1 0 {*'5.O' is not a positive number*}}

test layout-pair-unbalanced {a dict with unbalanced braces fails} -body {
    draw affc_pair pair_unbalanced
} -match glob -result {1 0 {*is not a Tcl dict*}}

test layout-pair-missing {a missing dict fails} -body {
    draw affc_pair pair_absent
} -match glob -result {1 0 {*cannot read*}}

# CAP ARRAY

test layout-caparray-smallest {a 5 um unit is accepted} -body {
    draw affc_caparray caparray_smallest
} -result {0 1 {}}

test layout-caparray-too-small {a unit just under 5 um fails} -body {
    draw affc_caparray caparray_too_small
} -match glob -result {1 0 {*unit w is '4.995'*not 5 um to 10 um*}}

test layout-caparray-too-large {a unit just over 10 um fails} -body {
    draw affc_caparray caparray_too_large
} -match glob -result {1 0 {*unit w is '10.005'*not 5 um to 10 um*}}

test layout-caparray-miscount {a Ca count that the rows do not hold fails} -body {
    draw affc_caparray caparray_miscount
} -match glob -result {1 0 {*ca is 3*rows hold 2*}}

test layout-caparray-unbalanced {a dict with unbalanced braces fails} -body {
    draw affc_caparray caparray_unbalanced
} -match glob -result {1 0 {affc_caparray: *}}

test layout-caparray-missing {a missing dict fails} -body {
    draw affc_caparray caparray_absent
} -match glob -result {1 0 {affc_caparray: *}}

cleanupTests
