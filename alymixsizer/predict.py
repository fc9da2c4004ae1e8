# ==============================================================================
# predict.py    Predicted against simulated conversion gain
# ==============================================================================

import csv
import json
import math
from pathlib import Path

from . import design, ngspice, operating, schematic, tables
from .files import write_atomic

RECORD    = Path("build/check/prediction.json")
VALUES    = Path("build/signoff/mixer/spec/values.csv")
CORNER    = schematic.CORNER
VDD       = schematic.VDD
LIMIT_DB  = 1.5

FIGURES = ("bare_db", "divided_db", "division_db", "simulated_db", "lo_db")


class PredictionError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Prediction from the tables
# ------------------------------------------------------------------------------

def predict(data, op, folder=tables.FOLDER, corner=CORNER, vdd=VDD):
    """The gain at the operating point, device figures from the tables of the corner.

    The divided gain takes the LO's finite steering of the sizer's model on top
    of the square-wave division.
    """
    nmos = tables.load("sg13_lv_nmos", corner, 27, folder)
    pmos = tables.load("sg13_lv_pmos", corner, 27, folder)
    try:
        record = operating.gain_at(data, op, nmos, pmos, corner)
    except operating.BiasError as error:
        raise PredictionError(str(error)) from None
    try:
        pair = operating.switch_bias(lambda _: (nmos, pmos), data, corner, vdd, op["v_gp"])
    except operating.BiasError as error:
        raise PredictionError(f"the switch pair has no bias on the tables ({error})") from None
    factor = operating.lo_factor(record, pair, ngspice.conditions(corner)["f_rf"])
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
    op = schematic.operating_point(cells, folder)
    record = predict(data, op, table_folder)
    record["simulated_db"] = schematic.simulated_gain(cells, folder)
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
