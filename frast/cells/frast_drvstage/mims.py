"""The stage's own hold MIMs on GN3 and GP3: CGN3X and CGP3X.

The derivation (derive.py, paths.toml [tracker] mim) holds GN3 and GP3 with
mim times frast_casbias's hold capacitance (its CGN3, GN3 to VDD, and CGP3,
GP3 to VG2): frast_casbias draws one of each, so the stage adds the rest,
(mim - casbias) times each (each of its frast_casbias brings one of each),
as MIMs (cap_cmim, Magic's generator) of its own.

Where: over the slices, which use Metal1 to Metal3 only, so Metal4, Metal5
and TopMetal1 are free there (frast_casbias has its own Metal4 lanes, so the
MIMs stay out of its x range).  Left to right between x0 and x1 (the
slices' span): CGN3X, its top-plate island, CGP3X, its island.  Each MIM
runs up the frame; its bottom plate (Metal5) drops to its own track (VDD,
VG2) by Via4, a Metal4 pad and Via3 in the plate's margin beside the MIM
(a Via4 under the MIM would be cut out of the device by the kit's LVS); its
top plate (TopMetal1) runs sideways to a Metal5 island right of the plate,
at its net's track (GN3, GP3), and drops by TopVia1, Via4, Metal4, Via3.
The drawing reads x0, x1, frame.HEIGHT and frame.TRACKS only, so the slices
and the composition may change under it; it stops where they leave no room.

The value: cap_cmim as the kit's model card has it (capacitors_mod.lib:
cmim_core, CJ = cap_carea per um2, CJSW per um of perimeter, w and l in um
through sf; cornerCAP.lib gives cap_carea at the first of pvt.cap_corners),
C = CJ w l + 2 CJSW (w + l): 1.5 fF/um2 and 0.04 fF/um today (Magic's
generator carries its own cperi of 0.19 fF/um, which the model card does
not; the model card is what ngspice and kpex's netlists simulate).  Each MIM's l (up the frame) is the longest the
generator draws and the frame holds; w follows from the value.  A value
that needs w beyond the generator's limit is split into n equal MIMs in
parallel, side by side (the schematic's card then says m=n: the kit's LVS
combines parallel MIMs; today n = 1 for both).
"""
import functools
import math
import re
import tomllib
from pathlib import Path

import klayout.db as db

from ... import cells, frame, kit, magic_devgen, spec
from ...draw import box, li, moved, rect, snap
from ...rules import rule

HERE = Path(__file__).resolve().parent
CELL = "frast_drvstage"
TRACKER = "frast_casbias"
# name: (frast_casbias's card it multiplies, top-plate net, bottom-plate net)
MIMS = {"CGN3X": ("CGN3", "GN3", "VDD"), "CGP3X": ("CGP3", "GP3", "VG2")}
GRID = 0.01          # the MIM's w and l, as the schematic writes them


# ---- the value -------------------------------------------------------------
def _number(text):
    """A model card's number: SPICE suffixes and products of numbers (0.9*1.5E-15)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    out = 1.0
    for t in text.split("*"):
        t = t.strip().strip("'")
        if t and t[-1].lower() in scale and not t[-1].isdigit():
            out *= float(t[:-1]) * scale[t[-1].lower()]
        else:
            out *= float(t)
    return out


@functools.lru_cache(maxsize=None)
def density():
    """(F per um2, F per um of perimeter) of cap_cmim from the kit's model card."""
    models = kit.path("libs.tech/ngspice/models")
    mod = (models / "capacitors_mod.lib").read_text()
    card = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", mod, re.I | re.S)
    sub = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", mod, re.I | re.S)
    if not card or not sub:
        raise ValueError(f"{models}/capacitors_mod.lib: no cmim_core model or cap_cmim subcircuit")
    params = dict(re.findall(r"(\w+)\s*=\s*([^\s)]+)", card.group(1)))
    params = {k.upper(): v for k, v in params.items()}
    sf = _number(re.search(r"\.param\s+sf\s*=\s*(\S+)", sub.group(1), re.I).group(1))
    # the subcircuit passes l/sf and w/sf: with sf = 1e-6 the model's
    # "metres" are um, so CJ is per um2 and CJSW per um
    if not re.search(r"cmim_core\s+l\s*=\s*l/sf\s+w\s*=\s*w/sf", sub.group(1), re.I):
        raise ValueError("cap_cmim no longer passes l/sf, w/sf to cmim_core: read its units anew")
    um = 1e-6 / sf
    area, peri = params["CJ"], params["CJSW"]
    if re.fullmatch(r"[A-Za-z_]\w*", area):
        # a corner parameter: its value in cornerCAP.lib's section of the
        # spec's first cap corner (cap_typ)
        corner = spec.value("pvt.cap_corners")[0]
        lib = (models / "cornerCAP.lib").read_text()
        sec = re.search(rf"\.LIB\s+{corner}\b(.*?)\.ENDL", lib, re.I | re.S)
        m = sec and re.search(rf"\.param\s+{area}\s*=\s*(\S+)", sec.group(1), re.I)
        if not m:
            raise ValueError(f"cornerCAP.lib: no {area} in section {corner}")
        area = m.group(1)
    return _number(area) / um ** 2, _number(peri) / um


def farads(w, l):
    """cap_cmim of w x l um (the ngspice capacitor: CJ w l + 2 CJSW (w + l))."""
    area, peri = density()
    return area * w * l + 2 * peri * (w + l)


def tracker_sizes():
    """{card: (w, l)} of frast_casbias's hold MIMs, as its schematic writes them."""
    out = {}
    for f in cells.subckts(cells.schematic(TRACKER))[TRACKER][1]:
        if f[0] in {c for c, _, _ in MIMS.values()}:
            kv = dict(x.split("=", 1) for x in f if "=" in x)
            if float(kv.get("m", 1)) != 1:
                raise ValueError(f"{TRACKER}: {f[0]} has m={kv['m']}; the stage reads one MIM")
            out[f[0]] = tuple(_number(kv[k].lower()) * 1e6 for k in ("w", "l"))
    missing = {c for c, _, _ in MIMS.values()} - set(out)
    if missing:
        raise ValueError(f"{TRACKER}.cdl has no card {sorted(missing)}")
    return out


def multiple():
    """paths.toml [tracker] mim: the hold capacitance in frast_casbias's MIMs."""
    return tomllib.loads((HERE / "paths.toml").read_text())["tracker"]["mim"]


def trackers():
    """paths.toml [tracker] casbias: the frast_casbias the stage places,
    each with its own hold MIMs."""
    return tomllib.loads((HERE / "paths.toml").read_text())["tracker"]["casbias"]


def _margins():
    """(Metal5 plate, TopMetal1) keep-off from the frame's top and bottom
    edges: half of each layer's spacing (nothing of this cell's own reaches
    past it, so two cells stacked keep the whole spacing).  The plates are
    wide metal, so Metal5 keeps Mn.f."""
    return rule("M5.f") / 2, rule("TM1.b") / 2


def longest_l():
    """The longest MIM (up the frame, um) the generator draws and the frame
    holds: its plate, Mim.c beyond the MIM, within the frame's margins."""
    m5, _ = _margins()
    room = frame.HEIGHT - 2 * (m5 + rule("Mim.c"))
    return math.floor(min(magic_devgen.CAP_MAX, room) / GRID + 1e-9) * GRID


def sizes():
    """{name: (w, l, n)}: n MIMs of w x l um in parallel, (mim - casbias)
    times frast_casbias's MIM of the same net (each frast_casbias brings
    one), at the kit's cap_cmim density."""
    l = round(longest_l(), 2)
    if l < magic_devgen.CAP_MIN:
        raise ValueError(f"{CELL}: the frame ({frame.HEIGHT} um) holds no MIM")
    area, peri = density()
    tracker = tracker_sizes()
    k = multiple() - trackers()
    out = {}
    for name, (card, _, _) in MIMS.items():
        target = k * farads(*tracker[card])
        # n equal MIMs: the fewest whose w the generator draws
        n = 1
        while True:
            w = (target / n - 2 * peri * l) / (area * l + 2 * peri)
            if w <= magic_devgen.CAP_MAX:
                break
            n += 1
        out[name] = (round(round(w / GRID) * GRID, 2), l, n)
    return out


# ---- the drawing -----------------------------------------------------------
def _via(top, ly, name, x, y):
    a = rule("TV1.a") if name == "TopVia1" else rule("V4.a")
    rect(top, ly, name, box(snap(x - a / 2), snap(y - a / 2), snap(x + a / 2), snap(y + a / 2)))


def _drop(top, ly, x, net):
    """Via4, a Metal4 pad and Via3 at x on net's Metal3 track."""
    y = frame.TRACKS[net][0]
    w = rule("V3.a") + 2 * rule("V3.c1")
    h = snap(max(w, rule("M4.d") / w + 0.01))       # the pad keeps M4.d's area
    _via(top, ly, "Via4", x, y)
    _via(top, ly, "Via3", x, y)
    rect(top, ly, "Metal4", box(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2)))


def _generate(ly):
    """The MIMs from Magic's generator (a temporary folder), read into ly:
    {name: (cell, w, l, n)}."""
    import tempfile
    params = sizes()
    with tempfile.TemporaryDirectory(prefix="drvstage_mims") as d:
        gen = {f"{CELL}_{n}": ("cap_cmim", dict(w=w, l=l)) for n, (w, l, _) in params.items()}
        for p in magic_devgen.generate(gen, d).values():
            ly.read(str(p))
    return {n: (ly.cell(f"{CELL}_{n}"), w, l, k) for n, (w, l, k) in params.items()}


def _bbox(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(li(ly, layer))).bbox().to_dtype(ly.dbu)


def draw(top, ly, x0, x1):
    """Draws CGN3X and CGP3X in top between x0 and x1 (um); returns
    {name: [MIM box, ...]} in top's coordinates."""
    m5_edge, tm_edge = _margins()
    sp5 = rule("M5.f")           # the plates are wide: Mn.f from any Metal5
    tm_sp, tm_w = rule("TM1.b"), rule("TM1.a")
    enc = rule("Mim.c")
    isl_h = snap(rule("TV1.a") + 2 * rule("TV1.c") + 0.2)   # the island: TopVia1 and Via4 side by side
    out = {}
    # the whole spacing from x0 and x1: the cells beside the slices are not
    # drawn here (frast_casbias's plates come within 0.15 um of its edge)
    cursor = x0
    for name, (cell, w, l, n) in _generate(ly).items():
        _, top_net, bot_net = MIMS[name]
        mim0, tm0 = _bbox(ly, cell, "MIM"), _bbox(ly, cell, "TopMetal1")
        out[name] = []
        for _ in range(n):
            # the plate keeps Mn.f, the top plate TM1.b, from whatever lies
            # left (x0, or the island before it)
            plate_left = cursor + max(sp5, tm_sp - (tm0.left - mim0.left) - enc)
            dx = snap(plate_left + enc - mim0.left)
            dy = snap(frame.HEIGHT / 2 - mim0.center().y)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
            mim, tm = moved(mim0, dx, dy), moved(tm0, dx, dy)
            plate = mim.enlarged(enc, enc)
            if plate.bottom < m5_edge - 1e-6 or plate.top > frame.HEIGHT - m5_edge + 1e-6 or \
                    tm.bottom < tm_edge - 1e-6 or tm.top > frame.HEIGHT - tm_edge + 1e-6:
                raise ValueError(f"{CELL}: {name} ({l} um) does not fit the frame's {frame.HEIGHT} um")
            # each track within reach: the bottom plate's via stack inside
            # the plate, the top plate's TopMetal1 run out of its side (no notch)
            for net, reach, half in ((bot_net, plate, rule("V4.a") / 2 + rule("V4.c1")),
                                     (top_net, tm, tm_w / 2)):
                yc = frame.TRACKS[net][0]
                if not reach.bottom + half <= yc <= reach.top - half:
                    raise ValueError(f"{CELL}: {name} does not reach the {net} track at {yc}")
            # bottom plate: down in the plate's margin beside the MIM (a Via4
            # under the MIM would be cut out of the device by the kit's LVS),
            # on the right: there, over today's slices, the VDD track's LEF
            # port already ends at the slices' own vias (Magic's LEF writer
            # ends a port at a via), so the pins stay as they were
            _drop(top, ly, snap((plate.right + mim.right) / 2), bot_net)
            # top plate: TopMetal1 sideways to a Metal5 island right of the
            # plate, on the net's track
            yt = frame.TRACKS[top_net][0]
            isl = box(snap(plate.right + sp5), snap(yt - isl_h / 2), snap(plate.right + sp5 + tm_w),
                      snap(yt + isl_h / 2))
            rect(top, ly, "Metal5", isl)
            rect(top, ly, "TopMetal1", box(tm.right - tm_w, snap(yt - tm_w / 2), isl.right,
                                           snap(yt + tm_w / 2)))
            # TopVia1 at the island's right, TopMetal1's enclosure from its end;
            # Via4 at its left, clear of the TopVia1
            _via(top, ly, "TopVia1", snap(isl.right - rule("TV1.d") - rule("TV1.a") / 2), yt)
            _drop(top, ly, snap(isl.left + rule("V4.c1") + rule("V4.a") / 2 + 0.05), top_net)
            out[name].append(mim)
            cursor = isl.right
    if cursor + max(sp5, tm_sp) > x1 + 1e-6:
        raise ValueError(f"{CELL}: the MIMs need {cursor + max(sp5, tm_sp) - x0:.2f} um, "
                         f"the slices span {x1 - x0:.2f} um")
    return out

