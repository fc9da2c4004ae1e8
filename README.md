# alymixsizer

alymixsizer sizes, draws and signs off the folded down-conversion mixer of a 2.4 GHz wake-up receiver on IHP SG13G2. A differential RF signal drives two self-biased CMOS inverters, each with an rppd feedback resistor, whose output currents are AC-coupled through cap_cmim capacitors into an NMOS switch quad with rppd loads. The switch quad and the transconductor share no DC path, so each is biased on its own. The tool sizes the mixer from a spec file, the device tables and the equations, writes the cell netlists, draws the cells with KLayout and proves them in ngspice, DRC, LVS and extraction at the process corners.

## 1 Status

The full mixer is built and laid out: the transconductor cell mixer_gm, the switch quad mixer_switch, the load pair mixer_load and the top cell mixer with the coupling, the LO bias and the replica. The sizer (`make size`, note Sizer of the mixer) writes its sizing in design/mixer.json, the report design/sizing.md and its search record design/sizing_trials.csv from spec/mixer.toml, with RF from the RF study. `make check-size` replays that record on the host, holds each recomputed figure within a measured tolerance of the committed one and requires the same design and report byte for byte (note Sizer of the mixer, section 4). No design with the Rdd feed closes the current and noise rows together with fT of at least twice f_rf at ss, which is the first of the specification's three recorded attempts. The design written closes every other judgement and leaves fT unmet at 1.94 GHz. The netlists in cells/ are generated from the sizing file. mixer_gm is laid out at the sizer's 20 um fingers, the switch quad and the load pair are laid out in common centroid with their dummies, and the top cell places them with the capacitors, the resistors and the replica, every net wired by the project's own grid router, with the RF path drawn as two mirrored halves (note Layout of the mixer cells). All four cells pass DRC, LVS and PEX in `signoff run signoff/mixer.toml`, and every binding row is met on the RC-extracted top cell at all nine corner points and in its Monte Carlo samples, with the smallest margin, 2.00 dB, in the gain at ss and 1.08 V (note Extracted results of the mixer, from the whole sign-off run of be02e56). The benches run at a 20 ps step with the KLU solver, after both were measured against 10 ps and the default solver (note Run time of the benches, section 4). `make check-layout` checks from each GDS that every guard ring is closed around what it guards and that the switch quad and the load pair are in common centroid, and measures LU.b and the space beside wide metal (note Layout of the mixer cells, section 7). `make loss` measures the gain that each extracted cell and the whole extracted top cell lose against the schematic. Five recorded layout attempts took that loss at ss and 1.08 V from 2.835 dB to 1.880 dB (`make loss` on the layouts of d6f3249 and db1aaba) and the worst extracted gain from 9.047 dB to 10.003 dB (the whole sign-off runs of 00e56ad and db1aaba). The target of 1.5 dB at ss and 1.08 V and at tt and 1.0 V is not met, and the analysis of why stands in the note Layout of the mixer cells, section 8. The faults nmos_w_quarter, rf_short_layout, doubled_gm_prediction, guard_ring_removed and centroid_broken are listed and caught.

The sizer holds the schematic gain at each of its two gain judgements above the limit plus an extraction allowance of its own (keys allowance and allowance_1v0 of spec/mixer.toml), which is the loss measured on the extracted top cell plus 0.5 dB and never falls below 3 dB. The losses measured on the whole sign-off run of be02e56 are 1.880 dB at ss and 1.08 V and 1.868 dB at tt and 1.0 V, so both allowances stay at 3 dB. CI runs `make check-allowance` after the sign-off run, which fails when the extracted gain of the committed design lies further below its schematic gain than the allowance less 0.5 dB at either point. The sizer's report gives the gain from the source EMF beside the gain at the pins and the input impedance at 2.44 GHz at ss and 1.08 V, which tests/test_zin.py holds against an AC analysis within 10% (note Sizer of the mixer, section 3). `make yield` ran the mc bench on the extracted top cell at tt and 1.0 V for the seeds 1 to 500: 498 samples pass, a yield of 99.6% with a one-sided 95% Clopper-Pearson lower bound of 98.75%, and the two that fail miss the 15 mV offset limit (design/yield.md, 691 s on 8 cores).

The RF study (`alymixsizer study`) chose RF = 1.50 kohm from a sweep of 100 ohm to 3 kohm, trading the isolation in the 40 mismatch samples of the isolation row against the noise at ss and 1.08 V. `make check-prediction` holds the gain predicted from the tables and the current division against the gain simulated on the schematic at tt and 1.2 V within 1.5 dB, and the doubled-gm fault is caught by it. Both are described in the note RF study and the gain prediction.

The device tables of sg13_lv_nmos and sg13_lv_pmos, with a finger-width axis of 5, 10 and 20 um, and the mixer equations (input impedance, its inverse, the square-wave gain and the current division) are described in the note Device tables and mixer equations. Every open item (the views, the model, the noise-figure bench and the crossing study) stands in signoff/pending, each with its reason.

## 2 Set-up and use

Two commands do all set-up on a fresh machine of this kind. The first installs the tool into a virtual environment, builds the device tables, replays the committed sizing from the default spec spec/mixer.toml into build/sizing/out/ and checks it against design/mixer.json and design/sizing.md, writes the netlists, draws the layouts, runs the sign-off and holds its extracted gain within the extraction allowance (`make check-allowance`). The second installs the same and runs the tests.

```
make
make test
```

On a fresh clone of commit c349299 with an empty HOME on an 8-core machine, the whole CI (.ci/run, which runs `make test`, the replay of the sizing, the prediction check, `make check-layout` and the sign-off run) took 12 min 3 s held to 6 cores and 24 min 38 s held to 2 cores, both ending with SIGNOFF PASS (note Run time of the benches, section 3). The sign-off run took 359 s and 1079 s of those, and `make test` 251 s and 270 s. On commit bb2689b, before the top cell was laid out, `make` took 4 min 7 s with all 8 cores and 9 min 14 s held to 2 cores.

Where the re-sizing check fails, `make` stops there with the trial and the figure that differ, or with the diff of the two files, and neither the netlists nor the sign-off run. design/ is left as it was. `make size` then searches afresh from the spec and overwrites design/mixer.json, design/sizing.md and design/sizing_trials.csv, which are committed together with the netlists that `make netlist` writes from them.

The tool is installed in .venv/, so after `make` it is run as `.venv/bin/alymixsizer` (or `.venv/bin/python -m alymixsizer`), or after `. .venv/bin/activate` as `alymixsizer`. `make signoff` writes its verdict to build/signoff/mixer/report.json and the table of the spec rows to build/signoff/mixer/spec/table.md.

The following tools must be on the path. They are part of the machine image and are not installed by the Makefile. .ci/run installs make and git from Debian's packages where they are missing.

| Tool | Use |
|---|---|
| make | the build, test and sign-off targets of the Makefile |
| git | CI's check that the committed netlists equal the ones written from the sizing file |
| signoff | the project's sign-off (`signoff help`): DRC, LVS, extraction and the benches at every corner |
| ngspice 45 | simulation, with the kit's OSDI models |
| KLayout 0.30 | layout generation (`klayout -zz`) with the SG13_dev PCells |
| Magic and Netgen | used by signoff for LVS and extraction |
| python3 (3.11 or later) | the tool and its tests, and the post script of the benches, which signoff runs outside the virtual environment and which therefore imports only the standard library |

The kit is read from $PDK_ROOT/ihp-sg13g2 (default /opt/pdk). The machine sets PDK to another kit, so the Makefile and the tool set PDK=ihp-sg13g2 for every run. Only a run whose last line is SIGNOFF PASS is signed off. signoff judges the rows of signoff/pending that carry the design's name, and a run stays SIGNOFF OPEN at best while one of them is open. The rows that start with todo: or later: are the project's own list of what is not built yet, which signoff does not judge, so a run can end SIGNOFF PASS while they stand. No release is cut while signoff/pending holds any row.

## 3 Commands

The stages below each write their output under build/, except the committed netlists.

| Command | Writes |
|---|---|
| `make tables` (`alymixsizer tables`) | build/tables/*.npz, the gm/ID tables of both devices at tt, ss and ff and at -40 C, 27 C and 85 C |
| `make size` (`alymixsizer size spec/mixer.toml`) | design/mixer.json, design/sizing.md and design/sizing_trials.csv, and build/sizing/; a fresh search, about 3 min on 2 cores |
| `make check-size` (`alymixsizer size spec/mixer.toml --replay design/sizing_trials.csv`) | build/sizing/out/, and fails when a suggestion or a recomputed figure departs from the record, or when the design, report or record written differs from the committed one; CI runs it |
| `make tolerance` (`alymixsizer tolerance spec/mixer.toml`) | build/tolerance/, and prints the largest deviation of each figure of the replay with the tables and ngspice's printed values perturbed (note Sizer of the mixer, section 4); not run by CI |
| `make samplers` (`alymixsizer samplers spec/mixer.toml`) | nothing; prints the trials to the first feasible design for TPE and random sampling (Run time of the benches, section 6) |
| `make netlist` (`alymixsizer netlist`) | cells/*.spice from design/mixer.json |
| `make layout` | build/gds/*.gds |
| `make check-layout` | build/check/structure.json and build/check/rules.json, from the GDS of every cell: guard rings, common centroid, LU.b and the space beside wide metal; CI runs it |
| `alymixsizer runtime CELL ...` | build/runtime/, and prints the transient cost per simulated ns (Run time of the benches, section 1.3) |
| `make study` (`alymixsizer study`) | build/study/, and design/rf_study.md, rf_study.json and rf_study.png, the RF trade study; about 7 min on 8 cores, not run by CI |
| `make loss` (`alymixsizer loss`) | build/loss/, and design/extraction_loss.md, the conversion gain lost when each cell and then the whole top cell is simulated extracted, at ss 1.08 V and tt 1.0 V, with the extracted capacitance by net pair; about 20 s on 8 cores, not run by CI |
| `make yield` (`alymixsizer yield --against build/signoff/mixer`) | build/yield/, and design/yield.csv, yield.md and yield.png, the gain and offset of the extracted top cell at tt and 1.0 V for the mismatch seeds 1 to 500, whose first 40 are the samples of the mc_yield_1v0 row, with the count that passes, the yield and its 95% one-sided Clopper-Pearson lower bound, and the samples shared with the last sign-off run held against it within 0.05 dB and 0.1 mV; needs `make signoff` first, about 12 min on 8 cores, not run by CI |
| `make check-prediction` | build/check/prediction.json (`alymixsizer predict`), then judges it (`alymixsizer check-prediction`): predicted against simulated gain within 1.5 dB |
| `make signoff` | build/signoff/mixer/report.json and build/signoff/mixer/spec/table.md |
| `make check-allowance` (`alymixsizer check-allowance`) | nothing; prints the schematic gain of the committed sizing, the extracted gain of the last sign-off run and the loss at ss 1.08 V and tt 1.0 V (the median of the mc samples there), and fails when a loss exceeds its allowance less 0.5 dB or an allowance lies below 3 dB; CI runs it after the sign-off run |
| `make test` | builds the tables, netlists and layouts and runs the tests in tests/ |
| `make bench-tables` | build/bench/, and prints the table build time and the lookup rate (Run time of the benches, section 7) |
| `python3 -m alymixsizer.measure settle if FOLDER...` | nothing; prints the worst settling drift of the waveforms of a sign-off run for settling times of 10 ns to 25 ns, from records that run at least 25 ns plus their window (Run time of the benches, section 5) |

Two commands read the tables and the equations without writing anything. The first prints the feedback resistor RF for each wanted input impedance, and the second prints the device figures at a gm/ID. Values take SPICE suffixes, and a bad argument gives a one-line error and exit code 2.

```
alymixsizer zin --gm 48.31m --rout 105.4 --zin 25,100
alymixsizer gmid --device sg13_lv_nmos --l 0.3u --gmid 15 --vds 0.6 --finger 10
```

The Python packages come from PyPI as named in pyproject.toml (numpy, scipy, optuna, spicelib, klayout, matplotlib and pytest), and all of them are served there under those names.

## 4 Files

| Path | Contents |
|---|---|
| alymixsizer/ | the Python tool, the sizer split into modules along its stages (note Sizer of the mixer) |
| layout/ | the layout generator, run by klayout -zz, with its placement, its router and the kit rules it draws to (layout/kit.py) |
| checks/ | the own layout checks, run on the GDS |
| spec/ | the default spec file of the sizer |
| design/ | the sizing file, its report and its search record, written by the sizer, the note of the earlier hand sizing, the generated table, record and plot of the RF study, the generated report of the gain lost to extraction (extraction_loss.md), and the generated record, report and histograms of the 500-sample yield run (yield.csv, yield.md and yield.png) |
| cells/ | cell netlists, generated from the sizing file |
| benches/ | ngspice decks for signoff, with the drive and IF load that the gain and P1dB decks include (benches/drive.inc); their post script is alymixsizer/measure.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, device tables, sizer, layout, run-time, schematic-result, extracted-result, and RF study and prediction notes |
| tests/ | tests, their inputs in tests/cases/, and the deliberate test bugs of the faults in tests/faults/ |
| .ci/run | CI |
