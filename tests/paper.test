package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::theory
package require notaffa::results

set cases [file join $root tests cases paper]
set runs [file join $root build tests paper]
file delete -force $runs
file mkdir $runs

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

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

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

proc near {value target difference} {
    expr {abs($value - $target) <= $difference}
}

# Two circuits that keep the derivation's assumptions: gm3 at 400 times the
# Butterworth gma, gm R of 400 or more, c1 near 3 % of Ca and
# Cm (gmf - gm2) = gm2 CL
set circuit {gm1 10e-6 gm2 2e-6 gm3 16e-3 gmf 22e-6 r1 1e9 r2 1e9 rl 25e3
    c1 0.1e-12 cm 10e-12 cl 100e-12}
set other {gm1 20e-6 gm2 3e-6 gm3 32e-3 gmf 40.5e-6 r1 0.5e9 r2 2e9 rl 25e3
    c1 0.15e-12 cm 8e-12 cl 100e-12}

set printed $theory::paper::printed
set relations [theory::paper::relations $circuit]
set butterworth [dict get $relations butterworth]
set lowpower [dict get $relations lowpower]

# MODEL BY HAND
# circuit with gma = 40 uS and Ca = 3 pF:
#   adc = gm1 gm2 gm3 r1 r2 rl = 10u 2u 16m 1e9 1e9 25k = 8e9
#   gbw = 10u / 3p = 3.3333e6, p1 = gbw / adc = 4.1667e-4
#   z = 40u / 3p = 1.3333e7
#   w0 = sqrt(40u 2u / (0.1p 10p)) = sqrt(8e13) = 8.9443e6
#   q = 2u 3p / (0.1p 10p 8.9443e6) = 0.67082
#   cancel = 10p (22u - 2u) / (2u 100p) = 1, gma_gm3 = 40u / 16m = 0.0025

set hand {adc 8e9 gbw 3.3333333e6 p1 4.1666667e-4 z 1.3333333e7 w0 8.9442719e6
    q 0.67082039 cancel 1.0 gma_gm3 0.0025}

test paper-model-hand {every figure of the model agrees with the hand calculation} -body {
    set figures [theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 3e-12}]]
    lmap name [dict keys $hand] {within [dict get $figures $name] [dict get $hand $name] 1e-6}
} -result {1 1 1 1 1 1 1 1}

test paper-model-keys {the model gives exactly these figures} -body {
    dict keys [theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 3e-12}]]
} -result {adc p1 gbw z w0 q cancel gma_gm3}

test paper-model-gma {doubling gma doubles w0^2 and z and leaves gbw and 1/(q w0) alone} -body {
    set one [theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 3e-12}]]
    set two [theory::paper::reduced [dict merge $circuit {gma 80e-6 ca 3e-12}]]
    list [within [expr {[dict get $two w0] ** 2}] [expr {2 * [dict get $one w0] ** 2}] 1e-9] \
        [within [dict get $two z] [expr {2 * [dict get $one z]}] 1e-9] \
        [within [dict get $two gbw] [dict get $one gbw] 1e-9] \
        [within [expr {[dict get $two q] * [dict get $two w0]}] \
            [expr {[dict get $one q] * [dict get $one w0]}] 1e-9]
} -result {1 1 1 1}

test paper-model-ca {doubling Ca halves 1/(q w0), gbw and z and leaves w0 alone} -body {
    set one [theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 3e-12}]]
    set two [theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 6e-12}]]
    list [within [expr {1.0 / ([dict get $two q] * [dict get $two w0])}] \
            [expr {0.5 / ([dict get $one q] * [dict get $one w0])}] 1e-9] \
        [within [dict get $two gbw] [expr {[dict get $one gbw] / 2}] 1e-9] \
        [within [dict get $two z] [expr {[dict get $one z] / 2}] 1e-9] \
        [within [dict get $two w0] [dict get $one w0] 1e-9]
} -result {1 1 1 1}

# Butterworth point by hand: x = gbw / w0 = 1 / (2 sqrt 2), q = 1 / sqrt 2
#   margin = 90 - atan2(x / q, 1 - x^2) + atan(gbw / z) = 90 - atan(4/7) + atan(1/4) = 74.2913
test paper-response-hand {the margin at gbw of the Butterworth point is 90 - atan(4/7) + atan(1/4)} -body {
    set figures {adc 1e9 p1 1e-9 z 4.0 w0 2.8284271 q 0.70710678}
    lassign [theory::paper::response $figures 1.0] magnitude margin
    list [near $margin 74.2913 0.001] [within $magnitude [expr {hypot(1, 0.25) / hypot(7.0/8, 0.5)}] 1e-6]
} -result {1 1}

test paper-response-missing {a figure set without q fails} -body {
    outcome {theory::paper::response {adc 1e9 p1 1e-3 z 4.0 w0 2.83} 1.0}
} -result {refused {paper model: no figure q}}

# The pair peaks to about q / (w0/gbw) = 20 / 3 near w0 = 3, so the loop
# gain rises through 1 again after the first crossing near gbw, and the
# phase margin is not one figure.
test paper-crossover-peaking {with a peaking pair the three crossings are refused, each named} -body {
    set figures {adc 1e9 p1 1e-9 gbw 1.0 z 100.0 w0 3.0 q 20.0}
    outcome {theory::paper::crossover $figures}
} -match regexp -result {refused {the loop gain crosses 1 3 times, at [0-9.e+-]+ \(down, [0-9.-]+ deg\), [0-9.e+-]+ \(up, [0-9.-]+ deg\), [0-9.e+-]+ \(down, [0-9.-]+ deg\), so it has no single phase margin}}

test paper-crossover-single {without peaking the crossover lies near gbw} -body {
    set figures {adc 1e9 p1 1e-9 gbw 1.0 z 4.0 w0 2.8284271 q 0.70710678}
    lassign [theory::paper::crossover $figures] w margin
    list [near $w 1.0235 0.001] [near $margin 73.861 0.01]
} -result {1 1}

test paper-crossover-none {a loop gain below 1 at DC has no crossover} -body {
    outcome {theory::paper::crossover {adc 1e-3 p1 1e-3 gbw 1e-6 z 4.0 w0 2.83 q 0.707}}
} -result {refused {no crossover: the loop gain at DC is 0.001 (-60.000 dB), not above 1}}

# q below 1/2 splits the pair into two real poles: w0 = 2 and q = 0.4 give
# poles at 1 and 4, so the loop is 100 (1 + s/8) / ((1 + s/0.01)(1 + s)(1 + s/4))
test paper-crossover-real-pair {an overdamped pair is two real poles} -body {
    set figures {adc 100 p1 0.01 gbw 1.0 z 8.0 w0 2.0 q 0.4}
    lassign [theory::paper::response $figures 1.0] magnitude margin
    list [within $magnitude [expr {100 * hypot(1, 1 / 8.0) / (hypot(1, 100) * hypot(1, 1) * hypot(1, 0.25))}] 1e-9] \
        [near $margin [expr {180 + (atan(1 / 8.0) - atan(100) - atan(1) - atan(0.25)) * 180 / acos(-1)}] 1e-9]
} -result {1 1}

# STRATEGIES AGAINST THE PAPER

test paper-butterworth-gma {the Butterworth conditions give gma = 4 gm1} -body {
    within [dict get $butterworth gma_gm1] 4.0 0.005
} -result 1

test paper-butterworth-q {the Butterworth q is 0.707 within 0.005} -body {
    near [dict get $butterworth q] 0.707 0.005
} -result 1

test paper-butterworth-w0 {the Butterworth w0 is 2 sqrt(2) gbw} -body {
    within [dict get $butterworth w0_gbw] [expr {2 * sqrt(2)}] 0.005
} -result 1

test paper-butterworth-ca {the Butterworth Ca is sqrt(2 gm1 c1 Cm / gm2) within 0.5 %} -body {
    within [dict get $butterworth ca] [expr {sqrt(2 * 10e-6 * 0.1e-12 * 10e-12 / 2e-6)}] 0.005
} -result 1

test paper-butterworth-margin {the Butterworth margin at gbw is the paper's 74 deg, 74.29 by hand} -body {
    set margin [dict get $butterworth margin]
    list [near $margin [dict get $printed butterworth_margin] 0.5] [near $margin 74.2913 0.01]
} -result {1 1}

test paper-butterworth-zero {the zero gives the paper's 14 deg, atan(1/4) by hand} -body {
    set phase [dict get $butterworth zero_phase]
    list [near $phase [dict get $printed zero_phase] 0.5] [near $phase 14.0362 0.001]
} -result {1 1}

test paper-butterworth-span {a circuit whose Butterworth Ca lies below 1e-18 F fails} -body {
    outcome {theory::paper::butterworth [dict merge $circuit {c1 1e-30}]}
} -match glob -result {refused {paper model: q w0 / gbw over Ca cannot reach 2.0 *}}

test paper-lowpower-gma {the first criterion gives gma = 2 gm1} -body {
    within [dict get $lowpower gma_gm1] 2.0 0.005
} -result 1

test paper-lowpower-ca {lowpower Ca is the paper's 24 % below Butterworth within 0.5 %} -body {
    within [dict get $lowpower ca_ratio] [expr {1.0 - [dict get $printed ca_cut]}] 0.005
} -result 1

test paper-lowpower-q {lowpower q is the paper's 0.761 within 0.005} -body {
    near [dict get $lowpower q] [dict get $printed lowpower_q] 0.005
} -result 1

test paper-lowpower-margin {the second criterion holds 60 deg at gbw} -body {
    near [dict get $lowpower margin] [dict get $printed lowpower_margin] 0.01
} -result 1

test paper-lowpower-w0 {lowpower w0 is 2 q gbw, twice the Butterworth gbw} -body {
    list [within [dict get $lowpower w0_gbw] [expr {2 * [dict get $lowpower q]}] 0.005] \
        [within [dict get $lowpower w0] [expr {2 * [dict get $butterworth gbw]}] 0.005]
} -result {1 1}

test paper-lowpower-zero {the lowpower zero sits at 2 gbw} -body {
    within [dict get $lowpower z_gbw] 2.0 0.005
} -result 1

# 60 deg at w = gbw is 56.6 deg at the crossover (1.077 gbw)
test paper-lowpower-crossover {the lowpower crossover is 1.077 gbw with 56.6 deg} -body {
    list [near [dict get $lowpower crossover_gbw] 1.077 0.001] \
        [near [dict get $lowpower crossover_margin] 56.6 0.05]
} -result {1 1}

test paper-gains {gbw gain and gma cut follow from the Ca ratio and the first criterion} -body {
    list [within [dict get $relations gbw_gain] [expr {1.0 / [dict get $lowpower ca_ratio] - 1.0}] 1e-9] \
        [within [dict get $relations gma_cut] 0.5 0.005] \
        [within [dict get $relations ca_cut] [expr {1.0 - [dict get $lowpower ca_ratio]}] 1e-9]
} -result {1 1 1}

test paper-other-circuit {a second circuit gives the same ratios, so the strategies only scale gma and Ca} -body {
    set second [theory::paper::relations $other]
    set result {}
    foreach strategy {butterworth lowpower} {
        foreach name {gma_gm1 q w0_gbw z_gbw margin} {
            lappend result [within [dict get $second $strategy $name] \
                [dict get $relations $strategy $name] 1e-6]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test paper-lowpower-62 {a lowpower design for 62 deg at gbw needs more Ca than for 60 deg} -body {
    set design [theory::paper::lowpower $circuit 62.0]
    list [near [dict get $design margin] 62.0 0.01] \
        [expr {[dict get $design ca_ratio] > [dict get $lowpower ca_ratio]}]
} -result {1 1}

# The phase margin at gbw runs from 26.57 deg (Ca at half the Butterworth
# Ca, w0 = gbw) to 114.75 deg (four times) over the searched span. Somewhere
# between 100 and 105 deg (q near 1.4) the loop starts to cross 1 more than once.
test paper-lowpower-floor {a margin just below the span's 26.57 deg fails and one just above is solved} -body {
    list [lindex [outcome {theory::paper::lowpower $circuit 26.5}] 0] \
        [lindex [outcome {theory::paper::lowpower $circuit 26.7}] 0]
} -result {refused ok}

# Near the top of the span q is near 4 and the pair peaks, so a margin that
# Ca reaches there is still refused, because the loop crosses 1 three times.
test paper-lowpower-ceiling {a margin just above the span's 114.75 deg fails on the span, one just below on its three crossings} -body {
    list [string match "*cannot reach 114.8 *" [lindex [outcome {theory::paper::lowpower $circuit 114.8}] 1]] \
        [string match "the loop gain crosses 1 3 times, *" [lindex [outcome {theory::paper::lowpower $circuit 114.7}] 1]]
} -result {1 1}

test paper-lowpower-message {a margin out of reach is named with the span} -body {
    outcome {theory::paper::lowpower $circuit 120}
} -match glob -result {refused {paper model: the phase margin at gbw over Ca from 0.5 to 4.0 times the Butterworth Ca cannot reach 120.0 (it runs from 26.565* to 114.74*)}}

test paper-lowpower-garbled {a garbled margin fails} -body {
    outcome {theory::paper::lowpower $circuit 6O}
} -result {refused {paper model: phase margin: '6O' is not a number}}

# INPUTS

test paper-input-missing {a circuit without c1 fails naming it} -body {
    outcome {theory::paper::butterworth [dict remove $circuit c1]}
} -result {refused {paper model: no value for c1}}

test paper-input-unknown {an unknown value fails naming it} -body {
    outcome {theory::paper::butterworth [dict merge $circuit {c3 1e-15}]}
} -result {refused {paper model: unknown value 'c3' (takes gm1, gm2, gm3, gmf, r1, r2, rl, c1, cm, cl, and c2)}}

test paper-input-c2-negative {a negative c2 fails} -body {
    outcome {theory::paper::full [dict merge $circuit {gma 40e-6 ca 3e-12 c2 -1e-15}]}
} -result {refused {paper model: c2: -1e-15 is below 0}}

test paper-input-strategy-gma {a circuit that already holds gma is refused by a strategy} -body {
    lindex [outcome {theory::paper::lowpower [dict merge $circuit {gma 1e-5}]}] 0
} -result refused

test paper-input-garbled {a garbled number fails} -body {
    outcome {theory::paper::reduced [dict merge $circuit {gma 4O-6 ca 3e-12}]}
} -result {refused {paper model: gma: '4O-6' is not a number}}

test paper-input-infinite {an infinite value fails} -body {
    outcome {theory::paper::reduced [dict merge $circuit {gma Inf ca 3e-12}]}
} -result {refused {paper model: gma: 'Inf' is not a number}}

test paper-input-zero {a zero capacitance fails} -body {
    outcome {theory::paper::reduced [dict merge $circuit {gma 40e-6 ca 0}]}
} -result {refused {paper model: ca: 0 is not above 0}}

test paper-input-octal {a number with a leading zero fails, because expr would read it as octal} -body {
    outcome {theory::paper::reduced [dict merge $circuit {gma 040e-6 ca 3e-12}]}
} -result {refused {paper model: gma: '040e-6' is not a number}}

test paper-input-negative {a negative transconductance fails} -body {
    outcome {theory::paper::reduced [dict merge $circuit {gma -40e-6 ca 3e-12}]}
} -result {refused {paper model: gma: -40e-6 is not above 0}}

test paper-input-odd {values that are not a dict fail} -body {
    outcome {theory::paper::reduced {gm1 10e-6 gm2}}
} -result {refused {paper model: values are not a dict of name and value: 'gm1 10e-6 gm2'}}

# SECOND SIMULATION
# ngspice .pz of Fig. 1 from ideal elements (tests/cases/paper/fig1.cir),
# with the values of each case in place of the deck's .param line

proc pz_run {name values} {
    set folder [file join $::runs $name]
    file mkdir $folder
    set params ".param"
    if {![dict exists $values c2]} {
        dict set values c2 0
    }
    dict for {key value} $values {
        append params " $key=[format %.8g $value]"
    }
    set text [regsub -line {^\.param .*$} [read_text [file join $::cases fig1.cir]] $params]
    set channel [open [file join $folder fig1.cir] w]
    puts -nonewline $channel $text
    close $channel
    set names {crossover_hz pm_deg}
    foreach root {pole1 pole2 pole3 pole4 zero1 zero2} {
        lappend names ${root}_re ${root}_im
    }
    set output [results::simulate $folder fig1.cir]
    return [results::figures [file join $folder fig1.cir] $output $names]
}

# Dominant pole, the complex pair as w0 and q, the zero of the feedback
# stage, and the doublet (real pole and zero near gm3/CL) that the
# derivation cancels. The doublet zero is the zero nearest the second real
# pole on a log scale, and the other zero is the feedback stage's.
proc pz_figures {printed} {
    set real {}
    set pair {}
    foreach root {pole1 pole2 pole3 pole4} {
        set re [dict get $printed ${root}_re]
        set im [dict get $printed ${root}_im]
        if {abs($im) > 1e-6 * abs($re)} {
            lappend pair [list $re $im]
        } else {
            lappend real [expr {-$re}]
        }
    }
    if {[llength $pair] != 2 || [llength $real] != 2} {
        error "expected one complex pair and two real poles, got $printed"
    }
    set real [lsort -real $real]
    lassign [lindex $pair 0] re im
    set w0 [expr {hypot($re, $im)}]
    set zeros [lmap root {zero1 zero2} {expr {-[dict get $printed ${root}_re]}}]
    set doublet [lindex $real 1]
    set zeros [lsort -command [list apply {{pole a b} {
        expr {abs(log($a / $pole)) < abs(log($b / $pole)) ? -1 : 1}}} $doublet] $zeros]
    return [dict create p1 [lindex $real 0] w0 $w0 q [expr {$w0 / (2.0 * abs($re))}] \
        z [lindex $zeros 1] doublet_pole $doublet doublet_zero [lindex $zeros 0]]
}

# p1, z, w0, q and the doublet at gm3/CL each within 1 % of the model. The
# terms that the derivation neglects (gma/gm3 0.25 %, 1/(gm2 r1) 0.05 %,
# c1/Ca near 3 %) moved none of them by more than 0.6 % in these cases.
proc pz_agrees {values} {
    set name [dict get $values name]
    set values [dict remove $values name]
    set model [theory::paper::reduced $values]
    set measured [pz_figures [pz_run $name $values]]
    set outpole [expr {[dict get $values gm3] / [dict get $values cl]}]
    list [within [dict get $measured p1] [dict get $model p1] 0.01] \
        [within [dict get $measured z] [dict get $model z] 0.01] \
        [within [dict get $measured w0] [dict get $model w0] 0.01] \
        [within [dict get $measured q] [dict get $model q] 0.01] \
        [within [dict get $measured doublet_pole] $outpole 0.01] \
        [within [dict get $measured doublet_zero] $outpole 0.01]
}

proc design_values {name design {changes {}}} {
    dict merge $::circuit [dict create name $name gma [dict get $design gma] ca [dict get $design ca]] $changes
}

test paper-pz-butterworth {.pz of the Butterworth point agrees with the model} -body {
    pz_agrees [design_values butterworth $butterworth]
} -result {1 1 1 1 1 1}

test paper-pz-lowpower {.pz of the lowpower point agrees with the model} -body {
    pz_agrees [design_values lowpower $lowpower]
} -result {1 1 1 1 1 1}

test paper-pz-ca-doubled {.pz with Ca doubled agrees with the model} -body {
    pz_agrees [design_values ca_doubled $lowpower [dict create ca [expr {2 * [dict get $lowpower ca]}]]]
} -result {1 1 1 1 1 1}

test paper-pz-gma-doubled {.pz with gma doubled agrees with the model} -body {
    pz_agrees [design_values gma_doubled $lowpower [dict create gma [expr {2 * [dict get $lowpower gma]}]]]
} -result {1 1 1 1 1 1}

test paper-pz-other {.pz of the second circuit's lowpower point agrees with the model} -body {
    set design [theory::paper::lowpower $other]
    pz_agrees [dict merge $other [dict create name other gma [dict get $design gma] ca [dict get $design ca]]]
} -result {1 1 1 1 1 1}

# With Cm (gmf - gm2) = gm2 CL / 2 the zero of the two paths to OUT moves to
# 2 gm3/CL and no longer cancels the output pole. The pair barely moves
# (q by about 1.5 %), and z is still gma/Ca.
test paper-pz-cancel-off {with half the cancelling gmf - gm2 the doublet splits and the pair stays within 2 %} -body {
    set values [dict remove [design_values cancel_off $lowpower {gmf 12e-6}] name]
    set model [theory::paper::reduced $values]
    set measured [pz_figures [pz_run cancel_off $values]]
    set outpole [expr {[dict get $values gm3] / [dict get $values cl]}]
    list [dict get $model cancel] \
        [within [dict get $measured doublet_pole] $outpole 0.01] \
        [within [dict get $measured doublet_zero] [expr {2 * $outpole}] 0.01] \
        [within [dict get $measured w0] [dict get $model w0] 0.02] \
        [within [dict get $measured q] [dict get $model q] 0.02] \
        [within [dict get $measured z] [dict get $model z] 0.01]
} -result {0.5 1 1 1 1 1}

# FULL TRANSFER FUNCTION AGAINST NGSPICE
# The full transfer function neglects nothing, so .pz must give its roots,
# and the margin routine on its roots must give what .ac measures. Each .pz
# root is matched to the full function's root nearest to it.

proc root_distance {a b} {
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]) / hypot([lindex $b 0], [lindex $b 1])}
}

proc nearest_distances {measured predicted} {
    lmap root $measured {
        tcl::mathfunc::min {*}[lmap other $predicted {root_distance $root $other}]
    }
}

proc full_agrees {name values} {
    set printed [pz_run $name $values]
    set factored [theory::factored [theory::paper::full $values] "the paper's Fig. 1"]
    set poles [lmap root {pole1 pole2 pole3 pole4} {
        list [dict get $printed ${root}_re] [dict get $printed ${root}_im]}]
    set zeros [lmap root {zero1 zero2} {
        list [dict get $printed ${root}_re] [dict get $printed ${root}_im]}]

    set hz [expr {0.5 / acos(-1.0)}]
    set loop [theory::loop [dict get $factored gain] \
        [lmap root [dict get $factored poles] {theory::poly_scale $root $hz}] \
        [lmap root [dict get $factored zeros] {theory::poly_scale $root $hz}]]
    set margins [theory::margins $loop]

    set worst_pole [tcl::mathfunc::max {*}[nearest_distances $poles [dict get $factored poles]]]
    set worst_zero [tcl::mathfunc::max {*}[nearest_distances $zeros [dict get $factored zeros]]]
    list [llength [dict get $factored poles]] [llength [dict get $factored zeros]] \
        [expr {$worst_pole <= 0.01}] [expr {$worst_zero <= 0.01}] \
        [within [dict get $printed crossover_hz] [dict get $margins crossover] 0.01] \
        [near [dict get $printed pm_deg] [dict get $margins pm] 0.5]
}

test paper-full-butterworth {.pz and .ac of the Butterworth point agree with the full transfer function} -body {
    full_agrees full_butterworth [dict remove [design_values butterworth $butterworth] name]
} -result {4 2 1 1 1 1}

test paper-full-lowpower {.pz and .ac of the lowpower point agree with the full transfer function} -body {
    full_agrees full_lowpower [dict remove [design_values lowpower $lowpower] name]
} -result {4 2 1 1 1 1}

# C2 at 5 % of Cm and half the cancelling gmf break assumptions 1 and 2,
# which the full function keeps.
test paper-full-broken {.pz and .ac agree with the full function where the reduced form's assumptions fail} -body {
    full_agrees full_broken [dict remove [design_values broken $lowpower {c2 0.5e-12 gmf 12e-6 c1 0.6e-12}] name]
} -result {4 2 1 1 1 1}

# The numerator factors without assumption:
#   N(s) = gm1 (gma + s Ca) (gm2 gm3 + gmf / R2 - s ((gm2 - gmf) Cm - gmf C2) ... )
# so the zero gma/Ca is exact and the other lies at
#   (gm2 gm3 + gmf / R2) / ((gmf - gm2) Cm + gmf C2)
test paper-full-zeros {the full function's zeros are gma/Ca and the closed form of the doublet zero} -body {
    set values [dict merge $circuit {gma 40e-6 ca 3e-12 c2 0.5e-12}]
    set zeros [dict get [theory::factored [theory::paper::full $values] fig1] zeros]
    set doublet [expr {(2e-6 * 16e-3 + 22e-6 / 1e9) / ((22e-6 - 2e-6) * 10e-12 + 22e-6 * 0.5e-12)}]
    list [within [expr {-[lindex $zeros 0 0]}] [expr {40e-6 / 3e-12}] 1e-9] \
        [within [expr {-[lindex $zeros 1 0]}] $doublet 1e-9]
} -result {1 1}

# At DC only the conductances and transconductances remain:
#   D(0) = gma / (R1 R2 RL), N(0) = gm1 gma (gm2 gm3 + gmf / R2)
test paper-full-dc {the full function's DC gain is gm1 R1 RL (gm2 gm3 R2 + gmf)} -body {
    set values [dict merge $circuit {gma 40e-6 ca 3e-12}]
    set gain [dict get [theory::factored [theory::paper::full $values] fig1] gain]
    within $gain [expr {10e-6 * 1e9 * 25e3 * (2e-6 * 16e-3 * 1e9 + 22e-6)}] 1e-12
} -result 1

test paper-full-reduced {where the assumptions hold the full function's roots lie within 1 % of the reduced form} -body {
    set values [dict remove [design_values lowpower $lowpower] name]
    set reduced [theory::paper::reduced $values]
    set poles [dict get [theory::factored [theory::paper::full $values] fig1] poles]
    lassign [lindex $poles 1] re im
    list [within [expr {-[lindex $poles 0 0]}] [dict get $reduced p1] 0.01] \
        [within [expr {hypot($re, $im)}] [dict get $reduced w0] 0.01] \
        [within [expr {hypot($re, $im) / (-2.0 * $re)}] [dict get $reduced q] 0.01]
} -result {1 1 1}

cleanupTests
