# ==============================================================================
# ngspice.py    Runs decks in their own folders, one thread each
# ==============================================================================

import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import limits as limits_file

KIT = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"},
}

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = limits_file.LIMITS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ONE_THREAD = re.compile(r"^\.control\s*$(?:\n\*.*$)*\nset\s+num_threads\s*=\s*1\s*$", re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(['\"]?)([^'\"\s]+)\2[ \t]*$", re.MULTILINE | re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|\bfatal\b|undefined parameter|cannot compute|unknown subckt|could not find|singular matrix|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise SimulationError(f"unknown kit {kit!r}, decks run only on {KIT}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise SimulationError(f"kit {kit} not found under {root.parent} (set PDK_ROOT)")
    return root


def conditions(corner, limits=LIMITS):
    try:
        return limits_file.conditions(corner, limits)
    except limits_file.LimitsError as error:
        raise SimulationError(str(error)) from None


def number(text):
    """A number with an optional SPICE suffix, such as 2.5f or 10meg; raises ValueError on anything else."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number with an optional SPICE suffix")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner, vdd, temp=27, kit=KIT, limits=LIMITS, seed=None, changes=None):
    """Models, temperature and conditions; a seed of 1 or more draws that mismatch sample, as signoff numbers them.

    changes replaces conditions of the limits file by name, for studies away from the locked values.
    """
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SimulationError(f"a mismatch seed is a whole number of one or more, found {seed!r}")
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    libs = CORNERS[corner]
    end = "_mismatch" if seed else ""
    lines = [
        f"* run at {corner}, {vdd} V, {temp} C" + (f", mismatch sample {seed}" if seed else ""),
        f".lib {models / 'cornerMOSlv.lib'} {libs['mos']}{end}",
        f".lib {models / 'cornerRES.lib'} {libs['res']}{end}",
        f".lib {models / 'cornerCAP.lib'} {libs['cap']}{end}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed:
        lines.insert(4, f".option seed={seed}")
    values = conditions(corner, limits)
    unknown = sorted(set(changes or {}) - set(values))
    if unknown:
        raise SimulationError(f"no condition named {', '.join(unknown)} at the corner {corner}")
    values.update(changes or {})
    lines += [f".param {name}={value}" for name, value in values.items()]
    return lines


def override(text, name, value):
    pattern = re.compile(rf"(^\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)", re.MULTILINE | re.IGNORECASE)
    result, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text, count=1)
    if count != 1:
        raise SimulationError(f"deck has no .param {name} to set")
    return result


def resolved(text, folder):
    """The deck text with each .include of a file in folder given by its full path, to run the deck elsewhere."""
    def absolute(match):
        path = Path(folder) / match.group(3)
        if Path(match.group(3)).is_absolute() or not path.is_file():
            return match.group(0)
        return match.group(1) + path.resolve().as_posix()
    return INCLUDE.sub(absolute, text)


def compose(bench, cells, corner, vdd, params=None, temp=27, kit=KIT, limits=LIMITS, seed=None, root=ROOT,
            changes=None):
    """A deck as signoff writes it; root stands for $ROOT, where a run keeps its own generated bench files."""
    text = Path(bench).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{bench}: a deck starts with a title line")
    body = resolved("\n".join(lines[1:]), Path(bench).parent)
    for name, value in (params or {}).items():
        body = override(body, name, value)
    # signoff reads $ROOT in a deck as the project's root
    body = body.replace("$ROOT", Path(root).resolve().as_posix())
    includes = [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join([lines[0]] + header(corner, vdd, temp, kit, limits, seed, changes) + includes + [body]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log_text):
    values = {}
    for line in log_text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(deck_text, folder, expect=(), kit=KIT):
    if not ONE_THREAD.search(deck_text):
        raise SimulationError("deck does not open its .control block with set num_threads=1")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(deck_text)

    # The kit's .spiceinit finds the OSDI models through PDK, which defaults to another kit here
    os.environ["PDK"] = kit
    NGspiceSimulator.set_compatibility_mode(None)
    code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)

    log = deck.with_suffix(".log")
    if not log.is_file():
        raise SimulationError(f"{deck}: ngspice wrote no log (exit {code})")
    values = figures(log.read_text(errors="replace"))
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exited with {code}")
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{deck}: no value printed for {', '.join(missing)}")
    return values
