import heapq
from collections.abc import Mapping, Sequence

import klayout.db as db

from . import LayoutError, layers
from .devices import GRID_NM, rect, snap_down, via_pads
from .rules import nm

LAYERS = (layers.MET1, layers.MET2)
LAYER_NAMES = ("met1", "met2")
WIDTH_NM = (nm("m1.1"), nm("m2.1"))

# every wire is as wide as the via1 pads, so one pitch keeps the spacing on both metals
CUT_NM, *_PADS = via_pads(layers.VIA)
PAD_NM = max(_PADS)
SPACE_NM = max(nm("m1.2"), nm("m2.2"))
PITCH_NM = PAD_NM + SPACE_NM
HALF_NM = PAD_NM // 2
assert HALF_NM % GRID_NM == 0 and (CUT_NM // 2) % GRID_NM == 0 and PAD_NM % 2 == 0 and CUT_NM % 2 == 0

STEP_COST = 1
VIA_COST = 2

# Negotiated congestion: every routing pass counts, the first included. In each pass after the
# first, a node shared by two nets costs HISTORY_COST more for every pass it has been shared so
# far, and each other net on it adds PRESENT_COST times PRESENT_GROWTH to the power of the pass.
PASSES = 24
HISTORY_COST = 1.0
PRESENT_COST = 1.0
PRESENT_GROWTH = 1.5


class RouteError(LayoutError):
    """A net could not be routed, or the input is not a routing problem; one line."""


class NoPath(RouteError):
    """No path joins a net's tree to one of its pins within the nodes it may use."""


class _Grid:
    """Track crossings inside area; a node is (layer index, column, row)."""

    def __init__(self, area):
        self.x0, self.columns = self._axis(area.left, area.right)
        self.y0, self.rows = self._axis(area.bottom, area.top)
        if self.columns < 1 or self.rows < 1:
            raise RouteError(f"area {area} holds no track of pitch {PITCH_NM} nm")

    @staticmethod
    def _axis(low, high):
        """First track and track count along one side, the room left over split between both ends."""
        first = -snap_down(-(low + HALF_NM))
        count = (high - HALF_NM - first) // PITCH_NM + 1
        spare = high - HALF_NM - first - (count - 1) * PITCH_NM
        return first + snap_down(spare // 2), count

    def centre(self, node):
        return self.x0 + node[1] * PITCH_NM, self.y0 + node[2] * PITCH_NM

    def pad(self, node):
        x, y = self.centre(node)
        return db.Box(x - HALF_NM, y - HALF_NM, x + HALF_NM, y + HALF_NM)

    def cut(self, node):
        x, y = self.centre(node)
        return db.Box(x - CUT_NM // 2, y - CUT_NM // 2, x + CUT_NM // 2, y + CUT_NM // 2)

    def near(self, layer, box, reach):
        """Nodes on layer whose centre lies less than reach from box along both x and y."""
        def span(low, high, origin, count):
            first = max(0, -((origin - low + reach - 1) // PITCH_NM))
            last = min(count - 1, (high + reach - 1 - origin) // PITCH_NM)
            return range(first, last + 1)
        return [(layer, i, j) for i in span(box.left, box.right, self.x0, self.columns)
                for j in span(box.bottom, box.top, self.y0, self.rows)]

    def neighbours(self, node):
        layer, i, j = node
        if layer == 0:
            steps = [(0, i - 1, j), (0, i + 1, j)]
        else:
            steps = [(1, i, j - 1), (1, i, j + 1)]
        found = [(step, STEP_COST) for step in steps if 0 <= step[1] < self.columns and 0 <= step[2] < self.rows]
        return found + [((1 - layer, i, j), VIA_COST)]


def track_origin(area):
    """(x, y) of the first track crossing that route() lays in area, so that a drawing can put its pins on tracks."""
    grid = _Grid(area)
    return grid.x0, grid.y0


def _joins(pad, pin, width):
    """True if pad and pin overlap and their union has no neck narrower than width.

    Where neither box spans the other along x or y, the union narrows to the diagonal of the
    overlap between two inside corners, which KLayout's width check measures.
    """
    overlap = pad & pin
    if overlap.empty() or overlap.width() <= 0 or overlap.height() <= 0:
        return False
    if overlap.width() in (pad.width(), pin.width()) or overlap.height() in (pad.height(), pin.height()):
        return True
    return overlap.width() ** 2 + overlap.height() ** 2 >= width ** 2


def _clear(box, layer, others):
    grown = box.enlarged(SPACE_NM, SPACE_NM)
    return not any(on == layer and grown.overlaps(other) for on, other in others)


def _reach(grid, problem, blocks):
    """The pins as routed: a pin that no clear pad joins is grown to the bounding box of itself
    and the nearest pad for which that box keeps the spacing from every other shape.

    Each pin grows once at most. A grown pin can take the free pads of a pin checked before it,
    so the check runs again until nothing changes.
    """
    pins = [list(given) for _, given in problem]
    grown = set()
    changed = True
    while changed:
        changed = False
        for n, net_pins in enumerate(pins):
            for k, (layer, box) in enumerate(net_pins):
                others = [shape for m, held in enumerate(pins) for j, shape in enumerate(held) if (m, j) != (n, k)] + blocks
                if (n, k) in grown or any(_joins(grid.pad(node), box, WIDTH_NM[layer]) and _clear(grid.pad(node), layer, others)
                                          for node in grid.near(layer, box, HALF_NM + SPACE_NM)):
                    continue
                wider = sorted(((box + grid.pad(node)).area(), node) for node in grid.near(layer, box, HALF_NM + PITCH_NM))
                for _, node in wider:
                    if _clear(box + grid.pad(node), layer, others):
                        net_pins[k] = (layer, box + grid.pad(node))
                        grown.add((n, k))
                        changed = True
                        break
    return pins, grown


def _shape(what, pair, area):
    try:
        layer, box = pair
    except (TypeError, ValueError):
        raise RouteError(f"{what} is not a (layer, box) pair but {pair!r}") from None
    if layer not in LAYERS:
        raise RouteError(f"{what} is on layer {layer!r}; the router draws met1 {LAYERS[0]} and met2 {LAYERS[1]} only")
    if not isinstance(box, db.Box) or box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RouteError(f"{what} is {box!r}, not a db.Box with positive width and height")
    if area is not None and not box.inside(area):
        raise RouteError(f"{what} ({LAYER_NAMES[LAYERS.index(layer)]} at {box}) is not inside the area {area}")
    return LAYERS.index(layer), box


def _check(nets, obstructions, area):
    if not isinstance(area, db.Box) or area.empty() or area.width() <= 0 or area.height() <= 0:
        raise RouteError(f"area {area!r} is not a db.Box with positive width and height")
    if not isinstance(nets, Mapping):
        raise RouteError(f"nets is a {type(nets).__name__}, not a mapping of net names to lists of (layer, box) pins")
    problem = []
    for name, pins in nets.items():
        if not isinstance(name, str) or not name:
            raise RouteError(f"net name {name!r} is not a non-empty string")
        if isinstance(pins, (str, bytes)) or not isinstance(pins, Sequence):
            raise RouteError(f"net {name}: pins are a {type(pins).__name__}, not a list of (layer, box)")
        if len(pins) < 2:
            raise RouteError(f"net {name}: {len(pins)} pin(s); a routed net needs two or more")
        problem.append((name, [_shape(f"net {name}: pin {k}", pin, area) for k, pin in enumerate(pins)]))

    # Pins that touch on one layer are a short between nets, or within one net a join the
    # router can't see: a path to both would close a loop.
    placed = [(name, k, layer, box) for name, pins in problem for k, (layer, box) in enumerate(pins)]
    for first, (name, k, layer, box) in enumerate(placed):
        for other, m, other_layer, other_box in placed[first + 1:]:
            if layer == other_layer and box.touches(other_box):
                where = f"touch on {LAYER_NAMES[layer]} at {box & other_box}"
                if other == name:
                    raise RouteError(f"net {name}: pins {k} and {m} {where}; give them as one pin")
                raise RouteError(f"net {name} pin {k} and net {other} pin {m} {where}, a short")

    if isinstance(obstructions, (str, bytes)) or not isinstance(obstructions, Sequence):
        raise RouteError(f"obstructions are a {type(obstructions).__name__}, not a list of (layer, box)")
    return problem, [_shape(f"obstruction {k}", one, None) for k, one in enumerate(obstructions)]


def _search(grid, sources, targets, blocked, goals, stats, extra=None):
    """Least-cost path from any source to any target, or None; stats["expanded"] counts the nodes expanded.

    Equal costs go to the node that is first as a (layer, column, row) tuple. goals are the
    index boxes of the targets' pins, for the A* estimate. Every access node of the net is a
    source, a target or blocked, so a path meets the net's metal only at its two ends. extra,
    where given, is {node: cost} added on entering a node; it is never negative, so the estimate
    stays below the cost.
    """
    def estimate(node):
        _, i, j = node
        return min(max(left - i, 0, i - right) + max(bottom - j, 0, j - top) for left, bottom, right, top in goals)

    cost, before, heap = {}, {}, []
    for node in sorted(sources):
        cost[node] = 0
        heap.append((estimate(node), 0, node))
    heapq.heapify(heap)
    while heap:
        _, spent, node = heapq.heappop(heap)
        if spent > cost[node]:
            continue
        stats["expanded"] += 1
        if node in targets:
            path = [node]
            while path[-1] in before:
                path.append(before[path[-1]])
            return path[::-1]
        for step, price in grid.neighbours(node):
            if step in blocked:
                continue
            total = spent + price + (extra.get(step, 0) if extra else 0)
            if total < cost.get(step, total + 1):
                cost[step], before[step] = total, node
                heapq.heappush(heap, (total + estimate(step), total, step))
    return None


def _bounds(nodes):
    columns, rows = [node[1] for node in nodes], [node[2] for node in nodes]
    return min(columns), min(rows), max(columns), max(rows)


def _route_net(grid, name, pins, given, blocked, stats, extra=None):
    """Paths (node lists) joining all pins of one net, nearest pin first, with extra ({node: cost}) on the way."""
    def describe(k):
        return f"pin {k} ({LAYER_NAMES[given[k][0]]} at {given[k][1]})"

    # access nodes and near misses
    joins, misses = {}, {}
    for k, (layer, box) in enumerate(pins):
        for node in grid.near(layer, box, HALF_NM + SPACE_NM):
            found = joins if _joins(grid.pad(node), box, WIDTH_NM[layer]) else misses
            found.setdefault(node, []).append(k)

    # A near miss beside a clean access node along its layer is an access node too, reached
    # through that neighbour: the run over both pads joins the pin and fills the gap.
    through = {}
    for node, missed in misses.items():
        for step, _ in grid.neighbours(node)[:-1]:
            run = grid.pad(node) + grid.pad(step)
            if (node not in joins and node not in blocked and step not in blocked and step not in misses
                    and set(missed) <= set(joins.get(step, ())) and all(_joins(run, pins[k][1], WIDTH_NM[pins[k][0]]) for k in missed)):
                through[node] = step
                break
    blocked = blocked | {node for node in misses if node not in through}
    candidates = sorted(node for node in set(joins) | set(through) if node not in blocked)
    free = [[node for node in candidates if k in joins.get(node, ()) or node in through and k in misses[node]] for k in range(len(pins))]
    for k, nodes in enumerate(free):
        if not nodes:
            raise RouteError(f"net {name}: {describe(k)} has no free access node (walled in by an obstruction or another net's metal)")

    # grow the tree, nearest pin first
    tree, connected, paths = set(free[0]), {0}, []
    while len(connected) < len(pins):
        remaining = [k for k in range(len(pins)) if k not in connected]
        targets = {}
        for k in remaining:
            for node in free[k]:
                targets.setdefault(node, k)
        path = _search(grid, tree, targets, blocked, [_bounds(free[k]) for k in remaining], stats, extra)
        stats["searches"] += 1
        if path is None:
            raise NoPath(f"net {name}: no route from its tree to {describe(remaining[0])}")
        if path[-1] in through and path[-2:-1] != [through[path[-1]]]:
            path.append(through[path[-1]])
        if path[0] in through and path[1] != through[path[0]]:
            path.insert(0, through[path[0]])
        paths.append(path)
        tree.update(path)
        for k in remaining:
            if path[-1] in free[k]:
                connected.add(k)
                tree.update(free[k])
    return paths


def _shapes(grid, path):
    """One box per straight run and a via at each change of layer."""
    shapes, start = [], 0
    for k in range(1, len(path) + 1):
        if k == len(path) or path[k][0] != path[start][0]:
            shapes.append((LAYERS[path[start][0]], grid.pad(path[start]) + grid.pad(path[k - 1])))
            if k < len(path):
                shapes.append((layers.VIA, grid.cut(path[k])))
            start = k
    return shapes


def route(cell, nets, obstructions, area, stats=None):
    """Routes nets ({name: [(layer, box)]}, in order) around obstructions ([(layer, box)]) inside area; draws into cell and returns {name: [(layer, box)]}.

    The first pass routes the nets in order, each kept off the nodes of the nets before it, or
    through them where nothing else reaches its pins. Then, for at most PASSES passes in all,
    the nets on nodes that two nets share are ripped up and routed again in order, with those
    nodes dearer each pass (negotiated congestion). A dict given as stats receives the grid's
    node count, the searches' count and expanded nodes, the passes and the rip-ups.
    """
    return _route(cell, nets, obstructions, area, stats, PASSES)


def _route(cell, nets, obstructions, area, stats, passes):
    problem, blocks = _check(nets, obstructions, area)
    if isinstance(passes, bool) or not isinstance(passes, int) or passes < 1:
        raise RouteError(f"passes = {passes!r} must be a whole number, 1 or more")
    grid = _Grid(area)
    stats = {} if stats is None else stats
    stats.update(nodes=len(LAYERS) * grid.columns * grid.rows, searches=0, expanded=0, passes=0, ripups=0)
    reach = HALF_NM + SPACE_NM

    # obstructions and pins
    reached, grown = _reach(grid, problem, blocks)
    walls = set()
    for layer, box in blocks:
        walls.update(grid.near(layer, box, reach))
    pin_walls = [{node for layer, box in pins for node in grid.near(layer, box, reach)} for pins in reached]
    hard = []
    for index in range(len(problem)):
        blocked = set(walls)
        for other, nodes in enumerate(pin_walls):
            if other != index:
                blocked |= nodes
        hard.append(blocked)

    owners, found = {}, {}

    def place(index, paths):
        found[index] = paths
        for node in {node for path in paths for node in path}:
            owners.setdefault(node, set()).add(index)

    def lift(index):
        for node in {node for path in found.pop(index) for node in path}:
            owners[node].discard(index)

    def others(index, present, history):
        extra = {}
        for node, held in owners.items():
            count = len(held - {index})
            if count or node in history:
                extra[node] = history.get(node, 0.0) + present * count
        return extra

    # first pass, in order
    stats["passes"] = 1
    for index, (name, given) in enumerate(problem):
        taken = {node for node, held in owners.items() if held}
        try:
            place(index, _route_net(grid, name, reached[index], given, hard[index] | taken, stats))
        except NoPath:
            if not taken:
                raise
            place(index, _route_net(grid, name, reached[index], given, hard[index], stats, others(index, PRESENT_COST, {})))

    # negotiation
    history = {}
    while True:
        shared = sorted(node for node, held in owners.items() if len(held) > 1)
        if not shared:
            break
        if stats["passes"] >= passes:
            node = shared[0]
            first, second = sorted(owners[node])[:2]
            x, y = grid.centre(node)
            raise RouteError(f"net {problem[first][0]}: still shares a {LAYER_NAMES[node[0]]} track at ({x}, {y}) nm with net "
                             f"{problem[second][0]} after {passes} passes")
        for node in shared:
            history[node] = history.get(node, 0.0) + HISTORY_COST
        present = PRESENT_COST * PRESENT_GROWTH ** stats["passes"]
        crossing = sorted({index for node in shared for index in owners[node]})
        stats["passes"] += 1
        for index in crossing:
            name, given = problem[index]
            lift(index)
            stats["ripups"] += 1
            place(index, _route_net(grid, name, reached[index], given, hard[index], stats, others(index, present, history)))

    routed = {}
    for index, (name, given) in enumerate(problem):
        routed[name] = [(LAYERS[layer], box) for k, (layer, box) in enumerate(reached[index]) if (index, k) in grown]
        routed[name] += [shape for path in found[index] for shape in _shapes(grid, path)]
    for shapes in routed.values():
        for layer, box in shapes:
            rect(cell, layer, box)
    return routed
