package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::results

# The fixtures are the ngspice.out and wrdata files of the decks in
# tests/cases/results, as tests/cases/results/record.tcl copies them. Those
# in benches are the loop and supply benches at every locked corner, as
# tests/cases/loop_check/record.tcl copies them.
set cases [file join $root tests cases results]
set fixtures [file join $root tests fixtures results]
set runs [file join $root build tests results]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fixture {name} {
    return [read_text [file join $::fixtures $name]]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance * abs($target)}]
}

# Fresh run folder holding one case deck
proc run_folder {name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $name.cir] $folder
    return $folder
}

# Error code and message of a script run in a child tclsh, so that the
# script can change its own environment without touching the suite's
proc child {script} {
    set template {
        lappend auto_path LIB
        package require notaffa::results
        set status [catch {SCRIPT} message options]
        puts [list [expr {$status ? [dict get $options -errorcode] : "ok"}] $message]
    }
    set script [string map [list LIB [list [file join $::root lib]] SCRIPT $script] $template]
    return [exec [info nameofexecutable] << $script 2>@1]
}

# Text without the lines that hold any of the strings
proc drop_lines {text strings} {
    set kept {}
    foreach line [split $text \n] {
        set keep 1
        foreach string $strings {
            if {[string first $string $line] >= 0} {
                set keep 0
            }
        }
        if {$keep} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# FIGURES, REFUSED
test results-figures-1 {a figure that ngspice did not print fails} -body {
    results::figures ac.cir "ca_pf = 5.0\n" {ca_pf cm_pf}
} -returnCodes error -errorCode NOTAFFA -result {ac.cir: ngspice printed no cm_pf}

test results-figures-2 {a figure that is no number fails} -body {
    results::figures ac.cir "ca_pf = 5.O\n" {ca_pf}
} -returnCodes error -errorCode NOTAFFA \
    -result {ac.cir: ngspice printed ca_pf = '5.O', not a finite number}

test results-figures-3 {an Error line fails even with every figure printed} -body {
    results::figures ac.cir "Error: no such vector cm_pf\nca_pf = 5.0\n" {ca_pf}
} -returnCodes error -errorCode NOTAFFA \
    -result {ac.cir: ngspice printed 'Error: no such vector cm_pf' (figures asked: ca_pf)}

test results-figures-4 {an empty figure fails} -body {
    results::figures ac.cir "ca_pf = \n" {ca_pf}
} -returnCodes error -errorCode NOTAFFA -result {ac.cir: ngspice printed ca_pf with no value}

test results-figures-nan {a meas figure of nan fails} -body {
    results::figures ac.cir [string map {1.029587e+08 nan} [fixture ac.out]] {gain_db ugf}
} -returnCodes error -errorCode NOTAFFA \
    -result {ac.cir: ngspice printed ugf = 'nan', not a finite number}

test results-figures-inf {a printed figure of inf fails} -body {
    results::figures op.cir [string map {1.286640e+02 inf} [fixture op.out]] {id_ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {op.cir: ngspice printed id_ua = 'inf', not a finite number}

test results-figures-overflow {a figure past the double range fails} -body {
    results::figures op.cir [string map {1.286640e+02 1.286640e+999} [fixture op.out]] {id_ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {op.cir: ngspice printed id_ua = '1.286640e+999', not a finite number}

test results-figures-complex {a complex figure fails} -body {
    results::figures fall.cir [fixture fall.out] {root}
} -returnCodes error -errorCode NOTAFFA \
    -result {fall.cir: ngspice printed root = '0.000000e+00,1.000000e+00', not a finite number}

test results-figures-twice {a figure that meas and print both wrote fails} -body {
    results::figures tran.cir [fixture tran.out] {delay vout_max}
} -returnCodes error -errorCode NOTAFFA -result {tran.cir: ngspice printed vout_max 2 times}

test results-figures-unknown {a Warning line is of no known form} -body {
    set text [string map {"No. of Data Rows : 1\n" "No. of Data Rows : 1\nWarning: can't parse 'vd': ignored\n"} \
        [fixture op.out]]
    results::figures op.cir $text {id_ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {op.cir: ngspice line of no known form 'Warning: can't parse 'vd': ignored' (figures asked: id_ua)}

test results-figures-unknown-tail {a meas tail that ngspice did not print is of no known form} -body {
    set text [string map {"at=  1.200000e+00" "at= 1.200000e+00"} [fixture dc.out]]
    results::figures dc.cir $text {vgs_1ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {dc.cir: ngspice line of no known form 'id_max              =  2.026464e-03 at= 1.200000e+00' (figures asked: vgs_1ua)}

test results-figures-padding {a meas name padded to 19 characters is of no known form} -body {
    set text [string map {"ugf                 =" "ugf                ="} [fixture ac.out]]
    results::figures ac.cir $text {gain_db}
} -returnCodes error -errorCode NOTAFFA \
    -result {ac.cir: ngspice line of no known form 'ugf                =  1.029587e+08' (figures asked: gain_db)}

test results-figures-node-row {a node row after the initial solution is of no known form} -body {
    set text [string map {"vout_at             =" "vout_at 8.645984e-01\nvout_at             ="} \
        [fixture tran.out]]
    results::figures tran.cir $text {delay}
} -returnCodes error -errorCode NOTAFFA \
    -result {tran.cir: ngspice line of no known form 'vout_at 8.645984e-01' (figures asked: delay)}

test results-figures-measfail {a meas that failed leaves Error lines} -body {
    results::figures measfail.cir [fixture measfail.out] {t_high}
} -returnCodes error -errorCode NOTAFFA \
    -result {measfail.cir: ngspice printed 'Error: measure  t_high  when(WHEN) : out of interval' (figures asked: t_high)}

test results-figures-measfail-no-error {without its Error lines a failed meas still leaves a line of no known form} -body {
    results::figures measfail.cir [drop_lines [fixture measfail.out] Error] {t_high}
} -returnCodes error -errorCode NOTAFFA \
    -result {measfail.cir: ngspice line of no known form ' meas tran t_high when v(out)=2 rise=1 failed!' (figures asked: t_high)}

test results-figures-measfail-missing {without any of its complaints a failed meas is a missing figure} -body {
    set text [drop_lines [fixture measfail.out] {Error failed! checkvalid}]
    results::figures measfail.cir $text {t_high}
} -returnCodes error -errorCode NOTAFFA -result {measfail.cir: ngspice printed no t_high}

test results-figures-measfail-run {a real run whose meas fail is refused} -body {
    set folder [run_folder measfail]
    set output [results::simulate $folder measfail.cir]
    results::figures measfail.cir $output {t_high delay vout_at}
} -returnCodes error -errorCode NOTAFFA \
    -match glob -result {measfail.cir: ngspice printed 'Error: measure  *' (figures asked: t_high delay vout_at)}

# FIGURES, TAKEN
test results-figures-forms {every line of the good runs has a known form} -body {
    set taken {}
    foreach name {op dc ac tran tranmeas fall} {
        lappend taken $name [results::figures $name.cir [fixture $name.out] {}]
    }
    set taken
} -result {op {} dc {} ac {} tran {} tranmeas {} fall {}}

test results-figures-op {print and echo figures of an operating point} -body {
    results::figures op.cir [fixture op.out] {id_ua v(d) @n.xm1.nsg13_lv_nmos[gm] gm_id}
} -result {id_ua 1.286640e+02 v(d) 6.000000e-01 {@n.xm1.nsg13_lv_nmos[gm]} 1.242881e-03 gm_id 9.6599}

test results-figures-dc {meas when, max and find at of a dc sweep} -body {
    results::figures dc.cir [fixture dc.out] {vgs_1ua id_max id_at}
} -result {vgs_1ua 3.069425e-01 id_max 2.026464e-03 id_at 1.286640e-04}

test results-figures-ac {meas find at and when of an ac sweep} -body {
    results::figures ac.cir [fixture ac.out] {gain_db ugf}
} -result {gain_db 1.390268e+01 ugf 1.029587e+08}

# The RC step of 1 us has its analytic figures: delay ln 2 us, 1 - exp(-2)
# at 3 us, mean 1 - (1 - exp(-3)) / 3 over 1 to 4 us.
test results-figures-tran {trig and targ, find at and avg of an RC step} -body {
    set taken [results::figures tran.cir [fixture tran.out] {delay vout_at vout_avg}]
    list $taken [within [dict get $taken delay] [expr {1e-6 * log(2)}] 0.005] \
        [within [dict get $taken vout_at] [expr {1 - exp(-2)}] 0.005] \
        [within [dict get $taken vout_avg] [expr {1 - (1 - exp(-3)) / 3}] 0.005]
} -result {{delay 6.931367e-07 vout_at 8.645984e-01 vout_avg 6.825412e-01} 1 1 1}

test results-figures-tranmeas {.meas lines of the netlist} -body {
    results::figures tranmeas.cir [fixture tranmeas.out] {delay vout_at vout_max t_half}
} -result {delay 6.931367e-07 vout_at 8.645984e-01 vout_max 9.932657e-01 t_half 1.69364e-06}

test results-figures-fall {negative figures and a meas name of 24 characters} -body {
    results::figures fall.cir [fixture fall.out] {vout_pp vout_average_over_window fall_delay}
} -result {vout_pp 9.498735e-01 vout_average_over_window -6.825412e-01 fall_delay 6.931367e-07}

# A long sweep makes ngspice print its progress, which the channel splits
# into lines of their own.
test results-figures-progress {progress lines of a long sweep are no figures} -body {
    results::figures progress.cir [fixture progress.out] {points}
} -result {points 145211}

test results-figures-progress-joined {progress run into a figure line leaves the figure} -body {
    set text [string map {"\npoints = " "\n Reference value :  1.20580e+00points = "} \
        [fixture progress.out]]
    results::figures progress.cir $text {points}
} -result {points 145211}

test results-figures-progress-garbled {progress run into a line of no known form fails} -body {
    set text [string map {"\npoints = " "\n Reference value :  1.20580e+00points : "} \
        [fixture progress.out]]
    results::figures progress.cir $text {points}
} -returnCodes error -errorCode NOTAFFA \
    -result {progress.cir: ngspice line of no known form ' Reference value :  1.20580e+00points : 145211' (figures asked: points)}

# Corners and offsets of the bench fixtures
set bench_runs {}
foreach corner {tt slow_cold slow_hot slow_hot_lowcap fast_hot fast_cold} {
    foreach vcm {-0.15 0 0.15} {
        lappend bench_runs loop_${corner}_$vcm
    }
    lappend bench_runs supply_$corner
}

test results-figures-gmin {both benches print their gmin stepping notes} -body {
    set counts {}
    foreach name {loop_tt_0 supply_tt} {
        set text [fixture benches/$name.out]
        lappend counts $name [regexp -all -line {^Note: Starting dynamic gmin stepping$} $text] \
            [regexp -all -line {^Note: Dynamic gmin stepping completed$} $text]
    }
    set counts
} -result {loop_tt_0 2 2 supply_tt 1 1}

test results-figures-benches {every bench run at every locked corner has its figures, but one} -body {
    set taken {}
    foreach name $bench_runs {
        set figures [expr {[string match loop_* $name] ? {gain_db gbw_mhz pm_deg} : {iq_ua}}]
        if {[catch {results::figures $name [fixture benches/$name.out] $figures} message]} {
            lappend taken $name $message
        } else {
            lappend taken $name [dict keys $message]
        }
    }
    set taken
} -result [string map {"\n    " " "} {loop_tt_-0.15 {gain_db gbw_mhz pm_deg} loop_tt_0 {gain_db gbw_mhz pm_deg}
    loop_tt_0.15 {gain_db gbw_mhz pm_deg} supply_tt iq_ua
    loop_slow_cold_-0.15 {gain_db gbw_mhz pm_deg} loop_slow_cold_0 {gain_db gbw_mhz pm_deg}
    loop_slow_cold_0.15 {gain_db gbw_mhz pm_deg} supply_slow_cold iq_ua
    loop_slow_hot_-0.15 {gain_db gbw_mhz pm_deg} loop_slow_hot_0 {gain_db gbw_mhz pm_deg}
    loop_slow_hot_0.15 {gain_db gbw_mhz pm_deg} supply_slow_hot iq_ua
    loop_slow_hot_lowcap_-0.15 {gain_db gbw_mhz pm_deg} loop_slow_hot_lowcap_0 {gain_db gbw_mhz pm_deg}
    loop_slow_hot_lowcap_0.15 {gain_db gbw_mhz pm_deg} supply_slow_hot_lowcap iq_ua
    loop_fast_hot_-0.15 {gain_db gbw_mhz pm_deg} loop_fast_hot_0 {gain_db gbw_mhz pm_deg}
    loop_fast_hot_0.15 {loop_fast_hot_0.15: ngspice printed 'Error: measure  gbw_hz  when(WHEN) : out of interval' (figures asked: gain_db gbw_mhz pm_deg)}
    supply_fast_hot iq_ua
    loop_fast_cold_-0.15 {gain_db gbw_mhz pm_deg} loop_fast_cold_0 {gain_db gbw_mhz pm_deg}
    loop_fast_cold_0.15 {gain_db gbw_mhz pm_deg} supply_fast_cold iq_ua}]

test results-figures-bench-tt {the loop bench figures at tt} -body {
    results::figures loop.sp [fixture benches/loop_tt_0.out] {gain_db gbw_mhz pm_deg}
} -result {gain_db 7.683443e+01 gbw_mhz 1.653657e+00 pm_deg 4.337230e+01}

test results-figures-bench-measfail {without its Error lines the failed bench meas leaves lines of no known form} -body {
    results::figures loop.sp [drop_lines [fixture benches/loop_fast_hot_0.15.out] Error] {gain_db}
} -returnCodes error -errorCode NOTAFFA \
    -result {loop.sp: ngspice line of no known form ' meas ac gbw_hz when loop_db=0 failed!' (figures asked: gain_db)}

test results-figures-gmin-tail {a gmin note with more after it is of no known form} -body {
    set text [string map {"Note: Dynamic gmin stepping completed\n" "Note: Dynamic gmin stepping completed after 3 steps\n"} \
        [fixture benches/supply_tt.out]]
    results::figures supply.sp $text {iq_ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {supply.sp: ngspice line of no known form 'Note: Dynamic gmin stepping completed after 3 steps' (figures asked: iq_ua)}

test results-figures-gmin-other {a gmin note of another wording is of no known form} -body {
    set text [string map {"Note: Starting dynamic gmin stepping\n" "Note: Starting true gmin stepping\n"} \
        [fixture benches/supply_tt.out]]
    results::figures supply.sp $text {iq_ua}
} -returnCodes error -errorCode NOTAFFA \
    -result {supply.sp: ngspice line of no known form 'Note: Starting true gmin stepping' (figures asked: iq_ua)}

# SIMULATE
test results-simulate-1 {a real run returns the output it leaves in ngspice.out} -body {
    set folder [run_folder op]
    set output [results::simulate $folder op.cir]
    set taken [results::figures op.cir $output {id_ua gm_id}]
    list [expr {$output eq [read_text [file join $folder ngspice.out]]}] \
        [file isfile [file join $folder .spiceinit]] \
        [within [dict get $taken id_ua] 128.664 1e-5] [within [dict get $taken gm_id] 9.6599 1e-5]
} -result {1 1 1 1}

test results-simulate-threads {the run folder's .spiceinit is the kit's with one thread set last} -body {
    set folder [run_folder op]
    results::simulate $folder op.cir
    set kit [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set copy [read_text [file join $folder .spiceinit]]
    list [string equal -length [string length $kit] $kit $copy] \
        [string trim [string range $copy [string length $kit] end]]
} -result {1 {set num_threads=1}}

test results-simulate-tran {a real RC step gives its analytic figures} -body {
    set folder [run_folder tran]
    set taken [results::figures tran.cir [results::simulate $folder tran.cir] {delay vout_at vout_avg}]
    list [within [dict get $taken delay] [expr {1e-6 * log(2)}] 0.005] \
        [within [dict get $taken vout_at] [expr {1 - exp(-2)}] 0.005] \
        [within [dict get $taken vout_avg] [expr {1 - (1 - exp(-3)) / 3}] 0.005]
} -result {1 1 1}

test results-simulate-forms {today's ngspice prints only known forms for every good deck} -body {
    set taken {}
    foreach name {op dc ac tran tranmeas fall} {
        set folder [run_folder $name]
        lappend taken $name [results::figures $name.cir [results::simulate $folder $name.cir] {}]
    }
    set taken
} -result {op {} dc {} ac {} tran {} tranmeas {} fall {}}

test results-simulate-exit {a deck that makes ngspice exit 1 fails} -body {
    set folder [run_folder bad]
    set here [pwd]
    set pdk [array get env PDK]
    set status [catch {results::simulate $folder bad.cir} message options]
    list $status [dict get $options -errorcode] \
        [string match "$folder/bad.cir: ngspice exited with status 1, first error 'Error: unknown subckt: xm1 d d 0 0 nokit_nmos *', last lines * (whole output in $folder/ngspice.out)" $message] \
        [file isfile [file join $folder ngspice.out]] [expr {[pwd] eq $here}] \
        [expr {[array get env PDK] eq $pdk}]
} -result {1 NOTAFFA 1 1 1 1}

test results-simulate-restores {a run puts back the working folder, PDK and OMP_NUM_THREADS} -body {
    set before [list [pwd] [array get env PDK] [array get env OMP_NUM_THREADS]]
    results::simulate [run_folder op] op.cir
    expr {[list [pwd] [array get env PDK] [array get env OMP_NUM_THREADS]] eq $before}
} -result 1

test results-simulate-no-deck {a deck that is not in the run folder fails} -body {
    set folder [run_folder op]
    results::simulate $folder nodeck.cir
} -returnCodes error -errorCode NOTAFFA -match glob -result {*/op/nodeck.cir: no such deck}

test results-simulate-no-kit {PDK_ROOT naming a folder without the kit fails} -body {
    set folder [run_folder op]
    set nokit [file join $runs nokit]
    file mkdir $nokit
    child "set ::env(PDK_ROOT) [list $nokit]; results::simulate [list $folder] op.cir"
} -result [list NOTAFFA "[file join $runs op op.cir]: PDK_ROOT '[file join $runs nokit]' holds no ihp-sg13g2 kit (no [file join $runs nokit ihp-sg13g2 libs.tech ngspice .spiceinit])"]

test results-simulate-no-pdk-root {an unset PDK_ROOT fails} -body {
    set folder [run_folder op]
    child "unset ::env(PDK_ROOT); results::simulate [list $folder] op.cir"
} -result [list NOTAFFA "[file join $runs op op.cir]: PDK_ROOT is not set"]

test results-simulate-no-ngspice {ngspice missing from PATH fails} -body {
    set folder [run_folder op]
    set bin [file dirname [auto_execok ngspice]]
    set path [lsearch -all -inline -exact -not [split $env(PATH) :] $bin]
    child "set ::env(PATH) [list [join $path :]]; results::simulate [list $folder] op.cir"
} -result [list NOTAFFA "[file join $runs op op.cir]: ngspice is not on PATH"]

# TABLE
test results-table-1 {a wrdata file of a dc sweep} -body {
    lassign [results::table dc.cir [file join $fixtures dc.txt]] names rows
    list $names [llength $rows] [lindex $rows 6]
} -result {{v-sweep id v(d)} 13 {6.00000000e-01 1.28663996e-04 6.00000000e-01}}

test results-table-meas {the table and meas find at agree at 0.6 V} -body {
    lassign [results::table dc.cir [file join $fixtures dc.txt]] names rows
    set id_at [dict get [results::figures dc.cir [fixture dc.out] {id_at}] id_at]
    within [lindex $rows 6 1] $id_at 1e-6
} -result 1

test results-table-missing {a missing wrdata file fails} -body {
    results::table dc.cir [file join $cases table_none.txt]
} -returnCodes error -errorCode NOTAFFA -result "dc.cir: no wrdata file [file join $cases table_none.txt]"

test results-table-empty {an empty wrdata file fails} -body {
    results::table dc.cir [file join $cases table_empty.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: wrdata file [file join $cases table_empty.txt] is empty"

test results-table-no-header {a file written without wr_vecnames fails} -body {
    results::table dc.cir [file join $cases table_no_header.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_no_header.txt] has no header of column names (line 1 holds '0.00000000e+00')"

test results-table-header-only {a header without data rows fails} -body {
    results::table dc.cir [file join $cases table_header_only.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_header_only.txt] has no data rows"

test results-table-one-row {a header and a single data row make a table} -body {
    results::table dc.cir [file join $cases table_one_row.txt]
} -result {{v-sweep id v(d)} {{0.00000000e+00 1.34070701e-10 6.00000000e-01}}}

test results-table-short-row {a row one field short fails} -body {
    results::table dc.cir [file join $cases table_short_row.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_short_row.txt] line 4 has no value for column v(d)"

test results-table-long-row {a row one field long fails} -body {
    results::table dc.cir [file join $cases table_long_row.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_long_row.txt] line 4 has 4 fields for 3 columns (the last is v(d))"

test results-table-blank-line {a blank line between rows fails} -body {
    results::table dc.cir [file join $cases table_blank_line.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_blank_line.txt] line 4 has no value for column v-sweep"

test results-table-not-number {a garbled field fails, naming its column} -body {
    results::table dc.cir [file join $cases table_not_number.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_not_number.txt] line 4 column id: '3.38801321e-O8' is not a finite number"

test results-table-nan {a nan field fails} -body {
    results::table dc.cir [file join $cases table_nan.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "dc.cir: [file join $cases table_nan.txt] line 4 column id: 'nan' is not a finite number"

# wrdata writes a complex vector as two columns under one name
test results-table-duplicate {a column named twice fails} -body {
    results::table fall.cir [file join $fixtures fall_ac.txt]
} -returnCodes error -errorCode NOTAFFA \
    -result "fall.cir: [file join $fixtures fall_ac.txt] names column v(out) twice"

cleanupTests
