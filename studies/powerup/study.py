#!/usr/bin/env python3
"""Why the driving stage's power-up (VDD first, 10 ns ramp) stops with
"Timestep too small", and whether anything on the bench's side gets it to
its end.

Run from the repo root, on 4 cores (one ngspice a core, one thread each):

    taskset -c 4-7 python3 studies/powerup/study.py [--run DIR] [--netlist FILE]
        [--small] [--full] [--table-only]

--small: the small decks (one kit isolbox, nothing of the stage); --full:
the stage's power-up runs under every candidate; neither: both; --table-only
rewrites table.md from DIR/summary.json.  About 15 minutes of wall time on 4
cores, most of it the 45 runs that already completed, simulated again with
the reference model.

The cause, in short (table.md has the numbers).  The kit's isolbox puts a
junction-capacitance diode, dpwdnw's `dincaparea` (is=1e-25, cj, mj, vj for
the bottom; cjsw, mjsw, php for the sidewall, pj = the well's perimeter - 3),
across each isolated p-well and its NWell ring.  Above fc*php (fc = 0.5,
php scaled to the temperature by tlevc=0) ngspice 45's level-1 diode writes
the sidewall's depletion charge as czeroSW*F1 + ..., with F1 the *bottom*
junction's (from vj and mj), not the sidewall's own (php, mjsw): so the
charge steps by czeroSW*(F1(vj,mj) - F1(php,mjsw)) where the forward bias
crosses fc*php, while the capacitance it reports stays continuous.  A
charge step is a node that must take a finite charge at a fixed voltage:
the integration formula has no solution at a step shorter than about
(k*dQ/C)/(dV/dt) (k = 1 for backward Euler, 2 for the trapezoid; C the
node's capacitance, dV/dt its slope), so ngspice cuts the step, and cutting
it only makes it worse.  In the stage, VDD first lifts PAD and with it the
isolated p-wells (NN1, NN2, NR) while IOVDD (their rings) is still at 0,
and every run that stops, stops with a p-well exactly at fc*php(T).

The small decks (written to DIR/small):
  qv_T      the p-well forced 0.2 -> 0.5 V by a source, the ring at 0 V: the
            kit diode's charge against the reference's (below), its step
            where the forward bias crosses fc*php(T), T = -40, 27, 125 C;
  drive     the p-well driven 0 -> 0.45 V in 10 ns through a resistor onto
            50 fF, the ring and substrate at 0 V, at fixed steps (tmax) and
            with ngspice's own step control: where it stops;
  mid       the same driven across the wall mid-ramp (0 -> 0.9 V in 20 ns)
            at a fixed step with the local truncation test off: the
            step below which the crossing has no solution.
The reference model (`isolbox_split`, a copy of the kit's isolbox written
here from the kit's diodes.lib, never committed): its dincaparea as two
diodes, the bottom (pj=0) and the sidewall as a bottom junction of its own
(cj=cjsw, vj=php, mj=mjsw, area = the same perimeter): the same charge and
capacitance below fc*php, continuous above it.  It is no bench-side change
(it rewrites how the kit's card is instantiated); it is here to show the
cause, and what the runs give once the charge is continuous.

The stage (--full): held.plan_power_up(cell, netlist), each run's deck with
its own sim.op_hint nodesets, as sim.simulate runs it alone.  Each candidate
is a rewrite of that deck; every one runs on the 15 runs VDD first, 10 ns
(5 corners x 3 temperatures), the reference on all 60.
"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from frast import kit                      # noqa: E402
from frast.signoff import held, sim        # noqa: E402

HERE = Path(__file__).resolve().parent
CELL = "frast_drvstage"
JOBS = 4
FC = 0.5                     # the kit's diodes leave fc (and fcs) at ngspice's default
CAP = dict(vj=0.7312, mj=0.3436, cj=967.2e-18, php=0.7036, mjsw=0.3234, cjsw=436e-18)   # dincaparea_mod
WELL_NODES = ["NN1_a", "NN1_b", "NN1_c", "NN2_a", "NN2_b", "NN2_c", "NR_T1", "NR_T2", "NR_T3", "NR_T4",
              "GP3", "VG2", "X1_a", "X1_b", "X1_c"]
W0, L0 = 8.42492049247e-06, 5.59507950753e-06     # the stage's GP3 isolbox (Xn11): the small decks' well


# ---- the model's numbers ------------------------------------------------------------

def temp_scaled(T, pot, m, c, tnom=27.0):
    """(potential, zero-bias capacitance) at T C as ngspice's diode scales
    them with tlevc=0 (its diotemp: the junction potential through the
    band gap's temperature law, the capacitance through the grading)."""
    k, q, ref = 1.38064852e-23, 1.6021766208e-19, 300.15
    Temp, Tn = T + 273.15, tnom + 273.15
    vt, vtn = k * Temp / q, k * Tn / q
    fact2, fact1 = Temp / ref, Tn / ref
    eg = 1.16 - 7.02e-4 * Temp * Temp / (Temp + 1108)
    eg1 = 1.16 - 7.02e-4 * Tn * Tn / (Tn + 1108)
    pbfact = -2 * vt * (1.5 * math.log(fact2) + q * (-eg / (2 * k * Temp) + 1.1150877 / (2 * k * ref)))
    pbfact1 = -2 * vtn * (1.5 * math.log(fact1) + q * (-eg1 / (2 * k * Tn) + 1.1150877 / (2 * k * ref)))
    pbo = (pot - pbfact1) / fact1
    c_t = c / (1 + m * (400e-6 * (Tn - ref) - (pot - pbo) / pbo))
    pot_t = pbfact + fact2 * pbo
    return pot_t, c_t * (1 + m * (400e-6 * (Temp - ref) - (pot_t - pbo) / pbo))


def f1(pot, m):
    """The depletion charge at fc*pot per unit zero-bias capacitance."""
    return pot * (1 - (1 - FC) ** (1 - m)) / (1 - m)


def well_geometry(w, l):
    """(area, perimeter) of dincaparea as dpwdnw gives them (um^2, um)."""
    return (w - 2.1e-6) * (l - 2.1e-6) / 1e-12, ((w + l) * 2 - 8 * 1.05e-6) / 1e-6 - 3


def wall(T):
    """The forward bias where the sidewall charge steps, and the step per um
    of perimeter (C/um)."""
    vj, _ = temp_scaled(T, CAP["vj"], CAP["mj"], CAP["cj"])
    php, cjsw = temp_scaled(T, CAP["php"], CAP["mjsw"], CAP["cjsw"])
    return FC * php, cjsw * (f1(vj, CAP["mj"]) - f1(php, CAP["mjsw"])), vj, php


# ---- running ngspice ------------------------------------------------------------------

def ngspice(deck_path):
    t0 = time.monotonic()
    r = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                       text=True, env=kit.env())
    (deck_path.parent / (deck_path.stem + ".log")).write_text(r.stdout + r.stderr)
    m = re.search(r"Timestep too small.*", r.stdout + r.stderr)
    return (m.group(0) if m else None), time.monotonic() - t0


def read_wave(path):
    head = path.open().readline().split()
    return head, np.loadtxt(path, skiprows=1, ndmin=2)


def split_include(run_dir):
    """The reference model, written from the kit's own diodes.lib into the
    run folder: isolbox_split, dincaparea as two junctions (see the top)."""
    lib = Path(kit.path("libs.tech/ngspice/models/diodes.lib")).read_text().splitlines()
    a = next(i for i, l in enumerate(lib) if l.startswith(".subckt isolbox "))
    b = next(i for i, l in enumerate(lib) if l.startswith(".ends dpwdnw"))
    t = "\n".join(lib[a:b + 1])
    card = "dincaparea isosub NWell dincaparea_mod area=mf*aws pj=mf*pws-3"
    if card not in t or ".ends isolbox" not in t:
        raise SystemExit("the kit's isolbox is not the one this study knows")
    t = (t.replace(".subckt isolbox ", ".subckt isolbox_split ").replace(".ends isolbox", ".ends isolbox_split")
          .replace("xdpwdnw isosub NWell dpwdnw ", "xdpwdnw isosub NWell dpwdnw_split ")
          .replace(".subckt dpwdnw ", ".subckt dpwdnw_split ")
          .replace(card, "dincaparea isosub NWell dincaparea_mod area=mf*aws pj=0\n"
                         "dincapsw isosub NWell dincapsw_mod area='mf*pws-3' pj=0")
          .replace(".ends dpwdnw", f".model dincapsw_mod d tnom=27 level=1 tlevc=0 tlev=2\n+is=1e-25\n"
                                   f"+cj={CAP['cjsw']}\n+mj={CAP['mjsw']}\n+vj={CAP['php']}\n.ends dpwdnw_split"))
    f = Path(run_dir) / "isolbox_split.inc"
    f.write_text(t + "\n")
    return f


# ---- the small decks ---------------------------------------------------------------------

LIB = kit.path("libs.tech/ngspice/models/cornerDIO.lib")


def small_deck(title, T, body, ctl, include=None):
    return "\n".join([f"* {title}", f".lib {LIB} dio_ss", f".temp {T}",
                      *([f".include {include}"] if include else []), body,
                      ".control", "set num_threads=1", *ctl, "quit", ".endc", ".end"]) + "\n"


def small(run_dir):
    d = Path(run_dir) / "small"
    d.mkdir(parents=True, exist_ok=True)
    inc = split_include(d)
    jobs = []
    # the charge across the wall, the kit's and the reference's
    for T in (-40, 27, 125):
        for model, tag in (("isolbox", "kit"), ("isolbox_split", "split")):
            charges = ("@d.x1.xdpwdnw.dincaparea[charge]" if model == "isolbox" else
                       "@d.x1.xdpwdnw.dincaparea[charge] @d.x1.xdpwdnw.dincapsw[charge]")
            q = " + ".join(charges.split())
            jobs.append((f"qv_{tag}_{T}", small_deck(
                f"the p-well forced 0.2 -> 0.5 V, ring at 0 V ({tag})", T,
                f"V1 b 0 PWL(0 0.2 300n 0.5)\nX1 b 0 0 {model} w={W0} l={L0}",
                [f"save v(b) {charges}", "tran 0.1n 300n 0 0.1n", f"let q = {q}",
                 "set wr_singlescale", "set wr_vecnames", f"wrdata qv_{tag}_{T}.txt v(b) q"],
                inc if tag == "split" else None)))
    # driven through a resistor: where it stops
    drive = []
    for T in (-40, 27, 125):
        for model, tag in (("isolbox", "kit"), ("isolbox_split", "split")):
            for r_ in ("1k", "10k"):
                for tmax in ("10p", "1n"):
                    drive.append((f"drive_{tag}_{T}_{r_}_{tmax}", T, tag, r_, tmax))
                    jobs.append((drive[-1][0], small_deck(
                        f"the p-well driven 0 -> 0.45 V in 10 ns through {r_} onto 50 fF ({tag})", T,
                        f"VS s 0 PWL(0 0 1n 0 11n 0.45 33n 0.45)\nRS s pw {r_}\nCW pw 0 50f\n"
                        f"X1 pw 0 0 {model} w={W0} l={L0}",
                        ["option trtol=1 chgtol=1e-17", "set wr_singlescale", "set wr_vecnames",
                         f"tran 1e-11 33e-9 0 {tmax} uic", f"wrdata {drive[-1][0]}.txt v(pw)"],
                        inc if tag == "split" else None)))
    # the crossing mid-ramp at a fixed step: the step it needs
    mid = []
    for h in ("5p", "10p", "20p", "30p", "50p", "70p", "100p"):
        for meth, opt in (("trap", "option trtol=1e9"), ("trap xmu=0", "option trtol=1e9 xmu=0")):
            mid.append((f"mid_{meth.replace(' ', '_').replace('=', '')}_{h}", h, meth))
            jobs.append((mid[-1][0], small_deck(
                f"the p-well driven across the wall mid-ramp, fixed step {h} ({meth})", -40,
                f"VS s 0 PWL(0 0 1n 0 21n 0.9 33n 0.9)\nRS s pw 10k\nCW pw 0 50f\nX1 pw 0 0 isolbox w={W0} l={L0}",
                [opt, "set wr_singlescale", "set wr_vecnames", f"tran {h} 33e-9 0 {h} uic",
                 f"wrdata {mid[-1][0]}.txt v(pw)"])))

    def go(job):
        name, text = job
        (d / f"{name}.sp").write_text(text)
        return name, ngspice(d / f"{name}.sp")
    with ThreadPoolExecutor(JOBS) as ex:
        why = dict(ex.map(go, jobs))
    out = {"wall": [], "drive": [], "mid": []}
    for T in (-40, 27, 125):
        w, per_um, vj, php = wall(T)
        _, k = read_wave(d / f"qv_kit_{T}.txt")
        _, s = read_wave(d / f"qv_split_{T}.txt")
        v, qk, qs = k[1:, 1], k[1:, 2], s[1:, 2]
        dq = np.diff(qk)
        i = int(np.argmax(np.abs(dq - np.r_[dq[1:], dq[-1]]) + np.abs(dq - np.r_[dq[0], dq[:-1]])))
        sim_step = float(dq[i] - 0.5 * (dq[i - 1] + dq[i + 1]))
        below, above = v < w - 1e-4, v > w + 1e-4
        _, pj = well_geometry(W0, L0)
        out["wall"].append(dict(T=T, vj=vj, php=php, wall=w, step_pred=per_um * pj, step_sim=sim_step,
                                at=[float(v[i]), float(v[i + 1])],
                                below=float(np.abs(qk - qs)[below].max()),
                                above=float(np.mean((qk - qs)[above])),
                                above_spread=float(np.std((qk - qs)[above])),
                                q_max=float(np.abs(qk).max())))
    for name, T, tag, r_, tmax in drive:
        _, w_ = read_wave(d / f"{name}.txt")
        out["drive"].append(dict(name=name, T=T, model=tag, R=r_, tmax=tmax, last=float(w_[-1, 0]),
                                 v=float(w_[-1, 1]), why=why[name][0]))
    for name, h, meth in mid:
        _, w_ = read_wave(d / f"{name}.txt")
        out["mid"].append(dict(name=name, h=h, method=meth, last=float(w_[-1, 0]), v=float(w_[-1, 1]),
                               why=why[name][0]))
    return out


# ---- the stage's runs ------------------------------------------------------------------

class Stage:
    """The power-up runs' decks (with their nodesets) and their simulation
    under a candidate: DIR/full/<candidate>/<run>/deck.sp, wave.txt, the log
    and result.json (a run already simulated is read back)."""

    def __init__(self, run_dir, netlist):
        self.root = Path(run_dir) / "full"
        self.decks = {}
        self.cases = {}
        hint_dir = self.root / "op_hint"
        for p in held.plan_power_up(CELL, netlist):
            d = hint_dir / p.name
            d.mkdir(parents=True, exist_ok=True)
            hint = sim.op_hint(p.deck, d)
            self.decks[p.name] = p.deck.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
            self.cases[p.name] = p.case
        self.all = list(self.decks)
        self.vdd10 = [n for n in self.all if n.endswith("VDD_first_10ns")]
        self.include = split_include(self.root)

    def one(self, cand, fn, name, shift=0.0):
        d = self.root / cand / name
        d.mkdir(parents=True, exist_ok=True)
        res = d / "result.json"
        if res.exists():
            return json.loads(res.read_text())
        text = fn(self.decks[name])
        (d / "deck.sp").write_text(text)
        (d / "wave.txt").unlink(missing_ok=True)
        why, sec = ngspice(d / "deck.sp")
        t_end = self.cases[name]["t_end"]
        last = None
        if (d / "wave.txt").is_file():
            _, w = read_wave(d / "wave.txt")
            last = float(w[-1, 0]) + shift if len(w) else None
        o = dict(candidate=cand, run=name, t_end=t_end, last=last,
                 completes=last is not None and last >= t_end * (1 - 1e-6), why=why, seconds=round(sec, 1),
                 shift=shift)
        res.write_text(json.dumps(o))
        return o

    def run(self, cand, fn, names):
        with ThreadPoolExecutor(JOBS) as ex:
            return list(ex.map(lambda n: self.one(cand, fn, n), names))

    def wave(self, cand, name):
        h, d = read_wave(self.root / cand / name / "wave.txt")
        shift = json.loads((self.root / cand / name / "result.json").read_text())["shift"]
        d[:, 0] += shift
        return h, d

    def diff(self, a, b, name, t_from=0.0, until=None):
        """Largest |a - b| over every node voltage, b interpolated onto a's
        time points, over [t_from, until] (until: the shorter run's end)."""
        ha, da = self.wave(a, name)
        hb, db = self.wave(b, name)
        lim = min(da[-1, 0], db[-1, 0]) if until is None else until
        k = (da[:, 0] <= lim * (1 + 1e-12)) & (da[:, 0] >= t_from)
        best = (0.0, None, None)
        for j, n in enumerate(ha):
            if n.startswith("v("):
                e = np.abs(da[k, j] - np.interp(da[k, 0], db[:, 0], db[:, hb.index(n)]))
                if len(e) and e.max() > best[0]:
                    best = (float(e.max()), n[2:-1], float(da[k, 0][e.argmax()]))
        return best

    def forward(self, cand, name):
        """The largest forward bias of every isolated p-well into its ring (IOVDD)."""
        h, d = self.wave(cand, name)
        io = d[:, h.index("v(IOVDD)")]
        f = {p: float((d[:, h.index(f"v({p})")] - io).max()) for p in WELL_NODES}
        p = max(f, key=f.get)
        return f[p], p


# ---- the candidates: rewrites of a run's deck -------------------------------------------

def option(line):
    return lambda text: text.replace("option trtol=1 chgtol=1e-17\n", f"option trtol=1 chgtol=1e-17\n{line}\n", 1)


def klu_control(text):
    return option("option klu")(text)


def klu_netlist(text):
    """`.options klu` in the circuit, without the nodesets on the nodes a
    voltage source sets (ngspice 45's KLU cannot add their matrix element
    and runs out of memory; they set nothing)."""
    driven = {l.split()[1].lower() for l in text.splitlines() if l[:1] == "V" and len(l.split()) > 3}
    keep = [l for l in text.splitlines()
            if not (l.startswith(".nodeset v(") and l[len(".nodeset v("):].split(")")[0].lower() in driven)]
    return "\n".join(keep).replace("\n.control\n", "\n.options klu\n.control\n", 1) + "\n"


def split_model(include):
    def fn(text):
        out = []
        for line in text.splitlines():
            t = line.split()
            if len(t) > 4 and t[0][:1] in "Xx" and t[4] == "isolbox":
                line = " ".join([*t[:4], "isolbox_split", *t[5:]])
            out.append(line)
            if line.startswith(".temp"):
                out.append(f".include {include}")
        return "\n".join(out) + "\n"
    return fn


def relaxed_near_wall(delta, relaxed, normal="option trtol=1 chgtol=1e-17", rounds=60):
    """While any isolated p-well's forward bias is within delta of the wall,
    the transient runs under `relaxed`, elsewhere under the bench's control:
    ngspice's stop when / resume on a B source that reads the distance (it
    loads no node of the circuit)."""
    def fn(text):
        T = int(float(re.search(r"^\.temp (\S+)", text, re.M).group(1)))
        w = wall(T)[0]
        expr = None
        for n in WELL_NODES:
            t = f"abs(v({n})-v(IOVDD)-{w:.5f})"
            expr = t if expr is None else f"min({expr},{t})"
        head, _, ctl = text.partition("\n.control\n")
        lines = ctl.splitlines()
        k = next(i for i, l in enumerate(lines) if l.startswith("tran "))
        t_end = float(lines[k].split()[2])
        loop = [f"stop when v(near_wall) < {delta}", lines[k], "let phase = 0", "let guard = 0",
                f"while time[length(time)-1] < {t_end * (1 - 1e-9)}",
                "  let guard = guard + 1", f"  if guard > {rounds}", "    break", "  end", "  delete all",
                "  if phase = 0", f"    {relaxed}", f"    stop when v(near_wall) > {delta}", "    let phase = 1",
                "  else", f"    {normal}", f"    stop when v(near_wall) < {delta}", "    let phase = 0", "  end",
                "  resume", "end"]
        return (head + f"\nBNEAR NEAR_WALL 0 V={expr}\n.control\n"
                + "\n".join(lines[:k] + loop + lines[k + 1:]) + "\n")
    return fn


def fine_near(t_s, half=50e-12, pitch=1e-12):
    """Breakpoints every `pitch` within `half` of t_s (a source on a node of
    its own), so the steps there are at most `pitch`."""
    pts = " ".join(f"{t_s - half + k * pitch:.6e} 0" for k in range(int(round(2 * half / pitch)) + 1))
    return lambda text: text.replace("\n.control\n", f"\nVBRK BRKN 0 PWL(0 0 {pts})\n.control\n", 1)


def _pwl(line):
    m = re.match(r"^(V\S+ \S+ 0 )PWL\((.*)\)\s*$", line)
    if not m:
        return None
    v = [float(x) for x in m.group(2).split()]
    return m.group(1), list(zip(v[0::2], v[1::2]))


def vdd_shape(shape, n=20):
    """VDD and the sources that follow it (V09, IN4_*) given another 0 to
    100 % shape over the same ramp, sampled n + 1 times (the bench samples
    the inputs 20 times a ramp: the same breakpoints' pitch)."""
    def fn(text):
        out = []
        for line in text.splitlines():
            p = _pwl(line)
            if p and p[0].split()[0] in ("VVDD", "VV09", "VIN4_a", "VIN4_b", "VIN4_c"):
                pts = p[1]
                top = max(v for _, v in pts)
                t0 = max(t for t, v in pts if v == 0 and t < min(tt for tt, vv in pts if vv > 0))
                t1 = min(t for t, v in pts if v == top)
                new = [(t, v) for t, v in pts if t <= t0]
                new += [(t0 + (t1 - t0) * k / n, top * shape(k / n)) for k in range(1, n + 1)]
                new += [(t, v) for t, v in pts if t > t1]
                line = p[0] + "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in new) + ")"
            out.append(line)
        return "\n".join(out) + "\n"
    return fn


def rounded_end(frac):
    """Linear, then over the last `frac` of the ramp a parabola into 100 %
    with zero slope: still 0 to 100 % in the same 10 ns (a steeper middle)."""
    k = 1.0 / (1.0 - frac / 2.0)
    a = 1.0 - frac
    return vdd_shape(lambda s: k * s if s <= a else k * a + k * (s - a) - k * (s - a) ** 2 / (2 * frac))


def restart_from(stage, name, t_r):
    """The run restarted at the base run's accepted time point nearest t_r:
    every top-level node held there (.ic: the start is an operating point
    with them held, so device-internal nodes follow), every source shifted
    by it; (rewrite, the restart time)."""
    h, d = stage.wave("base", name)
    i = int(np.argmin(np.abs(d[:, 0] - t_r)))
    t_r = float(d[i, 0])
    ics = [f".ic v({n[2:-1]})={d[i, j]:.9g}" for j, n in enumerate(h) if n.startswith("v(")]

    def fn(text):
        out = []
        for line in text.splitlines():
            if line.startswith(".nodeset"):
                continue
            p = _pwl(line)
            if p:
                ts, vs = [t for t, _ in p[1]], [v for _, v in p[1]]
                new = [(0.0, float(np.interp(t_r, ts, vs)))] + [(t - t_r, v) for t, v in p[1] if t > t_r + 1e-15]
                line = p[0] + "PWL(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in new) + ")"
            if line.startswith("tran "):
                f = line.split()
                f[2] = f"{float(f[2]) - t_r:.9e}"
                line = " ".join(f)
            out.append(line)
        return "\n".join(out).replace("\n.control\n", "\n" + "\n".join(ics) + "\n.control\n", 1) + "\n"
    return fn, t_r


def candidates(stage):
    """(name, what, rewrite or per-run maker) in the table's order."""
    return [
        ("base", "the bench's deck as it is", lambda t: t),
        ("noopiter", "`option noopiter`", option("option noopiter")),
        ("gminsteps", "`option gminsteps=20`", option("option gminsteps=20")),
        ("srcsteps", "`option srcsteps=20`", option("option srcsteps=20")),
        ("ramptime", "`option ramptime=1n`", option("option ramptime=1n")),
        ("klu_control", "`option klu` in the control block", klu_control),
        ("klu", "`.options klu` in the circuit (nodesets on source-set nodes dropped)", klu_netlist),
        ("xmu0.2", "`option xmu=0.2` (trapezoid damped)", option("option xmu=0.2")),
        ("xmu0", "`option xmu=0`", option("option xmu=0")),
        ("gear6", "`option method=gear maxord=6`", option("option method=gear maxord=6")),
        ("rshunt1e9", "`option rshunt=1e9` (1 nA/V from every node)", option("option rshunt=1e9")),
        ("trtol7", "`option trtol=7` (ngspice's default)", option("option trtol=7")),
        ("chgtol14", "`option chgtol=1e-14` (ngspice's default)", option("option chgtol=1e-14")),
        ("ngspice_default", "`option trtol=7 chgtol=1e-14`: ngspice's default step control",
         option("option trtol=7 chgtol=1e-14")),
        ("relax30m", "trtol 1e9 while a p-well is within 30 mV of the wall (stop when / resume)",
         relaxed_near_wall(0.03, "option trtol=1e9")),
        ("relax60m_be", "trtol 1e9 and xmu 0 within 60 mV of the wall",
         relaxed_near_wall(0.06, "option trtol=1e9 xmu=0", "option trtol=1 chgtol=1e-17 xmu=0.5")),
        ("fine_near_stop", "breakpoints every 1 ps within 50 ps of the base run's stop", "fine"),
        ("restart0.3ns", "restarted 0.3 ns before the base run's stop from its state there (.ic)", ("restart", 0.3e-9)),
        ("restart1ns", "restarted 1 ns before the stop", ("restart", 1e-9)),
        ("rounded_end", "VDD's ramp with a rounded end (parabola over its last 20 %), 0-100 % in 10 ns",
         rounded_end(0.2)),
        ("smoothstep", "VDD's ramp as 3s^2 - 2s^3, 0-100 % in 10 ns", vdd_shape(lambda s: 3 * s * s - 2 * s ** 3)),
        ("split", "REFERENCE, not bench-side: isolbox_split (the sidewall charge continuous)",
         split_model(stage.include)),
    ]


def full(run_dir, netlist):
    stage = Stage(run_dir, netlist)
    out = {"candidates": [], "others": {}, "forward": {}}
    base = {o["run"]: o for o in stage.run("base", lambda t: t, stage.vdd10)}
    for cand, what, fn in candidates(stage):
        if fn == "fine":
            with ThreadPoolExecutor(JOBS) as ex:
                res = list(ex.map(lambda n: stage.one(cand, fine_near(base[n]["last"]), n), stage.vdd10))
        elif isinstance(fn, tuple):
            def one(n, back=fn[1]):
                f, t_r = restart_from(stage, n, base[n]["last"] - back)
                return stage.one(cand, f, n, shift=t_r)
            with ThreadPoolExecutor(JOBS) as ex:
                res = list(ex.map(one, stage.vdd10))
        else:
            res = stage.run(cand, fn, stage.vdd10)
        rows = []
        for o in res:
            n = o["run"]
            row = dict(run=n, completes=o["completes"], last=o["last"], why=o["why"], seconds=o["seconds"])
            if o["last"] is not None and cand != "base":
                t_from = o["shift"]
                row["vs_base"] = stage.diff(cand, "base", n, t_from=t_from, until=min(base[n]["last"], o["last"]))
            rows.append(row)
        out["candidates"].append(dict(name=cand, what=what, runs=rows))
        print(f"{cand:16s} completes {sum(r['completes'] for r in rows)}/{len(rows)}", flush=True)
    # every completed run of a candidate against the reference
    for c in out["candidates"]:
        for r in c["runs"]:
            if r["completes"] and c["name"] != "split":
                r["vs_split"] = stage.diff(c["name"], "split", r["run"])
    # the reference and the base on the runs that already complete
    others = [n for n in stage.all if n not in stage.vdd10]
    ob = {o["run"]: o for o in stage.run("base", lambda t: t, others)}
    os_ = {o["run"]: o for o in stage.run("split", split_model(stage.include), others)}
    for n in others:
        out["others"][n] = dict(base=ob[n]["completes"], split=os_[n]["completes"],
                                diff=stage.diff("split", "base", n), forward=stage.forward("base", n))
    for n in stage.vdd10:
        out["forward"][n] = dict(base=stage.forward("base", n), split=stage.forward("split", n),
                                 base_last=base[n]["last"])
    return out


# ---- the table --------------------------------------------------------------------------

def short(run):
    return run.split("_VDD")[0]


def table(s):
    L = ["# The power-up that stops: why, and what gets it to its end",
         "",
         "Written by `studies/powerup/study.py` (`--table-only` rewrites it from the run's summary.json). "
         "ngspice-45 (its level-1 diode), the kit's isolbox (cornerDIO.lib, diodes.lib), frast_drvstage's "
         "extracted netlist; the stage's decks are held.plan_power_up's with sim.op_hint's nodesets, as "
         "sim.simulate runs them; 4 ngspice at a time (`taskset -c 4-7`), one thread each.",
         ""]
    if "small" in s:
        sm = s["small"]
        L += ["## The cause: a step in dincaparea's sidewall charge at fc*php",
              "",
              "dpwdnw's `dincaparea` (is=1e-25; cj=967.2e-18, mj=0.3436, vj=0.7312; cjsw=436e-18, "
              "mjsw=0.3234, php=0.7036; pj = the well's perimeter - 3) carries the p-well's junction "
              "capacitance.  Above fc*php (fc = 0.5, php at the temperature by tlevc=0) ngspice's level-1 "
              "diode writes the sidewall's depletion charge from the *bottom* junction's F1 (vj, mj) "
              "instead of the sidewall's own (php, mjsw) (its dioload.c, read through the search tool): "
              "the charge steps by Cjsw(T) x (F1(vj,mj) - F1(php,mjsw)) there, while the capacitance it "
              "reports is continuous.  The p-well forced across it by a source (`qv`: the stage's "
              f"GP3 well, w = {W0 * 1e6:.3f} um, l = {L0 * 1e6:.3f} um, ring at 0 V):",
              "",
              "| T | vj(T) | php(T) | wall = fc*php(T) | charge step predicted | charge step simulated, at | "
              "kit - reference below the wall | kit - reference above it |",
              "|---|---|---|---|---|---|---|---|"]
        for w in sm["wall"]:
            L.append(f"| {w['T']} C | {w['vj']:.4f} V | {w['php']:.4f} V | {w['wall']:.5f} V | "
                     f"{w['step_pred']:.4e} C | {w['step_sim']:.4e} C, {w['at'][0]:.5f}-{w['at'][1]:.5f} V | "
                     f"{w['below']:.1e} C (charge up to {w['q_max']:.2e} C) | "
                     f"{w['above']:.4e} C (spread {w['above_spread']:.0e}) |")
        L += ["",
              "The reference (`isolbox_split`, not committed: written from the kit's diodes.lib into the "
              "run folder) is dincaparea as two junctions, the bottom (pj=0) and the sidewall as a bottom "
              "junction of its own (cj=cjsw, vj=php, mj=mjsw, area = the same perimeter).  Below the wall "
              "its charge is the kit diode's to the last digit; above it the kit's is the reference's "
              "plus the constant step.  The diode's current at the wall is nothing (is=1e-25): the forward "
              "bias matters only through where the charge steps.",
              "",
              "A charge step is a node that must take a finite charge at one voltage.  The integration "
              "formula at a step h has no solution unless the node, driven freely over h, would pass the "
              "wall by about k x dQ/C (k = 1 backward Euler, 2 trapezoid): a shorter step fails Newton, "
              "ngspice cuts it by 8 and it fails again, down to 'Timestep too small'.  The p-well driven "
              "0 -> 0.45 V in 10 ns through a resistor onto 50 fF (`drive`; the ring and substrate at 0 V, "
              "at -40 C the wall, 0.41357 V, is met near the ramp's end):",
              "",
              "| T | model | R | tmax | reaches | v(pw) there | ngspice |",
              "|---|---|---|---|---|---|---|"]
        for r in sm["drive"]:
            L.append(f"| {r['T']} C | {r['model']} | {r['R']} | {r['tmax']} | {r['last'] * 1e9:.4f} ns | "
                     f"{r['v']:.5f} V | {r['why'] or 'ends'} |")
        L += ["",
              "Across the wall mid-ramp (0 -> 0.9 V in 20 ns through 10k onto 50 fF, -40 C) at a fixed "
              "step, the truncation test off (trtol 1e9): the step below which no crossing is found "
              "(`mid`):",
              "",
              "| step | method | reaches | v(pw) there | ngspice |",
              "|---|---|---|---|---|"]
        for r in sm["mid"]:
            L.append(f"| {r['h']} | {r['method']} | {r['last'] * 1e9:.4f} ns | {r['v']:.5f} V | "
                     f"{r['why'] or 'ends'} |")
    if "full" in s:
        f = s["full"]
        base = next(c for c in f["candidates"] if c["name"] == "base")
        L += ["", "## The stage's power-up, VDD first, 10 ns: where each run stops", "",
              "Each stop is a p-well's forward bias into its ring (IOVDD, still 0 V) at the wall of its "
              "temperature; with the reference model every run ends.  Forward bias: the largest over the "
              "isolated p-wells (NN1, NN2, NR_T, GP3, X1, VG2), the base run's up to where it stopped.",
              "",
              "| run | base stops at | its largest forward bias | wall | reference: largest forward bias (whole run) |",
              "|---|---|---|---|---|"]
        for r in base["runs"]:
            n = r["run"]
            T = int(n.split("_")[2][:-1])
            fw = f["forward"][n]
            where = "ends" if r["completes"] else f"{r['last'] * 1e9:.3f} ns"
            L.append(f"| {short(n)} | {where} | "
                     f"{fw['base'][0]:.4f} V ({fw['base'][1]}) | {wall(T)[0]:.5f} V | "
                     f"{fw['split'][0]:.4f} V ({fw['split'][1]}) |")
        L += ["", "## The candidates", "",
              "Each one on the 15 runs (5 corners x 3 temperatures).  'to base': the largest difference "
              "of any node voltage to the base run, over the time both have (up to where the base stopped; "
              "a restart from its start time on).  'to reference': of a run that ends, the largest "
              "difference to the reference run over the whole run.",
              "",
              "| candidate | what | ends | where the others stop (ns) | to base, largest | to reference, largest |",
              "|---|---|---|---|---|---|"]
        for c in f["candidates"]:
            rows = c["runs"]
            ends = sum(r["completes"] for r in rows)
            stops = ", ".join(f"{short(r['run'])} {r['last'] * 1e9:.2f}" if r["last"] is not None
                              else f"{short(r['run'])} at 0 ({(r['why'] or 'no waveform')})"
                              for r in rows if not r["completes"])
            vb = [tuple(r["vs_base"]) + (r["run"],) for r in rows if r.get("vs_base") and r["vs_base"][1]]
            vb = max(vb) if vb else None
            vs = [tuple(r["vs_split"]) + (r["run"],) for r in rows if r.get("vs_split") and r["vs_split"][1]]
            vs = max(vs) if vs else None
            fmt = lambda x: (f"{x[0] * 1e3:.3f} mV ({x[1]}, {short(x[3])}, {x[2] * 1e9:.2f} ns)" if x else "-")
            L.append(f"| {c['name']} | {c['what']} | {ends}/15 | {stops or '-'} | {fmt(vb)} | {fmt(vs)} |")
        o = f["others"]
        worst = max((tuple(v["diff"]) + (n,) for n in o for v in [o[n]]), key=lambda x: x[0])
        L += ["",
              f"The 45 runs that already end (VDDIO first; VDD first with the 10 us ramp): base "
              f"{sum(v['base'] for v in o.values())}/45 end, reference {sum(v['split'] for v in o.values())}/45; "
              f"the reference against the base: largest {worst[0] * 1e3:.3f} mV ({worst[1]}, {worst[3]}, "
              f"{worst[2] * 1e9:.2f} ns; the two models' charges are the same there, the difference is the "
              f"step control's: two diodes' truncation tests instead of one).  Their largest p-well forward "
              f"bias: {max(v['forward'][0] for v in o.values()):.4f} V, below every wall: no candidate that "
              f"acts only at the wall changes them.",
              "",
              "## Reading",
              "",
              "* Every stop is at the wall, with every control that leaves the charge law alone: the solver "
              "(SPARSE, KLU), the operating point's options (noopiter, gminsteps, srcsteps, ramptime: the "
              "start is right, the stop comes 8-14 ns later), damping (xmu), gear, rshunt, finer steps near "
              "the stop (they make it worse: the crossing needs a long step, not a short one), a restart "
              "from the state before it (it approaches the wall with short steps again), the truncation "
              "test off near the wall (the steps there are also held short by the inputs' breakpoints, "
              "every 0.5 ns along the ramp, and by Newton's own failures).",
              "* Looser step control everywhere (trtol 7, chgtol 1e-14, both) gets 8-9 of 15 across by "
              "chance (a long step happening to fall on the wall) and moves the one run that ended "
              "(mos_ff -40 C) by 1.0-1.4 mV (they were not run on the other 45); a run that crosses carries "
              "the spurious charge step into the node (1.5-4.8 mV from the reference afterwards).",
              "* A rounded or S-shaped VDD ramp is still 0 to 100 % in 10 ns, but it is another stimulus "
              "(150 mV from the base before the stop) and the p-wells still reach the wall: 13 of 15 stop.",
              "* mos_sf 27 C in the base crossed the wall upward once (a long step did) and stops on the way "
              "down at 14.37 ns; its waveforms after the upward crossing carry the step (2.9 mV from the "
              "reference).",
              "* The figures the stopped runs gave are the wall, not the peak: with the charge continuous "
              "the p-wells' forward bias peaks at up to 0.429 V (-40 C), 0.413 V (27 C), 0.376 V (125 C)."]
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="/work/runs/powerup/study")
    ap.add_argument("--netlist", default=str(Path("/work/main/build") / CELL / "pex" / f"{CELL}_pex.spice"))
    ap.add_argument("--small", action="store_true")
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--table-only", action="store_true")
    a = ap.parse_args()
    run_dir = Path(a.run)
    run_dir.mkdir(parents=True, exist_ok=True)
    summary = run_dir / "summary.json"
    s = json.loads(summary.read_text()) if summary.exists() else {}
    if not a.table_only:
        both = not (a.small or a.full)
        if a.small or both:
            s["small"] = small(run_dir)
        if a.full or both:
            s["full"] = full(run_dir, a.netlist)
        summary.write_text(json.dumps(s, indent=1))
    (HERE / "table.md").write_text(table(s))
    print(f"wrote {HERE / 'table.md'}")


if __name__ == "__main__":
    main()
