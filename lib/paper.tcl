package provide notaffa::paper 1.0
package require notaffa::netlist

namespace eval paper {
    namespace export model response crossover solve design butterworth lowpower relations

    # Fig. 1 of the AFFC low-power stability paper as node equations: the
    # three stages, Cm across the output stage, gmf from V1 to OUT and the
    # feedback stage gma as a current buffer that carries Ca's current into V1
    variable circuit_keys {gm1 gm2 gm3 gmf r1 r2 rl c1 cm cl}
    variable keys [concat $circuit_keys {gma ca}]

    variable pi [expr {acos(-1.0)}]

    # What the text of the paper prints for its two strategies (Sections II
    # and III). The relations are recomputed and held to these by tests.
    variable printed {
        butterworth_margin 74
        zero_phase         14
        lowpower_margin    60
        lowpower_q         0.761
        ca_cut             0.24
    }

    # Lowpower Ca is searched between these multiples of the Butterworth Ca.
    variable ca_span {0.5 4.0}
    variable steps 200
}

proc paper::fail {message} {
    throw NOTAFFA $message
}

# INPUTS

# VALUES as a dict that holds exactly KEYS, each a number above 0
proc paper::checked {values keys} {
    if {[catch {dict size $values}]} {
        fail "paper model: values are not a dict of name and value: '$values'"
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            fail "paper model: unknown value '$key' (takes [join $keys {, }])"
        }
    }
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "paper model: no value for $key"
        }
        dict set result $key [netlist::positive "paper model: $key" [dict get $values $key]]
    }
    return $result
}

# MODEL

# Dominant pole, gain, zero and the non-dominant pair in rad/s, from
#   A(s) = adc (1 + s/z) / ((1 + s/p1) (1 + s/(q w0) + s^2/w0^2))
# which the derivation gives for gm R >> 1, c1 and C2 small, gm3 >> gma
# and Cm (gmf - gm2) = gm2 CL. cancel is Cm (gmf - gm2) / (gm2 CL), which
# the form needs near 1, and gma_gm3 is the other ratio that it neglects.
proc paper::model {values} {
    variable keys
    set values [checked $values $keys]
    dict with values {}

    set adc [expr {$gm1 * $gm2 * $gm3 * $r1 * $r2 * $rl}]
    set gbw [expr {$gm1 / $ca}]
    set w0 [expr {sqrt($gma * $gm2 / ($c1 * $cm))}]
    return [dict create \
        adc $adc \
        p1 [expr {$gbw / $adc}] \
        gbw $gbw \
        z [expr {$gma / $ca}] \
        w0 $w0 \
        q [expr {$gm2 * $ca / ($c1 * $cm * $w0)}] \
        cancel [expr {$cm * ($gmf - $gm2) / ($gm2 * $cl)}] \
        gma_gm3 [expr {$gma / $gm3}]]
}

# Loop magnitude and phase margin in degrees at W (rad/s) in unity-gain
# feedback, for a dict of adc, p1, z, w0 and q as model gives it
proc paper::response {figures w} {
    variable pi
    foreach key {adc p1 z w0 q} {
        if {![dict exists $figures $key]} {
            fail "paper model: no figure $key"
        }
        set $key [dict get $figures $key]
    }
    set real [expr {1.0 - ($w / $w0) ** 2}]
    set imag [expr {$w / ($q * $w0)}]
    set magnitude [expr {$adc * hypot(1.0, $w / $z) / (hypot(1.0, $w / $p1) * hypot($real, $imag))}]
    set phase [expr {atan($w / $z) - atan($w / $p1) - atan2($imag, $real)}]
    return [list $magnitude [expr {180.0 + $phase * 180.0 / $pi}]]
}

# Highest frequency (rad/s) where the loop magnitude falls through 1, and
# the phase margin there. A peaking pair can lift the magnitude above 1
# again after a first crossing, so the scan runs from 1/100 of gbw to 100 w0
# and the last crossing is refined.
proc paper::crossover {figures} {
    variable steps
    foreach key {gbw w0} {
        if {![dict exists $figures $key]} {
            fail "paper model: no figure $key"
        }
    }
    set low [expr {[dict get $figures gbw] / 100.0}]
    set high [expr {100.0 * max([dict get $figures gbw], [dict get $figures w0])}]
    set points 2000
    set ratio [expr {($high / $low) ** (1.0 / $points)}]
    set last {}
    for {set i 0} {$i <= $points} {incr i} {
        set w [expr {$low * $ratio ** $i}]
        if {[lindex [response $figures $w] 0] >= 1.0} {
            set last $i
        }
    }
    if {$last eq ""} {
        fail "paper model: the loop gain is below 1 from [format %.4g $low] rad/s up"
    }
    if {$last == $points} {
        fail "paper model: the loop gain is still above 1 at [format %.4g $high] rad/s"
    }

    set above [expr {$low * $ratio ** $last}]
    set below [expr {$above * $ratio}]
    for {set i 0} {$i < $steps} {incr i} {
        set w [expr {sqrt($above * $below)}]
        if {[lindex [response $figures $w] 0] >= 1.0} {
            set above $w
        } else {
            set below $w
        }
    }
    set w [expr {sqrt($above * $below)}]
    return [list $w [lindex [response $figures $w] 1]]
}

# SOLVER

# X between LOW and HIGH where the command prefix FUNCTION, called with X,
# returns TARGET. The function must be monotonic there; a target that it
# does not reach between the two ends fails, naming WHAT.
proc paper::solve {function low high target what} {
    variable steps
    set at_low [expr {[{*}$function $low] - $target}]
    set at_high [expr {[{*}$function $high] - $target}]
    if {$at_low * $at_high > 0} {
        fail "paper model: $what cannot reach $target\
            (it runs from [format %.6g [expr {$at_low + $target}]]\
            to [format %.6g [expr {$at_high + $target}]])"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set x [expr {sqrt($low * $high)}]
        set here [expr {[{*}$function $x] - $target}]
        if {($here < 0) == ($at_low < 0)} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc paper::q_w0_over_gbw {circuit gma ca} {
    set figures [model [dict merge $circuit [dict create gma $gma ca $ca]]]
    expr {[dict get $figures q] * [dict get $figures w0] / [dict get $figures gbw]}
}

proc paper::w0_over_gbw {circuit ca gma} {
    set figures [model [dict merge $circuit [dict create gma $gma ca $ca]]]
    expr {[dict get $figures w0] / [dict get $figures gbw]}
}

proc paper::margin_at_gbw {circuit gma ca} {
    set figures [model [dict merge $circuit [dict create gma $gma ca $ca]]]
    lindex [response $figures [dict get $figures gbw]] 1
}

# STRATEGIES

# Every figure of one design: the model's, the phase margin at w = gbw as
# the paper takes it, the zero's share of it, and the crossover
proc paper::design {circuit gma ca} {
    variable pi
    set figures [model [dict merge $circuit [dict create gma $gma ca $ca]]]
    set gbw [dict get $figures gbw]
    lassign [crossover $figures] crossover margin
    return [dict merge $figures [dict create \
        gma $gma \
        ca $ca \
        gma_gm1 [expr {$gma / [dict get $circuit gm1]}] \
        w0_gbw [expr {[dict get $figures w0] / $gbw}] \
        z_gbw [expr {[dict get $figures z] / $gbw}] \
        margin [lindex [response $figures $gbw] 1] \
        zero_phase [expr {atan($gbw / [dict get $figures z]) * 180.0 / $pi}] \
        crossover_gbw [expr {$crossover / $gbw}] \
        crossover_margin $margin]]
}

# Third-order Butterworth poles in unity gain, the zero left aside as the
# paper does: q w0 = 2 gbw and w0 = 2 sqrt(2) gbw. q w0 does not depend on
# gma, so the first fixes Ca with any gma, and the second then fixes gma.
proc paper::butterworth {circuit} {
    variable circuit_keys
    set circuit [checked $circuit $circuit_keys]
    set gm1 [dict get $circuit gm1]

    set ca [solve [list paper::q_w0_over_gbw $circuit $gm1] 1e-18 1e-6 2.0 "q w0 / gbw over Ca"]
    set gma [solve [list paper::w0_over_gbw $circuit $ca] \
        [expr {$gm1 / 1e6}] [expr {$gm1 * 1e6}] [expr {2.0 * sqrt(2.0)}] "w0 / gbw over gma"]
    return [design $circuit $gma $ca]
}

# First criterion: with the Butterworth Ca, w0 = 2 gbw fixes gma. Second:
# at that gma, Ca is solved for MARGIN degrees at w = gbw.
proc paper::lowpower {circuit {margin 60.0}} {
    variable ca_span
    variable circuit_keys
    set circuit [checked $circuit $circuit_keys]
    set margin [netlist::number "paper model: phase margin" $margin]
    set reference [dict get [butterworth $circuit] ca]
    set gma [solve [list paper::w0_over_gbw $circuit $reference] \
        [expr {[dict get $circuit gm1] / 1e6}] [expr {[dict get $circuit gm1] * 1e6}] \
        2.0 "w0 / gbw over gma"]
    lassign $ca_span low high
    set ca [solve [list paper::margin_at_gbw $circuit $gma] \
        [expr {$low * $reference}] [expr {$high * $reference}] $margin \
        "the phase margin at gbw over Ca from $low to $high times the Butterworth Ca"]
    return [dict merge [design $circuit $gma $ca] [dict create ca_ratio [expr {$ca / $reference}]]]
}

# Both strategies and what lowpower gains over butterworth
proc paper::relations {circuit {margin 60.0}} {
    set butterworth [butterworth $circuit]
    set lowpower [lowpower $circuit $margin]
    return [dict create \
        butterworth $butterworth \
        lowpower $lowpower \
        ca_cut [expr {1.0 - [dict get $lowpower ca] / [dict get $butterworth ca]}] \
        gma_cut [expr {1.0 - [dict get $lowpower gma] / [dict get $butterworth gma]}] \
        gbw_gain [expr {[dict get $lowpower gbw] / [dict get $butterworth gbw] - 1.0}]]
}
