==============================
Extracted results of the mixer
==============================

The present design (design/mixer.json, trial 546 of the sizer) is laid out
in all four cells as described in the note Layout of the mixer cells, with
the output and coupling wiring of its fifth layout attempt (section 8). The
sign-off judges every binding row on the RC extraction of the top cell,
and every binding row is met at all nine corner points and in every
Monte Carlo sample. The gain at ss and 1.08 V keeps the smallest margin,
2.00 dB, so no further layout or sizing attempt was needed to reach the
1 dB that the closure asks for.


1 Runs
======

Every figure of this note comes from one of the runs listed in the
following table. The cells/, layout/, benches/ and signoff/ folders of
ef7bc1f and be02e56 are the same, so the schematic and the extracted runs
judge one design and one layout.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Run
     - Figures
   * - ``make signoff`` (``signoff run signoff/mixer.toml``) on commit
       be02e56, which ended with SIGNOFF PASS
     - every extracted figure, from build/signoff/mixer/spec/values.csv
       and the post.log of each run folder
   * - ``signoff sim signoff/mixer.toml BENCH --schematic`` for the
       benches noise, gain, p1db, isolation and mc on the tree of ef7bc1f
     - every schematic figure, from build/signoff/mixer.sim.BENCH/spec/
   * - ``make check-allowance`` on the sign-off run of be02e56
     - the loss at ss and 1.08 V and at tt and 1.0 V (section 4)
   * - ``make yield`` on the tree of be02e56 after its sign-off run,
       recorded as ee5fa78
     - the 500 samples of section 6 (design/yield.md)

The benches step at 20 ps with the KLU solver. The P1dB gain is the IF
amplitude over the source EMF, and every other gain is taken at the RF
pins.


2 Results by row
================

The worst extracted figure of each binding row is listed in the following
table with its corner point or sample, its margin to the limit and the
worst figure of the schematic beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 14 20 12 32

   * - Row (limit)
     - Extracted
     - Point or sample
     - Margin
     - Schematic
   * - conversion_gain (at least 8 dB)
     - 10.003 dB
     - ss, 1.08 V
     - 2.003 dB
     - 11.883 dB at ss, 1.08 V
   * - gm_noise (at most 2 nV/rtHz)
     - 1.835 nV/rtHz
     - ss, 1.08 V
     - 0.165 nV/rtHz
     - 1.788 nV/rtHz at ss, 1.08 V
   * - p1db (at least -20 dBm)
     - -14.5 dBm
     - ss, 1.2 V and 1.32 V
     - 5.5 dB
     - -15.25 dBm at ss, 1.2 V and 1.32 V
   * - supply_current (at most 3 mA)
     - 2.693 mA
     - ff, 1.2 V
     - 0.307 mA
     - 2.781 mA at ff, 1.2 V
   * - lo_rf_isolation (at least 40 dB)
     - 66.73 dB
     - ss, 1.08 V
     - 26.73 dB
     - 103.64 dB at ss, 1.08 V
   * - lo_rf_isolation_mc (at least 40 dB)
     - 60.42 dB
     - sample 24 at tt, 1.08 V
     - 20.42 dB
     - 62.19 dB in sample 40 at tt, 1.08 V
   * - mc_yield_1v0 (at least 0.9)
     - 1.0 (40 of 40)
     - tt, 1.0 V
     - 0.1
     - 1.0 (40 of 40) at tt, 1.0 V

The extracted P1dB lies 0.75 dB above the schematic one, because less RF
current reaches the switch pairs. The supply current
falls by 3.2% with the extracted wiring. The isolation without mismatch
falls from the numerical floor of the matched schematic to 66.7 dB, set by
the systematic imbalance of the layout, and under mismatch both netlists
stay more than 20 dB above the limit.


3 Gain at the corner points
===========================

The gain at the nine corner points on the schematic and on the extracted
top cell is listed in the following table with the loss between them.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Corner
     - VDD (V)
     - Schematic (dB)
     - Extracted (dB)
     - Loss (dB)
   * - tt
     - 1.08
     - 13.085
     - 11.144
     - 1.941
   * - tt
     - 1.2
     - 15.108
     - 13.112
     - 1.996
   * - tt
     - 1.32
     - 16.731
     - 14.703
     - 2.028
   * - ss
     - 1.08
     - 11.883
     - 10.003
     - 1.880
   * - ss
     - 1.2
     - 14.309
     - 12.336
     - 1.973
   * - ss
     - 1.32
     - 16.209
     - 14.186
     - 2.024
   * - ff
     - 1.08
     - 14.233
     - 12.290
     - 1.943
   * - ff
     - 1.2
     - 15.956
     - 13.978
     - 1.978
   * - ff
     - 1.32
     - 17.362
     - 15.364
     - 1.999

The loss lies between 1.88 dB and 2.03 dB at every point, least at ss and
1.08 V and most at 1.32 V. On the first layout of the top cell it was
2.84 dB to 3.15 dB (note First schematic results of the mixer, section
5.1).


4 Extraction allowance
======================

The sizer holds the schematic gain at ss and 1.08 V at no less than 8 dB
plus the allowance of spec/mixer.toml (key allowance) and the gain at tt
and 1.0 V at no less than 7 dB plus its own allowance (key
allowance_1v0). Each allowance is the loss measured at its point plus
0.5 dB, and it never falls below 3 dB. ``make check-allowance`` takes the
schematic gain from the verified figures of the chosen trial in
design/sizing_trials.csv and the extracted gain from the sign-off run,
the gain row at ss and 1.08 V and the median of the 40 samples of the mc
bench at tt and 1.0 V. Its result on the sign-off run of be02e56 is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Point
     - Schematic (dB)
     - Extracted (dB)
     - Loss (dB)
     - Allowance (dB)
     - Bound on the loss (dB)
   * - ss, 1.08 V
     - 11.883
     - 10.003
     - 1.880
     - 3.0
     - 2.5
   * - tt, 1.0 V
     - 11.428
     - 9.559 (median)
     - 1.868
     - 3.0
     - 2.5

The measured losses plus 0.5 dB are 2.38 dB and 2.37 dB, below 3 dB, so
both allowances stay at 3 dB. ``make loss`` on the same layout
(design/extraction_loss.md) simulates the extracted top cell without
mismatch and gives 1.880 dB at ss and 1.08 V and 1.881 dB at tt and
1.0 V, within 0.02 dB of the two losses above. The sizing was run again from the spec with
the two keys, and the fresh search chose trial 546 again with a
byte-identical design/mixer.json (note Sizer of the mixer, section 5).
The losses of 2.84 dB and 2.86 dB measured on the first layout of the top
cell never raised the allowance, because the layout attempts of the note
Layout of the mixer cells, section 8, lowered the loss before the closure.
CI runs ``make check-allowance`` after every sign-off run, so a change of
layout or sizing that raises the loss above 2.5 dB at either point fails
CI until the allowance is raised to the new loss plus 0.5 dB and the
sizing is run again.


5 Monte Carlo samples
=====================

The mismatch rows run 40 fixed-seed samples at tt. Their figures on the
schematic and on the extracted top cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Row
     - VDD (V)
     - Schematic
     - Extracted
   * - lo_rf_isolation_mc
     - 1.08
     - 62.19 dB to 81.27 dB, worst in sample 40
     - 60.42 dB to 67.06 dB, worst in sample 24
   * - lo_rf_isolation_mc
     - 1.2
     - 62.58 dB to 81.67 dB, worst in sample 40
     - 60.78 dB to 67.40 dB, worst in sample 24
   * - lo_rf_isolation_mc
     - 1.32
     - 62.94 dB to 82.09 dB, worst in sample 40
     - 61.11 dB to 67.69 dB, worst in sample 24
   * - mc_yield_1v0, gain
     - 1.0
     - 11.376 dB to 11.492 dB, median 11.438 dB, least in sample 19
     - 9.491 dB to 9.621 dB, median 9.559 dB, least in sample 38
   * - mc_yield_1v0, offset
     - 1.0
     - 0.02 mV to 10.79 mV, largest in sample 4
     - 0.11 mV to 14.18 mV, largest in sample 24
   * - mc_yield_1v0
     - 1.0
     - 40 of 40 samples pass
     - 40 of 40 samples pass

Magic writes each finger of the extracted layout as a device of its own,
and each device draws its own mismatch, so sample N of the extracted top
cell is not the draw of sample N of the schematic. Sample 24 of the
extracted top cell gives both the lowest isolation at every supply and
the largest offset, 14.18 mV, 0.82 mV inside the 15 mV limit. The offset
is the figure of the mc row that lies closest to its limit, and the
500 samples of section 6 measure how often it is crossed.


6 Yield over 500 samples
========================

``make yield`` runs the mc bench on the flat RC extraction of the top cell
at tt and 1.0 V for the mismatch seeds 1 to 500, one ngspice run a seed
through the tool's pool, and judges each sample by the rule of the
mc_yield_1v0 row: a gain of at least 6 dB and an offset of at most 15 mV.
Seeds 1 to 40 are the samples of that row. ``make yield`` was started at
be02e56, and the sizer's branch was merged while the command started, so
its files name ee5fa78. The two commits have the same cells/, layout/,
benches/, signoff/ and yield command. Its result is listed in the following table
(design/yield.md, with every seed in design/yield.csv and the histograms
of gain and offset in design/yield.png).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Samples, passing
     - 500, 498
   * - Yield
     - 99.6%
   * - Lower bound of the yield, one-sided 95% Clopper-Pearson
     - 98.75%
   * - Least gain
     - 9.461 dB, seed 358
   * - Largest offset
     - 16.571 mV, seed 416
   * - Failing samples
     - seed 205 (offset 15.455 mV) and seed 416 (offset 16.571 mV)

Both failing samples miss the offset limit, and no sample comes within
3.4 dB of the gain limit. Every run settled and gave its figures. The
lower bound of 98.75% lies above the 0.9 of the mc_yield_1v0 row, which
judges the first 40 samples alone. The 40 samples that the run shares
with the sign-off run of be02e56 agree with signoff's post.log within
4.9e-6 dB in gain and 4.9e-5 mV in offset, against the 0.05 dB and 0.1 mV
that the command requires, which is the rounding of the six digits that
the post script prints. The run took 691 s on 8 cores (note Run time of
the benches, section 8).
