# Hand-chosen design point for the paper target, in the form that the size
# stage will write. w and l in um (w is one instance's width over its nf
# fingers), id in A, count is the number of repeated instances.
target paper
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    bias         {current 14.5e-6}
    input        {current 20e-6}
    second       {current 6e-6}
    output       {current 60e-6}
    compensation {current 0}
}
devices {
    MB0  {group nbias stage bias role {reference diode} type nmos w 5 l 8 nf 1 count 8
          pins {d IBIAS g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    MTR  {group nbias stage bias role {tail replica} type nmos w 5 l 8 nf 1 count 8
          pins {d RT g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    MTRC {group nbias stage bias role {tail replica cascode} type nmos w 5 l 0.5 nf 1 count 2
          pins {d PB g VCN s RT b VSS} id 5e-6 gmid 20 lookup {}}
    MPR  {group pbias stage bias role {source reference diode} type pmos w 5 l 2 nf 1 count 5
          pins {d PB g PB s VDD b VDD} id 5e-6 gmid 12 lookup {}}
    MPN  {group pbias stage bias role {cascode bias source} type pmos w 5 l 2 nf 1 count 2
          pins {d VCN g PB s VDD b VDD} id 2e-6 gmid 12 lookup {}}
    MNCT {group nbias stage bias role {cascode bias diode} type nmos w 5 l 0.5 nf 1 count 1
          pins {d VCN g VCN s NA b VSS} id 2e-6 gmid 20 lookup {}}
    MNCB {group nbias stage bias role {cascode bias foot} type nmos w 1 l 4 nf 1 count 1
          pins {d NA g VCN s VSS b VSS} id 2e-6 gmid 10 lookup {}}
    MNS  {group nbias stage bias role {cascode bias sink} type nmos w 5 l 8 nf 1 count 4
          pins {d NS g IBIAS s VSS b VSS} id 2.5e-6 gmid 20 lookup {}}
    MNSC {group nbias stage bias role {cascode bias sink cascode} type nmos w 5 l 0.5 nf 1 count 1
          pins {d VCP g VCN s NS b VSS} id 2.5e-6 gmid 20 lookup {}}
    MPCP {group pbias stage bias role {cascode bias diode} type pmos w 1 l 8 nf 1 count 1
          pins {d VCP g VCP s VDD b VDD} id 2.5e-6 gmid 8 lookup {}}
    MT   {group nbias stage input role tail type nmos w 5 l 8 nf 1 count 8
          pins {d TAIL g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    M1A  {group pair stage input role {pair, INP side} type nmos w 5 l 2 nf 1 count 12
          pins {d X1 g INP s TAIL b VSS} id 2.5e-6 gmid 28 lookup {}}
    M1B  {group pair stage input role {pair, INN side} type nmos w 5 l 2 nf 1 count 12
          pins {d X2 g INN s TAIL b VSS} id 2.5e-6 gmid 28 lookup {}}
    MPS1 {group fold stage input role {fold source, V1 side} type pmos w 5 l 2 nf 1 count 10
          pins {d X1 g PB s VDD b VDD} id 10e-6 gmid 12 lookup {}}
    MPS2 {group fold stage input role {fold source, mirror side} type pmos w 5 l 2 nf 1 count 10
          pins {d X2 g PB s VDD b VDD} id 10e-6 gmid 12 lookup {}}
    MPC1 {group fold stage input role {fold cascode, V1 side (gma)} type pmos w 5 l 0.5 nf 1 count 6
          pins {d V1 g VCP s X1 b VDD} id 7.5e-6 gmid 18 lookup {}}
    MPC2 {group fold stage input role {fold cascode, mirror side} type pmos w 5 l 0.5 nf 1 count 6
          pins {d D g VCP s X2 b VDD} id 7.5e-6 gmid 18 lookup {}}
    MNC1 {group mirror stage input role {mirror cascode, V1 side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d V1 g VCN s N1 b VSS} id 7.5e-6 gmid 16 lookup {}}
    MNC2 {group mirror stage input role {mirror cascode, diode side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d D g VCN s N2 b VSS} id 7.5e-6 gmid 16 lookup {}}
    MNB1 {group mirror stage input role {mirror, V1 side} type nmos w 5 l 4 nf 1 count 2
          pins {d N1 g D s VSS b VSS} id 7.5e-6 gmid 10 lookup {}}
    MNB2 {group mirror stage input role {mirror, diode side} type nmos w 5 l 4 nf 1 count 2
          pins {d N2 g D s VSS b VSS} id 7.5e-6 gmid 10 lookup {}}
    MP2R {group out_p stage second role {replica of gmf} type pmos w 5 l 0.25 nf 1 count 1
          pins {d N3 g V1 s VDD b VDD} id 3e-6 gmid 15 lookup {}}
    MN2D {group out_n stage second role {second-stage diode} type nmos w 5 l 1 nf 1 count 1
          pins {d N3 g N3 s VSS b VSS} id 3e-6 gmid 15 lookup {}}
    MN2M {group out_n stage second role {second-stage mirror onto V2} type nmos w 5 l 1 nf 1 count 1
          pins {d V2 g N3 s VSS b VSS} id 3e-6 gmid 15 lookup {}}
    MP2U {group out_p stage second role {V2 pull-up} type pmos w 5 l 2 nf 1 count 3
          pins {d N4 g PB s VDD b VDD} id 3e-6 gmid 12 lookup {}}
    MP2C {group out_p stage second role {V2 pull-up cascode} type pmos w 5 l 0.5 nf 1 count 2
          pins {d V2 g VCP s N4 b VDD} id 3e-6 gmid 18 lookup {}}
    MPF  {group out_p stage output role {feedforward stage gmf} type pmos w 5 l 0.25 nf 1 count 20
          pins {d OUT g V1 s VDD b VDD} id 60e-6 gmid 15 lookup {}}
    MN3  {group out_n stage output role {output stage gm3} type nmos w 5 l 0.25 nf 1 count 8
          pins {d OUT g V2 s VSS b VSS} id 60e-6 gmid 18 lookup {}}
}
caps {
    CA {group caps stage compensation role {Ca, OUT to the fold node X1} unit {w 10 l 10} count 36
        pins {top X1 bottom OUT} c 5.7e-12}
    CM {group caps stage compensation role {Cm, V2 to OUT} unit {w 10 l 10} count 32
        pins {top V2 bottom OUT} c 5e-12}
}
