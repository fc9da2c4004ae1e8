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
(architecture section 6.4). One ngspice run covers one device at one corner
and temperature. It places one reference device for each length on a
common gate and drain, with source and bulk at ground (VSB = 0), and runs a
nested DC sweep of the gate and drain sources. The PMOS is swept with
negative gate and drain voltages, and its table holds magnitudes.

The grid is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Axis
     - Points
   * - L
     - 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8 and 1.0 um
   * - \|VGS\|
     - 0.1 V to 1.35 V in steps of 25 mV (51 points)
   * - \|VDS\|
     - 0.05 V to 1.35 V in steps of 50 mV (27 points)

The reference device has W = 10 um in two fingers of 5 um, as mixer_gm
draws its transistors. With an even finger count the kit's model gives a
drain area of W z2 / 2, which does not depend on the count, so the drain
capacitance per width of the table holds for any even finger count of 5 um
fingers. The sweep starts at 0.1 V because at VGS = 0 the gate-induced
drain leakage makes gm negative at high VDS at ss and -40 C.

Each run has its own folder under build/tables/runs/ with the kit's
.spiceinit, PDK set to ihp-sg13g2 and one thread. The runs share the cores
through a pool of at most as many workers as the process may use, which is
the count that nproc prints and that taskset narrows; ``--jobs`` sets fewer.
A run is bounded by its point count, and a run whose output lacks a point, a
column or a positive current fails the whole build, which then writes no
table.

Each table is a compressed NumPy archive build/tables/DEVICE_CORNER_TC.npz
(for example sg13_lv_nmos_ss_-40C.npz). Beside the data it stores the grid,
the device, the corner, the temperature, the reference width and finger
count, and the kit version. The kit version is a digest of the model files
that fix the tables (cornerMOSlv.lib, sg13g2_moslv_mod.lib,
sg13g2_moslv_parm.lib and psp103.osdi), because the kit carries no version
number of its own. A table whose digest differs from the installed kit is
refused.


2 Quantities
============

The quantities of every grid point are listed in the following table. The
currents, conductances and capacitances are stored per metre of width. The
capacitances are sums of PSP operating-point values, chosen so that each
equals what an AC run sees at the terminals.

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

PSP reports its intrinsic cgd and cdg without the overlap, so the overlap
terms are added; without them the Miller capacitance of architecture
section 4.3 would be too small. The charge model is not reciprocal, and in
saturation cgd and cdg differ: cgd is the load that the output puts on the
input, and cdg is the current that the input drives into the output. Both
are kept for that reason. The lookups derive gm/ID, gm/gds and
fT = gm / (2 pi cgg) from the stored values.


3 Lookups
=========

``Table.at(l, vgs, vds)`` interpolates every quantity at a length in metres
and at \|VGS\| and \|VDS\| in volts. The interpolation is cubic on the grid
(scipy RegularGridInterpolator). Currents and conductances are interpolated
on a log scale because they span decades in weak inversion. A point outside
the swept grid is an error and is never extrapolated.

``Table.at_gmid(l, gm_id, vds)`` finds the gate voltage at which gm/ID
equals the target. It evaluates gm/ID along the VGS axis at the given
length and VDS, takes the branch above the peak, which falls with VGS, and
solves for the target between the two grid points that bracket it. A
target above the peak or below the lowest value of that branch is an
error.

From the command line, ``alymixsizer gmid`` prints the figures of one
lookup, as in the example below.

.. code-block:: sh

   alymixsizer gmid --device sg13_lv_nmos --l 0.3u --gmid 15 --vds 0.6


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

The table lookups were compared with an operating point and with two AC
runs at 1 MHz of the reference device (W = 10 um, two fingers), one with
the AC source on the gate and one with it on the drain. The bias lies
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

The tests allow 2% on gm, gds and ID and 5% on the capacitances. The NMOS
cdg of the table lies 2.7% below the AC figure, and as much at the grid
point, so the difference comes from the sum of operating-point values
(cdg + cgdol) and not from the interpolation. Its cause was not found. It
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
