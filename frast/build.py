"""Build one cell's layout: devices from Magic, placement and wiring in klayout.db.

Writes build/<cell>/layout/<cell>.gds (the cell with its device subcells).
"""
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
