"""Is our cell a copy of a kit cell?  XOR of Activ, GatPoly and Metal1 against
every cell of the kit's sg13g2_stdcell and sg13g2_io GDS.

Two cells are equal when, with the lower-left corners of the bbox of the three
layers together aligned, each layer's XOR is empty.  All 8 orientations
(4 rotations, each with and without mirror) are tried: our slices are placed
mirrored and a rotated copy is still a copy, and the extra XORs only run for
the few cells that pass the cheap filters, so they cost nothing measurable.

Filters before any XOR, cheapest first: the bbox size (w, h in either order,
read from the hierarchy without flattening), then per layer the merged area
and polygon count (both unchanged by any orientation).
"""

import klayout.db as db

from .. import kit
from ..layers import layer

LAYERS = ("Activ", "GatPoly", "Metal1")
LIBS = {"sg13g2_stdcell": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "sg13g2_io": "libs.ref/sg13g2_io/gds/sg13g2_io.gds"}
# 4 rotations x (plain, mirrored): db.Trans(rot, mirror, 0, 0)
ORIENTS = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def _indices(ly):
    """Layer index of each of LAYERS in ly, None where the GDS lacks it."""
    return [ly.find_layer(*layer(n)) for n in LAYERS]


def _bbox(cell, idx):
    b = db.Box()
    for i in idx:
        if i is not None:
            b += cell.bbox(i)      # hierarchical bbox: no flattening needed
    return b


def _regions(cell, idx):
    return [db.Region(cell.begin_shapes_rec(i)).merged() if i is not None else db.Region()
            for i in idx]


def _bbox_r(regions):
    return sum((r.bbox() for r in regions), db.Box())


def _same(ours, theirs):
    """True if some orientation of ours, moved to theirs' lower-left, XORs empty."""
    tb = _bbox_r(theirs)
    for t in ORIENTS:
        moved = [r.transformed(t) for r in ours]
        ob = _bbox_r(moved)
        shift = db.Trans(tb.p1 - ob.p1)
        if all((m.transformed(shift) ^ r).is_empty() for m, r in zip(moved, theirs)):
            return True
    return False


def find_equal(gds, cell):
    """[(library, kit_cell_name), ...] equal to `cell` of `gds`, and the count of
    kit cells compared."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise KeyError(f"cell {cell} not in {gds}")
    idx = _indices(ly)
    ours = _regions(top, idx)
    b = _bbox(top, idx)
    size = sorted((b.width(), b.height()))
    sig = [(r.area(), r.count()) for r in ours]
    found, compared = [], 0
    for lib, rel in LIBS.items():
        kly = db.Layout()
        kly.read(str(kit.path(rel)))
        if kly.dbu != ly.dbu:     # the XOR is in database units: both must be 1 nm
            raise ValueError(f"dbu {kly.dbu} of {rel} differs from {ly.dbu} of {gds}")
        kidx = _indices(kly)
        for kc in kly.each_cell():
            compared += 1
            kb = _bbox(kc, kidx)
            if sorted((kb.width(), kb.height())) != size:
                continue
            theirs = _regions(kc, kidx)
            if [(r.area(), r.count()) for r in theirs] == sig and _same(ours, theirs):
                found.append((lib, kc.name))
    return found, compared


def self_test(kit_cell="sg13g2_inv_1", lib="sg13g2_stdcell"):
    """The check must be able to fail: a kit cell, read straight from the
    kit's own GDS (nothing copied), must be found equal to itself.
    Returns (found, compared); raises AssertionError if it is missed."""
    found, compared = find_equal(kit.path(LIBS[lib]), kit_cell)
    assert (lib, kit_cell) in found, f"self-test missed {kit_cell}: {found}"
    return found, compared
