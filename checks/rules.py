# ==============================================================================
# rules.py    Own measure of LU.b and the wide-metal spacing
# ==============================================================================

import math
import sys

import klayout.db as db

from .gds import Cell, CheckError, polygons, run, where

LU_B     = 20.0     # um, N+ outside the N-well to the nearest substrate tie
ARC      = 64       # segments of a quarter circle, vertices on the circle
SEARCH   = 1.0      # um beyond each space limit, for the least space reported
FARTHEST = 1000.0   # um, search bound of the largest distance to a tie

# Space beside a wide line: (width above, parallel run above, least space) in um
WIDE = {
    "Metal1":    ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60)),
    "Metal2":    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal3":    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal4":    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal5":    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "TopMetal2": ((5.00, 50.0, 5.00),),
}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def rounded(box, radius):
    """Points within radius of box, as a polygon whose corner arcs have their vertices on the circle."""
    if radius == 0:
        return db.Polygon(box)
    points = []
    corners = ((box.right, box.top, 0), (box.left, box.top, 90),
               (box.left, box.bottom, 180), (box.right, box.bottom, 270))
    for x, y, start in corners:
        for k in range(ARC + 1):
            angle = math.radians(start + 90 * k / ARC)
            points.append(db.Point(x + round(radius * math.cos(angle)), y + round(radius * math.sin(angle))))
    return db.Polygon(points)


class Ties:
    """Substrate ties as rectangles, grown to a distance on demand."""

    def __init__(self, cell, ties):
        self.boxes = []
        for polygon in polygons(ties):
            for piece in polygon.decompose_trapezoids():
                if not piece.is_box():
                    x, y = cell.point_um(piece.bbox().left, piece.bbox().bottom)
                    raise CheckError(f"cell {cell.name}: the substrate tie at ({x:.3f}, {y:.3f}) is not Manhattan")
                self.boxes.append(piece.bbox())

    def within(self, radius):
        return db.Region([rounded(box, radius) for box in self.boxes])


def latchup(cell):
    activ, psd, nwell = cell.region("Activ"), cell.region("pSD"), cell.region("NWell")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cell.region("Cont"))
    record = {"rule": "LU.b", "limit_um": LU_B, "nplus_areas": len(polygons(nplus)), "ties": len(polygons(ties))}

    if nplus.is_empty():
        record["largest_um"] = None
        return ["LU.b: no N+ area outside an N-well"], [], record
    if ties.is_empty():
        record["largest_um"] = None
        return [], [f"LU.b: N+ at {where(cell, nplus)} and no substrate tie in the cell"], record

    grown = Ties(cell, ties)
    limit = cell.to_dbu(LU_B)
    beyond = nplus - grown.within(limit)

    # largest distance by bisection on the grown ties, to one dbu
    low, high = -1, limit
    if not beyond.is_empty():
        high = cell.to_dbu(FARTHEST)
        if not (nplus - grown.within(high)).is_empty():
            raise CheckError(f"cell {cell.name}: N+ lies over {FARTHEST:g} um from every substrate tie")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown.within(middle)).is_empty():
            high = middle
        else:
            low = middle
    record["largest_um"] = cell.from_dbu(high)

    line = f"LU.b: N+ lies at most {cell.from_dbu(high):.3f} um from a substrate tie, limit {LU_B:g} um"
    if beyond.is_empty():
        return [line], [], record
    return [line], [f"LU.b: N+ at {where(cell, beyond)} lies over {LU_B:g} um from every substrate tie "
                    f"({cell.from_dbu(high):.3f} um)"], record


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def _run(part, other):
    """Length of part over which other faces it, measured along part."""
    dx, dy = part.dx(), part.dy()
    length = math.hypot(dx, dy)
    ends = [((point.x - part.p1.x) * dx + (point.y - part.p1.y) * dy) / length for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_space(cell, metal, width, run, space):
    """Spaces in dbu beside a part of metal wider than width over a parallel run above run, each with its box.

    Only spaces under the limit plus SEARCH are measured, so an empty list means none that near.
    """
    half = cell.to_dbu(width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    edges = wide.edges()
    longer = cell.to_dbu(run)

    found = []
    pairs = metal.space_check(cell.to_dbu(space + SEARCH), False, db.Metrics.Projection, None, None, None)
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(_run(part, far) > longer for part in (db.Edges(near) & edges).each()):
                found.append((pair.distance(), pair.bbox()))
                break
    return sorted(found, key=lambda item: (item[0], item[1].left, item[1].bottom))


def spacing(cell):
    lines, problems, records = [], [], []
    for layer, rules in WIDE.items():
        metal = cell.region(layer)
        if metal.is_empty():
            lines.append(f"{layer}: not drawn")
            records.append({"layer": layer, "drawn": False})
            continue
        for width, run, space in rules:
            found = wide_space(cell, metal, width, run, space)
            least = found[0][0] if found else None
            record = {"layer": layer, "drawn": True, "width_um": width, "run_um": run, "limit_um": space,
                      "least_um": None if least is None else cell.from_dbu(least)}
            records.append(record)
            rule = f"{layer} beside a line wider than {width:g} um over a run above {run:g} um"
            if least is None:
                lines.append(f"{rule}: no space under {space + SEARCH:g} um")
                continue
            lines.append(f"{rule}: least space {cell.from_dbu(least):.3f} um, limit {space:g} um")
            under = db.Region([box for distance, box in found if distance < cell.to_dbu(space)])
            if not under.is_empty():
                problems.append(f"{rule}: space {cell.from_dbu(least):.3f} um, limit {space:g} um, "
                                f"at {where(cell, under, 8)}")
    return lines, problems, records


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def check(path, name):
    cell = Cell(path, name)
    cell.require("Activ", "Metal1")
    lines, problems, latch = latchup(cell)
    space_lines, space_problems, spaces = spacing(cell)
    return {"cell": name, "gds": str(path), "latchup": latch, "spacing": spaces,
            "lines": lines + space_lines, "problems": problems + space_problems}


def main(argv=None):
    return run("rules", check, argv)


if __name__ == "__main__":
    sys.exit(main())
