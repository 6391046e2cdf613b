package provide notaffa::step 1.0
package require notaffa::results

namespace eval step {
    variable columns {time v(out)}
    variable band 0.01                  ;# of the input step, around each edge's final level
    variable guard 10e-9                ;# s, final level read this long before the next edge, as the bench does
    variable low_fraction 0.2           ;# slew between these fractions of the output step
    variable high_fraction 0.8
}

proc step::fail {message} {
    throw NOTAFFA $message
}

proc step::us {seconds} {
    return [format %.6g [expr {$seconds * 1e6}]]
}

# SAMPLES

# Times and values of the output, checked to rise in time
proc step::samples {deck file} {
    variable columns
    lassign [results::table $deck $file] names rows
    foreach column $columns {
        set index($column) [lsearch -exact $names $column]
        if {$index($column) < 0} {
            fail "$deck: $file has no column $column"
        }
    }
    lassign $columns time output

    set times {}
    set values {}
    set line 1
    foreach row $rows {
        incr line
        set now [lindex $row $index($time)]
        if {[llength $times] && $now <= [lindex $times end]} {
            fail "$deck: $file time does not rise at line $line ($now s after [lindex $times end] s)"
        }
        lappend times [expr {double($now)}]
        lappend values [expr {double([lindex $row $index($output)])}]
    }
    return [list $times $values]
}

# Indices of the first and last sample from START to STOP
proc step::window {deck file times start stop} {
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $stop} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0} {
        fail "$deck: $file has no samples from [us $start] us to [us $stop] us"
    }
    return [list $first $last]
}

# Output at TIME, linear between the samples either side
proc step::value_at {deck file times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "$deck: $file runs from [us [lindex $times 0]] us to [us [lindex $times end]] us,\
            so it holds no output at [us $time] us"
    }
    set index 0
    while {[lindex $times $index+1] ne "" && [lindex $times $index+1] <= $time} {
        incr index
    }
    set before [lindex $times $index]
    if {$before == $time || [lindex $times $index+1] eq ""} {
        return [lindex $values $index]
    }
    set after [lindex $times $index+1]
    set part [expr {($time - $before) / ($after - $before)}]
    return [expr {[lindex $values $index] + $part * ([lindex $values $index+1] - [lindex $values $index])}]
}

# EDGES

# Final level, settling time and extreme output of one edge from START
# until STOP. The samples are scanned backwards for the last one outside
# the band, and the band crossing after it is interpolated linearly.
proc step::edge {deck file times values name start stop band} {
    lassign [window $deck $file $times $start $stop] first last
    set level [value_at $deck $file $times $values $stop]

    set error [expr {abs([lindex $values $last] - $level)}]
    if {$error > $band} {
        fail "$deck: $file: the $name edge at [us $start] us is still [format %.4g [expr {$error * 1e3}]] mV\
            from its final level at [us [lindex $times $last]] us, outside its band of\
            [format %.4g [expr {$band * 1e3}]] mV"
    }

    set outside -1
    for {set index $last} {$index >= $first} {incr index -1} {
        if {abs([lindex $values $index] - $level) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        fail "$deck: $file: the output never leaves the band of [format %.4g [expr {$band * 1e3}]] mV\
            after the $name edge at [us $start] us"
    }
    set far [expr {abs([lindex $values $outside] - $level)}]
    set near [expr {abs([lindex $values $outside+1] - $level)}]
    set before [lindex $times $outside]
    set after [lindex $times $outside+1]
    set settled [expr {$before + ($far - $band) / ($far - $near) * ($after - $before)}]

    # The final level counts as a sample, so an edge without overshoot gives 0.
    set extremes [list $level {*}[lrange $values $first $last]]
    return [dict create level $level settle [expr {$settled - $start}] \
        peak [tcl::mathfunc::max {*}$extremes] dip [tcl::mathfunc::min {*}$extremes]]
}

# Time at which the output first falls through LEVEL from START until STOP
proc step::falls_through {deck file times values start stop level} {
    lassign [window $deck $file $times $start $stop] first last
    for {set index $first} {$index < $last} {incr index} {
        set above [lindex $values $index]
        set below [lindex $values $index+1]
        if {$above > $level && $below <= $level} {
            set before [lindex $times $index]
            set after [lindex $times $index+1]
            return [expr {$before + ($above - $level) / ($above - $below) * ($after - $before)}]
        }
    }
    fail "$deck: $file: the output never falls through [format %.6g $level] V\
        from [us $start] us to [us $stop] us"
}

# FIGURES

# Step figures of the output in FILE, a wrdata table of time and v(out).
# The input steps up by SIZE volts at RISE and back at FALL, and the run
# ends at END (all in s).
proc step::figures {deck file rise fall end size} {
    variable band
    variable guard
    variable low_fraction
    variable high_fraction

    foreach value [list $rise $fall $end $size] {
        if {![results::is_number $value]} {
            fail "$deck: edge time or step '$value' is not a finite number"
        }
    }
    if {!($rise < $fall - $guard && $fall < $end - $guard)} {
        fail "$deck: edges at $rise s and $fall s and the end at $end s are not in order"
    }
    if {$size <= 0} {
        fail "$deck: input step $size V is not above 0"
    }

    lassign [samples $deck $file] times values
    set width [expr {$band * $size}]
    set up [edge $deck $file $times $values rising $rise [expr {$fall - $guard}] $width]
    set down [edge $deck $file $times $values falling $fall [expr {$end - $guard}] $width]

    # SLEW
    set high [dict get $up level]
    set low [dict get $down level]
    if {$low >= $high} {
        fail "$deck: $file: the falling edge at [us $fall] us does not fall\
            ([format %.6g $high] V before it, [format %.6g $low] V after it)"
    }
    set upper [expr {$low + $high_fraction * ($high - $low)}]
    set lower [expr {$low + $low_fraction * ($high - $low)}]
    set stop [expr {$end - $guard}]
    set upper_time [falls_through $deck $file $times $values $fall $stop $upper]
    set lower_time [falls_through $deck $file $times $values $fall $stop $lower]
    if {$upper_time >= $lower_time} {
        fail "$deck: $file: the falling edge at [us $fall] us passes [format %.6g $lower] V at\
            [us $lower_time] us, not after [format %.6g $upper] V at [us $upper_time] us"
    }
    set slope [expr {($lower - $upper) / ($lower_time - $upper_time) / 1e6}]

    # WORSE EDGE
    set rise_us [expr {[dict get $up settle] * 1e6}]
    set fall_us [expr {[dict get $down settle] * 1e6}]
    if {$fall_us > $rise_us} {
        set worse fall
        set settle $fall_us
    } else {
        set worse rise
        set settle $rise_us
    }

    return [dict create settle_us $settle worse $worse slew_neg_vpus [expr {-$slope}] \
        slope_fall_vpus $slope settle_rise_us $rise_us settle_fall_us $fall_us \
        overshoot_rise_mv [expr {([dict get $up peak] - $high) * 1e3}] \
        undershoot_fall_mv [expr {($low - [dict get $down dip]) * 1e3}] \
        high_v $high low_v $low]
}
