"""Where a cell sits in the pad slot of the kit's sg13g2_io ring, and what of
it lies under the ring's rails.

The ring's rails (iovss, iovdd, vss, vdd) cross every pad slot from edge to
edge on Metal3 up to TopMetal2; a pad's own devices sit in FEOL, Metal1 and
Metal2 under them (kit-notes: the kit's pads use y 5 to 168).  The rails are
read from the kit's sg13g2_io LEF (KLayout's LEF reader): every pin shape of
the reference pad (rate.reference_pad) that spans the slot's full width.  A
cell placed in the slot at `at` (its origin, um) must keep its own shapes on
those layers off them: under_rails() measures the area that does not.
"""
import functools

import klayout.db as db

from . import draw, kit, spec

RAIL_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class FloorplanError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def slot():
    """(width, height, {layer: [DBox of a rail]}) of the reference pad's slot."""
    path = kit.path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    cfg = db.LEFDEFReaderConfiguration()
    cfg.produce_lef_pins = True
    opt.lefdef_config = cfg
    try:
        ly.read(str(path), opt)
    except RuntimeError as e:
        raise FloorplanError(f"{path}: {e}") from None
    name = spec.value("rate.reference_pad")
    cell = ly.cell(name)
    if cell is None:
        raise FloorplanError(f"{path.name}: no cell {name}")
    w, h = cell.dbbox().width(), cell.dbbox().height()
    rails = {}
    for li in ly.layer_indexes():
        layer, _, purpose = ly.get_info(li).name.partition(".")
        if layer in RAIL_LAYERS and purpose == "PIN":
            rails[layer] = [s.dbbox() for s in cell.shapes(li).each()
                            if s.dbbox().left <= 0 and s.dbbox().right >= w]
    return w, h, rails


def under_rails(layout_gds, cell, at):
    """{layer: um2} of the cell's own shapes (flattened) on each rail layer
    that lie under a rail of that layer, the cell placed at `at` (x, y)."""
    _, _, rails = slot()
    ly = db.Layout()
    ly.read(str(layout_gds))
    top = ly.cell(cell)
    if top is None:
        raise FloorplanError(f"{layout_gds}: no cell {cell}")
    out = {}
    for layer in RAIL_LAYERS:
        mine = db.Region(top.begin_shapes_rec(draw.li(ly, layer))).merged()
        mine.move(db.DVector(*at).to_itype(ly.dbu) if hasattr(db.DVector, "to_itype")
                  else db.Vector(round(at[0] / ly.dbu), round(at[1] / ly.dbu)))
        theirs = db.Region()
        for b in rails.get(layer, []):
            theirs.insert(db.Box(round(b.left / ly.dbu), round(b.bottom / ly.dbu),
                                 round(b.right / ly.dbu), round(b.top / ly.dbu)))
        out[layer] = (mine & theirs).area() * ly.dbu ** 2
    return out


def outside(layout_gds, cell, at):
    """um2 of the cell's boundary, placed at `at`, outside the slot."""
    w, h, _ = slot()
    ly = db.Layout()
    ly.read(str(layout_gds))
    b = ly.cell(cell).dbbox_per_layer(draw.li(ly, "prBoundary")).moved(*at)
    inside = b & db.DBox(0, 0, w, h)
    return b.area() - (inside.area() if not inside.empty() else 0.0)


def fits(layout_gds, cell, at):
    """Why the cell's boundary, placed at `at`, leaves the slot, or None."""
    w, h, _ = slot()
    ly = db.Layout()
    ly.read(str(layout_gds))
    b = ly.cell(cell).dbbox_per_layer(draw.li(ly, "prBoundary")).moved(*at)
    if b.left < 0 or b.bottom < 0 or b.right > w or b.top > h:
        return f"{cell} at {at} spans x {b.left:.2f}-{b.right:.2f}, y {b.bottom:.2f}-{b.top:.2f}: the slot is {w:g} x {h:g} um"
    return None
