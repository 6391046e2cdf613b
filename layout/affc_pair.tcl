set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::pair

namespace eval pair {}

# DEVICES
# The kit places an instance by the lower-left corner of its bounding box,
# which depends on the side of its gate contact.
proc pair::place_units {plan} {
    set unit [dict get $plan unit]
    set width [dict get $plan devices w]
    set length [dict get $plan devices l]
    set active_x [dict get $unit active_x]
    set height [expr {[dict get $unit poly_contact_side] + [dict get $unit poly_far_side]}]
    set checked 0
    foreach item [dict get $plan units] {
        dict with item {}
        if {$side > 0} {
            set below [dict get $unit poly_far_side]
            set contacts {topc 1 botc 0}
        } else {
            set below [dict get $unit poly_contact_side]
            set contacts {topc 0 botc 1}
        }
        set left [expr {$x - $active_x}]
        set bottom [expr {$y - $below}]
        layout::box_at $left $bottom $left $bottom
        magic::gencell sg13g2::sg13_lv_nmos $name w $width l $length nf 1 m 1 guard 0 \
            {*}$contacts viasrc 0 viadrn 0 viagate 0
        if {!$checked} {
            check_unit $name [expr {2 * $active_x}] $height
            set checked 1
        }
    }
}

# Stops when the kit's unit is not the size that its generator's rules give,
# since every pitch below is derived from them.
proc pair::check_unit {name width height} {
    magic::select cell $name
    lassign [magic::box values] x1 y1 x2 y2
    magic::select clear
    set drawn_width [expr {$x2 - $x1}]
    set drawn_height [expr {$y2 - $y1}]
    if {abs($drawn_width - $width) > 0.003 || abs($drawn_height - $height) > 0.003} {
        layout::fail "the kit drew $name [format %.3f $drawn_width] by [format %.3f $drawn_height] um,\
            not [format %.3f $width] by [format %.3f $height] um as its generator's rules give"
    }
}

# Track of NET in ROW, in um
proc pair::track_y {plan net row} {
    foreach track [dict get $plan tracks] {
        lassign $track name y on
        if {$name eq $net && $on == $row} {
            return $y
        }
    }
    layout::fail "no track for $net in row $row"
}

# METAL1 AND VIA1
proc pair::wire_units {plan} {
    set unit [dict get $plan unit]
    set pitch [dict get $plan pitch]
    set via [dict get $pitch via]
    set endcap [dict get $pitch endcap]
    set beyond [expr {$via / 2.0 + $endcap}]
    set strip_x [dict get $unit strip_x]
    set strip_half [dict get $unit strip_half]
    set strip_end [dict get $unit strip_end]
    set strap_half [expr {[dict get $pitch strap_width] / 2.0}]
    set pad_near [dict get $unit pad_near]
    set pad_far [dict get $unit pad_far]
    set source [lindex [dict get $plan ports] 4]
    set dummies [dict get $plan end_dummies]
    set columns [dict get $plan columns]
    lassign [dict get $plan ring] ring_left ring_bottom ring_right ring_top

    foreach item [dict get $plan units] {
        dict with item {}
        set sd_end [expr {$y - $side * $strip_end}]

        # dummies: every terminal to the ring
        if {$device eq ""} {
            set outside [expr {$strip_x + $strip_half}]
            if {$column < $dummies} {
                layout::rect metal1 $ring_left $sd_end [expr {$x + $outside}] [expr {$y + $side * $pad_far}]
            } else {
                layout::rect metal1 [expr {$x - $outside}] $sd_end $ring_right [expr {$y + $side * $pad_far}]
            }
            continue
        }

        # source and drain strips down to their tracks
        foreach {net strip} [list $drain [expr {$x + $drain_side * $strip_x}] \
                $source [expr {$x - $drain_side * $strip_x}]] {
            set track [track_y $plan $net $row]
            set end [expr {$track - $side * $beyond}]
            if {abs($end - $sd_end) > 1e-6} {
                layout::rect metal1 [expr {$strip - $strip_half}] $sd_end [expr {$strip + $strip_half}] $end
            }
            layout::via_at via1 $strip $track
        }

        # gate strap from the pad up to its track
        set track [track_y $plan $gate $row]
        set near [expr {$y + $side * $pad_near}]
        set reach [expr {max(abs($track - $near) + $beyond, [dict get $pitch strap_least])}]
        layout::rect metal1 [expr {$x - $strap_half}] $near [expr {$x + $strap_half}] [expr {$near + $side * $reach}]
        layout::via_at via1 $x $track
    }
}

# METAL2 TRACKS, METAL3 STRAPS AND VIA2
# Every strap runs the full height, so the drain and gate straps cross the
# same tracks on both sides.
proc pair::wire_straps {plan} {
    set pitch [dict get $plan pitch]
    set half_track [expr {[dict get $pitch track_width] / 2.0}]
    set half_strap [expr {[dict get $pitch m3_width] / 2.0}]
    lassign [dict get $plan track_span] left right
    lassign [dict get $plan edge] edge_left edge_bottom edge_right edge_top
    set drawn {}
    foreach track [dict get $plan tracks] {
        lassign $track net y
        if {[list $net $y] in $drawn} {
            continue
        }
        lappend drawn [list $net $y]
        layout::rect metal2 $left [expr {$y - $half_track}] $right [expr {$y + $half_track}]
    }
    foreach strap [dict get $plan straps] {
        lassign $strap net x
        layout::rect metal3 [expr {$x - $half_strap}] $edge_bottom [expr {$x + $half_strap}] $edge_top
        foreach track $drawn {
            lassign $track name y
            if {$name eq $net} {
                layout::via_at via2 $x $y
            }
        }
    }
}

# PORTS
# The five signal ports end the straps at the top edge, and the bulk is the
# ring's left side. The cell's edge is the ring's pSD, so the bulk port gets
# Metal1 out to it.
proc pair::ports {plan} {
    set half_strap [expr {[dict get $plan pitch m3_width] / 2.0}]
    set ring_width [dict get $plan ring_width]
    lassign [dict get $plan outer] outer_left outer_bottom outer_right outer_top
    lassign [dict get $plan edge] edge_left edge_bottom edge_right edge_top
    lassign [dict get $plan ring] ring_left ring_bottom ring_right ring_top
    set straps [dict create {*}[concat {*}[dict get $plan straps]]]
    foreach net [lrange [dict get $plan ports] 0 4] {
        set x [dict get $straps $net]
        layout::pin $net metal3 [expr {$x - $half_strap}] [expr {$outer_top - $ring_width}] \
            [expr {$x + $half_strap}] $edge_top
    }
    layout::rect metal1 $edge_left $ring_bottom $outer_left $ring_top
    layout::pin [lindex [dict get $plan ports] 5] metal1 $edge_left $ring_bottom $ring_left $ring_top
}

# MAIN
if {[catch {layout::cell_name affc_pair} cell]} {
    puts stderr "affc_pair: $cell"
    exit 1
}
layout::main $cell [file join [pwd] build gds $cell.gds] {
    set gds [file join [pwd] build gds $cell.gds]
    set plan [pair::plan [layout::sizing] [pair::arrangement cells/affc_pair.dict]]
    layout::start $cell
    pair::place_units $plan
    pair::wire_units $plan
    pair::wire_straps $plan
    layout::ring ptap {*}[dict get $plan ring] [dict get $plan ring_width]
    pair::ports $plan
    layout::ports_present [dict get $plan ports]
    layout::write_gds $gds
}
