# ==============================================================================
# predict.py    Predicted against simulated conversion gain
# ==============================================================================

import csv
import json
import math
import re
from pathlib import Path

from . import design, equations, measure, ngspice, passives, tables
from .files import write_atomic

BENCH     = Path("benches/gain.sp")
RECORD    = Path("build/check/prediction.json")
VALUES    = Path("build/signoff/mixer/spec/values.csv")
CORNER    = "tt"
VDD       = 1.2
LIMIT_DB  = 1.5

# Operating point with the LO and RF sources at their DC value
NODES = {
    "v_in":   "v(rf_p)",
    "v_out":  "v(xdut.gm_n)",
    "v_loc":  "v(xdut.xgm.vloc)",
    "v_src":  "v(xdut.src_p)",
    "v_gp":   "v(xdut.gate_p)",
    "v_gn":   "v(xdut.gate_n)",
    "v_ifp":  "v(if_p)",
    "v_ifn":  "v(if_n)",
}

FIGURES = ("bare_db", "divided_db", "division_db", "simulated_db", "lo_db")


class PredictionError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Operating point and gain on the schematic
# ------------------------------------------------------------------------------

def _op_bench(folder):
    text = BENCH.read_text()
    lines = ["set num_threads=1", "op"]
    lines += [f"let {name} = {node}" for name, node in NODES.items()]
    lines += ["let idd = -i(vdd)", "print " + " ".join(list(NODES) + ["idd"])]
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda _: control, text,
                          flags=re.DOTALL | re.MULTILINE)
    if count != 1:
        raise PredictionError(f"{BENCH}: expected one .control block")
    bench = Path(folder) / "op.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    return bench


def operating_point(cells, folder, corner=CORNER, vdd=VDD):
    deck = ngspice.compose(_op_bench(folder), cells, corner, vdd)
    return ngspice.run(deck, Path(folder) / "op", expect=list(NODES) + ["idd"])


def conversion_run(cells, run, corner=CORNER, vdd=VDD):
    """The gain bench in the run folder, measured as its post script does."""
    deck = ngspice.compose(BENCH, cells, corner, vdd)
    ngspice.run(deck, run)
    params = ngspice.conditions(corner)
    path = Path(run) / "tran.txt"
    try:
        return measure.conversion(measure.read_waves(path), params["f_rf"], params["f_lo"], path)
    except measure.MeasureError as error:
        raise PredictionError(str(error)) from None


def simulated_gain(cells, folder, corner=CORNER, vdd=VDD):
    return conversion_run(cells, Path(folder) / "gain", corner, vdd)["vcg_db"]


# ------------------------------------------------------------------------------
# Prediction from the tables
# ------------------------------------------------------------------------------

def _finger(sizes, key):
    finger = sizes["w_um"] / sizes["ng"]
    try:
        return tables.FINGERS_UM[tables.finger_index(finger)]
    except tables.TableError:
        axis = ", ".join(f"{width:g}" for width in tables.FINGERS_UM)
        raise PredictionError(f"{key} has {finger:g} um fingers, off the table axis {axis} um") from None


def _device(table, sizes, vgs, vds):
    figures = table.at(sizes["l_um"] * 1e-6, vgs, vds, sizes["w_um"] / sizes["ng"])
    width = sizes["w_um"] * 1e-6
    return {name: width * figures[name] for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdb")}


def gain_at(data, op, nmos, pmos, corner=CORNER):
    """Bare and divided square-wave gain at the operating point, with the passives of the corner."""
    gm_cell, switch, mixer = data["gm"], data["switch"]["nmos"], data["mixer"]
    for key, sizes in (("gm.nmos", gm_cell["nmos"]), ("gm.pmos", gm_cell["pmos"]), ("switch.nmos", switch)):
        _finger(sizes, key)
    params = ngspice.conditions(corner)
    f_rf, f_if = params["f_rf"], abs(params["f_rf"] - params["f_lo"])

    # inverter on rf_p
    lower = _device(nmos, gm_cell["nmos"], op["v_in"], op["v_out"])
    upper = _device(pmos, gm_cell["pmos"], op["v_loc"] - op["v_in"], op["v_loc"] - op["v_out"])
    inverter = {name: lower[name] + upper[name] for name in lower}

    # switch pair on src_p, its source junctions taken as drain junctions at the same reverse bias
    rl = passives.rppd_ohms(**data["load"]["rl"], corner=corner) / 2
    pair = {"g": 0.0, "cp": 0.0, "cout": 0.0}
    for gate, drain in (("v_gp", "v_ifp"), ("v_gn", "v_ifn")):
        vgs, vds = op[gate] - op["v_src"], op[drain] - op["v_src"]
        unit = _device(nmos, switch, vgs, vds)
        junction = _device(nmos, switch, vgs, op["v_src"])["cdb"]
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


def predict(data, op, folder=tables.FOLDER, corner=CORNER, vdd=VDD):
    """The gain at the operating point, device figures from the tables of the corner.

    The divided gain takes the LO's finite steering of the sizer's model on top
    of the square-wave division.
    """
    from . import sizing

    nmos = tables.load("sg13_lv_nmos", corner, 27, folder)
    pmos = tables.load("sg13_lv_pmos", corner, 27, folder)
    record = gain_at(data, op, nmos, pmos, corner)
    try:
        pair = sizing.switch_bias(lambda _: (nmos, pmos), data, corner, vdd, op["v_gp"])
    except sizing.BiasError as error:
        raise PredictionError(f"the switch pair has no bias on the tables ({error})") from None
    factor = sizing.lo_factor(record, pair, ngspice.conditions(corner)["f_rf"])
    record["square_db"] = record["divided_db"]
    record["lo_db"] = 20 * math.log10(factor)
    record["divided_db"] = record["square_db"] + record["lo_db"]
    record["load_s"] = [record["load_s"].real, record["load_s"].imag]
    return record


# ------------------------------------------------------------------------------
# Extracted gain of the last sign-off run
# ------------------------------------------------------------------------------

def extracted_gain(path=VALUES, corner=CORNER, vdd=VDD):
    """The conversion gain on extracted netlists at the corner point in signoff's values, or None without it."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        with path.open(newline="") as stream:
            rows = list(csv.DictReader(stream))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise PredictionError(f"{path}: cannot be read ({error})") from None
    where = [corner, f"vdd={vdd:g}"]
    for number, row in enumerate(rows, start=2):
        if row.get("row") == "conversion_gain" and (row.get("where") or "").split() == where \
                and row.get("netlist") == "layout":
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise PredictionError(f"{path}: line {number}: the gain {row.get('value')!r} is not a number") from None
            if not math.isfinite(value):
                raise PredictionError(f"{path}: line {number}: the gain is not finite")
            return value
    return None


# ------------------------------------------------------------------------------
# Record and check
# ------------------------------------------------------------------------------

def build(design_path, cells, folder, table_folder=tables.FOLDER, values=VALUES):
    data = design.load(design_path)
    op = operating_point(cells, folder)
    record = predict(data, op, table_folder)
    record["simulated_db"] = simulated_gain(cells, folder)
    record["extracted_db"] = extracted_gain(values)
    record["operating_point"] = op
    record["corner"] = f"{CORNER}, {VDD} V"
    return record


def write(record, path=RECORD):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(record, indent=2, sort_keys=True) + "\n")


def read(path=RECORD):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise PredictionError(f"{path}: cannot be read ({error.strerror}); run alymixsizer predict") from None
    except json.JSONDecodeError as error:
        raise PredictionError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    if not isinstance(record, dict):
        raise PredictionError(f"{path}: expected a JSON object")
    for key in FIGURES:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionError(f"{path}: key {key}: expected a finite number, found {value!r}")
    extracted = record.get("extracted_db")
    if extracted is not None and (isinstance(extracted, bool) or not isinstance(extracted, (int, float))
                                  or not math.isfinite(extracted)):
        raise PredictionError(f"{path}: key extracted_db: expected a finite number or null, found {extracted!r}")
    return record


def check(record, limit_db=LIMIT_DB):
    """Lines to print; raises when the divided prediction lies limit_db or more from the simulated gain."""
    error = record["divided_db"] - record["simulated_db"]
    extracted = record.get("extracted_db")
    lines = [
        f"bare square-wave gain     {record['bare_db']:7.2f} dB",
        f"current division          {record['division_db']:7.2f} dB",
        f"LO steering               {record['lo_db']:7.2f} dB",
        f"predicted, divided        {record['divided_db']:7.2f} dB",
        f"simulated, schematic      {record['simulated_db']:7.2f} dB",
        "extracted                 " + (f"{extracted:7.2f} dB" if extracted is not None else "no extracted run"),
    ]
    if not abs(error) < limit_db:
        raise PredictionError("\n".join(lines) + f"\nprediction check failed: the predicted gain lies {error:+.2f} dB "
                                                 f"from the simulated gain, limit {limit_db:g} dB")
    return lines + [f"the predicted gain lies {error:+.2f} dB from the simulated gain, within {limit_db:g} dB"]
