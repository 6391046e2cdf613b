package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::target

set runs [file join $root build tests target]
file delete -force $runs
file mkdir $runs

# Run a script from the project root, as bin/notaffa is run, and return ok
# and its value, or refused and the message of a NOTAFFA error.
proc from_root {script} {
    set here [pwd]
    cd $::root
    try {
        set value [uplevel 1 $script]
    } trap NOTAFFA {message} {
        return [list refused $message]
    } on error {message} {
        return [list error $message]
    } finally {
        cd $here
    }
    return [list ok $value]
}

proc read_case {name} {
    from_root [list target::read tests/cases/target/$name.tcl]
}

proc refusal {name} {
    lassign [read_case $name] outcome text
    if {$outcome ne "refused"} {
        return "$outcome: $text"
    }
    return $text
}

proc accepted {name args} {
    lassign [read_case $name] outcome text
    if {$outcome ne "ok"} {
        return "$outcome: $text"
    }
    return [dict get $text {*}$args]
}

proc locked_case {name} {
    from_root [list target::locked tests/cases/target/$name.toml]
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-12 * abs($expected)}
}

set paper [list {*}{name paper supply {nominal 1.2 min 1.08 max 1.32} load {c 100e-12 r 25e3}
    strategy lowpower pm_target 62 gbw_min 1.2 corners {tt ss ff sf fs}
    temperature {-40 27 125} ibias 5e-6}]

# READ

test target-read-paper {targets/paper.tcl reads as the paper target} -body {
    from_root {target::read targets/paper.tcl}
} -result [list ok $paper]

test target-read-variables {a file with comments, set, proc and a bounded loop is read} -body {
    read_case variables
} -result {ok {name variables supply {nominal 1.2 min 1.08 max 1.32} load {c 100e-12 r 25e3} strategy lowpower pm_target 62 gbw_min 1.2 corners {tt ss ff} temperature {-40 15 70} ibias 5e-6}}

test target-read-dict-create {a file whose last command is dict create is read} -body {
    read_case dict_create
} -result {ok {name dict_create supply {nominal 1.2 min 1.08 max 1.32} load {c 100e-12 r 25e3} strategy butterworth pm_target 62 gbw_min 1.2 corners {tt ss ff sf fs} temperature {-40 27 125} ibias 5e-6}}

test target-read-octal {a leading zero is read as a decimal number} -body {
    accepted pm_target_octal pm_target
} -result 62

test target-read-unordered {temperatures are kept in the order given} -body {
    accepted temperature_unordered temperature
} -result {27 125 -40}

test target-read-missing-file {a missing target file is refused} -body {
    from_root {target::read targets/nokit.tcl}
} -result {refused {targets/nokit.tcl: no such file}}

test target-read-folder {a folder is refused as a target file} -body {
    from_root {target::read targets}
} -result {refused {targets: is a folder, not a target file}}

# LIMITS

test target-limit-supply-max {supply max 1.5 is taken} -body {
    accepted supply_max_limit supply max
} -result 1.5

test target-limit-supply-equal {supply min, nominal and max may be equal} -body {
    accepted supply_equal supply
} -result {nominal 1.2 min 1.2 max 1.2}

test target-limit-pm-target {pm_target 60 is taken} -body {
    accepted pm_target_limit pm_target
} -result 60

test target-limit-gbw-min {gbw_min 1.15 is taken} -body {
    accepted gbw_min_limit gbw_min
} -result 1.15

# REFUSALS

foreach {name message} {
    empty                   {the file is empty}
    comment_only            {the last command returns nothing, so there is no target dict}
    not_dict                {the last command returns 'name not_dict supply', which is not a dict}
    unclosed                {does not parse: the command on line 3 is not closed}
    unknown_command         {line 2: invalid command name "sett"}
    missing_key             {ibias: missing}
    unknown_key             {colour: unknown key}
    twice_key               {pm_target: given twice}
    dict_create_twice       {line 2: ibias: given twice in dict create}
    name_mismatch           {name: 'paper' differs from the file's root name 'name_mismatch'}
    name_capital            {name: 'Name_capital' is not a lower-case letter followed by lower-case letters, digits and underscores}
    supply_not_dict         {supply: '1.2' is not a dict}
    supply_unknown          {supply typ: unknown key}
    supply_missing          {supply max: missing}
    supply_twice            {supply min: given twice}
    supply_unit             {supply nominal: '1.2V' is not a number}
    supply_min_zero         {supply min: 0 is not above 0}
    supply_nominal_below    {supply nominal: 1.0 is below min 1.08}
    supply_max_below        {supply max: 1.1 is below nominal 1.2}
    supply_max_above        {supply max: 1.5001 is above 1.5, the kit's maximum drain-source voltage}
    load_not_dict           {load: '100e-12 25e3 1' is not a dict}
    load_unknown            {load l: unknown key}
    load_missing            {load r: missing}
    load_c_negative         {load c: -1e-10 is not above 0}
    load_c_zero             {load c: 0 is not above 0}
    load_r_zero             {load r: 0 is not above 0}
    load_r_overflow         {load r: 1e999 is not a finite number}
    strategy_unknown        {strategy: 'fast' is not butterworth or lowpower}
    pm_target_below         {pm_target: 59.99 is below 60}
    pm_target_90            {pm_target: 90 is not below 90}
    pm_target_nan           {pm_target: 'NaN' is not a number}
    gbw_min_below           {gbw_min: 1.149 is below 1.15}
    gbw_min_hex             {gbw_min: '0x2' is not a number}
    corners_nokit           {corners: 'nokit' is not one of tt ss ff sf fs}
    corners_empty           {corners: empty}
    corners_twice           {corners: 'ss' given twice}
    temperature_zero        {temperature: -273.15 is not above -273.15}
    temperature_empty       {temperature: empty}
    temperature_twice       {temperature: 27.0 given twice}
    temperature_garbled     {temperature: 'hot' is not a number}
    ibias_zero              {ibias: 0 is not above 0}
    ibias_abc               {ibias: 'abc' is not a number}
    ibias_empty             {ibias: '' is not a number}
    ibias_inf               {ibias: 'Inf' is not a number}
} {
    test target-refuse-$name "the target file $name.tcl is refused" -body {
        refusal $name
    } -result "tests/cases/target/$name.tcl: $message"
}

# SAFE INTERPRETER

foreach {name made message} {
    exec_touch  exec_touched {line 2: exec is not allowed in a target file}
    exec_caught exec_caught  {exec is not allowed in a target file}
    open_write  open_written {line 1: open is not allowed in a target file}
} {
    test target-safe-$name "$name.tcl is refused and creates nothing" -setup {
        file delete [file join $runs $made]
    } -body {
        list [refusal $name] [file exists [file join $runs $made]]
    } -result [list "tests/cases/target/$name.tcl: $message" 0]
}

foreach {name message} {
    source_other {line 1: source is not allowed in a target file}
    after_sleep  {line 1: after is not allowed in a target file}
    loop_forever {stopped after 10000 commands (a loop that does not end?)}
    loop_empty   {stopped after 10000 commands (a loop that does not end?)}
    for_empty    {stopped after 10000 commands (a loop that does not end?)}
    loop_caught  {stopped after 10000 commands (a loop that does not end?)}
    recursion    {line 4: calls nested deeper than 200 (a recursion that does not end?)}
} {
    test target-safe-$name "$name.tcl is stopped and refused" -body {
        refusal $name
    } -result "tests/cases/target/$name.tcl: $message"
}

# A file that doubles a string fills the memory long before the command limit.
# target::evaluate runs it in a child limited to 100 MB; the test's own
# ceiling of 600 MB only keeps a broken limit from taking the machine.
test target-safe-memory {a file that fills the memory is refused with one line} -body {
    set status 0
    set here [pwd]
    cd $root
    try {
        catch {exec sh -c {ulimit -c 0; ulimit -v 600000; exec "$0" check "$1"} \
            bin/notaffa tests/cases/target/memory_doubling.tcl} output options
    } finally {
        cd $here
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] in {CHILDSTATUS CHILDKILLED}} {
        set status [lindex $code 2]
    }
    list $status [string match {notaffa: tests/cases/target/memory_doubling.tcl: *} $output] \
        [llength [split $output \n]]
} -result {1 1 1}

# Nothing is written for a file that the memory limit stopped.
test target-safe-memory-target {a file that fills the memory writes nothing under build/} -setup {
    file delete -force [file join $root build memory_doubling]
} -body {
    set here [pwd]
    cd $root
    try {
        catch {exec sh -c {ulimit -c 0; ulimit -v 600000; exec "$0" target "$1"} \
            bin/notaffa tests/cases/target/memory_doubling.tcl} output
    } finally {
        cd $here
    }
    list [string match {notaffa: tests/cases/target/memory_doubling.tcl: needs more than 100 MB *} $output] \
        [file exists [file join $root build memory_doubling]]
} -result {1 0}

# The child's limit of 100 MB: a string of 30 MB is taken, one of 120 MB is
# refused. string repeat asks for its memory in one piece and takes a refusal
# as a Tcl error, where append's doubling aborts tclsh (target-safe-memory).
test target-child-memory-taken {a file that holds a 30 MB string is evaluated} -body {
    from_root {target::evaluate t.tcl {string length [string repeat x 30000000]}}
} -result {ok 30000000}

test target-child-memory-refused {a file that asks for a 120 MB string is refused} -body {
    from_root {target::evaluate t.tcl {string length [string repeat x 120000000]}}
} -result {refused {t.tcl: line 1: string size overflow, out of memory allocating 120000001 bytes}}

test target-child-text {text beyond ASCII goes to the child and back unchanged} -body {
    from_root {target::evaluate t.tcl "# 27 \u00b0C\nlist \u00b5A \u00e9"}
} -result [list ok "\u00b5A \u00e9"]

test target-child-refusal {a refusal in the child comes back as a refusal} -body {
    from_root {target::evaluate t.tcl {exec true}}
} -result {refused {t.tcl: line 1: exec is not allowed in a target file}}

# The answer of a child that stands in for lib/target.tcl
proc child_answer {name} {
    set saved $target::self
    set target::self [file join $::root tests cases target $name.tcl]
    try {
        return [from_root {target::evaluate t.tcl {list a b}}]
    } finally {
        set target::self $saved
    }
}

test target-child-garbled {a child that answers a line that is not hex is refused} -body {
    child_answer child_garbled
} -result {refused {t.tcl: the child that evaluates it gave no answer (it printed 'not an answer')}}

test target-child-exit {a child that exits with status 5 is refused} -body {
    child_answer child_exit
} -result {refused {t.tcl: the child that evaluates it gave no answer (exit status 5)}}

test target-child-no-limit {a memory limit that the shell cannot set is refused, with the shell's line} -body {
    set saved $target::memory_limit
    set target::memory_limit garbled
    try {
        from_root {target::evaluate t.tcl {list a b}}
    } finally {
        set target::memory_limit $saved
    }
} -result {refused {t.tcl: the child that evaluates it gave no answer (exit status 3: 'cannot set a memory limit of garbled kB')}}

test target-child-list {a child whose answer is not a pair of status and value is refused} -body {
    child_answer child_list
} -result {refused {t.tcl: the child that evaluates it gave no answer (it printed '6f6b206f6e652074776f')}}

# CORNERS

set paper_corners {}
foreach mos {tt ss ff sf fs} {
    foreach end {vmin_tmin_ilow vmin_tmin_ihigh vmin_tmax_ilow vmin_tmax_ihigh
            vmax_tmin_ilow vmax_tmin_ihigh vmax_tmax_ilow vmax_tmax_ihigh} {
        lappend paper_corners ${mos}_$end
    }
}

test target-corners-count {paper has 40 corners} -body {
    llength [target::corners $paper]
} -result 40

test target-corners-names {paper's corners are named mos, supply, temperature and bias} -body {
    lmap corner [target::corners $paper] {dict get $corner name}
} -result $paper_corners

test target-corners-first {the first corner of paper} -body {
    set corner [lindex [target::corners $paper] 0]
    list [dict keys $corner] [dict get $corner name] [dict get $corner mos] \
        [dict get $corner vdd] [dict get $corner temp] [close_to [dict get $corner ibias] 4.25e-6]
} -result {{name mos vdd temp ibias} tt_vmin_tmin_ilow tt 1.08 -40 1}

test target-corners-values {paper's corners take the supply and temperature ends} -body {
    set seen {}
    foreach corner [target::corners $paper] {
        foreach key {mos vdd temp} {
            dict lappend seen $key [dict get $corner $key]
        }
    }
    dict map {key values} $seen {lsort -unique $values}
} -result {mos {ff fs sf ss tt} vdd {1.08 1.32} temp {-40 125}}

test target-corners-ibias {paper's corners bias at 0.85 and 1.15 times 5 uA} -body {
    set low 0
    set high 0
    foreach corner [target::corners $paper] {
        set ibias [dict get $corner ibias]
        if {[string match *_ilow [dict get $corner name]] && [close_to $ibias 4.25e-6]} {
            incr low
        }
        if {[string match *_ihigh [dict get $corner name]] && [close_to $ibias 5.75e-6]} {
            incr high
        }
    }
    list $low $high
} -result {20 20}

foreach {name temperatures} {
    ascending  {-40 27 125}
    descending {125 27 -40}
    middle     {27 125 -40}
    hot_first  {125 -40 27}
} {
    test target-corners-temperature-$name "tmin and tmax are the ends of {$temperatures}" -body {
        set target [dict replace $paper temperature $temperatures corners tt]
        lmap corner [target::corners $target] {list [dict get $corner name] [dict get $corner temp]}
    } -result [list {*}{{tt_vmin_tmin_ilow -40} {tt_vmin_tmin_ihigh -40} {tt_vmin_tmax_ilow 125}
        {tt_vmin_tmax_ihigh 125} {tt_vmax_tmin_ilow -40} {tt_vmax_tmin_ihigh -40}
        {tt_vmax_tmax_ilow 125} {tt_vmax_tmax_ihigh 125}}]
}

test target-corners-one-temperature {one temperature is both tmin and tmax} -body {
    set target [dict replace $paper temperature 27 corners ff]
    lsort -unique [lmap corner [target::corners $target] {dict get $corner temp}]
} -result 27

# LOCKED CORNERS

set locked_corners [list {*}{{name tt mos tt vdd 1.2 temp 27 ibias 5.0e-6 res typ cap typ}
    {name slow_cold mos ss vdd 1.08 temp -40 ibias 4.25e-6 res wcs cap wcs}
    {name slow_hot mos ss vdd 1.08 temp 125 ibias 4.25e-6 res wcs cap wcs}
    {name slow_hot_lowcap mos ss vdd 1.08 temp 125 ibias 4.25e-6 res bcs cap bcs}
    {name fast_hot mos ff vdd 1.32 temp 125 ibias 5.75e-6 res bcs cap bcs}
    {name fast_cold mos ff vdd 1.32 temp -40 ibias 5.75e-6 res bcs cap bcs}}]

test target-locked-signoff {the sign-off limits hold six corners} -body {
    from_root {target::locked signoff/affc.limits.toml}
} -result [list ok $locked_corners]

test target-locked-passive {each corner names its resistor and capacitor corners, lowcap with bcs after slow_hot with wcs} -body {
    lassign [from_root {target::locked signoff/affc.limits.toml}] outcome corners
    list $outcome [lmap corner $corners {list [dict get $corner name] [dict get $corner res] [dict get $corner cap]}]
} -result {ok {{tt typ typ} {slow_cold wcs wcs} {slow_hot wcs wcs} {slow_hot_lowcap bcs bcs} {fast_hot bcs bcs} {fast_cold bcs bcs}}}

test target-locked-reversed {corner blocks in reverse order read in reverse order} -body {
    locked_case locked_reversed
} -result [list ok [lreverse $locked_corners]]

test target-locked-comment {a comment after a value is taken} -body {
    locked_case locked_comment
} -result [list ok $locked_corners]

foreach {name message} {
    locked_garbled     {:8: unparsed line in a corner block (vdd is not a number): 'vdd = 1.2V'}
    locked_missing     {:25: corner block has no temp}
    locked_no_iref     {:45: corner 'fast_hot' has no params iref}
    locked_nokit       {:15: corner 'slow_cold': process 'nokit' is not one of tt ss ff sf fs}
    locked_twice       {:40: temp given twice in one corner block}
    locked_unknown_key {:63: unparsed line in a corner block (unknown key corner_temp): 'corner_temp = -40'}
    locked_none        {: no [[corner]] blocks}
    locked_no_cap      {:35: corner block has no cap}
    locked_res_nokit   {:45: corner 'fast_hot': res 'nokit' is not one of typ bcs wcs}
    locked_cap_nokit   {:15: corner 'slow_cold': cap 'nokit' is not one of typ bcs wcs}
} {
    test target-locked-refuse-$name "$name.toml is refused" -body {
        locked_case $name
    } -result [list refused "tests/cases/target/$name.toml$message"]
}

test target-locked-missing-file {a missing limits file is refused} -body {
    locked_case locked_nokit_absent
} -result {refused {tests/cases/target/locked_nokit_absent.toml: no such file}}

# RANGES

set low_corner {name low mos ss vdd 1.0 temp -20 ibias 4e-6}
set mid_corner {name mid mos tt vdd 1.2 temp 30 ibias 5e-6}
set high_corner {name high mos ff vdd 1.4 temp 100 ibias 6e-6}
set crossed_corner {name crossed mos ff vdd 1.5 temp -30 ibias 3e-6}

foreach {name order} {
    mid_low_high  {mid_corner low_corner high_corner}
    mid_high_low  {mid_corner high_corner low_corner}
    high_mid_low  {high_corner mid_corner low_corner}
    low_high_mid  {low_corner high_corner mid_corner}
} {
    test target-ranges-$name "ranges take the least and greatest of $order" -body {
        target::ranges [lmap corner $order {set $corner}]
    } -result {vdd {1.0 1.4} temp {-20 100} ibias {4e-6 6e-6}}
}

foreach {name order} {
    crossed_first {crossed_corner mid_corner high_corner}
    crossed_last  {high_corner mid_corner crossed_corner}
} {
    test target-ranges-$name "ranges pick each end on its own in $order" -body {
        target::ranges [lmap corner $order {set $corner}]
    } -result {vdd {1.2 1.5} temp {-30 100} ibias {3e-6 6e-6}}
}

test target-ranges-locked {the locked corners span 1.08 to 1.32 V, -40 to 125 C, 4.25 to 5.75 uA} -body {
    target::ranges $locked_corners
} -result {vdd {1.08 1.32} temp {-40 125} ibias {4.25e-6 5.75e-6}}

test target-within-product {0.85 times 4 uA is inside 3.4 uA although the product is below it} -body {
    set ibias [expr {0.85 * 4e-6}]
    list [expr {$ibias < 3.4e-6}] [target::within $ibias 3.4e-6 4.6e-6]
} -result {1 1}

test target-outside-product {a corner at 0.85 times 4 uA is inside locked ranges that start at 3.4 uA} -body {
    set target [dict replace $paper ibias 4e-6]
    set ranges {vdd {1.08 1.32} temp {-40 125} ibias {3.4e-6 4.6e-6}}
    lmap corner [target::corners $target] {target::outside $corner $ranges}
} -result [lrepeat 40 {}]

test target-within-past {values just past either end are outside} -body {
    list [target::within [expr {4.25e-6 * (1 - 1e-6)}] 4.25e-6 5.75e-6] \
        [target::within [expr {5.75e-6 * (1 + 1e-6)}] 4.25e-6 5.75e-6] \
        [target::within -40.001 -40 125] [target::within 125.001 -40 125]
} -result {0 0 0 0}

# CONTAINMENT

test target-contains-paper {paper contains every locked corner} -body {
    lmap corner $locked_corners {target::uncovered $paper $corner}
} -result {{} {} {} {} {} {}}

test target-contains-narrow {a narrow target contains tt and fast_cold only} -body {
    lassign [read_case narrow] outcome narrow
    lmap corner $locked_corners {list [dict get $corner name] [target::uncovered $narrow $corner]}
} -result {{tt {}} {slow_cold {{mos ss not in the target} {vdd 1.08 outside 1.1 to 1.32} {ibias 4.25e-6 outside 4.675e-06 to 6.325e-06}}} {slow_hot {{mos ss not in the target} {vdd 1.08 outside 1.1 to 1.32} {temp 125 outside -40 to 100} {ibias 4.25e-6 outside 4.675e-06 to 6.325e-06}}} {slow_hot_lowcap {{mos ss not in the target} {vdd 1.08 outside 1.1 to 1.32} {temp 125 outside -40 to 100} {ibias 4.25e-6 outside 4.675e-06 to 6.325e-06}}} {fast_hot {{temp 125 outside -40 to 100}}} {fast_cold {}}}

foreach {name temperatures} {
    cold_first {-20 125 27}
    hot_first  {125 27 -20}
} {
    test target-contains-temperature-$name "the target's range of {$temperatures} ends at -20 and 125" -body {
        set target [dict replace $paper temperature $temperatures]
        lmap corner $locked_corners {llength [target::uncovered $target $corner]}
    } -result {0 1 0 0 0 1}
}

# CHECK

proc check_lines {name} {
    lassign [from_root [list target::cli_check tests/cases/target/$name.tcl]] outcome text
    if {$outcome ne "ok"} {
        return [list "$outcome: $text"]
    }
    split $text \n
}

proc verdicts {lines} {
    set counts {}
    foreach line $lines {
        if {[regexp {^(tt|ss|ff|sf|fs)_v} $line]
                && [regexp {(inside ranges|not signed off .*)$} $line -> verdict]} {
            dict incr counts $verdict
        }
    }
    return $counts
}

test target-check-paper-dict {check prints paper's dict one key to a line} -body {
    lrange [split [lindex [from_root {target::cli_check targets/paper.tcl}] 1] \n] 0 9
} -result {{name         paper} {supply       nominal 1.2 min 1.08 max 1.32} {load         c 100e-12 r 25e3} {strategy     lowpower} {pm_target    62} {gbw_min      1.2} {corners      tt ss ff sf fs} {temperature  -40 27 125} {ibias        5e-6} {}}

test target-check-paper-table {every corner of paper lies inside the sign-off ranges} -body {
    set lines [split [lindex [from_root {target::cli_check targets/paper.tcl}] 1] \n]
    list [lrange $lines 10 12] [lsearch -inline $lines ss_vmin_tmax_ilow*] [verdicts $lines]
} -result {{{target corners (40)} {name                 mos  vdd (V)  temp (C)  ibias (uA)  sign-off} {tt_vmin_tmin_ilow    tt   1.08     -40       4.25        inside ranges}} {ss_vmin_tmax_ilow    ss   1.08     125       4.25        inside ranges} {{inside ranges} 40}}

test target-check-paper-locked {paper contains all six locked corners} -body {
    lrange [split [lindex [from_root {target::cli_check targets/paper.tcl}] 1] \n] end-1 end
} -result {{sign-off ranges (signoff/affc.limits.toml): vdd 1.08 to 1.32 V, temp -40 to 125 C, ibias 4.25 to 5.75 uA} {locked corners the target contains (6 of 6): tt slow_cold slow_hot slow_hot_lowcap fast_hot fast_cold}}

foreach {name row verdict} {
    wide_supply      {tt_vmax_tmin_ilow    tt   1.4      -40       4.25        not signed off (vdd)} vdd
    wide_temperature {ss_vmin_tmax_ihigh   ss   1.08     150       5.75        not signed off (temp)} temp
    ibias_high       {ff_vmin_tmin_ihigh   ff   1.08     -40       6.9         not signed off (ibias)} ibias
    ibias_low        {ff_vmin_tmin_ilow    ff   1.08     -40       3.4         not signed off (ibias)} ibias
} {
    test target-check-$name "half the corners of $name.tcl are not signed off" -body {
        set lines [check_lines $name]
        list [lsearch -inline $lines [lindex $row 0]*] [lsort -stride 2 [verdicts $lines]]
    } -result [list $row [list {inside ranges} 20 "not signed off ($verdict)" 20]]
}

test target-check-wide-contains {a wider target still contains all six locked corners} -body {
    lindex [check_lines wide_supply] end
} -result {locked corners the target contains (6 of 6): tt slow_cold slow_hot slow_hot_lowcap fast_hot fast_cold}

test target-check-narrow {check names the locked corners a narrow target misses} -body {
    lrange [check_lines narrow] end-4 end
} -result {{locked corners the target contains (2 of 6): tt fast_cold} {not contained: slow_cold (mos ss not in the target, vdd 1.08 outside 1.1 to 1.32, ibias 4.25e-6 outside 4.675e-06 to 6.325e-06)} {not contained: slow_hot (mos ss not in the target, vdd 1.08 outside 1.1 to 1.32, temp 125 outside -40 to 100, ibias 4.25e-6 outside 4.675e-06 to 6.325e-06)} {not contained: slow_hot_lowcap (mos ss not in the target, vdd 1.08 outside 1.1 to 1.32, temp 125 outside -40 to 100, ibias 4.25e-6 outside 4.675e-06 to 6.325e-06)} {not contained: fast_hot (temp 125 outside -40 to 100)}}

test target-check-refusal {check refuses a broken target} -body {
    check_lines load_c_negative
} -result {{refused: tests/cases/target/load_c_negative.tcl: load c: -1e-10 is not above 0}}

test target-check-usage {check takes exactly one target} -body {
    from_root {target::cli_check a b}
} -result {refused {usage: notaffa check TARGET}}

# TARGET

# A copy of bin, lib and signoff, so the stage writes into a build/ of its own
set tree [file join $runs tree]
file mkdir $tree
foreach item {bin lib signoff} {
    file copy [file join $root $item] $tree
}
file mkdir [file join $tree targets]

proc put_target {kind name} {
    file copy -force [file join $::root tests cases target cli $kind $name.tcl] \
        [file join $::tree targets $name.tcl]
}

proc tree_notaffa {args} {
    set status 0
    set here [pwd]
    cd $::tree
    try {
        if {[catch {exec bin/notaffa {*}$args > [file join $::runs stdout] \
                2> [file join $::runs stderr]} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return "exec failed: $problem"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set result [list $status]
    foreach name {stdout stderr} {
        set channel [open [file join $::runs $name]]
        lappend result [string trim [::read $channel]]
        close $channel
    }
    return $result
}

proc bytes {path} {
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    return $data
}

proc built {} {
    set folder [file join $::tree build]
    lsort [lmap path [glob -nocomplain -directory $folder * */*] {
        string range $path [string length $folder/] end
    }]
}

test target-stage-writes {the target stage writes build/NAME/target.dict} -setup {
    file delete -force [file join $tree build]
    put_target good keep
} -body {
    list [tree_notaffa target targets/keep.tcl] [built] \
        [bytes [file join $tree build keep target.dict]]
} -result [list {0 {wrote build/keep/target.dict} {}} {keep keep/target.dict} {name keep
supply {nominal 1.2 min 1.08 max 1.32}
load {c 100e-12 r 25e3}
strategy lowpower
pm_target 62
gbw_min 1.2
corners {tt ss ff sf fs}
temperature {-40 27 125}
ibias 5e-6
}]

test target-stage-reads-back {target.dict holds the dict that was read} -body {
    set channel [open [file join $tree build keep target.dict]]
    set written [::read $channel]
    close $channel
    set dict [lindex [from_root [list target::read [file join $tree targets keep.tcl]]] 1]
    expr {[list {*}$written] eq $dict ? "" : $written}
} -result {}

test target-stage-keeps {a broken target leaves the earlier target.dict as it was} -setup {
    file delete -force [file join $tree build]
    put_target good keep
    tree_notaffa target targets/keep.tcl
    set before [bytes [file join $tree build keep target.dict]]
    put_target broken keep
} -body {
    list [tree_notaffa target targets/keep.tcl] [built] \
        [expr {[bytes [file join $tree build keep target.dict]] eq $before}]
} -result {{1 {} {notaffa: targets/keep.tcl: load c: -1e-10 is not above 0}} {keep keep/target.dict} 1}

test target-stage-fresh {a broken target of a new name makes no folder} -setup {
    file delete -force [file join $tree build]
    put_target broken fresh
} -body {
    list [tree_notaffa target targets/fresh.tcl] [file exists [file join $tree build]]
} -result {{1 {} {notaffa: targets/fresh.tcl: load c: -1e-10 is not above 0}} 0}

test target-stage-fresh-beside {a broken target of a new name leaves the others alone} -setup {
    file delete -force [file join $tree build]
    put_target good keep
    put_target broken fresh
    tree_notaffa target targets/keep.tcl
} -body {
    list [tree_notaffa target targets/fresh.tcl] [built]
} -result {{1 {} {notaffa: targets/fresh.tcl: load c: -1e-10 is not above 0}} {keep keep/target.dict}}

test target-stage-blocked {a file in the place of the build folder is refused and kept} -setup {
    file delete -force [file join $tree build]
    file mkdir [file join $tree build]
    set channel [open [file join $tree build blocked] w]
    puts -nonewline $channel blocking
    close $channel
    put_target good blocked
} -body {
    lassign [tree_notaffa target targets/blocked.tcl] status output errors
    list $status $output [string match {notaffa: build/blocked/target.dict: cannot write: *} $errors] \
        [llength [split $errors \n]] [built] [bytes [file join $tree build blocked]]
} -result {1 {} 1 1 blocked blocking}

test target-stage-usage {the target stage takes exactly one target} -body {
    tree_notaffa target
} -result {1 {} {notaffa: usage: notaffa target TARGET}}

test target-stage-check {check through the copied bin/notaffa prints the dict and the corners} -body {
    lassign [tree_notaffa check targets/keep.tcl] status output errors
    set lines [split $output \n]
    list $status $errors [lindex $lines 0] [llength $lines] [lindex $lines end]
} -result {0 {} {name         keep} 55 {locked corners the target contains (6 of 6): tt slow_cold slow_hot slow_hot_lowcap fast_hot fast_cold}}

cleanupTests
