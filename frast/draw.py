"""klayout.db helpers shared by every cell: device geometry read back from
generated GDS, rectangles in um, contact rows, labels and pins.

All coordinates here are um (DBox); the layout's dbu is the kit's 1 nm.
"""
from dataclasses import dataclass

import math

import klayout.db as db

from .layers import layer
from .rules import rule

DBU = 0.001


def new_layout():
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def li(ly, name, purpose="drawing"):
    l, d = layer(name, purpose)
    return ly.layer(l, d)


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def rect(cell, ly, name, b, purpose="drawing"):
    cell.shapes(li(ly, name, purpose)).insert(b)


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 3)


@dataclass
class DeviceGeom:
    """What a caller needs of one generated MOS cell, in its own coordinates.

    strips:  S/D Metal1 strips over Activ, left to right (x-centre, DBox);
    m2:      the Metal2 strip over each S/D strip (same order), if any;
    gate_m1: the Metal1 bar that joins the gate contacts;
    """
    cell: db.Cell
    activ: db.DBox
    core: db.DBox
    nwell: db.DBox
    psd: db.DBox
    strips: list
    m2: list
    gate_m1: db.DBox
    gatpoly: db.DBox


def _boxes(ly, cell, name):
    r = db.Region(cell.begin_shapes_rec(li(ly, name)))
    return [p.bbox().to_dtype(ly.dbu) for p in r.merged().each()]


def _bbox(ly, cell, names):
    b = db.DBox()
    for n in names:
        for x in _boxes(ly, cell, n):
            b += x
    return b


def device_geom(ly, cell):
    """Read a generated device's geometry back from its shapes."""
    activ = _bbox(ly, cell, ["Activ"])
    m1 = _boxes(ly, cell, "Metal1")
    # S/D Metal1 over Activ (tall strips; on a narrow device, short pads)
    strips = sorted([b for b in m1 if b.overlaps(activ)], key=lambda b: b.center().x)
    bars = [b for b in m1 if not b.overlaps(activ)]
    if len(bars) != 1:
        raise ValueError(f"{cell.name}: expected one gate Metal1 bar (conn_gates 1), found {len(bars)}")
    m2 = _boxes(ly, cell, "Metal2")
    m2_strips = [next((m for m in m2 if m.overlaps(s)), None) for s in strips]
    return DeviceGeom(
        cell=cell,
        activ=activ,
        core=_bbox(ly, cell, ["Activ", "GatPoly", "Metal1", "Metal2", "Cont", "Via1"]),
        nwell=_bbox(ly, cell, ["NWell"]),
        psd=_bbox(ly, cell, ["pSD"]),
        strips=strips,
        m2=m2_strips,
        gate_m1=bars[0],
        gatpoly=_bbox(ly, cell, ["GatPoly"]),
    )


def trim_gate_bar(ly, g):
    """On a narrow device the generator draws the gate bar's ends closer than
    M1.b to the S/D pads: shorten the bar until each end clears its pad by
    M1.b corner to corner (it keeps every gate contact), in the device cell
    and in g."""
    layer = li(ly, "Metal1")
    shapes = g.cell.shapes(layer)
    bar = [sh for sh in shapes.each() if sh.dbbox() == g.gate_m1]
    if len(bar) != 1:
        return
    b, space = g.gate_m1, rule("M1.b")
    x0, x1 = b.left, b.right
    for p in g.strips:
        gap = max(p.bottom - b.top, b.bottom - p.top)
        if gap >= space or p.right < b.left or p.left > b.right:
            continue
        dx = math.sqrt(space ** 2 - gap ** 2) + 0.005
        if p.center().x < b.center().x:
            x0 = max(x0, snap(p.right + dx))
        else:
            x1 = min(x1, snap(p.left - dx))
    if (x0, x1) == (b.left, b.right):
        return
    shapes.erase(bar[0])
    g.gate_m1 = box(x0, b.bottom, x1, b.top)
    shapes.insert(g.gate_m1)


def moved(b, dx, dy):
    return b.moved(db.DVector(dx, dy)) if not b.empty() else b


def contact_row(cell, ly, b):
    """Cont squares along the long side of box b (an Activ or GatPoly strip),
    at the rule pitch, centred; returns their count."""
    a, s, enc = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    horizontal = b.width() >= b.height()
    length = b.width() if horizontal else b.height()
    n = max(1, int((length - 2 * enc + s) // (a + s)))
    span = n * a + (n - 1) * s
    c = b.center()
    # the start on the grid once, then whole pitches: rounding each contact
    # on its own can bring two 5 nm closer than Cnt.b
    start = snap((c.x if horizontal else c.y) - span / 2)
    for i in range(n):
        p = round(start + i * (a + s), 3)
        if horizontal:
            rect(cell, ly, "Cont", box(p, c.y - a / 2, p + a, c.y + a / 2))
        else:
            rect(cell, ly, "Cont", box(c.x - a / 2, p, c.x + a / 2, p + a))
    return n


def via1(cell, ly, x, y):
    a = rule("V1.a")
    rect(cell, ly, "Via1", box(x - a / 2, y - a / 2, x + a / 2, y + a / 2))


def via2(cell, ly, x, y):
    a = rule("V2.a")
    rect(cell, ly, "Via2", box(x - a / 2, y - a / 2, x + a / 2, y + a / 2))


def via_stack_pad():
    """(short, long) sides of via_stack's pads: each via's enclosure on every
    side, and long enough that a pad alone meets the metals' minimum area."""
    pad = max(rule("V1.a") + 2 * rule("V1.c1"), rule("V2.a") + 2 * rule("V2.c1"), rule("M2.a")) + 0.01
    return pad, math.ceil(max(pad, rule("M2.d") / pad) * 50) / 50


def via_stack(cell, ly, x, y, metal_from="Metal1", metal_to="Metal3", along_x=False):
    """Vias and landing pads from metal_from up to metal_to at (x, y): each
    via with its metals' end-of-line enclosure on every side; the pads long
    in y (along_x: in x, on a horizontal bar) to meet the minimum area."""
    order = ["Metal1", "Metal2", "Metal3"]
    lo, hi = order.index(metal_from), order.index(metal_to)
    pad, tall = via_stack_pad()
    hw, hh = (tall / 2, pad / 2) if along_x else (pad / 2, tall / 2)
    for k in range(lo, hi):
        (via1 if k == 0 else via2)(cell, ly, x, y)
        rect(cell, ly, order[k + 1], box(x - hw, y - hh, x + hw, y + hh))
    if lo == 0:
        rect(cell, ly, "Metal1", box(x - hw, y - hh, x + hw, y + hh))


def label(cell, ly, metal, point, net):
    """The net name on <metal>.text at point: what the kit's LVS and kpex read."""
    cell.shapes(li(ly, metal, "text")).insert(db.DText(net, db.DTrans(point.x, point.y)))


def pin(cell, ly, metal, b, net):
    """A pin: the shape on <metal>.pin and the net name on <metal>.text, which
    is what the kit's LVS reads (text on .pin alone names no net)."""
    rect(cell, ly, metal, b, "pin")
    label(cell, ly, metal, b.center(), net)
