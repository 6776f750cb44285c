"""A cell's LEF view: written by Magic from the GDS, read back and checked.

write()   Python writes Tcl; Magic (batch, the kit's magicrc) reads the GDS,
          marks the ports (class/use), fixes the outline to prBoundary and
          runs ``lef write -hide``.
read()    a small LEF reader (MACRO, SIZE, PIN/PORT/LAYER/RECT); pins() is
          its {pin: [(layer, x0, y0, x1, y1)]}.
check_pins_on_shapes()  every pin RECT lies on the GDS metal of its own net.
compare() the committed LEF against a regenerated one, line by line.
damage_move_pin()  a deliberately broken copy, so CI can prove the check fails.

Magic 8.3.629 writes no date, path or user into the LEF, so two runs on the
same GDS give the same bytes: compare() is exact (no line is stripped).
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cells, kit, runner
from ..layers import layer

# A pad-driver slice is not a standard cell: its height (11.03 um for
# frast_drvslice) is no multiple of the 3.78 um row, and slices are tiled
# by hand inside a pad, never by a row placer.  CLASS CORE would invite the
# placer to put it on rows; BLOCK is a hard macro placed where it is told.
# No SITE is written for the same reason.
LEFCLASS = "BLOCK"

# Magic port properties (``port class``, ``port use``) by pin role.  The
# slice's PAD is OUTPUT TRISTATE: slices sit in parallel on one PAD and each
# is off (all gates off) in turn.  Rails are INOUT, as in the kit's LEFs.
ROLES = {
    "power": ("inout", "power"),
    "ground": ("inout", "ground"),
    "pad": ("tristate", "signal"),
    "input": ("input", "signal"),
}


def role(pin):
    """Role of a pin by its name; a cell module may override with LEF_ROLES."""
    if pin in ("IOVDD", "VDD"):
        return "power"
    if pin in ("IOVSS", "VSS"):
        return "ground"
    if pin == "PAD":
        return "pad"
    return "input"


def ports(cell):
    """The schematic's port list (the .SUBCKT line of cells/<cell>.cdl)."""
    return cells.ports(cell)


def _roles(cell):
    over = getattr(cells.module(cell), "LEF_ROLES", {}) if cell in cells.NAMES else {}
    return {p: over.get(p, role(p)) for p in ports(cell)}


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


def tcl(gds, cell, bbox, roles):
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
    for pin, r in roles.items():
        cls, use = ROLES[r]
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
    roles = _roles(cell)
    script = run_dir / "lef.tcl"
    script.write_text(tcl(gds, cell, outline(gds, cell), roles))
    rc = kit.path("libs.tech/magic/ihp-sg13g2.magicrc")
    r = runner.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name], run_dir, "lef.log")
    # findlabel only prints when a label is missing; the port commands after it
    # then act on whatever is selected, so that is an error too.
    err = [l for l in r.text().splitlines() if "FRAST-LEF-ERROR" in l or "Couldn't find label" in l]
    if err or not out.is_file():
        raise runner.ToolFailed(f"magic LEF write failed: {err or 'no ' + str(out)}; see {r.log}")
    missing = [p for p in roles if p not in pins(out)]
    if missing:
        raise runner.ToolFailed(f"{out}: ports {missing} not written (label not found?); see {r.log}")
    return out


# ---- reading ---------------------------------------------------------------

@dataclass
class Macro:
    name: str
    size: tuple = None                          # (w, h) um
    pins: dict = field(default_factory=dict)    # pin -> [(layer, x0, y0, x1, y1)]
    direction: dict = field(default_factory=dict)
    use: dict = field(default_factory=dict)


# Block keywords stand alone on their line with no ';' (MACRO x, PIN x, PORT,
# OBS, END [x]); every other statement ends at ';', possibly lines later.
BLOCK = ("MACRO", "PIN", "PORT", "OBS", "END")


def _statements(text, path):
    """(line number, [tokens]) per statement."""
    out, cur, start = [], [], None
    for n, line in enumerate(text.splitlines(), 1):
        toks = line.split("#", 1)[0].replace(";", " ; ").split()
        if not cur and toks and toks[0] in BLOCK and ";" not in toks:
            out.append((n, toks))
            continue
        for tok in toks:
            if not cur:
                start = n
            if tok == ";":
                if cur:
                    out.append((start, cur))
                cur = []
            else:
                cur.append(tok)
    if cur:
        raise ValueError(f"{path}:{start}: statement has no ';': {' '.join(cur)}")
    return out


def read(lef_path):
    """The one MACRO in a LEF file.  ValueError (with the line) if malformed."""
    path = Path(lef_path)
    macro, pin, in_port, in_obs, lay = None, None, False, False, None

    def bad(n, msg):
        raise ValueError(f"{path}:{n}: {msg}")

    for n, st in _statements(path.read_text(), path):
        k = st[0]
        if k == "MACRO":
            if macro is not None:
                bad(n, "more than one MACRO")
            macro = Macro(st[1])
        elif macro is None:
            continue                                  # header: VERSION, BUSBITCHARS ...
        elif k == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                bad(n, f"SIZE wants 'w BY h': {' '.join(st)}")
            try:
                macro.size = (float(st[1]), float(st[3]))
            except ValueError:
                bad(n, f"SIZE not numeric: {' '.join(st)}")
        elif k == "PIN":
            if pin is not None:
                bad(n, f"PIN {st[1]} inside PIN {pin}")
            pin = st[1]
            macro.pins.setdefault(pin, [])
        elif k == "OBS":
            in_obs = True
        elif k == "PORT":
            if pin is None:
                bad(n, "PORT outside PIN")
            in_port, lay = True, None
        elif k in ("DIRECTION", "USE") and pin is not None and not in_port:
            (macro.direction if k == "DIRECTION" else macro.use)[pin] = " ".join(st[1:])
        elif k == "LAYER" and (in_port or in_obs):
            if len(st) < 2:
                bad(n, "LAYER without a name")
            lay = st[1]
        elif k == "RECT" and in_port:
            if lay is None:
                bad(n, "RECT before LAYER")
            nums = st[3:] if st[1:2] == ["MASK"] else st[1:]
            try:
                x0, y0, x1, y1 = (float(v) for v in nums)
            except ValueError:
                bad(n, f"RECT wants 4 numbers: {' '.join(st)}")
            macro.pins[pin].append((lay, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif k == "END":
            name = st[1] if len(st) > 1 else None
            if name is None:
                if in_port:
                    in_port = False
                elif in_obs:
                    in_obs = False
                else:
                    bad(n, "END without PORT or OBS open")
            elif pin is not None:
                if name != pin:
                    bad(n, f"END {name} closes PIN {pin}")
                pin = None
            elif name == macro.name:
                if macro.size is None:
                    bad(n, f"MACRO {macro.name} has no SIZE")
                return macro
            elif name != "LIBRARY":
                bad(n, f"END {name} inside MACRO {macro.name}")
    raise ValueError(f"{path}: " + ("no MACRO" if macro is None else f"MACRO {macro.name} not closed"))


def pins(lef_path):
    """{pin: [(layer, x0, y0, x1, y1), ...]} in um."""
    return read(lef_path).pins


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
    expected = list(port_list) if port_list is not None else ports(cell)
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
