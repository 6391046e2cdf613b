package require tcltest 2.5
namespace import ::tcltest::*

set kit_root [file dirname [file dirname [file normalize [info script]]]]
set kit_cases [file join $kit_root tests cases rings_kit]
set kit_layouts [file join $kit_root build tests rings_kit]
file mkdir $kit_layouts
lappend auto_path [file join $kit_root lib]
package require notaffa::netlist
source [file join $kit_root tests cases rings sizing.tcl]

proc kit_truth {} {
    set rows {}
    set channel [open [file join $::kit_cases truth.txt]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# Exit status, stdout and stderr of the check
proc kit_rings {dict gds} {
    set errfile [file join $::kit_layouts rings.err]
    set status 0
    if {[catch {exec [file join $::kit_root checks rings] $dict $gds 2> $errfile} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errfile]
    set errors [read -nonewline $channel]
    close $channel
    return "exit $status\n$output\n$errors"
}

# LAYOUTS

test rings_kit-layouts {Magic draws one GDS for every layout of the truth table} -body {
    foreach name [glob -nocomplain -directory $kit_layouts *.gds] {
        file delete $name
    }
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $kit_layouts
    try {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $kit_cases draw.tcl] \
            << "" > magic.log 2>@1
    } finally {
        cd $here
    }
    set drawn [lsort [lmap name [glob -nocomplain -directory $kit_layouts *.gds] {
        file rootname [file tail $name]
    }]]
    expr {$drawn eq [lsort [lmap row [kit_truth] {lindex $row 0}]] ? "all [llength $drawn]" : $drawn}
} -result "all [llength [kit_truth]]"

# VERDICTS

foreach row [kit_truth] {
    lassign $row name dict verdict holds
    if {$verdict eq "pass"} {
        set expected "^exit 0\n(.*\n)?$name: "
    } else {
        set expected "^exit \[1-9\]\n(.*\n)?rings: $name: "
    }
    test rings_kit-$name "$verdict: $holds" -body {
        set sizing [ring_case_sizing $kit_root [file join $kit_cases $dict] \
            [file join $kit_layouts [file rootname $dict].tcl]]
        kit_rings $sizing [file join $kit_layouts $name.gds]
    } -match regexp -result $expected
}

cleanupTests
