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
``sizing/paper.tcl`` as committed at c8ef4df. The table and the worst cases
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
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 -0.15 88.2    2.19    84.3
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0     88.2    2.33    83.4   85.2
ff_low_hot_bcs    ff  1.08  125    bcs      4.25e-6 0.15  87.5    2.46    82.2
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 -0.15 91.6    2.34    88.3
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0     91.7    2.45    88.1   115.9
ff_high_hot_wcs   ff  1.32  125    wcs      5.75e-6 0.15  91.1    2.56    87.7
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 -0.15 88.2    1.69    89.5
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0     88.2    1.79    89.4   85.2
ff_low_hot_wcs    ff  1.08  125    wcs      4.25e-6 0.15  87.5    1.88    89.2
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 -0.15 97.2    2.99    86.3
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0     98.0    3.36    84.7   80.1
ss_low_cold_bcs   ss  1.08  -40    bcs      4.25e-6 0.15  98.2    3.75    82.3
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 -0.15 100.3   4.61    81.4
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0     101.1   5.12    78.3   110.1
ss_high_cold_bcs  ss  1.32  -40    bcs      5.75e-6 0.15  101.4   5.60    74.7
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 -0.15 98.5    3.35    84.6
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0     99.0    3.75    82.2   81.8
ff_low_cold_bcs   ff  1.08  -40    bcs      4.25e-6 0.15  99.2    4.15    79.0
sf_low_cold       sf  1.08  -40    typ      4.25e-6 -0.15 97.6    2.65    88.7
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0     98.3    2.95    88.0   81.0
sf_low_cold       sf  1.08  -40    typ      4.25e-6 0.15  98.4    3.26    86.8
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 -0.15 97.7    3.63    86.5
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0     98.5    4.04    85.1   109.7
sf_low_cold_swap  sf  1.08  -40    typ      5.75e-6 0.15  98.7    4.45    83.1
sf_low_hot        sf  1.08  125    typ      4.25e-6 -0.15 88.5    1.75    89.2
sf_low_hot        sf  1.08  125    typ      4.25e-6 0     88.6    1.87    89.0   84.2
sf_low_hot        sf  1.08  125    typ      4.25e-6 0.15  88.2    1.98    88.5
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 -0.15 89.1    2.34    87.6
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0     89.2    2.49    87.1   113.5
sf_low_hot_swap   sf  1.08  125    typ      5.75e-6 0.15  88.8    2.63    86.2
sf_high_cold      sf  1.32  -40    typ      5.75e-6 -0.15 100.9   4.01    85.8
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0     101.5   4.43    84.2   111.1
sf_high_cold      sf  1.32  -40    typ      5.75e-6 0.15  101.8   4.84    82.0
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 -0.15 101.0   2.92    88.6
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0     101.6   3.23    87.7   82.0
sf_high_cold_swap sf  1.32  -40    typ      4.25e-6 0.15  101.8   3.54    86.4
sf_high_hot       sf  1.32  125    typ      5.75e-6 -0.15 91.9    2.49    87.4
sf_high_hot       sf  1.32  125    typ      5.75e-6 0     92.0    2.64    86.9   114.8
sf_high_hot       sf  1.32  125    typ      5.75e-6 0.15  91.7    2.77    86.2
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 -0.15 91.4    1.87    89.2
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0     91.5    1.98    88.9   85.3
sf_high_hot_swap  sf  1.32  125    typ      4.25e-6 0.15  91.1    2.09    88.6
fs_low_cold       fs  1.08  -40    typ      4.25e-6 -0.15 97.8    2.79    88.7
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0     98.5    3.10    87.9   80.9
fs_low_cold       fs  1.08  -40    typ      4.25e-6 0.15  98.7    3.41    86.6
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 -0.15 97.9    3.82    86.3
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0     98.6    4.25    84.8   109.6
fs_low_cold_swap  fs  1.08  -40    typ      5.75e-6 0.15  98.8    4.68    82.5
fs_low_hot        fs  1.08  125    typ      4.25e-6 -0.15 88.5    1.85    89.3
fs_low_hot        fs  1.08  125    typ      4.25e-6 0     88.6    1.96    89.0   84.4
fs_low_hot        fs  1.08  125    typ      4.25e-6 0.15  88.2    2.08    88.5
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 -0.15 89.0    2.44    87.7
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0     89.3    2.60    87.1   113.5
fs_low_hot_swap   fs  1.08  125    typ      5.75e-6 0.15  88.9    2.74    86.2
fs_high_cold      fs  1.32  -40    typ      5.75e-6 -0.15 101.0   4.21    85.6
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0     101.7   4.65    83.8   111.1
fs_high_cold      fs  1.32  -40    typ      5.75e-6 0.15  101.9   5.08    81.4
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 -0.15 101.3   3.07    88.6
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0     101.8   3.38    87.6   82.0
fs_high_cold_swap fs  1.32  -40    typ      4.25e-6 0.15  102.0   3.70    86.1
fs_high_hot       fs  1.32  125    typ      5.75e-6 -0.15 92.0    2.60    87.6
fs_high_hot       fs  1.32  125    typ      5.75e-6 0     92.2    2.75    87.0   114.9
fs_high_hot       fs  1.32  125    typ      5.75e-6 0.15  91.9    2.88    86.3
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 -0.15 91.6    1.97    89.3
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0     91.6    2.08    89.0   85.4
fs_high_hot_swap  fs  1.32  125    typ      4.25e-6 0.15  91.3    2.19    88.6
================= === ===== ====== ======== ======= ===== ======= ======= ====== =====

The worst case of each figure, with its margin to the limit:

======= ======= ===== ====== ================ =====
figure  limit   worst margin case             vcm_v
======= ======= ===== ====== ================ =====
gain_db min 85  87.5  2.5    ff_low_hot_bcs   0.15
gbw_mhz min 1.0 1.69  0.69   ff_low_hot_wcs   -0.15
pm_deg  min 55  74.7  19.7   ss_high_cold_bcs 0.15
iq_ua   max 180 115.9 64.1   ff_high_hot_wcs  0
======= ======= ===== ====== ================ =====

The run ended with "66 loop runs and 22 supply runs, 0 misses".

No case misses a binding row. The gain has the least margin, 2.5 dB, at ff
with 1.08 V and 125 C and the input at +0.15 V. The ``ff_low_hot_wcs`` case
gives the same 87.5 dB there, because the cap corner does not move the gain
at 0.1 Hz, and the script names the first of equal values. The lowest unity
loop-gain frequency, 1.69 MHz, comes with wcs caps at ff, 1.08 V and 125 C
and the input at -0.15 V. The least phase margin, 74.7 deg, is at ss with
bcs caps, 1.32 V, -40 C and the input at +0.15 V, where the crossing is the
highest of the table (5.60 MHz). The largest supply current, 115.9 uA, is at
ff with wcs caps, 1.32 V and 125 C.

Swapping iref against the supply moves the unity loop-gain frequency and iq
roughly in proportion to iref and the gain by less than 1 dB. No swapped case
sets a worst figure.

The script's miss marks and worst picks are tested without ngspice in
``tests/crossings.test``.
