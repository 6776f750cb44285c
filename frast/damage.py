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
    # the lowest Metal1 of the net (its rail; on a cell whose net has no
    # Metal1 label, the lowest Metal1 its labelled Metal2 lands on)
    rail = min(_net_metal1(ly, top, net).each(), key=lambda p: p.bbox().bottom)
    region = db.Region(top.shapes(m1)).merged()
    others = region.not_interacting(db.Region(rail))
    rb = rail.bbox()
    above = [p.bbox() for p in others.each() if p.bbox().left < rb.right and p.bbox().right > rb.left
             and p.bbox().bottom >= rb.top]
    nearest = min(above, key=lambda b: b.bottom)
    target = int(round((rule("M1.b") - 0.01) / ly.dbu))
    top.shapes(m1).insert(db.Box(nearest.left - 200, rb.top, nearest.right + 200, nearest.bottom - target))
    return _save(ly, top, out)


def _net_metal1(ly, top, net):
    """The Metal1 of `net` (a Region): the polygon under its
    Metal1 label, or where the net is labelled on Metal2 alone (a pin on a
    Metal2 spine, frast_vg2det), every Metal1 polygon a Via1 of that
    Metal2 polygon lands on."""
    try:
        return db.Region(_net_polygon(ly, top, "Metal1", net))
    except ValueError:
        pass
    m2 = db.Region(_net_polygon(ly, top, "Metal2", net))
    vias = db.Region(top.shapes(draw.li(ly, "Via1"))).interacting(m2)
    return db.Region(top.shapes(draw.li(ly, "Metal1"))).merged().interacting(vias)


def remove_gate_contact(gds, cell, out, net="VG2"):
    """Delete the contact of one gate finger of `net` (that finger's only
    contact): the finger's gate floats and LVS must see it."""
    ly, top = _load(gds, cell)
    bar = _net_metal1(ly, top, net)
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


# The kit's LVS compares a MOS device's W and L with KLayout's default
# parameter compare (class EqualDeviceParameters of KLayout's netlist
# database, its default_relative_tolerance): every primary parameter (for
# MOS4: L and W; AS, AD, PS, PD are not primary) within 1e-6 of the two
# values' mean, no absolute tolerance.  The deck sets equal_parameters only
# for its inductors (5 %) and diodes (1 %) (rule_decks/custom_devices.lvs),
# and its reader takes a card's W x M and L unrounded (custom_reader.lvs).
# 1e-6 of a 10 um gate is 10 pm, far below the 1 nm database unit: the
# smallest change a layout can carry is one step of the 5 nm drawing grid.
LVS_RELATIVE = 1e-6


def _gates(ly, top):
    """[(L, gate box, 'y' or 'x': the axis L runs along)] of every
    rectangular gate (GatPoly over Activ): L runs across the two edges the
    gate shares with its source and drain (Activ outside GatPoly)."""
    region = lambda name: db.Region(top.shapes(draw.li(ly, name))).merged()
    poly, activ = region("GatPoly"), region("Activ")
    sd = activ - poly
    touches = lambda b: not (sd & db.Region(b)).is_empty()
    out = []
    for g in (poly & activ).each():
        if not g.is_box():
            continue
        b = g.bbox()
        if touches(db.Box(b.left, b.top, b.right, b.top + 1)) and touches(db.Box(b.left, b.bottom - 1,
                                                                                 b.right, b.bottom)):
            out.append((b.height(), b, "y"))
        elif touches(db.Box(b.right, b.bottom, b.right + 1, b.top)) and touches(db.Box(b.left - 1, b.bottom,
                                                                                      b.left, b.top)):
            out.append((b.width(), b, "x"))
    return out, poly


def shorter_gate(gds, cell, out, steps=1):
    """The longest gate of the cell (ties: the lowest, then the leftmost)
    `steps` drawing-grid steps (the kit's 5 nm) shorter in L: its GatPoly
    edge on the drain or source side above (or right of) it moves in, along
    the whole straight edge of the GatPoly (no notch), stopping halfway to
    any other gate on that edge.  One step is the smallest change the layout
    can carry and is far past the LVS's tolerance (LVS_RELATIVE); a gate
    shortened away from its contacts keeps every rule of the kit's DRC (the
    longest gate is far above Gat.a), so LVS alone must catch it.  Raises
    on a cell without a rectangular gate, or one whose gate would fall
    under Gat.a."""
    ly, top = _load(gds, cell)
    gates, poly = _gates(ly, top)
    if not gates:
        raise ValueError(f"{cell}: no rectangular gate (GatPoly over Activ) to shorten")
    length, g, axis = max(gates, key=lambda x: (x[0], -x[1].bottom, -x[1].left))
    step = int(round(rule("grid") / ly.dbu)) * steps
    if (length - step) * ly.dbu < rule("Gat.a") - 1e-9:
        raise ValueError(f"{cell}: its longest gate, L = {length * ly.dbu:g} um, would fall under Gat.a")
    # work in coordinates where L runs along y: the edge that moves is the
    # gate's top, the GatPoly's straight edge through it spans x0..x1
    flip = db.Trans(db.Trans.M45) if axis == "x" else db.Trans()
    gf = flip * g
    p = next(q for q in poly.each() if q.bbox().contains(g.center()) and
             not (db.Region(q) & db.Region(g)).is_empty())
    edges = [e for e in (flip * db.Polygon(p)).each_edge() if e.p1.y == e.p2.y == gf.top
             and min(e.p1.x, e.p2.x) <= gf.left and max(e.p1.x, e.p2.x) >= gf.right]
    if len(edges) != 1:
        raise ValueError(f"{cell}: the gate at {g} has no straight GatPoly edge along its L side")
    x0, x1 = sorted((edges[0].p1.x, edges[0].p2.x))
    for _, o, _ in gates:
        of = flip * o
        if of != gf and of.top >= gf.top - step and of.bottom <= gf.top and of.left < x1 and of.right > x0:
            if of.right <= gf.left:
                x0 = max(x0, (of.right + gf.left) // 2 // step * step)
            elif of.left >= gf.right:
                x1 = min(x1, -(-(of.left + gf.right) // 2 // step) * step)
    sliver = db.Region(flip.inverted() * db.Box(x0, gf.top - step, x1, gf.top))
    if not (sliver - db.Region(p)).is_empty():
        raise ValueError(f"{cell}: the GatPoly edge of the gate at {g} is not {step} dbu deep everywhere")
    shapes = top.shapes(draw.li(ly, "GatPoly"))
    kept = db.Region(shapes) - sliver
    shapes.clear()
    shapes.insert(kept)
    return _save(ly, top, out)


def scaled_length(schematic, out, factor):
    """The schematic with the first MOS card of the longest l given l times
    factor, written to every digit it needs: (1 + LVS_RELATIVE / 2) stays
    within the LVS's tolerance, (1 - 2 LVS_RELATIVE) is just past it."""
    text = Path(schematic).read_text().splitlines()
    cards = [(float(m.group(1)), n) for n, line in enumerate(text) if re.match(r"^[Mm]\w*\s", line)
             for m in [re.search(r"\bl=([\d.]+)u\b", line)] if m]
    if not cards:
        raise ValueError(f"{schematic}: no MOS card with l=...u to change")
    length, n = max(cards, key=lambda c: (c[0], -c[1]))
    text[n] = re.sub(r"\bl=([\d.]+)u\b", f"l={length * factor:.12g}u", text[n], count=1)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text) + "\n")
    return Path(out)


def swap_pair(mod, ports):
    """The two ports the .SUBCKT damage swaps, one rule for every cell: the
    first port that is not a supply, and the cell's ground (its supply at
    0 V).  A signal and the ground are never two supplies a circuit cannot
    tell apart."""
    ground = [n for n, v in getattr(mod, "SUPPLIES", {}).items() if v == 0.0]
    signal = [p for p in ports if p not in getattr(mod, "SUPPLIES", {})]
    if not ground or ground[0] not in ports or not signal:
        raise ValueError(f"{mod.__name__}: no port that is not a supply, or no ground among {ports}")
    return signal[0], ground[0]


def swapped_ports(schematic, cell, out, a, b):
    """A copy of the cell's schematic with ports a and b trading places in
    its .SUBCKT line, nothing else changed (an .INCLUDE made absolute, so the
    copy reads the same subcells from anywhere).  The layout is untouched;
    a netlist that instantiates the cell by position then wires a's net to
    b and b's to a."""
    schematic = Path(schematic)
    lines, hits = [], 0
    for line in re.sub(r"\n\+", " ", schematic.read_text()).splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            if a not in f or b not in f:
                raise ValueError(f"{schematic}: .SUBCKT {cell} has no ports {a} and {b}")
            i, j = f.index(a), f.index(b)
            f[i], f[j] = f[j], f[i]
            line, hits = " ".join(f), hits + 1
        elif len(f) == 2 and f[0].upper() == ".INCLUDE":
            line = f"{f[0]} {(schematic.parent / f[1].strip(chr(39) + chr(34))).resolve()}"
        lines.append(line)
    if hits != 1:
        raise ValueError(f"{schematic}: {hits} .SUBCKT {cell} lines, not one")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
