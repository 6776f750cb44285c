"""frast_drvstage: the driving stage: its three weighted paths and the frast_casbias trackers they share.

Architecture: 2×VDD output buffer paper, Section II-D and
the Fig. 5 caption (a driving stage of three switched stacked paths per
side), the paths weighted as in its Section II-C: path a is always on, b
and c are added at the typical and slow corners.  The paths are
frast_drvslice (a), frast_drvslice_b and frast_drvslice_c, one drawing
(slice.py) at the strengths paths.toml gives (three-high stacks, their
bleeders and slew-limited last predriver stages); their top gates GN3 and
GP3 come from one frast_casbias, which tracks PAD (studies/drvstage/
table.md, candidate c18).  The code logic, through the predriver
(frast_pdrv_oe), turns the paths on through IN1_<path> and IN4_<path> (the
paper's Vg1a, Vg4a, ...); VG2 (the paper's Vg2) and V09 are bias levels the
pad's generators give (Section II-D, 2) and 3)).

Floor plan: frast_casbias at the left, then paths a, b and c side by side,
every second one mirrored about its left edge; every cell is drawn in the
same frame (frast/frame.py), so the rails and the Metal3 tracks (PAD, GN3,
GP3, V09, VG2, VDD) run through all of them by abutment.  The stage's held
state bench runs on this cell, so the trackers, the slices and the wiring
between them are simulated together after extraction.
"""
import klayout.db as db

from ... import cells, draw, spec
from . import mims
from ...draw import box

CELL = "frast_drvstage"
# the paths, left to right: (path, its cell)
PATHS = (("a", "frast_drvslice"), ("b", "frast_drvslice_b"), ("c", "frast_drvslice_c"))
# The trackers: as many frast_casbias as paths.toml [tracker] casbias says,
# each with its own hold MIMs (mims.py adds the rest of the hold
# capacitance): XT1, XT2, ... (an instance's inner nets are <net>_T1 ...)
TRACKERS = tuple(f"T{j + 1}" for j in range(mims.trackers()))
SUBCELLS = ("frast_casbias",) + tuple(c for _, c in PATHS)
DEVICES = {}
PIN_LAYERS = ("Metal1", "Metal2", "Metal3")


def generator_params(name):
    raise KeyError(f"{CELL} draws no device of its own ({name})")


def _width(cell, ly):
    return cell.dbbox_per_layer(draw.li(ly, "prBoundary")).width()


def layout(ly, devices, subcells):
    """Place the trackers and the three slices; returns (top cell,
    [(instance name of the schematic's X card, DTrans)])."""
    cb = subcells["frast_casbias"]
    hc = cb.dbbox_per_layer(draw.li(ly, "prBoundary")).height()
    for _, c in PATHS:
        hs = subcells[c].dbbox_per_layer(draw.li(ly, "prBoundary")).height()
        if abs(hc - hs) > 1e-6:
            raise ValueError(f"{CELL}: frast_casbias is {hc} um tall and {c} {hs}: "
                             f"both must be drawn in frast/frame.py's HEIGHT")
    top = ly.create_cell(CELL)
    # the trackers side by side, every second one mirrored, the last one as
    # drawn so that path a abuts its right edge as it always has
    wc, k = _width(cb, ly), len(TRACKERS)
    placements = [(f"X{t}", db.DTrans(db.DTrans.M90, (j + 1) * wc, 0) if (k - 1 - j) % 2 else db.DTrans(j * wc, 0))
                  for j, t in enumerate(TRACKERS)]
    x0 = k * wc
    for i, (path, c) in enumerate(PATHS):
        ws = _width(subcells[c], ly)
        placements.append((f"X{path}", db.DTrans(db.DTrans.M90, x0 + ws, 0) if i % 2 else db.DTrans(x0, 0)))
        x0 += ws
    cell_of = {**{f"X{t}": cb for t in TRACKERS}, **{f"X{p}": subcells[c] for p, c in PATHS}}
    for inst, t in placements:
        top.insert(db.DCellInstArray(cell_of[inst].cell_index(), t))
    # the rest of the hold capacitance on GN3 and GP3, over the slices (mims.py)
    mims.draw(top, ly, k * wc, x0)
    # the stage's pins: each subcell pin shape whose net is a stage port
    # (build.label_instances labels them; the shapes make them LEF pins)
    ports = set(cells.ports(CELL))
    xcards = {f[0]: [x for x in f[1:] if "=" not in x] for f in cells.subckts(cells.schematic(CELL))[CELL][1]}
    for inst, t in placements:
        *nets, sub = xcards[inst]
        mapped = dict(zip(cells.ports(sub), nets))
        c = ly.cell(sub)
        for metal in PIN_LAYERS:
            pins = [s.dbbox() for s in c.shapes(draw.li(ly, metal, "pin")).each()]
            for s in c.shapes(draw.li(ly, metal, "text")).each():
                if s.is_text() and mapped.get(s.text_string) in ports:
                    for b in pins:
                        if b.contains(s.dtext.trans.disp.to_p()):
                            top.shapes(draw.li(ly, metal, "pin")).insert(t * b)
    draw.rect(top, ly, "prBoundary", box(0, 0, x0, hc))
    return top, placements


# ---- Bench: how benches drive this cell ------------------------------------
SLICES = tuple(p for p, _ in PATHS)
INPUTS = tuple(f"IN{k}_{i}" for i in SLICES for k in (1, 4)) + ("VG2", "V09")
OUTPUT = "PAD"
SUPPLIES = {"IOVDD": "vddio", "IOVSS": 0.0, "VDD": spec.value("supply.vdd")}


def levels(vddio, vdd=None):
    """(logic 0, logic 1) of each input at a VDDIO (the paths' levels:
    IN1_<path> as the paper's Vg1, IN4_<path> as its Vg4, Vg2 and V09 bias);
    vdd the core supply where it is not the spec's (the supply tolerances).
    In the 2 x VDD mode Vg1 and Vg2 swing from VDDIO - VDD, in the 1 x VDD
    mode from 0."""
    vdd = spec.value("supply.vdd") if vdd is None else vdd
    low = vddio - vdd if vddio > 1.5 * vdd else 0.0
    out = {"VG2": (low, vddio), "V09": (0.0, vdd)}
    for i in SLICES:
        out[f"IN1_{i}"] = (low, vddio)
        out[f"IN4_{i}"] = (0.0, vdd)
    return out


def power_up(vddio, vdd):
    """Each input while the supplies ramp, the stage tri-stated: the
    generators' outputs as their supplies allow.  Vg2 (and the low level of
    Vg1, every pull-up off) is VDDIO - VDD clamped to 0..VDD (its generator
    runs from VDD), V09 is VDD, every IN4 at VDD (pull-downs off)."""
    vg2 = min(max(vddio - vdd, 0.0), vdd)
    out = {"VG2": vg2, "V09": vdd}
    for i in SLICES:
        out[f"IN1_{i}"] = vg2
        out[f"IN4_{i}"] = vdd
    return out


BIAS = {"VG2": 0, "V09": 1}


def _code(on, up, down):
    """Inputs of the paths in `on` pulling up or down (or neither), the rest off."""
    out = {}
    for i in SLICES:
        out[f"IN1_{i}"] = int(i in on and up)
        out[f"IN4_{i}"] = int(not (i in on and down))
    return out


# The states the stage rests in: all three paths pulling up or down (the
# strongest code), path a alone pulling (the weakest: b and c tri-stated
# while PAD moves), and the stage tri-stated with PAD held from outside.
HELD = {
    "PU": _code(SLICES, True, False),
    "PD": _code(SLICES, False, True),
    "PU1": _code(("a",), True, False),
    "PD1": _code(("a",), False, True),
    "Z0": {**_code((), False, False), "PAD": 0},
    "Z1": {**_code((), False, False), "PAD": 1},
}

# The paths each code turns on (2×VDD output buffer paper, Section II-C):
# at the slow corner all three, at the typical two, at the fast one (path
# a, always on).  The pull-down side takes its code from the N-PVT variation
# detector (NS, NF), the pull-up side from the P detector (PS, PF).
CODES = {"slow": SLICES, "typical": SLICES[:2], "fast": SLICES[:1]}


def code_of(corner, side):
    """The code the detectors give a corner at the nominal temperature
    (Table I, frast/assemblies/pvt/table1.toml): side 'n' or 'p'."""
    from ...assemblies.pvt import derive
    bits = derive.table1()[corner]
    s, f = (bits["NS"], bits["NF"]) if side == "n" else (bits["PS"], bits["PF"])
    return "slow" if s else "fast" if f else "typical"


def code_states(corner=None):
    """Two held states of the code bench: PAD pulled down by the paths of
    the corner's N code and up by those of its P code ('PDcode', 'PUcode'),
    or by every path where corner is None ('PDall', 'PUall')."""
    n_on = SLICES if corner is None else CODES[code_of(corner, "n")]
    p_on = SLICES if corner is None else CODES[code_of(corner, "p")]
    tag = "all" if corner is None else "code"
    return {f"PD{tag}": _code(n_on, False, True), f"PU{tag}": _code(p_on, True, False)}


# The data rate as the mission defines it (spec [rate]; frast/signoff/rate.py):
# a toggle from PAD settled low, TOGGLE_BITS bits (PAD up, down, ...), which
# passes where every transition goes 10 % to 90 % within half a bit.  Its
# shortest passing bit time is bisected between RATE_BOUNDS (s: the shorter
# must fail and the longer pass, else the search is an error) in RATE_STEPS
# halvings: a resolution of 2048 ps / 2^12 = 0.5 ps.  With twice the bits the
# slowest transition moves by at most 0.1 ps (studies/toggle_bits/).
TOGGLE_BITS = 8
RATE_BOUNDS = (1.024e-9, 3.072e-9)
RATE_STEPS = 12


def slot_place(width):
    """Where the stage sits in the pad slot (frast.floorplan): centred, its
    bottom at y = 5 um, where the kit's pads start their devices, by PAD's
    pin (the slot's bottom edge)."""
    from ... import floorplan
    from ...draw import snap
    return snap((floorplan.slot()[0] - width) / 2), 5.0


def gates(figs):
    """The stage's own gates, {figure key: (limit, unit)}: at the stated
    load, the typical corner and the nominal temperature, with the corner's
    code, the data rate (rate.bits_per_s) as the simulated toggle reaches
    it (frast/signoff/rate.py: its shortest bit time no longer than one
    over the rate) and each edge's 10-90 % slew within the kit's reference
    pad's (rate.reference_pad, its Liberty at the same load); and each
    edge's slew spread over the corners with the codes no larger than with
    every path on (the mission's acceptance figure, here at stage level);
    and, where it is planned in the pad slot (slot_place), none of it
    outside the slot and none of its Metal3 to TopMetal2 under the slot's
    rails."""
    from ... import figures, kitpad
    ref = kitpad.reference()
    typical, t = spec.value("pvt.mos_corners")[0], spec.value("pvt.nominal_temperature")
    tag = figures.load_tag(PATTERN_LOAD)
    out = {}
    for mode, rate in zip(spec.value("supply.vddio_modes"), spec.value("rate.bits_per_s")):
        out[figures.toggle_key(mode, typical, t, PATTERN_LOAD, "code")] = (round(1e12 / rate, 1), "ps")
        for edge, (code_tr, _) in figures.CODE_EDGES.items():
            out[f"slew {code_tr} {mode:g}V {typical} {t:g}C{tag}"] = (round(ref[edge]["slew"] * 1e12, 1), "ps")
            unc = figures.spread_key(edge, mode, PATTERN_LOAD, "uncompensated")
            if unc in figs:
                out[figures.spread_key(edge, mode, PATTERN_LOAD, "compensated")] = (figs[unc]["value"], "ps")
    out["floorplan under rails"] = (0.0, "um2")
    out["floorplan outside the slot"] = (0.0, "um2")
    return out


# The module that derives the paths' strengths and the hold MIMs (paths.toml):
# the flow's derivation stage runs it anew and holds its files to the committed ones.
DERIVATION = "frast.cells.frast_drvstage.derive"

# The PAD loads of the held-state bench: every bench's light load, and the
# stated board load with the pad's own capacitance (the datasheet's load).
HELD_LOADS = (spec.value("load.pad"), spec.value("load.stated") + spec.value("load.pad_own"))

# The drive states: the held states in which the stage drives PAD (every
# one but the tri-stated, whose PAD an outside driver holds).
DRIVE = tuple(s for s, v in HELD.items() if OUTPUT not in v)


def de_bruijn(states, n):
    """The shortest sequence of states holding every run of n of them in a
    row, a state repeated included (a state held over several bits): a de
    Bruijn sequence of order n, len(states)**n + n - 1 long.  The Lyndon
    words over the states whose length divides n, in order, make the de
    Bruijn cycle (the FKM construction); its first n - 1 states again at
    the end close it, so that the runs across its end are in it too."""
    k, a, cycle = len(states), [0] * (n + 1), []

    def lyndon(t, p):
        if t > n:
            if n % p == 0:
                cycle.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        lyndon(t + 1, p)
        for j in range(a[t - p] + 1, k):
            a[t] = j
            lyndon(t + 1, t)
    lyndon(1, 1)
    return tuple(states[i] for i in cycle + (cycle * n)[:n - 1])


def parts(seq, k, n):
    """seq cut into k runs, each overlapping the next by n - 1 states, so
    that every n states in a row of seq lie whole in one of them."""
    step, extra = divmod(len(seq) - (n - 1), k)
    if extra:
        raise ValueError(f"{len(seq)} states do not cut into {k} parts overlapping by {n - 1}")
    return tuple(tuple(seq[i * step:(i + 1) * step + n - 1]) for i in range(k))


# The data pattern the held-state bench runs from every held state, one
# state a bit at the spec's data rate: every ordered triple of the drive
# states (the strongest code, all three paths, the slow corner's; path a
# alone, the fast corner's; each up and down), so every edge between two
# of them is taken one bit after each state (itself too) and every state
# is held over two and three bits; hence every ordered pair as well.  The
# stress the held-state transitions alone miss comes from an edge taken
# while the stage's inner nodes still move from the bit before, and the
# bit before that counts: with every ordered pair alone (a de Bruijn
# sequence of order 2, 17 bits) MN3_a's D-S maximum is 1.294 V, below the
# 1.309 V of a 10-bit pattern holding PD, PU, PD, and every triple finds
# 1.315 V there (studies/pattern_order/).  The 66 bits run as PATTERN_PARTS
# runs of 10 bits, each overlapping the next by two bits, so that every
# triple lies whole in one run and the fixed list re-simulates 10 bits
# where a worst figure came from, not 66 (studies/pattern_order/ ran them
# as 4 runs of 18 bits; 8 of 10 halve the fixed list's pattern runs).
PATTERN_ORDER = 3
PATTERN_PARTS = 8
PATTERN = parts(de_bruijn(DRIVE, PATTERN_ORDER), PATTERN_PARTS, PATTERN_ORDER)
PATTERN_LOAD = HELD_LOADS[1]     # the load the data rate is stated at

# The nets its damaged copies hit (flow.damage_cases), as the stage names
# its slices' nets (<net>_<instance>).
DAMAGE = {
    "contact": "IN4_a",
    "swap": ("IN1_a", "IN4_a", "Metal1"),
    "names": ("NN1_a", "NP1_b", "Metal2"),
    "inner_cut": ("NP2_a", "Metal2"),
    # the first path's MN2 (the stacked cascode) cut from the V09 track
    "gate_cut": ("V09", "Metal3"),
    "well_tap": "NN2_b",
    "pin": "IN1_a",
    "edge_well": "X4_c",
    "direction": ("PAD", "OUTPUT TRISTATE", "INPUT"),
}

# The cost report: the slice this stage replaces, one two-high path at the
# same PAD load, measured post-layout by the project's first flow (its
# figures, and its area from its LEF); one path of this stage (PU1, PD1) against it.
BASELINE = "studies/drvstage/baseline_2high.json"
BASELINE_NOTE = ("the first frast_drvslice, one two-high path (8 um of gate), post-layout, "
                 "100 fF; its stage would be three of them")
BASELINE_EDGES = {"PD1>PU1": "PD>PU", "PU1>PD1": "PU>PD", "PD>PU": "PD>PU", "PU>PD": "PU>PD",
                  "Z0>PU1": "Z0>PU", "Z1>PD1": "Z1>PD"}
BASELINE_STATES = {"PU1": "PU", "PD1": "PD", "Z0": "Z0", "Z1": "Z1"}
