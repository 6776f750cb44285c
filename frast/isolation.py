"""The isolated p-well: an sg13_lv_nmos whose bulk is its own net, above a
buried n-layer (nBuLay) inside an NWell ring, as the kit's LVS recognises it
(an `isolbox`, libs.tech/klayout/tech/lvs/rule_decks/diode_derivations.lvs).

    iso = isolate(cell, ly, dev_bbox)    # dev_bbox: the nMOS shapes, um
    iso.ring_m1    Metal1 on the ring's n+ tap (bottom, top): wire to the ring's net
    iso.ptap_m1    Metal1 on the p-well tap: wire to the well's net
    isolbox_ap(iso)   (a um2, p um) that the kit's LVS extracts, for the schematic's card

What is drawn (kit layer names):
  NWell          a ring around the hole (the isolated p-well); the hole is the
                 devices and their p-well tap grown by nmosi.c
  nBuLay         one box, the ring's outer edge less NBL_IN
  Activ          the ring's n+ tap (the ring less NW.e) and the p-well's p+ tap (with pSD)
  Recog.diode    a 1 um patch across the bottom of the ring, with the text
  TEXT "isolbox" that the LVS deck needs to see the isolbox there

Each isolated well gets its own ring: two wells sharing one ring extract no
isolbox in the kit's LVS ("isolbox terminals do not touch marker correctly")
nor in kpex, so their well junctions would go unchecked.  Rings of the same
net must be wired together in the cell, or DRC spaces them as different nets
(NBL.c, NW.b1).

The kit's LVS (as installed) names no net on the nBuLay: the isolbox's tub
terminal is an unnamed net of the extracted netlist (IHP-Open-PDK issue 875),
so the hand-written schematic gives it an inner net of its own, and the ring
tie is checked by the n+ ring tap (NWell to Metal1), not by the isolbox.
"""
from dataclasses import dataclass

import klayout.db as db

from . import draw
from .draw import box, rect, snap
from .rules import rule

NW_E = rule("NW.e")                   # NWell enclosure of its n+ tap
CNT_A, CNT_C = rule("Cnt.a"), rule("Cnt.c")
TAP_W = CNT_A + 2 * CNT_C             # an Activ strip that holds one contact row
PSD_ENC = rule("pSD.c")               # pSD enclosure of p+ Activ
PSD_GATE = rule("pSD.j")              # pSD space to an nMOS gate
# Isolated-nMOS rules of the kit's maximal deck (sg13g2_maximal.drc), which
# the rule-value file does not carry:
NMOSI_B = 1.24   # nmosi.b: nBuLay enclosure of an Activ in the isolated well
NMOSI_C = 0.39   # nmosi.c: NWell space to an Activ in the isolated well
NMOSI_D = 0.62   # nmosi.d: width of NWell AND nBuLay (the ring over the buried layer)
NBL_IN = 0.2     # nBuLay edge inside the ring's outer edge, as the kit's PCell draws it
# the ring: nBuLay reaches nmosi.b beyond the hole's Activ and stays NBL_IN inside the ring
RING_W = max(max(NMOSI_D, NMOSI_B - NMOSI_C) + NBL_IN, 2 * NW_E + TAP_W)
PATCH = 1.0      # width of the Recog.diode patch
# outside the ring: a substrate tap keeps NW.f from NWell and NBL.f from nBuLay
OUTSIDE = max(rule("NW.f"), rule("NBL.f") - NBL_IN)


@dataclass
class Iso:
    outer: db.DBox          # the ring's outer edge
    hole: db.DBox           # the ring's inner edge: the isolated p-well
    nbulay: db.DBox
    ring_m1: list           # Metal1 on the ring tap: [bottom, top]
    ptap_m1: db.DBox        # Metal1 on the p-well tap
    recog: db.DBox


def ptap_box(dev_bbox, side="b"):
    """Where the p-well tap goes for devices in dev_bbox: a strip as wide as
    the devices, pSD.j + pSD.c from them."""
    gap = PSD_GATE + PSD_ENC
    b = dev_bbox
    y0 = b.bottom - gap - TAP_W if side == "b" else b.top + gap
    return box(snap(b.left), snap(y0), snap(b.right), snap(y0 + TAP_W))


def hole_of(dev_bbox, side="b"):
    inner = dev_bbox + ptap_box(dev_bbox, side)
    return box(snap(inner.left - NMOSI_C), snap(inner.bottom - NMOSI_C),
               snap(inner.right + NMOSI_C), snap(inner.top + NMOSI_C))


def outer_of(dev_bbox, side="b"):
    return hole_of(dev_bbox, side).enlarged(RING_W, RING_W)


def isolate(cell, ly, dev_bbox, side="b", text="isolbox"):
    """Draw the isolated p-well around the devices in dev_bbox (um); the
    caller placed them and wires the two taps."""
    ta = ptap_box(dev_bbox, side)
    rect(cell, ly, "Activ", ta)
    rect(cell, ly, "pSD", ta.enlarged(PSD_ENC, PSD_ENC))
    draw.contact_row(cell, ly, ta)
    rect(cell, ly, "Metal1", ta)
    hole = hole_of(dev_bbox, side)
    outer = hole.enlarged(RING_W, RING_W)
    nw = db.Region(outer.to_itype(ly.dbu)) - db.Region(hole.to_itype(ly.dbu))
    cell.shapes(draw.li(ly, "NWell")).insert(nw)
    nbl = outer.enlarged(-NBL_IN, -NBL_IN)
    rect(cell, ly, "nBuLay", nbl)
    # the n+ ring tap: the ring less NW.e on every edge; contacts on the
    # bottom and top sides, where the Metal1 is
    act_o, act_i = outer.enlarged(-NW_E, -NW_E), hole.enlarged(NW_E, NW_E)
    ring = db.Region(act_o.to_itype(ly.dbu)) - db.Region(act_i.to_itype(ly.dbu))
    cell.shapes(draw.li(ly, "Activ")).insert(ring)
    m1 = []
    for y0 in (act_o.bottom, act_o.top - TAP_W):
        side_box = box(act_o.left, y0, act_o.right, y0 + TAP_W)
        draw.contact_row(cell, ly, side_box)
        rect(cell, ly, "Metal1", side_box)
        m1.append(side_box)
    cx = hole.center().x
    patch = box(snap(cx - PATCH / 2), outer.bottom, snap(cx + PATCH / 2), outer.bottom + RING_W)
    rect(cell, ly, "Recog", patch, "diode")
    c = patch.center()
    cell.shapes(draw.li(ly, "TEXT")).insert(db.DText(text, db.DTrans(c.x, c.y)))
    return Iso(outer=outer, hole=hole, nbulay=nbl, ring_m1=m1, ptap_m1=ta, recog=patch)


def isolbox_ap(iso):
    """(a um2, p um) of the isolbox as the kit's LVS measures it: the merged
    nBuLay OR Recog.diode shape."""
    r = (db.Region(iso.nbulay.to_itype(0.001)) + db.Region(iso.recog.to_itype(0.001))).merged()
    [poly] = list(r.each())
    return poly.area() * 1e-6, poly.perimeter() * 1e-3
