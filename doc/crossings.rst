Loop, supply and step at the range crossings
============================================

We ran the loop bench (``benches/loop.sp``), the supply bench
(``benches/supply.sp``) and the step bench (``benches/step.sp``) on the
paper design point at 22 crossings of the specification's supply,
temperature, process, passive and reference ranges that the six locked
corners in ``signoff/affc.limits.toml`` leave out. The locked corners pair
the slow MOS corner with the low supply and the fast one with the high
supply, and they never visit sf or fs. The ranges allow the other pairings,
so we checked that the binding rows and the step bench's stretch rows still
hold there. These runs are not part of CI.

Setup
-----

The netlist is ``build/paper/affc.spice``, written by ``make netlist`` from
``sizing/paper.tcl`` as committed at 50bbeba. The table and the worst cases
below are exactly what this command printed, run from the repository root at
that commit::

    tclsh doc/crossings.tcl

The script rebuilds the netlist with ``make netlist``, then runs one ngspice
at a time through ``results::simulate`` and reads the figures through
``results::figures``. Every case has its own folder under
``build/crossings/`` holding one run folder per bench and vcm. Each deck
receives the models, ``.temp`` and ``.param vdd= iref= vcm=`` after its title
line, as sign-off places them. The passives column names the MIM cap corner
(``cap_bcs``, ``cap_typ`` or ``cap_wcs``) because the cell holds no resistor.

The cases are:

- ff at 1.08 V and 125 C with bcs passives (``ff_low_hot_bcs``),
- ff at 125 C with wcs passives at 1.32 V and at 1.08 V
  (``ff_high_hot_wcs``, ``ff_low_hot_wcs``),
- ss at -40 C with bcs passives at 1.08 V and at 1.32 V
  (``ss_low_cold_bcs``, ``ss_high_cold_bcs``),
- ff at -40 C with bcs passives at 1.08 V (``ff_low_cold_bcs``),
- sf and fs at 1.08 and 1.32 V and at -40 and 125 C with typ passives.

Every case except the sf and fs ones with the suffix ``_swap`` takes iref as
the locked corners pair it with the supply (4.25 uA at 1.08 V, 5.75 uA at
1.32 V). The ``_swap`` cases take the other pairing (5.75 uA at 1.08 V,
4.25 uA at 1.32 V). The loop bench runs at vcm -0.15, 0 and +0.15 V. The
supply bench has its input at VDD/2 and the step bench steps 0.15 V either
side of it, so iq, the settling time and the negative slew appear on the
vcm 0 row of each case.

Results
-------

A miss of a row would be printed as ``MISS`` beside the figure together
with its limit (dc_gain >= 85 dB, gbw >= 1.0 MHz, phase_margin >= 55 deg,
iq <= 180 uA, and the stretch rows settling <= 3 us and slew_neg
>= 0.5 V/us).

================= === ===== ====== ======== ======= ===== ======= ======= ====== ===== ========= =========
case              mos vdd_v temp_c passives iref_a  vcm_v gain_db gbw_mhz pm_deg iq_ua settle_us slew_vpus
================= === ===== ====== ======== ======= ===== ======= ======= ====== ===== ========= =========
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 -0.15 88.9    2.29    86.5
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0     88.9    2.46    85.1   88.3  0.86      0.63
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0.15  88.3    2.62    83.4
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 -0.15 92.3    2.42    90.1
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0     92.4    2.55    89.7   119.5 0.75      0.72
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0.15  91.8    2.67    89.1
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 -0.15 88.9    1.73    91.2
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0     88.9    1.84    91.0   88.3  1.00      0.53
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0.15  88.3    1.94    90.6
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 -0.15 97.5    3.10    88.5
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0     98.3    3.57    86.2   81.5  0.70      0.68
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0.15  98.5    4.09    82.1
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 -0.15 100.7   5.06    81.6
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0     101.4   5.77    75.8   112.0 0.53      0.92
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0.15  101.7   6.32    70.1
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 -0.15 98.7    3.56    86.4
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0     99.3    4.12    82.3   83.2  0.69      0.69
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0.15  99.4    4.66    76.6
sf_low_cold       sf  1.08  -40    typ      4.25e-6 -0.15 97.8    2.73    90.7
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0     98.5    3.08    89.7   82.4  0.72      0.62
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0.15  98.7    3.45    88.0
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 -0.15 98.1    3.80    88.3
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0     98.8    4.31    86.3   111.7 0.48      0.84
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0.15  99.0    4.85    83.0
sf_low_hot        sf  1.08  125    typ      4.25e-6 -0.15 89.0    1.79    90.9
sf_low_hot        sf  1.08  125    typ      4.25e-6 0     89.1    1.92    90.5   86.1  0.88      0.59
sf_low_hot        sf  1.08  125    typ      4.25e-6 0.15  88.7    2.05    89.8
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 -0.15 89.6    2.41    89.2
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0     89.8    2.59    88.5   116.1 0.67      0.79
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0.15  89.4    2.75    87.4
sf_high_cold      sf  1.32  -40    typ      5.75e-6 -0.15 101.2   4.26    87.3
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0     101.9   4.81    84.6   113.1 0.55      0.85
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0.15  102.1   5.37    80.7
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 -0.15 101.3   3.03    90.6
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0     101.9   3.40    89.3   83.5  0.73      0.63
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0.15  102.1   3.80    87.2
sf_high_hot       sf  1.32  125    typ      5.75e-6 -0.15 92.4    2.59    89.1
sf_high_hot       sf  1.32  125    typ      5.75e-6 0     92.6    2.75    88.3   117.4 0.67      0.80
sf_high_hot       sf  1.32  125    typ      5.75e-6 0.15  92.2    2.91    87.3
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 -0.15 91.9    1.92    91.0
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0     92.0    2.05    90.5   87.2  0.88      0.60
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0.15  91.6    2.16    89.9
fs_low_cold       fs  1.08  -40    typ      4.25e-6 -0.15 98.1    2.88    90.7
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0     98.8    3.24    89.6   82.3  0.74      0.62
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0.15  98.9    3.64    87.6
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 -0.15 98.2    4.02    88.1
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0     99.0    4.57    85.6   111.6 0.57      0.83
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0.15  99.2    5.16    81.7
fs_low_hot        fs  1.08  125    typ      4.25e-6 -0.15 89.1    1.89    91.0
fs_low_hot        fs  1.08  125    typ      4.25e-6 0     89.2    2.02    90.6   86.8  0.90      0.58
fs_low_hot        fs  1.08  125    typ      4.25e-6 0.15  88.8    2.15    89.9
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 -0.15 89.6    2.53    89.4
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0     89.8    2.71    88.6   116.5 0.68      0.79
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0.15  89.4    2.88    87.4
fs_high_cold      fs  1.32  -40    typ      5.75e-6 -0.15 101.4   4.52    86.9
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0     102.0   5.11    83.5   113.0 0.56      0.85
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0.15  102.3   5.70    79.1
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 -0.15 101.5   3.19    90.6
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0     102.1   3.59    89.1   83.4  0.74      0.63
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0.15  102.3   4.01    86.5
fs_high_hot       fs  1.32  125    typ      5.75e-6 -0.15 92.6    2.71    89.3
fs_high_hot       fs  1.32  125    typ      5.75e-6 0     92.8    2.88    88.5   117.9 0.67      0.80
fs_high_hot       fs  1.32  125    typ      5.75e-6 0.15  92.5    3.04    87.4
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 -0.15 92.1    2.02    91.2
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0     92.2    2.15    90.7   87.9  0.89      0.59
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0.15  91.9    2.27    90.0
================= === ===== ====== ======== ======= ===== ======= ======= ====== ===== ========= =========

The worst case of each figure, with its margin to the limit:

============= ======= ===== ====== ================ =====
figure        limit   worst margin case             vcm_v
============= ======= ===== ====== ================ =====
gain_db       min 85  88.3  3.3    ff_low_hot_bcs   0.15
gbw_mhz       min 1.0 1.73  0.73   ff_low_hot_wcs   -0.15
pm_deg        min 55  70.1  15.1   ss_high_cold_bcs 0.15
iq_ua         max 180 119.5 60.5   ff_high_hot_wcs  0
settle_us     max 3   1.00  2.00   ff_low_hot_wcs   0
slew_neg_vpus min 0.5 0.53  0.03   ff_low_hot_wcs   0
============= ======= ===== ====== ================ =====

The run ended with "66 loop runs, 22 supply runs and 22 step runs, 0 misses".

No case misses a row. The gain has the least margin among the binding rows,
3.3 dB, at ff with 1.08 V and 125 C and the input at +0.15 V. The
``ff_low_hot_wcs`` case gives the same 88.3 dB there, because the cap corner
does not move the gain at 0.1 Hz, and the script names the first of equal
values. The lowest unity loop-gain frequency, 1.73 MHz, comes with wcs caps
at ff, 1.08 V and 125 C and the input at -0.15 V. The least phase margin,
70.1 deg, is at ss with bcs caps, 1.32 V, -40 C and the input at +0.15 V,
where the crossing is the highest of the table (6.32 MHz). The largest
supply current, 119.5 uA, is at ff with wcs caps, 1.32 V and 125 C.

The negative slew is the tightest figure of all, 0.53 V/us against 0.5 at
ff with wcs caps, 1.08 V and 125 C, where Cm is largest and the Cm-charging
current smallest. The same case settles slowest, 1.00 us against 3.

Swapping iref against the supply moves the unity loop-gain frequency, the
slew and iq roughly in proportion to iref and the gain by less than 1 dB. No
swapped case sets a worst figure.

The script's miss marks and worst picks are tested without ngspice in
``tests/crossings.test``.
