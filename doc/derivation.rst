The paper's AFFC model
======================

The AFFC low-power stability paper (Section II, Fig. 1) builds the amplifier
from an input stage gm1, a high-gain block of a non-inverting stage gm2 and
an inverting output stage gm3 with Cm across it, and a high-speed block of a
feedforward stage gmf from V1 to OUT and a feedback stage gma with Ca in
series. Its transfer function, its stability criteria and Table I did not
survive the text extraction of our copy, so we derive the model again from
node equations. The node equations, the assumptions and the closed form
below are ours. They give back every figure that the text of Sections II and
III does print. ``notaffa::paper`` (``lib/paper.tcl``) holds the result, and
``tests/paper.test`` holds it to the paper and to ngspice.

This is the paper's structure, not ours. In ``affc`` the V1-side half of the
input pair enters the folding node together with Ca, which moves the zero to
2 gma/Ca. That structure is derived separately, and the paper's model is
only compared with it.

Node equations
--------------

We read "Ca in series with the feedback stage" as a current buffer. Ca runs
from OUT to the buffer's input X, whose resistance is 1/gma, and the buffer
delivers the current that Ca carries into V1. Each node has its resistance
R and capacitance C to ground, and RL and CL load OUT.

::

   V1:   (1/R1 + s C1) V1 = -gm1 vin + gma VX
   V2:   (1/R2 + s C2) V2 + s Cm (V2 - VOUT) = gm2 V1
   OUT:  (1/RL + s CL) VOUT + s Cm (VOUT - V2) + s Ca (VOUT - VX) = -gm3 V2 - gmf V1
   X:    s Ca (VOUT - VX) = gma VX

Solved exactly, VOUT/vin has a fourth-order denominator. We keep the leading
term of each coefficient under these assumptions:

1. gm R >> 1 at every stage, C2 << Cm and C1 << Ca, Cm.
2. gm3 >> gma, and Cm (gmf - gm2) = gm2 CL.

The numerator is then (1 + s Ca/gma)(1 + s tau) with
tau = Cm (gmf - gm2) / (gm2 gm3), and the denominator holds the factor
(1 + s CL/gm3). The second part of assumption 2 puts the zero 1/tau on the
output pole gm3/CL, and the two cancel:

::

   A(s) = Adc (1 + s/z) / ((1 + s/p1) (1 + s/(Q w0) + s^2/w0^2))

   Adc      = gm1 gm2 gm3 R1 R2 RL
   p1       = 1 / (Ca gm2 gm3 R1 R2 RL)
   GBW      = Adc p1 = gm1 / Ca
   z        = gma / Ca
   w0^2     = gm2 gma / (C1 Cm)
   1/(Q w0) = C1 Cm / (gm2 Ca)

w0^2 grows with gma and does not depend on Ca, and 1/(Q w0) falls with Ca and
does not depend on gma. This is the property that Section III relies on when
it says that its criteria only scale gma and Ca. The pair has a plain
reading. Above z the feedback branch is a conductance gma from OUT into V1.
Above its own dominant pole the high-gain block and gmf act as the integrator
gm2/(s Cm), at every frequency once the doublet cancels. The loop from V1 to
OUT and back into C1 is then gm2 gma / (s^2 Cm C1). The parasitic C1 at V1
therefore sets the pair, and it stays in the model.

``paper::model`` returns these figures in rad/s, together with
``cancel`` = Cm (gmf - gm2) / (gm2 CL) and ``gma_gm3``, the two ratios that
assumption 2 needs near 1 and near 0.

Strategies
----------

Both strategies are evaluated at w = GBW, as the paper does, with the zero
left out of the pole placement.

Butterworth. Third-order Butterworth poles in unity gain need
Q w0 = 2 GBW and w0 = 2 sqrt(2) GBW. Because Q w0 = gm2 Ca / (C1 Cm) does not
depend on gma, the first condition fixes Ca alone, and the second then fixes
gma:

::

   Ca_bw = sqrt(2 gm1 C1 Cm / gm2)
   gma   = 4 gm1

The phase margin at GBW is 90 - atan(4/7) + atan(1/4) = 74.3 deg, of which
the zero gives 14.0 deg.

Lowpower. The first criterion keeps the non-dominant pair at twice the
Butterworth GBW with the Butterworth Ca. With w0^2 proportional to gma, that
halves gma to 2 gm1. With Ca = c Ca_bw the model then gives Q = c,
w0/GBW = 2c and z/GBW = 2. The second criterion asks 60 deg at GBW:

::

   90 + atan(1/2) - atan2(1/(2 c^2), 1 - 1/(4 c^2)) = 60   gives   c = 0.7616

``paper::butterworth`` and ``paper::lowpower`` do not use these closed forms.
They solve each condition by bisection on the model, so the tests check the
derivation as well as the arithmetic. ``paper::lowpower`` also takes another
margin than 60 deg, which the paper allows because the second criterion
depends on the application.

The figures below were printed by ``tclsh doc/lowpower_ratio.tcl`` at commit
fdd9feb, except the paper's column, which quotes the text.

================  ===========  ==========  =========================
figure            butterworth  lowpower    printed in the paper
================  ===========  ==========  =========================
gma/gm1           4            2           halved ("two times")
Ca/Ca_bw          1            0.762       24 % less
Q                 0.707        0.762       0.761 (lowpower)
w0/GBW            2.828        1.523
z/GBW             4            2
PM at GBW         74.3 deg     60.0 deg    74 deg, 60 deg
zero's share      14.0 deg     26.6 deg    14 deg (Butterworth)
crossover         1.023 GBW    1.077 GBW
PM at crossover   73.9 deg     56.6 deg
================  ===========  ==========  =========================

``tests/paper.test`` holds Ca/Ca_bw to the paper within 0.5 % and both Q
values within 0.005. The lowpower design gains 31.3 % of GBW at the same gm1.
The paper's simulation (Table II) gave 32.5 % more GBW and 43 % less power.
The power cut is not a figure of this model, which holds no bias currents,
and neither gain is gated. The crossover columns show why sizing works at the
crossover and not at GBW (design review R4).

Check by simulation
-------------------

``tests/cases/paper/fig1.cir`` builds the node equations above from ideal
VCCS, R and C, and the test runs ngspice ``.pz`` on it. The circuit keeps the
assumptions (gm3 400 times the Butterworth gma, gm R of 400 or more, C1
near 3 % of Ca, cancel = 1). The test reads the dominant pole, the complex
pair, the zero of the feedback stage and the pole-zero doublet at gm3/CL,
and holds each within 1 % of the model. The deviations below were computed
from the ngspice output of the test's runs at commit fdd9feb
(``build/tests/paper/CASE/ngspice.out``):

===========  ======  ======  ======  ======  ============  ============
case         p1      z       w0      Q       doublet pole  doublet zero
===========  ======  ======  ======  ======  ============  ============
butterworth  -0.16%  0.00%   -0.18%  -0.01%  +0.52%        0.00%
lowpower     -0.21%  0.00%   -0.09%  -0.09%  +0.38%        0.00%
Ca doubled   -0.10%  0.00%   -0.14%  -0.27%  +0.38%        0.00%
gma doubled  -0.21%  0.00%   -0.16%  +0.04%  +0.53%        0.00%
second set   -0.18%  0.00%   -0.04%  -0.02%  +0.26%        0.00%
===========  ======  ======  ======  ======  ============  ============

With Ca doubled w0 stays where it was and Q doubles. With gma doubled w0
grows by sqrt(2) and Q falls by the same factor. The second set of values
gives the same strategy ratios to 1e-6, so the strategies do not depend on
the circuit's own values.

One case breaks assumption 2 on purpose (cancel = 0.5). The zero tau then
moves to 2 gm3/CL and the doublet splits, while the pair moves by less than
2 % and z stays at gma/Ca. The cancellation therefore matters only where
gm3/CL lies near the crossover. In ``affc`` it does. MN3 gives
gm3/CL = 2 pi x 1.4 MHz and cancel is about 0.9 (gm times ID of the tt
operating point in ``doc/affc.rst``), so the paper's form is compared with our
own structure and not used to size it.
