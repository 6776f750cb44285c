#!/usr/bin/env python3
"""Schematic-level study of the isolated wells' forward bias in the new driving stage.

Run from the repo root:  python3 studies/wells/study.py [--quick] [--table-only]

The stage is frast_drvstage's derivation circuit (frast.cells.frast_drvstage.derive:
paths a, b, c of strength 14, 4, 1 as m= multiples of the hand-written
frast_drvslice, today's frast_casbias with its hold MIMs x 7), with what the
derivation leaves out put back: every isolated p-well as the kit's isolbox
(cornerDIO.lib, the MOS corner's diode section), its tub on IOVDD as the
extracted netlist ties it, at the area and perimeter the drawing gives it:

  * frast_casbias's two wells (NR: MFN, MRN, MRN2; GP3: MHP, MLP) at the
    schematic's a, p (the kit's LVS measure of today's drawing);
  * each slice's four wells (MN2 on NN1, MN3 on NN2, MD1N on VG2, MD1R on
    X1) at the schematic's a, p plus what s times the fingers add: a path of
    strength s is drawn with s times the slice's fingers in the same frame
    height (derive.py's unit), so the well grows along the finger row only.
    The growth is well_ap()'s: the devices' row (fingers x contacted pitch,
    Cnt and Gat rules) in frast.isolation's ring, nBuLay and Recog.diode
    patch, measured as the kit's LVS measures it; at s = 1 that geometry
    gives exactly the schematic's a, p for MN2, MN3 and MD1N (checked at the
    start of every run), so only the difference is added.

The bench is the held-state bench's schedule in plain SPICE (break before
make, bench.bbm_steps between; the outside driver of bench.outside_driver_r
takes PAD over at its level only once the stage is tri-stated, then drives it
across in bench.outside_driver_edge); step bench.step.  Four kinds of run at
each PVT point:

  own  <paths> <load>   from pulled down: the paths pull up, hold, pull down, hold
                        (paths 'abc' = all, 'a' = path a alone; load 'light' =
                        load.pad, 'stated' = load.stated + load.pad_own)
  ext  <paths> up|dn    from <paths> pulling up (down): released, the outside driver
                        takes PAD and drives it down, holds, drives it up, holds (dn:
                        the mirror); the light load

Measured over each whole run: the largest forward bias of every junction
(each MOS D and S into its bulk, each isolated p-well into its ring, each
pMOS NWell not on IOVDD into the substrate) and the largest |V| of every MOS
terminal pair (stress.limit).  Decks and logs: $FRAST_BUILD/wells (default
build/wells); the table: studies/wells/table.md.
"""
import argparse
import json
import math
import os
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import cells, isolation, kit, runner, spec  # noqa: E402
from frast.cells.frast_drvstage import derive as D  # noqa: E402
from frast.rules import rule  # noqa: E402
from frast.signoff import sim  # noqa: E402

RUN = runner.BUILD / "wells"
SLICE, TRACKER = D.SLICE, D.TRACKER
PATHS_TOML = tomllib.loads((ROOT / "frast/cells/frast_drvstage/paths.toml").read_text())
STRENGTH = PATHS_TOML["strength"]                   # a, b, c
MIM = PATHS_TOML["tracker"]["mim"]                  # the hold MIMs' multiple

VDD = spec.value("supply.vdd")
MODES = spec.value("supply.vddio_modes")
LIMIT = spec.value("stress.limit")
FWD = spec.value("stress.forward_limit")
STEP = spec.value("bench.step")
LEAD = spec.value("bench.lead_steps") * STEP
GAP = spec.value("bench.bbm_steps") * STEP
HOLD = spec.value("bench.hold_steps") * STEP
EDGE = spec.value("bench.input_edge")
REXT = spec.value("bench.outside_driver_r")
EXT_EDGE = spec.value("bench.outside_driver_edge")
LOADS = {"light": spec.value("load.pad"), "stated": spec.value("load.stated") + spec.value("load.pad_own")}
# the stated load's edges are ten times slower: derive.py's hold factor
HOLDS = {"light": HOLD, "stated": D.HOLD_FACTOR * HOLD}

# PVT: the three MOS corners the task names (mos_sf/fs move the N and P
# sides apart, which the wells here do not see: each well sits on one
# side's devices) at every temperature; --quick the two corners where the
# wells' worst cases were found post-layout (UNMET.md) and today's worst point
CORNERS = ["mos_ss", "mos_tt", "mos_ff"]
TEMPS = spec.value("pvt.temperatures")
QUICK_POINTS = [(m, c, t) for m in MODES for c, t in (("mos_ss", -40), ("mos_ss", 125), ("mos_ff", -40))]

PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")


# ---- geometry: an isolated well's isolbox as the kit's LVS measures it ----------------

CPITCH_IN = 2 * rule("Cnt.f") + rule("Cnt.a")                 # a contacted strip between two gates
CPITCH_END = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")     # the row's end strips
GATE_HEAD = rule("Cnt.e") + rule("Cnt.a") + rule("Cnt.d")      # poly beyond Activ to its contact's far edge


def row_length(nf, l):
    """Activ length of nf fingers of gate length l sharing their strips."""
    return nf * l + (nf - 1) * CPITCH_IN + 2 * CPITCH_END


def well_ap(x, y):
    """(a um2, p um) of the isolbox around devices x by y um, drawn as
    frast.isolation draws it (tap below, nmosi.c, the ring, nBuLay NBL_IN
    inside it, the Recog.diode patch), measured as isolation.isolbox_ap."""
    hole = isolation.hole_of(db.DBox(0, 0, x, y))
    outer = hole.enlarged(isolation.RING_W, isolation.RING_W)
    nbl = outer.enlarged(-isolation.NBL_IN, -isolation.NBL_IN)
    cx = hole.center().x
    patch = db.DBox(cx - isolation.PATCH / 2, outer.bottom, cx + isolation.PATCH / 2,
                    outer.bottom + isolation.RING_W)
    r = (db.Region(nbl.to_itype(0.001)) + db.Region(patch.to_itype(0.001))).merged()
    [poly] = list(r.each())
    return poly.area() * 1e-6, poly.perimeter() * 1e-3


def device_ap(name, s):
    """(a, p) of the isolbox of one frast_drvslice device's well at strength s
    (its fingers x s in one row, gate contacts on one side, endcap Gat.c on the other)."""
    _, _, w, nf, l = cells.module(SLICE).DEVICES[name]
    return well_ap(row_length(nf * s, l), w + GATE_HEAD + rule("Gat.c"))


def wl_of(a, p):
    """The rectangle (w, l) um of area a and perimeter p, as kpex writes an
    isolbox (w >= l); the kit's isolbox takes only w and l."""
    h = p / 4
    d = max(h * h - a, 0.0)
    return h + math.sqrt(d), h - math.sqrt(d)


def _num(x):
    """'55.9295p' / '30.32u' -> um2 / um."""
    return float(x[:-1]) * {"p": 1.0, "u": 1.0}[x[-1]]


def schematic_wells(cell):
    """{well net: (a um2, p um)} of the cell's isolbox cards."""
    out = {}
    for f in cells.subckts(cells.schematic(cell))[cell][1]:
        if len(f) > 4 and f[4] == "isolbox":
            kv = dict(x.split("=") for x in f[5:])
            out[f[1]] = (_num(kv["a"]), _num(kv["p"]))
    return out


def slice_well_ap(s):
    """{well net: (a, p)} of a slice of strength s: the schematic's plus what
    s times the fingers add (device_ap(s) - device_ap(1))."""
    base = schematic_wells(SLICE)
    iso = cells.module(SLICE).ISOLATED          # device -> its well's net
    out = {}
    for dev, net in iso.items():
        a0, p0 = base[net]
        (a1, p1), (a_s, p_s) = device_ap(dev, 1), device_ap(dev, s)
        out[net] = (a0 + a_s - a1, p0 + p_s - p1)
    return out


# ---- candidates ------------------------------------------------------------------------

class Cand:
    """A change to the stage.  strengths/mim: the paths and hold MIMs (today's
    stage: three slices of strength 1, MIMs x 1); wells: {tracker well net:
    (a, p)}; mult: {tracker device: multiple}; extra: tracker-level cards
    added; slice_wells: {slice well net: factor on its area and perimeter};
    slice_extra: cards added in each slice (m=s on a 'm={s}' field)."""

    def __init__(self, key, label, **kw):
        self.key, self.label = key, label
        self.strengths = kw.get("strengths", dict(STRENGTH))
        self.mim = kw.get("mim", MIM)
        self.wells = kw.get("wells", {})
        self.mult = kw.get("mult", {})
        self.extra = kw.get("extra", [])
        self.slice_wells = kw.get("slice_wells", {})
        self.slice_extra = kw.get("slice_extra", [])
        self.cost = kw.get("cost", "")


def slice_subckt(cand, s):
    """frast_drvslice at strength s: the SCALED devices m = s, the wells at slice_well_ap(s)."""
    ap = slice_well_ap(s)
    lines = [f".SUBCKT {SLICE}_{s} " + " ".join(cells.ports(SLICE))]
    for f in cells.subckts(cells.schematic(SLICE))[SLICE][1]:
        if len(f) > 4 and f[4] == "isolbox":
            a, p = ap[f[1]]
            k = cand.slice_wells.get(f[1], 1.0)
            w, l = wl_of(a * k, p * math.sqrt(k))
            # the tub on IOVDD: the ring's n+ tap ties it (the extracted netlist does so)
            lines.append(f"X{f[0]} {f[1]} IOVDD {f[3]} isolbox w={w:.4f}u l={l:.4f}u")
            continue
        m = f" m={s}" if f[0] in D.SCALED else ""
        lines.append("X" + " ".join(f) + m)
    lines += [c.replace("{s}", str(s)) for c in cand.slice_extra]
    return lines + [f".ENDS {SLICE}_{s}"]


def tracker_cards(cand):
    """frast_casbias flat: its devices x mult, MIMs x mim, wells at cand.wells or the schematic's."""
    out = []
    for f in cells.subckts(cells.schematic(TRACKER))[TRACKER][1]:
        if len(f) > 4 and f[4] == "isolbox":
            a, p = cand.wells.get(f[1], schematic_wells(TRACKER)[f[1]])
            w, l = wl_of(a, p)
            out.append(f"X{f[0]} {f[1]} IOVDD {f[3]} isolbox w={w:.4f}u l={l:.4f}u")
            continue
        f = [x for x in f if not x.startswith("m=")]
        m = cand.mim if "cap_cmim" in f else cand.mult.get(f[0], 1)
        out.append("X" + " ".join(f) + f" m={m}")
    return out + cand.extra


def devices(cand):
    """[(name, kind, {D,G,S,B: top-level node})] of every MOS of the deck."""
    out = []
    for f in cells.subckts(cells.schematic(TRACKER))[TRACKER][1]:
        if f[0][0] in "Mm":
            out.append((f"T.{f[0]}", f[5], dict(zip("DGSB", f[1:5]))))
    for c in cand.extra:
        f = c.split()
        if f[0][:2] == "XM":
            out.append((f"T.{f[0][1:]}", f[5], dict(zip("DGSB", f[1:5]))))
    ports = cells.ports(SLICE)
    slice_cards = [c.split() for c in cand.slice_extra] + \
        [["X" + f[0]] + f[1:] for f in cells.subckts(cells.schematic(SLICE))[SLICE][1] if f[0][0] in "Mm"]
    for p in cand.strengths:
        for f in slice_cards:
            if f[0][:2] != "XM":
                continue
            top = {"IN1": f"IN1_{p}", "IN4": f"IN4_{p}"}
            node = lambda n: top.get(n, n) if n in ports else f"x{p}.{n}".lower()
            out.append((f"{p}.{f[0][1:]}", f[5], {k: node(n) for k, n in zip("DGSB", f[1:5])}))
    return out


def wells(cand):
    """[(name, p node, n node)]: each isolated p-well into its ring (IOVDD),
    each pMOS NWell not on IOVDD into the substrate."""
    out = [(f"T.well {n}", n, "IOVDD") for n in schematic_wells(TRACKER)]
    out += [(f"{p}.well {n}", f"x{p}.{n}".lower() if n not in cells.ports(SLICE) else n, "IOVDD")
            for p in cand.strengths for n in schematic_wells(SLICE)]
    seen = set()
    for name, kind, t in devices(cand):
        if "pmos" in kind and t["B"] not in ("IOVDD", "VDD") and t["B"] not in seen:
            seen.add(t["B"])
            out.append((f"NWell {t['B']}", "IOVSS", t["B"]))
    return out


# ---- the runs ---------------------------------------------------------------------------

def schedule(kind, paths, arg, vddio, strengths):
    """(input sources, ext sources, t_end): PWL cards of every path's IN1 and IN4
    and of the outside driver's level and switch."""
    lv = cells.module(SLICE).levels(vddio)
    (in1_off, in1_on), (in4_off, in4_on) = D.bits().values()
    t0 = LEAD
    ch = {p: {"IN1": [], "IN4": []} for p in strengths}
    ext, exton = [], []
    if kind == "own":
        hold = HOLDS[arg]
        start = {"IN1": in1_off, "IN4": in4_on}
        t1 = t0 + GAP + hold
        for p in paths:
            ch[p]["IN4"] += [(t0, in4_off), (t1 + GAP, in4_on)]
            ch[p]["IN1"] += [(t0 + GAP, in1_on), (t1, in1_off)]
        t_end, ext0, on0 = t1 + GAP + hold, 0.0, 0.0
    else:
        hold = HOLD
        up = arg == "up"          # start pulled up, the outside driver pulls down first
        start = {"IN1": in1_on if up else in1_off, "IN4": in4_off if up else in4_on}
        lvl = (vddio, 0.0) if up else (0.0, vddio)
        for p in paths:
            if up:
                ch[p]["IN1"].append((t0, in1_off))
            else:
                ch[p]["IN4"].append((t0, in4_off))
        exton = [(t0 + GAP, 1.0)]
        t2 = t0 + 2 * GAP
        ext = [(t2, lvl[1]), (t2 + EXT_EDGE + hold, lvl[0])]
        t_end, ext0, on0 = t2 + 2 * (EXT_EDGE + hold), lvl[0], 0.0
    cards = []
    for p in strengths:
        for pin, bit_of in (("IN1", lv["IN1"]), ("IN4", lv["IN4"])):
            b0 = start[pin] if p in paths else (in1_off if pin == "IN1" else in4_off)
            pts = sim.ramp_points([(t, bit_of[b]) for t, b in ch[p][pin]], bit_of[b0], EDGE)
            cards.append(f"V{pin}_{p} {pin}_{p} 0 {sim.pwl(pts)}")
    cards.append(f"VEXT EXT 0 {sim.pwl(sim.ramp_points(ext, ext0, EXT_EDGE))}")
    cards.append(f"VEXTON EXTON 0 {sim.pwl(sim.ramp_points(exton, on0, EDGE))}")
    return cards, t_end


def deck(cand, mode, corner, temp, kind, paths, arg):
    load = LOADS[arg] if kind == "own" else LOADS["light"]
    lines = [f"* wells study {cand.key}: {kind} {paths} {arg}, VDDIO {mode:g}, {corner}, {temp:g} C",
             *D._models(corner, temp),
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(corner)}"]
    for s in sorted(set(cand.strengths.values())):
        lines += slice_subckt(cand, s)
    lines += tracker_cards(cand)
    lines += D._supplies(mode) + [f"CLOAD PAD 0 {load:g}"]
    for p, s in cand.strengths.items():
        nets = {"IN1": f"IN1_{p}", "IN4": f"IN4_{p}"}
        lines.append(f"X{p} " + " ".join(nets.get(n, n) for n in cells.ports(SLICE)) + f" {SLICE}_{s}")
    src, t_end = schedule(kind, paths, arg, mode, cand.strengths)
    lines += src + ["SEXT PAD EXT EXTON 0 SWEXT", f".model SWEXT SW(VT=0.5 VH=0.1 RON={REXT:g} ROFF=1e12)"]
    nodes = sorted({n for _, _, t in devices(cand) for n in t.values()} |
                   {n for _, a, b in wells(cand) for n in (a, b)} | {"PAD"})
    lines += sim.deck_control("wave.txt", t_end, nodes)
    return "\n".join(lines) + "\n"


def measure(cand, wave):
    """({junction: forward bias}, {(device, pair): |V| max})."""
    v = lambda n: wave[f"v({n.lower()})"]
    fwd, stress = {}, {}
    for name, kind, t in devices(cand):
        sign = -1.0 if "pmos" in kind else 1.0
        for j in ("D", "S"):
            fwd[f"{name} {j}B"] = float(np.max(sign * (v(t["B"]) - v(t[j]))))
        for pr in PAIRS:
            stress[name, pr] = float(np.max(np.abs(v(t[pr[0]]) - v(t[pr[1]]))))
    for name, p, n in wells(cand):
        fwd[name] = float(np.max(v(p) - v(n)))
    return fwd, stress


def runs_of(cand, quick):
    """[(mode, corner, temp, kind, paths, arg)] of one candidate."""
    all_p = "".join(cand.strengths)
    kinds = [("own", all_p, "light"), ("own", "a", "light"), ("own", all_p, "stated"), ("own", "a", "stated"),
             ("ext", "a", "up"), ("ext", "a", "dn"), ("ext", all_p, "up"), ("ext", all_p, "dn")]
    pts = QUICK_POINTS if quick else [(m, c, t) for m in MODES for c in CORNERS for t in TEMPS]
    return [(*p, *k) for p in pts for k in kinds]


def run_one(cand, r):
    mode, corner, temp, kind, paths, arg = r
    name = f"{mode:g}_{corner}_{temp:g}_{kind}_{paths}_{arg}"
    d = RUN / cand.key / name
    d.mkdir(parents=True, exist_ok=True)
    try:
        wave, _ = sim.simulate(deck(cand, mode, corner, temp, kind, paths, arg), d)
    except runner.ToolFailed as e:
        return dict(where=r, fail=str(e))
    fwd, stress = measure(cand, wave)
    return dict(where=r, fwd=fwd, stress=stress, fail=None)


# ---- the candidates the study tries ------------------------------------------------------

D_L = 0.13               # the trackers' and the stack's gate length, um
MIM_W = 5.0              # um: the width every added MIM is drawn at (cap_size gives its length)


def mim(name, top, bottom, value, m=""):
    """A cap_cmim card of `value` ('40f') at MIM_W, its length from the kit's
    density (frast_casbias's cap_size); m: a multiplier field ('{s}' in a slice)."""
    from frast.cells.frast_casbias.cell import cap_size
    return f"X{name} {top} {bottom} cap_cmim w={MIM_W:g}u l={cap_size(value, MIM_W):g}u" + (f" m={m}" if m else "")


def mim_area(card):
    kv = dict(x.split("=") for x in card.split()[4:])
    return _num(kv["w"]) * _num(kv["l"])


def candidates():
    nr_a, nr_p = schematic_wells(TRACKER)["NR"]
    # the NR well packed: MRN2 | MFN | MRN in one Activ row, strips GN3 NR GN3 PAD NR
    # PAD (MRN2's and MFN's fingers share a GN3 strip, MFN's and MRN's a PAD strip),
    # the 3 um fingers as drawn, PAD's gate bar above and GN3's below (gate contacts
    # on the bars), the tap below that, frast.isolation's ring (NBL, nmosi and NW
    # rules) around it: the smallest well these three devices can be drawn in
    nr_min = well_ap(row_length(5, D_L), 3.0 + 2 * GATE_HEAD)
    s_tot = sum(STRENGTH.values())
    cgp3_unit = 10.02 * 6.57            # frast_casbias's CGP3 (w, l of its schematic), um2
    nr_cap = mim("CNRC", "NR", "PAD", "40f")
    nr_cap20 = mim("CNRC", "NR", "PAD", "20f")
    nn_cap = mim("CNNC", "NN2", "PAD", "5f", "{s}")
    gp_more = f"XCGP3B GP3 VG2 cap_cmim w=10.02u l=6.57u m={MIM}"
    C = [
        Cand("today", "today's stage (three slices of strength 1, MIMs x 1), drawn wells",
             strengths={"a": 1, "b": 1, "c": 1}, mim=1, cost="-"),
        Cand("base", f"the new stage (a, b, c = {STRENGTH['a']}, {STRENGTH['b']}, {STRENGTH['c']}, MIMs x {MIM}), "
             "drawn wells", cost="-"),
        Cand("w1", f"NR well packed to {nr_min[0]:.1f} um2 (drawn {nr_a:.1f})", wells={"NR": nr_min},
             cost=f"well {nr_min[0] - nr_a:+.1f} um2"),
        Cand("w2", "MRN and MRN2 x 4 (an earlier, stronger NR pull-down)", mult={"MRN": 4, "MRN2": 4},
             cost=f"gates +{3 * 2 * 6.0 * D_L:.2f} um2 (36 um of W), NR well larger (not modelled)"),
        Cand("w3", "NR coupled to PAD by a 20 fF MIM", extra=[nr_cap20],
             cost=f"MIM {mim_area(nr_cap20):.1f} um2"),
        Cand("w4", "NR coupled to PAD by a 40 fF MIM", extra=[nr_cap],
             cost=f"MIM {mim_area(nr_cap):.1f} um2"),
        Cand("w5", "MN3's well (NN2) at half its area (not drawable: shown for the trend)",
             slice_wells={"NN2": 0.5}, cost="-"),
        Cand("w6", "NN2 coupled to PAD by a 5 fF MIM per unit of strength (m = s)", slice_extra=[nn_cap],
             cost=f"MIM {s_tot * mim_area(nn_cap):.1f} um2 over the slices"),
        Cand("w7", "MHP x 4 (a stronger GP3 clamp)", mult={"MHP": 4},
             cost=f"gates +{3 * 4.0 * D_L:.2f} um2, GP3 well larger (not modelled)"),
        Cand("w8", f"GP3's hold MIMs x {2 * MIM} (CGP3 doubled)", extra=[gp_more],
             cost=f"MIM {MIM * cgp3_unit:.0f} um2"),
        Cand("fix", f"w4 + w6 + w8: NR-PAD 40 fF, NN2-PAD 5 fF x s, GP3 MIMs x {2 * MIM}",
             extra=[nr_cap, gp_more], slice_extra=[nn_cap],
             cost=f"MIM {mim_area(nr_cap) + s_tot * mim_area(nn_cap) + MIM * cgp3_unit:.0f} um2"),
    ]
    return {c.key: c for c in C}


# The candidate the study chooses (the cheapest that meets the limit with
# today's schematic-to-layout gap added); it and the new stage run on every
# point, the others where the new stage was worst.
CHOSEN = "fix"
FULL = ("base", CHOSEN)


# ---- the table -------------------------------------------------------------------------

GROUPS = {
    "NR (MFN, MRN, MRN2 into NR)": lambda j: j.startswith(("T.MFN ", "T.MRN ", "T.MRN2 ")),
    "NN2 (MN3 into its well)": lambda j: j[1:].startswith(".MN3 "),
    "GP3 well (MHP, MLP into GP3)": lambda j: j.startswith(("T.MHP ", "T.MLP ")),
    "NRP (MFP, MRP, MRP2 into NRP)": lambda j: j.startswith(("T.MFP ", "T.MRP ", "T.MRP2 ")),
}


def where_s(w):
    mode, corner, temp, kind, paths, arg = w
    return f"{mode:g} V {corner} {temp:g} C {kind} {paths} {arg}"


def summarise(res):
    fwd, stress, fails = {}, {}, []
    for r in res:
        if r["fail"]:
            fails.append(r)
            continue
        for j, v in r["fwd"].items():
            if j not in fwd or v > fwd[j][0]:
                fwd[j] = (v, r["where"])
        for k, v in r["stress"].items():
            if k not in stress or v > stress[k][0]:
                stress[k] = (v, r["where"])
    groups = {}
    for g, sel in GROUPS.items():
        hit = [(v, w, j) for j, (v, w) in fwd.items() if sel(j)]
        groups[g] = max(hit) if hit else None
    rest = [(v, w, j) for j, (v, w) in fwd.items() if not any(sel(j) for sel in GROUPS.values())]
    groups["any other junction"] = max(rest) if rest else None
    worst_pair = max(((v, w, k) for k, (v, w) in stress.items()), default=None)
    return dict(fwd=fwd, stress=stress, fails=fails, groups=groups, worst_pair=worst_pair)


# today's stage after extraction (the project's list of unmet figures, its
# forward rows: the held-state bench on the drawn stage): the gap between it and
# today's stage here is what the schematic misses (wiring, the layout's own
# junctions), added to every candidate's figure as its projection
POST_LAYOUT_TODAY = {"NR (MFN, MRN, MRN2 into NR)": 0.662, "NN2 (MN3 into its well)": 0.382,
                     "GP3 well (MHP, MLP into GP3)": 0.332, "NRP (MFP, MRP, MRP2 into NRP)": 0.305}


def full_points(quick):
    if quick:
        return QUICK_POINTS
    # every corner at both temperature extremes (each well's worst was at one of them
    # post-layout) and the typical corner at the nominal temperature
    return [(m, c, t) for m in MODES for c in CORNERS for t in (min(TEMPS), max(TEMPS))] + \
        [(m, "mos_tt", spec.value("pvt.nominal_temperature")) for m in MODES]


def worst_runs(summary, per_group=2):
    """The runs where each group's junctions were worst (per_group distinct runs each)."""
    out = []
    for g, sel in list(GROUPS.items()) + [("other", None)]:
        hits = sorted(((v, w) for j, (v, w) in summary["fwd"].items()
                       if (sel(j) if sel else not any(f(j) for f in GROUPS.values()))), reverse=True)
        picked = []
        for v, w in hits:
            if w not in picked:
                picked.append(w)
            if len(picked) == per_group:
                break
        out += [w for w in picked if w not in out]
    return out


def run_cand(c, rs):
    return summarise(runner.fanout(lambda r: run_one(c, r), rs))


def fmt_group(x, gap=None):
    if x is None:
        return "-"
    v = x[0]
    proj = f" ({v + gap:.3f})" if gap is not None else ""
    mark = "**" if (v + (gap or 0)) > FWD else ""
    return f"{mark}{v:.3f}{proj}{mark}"


def added_stress(base, s, margin=0.02):
    """[(device, pair, v, base v)] of the pairs above stress.limit that the
    candidate raises by more than margin over the new stage's own worst."""
    out = []
    for k, (v, _) in s["stress"].items():
        b = base["stress"].get(k, (0.0, None))[0]
        if v > LIMIT and v > b + margin:
            out.append((*k, v, b))
    return sorted(out, key=lambda x: -x[2])


def write_table(path, allc, sums, gaps, runtime, quick, n_full, n_worst):
    base, ch = sums["base"], sums[CHOSEN]
    groups = list(GROUPS) + ["any other junction"]
    L = ["# The isolated wells' forward bias in the new driving stage", "",
         f"Written by `python3 studies/wells/study.py{' --quick' if quick else ''}` "
         f"({runtime}). Schematic level: frast_drvstage's derivation circuit (paths a, b, c = "
         f"{STRENGTH['a']}, {STRENGTH['b']}, {STRENGTH['c']}, hold MIMs x {MIM}) with every isolated p-well as the "
         "kit's isolbox at its drawn area (the study's docstring says how the slices' wells grow with strength), "
         "the kit's models at each MOS corner (cornerMOSlv.lib, cornerDIO.lib, cornerCAP.lib cap_typ). "
         f"Limit: stress.forward_limit = {FWD} V; no terminal pair above stress.limit = {LIMIT} V.", ""]
    # the verdict first
    chosen = allc[CHOSEN]
    meets = all(ch["groups"][g] is None or ch["groups"][g][0] <= FWD for g in groups)
    ok = all((ch["groups"][g] is None) or ch["groups"][g][0] + gaps.get(g, 0) <= FWD for g in groups)
    raised = added_stress(base, ch)
    proj = ", ".join(f"{g.split()[0]} {ch['groups'][g][0] + gaps[g]:.3f} V" for g in GROUPS)
    L += ["## What the drawing must change", "",
          f"Chosen: **{CHOSEN}**, {chosen.label} ({chosen.cost}): the best found, not a clean pass. At "
          "schematic level it "
          + ("meets the limit at every point" if meets else "does not meet the limit at every point")
          + f" (worst {max(x[0] for x in ch['groups'].values() if x):.3f} V); with today's schematic-to-layout "
          + ("gap added it meets it too." if ok else f"gap added it does not ({proj}). ")
          + ("It adds stress: " + "; ".join(f"{d} {p} {v:.3f} V (base {b:.3f} V)" for d, p, v, b in raised[:4])
             + ": the doubled GP3 hold (w8) keeps GP3 still while PAD and NP2 swing, so MP3's gate oxide "
             "takes the difference; MHP x 4 (w7) lowers GP3's forward bias less but takes stress off MP3 "
             "(see the table), and is the next candidate for the GP3 part, not run here in the combination."
             if raised else "It adds no stress beyond the new stage's own."), "",
          "The new stage itself (base) already puts "
          + ", ".join(f"{d} {p} {v:.3f} V" for v, d, p in sorted(
              ((v, d, p) for (d, p), (v, _) in base["stress"].items() if v > LIMIT and p == "GS"), reverse=True)[:4])
          + " above stress.limit at schematic level (today's stage: none): the derivation did not measure "
          "stress, and no well change here removes it.", "",
          "- frast_casbias: a MIM (cap_cmim, top plate NR, bottom plate PAD) of 40 fF between NR (the "
          "isolated p-well of MFN, MRN, MRN2) and PAD, over the devices like CGN3 and CGP3; NR's well stays as "
          "drawn (packing it, w1, is not enough: MRN2 | MFN | MRN in one Activ row of five 3 um fingers, "
          f"{row_length(5, D_L):.2f} x {3.0 + 2 * GATE_HEAD:.2f} um with the gate bars, in frast.isolation's ring "
          f"(nmosi.c {isolation.NMOSI_C} um, ring {isolation.RING_W} um, nBuLay {isolation.NBL_IN} um inside it) "
          "is the smallest the kit's rules draw, and the ring and nBuLay enclosure, not the devices, set its "
          "area).",
          f"- frast_casbias (or beside it in the stage): GP3's hold capacitance doubled to {2 * MIM} CGP3 units "
          "(CGP3 to VG2); MHP and the GP3 well unchanged.",
          "- frast_drvslice: a MIM of 5 fF per unit of strength between NN2 (MN3's isolated p-well and source) "
          "and PAD, over MN3 (m = s: 70, 20, 5 fF in paths a, b, c); MN3's well as drawn, grown along its row "
          "with the fingers.", "",
          "Figures are schematic; in brackets the projection after extraction: the figure plus today's gap "
          "(today's drawn stage after extraction less today's stage here, per well, in the calibration below). "
          "Bold: the projection above the limit.", ""]
    L += ["## Candidates", "",
          f"base and {CHOSEN}: every point ({n_full} runs each); the others at the runs where the new stage "
          f"(base) was worst for each well ({n_worst} runs).", "",
          "| cand | what | " + " | ".join(groups) + " | worst pair (V) | stress added: pairs above the limit and "
          "0.02 V above the new stage's (V) | cost |",
          "|---|---|" + "---|" * (len(groups) + 3)]
    for k, s in sums.items():
        c = allc[k]
        cells_ = [fmt_group(s["groups"][g], gaps.get(g)) for g in groups]
        v, w, (dev, pr) = s["worst_pair"]
        raised = added_stress(base, s) if k not in ("today", "base") else []
        L.append(f"| {k} | {c.label} | " + " | ".join(cells_) + f" | {dev} {pr} {v:.3f} | "
                 + (", ".join(f"{d} {p} {x:.3f} (base {b:.3f})" for d, p, x, b in raised[:3]) or "none")
                 + f" | {c.cost} |")
    L += ["", "## Calibration: today's stage here against the drawn stage", "",
          "| well | today's stage, post-layout | here | gap added to every candidate |", "|---|---|---|---|"]
    for g in GROUPS:
        t = sums["today"]["groups"][g]
        L.append(f"| {g} | {POST_LAYOUT_TODAY[g]:.3f} | {t[0]:.3f} ({t[2]}, {where_s(t[1])}) | {gaps[g]:+.3f} |")
    for k in FULL:
        s = sums[k]
        L += ["", f"## {k}: every junction above 0.1 V, and where", "", "| junction | forward bias (V) | where |",
              "|---|---|---|"]
        for j, (v, w) in sorted(s["fwd"].items(), key=lambda kv: -kv[1][0]):
            if v > 0.1:
                L.append(f"| {j} | {v:.3f} | {where_s(w)} |")
        L += ["", "Pairs above the limit:", ""]
        over = sorted(((v, w, d, p) for (d, p), (v, w) in s["stress"].items() if v > LIMIT), reverse=True)
        L += [f"- {d} {p}: {v:.3f} V ({where_s(w)})" for v, w, d, p in over] or ["- none"]
        if s["fails"]:
            L += ["", f"Runs that did not finish: {len(s['fails'])}"]
    Path(path).write_text("\n".join(L) + "\n")


def table_only(out):
    """The table again from sums.json (the summaries of the last full run)."""
    d = json.loads((RUN / "sums.json").read_text())
    allc = candidates()
    sums = {}
    for k, x in d["sums"].items():
        fwd = {j: (v, tuple(w)) for j, (v, w) in x["fwd"].items()}
        stress = {tuple(key.split("|")): (v, tuple(w)) for key, (v, w) in x["stress"].items()}
        res = [dict(fail=None, where=w, fwd={j: v}, stress={}) for j, (v, w) in fwd.items()] + \
              [dict(fail=None, where=w, fwd={}, stress={k2: v}) for k2, (v, w) in stress.items()]
        sums[k] = summarise(res)
    gaps = {g: POST_LAYOUT_TODAY[g] - sums["today"]["groups"][g][0] for g in GROUPS}
    m = d["meta"]
    write_table(out, allc, sums, gaps, m["runtime"], m["quick"], m["n_full"], m["n_worst"])
    print(f"wrote {out} from {RUN / 'sums.json'}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="three PVT points per mode")
    ap.add_argument("--out", default=str(HERE / "table.md"))
    ap.add_argument("--table-only", action="store_true",
                    help="rewrite the table from the last run's summaries (no simulation)")
    a = ap.parse_args()
    if a.table_only:
        return table_only(a.out)
    # the geometry must give the drawn wells at strength 1
    base = schematic_wells(SLICE)
    for dev, net in cells.module(SLICE).ISOLATED.items():
        got = device_ap(dev, 1)
        if abs(got[0] - base[net][0]) > 0.01 or abs(got[1] - base[net][1]) > 0.01:
            print(f"note: well {net} ({dev}): schematic a {base[net][0]:.3f} p {base[net][1]:.3f}, "
                  f"the geometry here a {got[0]:.3f} p {got[1]:.3f}; only the growth is taken from it")
    allc = candidates()
    t0 = time.time()
    full = [(*p, *k) for p in full_points(a.quick) for k in
            [(kind, paths, arg) for *_, kind, paths, arg in runs_of(allc["base"], True)[:8]]]
    sums = {"base": run_cand(allc["base"], full)}
    worst = worst_runs(sums["base"])
    print(f"base: {len(full)} runs, {time.time() - t0:.0f} s; worst runs {len(worst)}", flush=True)
    for k, c in allc.items():
        if k == "base":
            continue
        sums[k] = run_cand(c, full if k in FULL else worst)
        print(f"{k}: {time.time() - t0:.0f} s: " + "; ".join(
            f"{g.split()[0]} {x[0]:.3f}" for g, x in sums[k]["groups"].items() if x), flush=True)
    sums = {k: sums[k] for k in allc}
    gaps = {g: POST_LAYOUT_TODAY[g] - sums["today"]["groups"][g][0] for g in GROUPS}
    cpu = sum(r["tool_cpu"] for r in runner.LEDGER.values())
    n = sum(r["tool_runs"] for r in runner.LEDGER.values())
    runtime = f"{n} ngspice runs, one thread each, {cpu / 60:.0f} CPU-minutes"
    write_table(a.out, allc, sums, gaps, runtime, a.quick, len(full), len(worst))
    (RUN / "sums.json").write_text(json.dumps(
        {"meta": dict(runtime=runtime, quick=a.quick, n_full=len(full), n_worst=len(worst)),
         "sums": {k: {"fwd": {j: [v, list(w)] for j, (v, w) in s["fwd"].items()},
                      "stress": {f"{d}|{p}": [v, list(w)] for (d, p), (v, w) in s["stress"].items()}}
                  for k, s in sums.items()}}))
    print(f"wrote {a.out}: {runtime}, {(time.time() - t0) / 60:.1f} min")


if __name__ == "__main__":
    main()
