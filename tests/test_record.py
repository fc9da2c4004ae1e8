# ==============================================================================
# test_record.py    Search record of the sizer, its replay and tolerance
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from alymixsizer import cli, judgement, record, search, sizing, tables, tolerance

ROOT    = Path(__file__).resolve().parents[1]
SMALL   = Path("tests") / "cases" / "sizing_small.toml"
COMMAND = f"alymixsizer size {SMALL}"

LAYOUT = record.Layout(params=("feed", "width"), judged=(("gain_db", "ss 1 V"), ("gm_fingers", "layout")),
                       replica=("v_bias",), simulated=("gain_db", "v_loc"), words=("feed",))


def small_record():
    return record.Record(
        command="alymixsizer size tests/cases/one.toml", host="test host",
        replica={"ss 1 V": {"v_bias": 0.7}},
        search=[
            record.Row(0, {"feed": "rdd", "width": 120.5}, -0.25, -1.5, "",
                       {"ss 1 V": {"gain_db": 10.5}, "layout": {"gm_fingers": 58.0}}),
            record.Row(1, {"feed": "rdd", "width": 80.0}, -10.0, -10.0, "no crossing on the voltage grid"),
        ],
        fallback=[record.Row(2, {"feed": "rdd", "width": 99.125}, 0.125, None, "",
                             {"ss 1 V": {"gain_db": 12.0}, "layout": {"gm_fingers": 40.0}})],
        verified=[(2, {"ss 1 V": {"gain_db": 11.75, "v_loc": 0.875}, "tt 1 V": {"gain_db": 12.5, "v_loc": 0.9}})],
    )


# ------------------------------------------------------------------------------
# Deviation and audit
# ------------------------------------------------------------------------------

def test_gain_deviation_is_a_voltage_ratio():
    assert record.deviation("gain_db", 11.0, 10.0) == pytest.approx(10 ** 0.05 - 1)
    assert record.deviation("idd_a", 2.2e-3, 2.0e-3) == pytest.approx(0.1)


@pytest.mark.parametrize("kind", ["table", "simulation"])
@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_audit_just_inside_and_just_past(kind, share, passes):
    audit = record.Audit()
    limit = audit.tolerances[kind]
    value = 2.0e-3 * (1 + share * limit)
    if passes:
        audit.check(kind, "trial 7", "idd_a", value, 2.0e-3)
    else:
        with pytest.raises(record.RecordError, match=r"trial 7: idd_a .* tolerance"):
            audit.check(kind, "trial 7", "idd_a", value, 2.0e-3)


def test_audit_of_a_gain_just_past_in_db():
    audit = record.Audit()
    step = 20 * math.log10(1 + 1.1 * record.SIMULATION_TOLERANCE)
    with pytest.raises(record.RecordError, match="gain_db"):
        audit.check("simulation", "candidate 1", "gain_db", 11.0 + step, 11.0)
    audit.check("simulation", "candidate 1", "gain_db", 11.0 + 0.9 * step, 11.0)


def test_audit_holds_a_count_exactly():
    audit = record.Audit(exact=("gm_fingers",))
    with pytest.raises(record.RecordError, match="gm_fingers"):
        audit.check("table", "trial 3", "gm_fingers", 60.0 * (1 + 1e-12), 60.0)


@pytest.mark.parametrize("value, committed", [(None, 1.0), (1.0, None), (math.nan, 1.0)])
def test_audit_of_a_missing_or_garbled_figure_fails(value, committed):
    with pytest.raises(record.RecordError, match="trial 3"):
        record.Audit().check("table", "trial 3", "idd_a", value, committed)


@pytest.mark.parametrize("order", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_measuring_audit_keeps_the_largest_in_either_order(order):
    audit = record.Audit(strict=False)
    for index, share in enumerate(order):
        audit.check("table", f"trial {index}", "noise_v", 1.0 + share, 1.0)
    measured, where = audit.largest[("table", "noise_v")]
    assert measured == pytest.approx(3e-7, rel=1e-6)
    assert where == f"trial {order.index(3e-7)}"


def test_audit_of_results_without_a_point_fails():
    with pytest.raises(record.RecordError, match="no figures at ss 1 V"):
        record.Audit().results("table", "replica bias", {}, {"ss 1 V": {"v_bias": 0.7}})


# ------------------------------------------------------------------------------
# Writing and reading
# ------------------------------------------------------------------------------

def test_record_reads_back_to_the_same_text():
    written = record.text(small_record(), LAYOUT)
    parsed = record.parse(written, LAYOUT, "one.csv")
    assert parsed == small_record()
    assert record.text(parsed, LAYOUT) == written


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot be read"):
        record.read(tmp_path / "none.csv", LAYOUT)


def _edited(old, new, count=1):
    written = record.text(small_record(), LAYOUT)
    assert old in written
    return written.replace(old, new, count)


@pytest.mark.parametrize("old, new, words", [
    ("# Recorded on test host\n", "", "comment lines"),
    ("stage,trial,point,feed,width,", "stage,trial,point,feed,length,", "lacks width"),
    ("120.5", "120.5x", "width '120.5x' is not a number"),
    ("10.5,", "10.5,,", "fields where the header has"),
    ("search,1,", "searched,1,", "unknown stage"),
    ("search,1,", "search,4,", "trial 4 where trial 1 is due"),
    ("fallback,2,", "fallback,1,", "trial 1 where trial 2 is due"),
    ("replica,,ss 1 V", "replica,,", "names no point"),
])
def test_garbled_record_fails(old, new, words):
    with pytest.raises(record.RecordError, match=words):
        record.parse(_edited(old, new), LAYOUT, "one.csv")


def test_record_without_trials_fails():
    header = ",".join(LAYOUT.columns())
    text = f"# Generated by `{COMMAND}`; edit the spec, not this file.\n# Recorded on test host\n{header}\n"
    with pytest.raises(record.RecordError, match="no trial"):
        record.parse(text, LAYOUT, "one.csv")


def test_stage_out_of_order_fails():
    written = record.text(small_record(), LAYOUT)
    lines = written.splitlines(keepends=True)
    replica = next(line for line in lines if line.startswith("replica,"))
    moved = "".join(line for line in lines if line != replica) + replica
    with pytest.raises(record.RecordError, match="stage replica after verify"):
        record.parse(moved, LAYOUT, "one.csv")


# ------------------------------------------------------------------------------
# Replay of a short sizing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        outcome = sizing.run(SMALL, folder / "runs")
        _, written = sizing.write(outcome, folder / "out", COMMAND)
    assert len(written) == 3
    return folder / "out", outcome.spec


def _replay(tmp_path, spec_path, text, capsys):
    path = tmp_path / record.NAME
    path.write_text(text)
    code = cli.main(["size", str(spec_path), "--replay", str(path), "--out", str(tmp_path / "out"),
                     "--folder", str(tmp_path / "runs")])
    return code, capsys.readouterr().err


def _loose_figure(row, spec):
    """A judged figure of a solved trial that binds neither its objective nor its carried value."""
    verdicts = judgement.judge(search.results_of(row.figures), spec)
    rows = judgement.row_margin(verdicts)
    for verdict in verdicts:
        if verdict["figure"] not in judgement.GUIDES + judgement.EXACT and verdict["margin"] > rows + 0.01:
            return verdict["figure"], verdict["corner"]
    return None


def _scaled_figure(text, spec, stage, share, tolerance):
    """The record with one loose figure of the first solved trial of stage moved by share of tolerance."""
    parsed = record.parse(text, search.record_layout(spec), "record")
    rows = parsed.search if stage == "search" else parsed.fallback
    for row in rows:
        if row.reason:
            continue
        found = _loose_figure(row, spec)
        if found:
            figure, point = found
            row.figures[point][figure] *= 1 + share * tolerance
            return record.text(parsed, search.record_layout(spec)), row.number, figure
    raise AssertionError(f"no loose figure in the {stage} rows")


def test_replay_gives_the_same_files_and_holds_figures_just_inside(sized, tmp_path, capsys, monkeypatch):
    out, spec = sized
    monkeypatch.chdir(ROOT)
    text = (out / record.NAME).read_text()
    text, _, _ = _scaled_figure(text, spec, "search", 0.9, record.TABLE_TOLERANCE)
    parsed = record.parse(text, search.record_layout(spec), "record")
    number, results = parsed.verified[0]
    point = next(iter(results))
    results[point]["v_loc"] *= 1 + 0.9 * record.SIMULATION_TOLERANCE
    text = record.text(parsed, search.record_layout(spec))

    code, error = _replay(tmp_path, SMALL, text, capsys)
    assert code == 0, error
    for name in ("mixer.json", "sizing.md"):
        assert (tmp_path / "out" / name).read_bytes() == (out / name).read_bytes(), name
    assert (tmp_path / "out" / record.NAME).read_text() == text


@pytest.mark.parametrize("stage", ["search", "fallback"])
def test_replay_of_a_figure_just_outside_fails_with_the_trial(sized, tmp_path, capsys, monkeypatch, stage):
    out, spec = sized
    monkeypatch.chdir(ROOT)
    text, number, figure = _scaled_figure((out / record.NAME).read_text(), spec, stage, 1.1,
                                          record.TABLE_TOLERANCE)
    code, error = _replay(tmp_path, SMALL, text, capsys)
    assert code == 2
    assert f"trial {number}" in error and figure in error and "tolerance" in error
    assert len(error.strip().splitlines()) == 1


def test_replay_of_a_verified_figure_just_outside_fails_with_the_candidate(sized, tmp_path, capsys,
                                                                             monkeypatch):
    out, spec = sized
    monkeypatch.chdir(ROOT)
    parsed = record.parse((out / record.NAME).read_text(), search.record_layout(spec), "record")
    number, results = parsed.verified[0]
    point = list(results)[-1]
    results[point]["v_loc"] *= 1 + 1.1 * record.SIMULATION_TOLERANCE
    code, error = _replay(tmp_path, SMALL, record.text(parsed, search.record_layout(spec)), capsys)
    assert code == 2
    assert f"candidate 1, trial {number} at {point}: v_loc" in error


def test_replay_of_a_changed_parameter_fails_with_the_trial(sized, tmp_path, capsys, monkeypatch):
    out, spec = sized
    monkeypatch.chdir(ROOT)
    parsed = record.parse((out / record.NAME).read_text(), search.record_layout(spec), "record")
    row = parsed.search[3]
    row.params["rb_ohm"] = row.params["rb_ohm"] * (1 + 1e-15) + 1e-12
    code, error = _replay(tmp_path, SMALL, record.text(parsed, search.record_layout(spec)), capsys)
    assert code == 2
    assert "trial 3: the sampler suggests rb_ohm" in error


def test_replay_of_an_objective_that_its_figures_do_not_give_fails(sized, tmp_path, capsys, monkeypatch):
    out, spec = sized
    monkeypatch.chdir(ROOT)
    parsed = record.parse((out / record.NAME).read_text(), search.record_layout(spec), "record")
    row = next(row for row in parsed.search if not row.reason)
    row.objective += 1e-6
    code, error = _replay(tmp_path, SMALL, record.text(parsed, search.record_layout(spec)), capsys)
    assert code == 2
    assert f"trial {row.number} of the record: objective" in error


@pytest.mark.parametrize("text", [None, "not a record\n", ""])
def test_replay_of_a_missing_or_garbled_record_fails(tmp_path, capsys, monkeypatch, text):
    monkeypatch.chdir(ROOT)
    path = tmp_path / record.NAME
    if text is not None:
        path.write_text(text)
    out = tmp_path / "out"
    code = cli.main(["size", str(SMALL), "--replay", str(path), "--out", str(out), "--folder", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    assert code == 2
    assert str(path) in error and len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_replay_of_another_spec_fails(sized, tmp_path, capsys, monkeypatch):
    out, _ = sized
    monkeypatch.chdir(ROOT)
    code, error = _replay(tmp_path, Path("spec") / "mixer.toml", (out / record.NAME).read_text(), capsys)
    assert code == 2
    assert "columns do not match the spec" in error or "recorded by" in error


# ------------------------------------------------------------------------------
# Tolerance measurement
# ------------------------------------------------------------------------------

def test_perturbed_tables_scale_every_value_by_one_step(tmp_path):
    folder = tolerance.perturbed_tables(ROOT / tables.FOLDER, tmp_path, 1e-3, 5, corners=("tt",))
    for device in tolerance.DEVICES:
        name = tables.file_name(device, "tt", 27)
        tables.Table(folder / name)
        with np.load(ROOT / tables.FOLDER / name) as before, np.load(folder / name) as after:
            for quantity in tables.QUANTITIES:
                base = before[quantity]
                ratio = after[quantity][base != 0] / base[base != 0]
                steps = np.round((ratio - 1) / 1e-3, 9)
                assert set(np.unique(steps)) == {-1.0, 1.0}, quantity


def test_perturbed_tables_repeat_with_their_seed(tmp_path):
    source = ROOT / tables.FOLDER
    one = tolerance.perturbed_tables(source, tmp_path / "one", 1e-3, 5, corners=("tt",))
    two = tolerance.perturbed_tables(source, tmp_path / "two", 1e-3, 5, corners=("tt",))
    name = tables.file_name("sg13_lv_nmos", "tt", 27)
    assert (one / name).read_bytes() == (two / name).read_bytes()


def test_jitter_scales_by_one_step_and_repeats():
    values = {"v_bias": 0.7, "i_replica": 4e-5, "gain_db": 11.0}
    first, second = tolerance.Jitter(1e-5, 3), tolerance.Jitter(1e-5, 3)
    for _ in range(4):
        shaken = first(values)
        assert shaken == second(values)
        for name, value in values.items():
            assert abs(abs(shaken[name] / value - 1) - 1e-5) < 1e-12


@pytest.mark.parametrize("scale, print_scale", [(0.0, 1e-5), (1e-7, -1e-5)])
def test_tolerance_of_no_perturbation_fails(tmp_path, scale, print_scale):
    with pytest.raises(record.RecordError, match="positive"):
        tolerance.measure(SMALL, tmp_path / "none.csv", scale, print_scale, folder=tmp_path)


def test_measured_deviation_of_a_printed_figure_is_its_perturbation(sized, tmp_path, monkeypatch):
    # The supply current of the verification is the gain run's value itself, so its
    # deviation is the print scale; a gain in dB moves by its own value times the scale
    out, _ = sized
    monkeypatch.chdir(ROOT)
    audit = tolerance.measure(SMALL, out / record.NAME, 1e-7, 1e-4, folder=tmp_path)
    assert audit.largest[("simulation", "idd_a")][0] == pytest.approx(1e-4, rel=1e-6)
    parsed = record.parse((out / record.NAME).read_text(), search.record_layout(sized[1]), "record")
    highest = max(values["gain_db"] for _, results in parsed.verified for values in results.values())
    measured, where = audit.largest[("simulation", "gain_db")]
    assert measured == pytest.approx(10 ** (highest * 1e-4 / 20) - 1, rel=1e-3)
    assert audit.largest[("simulation", "v_bias")][0] == pytest.approx(1e-4, rel=1e-6)
