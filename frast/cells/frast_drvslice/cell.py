"""frast_drvslice: one stacked pMOS/nMOS path of the driving stage.

Architecture: ../shared/reference/000_4694ac11168ebfa7.txt, Section II-D and
the Fig. 5 caption (driving stage, three switched stacked paths per side).
This cell is one path:

    IOVDD -MP1(gate VG1)- NP -MP2(gate VG2)- PAD -MN2(gate V09)- NN -MN1(gate VG4)- IOVSS

MP1's NWell is IOVDD; MP2's NWell is tied to its own source NP, so that at
VDDIO = 2.4 V no gate oxide of the stack sees more than one VDD (1.2 V).
MN2 and MN1 sit in the p-substrate (IOVSS).

Floor plan, bottom to top (each device is a generated 2-finger cell; its
middle S/D strip and its outer strips are the two nets named in STRIPS):

    IOVSS rail over a pSD substrate tap   (full width, abuts)
    MN1   gate bar above  (VG4)
    MN2   gate bar below  (V09)           NN on Metal2 at the outer strips
    MP2   gate bar above  (VG2)           PAD on Metal2 at the middle strip
    NWell2 tap (NP)                       NP on Metal2 at the outer strips
    --- NW.b1 gap: NWell2 (NP) to NWell1 (IOVDD) ---
    MP1   gate bar below  (VG1)
    IOVDD rail over an NWell tap          (full width, abuts)

Gate bars run on Metal1 to the left edge, where they are the pins; slices are
placed side by side, every second one mirrored, so every shape that is not a
rail keeps half a spacing from the left and right edges, and NWell2 (a
different net in each slice) keeps half of NW.b1.
"""
import klayout.db as db

from ... import draw, spec
from ...draw import box, rect, snap
from ...rules import rule

CELL = "frast_drvslice"

# Device sizes: about 2 um total width each for now (2 fingers x 1.0 um).
L = 0.13
W_FINGER = 1.0
NF = 2

# Bottom-to-top order; gate side; nets of (middle strip, outer strips).
DEVICES = {
    "MN1": ("sg13_lv_nmos", "top", ("IOVSS", "NN")),
    "MN2": ("sg13_lv_nmos", "bottom", ("PAD", "NN")),
    "MP2": ("sg13_lv_pmos", "top", ("PAD", "NP")),
    "MP1": ("sg13_lv_pmos", "bottom", ("IOVDD", "NP")),
}
GATE = {"MP1": "VG1", "MP2": "VG2", "MN2": "V09", "MN1": "VG4"}

WIDTH = 3.84          # 8 sites of 0.48 um
RAIL = 0.62           # rail Metal1 height (holds a contact row with margin)
TAP_H = 0.30          # tap Activ height: one Cont (0.16) + 2 x Cnt.c (0.07)
MARGIN = 0.05         # added to every rule value we space by


def generator_params(name):
    dev, gate_side, _ = DEVICES[name]
    return dev, dict(w=W_FINGER, l=L, nf=NF, topc=int(gate_side == "top"),
                     botc=int(gate_side == "bottom"), conn_gates=1, viagate=0)


def layout(ly, devices):
    """Place and wire the four devices (DeviceGeom by name) in a new top cell."""
    top = ly.create_cell(CELL)
    xc = WIDTH / 2
    sp_m1 = rule("M1.e") + MARGIN     # rails are wider than 0.3 um
    sp_gat = rule("Gat.b") + MARGIN
    sp_nact_nw = rule("NW.d") + MARGIN
    sp_psd_nact = rule("pSD.d") + MARGIN + 0.1
    nw_tap_enc = rule("NW.e") + MARGIN
    y_of = {}

    def place(name, dy):
        g = devices[name]
        y_of[name] = snap(dy)
        top.insert(db.DCellInstArray(g.cell.cell_index(), db.DTrans(xc, y_of[name])))

    def at(name, b):
        return draw.moved(b, xc, y_of[name])

    # IOVSS rail and the substrate tap under it.
    rect(top, ly, "Metal1", box(0, 0, WIDTH, RAIL))
    sub_tap = box(0.15, RAIL / 2 - TAP_H / 2, WIDTH - 0.15, RAIL / 2 + TAP_H / 2)
    rect(top, ly, "Activ", sub_tap)
    psd_top = RAIL
    rect(top, ly, "pSD", box(0, 0, WIDTH, psd_top))
    draw.contact_row(top, ly, sub_tap)

    mn1, mn2, mp2, mp1 = (devices[n] for n in ("MN1", "MN2", "MP2", "MP1"))
    place("MN1", max(psd_top + sp_psd_nact - mn1.activ.bottom,
                     RAIL + sp_m1 - min(s.bottom for s in mn1.strips if s != mn1.strips[1])))
    # MN2 gate row sits just above MN1's gate row.
    place("MN2", max(at("MN1", mn1.gatpoly).top + sp_gat - mn2.gatpoly.bottom,
                     at("MN1", mn1.core).top + sp_m1 - mn2.core.bottom))
    place("MP2", max(at("MN2", mn2.activ).top + sp_nact_nw - mp2.nwell.bottom,
                     at("MN2", mn2.core).top + sp_m1 - mp2.core.bottom))
    # NWell2 tap (NP) above MP2's gate row.
    tap_bottom = max(at("MP2", mp2.psd).top + rule("pSD.d") + MARGIN,
                     at("MP2", mp2.gatpoly).top + rule("Gat.d") + MARGIN,
                     at("MP2", mp2.gate_m1).top + rule("M1.b") + MARGIN)
    x0, x1 = at("MP2", mp2.activ).left, at("MP2", mp2.activ).right
    nw2_tap = box(x0, snap(tap_bottom), x1, snap(tap_bottom + TAP_H))
    rect(top, ly, "Activ", nw2_tap)
    rect(top, ly, "Metal1", nw2_tap)
    draw.contact_row(top, ly, nw2_tap)
    nw2 = at("MP2", mp2.nwell) + box(at("MP2", mp2.nwell).left, nw2_tap.bottom,
                                     at("MP2", mp2.nwell).right, nw2_tap.top + nw_tap_enc)
    rect(top, ly, "NWell", nw2)
    if nw2.left < rule("NW.b1") / 2:
        raise ValueError(f"{CELL}: NWell2 is {nw2.left:.3f} um from the edge; "
                         f"mirrored neighbours need {rule('NW.b1') / 2} (widen WIDTH)")

    # MP1: its NWell (IOVDD) a full NW.b1 above NWell2.
    place("MP1", max(nw2.top + rule("NW.b1") + MARGIN - mp1.nwell.bottom,
                     nw2_tap.top + sp_m1 - mp1.core.bottom))
    # IOVDD tap and rail above MP1; the tap keeps NW.e inside the cell's top edge.
    height = snap(max(at("MP1", mp1.psd).top + rule("pSD.d") + MARGIN + TAP_H + nw_tap_enc,
                      max(at("MP1", s).top for s in mp1.strips) + sp_m1 + RAIL))
    vdd_tap = box(nw_tap_enc, height - nw_tap_enc - TAP_H, WIDTH - nw_tap_enc, height - nw_tap_enc)
    rect(top, ly, "Metal1", box(0, height - RAIL, WIDTH, height))
    rect(top, ly, "Activ", vdd_tap)
    draw.contact_row(top, ly, vdd_tap)
    nw1 = box(0, at("MP1", mp1.nwell).bottom, WIDTH, height)
    rect(top, ly, "NWell", nw1)

    # Middle strips of MN1 and MP1 run on Metal1 into their rails.
    s = at("MN1", mn1.strips[1])
    rect(top, ly, "Metal1", box(s.left, RAIL / 2, s.right, s.top))
    s = at("MP1", mp1.strips[1])
    rect(top, ly, "Metal1", box(s.left, s.bottom, s.right, height - RAIL / 2))

    # Metal2 between stacked devices: NN and NP on the outer strips, PAD on the middle.
    def m2_link(lower, upper, idx):
        a, b = at(lower, devices[lower].m2[idx]), at(upper, devices[upper].m2[idx])
        r = box(max(a.left, b.left), a.top - 0.1, min(a.right, b.right), b.bottom + 0.1)
        rect(top, ly, "Metal2", r)
        return r

    nn = [m2_link("MN1", "MN2", i) for i in (0, 2)]
    # NN's two outer strips meet on a Metal2 bar between the gate rows, where
    # no middle-strip Metal2 runs.
    y = (at("MN1", mn1.core).top + at("MN2", mn2.core).bottom) / 2
    w2 = rule("M2.a") + MARGIN
    nn_bar = box(nn[0].left, snap(y - w2 / 2), nn[1].right, snap(y + w2 / 2))
    rect(top, ly, "Metal2", nn_bar)
    for i in (0, 2):
        np_link = m2_link("MP2", "MP1", i)
        draw.via1(top, ly, np_link.center().x, nw2_tap.center().y)
    # Inner nodes carry their schematic names, so extraction names them too
    # (benches read each device's D and S by net name); LVS checks the names.
    draw.label(top, ly, "Metal2", nn_bar.center(), "NN")
    draw.label(top, ly, "Metal2", np_link.center(), "NP")
    pad = m2_link("MN2", "MP2", 1)

    # Gate bars run left to the pin, half a Metal1 space from the edge.
    edge = rule("M1.b") / 2 + 0.01
    for name, net in GATE.items():
        bar = at(name, devices[name].gate_m1)
        ext = box(edge, bar.bottom, bar.left + 0.01, bar.top)
        rect(top, ly, "Metal1", ext)
        pin_box = box(edge, bar.bottom, edge + 0.5, bar.top)
        draw.pin(top, ly, "Metal1", pin_box, net)

    draw.pin(top, ly, "Metal2", box(pad.left, pad.bottom + 0.1, pad.right, pad.top - 0.1), "PAD")
    draw.pin(top, ly, "Metal1", box(0, 0, WIDTH, RAIL), "IOVSS")
    draw.pin(top, ly, "Metal1", box(0, height - RAIL, WIDTH, height), "IOVDD")
    rect(top, ly, "prBoundary", box(0, 0, WIDTH, height))
    return top


# ---- Bench: how benches drive this cell ------------------------------------
INPUTS = ("VG1", "VG2", "V09", "VG4")   # order of the bits the vector source prints
OUTPUT = "PAD"
SUPPLIES = {"IOVDD": "vddio", "IOVSS": 0.0}


def levels(vddio):
    """(logic 0, logic 1) of each input in a VDDIO mode, from the paper's
    Section II-D: Vg1 swings VDDIO-VDD..VDDIO (0..VDDIO at 1 x VDD); Vg2 is
    VDD at 2 x VDD and 0 at 1 x VDD when logic 0 (the pMOS cascode on); V09
    is VDD (logic 1); Vg4 swings 0..VDD."""
    vdd = spec.value("supply.vdd")
    return {"VG1": (vddio - vdd, vddio), "VG2": (vddio - vdd, vddio),
            "V09": (0.0, vdd), "VG4": (0.0, vdd)}


# The predriver holds the cascode gates at their bias in every state (the
# paper's Vg2 and V09): only VG1 and VG4 switch.
BIAS = {"VG2": 0, "V09": 1}

# The states the stage rests in, as logic levels of the switching inputs; a
# state with PAD has the stage tri-stated and PAD held there by an outside
# driver.  The held-state bench starts a transient from each (by .op) and
# drives every edge to every other, in the predriver's order.
HELD = {
    "PU": {"VG1": 0, "VG4": 0},
    "PD": {"VG1": 1, "VG4": 1},
    "Z0": {"VG1": 1, "VG4": 0, "PAD": 0},
    "Z1": {"VG1": 1, "VG4": 0, "PAD": 1},
}
