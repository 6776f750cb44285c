"""The drawing the four delay cells of the PVT variation detectors share:
frast_ndly, frast_ndly2 (side 'n') and frast_pdly, frast_pdly2 (side 'p').
Paper: 2×VDD output buffer paper, Section II-A, Fig. 2;
the circuit is the hand-written schematic, frast/cells/<cell>/<cell>.cdl.

Each cell is a skewed inverter (a series stack of long, narrow devices whose
speed is measured, fought by an always-on stack of the other type, and a
reset device), the capacitor CX on its output VX, a comparator against the
reference (VN or VP) and three inverters.  Side 'n': the measured stack is
nMOS (MNS1..MNS10, gates IN), the fight stack pMOS (MPF1..MPF4, gates VSS),
the reset MPR.  Side 'p': the measured stack is pMOS (MPS1..MPS3, gates IN),
the fight stack nMOS (MNF1..MNF15, gates VDD), the reset MNR.

Floor plan, bottom to top:
    the VSS rail (Metal1) over a substrate tap, edge to edge;
    the long nMOS stack, one 10 um device per row, a serpentine: each
        device's pad joined to the next one's by a Metal2 jumper at the
        rows' alternate ends, its rail end down to the VSS rail, its VX end
        at the top row's left;
    row A: the comparator's tail MCT (and the reset MNR on side 'p');
    a VSS strap (Metal1 over a substrate tap);
    row A0: the comparator's pair MC1, MC2 and the inverters' nMOS;
    the NWell edge (VDD NWell above, edge to edge): between A0's gate bars
        (on top) and C's (below) the inverters' gates join on Metal1 and
        each stage's output hops on Metal1 to the next stage's gate;
    row C: the mirror MC3, MC4, the inverters' pMOS (and the reset MPR on
        side 'n'), each above its nMOS;
    a VDD strap (Metal1 over an NWell tap);
    the long pMOS stack, a serpentine like the nMOS one, VX end at the
        bottom row's left, its rail end up to the VDD rail;
    the VDD rail over an NWell tap.
Nets that run the height go up Metal3 lanes: VX (left, under the long
devices' VX pads), IN (on the gate bars of the IN stack and the reset),
the fight stack's gates (tied to their rail and strap), the other strap to
its rail.  The comparator's reference reaches MC2 and MCT through one Metal2
run from its pin (so a cut of that run leaves the pin alone) and a Metal3
link between the two gates.

The MIM (cap_cmim, Magic's generator, the size frast.assemblies.pvt.caps() gives) lies
over the devices: its bottom plate (Metal5) is VSS, dropped to the VSS rail
by Via4..Via1 in the plate's margin; its top plate (TopMetal1) runs up to a
Metal5 island above the plate and down Via4, a Metal4 jog and Via3 to the VX
lane.  HEIGHT fits the generator's largest MIM, so every cell of the PVT
detectors is that high (frast_pvtbias too) and they abut in one row; the
width is the long devices' or the MIM's, whichever is wider.

Abutment (build.build_array): every shape of a net that differs from one
copy to the next keeps half its spacing rule from the left and right edges;
the rails, the NWell and the pSD of the long pMOS run edge to edge.
"""
import math
import tempfile

import klayout.db as db

from ... import draw, frame, magic_devgen
from ...draw import box, rect, snap
from ...rules import rule
from . import SOLVER
from . import caps as cap_sizes

MARGIN = 0.05
RAIL = frame.RAIL                     # the driving stage's rail width: rails line up in a mixed row
TAP_H = rule("Cnt.a") + 2 * rule("Cnt.c")            # a tap's Activ: one Cont and its enclosure
STRAP_H = snap(TAP_H + 2 * (rule("pSD.c1") + 0.03))  # a strap's Metal1 (and a substrate strap's pSD)
NW_ENC = rule("NW.e") + MARGIN        # NWell beyond an NWell tap
PAD_S, PAD_L = draw.via_stack_pad()   # a via stack's pads: short and long side
HOP_H = rule("V1.a") + 2 * rule("V1.c")               # a Metal1 hop with a Via1 in it
GAP = max(rule("Act.b"), rule("M1.b")) + MARGIN       # between two devices of a row
EDGE_M1 = rule("M1.e") / 2 + 0.01    # an inner strap's Metal1 from the left and right edges
L_LONG = 10.0
# The MIM's plate: its lower edge (the bottom-plate Via4 then sits over the
# VSS rail) and the Metal5 island of its top plate above it.
Y_PLATE = snap(rule("M5.b") / 2 + MARGIN)
ISLAND_H = 0.8
ENC_MIM = rule("Mim.c")               # Metal5 beyond the MIM (the generator draws this)


def _height():
    """The cell height: the generator's largest MIM, its island above it and
    TopMetal1 half its spacing from the top edge (a row above may abut)."""
    plate_top = Y_PLATE + magic_devgen.CAP_MAX + 2 * ENC_MIM
    yt = plate_top + rule("M5.b") + MARGIN + ISLAND_H / 2
    tm_top = yt + rule("TV1.a") / 2 + rule("TV1.d")
    return math.ceil((tm_top + rule("TM1.b") / 2) * 10 - 1e-6) / 10


HEIGHT = _height()

N, P = "sg13_lv_nmos", "sg13_lv_pmos"


def _names(side):
    """(long nMOS rows bottom to top, long pMOS rows bottom to top, reset,
    the gate net of the nMOS rows, of the pMOS rows)."""
    if side == "n":
        return ([f"MNS{i}" for i in range(10, 0, -1)], [f"MPF{i}" for i in range(1, 5)], "MPR",
                "IN", "VSS")
    if side == "p":
        return ([f"MNF{i}" for i in range(15, 0, -1)], [f"MPS{i}" for i in range(1, 4)], "MNR",
                "VDD", "IN")
    raise ValueError(f"side must be 'n' or 'p', not {side!r}")


def devices(side):
    """{name: (device, gate side, w per finger, fingers, l)}, as the schematic sizes them."""
    nrows, prows, reset, _, _ = _names(side)
    out = {n: (N, "top", 0.15, 1, L_LONG) for n in nrows}
    out.update({n: (P, "bottom", 0.15, 1, L_LONG) for n in prows})
    out[reset] = (P if side == "n" else N, "bottom", 0.15, 1, 1.0)
    out.update({
        "MC1": (N, "top", 0.3, 1, 1.0), "MC2": (N, "top", 0.3, 1, 1.0),
        "MC3": (P, "bottom", 0.3, 1, 1.0), "MC4": (P, "bottom", 0.3, 1, 1.0),
        "MCT": (N, "bottom", 0.15, 1, 4.0),
        "MO1N": (N, "top", 0.15, 1, 0.13), "MO1P": (P, "bottom", 0.3, 1, 0.13),
        "MO2N": (N, "top", 0.15, 1, 0.13), "MO2P": (P, "bottom", 0.3, 1, 0.13),
        "MO3N": (N, "top", 0.3, 1, 0.13), "MO3P": (P, "bottom", 0.6, 1, 0.13),
    })
    return out


def _serpentine(count, free_top):
    """The long rows' links: [side of the link from row k up to row k + 1]
    and (side of row 0's free pad, side of the top row's free pad).  The
    free pad of the top row (free_top) or of row 0 (not free_top) is VX, on
    the left, under the VX lane."""
    if free_top:
        ups = ["R" if (count - 2 - k) % 2 == 0 else "L" for k in range(count - 1)]
        other = "L" if ups[0] == "R" else "R"
        return ups, (other, "L")
    ups = ["R" if k % 2 == 0 else "L" for k in range(count - 1)]
    other = "L" if ups[-1] == "R" else "R"
    return ups, ("L", other)


def vias(side):
    """{name: (left pad, right pad)}: True where the pad has a Via1 (a
    Metal2 link or stack lands on it); a pad that only reaches a rail, a
    strap or its neighbour on Metal1 has none.  (The generator: viadrn is
    the left pad's, viasrc the right one's.)"""
    nrows, prows, reset, _, _ = _names(side)
    out = {n: (True, True) for n in nrows + prows}
    _, (rail_n, _) = _serpentine(len(nrows), True)
    out[nrows[0]] = (rail_n != "L", rail_n != "R")
    _, (_, rail_p) = _serpentine(len(prows), False)
    out[prows[-1]] = (rail_p != "L", rail_p != "R")
    out.update({reset: (True, False), "MC1": (True, False), "MC2": (False, True),
                "MC3": (True, False), "MC4": (False, True), "MCT": (True, False)})
    for k in (1, 2, 3):
        out[f"MO{k}N"] = out[f"MO{k}P"] = (False, True)
    return out


def generator_params(side, name):
    dev, gate_side, w, nf, l = devices(side)[name]
    left, right = vias(side)[name]
    return dev, dict(w=w, l=l, nf=nf, topc=int(gate_side == "top"), botc=int(gate_side == "bottom"),
                     conn_gates=1, viagate=0, viadrn=100 if left else 0, viasrc=100 if right else 0)


# ---- drawing helpers ---------------------------------------------------------
def keep_gate_contacts(ly, g):
    """After draw.trim_gate_bar: drop the gate contacts the shortened bar no
    longer covers by M1.c1 at its ends (a 1 um device keeps its middle one)."""
    cont = g.cell.shapes(draw.li(ly, "Cont"))
    bar, c1 = g.gate_m1, rule("M1.c1")
    gate = [s for s in cont.each() if s.dbbox().bottom >= bar.bottom - 1e-6 and s.dbbox().top <= bar.top + 1e-6]
    bad = [s for s in gate if s.dbbox().left < bar.left + c1 - 1e-6 or s.dbbox().right > bar.right - c1 + 1e-6]
    if len(bad) == len(gate):
        raise ValueError(f"{g.cell.name}: its trimmed gate bar keeps no gate contact")
    for s in bad:
        cont.erase(s)


class Placed:
    """A device instance: its geometry moved to where it sits in the top cell."""

    def __init__(self, top, g, x, y, gate_side):
        self.g, self.x, self.y = g, snap(x), snap(y)
        self.gate_side = gate_side
        top.insert(db.DCellInstArray(g.cell.cell_index(), db.DTrans(self.x, self.y)))

    def at(self, b):
        return draw.moved(b, self.x, self.y) if b is not None else None

    @property
    def activ(self):
        return self.at(self.g.activ)

    @property
    def bar(self):
        return self.at(self.g.gate_m1)

    @property
    def poly(self):
        return self.at(self.g.gatpoly)

    @property
    def psd(self):
        return self.at(self.g.psd)

    def pad(self, i):
        """Pad i (0 left, 1 right) on Metal1, grown away from the gate bar
        to Metal1's minimum area."""
        s = self.at(self.g.strips[i])
        least = rule("M1.d") + 0.005
        if s.width() * s.height() >= least:
            return s
        h = math.ceil((least / s.width()) * 200) / 200
        if self.gate_side == "top":
            return box(s.left, snap(s.top - h), s.right, s.top)
        return box(s.left, s.bottom, s.right, snap(s.bottom + h))

    def m2(self, i):
        return self.at(self.g.m2[i])


def via(top, ly, name, x, y):
    a = rule("TV1.a") if name == "TopVia1" else rule("V1.a" if name == "Via1" else "Vn.a")
    rect(top, ly, name, box(snap(x - a / 2), snap(y - a / 2), snap(x + a / 2), snap(y + a / 2)))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


def pad_box(x, y, along_x):
    hw, hh = (PAD_L / 2, PAD_S / 2) if along_x else (PAD_S / 2, PAD_L / 2)
    return box(snap(x - hw), snap(y - hh), snap(x + hw), snap(y + hh))


def stack(top, ly, x, y, lo, hi, along_x=False, lo_pad=True):
    """Vias from metal lo up to metal hi at (x, y), a pad on every metal
    between (and on lo unless lo_pad is False); returns the pads {metal: DBox}."""
    i, j = METALS.index(lo), METALS.index(hi)
    pads = {}
    for k in range(i, j + 1):
        if k > i or lo_pad:
            pads[METALS[k]] = pad_box(x, y, along_x)
            rect(top, ly, METALS[k], pads[METALS[k]])
        if k < j:
            via(top, ly, VIAS[(METALS[k], METALS[k + 1])], x, y)
    return pads


def rails(top, ly, width, height=HEIGHT):
    """VSS on Metal1 along the bottom over a substrate tap, VDD along the top
    over an NWell tap (the NWell is the caller's), both edge to edge."""
    rect(top, ly, "Metal1", box(0, 0, width, RAIL))
    sub = box(0.15, RAIL / 2 - TAP_H / 2, width - 0.15, RAIL / 2 + TAP_H / 2)
    rect(top, ly, "Activ", sub)
    rect(top, ly, "pSD", box(0, 0, width, RAIL))
    draw.contact_row(top, ly, sub)
    rect(top, ly, "Metal1", box(0, height - RAIL, width, height))
    ntap = box(NW_ENC, height - NW_ENC - TAP_H, width - NW_ENC, height - NW_ENC)
    rect(top, ly, "Activ", ntap)
    draw.contact_row(top, ly, ntap)
    draw.pin(top, ly, "Metal1", box(0, 0, width, RAIL), "VSS")
    draw.pin(top, ly, "Metal1", box(0, height - RAIL, width, height), "VDD")
    rect(top, ly, "prBoundary", box(0, 0, width, height))


def generate_cap(ly, cell, w, l):
    """The MIM from Magic's generator, read into ly (build.build generates
    MOS devices only).  Returns its cell."""
    name = f"{cell}_CX"
    with tempfile.TemporaryDirectory(prefix=f"{cell}_cap") as d:
        for p in magic_devgen.generate({name: ("cap_cmim", dict(w=w, l=l))}, d).values():
            ly.read(str(p))
    return ly.cell(name)


def _bbox(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(draw.li(ly, layer))).bbox().to_dtype(ly.dbu)


# ---- the drawing ---------------------------------------------------------------
def layout(ly, devs, cell, side, cap_key):
    """Place and wire the devices (DeviceGeom by name) and the MIM of
    caps()[cap_key] in a new top cell named cell."""
    top = ly.create_cell(cell)
    table = devices(side)
    nrows, prows, reset, n_gate, _ = _names(side)
    for name, g in devs.items():
        draw.trim_gate_bar(ly, g)
        keep_gate_contacts(ly, g)
        want = vias(side)[name]
        if tuple(m is not None for m in g.m2) != want:
            raise ValueError(f"{cell}: {name}'s generated vias {[m is not None for m in g.m2]} "
                             f"are not the {list(want)} asked for")
    H = HEIGHT
    gn, gp = devs[nrows[0]], devs[prows[0]]

    # ---- width: the long devices (their NWell and pSD inside the cell) or the MIM
    edge = max(gp.activ.left - gp.nwell.left, gp.activ.left - gp.psd.left, rule("Act.b") / 2 + MARGIN)
    w_dev = 2 * edge + gn.activ.width()
    w_cap, l_cap = cap_sizes()[cap_key]
    capcell = generate_cap(ly, cell, w_cap, l_cap)
    mim, plate = _bbox(ly, capcell, "MIM"), _bbox(ly, capcell, "Metal5")
    tm = _bbox(ly, capcell, "TopMetal1")
    plate_edge = max(rule("M5.b") / 2 + MARGIN, rule("TM1.b") / 2 + MARGIN - (tm.left - plate.left))
    W = math.ceil(max(w_dev, plate.width() + 2 * plate_edge) * 100 - 1e-6) / 100
    ax0 = snap((W - w_dev) / 2 + edge)               # the long devices' Activ, left
    ax1 = snap(ax0 + gn.activ.width())

    placed = {}

    def place(name, x_left, y_bottom):
        """The device with its Activ's lower left corner at (x_left, y_bottom)."""
        g = devs[name]
        placed[name] = Placed(top, g, x_left - g.activ.left, y_bottom - g.activ.bottom, table[name][1])
        return placed[name]

    def m1(b):
        rect(top, ly, "Metal1", b)

    def m2(b):
        rect(top, ly, "Metal2", b)

    m1e = rule("M1.e") + MARGIN
    # where a via stack's pads reach above and below a gate bar's centre
    stack_half = PAD_S / 2

    # ---- the long nMOS rows ------------------------------------------------------
    probe = Placed.__new__(Placed)          # a device's grown pads, in its own coordinates
    probe.g, probe.x, probe.y, probe.gate_side = gn, 0.0, 0.0, "top"
    n_pad_bottom = min(probe.pad(0).bottom, probe.pad(1).bottom)
    n_bar_top = max(gn.gate_m1.top, gn.gate_m1.center().y + stack_half)
    pitch_n = snap(max(gn.gatpoly.height() + rule("Gat.b"), n_bar_top - n_pad_bottom + rule("M1.b"),
                       PAD_S + rule("M2.b")) + MARGIN)
    y0 = max(RAIL + rule("pSD.j") + MARGIN - gn.activ.bottom, RAIL + m1e - n_pad_bottom)
    ups_n, (rail_n, _) = _serpentine(len(nrows), True)
    for k, name in enumerate(nrows):
        place(name, ax0, y0 + k * pitch_n + gn.activ.bottom)

    # ---- row A: MCT (and MNR) with their gate bars below ----------------------
    x_reset = ax0
    mc1_left = snap(x_reset + devs[reset].activ.width() + GAP)
    mc1_right = snap(mc1_left + devs["MC1"].activ.width())
    mc2_left = snap(mc1_right + GAP)
    mc2_right = snap(mc2_left + devs["MC2"].activ.width())
    t_top = placed[nrows[-1]]
    t_m1_top = t_top.bar.center().y + stack_half
    t_m2_top = t_top.bar.center().y + stack_half
    gA = devs["MCT"]
    # VN's Metal2 run passes under row A: it hangs from the stack on MCT's
    # bar down to PAD_S below it, M2.b above the top row's stack pads
    bar_c = gA.gate_m1.center().y - gA.activ.bottom      # bar centre over the Activ's bottom
    vn_run_drop = stack_half + PAD_S - 0.01
    a_bot = max(t_top.poly.top + rule("Gat.b") - (gA.gatpoly.bottom - gA.activ.bottom),
                t_m1_top + rule("M1.b") + MARGIN - (bar_c - stack_half),
                t_m2_top + rule("M2.b") + MARGIN - (bar_c - vn_run_drop))
    a_bot = snap(a_bot + MARGIN)
    mct = place("MCT", mc1_right, a_bot)
    if side == "p":
        place(reset, x_reset, a_bot)
    row_a = ["MCT"] + ([reset] if side == "p" else [])

    # ---- the VSS strap ---------------------------------------------------------
    a_pads_top = max(placed[n].pad(i).top for n in row_a for i in (0, 1))
    ys = snap(max(a_pads_top + m1e, max(placed[n].activ.top for n in row_a) + rule("pSD.j") + MARGIN))

    def strap(y, sub):
        m1(box(EDGE_M1, y, W - EDGE_M1, y + STRAP_H))
        # a substrate tap NW.f from the edges: a neighbour of another kind
        # (the other side's delay cell, frast_pvtbias) may have its VDD
        # NWell up to the shared edge at this height
        edge_tap = rule("NW.f") + MARGIN if sub else NW_ENC
        t = box(edge_tap, y + (STRAP_H - TAP_H) / 2, W - edge_tap, y + (STRAP_H + TAP_H) / 2)
        rect(top, ly, "Activ", t)
        draw.contact_row(top, ly, t)
        if sub:
            rect(top, ly, "pSD", box(0, y, W, y + STRAP_H))
        return t

    strap(ys, True)
    vss_strap = box(EDGE_M1, ys, W - EDGE_M1, ys + STRAP_H)

    # ---- row A0: MC1, MC2 and the inverters' nMOS, gate bars on top --------------
    a0 = ["MC1", "MC2", "MO1N", "MO2N", "MO3N"]
    probe_pads = []
    for n in a0:
        pr = Placed.__new__(Placed)
        pr.g, pr.x, pr.y, pr.gate_side = devs[n], 0.0, -devs[n].activ.bottom, "top"
        probe_pads += [pr.pad(i).bottom for i in (0, 1)]
    a0_bot = snap(max(ys + STRAP_H + rule("pSD.j") + MARGIN, ys + STRAP_H + m1e - min(probe_pads)))
    place("MC1", mc1_left, a0_bot)
    place("MC2", mc2_left, a0_bot)
    # the inverter columns: each nMOS under its pMOS, GAP apart
    cols = []
    left = mc2_right + GAP
    for k in (1, 2, 3):
        gnk, gpk = devs[f"MO{k}N"], devs[f"MO{k}P"]
        half = max(gnk.activ.center().x - gnk.activ.left, gpk.activ.center().x - gpk.activ.left)
        c = snap(left + half)
        cols.append(c)
        place(f"MO{k}N", c - gnk.activ.width() / 2, a0_bot)
        left = c + half + GAP
    a0_top = max(placed[n].activ.top for n in a0)
    a0_bar_top = max(placed[n].bar.top for n in a0)

    # ---- the hops between the rows' gate bars, and row C -------------------------
    hop_lo = snap(a0_bar_top + rule("M1.b") + MARGIN)
    hop_hi = snap(hop_lo + HOP_H)
    row_c = ["MC3", "MC4"] + [f"MO{k}P" for k in (1, 2, 3)] + ([reset] if side == "n" else [])
    c_bar_drop = max(devs[n].activ.bottom - devs[n].gate_m1.bottom for n in row_c)
    c_psd_drop = max(devs[n].activ.bottom - devs[n].psd.bottom for n in row_c)
    c_bot = snap(max(hop_hi + rule("M1.b") + MARGIN + c_bar_drop,
                     a0_top + rule("NW.d") + rule("NW.c") + 2 * MARGIN,
                     a0_top + rule("pSD.j") + MARGIN + c_psd_drop))
    place("MC3", mc1_left, c_bot)
    place("MC4", mc2_left, c_bot)
    for k, c in zip((1, 2, 3), cols):
        place(f"MO{k}P", c - devs[f"MO{k}P"].activ.width() / 2, c_bot)
    if side == "n":
        place(reset, x_reset, c_bot)
    y_nw = snap(c_bot - rule("NW.c") - MARGIN)

    # ---- the VDD strap -------------------------------------------------------------
    c_pads_top = max(placed[n].pad(i).top for n in row_c for i in (0, 1))
    c_activ_top = max(placed[n].activ.top for n in row_c)
    c_psd = box(min(placed[n].psd.left for n in row_c), min(placed[n].psd.bottom for n in row_c),
                max(placed[n].psd.right for n in row_c), max(placed[n].psd.top for n in row_c))
    tap_off = (STRAP_H - TAP_H) / 2
    ys2 = snap(max(c_pads_top + m1e, c_activ_top + rule("Act.b") + MARGIN - tap_off,
                   c_psd.top + rule("pSD.d1") + MARGIN - tap_off))
    vdd_tap = strap(ys2, False)
    vdd_strap = box(EDGE_M1, ys2, W - EDGE_M1, ys2 + STRAP_H)

    # ---- the long pMOS rows ------------------------------------------------------------
    probe.g, probe.gate_side = gp, "bottom"
    p_pad_top = max(probe.pad(0).top, probe.pad(1).top)
    p_bar_bottom = min(gp.gate_m1.bottom, gp.gate_m1.center().y - stack_half)
    pitch_p = snap(max(gp.gatpoly.height() + rule("Gat.b"), p_pad_top - p_bar_bottom + rule("M1.b"),
                       PAD_S + rule("M2.b")) + MARGIN)
    yp0 = snap(max(ys2 + STRAP_H + m1e - p_bar_bottom,
                   vdd_tap.top + rule("Act.b") + MARGIN - gp.activ.bottom,
                   vdd_tap.top + rule("pSD.d1") + MARGIN - gp.psd.bottom))
    ups_p, (_, rail_p) = _serpentine(len(prows), False)
    for k, name in enumerate(prows):
        place(name, ax0, yp0 + k * pitch_p + gp.activ.bottom)
    ptop = placed[prows[-1]]
    ntap_bottom = H - NW_ENC - TAP_H
    if ptop.psd.top + rule("pSD.d1") > ntap_bottom or ptop.pad(0).top + m1e > H - RAIL:
        raise ValueError(f"{cell}: the long pMOS rows reach {ptop.psd.top:.3f}; HEIGHT {H} is too low")

    # ---- rails, wells, implants ---------------------------------------------------------
    rails(top, ly, W, H)
    rect(top, ly, "NWell", box(0, y_nw, W, H))
    rect(top, ly, "pSD", c_psd if c_psd.left > rule("pSD.b") / 2 else box(0, c_psd.bottom, c_psd.right,
                                                                            c_psd.top))
    rect(top, ly, "pSD", box(0, placed[prows[0]].psd.bottom, W, ptop.psd.top))

    # every pad grown to Metal1's minimum area
    for d in placed.values():
        for i in (0, 1):
            m1(d.pad(i))

    # ---- the serpentines ------------------------------------------------------------------
    def jumpers(rows, ups):
        for k, s in enumerate(ups):
            i = 0 if s == "L" else 1
            a, b = placed[rows[k]].m2(i), placed[rows[k + 1]].m2(i)
            m2(box(min(a.left, b.left), a.bottom, max(a.right, b.right), b.top))

    jumpers(nrows, ups_n)
    jumpers(prows, ups_p)
    p = placed[nrows[0]].pad(0 if rail_n == "L" else 1)
    m1(box(p.left, RAIL / 2, p.right, p.top))
    p = ptop.pad(0 if rail_p == "L" else 1)
    m1(box(p.left, p.bottom, p.right, H - RAIL / 2))

    # ---- the lanes (Metal3, each from its lowest stack to its highest) ----------------------
    lanes = {}

    def lane_at(net, x, y):
        lanes.setdefault(net, [x, y, y])
        lanes[net][1] = min(lanes[net][1], y)
        lanes[net][2] = max(lanes[net][2], y)

    x_vx = placed[nrows[-1]].m2(0).center().x
    r = placed[reset]
    x_in = snap(r.bar.center().x)
    # on the shortest gate bar (a pad with a via trims its bar's end most)
    x_fight = snap(min(placed[n].bar.right for n in nrows + prows) - PAD_L / 2 - MARGIN)
    x_link = snap(x_fight - PAD_L / 2 - rule("M3.b") - PAD_S / 2 - MARGIN - 0.05)

    def pad_up(d, i, net):
        """A pad's Metal2 up to its lane on Metal3."""
        c = d.m2(i).center()
        if abs(c.x - x_vx) > 1e-6:
            raise ValueError(f"{cell}: a {net} pad at x={c.x:.3f} is off the {net} lane ({x_vx:.3f})")
        stack(top, ly, x_vx, c.y, "Metal2", "Metal3")
        lane_at(net, x_vx, c.y)

    def bar_up(d, x, net, along_x=True):
        y = d.bar.center().y
        pads = stack(top, ly, x, y, "Metal1", "Metal3", along_x=along_x)
        lane_at(net, x, y)
        return pads

    # VX: the nMOS stack's top, the pMOS stack's bottom, the reset's drain
    # and MC1's gate (its bar run left to the lane)
    pad_up(placed[nrows[-1]], 0, "VX")
    pad_up(placed[prows[0]], 0, "VX")
    pad_up(r, 0, "VX")
    mc1 = placed["MC1"]
    b = mc1.bar
    m1(box(x_vx - PAD_S / 2, b.bottom, b.right, b.top))
    bar_up(mc1, x_vx, "VX", along_x=False)
    # IN: every gate bar of the stack it drives, and the reset's
    in_rows = nrows if n_gate == "IN" else prows
    in_pads = [bar_up(placed[n], x_in, "IN") for n in in_rows]
    bar_up(r, x_in, "IN")
    draw.pin(top, ly, "Metal2", in_pads[-1 if n_gate == "IN" else 0]["Metal2"], "IN")
    # the fight stack's gates, on their rail and strap
    fight_rows, fight_net = (prows, "VSS") if side == "n" else (nrows, "VDD")
    for n in fight_rows:
        bar_up(placed[n], x_fight, "fight")
    rail_y = RAIL / 2 if fight_net == "VSS" else H - RAIL / 2
    fight_strap = vss_strap if fight_net == "VSS" else vdd_strap
    other_strap, other_y = (vdd_strap, H - RAIL / 2) if fight_net == "VSS" else (vss_strap, RAIL / 2)
    for y in (rail_y, fight_strap.center().y):
        stack(top, ly, x_fight, y, "Metal1", "Metal3", along_x=True)
        lane_at("fight", x_fight, y)
    # the other strap to its rail
    for y in (other_strap.center().y, other_y):
        stack(top, ly, x_link, y, "Metal1", "Metal3", along_x=True)
        lane_at("link", x_link, y)

    # ---- row A and the VSS strap ---------------------------------------------------------
    def to_strap(d, i, s):
        p = d.pad(i)
        if p.top <= s.bottom:
            m1(box(p.left, p.bottom, p.right, s.bottom + 0.01))
        else:
            m1(box(p.left, s.top - 0.01, p.right, p.top))

    to_strap(mct, 1, vss_strap)
    if side == "p":
        to_strap(r, 1, vss_strap)
    # VT: MC1's source and MC2's joined on Metal1, MCT's drain up to them on Metal2
    mc2 = placed["MC2"]
    pa, pb = mc1.pad(1), mc2.pad(0)
    yc = (pa.center().y + pb.center().y) / 2
    junction = box(pa.left, min(pa.bottom, pb.bottom, snap(yc - HOP_H / 2)), pb.right,
                   max(pa.top, pb.top, snap(yc + HOP_H / 2)))
    m1(junction)
    t = mct.m2(0)
    xv = t.center().x
    if not junction.left + 0.15 <= xv <= junction.right - 0.15:
        raise ValueError(f"{cell}: MCT's drain ({xv:.3f}) is not under the MC1/MC2 junction")
    draw.via1(top, ly, xv, junction.center().y)
    m2(box(t.left, t.bottom, t.right, snap(junction.center().y + rule("V1.a") / 2 + rule("V1.c1"))))

    # VN: MC2's and MCT's gates on a Metal3 link; the pin's Metal2 run into
    # the stack on MCT's bar, from the right (one run: a cut across its
    # middle leaves the pin apart from both gates)
    x_vn = snap(mc2.bar.center().x)
    vn_a = stack(top, ly, x_vn, mct.bar.center().y, "Metal1", "Metal3", along_x=True)
    stack(top, ly, x_vn, mc2.bar.center().y, "Metal1", "Metal3", along_x=True)
    rect(top, ly, "Metal3", box(x_vn - PAD_S / 2, mct.bar.center().y, x_vn + PAD_S / 2, mc2.bar.center().y))
    pa = vn_a["Metal2"]
    run = box(pa.left, snap(pa.bottom - PAD_S + 0.01), snap(ax1 - 0.1), pa.bottom + 0.01)
    m2(run)
    ref = "VN" if side == "n" else "VP"
    draw.pin(top, ly, "Metal2", box(snap(run.right - 0.6), run.bottom, run.right, run.top), ref)

    # ---- row A0, the gap, row C ------------------------------------------------------------
    for k in (1, 2, 3):
        to_strap(placed[f"MO{k}N"], 0, vss_strap)
        to_strap(placed[f"MO{k}P"], 0, vdd_strap)
    mc3, mc4 = placed["MC3"], placed["MC4"]
    # MC3's and MC4's sources (facing) up to the VDD strap as one
    a, b2 = mc3.pad(1), mc4.pad(0)
    m1(box(a.left, min(a.bottom, b2.bottom), b2.right, vdd_strap.bottom + 0.01))
    if side == "n":
        to_strap(r, 1, vdd_strap)
    # VM: MC1's drain up to MC3's drain; MC3's gate on its drain (Metal1
    # from its bar's end to its drain pad); MC4's gate on MC3's bar
    a, b2 = mc1.m2(0), mc3.m2(0)
    vm = box(min(a.left, b2.left), a.bottom, max(a.right, b2.right), b2.top)
    m2(vm)
    draw.label(top, ly, "Metal2", vm.center(), "VM")
    p3 = mc3.pad(0)
    m1(box(p3.left, mc3.bar.bottom, p3.right, p3.top))
    m1(box(mc3.bar.right - 0.01, mc3.bar.bottom, mc4.bar.left + 0.01, mc3.bar.top))
    # VC: MC2's drain up to MC4's drain
    a, b2 = mc2.m2(1), mc4.m2(1)
    vc = box(min(a.left, b2.left), a.bottom, max(a.right, b2.right), b2.top)
    m2(vc)
    draw.label(top, ly, "Metal2", vc.center(), "VC")
    # each inverter: its gates joined across the gap on Metal1, its drains
    # on Metal2 (the next stage's input hops on Metal1 to the gate link)
    hop_c = (hop_lo + hop_hi) / 2
    src, out_link = vc, None
    for k in (1, 2, 3):
        dn, dp = placed[f"MO{k}N"], placed[f"MO{k}P"]
        xl = max(dn.bar.left, dp.bar.left)
        gate = box(xl, dn.bar.bottom, snap(xl + rule("M1.a")), dp.bar.top)
        m1(gate)
        xs = snap(src.center().x)
        draw.via1(top, ly, xs, hop_c)
        hop = box(snap(xs - rule("V1.a") / 2 - rule("V1.c1")), hop_lo, gate.right, hop_hi)
        m1(hop)
        if k == 3:
            draw.label(top, ly, "Metal1", hop.center(), "VO2")
        a, b2 = dn.m2(1), dp.m2(1)
        link = box(min(a.left, b2.left), a.bottom, max(a.right, b2.right), b2.top)
        m2(link)
        src = out_link = link
    draw.pin(top, ly, "Metal2", out_link, "OUT")

    # ---- the MIM over the devices -------------------------------------------------------------
    dx, dy = snap(W / 2 - mim.center().x), snap(Y_PLATE - plate.bottom)
    top.insert(db.DCellInstArray(capcell.cell_index(), db.DTrans(dx, dy)))
    mim, plate, tm = (draw.moved(b, dx, dy) for b in (mim, plate, tm))
    # bottom plate (VSS): down to the VSS rail in its margin below the MIM
    yb = snap((plate.bottom + mim.bottom) / 2)
    xb = snap(W / 2)
    stack(top, ly, xb, yb, "Metal1", "Metal5", along_x=True, lo_pad=False)
    # top plate (VX): TopMetal1 up to a Metal5 island above the plate, Via4,
    # a Metal4 jog to the VX lane, Via3
    tm_w = rule("TM1.a")
    x0 = snap(max(tm.left, rule("TM1.b") / 2 + MARGIN))
    yt = snap(plate.top + rule("M5.b") + MARGIN + ISLAND_H / 2)
    tv = rule("TV1.a") / 2 + rule("TV1.d")
    rect(top, ly, "TopMetal1", box(x0, snap(mim.top - 0.5), x0 + tm_w, snap(yt + tv)))
    rect(top, ly, "Metal5", box(x0, snap(yt - ISLAND_H / 2), x0 + tm_w, snap(yt + ISLAND_H / 2)))
    via(top, ly, "TopVia1", snap(x0 + tv), yt)
    xv4 = snap(x0 + tm_w - rule("TV1.d") - rule("TV1.a") / 2 - MARGIN)
    via(top, ly, "Via4", xv4, yt)
    via(top, ly, "Via3", x_vx, yt)
    rect(top, ly, "Metal4", box(min(x_vx, xv4) - PAD_S / 2, yt - PAD_S / 2, max(x_vx, xv4) + PAD_S / 2,
                                yt + PAD_S / 2))
    rect(top, ly, "Metal3", pad_box(x_vx, yt, False))
    lane_at("VX", x_vx, yt)

    for net, (x, ylo, yhi) in lanes.items():
        rect(top, ly, "Metal3", box(x - PAD_S / 2, ylo, x + PAD_S / 2, yhi))
    # VX named, so the extracted cell names it too (the benches read it)
    x, ylo, yhi = lanes["VX"]
    draw.label(top, ly, "Metal3", db.DPoint(x, (ylo + yhi) / 2), "VX")
    return top


# ---- What the flow reads of a delay cell ------------------------------------

def cell_module(cell, side, cap_key):
    """The attributes a delay cell's module gives the flow (frast/cells/
    <cell>/cell.py takes them whole): its devices and drawing, and how
    benches drive it.  side 'n' or 'p', cap_key its MIM in caps.toml."""
    from ... import spec
    ref = "VN" if side == "n" else "VP"

    def levels(vddio):
        """IN swings the core supply; the reference sits at half of it (frast_pvtbias)."""
        vdd = spec.value("supply.vdd")
        return {"IN": (0.0, vdd), ref: (vdd / 2, vdd / 2)}

    return dict(
        CELL=cell, SIDE=side, CAP=cap_key,
        DEVICES=devices(side),
        generator_params=lambda name: generator_params(side, name),
        layout=lambda ly, devs: layout(ly, devs, cell, side, cap_key),
        INPUTS=("IN", ref), OUTPUT="OUT",
        SUPPLIES={"VDD": spec.value("supply.vdd"), "VSS": 0.0},
        BIAS={ref: 1},               # the reference sits at its bias in every state
        BENCH="detector",            # microsecond delays: the detector's time base (sim.bench_times)
        SOLVER=SOLVER,               # and its solver options
        levels=levels,
        # the nets its damaged copies hit (flow.damage_cases): VO2 drives MO3N's
        # and MO3P's gates, one contact each; VM and VC are labelled on their
        # Metal2 links; the reference reaches MC2 and MCT from its pin through
        # one Metal2 run, which the cut splits.  No edge_well: the only NWell is
        # VDD's, shared with the neighbours.
        DAMAGE={"contact": "VO2", "swap": ("IN", ref, "Metal2"), "names": ("VM", "VC", "Metal2"),
                "inner_cut": (ref, "Metal2"), "pin": "OUT", "direction": ("OUT", "OUTPUT", "INPUT")},
    )
