# Sizing dict for paper in which every device is diode-connected, so
# headroom has no instance to check
target paper
strategy lowpower
corner tt
temperature 27
ibias 5e-6
stages {
    bias   {current 5e-6}
    output {current 5e-6}
}
devices {
    MB0 {group nbias stage bias role {reference diode} type nmos w 5 l 8 nf 1 count 2
         pins {d IBIAS g IBIAS s VSS b VSS} id 5e-6 gmid 20 lookup {}}
    MPI {group pbias stage bias role {input diode} type pmos w 5 l 2 nf 1 count 1
         pins {d INP g INP s INN b VDD} id 5e-6 gmid 12 lookup {}}
    MPO {group out_p stage output role {output diode} type pmos w 5 l 2 nf 1 count 1
         pins {d OUT g OUT s VDD b VDD} id 5e-6 gmid 12 lookup {}}
}
caps {}
