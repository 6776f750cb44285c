"""Damaged copies of a cell, each of which one sign-off step must catch.

Every check must be able to fail: CI makes these copies (from the flattened
cell, so device subcells stay untouched) and runs the named step on each.
A damage that passes is a check that cannot fail, and fails CI.
"""
from pathlib import Path

import klayout.db as db

from . import draw
from .rules import rule


def damage_verdict(name, caught):
    """The word for a damage case: the control must pass, the rest be caught."""
    if name.startswith("control"):
        return "passes" if caught else "FAILS"
    return "caught" if caught else "NOT CAUGHT"


def _load(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.flatten(True)
    return ly, top


def _label(ly, top, metal, net):
    for s in top.shapes(draw.li(ly, metal, "text")).each():
        if s.is_text() and s.text_string == net:
            return s
    raise ValueError(f"no {metal} label {net!r} in {top.name}")


def _net_polygon(ly, top, metal, net):
    """The merged drawing polygon of <metal> under the label of net."""
    p = _label(ly, top, metal, net).text_pos
    for poly in db.Region(top.shapes(draw.li(ly, metal))).merged().each():
        if poly.inside(p):
            return poly
    raise ValueError(f"label {net!r} of {top.name} lies on no {metal} shape")


def _save(ly, top, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return out


def flat_copy(gds, cell, out):
    """The flattened cell, undamaged: the control for every damage below."""
    ly, top = _load(gds, cell)
    return _save(ly, top, out)


def metal1_spacing(gds, cell, out, net="IOVSS"):
    """Grow the rail of `net` towards the nearest Metal1 of another net until
    the gap is 10 nm under M1.b: the kit's DRC must flag it."""
    ly, top = _load(gds, cell)
    m1 = draw.li(ly, "Metal1")
    rail = _net_polygon(ly, top, "Metal1", net)
    region = db.Region(top.shapes(m1)).merged()
    others = region.not_interacting(db.Region(rail))
    rb = rail.bbox()
    above = [p.bbox() for p in others.each() if p.bbox().left < rb.right and p.bbox().right > rb.left
             and p.bbox().bottom >= rb.top]
    nearest = min(above, key=lambda b: b.bottom)
    target = int(round((rule("M1.b") - 0.01) / ly.dbu))
    top.shapes(m1).insert(db.Box(nearest.left - 200, rb.top, nearest.right + 200, nearest.bottom - target))
    return _save(ly, top, out)


def remove_gate_contact(gds, cell, out, net="VG2"):
    """Delete the contact of one gate finger of `net` (that finger's only
    contact): the finger's gate floats and LVS must see it."""
    ly, top = _load(gds, cell)
    bar = db.Region(_net_polygon(ly, top, "Metal1", net))
    poly = db.Region(top.shapes(draw.li(ly, "GatPoly"))).merged().interacting(bar)
    cont = top.shapes(draw.li(ly, "Cont"))
    hits = sorted([s for s in cont.each() if not poly.interacting(db.Region(s.polygon)).is_empty()],
                  key=lambda s: s.bbox().left)
    if not hits:
        raise ValueError(f"no gate contact of {net} found")
    cont.erase(hits[0])
    return _save(ly, top, out)


def cut_metal1(gds, cell, out, net="V09", x=(0.75, 1.05)):
    """Cut the Metal1 run from the pin of `net` to its device's gate."""
    ly, top = _load(gds, cell)
    m1 = draw.li(ly, "Metal1")
    b = _net_polygon(ly, top, "Metal1", net).bbox()
    cut = db.Region(db.Box(int(x[0] / ly.dbu), b.bottom - 10, int(x[1] / ly.dbu), b.top + 10))
    kept = db.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(kept)
    return _save(ly, top, out)


def swap_labels(gds, cell, out, a="VG1", b="VG4", metal="Metal1"):
    """Swap two pin names: an asymmetric cell's inputs swapped."""
    ly, top = _load(gds, cell)
    sa, sb = _label(ly, top, metal, a), _label(ly, top, metal, b)
    ta, tb = sa.text, sb.text
    sa.text = db.Text(b, ta.trans)
    sb.text = db.Text(a, tb.trans)
    return _save(ly, top, out)


def cut_between_wells(gds, cell, out):
    """Cut every Metal2 shape in the band midway between the cell's two
    NWells: the inner node NP (MP1's drain to MP2's source) split in two."""
    ly, top = _load(gds, cell)
    wells = sorted((p.bbox() for p in db.Region(top.shapes(draw.li(ly, "NWell"))).merged().each()),
                   key=lambda b: b.bottom)
    if len(wells) != 2:
        raise ValueError(f"{cell}: expected two NWells, found {len(wells)}")
    y = (wells[0].top + wells[1].bottom) / 2 * ly.dbu
    m2 = draw.li(ly, "Metal2")
    w = top.bbox().width()
    cut = db.Region(db.Box(-10, int((y - 0.15) / ly.dbu), w + 10, int((y + 0.15) / ly.dbu)))
    before = db.Region(top.shapes(m2))
    if (before & cut).is_empty():
        raise ValueError(f"no Metal2 crosses y={y} um: nothing to cut")
    top.shapes(m2).clear()
    top.shapes(m2).insert(before - cut)
    return _save(ly, top, out)
