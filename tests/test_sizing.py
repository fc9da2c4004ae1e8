# ==============================================================================
# test_sizing.py    Judgement, search and verification of the sizer
# ==============================================================================

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from alymixsizer import candidate, cli, design, equations, judgement, ngspice, operating, passives, schematic, search
from alymixsizer import report, sizing, verification

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "mixer.toml"


@pytest.fixture(scope="module")
def spec():
    return sizing.read_spec(SPEC, ROOT / "signoff" / "mixer.limits.toml")


def passing(spec):
    """Figures at every judged point, each well inside its limit."""
    good = {
        "idd_a": 2.0e-3, "noise_v": 1.5e-9, "gate_noise_v": 0.2e-9, "gain_db": 14.0,
        "ft_hz": 20e9, "switch_ratio": 1.2, "swing_ratio": 1.5, "gm_fingers": 100,
    }
    return {judgement.point_name(*point): dict(good) for point in judgement.model_points(spec)}


def verdict(verdicts, figure, group):
    return next(item for item in verdicts if item["figure"] == figure and item["group"] == group)


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sense, values, expected", [
    ("max", {"a": 1.0, "b": 2.0}, ("b", 2.0)),
    ("max", {"a": 2.0, "b": 1.0}, ("a", 2.0)),
    ("min", {"a": 1.0, "b": 2.0}, ("a", 1.0)),
    ("min", {"a": 2.0, "b": 1.0}, ("b", 1.0)),
])
def test_worst_picks_in_both_orders(sense, values, expected):
    assert judgement.worst(values, sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(judgement.SizingError):
        judgement.worst({}, "max")


@pytest.mark.parametrize("order", [("ff 1.32 V", "ss 1.08 V"), ("ss 1.08 V", "ff 1.32 V")])
def test_switch_judgement_takes_the_worse_end(spec, order):
    results = passing(spec)
    results[order[0]]["switch_ratio"] = 0.9
    results[order[1]]["switch_ratio"] = 0.8
    found = verdict(judgement.judge(results, spec), "switch_ratio", "switch")
    assert (found["corner"], found["value"]) == (order[1], 0.8)


def test_judgement_without_a_point_fails(spec):
    results = passing(spec)
    del results["ff 1.32 V"]
    with pytest.raises(judgement.SizingError, match="ff 1.32 V"):
        judgement.judge(results, spec)


# ------------------------------------------------------------------------------
# Bounds, just inside and just past
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("point, figure, group, inside, past", [
    ("ss 1.08 V", "switch_ratio", "switch",   0.7501,   0.7499),
    ("ff 1.32 V", "switch_ratio", "switch",   0.7501,   0.7499),
    ("tt 1 V",    "gain_db",      "headroom", 10.001,   9.999),
    ("ss 1.08 V", "gate_noise_v", "noise",    0.4999e-9, 0.5001e-9),
    ("ss 1.08 V", "gain_db",      "gain",     11.001,   10.999),
    ("ff 1.2 V",  "idd_a",        "current",  2.999e-3, 3.001e-3),
    ("ss 1.08 V", "noise_v",      "noise",    1.999e-9, 2.001e-9),
    ("ss 1.08 V", "ft_hz",        "ft",       4.8801e9, 4.8799e9),
    ("ff 1.08 V", "swing_ratio",  "swing",    1.0001,   0.9999),
])
def test_bounds_just_inside_and_just_past(spec, point, figure, group, inside, past):
    for value, sign in ((inside, 1), (past, -1)):
        results = passing(spec)
        results[point][figure] = value
        found = verdict(judgement.judge(results, spec), figure, group)
        assert found["corner"] == point
        assert math.copysign(1, found["margin"]) == sign
        assert judgement.closed(judgement.judge(results, spec)) == (sign > 0)


@pytest.mark.parametrize("count, closes", [(120, True), (122, False)])
def test_finger_budget_just_inside_and_just_past(spec, count, closes):
    results = passing(spec)
    for here in results.values():
        here["gm_fingers"] = count
    found = verdict(judgement.judge(results, spec), "gm_fingers", None)
    assert found["corner"] == "layout"
    assert (found["margin"] >= 0) == closes


def test_headroom_guard_holds_the_allowance(spec):
    found = verdict(judgement.judge(passing(spec), spec), "gain_db", "headroom")
    assert found["limit"] == pytest.approx(7.0 + 3.0)


@pytest.mark.parametrize("gain_allowance, guard_allowance", [(3.0, 4.5), (4.5, 3.0)])
def test_each_gain_judgement_takes_its_own_allowance(spec, gain_allowance, guard_allowance):
    own = copy.deepcopy(spec)
    own["targets"]["allowance_db"], own["targets"]["allowance_1v0_db"] = gain_allowance, guard_allowance
    results = passing(own)

    # Just inside both limits, then just past both
    for gain_db, guard_db, closes in ((8.001 + gain_allowance, 7.001 + guard_allowance, True),
                                      (7.999 + gain_allowance, 6.999 + guard_allowance, False)):
        results["ss 1.08 V"]["gain_db"], results["tt 1 V"]["gain_db"] = gain_db, guard_db
        verdicts = judgement.judge(results, own)
        gain, guard = verdict(verdicts, "gain_db", "gain"), verdict(verdicts, "gain_db", "headroom")
        assert gain["limit"] == pytest.approx(8.0 + gain_allowance)
        assert guard["limit"] == pytest.approx(7.0 + guard_allowance)
        assert (gain["margin"] >= 0, guard["margin"] >= 0) == (closes, closes)


def test_settings_carry_both_allowances(spec):
    assert (spec["targets"]["allowance_db"], spec["targets"]["allowance_1v0_db"]) == (3.0, 3.0)


@pytest.mark.parametrize("gain_allowance, guard_allowance", [(3.0, 4.5), (4.5, 3.0)])
def test_report_names_both_allowances(spec, gain_allowance, guard_allowance):
    own = copy.deepcopy(spec)
    own["targets"]["allowance_db"], own["targets"]["allowance_1v0_db"] = gain_allowance, guard_allowance
    assert report._allowances(own) == (f"The gain limits hold the extraction allowances, {gain_allowance:g} dB in "
                                       f"the conversion gain and {guard_allowance:g} dB in the median gain at "
                                       "1.0 V.")


def test_gain_margin_is_a_voltage_ratio():
    assert judgement.margin(17.0, 11.0, "gain_db", "min") == pytest.approx(10 ** 0.3 - 1)


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

def test_gate_resistance_by_hand():
    # 7.98 ohm/sq at ss, 10 um fingers at L 0.3 um, a third for one-end contact, 20 fingers
    assert passives.gate_ohms(10, 0.3, 20, "ss") == pytest.approx(7.98 * 10 / 0.3 / 3 / 20)


def test_swing_ratio_by_hand():
    # 200 mV of drain room against 10 dB of gain on 20 mV per pin
    assert operating.swing_ratio(0.2, 10.0, 0.02) == pytest.approx(0.2 / (10 ** 0.5 * 0.02))


def test_emf_of_the_p1db_level():
    # -20 dBm available from 100 ohm differential: 44.7 mV peak on each pin
    assert operating.emf_peak(-20, 50) == pytest.approx(44.72e-3, rel=1e-3)


def test_cmim_side_returns_the_capacitance():
    side = passives.cmim_side(1.0e-12)
    assert passives.cmim_farads(side, side) == pytest.approx(1.0e-12, rel=0.01)


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

PARAMS = {
    "feed": "rdd", "nmos_finger_um": 10.0, "nmos_width_um": 204.0, "nmos_l_um": 0.3,
    "pmos_finger_um": 20.0, "pmos_width_um": 395.0, "pmos_l_um": 0.35, "rdd_ohm": 200.0,
    "cc_f": 1.0e-12, "rb_ohm": 1000.0, "rl_ohm": 1000.0, "switch_finger_um": 5.0, "switch_width_um": 23.0,
}


def test_compose_puts_every_finger_on_the_axis(spec):
    data = candidate.compose(PARAMS, spec, {"w_um": 1.0, "l_um": 5.565})
    assert data["gm"]["nmos"] == {"w_um": 200.0, "l_um": 0.3, "ng": 20}
    assert data["gm"]["pmos"] == {"w_um": 400.0, "l_um": 0.35, "ng": 20}
    assert data["switch"]["nmos"]["ng"] % 2 == 0
    assert data["switch"]["nmos"]["w_um"] / data["switch"]["nmos"]["ng"] == 5.0
    assert passives.rppd_ohms(**data["load"]["rl"]) / 2 == pytest.approx(1000.0, rel=0.01)
    assert passives.rppd_ohms(**data["gm"]["rdd"]) == pytest.approx(200.0, rel=0.01)


def test_ranking_keeps_distinct_designs_and_the_earlier_tie(spec):
    one = candidate.compose(PARAMS, spec, {"w_um": 1.0, "l_um": 5.565})
    two = copy.deepcopy(one)
    two["mixer"]["rb"]["l_um"] += 1
    record = [
        search.Trial(0, {}, one, feasible=True, score=0.2),
        search.Trial(1, {}, two, feasible=True, score=0.2),
        search.Trial(2, {}, copy.deepcopy(one), feasible=True, score=0.3),
        search.Trial(3, {}, two, feasible=False, score=0.5),
    ]
    chosen = search.ranked(record, 3)
    assert [entry.number for entry in chosen] == [2, 1]
    assert search.first_feasible(record) == 1


@pytest.mark.parametrize("rows, guide, expected", [
    (0.10, -0.3, -0.3),
    (0.11, -0.3, -0.3),
    (0.09, -0.3, 0.09 - 0.1 - 1),
])
def test_fallback_score_holds_the_margin_first(rows, guide, expected):
    assert search.fallback_score(rows, guide, 0.1) == pytest.approx(expected)


def test_fallback_score_ranks_any_trial_that_holds_the_margin_above_one_that_does_not():
    assert search.fallback_score(0.1, -0.99, 0.1) > search.fallback_score(0.0999, 5.0, 0.1)


@pytest.mark.parametrize("exact, expected", [(0.0, -0.3), (-0.01, -1.01)])
def test_fallback_score_holds_the_counts_at_their_limit(exact, expected):
    assert search.fallback_score(0.2, -0.3, 0.1, exact) == pytest.approx(expected)


def test_closure_without_the_guides(spec):
    results = passing(spec)
    results["ss 1.08 V"]["ft_hz"] = 1e9
    verdicts = judgement.judge(results, spec)
    assert not judgement.closed(verdicts)
    assert judgement.closed(verdicts, guides=False)
    results["ss 1.08 V"]["noise_v"] = 2.1e-9
    assert not judgement.closed(judgement.judge(results, spec), guides=False)


# ------------------------------------------------------------------------------
# Worker count and bad spec files
# ------------------------------------------------------------------------------

SMALL = ROOT / "tests" / "cases" / "sizing_small.toml"


def _size(folder, jobs):
    outcome = sizing.run(SMALL.relative_to(ROOT), folder / "runs", jobs=jobs)
    text, written = sizing.write(outcome, folder / "design", "alymixsizer size tests/cases/sizing_small.toml")
    return text, {path.name: path.read_bytes() for path in written}


def test_one_and_two_workers_size_the_same(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    one = _size(tmp_path / "one", 1)
    two = _size(tmp_path / "two", 2)
    assert one == two
    assert "mixer.json" in one[1]


def _untouched(tmp_path, spec_text):
    out = tmp_path / "design"
    out.mkdir()
    (out / "mixer.json").write_text("kept\n")
    bad = tmp_path / "bad.toml"
    if spec_text is not None:
        bad.write_text(spec_text)
    code = cli.main(["size", str(bad), "--out", str(out), "--folder", str(tmp_path / "runs")])
    assert code == 2
    assert sorted(path.name for path in out.iterdir()) == ["mixer.json"]
    assert (out / "mixer.json").read_text() == "kept\n"


@pytest.mark.parametrize("change, words", [
    (None, "cannot be read"),
    (("[targets]", "[targets"), "not valid TOML"),
    (('"ff 1.2 V"]', '"ff 1.5 V"]'), "corners.current[0]"),
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "key kit"),
    (('current_max      = "3 mA"', 'current_max      = "3 dB"'), "targets.current_max"),
])
def test_bad_spec_files_leave_the_design_untouched(tmp_path, monkeypatch, capsys, change, words):
    monkeypatch.chdir(ROOT)
    text = None
    if change is not None:
        text = SPEC.read_text()
        assert change[0] in text
        text = text.replace(change[0], change[1], 1)
    _untouched(tmp_path, text)
    error = capsys.readouterr().err
    assert str(tmp_path / "bad.toml") in error and words in error


def test_verification_widens_every_judgement_but_the_guard(spec):
    wide = judgement.widened(spec)
    assert wide["corners"]["current"] == [("tt", 1.2), ("ss", 1.2), ("ff", 1.2)]
    assert len(wide["corners"]["noise"]) == 9
    assert wide["corners"]["headroom"] == [("tt", 1.0)]
    small = sizing.read_spec(SMALL, ROOT / "signoff" / "mixer.limits.toml")
    assert judgement.widened(small)["corners"]["current"] == [("ff", 1.2)]


def test_lo_factor_of_a_square_wave_is_one():
    phases = np.sin(2 * math.pi * (np.arange(operating.LO_PHASES) + 0.5) / operating.LO_PHASES)
    gain = {"gm_s": 0.03, "gds_s": 1e-3, "cgd_f": 1e-13, "cdg_f": 2e-13, "cdb_f": 1e-13, "rf_ohm": 1500.0,
            "cc_f": 1e-12, "rb_ohm": 1200.0, "cp_f": 4e-14}
    pair = {"phases": phases, "steering": np.sign(phases), "conductance": np.full(operating.LO_PHASES, 5e-3)}
    gain["switch_ratio"] = abs(equations.division(2.44e9, gain["gm_s"], gain["gds_s"], gain["cgd_f"],
                                                  gain["cdg_f"], gain["cdb_f"], gain["rf_ohm"], gain["cc_f"],
                                                  gain["rb_ohm"], gain["cp_f"], 5e-3))
    assert operating.lo_factor(gain, pair, 2.44e9) == pytest.approx(1.0, abs=2e-3)


# ------------------------------------------------------------------------------
# Gain from the EMF and the input in the report
# ------------------------------------------------------------------------------

def test_gain_run_keeps_the_gain_at_the_pins_and_from_the_emf(monkeypatch, tmp_path):
    monkeypatch.setattr(schematic, "conversion_run",
                        lambda cells, run, corner, vdd: {"vcg_db": 11.9, "source_db": 8.2, "idd_ma": 1.4})
    assert verification._gain_run([], tmp_path, "ss", 1.08) == {"gain_db": 11.9, "emf_gain_db": 8.2,
                                                                "idd_a": pytest.approx(1.4e-3)}


@pytest.mark.parametrize("pins, emf", [(11.9, 8.2), (8.2, 11.9)])
def test_division_is_the_emf_gain_less_the_gain_at_the_pins(spec, pins, emf):
    results = passing(spec)
    for here in results.values():
        here["gain_db"], here["emf_gain_db"] = pins, emf
    rows = report._source_rows(judgement.judge(results, spec), results)
    assert rows[2:] == [f"| conversion gain | ss 1.08 V | {pins:.2f} dB | {emf:.2f} dB | {emf - pins:+.2f} dB |",
                        f"| median gain at 1.0 V | tt 1 V | {pins:.2f} dB | {emf:.2f} dB | {emf - pins:+.2f} dB |"]


@pytest.mark.parametrize("reactance, shown", [(-60.0, "20.0 - j60.0 ohm"), (60.0, "20.0 + j60.0 ohm")])
def test_input_rows_give_each_pin_and_the_differential(spec, reactance, shown):
    results = passing(spec)
    results["ss 1.08 V"].update(zin_re_ohm=20.0, zin_im_ohm=reactance)
    rows = report._input_rows(spec, results)
    omega = 2 * math.pi * 2.44e9
    capacitance = (1 / complex(20.0, reactance)).imag / omega
    assert rows[2] == (f"| ss 1.08 V | each pin | {shown} | 63.2 ohm | {capacitance * 1e12:.3f} pF "
                       "| 20.00 GHz |")
    assert rows[3].startswith(f"| ss 1.08 V | differential | {report._complex(complex(40.0, 2 * reactance))} "
                              f"| 126.5 ohm | {capacitance / 2 * 1e12:.3f} pF |")


def test_input_rows_without_the_impedance_fail(spec):
    with pytest.raises(KeyError):
        report._input_rows(spec, passing(spec))


# ------------------------------------------------------------------------------
# Arriving RF current against an AC analysis
# ------------------------------------------------------------------------------

PROBE_BENCH = """* arriving.sp    RF current into the switch pairs, LO static
.param vemf_pk = {2 * sqrt(rs_half * 1e-3 * pwr(10, -20 / 10))}
vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer
vrfp emf_p 0 dc 0 ac {vemf_pk}
vrfn emf_n 0 dc 0 ac {vemf_pk} 180
rrfp emf_p crf_p {rs_half}
rrfn emf_n crf_n {rs_half}
ccrp crf_p rf_p 20p
ccrn crf_n rf_n 20p
rlop lo_p 0 {rs_half}
rlon lo_n 0 {rs_half}
clp if_p 0 {cl_if}
cln if_n 0 {cl_if}
.control
set num_threads=1
ac lin 1 2.44g 2.44g
let arriving = mag(v.xdut.vprobe#branch)
print arriving
.endc
.end
"""


def test_arriving_current_matches_an_ac_analysis(tmp_path, spec, monkeypatch):
    monkeypatch.chdir(ROOT)
    data = design.load(ROOT / "design" / "mixer.json")
    cells = verification.write_candidate(data, tmp_path / "candidate")
    op = schematic.operating_point(cells, tmp_path / "op", "tt", 1.2)

    # A zero-volt source between the common sources of one pair and its switches
    top = tmp_path / "candidate" / "cells" / "mixer.spice"
    text = top.read_text()
    assert "xsw vss src_p src_n " in text
    text = text.replace("xsw vss src_p src_n ", "xsw vss sw_p src_n ").replace(
        ".ends mixer", "vprobe src_p sw_p 0\n.ends mixer")
    top.write_text(text)
    bench = tmp_path / "arriving.sp"
    bench.write_text(PROBE_BENCH)
    deck = ngspice.compose(bench, cells, "tt", 1.2)
    simulated = ngspice.run(deck, tmp_path / "ac", expect=["arriving"])["arriving"]

    modelled = operating.figures(operating.Devices(), data, "tt", 1.2, None, spec, op=op)["arriving_a"]
    assert modelled == pytest.approx(simulated, rel=0.15)
