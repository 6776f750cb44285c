"""Build one cell's layout: devices from Magic, placement and wiring in klayout.db.

build()        <out_dir>/<cell>.gds, the cell with its device subcells (a
               composed cell: with its Frast subcells, each built first, and
               a label on every inner net of each instance, named as
               cells.flat_netlist names it);
signoff_copy() the flat copy the kit's LVS, kpex and the benches read: only
               the top cell's labels name nets;
build_array()  the cell abutted `count` times as the driving stage places it,
               each instance's ports labelled as the hand-written
               <cell>_array<count>.cdl names their nets (by name, not by
               the order of the cell's .SUBCKT line), for the kit's LVS.
"""
from pathlib import Path

import klayout.db as db

from . import cells, draw, magic_devgen, runner


LABEL_METALS = ("Metal1", "Metal2", "Metal3")


def build(name, mod=None, out_dir=None, overrides=None):
    """mod: the cell module (a damaged copy may pass its own; overrides:
    {subcell: module} likewise for a composed cell's subcells); out_dir
    defaults to build/<cell>/layout."""
    overrides = overrides or {}
    mod = mod or overrides.get(name) or cells.module(name)
    d = Path(out_dir) if out_dir else runner.run_dir(name, "layout")
    gen = {f"{name}_{dev}": mod.generator_params(dev) for dev in mod.DEVICES}
    ly = draw.new_layout()
    if gen:
        for p in magic_devgen.generate(gen, d / "devgen").values():
            ly.read(str(p))
    geoms = {dev: draw.device_geom(ly, ly.cell(f"{name}_{dev}")) for dev in mod.DEVICES}
    subs = getattr(mod, "SUBCELLS", ())
    if subs:
        for sub in subs:
            ly.read(str(build(sub, overrides.get(sub), d / sub, overrides)))
        top, placements = mod.layout(ly, geoms, {sub: ly.cell(sub) for sub in subs})
        label_instances(ly, top, name, placements)
    else:
        top = mod.layout(ly, geoms)
    out = d / f"{name}.gds"
    top.write(str(out))
    return out


def label_instances(ly, top, name, placements):
    """placements: [(instance name of the schematic's X card, DTrans)].  Each
    label of the instance's cell is repeated at the top: a port under the net
    the X card gives it, an inner net as <net>_<tag>."""
    sch = cells.subckts(cells.schematic(name))[name][1]
    xcards = {f[0]: [x for x in f[1:] if "=" not in x] for f in sch if f[0][0] in "Xx"}
    for inst, t in placements:
        if inst not in xcards:
            raise ValueError(f"{name}: the layout places {inst}, which {cells.schematic(name).name} "
                             f"does not instantiate")
        *nets, sub = xcards[inst]
        ports = cells.ports(sub)
        mapped = dict(zip(ports, nets))
        for metal in LABEL_METALS:
            layer = draw.li(ly, metal, "text")
            for s in _texts(ly.cell(sub), layer):
                net = mapped.get(s.string, f"{s.string}_{inst[1:]}")
                top.shapes(layer).insert(db.DText(net, t * s.trans))
    missing = set(xcards) - {i for i, _ in placements}
    if missing:
        raise ValueError(f"{name}: the schematic's {sorted(missing)} are not placed")


def signoff_copy(gds, cell, out):
    """The cell flattened, with every label below the top removed: the names
    the sign-off sees are the top cell's alone (a composed cell's subcells
    label their own nets, which the top repeats under their flat names)."""
    ly = draw.new_layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    texts = [li for li in ly.layer_indexes() if ly.get_info(li).datatype == 25]
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in texts:
                c.shapes(li).clear()
    top.flatten(True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # no timestamps: the same layout gives the same bytes (Stages.pex reuses
    # a cell's extraction for a copy whose flat GDS is the cell's)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    top.write(str(out), opt)
    return out


def build_array(name, src, out_dir, count=3, netlist=None):
    """count copies of cell `name` from GDS src side by side, every second one
    mirrored about its left edge, each labelled as the hand-written
    <cell>_array<count>.cdl (or `netlist`, a damaged copy) connects instance
    X<i>: a rail or a shared bias under its own name, the rest as <port>_<i>.
    Returns (gds, top cell name).

    The labels follow the netlist's net names, never the order of the cell's
    .SUBCKT line: the array netlist instantiates the cell by position, as a
    user's netlist does, and the layout's pins are found by name, as a
    router finds them; a schematic whose port order differs from its
    layout's then fails the array's LVS (array_ports())."""
    if count < 2:
        raise ValueError(f"an abutment array needs at least 2 cells, not {count}")
    netlist = Path(netlist) if netlist else cells.array_schematic(name, count)
    ly = draw.new_layout()
    ly.read(str(src))
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"{src}: no cell {name}")
    width = cell.dbbox_per_layer(draw.li(ly, "prBoundary")).width()
    top = ly.create_cell(f"{name}_array{count}")
    circuits = cells.subckts(netlist)
    sch = circuits.get(top.name)
    if sch is None:
        raise ValueError(f"{netlist}: no .SUBCKT {top.name}")
    if name not in circuits:
        raise ValueError(f"{netlist}: no .SUBCKT {name} (it must .INCLUDE the cell's schematic)")
    xcards = {f[0]: [x for x in f[1:] if "=" not in x][:-1] for f in sch[1] if f[0][0] in "Xx"}
    ports = circuits[name][0]
    for i in range(count):
        t = db.DTrans(db.DTrans.M90, (i + 1) * width, 0) if i % 2 else db.DTrans(i * width, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        if len(xcards.get(f"X{i}", [])) != len(ports):
            raise ValueError(f"{top.name}: the array netlist has no X{i} with {len(ports)} nets")
        nets = array_ports(ports, xcards[f"X{i}"], i, f"{netlist.name} X{i}")
        # each instance's labels, repeated at the top: a port under the
        # array's net (the LVS needs a named top net on every instance pin),
        # an inner net as <net>_<i>, as the expanded netlist names it (which
        # keeps the LVS from guessing among identical instances)
        for metal in LABEL_METALS:
            layer = draw.li(ly, metal, "text")
            for s in _texts(cell, layer):
                top.shapes(layer).insert(db.DText(nets.get(s.string, f"{s.string}_{i}"), t * s.trans))
    out = Path(out_dir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return out, top.name


def array_ports(ports, nets, i, where):
    """{port: net} of instance i of an array netlist, read from the nets'
    names (the port's own <port>_<i>, else a shared net named as the port),
    not from their order: every port must find one net and every net one
    port, or the array netlist breaks its naming and this raises."""
    out = {}
    for p in ports:
        own = f"{p}_{i}"
        if own in nets:
            out[p] = own
        elif p in nets:
            out[p] = p
        else:
            raise ValueError(f"{where}: no net {own} or {p} for port {p}")
    if sorted(out.values()) != sorted(nets):
        raise ValueError(f"{where}: nets {sorted(set(nets) - set(out.values()))} name no port")
    return out


def _texts(cell, layer):
    """The texts of a cell's layer (in um, DText), its own shapes only."""
    return [s.dtext for s in cell.shapes(layer).each() if s.is_text()]
