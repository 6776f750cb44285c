"""frast_casbias: the PAD trackers of the driving stage, shared by its slices.

The three-high stacks of frast_drvslice keep every terminal pair of their
1.2 V devices within stress.limit at VDDIO = 2 x VDD only if their top
gates follow PAD (studies/drvstage/table.md, candidate c18, the chosen one;
netlist studies/drvstage/chosen.cir):

    GN3 = max(VDD, PAD - Vtn)     the gate of every slice's MN3
    GP3 = min(VG2, PAD + |Vtp|)   the gate of every slice's MP3

MHN holds GN3 at VDD while PAD is low and the nMOS diode MFN lifts it to
PAD - Vtn when PAD is high; MRN/MRN2 keep MFN's isolated p-well (NR) at the
lower of its drain and source.  The pMOS side is the mirror image: MHP holds
GP3 at VG2, the diode MFP pulls it down to PAD + |Vtp|, MRP/MRP2 keep MFP's
NWell (NRP) at the higher of PAD and GP3.  MLN and MLP are leakers (long,
narrow) that set the diodes' current; CGN3 and CGP3 (MIM, cap_cmim) hold the
two gates while PAD is driven across from outside.

At VDDIO = VDD the trackers have nothing to do, and nothing holds GN3 while
PAD is high nor GP3 while it is low: each floats between two thresholds
(window() says what is checked).  Two mode devices that would hold them
(a pMOS from VDD to GN3 gated by VG2, an nMOS from VG2 to GP3 gated by VDD,
both on only at VDDIO = VDD) were drawn and tried: with the outside
driver's 100 ps edges the gate kicks them 0.2-0.3 V past their rails, and
their gate oxides (gate at 0 V or VDD, drain on the kicked node) saw 1.47 V
and 1.38 V at VDDIO = VDD; without them no pair of the stage exceeds the
limit in either mode, so they are not here.

Wells (the stress rule again: no junction forward-biased, no pair above the
limit): MHN and MLN in an NWell on GN3; MFN, MRN, MRN2 in an isolated p-well
(nBuLay in an NWell ring on IOVDD, frast.isolation) on NR; MHP and MLP in an
isolated p-well on GP3; MFP, MRP, MRP2 in an NWell on NRP.

Floor plan, bottom to top: the IOVSS rail over a substrate tap; group A
(MLN, MHN in the GN3 NWell, its tap below them); group B (MFN, MRN, MRN2 in
their isolated well); group D (MRP, MRP2, MFP in the NRP NWell, its tap
below them); group C (MLP, MHP in their isolated well); the IOVDD rail over
an NWell tap.  Every device terminal of a net that has a track
(frast.frame.TRACKS: PAD, GN3, GP3, VG2, VDD) rises on its own stack
(Via2, Metal3, Via3) to a vertical Metal4 lane that drops on to the track by
a Via3, so the nets join on their tracks and nowhere else; the lanes of A
and C, which pass B and D, run right of B's and D's.  The gate bars run
sideways into a column beside each device, where their stacks are.  NR and
NRP are each joined on a Metal3 strap (one source strip reaches its tap on
Metal1, the other only through the strap, so a cut strap is seen).  The
two MIM capacitors lie over the devices (Metal5 bottom plate, TopMetal1 top
plate): each bottom plate drops to its track by Via4 and Via3, each top
plate runs on TopMetal1 to a Metal5 island over its track.
"""
import klayout.db as db

from ... import draw, frame, isolation, magic_devgen, spec
from ...draw import box, rect, snap
from ...rules import rule

CELL = "frast_casbias"
SITE = 0.48
MARGIN = 0.05
L = 0.13
L_LEAK = 2.0

# name: (device, gate side, w per finger, fingers, l, [strip nets left to right], gate net)
DEVICES = {
    "MLN": ("sg13_lv_pmos", "top", 0.15, 1, L_LEAK, ["VDD", "GN3"], "VDD"),
    "MHN": ("sg13_lv_pmos", "top", 2.0, 2, L, ["GN3", "VDD", "GN3"], "PAD"),
    "MFN": ("sg13_lv_nmos", "top", 3.0, 1, L, ["PAD", "GN3"], "PAD"),
    "MRN": ("sg13_lv_nmos", "top", 3.0, 2, L, ["PAD", "NR", "PAD"], "GN3"),
    "MRN2": ("sg13_lv_nmos", "top", 3.0, 2, L, ["GN3", "NR", "GN3"], "PAD"),
    "MRP": ("sg13_lv_pmos", "top", 1.5, 2, L, ["NRP", "PAD", "NRP"], "GP3"),
    "MRP2": ("sg13_lv_pmos", "top", 1.5, 2, L, ["NRP", "GP3", "NRP"], "PAD"),
    "MFP": ("sg13_lv_pmos", "top", 2.0, 3, L, ["PAD", "GP3", "PAD", "GP3"], "PAD"),
    "MLP": ("sg13_lv_nmos", "top", 0.15, 1, L_LEAK, ["VG2", "GP3"], "VG2"),
    "MHP": ("sg13_lv_nmos", "top", 2.0, 2, L, ["GP3", "VG2", "GP3"], "PAD"),
}
# The groups, left to right in each row; the net of each group's tap (its well or p-well)
GROUPS = {"A": ["MLN", "MHN"], "B": ["MFN", "MRN", "MRN2"], "D": ["MRP", "MRP2", "MFP"],
          "C": ["MLP", "MHP"]}
TAP = {"A": "GN3", "B": "NR", "D": "NRP", "C": "GP3"}
# Strips that reach their tap on Metal1: (device, strip index); the other
# strips of the tap net join through the group's Metal3 strap.
TO_TAP = {("MLN", 1), ("MHN", 0), ("MHN", 2), ("MRN", 1), ("MRP", 0), ("MRP", 2), ("MRP2", 0), ("MHP", 0), ("MHP", 2), ("MLP", 1)}
STRAP = {"B": ("NR", [("MRN", 1), ("MRN2", 1)]), "D": ("NRP", [("MRP", 2), ("MRP2", 2)])}
# Tap-net strips that also rise to the net's track (the net's link from the group)
RISE_TAP = {("MHN", 2), ("MHP", 2)}

# The hold capacitors: (top-plate net, bottom-plate net, value from the study)
CAP_FARADS = {"CGN3": "80f", "CGP3": "100f"}   # as the study writes them
CAPS = {"CGN3": ("GN3", "VDD"), "CGP3": ("GP3", "VG2")}
# cap_cmim's density as the kit models it (libs.tech/ngspice/models/
# capacitors_mod.lib, cornerCAP.lib cap_typ): F/um2 and F/um of perimeter
CAP_AREA, CAP_PERI = 1.5e-15, 40e-18
MIM_ENC = 0.6         # the generator's Metal5 (bottom plate) beyond the MIM
MIM_EDGE = 0.75       # MIM from the cell edge (the top plate then keeps TM1.b / 2)

LANE_W = rule("Vn.a") + 2 * rule("Vn.c1")     # a Metal2..Metal4 pad or lane around a via
PAD_H = 0.5                                    # pad length: LANE_W x PAD_H clears M2.d's area
GAP = 0.75            # between devices of a row: room for a gate column
TRACK_CLEAR = 0.1     # a group's well above the track below it


def generator_params(name):
    dev, side, w, nf, l, _, _ = DEVICES[name]
    return dev, dict(w=w, l=l, nf=nf, topc=int(side == "top"), botc=int(side == "bottom"),
                     conn_gates=1, viagate=0)


def cap_size(value, w):
    """MIM length (um) for a capacitor of `value` ('80f') and width w, from the kit's density."""
    farads = float(value[:-1]) * 1e-15
    l = (farads - 2 * w * CAP_PERI) / (w * CAP_AREA + 2 * CAP_PERI)
    return snap(l, 0.01)


# ---- small drawing helpers ------------------------------------------------
def via(top, ly, name, x, y):
    a = rule("TV1.a") if name == "TopVia1" else rule("V1.a" if name == "Via1" else "V2.a")
    rect(top, ly, name, box(snap(x - a / 2), snap(y - a / 2), snap(x + a / 2), snap(y + a / 2)))


def pad(top, ly, metal, x, y, w=LANE_W, h=PAD_H):
    b = box(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2))
    rect(top, ly, metal, b)
    return b


class Router:
    """Stacks and Metal4 lanes; every lane is kept, and checked against the
    others for Metal4 spacing."""

    def __init__(self, top, ly):
        self.top, self.ly = top, ly
        self.lanes = []          # (DBox, net)
        self.m3 = []             # Metal3 pads (DBox, net), checked against the tracks

    def stack(self, x, y, net, frm="Metal2"):
        """Via(s) from frm up to a Metal4 pad at (x, y)."""
        if frm == "Metal1":
            pad(self.top, self.ly, "Metal1", x, y)
            via(self.top, self.ly, "Via1", x, y)
            pad(self.top, self.ly, "Metal2", x, y)
        via(self.top, self.ly, "Via2", x, y)
        self.m3.append((pad(self.top, self.ly, "Metal3", x, y), net))
        via(self.top, self.ly, "Via3", x, y)

    def lane(self, x, y, net):
        """A Metal4 lane from (x, y) to the track of net, with its Via3 on the track."""
        yc, w = frame.TRACKS[net]
        # the via lands on the track's near edge, so lanes from above and
        # from below the same track keep M4.b between their ends
        inset = w / 2 - LANE_W / 2
        yt = snap(yc - inset if y < yc else yc + inset)
        via(self.top, self.ly, "Via3", x, yt)
        end = LANE_W / 2
        b = box(snap(x - LANE_W / 2), snap(min(y - PAD_H / 2, yt - end)),
                snap(x + LANE_W / 2), snap(max(y + PAD_H / 2, yt + end)))
        rect(self.top, self.ly, "Metal4", b)
        self.lanes.append((b, net))

    def check(self):
        sp = rule("M4.b")
        bad = []
        for i, (a, na) in enumerate(self.lanes):
            for b, nb in self.lanes[i + 1:]:
                if a.enlarged(sp - 0.001, sp - 0.001).overlaps(b) and not (na == nb and a.overlaps(b)):
                    bad.append(f"{na} {a} / {nb} {b}")
        for b, net in self.m3:
            for t, (yc, w) in frame.TRACKS.items():
                if t != net and b.top > yc - w / 2 - rule("M3.b") and b.bottom < yc + w / 2 + rule("M3.b"):
                    bad.append(f"Metal3 pad of {net} at {b} too near track {t}")
        if bad:
            raise ValueError(f"{CELL}: routing conflicts: " + "; ".join(bad))


def clear_y(net, y, lo, hi):
    """A y in [lo, hi] nearest y where a Metal3 pad of net keeps M3.b from
    every other track."""
    sp = rule("M3.b") + 0.01
    cands = sorted((snap(lo + k * 0.005) for k in range(int((hi - lo) / 0.005) + 1)),
                   key=lambda v: abs(v - y))
    def ok(c, t, yc, w):
        apart = c + PAD_H / 2 <= yc - w / 2 - sp or c - PAD_H / 2 >= yc + w / 2 + sp
        # on its own track a pad may also overlap it
        return apart or t == net and c - PAD_H / 2 < yc + w / 2 - 0.05 and c + PAD_H / 2 > yc - w / 2 + 0.05
    for c in cands:
        if all(ok(c, t, yc, w) for t, (yc, w) in frame.TRACKS.items()):
            return c
    raise ValueError(f"{CELL}: no room for a Metal3 pad of {net} between {lo} and {hi}")


# ---- the drawing ------------------------------------------------------------
def layout(ly, devices):
    top = ly.create_cell(CELL)
    H, RAIL = frame.HEIGHT, frame.RAIL
    tap_h = rule("Cnt.a") + 2 * rule("Cnt.c") + 0.14
    m1 = rule("M1.b") + MARGIN
    r = Router(top, ly)
    placed = {}           # name -> (x, y) of the instance

    def at(name, b):
        x, y = placed[name]
        return draw.moved(b, x, y)

    def place_row(names, x0, y_core_bottom):
        """Devices left to right from x0, core bottoms at y; returns the gate columns."""
        x, cols = x0, {}
        for n in names:
            g = devices[n]
            placed[n] = (snap(x - g.core.left), snap(y_core_bottom - g.core.bottom))
            top.insert(db.DCellInstArray(g.cell.cell_index(), db.DTrans(*placed[n])))
            right = at(n, g.core).right
            cols[n] = snap(right + GAP / 2)
            x = right + GAP
        return cols

    def row_width(names):
        return sum(devices[n].core.width() for n in names) + GAP * len(names)

    # --- width: group B (the widest isolated well) with A's lanes to its right
    wb = row_width(GROUPS["B"])
    ring = isolation.RING_W + isolation.NMOSI_C
    edge_iso = rule("NBL.b") / 2 - isolation.NBL_IN + MARGIN
    x_b = edge_iso + ring
    lanes_right = x_b + wb + 2 * (LANE_W + rule("M4.b"))
    # D's row from the left; C's lanes (MHP's last strip, its gate column) right of D's
    nw_e = rule("NW.e") + MARGIN
    x_d = snap(rule("NW.b1") / 2 + MARGIN + nw_e + 0.4)
    wd = row_width(GROUPS["D"])
    c_right = x_d + wd - GAP / 2 + LANE_W + rule("M4.b") + 0.15 + GAP / 2 + LANE_W / 2 + 0.3
    width = max(2 * edge_iso + 2 * ring + wb + 1.0, lanes_right + LANE_W, c_right + ring + edge_iso)
    width = round(-(-width // SITE) * SITE, 3)

    for n in DEVICES:
        if DEVICES[n][4] == L_LEAK:
            fix_leaker(ly, devices[n])

    # IOVSS rail over a substrate tap
    rect(top, ly, "Metal1", box(0, 0, width, RAIL))
    sub_tap = box(0.15, RAIL / 2 - 0.15, width - 0.15, RAIL / 2 + 0.15)
    rect(top, ly, "Activ", sub_tap)
    rect(top, ly, "pSD", box(0, 0, width, RAIL))
    draw.contact_row(top, ly, sub_tap)

    # --- group A: MLN, MHN in the GN3 NWell, the n+ tap below them.  MHN's
    # GN3 strip and its gate column lie right of B's lanes.
    nw_bot = RAIL / 2 + 0.15 + rule("NW.d") + MARGIN
    tap_a = snap(nw_bot + nw_e)
    y_a = snap(tap_a + tap_h + rule("pSD.d") + MARGIN + 0.3)
    mhn, mln = devices["MHN"], devices["MLN"]
    x_mhn = snap(x_b + wb + LANE_W + rule("M4.b") + 0.15)
    x_mln = snap(x_mhn - GAP - mln.core.width())
    cols = {}
    for n, x in (("MLN", x_mln), ("MHN", x_mhn)):
        cols.update(place_row([n], x, y_a))
    tb_a = box(at("MLN", mln.activ).left, tap_a, at("MHN", mhn.activ).right, tap_a + tap_h)
    rect(top, ly, "Activ", tb_a)
    rect(top, ly, "Metal1", tb_a)
    draw.contact_row(top, ly, tb_a)
    nw_a = box(tb_a.left - nw_e, nw_bot, tb_a.right + nw_e,
               max(at(n, devices[n].nwell).top for n in GROUPS["A"]))
    rect(top, ly, "NWell", nw_a)
    taps = {"A": tb_a}
    top_a = max(at(n, devices[n].core).top for n in GROUPS["A"]) + 0.2

    def cores(group):
        """The bounding box of a group's devices."""
        b = db.DBox()
        for n in GROUPS[group]:
            b += at(n, devices[n].core)
        return b

    def isolated_row(group, x, outer_bottom, last):
        """A group in an isolated p-well whose ring starts at outer_bottom: its
        devices placed from x above the well's tap, the well around them and
        the gate column right of the last one."""
        y = snap(outer_bottom + ring + isolation.TAP_W + isolation.PSD_GATE + isolation.PSD_ENC + MARGIN)
        cols.update(place_row(GROUPS[group], x, y))
        b = cores(group)
        iso = isolation.isolate(top, ly, box(b.left, b.bottom, cols[last] + LANE_W / 2, b.top + 0.2))
        taps[group] = iso.ptap_m1
        return iso

    # --- group B: the isolated p-well on NR, its tap below
    # nBuLay to an NWell of another net: the kit's deck spaces them by NBL.c
    gap_nbl = rule("NBL.c") - isolation.NBL_IN + MARGIN
    iso_b = isolated_row("B", x_b, max(nw_a.top + gap_nbl, top_a + m1), "MRN2")

    # --- group D: the NRP NWell, its n+ tap below the devices
    # D above the PAD and GP3 tracks, C above VG2's, as the rules stack them
    # in the first frame: each group's lanes then reach its tracks from
    # above, clear of the lanes that rise to them from the group below
    above = lambda net: frame.TRACKS[net][0] + frame.TRACKS[net][1] / 2 + TRACK_CLEAR
    outer_d_bottom = max(iso_b.outer.top + gap_nbl, above("GP3"))
    tap_d = snap(outer_d_bottom + nw_e)
    g0 = devices["MRP"]
    y_d = snap(tap_d + tap_h + rule("pSD.d") + MARGIN + (g0.core.bottom - g0.psd.bottom) + 0.05)
    y_d = snap(max(y_d, tap_d + tap_h + m1 + (g0.core.bottom - min(s.bottom for s in g0.strips))))
    cols.update(place_row(GROUPS["D"], x_d, y_d))
    tb_d = box(cores("D").left, tap_d, cols["MFP"] + LANE_W / 2, tap_d + tap_h)
    rect(top, ly, "Activ", tb_d)
    rect(top, ly, "Metal1", tb_d)
    draw.contact_row(top, ly, tb_d)
    nw_d = box(tb_d.left - nw_e, outer_d_bottom, tb_d.right + nw_e,
               max(at(n, devices[n].nwell).top for n in GROUPS["D"]))
    rect(top, ly, "NWell", nw_d)
    taps["D"] = tb_d
    if nw_d.left < rule("NW.b1") / 2 or nw_d.right > width - rule("NW.b1") / 2:
        raise ValueError(f"{CELL}: the NRP NWell is within NW.b1 / 2 of an edge")

    # --- group C: the isolated p-well on GP3, right of D's lanes
    outer_c_bottom = max(nw_d.top + gap_nbl, above("VG2"))
    wc = row_width(GROUPS["C"])
    x_c = snap(cols["MFP"] + LANE_W + rule("M4.b") + MARGIN + 0.15 - (wc - GAP))
    iso_c = isolated_row("C", x_c, outer_c_bottom, "MHP")
    if iso_c.outer.right > width - edge_iso + 0.001:
        raise ValueError(f"{CELL}: C's ring reaches {iso_c.outer.right:.3f} of {width}")

    # --- strips: to the tap on Metal1, or up a stack to a lane
    for grp, names in GROUPS.items():
        t = taps[grp]
        for n in names:
            g = devices[n]
            gate_up = DEVICES[n][1] == "top"
            for i, (s, s2) in enumerate(zip(g.strips, g.m2)):
                net = DEVICES[n][5][i]
                s, s2 = at(n, s), at(n, s2)
                if (n, i) in TO_TAP:
                    if t.top <= s.bottom:
                        rect(top, ly, "Metal1", box(s.left, t.bottom, s.right, s.top))
                    else:
                        rect(top, ly, "Metal1", box(s.left, s.bottom, s.right, t.top))
                if net in frame.TRACKS and ((n, i) not in TO_TAP or (n, i) in RISE_TAP):
                    yt = frame.TRACKS[net][0]
                    x = s2.center().x
                    lo, hi = snap(s2.bottom + PAD_H / 2), snap(s2.top - PAD_H / 2)
                    if hi < lo:          # a short strip: the pad over its middle
                        lo = hi = snap(s2.center().y)
                    y = clear_y(net, min(max(yt, lo), hi), lo, hi)
                    r.stack(x, y, net)
                    r.lane(x, y, net)
            # the gate bar, sideways to its column, then up (or down) to a stack
            bar = at(n, g.gate_m1)
            net = DEVICES[n][6]
            x = cols[n]
            # (a leaker's strips end 0.12 um below its bar: the run to the
            # column passes them M1.b higher)
            y_lo = max([bar.bottom] + [at(n, st).top + rule("M1.b") + 0.01 for st in g.strips
                                       if at(n, st).right > bar.right and gate_up])
            rect(top, ly, "Metal1", box(bar.left, bar.bottom, bar.right, bar.top))
            rect(top, ly, "Metal1", box(bar.left, snap(y_lo), x + LANE_W / 2, snap(max(bar.top, y_lo + 0.2))))
            # the column is clear of the strips beside it: the stack may sit
            # anywhere along it, from the bar towards the device
            y0 = bar.top - PAD_H / 2 if gate_up else bar.bottom + PAD_H / 2
            if grp == "D":
                y0 -= 0.85       # below NRP's strap, which crosses the columns at the strips' tops
            y = clear_y(net, y0, y0 - 2.5, y0) if gate_up else clear_y(net, y0, y0, y0 + 2.5)
            rect(top, ly, "Metal1", box(x - LANE_W / 2, min(bar.bottom, y), x + LANE_W / 2, max(bar.top, y)))
            r.stack(x, y, net, "Metal1")
            r.lane(x, y, net)

    # --- NR and NRP straps on Metal3, past the strips' far ends
    for grp, (net, ends) in STRAP.items():
        pts = []
        for n, i in ends:
            s2 = at(n, devices[n].m2[i])
            below = grp == "B"      # the strap at the strips' ends away from their stacks
            end = rule("V2.a") / 2 + rule("V2.c1") + 0.01
            y = snap(s2.bottom + end) if below else snap(s2.top - end)
            via(top, ly, "Via2", s2.center().x, y)
            pts.append((s2.center().x, y))
        y = pts[0][1]
        strap = box(pts[0][0] - LANE_W / 2, y - 0.125, pts[-1][0] + LANE_W / 2, y + 0.125)
        rect(top, ly, "Metal3", strap)
        draw.label(top, ly, "Metal3", strap.center(), net)
    # each tap's own net on its Metal1 (isolated wells: the well-tap damage finds it)
    draw.label(top, ly, "Metal1", taps["B"].center(), "NR")
    draw.label(top, ly, "Metal1", taps["D"].center(), "NRP")

    # --- IOVDD: the top rail over an NWell tap; the rings tied to it by a
    # Metal2 strap at the right edge (a mirrored neighbour shares it)
    nw_top = box(0, snap(H - 2 * nw_e - 0.3), width, H)
    rect(top, ly, "NWell", nw_top)
    vdd_tap = box(nw_e, H - nw_e - 0.3, width - nw_e, H - nw_e)
    rect(top, ly, "Activ", vdd_tap)
    draw.contact_row(top, ly, vdd_tap)
    rect(top, ly, "Metal1", box(0, H - RAIL, width, H))
    # C's ring is on IOVDD too: it may run into the top NWell, not its tap
    if iso_c.outer.top - isolation.NW_E > vdd_tap.bottom - rule("Act.b"):
        raise ValueError(f"{CELL}: the frame's HEIGHT {H} is too low for the groups")
    w2 = snap(rule("V1.a") + rule("V1.b") + 0.2)
    strap_x0 = width - w2
    rb = iso_b.ring_m1[1]
    rect(top, ly, "Metal2", box(strap_x0, rb.bottom, width, H - 0.1))
    for iso in (iso_b, iso_c):
        rt = iso.ring_m1[1]
        rect(top, ly, "Metal1", box(rt.left, rt.bottom, width, rt.top))
        draw.via1(top, ly, snap(width - w2 / 2), snap(rt.center().y))
    draw.via1(top, ly, snap(width - w2 / 2), snap(H - RAIL / 2))

    # --- the tracks: Metal3 bars the full width, each with its pin; a track
    # of a net the trackers do not use (V09) runs through unnamed, so the
    # slices on either side of this cell stay joined
    for net, (yc, w) in frame.TRACKS.items():
        b = box(0, snap(yc - w / 2), width, snap(yc + w / 2))
        rect(top, ly, "Metal3", b)
        if net in ("PAD", "GN3", "GP3", "VG2", "VDD"):
            draw.pin(top, ly, "Metal3", b, net)

    # --- the hold capacitors
    caps = generate_caps(ly, width)
    y_cgn3 = frame.TRACKS["VDD"][0] - 1.0
    place_cap(top, ly, r, caps["CGN3"], width, y_cgn3, "up")
    # CGP3 from above its island over GP3, and high enough that its plate
    # covers the VG2 track (in the frame of the twice-as-tall slices VG2 is
    # further from GP3 than the MIM is long)
    y_cgp3 = snap(max(frame.TRACKS["GP3"][0] + 1.8, frame.TRACKS["VG2"][0] + 1.0 - caps["CGP3"][2]))
    place_cap(top, ly, r, caps["CGP3"], width, y_cgp3, "down")
    r.check()

    draw.pin(top, ly, "Metal1", box(0, 0, width, RAIL), "IOVSS")
    draw.pin(top, ly, "Metal1", box(0, H - RAIL, width, H), "IOVDD")
    rect(top, ly, "prBoundary", box(0, 0, width, H))
    return top


def fix_leaker(ly, g):
    """The generator's long, narrow device (w = 0.15 um, l = 2 um) fails
    M1.b (its gate bar passes 0.12 um from the strips' ends) and the M1.d /
    M2.d areas of its short strips: keep the gate contacts over the middle
    of the gate only, with the bar over them, and lengthen the strips away
    from the bar.  Updates g (strips, m2, gate_m1) to match."""
    cell = g.cell
    cont = cell.shapes(draw.li(ly, "Cont"))
    keep = g.strips[-1].left - rule("M1.b") - rule("M1.c1") - MARGIN - rule("Cnt.a")
    for s in list(cont.each()):
        b = s.dbbox()
        if b.bottom >= g.gate_m1.bottom - 0.001 and (b.right > keep or b.left < -keep):
            cont.erase(s)
    conts = [s.dbbox() for s in cont.each() if s.dbbox().bottom >= g.gate_m1.bottom - 0.001]
    x0 = min(b.left for b in conts) - rule("M1.c1")
    x1 = max(b.right for b in conts) + rule("M1.c1")
    m1 = cell.shapes(draw.li(ly, "Metal1"))
    for s in list(m1.each()):
        if s.dbbox() == g.gate_m1:
            m1.erase(s)
    g.gate_m1 = box(snap(x0), g.gate_m1.bottom, snap(x1), g.gate_m1.top)
    rect(cell, ly, "Metal1", g.gate_m1)
    ext = 0.5
    for i, (s, s2) in enumerate(zip(g.strips, g.m2)):
        g.strips[i] = box(s.left, s.bottom - ext, s.right, s.top)
        g.m2[i] = box(s2.left, s2.bottom - ext, s2.right, s2.top)
        rect(cell, ly, "Metal1", g.strips[i])
        rect(cell, ly, "Metal2", g.m2[i])
    g.core = g.core + g.strips[0] + g.strips[-1]


def cap_params(width):
    """{cap: (w, l)} of each MIM for a cell this wide."""
    w = snap(width - 2 * MIM_EDGE, 0.01)
    return {c: (w, cap_size(f, w)) for c, f in CAP_FARADS.items()}


def generate_caps(ly, width):
    """The MIMs from Magic's generator, read into ly (a temporary folder:
    build.build generates MOS devices only).  {cap: (cell, w, l)}."""
    import tempfile
    params = cap_params(width)
    with tempfile.TemporaryDirectory(prefix="casbias_caps") as d:
        gen = {f"{CELL}_{c}": ("cap_cmim", dict(w=w, l=l)) for c, (w, l) in params.items()}
        for p in magic_devgen.generate(gen, d).values():
            ly.read(str(p))
    return {c: (ly.cell(f"{CELL}_{c}"), w, l) for c, (w, l) in params.items()}


def place_cap(top, ly, r, cap, width, y_mim, towards):
    """A MIM from y_mim (its lower edge) up; the bottom plate drops to its
    net's track, the top plate runs on TopMetal1 to an island over its own
    track (towards: where that track lies, 'up' or 'down')."""
    cell, w, l = cap
    name = cell.name[len(CELL) + 1:]
    top_net, bot_net = CAPS[name]
    mim = db.Region(cell.begin_shapes_rec(draw.li(ly, "MIM"))).bbox().to_dtype(ly.dbu)
    dx, dy = snap(width / 2 - mim.center().x), snap(y_mim - mim.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    mim = draw.moved(mim, dx, dy)
    plate = mim.enlarged(MIM_ENC, MIM_ENC)
    yb = frame.TRACKS[bot_net][0]
    if not plate.bottom + 0.5 < yb < plate.top - 0.5:
        raise ValueError(f"{CELL}: {name}'s plate does not cover the {bot_net} track")
    # bottom plate: Via4 and Via3 at a free x in the plate's margin beside
    # the MIM (a Via4 under the MIM is cut out of the device by the kit's LVS)
    xb = free_x(r, yb, [snap((plate.left + mim.left) / 2), snap((plate.right + mim.right) / 2)])
    via(top, ly, "Via3", xb, yb)
    via(top, ly, "Via4", xb, yb)
    rect(top, ly, "Metal4", box(xb - LANE_W / 2, yb - PAD_H / 2, xb + LANE_W / 2, yb + PAD_H / 2))
    r.lanes.append((box(xb - LANE_W / 2, yb - PAD_H / 2, xb + LANE_W / 2, yb + PAD_H / 2), bot_net))
    # top plate: TopMetal1 from the plate to an island over the track
    yt = frame.TRACKS[top_net][0]
    tm_w = rule("TM1.a")
    tv = rule("TV1.a") / 2 + rule("TV1.d")
    tm = draw.moved(db.Region(cell.begin_shapes_rec(draw.li(ly, "TopMetal1"))).bbox().to_dtype(ly.dbu), dx, dy)
    cands = [snap(tm.right - tm_w - k * 0.25) for k in range(int((tm.width() - tm_w) / 0.25))]
    for x0 in cands:
        xv = snap(x0 + tm_w - rule("TV1.d") - rule("TV1.a") / 2 - 0.05)
        xs = snap(x0 + tv)
        try:
            free_x(r, yt, [xv])
        except ValueError:
            continue
        break
    else:
        raise ValueError(f"{CELL}: no free x for {name}'s top-plate island")
    y0, y1 = (mim.top - 0.5, yt + tv) if towards == "up" else (yt - tv, mim.bottom + 0.5)
    rect(top, ly, "TopMetal1", box(x0, y0, x0 + tm_w, y1))
    island = box(x0, yt - 0.4, x0 + tm_w, yt + 0.4)
    rect(top, ly, "Metal5", island)
    if towards == "up" and island.bottom - plate.top < rule("M5.b") + MARGIN or \
            towards == "down" and plate.bottom - island.top < rule("M5.b") + MARGIN:
        raise ValueError(f"{CELL}: {name}'s island is too near its plate")
    via(top, ly, "TopVia1", xs, yt)
    via(top, ly, "Via4", xv, yt)
    via(top, ly, "Via3", xv, yt)
    b = box(xv - LANE_W / 2, yt - PAD_H / 2, xv + LANE_W / 2, yt + PAD_H / 2)
    rect(top, ly, "Metal4", b)
    r.lanes.append((b, top_net))


def free_x(r, y, cands):
    """The first x of cands where a Metal4 pad at y keeps M4.b from every lane."""
    sp = rule("M4.b")
    for x in cands:
        b = box(x - LANE_W / 2, y - PAD_H / 2, x + LANE_W / 2, y + PAD_H / 2)
        if not any(b.enlarged(sp, sp).overlaps(a) for a, _ in r.lanes):
            return x
    raise ValueError(f"{CELL}: no free x at y={y} among {cands[:3]}...")


# ---- Bench: how benches drive this cell ------------------------------------
INPUTS = ("PAD", "VG2")          # order of the bits the vector source prints
OUTPUTS = ("GN3", "GP3")
OUTPUT = "GN3"
SUPPLIES = {"IOVDD": "vddio", "IOVSS": 0.0, "VDD": spec.value("supply.vdd")}
# Each output drives the top gates of three slices (MN3 or MP3: 6 um x
# 0.13 um each, about 7 fF of oxide at the kit's ~9 fF/um2 plus ~3 fF of
# overlap and fringe) and the Metal3 track across the stage: about 35 fF.
LOADS = {"GN3": 35e-15, "GP3": 35e-15}
BIAS = {"VG2": 0}


def levels(vddio):
    """PAD swings 0..VDDIO (driven here as an input); VG2 is VDDIO - VDD
    when logic 0 (its bias), as frast_drvslice has it."""
    vdd = spec.value("supply.vdd")
    return {"PAD": (0.0, vddio), "VG2": (vddio - vdd, vddio)}


def _gn3_window(pad, vdd, limit, high):
    """GN3 for PAD at `pad` volts.
    PAD low: MHN holds GN3 at VDD, so MN3 is on (its gate at least swing.high
    of VDD) and its gate over its grounded source is within the limit.
    PAD high: GN3 follows PAD, max(VDD, PAD - Vtn) at VDDIO = 2 x VDD; at
    VDDIO = VDD nothing holds it (MHN off, MFN's and MLN's thresholds only
    clamp it, between PAD - Vtn and VDD + |Vtp|).  So only the stress bounds
    hold there: MN3's gate-drain (PAD - GN3), MHN's and MLN's drain-source
    (GN3 - VDD) and MN3's gate-drain the other way (GN3 - PAD) within the
    limit.  That the paths still switch, and that no pair exceeds the limit
    on an edge, is the stage's to show (frast_drvstage's model-following and
    held-state benches, both modes)."""
    if pad < vdd:
        return high * vdd, limit
    return pad - limit, min(vdd + limit, pad + limit)


def window(pin, level, vddio, inputs):
    """(lo, hi) volts the output must settle to for these input bits.  GP3
    is GN3's mirror image about VDDIO/2 (VG2 low is VDDIO - VDD)."""
    vdd, limit, high = (spec.value(k) for k in ("supply.vdd", "stress.limit", "swing.high"))
    pad = levels(vddio)["PAD"][inputs["PAD"]]
    if pin == "GN3":
        return _gn3_window(pad, vdd, limit, high)
    lo, hi = _gn3_window(vddio - pad, vdd, limit, high)
    return vddio - hi, vddio - lo


# The nets its damaged copies hit (flow.damage_cases).
# No "contact" case: every gate net here is a pin, and a Metal1 label of a
# pin's name on a gate bar (which that damage needs) is what Magic's LEF
# writer then takes for the port, leaving the Metal3 pin without its DIRECTION.
DAMAGE = {
    "swap": ("GN3", "GP3", "Metal3"),
    "names": ("NR", "NRP", "Metal3"),
    "inner_cut": ("NR", "Metal3"),
    "well_tap": "NR",
    "pin": "VG2",
    "direction": ("PAD", "INPUT", "OUTPUT"),
}
