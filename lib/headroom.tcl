package provide notaffa::headroom 1.0
package require notaffa::target
package require notaffa::netlist
package require notaffa::results

namespace eval headroom {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable levels {-0.15 0.15}        ;# V, input at VDD/2 + vcm
    variable limit 0.050                ;# V, least |vds| - |vdss| of every device
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

}

proc headroom::fail {message} {
    throw NOTAFFA $message
}

# INSTANCES

# Names of the diode-connected devices (drain on their own gate net). They
# are saturated by construction and left out, because PSP's vdss of a
# weak-inversion diode at 125 C is above its VGS (MB0 at fast_hot).
proc headroom::diodes {sizing} {
    set result {}
    dict for {name device} [dict get $sizing devices] {
        if {[dict get $device pins d] eq [dict get $device pins g]} {
            lappend result $name
        }
    }
    return $result
}

# Every repeated instance of every other device as {NAME_i stage type}, in
# the order of the sizing dict
proc headroom::instances {sizing} {
    set diodes [diodes $sizing]
    set result {}
    dict for {name device} [dict get $sizing devices] {
        if {$name in $diodes} {
            continue
        }
        for {set i 1} {$i <= [dict get $device count]} {incr i} {
            lappend result [list ${name}_$i [dict get $device stage] [dict get $device type]]
        }
    }
    if {![llength $result]} {
        fail "every device is diode-connected, so no instance is left to check"
    }
    return $result
}

# ngspice let names cannot hold dots, so each figure gets a flat name.
proc headroom::figure_name {instance field} {
    return [string tolower $instance]_$field
}

proc headroom::vector {instance stage type field} {
    variable models
    set model [dict get $models $type]
    return "@n.xdut.x$stage.x[string tolower $instance].n$model\[$field\]"
}

# DECK

proc headroom::level_label {level} {
    return [format %+.2f $level]
}

proc headroom::deck {corner level instances netlist} {
    set label [level_label $level]
    set title "* headroom: affc as a follower at [dict get $corner name], vcm $label V\n"
    set text [results::compose $title$::results::follower $corner $level $netlist]
    append text "\n.control\nop\n"
    foreach item $instances {
        lassign $item instance stage type
        set names {}
        foreach field {vds vdss} {
            set name [figure_name $instance $field]
            append text "let $name = [vector $instance $stage $type $field]\n"
            lappend names $name
        }
        append text "print [join $names]\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# MARGINS

# Margin |vds| - |vdss| in V of each instance, from the output of a deck
proc headroom::margins {deck text instances} {
    set kept [split $text \n]
    set names {}
    foreach instance $instances {
        if {[dict exists $names [figure_name $instance vds]]} {
            fail "$deck: instance $instance asked for twice"
        }
        foreach field {vds vdss} {
            dict set names [figure_name $instance $field] $instance
        }
    }
    set figures [results::figures $deck $text [dict keys $names]]

    # A figure of no asked instance means the deck and the list differ.
    foreach line $kept {
        regsub $::results::progress $line {} line
        set figure [results::figure_line $line]
        if {[llength $figure] && ![dict exists $names [lindex $figure 0]]} {
            fail "$deck: ngspice printed [lindex $figure 0], which belongs to no asked instance"
        }
    }

    set margins {}
    foreach instance $instances {
        set vds [dict get $figures [figure_name $instance vds]]
        set vdss [dict get $figures [figure_name $instance vdss]]
        dict set margins $instance [expr {abs($vds) - abs($vdss)}]
    }
    return $margins
}

# The instance with the least margin and its margin; the first one wins a tie
proc headroom::least {margins} {
    if {[dict size $margins] == 0} {
        fail "no margins to pick the least from"
    }
    set found ""
    dict for {instance margin} $margins {
        if {$found eq "" || $margin < $least} {
            set found $instance
            set least $margin
        }
    }
    return [list $found $least]
}

# REPORT

proc headroom::title {name sizing} {
    set count [llength [instances $sizing]]
    set text "headroom of $name: least |vds| - |vdss| over $count device instances"
    set diodes [diodes $sizing]
    if {[llength $diodes]} {
        append text "\ndiode-connected, left out: [join $diodes]"
    }
    return $text
}

proc headroom::millivolts {volts} {
    return [format %.1f [expr {$volts * 1e3}]]
}

# Table of the least margin at each point {corner level margins}, and the
# number of points where some device is below the limit
proc headroom::report {title points} {
    variable limit
    set row "%-16s %-8s %-9s %s"
    set lines [list $title [string trimright [format $row corner {vcm (V)} device {margin (mV)}]]]
    set floor [format %g [expr {$limit * 1e3}]]
    set misses 0
    set worst {}
    foreach point $points {
        lassign $point corner level margins
        lassign [least $margins] instance margin
        set line [format $row $corner [level_label $level] $instance [millivolts $margin]]
        if {$margin < $limit} {
            incr misses
            append line "  below $floor mV"
        }
        lappend lines $line
        if {![llength $worst] || $margin < [lindex $worst 2]} {
            set worst [list $corner [level_label $level] $margin $instance]
        }
    }
    if {![llength $worst]} {
        fail "no operating points to report"
    }
    lassign $worst corner level margin instance
    if {$misses} {
        lappend lines "headroom: $misses below $floor mV (of [llength $points] operating points)"
    } else {
        lappend lines "headroom: every device keeps $floor mV, least margin [millivolts $margin] mV ($instance at $corner, vcm $level V)"
    }
    return [list [join $lines \n] $misses]
}

# COMMAND

proc headroom::cli_headroom {args} {
    variable root
    variable levels

    if {[llength $args] != 1} {
        fail "usage: notaffa headroom TARGET"
    }
    lassign [netlist::built [lindex $args 0]] name sizing netlist

    set corners [target::locked [file join $root signoff affc.limits.toml]]
    set instances [instances $sizing]
    set names [lmap item $instances {lindex $item 0}]

    set points {}
    foreach corner $corners {
        foreach level $levels {
            set folder [file join $root build $name headroom [dict get $corner name]_[level_label $level]]
            file delete -force $folder
            file mkdir $folder
            set channel [open [file join $folder headroom.cir] w]
            puts -nonewline $channel [deck $corner $level $instances ../../affc.spice]
            close $channel

            set output [results::simulate $folder headroom.cir]
            set deck [string range $folder [string length $root/] end]/headroom.cir
            lappend points [list [dict get $corner name] $level [margins $deck $output $names]]
        }
    }

    lassign [report [title $name $sizing] $points] text misses
    if {$misses} {
        fail $text
    }
    return $text
}
