"""frast_vg1ls's drawing: the keep-alive bias and three shifter bands, wired
by the two-layer grid router (route.py) on Metal1 and Metal2 alone.

Floor plan, bottom to top: the bias band (IOVSS rail; MBD, MXC; MBR, MXR,
MBS in a VDD NWell under the VDD rail), then one band per path, c, b, a,
each the same drawing but for its last inverter (MB2P, MB2N, sized by the
path's strength) and the VG2 well that holds MB2N:

    IOVSS rail over a substrate tap
    substrate nMOS: the input's (MI1N, MI2N, MRAN, MRBN, MCA, MCB), then
        each branch's input devices (MNK, MNW, MNWB, MNS, MNT)
    the VDD NWell of the input's pMOS (MI1P, MI2P, MRAP, MRBP) and the
        isolated p-wells: A1, A2 (rings on VDD), E11, E21, E12, E22 (rings
        on IOVDD), then the path's VG2 well (MNN2, MNM2, MB1N, MB2N; ring on
        IOVDD)
    the IOVDD pMOS (MPD1, MPD2, MPM1, MPN2, MB1P, MB2P) in one NWell
    IOVDD rail over that NWell's tap

Every net is labelled with the name cells.flat_netlist gives it (an inner
net of shifter x as <net>_x), so LVS, kpex and the benches see the
schematic's names.  The pins are Metal2 squares: Pa, Pb, Pc on the top edge
(the core's side of the pad slot), Vg1a, Vg1b, Vg1c, VG2 and V09 on the
bottom edge (towards the stage and the Vg2 generator), IOVSS, IOVDD and VDD
on their rails at the left edge.  Nothing but the rails comes within
EDGE of the left and right edges, so abutted copies (every second one
mirrored) keep every spacing.
"""
import klayout.db as db

from ... import draw, isolation
from ...draw import box, rect, snap
from ...rules import rule
from . import route

PATHS = ("a", "b", "c")
RAIL = 0.62
GAP = 1.3                 # between device cores in a row
EDGE = 1.9                # wells, NWells and devices from the left and right edges
WIDTH = 79.0
CHANNEL = 3.0             # routing room between rows
NW_E = rule("NW.e")
STRIP_TOP = 0.175         # a strip's top above the grid row that lands on it


class Placed:
    """A generated device placed at a translation: its shapes in the cell's coordinates."""

    def __init__(self, top, name, g, tx, ty, nets, gate):
        self.name, self.g, self.nets, self.gate = name, g, nets, gate
        self.t = db.DTrans(snap(tx), snap(ty))
        top.insert(db.DCellInstArray(g.cell.cell_index(), self.t))

    def at(self, b):
        return self.t * b if not b.empty() else b

    @property
    def core(self):
        c = self.at(self.g.core)
        return c + self.stub if getattr(self, "stub", None) is not None else c

    @property
    def activ(self):
        return self.at(self.g.activ)

    @property
    def nwell(self):
        return self.at(self.g.nwell)

    @property
    def psd(self):
        return self.at(self.g.psd)

    @property
    def bar(self):
        return self.at(self.g.gate_m1)

    def strips(self):
        return [(self.at(s), self.at(m) if m is not None else None, n)
                for s, m, n in zip(self.g.strips, self.g.m2, self.nets)]


class Drawing:
    def __init__(self, ly, top, devices, router):
        self.ly, self.top, self.devices, self.r = ly, top, devices, router
        self.placed = {}
        self.joined = {}           # net -> [(shape, shape)] joined through a via or diffusion
        self.labels = {}           # net -> (layer, point)
        self.rails = {}            # supply net -> y of its (first) rail, where its pin goes
        self.wells = {}            # p-well net -> frast.isolation.Iso

    def align(self, x):
        """The grid column at or right of x."""
        k = -(-(x - self.r.ox - route.PITCH / 2) // route.PITCH)
        return self.r.ox + route.PITCH / 2 + k * route.PITCH

    def place(self, name, dtype, x, y, nets, gate):
        """Device `name` of type dtype, its core's lower left at or just
        right of / above (x, y), its first strip on a grid column and its
        gate bar on a grid row; nets: its strips' nets left to right."""
        g = self.devices[dtype]
        if len(nets) != len(g.strips):
            raise ValueError(f"{name}: {len(nets)} strip nets for {len(g.strips)} strips")
        tx, ty = x - g.core.left, y - g.core.bottom
        tx += self.shift([s.center().x + tx for s in g.strips])
        # the strips' tops STRIP_TOP above a grid row: a node lands inside each
        top_s = min(s.top for s in g.strips) + ty
        ty += self.align_y(top_s - STRIP_TOP) + STRIP_TOP - top_s
        p = Placed(self.top, name, g, tx, ty, nets, gate)
        self.placed[name] = p
        # a gate stub: a node-sized Metal1 pad on the grid node above the
        # gate bar, on the column nearest its centre
        bar = p.bar
        cx = min((self.r.ox + route.PITCH / 2 + k * route.PITCH for k in range(self.r.nx)),
                 key=lambda c: abs(c - bar.center().x))
        cy = self.align_y(bar.top - 0.05 + route.PAD / 2)
        riser = box(bar.left, bar.bottom, bar.right, cy)
        pad = box(cx - route.PAD / 2, cy - route.PAD / 2, cx + route.PAD / 2, cy + route.PAD / 2)
        for b in (riser, pad):
            rect(self.top, self.ly, "Metal1", b)
            self.r.add("Metal1", b, gate)
        p.stub = riser + pad
        for s, m, n in p.strips():
            self.r.add("Metal1", s, n)
            if m is not None:
                self.r.add("Metal2", m, n)
                self.joined.setdefault(n, []).append((("Metal1", s), ("Metal2", m)))
            self.labels.setdefault(n, ("Metal1", s.center()))
        self.r.add("Metal1", p.bar, gate)
        self.labels.setdefault(gate, ("Metal1", p.bar.center()))
        return p

    def shift(self, xs):
        """The shift (0 to PITCH, 5 nm steps) that brings the strips at xs
        nearest to grid columns (the largest distance least)."""
        def off(v):
            u = (v - self.r.ox - route.PITCH / 2) % route.PITCH
            return min(u, route.PITCH - u)
        return min((snap(k * 0.005) for k in range(int(route.PITCH / 0.005))),
                   key=lambda d: (round(max(off(v + d) for v in xs), 4), d))

    def align_y(self, y):
        k = -(-(y - self.r.oy - route.PITCH / 2) // route.PITCH)
        return self.r.oy + route.PITCH / 2 + k * route.PITCH

    def row(self, items, x0, y):
        """[(name, dtype, nets, gate)] left to right from x0, cores' bottoms at y; returns the right end."""
        x = x0
        for name, dtype, nets, gate in items:
            p = self.place(name, dtype, x, y, nets, gate)
            x = p.core.right + GAP
        return x - GAP

    def m1(self, b, net):
        rect(self.top, self.ly, "Metal1", b)
        self.r.add("Metal1", b, net)
        self.labels.setdefault(net, ("Metal1", b.center()))

    # ---- wells and taps ------------------------------------------------------
    def sub_rail(self, y0, net="IOVSS"):
        """The IOVSS rail, full width, over a substrate tap."""
        rect(self.top, self.ly, "Activ", box(0.15, y0 + RAIL / 2 - 0.15, WIDTH - 0.15, y0 + RAIL / 2 + 0.15))
        rect(self.top, self.ly, "pSD", box(0, y0, WIDTH, y0 + RAIL))
        draw.contact_row(self.top, self.ly, box(0.15, y0 + RAIL / 2 - 0.15, WIDTH - 0.15, y0 + RAIL / 2 + 0.15))
        self.m1(box(0, y0, WIDTH, y0 + RAIL), net)
        self.rails.setdefault(net, y0)

    def nwell_rail(self, y0, net, x0=0.0, x1=WIDTH):
        """A rail from y0 (its bottom) over an NWell tap; the NWell from
        y0 - NW.e below the rail up to the rail's top (the caller extends
        it down over its pMOS).  Returns the NWell's box."""
        tap = box(x0 + NW_E + 0.1, y0 + 0.06, x1 - NW_E - 0.1, y0 + 0.36)
        rect(self.top, self.ly, "Activ", tap)
        draw.contact_row(self.top, self.ly, tap)
        self.m1(box(0, y0, WIDTH, y0 + RAIL), net)
        self.rails[net] = y0
        return box(x0, tap.bottom - NW_E - 0.2, x1, y0 + RAIL)

    def nwell_tap(self, x0, x1, y, net):
        """An n+ tap strip (x0..x1 at y, one contact row) with its Metal1."""
        tap = box(x0, y, x1, y + 0.3)
        rect(self.top, self.ly, "Activ", tap)
        draw.contact_row(self.top, self.ly, tap)
        self.m1(tap.enlarged(0, 0.16), net)
        return tap

    def isolated(self, names, well, ring, key=None):
        """An isolated p-well around the placed devices `names` on net well,
        its ring on net ring; returns frast.isolation's Iso."""
        b = db.DBox()
        for n in names:
            b += self.placed[n].core
        iso = isolation.isolate(self.top, self.ly, b)
        self.wells[key or well] = iso
        # the p-well tap's Metal1 0.15 um lower, the ring's from its outer
        # edge to the hole: each wide enough for a grid node to land on
        t = iso.ptap_m1
        tap = box(t.left, t.bottom - 0.32, t.right, t.top)
        self.m1(tap, well)
        # the well's label on its tap (the well-tap damage finds the tap under it)
        self.labels[well] = ("Metal1", tap.center())
        o, h = iso.outer, iso.hole
        rings = [box(o.left + 0.3, o.bottom + 0.1, o.right - 0.3, h.bottom - 0.11),
                 box(o.left + 0.3, h.top, o.right - 0.3, o.top - 0.1)]
        for m in rings:
            rect(self.top, self.ly, "Metal1", m)
            self.r.add("Metal1", m, ring)
        for m in iso.ring_m1:
            self.r.add("Metal1", m, ring)
        self.joined.setdefault(ring, []).append((("Metal1", rings[0]), ("Metal1", rings[1])))
        return iso
