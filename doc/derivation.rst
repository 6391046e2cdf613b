Derivation of the AFFC small-signal model
=========================================

The AFFC low-power stability paper (Section II, Fig. 1) builds the amplifier
from an input stage gm1, a high-gain block of a non-inverting stage gm2 and
an inverting output stage gm3 with Cm across it, and a high-speed block of a
feedforward stage gmf from V1 to OUT and a feedback stage gma with Ca in
series. Its transfer function, its stability criteria and Table I did not
survive the text extraction of our copy, so we derive the model again from
node equations. The node equations, the assumptions and the closed forms
below are ours. They give back every figure that the text of Sections II and
III does print.

``lib/theory.tcl`` holds the result in two forms. ``theory::paper::full``
solves the node equations with nothing neglected, and
``theory::paper::reduced`` is the closed form that the assumptions give.
``tests/paper.test`` holds both to ngspice and the strategies to the paper.

This is the paper's structure, not ours. In ``affc`` the V1-side half of the
input pair enters the folding node together with Ca, which moves the zero to
2 gma/Ca. That structure will be derived separately, and the paper's model
is only compared with it.

Node equations
--------------

We read "Ca in series with the feedback stage" as a current buffer. Ca runs
from OUT to the buffer's input X, whose resistance is 1/gma, and the buffer
delivers the current that Ca carries into V1. Each node has its resistance
R and capacitance C to ground, and RL and CL load OUT. We write G for 1/R.

::

   V1:   (G1 + s C1) V1 = -gm1 vin + gma VX
   V2:   (G2 + s C2) V2 + s Cm (V2 - VOUT) = gm2 V1
   OUT:  (GL + s CL) VOUT + s Cm (VOUT - V2) + s Ca (VOUT - VX) = -gm3 V2 - gmf V1
   X:    s Ca (VOUT - VX) = gma VX

The input stage inverts into V1, gm2 does not invert, and gm3 and gmf both
invert into OUT, so VOUT/vin is positive at DC and is the loop gain of the
unity-gain follower.

Full transfer function
----------------------

``theory::transfer`` writes these four equations as a matrix of polynomials
in s and takes VOUT/vin by Cramer's rule. By hand the numerator factors
without any assumption:

::

   N(s) = gm1 (gma + s Ca) (gm2 gm3 + gmf G2 + s ((gmf - gm2) Cm + gmf C2))

so the zero gma/Ca is exact, and the second zero lies at
(gm2 gm3 + gmf G2) / ((gmf - gm2) Cm + gmf C2). The denominator is

::

   D(s) = (G1 + s C1) I(s) + s gma Ca (gm2 gm3 + gmf G2 + s ((gmf - gm2) Cm + gmf C2))

   I(s) = (G2 + s (C2 + Cm)) (GL gma + s (GL Ca + gma (CL + Cm + Ca)) + s^2 Ca (CL + Cm))
          + s Cm (gm3 - s Cm) (gma + s Ca)

which is of fourth order. At DC D(0) = G1 G2 GL gma, so the DC gain is
gm1 R1 RL (gm2 gm3 R2 + gmf), the gain of the three stages plus the
feedforward path's small share. The ``full`` form is what the margin routine
uses wherever a figure has to hold without assumptions.

Reduced form
------------

We keep the largest term of each coefficient under four assumptions, each
named where it is used.

1. gm R >> 1 at every stage. This drops every term that carries G1, G2 or
   GL against one that carries a transconductance in its place, and
   gmf G2 against gm2 gm3.
2. C1 << Ca, Cm and C2 << Cm. C1 stays wherever it multiplies the rest of
   a term, because it sets the complex pair. C2 only adds to Cm and to the
   second zero, and is dropped.
3. gma << gm3.
4. Cm (gmf - gm2) = gm2 CL, which puts the second zero on the output pole.

With assumptions 1 and 2 the coefficients of D become

::

   d0 = G1 G2 GL gma
   d1 = gma Ca gm2 gm3
   d2 = gma Cm (C1 gm3 + Ca (gmf - gm2))
   d3 = C1 Cm (gm3 Ca + gma (CL + Ca))
   d4 = C1 Ca Cm CL

and d0/d1 is a real pole p1, far below the others by assumption 1. With
tau = Cm (gmf - gm2) / (gm2 gm3), the rest is

::

   D / (d0 (1 + s/p1)) = 1 + s (tau + C1 Cm / (gm2 Ca))
                         + s^2 (C1 Cm / (gm2 gma)) (1 + gma CL / (gm3 Ca) + gma / gm3)
                         + s^3 C1 Cm CL / (gm2 gma gm3)

Assumption 3 drops gma/gm3. The cubic is then exactly

::

   (1 + s tau') (1 + s C1 Cm / (gm2 Ca) + s^2 C1 Cm / (gm2 gma))

with tau' = CL/gm3, provided that tau = CL/gm3, which is assumption 4. The
term gma CL/(gm3 Ca), which is z over the output pole and not small in our
circuits, belongs to that factor and needs no assumption of its own. With
assumptions 1 and 2 N(s) has the factor (1 + s tau), which assumption 4
cancels against (1 + s CL/gm3). What is left is the paper's form:

::

   A(s) = Adc (1 + s/z) / ((1 + s/p1) (1 + s/(Q w0) + s^2/w0^2))

   Adc      = gm1 gm2 gm3 R1 R2 RL
   p1       = 1 / (Ca gm2 gm3 R1 R2 RL)
   GBW      = Adc p1 = gm1 / Ca
   z        = gma / Ca
   w0^2     = gm2 gma / (C1 Cm)
   1/(Q w0) = C1 Cm / (gm2 Ca)

Of these, z and w0 depend on gma, and GBW, z and Q w0 depend on Ca. w0 does
not depend on Ca, and Q w0 does not depend on gma, so Q itself grows with Ca
and falls with the square root of gma. This is the property that
Section III relies on when it says that its criteria only scale gma and Ca.
The pair has a plain reading. Above z the feedback branch is a conductance
gma from OUT into V1. Above its own dominant pole the high-gain block and
gmf act as the integrator gm2/(s Cm), at every frequency once the doublet
cancels. The loop from V1 to OUT and back into C1 is then
gm2 gma / (s^2 Cm C1). The parasitic C1 at V1 therefore sets the pair, and
it stays in the model.

``theory::paper::reduced`` returns these figures in rad/s, together with
``cancel`` = Cm (gmf - gm2) / (gm2 CL) and ``gma_gm3``, the two ratios that
assumptions 3 and 4 need near 0 and near 1.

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

``theory::paper::butterworth`` and ``theory::paper::lowpower`` do not use
these closed forms. They solve each condition by bisection on the reduced
form, so the tests check the derivation as well as the arithmetic.
``theory::paper::lowpower`` also takes another margin than 60 deg, which the
paper allows because the second criterion depends on the application.

``bin/notaffa relations`` prints both strategies beside the figures that the
paper prints, and ``tclsh doc/lowpower_ratio.tcl`` adds two lowpower
variants. The figures below were printed by both at commit 979b548, except
the paper's column, which quotes the text.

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

``tests/paper.test`` holds Ca/Ca_bw to the paper within 0.5 %, both Q
values within 0.005 and both margins at GBW within 0.5 deg. The lowpower
design gains 31.3 % of GBW at the same gm1. The paper's simulation
(Table II) gave 32.5 % more GBW and 43 % less power. The power cut is not a
figure of this model, which holds no bias currents, and neither gain is
held as a limit. The crossover columns show why sizing works at the
crossover and not at GBW (design review R4).

With lowpower's gma and Ca solved for 62 deg at the crossover instead,
``doc/lowpower_ratio.tcl`` gives Q = 0.850 and 69.9 deg at GBW. From about
1.45 times the Butterworth Ca the pair peaks through unity gain again after
the first crossing, and the margin routine refuses such a loop.

Margins
-------

``theory::margins`` takes a loop as its DC gain, poles and zeros, and
``bin/notaffa margin`` reads the same from the command line in Hz. The loop
is evaluated as a product of factors (1 - j w/r), one a root, whose phase
comes from atan2 without unwrapping, because the imaginary part of each
factor keeps its sign. The routine scans the magnitude on a log grid of 100
points a decade, from a millionth of the smallest root to where the gain has
fallen below 1, with extra points across each lightly damped pair. Every
sign change of ``log |T|`` is refined by bisection to the exact crossover, so
no figure is read at w = GBW or off a grid. The gain margin is taken where
T crosses the negative real axis. Where that happens more than once, the
margin of smallest size is reported and every crossing is listed.

The routine refuses a loop gain of 1 or less at DC, a pole in the closed
right half-plane, a zero on the imaginary axis, a loop whose gain does not
fall below 1, and a loop that crosses unity more than once, whose margin is
not one figure. A right-half-plane zero is taken as phase lag, and the
command says so. ``tests/theory.test`` holds it to hand calculations. The
margins below were printed by ``bin/notaffa margin`` at commit 979b548.

The article's loop has 60 dB of midband gain, poles at 1, 5 and 50 MHz and
a feedback ratio of 0.1, so a loop gain of 40 dB. Its compensated version
adds a pole at 10 kHz. The two-pole loop has a loop gain of 60 dB.

==========================  ==========  =========  ========  ===========================================
loop                        crossover   PM         GM        expected
==========================  ==========  =========  ========  ===========================================
article, uncompensated      21.16 MHz   -6.93 deg  -3.44 dB  about 21 MHz and -7 deg (article),
                                                             -3.438 dB at sqrt(305) MHz (hand)
article, 10 kHz pole added  779.2 kHz   43.06 deg  14.70 dB  about 43 deg and 14 dB (article)
two poles, 1 and 100 kHz    308.42 kHz  18.15 deg  none      308.42 kHz and 18.15 deg (closed form)
==========================  ==========  =========  ========  ===========================================

The article reads its figures off straight-line Bode plots, so its "about"
figures are held within 0.5 deg and 1 dB, and the hand-computed ones to
1e-6 and 0.001 dB.

Check by simulation
-------------------

``tests/cases/paper/fig1.cir`` builds the node equations above from ideal
VCCS, R and C. The tests run ngspice ``.pz`` on it, and ``.ac`` of VOUT/vin
read as the follower's loop gain. The circuit keeps the assumptions (gm3 400
times the Butterworth gma, gm R of 400 or more, C1 near 3 % of Ca,
cancel = 1) except where a case breaks them on purpose.

The full transfer function must agree with ngspice everywhere. Each ``.pz``
root is matched to the nearest root of the full function, and the margin
routine on the full function's roots is compared with the crossover and
phase margin that ``.ac`` measures. The deviations below come from the
tests' runs at commit 979b548 (``build/tests/paper/full_*/ngspice.out``).
The ``broken`` case has C2 = 0.5 pF, C1 = 0.6 pF and half the cancelling
gmf - gm2, so assumptions 2 and 4 fail and its pair splits into two real
poles.

===========  ==================  ===============  ===============  ==========  ==========
case         largest root error  crossover (.ac)  crossover        PM (.ac)    PM
===========  ==================  ===============  ===============  ==========  ==========
butterworth  2.9e-6              514.227 kHz      514.225 kHz      73.838 deg  73.838 deg
lowpower     6.9e-7              709.804 kHz      709.803 kHz      56.667 deg  56.667 deg
broken       2.3e-6              290.535 kHz      290.535 kHz      24.462 deg  24.461 deg
===========  ==================  ===============  ===============  ==========  ==========

The columns without a source are the margin routine's on the full
function's roots. The tests hold the roots within 1 %, the crossover within 1 % and the phase
margin within 0.5 deg. They also hold the two zeros of the full function to
the closed forms above within 1e-9, its DC gain to
gm1 R1 RL (gm2 gm3 R2 + gmf), and its roots within 1 % of the reduced form
at the lowpower point.

The reduced form is held to ``.pz`` on its own. The test reads the dominant
pole, the complex pair, the zero of the feedback stage and the pole-zero
doublet at gm3/CL, and holds each within 1 % of the reduced form. These
deviations were computed from the test runs at commit fdd9feb, before C2
and ``.ac`` were added to the deck with C2 = 0 in these cases:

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

One case breaks assumption 4 alone (cancel = 0.5). The zero tau then moves
to 2 gm3/CL and the doublet splits, while the pair moves by less than 2 %
and z stays at gma/Ca. The cancellation therefore matters only where gm3/CL
lies near the crossover. In ``affc`` it does. MN3 gives
gm3/CL = 2 pi x 1.4 MHz and cancel is about 0.9 (gm times ID of the tt
operating point in ``doc/affc.rst``), so the paper's form is compared with our
own structure and not used to size it.
