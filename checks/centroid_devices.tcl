lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require notaffa::netlist

proc fail {message} {
    puts stderr "centroid: $message"
    exit 2
}

if {$argc != 2} {
    puts stderr "usage: tclsh checks/centroid_devices.tcl SIZING GROUP"
    exit 2
}
lassign $argv path group

if {[catch {netlist::check $path [netlist::read_dict $path]} sizing]} {
    fail $sizing
}

# MEMBERS
set devices [netlist::members $sizing devices $group]
set caps [dict keys [netlist::members $sizing caps $group]]
if {![dict size $devices] && ![llength $caps]} {
    fail "$path: no device or capacitor is in group '$group'"
}
if {[llength $caps]} {
    fail "$path: group $group holds capacitors ([join $caps {, }]), not two MOS devices"
}
if {[dict size $devices] != 2} {
    set size [dict size $devices]
    fail "$path: group $group holds $size MOS device[expr {$size == 1 ? "" : "s"}]\
        ([join [dict keys $devices] {, }]), the check compares exactly two"
}

# GATE NETS
# The gates are told apart by their nets alone, so two devices on one gate
# net, or a gate net that is also a bulk, leave nothing to compare.
lassign [dict keys $devices] first second
set gates [lmap name [list $first $second] {dict get $devices $name pins g}]
set bulks [lmap name [list $first $second] {dict get $devices $name pins b}]
if {[lindex $gates 0] eq [lindex $gates 1]} {
    fail "$path: $first and $second share the gate net [lindex $gates 0]"
}
foreach name [list $first $second] gate $gates {
    if {$gate in $bulks} {
        fail "$path: the gate net $gate of $name is also a bulk net"
    }
}

dict for {name device} $devices {
    set units [expr {[dict get $device count] * [dict get $device nf]}]
    puts "$name [dict get $device pins g] [dict get $device pins b] $units"
}
