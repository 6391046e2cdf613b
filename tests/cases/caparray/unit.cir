* One cap_cmim unit of the kit's model, from its AC current at 100 kHz
.lib cornerCAP.lib cap_typ
.param unit_w = 10u
.param unit_l = 10u

XUNIT top 0 cap_cmim w={unit_w} l={unit_l}
VTOP top 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let unit_ff = mag(i(vtop)) / (2 * pi * 100e3) * 1e15
print unit_ff
quit
.endc
.end
