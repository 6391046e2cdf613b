* RC step, delay and peak from meas in a control block
R1 in out 1k
C1 out 0 1n
VIN in 0 pulse(0 1 1u 1n 1n 5u 10u)

.control
tran 10n 8u
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran vout_at find v(out) at=3u
meas tran vout_max max v(out)
meas tran vout_max_win max v(out) from=1u to=4u
meas tran vout_avg avg v(out) from=1u to=4u
print vout_max
quit
.endc
.end
