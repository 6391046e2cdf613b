* deck naming a subcircuit that no library defines
.lib cornerMOSlv.lib mos_tt
VDD d 0 dc 0.6
XM1 d d 0 0 nokit_nmos w=5u l=0.13u ng=1

.control
op
print v(d)
quit
.endc
.end
