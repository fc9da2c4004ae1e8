# ==============================================================================
# test_passives.py    rppd and cap_cmim values against ngspice
# ==============================================================================

import math

import pytest

from alymixsizer import ngspice, passives

RESISTORS = [(1.0, 6.0), (2.0, 0.5), (1.0, 11.4), (0.5, 20.0)]
CAPACITOR = (26.0, 26.0)


def passive_deck():
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        "* rppd and cap_cmim alone at the typical corner",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
    ]
    for index, (w, length) in enumerate(RESISTORS):
        lines += [f"vr{index} r{index} 0 dc 10m", f"xr{index} r{index} 0 0 rppd w={w:g}u l={length:g}u"]
    lines += [f"vc c 0 dc 0 ac 1", f"xc c 0 cap_cmim w={CAPACITOR[0]:g}u l={CAPACITOR[1]:g}u"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index}_ohm = 10m / -i(vr{index})" for index in range(len(RESISTORS))]
    lines += ["print " + " ".join(f"r{index}_ohm" for index in range(len(RESISTORS)))]
    lines += ["ac lin 1 1meg 1meg", "let c_f = mag(i(vc)) / (2 * pi * 1meg)", "print c_f", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_values_match_ngspice(tmp_path):
    names = [f"r{index}_ohm" for index in range(len(RESISTORS))]
    values = ngspice.run(passive_deck(), tmp_path / "passives", expect=names + ["c_f"])
    for name, (w, length) in zip(names, RESISTORS):
        formula = passives.rppd_ohms(w, length)
        print(f"rppd {w:g} x {length:g} um: ngspice {values[name]:.2f} ohm, formula {formula:.2f} ohm")
        assert formula == pytest.approx(values[name], rel=0.002)
    formula = passives.cmim_farads(*CAPACITOR)
    print(f"cap_cmim {CAPACITOR[0]:g} x {CAPACITOR[1]:g} um: ngspice {values['c_f'] * 1e12:.4f} pF, "
          f"formula {formula * 1e12:.4f} pF")
    assert formula == pytest.approx(values["c_f"], rel=0.001)


@pytest.mark.parametrize("ohms", [100, 200, 300, 500, 1000, 3000, 10000])
def test_geometry_gives_the_resistance(ohms):
    w, length = passives.rppd_geometry(ohms)
    assert length >= passives.RPPD_MIN_UM
    assert w in passives.RPPD_WIDTHS_UM
    # the length is rounded to the 5 nm grid, which moves 200 ohm at 1 um by 0.3%
    assert passives.rppd_ohms(w, length) == pytest.approx(ohms, rel=0.005)


def test_geometry_takes_the_narrowest_width():
    assert passives.rppd_geometry(1500.0)[0] == 1.0
    assert passives.rppd_geometry(100.0)[0] == 2.0
    # 1 um at the minimum length gives 198.5 ohm, so just above it stays at 1 um
    edge = passives.rppd_ohms(1.0, passives.RPPD_MIN_UM)
    assert passives.rppd_geometry(edge + 1.0)[0] == 1.0
    assert passives.rppd_geometry(edge - 1.0)[0] == 2.0


def test_geometry_refuses_a_resistance_too_low_for_every_width():
    with pytest.raises(passives.PassiveError, match="wider than 4 um"):
        passives.rppd_geometry(20.0)


@pytest.mark.parametrize("w, length", [(0.49, 6.0), (1.0, 0.49), (math.nan, 6.0), ("1", 6.0), (True, 6.0)])
def test_rppd_refuses_bad_sizes(w, length):
    with pytest.raises(passives.PassiveError, match="must be a number of at least"):
        passives.rppd_ohms(w, length)


@pytest.mark.parametrize("w, length", [(-1.0, 26.0), (26.0, math.inf), (None, 26.0)])
def test_cmim_refuses_bad_sizes(w, length):
    with pytest.raises(passives.PassiveError):
        passives.cmim_farads(w, length)
