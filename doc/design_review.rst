=================================
Design review of the folded mixer
=================================

The design under review is the double-balanced folded down-conversion mixer
of the 2.4 GHz wake-up receiver on IHP SG13G2, in which two self-biased CMOS
inverters drive an NMOS switch quad through cap_cmim coupling capacitors and
rppd loads deliver a differential IF of 10 MHz. The plan is the architecture,
and the limits are the locked specification of architecture section 3.


1 Basis of the findings
=======================

The findings came from a reading of the plan against the specification,
made before design work started. Each case was worked at concrete values by
hand, with the schematic probes of architecture section 4.1 and three short
ngspice operating-point and AC runs of the inverter pair. Those runs are no
part of the project, and the table names the probe or run behind the key
simulated values that it quotes.

Findings R1 to R9 came from the first reading. R10 and R11 came from a
second reading of the plan after the first extracted cell, and R12 to R16
from a reading of the rewritten run-time budget (architecture section 4.5)
against the budgets, and R17 from the first schematic of the full mixer.
R18 to R21 came from a reading of the changed sections 4.3, 4.5 and 5.2
after the extracted transconductor was run with the LO on, and R22 from a
reading of the change of section 5.3 that followed the re-sizing check
failing on a second host. R25 and R26 came from a reading of sections
4.1 and 4.3 once the extracted top cell had been measured. Each fix
tightens the plan or the specification, and no
limit was eased. Section numbers refer to the architecture unless another document
is named.


2 Findings
==========

The findings are listed in the table below with the failing case, its
severity, the fix and the test or run that covers it, or the pending row of
signoff/pending that holds it until its part is built. R1 to R9 stand most
serious first, and R10 to R26 follow them in the order of their reading.
R23 and R24 belong to the noise-figure bench, which is not built yet, and
are left out of the table until it is.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Switch pairs clip below the P1dB row
     - The first plan gave the switch quad 0.15 mA, about 75 uA per pair,
       and treated the switches as nearly unbiased. A pair clips once the
       peak RF current arriving through Cc exceeds its DC current, and it
       has lost 1 dB of fundamental at about 1.5 times that current. At
       -20 dBm from the 100 ohm source (44.7 mV peak EMF on each pin) an
       AC run at tt put 0.238 mA peak into each switch source node, 3.2
       times the DC current. By the 1.5 times rule that places P1dB near
       -27 dBm. Hand estimates gave -23 dBm to -28 dBm at ff and 1.2 V, and
       -20.4 dBm at ss and 1.08 V with the budgeted current.
     - High
     - The premise of near-zero switch bias is dropped (section 1). The
       sizer keeps the DC current of each pair at 0.75 times the arriving
       peak RF current or more at each corner and supply, with ff at
       1.32 V and ss at 1.08 V as the binding ends. It weighs more switch
       current against a smaller arriving current with a larger RL
       (section 4.2). The quad budget is raised to 0.4 mA (section 4.1).
     - The first hand sizing of the full mixer meets the rule at every
       corner point, worst at ss and 1.32 V with the arriving peak 1.20
       times the pair current against the bound of 1.333 (design note
       Sizing of the mixer, section 7). The P1dB bench runs at all nine
       corner points on the schematic and reads -14.25 dBm at ss and
       1.08 V and -15 dBm at worst (First schematic results of the mixer,
       section 2). The sizer judges the rule in every trial at ff and
       1.32 V and at ss and 1.08 V, and tests/test_sizing.py holds it just
       inside and just past its bound at both ends. The sized design meets
       it at all nine corner points of the schematic verification, worst
       0.778 at ss and 1.32 V (design/sizing.md section 3), and its P1dB
       reads -15.75 dBm at worst on the schematic in the whole sign-off run
       of that landing. Row p1db stands in signoff/pending for its
       extracted item until the top cell is laid out.
   * - R2 The current and noise rows do not close at the probed point
     - The Rdd probe of section 4.1 draws 3.47 mA at ff and 1.2 V, above
       the 3 mA row before the quad and bias are counted. Scaled to the
       2.2 mA transconductor budget it gives 1.87 nV/rtHz to
       1.93 nV/rtHz at ss and 1.08 V once the noise of RF is added, which
       is only 3% to 6% inside the 2 nV/rtHz row. The current spread
       between the two corners is also at least 2.5 times, not the 2.2
       times the plan assumed, because the same widths without Rdd would
       draw 1.39 mA at ss and 1.08 V.
     - High
     - The inverter feed becomes a design variable, either Rdd or a PMOS
       current source mirrored from the replica branch. The sizer searches
       it together with the widths and a length from 0.13 um to 1 um, with
       fT at least twice f_rf at ss, and must show a point that meets both
       rows with margin before layout (section 4.1). A row that cannot be
       met goes through the three recorded attempts of the specification.
     - design/sizing.md gives the worst-corner current and noise with
       their margins. No trial with the Rdd feed closed current and noise
       together with fT of at least twice f_rf at ss, which is recorded as
       the first of the three attempts (note Sizer of the mixer, section
       5). The fallback design closes current and noise with margin and
       leaves the fT rule unmet at 1.94 GHz. Row supply_current reads
       2.78 mA at ff and 1.2 V on the schematic, and row gm_noise read
       1.86 nV/rtHz at ss and 1.08 V on the RC-extracted mixer_gm in the
       whole sign-off run of the re-sizing to trial 546 (project commit
       899c52d). The PMOS current-source
       feed is not built and stays for the second attempt.
   * - R3 The gain prediction leaves out the output capacitance
     - The plan divided the RF current between ROUT, RB, Cp and the switch
       1/gm only. At 2.44 GHz the inverter output also carries Cgd with its
       Miller factor and the drain junctions, 0.2 pF to 0.4 pF, which is as
       large as ROUT in parallel with RF or larger. For the probed pair the
       plan's division predicted 18.2 mS of switch current per volt where
       an AC run gave 11.2 mS, a prediction 4.2 dB high. Hand estimates
       gave errors of 1.4 dB to 7.5 dB. The prediction check would then
       fail a correct design, and the doubled-gm fault could not be shown,
       because its check must first pass on a clean copy.
     - High
     - The division is computed from complex admittances at f_rf, with the
       capacitances taken from the device tables at the operating point.
       The bare square-wave formula is printed beside it (section 4.3).
     - The device tables hold cgd, cdg and cdb, and the division of
       alymixsizer/equations.py takes them at the operating point
       ("Device tables and mixer equations", sections 2 and 4). The test
       tests/test_equations.py compares it with one AC run of an inverter
       of the widths of mixer_gm into Cc, RB, Cp and a resistor for the
       switch input at 2.44 GHz: the division was 0.19 dB from the run and
       the bare formula 5.28 dB (same document, section 5). make
       check-prediction holds the divided prediction of the full mixer at
       tt and 1.2 V against the gain bench on the schematic within 1.5 dB:
       16.23 dB against 15.31 dB, with the bare formula at 23.86 dB (RF
       study and the gain prediction, section 3). The fault
       doubled_gm_prediction, which doubles gm in the prediction, is
       caught by it in the whole sign-off run.
   * - R4 The isolation row cannot fail without mismatch
     - Exchanging lo_p with lo_n together with if_p and if_n leaves the
       switch source nodes unchanged. With zero RF those nodes carry only
       even LO harmonics, and the LO fundamental at rf_p and rf_n sits at
       the numerical floor. After extraction only routing asymmetry is
       left, and 2 fF from lo_p to rf_p gives about 61 dB. A design with
       RF = 100 ohm would pass, although Folded mixer for a 60 GHz
       receiver, section 2.1 (Fig. 3b), shows it below 40 dB under
       mismatch.
     - Medium to high
     - The locked specification gains the binding row lo_rf_isolation_mc,
       which takes 40 fixed-seed samples at tt and 1.08 V, 1.2 V and
       1.32 V and requires 40 dB in each sample (section 3). The row adds
       a limit and relaxes none.
     - Row lo_rf_isolation_mc, read by the isolation bench at 40 samples
       and three supplies, 58.7 dB at worst on the schematic (First
       schematic results of the mixer, section 3). The test
       tests/test_mixer_benches.py holds the transient figure against an
       AC run of the LO-to-RF transfer with the switches at their
       operating point, with 20 fF added from lo_p to rf_p so that the
       matched quad does not cancel it: 41.32 dB against 41.58 dB at tt
       and 1.2 V, within the 3 dB of the test. The RF study runs the same
       40 samples at the three supplies for ten values of RF from 100 ohm
       to 3 kohm and finds 56.1 dB at worst, at 100 ohm. Its figure is held
       against an AC analysis of the same sample with the switches at
       their bias: within 0.02 dB with a 10 mV LO, and 6.39 dB below the
       transient figure with the bench's 0.3 V LO, which misses the 6 dB
       asked of that comparison and is a listed miss (RF study and the
       gain prediction, sections 1 and 2).
   * - R5 The P1dB bench misses its resolution and run-time caps
     - A bisection with one reference point, two bracket ends and five
       halvings spans only 8 dB at 0.25 dB resolution, and a search over
       12 dB to 20 dB needs 9 to 11 transients. At the 45 ms to 75 ms per
       simulated ns that the plan expected after extraction, eight
       transients of 150 ns take 54 s to 90 s per corner point, against
       the 60 s the plan then allowed. The binding benches alone came to
       19 min to 31 min on one core before DRC, LVS, extraction and faults.
     - Medium
     - P1dB is read on a fixed grid of at most seven drive levels within
       4 dB of the sizer's prediction and interpolated to 0.25 dB. Each
       transient lasts the settling time plus one IF period. The bench
       counts are set from the cost per simulated ns of the first extracted
       cell, on the assumption that signoff runs benches one at a time
       (section 4.5).
     - The cost per simulated ns of mixer_gm is measured in the present
       work and given in the note Run time of the benches, section 1.3, and
       CI prints the wall time of the sign-off run with the core count.
       After RC extraction it is 363 ms/ns on one thread (alymixsizer
       runtime on the extracted netlist), five to eight times the cost
       that the plan expected, so the bench counts of the full mixer must
       be set from the measured figure. The P1dB bench runs the reference
       at prf_ss_dbm and six levels 1.5 dB apart, 3.75 dB at most from
       its centre_dbm of -14.5 dBm, the P1dB predicted by hand in design
       note Sizing of the mixer, section 7, each for 25 ns of settling and
       one IF period. It interpolates the
       1 dB crossing on a straight line in dB, rounds it down to 0.25 dB
       and fails when the curve never reaches 1 dB on the grid or has
       already passed it at the lowest level; tests/test_measure.py holds
       those cases.
   * - R6 The sizing would differ between machines
     - With trials spread over a pool of nproc workers, each TPE suggestion
       depends on which trials have already finished. The 2-core CI machine
       and an 8-core machine would then size different designs, and
       sign-off would judge a design other than the committed one.
     - Medium
     - Optuna trials run one at a time, and only the corner runs inside a
       trial use the pool, with their results joined by corner name. CI
       re-sizes and fails on any difference from the committed
       design/mixer.json (section 5.3).
     - tests/test_sizing.py sizes a short spec with one and with two
       workers and requires byte-identical files. ``make check-size`` in CI
       replays the committed search record (R22) and compares
       design/mixer.json, design/sizing.md and the record itself. The BLAS
       thread count and the numpy, scipy and optuna releases are fixed as
       well (note Sizer of the mixer, section 4).
   * - R7 The noise bench source removes the self-bias or reads high
     - A DC-coupled ideal source holds the gate at the source's DC level
       and turns the NMOS off. A 10 pF coupling capacitor is 1.59 kohm at
       10 MHz against an input impedance of 165 ohm to 218 ohm and reads
       the noise 2.1 dB high. A design at 1.87 nV/rtHz would read
       2.39 nV/rtHz and fail the 2 nV/rtHz row.
     - Medium to low
     - The noise definition requires bench coupling of at least 1 nF
       (section 2). The noise bench of mixer_gm drives rf_p and rf_n from
       an ideal differential source through 1 nF on each pin, set by the
       parameter ccoup.
     - tests/test_noise_bench.py scales ccoup by 10 and checks that the
       reading at 10 MHz moves by less than 0.1 dB. The test came with
       the transconductor cell and runs on the bench as it now stands,
       with the rest of the mixer as the load of mixer_gm.
   * - R8 The noise figure bench is not repeatable
     - An ngspice transient carries no device noise, a deck cannot place
       sources inside the extracted cell, and trnoise does not repeat.
       Because a 60 s record holds only 8 to 13 IF periods, the result
       scatters by about 1.2 dB at one sigma, and a correct bench would
       fail a 1.5 dB comparison in about one run in five.
     - Low (stretch row dsb_nf)
     - A command bench inserts trrandom sources, which repeat, into the
       extracted netlist. It averages over a band and record whose product
       is at least 30 and takes the comparison tolerance from the
       chi-squared interval at that count (sections 2 and 6.3).
     - The noise-figure bench issue (trrandom command bench) compares the
       figure with a hand estimate from the .noise contributions. It is not
       built yet and stands as todo:bench:dsb_nf.
   * - R9 The acceptance values are truncated
     - With gm = 48.31 mS and ROUT = 105.4 ohm the inverse of Zin gives
       46.897 ohm and 503.787 ohm for 25 ohm and 100 ohm. A test of
       equality at two decimals against 46.89 ohm and 503.78 ohm would
       fail.
     - Low
     - The acceptance test compares within 0.01 ohm (section 6.3).
     - tests/test_equations.py compares the RF of 25 ohm and 100 ohm
       with 46.89 ohm and 503.78 ohm within 0.01 ohm and round-trips the
       inverse through the forward formula.
   * - R10 The crossing study can count a dead mixer as closed
     - The crossing study of section 6.4 runs only the shortest bench of
       each cell, and for the top cell that is the isolation bench. A
       mixer whose switch pairs are starved (ff MOS with res_wcs) or barely
       conduct (ss at -40 C and 1.08 V) lets less LO reach the RF pins and
       passes isolation. The study would then count a failing corner as
       closed.
     - Medium
     - At each crossing the study runs the gain bench with its supply
       current and the P1dB bench on the top cell, and the noise bench on
       mixer_gm. The isolation bench is run in addition to these.
     - The crossing study is not built yet. Until it is, the rule stands in
       the pending row todo:study:crossings of signoff/pending.
   * - R11 Extracted benches cost five to eight times the plan's figure
     - The RC-extracted mixer_gm costs 363 ms per simulated ns against
       6.2 ms/ns on its schematic, where the plan assumed 45 ms/ns to
       75 ms/ns. The 30210 ns of extracted transients in a full sign-off
       run would then cost about 10970 core-s, 91 min on 2 cores, against
       a CI that must end within 60 min.
     - High (budget)
     - Section 4.5 counts the budget in core-seconds, 3000 core-s of
       extracted transients, caps the extracted top cell at 99 ms/ns with
       the LO on, and orders six levers from the time step to an own
       finger-merged extracted netlist.
     - The cost per ns of mixer_gm is in the note Run time of the
       benches, section 1.3, and the 2-core fresh-clone CI run with its
       command and wall times is in section 3 of that note. The cost with
       the LO on is 29.4 ms/ns on the top-cell schematic (gain deck at tt
       and 1.2 V with a 10 ps step, median of three runs, recorded with
       project commit 7b0b172). On the extracted cells it needs the layouts of the
       quad and the top cell, which the rows todo:cell:mixer_switch and
       todo:cell:mixer hold.
   * - R12 The isolation window leaks the DC level and left out settling
     - A 40 ns window holds 97.2 LO periods, so the 0.5 V DC level of the
       rf pins leaks about 1.9 mV into the 2.43 GHz sum. A design with
       1.2 mV of true leakage (48 dB) would read 39.7 dB and fail. The
       budget table also counted 40 ns per run with no settling.
     - High
     - The window is 97 LO periods (39.92 ns) after the settling time, the
       mean is removed before the sum (section 2), and the budget counts
       settling plus window.
     - The isolation bench sums over the 97 LO periods that follow 20 ns
       of settling and removes the mean first. Its AC cross-check is the
       test of R4, and tests/test_mixer_benches.py reads a 3 mV LO tone
       on a 0.6 V level from an ngspice record within 0.5%.
       tests/test_measure.py shows that over a part period the plain sum
       reads the level into the tone and the sum with the mean removed
       does not.
   * - R13 The noise-figure bench was missing from the budget
     - signoff measures the stretch row dsb_nf in every full run. At 3
       corners with a band-times-record product of at least 30 (R8) it
       simulates 3150 ns to 9150 ns, 3 min to 9 min on 2 cores that the
       budget table did not hold.
     - Medium
     - The table counts the nf bench at a 30 MHz band and a 1 us record,
       and its cost per ns is measured with the noise sources inserted.
     - The 2-core CI run once the nf bench exists. It is not built yet and
       stands as todo:bench:dsb_nf.
   * - R14 The finger lever was overstated and the cost was measured without
       the LO
     - mixer_gm already uses 5 um fingers, so the lever of "5 um to 10 um"
       halved only today's device count. The 363 ms/ns figure came from a
       bench at -40 dBm with no LO, where commutation would add Newton
       iterations and may hold the step below 20 ps.
     - Medium
     - The finger lever names 10 um and 20 um fingers against today's
       5 um, and the cost is measured with the LO at lo_vpk and the RF at
       prf_ss_dbm, on the top-cell schematic and on the first extracted
       quad.
     - The cost with the LO at lo_vpk and the RF at prf_ss_dbm is
       29.4 ms/ns on the top-cell schematic (gain deck at tt and 1.2 V
       with a 10 ps step, recorded with project commit 7b0b172), 4.7 times
       the 6.2 ms/ns of the transconductor schematic without LO (Run time
       of the benches, section 1.3). The extracted quad is not drawn yet, and the row
       todo:cell:mixer_switch holds that measurement.
   * - R15 The settling check could not pass and did not bound drift
     - The means over two consecutive half-periods differ by up to 0.38 V
       on the AC-coupled switch gates at 0.3 V of LO, so no settling time
       passes a 1 mV limit, and the check said nothing about drift inside
       the window or at the 1.0 V Monte Carlo samples.
     - Medium
     - The check compares each coupled node's mean over one LO period at
       the end of settling with the same interval 100 ns later (97 LO
       periods for isolation), under 1 mV, at every point and sample that
       a bench runs.
     - Every transient bench checks each node voltage it writes, and a
       drift of 1 mV or more voids the run. tests/test_mixer_benches.py
       runs a deck with an RC drift of 20 ns that must fail and one with
       pure tones that must pass, and tests/test_measure.py holds the
       1 mV limit just inside and just past it. The settling times (20 ns
       for the gain, Monte Carlo and isolation benches, 25 ns for P1dB)
       are the shortest of a 5 ns grid that passed at every point and
       sample (Run time of the benches, section 5).
   * - R16 The fault line counted a transient for an LVS fault and left the
       catching row open
     - rf_short_layout is caught by LVS and runs no transient, while
       nmos_w_quarter, whose catching row was left to simulation, would
       simulate 6000 ns to 6750 ns if that row were mc_yield_1v0 or p1db,
       and its build remakes and re-extracts every cell.
     - Low
     - nmos_w_quarter is caught by the cheapest row that catches it with
       margin, gm_noise first and conversion_gain next (section 6.2).
       Builds and re-extraction of faults are measured on 2 cores within
       the 10 min of the sign-off step that are not transients.
     - The faults check of signoff with the row named in each [[fault]]
       entry. nmos_w_quarter is listed with fails = "spec:gm_noise" and is
       caught at 2.36 nV/rtHz at ss and 1.08 V on the extracted mixer_gm,
       while its lowest gain stays inside the gain row (First schematic
       results of the mixer, section 4). todo:fault:rf_short_layout holds
       the other.
   * - R17 The switch-current rule is read with the LO off
     - The rule of section 4.2 compares the peak arriving RF current with
       the DC current of a pair, and the sizer can only take that current
       from the tables, with the LO off. With the LO on, commutation
       rectifies part of the LO at the common sources and the mean pair
       current rises by about 40% (188 uA to 261 uA at tt and 1.2 V). A
       P1dB predicted from the LO-off current was 3 dB below the bench,
       and the quad draws 0.59 mA at ff and 1.2 V against its budget line
       of 0.4 mA.
     - Low
     - The rule stays on the LO-off current, which errs on the safe side.
       The P1dB grid is centred on a prediction from the LO-on current of
       the gain bench, and the total current, which the row judges, is
       read with the LO on. The margin line of the current budget holds
       the excess of the quad.
     - The sizer models the rectified current, the mean pair current over
       32 phases of the LO period, and its supply current agreed with the
       gain bench within 0.2% at ff and 1.2 V (2.785 mA against 2.781 mA,
       design/sizing.md section 5). The switch-current rule stays on the
       LO-off current.
   * - R18 The 2-core CI would pass 60 min between the top cell and the
       closure
     - With levers 1 and 3 alone, the 24635 ns of the full sign-off run at
       the 166 ms/ns of the transconductor alone take 4089 core-s, 34 min
       on 2 cores, before the top cell adds its own devices. The plan had
       put off the finger-width lever to the closure after extraction.
     - High (budget)
     - Lever 2 moves before the top cell. The tables gain the finger-width
       axis, the sizer chooses the finger width within the gate-resistance
       bound, and mixer_gm is redrawn with it (section 9, step 4). No
       landing may bring the 2-core CI to 60 min or more.
     - The sizer judges the fingers of mixer_gm at 120 or fewer and the
       gate-resistance noise at 0.5 nV/rtHz or less, both tested just
       inside and just past the bound. The sized mixer_gm has 58 fingers of
       20 um and passes DRC, LVS and PEX in the whole sign-off run. Its
       extraction on the tree of project commit 0561e1d held 58 MOS
       instances, 340 wire resistors and 117 capacitors, and with the rest
       of the mixer at schematic level it cost 73.4 ms/ns in the gain deck
       at tt and 1.2 V with a 20 ps step and KLU (recorded with project
       commit 567e0e3). The 2-core CI of 0561e1d took 712.6 s.
   * - R19 The 1.0 V gain guard had no extraction allowance
     - A design at the 7 dB median guard at tt and 1.0 V keeps about
       5.3 dB after the 1.7 dB that the extracted transconductor alone
       costs, so fewer than half of the 40 samples reach 6 dB and
       mc_yield_1v0 reads at most 0.5.
     - High
     - The guard is 7 dB plus the extraction allowance, 3 dB until the
       extracted top cell is measured (sections 4.3 and 4.4).
     - tests/test_sizing.py holds the guard at 10 dB, just inside and just
       past it. The sized design reads 11.43 dB at tt and 1.0 V on the
       schematic (design/sizing.md section 3). On the extracted top cell
       the mc bench gives a median gain of 8.58 dB at tt and 1.0 V, and all
       40 samples pass (note First schematic results of the mixer,
       section 5.2).
   * - R20 The table row left out the capacitances and their finger-width
       dependence
     - The division of section 4.3 needs Cgd and the drain capacitances,
       without which it predicts 1.4 dB to 4.9 dB high. The drain
       perimeter per width changes with the finger width, so a
       capacitance read at 5 um fingers is wrong at 10 um.
     - Medium
     - The tables hold Cgg, Cgs, Cgd, Cdg and Cdb per width, and the
       finger-width axis of 5, 10 and 20 um covers every quantity.
     - tests/test_tables.py holds a lookup at 10 um fingers against a
       direct operating point of a device drawn with 10 um fingers at
       architecture section 5.2's point, for ID, gm, gds, cgg, cgd, cdb,
       sid and sfl, and the ID/W of all three finger widths against that
       section (note Device tables and mixer equations, section 5).
   * - R21 Figures and gates of the change disagreed with the rest of the
       plan
     - The tt loss was quoted at a step other than the one stated, the
       lever gate named an isolation allowance that lever 1 did not have
       and left out the KLU solver's own test, and section 4.2 still asked
       for a gain product of 2.51, the bare 8 dB.
     - Low
     - Each figure names its step and solver, each lever has its own test
       at its own corners, and section 4.2 asks for 3.55 (11 dB) while the
       allowance is 3 dB.
     - The sizer holds the gain at 8 dB plus the 3 dB allowance, 11 dB,
       tested just inside and just past. The cost of the redrawn mixer_gm
       in R18 names its step and solver, and the shift tests of levers 1
       and 3 are given in the note Run time of the benches, section 4.
   * - R22 Rounding does not make the search the same on every host
     - TPE follows the exact order of its objective values. On a host with
       AVX-512 the sizer gave trial 570 where the committed sizing held
       trial 573, in every repeat, because the last bits of what ngspice
       and the models return differ between hosts. A figure of
       1.72449999999 on one host and 1.72450000001 on another rounds to
       1.724 and 1.725, so rounding moves the boundary and does not remove
       it, and a test that perturbs a value by one part in 10^12 passes
       while the hosts still differ.
     - High
     - The sizer commits its search record, design/sizing_trials.csv, and
       CI replays it (section 5.3). TPE is fed the committed objective
       values, each suggestion must equal the committed parameters, each
       recomputed figure must lie within a stated relative tolerance of
       the committed one, and the choice is made from the committed
       figures with ties broken by trial number. The tolerance comes from
       a perturbation at several times ngspice's own noise on this host
       (note Sizer of the mixer, section 4). numpy is held to its baseline
       kernels, because with its AVX-512 kernels off the sampler's
       suggestion at trial 10 moved in its last bits.
     - ``make check-size`` in CI replays the record and compares the
       design, the report and the record byte for byte.
       tests/test_record.py replays a short sizing with a search figure
       and a verified figure just inside the tolerance, which passes with
       the same files, and fails on a figure just outside it in the first
       and the second search and in the verification, each naming its
       trial, on a changed parameter, on an objective that its figures do
       not give, and on a missing or garbled record.
   * - R25 The extraction allowance is measured on the design that it
       replaces
     - The loss L1 is measured on design D1, and the sizing with L1 plus
       0.5 dB ends on design D2, whose other widths give another output
       capacitance. Nothing bounds its loss L2 by L1 plus 0.5 dB, and a
       row met on D1 can fail on D2.
     - Medium
     - Each of the two gain judgements has its own allowance in
       spec/mixer.toml, the loss measured at its point plus 0.5 dB, and
       neither falls below 3 dB. CI checks after every sign-off run that
       the committed design's extracted gain lies within its allowance
       less 0.5 dB of its schematic gain at ss and 1.08 V and at tt and
       1.0 V (section 4.3).
     - ``make check-allowance`` in CI. tests/test_allowance.py holds a
       loss of 2.50 dB (passes) and 2.51 dB (fails) at each point, each
       point against its own allowance in both orders, the floor of 3 dB
       just past, and a sign-off output without report.json, with a
       garbled one, without either gain, without a sample or with values
       of another run, each of which fails. On the sign-off run of
       be02e56 the losses are 1.880 dB and 1.868 dB against the bound of
       2.5 dB (note Extracted results of the mixer, section 4).
   * - R26 With fT as a guide only, the input at 2.44 GHz is judged by
       nothing
     - At an fT of 1.93 GHz the gate susceptance at 2.44 GHz is 1.26
       times gm before the Miller capacitance, so the Zin of the
       feedback-resistor equation is not what the driving stage sees, and
       no binding row reads the input.
     - Medium
     - No bound is set, because the specification defines the gain at the
       pins and holds no input match. The sizer reports the input
       impedance at 2.44 GHz at ss and 1.08 V and the gain from the source
       EMF beside the gain at the pins.
     - tests/test_zin.py holds the sizer's impedance of each pin,
       18.1 - j54.2 ohm, against an AC analysis of the committed top cell,
       19.9 - j58.7 ohm, 7.8% apart against 10% (note Sizer of the mixer,
       section 3). The EMF-to-pin division is 3.65 dB at ss and 1.08 V
       (design/sizing.md section 3).


3 Coming work
=============

The work that covers the open findings is grouped in the table below, with
the pending rows that each item closes.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 24

   * - Work
     - Content
     - Findings
     - Pending rows
   * - Transconductor cell
     - The transconductor cell mixer_gm, its noise bench with 1 nF coupling
       (ccoup), the coupling test, the cost per simulated ns in the note
       Run time of the benches and the sign-off run time printed by CI.
     - R2, R5, R7
     - mixer:spec:gm_noise, todo:cell:mixer_gm (both closed)
   * - Device-table and equations issue
     - The gm/ID, gm/gds, ID/W and fT tables with cgd, cdg and cdb, the
       input impedance, its inverse, the square-wave gain, the current
       division, and the equations test within 0.01 ohm.
     - R3 (division), R9
     - todo:tool:tables, todo:tool:equations (both closed)
   * - Full-mixer schematic issue
     - The switch quad, loads, coupling and LO bias, with the gain, P1dB,
       isolation and Monte Carlo benches at schematic level, the isolation
       window, the settling check, the cost with the LO on and the
       quarter-width fault.
     - R1, R2, R4, R5, R12, R14, R15, R16, R17
     - todo:fault:nmos_w_quarter (closed); the mixer:spec rows narrowed to
       their extracted items
   * - Layout of the full mixer
     - The layouts of mixer_switch, mixer_load and the top cell, their
       extraction, the RF-short fault caught by LVS, and the builds and
       re-extraction of faults measured on 2 cores.
     - R11, R14, R16
     - todo:cell:mixer_switch, todo:cell:mixer_load and todo:tool:router
       (closed), todo:cell:mixer, todo:fault:rf_short_layout, and the
       extracted items of the six mixer:spec rows
   * - Own layout checks
     - The guard-ring and common-centroid checks and the LU.b and
       wide-metal spacing script on the GDS of every cell, with the faults
       guard_ring_removed and centroid_broken.
     - none
     - todo:check:structure, todo:check:rules,
       todo:fault:guard_ring_removed, todo:fault:centroid_broken (all
       closed)
   * - RF study and gain prediction
     - The RF trade study with its AC cross-check, the divided gain
       prediction against the schematic gain, and the doubled-gm fault.
     - R3, R4
     - todo:tool:rf_study, todo:check:prediction,
       todo:fault:doubled_gm_prediction (all closed)
   * - Sizer issue
     - Worst-corner sizing with the feed as a variable, the switch-current
       rule, sequential trials and the re-sizing comparison in CI, with the
       finger-width axis of the tables and mixer_gm redrawn at the chosen
       finger width.
     - R1, R2, R6, R17, R18, R19, R20, R21, R22
     - todo:tool:sizer (closed); the current-source feed stays for the
       second attempt of R2
   * - Closure after extraction
     - The two extraction allowances with the check of the extracted loss
       in CI, the input impedance and the gain from the EMF in the
       sizer's report with the AC check, the results after extraction and
       the 500-sample yield run.
     - R25, R26
     - todo:run:yield (closed)
   * - Noise-figure bench issue
     - The trrandom command bench, its comparison with the .noise hand
       estimate, and its cost per ns with the sources inserted.
     - R8, R13, R23, R24
     - todo:bench:dsb_nf
   * - Crossing study
     - The gain, supply current, P1dB and noise benches at each crossing,
       with isolation in addition.
     - R10
     - todo:study:crossings

The specification rows in the table gate sign-off on extracted netlists.
They close only after the layout and structure-check issues and the closure
at all corners.
