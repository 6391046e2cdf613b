# Hand-chosen design point for the paper target, in the form that the size
# stage will write. w and l in um (w is one instance's width over its nf
# fingers), id in A, count is the number of repeated instances.
# id, gmid and lookup come from `tclsh sizing/lookups.tcl paper`, run on the
# sizes in this file: id is the device's total current at the tt operating
# point of the follower (vcm 0), and gmid is the gm/ID at which the lookup
# gives the drawn width. tests/sizing.test runs it again and fails when a
# record differs.
# group names the layout group: one device type, drawn inside one ring (the
# capacitors inside their ring of dummy units).
target paper
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    bias         {current 14.75e-6}
    input        {current 22.4e-6}
    second       {current 6.94e-6}
    output       {current 55.39e-6}
    compensation {current 0}
}
devices {
    MB0  {group nbias stage bias role {reference diode} type nmos w 5 l 8 nf 1 count 12
          pins {d IBIAS g IBIAS s VSS b VSS} id 5e-6 gmid 19.9783 lookup {nmos 8u tt 27 19.9783 --vds 0.1 --vsb 0}}
    MNS0 {group nbias stage bias role {sink for the NMOS cascode bias} type nmos w 5 l 8 nf 1 count 3
          pins {d PD g IBIAS s VSS b VSS} id 1.518e-6 gmid 19.6585 lookup {nmos 8u tt 27 19.6585 --vds 0.6 --vsb 0}}
    MPD  {group pbias stage bias role {diode for the NMOS cascode bias} type pmos w 5 l 2 nf 1 count 1
          pins {d PD g PD s VDD b VDD} id 1.518e-6 gmid 13.8333 lookup {pmos 2u tt 27 13.8333 --vds 0.6 --vsb 0}}
    MPN  {group pbias stage bias role {source of the NMOS cascode bias} type pmos w 5 l 2 nf 1 count 1
          pins {d VCN g PD s VDD b VDD} id 1.53e-6 gmid 13.7925 lookup {pmos 2u tt 27 13.7925 --vds 0.6 --vsb 0}}
    MNCT {group nbias stage bias role {NMOS cascode bias, upper diode} type nmos w 1 l 1 nf 1 count 1
          pins {d VCN g VCN s NA b VSS} id 1.53e-6 gmid 15.7655 lookup {nmos 1u tt 27 15.7655 --vds 0.6 --vsb 0.3}}
    MNCB {group nbias stage bias role {NMOS cascode bias, lower diode} type nmos w 5 l 8 nf 1 count 2
          pins {d NA g NA s VSS b VSS} id 1.53e-6 gmid 16.2413 lookup {nmos 8u tt 27 16.2413 --vds 0.1 --vsb 0}}
    MTR  {group nbias stage bias role {tail replica} type nmos w 5 l 8 nf 1 count 12
          pins {d RT g IBIAS s VSS b VSS} id 5.248e-6 gmid 19.6906 lookup {nmos 8u tt 27 19.6906 --vds 0.1 --vsb 0}}
    MTRC {group nbias stage bias role {tail replica cascode} type nmos w 5 l 0.5 nf 1 count 2
          pins {d PB g VCN s RT b VSS} id 5.248e-6 gmid 24.9436 lookup {nmos 0.5u tt 27 24.9436 --vds 0.6 --vsb 0.3}}
    MPR  {group pbias stage bias role {fold source reference diode} type pmos w 5 l 2 nf 1 count 5
          pins {d PB g PB s VDD b VDD} id 5.247e-6 gmid 15.7975 lookup {pmos 2u tt 27 15.7975 --vds 0.6 --vsb 0}}
    MNS1 {group nbias stage bias role {sink for the PMOS cascode bias} type nmos w 5 l 8 nf 1 count 3
          pins {d VCP g IBIAS s VSS b VSS} id 1.445e-6 gmid 19.929 lookup {nmos 8u tt 27 19.929 --vds 0.6 --vsb 0}}
    MPCB {group pbias stage bias role {PMOS cascode bias diode} type pmos w 3.6 l 8 nf 1 count 1
          pins {d VCP g VCP s VDD b VDD} id 1.445e-6 gmid 6.83624 lookup {pmos 8u tt 27 6.83624 --vds 0.6 --vsb 0}}
    MT   {group nbias stage input role tail type nmos w 5 l 8 nf 1 count 12
          pins {d TAIL g IBIAS s VSS b VSS} id 5.476e-6 gmid 20.2248 lookup {nmos 8u tt 27 20.2248 --vds 0.6 --vsb 0}}
    M1A  {group pair stage input role {pair, INP side} type nmos w 5 l 2 nf 1 count 40
          pins {d X1 g INP s TAIL b VSS} id 2.735e-6 gmid 31.5887 lookup {nmos 2u tt 27 31.5887 --vds 0.6 --vsb 0.3}}
    M1B  {group pair stage input role {pair, INN side} type nmos w 5 l 2 nf 1 count 40
          pins {d X2 g INN s TAIL b VSS} id 2.741e-6 gmid 31.5865 lookup {nmos 2u tt 27 31.5865 --vds 0.6 --vsb 0.3}}
    MPS1 {group fold stage input role {fold source, V1 side} type pmos w 5 l 2 nf 1 count 10
          pins {d X1 g PB s VDD b VDD} id 1.026e-5 gmid 14.3061 lookup {pmos 2u tt 27 14.3061 --vds 0.1 --vsb 0}}
    MPS2 {group fold stage input role {fold source, mirror side} type pmos w 5 l 2 nf 1 count 10
          pins {d X2 g PB s VDD b VDD} id 1.026e-5 gmid 14.3061 lookup {pmos 2u tt 27 14.3061 --vds 0.1 --vsb 0}}
    MPC1 {group fold stage input role {fold cascode, V1 side (gma)} type pmos w 5 l 0.5 nf 1 count 8
          pins {d V1 g VCP s X1 b VDD} id 7.529e-6 gmid 22.3182 lookup {pmos 0.5u tt 27 22.3182 --vds 0.1 --vsb 0.3}}
    MPC2 {group fold stage input role {fold cascode, mirror side} type pmos w 5 l 0.5 nf 1 count 8
          pins {d D g VCP s X2 b VDD} id 7.523e-6 gmid 23.92 lookup {pmos 0.5u tt 27 23.92 --vds 0.6 --vsb 0.3}}
    MNC1 {group mirror stage input role {mirror cascode, V1 side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d V1 g D s N1 b VSS} id 7.529e-6 gmid 22.2516 lookup {nmos 0.5u tt 27 22.2516 --vds 0.1 --vsb 0.3}}
    MNC2 {group mirror stage input role {mirror cascode, diode side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d D g D s N2 b VSS} id 7.523e-6 gmid 22.2559 lookup {nmos 0.5u tt 27 22.2559 --vds 0.1 --vsb 0.3}}
    MNB1 {group mirror stage input role {mirror, V1 side} type nmos w 5 l 4 nf 1 count 4
          pins {d N1 g B s VSS b VSS} id 7.529e-6 gmid 14.8672 lookup {nmos 4u tt 27 14.8672 --vds 0.1 --vsb 0}}
    MNB2 {group mirror stage input role {mirror, diode side} type nmos w 5 l 4 nf 1 count 4
          pins {d N2 g B s VSS b VSS} id 7.523e-6 gmid 14.8723 lookup {nmos 4u tt 27 14.8723 --vds 0.1 --vsb 0}}
    MNLS {group mirror stage input role {mirror level shift} type nmos w 2.2 l 2 nf 1 count 1
          pins {d VDD g D s B b VSS} id 1.864e-6 gmid 15.507 lookup {nmos 2u tt 27 15.507 --vds 1.1 --vsb 0.3}}
    MNLD {group mirror stage input role {level shift diode} type nmos w 5 l 4 nf 1 count 1
          pins {d B g B s VSS b VSS} id 1.864e-6 gmid 14.9299 lookup {nmos 4u tt 27 14.9299 --vds 0.1 --vsb 0}}
    MP2R {group out_p stage second role {replica of gmf} type pmos w 1.06 l 0.75 nf 1 count 1
          pins {d N3 g V1 s VDD b VDD} id 2.833e-6 gmid 8.4655 lookup {pmos 0.75u tt 27 8.4655 --vds 1.1 --vsb 0}}
    MN2D {group out_n stage second role {second-stage diode} type nmos w 5 l 2 nf 1 count 3
          pins {d N3 g N3 s VSS b VSS} id 2.833e-6 gmid 22.9323 lookup {nmos 2u tt 27 22.9323 --vds 0.1 --vsb 0}}
    MN2M {group out_n stage second role {second-stage mirror onto V2} type nmos w 5 l 2 nf 1 count 4
          pins {d V2 g N3 s VSS b VSS} id 4.104e-6 gmid 22.4975 lookup {nmos 2u tt 27 22.4975 --vds 0.1 --vsb 0}}
    MP2U {group out_p stage second role {V2 pull-up} type pmos w 5 l 2 nf 1 count 4
          pins {d N4 g PB s VDD b VDD} id 4.104e-6 gmid 14.3061 lookup {pmos 2u tt 27 14.3061 --vds 0.1 --vsb 0}}
    MP2C {group out_p stage second role {V2 pull-up cascode} type pmos w 5 l 0.5 nf 1 count 4
          pins {d V2 g VCP s N4 b VDD} id 4.104e-6 gmid 23.4632 lookup {pmos 0.5u tt 27 23.4632 --vds 0.6 --vsb 0.3}}
    MPF  {group out_p stage output role {feedforward stage gmf} type pmos w 5.3 l 0.75 nf 5 count 4
          pins {d OUT g V1 s VDD b VDD} id 5.539e-5 gmid 8.47551 lookup {pmos 0.75u tt 27 8.47551 --vds 0.6 --vsb 0}}
    MN3  {group out_n stage output role {output stage gm3} type nmos w 5 l 0.5 nf 1 count 4
          pins {d OUT g V2 s VSS b VSS} id 5.539e-5 gmid 15.8213 lookup {nmos 0.5u tt 27 15.8213 --vds 0.6 --vsb 0}}
}
caps {
    CA {group caps stage compensation role {Ca, OUT to the fold node X1} unit {w 10 l 10} count 36
        pins {top X1 bottom OUT} c 5.458e-12}
    CM {group caps stage compensation role {Cm, V2 to OUT} unit {w 10 l 10} count 32
        pins {top V2 bottom OUT} c 4.851e-12}
}
