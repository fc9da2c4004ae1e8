# ==============================================================================
# test_study.py    RF choice, worst sample and the isolation against AC
# ==============================================================================

import json
import math
import re
from pathlib import Path

import pytest

import isolation_ac
from alymixsizer import design, ngspice, passives, study

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "mixer.limits.toml"
DESIGN  = ROOT / "design" / "mixer.json"
STUDIED = ROOT / "tests" / "cases" / "design_hand.json"   # the sizing the study ran on
RECORD  = ROOT / "design" / "rf_study.json"
CASES   = ROOT / "tests" / "cases"

RULE    = study.Rule(limit_db=40.0, margin_db=6.0, noise_step=0.05)

# Noise falls and flattens with RF, and isolation rises with it
NOISE   = {100: 5.4, 300: 2.2, 1000: 1.80, 1500: 1.71, 3000: 1.66}
WORST   = {100: 44.0, 300: 47.0, 1000: 52.0, 1500: 53.0, 3000: 54.0}


def points(noise=NOISE, worst=WORST):
    result = []
    for ohms in noise:
        w, length = passives.rppd_geometry(ohms)
        isolation = {(1, 1.08): worst[ohms] + 9.0, (2, 1.2): worst[ohms], (3, 1.32): worst[ohms] + 4.0}
        result.append(study.Point(ohms, w, length, noise[ohms], isolation))
    return result


# ------------------------------------------------------------------------------
# Choice on synthetic curves
# ------------------------------------------------------------------------------

def test_smallest_rf_that_qualifies_is_chosen():
    chosen, floor, rows = study.choose(points(), RULE)
    # 1000 ohm holds the isolation but lies 8.4% over the floor of 1.66 nV/rtHz
    assert chosen.ohms == 1500
    assert floor == pytest.approx(1.66)
    assert [row["qualifies"] for row in rows] == [False, False, False, True, True]
    assert [row["isolated"] for row in rows] == [False, True, True, True, True]


def test_choice_does_not_follow_the_input_order():
    assert study.choose(list(reversed(points())), RULE)[0].ohms == 1500


def test_no_rf_qualifies_fails():
    worst = {ohms: 45.0 for ohms in WORST}
    with pytest.raises(study.StudyError, match=r"no RF qualifies.*best worst sample is 45\.00 dB"):
        study.choose(points(worst=worst), RULE)


def test_isolation_just_at_and_just_below_the_margin():
    worst = {**WORST, 1500: 46.0, 3000: 46.0}
    assert study.choose(points(worst=worst), RULE)[0].ohms == 1500
    worst = {**WORST, 1500: 45.99, 3000: 46.0}
    assert study.choose(points(worst=worst), RULE)[0].ohms == 3000


def test_noise_just_inside_and_just_past_the_step():
    noise = {**NOISE, 1000: 1.66 * 1.0499}
    assert study.choose(points(noise=noise), RULE)[0].ohms == 1000
    noise = {**NOISE, 1000: 1.66 * 1.0501}
    assert study.choose(points(noise=noise), RULE)[0].ohms == 1500


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

def test_worst_sample_in_both_orders():
    assert study.worst_sample({(1, 1.08): 50.0, (2, 1.08): 45.0}) == (2, 1.08, 45.0)
    assert study.worst_sample({(1, 1.08): 45.0, (2, 1.08): 50.0}) == (1, 1.08, 45.0)
    assert study.worst_sample({(7, 1.32): 61.0, (7, 1.08): 58.7}) == (7, 1.08, 58.7)
    assert study.worst_sample({(7, 1.08): 61.0, (7, 1.32): 58.7}) == (7, 1.32, 58.7)


@pytest.mark.parametrize("value", [math.nan, math.inf, "58", None])
def test_worst_sample_refuses_a_garbled_figure(value):
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.worst_sample({(1, 1.08): 50.0, (2, 1.08): value})


def test_missing_figures_fail():
    with pytest.raises(study.StudyError, match="no isolation samples"):
        study.worst_sample({})
    with pytest.raises(study.StudyError, match="no points"):
        study.choose([], RULE)
    broken = points()
    broken[2].noise_nv = math.nan
    with pytest.raises(study.StudyError, match="noise at 1000 ohm is not a finite number"):
        study.choose(broken, RULE)


# ------------------------------------------------------------------------------
# Row settings from the limits file
# ------------------------------------------------------------------------------

def test_row_settings_follow_the_locked_row():
    corner, seeds, supplies, limit = study.row_settings(LIMITS)
    assert corner == "tt"
    assert seeds == list(range(1, 41))
    assert supplies == [1.08, 1.2, 1.32]
    assert limit == 40.0


@pytest.mark.parametrize("name, words", [
    ("limits_garbled.toml", "cannot be read"),
    ("limits_no_isolation_row.toml", "no spec row named 'lo_rf_isolation_mc'"),
    ("limits_isolation_row_no_samples.toml", "lacks corners, samples, at.vdd or min"),
    ("no_such_file.toml", "cannot be read"),
])
def test_row_settings_refuse_a_bad_limits_file(name, words):
    with pytest.raises(study.StudyError, match=re.escape(words)):
        study.row_settings(CASES / name)


# ------------------------------------------------------------------------------
# Committed study and design
# ------------------------------------------------------------------------------

def test_design_takes_the_chosen_rf():
    chosen = study.read_choice(RECORD)
    assert design.load(DESIGN)["gm"]["rf"] == chosen


def test_committed_files_name_their_command():
    assert json.loads(RECORD.read_text())["generated_by"] == study.COMMAND
    assert f"Generated by `{study.COMMAND}`" in (ROOT / "design" / "rf_study.md").read_text()
    picture = (ROOT / "design" / "rf_study.png").read_bytes()
    assert picture.startswith(b"\x89PNG")
    assert study.COMMAND.encode() in picture


def test_read_choice_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.read_choice(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"chosen": {"w_um": 1.0}}')
    with pytest.raises(study.StudyError, match="no chosen RF"):
        study.read_choice(garbled)


# ------------------------------------------------------------------------------
# Isolation of the study against an AC analysis with the switches held static
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def worst_point(tmp_path_factory):
    """The chosen RF in its worst sample of the committed study, with the AC isolation of that sample."""
    record = json.loads(RECORD.read_text())
    chosen = record["chosen"]
    point = next(point for point in record["points"] if point["ohms"] == chosen["ohms"])
    worst = min(point["isolation"], key=lambda sample: sample["db"])

    folder = tmp_path_factory.mktemp("study")
    study.prepare(design.load(STUDIED), chosen["ohms"], folder)
    f_lo, lo_vpk = ngspice.conditions("tt", LIMITS)["f_lo"], ngspice.conditions("tt", LIMITS)["lo_vpk"]
    bench = folder / "isolation_ac.sp"
    bench.write_text(isolation_ac.as_ac((ROOT / study.ISOLATION_BENCH).read_text(), f_lo))
    deck = ngspice.compose(bench, study.cells(folder), "tt", worst["vdd"], seed=worst["seed"], root=folder)
    values = ngspice.run(deck, folder / "ac", expect=isolation_ac.LEAKS)
    ac_db = isolation_ac.isolation_db(values, lo_vpk)
    return folder, worst, ac_db


def test_study_isolation_with_a_small_lo_matches_ac(worst_point):
    # At 10 mV the switches stay at their bias, where the AC analysis linearises them
    folder, worst, ac_db = worst_point
    small = study.isolation(folder, "tt", worst["vdd"], worst["seed"], run="small_lo", changes={"lo_vpk": 0.01})
    print(f"\nsample {worst['seed']} at {worst['vdd']:g} V: transient at 10 mV of LO {small:.2f} dB, AC {ac_db:.2f} dB")
    assert abs(small - ac_db) < 0.5


@pytest.mark.xfail(strict=True, reason="listed miss: with 0.3 V of LO the switches commutate, and the sample reads "
                                       "6.3 dB to 6.7 dB more isolation than the AC analysis at their bias")
def test_study_isolation_lies_within_6_db_of_ac(worst_point):
    folder, worst, ac_db = worst_point
    print(f"\nsample {worst['seed']} at {worst['vdd']:g} V: study {worst['db']:.2f} dB, AC {ac_db:.2f} dB")
    assert abs(worst["db"] - ac_db) < 6.0


def test_study_reproduces_its_worst_sample(worst_point):
    folder, worst, _ = worst_point
    again = study.isolation(folder, "tt", worst["vdd"], worst["seed"])
    assert again == pytest.approx(worst["db"], abs=0.01)
