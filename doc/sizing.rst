=====================
Sizer of the mixer
=====================

The sizer sizes the whole mixer from the spec file spec/mixer.toml, the
device tables and the equations, and proves the result on the schematic in
ngspice. ``alymixsizer size spec/mixer.toml`` (``make size``) writes
design/mixer.json, its report design/sizing.md and its search record
design/sizing_trials.csv. The report holds the figures of the present
design, and this note describes how they are made.

The sizer is split into modules along its stages, as listed in the
following table. Each module imports only those above it in the table, and
the gain prediction (alymixsizer/predict.py) reads the operating point and
the schematic runs from the same modules as the sizer, so that neither
imports the other. tests/test_imports.py walks the imports of every module
and fails on a cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Job
   * - alymixsizer/spec.py
     - reads and checks the spec file
   * - alymixsizer/record.py
     - the search record as CSV, and the audit of a replay
   * - alymixsizer/operating.py
     - inverter and switch bias from the tables, the LO factor, the gain at
       an operating point and the figures of one corner point
   * - alymixsizer/schematic.py
     - operating point and gain runs of the mixer schematic in ngspice
   * - alymixsizer/candidate.py
     - the sizing file of one point of the search space
   * - alymixsizer/judgement.py
     - the judgement of a design against the spec, its worst corner
       points and margins
   * - alymixsizer/search.py
     - the optuna search, the scores of its trials and the columns of the
       search record
   * - alymixsizer/verification.py
     - the replica bias and the schematic figures of a candidate
   * - alymixsizer/report.py
     - the report design/sizing.md
   * - alymixsizer/sizing.py
     - the sizing run, its replay and the written files


1 Flow
======

A sizing run has four steps, each in its own folder under build/sizing/.

1. The replica branch (Rrep and the diode-connected NMOS, fixed by the
   spec) is simulated by one ngspice operating point at each corner point
   that a judgement names. It gives the gate bias of the switches and the
   replica current. These runs share a pool and are joined by corner name.
2. The search runs a fixed count of optuna trials with the TPE sampler and
   a fixed seed, one trial at a time, so that each suggestion depends only
   on the trials before it. Each trial is judged on the tables and the
   equations alone, at every corner point that its judgements name.
3. The best distinct designs are verified on the schematic, best first,
   until one closes. Each candidate runs the gain bench (transient with the
   LO on), the noise bench and one operating point of the gain deck at the
   nine corner points and at tt and 1.0 V, through the pool, joined by
   corner name.
4. design/mixer.json, design/sizing.md and design/sizing_trials.csv are
   written, each whole, only when a candidate closed. A bad spec file, a
   failed run or a sizing without a closing design writes nothing in
   design/.

The choice of the candidates and the report are made from the record,
never from the live figures, so that a replay of the record gives the same
files. ``make check-size`` replays the committed record into
build/sizing/out/ (section 4) and compares the three files with the
committed ones. CI runs it and fails on any difference, and it never
writes into design/. The sizer prints a progress line every 50 trials and
one for each verified candidate on standard error.

The search space is given in the following table. Every finger width is
one of the tables' axis, every length lies on the 5 nm grid, and each
resistor and capacitor is drawn at the geometry that gives the drawn value
at tt (alymixsizer/passives.py).

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Variable
     - Range in spec/mixer.toml
     - Drawn as
   * - Feed
     - rdd
     - Rdd of 10 um width, its length from the value
   * - Inverter NMOS and PMOS width
     - 60 um to 600 um and 120 um to 1200 um
     - a whole number of fingers of the chosen finger width
   * - Finger width of each device
     - 5, 10 or 20 um
     - the table of that finger width
   * - Inverter NMOS and PMOS length
     - 0.13 um to 1 um
     - on the 5 nm grid
   * - Rdd
     - 50 ohm to 500 ohm
     - rppd, 10 um wide
   * - Cc
     - 0.3 pF to 2 pF
     - square cap_cmim, side on a 50 nm grid
   * - RB, and RL of each side
     - 300 ohm to 3 kohm, and 500 ohm to 4 kohm
     - rppd; RL as two parallel segments
   * - Switch width
     - 10 um to 80 um
     - an even number of fingers, two units per switch

RF is not searched. It comes from the RF study (design/rf_study.json).
The switch length, Cdec, the LO coupling, the gate-bias resistors and the
replica are fixed by the spec.


2 Model of a trial
==================

The operating point of a trial comes from the tables of its corner. The
two inverters sit at their trip point, where the NMOS and PMOS currents
are equal with input and output at one voltage, and the local supply
settles where Rdd carries both inverter currents. The switch pair finds
the source voltage at which RB carries the pair current. Its body effect
is taken from gmb/gm at zero source bias with a 2 phi_F of 0.85 V, since
the tables hold VSB = 0 only. With the LO on, the gate swing is the LO
source through Clo into the gates of two switches and Rg, and the mean
pair current over 32 phases of the LO period sets the source voltage.

The figures follow from that point.

- Supply current: both inverters, both pairs with the LO on, and the
  replica current from ngspice.
- Noise: the channel noise sid and the flicker noise sfl at 10 MHz of
  both devices of an inverter and the noise of RF, over the net
  transconductance gmn + gmp - 1/RF, times the square root of 2 for the
  differential input.
- Gain: the divided gain of architecture section 4.3 (alymixsizer/predict.py,
  the function shared with the prediction check), times the LO factor. At
  each LO phase the RF current divides with the pair conductance of that
  phase and is steered by (gm1 - gm2)/(gm1 + gm2). The factor is the
  fundamental of the product against that of a square wave at the static
  division.
- Input impedance of each pin: the inverse of the inverter's input
  admittance at f_rf, with the switch branch as its load and the Miller
  part of Cgd taken from the inverter's voltage gain.
- Arriving RF current: that input admittance, the 50 ohm source at the
  P1dB level of the spec, and the division.
- fT of the transconductor: (gmn + gmp) / (2 pi (Cggn + Cggp)).
- Drain room: the drain-to-source voltage of the on switch at the LO peak,
  less its saturation voltage from the tables, over the IF peak on each
  side at the P1dB level.
- Gate resistance: by hand, one-end contact of each finger, from the
  salicided poly sheet of the corner.

The judgements of a trial are listed in the following table. The corner
points are those of spec/mixer.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Judgement
     - Corner points
     - Limit
   * - Supply current
     - ff, 1.2 V
     - at most 3 mA
   * - Noise
     - ss, 1.08 V
     - at most 2 nV/rtHz
   * - Gate-resistance noise
     - ss, 1.08 V
     - at most 0.5 nV/rtHz, a quarter of the noise row
   * - Conversion gain
     - ss, 1.08 V
     - at least 8 dB plus the extraction allowance (key allowance), 3 dB
   * - Gain at 1.0 V
     - tt, 1.0 V
     - at least 7 dB plus the extraction allowance of the guard (key
       allowance_1v0), 3 dB (design review R19)
   * - fT
     - ss, 1.08 V
     - at least twice f_rf
   * - Switch pair current
     - ff, 1.32 V and ss, 1.08 V
     - pair DC current with the LO off at least 0.75 times the arriving peak
   * - Drain room
     - ff, 1.08 V and ss, 1.08 V
     - at least the IF peak
   * - Fingers of mixer_gm
     - the drawn cell
     - at most 120 (design review R18)

Each of the two gain judgements has its own extraction allowance in
spec/mixer.toml, because the loss to the extracted layout is measured at
each of the two corner points and each allowance follows the loss at its
own point (architecture section 4.3).

The margin of a judgement is relative to its limit, and a gain margin is
taken as a voltage ratio. A trial scores the least margin of all its
judgements, and the search maximises that score. A trial whose bias has
no solution on the tables scores -10.

The fT rule guides the design but belongs to no row of the
specification. When no trial meets every judgement, a second search of
the same count starts from the trials of the first and maximises the fT
margin of the designs that hold the fallback margin of the spec (5%) on
every other modelled judgement and the finger limit exactly. Its
candidates must close every judgement but fT in the verification, and the
report states the unmet fT.

The verification judges every figure at the nine corner points, the
current at 1.2 V only and the 1.0 V guard at its own point. The gain at
the RF pins and the current come from the gain bench, the noise from the
noise bench and the pair current from the operating point, and the
arriving current, fT, drain room and gate-resistance noise come from the
tables at that operating point. Two more figures are kept for the report
and the record but judged by no row: the gain from the source EMF, from
the same transient as the gain at the pins, and the input impedance of
each pin, from the tables at the operating point with the LO static.


3 Checks of the model
=====================

Each modelled figure is held against a second simulation or a hand
calculation by the tests and by the report. The points are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Reference
   * - Current, noise, gain, pair ratio, drain room
     - design/sizing.md section 5, the tables against the schematic
       verification at the worst corner point of each judgement
   * - Arriving RF current
     - an AC analysis of the mixer with a probe between the common sources
       and the switches of one pair, at tt and 1.2 V
       (tests/test_sizing.py), within 15%
   * - Input impedance
     - an AC analysis of the committed top cell at ss and 1.08 V with the
       LO sources at their DC level and a differential source of 50 ohm
       on each pin (tests/test_zin.py, deck tests/cases/zin.sp), within
       10% as the magnitude of the complex difference over that of the
       AC value
   * - LO factor
     - a square-wave steering at a constant conductance gives 1 within 0.2%
   * - Gate resistance, EMF, drain room
     - hand values in tests/test_sizing.py
   * - Gain from the EMF
     - the division of the EMF between the 50 ohm source, the 20 pF
       coupling capacitor and the impedance of the AC analysis above,
       against the gain from the EMF less the gain at the pins in the
       record at ss and 1.08 V (tests/test_zin.py), within 0.3 dB
   * - Table lookups
     - direct operating points at 10 um fingers (note Device tables and
       mixer equations, section 5)

In the present sizing the tables and the schematic agree within 0.2% for
the current and the noise. The modelled gain lies 1.00 dB above the
simulated gain at ss and 1.08 V and 1.14 dB above it at tt and 1.0 V
(design/sizing.md section 5), which the gain limits absorb because the
verification judges the simulated gain.

The input impedance of each pin at ss and 1.08 V is 18.1 - j54.2 ohm from
the tables, against 19.9 - j58.7 ohm from the AC analysis, so the two lie
7.8% apart. The tables give 1.082 pF of input capacitance against
0.996 pF from the AC analysis, and 7% more conductance. At the impedance
of the AC analysis the source and the coupling capacitor divide the EMF by
3.56 dB, and the record gives 3.65 dB between the gain from the EMF and
the gain at the pins, measured with the LO on (tests/test_zin.py on the
committed design of project commit d239033).

The prediction check (note RF study and the gain prediction, section 3)
uses the same gain model. With the whole sign-off run of project commit
6780cf3 in build/signoff/, ``make check-prediction`` on the present design
printed a bare gain of 22.10 dB, a division of -5.13 dB, an LO steering of
-0.88 dB and a divided prediction of 16.09 dB, against 15.11 dB simulated
on the schematic at tt and 1.2 V, 0.98 dB apart.


4 Reproducibility
=================

Trials run one at a time, and only the ngspice runs use the pool, joined
by corner name, so the design does not depend on the core count. The
numpy, scipy and optuna releases are pinned in pyproject.toml, and the
package sets one BLAS thread before numpy loads, because the spline fits
of the tables round differently with the number of threads.
tests/test_sizing.py sizes the short spec tests/cases/sizing_small.toml
with one and with two workers and requires byte-identical files.

The design still depends on the host. TPE follows the exact order of its
objective values, and the last bits of what ngspice and the compiled PSP
models return differ between CPUs. A table value that lands one count
apart in its ninth printed digit moves a trial's figures by about 1e-9,
and from the first trial whose order changes the two searches part
(design review R22).

The sampler itself depends on the host as well. TPE computes its
suggestions with numpy, whose SIMD kernels are picked by the CPU. The
record of trial 570, which this machine sized with numpy's own choice of
kernels, was replayed with numpy's AVX-512 kernels switched off
(``NPY_DISABLE_CPU_FEATURES="X86_V4 AVX512_ICL"``). The replay stopped at
trial 10, where the sampler suggested a PMOS width of 265.3282509341522 um against
265.32825093415244 um in the record. The package therefore switches off
every numpy kernel level above the baseline X86_V2 before numpy loads
(alymixsizer/__init__.py), so that the sampler runs the same kernels on
every host, and the committed design was sized with that setting. It is
trial 546 (section 5). A process that loads numpy before alymixsizer, such
as a test, keeps the host's kernels, which is harmless where the record is
written and replayed in that same process.

The sizer therefore commits its search record, and ``make check-size``
replays it instead of searching afresh. design/sizing_trials.csv is a
generated CSV file whose comment lines name the command and the CPU that
wrote it. Its rows are listed in the following table, with every float
written as Python's shortest repr, which reads back to the same bits.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Stage
     - Row
   * - replica
     - the gate bias and the replica current at one corner point
   * - search
     - one trial of the first search, with its parameters, the objective
       value given to the sampler, the value carried into the second
       search, the reason where the trial had no operating point, and every
       figure that the judgement read, as figure@point
   * - fallback
     - one trial of the second search, with the same columns
   * - verify
     - the simulated figures of one verified candidate at one corner point

The replay runs every step of a sizing on the host. The replica bias is
simulated again and held against the record, and the trials use the
committed values from then on. The sampler is fed the committed objective
values, so its suggestions do not depend on the host, and each suggestion
must equal the committed parameters to the last bit. Each trial's figures
are computed again from the host's tables and must lie within the table
tolerance of the committed ones, and a trial that has no operating point
must have none in the record as well. The candidates are ranked from the
committed figures, with ties broken by trial number, and each recorded
candidate is simulated again and held against the simulation tolerance.
The verdicts, the choice and the report come from the committed figures,
and the record must also be consistent with itself: each objective and
each carried value must follow from its figures within 1e-9. A suggestion
that differs, a figure outside its tolerance, a rejection that differs
and a candidate that the ranking does not reach stop the replay with the
trial, the figure and both values named, and a missing or garbled record
stops it with the file and line. A gain in dB is compared as a voltage
ratio, and the finger count must be equal.

The tolerances come from a measurement on this machine (AMD EPYC, family
25 model 17, with AVX-512, 8 cores at 2.6 GHz). ngspice's run-to-run
difference was measured first, outside the project, on the decks that the
sizer writes: the table sweeps of both devices at tt, ss and ff with
20 um fingers, the replica operating point at ff 1.2 V and ss 1.08 V,
and the gain transient, noise run and operating point of the cells of
trials 573 and 570 at ss 1.08 V and tt 1.2 V, each repeated five times. Every repeat
was identical to the bit, also at 17 printed digits. A change of every
device width by one part in 10^14, which stands for another host's last
bits, moved the figures by the amounts of the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 24 22 24

   * - Run
     - Printed digits
     - Largest change, printed
     - Largest change, full precision
   * - Table sweeps (wrdata)
     - 9
     - 9.8e-9 (393 of 6973128 values)
     - 8.3e-14 of the largest value
   * - Replica operating point
     - 7
     - 0
     - 4.9e-14
   * - Gain transient, gain and current
     - 13 in the waves
     - 5.3e-12
     - 9.0e-12
   * - Noise run and operating point
     - 7
     - 0
     - 3.6e-11

A host difference therefore shows in the tables as one count of the ninth
digit, about 1e-8, and in a value that ngspice prints as one count of the
seventh digit, at most 1e-6. ``alymixsizer tolerance spec/mixer.toml
--scale 1e-7 --print-scale 1e-5`` (``make tolerance``) replays the
committed record with every stored table value multiplied by 1 plus or
minus 1e-7 and every value that ngspice returns by 1 plus or minus 1e-5,
ten times each of those steps, with seeded random signs, and prints the
largest deviation of each figure without stopping. Run with seeds 1 to 4
on this machine on the committed record, it gave the largest deviations of
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Figures
     - Largest deviation
     - Where
     - Tolerance
   * - Search, from the tables
     - 5.47e-6, the drain room ratio
     - trial 10 at ff 1.08 V, seed 1
     - 6e-6
   * - Replica bias and verification
     - 1.08e-4, the switch pair ratio
     - trial 421 at ss 1.2 V, seed 2
     - 2e-4

Each tolerance is the largest deviation of the four runs rounded up to one
significant digit (alymixsizer/record.py). All other search figures
deviated by 3.3e-7 or less. No trial changed between having and not having
an operating point. tests/test_record.py holds a figure at 0.9 and at 1.1
times each tolerance, and checks the measurement itself on the short spec:
the verified supply current, which is the gain run's own value, deviates
by exactly the print scale, and the gain by its value in dB times the
scale.

The gain from the EMF and the input impedance joined the verification
rows of the record later (section 5). The same measurement with seeds 1
to 4, run on the rewritten record on the host of section 5, moved the
gain from the EMF by at most 1.35e-5 and the real and imaginary parts of
the input impedance by at most 5.21e-5 and 2.92e-5, inside the tolerance
of the verification. Its largest deviations over all figures were
5.47e-6 in the search and 1.08e-4 in the verification, the values of the
table above.


5 Present result
================

No trial of the first search met every judgement. Its best trial missed
by 23.6% at worst, with the supply current, the gate-resistance noise,
the gain at both points, the fT and the switch pair current all short
(design/sizing.md section 1). The second search then held the fallback
margin of 5% on every other judgement and raised the fT as far as it
would go.

The committed design is trial 546 of the second search, sized on the
machine of section 4 with numpy held to its baseline kernels. It closes
every other judgement on the schematic, with the supply current at
2.78 mA (7.3% margin) and the noise at 1.79 nV/rtHz. The search with the
Rdd feed (trial 546 of the committed record, fT unmet at 1.94 GHz against
4.88 GHz) is the first of the specification's three recorded attempts to
close the supply current and noise rows together with fT of at least
twice f_rf at ss (design review R2). The verified figures of trial 546
at the worst corner point of each judgement are listed in the following
table (design/sizing.md section 3).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Judgement, worst corner point
     - Figure
     - Margin
   * - Supply current, ff 1.2 V
     - 2.781 mA
     - +7.3%
   * - Transconductor noise, ss 1.08 V
     - 1.788 nV/rtHz
     - +10.6%
   * - Gate-resistance noise, ss 1.08 V
     - 0.471 nV/rtHz
     - +5.9%
   * - Conversion gain, ss 1.08 V
     - 11.88 dB
     - +10.7%
   * - Median gain at 1.0 V, tt
     - 11.43 dB
     - +17.9%
   * - fT, ss 1.08 V (unmet)
     - 1.94 GHz
     - -60.3%
   * - Switch pair ratio, ss 1.32 V
     - 0.845
     - +12.6%
   * - Drain room ratio, ff 1.08 V
     - 1.357
     - +35.7%
   * - Fingers of mixer_gm
     - 58
     - +51.7%

At ss and 1.08 V the gain from the source EMF is 8.23 dB, 3.65 dB below
the 11.88 dB at the pins, and at tt and 1.0 V it is 7.55 dB, 3.87 dB below
the 11.43 dB there (design/sizing.md section 3). The EMF-to-pin division
at ss and 1.08 V was 3.8 dB on the design of project commit 262e96e
(architecture section 4.1). The input impedance at f_rf at ss and 1.08 V
is given in the following table (design/sizing.md section 4), with the
input capacitance, which includes the Miller part of Cgd, and the fT of
the transconductor.

.. list-table::
   :header-rows: 1
   :widths: 20 30 16 18 16

   * - Port
     - Zin
     - Magnitude
     - Input capacitance
     - fT
   * - Each pin
     - 18.1 - j54.2 ohm
     - 57.2 ohm
     - 1.082 pF
     - 1.94 GHz
   * - Differential
     - 36.2 - j108.5 ohm
     - 114.4 ohm
     - 0.541 pF
     - 1.94 GHz

The search record was written again on an AMD EPYC of family 23 model 49
without AVX-512, when the verification gained the gain from the EMF and
the input impedance. Every suggestion, every rejection and the choice
stayed the same, design/mixer.json is unchanged, and the figures of the
search moved by at most 3.2e-14 against the record of the machine of
section 4.

The simulated figures (the gains and the drain room) are those of the
search record made with the benches at a 20 ps step with KLU and the
trapezoid Fourier sum (note Run time of the benches, section 4). The
figures of the design after extraction, from the whole sign-off run, are
given in the note Extracted results of the mixer, and the fault
nmos_w_quarter caught by row gm_noise in the note First schematic results
of the mixer, section 5.

The PMOS current-source feed of architecture section 4.1 is not built
yet, so the spec's feed list holds rdd alone. It is the lever left for the
second attempt, because it narrows the current spread between ff at 1.2 V
and ss at 1.08 V, which sets the trade of current, noise and fT.
