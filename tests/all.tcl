package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file join $root build tests]
file mkdir $outdir
set outfile [file join $outdir all.out]
file delete $outfile

file mkdir [file join $outdir tmp]
tcltest::configure -testdir [file join $root tests] -tmpdir [file join $outdir tmp] \
    -singleproc 1 -outfile $outfile {*}$argv
tcltest::runAllTests

# RESULTS
set channel [open $outfile]
set output [read $channel]
close $channel
puts -nonewline $output

proc known_misses {path} {
    set names {}
    if {![file exists $path]} {
        return $names
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend names [lindex [split $line] 0]
    }
    close $channel
    return $names
}

set misses [known_misses [file join $root tests misses]]
set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
set unexpected {}
set missed {}
foreach {line name} $failed {
    if {$name in $misses} {
        lappend missed $name
    } else {
        lappend unexpected $name
    }
}

if {![regexp -line {all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $output -> total passed skipped failcount]} {
    puts "tests: no tcltest summary line in $outfile"
    exit 1
}
set errors [regexp -all -line {^Test file error} $output]

foreach name $missed {
    puts "known miss: $name"
}
foreach name $misses {
    if {$name ni $missed} {
        puts "listed miss passed or did not run: $name"
    }
}
puts "tests: $passed passed, $failcount failed ([llength $missed] listed in tests/misses), $skipped skipped"

# A skipped test counts as a failure because no test may hide behind a constraint.
if {$total == 0 || [llength $unexpected] || $skipped || $errors
        || $failcount != [llength $failed] / 2} {
    exit 1
}
exit 0
