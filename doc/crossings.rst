Loop and supply at the range crossings
======================================

We ran the loop bench (``benches/loop.sp``) and the supply bench
(``benches/supply.sp``) on the paper design point at 22 crossings of the
specification's supply, temperature, process, passive and reference ranges
that the six locked corners in ``signoff/affc.limits.toml`` leave out. The
locked corners pair the slow MOS corner with the low supply and the fast one
with the high supply, and they never visit sf or fs. The ranges allow the
other pairings, so we checked that the binding rows still hold there. These
runs are not part of CI.

Setup
-----

The netlist is ``build/paper/affc.spice``, written by ``make netlist`` from
``sizing/paper.tcl`` as committed at 48c1b7c. The table and the worst cases
below are exactly what this command printed, run from the repository root at
commit e2b258f::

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
supply bench has its input at VDD/2, so iq appears on the vcm 0 row of each
case.

Results
-------

A miss of a binding row would be printed as ``MISS`` beside the figure
together with its limit (dc_gain >= 85 dB, gbw >= 1.0 MHz, phase_margin
>= 55 deg, iq <= 180 uA).

================= === ===== ====== ======== ======= ===== ======= ======= ====== =====
case              mos vdd_v temp_c passives iref_a  vcm_v gain_db gbw_mhz pm_deg iq_ua
================= === ===== ====== ======== ======= ===== ======= ======= ====== =====
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 -0.15 87.8    2.27    81.6
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0     87.7    2.42    80.1   79.9
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0.15  86.8    2.55    78.4
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 -0.15 91.2    2.40    86.5
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0     91.2    2.52    86.0   108.9
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0.15  90.5    2.64    85.3
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 -0.15 87.8    1.73    88.2
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0     87.7    1.83    87.8   79.9
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0.15  86.8    1.92    87.3
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 -0.15 97.1    3.10    84.4
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0     97.8    3.52    81.6   76.4
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0.15  97.9    3.94    77.7
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 -0.15 100.2   4.86    76.9
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0     100.9   5.39    72.3   105.0
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0.15  101.2   5.82    67.8
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 -0.15 98.2    3.57    80.6
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0     98.7    4.02    76.3   76.0
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0.15  98.7    4.42    71.3
sf_low_cold       sf  1.08  -40    typ      4.25e-6 -0.15 97.3    2.74    87.2
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0     97.9    3.08    85.7   75.8
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0.15  98.0    3.43    83.4
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 -0.15 97.5    3.79    84.0
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0     98.2    4.25    81.5   102.9
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0.15  98.4    4.71    78.0
sf_low_hot        sf  1.08  125    typ      4.25e-6 -0.15 88.2    1.79    88.0
sf_low_hot        sf  1.08  125    typ      4.25e-6 0     88.2    1.92    87.4   79.4
sf_low_hot        sf  1.08  125    typ      4.25e-6 0.15  87.8    2.03    86.6
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 -0.15 88.8    2.40    85.9
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0     88.9    2.56    85.0   107.2
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0.15  88.5    2.72    83.7
sf_high_cold      sf  1.32  -40    typ      5.75e-6 -0.15 100.7   4.22    82.5
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0     101.3   4.69    79.5   104.3
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0.15  101.5   5.13    75.9
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 -0.15 100.8   3.05    86.6
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0     101.3   3.40    84.7   76.9
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0.15  101.4   3.75    82.2
sf_high_hot       sf  1.32  125    typ      5.75e-6 -0.15 91.6    2.57    85.4
sf_high_hot       sf  1.32  125    typ      5.75e-6 0     91.6    2.72    84.5   108.5
sf_high_hot       sf  1.32  125    typ      5.75e-6 0.15  91.3    2.87    83.4
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 -0.15 91.1    1.92    87.8
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0     91.1    2.04    87.2   80.4
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0.15  90.6    2.15    86.5
fs_low_cold       fs  1.08  -40    typ      4.25e-6 -0.15 97.7    2.88    87.2
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0     98.3    3.23    85.6   76.8
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0.15  98.3    3.58    83.2
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 -0.15 97.7    3.98    83.8
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0     98.4    4.46    81.1   104.0
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0.15  98.6    4.93    77.4
fs_low_hot        fs  1.08  125    typ      4.25e-6 -0.15 88.3    1.89    88.1
fs_low_hot        fs  1.08  125    typ      4.25e-6 0     88.4    2.01    87.5   80.4
fs_low_hot        fs  1.08  125    typ      4.25e-6 0.15  87.9    2.13    86.6
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 -0.15 88.8    2.51    86.0
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0     89.0    2.67    85.1   108.2
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0.15  88.6    2.83    83.8
fs_high_cold      fs  1.32  -40    typ      5.75e-6 -0.15 100.9   4.43    82.2
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0     101.5   4.91    79.1   105.4
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0.15  101.7   5.36    75.4
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 -0.15 101.1   3.19    86.6
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0     101.6   3.55    84.7   77.8
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0.15  101.7   3.92    82.0
fs_high_hot       fs  1.32  125    typ      5.75e-6 -0.15 91.8    2.68    85.7
fs_high_hot       fs  1.32  125    typ      5.75e-6 0     91.9    2.84    84.8   109.5
fs_high_hot       fs  1.32  125    typ      5.75e-6 0.15  91.6    2.98    83.7
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 -0.15 91.3    2.02    88.0
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0     91.3    2.14    87.4   81.5
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0.15  90.9    2.25    86.6
================= === ===== ====== ======== ======= ===== ======= ======= ====== =====

The worst case of each figure, with its margin to the limit:

======= ======= ===== ====== ================ =====
figure  limit   worst margin case             vcm_v
======= ======= ===== ====== ================ =====
gain_db min 85  86.8  1.8    ff_low_hot_bcs   0.15
gbw_mhz min 1.0 1.73  0.73   ff_low_hot_wcs   -0.15
pm_deg  min 55  67.8  12.8   ss_high_cold_bcs 0.15
iq_ua   max 180 109.5 70.5   fs_high_hot      0
======= ======= ===== ====== ================ =====

The run ended with "66 loop runs and 22 supply runs, 0 misses".

No case misses a binding row. The gain has the least margin, 1.8 dB, at ff
with 1.08 V and 125 C and the input at +0.15 V. The ``ff_low_hot_wcs`` case
gives the same 86.8 dB there, because the cap corner does not move the gain
at 0.1 Hz, and the script names the first of equal values. The lowest unity
loop-gain frequency, 1.73 MHz, comes with wcs caps at ff, 1.08 V and 125 C
and the input at -0.15 V. The least phase margin, 67.8 deg, is at ss with
bcs caps, 1.32 V, -40 C and the input at +0.15 V, where the crossing is the
highest of the table (5.82 MHz). The largest supply current, 109.5 uA, is at fs with
1.32 V and 125 C.

Swapping iref against the supply moves the unity loop-gain frequency and iq
roughly in proportion to iref and the gain by less than 1 dB. No swapped case
sets a worst figure.

The script's miss marks and worst picks are tested without ngspice in
``tests/crossings.test``.
