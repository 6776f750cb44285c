"""frast_pvtbias: the bias of the PVT variation detectors, VREF = VDD / 2.

Paper: 2×VDD output buffer paper, Section II-A (the
reference VN of the N detector's delay cells, VP of the P detector's: one
bias cell each, Fig. 2).  The schematic is frast_pvtbias.cdl: two
diode-connected pMOS in series, MB1 from VDD to VREF and MB2 from VREF to
VSS, each with its bulk on its own source, so they divide VDD in two equal
halves; long and narrow, so the divider takes little current.

MB2's bulk is VREF: it sits in an NWell of its own, apart from the VDD
NWell by NW.b1.  Floor plan, bottom to top: the VSS rail over a substrate
tap; MB2 standing upright (its 10 um gate along y, which keeps the cell
narrow), its drain and gate down to VSS, its source up to the VREF NWell's
tap, where the VREF pin is; the PWell gap; MB1 upright in the VDD NWell, its
drain and gate down to the VREF tap, its source up to the VDD rail over the
NWell tap.  The cell has the delay cells' height (frast.assemblies.pvt.dly.HEIGHT), so
the detector's cells abut in one row.

Abutment: the VREF NWell keeps NW.b1 (not half of it) from the left and
right edges: a delay cell beside this one has its VDD NWell up to its edge.
"""
import klayout.db as db

from ... import draw, spec
from ...draw import box, rect, snap
from ...assemblies.pvt import dly
from ...rules import rule

CELL = "frast_pvtbias"
MARGIN = dly.MARGIN
# Device: (device, gate side, per-finger width, fingers, length)
DEVICES = {
    "MB1": ("sg13_lv_pmos", "top", 0.15, 1, 10.0),
    "MB2": ("sg13_lv_pmos", "top", 0.15, 1, 10.0),
}


def generator_params(name):
    dev, gate_side, w, nf, l = DEVICES[name]
    return dev, dict(w=w, l=l, nf=nf, topc=int(gate_side == "top"), botc=int(gate_side == "bottom"),
                     conn_gates=1, viagate=0, viadrn=0, viasrc=0)


class Upright:
    """A device turned a quarter left (its gate along y): its pads at the
    bottom (the generator's left one) and top, its gate bar on its left."""

    def __init__(self, top, g, x, y):
        self.g = g
        self.t = db.DTrans(db.DTrans.R90, snap(x), snap(y))
        top.insert(db.DCellInstArray(g.cell.cell_index(), self.t))

    def at(self, b):
        return self.t * b

    def __getattr__(self, name):
        if name in ("activ", "nwell", "psd", "gatpoly", "gate_m1"):
            return self.at(getattr(self.g, name))
        raise AttributeError(name)

    def pad(self, i):
        return self.at(self.g.strips[i])


def layout(ly, devices):
    top = ly.create_cell(CELL)
    for g in devices.values():
        draw.trim_gate_bar(ly, g)
        dly.keep_gate_contacts(ly, g)
    H = dly.HEIGHT
    g2, g1 = devices["MB2"], devices["MB1"]

    def turned(b):
        return db.DTrans(db.DTrans.R90, 0, 0) * b

    nw2 = turned(g2.nwell)
    # the VREF NWell: NW.b1 from both edges (a neighbour's VDD NWell may reach its edge)
    side = rule("NW.b1") + MARGIN
    width = round(-(-(nw2.width() + 2 * side) // 0.01) * 0.01, 2)
    x = snap(side - nw2.left)
    # MB2 above the VSS rail: its NWell NW.f from the rail's tap, its pSD pSD.b from the rail's
    y2 = max(dly.RAIL / 2 + dly.TAP_H / 2 + rule("NW.f") + MARGIN - nw2.bottom,
             dly.RAIL + rule("pSD.b") + MARGIN - turned(g2.psd).bottom)
    mb2 = Upright(top, g2, x, y2)
    # VREF's tap above MB2's source, in its NWell
    a, p = mb2.activ, mb2.psd
    t0 = snap(max(a.top + rule("Act.b"), p.top + rule("pSD.d1")) + MARGIN)
    tap_h = snap(rule("Act.d") / a.width() + 0.05)
    tap = box(a.left, t0, a.right, snap(t0 + tap_h))
    rect(top, ly, "Activ", tap)
    draw.contact_row(top, ly, tap)
    enc = rule("NW.e") + MARGIN
    well = mb2.nwell + tap.enlarged(enc, enc)
    rect(top, ly, "NWell", well)
    # MB1 above the PWell gap, in the VDD NWell (to the top edge)
    nw1 = turned(g1.nwell)
    y1 = snap(well.top + rule("NW.b1") + MARGIN - nw1.bottom)
    mb1 = Upright(top, g1, x, y1)
    rect(top, ly, "NWell", box(0, mb1.nwell.bottom, width, H))
    if mb1.pad(1).top + rule("M1.e") + MARGIN > H - dly.RAIL:
        raise ValueError(f"{CELL}: MB1 reaches {mb1.pad(1).top:.3f}; dly.HEIGHT {H} is too low")

    def m1(b):
        rect(top, ly, "Metal1", b)

    def diode(d):
        """Gate on drain: Metal1 from the gate bar's lower end across to the
        lower (drain) pad."""
        b, p = d.gate_m1, d.pad(0)
        m1(box(b.left, p.bottom, p.right, b.bottom + 0.2))

    # MB2: drain and gate to VSS, source up over VREF's tap
    diode(mb2)
    p = mb2.pad(0)
    m1(box(p.left, dly.RAIL / 2, p.right, p.top))
    # (the tap's Metal1 is wider than the pad's, only past the gate bar's end)
    p = mb2.pad(1)
    m1(box(p.left, p.bottom, p.right, tap.top))
    m1(tap)
    # MB1: drain and gate down to VREF's tap, source up to VDD
    diode(mb1)
    p = mb1.pad(0)
    m1(box(p.left, tap.bottom, p.right, p.top))
    p = mb1.pad(1)
    m1(box(p.left, p.bottom, p.right, H - dly.RAIL / 2))
    # the VREF pin on its tap (the label marks the NWell a damage widens)
    draw.pin(top, ly, "Metal1", tap, "VREF")
    dly.rails(top, ly, width, H)
    return top


# ---- Bench: how benches drive this cell ------------------------------------
INPUTS = ()
OUTPUT = "VREF"
SUPPLIES = {"VDD": spec.value("supply.vdd"), "VSS": 0.0}
BENCH = "bias"

# The nets its damaged copies hit (flow.damage_cases): VREF is its only
# signal, and MB2's NWell is VREF's (no two inner nets to swap).  VREF's
# DIRECTION is the model's output, so a LEF saying INPUT must be caught.
DAMAGE = {
    "pin": "VREF",
    "edge_well": "VREF",
    "direction": ("VREF", "OUTPUT", "INPUT"),
}


def window(pin, level, vddio, inputs):
    """VREF's operating point: VDD / 2 within the detectors' comparator
    window (a reference off by more moves every delay cell's switching
    point past it)."""
    vdd, w = spec.value("supply.vdd"), spec.value("detector.threshold_window")
    return vdd / 2 - w, vdd / 2 + w
