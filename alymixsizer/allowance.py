# ==============================================================================
# allowance.py    Extracted gain held within the extraction allowance
# ==============================================================================

import csv
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import limits as limits_file
from . import measure, montecarlo
from . import record as trials_file
from .judgement import point_name

REPORT    = Path("build/signoff/mixer")
RECORD    = Path("design/sizing_trials.csv")
FLOOR_DB  = 3.0
MARGIN_DB = 0.5
AGREEMENT = 1e-4

GAIN_ROW = "conversion_gain"
MC_ROW   = "mc_yield_1v0"

# Corner, supply and the target of the spec that holds its allowance
POINTS = (("ss", 1.08, "allowance"), ("tt", 1.0, "allowance_1v0"))


class AllowanceError(RuntimeError):
    pass


@dataclass
class Point:
    name: str
    schematic: float
    extracted: float
    allowance: float
    source: str

    @property
    def loss(self):
        return self.schematic - self.extracted

    @property
    def bound(self):
        return self.allowance - MARGIN_DB

    @property
    def holds(self):
        return self.loss <= self.bound + 1e-9


# ------------------------------------------------------------------------------
# Schematic gain of the committed sizing
# ------------------------------------------------------------------------------

def schematic_gains(path, layout, points=POINTS):
    """The gain that the sizer verified on the schematic of the design it chose, by point name.

    The sizer writes its record only for a design that closed, and the last
    candidate that it verified is that design.
    """
    committed = trials_file.read(path, layout)
    if not committed.verified:
        raise AllowanceError(f"{path}: holds no verified design")
    trial, results = committed.verified[-1]
    gains = {}
    for corner, vdd, _ in points:
        name = point_name(corner, vdd)
        if name not in results or "gain_db" not in results[name]:
            raise AllowanceError(f"{path}: trial {trial} has no verified gain at {name}")
        gains[name] = results[name]["gain_db"]
    return gains


# ------------------------------------------------------------------------------
# Extracted gain of the last sign-off run
# ------------------------------------------------------------------------------

def _figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AllowanceError(f"{where}: expected a finite number, found {value!r}")
    return float(value)


def report_figures(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise AllowanceError(f"{path}: cannot be read ({error.strerror}); run signoff run signoff/mixer.toml") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise AllowanceError(f"{path}: not valid JSON ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise AllowanceError(f"{path}: holds no figures")
    found = {}
    for row in (GAIN_ROW, MC_ROW):
        key = f"spec.{row}"
        if key not in figures:
            raise AllowanceError(f"{path}: holds no figure {key}; the run did not judge that row")
        found[row] = _figure(figures[key], f"{path}: figure {key}")
    return found


def layout_gains(folder):
    """The extracted conversion gain at each point of values.csv, by 'corner vdd=V'."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise AllowanceError(f"{path}: cannot be read ({error.strerror})") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise AllowanceError(f"{path}: cannot be read ({error})") from None
    gains = {}
    for number, row in enumerate(rows, start=2):
        if row.get("row") != GAIN_ROW or row.get("netlist") != "layout":
            continue
        try:
            value = float(row.get("value") or "")
        except ValueError:
            raise AllowanceError(f"{path}: line {number}: the gain {row.get('value')!r} is not a number") from None
        gains[" ".join((row.get("where") or "").split())] = _figure(value, f"{path}: line {number}")
    if not gains:
        raise AllowanceError(f"{path}: holds no extracted {GAIN_ROW}")
    return gains


def post_figures(path):
    try:
        return measure.read_figures(path)
    except measure.MeasureError as error:
        raise AllowanceError(str(error)) from None


def sample_folder(folder, corner, vdd, sample):
    return Path(folder) / montecarlo.MC / montecarlo.sample_name(sample, corner, vdd)


def mc_gains(folder, corner, vdd, samples):
    """Gain and pass of each sample of the mc bench, by sample number."""
    found = {}
    for sample in range(1, samples + 1):
        path = sample_folder(folder, corner, vdd, sample) / "post.log"
        values = post_figures(path)
        missing = [name for name in ("gain_db", "pass") if name not in values]
        if missing:
            raise AllowanceError(f"{path}: prints no {', '.join(missing)}")
        found[sample] = values
    return found


def extracted_gains(folder, limits=limits_file.LIMITS, points=POINTS):
    """The extracted gain at each point: the gain row's value there, or the median of the mc samples."""
    figures = report_figures(folder)
    layout = layout_gains(folder)
    least = min(layout.values())
    if abs(least - figures[GAIN_ROW]) > AGREEMENT:
        raise AllowanceError(f"{folder}: the least gain of spec/values.csv, {least:g} dB, is not the "
                             f"{figures[GAIN_ROW]:g} dB of report.json; the two are not of one run")

    try:
        row = limits_file.spec_row(MC_ROW, limits)
    except limits_file.LimitsError as error:
        raise AllowanceError(str(error)) from None
    samples = row.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise AllowanceError(f"{limits}: row {MC_ROW} sets no sample count")
    mc_vdd = row.get("at", {}).get("vdd")

    gains = {}
    for corner, vdd, _ in points:
        name = point_name(corner, vdd)
        where = f"{corner} vdd={vdd:g}"
        if where in layout:
            gains[name] = (layout[where], f"{GAIN_ROW} at {where}")
        elif mc_vdd is not None and math.isclose(vdd, mc_vdd) and corner in row.get("corners", [corner]):
            values = mc_gains(folder, corner, vdd, samples)
            passed = statistics.fmean(value["pass"] for value in values.values())
            if abs(passed - figures[MC_ROW]) > AGREEMENT:
                raise AllowanceError(f"{folder}: the mc samples pass at {passed:g}, not at the "
                                     f"{figures[MC_ROW]:g} of report.json; the two are not of one run")
            gains[name] = (statistics.median(value["gain_db"] for value in values.values()),
                           f"median of the {samples} samples of {MC_ROW}")
        else:
            raise AllowanceError(f"{folder}: the run holds no extracted gain at {name}")
    return gains


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def allowances(targets, points=POINTS):
    found = {}
    for corner, vdd, key in points:
        if f"{key}_db" not in targets:
            raise AllowanceError(f"the spec sets no target {key}")
        value = targets[f"{key}_db"]
        if value < FLOOR_DB:
            raise AllowanceError(f"the spec sets {key} to {value:g} dB; the allowance never falls below "
                                 f"{FLOOR_DB:g} dB, its value before the extracted top cell was measured")
        found[point_name(corner, vdd)] = value
    return found


def judge(schematic, extracted, allowance, points=POINTS):
    found = []
    for corner, vdd, _ in points:
        name = point_name(corner, vdd)
        value, source = extracted[name]
        found.append(Point(name, schematic[name], value, allowance[name], source))
    return found


def lines(points):
    text = [f"{'Point':<10} {'Schematic':>10} {'Extracted':>10} {'Loss':>8} {'Allowance':>10} {'Bound':>8}"]
    for point in points:
        text.append(f"{point.name:<10} {point.schematic:7.3f} dB {point.extracted:7.3f} dB {point.loss:5.3f} dB "
                    f"{point.allowance:7.3f} dB {point.bound:5.3f} dB  "
                    + ("holds" if point.holds else "fails") + f"  (extracted: {point.source})")
    return text


def check(points):
    """Lines to print; raises when a loss exceeds its allowance less the margin."""
    text = lines(points)
    failed = [point for point in points if not point.holds]
    if failed:
        raise AllowanceError("\n".join(text) + "\nallowance check failed: "
                             + ", ".join(f"the loss at {point.name} is {point.loss:.3f} dB, more than the "
                                         f"{point.allowance:g} dB allowance less {MARGIN_DB:g} dB"
                                         for point in failed))
    return text + [f"every loss lies within its allowance less {MARGIN_DB:g} dB"]
