# ==============================================================================
# test_ngspice.py    Deck composition, runs and printed figures
# ==============================================================================

from pathlib import Path

import pytest

from alymixsizer import ngspice

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mixer.limits.toml"


def test_figures_read_name_equals_number():
    log = "Circuit: x\nvn_in_nv = 1.703258e+00\nidd_ma = 0.85\nNote: done\n"
    assert ngspice.figures(log) == {"vn_in_nv": 1.703258, "idd_ma": 0.85}


def test_figures_fail_on_error_line():
    with pytest.raises(ngspice.SimulationError, match="Undefined parameter"):
        ngspice.figures("vn_in_nv = 1.7\nUndefined parameter [l]\n")


def test_garbled_value_is_not_a_figure():
    assert ngspice.figures("vn_in_nv = 1.7x\n") == {}


def test_header_reads_locked_conditions():
    lines = ngspice.header("ff", 1.32, limits=LIMITS)
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in lines)
    assert ".param vdd=1.32" in lines
    assert ".param f_rf=2440000000.0" in lines


def test_header_with_a_seed_loads_the_mismatch_sections():
    lines = ngspice.header("tt", 1.08, limits=LIMITS, seed=27)
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in lines)
    assert any(line.endswith("cornerRES.lib res_typ_mismatch") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_typ_mismatch") for line in lines)
    assert ".option seed=27" in lines
    assert not any("mismatch" in line or "seed" in line for line in ngspice.header("tt", 1.08, limits=LIMITS))


@pytest.mark.parametrize("seed", [0, -1, 2.0, True, "27"])
def test_header_refuses_a_bad_seed(seed):
    with pytest.raises(ngspice.SimulationError, match="mismatch seed is a whole number"):
        ngspice.header("tt", 1.2, limits=LIMITS, seed=seed)


def test_header_changes_a_condition_and_refuses_an_unknown_one():
    lines = ngspice.header("tt", 1.2, limits=LIMITS, changes={"lo_vpk": 0.01})
    assert ".param lo_vpk=0.01" in lines
    assert ".param lo_vpk=0.3" not in lines
    with pytest.raises(ngspice.SimulationError, match="no condition named lo_vrms"):
        ngspice.header("tt", 1.2, limits=LIMITS, changes={"lo_vrms": 0.2})


def test_unknown_corner_and_kit_fail():
    with pytest.raises(ngspice.SimulationError, match="unknown corner 'sf'"):
        ngspice.header("sf", 1.2, limits=LIMITS)
    with pytest.raises(ngspice.SimulationError, match="unknown kit 'nokit'"):
        ngspice.header("tt", 1.2, kit="nokit", limits=LIMITS)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot be read"):
        ngspice.conditions("tt", tmp_path / "absent.toml")


def test_override_needs_the_parameter():
    assert ngspice.override(".param ccoup = 1n\n", "ccoup", "10n") == ".param ccoup = 10n\n"
    with pytest.raises(ngspice.SimulationError, match="no .param cbig"):
        ngspice.override(".param ccoup = 1n\n", "cbig", "10n")


def test_run_fails_when_a_figure_is_missing(tmp_path):
    deck = "* empty deck\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nlet x = 2\nprint x\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path / "ok", expect=["x"])["x"] == 2.0
    with pytest.raises(ngspice.SimulationError, match="no value printed for y"):
        ngspice.run(deck, tmp_path / "missing", expect=["y"])
    assert (tmp_path / "ok" / ".spiceinit").is_file()


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "* broken deck\nx1 a 0 nosuchcell\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="nosuchcell|error"):
        ngspice.run(deck, tmp_path / "broken")


def test_run_refuses_a_deck_without_one_thread(tmp_path):
    deck = "* two threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="set num_threads=1"):
        ngspice.run(deck, tmp_path / "threads")
    assert not (tmp_path / "threads").exists()


# ------------------------------------------------------------------------------
# Include files beside a bench
# ------------------------------------------------------------------------------

def test_include_beside_the_bench_runs_from_another_folder(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "load.inc").write_text("* load.inc    a resistor\nr1 a 0 2k\n.control\nset nodes = ( v(a) )\n.endc\n")
    (benches / "divider.sp").write_text("* divider.sp    1 V over the included load\nv1 a 0 1\n.include load.inc\n"
                                        ".control\nset num_threads=1\nop\nlet i_load = -i(v1)\nprint i_load\n"
                                        "echo $nodes\n.endc\n.end\n")
    deck = ngspice.compose(benches / "divider.sp", [], "tt", 1.2, limits=LIMITS)
    assert f".include {(benches / 'load.inc').resolve().as_posix()}" in deck
    assert ngspice.run(deck, tmp_path / "run", expect=["i_load"])["i_load"] == pytest.approx(0.5e-3)
    assert "v(a)" in (tmp_path / "run" / "run.log").read_text()


def test_include_that_is_not_beside_the_bench_is_left_and_fails(tmp_path):
    text = ".include absent.inc\n.include /abs/other.inc\n.INCLUDE 'quoted.inc'\n"
    (tmp_path / "quoted.inc").write_text("r1 a 0 1k\n")
    assert ngspice.resolved(text, tmp_path) == (".include absent.inc\n.include /abs/other.inc\n"
                                                f".INCLUDE {(tmp_path / 'quoted.inc').resolve().as_posix()}\n")
    deck = "* lost include\nv1 a 0 1\n.include absent.inc\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "lost")


@pytest.mark.parametrize("text, expected", [
    ("6.656e-17", 6.656e-17), ("1.2f", 1.2e-15), ("1.2F", 1.2e-15), ("3p", 3e-12), ("0", 0.0), (".5f", 0.5e-15),
    ("-48.31m", -48.31e-3), ("10meg", 1e7),
])
def test_numbers_read_plain_and_with_a_suffix(text, expected):
    assert ngspice.number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["one", "1.2fF", "1..2", "", "f"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError, match="not a number with an optional SPICE suffix"):
        ngspice.number(text)
