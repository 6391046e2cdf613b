package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases offset]
set runs [file join $root build tests offset]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::offset
source [file join $root tests cases loop_check decks.tcl]

set factor 1.5                  ;# second method against the first, either way
set samples 30
set widened 44                  ;# instances of the wider side, of 40

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record {line} {
    set channel [open [file join $::runs figures.txt] a]
    puts $channel $line
    close $channel
}

# Value, or refused and the message of a NOTAFFA error
proc outcome {script} {
    try {
        set value [uplevel 1 $script]
    } trap NOTAFFA {message} {
        return [list refused $message]
    } on error {message} {
        return [list error $message]
    }
    return [list ok $value]
}

proc once {key script} {
    if {![dict exists $::made $key]} {
        dict set ::made $key [uplevel 1 $script]
    }
    return [dict get $::made $key]
}
set made {}

# NETLIST
proc netlist {} {
    if {![info exists ::netlist_path]} {
        if {[catch {exec make --no-print-directory -C $::root netlist 2>@1} message]} {
            error "make netlist failed: $message"
        }
        set path [file join $::root build paper affc.spice]
        if {![file isfile $path]} {
            error "make netlist left no build/paper/affc.spice"
        }
        set ::netlist_path $path
    }
    return $::netlist_path
}

proc sizing {} {
    set path [file join $::root sizing paper.tcl]
    return [netlist::check sizing/paper.tcl [netlist::read_dict $path]]
}

proc corner {name} {
    lassign [corner_row $name] process vdd temp cap iref
    return [dict create name $name mos $process vdd $vdd temp $temp cap $cap ibias $iref]
}

proc bench {} {
    return [read_text [file join $::root benches offset.sp]]
}

# RUNS
# Own Monte Carlo at tt with the Pelgrom estimate from its operating point
proc monte_carlo {} {
    offset::measure [file join $::runs tt] [bench] [corner tt] [netlist] [sizing] \
        [offset::mismatch [offset::mismatch_file]] $::samples
}

# vos_mv and gm/ID of M1A at tt without mismatch, from a netlist written
# into the run folder
proc plain_run {name sizing} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder affc.spice] w]
    puts -nonewline $channel [netlist::write $sizing]
    close $channel

    lassign [offset::op_deck [bench] [corner tt] [file join $folder affc.spice] $sizing] text names
    set channel [open [file join $folder offset.sp] w]
    puts -nonewline $channel $text
    close $channel
    set output [results::simulate $folder offset.sp]
    set figures [results::figures $name/offset.sp $output [list vos_mv {*}$names]]
    set gm 0.0
    set id 0.0
    for {set i 1} {$i <= [dict get $sizing devices M1A count]} {incr i} {
        set gm [expr {$gm + [dict get $figures [headroom::figure_name M1A_$i gm]]}]
        set id [expr {$id + [dict get $figures [headroom::figure_name M1A_$i ids]]}]
    }
    return [dict create vos_mv [dict get $figures vos_mv] gmid [expr {$gm / $id}]]
}

proc widened {device} {
    set sizing [sizing]
    dict set sizing devices $device count $::widened
    return [netlist::check wide_[string tolower $device] $sizing]
}

# COMPARISON
proc within_factor {figure first second} {
    set ratio [expr {double($second) / $first}]
    if {$ratio >= 1.0 / $::factor && $ratio <= $::factor} {
        return ok
    }
    return "$figure: first $first, second $second, ratio [format %.4g $ratio] outside 1/$::factor to $::factor"
}

# A hand-made pair term
proc term {name type gm id {w 5} {l 2} {count 40}} {
    dict create name $name type $type gm $gm id $id w $w l $l count $count
}
set hand {nmos {avt 0.004 factuo 0} pmos {avt 0.002 factuo 0}}

# KIT MISMATCH FILE
test offset-mismatch-kit {the kit gives A_VT 3.9 mV um for nmos and 2.2 mV um for pmos} -body {
    offset::mismatch [offset::mismatch_file]
} -result {nmos {avt 0.0039 factuo 0.005} pmos {avt 0.0022 factuo 0.0033}}

test offset-mismatch-case {A_VT and factuo of both types, a .PARAM in capitals taken as well} -body {
    offset::mismatch [file join $cases mismatch.lib]
} -result {nmos {avt 0.0039 factuo 0.005} pmos {avt 0.0022 factuo 0.0033}}

test offset-mismatch-missing {a parameter that is missing fails, naming file and parameter} -body {
    outcome {offset::mismatch [file join $cases mismatch_missing.lib]}
} -result [list refused "[file join $cases mismatch_missing.lib]: no .param sg13g2_lv_pmos_factuo_mm"]

test offset-mismatch-garbled {a garbled value fails, naming file, line and parameter} -body {
    outcome {offset::mismatch [file join $cases mismatch_garbled.lib]}
} -result [list refused "[file join $cases mismatch_garbled.lib]:2: sg13g2_lv_nmos_delvto_mm: '0.0O39' is not a number"]

test offset-mismatch-form {a .param line without its equals sign fails} -body {
    outcome {offset::mismatch [file join $cases mismatch_form.lib]}
} -result [list refused "[file join $cases mismatch_form.lib]:2: sg13g2_lv_nmos_delvto_mm: .param line not of the form 'name = value'"]

test offset-mismatch-twice {a parameter given twice fails} -body {
    outcome {offset::mismatch [file join $cases mismatch_twice.lib]}
} -result [list refused "[file join $cases mismatch_twice.lib]: .param sg13g2_lv_pmos_delvto_mm given 2 times"]

test offset-mismatch-negative {a factor below 0 fails} -body {
    outcome {offset::mismatch [file join $cases mismatch_negative.lib]}
} -result [list refused "[file join $cases mismatch_negative.lib]:3: sg13g2_lv_nmos_factuo_mm: -0.005 is not above 0"]

test offset-mismatch-no-file {a missing file fails} -body {
    outcome {offset::mismatch [file join $cases none.lib]}
} -result [list refused "[file join $cases none.lib]: no such mismatch file"]

# STATISTICS
test offset-statistics-hand {1 2 3 4 have mean 2.5 and sample sigma sqrt(5/3)} -body {
    dict map {key value} [offset::statistics {1 2 3 4}] {format %.6g $value}
} -result {mean 2.5 sigma 1.29099 three_sigma 3.87298}

test offset-statistics-two {two samples, the least that the statistics take} -body {
    dict map {key value} [offset::statistics {-1e-3 1e-3}] {format %.6g $value}
} -result {mean 0 sigma 0.00141421 three_sigma 0.00424264}

test offset-statistics-one {a single sample fails} -body {
    outcome {offset::statistics {0.5}}
} -result {refused {statistics need at least two samples, got 1}}

test offset-statistics-none {no samples fail} -body {
    outcome {offset::statistics {}}
} -result {refused {statistics need at least two samples, got 0}}

test offset-statistics-garbled {a garbled sample fails, naming it} -body {
    outcome {offset::statistics {1.0 2.O 3.0}}
} -result {refused {sample 2: '2.O' is not a finite number}}

test offset-statistics-infinite {an infinite sample fails} -body {
    outcome {offset::statistics {1.0 Inf}}
} -result {refused {sample 2: 'Inf' is not a finite number}}

test offset-range-orders {least and greatest of unequal values in both orders} -body {
    list [offset::range {98.5 101.25}] [offset::range {101.25 98.5}] [offset::range {100}]
} -result {{98.5 101.25} {98.5 101.25} {100 100}}

test offset-range-garbled {a garbled value fails} -body {
    outcome {offset::range {98.5 1O1}}
} -result {refused {value 2: '1O1' is not a finite number}}

test offset-range-none {no values fail} -body {
    outcome {offset::range {}}
} -result {refused {no values to take the least and greatest of}}

test offset-spread {samples that all agree fail, two that differ pass} -body {
    list [outcome {offset::spread run {0.25 0.25 0.25}}] [outcome {offset::spread run {0.25 0.2500001}}]
} -result {{refused {run: every sample gave 0.25, so no mismatch was applied}} {ok 2}}

# PELGROM SUM
test offset-pelgrom-pair {the pair alone: sigma^2 = 2 A_VT^2 / (W L count)} -body {
    set estimate [offset::pelgrom 1e-4 [list [term M1A/M1B nmos 1e-4 3e-6]] $hand]
    list [format %.6g [dict get $estimate sigma_mv]] [format %.6g [dict get $estimate parts M1A/M1B vt_mv2]]
} -result {0.282843 0.08}

test offset-pelgrom-load {a load pair with twice gm/gm1 weighs four times the pair} -body {
    set estimate [offset::pelgrom 1e-4 [list [term M1A/M1B nmos 1e-4 3e-6] [term MNB1/MNB2 nmos 2e-4 7e-6]] $hand]
    set parts [dict get $estimate parts]
    list [format %.6g [expr {[dict get $parts MNB1/MNB2 vt_mv2] / [dict get $parts M1A/M1B vt_mv2]}]] \
        [format %.6g [dict get $estimate sigma_mv]]
} -result {4 0.632456}

test offset-pelgrom-orders {unequal parts (0.08 and 0.18 mV2) in both orders give the same total and the same dominant pair} -body {
    set pair [term M1A/M1B nmos 1e-4 3e-6]
    set load [term MPS1/MPS2 pmos 1.5e-4 1e-5 5 2 10]
    set one [offset::pelgrom 1e-4 [list $pair $load] $hand]
    set other [offset::pelgrom 1e-4 [list $load $pair] $hand]
    list [format %.9g [dict get $one sigma_mv]] [format %.9g [dict get $other sigma_mv]] \
        [offset::dominant [dict get $one parts]] [offset::dominant [dict get $other parts]]
} -result {0.509901951 0.509901951 MPS1/MPS2 MPS1/MPS2}

test offset-pelgrom-mobility {the mobility term is (I/gm1)^2 2 factuo^2 / (W L count)} -body {
    set estimate [offset::pelgrom 1e-4 [list [term M1A/M1B nmos 1e-4 3e-6]] {nmos {avt 0 factuo 0.005}}]
    format %.6g [dict get $estimate parts M1A/M1B mobility_mv2]
} -result 0.0001125

test offset-pelgrom-garbled {a garbled gm fails, naming the pair} -body {
    outcome {offset::pelgrom 1e-4 [list [term M1A/M1B nmos 1e-4x 3e-6]] $hand}
} -result {refused {pair M1A/M1B gm: '1e-4x' is not a number}}

test offset-pelgrom-no-gm1 {a gm1 of 0 fails} -body {
    outcome {offset::pelgrom 0 [list [term M1A/M1B nmos 1e-4 3e-6]] $hand}
} -result {refused {gm1: 0 is not above 0}}

test offset-pelgrom-type {a type without mismatch parameters fails} -body {
    outcome {offset::pelgrom 1e-4 [list [term M1A/M1B nokit 1e-4 3e-6]] $hand}
} -result {refused {pair M1A/M1B: no mismatch parameters for type 'nokit'}}

test offset-pelgrom-twice {a pair given twice fails} -body {
    set pair [term M1A/M1B nmos 1e-4 3e-6]
    outcome {offset::pelgrom 1e-4 [list $pair $pair] $hand}
} -result {refused {pair M1A/M1B: given twice}}

test offset-pelgrom-none {no pairs fail} -body {
    outcome {offset::pelgrom 1e-4 {} $hand}
} -result {refused {no matched pairs for the Pelgrom estimate}}

test offset-dominant-orders {the greatest of unequal parts in both orders, the first of a tie} -body {
    list [offset::dominant {A {sigma_mv 0.2} B {sigma_mv 0.5}}] [offset::dominant {B {sigma_mv 0.5} A {sigma_mv 0.2}}] \
        [offset::dominant {A {sigma_mv 0.5} B {sigma_mv 0.5}}]
} -result {B B A}

# PAIRS FROM AN OPERATING POINT
# Three matched pairs of one or two instances a side
set small {devices {
    M1A  {group pair stage input type nmos w 5 l 2 count 2}
    M1B  {group pair stage input type nmos w 5 l 2 count 2}
    MPS1 {group fold stage input type pmos w 5 l 2 count 1}
    MPS2 {group fold stage input type pmos w 5 l 2 count 1}
    MNB1 {group mirror stage input type nmos w 5 l 4 count 1}
    MNB2 {group mirror stage input type nmos w 5 l 4 count 1}
}}
set small_figures {
    m1a_1_gm 5e-5 m1a_1_ids 1.5e-6 m1a_2_gm 5e-5 m1a_2_ids 1.5e-6
    m1b_1_gm 4e-5 m1b_1_ids 1.4e-6 m1b_2_gm 5e-5 m1b_2_ids 1.4e-6
    mps1_1_gm 1.4e-4 mps1_1_ids 1e-5 mps2_1_gm 1.6e-4 mps2_1_ids 1e-5
    mnb1_1_gm 1.1e-4 mnb1_1_ids 7.5e-6 mnb2_1_gm 1.1e-4 mnb2_1_ids 7.5e-6
}

test offset-terms-sum {gm and id summed over a side's instances and averaged over the two sides} -body {
    lmap term [offset::terms $small $small_figures] {
        list [dict get $term name] [format %.4g [dict get $term gm]] [format %.4g [dict get $term id]] \
            [dict get $term count]
    }
} -result {{M1A/M1B 9.5e-05 2.9e-06 2} {MPS1/MPS2 0.00015 1e-05 1} {MNB1/MNB2 0.00011 7.5e-06 1}}

test offset-terms-missing-figure {a figure that ngspice did not print fails} -body {
    outcome {offset::terms $small [dict remove $small_figures mps2_1_ids]}
} -result {refused {no operating-point figure mps2_1_ids}}

test offset-terms-unlike {the two sides of a pair drawn unlike fail} -body {
    set sizing $small
    dict set sizing devices MNB2 l 2
    outcome {offset::terms $sizing $small_figures}
} -result {refused {MNB1 and MNB2 differ in l (4 and 2), so they are no matched pair}}

test offset-terms-no-device {a sizing dict without a pair's device fails} -body {
    outcome {offset::terms [dict create devices [dict remove [dict get $small devices] MPS1]] $small_figures}
} -result {refused {the sizing dict has no device MPS1}}

test offset-terms-reversed {a pair with its current below 0 fails} -body {
    set figures $small_figures
    dict set figures mnb1_1_ids -7.5e-6
    dict set figures mnb2_1_ids -7.5e-6
    outcome {offset::terms $small $figures}
} -result {refused {MNB1/MNB2: gm 0.00011 S and id -7.5e-6 A, not both above 0 at the operating point}}

test offset-prints {gm and ids of each instance under the names the stage subckt gives it} -body {
    lassign [offset::prints $small] text names
    list [lindex [split $text \n] 0] [llength $names] [lindex $names end]
} -result {{let m1a_1_gm = @n.xdut.xinput.xm1a_1.nsg13_lv_nmos[gm]} 16 mnb2_1_ids}

# DECKS
test offset-sample-deck {a sample deck names the corner's mismatch section and the seed after its title} -body {
    lrange [split [offset::sample_deck [bench] [corner tt] 7 /n/affc.spice] \n] 0 3
} -result [list [lindex [split [bench] \n] 0] {.option seed=7} {.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerCAP.lib cap_typ}]

test offset-sample-deck-seed {a seed of 0 fails} -body {
    outcome {offset::sample_deck [bench] [corner tt] 0 /n/affc.spice}
} -result {refused {seed: '0' is not a whole number from 1 to 9999}}

test offset-op-deck-anchor {a bench without its print line fails} -body {
    outcome {offset::op_deck "* t\n.control\nop\nquit\n.endc\n" [corner tt] /n/affc.spice $small}
} -result {refused {benches/offset.sp holds no line 'print vos_mv iq_ua'}}

# The corner's lines go after the title, so the print line is line 0 and the
# operating-point lines follow the five corner lines.
test offset-op-deck-anchor-first {a bench whose print line is its very first text takes the op lines after it} -body {
    lassign [offset::op_deck "print vos_mv iq_ua\nquit\n" [corner tt] /n/affc.spice $small] text names
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 6] [llength $names]
} -result {{print vos_mv iq_ua} {let m1a_1_gm = @n.xdut.xinput.xm1a_1.nsg13_lv_nmos[gm]} 16}

# COMMAND ARGUMENTS
test offset-options-default {30 samples unless asked} -body {
    offset::options targets/paper.tcl
} -result {targets/paper.tcl 30}

test offset-options-limits {2 and 999 samples are taken, 1 and 1000 refused} -body {
    list [outcome {offset::options {t --samples 2}}] [outcome {offset::options {t --samples 999}}] \
        [outcome {offset::options {t --samples 1}}] [outcome {offset::options {t --samples 1000}}]
} -result {{ok {t 2}} {ok {t 999}} {refused {--samples: '1' is not a whole number from 2 to 999}} {refused {--samples: '1000' is not a whole number from 2 to 999}}}

test offset-options-garbled {a garbled count, an unknown option and a missing target fail} -body {
    list [outcome {offset::options {t --samples 3O}}] [outcome {offset::options {t --seeds 3}}] \
        [outcome {offset::options {}}]
} -result {{refused {--samples: '3O' is not a whole number from 2 to 999}} {refused {usage: notaffa offset TARGET ?--samples N?}} {refused {usage: notaffa offset TARGET ?--samples N?}}}

test offset-cli-no-target {the command fails on a target file that does not exist} -body {
    outcome {offset::cli_offset [file join $cases none.tcl] --samples 2}
} -result [list refused "[file join $cases none.tcl]: no such file"]

# OWN MONTE CARLO AGAINST PELGROM AT TT
test offset-mc-pelgrom {sigma of our own 30 samples at tt within a factor 1.5 of the Pelgrom estimate} -body {
    set result [once mc {monte_carlo}]
    set statistics [dict get $result statistics]
    set estimate [dict get $result pelgrom]
    record "offset tt samples $samples monte_carlo_sigma_mv [format %.4g [dict get $statistics sigma]]\
        mean_mv [format %.4g [dict get $statistics mean]] pelgrom_mv [format %.4g [dict get $estimate sigma_mv]]\
        parts [dict map {pair part} [dict get $estimate parts] {format %.4g [dict get $part sigma_mv]}]\
        iq_ua [dict get $result iq]"
    within_factor sigma_mv [dict get $estimate sigma_mv] [dict get $statistics sigma]
} -result ok

test offset-mc-seed {a sample run again with its seed gives the same vos_mv} -body {
    set result [once mc {monte_carlo}]
    set folder [file join $runs seed_1_again]
    set output [offset::simulate $folder [offset::sample_deck [bench] [corner tt] 1 [netlist]]]
    set again [dict get [results::figures seed_1_again/offset.sp $output {vos_mv}] vos_mv]
    expr {$again == [lindex [dict get $result samples] 0 1]}
} -result 1

test offset-mc-report {the report gives the parts, the total and the sample figures} -body {
    set text [offset::report paper tt [once mc {monte_carlo}]]
    lmap line [lrange [split $text \n] 1 end] {lindex $line 0}
} -result {pelgrom pelgrom pelgrom pelgrom_mv mean_mv sigma_mv three_sigma_mv iq_least_ua iq_greatest_ua}

# UNBALANCED PAIR AT TT, NO MISMATCH
test offset-sign-m1a {M1A wider than M1B raises vos_mv} -body {
    set balanced [once balanced {plain_run balanced [sizing]}]
    set wide [once wide_m1a {plain_run wide_m1a [widened M1A]}]
    record "offset tt balanced vos_mv [dict get $balanced vos_mv] M1A x$widened vos_mv [dict get $wide vos_mv]"
    expr {[dict get $wide vos_mv] > [dict get $balanced vos_mv]}
} -result 1

test offset-sign-m1b {M1B wider than M1A lowers vos_mv} -body {
    set balanced [once balanced {plain_run balanced [sizing]}]
    set wide [once wide_m1b {plain_run wide_m1b [widened M1B]}]
    record "offset tt balanced vos_mv [dict get $balanced vos_mv] M1B x$widened vos_mv [dict get $wide vos_mv]"
    expr {[dict get $wide vos_mv] < [dict get $balanced vos_mv]}
} -result 1

# n UT = 1/(gm/ID) of the balanced pair
proc hand_shift {device} {
    set balanced [once balanced {plain_run balanced [sizing]}]
    set count [dict get [sizing] devices $device count]
    set shift [expr {1e3 / [dict get $balanced gmid] * log(double($::widened) / $count)}]
    return [expr {$device eq "M1A" ? $shift : -$shift}]
}

test offset-shift-m1a {the shift of a wider M1A within a factor 1.5 of n UT ln(W_A/W_B)} -body {
    set balanced [once balanced {plain_run balanced [sizing]}]
    set wide [once wide_m1a {plain_run wide_m1a [widened M1A]}]
    set shift [expr {[dict get $wide vos_mv] - [dict get $balanced vos_mv]}]
    record "offset tt M1A x$widened shift_mv [format %.4g $shift] hand_mv [format %.4g [hand_shift M1A]]\
        gmid [format %.4g [dict get $balanced gmid]]"
    within_factor shift_mv [hand_shift M1A] $shift
} -result ok

test offset-shift-m1b {the shift of a wider M1B within a factor 1.5 of -n UT ln(W_B/W_A)} -body {
    set balanced [once balanced {plain_run balanced [sizing]}]
    set wide [once wide_m1b {plain_run wide_m1b [widened M1B]}]
    set shift [expr {[dict get $wide vos_mv] - [dict get $balanced vos_mv]}]
    record "offset tt M1B x$widened shift_mv [format %.4g $shift] hand_mv [format %.4g [hand_shift M1B]]"
    within_factor shift_mv [hand_shift M1B] $shift
} -result ok

test offset-widened-netlist {the widened netlist differs from the balanced one only in M1A's added instances} -body {
    set balanced [split [netlist::write [sizing]] \n]
    set wide [split [netlist::write [widened M1A]] \n]
    set added [lmap line $wide {expr {$line in $balanced ? [continue] : $line}}]
    list [llength $added] [lindex $added 0] [expr {[llength $wide] - [llength $balanced]}]
} -result {4 {XM1A_41 X1 INP TAIL VSS sg13_lv_nmos w=5u l=2u ng=1} 4}

# FACTOR
test offset-factor-limits {1.5 either way, just inside and just past} -body {
    list [within_factor s 1.0 1.49] [within_factor s 1.0 0.67] [within_factor s 1.0 1.51] \
        [within_factor s 1.0 0.66] [within_factor s -3.0 -4.4] [within_factor s -3.0 3.0]
} -result {ok ok {s: first 1.0, second 1.51, ratio 1.51 outside 1/1.5 to 1.5} {s: first 1.0, second 0.66, ratio 0.66 outside 1/1.5 to 1.5} ok {s: first -3.0, second 3.0, ratio -1 outside 1/1.5 to 1.5}}

test offset-factor-garbled {a garbled figure fails} -body {
    within_factor s 1.0 1.O
} -returnCodes error -result {expected floating-point number but got "1.O"}

cleanupTests
