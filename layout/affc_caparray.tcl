lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require notaffa::layout
package require notaffa::caparray

namespace eval caparray {
    variable geometry {}
}

proc caparray::at {row column} {
    variable geometry
    return [corner $geometry $row $column]
}

proc caparray::size {key} {
    variable geometry
    return [dict get $geometry $key]
}

# Rows and columns of the grid whose unit is KIND, in order
proc caparray::rows_of {column kind} {
    variable geometry
    set found {}
    for {set row 0} {$row < [size high]} {incr row} {
        if {[kind $geometry $row $column] eq $kind} {
            lappend found $row
        }
    }
    return $found
}

proc caparray::columns_of {row kind} {
    variable geometry
    set found {}
    for {set column 0} {$column < [size across]} {incr column} {
        if {[kind $geometry $row $column] eq $kind} {
            lappend found $column
        }
    }
    return $found
}

# UNITS
# Every place gets a MIM with its Metal5 plate and a TopMetal1 plate over
# it. The contacts are painted after the metals, so a later metal never
# covers half of a contact.
proc caparray::units {} {
    set w [size w]
    set l [size l]
    set side [size side]
    set end [size end]
    set top_x [size top_x]
    set top_y [size top_y]
    for {set row 0} {$row < [size high]} {incr row} {
        for {set column 0} {$column < [size across]} {incr column} {
            lassign [at $row $column] x y
            layout::rect m5 [expr {$x - $side}] [expr {$y - $end}] \
                [expr {$x + $w + $side}] [expr {$y + $l + $end}]
            layout::rect m6 [expr {$x - $top_x}] [expr {$y - $top_y}] \
                [expr {$x + $w + $top_x}] [expr {$y + $l + $top_y}]
            layout::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
        }
    }
}

proc caparray::unit_contacts {} {
    set w [size w]
    set l [size l]
    for {set row 0} {$row < [size high]} {incr row} {
        for {set column 0} {$column < [size across]} {incr column} {
            lassign [at $row $column] x y
            layout::via mimcc $x $y [expr {$x + $w}] [expr {$y + $l}]
        }
    }
}

# DUMMIES
# The Metal5 plates of the dummies form one frame and their top plates one
# TopMetal1 ring, both VSS. TopVia1 joins the two in a strip outside each
# side of the frame. The ring reaches down to the cell's lower edge, where
# VSS is labelled, over the Metal4 spine there.
# Outer edges of the units of the dummy ring
proc caparray::outline {} {
    lassign [at 0 0] left bottom
    lassign [at [expr {[size high] - 1}] [expr {[size across] - 1}]] right top
    return [list $left $bottom [expr {$right + [size w]}] [expr {$top + [size l]}]]
}

proc caparray::dummy_ring {} {
    set rings [size rings]
    set last_row [expr {[size high] - 1}]
    set last_column [expr {[size across] - 1}]
    lassign [outline] left bottom right top
    lassign [at [expr {$rings - 1}] [expr {$rings - 1}]] inner_left inner_bottom
    set inner_left [expr {$inner_left + [size w]}]
    set inner_bottom [expr {$inner_bottom + [size l]}]
    lassign [at [expr {$last_row - $rings + 1}] [expr {$last_column - $rings + 1}]] inner_right inner_top
    set reach [expr {[rule mim_topvia1] + [size via5]}]

    # frame
    frame m5 [list [expr {$left - $reach}] [expr {$bottom - [size end]}] \
            [expr {$right + $reach}] [expr {$top + [size end]}]] \
        [list [expr {$inner_left + [size side]}] [expr {$inner_bottom + [size end]}] \
            [expr {$inner_right - [size side]}] [expr {$inner_top - [size end]}]]

    # top plates
    frame m6 [list [expr {$left - [size strip]}] 0 \
            [expr {$right + [size strip]}] [expr {$top + [size top_y]}]] \
        [list [expr {$inner_left + [size top_x]}] [expr {$inner_bottom + [size top_y]}] \
            [expr {$inner_right - [size top_x]}] [expr {$inner_top - [size top_y]}]]

    # holes, tied to the ring on their right
    set column [expr {$last_column - $rings}]
    foreach row [rows_of $column hole] {
        lassign [at $row $column] x y
        lassign [at $row [expr {$column + 1}]] next
        layout::rect m5 [expr {$x + [size w]}] [expr {$y - [size end]}] \
            $next [expr {$y + [size l] + [size end]}]
        layout::rect m6 [expr {$x + [size w]}] [expr {$y - [size top_y]}] \
            $next [expr {$y + [size l] + [size top_y]}]
    }
}

proc caparray::dummy_contacts {} {
    lassign [outline] left bottom right top
    set near [rule mim_topvia1]
    set top [expr {$top + [size top_y] - [rule topvia1_top] + [rule topvia1_metal5]}]
    layout::via via5 [expr {$left - $near - [size via5]}] $bottom [expr {$left - $near}] $top
    layout::via via5 [expr {$right + $near}] $bottom [expr {$right + $near + [size via5]}] $top
}

# A ring of LAYER between the OUTER and INNER boxes
proc caparray::frame {layer outer inner} {
    lassign $outer x1 y1 x2 y2
    lassign $inner u1 v1 u2 v2
    layout::rect $layer $x1 $y1 $x2 $v1
    layout::rect $layer $x1 $v2 $x2 $y2
    layout::rect $layer $x1 $v1 $u1 $v2
    layout::rect $layer $u2 $v1 $x2 $v2
}

# TOP PLATES
# Each row holds one TopMetal2 band over the middle of its units. The first
# capacitor's part runs to the spine on the left and the second's to the
# spine on the right, so the two meet end to end where a row holds both.
proc caparray::band {row} {
    lassign [at $row 0] x y
    set y1 [expr {$y + [size band_y]}]
    return [list $y1 [expr {$y1 + [size band]}]]
}

proc caparray::spine_rows {} {
    set rings [size rings]
    lassign [band $rings] bottom
    lassign [band [expr {$rings + [size rows] - 1}]] - top
    return [list $bottom $top]
}

proc caparray::top_plates {} {
    lassign [spine_rows] bottom top
    set right [size right]
    layout::rect m7 0 $bottom [size spine] $top
    layout::rect m7 [expr {$right - [size spine]}] $bottom $right $top
    for {set row 0} {$row < [size high]} {incr row} {
        lassign [band $row] y1 y2
        set columns [columns_of $row first]
        if {[llength $columns]} {
            lassign [at $row [lindex $columns end]] x
            layout::rect m7 0 $y1 [expr {$x + [size via6_x2]}] $y2
        }
        set columns [columns_of $row second]
        if {[llength $columns]} {
            lassign [at $row [lindex $columns 0]] x
            layout::rect m7 [expr {$x + [size via6_x1]}] $y1 $right $y2
        }
    }
}

proc caparray::top_contacts {} {
    for {set row 0} {$row < [size high]} {incr row} {
        lassign [band $row] y1 y2
        foreach column [concat [columns_of $row first] [columns_of $row second]] {
            lassign [at $row $column] x
            layout::via via6 [expr {$x + [size via6_x1]}] $y1 [expr {$x + [size via6_x2]}] $y2
        }
    }
}

# BOTTOM PLATES
# Each column holds one Metal4 lane under its plates, the first capacitor's
# part running up to the spine above the array and the second's down to the
# spine below. Where both share a column the two parts meet end to end.
# When both bottoms are one net, a strap under the right side of the
# frame joins the spines.
proc caparray::lane {column} {
    lassign [at 0 $column] x
    return [list [expr {$x - [size side]}] [expr {$x + [size w] + [size side]}]]
}

proc caparray::bottom_plates {joined} {
    set top [size top]
    set spine [size spine]
    lassign [lane 0] left
    lassign [lane [expr {[size across] - 1}]] - right
    layout::rect m4 $left 0 $right $spine
    layout::rect m4 $left [expr {$top - $spine}] $right $top
    if {$joined} {
        layout::rect m4 [expr {$right - $spine}] 0 $right $top
    }
    for {set column 0} {$column < [size across]} {incr column} {
        lassign [lane $column] x1 x2
        set rows [rows_of $column first]
        if {[llength $rows]} {
            lassign [at [lindex $rows 0] $column] - y
            layout::rect m4 $x1 [expr {$y - [size end]}] $x2 $top
        }
        set rows [rows_of $column second]
        if {[llength $rows]} {
            lassign [at [lindex $rows end] $column] - y
            layout::rect m4 $x1 0 $x2 [expr {$y + [size l] + [size end]}]
        }
    }
}

# Via4 rows lie in the plate's margin, the kit's distance from the MIM, and
# keep the endcap enclosure of both metals at the lane's sides.
proc caparray::bottom_contacts {} {
    set inset [expr {[rule via_endcap] - [rule via_enclosure]}]
    set near [rule mim_via4]
    set height [rule via_drawn]
    for {set column 0} {$column < [size across]} {incr column} {
        lassign [lane $column] x1 x2
        set x1 [expr {$x1 + $inset}]
        set x2 [expr {$x2 - $inset}]
        foreach row [concat [rows_of $column first] [rows_of $column second]] {
            lassign [at $row $column] - y
            set above [expr {$y + [size l] + $near}]
            set below [expr {$y - $near}]
            layout::via via4 $x1 $above $x2 [expr {$above + $height}]
            layout::via via4 $x1 [expr {$below - $height}] $x2 $below
        }
    }
}

# PORTS
# Both tops on their TopMetal2 spines at the left and right edges, the
# bottoms on the Metal4 spines at the lower and upper edges, VSS on the
# TopMetal1 ring at the lower edge.
proc caparray::label_ports {ports joined} {
    lassign $ports first_top second_top
    lassign [spine_rows] bottom top
    set right [size right]
    set spine [size spine]
    lassign [lane 0] left
    lassign [lane [expr {[size across] - 1}]] - far
    layout::pin $first_top m7 0 $bottom $spine $top
    layout::pin $second_top m7 [expr {$right - $spine}] $bottom $right $top
    if {$joined} {
        layout::pin [lindex $ports 2] m4 $left 0 $far $spine
    } else {
        layout::pin [lindex $ports 2] m4 $left [expr {[size top] - $spine}] $far [size top]
        layout::pin [lindex $ports 3] m4 $left 0 $far $spine
    }
    lassign [at 0 0] x
    set strip [expr {$x - [size strip]}]
    lassign [at 0 [expr {[size across] - 1}]] x
    layout::pin [lindex $ports end] m6 $strip 0 [expr {$x + [size w] + [size strip]}] $spine
}

# BUILD

if {[catch {layout::cell_name affc_caparray} cell]} {
    puts stderr "affc_caparray: $cell"
    exit 1
}
layout::main $cell [file join [pwd] build gds $cell.gds] {
    global env
    if {![info exists env(NOTAFFA_SIZING)] || $env(NOTAFFA_SIZING) eq ""} {
        layout::fail "NOTAFFA_SIZING does not name a sizing dict"
    }
    set array [caparray::load $env(NOTAFFA_SIZING) cells/affc_caparray.dict]
    set caparray::geometry [dict get $array geometry]
    set gds [file join [pwd] build gds $cell.gds]
    layout::start $cell

    caparray::units
    caparray::dummy_ring
    caparray::top_plates
    caparray::bottom_plates [dict get $array joined]
    caparray::unit_contacts
    caparray::dummy_contacts
    caparray::top_contacts
    caparray::bottom_contacts
    caparray::label_ports [dict get $array ports] [dict get $array joined]
    layout::ports_present [dict get $array ports]
    layout::write_gds $gds
}
