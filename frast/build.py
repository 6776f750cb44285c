"""Build one cell's layout: devices from Magic, placement and wiring in klayout.db.

build()        <out_dir>/<cell>.gds, the cell with its device subcells;
build_array()  the cell abutted `count` times as the driving stage places it,
               each instance's ports labelled <port>_<i> (rails by their own
               name), so the kit's LVS can compare it with the hand-written
               <cell>_array<count>.cdl.
"""
from pathlib import Path

import klayout.db as db

from . import cells, draw, magic_devgen, runner


def build(name, mod=None, out_dir=None):
    """mod: the cell module (a damaged copy may pass its own); out_dir
    defaults to build/<cell>/layout."""
    mod = mod or cells.module(name)
    d = Path(out_dir) if out_dir else runner.run_dir(name, "layout")
    gen = {f"{name}_{dev}": mod.generator_params(dev) for dev in mod.DEVICES}
    gds = magic_devgen.generate(gen, d / "devgen")
    ly = draw.new_layout()
    for p in gds.values():
        ly.read(str(p))
    geoms = {dev: draw.device_geom(ly, ly.cell(f"{name}_{dev}")) for dev in mod.DEVICES}
    top = mod.layout(ly, geoms)
    out = d / f"{name}.gds"
    top.write(str(out))
    return out


def build_array(name, src, out_dir, count=3, rails=("IOVDD", "IOVSS")):
    """count copies of cell `name` from GDS src side by side, every second one
    mirrored about its left edge.  Returns (gds, top cell name)."""
    if count < 2:
        raise ValueError(f"an abutment array needs at least 2 cells, not {count}")
    ly = draw.new_layout()
    ly.read(str(src))
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"{src}: no cell {name}")
    width = cell.dbbox_per_layer(draw.li(ly, "prBoundary")).width()
    top = ly.create_cell(f"{name}_array{count}")
    ports = set(cells.ports(name))
    for i in range(count):
        t = db.DTrans(db.DTrans.M90, (i + 1) * width, 0) if i % 2 else db.DTrans(i * width, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        # each instance's port labels, repeated at the top as <port>_<i>: the
        # hierarchical LVS needs a named top net on every instance pin
        for metal in ("Metal1", "Metal2"):
            layer = draw.li(ly, metal, "text")
            for s in _texts(cell, layer):
                net = s.string
                if net in ports:
                    top.shapes(layer).insert(db.DText(net if net in rails else f"{net}_{i}",
                                                      t * s.trans))
    out = Path(out_dir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return out, top.name


def _texts(cell, layer):
    """The texts of a cell's layer (in um, DText), its own shapes only."""
    return [s.dtext for s in cell.shapes(layer).each() if s.is_text()]
