# ==============================================================================
# test_spec.py    Sizing specification reader, default file and bad keys
# ==============================================================================

import re
from pathlib import Path

import pytest

from alymixsizer import spec

ROOT    = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "spec" / "mixer.toml"
LIMITS  = ROOT / "signoff" / "mixer.limits.toml"
CASES   = ROOT / "tests" / "cases"


def edited(section, key, value):
    """The default spec text with one key of a section set to value, or dropped when value is None.

    A key that the section does not hold is added at its top; section None is the top level.
    """
    lines = DEFAULT.read_text().splitlines()
    start = lines.index(f"[{section}]") + 1 if section else 0
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("[")), len(lines))
    found = [i for i in range(start, end) if re.match(rf"{key}\s*=", lines[i])]
    if not found:
        lines.insert(start, f"{key} = {value}")
    elif value is None:
        del lines[found[0]]
    else:
        lines[found[0]] = f"{key} = {value}"
    return "\n".join(lines) + "\n"


def tree(folder):
    return sorted((str(path.relative_to(folder)), path.stat().st_mtime_ns, path.stat().st_size)
                  for path in folder.rglob("*"))


@pytest.fixture
def load(tmp_path, monkeypatch):
    """spec.load run from an empty working folder; no file under tmp_path or beside the spec may change."""
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(work)

    def run(path, limits=LIMITS):
        folders = [tmp_path, Path(path).parent] if Path(path).parent.is_dir() else [tmp_path]
        before = [tree(folder) for folder in folders]
        try:
            return spec.load(path, limits)
        finally:
            assert [tree(folder) for folder in folders] == before
            assert list(work.iterdir()) == []
    return run


@pytest.fixture
def case(tmp_path):
    def write(text):
        path = tmp_path / "case" / "mixer.toml"
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        return path
    return write


# ------------------------------------------------------------------------------
# Default spec
# ------------------------------------------------------------------------------

def test_default_spec_gives_si_values(load):
    result = load(DEFAULT)
    assert set(result) == {"path", "kit", "targets", "conditions", "corners", "search", "fixed"}
    assert result["path"] == DEFAULT
    assert result["kit"] == "ihp-sg13g2"

    targets = result["targets"]
    assert targets["current_max"] == 3e-3
    assert targets["noise_max"] == 2e-9
    assert targets["gate_noise_max"] == 0.5e-9
    assert (targets["gain_min"], targets["gain_1v0_min"]) == (8.0, 7.0)
    assert (targets["allowance"], targets["allowance_1v0"]) == (3.0, 3.0)
    assert targets["p1db_min"] == -20.0
    assert (targets["switch_ratio_min"], targets["ft_ratio_min"]) == (0.75, 2.0)

    assert result["conditions"] == {"f_rf": 2.44e9, "f_if": 10e6, "source": 50.0, "temperature": 27.0}

    corners = result["corners"]
    assert corners["current"] == (("ff", 1.2),)
    assert corners["headroom"] == (("tt", 1.0),)
    assert corners["switch"] == (("ff", 1.32), ("ss", 1.08))
    assert len(corners["verify"]) == 9
    assert corners["verify"][0] == ("tt", 1.08) and corners["verify"][-1] == ("ff", 1.32)

    search = result["search"]
    assert (search["seed"], search["trials"], search["candidates"]) == (1, 300, 5)
    assert search["feeds"] == ("rdd",)
    assert search["finger_widths"] == (5e-6, 10e-6, 20e-6)
    assert search["length"] == (0.13e-6, 1e-6)
    assert search["cc"] == (3e-13, 2e-12)
    assert search["rb"] == (300.0, 3000.0)

    fixed = result["fixed"]
    assert fixed["rf"] == Path.cwd() / "design" / "rf_study.json"
    assert fixed["switch_length"] == 0.13e-6
    assert (fixed["cdec"], fixed["clo"]) == (30e-6, 18e-6)
    assert fixed["rg"] == {"width": 0.5e-6, "length": 20e-6}
    assert fixed["nrep"] == {"width": 1e-6, "length": 0.13e-6, "fingers": 1}


# ------------------------------------------------------------------------------
# Keys that must fail, with the words after the file path
# ------------------------------------------------------------------------------

BAD = [
    # kit and the top level
    (None, "kit", '"nokit"',
     "key kit: unknown kit 'nokit', this tool sizes for ihp-sg13g2"),
    (None, "kit", None,
     "key kit: missing"),
    (None, "owner", '"x"',
     "key owner: unknown"),

    # targets
    ("targets", "current_max", '"3 dB"',
     "key targets.current_max: expected a current in A, mA or uA, found '3 dB'"),
    ("targets", "current_max", '"3"',
     "key targets.current_max: expected a current in A, mA or uA, found '3'"),
    ("targets", "current_max", '"3.x mA"',
     "key targets.current_max: expected a current in A, mA or uA, found '3.x mA'"),
    ("targets", "current_max", '3',
     "key targets.current_max: expected a current in A, mA or uA as a quoted string, found 3"),
    ("targets", "current_max", 'true',
     "key targets.current_max: expected a current in A, mA or uA as a quoted string, found True"),
    ("targets", "current_max", '"0 mA"',
     "key targets.current_max: must be positive, found '0 mA'"),
    ("targets", "noise_max", '"2 nV"',
     "key targets.noise_max: expected a noise density in nV/rtHz, found '2 nV'"),
    ("targets", "gate_noise_max", '"-0.5 nV/rtHz"',
     "key targets.gate_noise_max: must be positive, found '-0.5 nV/rtHz'"),
    ("targets", "gain_min", '"8 dBm"',
     "key targets.gain_min: expected a gain in dB, found '8 dBm'"),
    ("targets", "p1db_min", '"-20 dB"',
     "key targets.p1db_min: expected a power in dBm, found '-20 dB'"),
    ("targets", "allowance", '"-0.5 dB"',
     "key targets.allowance: must not be negative, found '-0.5 dB'"),
    ("targets", "allowance", None,
     "key targets.allowance: missing"),
    ("targets", "allowance_1v0", '"-0.5 dB"',
     "key targets.allowance_1v0: must not be negative, found '-0.5 dB'"),
    ("targets", "allowance_1v0", '"-0.001 dB"',
     "key targets.allowance_1v0: must not be negative, found '-0.001 dB'"),
    ("targets", "allowance_1v0", '"3 dBm"',
     "key targets.allowance_1v0: expected a gain in dB, found '3 dBm'"),
    ("targets", "allowance_1v0", '3',
     "key targets.allowance_1v0: expected a gain in dB as a quoted string, found 3"),
    ("targets", "allowance_1v0", None,
     "key targets.allowance_1v0: missing"),
    ("targets", "switch_ratio_min", '"0.75"',
     "key targets.switch_ratio_min: expected a number, found '0.75'"),
    ("targets", "switch_ratio_min", 'true',
     "key targets.switch_ratio_min: expected a number, found True"),
    ("targets", "ft_ratio_min", '0',
     "key targets.ft_ratio_min: must be positive, found 0"),
    ("targets", "ft_ratio_min", 'inf',
     "key targets.ft_ratio_min: expected a number, found inf"),
    ("targets", "gain_min", None,
     "key targets.gain_min: missing"),
    ("targets", "gain_max", '"8 dB"',
     "key targets.gain_max: unknown"),

    # conditions against the limits file
    ("conditions", "f_rf", '"2.45 GHz"',
     "key conditions.f_rf: '2.45 GHz' disagrees with f_rf = 2440000000 Hz in "),
    ("conditions", "f_rf", '"2.44000001 GHz"',
     "key conditions.f_rf: '2.44000001 GHz' disagrees with f_rf = 2440000000 Hz in "),
    ("conditions", "f_rf", '"2.44 GHZ"',
     "key conditions.f_rf: expected a frequency in Hz, kHz, MHz or GHz, found '2.44 GHZ'"),
    ("conditions", "f_if", '"11 MHz"',
     "key conditions.f_if: '11 MHz' disagrees with |f_rf - f_lo| = 10000000 Hz in "),
    ("conditions", "source", '"100 ohm"',
     "key conditions.source: '100 ohm' disagrees with rs_half = 50 ohm in "),
    ("conditions", "temperature", '"25 C"',
     "key conditions.temperature: must be 27 C, the temperature of the corners, found '25 C'"),
    ("conditions", "temperature", '"300 K"',
     "key conditions.temperature: expected a temperature in C, found '300 K'"),

    # corner points
    ("corners", "switch", '["ff 1.33 V", "ss 1.08 V"]',
     "key corners.switch[0]: '1.33 V' lies outside 0.9 V to 1.32 V"),
    ("corners", "switch", '["ff 1.32 V", "ss 0.89 V"]',
     "key corners.switch[1]: '0.89 V' lies outside 0.9 V to 1.32 V"),
    ("corners", "switch", '["ff 1.32 V", "zz 1.08 V"]',
     "key corners.switch[1]: unknown corner 'zz', expected one of tt, ss, ff"),
    ("corners", "current", '[]',
     "key corners.current: expected a non-empty list of corner points such as 'tt 1.2 V', found []"),
    ("corners", "current", '"ff 1.2 V"',
     "key corners.current: expected a non-empty list of corner points such as 'tt 1.2 V', found 'ff 1.2 V'"),
    ("corners", "current", '["ff"]',
     "key corners.current[0]: expected a corner point such as 'tt 1.2 V', found 'ff'"),
    ("corners", "current", '[1.2]',
     "key corners.current[0]: expected a corner point such as 'tt 1.2 V', found 1.2"),
    ("corners", "current", '["ff 1.2"]',
     "key corners.current[0]: expected a voltage in V or mV, found '1.2'"),
    ("corners", "current", '["ff 1.2 mA"]',
     "key corners.current[0]: expected a voltage in V or mV, found '1.2 mA'"),
    ("corners", "noise", None,
     "key corners.noise: missing"),

    # search
    ("search", "length", '["0.125 um", "1 um"]',
     "key search.length[0]: '0.125 um' lies outside 0.13 um to 10 um"),
    ("search", "length", '["0.13 um", "10.5 um"]',
     "key search.length[1]: '10.5 um' lies outside 0.13 um to 10 um"),
    ("search", "length", '["1 um", "0.13 um"]',
     "key search.length: expected 0 < low < high, found ['1 um', '0.13 um']"),
    ("search", "rdd", '["50 ohm", "50 ohm"]',
     "key search.rdd: expected 0 < low < high, found ['50 ohm', '50 ohm']"),
    ("search", "rdd", '["0 ohm", "500 ohm"]',
     "key search.rdd[0]: must be positive, found '0 ohm'"),
    ("search", "cc", '["0.3 pF", "2 nF"]',
     "key search.cc[1]: expected a capacitance in fF or pF, found '2 nF'"),
    ("search", "cc", '["0.3 pF"]',
     "key search.cc: expected a list [low, high] of two values, found ['0.3 pF']"),
    ("search", "cc", '["0.3 pF", "1 pF", "2 pF"]',
     "key search.cc: expected a list [low, high] of two values"),
    ("search", "rb", '"300 ohm"',
     "key search.rb: expected a list [low, high] of two values, found '300 ohm'"),
    ("search", "finger_widths", '["5 um", "7 um"]',
     "key search.finger_widths[1]: '7 um' is off the finger-width axis of the device tables, 5, 10 or 20 um"),
    ("search", "finger_widths", '[]',
     "key search.finger_widths: expected a non-empty list of finger widths, found []"),
    ("search", "feeds", '[]',
     "key search.feeds: expected a non-empty list of feeds from rdd, found []"),
    ("search", "feeds", '["rdd", "mirror"]',
     "key search.feeds[1]: unknown feed 'mirror', expected one of rdd"),
    ("search", "seed", '-1',
     "key search.seed: must be at least 0, found -1"),
    ("search", "seed", 'true',
     "key search.seed: expected an integer, found True"),
    ("search", "trials", '0',
     "key search.trials: must be at least 1, found 0"),
    ("search", "trials", '300.0',
     "key search.trials: expected an integer, found 300.0"),
    ("search", "candidates", '0',
     "key search.candidates: must be at least 1, found 0"),
    ("search", "candidates", '"3"',
     "key search.candidates: expected an integer, found '3'"),

    # fixed parts
    ("fixed", "switch_length", '"0.125 um"',
     "key fixed.switch_length: '0.125 um' lies outside 0.13 um to 10 um"),
    ("fixed", "nrep", '{ width = "1 um", length = "0.125 um", fingers = 1 }',
     "key fixed.nrep.length: '0.125 um' lies outside 0.13 um to 10 um"),
    ("fixed", "nrep", '{ width = "0.5 um", length = "0.13 um", fingers = 2 }',
     "key fixed.nrep.width: '0.5 um' over 2 fingers gives 0.25 um fingers, under 0.3 um"),
    ("fixed", "nrep", '{ width = "1 um", length = "0.13 um", fingers = 1.0 }',
     "key fixed.nrep.fingers: expected an integer, found 1.0"),
    ("fixed", "nrep", '{ width = "1 um", length = "0.13 um" }',
     "key fixed.nrep.fingers: missing"),
    ("fixed", "rg", '{ width = "0.5 um", length = "20 um", side = "1 um" }',
     "key fixed.rg.side: unknown"),
    ("fixed", "rg", '"0.5 um"',
     "key fixed.rg: expected a table, found '0.5 um'"),
    ("fixed", "rg", '{ width = "0.45 um", length = "20 um" }',
     "key fixed.rg.width: '0.45 um' lies outside 0.5 um to 50 um"),
    ("fixed", "rrep", '{ width = "0.5 um", length = "0.45 um" }',
     "key fixed.rrep.length: '0.45 um' is under 0.5 um"),
    ("fixed", "rdd_width", '"0.49 um"',
     "key fixed.rdd_width: '0.49 um' lies outside 0.5 um to 50 um"),
    ("fixed", "rdd_width", '"50.5 um"',
     "key fixed.rdd_width: '50.5 um' lies outside 0.5 um to 50 um"),
    ("fixed", "cdec", '"1.13 um"',
     "key fixed.cdec: '1.13 um' lies outside 1.14 um to 200 um"),
    ("fixed", "clo", '"200.5 um"',
     "key fixed.clo: '200.5 um' lies outside 1.14 um to 200 um"),
    ("fixed", "rf", '1',
     "key fixed.rf: expected a path as a quoted string, found 1"),
    ("fixed", "rf", None,
     "key fixed.rf: missing"),
]


@pytest.mark.parametrize("section, key, value, words", BAD, ids=[f"{s}.{k}={v}" for s, k, v, _ in BAD])
def test_bad_key_fails_naming_file_and_key(load, case, section, key, value, words):
    path = case(edited(section, key, value))
    with pytest.raises(spec.SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: {words}")


# ------------------------------------------------------------------------------
# Values at the edge of each range, and other spellings, that must pass
# ------------------------------------------------------------------------------

GOOD = [
    ("corners",    "switch",        '["ff 1.32 V", "ss 0.9 V"]', (("ff", 1.32), ("ss", 0.9))),
    ("corners",    "current",       '["ff 1200 mV"]',            (("ff", 1.2),)),
    ("search",     "length",        '["0.13 um", "10 um"]',      (0.13e-6, 10e-6)),
    ("search",     "length",        '["130 nm", "1 um"]',        (0.13e-6, 1e-6)),
    ("search",     "finger_widths", '["5000 nm", "20 um"]',      (5e-6, 20e-6)),
    ("search",     "cc",            '["300 fF", "2 pF"]',        (3e-13, 2e-12)),
    ("search",     "seed",          "0",                         0),
    ("search",     "trials",        "1",                         1),
    ("search",     "candidates",    "1",                         1),
    ("fixed",      "switch_length", '"10 um"',                   10e-6),
    ("fixed",      "rdd_width",     '"0.5 um"',                  0.5e-6),
    ("fixed",      "rdd_width",     '"50 um"',                   50e-6),
    ("fixed",      "cdec",          '"1.14 um"',                 1.14e-6),
    ("fixed",      "clo",           '"200 um"',                  200e-6),
    ("fixed",      "rrep",          '{ width = "0.5 um", length = "0.5 um" }',
                                    {"width": 0.5e-6, "length": 0.5e-6}),
    ("fixed",      "nrep",          '{ width = "0.6 um", length = "0.13 um", fingers = 2 }',
                                    {"width": 0.6e-6, "length": 0.13e-6, "fingers": 2}),
    ("fixed",      "nrep",          '{ width = "0.9 um", length = "10 um", fingers = 3 }',
                                    {"width": 0.9e-6, "length": 10e-6, "fingers": 3}),
    ("targets",    "allowance",     '"0 dB"',                    0.0),
    ("targets",    "allowance_1v0", '"0 dB"',                    0.0),
    ("targets",    "allowance_1v0", '"4.5 dB"',                  4.5),
    ("targets",    "current_max",   '"3000 uA"',                 3e-3),
    ("targets",    "ft_ratio_min",  "2",                         2.0),
    ("conditions", "f_rf",          '"2440 MHz"',                2.44e9),
    ("conditions", "f_rf",          '"2.440000001 GHz"',         2.440000001e9),
    ("conditions", "f_if",          '"10000 kHz"',               10e6),
    ("conditions", "source",        '"0.05 kohm"',               50.0),
]


@pytest.mark.parametrize("section, key, value, expected", GOOD, ids=[f"{s}.{k}={v}" for s, k, v, _ in GOOD])
def test_value_at_the_edge_passes(load, case, section, key, value, expected):
    assert load(case(edited(section, key, value)))[section][key] == expected


# ------------------------------------------------------------------------------
# Files that cannot be read
# ------------------------------------------------------------------------------

def test_missing_file_fails(load, tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(spec.SpecError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: cannot be read (No such file or directory)"


def test_folder_in_place_of_the_file_fails(load, tmp_path):
    folder = tmp_path / "mixer.toml"
    folder.mkdir()
    with pytest.raises(spec.SpecError, match="cannot be read"):
        load(folder)


def test_garbled_toml_fails_with_its_line(load, case):
    text = edited("targets", "current_max", '"3 mA')
    line = text.splitlines().index('current_max = "3 mA') + 1
    path = case(text)
    with pytest.raises(spec.SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: not valid TOML: ")
    assert f"line {line}," in str(caught.value)


def test_text_that_is_not_utf8_fails(load, tmp_path):
    path = tmp_path / "mixer.toml"
    path.write_bytes(DEFAULT.read_bytes().replace(b"Default", b"D\xe9fault"))
    with pytest.raises(spec.SpecError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: cannot be read (not UTF-8 text)"


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------

def test_missing_limits_file_fails_naming_it(load, tmp_path):
    limits = tmp_path / "absent.limits.toml"
    with pytest.raises(spec.SpecError) as caught:
        load(DEFAULT, limits)
    assert str(caught.value).startswith(f"{limits}: cannot be read")


def test_garbled_limits_file_fails_naming_it(load):
    limits = CASES / "limits_garbled.toml"
    with pytest.raises(spec.SpecError) as caught:
        load(DEFAULT, limits)
    assert str(caught.value).startswith(f"{limits}: cannot be read")


def test_conditions_follow_the_limits_file(load, tmp_path):
    limits = tmp_path / "limits" / "mixer.limits.toml"
    limits.parent.mkdir()
    limits.write_text(LIMITS.read_text().replace("f_lo = 2.43e9", "f_lo = 2.42e9"))
    with pytest.raises(spec.SpecError) as caught:
        load(DEFAULT, limits)
    assert str(caught.value) == (f"{DEFAULT}: key conditions.f_if: '10 MHz' disagrees with "
                                 f"|f_rf - f_lo| = 20000000 Hz in {limits}")
