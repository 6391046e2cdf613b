package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run .ci/verdict on one canned output of make test and return its exit
# status and what it printed.
proc judge {name} {
    set script [file join $::root .ci verdict]
    set status 0
    if {[catch {exec $script [file join $::root tests cases verdict $name.out] 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ACCEPTED

test verdict-open {clean tests and SIGNOFF OPEN pass} -body {
    judge open
} -result {0 {verdict: pass, 47 passed, 0 failed (0 listed as misses), SIGNOFF OPEN}}

test verdict-pass {clean tests and SIGNOFF PASS pass} -body {
    judge pass
} -result {0 {verdict: pass, 47 passed, 0 failed (0 listed as misses), SIGNOFF PASS}}

test verdict-listed-miss {a failed test listed in tests/misses passes} -body {
    judge listed_miss
} -result {0 {verdict: pass, 46 passed, 1 failed (1 listed as misses), SIGNOFF OPEN}}

# TESTS

test verdict-unexpected {a failed test that is not listed fails} -body {
    judge unexpected
} -result {1 {verdict: fail, unexpected failed tests: 1}}

test verdict-listed-and-unexpected {a listed miss does not cover a second failure} -body {
    judge listed_and_unexpected
} -result {1 {verdict: fail, unexpected failed tests: 1}}

test verdict-skipped {a skipped test fails} -body {
    judge skipped
} -result {1 {verdict: fail, skipped tests: 1}}

test verdict-file-error {a test file error fails} -body {
    judge file_error
} -result {1 {verdict: fail, test file errors: 1}}

test verdict-no-test-ran {a summary of no tests fails} -body {
    judge no_test_ran
} -result {1 {verdict: fail, no test ran}}

test verdict-unexpected-and-fail {a failed test and SIGNOFF FAIL are both named} -body {
    judge unexpected_and_fail
} -result {1 {verdict: fail, unexpected failed tests: 1; SIGNOFF FAIL}}

# SIGNOFF

test verdict-fail {SIGNOFF FAIL fails} -body {
    judge fail
} -result {1 {verdict: fail, SIGNOFF FAIL}}

test verdict-error {SIGNOFF ERROR fails} -body {
    judge error
} -result {1 {verdict: fail, SIGNOFF ERROR}}

test verdict-partial {SIGNOFF PARTIAL from --only is no whole run and fails} -body {
    judge partial
} -result {1 {verdict: fail, SIGNOFF PARTIAL, a run of only some checks}}

# MISSING OR GARBLED

test verdict-no-summary {output without a tests summary fails} -body {
    judge no_summary
} -result {1 {verdict: fail, no tests summary}}

test verdict-no-tcltest-summary {the runner's line for a missing tcltest summary fails} -body {
    judge no_tcltest_summary
} -result {1 {verdict: fail, garbled tests summary 'tests: no tcltest summary line in build/tests/all.out'}}

test verdict-no-verdict {output without a SIGNOFF verdict fails} -body {
    judge no_verdict
} -result {1 {verdict: fail, no SIGNOFF verdict}}

test verdict-garbled-summary {a summary with a count that is no number fails} -body {
    judge garbled_summary
} -match glob -result {1 {verdict: fail, garbled tests summary 'tests: 4x passed, *'}}

test verdict-old-summary {a summary without the unexpected count fails} -body {
    judge old_summary
} -match glob -result {1 {verdict: fail, garbled tests summary 'tests: 47 passed, 0 failed (0 listed in tests/misses), 0 skipped'}}

test verdict-unbalanced-summary {listed and unexpected failures that do not add up fail} -body {
    judge unbalanced_summary
} -result {1 {verdict: fail, garbled tests summary, 1 listed and 0 unexpected are not 2 failed}}

test verdict-garbled-verdict {an unknown SIGNOFF word fails} -body {
    judge garbled_verdict
} -result {1 {verdict: fail, garbled SIGNOFF verdict 'SIGNOFF MAYBE affc'}}

test verdict-joined-verdict {SIGNOFF run into its word fails} -body {
    judge joined_verdict
} -result {1 {verdict: fail, garbled SIGNOFF verdict 'SIGNOFFOPEN affc'}}

test verdict-before-summary {a SIGNOFF line above the summary is test output and fails} -body {
    judge verdict_before_summary
} -result {1 {verdict: fail, no SIGNOFF verdict after the tests summary}}

test verdict-empty {an empty output fails} -body {
    judge empty
} -result {1 {verdict: fail, no tests summary; no SIGNOFF verdict}}

test verdict-absent {an output file that does not exist fails} -body {
    judge absent
} -match glob -result {1 {verdict: fail, cannot read test output '*absent.out'}}

# LAST LINE DECIDES

test verdict-two-summaries-last-clean {a failed summary followed by a clean one passes} -body {
    judge two_summaries_last_clean
} -result {0 {verdict: pass, 47 passed, 0 failed (0 listed as misses), SIGNOFF OPEN}}

test verdict-two-summaries-last-failed {a clean summary followed by a failed one fails} -body {
    judge two_summaries_last_failed
} -result {1 {verdict: fail, unexpected failed tests: 1}}

test verdict-two-verdicts-last-open {SIGNOFF FAIL followed by SIGNOFF OPEN passes} -body {
    judge two_verdicts_last_open
} -result {0 {verdict: pass, 47 passed, 0 failed (0 listed as misses), SIGNOFF OPEN}}

test verdict-two-verdicts-last-fail {SIGNOFF OPEN followed by SIGNOFF FAIL fails} -body {
    judge two_verdicts_last_fail
} -result {1 {verdict: fail, SIGNOFF FAIL}}

cleanupTests
