# ==============================================================================
# pcells.py    Kit PCell instances and their drawn geometry
# ==============================================================================

import pya

from .draw import LayoutError
from .kit import LAYERS

LIBRARY = "SG13_dev"


def micron(value):
    return f"{round(value, 4):g}u"


def library():
    found = pya.Library.library_by_name(LIBRARY)
    if found is None:
        raise LayoutError(f"the {LIBRARY} PCell library is not registered; "
                          "run klayout with KLAYOUT_PATH set to the kit's libs.tech/klayout")
    return found


def create(layout, name, params):
    library()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise LayoutError(f"{LIBRARY} has no PCell {name}")
    return cell


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon():
            found.add(shape.dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda each: (each.left, each.bottom))


def extent(cell, layer):
    layout = cell.layout()
    return cell.dbbox_per_layer(layout.layer(*LAYERS[layer]))


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

class Mos:
    """One PCell row of fingers: Activ from x 0 and y 0, fingers along y."""

    def __init__(self, layout, kind, finger_width, length, fingers):
        self.kind = kind
        self.finger_width = finger_width
        self.length = length
        self.fingers = fingers
        params = {"w": micron(finger_width * fingers), "l": micron(length), "ng": str(fingers)}
        self.cell = create(layout, kind, params)

        self.activ = extent(self.cell, "Activ")
        self.gates = sorted({(gate.left, gate.right) for gate in boxes(self.cell, "GatPoly")})
        strips = sorted({(strip.left, strip.right) for strip in boxes(self.cell, "Metal1")})
        self.strips = [round((left + right) / 2, 4) for left, right in strips]
        contacts = boxes(self.cell, "Cont")

        drawn = abs(self.activ.height() - finger_width) < 1e-6 and abs(self.activ.left) < 1e-6
        if not drawn or len(self.gates) != fingers or len(self.strips) != fingers + 1 or not contacts:
            raise LayoutError(f"the {kind} PCell drew a broken device for w={params['w']} "
                              f"l={params['l']} ng={fingers}")

    @property
    def width(self):
        return self.activ.width()

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def gate_centres(self):
        return [round((left + right) / 2, 4) for left, right in self.gates]


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

class Resistor:
    """An rppd: body along y from 0 to its length, a contact head at each end."""

    def __init__(self, layout, width, length):
        self.width = width
        self.length = length
        self.cell = create(layout, "rppd", {"w": micron(width), "l": micron(length), "b": "0"})
        heads = {(head.left, head.bottom, head.right, head.top) for head in boxes(self.cell, "Metal1")}
        heads = sorted(heads, key=lambda each: each[1])
        if len(heads) != 2:
            raise LayoutError(f"the rppd PCell drew {len(heads)} heads for w={micron(width)} l={micron(length)}")
        self.heads = [pya.DBox(*head) for head in heads]
        self.bbox = self.cell.dbbox()


class Capacitor:
    """A cmim: MIM from (0, 0) to (width, length) under its TopMetal1 plate."""

    def __init__(self, layout, width, length):
        self.width = width
        self.length = length
        self.cell = create(layout, "cmim", {"w": micron(width), "l": micron(length)})
        self.mim = extent(self.cell, "MIM")
        self.bottom_plate = extent(self.cell, "Metal5")
        self.top_plate = extent(self.cell, "TopMetal1")
        if abs(self.mim.width() - width) > 1e-6 or abs(self.mim.height() - length) > 1e-6:
            raise LayoutError(f"the cmim PCell drew {self.mim.width():g} x {self.mim.height():g} um "
                              f"for w={micron(width)} l={micron(length)}")
