* nmos id against vgs, written with wrdata
.lib cornerMOSlv.lib mos_tt
VDD d 0 dc 0.6
VG g 0 dc 0
XM1 d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames
dc vg 0 1.2 0.1
let id = -i(vdd)
wrdata dc.txt id v(d)
meas dc vgs_1ua when id=1e-6
meas dc id_max max id
meas dc id_at find id at=0.6
quit
.endc
.end
