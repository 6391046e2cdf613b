* flicker_nmos: gate-referred noise of one sg13_lv_nmos at a copy of an amplifier device's bias, for the flicker constant of the hand sum
* The test puts a .param line with the copied device's bias and size in
* place of BIAS.
BIAS
VS s 0 {vsb_dev}
VG g 0 dc {vsb_dev + vgs_dev} ac 1
VD dsup 0 {vsb_dev + vds_dev}
XM d g s 0 sg13_lv_nmos w={w_dev} l={l_dev} ng={nf_dev}

* drain current as a voltage, through a noiseless sense
VSENSE dsup d 0
HSENSE sense 0 VSENSE 1

.control
op
print @n.xm.nsg13_lv_nmos[gm] @n.xm.nsg13_lv_nmos[ids] @n.xm.nsg13_lv_nmos[vgs] @n.xm.nsg13_lv_nmos[vds] @n.xm.nsg13_lv_nmos[vsb]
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
