# ==============================================================================
# router.py    Grid router on the kit's metal and via rules
# ==============================================================================

import heapq
import math

import numpy as np
import pya

from .draw import LayoutError, box, cut_boxes
from .kit import CUTS, GRID, METALS, STACK, VIAS, nm, um


class RouteError(LayoutError):
    pass


# ------------------------------------------------------------------------------
# Search costs and boxes in nm
# ------------------------------------------------------------------------------

# Preferred direction of each metal
DIRECTIONS = {"Metal1": "y", "Metal2": "x", "Metal3": "y", "Metal4": "x", "Metal5": "y", "TopMetal1": "x"}

EXPANSIONS = 400000
VIA_COST   = 3
TURN_COST  = 1


def gap(first, second):
    """Euclidean space between two boxes in nm, 0 when they touch or overlap."""
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def width_of(shape):
    return min(shape[2] - shape[0], shape[3] - shape[1])


def _contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _covered(shape, shapes):
    """Whether a larger one of shapes holds shape."""
    return any(other != shape and _contains(other, shape) for other in shapes)


def overlaps(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


# ------------------------------------------------------------------------------
# Routed paths
# ------------------------------------------------------------------------------

class Path:
    """One routed connection: its nodes, length in um and layer sequence."""

    def __init__(self, net, states, router):
        self.net = net
        self.states = states
        self.points = [(router.layers[layer], router.x(i), router.y(j)) for layer, i, j in states]
        self.length = round(sum(router.pitch_um for start, end in zip(states, states[1:]) if start[0] == end[0]), 3)
        self.layers = []
        for layer, _, _ in self.points:
            if not self.layers or self.layers[-1] != layer:
                self.layers.append(layer)


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

class Router:
    """Routes nets on a square grid over the given metals of one cell.

    The pitch holds a track of the track width beside a line wider than the
    kit's wide-line width, so a wire of several merged tracks keeps its space.
    """

    def __init__(self, canvas, area, layers=("Metal1", "Metal2", "Metal3", "Metal4"),
                 width=None, pitch=None, wide=True):
        if canvas.mirrored:
            raise RouteError("the router draws on an unmirrored canvas")
        unknown = [layer for layer in layers if layer not in METALS]
        if unknown:
            raise RouteError(f"no metal rules for {', '.join(unknown)}")
        indexes = [STACK.index(layer) for layer in layers]
        if indexes != list(range(indexes[0], indexes[0] + len(indexes))):
            raise RouteError(f"the layers {', '.join(layers)} are not adjacent in the stack")

        self.canvas = canvas
        self.layers = list(layers)
        self.wide = wide
        self.widths = {layer: self._track_width(layer, width) for layer in layers}
        self.pitch = nm(pitch) if pitch is not None else self._least_pitch()
        for layer in layers:
            self._check_pitch(layer)
        self.pitch_um = um(self.pitch)

        left, bottom, right, top = (nm(value) for value in (area.left, area.bottom, area.right, area.top))
        self.x0, self.y0 = left, bottom
        self.nx = (right - left) // self.pitch + 1
        self.ny = (top - bottom) // self.pitch + 1
        if self.nx < 2 or self.ny < 2:
            raise RouteError(f"the area {area} holds no grid of pitch {self.pitch_um} um")

        self.shapes = {layer: [] for layer in STACK}
        self.cuts_of = {via: [] for via, _, _ in VIAS}
        self.pins = {}
        self.paths = {}

    # --------------------------------------------------------------------------
    # Grid
    # --------------------------------------------------------------------------

    def _track_width(self, layer, width):
        metal = METALS[layer]
        least = metal.width
        # a lone via pad must hold its cut and meet the least area; a TopVia1
        # pad on Metal5 is wider than a track and is drawn wider where it sits
        if len(self.layers) > 1 and layer != "TopMetal1":
            for k, (via, below, above) in enumerate(VIAS[:4]):
                size = CUTS[via][0]
                if STACK[k] == layer and STACK[k + 1] in self.layers:
                    least = max(least, size + 2 * below)
                if STACK[k + 1] == layer and STACK[k] in self.layers:
                    least = max(least, size + 2 * above)
            least = max(least, math.ceil(math.sqrt(metal.area) / GRID - 1e-6) * GRID)
        chosen = least if width is None or layer == "TopMetal1" else width
        if chosen < least - 1e-9:
            raise RouteError(f"track width {chosen:g} um on {layer} is under the {least:g} um "
                             "that the width, via and area rules need")
        return nm(chosen)

    def _needed_space(self, layer):
        metal = METALS[layer]
        width = um(self.widths[layer])
        return metal.space_beside(width, metal.wide_width + 0.01 if self.wide and metal.wide_width else width)

    def _least_pitch(self):
        track = [layer for layer in self.layers if layer != "TopMetal1"] or self.layers
        return max(self.widths[layer] + nm(self._needed_space(layer)) for layer in track)

    def _check_pitch(self, layer):
        if layer == "TopMetal1" and len(self.layers) > 1:
            return    # one TopMetal1 line spans several tracks, kept apart by the node check
        space = self.pitch - self.widths[layer]
        needed = nm(self._needed_space(layer))
        if space < needed:
            raise RouteError(f"pitch {um(self.pitch):g} um leaves {um(space):g} um between {layer} tracks, "
                             f"under the {um(needed):g} um space of the kit")

    def x(self, i):
        return um(self.x0 + i * self.pitch)

    def y(self, j):
        return um(self.y0 + j * self.pitch)

    def node(self, x, y):
        """Grid indices of the point (x, y) in um, which must lie on a node."""
        dx, dy = nm(x) - self.x0, nm(y) - self.y0
        if dx % self.pitch or dy % self.pitch:
            raise RouteError(f"({x:g}, {y:g}) lies off the routing grid of pitch {self.pitch_um:g} um")
        i, j = dx // self.pitch, dy // self.pitch
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            raise RouteError(f"({x:g}, {y:g}) lies outside the routing area")
        return i, j

    def column_of(self, x):
        """Where x lies in pitches from the first column, not rounded."""
        return (x - self.x0 / 1000) / self.pitch_um

    def row_of(self, y):
        return (y - self.y0 / 1000) / self.pitch_um

    def rows_within(self, low, high):
        """The rows whose y lies from low to high."""
        return [j for j in range(self.ny) if low <= self.y(j) <= high]

    def half(self, layer):
        """Half the track width of layer, in um."""
        return um(self.widths[layer] / 2)

    def extent(self, layer, x, y, span=1):
        """The box that a block of span tracks anchored at the node (x, y) covers."""
        i, j = self.node(x, y)
        return self._block(layer, i, j, span)

    # --------------------------------------------------------------------------
    # Shapes already in the cell
    # --------------------------------------------------------------------------

    def shape(self, net, layer, area):
        """Registers metal drawn by others: a net's, or a blockage when net is None."""
        self.shapes[layer].append(((nm(area.left), nm(area.bottom), nm(area.right), nm(area.top)), net))

    def cut(self, net, via, area):
        self.cuts_of[via].append(((nm(area.left), nm(area.bottom), nm(area.right), nm(area.top)), net))

    def pin(self, net, layer, area):
        """A terminal that the net must reach; it is registered as the net's metal too."""
        self.shape(net, layer, area)
        self.pins.setdefault(net, []).append((layer, (nm(area.left), nm(area.bottom), nm(area.right), nm(area.top))))

    # --------------------------------------------------------------------------
    # Drawing, each shape held against the other nets first
    # --------------------------------------------------------------------------

    def _guard(self, net, layer, shape):
        metal = METALS[layer]
        for other, owner in self.shapes[layer]:
            needed = nm(metal.space_beside(um(width_of(shape)), um(width_of(other))))
            space = gap(shape, other)
            if owner == net and owner is not None:
                if 0 < space < needed - 1e-6 and not self._bridged(net, layer, shape, other):
                    raise RouteError(f"net {net} on {layer} at ({um(shape[0]):g}, {um(shape[1]):g}) would leave "
                                     f"a notch of {um(space):g} um to its own metal, under the {um(needed):g} um space")
                continue
            if space < needed - 1e-6:
                whom = f"net {owner}" if owner is not None else "a blockage"
                where = f"({um(shape[0]):g}, {um(shape[1]):g})"
                raise RouteError(f"net {net} on {layer} at {where} would lie {um(space):g} um from {whom}, "
                                 f"under the {um(needed):g} um space")

    def _bridged(self, net, layer, first, second):
        """True when the net's other metal fills the gap between two of its shapes."""
        xs = sorted((first[0], first[2], second[0], second[2]))
        ys = sorted((first[1], first[3], second[1], second[3]))
        apart_x = first[2] < second[0] or second[2] < first[0]
        apart_y = first[3] < second[1] or second[3] < first[1]
        low_x, high_x = (min(first[2], second[2]), max(first[0], second[0])) if apart_x else (xs[1], xs[2])
        low_y, high_y = (min(first[3], second[3]), max(first[1], second[1])) if apart_y else (ys[1], ys[2])
        hole = pya.Region(pya.Box(low_x, low_y, high_x, high_y))
        metal = pya.Region()
        for shape, owner in self.shapes[layer]:
            if owner == net and overlaps(shape, (low_x, low_y, high_x, high_y)):
                metal.insert(pya.Box(*shape))
        return (hole - metal).is_empty()

    def wire(self, net, layer, area):
        """Draws one rectangle of the net after holding it against every other net."""
        shape = (nm(area.left), nm(area.bottom), nm(area.right), nm(area.top))
        if width_of(shape) < nm(METALS[layer].width):
            raise RouteError(f"net {net} on {layer} at ({area.left:g}, {area.bottom:g}) is "
                             f"{um(width_of(shape)):g} um wide, under the {METALS[layer].width:g} um width")
        self._guard(net, layer, shape)
        self.canvas.rect(layer, um(shape[0]), um(shape[1]), um(shape[2]), um(shape[3]))
        self.shapes[layer].append((shape, net))
        return box(um(shape[0]), um(shape[1]), um(shape[2]), um(shape[3]))

    def cuts(self, net, via, area, margin_x, margin_y=None):
        """Fills area with cuts of via, held against every cut already there."""
        found = cut_boxes(via, area, margin_x, margin_y)
        for cut in found:
            self._cut(net, via, (nm(cut.left), nm(cut.bottom), nm(cut.right), nm(cut.top)))
        return len(found)

    def _cut(self, net, via, shape):
        space = nm(CUTS[via][1])
        for other, owner in self.cuts_of[via]:
            if other == shape and owner == net:
                return
            if gap(shape, other) < space - 1e-6:
                raise RouteError(f"net {net}: a {via} cut at ({um(shape[0]):g}, {um(shape[1]):g}) "
                                 f"would lie within {um(space):g} um of another")
        self.canvas.rect(via, um(shape[0]), um(shape[1]), um(shape[2]), um(shape[3]))
        self.cuts_of[via].append((shape, net))

    # --------------------------------------------------------------------------
    # Free nodes
    # --------------------------------------------------------------------------

    def _free(self, net, layer, size, spanned, notches=True):
        """Nodes of layer where a square of size nm centred on the node keeps its space.

        A square near the net's own metal must touch it, since a gap under the
        space is a notch to the kit's rules. Without notches the net's own metal
        blocks nothing, for paths whose wires the guard holds against it.
        """
        metal = METALS[layer]
        blocked = np.zeros((self.nx, self.ny), dtype=bool)
        notched = np.zeros_like(blocked)
        inside = np.zeros_like(blocked)
        own = [shape for shape, owner in self.shapes[layer] if owner == net and owner is not None]
        for shape, owner in self.shapes[layer]:
            space = nm(metal.space_beside(um(spanned), um(width_of(shape))))
            reach = space + size // 2
            if owner == net and owner is not None:
                # Metal inside more of the net's own metal leaves no gap of its own
                if _covered(shape, own):
                    continue
                near = np.zeros_like(blocked)
                self._mark(near, shape, reach)
                touch = np.zeros_like(blocked)
                self._mark(touch, shape, size // 2, inclusive=True)
                notched |= near & ~touch
                self._mark_inside(inside, shape, size // 2)
            else:
                self._mark(blocked, shape, reach)
        if not notches:
            return ~blocked
        # a square wholly inside the net's own metal adds none, so it cannot leave a notch
        return ~(blocked | (notched & ~inside))

    def _mark_inside(self, marks, shape, half):
        low_i = max(0, math.ceil((shape[0] + half - self.x0) / self.pitch))
        high_i = min(self.nx - 1, math.floor((shape[2] - half - self.x0) / self.pitch))
        low_j = max(0, math.ceil((shape[1] + half - self.y0) / self.pitch))
        high_j = min(self.ny - 1, math.floor((shape[3] - half - self.y0) / self.pitch))
        if low_i <= high_i and low_j <= high_j:
            marks[low_i:high_i + 1, low_j:high_j + 1] = True

    def _via_free(self, via):
        blocked = np.zeros((self.nx, self.ny), dtype=bool)
        half = nm(CUTS[via][0]) // 2
        reach = nm(CUTS[via][1]) + half
        for shape, _ in self.cuts_of[via]:
            self._mark(blocked, shape, reach)
        return ~blocked

    def _mark(self, blocked, shape, reach, inclusive=False):
        # nodes inside the shape grown by reach, strictly unless inclusive
        if inclusive:
            low_i = math.ceil((shape[0] - reach - self.x0) / self.pitch)
            high_i = math.floor((shape[2] + reach - self.x0) / self.pitch)
            low_j = math.ceil((shape[1] - reach - self.y0) / self.pitch)
            high_j = math.floor((shape[3] + reach - self.y0) / self.pitch)
        else:
            low_i = math.floor((shape[0] - reach - self.x0) / self.pitch) + 1
            high_i = math.ceil((shape[2] + reach - self.x0) / self.pitch) - 1
            low_j = math.floor((shape[1] - reach - self.y0) / self.pitch) + 1
            high_j = math.ceil((shape[3] + reach - self.y0) / self.pitch) - 1
        low_i, low_j = max(low_i, 0), max(low_j, 0)
        high_i, high_j = min(high_i, self.nx - 1), min(high_j, self.ny - 1)
        if low_i <= high_i and low_j <= high_j:
            blocked[low_i:high_i + 1, low_j:high_j + 1] = True

    def _maps(self, net, span, notches=True):
        """Free anchors of a span-by-span block on each layer and at each via."""
        free = []
        for layer in self.layers:
            spanned = self.widths[layer] + (span - 1) * self.pitch
            single = self._free(net, layer, self.widths[layer], spanned, notches)
            free.append(_block(single, span))
        vias = []
        for k in range(len(self.layers) - 1):
            via, below, above = VIAS[STACK.index(self.layers[k])]
            ok = _block(self._via_free(via), span) & free[k] & free[k + 1]
            for layer, enclosure in ((self.layers[k], below), (self.layers[k + 1], above)):
                pad = nm(CUTS[via][0] + 2 * enclosure)
                if pad > self.widths[layer]:
                    spanned = pad + (span - 1) * self.pitch
                    ok &= _block(self._free(net, layer, pad, spanned, notches), span)
            vias.append(ok)
        return free, vias

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    def _pin_states(self, net, layer, shape, span, free):
        k = self.layers.index(layer)
        low_i = max(0, -(-(shape[0] - self.x0) // self.pitch))
        high_i = min(self.nx - 1, (shape[2] - self.x0) // self.pitch)
        low_j = max(0, -(-(shape[1] - self.y0) // self.pitch))
        high_j = min(self.ny - 1, (shape[3] - self.y0) // self.pitch)
        states = set()
        for i in range(max(0, low_i - span + 1), high_i + 1):
            for j in range(max(0, low_j - span + 1), high_j + 1):
                if i + span <= self.nx and j + span <= self.ny and free[k][i, j]:
                    states.add((k, i, j))
        if not states:
            raise RouteError(f"net {net}: the pin on {layer} at ({um(shape[0]):g}, {um(shape[1]):g}) "
                             "reaches no free grid node")
        return states

    # --------------------------------------------------------------------------
    # Search
    # --------------------------------------------------------------------------

    def route(self, net, span=1, layers=None):
        """Joins every pin of net, nearest first, with wires span tracks wide on layers (all by default)."""
        layers = self.layers if layers is None else list(layers)
        unknown = [layer for layer in layers if layer not in self.layers]
        if unknown:
            raise RouteError(f"net {net}: {', '.join(unknown)} is not a layer of this router")
        pins = self.pins.get(net, [])
        if len(pins) < 2:
            raise RouteError(f"net {net} has {len(pins)} pin(s); routing needs two or more")
        for layer, _ in pins:
            if layer not in layers:
                raise RouteError(f"net {net} has a pin on {layer}, which this route does not use")

        # pins in a fixed order, so the wires do not depend on the order of calls
        pins = sorted(pins, key=lambda pin: (STACK.index(pin[0]), pin[1]))
        free, vias = self._limited(net, span, layers)
        groups = [self._pin_states(net, layer, shape, span, free) for layer, shape in pins]
        tree = set(groups[0])
        left = groups[1:]
        paths = []
        while left:
            reach = _extent(tree)
            left.sort(key=lambda group: _apart(_extent(group), reach))
            target = left.pop(0)
            if tree & target:
                tree |= target
                continue
            states = self._search(net, tree, target, free, vias)
            paths.append(self._draw(net, states, span))
            free, vias = self._limited(net, span, layers)
            tree |= set(states) | target
        self.paths.setdefault(net, []).extend(paths)
        return paths

    def _limited(self, net, span, layers):
        """The maps of _maps with every node off layers taken out."""
        free, vias = self._maps(net, span)
        for k, layer in enumerate(self.layers):
            if layer not in layers:
                free[k][:] = False
        for k in range(len(vias)):
            if self.layers[k] not in layers or self.layers[k + 1] not in layers:
                vias[k][:] = False
        return free, vias

    def _search(self, net, sources, targets, free, vias):
        target_columns = [state[1] for state in targets]
        target_rows = [state[2] for state in targets]
        columns = (min(target_columns), max(target_columns))
        rows = (min(target_rows), max(target_rows))

        def estimate(state):
            columns_off = max(columns[0] - state[1], 0, state[1] - columns[1])
            rows_off = max(rows[0] - state[2], 0, state[2] - rows[1])
            return columns_off + rows_off

        heap = []
        cost = {}
        came = {}
        for count, state in enumerate(sorted(sources)):
            cost[state] = 0
            came[state] = None
            heapq.heappush(heap, (estimate(state), 0, count, state))
        counter = len(heap)
        expansions = 0
        while heap:
            _, spent, _, state = heapq.heappop(heap)
            if spent > cost.get(state, math.inf):
                continue
            if state in targets:
                path = []
                while state is not None:
                    path.append(state)
                    state = came[state]
                return path[::-1]
            expansions += 1
            if expansions > EXPANSIONS:
                break
            k, i, j = state
            direction = DIRECTIONS[self.layers[k]]
            steps = []
            for step_i, step_j in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                next_i, next_j = i + step_i, j + step_j
                if 0 <= next_i < self.nx and 0 <= next_j < self.ny and free[k][next_i, next_j]:
                    along = (step_i != 0) == (direction == "x")
                    steps.append(((k, next_i, next_j), 1 if along else 1 + TURN_COST))
            if k + 1 < len(self.layers) and vias[k][i, j]:
                steps.append(((k + 1, i, j), VIA_COST))
            if k > 0 and vias[k - 1][i, j]:
                steps.append(((k - 1, i, j), VIA_COST))
            for following, step in steps:
                total = spent + step
                if total < cost.get(following, math.inf):
                    cost[following] = total
                    came[following] = state
                    counter += 1
                    heapq.heappush(heap, (total + estimate(following), total, counter, following))
        raise RouteError(f"net {net} cannot be routed: no free path on {', '.join(self.layers)} "
                         f"after {expansions} nodes")

    # --------------------------------------------------------------------------
    # Explicit paths
    # --------------------------------------------------------------------------

    def path(self, net, points, span=1):
        """Draws net along points (layer, x, y); a change of layer at one point is a via.

        The nodes are held against the other nets only, and each wire against
        the net's own metal as it is drawn.
        """
        free, vias = self._maps(net, span, notches=False)
        states = []
        for layer, x, y in points:
            if layer not in self.layers:
                raise RouteError(f"net {net}: {layer} is not a layer of this router")
            i, j = self.node(x, y)
            state = (self.layers.index(layer), i, j)
            if states:
                states.extend(self._between(net, states[-1], state))
            else:
                states.append(state)
        for k, i, j in states:
            if i + span > self.nx or j + span > self.ny or not free[k][i, j]:
                raise RouteError(f"net {net}: the node ({self.x(i):g}, {self.y(j):g}) on {self.layers[k]} "
                                 "is not free")
        for start, end in zip(states, states[1:]):
            if start[0] != end[0] and not vias[min(start[0], end[0])][start[1], start[2]]:
                raise RouteError(f"net {net}: no via fits at ({self.x(start[1]):g}, {self.y(start[2]):g})")
        drawn = self._draw(net, states, span)
        self.paths.setdefault(net, []).append(drawn)
        return drawn

    def _between(self, net, start, end):
        start_layer, start_i, start_j = start
        end_layer, end_i, end_j = end
        if start_layer != end_layer:
            if (start_i, start_j) != (end_i, end_j) or abs(start_layer - end_layer) != 1:
                raise RouteError(f"net {net}: a change of layer must stay on one node and go one layer")
            return [end]
        if start_i != end_i and start_j != end_j:
            raise RouteError(f"net {net}: the step from ({self.x(start_i):g}, {self.y(start_j):g}) to "
                             f"({self.x(end_i):g}, {self.y(end_j):g}) is not Manhattan")
        count = max(abs(end_i - start_i), abs(end_j - start_j))
        step_i, step_j = np.sign(end_i - start_i), np.sign(end_j - start_j)
        return [(start_layer, int(start_i + n * step_i), int(start_j + n * step_j)) for n in range(1, count + 1)]

    def stitch(self, net, lower, area, span=1):
        """Vias from lower to the layer above at every free node inside area."""
        k = self.layers.index(lower)
        free, vias = self._maps(net, span)
        count = 0
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = self.x0 + i * self.pitch, self.y0 + j * self.pitch
                inside = nm(area.left) <= x <= nm(area.right) and nm(area.bottom) <= y <= nm(area.top)
                if inside and vias[k][i, j]:
                    self._draw(net, [(k, i, j), (k + 1, i, j)], 1)
                    free, vias = self._maps(net, span)
                    count += 1
        if not count:
            raise RouteError(f"net {net}: no via from {lower} fits inside {area}")
        return count

    # --------------------------------------------------------------------------
    # Drawing of a path
    # --------------------------------------------------------------------------

    def _block(self, layer, i, j, span, size=None):
        size = self.widths[layer] if size is None else size
        x, y = self.x0 + i * self.pitch, self.y0 + j * self.pitch
        far = (span - 1) * self.pitch
        half = size // 2
        return box(um(x - half), um(y - half), um(x + far + size - half), um(y + far + size - half))

    def _draw(self, net, states, span):
        far = (span - 1) * self.pitch
        runs = []
        for state in states:
            if runs and runs[-1][-1][0] == state[0]:
                runs[-1].append(state)
            else:
                runs.append([state])

        for run in runs:
            layer = self.layers[run[0][0]]
            half = self.widths[layer] // 2
            corners = [run[0]]
            for previous, state, following in zip(run, run[1:], run[2:]):
                if (previous[1] == state[1]) != (state[1] == following[1]):
                    corners.append(state)
            if len(run) > 1:
                corners.append(run[-1])
            for start, end in zip(corners, corners[1:] or corners):
                left = self.x0 + min(start[1], end[1]) * self.pitch - half
                bottom = self.y0 + min(start[2], end[2]) * self.pitch - half
                right = self.x0 + max(start[1], end[1]) * self.pitch + far + self.widths[layer] - half
                top = self.y0 + max(start[2], end[2]) * self.pitch + far + self.widths[layer] - half
                self.wire(net, layer, box(um(left), um(bottom), um(right), um(top)))

        for start, end in zip(states, states[1:]):
            if start[0] == end[0]:
                continue
            k = min(start[0], end[0])
            via, below, above = VIAS[STACK.index(self.layers[k])]
            for layer, enclosure in ((self.layers[k], below), (self.layers[k + 1], above)):
                pad = nm(CUTS[via][0] + 2 * enclosure)
                if pad > self.widths[layer]:
                    self.wire(net, layer, self._block(layer, start[1], start[2], span, pad))
            size = nm(CUTS[via][0])
            for di in range(span):
                for dj in range(span):
                    x = self.x0 + (start[1] + di) * self.pitch
                    y = self.y0 + (start[2] + dj) * self.pitch
                    self._cut(net, via, (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size))
        return Path(net, states, self)

    # --------------------------------------------------------------------------
    # Final checks
    # --------------------------------------------------------------------------

    def finish(self):
        """Fails on a net whose pins are not joined by metal, or on metal nobody registered."""
        for net in sorted(self.pins, key=str):
            self._joined(net)
        self._accounted()

    def _joined(self, net):
        nodes = []
        for layer in STACK:
            nodes += [(layer, shape) for shape, owner in self.shapes[layer] if owner == net]
        parent = list(range(len(nodes)))

        def find(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def join(first, second):
            parent[find(first)] = find(second)

        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                if nodes[first][0] == nodes[second][0] and overlaps(nodes[first][1], nodes[second][1]):
                    join(first, second)
        for k, (via, _, _) in enumerate(VIAS):
            lower, upper = STACK[k], STACK[k + 1]
            for cut, owner in self.cuts_of[via]:
                touching = [n for n, (layer, shape) in enumerate(nodes)
                            if layer in (lower, upper) and overlaps(cut, shape)]
                if owner == net:
                    if not any(nodes[n][0] == lower for n in touching) or not any(nodes[n][0] == upper for n in touching):
                        raise RouteError(f"net {net}: a {via} cut at ({um(cut[0]):g}, {um(cut[1]):g}) "
                                         "does not join metal of the net on both sides")
                for n in touching[1:]:
                    join(touching[0], n)

        groups = {find(nodes.index((layer, shape))) for layer, shape in self.pins[net]}
        if len(groups) > 1:
            raise RouteError(f"net {net} is left open: its pins fall into {len(groups)} unjoined groups")

    def _accounted(self):
        cell = self.canvas.cell
        layout = self.canvas.layout
        for layer in STACK + [via for via, _, _ in VIAS]:
            index = self.canvas.index(layer)
            drawn = pya.Region(cell.begin_shapes_rec(index))
            known = pya.Region()
            registered = self.shapes[layer] if layer in self.shapes else self.cuts_of[layer]
            for shape, _ in registered:
                known.insert(pya.Box(*(int(round(value / (layout.dbu * 1000))) for value in shape)))
            stray = drawn - known
            if not stray.is_empty():
                where = stray.bbox()
                raise RouteError(f"{layer} at ({where.left * layout.dbu:g}, {where.bottom * layout.dbu:g}) "
                                 "was drawn outside the router and never registered")


# ------------------------------------------------------------------------------
# Resistor heads
# ------------------------------------------------------------------------------

def head_pin(router, head, net, outward):
    """Registers a head as a pin, with a Metal1 tab away from the body to a grid row when none crosses it."""
    router.shape(net, "Metal1", head)
    rows = router.rows_within(head.bottom, head.top)
    if rows:
        router.pin(net, "Metal1", head)
        return rows[0]
    below = router.y(math.floor(router.row_of(head.bottom)))
    above = router.y(math.ceil(router.row_of(head.top)))
    reach = router.half("Metal1")
    if outward < 0:
        tab = box(head.left, below - reach, head.right, head.top)
    else:
        tab = box(head.left, head.bottom, head.right, above + reach)
    router.wire(net, "Metal1", tab)
    router.pin(net, "Metal1", tab)
    return round(router.row_of(below if outward < 0 else above))


def _block(free, span):
    """Anchors whose span-by-span block of nodes is free."""
    if span == 1:
        return free.copy()
    nx, ny = free.shape
    out = np.zeros_like(free)
    if nx < span or ny < span:
        return out
    inner = np.ones((nx - span + 1, ny - span + 1), dtype=bool)
    for di in range(span):
        for dj in range(span):
            inner &= free[di:nx - span + 1 + di, dj:ny - span + 1 + dj]
    out[:nx - span + 1, :ny - span + 1] = inner
    return out


def _extent(states):
    columns = [state[1] for state in states]
    rows = [state[2] for state in states]
    return min(columns), min(rows), max(columns), max(rows)


def _apart(first, second):
    return (max(second[0] - first[2], first[0] - second[2], 0)
            + max(second[1] - first[3], first[1] - second[3], 0))
