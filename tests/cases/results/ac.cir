* common-source stage, gain and unity-gain frequency
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 dc 1.2
RL vdd d 20k
CL d 0 1p
VG g 0 dc 0.55 ac 1
XM1 d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1

.control
ac dec 10 1k 10g
let gain = vdb(d)
meas ac gain_db find gain at=1k
meas ac ugf when gain=0
quit
.endc
.end
