"""Damaged copies of a cell, each of which one sign-off step must catch.

Every check must be able to fail: CI makes these copies (from the flattened
cell, so device subcells stay untouched) and runs the named step on each.
A damage that passes is a check that cannot fail, and fails CI.
"""
import importlib.util
import re
from pathlib import Path

import klayout.db as db

from . import cells, draw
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


def swap_labels(gds, cell, out, a="VG1", b="VG4", metal="Metal1"):
    """Swap two pin names: an asymmetric cell's inputs swapped."""
    ly, top = _load(gds, cell)
    sa, sb = _label(ly, top, metal, a), _label(ly, top, metal, b)
    ta, tb = sa.text, sb.text
    sa.text = db.Text(b, ta.trans)
    sb.text = db.Text(a, tb.trans)
    return _save(ly, top, out)


def well_to_edge(gds, cell, out, net):
    """Widen the NWell under the Metal1 label of `net` (an NWell tied to a
    net of its own) to the cell's right edge: a mirrored neighbour's well of
    the same name, another net, then merges with it, which the cell's own
    checks cannot see and the array's LVS must."""
    ly, top = _load(gds, cell)
    nw = draw.li(ly, "NWell")
    p = _label(ly, top, "Metal1", net).text_pos
    well = next((q.bbox() for q in db.Region(top.shapes(nw)).merged().each() if q.inside(p)), None)
    if well is None:
        raise ValueError(f"{cell}: no NWell under the label {net}")
    edge = top.dbbox_per_layer(draw.li(ly, "prBoundary")).right
    top.shapes(nw).insert(db.Box(well.left, well.bottom, int(round(edge / ly.dbu)), well.top))
    return _save(ly, top, out)


def narrower(mod, factor):
    """A cell module's NARROWED devices (output-stack devices outside its
    isolated wells, whose isolbox the schematic states by area) with their
    width per finger times factor: DEVICES maps each to (device, gate side,
    w, nf, l)."""
    for name in getattr(mod, "NARROWED", ()):
        dev, side, w, nf, l = mod.DEVICES[name]
        mod.DEVICES[name] = (dev, side, round(round(w * factor / 0.005) * 0.005, 3), nf, l)


def scaled_widths(schematic, out, factor, names=None):
    """The schematic with the MOS cards' w scaled (those whose name, before
    any _<instance> suffix, is in names; all if None): the same damage as a
    layout drawn with narrower fingers."""
    def scale(m):
        return f"w={float(m.group(1)) * factor:.4g}u"
    lines, count = [], 0
    for line in Path(schematic).read_text().splitlines():
        if re.match(r"^[Mm]\w*\s", line) and (names is None or line.split()[0].split("_")[0] in names):
            line, n = re.subn(r"\bw=([\d.]+)u\b", scale, line)
            count += n
        lines.append(line)
    if not count:
        raise ValueError(f"{schematic}: no MOS width to scale")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def module_copy(name, edit, tag):
    """A fresh copy of cell `name`'s module (frast/cells/<name>/cell.py), with
    edit(module) applied: a damaged cell file, leaving the real one alone."""
    src = cells.folder(name) / "cell.py"
    spec_ = importlib.util.spec_from_file_location(f"frast.cells.{name}.cell_{tag}", src)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    edit(mod)
    return mod


def unmet_copy(src, out, drop=(), add=(), edit=None):
    """A copy of UNMET.md with rows (by key) dropped, rows added (full text)
    and edit(line) applied to every row: a damaged unmet list."""
    lines = []
    for line in Path(src).read_text().splitlines():
        if any(f"`{k}`" in line for k in drop):
            continue
        lines.append(edit(line) if edit and line.startswith("| `") else line)
    lines += list(add)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def text_copy(src, out, old, new):
    """A copy of a text view (LEF, netlist) with `old` replaced by `new`."""
    text = Path(src).read_text()
    if old not in text:
        raise ValueError(f"{src}: no {old!r} to damage")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text.replace(old, new))
    return Path(out)


def cut_net(gds, cell, out, net, metal="Metal2", gap=0.3):
    """Cut an inner net in two: the <metal> polygon under its label and every
    parallel strap beside it (the same span: a net that runs on several
    straps), each by a slot `gap` um wide across its middle."""
    ly, top = _load(gds, cell)
    layer = draw.li(ly, metal)
    b = _net_polygon(ly, top, metal, net).bbox()
    g = int(gap / ly.dbu)
    c = b.center()
    vertical = b.height() >= b.width()
    same = [p.bbox() for p in db.Region(top.shapes(layer)).merged().each()
            if (p.bbox().bottom, p.bbox().top) == (b.bottom, b.top) and vertical
            or (p.bbox().left, p.bbox().right) == (b.left, b.right) and not vertical]
    slots = db.Region()
    for x in same:
        if vertical:
            slots.insert(db.Box(x.left - 10, c.y - g // 2, x.right + 10, c.y + g // 2))
        else:
            slots.insert(db.Box(c.x - g // 2, x.bottom - 10, c.x + g // 2, x.top + 10))
    kept = db.Region(top.shapes(layer)) - slots
    top.shapes(layer).clear()
    top.shapes(layer).insert(kept)
    return _save(ly, top, out)


def cut_gate(gds, cell, out, net, metal="Metal3"):
    """Cut the gate bar nearest the left edge off its track: of the via
    stacks that join the <metal> track labelled `net` down to a Metal1 gate
    bar (Metal1 on a GatPoly contact), the leftmost loses its Via1 and Via2.
    In the driving stage that is the first slice's stacked cascode (MN2 on
    V09): its gate floats while the other slices' stay on the track."""
    ly, top = _load(gds, cell)
    region = lambda name: db.Region(top.shapes(draw.li(ly, name))).merged()
    track = db.Region(_net_polygon(ly, top, metal, net))
    if metal != "Metal3":
        raise ValueError(f"cut_gate follows Via2 and Via1 down from a Metal3 track, not {metal}")
    gates = region("Metal1").interacting(region("Cont").interacting(region("GatPoly")))
    stacks = []
    for v2 in db.Region(top.shapes(draw.li(ly, "Via2"))).interacting(track).each():
        m2 = region("Metal2").interacting(db.Region(v2))
        for v1 in db.Region(top.shapes(draw.li(ly, "Via1"))).interacting(m2).each():
            if not gates.interacting(db.Region(v1)).is_empty():
                stacks.append((v2.bbox().left, v2, v1))
    if not stacks:
        raise ValueError(f"{cell}: no via stack joins the {metal} track {net} to a gate bar")
    _, v2, v1 = min(stacks, key=lambda s: s[0])
    for name, via in (("Via2", v2), ("Via1", v1)):
        shapes = top.shapes(draw.li(ly, name))
        kept = db.Region(shapes) - db.Region(via)
        shapes.clear()
        shapes.insert(kept)
    return _save(ly, top, out)


def remove_well_tap(gds, cell, out, net):
    """Remove the tap of an isolated p-well: every p+ Activ (pSD) inside
    nBuLay under the Metal1 that carries the label of `net`, with its
    contacts.  The well then floats and LVS must see its devices' bulk apart."""
    ly, top = _load(gds, cell)
    m1 = db.Region(_net_polygon(ly, top, "Metal1", net))
    activ = db.Region(top.shapes(draw.li(ly, "Activ")))
    taps = (activ & db.Region(top.shapes(draw.li(ly, "pSD"))) & db.Region(top.shapes(draw.li(ly, "nBuLay"))))
    taps = taps.interacting(m1)
    if taps.is_empty():
        raise ValueError(f"{cell}: no p+ tap inside nBuLay under the Metal1 of {net}")
    cont = top.shapes(draw.li(ly, "Cont"))
    for s in list(cont.each()):
        if not taps.interacting(db.Region(s.polygon)).is_empty():
            cont.erase(s)
    act = top.shapes(draw.li(ly, "Activ"))
    kept = activ - taps
    act.clear()
    act.insert(kept)
    return _save(ly, top, out)
