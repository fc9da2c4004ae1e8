# ==============================================================================
# design.py    Reads and checks the sizing file design/mixer.json
# ==============================================================================

import json
from pathlib import Path

KIT = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------

MOS      = {"w_um": float, "l_um": float, "ng": int}
PASSIVE  = {"w_um": float, "l_um": float}

SECTIONS = {
    "gm": {
        "nmos": MOS,
        "pmos": MOS,
        "rf":   PASSIVE,
        "rdd":  PASSIVE,
        "cdec": PASSIVE,
    },
    "switch": {
        "nmos": MOS,
    },
    "load": {
        "rl":   PASSIVE,
    },
    "mixer": {
        "cc":   PASSIVE,
        "rb":   PASSIVE,
        "clo":  PASSIVE,
        "rg":   PASSIVE,
        "rrep": PASSIVE,
        "nrep": MOS,
    },
}

FEEDS = ("rdd",)

# Bounds of the kit's sg13_lv devices, rppd and cap_cmim as drawn by the PCells
MOS_L_UM  = (0.13, 10.0)
RPPD_W_UM = (0.5, 50.0)
CMIM_UM   = (1.14, 200.0)

BOUNDS = {
    "l_um": {"nmos": MOS_L_UM, "pmos": MOS_L_UM, "nrep": MOS_L_UM,
             "cdec": CMIM_UM,  "cc":   CMIM_UM,  "clo":  CMIM_UM},
    "w_um": {"rf":   RPPD_W_UM, "rdd": RPPD_W_UM, "rl":   RPPD_W_UM,
             "rb":   RPPD_W_UM, "rg":  RPPD_W_UM, "rrep": RPPD_W_UM,
             "cdec": CMIM_UM,   "cc":  CMIM_UM,   "clo":  CMIM_UM},
}

FINGER_MIN_UM  = 0.3
LENGTH_GRID_UM = 0.005
DRAWN_GRID_UM  = 0.005     # the kit's manufacturing grid, for the drawn sides of rppd and cap_cmim

PASSIVES = ("gm.rf", "gm.rdd", "gm.cdec", "load.rl", "mixer.cc", "mixer.rb", "mixer.clo", "mixer.rg", "mixer.rrep")


class DesignError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def _number(path, key, value, kind):
    if isinstance(value, bool):
        raise DesignError(f"{path}: key {key}: expected a number, found {value!r}")
    if kind is int:
        if not isinstance(value, int):
            raise DesignError(f"{path}: key {key}: expected an integer, found {value!r}")
        if value < 1:
            raise DesignError(f"{path}: key {key}: must be at least 1, found {value}")
        return value
    if not isinstance(value, (int, float)):
        raise DesignError(f"{path}: key {key}: expected a number, found {value!r}")
    if not value > 0:
        raise DesignError(f"{path}: key {key}: must be positive, found {value}")
    return float(value)


def _section(path, data, key):
    if key not in data:
        raise DesignError(f"{path}: key {key}: missing")
    if not isinstance(data[key], dict):
        raise DesignError(f"{path}: key {key}: expected a table")
    return data[key]


def _lookup(result, key):
    section, device = key.split(".")
    return result[section][device]


def _device(path, section, key, device, fields):
    if device not in section:
        raise DesignError(f"{path}: key {key}: missing")
    table = section[device]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: key {key}: expected a table")
    entry = {}
    for field, kind in fields.items():
        name = f"{key}.{field}"
        if field not in table:
            raise DesignError(f"{path}: key {name}: missing")
        entry[field] = _number(path, name, table[field], kind)
        low, high = BOUNDS.get(field, {}).get(device, (0.0, float("inf")))
        if not low <= entry[field] <= high:
            raise DesignError(f"{path}: key {name}: {entry[field]} lies outside {low} to {high}")
    return entry


def _on_grid(path, key, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{path}: key {key}: {value} um is off the {grid * 1000:g} nm grid")


def _fingers(path, key, sizes):
    finger = sizes["w_um"] / sizes["ng"]
    if finger < FINGER_MIN_UM - 1e-9:
        raise DesignError(f"{path}: key {key}.ng: finger width {finger:.3f} um is under {FINGER_MIN_UM} um")
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise DesignError(f"{path}: key {key}.ng: finger width {finger:.4f} um is off the 10 nm grid")
    _on_grid(path, f"{key}.l_um", sizes["l_um"], LENGTH_GRID_UM)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected a JSON object at the top")

    if data.get("kit") != KIT:
        if "kit" not in data:
            raise DesignError(f"{path}: key kit: missing")
        raise DesignError(f"{path}: key kit: unknown kit {data['kit']!r}, this tool sizes for {KIT}")

    gm = _section(path, data, "gm")
    if gm.get("feed") not in FEEDS:
        if "feed" not in gm:
            raise DesignError(f"{path}: key gm.feed: missing")
        raise DesignError(f"{path}: key gm.feed: expected one of {', '.join(FEEDS)}, found {gm['feed']!r}")

    result = {"kit": data["kit"], "origin": data.get("origin", "")}
    for name, devices in SECTIONS.items():
        section = _section(path, data, name)
        result[name] = {"feed": gm["feed"]} if name == "gm" else {}
        for device, fields in devices.items():
            result[name][device] = _device(path, section, f"{name}.{device}", device, fields)

    for key in ("gm.nmos", "gm.pmos", "switch.nmos", "mixer.nrep"):
        _fingers(path, key, _lookup(result, key))
    for key in PASSIVES:
        for field in PASSIVE:
            _on_grid(path, f"{key}.{field}", _lookup(result, key)[field], DRAWN_GRID_UM)

    # Each switch is drawn as two units, one in each row of the quad
    switch = result["switch"]["nmos"]
    if switch["ng"] % 2:
        raise DesignError(f"{path}: key switch.nmos.ng: must be even to split each switch into two units, found {switch['ng']}")

    return result
