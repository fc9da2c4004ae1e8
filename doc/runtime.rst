=======================
Run time of the benches
=======================

Every bench of the sign-off run simulates in ngspice on one thread. The transient
benches (gain, p1db, isolation and mc) step at 20 ps with the KLU solver on
the RC-extracted top cell, and the noise bench is a ``.noise`` analysis at
10 MHz without a time step. signoff starts every corner point of a bench at
once, so the cost is counted in core-seconds. The extracted transients of a
whole sign-off run may take 3000 core-s, 25 min on 2 cores, and the whole
CI must end within 60 min on 2 cores (architecture section 4.5).

ngspice sets two OpenMP threads of its own and ignores OMP_NUM_THREADS, so
every deck of the project opens its .control block with
``set num_threads=1``, and the runner refuses a deck without it.


1 Cost per simulated nanosecond
===============================

1.1 Schematic
-------------

The cost of the transient benches on the schematic of the present design
is listed in the following table. The gain figures are the median of four
runs of the 120 ns gain transient, and the P1dB and isolation figures are
the wall time of the whole deck over the time it simulates, the start of
ngspice (0.14 s) included.

=========  ==========  ==============  =============  ============
Bench      Point       Simulated (ns)  Wall time (s)  Cost (ms/ns)
=========  ==========  ==============  =============  ============
gain       tt, 1.2 V   120             1.66           13.8
gain       ss, 1.08 V  120             1.64           13.6
p1db       tt, 1.2 V   875 (7 x 125)   14.03          16.0
p1db       ss, 1.08 V  875 (7 x 125)   12.75          14.6
isolation  tt, 1.2 V   59.92           1.01           16.9
isolation  ss, 1.08 V  59.92           1.01           16.9
=========  ==========  ==============  =============  ============

The mc bench runs the gain deck at 1.0 V with mismatch, and no run of its
own is recorded. The runs were recorded with project commit 6780cf3. Each
deck was composed from the benches of the commit before 1b9ebb3 and given
the 20 ps tran line with an ``option klu`` line before it, which is the
edit that 1b9ebb3 made to the benches. The gain run at ss and 1.08 V was
made by the following commands from the project's root, and the other
runs differ in the bench, the corner, the supply and the core.

.. code-block:: sh

   run=build/levers/ss_1.08/gain_20p_klu
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   .venv/bin/python -c 'from alymixsizer import ngspice; print(ngspice.compose("benches/gain.sp", ["cells/mixer_gm.spice", "cells/mixer_switch.spice", "cells/mixer_load.spice", "cells/mixer.spice"], "ss", 1.08), end="")' > $run/reference.sp
   sed -e "s/^\( *\)tran 10p \(.*\) 0 10p$/\1tran 20p \2 0 20p/" $run/reference.sp > $run/run.sp
   sed -i -e 's/^\( *\)\(tran .*\)$/\1option klu\n\1\2/' $run/run.sp
   (cd $run && taskset -c 7 /usr/bin/time -o time.txt -f "%e s %P" env PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b run.sp > run.log 2> run.err)


1.2 Extracted top cell
----------------------

The RC-extracted netlist of the top cell, from the pex check of the whole
``signoff run signoff/mixer.toml`` of project commit 6780cf3, holds the
elements listed in the following table. Of the wire resistors, 982 lie on
vss, which joins the guard rings of the four cells, the body terminals of
the fingers and the ground trunk.

=========================================  =====
Element                                    Count
=========================================  =====
sg13_lv_nmos instances, one finger each    75
sg13_lv_pmos instances, one finger each    12
rppd                                       14
cap_cmim                                   5
Wire resistors                             1277
Capacitors of the wiring, 530.8 fF in all  343
=========================================  =====

The cost of the extracted top cell was measured on the gain deck of that
sign-off run as signoff wrote it, with the LO at lo_vpk and the RF at
prf_ss_dbm. The deck and its cells.spice were copied with the kit's
.spiceinit into a run folder and run three times by
``taskset -c 4 /usr/bin/time -f "%e s %P" env PDK=ihp-sg13g2 ngspice -b run.sp``.
The medians of the 120 ns transient are listed in the following table.

==========  ============================  ==========  ============
Point       Wall times of three runs (s)  Median (s)  Cost (ms/ns)
==========  ============================  ==========  ============
tt, 1.2 V   16.23, 13.84, 14.09           14.09       117
ss, 1.08 V  15.69, 15.97, 13.10           15.69       131
==========  ============================  ==========  ============

The extracted top cell costs 8.5 to 9.6 times its schematic. The p1db,
isolation and mc decks were not timed apart on the extracted netlist, and
the counts of section 2 take the 131 ms/ns of the gain deck for every
transient.


1.3 Transconductor deck
-----------------------

``alymixsizer runtime CELL...`` runs benches/tran_gm.sp on each netlist
given and prints its cost per simulated ns. The deck holds mixer_gm alone
for 150 ns at a 10 ps step (``tran 10p 150n 0 10p``) at tt, 1.2 V and
27 C, driven by a -40 dBm differential sine at f_rf from 50 ohm per pin
through 1 nF, with a fixed stand-in load at each output (2 pF, 500 ohm,
100 fF and 100 ohm). Each run has its own folder under build/runtime/ with
the kit's .spiceinit beside the deck, and the figure is the median wall
time of three runs (``--repeat``) divided by 150 ns.

The recorded figures were made by the following commands on the mixer_gm
of project commit ea3a3c8, which has 5 um fingers, and recorded with that
commit. The capacitance-only line is a single run of a copy of
signoff/mixer.toml without ``parasitics = "rc"``. No run of the deck on
the present sizing is recorded.

.. code-block:: sh

   make netlist
   signoff extract signoff/mixer.toml mixer_gm
   .venv/bin/python -m alymixsizer runtime cells/mixer_gm.spice build/extracted/mixer_gm.spice

The figures are listed in the following table. Each extracted MOS instance
is one finger.

=================  ============================================  ========  ============
Netlist            Contents                                      Wall (s)  Cost (ms/ns)
=================  ============================================  ========  ============
Schematic          4 MOS with ng, 3 rppd, 1 cap_cmim             0.93      6.2
Extracted, RC      240 MOS, 1168 wire resistors, 101 capacitors  54.4      363
Extracted, C only  240 MOS, 31 capacitors                        34.6      230
=================  ============================================  ========  ============


2 Bench counts of a sign-off run
================================

The transients of one whole sign-off run are listed in the following
table, each bench with its settling time (section 5) and window. The P1dB
bench runs a reference and six levels at each point, the isolation bench
also runs 40 samples at each of 3 supplies, and the mc bench runs 40
samples at 1.0 V. The core-seconds are those of 131 ms/ns, the cost of the
extracted top cell at ss and 1.08 V (section 1.2).

=========  =====================  =============  ===========  ==============  ======
Bench      Runs                   Settling (ns)  Window (ns)  Simulated (ns)  Core-s
=========  =====================  =============  ===========  ==============  ======
gain       9 corner points        20             100          1080            141
p1db       9 points, 7 levels     25             100          7875            1032
isolation  9 points, 120 samples  20             39.92        7730            1013
mc         40 samples             20             100          4800            629
Total                                                         21485           2815
=========  =====================  =============  ===========  ==============  ======

The transients stay under the 3000 core-s of architecture section 4.5.
The cost lies above the 99 ms/ns at which that section fits its full table
of extracted transients, and above the 122 ms/ns at which the present
benches and the 3150 ns of the stretch nf bench would fit. The nf bench is
not built yet, and with the cost multiplier of its noise sources it would
take the transients over the 3000 core-s. Lever 6 of section 4.5, an own
finger-merged extracted netlist, is therefore to be prepared with that
bench.

The whole sign-off run of project commit 6780cf3 was timed by the
following command. It took 527.45 s of wall time and 2799.93 s of user and
86.38 s of system time, 2886 core-s in all, of which the spec check took
472 s of wall time and the faults check 54 s. The whole run, with DRC,
LVS, extraction and the three faults of that commit, stays under the
3000 core-s that section 4.5 allows for its extracted transients alone.

.. code-block:: sh

   /usr/bin/time -f "wall %e s user %U s sys %S s" taskset -c 0-5 signoff run signoff/mixer.toml


3 Whole CI
==========

Architecture section 4.5 asks every issue that adds a bench or a cell to
measure the whole CI on 2 cores, and each such run adds a row to the table
below. The runs are made on a fresh clone of the commit, cloned beside
../shared, with an empty HOME, by the following command from the clone's
root on an AMD EPYC machine with 8 cores. The 6-core run of 819ae3a used
the same command held to cores 2 to 7 in place of 0 and 1, on a second
fresh clone at the same time.

.. code-block:: sh

   HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c "time bash .ci/run"

The wall times of each run are listed in the following table, in seconds:
the whole .ci/run, ``make test``, the tests alone (pytest),
``make check-size``, the sign-off run, and the spec check and the faults
check inside it. The 2-core run of 819ae3a (776 tests) took 33 min 28 s,
56% of the 60 min, and the 6-core run 17 min 23 s. The 2-core run of
c349299 (799 tests) took 24 min 38 s, 41% of the 60 min, and its 6-core
run 12 min 3 s, on two fresh clones on cores 0 and 1 and on cores 2 to 7,
the 2-core run started about 4 min after the 6-core run. Every run ended
with SIGNOFF PASS and all five faults caught.

=======  =====  ======  =========  =========  ==========  ========  ====  ======
Commit   Cores  CI      make test  pytest     check-size  Sign-off  Spec  Faults
=======  =====  ======  =========  =========  ==========  ========  ====  ======
819ae3a  2      2008.1  405        321.2      152         1433      1356  75
819ae3a  6      1043    382        not taken  not taken   515       484   30
c349299  2      1478.4  270        215.9      117         1079      1025  53
c349299  6      722.8   251        208.0      101         359       330   28
=======  =====  ======  =========  =========  ==========  ========  ====  ======

The extracted transients make up most of the 2-core time. The 1356 s of
the spec check on 2 cores are about the 2886 core-s of the sign-off run of
section 2 shared by two cores. CI prints the wall time of its own sign-off
run with the core count of the machine that ran it.


4 Time step and solver
======================

4.1 Basis
---------

The 20 ps step and the KLU solver were measured against a 10 ps step and
the default solver (SPARSE 1.3) on the schematic of the present design,
with the gain, P1dB and isolation benches at tt and 1.2 V and at ss and
1.08 V. The runs are those of section 1.1, made in four variants each, and
the figures were read by the post scripts of alymixsizer/measure.py as
signoff runs them. Architecture section 4.5 requires the step to move the
gain by less than 0.1 dB, the P1dB by less than 0.25 dB and the isolation
by less than 1 dB at both points, and KLU to move every figure of the gain
and isolation benches by less than 0.05 dB at tt and 1.2 V. The shifts are
listed in the following table.

==========================  ==========  ==============  ==============  ==============
Figure                      Point       10 ps, default  Shift at 20 ps  Shift with KLU
==========================  ==========  ==============  ==============  ==============
Gain vcg_db (dB)            tt, 1.2 V   15.1202         -0.0120         0.0000
Gain vcg_db (dB)            ss, 1.08 V  11.8904         -0.0075         0.0000
Current idd_ma (mA)         tt, 1.2 V   2.2302          +0.0002         0.0000
Current idd_ma (mA)         ss, 1.08 V  1.3819          +0.0002         0.0000
Isolation lo_rf_db (dB)     tt, 1.2 V   108.0719        +0.5720         0.0000
Isolation lo_rf_db (dB)     ss, 1.08 V  103.2505        +0.3845         0.0000
P1dB pin_1db_dbm (dBm)      tt, 1.2 V   -15.00          0.00            0.00
P1dB pin_1db_dbm (dBm)      ss, 1.08 V  -15.00          0.00            0.00
==========================  ==========  ==============  ==============  ==============

KLU gives the same figures as the default solver at both steps and both
points, within 1.2e-11 dB for every gain, 2.2e-7 dB for the isolation and
3e-12 mA for the supply current. The 20 ps step lowers the gains of the
P1dB levels by 0.005 dB to 0.030 dB, and the P1dB crossing stays at
-15.00 dBm after its rounding to 0.25 dB. Note that the crossing at ss
lies within 0.002 dB of a rounding edge at 10 ps, where a change much
smaller than that of the step can move the figure by a whole 0.25 dB. Both
isolation figures lie above 100 dB, at the numerical floor of the matched
mixer. Six runs of the decks of commit 1b9ebb3, the three benches at each
point, gave the figures of the 20 ps KLU variant to the last digit.

The 20 ps step brings the cost of the gain transient on the schematic to
53% to 59% of that at 10 ps. On the schematic KLU gains nothing beyond the
spread of the runs, because its matrix is small. On the extracted
transconductor in the gain deck, with the rest of the mixer at schematic
level, KLU took 12% to 22% off the cost (recorded with project commit
567e0e3, on the tree of commit 0561e1d).

The P1dB bench runs ``reset`` before each level, which returns ngspice to
the default solver, so the bench sets ``option klu`` again before every
tran. The log of every run names its solver, "Using KLU as Direct Linear
Solver" or "Using SPARSE 1.3 as Direct Linear Solver".


4.2 Fourier sum
---------------

ngspice writes each record at the step itself, and the post scripts find
each tone by a single-frequency Fourier sum over the window, with the
window boundaries interpolated between samples. The sum is the trapezoid
rule on the product of the samples and exp(-j 2 pi f t), which reads a
tone at its own frequency without loss on any grid. A sum that integrates
the straight lines between samples exactly reads a tone at f low by
sinc^2(f h) at a step h, 0.068 dB at 2.44 GHz and 20 ps. Both rules are
the same at f = 0, so the means, the supply current, the offset and the
settling check do not depend on the choice.

The settling check compares means over one LO period, which holds 20.6
samples at 20 ps. On the steady tones of the settling test its floor is
34 uV at 20 ps, against the limit of 1 mV. Every run of section 4.1 passed
at either step, with a worst drift of 0.29 mV at tt and 0.47 mV at ss.


5 Settling times
================

``python3 -m alymixsizer.measure settle if FOLDER...`` reads every waveform
that the run folders hold and prints, for settling times of 10 ns to 25 ns
in steps of 5 ns, the worst drift over all node voltages, records and
samples. The ``isolation`` mode in place of ``if`` reads the isolation
bench. The settling times of the benches are set from a whole sign-off run
in which every bench settled for 25 ns, recorded with project commit
7b0b172, by ``settle if build/signoff/mixer/spec/BENCH`` for gain, p1db
and mc and ``settle isolation build/signoff/mixer/spec/isolation``. The
worst drifts are listed in the following table against the 1 mV of the
check.

===============  ==========  ==========  ==========  ==========
Bench (records)  10 ns (mV)  15 ns (mV)  20 ns (mV)  25 ns (mV)
===============  ==========  ==========  ==========  ==========
gain (9)         3.71        1.06        0.26        0.12
mc (40)          2.52        0.68        0.17        0.07
p1db (63)        21.5        5.88        1.46        0.36
isolation (129)  3.61        1.04        0.26        0.12
===============  ==========  ==========  ==========  ==========

The gain deck serves both the gain and the Monte Carlo bench, so its
settling time is the shortest that passes both, 20 ns. The P1dB levels
need 25 ns, because the largest level, -10.75 dBm at ss and 1.08 V, moves
the self-bias of the inverter outputs most. The isolation bench settles in
20 ns. Every drift of the table was seen on the output nodes of mixer_gm or
on the switch gates. Each bench checks its own settling in every run, so a
design that settles more slowly voids its runs rather than passing them.


6 Sizing and the sampler
========================

``make size`` took 2 min 49 s of wall time and 3 min 31 s of user time on
2 cores with the tables built, by ``taskset -c 0,1 bash -c "time make
size"`` (recorded with project commit 567e0e3), inside the 5 min of
architecture section 4.5. Its 600 trials, 300 in each of the two searches,
run on one core at about 0.17 s each, and the replica runs and the
verification of the candidates use both. The replay of ``make check-size``
runs the same steps and costs as much as a sizing (section 3).

``make samplers`` (``alymixsizer samplers spec/mixer.toml``) runs both
searches of a sizing with optuna's TPE sampler and with its random sampler,
at the same seed and trial count, and prints the trials up to the first
design that meets every judgement on the tables and up to the first that
holds the fallback margin of the spec. It is a benchmark, and no test
checks its figures. One run by
``taskset -c 5 .venv/bin/python -m alymixsizer samplers spec/mixer.toml``,
recorded with project commit 567e0e3 on the host of the sizing of that
commit, took 3 min 29 s on one core. It printed the figures of the
following table, with the first trial that meets every judgement, the
first that holds the fallback margin and the count of trials that hold
it.

==============  ======  =================  ====================  ==========
Sampler         Trials  First to meet all  First to hold margin  Holding it
==============  ======  =================  ====================  ==========
TPE, seed 1     600     none               422                   64
Random, seed 1  600     none               none                  0
==============  ======  =================  ====================  ==========

TPE found the first design that holds the fallback margin after 122 trials
of the second search, and the random sampler found none in 600, so a
sizing with random sampling at this trial count would write no design. No
run of the benchmark on the host of the present sizing is recorded.


7 Device tables
===============

``make bench-tables`` (tests/bench_tables.py) builds all 18 tables of the
note Device tables and mixer equations, section 1, three times, with as
many workers as the process may use (nproc), with two and with one, each
into its own folder under build/bench/. It then times ``Table.at`` at 2000
points drawn uniformly over the grid of sg13_lv_nmos at tt and 27 C, and
``Table.at_gmid`` at 200 targets of gm/ID from 6 to 18 S/A at lengths from
0.2 um to 1 um and VDS = 0.6 V, both with seed 1 on one thread. It is a
benchmark and checks no time.

The lookup rates of two runs, one after the other, recorded with project
commit 5c8cb01 before the tables gained the finger-width axis, are listed
in the following table.

====================================  =========  ==========
Figure                                First run  Second run
====================================  =========  ==========
``Table.at`` lookups per second       1485       1809
``Table.at_gmid`` lookups per second  194        202
====================================  =========  ==========

A sizing pass that looks up a few hundred points spends about a second in
``Table.at``. ``Table.at_gmid`` is ten times slower, because it evaluates
gm/ID along the whole VGS axis before it solves. With the finger-width
axis the 2-core CI of project commit 6780cf3 built the 18 tables with
2 workers in 25.9 s.


8 Yield run
===========

``make yield`` runs the gain deck at tt and 1.0 V on the flat RC
extraction of the top cell for 500 mismatch seeds, each a 120 ns transient
at a 20 ps step with KLU on one thread, eight at a time on an 8-core
machine. It is not part of CI. The run of design/yield.md, made with
nothing else running on the machine, gave the figures listed in the
following table.

=====================================  ===========
Figure                                 Value
=====================================  ===========
Wall time of ``make yield``            696 s
Wall time of the 500 runs              691 s
Cost of one sample                     11.1 core-s
Cost per simulated ns                  92 ms/ns
=====================================  ===========

The cost per ns is the 691 s times 8 cores over the 60000 ns simulated.
It lies below the 131 ms/ns of section 1.2, which was measured at ss and
1.08 V, one run at a time, on the top cell of project commit 6780cf3.
