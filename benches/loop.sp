* loop: loop gain of affc in unity-gain feedback, double injection between OUT and INN
XDUT inp fb out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
VINP inp 0 {vdd/2 + vcm}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

* probe in the feedback wire, fb is the INN side
VPRB fb out dc 0 ac 0
IPRB 0 out dc 0 ac 0

.control
set norefvalue

* VOLTAGE INJECTION
alter @vprb[acmag] = 1
ac dec 40 0.1 100meg
let tv = -v(out) / v(fb)

* CURRENT INJECTION
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 40 0.1 100meg

* Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = ix / iy, multiplied
* through by iy because the INN gate draws almost nothing at low frequency
let iy = -i(vprb)
let ix = 1 - iy
let loop = (ac1.tv * ix - iy) / (ac1.tv * iy + ix + 2 * iy)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac gain_db find loop_db at=0.1
meas ac gbw_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let gbw_mhz = gbw_hz / 1e6
let pm_deg = 180 + phase_deg
print gbw_mhz pm_deg
quit
.endc
.end
