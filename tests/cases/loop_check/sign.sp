* sign: ids of a PMOS and an NMOS whose sources are on supplies, against the supply currents
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
XMP d d vdd vdd sg13_lv_pmos w=5u l=2u ng=1
RP d 0 100k

* NMOS whose source is on a supply below its drain
VHI hi 0 1.2
VLO lo 0 0.3
XMN hi hi lo 0 sg13_lv_nmos w=5u l=2u ng=1

.control
op
let pmos_supply = -i(vdd)
let nmos_supply = -i(vlo)
print pmos_supply
print @n.xmp.nsg13_lv_pmos[ids]
print nmos_supply
print @n.xmn.nsg13_lv_nmos[ids]
print @n.xmp.nsg13_lv_pmos[vds]
quit
.endc
.end
