# Records the ngspice output of the loop and supply benches at every locked
# corner into tests/fixtures/results/benches. Run `make netlist` first.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require notaffa::results
source [file join $here decks.tcl]

set netlist [file join $root build paper affc.spice]
if {![file isfile $netlist]} {
    error "no build/paper/affc.spice, run make netlist"
}
set fixtures [file join $root tests fixtures results benches]
file mkdir $fixtures
set runs [file join $root build tests loop_check record]

proc bench_text {name} {
    set channel [open [file join $::root benches $name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

foreach {corner process vdd temp cap iref} $corners {
    foreach vcm $offsets {
        set folder [corner_folder $runs loop.sp [bench_text loop] $corner $vcm $netlist]
        results::simulate $folder loop.sp
        file copy -force [file join $folder ngspice.out] [file join $fixtures loop_${corner}_$vcm.out]
    }
    set folder [corner_folder $runs supply.sp [bench_text supply] $corner 0 $netlist]
    results::simulate $folder supply.sp
    file copy -force [file join $folder ngspice.out] [file join $fixtures supply_$corner.out]
}
