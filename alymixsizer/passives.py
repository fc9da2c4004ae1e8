# ==============================================================================
# passives.py    rppd and cap_cmim values at the typical corner
# ==============================================================================

import math

# ------------------------------------------------------------------------------
# Kit constants of res_typ and cap_typ
# ------------------------------------------------------------------------------

RPPD_SHEET_OHM   = 260.0     # rsh_rppd
RPPD_HEAD_OHM_UM = 35.0      # rzspec, per head, over the width in um
RPPD_WIDEN_UM    = 0.012     # the subcircuit's 6 nm and the model's xw of 6 nm
RPPD_MIN_UM      = 0.5       # PCell minimum width and length
RPPD_WIDTHS_UM   = (1.0, 2.0, 4.0)
RPPD_GRID_UM     = 0.005

CMIM_AREA_F_UM2  = 1.5e-15   # cap_carea
CMIM_EDGE_F_UM   = 40e-18    # CJSW of cmim_core


class PassiveError(ValueError):
    pass


def _size(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < low:
        raise PassiveError(f"{name} must be a number of at least {low:g}, found {value!r}")
    return float(value)


def rppd_ohms(w_um, l_um):
    """Low-field resistance of one rppd at res_typ and 27 C, heads included."""
    w = _size("rppd width (um)", w_um, RPPD_MIN_UM)
    length = _size("rppd length (um)", l_um, RPPD_MIN_UM)
    return RPPD_SHEET_OHM * length / (w + RPPD_WIDEN_UM) + 2 * RPPD_HEAD_OHM_UM / w


def rppd_geometry(ohms, widths=RPPD_WIDTHS_UM):
    """Width and length of an rppd of this resistance: the narrowest width whose length reaches the minimum."""
    target = _size("resistance (ohm)", ohms, 0.0)
    for w in widths:
        length = (target - 2 * RPPD_HEAD_OHM_UM / w) * (w + RPPD_WIDEN_UM) / RPPD_SHEET_OHM
        length = round(length / RPPD_GRID_UM) * RPPD_GRID_UM
        if length >= RPPD_MIN_UM - 1e-9:
            return w, round(length, 3)
    raise PassiveError(f"{ohms:g} ohm needs an rppd wider than {widths[-1]:g} um to keep a length of "
                       f"{RPPD_MIN_UM:g} um or more")


def cmim_farads(w_um, l_um):
    w = _size("cap_cmim width (um)", w_um, 0.0)
    length = _size("cap_cmim length (um)", l_um, 0.0)
    return CMIM_AREA_F_UM2 * w * length + CMIM_EDGE_F_UM * 2 * (w + length)
