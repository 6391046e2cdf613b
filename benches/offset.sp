* offset: input offset and quiescent current of affc in unity gain at mid-rail input, one run a Monte Carlo sample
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
* the offset is referred to INP: OUT follows INP + vos
let vos_mv = (v(out) - v(inp)) * 1e3
let iq_ua = (i(vref) - i(vdd)) * 1e6
print vos_mv iq_ua
quit
.endc
.end
