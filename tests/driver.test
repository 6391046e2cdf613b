package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run tests/all.tcl on one folder of canned test files, with that folder's
# misses file and an output folder of its own, and return the exit status and
# the runner's own lines. The lines are joined into one list element each, so
# a failure report here never prints a summary line at the start of a line.
proc drive {name} {
    set folder [file join $::root tests cases driver $name]
    set outdir [file join $::root build tests driver $name]
    file delete -force $outdir
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            -testdir $folder -misses [file join $folder misses] -outdir $outdir 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
    }
    set pattern {^(tests: |known miss: |listed miss |Test file error: )}
    return [list $status {*}[lsearch -all -inline -regexp [split $output \n] $pattern]]
}

# PASS AND FAIL

test driver-pass {every test passes} -body {
    drive pass
} -match glob -result {0 {tests: 2 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 0 file errors}}

test driver-failed {one failed test that is not listed fails the run} -body {
    drive failed
} -match glob -result {1 {tests: 1 passed, 1 failed (0 listed in *, 1 unexpected), 0 skipped, 0 file errors}}

test driver-skipped {a test under a constraint that is not set fails the run} -body {
    drive skipped
} -match glob -result {1 {tests: 1 passed, 0 failed (0 listed in *, 0 unexpected), 1 skipped, 0 file errors}}

test driver-file-error {an error in a test file fails the run} -body {
    drive file_error
} -match glob -result {1 {Test file error: case file breaks after its first test} {tests: 1 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 1 file errors}}

test driver-exits {a test file that calls exit 0 fails the run} -body {
    drive exits
} -match glob -result {1 {Test file error: test file called exit 0} {tests: 1 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 1 file errors}}

test driver-no-tests {a run in which no test ran fails} -body {
    drive no_tests
} -match glob -result {1 {tests: 0 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 0 file errors}}

# LISTED MISSES

test driver-listed-miss {a failure listed in the misses file leaves the run green} -body {
    drive listed_miss
} -match glob -result {0 {known miss: driver-miss-2} {tests: 1 passed, 1 failed (1 listed in tests/cases/driver/listed_miss/misses, 0 unexpected), 0 skipped, 0 file errors}}

test driver-listed-and-unexpected {a listed miss does not cover a second failure} -body {
    drive listed_and_unexpected
} -match glob -result {1 {known miss: driver-both-1} {tests: 0 passed, 2 failed (1 listed in *, 1 unexpected), 0 skipped, 0 file errors}}

# A listed miss that passes or does not run is printed and the run stays
# green, because a run of one file with -file leaves the other misses out.
test driver-miss-passed {a listed miss that passes is printed} -body {
    drive miss_passed
} -match glob -result {0 {listed miss passed or did not run: driver-passed-1} {tests: 1 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 0 file errors}}

test driver-miss-not-run {a listed miss that did not run is printed} -body {
    drive miss_not_run
} -match glob -result {0 {listed miss passed or did not run: driver-absent-2} {tests: 1 passed, 0 failed (0 listed in *, 0 unexpected), 0 skipped, 0 file errors}}

# OUTPUT FOLDER

# The summary line of a run of the canned files in NAME without -outdir
proc summary_line {name} {
    set folder [file join $::root tests cases driver $name]
    catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
        -testdir $folder -misses [file join $folder misses] 2>@1} output
    return [lsearch -inline -regexp [split $output \n] {^summary: }]
}

test driver-outdir-own {two runs without -outdir write their summaries into folders of their own} -body {
    set one [summary_line pass]
    set two [summary_line pass]
    set files [lmap line [list $one $two] {file join $root [string range $line 9 end]}]
    list [regexp {^summary: build/tests/runs/[0-9]+/all.out$} $one] \
        [regexp {^summary: build/tests/runs/[0-9]+/all.out$} $two] [expr {$one ne $two}] \
        [file isfile [lindex $files 0]] [file isfile [lindex $files 1]]
} -result {1 1 1 1 1}

test driver-outdir-given {a run with -outdir writes its summary there} -body {
    set folder [file join $root tests cases driver pass]
    set outdir [file join $root build tests driver given]
    file delete -force $outdir
    catch {exec [info nameofexecutable] [file join $root tests all.tcl] -testdir $folder \
        -misses [file join $folder misses] -outdir $outdir 2>@1} output
    list [lsearch -inline -regexp [split $output \n] {^summary: }] \
        [file isfile [file join $outdir all.out]]
} -result {{summary: build/tests/driver/given/all.out} 1}

cleanupTests
