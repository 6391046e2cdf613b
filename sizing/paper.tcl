# Hand-chosen design point for the paper target, in the form that the size
# stage will write. w and l in um (w is one instance's width over its nf
# fingers), id in A, count is the number of repeated instances.
target paper
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    bias         {current 14.75e-6}
    input        {current 22.4e-6}
    second       {current 5.87e-6}
    output       {current 54.6e-6}
    compensation {current 0}
}
devices {
    MB0  {stage bias role {reference diode} type nmos w 5 l 8 nf 1 count 12
          pins {d IBIAS g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    MNS0 {stage bias role {sink for the NMOS cascode bias} type nmos w 5 l 8 nf 1 count 3
          pins {d PD g IBIAS s VSS b VSS} id 1.25e-6 gmid 20 lookup {}}
    MPD  {stage bias role {diode for the NMOS cascode bias} type pmos w 5 l 2 nf 1 count 1
          pins {d PD g PD s VDD b VDD} id 1.25e-6 gmid 12 lookup {}}
    MPN  {stage bias role {source of the NMOS cascode bias} type pmos w 5 l 2 nf 1 count 1
          pins {d VCN g PD s VDD b VDD} id 1.25e-6 gmid 12 lookup {}}
    MNCT {stage bias role {NMOS cascode bias, upper diode} type nmos w 1 l 1 nf 1 count 1
          pins {d VCN g VCN s NA b VSS} id 1.25e-6 gmid 20 lookup {}}
    MNCB {stage bias role {NMOS cascode bias, lower diode} type nmos w 5 l 8 nf 1 count 2
          pins {d NA g NA s VSS b VSS} id 1.25e-6 gmid 20 lookup {}}
    MTR  {stage bias role {tail replica} type nmos w 5 l 8 nf 1 count 12
          pins {d RT g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    MTRC {stage bias role {tail replica cascode} type nmos w 5 l 0.5 nf 1 count 2
          pins {d PB g VCN s RT b VSS} id 5e-6 gmid 20 lookup {}}
    MPR  {stage bias role {fold source reference diode} type pmos w 5 l 2 nf 1 count 5
          pins {d PB g PB s VDD b VDD} id 5e-6 gmid 12 lookup {}}
    MNS1 {stage bias role {sink for the PMOS cascode bias} type nmos w 5 l 8 nf 1 count 3
          pins {d VCP g IBIAS s VSS b VSS} id 1.25e-6 gmid 20 lookup {}}
    MPCB {stage bias role {PMOS cascode bias diode} type pmos w 3.6 l 8 nf 1 count 1
          pins {d VCP g VCP s VDD b VDD} id 1.25e-6 gmid 8 lookup {}}
    MT   {stage input role tail type nmos w 5 l 8 nf 1 count 12
          pins {d TAIL g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    M1A  {stage input role {pair, INP side} type nmos w 5 l 2 nf 1 count 40
          pins {d X1 g INP s TAIL b VSS} id 2.5e-6 gmid 28 lookup {}}
    M1B  {stage input role {pair, INN side} type nmos w 5 l 2 nf 1 count 40
          pins {d X2 g INN s TAIL b VSS} id 2.5e-6 gmid 28 lookup {}}
    MPS1 {stage input role {fold source, V1 side} type pmos w 5 l 2 nf 1 count 10
          pins {d X1 g PB s VDD b VDD} id 10e-6 gmid 12 lookup {}}
    MPS2 {stage input role {fold source, mirror side} type pmos w 5 l 2 nf 1 count 10
          pins {d X2 g PB s VDD b VDD} id 10e-6 gmid 12 lookup {}}
    MPC1 {stage input role {fold cascode, V1 side (gma)} type pmos w 5 l 0.5 nf 1 count 8
          pins {d V1 g VCP s X1 b VDD} id 7.5e-6 gmid 18 lookup {}}
    MPC2 {stage input role {fold cascode, mirror side} type pmos w 5 l 0.5 nf 1 count 8
          pins {d D g VCP s X2 b VDD} id 7.5e-6 gmid 18 lookup {}}
    MNC1 {stage input role {mirror cascode, V1 side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d V1 g D s N1 b VSS} id 7.5e-6 gmid 16 lookup {}}
    MNC2 {stage input role {mirror cascode, diode side} type nmos w 5 l 0.5 nf 1 count 2
          pins {d D g D s N2 b VSS} id 7.5e-6 gmid 16 lookup {}}
    MNB1 {stage input role {mirror, V1 side} type nmos w 5 l 4 nf 1 count 4
          pins {d N1 g B s VSS b VSS} id 7.5e-6 gmid 10 lookup {}}
    MNB2 {stage input role {mirror, diode side} type nmos w 5 l 4 nf 1 count 4
          pins {d N2 g B s VSS b VSS} id 7.5e-6 gmid 10 lookup {}}
    MNLS {stage input role {mirror level shift} type nmos w 2.2 l 2 nf 1 count 1
          pins {d VDD g D s B b VSS} id 1.25e-6 gmid 20 lookup {}}
    MNLD {stage input role {level shift diode} type nmos w 5 l 4 nf 1 count 1
          pins {d B g B s VSS b VSS} id 2e-6 gmid 12 lookup {}}
    MP2R {stage second role {replica of gmf} type pmos w 1.06 l 0.75 nf 1 count 1
          pins {d N3 g V1 s VDD b VDD} id 2.8e-6 gmid 10 lookup {}}
    MN2D {stage second role {second-stage diode} type nmos w 5 l 2 nf 1 count 4
          pins {d N3 g N3 s VSS b VSS} id 3e-6 gmid 15 lookup {}}
    MN2M {stage second role {second-stage mirror onto V2} type nmos w 5 l 2 nf 1 count 4
          pins {d V2 g N3 s VSS b VSS} id 3e-6 gmid 15 lookup {}}
    MP2U {stage second role {V2 pull-up} type pmos w 5 l 2 nf 1 count 3
          pins {d N4 g PB s VDD b VDD} id 3e-6 gmid 12 lookup {}}
    MP2C {stage second role {V2 pull-up cascode} type pmos w 5 l 0.5 nf 1 count 3
          pins {d V2 g VCP s N4 b VDD} id 3e-6 gmid 18 lookup {}}
    MPF  {stage output role {feedforward stage gmf} type pmos w 5.3 l 0.75 nf 5 count 4
          pins {d OUT g V1 s VDD b VDD} id 56e-6 gmid 10 lookup {}}
    MN3  {stage output role {output stage gm3} type nmos w 5 l 0.5 nf 1 count 4
          pins {d OUT g V2 s VSS b VSS} id 60e-6 gmid 18 lookup {}}
}
caps {
    CA {stage compensation role {Ca, OUT to the fold node X1} unit {w 10 l 10} count 36
        pins {top X1 bottom OUT} c 5.458e-12}
    CM {stage compensation role {Cm, V2 to OUT} unit {w 10 l 10} count 32
        pins {top V2 bottom OUT} c 4.851e-12}
}
