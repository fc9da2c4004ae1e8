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
the schematic figures of the present design.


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
