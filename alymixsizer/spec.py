# ==============================================================================
# spec.py    Reads and checks the sizing specification spec/mixer.toml
# ==============================================================================

import math
import re
import tomllib
from decimal import Decimal
from pathlib import Path

from . import limits as limits_file
from .design import CMIM_UM, FEEDS, FINGER_MIN_UM, KIT, MOS_L_UM, RPPD_W_UM
from .ngspice import CORNERS
from .tables import FINGERS_UM

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Scale of each unit to SI, as text so that "0.3 pF" gives the float 3e-13.
# Gains and powers stay in dB and dBm, temperatures in degrees Celsius.
UNITS = {
    "gain":          {"dB": "1"},
    "power":         {"dBm": "1"},
    "noise density": {"nV/rtHz": "1e-9"},
    "current":       {"A": "1", "mA": "1e-3", "uA": "1e-6"},
    "voltage":       {"V": "1", "mV": "1e-3"},
    "frequency":     {"Hz": "1", "kHz": "1e3", "MHz": "1e6", "GHz": "1e9"},
    "resistance":    {"ohm": "1", "kohm": "1e3"},
    "capacitance":   {"fF": "1e-15", "pF": "1e-12"},
    "length":        {"nm": "1e-9", "um": "1e-6"},
    "temperature":   {"C": "1"},
}

SCALES   = {unit: scale for units in UNITS.values() for unit, scale in units.items()}
QUANTITY = re.compile(r"(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?) +(?P<unit>\S+)")
POINT    = re.compile(r"(?P<corner>\S+) +(?P<supply>.+)")

# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

RPPD_L_UM     = (RPPD_W_UM[0], None)
SUPPLY_V      = (0.9, 1.32)
TEMPERATURE_C = 27.0
AGREEMENT     = 1e-9


class SpecError(ValueError):
    pass


def _fail(path, key, text):
    raise SpecError(f"{path}: key {key}: {text}")


def _si(number, unit):
    return float(Decimal(number) * Decimal(SCALES[unit]))


def _choices(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"


def _dotted(key, name):
    return f"{key}.{name}" if key else name


# ------------------------------------------------------------------------------
# Readers of one value
# ------------------------------------------------------------------------------

def _parse(path, key, value, dimension):
    units = UNITS[dimension]
    expected = f"expected a {dimension} in {_choices(units)}"
    if not isinstance(value, str):
        _fail(path, key, f"{expected} as a quoted string, found {value!r}")
    match = QUANTITY.fullmatch(value.strip())
    number = _si(match["number"], match["unit"]) if match and match["unit"] in units else math.nan
    if not math.isfinite(number):
        _fail(path, key, f"{expected}, found {value!r}")
    return number


def positive(path, key, text, value):
    if not value > 0:
        _fail(path, key, f"must be positive, found {text!r}")


def not_negative(path, key, text, value):
    if value < 0:
        _fail(path, key, f"must not be negative, found {text!r}")


def within(low, high, unit="um"):
    def check(path, key, text, value):
        if high is None and value < _si(repr(low), unit):
            _fail(path, key, f"{text!r} is under {low:g} {unit}")
        if high is not None and not _si(repr(low), unit) <= value <= _si(repr(high), unit):
            _fail(path, key, f"{text!r} lies outside {low:g} {unit} to {high:g} {unit}")
    return check


def quantity(dimension, rule=None):
    def read(path, key, value):
        number = _parse(path, key, value, dimension)
        if rule:
            rule(path, key, value, number)
        return number
    return read


def span(dimension, rule=positive):
    def read(path, key, value):
        if not isinstance(value, list) or len(value) != 2:
            _fail(path, key, f"expected a list [low, high] of two values, found {value!r}")
        low, high = (quantity(dimension, rule)(path, f"{key}[{i}]", end) for i, end in enumerate(value))
        if not 0 < low < high:
            _fail(path, key, f"expected 0 < low < high, found {value!r}")
        return (low, high)
    return read


def count(minimum):
    def read(path, key, value):
        if isinstance(value, bool) or not isinstance(value, int):
            _fail(path, key, f"expected an integer, found {value!r}")
        if value < minimum:
            _fail(path, key, f"must be at least {minimum}, found {value}")
        return value
    return read


def ratio(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, key, f"expected a number, found {value!r}")
    if not value > 0:
        _fail(path, key, f"must be positive, found {value!r}")
    return float(value)


def kit(path, key, value):
    if value != KIT:
        _fail(path, key, f"unknown kit {value!r}, this tool sizes for {KIT}")
    return value


def location(path, key, value):
    if not isinstance(value, str) or not value.strip():
        _fail(path, key, f"expected a path as a quoted string, found {value!r}")
    return Path(value).absolute()


def _list(path, key, value, items):
    if not isinstance(value, list) or not value:
        _fail(path, key, f"expected a non-empty list of {items}, found {value!r}")
    return value


def corner_points(path, key, value):
    points = []
    for i, point in enumerate(_list(path, key, value, "corner points such as 'tt 1.2 V'")):
        where = f"{key}[{i}]"
        match = POINT.fullmatch(point.strip()) if isinstance(point, str) else None
        if not match:
            _fail(path, where, f"expected a corner point such as 'tt 1.2 V', found {point!r}")
        if match["corner"] not in CORNERS:
            _fail(path, where, f"unknown corner {match['corner']!r}, expected one of {', '.join(CORNERS)}")
        supply = quantity("voltage", within(*SUPPLY_V, unit="V"))(path, where, match["supply"])
        points.append((match["corner"], supply))
    return tuple(points)


def feeds(path, key, value):
    for i, feed in enumerate(_list(path, key, value, f"feeds from {', '.join(FEEDS)}")):
        if feed not in FEEDS:
            _fail(path, f"{key}[{i}]", f"unknown feed {feed!r}, expected one of {', '.join(FEEDS)}")
    return tuple(value)


def finger_widths(path, key, value):
    axis = [_si(repr(width), "um") for width in FINGERS_UM]
    widths = []
    for i, text in enumerate(_list(path, key, value, "finger widths")):
        width = quantity("length")(path, f"{key}[{i}]", text)
        if width not in axis:
            shown = _choices(f"{axis_um:g}" for axis_um in FINGERS_UM)
            _fail(path, f"{key}[{i}]", f"{text!r} is off the finger-width axis of the device tables, {shown} um")
        widths.append(width)
    return tuple(widths)


# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------

RPPD = {
    "width":  quantity("length", within(*RPPD_W_UM)),
    "length": quantity("length", within(*RPPD_L_UM)),
}

SCHEMA = {
    "kit": kit,
    "targets": {
        "gain_min":         quantity("gain"),
        "gain_1v0_min":     quantity("gain"),
        "noise_max":        quantity("noise density", positive),
        "current_max":      quantity("current", positive),
        "p1db_min":         quantity("power"),
        "switch_ratio_min": ratio,
        "swing_ratio_min":  ratio,
        "gm_fingers_max":   count(1),
        "ft_ratio_min":     ratio,
        "gate_noise_max":   quantity("noise density", positive),
        "allowance":        quantity("gain", not_negative),
        "allowance_1v0":    quantity("gain", not_negative),
    },
    "conditions": {
        "f_rf":        quantity("frequency"),
        "f_if":        quantity("frequency"),
        "source":      quantity("resistance"),
        "temperature": quantity("temperature"),
    },
    "corners": {
        "current":  corner_points,
        "noise":    corner_points,
        "gain":     corner_points,
        "headroom": corner_points,
        "ft":       corner_points,
        "switch":   corner_points,
        "swing":    corner_points,
        "verify":   corner_points,
    },
    "search": {
        "seed":             count(0),
        "trials":           count(1),
        "candidates":       count(1),
        "fallback_margin":  ratio,
        "feeds":            feeds,
        "finger_widths":    finger_widths,
        "length":           span("length", within(*MOS_L_UM)),
        "nmos_width":       span("length"),
        "pmos_width":       span("length"),
        "rdd":              span("resistance"),
        "cc":               span("capacitance"),
        "rb":               span("resistance"),
        "rl":               span("resistance"),
        "switch_width":     span("length"),
    },
    "fixed": {
        "rf":            location,
        "switch_length": quantity("length", within(*MOS_L_UM)),
        "rdd_width":     quantity("length", within(*RPPD_W_UM)),
        "cdec":          quantity("length", within(*CMIM_UM)),
        "clo":           quantity("length", within(*CMIM_UM)),
        "rg":            RPPD,
        "rrep":          RPPD,
        "nrep": {
            "width":   quantity("length", positive),
            "length":  quantity("length", within(*MOS_L_UM)),
            "fingers": count(1),
        },
    },
}


def _read(path, key, schema, value):
    if not isinstance(schema, dict):
        return schema(path, key, value)
    if not isinstance(value, dict):
        _fail(path, key, f"expected a table, found {value!r}")
    for name in value:
        if name not in schema:
            _fail(path, _dotted(key, name), "unknown")
    for name in schema:
        if name not in value:
            _fail(path, _dotted(key, name), "missing")
    return {name: _read(path, _dotted(key, name), reader, value[name]) for name, reader in schema.items()}


# ------------------------------------------------------------------------------
# Checks across keys
# ------------------------------------------------------------------------------

def _check_fingers(path, nrep, text):
    finger = nrep["width"] / nrep["fingers"]
    if finger < _si(repr(FINGER_MIN_UM), "um") * (1 - AGREEMENT):
        _fail(path, "fixed.nrep.width", f"{text!r} over {nrep['fingers']} fingers gives "
                                        f"{finger * 1e6:.4g} um fingers, under {FINGER_MIN_UM:g} um")


def _locked(limits):
    try:
        params = limits_file.conditions("tt", limits)
    except limits_file.LimitsError as error:
        raise SpecError(str(error)) from None
    for name in ("f_rf", "f_lo", "rs_half"):
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{limits}: corner tt: expected a number for {name}, found {value!r}")
    return {
        "f_rf":   ("f_rf",          params["f_rf"],                        "Hz"),
        "f_if":   ("|f_rf - f_lo|", abs(params["f_rf"] - params["f_lo"]), "Hz"),
        "source": ("rs_half",       params["rs_half"],                     "ohm"),
    }


def _check_conditions(path, conditions, texts, limits):
    for key, (name, value, unit) in _locked(limits).items():
        if not math.isclose(conditions[key], value, rel_tol=AGREEMENT):
            _fail(path, f"conditions.{key}",
                  f"{texts[key]!r} disagrees with {name} = {value:.10g} {unit} in {limits}")
    if not math.isclose(conditions["temperature"], TEMPERATURE_C, rel_tol=AGREEMENT):
        _fail(path, "conditions.temperature", f"must be {TEMPERATURE_C:g} C, the temperature of the corners, "
                                              f"found {texts['temperature']!r}")


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(path, limits=limits_file.LIMITS):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: cannot be read (not UTF-8 text)") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None

    spec = {"path": path} | _read(path, "", SCHEMA, data)
    _check_fingers(path, spec["fixed"]["nrep"], data["fixed"]["nrep"]["width"])
    _check_conditions(path, spec["conditions"], data["conditions"], limits)
    return spec
