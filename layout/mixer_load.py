# ==============================================================================
# mixer_load.py    Load pair in common centroid with dummies
# ==============================================================================

import math

from .draw import Canvas, box, snap
from .guard import PSD_OVERHANG, RING_WIDTH, register, substrate_ring
from .pcells import Resistor
from .placement import Template, place
from .router import Router, head_pin

# Segments pa, na, nb and pb of cells/mixer_load.spice, between two dummies
ORDER = "pnnp"
NETS  = {"p": "if_p", "n": "if_n"}

RESISTOR_SPACE = 0.60      # between the drawn extents of neighbouring segments
BODY_KEEP      = 0.40      # Metal1 kept off the body this far in from each end
CHANNEL_ROWS   = 6         # grid rows below and above the segments for the wiring
RING_CLEARANCE = 0.60
PORT_REACH     = 1.00
EDGE           = 0.50
SPAN           = 2         # the IF and supply wires carry the pair current


def mixer_load(layout, design):
    sizes = design["load"]["rl"]
    resistor = Resistor(layout, sizes["w_um"], sizes["l_um"])
    template = Template(sizes["w_um"], sizes["l_um"], [(0.0, 0.0, sizes["w_um"], sizes["l_um"])])

    cell = layout.create_cell("mixer_load")
    canvas = Canvas(cell)
    slots = len(ORDER) + 2

    probe = Router(canvas, box(0, 0, 1, 1))
    pitch = probe.pitch_um
    tracks = math.ceil((resistor.bbox.width() + RESISTOR_SPACE) / pitch)
    slot = round(tracks * pitch, 4)
    reach = RING_CLEARANCE + RING_WIDTH + PSD_OVERHANG + PORT_REACH + EDGE + 1.0
    margin = math.ceil(reach / pitch) + CHANNEL_ROWS
    height = (2 * margin + 1) * pitch + sizes["l_um"] + 2
    router = Router(canvas, box(0, 0, (2 * margin + slots * tracks) * pitch, height))

    # bottom head centred on a grid row
    low_head, high_head = resistor.heads
    row = margin
    y = snap(router.y(row) - (low_head.bottom + low_head.top) / 2)
    left = snap(router.x(margin) - pitch / 2)
    placement = place(ORDER, template, template, slot, 0.0, origin=(left, y))

    content = placement.extent()
    content = box(content[0] - (slot - sizes["w_um"]) / 2, router.y(row - CHANNEL_ROWS) - router.half("Metal2"),
                  content[2] + (slot - sizes["w_um"]) / 2, y + high_head.top + CHANNEL_ROWS * pitch)
    ring = substrate_ring(canvas, content.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    register(router, ring)
    for side in ring.sides():
        router.pin("vss", "Metal1", side)

    # segments with their heads, Metal1 kept off their bodies
    heads = {}
    for name, placed in sorted(placement.units.items()):
        canvas.place(resistor.cell, placed.x, placed.y)
        ends = ("vss", "vss") if placed.symbol is None else (NETS[placed.symbol], "vdd")
        heads[name] = [head_pin(router, head.moved(placed.x, placed.y), net, outward)
                       for head, net, outward in zip((low_head, high_head), ends, (-1, 1))]
        router.shape(None, "Metal1", box(placed.x, placed.y + BODY_KEEP,
                                         placed.x + sizes["w_um"], placed.y + sizes["l_um"] - BODY_KEEP))

    # supply trunk over the upper heads, IF trunks below the lower heads
    def column(name):
        return router.x(round(router.column_of(placement.units[name].x + sizes["w_um"] / 2 - pitch / 2)))

    top_row = heads["pa"][1]
    router.path("vdd", [("Metal2", column("pa"), router.y(top_row)), ("Metal2", column("pb"), router.y(top_row))],
                span=SPAN)
    trunks = {"if_n": (row - 3, ("na", "nb")), "if_p": (row - 6, ("pa", "pb"))}
    for net, (trunk, (first, last)) in trunks.items():
        router.path(net, [("Metal2", column(first), router.y(trunk)), ("Metal2", column(last), router.y(trunk))],
                    span=SPAN)
    for name in ("pa", "na", "nb", "pb"):
        x = column(name)
        net = NETS[name[0]]
        router.path("vdd", [("Metal1", x, router.y(top_row)), ("Metal2", x, router.y(top_row))], span=SPAN)
        trunk = trunks[net][0]
        # a block of two rows spans upward from its anchor, so the stub starts a row under the head
        router.path(net, [("Metal1", x, router.y(heads[name][0] - 1)), ("Metal1", x, router.y(trunk)),
                          ("Metal2", x, router.y(trunk))], span=SPAN)
        router.pin(net, "Metal2", router.extent("Metal2", x, router.y(trunk), SPAN))
    router.pin("vdd", "Metal2", router.extent("Metal2", column("pa"), router.y(top_row), SPAN)
               + router.extent("Metal2", column("pb"), router.y(top_row), SPAN))

    # ports outside the ring, joined by the search
    centre = (column("na") + column("nb")) / 2
    ports = {"vdd": (centre, ring.edge.top + PORT_REACH),
             "if_p": (column("pa"), ring.edge.bottom - PORT_REACH),
             "if_n": (column("na"), ring.edge.bottom - PORT_REACH)}
    for net, (x, level) in ports.items():
        x = router.x(round(router.column_of(x)))
        j = math.ceil(level / pitch) if level > y else math.floor(level / pitch) - SPAN + 1
        area = router.extent("Metal3", x, router.y(j), SPAN)
        router.wire(net, "Metal3", area)
        router.pin(net, "Metal3", area)
        canvas.label("Metal3", net, x + pitch * (SPAN - 1) / 2, router.y(j) + pitch * (SPAN - 1) / 2)

    router.route("vss")
    for net in ("vdd", "if_p", "if_n"):
        router.route(net, span=SPAN)
    router.finish()
    canvas.label("Metal2", "vss", ring.bottom.center().x, ring.bottom.center().y)
    return cell

