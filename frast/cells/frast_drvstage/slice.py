"""The drawing the driving stage's three paths share: frast_drvslice (path
a), frast_drvslice_b and frast_drvslice_c, each a three-high stacked
pMOS/nMOS path of the driving stage with its bleeders and the last
predriver stage of each side.  The paths differ only in their strength.

Architecture: 2×VDD output buffer paper, Section II-D and the Fig. 5
caption (driving stage, three switched stacked paths per side); the paths
are weighted as in its Section II-C: path a is always on, b and c are added
at the typical and slow corners, so each path's strength is its own
(paths.toml, written by python3 -m frast.cells.frast_drvstage.derive, read
when a path's cell module is loaded, so a new derivation needs no edit here).
The paper's two-high path cannot keep every terminal pair of a 1.2 V device
within VDD + 10 % at VDDIO = 2 x VDD (studies/drvstage/table.md), so each
side here is three high, its top gate tracking PAD (GN3, GP3 from
frast_casbias) and its middle gate static (the paper's V09 and Vg2):

    IOVDD -MP1(VG1)- NP1 -MP2(VG2)- NP2 -MP3(GP3)- PAD
    PAD -MN3(GN3)- NN2 -MN2(V09)- NN1 -MN1(VG4)- IOVSS

Strength: a path of strength s has s times the stack of the first
frast_drvslice (strength 1: every stack device 4 fingers at the widths of
STACK_W).  It is drawn as NF = 4 s / S fingers of S times those widths: S is
common to the three paths, so their devices are equally tall and their gate
bars sit on the same tracks of the frame (frast/frame.py).  The last
predriver stage of each side has s fingers of today's device, so its
current, like the gate's capacitance, is s times the first slice's and the
gate edges stay as fast; the slow turn-on (MD4R, MD1R) grows with the
turn-on device in series with it.  The bleeders are the same in every path.

Wells: each device's bulk is its own source, so no junction of the stack
sees more than its D-S voltage.  MP3 and MP2 sit in NWells tied to NP2 and
NP1, MP1 in the IOVDD NWell; MN3 and MN2 sit in isolated p-wells (nBuLay,
frast.isolation) tied to NN2 and NN1, each with its own NWell ring on IOVDD;
MN1 sits in the substrate (IOVSS).

Floor plan, bottom to top: the IOVSS rail over a substrate tap; MN1; MN2 in
its isolated well; MN3 in its isolated well; MP3, MP2, MP1 in their NWells;
the IOVDD rail over MP1's NWell tap.  Every stack device has NF fingers on
the same x, so strip i of each device lies over strip i of the next: the
nets between two devices run on Metal2 straps on alternate strips (NN1, NP2
and NP1 on one set, NN2, PAD on the other), and each device's strips towards
a rail or a tap run on Metal1.  The gate bars of the bias nets (V09, GN3,
GP3, VG2) run the full width, so abutted slices share them; VG1 and VG4 are
each slice's own, pins inside the cell.  The predrivers stand in a column
right of the stack, between Metal2 lanes (each one net running up or down):
one terminal of each predriver on Metal1 (to a rail, a well tap or a Metal1
comb), the other on a Metal2 bar through its fingers, whose other strips
carry no Metal2.  Slices are placed side by side, every second one mirrored:
every shape of a net that differs from slice to slice keeps half its
spacing rule from the left and right edges.
"""
import math
import tomllib
from pathlib import Path

import klayout.db as db

from ... import draw, frame, isolation, spec
from ...draw import box, rect, snap
from ...rules import rule

HERE = Path(__file__).resolve().parent
PATHS = HERE / "paths.toml"
CELLS = {"a": "frast_drvslice", "b": "frast_drvslice_b", "c": "frast_drvslice_c"}

L = 0.13
UNIT_NF = 4     # fingers of every stack device at strength 1
# S: the stack devices' per-finger width in units of STACK_W, common to
# every path.  At S = 1 the placeholder strengths (a = 10, b = c = 3) made
# the stage 84 um wide, wider than the pad slot's 80 um, so each finger is
# twice as tall and half as many: 66.7 um, and the frame 42.4 um tall.
S = 2
# The stack at strength 1 (the study's chosen candidate c18:
# studies/drvstage/chosen.cir): per-finger width.  MP3 is twice the
# study's: post-layout, one path pulling up alone (the stage's PD>PU1, a
# state the study did not hold) put 1.35 V across MP3's drain and source at
# mos_ss, -40 C; at twice the width its gate needs less overdrive for the
# same current, and it stays within the limit (1.5x: 1.324 V).
STACK_W = {"MN1": 1.0, "MN2": 1.0, "MN3": 1.5, "MP3": 3.0, "MP2": 1.5, "MP1": 1.5}
# The bleeders (the same in every path) and the last predriver stage of
# each side at strength 1, one finger each: (device, gate side, w, l).
BLEEDERS = {
    "MBN": ("sg13_lv_nmos", "top", 0.15, 10.0),
    "MBP": ("sg13_lv_pmos", "top", 0.15, 10.0),
}
PREDRIVERS = {
    "MD4N": ("sg13_lv_nmos", "top", 0.5, L),
    "MD4P": ("sg13_lv_pmos", "top", 0.5, L),
    "MD4R": ("sg13_lv_pmos", "top", 0.3, 0.3),
    "MD1P": ("sg13_lv_pmos", "bottom", 1.0, L),
    "MD1N": ("sg13_lv_nmos", "top", 0.5, L),
    "MD1R": ("sg13_lv_nmos", "top", 0.3, 0.3),
}
# The stack, bottom to top, and the nets of each device's (even, odd) strips:
# strip i of each lies over strip i of the next, so the nets between two
# devices run on Metal2 straps on alternate strips.
STACK = {
    "MN1": ("IOVSS", "NN1"), "MN2": ("NN2", "NN1"), "MN3": ("NN2", "PAD"),
    "MP3": ("NP2", "PAD"), "MP2": ("NP2", "NP1"), "MP1": ("IOVDD", "NP1"),
}
# The predrivers' (even, odd) strips, and which of the two stays on Metal1
# (to a rail, a tap or a comb); the other keeps the generator's Metal2 and
# Via1 (joined by a Metal2 bar or comb) and the Metal1 one loses them.
PRED_NETS = {
    "MD4N": (("IOVSS", "VG4"), 0), "MD4P": (("X4", "VDD"), None), "MD4R": (("X4", "VG4"), 0),
    "MD1P": (("IOVDD", "VG1"), 0), "MD1N": (("X1", "VG2"), 1), "MD1R": (("X1", "VG1"), 0),
}
# The devices the width damage narrows (flow.damage_cases): the stack's,
# less those in isolated wells, whose isolbox the schematic states by area.
NARROWED = ("MN1", "MP3", "MP2", "MP1")
GATE = {"MN1": "VG4", "MN2": "V09", "MN3": "GN3", "MP3": "GP3", "MP2": "VG2", "MP1": "VG1"}
ISOLATED = {"MN2": "NN1", "MN3": "NN2", "MD1N": "VG2", "MD1R": "X1"}   # isolated p-well: its net
SITE = 0.48           # the width is a whole number of sites
MIN_WIDTH = 12.0      # the bleeders (10 um long) across the cell
RAIL = frame.RAIL
TAP_H = 0.30          # tap Activ height: one Cont + 2 x Cnt.c
MARGIN = 0.05         # added to every rule value we space by
# The predrivers' column, from the first slice's drawing: the input lane
# (IN4, IN1) this far left of the widest predriver, the output lane (VG4,
# VG1) this far right of it, then the bias lane (V09, VG2), the IOVSS lane
# and the IOVDD lane (by the right edge, where a mirrored neighbour's merges
# with it; its vias stay far enough in that the neighbour's keep V1.b)
LANE_IN, LANE_OUT, LANE_BIAS, LANE_IOVSS, LANE_IOVDD = 0.56, 0.41, 0.65, 0.6, 0.8
EDGE_IOVDD = 0.25     # the IOVDD lane's centre from the right edge
STACK_EDGE = 0.15     # added to the isolated rings' least distance from the left edge


def strengths(path=None):
    """{path: strength} of the three paths (paths.toml)."""
    path = Path(path or PATHS)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run python3 -m frast.cells.frast_drvstage.derive")
    data = tomllib.loads(path.read_text())["strength"]
    out = {}
    for p in CELLS:
        s = data.get(p)
        if not isinstance(s, int) or s < 1:
            raise ValueError(f"{path}: the strength of path {p} must be a whole number >= 1, not {s!r}")
        out[p] = s
    return out


def stack_fingers(s):
    """NF of every stack device of a path of strength s: 4 s / S, even (the
    outer strips then carry one net)."""
    nf, rem = divmod(UNIT_NF * s, S)
    if rem or nf % 2:
        raise ValueError(f"strength {s}: 4 x {s} / S = {UNIT_NF * s / S} fingers, which must be "
                         f"a whole, even number (S = {S})")
    return nf


def devices(s):
    """{device: (device, gate side, width per finger, fingers, length)} of a
    path of strength s."""
    nf = stack_fingers(s)
    out = {}
    for name, w in STACK_W.items():
        dev = "sg13_lv_nmos" if name.startswith("MN") else "sg13_lv_pmos"
        out[name] = (dev, "top" if dev == "sg13_lv_nmos" else "bottom", round(w * S, 3), nf, L)
    for name, (dev, side, w, l) in BLEEDERS.items():
        out[name] = (dev, side, w, 1, l)
    for name, (dev, side, w, l) in PREDRIVERS.items():
        out[name] = (dev, side, w, s, l)
    return out


def generator_params(table, name):
    dev, gate_side, w, nf, l = table[name]
    return dev, dict(w=w, l=l, nf=nf, topc=int(gate_side == "top"),
                     botc=int(gate_side == "bottom"), conn_gates=1, viagate=0)


def _drop_m2(ly, g, parity=None, index=None):
    """Erase the generator's Via1 and Metal2 over the strips of one parity
    (or the one strip index): their net stays on Metal1, so Metal2 may pass
    them; in the device's cell and in g."""
    for i, s in enumerate(g.strips):
        if (i % 2 != parity if index is None else i != index) or g.m2[i] is None:
            continue
        for layer in ("Via1", "Metal2"):
            shapes = g.cell.shapes(draw.li(ly, layer))
            for sh in list(shapes.each()):
                if sh.dbbox().overlaps(g.m2[i]):
                    shapes.erase(sh)
        g.m2[i] = None


def layout(ly, devices, cell, table):
    """Place and wire the devices (DeviceGeom by name) in a new top cell."""
    top = ly.create_cell(cell)
    for g in devices.values():
        draw.trim_gate_bar(ly, g)
    for name, (_, m1_parity) in PRED_NETS.items():
        if m1_parity is not None:
            _drop_m2(ly, devices[name], m1_parity)
    sp_m1 = rule("M1.e") + MARGIN
    sp_m2 = rule("M2.b") + MARGIN
    org = {}

    # ---- the columns: the stack left, the predrivers right of it ----------
    # The isolated rings of MN2 and MN3 keep NBL.b / 2 from the left edge
    # (a mirrored neighbour's are as far on the other side).
    edge_iso = rule("NBL.b") / 2 - isolation.NBL_IN + MARGIN
    x_stack = snap(max(edge_iso - isolation.outer_of(devices[n].core).left for n in ("MN2", "MN3"))
                   + STACK_EDGE)
    rings_right = x_stack + max(isolation.outer_of(devices[n].core).right for n in ("MN2", "MN3"))
    nw_enc = rule("NW.e") + MARGIN
    wells_right = x_stack + max(max(devices[n].nwell.right, devices[n].activ.right + nw_enc)
                                for n in ("MP3", "MP2"))
    # The predrivers on one centre line: MD4P's and MD4R's NWells NW.b1 from
    # the isolated rings (IOVDD), MD1N's and MD1R's nBuLay NBL.d from MP3's
    # and MP2's NWells.
    x_drv = snap(max(
        max(rings_right + rule("NW.b1") + MARGIN
            - min(devices[n].nwell.left, devices[n].activ.left - nw_enc) for n in ("MD4P", "MD4R")),
        max(wells_right + rule("NBL.d") - isolation.NBL_IN + MARGIN
            - isolation.outer_of(devices[n].core).left for n in ("MD1N", "MD1R"))))
    half = max(devices[n].core.width() / 2 for n in PREDRIVERS)
    lane_x = {}
    lane_x["IN4"] = lane_x["IN1"] = snap(x_drv - half - LANE_IN)
    lane_x["VG4"] = lane_x["VG1"] = snap(x_drv + half + LANE_OUT)
    lane_x["V09"] = lane_x["VG2"] = snap(lane_x["VG4"] + LANE_BIAS)
    lane_x["IOVSS"] = snap(lane_x["V09"] + LANE_IOVSS)
    W = max(MIN_WIDTH, math.ceil((lane_x["IOVSS"] + LANE_IOVDD + EDGE_IOVDD) / SITE - 1e-6) * SITE)
    W = round(W, 3)
    lane_x["IOVDD"] = snap(W - EDGE_IOVDD)
    LANE = lane_x

    def place(name, x, y):
        org[name] = (snap(x), snap(y))
        top.insert(db.DCellInstArray(devices[name].cell.cell_index(), db.DTrans(*org[name])))

    def at(name, b):
        return draw.moved(b, *org[name])

    def m1(b):
        rect(top, ly, "Metal1", b)

    def m2(b):
        rect(top, ly, "Metal2", b)

    def m2_pad(name, i):
        return at(name, devices[name].m2[i])

    def lane(net, y0, y1, w=rule("M2.a") + 0.1):
        x = LANE[net]
        # each end covers a via stack's pad (half of it 0.24 um)
        m2(box(x - w / 2, min(y0, y1) - 0.25, W if net == "IOVDD" else x + w / 2, max(y0, y1) + 0.25))

    def grown(name, layer, i):
        """A device's S/D pad on layer, grown (away from the gate bar) to the
        layer's minimum area where the generator drew it smaller."""
        g = devices[name]
        b = at(name, (g.strips if layer == "Metal1" else g.m2)[i])
        least = rule("M1.d" if layer == "Metal1" else "M2.d")
        if b.width() * b.height() >= least:
            return b
        h = math.ceil((least / b.width() + 0.01) * 100) / 100
        up = table[name][1] == "bottom"
        return box(b.left, b.bottom, b.right, b.bottom + h) if up else box(b.left, b.top - h, b.right, b.top)

    def m2_to_lane(name, i, net):
        """Metal2 from a device's S/D pad sideways to its net's lane."""
        pad = grown(name, "Metal2", i)
        x = LANE[net]
        m2(box(min(pad.left, x - 0.15), pad.bottom, max(pad.right, x + 0.15), pad.top))
        return pad.center().y

    def gate_to(name, x_to, via=True, along_x=False):
        """The device's gate bar extended on Metal1 to x_to, with a via1 there
        (its pads long in y, or along the bar where another bar is near)."""
        g = at(name, devices[name].gate_m1)
        # to the right edge when the lane is by it (a mirrored neighbour's bar meets it)
        right = W if x_to + 0.2 > W - 0.3 else max(g.right, x_to + 0.2)
        m1(box(min(g.left, x_to - 0.2), g.bottom, right, g.top))
        if via:
            draw.via_stack(top, ly, x_to, g.center().y, "Metal1", "Metal2", along_x=along_x)
        return g.center().y

    def tap_y(name):
        """Where the n+ tap row above a pMOS starts, in the device's own
        coordinates: pSD.d above its pSD, M1.b above its strips and gate bar."""
        g = devices[name]
        return max(g.psd.top + rule("pSD.d") + MARGIN,
                   max(s.top for s in g.strips) + rule("M1.b") + MARGIN - 0.3,
                   g.gate_m1.top + rule("M1.b") + MARGIN if table[name][1] == "top" else 0)

    def on_track(name, net, y_least, offset):
        """The device's y that puts its feature at `offset` (its gate bar, or
        its tap) on net's track of the frame; never below y_least, where the
        rules put it at the lowest."""
        y = snap(frame.TRACKS[net][0] - offset)
        if y < y_least - 1e-6:
            raise ValueError(f"{cell}: {name} needs y >= {y_least:.3f}, but frame.TRACKS puts "
                             f"{net} where it would sit at {y:.3f}: move the track up by at least "
                             f"{y_least - y:.3f} in frame.py")
        return y

    def nwell_tap(name):
        """An n+ tap row above a pMOS, in its NWell."""
        g = devices[name]
        a = at(name, g.activ)
        y0 = org[name][1] + tap_y(name)
        t = box(a.left, snap(y0), a.right, snap(y0 + TAP_H))
        rect(top, ly, "Activ", t)
        m1(t)
        draw.contact_row(top, ly, t)
        nw = at(name, g.nwell) + t.enlarged(nw_enc, nw_enc)
        rect(top, ly, "NWell", nw)
        return t, nw

    def strips(name, parity):
        return [at(name, s) for i, s in enumerate(devices[name].strips) if i % 2 == parity]

    def m2_bar(name, parity, lane_net=None):
        """A predriver's Metal2 bar through the strips of one parity (the
        other parity carries no Metal2), across their middle, extended right
        to lane_net's lane; returns it."""
        pads = [at(name, m) for i, m in enumerate(devices[name].m2) if i % 2 == parity]
        y = snap(sum(p.center().y for p in pads) / len(pads))
        h = rule("M2.a") + 0.04
        right = max(pads[-1].right, LANE[lane_net] + 0.15) if lane_net else pads[-1].right
        b = box(pads[0].left, snap(y - h / 2), right, snap(y + h / 2))
        m2(b)
        return b

    def m1_comb(name, parity):
        """A predriver's strips of one parity joined on Metal1 by a bar M1.b
        beyond the other parity's (grown) pads, on the side away from its
        gate bar; returns the bar."""
        g = devices[name]
        up = table[name][1] == "bottom"
        other = [grown(name, "Metal1", i) for i in range(len(g.strips)) if i % 2 != parity]
        mine = strips(name, parity)
        h = rule("V1.a") + 2 * rule("V1.c1") + 0.01
        if up:
            y0 = snap(max(p.top for p in other) + rule("M1.b") + MARGIN)
            bar = box(mine[0].left, y0, mine[-1].right, y0 + h)
            for s in mine:
                m1(box(s.left, s.bottom, s.right, bar.top))
        else:
            y1 = snap(min(p.bottom for p in other) - rule("M1.b") - MARGIN)
            bar = box(mine[0].left, y1 - h, mine[-1].right, y1)
            for s in mine:
                m1(box(s.left, bar.bottom, s.right, s.top))
        m1(bar)
        return bar

    # ---- rails ----------------------------------------------------------
    m1(box(0, 0, W, RAIL))
    sub_tap = box(0.15, RAIL / 2 - TAP_H / 2, W - 0.15, RAIL / 2 + TAP_H / 2)
    rect(top, ly, "Activ", sub_tap)
    rect(top, ly, "pSD", box(0, 0, W, RAIL))
    draw.contact_row(top, ly, sub_tap)

    # ---- R1: MN1 and MD4N in the substrate --------------------------------
    mn1, d4n = devices["MN1"], devices["MD4N"]
    place("MD4N", x_drv, max(RAIL + rule("pSD.d") + MARGIN + 0.1 - d4n.activ.bottom,
                             RAIL + sp_m1 - min(s.bottom for s in d4n.strips)))
    # MN1's gate bar (VG4) runs right over MD4N to VG4's lane: M1.b above the
    # Metal1 pad of the via stack on MD4N's gate bar (IN4)
    pad_half = draw.via_stack_pad()[1] / 2
    place("MN1", x_stack, max(RAIL + rule("pSD.d") + MARGIN + 0.1 - mn1.activ.bottom,
                              RAIL + sp_m1 - min(s.bottom for s in mn1.strips),
                              at("MD4N", d4n.gate_m1).center().y + pad_half + rule("M1.b")
                              - mn1.gate_m1.bottom))

    # ---- R2: the NN1 bleeder MBN, its rail end by the IOVSS lane -----------
    mbn = devices["MBN"]
    below = max(at("MN1", mn1.core).top, at("MD4N", d4n.core).top)
    place("MBN", max(W / 2, LANE["IOVSS"] + 0.27 - mbn.strips[1].center().x),
          below + rule("Gat.b") + MARGIN - mbn.core.bottom)

    # ---- R3, R4: MN2 and MN3 in isolated p-wells; MD4P, MD4R in NWells ----
    rings = {}
    below = at("MBN", mbn.core).top
    gap = {"MN2": max(rule("NW.d"), rule("Gat.b")) + MARGIN, "MN3": rule("NBL.b") - 2 * isolation.NBL_IN}
    for name in ("MN2", "MN3"):
        g = devices[name]
        outer = isolation.outer_of(g.core)
        place(name, x_stack, on_track(name, GATE[name], below + gap[name] - outer.bottom, g.gate_m1.center().y))
        rings[name] = isolation.isolate(top, ly, at(name, g.core))
        below = rings[name].outer.top
    # MD4P in the VDD NWell, MD4R in the X4 NWell above it, NW.b1 apart and
    # NW.b1 from the rings' NWell (IOVDD) to their left
    d4p, d4r = devices["MD4P"], devices["MD4R"]
    # MD4P's tap (its source's NWell, VDD) sits on the VDD track; below it
    # MD4P's X4 comb keeps M2.b from the bleeder's pads
    x4_h = rule("M2.a") + 0.04
    below_4p = max(at("MBN", mbn.core).top + rule("NW.d") + MARGIN + 0.4 - d4p.nwell.bottom,
                   at("MBN", mbn.core).top + sp_m2 + x4_h + sp_m2 - min(m.bottom for m in d4p.m2))
    place("MD4P", x_drv, on_track("MD4P", "VDD", below_4p, tap_y("MD4P") + TAP_H / 2))
    t4p, nw4p = nwell_tap("MD4P")
    place("MD4R", x_drv, nw4p.top + rule("NW.b1") + MARGIN - d4r.nwell.bottom)
    t4r, nw4r = nwell_tap("MD4R")
    for name, nw in (("MD4P", nw4p), ("MD4R", nw4r)):
        ring_right = max(r.outer.right for r in rings.values())
        if nw.left < ring_right + rule("NW.b1"):
            raise ValueError(f"{cell}: {name}'s NWell is {nw.left - ring_right:.3f} um from the "
                             f"isolated wells' rings; NW.b1 needs {rule('NW.b1')}")
    if nw4r.right > W - rule("NW.b1") / 2:
        raise ValueError(f"{cell}: the X4 NWell reaches {nw4r.right:.3f}; a mirrored neighbour "
                         f"needs it {rule('NW.b1') / 2} from the edge")

    # ---- R6..R9: MP3, MP2 (NWells NP2, NP1), MP1 and MD1P (IOVDD NWell) ---
    taps, wells = {}, {}
    below_nw = rings["MN3"].outer.top
    below_m1 = rings["MN3"].ring_m1[1].top
    # MP3's NWell (NP2) keeps NBL.d from MN3's nBuLay, MP2's NW.b1 from MP3's
    nw_gap = max(rule("NW.b1"), rule("NBL.d") - isolation.NBL_IN)
    for name in ("MP3", "MP2"):
        g = devices[name]
        place(name, x_stack, on_track(name, GATE[name], max(below_nw + nw_gap + MARGIN - g.nwell.bottom,
                                                            below_m1 + sp_m1 - g.gate_m1.bottom),
                                      g.gate_m1.center().y))
        taps[name], wells[name] = nwell_tap(name)
        below_nw, below_m1 = wells[name].top, taps[name].top
        nw_gap = rule("NW.b1")
    # the VG1 predriver's nMOS in isolated p-wells, in the predrivers'
    # column beside MP3 and MP2 (their nBuLay NBL.d from those NWells)
    d1n, d1r = devices["MD1N"], devices["MD1R"]
    if x_drv + min(isolation.outer_of(devices[n].core).left for n in ("MD1N", "MD1R")) \
            < max(wells[n].right for n in wells) + rule("NBL.d") - isolation.NBL_IN:
        raise ValueError(f"{cell}: the VG1 predriver's nBuLay is nearer than NBL.d to MP3's and MP2's NWells")
    place("MD1N", x_drv, rings["MN3"].outer.top + rule("NBL.b") - 2 * isolation.NBL_IN + MARGIN
          - isolation.outer_of(d1n.core).bottom)
    rings["MD1N"] = isolation.isolate(top, ly, at("MD1N", d1n.core))
    place("MD1R", x_drv, rings["MD1N"].outer.top + rule("NBL.b") - 2 * isolation.NBL_IN + MARGIN
          - isolation.outer_of(d1r.core).bottom)
    rings["MD1R"] = isolation.isolate(top, ly, at("MD1R", d1r.core))
    # MBP, the NP1 bleeder, in MP1's IOVDD NWell below MP1, above MP2's NWell
    # (NW.b1) and the VG1 predriver's rings (IOVDD: NW.b); its rail end by
    # the IOVDD lane
    mbp, mp1 = devices["MBP"], devices["MP1"]
    place("MBP", max(W / 2, LANE["IOVDD"] - 0.53 - mbp.strips[1].center().x),
          max(below_nw + rule("NW.b1"), rings["MD1R"].outer.top + rule("NW.b")) + MARGIN - mbp.nwell.bottom)
    place("MP1", x_stack, max(at("MBP", mbp.core).top + rule("Gat.b") + MARGIN - mp1.core.bottom,
                              at("MBP", mbp.gate_m1).top + sp_m1 - mp1.gate_m1.bottom))
    # MD1P beside MP1, its gate bar (IN1) above MP1's (VG1), which runs under
    # it to VG1's lane
    d1p = devices["MD1P"]
    place("MD1P", x_drv, org["MP1"][1] + mp1.gate_m1.top + sp_m1 - d1p.gate_m1.bottom)
    nbl_right = max(r.nbulay.right for r in rings.values())
    if nbl_right > W - rule("NBL.b") / 2:
        raise ValueError(f"{cell}: nBuLay reaches {nbl_right:.3f}; a mirrored neighbour's needs "
                         f"NBL.b / 2 = {rule('NBL.b') / 2} from the edge")

    # A bleeder's left pad (its inner node) joins the stack's straps on
    # Metal2 when no lane lies between them; else on Metal1 under the lanes,
    # and the pad carries no Metal2 (the input lane passes it).
    m1_route = {}
    for name, lane_net in (("MBN", "IN4"), ("MBP", "IN1")):
        left = at(name, devices[name].m2[0])
        m1_route[name] = left.right + sp_m2 >= LANE[lane_net] - 0.15
        if m1_route[name]:
            _drop_m2(ly, devices[name], index=0)

    # IOVDD rail on top over an NWell tap; MP1, MD1P and MBP share its NWell.
    height = snap(max(at("MP1", mp1.psd).top + rule("pSD.d") + MARGIN + TAP_H + nw_enc,
                      max(at("MP1", s).top for s in mp1.strips) + sp_m1 + RAIL,
                      max(at("MD1P", s).top for s in d1p.strips) + sp_m1 + RAIL,
                      rings["MD1R"].outer.top + rule("NW.b") + MARGIN + RAIL))
    if height > frame.HEIGHT:
        raise ValueError(f"{cell}: the slice needs {height:.2f} um; frame.HEIGHT is {frame.HEIGHT}")
    height = frame.HEIGHT
    vdd_tap = box(nw_enc, height - nw_enc - TAP_H, W - nw_enc, height - nw_enc)
    m1(box(0, height - RAIL, W, height))
    rect(top, ly, "Activ", vdd_tap)
    draw.contact_row(top, ly, vdd_tap)
    # one IOVDD NWell holds MBP, MP1 and MD1P, the full width
    rect(top, ly, "NWell", box(0, at("MBP", mbp.nwell).bottom, W, height))

    # The generator's S/D pads on the stack's and the bleeders' narrow
    # devices are under Metal1's and Metal2's minimum areas: each grows away
    # from its gate bar until it meets them.  (The predrivers' pads join
    # their combs and bars below.)
    for name in list(STACK) + list(BLEEDERS):
        for layer in ("Metal1", "Metal2"):
            for i in range(len(devices[name].strips)):
                if layer == "Metal1" or devices[name].m2[i] is not None:
                    rect(top, ly, layer, grown(name, layer, i))
    for name in PREDRIVERS:
        for i in range(len(devices[name].strips)):
            if devices[name].m2[i] is not None:
                rect(top, ly, "Metal1", grown(name, "Metal1", i))

    # ---- the stack's strips and straps --------------------------------------
    for s in strips("MN1", 0):
        m1(box(s.left, RAIL / 2, s.right, s.top))
    for name, parity in (("MN2", 1), ("MN3", 0)):
        t = rings[name].ptap_m1
        for s in strips(name, parity):
            m1(box(s.left, t.bottom, s.right, s.top))
    for name, parity in (("MP3", 0), ("MP2", 1)):
        for s in strips(name, parity):
            m1(box(s.left, s.bottom, s.right, taps[name].top))
    for s in strips("MP1", 0):
        m1(box(s.left, s.bottom, s.right, height - RAIL / 2))

    def m2_link(lower, upper, parity):
        out = []
        for i, (a, b) in enumerate(zip(devices[lower].m2, devices[upper].m2)):
            if i % 2 == parity:
                a, b = at(lower, a), at(upper, b)
                r = box(max(a.left, b.left), a.top - 0.1, min(a.right, b.right), b.bottom + 0.1)
                m2(r)
                out.append(r)
        return out

    nn1 = m2_link("MN1", "MN2", 1)
    nn2 = m2_link("MN2", "MN3", 0)
    pad = m2_link("MN3", "MP3", 1)
    np2 = m2_link("MP3", "MP2", 0)
    np1 = m2_link("MP2", "MP1", 1)
    for net, straps in (("NN1", nn1), ("NN2", nn2), ("NP2", np2), ("NP1", np1)):
        draw.label(top, ly, "Metal2", straps[0].center(), net)
    y = (at("MN3", devices["MN3"].core).top + at("MP3", devices["MP3"].core).bottom) / 2
    h2 = rule("M2.a") + 0.2
    pad_bar = box(pad[0].left, snap(y - h2 / 2), pad[-1].right, snap(y + h2 / 2))
    m2(pad_bar)
    draw.pin(top, ly, "Metal2", pad_bar, "PAD")
    for name, net in ISOLATED.items():
        draw.label(top, ly, "Metal1", rings[name].ptap_m1.center(), net)

    # ---- bleeders: MBN (NN1 to IOVSS, gate V09), MBP (NP1 to IOVDD, gate VG2)
    # Left pad: the inner node, joined to the stack's nearest strap: on
    # Metal2 when no lane lies between them, else on Metal1 under the lanes
    # to a via on the strap.  Right pad: the rail, by its lane.
    for name, straps in (("MBN", nn1), ("MBP", np1)):
        if not m1_route[name]:
            # as tall as the pad: a strap closer than M2.b to it leaves no notch
            left = grown(name, "Metal2", 0)
            s = min(straps, key=lambda b: abs(b.center().x - left.center().x))
            m2(box(min(left.left, s.left), left.bottom, max(left.right, s.right), left.top))
        else:
            s = max(straps, key=lambda b: b.right)
            lm1 = grown(name, "Metal1", 0)
            y = lm1.center().y
            m1(box(s.center().x - 0.2, y - 0.15, lm1.right, y + 0.15))
            draw.via_stack(top, ly, s.center().x, y, "Metal1", "Metal2", along_x=True)
    y = m2_to_lane("MBN", 1, "IOVSS")
    lane("IOVSS", RAIL / 2, y)
    draw.via1(top, ly, LANE["IOVSS"], RAIL / 2)
    y = m2_to_lane("MBP", 1, "IOVDD")
    lane("IOVDD", y, height - RAIL / 2)
    draw.via1(top, ly, LANE["IOVDD"], height - RAIL / 2)

    # ---- gates and the Metal3 tracks ----------------------------------------
    # The bias gate bars sit on their tracks (frame.TRACKS): a via stack at
    # the bar's left end takes each up to its Metal3 bar, the full width.
    x_via = 0.7
    for name in ("MN2", "MN3", "MP3", "MP2"):
        net = GATE[name]
        y = gate_to(name, x_via, via=False)
        yt, _ = frame.TRACKS[net]
        if abs(y - yt) > 0.001:
            raise ValueError(f"{cell}: {name}'s gate bar ({net}) is at y = {y:.3f}, its track in "
                             f"frame.TRACKS at {yt}: set frame.py to the drawing")
        draw.via_stack(top, ly, x_via, y, "Metal1", "Metal3")
    for net, (yt, wt) in frame.TRACKS.items():
        rect(top, ly, "Metal3", box(0, yt - wt / 2, W, yt + wt / 2))
        draw.pin(top, ly, "Metal3", box(0, yt - wt / 2, 0.5, yt + wt / 2), net)
    # PAD up from its Metal2 bar to the PAD track
    yt, wt = frame.TRACKS["PAD"]
    if not pad_bar.bottom <= yt <= pad_bar.top:
        raise ValueError(f"{cell}: the PAD bar spans {pad_bar.bottom:.3f}-{pad_bar.top:.3f}; "
                         f"frame.TRACKS puts PAD at {yt}")
    for x in (pad[0].center().x, pad[-1].center().x):
        draw.via2(top, ly, x, yt)
    # bleeder gates: MBN to V09, MBP to VG2, by their lanes to the tracks
    for name, net in (("MBN", "V09"), ("MBP", "VG2")):
        y = gate_to(name, LANE[net])
        yt, _ = frame.TRACKS[net]
        lane(net, y, yt)
        draw.via2(top, ly, LANE[net], yt)

    def drive(net, stack_device, bars):
        """A predriver's output (VG4, VG1): the stack device's gate bar runs
        right to the net's lane, where the drains' Metal2 bars of the strong
        turn-off and the weak turn-on device join it."""
        y_bar = gate_to(stack_device, LANE[net])
        draw.label(top, ly, "Metal2", db.DPoint(LANE[net], y_bar), net)
        for b in bars:
            lane(net, b.center().y, y_bar)

    def take(net, pinned, other, along_x=False):
        """A predriver's input (IN4, IN1): both its devices' gates on the
        net's lane, the pin on the first one's gate bar."""
        lane(net, gate_to(pinned, LANE[net], along_x=along_x), gate_to(other, LANE[net]))
        g = at(pinned, devices[pinned].gate_m1)
        draw.pin(top, ly, "Metal1", g, net)

    # ---- the VG4 predriver: MD4N (strong turn-off), MD4P + MD4R (weak turn-on)
    # MD4N's sources down to IOVSS on Metal1, its drains on a Metal2 bar
    for s in strips("MD4N", 0):
        m1(box(s.left, RAIL / 2, s.right, s.top))
    vg4_n = m2_bar("MD4N", 1, "VG4")
    # MD4R: its sources (X4) on a Metal1 comb below, its drains (VG4) on a Metal2 bar
    vg4_r = m2_bar("MD4R", 1, "VG4")
    x4_r = m1_comb("MD4R", 0)
    drive("VG4", "MN1", (vg4_n, vg4_r))
    take("IN4", "MD4N", "MD4P")
    # X4: MD4P's drains on a Metal2 comb below it, its first strip's Metal2
    # up over its tap to a via on MD4R's comb; from the comb's left end
    # Metal2 up over MD4R's first strip (which carries none) to the X4
    # NWell's tap
    pads = [at("MD4P", m) for m in d4p.m2]
    y1 = snap(min(p.bottom for p in pads[1::2]) - sp_m2)
    comb = box(pads[0].left, y1 - x4_h, pads[-1 if len(pads) % 2 else -2].right, y1)
    m2(comb)
    for p in pads[0::2]:
        m2(box(p.left, comb.bottom, p.right, p.top))
    a = pads[0]
    m2(box(a.left, comb.bottom, a.right, x4_r.top))
    draw.via1(top, ly, a.center().x, snap(x4_r.center().y))
    m1(box(min(a.left - 0.05, x4_r.left), x4_r.bottom, max(a.right + 0.05, x4_r.right), x4_r.top))
    r0 = at("MD4R", d4r.strips[0])
    x_run = snap(r0.center().x)
    # a jog on the comb to MD4R's first strip (one shape: the two runs pass
    # closer than M2.b where they overlap)
    m2(box(min(x_run - 0.1, a.left), x4_r.bottom, max(x_run + 0.1, a.right), x4_r.top))
    m2(box(x_run - 0.1, x4_r.bottom, x_run + 0.1, t4r.top + 0.05))
    draw.via1(top, ly, x_run, t4r.center().y)
    draw.label(top, ly, "Metal2", db.DPoint(a.center().x, (t4p.top + x4_r.bottom) / 2), "X4")
    draw.label(top, ly, "Metal1", t4r.center(), "X4")      # its NWell's tap (a damage finds it)
    # VDD: MD4P's sources (odd strips) up to its NWell tap on the VDD track
    yt, _ = frame.TRACKS["VDD"]
    if abs(t4p.center().y - yt) > 0.001:
        raise ValueError(f"{cell}: MD4P's NWell tap (VDD) is at y = {t4p.center().y:.3f}, "
                         f"the VDD track in frame.TRACKS at {yt}: set frame.py to the drawing")
    for p in pads[1::2]:
        m2(box(p.left, p.bottom, p.right, t4p.top))
        draw.via1(top, ly, p.center().x, yt)
        draw.via2(top, ly, p.center().x, yt)
    # MD4R's gate to IOVSS: its gate bar to the IOVSS lane
    y = gate_to("MD4R", LANE["IOVSS"])
    lane("IOVSS", RAIL / 2, y)

    # ---- the VG1 predriver: MD1P (strong turn-off), MD1N + MD1R (weak turn-on)
    # MD1P's sources up to the IOVDD rail on Metal1, its drains on a Metal2 bar
    for s in strips("MD1P", 0):
        m1(box(s.left, s.bottom, s.right, height - RAIL / 2))
    vg1_p = m2_bar("MD1P", 1, "VG1")
    vg1_r = m2_bar("MD1R", 1, "VG1")
    drive("VG1", "MP1", (vg1_p, vg1_r))
    take("IN1", "MD1P", "MD1N", along_x=True)
    # MD1N's sources and its well: VG2, down on Metal1 to its p-well tap,
    # which runs right (over its ring's side, which has no Metal1) to VG2's lane
    t = rings["MD1N"].ptap_m1
    for s in strips("MD1N", 1):
        m1(box(s.left, t.bottom, s.right, s.top))
    m1(box(t.left, t.bottom, LANE["VG2"] + 0.2, t.top))
    draw.via_stack(top, ly, LANE["VG2"], t.center().y, "Metal1", "Metal2", along_x=True)
    yt, _ = frame.TRACKS["VG2"]
    lane("VG2", yt, t.center().y)
    draw.via2(top, ly, LANE["VG2"], yt)
    # X1: MD1N's drains on a Metal2 bar, its first strip's Metal2 up to MD1R's
    # p-well tap, where MD1R's sources come down on Metal1
    x1 = m2_bar("MD1N", 0)
    t = rings["MD1R"].ptap_m1
    a = grown("MD1N", "Metal2", 0)
    m2(box(a.left, a.bottom, a.right, t.top))
    draw.via1(top, ly, a.center().x, t.center().y)
    for s in strips("MD1R", 0):
        m1(box(s.left, t.bottom, s.right, s.top))
    draw.label(top, ly, "Metal2", db.DPoint(a.center().x, (x1.top + t.bottom) / 2), "X1")
    # MD1R's gate to IOVDD: its gate bar to the IOVDD lane
    gate_to("MD1R", LANE["IOVDD"])

    # ---- the isolated wells' rings: IOVDD ------------------------------------
    # MN2's ring ties to MN3's on Metal1 beside the stack; MN3's and the VG1
    # predriver's run their top sides right to the IOVDD lane (where nothing
    # else crosses on Metal1).
    ra, rb = rings["MN2"].ring_m1[1], rings["MN3"].ring_m1[0]
    m1(box(snap(ra.right - 0.4), ra.bottom, ra.right, rb.top))
    for name in ("MN3", "MD1N", "MD1R"):
        rt = rings[name].ring_m1[1]
        m1(box(rt.left, rt.bottom, W, rt.top))
        draw.via_stack(top, ly, LANE["IOVDD"], rt.center().y, "Metal1", "Metal2")
    lane("IOVDD", rings["MN3"].ring_m1[1].center().y, height - RAIL / 2)

    draw.pin(top, ly, "Metal1", box(0, 0, W, RAIL), "IOVSS")
    draw.pin(top, ly, "Metal1", box(0, height - RAIL, W, height), "IOVDD")
    rect(top, ly, "prBoundary", box(0, 0, W, height))
    RINGS[cell] = rings
    return top


RINGS = {}      # {cell: {device: isolation.Iso}} of the last layout drawn


def isolboxes(cell):
    """{well's device: (a um2, p um)} of each isolated p-well of the cell's
    last layout, as the kit's LVS measures it: what its hand-written
    schematic's isolbox cards state."""
    return {n: isolation.isolbox_ap(r) for n, r in RINGS[cell].items()}


# ---- Bench: how benches drive a path ------------------------------------------
INPUTS = ("IN1", "VG2", "GP3", "GN3", "V09", "IN4")   # order of the bits the vector source prints
OUTPUT = "PAD"


def levels(vddio):
    """(logic 0, logic 1) of each input in a VDDIO mode, from the paper's
    Section II-D: IN1 drives Vg1's last stage, so it swings as Vg1 does,
    VDDIO-VDD..VDDIO (0..VDDIO at 1 x VDD); Vg2 is VDDIO - VDD when logic 0
    (the pMOS cascode on); V09 is VDD (logic 1); IN4 drives Vg4's last stage,
    0..VDD.  Alone, the slice takes its top gates GP3 and GN3 at the levels
    of VG2 and V09 (frast_casbias moves them with PAD)."""
    vdd = spec.value("supply.vdd")
    return {"IN1": (vddio - vdd, vddio), "VG2": (vddio - vdd, vddio), "GP3": (vddio - vdd, vddio),
            "GN3": (0.0, vdd), "V09": (0.0, vdd), "IN4": (0.0, vdd)}


def cell_module(cell, path):
    """The attributes a path's module gives the flow (frast/cells/<cell>/
    cell.py takes them whole): its devices and drawing at its strength
    (paths.toml), and how benches drive it.  path 'a', 'b' or 'c'."""
    if CELLS.get(path) != cell:
        raise ValueError(f"path {path!r} is drawn as {CELLS.get(path)}, not {cell}")
    strength = strengths()[path]
    table = devices(strength)
    return dict(
        CELL=cell, PATH=path, STRENGTH=strength, NF=stack_fingers(strength), S=S,
        # the flow's width damage edits DEVICES in place: the drawing reads this one
        DEVICES=table,
        generator_params=lambda name: generator_params(table, name),
        layout=lambda ly, devs: layout(ly, devs, cell, table),
        STACK=STACK, GATE=GATE, ISOLATED=ISOLATED, NARROWED=NARROWED,
        INPUTS=INPUTS, OUTPUT=OUTPUT,
        SUPPLIES={"IOVDD": "vddio", "IOVSS": 0.0, "VDD": spec.value("supply.vdd")},
        levels=levels,
        # the cascode gates sit at their bias in every state: only IN1 and IN4 switch
        BIAS={"VG2": 0, "GP3": 0, "GN3": 1, "V09": 1},
        # the nets its damaged copies hit (flow.damage_cases)
        DAMAGE={
            "contact": "IN4",
            "swap": ("IN1", "IN4", "Metal1"),
            "names": ("NN1", "NP1", "Metal2"),
            "inner_cut": ("NP2", "Metal2"),
            "well_tap": "NN2",
            "pin": "IN1",
            "edge_well": "X4",
            "direction": ("PAD", "OUTPUT TRISTATE", "INPUT"),
        },
    )
