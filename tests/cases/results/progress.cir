* long dc sweep, long enough for ngspice to print its progress
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 0.4
vs s 0 0
vb b 0 0
xm d g s b sg13_lv_nmos w=5u l=1u ng=1
.control
dc vg 0 1.32 0.0001 vd 0.1 1.1 0.1
let n = length(v(d))
echo "points = $&n"
quit
.endc
.end
