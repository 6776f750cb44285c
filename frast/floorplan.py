"""Where a cell sits in the pad slot of the kit's sg13g2_io ring, and what of
it lies under the ring's rails.

The ring's rails (iovss, iovdd, vss, vdd) cross every pad slot from edge to
edge on Metal3 up to TopMetal2; a pad's own devices sit in FEOL, Metal1 and
Metal2 under them (kit-notes: the kit's pads use y 5 to 168).  The rails are
read from the kit's sg13g2_io LEF (KLayout's LEF reader): every pin shape of
the reference pad (rate.reference_pad) that spans the slot's full width.  A
cell placed in the slot at `at` (its origin, um) must keep its own shapes on
those layers off them: under_rails() measures the area that does not.

One exception: a MIM (cap_cmim) may take a rail as its own plate.  Its
plates (Metal5, TopMetal1) within the MIM's footprint and its bottom
plate's enclosure (MIM_ENC) under a rail that carries one of the MIM's own
nets are allowed; mim_on_rails() reports that area on its own.  A plate's
net is the label on its own layer inside it (the cell labels its plates as
the rail's and its own net: frast_vg2det); an unlabelled plate, or a rail of
another net, is no exception, and everything else on Metal3..TopMetal2
under a rail counts.
"""
import functools

import klayout.db as db

from . import draw, kit, spec

RAIL_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PLATES = ("Metal5", "TopMetal1")     # a cap_cmim's bottom and top plate
# MIM.c of the kit's maximal deck (sg13g2_maximal.drc; the rule-value file
# does not carry it): the bottom plate's Metal5 beyond its MIM
MIM_ENC = 0.6
MIM_KEY = "floorplan MIM on rail bands"     # the figure of mim_on_rails()


class FloorplanError(ValueError):
    pass


def slot():
    """(width, height, {layer: [DBox of a rail]}) of the reference pad's slot."""
    w, h, rails = slot_nets()
    return w, h, {layer: [b for b, _ in rs] for layer, rs in rails.items()}


@functools.lru_cache(maxsize=None)
def slot_nets():
    """(width, height, {layer: [(DBox of a rail, its net)]}) of the reference
    pad's slot: the net is the LEF pin's name."""
    path = kit.path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    cfg = db.LEFDEFReaderConfiguration()
    cfg.produce_lef_pins = True
    cfg.pin_property_name = "LEFPIN"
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
            rails[layer] = [(s.dbbox(), s.property("LEFPIN")) for s in cell.shapes(li).each()
                            if s.dbbox().left <= 0 and s.dbbox().right >= w]
    if any(n is None for rs in rails.values() for _, n in rs):
        raise FloorplanError(f"{path.name}: a rail of {name} without its pin's name")
    return w, h, rails


def _ibox(ly, b):
    return db.Box(round(b.left / ly.dbu), round(b.bottom / ly.dbu), round(b.right / ly.dbu), round(b.top / ly.dbu))


def mims(ly, top):
    """[(zone, {net})] of each MIM of the cell (flattened): the region its
    plates may take under a rail of one of its nets (the MIM's footprint
    grown by MIM_ENC), and the nets its plates' labels give (a plate without
    a label gives none)."""
    out = []
    mim = db.Region(top.begin_shapes_rec(draw.li(ly, "MIM"))).merged()
    plates = {layer: db.Region(top.begin_shapes_rec(draw.li(ly, layer))).merged() for layer in PLATES}
    texts = {}
    for layer in PLATES:
        it = top.begin_shapes_rec(draw.li(ly, layer, "text"))
        found = []
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                found.append((it.trans() * db.Point(s.text.x, s.text.y), s.text_string))
            it.next()
        texts[layer] = found
    grow = round(MIM_ENC / ly.dbu)
    for poly in mim.each():
        m = db.Region(poly)
        nets = set()
        for layer in PLATES:
            for plate in plates[layer].interacting(m).each():
                nets |= {t for p, t in texts[layer] if plate.inside(p)}
        out.append((m.sized(grow), nets))
    return out


def _measure(layout_gds, cell, at):
    """({layer: um2} under a rail, not excused; um2 of MIM plates on a rail
    of their own net): the cell placed at `at` (x, y)."""
    _, _, rails = slot_nets()
    ly = db.Layout()
    try:
        ly.read(str(layout_gds))
    except RuntimeError as e:
        raise FloorplanError(f"{layout_gds}: {e}") from None
    top = ly.cell(cell)
    if top is None:
        raise FloorplanError(f"{layout_gds}: no cell {cell}")
    shift = db.Vector(round(at[0] / ly.dbu), round(at[1] / ly.dbu))
    zones = [(z.moved(shift), {n.lower() for n in nets}) for z, nets in mims(ly, top)]
    out, excused = {}, 0.0
    for layer in RAIL_LAYERS:
        mine = db.Region(top.begin_shapes_rec(draw.li(ly, layer))).merged()
        mine.move(shift)
        under = db.Region()
        ok = db.Region()
        for b, net in rails.get(layer, []):
            rail = db.Region(_ibox(ly, b))
            under += mine & rail
            if layer in PLATES:
                for z, nets in zones:
                    if net.lower() in nets:
                        ok += z & rail
        under.merge()
        allowed = under & ok
        excused += allowed.area() * ly.dbu ** 2
        out[layer] = (under - ok).area() * ly.dbu ** 2
    return out, excused


def under_rails(layout_gds, cell, at):
    """{layer: um2} of the cell's own shapes (flattened) on each rail layer
    that lie under a rail of that layer, the cell placed at `at` (x, y),
    but a MIM's plates on a rail of its own net (mim_on_rails)."""
    return _measure(layout_gds, cell, at)[0]


def mim_on_rails(layout_gds, cell, at):
    """um2 of the cell's MIM plates (Metal5, TopMetal1 within a MIM's
    footprint grown by MIM_ENC) that lie under a rail carrying one of the
    MIM's own nets: allowed, reported on its own."""
    return _measure(layout_gds, cell, at)[1]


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
