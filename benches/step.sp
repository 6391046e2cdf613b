* step: 0.3 V step of affc in unity gain with the full load, from VDD/2 - 0.15 V to VDD/2 + 0.15 V at 2 us and back at 12 us
XDUT inp out out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
* the fall starts at TD + TR + PW = 12 us
VINP inp 0 pulse({vdd/2 - 0.15} {vdd/2 + 0.15} 2u 1n 1n 9.999u 40u)

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

.control
set norefvalue
tran 2n 22u 0 5n

* EDGES
* Each edge settles to the output's own level at the end of its 10 us,
* so the offset does not count against the 1 % band.
let band = 0.01 * 0.3
meas tran high find v(out) at=11.99u
meas tran low find v(out) at=21.99u
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)

* SETTLING
* the last time each edge leaves its band, from the input's edge
meas tran rise_last when rise_error=band cross=last from=2u to=11.99u
meas tran fall_last when fall_error=band cross=last from=12u to=21.99u
let settle_rise_us = (rise_last - 2u) * 1e6
let settle_fall_us = (fall_last - 12u) * 1e6
let settle_us = settle_rise_us
if settle_fall_us > settle_rise_us
  let settle_us = settle_fall_us
end

* SLEW
* falling output between 80 % and 20 % of the step
let level80 = low + 0.8 * (high - low)
let level20 = low + 0.2 * (high - low)
meas tran fall80 when v(out)=level80 fall=1 from=12u to=21.99u
meas tran fall20 when v(out)=level20 fall=1 from=12u to=21.99u
let slew_neg_vpus = 0.6 * (high - low) / (fall20 - fall80) / 1e6

* OVERSHOOT
meas tran rise_peak max v(out) from=2u to=11.99u
meas tran fall_dip min v(out) from=12u to=21.99u
let overshoot_rise_mv = (rise_peak - high) * 1e3
let undershoot_fall_mv = (low - fall_dip) * 1e3

print settle_us slew_neg_vpus settle_rise_us settle_fall_us overshoot_rise_mv undershoot_fall_mv
quit
.endc
.end
