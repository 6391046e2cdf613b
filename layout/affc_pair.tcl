namespace eval pair {
    variable cell affc_pair
    variable grid 0.005

    # Offsets of the kit's sg13_lv_nmos (nf 1) from its bounding-box centre
    variable strip_x 0.69     ;# source and drain Metal1 strips at +-strip_x
    variable strip_half 0.13
    variable strip_bottom -2.525
    variable pad_bottom 2.545 ;# gate contact pad on top
    variable poly_bottom -2.775
    variable active_half 0.84
}

proc pair::fail {message} {
    puts stderr "affc_pair: $message"
    exit 1
}

proc pair::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc pair::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pair::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pair::read_dict {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        fail "$path is not a Tcl dict"
    }
    foreach table {{groups pair} {layout pair}} {
        if {![dict exists $text {*}$table]} {
            fail "$table: missing from $path"
        }
        if {[catch {dict size [dict get $text {*}$table]}]} {
            fail "$table: not a Tcl dict in $path"
        }
    }
    return $text
}

proc pair::require {table name keys} {
    foreach key $keys {
        if {![dict exists $table $key]} {
            fail "$name $key: missing from cells/affc_pair.dict"
        }
    }
}

proc pair::positive {table name keys} {
    foreach key $keys {
        set value [dict get $table $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name $key: '$value' is not a positive number"
        }
    }
}

# ROW PATTERN
# Row r holds one dummy at each end and a common-centroid run of both
# devices, ABBA on even rows and BAAB on odd rows.
proc pair::row_pattern {row per_row first second} {
    if {$row % 2} {
        lassign [list $second $first] first second
    }
    set left {}
    for {set i 0} {$i < $per_row} {incr i} {
        lappend left [expr {$i % 2 ? $second : $first}]
    }
    return [concat dummy $left [lreverse $left] dummy]
}

proc pair::draw {group arrangement} {
    require $group "groups pair" {kind w l nf units dummies}
    require $arrangement "layout pair" {rows column_pitch row_pitch ring_gap nets}
    positive $group "groups pair" {w l}
    positive $arrangement "layout pair" {column_pitch row_pitch ring_gap}
    set kind [dict get $group kind]
    set width [dict get $group w]
    set length [dict get $group l]
    set fingers [dict get $group nf]
    set rows [dict get $arrangement rows]
    set pitch [dict get $arrangement column_pitch]
    set row_pitch [dict get $arrangement row_pitch]
    set ring_gap [dict get $arrangement ring_gap]
    set nets [dict get $arrangement nets]
    if {$kind ne "nmos"} {
        fail "groups pair kind: $kind, but the pair is drawn for nmos"
    }
    if {$fingers != 1} {
        fail "groups pair nf: $fingers, but the routing is drawn for nf 1"
    }
    if {$width > 10.0} {
        fail "groups pair w: finger width $width um is over 10 um"
    }

    # UNITS AND ROWS
    set units [dict get $group units]
    if {[catch {dict size $units} size] || $size != 2} {
        fail "groups pair units: needs two devices with their counts, not '$units'"
    }
    lassign [dict keys $units] first second
    dict for {device count} $units {
        if {![string is integer -strict $count] || $count <= 0} {
            fail "groups pair units: $device count '$count' is not a positive whole number"
        }
    }
    set count [dict get $units $first]
    if {$count != [dict get $units $second]} {
        fail "groups pair units: $first has $count and $second has [dict get $units $second], but they need equal counts"
    }
    if {![string is integer -strict $rows] || $rows < 2 || $rows % 2 || $count % (2 * $rows)} {
        fail "layout pair rows: $count units a device do not split into '$rows' rows of equal halves"
    }
    set dummies [dict get $group dummies]
    if {$dummies != 2 * $rows} {
        fail "groups pair dummies: $dummies, but $rows rows need two each ([expr {2 * $rows}])"
    }
    foreach path [list [list $first gate] [list $first drain] [list $second gate] [list $second drain] source bulk] {
        if {[catch {dict get $nets {*}$path}]} {
            fail "layout pair nets: no net for $path"
        }
    }
    set per_row [expr {$count / $rows}]

    # DEVICES
    variable cell
    variable strip_x
    variable strip_half
    variable strip_bottom
    variable pad_bottom
    variable poly_bottom
    variable active_half
    set columns [expr {2 * $per_row + 2}]
    set gate_tracks [list 3.2 3.9]
    set drain_tracks [list -1.5 1.5]
    set source_track 0.0
    set index [dict create $first 0 $second 0 dummy 0]
    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        set center_y [expr {-$row * $row_pitch}]
        set column 0
        foreach role [row_pattern $row $per_row $first $second] {
            set center_x [expr {$column * $pitch}]
            dict incr index $role
            set name [expr {$role eq "dummy" ? "MD[dict get $index dummy]" : "${role}_[dict get $index $role]"}]
            box [snap [expr {$center_x - $active_half}]]um [snap [expr {$center_y + $poly_bottom}]]um \
                [snap [expr {$center_x - $active_half}]]um [snap [expr {$center_y + $poly_bottom}]]um
            magic::gencell sg13g2::sg13_lv_nmos $name w $width l $length nf 1 m 1 guard 0 \
                topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
            lappend instances [list $name $role $row $column $center_x $center_y]
            incr column
        }
    }
    load $cell

    # METAL1 STRAPS AND VIAS
    set left_edge [expr {-$active_half}]
    set right_edge [expr {($columns - 1) * $pitch + $active_half}]
    foreach instance $instances {
        lassign $instance name role row column x y
        if {$role eq "dummy"} {
            rect metal1 [expr {$x - $strip_x - $strip_half}] [expr {$y + $strip_bottom}] \
                [expr {$x + $strip_x + $strip_half}] [expr {$y + $pad_bottom + 0.16}]
            continue
        }
        set drain_side [expr {$column < $columns / 2 ? -1 : 1}]
        set drain_track [lindex $drain_tracks [expr {$role eq $first ? 0 : 1}]]
        set gate_track [lindex $gate_tracks [expr {$role eq $first ? 0 : 1}]]
        via via1 [expr {$x + $drain_side * $strip_x}] [expr {$y + $drain_track}]
        via via1 [expr {$x - $drain_side * $strip_x}] [expr {$y + $source_track}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + $pad_bottom}] [expr {$x + 0.15}] [expr {$y + $gate_track + 0.15}]
        via via1 $x [expr {$y + $gate_track}]
    }

    # METAL2 TRACKS
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $row_pitch}]
        foreach track [concat $drain_tracks $source_track $gate_tracks] {
            rect metal2 $left_edge [expr {$y + $track - 0.2}] $right_edge [expr {$y + $track + 0.2}]
        }
    }

    # RING
    set inner_left [expr {$left_edge - $ring_gap}]
    set inner_right [expr {$right_edge + $ring_gap}]
    set inner_top [expr {[lindex $gate_tracks end] + 0.2 + $ring_gap}]
    set inner_bottom [expr {-($rows - 1) * $row_pitch + $poly_bottom - $ring_gap}]
    set outer_left [expr {$inner_left - 0.6}]
    set outer_right [expr {$inner_right + 0.6}]
    set outer_top [expr {$inner_top + 0.6}]
    set outer_bottom [expr {$inner_bottom - 0.6}]
    foreach side [list \
        [list $outer_left $outer_bottom $inner_left $outer_top] \
        [list $inner_right $outer_bottom $outer_right $outer_top] \
        [list $outer_left $outer_bottom $outer_right $inner_bottom] \
        [list $outer_left $inner_top $outer_right $outer_top]] {
        lassign $side x1 y1 x2 y2
        rect ptap $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect ptapc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }

    # DUMMIES TO RING
    foreach instance $instances {
        lassign $instance name role row column x y
        if {$role ne "dummy"} {
            continue
        }
        if {$column == 0} {
            rect metal1 $inner_left [expr {$y - 1.0}] [expr {$x - $strip_x}] [expr {$y + 1.0}]
        } else {
            rect metal1 [expr {$x + $strip_x}] [expr {$y - 1.0}] $inner_right [expr {$y + 1.0}]
        }
    }

    # METAL3 STRAPS TO PORTS
    set gate_of [dict create]
    set drain_of [dict create]
    dict for {device roles} [dict filter $nets key $first $second] {
        dict set gate_of $device [dict get $roles gate]
        dict set drain_of $device [dict get $roles drain]
    }
    set straps [list \
        [list [dict get $drain_of $first] $drain_tracks 0] \
        [list [dict get $gate_of $first] $gate_tracks 0] \
        [list [dict get $nets source] [list $source_track] 0] \
        [list [dict get $gate_of $second] $gate_tracks 1] \
        [list [dict get $drain_of $second] $drain_tracks 1]]
    set top [expr {$outer_top + 1.0}]
    set bottom [expr {-($rows - 1) * $row_pitch + [lindex $drain_tracks 0] - 0.3}]
    set gap 0
    foreach strap $straps {
        lassign $strap net tracks pick
        set x [expr {($gap + 0.5) * $pitch}]
        rect metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {-$row * $row_pitch + [lindex $tracks [expr {[llength $tracks] == 1 ? 0 : $pick}]]}]
            via via2 $x $y
        }
        rect metal3 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top
        label $net c metal3
        port make
        incr gap
    }

    # VSS PORT
    box [snap $outer_left]um [snap $outer_bottom]um [snap $inner_left]um [snap $outer_top]um
    label [dict get $nets bulk] c metal1
    port make
}

# GDS
# Magic writes to a part file that is renamed only once it holds data, so a
# run that fails or stops halfway leaves no GDS for make to take as current.
proc pair::write_gds {path} {
    set part $path.part
    gds write $part
    if {![file exists $part] || [file size $part] == 0} {
        file delete $part
        fail "no GDS written to $part"
    }
    file rename -force $part $path
}

# MAIN
if {[catch {
    set gds [file normalize build/gds/affc_pair.gds]
    file delete $gds $gds.part
    set description [pair::read_dict cells/affc_pair.dict]
    file mkdir build/mag/affc_pair build/gds
    cd build/mag/affc_pair
    file delete {*}[glob -nocomplain *.mag]
    crashbackups stop
    drc off
    load affc_pair -silent
    snap internal
    pair::draw [dict get $description groups pair] [dict get $description layout pair]
    select top cell
    foreach name {INP INN D1 D2 TAIL VSS} {
        if {[catch {port $name index}]} {
            pair::fail "no port labelled $name"
        }
    }
    pair::write_gds $gds
} message]} {
    puts stderr "affc_pair: $message"
    exit 1
}
quit -noprompt
