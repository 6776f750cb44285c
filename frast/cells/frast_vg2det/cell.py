"""frast_vg2det: the Vg2 generator of the pad, VG2 = max(0, VDDIO - VDD).

Paper: 2×VDD output buffer paper, Section II-D 2), Fig. 6 (the Vg2
generator, a VDDIO detector), built for this project's driving stage: the
schematic-level study (studies/vg2det/) chose a current-comparison
regulator that tracks VDDIO - VDD in both modes with no switch between the
VDDIO bands (spec [vg2]).  frast_vg2det.cdl says how it works; this file
draws it.

Floor plan: the cell is drawn for its band of the pad slot (frast.floorplan,
the kit's sg13g2_io ring): the slot's full width, from y = 5 um (where the
kit's pads start their devices) to the iovdd rail, over the two lower iovss
rail bands and their gap.  Under the rails it has FEOL, Metal1 and Metal2
only; Metal3 and Metal4 only in the rail gaps.  CDECS (VG2 to IOVSS) is a
row of cap_cmim devices over the devices: their bottom plate is the iovss
rail's own Metal5 (labelled IOVSS: it is the rail there), their top plate
one TopMetal1 island (VG2) that keeps the rail's TopMetal1 at both slot
edges; each plate comes down to Metal2 by a via stack in the gap above the
upper iovss band.

Devices, bottom to top, each row sending every terminal down on Metal2 (the
generator's strip straps and a gate column beside each device) to Metal1
tracks in the channel below it, one track a net:

    channel D   NB, NC, KC, IOVSS (over a substrate tap)
    row N       MNB, MNB2, MNK (substrate)
    channel C   the isolated row's nets
    row ISO     three isolated p-wells: NC (MNBC2, MNBC), VG2 (MNJ, MNJ2), KC (MNKC)
    channel B   the pMOS row's nets (IOVSS over a substrate tap)
    row P       MPD1, MPD2, MS, MPU0, MPU in an NWell on IOVDD; MR in one on VDD
    channel A   IOVDD, VG2
    row C       MCDEC in an NWell on IOVDD

A net on several channels joins on a vertical Metal2 spine in the left
margin (a Via1 on each of its tracks); VG2, VDD, IOVDD and IOVSS have their
pins on their spines.  MNBC2's gate (VG2) runs on Metal1 straight to the VG2
spine: one gate contact, VG2's only one on that finger (the mission's fault,
the damage 'contact').
"""
import klayout.db as db

from ... import draw, floorplan, isolation, magic_devgen, spec
from ...draw import box, rect, snap
from ...rules import rule

CELL = "frast_vg2det"
MARGIN = 0.05

# name: (device, gate side, w per finger, fingers, l) -- damage.narrower's form
DEVICES = {
    "MR": ("sg13_lv_pmos", "top", 0.5, 1, 4.0),
    "MS": ("sg13_lv_pmos", "top", 0.48, 1, 4.0),
    "MPD1": ("sg13_lv_pmos", "top", 2.0, 4, 1.0),
    "MPD2": ("sg13_lv_pmos", "top", 2.0, 4, 1.0),
    "MPU0": ("sg13_lv_pmos", "top", 0.3, 1, 0.13),
    "MPU": ("sg13_lv_pmos", "top", 3.0, 10, 0.13),
    "MCDEC": ("sg13_lv_pmos", "top", 12.5, 7, 8.0),
    "MNB": ("sg13_lv_nmos", "top", 2.0, 2, 1.0),
    "MNB2": ("sg13_lv_nmos", "top", 2.0, 2, 1.0),
    "MNK": ("sg13_lv_nmos", "top", 2.0, 10, 1.0),
    "MNBC": ("sg13_lv_nmos", "top", 0.5, 1, 0.5),
    "MNBC2": ("sg13_lv_nmos", "top", 0.5, 1, 0.5),
    "MNJ": ("sg13_lv_nmos", "top", 2.0, 2, 1.0),
    "MNJ2": ("sg13_lv_nmos", "top", 2.0, 2, 1.0),
    "MNKC": ("sg13_lv_nmos", "top", 2.0, 10, 1.0),
}
# Each device's strip nets left to right (source, drain, source, ...) and its gate net
NETS = {
    "MR": (("VDD", "NB"), "IOVSS"),
    "MS": (("IOVDD", "J"), "VG2"),
    "MPD1": (("IOVDD", "H") * 2 + ("IOVDD",), "H"),
    "MPD2": (("IOVDD", "U") * 2 + ("IOVDD",), "H"),
    "MPU0": (("IOVDD", "U"), "U"),
    "MPU": (("IOVDD", "VG2") * 5 + ("IOVDD",), "U"),
    "MCDEC": (("IOVDD",) * 8, "VG2"),
    "MNB": (("IOVSS", "NB", "IOVSS"), "NB"),
    "MNB2": (("IOVSS", "NC", "IOVSS"), "NB"),
    "MNK": (("IOVSS", "KC") * 5 + ("IOVSS",), "NB"),
    "MNBC": (("NC", "H"), "VDD"),
    "MNBC2": (("NC", "H"), "VG2"),
    "MNJ": (("VG2", "J", "VG2"), "J"),
    "MNJ2": (("VG2", "U", "VG2"), "J"),
    "MNKC": (("KC", "VG2") * 5 + ("KC",), "VDD"),
}
# the devices the 'narrow' damage narrows (flow.held_damage_cases): the
# sink and the pull-up, outside the isolated wells
NARROWED = ("MNK", "MPU")

# the rows, bottom to top: (row, [groups]); a group is (well, [devices])
ROWS = (
    ("N", [("sub", ["MNB", "MNB2", "MNK"])]),
    ("ISO", [("NC", ["MNBC2", "MNBC"]), ("VG2", ["MNJ", "MNJ2"]), ("KC", ["MNKC"])]),
    ("P", [("IOVDD", ["MPD1", "MPD2", "MS", "MPU0", "MPU"]), ("VDD", ["MR"])]),
    ("C", [("IOVDD", ["MCDEC"])]),
)
# the channel under each row, its tracks bottom to top; a track in TAPPED
# lies over a substrate tap
CHANNELS = {
    "N": ("IOVSS", "KC", "NC", "NB"),
    "ISO": ("IOVDD", "VDD", "KC", "VG2", "U", "J", "NC", "H"),
    "P": ("VDD", "NB", "IOVSS", "VG2", "J", "U", "H", "IOVDD"),
    "C": ("VG2", "IOVDD"),
}
TAPPED = ("IOVSS",)
# the spines in the left margin, left to right
SPINES = ("IOVSS", "NB", "NC", "KC", "H", "U", "J", "VDD", "IOVDD", "VG2")
PINS = ("VG2", "VDD", "IOVDD", "IOVSS")
# inner nets labelled on a Metal1 track (the p-well NC on its tap: the
# well-tap damage finds it there)
TRACK_LABELS = ("NB", "KC", "H", "U", "J")

SPINE_X0, SPINE_P, SPINE_W = 0.8, 0.6, 0.3
TRACK_P, TRACK_W = 0.6, 0.3
COL_W = 0.26          # a gate column's Metal2
COL_DX = 0.45         # the column's centre right of its device's core
DEV_GAP = 0.6         # from a column's centre to the next device's core
ROW_X = 7.0           # where the rows start, right of the spines
ROW_SPACE = 0.8       # between a row's lowest shape and the top track below it
PAD = rule("V1.a") + 2 * rule("V1.c1")      # a Via1 landing pad

# The slot: the cell's origin at the slot's (0, SLOT_Y); its top at the rail
# above the two lower iovss bands
SLOT_Y = 5.0
MIM_ENC = 0.6                  # the generator's Metal5 beyond its MIM (MIM.c)
MIM_TM1 = 0.2                  # the generator's TopMetal1 inside its MIM
MIM_COLS, MIM_ROWS = 3, 2
CAP_NETS = ("VG2", "IOVSS")    # top plate, bottom plate
MIM_B = 0.6                    # MIM.b of the kit's maximal deck (sg13g2_maximal.drc), which
                               # the rule-value file does not carry


def generator_params(name):
    dev, side, w, nf, l = DEVICES[name]
    return dev, dict(w=w, l=l, nf=nf, topc=int(side == "top"), botc=int(side == "bottom"),
                     conn_gates=1, viagate=0)


def band():
    """(width, height, [(y0, y1) of the iovss bands], (y0, y1) of the gap
    above them) in the cell's own frame, from the slot's rails."""
    w, _, rails = floorplan.slot()
    ys = sorted({(round(b.bottom, 3), round(b.top, 3)) for b in rails["Metal5"]})
    bands = [(a - SLOT_Y, b - SLOT_Y) for a, b in ys[:2]]
    top = ys[2][0] - SLOT_Y
    return w, top, bands, (bands[1][1], top)


def tm1_edge():
    """How far the top plate keeps from each slot edge: the rail's TopMetal1
    there (TM1.a wide) and TM1.b beside it."""
    return rule("TM1.a") + rule("TM1.b") + MARGIN


def mim_params():
    """(w, l, [(x0, y0)]) of the MIMs: MIM_COLS x MIM_ROWS cap_cmim under one
    top plate that keeps tm1_edge() from the slot's edges, from MIM_ENC above
    the cell's bottom edge to MIM_ENC below the gap above the iovss bands."""
    width, _, _, gap = band()
    x0 = tm1_edge() + MIM_TM1
    x1 = width - x0
    y0, y1 = MIM_ENC, gap[0] - MIM_ENC
    sp = MIM_B
    # on a 0.1 um grid (the generator rounds its plate to it)
    w = int((x1 - x0 - (MIM_COLS - 1) * sp) / MIM_COLS * 10) / 10
    l = int((y1 - y0 - (MIM_ROWS - 1) * sp) / MIM_ROWS * 10) / 10
    at = [(snap(x0 + i * (w + sp)), snap(y0 + j * (l + sp))) for j in range(MIM_ROWS) for i in range(MIM_COLS)]
    return w, l, at


def slot_place(width):
    """Where the cell sits in the pad slot (frast.floorplan): the slot's full
    width, its bottom at y = SLOT_Y, where the kit's pads start their devices."""
    return snap((floorplan.slot()[0] - width) / 2), SLOT_Y


# ---- the drawing ------------------------------------------------------------
def layout(ly, devices):
    top = ly.create_cell(CELL)
    W, H, bands, gap = band()
    for g in devices.values():
        draw.trim_gate_bar(ly, g)
    one_gate_contact(ly, devices["MNBC2"])
    placed = {}

    def at(name, b):
        x, y = placed[name]
        return draw.moved(b, x, y)

    def place(name, x, y):
        """The device's core at (x, y) (its lower left); returns the core."""
        g = devices[name]
        placed[name] = (snap(x - g.core.left), snap(y - g.core.bottom))
        top.insert(db.DCellInstArray(g.cell.cell_index(), db.DTrans(*placed[name])))
        return at(name, g.core)

    stubs = []        # (x, y_from, net, channel): a Metal2 stub down to its track
    tracks = {}       # (channel, net): y
    cols = {}         # device: x of its gate column
    vias = []         # (x, y) of a Via1 from Metal1 to a Metal2 stub or column

    def m1(b):
        rect(top, ly, "Metal1", b)

    def m2(b):
        rect(top, ly, "Metal2", b)

    def channel(row, y0):
        """The tracks of a row's channel from y0 up; returns the top track's y."""
        nets = CHANNELS[row]
        for k, net in enumerate(nets):
            tracks[(row, net)] = snap(y0 + TRACK_W / 2 + k * TRACK_P)
        return tracks[(row, nets[-1])] + TRACK_W / 2

    def device_row(row, names, x, y):
        """Devices left to right from x, cores' bottoms at y; their gate
        columns; returns the x after the last column."""
        for n in names:
            core = place(n, x, y)
            g = devices[n]
            # a narrow device's short strips meet M1.d's area downwards
            for s in g.strips:
                s = at(n, s)
                if s.width() * s.height() < rule("M1.d") + 0.01:
                    m1(box(s.left, snap(s.top - (rule("M1.d") + 0.01) / s.width() - 0.005), s.right, s.top))
            nets, gnet = NETS[n]
            for s2, net in zip(g.m2, nets):
                s2 = at(n, s2)
                stubs.append((s2, net, row))
            bar = at(n, g.gate_m1)
            if n == "MNBC2":
                cols[n] = None
            else:
                cx = snap(core.right + COL_DX)
                cols[n] = cx
                m1(box(bar.left, bar.bottom, cx + PAD / 2, bar.top))
                pad = box(cx - PAD / 2, bar.center().y - PAD / 2, cx + PAD / 2, bar.center().y + PAD / 2)
                m1(pad)
                draw.via1(top, ly, cx, pad.center().y)
                stubs.append((box(cx - COL_W / 2, bar.bottom, cx + COL_W / 2, pad.top + 0.0), gnet, row))
            x = snap(core.right + COL_DX + DEV_GAP)
        return x

    def nwell_group(names, net, y_base, x):
        """A pMOS group in an NWell of its own with an n+ tap under the
        devices; returns (NWell box, the x after it)."""
        nw_e = rule("NW.e") + MARGIN
        tap_y0 = snap(y_base + nw_e)
        tap_h = rule("Cnt.a") + 2 * rule("Cnt.c") + 0.04
        g0 = devices[names[0]]
        y_dev = snap(tap_y0 + tap_h + rule("pSD.d") + 0.2 + (g0.core.bottom - g0.psd.bottom))
        y_dev = max(y_dev, snap(tap_y0 + tap_h + rule("pSD.d") + 0.2
                                + max(devices[n].core.bottom - devices[n].psd.bottom for n in names)))
        x_end = device_row(current_row[0], names, x + 0.5, y_dev)
        right = max(cols[n] for n in names) + COL_W / 2 + 0.3
        nw_top = max(at(n, devices[n].nwell).top for n in names)
        nw = box(x, y_base, right, nw_top)
        rect(top, ly, "NWell", nw)
        tap = box(x + nw_e, tap_y0, right - nw_e, tap_y0 + tap_h)
        rect(top, ly, "Activ", tap)
        draw.contact_row(top, ly, tap)
        m1(tap)
        # the tap joins its net where a strip of that net crosses it
        for n in names:
            for s2, snet in zip(devices[n].m2, NETS[n][0]):
                if snet == net:
                    vias.append((at(n, s2).center().x, tap.center().y))
        return nw, x_end

    current_row = [None]
    y = 0.4
    wells = {}
    iso_boxes = {}
    for row, groups in ROWS:
        current_row[0] = row
        y_top_track = channel(row, y)
        y_base = snap(y_top_track + ROW_SPACE)
        x = ROW_X
        row_top = y_base
        for well, names in groups:
            if row == "N":
                g = devices[names[0]]
                x = device_row(row, names, x, y_base)
                row_top = max(row_top, max(at(n, devices[n].core).top for n in names))
            elif row == "ISO":
                ring = isolation.RING_W + isolation.NMOSI_C
                y_dev = snap(y_base + ring + isolation.TAP_W + isolation.PSD_GATE + isolation.PSD_ENC + MARGIN)
                x_end = device_row(row, names, snap(x + ring + 0.3), y_dev)
                b = db.DBox()
                for n in names:
                    b += at(n, devices[n].core)
                    if cols[n] is not None:
                        b += box(cols[n] - PAD / 2, b.bottom, cols[n] + PAD / 2, b.top)
                iso = isolation.isolate(top, ly, b)
                iso_boxes[well] = iso
                row_top = max(row_top, iso.outer.top)
                x = snap(iso.outer.right + rule("NBL.c") - 2 * isolation.NBL_IN + 0.2)
                # the p-well's tap joins its net where a strip of the net crosses it
                for n in names:
                    for s2, snet in zip(devices[n].m2, NETS[n][0]):
                        if snet == well:
                            vias.append((at(n, s2).center().x, iso.ptap_m1.center().y))
                # the ring (IOVDD): a stub from its bottom side, left of the hole
                rb = iso.ring_m1[0]
                rx = snap(iso.outer.left + 0.45)
                vias.append((rx, rb.center().y))
                stubs.append((box(rx - COL_W / 2, rb.bottom, rx + COL_W / 2, rb.top), "IOVDD", row))
            else:
                nw, x = nwell_group(names, well, y_base, x)
                wells[well if row != "C" else "C"] = nw
                row_top = max(row_top, max(at(n, devices[n].core).top for n in names), nw.top)
                x = snap(x + rule("NW.b1") + 0.2)
        y = snap(row_top + 0.6)
    if y > gap[1]:
        raise ValueError(f"{CELL}: the rows reach {y:.2f} um, above the band's {gap[1]:.2f}")

    # ---- stubs: each Metal2 strap down to its net's track in its channel
    right = {}
    for s, net, row in stubs:
        yt = tracks[(row, net)]
        x = s.center().x
        m2(box(s.left, snap(yt - PAD / 2), s.right, s.top))
        draw.via1(top, ly, x, yt)
        right[(row, net)] = max(right.get((row, net), 0.0), s.right + 0.1)
    for x, yv in vias:
        draw.via1(top, ly, x, yv)

    # ---- tracks (Metal1) from the spines to their last stub; taps under IOVSS
    spine_x = {net: snap(SPINE_X0 + k * SPINE_P) for k, net in enumerate(SPINES)}
    x_left = SPINE_X0 - SPINE_W / 2 - 0.1
    for (row, net), yt in tracks.items():
        x1 = max(right.get((row, net), 0.0), spine_x[net] + SPINE_W / 2 + 0.1)
        if net in TAPPED:
            x1 = W - 0.4
        t = box(x_left, yt - TRACK_W / 2, x1, yt + TRACK_W / 2)
        m1(t)
        if net in TAPPED:
            tap = box(t.left + 0.1, t.bottom, t.right - 0.1, t.top)
            rect(top, ly, "Activ", tap)
            rect(top, ly, "pSD", tap.enlarged(rule("pSD.c"), rule("pSD.c")))
            draw.contact_row(top, ly, tap)
        draw.via1(top, ly, spine_x[net], yt)
    labelled = set()
    for (row, net), yt in sorted(tracks.items(), key=lambda kv: kv[1]):
        if net in TRACK_LABELS and net not in labelled:
            draw.label(top, ly, "Metal1", db.DPoint(spine_x["VG2"] + 1.0, yt), net)
            labelled.add(net)
    draw.label(top, ly, "Metal1", iso_boxes["NC"].ptap_m1.center(), "NC")

    # ---- MNBC2's gate on Metal1 to the VG2 spine
    g = devices["MNBC2"]
    bar = at("MNBC2", g.gate_m1)
    yb = bar.center().y
    m1(box(spine_x["VG2"] - PAD / 2, bar.bottom, bar.right, bar.top))
    m1(box(spine_x["VG2"] - PAD / 2, yb - PAD / 2, spine_x["VG2"] + PAD / 2, yb + PAD / 2))
    draw.via1(top, ly, spine_x["VG2"], yb)

    # ---- the spines: each from its lowest to its highest track; VG2 and
    # IOVSS up into the gap, where their plates come down
    y_stack = snap((gap[0] + gap[1]) / 2)
    span = {}
    for (row, net), yt in tracks.items():
        lo, hi = span.get(net, (yt, yt))
        span[net] = (min(lo, yt), max(hi, yt))
    for net in CAP_NETS:
        lo, hi = span[net]
        span[net] = (lo, max(hi, y_stack))
    for net, x in spine_x.items():
        lo, hi = span[net]
        b = box(x - SPINE_W / 2, snap(lo - PAD / 2), x + SPINE_W / 2, snap(hi + PAD / 2))
        m2(b)
        if net in PINS:
            draw.pin(top, ly, "Metal2", b, net)

    # ---- CDECS: the MIMs, their plates, the stacks in the gap
    caps(top, ly, W, gap, spine_x, y_stack)

    rect(top, ly, "prBoundary", box(0, 0, W, H))
    return top


def one_gate_contact(ly, g):
    """MNBC2's gate keeps one contact (the leftmost), the bar over it: the
    VG2 node's only contact on that finger."""
    cont = g.cell.shapes(draw.li(ly, "Cont"))
    bar = g.gate_m1
    gate = sorted([s for s in cont.each() if s.dbbox().bottom >= bar.bottom - 1e-6
                   and s.dbbox().top <= bar.top + 1e-6], key=lambda s: s.dbbox().left)
    if not gate:
        raise ValueError(f"{g.cell.name}: no gate contact")
    for s in gate[1:]:
        cont.erase(s)


def caps(top, ly, W, gap, spine_x, y_stack):
    """The MIMs from Magic's generator, the Metal5 plate (IOVSS) and the
    TopMetal1 plate (VG2) over them, and a via stack from each plate down to
    its spine in the gap above the iovss bands."""
    import tempfile
    w, l, at = mim_params()
    with tempfile.TemporaryDirectory(prefix="vg2det_caps") as d:
        for p in magic_devgen.generate({f"{CELL}_CDECS": ("cap_cmim", dict(w=w, l=l))}, d).values():
            ly.read(str(p))
    cell = ly.cell(f"{CELL}_CDECS")
    mim = db.Region(cell.begin_shapes_rec(draw.li(ly, "MIM"))).bbox().to_dtype(ly.dbu)
    plate5 = db.Region()
    plate_t = db.DBox()
    for x0, y0 in at:
        dx, dy = snap(x0 - mim.left), snap(y0 - mim.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        m = draw.moved(mim, dx, dy)
        plate_t += m.enlarged(-MIM_TM1, -MIM_TM1)
    # the bottom plate: the MIMs' Metal5, one shape (their enclosures overlap)
    b5 = plate_t.enlarged(MIM_TM1 + MIM_ENC, MIM_TM1 + MIM_ENC)
    rect(top, ly, "Metal5", b5)
    rect(top, ly, "TopMetal1", plate_t)
    draw.label(top, ly, "Metal5", db.DPoint(b5.left + 0.3, b5.center().y), "IOVSS")
    draw.label(top, ly, "TopMetal1", plate_t.center(), "VG2")
    v4, tv = rule("V4.a"), rule("TV1.a")
    pad34 = v4 + 2 * rule("V4.c1") + 0.01

    def stack(x, y):
        """Via2, Via3, Via4 from the spine up to Metal5 at (x, y)."""
        for v, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", None)):
            rect(top, ly, v, box(snap(x - v4 / 2), snap(y - v4 / 2), snap(x + v4 / 2), snap(y + v4 / 2)))
            if metal:
                rect(top, ly, metal, box(x - pad34 / 2, y - pad34 / 2 - 0.1, x + pad34 / 2, y + pad34 / 2 + 0.1))
    # IOVSS: a Metal5 tab from the plate into the gap, over its spine
    xs = spine_x["IOVSS"]
    stack(xs, y_stack)
    rect(top, ly, "Metal5", box(xs - 0.4, b5.top, b5.left + 1.0, y_stack + 0.4))
    # VG2: a Metal5 island under a TopMetal1 tab from the top plate
    xv = spine_x["VG2"]
    stack(xv, y_stack)
    isl = box(xv - 0.5, y_stack - 0.5, xv + 0.5, y_stack + 0.5)
    if isl.bottom - b5.top < rule("M5.f"):
        raise ValueError(f"{CELL}: the VG2 island is {isl.bottom - b5.top:.2f} um from the IOVSS plate")
    rect(top, ly, "Metal5", isl)
    rect(top, ly, "TopVia1", box(xv - tv / 2, y_stack - tv / 2, xv + tv / 2, y_stack + tv / 2))
    tw = rule("TM1.a")
    rect(top, ly, "TopMetal1", box(xv - tw / 2, plate_t.top - 1.0, xv + tw / 2,
                                   y_stack + tv / 2 + rule("TV1.d")))
    if xv - tw / 2 < plate_t.left:
        # the tab joins the plate over its left edge
        rect(top, ly, "TopMetal1", box(xv - tw / 2, plate_t.top - tw, plate_t.left + tw, plate_t.top))


# ---- Bench: how benches drive this cell ------------------------------------
INPUTS = ()
OUTPUT = "VG2"
SUPPLIES = {"IOVDD": "vddio", "IOVSS": 0.0, "VDD": spec.value("supply.vdd")}
BIAS = {}
# the one state it rests in: no input, VG2 at its level
HELD = {"on": {}}
LEVEL_PINS = ("VG2",)


def levels(vddio, vdd=None):
    """No input to drive."""
    return {}


def power_up(vddio, vdd):
    """No input follows the supplies: the generator runs from them alone."""
    return {}


def target(pin, state, vddio, vdd):
    """VG2's target at these supplies (spec [vg2])."""
    return spec.vg2_target(vddio, vdd)


def window(pin, level, vddio, inputs):
    """VG2 within levels.tolerance of its target, VDD at its level."""
    t, tol = spec.vg2_target(vddio, spec.value("supply.vdd")), spec.value("levels.tolerance")
    return t - tol, t + tol


def gates(figs):
    """The cell's own gates: none of it outside the slot, none of its Metal3
    to TopMetal2 under the slot's rails but its MIM's plates on the iovss
    rail (reported as 'floorplan MIM on rail bands').  (VG2's DC sweep is
    gated by the flow for every cell with a DC_SWEEP.)"""
    return {"floorplan under rails": (0.0, "um2"), "floorplan outside the slot": (0.0, "um2")}


# VG2's DC sweep: VDDIO over spec.vg2_sweep() at every MOS corner and
# temperature (frast.signoff.dcsweep); its worst distance from the target
# is gated, its static currents in each mode reported.
DC_SWEEP = {"pin": "VG2", "supply": "IOVDD", "currents": ("IOVDD", "VDD")}

# The nets its damaged copies hit (flow.damage_cases).  VG2's only contact
# on MNBC2's gate: the mission's fault (deliverables.toml).
DAMAGE = {
    "contact": "VG2",
    "names": ("H", "U", "Metal1"),
    "inner_cut": ("KC", "Metal1"),
    "well_tap": "NC",
    "pin": "VG2",
    "direction": ("VG2", "OUTPUT", "INPUT"),
}
