# ==============================================================================
# mixer.py    Top cell of the folded mixer
# ==============================================================================

import math

import pya

from .draw import Canvas, LayoutError, box, snap
from .guard import RING_WIDTH, register, substrate_ring
from .kit import GATE_ENDCAP, LABEL_PURPOSE, LAYERS, METAL5_PAD, METALS, STACK, TOPVIA1_ABOVE, TOPVIA1_BELOW, VIAS
from .mixer_gm import mixer_gm
from .mixer_load import mixer_load
from .mixer_switch import gate_bar, mixer_switch
from .pcells import Capacitor, Mos, Resistor, boxes
from .router import Router, head_pin

ROUTED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LOW    = ("Metal1", "Metal2", "Metal3", "Metal4")
GATE   = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Child ports as top-cell nets
GM_NETS     = {"rf_p": "rf_p", "rf_n": "rf_n", "out_p": "gm_p", "out_n": "gm_n", "vdd": "vdd", "vss": "vss"}
SWITCH_NETS = {name: name for name in ("vss", "src_p", "src_n", "gate_p", "gate_n", "if_p", "if_n")}
LOAD_NETS   = {name: name for name in ("vdd", "vss", "if_p", "if_n")}

# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------

EDGE           = 1.50      # routing area beyond everything drawn
PAD_ROWS       = 2         # grid rows under the transconductor for the RF pads
HEAD_OFFSET    = 0.35      # a grid row crosses the supply head, none lies a notch from the RF lines
CC_AXIS        = 3.00      # MIM edge of each coupling capacitor from the axis
PLATE_KEEP     = 1.50      # lower metals kept this far inside the capacitor plates
PLATE_SPACE    = 1.50      # between the plates of neighbouring capacitors
PLATE_REACH    = 1.00      # a source line runs this far over the edge of its Cc bottom plate
TOUCH          = 0.09      # a grid row this far inside a plate edge reaches the plate
QUAD_SPACE     = 0.30      # resistor tab to the bottom of the switch quad
LOAD_ROWS      = 5         # grid rows between the quad and the load pair, for the IF wiring
COLUMN_SPACE   = 1.00      # quad to the gate resistors
RESISTOR_SPACE = 0.60
RING_CLEARANCE = 0.60
PORT_ROWS      = 2         # grid rows beyond the last drawn shape for the ports
SPAN           = 2         # IF and source wires carry DC current
SUPPLY_SPAN    = 4         # the transconductor draws most of the supply current
RF_SPAN        = 3         # via blocks on the RF current path, one cut a via costs 9 ohm
HEAD_LIFT      = 0.20      # a resistor head this far above a grid row takes a tab down to it
RB_OFFSET      = 2.50      # source resistor column from the MIM edge of its coupling plate
REPLICA_LIFT   = 2.00      # replica NMOS above the LO capacitors, beyond the head of its resistor
REPLICA_REACH  = 2.50      # replica NMOS to the outer edge of its ring
BODY_KEEP      = 0.40      # Metal1 kept off a resistor body this far in from each end
RING_KEEP      = 0.45      # searched wires kept this far inside the inner edge of a cell's ring

# Spaces of the upper metals, in um
SPACE5     = METALS["Metal5"].wide_space
SPACE_TOP  = METALS["TopMetal1"].space
WIDTH_TOP  = METALS["TopMetal1"].width
KEEP_REACH = METALS["Metal2"].wide_space + 0.19 + 0.01    # a track beside a keep-out: the wide space and half the track


class Grid:
    """Nodes of the top router: x at odd multiples of half a pitch, so the axis lies between two columns."""

    def __init__(self, pitch):
        self.pitch = pitch

    def x(self, k):
        return round((k + 0.5) * self.pitch, 4)

    def y(self, j):
        return round(j * self.pitch, 4)

    def column(self, x):
        """The column at or right of x."""
        return math.ceil(x / self.pitch - 0.5 - 1e-9)

    def row(self, y):
        """The row at or above y."""
        return math.ceil(y / self.pitch - 1e-9)


def _mirrored(points, span=1, pitch=0.0):
    """The other half's path: x mirrored at the axis, a wide block anchored at its mirrored far edge."""
    shift = (span - 1) * pitch
    return [(layer, round(-x - shift, 4), y) for layer, x, y in points]


# ------------------------------------------------------------------------------
# Placed cells whose metal the router holds
# ------------------------------------------------------------------------------

class Child:
    """A laid-out cell placed in the top cell; its labelled pieces carry their nets, the rest is blockage."""

    def __init__(self, cell, trans, nets, router, canvas):
        self.cell = cell
        self.trans = trans
        canvas.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.pieces = {}
        self.labels = {}
        layout = cell.layout()
        dbu = layout.dbu

        for layer in STACK:
            number, purpose = LAYERS[layer]
            found = self._boxes(layout, layer, number, purpose)
            labels = self._labels(layout, number, nets)
            region = pya.Region()
            for shape in found:
                region.insert(pya.Box(*(int(round(value / dbu)) for value in shape)))
            region.merge()

            owners = {}
            for net, point in labels:
                self.labels.setdefault(net, (layer, point))
                spot = pya.Point(int(round(point.x / dbu)), int(round(point.y / dbu)))
                for polygon in region.each():
                    if polygon.inside(spot):
                        owners[net] = pya.Region(polygon)
            for shape in found:
                piece = pya.Region(pya.Box(*(int(round(value / dbu)) for value in shape)))
                owner = next((net for net, area in owners.items() if not piece.interacting(area).is_empty()), None)
                area = box(*shape)
                router.shape(owner, layer, area)
                if owner is not None:
                    self.pieces.setdefault(owner, []).append((layer, area))

        for via, _, _ in VIAS:
            number, purpose = LAYERS[via]
            for shape in self._boxes(layout, via, number, purpose):
                router.cut(None, via, box(*shape))

        unknown = sorted(set(nets.values()) - set(self.labels))
        if unknown:
            raise LayoutError(f"{cell.name} has no label for {', '.join(unknown)}")

    def _shapes(self, layout, number, purpose):
        """Each shape of one layer of the child with its placement in the top cell."""
        index = layout.find_layer(number, purpose)
        if index is None:
            return
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            yield shapes.shape(), shapes.dtrans()
            shapes.next()

    def _boxes(self, layout, layer, number, purpose):
        found = set()
        for shape, trans in self._shapes(layout, number, purpose):
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                placed = shape.dbbox().transformed(trans).transformed(self.trans)
                found.add((placed.left, placed.bottom, placed.right, placed.top))
        return sorted(found)

    def _labels(self, layout, number, nets):
        found = []
        for shape, trans in self._shapes(layout, number, LABEL_PURPOSE):
            if shape.is_text():
                text = shape.dtext.transformed(trans).transformed(self.trans)
                if text.string not in nets:
                    raise LayoutError(f"{self.cell.name} labels {text.string!r}, which the top cell does not join")
                found.append((nets[text.string], pya.DPoint(text.x, text.y)))
        return found

    def label(self, net):
        layer, point = self.labels[net]
        piece = self.piece(net, layer, lambda area: area.contains(point))
        return layer, piece

    def piece(self, net, layer, test):
        found = [area for on, area in self.pieces.get(net, []) if on == layer and test(area)]
        if not found:
            raise LayoutError(f"{self.cell.name} has no piece of {net} on {layer} where the top cell looks")
        return max(found, key=lambda area: (area.height() * area.width(), area.left, area.bottom))

    def pin(self, router, net, layer=None, test=None):
        if test is None:
            layer, area = self.label(net)
        else:
            area = self.piece(net, layer, test)
        router.pin(net, layer, area)
        return area

    def side(self, net, layer):
        """The leftmost tall piece of net, the left side of a guard ring."""
        pieces = [area for on, area in self.pieces.get(net, []) if on == layer]
        if not pieces:
            raise LayoutError(f"{self.cell.name} has no {net} on {layer}")
        left = min(area.left for area in pieces)
        return max((area for area in pieces if abs(area.left - left) < 1e-6), key=lambda area: area.height())


# ------------------------------------------------------------------------------
# Passives and the replica
# ------------------------------------------------------------------------------

def _capacitor(canvas, router, capacitor, x, y, top_net, bottom_net):
    """Places a cmim at (x, y): the top plate carries top_net, the bottom plate bottom_net."""
    canvas.place(capacitor.cell, x, y)
    top = capacitor.top_plate.moved(x, y)
    bottom = capacitor.bottom_plate.moved(x, y)
    router.shape(top_net, "TopMetal1", top)
    router.shape(bottom_net, "Metal5", bottom)
    return top, bottom


def _keep_out(router, area):
    """Lower metals kept off area, so that no searched wire crosses a cell or a plate."""
    for layer in LOW:
        router.shape(None, layer, area)


def _resistor(canvas, router, resistor, x, y, low_net, high_net):
    """Places an rppd at (x, y) and pins both heads; returns the grid row of each head's tab."""
    canvas.place(resistor.cell, x, y)
    low, high = (head.moved(x, y) for head in resistor.heads)
    router.shape(None, "Metal1", box(x, y + BODY_KEEP, x + resistor.width, y + resistor.length - BODY_KEEP))
    return head_pin(router, low, low_net, -1), head_pin(router, high, high_net, 1)


def _replica(canvas, router, device, x, y):
    """Diode-connected NMOS at (x, y) in a substrate ring; returns the ring."""
    canvas.place(device.cell, x, y)
    top = y + device.finger_width
    strips = [strip.moved(x, y) for strip in boxes(device.cell, "Metal1")]
    router.shape("vss", "Metal1", strips[0])
    router.shape("vbias", "Metal1", strips[1])

    # gate bar joined to the drain
    bar = gate_bar(router, device, x, top, 1, "vbias")
    router.wire("vbias", "Metal1", box(bar.left, bar.bottom, strips[1].right, bar.top))
    column = router.wire("vbias", "Metal1", box(strips[1].left, strips[1].bottom, strips[1].right, bar.top))
    router.pin("vbias", "Metal1", column)

    inner = box(x, y - GATE_ENDCAP, x + device.width, bar.top).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = substrate_ring(canvas, inner)
    register(router, ring)
    router.wire("vss", "Metal1", box(ring.left.right - 0.01, y + 0.10, strips[0].right, top - 0.10))
    return ring


# ------------------------------------------------------------------------------
# mixer
# ------------------------------------------------------------------------------

def mixer(layout, design):
    sizes = design["mixer"]
    gm_cell = mixer_gm(layout, design)
    switch_cell = mixer_switch(layout, design)
    load_cell = mixer_load(layout, design)

    cell = layout.create_cell("mixer")
    canvas = Canvas(cell)
    pitch = Router(canvas, box(0, 0, 1, 1), layers=ROUTED).pitch_um
    grid = Grid(pitch)

    coupling = Capacitor(layout, sizes["cc"]["w_um"], sizes["cc"]["l_um"])
    lo_coupling = Capacitor(layout, sizes["clo"]["w_um"], sizes["clo"]["l_um"])
    source_resistor = Resistor(layout, sizes["rb"]["w_um"], sizes["rb"]["l_um"])
    gate_resistor = Resistor(layout, sizes["rg"]["w_um"], sizes["rg"]["l_um"])
    replica_resistor = Resistor(layout, sizes["rrep"]["w_um"], sizes["rrep"]["l_um"])
    nrep = sizes["nrep"]
    replica = Mos(layout, "nmos", round(nrep["w_um"] / nrep["ng"], 2), nrep["l_um"], nrep["ng"])
    if nrep["ng"] != 1:
        raise LayoutError(f"the replica is drawn with one finger, not {nrep['ng']}")

    # --------------------------------------------------------------------------
    # Floorplan from the bottom: transconductor, coupling, quad, load pair
    # --------------------------------------------------------------------------

    gm_box = gm_cell.dbbox()
    gm_y = grid.y(PAD_ROWS + 3) + HEAD_OFFSET - gm_box.bottom
    gm_top = gm_y + gm_box.top
    gm_plate = gm_cell.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    metal5 = METAL5_PAD / 2
    stack_row = grid.row(max(gm_top + metal5 + SPACE5, gm_y + gm_plate.top + SPACE_TOP + WIDTH_TOP / 2))
    stack_top = grid.y(stack_row + RF_SPAN - 1) + metal5

    # coupling plates: bottom edge clear of the stack pads, top edge just above a grid row
    below = coupling.bottom_plate.bottom
    above = coupling.bottom_plate.top
    plate_row = grid.row(stack_top + SPACE5 + (above - below) - TOUCH)
    cc_y = grid.y(plate_row) + TOUCH - above
    cc_width = sizes["cc"]["w_um"]
    cc_left = -CC_AXIS - cc_width

    # source resistors above the plates, quad above them
    tab_row = plate_row + 1
    rb_y = grid.y(tab_row) + HEAD_LIFT - source_resistor.heads[0].bottom
    rb_column = grid.column(-CC_AXIS - RB_OFFSET)
    rb_x = grid.x(rb_column) - (source_resistor.heads[0].left + source_resistor.heads[0].right) / 2
    rb_top = rb_y + source_resistor.heads[1].top + pitch

    labels = _child_labels(switch_cell)
    quad_box = switch_cell.dbbox()
    quad_dx = -(labels["src_p"].y + labels["src_n"].y) / 2
    if abs((quad_dx / pitch + 0.5) - round(quad_dx / pitch + 0.5)) > 1e-6:
        raise LayoutError("the source ports of the quad do not straddle the axis on the grid")
    quad_dy = grid.y(grid.row(rb_top + QUAD_SPACE - quad_box.left))
    quad_trans = pya.DTrans(pya.DTrans.M45, pya.DVector(snap(quad_dx), snap(quad_dy)))
    quad_left, quad_bottom = quad_box.bottom + quad_dx, quad_box.left + quad_dy
    quad_right, quad_top = quad_box.top + quad_dx, quad_box.right + quad_dy

    load_box = load_cell.dbbox()
    load_dx = grid.x(round(-(load_box.left + load_box.right) / 2 / pitch - 0.5))
    load_dy = grid.y(grid.row(quad_top + LOAD_ROWS * pitch - load_box.bottom))
    load_top = load_dy + load_box.top

    # gate resistors, LO capacitors and replica on the right of the quad
    rg_first = grid.column(quad_right + COLUMN_SPACE - gate_resistor.bbox.left)
    rg_columns = (rg_first, rg_first + math.ceil((gate_resistor.bbox.width() + RESISTOR_SPACE) / pitch))
    rg_xs = [grid.x(k) - (gate_resistor.heads[0].left + gate_resistor.heads[0].right) / 2 for k in rg_columns]
    rg_y = grid.y(grid.row(quad_bottom)) + HEAD_LIFT - gate_resistor.heads[0].bottom

    clo_left = rg_xs[1] + gate_resistor.bbox.right + PLATE_SPACE - lo_coupling.bottom_plate.left
    clo_low = cc_y + above + PLATE_SPACE - lo_coupling.bottom_plate.bottom
    clo_high = clo_low + lo_coupling.bottom_plate.height() + PLATE_SPACE
    clo_top = clo_high + lo_coupling.bottom_plate.top

    rrep_column = rg_columns[0]
    rrep_x = grid.x(rrep_column) - (replica_resistor.heads[0].left + replica_resistor.heads[0].right) / 2
    rrep_y = grid.y(grid.row(clo_top + PLATE_SPACE)) + HEAD_LIFT - replica_resistor.heads[0].bottom
    nrep_column = rg_columns[1] + 3
    nrep_x = grid.x(nrep_column) - (replica.strips[1])
    nrep_y = grid.y(grid.row(clo_top + PLATE_SPACE + REPLICA_LIFT)) - pitch / 2

    right = max(clo_left + lo_coupling.bottom_plate.right, nrep_x + replica.width + REPLICA_REACH)
    top = max(load_top, rrep_y + replica_resistor.bbox.top, nrep_y + replica.finger_width + REPLICA_REACH)

    # --------------------------------------------------------------------------
    # Router over the whole cell
    # --------------------------------------------------------------------------

    # the supply ports on the left take SUPPLY_SPAN columns beyond the coupling plates
    left_columns = math.ceil((-cc_left - below + EDGE + (SUPPLY_SPAN + 1) * pitch) / pitch)
    columns = math.ceil((right + EDGE + 3 * pitch) / pitch)
    rows = grid.row(top + EDGE) + PORT_ROWS + 2
    router = Router(canvas, box(grid.x(-left_columns - 1), 0, grid.x(columns + 1), grid.y(rows)), layers=ROUTED)
    lo_column = grid.column(clo_left + lo_coupling.bottom_plate.right + SPACE5 + METAL5_PAD / 2)

    gm = Child(gm_cell, pya.DTrans(pya.DVector(0, snap(gm_y))), GM_NETS, router, canvas)
    quad = Child(switch_cell, quad_trans, SWITCH_NETS, router, canvas)
    load = Child(load_cell, pya.DTrans(pya.DVector(snap(load_dx), snap(load_dy))), LOAD_NETS, router, canvas)

    plates = {}
    for half, (x, top_net, bottom_net) in (("n", (cc_left, "gm_n", "src_n")), ("p", (CC_AXIS, "gm_p", "src_p"))):
        plates[half] = _capacitor(canvas, router, coupling, x, cc_y, top_net, bottom_net)
    lo_plates = {"p": _capacitor(canvas, router, lo_coupling, clo_left, clo_low, "lo_p", "gate_p"),
                 "n": _capacitor(canvas, router, lo_coupling, clo_left, clo_high, "lo_n", "gate_n")}

    # --------------------------------------------------------------------------
    # RF half, drawn on the left and mirrored
    # --------------------------------------------------------------------------

    # RF pads under the transconductor
    _, rf_line = gm.label("rf_p")
    rf_column = grid.column(rf_line.left + router.half("Metal3"))
    rf_path = [("Metal3", grid.x(rf_column), grid.y(PAD_ROWS)),
               ("Metal3", grid.x(rf_column), grid.y(grid.row(rf_line.bottom + router.half("Metal3"))))]

    # transconductor output up to the top plate
    _, out_line = gm.label("gm_n")
    out_column = grid.column(out_line.left + router.half("Metal3"))
    out_x = grid.x(out_column)
    inside = math.floor((out_line.top - router.half("Metal3")) / pitch)
    out_path = [("Metal3", out_x, grid.y(inside)), ("Metal3", out_x, grid.y(stack_row))]
    stack_path = [("Metal3", out_x, grid.y(stack_row)), ("Metal4", out_x, grid.y(stack_row)),
                  ("Metal5", out_x, grid.y(stack_row))]
    reach = router.half("TopMetal1")

    # source plate up to the quad
    _, source_pin = quad.label("src_n")
    source_x = grid.x(grid.column(source_pin.left + router.half("Metal4")))
    source_row = grid.row(source_pin.bottom + router.half("Metal4"))
    plate_x = grid.x(grid.column(plates["n"][1].right - PLATE_REACH))
    source_path = [("Metal4", source_x, grid.y(source_row)), ("Metal4", source_x, grid.y(plate_row)),
                   ("Metal5", source_x, grid.y(plate_row)), ("Metal5", min(source_x, plate_x), grid.y(plate_row))]

    # source resistor: plate below, quad ring above
    rb_rows = {}
    for half, sign in (("n", 1), ("p", -1)):
        x = rb_x if sign > 0 else -rb_x - sizes["rb"]["w_um"]
        rb_rows[half] = _resistor(canvas, router, source_resistor, x, rb_y, "src_" + half, "vss")
    rb_x_node = grid.x(rb_column)
    ring_row = _ring_row(quad, grid, router)
    rb_path = [("Metal1", rb_x_node, grid.y(rb_rows["n"][0])), ("Metal2", rb_x_node, grid.y(rb_rows["n"][0])),
               ("Metal3", rb_x_node, grid.y(rb_rows["n"][0])), ("Metal4", rb_x_node, grid.y(rb_rows["n"][0])),
               ("Metal5", rb_x_node, grid.y(rb_rows["n"][0])), ("Metal5", rb_x_node, grid.y(plate_row))]
    ground_path = [("Metal1", rb_x_node, grid.y(rb_rows["n"][1])), ("Metal2", rb_x_node, grid.y(rb_rows["n"][1])),
                   ("Metal2", rb_x_node, grid.y(ring_row))]

    for half, mirror in (("n", False), ("p", True)):
        def drawn(points, span=1):
            return _mirrored(points, span, pitch) if mirror else points

        rf = "rf_" + ("p" if half == "n" else "n")
        router.path(rf, drawn(rf_path))
        pad = drawn(rf_path)[0]
        canvas.label("Metal3", rf, pad[1], pad[2])
        gm.pin(router, rf)

        gm_net, source_net = "gm_" + half, "src_" + half
        router.path(gm_net, drawn(out_path, RF_SPAN), span=RF_SPAN)
        router.path(gm_net, drawn(stack_path, RF_SPAN), span=RF_SPAN)
        _, stack_x, stack_y = drawn(stack_path, RF_SPAN)[-1]
        pad = router.extent("Metal5", stack_x, stack_y, RF_SPAN)
        router.cuts(gm_net, "TopVia1", pad, TOPVIA1_BELOW)
        lift = TOPVIA1_ABOVE - TOPVIA1_BELOW
        router.wire(gm_net, "TopMetal1", box(pad.left - lift, pad.bottom - lift, pad.right + lift,
                                             plates[half][0].bottom + 1.0))
        gm.pin(router, gm_net)
        router.pin(gm_net, "TopMetal1", plates[half][0])

        router.path(source_net, drawn(source_path, SPAN), span=SPAN)
        # Metal5 over the whole source line, stitched down, for more Via4 than one block holds
        upper, lower = drawn(source_path, SPAN)[:2]
        router.path(source_net, [("Metal5",) + lower[1:], ("Metal5",) + upper[1:]], span=SPAN)
        line = router.extent("Metal4", *lower[1:], SPAN) + router.extent("Metal4", *upper[1:], SPAN)
        router.stitch(source_net, "Metal4", line)
        router.path(source_net, drawn(rb_path))
        for net, (layer, x, y) in ((gm_net, drawn(stack_path, RF_SPAN)[1]), (source_net, drawn(rb_path)[3])):
            canvas.label(layer, net, x, y)
        router.path("vss", drawn(ground_path))
        quad.pin(router, source_net)
        router.pin(source_net, "Metal5", plates[half][1])

    # --------------------------------------------------------------------------
    # Supply and ground out of the transconductor, then the keep-outs
    # --------------------------------------------------------------------------

    # supply trunk from the port at the left edge to the escape over the head
    left_column = -left_columns + 1
    _, head = gm.label("vdd")
    head_column = grid.column(head.center().x - router.half("Metal2"))
    escape_row = grid.row(gm_top + KEEP_REACH)
    router.path("vdd", [("Metal2", grid.x(head_column), grid.y(grid.row(head.bottom))),
                        ("Metal2", grid.x(head_column), grid.y(escape_row))], span=SUPPLY_SPAN)
    trunks = {"vdd": (escape_row, head_column)}

    # ground trunk from the port to the left side of the substrate ring
    side = gm.side("vss", "Metal2")
    trunks["vss"] = (grid.row((side.bottom + side.top) / 2), grid.column(side.left + router.half("Metal2")))

    ports = {}
    for net, (row, column) in trunks.items():
        router.path(net, [("Metal2", grid.x(left_column), grid.y(row)),
                          ("Metal2", grid.x(column - SUPPLY_SPAN + 1), grid.y(row))], span=SUPPLY_SPAN)
        ports[net] = router.extent("Metal2", grid.x(left_column), grid.y(row), SUPPLY_SPAN)
        canvas.label("Metal2", net, ports[net].center().x, ports[net].center().y)
        router.pin(net, "Metal2", ports[net])

    _keep_out(router, box(-gm_box.right, gm_y + gm_box.bottom, gm_box.right, gm_top))
    _keep_out(router, box(cc_left + below + PLATE_KEEP, cc_y + below + PLATE_KEEP,
                          CC_AXIS + cc_width - below - PLATE_KEEP, cc_y + above - PLATE_KEEP))
    for half in ("p", "n"):
        _keep_out(router, lo_plates[half][1].enlarged(-PLATE_KEEP, -PLATE_KEEP))
    for child in (quad, load):
        _keep_out(router, _ring_inside(child).enlarged(-RING_KEEP, -RING_KEEP))

    # --------------------------------------------------------------------------
    # LO side
    # --------------------------------------------------------------------------

    # inner nets that the benches probe are labelled in the top cell
    for half, x in zip(("p", "n"), rg_xs):
        low_row, high_row = _resistor(canvas, router, gate_resistor, x, rg_y, "gate_" + half, "vbias")
        canvas.label("Metal1", "gate_" + half, x + gate_resistor.width / 2, grid.y(low_row))
    canvas.label("Metal1", "vbias", x + gate_resistor.width / 2, grid.y(high_row))
    _resistor(canvas, router, replica_resistor, rrep_x, rrep_y, "vbias", "vdd")
    ring = _replica(canvas, router, replica, nrep_x, nrep_y)

    lo_x = grid.x(lo_column)
    for half in ("p", "n"):
        top_plate, bottom_plate = lo_plates[half]
        net = "lo_" + half
        row = grid.row((top_plate.bottom + top_plate.top) / 2)
        inside_x = grid.x(grid.column(top_plate.right - 2 * reach))
        router.wire(net, "TopMetal1", box(inside_x - reach, grid.y(row) - reach, lo_x + reach, grid.y(row) + reach))
        router.path(net, [("TopMetal1", lo_x, grid.y(row)), ("Metal5", lo_x, grid.y(row)),
                          ("Metal4", lo_x, grid.y(row))])
        canvas.label("Metal4", net, lo_x, grid.y(row))
        router.pin(net, "TopMetal1", top_plate)
        router.pin(net, "Metal4", router.extent("Metal4", lo_x, grid.y(row)))

        gate = "gate_" + half
        quad.pin(router, gate)
        router.pin(gate, "Metal5", bottom_plate)
        router.route(gate, layers=GATE)

    router.route("vbias", layers=LOW)

    # --------------------------------------------------------------------------
    # IF, supply and ground to their ports
    # --------------------------------------------------------------------------

    port_row = rows - PORT_ROWS - 1
    for net in ("if_n", "if_p"):
        _, trunk = quad.label(net)
        anchor = grid.x(grid.column(trunk.left + router.half("Metal3")))
        area = router.extent("Metal3", anchor, grid.y(port_row), SPAN)
        router.wire(net, "Metal3", area)
        router.pin(net, "Metal3", area)
        canvas.label("Metal3", net, anchor + pitch / 2, grid.y(port_row) + pitch / 2)
        quad.pin(router, net)
        load.pin(router, net)
        router.route(net, span=SPAN, layers=LOW)

    load.pin(router, "vdd")
    router.route("vdd", span=SUPPLY_SPAN, layers=LOW)

    for child in (quad, load):
        router.pin("vss", "Metal2", child.side("vss", "Metal2"))
    router.pin("vss", "Metal2", ring.left)
    router.route("vss", span=SUPPLY_SPAN, layers=LOW)

    # the trunks into the transconductor were drawn first; the final check holds them too
    gm.pin(router, "vdd")
    router.pin("vss", "Metal2", side)

    router.finish()
    return cell


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _child_labels(cell):
    layout = cell.layout()
    found = {}
    for layer in STACK:
        index = layout.find_layer(LAYERS[layer][0], LABEL_PURPOSE)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                found[text.string] = pya.DPoint(text.x, text.y)
            shapes.next()
    return found


def _ring_inside(child):
    """The inner edge of the ring of a cell, from its ground pieces on Metal2."""
    pieces = [area for layer, area in child.pieces.get("vss", []) if layer == "Metal2"]
    if not pieces:
        raise LayoutError(f"{child.cell.name} has no vss on Metal2, where its ring should be")
    outer = pieces[0]
    for area in pieces[1:]:
        outer = outer + area
    return outer.enlarged(-RING_WIDTH, -RING_WIDTH)


def _ring_row(quad, grid, router):
    """A grid row inside the bottom side of the quad's ring."""
    pieces = [area for layer, area in quad.pieces.get("vss", []) if layer == "Metal2"]
    if not pieces:
        raise LayoutError(f"{quad.cell.name} has no vss on Metal2, where its ring should be")
    bottom = min(area.bottom for area in pieces)
    side = max((area for area in pieces if abs(area.bottom - bottom) < 1e-6), key=lambda area: area.width())
    row = grid.row(side.bottom + router.half("Metal2"))
    if grid.y(row) + router.half("Metal2") > side.top + 1e-6:
        raise LayoutError("no grid row fits inside the bottom side of the quad's ring")
    return row
