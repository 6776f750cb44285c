"""frast_vg1ls: the Vg1 generator, three level shifters Vg1a, Vg1b, Vg1c from Pa, Pb, Pc.

Paper: 2×VDD output buffer paper, Section II-D, 3) (Fig. 7): three level
shifters give the driving stage's pull-up gates Vg1a/b/c.  The circuit is
studies/vg1ls/vg1ls.cir (the schematic-level candidate; its comments say
why each device is there), drawn as one cell of the three
shifters and the keep-alive bias they share (the stage takes its three IN1
from one block, and the bias is one for the three).

Sense: non-inverting.  Px = 1 (VDD) gives Vg1x = VDDIO (the stage's IN1_x
= 1, path x's pull-up on); Px = 0 gives Vg1x = VG2 (pull-up off).  VG2 and
V09 are bias inputs from outside: VG2 = max(0, VDDIO - VDD) (the Vg2
generator, spec.vg2_target), V09 = VDD (frast_drvstage's levels()).

The drawing (draw_cell.py, route.py) uses FEOL, Metal1 and Metal2 alone: the
cell sits in the upper part of the pad slot (slot_place: y 89 to 180), under
the ring's iovdd, iovss, vss and vdd rails, whose Metal3 to TopMetal2 cross
it.
"""
import klayout.db as db

from ... import draw, isolation, spec
from ...draw import box, rect, snap
from ...rules import rule
from . import draw_cell, route
from .draw_cell import PATHS, RAIL, GAP, EDGE, WIDTH, CHANNEL

CELL = "frast_vg1ls"
L = 0.13


def _strengths():
    from ..frast_drvstage import slice as sl
    return sl.strengths()


# The last inverter of path x: 0.5 um pMOS and 0.25 um nMOS per unit of the
# path's strength (frast/cells/frast_drvstage/paths.toml), like the slices'
# own predriver, so each output drives its IN1 (MD1P + MD1N) at the same
# fanout.  Fingers: (pMOS fingers, nMOS fingers) as drawn.
B2_FINGERS = {17: (5, 5), 2: (2, 1), 4: (4, 2)}

# device type: (model, gate side, w per finger, fingers, l); the last
# inverters' types are named as their schematic devices (MB2Pa ...), so
# NARROWED names them in both
DEVICES = {
    "N_I": ("sg13_lv_nmos", "top", 0.3, 1, L),
    "P_I": ("sg13_lv_pmos", "top", 0.6, 1, L),
    "N_R": ("sg13_lv_nmos", "top", 0.15, 1, 1.0),
    "P_R": ("sg13_lv_pmos", "top", 0.15, 1, 1.0),
    "N_C": ("sg13_lv_nmos", "top", 1.5, 1, 1.5),
    "N_W": ("sg13_lv_nmos", "top", 0.15, 1, L),
    # the selected level's current source: 8 times the keep-alive MNK's width
    "N_WB": ("sg13_lv_nmos", "top", 8 * 0.15, 1, 1.0),
    "N_S": ("sg13_lv_nmos", "top", 2.0, 1, L),
    "N_D": ("sg13_lv_nmos", "top", 1.0, 1, L),
    "N_B": ("sg13_lv_nmos", "top", 0.5, 1, L),
    "N_F": ("sg13_lv_nmos", "top", 2.0, 2, L),
    "P_D": ("sg13_lv_pmos", "top", 2.0, 1, 0.3),
    "P_M": ("sg13_lv_pmos", "top", 4.0, 1, 0.3),
    "N_N": ("sg13_lv_nmos", "top", 1.0, 1, 0.5),
    "N_M": ("sg13_lv_nmos", "top", 2.0, 1, 0.5),
    "P_B1": ("sg13_lv_pmos", "top", 2.0, 1, L),
    "N_BD": ("sg13_lv_nmos", "top", 2.0, 1, 1.0),
    "N_XC": ("sg13_lv_nmos", "top", 4.0, 1, 4.0),
    "P_L": ("sg13_lv_pmos", "top", 0.15, 1, 10.0),
    "P_S": ("sg13_lv_pmos", "top", 0.3, 1, L),
}


def b2_types():
    """{path: (pMOS type, nMOS type)} of each path's last inverter, added to DEVICES."""
    out = {}
    for p, s in _strengths().items():
        fp, fn = B2_FINGERS[s]
        out[p] = (f"MB2P{p}", f"MB2N{p}")
        DEVICES[f"MB2P{p}"] = ("sg13_lv_pmos", "top", snap(0.5 * s / fp), fp, L)
        DEVICES[f"MB2N{p}"] = ("sg13_lv_nmos", "top", snap(0.25 * s / fn), fn, L)
    return out


B2 = b2_types()
# The devices the narrower-copy damage (flow.damage_cases) scales in layout
# and schematic alike: the paths' last pull-up devices (outside the isolated
# wells, whose isolbox cards the schematic states by area)
NARROWED = tuple(p for p, _ in B2.values())


def generator_params(name):
    dev, _, w, nf, l = DEVICES[name]
    return dev, dict(w=w, l=l, nf=nf, topc=1, botc=0, conn_gates=1, viagate=0, viasrc=0, viadrn=0)


def _fix(ly, g, length):
    """The generator's narrow devices: the gate bar's ends too near the S/D
    pads (draw.trim_gate_bar), and pads below M1.d's area: each strip
    lengthened away from the gate bar (its Metal2 with it) to 0.1 um2."""
    draw.trim_gate_bar(ly, g)
    m1, m2 = draw.li(ly, "Metal1"), draw.li(ly, "Metal2")
    # each strip a full rectangle; a one-finger device with a gate longer
    # than L (its strips off the grid's pitch) has them WIDEN wider outwards
    grow = WIDEN if len(g.strips) == 2 and length > L + 0.01 else 0.0
    for k, s in enumerate(g.strips):
        g.strips[k] = box(s.left - (grow if k == 0 else 0.0), s.bottom,
                          s.right + (grow if k == len(g.strips) - 1 else 0.0), s.top)
        g.cell.shapes(m1).insert(g.strips[k])
    for k, s in enumerate(g.strips):
        if s.area() >= 0.1 and s.height() >= MIN_STRIP:
            continue
        need = snap(max(0.1 / s.width(), MIN_STRIP) - s.height() + 0.005)
        g.strips[k] = box(s.left, s.bottom - need, s.right, s.top)
        g.cell.shapes(m1).insert(g.strips[k])
        if g.m2[k] is not None:
            m = g.m2[k]
            g.m2[k] = box(m.left, m.bottom - need, m.right, m.top)
            g.cell.shapes(m2).insert(g.m2[k])
    g.core = g.core + box(g.core.left, min(s.bottom for s in g.strips), g.core.right, g.core.top)


WIDEN = 0.1
MIN_STRIP = 0.39      # a strip's least height: a grid row lands on it (draw_cell.STRIP_TOP)


def _alt(a, b, n):
    return [a if k % 2 == 0 else b for k in range(n + 1)]


def layout(ly, devices):
    for name, g in devices.items():
        _fix(ly, g, DEVICES[name][4])
    top = ly.create_cell(CELL)
    r = route.Router(0.3, 0.0, WIDTH - 0.3, 200.0)
    d = draw_cell.Drawing(ly, top, devices, r)
    y = 0.0
    y = bias_band(d, y)
    for p in reversed(PATHS):
        y = shifter_band(d, y + BAND_GAP, p)
    # room above the last rail for the input pins' wires
    height = snap(y + TOP_ROOM, route.PITCH)
    if abs(height - HEIGHT) > 1e-6:
        raise ValueError(f"{CELL}: the bands make the cell {height} um tall, not HEIGHT = {HEIGHT} um")
    r.ny = int(height // route.PITCH)
    pins(d, height)
    r._index()
    order = sorted({n for _, _, n in r.shapes}, key=lambda n: (n in SUPPLY_NETS, -_span(r, n)))
    for attempt in range(ROUTE_ATTEMPTS):
        r.used, r.paths, failed = {}, {}, []
        for net in order:
            try:
                r.route(net, d.joined.get(net, ()))
            except route.RouteError as e:
                failed.append((net, str(e)))
        if not failed:
            break
        # the nets that found no way go first the next time
        first = [n for n, _ in failed]
        order = first + [n for n in order if n not in first]
    else:
        raise route.RouteError(f"{CELL}: after {ROUTE_ATTEMPTS} orders: " + "; ".join(e for _, e in failed))
    r.draw(top, ly)
    WELLS.clear()
    WELLS.update({n: isolation.isolbox_ap(iso) for n, iso in d.wells.items()})
    for net, (layer, pt) in d.labels.items():
        draw.label(top, ly, layer, pt, net)
    for net in WIRE_LABELS:
        draw.label(top, ly, "Metal2", _straight_wire(r, net), net)
    rect(top, ly, "prBoundary", box(0, 0, WIDTH, height))
    return top


# {p-well net: (a um2, p um)} of the isolated wells of the last drawing
# (frast.isolation.isolbox_ap): the schematic's isolbox cards carry them
WELLS = {}
SUPPLY_NETS = ("IOVSS", "IOVDD", "VDD")
ROUTE_ATTEMPTS = 16


def _span(r, net):
    b = db.DBox()
    for _, s, n in r.shapes:
        if n == net:
            b += s
    return b.width() + b.height()


BAND_GAP = 1.0
TOP_ROOM = 1.5
HEIGHT = 91.0         # the cell's height as the bands draw it (checked): slot_place reads it


def bias_band(d, y0):
    """The keep-alive bias: MBD and MXC in the substrate, MBR, MXR and MBS
    in a VDD NWell under the VDD rail.  Returns the band's top."""
    d.sub_rail(y0)
    y = y0 + RAIL + 0.6
    x = d.row([("MBD", "N_BD", ["IOVSS", "VB"], "VB"),
               ("MXC", "N_XC", ["IOVSS", "IOVSS"], "X_BI")], EDGE + 20.0, y)
    ytop = max(d.placed[n].core.top for n in ("MBD", "MXC"))
    yp = ytop + CHANNEL
    d.row([("MBR", "P_L", ["VDD", "VB"], "IOVSS"),
           ("MXR", "P_L", ["VDD", "X_BI"], "IOVSS"),
           ("MBS", "P_S", ["VDD", "VB"], "X_BI")], EDGE + 2.0, yp)
    ps = [d.placed[n] for n in ("MBR", "MXR", "MBS")]
    # a rail's height and 0.58 um more above the pMOS
    y_rail = max(p.core.top for p in ps) + RAIL + 0.58
    nw = d.nwell_rail(y_rail, "VDD")
    rect(d.top, d.ly, "NWell", box(min(p.nwell.left for p in ps), min(p.nwell.bottom for p in ps),
                                    max(p.nwell.right for p in ps), nw.top))
    rect(d.top, d.ly, "NWell", nw)
    return y_rail + RAIL


def shifter_band(d, y0, x):
    """Shifter x with its last inverter, from y0; returns the band's top."""
    n = lambda s: f"{s}_{x}"
    P, Q, OUT = f"P{x}", f"Q{x}", f"Vg1{x}"
    d.sub_rail(y0)
    y1 = y0 + RAIL + 0.6
    # substrate nMOS: the input's, then each branch's input devices
    items = [(n("MI1N"), "N_I", ["IOVSS", n("PB")], P),
             (n("MI2N"), "N_I", ["IOVSS", n("PP")], n("PB")),
             (n("MRAN"), "N_R", [n("PB"), n("DA")], "VDD"),
             (n("MRBN"), "N_R", [n("PP"), n("DB")], "VDD"),
             (n("MCA"), "N_C", ["IOVSS", "IOVSS"], n("DA")),
             (n("MCB"), "N_C", ["IOVSS", "IOVSS"], n("DB"))]
    for k, (sel, dly) in ((1, ("PP", "DA")), (2, ("PB", "DB"))):
        items += [(n(f"MNK{k}"), "N_R", ["IOVSS", n(f"A{k}")], "VB"),
                  (n(f"MNW{k}"), "N_W", [n(f"A{k}"), n(f"W{k}")], n(sel)),
                  (n(f"MNWB{k}"), "N_WB", [n(f"W{k}"), "IOVSS"], "VB"),
                  (n(f"MNS{k}"), "N_S", [n(f"A{k}"), n(f"S{k}")], n(sel)),
                  (n(f"MNT{k}"), "N_S", [n(f"S{k}"), "IOVSS"], n(dly))]
    d.row(items, EDGE, y1)
    row1_top = max(d.placed[i[0]].core.top for i in items)

    # the wells' row: its outer rings' bottom
    yw = row1_top + CHANNEL
    ring = 1.05 + 0.39                # RING_W + nmosi.c: a well's devices from its outer edge
    ptap = 0.3 + 0.48                 # the p-well tap and its gap below the devices
    yd = yw + ring + ptap + 0.1       # devices' bottom in a well
    # the input's pMOS in their VDD NWell, its tap below them
    px = EDGE + 0.6
    pitems = [(n("MI1P"), "P_I", ["VDD", n("PB")], P),
              (n("MI2P"), "P_I", ["VDD", n("PP")], n("PB")),
              (n("MRAP"), "P_R", [n("PB"), n("DA")], "IOVSS"),
              (n("MRBP"), "P_R", [n("PP"), n("DB")], "IOVSS")]
    xe = d.row(pitems, px, yd)
    pp = [d.placed[i[0]] for i in pitems]
    tap = d.nwell_tap(pp[0].core.left, xe, snap(yw + 0.5), "VDD")
    rect(d.top, d.ly, "NWell", box(min(p.nwell.left for p in pp), tap.bottom - 0.35,
                                    max(p.nwell.right for p in pp), max(p.nwell.top for p in pp)))
    wells = {}
    xw = xe + rule("NW.b1") + 1.4     # NW.b1 and more from the VDD NWell
    for k in (1, 2):                  # A1, A2: rings on VDD
        nm = n(f"MNC{k}")
        d.place(nm, "N_F", xw + ring, yd, [n(f"A{k}"), n(f"E2{k}"), n(f"A{k}")], "V09")
        wells[f"A{k}"] = d.isolated([nm], n(f"A{k}"), "VDD")
        xw = wells[f"A{k}"].outer.right + 1.4
    xw += 2.8 - 1.4                   # NBL.c between the VDD rings and the IOVDD ones
    for k in (1, 2):
        for j, (drn, src) in enumerate(((f"MD{k}", f"E1{k}"), (f"E1{k}", f"E2{k}"))):
            a, b = n(f"MND{j + 1}{k}"), n(f"MNB{j + 1}{k}")
            xe2 = d.row([(a, "N_D", [n(src), n(drn)], n(drn)),
                         (b, "N_B", [n(drn), n(src)], "V09")], xw + ring, yd)
            wells[f"E{j + 1}{k}"] = d.isolated([a, b], n(src), "IOVDD")
            xw = wells[f"E{j + 1}{k}"].outer.right + 1.4
    # the VG2 well: MNN2, MNM2, MB1N, the path's MB2N
    tp, tn = B2[x]
    nfin = len(d.devices[tn].strips) - 1
    g_items = [(n("MNN2"), "N_N", ["VG2", n("N2")], n("N2")),
               (n("MNM2"), "N_M", ["VG2", n("O")], n("N2")),
               (n("MB1N"), "N_D", ["VG2", Q], n("O")),
               (f"MB2N{x}", tn, _alt("VG2", OUT, nfin), Q)]
    d.row(g_items, xw + ring, yd)
    wells["G"] = d.isolated([i[0] for i in g_items], "VG2", "IOVDD", key=f"VG2_{x}")
    if wells["G"].outer.right > WIDTH - EDGE:
        raise ValueError(f"{CELL}: band {x}'s VG2 well reaches {wells['G'].outer.right:.2f} um")
    wtop = max(w.outer.top for w in wells.values())

    # the IOVDD pMOS, one NWell, under the IOVDD rail
    y3 = wtop + CHANNEL
    npf = len(d.devices[tp].strips) - 1
    x3 = wells["E11"].outer.left
    d.row([(n("MPD1"), "P_D", ["IOVDD", n("MD1")], n("MD1"))], x3, y3)
    d.row([(n("MPD2"), "P_D", ["IOVDD", n("MD2")], n("MD2"))], wells["E12"].outer.left, y3)
    d.row([(n("MPM1"), "P_M", ["IOVDD", n("O")], n("MD1")),
           (n("MPN2"), "P_D", ["IOVDD", n("N2")], n("MD2")),
           (n("MB1P"), "P_B1", ["IOVDD", Q], n("O")),
           (f"MB2P{x}", tp, _alt("IOVDD", OUT, npf), Q)], wells["G"].outer.left, y3)
    pn = [d.placed[k] for k in (n("MPD1"), n("MPD2"), n("MPM1"), n("MPN2"), n("MB1P"), f"MB2P{x}")]
    y_rail = max(p.core.top for p in pn) + 1.0
    nw = d.nwell_rail(y_rail, "IOVDD", x0=x3 - 0.4, x1=max(p.nwell.right for p in pn) + 0.4)
    rect(d.top, d.ly, "NWell", box(nw.left, min(p.nwell.bottom for p in pn), nw.right, nw.top))
    return y_rail + RAIL


def pins(d, height):
    """Metal2 pin squares: the inputs on the top edge, the outputs and the
    biases on the bottom edge, the supplies on their rails at the left edge."""
    s = 0.5
    top_x = {"Pa": 8.0, "Pb": 10.0, "Pc": 12.0}
    bottom_x = {"V09": 30.0, "VG2": 56.0, "Vg1a": 66.0, "Vg1b": 68.0, "Vg1c": 70.0}
    for net, x in top_x.items():
        _pin(d, box(x - s / 2, height - s, x + s / 2, height), net)
    for net, x in bottom_x.items():
        _pin(d, box(x - s / 2, 0.0, x + s / 2, s), net)
    for net, y in d.rails.items():
        _pin(d, box(0.35, y + RAIL / 2 - s / 2, 0.35 + s, y + RAIL / 2 + s / 2), net)


def _pin(d, b, net):
    rect(d.top, d.ly, "Metal2", b)
    draw.pin(d.top, d.ly, "Metal2", b, net)
    d.r.add("Metal2", b, net)


# Inner nets labelled once more on a straight Metal2 wire of their own (the
# longest): the inner-node cut (DAMAGE) slots that wire, which splits the net.
WIRE_LABELS = ("MD1_a",)


def _straight_wire(r, net):
    """The centre of the longest Metal2 polygon of net's wires (with their
    via pads) that runs straight, no wider than a pad across: its middle is
    on the wire, where the inner-node cut slots it."""
    reg = db.Region()
    for layer, b, n in r.wires:
        if layer == "Metal2" and n == net:
            reg.insert(b.to_itype(0.001))
    thin = route.PAD * 1000 + 1
    boxes = [p.bbox() for p in reg.merged().each() if min(p.bbox().width(), p.bbox().height()) <= thin]
    if not boxes:
        raise route.RouteError(f"{CELL}: {net} has no straight Metal2 wire to label")
    b = max(boxes, key=lambda x: max(x.width(), x.height())).to_dtype(0.001)
    return b.center()


# ---- Bench: how benches drive this cell ------------------------------------
INPUTS = ("Pa", "Pb", "Pc", "VG2", "V09")
OUTPUTS = ("Vg1a", "Vg1b", "Vg1c")
OUTPUT = "Vg1a"
SUPPLIES = {"IOVDD": "vddio", "IOVSS": 0.0, "VDD": spec.value("supply.vdd")}
BIAS = {"VG2": 0, "V09": 1}
# Each output drives its slice's IN1: the gates of its VG1 predriver MD1P +
# MD1N (frast/cells/frast_drvstage/slice.py), 25.5, 3 and 6 um of gate for
# paths a, b, c (strengths 17, 2, 4 of 1.5 um).  Computed from the slices'
# devices at the kit's gate capacitance (about 9 fF/um2 of oxide at 0.13 um
# plus about 0.35 fF/um of overlap and fringe: about 1.5 fF per um of
# gate), plus the Metal2 run to the stage (about 5 fF): not measured from an
# extraction.
FF = 1e-15
LOADS = {p: round(1.5 * FF * 1.5 * s + 5 * FF, 18) for p, s in
         (("Vg1" + k, v) for k, v in _strengths().items())}


def levels(vddio, vdd=None):
    """(logic 0, logic 1) of each input at a VDDIO: Px 0..VDD; VG2 at its
    bias max(0, VDDIO - VDD) as logic 0 (VDDIO as 1: a moved bias, never
    simulated); V09 at VDD as logic 1 (0 V as 0)."""
    vdd = spec.value("supply.vdd") if vdd is None else vdd
    out = {p: (0.0, vdd) for p in ("Pa", "Pb", "Pc")}
    out["VG2"] = (spec.vg2_target(vddio, vdd), vddio)
    out["V09"] = (0.0, vdd)
    return out


def target(pin, state, vddio, vdd):
    """An output's target level in a held state: VDDIO where its input is
    1, VG2's level (max(0, VDDIO - VDD)) where it is 0."""
    return vddio if HELD[state][INPUT_OF[pin]] else spec.vg2_target(vddio, vdd)


INPUT_OF = {"Vg1a": "Pa", "Vg1b": "Pb", "Vg1c": "Pc"}


def window(pin, level, vddio, inputs):
    """(lo, hi) volts an output must settle to: a 1 from swing.high x VDDIO
    up to VDDIO + levels.tolerance, a 0 within levels.tolerance of VG2's
    level (not 0 V: the pull-up gate's off level is VG2)."""
    tol, vdd = spec.value("levels.tolerance"), spec.value("supply.vdd")
    if level == "1":
        return spec.value("swing.high") * vddio, vddio + tol
    low = spec.vg2_target(vddio, vdd)
    return low - tol, low + tol


def slot_place(width):
    """Where the generator sits in the pad slot (frast.floorplan): its top
    at the slot's top edge (the core's side, where its inputs come from),
    centred, above y = 66 um (frast_vg2det's band is y 5 to 66)."""
    from ... import floorplan
    w, h, _ = floorplan.slot()
    return snap((w - width) / 2), snap(h - HEIGHT)

# The nets its damaged copies hit (flow.damage_cases).
DAMAGE = {
    "contact": "V09",
    "swap": ("Pa", "Pb", "Metal2"),
    "names": ("E11_a", "E21_a", "Metal1"),
    "inner_cut": ("MD1_a", "Metal2"),
    "well_tap": "E11_a",
    "pin": "Vg1a",
    "direction": ("Vg1a", "OUTPUT", "INPUT"),
}


def swing(vddio):
    """OUTPUT's swing (low, high) in volts: VG2's level to VDDIO; its 50 %
    and 10-90 % points are taken on it (held.swing_points)."""
    return spec.vg2_target(vddio, spec.value("supply.vdd")), vddio


def power_up(vddio, vdd):
    """Each input while the supplies ramp: the core holds every Px at 0,
    VG2 is the Vg2 generator's VDDIO - VDD clamped to 0..VDD (as
    frast_drvstage's power_up() has it), V09 is VDD."""
    out = {p: 0.0 for p in ("Pa", "Pb", "Pc")}
    out["VG2"] = min(max(vddio - vdd, 0.0), vdd)
    out["V09"] = vdd
    return out


# The held states (Pa Pb Pc; VG2 and V09 at their biases): every output at
# VG2 (L) and at VDDIO (H), path a alone up (A, the stage's PU1) and b and c
# up with a down (BC).  Every ordered pair is one run of the held-state
# bench; OUTPUT (Vg1a) has an edge in L<>H, L<>A, H<>BC and A<>BC.
HELD = {
    "L": {"Pa": 0, "Pb": 0, "Pc": 0},
    "H": {"Pa": 1, "Pb": 1, "Pc": 1},
    "A": {"Pa": 1, "Pb": 0, "Pc": 0},
    "BC": {"Pa": 0, "Pb": 1, "Pc": 1},
}
LEVEL_PINS = OUTPUTS
# The outputs whose edges the held-state bench times (held.pin_edges): OUTPUT
# (Vg1a) as every cell's, Vg1b and Vg1c each from the input that makes it
TIMED = OUTPUTS


def gates(figs):
    """The generator's own gates, {figure key: (limit, unit)}: placed in the
    pad slot (slot_place), none of it outside the slot and none of its
    Metal3 to TopMetal2 under the slot's rails (it has none).  Its levels'
    gates (levels.tolerance) are the flow's, from LEVEL_PINS and target()."""
    return {"floorplan under rails": (0.0, "um2"), "floorplan outside the slot": (0.0, "um2")}
