===========================
Run time of the benches
===========================

The transient cost of the transconductor mixer_gm sets the bench counts of
the full mixer (architecture section 4.5, design review R5). It was measured
on the schematic and on the extracted netlist with the same deck, and the
wall time of the whole sign-off run was taken on the same machine.


1 Transient cost per simulated nanosecond
=========================================

The deck benches/tran_gm.sp runs a 150 ns transient at a 10 ps step
(``tran 10p 150n 0 10p``) at tt, 1.2 V and 27 C. It drives rf_p and rf_n
with a -40 dBm differential sine at f_rf from 50 ohm per pin through 1 nF,
and loads each output with the stand-in of the noise bench (2 pF, 500 ohm,
100 fF and 100 ohm). Each run has its own folder under build/runtime/ with
the kit's .spiceinit beside the deck. The figure is the median wall time of
three runs divided by 150 ns.

Each run uses one thread. ngspice sets two OpenMP threads of its own and
ignores OMP_NUM_THREADS, so every deck of the project opens its .control
block with ``set num_threads=1``, and the runner refuses a deck without it.
Before that line was added, the extracted deck run directly in its run
folder (``/usr/bin/time ngspice -b run.sp``) took 40.9 s at 198% CPU.

The figures were made on this machine (8 cores, ngspice 45) by the
following commands, from the project's root:

.. code-block:: sh

   make netlist
   signoff extract signoff/mixer.toml mixer_gm
   .venv/bin/python -m alymixsizer runtime cells/mixer_gm.spice build/extracted/mixer_gm.spice

The extraction follows signoff/mixer.toml, which sets
``parasitics = "rc"``. The capacitance-only line of the table below came
from ``signoff extract`` on a copy of signoff/mixer.toml without that key,
with its output moved to build/extracted_c/mixer_gm.spice, and
``.venv/bin/python -m alymixsizer runtime --repeat 1
build/extracted_c/mixer_gm.spice``. It is a single run, not a median.

The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 30 14 14

   * - Netlist
     - Contents
     - Wall time (s)
     - Cost (ms/ns)
   * - Schematic, cells/mixer_gm.spice
     - 4 MOS instances with ng, 3 rppd, 1 cap_cmim
     - 0.93
     - 6.2
   * - Extracted, RC
     - 240 MOS of one finger each, 1168 wire resistors, 101 capacitors
     - 54.4
     - 363
   * - Extracted, capacitance only
     - 240 MOS of one finger each, 31 capacitors
     - 34.6
     - 230

Extraction makes the transient 58 times slower. Most of the cost comes from
the per-finger devices that Magic writes, because each of the 240 PSP
instances is evaluated on its own, where the schematic evaluates four
multi-finger instances. The wire resistors add a further 58% on top of
that, since they add nodes to the matrix.


2 Consequence for the bench counts
==================================

The plan expected a cost of 45 ms/ns to 75 ms/ns after extraction, from a
rough mixer schematic at 15 ms/ns slowed three to five times. The extracted
transconductor alone costs 363 ms/ns, five to eight times the expected
figure, before the switch quad, loads and bias are added. At the cost in
the table above, a 150 ns transient of mixer_gm takes 54 s on one core.

Architecture section 4.5 counts the budget in core-seconds, because
signoff starts every corner point of a bench at once and a 2-core machine
runs two simulations at a time. The extracted transients of a whole
sign-off run may take 3000 core-s, which is 25 min of wall time on 2 cores.
An earlier text of this section set the P1dB grid of seven drive levels, 57
min of one core, beside the 35 min of wall time that the whole sign-off run
may take on 2 cores. Those two figures are in different units. Restated in
core-seconds, at the 363 ms/ns of section 1 and on the transconductor alone:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Transients
     - Simulated (ns)
     - Core-s
     - Wall time on 2 cores (min)
   * - P1dB grid of seven levels at nine points (9 x 7 x 150 ns)
     - 9450
     - 3430
     - 28.6
   * - P1dB grid of section 4.5, reference and four levels (9 x 5 x 150 ns)
     - 6750
     - 2450
     - 20.4
   * - All extracted transients of the section 4.5 table
     - 30210
     - 10970
     - 91
   * - Budget of section 4.5 for extracted transients
     - 30210 at 99 ms/ns
     - 3000
     - 25

The seven-level grid alone is 114% of the budget, and the four-level grid
of section 4.5 still 82% of it. The whole table at this cost is 3.7 times
the budget. The wall times are the core-seconds divided by 2; they hold
while both cores are kept busy, as they are when signoff starts all corner
points of a bench at once (architecture section 4.5).

The bench counts of the full mixer must therefore be set from this figure
and not from the plan's. The levers of architecture section 4.5 are open to
the full-mixer and layout work: the time step, wider fingers (which trade
device count against gate resistance), the KLU solver, windows set by the
settling check, a stepped P1dB transient, and an own finger-merged
extracted netlist through the ``extracted`` key of signoff, which must
match the schematic and hold at least half of Magic's capacitance. None of
these is chosen yet.


3 Sign-off run
==============

The whole ``signoff run signoff/mixer.toml`` of the present configuration
(mixer_gm with DRC, LVS and RC extraction, the noise bench at nine corner
points, the gain, P1dB, isolation and Monte Carlo benches of the full mixer
on its schematic, and the quarter-width fault) took 2 min 37 s of wall time
and 14 min 31 s of user time on this machine with 8 cores, measured with
``time signoff run signoff/mixer.toml`` while nothing else ran. The spec
check alone took 141 s of it. The same run of the transconductor alone took
6.3 s. CI prints the wall time of its own sign-off run with the core count
of the machine that ran it.


4 Device tables
===============

``make bench-tables`` (tests/bench_tables.py) builds all 18 tables of
section 1 of "Device tables and mixer equations" three times, with as many
workers as the process may use (nproc), with two and with one, each into its own
folder under build/bench/. It then times ``Table.at`` at 2000 points drawn
uniformly over the grid of sg13_lv_nmos at tt and 27 C, and
``Table.at_gmid`` at 200 targets of gm/ID from 6 to 18 S/A at lengths from
0.2 um to 1 um and VDS = 0.6 V, both with seed 1 on one thread. It is a
benchmark and not a test: it checks no time.

The figures of two runs, one after the other, on this machine (8 cores,
ngspice 45, load average below 1.3) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - First run
     - Second run
   * - Build, 8 workers (s)
     - 4.06
     - 2.90
   * - Build, 2 workers (s)
     - 8.64
     - 8.91
   * - Build, 1 worker (s)
     - 15.08
     - 14.34
   * - ``Table.at`` lookups per second
     - 1485
     - 1809
   * - ``Table.at_gmid`` lookups per second
     - 194
     - 202

One sweep takes about 0.8 s on one core, so the build costs about 15
core-seconds and ``make tables`` adds under 10 s to CI on 2 cores. A sizing
pass that looks up a few hundred points spends about a second in
``Table.at``; ``Table.at_gmid`` is ten times slower because it evaluates
gm/ID along the whole VGS axis before it solves.


5 Whole CI on 2 cores
=====================

Architecture section 4.5 asks every issue that adds a bench or a cell to
measure the whole CI on 2 cores. The latest measurement was made on a fresh
clone of project commit 781ecbb (the full mixer on its schematic with the
gain, P1dB, isolation and Monte Carlo benches, mixer_gm with DRC, LVS, RC
extraction and its noise bench, the quarter-width and doubled-gm faults,
``make check-prediction``, the device tables, 374 tests), cloned beside
../shared, with an empty HOME, on this machine restricted to cores 0 and 1,
by the following command from the clone's root:

.. code-block:: sh

   HOME=$(mktemp -d) CI=true /usr/bin/time -f "wall %e s" taskset -c 0,1 bash .ci/run

It ended green, with SIGNOFF OPEN as its verdict because the spec rows of
the full mixer stay pending for their extracted items. Its figures are
listed in the following table, beside those of the earlier fresh clones of
commits e909e75 and 31f2ee4 (the same command) and commit 1a7e9ad, which ran
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on the same
machine. How the total wall time of the 1a7e9ad run was taken is not
recorded, and the time of ``make tables`` was not taken apart in the run of
e909e75. The RF study of commit 781ecbb is not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Step
     - 781ecbb (s)
     - e909e75 (s)
     - 31f2ee4 (s)
     - 1a7e9ad (s)
   * - Whole .ci/run, wall time
     - 611.3
     - 563.6
     - 96.3
     - 84.5
   * - ``make tables``, 18 tables with 2 workers
     - 9.4
     - not taken
     - 8.4
     - 7.3
   * - ``make test`` in all (venv, tables, netlists, layouts, tests)
     - 128
     - 102
     - 81
     - 69
   * - The tests alone (pytest)
     - 76.2
     - 62.9
     - 39.8
     - 32.6
   * - ``signoff run signoff/mixer.toml``, wall time
     - 471
     - 458
     - 12
     - 14
   * - The spec check inside it
     - 447
     - 444
     -
     -
   * - The faults check inside it
     - 24
     - not taken
     -
     -

The whole CI of 781ecbb uses 17% of its 60 min, and the run of e909e75 used 16%. The sign-off run now holds the
schematic transients of section 6, about 630 core-s, which on 2 cores take
most of the 444 s of the spec check. It still holds no extracted transient:
the noise bench, the only one run on an extracted netlist, is a ``.noise``
analysis. The 3000 core-s of extracted transients of architecture section
4.5 are therefore still unspent, and section 6 shows that the windows of
the present benches would take 2.6 times that at the transconductor's
extracted cost.


6 Full mixer on the schematic
=============================

The cost of a transient of the full mixer with the LO on was measured on
the top-cell schematic, as architecture section 4.5 asks. The deck is the
gain bench at tt and 1.2 V as signoff wrote it (the LO at lo_vpk, the RF at
prf_ss_dbm, ``tran 10p 125n 0 10p`` with 25 ns of settling at the time,
the waveforms written with wrdata). It was copied with its cells.spice and
the kit's .spiceinit into build/runtime/lo_on/ and run three times by
``/usr/bin/time -f "%e s %P" env PDK=ihp-sg13g2 ngspice -b run.sp``, with
3.68 s, 3.57 s and 3.77 s of wall time at 99% of one core. The median,
3.68 s over 125 ns, is 29.4 ms per simulated ns, 4.7 times the 6.2 ms/ns
of the transconductor schematic without LO in section 1. The first
extracted quad, the second measurement that section 4.5 asks for, is not
drawn yet.

The schematic transients of one whole sign-off run are listed in the
following table, each bench with its settling time and window.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Bench
     - Runs
     - Settling (ns)
     - Window (ns)
     - Simulated (ns)
   * - gain
     - 9 corner points
     - 20
     - 100
     - 1080
   * - p1db
     - 9 points, reference and six levels
     - 25
     - 100
     - 7875
   * - isolation
     - 9 points and 40 samples at 3 supplies
     - 20
     - 39.92
     - 7730
   * - mc
     - 40 samples at 1.0 V
     - 20
     - 100
     - 4800
   * - Total
     -
     -
     -
     - 21485

At 29.4 ms/ns the table costs about 630 core-s on the schematic. The same
windows on extracted netlists at the 363 ms/ns of the transconductor alone
would cost about 7800 core-s, 2.6 times the 3000 core-s of architecture
section 4.5, before the quad and the top cell add their own devices. The
levers of section 4.5 (time step, finger width, KLU, a reference and four
P1dB levels, an own merged netlist) are therefore needed when the layouts
exist.

The settling times were set by the study mode of the post script, which
reads every waveform that a run folder holds and gives, for settling
times of 10 ns to 25 ns in steps of 5 ns, the worst drift over all node
voltages, records and samples. It was run on the folders of a whole
sign-off run in which every bench settled for 25 ns, with
``python3 -m alymixsizer.measure settle if build/signoff/mixer/spec/BENCH``
for gain, p1db and mc, and ``python3 -m alymixsizer.measure settle isolation
build/signoff/mixer/spec/isolation``. The worst drifts are listed in the
following table against the 1 mV of the check.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench (records)
     - 10 ns (mV)
     - 15 ns (mV)
     - 20 ns (mV)
     - 25 ns (mV)
   * - gain (9)
     - 3.71
     - 1.06
     - 0.26
     - 0.12
   * - mc (40)
     - 2.52
     - 0.68
     - 0.17
     - 0.07
   * - p1db (63)
     - 21.5
     - 5.88
     - 1.46
     - 0.36
   * - isolation (129)
     - 3.61
     - 1.04
     - 0.26
     - 0.12

The gain deck serves both the gain and the Monte Carlo bench, so its
settling time is the shortest that passes both, 20 ns. The P1dB levels
need 25 ns, because the largest level, -10.75 dBm at ss and 1.08 V, moves
the self-bias of the inverter outputs most. The isolation bench passes at
20 ns. Every drift of the table was seen on the output nodes of mixer_gm or
on the switch gates. Each bench checks its own settling in every run, so a
design that settles more slowly voids its runs rather than passing them.
