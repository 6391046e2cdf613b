package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid_check]
set runs [file join $root build tests gmid_check]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::gmid
package require notaffa::results
package require csv

set gmid::tables [file join $root build gmid]
set finger 5                                    ;# um, the tables' reference width
set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
set boltzmann 8.617333262e-5                    ;# eV/K

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc record {file line} {
    set channel [open [file join $::runs $file] a]
    puts $channel $line
    close $channel
}

proc kelvin {temp} {
    return [expr {$temp + 273.15}]
}

# TABLE ROWS

# Row of a built table at one bias as a dict of its columns
proc table_row {device corner temp length vgs vds vsb} {
    set name [gmid::table_name $device $corner $temp $length]
    set path [gmid::table_path $name]
    if {![file isfile $path]} {
        error "$name: [file tail $path] is missing, run make"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [csv::split [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$name: line '$line' holds [llength $fields] fields"
        }
        lassign $fields row_vgs row_vds row_vsb
        if {abs($row_vgs - $vgs) < 1e-9 && abs($row_vds - $vds) < 1e-9
                && abs($row_vsb - $vsb) < 1e-9} {
            set row {}
            foreach column $header field $fields {
                if {![string is double -strict $field]} {
                    error "$name: $column '$field' is not a number"
                }
                dict set row $column $field
            }
            return $row
        }
    }
    error "$name: no row at vgs $vgs vds $vds vsb $vsb"
}

# Row of the largest gm/ID at one bias, where gmid::lookup starts its branch
proc branch_top {device corner temp length {vds 0.6} {vsb 0}} {
    set name [gmid::table_name $device $corner $temp $length]
    set lines [split [string trimright [read_text [gmid::table_path $name]] \n] \n]
    set header [csv::split [lindex $lines 0]]
    set top {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {abs([lindex $fields 1] - $vds) > 1e-9 || abs([lindex $fields 2] - $vsb) > 1e-9} {
            continue
        }
        if {$top eq "" || [lindex $fields 4] >= [dict get $top gm_id]} {
            set top {}
            foreach column $header field $fields {
                dict set top $column $field
            }
        }
    }
    if {$top eq ""} {
        error "$name: no rows at vds $vds vsb $vsb"
    }
    return $top
}

# SECOND SIMULATIONS

# Drain current, gm and gds by central differences, the AC gate capacitance
# and the model's own capacitances of one device, each read through
# results::figures from a run in build/tests/gmid_check/NAME
proc second {name device corner temp length fingers width vgs vds vsb} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set deck [string map [list @NAME@ $name @MODEL@ [dict get $::models $device] \
        @FINGERS@ $fingers @WIDTH@ [gmid::label $width] @LENGTH@ [gmid::label $length] \
        @CORNER@ $corner @TEMP@ [gmid::label $temp] @SIGN@ $sign \
        @VGS@ [format %.9g $vgs] @VDS@ [gmid::label $vds] @VSB@ [gmid::label $vsb]] \
        [read_text [file join $::cases bias.cir]]]
    write_text [file join $folder $name.cir] $deck
    set text [results::simulate $folder $name.cir]
    return [results::figures build/tests/gmid_check/$name/$name.cir $text \
        {id gm gds model_cgg model_cgsol model_cgdol cgg}]
}

# Relative deviation of SIMULATED from TABLE
proc deviation {simulated table} {
    return [expr {$simulated / double($table) - 1}]
}

proc within {simulated table tolerance} {
    return [expr {abs([deviation $simulated $table]) <= $tolerance}]
}

# Empty when SIMULATED is within TOLERANCE of TABLE, else a line saying by
# how much; every comparison also goes to FILE for the design note.
proc compare {run what table simulated tolerance {file checks.txt}} {
    set line [format {%-16s %-8s %12.5g %12.5g %+8.2f %%} $run $what $table $simulated \
        [expr {100 * [deviation $simulated $table]}]]
    record $file $line
    if {[within $simulated $table $tolerance]} {
        return {}
    }
    return [list "$line, not within [expr {100 * $tolerance}] %"]
}

record checks.txt [format {%-16s %-8s %12s %12s %9s} run figure table simulated deviation]

# COMPARISON LIMITS

test gmid_check-within-limit {2 % passes and just over 2 % fails, on both sides} -body {
    list [within 1.0199 1 0.02] [within 1.0201 1 0.02] [within 0.9801 1 0.02] [within 0.9799 1 0.02]
} -result {1 0 1 0}

test gmid_check-compare-report {a comparison past its limit is reported with both figures} -body {
    set report [compare limit id 1e-6 1.03e-6 0.02 limit.txt]
    list [llength $report] [regexp {1e-06 +1.03e-06 +\+3.00 %, not within 2.0 %} [lindex $report 0]]
} -result {1 1}

test gmid_check-row-missing {a bias off the table's grid fails} -body {
    list [catch {table_row nmos tt 27 1 0.3025 0.6 0} message] $message
} -result {1 {nmos_tt_27C_1um: no row at vgs 0.3025 vds 0.6 vsb 0}}

test gmid_check-row-no-table {a table that make did not write fails} -body {
    list [catch {table_row nmos tt 60 1 0.3 0.6 0} message] $message
} -result {1 {nmos_tt_60C_1um: nmos_tt_60C_1um.csv is missing, run make}}

test gmid_check-second-missing-figure {a deck that prints no gds fails naming it} -body {
    set folder [file join $runs nogds]
    file mkdir $folder
    set deck [string map {{print id gm gds} {print id gm}} [read_text [file join $cases bias.cir]]]
    write_text [file join $folder nogds.cir] [string map {@NAME@ nogds @MODEL@ sg13_lv_nmos
        @FINGERS@ 1 @WIDTH@ 5 @LENGTH@ 1 @CORNER@ tt @TEMP@ 27 @SIGN@ 1 @VGS@ 0.4 @VDS@ 0.6
        @VSB@ 0} $deck]
    set text [results::simulate $folder nogds.cir]
    list [catch {results::figures nogds.cir $text {id gm gds}} message] $message
} -result {1 {nogds.cir: ngspice printed no gds}}

# SIZED DEVICES
# gmid::size gives fingers of 5 um and the VGS for the exact current; the
# device is simulated as ng=n, w=n*5u at that bias.

foreach {label device length corner temp gm_id current vds vsb} {
    nmos nmos 2 ss 27 22 2.5e-6 0.6 0
    pmos pmos 1 fs 125 12 10e-6 1.1 0.3
} {
    test gmid_check-size-$label "$device sized at gm/ID $gm_id, L $length um, $current A,\
            $corner [gmid::label $temp] C: drain current and gm within 2 %" -body {
        set sizes [gmid::size $device ${length}u $corner $temp $gm_id $current $vds $vsb]
        set fingers [dict get $sizes fingers]
        set run size_$label
        set sim [second $run $device $corner $temp $length $fingers \
            [expr {$fingers * $finger}] [dict get $sizes vgs] $vds $vsb]
        record checks.txt [format {%-16s fingers %d, vgs %.4f V} $run $fingers [dict get $sizes vgs]]
        concat [expr {$fingers > 1 ? {} : {one finger only}}] \
            [compare $run id [dict get $sizes id] [dict get $sim id] 0.02] \
            [compare $run gm [dict get $sizes gm] [dict get $sim gm] 0.02] \
            [compare $run gm_id [dict get $sizes gm_id] \
                [expr {[dict get $sim gm] / [dict get $sim id]}] 0.02]
    } -result {}
}

# COLUMNS AT TABLE POINTS
# One row of each device's table, simulated again; ft at these rows is
# above 100 MHz, so the AC run at 1 MHz is far below it.

foreach {label device corner temp length vgs vds vsb} {
    nmos nmos tt 27 1 0.45 0.6 0
    pmos pmos tt 27 1 0.55 1.1 0.3
} {
    set run columns_$label
    set row {}
    set sim {}

    test gmid_check-columns-$label-run "$device at vgs $vgs vds $vds vsb $vsb: the second run gives every figure" -body {
        set row [table_row $device $corner $temp $length $vgs $vds $vsb]
        set sim [second $run $device $corner $temp $length 1 $finger $vgs $vds $vsb]
        dict keys $sim
    } -result {id gm gds model_cgg model_cgsol model_cgdol cgg}

    test gmid_check-columns-$label-current "$device at vgs $vgs: id_w and gm/ID within 2 %" -body {
        set gm_id [expr {[dict get $sim gm] / [dict get $sim id]}]
        concat [compare $run id_w [dict get $row id_w] [expr {[dict get $sim id] / ($finger * 1e-6)}] 0.02] \
            [compare $run gm_id [dict get $row gm_id] $gm_id 0.02]
    } -result {}

    test gmid_check-columns-$label-gm_gds "$device at vgs $vgs: gm_gds against dID/dVGS over dID/dVDS within 2 %" -body {
        compare $run gm_gds [dict get $row gm_gds] [expr {[dict get $sim gm] / [dict get $sim gds]}] 0.02
    } -result {}

    test gmid_check-columns-$label-cgg_w "$device at vgs $vgs: cgg_w against the AC gate current within 2 %" -body {
        compare $run cgg_w [dict get $row cgg_w] [expr {[dict get $sim cgg] / ($finger * 1e-6)}] 0.02
    } -result {}

    test gmid_check-columns-$label-ft "$device at vgs $vgs: ft against gm / (2 pi Cgg) of the second run within 2 %" -body {
        set ft [expr {[dict get $sim gm] / (2 * acos(-1) * [dict get $sim cgg])}]
        concat [expr {[dict get $row ft] > 1e8 ? {} : {ft below 100 MHz, too near the AC run}}] \
            [compare $run ft [dict get $row ft] $ft 0.02]
    } -result {}

    # The model's cgg leaves out the overlap charges, which PSP reports apart.
    test gmid_check-columns-$label-overlap "$device at vgs $vgs: the AC Cgg is the model's cgg plus cgsol and cgdol" -body {
        set model [expr {[dict get $sim model_cgg] + [dict get $sim model_cgsol] + [dict get $sim model_cgdol]}]
        record checks.txt [format {%-16s model cgg %.4g F, cgsol %.4g F, cgdol %.4g F} $run \
            [dict get $sim model_cgg] [dict get $sim model_cgsol] [dict get $sim model_cgdol]]
        compare $run cgg_sum $model [dict get $sim cgg] 0.005
    } -result {}
}

# VDSAT
# PSP's vdss is the knee of its effective drain voltage, (VGS - VT)/n less
# velocity saturation in strong inversion and ln(50) phit1 in weak inversion.
# The hand figure in strong inversion is the square law, 2 / (n gm/ID), with
# n = 1 / (gm/ID kT/q) from a second run at the row of largest gm/ID.

foreach {label device vgs} {nmos nmos 0.6 pmos pmos 0.7} {
    test gmid_check-vdsat-$label-strong "$device at vgs $vgs, gm/ID near 5: vdsat within 10 % of 2 / (n gm/ID)" -body {
        set row [table_row $device tt 27 1 $vgs 0.6 0]
        set top [branch_top $device tt 27 1]
        set strong [second vdsat_${label}_strong $device tt 27 1 1 $finger $vgs 0.6 0]
        set weak [second vdsat_${label}_weak $device tt 27 1 1 $finger [dict get $top vgs] 0.6 0]
        set slope [expr {[dict get $weak id] / ([dict get $weak gm] * $boltzmann * [kelvin 27])}]
        set hand [expr {2 * [dict get $strong id] / ($slope * [dict get $strong gm])}]
        record checks.txt [format {%-16s n %.3f from gm/ID %.2f at vgs %.3f} vdsat_$label $slope \
            [expr {[dict get $weak gm] / [dict get $weak id]}] [dict get $top vgs]]

        # At gm/ID 5 to 6 the kT/q term and mobility reduction move vdss by
        # under 5 % from the square law at L 0.5 to 2 um, and a factor of 2
        # or the vdsat of a row 0.1 V away falls outside 10 %.
        compare vdsat_$label vdsat [dict get $row vdsat] $hand 0.10
    } -result {}

    test gmid_check-vdsat-$label-weak "$device: vdsat at the row of largest gm/ID is ln(50) kT/q, raised by at most 12 %" -body {
        set wrong {}
        foreach temp {-40 27 125} {
            set top [branch_top $device tt $temp 1]
            set hand [expr {log(50) * $boltzmann * [kelvin $temp]}]
            set ratio [expr {[dict get $top vdsat] / $hand}]
            record checks.txt [format {%-16s vdsat %.4f V at vgs %.3f, ln(50) kT/q %.4f V, ratio %.3f} \
                ${device}_tt_${temp}C_1um [dict get $top vdsat] [dict get $top vgs] $hand $ratio]

            # phit1 is kT/q times the kit's interface-trap and short-channel
            # factors, 1.0 to 1.1 in these tables; a table at the wrong
            # temperature is off by more than 20 %.
            if {$ratio < 1.0 || $ratio > 1.12} {
                lappend wrong "$temp C: [dict get $top vdsat] V is $ratio times $hand V"
            }
        }
        set wrong
    } -result {}
}

# CORNERS AND TEMPERATURE

test gmid_check-corner-current {ff carries more current than tt and tt more than ss, both devices, L 0.13 1 8 um} -body {
    set wrong {}
    foreach device {nmos pmos} {
        foreach length {0.13 1 8} {
            foreach vgs {0.3 0.6 0.9} {
                foreach corner {ss tt ff} {
                    set $corner [dict get [table_row $device $corner 27 $length $vgs 0.6 0] id_w]
                }
                if {!($ff > $tt && $tt > $ss)} {
                    lappend wrong "$device L $length vgs $vgs: ss $ss tt $tt ff $ff"
                }
            }
        }
    }
    set wrong
} -result {}

# The kit's mos_sf is slow NMOS with fast PMOS, mos_fs the reverse.
test gmid_check-corner-cross {fs is the fast NMOS and sf the fast PMOS corner} -body {
    set wrong {}
    foreach {device fast slow} {nmos fs sf pmos sf fs} {
        foreach length {0.13 1 8} {
            foreach vgs {0.3 0.6 0.9} {
                set high [dict get [table_row $device $fast 27 $length $vgs 0.6 0] id_w]
                set low [dict get [table_row $device $slow 27 $length $vgs 0.6 0] id_w]
                if {$high <= $low} {
                    lappend wrong "$device L $length vgs $vgs: $fast $high $slow $low"
                }
            }
        }
    }
    set wrong
} -result {}

test gmid_check-temp-order {the largest gm/ID falls from -40 to 27 to 125 C, both devices, three corners} -body {
    set wrong {}
    foreach device {nmos pmos} {
        foreach corner {tt ss ff} {
            set cold [dict get [branch_top $device $corner -40 1] gm_id]
            set room [dict get [branch_top $device $corner 27 1] gm_id]
            set hot [dict get [branch_top $device $corner 125 1] gm_id]
            if {!($cold > $room && $room > $hot)} {
                lappend wrong "$device $corner: $cold $room $hot"
            }
        }
    }
    set wrong
} -result {}

# Weak-inversion gm/ID is 1 / (n kT/q), so the maxima scale as 1/T when n
# holds; a deck whose .temp did not take would give a ratio of 1.
test gmid_check-temp-taken {the largest gm/ID at -40 and 125 C is that at 27 C times 300.15 K / T within 5 %} -body {
    set wrong {}
    foreach device {nmos pmos} {
        set room [dict get [branch_top $device tt 27 1] gm_id]
        foreach temp {-40 125} {
            set value [dict get [branch_top $device tt $temp 1] gm_id]
            set expected [expr {$room * [kelvin 27] / [kelvin $temp]}]
            if {![within $value $expected 0.05]} {
                lappend wrong "$device $temp C: $value, expected $expected"
            }
        }
    }
    set wrong
} -result {}

test gmid_check-temp-figures {largest gm/ID and id_w at gm/ID 15 for the design note} -body {
    record tables.txt [format {%-6s %6s %14s %16s %16s} device temp "largest gm/ID" \
        "vgs there (V)" "id_w at 15 (A/m)"]
    foreach device {nmos pmos} {
        foreach temp {-40 27 125} {
            set top [branch_top $device tt $temp 1]
            set lookup [gmid::lookup $device 1u tt $temp 15]
            record tables.txt [format {%-6s %6s %14.2f %16.3f %16.4g} $device $temp \
                [dict get $top gm_id] [dict get $top vgs] [dict get $lookup id_w]]
        }
    }
    llength [split [string trim [read_text [file join $runs tables.txt]]] \n]
} -result 7

# WORST CORNER ON THE BUILT TABLES

foreach {label device gm_id field direction} {
    nmos-id_w nmos 15 id_w greatest
    nmos-ft nmos 15 ft least
    pmos-id_w pmos 12 id_w least
    pmos-vgs pmos 12 vgs greatest
} {
    test gmid_check-worst-$label "$direction $field of $device at gm/ID $gm_id over five corners, in both orders" -body {
        set corners {tt ss ff sf fs}
        set values {}
        foreach corner $corners {
            dict set values $corner [dict get [gmid::lookup $device 1u $corner 27 $gm_id] $field]
        }
        set sorted [lsort -real -stride 2 -index 1 [expr {$direction eq "least" ? "-increasing" : "-decreasing"}] $values]
        set expected [lindex $sorted 0]
        set margin [expr {abs([lindex $sorted 1] / [lindex $sorted 3] - 1)}]
        record worst.txt [format {%-6s gm/ID %2d %-8s %-4s %s} $device $gm_id $direction $field $values]
        list [expr {$margin > 1e-3}] [gmid::worst $device 1u $corners 27 $gm_id $field $direction] \
            [gmid::worst $device 1u [lreverse $corners] 27 $gm_id $field $direction] $expected
    } -match regexp -result {^1 ([a-z]+) \1 \1$}
}

# FINGER WIDTH
# Single fingers of 1 and 10 um against the 5 um table at the same bias;
# the 5 um runs show that the comparison itself adds nothing.

set widths {}

test gmid_check-width-runs {single fingers of 1, 5 and 10 um at two rows of each device, written to width.txt} -body {
    record width.txt [format {%-6s %6s %8s %10s %10s  %s} device vgs "W (um)" id_w gm_id run]
    foreach {device points} {nmos {0.2 0.6} pmos {0.3 0.7}} {
        foreach vgs $points {
            set row [table_row $device tt 27 1 $vgs 0.6 0]
            foreach width {1 5 10} {
                set run width_${device}_[gmid::label $vgs]_${width}um
                set sim [second $run $device tt 27 1 1 $width $vgs 0.6 0]
                set id_w [deviation [expr {[dict get $sim id] / ($width * 1e-6)}] [dict get $row id_w]]
                set gm_id [deviation [expr {[dict get $sim gm] / [dict get $sim id]}] [dict get $row gm_id]]
                dict set widths $device $vgs $width [list $id_w $gm_id]
                record width.txt [format {%-6s %6.2f %8d %+9.1f%% %+9.1f%%  %s} $device $vgs $width \
                    [expr {100 * $id_w}] [expr {100 * $gm_id}] $run]
            }
        }
    }
    llength [split [string trim [read_text [file join $runs width.txt]]] \n]
} -result 13

test gmid_check-width-reference {a 5 um finger gives the table's id_w and gm/ID within 0.1 %} -body {
    set wrong {}
    dict for {device points} $widths {
        dict for {vgs sizes} $points {
            foreach value [dict get $sizes 5] {
                if {abs($value) > 1e-3} {
                    lappend wrong "$device vgs $vgs: $value"
                }
            }
        }
    }
    set wrong
} -result {}

# Found in these runs: NMOS id_w rises with the finger width and PMOS id_w
# falls, by more in weak than in strong inversion.
test gmid_check-width-nmos {NMOS: the 10 um finger carries more and the 1 um finger less than the table} -body {
    set wrong {}
    foreach vgs {0.2 0.6} {
        lassign [dict get $widths nmos $vgs 10] wide
        lassign [dict get $widths nmos $vgs 1] narrow
        if {!($wide > 0.02 && $narrow < -0.02)} {
            lappend wrong "vgs $vgs: 10 um $wide, 1 um $narrow"
        }
    }
    set weak [lindex [dict get $widths nmos 0.2 10] 0]
    set strong [lindex [dict get $widths nmos 0.6 10] 0]
    if {$weak <= $strong} {
        lappend wrong "10 um: $weak in weak inversion, $strong in strong"
    }
    set wrong
} -result {}

test gmid_check-width-pmos {PMOS: the 1 um finger carries more and the 10 um finger less than the table} -body {
    set wrong {}
    foreach vgs {0.3 0.7} {
        lassign [dict get $widths pmos $vgs 10] wide
        lassign [dict get $widths pmos $vgs 1] narrow
        if {!($wide < 0 && $narrow > 0.02)} {
            lappend wrong "vgs $vgs: 10 um $wide, 1 um $narrow"
        }
    }
    set weak [lindex [dict get $widths pmos 0.3 1] 0]
    set strong [lindex [dict get $widths pmos 0.7 1] 0]
    if {$weak <= $strong} {
        lappend wrong "1 um: $weak in weak inversion, $strong in strong"
    }
    set wrong
} -result {}

# FIGURE

proc run_figure {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root doc gmid_figure.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test gmid_check-figure-same {doc/gmid.svg is what doc/gmid_figure.tcl writes from the built tables} -body {
    set output [file join $runs gmid.svg]
    set result [run_figure $output]
    list $result [expr {[file isfile $output]
        && [read_text $output] eq [read_text [file join $root doc gmid.svg]]}]
} -result {{0 {}} 1}

test gmid_check-figure-missing {the figure script fails on a folder without the tables} -body {
    set folder [file join $runs figure_missing]
    file mkdir $folder
    run_figure [file join $folder gmid.svg] $folder
} -match glob -result {1 {*nmos_tt_27C_1um.csv is missing*}}

test gmid_check-figure-garbled {the figure script fails on a field that is no number} -body {
    set folder [file join $runs figure_garbled]
    file mkdir $folder
    foreach path [glob [file join $root build gmid *_27C_*.csv]] {
        file copy -force $path $folder
    }
    set path [file join $folder pmos_ff_27C_1um.csv]
    set lines [split [read_text $path] \n]
    lset lines 100 [string map {, ,x} [lindex $lines 100]]
    write_text $path [join $lines \n]
    run_figure [file join $folder gmid.svg] $folder
} -match glob -result {1 {*pmos_ff_27C_1um: line 101*not a number*}}

cleanupTests
