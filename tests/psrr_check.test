package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases psrr_check]
set runs [file join $root build tests psrr_check]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::results
source [file join $root tests cases loop_check decks.tcl]

set db_limit 1                                  ;# dB, transient against the bench
set linear_limit 0.1                            ;# dB, rejection at twice the ripple
set settle_limit 0.05                           ;# dB, rejection of two successive periods
set supply_limit 0.001                          ;# supply amplitude read back against the deck's
set ripple_hz 1e4
set ripples {0.01 0.02}                         ;# V, supply amplitude
set settle 1                                    ;# periods of start-up left out of every window
set reading_limit 5e-4                          ;# lock-in on sine.txt against its amplitude
set window_limit 1e-6                           ;# periods, off a whole number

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

proc fail {message} {
    return -code error -level 2 -errorcode NOTAFFA $message
}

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

# RUNS
# Run folder and ngspice output of TEXT, composed for CORNER in folder NAME
proc run {name deck text corner} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel [compose $text $corner 0 [netlist]]
    close $channel
    return [list $folder [results::simulate $folder $deck]]
}

proc once {key script} {
    if {![dict exists $::made $key]} {
        dict set ::made $key [uplevel 1 $script]
    }
    return [dict get $::made $key]
}
set made {}

proc bench_psrr {corner} {
    set path [file join $::root benches psrr.sp]
    set text [read_text $path]
    lassign [run psrr_$corner psrr.sp $text $corner] folder output
    return [dict get [results::figures psrr.sp $output {psrr_db}] psrr_db]
}

# LOCK-IN
# Amplitude and phase (deg, of a sine from t = 0) of COLUMN at FREQUENCY
# over START to STOP, which must hold a whole number of periods. The table
# is taken as linear between its rows and each segment is integrated
# exactly against sin and cos, so a constant adds nothing over the window
# and uneven steps need no resampling.
proc lockin {deck file column frequency start stop} {
    foreach {name value} [list frequency $frequency start $start stop $stop] {
        if {![results::is_number $value]} {
            fail "$deck: lock-in $name '$value' is not a number"
        }
    }
    if {$frequency <= 0 || $stop <= $start} {
        fail "$deck: lock-in window $start to $stop s at $frequency Hz is empty"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {round($periods) < 1 || abs($periods - round($periods)) > $::window_limit} {
        fail "$deck: lock-in window $start to $stop s holds [format %.6g $periods] periods of\
            $frequency Hz, not a whole number"
    }

    lassign [results::table $deck $file] names rows
    foreach label {time column} key [list time $column] {
        set index($label) [lsearch -exact $names $key]
        if {$index($label) < 0} {
            fail "$deck: $file has no column $key"
        }
    }
    set first [lindex $rows 0 $index(time)]
    set last [lindex $rows end $index(time)]
    if {$start < $first || $stop > $last} {
        fail "$deck: lock-in window $start to $stop s lies outside $file ($first to $last s)"
    }

    # Rows inside the window, with its ends interpolated
    set points {}
    set previous {}
    set number 1
    foreach row $rows {
        incr number
        set time [lindex $row $index(time)]
        set value [lindex $row $index(column)]
        if {[llength $previous]} {
            lassign $previous time0 value0
            if {$time <= $time0} {
                fail "$deck: $file time does not rise at line $number"
            }
            foreach edge [list $start $stop] {
                if {$time0 < $edge && $edge < $time} {
                    lappend points [list $edge \
                        [expr {$value0 + ($value - $value0) * ($edge - $time0) / ($time - $time0)}]]
                }
            }
        }
        if {$start <= $time && $time <= $stop} {
            lappend points [list $time $value]
        }
        set previous [list $time $value]
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set sine 0.0
    set cosine 0.0
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from t0 x0
        lassign $to t1 x1
        set slope [expr {($x1 - $x0) / ($t1 - $t0)}]
        set sine [expr {$sine - ($x1 * cos($omega * $t1) - $x0 * cos($omega * $t0)) / $omega
            + $slope * (sin($omega * $t1) - sin($omega * $t0)) / $omega ** 2}]
        set cosine [expr {$cosine + ($x1 * sin($omega * $t1) - $x0 * sin($omega * $t0)) / $omega
            + $slope * (cos($omega * $t1) - cos($omega * $t0)) / $omega ** 2}]
    }
    set in_phase [expr {2 * $sine / ($stop - $start)}]
    set quadrature [expr {2 * $cosine / ($stop - $start)}]
    return [dict create amplitude [expr {hypot($in_phase, $quadrature)}] \
        phase [expr {atan2($quadrature, $in_phase) * 180 / acos(-1)}]]
}

proc rejection {supply output} {
    foreach {name value} [list supply $supply output $output] {
        if {![results::is_number $value] || $value <= 0} {
            fail "rejection: $name amplitude '$value' is not a positive number"
        }
    }
    return [expr {20 * log10(double($supply) / $output)}]
}

# TRANSIENT
# Supply and output amplitude over each period after the start-up and over
# both together, with the ripple of AMPLITUDE (V) on VDD
proc ripple_run {corner amplitude} {
    set anchor "\n.param ripple=0.01\n"
    set text [read_text [file join $::cases ripple.sp]]
    if {[string first $anchor $text] < 0} {
        fail "ripple.sp: no line '[string trim $anchor]'"
    }
    set text [string map [list $anchor "\n.param ripple=$amplitude\n"] $text]
    lassign [run ripple_${corner}_$amplitude ripple.sp $text $corner] folder output
    results::figures ripple.sp $output {}
    set file [file join $folder ripple.txt]

    set result {}
    foreach {window first last} {first 0 1 second 1 2 both 0 2} {
        set start [expr {double($::settle + $first) / $::ripple_hz}]
        set stop [expr {double($::settle + $last) / $::ripple_hz}]
        foreach column {supply output} {
            dict set result $window $column [lockin ripple.sp $file $column $::ripple_hz $start $stop]
        }
        dict set result $window psrr_db [rejection [dict get $result $window supply amplitude] \
            [dict get $result $window output amplitude]]
    }
    return $result
}

# COMPARISON
proc within {figure bench second limit} {
    foreach {label value} [list bench $bench "second method" $second] {
        if {![results::is_number $value]} {
            fail "$figure: $label '$value' is not a number"
        }
    }
    set difference [expr {$second - $bench}]
    if {abs($difference) <= $limit} {
        return ok
    }
    return "$figure: bench $bench, second method $second, [format %+.3f $difference] beyond $limit"
}

# TRANSIENT AGAINST BENCH AT TT
test psrr-check-transient {supply over output amplitude of the transient at 10 kHz within 1 dB of the bench} -body {
    set bench [once bench_tt {bench_psrr tt}]
    set small [once ripple_tt_[lindex $ripples 0] {ripple_run tt [lindex $ripples 0]}]
    set both [dict get $small both]
    record "psrr tt bench $bench transient [lindex $ripples 0] V: supply\
        [format %.6g [dict get $both supply amplitude]] V, output [format %.6g [dict get $both output amplitude]] V\
        at [format %.2f [dict get $both output phase]] deg, psrr_db [format %.3f [dict get $both psrr_db]]"
    within psrr_db $bench [dict get $both psrr_db] $db_limit
} -result ok

test psrr-check-linear {the rejection at twice the ripple is within 0.1 dB, so the output scales with the supply} -body {
    set small [once ripple_tt_[lindex $ripples 0] {ripple_run tt [lindex $ripples 0]}]
    set large [once ripple_tt_[lindex $ripples 1] {ripple_run tt [lindex $ripples 1]}]
    record "psrr tt transient [lindex $ripples 1] V: output\
        [format %.6g [dict get $large both output amplitude]] V, psrr_db [format %.3f [dict get $large both psrr_db]]"
    within psrr_db [dict get $small both psrr_db] [dict get $large both psrr_db] $linear_limit
} -result ok

test psrr-check-settled {the two periods after the start-up give the same rejection within 0.05 dB} -body {
    set small [once ripple_tt_[lindex $ripples 0] {ripple_run tt [lindex $ripples 0]}]
    record "psrr tt transient [lindex $ripples 0] V by period: [format %.3f [dict get $small first psrr_db]]\
        and [format %.3f [dict get $small second psrr_db]] dB"
    within psrr_db [dict get $small first psrr_db] [dict get $small second psrr_db] $settle_limit
} -result ok

test psrr-check-supply {the lock-in reads the deck's supply amplitude back within 0.1 %} -body {
    set result {}
    foreach amplitude $ripples {
        set run [once ripple_tt_$amplitude {ripple_run tt $amplitude}]
        set read [dict get $run both supply amplitude]
        lappend result [within supply $amplitude $read [expr {$supply_limit * $amplitude}]]
    }
    set result
} -result {ok ok}

# LOCK-IN ON HAND-MADE TABLES
# sine.txt holds 1 mV at 30 deg, bare and on 0.6 V, from 0 to 300 us.
# The rows are up to 0.8 us apart and the lock-in takes the table as linear
# between them, which reads a 10 kHz sine about 1e-4 low.
proc reading {read} {
    list [expr {abs([dict get $read amplitude] / 1e-3 - 1) < $::reading_limit}] \
        [format %.2f [dict get $read phase]]
}

test lockin-sine {amplitude and phase of a known sine are read back over whole periods} -body {
    reading [lockin t.sp [file join $cases sine.txt] bare 1e4 0 3e-4]
} -result {1 30.00}

test lockin-offset {a DC offset is ignored} -body {
    set bare [lockin t.sp [file join $cases sine.txt] bare 1e4 0.37e-4 2.37e-4]
    set offset [lockin t.sp [file join $cases sine.txt] offset 1e4 0.37e-4 2.37e-4]
    list [expr {abs([dict get $offset amplitude] / [dict get $bare amplitude] - 1) < 1e-6}] \
        [expr {abs([dict get $offset phase] - [dict get $bare phase]) < 1e-4}] \
        {*}[reading $offset]
} -result {1 1 1 30.00}

test lockin-window-inside {a window whose ends fall between rows gives the same reading} -body {
    reading [lockin t.sp [file join $cases sine.txt] offset 1e4 0.37e-4 1.37e-4]
} -result {1 30.00}

test lockin-half-period {a window of 1.5 periods is refused} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 0 1.5e-4
} -returnCodes error -errorCode NOTAFFA \
    -result {t.sp: lock-in window 0 to 1.5e-4 s holds 1.5 periods of 1e4 Hz, not a whole number}

test lockin-just-inside {a window 1e-7 periods over a whole number is taken} -body {
    reading [lockin t.sp [file join $cases sine.txt] bare 1e4 0 1.00000001e-4]
} -result {1 30.00}

test lockin-just-off {a window 1e-4 periods over a whole number is refused} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 0 1.0001e-4
} -returnCodes error -errorCode NOTAFFA \
    -result {t.sp: lock-in window 0 to 1.0001e-4 s holds 1.0001 periods of 1e4 Hz, not a whole number}

test lockin-short {a window far shorter than a period is refused} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 0 1e-12
} -returnCodes error -errorCode NOTAFFA \
    -result {t.sp: lock-in window 0 to 1e-12 s holds 1e-08 periods of 1e4 Hz, not a whole number}

test lockin-empty {a window that ends before it starts is refused} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 2e-4 1e-4
} -returnCodes error -errorCode NOTAFFA -result {t.sp: lock-in window 2e-4 to 1e-4 s at 1e4 Hz is empty}

test lockin-outside {a window past the end of the table is refused} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 1e-4 4e-4
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: lock-in window 1e-4 to 4e-4 s lies outside [file join $cases sine.txt] (0.00000000e+00 to 3.00000000e-04 s)"

test lockin-missing {a missing table fails} -body {
    lockin t.sp [file join $cases none.txt] bare 1e4 0 1e-4
} -returnCodes error -errorCode NOTAFFA -result "t.sp: no wrdata file [file join $cases none.txt]"

test lockin-garbled {a garbled value fails} -body {
    lockin t.sp [file join $cases garbled.txt] bare 1e4 0 1e-4
} -returnCodes error -errorCode NOTAFFA \
    -result "t.sp: [file join $cases garbled.txt] line 41 column bare: '9.80625229e-O4' is not a finite number"

test lockin-no-time {a table without a time column fails} -body {
    lockin t.sp [file join $cases no_time.txt] bare 1e4 0 1e-4
} -returnCodes error -errorCode NOTAFFA -result "t.sp: [file join $cases no_time.txt] has no column time"

test lockin-no-column {a table without the column asked for fails} -body {
    lockin t.sp [file join $cases sine.txt] output 1e4 0 1e-4
} -returnCodes error -errorCode NOTAFFA -result "t.sp: [file join $cases sine.txt] has no column output"

test lockin-falling {a table whose time falls fails} -body {
    lockin t.sp [file join $cases falling.txt] bare 1e5 0 2e-5
} -returnCodes error -errorCode NOTAFFA -result "t.sp: [file join $cases falling.txt] time does not rise at line 52"

test lockin-garbled-window {a garbled window fails} -body {
    lockin t.sp [file join $cases sine.txt] bare 1e4 0 1e-4s
} -returnCodes error -errorCode NOTAFFA -result {t.sp: lock-in stop '1e-4s' is not a number}

# DECK TEMPLATES
test lockin-tables-generated {the committed lock-in tables are what tables.tcl writes} -body {
    set folder [file join $runs tables]
    file delete -force $folder
    file mkdir $folder
    exec [info nameofexecutable] [file join $cases tables.tcl] $folder
    lmap name {sine.txt no_time.txt falling.txt garbled.txt} {
        expr {[read_text [file join $folder $name]] eq [read_text [file join $cases $name]]}
    }
} -result {1 1 1 1}

# TOLERANCES
test within-limits {a limit either side} -body {
    list [within psrr_db 47.0 47.99 1] [within psrr_db 47.0 46.01 1] \
        [within psrr_db 47.0 48.01 1] [within psrr_db 47.0 45.99 1]
} -result {ok ok {psrr_db: bench 47.0, second method 48.01, +1.010 beyond 1} {psrr_db: bench 47.0, second method 45.99, -1.010 beyond 1}}

test within-garbled {a garbled figure fails} -body {
    within psrr_db 47.0 4S.0 1
} -returnCodes error -errorCode NOTAFFA -result {psrr_db: second method '4S.0' is not a number}

test rejection-value {20 log10 of supply over output} -body {
    format %.3f [rejection 0.01 1e-4]
} -result 40.000

test rejection-no-output {an output without ripple fails} -body {
    rejection 0.01 0.0
} -returnCodes error -errorCode NOTAFFA -result {rejection: output amplitude '0.0' is not a positive number}

cleanupTests
