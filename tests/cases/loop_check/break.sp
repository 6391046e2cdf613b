* break: loop gain of affc opened at AC by a large inductor from OUT to INN, drive through a large capacitor into INN
XDUT inp inn out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
VINP inp 0 {vdd/2 + vcm}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

* The inductor closes the loop at DC and the capacitor couples the drive into
* INN. Their corner 1/(2 pi sqrt(LC)) is 0.16 uHz. A loop gain of 1e5 divides
* the inductance seen from INN by as much and lifts the corner to 50 uHz.
* The capacitor is written as a bare 1 because ngspice reads 1F as 1 fF.
LFB out inn 1e12
CDRV drive inn 1
VDRV drive 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 100 0.1 100meg
let t = -v(out) / v(inn)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let inn_db = db(v(inn))
wrdata break.txt t_db t_deg inn_db
quit
.endc
.end
