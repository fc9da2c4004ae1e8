# ==============================================================================
# test_zin.py    Input impedance of the sizer against an AC analysis
# ==============================================================================

import math
from pathlib import Path

import pytest

from alymixsizer import design, ngspice, operating, record, schematic, search, sizing

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "spec" / "mixer.toml"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
BENCH  = ROOT / "tests" / "cases" / "zin.sp"
CELLS  = sorted((ROOT / "cells").glob("*.spice"))
RECORD = ROOT / "design" / "sizing_trials.csv"

CORNER, VDD = "ss", 1.08
AGREEMENT   = 0.10
DIVISION_DB = 0.3
COUPLING_F  = 20e-12
PRINTED     = ("f_run", "zin_p_re", "zin_p_im", "zin_n_re", "zin_n_im")


def apart(impedance, reference):
    """Complex difference relative to the magnitude of the reference."""
    return abs(impedance - reference) / abs(reference)


def ac_impedance(folder, cells=CELLS):
    """Frequency of the run and the impedance of each pin, from the AC analysis of the top cell."""
    deck = ngspice.compose(BENCH, cells, CORNER, VDD, limits=LIMITS)
    values = ngspice.run(deck, folder, expect=PRINTED)
    pins = (complex(values["zin_p_re"], values["zin_p_im"]), complex(values["zin_n_re"], values["zin_n_im"]))
    return values["f_run"], pins


# ------------------------------------------------------------------------------
# Agreement measure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, agrees", [
    (9.99, True), (10.01, False), (9.99j, True), (10.01j, False), (-9.99 + 0j, True), (-10.01j, False),
])
def test_agreement_just_inside_and_just_past(offset, agrees):
    reference = 60 + 80j
    assert (apart(reference + offset, reference) <= AGREEMENT) == agrees


# ------------------------------------------------------------------------------
# Sizer against the AC run
# ------------------------------------------------------------------------------

def test_input_impedance_matches_an_ac_analysis(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = sizing.read_spec(SPEC, LIMITS)
    data = design.load(ROOT / "design" / "mixer.json")
    assert [path.name for path in CELLS] == ["mixer.spice", "mixer_gm.spice", "mixer_load.spice",
                                             "mixer_switch.spice"]

    op = schematic.operating_point(CELLS, tmp_path / "op", CORNER, VDD)
    here = operating.figures(operating.Devices(), data, CORNER, VDD, None, spec, op=op)
    sizer = complex(here["zin_re_ohm"], here["zin_im_ohm"])

    frequency, pins = ac_impedance(tmp_path / "ac")
    assert frequency == spec["conditions"]["f_rf_hz"]
    for pin in pins:
        assert apart(sizer, pin) <= AGREEMENT, f"sizer {sizer:.2f} ohm against {pin:.2f} ohm from the AC run"


def test_ac_run_without_the_top_cell_fails(tmp_path):
    cells = [path for path in CELLS if path.name != "mixer.spice"]
    with pytest.raises(ngspice.SimulationError):
        ac_impedance(tmp_path / "ac", cells)


# ------------------------------------------------------------------------------
# Gain from the EMF against the division at the AC impedance
# ------------------------------------------------------------------------------

def division_db(impedance, frequency, source_ohm, coupling_f=COUPLING_F):
    """Pin voltage over source EMF of one pin, through the source resistor and the coupling capacitor."""
    series = source_ohm + 1 / (2j * math.pi * frequency * coupling_f)
    return 20 * math.log10(abs(impedance / (impedance + series)))


def test_division_of_a_matched_resistive_pin():
    # 20 pF is 3.26 ohm at 2.44 GHz: 20 log10(50 / |100 - j3.26|) = -6.025 dB
    assert division_db(50 + 0j, 2.44e9, 50) == pytest.approx(-6.025, abs=1e-3)


def test_emf_gain_of_the_record_follows_the_ac_impedance(tmp_path, monkeypatch):
    """The reported gain from the EMF lies below the gain at the pins by the division at the AC impedance."""
    monkeypatch.chdir(ROOT)
    spec = sizing.read_spec(SPEC, LIMITS)
    _, results = record.read(RECORD, search.record_layout(spec)).verified[-1]
    here = results[f"{CORNER} {VDD:g} V"]
    reported = here["emf_gain_db"] - here["gain_db"]

    frequency, pins = ac_impedance(tmp_path / "ac")
    for pin in pins:
        expected = division_db(pin, frequency, spec["conditions"]["source_ohm"])
        assert abs(reported - expected) <= DIVISION_DB, \
            f"reported division {reported:.2f} dB against {expected:.2f} dB at {pin:.1f} ohm"
