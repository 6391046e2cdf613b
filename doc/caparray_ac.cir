* Ca and Cm of the extracted affc_caparray from the AC current at 100 kHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/extracted/affc_caparray.spice

XARRAY ca_top 0 cm_top 0 0 affc_caparray
VCA ca_top 0 dc 0 ac 1
VCM cm_top 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let ca_pf = mag(i(VCA)) / (2 * pi * 100e3) * 1e12
let cm_pf = mag(i(VCM)) / (2 * pi * 100e3) * 1e12
print ca_pf cm_pf
quit
.endc
.end
