set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require notaffa::results

set fixtures [file join $root tests fixtures results]
foreach name {op dc ac tran tranmeas fall measfail progress} {
    set folder [file join $root build tests results record $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $here $name.cir] $folder
    results::simulate $folder $name.cir
    file copy -force [file join $folder ngspice.out] [file join $fixtures $name.out]
    foreach table [glob -nocomplain -directory $folder *.txt] {
        file copy -force $table $fixtures
    }
}
