# ==============================================================================
# placement.py    Common-centroid rows of units with dummies
# ==============================================================================

from .draw import LayoutError


class PlacementError(LayoutError):
    pass


# ------------------------------------------------------------------------------
# Templates and units
# ------------------------------------------------------------------------------

class Template:
    """Drawn extent of one instance and its fingers, relative to its origin."""

    def __init__(self, width, height, fingers):
        self.width = width
        self.height = height
        self.fingers = list(fingers)


class Unit:
    def __init__(self, name, symbol, row, column, x, y, flipped, template):
        self.name = name
        self.symbol = symbol
        self.row = row
        self.column = column
        self.x = x
        self.y = y
        self.flipped = flipped
        self.template = template

    @property
    def origin(self):
        """Where the instance goes: a flipped one is mirrored at its origin's x axis."""
        return (self.x, self.y + self.template.height) if self.flipped else (self.x, self.y)

    def fingers(self):
        found = []
        for left, bottom, right, top in self.template.fingers:
            if self.flipped:
                bottom, top = self.template.height - top, self.template.height - bottom
            found.append((round(self.x + left, 4), round(self.y + bottom, 4),
                          round(self.x + right, 4), round(self.y + top, 4)))
        return found

    def extent(self):
        return (self.x, self.y, round(self.x + self.template.width, 4), round(self.y + self.template.height, 4))


# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------

def parse(order):
    """Rows of symbols from an order such as "1234/4321" or "ABBA"."""
    if not isinstance(order, str) or not order:
        raise PlacementError(f"order {order!r} is empty or not text")
    rows = [list(row) for row in order.split("/")]
    if any(not row for row in rows):
        raise PlacementError(f"order {order!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise PlacementError(f"order {order!r} has rows of unequal length")
    symbols = [symbol for row in rows for symbol in row]
    if any(not symbol.isalnum() for symbol in symbols):
        raise PlacementError(f"order {order!r} holds a symbol that is not a letter or digit")
    counts = {symbols.count(symbol) for symbol in set(symbols)}
    if len(counts) != 1:
        raise PlacementError(f"order {order!r} does not hold every device the same number of times")
    return rows


ROWS = "abcdefgh"


def place(order, template, dummy, pitch, row_pitch, origin=(0.0, 0.0), flipped=()):
    """Units of order at a fixed pitch, one dummy slot at each end of every row.

    Slot k of row r has its left edge at origin + (k pitch, r row_pitch), and
    each instance is centred in its slot. A unit is named by its symbol and
    the letter of its occurrence, a dummy by d, its row letter when there are
    several rows, and l or r.
    """
    rows = parse(order)
    if len(rows) > len(ROWS):
        raise PlacementError(f"order {order!r} has more than {len(ROWS)} rows")
    if pitch < max(template.width, dummy.width) or (len(rows) > 1 and row_pitch < template.height):
        raise PlacementError(f"pitch {pitch:g} um by {row_pitch:g} um is under the instance size")

    placement = Placement(rows, pitch, row_pitch, origin)
    seen = {}
    for r, row in enumerate(rows):
        y = round(origin[1] + r * row_pitch, 4)
        flip = r in flipped
        tag = ROWS[r] if len(rows) > 1 else ""
        slots = [("d" + tag + "l", None, dummy)] + [(None, symbol, template) for symbol in row] + \
                [("d" + tag + "r", None, dummy)]
        for column, (name, symbol, shape) in enumerate(slots):
            if name is None:
                count = seen.get(symbol, 0)
                seen[symbol] = count + 1
                name = symbol + ROWS[count]
            x = round(origin[0] + column * pitch + (pitch - shape.width) / 2, 4)
            placement.add(Unit(name, symbol, r, column, x, y, flip, shape))
    return placement


class Placement:
    def __init__(self, rows, pitch, row_pitch, origin):
        self.rows = rows
        self.pitch = pitch
        self.row_pitch = row_pitch
        self.origin = origin
        self.units = {}

    def add(self, unit):
        self.units[unit.name] = unit

    def of(self, symbol):
        return [unit for unit in self.units.values() if unit.symbol == symbol]

    def symbols(self):
        return sorted({unit.symbol for unit in self.units.values() if unit.symbol is not None})

    def fingers(self, name):
        """Finger boxes of the unit name, or of every unit of a symbol."""
        if name in self.units:
            return self.units[name].fingers()
        units = self.of(name)
        if not units:
            raise PlacementError(f"no unit or symbol {name!r} in the placement")
        return [finger for unit in units for finger in unit.fingers()]

    def centroid(self, name):
        boxes = self.fingers(name)
        areas = [(right - left) * (top - bottom) for left, bottom, right, top in boxes]
        total = sum(areas)
        x = sum(area * (left + right) / 2 for area, (left, _, right, _) in zip(areas, boxes)) / total
        y = sum(area * (bottom + top) / 2 for area, (_, bottom, _, top) in zip(areas, boxes)) / total
        return round(x, 4), round(y, 4)

    def centre(self):
        """Centre of the box around the fingers of every unit but the dummies."""
        boxes = [finger for symbol in self.symbols() for finger in self.fingers(symbol)]
        left = min(finger[0] for finger in boxes)
        bottom = min(finger[1] for finger in boxes)
        right = max(finger[2] for finger in boxes)
        top = max(finger[3] for finger in boxes)
        return round((left + right) / 2, 4), round((bottom + top) / 2, 4)

    def extent(self):
        boxes = [unit.extent() for unit in self.units.values()]
        return (min(each[0] for each in boxes), min(each[1] for each in boxes),
                max(each[2] for each in boxes), max(each[3] for each in boxes))
