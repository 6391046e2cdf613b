package provide notaffa::caparray 1.0
package require notaffa::netlist
package require notaffa::layout

namespace eval caparray {
    variable side_max 20.0          ;# largest unit side drawn
    variable count_min 10
    variable count_max 60
    variable rings_max 2
    variable ground VSS             ;# net of the dummy units
}

proc caparray::fail {message} {
    layout::fail $message
}

proc caparray::rule {name} {
    return [layout::rule $name]
}

proc caparray::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

# ARRANGEMENT

proc caparray::arrangement {path} {
    variable rings_max
    set arrangement [layout::arrangement $path {group {} dummy_rings {}}]
    set rings [dict get $arrangement dummy_rings]
    if {![regexp {^[1-9][0-9]*$} $rings] || $rings > $rings_max} {
        fail "dummy_rings: [netlist::shown $rings] is not a whole number from 1 to $rings_max"
    }
    return $arrangement
}

# CAPACITORS

# The two capacitors of GROUP in the sizing dict's order, as a dict: names,
# unit w and l, and under each name its count, top and bottom net.
proc caparray::caps {sizing group} {
    variable side_max
    variable count_min
    variable count_max
    variable ground
    set members [layout::members $sizing caps $group]
    set names [dict keys $members]
    if {[llength $names] != 2} {
        fail "group $group: needs two capacitors, not [llength $names] ([join $names {, }])"
    }

    set caps [dict create names $names]
    foreach name $names {
        set cap [dict get $members $name]
        foreach side {w l} {
            set text [dict get $cap unit $side]
            if {$text > $side_max} {
                fail "cap $name unit $side: $text um is above [format %g $side_max] um"
            }
            set steps [expr {$text / $layout::grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                fail "cap $name unit $side: $text um is off the $layout::grid um grid"
            }
        }
        set area [expr {[dict get $cap unit w] * [dict get $cap unit l]}]
        if {$area < [rule mim_area] - 1e-9} {
            fail "cap $name unit: w [dict get $cap unit w] l [dict get $cap unit l] is\
                [format %.6g $area] um2, below the kit's [format %g [rule mim_area]] um2"
        }
        set count [dict get $cap count]
        if {$count < $count_min} {
            fail "cap $name count: $count is below $count_min"
        }
        if {$count > $count_max} {
            fail "cap $name count: $count is above $count_max"
        }
        set top [dict get $cap pins top]
        set bottom [dict get $cap pins bottom]
        foreach pin {top bottom} {
            if {[dict get $cap pins $pin] eq $ground} {
                fail "cap $name pins $pin: $ground is the net of the dummy units"
            }
        }
        if {$top eq $bottom} {
            fail "cap $name pins: top and bottom are both $top"
        }
        dict set caps $name [dict create count $count top $top bottom $bottom \
            w [layout::snap [dict get $cap unit w]] l [layout::snap [dict get $cap unit l]]]
    }

    lassign $names first second
    foreach side {w l} {
        if {[dict get $caps $second $side] != [dict get $caps $first $side]} {
            set unit [dict get $members $second unit]
            set other [dict get $members $first unit]
            fail "cap $second unit: w [dict get $unit w] l [dict get $unit l] differs\
                from the unit of $first (w [dict get $other w] l [dict get $other l])"
        }
    }
    if {[dict get $caps $second top] eq [dict get $caps $first top]} {
        fail "cap $second pins top: [dict get $caps $first top] is also the top of $first"
    }
    foreach {one other} [list $first $second $second $first] {
        if {[dict get $caps $one bottom] eq [dict get $caps $other top]} {
            fail "cap $one pins bottom: [dict get $caps $one bottom] is the top of $other"
        }
    }
    dict set caps w [dict get $caps $first w]
    dict set caps l [dict get $caps $first l]
    return $caps
}

# Ports in their order: both tops, the bottom net or nets, the dummies' net
proc caparray::ports {caps} {
    variable ground
    lassign [dict get $caps names] first second
    set ports [list [dict get $caps $first top] [dict get $caps $second top]]
    foreach name [list $first $second] {
        set bottom [dict get $caps $name bottom]
        if {$bottom ni $ports} {
            lappend ports $bottom
        }
    }
    return [lappend ports $ground]
}

proc caparray::joined {caps} {
    lassign [dict get $caps names] first second
    return [expr {[dict get $caps $first bottom] eq [dict get $caps $second bottom]}]
}

# GEOMETRY
# Every length below is measured from the lower-left corner of a unit's
# MIM, so a side of an odd number of grid steps keeps its edges on the grid.
proc caparray::geometry {caps rings} {
    set w [dict get $caps w]
    set l [dict get $caps l]

    # unit plates
    # Via4 stays in the Metal5 margin above and below the MIM, where the
    # bottom-plate lane picks it up, so the margin there holds one via row.
    set side [rule mim_metal5]
    set end [expr {[rule mim_via4] + [rule via_drawn] + [rule via_endcap] - [rule via_enclosure]}]
    set plate_w [expr {$w + 2 * $side}]
    set plate_l [expr {$l + 2 * $end}]
    set landing [layout::via_least via6]
    set band [max [rule topmetal2_width] $landing]
    set top_x [max 0 [layout::snap_up [expr {([max [rule topmetal1_width] $landing] - $w) / 2.0}]]]
    set top_y [max 0 [layout::snap_up [expr {([max [rule topmetal1_width] $band] - $l) / 2.0}]]]
    set band_y [layout::snap_down [expr {($l - $band) / 2.0}]]

    # ground strip
    # TopVia1 from the Metal5 frame to the TopMetal1 ring sits outside the
    # outer dummies, the kit's distance from their MIM.
    set via5 [layout::via_least via5]
    set strip [expr {[rule topvia1_top] - [rule topvia1_metal5] + $via5 + [rule mim_topvia1]}]

    # pitch
    # The Metal5 space follows the widest Metal5, which is a plate or a side
    # of the dummy frame, and the frame grows with the pitch.
    set space [layout::metal_space [max $plate_w $plate_l]]
    set top_w [expr {$w + 2 * $top_x}]
    set top_l [expr {$l + 2 * $top_y}]
    set least_x 0
    while 1 {
        set pitch_x [layout::snap_up [max $least_x \
            [expr {$plate_w + $space}] \
            [expr {$top_w + [rule topmetal1_space]}] \
            [expr {$w + $top_x + [rule mim_topmetal1]}] \
            [expr {$w + [rule mim_space]}] \
            [expr {$landing + [rule topmetal2_space]}]]]
        set pitch_y [layout::snap_up [max \
            [expr {$plate_l + $space}] \
            [expr {$top_l + [rule topmetal1_space]}] \
            [expr {$l + $top_y + [rule mim_topmetal1]}] \
            [expr {$l + [rule mim_space]}] \
            [expr {$band + [rule topmetal2_space]}]]]

        # Rows of two buses meet end to end where Ca and Cm share a row.
        set via6_w [expr {min($top_w, $pitch_x - [rule topmetal2_space])}]
        set via6_in [layout::snap_up [expr {($top_w - $via6_w) / 2.0}]]
        if {$top_w - 2 * $via6_in < $landing - 1e-9} {
            set least_x [expr {$pitch_x + $layout::grid}]
            continue
        }
        set frame_x [expr {$via5 + [rule mim_topvia1] + ($rings - 1) * $pitch_x + $w + $side}]
        set frame_y [expr {($rings - 1) * $pitch_y + $plate_l}]
        set wider [layout::metal_space [max $frame_x $frame_y]]
        if {$wider <= $space} {
            break
        }
        set space $wider
    }

    # rows and columns
    # The core is as near square in um as whole rows allow. Columns first
    # from the aspect of the pitch, then the rows that hold every unit, then
    # the fewest columns for those rows, which leaves fewer empty places
    # than rows.
    lassign [dict get $caps names] first second
    set units [expr {[dict get $caps $first count] + [dict get $caps $second count]}]
    set columns [expr {int(ceil(sqrt(double($units) * $pitch_y / $pitch_x)))}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set columns [expr {($units + $rows - 1) / $rows}]

    set spine $band
    set gap [rule topmetal2_space]
    set x0 [expr {$spine + $gap + $strip}]
    set y0 [expr {$spine + $end}]
    set across [expr {$columns + 2 * $rings}]
    set high [expr {$rows + 2 * $rings}]
    set right [expr {$x0 + ($across - 1) * $pitch_x + $w + $strip + $gap + $spine}]
    set top [expr {$y0 + ($high - 1) * $pitch_y + $l + $end + $spine}]

    set geometry [dict create pitch_x $pitch_x pitch_y $pitch_y space $space \
        side $side end $end top_x $top_x top_y $top_y band $band band_y $band_y \
        via6_x1 [expr {$via6_in - $top_x}] via6_x2 [expr {$w + $top_x - $via6_in}] \
        via5 $via5 strip $strip spine $spine gap $gap x0 $x0 y0 $y0 right $right top $top]
    dict for {key value} $geometry {
        dict set geometry $key [layout::snap $value]
    }
    return [dict merge $geometry [dict create w $w l $l rings $rings \
        rows $rows columns $columns across $across high $high first $first second $second \
        counts [list [dict get $caps $first count] [dict get $caps $second count]]]]
}

# The unit at ROW and COLUMN of the whole grid, rows counted from the
# bottom: first, second, hole (a dummy inside the core) or dummy. The core
# is filled by columns from the top left, first the first capacitor and
# then the second, so the first stands left of and above the second and the
# holes stand at the foot of the last column.
proc caparray::kind {geometry row column} {
    set rings [dict get $geometry rings]
    set rows [dict get $geometry rows]
    set columns [dict get $geometry columns]
    set r [expr {$row - $rings}]
    set c [expr {$column - $rings}]
    if {$r < 0 || $c < 0 || $r >= $rows || $c >= $columns} {
        return dummy
    }
    set index [expr {$c * $rows + ($rows - 1 - $r)}]
    lassign [dict get $geometry counts] first second
    if {$index < $first} {
        return first
    }
    if {$index < $first + $second} {
        return second
    }
    return hole
}

# Units that are no capacitor: the rings and the holes
proc caparray::dummies {geometry} {
    set places [expr {[dict get $geometry across] * [dict get $geometry high]}]
    return [expr {$places - [tcl::mathop::+ {*}[dict get $geometry counts]]}]
}

# Lower-left corner of the MIM of a unit
proc caparray::corner {geometry row column} {
    dict with geometry {
        return [list [layout::snap [expr {$x0 + $column * $pitch_x}]] \
            [layout::snap [expr {$y0 + $row * $pitch_y}]]]
    }
}

# READING

# The sizing dict at PATH and the arrangement at ARRANGEMENT_PATH, checked,
# as a dict of the capacitors, the geometry and the ports
proc caparray::load {path arrangement_path} {
    set sizing [netlist::check $path [netlist::read_dict $path]]
    set arrangement [arrangement $arrangement_path]
    set caps [caps $sizing [dict get $arrangement group]]
    set geometry [geometry $caps [dict get $arrangement dummy_rings]]
    return [dict create caps $caps geometry $geometry ports [ports $caps] \
        joined [joined $caps] sizing $sizing]
}
