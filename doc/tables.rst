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
through a pool of at most as many workers as the machine has cores. A run
is bounded by its point count, and a run whose output lacks a point, a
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
     - cgd + cgdol, the gate-drain capacitance including overlap
   * - cdb
     - F/m
     - cjd + cbd, the drain junction and the intrinsic drain-bulk term

PSP reports its intrinsic cgd without the overlap. In saturation the
intrinsic value is about 4% of the overlap, so the overlap terms must be
added for the Miller capacitance of architecture section 4.3. The lookups
derive gm/ID, gm/gds and fT = gm / (2 pi cgg) from the stored values.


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
drain-bulk capacitance Cdb, and the bridge to the input formed by Cgd and
RF, and it drives the switch branch, Cc in series with RB, Cp and the
switch input conductance gsw in parallel. The current that enters the
switch branch is

   i_sw = Ysw (gm - Ybr) vin / (gds + j w Cdb + Ybr + Ysw),

with Ybr = j w Cgd + 1/RF and Ysw the switch-branch admittance. The
division factor is i_sw / (gm vin). Cgd appears twice, once as the Miller
load at the output and once as a current fed forward against gm. gm, gds,
Cgd and Cdb are the NMOS plus PMOS values taken from the tables at the
operating point, and the divided gain is CG with gm replaced by
\|i_sw / vin\|.
