# ==============================================================================
# judgement.py    Judgement of a design against the spec
# ==============================================================================

import copy

from .operating import figures


class SizingError(RuntimeError):
    pass


# Figure, corner list of the spec, the sense of a better value, and the limit
JUDGED = (
    ("idd_a",        "current",  "max", lambda t: t["current_max_a"]),
    ("noise_v",      "noise",    "max", lambda t: t["noise_max_v"]),
    ("gate_noise_v", "noise",    "max", lambda t: t["gate_noise_max_v"]),
    ("gain_db",      "gain",     "min", lambda t: t["gain_min_db"] + t["allowance_db"]),
    ("gain_db",      "headroom", "min", lambda t: t["gain_1v0_min_db"] + t["allowance_1v0_db"]),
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

# The fT rule guides the search but belongs to no specification row
GUIDES = ("ft_hz",)

# Counts of the drawn cell, which no model error can move
EXACT = ("gm_fingers",)


# ------------------------------------------------------------------------------
# Corner points
# ------------------------------------------------------------------------------

def point_name(corner, vdd):
    return f"{corner} {vdd:g} V"


def model_points(spec):
    points = []
    for group in ("current", "noise", "gain", "headroom", "ft", "switch", "swing"):
        for point in spec["corners"][group]:
            if point not in points:
                points.append(point)
    return points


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


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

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


def evaluate(devices, data, spec, replica):
    """Judgement of one candidate on the tables; replica maps point names to the gate bias."""
    results = {}
    for corner, vdd in model_points(spec):
        name = point_name(corner, vdd)
        results[name] = figures(devices, data, corner, vdd, replica[name], spec)
    return results, judge(results, spec)


# ------------------------------------------------------------------------------
# Least margins
# ------------------------------------------------------------------------------

def row_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] not in GUIDES + EXACT)


def exact_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] in EXACT)


def guide_margin(verdicts):
    return min(verdict["margin"] for verdict in verdicts if verdict["figure"] in GUIDES)


def closed(verdicts, guides=True):
    return all(verdict["margin"] >= 0 for verdict in verdicts if guides or verdict["figure"] not in GUIDES)
