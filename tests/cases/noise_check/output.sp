* output: output noise of affc at 1 kHz over its closed-loop gain, unity gain with the full load, input at mid-rail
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
ac lin 1 1k 1k
let gain = mag(v(out) / v(inp))
let gain_hz = real(frequency)
print gain gain_hz
noise v(out) vinp lin 1 1k 1k
setplot noise1
let onoise_nv = onoise_spectrum * 1e9
let noise_hz = frequency
print onoise_nv noise_hz
quit
.endc
.end
