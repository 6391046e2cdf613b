package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::theory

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

proc degrees {radians} {
    expr {$radians * 180.0 / acos(-1.0)}
}

proc real_roots {roots} {
    lmap root $roots {lindex $root 0}
}

# POLYNOMIALS

test theory-poly-multiply {(1 + 2s)(3 + s) = 3 + 7s + 2s^2} -body {
    theory::poly_multiply {1 2} {3 1}
} -result {3.0 7.0 2.0}

# An empty list is the zero polynomial, and so is its product with any other
test theory-poly-multiply-empty {a product with an empty polynomial is empty, in both orders} -body {
    list [theory::poly_multiply {} {1 2}] [theory::poly_multiply {1 2} {}]
} -result {{} {}}

test theory-poly-add {polynomials of unequal length add term by term} -body {
    theory::poly_add {1 2} {3 1 5}
} -result {4.0 3.0 5.0}

# | 1+s   2  |
# |  3   4+s |  = (1+s)(4+s) - 6 = -2 + 5s + s^2
test theory-determinant {a 2 x 2 determinant of polynomials by hand} -body {
    theory::determinant {{{1 1} {2}} {{3} {4 1}}}
} -result {-2.0 5.0 1.0}

# ROOTS

# Starting radii: each edge of the upper hull of (power, log |c|) from i to j
# starts j - i roots on the circle where its two terms balance. For
# (s+1)(s+1e3)(s+1e6) the hull keeps all four points, and the radii are
# c0/c1 = 0.999, c1/c2 = 1000 and c2/c3 = 1.001001e6.
test theory-start-radii-spread {three roots three decades apart start one to an edge, near their own size} -body {
    set polynomial [theory::poly_multiply [theory::poly_multiply {1 1} {1e3 1}] {1e6 1}]
    lmap entry [theory::start_radii $polynomial] {
        lassign $entry radius count index
        list [format %.6g $radius] $count $index
    }
} -result {{0.999 1 0} {1000 1 0} {1.001e+06 1 0}}

# 1 + 1e-3 s + s^2 has its roots on the unit circle. The middle term lies
# under the line from the outer two, so the hull drops it and one edge of
# slope 0 starts both roots at radius 1.
test theory-start-radii-hull {a middle term under the hull is dropped, and its edge starts two roots} -body {
    theory::start_radii {1 1e-3 1}
} -result {{1.0 2 0} {1.0 2 1}}

# 1e-6 + s + 1e-4 s^2 + 1e-4 s^3: a root near 1e-6 and a pair of radius 100
# with a damping of 0.005. The s^2 term lies under the edge from s to s^3,
# which is dropped only where the hull test measures from the edge's start
# at power 1, not from power 0.
test theory-start-radii-pair {a lightly damped pair after a low root starts on its own circle} -body {
    lmap entry [theory::start_radii {1e-6 1 1e-4 1e-4}] {
        lassign $entry radius count index
        list [format %.6g $radius] $count $index
    }
} -result {{1e-06 1 0} {100 2 0} {100 2 1}}

test theory-roots-small {(s+1)(s+2)(s+3) has its roots at -1, -2 and -3} -body {
    lmap x [real_roots [theory::roots {6 11 6 1} test]] {format %.9f $x}
} -result {-1.000000000 -2.000000000 -3.000000000}

# (s + 4e-4)(s + 1e6)(s^2 + 2s + 5): roots thirteen decades apart and a pair
test theory-roots-spread {roots thirteen decades apart and a complex pair are all found} -body {
    set polynomial [theory::poly_multiply [theory::poly_multiply {1e6 1} {4e-4 1}] {5 2 1}]
    set found [theory::roots $polynomial test]
    list [within [lindex $found 0 0] -4e-4 1e-9] \
        [within [lindex $found 1 0] -1.0 1e-9] [within [lindex $found 1 1] -2.0 1e-9] \
        [within [lindex $found 2 0] -1.0 1e-9] [within [lindex $found 2 1] 2.0 1e-9] \
        [within [lindex $found 3 0] -1e6 1e-9]
} -result {1 1 1 1 1 1}

# A repeated root is only found to about the square root (double) or the
# fourth root (fourfold) of the rounding, and its spread must not show as a
# complex pair.
test theory-roots-double {(s+1)^2 (s+3) settles, with the double root real within 1e-7} -body {
    set found [theory::roots {3 7 5 1} test]
    list [lmap root $found {lindex $root 1}] \
        [within [lindex $found 0 0] -1.0 1e-7] [within [lindex $found 1 0] -1.0 1e-7] \
        [within [lindex $found 2 0] -3.0 1e-12]
} -result {{0.0 0.0 0.0} 1 1 1}

test theory-roots-fourfold {(s+1)^4 settles within 1e-3} -body {
    set polynomial [theory::poly_multiply {1 2 1} {1 2 1}]
    lmap root [theory::roots $polynomial test] {
        expr {hypot([lindex $root 0] + 1.0, [lindex $root 1]) < 1e-3}
    }
} -result {1 1 1 1}

test theory-roots-origin {a root at s = 0 is taken out exactly} -body {
    theory::roots {0 2 1} test
} -result {{0.0 0.0} {-2.0 0.0}}

test theory-roots-constant {a constant has no roots} -body {
    theory::roots {5.0} test
} -result {}

test theory-roots-zero {a polynomial that is zero everywhere is refused} -body {
    outcome {theory::roots {0 0 0} "the test polynomial"}
} -result {refused {theory: the test polynomial is zero at every s}}

# TRANSFER FUNCTION

# RC low-pass: (1/R + sC) VA - VIN/R = 0 gives VA/VIN = (1/R) / (1/R + sC)
test theory-transfer-rc {an RC low-pass from its node equation} -body {
    theory::transfer {a {a {1e-3 1e-9} in {-1e-3}}} in a
} -result {0.001 {0.001 1e-9}}

test theory-transfer-unknown {an equation that names a node without an equation is refused} -body {
    outcome {theory::transfer {a {a {1e-3 1e-9} b {-1e-3}}} in a}
} -result {refused {theory: the equation of node a names b, which has no equation}}

test theory-transfer-output {an output without an equation is refused} -body {
    outcome {theory::transfer {a {a {1e-3 1e-9} in {-1e-3}}} in b}
} -result {refused {theory: the output b has no node equation}}

test theory-transfer-twice {a node with two equations is refused} -body {
    outcome {theory::transfer {a {a {1e-3}} a {a {1e-3}}} in a}
} -result {refused {theory: node a has two equations}}

test theory-transfer-input {an equation for the driven input is refused} -body {
    outcome {theory::transfer {in {in {1e-3}} a {a {1e-3 1e-9} in {-1e-3}}} in a}
} -result {refused {theory: the input in is driven and takes no equation}}

test theory-transfer-singular {node equations that are zero at every s are refused} -body {
    outcome {theory::transfer {a {a {0} in {-1e-3}}} in a}
} -result {refused {theory: the node equations are singular at every s}}

test theory-transfer-garbled {a garbled coefficient is refused} -body {
    outcome {theory::transfer {a {a {1e-3 1O-9} in {-1e-3}}} in a}
} -result {refused {theory: node a, term of a: '1O-9' is not a number}}

test theory-factored-dc {a denominator that is zero at DC is refused by name} -body {
    outcome {theory::factored {{1} {0 1}} "the integrator"}
} -result {refused {theory: the denominator of the integrator is zero at s = 0, so it has no DC gain}}

# MARGINS

proc real {args} {
    lmap x $args {list $x 0.0}
}

# The three-pole example of the Feedback Amplifiers article (section on
# compensation): 60 dB, poles at 1, 5 and 50 MHz, f = 0.1, so a loop gain of
# 100. The article reads about 21 MHz and about -7 deg off its Bode plot.
# Where the loop is real and negative, atan f + atan f/5 + atan f/50 = 180 deg,
# so f + f/5 + f/50 = f^3/250 and f^2 = 305 (MHz). There
#   |T|^2 = 1e4 / (306 x 13.2 x 1.122) = 2.20652, gm = -3.4376 dB
set article [theory::loop 100.0 [real -1e6 -5e6 -50e6] {}]

test theory-margin-article {the article's three-pole loop crosses near 21 MHz with about -7 deg} -body {
    set result [theory::margins $article]
    list [within [dict get $result crossover] 21e6 0.02] [near [dict get $result pm] -7.0 0.5]
} -result {1 1}

test theory-margin-article-gain {the article's loop is real and negative at sqrt(305) MHz with -3.44 dB} -body {
    set result [theory::margins $article]
    list [within [dict get $result phase_crossover] [expr {sqrt(305.0) * 1e6}] 1e-6] \
        [near [dict get $result gm] -3.4376 0.001]
} -result {1 1}

# The same article puts a compensation pole at 10 kHz and reads about 43 deg
# and about 14 dB, again off straight-line Bode plots.
test theory-margin-article-compensated {with the article's 10 kHz pole the margins are about 43 deg and 14 dB} -body {
    set result [theory::margins [theory::loop 100.0 [real -1e4 -1e6 -5e6 -50e6] {}]]
    list [near [dict get $result pm] 43.0 0.5] [near [dict get $result gm] 14.0 1.0]
} -result {1 1}

# Two poles at 1 kHz and 100 kHz, loop gain 1000. With u = f^2,
#   u^2 / (p1^2 p2^2) + u (1/p1^2 + 1/p2^2) + 1 - T0^2 = 0
# and the phase margin is 180 - atan(f/p1) - atan(f/p2).
proc two_pole_hand {gain p1 p2} {
    set a [expr {1.0 / ($p1 ** 2 * $p2 ** 2)}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set f [expr {sqrt((-$b + sqrt($b ** 2 - 4.0 * $a * $c)) / (2.0 * $a))}]
    list $f [expr {180.0 - [degrees [expr {atan($f / $p1) + atan($f / $p2)}]]}]
}

test theory-margin-two-pole {a two-pole loop agrees with the closed form within 0.1 deg} -body {
    lassign [two_pole_hand 1000.0 1e3 1e5] f margin
    set result [theory::margins [theory::loop 1000.0 [real -1e3 -1e5] {}]]
    list [within [dict get $result crossover] $f 1e-6] [near [dict get $result pm] $margin 0.1] \
        [dict get $result gm]
} -result {1 1 {}}

test theory-margin-two-pole-order {unequal poles in either order give the same margin} -body {
    set one [theory::margins [theory::loop 1000.0 [real -1e3 -1e5] {}]]
    set two [theory::margins [theory::loop 1000.0 [real -1e5 -1e3] {}]]
    list [within [dict get $one crossover] [dict get $two crossover] 1e-9] \
        [near [dict get $one pm] [dict get $two pm] 1e-9]
} -result {1 1}

# One pole at 1 kHz and a zero at +1 MHz, loop gain 100:
#   1e4 (1 + f^2/1e12) = 1 + f^2/1e6, so f^2 = 9999 / 9.9e-7
# The zero takes atan(f/1e6) away, where a left-half-plane zero would add it.
test theory-margin-right-zero {a right-half-plane zero is phase lag} -body {
    set f [expr {sqrt(9999.0 / 9.9e-7)}]
    set margin [expr {180.0 - [degrees [expr {atan($f / 1e3) + atan($f / 1e6)}]]}]
    set loop [theory::loop 100.0 [real -1e3] [real 1e6]]
    set result [theory::margins $loop]
    list [within [dict get $result crossover] $f 1e-6] [near [dict get $result pm] $margin 0.01] \
        [dict get $loop right_zeros]
} -result {1 1 {{1e6 0.0}}}

# A pair of Q = 500 at 1 MHz lifts the loop through 1 again after the first
# crossing near 100 Hz.
test theory-margin-many {a loop that crosses 1 three times is refused, naming each crossing} -body {
    outcome {theory::margins [theory::loop 100.0 {{-1 0} {-1e3 1e6} {-1e3 -1e6}} [real -1e4]]}
} -match regexp -result {refused {the loop gain crosses 1 3 times, at 100 \(down, 91.15 deg\), 9.95[0-9]+e\+05 \(up, [0-9.]+ deg\), 1.00[0-9]+e\+06 \(down, 11.02 deg\), so it has no single phase margin}}

# Three low poles take the phase past -180 deg and two zeros bring it back
# above before the crossover near 170 kHz, so the loop is real and negative
# twice, both times with the gain above 1. The smaller margin in size is taken.
test theory-margin-conditional {of two negative-axis crossings the one with the smaller margin is taken, in either order} -body {
    set one [theory::margins [theory::loop 1e9 [real -1 -10 -100 -1e5] [real -1e3 -3e3]]]
    set two [theory::margins [theory::loop 1e9 [real -1e5 -100 -10 -1] [real -3e3 -1e3]]]
    set gains [lmap entry [dict get $one phase_crossings] {lindex $entry 1}]
    list [llength $gains] [expr {[dict get $one gm] == [lindex [lsort -real -decreasing $gains] 0]}] \
        [near [dict get $one gm] [dict get $two gm] 1e-9] [expr {[dict get $one pm] > 0}]
} -result {2 1 1 1}

# LIMITS

# One pole at 1e3 and a gain of 10: the scan runs from 1e-6 of the root to
# 1000 times it, 100 points a decade, both ends taken.
test theory-scan-ends {the crossing scan holds both ends of its range, the last at 1000 times the largest root} -body {
    set points [theory::scan_points [theory::loop 10.0 [real -1e3] {}]]
    list [llength $points] [within [lindex $points 0] 1e-3 1e-12] [within [lindex $points end] 1e6 1e-12]
} -result {901 1 1}


test theory-margin-unity {a loop gain of exactly 1 at DC has no crossover} -body {
    outcome {theory::margins [theory::loop 1.0 [real -1e6] {}]}
} -result {refused {no crossover: the loop gain at DC is 1 (0.000 dB), not above 1}}

# 0.01 dB above 1 crosses at p sqrt(T0^2 - 1)
test theory-margin-just-above-unity {a loop gain 0.01 dB above 1 crosses where the closed form puts it} -body {
    set gain [expr {10 ** (0.01 / 20.0)}]
    set result [theory::margins [theory::loop $gain [real -1e6] {}]]
    within [dict get $result crossover] [expr {1e6 * sqrt($gain ** 2 - 1.0)}] 1e-6
} -result 1

test theory-margin-right-pole {a pole with a positive real part is refused} -body {
    outcome {theory::loop 100.0 [real -1e3 1e5] {}}
} -result {refused {pole 100000: its real part is not negative, so the open loop is not stable and a phase margin does not apply}}

test theory-margin-origin-pole {a pole at 0 is refused} -body {
    lindex [outcome {theory::loop 100.0 [real 0.0 -1e5] {}}] 0
} -result refused

test theory-margin-axis-zero {a zero on the imaginary axis is refused} -body {
    outcome {theory::loop 100.0 [real -1e3] {{0.0 1e6} {0.0 -1e6}}}
} -result {refused {zero 0+1e+06j: it lies on the imaginary axis, where the loop phase jumps}}

test theory-margin-negative-gain {a negative loop gain is refused} -body {
    outcome {theory::loop -100.0 [real -1e3] {}}
} -result {refused {loop gain: -100.0 is not above 0, so the feedback is not negative}}

test theory-margin-no-poles {a loop without poles is refused} -body {
    outcome {theory::margins [theory::loop 100.0 {} {}]}
} -result {refused {no crossover: the loop has no poles, so its gain never falls}}

test theory-margin-flat {a loop with as many zeros as poles that stays above 1 is refused} -body {
    outcome {theory::margins [theory::loop 100.0 [real -1e3] [real -1e4]]}
} -result {refused {no crossover: the loop gain is still 10 at 1000 times the largest root, with 1 zeros against 1 poles}}

test theory-margin-garbled-gain {a garbled loop gain is refused} -body {
    outcome {theory::loop 1OO [real -1e3] {}}
} -result {refused {loop gain: '1OO' is not a number}}

cleanupTests
