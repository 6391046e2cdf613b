set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require notaffa::headroom

set fixtures [file join $root tests fixtures headroom]
set sizing [netlist::check paper_sizing.tcl [netlist::read_dict [file join $here paper_sizing.tcl]]]
set instances [headroom::instances $sizing]

set record [file join $root build tests headroom record]
file delete -force $record
file mkdir $record
set channel [open [file join $record affc.spice] w]
puts -nonewline $channel [netlist::write $sizing]
close $channel

# tt at the low level and fast_hot at the high level
set corners [target::locked [file join $root signoff affc.limits.toml]]
foreach {name level} {tt -0.15 fast_hot 0.15} {
    set corner [lsearch -inline -index 1 $corners $name]
    set folder [file join $record ${name}_[headroom::level_label $level]]
    file mkdir $folder
    set channel [open [file join $folder headroom.cir] w]
    puts -nonewline $channel [headroom::deck $corner $level $instances ../affc.spice]
    close $channel
    results::simulate $folder headroom.cir
    file copy -force [file join $folder ngspice.out] \
        [file join $fixtures ${name}_[headroom::level_label $level].out]
}
