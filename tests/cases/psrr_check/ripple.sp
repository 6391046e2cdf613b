* ripple: supply rejection of affc from VDD to OUT in a transient, a 10 kHz sine on VDD, unity gain, input held at mid-rail
.param ripple=0.01
XDUT inp out out ib vdd 0 affc

VDD vdd 0 dc {vdd} sin({vdd} {ripple} 10k)
IREF 0 ib {iref}
VINP inp 0 {vdd/2}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p

* The output ripple is about 1/200 of the supply's, tens of uV on 0.6 V, so
* the tolerances are set well below it. abstol stays at its default because
* a tighter one slows the run many times over.
.options reltol=1e-6 vntol=1e-8

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 300u 0 0.5u
let supply = v(vdd)
let output = v(out)
wrdata ripple.txt supply output
quit
.endc
.end
