* supply: quiescent current of affc in unity gain at mid-rail input
XDUT inp out out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ref {iref}
VREF ref ib 0
VINP inp 0 {vdd/2}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

.control
set norefvalue
op
let iq_ua = (i(vref) - i(vdd)) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3
print iq_ua vos_mv
quit
.endc
.end
