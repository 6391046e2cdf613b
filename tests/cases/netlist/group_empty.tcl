# MA's group is empty
target small
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    input  {current 10e-6}
    output {current 20e-6}
}
devices {
    MT {group nbias stage input role tail type nmos w 2 l 1 nf 1 count 2
        pins {d TAIL g IBIAS s VSS b VSS} id 5e-6 gmid 15 lookup {}}
    MA {group {} stage input role {pair, INP side} type nmos w 4 l 0.5 nf 2 count 1
        pins {d V1 g INP s TAIL b VSS} id 2.5e-6 gmid 20 lookup {}}
    MB {group pair stage input role {pair, INN side} type nmos w 0.3 l 0.5 nf 2 count 1
        pins {d VDD g INN s TAIL b VSS} id 2.5e-6 gmid 20 lookup {}}
    MP {group out_p stage output role {output pull-up} type pmos w 10 l 0.13 nf 1 count 3
        pins {d OUT g V1 s VDD b VDD} id 20e-6 gmid 12 lookup {}}
    MN {group out_n stage output role {output sink} type nmos w 2 l 1 nf 1 count 4
        pins {d OUT g IBIAS s VSS b VSS} id 20e-6 gmid 15 lookup {}}
}
caps {
    CC {group caps stage output role Miller unit {w 1.14 l 2} count 2
        pins {top V1 bottom OUT} c 10e-15}
}
