* noise: input-referred noise density of affc at 1 kHz, unity gain with the full load, input at mid-rail
XDUT inp out out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
VINP inp 0 dc {vdd/2} ac 1

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

.control
set norefvalue
* one point at 1 kHz, since meas does not read a noise plot
noise v(out) vinp lin 1 1k 1k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let frequency_hz = frequency
print vn_nv frequency_hz
quit
.endc
.end
