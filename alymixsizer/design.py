# ==============================================================================
# design.py    Reads and checks the sizing file design/mixer.json
# ==============================================================================

import json
from pathlib import Path

KIT = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------

DEVICE_KEYS = {
    "nmos": {"w_um": float, "l_um": float, "ng": int},
    "pmos": {"w_um": float, "l_um": float, "ng": int},
    "rf":   {"w_um": float, "l_um": float},
    "rdd":  {"w_um": float, "l_um": float},
    "cdec": {"w_um": float, "l_um": float},
}

FEEDS = ("rdd",)

# Bounds of the kit's sg13_lv devices, rppd and cap_cmim as drawn by the PCells
BOUNDS = {
    ("nmos", "l_um"): (0.13, 10.0),
    ("pmos", "l_um"): (0.13, 10.0),
    ("rf", "w_um"):   (0.5, 50.0),
    ("rdd", "w_um"):  (0.5, 50.0),
    ("cdec", "w_um"): (1.14, 200.0),
    ("cdec", "l_um"): (1.14, 200.0),
}

FINGER_MIN_UM = 0.3
LENGTH_GRID_UM = 0.005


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

    sizes = {"feed": gm["feed"]}
    for device, fields in DEVICE_KEYS.items():
        table = _section(path, gm, device) if device in gm else None
        if table is None:
            raise DesignError(f"{path}: key gm.{device}: missing")
        entry = {}
        for field, kind in fields.items():
            key = f"gm.{device}.{field}"
            if field not in table:
                raise DesignError(f"{path}: key {key}: missing")
            entry[field] = _number(path, key, table[field], kind)
            low, high = BOUNDS.get((device, field), (0.0, float("inf")))
            if not low <= entry[field] <= high:
                raise DesignError(f"{path}: key {key}: {entry[field]} lies outside {low} to {high}")
        sizes[device] = entry

    for device in ("nmos", "pmos"):
        finger = sizes[device]["w_um"] / sizes[device]["ng"]
        if finger < FINGER_MIN_UM - 1e-9:
            raise DesignError(f"{path}: key gm.{device}.ng: finger width {finger:.3f} um is under {FINGER_MIN_UM} um")
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise DesignError(f"{path}: key gm.{device}.ng: finger width {finger:.4f} um is off the 10 nm grid")
        steps = sizes[device]["l_um"] / LENGTH_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise DesignError(f"{path}: key gm.{device}.l_um: {sizes[device]['l_um']} um is off the 5 nm grid")

    return {"kit": data["kit"], "origin": data.get("origin", ""), "gm": sizes}
