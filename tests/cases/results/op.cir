* nmos operating point, print of scalars and echo
.lib cornerMOSlv.lib mos_tt
VDD d 0 dc 0.6
VG g 0 dc 0.6
XM1 d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1

.control
op
let id_ua = -i(vdd) * 1e6
print id_ua
print v(d)
print @n.xm1.nsg13_lv_nmos[gm]
let gm_id = @n.xm1.nsg13_lv_nmos[gm] / -i(vdd)
echo gm_id = $&gm_id
quit
.endc
.end
