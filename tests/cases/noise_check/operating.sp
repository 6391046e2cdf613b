* operating: operating point of affc in unity gain at mid-rail input, gm and bias of the first stage's devices
XDUT inp out out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
VINP inp 0 {vdd/2}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

.control
op
* The test puts a print of every figure it reads in place of PRINTS.
PRINTS
quit
.endc
.end
