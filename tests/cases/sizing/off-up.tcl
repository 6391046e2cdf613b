# MPF of sizing/paper.tcl with id 3 % up, so its lookup gives a width 3 % wide
target paper
corner tt
temperature 27
devices {
    MPF  {group out_p stage output role {feedforward stage gmf} type pmos w 5.5 l 0.75 nf 1 count 4
          pins {d OUT g V1 s VDD b VDD} id 5.08202e-5 gmid 9.06509 lookup {pmos 0.75u tt 27 9.06509 --vds 0.6 --vsb 0}}
}
