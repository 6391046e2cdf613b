* Ca, Cm and their parasitics in the extracted affc_caparray, from AC currents at 100 kHz
.lib cornerCAP.lib cap_typ
.include affc_caparray.spice

XARRAY x1 v2 out 0 affc_caparray
VX1 x1 0 dc 0 ac 0
VV2 v2 0 dc 0 ac 0
VOUT out 0 dc 0 ac 0

.control
let scale = 1 / (2 * pi * 100e3)

* BOTH TOP PLATES DRIVEN
alter @vx1[acmag] = 1
alter @vv2[acmag] = 1
ac lin 1 100k 100k
let ca_pf = mag(i(vx1)) * scale * 1e12
let cm_pf = mag(i(vv2)) * scale * 1e12
print ca_pf cm_pf

* X1 ALONE
alter @vv2[acmag] = 0
ac lin 1 100k 100k
let top_coupling_ff = mag(i(vv2)) * scale * 1e15
print top_coupling_ff

* EVERY PORT BUT VSS
alter @vv2[acmag] = 1
alter @vout[acmag] = 1
ac lin 1 100k 100k
let x1_vss_ff = mag(i(vx1)) * scale * 1e15
let v2_vss_ff = mag(i(vv2)) * scale * 1e15
let out_vss_ff = mag(i(vout)) * scale * 1e15
print x1_vss_ff v2_vss_ff out_vss_ff
quit
.endc
.end
