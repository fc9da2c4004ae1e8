# ==============================================================================
# test_yield.py    Yield run: pass rule, bound, worst picks and agreement
# ==============================================================================

import math
from pathlib import Path

import pytest

from alymixsizer import montecarlo, ngspice
from alymixsizer.cli import main
from alymixsizer.montecarlo import Agreement, Comparison, Rule, Sample, YieldError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
RULE   = Rule(6.0, 15.0)

F_RF   = 2.44e9
F_LO   = 2.43e9
F_IF   = 10e6
STEP   = 20e-12
STOP   = 120e-9


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def waves(gain_db=9.5, offset_mv=2.0, drift_v=0.0):
    """A gain-bench record on a 20 ps grid, settled unless drift_v is given."""
    time = [index * STEP for index in range(round(STOP / STEP) + 1)]
    pins = 0.02
    out = pins * 10 ** (gain_db / 20)

    def tone(vpk, frequency, level=0.0, phase=0.0):
        return [level + vpk * math.sin(2 * math.pi * frequency * t + phase) for t in time]

    output = tone(out / 2, F_IF, phase=0.4)
    rf = tone(pins / 2, F_RF, phase=0.3)
    emf = tone(pins, F_RF)
    return {
        "time":          time,
        "i(vdd)":        [-1.3e-3] * len(time),
        "v(if_p)":       [0.6 + offset_mv * 1e-3 / 2 + value for value in output],
        "v(if_n)":       [0.6 - offset_mv * 1e-3 / 2 - value for value in output],
        "v(rf_p)":       [0.45 + value for value in rf],
        "v(rf_n)":       [0.45 - value for value in rf],
        "v(emf_p)":      emf,
        "v(emf_n)":      [-value for value in emf],
        "v(xdut.vbias)": [0.72 + drift_v * math.exp(-t / 20e-9) for t in time],
    }


def write_waves(path, record):
    lines = [" " + "".join(f"{name:<20}" for name in record)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in zip(*record.values())]
    path.write_text("\n".join(lines) + "\n")


def runner(records):
    """A stand-in for simulate that writes each seed's record, garbles it, leaves it out or fails like ngspice."""
    decks = {}

    def run(text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        seed = int(folder.name.rsplit("_", 1)[1])
        decks[seed] = text
        path = folder / montecarlo.RECORD
        what = records[seed]
        if isinstance(what, Exception):
            raise what
        if what == "missing":
            return path
        if what == "garbled":
            path.write_text("time v(if_p)\n0 0.6\n2e-11 zero\n")
            return path
        write_waves(path, waves(**what))
        return path

    return run, decks


def extracted(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mixer.spice").write_text("* mixer, extracted by Magic\n.subckt mixer vdd vss rf_p rf_n lo_p lo_n "
                                        "if_p if_n\n.ends\n")
    return folder


def signoff_run(folder, figures):
    """A sign-off output folder with a post.log of the mc bench for each seed."""
    for seed, (gain, offset) in figures.items():
        run = folder / "spec" / "mc" / montecarlo.sample_name(seed)
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_db = {gain:.6g}\noffset_mv = {offset:.6g}\npass = 1\n")
    return folder


def measured(seed, gain, offset):
    return montecarlo.judge(seed, {"vcg_db": gain, "offset_mv": offset}, RULE)


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, offset, passed", [
    (6.00, 15.00, True),
    (5.99, 15.00, False),
    (6.00, 15.01, False),
    (5.99, 15.01, False),
    (9.60, 0.45, True),
])
def test_pass_rule_at_both_limits(gain, offset, passed):
    sample = measured(4, gain, offset)
    assert sample.passed is passed
    assert sample.measured
    assert (sample.reason == "") is passed


def test_a_miss_names_the_limit():
    assert measured(1, 5.99, 15.00).reason == "gain 5.990 dB below 6 dB"
    assert measured(1, 6.00, 15.01).reason == "offset 15.010 mV above 15 mV"
    assert measured(1, 5.99, 15.01).reason == "gain 5.990 dB below 6 dB and offset 15.010 mV above 15 mV"


@pytest.mark.parametrize("figures", [{"vcg_db": float("nan"), "offset_mv": 1.0}, {"offset_mv": 1.0},
                                     {"vcg_db": 9.0, "offset_mv": None}])
def test_a_figure_that_is_no_number_fails_the_sample(figures):
    sample = montecarlo.judge(8, figures, RULE)
    assert not sample.passed and not sample.measured
    assert sample.reason.startswith("no finite")


def test_rule_comes_from_the_limits_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert montecarlo.rule() == Rule(6.0, 15.0)


def test_garbled_limits_file_fails():
    with pytest.raises(YieldError, match="cannot be read"):
        montecarlo.rule(CASES / "limits_garbled.toml")


@pytest.mark.parametrize("params, words", [
    ("f_rf = 2.44e9, f_lo = 2.43e9, mc_offset_max_mv = 15", "no mc_gain_min_db"),
    ("f_rf = 2.44e9, f_lo = 2.43e9, mc_gain_min_db = 6, mc_offset_max_mv = \"15\"", "is not a number"),
    ("f_rf = 2.44e9, mc_gain_min_db = 6, mc_offset_max_mv = 15", "no f_lo"),
])
def test_limits_without_a_usable_limit_fail(tmp_path, params, words):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[corner]]\nname = "tt"\nparams = {{{params}}}\n')
    with pytest.raises(YieldError, match=words):
        montecarlo.rule(path)


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((9.1, 2.0), (8.2, 3.5)), ((8.2, 3.5), (9.1, 2.0))])
def test_worst_gain_is_the_least_in_either_order(first, second):
    found = [measured(1, *first), measured(2, *second), Sample(3, reason="ngspice exited with 1")]
    worst = montecarlo.worst_gain(found)
    assert worst.gain_db == 8.2
    assert worst.seed == (1 if first[0] == 8.2 else 2)


@pytest.mark.parametrize("first, second", [((9.1, 2.0), (8.2, 3.5)), ((8.2, 3.5), (9.1, 2.0))])
def test_worst_offset_is_the_largest_in_either_order(first, second):
    found = [measured(1, *first), Sample(2, reason="no record"), measured(3, *second)]
    worst = montecarlo.worst_offset(found)
    assert worst.offset_mv == 3.5
    assert worst.seed == (1 if first[1] == 3.5 else 3)


def test_worst_on_a_tie_is_the_lower_seed_and_none_without_figures():
    found = [measured(5, 8.0, 3.0), measured(2, 8.0, 3.0)]
    assert montecarlo.worst_gain(found).seed == 2
    assert montecarlo.worst_offset(found).seed == 2
    assert montecarlo.worst_gain([Sample(1, reason="no record")]) is None
    assert montecarlo.worst_offset([]) is None


# ------------------------------------------------------------------------------
# Clopper-Pearson bound
# ------------------------------------------------------------------------------

def tail(passed, count, p):
    return sum(math.comb(count, i) * p**i * (1 - p) ** (count - i) for i in range(passed, count + 1))


def bound_by_hand(passed, count, alpha=0.05):
    """The p at which passed or more of count pass with probability alpha, by bisection on the binomial tail."""
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if tail(passed, count, middle) < alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("passed, expected", [(40, 0.927842), (36, 0.785602)])
def test_lower_bound_against_the_hand_values(passed, expected):
    found = montecarlo.lower_bound(passed, 40)
    assert found == pytest.approx(bound_by_hand(passed, 40), abs=1e-9)
    assert round(found, 6) == expected


def test_lower_bound_at_every_pass_is_the_root_of_the_tail():
    assert montecarlo.lower_bound(40, 40) == pytest.approx(0.05 ** (1 / 40), abs=1e-12)
    assert montecarlo.lower_bound(0, 40) == 0.0
    assert montecarlo.lower_bound(35, 40) < montecarlo.lower_bound(36, 40)


@pytest.mark.parametrize("passed, count", [(41, 40), (-1, 40), (0, 0), (36.0, 40), (True, 40)])
def test_lower_bound_of_no_count_fails(passed, count):
    with pytest.raises(YieldError):
        montecarlo.lower_bound(passed, count)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_draws_the_seed_on_the_extracted_top_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = extracted(tmp_path / "extracted")
    text = montecarlo.deck(7, folder)
    lines = text.splitlines()
    assert lines[1:1 + len(ngspice.header("tt", 1.0, seed=7))] == ngspice.header("tt", 1.0, seed=7)
    assert ".option seed=7" in lines
    assert f".include {(folder / 'mixer.spice').resolve()}" in lines
    assert "v(xdut.xgm_vloc)" in text and "v(xdut.xgm.vloc)" not in text
    assert ".include drive.inc" not in text
    assert "set num_threads=1" in lines


def test_deck_without_the_extracted_top_cell_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(YieldError, match="no extracted netlist of the top cell"):
        montecarlo.deck(1, tmp_path)


def test_run_folders_are_named_as_signoff_names_its_samples():
    assert montecarlo.sample_name(1) == "tt_vdd_1.0_sample_1"
    assert montecarlo.sample_name(500) == "tt_vdd_1.0_sample_500"
    assert montecarlo.sample_name(3, "tt", 1) == "tt_vdd_1.0_sample_3"
    assert montecarlo.sample_name(24, "tt", 1.08) == "tt_vdd_1.08_sample_24"


# ------------------------------------------------------------------------------
# Samples through the pool, with the runner replaced
# ------------------------------------------------------------------------------

RECORDS = {
    1: {"gain_db": 9.5, "offset_mv": 2.0},
    2: "missing",
    3: "garbled",
    4: {"drift_v": 0.05},
    5: ngspice.SimulationError("run.sp: ngspice exited with 1"),
    6: {"gain_db": 5.5, "offset_mv": 1.0},
}


def test_every_seed_is_kept_and_a_bad_record_fails_its_sample(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run, decks = runner(RECORDS)
    found = montecarlo.samples(extracted(tmp_path / "extracted"), tmp_path / "runs", 6, jobs=2, run=run)

    assert [sample.seed for sample in found] == [1, 2, 3, 4, 5, 6]
    assert sorted(decks) == [1, 2, 3, 4, 5, 6]
    assert ".option seed=4" in decks[4].splitlines()
    assert found[0].passed and found[0].gain_db == pytest.approx(9.5, abs=1e-3)
    assert found[0].offset_mv == pytest.approx(2.0, abs=1e-3)
    assert montecarlo.passing(found) == 1

    reasons = {sample.seed: sample.reason for sample in montecarlo.failing(found)}
    assert sorted(reasons) == [2, 3, 4, 5, 6]
    assert "tran.txt: cannot be read" in reasons[2]
    assert "line 3: not a number" in reasons[3]
    assert "the bias has not settled" in reasons[4]
    assert reasons[5] == "run.sp: ngspice exited with 1"
    assert reasons[6].startswith("gain 5.500 dB below 6 dB")
    assert [sample.measured for sample in found] == [True, False, False, False, False, True]

    # Paths are named from the folder of the runs, so a reason reads the same on any host
    assert reasons[2].startswith("tt_vdd_1.0_sample_2/tran.txt: cannot be read")

    lines = montecarlo.summary(found)
    assert "passing          1" in lines
    assert "failing samples  5" in lines
    assert any(line.startswith("  seed 4: ") and "has not settled" in line for line in lines)
    assert "worst gain       5.500 dB, seed 6" in lines

    rows = montecarlo.table(found, "alymixsizer yield", "abc1234").splitlines()
    assert rows[0] == "# generated by alymixsizer yield (make yield) at commit abc1234"
    assert rows[1] == "seed,gain_db,offset_mv,pass,status,reason"
    assert rows[2] == "1,9.500,2.000,1,measured,"
    assert rows[3].startswith("2,,,0,failed,")
    assert rows[6] == "5,,,0,failed,run.sp: ngspice exited with 1"
    assert len(rows) == 8


def test_a_sample_count_below_one_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(YieldError, match="whole number of one or more"):
        montecarlo.samples(extracted(tmp_path / "extracted"), tmp_path / "runs", 0, run=runner({})[0])


# ------------------------------------------------------------------------------
# Agreement with signoff's samples
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_step, offset_step, agrees", [
    (0.0499, 0.0, True), (-0.0499, 0.0, True), (0.0501, 0.0, False), (-0.0501, 0.0, False),
    (0.0, 0.099, True), (0.0, -0.099, True), (0.0, 0.101, False), (0.0, -0.101, False),
])
def test_agreement_tolerances_in_both_orders(gain_step, offset_step, agrees):
    comparison = Comparison(1, 9.6 + gain_step, 2.7 + offset_step, 9.6, 2.7)
    assert comparison.agrees is agrees
    assert comparison.gain_difference_db == pytest.approx(gain_step)
    assert comparison.offset_difference_mv == pytest.approx(offset_step)


@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_largest_difference_in_either_order(order):
    agreement = Agreement("run", [Comparison(1, 9.6 + order[0], 2.7 - order[1] * 2, 9.6, 2.7),
                                  Comparison(2, 9.5 - order[1], 2.7 + order[0] * 2, 9.5, 2.7)])
    gain, offset = agreement.largest_gain(), agreement.largest_offset()
    assert abs(gain.gain_difference_db) == pytest.approx(0.04)
    assert gain.seed == (2 if order[1] == 0.04 else 1)
    assert abs(offset.offset_difference_mv) == pytest.approx(0.08)
    assert offset.seed == (1 if order[1] == 0.04 else 2)
    assert agreement.agrees


def test_samples_are_held_against_signoff_post_logs(tmp_path):
    found = [measured(1, 9.605, 0.445), measured(2, 9.541, 2.713), measured(3, 9.548, 2.687)]
    folder = signoff_run(tmp_path / "signoff", {1: (9.60506, 0.445056), 2: (9.54106, 2.71299)})
    agreement = montecarlo.compare(found, folder)
    assert [item.seed for item in agreement.comparisons] == [1, 2]
    assert agreement.problems == []
    assert agreement.agrees

    agreement = montecarlo.compare([measured(1, 9.705, 0.445)] + found[1:], folder)
    assert not agreement.agrees
    assert agreement.largest_gain().seed == 1
    assert any("disagrees: seed 1" in line for line in montecarlo.agreement_lines(agreement))


def test_missing_signoff_folder_fails_the_agreement(tmp_path):
    agreement = montecarlo.compare([measured(1, 9.6, 0.4)], tmp_path / "nowhere")
    assert not agreement.agrees
    assert agreement.problems == [f"{tmp_path / 'nowhere'}: no such folder"]


def test_signoff_folder_without_mc_samples_fails_the_agreement(tmp_path):
    agreement = montecarlo.compare([measured(1, 9.6, 0.4)], tmp_path)
    assert not agreement.agrees
    assert "holds no sample of the mc bench" in agreement.problems[0]

    (tmp_path / "spec" / "mc" / "tt_vdd_1.0_sample_41").mkdir(parents=True)
    agreement = montecarlo.compare([measured(1, 9.6, 0.4)], tmp_path)
    assert not agreement.agrees
    assert "holds no sample of the seeds of this run" in agreement.problems[0]


@pytest.mark.parametrize("text, words", [
    ("gain_db = 9.6\noffset_mv = many\n", "line 2: 'many' is not a number"),
    ("gain_db = 9.6\nmeasure mc: the bias has not settled\n", "line 2: expected name = number"),
    ("gain_db = 9.6\npass = 1\n", "no offset_mv"),
    ("", "no gain_db and no offset_mv"),
    ("gain_db = nan\noffset_mv = 1\n", "line 1: gain_db is not finite"),
])
def test_garbled_post_log_fails_the_agreement(tmp_path, text, words):
    run = tmp_path / "spec" / "mc" / "tt_vdd_1.0_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    agreement = montecarlo.compare([measured(1, 9.6, 0.4)], tmp_path)
    assert not agreement.agrees
    assert words in agreement.problems[0]
    assert str(run / "post.log") in agreement.problems[0]


def test_sample_folder_without_post_log_or_a_sample_without_figures_fails(tmp_path):
    (tmp_path / "spec" / "mc" / "tt_vdd_1.0_sample_1").mkdir(parents=True)
    agreement = montecarlo.compare([measured(1, 9.6, 0.4)], tmp_path)
    assert not agreement.agrees
    assert "cannot be read" in agreement.problems[0]

    folder = signoff_run(tmp_path / "signoff", {1: (9.6, 0.4)})
    agreement = montecarlo.compare([Sample(1, reason="run.sp: ngspice exited with 1")], folder)
    assert not agreement.agrees
    assert agreement.problems[0].startswith("seed 1: no figures in this run")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def outcome(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def command(tmp_path, records, against=None, samples=3):
    argv = ["yield", "--samples", str(samples), "--extracted", str(extracted(tmp_path / "extracted")),
            "--folder", str(tmp_path / "build"), "--out", str(tmp_path / "out"), "--jobs", "2"]
    return argv + (["--against", str(against)] if against else [])


GOOD = {1: {"gain_db": 9.6, "offset_mv": 0.45}, 2: {"gain_db": 9.54, "offset_mv": 2.71},
        3: {"gain_db": 9.55, "offset_mv": 2.69}}


def test_command_writes_record_report_and_histograms(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(montecarlo, "simulate", runner(GOOD)[0])
    against = signoff_run(tmp_path / "signoff", {1: (9.6, 0.45), 2: (9.54, 2.71)})
    argv = command(tmp_path, GOOD, against)

    code, stdout, stderr = outcome(argv, capsys)
    assert code == 0, stderr
    assert stderr == ""
    assert "passing          3" in stdout
    assert "yield            100.00%" in stdout
    assert f"lower bound      {100 * 0.05 ** (1 / 3):.2f}% (95% one-sided Clopper-Pearson)" in stdout
    assert "worst gain       9.540 dB, seed 2" in stdout
    assert "worst offset     2.710 mV, seed 2" in stdout
    assert f"agreement        2 samples of {against}, within 0.05 dB and 0.1 mV" in stdout

    out = tmp_path / "out"
    name = f"alymixsizer yield --samples 3 --extracted {tmp_path / 'extracted'} --against {against}"
    report = (out / "yield.md").read_text()
    assert f"Generated by `{name}` (make yield) at commit " in report
    assert "| Passing | 3 |" in report
    assert "Every sample passed." in report
    assert "| 2 | " in report and " | yes |" in report
    record = (out / "yield.csv").read_text().splitlines()
    assert record[0].startswith(f"# generated by {name} (make yield) at commit ")
    assert len(record) == 5
    assert (out / "yield.png").read_bytes().startswith(b"\x89PNG")


def test_command_fails_on_a_disagreement_after_writing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(montecarlo, "simulate", runner(GOOD)[0])
    against = signoff_run(tmp_path / "signoff", {1: (9.6, 0.45), 2: (9.54, 2.85)})

    code, stdout, stderr = outcome(command(tmp_path, GOOD, against), capsys)
    assert code == 1
    assert "do not agree with signoff's" in stderr
    assert "disagrees: seed 2" in stdout
    assert "| no |" in (tmp_path / "out" / "yield.md").read_text()


def test_command_fails_on_a_missing_signoff_folder_after_writing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(montecarlo, "simulate", runner(GOOD)[0])

    code, stdout, stderr = outcome(command(tmp_path, GOOD, tmp_path / "nowhere"), capsys)
    assert code == 1
    assert f"problem: {tmp_path / 'nowhere'}: no such folder" in stdout
    assert (tmp_path / "out" / "yield.csv").is_file()


def test_command_counts_a_failed_run_as_failing_and_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    records = {**GOOD, 2: {"drift_v": 0.05}}
    monkeypatch.setattr(montecarlo, "simulate", runner(records)[0])

    code, stdout, stderr = outcome(command(tmp_path, records), capsys)
    assert code == 1
    assert "1 of 3 samples gave no figures and count as failing (seeds 2)" in stderr
    assert "passing          2" in stdout
    assert "agreement        not checked, no signoff run given" in stdout
    report = (tmp_path / "out" / "yield.md").read_text()
    assert "| 2 | none | none | " in report and "has not settled" in report
    assert "2,,,0,failed," in (tmp_path / "out" / "yield.csv").read_text()


def test_command_without_the_extracted_netlist_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(montecarlo, "simulate", runner(GOOD)[0])
    argv = command(tmp_path, GOOD)
    (tmp_path / "extracted" / "mixer.spice").unlink()

    code, _, stderr = outcome(argv, capsys)
    assert code == 2
    assert "no extracted netlist of the top cell" in stderr
    assert not (tmp_path / "out").exists()
