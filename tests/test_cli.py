# ==============================================================================
# test_cli.py    Command line: zin, gmid, size help, errors and SPICE numbers
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from alymixsizer import tables
from alymixsizer.cli import main, spice_number

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
PYTHON = ROOT / ".venv" / "bin" / "python"

ZIN    = ["zin", "--gm", "48.31m", "--rout", "105.4"]
GMID   = ["--l", "0.3u", "--gmid", "15", "--vds", "0.6", "--finger", "10"]


def outcome(argv, capsys):
    try:
        code = main(argv)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table(device):
    path = TABLES / tables.file_name(device, "tt", 27)
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make tables")
    return tables.load(device, "tt", 27, TABLES)


# ------------------------------------------------------------------------------
# zin, gmid and size help
# ------------------------------------------------------------------------------

def test_zin_prints_both_resistors(capsys):
    code, stdout, stderr = outcome(ZIN + ["--zin", "25,100"], capsys)
    assert code == 0
    assert stderr == ""
    lines = stdout.splitlines()
    assert len(lines) == 2
    assert re.search(r"\bZin 25 ohm\b.*\bRF = 46\.897 ohm$", lines[0])
    assert re.search(r"\bZin 100 ohm\b.*\bRF = 503\.787 ohm$", lines[1])


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gmid_prints_the_table_vgs(capsys, device):
    expected = table(device).at_gmid(0.3e-6, 15.0, 0.6, 10.0)

    code, stdout, stderr = outcome(["gmid", "--device", device] + GMID + ["--tables", str(TABLES)], capsys)
    assert code == 0
    assert stderr == ""
    assert stdout.startswith(f"{device} at tt, 27 C, L = 0.3 um, 10 um fingers, VDS = 0.6 V\n")
    vgs = re.search(r"^\s*VGS\s+(\S+) V$", stdout, re.MULTILINE)
    gm_id = re.search(r"^\s*gm/ID\s+(\S+) 1/V$", stdout, re.MULTILINE)
    assert vgs and gm_id
    assert float(vgs.group(1)) == pytest.approx(expected["vgs"], abs=5e-5)
    assert float(gm_id.group(1)) == pytest.approx(15.0, abs=5e-4)


# The units by hand: 1 A/m is 1 uA/um and 1 F/m is 1e9 fF/um
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gmid_prints_the_figures_in_their_units(capsys, device):
    point = table(device).at_gmid(0.3e-6, 15.0, 0.6, 10.0)
    code, stdout, _ = outcome(["gmid", "--device", device] + GMID + ["--tables", str(TABLES)], capsys)
    assert code == 0
    printed = {name: float(value) for name, value in re.findall(r"^\s+(\S+)\s+(\S+)", stdout, re.MULTILINE)}
    assert printed["ID/W"] == pytest.approx(point["id"], rel=1e-3)
    assert printed["gm/gds"] == pytest.approx(point["gm"] / point["gds"], abs=0.01)
    assert printed["fT"] == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]) / 1e9, abs=1e-3)
    for name in ("cgg", "cgs", "cgd", "cdg", "cdb"):
        label = "C" + name[1:] + "/W"
        assert printed[label] == pytest.approx(point[name] * 1e9, abs=1e-4), label


def test_size_help_names_the_design_folder(capsys):
    code, stdout, stderr = outcome(["size", "--help"], capsys)
    assert code == 0
    assert stderr == ""
    option = re.search(r"^\s+--out OUT\s+(.+?)^\s+--folder FOLDER", stdout, re.MULTILINE | re.DOTALL)
    assert option
    words = " ".join(option.group(1).split())
    assert "design/ by default" in words
    assert "design/mixer.json, design/sizing.md and design/sizing_trials.csv are overwritten" in words


# ------------------------------------------------------------------------------
# Bad arguments
# ------------------------------------------------------------------------------

def check_one_line(code, stderr, words):
    assert code == 2
    assert stderr.endswith("\n") and stderr.count("\n") == 1
    assert stderr.startswith("alymixsizer")
    assert words in stderr


@pytest.mark.parametrize("argv, words", [
    (["zin", "--gm", "48.31x", "--rout", "105.4", "--zin", "25"],  "'48.31x' is not a number"),
    (["zin", "--gm", "48.31m", "--zin", "25"],                     "required: --rout"),
    (["gmid", "--device", "nokit"] + GMID,                         "invalid choice: 'nokit'"),
    (["gmid", "--device", "sg13_lv_nmos"] + GMID[:-1] + ["7"],     "invalid choice: 7.0 (choose from 5.0, 10.0, 20.0)"),
    (["gmid", "--device", "sg13_lv_nmos"] + GMID[:-2],             "required: --finger"),
    (ZIN + ["--zin", "10"],                                        "needs RF = -"),
    (["tables", "--jobs", "0"],                                    "'0' is less than one"),
    (["tables", "--jobs", "two"],                                  "'two' is not a whole number"),
    (["zin", "--gm", "-48.31x", "--rout", "105.4", "--zin", "25"], "argument --gm: expected one argument"),
    (ZIN + ["--zin", "-25,1x"],                                    "argument --zin: expected one argument"),
    (ZIN + ["--zin", "25,-1x"],                                    "'-1x' is not a number"),
], ids=["garbled-number", "missing-option", "unknown-device", "finger-off-axis", "missing-finger", "negative-rf",
        "zero-jobs", "garbled-jobs", "garbled-negative", "garbled-negative-list", "garbled-list-item"])
def test_bad_arguments_give_one_line_and_code_2(capsys, argv, words):
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, words)


def test_gmid_above_the_peak_gives_one_line(capsys):
    table("sg13_lv_nmos")
    argv = ["gmid", "--device", "sg13_lv_nmos", "--l", "0.3u", "--gmid", "40", "--vds", "0.6", "--finger", "5",
            "--tables", str(TABLES)]
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, "gm/ID = 40 lies outside")
    assert stdout == ""


def test_missing_tables_folder_gives_one_line(capsys, tmp_path):
    argv = ["gmid", "--device", "sg13_lv_pmos"] + GMID + ["--tables", str(tmp_path / "absent")]
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, "run make tables")
    assert stdout == ""


@pytest.mark.parametrize("argv, words", [
    (["zin", "--gm", "48.31x", "--rout", "105.4", "--zin", "25"],  "'48.31x' is not a number"),
    (ZIN + ["--zin", "25,10"],                                     "needs RF = -"),
    (["zin", "--gm", "-48.31m", "--rout", "105.4", "--zin", "25"], "gm must be a positive number, found -0.0483"),
], ids=["garbled-number", "negative-rf", "negative-gm"])
def test_error_seen_from_the_shell(argv, words):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([str(PYTHON), "-m", "alymixsizer"] + argv, cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    check_one_line(result.returncode, result.stderr, words)
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Negative values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, words", [
    (["zin", "--gm", "-48.31m", "--rout", "105.4", "--zin", "25"],  "gm must be a positive number, found -0.0483"),
    (["zin", "--gm", "-.5MEG", "--rout", "105.4", "--zin", "25"],   "gm must be a positive number, found -500000"),
    (["zin", "--gm", "48.31m", "--rout", "-105.4K", "--zin", "25"], "rout must be a positive number, found -105400"),
    (ZIN + ["--zin", "-25,100"],                                    "zin must be a positive number, found -25"),
    (ZIN + ["--zin", "-2.5e1"],                                     "zin must be a positive number, found -25"),
], ids=["gm-milli", "gm-mega", "rout-kilo", "zin-list", "zin-exponent"])
def test_negative_value_reaches_the_equation(capsys, argv, words):
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, words)
    assert stdout == ""


def test_gmid_reads_a_negative_vds_as_a_value(capsys):
    table("sg13_lv_nmos")
    argv = ["gmid", "--device", "sg13_lv_nmos", "--l", "0.3u", "--gmid", "15", "--vds", "-600m", "--finger", "10",
            "--tables", str(TABLES)]
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, "VDS = -0.6 lies outside the swept 0.05 to 1.35")
    assert stdout == ""


# The -40 C table is looked for, so the temperature was read as a value
def test_gmid_reads_a_negative_temperature(capsys, tmp_path):
    argv = ["gmid", "--device", "sg13_lv_pmos"] + GMID + ["--temp", "-40", "--tables", str(tmp_path)]
    code, stdout, stderr = outcome(argv, capsys)
    check_one_line(code, stderr, "sg13_lv_pmos_tt_-40C.npz: no table")
    assert stdout == ""


# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("48.31m", 0.04831),
    ("0.3u",   3e-7),
    ("2meg",   2e6),
    ("1.5k",   1500.0),
    ("10",     10.0),
    ("100f",   1e-13),
    ("2MEG",   2e6),
    ("1e-3",   1e-3),
])
def test_spice_number_reads_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "", "m", "1.5 k", "meg2"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(argparse.ArgumentTypeError):
        spice_number(text)
