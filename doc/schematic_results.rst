=======================================
First schematic results of the mixer
=======================================

The full mixer of the hand sizing (design note Sizing of the mixer,
sections 6 to 8, now tests/cases/design_hand.json) was simulated at schematic level at all nine corner points
of the locked specification and with its Monte Carlo samples. The top cell
and the cells mixer_switch and mixer_load are not laid out yet, so every
row except gm_noise stands in signoff/pending for its extracted item, and
the figures below are those of the ROW/schematic items. They were taken
with RF = 1.61 kohm, before the RF study chose 1.50 kohm. The note RF study
and the gain prediction, section 4, lists the figures that moved with it.
The sizer has since replaced the hand sizing, and design/sizing.md gives
the schematic figures of the present design. Section 5 sets the figures of
the present design on its schematic beside those of the first layout of
its RC-extracted top cell, and sections 1 to 4 keep those of the hand
sizing. The note Extracted results of the mixer gives the figures of the
present layout.


1 Runs
======

Every figure comes from one of the following commands, run from the
project's root on the design of the commit that adds this note. Each
command runs all corner points and samples of its bench, and each table
line names the corner and supply of its run.

.. code-block:: sh

   signoff sim signoff/mixer.toml noise --schematic
   signoff sim signoff/mixer.toml gain --schematic
   signoff sim signoff/mixer.toml p1db --schematic
   signoff sim signoff/mixer.toml isolation --schematic
   signoff sim signoff/mixer.toml mc --schematic

The benches and their measurements are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Bench
     - Transient
     - Figures
   * - gain
     - -40 dBm at 2.44 GHz, LO on, 20 ns of settling and one IF period
       (120 ns)
     - gain.vcg_db and gain.idd_ma over the last IF period
   * - p1db
     - the reference at -40 dBm and six levels from -18.25 dBm to
       -10.75 dBm in steps of 1.5 dB, each 25 ns plus one IF period
     - p1db.pin_1db_dbm, interpolated and rounded down to 0.25 dB, and
       p1db.expansion_db
   * - isolation
     - RF source at zero amplitude, LO on, 20 ns plus 97 LO periods
       (59.92 ns)
     - isolation.lo_rf_db with the mean removed before the sum
   * - mc
     - the gain bench at 1.0 V in 40 fixed-seed samples
     - mc.gain_db, mc.offset_mv and mc.pass
   * - noise
     - none (``.noise`` at 10 MHz)
     - noise.vn_in_nv at the transconductor outputs

The post script ``python3 -m alymixsizer.measure BENCH`` reads the
waveforms that each deck writes, checks that every node voltage has settled
(its mean over the LO period that ends the settling time against the same
period one IF period, or 97 LO periods, later, under 1 mV) and prints the
figures. The P1dB gain is the IF amplitude over the source EMF, so that the
compression of the input is counted with that of the mixer.


2 Corner points
===============

The figures at the nine corner points are listed in the following table.
The supply current row applies at 1.2 V only. The gain bench prints the
current at every point, and the other lines are given for reference.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 12 14 12

   * - Corner
     - VDD (V)
     - Gain (dB)
     - Current (mA)
     - P1dB (dBm)
     - Expansion (dB)
     - Isolation (dB)
     - Noise (nV/rtHz)
   * - tt
     - 1.08
     - 13.67
     - 1.73
     - -14.25
     - 0
     - 111.8
     - 1.54
   * - tt
     - 1.2
     - 15.35
     - 2.17
     - -14.5
     - 0
     - 112.1
     - 1.42
   * - tt
     - 1.32
     - 16.72
     - 2.63
     - -14.75
     - 0
     - 112.2
     - 1.34
   * - ss
     - 1.08
     - 12.63
     - 1.32
     - -14.25
     - 0
     - 106.5
     - 1.70
   * - ss
     - 1.2
     - 14.64
     - 1.71
     - -14.75
     - 0
     - 106.7
     - 1.54
   * - ss
     - 1.32
     - 16.23
     - 2.12
     - -15.0
     - 0
     - 106.9
     - 1.44
   * - ff
     - 1.08
     - 14.61
     - 2.23
     - -14.25
     - 0
     - 118.7
     - 1.40
   * - ff
     - 1.2
     - 16.05
     - 2.73
     - -14.5
     - 0
     - 119.0
     - 1.32
   * - ff
     - 1.32
     - 17.24
     - 3.24
     - -14.75
     - 0
     - 119.1
     - 1.25

Every binding row is met on the schematic. The gain is lowest at ss and
1.08 V, 4.6 dB above the 8 dB row. The current at ff and 1.2 V is 2.73 mA,
9% inside the 3 mA row. P1dB lies between -15 dBm and -14.25 dBm, at least
5 dB above the -20 dBm row, and at ss and 1.08 V, the end that design
review R1 names, it is -14.25 dBm. No point shows gain expansion on the
grid. Without mismatch the isolation reads 106 dB to 119 dB, which is the
numerical floor of the matched schematic (design review R4), so the row
under mismatch below is the one that can fail.


3 Monte Carlo samples
=====================

The mismatch rows run 40 fixed-seed samples at tt. Their figures are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Row
     - VDD (V)
     - Result
   * - lo_rf_isolation_mc
     - 1.08
     - 58.74 dB to 83.59 dB, worst in sample 27
   * - lo_rf_isolation_mc
     - 1.2
     - 58.94 dB to 82.28 dB, worst in sample 27
   * - lo_rf_isolation_mc
     - 1.32
     - 59.10 dB to 82.45 dB, worst in sample 27
   * - mc_yield_1v0
     - 1.0
     - gain 12.18 dB to 12.40 dB, offset 0.02 mV to 15.72 mV, 39 of 40
       samples pass (0.975 against 0.9)

The one failing sample of mc_yield_1v0 is sample 27, whose offset of
15.72 mV is just over the 15 mV limit. The next largest offsets are
10.23 mV and 8.42 mV. The same sample gives the lowest isolation at all
three supplies, which points to one mismatch that both skews the
commutation and lets the LO through. The device behind it is not traced
yet.


4 Quarter-width fault
=====================

The fault nmos_w_quarter (tests/faults/nmos_w_quarter.patch) divides the
inverter NMOS width by four in design/mixer.json. On the schematic,
``signoff sim signoff/mixer.toml noise --schematic`` and ``signoff sim
signoff/mixer.toml gain --schematic`` of a copy with the patch applied and
``make netlist`` rerun gave 2.34 nV/rtHz of noise at ss and 1.08 V, over the
2 nV/rtHz row at three of the nine points, while the lowest gain fell only
to 10.21 dB, still inside its row. The catching row is therefore gm_noise,
the cheapest row of architecture section 6.2. In the whole ``signoff run
signoff/mixer.toml`` the faults check caught it by spec:gm_noise on the
extracted mixer_gm, at 2.36 nV/rtHz at ss and 1.08 V.


5 Present design on its first layout
====================================

The present design (design/mixer.json, trial 546 of the sizer) is laid out
in all four cells (note Layout of the mixer cells, section 6). This section
holds the figures of the first layout of the top cell, before the layout
attempts of that note, section 8, and the note Extracted results of the
mixer holds those of the present layout. Every
binding row is now judged on the RC-extracted top cell. The benches run at
a 20 ps step with the KLU solver (note Run time of the benches, section
4), and the noise bench loads the transconductor with the rest of the top
cell. The extracted figures come from the whole
``signoff run signoff/mixer.toml`` of the working tree that became the
commit which adds this section, which ended with SIGNOFF PASS. The
schematic figures come from the following commands on the same tree, one
after the other.

.. code-block:: sh

   signoff sim signoff/mixer.toml noise --schematic
   signoff sim signoff/mixer.toml gain --schematic
   signoff sim signoff/mixer.toml p1db --schematic
   signoff sim signoff/mixer.toml isolation --schematic
   signoff sim signoff/mixer.toml mc --schematic

Each figure below is the one that the bench's post script printed in the
run folder of its corner point or sample, under build/signoff/mixer/spec/
for the sign-off run and build/signoff/mixer.sim.BENCH/spec/ for the
schematic runs.


5.1 Corner points
-----------------

The gain and the supply current at the nine corner points are listed in
the following table, with the loss of gain through extraction. The supply
current row applies at 1.2 V only.

.. list-table::
   :header-rows: 1
   :widths: 9 9 16 16 14 18 18

   * - Corner
     - VDD (V)
     - Gain, schematic (dB)
     - Gain, extracted (dB)
     - Loss (dB)
     - Current, schematic (mA)
     - Current, extracted (mA)
   * - tt
     - 1.08
     - 13.08
     - 10.13
     - 2.95
     - 1.783
     - 1.717
   * - tt
     - 1.2
     - 15.11
     - 12.05
     - 3.06
     - 2.230
     - 2.153
   * - tt
     - 1.32
     - 16.73
     - 13.60
     - 3.13
     - 2.701
     - 2.612
   * - ss
     - 1.08
     - 11.88
     - 9.04
     - 2.84
     - 1.382
     - 1.329
   * - ss
     - 1.2
     - 14.31
     - 11.32
     - 2.99
     - 1.773
     - 1.711
   * - ss
     - 1.32
     - 16.21
     - 13.12
     - 3.09
     - 2.191
     - 2.120
   * - ff
     - 1.08
     - 14.23
     - 11.23
     - 3.01
     - 2.271
     - 2.185
   * - ff
     - 1.2
     - 15.96
     - 12.87
     - 3.09
     - 2.781
     - 2.682
   * - ff
     - 1.32
     - 17.36
     - 14.22
     - 3.15
     - 3.313
     - 3.199

Extraction takes 2.84 dB to 3.15 dB off the gain, least at 1.08 V and most
at 1.32 V, and 3.2% to 3.8% off the supply current. The loss at ss and
1.08 V is 2.84 dB, against the 2.3 dB that the three cells extracted under
the schematic top cell lost at the same point on the earlier sizing
(architecture section 4.3), so the top-cell wiring adds about 0.5 dB. The
P1dB rises by 1.25 dB to 1.75 dB, because less RF current reaches the
switch pairs. No point shows gain expansion on the P1dB grid, on the
schematic or after extraction. The noise rises by 0.082 nV/rtHz to
0.097 nV/rtHz, 4.6% to 7.8%, with the resistance and capacitance of the extracted wiring. The
contributions of single nets to it were not taken apart. Without mismatch the
extracted isolation reads 67.7 dB to 68.9 dB, well under the 103 dB to
115 dB of the matched schematic, which sits at its numerical floor (design
review R4). The extracted layout is not matched to that degree, so the
isolation row now has a figure of its own at every corner point, 27.7 dB
above its 40 dB limit.


5.2 Monte Carlo samples
-----------------------

The mismatch rows run 40 fixed-seed samples at tt. Their figures on the
schematic and after extraction are listed in the following table.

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
     - 62.31 dB to 68.08 dB, worst in sample 2
   * - lo_rf_isolation_mc
     - 1.2
     - 62.58 dB to 81.67 dB, worst in sample 40
     - 62.58 dB to 68.43 dB, worst in sample 2
   * - lo_rf_isolation_mc
     - 1.32
     - 62.94 dB to 82.09 dB, worst in sample 40
     - 62.82 dB to 68.73 dB, worst in sample 2
   * - mc_yield_1v0, gain
     - 1.0
     - 11.38 dB to 11.49 dB, median 11.44 dB, least in sample 19
     - 8.51 dB to 8.62 dB, median 8.58 dB, least in sample 1
   * - mc_yield_1v0, offset
     - 1.0
     - 0.02 mV to 10.79 mV, largest in sample 4
     - 0.14 mV to 11.72 mV, largest in sample 2
   * - mc_yield_1v0
     - 1.0
     - 40 of 40 samples pass (1.0 against 0.9)
     - 40 of 40 samples pass (1.0 against 0.9)

The worst isolation under mismatch is the same on the schematic and after
extraction, within 0.15 dB, so mismatch sets it and the layout adds
little. After extraction the spread of the samples narrows from 19 dB to
6 dB, because the systematic imbalance of the layout adds to the leak of
every sample. The offset is re-run on the extracted netlist by the mc
bench at 1.0 V, and its largest value rose from 10.79 mV to 11.72 mV,
3.28 mV inside the 15 mV limit. The median gain at 1.0 V falls by 2.86 dB
to 8.58 dB, 2.58 dB above the 6 dB of a passing sample.


5.3 Loss and worst point of each row
------------------------------------

The worst figure of each binding row is listed in the following table on
the schematic and after extraction, with its point.

.. list-table::
   :header-rows: 1
   :widths: 22 24 24 15 15

   * - Row (limit)
     - Schematic
     - Extracted
     - Loss
     - Margin after extraction
   * - conversion_gain (at least 8 dB)
     - 11.88 dB at ss, 1.08 V
     - 9.04 dB at ss, 1.08 V
     - 2.84 dB
     - 1.04 dB
   * - gm_noise (at most 2 nV/rtHz)
     - 1.788 nV/rtHz at ss, 1.08 V
     - 1.870 nV/rtHz at ss, 1.08 V
     - 0.082 nV/rtHz
     - 0.130 nV/rtHz
   * - p1db (at least -20 dBm)
     - -15.25 dBm at ss, 1.2 V and 1.32 V
     - -13.75 dBm at ss, 1.08 V to 1.32 V
     - -1.5 dB (a gain)
     - 6.25 dB
   * - supply_current (at most 3 mA)
     - 2.781 mA at ff, 1.2 V
     - 2.682 mA at ff, 1.2 V
     - -0.099 mA (a gain)
     - 0.318 mA
   * - lo_rf_isolation (at least 40 dB)
     - 103.6 dB at ss, 1.08 V
     - 67.7 dB at ss, 1.08 V
     - 35.9 dB
     - 27.7 dB
   * - lo_rf_isolation_mc (at least 40 dB)
     - 62.19 dB in sample 40 at 1.08 V
     - 62.31 dB in sample 2 at 1.08 V
     - -0.12 dB (a gain)
     - 22.31 dB
   * - mc_yield_1v0 (at least 0.9)
     - 1.0
     - 1.0
     - none
     - 0.1

Every binding row is met after extraction at every corner point and in
every sample, and none stands in signoff/pending. The gain keeps the
smallest margin, 1.04 dB at ss and 1.08 V. Architecture section 4.3 sets
the extraction allowance of the sizer, 3 dB until the extracted top cell
is measured, to the loss measured at ss and 1.08 V and at tt and 1.0 V
plus 0.5 dB. The losses measured here are 2.84 dB and 2.86 dB (the median
gain of the mc samples against the sizer's 11.44 dB), so the allowance
becomes 3.34 dB and 3.36 dB. The schematic gains of the committed design,
11.88 dB at ss and 1.08 V and 11.44 dB at tt and 1.0 V, clear 8 dB and
7 dB by more than that. The sizer still holds the 3 dB allowance, and the
raised allowance, with the check of the extracted loss in CI, belongs to
the closure after extraction, which is not done in this section.

In the same sign-off run the fault nmos_w_quarter was caught by the
gm_noise row on the extracted top cell, at 2.59 nV/rtHz at ss and 1.08 V
with six of the nine points over 2 nV/rtHz, and rf_short_layout was caught
by the lvs check of mixer, which found rf_p joined to the net of the
inverter's output.
