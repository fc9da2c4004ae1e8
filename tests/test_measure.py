# ==============================================================================
# test_measure.py    Bench figures from synthetic ngspice waveforms
# ==============================================================================

import ast
import math
import random
import re
import sys
from pathlib import Path

import pytest

from alymixsizer import measure
from alymixsizer.measure import MeasureError

F_RF     = 2.44e9
F_LO     = 2.43e9
F_IF     = 10e6
LO_VPK   = 0.3
RS_HALF  = 50.0

RECORD   = 125e-9
SETTLE   = 25e-9
LATER    = 100e-9
LO_CYCLE = 1 / F_LO
WINDOW   = 97 / F_LO

PARAMETERS = {
    "SIGNOFF_F_RF":             "2.44e9",
    "SIGNOFF_F_LO":             "2.43e9",
    "SIGNOFF_LO_VPK":           "0.3",
    "SIGNOFF_RS_HALF":          "50",
    "SIGNOFF_MC_GAIN_MIN_DB":   "6",
    "SIGNOFF_MC_OFFSET_MAX_MV": "15",
}


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def _times(stop, seed=1):
    """Time points from 0 to just past stop, steps drawn from 5 ps to 10 ps."""
    steps = random.Random(seed)
    femtoseconds = [0]
    while femtoseconds[-1] < stop * 1e15:
        femtoseconds.append(femtoseconds[-1] + steps.randint(5000, 10000))
    return [count * 1e-15 for count in femtoseconds]


def _tone(time, vpk, frequency, level=0.0, phase=0.0):
    return [level + vpk * math.sin(2 * math.pi * frequency * t + phase) for t in time]


def _add(*waves):
    return [sum(values) for values in zip(*waves)]


def _write_waves(path, waves):
    """Same layout as wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<20}" for name in waves)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in zip(*waves.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def _emf_for_dbm(dbm):
    """Differential EMF peak of the gain bench for an available power."""
    return 2 * 2 * math.sqrt(RS_HALF * 1e-3 * 10 ** (dbm / 10))


def _mixer_waves(if_vpk=0.05, rf_vpk=0.02, emf_vpk=0.04, idd=-3.2e-3, offset=4e-3, bias_drift=0.0, seed=1):
    time     = _times(RECORD, seed)
    output   = _tone(time, if_vpk / 2, F_IF, phase=0.4)
    pins     = _tone(time, rf_vpk / 2, F_RF, phase=0.3)
    source   = _tone(time, emf_vpk / 2, F_RF)
    lo_leak  = _tone(time, 0.01, F_LO)
    ripple   = _tone(time, 0.01, 2 * F_LO)
    settling = [bias_drift * math.exp(-t / 20e-9) for t in time]
    return {
        "time":          time,
        "i(vdd)":        [idd + 0.02 * value for value in ripple],
        "v(if_p)":       _add(output, ripple, [0.6 + offset / 2] * len(time)),
        "v(if_n)":       _add([-value for value in output], ripple, [0.6 - offset / 2] * len(time)),
        "v(rf_p)":       _add(pins, lo_leak, [0.45] * len(time)),
        "v(rf_n)":       _add([-value for value in pins], lo_leak, [0.45] * len(time)),
        "v(emf_p)":      source,
        "v(emf_n)":      [-value for value in source],
        "v(xdut.vbias)": _add(settling, lo_leak, [0.72] * len(time)),
    }


def _isolation_waves(rf_p_vpk, rf_n_vpk):
    time = _times(SETTLE + WINDOW)
    return {
        "time":    time,
        "v(rf_p)": _add(_tone(time, rf_p_vpk, F_LO, 0.45, 0.2), _tone(time, 0.004, 2 * F_LO)),
        "v(rf_n)": _add(_tone(time, rf_n_vpk, F_LO, 0.45, 2.9), _tone(time, 0.004, 2 * F_LO)),
        "v(if_p)": _tone(time, 0.02, 2 * F_LO, 0.6),
        "v(if_n)": _tone(time, 0.02, 2 * F_LO, 0.6),
    }


def _step(time, at, height):
    return [height if t >= at else 0.0 for t in time]


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_waves_returns_the_columns_by_name(tmp_path):
    waves = {
        "time":   [0.0, 10e-12, 17e-12, 27e-12],
        "i(vdd)": [0.0, -1.5e-3, -3.25e-3, -3.2e-3],
        "v(a)":   [0.6, 0.61, 0.625, 0.599],
    }
    read = measure.read_waves(_write_waves(tmp_path / "tran.txt", waves))
    assert list(read) == ["time", "i(vdd)", "v(a)"]
    for name, values in waves.items():
        assert read[name] == pytest.approx(values, rel=1e-12, abs=1e-30)


def test_read_waves_keeps_a_whole_record(tmp_path):
    waves = _mixer_waves()
    read = measure.read_waves(_write_waves(tmp_path / "tran.txt", waves))
    assert list(read) == list(waves)
    assert len(read["time"]) == len(waves["time"])
    assert read["v(if_p)"][-1] == pytest.approx(waves["v(if_p)"][-1], rel=1e-11)


def test_read_waves_of_a_missing_file_fails(tmp_path):
    path = tmp_path / "tran.txt"
    with pytest.raises(MeasureError, match=re.escape(str(path)) + ".*cannot be read"):
        measure.read_waves(path)


GOOD_HEADER = " time                v(a)                v(b)\n"
GOOD_ROW    = " 0.000000000000e+00  6.000000000000e-01  4.000000000000e-01 \n"
LATER_ROW   = " 1.000000000000e-11  6.100000000000e-01  4.100000000000e-01 \n"


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" v(a)                time\n" + GOOD_ROW + LATER_ROW, "line 1: expected a header"),
    (" time                v(a)                v(a)\n" + GOOD_ROW + LATER_ROW, "line 1: a column name repeats"),
    (GOOD_HEADER + GOOD_ROW + " 1.000000000000e-11  6.100000000000e-01 \n", "line 3: 2 fields, expected 3"),
    (GOOD_HEADER + GOOD_ROW + LATER_ROW.replace("6.100000000000e-01", "6.1O0e-01"), "line 3: not a number"),
    (GOOD_HEADER + GOOD_ROW + LATER_ROW.replace("6.100000000000e-01", "nan"), "line 3: a value is not finite"),
    (GOOD_HEADER + GOOD_ROW + LATER_ROW.replace("6.100000000000e-01", "inf"), "line 3: a value is not finite"),
    (GOOD_HEADER + LATER_ROW + GOOD_ROW, "time does not rise"),
    (GOOD_HEADER + GOOD_ROW + GOOD_ROW, "time does not rise"),
    (GOOD_HEADER + GOOD_ROW, "fewer than two time points"),
    (GOOD_HEADER, "fewer than two time points"),
], ids=["empty", "header", "repeated_name", "missing_field", "garbled_number", "nan", "infinity",
        "time_falls", "time_stands", "single_row", "header_only"])
def test_read_waves_of_a_bad_file_fails_naming_it(tmp_path, text, words):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(str(path)) + ".*" + re.escape(words)):
        measure.read_waves(path)


def test_a_missing_column_fails_naming_it():
    with pytest.raises(MeasureError, match=r"tran\.txt: no column v\(if_p\)"):
        measure.difference({"time": [0.0, 1.0], "v(if_n)": [0.0, 0.0]}, "v(if_p)", "v(if_n)", "tran.txt")


def test_read_figures_of_a_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_db = 9.60506\n\noffset_mv = 0.445056\npass = 1\n")
    assert measure.read_figures(path) == {"gain_db": 9.60506, "offset_mv": 0.445056, "pass": 1.0}


@pytest.mark.parametrize("text, words", [
    ("gain_db = 9.6\nthe bias has not settled\n", "line 2: expected name = number"),
    ("gain_db = many\n",                          "line 1: 'many' is not a number"),
    ("gain_db = inf\n",                           "line 1: gain_db is not finite"),
])
def test_read_figures_of_a_garbled_post_log_fails(tmp_path, text, words):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(words)):
        measure.read_figures(path)


def test_read_figures_of_a_missing_post_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="post.log: cannot be read"):
        measure.read_figures(tmp_path / "post.log")


# ------------------------------------------------------------------------------
# Sums over a window
# ------------------------------------------------------------------------------

def test_integral_and_mean_of_a_ramp_between_samples():
    time = [0.0, 3e-9, 4e-9, 10e-9]
    ramp = [2e6 * t + 0.5 for t in time]
    assert measure.integral(time, ramp, 1e-9, 7e-9).real == pytest.approx(1e6 * (7e-9**2 - 1e-9**2) + 0.5 * 6e-9,
                                                                        rel=1e-12)
    assert measure.mean(time, ramp, 1e-9, 7e-9) == pytest.approx(0.5 + 2e6 * 4e-9, rel=1e-12)


def test_integral_of_a_tone_at_its_frequency():
    time = _times(10 / F_LO)
    total = measure.integral(time, _tone(time, 0.2, F_LO), 0.0, 10 / F_LO, F_LO)
    assert total.imag == pytest.approx(-0.2 / 2 * 10 / F_LO, rel=5e-3)
    assert abs(total.real) < 1e-3 * abs(total.imag)


@pytest.mark.parametrize("start, stop", [(-1e-12, 5e-9), (0.0, 10.001e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_a_window_outside_the_record_fails(start, stop):
    with pytest.raises(MeasureError, match="lies outside the record"):
        measure.integral([0.0, 4e-9, 10e-9], [1.0, 2.0, 3.0], start, stop)


def test_amplitude_of_two_tones_over_whole_periods():
    time = _times(RECORD)
    stop = time[-1]
    start = stop - 1 / F_IF
    values = _add(_tone(time, 0.1, F_LO, 0.3, 1.1), _tone(time, 0.02, F_IF, phase=-0.5))
    assert measure.amplitude(time, values, F_LO, start, stop) == pytest.approx(0.1, rel=5e-3)
    assert measure.amplitude(time, values, F_IF, start, stop) == pytest.approx(0.02, rel=5e-3)


def test_amplitude_of_one_tone_does_not_leak_into_the_other():
    time = _times(RECORD)
    stop = time[-1]
    start = stop - 1 / F_IF
    assert measure.amplitude(time, _tone(time, 0.1, F_LO, 0.3), F_IF, start, stop) < 1e-5
    assert measure.amplitude(time, _tone(time, 0.02, F_IF, 0.3), F_LO, start, stop) < 1e-5
    assert measure.amplitude(time, _tone(time, 0.1, F_RF, 0.3), F_LO, start, stop) < 1e-5


def test_amplitude_under_a_large_level_over_97_lo_periods():
    time = _times(SETTLE + WINDOW)
    stop = time[-1]
    start = stop - WINDOW
    values = _tone(time, 1e-3, F_LO, 0.5, 0.7)
    assert measure.amplitude(time, values, F_LO, start, stop, remove_mean=True) == pytest.approx(1e-3, rel=1e-2)

    # The level integrates to zero over whole LO periods and needs no removal
    assert measure.amplitude(time, values, F_LO, start, stop) == pytest.approx(1e-3, rel=1e-2)


@pytest.mark.parametrize("periods", [97.5, 96.75])
def test_remove_mean_keeps_the_level_out_of_a_part_period(periods):
    time = _times(SETTLE + WINDOW)
    stop = time[-1]
    start = stop - periods / F_LO
    values = _tone(time, 1e-3, F_LO, 0.5, 0.7)
    assert measure.amplitude(time, values, F_LO, start, stop, remove_mean=True) == pytest.approx(1e-3, rel=1e-2)
    assert measure.amplitude(time, values, F_LO, start, stop) > 2e-3


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_drift_of_a_ramp_is_its_slope_times_the_gap():
    time = _times(RECORD)
    ramp = [4e3 * t for t in time]
    assert measure.drift(time, ramp, SETTLE, LATER, LO_CYCLE) == pytest.approx(4e3 * LATER, rel=1e-9)
    assert measure.drift(time, [-value for value in ramp], SETTLE, LATER, LO_CYCLE) == pytest.approx(4e3 * LATER,
                                                                                                     rel=1e-9)


def test_an_exponential_drift_fails_the_settling():
    time = _times(RECORD)
    tau = 20e-9
    values = _add(_tone(time, 0.1, F_RF), _tone(time, 0.1, F_LO), _tone(time, 0.02, F_IF),
                  [0.7 + 5e-3 * math.exp(-t / tau) for t in time])

    # Mean of the exponential over the LO period ending at t
    expected = 5e-3 * tau / LO_CYCLE * (math.exp(LO_CYCLE / tau) - 1) * (math.exp(-SETTLE / tau) -
                                                                         math.exp(-(SETTLE + LATER) / tau))
    assert expected > 1e-3
    assert measure.drift(time, values, SETTLE, LATER, LO_CYCLE) == pytest.approx(expected, rel=1e-2)
    with pytest.raises(MeasureError, match=r"tran\.txt: v\(xdut\.vbias\) moved 1\.4\d\d mV .*not settled"):
        measure.check_settled({"time": time, "v(xdut.vbias)": values}, SETTLE, LATER, LO_CYCLE, "tran.txt")


def test_pure_tones_pass_the_settling():
    time = _times(RECORD)
    waves = {
        "time":   time,
        "v(rf)":  _tone(time, 0.1, F_RF, 0.45),
        "v(lo)":  _tone(time, 0.3, F_LO, 0.9),
        "v(if)":  _tone(time, 0.02, F_IF, 0.6),
        "i(vdd)": [-3e-3 + 1e-3 * t / RECORD for t in time],
    }
    assert measure.check_settled(waves, SETTLE, LATER, LO_CYCLE)[1] < 1e-5


@pytest.mark.parametrize("height, settled", [(0.99e-3, True), (1.01e-3, False)])
def test_settling_limit_of_1_mv(height, settled):
    time = _times(RECORD)
    waves = {"time": time, "v(a)": _step(time, 60e-9, height)}
    if settled:
        assert measure.check_settled(waves, SETTLE, LATER, LO_CYCLE) == ("v(a)", pytest.approx(height, rel=1e-9))
    else:
        with pytest.raises(MeasureError, match=r"v\(a\) moved 1\.010 mV"):
            measure.check_settled(waves, SETTLE, LATER, LO_CYCLE)


@pytest.mark.parametrize("names", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_settling_reports_the_worst_node_in_either_order(names):
    time = _times(RECORD)
    heights = {"v(a)": 0.3e-3, "v(b)": 0.6e-3}
    waves = {"time": time, **{name: _step(time, 60e-9, heights[name]) for name in names}}
    assert measure.check_settled(waves, SETTLE, LATER, LO_CYCLE) == ("v(b)", pytest.approx(0.6e-3, rel=1e-9))

    heights = {"v(a)": 2e-3, "v(b)": 3e-3}
    waves = {"time": time, **{name: _step(time, 60e-9, heights[name]) for name in names}}
    with pytest.raises(MeasureError, match=r"v\(b\) moved 3\.000 mV"):
        measure.check_settled(waves, SETTLE, LATER, LO_CYCLE)


def test_settling_without_a_node_voltage_fails():
    time = _times(RECORD)
    with pytest.raises(MeasureError, match=r"tran\.txt: no node voltage"):
        measure.check_settled({"time": time, "i(vdd)": [0.0] * len(time)}, SETTLE, LATER, LO_CYCLE, "tran.txt")


# ------------------------------------------------------------------------------
# Conversion and isolation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbm", [-40.0, -20.0, 0.0])
def test_available_power_of_the_bench_source(dbm):
    assert measure.available_dbm(_emf_for_dbm(dbm), RS_HALF) == pytest.approx(dbm, abs=1e-9)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_conversion_of_known_tones(offset):
    result = measure.conversion(_mixer_waves(offset=offset), F_RF, F_LO, "tran.txt")
    assert result["vcg_db"] == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.05)
    assert result["source_db"] == pytest.approx(20 * math.log10(0.05 / 0.04), abs=0.05)
    assert result["emf_v"] == pytest.approx(0.04, rel=5e-3)
    assert result["idd_ma"] == pytest.approx(3.2, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(4.0, rel=1e-6)


def test_conversion_of_an_unsettled_bias_fails():
    with pytest.raises(MeasureError, match=r"tran\.txt: v\(xdut\.vbias\) moved"):
        measure.conversion(_mixer_waves(bias_drift=5e-3), F_RF, F_LO, "tran.txt")


def test_conversion_without_an_if_tone_fails():
    with pytest.raises(MeasureError, match=r"tran\.txt: no tone"):
        measure.conversion(_mixer_waves(if_vpk=0.0, offset=0.0), F_RF, F_LO, "tran.txt")


def test_conversion_without_the_supply_current_fails():
    waves = _mixer_waves()
    del waves["i(vdd)"]
    with pytest.raises(MeasureError, match=r"tran\.txt: no column i\(vdd\)"):
        measure.conversion(waves, F_RF, F_LO, "tran.txt")


@pytest.mark.parametrize("rf_p_vpk, rf_n_vpk", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_isolation_takes_the_larger_lo_tone(rf_p_vpk, rf_n_vpk):
    found = measure.isolation(_isolation_waves(rf_p_vpk, rf_n_vpk), F_LO, LO_VPK, "tran.txt")
    assert found == pytest.approx(20 * math.log10(LO_VPK / 3e-3), abs=0.05)


# ------------------------------------------------------------------------------
# Monte Carlo pass
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db, offset_mv, passed", [
    (6.0,  15.0,  1),
    (5.99, 15.0,  0),
    (6.0,  15.01, 0),
    (5.99, 15.01, 0),
    (3.0,  2.0,   0),
    (12.0, 40.0,  0),
    (12.0, 2.0,   1),
])
def test_mc_pass_limits(gain_db, offset_mv, passed):
    assert measure.mc_pass(gain_db, offset_mv, 6.0, 15.0) == passed


# ------------------------------------------------------------------------------
# P1dB
# ------------------------------------------------------------------------------

def _levels(drops, first=-30.0, step=5.0, reference=10.0):
    return [(first + step * index, reference - drop) for index, drop in enumerate(drops)]


@pytest.mark.parametrize("drops, expected", [
    # -20 + 0.01 / 1.02 * 5 = -19.951
    ([0.0, 0.1, 0.99, 2.01], -20.0),
    # -20 + 0.5 / 1.0 * 5 = -17.5
    ([0.0, 0.1, 0.5, 1.5], -17.5),
    # -20 + 0.5 / 0.99 * 5 = -17.475
    ([0.0, 0.1, 0.5, 1.49], -17.5),
    # -20 + 0.5 / 1.01 * 5 = -17.525
    ([0.0, 0.1, 0.5, 1.51], -17.75),
    # -20 + 0.5 / 0.5 * 5 = -15
    ([0.0, 0.1, 0.5, 1.0, 3.0], -15.0),
    # -30 + 0.01 / 1.01 * 5 = -29.95
    ([0.99, 2.0], -30.0),
], ids=["just_after_a_level", "on_a_step", "just_past_a_step", "just_short_of_a_step", "closing_at_1_db",
        "just_inside_the_lowest"])
def test_p1db_rounds_the_interpolated_crossing_down(drops, expected):
    found, expansion = measure.p1db(10.0, _levels(drops))
    assert found == pytest.approx(expected, abs=1e-9)
    assert expansion == 0.0


def test_p1db_after_gain_expansion():
    # -15 + 0.8 / 1.2 * 5 = -11.667
    found, expansion = measure.p1db(10.0, _levels([0.0, -0.3, -0.5, 0.2, 1.4]))
    assert found == pytest.approx(-11.75, abs=1e-9)
    assert expansion == pytest.approx(0.5, abs=1e-9)


def test_p1db_does_not_depend_on_the_order_of_the_levels():
    levels = _levels([0.0, -0.3, -0.5, 0.2, 1.4, 2.5])
    expected = measure.p1db(10.0, levels)
    assert measure.p1db(10.0, levels[::-1]) == expected
    assert measure.p1db(10.0, [levels[index] for index in (3, 0, 5, 1, 4, 2)]) == expected


@pytest.mark.parametrize("drops, words", [
    ([0.0, 0.3, 0.99], "never falls 1 dB"),
    ([1.0, 2.0], "already 1.000 dB below"),
    ([1.5, 0.5, 2.0], "already 1.500 dB below"),
    ([0.5], "at least two"),
    ([], "at least two"),
], ids=["never_compressed", "compressed_at_the_lowest", "compressed_then_recovered", "one_level", "no_level"])
def test_p1db_off_the_grid_fails(drops, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        measure.p1db(10.0, _levels(drops))


def test_p1db_with_two_levels_at_one_power_fails():
    with pytest.raises(MeasureError, match="same power"):
        measure.p1db(10.0, [(-20.0, 9.5), (-15.0, 8.0), (-20.0, 9.4)])


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def _outcome(argv, capsys):
    code = measure.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in PARAMETERS.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_main_without_the_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, stderr = _outcome(["mc"], capsys)
    assert code == 1
    assert figures == {}
    assert "measure mc: SIGNOFF_DIR is not set" in stderr


@pytest.mark.parametrize("argv", [["noise"], [], ["gain", "mc"]])
def test_main_with_a_bad_bench_gives_usage(monkeypatch, capsys, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, stderr = _outcome(argv, capsys)
    assert code == 2
    assert figures == {}
    assert stderr.startswith("usage:")


@pytest.mark.parametrize("offset, passed", [(4e-3, 1), (20e-3, 0)])
def test_main_mc_prints_gain_offset_and_pass(signoff, capsys, offset, passed):
    _write_waves(signoff / "tran.txt", _mixer_waves(offset=offset))
    code, figures, stderr = _outcome(["mc"], capsys)
    assert code == 0
    assert stderr == ""
    assert list(figures) == ["gain_db", "offset_mv", "pass"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.05)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, rel=1e-4)
    assert figures["pass"] == passed


def test_main_gain_prints_gain_and_current(signoff, capsys):
    _write_waves(signoff / "tran.txt", _mixer_waves())
    code, figures, stderr = _outcome(["gain"], capsys)
    assert code == 0
    assert figures == {"vcg_db": pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.05),
                       "idd_ma": pytest.approx(3.2, rel=1e-4)}


def test_main_isolation_prints_the_lo_to_rf_isolation(signoff, capsys):
    _write_waves(signoff / "tran.txt", _isolation_waves(2e-3, 3e-3))
    code, figures, stderr = _outcome(["isolation"], capsys)
    assert code == 0
    assert figures == {"lo_rf_db": pytest.approx(20 * math.log10(LO_VPK / 3e-3), abs=0.05)}


def test_main_p1db_prints_the_compression_point(signoff, capsys):
    # -20 + 0.7 / 1.2 * 10 = -14.167
    for index, (dbm, gain_db) in enumerate([(-40.0, 8.0), (-20.0, 7.7), (-10.0, 6.5)]):
        emf = _emf_for_dbm(dbm)
        waves = _mixer_waves(if_vpk=emf * 10 ** (gain_db / 20), emf_vpk=emf, rf_vpk=emf / 2, seed=index + 1)
        _write_waves(signoff / f"level{index}.txt", waves)
    code, figures, stderr = _outcome(["p1db"], capsys)
    assert code == 0
    assert figures == {"pin_1db_dbm": pytest.approx(-14.25, abs=1e-9), "expansion_db": 0.0}


def test_main_p1db_with_too_few_levels_fails(signoff, capsys):
    _write_waves(signoff / "level0.txt", _mixer_waves())
    _write_waves(signoff / "level1.txt", _mixer_waves())
    code, figures, stderr = _outcome(["p1db"], capsys)
    assert code == 1
    assert "found level0.txt, level1.txt" in stderr


def test_main_with_a_garbled_record_fails(signoff, capsys):
    path = signoff / "tran.txt"
    path.write_text(GOOD_HEADER + GOOD_ROW + " 1.0e-11  0.61 \n")
    code, figures, stderr = _outcome(["mc"], capsys)
    assert code == 1
    assert figures == {}
    assert f"measure mc: {path}: line 3" in stderr


def test_main_with_a_nan_in_the_record_fails(signoff, capsys):
    waves = _mixer_waves()
    waves["v(if_p)"][-3] = math.nan
    _write_waves(signoff / "tran.txt", waves)
    code, figures, stderr = _outcome(["gain"], capsys)
    assert code == 1
    assert "tran.txt" in stderr


def test_main_without_a_record_fails(signoff, capsys):
    code, figures, stderr = _outcome(["gain"], capsys)
    assert code == 1
    assert "tran.txt: cannot be read" in stderr


@pytest.mark.parametrize("value", [None, "2.44G"])
def test_main_without_a_good_parameter_fails(signoff, monkeypatch, capsys, value):
    _write_waves(signoff / "tran.txt", _mixer_waves())
    if value is None:
        monkeypatch.delenv("SIGNOFF_F_RF")
    else:
        monkeypatch.setenv("SIGNOFF_F_RF", value)
    code, figures, stderr = _outcome(["gain"], capsys)
    assert code == 1
    assert "SIGNOFF_F_RF" in stderr


@pytest.mark.parametrize("names", [["level0.txt", "level2.txt", "level3.txt"],
                                   ["level0.txt", "level01.txt", "level2.txt"]],
                         ids=["gap", "leading_zero"])
def test_main_p1db_with_a_gap_in_the_levels_fails(signoff, capsys, names):
    for name in names:
        _write_waves(signoff / name, _mixer_waves())
    code, figures, stderr = _outcome(["p1db"], capsys)
    assert code == 1
    assert "numbered without a gap" in stderr


def test_main_p1db_passes_over_other_files(signoff, capsys):
    for index, (dbm, gain_db) in enumerate([(-40.0, 8.0), (-20.0, 7.7), (-10.0, 6.5)]):
        emf = _emf_for_dbm(dbm)
        waves = _mixer_waves(if_vpk=emf * 10 ** (gain_db / 20), emf_vpk=emf, rf_vpk=emf / 2, seed=index + 1)
        _write_waves(signoff / f"level{index}.txt", waves)
    (signoff / "levels.txt").write_text("not a record\n")
    code, figures, stderr = _outcome(["p1db"], capsys)
    assert code == 0
    assert figures["pin_1db_dbm"] == pytest.approx(-14.25, abs=1e-9)


# ------------------------------------------------------------------------------
# Settling study
# ------------------------------------------------------------------------------

def _drifting(path, height):
    waves = _mixer_waves(bias_drift=height)
    return _write_waves(path, waves)


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_settling_study_reports_the_worst_record(tmp_path, order):
    paths = [_drifting(tmp_path / f"run{index}.txt", height) for index, height in enumerate(order)]
    worst = measure.settling_study(paths, LATER, LO_CYCLE, candidates_ns=(10, 25))
    expected = max(order) * (math.exp(-10e-9 / 20e-9) - math.exp(-110e-9 / 20e-9))
    change, path, node = worst[10]
    assert path == str(paths[order.index(max(order))])
    assert node == "v(xdut.vbias)"
    assert change == pytest.approx(expected, rel=0.02)
    assert worst[25][0] < worst[10][0]


def test_settling_study_of_a_short_record_fails(tmp_path):
    path = _drifting(tmp_path / "run.txt", 0.01)
    with pytest.raises(MeasureError, match="before 30 ns plus 100.00 ns"):
        measure.settling_study([path], LATER, LO_CYCLE, candidates_ns=(25, 30))


def test_settling_study_without_records_fails():
    with pytest.raises(MeasureError, match="no waveform records"):
        measure.settling_study([], LATER, LO_CYCLE)


def test_settling_study_command(tmp_path, capsys):
    _drifting(tmp_path / "run.txt", 0.01)
    assert measure.main(["settle", "if", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "1 records, drift over 100.00 ns" in out
    assert "settle  25 ns: worst" in out
    assert measure.main(["settle", "sideways", str(tmp_path)]) == 2
    assert measure.main(["settle", "if", str(tmp_path / "absent")]) == 1


# ------------------------------------------------------------------------------
# Imports
# ------------------------------------------------------------------------------

def _imports(path):
    tree = ast.parse(path.read_text())
    names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    names |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.level == 0}
    local = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.level == 1}
    return names, local


def test_post_script_imports_only_the_standard_library():
    # signoff runs the post script with the machine's python3, outside the venv
    package = Path(measure.__file__).parent
    pending, seen, names = ["measure"], set(), set()
    while pending:
        module = pending.pop()
        seen.add(module)
        found, local = _imports(package / f"{module}.py")
        names |= found
        pending += sorted(local - seen)
    assert seen == {"measure", "limits"}
    assert names and names <= sys.stdlib_module_names, names - sys.stdlib_module_names
