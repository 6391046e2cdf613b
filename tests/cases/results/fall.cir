* falling RC step, negative figures, a long meas name and complex vectors
R1 in out 1k
C1 out 0 1n
VIN in 0 pulse(0 -1 1u 1n 1n 5u 10u) ac 1

.control
set wr_singlescale
set wr_vecnames
tran 10n 8u
meas tran vout_min min v(out)
meas tran vout_pp pp v(out) from=1u to=4u
meas tran vout_average_over_window avg v(out) from=1u to=4u
meas tran fall_delay trig v(in) val=-0.5 fall=1 targ v(out) val=-0.5 fall=1
print vout_min
let root = sqrt(-1)
print root
ac dec 2 1k 100k
wrdata fall_ac.txt v(out)
quit
.endc
.end
