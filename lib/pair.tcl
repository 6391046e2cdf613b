package provide notaffa::pair 1.0
package require notaffa::layout

# The input pair's plan, which the layout script and the schematic writer
# share so that both hold the same rows and units.

namespace eval pair {
    variable kit_rules {}
    variable width_range {1.0 10.0}    ;# um, one finger
    variable length_range {0.13 8.0}   ;# um
    variable count_range {4 48}        ;# units a device
    variable end_dummy_range {1 4}     ;# dummies at each row end
    variable span_max 36.0             ;# um, shorter side of a ringed group (LU.b)
    variable ring_width 0.6
    variable generator_keys {gate_to_diffcont gate_to_polycont gate_extension diff_extension
        diff_surround poly_surround contact_size metal_surround diff_poly_space}
}

proc pair::fail {message} {
    throw NOTAFFA $message
}

# KIT GENERATOR

# The generator's own rule set, read from the kit's Magic setup file so that
# tclsh and Magic see the same numbers.
proc pair::generator_rules {} {
    variable kit_rules
    variable generator_keys
    global env
    if {[dict size $kit_rules]} {
        return $kit_rules
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's sg13_lv_nmos generator cannot be read"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tcl]
    if {![file isfile $path]} {
        fail "no kit generator setup at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach {line name value} [regexp -all -inline -line \
            {^\s*dict set ruleset\s+(\w+)\s+([0-9.]+)} $text] {
        dict set found $name $value
    }
    foreach key $generator_keys {
        if {![dict exists $found $key]} {
            fail "$path: the generator rule set has no $key"
        }
    }
    set kit_rules $found
    return $kit_rules
}

# One nf 1 unit as the kit draws it with the gate contact on one side only,
# in um from the centre of its Activ, gate contact towards +y.
proc pair::unit {width length} {
    set g [generator_rules]
    foreach key [dict keys $g] {
        set $key [dict get $g $key]
    }
    set half_l [expr {$length / 2.0}]
    set half_w [expr {$width / 2.0}]
    set contact_half [expr {$contact_size / 2.0}]

    # A short gate moves the poly contact out, as the generator's rule 2 does.
    set poly_min [expr {$contact_size + 2 * $poly_surround}]
    set stem [expr {$gate_to_polycont - $poly_min / 2.0}]
    if {$length < $poly_min && $diff_poly_space > $stem} {
        set gate_to_polycont [expr {$gate_to_polycont + $diff_poly_space - $stem}]
    }
    if {$width < $contact_size + 2 * $diff_surround} {
        fail "w: $width um gives the kit's dogbone unit, which the pair does not draw"
    }

    set to_contact [expr {max($diff_extension, $gate_to_diffcont)}]
    if {$gate_extension > $gate_to_polycont} {
        set poly_contact_side [expr {$half_w + $gate_extension}]
    } else {
        set poly_contact_side [expr {$half_w + $gate_to_polycont + $poly_surround + $contact_half}]
    }
    return [dict create \
        active_x [expr {$half_l + $to_contact + $diff_surround + $contact_half}] \
        active_y $half_w \
        strip_x [expr {$half_l + $gate_to_diffcont}] \
        strip_half [expr {$contact_half + $metal_surround}] \
        strip_end [expr {$half_w - $diff_surround}] \
        pad_near [expr {$half_w + $gate_to_polycont - $contact_half}] \
        pad_far [expr {$half_w + $gate_to_polycont + $contact_half}] \
        pad_half [expr {max($length - 2 * $poly_surround, $contact_size) / 2.0 + $metal_surround}] \
        poly_contact_side $poly_contact_side \
        poly_far_side [expr {$half_w + $gate_extension}]]
}

# SIZING

# The two devices of GROUP, checked for the pair: name of each, their common
# size and count, and the nets in port order.
proc pair::devices {sizing group} {
    variable width_range
    variable length_range
    variable count_range
    set members [layout::members $sizing devices $group]
    set names [dict keys $members]
    if {[llength $names] != 2} {
        fail "group $group holds [join $names {, }], but the pair takes exactly two devices"
    }
    lassign $names first second
    foreach name $names {
        set type [dict get $members $name type]
        if {$type ne "nmos"} {
            fail "device $name type: $type, but the pair is drawn for nmos"
        }
    }
    foreach key {w l nf count} {
        set one [dict get $members $first $key]
        set other [dict get $members $second $key]
        if {$one != $other} {
            fail "device $second $key: $other, but $first has $one"
        }
    }
    set entry [dict get $members $first]
    set nf [dict get $entry nf]
    if {$nf != 1} {
        fail "device $first nf: $nf, but the pair draws every unit with one finger"
    }
    set width [dict get $entry w]
    set length [dict get $entry l]
    set count [dict get $entry count]
    foreach {key value range unit} [list w $width $width_range " um" l $length $length_range " um" \
            count $count $count_range ""] {
        lassign $range least most
        if {$value < $least - 1e-9} {
            fail "device $first $key: $value$unit is below $least$unit"
        }
        if {$value > $most + 1e-9} {
            fail "device $first $key: $value$unit is above $most$unit"
        }
    }
    if {$count % 2} {
        fail "device $first count: $count units do not split into rows of equal halves"
    }

    set first_pins [dict get $entry pins]
    set second_pins [dict get $members $second pins]
    foreach pin {s b} {
        if {[dict get $second_pins $pin] ne [dict get $first_pins $pin]} {
            fail "device $second pins $pin: [dict get $second_pins $pin],\
                but $first has [dict get $first_pins $pin]"
        }
    }
    foreach pin {d g} {
        if {[dict get $second_pins $pin] eq [dict get $first_pins $pin]} {
            fail "device $second pins $pin: [dict get $second_pins $pin] is $first's too"
        }
    }
    set nets [list [dict get $first_pins g] [dict get $second_pins g] \
        [dict get $first_pins d] [dict get $second_pins d] \
        [dict get $first_pins s] [dict get $first_pins b]]
    if {[llength [lsort -unique $nets]] != 6} {
        fail "device $first pins: the pair needs six different nets, not [join $nets]"
    }
    return [dict create first $first second $second w $width l $length count $count nets $nets]
}

# ARRANGEMENT

# The cell's own dict: the sizing group to draw and the dummies at each end
# of a row
proc pair::arrangement {path} {
    variable end_dummy_range
    set arrangement [layout::arrangement $path {group {} end_dummies 1}]
    set dummies [dict get $arrangement end_dummies]
    lassign $end_dummy_range least most
    if {![regexp {^[1-9][0-9]*$} $dummies] || $dummies < $least || $dummies > $most} {
        fail "end_dummies: '$dummies' in $path is not a whole number from $least to $most"
    }
    return $arrangement
}

# ROWS

# Device of each active place in a row of 2 N units. Even N gives a row that
# mirrors about its centre (ABAB..BABA); odd N alternates, and the next row
# swaps the devices, which for odd N is the same as mirroring it.
proc pair::row_devices {per_row swapped} {
    set row {}
    for {set k 0} {$k < 2 * $per_row} {incr k} {
        if {$k < $per_row || $per_row % 2} {
            set second [expr {$k % 2}]
        } else {
            set second [expr {(2 * $per_row - 1 - $k) % 2}]
        }
        lappend row [expr {$second != $swapped}]
    }
    return $row
}

# Pitches and offsets that every row and channel shares
proc pair::pitches {unit} {
    foreach key [dict keys $unit] {
        set $key [dict get $unit $key]
    }
    set via [layout::rule via_drawn]
    set endcap [layout::rule via_endcap]
    set track_width [expr {max([layout::rule metal_width], $via)}]
    set strap_width [expr {max(2 * $strip_half, $via + 2 * [layout::rule via_enclosure])}]

    # columns: Activ, Metal1 strips (a dummy's Metal1 is wide), gate pads, vias
    set column [layout::snap_up [expr {max(2 * $active_x + [layout::rule activ_space],
        2 * ($strip_x + $strip_half) + [layout::rule m1_wide_space],
        2 * $pad_half + [layout::rule m1_space],
        2 * $strip_x + $via + [layout::rule via_space])}]]

    # tracks of one row, and tracks whose Metal1 comes from opposite rows
    set track [layout::snap_up [expr {max($track_width + [layout::rule metal_space],
        $via + [layout::rule via_space])}]]
    set across [layout::snap_up [expr {max($track, $via + 2 * $endcap + [layout::rule m1_space])}]]

    # first source/drain track inside the Activ, first gate track over the pad
    set sd_inset [layout::snap_up [expr {($active_y - $strip_end) + $endcap + $via / 2.0}]]
    set gate_offset [layout::snap_up [expr {($pad_near - $active_y) + $endcap + $via / 2.0}]]

    # gate strap long enough for Metal1's least area with its pad
    set pad_height [expr {$pad_far - $pad_near}]
    set spare [expr {max(0.0, 2 * $pad_half - $strap_width) * $pad_height}]
    set strap_least [layout::snap_up [expr {([layout::rule m1_area] - $spare) / $strap_width}]]

    # Metal3 straps
    set m3_width [expr {$via + 2 * $endcap}]
    set m3_space [expr {$m3_width > [layout::rule wide_line] ? [layout::rule wide_space] : [layout::rule metal_space]}]
    set m3_pitch [layout::snap_up [expr {$m3_width + $m3_space}]]

    return [dict create via $via endcap $endcap track_width $track_width strap_width $strap_width \
        column $column track $track across $across sd_inset $sd_inset gate_offset $gate_offset \
        strap_least $strap_least m3_width $m3_width m3_pitch $m3_pitch]
}

# Gate straps of a row run from the pad to their track; returns the far end
# of the longer one, from the Activ edge.
proc pair::gate_reach {unit pitch} {
    set near [expr {[dict get $unit pad_near] - [dict get $unit active_y]}]
    set inner [expr {[dict get $pitch gate_offset] + [dict get $pitch via] / 2.0 + [dict get $pitch endcap]}]
    set outer [expr {$inner + [dict get $pitch track]}]
    return [expr {max($outer, $near + [dict get $pitch strap_least])}]
}

# Ring gaps from the Activ of the end units (x) and of the outer rows' gate
# edges (y)
proc pair::ring_gaps {unit pitch length} {
    set tap_gate [expr {[layout::rule tap_gate] + [layout::rule psd_activ]}]
    set x [expr {max([layout::rule activ_space],
        [layout::rule psd_activ] + [layout::rule psd_nactiv],
        $tap_gate - ([dict get $unit active_x] - $length / 2.0))}]
    set poly [expr {[dict get $unit poly_contact_side] - [dict get $unit active_y]}]
    set y [expr {max([gate_reach $unit $pitch] + [layout::rule m1_wide_space],
        $poly + [layout::rule poly_activ], $tap_gate,
        [dict get $unit pad_far] - [dict get $unit active_y] + [layout::rule m1_wide_space])}]
    return [list [layout::snap_up $x] [layout::snap_up $y]]
}

# Size of the ringed group for ROWS rows of COLUMNS units, out to the pSD of
# its ring
proc pair::outline {unit pitch length rows columns} {
    variable ring_width
    lassign [ring_gaps $unit $pitch $length] gap_x gap_y
    set margin [layout::rule psd_activ]
    set width [expr {($columns - 1) * [dict get $pitch column]
        + 2 * ([dict get $unit active_x] + $gap_x + $ring_width + $margin)}]
    set sd_gap [expr {2 * [dict get $pitch track] + 2 * [dict get $pitch across] - 2 * [dict get $pitch sd_inset]}]
    set gate_gap [expr {2 * [dict get $pitch gate_offset] + 2 * [dict get $pitch track] + [dict get $pitch across]}]
    set height [expr {$rows * 2 * [dict get $unit active_y] + ($rows / 2) * $sd_gap
        + ($rows / 2 - 1) * $gate_gap + 2 * ($gap_y + $ring_width + $margin)}]
    return [list $width $height]
}

# Two rows, or four where the ringed group stays within the latch-up span
# and comes closer to square
proc pair::row_count {unit pitch devices dummies} {
    variable span_max
    set count [dict get $devices count]
    set length [dict get $devices l]
    set best ""
    foreach rows {2 4} {
        if {$count % $rows} {
            continue
        }
        set columns [expr {2 * $count / $rows + 2 * $dummies}]
        lassign [outline $unit $pitch $length $rows $columns] width height
        set short [expr {min($width, $height)}]
        set aspect [expr {max($width, $height) / $short}]
        if {$rows == 2 || ($short <= $span_max && $aspect < [lindex $best 1])} {
            set best [list $rows $aspect $short]
        }
    }
    lassign $best rows aspect short
    if {$short > $span_max} {
        fail "device [dict get $devices first] w: the ringed pair is [format %.2f $short] um\
            across in its shorter direction, over $span_max um"
    }
    return $rows
}

# PLAN

proc pair::plan {sizing arrangement} {
    variable ring_width
    set devices [devices $sizing [dict get $arrangement group]]
    set dummies [dict get $arrangement end_dummies]
    set width [dict get $devices w]
    set length [dict get $devices l]
    set count [dict get $devices count]
    set unit [unit $width $length]
    set pitch [pitches $unit]
    set rows [row_count $unit $pitch $devices $dummies]
    set per_row [expr {$count / $rows}]
    set columns [expr {2 * $per_row + 2 * $dummies}]
    lassign [ring_gaps $unit $pitch $length] gap_x gap_y
    lassign [dict get $devices nets] gate_first gate_second drain_first drain_second source bulk
    dict with pitch {}
    set active_y [dict get $unit active_y]

    # ROWS, TOP DOWN
    # Even rows have the gate contact on top; rows pair up about a shared
    # source/drain channel and meet the next pair across a gate channel.
    set row_tops {}
    set tracks {}
    set edge [expr {-$gap_y}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_tops $edge
        set bottom [expr {$edge - 2 * $active_y}]
        set swapped [expr {$row % 2}]
        set drains [expr {$swapped ? [list $drain_second $drain_first] : [list $drain_first $drain_second]}]
        set gates [expr {$swapped ? [list $gate_second $gate_first] : [list $gate_first $gate_second]}]
        if {$row % 2 == 0} {
            set inner [expr {$edge + $gate_offset}]
            lappend tracks [list [lindex $gates 0] $inner $row gate] \
                [list [lindex $gates 1] [expr {$inner + $track}] $row gate]
            set first [expr {$bottom + $sd_inset}]
            set second [expr {$first - $track}]
            set tail [expr {$second - $across}]
            lappend tracks [list [lindex $drains 0] $first $row drain] \
                [list [lindex $drains 1] $second $row drain] [list $source $tail $row source]
            set edge [expr {$tail - $across - $track + $sd_inset}]
        } else {
            set first [expr {$edge - $sd_inset}]
            lappend tracks [list [lindex $drains 0] $first $row drain] \
                [list [lindex $drains 1] [expr {$first + $track}] $row drain] \
                [list $source [expr {$first + $track + $across}] $row source]
            set inner [expr {$bottom - $gate_offset}]
            lappend tracks [list [lindex $gates 0] $inner $row gate] \
                [list [lindex $gates 1] [expr {$inner - $track}] $row gate]
            set edge [expr {$inner - $track - $across - $track - $gate_offset}]
        }
    }
    set inner_bottom [expr {[lindex $row_tops end] - 2 * $active_y - $gap_y}]

    # RING AND OFFSET
    # The outer corner of the ring is put at the origin.
    set active_x [dict get $unit active_x]
    set inner_left [expr {-$active_x - $gap_x}]
    set inner_right [expr {($columns - 1) * $column + $active_x + $gap_x}]
    set shift_x [expr {$ring_width - $inner_left}]
    set shift_y [expr {$ring_width - $inner_bottom}]
    set ring [lmap value [list [expr {$inner_left + $shift_x}] [expr {$inner_bottom + $shift_y}] \
        [expr {$inner_right + $shift_x}] $shift_y] {layout::snap $value}]
    set outer [lmap value [list 0.0 0.0 [expr {[lindex $ring 2] + $ring_width}] \
        [expr {[lindex $ring 3] + $ring_width}]] {layout::snap $value}]
    set margin [layout::rule psd_activ]
    set edge [lmap value [list [expr {-$margin}] [expr {-$margin}] \
        [expr {[lindex $outer 2] + $margin}] [expr {[lindex $outer 3] + $margin}]] {layout::snap $value}]
    set tracks [lmap item $tracks {
        lassign $item net y row kind
        list $net [layout::snap [expr {$y + $shift_y}]] $row $kind
    }]

    # UNITS
    set names [list [dict get $devices first] [dict get $devices second]]
    set index [dict create 0 0 1 0 dummy 0]
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        set top [expr {[lindex $row_tops $row] + $shift_y}]
        set centre_y [expr {$top - $active_y}]
        set side [expr {$row % 2 ? -1 : 1}]
        set places [row_devices $per_row [expr {$row % 2}]]
        for {set column_index 0} {$column_index < $columns} {incr column_index} {
            set x [expr {$column_index * $column + $shift_x}]
            set place [expr {$column_index - $dummies}]
            if {$place < 0 || $place >= 2 * $per_row} {
                dict incr index dummy
                lappend units [dict create name MD[dict get $index dummy] device "" row $row \
                    column $column_index x $x y $centre_y side $side drain_side 0]
                continue
            }
            set which [lindex $places $place]
            dict incr index $which
            set name [lindex $names $which]_[dict get $index $which]
            set drain_side [expr {$place < $per_row ? -1 : 1}]
            lappend units [dict create name $name device [lindex $names $which] row $row \
                column $column_index x $x y $centre_y side $side drain_side $drain_side \
                drain [lindex [list $drain_first $drain_second] $which] \
                gate [lindex [list $gate_first $gate_second] $which]]
        }
    }

    # STRAPS
    # Mirrored about the centre of the rows: drain, gate, source, gate, drain.
    set centre [expr {($columns - 1) * $column / 2.0 + $shift_x}]
    set straps {}
    foreach net [list $drain_first $gate_first $source $gate_second $drain_second] offset {-2 -1 0 1 2} {
        lappend straps [list $net [layout::snap [expr {$centre + $offset * $m3_pitch}]]]
    }
    set first_x [expr {$dummies * $column + $shift_x}]
    set last_x [expr {($columns - 1 - $dummies) * $column + $shift_x}]
    set reach [expr {[dict get $unit strip_x] + $via / 2.0 + $endcap}]
    set span [list [expr {min($first_x - $reach, $centre - 2 * $m3_pitch - $m3_width / 2.0 - $endcap)}] \
        [expr {max($last_x + $reach, $centre + 2 * $m3_pitch + $m3_width / 2.0 + $endcap)}]]

    return [dict create devices $devices group [dict get $arrangement group] end_dummies $dummies \
        rows $rows per_row $per_row columns $columns unit $unit pitch $pitch \
        ring $ring outer $outer edge $edge ring_width $ring_width tracks $tracks units $units \
        straps $straps track_span $span \
        ports [dict get $devices nets]]
}
