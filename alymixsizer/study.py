# ==============================================================================
# study.py    RF trade study, isolation under mismatch against noise
# ==============================================================================

import copy
import io
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import design, limits, measure, netlist, ngspice, passives, tables
from .files import write_atomic

# ------------------------------------------------------------------------------
# Sweep and rule
# ------------------------------------------------------------------------------

SWEEP_OHM    = (100, 200, 300, 500, 700, 1000, 1500, 2000, 2500, 3000)
MARGIN_DB    = 6.0       # over the isolation row, for the wiring that extraction adds
NOISE_STEP   = 0.05      # over the least noise of the sweep
NOISE_CORNER = "ss"
NOISE_VDD    = 1.08
ROW          = "lo_rf_isolation_mc"

ISOLATION_BENCH = Path("benches/isolation.sp")
NOISE_BENCH     = Path("benches/noise.sp")
FOLDER          = Path("build/study")
OUTPUT          = Path("design")
NAME            = "rf_study"
COMMAND         = "alymixsizer study"


class StudyError(RuntimeError):
    pass


@dataclass
class Point:
    ohms: float
    w_um: float
    l_um: float
    noise_nv: float = math.nan
    isolation: dict = field(default_factory=dict)   # (seed, vdd) -> dB


@dataclass
class Rule:
    limit_db: float
    margin_db: float = MARGIN_DB
    noise_step: float = NOISE_STEP


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def _finite(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is not a finite number: {value!r}")
    return float(value)


def worst_sample(isolation):
    """(seed, vdd, dB) of the sample with the least isolation; ties go to the first in key order."""
    if not isolation:
        raise StudyError("no isolation samples")
    worst = None
    for key in sorted(isolation):
        value = _finite(f"isolation of sample {key}", isolation[key])
        if worst is None or value < worst[2]:
            worst = (key[0], key[1], value)
    return worst


def verdicts(points, rule):
    """Per point: its worst sample, its noise over the floor, and whether it qualifies."""
    if not points:
        raise StudyError("no points in the sweep")
    noises = [_finite(f"noise at {point.ohms:g} ohm", point.noise_nv) for point in points]
    if min(noises) <= 0:
        raise StudyError("a noise figure is not positive")
    floor = min(noises)
    result = []
    for point in sorted(points, key=lambda each: each.ohms):
        worst = worst_sample(point.isolation)
        above = point.noise_nv / floor - 1
        isolated = worst[2] >= rule.limit_db + rule.margin_db
        quiet = above <= rule.noise_step
        result.append({"point": point, "worst": worst, "above": above,
                       "isolated": isolated, "quiet": quiet, "qualifies": isolated and quiet})
    return floor, result


def choose(points, rule):
    """The smallest RF at which every sample holds the row plus the margin and the noise lies within the step."""
    floor, rows = verdicts(points, rule)
    for row in rows:
        if row["qualifies"]:
            return row["point"], floor, rows
    best = max(rows, key=lambda row: row["worst"][2])
    raise StudyError(f"no RF qualifies: isolation must reach {rule.limit_db + rule.margin_db:g} dB in every sample "
                     f"with noise within {rule.noise_step:.0%} of the floor of {floor:.3f} nV/rtHz; the best worst "
                     f"sample is {best['worst'][2]:.2f} dB at {best['point'].ohms:g} ohm")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def row_settings(limits_path=limits.LIMITS):
    """Corner, seeds, supplies and limit of the isolation row under mismatch."""
    try:
        row = limits.spec_row(ROW, limits_path)
    except limits.LimitsError as error:
        raise StudyError(str(error)) from None
    try:
        corner = row["corners"][0]
        samples = int(row["samples"])
        supplies = row["at"]["vdd"]
        supplies = [float(vdd) for vdd in (supplies if isinstance(supplies, list) else [supplies])]
        limit = float(row["min"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise StudyError(f"{limits_path}: row {ROW} lacks corners, samples, at.vdd or min ({error!r})") from None
    return corner, list(range(1, samples + 1)), supplies, limit


def prepare(data, ohms, folder):
    """A copy of the design with this RF, and its netlists, in the point's own folder."""
    w_um, l_um = passives.rppd_geometry(ohms)
    changed = copy.deepcopy(data)
    changed["gm"]["rf"] = {"w_um": w_um, "l_um": l_um}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mixer.json"
    path.write_text(json.dumps(changed, indent=2) + "\n")
    netlist.write(path, folder / "cells")
    return Point(ohms, w_um, l_um)


def cells(folder):
    return [Path(folder) / "cells" / f"{cell}.spice" for cell in netlist.WRITERS]


def noise(folder, limits_path=limits.LIMITS, corner=NOISE_CORNER, vdd=NOISE_VDD, run=None):
    """The noise bench's figure in nV/rtHz, on the netlists that the folder holds."""
    deck = ngspice.compose(NOISE_BENCH, cells(folder), corner, vdd, limits=limits_path, root=folder)
    return ngspice.run(deck, run or Path(folder) / "noise", expect=["vn_in_nv"])["vn_in_nv"]


def isolation(folder, corner, vdd, seed, run=None, changes=None, limits_path=limits.LIMITS):
    """The isolation bench's figure in one sample, measured as its post script does."""
    deck = ngspice.compose(ISOLATION_BENCH, cells(folder), corner, vdd, limits=limits_path, seed=seed, root=folder,
                           changes=changes)
    run = Path(folder) / (run or f"isolation_{vdd:g}_{seed}")
    ngspice.run(deck, run)
    params = ngspice.conditions(corner, limits_path)
    params.update(changes or {})
    path = run / "tran.txt"
    try:
        return measure.isolation(measure.read_waves(path), params["f_lo"], params["lo_vpk"], path)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None


def simulate(design_path, folder=FOLDER, sweep=SWEEP_OHM, jobs=None, limits_path=limits.LIMITS):
    data = design.load(design_path)
    corner, seeds, supplies, limit = row_settings(limits_path)
    folder = Path(folder)
    points = {ohms: prepare(data, ohms, folder / f"rf_{ohms:g}") for ohms in sweep}

    # Runs share the pool and are joined by key, so the result does not depend on the order they finish in
    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        noises = {ohms: pool.submit(noise, folder / f"rf_{ohms:g}", limits_path) for ohms in sweep}
        leaks = {(ohms, seed, vdd): pool.submit(isolation, folder / f"rf_{ohms:g}", corner, vdd, seed,
                                                limits_path=limits_path)
                 for ohms in sweep for vdd in supplies for seed in seeds}
        for ohms, point in points.items():
            point.noise_nv = noises[ohms].result()
        for (ohms, seed, vdd), future in leaks.items():
            points[ohms].isolation[(seed, vdd)] = future.result()
    return [points[ohms] for ohms in sweep], Rule(limit)


# ------------------------------------------------------------------------------
# Table, plot and record
# ------------------------------------------------------------------------------

def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def table(points, rule, command=COMMAND):
    floor, rows = verdicts(points, rule)
    try:
        chosen = choose(points, rule)[0]
    except StudyError:
        chosen = None
    samples = len(points[0].isolation)
    lines = [
        "# RF study of the transconductor",
        "",
        f"Generated by `{command}`; edit the sweep or the design, not this file.",
        "",
        f"The noise is the transconductor's input-referred noise at 10 MHz from .noise at {NOISE_CORNER} and "
        f"{NOISE_VDD:g} V. The isolation is the LO-to-RF isolation of the isolation bench in {samples} mismatch "
        f"samples at tt (seeds and supplies of the row {ROW}). An RF qualifies when every sample holds "
        f"{rule.limit_db:g} dB plus a margin of {rule.margin_db:g} dB and the noise lies within "
        f"{rule.noise_step:.0%} of the least noise of the sweep ({floor:.3f} nV/rtHz). The smallest RF that "
        "qualifies is chosen.",
        "",
        "| RF (ohm) | rppd w x l (um) | Noise (nV/rtHz) | Over floor | Worst isolation (dB) | Worst sample | "
        "Median isolation (dB) | Qualifies |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point, (seed, vdd, worst) = row["point"], row["worst"]
        mark = "chosen" if point is chosen else ("yes" if row["qualifies"] else "no")
        lines.append(f"| {point.ohms:g} | {point.w_um:g} x {point.l_um:g} | {point.noise_nv:.3f} | "
                     f"{row['above']:.1%} | {worst:.2f} | {seed} at {vdd:g} V | "
                     f"{_median(point.isolation.values()):.2f} | {mark} |")
    lines.append("")
    if chosen is None:
        lines.append("No RF qualifies.")
    else:
        lines.append(f"Chosen: RF = {passives.rppd_ohms(chosen.w_um, chosen.l_um):.0f} ohm at tt, rppd w = "
                     f"{chosen.w_um:g} um, l = {chosen.l_um:g} um.")
    return "\n".join(lines) + "\n"


def record(points, rule, chosen, floor, command=COMMAND):
    return {
        "generated_by": command,
        "rule": {"limit_db": rule.limit_db, "margin_db": rule.margin_db, "noise_step": rule.noise_step,
                 "noise_corner": NOISE_CORNER, "noise_vdd": NOISE_VDD, "row": ROW},
        "noise_floor_nv": floor,
        "chosen": {"ohms": chosen.ohms, "w_um": chosen.w_um, "l_um": chosen.l_um},
        "points": [{
            "ohms": point.ohms, "w_um": point.w_um, "l_um": point.l_um, "noise_nv": point.noise_nv,
            "isolation": [{"seed": seed, "vdd": vdd, "db": value} for (seed, vdd), value in sorted(point.isolation.items())],
        } for point in points],
    }


def plot(points, rule, chosen, floor, command=COMMAND):
    """The PNG of the study as bytes."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ohms = [point.ohms for point in points]
    worst = [worst_sample(point.isolation)[2] for point in points]
    best = [max(point.isolation.values()) for point in points]
    middle = [_median(point.isolation.values()) for point in points]

    figure, left = pyplot.subplots(figsize=(7.5, 5.6), dpi=100)
    left.fill_between(ohms, worst, best, color="tab:blue", alpha=0.15, label="isolation, every sample")
    left.plot(ohms, worst, "o-", color="tab:blue", label="isolation, worst sample")
    left.plot(ohms, middle, "--", color="tab:blue", linewidth=1, label="isolation, median")
    left.axhline(rule.limit_db, color="tab:red", linewidth=1, label=f"row, {rule.limit_db:g} dB")
    left.axhline(rule.limit_db + rule.margin_db, color="tab:red", linestyle=":", linewidth=1,
                 label=f"row plus margin, {rule.limit_db + rule.margin_db:g} dB")
    left.set_xscale("log")
    left.set_xlabel("RF (ohm)")
    left.set_ylabel("LO-to-RF isolation (dB)", color="tab:blue")

    right = left.twinx()
    right.plot(ohms, [point.noise_nv for point in points], "s-", color="tab:green",
               label=f"noise, {NOISE_CORNER} {NOISE_VDD:g} V")
    right.axhline(floor * (1 + rule.noise_step), color="tab:green", linestyle=":", linewidth=1,
                  label=f"floor plus {rule.noise_step:.0%}")
    right.set_ylabel("input-referred noise at 10 MHz (nV/rtHz)", color="tab:green")
    left.axvline(chosen.ohms, color="black", linewidth=1)
    left.set_title(f"RF study, chosen {chosen.ohms:g} ohm")

    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    labels = left.get_legend_handles_labels()[1] + right.get_legend_handles_labels()[1]
    left.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=3, fontsize=7, frameon=False)
    figure.text(0.01, 0.01, f"generated by {command}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": command, "Title": "RF study of the transconductor"})
    pyplot.close(figure)
    return buffer.getvalue()


def write(points, rule, out=OUTPUT, command=COMMAND):
    """Writes the table, record and plot; raises and writes nothing when no RF qualifies."""
    chosen, floor, _ = choose(points, rule)
    texts = {
        f"{NAME}.md":   table(points, rule, command),
        f"{NAME}.json": json.dumps(record(points, rule, chosen, floor, command), indent=1) + "\n",
        f"{NAME}.png":  plot(points, rule, chosen, floor, command),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        write_atomic(out / name, text)
    return chosen, [out / name for name in texts]


def read_choice(path=OUTPUT / f"{NAME}.json"):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        chosen = data["chosen"]
        return {"w_um": float(chosen["w_um"]), "l_um": float(chosen["l_um"])}
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror}); run {COMMAND}") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no chosen RF in it ({error!r})") from None
