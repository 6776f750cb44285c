#!/usr/bin/env python3
"""Schematic-level study of the Vg1 generator (issue 17): frast_vg1ls, three
level shifters Vg1a/b/c from Pa/Pb/Pc (2xVDD output buffer paper, Section
II-D, 3), Fig. 7), built for this project's driving stage.

Run from the repo root:

    python3 studies/vg1ls/study.py --stage-pex PATH [--quick]

The candidate is the hand-written schematic studies/vg1ls/vg1ls.cir, simulated
as it stands (M cards become the kit's subcircuit instances).  Its load is the
extracted driving stage (frast_drvstage's kpex netlist, given by --stage-pex;
default build/frast_drvstage/pex/frast_drvstage_pex.spice): each output drives
its slice's IN1, every other stage input is driven as the stage's own module
says (frast/cells/frast_drvstage/cell.py: levels(), HELD, power_up()), VG2 and
V09 are ideal sources at their levels, PAD carries the light load (load.pad).
The shifters have supply sources of their own (IOVDD_LS, VDD_LS, VG2_LS,
V09_LS, at the stage's levels), so their static currents are theirs alone.

Benches (decks like the project's: the kit's cornerMOSlv/cornerDIO sections,
the PSP OSDI module, one thread, option trtol/chgtol and tran with bench.tmax;
every transient starts from the operating point found first without the
isolated wells' diodes, as frast/signoff/sim.py's op_hint):

  dc      the operating point at VDDIO 1.08, 1.2, 1.32 (1xVDD) and 2.16, 2.4,
          2.64 V (2xVDD; VG2 = VDDIO - VDD), every MOS corner and temperature,
          with every Px at 0 (the stage's PD) and at 1 (PU): each output's
          level against VG2's and VDDIO's (within supply.tolerance x VDD);
  held    every ordered pair of the stage's drive states PU, PD, PU1, PD1, as
          the stage's held-state bench schedules it (lead, break, make
          bench.bbm_steps later, hold), at VDDIO 1.2, 2.4 and 2.64 V (gated)
          and 1.32 and 2.16 V (reported), every corner and temperature: the
          largest |V| of every terminal pair of every device of the shifters
          and the largest forward bias of every junction (each MOS drain and
          source into its bulk, each isolated p-well into its ring, the
          substrate into the ring, each NWell into the substrate), the
          settled start, the outputs' levels at both ends, the static
          currents of the start state (its operating point);
  timing  from the held runs PD>PU (every Px rises) and PU>PD (every Px falls)
          at mos_tt and mos_ss, 27 C, VDDIO 1.2 and 2.4 V: each output's 50 %
          delay (Px's 50 % to Vg1x's mid-swing) and 10-90 % slew of its swing
          VG2..VDDIO;
  powerup VDD first, then VDDIO ramped 0 -> 2.4 V in 10 ns and in 10 us;
          VDDIO first (reported); VG2 = clamp(VDDIO - VDD, 0, VDD), V09 = VDD
          (the stage's power_up()), every Px at 0 (the core holds its outputs
          low); every corner and temperature: stress and forward bias, and
          where each output ends.

Runs are planned first (each run's deck and its case, case.json, from which
studies/vg1ls/remeasure.py rebuilds it alone), then simulated in a pool of
as many ngspice processes as the process may use cores.  The table goes to
studies/vg1ls/table.md, the figures and where each came from to
studies/vg1ls/figures.json; decks, logs and waveforms stay in the run folder
(--run, default /work/runs/vg1/study), never in the repo.
"""
import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import kit, runner, spec  # noqa: E402
from frast.cells.frast_drvstage import cell as stage  # noqa: E402
from frast.signoff.held import cross  # noqa: E402 (a level's first crossing, as the benches find it)

CIR = HERE / "vg1ls.cir"
TOP = "frast_vg1ls"
PATHS = ("a", "b", "c")
# the spec's numbers this study uses (frast.spec reads spec.toml)
S = spec.value
VDD, TOL, MODES = S("supply.vdd"), S("supply.tolerance"), S("supply.vddio_modes")   # modes: 2.4, 1.2
LIMIT, FWD = S("stress.limit"), S("stress.forward_limit")
STEP, EDGE, SETTLE = S("bench.step"), S("bench.input_edge"), S("tolerance.settle_v")
LEAD, GAP, HOLD = (S(f"bench.{k}_steps") * STEP for k in ("lead", "bbm", "hold"))
CORNERS, TEMPS = S("pvt.mos_corners"), S("pvt.temperatures")
T_NOM, TIMING = S("pvt.nominal_temperature"), S("pvt.timing_corners")
TOP_MODE = max(MODES)
PAD_LOAD = spec.value("load.pad")
DC_VDDIO = sorted({round(m * (1 + s * TOL), 6) for m in MODES for s in (-1, 0, 1)})
HELD_GATED = sorted({*MODES, round(TOP_MODE * (1 + TOL), 6)})       # 1.2, 2.4, 2.64
HELD_REPORTED = sorted({round(min(MODES) * (1 + TOL), 6), round(TOP_MODE * (1 - TOL), 6)})  # 1.32, 2.16
STATES = ("PU", "PD", "PU1", "PD1")                  # the stage's drive states
PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")
SUPPLY_PINS = ("IOVDD", "VDD", "VG2", "V09")         # the shifters' own supply sources (<pin>_LS)


def two_x(vddio):
    """The 2xVDD mode: VDDIO nearer 2 VDD than VDD."""
    return vddio > 1.5 * VDD


def vg2_of(vddio):
    return vddio - VDD if two_x(vddio) else 0.0


# ---------------------------------------------------------------------------
# The netlists
# ---------------------------------------------------------------------------
def subckts(text):
    """{name: (ports, [card fields])} of a netlist (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)\n(.*?)^\.ENDS", text, re.S | re.M | re.I):
        cards = [ln.split() for ln in m.group(3).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
        out[m.group(1)] = (m.group(2).split(), cards)
    return out


def flatten(subs, name, conn, path, devs, isos):
    """Expand instance `path` of subcircuit `name` (conn: its port -> the
    parent's node): every MOS as (path.name, kind, {D,G,S,B: node}) and every
    isolbox as (path.name, p-well, ring, substrate), with ngspice's node names
    (an inner node of x1 in xls is xls.x1.node, lower case)."""
    ports, cards = subs[name]
    node = lambda n: conn.get(n, f"{path}.{n}".lower())
    for f in cards:
        if f[0][0] in "Mm":
            devs.append((f"{path}.{f[0]}", "n" if "nmos" in f[5] else "p", dict(zip("DGSB", map(node, f[1:5])))))
        elif f[0][0] in "Xx" and len(f) > 4 and f[4] == "isolbox":
            isos.append((f"{path}.{f[0]}", node(f[1]), node(f[2]), node(f[3])))
        elif f[0][0] in "Xx":
            sub = next(x for x in f[1:] if x in subs)
            nets = f[1:f.index(sub)]
            flatten(subs, sub, dict(zip(subs[sub][0], map(node, nets))), f"{path}.{f[0]}".lower(), devs, isos)


def ls_instance():
    """The shifters' instance line (XLS), its port map and its flat devices."""
    subs = subckts(CIR.read_text())
    ports = subs[TOP][0]
    top = {"Pa": "pa", "Pb": "pb", "Pc": "pc", "Vg1a": "in1_a", "Vg1b": "in1_b", "Vg1c": "in1_c",
           "VG2": "vg2_ls", "V09": "v09_ls", "VDD": "vdd_ls", "IOVDD": "iovdd_ls", "IOVSS": "iovss"}
    devs, isos = [], []
    flatten(subs, TOP, top, "xls", devs, isos)
    return "XLS " + " ".join(top[p] for p in ports) + f" {TOP}", devs, isos


def junctions(devs, isos):
    """[(name, p node, n node)]: each MOS drain and source into its bulk, each
    NWell into the substrate, each isolated p-well into its ring and the
    substrate into the ring (forward when V(p) > V(n))."""
    out = []
    for name, k, t in devs:
        if k == "n":
            out += [(f"{name} DB", t["B"], t["D"]), (f"{name} SB", t["B"], t["S"])]
        else:
            out += [(f"{name} DB", t["D"], t["B"]), (f"{name} SB", t["S"], t["B"])]
    for b in sorted({t["B"] for _, k, t in devs if k == "p"}):
        out.append((f"NWell {b} SUB-NW", "iovss", b))
    for name, pw, ring, sub in isos:
        out += [(f"{name} PW-NW", pw, ring), (f"{name} SUB-NW", sub, ring)]
    return out


def stage_text(pex):
    """The extracted stage's subcircuit text and its ports (continuations joined)."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    m = re.search(r"^\.SUBCKT\s+frast_drvstage\s+([^\n]*)\n.*?^\.ENDS[^\n]*$", text, re.S | re.M | re.I)
    if not m:
        raise SystemExit(f"{pex}: no .SUBCKT frast_drvstage ... .ENDS")
    return m.group(0), m.group(1).split()


def cdl_load():
    """The power-up runs' load: each slice's VG1 predriver as its CDL states it
    (MD1P, MD1N, MD1R, MD1R's isolated p-well X1, MD1N's on VG2) on IN1_x, and
    MP1 as a MOS capacitor on VG1_x (drain and source on IOVDD)."""
    out = ["* the slices' VG1 predrivers (their CDLs), each on its IN1_x"]
    for p, cellname in zip(PATHS, ("frast_drvslice", "frast_drvslice_b", "frast_drvslice_c")):
        cards = subckts((ROOT / "frast/cells" / cellname / f"{cellname}.cdl").read_text())[cellname][1]
        dev = {f[0]: f for f in cards if f[0][0] in "Mm"}
        net = lambda n: {"IN1": f"IN1_{p}", "VG1": f"VG1_{p}", "X1": f"X1_{p}"}.get(n, n)
        for d in ("MD1P", "MD1N", "MD1R"):
            f = dev[d]
            out.append(f"X{d}_{p} " + " ".join(net(n) for n in f[1:5]) + " " + " ".join(f[5:]))
        mp1 = dev["MP1"]
        out.append(f"XMP1_{p} IOVDD VG1_{p} IOVDD IOVDD " + " ".join(mp1[5:]))
        out.append(f"XISOX1_{p} X1_{p} IOVDD IOVSS isolbox l=3u w=3u")
    out.append("XISOVG2 VG2 IOVDD IOVSS isolbox l=5u w=5u")
    return "\n".join(out)


def sim_text(text):
    """The kit's MOS models are subcircuits: M cards become X cards."""
    return re.sub(r"^M", "XM", text, flags=re.M)


# ---------------------------------------------------------------------------
# Sources and schedules
# ---------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def ramp(changes, start):
    """PWL points of a source from `start`, ramping in EDGE to each (t, v)."""
    pts, v0 = [(0.0, start)], start
    for t, v in sorted(changes):
        if v != v0:
            pts += [(t, v0), (t + EDGE, v)]
            v0 = v
    return pts


def inputs(state):
    """{channel: logic level} of a stage drive state: Px for the shifters
    (Px = the stage's IN1_x) and the stage's IN4_x."""
    s = stage.HELD[state]
    return {**{f"P{p}": s[f"IN1_{p}"] for p in PATHS}, **{f"IN4_{p}": s[f"IN4_{p}"] for p in PATHS}}


def turns_off(ch, level):
    """Whether a change of ch to level turns a path off (breaks): Px falling
    (pull-up off) or IN4_x rising (pull-down off)."""
    return (level == 0) if ch.startswith("P") else (level == 1)


def transition(a, b):
    """The events of A>B as the stage's bench orders them: the changes that
    turn a path off first, those that turn one on bench.bbm_steps later."""
    ia, ib = inputs(a), inputs(b)
    changed = {k: v for k, v in ib.items() if ia[k] != v}
    brk = {k: v for k, v in changed.items() if turns_off(k, v)}
    mk = {k: v for k, v in changed.items() if not turns_off(k, v)}
    phases = [p for p in (brk, mk) if p]
    events = [(LEAD + i * GAP, ch, v) for i, p in enumerate(phases) for ch, v in p.items()]
    return dict(name=f"{a}>{b}", start=a, end=b, begin=ia, events=events,
                t_end=LEAD + (len(phases) - 1) * GAP + HOLD)


def levels(vddio):
    """Volts of logic 0 and 1 of each channel: Px from the core (0/VDD), the
    stage's IN4 as its levels() gives them."""
    lv = stage.levels(vddio)
    return {**{f"P{p}": (0.0, VDD) for p in PATHS}, **{f"IN4_{p}": lv[f"IN4_{p}"] for p in PATHS}}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def head(case, title):
    return [f"* vg1ls study {title}: VDDIO={case['vddio']:g} V, {case['corner']}, {case['temp']:g} C",
            f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {case['corner']}",
            f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(case['corner'])}",
            f".temp {case['temp']:g}"]


def circuit(case, ctx):
    """The circuit lines: the shifters, the extracted stage, supplies (as PWL
    where the case gives waveforms), inputs, the PAD load."""
    vddio, vg2 = case["vddio"], vg2_of(case["vddio"])
    xls, _, _ = ls_instance()
    lines = [sim_text(CIR.read_text()), xls]
    if case.get("load") == "cdl":
        lines.append(cdl_load())
    else:
        lines += [ctx["stage"], "XST " + " ".join(ctx["stage_ports"]) + " frast_drvstage", f"CLOAD PAD 0 {PAD_LOAD:g}"]
    rails = {"IOVDD": vddio, "VDD": VDD, "VG2": vg2, "V09": VDD}
    wave = case.get("pwl", {})
    for pin, v in rails.items():
        for net in (pin, f"{pin}_LS"):
            src = pwl(wave[pin]) if pin in wave else f"{v:g}"
            lines.append(f"V{net} {net} 0 {src}")
    lines.append("VIOVSS IOVSS 0 0")
    if "pwl" in case:
        for ch in (*(f"P{p}" for p in PATHS), *(f"IN4_{p}" for p in PATHS)):
            lines.append(f"V{ch} {ch} 0 {pwl(wave[ch])}")
    else:
        lv = levels(vddio)
        for ch in (*(f"P{p}" for p in PATHS), *(f"IN4_{p}" for p in PATHS)):
            changes = [(t, lv[ch][v]) for t, c, v in case["events"] if c == ch]
            lines.append(f"V{ch} {ch} 0 {pwl(ramp(changes, lv[ch][case['begin'][ch]]))}")
    return lines


def currents():
    return [f"V{p}_LS" for p in SUPPLY_PINS]


def tran_deck(case, ctx, nodes):
    unit = case.get("step", STEP)
    tmax = max(spec.value("bench.tmax"), unit)
    lines = head(case, case["name"]) + circuit(case, ctx)
    lines += [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
              f"option trtol={spec.value('bench.trtol'):g} chgtol={spec.value('bench.chgtol'):g}",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {unit:.3e} {case['t_end']:.6e} 0 {tmax:.3e}",
              "wrdata wave.txt " + " ".join(f"v({n})" for n in nodes) + " " + " ".join(f"i({c})" for c in currents()),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(case, ctx, wells=True):
    """An operating-point deck of the case's circuit at t = 0 (every PWL at
    its first value); without the isolated wells' diodes where wells is
    False (the hint the held runs start from)."""
    lines = head(case, case["name"] + " operating point") + circuit(case, ctx)
    text = "\n".join(lines)
    text = re.sub(r"PWL\((\S+) ([^\s)]+)[^)\n]*\)", r"\2", text)
    if not wells:
        text = re.sub(r"^(X\S+ \S+ \S+ \S+ isolbox.*)$", r"*\1", text, flags=re.M)
    ctl = [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
           "op", "print all", "quit", ".endc", ".end"]
    return text + "\n" + "\n".join(ctl) + "\n"


def ngspice(deck, d, name):
    (d / f"{name}.spice").write_text(deck)
    with open(d / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    return (d / f"{name}.log").read_text(errors="replace")


def op_values(log):
    """{name: value} of an operating point's print-out: node voltages by name,
    source currents as <source>#branch (lower case)."""
    return {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\S+) = (\S+)$", log, re.M)
            if not m.group(1).startswith(("i(", "@")) and "#" not in m.group(1).replace("#branch", "")}


# ---------------------------------------------------------------------------
# Planning and running
# ---------------------------------------------------------------------------
def pvt(modes):
    return [(m, c, t) for m in modes for c in CORNERS for t in TEMPS]


def tag(m, c, t):
    return f"{m:g}V_{c}_{t:g}C"


def plan(quick):
    """Every run: (kind, case)."""
    out = []
    temps = (T_NOM,) if quick else TEMPS
    for m in DC_VDDIO:
        for c in CORNERS:
            for t in temps:
                for s in ("PD", "PU"):
                    out.append(("dc", dict(name=f"dc_{tag(m, c, t)}_{s}", vddio=m, corner=c, temp=t,
                                           begin=inputs(s), events=[], state=s)))
    for m in HELD_GATED + HELD_REPORTED:
        for c in CORNERS:
            for t in temps:
                for a in STATES:
                    for b in STATES:
                        if a != b:
                            tr = transition(a, b)
                            out.append(("held", dict(tr, name=f"held_{tag(m, c, t)}_{a}-{b}", transition=tr["name"],
                                                     vddio=m, corner=c, temp=t, gated=m in HELD_GATED)))
    for c in CORNERS:
        for t in temps:
            for first in ("VDD", "VDDIO"):
                for rp in spec.value("supply.power_up_ramps"):
                    out.append(("powerup", power_up_case(c, t, first, rp)))
    return out


def power_up_case(corner, temp, first, rp):
    """The stage's power-up bench's schedule (frast/signoff/held.py
    power_up_case): lead at 0 V, the first supply's ramp, a hold, the other's
    ramp, a hold; the step the bench's or the ramp over bench.power_up_steps.
    VG2 and V09 follow the stage's power_up(); every Px stays 0."""
    step = max(STEP, rp / spec.value("bench.power_up_steps"))
    t0 = spec.value("bench.lead_steps") * step
    hold = spec.value("bench.hold_steps") * step
    t1 = t0 + rp + hold
    t_end = t1 + rp + hold
    start = {"VDD": t0 if first == "VDD" else t1, "IOVDD": t0 if first == "VDDIO" else t1}
    top = {"VDD": VDD, "IOVDD": TOP_MODE}
    sup = lambda r: (lambda t: top[r] * min(max((t - start[r]) / rp, 0.0), 1.0))
    n = spec.value("bench.power_up_samples")
    times = sorted({0.0, t_end} | {a + rp * k / n for a in (t0, t1) for k in range(n + 1)})
    wave = {r: [(t, sup(r)(t)) for t in (0.0, start[r], start[r] + rp, t_end)] for r in ("VDD", "IOVDD")}
    pu = {t: stage.power_up(sup("IOVDD")(t), sup("VDD")(t)) for t in times}
    wave["VG2"] = [(t, round(pu[t]["VG2"], 6)) for t in times]
    wave["V09"] = [(t, round(pu[t]["V09"], 6)) for t in times]
    for p in PATHS:
        wave[f"P{p}"] = [(0.0, 0.0), (t_end, 0.0)]
        wave[f"IN4_{p}"] = [(t, round(pu[t][f"IN4_{p}"], 6)) for t in times]
    # the load: the slices' predrivers, not the extracted stage, whose own
    # isolated p-wells stop ngspice 45 in the VDD-first power-up (UNMET.md:
    # frast_drvstage's `stop power-up VDD first 10ns`)
    return dict(name=f"powerup_{corner}_{temp:g}C_{first}_first_{rp * 1e9:g}ns", vddio=TOP_MODE, corner=corner, load="cdl",
                temp=temp, first=first, ramp=rp, pwl=wave, step=step, t_first=t0, t_end=t_end, events=[],
                gated=first == spec.value("supply.power_up_first"))


def run_case(kind, case, ctx, root):
    d = root / case["name"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "case.json").write_text(json.dumps({**case, "kind": kind}, indent=1))
    if kind == "dc":
        # the operating point, from the one found without the isolated wells'
        # diodes (with them ngspice can settle on a false point, a well
        # forward-biased: frast/signoff/sim.py op_hint)
        hint = op_values(ngspice(op_deck(case, ctx, wells=False), d, "op_hint"))
        ns = [f".nodeset v({n})={v:.6g}" for n, v in hint.items() if "#" not in n]
        log = ngspice(op_deck(case, ctx).replace("\n.control\n", "\n" + "\n".join(ns) + "\n.control\n", 1), d, "op")
        v = op_values(log)
        out = dict(kind=kind, case=case, out={p: v.get(f"in1_{p}") for p in PATHS},
                   cur={pin: -v.get(f"v{pin.lower()}_ls#branch", float("nan")) for pin in SUPPLY_PINS})
        return out
    # the held and power-up runs: a transient, from the hint's operating point
    nodes = ctx["nodes"]
    deck = tran_deck(case, ctx, nodes)
    if kind in ("held", "powerup"):
        hint = op_values(ngspice(op_deck(case, ctx, wells=False), d, "op_hint"))
        ns = [f".nodeset v({n})={v:.6g}" for n, v in hint.items() if "#" not in n]
        if not ns:
            res = dict(kind=kind, case=case, fail=["the operating-point hint found no node voltage"])
            return res
        deck = deck.replace("\n.control\n", "\n" + "\n".join(ns) + "\n.control\n", 1)
    wf = d / "wave.txt"
    wf.unlink(missing_ok=True)
    ngspice(deck, d, "bench")
    res = dict(kind=kind, case=case, fail=[])
    if not wf.is_file():
        res["fail"].append("ngspice wrote no waveform")
        return res
    with open(wf) as f:
        names = [n.lower() for n in f.readline().split()]
    data = np.loadtxt(wf, skiprows=1, ndmin=2)
    wf.unlink()
    w = {n: data[:, i] for i, n in enumerate(names)}
    t = w["time"]
    if t[-1] < case["t_end"] * (1 - 1e-6):
        res["fail"].append(f"ngspice stopped at {t[-1] * 1e9:.3f} ns of {case['t_end'] * 1e9:g} ns")
    V = lambda n: w[f"v({n})"]
    res["stress"] = {}
    for name, k, tt in ctx["devs"]:
        res["stress"][name] = {q: float(np.max(np.abs(V(tt[q[0]]) - V(tt[q[1]])))) for q in PAIRS}
    res["fwd"] = {j: float(np.max(V(p) - V(nn))) for j, p, nn in ctx["junctions"]}
    res["cur"] = {pin: float(-w[f"i(v{pin.lower()}_ls)"][0]) for pin in SUPPLY_PINS}
    vddio, vg2 = case["vddio"], vg2_of(case["vddio"])
    res["end"] = {p: float(V(f"in1_{p}")[-1]) for p in PATHS}
    if kind == "held":
        lead = t <= LEAD
        moved = max(float(np.ptp(V(n)[lead])) for n in ctx["ls_nodes"])
        res["moved"] = moved
        if moved > SETTLE:
            res["fail"].append(f"the start moved {moved * 1e3:.1f} mV in the lead")
        want = {p: vddio if stage.HELD[case["end"]][f"IN1_{p}"] else vg2 for p in PATHS}
        for p in PATHS:
            if abs(res["end"][p] - want[p]) > TOL * VDD:
                res["fail"].append(f"Vg1{p} ends at {res['end'][p]:.3f} V, wants {want[p]:.3f} V")
        res["timing"] = {}
        mid, lo, hi = (vg2 + vddio) / 2, vg2 + 0.1 * (vddio - vg2), vg2 + 0.9 * (vddio - vg2)
        for te, ch, lvl in case["events"]:
            if not ch.startswith("P"):
                continue
            p, rising = ch[1], lvl == 1
            o = V(f"in1_{p}")
            c50, ca, cb = (cross(t, o, x, te, rising) for x in (mid, lo if rising else hi, hi if rising else lo))
            res["timing"][f"{p} {'rise' if rising else 'fall'}"] = (
                None if c50 is None else c50 - (te + EDGE / 2), None if None in (ca, cb) else cb - ca)
    return res


def context(pex):
    text, ports = stage_text(pex)
    _, devs, isos = ls_instance()
    js = junctions(devs, isos)
    ls_nodes = sorted({n for _, _, t in devs for n in t.values()} - {"iovss"})
    nodes = sorted(set(ls_nodes) | {n for _, a, b in js for n in (a, b)} | {f"in1_{p}" for p in PATHS}
                   | {f"p{p}" for p in PATHS})
    return dict(stage=text, stage_ports=ports, devs=devs, isos=isos, junctions=js, ls_nodes=ls_nodes, nodes=nodes,
                pex=str(Path(pex).resolve()), pex_sha=hashlib.sha256(Path(pex).read_bytes()).hexdigest())


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def short(name):
    """A device's name as the table gives it: path and device (xls.xa.MNC1 -> a.MNC1)."""
    parts = name.split(".")
    inst = {"xa": "a", "xb": "b", "xc": "c", "xbi": "bias"}.get(parts[1].lower(), "") if len(parts) > 2 else ""
    return f"{inst}.{parts[-1]}" if inst else parts[-1]


def figures(results):
    """Everything the table states, each figure with the run it came from."""
    fig = dict(dc=[], worst={}, fwd={}, timing={}, currents={}, fails=[], powerup={})
    for r in results:
        c = r["case"]
        where = c["name"]
        if r.get("fail"):
            fig["fails"] += [(where, f) for f in r["fail"]]
        if r["kind"] == "dc":
            vg2 = vg2_of(c["vddio"])
            want = c["vddio"] if c["state"] == "PU" else vg2
            for p in PATHS:
                v = r["out"][p]
                fig["dc"].append(dict(run=where, vddio=c["vddio"], corner=c["corner"], temp=c["temp"], state=c["state"],
                                      path=p, volts=v, want=want, off=None if v is None else v - want))
            continue
        group = ("powerup " + c["first"] + " first " + f"{c['ramp'] * 1e9:g}ns") if r["kind"] == "powerup" else \
            ("held gated" if c["gated"] else f"held {c['vddio']:g}V")
        for dev, pairs in r.get("stress", {}).items():
            for q, v in pairs.items():
                k = (group, short(dev), q)
                if k not in fig["worst"] or v > fig["worst"][k][0]:
                    fig["worst"][k] = (v, where)
        for j, v in r.get("fwd", {}).items():
            k = (group, j)
            if k not in fig["fwd"] or v > fig["fwd"][k][0]:
                fig["fwd"][k] = (v, where)
        if r["kind"] == "powerup":
            fig["powerup"].setdefault(group, []).append((where, r.get("end", {}), r.get("fail", [])))
        if r["kind"] == "held":
            st = c["start"]
            k = (c["vddio"], st)
            for pin, i in r.get("cur", {}).items():
                kk = (c["vddio"], st, pin)
                cur = fig["currents"].setdefault(kk, {})
                if "worst" not in cur or abs(i) > abs(cur["worst"][0]):
                    cur["worst"] = (i, where)
                if c["corner"] == "mos_tt" and c["temp"] == T_NOM:
                    cur["tt"] = (i, where)
            if c["temp"] == T_NOM and c["corner"] in TIMING and c["vddio"] in MODES and \
                    c["name"].endswith(("PD-PU", "PU-PD")):
                for e, (d, s) in r.get("timing", {}).items():
                    fig["timing"][(c["vddio"], c["corner"], e)] = (d, s, where)
    return fig


def fmt_v(x):
    return "n/a" if x is None or (isinstance(x, float) and np.isnan(x)) else f"{x:.3f}"


def table(fig, ctx, quick, runtime, n_runs, remeasured):
    L = ["# frast_vg1ls: the Vg1 generator at schematic level (issue 17)", "",
         f"Written by `studies/vg1ls/study.py{' --quick' if quick else ''}` from `studies/vg1ls/vg1ls.cir` "
         f"(the candidate, hand-written); {n_runs} ngspice runs, {runtime / 60:.1f} min on {runner.cores()} cores, "
         "one thread each. Load: the extracted driving stage (kpex, CC), sha256 "
         f"`{ctx['pex_sha'][:16]}...`, each output on its slice's IN1, PAD on {PAD_LOAD * 1e15:g} fF; VG2 and V09 "
         "ideal sources at their levels (VG2 = VDDIO - VDD in the 2xVDD mode, 0 in the 1xVDD mode, V09 = VDD = "
         f"{VDD:g} V). Step control as the project's benches (tran step {STEP * 1e12:g} ps, tmax "
         f"{spec.value('bench.tmax') * 1e9:g} ns, trtol {spec.value('bench.trtol'):g}, chgtol "
         f"{spec.value('bench.chgtol'):g}); input edges {EDGE * 1e12:g} ps; lead {LEAD * 1e9:g} ns, break before "
         f"make {GAP * 1e9:g} ns, hold {HOLD * 1e9:g} ns. Temperatures: "
         f"{T_NOM if quick else '/'.join(str(t) for t in TEMPS)} C, corners {', '.join(CORNERS)}.", ""]
    # the candidate
    L += ["## The candidate", "",
          "Sense: non-inverting. Px = 1 (VDD) gives Vg1x = VDDIO, the stage's IN1_x = 1, path x's pull-up on; "
          "Px = 0 gives Vg1x = VG2, pull-up off (the stage's `_code()`: IN1 = 1 with the path on and up; "
          "`power_up()`: IN1 at VG2's level while the core holds its outputs at 0).", "",
          "How it works (vg1ls.cir says why, line by line): each shifter has two branches, one drawing its current "
          "while Px = 1, the other while Px = 0, each a stack from VDDIO down to the core's input devices: a pMOS "
          "diode, two nMOS diodes (bypassed in the 1xVDD mode by nMOS on V09), an nMOS follower on V09 and the "
          "input devices (a keep-alive current always, the selected level's current, and a pulse for each edge "
          "from the input and an RC-delayed copy). pMOS mirrors carry each branch's current into the output's "
          "domain VG2..VDDIO, where one pushes the output node up and the other, through an nMOS mirror on VG2, "
          "pulls it down; the larger current wins, so each input level has one DC state, and an inverter pair "
          "restores the levels. A bias with a start-up sets the keep-alive and level currents.", "",
          "One drawing for the three paths (`vg1ls_shifter`, the bias shared); only the last inverter is sized per "
          "path, by the path's strength (paths.toml: 17, 2, 4 units of 0.5 um pMOS / 0.25 um nMOS), because the "
          "IN1 loads differ 8.5 times (MD1P + MD1N: 25.5, 3, 6 um of gate).", "",
          "| device | D G S B | model | W / L (um) | fingers |", "|---|---|---|---|---|"]
    subs = subckts(CIR.read_text())
    for sc in ("vg1ls_bias", "vg1ls_shifter", TOP):
        for f in subs[sc][1]:
            if f[0][0] in "Mm":
                kv = dict(x.split("=") for x in f[6:])
                L.append(f"| {sc}/{f[0]} | {' '.join(f[1:5])} | {f[5]} | {kv['w']} / {kv['l']} | {kv.get('ng', '1')} |")
    L.append("")
    # DC levels
    L += ["## 1. DC levels (operating point)", "",
          f"Every Px at 0 (the stage's PD) and at 1 (PU); each output's level against its target (VG2 or VDDIO); "
          f"limit +-{TOL * VDD:.2f} V. Worst over {len(CORNERS)} corners x "
          f"{1 if quick else len(TEMPS)} temperatures and the three paths.", "",
          "| VDDIO (V) | VG2 (V) | state | target (V) | worst deviation (V) | worst run (path) | verdict |",
          "|---|---|---|---|---|---|---|"]
    for m in DC_VDDIO:
        for s in ("PD", "PU"):
            rows = [d for d in fig["dc"] if d["vddio"] == m and d["state"] == s]
            bad = [d for d in rows if d["off"] is None]
            w = max((d for d in rows if d["off"] is not None), key=lambda d: abs(d["off"]), default=None)
            ok = not bad and w is not None and abs(w["off"]) <= TOL * VDD
            L.append(f"| {m:g} | {vg2_of(m):g} | {s} | {rows[0]['want']:.3f} | "
                     f"{'n/a' if w is None else format(w['off'], '+.4f')} | {'' if w is None else w['run'] + ' (' + w['path'] + ')'} | "
                     f"{'met' if ok else 'MISSED'} |")
    L.append("")
    # timing
    L += ["## 2. Delay and slew (the extracted stage's IN1 as the load)", "",
          "Delay: Px's 50 % to Vg1x at mid-swing ((VG2 + VDDIO) / 2); slew: 10-90 % of its swing VG2..VDDIO. "
          f"From the held runs PD>PU (every Px rises) and PU>PD (every Px falls), {T_NOM} C.", "",
          "| VDDIO (V) | corner | path | rise delay (ps) | rise slew (ps) | fall delay (ps) | fall slew (ps) |",
          "|---|---|---|---|---|---|---|"]
    ps = lambda x: "n/a" if x is None else f"{x * 1e12:.1f}"
    for m in sorted(MODES):
        for c in TIMING:
            for p in PATHS:
                r = fig["timing"].get((m, c, f"{p} rise"), (None, None, ""))
                f_ = fig["timing"].get((m, c, f"{p} fall"), (None, None, ""))
                L.append(f"| {m:g} | {c} | {p} | {ps(r[0])} | {ps(r[1])} | {ps(f_[0])} | {ps(f_[1])} |")
    L.append("")
    # stress
    groups = ["held gated"] + [f"held {m:g}V" for m in HELD_REPORTED] + \
             [f"powerup {f} first {rp * 1e9:g}ns" for f in ("VDD", "VDDIO") for rp in spec.value("supply.power_up_ramps")]
    L += ["## 3. Stress and forward bias", "",
          f"Largest |V| of every terminal pair of every device of the shifters (limit {LIMIT} V) and largest forward "
          f"bias of every junction (limit {FWD} V). 'held gated': every ordered pair of PU, PD, PU1, PD1 at VDDIO "
          f"{', '.join(f'{m:g}' for m in HELD_GATED)} V (VG2 = VDDIO - VDD in the 2xVDD mode), every corner and "
          f"temperature; 'held 1.32V' and 'held 2.16V' the same at the other tolerance points (reported); power-up "
          "VDD first gated, VDDIO first reported.", ""]
    for g in groups:
        ws = sorted(((v, dev, q, wh) for (gg, dev, q), (v, wh) in fig["worst"].items() if gg == g), reverse=True)
        fs = sorted(((v, j, wh) for (gg, j), (v, wh) in fig["fwd"].items() if gg == g), reverse=True)
        if not ws:
            continue
        over = [x for x in ws if x[0] > LIMIT]
        fover = [x for x in fs if x[0] > FWD]
        L += [f"### {g}: worst pair {ws[0][0]:.3f} V ({ws[0][1]} {ws[0][2]}), worst forward {fs[0][0]:.3f} V "
              f"({fs[0][1]}): {'met' if not over and not fover else 'MISSED'}", "",
              "| device | pair | V | run |", "|---|---|---|---|"]
        seen = set()
        for v, dev, q, wh in ws:
            if dev in seen:
                continue
            seen.add(dev)
            if len(seen) > 12 and v <= LIMIT:
                break
            L.append(f"| {dev} | {q} | {'**%.3f**' % v if v > LIMIT else '%.3f' % v} | {wh} |")
        L += ["", "| junction | forward (V) | run |", "|---|---|---|"]
        for v, j, wh in fs[:6] + [x for x in fs[6:] if x[0] > FWD]:
            L.append(f"| {short(j.split()[0])} {' '.join(j.split()[1:])} | {'**%.3f**' % v if v > FWD else '%.3f' % v} | {wh} |")
        L.append("")
    if fig["powerup"]:
        L += ["Power-up: each output where the run ends (every Px at 0: VG2's level, 1.2 V, is the target).", "",
              "| scenario | Vg1 at the end, worst (V) | run | runs that stopped |", "|---|---|---|---|"]
        for g, rows in sorted(fig["powerup"].items()):
            worst = max(((abs(v - VDD), v, wh) for wh, e, _ in rows for v in e.values()), default=(0, float("nan"), ""))
            stops = [wh for wh, _, fl in rows if any("stopped" in x for x in fl)]
            L.append(f"| {g} | {worst[1]:.3f} | {worst[2]} | {len(stops)} of {len(rows)} |")
        L.append("")
    # currents
    L += ["## 4. Static currents", "",
          "Drawn by the shifters (all three and the bias) from each supply in each start state (its operating "
          "point); positive: out of the source into the cell. The worst (largest magnitude) over every corner and "
          f"temperature, and mos_tt {T_NOM} C.", "",
          "| VDDIO (V) | state | " + " | ".join(f"{p} worst (uA) | {p} tt (uA)" for p in SUPPLY_PINS) + " |",
          "|---|---|" + "---|---|" * len(SUPPLY_PINS)]
    for m in HELD_GATED + HELD_REPORTED:
        for s in STATES:
            cells_ = []
            for pin in SUPPLY_PINS:
                cur = fig["currents"].get((m, s, pin), {})
                w, tt = cur.get("worst", (float("nan"), "")), cur.get("tt", (float("nan"), ""))
                cells_ += [f"{w[0] * 1e6:.3f}", f"{tt[0] * 1e6:.3f}"]
            L.append(f"| {m:g} | {s} | " + " | ".join(cells_) + " |")
    L.append("")
    if fig["fails"]:
        L += [f"## Runs with a problem ({len(fig['fails'])})", ""]
        L += [f"- {wh}: {f}" for wh, f in fig["fails"][:40]]
        L.append("")
    if remeasured is not None:
        L += remeasured
    L += ["## Notes", "",
          "- The 2xVDD mode's tolerance points take VG2 = VDDIO - VDD as the stage's `levels()` does (1.44 V at "
          "VDDIO 2.64 V, 0.96 V at 2.16 V), with V09 = VDD = 1.2 V: the shifters hold VG2 within the limit of "
          "the 0 V input side and VDDIO within it of V09 through currents, not through a fixed cascode.",
          "- 'held 1.32V' is the 1xVDD mode at its top tolerance, where the output's whole swing is the stress "
          "limit: any edge's over- or undershoot past a rail (the IN1 load's Miller kick through MD1P and MD1N, "
          "the output node O kicked by the mirrors' gates) is past the limit; it is reported, not gated.",
          "- The power-up runs load each output with its slice's VG1 predriver from the slice's CDL (MD1P, MD1N, "
          "MD1R, MP1's gate), not the extracted stage: with the stage's own isolated p-wells ngspice 45 stops "
          "in the VDD-first 10 ns power-up (UNMET.md, frast_drvstage's `stop power-up VDD first 10ns`), which "
          "would end these runs before VDDIO ramps.",
          "- VDDIO first (reported): with VDD at 0, VG2 = clamp(VDDIO - VDD, 0, VDD) is 0 (the stage's "
          "power_up()), so the output's domain is 0..VDDIO and the output stage sees all of VDDIO; the pad "
          "requires VDD first (supply.power_up_first).",
          "- The A wells' rings are on VDD, not IOVDD (vg1ls.cir says why); the layout must wire those rings to "
          "VDD (frast/isolation.py draws a ring for any net).",
          "- Only the stage's drive states PU, PD, PU1, PD1 are run: the tri-stated Z0 and Z1 give every Px "
          "the same 0 as PD; the outside driver's PAD edges in those states, which reach the shifters only "
          "through the stage, are not run here.", ""]
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--stage-pex", default=str(ROOT / "build/frast_drvstage/pex/frast_drvstage_pex.spice"))
    ap.add_argument("--run", default="/work/runs/vg1/study")
    ap.add_argument("--quick", action="store_true", help=f"{T_NOM} C only")
    ap.add_argument("--only", help="run kinds, comma-separated (dc, held, powerup)")
    ap.add_argument("--no-remeasure", action="store_true")
    ap.add_argument("--table-only", action="store_true",
                    help="write table.md and figures.json anew from the run folder's results (no simulation)")
    a = ap.parse_args()
    if not Path(a.stage_pex).is_file():
        raise SystemExit(f"no extracted stage at {a.stage_pex}: build it (make) or give --stage-pex")
    ctx = context(a.stage_pex)
    root = Path(a.run)
    root.mkdir(parents=True, exist_ok=True)
    if a.table_only:
        import remeasure
        meta = json.loads((root / "meta.json").read_text())
        results = json.loads((root / "results.json").read_text())
        rm = root / "remeasure.json"
        remeasured = remeasure.section(json.loads(rm.read_text())) if rm.is_file() else None
        write(figures(results), ctx, meta["quick"], meta["runtime"], len(results), remeasured, results)
        return
    runs = plan(a.quick)
    if a.only:
        runs = [r for r in runs if r[0] in a.only.split(",")]
    t0 = time.time()
    done = [0]

    def one(job):
        r = run_case(*job, ctx, root)
        done[0] += 1
        if done[0] % 50 == 0:
            print(f"  {done[0]} of {len(runs)} runs, {time.time() - t0:.0f} s", flush=True)
        return r
    with ThreadPoolExecutor(runner.cores()) as ex:
        results = list(ex.map(one, runs))
    runtime = time.time() - t0
    fig = figures(results)
    (root / "results.json").write_text(json.dumps(results, default=str))
    (root / "meta.json").write_text(json.dumps(dict(quick=a.quick, runtime=runtime)))
    remeasured = None
    if not a.no_remeasure and not a.only:
        from remeasure import remeasure_all   # noqa: E402 (the independent deck, sharing no measuring code)
        remeasured = remeasure_all(fig, results, ctx, root)
    write(fig, ctx, a.quick, runtime, len(runs), remeasured, results)


def write(fig, ctx, quick, runtime, n_runs, remeasured, results):
    """table.md and figures.json (the worst figures, each with its run)."""
    out = HERE / "table.md"
    out.write_text(table(fig, ctx, quick, runtime, n_runs, remeasured))
    summary = dict(worst_pair={g: max(((v, f"{d} {q}", wh) for (gg, d, q), (v, wh) in fig["worst"].items() if gg == g))
                               for g in {k[0] for k in fig["worst"]}},
                   worst_forward={g: max(((v, j, wh) for (gg, j), (v, wh) in fig["fwd"].items() if gg == g))
                                  for g in {k[0] for k in fig["fwd"]}},
                   timing={f"{m:g}V {c} {e}": [d, s, wh] for (m, c, e), (d, s, wh) in fig["timing"].items()},
                   fails=len(fig["fails"]), runs=n_runs, stage_pex_sha256=ctx["pex_sha"])
    (HERE / "figures.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out} ({n_runs} runs, {runtime / 60:.1f} min, {len(fig['fails'])} run problems)")


if __name__ == "__main__":
    main()
