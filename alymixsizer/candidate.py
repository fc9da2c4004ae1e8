# ==============================================================================
# candidate.py    Sizing file of one point of the search space
# ==============================================================================

from . import design, passives
from .operating import BiasError

COMMAND = "alymixsizer size"

PARAMS = ("feed", "nmos_finger_um", "nmos_width_um", "nmos_l_um", "pmos_finger_um", "pmos_width_um", "pmos_l_um",
          "rdd_ohm", "cc_f", "rb_ohm", "rl_ohm", "switch_finger_um", "switch_width_um")


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def _on_grid(value, step):
    return round(round(value / step) * step, 6)


def _fingers(width_um, finger_um, even=False):
    if even:
        count = 2 * max(1, round(width_um / (2 * finger_um)))
    else:
        count = max(1, round(width_um / finger_um))
    return {"w_um": round(count * finger_um, 6), "ng": count}


def _rppd(ohms):
    w_um, l_um = passives.rppd_geometry(ohms)
    return {"w_um": w_um, "l_um": l_um}


def _rdd(ohms, width_um):
    heads = 2 * passives.RPPD_HEAD_OHM_UM / width_um
    length = (ohms - heads) * (width_um + passives.RPPD_WIDEN_UM) / passives.RPPD_SHEET_OHM
    length = _on_grid(length, passives.RPPD_GRID_UM)
    if length < passives.RPPD_MIN_UM:
        raise BiasError(f"Rdd of {ohms:g} ohm needs an rppd shorter than {passives.RPPD_MIN_UM} um at "
                        f"{width_um:g} um width")
    return {"w_um": width_um, "l_um": length}


def _square(side_um):
    return {"w_um": side_um, "l_um": side_um}


# ------------------------------------------------------------------------------
# Candidate designs
# ------------------------------------------------------------------------------

def compose(params, spec, rf):
    """The sizing file for one point of the search space."""
    fixed = spec["fixed"]
    nmos = _fingers(params["nmos_width_um"], params["nmos_finger_um"])
    pmos = _fingers(params["pmos_width_um"], params["pmos_finger_um"])
    switch = _fingers(params["switch_width_um"], params["switch_finger_um"], even=True)
    return {
        "kit": design.KIT,
        "origin": f"{COMMAND} {spec['path']}",
        "gm": {
            "feed": params["feed"],
            "nmos": {"w_um": nmos["w_um"], "l_um": _on_grid(params["nmos_l_um"], design.LENGTH_GRID_UM),
                     "ng": nmos["ng"]},
            "pmos": {"w_um": pmos["w_um"], "l_um": _on_grid(params["pmos_l_um"], design.LENGTH_GRID_UM),
                     "ng": pmos["ng"]},
            "rf":   dict(rf),
            "rdd":  _rdd(params["rdd_ohm"], fixed["rdd_width_um"]),
            "cdec": _square(fixed["cdec_um"]),
        },
        "switch": {
            "nmos": {"w_um": switch["w_um"], "l_um": fixed["switch_length_um"], "ng": switch["ng"]},
        },
        "load": {
            # Each RL is two parallel segments
            "rl": _rppd(2 * params["rl_ohm"]),
        },
        "mixer": {
            "cc":   _square(passives.cmim_side(params["cc_f"])),
            "rb":   _rppd(params["rb_ohm"]),
            "clo":  _square(fixed["clo_um"]),
            "rg":   dict(fixed["rg"]),
            "rrep": dict(fixed["rrep"]),
            "nrep": dict(fixed["nrep"]),
        },
    }


def suggest(trial, spec):
    """Parameters of one trial, drawn in the order of PARAMS."""
    search = spec["search"]
    low_l, high_l = search["length_um"]
    fingers = list(search["finger_widths_um"])

    def ranged(name, key):
        low, high = search[key]
        return trial.suggest_float(name, low, high, log=True)

    return {
        "feed":             trial.suggest_categorical("feed", list(search["feeds"])),
        "nmos_finger_um":   trial.suggest_categorical("nmos_finger_um", fingers),
        "nmos_width_um":    ranged("nmos_width_um", "nmos_width_um"),
        "nmos_l_um":        trial.suggest_float("nmos_l_um", low_l, high_l, step=design.LENGTH_GRID_UM),
        "pmos_finger_um":   trial.suggest_categorical("pmos_finger_um", fingers),
        "pmos_width_um":    ranged("pmos_width_um", "pmos_width_um"),
        "pmos_l_um":        trial.suggest_float("pmos_l_um", low_l, high_l, step=design.LENGTH_GRID_UM),
        "rdd_ohm":          ranged("rdd_ohm", "rdd_ohm"),
        "cc_f":             ranged("cc_f", "cc_f"),
        "rb_ohm":           ranged("rb_ohm", "rb_ohm"),
        "rl_ohm":           ranged("rl_ohm", "rl_ohm"),
        "switch_finger_um": trial.suggest_categorical("switch_finger_um", fingers),
        "switch_width_um":  ranged("switch_width_um", "switch_width_um"),
    }
