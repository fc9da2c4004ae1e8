# ==============================================================================
# test_equations.py    Sizing equations against hand values and ngspice
# ==============================================================================

import cmath
import functools
import math
from pathlib import Path

import numpy as np
import pytest

from alymixsizer import equations, ngspice, tables

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

# Acceptance case
GM     = 48.31e-3
ROUT   = 105.4

# Simulated inverter, widths as NMOS and PMOS
VDD    = 1.2
L      = 0.3e-6
FINGER = 5e-6
RF     = 1500.0
C_IN   = 1e-6
SMALL  = (20e-6, 40e-6)

# The division bench uses the widths of mixer_gm, because there the device
# capacitances move the result by more than 1 dB, against 0.2 dB at the small
# widths
MIXER  = (200e-6, 400e-6)

# Switch branch
F_RF   = 2.44e9
CC     = 2e-12
RB     = 500.0
CP     = 100e-15
GSW    = 1 / 100.0


# ------------------------------------------------------------------------------
# Input impedance and its inverse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, reference", [(25.0, 46.89), (100.0, 503.78)])
def test_rf_for_zin_meets_the_reference(target, reference):
    rf = equations.rf_for_zin(target, GM, ROUT)
    assert abs(rf - reference) < 0.01
    assert rf == pytest.approx(target * (1 + GM * ROUT) - ROUT, abs=1e-9)


@pytest.mark.parametrize("target", [17.5, 25.0, 50.0, 100.0, 1000.0])
def test_zin_of_rf_for_zin_returns_the_target(target):
    assert equations.zin(equations.rf_for_zin(target, GM, ROUT), GM, ROUT) == pytest.approx(target, rel=1e-12)


@pytest.mark.parametrize("rf", [0.5, 46.9, 1500.0, 1e5])
def test_rf_for_zin_of_zin_returns_the_resistor(rf):
    assert equations.rf_for_zin(equations.zin(rf, GM, ROUT), GM, ROUT) == pytest.approx(rf, rel=1e-9)


def test_lowest_reachable_zin():
    floor = ROUT / (1 + GM * ROUT)
    with pytest.raises(equations.EquationError, match="lowest Zin"):
        equations.rf_for_zin(floor * (1 - 1e-6), GM, ROUT)
    assert 0 < equations.rf_for_zin(floor * (1 + 1e-6), GM, ROUT) < 1e-3


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_zin_and_rf_for_zin_refuse_bad_inputs(value, position):
    for function, good in ((equations.zin, [47.0, GM, ROUT]), (equations.rf_for_zin, [25.0, GM, ROUT])):
        arguments = list(good)
        arguments[position] = value
        with pytest.raises(equations.EquationError, match="must be a (positive|finite) number"):
            function(*arguments)


# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------

def test_gain_matches_hand_values():
    assert equations.gain_db(10e-3, 400.0) == pytest.approx(8.1188, abs=1e-3)
    assert equations.gain_db(math.pi / 2 / 100.0, 100.0) == pytest.approx(0.0, abs=1e-12)
    assert equations.gain_db(20e-3, 400.0) - equations.gain_db(10e-3, 400.0) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("gm, rl", [(0.0, 400.0), (10e-3, -400.0), (math.nan, 400.0)])
def test_gain_refuses_bad_inputs(gm, rl):
    with pytest.raises(equations.EquationError):
        equations.gain_db(gm, rl)


# ------------------------------------------------------------------------------
# Switch branch and current division, hand limits
# ------------------------------------------------------------------------------

def test_switch_branch_with_shorted_cc():
    omega = 2 * math.pi * F_RF
    shunt = 1 / RB + GSW + 1j * omega * CP
    assert cmath.isclose(equations.switch_branch(F_RF, 1e-3, RB, CP, GSW), shunt, rel_tol=1e-6)


def test_switch_branch_with_tiny_cc():
    omega = 2 * math.pi * F_RF
    assert cmath.isclose(equations.switch_branch(F_RF, 1e-19, RB, CP, GSW), 1j * omega * 1e-19, rel_tol=1e-5)


def test_switch_branch_takes_zero_cp_and_refuses_negative_cp():
    assert cmath.isclose(equations.switch_branch(F_RF, 1.0, RB, 0.0, GSW), 1 / RB + GSW, rel_tol=1e-9)
    with pytest.raises(equations.EquationError, match="cp must not be negative"):
        equations.switch_branch(F_RF, CC, RB, -1e-15, GSW)


def test_division_without_capacitance_is_resistive():
    # 2 mS in RB and 7 mS in the switches against 1 mS of gds leave 9/10 of the
    # current in the branch and 7/10 in the switches
    arguments = dict(f=1e6, gm=10e-3, gds=1e-3, cgd=0.0, cdg=0.0, cdb=0.0, rf=1e12, cc=1.0, rb=500.0, cp=0.0,
                     gsw=7e-3)
    assert cmath.isclose(equations.division(**arguments), 0.7, rel_tol=1e-6)
    assert equations.division_db(**arguments) == pytest.approx(20 * math.log10(0.7), abs=1e-6)


def test_division_matches_nodal_analysis():
    gm, gds, cgd, cdg, cdb = 68.8e-3, 2.6e-3, 0.28e-12, 0.62e-12, 0.10e-12
    omega = 2 * math.pi * F_RF
    coupling = 1j * omega * CC
    shunt = 1 / RB + GSW + 1j * omega * CP

    # Output and switch node with the input pin held at 1 V; the drain takes
    # its charge from the gate through cdg and loads the gate through cgd
    matrix = np.array([[gds + 1j * omega * (cgd + cdb) + 1 / RF + coupling, -coupling],
                       [-coupling,                                          coupling + shunt]])
    drive = 1j * omega * cdg + 1 / RF - gm
    output, node = np.linalg.solve(matrix, np.array([drive, 0.0]))

    ratio = equations.division(F_RF, gm, gds, cgd, cdg, cdb, RF, CC, RB, CP, GSW)
    assert cmath.isclose(ratio, -node * GSW / gm, rel_tol=1e-9)


@pytest.mark.parametrize("position", [3, 4, 5, 9])
@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf])
def test_division_refuses_bad_capacitance(position, value):
    arguments = [F_RF, 10e-3, 1e-3, 0.1e-12, 0.2e-12, 0.05e-12, RF, CC, RB, CP, GSW]
    arguments[position] = value
    with pytest.raises(equations.EquationError, match="must (not be negative|be a finite number)"):
        equations.division(*arguments)


# ------------------------------------------------------------------------------
# Simulated inverter
# ------------------------------------------------------------------------------

@functools.cache
def load_devices():
    found = {}
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        path = TABLES / tables.file_name(device, "tt", 27)
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make tables")
        found[device] = tables.load(device, "tt", 27, TABLES)
    return found


OPERATING = ["vin_op", "vout_op", "gmn", "gmp", "gdsn", "gdsp"]


def inverter_deck(title, widths, load, analysis):
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    wn, wp = widths
    lines = [
        f"* {title}",
        f".lib {models} mos_tt",
        ".temp 27",
        f"vdd vdd 0 {VDD}",
        f"xmn out in 0 0 sg13_lv_nmos w={wn * 1e6:g}u l={L * 1e6:g}u ng={round(wn / FINGER)}",
        f"xmp out in vdd vdd sg13_lv_pmos w={wp * 1e6:g}u l={L * 1e6:g}u ng={round(wp / FINGER)}",
        f"rf out in {RF:g}",
        "vs src 0 dc 0 ac 1",
        f"cin src probe {C_IN:g}",
        "vprobe probe in 0",
        *load,
        ".control",
        "set num_threads=1",
        "op",
        "let vin_op = v(in)",
        "let vout_op = v(out)",
        "let gmn = @n.xmn.nsg13_lv_nmos[gm]",
        "let gmp = @n.xmp.nsg13_lv_pmos[gm]",
        "let gdsn = @n.xmn.nsg13_lv_nmos[gds]",
        "let gdsp = @n.xmp.nsg13_lv_pmos[gds]",
        "print vin_op vout_op gmn gmp gdsn gdsp",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table_figures(devices, widths, values):
    vin, vout = values["vin_op"], values["vout_op"]
    nmos = devices["sg13_lv_nmos"].at(L, vin, vout, FINGER * 1e6)
    pmos = devices["sg13_lv_pmos"].at(L, VDD - vin, VDD - vout, FINGER * 1e6)
    wn, wp = widths
    return {name: wn * nmos[name] + wp * pmos[name] for name in ("gm", "gds", "cgd", "cdg", "cdb")}


def test_zin_matches_simulated_inverter(tmp_path):
    devices = load_devices()
    deck = inverter_deck("inverter input impedance at 1 MHz", SMALL, [], [
        "ac lin 1 1meg 1meg",
        "let zin_ohm = mag(v(in) / i(vprobe))",
        "print zin_ohm",
    ])
    values = ngspice.run(deck, tmp_path / "zin", expect=OPERATING + ["zin_ohm"])
    figures = table_figures(devices, SMALL, values)

    simulated = values["zin_ohm"]
    formula = equations.zin(RF, figures["gm"], 1 / figures["gds"])
    operating = equations.zin(RF, values["gmn"] + values["gmp"], 1 / (values["gdsn"] + values["gdsp"]))
    print(f"Zin simulated {simulated:.3f} ohm, tables {formula:.3f} ohm, operating point {operating:.3f} ohm "
          f"(VIN = VOUT = {values['vin_op']:.4f} V)")
    assert formula == pytest.approx(simulated, rel=0.10)


def test_division_matches_one_ac_run(tmp_path):
    devices = load_devices()
    # The resistor that stands for the switch input carries the sensed current
    load = [
        f"cc out node {CC:g}",
        f"rb node 0 {RB:g}",
        f"cp node 0 {CP:g}",
        "vsense node switch 0",
        f"rsw switch 0 {1 / GSW:g}",
    ]
    deck = inverter_deck("inverter into the switch branch at f_rf", MIXER, load, [
        f"ac lin 1 {F_RF:g} {F_RF:g}",
        "let switch_s = mag(i(vsense) / v(in))",
        "print switch_s",
    ])
    values = ngspice.run(deck, tmp_path / "division", expect=OPERATING + ["switch_s"])
    figures = table_figures(devices, MIXER, values)

    def switch_current(cgd, cdg, cdb):
        ratio = equations.division(F_RF, figures["gm"], figures["gds"], cgd, cdg, cdb, RF, CC, RB, CP, GSW)
        return abs(ratio) * figures["gm"]

    simulated = values["switch_s"]
    divided = switch_current(figures["cgd"], figures["cdg"], figures["cdb"])
    resistive = switch_current(0.0, 0.0, 0.0)
    bare = figures["gm"]
    print(f"simulated {simulated * 1e3:.2f} mS, divided {divided * 1e3:.2f} mS, bare {bare * 1e3:.2f} mS, "
          f"without cgd, cdg and cdb {resistive * 1e3:.2f} mS")

    error_db = {name: 20 * math.log10(value / simulated)
                for name, value in (("divided", divided), ("bare", bare), ("resistive", resistive))}
    print("against simulated: " + ", ".join(f"{name} {value:+.2f} dB" for name, value in error_db.items()))
    assert abs(error_db["divided"]) < 1.0
    assert abs(error_db["resistive"]) > abs(error_db["divided"])
    assert error_db["bare"] > 2.0
