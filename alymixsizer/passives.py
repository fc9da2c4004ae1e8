# ==============================================================================
# passives.py    rppd and cap_cmim values at the corners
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

# Sheet resistance of rppd and area factor of cap_cmim at res_ and cap_ corners
RPPD_SHEET_BY_CORNER = {"tt": 260.0, "ss": 286.0, "ff": 234.0}
CMIM_AREA_BY_CORNER  = {"tt": 1.0,   "ss": 1.1,   "ff": 0.9}

# Salicided poly (rsh_rsil), the sheet of a drawn gate
GATE_SHEET_BY_CORNER = {"tt": 7.0,   "ss": 7.98,  "ff": 6.02}


class PassiveError(ValueError):
    pass


def _size(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < low:
        raise PassiveError(f"{name} must be a number of at least {low:g}, found {value!r}")
    return float(value)


def _corner(corner, values):
    if corner not in values:
        raise PassiveError(f"unknown corner {corner!r}, expected one of {', '.join(values)}")
    return values[corner]


def rppd_ohms(w_um, l_um, corner="tt"):
    """Low-field resistance of one rppd at 27 C, heads included; the corner pairs res_typ, res_wcs, res_bcs."""
    w = _size("rppd width (um)", w_um, RPPD_MIN_UM)
    length = _size("rppd length (um)", l_um, RPPD_MIN_UM)
    sheet = _corner(corner, RPPD_SHEET_BY_CORNER)
    return sheet * length / (w + RPPD_WIDEN_UM) + 2 * RPPD_HEAD_OHM_UM / w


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


def cmim_farads(w_um, l_um, corner="tt"):
    """The cap_cmim subcircuit scales its area term by the corner and keeps its edge term."""
    w = _size("cap_cmim width (um)", w_um, 0.0)
    length = _size("cap_cmim length (um)", l_um, 0.0)
    area = CMIM_AREA_F_UM2 * _corner(corner, CMIM_AREA_BY_CORNER)
    return area * w * length + CMIM_EDGE_F_UM * 2 * (w + length)


def cmim_side(farads, grid_um=0.05):
    """Side of a square cap_cmim at cap_typ, on the grid, nearest to the capacitance."""
    target = _size("capacitance (F)", farads, 0.0)
    a, b = CMIM_AREA_F_UM2, 4 * CMIM_EDGE_F_UM
    side = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)
    return round(round(side / grid_um) * grid_um, 3)


def gate_ohms(finger_um, l_um, fingers, corner="tt"):
    """Gate resistance of a device whose fingers are contacted at one end, all fingers in parallel.

    A distributed gate contacted at one end acts as a third of its end-to-end resistance.
    """
    finger = _size("finger width (um)", finger_um, 0.0)
    length = _size("gate length (um)", l_um, 0.0)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise PassiveError(f"finger count must be a whole number of one or more, found {fingers!r}")
    return _corner(corner, GATE_SHEET_BY_CORNER) * finger / length / 3 / fingers
