* RC step whose meas ask for crossings that never happen
R1 in out 1k
C1 out 0 1n
VIN in 0 pulse(0 1 1u 1n 1n 5u 10u)

.control
tran 10n 8u
meas tran t_high when v(out)=2 rise=1
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1
meas tran vout_at find v(out) at=20u
print t_high
quit
.endc
.end
