proc paint_box {type x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    paint $type
}

# Band of the given width centred on the rectangle x1 y1 x2 y2. A gap cuts
# the bottom side at its middle.
proc band {type x1 y1 x2 y2 width {gap 0}} {
    set half [expr {$width / 2.0}]
    if {$gap > 0} {
        set middle [expr {($x1 + $x2) / 2.0}]
        paint_box $type [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$middle - $gap / 2.0}] [expr {$y1 + $half}]
        paint_box $type [expr {$middle + $gap / 2.0}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    } else {
        paint_box $type [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    }
    paint_box $type [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box $type [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    paint_box $type [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc device {name kind parameters} {
    load $name
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind device {*}$parameters
}

proc write_layout {name} {
    select top cell
    gds write $name.gds
}

# Tap ring drawn by hand around the device of the current cell. Options:
# tap ptap|ntap, space (um from the device's box to the ring), gap (um cut
# in the bottom side), contacts 0|1, well none|shared|own.
proc hand_ring {args} {
    set options [dict merge {tap ptap space 1.0 gap 0 contacts 1 well none} $args]
    dict with options {}

    select top cell
    lassign [box values] left bottom right top
    set offset [expr {$space + 0.3}]
    set ring [list [expr {$left - $offset}] [expr {$bottom - $offset}] \
                  [expr {$right + $offset}] [expr {$top + $offset}]]

    set diffusion [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    band $diffusion {*}$ring 0.6 $gap
    if {$contacts} {
        band $contact {*}$ring 0.3 $gap
    }
    band m1 {*}$ring 0.5 $gap

    # The shared well covers device and ring, the own well only the ring.
    switch $well {
        shared {
            lassign $ring x1 y1 x2 y2
            paint_box nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
        }
        own {
            band nwell {*}$ring 1.22 $gap
        }
    }
}

# GENERATOR RINGS
foreach {name kind parameters} {
    n_guard_w5_l1       nmos {w 5 l 1 nf 1 guard 1}
    n_guard_w2_l05_nf4  nmos {w 2 l 0.5 nf 4 guard 1}
    n_guard_w1_l013_nf2 nmos {w 1 l 0.13 nf 2 guard 1}
    n_guard_w10_l2_nf2  nmos {w 10 l 2 nf 2 guard 1}
    n_guard_m2          nmos {w 3 l 0.5 nf 1 m 2 guard 1}
    p_guard_w5_l1       pmos {w 5 l 1 nf 1 guard 1}
    p_guard_w2_l05_nf4  pmos {w 2 l 0.5 nf 4 guard 1}
    p_guard_w1_l013_nf2 pmos {w 1 l 0.13 nf 2 guard 1}
    p_guard_w4_l2_nf3   pmos {w 4 l 2 nf 3 guard 1}
    n_guard_left        nmos {w 2 l 0.5 nf 2 guard 1 grc 0 gtc 0 gbc 0}
    n_guard_sides       nmos {w 2 l 0.5 nf 2 guard 1 gtc 0 gbc 0}
    n_guard_cut_metal   nmos {w 2 l 0.5 nf 2 guard 1 full_metal 0}
    n_guard_nocont      nmos {w 2 l 0.5 nf 2 guard 1 glc 0 grc 0 gtc 0 gbc 0}
    p_guard_right       pmos {w 2 l 0.5 nf 2 guard 1 glc 0 gtc 0 gbc 0}
    p_guard_topbottom   pmos {w 2 l 0.5 nf 2 guard 1 glc 0 grc 0}
    p_guard_nocont      pmos {w 2 l 0.5 nf 2 guard 1 glc 0 grc 0 gtc 0 gbc 0 full_metal 0}
    n_bare_w5_l1        nmos {w 5 l 1 nf 1 guard 0}
    n_bare_w2_l05_nf4   nmos {w 2 l 0.5 nf 4 guard 0}
    p_bare_w5_l1        pmos {w 5 l 1 nf 1 guard 0}
    p_bare_w2_l05_nf4   pmos {w 2 l 0.5 nf 4 guard 0}
} {
    device $name $kind $parameters
    write_layout $name
}

# HAND-DRAWN RINGS
foreach {name kind ring} {
    n_hand_ring      nmos {}
    n_hand_gap       nmos {gap 0.4}
    n_hand_ntap      nmos {tap ntap well own}
    n_hand_nocont    nmos {contacts 0}
    p_hand_ring      pmos {tap ntap well shared}
    p_hand_gap       pmos {tap ntap well shared gap 0.4}
    p_hand_ptap      pmos {}
    p_hand_own_well  pmos {tap ntap space 1.5 well own}
    p_hand_nocont    pmos {tap ntap well shared contacts 0}
} {
    device $name $kind {w 2 l 0.5 nf 2 guard 0}
    hand_ring {*}$ring
    write_layout $name
}

quit -noprompt
