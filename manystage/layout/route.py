# Track router

import heapq

import klayout.db as db

from manystage.errors import InputError
from manystage.layout import layers
from manystage.layout import rules as r
from manystage.layout.draw import Canvas
from manystage.layout.rules import nm

METALS = (2, 3, 4)

# wire, Metal2 to Metal5 section 5.17
WIDTH = nm(r.MN_A)
SPACE = nm(r.MN_B)
AREA = int(round(r.MN_D * 1e6))  # nm2

# via pad, Via2 to Via4 section 5.20, with the same enclosure on all four sides as Canvas.via
ENCLOSURE = max(r.VN_C1, r.MN_C1)
PAD = nm(r.VN_A) + 2 * nm(ENCLOSURE)

# Two via pads on neighbouring tracks keep exactly the metal spacing, so a via never costs the
# track beside it and any two wires of the grid are legal side by side.
PITCH = r.snap(PAD + SPACE, up=True)
ORIGIN = (0, 0)

# wide metal, Metal2 to Metal5 section 5.17 (Mn.e and Mn.f): width over, parallel run over, space
WIDE = ((nm(0.39), nm(1.0), nm(r.MN_E)), (nm(10.0), nm(10.0), nm(r.MN_F)))

# axis of the preferred runs (0 for x)
PREFERRED = {2: 0, 3: 1, 4: 0}

# search costs
STEP = 1
WRONG_WAY = 3
VIA = 3

# probes around a grid point
HALF_PAD = PAD // 2
HALF_WIDTH = WIDTH // 2
PAD_PROBE = ((-HALF_PAD, HALF_PAD), (-HALF_PAD, HALF_PAD))
WIRE_PROBE = ((-HALF_WIDTH, HALF_WIDTH), (-HALF_WIDTH, HALF_WIDTH))
EDGE_PROBE = {
    0: ((-HALF_WIDTH, PITCH + HALF_WIDTH), (-HALF_WIDTH, HALF_WIDTH)),
    1: ((-HALF_WIDTH, HALF_WIDTH), (-HALF_WIDTH, PITCH + HALF_WIDTH)),
}


def _check_metal(metal):
    if metal not in METALS:
        raise InputError(f"the router works on Metal2 to Metal4, not on {layers.name(metal)}")


def _um(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def _ceil(value, step):
    return -(-value // step)


def _grow(metal, box):
    """A lone pad grown along the metal's preferred runs to the least area."""
    # Canvas.pad reads nothing of its canvas, so it is called without one to keep the same rounding.
    return Canvas.pad(None, metal, box, "x" if PREFERRED[metal] == 0 else "y")


def _grown_probe(metal):
    box = _grow(metal, db.Box(-HALF_PAD, -HALF_PAD, HALF_PAD, HALF_PAD))
    return (box.left, box.right), (box.bottom, box.top)


GROWN_PROBE = {metal: _grown_probe(metal) for metal in METALS}


def access(metal):
    """The least pin box, centred on the grid point at ORIGIN, that takes a via from above or below."""
    _check_metal(metal)
    x, y = ORIGIN
    return db.Box(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD)


class _Grid:
    """The track points whose via pad lies inside the area."""

    def __init__(self, area):
        ox, oy = ORIGIN
        self.i0 = _ceil(area.left + HALF_PAD - ox, PITCH)
        self.i1 = (area.right - HALF_PAD - ox) // PITCH
        self.j0 = _ceil(area.bottom + HALF_PAD - oy, PITCH)
        self.j1 = (area.top - HALF_PAD - oy) // PITCH
        self.area = area

    def x(self, i):
        return ORIGIN[0] + i * PITCH

    def y(self, j):
        return ORIGIN[1] + j * PITCH

    def inside(self, i, j):
        return self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1

    def near(self, box, probe, space=0):
        """Points whose probe, grown by the space, overlaps the box by more than a touch."""
        (xlo, xhi), (ylo, yhi) = probe
        columns = _clip(_overlap(box.left, box.right, xlo, xhi, space, ORIGIN[0]), self.i0, self.i1)
        rows = _clip(_overlap(box.bottom, box.top, ylo, yhi, space, ORIGIN[1]), self.j0, self.j1)
        return [(i, j) for i in columns for j in rows]

    def joined(self, box, probe):
        """Points whose probe and the box overlap without leaving a neck narrower than the least width.

        That holds when one holds the other's extent along an axis (a tee or a cross), or when
        they overlap by the least width along both axes. A shape that clips another's corner by
        less leaves a neck.
        """
        (xlo, xhi), (ylo, yhi) = probe
        found = set()
        spans = []
        for low, high, probe_low, probe_high, origin, first, last in (
                (box.left, box.right, xlo, xhi, ORIGIN[0], self.i0, self.i1),
                (box.bottom, box.top, ylo, yhi, ORIGIN[1], self.j0, self.j1)):
            overlap = _clip(_overlap(low, high, probe_low, probe_high, 0, origin), first, last)
            ends = (low - probe_low - origin, high - probe_high - origin)
            held = _clip(range(_ceil(min(ends), PITCH), max(ends) // PITCH + 1), first, last)
            wide = _clip(range(_ceil(low + WIDTH - probe_high - origin, PITCH),
                               (high - WIDTH - probe_low - origin) // PITCH + 1), first, last)
            if high - low < WIDTH:
                wide = range(0)
            spans.append((overlap, held, wide))
        (x_overlap, x_held, x_wide), (y_overlap, y_held, y_wide) = spans
        for columns, rows in ((x_held, y_overlap), (x_overlap, y_held), (x_wide, y_wide)):
            found.update((i, j) for i in columns if i in x_overlap for j in rows if j in y_overlap)
        return found

    def terminals(self, box):
        """Points whose wire end overlaps the box and whose via pad joins it."""
        joined = self.joined(box, PAD_PROBE)
        return [point for point in self.near(box, WIRE_PROBE) if point in joined]

    def box(self, i, j, probe):
        (xlo, xhi), (ylo, yhi) = probe
        return db.Box(self.x(i) + xlo, self.y(j) + ylo, self.x(i) + xhi, self.y(j) + yhi)


def _overlap(low, high, probe_low, probe_high, space, origin):
    """Indices along one axis whose probe, grown by the space, overlaps the span by more than a touch."""
    return range((low - probe_high - space - origin) // PITCH + 1, _ceil(high - probe_low + space - origin, PITCH))


def _clip(indices, first, last):
    return range(max(first, indices.start), min(last + 1, indices.stop))


class _Maps:
    """Where one net may not put a pad, run a wire or stack two vias."""

    def __init__(self):
        self.blocked = {m: set() for m in METALS}
        self.edges = {m: set() for m in METALS}
        self.unstackable = {m: set() for m in METALS}

    def other(self, grid, spaced):
        """Block every point and run that would come within the space of another net's shape."""
        for m, box, space in spaced:
            self.blocked[m].update(grid.near(box, PAD_PROBE, space))
            for axis in (0, 1):
                self.edges[m].update((i, j, axis) for i, j in grid.near(box, EDGE_PROBE[axis], space))
            self.unstackable[m].update(grid.near(box, GROWN_PROBE[m], space))

    def own(self, grid, spaced):
        """Block points and runs near the net's own shapes, unless they join them cleanly."""
        for m, box, space in spaced:
            joined = grid.joined(box, PAD_PROBE)
            self.blocked[m].update(n for n in grid.near(box, PAD_PROBE, space) if n not in joined)
            joined = grid.joined(box, GROWN_PROBE[m])
            self.unstackable[m].update(n for n in grid.near(box, GROWN_PROBE[m], space) if n not in joined)
            for axis in (0, 1):
                joined = grid.joined(box, EDGE_PROBE[axis])
                near = grid.near(box, EDGE_PROBE[axis], space)
                self.edges[m].update((i, j, axis) for i, j in near if (i, j) not in joined)


def _spaced(boxes_by_metal):
    """Each shape with its spacing, plus the wide parts of the merged metal with theirs."""
    found = []
    for m in METALS:
        boxes = boxes_by_metal.get(m, [])
        if not boxes:
            continue
        found += [(m, box, SPACE) for box in boxes]
        merged = db.Region(boxes)
        for width, _, space in WIDE:
            wide = merged.sized(-(width // 2)).sized(width // 2)
            found += [(m, polygon.bbox(), space) for polygon in wide.decompose_trapezoids_to_region().each()]
    return found


class _Tree:
    """The wires and vias of one net so far, on the grid."""

    def __init__(self, grid, covered):
        self.grid = grid
        self.covered = covered  # {metal: points where a pad joins an own shape of the least area}
        self.nodes = set()
        self.edges = {m: set() for m in METALS}
        self.vias = set()  # (i, j, lower metal)

    def add(self, path):
        self.nodes.update(path)
        for (i, j, m), (i2, j2, m2) in zip(path, path[1:]):
            if m != m2:
                self.vias.add((i, j, min(m, m2)))
            elif i != i2:
                self.edges[m].add((min(i, i2), j, 0))
            else:
                self.edges[m].add((i, min(j, j2), 1))

    def lone(self, i, j, m):
        runs = self.edges[m]
        touching = (i, j, 0) in runs or (i - 1, j, 0) in runs or (i, j, 1) in runs or (i, j - 1, 1) in runs
        return not touching and (i, j) not in self.covered[m]

    def metal(self):
        """Wire and pad boxes by metal, with lone pads grown."""
        grid = self.grid
        found = {m: set() for m in METALS}

        # join each line of runs into one wire
        for m in METALS:
            for axis in (0, 1):
                lines = {}
                for i, j, run_axis in sorted(self.edges[m]):
                    if run_axis == axis:
                        lines.setdefault(j if axis == 0 else i, []).append(i if axis == 0 else j)
                for line, steps in lines.items():
                    start = steps[0]
                    for k, step in enumerate(steps):
                        if k + 1 == len(steps) or steps[k + 1] != step + 1:
                            if axis == 0:
                                box = db.Box(grid.x(start) - HALF_WIDTH, grid.y(line) - HALF_WIDTH,
                                             grid.x(step + 1) + HALF_WIDTH, grid.y(line) + HALF_WIDTH)
                            else:
                                box = db.Box(grid.x(line) - HALF_WIDTH, grid.y(start) - HALF_WIDTH,
                                             grid.x(line) + HALF_WIDTH, grid.y(step + 1) + HALF_WIDTH)
                            found[m].add(_key(box))
                            if k + 1 < len(steps):
                                start = steps[k + 1]

        # put a pad on both metals of every via
        for i, j, lower in self.vias:
            for m in (lower, lower + 1):
                pad = grid.box(i, j, PAD_PROBE)
                found[m].add(_key(_grow(m, pad) if self.lone(i, j, m) else pad))
        return {m: [db.Box(*key) for key in sorted(boxes)] for m, boxes in found.items() if boxes}

    def cuts(self):
        """Via areas by lower metal."""
        found = {}
        for i, j, lower in sorted(self.vias):
            found.setdefault(lower, []).append(self.grid.box(i, j, PAD_PROBE))
        return found


def _key(box):
    return box.left, box.bottom, box.right, box.top


class _NoRoute(Exception):
    def __init__(self, net, reason):
        super().__init__(reason)
        self.net = net
        self.reason = reason


class Routed:
    """The wires and vias of every routed net."""

    def __init__(self, order, metal, cuts):
        self.nets = order
        self._metal = metal  # {net: {metal: [box]}}
        self._cuts = cuts  # {net: {lower metal: [via area]}}

    def draw(self, canvas, nets=None):
        for net in nets or self.nets:
            for m, boxes in self._metal[net].items():
                for box in boxes:
                    canvas.rect(layers.metal(m), box)
            for lower, areas in self._cuts[net].items():
                for area in areas:
                    canvas.cuts(layers.CUTS[lower - 1], area, ENCLOSURE)

    def shapes(self, net=None):
        """{layer: [box]} as draw writes them, of one net or of all."""
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = Canvas(layout, layout.create_cell("route"))
        self.draw(canvas, None if net is None else [net])
        found = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            boxes = sorted((shape.box for shape in canvas.cell.shapes(index).each()), key=_key)
            if boxes:
                found[(info.layer, info.datatype)] = boxes
        return found


class Router:
    """Routes named nets between their pins on the track grid of Metal2 to Metal4."""

    def __init__(self, area):
        self.area = db.Box(area)
        self.grid = _Grid(self.area)
        self.obstacles = []  # (metal, box, net)
        self.pins = {}  # net: [(metal, box)]

    def obstacle(self, metal, box, net=None):
        _check_metal(metal)
        self.obstacles.append((metal, db.Box(box), net))

    def pin(self, net, metal, box):
        _check_metal(metal)
        if not net:
            raise InputError("a pin needs a net name")
        self.pins.setdefault(net, []).append((metal, db.Box(box)))

    def route(self):
        fixed = self._fixed()
        nets = [net for net in self.pins if len(self.pins[net]) > 1]
        order = sorted(nets, key=lambda net: (self._span(net), net))

        # route in order, and move a net that fails to the front and start again
        for _ in range(max(1, len(order))):
            trees = {}
            failed = None
            for net in order:
                try:
                    trees[net] = self._route_net(net, fixed, trees)
                except _NoRoute as blocked:
                    failed = blocked
                    break
            if failed is None:
                break
            if order[0] == failed.net:
                raise InputError(f"no route for net {failed.net}: {failed.reason}")
            order.remove(failed.net)
            order.insert(0, failed.net)
        else:
            raise InputError(f"no route for net {failed.net}: {failed.reason}")

        routed = Routed(order, {net: tree.metal() for net, tree in trees.items()},
                        {net: tree.cuts() for net, tree in trees.items()})

        # check the drawn result
        drawn = {}
        for net, pins in self.pins.items():
            shapes = routed.shapes(net) if net in trees else {}
            for m, box in pins:
                shapes.setdefault(layers.metal(m), []).append(box)
            drawn[net] = shapes
        fenced = {}
        for m, box, net in self.obstacles:
            fenced.setdefault(net, {}).setdefault(layers.metal(m), []).append(box)
        check(drawn, SPACE, fenced)
        return routed

    def _span(self, net):
        box = db.Box()
        for _, pin in self.pins[net]:
            box += pin
        return box.width() + box.height()

    def _fixed(self):
        """Pins and obstacles by owner (a net, or None for an unnamed obstacle) and metal."""
        owners = {}
        for net, pins in self.pins.items():
            for m, box in pins:
                owners.setdefault(net, {}).setdefault(m, []).append(box)
        for m, box, net in self.obstacles:
            owners.setdefault(net, {}).setdefault(m, []).append(box)
        return owners

    def _route_net(self, net, fixed, trees):
        grid = self.grid

        # block other nets' shapes, routed wires included
        others = _Maps()
        for owner, shapes in fixed.items():
            if owner != net:
                boxes = {m: list(found) for m, found in shapes.items()}
                if owner in trees:
                    for m, wires in trees[owner].metal().items():
                        boxes.setdefault(m, []).extend(wires)
                others.other(grid, _spaced(boxes))

        # note where the net's own shapes give a pad the least area
        own = fixed.get(net, {})
        covered = {m: set() for m in METALS}
        for m, boxes in own.items():
            for polygon in db.Region(boxes).merged().each():
                if polygon.area() >= AREA:
                    for box in db.Region(polygon).decompose_trapezoids_to_region().each():
                        covered[m].update(grid.terminals(box.bbox()))
        tree = _Tree(grid, covered)

        def usable(point, maps):
            i, j, m = point
            return (i, j) not in others.blocked[m] and (i, j) not in maps.blocked[m]

        # find the grid points of each pin
        mine = _Maps()
        mine.own(grid, _spaced(own))
        ends = []
        for m, box in self.pins[net]:
            found = [(i, j, m) for i, j in grid.terminals(box) if usable((i, j, m), mine)]
            if not found:
                raise _NoRoute(net, f"its pin on {layers.name(m)} at {_um(box.center())} holds no free grid point")
            ends.append(found)

        # grow the tree from the first pin, nearest pin next
        tree.nodes.update(ends[0])
        waiting = list(range(1, len(ends)))
        while waiting:
            points = [(grid.x(i), grid.y(j)) for i, j, _ in sorted(tree.nodes)]
            nearest = min(waiting, key=lambda k: (_distance(self.pins[net][k][1].center(), points), k))
            waiting.remove(nearest)
            if tree.nodes.intersection(ends[nearest]):
                tree.nodes.update(ends[nearest])
                continue
            mine = _Maps()
            boxes = {m: list(found) for m, found in own.items()}
            for m, wires in tree.metal().items():
                boxes.setdefault(m, []).extend(wires)
            mine.own(grid, _spaced(boxes))
            sources = [point for point in sorted(tree.nodes) if usable(point, mine)]
            path = self._search(sources, ends[nearest], tree, others, mine, usable)
            if path is None:
                m, box = self.pins[net][nearest]
                raise _NoRoute(net, f"no path reaches its pin on {layers.name(m)} at {_um(box.center())}")
            tree.add(path)
            tree.nodes.update(ends[nearest])
        return tree

    def _search(self, sources, targets, tree, others, mine, usable):
        """A* from the tree to any target point.

        A state notes whether its metal holds only a via pad so far, because a second via there
        leaves a lone pad that must grow, and the grown pad needs room.
        """
        covered = tree.covered
        grid = self.grid
        goal = set(targets)
        i_low, i_high = min(t[0] for t in targets), max(t[0] for t in targets)
        j_low, j_high = min(t[1] for t in targets), max(t[1] for t in targets)

        def estimate(i, j):
            return (max(0, i_low - i, i - i_high) + max(0, j_low - j, j - j_high)) * STEP

        def stackable(i, j, m):
            if (i, j) in covered[m]:
                return True
            if (i, j) in others.unstackable[m] or (i, j) in mine.unstackable[m]:
                return False
            return grid.box(i, j, GROWN_PROBE[m]).inside(grid.area)

        def runnable(i, j, m, axis):
            return (i, j, axis) not in others.edges[m] and (i, j, axis) not in mine.edges[m]

        # start from every point of the tree
        cost = {}
        parent = {}
        done = set()
        heap = []
        for i, j, m in sources:
            state = (i, j, m, tree.lone(i, j, m))
            cost[state] = 0
            heapq.heappush(heap, (estimate(i, j), estimate(i, j), state))
        while heap:
            _, _, state = heapq.heappop(heap)
            if state in done:
                continue
            done.add(state)
            i, j, m, lifted = state
            spent = cost[state]

            # stop at the first target, once its pad can stand alone
            if (i, j, m) in goal and (not lifted or stackable(i, j, m)):
                path = [(i, j, m)]
                while state in parent:
                    state = parent[state]
                    path.append(state[:3])
                return path[::-1]

            # step along the metal, or through a via to the next one
            moves = []
            for di, dj, axis, run in ((1, 0, 0, (i, j)), (-1, 0, 0, (i - 1, j)), (0, 1, 1, (i, j)), (0, -1, 1, (i, j - 1))):
                nxt = (i + di, j + dj, m)
                if grid.inside(nxt[0], nxt[1]) and usable(nxt, mine) and runnable(*run, m, axis):
                    moves.append(((*nxt, False), STEP if PREFERRED[m] == axis else WRONG_WAY))
            for other in (m - 1, m + 1):
                if other in METALS and usable((i, j, other), mine) and (not lifted or stackable(i, j, m)):
                    moves.append(((i, j, other, True), VIA))

            # keep the cheaper way to each state
            for nxt, step in moves:
                total = spent + step
                if total < cost.get(nxt, total + 1):
                    cost[nxt] = total
                    parent[nxt] = state
                    guess = estimate(nxt[0], nxt[1])
                    heapq.heappush(heap, (total + guess, guess, nxt))
        return None


def _distance(centre, points):
    return min(abs(x - centre.x) + abs(y - centre.y) for x, y in points)


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region


def _name(net):
    return "an unnamed obstacle" if net is None else f"net {net}"


def check(shapes_by_net, spacing=SPACE, fixed=None):
    """Raise InputError on a short between nets or an open within a net.

    shapes_by_net maps each net to {layer: [shape]}, metals and cuts, and every net's shapes
    must form one piece. fixed maps a net, or None for an unnamed obstacle, to shapes that
    must keep clear of other nets but need not join anything.
    """
    fixed = fixed or {}
    owners = sorted(set(shapes_by_net) | set(fixed), key=lambda net: (net is None, str(net)))

    # keep every pair of owners apart on each metal
    for index, metal in enumerate(layers.METALS, start=1):
        regions = []
        for owner in owners:
            boxes = list(shapes_by_net.get(owner, {}).get(metal, [])) + list(fixed.get(owner, {}).get(metal, []))
            if boxes:
                region = _region(boxes)
                wide = [(region.sized(-(width // 2)).sized(width // 2), run, space) for width, run, space in WIDE]
                regions.append((owner, region, wide))
        for k, (first, one, one_wide) in enumerate(regions):
            for second, two, two_wide in regions[k + 1:]:
                if first is None and second is None:
                    continue
                found = _clash(one, two, spacing, one_wide, two_wide)
                if found is not None:
                    raise InputError(f"short between {_name(first)} and {_name(second)} on {layers.name(index)}"
                                     f" near {_um(found.center())}")

    # join each net's pieces through its cuts
    for net in owners:
        if net in shapes_by_net:
            pieces = _pieces(shapes_by_net[net])
            if pieces > 1:
                raise InputError(f"open in net {net}: its pins and wires form {pieces} separate pieces")


def _clash(one, two, spacing, one_wide, two_wide):
    """The box of a place where two regions touch or come too close, or None."""
    touching = one.interacting(two)
    if not touching.is_empty():
        return touching.bbox()
    close = one.separation_check(two, spacing)
    if not close.is_empty():
        return close.bbox()

    # space to wide metal counts only along a long enough parallel run, as in the kit's deck
    for near, parts in ((one, two_wide), (two, one_wide)):
        for part, run, space in parts:
            if not part.is_empty():
                close = near.separation_check(part, space, False, db.Region.Euclidian, None, run + 1, None)
                if not close.is_empty():
                    return close.bbox()
    return None


def _pieces(shapes):
    """How many connected pieces the metals and cuts of one net form."""
    nodes = []
    by_metal = {}
    for index, metal in enumerate(layers.METALS, start=1):
        boxes = shapes.get(metal, [])
        if boxes:
            by_metal[index] = []
            for polygon in _region(boxes).merged().each():
                by_metal[index].append(len(nodes))
                nodes.append(polygon)
    parent = list(range(len(nodes)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    # tie each cut to the metal below and above it
    for lower, cut in enumerate(layers.CUTS, start=1):
        for box in shapes.get(cut, []):
            node = len(nodes)
            nodes.append(box)
            parent.append(node)
            for m in (lower, lower + 1):
                for k in by_metal.get(m, []):
                    if nodes[k].touches(box):
                        parent[root(k)] = root(node)
    return len({root(k) for k in range(len(nodes))})
