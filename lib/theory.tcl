package provide notaffa::theory 1.0
package require notaffa::netlist

namespace eval theory {
    namespace export transfer roots factored loop at crossings margins solve

    variable pi [expr {acos(-1.0)}]
    variable passes 500         ;# root iterations before giving up
    variable steps 200          ;# bisection steps
    variable per_decade 100     ;# crossing scan
}

proc theory::fail {message} {
    throw NOTAFFA $message
}

# COMPLEX NUMBERS

proc theory::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc theory::complex_divide {a b what} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {max(abs($br), abs($bi))}]
    if {$scale == 0} {
        fail "theory: $what is zero, so it cannot divide"
    }
    set br [expr {$br / $scale}]
    set bi [expr {$bi / $scale}]
    set square [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / ($square * $scale)}] \
        [expr {($ai * $br - $ar * $bi) / ($square * $scale)}]
}

# POLYNOMIALS
# Real coefficients in rising powers of s: {c0 c1 c2 ...}

proc theory::poly_add {a b} {
    set result {}
    set length [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $length} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend result [expr {double($x + $y)}]
    }
    return $result
}

proc theory::poly_multiply {a b} {
    if {![llength $a] || ![llength $b]} {
        return {}
    }
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            set k [expr {$i + $j}]
            lset result $k [expr {[lindex $result $k] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

proc theory::poly_scale {a factor} {
    lmap x $a {expr {$x * $factor}}
}

proc theory::poly_trim {a} {
    while {[llength $a] && [lindex $a end] == 0} {
        set a [lrange $a 0 end-1]
    }
    return $a
}

# Value and derivative at the complex point Z
proc theory::poly_value {a z} {
    set value {0.0 0.0}
    set slope {0.0 0.0}
    foreach c [lreverse $a] {
        lassign [complex_multiply $slope $z] re im
        set slope [list [expr {$re + [lindex $value 0]}] [expr {$im + [lindex $value 1]}]]
        lassign [complex_multiply $value $z] re im
        set value [list [expr {$re + $c}] $im]
    }
    return [list $value $slope]
}

# Largest rounding of poly_value at Z: the sum of |c_k| |z|^k
proc theory::poly_bound {a z} {
    set size [expr {hypot([lindex $z 0], [lindex $z 1])}]
    set bound 0.0
    foreach c [lreverse $a] {
        set bound [expr {$bound * $size + abs($c)}]
    }
    return $bound
}

# Laplace expansion along the first row. The matrices here are the node
# equations of a few nodes, so the n! terms stay few.
proc theory::determinant {matrix} {
    set size [llength $matrix]
    if {$size == 1} {
        return [lindex $matrix 0 0]
    }
    set result {0.0}
    set rest [lrange $matrix 1 end]
    for {set j 0} {$j < $size} {incr j} {
        set entry [poly_trim [lindex $matrix 0 $j]]
        if {![llength $entry]} {
            continue
        }
        set minor [lmap row $rest {lreplace $row $j $j}]
        set term [poly_multiply $entry [determinant $minor]]
        if {$j % 2} {
            set term [poly_scale $term -1.0]
        }
        set result [poly_add $result $term]
    }
    return $result
}

# TRANSFER FUNCTION

# ROWS holds one node equation a node, as the node and a list of variable
# and polynomial pairs whose products sum to zero. INPUT is the driven
# source and takes no equation. Cramer's rule gives OUTPUT/INPUT as
# numerator and denominator polynomials, with nothing neglected.
proc theory::transfer {rows input output} {
    set nodes {}
    foreach {node terms} $rows {
        if {$node eq $input} {
            fail "theory: the input $input is driven and takes no equation"
        }
        if {$node in $nodes} {
            fail "theory: node $node has two equations"
        }
        lappend nodes $node
    }
    if {$output ni $nodes} {
        fail "theory: the output $output has no node equation"
    }

    set matrix {}
    set driven {}
    foreach {node terms} $rows {
        set row [lrepeat [llength $nodes] {}]
        set source {}
        foreach {variable polynomial} $terms {
            foreach c $polynomial {
                netlist::number "theory: node $node, term of $variable" $c
            }
            if {$variable eq $input} {
                set source [poly_add $source [poly_scale $polynomial -1.0]]
                continue
            }
            set column [lsearch -exact $nodes $variable]
            if {$column < 0} {
                fail "theory: the equation of node $node names $variable, which has no equation"
            }
            lset row $column [poly_add [lindex $row $column] $polynomial]
        }
        lappend matrix $row
        lappend driven $source
    }

    set denominator [poly_trim [determinant $matrix]]
    if {![llength $denominator]} {
        fail "theory: the node equations are singular at every s"
    }
    set column [lsearch -exact $nodes $output]
    set replaced [lmap row $matrix source $driven {lreplace $row $column $column $source}]
    return [list [poly_trim [determinant $replaced]] $denominator]
}

# ROOTS

# Starting radii from the Newton polygon of the coefficients: each edge of
# its upper hull from power i to j gives j - i roots of the radius that
# balances the two terms. The AFFC's roots span ten decades and more, so a
# common circle would start most of them far from home.
proc theory::start_radii {coefficients} {
    set hull {}
    set k 0
    foreach c $coefficients {
        if {$c != 0} {
            set point [list $k [expr {log(abs($c))}]]
            while {[llength $hull] >= 2} {
                lassign [lindex $hull end-1] x1 y1
                lassign [lindex $hull end] x2 y2
                lassign $point x3 y3
                if {($y2 - $y1) * ($x3 - $x1) > ($y3 - $y1) * ($x2 - $x1)} {
                    break
                }
                set hull [lrange $hull 0 end-1]
            }
            lappend hull $point
        }
        incr k
    }
    set radii {}
    foreach left [lrange $hull 0 end-1] right [lrange $hull 1 end] {
        lassign $left i yi
        lassign $right j yj
        set radius [expr {exp(($yi - $yj) / ($j - $i))}]
        for {set n $i} {$n < $j} {incr n} {
            lappend radii [list $radius [expr {$j - $i}] [expr {$n - $i}]]
        }
    }
    return $radii
}

# Every root of POLYNOMIAL as {re im}, by the Aberth iteration. WHAT names
# the polynomial in a refusal. A root is settled when its step is at the
# last digit or its value is down to the rounding of the sum, which is as
# close as a repeated root gets (about 1e-8 of its size for a double root).
proc theory::roots {polynomial what} {
    variable passes
    variable pi
    set epsilon 2.2e-16

    set coefficients [poly_trim $polynomial]
    if {![llength $coefficients]} {
        fail "theory: $what is zero at every s"
    }
    set found {}
    while {[lindex $coefficients 0] == 0} {
        lappend found {0.0 0.0}
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree == 0} {
        return $found
    }
    set largest [tcl::mathfunc::max {*}[lmap c $coefficients {expr {abs($c)}}]]
    set coefficients [poly_scale $coefficients [expr {1.0 / $largest}]]

    # Start points off the real axis and off each other
    set guesses {}
    set edge 0
    foreach entry [start_radii $coefficients] {
        lassign $entry radius count index
        if {$index == 0} {
            incr edge
        }
        set angle [expr {2.0 * $pi * $index / $count + 0.4 + 0.3 * $edge}]
        lappend guesses [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }

    for {set pass 0} {$pass < $passes} {incr pass} {
        set settled 1
        for {set i 0} {$i < $degree} {incr i} {
            set z [lindex $guesses $i]
            lassign [poly_value $coefficients $z] value slope
            if {[lindex $value 0] == 0 && [lindex $value 1] == 0} {
                continue
            }
            set rounding [expr {16 * $epsilon * [poly_bound $coefficients $z]}]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} {
                    continue
                }
                lassign [lindex $guesses $j] re im
                set difference [list [expr {[lindex $z 0] - $re}] [expr {[lindex $z 1] - $im}]]
                lassign [complex_divide {1.0 0.0} $difference "the distance between two roots of $what"] re im
                set sum [list [expr {[lindex $sum 0] + $re}] [expr {[lindex $sum 1] + $im}]]
            }
            lassign [complex_multiply $value $sum] re im
            set below [list [expr {[lindex $slope 0] - $re}] [expr {[lindex $slope 1] - $im}]]
            set step [complex_divide $value $below "the Aberth correction of $what"]
            set z [list [expr {[lindex $z 0] - [lindex $step 0]}] [expr {[lindex $z 1] - [lindex $step 1]}]]
            lset guesses $i $z
            if {hypot([lindex $step 0], [lindex $step 1]) > 1e-14 * hypot([lindex $z 0], [lindex $z 1])
                    && hypot([lindex $value 0], [lindex $value 1]) > $rounding} {
                set settled 0
            }
        }
        if {$settled} {
            break
        }
    }
    if {!$settled} {
        fail "theory: the roots of $what did not settle in $passes passes"
    }

    foreach z $guesses {
        lassign $z re im
        if {abs($im) <= 1e-6 * hypot($re, $im)} {
            set im 0.0
        }
        lappend found [list $re $im]
    }
    return [lsort -command theory::by_size $found]
}

proc theory::by_size {a b} {
    set x [expr {hypot([lindex $a 0], [lindex $a 1])}]
    set y [expr {hypot([lindex $b 0], [lindex $b 1])}]
    if {$x != $y} {
        return [expr {$x < $y ? -1 : 1}]
    }
    expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}
}

# Gain at DC, poles and zeros of a numerator and denominator pair
proc theory::factored {transfer what} {
    lassign $transfer numerator denominator
    set bottom [expr {[llength $denominator] ? [lindex $denominator 0] : 0.0}]
    if {$bottom == 0} {
        fail "theory: the denominator of $what is zero at s = 0, so it has no DC gain"
    }
    set top [expr {[llength $numerator] ? [lindex $numerator 0] : 0.0}]
    return [dict create \
        gain [expr {$top / $bottom}] \
        poles [roots $denominator "the denominator of $what"] \
        zeros [expr {[llength [poly_trim $numerator]] ? [roots $numerator "the numerator of $what"] : {}}]]
}

# LOOP

# A loop of DC gain GAIN, a ratio, with POLES and ZEROS as {re im} in any
# one unit of frequency. The margins assume negative feedback, so the loop
# phase is 0 at DC.
proc theory::loop {gain poles zeros} {
    set gain [netlist::number "loop gain" $gain]
    if {$gain <= 0} {
        fail "loop gain: $gain is not above 0, so the feedback is not negative"
    }
    set right {}
    foreach pole $poles {
        lassign $pole re im
        if {$re >= 0} {
            fail "pole [shown $pole]: its real part is not negative, so the open loop is not stable\
                and a phase margin does not apply"
        }
    }
    foreach zero $zeros {
        lassign $zero re im
        if {$re == 0} {
            fail "zero [shown $zero]: it lies on the imaginary axis, where the loop phase jumps"
        }
        if {$re > 0} {
            lappend right $zero
        }
    }
    return [dict create gain $gain poles $poles zeros $zeros right_zeros $right]
}

proc theory::shown {root} {
    lassign $root re im
    if {$im == 0} {
        return [format %.6g $re]
    }
    format "%.6g%+.6gj" $re $im
}

# Natural log of the magnitude of 1 - j w / root, and its phase in radians.
# With the root at a + j b the factor is (1 - w b / |r|^2) - j w a / |r|^2,
# whose imaginary part keeps one sign, so the phase needs no unwrapping.
proc theory::factor {root w} {
    lassign $root a b
    set square [expr {$a * $a + $b * $b}]
    set re [expr {1.0 - $w * $b / $square}]
    set im [expr {-$w * $a / $square}]
    list [expr {log(hypot($re, $im))}] [expr {atan2($im, $re)}]
}

# Natural log of |T| and the phase of T in degrees at W
proc theory::log_at {loop w} {
    variable pi
    set magnitude [expr {log([dict get $loop gain])}]
    set phase 0.0
    foreach zero [dict get $loop zeros] {
        lassign [factor $zero $w] m p
        set magnitude [expr {$magnitude + $m}]
        set phase [expr {$phase + $p}]
    }
    foreach pole [dict get $loop poles] {
        lassign [factor $pole $w] m p
        set magnitude [expr {$magnitude - $m}]
        set phase [expr {$phase - $p}]
    }
    list $magnitude [expr {$phase * 180.0 / $pi}]
}

# |T| and the phase of T in degrees at W
proc theory::at {loop w} {
    lassign [log_at $loop $w] magnitude phase
    list [expr {exp($magnitude)}] $phase
}

# The scan's frequencies: a log grid from far below the lowest root to where
# the gain has fallen below 1, with points across each lightly damped root,
# whose peak can be narrower than the grid.
proc theory::scan_points {loop} {
    variable per_decade
    set roots [concat [dict get $loop poles] [dict get $loop zeros]]
    if {![llength [dict get $loop poles]]} {
        fail "no crossover: the loop has no poles, so its gain never falls"
    }
    set sizes [lmap root $roots {expr {hypot([lindex $root 0], [lindex $root 1])}}]
    set low [expr {[tcl::mathfunc::min {*}$sizes] * 1e-6}]
    set high [expr {[tcl::mathfunc::max {*}$sizes] * 1e3}]

    set order [expr {[llength [dict get $loop poles]] - [llength [dict get $loop zeros]]}]
    set top [lindex [log_at $loop $high] 0]
    if {$top >= 0} {
        if {$order <= 0} {
            fail "no crossover: the loop gain is still [format %.4g [expr {exp($top)}]] at 1000 times\
                the largest root, with [llength [dict get $loop zeros]] zeros against\
                [llength [dict get $loop poles]] poles"
        }
        set high [expr {$high * exp($top / $order) * 10.0}]
    }

    set count [expr {int(ceil(log10($high / $low) * $per_decade))}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$low * ($high / $low) ** (double($i) / $count)}]
    }
    foreach root $roots {
        lassign $root a b
        if {$b == 0} {
            continue
        }
        for {set k -8} {$k <= 8} {incr k} {
            set w [expr {abs($b) + $k * abs($a)}]
            if {$w > $low && $w < $high} {
                lappend points $w
            }
        }
    }
    return [lsort -real -unique $points]
}

# Bisection on log w between LOW and HIGH for the sign change of the command
# prefix FUNCTION
proc theory::refine {function low high} {
    variable steps
    set below [expr {[{*}$function $low] < 0}]
    for {set i 0} {$i < $steps} {incr i} {
        set w [expr {sqrt($low * $high)}]
        if {([{*}$function $w] < 0) == $below} {
            set low $w
        } else {
            set high $w
        }
    }
    expr {sqrt($low * $high)}
}

proc theory::log_magnitude {loop w} {
    lindex [log_at $loop $w] 0
}

# Every frequency where |T| passes through 1, as {w pm_deg direction}
proc theory::crossings {loop} {
    set gain [dict get $loop gain]
    if {$gain <= 1.0} {
        fail "no crossover: the loop gain at DC is [format %.6g $gain]\
            ([format %.3f [expr {20.0 * log10($gain)}]] dB), not above 1"
    }
    set points [scan_points $loop]
    if {[log_magnitude $loop [lindex $points 0]] < 0} {
        fail "no crossover found: the loop gain is already below 1 at [format %.4g [lindex $points 0]],\
            a millionth of the lowest root"
    }

    set found {}
    set last [lindex $points 0]
    set before 0.0
    foreach w [lrange $points 1 end] {
        set here [log_magnitude $loop $w]
        if {($here < 0) != ($before < 0)} {
            set crossing [refine [list theory::log_magnitude $loop] $last $w]
            lassign [at $loop $crossing] magnitude phase
            lappend found [list $crossing [expr {180.0 + $phase}] [expr {$here < 0 ? "down" : "up"}]]
        }
        set last $w
        set before $here
    }
    return $found
}

# sin of the loop phase, whose sign changes where T crosses the real axis
proc theory::phase_sine {loop w} {
    variable pi
    expr {sin([lindex [log_at $loop $w] 1] * $pi / 180.0)}
}

# Crossover, phase margin and gain margin of a loop that crosses unity once.
# The gain margin is taken where T crosses the negative real axis; where it
# does so more than once, the crossing whose margin is smallest in size is
# taken and all of them are listed.
proc theory::margins {loop} {
    variable pi
    set found [crossings $loop]
    if {[llength $found] > 1} {
        set listed [lmap crossing $found {
            lassign $crossing w margin direction
            format "%.5g (%s, %.2f deg)" $w $direction $margin
        }]
        fail "the loop gain crosses 1 [llength $found] times, at [join $listed {, }],\
            so it has no single phase margin"
    }
    if {![llength $found]} {
        fail "no crossover found between [format %.4g [lindex [scan_points $loop] 0]] and\
            [format %.4g [lindex [scan_points $loop] end]]"
    }
    lassign [lindex $found 0] crossover margin

    set negative {}
    set points [scan_points $loop]
    set last [lindex $points 0]
    set before [phase_sine $loop $last]
    foreach w [lrange $points 1 end] {
        set here [phase_sine $loop $w]
        if {($here < 0) != ($before < 0)} {
            set w180 [refine [list theory::phase_sine $loop] $last $w]
            lassign [at $loop $w180] magnitude phase
            if {cos($phase * $pi / 180.0) < 0} {
                lappend negative [list $w180 [expr {-20.0 * log10($magnitude)}]]
            }
        }
        set last $w
        set before $here
    }

    set result [dict create crossover $crossover pm $margin gm {} phase_crossover {} phase_crossings $negative]
    if {[llength $negative]} {
        set least [lindex [lsort -real -index 1 [lmap entry $negative {
            list [lindex $entry 0] [expr {abs([lindex $entry 1])}] [lindex $entry 1]}]] 0]
        dict set result phase_crossover [lindex $least 0]
        dict set result gm [lindex $least 2]
    }
    return $result
}

# SOLVER

# X between LOW and HIGH where the command prefix FUNCTION, called with X,
# returns TARGET. The function must be monotonic there; a target that it
# does not reach between the two ends fails, naming WHAT.
proc theory::solve {function low high target what} {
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

# COMMAND LINE

proc theory::root_list {option text} {
    if {[catch {llength $text}]} {
        fail "$option: '$text' is not a list of frequencies"
    }
    set result {}
    foreach item $text {
        set parts [split $item ,]
        switch -- [llength $parts] {
            1 {
                lappend result [list [netlist::number $option $item] 0.0]
            }
            2 {
                lassign $parts re im
                set re [netlist::number "$option: '$item'" $re]
                set im [netlist::number "$option: '$item'" $im]
                if {$im == 0} {
                    fail "$option: '$item' has no imaginary part; give a real root as one number"
                }
                lappend result [list $re [expr {abs($im)}]] [list $re [expr {-abs($im)}]]
            }
            default {
                fail "$option: '$item' is neither a number nor a pair re,im"
            }
        }
    }
    return $result
}

proc theory::cli_margin {args} {
    set usage {usage: notaffa margin --gain-db G --beta B --poles "P1 P2 ..." ?--zeros "Z1 ..."?}
    if {![llength $args] || [llength $args] % 2} {
        fail $usage
    }
    set given {}
    foreach {option value} $args {
        if {$option ni {--gain-db --beta --poles --zeros}} {
            fail "unknown option '$option'\n$usage"
        }
        if {[dict exists $given $option]} {
            fail "$option is given twice"
        }
        dict set given $option $value
    }
    foreach option {--gain-db --beta --poles} {
        if {![dict exists $given $option]} {
            fail "$option is missing\n$usage"
        }
    }

    set gain_db [netlist::number --gain-db [dict get $given --gain-db]]
    if {abs($gain_db) > 300} {
        fail "--gain-db: $gain_db is beyond 300 dB"
    }
    set beta [netlist::number --beta [dict get $given --beta]]
    if {$beta <= 0 || $beta > 1} {
        fail "--beta: $beta is not above 0 and at most 1"
    }
    set poles [root_list --poles [dict get $given --poles]]
    if {![llength $poles]} {
        fail "--poles: no poles given"
    }
    set zeros {}
    if {[dict exists $given --zeros]} {
        set zeros [root_list --zeros [dict get $given --zeros]]
    }

    set loop [loop [expr {10.0 ** ($gain_db / 20.0) * $beta}] $poles $zeros]
    set result [margins $loop]

    set lines {}
    lappend lines [format "%-20s %.3f" loop_gain_db [expr {20.0 * log10([dict get $loop gain])}]]
    lappend lines [format "%-20s %.6g" crossover_hz [dict get $result crossover]]
    lappend lines [format "%-20s %.2f" pm_deg [dict get $result pm]]
    if {[dict get $result gm] eq ""} {
        lappend lines [format "%-20s %s" gm_db none]
        lappend lines [format "%-20s %s" phase_crossover_hz "none (the loop phase never reaches -180 deg)"]
    } else {
        lappend lines [format "%-20s %.2f" gm_db [dict get $result gm]]
        lappend lines [format "%-20s %.6g" phase_crossover_hz [dict get $result phase_crossover]]
    }
    if {[llength [dict get $result phase_crossings]] > 1} {
        foreach entry [dict get $result phase_crossings] {
            lassign $entry w gm
            lappend lines [format "note: the phase crosses -180 deg at %.6g Hz with a gain margin of %.2f dB" $w $gm]
        }
    }
    foreach zero [dict get $loop right_zeros] {
        lappend lines "note: right-half-plane zero at [shown $zero] Hz, taken as phase lag"
    }
    return [join $lines \n]
}

# THE PAPER'S MODEL

namespace eval theory::paper {
    namespace export full reduced response crossover design butterworth lowpower relations

    # Fig. 1 of the AFFC low-power stability paper as node equations: the
    # three stages, Cm across the output stage, gmf from V1 to OUT and the
    # feedback stage gma as a current buffer that carries Ca's current into V1
    variable circuit_keys {gm1 gm2 gm3 gmf r1 r2 rl c1 cm cl}
    variable keys [concat $circuit_keys {gma ca}]

    # What the text of the paper prints for its two strategies (Sections II
    # and III). The relations are recomputed and held to these by tests.
    variable printed {
        butterworth_margin 74
        zero_phase         14
        lowpower_margin    60
        lowpower_q         0.761
        ca_cut             0.24
    }

    # The paper's Table II simulation, printed beside ours and never held
    variable compared {
        gbw_gain  0.325
        power_cut 0.43
    }

    # Lowpower Ca is searched between these multiples of the Butterworth Ca.
    variable ca_span {0.5 4.0}

    # Any circuit that keeps the derivation's assumptions gives the same
    # ratios; bin/notaffa relations prints this one.
    variable reference {gm1 10e-6 gm2 2e-6 gm3 16e-3 gmf 22e-6 r1 1e9 r2 1e9 rl 25e3
        c1 0.1e-12 cm 10e-12 cl 100e-12}
}

proc theory::paper::fail {message} {
    throw NOTAFFA $message
}

# VALUES as a dict that holds exactly KEYS, each a number above 0, and
# optionally c2 at 0 or above, which the reduced form leaves out
proc theory::paper::checked {values keys} {
    if {[catch {dict size $values}]} {
        fail "paper model: values are not a dict of name and value: '$values'"
    }
    foreach key [dict keys $values] {
        if {$key ni $keys && $key ne "c2"} {
            fail "paper model: unknown value '$key' (takes [join $keys {, }], and c2)"
        }
    }
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "paper model: no value for $key"
        }
        dict set result $key [netlist::positive "paper model: $key" [dict get $values $key]]
    }
    set c2 0.0
    if {[dict exists $values c2]} {
        set c2 [netlist::number "paper model: c2" [dict get $values c2]]
        if {$c2 < 0} {
            fail "paper model: c2: [dict get $values c2] is below 0"
        }
    }
    dict set result c2 $c2
    return $result
}

# FULL TRANSFER FUNCTION

# Node equations of Fig. 1, each summing to zero, in rising powers of s
proc theory::paper::rows {values} {
    variable keys
    set values [checked $values $keys]
    dict with values {}
    return [list \
        v1  [list v1 [list [expr {1.0 / $r1}] $c1] in [list $gm1] x [list [expr {-$gma}]]] \
        v2  [list v2 [list [expr {1.0 / $r2}] [expr {$c2 + $cm}]] v1 [list [expr {-$gm2}]] \
                 out [list 0.0 [expr {-$cm}]]] \
        out [list out [list [expr {1.0 / $rl}] [expr {$cl + $cm + $ca}]] \
                 v2 [list $gm3 [expr {-$cm}]] v1 [list $gmf] x [list 0.0 [expr {-$ca}]]] \
        x   [list x [list $gma $ca] out [list 0.0 [expr {-$ca}]]]]
}

# VOUT/VIN as numerator and denominator polynomials in s (rad/s)
proc theory::paper::full {values} {
    theory::transfer [rows $values] in out
}

# REDUCED FORM

# Dominant pole, gain, zero and the non-dominant pair in rad/s, from
#   A(s) = adc (1 + s/z) / ((1 + s/p1) (1 + s/(q w0) + s^2/w0^2))
# which the derivation gives for gm R >> 1, c1 and C2 small, gm3 >> gma
# and Cm (gmf - gm2) = gm2 CL. cancel is Cm (gmf - gm2) / (gm2 CL), which
# the form needs near 1, and gma_gm3 is the other ratio that it neglects.
proc theory::paper::reduced {values} {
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

# The reduced form as a loop in unity-gain feedback, for a dict of adc, p1,
# z, w0 and q as reduced gives it
proc theory::paper::loop {figures} {
    foreach key {adc p1 z w0 q} {
        if {![dict exists $figures $key]} {
            fail "paper model: no figure $key"
        }
        set $key [netlist::positive "paper model: $key" [dict get $figures $key]]
    }
    set pair {}
    set damping [expr {1.0 / (2.0 * $q)}]
    if {$damping < 1.0} {
        set re [expr {-$w0 * $damping}]
        set im [expr {$w0 * sqrt(1.0 - $damping ** 2)}]
        set pair [list [list $re $im] [list $re [expr {-$im}]]]
    } else {
        set spread [expr {sqrt($damping ** 2 - 1.0)}]
        set pair [list [list [expr {-$w0 * ($damping - $spread)}] 0.0] \
            [list [expr {-$w0 * ($damping + $spread)}] 0.0]]
    }
    theory::loop $adc [concat [list [list [expr {-$p1}] 0.0]] $pair] [list [list [expr {-$z}] 0.0]]
}

# Loop magnitude and phase margin in degrees at W (rad/s)
proc theory::paper::response {figures w} {
    lassign [theory::at [loop $figures] $w] magnitude phase
    list $magnitude [expr {180.0 + $phase}]
}

# Crossover (rad/s) and its phase margin, at the exact crossing
proc theory::paper::crossover {figures} {
    set result [theory::margins [loop $figures]]
    list [dict get $result crossover] [dict get $result pm]
}

proc theory::paper::q_w0_over_gbw {circuit gma ca} {
    set figures [reduced [dict merge $circuit [dict create gma $gma ca $ca]]]
    expr {[dict get $figures q] * [dict get $figures w0] / [dict get $figures gbw]}
}

proc theory::paper::w0_over_gbw {circuit ca gma} {
    set figures [reduced [dict merge $circuit [dict create gma $gma ca $ca]]]
    expr {[dict get $figures w0] / [dict get $figures gbw]}
}

proc theory::paper::margin_at_gbw {circuit gma ca} {
    set figures [reduced [dict merge $circuit [dict create gma $gma ca $ca]]]
    lindex [response $figures [dict get $figures gbw]] 1
}

# STRATEGIES

# Every figure of one design: the reduced form's, the phase margin at
# w = gbw as the paper takes it, the zero's share of it, and the crossover
proc theory::paper::design {circuit gma ca} {
    set figures [reduced [dict merge $circuit [dict create gma $gma ca $ca]]]
    set gbw [dict get $figures gbw]
    lassign [crossover $figures] crossover margin
    return [dict merge $figures [dict create \
        gma $gma \
        ca $ca \
        gma_gm1 [expr {$gma / [dict get $circuit gm1]}] \
        w0_gbw [expr {[dict get $figures w0] / $gbw}] \
        z_gbw [expr {[dict get $figures z] / $gbw}] \
        margin [lindex [response $figures $gbw] 1] \
        zero_phase [expr {atan($gbw / [dict get $figures z]) * 180.0 / acos(-1.0)}] \
        crossover_gbw [expr {$crossover / $gbw}] \
        crossover_margin $margin]]
}

# Third-order Butterworth poles in unity gain, the zero left aside as the
# paper does: q w0 = 2 gbw and w0 = 2 sqrt(2) gbw. q w0 does not depend on
# gma, so the first fixes Ca with any gma, and the second then fixes gma.
proc theory::paper::butterworth {circuit} {
    variable circuit_keys
    set circuit [dict remove [checked $circuit $circuit_keys] c2]
    set gm1 [dict get $circuit gm1]

    set ca [theory::solve [list theory::paper::q_w0_over_gbw $circuit $gm1] 1e-18 1e-6 2.0 \
        "q w0 / gbw over Ca"]
    set gma [theory::solve [list theory::paper::w0_over_gbw $circuit $ca] \
        [expr {$gm1 / 1e6}] [expr {$gm1 * 1e6}] [expr {2.0 * sqrt(2.0)}] "w0 / gbw over gma"]
    return [design $circuit $gma $ca]
}

# First criterion: with the Butterworth Ca, w0 = 2 gbw fixes gma. Second:
# at that gma, Ca is solved for MARGIN degrees at w = gbw.
proc theory::paper::lowpower {circuit {margin 60.0}} {
    variable ca_span
    variable circuit_keys
    set circuit [dict remove [checked $circuit $circuit_keys] c2]
    set margin [netlist::number "paper model: phase margin" $margin]
    set reference [dict get [butterworth $circuit] ca]
    set gma [theory::solve [list theory::paper::w0_over_gbw $circuit $reference] \
        [expr {[dict get $circuit gm1] / 1e6}] [expr {[dict get $circuit gm1] * 1e6}] \
        2.0 "w0 / gbw over gma"]
    lassign $ca_span low high
    set ca [theory::solve [list theory::paper::margin_at_gbw $circuit $gma] \
        [expr {$low * $reference}] [expr {$high * $reference}] $margin \
        "the phase margin at gbw over Ca from $low to $high times the Butterworth Ca"]
    return [dict merge [design $circuit $gma $ca] [dict create ca_ratio [expr {$ca / $reference}]]]
}

# Both strategies and what lowpower gains over butterworth
proc theory::paper::relations {circuit {margin 60.0}} {
    set butterworth [butterworth $circuit]
    set lowpower [lowpower $circuit $margin]
    return [dict create \
        butterworth $butterworth \
        lowpower $lowpower \
        ca_cut [expr {1.0 - [dict get $lowpower ca] / [dict get $butterworth ca]}] \
        gma_cut [expr {1.0 - [dict get $lowpower gma] / [dict get $butterworth gma]}] \
        gbw_gain [expr {[dict get $lowpower gbw] / [dict get $butterworth gbw] - 1.0}]]
}

proc theory::paper::cli_relations {args} {
    variable reference
    variable printed
    variable compared
    if {[llength $args]} {
        fail "usage: notaffa relations"
    }
    set relations [relations $reference]
    set butterworth [dict get $relations butterworth]
    set lowpower [dict get $relations lowpower]
    set lowpower_ratio [expr {[dict get $lowpower ca] / [dict get $butterworth ca]}]

    set lines {}
    lappend lines "The paper's two strategies on its Fig. 1 model, at w = GBW as the paper takes them"
    lappend lines ""
    set row "%-22s %-12s %-12s %s"
    lappend lines [format $row figure butterworth lowpower "the paper"]
    foreach {name key digits paper} [list \
            gma/gm1 gma_gm1 3 "halved by lowpower" \
            Q q 3 "0.707, [dict get $printed lowpower_q]" \
            w0/GBW w0_gbw 3 "" \
            z/GBW z_gbw 3 "" \
            "PM at GBW (deg)" margin 1 "[dict get $printed butterworth_margin], [dict get $printed lowpower_margin]" \
            "from the zero (deg)" zero_phase 1 "[dict get $printed zero_phase] (butterworth)" \
            "crossover (GBW)" crossover_gbw 3 "" \
            "PM at crossover (deg)" crossover_margin 1 ""] {
        lappend lines [string trimright [format $row $name [format %.${digits}f [dict get $butterworth $key]] \
            [format %.${digits}f [dict get $lowpower $key]] $paper]]
        if {$key eq "gma_gm1"} {
            lappend lines [format $row "Ca/Ca_butterworth" 1.000 [format %.3f $lowpower_ratio] \
                "[format %.2f [expr {1.0 - [dict get $printed ca_cut]}]] (24 % less)"]
        }
    }
    lappend lines ""
    lappend lines "Compared with the paper, never held as limits:"
    lappend lines [format "  feedback stage gma: %+.1f %% (the paper: about half)" \
        [expr {-100.0 * [dict get $relations gma_cut]}]]
    lappend lines [format "  dominant capacitor Ca: %+.1f %% (the paper: %+.0f %%)" \
        [expr {-100.0 * [dict get $relations ca_cut]}] [expr {-100.0 * [dict get $printed ca_cut]}]]
    lappend lines [format "  GBW at the same gm1: %+.1f %% (the paper's Table II simulation: %+.1f %%)" \
        [expr {100.0 * [dict get $relations gbw_gain]}] [expr {100.0 * [dict get $compared gbw_gain]}]]
    lappend lines [format "  power: not a figure of this model, which holds no bias currents\
        (the paper's Table II simulation: %+.0f %%)" [expr {-100.0 * [dict get $compared power_cut]}]]
    return [join $lines \n]
}
