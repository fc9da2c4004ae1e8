=================================
Device tables and mixer equations
=================================

The sizer works from tables of the kit's own sg13_lv_nmos and sg13_lv_pmos
and from the equations of the folded mixer. The tables are built by
``alymixsizer tables`` (``make tables``) from ngspice DC sweeps and read by
alymixsizer/tables.py. The equations are in alymixsizer/equations.py.


1 Sweeps
========

Each device is swept at the corners tt, ss and ff (mos_tt, mos_ss and
mos_ff of cornerMOSlv.lib) and at 27 C, -40 C and 85 C, which gives nine
tables a device. The temperatures other than 27 C serve the crossing study
(architecture section 6.4). One ngspice run covers one device at one
corner, temperature and finger width. It places one reference device for
each length on a common gate and drain, with source and bulk at ground
(VSB = 0), and runs a nested DC sweep of the gate and drain sources. The PMOS is swept with
negative gate and drain voltages, and its table holds magnitudes.

The grid is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Axis
     - Points
   * - Finger width
     - 5, 10 and 20 um
   * - L
     - 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8 and 1.0 um
   * - \|VGS\|
     - 0.1 V to 1.35 V in steps of 25 mV (51 points)
   * - \|VDS\|
     - 0.05 V to 1.35 V in steps of 50 mV (27 points)

The reference device of a finger width F has W = 2F in two fingers. With
an even finger count the kit's model gives a drain area of W z2 / 2, which
does not depend on the count, so the drain capacitance per width of the
table holds for any even finger count of that finger width. The kit's PSP
model gives a current per width that changes with the finger width, while
the finger count at one finger width changes nothing. The finger width is
therefore an axis of every stored quantity, the capacitances included,
because the drain perimeter per width changes with it. At L = 0.3 um,
\|VGS\| = 0.424 V, \|VDS\| = 0.6 V, tt and 27 C the NMOS tables give
ID/W of 9.05, 11.03 and 13.47 uA/um at 5, 10 and 20 um fingers, as in
architecture section 5.2. The PMOS gives 0.81 and 0.79 uA/um at 5 and
10 um but 0.33 uA/um at 20 um, because its threshold voltage is 44 mV
higher with 20 um fingers. The sweep starts at 0.1 V because at VGS = 0
the gate-induced drain leakage makes gm negative at high VDS at ss and
-40 C.

Each run has its own folder under build/tables/runs/ (for example
sg13_lv_nmos_tt_27C_10um/) with the kit's .spiceinit, PDK set to
ihp-sg13g2 and one thread. The runs share the cores through a pool of at
most as many workers as the process may use, which is the count that nproc
prints and that taskset narrows; ``--jobs`` sets fewer.
A run is bounded by its point count, and a run whose output lacks a point, a
column, a positive current or a positive noise density fails the whole
build, which then writes no table. The tables are compressed in the same
pool once every run has finished.

One run takes about 0.8 s on one core, and a whole build of 54 runs costs
about 50 core-seconds. The build times of the command below on this machine
(8 cores, ngspice 45), as the command prints them, are listed in the
following table for two builds each on four cores (taskset -c 4-7) and on
two cores (taskset -c 0,1).

.. code-block:: sh

   .venv/bin/python -m alymixsizer tables --out build/tables --jobs 4

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cores
     - Workers
     - First build (s)
     - Second build (s)
   * - 4
     - 4
     - 15.1
     - 14.8
   * - 2
     - 2
     - 25.4
     - 27.4

Each table is a compressed NumPy archive build/tables/DEVICE_CORNER_TC.npz
(for example ``sg13_lv_nmos_ss_-40C.npz``) of format 2. Every quantity is an
array over finger width, L, VGS and VDS, in that order. Beside the data the
archive stores the four axes (finger_um, l_um, vgs and vds), the device,
the corner, the temperature, the finger count of the reference device and
the kit version. The kit version is a digest of the model files that fix
the tables (cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib
and psp103.osdi), because the kit carries no version number of its own. A table whose digest differs from the installed kit is
refused, and so is a table of another format, such as a table of format 1,
which holds 5 um fingers only and has no finger axis.


2 Quantities
============

The quantities of every grid point are listed in the following table. The
currents, conductances, capacitances and noise densities are stored per
metre of width. The capacitances are sums of PSP operating-point values,
chosen so that each equals what an AC run sees at the terminals.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Name
     - Unit
     - Definition from the PSP operating point
   * - id
     - A/m
     - \|ids\|
   * - gm, gds, gmb
     - S/m
     - gm, gds, gmb
   * - vth, vdsat
     - V
     - \|vth\|, \|vdss\|
   * - cgg
     - F/m
     - cgg + cgsol + cgdol, the whole gate capacitance
   * - cgs
     - F/m
     - cgs + cgsol
   * - cgd
     - F/m
     - cgd + cgdol, the charge on the gate per volt on the drain
   * - cdg
     - F/m
     - cdg + cgdol, the charge on the drain per volt on the gate
   * - cdb
     - F/m
     - cjd + cbd, the drain junction and the intrinsic drain-bulk term
   * - sid
     - A^2/(Hz m)
     - sid, the white channel noise of the drain current
   * - sfl
     - A^2/(Hz m)
     - sfl, the flicker noise of the drain current at 1 Hz

PSP reports its intrinsic cgd and cdg without the overlap, so the overlap
terms are added; without them the Miller capacitance of architecture
section 4.3 would be too small. The charge model is not reciprocal, and in
saturation cgd and cdg differ: cgd is the load that the output puts on the
input, and cdg is the current that the input drives into the output. Both
are kept for that reason. The lookups derive gm/ID, gm/gds and
fT = gm / (2 pi cgg) from the stored values.

The noise densities are one-sided. The drain current noise at a frequency
f is sid + sfl / f, and the flicker corner lies at sfl / sid. A noise
analysis of the NMOS with 10 um fingers at the bias of section 1, with the
drain current read through a current-controlled voltage source, gave
sid + sfl / f within 0.7% from 1 kHz to 1 GHz. At that bias the corner
lies at 5.7 MHz for the NMOS and at 1.1 MHz for the PMOS, both with 10 um
fingers. Both densities are positive at every grid point of both devices.


3 Lookups
=========

``Table.at(l, vgs, vds, finger)`` interpolates every quantity at a length
in metres, at \|VGS\| and \|VDS\| in volts and at a finger width in um.
The interpolation is cubic over L, VGS and VDS within the finger width
(scipy RegularGridInterpolator). The finger width is never interpolated. It
must lie on the axis within 1e-6 um, and any other width is an error that
names the width and the axis. Currents, conductances and noise densities
are interpolated on a log scale because they span decades in weak
inversion. A point outside the swept grid is an error and is never
extrapolated. The spline of a quantity at a finger width is fitted when a
lookup first needs it.

``Table.values(name, finger, l, vgs, vds)`` returns one quantity at one
length and finger width over arrays of \|VGS\| and \|VDS\|, which are
broadcast against each other, in one call of the interpolator. It is meant
for the inner loops of the sizer. Its values equal those of ``Table.at``,
and it applies the same range checks to every element.

``Table.at_gmid(l, gm_id, vds, finger)`` finds the gate voltage at which
gm/ID equals the target. It evaluates gm/ID along the VGS axis at the given
length and VDS, takes the branch above the peak, which falls with VGS, and
solves for the target between the two grid points that bracket it. A
target above the peak or below the lowest value of that branch is an
error.

From the command line, ``alymixsizer gmid`` prints the figures of one
lookup, as in the example below. The finger width in um is required and
must be one of the axis.

.. code-block:: sh

   alymixsizer gmid --device sg13_lv_nmos --l 0.3u --gmid 15 --vds 0.6 --finger 10


4 Equations
===========

The input impedance of an inverter with its feedback resistor RF is
Zin = (RF + ROUT) / (1 + gm ROUT), with gm = gmn + gmp and ROUT the
parallel output resistance of the two devices. Its inverse gives the RF of
a wanted Zin, RF = Zin (1 + gm ROUT) - ROUT, and an input impedance below
ROUT / (1 + gm ROUT) needs a negative RF and is refused.
``alymixsizer zin`` prints RF for a list of Zin.

The square-wave LO gives the conversion gain
CG = 20 log10((2/pi) gm RL). With gm = gmn + gmp this is the bare formula,
which assumes that all RF current of the transconductor enters the
switches.

The current division follows from the admittances at f_rf of one inverter
whose input pin is held at a voltage vin. The output node carries gds, the
capacitance Cgd + Cdb, RF to the input and the switch branch: Cc in series
with the parallel of RB, Cp and the switch input conductance gsw. The
current that enters the switch branch is

   i_br = Ysw (gm - j w Cdg - 1/RF) vin / (gds + j w (Cgd + Cdb) + 1/RF + Ysw),

with Ysw the admittance of the switch branch. Of i_br the switch input
takes the share gsw / (1/RB + gsw + j w Cp). The division factor is the
current into the switch input over gm vin. Cgd loads the output, and Cdg
feeds current forward against gm. gm, gds, Cgd, Cdg and Cdb are the NMOS
plus PMOS values taken from the tables at the operating point, and the
divided gain is CG with gm replaced by the magnitude of the switch current
over vin. ``division`` returns the complex factor and ``division_db`` its
magnitude in dB.


5 Accuracy
==========

The tests compare the tables and the equations with direct ngspice runs.
The figures below were printed by

.. code-block:: sh

   .venv/bin/python -m pytest -q -s tests/test_tables.py -k "operating_point or ac_capacitances or reaches"
   .venv/bin/python -m pytest -q -s tests/test_equations.py -k "simulated or one_ac_run"

after ``make tables``, on this machine (8 cores, ngspice 45).

The table lookups at 5 um fingers were compared with an operating point
and with two AC runs at 1 MHz of the reference device (W = 10 um, two
fingers), one with the AC source on the gate and one with it on the drain. The bias lies
between grid points in all three axes (L = 0.32 um, \|VGS\| = 0.612 V,
\|VDS\| = 0.63 V); the capacitances were compared once more at a grid
point (L = 0.3 um, \|VGS\| = \|VDS\| = 0.6 V). The errors of the table
against ngspice are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14 14 14

   * - Device, corner, temperature, bias
     - gm
     - gds
     - ID
     - cgg
     - cgd
     - cdg
     - cdb
   * - NMOS, tt, 27 C, between
     - +0.017%
     - -0.055%
     - +0.011%
     - -0.009%
     - -0.013%
     - -2.67%
     - -0.003%
   * - NMOS, tt, 27 C, on the grid
     - not run
     - not run
     - not run
     - 0.000%
     - -0.001%
     - -2.77%
     - 0.000%
   * - PMOS, tt, 27 C, between
     - -0.004%
     - -0.010%
     - -0.004%
     - -0.046%
     - -0.001%
     - -0.035%
     - 0.000%
   * - PMOS, tt, 27 C, on the grid
     - not run
     - not run
     - not run
     - -0.046%
     - 0.000%
     - -0.037%
     - 0.000%
   * - NMOS, ff, 27 C, between
     - +0.024%
     - -0.088%
     - +0.014%
     - not run
     - not run
     - not run
     - not run
   * - NMOS, tt, 85 C, between
     - +0.023%
     - -0.082%
     - +0.014%
     - not run
     - not run
     - not run
     - not run

At the bias between grid points the noise densities of the table differ
from the operating point by -0.015% (sid) and +0.084% (sfl) for the NMOS
and by -0.013% and -0.014% for the PMOS.

The lookups at 10 um fingers were compared with an operating point and the
same two AC runs of a device with W = 20 um in two fingers, at the bias of
section 1 (L = 0.3 um, \|VGS\| = 0.424 V, \|VDS\| = 0.6 V, tt and 27 C).
The errors are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12

   * - Device
     - ID
     - gm
     - gds
     - cgg
     - cgd
     - cdb
     - sid
     - sfl
   * - NMOS
     - +0.001%
     - +0.002%
     - 0.000%
     - -0.001%
     - 0.000%
     - 0.000%
     - +0.009%
     - -0.005%
   * - PMOS
     - -0.001%
     - -0.001%
     - -0.005%
     - -0.028%
     - 0.000%
     - 0.000%
     - -0.011%
     - -0.007%

The test allows 0.5% on each of them. Read at 5 um or at 20 um fingers
instead, the table misses the ID of that device by -18.0% and +22.1% for
the NMOS and by +2.3% and -58.4% for the PMOS, and the test checks that
the wrong finger width misses ID, gm and sfl by more than twice the limit.

At 5 um fingers the tests allow 2% on gm, gds, ID and the noise densities
and 5% on the capacitances. The NMOS cdg of the table lies 2.7% below the
AC figure, and as much at the grid point, so the difference comes from the
sum of operating-point values (cdg + cgdol) and not from the
interpolation. Its cause was not found. It
is within the 5% limit, and the division test below, which uses the table
Cdg, agrees with its AC run within 0.2 dB.

The input impedance was compared with the AC input impedance at 1 MHz of a
simulated inverter (NMOS 20 um, PMOS 40 um, L = 0.3 um, RF = 1.5 kohm, at
its self-bias VIN = VOUT = 0.5233 V). ngspice gave 194.019 ohm, the formula
with gm and ROUT from the tables 194.018 ohm and the formula with gm and
ROUT from the operating point 194.020 ohm.

The division was compared with one AC run at 2.44 GHz of an inverter of
the widths of mixer_gm (NMOS 200 um, PMOS 400 um, L = 0.3 um, RF =
1.5 kohm) driving Cc = 2 pF, RB = 500 ohm, Cp = 100 fF and a 100 ohm
resistor for the switch input. The current into that resistor per volt at
the input is listed in the following table, with the error of each formula
against the simulation.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Current per volt (mS)
     - Against the simulation (dB)
   * - AC run
     - 37.46
     - 0
   * - Division with Cgd, Cdg and Cdb
     - 36.66
     - -0.19
   * - Division without capacitances (RF, RB, Cc and gsw only)
     - 44.26
     - +1.45
   * - Bare formula, gm
     - 68.82
     - +5.28

The bare formula overstates the current by 5.3 dB at this point, which is
the error that design review R3 names; the division with the table
capacitances is within the 1 dB of the test.
