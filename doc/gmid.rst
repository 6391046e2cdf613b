gm/ID tables
============

We size the amplifier's devices from gm/ID tables of the kit's two low-voltage
devices, sg13_lv_nmos and sg13_lv_pmos. Each table is one ngspice sweep of a
single finger 5 um wide at one MOS corner, one temperature and one length,
and the sizing step reads it through ``notaffa::gmid``.

Characterisation
----------------

Every table holds one device at:

- a corner of the kit's ``cornerMOSlv.lib`` (mos_tt, mos_ss, mos_ff, mos_sf,
  mos_fs, the last two being slow NMOS with fast PMOS and the reverse),
- a temperature of -40, 27 or 125 C, set by ``.temp`` in its own deck,
- L of 0.13, 0.25, 0.5, 0.75, 1, 2, 4 or 8 um,
- VGS from 0 to 1.32 V in 5 mV steps at VDS 0.1, 0.6 and 1.1 V and VSB 0 and
  0.3 V (795 rows a VSB, 1590 rows a table).

The source is grounded and the bulk sits at -VSB. The PMOS deck runs on
negative gate and drain voltages and a positive bulk, and its table stores
magnitudes (VSG, VSD, VBS and the source current), so both devices read the
same way. That gives 2 devices, 5 corners, 3 temperatures and 8 lengths, or
240 tables named ``DEVICE_CORNER_TEMPC_LENGTHum`` (``nmos_tt_-40C_0.13um``).

PSP's operating-point cgg leaves out the gate overlap capacitances cgsol and
cgdol, which add 18 % to it for the NMOS at L 1 um and VGS 0.45 V and weigh
more as the channel charge falls toward weak inversion. The tables add both, so cgg_w is the gate capacitance that an AC run sees and ft
is the figure that sizing needs for pole placement.

The reference width is one finger of 5 um. The kit's DC figures per unit
width depend on the finger width, not on the total width, so a table is only
valid for devices built from fingers of that width. A sized device is
therefore drawn with ng = n and w = n x 5 um. The width runs below show how
far a 1 um or 10 um finger strays from the table.

=========  ======  ===============================================
column     unit    content
=========  ======  ===============================================
vgs        V       gate-source voltage (VSG for PMOS)
vds        V       drain-source voltage (VSD for PMOS)
vsb        V       source-bulk voltage (VBS for PMOS)
id_w       A/m     drain current over the finger width
gm_id      S/A     PSP's gm over the drain current
gm_gds     1       PSP's gm over its gds
vdsat      V       PSP's operating-point value vdss
cgg_w      F/m     PSP's cgg + cgsol + cgdol over the finger width
ft         Hz      gm / (2 pi cgg_w w)
=========  ======  ===============================================

Building and looking up
~~~~~~~~~~~~~~~~~~~~~~~

``make`` builds the tables. ``bin/notaffa characterise targets/paper.tcl``
lists the tables of the target's corners and temperatures, and make runs
``bin/notaffa sweep NAME`` for each one. The sweep writes its deck to
``build/gmid/run/NAME/``, runs it through ``results::simulate``, checks the
point counts and the temperature that ngspice reports, and converts the
``wrdata`` files to ``build/gmid/NAME.csv``. A table is rebuilt when
``lib/gmid.tcl`` or ``lib/results.tcl`` changes. After the change to
``lib/gmid.tcl`` that added L 0.75 um (commit 3b44da4), ``make -j8 gmid``
rebuilt all 240 tables in 13.8 s of wall time on eight cores.

``bin/notaffa gmid DEVICE L CORNER TEMP GMID [--vds V] [--vsb V]`` prints
one interpolated row (``gmid::lookup``). L is taken as the nearest
characterised length by ratio. Temperature, VDS and VSB must be
characterised exactly. The lookup follows the branch from the largest gm/ID
of the bias upward in VGS, interpolates linearly in gm/ID, and takes id_w
log-linearly. ``gmid::size`` rounds a current to whole fingers of 5 um and
solves VGS again so the rounded finger count carries exactly that current.
``gmid::worst`` picks the corner with the least or greatest value of one
column.

A lookup is refused, with a one-line message, for an unknown device or
corner, a number that does not parse, L outside 0.13 to 8 um, a temperature,
VDS or VSB that was not characterised, a gm/ID outside the branch of that
bias, a missing table (the message asks for make) and a garbled table.
``gmid::size`` also refuses a current of 0 and one whose finger count needs
an id_w outside the branch.

Results
-------

The figures below come from two runs at commit fbd4d0f (ngspice-45). The
tables were built by ``make -j8 gmid``. The second simulations and the
figures read from the tables come from
``tclsh tests/all.tcl -file gmid_check.test``, which writes ``checks.txt``,
``tables.txt``, ``worst.txt`` and ``width.txt`` to
``build/tests/gmid_check/``.

.. figure:: gmid.svg

   gm/ID against id_w at 27 C, VDS 0.6 V, VSB 0, for tt (black), ss (blue)
   and ff (red) at L 1 um (solid) and 0.13 um (dashed). Written by
   ``tclsh doc/gmid_figure.tcl`` from the tables of ``make -j8 gmid`` at
   fbd4d0f.

At L 1 um the three corners fall on nearly one curve. A corner moves the VGS
at which a given gm/ID is reached much more than it moves id_w. At gm/ID 15
the NMOS id_w ranges from 1.730 A/m (ss) to 1.868 A/m (ff) over the five
corners, and at gm/ID 12 the PMOS id_w from 0.849 A/m (ss) to 0.898 A/m (ff),
while the PMOS VSG ranges from 0.435 V (ff) to 0.529 V (ss) (``worst.txt``).
At L 0.13 um the weak-inversion plateau is lower and differs between corners.

The largest gm/ID scales as 1/T, as expected of 1 / (n kT/q) with n nearly
constant. At 125 C the NMOS maximum lies at the first row of the sweep
(VGS 0), so the true maximum may lie below the swept range.

=======  ======  =============  ============  ================
device   T (C)   largest gm/ID  at VGS (V)    id_w at gm/ID 15
=======  ======  =============  ============  ================
nmos     -40     40.25          0.130         3.169 A/m
nmos     27      31.53          0.060         1.788 A/m
nmos     125     23.45          0.000         0.7085 A/m
pmos     -40     41.15          0.250         0.7238 A/m
pmos     27      31.58          0.190         0.4827 A/m
pmos     125     23.12          0.095         0.2527 A/m
=======  ======  =============  ============  ================

The rows are tt, L 1 um, VDS 0.6 V, VSB 0, from ``tables.txt``.

Second simulations
~~~~~~~~~~~~~~~~~~

Every check simulates the device again in a deck of its own
(``tests/cases/gmid_check/bias.cir``), with four copies at VGS and VDS
1 mV either side of the bias. gm and gds are central differences of the
drain currents, and Cgg is Im(Ig) / (2 pi f) of an AC run at 1 MHz with
drain, source and bulk on DC sources. The tolerance is 2 % unless stated.

Two devices were sized with ``gmid::size`` and simulated at the VGS it
returned:

- ``size_nmos`` is an NMOS at ss, 27 C, L 2 um, gm/ID 22 and 2.5 uA, with
  VDS 0.6 V and VSB 0. It takes two fingers (w = 10 um) at VGS 0.2661 V.
- ``size_pmos`` is a PMOS at fs, 125 C, L 1 um, gm/ID 12 and 10 uA, with
  VSD 1.1 V and VBS 0.3 V. It takes four fingers (w = 20 um) at VSG 0.4655 V.

The column checks use table rows of tt at 27 C and L 1 um, the NMOS at
VGS 0.45 V, VDS 0.6 V, VSB 0 (``columns_nmos``) and the PMOS at VSG 0.55 V,
VSD 1.1 V, VBS 0.3 V (``columns_pmos``).

=============  ===========  ==========  ==========  =========
run            figure       table       simulated   deviation
=============  ===========  ==========  ==========  =========
size_nmos      id (A)       2.5e-06     2.5006e-06  +0.02 %
size_nmos      gm (S)       5.4935e-05  5.4948e-05  +0.02 %
size_pmos      id (A)       1e-05       1.0003e-05  +0.03 %
size_pmos      gm (S)       1.2184e-04  1.2184e-04  +0.00 %
columns_nmos   id_w (A/m)   8.1261      8.1261      +0.00 %
columns_nmos   gm_id (S/A)  8.4412      8.4412      +0.00 %
columns_nmos   gm_gds       31.994      31.994      -0.00 %
columns_nmos   cgg_w (F/m)  8.096e-09   8.096e-09   +0.00 %
columns_nmos   ft (Hz)      1.3485e+09  1.3485e+09  +0.00 %
columns_pmos   id_w (A/m)   1.0488      1.0488      +0.00 %
columns_pmos   gm_id (S/A)  11.05       11.05       +0.00 %
columns_pmos   gm_gds       283.47      283.47      +0.00 %
columns_pmos   cgg_w (F/m)  8.0781e-09  8.0824e-09  +0.05 %
columns_pmos   ft (Hz)      2.2833e+08  2.282e+08   -0.05 %
vdsat_nmos     vdsat (V)    0.30756     0.30431     -1.06 %
vdsat_pmos     vdsat (V)    0.29634     0.29794     +0.54 %
=============  ===========  ==========  ==========  =========

The sized devices carry the current and gm that the tables promise, and the
two- and four-finger devices match the one-finger table, which is what the
per-finger reference width relies on.

At commit 36a9283 the tables held PSP's cgg alone, and the cgg_w and ft
checks failed by 18 % and 15 % (NMOS) and 13 % and 12 % (PMOS) at these rows.
The AC gate capacitance equals cgg plus cgsol and cgdol (``cgg_sum`` in
``checks.txt``), and at ``columns_nmos`` the overlap adds 3.13 fF and 2.98 fF
to 34.37 fF per 5 um finger. The tables now store that sum.

vdsat is PSP's vdss, the knee of the model's effective drain voltage. It is
ln(50) phit1 in weak inversion, where phit1 is kT/q raised by the kit's
interface-trap and short-channel factors. In strong inversion it is close to
(VGS - VT)/n, lowered by velocity saturation. We compared it with two hand figures:

- In strong inversion (gm/ID near 5, ``vdsat_nmos`` at VGS 0.6 V and
  ``vdsat_pmos`` at VSG 0.7 V), with the square law 2 / (n gm/ID). Both gm/ID
  and n come from second runs, n = 1 / (gm/ID kT/q) at the row of largest
  gm/ID (n = 1.226 for NMOS, 1.224 for PMOS). The tolerance is 10 %.
- In weak inversion, at the row of largest gm/ID, with ln(50) kT/q. The
  tables give 1.057 to 1.094 times that figure for NMOS and 1.012 to 1.018
  for PMOS over the three temperatures, and the test allows 1.0 to 1.12.

Corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~

The following directions hold in the tables, each asserted by a test:

- At VGS 0.3, 0.6 and 0.9 V and L 0.13, 1 and 8 um, ff carries more current
  than tt and tt more than ss, for both devices.
- fs carries more NMOS current than sf and sf more PMOS current than fs,
  which matches the kit's naming.
- The largest gm/ID falls from -40 to 27 to 125 C for both devices at tt, ss
  and ff.
- At -40 and 125 C the largest gm/ID is that at 27 C times 300.15 K / T
  within 5 %, which a table whose ``.temp`` did not take would miss by 22 %
  or more.
- ``gmid::worst`` picks the same corner for the five corners in both orders,
  and that corner holds the extreme value: ff for the greatest NMOS id_w at
  gm/ID 15, ss for the least NMOS ft at gm/ID 15, ss for the least PMOS id_w
  and the greatest PMOS VSG at gm/ID 12.

Finger width
~~~~~~~~~~~~

Single fingers of 1, 5 and 10 um were simulated at rows of the tt, 27 C,
L 1 um tables (VDS 0.6 V, VSB 0) and compared with the table at the same
VGS. The 5 um fingers reproduce the table within 0.1 %, the limit of the
test.

=======  ========  =====  =======  =========
device   VGS (V)   W      id_w     gm/ID
=======  ========  =====  =======  =========
nmos     0.2       1 um   -39.4 %  +5.2 %
nmos     0.2       10 um  +48.8 %  -5.4 %
nmos     0.6       1 um   -12.0 %  +4.5 %
nmos     0.6       10 um  +10.2 %  -3.8 %
pmos     0.3       1 um   +16.8 %  -0.6 %
pmos     0.3       10 um  -3.7 %   +0.1 %
pmos     0.7       1 um   +11.8 %  -0.3 %
pmos     0.7       10 um  -2.4 %   +0.1 %
=======  ========  =====  =======  =========

The runs are ``width_DEVICE_VGS_Wum`` in ``width.txt``. The NMOS current per
width rises with the finger width and the PMOS current falls, in both cases
by more in weak inversion than in strong. A device drawn with fingers other
than 5 um would miss its current by up to half at these biases, which is why
sizing keeps to the reference finger.
