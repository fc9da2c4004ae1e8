# ==============================================================================
# test_allowance.py    Extracted gain within the extraction allowance
# ==============================================================================

import json
from pathlib import Path

import pytest

from alymixsizer import allowance, record, search, sizing
from alymixsizer.cli import main

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "mixer.limits.toml"
SPEC    = ROOT / "spec" / "mixer.toml"
RECORD  = ROOT / "design" / "sizing_trials.csv"
SAMPLES = 40

GAINS = {"tt vdd=1.08": 11.1436, "ss vdd=1.08": 10.0031, "ff vdd=1.2": 13.9783}


# ------------------------------------------------------------------------------
# A sign-off output folder
# ------------------------------------------------------------------------------

def signoff_folder(folder, gains=GAINS, samples=None, report=None):
    """report.json, spec/values.csv and the mc post logs of a sign-off run, with sample n at 9.5 + n/1000 dB."""
    folder = Path(folder)
    samples = samples if samples is not None else {n: (9.5 + n / 1000, 1) for n in range(1, SAMPLES + 1)}
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    passed = sum(flag for _, flag in samples.values()) / len(samples) if samples else 0.0
    figures = {"spec.conversion_gain": min(gains.values()) if gains else 0.0, "spec.mc_yield_1v0": passed}
    (folder / "report.json").write_text(json.dumps(report if report is not None else {"figures": figures}))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"conversion_gain,{where},{value},dB,layout" for where, value in gains.items()]
    lines.append(f'mc_yield_1v0,"tt vdd=1.0, mean of {SAMPLES} samples",{passed},,layout')
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for number, (gain, flag) in samples.items():
        run = allowance.sample_folder(folder, "tt", 1.0, number)
        run.mkdir(parents=True, exist_ok=True)
        (run / "post.log").write_text(f"gain_db = {gain}\noffset_mv = 1.5\npass = {flag}\n")
    return folder


def extracted(folder):
    return allowance.extracted_gains(folder, LIMITS)


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

def points(ss_loss, tt_loss, allowances=(3.0, 3.0)):
    schematic = {"ss 1.08 V": 11.0, "tt 1 V": 10.0}
    found = {"ss 1.08 V": (11.0 - ss_loss, "row"), "tt 1 V": (10.0 - tt_loss, "median")}
    return allowance.judge(schematic, found, dict(zip(schematic, allowances)))


def test_a_loss_at_the_bound_holds():
    lines = allowance.check(points(2.50, 2.50))
    assert lines[-1].startswith("every loss lies within")
    assert "2.500 dB" in lines[1] and "holds" in lines[1]


@pytest.mark.parametrize("losses, name", [((2.51, 2.0), "ss 1.08 V"), ((2.0, 2.51), "tt 1 V")])
def test_a_loss_just_past_the_bound_fails(losses, name):
    with pytest.raises(allowance.AllowanceError, match=f"the loss at {name} is 2.510 dB"):
        allowance.check(points(*losses))


def test_each_point_takes_its_own_allowance():
    assert [point.holds for point in points(2.8, 2.8, (3.3, 3.0))] == [True, False]
    assert [point.holds for point in points(2.8, 2.8, (3.0, 3.3))] == [False, True]


def test_the_allowance_never_falls_below_the_floor():
    assert allowance.allowances({"allowance_db": 3.0, "allowance_1v0_db": 3.4}) == {"ss 1.08 V": 3.0, "tt 1 V": 3.4}
    with pytest.raises(allowance.AllowanceError, match="allowance_1v0 to 2.99 dB"):
        allowance.allowances({"allowance_db": 3.0, "allowance_1v0_db": 2.99})
    with pytest.raises(allowance.AllowanceError, match="sets no target allowance_1v0"):
        allowance.allowances({"allowance_db": 3.0})


# ------------------------------------------------------------------------------
# Extracted gains
# ------------------------------------------------------------------------------

def test_the_gains_of_a_run(tmp_path):
    gains = extracted(signoff_folder(tmp_path))
    assert gains["ss 1.08 V"] == (10.0031, "conversion_gain at ss vdd=1.08")
    assert gains["tt 1 V"][0] == pytest.approx(9.5 + 20.5 / 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_gain_ties_values_to_report_in_either_order(tmp_path, order):
    gains = dict(list(GAINS.items())[::order])
    assert extracted(signoff_folder(tmp_path, gains))["ss 1.08 V"][0] == 10.0031


def test_values_of_another_run_fail(tmp_path):
    folder = signoff_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.conversion_gain"] = 9.9
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(allowance.AllowanceError, match="not of one run"):
        extracted(folder)


def test_samples_of_another_run_fail(tmp_path):
    samples = {n: (9.5, 1 if n > 1 else 0) for n in range(1, SAMPLES + 1)}
    folder = signoff_folder(tmp_path, samples=samples)
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.mc_yield_1v0"] = 1.0
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(allowance.AllowanceError, match="mc samples pass at 0.975"):
        extracted(folder)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(allowance.AllowanceError, match="report.json: cannot be read"):
        extracted(tmp_path)


def test_a_garbled_report_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").write_text("{figures: ")
    with pytest.raises(allowance.AllowanceError, match="not valid JSON"):
        extracted(folder)


@pytest.mark.parametrize("row", ["conversion_gain", "mc_yield_1v0"])
def test_a_report_without_either_gain_fails(tmp_path, row):
    folder = signoff_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["figures"][f"spec.{row}"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(allowance.AllowanceError, match=f"no figure spec.{row}"):
        extracted(folder)


def test_values_without_the_gain_at_ss_fail(tmp_path):
    gains = {"tt vdd=1.08": 11.1436, "ss vdd=1.2": 10.0031}
    with pytest.raises(allowance.AllowanceError, match="no extracted gain at ss 1.08 V"):
        extracted(signoff_folder(tmp_path, gains))


def test_a_garbled_gain_in_values_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("10.0031", "ten"))
    with pytest.raises(allowance.AllowanceError, match="line 3: the gain 'ten' is not a number"):
        extracted(folder)


def test_a_missing_sample_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (allowance.sample_folder(folder, "tt", 1.0, 17) / "post.log").unlink()
    with pytest.raises(allowance.AllowanceError, match="sample_17/post.log: cannot be read"):
        extracted(folder)


@pytest.mark.parametrize("text, message", [
    ("gain_db = 9.5\npass = 1\nNaN here\n", "line 3: expected name = number"),
    ("offset_mv = 1.5\npass = 1\n",         "prints no gain_db"),
    ("gain_db = 9.5\n",                     "prints no pass"),
])
def test_a_garbled_sample_fails(tmp_path, text, message):
    folder = signoff_folder(tmp_path)
    (allowance.sample_folder(folder, "tt", 1.0, 5) / "post.log").write_text(text)
    with pytest.raises(allowance.AllowanceError, match=message):
        extracted(folder)


# ------------------------------------------------------------------------------
# Schematic gains and the command
# ------------------------------------------------------------------------------

def layout():
    return search.record_layout(sizing.read_spec(SPEC))


def test_the_schematic_gains_are_those_of_the_chosen_design():
    gains = allowance.schematic_gains(RECORD, layout())
    assert set(gains) == {"ss 1.08 V", "tt 1 V"}
    assert 8 < gains["tt 1 V"] < gains["ss 1.08 V"] < 20


def test_a_record_without_a_verified_design_fails(tmp_path):
    path = tmp_path / "trials.csv"
    path.write_text("".join(line for line in RECORD.read_text().splitlines(keepends=True)
                            if not line.startswith("verify,")))
    with pytest.raises(allowance.AllowanceError, match="holds no verified design"):
        allowance.schematic_gains(path, layout())


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot be read"):
        allowance.schematic_gains(tmp_path / "trials.csv", layout())


def command(folder):
    return main(["check-allowance", "--report", str(folder), "--spec", str(SPEC), "--record", str(RECORD),
                 "--limits", str(LIMITS)])


def test_the_command_passes_and_prints_both_gains(tmp_path, capsys):
    schematic = allowance.schematic_gains(RECORD, layout())
    gains = dict(GAINS, **{"ss vdd=1.08": round(schematic["ss 1.08 V"] - 2.49, 4)})
    samples = {n: (round(schematic["tt 1 V"] - 2.49, 4), 1) for n in range(1, SAMPLES + 1)}
    assert command(signoff_folder(tmp_path, gains, samples)) == 0
    out = capsys.readouterr().out
    assert "ss 1.08 V" in out and "tt 1 V" in out and out.count("holds") == 2


def test_the_command_fails_past_the_bound(tmp_path, capsys):
    schematic = allowance.schematic_gains(RECORD, layout())
    gains = dict(GAINS, **{"ss vdd=1.08": round(schematic["ss 1.08 V"] - 2.51, 4)})
    assert command(signoff_folder(tmp_path, gains)) == 1
    assert "the loss at ss 1.08 V is 2.510 dB" in capsys.readouterr().err


def test_the_command_fails_without_a_report(tmp_path, capsys):
    assert command(tmp_path) != 0
    assert "report.json: cannot be read" in capsys.readouterr().err
