# The small sizing dict with the pins of MNU left out
target small
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    bias   {current 2e-6}
    output {current 1e-6}
}
devices {
    MPB {group pbias stage bias role source type pmos w 1 l 1 nf 1 count 2
         pins {d IBIAS g IBIAS s VDD b VDD} id 1e-6 gmid 10 lookup {}}
    MNB {group nbias stage bias role sink type nmos w 1 l 1 nf 1 count 1
         pins {d IBIAS g INP s VSS b VSS} id 2e-6 gmid 10 lookup {}}
    MNF {group out_n stage output role follower type nmos w 1 l 1 nf 1 count 1
         pins {d VDD g INN s OUT b VSS} id 1e-6 gmid 10 lookup {}}
    MNU {group out_n stage output role {source on VDD} type nmos w 1 l 1 nf 1 count 3
         id 1e-6 gmid 10 lookup {}}
}
caps {
    CL {group caps stage output role load unit {w 2 l 2} count 1 pins {top OUT bottom VSS} c 1e-15}
}
