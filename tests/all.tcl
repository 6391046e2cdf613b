package require tcltest 2.5

# Test files are sourced into this interpreter and set globals of their own
# (root, cases, ...), so the runner keeps its state in a namespace.
namespace eval ::suite {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable misses [file join $root tests misses]
    variable outdir ""
}

# OPTIONS
set options {}
foreach {name value} $argv {
    switch -- $name {
        -misses { set ::suite::misses [file normalize $value] }
        -outdir { set ::suite::outdir [file normalize $value] }
        default { lappend options $name $value }
    }
}
# Each run writes its summary into a folder of its own, named by its process
# id, so that two runs at once keep theirs apart. A folder of that name is
# left from an earlier process that has ended, and is cleared.
if {$::suite::outdir eq ""} {
    set ::suite::outdir [file join $::suite::root build tests runs [pid]]
    file delete -force $::suite::outdir
}
set ::suite::outfile [file join $::suite::outdir all.out]
file mkdir [file join $::suite::outdir tmp]
file delete $::suite::outfile

tcltest::configure -testdir [file join $::suite::root tests] \
    -tmpdir [file join $::suite::outdir tmp] -singleproc 1 \
    -outfile $::suite::outfile {*}$options

# A test file that calls exit would end the run before any summary, so exit
# raises an error while the files run and shows up as a test file error.
rename ::exit ::suite::exit
proc ::exit {{status 0}} {
    error "test file called exit $status"
}
tcltest::runAllTests
flush [tcltest::outputChannel]

# RESULTS
namespace eval ::suite {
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

    set listed [known_misses $misses]
    set missed {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $listed} {
            lappend missed $name
        }
    }

    if {![regexp -line {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts "tests: no tcltest summary line in $outfile"
        exit 1
    }
    set errors [regexp -all -line {^Test file error} $output]

    # A failure whose FAILED line could not be read counts as unexpected.
    set unexpected [expr {$failed - [llength $missed]}]

    foreach name $missed {
        puts "known miss: $name"
    }

    # A listed miss that passed or did not run is printed but leaves the run
    # green, because `-file NAME.test` runs only part of the suite.
    foreach name $listed {
        if {$name ni $missed} {
            puts "listed miss passed or did not run: $name"
        }
    }

    proc shown {path} {
        variable root
        set path [file normalize $path]
        if {[string first $root/ $path] == 0} {
            return [string range $path [string length $root/] end]
        }
        return $path
    }
    set label [shown $misses]
    puts "summary: [shown $outfile]"
    puts "tests: $passed passed, $failed failed ([llength $missed] listed in $label,\
        $unexpected unexpected), $skipped skipped, $errors file errors"

    # A skipped test counts as a failure because no test may hide behind a constraint.
    if {$total == 0 || $unexpected || $skipped || $errors} {
        exit 1
    }
    exit 0
}
