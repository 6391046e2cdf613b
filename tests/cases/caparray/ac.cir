* Ca, Cm and their couplings in the extracted affc_caparray, from AC currents at 100 kHz
.lib cornerCAP.lib cap_typ
.include affc_caparray.spice

XARRAY ca_top ca_bot cm_top cm_bot 0 affc_caparray
VCAT ca_top 0 dc 0 ac 0
VCAB ca_bot 0 dc 0 ac 0
VCMT cm_top 0 dc 0 ac 0
VCMB cm_bot 0 dc 0 ac 0

.control
let scale = 1 / (2 * pi * 100e3)

* TOP PLATES DRIVEN
alter @vcat[acmag] = 1
alter @vcmt[acmag] = 1
ac lin 1 100k 100k
let ca_pf = mag(i(vcat)) * scale * 1e12
let cm_pf = mag(i(vcmt)) * scale * 1e12
print ca_pf cm_pf

* ONE PLATE DRIVEN AT A TIME
alter @vcmt[acmag] = 0
ac lin 1 100k 100k
let top_coupling_ff = mag(i(vcmt)) * scale * 1e15
print top_coupling_ff
alter @vcat[acmag] = 0
alter @vcab[acmag] = 1
ac lin 1 100k 100k
let bottom_coupling_ff = mag(i(vcmb)) * scale * 1e15
print bottom_coupling_ff
quit
.endc
.end
