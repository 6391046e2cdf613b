* paper model: Fig. 1 of the AFFC paper from ideal elements, poles, zeros and the unity-gain loop from OUT over IN
.param gm1=10u gm2=2u gm3=16m gmf=22u gma=40u r1=1e9 r2=1e9 rl=25k c1=0.1p c2=0 cm=10p cl=100p ca=3.16228p

VIN in 0 dc 0 ac 1

* input stage, inverting into V1
G1 v1 0 in 0 {gm1}
R1 v1 0 {r1}
C1 v1 0 {c1}

* non-inverting second stage
G2 0 v2 v1 0 {gm2}
R2 v2 0 {r2}
C2 v2 0 {c2}
CM v2 out {cm}

* output stage and feedforward stage, both inverting
G3 out 0 v2 0 {gm3}
GF out 0 v1 0 {gmf}
RL out 0 {rl}
CL out 0 {cl}

* feedback stage: Ca into the low-impedance input of a current buffer, which delivers its current into V1
CA out x {ca}
GX x 0 x 0 {gma}
GA 0 v1 x 0 {gma}

.control
pz in 0 out 0 vol pz
let pole1_re = real(pole(1))
let pole1_im = imag(pole(1))
let pole2_re = real(pole(2))
let pole2_im = imag(pole(2))
let pole3_re = real(pole(3))
let pole3_im = imag(pole(3))
let pole4_re = real(pole(4))
let pole4_im = imag(pole(4))
let zero1_re = real(zero(1))
let zero1_im = imag(zero(1))
let zero2_re = real(zero(2))
let zero2_im = imag(zero(2))
print pole1_re pole1_im pole2_re pole2_im pole3_re pole3_im pole4_re pole4_im
print zero1_re zero1_im zero2_re zero2_im

* OUT over IN is the loop gain of the unity-gain follower
ac dec 400 100 10g
let phase_deg = cph(v(out)) * 180 / pi
meas ac unity when vdb(out)=0 fall=1
meas ac phase_at find phase_deg at=unity
let crossover_hz = unity
let pm_deg = 180 + phase_at
print crossover_hz pm_deg
quit
.endc
.end
