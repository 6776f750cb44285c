"""A cell's LEF view: written by Magic from the GDS, read back and checked.

write()   Python writes Tcl; Magic (batch, the kit's magicrc) reads the GDS,
          marks the ports (class/use), fixes the outline to prBoundary and
          runs ``lef write -hide``.
read()    KLayout's LEF reader: the macro, its SIZE and each pin's RECTs;
          attributes() OpenDB's reading of each pin's DIRECTION and USE.
check_pins_on_shapes()  every pin RECT lies on the GDS metal of its own net.
check_attributes()  every pin's DIRECTION and USE are the role the Verilog
          model gives it, the schematic's wells agreeing (roles()).
compare() the committed LEF against a regenerated one, line by line.
damage_move_pin()  a deliberately broken copy, so CI can prove the check fails.

Magic 8.3.629 writes no date, path or user into the LEF, so two runs on the
same GDS give the same bytes: compare() is exact (no line is stripped).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cells, kit, model, runner
from ..layers import layer

# A pad-driver slice is not a standard cell: its height (frast/frame.py HEIGHT for
# frast_drvslice) is no multiple of the 3.78 um row, and slices are tiled
# by hand inside a pad, never by a row placer.  CLASS CORE would invite the
# placer to put it on rows; BLOCK is a hard macro placed where it is told.
# No SITE is written for the same reason.
LEFCLASS = "BLOCK"

# By pin role: Magic's port properties (``port class``, ``port use``), then
# the DIRECTION and USE that OpenDB reads back from the LEF (it folds OUTPUT
# TRISTATE into OUTPUT).  Rails are INOUT, as in the kit's LEFs.
ROLES = {
    "power": ("inout", "power", "INOUT", "POWER"),
    "ground": ("inout", "ground", "INOUT", "GROUND"),
    "tristate": ("tristate", "signal", "OUTPUT", "SIGNAL"),
    "output": ("output", "signal", "OUTPUT", "SIGNAL"),
    "input": ("input", "signal", "INPUT", "SIGNAL"),
    "inout": ("inout", "signal", "INOUT", "SIGNAL"),
}


def bulk_ties(cell, schematic=None):
    """{net: {'power'|'ground': [device, ...]}}: what the schematic's wells
    say of a net.  A pMOS bulk and an isolbox's tub are NWell ties (power);
    an nMOS bulk and an isolbox's substrate terminal are substrate ties
    (ground).  An isolated p-well says nothing: it is isolated so that it can
    sit on a signal."""
    ties = {}
    for d in cells.devices(cell, schematic):
        kind = "power" if d[5].endswith("pmos") else "ground" if d[5].endswith("nmos") else None
        if kind:
            ties.setdefault(d[4], {}).setdefault(kind, []).append(d[0])
    for b in cells.isolboxes(cell, schematic):
        ties.setdefault(b[2], {}).setdefault("power", []).append(b[0])
        ties.setdefault(b[3], {}).setdefault("ground", []).append(b[0])
    return ties


def roles(cell, schematic=None, model_path=None):
    """{port: role} for every schematic port, from the Verilog model
    (<cell>.v, or the planted copy model_path).  Every schematic port must
    be a model port and no other.  A supply of the model is power (supply1)
    or ground (supply0), and the schematic's wells must not say otherwise;
    any other port takes the model's direction (outputs are tristate where
    the model can leave the cell's OUTPUT at z).  A signal may tie a well (frast_pvtbias's VREF
    is MB2's NWell): only a supply's wells are checked.  ValueError names
    the port and the file where they disagree."""
    src = Path(model_path) if model_path else cells.model(cell)
    sch = Path(schematic) if schematic else cells.schematic(cell)
    dirs = model.ports(cell, model_path)
    sup = model.supplies(cell, model_path)
    port_list = cells.ports(cell, schematic)
    missing = [p for p in port_list if p not in dirs]
    if missing:
        raise ValueError(f"{src}: module {cell} does not declare schematic port(s) {missing} "
                         f"({sch.name}); a supply is declared `inout X; supply1 X;` (power) "
                         f"or `supply0` (ground)")
    extra = [p for p in dirs if p not in port_list]
    if extra:
        raise ValueError(f"{src}: port(s) {extra} of module {cell} are no ports of {sch}")
    ties = bulk_ties(cell, schematic)
    tri = None
    out = {}
    for p in port_list:
        if p in sup:
            against = {k: v for k, v in ties.get(p, {}).items() if k != sup[p]}
            if against:
                k, devs = next(iter(against.items()))
                raise ValueError(
                    f"{src}: port {p} is {sup[p]} "
                    f"({'supply1' if sup[p] == 'power' else 'supply0'}), but in {sch} it is "
                    f"a {k} tie: {'NWell' if k == 'power' else 'substrate'} of {', '.join(devs)}")
            out[p] = sup[p]
        elif dirs[p] == "output":
            # tristate is the cell's: where the model can leave its OUTPUT
            # (cell.py) at z, every output is OUTPUT TRISTATE, as the
            # committed LEFs have it (frast_drvstage's GN3 and GP3 too)
            if tri is None:
                tri = model.tristate(cell, model_path)
            out[p] = "tristate" if tri else "output"
        else:
            out[p] = dirs[p]
    return out


def outline(gds, cell):
    """prBoundary bounding box of the cell, um (x0, y0, x1, y1)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    b = db.Region(c.begin_shapes_rec(ly.layer(*layer("prBoundary")))).bbox()
    if b.empty():
        raise ValueError(f"{gds}: cell {cell} has no prBoundary")
    b = b.to_dtype(ly.dbu)
    return b.left, b.bottom, b.right, b.top


def tcl(gds, cell, bbox, pin_roles):
    x0, y0, x1, y1 = bbox
    lines = [
        "# written by frast.signoff.lef: LEF view of one cell",
        # Any Tcl error ends Magic with a marker instead of leaving it at a prompt.
        "if {[catch {",
        f"  gds read {{{Path(gds).resolve()}}}",
        f"  load {cell}",
        f"  property LEFclass {LEFCLASS}",
        # FIXED_BBOX is in internal units; the magicrc shows microns.
        f"  box values {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um",
        "  units internal",
        "  property FIXED_BBOX [box values]",
        "  units microns",
    ]
    for pin, r in pin_roles.items():
        cls, use = ROLES[r][:2]
        lines += [f"  findlabel {pin}", f"  port class {cls}", f"  port use {use}"]
    lines += [
        # -hide: the pins stay, everything else becomes OBS per layer.
        f"  lef write {cell}.lef -hide",
        "} err]} { puts \"FRAST-LEF-ERROR: $err\" }",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def write(gds, cell, run_dir):
    """Write run_dir/<cell>.lef from the GDS; returns its path.  Raises
    ToolFailed if Magic fails or a schematic port is missing from the LEF."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.lef"
    if out.exists():
        out.unlink()
    pin_roles = roles(cell)
    script = run_dir / "lef.tcl"
    script.write_text(tcl(gds, cell, outline(gds, cell), pin_roles))
    rc = kit.path("libs.tech/magic/ihp-sg13g2.magicrc")
    r = runner.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name], run_dir, "lef.log")
    # findlabel only prints when a label is missing; the port commands after it
    # then act on whatever is selected, so that is an error too.
    err = [l for l in r.text().splitlines() if "FRAST-LEF-ERROR" in l or "Couldn't find label" in l]
    if err or not out.is_file():
        raise runner.ToolFailed(f"magic LEF write failed: {err or 'no ' + str(out)}; see {r.log}")
    missing = [p for p in pin_roles if p not in pins(out)]
    if missing:
        raise runner.ToolFailed(f"{out}: ports {missing} not written (label not found?); see {r.log}")
    return out


# ---- reading ---------------------------------------------------------------
# KLayout's own LEF reader gives the geometry: the macro, its SIZE (as an
# outline box) and each pin's PORT rectangles (pin shapes carry the pin's name
# as a property).  It keeps no DIRECTION or USE; OpenROAD's OpenDB does
# (attributes(), below).

PIN_PROP = "LEFPIN"
PIN_SUFFIX = ".PIN"
OUTLINE = "OUTLINE"


@dataclass
class Macro:
    name: str
    size: tuple = None                          # (w, h) um
    pins: dict = field(default_factory=dict)    # pin -> [(layer, x0, y0, x1, y1)]


def read(lef_path):
    """The one MACRO in a LEF file.  ValueError (naming the file) if malformed."""
    path = Path(lef_path)
    c = db.LEFDEFReaderConfiguration()
    c.produce_lef_pins, c.lef_pins_suffix, c.pin_property_name = True, PIN_SUFFIX, PIN_PROP
    c.produce_cell_outlines, c.cell_outline_layer = True, OUTLINE
    c.produce_obstructions = c.produce_lef_labels = c.produce_labels = False
    opts = db.LoadLayoutOptions()
    opts.lefdef_config = c
    ly = db.Layout()
    try:
        ly.read(str(path), opts)
    except RuntimeError as e:                   # KLayout's parse errors
        raise ValueError(f"{path}: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} MACROs, want one: {[t.name for t in tops]}")
    m = Macro(tops[0].name)
    for li in ly.layer_indexes():
        name = ly.get_info(li).name
        for s in tops[0].shapes(li).each():
            b = s.dbbox()
            if name == OUTLINE:
                m.size = (round(b.width(), 3), round(b.height(), 3))
            elif name.endswith(PIN_SUFFIX):
                if not s.is_box():
                    raise ValueError(f"{path}: pin {s.property(PIN_PROP)}: not a RECT")
                m.pins.setdefault(s.property(PIN_PROP), []).append(
                    (name[: -len(PIN_SUFFIX)],) + tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top)))
    if not m.size or min(m.size) <= 0:
        raise ValueError(f"{path}: MACRO {m.name} has no SIZE")
    # KLayout drops a PIN without PORT shapes, and reads a file cut after its
    # last PIN: a declared pin with no shape, or no END <macro>, is malformed.
    text = path.read_text()
    empty = [p for p in re.findall(r"^\s*PIN\s+(\S+)", text, re.M) if p not in m.pins]
    if empty:
        raise ValueError(f"{path}: pin(s) {empty} have no PORT shape")
    if not re.search(rf"^\s*END\s+{re.escape(m.name)}\s*$", text, re.M):
        raise ValueError(f"{path}: MACRO {m.name} is not closed")
    return m


def pins(lef_path):
    """{pin: [(layer, x0, y0, x1, y1), ...]} in um."""
    return read(lef_path).pins


# OpenDB reads DIRECTION and USE (it folds OUTPUT TRISTATE into OUTPUT).  Run
# through Tcl: a malformed LEF then ends the run with an error, where its
# Python binding aborts the process.
ODB_TCL = """# written by frast.signoff.lef: each pin's DIRECTION and USE, by OpenDB
if {[catch { read_lef {%(tech)s}; read_lef {%(lef)s} } err]} { puts "FRAST-ODB-ERROR $err"; exit 2 }
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    foreach t [$m getMTerms] { puts "FRAST-PIN [$m getName] [$t getName] [$t getIoType] [$t getSigType]" }
  }
}
exit 0
"""


def attributes(lef_path, run_dir):
    """{pin: (DIRECTION, USE)} of the LEF's one MACRO, read by OpenDB."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "pins.tcl"
    tech = kit.path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    script.write_text(ODB_TCL % dict(tech=tech, lef=Path(lef_path).resolve()))
    r = runner.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
                   run_dir, "pins.log")
    text = r.text()
    if not r.ok or "FRAST-ODB-ERROR" in text:
        raise ValueError(f"{lef_path}: OpenDB could not read it; see {r.log}")
    found = re.findall(r"^FRAST-PIN (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    macros = {m for m, *_ in found}
    if len(macros) != 1:
        raise ValueError(f"{lef_path}: OpenDB found macros {sorted(macros)}, want one")
    return {p: (d, u) for _, p, d, u in found}


# ---- checks ----------------------------------------------------------------

def check_pins_on_shapes(lef_path, gds, cell, port_list=None):
    """Problems (strings) with the LEF's pins against the GDS; [] is good.

    A pin RECT must lie inside the merged drawing-layer polygon(s) that hold a
    label of the pin's name on that layer's .text purpose.  port_list defaults
    to the schematic's ports: each must be a LEF pin, and no other pin may be.
    """
    problems = []
    m = read(lef_path)
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        return [f"{gds}: no cell {cell}"]
    if m.name != cell:
        problems.append(f"LEF MACRO is {m.name}, not {cell}")
    x0, y0, x1, y1 = outline(gds, cell)
    if m.size is None or abs(m.size[0] - (x1 - x0)) > 1e-3 or abs(m.size[1] - (y1 - y0)) > 1e-3:
        problems.append(f"LEF SIZE {m.size} is not the prBoundary {x1 - x0:.3f} x {y1 - y0:.3f}")
    expected = list(port_list) if port_list is not None else cells.ports(cell)
    for p in expected:
        if p not in m.pins:
            problems.append(f"pin {p}: in the schematic, missing from the LEF")
    for p in m.pins:
        if p not in expected:
            problems.append(f"pin {p}: in the LEF, not a schematic port")

    regions = {}

    def net_region(lay, net):
        """Merged drawing polygons of layer lay touching a label `net`."""
        if (lay, net) not in regions:
            draw = db.Region(c.begin_shapes_rec(ly.layer(*layer(lay)))).merged()
            marks = db.Region()
            it = c.begin_shapes_rec(ly.layer(*layer(lay, "text")))
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text_string == net:
                    pt = it.trans() * s.text_pos
                    marks.insert(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                it.next()
            regions[(lay, net)] = draw.interacting(marks) if not marks.is_empty() else db.Region()
        return regions[(lay, net)]

    for p, rects in m.pins.items():
        if not rects:
            problems.append(f"pin {p}: no PORT RECT")
        for lay, rx0, ry0, rx1, ry1 in rects:
            try:
                layer(lay)
            except KeyError:
                problems.append(f"pin {p}: LEF layer {lay} is not a kit layer")
                continue
            on = net_region(lay, p)
            r = (rx0, ry0, rx1, ry1)
            if on.is_empty():
                problems.append(f"pin {p}: no {lay} shape labelled {p} in the GDS (RECT {r})")
                continue
            b = db.DBox(rx0, ry0, rx1, ry1).to_itype(ly.dbu)
            off = db.Region(b) - on
            if not off.is_empty():
                ob = off.bbox().to_dtype(ly.dbu)
                problems.append(f"pin {p}: {lay} RECT {r} is not on net {p}'s shape; "
                                f"{off.area() * ly.dbu ** 2:.4f} um2 off it, within "
                                f"({ob.left:.3f} {ob.bottom:.3f} {ob.right:.3f} {ob.top:.3f})")
    return problems


def check_attributes(lef_path, cell, run_dir, model_path=None):
    """Problems with the LEF pins' DIRECTION and USE against roles() (of the
    cell's model, or the planted copy model_path); [] is good."""
    r = roles(cell, model_path=model_path)
    want = {p: ROLES[role][2:] for p, role in r.items()}
    got = attributes(lef_path, run_dir)
    out = [f"pin {p}: LEF says DIRECTION {got[p][0]} USE {got[p][1]}; the model makes it "
           f"{' '.join(want[p])} ({r[p]})"
           for p in r if p in got and got[p] != want[p]]
    return out + [f"pin {p}: not in the LEF" for p in want if p not in got]


def compare(committed, regenerated):
    """Differing lines as '<n>: - old' / '<n>: + new'; [] when byte-equal."""
    a = Path(committed).read_bytes()
    b = Path(regenerated).read_bytes()
    if a == b:
        return []
    la = a.decode(errors="replace").splitlines(keepends=True)
    lb = b.decode(errors="replace").splitlines(keepends=True)
    out = []
    for i in range(max(len(la), len(lb))):
        x = la[i] if i < len(la) else None
        y = lb[i] if i < len(lb) else None
        if x != y:
            if x is not None:
                out.append(f"{i + 1}: - {x.rstrip()!s}" + ("" if x.endswith("\n") else " [no newline]"))
            if y is not None:
                out.append(f"{i + 1}: + {y.rstrip()!s}" + ("" if y.endswith("\n") else " [no newline]"))
    if not out:            # same lines, other bytes (line endings)
        out.append("files differ in line endings only")
    return out


def damage_move_pin(lef_in, lef_out, pin, dx, dy):
    """Copy a LEF with every PORT RECT of `pin` moved by (dx, dy) um; returns
    lef_out.  Raises ValueError if the pin has no RECT to move."""
    lines = Path(lef_in).read_text().splitlines(keepends=True)
    inside, moved = False, 0
    for i, line in enumerate(lines):
        t = line.split()
        if t[:2] == ["PIN", pin]:
            inside = True
        elif inside and t[:2] == ["END", pin]:
            inside = False
        elif inside and t and t[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            indent = line[: len(line) - len(line.lstrip())]
            lines[i] = f"{indent}RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;\n"
            moved += 1
    if not moved:
        raise ValueError(f"{lef_in}: pin {pin} has no RECT to move")
    Path(lef_out).write_text("".join(lines))
    return Path(lef_out)
