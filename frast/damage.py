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


def cut_metal1(gds, cell, out, net="V09", gap=0.3):
    """Cut the Metal1 run from the pin of `net` to its device's gate: a slot
    `gap` um wide, across the run, just right of the pin shape."""
    ly, top = _load(gds, cell)
    m1 = draw.li(ly, "Metal1")
    run = _net_polygon(ly, top, "Metal1", net).bbox()
    pin = next((s.bbox() for s in top.shapes(draw.li(ly, "Metal1", "pin")).each()
                if s.bbox().overlaps(run)), None)
    if pin is None:
        raise ValueError(f"{cell}: no Metal1 pin shape on the run of {net}")
    x0 = pin.right + int(0.05 / ly.dbu)
    if x0 + int(gap / ly.dbu) >= run.right:
        raise ValueError(f"{cell}: the run of {net} ends before a {gap} um cut right of its pin")
    cut = db.Region(db.Box(x0, run.bottom - 10, x0 + int(gap / ly.dbu), run.top + 10))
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


def inputs_to_edge(gds, cell, out, nets, metal="Metal1"):
    """Draw each pin of `nets` on to the cell's left edge (x = 0): in the
    mirrored abutment array, neighbours' pins then touch, and the array's
    DRC cannot see it (the metal merges)."""
    ly, top = _load(gds, cell)
    pins = top.shapes(draw.li(ly, metal, "pin"))
    m = top.shapes(draw.li(ly, metal))
    texts = {s.text_string: s.text_pos for s in top.shapes(draw.li(ly, metal, "text")).each() if s.is_text()}
    grown = 0
    for s in pins.each():
        b = s.bbox()
        if any(n in texts and b.contains(texts[n]) for n in nets):
            m.insert(db.Box(0, b.bottom, b.right, b.top))
            grown += 1
    if grown != len(nets):
        raise ValueError(f"{cell}: found {grown} of the {len(nets)} pins {nets} on {metal}.pin")
    return _save(ly, top, out)


def lower_nwell_to_edge(gds, cell, out):
    """Widen the lower of the cell's two NWells (MP2's, tied to the inner node
    NP) to the left edge: mirrored neighbours' wells then merge."""
    ly, top = _load(gds, cell)
    nw = draw.li(ly, "NWell")
    wells = sorted((p.bbox() for p in db.Region(top.shapes(nw)).merged().each()), key=lambda b: b.bottom)
    if len(wells) != 2:
        raise ValueError(f"{cell}: expected two NWells, found {len(wells)}")
    w = wells[0]
    top.shapes(nw).insert(db.Box(0, w.bottom, w.right, w.top))
    return _save(ly, top, out)


def scaled_widths(schematic, out, factor):
    """The schematic with every MOS card's w scaled: the same damage as a
    layout drawn with narrower fingers."""
    def scale(m):
        return f"w={float(m.group(1)) * factor:.4g}u"
    lines, count = [], 0
    for line in Path(schematic).read_text().splitlines():
        if re.match(r"^[Mm]\w*\s", line):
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
