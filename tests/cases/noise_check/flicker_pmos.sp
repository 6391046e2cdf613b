* flicker_pmos: gate-referred noise of one sg13_lv_pmos at a copy of an amplifier device's bias, for the flicker constant of the hand sum
* The test puts a .param line with the copied device's bias and size in
* place of BIAS.
BIAS
* The kit prints a PMOS's vgs, vds and vsb with the sign turned, so each is
* taken from the source at 1.2 V here.
VS s 0 1.2
VB b 0 {1.2 + vsb_dev}
VG g 0 dc {1.2 - vgs_dev} ac 1
VD dsup 0 {1.2 - vds_dev}
XM d g s b sg13_lv_pmos w={w_dev} l={l_dev} ng={nf_dev}

* drain current as a voltage, through a noiseless sense
VSENSE dsup d 0
HSENSE sense 0 VSENSE 1

.control
op
print @n.xm.nsg13_lv_pmos[gm] @n.xm.nsg13_lv_pmos[ids] @n.xm.nsg13_lv_pmos[vgs] @n.xm.nsg13_lv_pmos[vds] @n.xm.nsg13_lv_pmos[vsb]
noise v(sense) vg dec 1 10 100k
setplot noise1
let low_hz = frequency[0]
let low_v2 = inoise_spectrum[0]^2
let mid_hz = frequency[2]
let mid_v2 = inoise_spectrum[2]^2
let high_hz = frequency[4]
let high_v2 = inoise_spectrum[4]^2
print low_hz low_v2 mid_hz mid_v2 high_hz high_v2
quit
.endc
.end
