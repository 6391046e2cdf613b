# MPC1 of sizing/paper.tcl without M1A
target paper
corner tt
temperature 27
devices {
    MPC1 {group fold stage input role {fold cascode, V1 side (gma)} type pmos w 5 l 0.5 nf 1 count 8
          pins {d V1 g VCP s X1 b VDD} id 7.529e-6 gmid 22.3182 lookup {pmos 0.5u tt 27 22.3182 --vds 0.1 --vsb 0.3}}
}
