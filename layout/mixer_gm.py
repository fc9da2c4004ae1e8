# ==============================================================================
# mixer_gm.py    Transconductor cell with its guard rings
# ==============================================================================

import math

from .draw import Canvas, LayoutError, box, overlap, snap, snap_down
from .guard import PSD_OVERHANG, RING_WIDTH, WELL_OVERHANG, substrate_ring, well_ring
from .kit import (BAR_END, BAR_REACH, CONT_HALF, GATE_ENDCAP, GRID, METALS,
                  PSD_ACTIV, PSD_GATE, STRIP_HALF, TOPVIA1_BELOW, VIA1_SIDE, VIA_ENDCAP, VIA_PAD, VIA_SIDE)
from .pcells import Capacitor, Mos, Resistor

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

FINGERS_PER_ROW = 20
ROW_GAP         = 1.15     # Activ to Activ of stacked rows, room for a gate bar
AXIS_GAP        = 0.60     # Activ to Activ across the symmetry axis
RING_CLEARANCE  = 0.60
WELL_SPACE      = 0.30     # substrate ring to the NWell edge
BAND_SPACE      = 0.60     # NWell edge to the resistors
RESISTOR_SPACE  = 0.60
LINE_WIDTH      = 1.80
LINE_PAIR_WIDTH = 5.50     # row width per pair of gate and drain lines
STRAP_SPACE     = METALS["Metal2"].wide_space    # beside a strap wider than 0.39 um
STRAP_HEIGHT    = 2.00     # short straps overlap little of the other net's strips
STACK_HALF      = 0.40
PLATE_SPACE     = 1.50     # well ring to the capacitor plate, room for the tab
TAB_HALF        = 1.10

# Metal1 gate bar above every row and the Metal2 pad of a gate line on it, from the
# top of the Activ, tall enough for two rows of Via1 and Via2
BAR_POLY        = (0.13, 0.77)
BAR_CONTS       = ((0.20, 0.36), (0.54, 0.70))
BAR_METAL       = (0.20, 0.86)
BAR_PAD         = (0.24, 0.86)
PAD_AREA        = METALS["Metal2"].area


def _split(fingers):
    rows = math.ceil(fingers / FINGERS_PER_ROW)
    base, extra = divmod(fingers, rows)
    return [base + 1] * extra + [base] * (rows - extra)


def _straps(finger):
    """Source strap low and drain strap high over each row, both Metal2."""
    top = snap(finger - 0.03)
    height = min(STRAP_HEIGHT, snap_down((top - STRAP_SPACE) / 2))
    if height < VIA_PAD:
        raise LayoutError(f"fingers of {finger:g} um leave no room for separate source and drain straps")
    return (0.0, height), (snap(top - height), top)


# ------------------------------------------------------------------------------
# Transistor groups
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, device, x, y):
        self.device = device
        self.x = x
        self.y = y

    @property
    def top(self):
        return self.y + self.device.finger_width


class Group:
    """Rows of one transistor type for the left half, right-aligned at the axis."""

    def __init__(self, layout, kind, sizes):
        # design.load has checked the finger count and the finger width's grid
        self.finger = round(sizes["w_um"] / sizes["ng"], 2)
        self.counts = _split(sizes["ng"])
        self.devices = {count: Mos(layout, kind, self.finger, sizes["l_um"], count)
                        for count in sorted(set(self.counts))}

        self.kind = kind
        self.sources, self.drains = _straps(self.finger)
        self.below, self.side = (PSD_GATE, PSD_ACTIV) if kind == "pmos" else (GATE_ENDCAP, 0.0)
        self.width = max(device.width for device in self.devices.values())

    def place(self, bottom, width):
        """Stacks the rows from bottom, inside content that spans width from the axis."""
        y = bottom + self.below
        self.rows = []
        for count in self.counts:
            device = self.devices[count]
            self.rows.append(Row(device, -AXIS_GAP / 2 - device.width, snap(y)))
            y += self.finger + ROW_GAP
        reach = AXIS_GAP / 2 + width + self.side
        self.content = box(-reach, bottom, reach, self.rows[-1].top + BAR_METAL[1])


def _row(canvas, group, row, lines):
    device, x, y, finger = row.device, row.x, row.y, group.finger
    canvas.place(device.cell, x, y)

    # sources and drains, the PCell strips widened only where they hold Via1
    for strips, (low, high) in ((device.sources, group.sources), (device.drains, group.drains)):
        for strip in strips:
            column = canvas.rect("Metal1", x + strip - STRIP_HALF, y + low, x + strip + STRIP_HALF, y + high)
            canvas.cuts("Via1", column, VIA1_SIDE, VIA_ENDCAP)
    low, high = group.drains
    strap = canvas.rect("Metal2", x + device.drains[0] - 0.16, y + low, x + device.drains[-1] + 0.16, y + high)

    # gate bar
    centres = device.gate_centres
    reach = max(BAR_REACH, device.length / 2)
    canvas.rect("GatPoly", x + centres[0] - reach, row.top + BAR_POLY[0], x + centres[-1] + reach, row.top + BAR_POLY[1])
    for centre in centres:
        for bottom, top in BAR_CONTS:
            canvas.rect("Cont", x + centre - CONT_HALF, row.top + bottom, x + centre + CONT_HALF, row.top + top)
    # the bar reaches across every gate line over the row, so a line at the end of a short row gets a whole tap
    left, right = x + centres[0] - BAR_END, x + centres[-1] + BAR_END
    for line in lines:
        if line.kind == "gate" and line.right > x and line.left < x + device.width:
            left, right = min(left, line.left), max(right, line.right)
    bar = canvas.rect("Metal1", left, row.top + BAR_METAL[0], right, row.top + BAR_METAL[1])

    # taps onto the lines
    taps = {"gate": 0, "drain": 0}
    for line in lines:
        if line.kind == "drain":
            area = overlap(strap, box(line.left, y + low, line.right, y + high))
            taps["drain"] += canvas.cuts("Via2", area, VIA_ENDCAP) if area else 0
        else:
            left, right = max(line.left, bar.left), min(line.right, bar.right)
            if right - left < 0.5:
                continue
            # A line that crosses the end of a short bar leaves a spot under the least area,
            # so the pad grows along the bar and the cuts stay where line and bar meet
            spot = box(left, row.top + BAR_PAD[0], right, row.top + BAR_PAD[1])
            grow = max(0.0, math.ceil((PAD_AREA / spot.height() - spot.width()) / 2 / GRID) * GRID)
            canvas.rect("Metal2", left - grow, spot.bottom, right + grow, spot.top)
            canvas.cuts("Via1", spot, VIA_ENDCAP, VIA_SIDE)
            taps["gate"] += canvas.cuts("Via2", spot, VIA_ENDCAP, VIA_SIDE)
    if not all(taps.values()):
        raise LayoutError(f"a {group.kind} row of {device.fingers} fingers reaches no {min(taps, key=taps.get)} line")


# ------------------------------------------------------------------------------
# Vertical lines over the rows
# ------------------------------------------------------------------------------

class Line:
    def __init__(self, kind, centre, width):
        self.kind = kind
        self.centre = centre
        self.left = snap(centre - width / 2)
        self.right = snap(centre + width / 2)


def _lines(width):
    """Drain and gate lines of the left half on Metal3, alternating from the axis out."""
    pairs = max(1, int(width // LINE_PAIR_WIDTH))
    count = 2 * pairs + 1
    pitch = width / count
    line_width = min(LINE_WIDTH, snap_down(pitch - 0.6))
    if line_width < 0.5:
        raise LayoutError(f"rows of {width:g} um are too narrow for the drain and gate lines")
    lines = [Line("drain" if k % 2 == 0 else "gate", snap(-AXIS_GAP / 2 - (k + 0.5) * pitch), line_width)
             for k in range(count)]
    if lines[0].right > -(STACK_HALF + 0.25):
        raise LayoutError("the innermost lines leave no room for the well tie at the axis")
    return lines


# ------------------------------------------------------------------------------
# mixer_gm
# ------------------------------------------------------------------------------

def mixer_gm(layout, design):
    gm = design["gm"]
    nmos, pmos = gm["nmos"], gm["pmos"]
    rf = (gm["rf"]["w_um"], gm["rf"]["l_um"])
    rdd = (gm["rdd"]["w_um"], gm["rdd"]["l_um"])
    cdec = (gm["cdec"]["w_um"], gm["cdec"]["l_um"])

    cell = layout.create_cell("mixer_gm")
    whole = Canvas(cell)
    halves = [(whole, "rf_p", "out_n"), (whole.mirror(), "rf_n", "out_p")]

    # both rings span the wider group, so no line crosses a ring's Metal3 side
    lower = Group(layout, "nmos", nmos)
    upper = Group(layout, "pmos", pmos)
    width = max(lower.width, upper.width)

    # NMOS group in the substrate ring
    lower.place(PSD_OVERHANG + RING_WIDTH + RING_CLEARANCE, width)
    substrate = substrate_ring(whole, lower.content.enlarged(RING_CLEARANCE, RING_CLEARANCE))

    # PMOS group in the well ring
    well_bottom = substrate.outer.top + WELL_SPACE
    upper.place(well_bottom + WELL_OVERHANG + RING_WIDTH + RING_CLEARANCE, width)
    well = well_ring(whole, upper.content.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    if abs(well.edge.bottom - well_bottom) > 1e-6:
        raise LayoutError("the well ring does not sit where the floorplan put it")
    whole.box("pSD", upper.content)

    lines = _lines(width)
    for group in (lower, upper):
        for canvas, _, _ in halves:
            for row in group.rows:
                _row(canvas, group, row, lines)

    # source straps, ring to ring
    for group, ring in ((lower, substrate), (upper, well)):
        low, high = group.sources
        for row in group.rows:
            whole.rect("Metal2", ring.outer.left, row.y + low, ring.outer.right, row.y + high)

    # resistors above the well
    band = well.edge.top + BAND_SPACE
    feed = Resistor(layout, *rdd)
    feed_origin = (-rdd[0] / 2, band - feed.bbox.bottom)
    whole.place(feed.cell, *feed_origin)
    feedback = Resistor(layout, *rf)
    outer_gate, outer_drain = lines[-2], lines[-1]
    between = (outer_gate.centre + outer_drain.centre) / 2 - rf[0] / 2
    beside = feed_origin[0] + feed.bbox.left - RESISTOR_SPACE - feedback.bbox.right
    feedback_origin = (snap(min(between, beside)), band - feedback.bbox.bottom)
    top = max(feed_origin[1] + feed.bbox.top, feedback_origin[1] + feedback.bbox.top)

    # decoupling capacitor over the PMOS group
    capacitor = Capacitor(layout, *cdec)
    plate_bottom = max(top - capacitor.bottom_plate.height(), well.bottom.top + PLATE_SPACE)
    capacitor_origin = (-cdec[0] / 2, plate_bottom - capacitor.bottom_plate.bottom)
    whole.place(capacitor.cell, *capacitor_origin)
    mim_bottom = capacitor_origin[1] + capacitor.mim.bottom
    top = max(top, plate_bottom + capacitor.bottom_plate.height())

    # lines, from the lowest NMOS row to the highest PMOS row
    first, last = lower.rows[0], upper.rows[-1]
    for canvas, rf_port, out_port in halves:
        for line in lines:
            if line.kind == "drain":
                bottom, end = first.y + lower.drains[0], last.y + upper.drains[1]
            else:
                bottom, end = first.top + BAR_PAD[0], last.top + BAR_PAD[1]
            if line is outer_gate:
                bottom, end = substrate.outer.bottom, feedback_origin[1] + feedback.heads[0].top
            if line is outer_drain:
                end = top
            canvas.rect("Metal3", line.left, bottom, line.right, end)

        # feedback resistor between the outer lines
        canvas.place(feedback.cell, *feedback_origin)
        low, high = (head.moved(*feedback_origin) for head in feedback.heads)
        canvas.cuts("Via1", low, VIA_ENDCAP)
        canvas.cuts("Via1", high, VIA_ENDCAP)
        for head, line in ((low, outer_gate), (high, outer_drain)):
            jog = canvas.rect("Metal2", min(head.left, line.left), head.bottom, max(head.right, line.right), head.top)
            canvas.cuts("Via2", overlap(jog, box(line.left, head.bottom, line.right, head.top)), VIA_ENDCAP)

        canvas.label("Metal3", rf_port, outer_gate.centre, substrate.outer.bottom + 0.4)
        canvas.label("Metal3", out_port, outer_drain.centre, top - 0.4)

    # supply resistor, vloc end on the well ring
    low, high = (head.moved(*feed_origin) for head in feed.heads)
    whole.rect("Metal1", low.left, well.top.bottom, low.right, low.top)
    whole.box("Metal2", high)
    whole.cuts("Via1", high, VIA_ENDCAP)
    whole.label("Metal2", "vdd", high.center().x, high.center().y)

    # capacitor top plate to the well ring at the axis
    side = well.bottom
    stack = box(-STACK_HALF, side.bottom, STACK_HALF, side.top)
    for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        whole.box(metal, stack)
        whole.cuts(via, stack, VIA_ENDCAP)
    island = whole.rect("Metal5", -2 * STACK_HALF, side.bottom, 2 * STACK_HALF, side.top)
    whole.cuts("TopVia1", island, TOPVIA1_BELOW)
    whole.rect("TopMetal1", -TAB_HALF, side.bottom - 0.30, TAB_HALF, mim_bottom + 1.0)

    # capacitor bottom plate to the substrate ring sides
    for side in (substrate.left, substrate.right):
        for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4")):
            whole.box(metal, side)
            whole.cuts(via, side, VIA_ENDCAP)
        whole.rect("Metal5", side.left, side.bottom, side.right, plate_bottom + 1.0)
        whole.cuts("Via4", side, VIA_ENDCAP)
    whole.rect("Metal5", substrate.left.left, plate_bottom, substrate.right.right, plate_bottom + 1.0)

    whole.label("Metal2", "vss", 0.0, substrate.bottom.center().y)
    return cell
