# ==============================================================================
# mixer_switch.py    Switch quad in common centroid with dummies
# ==============================================================================

import math

from .draw import Canvas, LayoutError, box
from .guard import PSD_OVERHANG, RING_WIDTH, register, substrate_ring
from .kit import (BAR_CONT, BAR_END, BAR_METAL, BAR_POLY, BAR_REACH, CONT_HALF, GRID, METALS, STRIP_HALF, STRIP_INSET,
                  VIA1_SIDE, VIA_ENDCAP)
from .pcells import Mos, boxes
from .placement import Template, place
from .router import Router

ORDER = "1234/4321"

# Drain, gate and source of each switch (cells/mixer_switch.spice)
NETS = {
    "1": ("if_p", "gate_p", "src_p"),
    "2": ("if_n", "gate_n", "src_p"),
    "3": ("if_n", "gate_p", "src_n"),
    "4": ("if_p", "gate_n", "src_n"),
}
PAIRS = (("1", "2"), ("3", "4"))

# Tracks of a slot: the drain line on the first two, the gate line over the unit,
# then the two-track source stubs of the lower row and of the upper row
DRAIN_TRACK = 0
STUB_TRACK  = {0: 2, 1: 4}
GATE_TRACK  = 2
SLOT_TRACKS = 6
STUB_SPAN   = 2

# Free rows between the source trunks, which run side by side across the quad
TRUNK_GAP   = 2

SLOT_GAP        = 0.60     # Activ to Activ of neighbouring slots, at least
GATE_NODE       = 0.40     # gate access node beyond the Activ edge
RING_CLEARANCE  = 0.60
PORT_REACH      = 1.00     # ports beyond the ring's outer edge
EDGE            = 0.50     # routing area beyond everything drawn
STRAP_SPACE     = METALS["Metal2"].wide_space
STRAP_MARGIN    = 0.03
STRAP_HEIGHT    = 2.00     # short straps overlap little of the other net's strips


def _straps(finger):
    """Source strap on the inner half and drain strap on the outer half, from the inner edge."""
    height = min(STRAP_HEIGHT, math.floor(((finger - STRAP_MARGIN - STRAP_SPACE) / 2) / GRID + 1e-6) * GRID)
    if height < 0.62:
        raise LayoutError(f"fingers of {finger:g} um leave no room for a source and a drain strap")
    return (0.0, round(height, 3)), (round(finger - STRAP_MARGIN - height, 3), round(finger - STRAP_MARGIN, 3))


class Plan:
    """Node rows and columns of the quad for a given first column and axis row."""

    def __init__(self, router, unit, finger, slots, first_column, axis_row):
        self.router = router
        self.first_column, self.axis_row = first_column, axis_row
        self.tracks = max(SLOT_TRACKS, math.ceil((unit.width + SLOT_GAP) / router.pitch_um))
        self.slot = round(self.tracks * router.pitch_um, 4)
        self.slots = slots

        # src_p above the axis and src_n below, two rows each, with TRUNK_GAP free rows between them
        above = TRUNK_GAP // 2
        self.src = {"src_p": axis_row + above, "src_n": axis_row - 2 - above}
        self.axis = round(router.y(axis_row) - router.pitch_um / 2, 4)

        # upper row: its Activ clear of the src_p trunk, gate node GATE_NODE above it
        j = axis_row + above + 2
        while router.y(j) - GATE_NODE - finger < router.y(axis_row + above + 1) + router.pitch_um / 2 - 1e-9:
            j += 1
        self.gate_row = {1: j, 0: 2 * axis_row - 1 - j}
        self.bottom = {1: round(router.y(j) - GATE_NODE - finger, 4)}
        self.bottom[0] = round(2 * self.axis - self.bottom[1] - finger, 4)

        # gate trunks beyond each gate node a free row apart, then the IF trunk of two rows
        self.gate_trunk = {(1, "gate_p"): j + 1, (1, "gate_n"): j + 3,
                           (0, "gate_p"): 2 * axis_row - 2 - j, (0, "gate_n"): 2 * axis_row - 4 - j}
        self.if_trunk = {"if_p": j + 4, "if_n": 2 * axis_row - 6 - j}

    def column(self, slot, track):
        return self.first_column + slot * self.tracks + track

    def slot_left(self, slot):
        return round(self.router.x(self.column(slot, 0)) - self.router.pitch_um / 2, 4)

    def content(self):
        top = self.router.y(self.if_trunk["if_p"] + 1) + self.router.half("Metal4")
        bottom = self.router.y(self.if_trunk["if_n"]) - self.router.half("Metal4")
        return box(self.slot_left(0), bottom, self.slot_left(self.slots), top)


def _template(device):
    fingers = [(left, 0.0, right, device.finger_width) for left, right in device.gates]
    return Template(device.width, device.finger_width, fingers)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def mixer_switch(layout, design):
    sizes = design["switch"]["nmos"]
    # design.load has checked that the finger count is even
    per_unit = sizes["ng"] // 2
    finger = round(sizes["w_um"] / sizes["ng"], 2)
    unit = Mos(layout, "nmos", finger, sizes["l_um"], per_unit)
    dummy = Mos(layout, "nmos", finger, sizes["l_um"], 1)
    straps = _straps(finger)

    cell = layout.create_cell("mixer_switch")
    canvas = Canvas(cell)
    slots = len(ORDER.split("/")[0]) + 2

    # first pass for the extent, second with the margins that the ring and ports need
    probe = Router(canvas, box(0, 0, 1, 1))
    trial = Plan(probe, unit, finger, slots, 0, 0)
    reach = RING_CLEARANCE + RING_WIDTH + PSD_OVERHANG + PORT_REACH + EDGE + 1.0
    content = trial.content()
    first_column = math.ceil((reach - content.left) / probe.pitch_um)
    axis_row = math.ceil((reach - content.bottom) / probe.pitch_um)
    width = content.width() + 2 * reach
    height = content.height() + 2 * reach
    router = Router(canvas, box(0, 0, width, height))
    plan = Plan(router, unit, finger, slots, first_column, axis_row)

    placement = place(ORDER, _template(unit), _template(dummy), plan.slot, round(plan.bottom[1] - plan.bottom[0], 4),
                      origin=(plan.slot_left(0), plan.bottom[0]), flipped=(0,))

    ring = substrate_ring(canvas, plan.content().enlarged(RING_CLEARANCE, RING_CLEARANCE))
    register(router, ring)

    for name, placed in sorted(placement.units.items()):
        device = unit if placed.symbol else dummy
        canvas.place(device.cell, *placed.origin, flipped=placed.flipped)
        if placed.symbol:
            _unit(router, plan, placed, device, straps)
        else:
            _dummy(router, placed, device, ring)

    trunks = _trunks(router, plan, ring)
    lengths = _stubs(router, plan, placement, straps, trunks)
    _check_pairs(lengths)
    _gates(router, plan, placement, ring)

    router.finish()
    canvas.label("Metal2", "vss", ring.bottom.center().x, ring.bottom.center().y)
    return cell


# ------------------------------------------------------------------------------
# Units and dummies
# ------------------------------------------------------------------------------

def _strips(router, placed, device, nets, spans=None):
    """Registers the PCell strips and draws them wider to hold Via1, over the span of each net where given."""
    x, y = placed.x, placed.y
    top = y + device.finger_width
    for k, (strip, shape) in enumerate(zip(device.strips, boxes(device.cell, "Metal1"))):
        net = nets[k % 2]
        router.shape(net, "Metal1", box(x + shape.left, y, x + shape.right, top))
        low, high = spans[net] if spans else (y, top)
        router.wire(net, "Metal1", box(x + strip - STRIP_HALF, low, x + strip + STRIP_HALF, high))


def _bar(router, canvas, placed, device, net):
    """Gate bar on the outer edge of the row; returns its Metal1 box."""
    outer = placed.y if placed.flipped else placed.y + device.finger_width
    return gate_bar(router, device, placed.x, outer, -1 if placed.flipped else 1, net)


def gate_bar(router, device, x, outer, sense, net):
    """Poly bar with a contact on each finger beyond the Activ edge at outer, sense 1 upward; returns its Metal1."""
    def span(offsets):
        low, high = (outer + sense * offset for offset in offsets)
        return min(low, high), max(low, high)

    canvas = router.canvas
    centres = device.gate_centres
    reach = max(BAR_REACH, device.length / 2)
    low, high = span(BAR_POLY)
    canvas.rect("GatPoly", x + centres[0] - reach, low, x + centres[-1] + reach, high)
    low, high = span(BAR_CONT)
    for centre in centres:
        canvas.rect("Cont", x + centre - CONT_HALF, low, x + centre + CONT_HALF, high)
    low, high = span(BAR_METAL)
    return router.wire(net, "Metal1", box(x + centres[0] - BAR_END, low, x + centres[-1] + BAR_END, high))


def _unit(router, plan, placed, device, straps):
    drain, gate, source = NETS[placed.symbol]
    x, y = placed.x, placed.y
    spans = {}
    for net, (low, high) in ((source, straps[0]), (drain, straps[1])):
        if placed.flipped:
            low, high = device.finger_width - high, device.finger_width - low
        spans[net] = (y + low, y + high)
    _strips(router, placed, device, (source, drain), spans)

    # Via1 on each strip under its strap, straps across the slot
    left = router.x(plan.column(placed.column, 0)) - router.half("Metal2")
    right = router.x(plan.column(placed.column, plan.tracks - 1)) + router.half("Metal2")
    placed.straps = {}
    for net, strips in ((source, device.sources), (drain, device.drains)):
        bottom, top = spans[net]
        for strip in strips:
            column = box(x + strip - STRIP_HALF, bottom, x + strip + STRIP_HALF, top)
            router.cuts(net, "Via1", column, VIA1_SIDE, VIA_ENDCAP)
        placed.straps[net] = router.wire(net, "Metal2", box(left, bottom, right, top))

    _bar(router, router.canvas, placed, device, gate)


def _dummy(router, placed, device, ring):
    _strips(router, placed, device, ("vss", "vss"))
    bar = _bar(router, router.canvas, placed, device, "vss")
    plate = box(placed.x + STRIP_INSET, min(bar.bottom, placed.y), placed.x + device.width - STRIP_INSET,
                max(bar.top, placed.y + device.finger_width))
    router.wire("vss", "Metal1", plate)
    middle = placed.y + device.finger_width / 2
    if placed.column == 0:
        router.wire("vss", "Metal1", box(ring.left.right - 0.01, middle - 1.0, plate.left + 0.01, middle + 1.0))
    else:
        router.wire("vss", "Metal1", box(plate.right - 0.01, middle - 1.0, ring.right.left + 0.01, middle + 1.0))


# ------------------------------------------------------------------------------
# Trunks and stubs
# ------------------------------------------------------------------------------

def _trunks(router, plan, ring):
    """Source trunks leave on the left and IF trunks on the right, two tracks wide."""
    pitch = router.pitch_um
    left = router.x(math.floor(router.column_of(ring.edge.left - PORT_REACH)))
    right = router.x(math.ceil(router.column_of(ring.edge.right + PORT_REACH)))
    first = router.x(plan.column(1, DRAIN_TRACK))
    last = router.x(plan.column(plan.slots - 2, STUB_TRACK[1] + STUB_SPAN - 1))
    ports = {}
    for net, row in plan.src.items():
        y = router.y(row)
        router.path(net, [("Metal4", left, y), ("Metal4", last, y)], span=2)
        ports[net] = left
        router.canvas.label("Metal4", net, left, y + pitch / 2)
    for net, row in plan.if_trunk.items():
        y = router.y(row)
        router.path(net, [("Metal4", first, y), ("Metal4", right, y)], span=2)
        ports[net] = right + pitch
        router.canvas.label("Metal4", net, right + pitch, y + pitch / 2)
    return ports


def _rows_inside(router, low, high, least=1):
    half = router.half("Metal2")
    rows = router.rows_within(low + half, high - half)
    if len(rows) < least:
        raise LayoutError(f"a strap from {low:g} to {high:g} um holds {len(rows)} grid rows, "
                          f"fewer than the {least} that its wire needs")
    return rows


def _stubs(router, plan, placement, straps, ports):
    """Source stubs and drain lines; returns the wire length of each unit to its ports."""
    lengths = {}
    pitch = router.pitch_um

    # drain lines, one a slot, from the far unit's strap to the IF trunk
    for column in range(1, plan.slots - 1):
        units = sorted((unit for unit in placement.units.values() if unit.column == column), key=lambda unit: unit.row)
        net = NETS[units[0].symbol][0]
        x = router.x(plan.column(column, DRAIN_TRACK))
        upward = net == "if_p"
        junction = plan.if_trunk[net] if upward else plan.if_trunk[net] + 1
        far = units[0] if upward else units[1]
        rows = _rows_inside(router, far.straps[net].bottom, far.straps[net].top)
        start = rows[0] if upward else rows[-1]
        path = router.path(net, [("Metal2", x, router.y(start)), ("Metal3", x, router.y(start)),
                                 ("Metal3", x, router.y(junction)), ("Metal4", x, router.y(junction))], span=2)
        for placed in units:
            strap = placed.straps[net]
            router.stitch(net, "Metal2", box(x - 0.01, strap.bottom, x + pitch + 0.01, strap.top))
            centre = (strap.bottom + strap.top) / 2
            lengths[(placed.symbol, placed.name, "drain")] = (
                round(abs(router.y(junction) - centre) + abs(ports[net] - (x + pitch / 2)), 4), path.layers)

    # source stubs, each from its unit's strap to its trunk
    for placed in sorted(placement.units.values(), key=lambda unit: unit.name):
        if not placed.symbol:
            continue
        net = NETS[placed.symbol][2]
        x = router.x(plan.column(placed.column, STUB_TRACK[placed.row]))
        strap = placed.straps[net]
        rows = _rows_inside(router, strap.bottom, strap.top, STUB_SPAN)
        upward = placed.row == 0
        start = rows[0] if upward else rows[-STUB_SPAN]
        junction = plan.src[net]
        path = router.path(net, [("Metal2", x, router.y(start)), ("Metal3", x, router.y(start)),
                                 ("Metal3", x, router.y(junction)), ("Metal4", x, router.y(junction))], span=STUB_SPAN)
        if len(rows) > STUB_SPAN:
            router.stitch(net, "Metal2", box(x - 0.01, strap.bottom, x + pitch + 0.01, strap.top))
        centre = (strap.bottom + strap.top) / 2
        lengths[(placed.symbol, placed.name, "source")] = (
            round(abs(router.y(junction) - centre) + abs(x - ports[net]), 4), path.layers)
    return lengths


def _check_pairs(lengths):
    """Each switch's wires to its drain and source ports match those of its pair partner."""
    for kind in ("drain", "source"):
        totals = {}
        for (symbol, _, what), (length, layers) in lengths.items():
            if what != kind:
                continue
            total, sequences = totals.get(symbol, (0.0, set()))
            totals[symbol] = (round(total + length, 4), sequences | {tuple(layers)})
        for first, second in PAIRS:
            (first_length, first_layers), (second_length, second_layers) = totals[first], totals[second]
            if abs(first_length - second_length) > 0.001 or first_layers != second_layers or len(first_layers) != 1:
                raise LayoutError(f"the {kind} wires of switch {first} ({first_length:g} um on {sorted(first_layers)}) "
                                  f"and switch {second} ({second_length:g} um on {sorted(second_layers)}) differ")


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def _gates(router, plan, placement, ring):
    """Metal1 from each gate bar to its row's trunk, then the trunks joined to the ports."""
    first = router.x(plan.column(0, 0))
    last = router.x(plan.column(plan.slots - 1, plan.tracks - 1))

    for (row, net), trunk in sorted(plan.gate_trunk.items()):
        y = router.y(trunk)
        router.path(net, [("Metal2", first, y), ("Metal2", last, y)])
        router.pin(net, "Metal2", router.extent("Metal2", first, y) + router.extent("Metal2", last, y))

    for placed in sorted(placement.units.values(), key=lambda unit: unit.name):
        if not placed.symbol:
            continue
        net = NETS[placed.symbol][1]
        x = router.x(plan.column(placed.column, GATE_TRACK))
        start, end = router.y(plan.gate_row[placed.row]), router.y(plan.gate_trunk[(placed.row, net)])
        router.path(net, [("Metal1", x, start), ("Metal1", x, end), ("Metal2", x, end)])

    top = math.ceil(router.row_of(ring.edge.top + PORT_REACH))
    for track, net in ((1, "gate_p"), (3, "gate_n")):
        x = router.x(plan.column(0, track))
        area = router.extent("Metal3", x, router.y(top))
        router.wire(net, "Metal3", area)
        router.pin(net, "Metal3", area)
        router.canvas.label("Metal3", net, x, router.y(top))
        router.route(net)
