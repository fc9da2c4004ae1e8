# ==============================================================================
# gds_cases.py    Small generated layouts for the own layout checks
# ==============================================================================

import klayout.db as db

from checks.gds import LABEL_PURPOSE, LAYERS

CONTACT = 0.16


class Drawing:
    """One cell drawn in um on the kit's layers."""

    def __init__(self, name="sample"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contact(self, x, y):
        half = CONTACT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def write(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def pad(drawing, x, y, net):
    """Contact, Metal1 and label of a net at a point."""
    drawing.contact(x, y)
    drawing.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.label("Metal1", net, x, y)


def nmos_row(drawing, x, y, gates, diffusions, width=2.0, length=0.13, pitch=0.8):
    """One Activ row with a gate finger per entry of gates and a net per diffusion between and beside them."""
    assert len(diffusions) == len(gates) + 1
    space = pitch - length
    drawing.box("Activ", x, y, x + len(gates) * pitch + space, y + width)
    for k, gate in enumerate(gates):
        left = x + k * pitch + space
        drawing.box("GatPoly", left, y - 0.18, left + length, y + width + 0.6)
        drawing.box("GatPoly", left - 0.1, y + width + 0.3, left + length + 0.1, y + width + 0.6)
        pad(drawing, left + length / 2, y + width + 0.45, gate)
    for k, net in enumerate(diffusions):
        pad(drawing, x + k * pitch + space / 2, y + width / 2, net)


def resistor(drawing, x, y, low, high, width=1.0, length=4.0):
    """An rppd segment: PolyRes body between two GatPoly heads, each with a contact and a net."""
    drawing.box("PolyRes", x, y, x + width, y + length)
    drawing.box("pSD", x - 0.2, y - 0.6, x + width + 0.2, y + length + 0.6)
    drawing.box("GatPoly", x, y - 0.5, x + width, y)
    drawing.box("GatPoly", x, y + length, x + width, y + length + 0.5)
    pad(drawing, x + width / 2, y - 0.25, low)
    pad(drawing, x + width / 2, y + length + 0.25, high)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def ring(drawing, left, bottom, right, top, kind="substrate", width=0.8, gap=None, metal_gap=None,
         pitch=0.34, bottom_contacts=None):
    """A tap ring of Activ, contacts and Metal1, with an optional cut of gap um in its diffusion or its Metal1.

    The contacts run along the middle of the ring at pitch from its corners;
    bottom_contacts replaces those of the bottom side by centres in x.
    """
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    middle = (left + right) / 2
    for layer, cut in (("Activ", gap), ("Metal1", metal_gap)):
        for k, side in enumerate(sides):
            if cut is not None and k == 0:
                drawing.box(layer, side[0], side[1], middle, side[3])
                drawing.box(layer, middle + cut, side[1], side[2], side[3])
            else:
                drawing.box(layer, *side)
    if kind == "substrate":
        for side in sides:
            drawing.box("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    else:
        drawing.box("NWell", left - 0.31, bottom - 0.31, right + 0.31, top + 0.31)

    # contacts on the centre line
    low, high = left + width / 2, right - width / 2
    count = round((high - low) / pitch)
    along = [round(low + k * pitch, 4) for k in range(count + 1)]
    lines = (bottom + width / 2, top - width / 2)
    for x in (bottom_contacts if bottom_contacts is not None else along):
        drawing.contact(x, lines[0])
    for x in along:
        drawing.contact(x, lines[1])
    rows = [round(lines[0] + k * pitch, 4) for k in range(1, round((lines[1] - lines[0]) / pitch))]
    for y in rows:
        drawing.contact(low, y)
        drawing.contact(high, y)
    return along
