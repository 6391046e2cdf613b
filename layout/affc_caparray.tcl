namespace eval caparray {
    variable root [pwd]
    variable cell affc_caparray
    variable sizes {}
    variable half 0.0               ;# half side of one unit's Metal5 plate
}

# SIZES
proc caparray::read_sizes {} {
    variable root
    variable cell
    variable sizes
    set path cells/$cell.dict
    if {[catch {open [file join $root $path]} channel]} {
        error "cannot read $path"
    }
    set sizes [read $channel]
    close $channel
    if {[catch {dict size $sizes}]} {
        error "$path is not a Tcl dict"
    }
    set numbers {pitch {routing top_bus} {routing top_offset} {routing bottom_bus}
        {routing bottom_offset} {routing spine} {routing spine_gap} {routing ground_spine}
        {routing ground_gap} {routing via_inset} {routing via_edge} {routing topvia1_inset}}
    foreach key [concat {{unit w} {unit l} ca cm rows} $numbers] {
        if {[catch {dict exists $sizes {*}$key} found] || !$found} {
            error "$key: missing from $path"
        }
    }

    # NUMBERS
    foreach side {w l} {
        set value [dict get $sizes unit $side]
        if {![string is double -strict $value]} {
            error "unit $side: '$value' is not a number"
        }
        if {$value < 5.0 || $value > 10.0} {
            error "unit $side: $value um is outside 5 um to 10 um"
        }
    }
    foreach key $numbers {
        set value [dict get $sizes {*}$key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key: '$value' is not a positive number"
        }
    }
    foreach key {ca cm} {
        set value [dict get $sizes $key]
        if {![string is integer -strict $value] || $value <= 0} {
            error "$key: '$value' is not a positive whole number"
        }
    }

    # ROWS
    set rows [dict get $sizes rows]
    set count [llength [lindex $rows 0]]
    if {$count == 0} {
        error "rows: no units in $path"
    }
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != $count} {
            error "rows: row $index holds [llength $row] units, not $count like row 1"
        }
        foreach letter $row {
            if {$letter ni {a m}} {
                error "rows: row $index holds '$letter', not a or m"
            }
        }
    }
    foreach {name letter} {ca a cm m} {
        set found [llength [lsearch -all [concat {*}$rows] $letter]]
        if {$found != [dict get $sizes $name]} {
            error "$name: [dict get $sizes $name], but the rows hold $found units $letter"
        }
    }

    # Ca left of and above Cm
    set index 0
    foreach row $rows {
        incr index
        if {[string match *m*a* [join $row ""]]} {
            error "rows: row $index from the top has an a right of an m"
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        if {[string match *m*a* [join [lmap row $rows {lindex $row $column}] ""]]} {
            error "rows: column [expr {$column + 1}] from the left has an a below an m"
        }
    }
}

proc caparray::size {args} {
    variable sizes
    return [dict get $sizes {*}$args]
}

proc caparray::row_count {} {
    return [llength [size rows]]
}

proc caparray::column_count {} {
    return [llength [lindex [size rows] 0]]
}

# GRID
# Rows count from the bottom and the dummy ring is row 0, column 0 and the
# last row and column; the dict lists its top row first.
proc caparray::kind {row column} {
    set rows [row_count]
    set columns [column_count]
    if {$row == 0 || $column == 0 || $row == $rows + 1 || $column == $columns + 1} {
        return d
    }
    return [lindex [size rows] [expr {$rows - $row}] [expr {$column - 1}]]
}

proc caparray::center {index} {
    variable half
    return [expr {$index * [size pitch] + $half}]
}

proc caparray::mim_half {} {
    return [expr {[size unit w] / 2.0}]
}

proc caparray::rows_of {column letter} {
    set found {}
    for {set row 1} {$row <= [row_count]} {incr row} {
        if {[kind $row $column] eq $letter} {
            lappend found $row
        }
    }
    return $found
}

proc caparray::columns_of {row letter} {
    set found {}
    for {set column 1} {$column <= [column_count]} {incr column} {
        if {[kind $row $column] eq $letter} {
            lappend found $column
        }
    }
    return $found
}

# OUTLINE
proc caparray::edges {} {
    variable half
    set right [expr {([column_count] + 1) * [size pitch] + 2 * $half}]
    set top [expr {([row_count] + 1) * [size pitch] + 2 * $half}]
    set gap [size routing ground_gap]
    set width [size routing ground_spine]
    set ground_left [list [expr {-$gap - $width}] [expr {-$gap}]]
    set ground_right [list [expr {$right + $gap}] [expr {$right + $gap + $width}]]
    set spine_gap [size routing spine_gap]
    set spine [size routing spine]
    set top_left [expr {[lindex $ground_left 0] - $spine_gap}]
    set top_right [expr {[lindex $ground_right 1] + $spine_gap}]
    return [dict create right $right top $top \
        ground_left_x $ground_left ground_right_x $ground_right \
        ca_top_x [list [expr {$top_left - $spine}] $top_left] \
        cm_top_x [list $top_right [expr {$top_right + $spine}]] \
        ca_bottom_y [list [expr {$top + $gap}] [expr {$top + $gap + $spine}]] \
        cm_bottom_y [list [expr {-$gap - $spine}] [expr {-$gap}]]]
}

# DRAWING
proc caparray::rect {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum $value]
    }
    box values {*}$values
    paint $layer
}

proc caparray::place_units {} {
    variable half
    set pitch [size pitch]
    for {set row 0} {$row <= [row_count] + 1} {incr row} {
        for {set column 0} {$column <= [column_count] + 1} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            box values ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::cap_cmim unit_${row}_$column w [size unit w] l [size unit l]
            select clear
            # plate size from the generator
            if {$half == 0.0} {
                units microns
                select cell unit_${row}_$column
                set bounds [box values]
                set half [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
                select clear
            }
        }
    }
}

# TOP PLATES
# A row's TopMetal2 bus runs from its spine to the farthest unit of its net,
# CA_TOP from the left and CM_TOP from the right. Ca stays left of Cm in every
# row and above it in every column (read_sizes refuses other rows): a
# checkerboard put about 0.14 pF between the tops and 0.17 pF between the
# bottoms of Ca and Cm in extraction.
proc caparray::top_band {row letter} {
    set offset [size routing top_offset]
    set width [size routing top_bus]
    set y [center $row]
    if {$letter eq "a"} {
        return [list [expr {$y + $offset}] [expr {$y + $offset + $width}]]
    }
    return [list [expr {$y - $offset - $width}] [expr {$y - $offset}]]
}

proc caparray::plate_via {row column y1 y2} {
    set reach [expr {[mim_half] - [size routing via_inset]}]
    set x [center $column]
    rect via6 [expr {$x - $reach}] $y1 [expr {$x + $reach}] $y2
}

proc caparray::route_tops {} {
    set edges [edges]
    set reach [expr {[mim_half] - [size routing via_inset]}]
    for {set row 1} {$row <= [row_count]} {incr row} {
        lassign [top_band $row a] y1 y2
        set columns [columns_of $row a]
        if {[llength $columns]} {
            set end [expr {[center [lindex $columns end]] + $reach}]
            rect m7 [lindex [dict get $edges ca_top_x] 0] $y1 $end $y2
            foreach column $columns {
                plate_via $row $column $y1 $y2
            }
        }

        lassign [top_band $row m] y1 y2
        set columns [columns_of $row m]
        if {[llength $columns]} {
            set start [expr {[center [lindex $columns 0]] - $reach}]
            rect m7 $start $y1 [lindex [dict get $edges cm_top_x] 1] $y2
            foreach column $columns {
                plate_via $row $column $y1 $y2
            }
        }
    }

    foreach name {CA_TOP CM_TOP} {
        rect {*}[dict get [spines] $name]
    }
}

# BOTTOM PLATES
# Via4 sit in the Metal5 margin around the MIM, not under it.
proc caparray::bottom_lane {column letter} {
    set offset [size routing bottom_offset]
    set width [size routing bottom_bus]
    set x [center $column]
    if {$letter eq "a"} {
        return [list [expr {$x - $offset - $width}] [expr {$x - $offset}]]
    }
    return [list [expr {$x + $offset}] [expr {$x + $offset + $width}]]
}

proc caparray::margin_vias {row x1 x2} {
    variable half
    set edge [size routing via_edge]
    set y [center $row]
    set inner [expr {[mim_half] + $edge}]
    set outer [expr {$half - $edge}]
    set x1 [expr {$x1 + $edge}]
    set x2 [expr {$x2 - $edge}]
    rect via4 $x1 [expr {$y + $inner}] $x2 [expr {$y + $outer}]
    rect via4 $x1 [expr {$y - $outer}] $x2 [expr {$y - $inner}]
}

proc caparray::route_bottoms {} {
    variable half
    set edges [edges]
    for {set column 1} {$column <= [column_count]} {incr column} {
        lassign [bottom_lane $column a] x1 x2
        set rows [rows_of $column a]
        if {[llength $rows]} {
            set start [expr {[center [lindex $rows 0]] - $half}]
            rect m4 $x1 $start $x2 [lindex [dict get $edges ca_bottom_y] 1]
            foreach row $rows {
                margin_vias $row $x1 $x2
            }
        }

        lassign [bottom_lane $column m] x1 x2
        set rows [rows_of $column m]
        if {[llength $rows]} {
            set end [expr {[center [lindex $rows end]] + $half}]
            rect m4 $x1 [lindex [dict get $edges cm_bottom_y] 0] $x2 $end
            foreach row $rows {
                margin_vias $row $x1 $x2
            }
        }
    }

    foreach name {CA_BOT CM_BOT} {
        rect {*}[dict get [spines] $name]
    }
}

# DUMMY RING
# Both plates of every dummy go to VSS: the Metal5 plates of the ring are
# joined into one frame that reaches under the TopMetal1 spines, and the
# top plates reach those spines through TopMetal2.
proc caparray::tie_dummies {} {
    variable half
    set edges [edges]
    set right [dict get $edges right]
    set top [dict get $edges top]
    lassign [dict get $edges ground_left_x] left_outer left_inner
    lassign [dict get $edges ground_right_x] right_inner right_outer
    set plate [expr {2 * $half}]

    # frame and spines
    rect m5 $left_outer 0 $plate $top
    rect m5 [expr {$right - $plate}] 0 $right_outer $top
    rect m5 0 0 $right $plate
    rect m5 0 [expr {$top - $plate}] $right $top
    rect m6 $left_outer 0 $left_inner $top
    rect m6 $right_inner 0 $right_outer $top

    # frame to spines
    set inset [size routing topvia1_inset]
    set band [expr {[size routing top_bus] / 2.0}]
    set last [expr {[row_count] + 1}]
    for {set row 0} {$row <= $last} {incr row} {
        set y [center $row]
        rect via5 [expr {$left_outer + $inset}] [expr {$y - $band}] [expr {$left_inner - $inset}] [expr {$y + $band}]
        rect via5 [expr {$right_inner + $inset}] [expr {$y - $band}] [expr {$right_outer - $inset}] [expr {$y + $band}]
    }

    # bottom and top rows
    foreach row [list 0 $last] {
        set y1 [expr {[center $row] - $band}]
        set y2 [expr {[center $row] + $band}]
        rect m7 $left_outer $y1 $right_outer $y2
        rect via6 $left_outer $y1 $left_inner $y2
        rect via6 $right_inner $y1 $right_outer $y2
        for {set column 0} {$column <= [column_count] + 1} {incr column} {
            plate_via $row $column $y1 $y2
        }
    }

    # left and right columns
    set reach [expr {[mim_half] - [size routing via_inset]}]
    set last_column [expr {[column_count] + 1}]
    for {set row 1} {$row < $last} {incr row} {
        lassign [top_band $row m] y1 y2
        rect m7 $left_outer $y1 [expr {[center 0] + $reach}] $y2
        rect via6 $left_outer $y1 $left_inner $y2
        plate_via $row 0 $y1 $y2

        lassign [top_band $row a] y1 y2
        rect m7 [expr {[center $last_column] - $reach}] $y1 $right_outer $y2
        rect via6 $right_inner $y1 $right_outer $y2
        plate_via $row $last_column $y1 $y2
    }
}

# PORTS
proc caparray::spines {} {
    set edges [edges]
    set right [dict get $edges right]
    lassign [dict get $edges ca_top_x] x1 x2
    set ca_top [list m7 $x1 [lindex [top_band 1 a] 0] $x2 [lindex [top_band [row_count] a] 1]]
    lassign [dict get $edges cm_top_x] x1 x2
    set cm_top [list m7 $x1 [lindex [top_band 1 m] 0] $x2 [lindex [top_band [row_count] m] 1]]
    lassign [dict get $edges ca_bottom_y] y1 y2
    set ca_bottom [list m4 0 $y1 $right $y2]
    lassign [dict get $edges cm_bottom_y] y1 y2
    set cm_bottom [list m4 0 $y1 $right $y2]
    lassign [dict get $edges ground_left_x] x1 x2
    set ground [list m6 $x1 0 $x2 [dict get $edges top]]
    return [dict create CA_TOP $ca_top CA_BOT $ca_bottom CM_TOP $cm_top CM_BOT $cm_bottom VSS $ground]
}

proc caparray::label_ports {} {
    set index 0
    dict for {name spine} [spines] {
        lassign $spine layer x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

# BUILD
# Magic writes to a part file that is renamed only once it holds data, so a
# run that fails or stops halfway leaves no GDS for make to take as current.
proc caparray::build {} {
    variable root
    variable cell
    set gds [file join $root build gds $cell.gds]
    file delete $gds $gds.part
    read_sizes
    set scratch [file join $root build mag $cell]
    file mkdir $scratch [file join $root build gds]
    cd $scratch

    crashbackups stop
    drc off
    load $cell -silent
    place_units
    route_tops
    route_bottoms
    tie_dummies
    label_ports
    select top cell
    gds write $gds.part
    if {![file exists $gds.part] || [file size $gds.part] == 0} {
        file delete $gds.part
        error "no GDS written to $gds.part"
    }
    file rename -force $gds.part $gds
}

if {[catch {caparray::build} problem]} {
    puts stderr "affc_caparray: $problem"
    exit 1
}
quit -noprompt
