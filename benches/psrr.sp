* psrr: supply rejection of affc from VDD to OUT at 10 kHz, unity gain, input held at mid-rail
XDUT inp out out ib vdd 0 affc

VDD vdd 0 dc {vdd} ac 1
IREF 0 ib {iref}
VINP inp 0 {vdd/2}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

.control
set norefvalue
ac dec 20 10 1meg
* in unity gain the output ripple is the supply ripple over the rejection
let rejection_db = -db(v(out))
meas ac psrr_db find rejection_db at=10k
quit
.endc
.end
