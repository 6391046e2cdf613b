# MN3 of sizing/paper.tcl with id 0.9 % down, just inside the 1 % limit
target paper
corner tt
temperature 27
devices {
    MN3  {group out_n stage output role {output stage gm3} type nmos w 5 l 0.5 nf 1 count 4
          pins {d OUT g V2 s VSS b VSS} id 4.888603e-5 gmid 16.4265 lookup {nmos 0.5u tt 27 16.4265 --vds 0.6 --vsb 0}}
}
