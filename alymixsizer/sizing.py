# ==============================================================================
# sizing.py    Sizes the mixer from its spec, tables and equations
# ==============================================================================

import copy
import dataclasses
import json
import math
import platform
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
from scipy.optimize import brentq

from . import design, equations, netlist, ngspice, passives, predict, record as trials_file, spec as spec_file, study
from . import tables
from .files import write_atomic

FOLDER  = Path("build/sizing")
OUTPUT  = Path("design")
COMMAND = "alymixsizer size"

BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15
BODY_POTENTIAL = 0.85      # 2 phi_F of the switch body effect, V
VGS_FLOOR      = 0.10      # lowest VGS and VDS the tables hold
GRID_POINTS    = 241       # voltage grid of the bias solutions
REJECTED       = -10.0     # objective of a trial whose bias cannot be solved
LO_PHASES      = 32        # samples of one LO period
LOCAL_STEP     = 0.05      # search step of the local supply, V
PROGRESS_EVERY = 50        # trials between progress lines
SCORE_SLACK    = 1e-9      # largest gap between a recorded objective and the one its figures give

REPLICA = "replica.sp"


class SizingError(RuntimeError):
    pass


class BiasError(ValueError):
    """A candidate whose operating point lies outside the tables or has no solution."""


# ------------------------------------------------------------------------------
# Candidate designs
# ------------------------------------------------------------------------------

def _on_grid(value, step):
    return round(round(value / step) * step, 6)


def _fingers(width_um, finger_um, even=False):
    if even:
        count = 2 * max(1, round(width_um / (2 * finger_um)))
    else:
        count = max(1, round(width_um / finger_um))
    return {"w_um": round(count * finger_um, 6), "ng": count}


def _rppd(ohms):
    w_um, l_um = passives.rppd_geometry(ohms)
    return {"w_um": w_um, "l_um": l_um}


def _rdd(ohms, width_um):
    heads = 2 * passives.RPPD_HEAD_OHM_UM / width_um
    length = (ohms - heads) * (width_um + passives.RPPD_WIDEN_UM) / passives.RPPD_SHEET_OHM
    length = _on_grid(length, passives.RPPD_GRID_UM)
    if length < passives.RPPD_MIN_UM:
        raise BiasError(f"Rdd of {ohms:g} ohm needs an rppd shorter than {passives.RPPD_MIN_UM} um at "
                        f"{width_um:g} um width")
    return {"w_um": width_um, "l_um": length}


def _square(side_um):
    return {"w_um": side_um, "l_um": side_um}


def compose(params, spec, rf):
    """The sizing file for one point of the search space."""
    fixed = spec["fixed"]
    nmos = _fingers(params["nmos_width_um"], params["nmos_finger_um"])
    pmos = _fingers(params["pmos_width_um"], params["pmos_finger_um"])
    switch = _fingers(params["switch_width_um"], params["switch_finger_um"], even=True)
    return {
        "kit": design.KIT,
        "origin": f"{COMMAND} {spec['path']}",
        "gm": {
            "feed": params["feed"],
            "nmos": {"w_um": nmos["w_um"], "l_um": _on_grid(params["nmos_l_um"], design.LENGTH_GRID_UM),
                     "ng": nmos["ng"]},
            "pmos": {"w_um": pmos["w_um"], "l_um": _on_grid(params["pmos_l_um"], design.LENGTH_GRID_UM),
                     "ng": pmos["ng"]},
            "rf":   dict(rf),
            "rdd":  _rdd(params["rdd_ohm"], fixed["rdd_width_um"]),
            "cdec": _square(fixed["cdec_um"]),
        },
        "switch": {
            "nmos": {"w_um": switch["w_um"], "l_um": fixed["switch_length_um"], "ng": switch["ng"]},
        },
        "load": {
            # Each RL is two parallel segments
            "rl": _rppd(2 * params["rl_ohm"]),
        },
        "mixer": {
            "cc":   _square(passives.cmim_side(params["cc_f"])),
            "rb":   _rppd(params["rb_ohm"]),
            "clo":  _square(fixed["clo_um"]),
            "rg":   dict(fixed["rg"]),
            "rrep": dict(fixed["rrep"]),
            "nrep": dict(fixed["nrep"]),
        },
    }


PARAMS = ("feed", "nmos_finger_um", "nmos_width_um", "nmos_l_um", "pmos_finger_um", "pmos_width_um", "pmos_l_um",
          "rdd_ohm", "cc_f", "rb_ohm", "rl_ohm", "switch_finger_um", "switch_width_um")


def suggest(trial, spec):
    """Parameters of one trial, drawn in the order of PARAMS."""
    search = spec["search"]
    low_l, high_l = search["length_um"]
    fingers = list(search["finger_widths_um"])

    def ranged(name, key):
        low, high = search[key]
        return trial.suggest_float(name, low, high, log=True)

    return {
        "feed":             trial.suggest_categorical("feed", list(search["feeds"])),
        "nmos_finger_um":   trial.suggest_categorical("nmos_finger_um", fingers),
        "nmos_width_um":    ranged("nmos_width_um", "nmos_width_um"),
        "nmos_l_um":        trial.suggest_float("nmos_l_um", low_l, high_l, step=design.LENGTH_GRID_UM),
        "pmos_finger_um":   trial.suggest_categorical("pmos_finger_um", fingers),
        "pmos_width_um":    ranged("pmos_width_um", "pmos_width_um"),
        "pmos_l_um":        trial.suggest_float("pmos_l_um", low_l, high_l, step=design.LENGTH_GRID_UM),
        "rdd_ohm":          ranged("rdd_ohm", "rdd_ohm"),
        "cc_f":             ranged("cc_f", "cc_f"),
        "rb_ohm":           ranged("rb_ohm", "rb_ohm"),
        "rl_ohm":           ranged("rl_ohm", "rl_ohm"),
        "switch_finger_um": trial.suggest_categorical("switch_finger_um", fingers),
        "switch_width_um":  ranged("switch_width_um", "switch_width_um"),
    }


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


def _finger(sizes):
    return round(sizes["w_um"] / sizes["ng"], 6)


def _current(table, sizes, vgs, vds):
    """Drain current of a device over arrays of |VGS| and |VDS|."""
    try:
        density = table.values("id", _finger(sizes), sizes["l_um"] * 1e-6, vgs, vds)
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
# Operating point from the tables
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
        cgg = devices(corner)[0].values("cgg", _finger(sizes), sizes["l_um"] * 1e-6, vbias - source, vbias - source)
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
    finger, length = _finger(sizes), sizes["l_um"] * 1e-6

    top = vbias - VGS_FLOOR
    if top <= 0:
        raise BiasError(f"the switch gate bias {vbias:.3f} V lies below the tables")
    sources = np.linspace(0.0, top, GRID_POINTS)

    def lookup(name, vgs, vds):
        try:
            return nmos_table.values(name, finger, length, vgs, vds)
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

def _device(table, sizes, vgs, vds):
    figures = table.at(sizes["l_um"] * 1e-6, vgs, vds, _finger(sizes))
    width = sizes["w_um"] * 1e-6
    result = {name: width * figures[name] for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg",
                                                        "cdb", "sid", "sfl")}
    result["ft"] = figures["ft"]
    return result


def swing_ratio(headroom, gain_db, pin):
    """Drain room over the IF peak on each side at the P1dB level, pin being the peak on each RF pin."""
    return headroom / (10 ** (gain_db / 20) * pin)


def emf_peak(power_dbm, rs_half):
    """Peak EMF on each pin of a differential source of this available power."""
    return 2 * math.sqrt(rs_half * 1e-3 * 10 ** (power_dbm / 10))


def figures(devices, data, corner, vdd, vbias, spec, op=None):
    """The figures of every judgement at one corner point.

    op, when given, is an ngspice operating point with the keys of
    predict.NODES and idd; otherwise the bias comes from the tables.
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

    lower = _device(nmos_table, gm_cell["nmos"], op["v_in"], op["v_out"])
    upper = _device(pmos_table, gm_cell["pmos"], op["v_loc"] - op["v_in"], op["v_loc"] - op["v_out"])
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
    for sizes, device in ((gm_cell["nmos"], lower), (gm_cell["pmos"], upper)):
        ohms = passives.gate_ohms(_finger(sizes), sizes["l_um"], sizes["ng"], corner)
        gates.append(device["gm"] ** 2 * ohms)
    gate_noise = math.sqrt(2 * 4 * BOLTZMANN * temperature * sum(gates)) / (lower["gm"] + upper["gm"])

    gain = predict.gain_at(data, op, nmos_table, pmos_table, corner)
    if modelled:
        steering = lo_factor(gain, pair, conditions["f_rf_hz"])

    # RF current arriving at a pair at the lowest P1dB the spec allows
    inverter = {name: lower[name] + upper[name] for name in lower}
    admittance = equations.input_admittance(conditions["f_rf_hz"], inverter["gm"], inverter["gds"],
                                            inverter["cgg"], inverter["cgd"], inverter["cdg"], inverter["cdb"],
                                            rf, gain["load_s"])
    source = conditions["source_ohm"]
    pin = emf_peak(targets["p1db_min_dbm"], source) / abs(1 + source * admittance)
    arriving = gain["switch_ratio"] * inverter["gm"] * pin

    # Drain room of the on switch at the LO peak, with the LO on
    sizes = data["switch"]["nmos"]
    rl = passives.rppd_ohms(**data["load"]["rl"], corner=corner) / 2
    source_lo, drain_lo = pair["i_pair_lo"] * rb, vdd - rl * pair["i_pair_lo"]
    saturation = float(nmos_table.values("vdsat", _finger(sizes), sizes["l_um"] * 1e-6,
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
        "gm_fingers":   2 * (gm_cell["nmos"]["ng"] + gm_cell["pmos"]["ng"]),
        "v_loc":        op["v_loc"],
        "v_in":         op["v_in"],
        "v_src":        op["v_src"],
    }


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# Figure, corner list of the spec, the sense of a better value, and the limit
JUDGED = (
    ("idd_a",        "current",  "max", lambda t: t["current_max_a"]),
    ("noise_v",      "noise",    "max", lambda t: t["noise_max_v"]),
    ("gate_noise_v", "noise",    "max", lambda t: t["gate_noise_max_v"]),
    ("gain_db",      "gain",     "min", lambda t: t["gain_min_db"] + t["allowance_db"]),
    ("gain_db",      "headroom", "min", lambda t: t["gain_1v0_min_db"] + t["allowance_db"]),
    ("ft_hz",        "ft",       "min", None),
    ("switch_ratio", "switch",   "min", lambda t: t["switch_ratio_min"]),
    ("swing_ratio",  "swing",    "min", lambda t: t["swing_ratio_min"]),
    ("gm_fingers",   None,       "max", lambda t: t["gm_fingers_max"]),
)

NAMES = {
    ("idd_a", "current"):        "supply current",
    ("noise_v", "noise"):        "transconductor noise",
    ("gate_noise_v", "noise"):   "gate-resistance noise",
    ("gain_db", "gain"):         "conversion gain",
    ("gain_db", "headroom"):     "median gain at 1.0 V",
    ("ft_hz", "ft"):             "fT of the transconductor",
    ("switch_ratio", "switch"):  "switch pair DC over arriving RF current",
    ("swing_ratio", "swing"):    "switch drain room over the IF peak",
    ("gm_fingers", None):        "fingers of the transconductor",
}


def point_name(corner, vdd):
    return f"{corner} {vdd:g} V"


def worst(values, sense):
    """The corner point with the worst value: the largest where sense is max, the least where min.

    values maps point names to numbers; a tie keeps the first point in the order given.
    """
    if not values:
        raise SizingError("no corner point to judge")
    pick = max if sense == "max" else min
    target = pick(values.values())
    for name, value in values.items():
        if value == target:
            return name, value
    raise SizingError("no worst corner found")


def margin(value, limit, figure, sense):
    """Relative margin, positive when the limit is met; dB figures compare as voltage ratios."""
    if figure == "gain_db":
        return 10 ** ((value - limit) / 20) - 1
    if sense == "max":
        return (limit - value) / limit
    return value / limit - 1


def limit_of(figure, limit, spec):
    if figure == "ft_hz":
        return spec["targets"]["ft_ratio_min"] * spec["conditions"]["f_rf_hz"]
    return limit(spec["targets"])


def judge(results, spec):
    """Worst corner, value, limit and margin of every judged figure; results maps point names to figures."""
    verdicts = []
    for figure, group, sense, limit in JUDGED:
        if group is None:
            # A count of the drawn cell, the same at every corner point
            if not results:
                raise SizingError("no figures to judge")
            value = next(iter(results.values()))[figure]
            bound = limit_of(figure, limit, spec)
            verdicts.append({
                "figure": figure, "group": group, "name": NAMES[(figure, group)], "sense": sense,
                "corner": "layout", "value": value, "limit": bound, "margin": margin(value, bound, figure, sense),
            })
            continue
        names = [point_name(*point) for point in spec["corners"][group]]
        missing = [name for name in names if name not in results]
        if missing:
            raise SizingError(f"no figures at {', '.join(missing)} for the {group} judgement")
        where, value = worst({name: results[name][figure] for name in names}, sense)
        bound = limit_of(figure, limit, spec)
        verdicts.append({
            "figure": figure, "group": group, "name": NAMES[(figure, group)], "sense": sense,
            "corner": where, "value": value, "limit": bound, "margin": margin(value, bound, figure, sense),
        })
    return verdicts


def model_points(spec):
    points = []
    for group in ("current", "noise", "gain", "headroom", "ft", "switch", "swing"):
        for point in spec["corners"][group]:
            if point not in points:
                points.append(point)
    return points


def evaluate(devices, data, spec, replica):
    """Judgement of one candidate on the tables; replica maps point names to the gate bias."""
    results = {}
    for corner, vdd in model_points(spec):
        name = point_name(corner, vdd)
        results[name] = figures(devices, data, corner, vdd, replica[name], spec)
    return results, judge(results, spec)


# ------------------------------------------------------------------------------
# Search record
# ------------------------------------------------------------------------------

REPLICA_VALUES = ("v_bias", "i_replica")

# Figures of the schematic verification that the record keeps, every key of figures()
SIMULATED = ("gain_db", "idd_a", "noise_v", "gate_noise_v", "ft_hz", "pair_a", "arriving_a", "switch_ratio",
             "headroom_v", "pin_v", "swing_ratio", "gm_fingers", "v_loc", "v_in", "v_src")


def judged_pairs(spec):
    """Every figure that the judgement reads, with its point; the counts of the cell stand at the layout."""
    pairs = []
    for figure, group, _, _ in JUDGED:
        points = [trials_file.LAYOUT] if group is None else [point_name(*point) for point in spec["corners"][group]]
        pairs += [(figure, point) for point in points if (figure, point) not in pairs]
    return tuple(pairs)


def record_layout(spec):
    return trials_file.Layout(PARAMS, judged_pairs(spec), REPLICA_VALUES, SIMULATED, words=("feed",))


def judged_view(results, spec):
    view = {}
    for figure, point in judged_pairs(spec):
        source = next(iter(results.values())) if point == trials_file.LAYOUT else results[point]
        view.setdefault(point, {})[figure] = source[figure]
    return view


def results_of(view):
    """Figures by point as judge() reads them, the counts of the layout added to every point."""
    counts = view.get(trials_file.LAYOUT, {})
    return {point: {**values, **counts} for point, values in view.items() if point != trials_file.LAYOUT}


def simulated_view(results):
    return {point: {name: float(values[name]) for name in SIMULATED} for point, values in results.items()}


def host_name():
    """The CPU model, as the kernel names it."""
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.lower().startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or platform.machine() or "an unnamed host"


# ------------------------------------------------------------------------------
# Replica bias in ngspice
# ------------------------------------------------------------------------------

def replica_deck(data):
    mixer = data["mixer"]
    rrep = f"w={mixer['rrep']['w_um']:g}u l={mixer['rrep']['l_um']:g}u"
    nrep = f"w={mixer['nrep']['w_um']:g}u l={mixer['nrep']['l_um']:g}u ng={mixer['nrep']['ng']}"
    return "\n".join([
        "* replica.sp    Gate bias of the switches from the replica branch",
        "vdd vdd 0 {vdd}",
        f"xrrep vdd vbias 0 rppd {rrep}",
        f"xmrep vbias vbias 0 0 sg13_lv_nmos {nrep}",
        ".control",
        "set num_threads=1",
        "op",
        "let v_bias = v(vbias)",
        "let i_replica = -i(vdd)",
        "print v_bias i_replica",
        ".endc",
        ".end",
    ]) + "\n"


def replica_bias(data, points, folder, pool):
    """Gate bias and replica current at each corner point, joined by point name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / REPLICA
    bench.write_text(replica_deck(data))
    futures = {}
    for corner, vdd in points:
        name = point_name(corner, vdd)
        deck = ngspice.compose(bench, [], corner, vdd)
        futures[name] = pool.submit(ngspice.run, deck, folder / f"replica_{corner}_{vdd:g}",
                                    ["v_bias", "i_replica"])
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# The fT rule guides the search but belongs to no specification row
GUIDES = ("ft_hz",)

# Counts of the drawn cell, which no model error can move
EXACT = ("gm_fingers",)


@dataclass
class Trial:
    number: int
    params: dict
    data: dict = None
    objective: float = REJECTED      # least margin over every judgement
    feasible: bool = False
    verdicts: list = field(default_factory=list)
    reason: str = ""
    rows: float = REJECTED           # least margin over the modelled judgements other than the guides
    guide: float = REJECTED          # least margin over the guides
    exact: float = REJECTED          # least margin over the counts
    score: float = REJECTED          # what the search maximised
    carried: float = None            # score in the second search, for a trial of the first
    figures: dict = field(default_factory=dict)   # the judged figures by point, as the record holds them


def row_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] not in GUIDES + EXACT)


def exact_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] in EXACT)


def guide_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] in GUIDES)


def fallback_score(rows, guide, margin, exact=0.0):
    """The guide's margin once every modelled judgement holds the margin and every count its limit,
    else a penalty below any such trial."""
    shortfall = min(rows - margin, exact)
    return guide if shortfall >= 0 else shortfall - 1


def holds(entry, margin):
    return bool(entry.verdicts) and entry.rows >= margin and entry.exact >= 0


def _scored(entry, fallback):
    entry.objective = min(verdict["margin"] for verdict in entry.verdicts)
    entry.feasible = entry.objective >= 0
    entry.rows, entry.guide = row_margin(entry.verdicts), guide_margin(entry.verdicts)
    entry.exact = exact_margin(entry.verdicts)
    entry.score = (entry.objective if fallback is None
                   else fallback_score(entry.rows, entry.guide, fallback, entry.exact))


def _replayed(entry, rows, index, audit):
    """The committed objective of a trial, once its suggestion and recomputed figures agree with the record."""
    where = f"trial {entry.number}"
    if index >= len(rows):
        raise trials_file.RecordError(f"{where}: the record holds only {len(rows)} trials of this search")
    row = rows[index]
    if row.number != entry.number:
        raise trials_file.RecordError(f"{where}: the record holds trial {row.number} in its place")
    for name in PARAMS:
        suggested, committed = entry.params[name], row.params[name]
        if type(suggested) is not type(committed) or suggested != committed:
            raise trials_file.RecordError(f"{where}: the sampler suggests {name} = {suggested!r}, "
                                          f"the record holds {committed!r}")
    if entry.reason and not row.reason:
        raise trials_file.RecordError(f"{where}: has no operating point on this host ({entry.reason}), "
                                      "but figures in the record")
    if row.reason and not entry.reason:
        raise trials_file.RecordError(f"{where}: has figures on this host, but none in the record "
                                      f"({row.reason})")
    if not entry.reason:
        audit.results("table", where, entry.figures, row.figures)
    return row.objective


def _objective(devices, spec, rf, replica, record, fallback=None, replay=None, progress=None):
    """The objective of one trial; replay holds the committed rows and the audit of a replayed search."""
    total = spec["search"]["trials"]

    def run(trial):
        params = suggest(trial, spec)
        entry = Trial(trial.number, params)
        record.append(entry)
        try:
            entry.data = compose(params, spec, rf)
            results, entry.verdicts = evaluate(devices, entry.data, spec, replica)
            entry.figures = judged_view(results, spec)
        except (BiasError, tables.TableError, passives.PassiveError, equations.EquationError) as error:
            entry.reason = str(error)
        else:
            _scored(entry, fallback)
        value = entry.score if replay is None else _replayed(entry, replay[0], len(record) - 1, replay[1])
        if progress is not None and len(record) % PROGRESS_EVERY == 0:
            progress(_progress_line(record, total, fallback))
        return value
    return run


def _progress_line(record, total, fallback):
    solved = [entry for entry in record if entry.verdicts]
    stage = "search" if fallback is None else "second search"
    if not solved:
        return f"{stage}: {len(record)} of {total} trials, none with an operating point yet"
    if fallback is None:
        return (f"{stage}: {len(record)} of {total} trials, best least margin "
                f"{max(entry.objective for entry in solved) * 100:+.1f}%")
    held = [entry.guide for entry in solved if holds(entry, fallback)]
    if not held:
        return f"{stage}: {len(record)} of {total} trials, none holds the {fallback * 100:g}% margin yet"
    return (f"{stage}: {len(record)} of {total} trials, {len(held)} hold the {fallback * 100:g}% margin, "
            f"best fT margin {max(held) * 100:+.1f}%")


def sampler(kind, seed):
    if kind == "tpe":
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SizingError(f"unknown sampler {kind!r}")


def carried_score(entry, margin):
    """A trial's score in the second search, from its margins."""
    return fallback_score(entry.rows, entry.guide, margin, entry.exact) if entry.verdicts else REJECTED


def carry(entry, margin):
    """A trial's score in the second search: the committed one where it has one."""
    return entry.carried if entry.carried is not None else carried_score(entry, margin)


def _carried(study_run, record, margin):
    """Trials of the first search, scored for the second, so that it starts from what the first learned."""
    for entry, frozen in zip(record, study_run.trials):
        yield optuna.trial.create_trial(params=frozen.params, distributions=frozen.distributions,
                                        value=carry(entry, margin))


def search(spec, devices, rf, replica, kind="tpe", trials=None, fallback=None, history=None, replay=None,
           progress=None):
    """Trials one at a time, so each suggestion depends only on the trials before it.

    With a fallback margin the search maximises the fT margin of designs that
    hold that margin on every other judgement, starting from the trials of
    history, a finished search. A replay, the committed rows of this search
    and an audit, feeds the sampler the committed objective values.
    """
    # A replay stops the search by an error in the objective, which optuna would log as well
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    record = []
    count = trials or spec["search"]["trials"]
    study_run = optuna.create_study(direction="maximize", sampler=sampler(kind, spec["search"]["seed"]))
    if history is not None:
        study_run.add_trials(list(_carried(*history, fallback)))
    study_run.optimize(_objective(devices, spec, rf, replica, record, fallback, replay, progress),
                       n_trials=count, n_jobs=1)
    if replay is not None and len(replay[0]) != count:
        raise trials_file.RecordError(f"the record holds {len(replay[0])} trials of a search that runs {count}")
    return record, study_run


def ranked(record, count, eligible=lambda entry: entry.feasible):
    """The best distinct eligible designs, highest score first, the earlier trial first on a tie."""
    chosen, seen = [], set()
    for entry in sorted((entry for entry in record if eligible(entry)), key=lambda e: (-e.score, e.number)):
        key = json.dumps(entry.data, sort_keys=True)
        if key not in seen:
            seen.add(key)
            chosen.append(entry)
        if len(chosen) == count:
            break
    return chosen


def first_feasible(record, eligible=lambda entry: entry.feasible):
    """Trials run up to and including the first eligible one, or None."""
    for entry in record:
        if eligible(entry):
            return entry.number + 1
    return None


def rescored(record, margin):
    """Copies of the solved trials of a search with the fallback score."""
    return [dataclasses.replace(entry, score=carry(entry, margin)) for entry in record if entry.verdicts]


def best(record):
    return max(record, key=lambda entry: (entry.objective, -entry.number))


# ------------------------------------------------------------------------------
# Verification in ngspice
# ------------------------------------------------------------------------------

def _write_candidate(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mixer.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    netlist.write(path, folder / "cells")
    return study.cells(folder)


def _gain_run(cells, folder, corner, vdd):
    result = predict.conversion_run(cells, folder, corner, vdd)
    return {"gain_db": result["vcg_db"], "idd_a": result["idd_ma"] * 1e-3}


def _noise_run(folder, run, corner, vdd):
    return study.noise(folder, corner=corner, vdd=vdd, run=run) * 1e-9


def verification_points(spec):
    points = list(spec["corners"]["verify"])
    return points + [point for point in model_points(spec) if point not in points]


def _same(values):
    return values


def verify(data, spec, devices, folder, pool, jitter=_same):
    """Every figure at every verification and judgement point, simulated on the schematic.

    jitter takes and returns each dictionary of ngspice values before use.
    """
    folder = Path(folder)
    cells = _write_candidate(data, folder)
    points = verification_points(spec)

    futures = {}
    for corner, vdd in points:
        run = folder / f"{corner}_{vdd:g}"
        futures[point_name(corner, vdd)] = {
            "gain":  pool.submit(_gain_run, cells, run / "gain", corner, vdd),
            "noise": pool.submit(_noise_run, folder, run / "noise", corner, vdd),
            "op":    pool.submit(predict.operating_point, cells, run / "op", corner, vdd),
        }

    results = {}
    for corner, vdd in points:
        name = point_name(corner, vdd)
        runs = {key: future.result() for key, future in futures[name].items()}
        runs = {"op": jitter(runs["op"]), "gain": jitter(runs["gain"]),
                "noise": jitter({"noise_v": runs["noise"]})["noise_v"]}
        here = figures(devices, data, corner, vdd, None, spec, op=runs["op"])
        here.update(runs["gain"])
        here["noise_v"] = runs["noise"]
        here["swing_ratio"] = swing_ratio(here["headroom_v"], here["gain_db"], here["pin_v"])
        results[name] = here
    return results


def widened(spec):
    """The spec with every judgement but the 1.0 V guard taken over the verification points too.

    The current row holds only at the supplies of its own corner points.
    """
    result = copy.deepcopy(spec)
    points = list(spec["corners"]["verify"])
    supplies = {vdd for _, vdd in spec["corners"]["current"]}
    for group in ("current", "noise", "gain", "ft", "switch", "swing"):
        wider = [point for point in points if group != "current" or point[1] in supplies]
        result["corners"][group] = wider + [point for point in spec["corners"][group] if point not in wider]
    return result


def closed(verdicts, guides=True):
    return all(verdict["margin"] >= 0 for verdict in verdicts if guides or verdict["figure"] not in GUIDES)


# ------------------------------------------------------------------------------
# Sizing run
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    spec: dict
    record: list            # the search on every judgement
    candidates: list
    verified: list          # (trial, results, verdicts) in the order verified
    chosen: object = None   # the first verified trial that closes its judgements
    fallback: list = None   # the second search, run when no trial met every judgement
    trials: object = None   # the search record that the choice was made from


def settings(loaded):
    """The spec as the sizer reads it: lengths in um, each key named with its unit."""
    targets, conditions = loaded["targets"], loaded["conditions"]
    search_spec, fixed = loaded["search"], loaded["fixed"]

    def um(value):
        return round(value * 1e6, 6)

    def span_um(values):
        return tuple(um(value) for value in values)

    def passive(entry):
        return {"w_um": um(entry["width"]), "l_um": um(entry["length"])}

    return {
        "path": str(loaded["path"]),
        "targets": {
            "gain_min_db":      targets["gain_min"],
            "gain_1v0_min_db":  targets["gain_1v0_min"],
            "noise_max_v":      targets["noise_max"],
            "current_max_a":    targets["current_max"],
            "p1db_min_dbm":     targets["p1db_min"],
            "switch_ratio_min": targets["switch_ratio_min"],
            "swing_ratio_min":  targets["swing_ratio_min"],
            "gm_fingers_max":   targets["gm_fingers_max"],
            "ft_ratio_min":     targets["ft_ratio_min"],
            "gate_noise_max_v": targets["gate_noise_max"],
            "allowance_db":     targets["allowance"],
        },
        "conditions": {
            "f_rf_hz":       conditions["f_rf"],
            "f_if_hz":       conditions["f_if"],
            "source_ohm":    conditions["source"],
            "temperature_c": conditions["temperature"],
        },
        "corners": {group: list(points) for group, points in loaded["corners"].items()},
        "search": {
            "seed":             search_spec["seed"],
            "trials":           search_spec["trials"],
            "candidates":       search_spec["candidates"],
            "fallback_margin":  search_spec["fallback_margin"],
            "feeds":            list(search_spec["feeds"]),
            "finger_widths_um": [um(value) for value in search_spec["finger_widths"]],
            "length_um":        span_um(search_spec["length"]),
            "nmos_width_um":    span_um(search_spec["nmos_width"]),
            "pmos_width_um":    span_um(search_spec["pmos_width"]),
            "switch_width_um":  span_um(search_spec["switch_width"]),
            "rdd_ohm":          tuple(search_spec["rdd"]),
            "cc_f":             tuple(search_spec["cc"]),
            "rb_ohm":           tuple(search_spec["rb"]),
            "rl_ohm":           tuple(search_spec["rl"]),
        },
        "fixed": {
            "rf":               fixed["rf"],
            "switch_length_um": um(fixed["switch_length"]),
            "rdd_width_um":     um(fixed["rdd_width"]),
            "cdec_um":          um(fixed["cdec"]),
            "clo_um":           um(fixed["clo"]),
            "rg":               passive(fixed["rg"]),
            "rrep":             passive(fixed["rrep"]),
            "nrep":             dict(passive(fixed["nrep"]), ng=fixed["nrep"]["fingers"]),
        },
    }


def read_spec(path, limits=None):
    loaded = spec_file.load(path) if limits is None else spec_file.load(path, limits)
    return settings(loaded)


def _fixed_parts(spec):
    fixed = spec["fixed"]
    return {"mixer": {"rrep": fixed["rrep"], "nrep": fixed["nrep"]}}


def _row(entry):
    return trials_file.Row(entry.number, dict(entry.params), entry.score, entry.carried, entry.reason,
                           copy.deepcopy(entry.figures))


def entries_of(rows, spec, rf, fallback=None):
    """Trials rebuilt from the rows of a record, judged on their committed figures."""
    entries = []
    for row in rows:
        entry = Trial(row.number, dict(row.params), carried=row.carried, reason=row.reason,
                      figures=copy.deepcopy(row.figures))
        where = f"trial {row.number} of the record"
        try:
            entry.data = compose(row.params, spec, rf)
        except (BiasError, passives.PassiveError) as error:
            if not row.reason:
                raise trials_file.RecordError(f"{where}: its parameters give no design ({error})") from None
        if not row.reason:
            entry.verdicts = judge(results_of(row.figures), spec)
            _scored(entry, fallback)
        if abs(entry.score - row.objective) > SCORE_SLACK:
            raise trials_file.RecordError(f"{where}: objective {row.objective!r} does not follow from its "
                                          f"figures, which give {entry.score!r}")
        entry.score = row.objective
        entries.append(entry)
    return entries


def _carry_rows(entries, rows, margin, committed):
    for entry, row in zip(entries, rows):
        value = carried_score(entry, margin)
        if committed:
            if row.carried is None or abs(row.carried - value) > SCORE_SLACK:
                raise trials_file.RecordError(f"trial {row.number} of the record: carried value {row.carried!r} "
                                              f"does not follow from its figures, which give {value!r}")
        else:
            row.carried = value
        entry.carried = row.carried


def _checked_candidate(committed, index, entry, view, audit):
    where = f"candidate {index}, trial {entry.number}"
    if index > len(committed.verified):
        raise trials_file.RecordError(f"{where}: the ranking verifies it, but the record holds only "
                                      f"{len(committed.verified)} verified candidates")
    number, stored = committed.verified[index - 1]
    if number != entry.number:
        raise trials_file.RecordError(f"{where}: the record verified trial {number} in its place")
    if list(stored) != list(view):
        raise trials_file.RecordError(f"{where}: the record holds the points {', '.join(stored)}, "
                                      f"this run {', '.join(view)}")
    audit.results("simulation", where, view, stored)
    return stored


def run(spec_path, folder=FOLDER, jobs=None, table_folder=tables.FOLDER, limits=None, replay=None, audit=None,
        progress=None, jitter=_same):
    """A sizing from the spec: a fresh search, or the replay of the committed record at path replay.

    The replay runs every step again on this host and holds each suggestion
    and figure against the record, through audit, and the choice is made from
    the committed figures. jitter takes each dictionary of ngspice values, as
    in verify().
    """
    spec = read_spec(spec_path, limits)
    rf = study.read_choice(spec["fixed"]["rf"])
    devices = Devices(table_folder)
    folder = Path(folder)
    count, margin = spec["search"]["candidates"], spec["search"]["fallback_margin"]
    layout = record_layout(spec)
    committed = trials_file.read(replay, layout) if replay is not None else None
    audit = audit or trials_file.Audit(exact=EXACT)
    command = f"{COMMAND} {spec['path']}"
    if committed is not None and committed.command != command:
        raise trials_file.RecordError(f"{replay}: recorded by `{committed.command}`, not by `{command}`")
    say = progress or (lambda line: None)

    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        replica = {name: jitter(values)
                   for name, values in replica_bias(_fixed_parts(spec), model_points(spec), folder / "replica",
                                                    pool).items()}
        if committed is not None:
            audit.results("simulation", "replica bias", replica, committed.replica)
            replica = committed.replica

        first_live, first = search(spec, devices, rf, replica, progress=progress,
                                   replay=None if committed is None else (committed.search, audit))
        rows = committed.search if committed is not None else [_row(entry) for entry in first_live]
        record = entries_of(rows, spec, rf)
        trials = trials_file.Record(command, committed.host if committed is not None else host_name(),
                                    {name: dict(values) for name, values in replica.items()}, rows)
        outcome = Outcome(spec, record, ranked(record, count), [], trials=trials)

        # Without a trial that meets every judgement, keep the rows with margin and get the most fT
        guides = True
        if committed is not None and (committed.fallback is not None) == bool(outcome.candidates):
            raise trials_file.RecordError(f"{replay}: the second search "
                                          + ("is in the record, but a trial of the first met every judgement"
                                             if outcome.candidates else "is not in the record, but is due"))
        if not outcome.candidates:
            _carry_rows(record, rows, margin, committed is not None)
            second_live, _ = search(spec, devices, rf, replica, fallback=margin, history=(first, record),
                                    progress=progress,
                                    replay=None if committed is None else (committed.fallback, audit))
            trials.fallback = (committed.fallback if committed is not None
                               else [_row(entry) for entry in second_live])
            outcome.fallback = entries_of(trials.fallback, spec, rf, margin)
            outcome.candidates = ranked(rescored(record, margin) + outcome.fallback, count,
                                        lambda entry: holds(entry, margin))
            guides = False

        for index, entry in enumerate(outcome.candidates, start=1):
            view = simulated_view(verify(entry.data, spec, devices, folder / f"candidate_{index}", pool, jitter))
            if committed is not None:
                view = _checked_candidate(committed, index, entry, view, audit)
            trials.verified.append((entry.number, view))
            verdicts = judge(view, widened(spec))
            outcome.verified.append((entry, view, verdicts))
            least = min((verdict for verdict in verdicts if guides or verdict["figure"] not in GUIDES),
                        key=lambda verdict: verdict["margin"])
            say(f"candidate {index}, trial {entry.number}: "
                + ("closes" if closed(verdicts, guides) else "does not close")
                + f", least margin {least['margin'] * 100:+.1f}% ({least['name']} at {least['corner']})")
            if closed(verdicts, guides):
                outcome.chosen = entry
                break
        if committed is not None and len(committed.verified) > len(trials.verified):
            raise trials_file.RecordError(f"{replay}: the record verifies {len(committed.verified)} candidates, "
                                          f"the ranking reaches {len(trials.verified)}")
    return outcome


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

UNITS = {
    "idd_a":        ("mA", 1e3, 3),
    "noise_v":      ("nV/rtHz", 1e9, 3),
    "gate_noise_v": ("nV/rtHz", 1e9, 3),
    "gain_db":      ("dB", 1.0, 2),
    "ft_hz":        ("GHz", 1e-9, 2),
    "switch_ratio": ("", 1.0, 3),
    "swing_ratio":  ("", 1.0, 3),
    "gm_fingers":   ("", 1.0, 0),
}


def _figure(figure, value):
    unit, scale, digits = UNITS[figure]
    return f"{value * scale:.{digits}f}" + (f" {unit}" if unit else "")


def _verdict_rows(verdicts):
    rows = ["| Figure | Limit | Worst | Corner point | Margin |", "|---|---|---|---|---|"]
    for verdict in verdicts:
        sense = "at most" if verdict["sense"] == "max" else "at least"
        rows.append(f"| {verdict['name']} | {sense} {_figure(verdict['figure'], verdict['limit'])} "
                    f"| {_figure(verdict['figure'], verdict['value'])} | {verdict['corner']} "
                    f"| {verdict['margin'] * 100:+.1f}% |")
    return rows


def _ohms(value):
    return f"{value / 1e3:.3g} kohm" if value >= 1e3 else f"{value:.3g} ohm"


def _parts(data):
    gm_cell, switch, mixer = data["gm"], data["switch"]["nmos"], data["mixer"]

    def mos(sizes):
        return (f"{sizes['w_um']:g} um in {_plural(sizes['ng'], 'finger')} of {_finger(sizes):g} um, "
                f"L {sizes['l_um']:g} um")

    def rppd(sizes, count=1):
        ohms = passives.rppd_ohms(**sizes) / count
        shape = f"w {sizes['w_um']:g} um, l {sizes['l_um']:g} um"
        return (f"two parallel segments of {shape}" if count == 2 else shape), _ohms(ohms)

    def cmim(sizes):
        return f"{sizes['w_um']:g} um by {sizes['l_um']:g} um", f"{passives.cmim_farads(**sizes) * 1e12:.3f} pF"

    rows = [
        ("Inverter NMOS, each", "sg13_lv_nmos", mos(gm_cell["nmos"]), ""),
        ("Inverter PMOS, each", "sg13_lv_pmos", mos(gm_cell["pmos"]), ""),
        ("RF, each", "rppd", *rppd(gm_cell["rf"])),
        ("Rdd", "rppd", *rppd(gm_cell["rdd"])),
        ("Cdec", "cap_cmim", *cmim(gm_cell["cdec"])),
        ("Switch, each of four", "sg13_lv_nmos", mos(switch), ""),
        ("RL, each", "rppd", *rppd(data["load"]["rl"], 2)),
        ("Cc, each", "cap_cmim", *cmim(mixer["cc"])),
        ("RB, each", "rppd", *rppd(mixer["rb"])),
        ("LO coupling, each", "cap_cmim", *cmim(mixer["clo"])),
        ("Gate bias resistor, each", "rppd", *rppd(mixer["rg"])),
        ("Replica resistor", "rppd", *rppd(mixer["rrep"])),
        ("Replica NMOS", "sg13_lv_nmos", mos(mixer["nrep"]), ""),
    ]
    lines = ["| Part | Device | Size | Value at tt |", "|---|---|---|---|"]
    lines += [f"| {part} | {device} | {size} | {value} |" for part, device, size, value in rows]
    return lines


def _gate_rows(data, spec, results):
    corner, vdd = spec["corners"]["noise"][0]
    lines = ["| Device | Fingers | Finger width | Gate resistance | Noise alone, differential |",
             "|---|---|---|---|---|"]
    temperature = spec["conditions"]["temperature_c"] + KELVIN
    for label, sizes in (("Inverter NMOS", data["gm"]["nmos"]), ("Inverter PMOS", data["gm"]["pmos"])):
        ohms = passives.gate_ohms(_finger(sizes), sizes["l_um"], sizes["ng"], corner)
        alone = math.sqrt(2 * 4 * BOLTZMANN * temperature * ohms)
        lines.append(f"| {label} | {sizes['ng']} | {_finger(sizes):g} um | {ohms:.2f} ohm "
                     f"| {alone * 1e9:.3f} nV/rtHz |")
    return lines


def _corner_rows(results):
    lines = ["| Corner point | Gain | Supply current | Noise | Pair DC current | Arriving RF peak "
             "| Pair ratio | Drain room | Swing ratio | fT |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, here in results.items():
        lines.append(f"| {name} | {here['gain_db']:.2f} dB | {here['idd_a'] * 1e3:.3f} mA "
                     f"| {here['noise_v'] * 1e9:.3f} nV/rtHz | {here['pair_a'] * 1e6:.1f} uA "
                     f"| {here['arriving_a'] * 1e6:.1f} uA | {here['switch_ratio']:.3f} "
                     f"| {here['headroom_v'] * 1e3:.0f} mV | {here['swing_ratio']:.3f} "
                     f"| {here['ft_hz'] * 1e-9:.2f} GHz |")
    return lines


def _model_rows(model, simulated):
    lines = ["| Figure | Corner point | Tables and equations | Schematic simulation | Difference |",
             "|---|---|---|---|---|"]
    for verdict in model:
        name = verdict["corner"]
        value = simulated[name][verdict["figure"]] if name in simulated else None
        if value is None:
            continue
        figure = verdict["figure"]
        if figure == "gain_db":
            difference = f"{verdict['value'] - value:+.2f} dB"
        else:
            difference = f"{(verdict['value'] / value - 1) * 100:+.1f}%"
        lines.append(f"| {verdict['name']} | {name} | {_figure(figure, verdict['value'])} "
                     f"| {_figure(figure, value)} | {difference} |")
    return lines


def _model_margins(entry):
    lines = ["| Figure | Corner point | Tables and equations | Margin |", "|---|---|---|---|"]
    for verdict in entry.verdicts:
        lines.append(f"| {verdict['name']} | {verdict['corner']} | {_figure(verdict['figure'], verdict['value'])} "
                     f"| {verdict['margin'] * 100:+.1f}% |")
    return lines


def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def _result(outcome):
    spec = outcome.spec
    search_spec = spec["search"]
    entry = outcome.chosen
    if outcome.fallback is None:
        return [f"Trial {entry.number} met every judgement on the tables and closed every judgement in the "
                "schematic verification.", ""]
    first = best(outcome.record)
    margin = search_spec["fallback_margin"]
    lines = [
        f"No trial of the search met every judgement on the tables. The best, trial {first.number}, missed by "
        f"{-first.objective * 100:.1f}% at worst, with the margins listed in the following table.",
        "",
    ] + _model_margins(first) + [
        "",
        "This is the first of the specification's three recorded attempts to close the supply current and "
        "noise rows together with an fT of at least twice f_rf at ss (design review R2), made with the Rdd "
        f"feed. A second search of {search_spec['trials']} trials then held a margin of {margin * 100:g}% on "
        "every other judgement and raised the fT as far as it would go.",
    ]
    if entry is not None:
        lines[-1] += (f" Its trial {entry.number} is the design below, which closes every other judgement in "
                      "the schematic verification, and its fT judgement stays unmet.")
    return lines + [""]


def report(outcome, command):
    spec = outcome.spec
    search_spec = spec["search"]
    lines = [
        "# Sizing report of the folded mixer",
        "",
        f"Generated by `{command}` from the device tables and ngspice; edit the spec, not this file.",
        "",
        "## 1 Result",
        "",
    ]
    entry = outcome.chosen
    if entry is None:
        lines += [
            "No design closed its judgements in the schematic verification. The figures of each verified "
            "candidate follow.",
            "",
        ]
        for number, (candidate, results, verdicts) in enumerate(outcome.verified, start=1):
            lines += [f"### Candidate {number}, trial {candidate.number}", ""] + _verdict_rows(verdicts) + [""]
        return "\n".join(lines) + "\n"

    lines += _result(outcome)
    _, results, verdicts = next(item for item in outcome.verified if item[0] is entry)
    gate = next(verdict for verdict in verdicts if verdict["figure"] == "gate_noise_v")
    feasible = sum(1 for trial in outcome.record if trial.feasible)
    rejected = sum(1 for trial in outcome.record if trial.reason)
    first = first_feasible(outcome.record)
    lines += [
        "## 2 Design",
        "",
        f"The feed is {entry.data['gm']['feed']}, and RF comes from the RF study. The parts are listed in the "
        "following table.",
        "",
    ] + _parts(entry.data) + [
        "",
        "## 3 Verified figures",
        "",
        f"Each figure below is the worst over the {len(spec['corners']['verify'])} corner points of the "
        "schematic verification, the current over the supply of its row and the 1.0 V guard at its own point. "
        "The gain is the gain bench's transient, the current its mean supply current, the noise the noise "
        "bench, and the switch pair current the DC current in RB at the ngspice operating point. The arriving "
        "RF current, the fT and the gate-resistance noise come from the tables at that operating point. The "
        f"gain limits hold the extraction allowance of {spec['targets']['allowance_db']:g} dB.",
        "",
    ] + _verdict_rows(verdicts) + [
        "",
        "## 4 Figures at each corner point",
        "",
        "The simulated figures at every corner point are listed in the following table.",
        "",
    ] + _corner_rows(results) + [
        "",
        "## 5 Tables against simulation",
        "",
        "The search judged each trial on the device tables and the equations alone. At the worst corner "
        "point of each judgement the two are compared in the following table.",
        "",
    ] + _model_rows(entry.verdicts, results) + [
        "",
        "## 6 Gate resistance",
        "",
        "The gate of every finger is contacted at one end, so it acts as a third of its end-to-end "
        "resistance, from the salicided poly sheet at the noise corner. The fingers of a device are in "
        "parallel. The gate resistance of each device and its noise alone, referred to the differential "
        "input, are listed in the following table.",
        "",
    ] + _gate_rows(entry.data, spec, results) + [
        "",
        f"Weighted by the transconductance of each device, the gate resistances add "
        f"{_figure('gate_noise_v', gate['value'])} at {gate['corner']}, against the bound of "
        f"{_figure('gate_noise_v', gate['limit'])} and the noise row of "
        f"{_figure('noise_v', spec['targets']['noise_max_v'])}. The kit's PSP instances carry no gate "
        "resistance, so the simulated noise above leaves it out.",
        "",
        "## 7 Search",
        "",
        f"The search ran {search_spec['trials']} trials one at a time with optuna's TPE sampler and seed "
        f"{search_spec['seed']}. "
        + (f"{_plural(feasible, 'trial')} met every judgement on the tables, the first after {first} trials"
           if feasible else "No trial met every judgement on the tables")
        + f", and {rejected} had no operating point on the tables.",
    ]
    if outcome.fallback is not None:
        margin = search_spec["fallback_margin"]
        eligible = sum(1 for trial in outcome.fallback if holds(trial, margin))
        start = first_feasible(outcome.fallback, lambda trial: holds(trial, margin))
        lines[-1] += (f" The second search, with the same sampler and seed, found {_plural(eligible, 'trial')} "
                      f"that held the margin of {margin * 100:g}%"
                      + (f", the first after {start} trials." if start else "."))
    lines[-1] += (f" {_plural(len(outcome.verified), 'candidate')} of the {search_spec['candidates']} allowed "
                  + ("was" if len(outcome.verified) == 1 else "were") + " verified, best first, until one closed.")
    for number, (candidate, _, missed) in enumerate(outcome.verified[:-1], start=1):
        misses = [verdict for verdict in missed if verdict["margin"] < 0
                  and (outcome.fallback is None or verdict["figure"] not in GUIDES)]
        lines[-1] += (f" Candidate {number}, trial {candidate.number}, missed "
                      + " and ".join(f"the {verdict['name']} ({_figure(verdict['figure'], verdict['value'])} at "
                                     f"{verdict['corner']})" for verdict in misses) + ".")
    return "\n".join(lines) + "\n"


def write(outcome, out=OUTPUT, command=COMMAND):
    """The sizing file, its report and its search record, written only when a design closed."""
    text = report(outcome, command)
    out = Path(out)
    if outcome.chosen is None:
        return text, []
    written = {out / "mixer.json": json.dumps(outcome.chosen.data, indent=2) + "\n",
               out / "sizing.md": text,
               out / trials_file.NAME: trials_file.text(outcome.trials, record_layout(outcome.spec))}
    out.mkdir(parents=True, exist_ok=True)
    for path, content in written.items():
        write_atomic(path, content)
    return text, list(written)


# ------------------------------------------------------------------------------
# Sampler benchmark
# ------------------------------------------------------------------------------

def benchmark(spec_path, folder=FOLDER / "samplers", jobs=None, table_folder=tables.FOLDER, trials=None):
    """Trials to the first design that meets every judgement on the tables, and to the first that holds the
    fallback margin over both searches, for TPE and random sampling at the same seed and trial count."""
    spec = read_spec(spec_path)
    rf = study.read_choice(spec["fixed"]["rf"])
    devices = Devices(table_folder)
    margin = spec["search"]["fallback_margin"]
    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        replica = replica_bias(_fixed_parts(spec), model_points(spec), Path(folder) / "replica", pool)
    rows = []
    for kind in ("tpe", "random"):
        record, first = search(spec, devices, rf, replica, kind, trials)
        second, _ = search(spec, devices, rf, replica, kind, trials, fallback=margin, history=(first, record))
        both = rescored(record, margin) + second
        held = [entry for entry in both if holds(entry, margin)]
        rows.append({
            "sampler":  kind,
            "seed":     spec["search"]["seed"],
            "trials":   len(record) + len(second),
            "first":    first_feasible(record),
            "margin":   first_feasible(both, lambda entry: holds(entry, margin)),
            "held":     len(held),
            "best":     max((entry.guide for entry in held), default=None),
        })
    return rows


def benchmark_table(rows):
    lines = [f"{'sampler':<8} {'seed':>5} {'trials':>7} {'first feasible':>15} {'first with margin':>18} "
             f"{'with margin':>12} {'best fT margin':>15}"]
    for row in rows:
        first = str(row["first"]) if row["first"] else "none"
        margin = str(row["margin"]) if row["margin"] else "none"
        best_ft = f"{row['best'] * 100:.1f}%" if row["best"] is not None else "none"
        lines.append(f"{row['sampler']:<8} {row['seed']:>5} {row['trials']:>7} {first:>15} {margin:>18} "
                     f"{row['held']:>12} {best_ft:>15}")
    return "\n".join(lines) + "\n"
