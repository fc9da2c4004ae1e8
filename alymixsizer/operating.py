# ==============================================================================
# operating.py    Operating point and figures from the device tables
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import equations, ngspice, passives, tables

BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15
BODY_POTENTIAL = 0.85      # 2 phi_F of the switch body effect, V
VGS_FLOOR      = 0.10      # lowest VGS and VDS the tables hold
GRID_POINTS    = 241       # voltage grid of the bias solutions
LO_PHASES      = 32        # samples of one LO period
LOCAL_STEP     = 0.05      # search step of the local supply, V

DEVICE_FIGURES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdb", "sid", "sfl")


class BiasError(ValueError):
    """A candidate whose operating point lies outside the tables or has no solution."""


# ------------------------------------------------------------------------------
# Device tables at the corners
# ------------------------------------------------------------------------------

class Devices:
    """Tables of both devices, loaded once per corner."""

    def __init__(self, folder=tables.FOLDER):
        self.folder = Path(folder)
        self.loaded = {}

    def __call__(self, corner):
        if corner not in self.loaded:
            self.loaded[corner] = (tables.load("sg13_lv_nmos", corner, 27, self.folder),
                                   tables.load("sg13_lv_pmos", corner, 27, self.folder))
        return self.loaded[corner]


def finger(sizes):
    return round(sizes["w_um"] / sizes["ng"], 6)


def device(table, sizes, vgs, vds):
    """Figures of a whole device at one bias, scaled from the table's per-width values."""
    figures = table.at(sizes["l_um"] * 1e-6, vgs, vds, finger(sizes))
    width = sizes["w_um"] * 1e-6
    result = {name: width * figures[name] for name in DEVICE_FIGURES}
    result["ft"] = figures["ft"]
    return result


def _current(table, sizes, vgs, vds):
    """Drain current of a device over arrays of |VGS| and |VDS|."""
    try:
        density = table.values("id", finger(sizes), sizes["l_um"] * 1e-6, vgs, vds)
    except tables.TableError as error:
        raise BiasError(str(error)) from None
    return sizes["w_um"] * 1e-6 * density


def _crossing(voltages, excess):
    """The voltage where a falling excess crosses zero, by linear interpolation on the grid."""
    below = np.nonzero(excess <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise BiasError("no crossing on the voltage grid")
    high = below[0]
    low = high - 1
    fraction = excess[low] / (excess[low] - excess[high])
    return float(voltages[low] + fraction * (voltages[high] - voltages[low]))


# ------------------------------------------------------------------------------
# Inverter and switch bias
# ------------------------------------------------------------------------------

def inverter_bias(devices, data, corner, vdd):
    """Trip point of the self-biased inverters and their local supply.

    The feedback resistor carries no DC current, so input and output sit at
    one voltage where the NMOS and PMOS currents are equal. The two inverters
    draw their current through Rdd.
    """
    nmos_table, pmos_table = devices(corner)
    gm_cell = data["gm"]
    rdd = passives.rppd_ohms(**gm_cell["rdd"], corner=corner)

    def trip(vloc):
        voltages = np.linspace(VGS_FLOOR, vloc - VGS_FLOOR, GRID_POINTS)
        lower = _current(nmos_table, gm_cell["nmos"], voltages, voltages)
        upper = _current(pmos_table, gm_cell["pmos"], vloc - voltages, vloc - voltages)
        # The PMOS current falls and the NMOS current rises along the grid
        point = _crossing(voltages, upper - lower)
        current = float(_current(nmos_table, gm_cell["nmos"], np.array([point]), np.array([point]))[0])
        return point, current

    def excess(vloc):
        return vdd - vloc - 2 * rdd * trip(vloc)[1]

    # Step down from VDD to the first local supply that Rdd can hold, then refine
    high = vdd - 1e-6
    for low in np.arange(vdd - LOCAL_STEP, 3 * VGS_FLOOR - 1e-9, -LOCAL_STEP):
        if excess(low) > 0:
            break
        high = low
    else:
        raise BiasError(f"the inverters find no bias above a local supply of {3 * VGS_FLOOR:g} V")
    vloc = brentq(excess, low, high, xtol=1e-6)
    point, current = trip(vloc)
    return {"v_in": point, "v_out": point, "v_loc": vloc, "i_inverter": current}


def _gate_swing(devices, data, corner, vbias, source):
    """LO amplitude at a switch gate: the 50 ohm source through Clo into two switch gates and Rg."""
    params = ngspice.conditions(corner)
    sizes = data["switch"]["nmos"]
    omega = 2 * math.pi * params["f_lo"]
    try:
        cgg = devices(corner)[0].values("cgg", finger(sizes), sizes["l_um"] * 1e-6, vbias - source, vbias - source)
    except tables.TableError as error:
        raise BiasError(str(error)) from None
    gate = 1 / (1j * omega * 2 * sizes["w_um"] * 1e-6 * float(cgg)
                + 1 / passives.rppd_ohms(**data["mixer"]["rg"], corner=corner))
    coupling = 1 / (1j * omega * passives.cmim_farads(**data["mixer"]["clo"], corner=corner))
    return params["lo_vpk"] * abs(gate / (params["rs_half"] + coupling + gate))


def switch_bias(devices, data, corner, vdd, vbias):
    """DC of one switch pair with the LO off and on, and the LO's steering factor.

    The body effect comes from gmb/gm at zero source bias. With the LO on the
    source node is held by Cc at the LO frequency, so its DC level settles
    where RB carries the pair current averaged over an LO period. The
    steering factor is the fundamental of gm1 - gm2 over gm1 + gm2 against
    that of a square wave.
    """
    nmos_table = devices(corner)[0]
    sizes = data["switch"]["nmos"]
    rb = passives.rppd_ohms(**data["mixer"]["rb"], corner=corner)
    rl = passives.rppd_ohms(**data["load"]["rl"], corner=corner) / 2
    width_um, length = finger(sizes), sizes["l_um"] * 1e-6

    top = vbias - VGS_FLOOR
    if top <= 0:
        raise BiasError(f"the switch gate bias {vbias:.3f} V lies below the tables")
    sources = np.linspace(0.0, top, GRID_POINTS)

    def lookup(name, vgs, vds):
        try:
            return nmos_table.values(name, width_um, length, vgs, vds)
        except tables.TableError as error:
            raise BiasError(str(error)) from None

    slopes = lookup("gmb", vbias - sources, vdd - sources) / lookup("gm", vbias - sources, vdd - sources)
    root = math.sqrt(BODY_POTENTIAL)
    width = sizes["w_um"] * 1e-6
    phases = np.sin(2 * math.pi * (np.arange(LO_PHASES) + 0.5) / LO_PHASES)

    def gates(source, swing):
        shift = 2 * np.interp(source, sources, slopes) * root * (math.sqrt(BODY_POTENTIAL + source) - root)
        base = vbias - source - shift
        drain = vdd - rl * source / rb
        vds = max(drain - source, VGS_FLOOR)
        return (np.maximum(base + swing * phases, VGS_FLOOR), np.maximum(base - swing * phases, VGS_FLOOR)), vds

    def excess(source, swing):
        (first, second), vds = gates(source, swing)
        return width * float(np.mean(lookup("id", first, vds) + lookup("id", second, vds))) - source / rb

    def solve(swing):
        if excess(top, swing) >= 0 or excess(0.0, swing) <= 0:
            raise BiasError("the switch pair finds no bias on the tables")
        return brentq(excess, 0.0, top, args=(swing,), xtol=1e-7)

    source = solve(0.0)
    swing = _gate_swing(devices, data, corner, vbias, source)
    source_lo = solve(swing)

    # Steering of the RF current at the LO-on bias
    (first_gate, second_gate), vds = gates(source_lo, swing)
    first, second = (width * lookup("gm", gate, vds) for gate in (first_gate, second_gate))
    bodies = width * (lookup("gmb", first_gate, vds) + lookup("gmb", second_gate, vds))
    return {
        "v_src": source, "v_if": vdd - rl * source / rb, "i_pair": source / rb,
        "i_pair_lo": source_lo / rb, "swing": swing, "phases": phases,
        "steering": (first - second) / (first + second), "conductance": first + second + bodies,
    }


# ------------------------------------------------------------------------------
# Conversion gain at an operating point
# ------------------------------------------------------------------------------

def axis_finger(sizes, key):
    """The finger width of the table axis that a device of the sizing file at key uses."""
    width = sizes["w_um"] / sizes["ng"]
    try:
        return tables.FINGERS_UM[tables.finger_index(width)]
    except tables.TableError:
        axis = ", ".join(f"{value:g}" for value in tables.FINGERS_UM)
        raise BiasError(f"{key} has {width:g} um fingers, off the table axis {axis} um") from None


def gain_at(data, op, nmos, pmos, corner):
    """Bare and divided square-wave gain at the operating point, with the passives of the corner."""
    gm_cell, switch, mixer = data["gm"], data["switch"]["nmos"], data["mixer"]
    for key, sizes in (("gm.nmos", gm_cell["nmos"]), ("gm.pmos", gm_cell["pmos"]), ("switch.nmos", switch)):
        axis_finger(sizes, key)
    params = ngspice.conditions(corner)
    f_rf, f_if = params["f_rf"], abs(params["f_rf"] - params["f_lo"])

    # inverter on rf_p
    lower = device(nmos, gm_cell["nmos"], op["v_in"], op["v_out"])
    upper = device(pmos, gm_cell["pmos"], op["v_loc"] - op["v_in"], op["v_loc"] - op["v_out"])
    inverter = {name: lower[name] + upper[name] for name in lower}

    # switch pair on src_p, its source junctions taken as drain junctions at the same reverse bias
    rl = passives.rppd_ohms(**data["load"]["rl"], corner=corner) / 2
    pair = {"g": 0.0, "cp": 0.0, "cout": 0.0}
    for gate, drain in (("v_gp", "v_ifp"), ("v_gn", "v_ifn")):
        vgs, vds = op[gate] - op["v_src"], op[drain] - op["v_src"]
        unit = device(nmos, switch, vgs, vds)
        junction = device(nmos, switch, vgs, op["v_src"])["cdb"]
        pair["g"] += (unit["gm"] + unit["gmb"] + unit["gds"]) / (1 + unit["gds"] * rl)
        pair["cp"] += unit["cgs"] + junction
        pair["cout"] += unit["cdb"]

    rf = passives.rppd_ohms(**gm_cell["rf"], corner=corner)
    rb = passives.rppd_ohms(**mixer["rb"], corner=corner)
    cc = passives.cmim_farads(**mixer["cc"], corner=corner)
    ratio = equations.division(f_rf, inverter["gm"], inverter["gds"], inverter["cgd"], inverter["cdg"],
                               inverter["cdb"], rf, cc, rb, pair["cp"], pair["g"])
    load = abs(1 / (1 / rl + 2j * math.pi * f_if * (params["cl_if"] + pair["cout"])))
    bare = equations.gain_db(inverter["gm"], rl)
    return {
        "gm_s":         inverter["gm"],
        "gds_s":        inverter["gds"],
        "cgg_f":        inverter["cgg"],
        "cgd_f":        inverter["cgd"],
        "cdg_f":        inverter["cdg"],
        "cdb_f":        inverter["cdb"],
        "gsw_s":        pair["g"],
        "cp_f":         pair["cp"],
        "rf_ohm":       rf,
        "rb_ohm":       rb,
        "cc_f":         cc,
        "rl_ohm":       rl,
        "load_s":       equations.switch_branch(f_rf, cc, rb, pair["cp"], pair["g"]),
        "switch_ratio": abs(ratio),
        "bare_db":      bare,
        "division_db":  20 * math.log10(abs(ratio)),
        "divided_db":   equations.gain_db(inverter["gm"] * abs(ratio), load),
    }


def lo_factor(gain, pair, f_rf):
    """Gain of the LO-driven pair over that of an ideal square-wave pair at the static bias.

    At each LO phase the RF current divides with the pair's conductance at
    that phase and is steered by gm1 - gm2 over gm1 + gm2. The fundamental
    of the product is held against 4/pi times the static division.
    """
    products = []
    for conductance, steering, phase in zip(pair["conductance"], pair["steering"], pair["phases"]):
        ratio = equations.division(f_rf, gain["gm_s"], gain["gds_s"], gain["cgd_f"], gain["cdg_f"], gain["cdb_f"],
                                   gain["rf_ohm"], gain["cc_f"], gain["rb_ohm"], gain["cp_f"], float(conductance))
        products.append(ratio * steering * phase)
    fundamental = abs(2 * np.mean(products))
    return fundamental / (4 / math.pi) / gain["switch_ratio"]


# ------------------------------------------------------------------------------
# Figures of one corner point
# ------------------------------------------------------------------------------

def swing_ratio(headroom, gain_db, pin):
    """Drain room over the IF peak on each side at the P1dB level, pin being the peak on each RF pin."""
    return headroom / (10 ** (gain_db / 20) * pin)


def emf_peak(power_dbm, rs_half):
    """Peak EMF on each pin of a differential source of this available power."""
    return 2 * math.sqrt(rs_half * 1e-3 * 10 ** (power_dbm / 10))


def figures(devices, data, corner, vdd, vbias, spec, op=None):
    """The figures of every judgement at one corner point.

    op, when given, is an ngspice operating point with the keys of
    schematic.NODES and idd; otherwise the bias comes from the tables.
    """
    nmos_table, pmos_table = devices(corner)
    targets, conditions = spec["targets"], spec["conditions"]
    gm_cell = data["gm"]
    rb = passives.rppd_ohms(**data["mixer"]["rb"], corner=corner)

    # The LO raises the mean pair current and steers with a finite slope
    steering = 1.0
    modelled = op is None
    pair = switch_bias(devices, data, corner, vdd, vbias["v_bias"] if modelled else op["v_gp"])
    if modelled:
        inverter = inverter_bias(devices, data, corner, vdd)
        op = {
            "v_in": inverter["v_in"], "v_out": inverter["v_out"], "v_loc": inverter["v_loc"],
            "v_src": pair["v_src"], "v_gp": vbias["v_bias"], "v_gn": vbias["v_bias"],
            "v_ifp": pair["v_if"], "v_ifn": pair["v_if"],
            "idd": 2 * inverter["i_inverter"] + 2 * pair["i_pair_lo"] + vbias["i_replica"],
        }
    pair_current = op["v_src"] / rb

    lower = device(nmos_table, gm_cell["nmos"], op["v_in"], op["v_out"])
    upper = device(pmos_table, gm_cell["pmos"], op["v_loc"] - op["v_in"], op["v_loc"] - op["v_out"])
    rf = passives.rppd_ohms(**gm_cell["rf"], corner=corner)

    # Input-referred differential noise: channel, flicker and RF currents over the net transconductance
    temperature = conditions["temperature_c"] + KELVIN
    f_if = conditions["f_if_hz"]
    current_noise = (lower["sid"] + upper["sid"] + (lower["sfl"] + upper["sfl"]) / f_if
                     + 4 * BOLTZMANN * temperature / rf)
    transconductance = lower["gm"] + upper["gm"] - 1 / rf
    if transconductance <= 0:
        raise BiasError("the inverters have no net transconductance")
    noise = math.sqrt(2 * current_noise) / transconductance

    # Gate resistance by hand, one-end contact, weighted by each device's gm
    gates = []
    for sizes, figures_of in ((gm_cell["nmos"], lower), (gm_cell["pmos"], upper)):
        ohms = passives.gate_ohms(finger(sizes), sizes["l_um"], sizes["ng"], corner)
        gates.append(figures_of["gm"] ** 2 * ohms)
    gate_noise = math.sqrt(2 * 4 * BOLTZMANN * temperature * sum(gates)) / (lower["gm"] + upper["gm"])

    gain = gain_at(data, op, nmos_table, pmos_table, corner)
    if modelled:
        steering = lo_factor(gain, pair, conditions["f_rf_hz"])

    # Input of each pin at f_rf
    inverter = {name: lower[name] + upper[name] for name in lower}
    admittance = equations.input_admittance(conditions["f_rf_hz"], inverter["gm"], inverter["gds"],
                                            inverter["cgg"], inverter["cgd"], inverter["cdg"], inverter["cdb"],
                                            rf, gain["load_s"])
    impedance = 1 / admittance

    # RF current arriving at a pair at the lowest P1dB the spec allows
    source = conditions["source_ohm"]
    pin = emf_peak(targets["p1db_min_dbm"], source) / abs(1 + source * admittance)
    arriving = gain["switch_ratio"] * inverter["gm"] * pin

    # Drain room of the on switch at the LO peak, with the LO on
    sizes = data["switch"]["nmos"]
    rl = passives.rppd_ohms(**data["load"]["rl"], corner=corner) / 2
    source_lo, drain_lo = pair["i_pair_lo"] * rb, vdd - rl * pair["i_pair_lo"]
    saturation = float(nmos_table.values("vdsat", finger(sizes), sizes["l_um"] * 1e-6,
                                         op["v_gp"] + pair["swing"] - source_lo, drain_lo - source_lo))
    headroom = drain_lo - source_lo - saturation
    gain_db = gain["divided_db"] + 20 * math.log10(steering)

    return {
        "idd_a":        op["idd"],
        "noise_v":      noise,
        "gate_noise_v": gate_noise,
        "gain_db":      gain_db,
        "ft_hz":        (lower["gm"] + upper["gm"]) / (2 * math.pi * (lower["cgg"] + upper["cgg"])),
        "pair_a":       pair_current,
        "arriving_a":   arriving,
        "switch_ratio": pair_current / arriving,
        "headroom_v":   headroom,
        "pin_v":        pin,
        "swing_ratio":  swing_ratio(headroom, gain_db, pin),
        "zin_re_ohm":   impedance.real,
        "zin_im_ohm":   impedance.imag,
        "gm_fingers":   2 * (gm_cell["nmos"]["ng"] + gm_cell["pmos"]["ng"]),
        "v_loc":        op["v_loc"],
        "v_in":         op["v_in"],
        "v_src":        op["v_src"],
    }
