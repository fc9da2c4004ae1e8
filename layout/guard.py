# ==============================================================================
# guard.py    Substrate and N-well guard rings
# ==============================================================================

from .draw import box, cut_boxes
from .kit import VIA_ENDCAP

RING_WIDTH     = 0.80
CONT_MARGIN    = 0.14
CORNER_SPACE   = 0.13
PSD_OVERHANG   = 0.10
WELL_OVERHANG  = 0.31


class Ring:
    def __init__(self, outer, width):
        self.outer = outer
        self.inner = outer.enlarged(-width, -width)
        left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
        self.bottom = box(left, bottom, right, bottom + width)
        self.top = box(left, top - width, right, top)
        self.left = box(left, bottom, left + width, top)
        self.right = box(right - width, bottom, right, top)

    def sides(self):
        return [self.bottom, self.top, self.left, self.right]

    def cut_areas(self, gap):
        # Side cuts stop short of the corners, which the bottom and top arrays fill.
        width = self.bottom.height()
        return [self.bottom, self.top,
                box(self.left.left, self.left.bottom + width + gap, self.left.right, self.left.top - width - gap),
                box(self.right.left, self.right.bottom + width + gap, self.right.right, self.right.top - width - gap)]


def _tap(canvas, ring):
    for side in ring.sides():
        canvas.box("Activ", side)
        canvas.box("Metal1", side)
        canvas.box("Metal2", side)
    for area in ring.cut_areas(CORNER_SPACE):
        canvas.cuts("Cont", area, CONT_MARGIN)
        canvas.cuts("Via1", area, VIA_ENDCAP)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def substrate_ring(canvas, inner):
    """P+ substrate tie closed around inner, with Metal1 and Metal2 over it."""
    ring = Ring(inner.enlarged(RING_WIDTH, RING_WIDTH), RING_WIDTH)
    _tap(canvas, ring)
    implant = Ring(ring.outer.enlarged(PSD_OVERHANG, PSD_OVERHANG), RING_WIDTH + 2 * PSD_OVERHANG)
    for side in implant.sides():
        canvas.box("pSD", side)
    ring.edge = implant.outer
    return ring


def well_ring(canvas, inner):
    """N+ well tie closed around inner, inside an NWell that covers all of it."""
    ring = Ring(inner.enlarged(RING_WIDTH, RING_WIDTH), RING_WIDTH)
    _tap(canvas, ring)
    ring.edge = ring.outer.enlarged(WELL_OVERHANG, WELL_OVERHANG)
    canvas.box("NWell", ring.edge)
    return ring


def register(router, ring, net="vss"):
    """Hands the ring's metal and cuts to a router as the net's own."""
    for side in ring.sides():
        router.shape(net, "Metal1", side)
        router.shape(net, "Metal2", side)
    for area in ring.cut_areas(CORNER_SPACE):
        for cut in cut_boxes("Via1", area, VIA_ENDCAP):
            router.cut(net, "Via1", cut)
