# ==============================================================================
# draw.py    Canvas, rectangles, cut arrays and labels
# ==============================================================================

import math

import pya

from .kit import CUTS, GRID, LABEL_PURPOSE, LAYERS


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    """Draws into a cell, in um, optionally mirrored at the y axis."""

    def __init__(self, cell, mirrored=False):
        self.cell = cell
        self.layout = cell.layout()
        self.mirrored = mirrored
        self.trans = pya.DTrans(pya.DTrans.M90) if mirrored else pya.DTrans()

    def mirror(self):
        return Canvas(self.cell, not self.mirrored)

    def index(self, layer):
        number, purpose = LAYERS[layer]
        return self.layout.layer(number, purpose)

    def rect(self, layer, left, bottom, right, top):
        box = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} rectangle at ({left:.3f}, {bottom:.3f})")
        self.cell.shapes(self.index(layer)).insert(self.trans * box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, layer, area, margin_x, margin_y=None):
        """Fills area with a centred array of cuts; returns how many."""
        found = cut_boxes(layer, area, margin_x, margin_y)
        for cut in found:
            self.box(layer, cut)
        return len(found)

    def place(self, cell, x, y, flipped=False):
        """Places cell at (x, y), flipped at the x axis first when asked."""
        at = self.trans * pya.DTrans(pya.DTrans.M0 if flipped else pya.DTrans.R0, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), at))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        index = self.layout.layer(number, LABEL_PURPOSE)
        point = self.trans * pya.DPoint(snap(x), snap(y))
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(point.x, point.y)))


def cut_boxes(layer, area, margin_x, margin_y=None):
    """The centred array of cuts that fills area inside its margins."""
    margin_y = margin_x if margin_y is None else margin_y
    size, space, crowded, crowd = CUTS[layer]
    width = area.width() - 2 * margin_x
    height = area.height() - 2 * margin_y

    def count(span, gap):
        return max(0, int(math.floor((span + gap) / (size + gap) + 1e-6)))

    columns, rows = count(width, space), count(height, space)
    gap = space
    if crowd and columns > crowd and rows > crowd:
        gap = crowded
        columns, rows = count(width, gap), count(height, gap)
    if not columns or not rows:
        return []

    left = area.left + snap_down((area.width() - columns * size - (columns - 1) * gap) / 2)
    bottom = area.bottom + snap_down((area.height() - rows * size - (rows - 1) * gap) / 2)
    found = []
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + gap)
            y = bottom + j * (size + gap)
            found.append(box(x, y, x + size, y + size))
    return found


def box(left, bottom, right, top):
    return pya.DBox(snap(left), snap(bottom), snap(right), snap(top))


def overlap(first, second):
    common = first & second
    return None if common.empty() or common.width() <= 0 or common.height() <= 0 else common
