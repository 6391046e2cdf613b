# M1A and MPC1 of sizing/paper.tcl with MPC1 id 8.555043e-6, so gma/gm1 is 2.21, just above 1.8 to 2.2
target paper
corner tt
temperature 27
devices {
    M1A  {group pair stage input role {pair, INP side} type nmos w 5 l 2 nf 1 count 40
          pins {d X1 g INP s TAIL b VSS} id 2.735e-6 gmid 31.5887 lookup {nmos 2u tt 27 31.5887 --vds 0.6 --vsb 0.3}}
    MPC1 {group fold stage input role {fold cascode, V1 side (gma)} type pmos w 5 l 0.5 nf 1 count 8
          pins {d V1 g VCP s X1 b VDD} id 8.555043e-6 gmid 22.3182 lookup {pmos 0.5u tt 27 22.3182 --vds 0.1 --vsb 0.3}}
}
