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
the table above, a
150 ns transient of mixer_gm takes 54 s on one core, and the P1dB grid of
seven drive levels takes 6.3 min at one corner point and 57 min at the nine
points. That exceeds the 35 min that the sign-off run may take on 2 cores.

The bench counts of the full mixer must therefore be set from this figure
and not from the plan's. The ways open to the full-mixer and layout work
are fewer and wider fingers (which trade device count against gate
resistance), shorter transients, and an own extracted netlist through the
``extracted`` key of signoff, which must match the schematic and hold at
least half of Magic's capacitance. None of these is chosen yet.


3 Sign-off run
==============

The whole ``signoff run signoff/mixer.toml`` of the present configuration
(mixer_gm with DRC, LVS, RC extraction and the noise bench at nine corner
points) took 6.3 s of wall time on this machine with 8 cores, measured with
``/usr/bin/time -f "wall %e s" signoff run signoff/mixer.toml`` on a quiet
machine. CI prints the wall time of its own sign-off run with the core count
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

A fresh clone of the commit that bounded the pool by nproc ran
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` in 84.5 s of
wall time on this machine restricted to 2 cores: ``make tables`` built the
18 tables in 7.3 s with 2 workers, ``make test`` took 69 s in all with
173 tests in 32.6 s, and ``signoff run`` took 14 s.
