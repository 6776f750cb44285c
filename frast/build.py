"""Build one cell's layout: devices from Magic, placement and wiring in klayout.db.

Writes build/<cell>/layout/<cell>.gds (the cell with its device subcells).
"""
import klayout.db as db

from . import cells, draw, magic_devgen, runner


def build(name):
    mod = cells.module(name)
    d = runner.run_dir(name, "layout")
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


def build_array(name, count=3):
    """count slices side by side, every second one mirrored about its left
    edge, as the driving stage places them: build/<cell>/array/<cell>_array<count>.gds"""
    if count < 2:
        raise ValueError(f"an abutment array needs at least 2 cells, not {count}")
    src = runner.BUILD / name / "layout" / f"{name}.gds"
    ly = draw.new_layout()
    ly.read(str(src))
    cell = ly.cell(name)
    width = cell.dbbox_per_layer(draw.li(ly, "prBoundary")).width()
    top = ly.create_cell(f"{name}_array{count}")
    for i in range(count):
        t = db.DTrans(db.DTrans.M90, (i + 1) * width, 0) if i % 2 else db.DTrans(i * width, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
    out = runner.run_dir(name, "array") / f"{top.name}.gds"
    top.write(str(out))
    return out, top.name
