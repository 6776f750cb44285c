"""A two-layer grid router for frast_vg1ls: Metal1 and Metal2 only (the pad
slot's rails cover Metal3 and up over the whole cell), every wire on one grid.

The cell's drawing registers every Metal1 and Metal2 shape it draws with its
net (devices' strips and gate bars, taps, rails, pins); each net's shapes
that touch form its terminals.  The router joins each net's terminals one
at a time (the nearest first, Dijkstra from the tree built so far) on a grid
of PITCH in x and y: a node on a layer is usable by a net where the node's
via pad keeps the layer's spacing from every shape of another net, and
either overlaps the net's own shape (a pin: the wire merges with it) or
keeps the spacing from it too (no notch).  With PITCH = 0.5 um a wire
(0.2 um) and a via pad (0.29 um) on one node keep the spacing of both
metals from anything on the next, so only nodes are checked.

Metal1 runs preferably in y, Metal2 in x; a via costs VIA_COST steps.
"""
import heapq

import klayout.db as db

from ...draw import box, rect, snap
from ...rules import rule

PITCH = 0.5
WIRE = 0.2
LAYERS = ("Metal1", "Metal2")
VIA = rule("V1.a")
PAD = VIA + 2 * rule("V1.c1")                     # 0.29: the via's end-of-line enclosure on every side
SPACE = {"Metal1": rule("M1.b"), "Metal2": rule("M2.b")}
HALF = {"Metal1": PAD / 2, "Metal2": PAD / 2}
VIA_COST = 4
WRONG_WAY = 3
OVERLAP = 0.16


class RouteError(ValueError):
    pass


def _pin(x, y, h, b):
    """A wire's end at (x, y) (half-width h) overlaps b enough to merge with
    it: by at least OVERLAP (or b's whole extent) in x and in y, so the
    joint is no neck."""
    ox = min(x + h, b.right) - max(x - h, b.left)
    oy = min(y + h, b.top) - max(y - h, b.bottom)
    return ox >= min(OVERLAP, b.width()) - 1e-9 and oy >= min(OVERLAP, b.height()) - 1e-9


class Router:
    def __init__(self, x0, y0, x1, y1):
        """The grid covers x0..x1, y0..y1 (um): nodes from x0 + PITCH / 2 on."""
        self.ox, self.oy = snap(x0), snap(y0)
        self.nx = int((x1 - x0) // PITCH)
        self.ny = int((y1 - y0) // PITCH)
        self.shapes = []           # (layer, DBox, net)
        self.used = {}             # (l, i, j) -> net, wires routed
        self.wires = []            # (layer, DBox) drawn
        self.vias = []             # (x, y)
        self.paths = {}            # net -> [[(l, i, j)...]]

    def xy(self, i, j):
        return round(self.ox + PITCH / 2 + i * PITCH, 4), round(self.oy + PITCH / 2 + j * PITCH, 4)

    def add(self, layer, b, net):
        if layer in LAYERS:
            self.shapes.append((layer, b.dup(), net))

    # ---- the grid's state -------------------------------------------------
    def _index(self):
        """{(l, i, j): (overlap nets, near nets)} of every node a shape reaches."""
        st = {}
        self.ids = {}              # (l, i, j) -> ({shape ids it lands on}, {shape ids it is near})
        for k, (layer, b, net) in enumerate(self.shapes):
            l = LAYERS.index(layer)
            h, s = HALF[layer], SPACE[layer]
            reach = h + s
            i0 = max(0, int((b.left - reach - self.ox - PITCH / 2) // PITCH))
            i1 = min(self.nx - 1, int((b.right + reach - self.ox - PITCH / 2) // PITCH) + 1)
            j0 = max(0, int((b.bottom - reach - self.oy - PITCH / 2) // PITCH))
            j1 = min(self.ny - 1, int((b.top + reach - self.oy - PITCH / 2) // PITCH) + 1)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    x, y = self.xy(i, j)
                    dx = max(b.left - (x + h), (x - h) - b.right, 0.0)
                    dy = max(b.bottom - (y + h), (y - h) - b.top, 0.0)
                    if _pin(x, y, WIRE / 2, b):
                        st.setdefault((l, i, j), (set(), set()))[0].add(net)
                        self.ids.setdefault((l, i, j), (set(), set()))[0].add(k)
                    elif dx * dx + dy * dy < s * s - 1e-9:
                        st.setdefault((l, i, j), (set(), set()))[1].add(net)
                        self.ids.setdefault((l, i, j), (set(), set()))[1].add(k)
        self.state = st

    def usable(self, node, net):
        return self.kind(node, net) is not None

    def kind(self, node, net):
        """'pin' (the node's pad overlaps the net's own shape or wire),
        'near' (within the spacing of the net's own shape: a wire may pass
        it straight, never run along the shape nor take a via there),
        'free', or None (another net's)."""
        s = self.state.get(node)
        if node in self.used:
            if self.used[node] != net:
                return None
            # a wire of the net passes here; near its own shape it stays 'near'
            return "near" if s is not None and net in s[1] and net not in s[0] else "pin"
        if s is None:
            return "free"
        over, near = s
        if (over | near) - {net}:
            return None
        return "pin" if net in over else "near" if net in near else "free"
    def pins(self, net, boxes):
        """Grid nodes usable by net whose pad overlaps one of boxes [(layer, DBox)]."""
        out = set()
        for layer, b in boxes:
            l = LAYERS.index(layer)
            h = HALF[layer]
            i0 = max(0, int((b.left - h - self.ox - PITCH / 2) // PITCH))
            i1 = min(self.nx - 1, int((b.right + h - self.ox - PITCH / 2) // PITCH) + 1)
            j0 = max(0, int((b.bottom - h - self.oy - PITCH / 2) // PITCH))
            j1 = min(self.ny - 1, int((b.top + h - self.oy - PITCH / 2) // PITCH) + 1)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    x, y = self.xy(i, j)
                    if _pin(x, y, WIRE / 2, b) and self.usable((l, i, j), net):
                        out.add((l, i, j))
        return out

    # ---- terminals ----------------------------------------------------------
    def terminals(self, net, joined=()):
        """The net's shapes grouped into terminals: shapes on one layer that
        touch, and groups the caller says are joined (joined: [(layer, DBox),
        (layer, DBox)] pairs, e.g. a device's Metal1 strip and its Metal2)."""
        mine = [(layer, b) for layer, b, n in self.shapes if n == net]
        parent = list(range(len(mine)))

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for a in range(len(mine)):
            for c in range(a + 1, len(mine)):
                if mine[a][0] == mine[c][0] and mine[a][1].touches(mine[c][1]):
                    parent[find(a)] = find(c)
                else:
                    for p, q in joined:
                        if (mine[a] == p and mine[c] == q) or (mine[a] == q and mine[c] == p):
                            parent[find(a)] = find(c)
        groups = {}
        for k, s in enumerate(mine):
            groups.setdefault(find(k), []).append(s)
        return list(groups.values())

    # ---- search ---------------------------------------------------------------
    def _neighbours(self, node):
        l, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < self.nx and 0 <= b < self.ny:
                horiz = di != 0
                cost = 1 if (horiz == (l == 1)) else WRONG_WAY
                yield (l, a, b), cost
        yield (1 - l, i, j), VIA_COST

    def _straight_out(self, a, b):
        """A wire may enter a node near the net's own shape only straight
        out of that very shape: from a node landing on every shape b is
        near (so the wire and the shape merge, no notch between them)."""
        near = self.ids.get(b, (set(), set()))[1]
        return bool(near) and near <= self.ids.get(a, (set(), set()))[0]

    def _search(self, net, sources, targets, window):
        (i0, j0, i1, j1) = window
        dist = {n: 0 for n in sources}
        prev = {}
        heap = [(0, n) for n in sources]
        heapq.heapify(heap)
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist.get(n, 1e18):
                continue
            if n in targets:
                path = [n]
                while path[-1] in prev:
                    path += prev[path[-1]]
                return path[::-1]
            for m, c in self._neighbours(n):
                if not (i0 <= m[1] <= i1 and j0 <= m[2] <= j1):
                    continue
                km = self.kind(m, net)
                if km is None:
                    continue
                via = []
                if m[0] != n[0]:
                    # a via: its pads on both layers, so neither may be near the net's own shape
                    if "near" in (km, self.kind(n, net)) or self.kind((1 - m[0], m[1], m[2]), net) is None:
                        continue
                elif km == "near" and not self._straight_out(n, m):
                    # straight over it into the shape it is near, or not at all
                    q = (m[0], 2 * m[1] - n[1], 2 * m[2] - n[2])
                    if not (0 <= q[1] < self.nx and 0 <= q[2] < self.ny) or self.kind(q, net) in (None, "near") \
                            or not self._straight_out(q, m):
                        continue
                    via, m, c = [m], q, 2 * c
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = via + [n]
                    heapq.heappush(heap, (nd, m))
        return None

    def route(self, net, joined=(), margin=12):
        """Join every terminal of net; the nodes used become the net's."""
        terms = [self.pins(net, t) for t in self.terminals(net, joined)]
        if any(not t for t in terms):
            bad = [t for t, p in zip(self.terminals(net, joined), terms) if not p]
            raise RouteError(f"{net}: a terminal with no usable grid node: {[(l, str(b)) for l, b in bad[0]]}")
        if len(terms) < 2:
            return
        tree = set(terms[0])
        left = terms[1:]
        self.paths.setdefault(net, [])
        while left:
            # the nearest terminal to the tree first (by node distance)
            def gap(t):
                return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in t for b in list(tree)[:400])
            left.sort(key=gap)
            target = left.pop(0)
            allnodes = tree | target
            for k in range(3):
                m = margin * (k + 1) if k < 2 else max(self.nx, self.ny)
                win = (max(0, min(n[1] for n in allnodes) - m), max(0, min(n[2] for n in allnodes) - m),
                       min(self.nx - 1, max(n[1] for n in allnodes) + m),
                       min(self.ny - 1, max(n[2] for n in allnodes) + m))
                path = self._search(net, tree, target, win)
                if path:
                    break
            if path is None:
                raise RouteError(f"{net}: no path to a terminal at {self.xy(*next(iter(target))[1:])}")
            for n in path:
                self.used[n] = net
            tree |= set(path) | target
            self.paths[net].append(path)

    # ---- drawing ---------------------------------------------------------------
    def draw(self, cell, ly):
        """The routed wires: a WIRE-wide bar between consecutive nodes of a
        layer, a via and its two pads where a path changes layer."""
        hw = WIRE / 2
        for net, paths in self.paths.items():
            for path in paths:
                for a, b in zip(path, path[1:]):
                    xa, ya = self.xy(a[1], a[2])
                    xb, yb = self.xy(b[1], b[2])
                    if a[0] == b[0]:
                        r = box(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)
                        rect(cell, ly, LAYERS[a[0]], r)
                        self.wires.append((LAYERS[a[0]], r, net))
                    else:
                        rect(cell, ly, "Via1", box(xa - VIA / 2, ya - VIA / 2, xa + VIA / 2, ya + VIA / 2))
                        for layer in LAYERS:
                            p = box(xa - PAD / 2, ya - PAD / 2, xa + PAD / 2, ya + PAD / 2)
                            rect(cell, ly, layer, p)
                            self.wires.append((layer, p, net))
