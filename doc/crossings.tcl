namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # name, MOS corner, vdd, temperature, passives, iref. The passives name
    # the cap corner only, because the cell holds no resistor.
    variable cases {
        ff_low_hot_bcs    ff 1.08 125 bcs 4.25e-6
        ff_high_hot_wcs   ff 1.32 125 wcs 5.75e-6
        ff_low_hot_wcs    ff 1.08 125 wcs 4.25e-6
        ss_low_cold_bcs   ss 1.08 -40 bcs 4.25e-6
        ss_high_cold_bcs  ss 1.32 -40 bcs 5.75e-6
        ff_low_cold_bcs   ff 1.08 -40 bcs 4.25e-6
    }
    variable offsets {-0.15 0 0.15}

    # binding rows, then the stretch rows of the step bench
    variable limits {
        gain_db       {min 85}
        gbw_mhz       {min 1.0}
        pm_deg        {min 55}
        iq_ua         {max 180}
        settle_us     {max 3}
        slew_neg_vpus {min 0.5}
    }
    variable formats {gain_db %.1f gbw_mhz %.2f pm_deg %.1f iq_ua %.1f settle_us %.2f slew_neg_vpus %.2f}
}

lappend auto_path [file join $crossings::root lib]
package require notaffa::results

# sf and fs at both supply and temperature extremes, iref paired with the
# supply as the locked corners pair it, then swapped
apply {{} {
    foreach process {sf fs} {
        foreach {supply vdd iref swapped} {low 1.08 4.25e-6 5.75e-6 high 1.32 5.75e-6 4.25e-6} {
            foreach {heat temp} {cold -40 hot 125} {
                lappend crossings::cases ${process}_${supply}_$heat $process $vdd $temp typ $iref
                lappend crossings::cases ${process}_${supply}_${heat}_swap $process $vdd $temp typ $swapped
            }
        }
    }
}}

proc crossings::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::deck {bench netlist process vdd temp cap iref vcm} {
    variable root
    set corner [dict create mos $process vdd $vdd temp $temp cap $cap ibias $iref]
    return [results::compose [read_text [file join $root benches $bench.sp]] $corner $vcm $netlist]
}

proc crossings::run {folder bench netlist args} {
    file mkdir $folder
    set channel [open [file join $folder $bench.sp] w]
    puts -nonewline $channel [deck $bench $netlist {*}$args]
    close $channel
    return [results::simulate $folder $bench.sp]
}

proc crossings::limit {figure value} {
    variable limits
    if {![dict exists $limits $figure]} {
        error "no row for figure '$figure'"
    }
    if {![results::is_number $value]} {
        error "$figure = '$value', not a finite number"
    }
    return [dict get $limits $figure]
}

# Table text of a figure and whether it misses its row
proc crossings::cell {figure value} {
    variable formats
    lassign [limit $figure $value] sense bound
    set text [format [dict get $formats $figure] $value]
    set missed [expr {$sense eq "min" ? $value < $bound : $value > $bound}]
    if {$missed} {
        append text " MISS ($sense $bound)"
    }
    return [list $text $missed]
}

# Worst of {case vcm value} entries against the row of the figure. The first
# of equal values is kept.
proc crossings::worst {figure entries} {
    if {[llength $entries] == 0} {
        error "no values of $figure"
    }
    set worst {}
    foreach entry $entries {
        lassign $entry name vcm value
        lassign [limit $figure $value] sense bound
        if {$worst eq "" ||
            ($sense eq "min" && $value < [lindex $worst 2]) ||
            ($sense eq "max" && $value > [lindex $worst 2])} {
            set worst $entry
        }
    }
    return $worst
}

proc crossings::print_table {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    puts $rule
    puts [string trimright [join [lmap title $header width $widths {format %-*s $width $title}]]]
    puts $rule
    foreach row $rows {
        puts [string trimright [join [lmap field $row width $widths {format %-*s $width $field}]]]
    }
    puts $rule
}

proc crossings::main {} {
    variable root
    variable cases
    variable offsets
    variable limits
    variable formats

    # NETLIST
    if {[catch {exec make --no-print-directory -C $root netlist 2>@1} message]} {
        error "make netlist failed: $message"
    }
    set netlist [file join $root build paper affc.spice]
    set runs [file join $root build crossings]

    # RUNS
    set rows {}
    foreach {name process vdd temp cap iref} $cases {
        set case_dir [file join $runs $name]
        file delete -force $case_dir

        set output [run [file join $case_dir supply] supply $netlist $process $vdd $temp $cap $iref 0]
        set iq [dict get [results::figures supply.sp $output {iq_ua}] iq_ua]
        set output [run [file join $case_dir step] step $netlist $process $vdd $temp $cap $iref 0]
        set step [results::figures step.sp $output {settle_us slew_neg_vpus settle_rise_us settle_fall_us
            overshoot_rise_mv undershoot_fall_mv}]

        foreach vcm $offsets {
            set output [run [file join $case_dir loop_$vcm] loop $netlist $process $vdd $temp $cap $iref $vcm]
            set figures [results::figures loop.sp $output {gain_db gbw_mhz pm_deg}]
            # supply.sp has its input at VDD/2 and step.sp steps about it, so
            # their figures belong to the vcm 0 row
            if {$vcm == 0} {
                dict set figures iq_ua $iq
                dict set figures settle_us [dict get $step settle_us]
                dict set figures slew_neg_vpus [dict get $step slew_neg_vpus]
            }
            lappend rows [list $name $process $vdd $temp $cap $iref $vcm $figures]
        }
    }

    # TABLE
    set misses 0
    set printed {}
    set entries {}
    foreach row $rows {
        lassign $row name process vdd temp cap iref vcm figures
        set line [list $name $process $vdd $temp $cap $iref $vcm]
        foreach figure {gain_db gbw_mhz pm_deg iq_ua settle_us slew_neg_vpus} {
            if {![dict exists $figures $figure]} {
                lappend line ""
                continue
            }
            set value [dict get $figures $figure]
            lassign [cell $figure $value] text missed
            lappend line $text
            incr misses $missed
            dict lappend entries $figure [list $name $vcm $value]
        }
        lappend printed $line
    }
    print_table {case mos vdd_v temp_c passives iref_a vcm_v gain_db gbw_mhz pm_deg iq_ua settle_us slew_vpus} $printed
    puts ""

    # WORST CASES
    set worst_rows {}
    dict for {figure row} $limits {
        lassign $row sense bound
        lassign [worst $figure [dict get $entries $figure]] name vcm value
        set margin [expr {$sense eq "min" ? $value - $bound : $bound - $value}]
        lappend worst_rows [list $figure "$sense $bound" \
            [format [dict get $formats $figure] $value] \
            [format [dict get $formats $figure] $margin] $name $vcm]
    }
    print_table {figure limit worst margin case vcm_v} $worst_rows
    puts ""
    set count [expr {[llength $cases] / 6}]
    puts "[llength $rows] loop runs, $count supply runs and $count step runs, $misses misses"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        puts stderr "usage: tclsh doc/crossings.tcl"
        exit 1
    }
    if {[catch crossings::main message]} {
        puts stderr $message
        exit 1
    }
}
