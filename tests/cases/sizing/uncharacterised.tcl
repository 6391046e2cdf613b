# MPF of sizing/paper.tcl drawn at L 0.8 um, which was not characterised, with its lookup at the nearest L, 0.75 um
target paper
corner tt
temperature 27
devices {
    MPF  {group out_p stage output role {feedforward stage gmf} type pmos w 5.5 l 0.8 nf 1 count 4
          pins {d OUT g V1 s VDD b VDD} id 4.934e-5 gmid 9.06509 lookup {pmos 0.75u tt 27 9.06509 --vds 0.6 --vsb 0}}
}
