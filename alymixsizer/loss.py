# ==============================================================================
# loss.py    Conversion gain lost to the extracted layout
# ==============================================================================

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, ngspice, tables
from .files import write_atomic
from .schematic import measured

CELLS     = ("mixer_gm", "mixer_switch", "mixer_load")
TOP       = "mixer"
SCHEMATIC = "schematic"
THREE     = "three cells"
WHOLE     = "whole top cell"
VARIANTS  = (SCHEMATIC,) + CELLS + (THREE, WHOLE)
POINTS    = (("ss", 1.08), ("tt", 1.0))

AGREEMENT_DB = 0.3
LARGEST      = 12
GROUND       = "vss"
SUPPLY       = "vdd"
INSTANCE     = "xdut"

BENCH      = Path("benches/gain.sp")
CONFIG     = Path("signoff/mixer.toml")
SCHEMATICS = Path("cells")
FOLDER     = Path("build/loss")
EXTRACTED  = FOLDER / "extracted"
OUTPUT     = Path("design/extraction_loss.md")
COMMAND    = "alymixsizer loss"


class LossError(RuntimeError):
    pass


@dataclass
class Outcome:
    figures: dict = None
    reason: str = ""

    @property
    def failed(self):
        return self.figures is None


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def netlists(folder):
    return {cell: Path(folder) / f"{cell}.spice" for cell in CELLS + (TOP,)}


def extract(folder, config=CONFIG, command=("signoff", "extract")):
    """The four cells extracted by signoff into folder, as {cell: path}."""
    paths = netlists(folder)
    Path(folder).mkdir(parents=True, exist_ok=True)

    # A netlist left by an earlier run would pass for one that this run failed to write
    for path in paths.values():
        path.unlink(missing_ok=True)

    argv = [*command, str(config), *paths, "--to", str(folder)]
    try:
        done = subprocess.run(argv, capture_output=True, text=True)
    except OSError as error:
        raise LossError(f"{argv[0]} cannot be run ({error.strerror})") from None
    if done.returncode != 0:
        tail = " ".join((done.stderr or done.stdout).split()[-40:])
        raise LossError(f"{' '.join(argv)} exited with {done.returncode}: {tail}")
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise LossError(f"{' '.join(argv)} wrote no {', '.join(missing)}")
    return paths


# ------------------------------------------------------------------------------
# Capacitance by net pair
# ------------------------------------------------------------------------------

def net(name):
    """The net of an extracted piece such as out_p__label3xt4."""
    return name.split("__", 1)[0].lower()


def pair(first, second):
    return tuple(sorted((net(first), net(second))))


def kind(nets):
    # A vdd to vss pair loads the supply, so it is counted with the supply
    if SUPPLY in nets:
        return "supply"
    if GROUND in nets:
        return "ground"
    return "net to net"


def cards(path):
    """(line number, text) of each card of a netlist, continuation lines joined, comments left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LossError(f"{path}: cannot be read ({error.strerror})") from None
    if not any(line.strip() for line in lines):
        raise LossError(f"{path}: line 1: empty, expected a .subckt")

    joined = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise LossError(f"{path}: line {number}: a continuation line with no card before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {text[1:].strip()}")
            continue
        joined.append((number, text))
    if not any(text.lower().startswith(".subckt") for _, text in joined):
        raise LossError(f"{path}: line {len(lines)}: the file ends with no .subckt")
    return joined


@dataclass
class Capacitance:
    cell: str
    pairs: dict
    within: float

    @property
    def total(self):
        return sum(self.pairs.values())

    def by_kind(self):
        totals = {"ground": 0.0, "supply": 0.0, "net to net": 0.0}
        for nets, value in self.pairs.items():
            totals[kind(nets)] += value
        return totals

    def largest(self, count=LARGEST):
        return sorted(self.pairs.items(), key=lambda item: (-item[1], item[0]))[:count]


def capacitance(path, cell=None):
    """Extracted capacitance of one netlist summed by unordered net pair.

    Capacitance between two pieces of one net is no coupling, and it is kept
    apart in within, out of the pairs and the total.
    """
    path = Path(path)
    pairs = {}
    within = 0.0
    for number, text in cards(path):
        if text[0] not in "cC":
            continue
        fields = text.split()
        if len(fields) != 4:
            raise LossError(f"{path}: line {number}: a capacitor has {len(fields)} fields, expected name, "
                            f"two nodes and a value")
        try:
            value = ngspice.number(fields[3])
        except ValueError:
            raise LossError(f"{path}: line {number}: capacitor value {fields[3]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise LossError(f"{path}: line {number}: capacitor value {fields[3]!r} is negative or not finite")
        nets = pair(fields[1], fields[2])
        if nets[0] == nets[1]:
            within += value
        else:
            pairs[nets] = pairs.get(nets, 0.0) + value
    return Capacitance(cell or path.stem, pairs, within)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def variant_cells(variant, schematic=SCHEMATICS, extracted=EXTRACTED):
    schematic, extracted = Path(schematic), Path(extracted)
    if variant == WHOLE:
        return [extracted / f"{TOP}.spice"]
    if variant not in VARIANTS:
        raise LossError(f"unknown variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    swapped = CELLS if variant == THREE else (variant,)
    return [schematic / f"{TOP}.spice"] + [(extracted if cell in swapped else schematic) / f"{cell}.spice"
                                          for cell in CELLS]


def bench_includes(bench):
    """The files that the bench includes from its own folder."""
    bench = Path(bench)
    found = []
    for match in ngspice.INCLUDE.finditer(bench.read_text()):
        path = Path(match.group(3))
        path = path if path.is_absolute() else bench.parent / path
        if path.is_file():
            found.append(path.resolve())
    return found


def inlined(deck, files):
    """The deck with the .include of each file replaced by the file's text."""
    wanted = {Path(path).resolve() for path in files}
    done = set()

    def text_of(match):
        path = Path(match.group(3))
        if not path.is_absolute() or path.resolve() not in wanted:
            return match.group(0)
        done.add(path.resolve())
        return ngspice.resolved(path.read_text(), path.parent).rstrip("\n")

    result = ngspice.INCLUDE.sub(text_of, deck)
    missing = sorted(str(path) for path in wanted - done)
    if missing:
        raise LossError(f"the deck has no .include of {', '.join(missing)} to inline")
    return result


def flat_probes(text, instance=INSTANCE):
    """Probes of inner nets named as in a flat extraction, v(xdut.xgm.vloc) as v(xdut.xgm_vloc)."""
    pattern = re.compile(rf"(\bv\({re.escape(instance)}\.)([\w.]+)\)", re.IGNORECASE)
    return pattern.sub(lambda match: match.group(1) + match.group(2).replace(".", "_") + ")", text)


def deck(variant, corner, vdd, schematic=SCHEMATICS, extracted=EXTRACTED, bench=BENCH):
    text = ngspice.compose(bench, variant_cells(variant, schematic, extracted), corner, vdd)
    if variant != WHOLE:
        return text

    # The probe list sits in an include, so its text comes into the deck before the probes are renamed
    return flat_probes(inlined(text, bench_includes(bench)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_name(variant, corner, vdd):
    return f"{variant.replace(' ', '_')}_{corner}_{vdd:g}"


def conversion(text, folder, corner, vdd):
    return measured(text, folder, corner)


def attempt(run, text, folder, corner, vdd):
    try:
        return Outcome(run(text, folder, corner, vdd))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        return Outcome(reason=" ".join(str(error).split()))


def gains(schematic=SCHEMATICS, extracted=EXTRACTED, folder=FOLDER / "runs", points=POINTS,
          variants=VARIANTS, jobs=None, run=None, bench=BENCH):
    """An Outcome for each (variant, corner, vdd); run(deck, folder, corner, vdd) stands in for conversion."""
    run = run or conversion
    keys = [(variant, corner, vdd) for corner, vdd in points for variant in variants]
    decks = {key: deck(*key, schematic, extracted, bench) for key in keys}

    # Runs share the pool and are joined by key, so the result does not depend on the order they finish in
    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        futures = {key: pool.submit(attempt, run, decks[key], Path(folder) / run_name(*key), *key[1:])
                   for key in keys}
        return {key: futures[key].result() for key in keys}


# ------------------------------------------------------------------------------
# Losses
# ------------------------------------------------------------------------------

def loss(results, variant, corner, vdd):
    """Gain at the pins of the schematic less that of the variant, or None when either run failed."""
    reference = results[(SCHEMATIC, corner, vdd)]
    here = results[(variant, corner, vdd)]
    if reference.failed or here.failed:
        return None
    return reference.figures["vcg_db"] - here.figures["vcg_db"]


def agreement(results, corner, vdd, limit=AGREEMENT_DB):
    """The single-cell losses summed against the loss of the three cells, or None when a run failed."""
    singles = [loss(results, cell, corner, vdd) for cell in CELLS]
    together = loss(results, THREE, corner, vdd)
    if together is None or any(value is None for value in singles):
        return None
    total = sum(singles)
    difference = together - total
    return {"sum_db": total, "three_db": together, "difference_db": difference,
            "agrees": abs(difference) <= limit}


def failures(results):
    return [key for key, outcome in results.items() if outcome.failed]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def revision(folder="."):
    """The short commit of the project, marked when the tree holds changes."""
    def git(*argv):
        try:
            done = subprocess.run(["git", *argv], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise LossError(f"git cannot be run ({error.strerror})") from None
        if done.returncode != 0:
            raise LossError(f"git {' '.join(argv)} exited with {done.returncode}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit + (" with uncommitted changes" if git("status", "--porcelain").strip() else "")


def point_name(corner, vdd):
    return f"{corner} {vdd:g} V"


def _cell(text):
    return text.replace("|", "\\|")


def gain_table(results, points=POINTS, variants=VARIANTS):
    lines = [
        "| Point | Netlist | Gain at the pins (dB) | Gain from the source (dB) | Supply current (mA) | "
        "Loss at the pins (dB) | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, vdd in points:
        for variant in variants:
            outcome = results[(variant, corner, vdd)]
            here = loss(results, variant, corner, vdd)
            if variant == SCHEMATIC:
                lost = "reference" if here is not None else "failed"
            else:
                lost = "failed" if here is None else f"{here:.3f}"
            if outcome.failed:
                figures = ["failed"] * 3
                state = _cell(f"failed: {outcome.reason}")
            else:
                values = outcome.figures
                figures = [f"{values['vcg_db']:.3f}", f"{values['source_db']:.3f}", f"{values['idd_ma']:.3f}"]
                state = "done"
            lines.append(f"| {point_name(corner, vdd)} | {variant} | {' | '.join(figures)} | {lost} | {state} |")
    return "\n".join(lines) + "\n"


def agreement_table(results, points=POINTS, limit=AGREEMENT_DB):
    lines = [
        f"| Point | Sum of the cell losses (dB) | Loss of the three cells (dB) | Difference (dB) | "
        f"Within {limit:g} dB |",
        "|---|---|---|---|---|",
    ]
    for corner, vdd in points:
        found = agreement(results, corner, vdd, limit)
        if found is None:
            lines.append(f"| {point_name(corner, vdd)} | failed | failed | failed | failed |")
            continue
        lines.append(f"| {point_name(corner, vdd)} | {found['sum_db']:.3f} | {found['three_db']:.3f} | "
                     f"{found['difference_db']:+.3f} | {'yes' if found['agrees'] else 'no'} |")
    return "\n".join(lines) + "\n"


def capacitance_section(number, index, found, count=LARGEST):
    kinds = found.by_kind()
    shown = found.largest(count)
    lines = [
        f"### {number}.{index} {found.cell}",
        "",
        f"The extraction of {found.cell} holds {found.total * 1e15:.2f} fF between distinct nets, of which "
        f"{kinds['ground'] * 1e15:.2f} fF is to ground, {kinds['supply'] * 1e15:.2f} fF to the supply and "
        f"{kinds['net to net'] * 1e15:.2f} fF from net to net. Between pieces of one net it holds "
        f"{found.within * 1e15:.2f} fF. Its {len(shown)} largest pairs are listed in the following table.",
        "",
        "| Net pair | Kind | Capacitance (fF) |",
        "|---|---|---|",
    ]
    lines += [f"| {first} to {second} | {kind((first, second))} | {value * 1e15:.3f} |"
              for (first, second), value in shown]
    return lines


def report(results, capacitances, commit, command=COMMAND, points=POINTS, limit=AGREEMENT_DB):
    points_text = " and ".join(point_name(*point) for point in points)
    lines = [
        "# Gain lost to the extracted layout",
        "",
        f"Generated by `{command}` (make loss) at commit {commit}; edit the layout or the design, not this file.",
        "",
        "The conversion gain of the gain bench benches/gain.sp is compared between the schematic netlists of "
        "cells/ and the RC extraction of the laid-out cells by `signoff extract`. Each of mixer_gm, mixer_switch "
        "and mixer_load is simulated extracted with the other cells on their schematics, then all three "
        "together under the schematic top cell, and then the flat extraction of the whole top cell, in which "
        "the probe of an inner net such as v(xdut.xgm.vloc) is read as v(xdut.xgm_vloc). Every run uses the "
        f"drive and IF load of benches/drive.inc at {points_text}.",
        "",
        "## 1 Conversion gain",
        "",
        "The gain at the pins is taken from the RF pins to the IF output and the gain from the source from the "
        "EMF of the RF source. The loss is the gain at the pins of the schematic less that of the netlist at "
        "the same point. A run that failed gives no gain and no loss, and its reason is given in the last "
        "column. The figures are listed in the following table.",
        "",
        gain_table(results, points).rstrip("\n"),
        "",
        "## 2 Sum of the cell losses",
        "",
        "Where the cells lose their gain independently, the losses of the three cells extracted one at a time "
        "add up to the loss of the three extracted together. The two agree when they differ by no more than "
        f"{limit:g} dB, and they are compared in the following table.",
        "",
        agreement_table(results, points, limit).rstrip("\n"),
        "",
        "## 3 Extracted capacitance",
        "",
        "The capacitors of each extracted netlist are summed by net pair in either order, with each piece of a "
        "net, such as out_p__label3xt4, counted with its net out_p. A pair with vss is counted to ground, and a "
        "pair with vdd, vdd to vss included, to the supply. Capacitance between two pieces of one net is no "
        "coupling and is left out of the pairs and the totals.",
        "",
    ]
    for index, found in enumerate(capacitances, start=1):
        lines += capacitance_section(3, index, found) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write(text, out=OUTPUT):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, text)
    return out
