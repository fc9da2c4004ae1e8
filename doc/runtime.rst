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
and loads each output with the stand-in that the noise bench used then (2 pF, 500 ohm,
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

The figures above were taken before the tables gained the finger-width
axis. One sweep takes about 0.8 s on one core, and the build now sweeps
three finger widths, 54 runs of about 50 core-seconds in all. The 2-core
CI of project commit 0561e1d printed "18 tables in 22.6 s with 2 workers
on 2 cores" (section 5), against 9.4 s before the axis. A sizing
pass that looks up a few hundred points spends about a second in
``Table.at``; ``Table.at_gmid`` is ten times slower because it evaluates
gm/ID along the whole VGS axis before it solves.


5 Whole CI on 2 cores
=====================

Architecture section 4.5 asks every issue that adds a bench or a cell to
measure the whole CI on 2 cores. The latest measurement was made on a fresh
clone of project commit 819ae3a (the own layout checks of ``make
check-layout`` with the faults guard_ring_removed and centroid_broken, and
776 tests), cloned beside ../shared with an empty HOME, by the command
below on cores 0 and 1 of an AMD EPYC machine with 8 cores. A second fresh clone of the
same commit ran the same CI on cores 2 to 7, started 90 s later. The 2-core
run ended green in 2008.1 s, 56% of the 60 min, with SIGNOFF PASS and all
five faults caught, and the 6-core run ended green in 17 min 23 s, with the
sign-off run at 515 s, its spec check at 484 s and its faults check at
30 s. The own layout checks add two faults, whose check took 75 s on 2
cores against 47 s for the three faults of 6780cf3.

The measurement before it was made on a fresh clone of project commit
6780cf3 (the top cell laid out, every bench on the
extracted top cell at 20 ps with KLU, and 694 tests), cloned beside
../shared with an empty HOME, by the same command on cores 0 and 1 of the
same machine. A second fresh clone of the same commit ran
the same CI on cores 2 to 7 during the first 16 min of it. The 2-core run
ended green in 1961.8 s, 55% of the 60 min, with SIGNOFF PASS, and the
6-core run ended green in 16 min 24 s, with the sign-off run at 483 s and
its spec check at 456 s. The extracted transients make up most of the
2-core time: the spec check took 1386 s, about the 2886 core-s of the whole
sign-off run of section 11 shared by two cores.

The measurement before that was made on a fresh clone of project commit
bb2689b (the replay of the search record in ``make check-size``, the
re-sized trial 546 and 685 tests), on cores 0 and 1, while a 2-core
``make`` of the same commit ran on cores 2 and 3. It ended green in
818.5 s, 23% of the 60 min, with SIGNOFF OPEN. The one before that
was made on a fresh clone of project commit c57531d (mixer_switch and mixer_load laid out and
in the sign-off, the placement and the router, with 619 tests, and
otherwise the content of commit 0561e1d below), cloned beside ../shared,
with an empty HOME, on this machine restricted to cores 0 and 1, by the
following command from the clone's root, as was the run of 0561e1d:

.. code-block:: sh

   HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c "time bash .ci/run"

The runs of bb2689b and c57531d ended green, with SIGNOFF OPEN as their
verdict because the spec rows of the full mixer stayed pending for their
extracted items. The figures of these runs are listed in the following
table, beside those of the earlier fresh clones of
commits 781ecbb, e909e75 and 31f2ee4, which ran
``HOME=$(mktemp -d) CI=true /usr/bin/time -f "wall %e s" taskset -c 0,1 bash .ci/run``,
and commit 1a7e9ad, which ran ``HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run`` on the same machine. How the total wall time of the 1a7e9ad
run was taken is not recorded, and the time of ``make tables`` was not
taken apart in the run of e909e75. The RF study of commit 781ecbb is not
part of CI. Cores 5 to 7 of the machine ran other work during the run of
0561e1d, and cores 4 to 7 during part of the run of c57531d.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8 8

   * - Step
     - 819ae3a (s)
     - 6780cf3 (s)
     - bb2689b (s)
     - c57531d (s)
     - 0561e1d (s)
     - 781ecbb (s)
     - e909e75 (s)
     - 31f2ee4 (s)
     - 1a7e9ad (s)
   * - Whole .ci/run, wall time
     - 2008.1
     - 1961.8
     - 818.5
     - 762.3
     - 712.6
     - 611.3
     - 563.6
     - 96.3
     - 84.5
   * - ``make tables``, 18 tables with 2 workers
     - not taken
     - 25.9
     - 20.0
     - 20.6
     - 22.6
     - 9.4
     - not taken
     - 8.4
     - 7.3
   * - ``make test`` in all (venv, tables, netlists, layouts, tests)
     - 405
     - 376
     - 297
     - 191
     - 167
     - 128
     - 102
     - 81
     - 69
   * - The tests alone (pytest)
     - 321.2
     - 294.6
     - 241.1
     - 135.8
     - 113.9
     - 76.2
     - 62.9
     - 39.8
     - 32.6
   * - ``make check-size``, the sizing again, from bb2689b the replay of its record
     - 152
     - 140
     - 132
     - 142
     - 143
     -
     -
     -
     -
   * - ``signoff run signoff/mixer.toml``, wall time
     - 1433
     - 1433
     - 380
     - 416
     - 393
     - 471
     - 458
     - 12
     - 14
   * - The spec check inside it
     - 1356
     - 1386
     - 354
     - 392
     - 370
     - 447
     - 444
     -
     -
   * - The faults check inside it
     - 75
     - 47
     - 25
     - 24
     - 22
     - 24
     - not taken
     -
     -

The run of 819ae3a took 46 s more than that of 6780cf3. Its tests took
29 s more, with the 82 tests of the own checks, and its faults check 28 s
more. Its spec check took 30 s less and its sign-off run the same 1433 s.
The run of 6780cf3 took 1143 s more than that of bb2689b, of which 1053 s
in the sign-off run, whose benches now simulate the extracted top cell at
117 ms/ns to 131 ms/ns (section 11) where they simulated the schematic
before. Its tests took 54 s more, with the build and the tests of the top
cell. The run of bb2689b took 56 s more than that of c57531d. Its tests took
105 s more, with the new tests of the search record, which size and replay
the short spec several times, and of the layouts, which were not timed
apart. The replay of ``make check-size`` took 132 s against 142 s for the
search that it replaces. The whole CI of
c57531d used 21% of its 60 min, that of 0561e1d used 20%
and that of 781ecbb 17%. The run of c57531d took 50 s more than that of
0561e1d, of which 22 s in the tests and 23 s in the sign-off run, and
those parts were not timed step by step. The sizing adds 143 s. The spec
check of 0561e1d took 370 s against 447 s for 781ecbb, a difference whose
cause was not taken apart. Up to bb2689b the sign-off run held the
schematic transients of section 6, about 630 core-s, which on 2 cores took
most of the spec check, and no extracted transient. From 6780cf3 it holds
the same windows on the extracted top cell, about 2800 core-s at the cost
of section 11.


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


7 Transconductor at the sized finger width
==========================================

mixer_gm is now sized with 20 um fingers, lever 2 of architecture section
4.5. Each inverter has an NMOS of 440 um in 22 fingers at L 0.265 um and a
PMOS of 140 um in 7 fingers at L 0.34 um (design/mixer.json and
design/sizing.md). The figures of this section were measured on that sizing
in a scratch copy of the working tree that holds the sizing, the netlists
and the layout generator of project commit 0561e1d, with its
cells/mixer_gm.spice and build/gds/mixer_gm.gds. The LVS check of a
whole sign-off run of the same sizing matches that layout to the schematic
with 8 devices and 6 ports. The figures were made on this machine (8 cores,
ngspice 45), with every run pinned to core 6 or core 7 and one ngspice run
per core, while other work ran on the remaining cores. The load average
stayed between 1.8 and 3.4 during the runs whose wall times are given
below. Two runs were first started on core 5, which other work turned out
to share. One of them ran at 39% of the core and the other was stopped.
Both were run again on core 6 and core 7, and only those runs are given.

The extracted netlist was written to build/extracted/mixer_gm.spice by
``signoff extract signoff/mixer.toml mixer_gm`` in 3.2 s, with the
``parasitics = "rc"`` of signoff/mixer.toml. Its subcircuit is named
mixer_gm and has the ports of the schematic in the same order. It holds the
same elements with the same values, and so the same 298.5 fF of wiring, as
the netlist of the pex check of a whole sign-off run of the same sizing,
and differs from it only in the numbering of internal nodes. Its contents
are listed in the following table beside those of the earlier cell with
5 um fingers of section 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Extracted netlist
     - MOS instances
     - Wire resistors
     - Capacitors
   * - Earlier cell, 5 um fingers (section 1)
     - 240
     - 1168
     - 101
   * - This sizing, 20 um fingers
     - 58 (44 NMOS, 14 PMOS)
     - 340
     - 117

Each MOS instance is one finger of 20 um, so the count is 2 x (22 + 7),
24% of the earlier 240. The 117 capacitors hold 298.5 fF in all. The
netlist also holds the three rppd resistors and the cap_cmim of the
schematic, and it ties three floating nets to ground through 1e15 ohm each.

The gain deck benches/gain.sp was composed by the project's deck composer
with the extracted mixer_gm in place of its schematic and the rest of the
mixer at schematic level. The composer writes the corner's .lib lines,
.param vdd and the conditions of signoff/mixer.limits.toml, with the LO at
lo_vpk and the RF at prf_ss_dbm. Only the tran line of the deck was changed
for each variant, and the KLU variants have an ``option klu`` line before it
in the .control block. ngspice then reports "Using KLU as Direct Linear
Solver" in its log, and "Using SPARSE 1.3 as Direct Linear Solver" without
it. The deck of the schematic was composed in the same way with
cells/mixer_gm.spice. Each variant ran in its own folder with the kit's
.spiceinit beside the deck. The gain is the ``vcg_db`` of the
project's conversion function on the tran.txt that the deck writes, at f_rf
2.44 GHz and f_lo 2.43 GHz, and every run passed its settling check. The
run of the extracted netlist at ss, 1.08 V, 10 ps and the default solver was
made by the following commands, from the scratch copy's root. The other runs
differ only in the corner, the supply, the netlist of mixer_gm, the tran
line with its solver option, and the core.

.. code-block:: sh

   signoff extract signoff/mixer.toml mixer_gm
   run=build/runtime7/ss_1.08/ext_10p_default
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   .venv/bin/python -c 'from alymixsizer import ngspice; print(ngspice.compose("benches/gain.sp", ["build/extracted/mixer_gm.spice", "cells/mixer_switch.spice", "cells/mixer_load.spice", "cells/mixer.spice"], "ss", 1.08), end="")' > $run/run.sp
   (cd $run && taskset -c 6 /usr/bin/time -f "%e s %P" env PDK=ihp-sg13g2 ngspice -b run.sp > run.log)
   .venv/bin/python -c 'from alymixsizer import measure; print(measure.conversion(measure.read_waves("'$run'/tran.txt"), 2.44e9, 2.43e9, "'$run'/tran.txt")["vcg_db"])'

The wall time of a 120 ns transient, its cost per simulated ns and the gain
of each run are listed in the following table. Every run used 99% or 100%
of one core.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Point
     - Netlist, step, solver
     - Wall time (s)
     - Cost (ms/ns)
     - Gain (dB)
   * - tt, 1.2 V
     - Schematic, 10 ps, default
     - 4.14
     - 34.5
     - 14.838
   * - tt, 1.2 V
     - Extracted, 10 ps, default
     - 20.96
     - 174.7
     - 13.121
   * - tt, 1.2 V
     - Extracted, 20 ps, default
     - 10.44
     - 87.0
     - 13.156
   * - tt, 1.2 V
     - Extracted, 10 ps, KLU
     - 18.03
     - 150.2
     - 13.121
   * - tt, 1.2 V
     - Extracted, 20 ps, KLU
     - 8.81
     - 73.4
     - 13.156
   * - ss, 1.08 V
     - Schematic, 10 ps, default
     - 4.12
     - 34.3
     - 11.649
   * - ss, 1.08 V
     - Extracted, 10 ps, default
     - 21.58
     - 179.8
     - 10.047
   * - ss, 1.08 V
     - Extracted, 20 ps, default
     - 10.40
     - 86.7
     - 10.088
   * - ss, 1.08 V
     - Extracted, 10 ps, KLU
     - 16.86
     - 140.5
     - 10.047
   * - ss, 1.08 V
     - Extracted, 20 ps, KLU
     - 9.15
     - 76.2
     - 10.088

The schematic gain at ss and 1.08 V is the 11.649 dB that the spec check of
the sign-off run of the same sizing gives as the worst conversion gain on
the schematic. At 20 ps with KLU the extracted transconductor costs
73.4 ms/ns at tt and 1.2 V, 56% less than the 166 ms/ns of the earlier cell
in architecture section 4.5. At 10 ps with the default solver it costs
174.7 ms/ns, 58% less than the earlier 418 ms/ns and 5.1 times its own
schematic. Those earlier figures were made on the gain deck of project
commit 3302d8c, an older commit. KLU gives the same gain to four decimals at
both points and takes 14% to 22% off the cost at 10 ps and 12% to 16% at
20 ps. The 20 ps step brings the cost down to between 48% and 54% of that
at 10 ps, and raises the gain by 0.035 dB at tt and 0.041 dB at ss. At
73 ms/ns to 76 ms/ns the transconductor alone stays under the 122 ms/ns cap
that section 4.5 sets for the extracted top cell, which leaves about
46 ms/ns to 49 ms/ns for the switch quad, the loads, the bias and the
top-cell wiring.

The following table sets the gain lost to extraction on this sizing, all at
10 ps with the default solver, beside the figures of architecture section
4.3, which were made on project commit 3302d8c at 10 ps with the default
solver at tt and at 20 ps with KLU at ss.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point and cell
     - Schematic (dB)
     - Extracted (dB)
     - Loss (dB)
     - Extracted, wires at 1 mohm (dB)
   * - tt, 1.2 V, 20 um fingers
     - 14.838
     - 13.121
     - 1.717
     - 13.646
   * - tt, 1.2 V, 3302d8c
     - 15.35
     - 13.65
     - 1.70
     - not run
   * - ss, 1.08 V, 20 um fingers
     - 11.649
     - 10.047
     - 1.603
     - 10.429
   * - ss, 1.08 V, 3302d8c
     - 12.67
     - 10.92
     - 1.75
     - 11.15

The last column comes from a copy of the extracted netlist with the value
of each of its 340 wire resistors set to 1 mohm, run in the same way. The
wire resistance therefore costs 0.52 dB of the 1.72 dB at tt and 0.38 dB of
the 1.60 dB at ss, against 0.23 dB of 1.75 dB in the earlier cell. The other
1.19 dB at tt and 1.22 dB at ss stay when the resistors are shorted, so
they come with the wiring capacitance and the devices as extracted.

The wire resistors were also set to 1 mohm net by net, at both points with
20 ps and KLU, where all 340 together raise the gain by 0.527 dB at tt and
0.384 dB at ss. At tt and 1.2 V the 14 resistors of the two input nets
rf_p and rf_n, of 3.4 ohm to 85 ohm between each pin and the gates of its
fingers, raise the gain from 13.156 dB to 13.550 dB, by 0.394 dB. The 90
resistors of the outputs raise it by 0.075 dB, the 31 of vloc by 0.025 dB,
the 204 of vss by 0.017 dB and the one of vdd by 0.017 dB. At ss and 1.08 V
the input nets give 0.276 dB, the outputs 0.067 dB and each of the others
0.021 dB or less. About three quarters of the loss from wire resistance
thus sits in the input nets. A sizing with 10 um fingers, tried during the
same work, cost 101.9 ms/ns at 20 ps with KLU and lost 2.95 dB to
extraction at tt and 1.2 V in earlier runs of the same deck.

At ss and 1.08 V the extracted gain of 10.047 dB clears the 8 dB of the
conversion gain row by 2.05 dB. The loss of 1.72 dB at tt and 1.2 V stays
1.28 dB inside the 3 dB extraction allowance of architecture section 4.3,
and the loss of 1.60 dB at ss and 1.08 V stays 1.40 dB inside it. These
losses are those of the transconductor alone. The loss of the extracted top
cell will add that of the switch quad, the loads and the top-cell wiring.

The kit's PSP instances carry no gate resistance, so none of these runs
holds the resistance of the 20 um poly fingers. It is treated in
design/sizing.md section 6. Each figure is a single run and not a median.
Repeats of the extracted runs at 20 ps with KLU and at 10 ps with the
default solver, by the same decks on core 6 or core 7, took 8.41 s and
19.19 s at tt and 9.35 s and 21.79 s at ss. They differ from the first runs
by 1% to 8% and gave the same gains. The step test of lever 1 on the
schematic, the KLU test on the isolation bench, the transient of section 1
(benches/tran_gm.sp) and the whole CI on 2 cores were not run for this
sizing.


8 Sizing
========

``make size`` runs ``alymixsizer size spec/mixer.toml`` (note Sizer of the
mixer). On this machine restricted to cores 0 and 1 by
``taskset -c 0,1 bash -c "time make size"``, with the tables already
built, it took 2 min 49 s of wall time and 3 min 31 s of user time, inside
the 5 min of architecture section 4.5. Its 600 trials (300 in each of the
two searches) run on one core at about 0.17 s each, and the replica runs
and the verification of two candidates at ten corner points use both.

From project commit a39dbbe CI runs ``make check-size`` as the replay of
the committed search record (note Sizer of the mixer, section 4) instead
of a second search. The replay runs the replica bias, the 600 trials and
the verification of the recorded candidates again, and the sampler's own
work is the same as in a search, so it costs as much as a sizing. For the
present design, which verifies two candidates, CI printed 99 s for it in
the fresh-clone run of commit a976244 on 8 cores and 132 s in the 2-core
run of section 5.

The search is the only part whose time grows with the trial count. The
sampler benchmark ``alymixsizer samplers spec/mixer.toml`` (``make
samplers``) runs both searches of a sizing with optuna's TPE sampler and
with its random sampler, at the same seed and trial count, side by side in
one run, and prints the trials up to the first design that meets every
judgement on the tables and up to the first that holds the fallback margin
of the spec. It is a benchmark, and no test checks its figures. Run once
by ``taskset -c 5 .venv/bin/python -m alymixsizer samplers spec/mixer.toml``
on the spec of this landing (3 min 29 s on one core, which another run
shared for part of that time), it printed the figures of the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24 24 16

   * - Sampler
     - Trials
     - First that meets every judgement
     - First that holds the fallback margin
     - Trials that hold it
   * - TPE, seed 1
     - 600
     - none
     - 422
     - 64
   * - Random, seed 1
     - 600
     - none
     - none
     - 0

Neither sampler found a design that meets every judgement, which is the
result of design/sizing.md section 1. TPE found the first design that
holds the fallback margin after 122 trials of the second search, and the
random sampler found none in 600, so a sizing with random sampling at this
trial count would write no design. The best fT margin of the held designs
was -59.2% with TPE, that of trial 421, which the sizing verified first
and which missed the gain on the schematic. These figures came from the
host of the earlier sizing, trial 573. On the host of the present sizing
the second search held the margin in 80 trials (design/sizing.md section
7), and the benchmark was not run there.


9 Switch quad and load pair
===========================

mixer_switch and mixer_load are laid out (note Layout of the mixer cells).
The figures of this section were made on this machine in a scratch copy of
the working tree that was then committed as project commit c57531d, with
the sizing of section 7. Its GDS of both cells equal those of that commit
byte for byte. Each extraction and each ngspice run was pinned to core 6
or core 7, one run per core, while other work ran on cores 0 to 5.

Each cell was extracted by ``signoff extract signoff/mixer.toml CELL``
with the ``parasitics = "rc"`` of signoff/mixer.toml, in 1.56 s for
mixer_switch and 1.38 s for mixer_load. Both netlists carry the name and
the port order of their schematic, and a second extraction gave the same
files byte for byte. Their contents are listed in the following table, in
which the wiring capacitance is the sum of the values of all capacitors of
the netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 16 14 16

   * - Extracted netlist
     - Devices
     - Wire resistors
     - Capacitors
     - Wiring (fF)
     - Floating nets
   * - mixer_switch
     - 28 NMOS fingers
     - 266
     - 83
     - 108.5
     - none
   * - mixer_load
     - 6 rppd
     - 76
     - 66
     - 17.2
     - 6

Each of the 28 MOS instances is one finger of 10 um, 24 for the eight
switches and 4 for the dummies, whose terminals are all on vss. The six
floating nets of mixer_load are named at one y coordinate and 2.48 um apart
in x, one at each segment, as are the rppd bodies of mixer_gm (design note
Sizing of the mixer, section 5). They hold 8.1 fF of the 17.2 fF and are
tied to ground through 1e15 ohm each, so that capacitance loads none of
the ports. In mixer_switch each source net carries 37.1 fF
to 37.8 fF, each IF net 39.0 fF to 39.4 fF and each gate net 20.9 fF to
21.1 fF, each the sum of all capacitors with one end on that net. The
largest couplings lie between the sources and the drains of the switches,
12.7 fF to 15.3 fF for each pair of a source net and an IF net, mostly in
the interleaved strips of the fingers. gate_p and gate_n couple by
11.3 fF, the gate nets to the IF nets by 1.1 fF to 2.0 fF each, and the
gate nets to the source nets by 0.67 fF to 0.68 fF each. In mixer_load,
if_p carries 5.3 fF and if_n 3.3 fF, because its trunk is longer.

The gain deck was composed and run as in section 7 at tt and 1.2 V, with
the LO at lo_vpk and the RF at prf_ss_dbm, once with the extracted mixer_gm
and the extracted mixer_switch in place of their schematics and the rest
of the mixer at schematic level, and for comparison on the same machine
with the extracted mixer_gm alone and with the schematic. The run of both
extracted cells at 10 ps with the default solver was made by the following
commands from the scratch copy's root. The 20 ps runs replace the tran
line ``tran 10p 120n 0 10p`` by ``tran 20p 120n 0 20p`` with an
``option klu`` line before it, and the other runs differ in the netlist
list and the core.

.. code-block:: sh

   signoff extract signoff/mixer.toml mixer_gm
   signoff extract signoff/mixer.toml mixer_switch
   run=build/runtime16/tt_1.2/gmsw_10p_default
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   .venv/bin/python -c 'from alymixsizer import ngspice; print(ngspice.compose("benches/gain.sp", ["build/extracted/mixer_gm.spice", "build/extracted/mixer_switch.spice", "cells/mixer_load.spice", "cells/mixer.spice"], "tt", 1.2), end="")' > $run/run.sp
   (cd $run && taskset -c 6 /usr/bin/time -o time.txt -f "%e s %P" env PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2> run.err)
   .venv/bin/python -c 'from alymixsizer import measure; print(measure.conversion(measure.read_waves("'$run'/tran.txt"), 2.44e9, 2.43e9, "'$run'/tran.txt")["vcg_db"])'

The wall time of the 120 ns transient, its cost per simulated ns and the
gain of each run are listed in the following table. Every run used 99% of
one core, passed its settling check with a worst drift of 0.40 mV, and
its log names the solver that the deck asked for.

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Netlists at tt, 1.2 V
     - Step, solver
     - Wall time (s)
     - Cost (ms/ns)
     - Gain (dB)
   * - Schematic
     - 10 ps, default
     - 3.83
     - 31.9
     - 14.838
   * - Extracted mixer_gm
     - 10 ps, default
     - 17.85
     - 148.8
     - 13.121
   * - Extracted mixer_gm
     - 20 ps, KLU
     - 8.86
     - 73.8
     - 13.156
   * - Extracted mixer_gm and mixer_switch
     - 10 ps, default
     - 23.21
     - 193.4
     - 12.531
   * - Extracted mixer_gm and mixer_switch
     - 20 ps, KLU
     - 10.65
     - 88.8
     - 12.563

The extracted switch quad costs a further 0.591 dB at 10 ps and 0.593 dB
at 20 ps, so both cells extracted lose 2.308 dB against the schematic at
tt and 1.2 V, 0.69 dB inside the 3 dB allowance of architecture section
4.3. It raises the cost by a factor of 1.30 at 10 ps with the default
solver and 1.20 at 20 ps with KLU. The gains equal those of section 7 to
three decimals. The same decks run a second time with the cores swapped,
while the load average rose from 5.4 to 6.5 against 2.1 to 4.4 in the
first round, took 4% to 25% longer with the same gains, and the extracted
pair then cost 102.4 ms/ns at 20 ps with KLU. Each figure of the table is
therefore one run, good to about that spread. At 89 ms/ns to 102 ms/ns
the two extracted cells with the rest at schematic level use 73% to 84% of
the 122 ms/ns that architecture section 4.5 sets for the extracted top cell
over the 24635 ns of the present benches, and reach the 99 ms/ns of its
full bench table, with the loads, the coupling and the top-cell wiring
still to come. Lever 6 of section 4.5 is therefore to be prepared with the
top cell.

The whole CI on 2 cores with both cells laid out is given in section 5.


10 Time step and solver
=======================

Levers 1 and 3 of architecture section 4.5, the time step and the KLU
solver, were measured on the schematic of the mixer (cells/mixer_gm.spice,
cells/mixer_switch.spice, cells/mixer_load.spice and cells/mixer.spice of
the present sizing). The gain bench with the supply current, the P1dB bench
and the isolation bench were run at tt and 1.2 V and at ss and 1.08 V, each
in four variants: 10 ps with the default solver, which is the reference and
the decks as they stood, 20 ps with the default solver, 10 ps with KLU and
20 ps with KLU. A variant changes only the tran line, from
``tran 10p T 0 10p`` to ``tran 20p T 0 20p``, and the KLU variants add an
``option klu`` line before it in the .control block. The log of every run
names the solver that its deck asked for, "Using KLU as Direct Linear
Solver" or "Using SPARSE 1.3 as Direct Linear Solver", and the P1dB bench
names it in each of its seven transients.

Note that ``reset``, which the P1dB bench runs before each level, returns
ngspice to the default solver. A single ``option klu`` line before the loop
gave KLU in the reference run and SPARSE 1.3 in the six levels, so the bench
sets the option again before every tran.

The figures were made on this machine (8 cores, AMD EPYC, ngspice 45), with
every run pinned to core 6 or core 7 and one ngspice run per core, while
other work ran on cores 0 to 5. The load average stayed between 0.3 and 1.3.
Each run has its own folder under build/levers/ with the kit's .spiceinit
beside the deck. The run of the gain bench at ss and 1.08 V at 20 ps with
KLU was made by the following commands from the project's root. The other
runs differ in the bench, the corner, the supply, the core and the variant,
whose reference leaves out both sed lines and whose 20 ps run with the
default solver leaves out the second. The decks were composed from the
benches as they stood before this change, with ``tran 10p T 0 10p`` and
without ``option klu``.

.. code-block:: sh

   run=build/levers/ss_1.08/gain_20p_klu
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   .venv/bin/python -c 'from alymixsizer import ngspice; print(ngspice.compose("benches/gain.sp", ["cells/mixer_gm.spice", "cells/mixer_switch.spice", "cells/mixer_load.spice", "cells/mixer.spice"], "ss", 1.08), end="")' > $run/reference.sp
   sed -e "s/^\( *\)tran 10p \(.*\) 0 10p$/\1tran 20p \2 0 20p/" $run/reference.sp > $run/run.sp
   sed -i -e 's/^\( *\)\(tran .*\)$/\1option klu\n\1\2/' $run/run.sp
   (cd $run && taskset -c 7 /usr/bin/time -o time.txt -f "%e s %P" env PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b run.sp > run.log 2> run.err)
   SIGNOFF_DIR=$run SIGNOFF_F_RF=2.44e9 SIGNOFF_F_LO=2.43e9 .venv/bin/python -m alymixsizer.measure gain

The figures were read by post_gain, post_p1db and post_isolation of
alymixsizer/measure.py, with the run folder and the conditions of
signoff/mixer.limits.toml in the environment, as signoff runs them. The
last command above is the post script as signoff calls it, which prints
each figure to six digits. The P1dB and isolation scripts also need
``SIGNOFF_RS_HALF=50`` and ``SIGNOFF_LO_VPK=0.3``. The gain of each P1dB
level is the ``source_db`` of ``measure.conversion`` on its levelN.txt, the
gain from the source EMF that the P1dB is found from.


10.1 Fourier sum at a 20 ps step
--------------------------------

ngspice writes each record at the step itself. A 120 ns record at 20 ps
holds 6008 points, 20 ps apart after the few short steps of the start, and
the same record at 10 ps holds 12008. The post scripts find each tone by a
single-frequency Fourier sum over the window. The window boundaries are
interpolated between samples, and nothing in the sums assumes a spacing.
The sum as it stood integrated the straight lines between samples exactly,
which reads a tone at frequency f low by sinc^2(f h) at a step h. At
2.44 GHz that is 0.017 dB at 10 ps and 0.068 dB at 20 ps. At 20 ps the RF
at the pins, the source EMF and the LO leak were therefore read about
0.05 dB lower than at 10 ps, while the IF output at 10 MHz was read without
loss. The two tone tests of tests/test_mixer_benches.py, which run their
records through the .control block of the benches, then read the 0.2 V LO
tone as 0.198451 V and 0.198248 V, outside their tolerance of 0.5%.

The sum in alymixsizer/measure.py was therefore changed to the trapezoid
rule on the product of the samples and exp(-j 2 pi f t). It reads a tone at
its own frequency without loss on any grid, 0.199999 V on the same record,
and gives the available power of each P1dB level as set in the deck
(-18.250 dBm, where the earlier sum read -18.267 dBm at 10 ps and
-18.318 dBm at 20 ps). Both rules are the same at f = 0, and the means, the
supply current, the offset and the settling check are unchanged. The change
lowers every gain at 10 ps by 0.017 dB.

The settling check compares means over one LO period, which holds 41.2
samples at 10 ps and 20.6 at 20 ps. On the steady tones of the settling test
its floor rose from 4.3 uV at 10 ps to 34 uV at 20 ps, against the limit of
1 mV. Every run of the mixer passed, with a worst drift of 0.29 mV at tt and
0.47 mV at ss at either step, on the switch gates or the IF outputs.


10.2 Figures
------------

The figures of every run, read with the trapezoid sum, are listed in the
following table beside their shift against the reference. Each shift is
taken from the unrounded figures, and each figure is one run.

.. list-table::
   :header-rows: 1
   :widths: 9 27 9 9 8 9 8 9 8

   * - Point
     - Figure
     - 10 ps, default
     - 20 ps, default
     - Shift
     - 10 ps, KLU
     - Shift
     - 20 ps, KLU
     - Shift
   * - tt, 1.2 V
     - Gain vcg_db (dB)
     - 15.1202
     - 15.1082
     - -0.0120
     - 15.1202
     - 0.0000
     - 15.1082
     - -0.0120
   * - tt, 1.2 V
     - Supply current idd_ma (mA)
     - 2.2302
     - 2.2304
     - +0.0002
     - 2.2302
     - 0.0000
     - 2.2304
     - +0.0002
   * - tt, 1.2 V
     - Isolation lo_rf_db (dB)
     - 108.0719
     - 108.6439
     - +0.5720
     - 108.0719
     - 0.0000
     - 108.6439
     - +0.5720
   * - tt, 1.2 V
     - P1dB pin_1db_dbm (dBm)
     - -15.00
     - -15.00
     - 0.00
     - -15.00
     - 0.00
     - -15.00
     - 0.00
   * - tt, 1.2 V
     - P1dB bench, gain at -40 dBm (dB)
     - 10.4211
     - 10.3908
     - -0.0303
     - 10.4211
     - 0.0000
     - 10.3908
     - -0.0303
   * - tt, 1.2 V
     - P1dB bench, gain at -18.25 dBm (dB)
     - 9.9439
     - 9.9185
     - -0.0254
     - 9.9439
     - 0.0000
     - 9.9185
     - -0.0254
   * - tt, 1.2 V
     - P1dB bench, gain at -16.75 dBm (dB)
     - 9.7527
     - 9.7291
     - -0.0236
     - 9.7527
     - 0.0000
     - 9.7291
     - -0.0236
   * - tt, 1.2 V
     - P1dB bench, gain at -15.25 dBm (dB)
     - 9.4885
     - 9.4673
     - -0.0213
     - 9.4885
     - 0.0000
     - 9.4673
     - -0.0213
   * - tt, 1.2 V
     - P1dB bench, gain at -13.75 dBm (dB)
     - 9.1263
     - 9.1083
     - -0.0181
     - 9.1263
     - 0.0000
     - 9.1083
     - -0.0181
   * - tt, 1.2 V
     - P1dB bench, gain at -12.25 dBm (dB)
     - 8.6353
     - 8.6215
     - -0.0138
     - 8.6353
     - 0.0000
     - 8.6215
     - -0.0138
   * - tt, 1.2 V
     - P1dB bench, gain at -10.75 dBm (dB)
     - 7.9848
     - 7.9762
     - -0.0087
     - 7.9848
     - 0.0000
     - 7.9762
     - -0.0087
   * - ss, 1.08 V
     - Gain vcg_db (dB)
     - 11.8904
     - 11.8828
     - -0.0075
     - 11.8904
     - 0.0000
     - 11.8828
     - -0.0075
   * - ss, 1.08 V
     - Supply current idd_ma (mA)
     - 1.3819
     - 1.3821
     - +0.0002
     - 1.3819
     - 0.0000
     - 1.3821
     - +0.0002
   * - ss, 1.08 V
     - Isolation lo_rf_db (dB)
     - 103.2505
     - 103.6350
     - +0.3845
     - 103.2505
     - 0.0000
     - 103.6350
     - +0.3845
   * - ss, 1.08 V
     - P1dB pin_1db_dbm (dBm)
     - -15.00
     - -15.00
     - 0.00
     - -15.00
     - 0.00
     - -15.00
     - 0.00
   * - ss, 1.08 V
     - P1dB bench, gain at -40 dBm (dB)
     - 8.2513
     - 8.2284
     - -0.0229
     - 8.2513
     - 0.0000
     - 8.2284
     - -0.0229
   * - ss, 1.08 V
     - P1dB bench, gain at -18.25 dBm (dB)
     - 7.7485
     - 7.7301
     - -0.0184
     - 7.7485
     - 0.0000
     - 7.7301
     - -0.0184
   * - ss, 1.08 V
     - P1dB bench, gain at -16.75 dBm (dB)
     - 7.5582
     - 7.5414
     - -0.0169
     - 7.5582
     - 0.0000
     - 7.5414
     - -0.0169
   * - ss, 1.08 V
     - P1dB bench, gain at -15.25 dBm (dB)
     - 7.3061
     - 7.2913
     - -0.0148
     - 7.3061
     - 0.0000
     - 7.2913
     - -0.0148
   * - ss, 1.08 V
     - P1dB bench, gain at -13.75 dBm (dB)
     - 6.9793
     - 6.9672
     - -0.0122
     - 6.9793
     - 0.0000
     - 6.9672
     - -0.0122
   * - ss, 1.08 V
     - P1dB bench, gain at -12.25 dBm (dB)
     - 6.5657
     - 6.5568
     - -0.0089
     - 6.5657
     - 0.0000
     - 6.5568
     - -0.0089
   * - ss, 1.08 V
     - P1dB bench, gain at -10.75 dBm (dB)
     - 6.0530
     - 6.0479
     - -0.0051
     - 6.0530
     - 0.0000
     - 6.0479
     - -0.0051

KLU gives the same figures as the default solver at both steps and both
points, within 1.2e-11 dB for every gain, 2.2e-7 dB for the isolation and
3e-12 mA for the supply current. The 20 ps step lowers the gain by 0.012 dB
at tt and 0.008 dB at ss, and the gains of the P1dB bench by 0.005 dB to
0.030 dB. The P1dB stays at -15.00 dBm at both points, with the crossing
before the 0.25 dB rounding at -14.971 dBm and -14.931 dBm at tt and at
-14.999 dBm and -14.959 dBm at ss. Note that the ss crossing lies within
0.002 dB of a rounding edge at 10 ps, where a change much smaller than that
of the step can move the figure by a whole 0.25 dB. The isolation rises by
0.57 dB at tt and 0.38 dB at ss. Both figures lie above 100 dB, at the
numerical floor of the matched mixer that architecture section 3 describes,
where the remaining LO tone on the RF pins is 1 uV to 2 uV.

The shifts of the 20 ps step against the reference are listed in the
following table for the earlier sum of section 10.1 and for the trapezoid
sum, read from the same records.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 15 16 15

   * - Point
     - Figure
     - Earlier sum, 10 ps
     - Earlier sum, shift
     - Trapezoid, 10 ps
     - Trapezoid, shift
   * - tt, 1.2 V
     - Gain (dB)
     - 15.1372
     - +0.0391
     - 15.1202
     - -0.0120
   * - tt, 1.2 V
     - Isolation (dB)
     - 108.0287
     - +0.2104
     - 108.0719
     - +0.5720
   * - tt, 1.2 V
     - P1dB (dBm)
     - -15.00
     - 0.00
     - -15.00
     - 0.00
   * - ss, 1.08 V
     - Gain (dB)
     - 11.9074
     - +0.0436
     - 11.8904
     - -0.0075
   * - ss, 1.08 V
     - Isolation (dB)
     - 103.2354
     - +0.2196
     - 103.2505
     - +0.3845
   * - ss, 1.08 V
     - P1dB (dBm)
     - -15.25
     - 0.00
     - -15.00
     - 0.00

With the earlier sum the step raised the gains of the P1dB levels by
0.021 dB to 0.046 dB. The earlier sum read the pins 0.051 dB lower at 20 ps
than at 10 ps, which accounts for more than the whole rise of the gain, and
the step itself lowers the gain by about 0.01 dB. The extracted figures of
sections 7 and 9 and of architecture section 4.3 were read with the earlier
sum, and most of their rise of 0.03 dB to 0.04 dB from 10 ps to 20 ps comes
from it.


10.3 Wall time
--------------

The wall time and the cost per simulated ns of the 120 ns gain transient
are listed in the following table. Each variant was run four times, with the
median taken. In the first round the 10 ps runs used core 6 and the 20 ps
runs core 7, and in the three repeats the tt runs used core 6 and the ss
runs core 7. The same deck with ``op`` in place of the tran took 0.14 s,
which is the start of ngspice and a small part of each run.

.. list-table::
   :header-rows: 1
   :widths: 14 18 32 14 14

   * - Point
     - Step, solver
     - Wall times of four runs (s)
     - Median (s)
     - Cost (ms/ns)
   * - tt, 1.2 V
     - 10 ps, default
     - 3.74, 3.20, 3.02, 2.78
     - 3.11
     - 25.9
   * - tt, 1.2 V
     - 20 ps, default
     - 1.97, 2.23, 1.68, 1.46
     - 1.83
     - 15.2
   * - tt, 1.2 V
     - 10 ps, KLU
     - 3.65, 3.45, 3.48, 3.06
     - 3.47
     - 28.9
   * - tt, 1.2 V
     - 20 ps, KLU
     - 2.14, 1.62, 1.59, 1.69
     - 1.66
     - 13.8
   * - ss, 1.08 V
     - 10 ps, default
     - 3.09, 3.23, 3.09, 2.72
     - 3.09
     - 25.8
   * - ss, 1.08 V
     - 20 ps, default
     - 2.05, 1.86, 1.68, 1.51
     - 1.77
     - 14.8
   * - ss, 1.08 V
     - 10 ps, KLU
     - 3.05, 3.42, 3.14, 2.83
     - 3.10
     - 25.8
   * - ss, 1.08 V
     - 20 ps, KLU
     - 2.13, 1.75, 1.52, 1.51
     - 1.64
     - 13.6

The 20 ps step brings the cost to 53% to 59% of that at 10 ps. On the
schematic KLU gains nothing beyond the spread of the runs, in which the
slowest run of a variant took 19% to 53% longer than the fastest, because
the matrix of the schematic is small. Its gain lies in the extracted
netlists, where it took 12% to 22% off the cost of the extracted
transconductor (section 7). The P1dB bench, seven transients of 125 ns,
took 27.36 s at 10 ps with the default solver and 14.03 s at 20 ps with KLU
at tt, and 23.91 s and 12.75 s at ss. The isolation bench took 1.99 s and
1.01 s at tt, and 1.53 s and 1.01 s at ss. At the costs of these runs the
schematic transients of section 6, 21485 ns in all, take about 340 core-s
at 20 ps with KLU against about 650 core-s at 10 ps with the default
solver.


10.4 Decision
-------------

Both levers are taken, on the schematic. Against the reference the 20 ps
step moves the gain by at most 0.012 dB, the P1dB by 0 dB and the isolation
by at most 0.57 dB at both points, inside the 0.1 dB, 0.25 dB and 1 dB of
architecture section 4.5, and it stays inside them with the earlier sum as
well. KLU moves no figure of the gain and isolation benches by more than
1e-6 dB at tt and 1.2 V, nor the P1dB, inside the 0.05 dB and 0.25 dB that
lever 3 allows. The gain, P1dB and isolation benches now run
``tran 20p T 0 20p`` with an ``option klu`` line before it, and the P1dB
bench sets the option before each of its levels. Six runs of the edited
decks, the three benches composed as they stand at each point, gave the
figures of the 20 ps KLU column to the last digit.

The sizer's schematic verification runs the gain bench (note Sizer of the
mixer), so its recorded figures move with the step and with the sum. A
replay of the committed search record with these decks and this sum stopped
at the first verified figure, the gain of trial 421 at tt and 1.08 V, which
came to 12.0822 dB against 12.1095 dB in the record, 0.31% apart where the
tolerance is 0.02%. The search record was therefore made again on this
machine by ``alymixsizer size spec/mixer.toml`` with these decks. It chose
the same trial 546, design/mixer.json is unchanged, and only the figures of
the two verified candidates in design/sizing.md and design/sizing_trials.csv
moved, the conversion gain at ss and 1.08 V from 11.91 dB to 11.88 dB.

No extracted netlist was run in this test. The noise bench is a ``.noise``
analysis without a step, and benches/tran_gm.sp keeps its 10 ps step for
the figures of section 1. The extracted top cell at 20 ps with KLU is
measured in section 11.


11 Extracted top cell
=====================

The top cell is laid out (note Layout of the mixer cells, section 6), and
every bench of the sign-off run now simulates its RC-extracted netlist. The
netlist of the pex check of the whole ``signoff run signoff/mixer.toml``
of the working tree that became the commit which adds this section holds
the elements listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Element
     - Count
   * - sg13_lv_nmos instances, one finger each
     - 75
   * - sg13_lv_pmos instances, one finger each
     - 12
   * - rppd
     - 14
   * - cap_cmim
     - 5
   * - Wire resistors
     - 1277
   * - Capacitors of the wiring, 530.8 fF in all
     - 343

Of the wire resistors, 982 lie on vss, which joins the guard rings of the
four cells, the body terminals of the fingers and the ground trunk, against 406 in
the three cells extracted alone. gm_p and gm_n carry 57 and 51, and the
other nets 38 or fewer each.

The cost of a transient of the extracted top cell with the LO on was
measured on the gain deck of that sign-off run as signoff wrote it, at
20 ps with KLU, with the LO at lo_vpk and the RF at prf_ss_dbm. The deck
and its cells.spice were copied with the kit's .spiceinit into
build/runtime17/POINT/ and run three times on one core each, core 4 for tt
and 1.2 V and core 5 for ss and 1.08 V, by
``taskset -c 4 /usr/bin/time -f "%e s %P" env PDK=ihp-sg13g2 ngspice -b run.sp``,
while another worker ran an RF study on cores 6 and 7. The wall times of
the 120 ns transient are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 36 16 16

   * - Point
     - Wall times of three runs (s)
     - Median (s)
     - Cost (ms/ns)
   * - tt, 1.2 V
     - 16.23, 13.84, 14.09
     - 14.09
     - 117
   * - ss, 1.08 V
     - 15.69, 15.97, 13.10
     - 15.69
     - 131

The extracted top cell thus costs 117 ms/ns to 131 ms/ns at the chosen step
and solver, 8.5 to 9.6 times the 13.6 ms/ns to 13.8 ms/ns of its schematic
in section 10, and the slowest run of a point took 17% to 22% longer than
the fastest. At 131 ms/ns the 21485 ns of the present benches (section 6)
take about 2800 core-s, under the 3000 core-s of architecture section 4.5.
The cost is above the 99 ms/ns at which that section fits its full table
of extracted transients, and above the 122 ms/ns at which the present
benches and the 3150 ns of the stretch nf bench would fit. The nf bench is
not built yet, and with the cost multiplier of its noise sources it would
take the transients over the 3000 core-s. Lever 6 of section 4.5, an own
finger-merged extracted netlist, is therefore to be prepared with that
bench.

The whole ``signoff run signoff/mixer.toml`` of the same tree, on cores 0
to 5 of this machine while the RF study ran on cores 6 and 7, was timed by
``/usr/bin/time -f "wall %e s user %U s sys %S s" taskset -c 0-5 signoff run signoff/mixer.toml``.
It took 527.45 s of wall time and 2799.93 s of user and 86.38 s of system
time, 2886 core-s in all, of which the spec check took 472 s of wall time
and the faults check 54 s. The whole run, DRC, LVS, extraction and the
three faults included, therefore stays under the 3000 core-s that
architecture section 4.5 allows for its extracted transients alone. A run
of the same configuration shortly before, with the left edge of the top
cell 4.96 um further out, took 523.84 s and 2878 core-s. The whole CI on
2 cores is given in section 5.
