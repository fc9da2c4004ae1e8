# ==============================================================================
# structure.py    Guard-ring closure and common centroid from the GDS
# ==============================================================================

import itertools
import sys

import klayout.db as db

from .gds import GRID, STACK, Cell, CheckError, holes, inner_point, polygons, run, where

STRIP       = 10       # dbu, terminal strip probed beside a gate or a resistor body
BRIDGE      = 1.0      # um, closing that finds an open ring and its gaps
CONTACT_GAP = 1.0      # um, largest gap between neighbouring contacts of a ring

# Matched array of each cell that holds one, by device kind
ARRAYS = {"mixer_switch": "nmos", "mixer_load": "rppd"}

# Device kinds that each kind of ring guards
RINGS = {"substrate": ("nmos",), "well": ("pmos",)}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Finger:
    """One gate finger or resistor body with the nets at its terminals."""

    def __init__(self, kind, polygon, gate, ends):
        self.kind = kind
        self.polygon = polygon
        self.gate = gate
        self.ends = tuple(sorted(ends))
        self.area = polygon.area()
        box = polygon.bbox()
        self.x = (box.left + box.right) / 2
        self.y = (box.bottom + box.top) / 2

    @property
    def name(self):
        nets = "/".join(self.ends)
        return f"{self.kind} {self.gate} {nets}" if self.gate else f"{self.kind} {nets}"

    def dummy(self):
        return len(set(self.ends) | ({self.gate} if self.gate else set())) == 1


def device_regions(cell):
    activ, poly, nwell, psd = (cell.region(layer) for layer in ("Activ", "GatPoly", "NWell", "pSD"))
    gates = activ & poly
    return {"nmos": gates - nwell - psd, "pmos": gates & nwell, "rppd": cell.region("PolyRes")}


def connectivity(cell):
    """Nets of the flattened cell named by the labels on each metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.cell, []))
    activ = l2n.make_layer(cell.index("Activ"), "activ")
    poly = l2n.make_layer(cell.index("GatPoly"), "poly")
    polyres = l2n.make_layer(cell.index("PolyRes"), "polyres")
    diffusion = activ - poly
    conductor = poly - polyres
    l2n.register(diffusion, "diffusion")
    l2n.register(conductor, "conductor")
    l2n.connect(diffusion)
    l2n.connect(conductor)

    below = None
    for metal, cut in STACK:
        metal_layer = l2n.make_layer(cell.index(metal), metal)
        cut_layer = l2n.make_layer(cell.index(cut), cut)
        label = l2n.make_text_layer(cell.index(metal, "label"), f"{metal}.label")
        l2n.connect(metal_layer)
        l2n.connect(cut_layer)
        l2n.connect(metal_layer, cut_layer)
        l2n.connect(metal_layer, label)
        for lower in ((diffusion, conductor) if below is None else (below,)):
            l2n.connect(lower, cut_layer)
        below = metal_layer

    l2n.extract_netlist()
    return l2n, diffusion, conductor


def _net(cell, l2n, layer, polygon):
    point = inner_point(polygon)
    net = l2n.probe_net(layer, db.DPoint(point.x * cell.dbu, point.y * cell.dbu))
    if net is None:
        raise CheckError(f"cell {cell.name}: no net at ({point.x * cell.dbu:.3f}, {point.y * cell.dbu:.3f})")
    return net.expanded_name()


def fingers(cell):
    """Every gate finger and resistor body of the cell with its terminal nets."""
    l2n, diffusion, conductor = connectivity(cell)
    flat = {"diffusion": cell.region("Activ") - cell.region("GatPoly"),
            "conductor": cell.region("GatPoly") - cell.region("PolyRes")}

    found = []
    for kind, region in device_regions(cell).items():
        side = "conductor" if kind == "rppd" else "diffusion"
        terminal = conductor if kind == "rppd" else diffusion
        for polygon in polygons(region):
            strips = polygons(db.Region(polygon).sized(STRIP) & flat[side])
            if len(strips) != 2:
                x, y = cell.point_um(*_centre(polygon))
                raise CheckError(f"cell {cell.name}: the {kind} at ({x:.3f}, {y:.3f}) has {len(strips)} terminals, "
                                 "not 2")
            ends = [_net(cell, l2n, terminal, strip) for strip in strips]
            gate = None if kind == "rppd" else _net(cell, l2n, conductor, polygon)
            found.append(Finger(kind, polygon, gate, ends))
    return found


def _centre(polygon):
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def taps(cell):
    activ, psd, nwell = cell.region("Activ"), cell.region("pSD"), cell.region("NWell")
    return {"substrate": (activ & psd) - nwell, "well": (activ & nwell) - psd}


def _holding(region, finger):
    """Each polygon of region with the area of its hole that holds the whole finger."""
    for polygon in polygons(region):
        if not finger.polygon.bbox().inside(polygon.bbox()):
            continue
        for hole in holes(polygon):
            if (db.Region(finger.polygon) - db.Region(hole)).is_empty():
                yield polygon, hole.area()


def enclosed(region, finger):
    return any(True for _ in _holding(region, finger))


def closing(region, reach):
    return region.sized(reach).sized(-reach)


def _ring_of(tap, finger):
    """The innermost tap polygon whose hole holds the finger, or None."""
    rings = sorted(_holding(tap, finger), key=lambda item: item[1])
    return rings[0][0] if rings else None


def contact_gap(contacts, guarded, limit):
    """Largest gap in dbu between neighbouring contacts, as twice the least growth that closes them; None past limit.

    Two contacts grown by r merge when their gap is at most 2 r, so the value may lie 1 dbu above the gap.
    """
    if not all(enclosed(contacts.sized((limit + 1) // 2), finger) for finger in guarded):
        return None
    low, high = -1, (limit + 1) // 2
    while high - low > 1:
        middle = (low + high) // 2
        if all(enclosed(contacts.sized(middle), finger) for finger in guarded):
            high = middle
        else:
            low = middle
    return 2 * high


def check_rings(cell, found, guarded_kinds):
    """Each guarded finger lies in a ring of its kind closed in diffusion, contacts and Metal1."""
    lines, problems, rings = [], [], []
    bridge = cell.to_dbu(BRIDGE)
    limit = cell.to_dbu(CONTACT_GAP)
    metal1, contacts = cell.region("Metal1"), cell.region("Cont")

    for ring_kind, tap in taps(cell).items():
        kinds = guarded_kinds[ring_kind]
        members = {}
        loose = []
        for finger in found:
            if finger.kind not in kinds:
                continue
            polygon = _ring_of(tap, finger)
            if polygon is None:
                loose.append(finger)
            else:
                members.setdefault(str(polygon), (polygon, []))[1].append(finger)

        if loose:
            problems.append(_open_ring(cell, tap, loose, ring_kind, bridge))

        for polygon, guarded in members.values():
            frame = db.Region(polygon)
            box = cell.box_um(polygon)
            counts = {kind: sum(finger.kind == kind for finger in guarded) for kind in kinds}
            record = {"kind": ring_kind, "box_um": box, "guards": counts}
            label = f"{ring_kind} ring ({box[0]:.3f}, {box[1]:.3f})-({box[2]:.3f}, {box[3]:.3f})"

            metal = metal1 & frame
            record["metal1_closed"] = all(enclosed(metal, finger) for finger in guarded)
            if not record["metal1_closed"]:
                gaps = closing(metal, bridge) - metal
                problems.append(f"{label}: its Metal1 is open" + (f" at {where(cell, gaps)}" if not gaps.is_empty()
                                                                   else ""))

            gap = contact_gap(contacts & frame, guarded, limit)
            record["largest_contact_gap_um"] = None if gap is None else cell.from_dbu(gap)
            if gap is None:
                reach = (limit + 1) // 2
                sized = (contacts & frame).sized(reach)
                gaps = (closing(sized, bridge) - sized) & frame
                problems.append(f"{label}: its contacts leave a gap over {CONTACT_GAP:.3f} um"
                                + (f" at {where(cell, gaps)}" if not gaps.is_empty() else ""))

            guards = ", ".join(f"{count} {kind}" for kind, count in counts.items() if count)
            closed = "closed" if record["metal1_closed"] and gap is not None else "open"
            contact = "none" if gap is None else f"{cell.from_dbu(gap):.3f} um"
            lines.append(f"{label} {closed}, guards {guards}, largest contact gap {contact}")
            rings.append(record)
    return lines, problems, rings


def _open_ring(cell, tap, loose, ring_kind, bridge):
    """Names the fingers that no closed ring holds, and the gaps of a ring that would hold them if closed."""
    kinds = sorted({finger.kind for finger in loose})
    spread = db.Region([finger.polygon for finger in loose]).bbox()
    left, bottom, right, top = (cell.from_dbu(edge) for edge in (spread.left, spread.bottom, spread.right, spread.top))
    text = (f"{len(loose)} {'/'.join(kinds)} finger(s) in ({left:.3f}, {bottom:.3f})-"
            f"({right:.3f}, {top:.3f}) lie in no closed {ring_kind} ring")
    closed = closing(tap, bridge)
    gaps = db.Region()
    for polygon in polygons(closed):
        if any(enclosed(db.Region(polygon), finger) for finger in loose):
            gaps += db.Region(polygon) - tap
    if not gaps.is_empty():
        text += f"; the {ring_kind} tap is open at {where(cell, gaps)}"
    return text


# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------

def centroid(group):
    area = sum(finger.area for finger in group)
    return (sum(finger.x * finger.area for finger in group) / area,
            sum(finger.y * finger.area for finger in group) / area)


def offset(first, second):
    return max(abs(first[0] - second[0]), abs(first[1] - second[1]))


def check_array(cell, found, kind):
    """Each device of the cell's matched array has its centroid at the array's centre, and so every pair shares one."""
    devices = {}
    for finger in found:
        if finger.kind == kind and not finger.dummy():
            devices.setdefault(finger.name, []).append(finger)
    if len(devices) < 2:
        raise CheckError(f"cell {cell.name}: the {kind} array holds {len(devices)} device(s), not two or more")

    members = [finger for group in devices.values() for finger in group]
    box = db.Region([finger.polygon for finger in members]).bbox()
    centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    grid = cell.to_dbu(GRID)

    lines, problems, records = [], [], []
    centre_text = f"({centre[0] * cell.dbu:.4f}, {centre[1] * cell.dbu:.4f})"
    for name, group in sorted(devices.items()):
        middle = centroid(group)
        away = offset(middle, centre)
        point = f"({middle[0] * cell.dbu:.4f}, {middle[1] * cell.dbu:.4f})"
        records.append({"device": name, "fingers": len(group), "centroid_um": cell.point_um(*middle),
                        "offset_um": cell.from_dbu(away)})
        lines.append(f"{name}: {len(group)} finger(s), centroid {point}, {away * cell.dbu:.4f} um from the array centre")
        if away >= grid:
            problems.append(f"{name}: centroid {point} lies {away * cell.dbu:.4f} um off the centre of its array "
                            f"{centre_text}, limit under {GRID} um")

    worst = max(itertools.combinations(sorted(devices), 2),
                key=lambda pair: (offset(centroid(devices[pair[0]]), centroid(devices[pair[1]])), pair))
    apart = offset(centroid(devices[worst[0]]), centroid(devices[worst[1]]))
    lines.append(f"largest centroid distance of two devices {apart * cell.dbu:.4f} um ({worst[0]} and {worst[1]})")
    if apart >= grid:
        problems.append(f"{worst[0]} and {worst[1]}: centroids {apart * cell.dbu:.4f} um apart, limit under {GRID} um")

    record = {"kind": kind, "centre_um": cell.point_um(*centre), "devices": records,
              "largest_pair_distance_um": cell.from_dbu(apart), "largest_pair": list(worst)}
    return lines, problems, record


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def check(path, name):
    cell = Cell(path, name)
    cell.require("Activ", "GatPoly", "Cont", "Metal1")
    found = fingers(cell)

    lines, problems, rings = check_rings(cell, found, _guarded(name))
    result = {"cell": name, "gds": str(path), "rings": rings, "arrays": {}, "lines": lines, "problems": problems}

    # matched arrays of the cell itself and of its children in the same file, each in its ring
    for array_cell, kind in sorted(ARRAYS.items()):
        if array_cell != name and array_cell not in cell.children:
            continue
        prefix = "" if array_cell == name else f"{array_cell} in {name}: "
        child, found_here = cell, found
        if array_cell != name:
            child = Cell(path, array_cell)
            found_here = fingers(child)
            ring_lines, ring_problems, rings = check_rings(child, found_here, _guarded(array_cell))
            lines.extend(prefix + line for line in ring_lines)
            problems.extend(prefix + problem for problem in ring_problems)
        array_lines, array_problems, record = check_array(child, found_here, kind)
        result["arrays"][array_cell] = record
        lines.extend(prefix + line for line in array_lines)
        problems.extend(prefix + problem for problem in array_problems)
    return result


def _guarded(name):
    guarded = {ring: set(kinds) for ring, kinds in RINGS.items()}
    if name in ARRAYS:
        guarded["substrate"].add(ARRAYS[name])
    return guarded


def main(argv=None):
    return run("structure", check, argv)


if __name__ == "__main__":
    sys.exit(main())
