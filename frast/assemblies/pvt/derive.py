"""The detector capacitors C_N1, C_N2, C_P1, C_P2 from measured currents.

    python3 -m frast.assemblies.pvt.derive [--out DIR]

writes caps.toml (the chosen cap_cmim sizes, what the delay cells draw and
their schematics state) and derivation.md (the table) to frast/assemblies/pvt/, or to
DIR.  `make` and CI run it; a test compares CI's table with the committed one.

The paper: the 2×VDD output buffer paper, Section II-A,
equations (1)-(8), Fig. 2 and Table I.

Corners.  The N detector measures the nMOS, so its "slow" corners are those
with slow nMOS (cornerMOSlv.lib's ss and sf), "typical" tt, "fast" those
with fast nMOS (ff and fs); the P detector measures the pMOS: slow ss and
fs, fast ff and sf.  These classes are read from Table I as
reconstructed in table1.toml (NS = 1 marks an nMOS-slow corner, NF = 1 an
nMOS-fast one, PS and PF likewise), so no corner name is written here.

Currents.  Each delay cell's skewed inverter is simulated from its
hand-written schematic (every device of the cell, the MIM left out): with
IN active, VX is swept over the range it crosses (VDD to VN for an N cell,
0 to VP for a P cell) and the current it takes is read.  A linear capacitor
C crosses in t = C * dV / I_eff exactly when I_eff is the harmonic mean of
the current over the sweep, dV the swing (VDD - VN, or VP):
I_NS, I_NF (N-Delay Cells 1 and 2, discharging) and I_PS, I_PF (P-Delay
Cells 1 and 2, charging) are these means.  The cell's own capacitance on VX
(the long stacks' channels, the comparator's gate, the junctions) is
measured too: the time t0 the cell takes to cross without its MIM gives
C_par = I_eff * t0 / dV, so a MIM of C crosses in (C + C_par) * dV / I_eff.
VN and VP are the frast_pvtbias output at each corner.

Equations (2)-(4), as the paper writes them, ask the slow corner not to
reach VN = VDD/2 in half a clock period while the typical corner discharges
fully (VDD to 0) in it: (4) is I_NS(S) T/VDD <= C_N1 < I_NS(T) T/(2 VDD),
which needs I_NS(T) >= 2 I_NS(S).  This kit's corners are far closer (a
minimum nMOS's drive differs by about 1.15x between tt and sf, kit notes), so (4) is empty for any sizing; the script states it and uses the
criterion the comparator actually applies, the crossing of the reference
on both sides (4'):

    slow:    (C_N1 + C_par(S)) dV / I_NS(S) >= T/2    for every slow corner
    typical: (C_N1 + C_par(T)) dV / I_NS(T) <  T/2
    so  max_S [I_NS(S) T / (2 dV) - C_par(S)] <= C_N1 < I_NS(T) T / (2 dV) - C_par(T).

That range is narrow (the corners' spread); the skew ratio widens it: an
always-on fight device (MPF in frast_ndly, MNF in frast_pdly) subtracts a
current of the other polarity, which is large exactly where the measured
device is weak against it (sf for the N cell), so the mixed corners
move apart.  The long, narrow stacks keep the currents near 0.1 uA (small
capacitors: C = I T / (2 dV)), at the price of some spread (device length).

N-Delay Cell 2 works within the pulse of VNS, (5): D_NS(x) = T/2 -
t_NS(x), t_NS(x) = (C_N1 + C_par1(x)) dV / I_NS(x); by (6) and (7) the
typical corner must not cross within D_NS(T) and every fast one must
within its own D_NS(F):

    (8')  I_NF(T) D_NS(T) / dV - C_par2(T) <= C_N2 < min_F [I_NF(F) D_NS(F) / dV - C_par2(F)]

(the paper's (8) is the same with the full-swing times of (2)-(3) and
C_par = 0; it is reported too).  The P side is the mirror image (charging
from 0 to VP while Clk is low): C_P1 by (4'), C_P2 by (8').

Choice.  C_1 is the geometric middle of its range (equal ratio margin to
each end); C_2 likewise, where the range's lower end is above a quarter of
its upper one, else half the upper end (a typical corner that cannot cross
at any C_2 leaves only the fast side's margin).  Margins are stated at
cap_typ and over cap_cmim's own corners (cornerCAP.lib: every MIM scaled by
the same factor, measured here): a range narrower than that factor's spread
cannot hold at both cap corners, which the table says as a negative margin.
The MIM is square, w = l, solved from the kit's area and perimeter
capacitance (measured from two sizes) and rounded to 0.01 um.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ... import cells, kit, runner, spec
from . import CAPS, HERE, TABLE1

# the delay cells and what each one measures: (cell, side, current, capacitor)
CELLS = (("frast_ndly", "n", "I_NS", "C_N1"), ("frast_ndly2", "n", "I_NF", "C_N2"),
         ("frast_pdly", "p", "I_PS", "C_P1"), ("frast_pdly2", "p", "I_PF", "C_P2"))
BIAS = "frast_pvtbias"
SWEEP_POINTS = 121            # points of each DC sweep of VX
T0_STEP = 1e-9                # s: time step of the crossing transient without the MIM
T0_SPAN = 4000                # steps it runs (4 us: every corner's cell crosses in less)
MIM_TEST = (10.0, 20.0)       # um: the two square MIMs the kit's densities are measured on
GRID = 0.01                   # um: the MIM side is rounded to this


class DerivationError(RuntimeError):
    pass


def table1(path=TABLE1):
    """{corner: {NS, NF, PS, PF}} of Table I as reconstructed (table1.toml)."""
    data = tomllib.loads(Path(path).read_text())
    bits = ("NS", "NF", "PS", "PF")
    out = {}
    for corner, row in data["code"].items():
        if sorted(row) != sorted(bits) or any(v not in (0, 1) for v in row.values()):
            raise DerivationError(f"{path}: {corner} must give 0 or 1 for each of {bits}")
        out[corner] = {b: int(row[b]) for b in bits}
    return out


def classes(side, table=None):
    """{'slow': [...], 'typical': [...], 'fast': [...]} of one detector, from Table I."""
    table = table or table1()
    s, f = ("NS", "NF") if side == "n" else ("PS", "PF")
    out = {"slow": [], "typical": [], "fast": []}
    for corner, row in table.items():
        out["slow" if row[s] else "fast" if row[f] else "typical"].append(corner)
    if len(out["typical"]) != 1 or not out["slow"] or not out["fast"]:
        raise DerivationError(f"Table I gives the {side} detector {out}: it needs one typical "
                              f"corner and at least one slow and one fast")
    return out


# ---- the decks -------------------------------------------------------------

def _models(corner, temp, cap_corner=None):
    lines = [f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             f".temp {temp:g}"]
    if cap_corner:
        lines.insert(1, f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} {cap_corner}")
    return lines


def _control(body):
    return [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
            "set num_threads=1", *body, "quit", ".endc", ".end"]


def cell_body(cell):
    """The cell's schematic, flat, as top-level ngspice cards (kit devices as
    X cards) with its MIM left out."""
    flat = cells.flat_netlist(cell).splitlines()
    out = []
    for line in flat:
        f = line.split()
        if not f or f[0].startswith("*") or f[0].upper() in (".SUBCKT", ".ENDS"):
            continue
        if "cap_cmim" in f:
            continue
        out.append("X" + line if f[0][0] in "Mm" else line)
    return out


def _ngspice(deck, run_dir, name):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.spice").write_text("\n".join(deck) + "\n")
    r = runner.run(["ngspice", "-b", f"{name}.spice"], run_dir, f"{name}.log")
    return r.text(), r.log


def _value(text, name, log):
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not m:
        raise DerivationError(f"ngspice printed no {name}; see {log}")
    return float(m.group(1))


def vref(corner, temp, run_dir):
    """The bias cell's output (VN, VP) at a corner: its operating point."""
    vdd = spec.value("supply.vdd")
    deck = [f"* {BIAS} operating point", *_models(corner, temp), *cell_body(BIAS),
            f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
            *_control(["op", "print v(VREF)"])]
    text, log = _ngspice(deck, run_dir, f"vref_{corner}_{temp:g}")
    return _value(text, "v(vref)", log)


def _drive(cell, side, ref, vdd, vr):
    return [f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"V{ref} {ref} 0 {vr}"]


def i_eff(cell, side, corner, temp, vr, run_dir):
    """The harmonic mean of the skewed inverter's current over VX's crossing range."""
    vdd = spec.value("supply.vdd")
    ref = cells.ports(cell)[1]
    lo, hi = (vr, vdd) if side == "n" else (0.0, vr)
    step = (hi - lo) / (SWEEP_POINTS - 1)
    deck = [f"* {cell}: the skewed inverter's current, VX swept", *_models(corner, temp),
            *cell_body(cell), *_drive(cell, side, ref, vdd, vr),
            f"VIN IN 0 {vdd if side == 'n' else 0.0}", f"VXS VX 0 {hi}",
            *_control([f"dc VXS {lo:.6g} {hi:.6g} {step:.6g}",
                       "let ieff = 1 / mean(1 / abs(i(VXS)))", "print ieff"])]
    text, log = _ngspice(deck, run_dir, f"ieff_{cell}_{corner}_{temp:g}")
    return _value(text, "ieff", log)


def t_cross(cell, side, corner, temp, vr, run_dir):
    """The time the cell takes, from its reset state, from its input edge to
    VX crossing the reference, with no MIM on VX."""
    vdd = spec.value("supply.vdd")
    ref = cells.ports(cell)[1]
    edge = spec.value("detector.clock_edge")
    on, off = (vdd, 0.0) if side == "n" else (0.0, vdd)
    t_edge = 100 * T0_STEP
    deck = [f"* {cell}: crossing time without its MIM", *_models(corner, temp),
            *cell_body(cell), *_drive(cell, side, ref, vdd, vr),
            f"VIN IN 0 PWL(0 {off} {t_edge:.4e} {off} {t_edge + edge:.4e} {on})",
            *_control([f"tran {T0_STEP:.3e} {T0_SPAN * T0_STEP:.4e} 0 {T0_STEP:.3e}",
                       f"meas tran t0 TRIG v(IN) VAL={vdd / 2} {'RISE' if side == 'n' else 'FALL'}=1 "
                       f"TARG v(VX) VAL={vr} {'FALL' if side == 'n' else 'RISE'}=1",
                       "print t0"])]
    text, log = _ngspice(deck, run_dir, f"t0_{cell}_{corner}_{temp:g}")
    return _value(text, "t0", log)


def mim_farads(w, l, cap_corner, run_dir):
    """A cap_cmim's capacitance at a cap corner: a 1 V/us ramp, C = i / (dv/dt)."""
    deck = [f"* cap_cmim {w} x {l} um at {cap_corner}",
            f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} {cap_corner}",
            f"XC A 0 cap_cmim w={w}u l={l}u", "VA A 0 PWL(0 0 1u 1)",
            *_control(["tran 10n 1u", "meas tran ic AVG i(VA) FROM=0.5u TO=0.9u", "print ic"])]
    text, log = _ngspice(deck, run_dir, f"mim_{w:g}_{l:g}_{cap_corner}")
    return abs(_value(text, "ic", log)) / 1e6


# ---- the equations ---------------------------------------------------------

def ranges(m, T, cap_k=1.0):
    """The (4') and (8') ranges of one detector's two MIMs from measurements
    m (per corner: I1, I2, Cpar1, Cpar2, dV), with every MIM scaled by cap_k
    (a cap corner): returns dict with lo1, hi1 and, for a given C1, a
    function c2_range(C1) -> (lo2, hi2)."""
    cl = m["classes"]
    t_, = cl["typical"]
    half = T / 2
    lo1 = max(m[c]["I1"] * half / m[c]["dV"] - m[c]["Cpar1"] for c in cl["slow"]) / cap_k
    hi1 = (m[t_]["I1"] * half / m[t_]["dV"] - m[t_]["Cpar1"]) / cap_k

    def window(c, C1):
        return half - (cap_k * C1 + m[c]["Cpar1"]) * m[c]["dV"] / m[c]["I1"]

    def c2_range(C1):
        lo2 = (m[t_]["I2"] * window(t_, C1) / m[t_]["dV"] - m[t_]["Cpar2"]) / cap_k
        hi2 = min(m[c]["I2"] * window(c, C1) / m[c]["dV"] - m[c]["Cpar2"] for c in cl["fast"]) / cap_k
        return lo2, hi2
    return dict(lo1=lo1, hi1=hi1, c2_range=c2_range)


def paper_ranges(m, T, vdd, C1):
    """The paper's (4) and (8) as written (full-swing times, no C_par); (8)
    evaluated at the chosen C1 (its own (4) range being empty)."""
    cl = m["classes"]
    t_, = cl["typical"]
    lo1 = max(m[c]["I1"] for c in cl["slow"]) * T / vdd
    hi1 = m[t_]["I1"] * T / (2 * vdd)
    fast1 = min(m[c]["I1"] for c in cl["fast"])
    lo2 = m[t_]["I2"] * (T / vdd - C1 / fast1)
    hi2 = min(m[c]["I2"] for c in cl["fast"]) / 2 * (T / vdd - C1 / m[t_]["I1"])
    return lo1, hi1, lo2, hi2


def choose(lo, hi):
    """The geometric middle of [lo, hi); where lo is at or below a quarter of
    hi, half of hi."""
    if hi <= 0 or hi <= lo:
        raise DerivationError(f"empty range [{lo:.4g}, {hi:.4g})")
    return math.sqrt(lo * hi) if lo > hi / 4 else hi / 2


def margins(C, lo, hi):
    """(to the lower end, to the upper end) as fractions of C: positive inside."""
    return (C - lo) / C, (hi - C) / C


def check(table):
    """Every chosen capacitance against its ranges, at cap_typ and at each
    cap corner; [miss, ...] (empty: every capacitor inside its range)."""
    out = []
    for name, row in table["cap"].items():
        for k, (lo, hi) in row["range"].items():
            C = row["mim"]
            if not lo <= C < hi:
                out.append(f"{name} = {C * 1e15:.1f} fF is outside its range at {k}: "
                           f"[{lo * 1e15:.1f}, {hi * 1e15:.1f}) fF")
    return out


def mim_side(C, area, peri):
    """The side w = l (um) of a square MIM of C farads: area w^2 + peri 4 w."""
    w = (-4 * peri + math.sqrt(16 * peri ** 2 + 4 * area * C)) / (2 * area)
    return round(round(w / GRID) * GRID, 2)


# ---- the run ---------------------------------------------------------------

def measure(run_dir):
    vdd = spec.value("supply.vdd")
    corners = spec.value("pvt.mos_corners")
    temps = spec.value("pvt.temperatures")
    t_nom = spec.value("pvt.nominal_temperature")
    run_dir = Path(run_dir)
    points = [(c, t) for t in temps for c in corners]
    # the runs side by side in the one pool (runner.fanout)
    vr = dict(zip(points, runner.fanout(lambda p: vref(p[0], p[1], run_dir / "vref"), points)))
    todo = [(cell, side, c, t) for cell, side, *_ in CELLS for c, t in points]
    cur = dict(zip(todo, runner.fanout(lambda a: i_eff(*a, vr[a[2], a[3]], run_dir / "ieff"), todo)))
    t0s = [(cell, side, c, t_nom) for cell, side, *_ in CELLS for c in corners]
    t0 = dict(zip(t0s, runner.fanout(lambda a: t_cross(*a, vr[a[2], a[3]], run_dir / "t0"), t0s)))
    caps = [(w, k) for w in MIM_TEST for k in spec.value("pvt.cap_corners")]
    mim = dict(zip(caps, runner.fanout(lambda a: mim_farads(a[0], a[0], a[1], run_dir / "mim"), caps)))
    return vr, cur, t0, mim


def derive(run_dir):
    vdd = spec.value("supply.vdd")
    T = 1 / spec.value("detector.clock")
    t_nom = spec.value("pvt.nominal_temperature")
    corners = spec.value("pvt.mos_corners")
    cap_corners = spec.value("pvt.cap_corners")
    vr, cur, t0, mim = measure(run_dir)
    # the kit's MIM densities from the two test sizes at cap_typ
    (a, b), typ = MIM_TEST, cap_corners[0]
    peri = (mim[b, typ] * a * a - mim[a, typ] * b * b) / (4 * b * a * a - 4 * a * b * b)
    area = (mim[a, typ] - 4 * a * peri) / (a * a)
    cap_k = {k: mim[b, k] / mim[b, typ] for k in cap_corners}
    table = {"clock_period": T, "mim_area": area, "mim_perimeter": peri, "cap_k": cap_k,
             "current": {}, "cpar": {}, "vref": {f"{c} {t:g}": v for (c, t), v in vr.items()},
             "cap": {}, "paper": {}, "classes": {}}
    for cell, side, cname, _ in CELLS:
        for (cl, sd, c, t), v in cur.items():
            if cl == cell:
                table["current"][f"{cname} {c} {t:g}"] = v
    for side, (c1cell, c2cell) in (("n", ("frast_ndly", "frast_ndly2")), ("p", ("frast_pdly", "frast_pdly2"))):
        names = [x for x in CELLS if x[1] == side]
        (_, _, i1, C1n), (_, _, i2, C2n) = names
        cl = classes(side)
        table["classes"][side] = cl
        m = {"classes": cl}
        for c in corners:
            v = vr[c, t_nom]
            dv = vdd - v if side == "n" else v
            I1, I2 = cur[c1cell, side, c, t_nom], cur[c2cell, side, c, t_nom]
            m[c] = dict(I1=I1, I2=I2, dV=dv, Cpar1=I1 * t0[c1cell, side, c, t_nom] / dv,
                        Cpar2=I2 * t0[c2cell, side, c, t_nom] / dv)
            table["cpar"][f"{C1n} {c}"] = m[c]["Cpar1"]
            table["cpar"][f"{C2n} {c}"] = m[c]["Cpar2"]
        r = {k: ranges(m, T, kk) for k, kk in cap_k.items()}
        C1 = choose(r[typ]["lo1"], r[typ]["hi1"])
        w1 = mim_side(C1, area, peri)
        C1 = area * w1 * w1 + 4 * peri * w1          # as drawn
        lo2, hi2 = r[typ]["c2_range"](C1)
        C2 = choose(lo2, hi2)
        w2 = mim_side(C2, area, peri)
        C2 = area * w2 * w2 + 4 * peri * w2
        plo1, phi1, plo2, phi2 = paper_ranges(m, T, vdd, C1)
        table["paper"][C1n] = (plo1, phi1)
        table["paper"][C2n] = (plo2, phi2)
        table["cap"][C1n] = dict(w=w1, l=w1, mim=C1, target=choose(r[typ]["lo1"], r[typ]["hi1"]),
                                 range={k: (r[k]["lo1"], r[k]["hi1"]) for k in cap_corners})
        table["cap"][C2n] = dict(w=w2, l=w2, mim=C2,
                                 range={k: r[k]["c2_range"](C1) for k in cap_corners})
    return table


# ---- the outputs ------------------------------------------------------------

def write_toml(table, path):
    """caps.toml: the chosen MIMs (what the cells draw) and the ranges."""
    lines = ["# The PVT detectors' MIM capacitors, derived from measured currents.",
             "# Written by python3 -m frast.assemblies.pvt.derive (frast/assemblies/pvt/derive.py says how);",
             "# the delay cells draw these sizes (frast.assemblies.pvt.caps), their schematics",
             "# state them, and CI regenerates this file and compares.", ""]
    for name, c in table["cap"].items():
        lines += [f"[cap.{name}]", f"w = {c['w']:.2f}", f"l = {c['l']:.2f}",
                  f"farads = {c['mim']:.4e}"]
        for k, (lo, hi) in c["range"].items():
            lines.append(f"range_{k} = [{lo:.4e}, {hi:.4e}]")
        lines.append("")
    lines += ["[current]", "# A: each delay cell's skewed-inverter current (harmonic mean over its swing)"]
    lines += [f'"{k}" = {v:.4e}' for k, v in table["current"].items()]
    lines += ["", "[cpar]", "# F: each delay cell's own capacitance on VX, from its crossing time without the MIM"]
    lines += [f'"{k}" = {v:.4e}' for k, v in table["cpar"].items()]
    lines += ["", "[vref]", "# V: frast_pvtbias's output"]
    lines += [f'"{k}" = {v:.4f}' for k, v in table["vref"].items()]
    lines += ["", "[mim]", f"area = {table['mim_area']:.4e}      # F/um2 at cap_typ",
              f"perimeter = {table['mim_perimeter']:.4e} # F/um"]
    lines += [f"k_{k} = {v:.4f}" for k, v in table["cap_k"].items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_md(table, path):
    T = table["clock_period"]
    typ = next(iter(table["cap_k"]))
    t_nom = spec.value("pvt.nominal_temperature")
    out = ["# The PVT detectors' capacitors", "",
           "Written by `python3 -m frast.assemblies.pvt.derive` (its docstring gives the derivation).",
           f"T_Clk = {T * 1e6:g} us; currents are harmonic means over each cell's swing; "
           f"C_par is the cell's own capacitance on VX.", ""]
    out += ["## The paper's (4) and (8), as written", "",
            "| capacitor | lower end | upper end | |", "|---|---|---|---|"]
    for name, (lo, hi) in table["paper"].items():
        verdict = "empty" if hi <= lo else "non-empty"
        out.append(f"| {name} | {lo * 1e15:.1f} fF | {hi * 1e15:.1f} fF | {verdict} |")
    for side, (cur, cap) in (("n", ("I_NS", "C_N1")), ("p", ("I_PS", "C_P1"))):
        cl = table["classes"][side]
        i_typ = table["current"][f"{cur} {cl['typical'][0]} {t_nom:g}"]
        slow = max(table["current"][f"{cur} {c} {t_nom:g}"] for c in cl["slow"])
        lo, hi = table["paper"][cap]
        if hi <= lo:
            out += ["", f"{cap}: (4) is empty. It needs {cur}(T) >= 2 {cur}(S); measured "
                    f"{i_typ / slow:.2f}. No skew ratio or device length gives this kit's corners a "
                    "factor 2, so the cells are sized by the criterion the comparator applies, "
                    "(4') and (8') below, with the skew ratio (the fight stack) and long stacks "
                    "(small currents, small MIMs)."]
    out += ["", "## Chosen (crossing criterion (4') and (8'))", "",
            "| capacitor | MIM w x l | C (MIM) | range at " + " | range at ".join(table["cap_k"]) +
            " | margin at " + typ + " (low, high) |",
            "|---|---|---|" + "---|" * (len(table["cap_k"]) + 1)]
    for name, c in table["cap"].items():
        lo, hi = c["range"][typ]
        ml, mh = margins(c["mim"], lo, hi)
        out.append(f"| {name} | {c['w']:.2f} x {c['l']:.2f} um | {c['mim'] * 1e15:.1f} fF | " +
                   " | ".join(f"[{a * 1e15:.1f}, {b * 1e15:.1f}) fF" for a, b in c["range"].values()) +
                   f" | {ml * 100:+.1f} %, {mh * 100:+.1f} % |")
    area = sum(c["w"] * c["l"] for c in table["cap"].values())
    out += ["", f"Total MIM area: {area:.0f} um2 (the four capacitors).", "",
            f"cap_cmim corners scale every MIM by " +
            ", ".join(f"{k} {v:.3f}" for k, v in table["cap_k"].items()) + ".", ""]
    out += ["## Currents", "", "| current | corner | " + " | ".join(f"{t:g} C" for t in spec.value("pvt.temperatures")) +
            " | relative to the typical corner at " + f"{t_nom:g} C |", "|---|---|" + "---|" * (len(spec.value('pvt.temperatures')) + 1)]
    # written as rows of (current, corner)
    keys = {}
    for k, v in table["current"].items():
        name, c, t = k.split()
        keys.setdefault((name, c), {})[t] = v
    for (name, c), vals in keys.items():
        ref_key = f"{name} {table['classes']['n' if 'N' in name else 'p']['typical'][0]} {t_nom:g}"
        ref = table["current"][ref_key]
        out.append(f"| {name} | {c} | " + " | ".join(f"{vals[f'{t:g}'] * 1e9:.1f} nA" for t in spec.value("pvt.temperatures")) +
                   " | " + ", ".join(f"{vals[f'{t:g}'] / ref:.2f}" for t in spec.value("pvt.temperatures")) + " |")
    Path(path).write_text("\n".join(out) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=HERE, help="where caps.toml and derivation.md go")
    a = ap.parse_args(argv)
    try:
        kit.check()
        table = derive(runner.BUILD / "pvt" / "derive")
    except kit.NoKit as e:
        print(f"error: {e}")
        return 2
    a.out.mkdir(parents=True, exist_ok=True)
    write_toml(table, a.out / CAPS.name)
    write_md(table, a.out / "derivation.md")
    for miss in check(table):
        print(f"derivation: {miss}")
    print(f"frast.assemblies.pvt.derive: wrote {a.out / CAPS.name} and {a.out / 'derivation.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
