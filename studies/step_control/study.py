#!/usr/bin/env python3
"""Which transient step control do the driving stage's benches need?

Run from the repo root, on 4 of the machine's cores:

    FRAST_BUILD=/work/runs/step/build taskset -c 4-7 python3 studies/step_control/study.py \
        [--run DIR] [--netlist FILE] [--smoke | --only VARIANT:BENCH ... | --remeasure CAND
         | --old-check | --power-up-scan | --compare-only]

The table here was made by, in this order: --smoke (the first held point,
every variant but chg16, which was added after it); the full run (every
task whose results were missing); --only ref2:power_up (ref2's power-up,
first run at mos_sf alone, run again at both corners); --remeasure spec;
--old-check; --power-up-scan; --compare-only.  About 75 minutes of wall
time on 4 cores shared with other work, most of it the full run.

The benches (frast.signoff.held: run_all, code_runs, power_up_all,
tolerance_runs) run on frast_drvstage's extracted netlist under several step
controls, each against a reference.  A control is what sim.step_control()
puts in the deck: `option trtol=.. chgtol=..` and `tran <unit> <t_end> 0
<tmax>`, unit the bench's print step (bench.step, 10 ps; a power-up bench's
ramp / bench.power_up_steps where longer: 5 ns for the 10 us ramp).

  old     tmax = unit (10 ps; 5 ns on the 10 us power-up), trtol 7, chgtol 1e-14:
          ngspice's defaults, the benches before fa86158 (`tran 10p T 0 10p`)
  spec    tmax 1 ns, trtol 1, chgtol 1e-17: spec.toml at fa86158
  trtol1  tmax 1 ns, trtol 1, chgtol 1e-14 (default chgtol)
  chgtol  tmax 1 ns, trtol 7 (default), chgtol 1e-17
  trtol2  tmax 1 ns, trtol 2, chgtol 1e-17: cheaper, to show where it breaks
  chg16   tmax 1 ns, trtol 1, chgtol 1e-16: cheaper (in a one-run probe most of the
          spec control's cost over trtol1 was chgtol's): does 1e-16 do?
  ref     the reference: tmax = unit / 4 (2.5 ps; 1.25 ns on the 10 us
          power-up), trtol 1, chgtol 1e-17
  ref2    the reference's own check: tmax = unit / 8 (1.25 ps; 0.625 ns), on a subset

A candidate that sets tmax is a spec override (bench.tmax, bench.trtol,
bench.chgtol) in this process only, so sim.step_control() and the
independent deck (remeasure.py) both read it as they read spec.toml; the
reference's tmax below the print step is what step_control() cannot say
(it takes max(bench.tmax, unit)), so for ref and ref2 sim.step_control is
replaced here by one that returns unit / 4 or unit / 8.  Nothing else of
the benches changes: every schedule (holds, leads, break-before-make gaps,
the pattern's bits, the power-up ramps) is the same in every variant.

The overrides live in a context variable, so every variant's runs go to the
one pool (frast.runner, `nproc` workers) side by side: each (variant, bench)
is a thread calling the project's own bench function, and their runs are
taken first come, first served, so every variant meets the same load on the
shared machine.  Each run is charged in runner.LEDGER to (variant, kind),
its operating-point hint to (variant, kind + " op"), so the CPU per bench
kind is read from the ledger (ngspice's user + system time, wait4).

What is run (the points where the stage's stress and forward bias peak,
UNMET.md and frast/cells/frast_drvstage/figures.json, the typical and a fast
point), every variant but ref2:
  * held: run_all at 2.4 V mos_ss -40 C, 2.4 V mos_sf 125 C, 1.2 V mos_ss -40 C,
    2.4 V mos_tt 27 C, 1.2 V mos_tt 27 C, 2.4 V mos_ff -40 C: every transition at
    100 fF ("held light") and 5.25 pF ("held stated"), the data pattern from
    every held state at 5.25 pF ("pattern"): 66 runs a point;
  * code: code_runs, every run (5 corners x code/all x 2 edges x 2 modes, 27 C);
  * power-up: power_up_all at mos_sf -40 C and mos_ss -40 C (pvt.mos_corners and
    pvt.temperatures overridden for it), both orders, both ramps;
  * tolerance: tolerance_runs at (mos_ss, -40 C) only (supply.tolerance_points
    overridden): VDDIO and VDD +-10 %, every transition, 100 fF.
ref2 runs the held point 2.4 V mos_ss -40 C, the code bench at mos_ss and
mos_ff, and the power-up at mos_sf and mos_ss -40 C (not the tolerance runs).

Every figure every bench reports is held against ref run by run: stress
(max |V| of each device's 6 terminal pairs), forward bias of each junction,
delay, 10-90 % slew, IOVDD energy and peak current, the held state's IOVDD
leakage and its supply and bias currents.  --remeasure CAND then runs the
independent deck (frast.signoff.remeasure, under CAND's control) on CAND's
worst runs, as the flow's remeasure stage picks them, and holds it to the
bench with the spec's resim tolerances (frast.agreement.within).

A run ngspice stopped before its end (`Timestep too small` in its log: the
power-up with VDD first and the 10 ns ramp) is left out of the comparisons;
the table lists them.  --power-up-scan runs that power-up at every corner
and temperature under the chosen control to see how many stop; --old-check
shows that the old control as written here (its option line) is the deck
before fa86158; the table also holds the old control's figures to the
committed figures.json where the keys meet (the same netlist?).

Results are kept as JSON in the run folder (one file per variant and bench
task, written as each task ends; a task whose file exists is not run
again), so --compare-only rewrites studies/step_control/table.md without
simulating.  --smoke runs the first held point only (every variant).
"""
import argparse
import contextvars
import dataclasses
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import agreement, figures, kit, runner, spec  # noqa: E402
from frast.signoff import held, remeasure, sim  # noqa: E402

CELL = "frast_drvstage"
DEFAULT_RUN = Path("/work/runs/step")

CANDIDATES = {
    "old": dict(tmax=None, trtol=7, chgtol=1e-14,
                text="tmax = unit (10 ps), trtol 7, chgtol 1e-14 (ngspice's defaults; before fa86158)"),
    "spec": dict(tmax=1e-9, trtol=1, chgtol=1e-17, text="tmax 1 ns, trtol 1, chgtol 1e-17 (spec.toml at fa86158)"),
    "trtol1": dict(tmax=1e-9, trtol=1, chgtol=1e-14, text="tmax 1 ns, trtol 1, chgtol 1e-14 (default)"),
    "chgtol": dict(tmax=1e-9, trtol=7, chgtol=1e-17, text="tmax 1 ns, trtol 7 (default), chgtol 1e-17"),
    "trtol2": dict(tmax=1e-9, trtol=2, chgtol=1e-17, text="tmax 1 ns, trtol 2, chgtol 1e-17"),
    "chg16": dict(tmax=1e-9, trtol=1, chgtol=1e-16, text="tmax 1 ns, trtol 1, chgtol 1e-16"),
    "ref": dict(div=4, trtol=1, chgtol=1e-17, text="tmax = unit / 4 (2.5 ps), trtol 1, chgtol 1e-17: the reference"),
    "ref2": dict(div=8, trtol=1, chgtol=1e-17, text="tmax = unit / 8 (1.25 ps), trtol 1, chgtol 1e-17: "
                                                    "the reference's check"),
}
COMPARED = ("old", "spec", "trtol1", "chgtol", "trtol2", "chg16")
ORDER = COMPARED + ("ref", "ref2")
POINTS = [(2.4, "mos_ss", -40), (2.4, "mos_sf", 125), (1.2, "mos_ss", -40),
          (2.4, "mos_tt", 27), (1.2, "mos_tt", 27), (2.4, "mos_ff", -40)]
POWER_UP_AT = (["mos_sf", "mos_ss"], [-40])
TOLERANCE_AT = [["mos_ss", -40]]
# the reference's own check (ref2): this subset
REF2 = dict(points=[POINTS[0]], code_corners=["mos_ss", "mos_ff"], power_up_at=POWER_UP_AT,
            tolerance=False)
KINDS = ("held light", "held stated", "pattern", "code", "power-up 10ns", "power-up 10us", "tolerance")

# The convergence tolerance proposed for spec.toml (chosen from this study's
# numbers; see the table): a figure under the chosen control is converged
# when it is within it of the reference's: |x - ref| <= max(rel |ref|, abs).
# (relative, absolute floor) in SI units.  As spec.toml keys, for
# frast.spec.within(x, ref, unit, "converge"): SPEC_KEYS.
# each class's spec unit: its tolerance is the spec's [tolerance] converge_*
UNIT_OF = {"stress": "v", "forward": "v", "delay": "s", "slew": "s", "energy": "j", "peak": "peak",
           "leakage": "a", "current": "a"}
SPEC_KEYS = [("converge_rel", "delay, slew, energy, static currents: relative to the reference"),
             ("converge_abs_v", "V: stress and forward bias, absolute alone"),
             ("converge_rel_v", ""),
             ("converge_abs_s", "s: delay and slew floor"),
             ("converge_abs_j", "J: energy floor"),
             ("converge_rel_peak", "IOVDD peak current (unit 'peak'): a peak sampled on the step"),
             ("converge_abs_peak", "A: its floor"),
             ("converge_abs_a", "A: leakage and bias currents (read at t = 0, the operating point)")]


def _tolerance(unit):
    tol = spec.value("tolerance")
    return tol.get(f"converge_rel_{unit}", tol["converge_rel"]), tol[f"converge_abs_{unit}"]


# (relative, absolute floor) of each class, as frast.spec.within(x, ref, unit, "converge") reads them
PROPOSED = {cls: _tolerance(u) for cls, u in UNIT_OF.items()}
CHOSEN = "spec"
SUMMARY = HERE / "summary.json"

# ---- the variant a thread runs: spec overrides and step control ---------------
CAND = contextvars.ContextVar("step_study_cand", default=None)
OVERRIDE = contextvars.ContextVar("step_study_override", default={})
_VALUE = spec.value


def _value(key, path=spec.SPEC):
    ov = OVERRIDE.get()
    if Path(path) == spec.SPEC and key in ov:
        return ov[key]
    return _VALUE(key, path)


spec.value = _value
_STEP_CONTROL = sim.step_control


def _step_control(unit=None):
    """sim.step_control, or for ref/ref2 tmax = unit / div (below the print step)."""
    c = CANDIDATES.get(CAND.get() or "", {})
    if not c.get("div"):
        return _STEP_CONTROL(unit)
    unit = unit or spec.value("bench.step")
    return (f"option trtol={c['trtol']:g} chgtol={c['chgtol']:g}", unit, unit / c["div"])


sim.step_control = _step_control


def overrides(name):
    c = CANDIDATES[name]
    out = {"bench.trtol": c["trtol"], "bench.chgtol": c["chgtol"]}
    # old: tmax no longer than the print step (step_control takes max(tmax, unit))
    out["bench.tmax"] = c["tmax"] if c.get("tmax") else 1e-15
    return out


def enter(name, extra=None):
    CAND.set(name)
    OVERRIDE.set({**overrides(name), **(extra or {})})


# ---- each run charged to (variant, kind); its op hint to (variant, kind op) ----
# The study runs every transient in an ngspice process of its own (the
# benches' groups of runs taken apart), so each run's CPU is its own: what
# the step control costs, apart from what grouping saves (frast.signoff.held).
_EXECUTE, _MEASURED, _OP_POINT = held.execute, held._measured, sim._op_point


def _kind(bench, tr_name, load):
    if bench == "held":
        if tr_name.endswith(">pattern"):
            return "pattern"
        return "held stated" if figures.load_tag(load) else "held light"
    return {"codes": "code", "tolerance": "tolerance"}[bench]


def _planned_kind(p):
    if p.transition is None:
        ramp = p.case["transition"].split()[-1]
        return "power-up " + ramp.replace("10000ns", "10us")
    return _kind(p.sweep, p.transition.name, p.load)


def _execute(planned, root, label=None, what="held-state bench"):
    return _EXECUTE([dataclasses.replace(p, group=p.name) for p in planned], root, label, what)


def _measured(text_hash, text, run_dir, members):
    return runner.charged(CAND.get(), _planned_kind(members[0]),
                          lambda: _MEASURED(text_hash, text, run_dir, members), wall=False)


def _op_point(*args):
    owner, step = runner.STEP.get()
    return runner.charged(owner, step + " op", lambda: _OP_POINT(*args), wall=False)


held.execute, held._measured, sim._op_point = _execute, _measured, _op_point


def cell_mod():
    from frast import cells
    return cells.module(CELL)


# ---- results as plain data ---------------------------------------------------
def run_key(r):
    vdd = f" VDD {r.vdd:g}" if r.vdd is not None else ""
    return f"{r.mode:g}V{vdd} {r.corner} {r.temp:g}C{figures.load_tag(r.load)} {r.transition}"


def kind_of(r):
    if r.transition.startswith("power-up"):
        return "power-up " + r.transition.split()[-1].replace("10000ns", "10us")
    if r.vdd is not None:
        return "tolerance"
    if r.transition.endswith(">pattern"):
        return "pattern"
    if "code" in r.transition or "all" in r.transition:
        return "code"
    return "held stated" if figures.load_tag(r.load) else "held light"


def to_json(r):
    return dict(mode=r.mode, corner=r.corner, temp=r.temp, transition=r.transition, kind=r.kind,
                stress=r.stress, failures=r.failures, delay=r.delay, slew=r.slew, energy=r.energy, peak=r.peak,
                leakage=r.leakage, currents=r.currents, forward=[[d, j, v] for (d, j), v in r.forward.items()],
                case=str(r.case), load=r.load, vdd=r.vdd)


def from_json(d):
    d = dict(d)
    d["forward"] = {(a, b): v for a, b, v in d["forward"]}
    d["case"] = Path(d["case"])
    return held.HeldResult(**d)


# ---- the tasks ------------------------------------------------------------------
def tasks(smoke):
    """[(variant, bench, point or None)]: what to run."""
    out = []
    for name in ("ref", "ref2") + COMPARED:
        pts = REF2["points"] if name == "ref2" else POINTS
        out += [(name, "held", p) for p in (pts[:1] if smoke else pts)]
        if smoke:
            continue
        out += [(name, "codes", None), (name, "power_up", None)]
        if name != "ref2" or REF2["tolerance"]:
            out.append((name, "tolerance", None))
    return out


def task_file(run, name, bench, point):
    tag = f"_{point[0]:g}V_{point[1]}_{point[2]:g}C" if point else ""
    return run / "results" / f"{name}_{bench}{tag}.json"


def run_task(run, netlist, name, bench, point):
    """One (variant, bench) in this thread's own context: the bench's own
    function, its results and the ledger's rows of its kinds to JSON."""
    root = run / name / bench
    if bench == "held":
        enter(name)
        res = held.run_all(CELL, netlist, root, [point], label=f"{name} held {point}")
    elif bench == "codes":
        enter(name, {"pvt.mos_corners": REF2["code_corners"]} if name == "ref2" else None)
        res = held.code_runs(CELL, netlist, root, label=f"{name} code")
    elif bench == "power_up":
        corners, temps = REF2["power_up_at"] if name == "ref2" else POWER_UP_AT
        enter(name, {"pvt.mos_corners": corners, "pvt.temperatures": temps})
        res = held.power_up_all(CELL, netlist, root, label=f"{name} power-up")
    else:
        enter(name, {"supply.tolerance_points": TOLERANCE_AT})
        res = held.tolerance_runs(CELL, netlist, root, label=f"{name} tolerance")
    kinds = {kind_of(r) for r in res}
    with runner._ledger_lock:
        ledger = {f"{s}": dict(row) for (o, s), row in runner.LEDGER.items()
                  if o == name and (s in kinds or s.removesuffix(" op") in kinds)}
    out = dict(variant=name, bench=bench, point=point, control=CANDIDATES[name]["text"], jobs=runner.cores(),
               process=f"{PROCESS} pid {os.getpid()}",
               results=[to_json(r) for r in res], ledger=ledger, finished=time.time())
    f = task_file(run, name, bench, point)
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(out, indent=0))
    print(f"done: {name} {bench} {point or ''}: {len(res)} runs", flush=True)
    return out


PROCESS = "full"      # which invocation ran a task: "smoke" for --smoke


def simulate(run, netlist, smoke, only=None):
    global PROCESS
    PROCESS = "smoke" if smoke else "full" if not only else "only " + " ".join(only)
    todo = [t for t in tasks(smoke) if not task_file(run, *t).exists()
            and (not only or f"{t[0]}:{t[1]}" in only)]
    print(f"{len(todo)} tasks to run on {runner.cores()} cores", flush=True)
    errors = []

    def one(t):
        try:
            return run_task(run, netlist, *t)
        except Exception as e:           # one task's failure must not lose the others
            errors.append(f"{t}: {e!r}")
            print(f"FAILED {t}: {e!r}", flush=True)
    with ThreadPoolExecutor(max(1, len(todo))) as ex:
        for t in todo:
            ex.submit(contextvars.copy_context().run, one, t)
    if errors:
        raise SystemExit("failed tasks:\n" + "\n".join(errors))


ABORT = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with node (\S+)")


def aborted(r):
    """Where ngspice gave up on a run's transient before its end ('Timestep
    too small'), from the run's own log, or None.  The benches do not check
    it: the figures of such a run are those of the waveforms up to there."""
    log = Path(r.case).parent / "ngspice.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    m = ABORT.search(text)
    if m:
        return f"stopped at {float(m.group(1).rstrip(',')) * 1e9:.2f} ns (node {m.group(2).strip(chr(34))})"
    return "aborted" if "simulation(s) aborted" in text else None


def load(run):
    """{variant: {"runs": {key: HeldResult}, "cpu": {kind: tool s}, "op": {kind: s}, "n": {kind: runs}}}."""
    out, snaps = {}, {}
    for f in sorted((run / "results").glob("*.json")):
        d = json.loads(f.read_text())
        v = out.setdefault(d["variant"], dict(runs={}, cpu={}, op={}, n={}, cpu0={}, op0={}, n0={}, tasks=[],
                                                 jobs=d["jobs"], aborted={}))
        v["tasks"].append((d["bench"], d["point"]))
        for r in map(from_json, d["results"]):
            v["runs"][run_key(r)] = r
            why = aborted(r)
            if why:
                v["aborted"][run_key(r)] = why
        # each task's ledger rows are its process's running totals of the
        # variant's kinds (runner.LEDGER is per process): the largest of each
        # is that process's total.  The smoke run's (the first held point,
        # every variant but chg16, side by side) is kept apart from the rest,
        # so that each ratio is of runs that met the same load
        for step, row in d["ledger"].items():
            k = (d["variant"], d["process"], step)
            if k not in snaps or row["tool_runs"] > snaps[k]["tool_runs"]:
                snaps[k] = row
    for (name, proc, step), row in snaps.items():
        v = out[name]
        cpu, n, op = ("cpu0", "n0", "op0") if proc.startswith("smoke") else ("cpu", "n", "op")
        if step.endswith(" op"):
            v[op][step[:-3]] = v[op].get(step[:-3], 0.0) + row["tool_cpu"]
        else:
            v[cpu][step] = v[cpu].get(step, 0.0) + row["tool_cpu"]
            v[n][step] = v[n].get(step, 0) + row["tool_runs"]
    return out


# ---- comparison ---------------------------------------------------------------
CLASSES = ("stress", "forward", "forward > 0", "delay", "slew", "energy", "peak", "peak >= 1 mA", "leakage",
           "current")


def figures_of(r):
    """{(class, what): value (SI)} of one run: every figure its bench reports."""
    out = {}
    for dev, pairs in r.stress.items():
        for p, v in pairs.items():
            out[("stress", f"{dev} {p}")] = v
    for (dev, j), v in r.forward.items():
        out[("forward", f"{dev} {j}")] = v
    for what in ("delay", "slew", "energy", "peak", "leakage"):
        if getattr(r, what) is not None:
            out[(what, "")] = getattr(r, what)
    for pin, i in r.currents.items():
        out[("current", pin)] = i
    return out


class Err:
    """The largest error of one class: absolute and relative (to the
    reference), each with where; and the largest share of a tolerance."""

    def __init__(self):
        self.n = 0
        self.abs = (0.0, None, None, None)     # (|c - r|, where, c, r)
        self.rel = (0.0, None, None, None)
        self.share = (0.0, None, None, None)
        self.beyond = 0                         # figures beyond the tolerance
        self.missing = []

    def add(self, c, r, where, tol):
        if c is None or r is None:
            if (c is None) != (r is None):
                self.missing.append(where)
            return
        self.n += 1
        d = abs(c - r)
        if d > self.abs[0] or self.abs[1] is None:
            self.abs = (d, where, c, r)
        rel = d / abs(r) if r else (0.0 if d == 0 else float("inf"))
        if rel > self.rel[0] or self.rel[1] is None:
            self.rel = (rel, where, c, r)
        if tol:
            share = d / max(tol[0] * abs(r), tol[1])
            self.beyond += share > 1
            if share > self.share[0] or self.share[1] is None:
                self.share = (share, where, c, r)


def compare(cand, ref, tol=PROPOSED, skip=()):
    """{kind: {class: Err}}, the failures lists that differ, and keys in one
    only; the runs in skip (stopped before their end in either) are not compared."""
    out = {}
    fails = []
    for k in sorted(set(cand) & set(ref) - set(skip)):
        c, r = cand[k], ref[k]
        kind = kind_of(r)
        fc, fr = figures_of(c), figures_of(r)
        for key in sorted(set(fc) | set(fr)):
            cls, what = key
            where = f"{k}{', ' + what if what else ''}"
            c_, r_ = fc.get(key), fr.get(key)
            out.setdefault(kind, {}).setdefault(cls, Err()).add(c_, r_, where, tol.get(cls))
            # the figures that matter most, apart: a junction the reference
            # forward-biases, an edge IOVDD drives (its peak at least 1 mA)
            sub = {"forward": ("forward > 0", 0.0), "peak": ("peak >= 1 mA", 1e-3)}.get(cls)
            if sub and r_ is not None and r_ >= sub[1]:
                out[kind].setdefault(sub[0], Err()).add(c_, r_, where, tol.get(cls))
        if bool(c.failures) != bool(r.failures):
            fails.append(f"{k}: {c.failures or 'none'} against the reference's {r.failures or 'none'}")
    return out, fails, sorted(set(cand) ^ set(ref))


def worst_figures(runs, skip=()):
    """The collected worst of each stress pair and forward junction (the
    stage's committed figures) over held, pattern and power-up VDD-first
    runs (not those in skip): {(class, what): (value, run key)}."""
    out = {}
    for k, r in runs.items():
        if k in skip:
            continue
        kind = kind_of(r)
        if kind in ("code", "tolerance") or (kind.startswith("power-up") and "VDDIO first" in r.transition):
            continue
        for (cls, what), v in figures_of(r).items():
            if cls in ("stress", "forward") and ((cls, what) not in out or v > out[(cls, what)][0]):
                out[(cls, what)] = (v, k)
    return out


# ---- the independent deck under a control ---------------------------------------
def remeasure_dir(run, name):
    return run / "remeasure" / name


def remeasure_check(run, name):
    """The flow's remeasure choice on this study's runs of `name`: every
    stress and forward worst (held, pattern, power-up VDD first), each
    reported scenario's worst (power-up VDDIO first, each tolerance supply
    point), every code-bench edge, the timing edges and the first static
    currents of each state at the timing points studied; each run's
    measures in one independent deck under name's control."""
    data = load(run)[name]
    runs = data["runs"]
    enter(name)
    todo = {}
    for (cls, what), (v, k) in worst_figures(runs).items():
        dev, j = what.rsplit(" ", 1)
        todo.setdefault(k, []).append(((cls, dev, j), f"{cls} {what}", v, "v"))
    rep = {}
    for k, r in runs.items():
        if kind_of(r) == "tolerance":
            rep.setdefault(f"VDDIO {r.mode:g} V, VDD {r.vdd:g} V", []).append(r)
        elif kind_of(r).startswith("power-up") and "VDDIO first" in r.transition:
            rep.setdefault(r.transition.rsplit(" ", 1)[0], []).append(r)
    for key, (v, r, what) in figures.reported_worst(rep).items():
        todo.setdefault(run_key(r), []).append((what, key, v, "v"))
    static = set()
    for k, r in runs.items():
        kind = kind_of(r)
        if kind == "code":
            for what, unit in figures.CODE_FIGURES:
                if getattr(r, what) is not None:
                    todo.setdefault(k, []).append(((what,), f"{what} {k}", getattr(r, what), figures.UNITS[unit][0]))
        if kind in ("held light", "held stated") and (r.mode, r.corner, r.temp) in figures.timing_points():
            sk = figures.state_key("leakage", r)
            if kind == "held light" and sk not in static:
                static.add(sk)
                todo.setdefault(k, []).append((("leakage",), sk, r.leakage, "a"))
                for pin, i in r.currents.items():
                    todo[k].append((("current", pin), figures.state_key(f"current {pin}", r), i, "a"))
            if r.kind:
                for what, unit in figures.EDGE_FIGURES:
                    todo.setdefault(k, []).append(((what,), figures.edge_key(what, r), getattr(r, what),
                                                   figures.UNITS[unit][0]))
    out_dir = remeasure_dir(run, name)

    def one(item):
        k, ms = item
        case = runs[k].case
        log, vals = remeasure.run(case, [m for m, *_ in ms], out_dir / Path(case).parent.name)
        return [dict(key=key, run=k, unit=u, bench=v, independent=x, agrees=agreement.within(v, x, u))
                for (_, key, v, u), x in zip(ms, vals)]
    ctx = contextvars.copy_context()
    rows = [row for rows in ctx.run(runner.fanout, one, list(todo.items()), "remeasure") for row in rows]
    (run / f"remeasure_{name}.json").write_text(json.dumps(dict(variant=name, decks=len(todo), rows=rows), indent=0))
    return rows


def old_check(run):
    """The old control as this study writes it (`option trtol=7 chgtol=1e-14`,
    ngspice's defaults, and tmax = unit) against the deck before fa86158
    (no option line): one old run's deck (with its nodesets) simulated both
    ways; are the waveform files byte for byte the same?"""
    d = run / "old" / "held" / "2.4V_mos_ss_-40C_Z1-PD"
    text = (d / "bench.spice").read_text()
    opt = "option trtol=7 chgtol=1e-14\n"
    if opt not in text:
        raise SystemExit(f"{d / 'bench.spice'} has no {opt!r}")
    out = run / "old_check"
    out.mkdir(parents=True, exist_ok=True)
    waves = []
    for name, deck in (("with_option", text), ("without_option", text.replace(opt, ""))):
        (out / f"{name}.spice").write_text(deck.replace("wrdata wave.txt", f"wrdata {name}.txt"))
        runner.run(["ngspice", "-b", f"{name}.spice"], out, f"{name}.log", check=True)
        waves.append((out / f"{name}.txt").read_bytes())
    same = waves[0] == waves[1]
    for name in ("with_option", "without_option"):
        (out / f"{name}.txt").unlink()
    res = dict(run=str(d), same=same, lines=waves[0].count(b"\n"))
    (run / "old_check.json").write_text(json.dumps(res))
    return res


def power_up_scan(run, netlist):
    """The power-up with VDD first and the 10 ns ramp at every corner and
    temperature, under the chosen control (the spec's): does ngspice reach
    the run's end?  [(corner, C, where it stopped or None, worst forward)]."""
    enter(CHOSEN)

    def one(x):
        c, t = x
        d = run / "power_up_scan" / f"{c}_{t:g}C"
        p, = [p for p in held.plan_power_up(CELL, netlist)
              if (p.corner, p.temp, p.case["transition"]) == (c, t, held.power_up_name("VDD", 10e-9))]
        r, = held.execute([p], d)
        (k, v) = max(r.forward.items(), key=lambda kv: kv[1])
        return [c, t, aborted(r), f"{k[0]} {k[1]}", v]
    pts = [(c, t) for c in spec.value("pvt.mos_corners") for t in spec.value("pvt.temperatures")]
    rows = contextvars.copy_context().run(runner.fanout, one, pts, "power-up scan")
    (run / "power_up_scan.json").write_text(json.dumps(rows))
    return rows


# the last commit whose figures the old control measured (figures.json then
# held {key: {value, unit}} alone)
OLD_FIGURES = "65f3952"


def committed_check(runs):
    """The old control's figures against the ones committed at OLD_FIGURES
    (the cell's figures.json, measured with that control) where this study
    measured the same key: the edges and static currents at the timing points
    studied and the code bench.  (compared, [(key, measured, committed, unit)]
    beyond the committed tolerance, largest relative difference and its key)."""
    import subprocess
    from frast import cells
    rel_path = cells.figures(CELL).relative_to(ROOT)
    committed = json.loads(subprocess.run(["git", "show", f"{OLD_FIGURES}:{rel_path}"], cwd=ROOT, check=True,
                                          capture_output=True, text=True).stdout)
    regen = {}
    for r in runs.values():
        kind = kind_of(r)
        if kind == "code":
            for what, unit in figures.CODE_FIGURES:
                if getattr(r, what) is not None:
                    regen[figures.edge_key(what, r)] = figures.figure(getattr(r, what), unit)
        elif kind in ("held light", "held stated") and (r.mode, r.corner, r.temp) in figures.timing_points():
            if kind == "held light":
                regen[figures.state_key("leakage", r)] = figures.figure(r.leakage, "nA")
                for pin, i in r.currents.items():
                    regen[figures.state_key(f"current {pin}", r)] = figures.figure(i, "nA")
            if r.kind:
                for what, unit in figures.EDGE_FIGURES:
                    regen[figures.edge_key(what, r)] = figures.figure(getattr(r, what), unit)
    keys = sorted(set(regen) & set(committed))
    bad = [(k, regen[k]["value"], committed[k]["value"], committed[k]["unit"]) for k in keys
           if not figures.agrees(regen[k]["value"], committed[k]["value"], committed[k]["unit"])]
    rel = max(((abs(regen[k]["value"] - committed[k]["value"]) / abs(committed[k]["value"]), k) for k in keys
               if committed[k]["value"]), default=(0, None))
    return len(keys), bad, rel


# ---- table ----------------------------------------------------------------------
SCALE = {"stress": (1e-3, "mV"), "forward": (1e-3, "mV"), "forward > 0": (1e-3, "mV"), "delay": (1e-12, "ps"),
         "slew": (1e-12, "ps"), "energy": (1e-15, "fJ"), "peak": (1e-6, "uA"), "peak >= 1 mA": (1e-3, "mA"),
         "leakage": (1e-12, "pA"), "current": (1e-12, "pA")}
# what a class's error is stated as in the summary: absolute, or relative
AS = {"stress": "abs", "forward": "abs", "forward > 0": "abs", "delay": "abs", "slew": "abs", "energy": "rel",
      "peak": "abs", "peak >= 1 mA": "rel", "leakage": "rel", "current": "rel"}


def fmt_err(e, cls, how=None):
    how = how or AS[cls]
    if e is None or e.n == 0:
        return "-"
    if how == "abs":
        s, u = SCALE[cls]
        return f"{e.abs[0] / s:.2f} {u}"
    return f"{100 * e.rel[0]:.2f} %"


def fmt_where(e, cls, how=None):
    how = how or AS[cls]
    d, where, c, r = e.abs if how == "abs" else e.rel
    s, u = SCALE[cls]
    return f"{where}: {c / s:.5g} against {r / s:.5g} {u}"


def table(run, rem=None):
    data = load(run)
    ref = data["ref"]["runs"]
    stopped = lambda n: set(data[n]["aborted"]) | set(data["ref"]["aborted"])
    comps = {n: compare(data[n]["runs"], ref, skip=stopped(n)) for n in COMPARED if n in data}
    present = [n for n in COMPARED if n in data]
    kinds = [k for k in KINDS if any(k in c[0] for c in comps.values())]
    n_ref = {k: sum(kind_of(r) == k for r in ref.values()) for k in kinds}
    L = ["# The driving stage's benches: which step control",
         "",
         "Written by `studies/step_control/study.py` (`--compare-only` rewrites it from the kept JSON). "
         f"frast_drvstage's extracted netlist (kpex 2.5D, capacitance only, built from this branch), "
         f"the project's own bench functions (frast.signoff.held), {data['ref']['jobs']} "
         "runs at a time in the one pool (`taskset -c 4-7`: 4 cores of a machine shared with other work).",
         "",
         "## What was run",
         "",
         "Step controls (unit: the bench's print step, bench.step = 10 ps; the power-up's ramp / 2000 "
         "where longer, 5 ns for the 10 us ramp):",
         ""]
    for n in ("old",) + COMPARED[1:] + ("ref", "ref2"):
        L.append(f"* `{n}`: {CANDIDATES[n]['text']}" + ("" if n in data else " (not run)"))
    oc = run / "old_check.json"
    if oc.exists():
        o = json.loads(oc.read_text())
        L += ["", f"The old control written as this study writes it (`option trtol=7 chgtol=1e-14`, tmax = unit) "
                  f"is the deck before fa86158: one old run's deck ({Path(o['run']).name}) simulated with and "
                  f"without the option line gives {'byte-identical' if o['same'] else 'DIFFERENT'} waveform files "
                  f"({o['lines']} lines; `--old-check`)."]
    if "old" in data:
        n, bad, (rel, rk) = committed_check(data["old"]["runs"])
        lead = ("The old control reproduces the committed figures, so this extracted netlist is the one they "
                "were measured on: its" if not bad else "The old control's")
        L += ["", f"{lead} figures against frast/cells/frast_drvstage/figures.json where this study measured the same "
                  f"key (the edges and static currents at mos_tt 27 C, both loads and modes, and the code bench): "
                  f"{n} compared, {n - len(bad)} within the committed tolerance (1 % or the unit's floor), largest "
                  f"relative difference {100 * rel:.2f} % ({rk})."]
        L += [f"* beyond it: {k}: {m} against {c} {u}" for k, m, c, u in bad[:10]]
    L += ["",
          "Every schedule is the same in every variant (holds, leads, gaps, bits, ramps); only the "
          "deck's `option trtol chgtol` and the tran line's tmax differ. On the 10 us power-up "
          "ramp every candidate's tmax is its unit, 5 ns (ref 1.25 ns, ref2 0.625 ns).",
          "",
          "Runs of each kind (the reference's; every candidate ran the same):",
          "",
          "| kind | runs | what |", "|---|---|---|"]
    what = {"held light": "run_all, every ordered pair of the 6 held states at 100 fF, at "
                          + "; ".join(f"{m:g} V {c} {t:g} C" for m, c, t in POINTS),
            "held stated": "the same at 5.25 pF",
            "pattern": "the data pattern from every held state at 5.25 pF, the same points",
            "code": "code_runs: every run (5 corners x code/all x rise/fall x 2 VDDIO modes, 5.25 pF, 27 C)",
            "power-up 10ns": "power_up_all at mos_sf -40 C and mos_ss -40 C, VDD first and VDDIO first, "
                             "10 ns ramp (2.4 V)",
            "power-up 10us": "the same with the 10 us ramp",
            "tolerance": "tolerance_runs at (mos_ss, -40 C): VDDIO 2.64/2.16 V x VDD 1.32/1.08 V, every "
                         "transition, 100 fF"}
    for k in kinds:
        L.append(f"| {k} | {n_ref[k]} | {what[k]} |")
    ab = {n: data[n]["aborted"] for n in data if data[n]["aborted"]}
    if ab:
        keys = sorted({k for a in ab.values() for k in a})
        L += ["", "### Runs ngspice stopped before their end", "",
              "These runs end in `Timestep too small` (their logs; none of the benches checks that a "
              "transient reached its end, so their figures are those of the waveforms up to there). They are "
              "left out of every comparison below, in every variant.", "",
              "| run | " + " | ".join(n for n in ORDER if n in ab) + " |", "|---|" + "---|" * len(ab)]
        for k in keys:
            L.append(f"| {k} | " + " | ".join(ab[n].get(k, "reached its end") for n in ORDER if n in ab) + " |")
    L += ["",
          "Not run: the other 24 PVT points of the held bench; the power-up at the other 13 corner/"
          "temperatures; the tolerance runs at (mos_ff, 125 C); the order stage's shuffled netlist; ref2 on "
          "the tolerance runs.",
          ""]
    mark = len(L)
    L += ["## Largest error against the reference, per bench kind and figure class",
          "",
          "Stress (max |V| of each device's six terminal pairs) and forward bias (each junction) in mV; "
          "delay and 10-90 % slew in ps; IOVDD energy, IOVDD peak current, held-state IOVDD leakage and "
          "supply/bias currents relative to the reference's value. Each cell is the largest over every "
          "figure of every run of that kind.",
          ""]
    for cls in CLASSES:
        rows = [k for k in kinds if any(cls in c[0].get(k, {}) and c[0][k][cls].n for c in comps.values())]
        if not rows:
            continue
        L += [f"### {cls}", "", "| kind | figures | " + " | ".join(present) + " |",
              "|---|---|" + "---|" * len(present)]
        for k in rows:
            n = max(comps[p][0].get(k, {}).get(cls, Err()).n for p in present)
            L.append(f"| {k} | {n} | " + " | ".join(fmt_err(comps[p][0].get(k, {}).get(cls), cls) for p in present)
                     + " |")
        if cls in ("delay", "slew"):
            rel = lambda p: max((comps[p][0][k][cls].rel[0] for k in rows if cls in comps[p][0].get(k, {})),
                                default=0)
            L.append("| (relative, largest) | | " + " | ".join(f"{100 * rel(p):.2f} %" for p in present) + " |")
        L.append("")
        L.append("Where each candidate's largest is:")
        L.append("")
        for p in present:
            es = [(comps[p][0][k][cls], k) for k in rows if cls in comps[p][0].get(k, {}) and comps[p][0][k][cls].n]
            if not es:
                continue
            e, k = max(es, key=lambda x: x[0].abs[0] if AS[cls] == "abs" else x[0].rel[0])
            L.append(f"* {p} ({k}): {fmt_where(e, cls)}")
        L.append("")
    # failures and missing figures
    L += ["## Verdict-level differences", ""]
    for p in present:
        _, fails, only = comps[p]
        miss = [m for kk in comps[p][0].values() for e in kk.values() for m in e.missing]
        L.append(f"* {p}: failures lists that differ from the reference's: {len(fails)}; figures measured in "
                 f"one only: {len(miss)}; runs in one only: {len(only)}")
        L += [f"  * {x}" for x in fails[:5] + miss[:5] + only[:5]]
    wr = worst_figures(ref, set(data["ref"]["aborted"]))
    lims = {"stress": spec.value("stress.limit"), "forward": spec.value("stress.forward_limit")}
    L += ["", "The collected worst of each stress pair and forward junction (held, pattern and power-up VDD "
              "first runs, as the stage's figures collect them, less the runs that stopped early) against "
              "the reference's, and verdicts "
              f"against stress.limit {lims['stress']} V / stress.forward_limit {lims['forward']} V that "
              "differ from the reference's:", "",
          "| candidate | collected figures | largest difference | where | verdicts that differ |",
          "|---|---|---|---|---|"]
    for p in present:
        wc = worst_figures(data[p]["runs"], stopped(p))
        wr = worst_figures(ref, stopped(p))
        big = max(((abs(wc[k][0] - wr[k][0]), k) for k in set(wc) & set(wr)), default=(0, None))
        flips = [f"{k[0]} {k[1]} {wc[k][0]:.4f} against {wr[k][0]:.4f}" for k in set(wc) & set(wr)
                 if (wc[k][0] > lims[k[0]]) != (wr[k][0] > lims[k[0]])]
        wk = big[1]
        L.append(f"| {p} | {len(wc)} | {1e3 * big[0]:.2f} mV | "
                 + (f"{wk[0]} {wk[1]} ({wc[wk][1]}: {wc[wk][0]:.4f} V; ref {wr[wk][0]:.4f} V)" if wk else "-")
                 + f" | {len(flips)}{': ' + '; '.join(sorted(flips)) if flips else ''} |")
    # the reference's own check
    if "ref2" in data:
        c2, f2, _ = compare(data["ref2"]["runs"], ref, skip=stopped("ref2"))
        L += ["", "## The reference's own check: ref (unit / 4) against ref2 (unit / 8)", "",
              "On ref2's subset: " + ", ".join(f"{k} {sum(kind_of(r) == k for r in data['ref2']['runs'].values())}"
                                               for k in KINDS if k in c2) + " runs.", "",
              "| kind | " + " | ".join(CLASSES) + " |", "|---|" + "---|" * len(CLASSES)]
        for k in [k for k in KINDS if k in c2]:
            L.append(f"| {k} | " + " | ".join(fmt_err(c2[k].get(cls), cls) for cls in CLASSES) + " |")
        L += ["", "Where the largest of each class is:", ""]
        for cls in CLASSES:
            es = [(c2[k][cls], k) for k in c2 if cls in c2[k] and c2[k][cls].n]
            if es:
                e, k = max(es, key=lambda x: x[0].abs[0] if AS[cls] == "abs" else x[0].rel[0])
                L.append(f"* {cls} ({k}): {fmt_where(e, cls)}")
        L.append(f"* failures lists that differ: {len(f2)}")
    # CPU
    old = data.get("old")
    names = [n for n in present + ["ref", "ref2"] if n in data]
    L += ["", "## CPU", "",
          "Transient CPU (ngspice user + system, from runner.LEDGER) of each kind's runs, over the old "
          "control's for the same runs; the operating-point hints (op_hint, shared by runs from one state "
          "and independent of the step control) are not in it. The variants' runs went to one pool side by "
          "side, so each met the same load; CPU time itself grows with the machine's load (its other work "
          "shares the cores' caches and pipelines), so only ratios of runs made together are given. "
          "The held point 2.4 V mos_ss -40 C ran first, in the smoke run (every variant but chg16): it is "
          "left out of the first table and given alone in the second. Where a variant ran other runs than "
          "old (ref2: a subset; chg16: its first held point in the full run too) the ratio is per run; "
          "`all` weighs each kind's CPU per run by old's runs of that kind.", "",
          "Full run (every held point but the first; the code, power-up and tolerance runs):", "",
          "| kind | " + " | ".join(names) + " | old's CPU per run |", "|---|" + "---|" * (len(names) + 1)]

    def ratio(n, k, cpu="cpu", cnt="n"):
        d = data[n]
        if not (old and d[cpu].get(k) and d[cnt].get(k) and old[cpu].get(k)):
            return "-"
        if d[cnt][k] != old[cnt][k]:
            # a subset (ref2) or more runs (chg16's held, with the first point): per run
            return f"{(d[cpu][k] / d[cnt][k]) / (old[cpu][k] / old[cnt][k]):.2f} (per run)"
        return f"{d[cpu][k] / old[cpu][k]:.2f}"

    def overall(n, cpu="cpu", cnt="n"):
        """n's CPU per run of each kind, on old's runs of those kinds, over old's CPU."""
        d, ks = data[n], [k for k in old[cpu] if old[cnt].get(k)]
        if n == "ref2" or not all(d[cnt].get(k) for k in ks):
            return "-"
        return f"{sum(d[cpu][k] / d[cnt][k] * old[cnt][k] for k in ks) / sum(old[cpu][k] for k in ks):.2f}"
    for k in kinds:
        per = f"{old['cpu'][k] / old['n'][k]:.2f} s" if old and old["cpu"].get(k) else "-"
        L.append(f"| {k} | " + " | ".join(ratio(n, k) for n in names) + f" | {per} |")
    if old:
        L.append("| all | " + " | ".join(overall(n) for n in names) + " | |")
        L += ["", "Smoke run (the held point 2.4 V mos_ss -40 C, every variant but chg16 side by side):", "",
              "| kind | " + " | ".join(names) + " | old's CPU per run |", "|---|" + "---|" * (len(names) + 1)]
        for k in ("held light", "held stated", "pattern"):
            per = f"{old['cpu0'][k] / old['n0'][k]:.2f} s" if old["cpu0"].get(k) else "-"
            L.append(f"| {k} | " + " | ".join(ratio(n, k, "cpu0", "n0") for n in names) + f" | {per} |")
        L.append("| all | " + " | ".join(overall(n, "cpu0", "n0") for n in names) + " | |")
        ops = {n: sum(data[n]["op"].values()) + sum(data[n]["op0"].values()) for n in present}
        allold = sum(old["cpu"].values()) + sum(old["cpu0"].values())
        L += ["", "Op-hint CPU, all kinds, over the old control's transient CPU: "
              + ", ".join(f"{n} {ops[n] / allold:.2f}" for n in ops)
              + " (variants whose `option` lines are the same share their op hints: each is charged "
                "to whichever asked first)."]
    # the proposal
    L += ["", "## Every candidate against the proposed convergence tolerance", "",
          "A figure is within when |candidate - ref| <= max(rel x |ref|, abs); the cell is the largest "
          "|candidate - ref| / allowed over every figure of that class in every run of the study "
          "(1.00 = at the tolerance), and in brackets how many figures are beyond it.", "",
          "| class | rel | abs | " + " | ".join(present) + " |", "|---|---|---|" + "---|" * len(present)]
    for cls in CLASSES:
        if "forward > 0" == cls or "peak >=" in cls:
            continue
        s, u = SCALE[cls]
        rel, ab = PROPOSED[cls]
        cells_ = []
        for p in present:
            es = [comps[p][0][k][cls] for k in kinds if cls in comps[p][0].get(k, {}) and comps[p][0][k][cls].n]
            cells_.append(f"{max((e.share[0] for e in es), default=0):.2f} ({sum(e.beyond for e in es)})"
                          if es else "-")
        L.append(f"| {cls} | {rel:g} | {ab / s:g} {u} | " + " | ".join(cells_) + " |")
    if CHOSEN in comps:
        L += ["", f"Where the chosen control ({CHOSEN}) comes nearest to it, per class:", ""]
        for cls in CLASSES:
            es = [(comps[CHOSEN][0][k][cls], k) for k in kinds if cls in comps[CHOSEN][0].get(k, {})
                  and comps[CHOSEN][0][k][cls].n]
            if not es or "forward > 0" == cls or "peak >=" in cls:
                continue
            e, k = max(es, key=lambda x: x[0].share[0])
            s, u = SCALE[cls]
            sh, where, c, r = e.share
            L.append(f"* {cls}, {sh:.2f} ({k}): {where}: {c / s:.5g} against {r / s:.5g} {u}")
    if rem:
        bad = [r for r in rem if not r["agrees"]]
        L += ["", f"## The independent deck under {CHOSEN}'s control", "",
              f"frast.signoff.remeasure on {len({r['run'] for r in rem})} runs of {CHOSEN} (the worst of each "
              f"stress pair and junction, each reported scenario's worst, every code-bench edge, the timing "
              f"edges and the static currents at mos_tt 27 C), {len(rem)} figures, against the bench under "
              f"the spec's resim tolerances (frast.agreement.within): {len(rem) - len(bad)} agree, {len(bad)} do not."]
        for unit, label, s, u in (("v", "stress/forward", 1e-3, "mV"), ("s", "delay/slew", 1e-12, "ps"),
                                  ("j", "energy", 1e-15, "fJ"), ("a", "peak/leakage/current", 1e-9, "nA")):
            sel = [r for r in rem if r["unit"] == unit and r["bench"] is not None and r["independent"] is not None]
            if sel:
                w = max(sel, key=lambda r: abs(r["independent"] - r["bench"]))
                L.append(f"* {label}: {len(sel)} figures, largest difference "
                         f"{abs(w['independent'] - w['bench']) / s:.3g} {u} ({w['key']}, {w['run']})")
        L += [f"* does not agree: {r['key']} ({r['run']}): bench {r['bench']}, independent {r['independent']}"
              for r in bad[:20]]
        short = sorted({r["run"] for r in rem if r["run"] in data[CHOSEN]["aborted"]})
        if short:
            stops = []
            for k in short:
                log = remeasure_dir(run, CHOSEN) / Path(data[CHOSEN]["runs"][k].case).parent.name / "remeasure.log"
                m = ABORT.search(log.read_text(errors="replace")) if log.exists() else None
                stops.append(f"{k}: the bench {data[CHOSEN]['aborted'][k]}, the independent deck "
                             + (f"stopped at {float(m.group(1).rstrip(',')) * 1e9:.2f} ns" if m else "reached its end"))
            L += ["", "Among them the runs that stopped before their end (the gated power-up, VDD first, 10 ns): "
                      "the independent deck stops where the bench does, so the two agree on the same cut "
                      "waveforms:", ""] + [f"* {x}" for x in stops]
    L[mark:mark] = summary(data, comps, present, kinds, overall, c2 if "ref2" in data else None, run)
    text = "\n".join(L) + "\n"
    return text


def largest(comps, p, kinds, cls, how=None):
    """(error, kind) of p's largest error of a class over the kinds."""
    how = how or AS[cls]
    es = [(comps[p][0][k][cls], k) for k in kinds if cls in comps[p][0].get(k, {}) and comps[p][0][k][cls].n]
    if not es:
        return None, None
    e, k = max(es, key=lambda x: x[0].abs[0] if how == "abs" else x[0].rel[0])
    return (e.abs[0] if how == "abs" else e.rel[0]), k


def fmt_value(v, cls):
    s_, u = SCALE[cls]
    return "-" if v is None else f"{v / s_:.2f} {u}" if AS[cls] == "abs" else f"{100 * v:.2f} %"


def scan_lines(run):
    f = run / "power_up_scan.json"
    if not f.exists():
        return []
    rows = json.loads(f.read_text())
    cut = [r for r in rows if r[2]]
    head = [f"  * `--power-up-scan` ran it at every corner and temperature under the chosen control: "
            f"{len(cut)} of {len(rows)} stop early, every one before the VDDIO ramp starts (17 ns):", "",
            "    | corner | C | run | worst forward bias (of the run as far as it went) |", "    |---|---|---|---|"]
    body = [f"    | {c} | {t:g} | {why or 'reached its end (33 ns)'} | {w} {v:.3f} V |" for c, t, why, w, v in rows]
    return head + body + [""]


def summary(data, comps, present, kinds, overall, c2, run):
    """The key numbers, the proposal and why."""
    def beyond(p):
        return sum(comps[p][0][k][c].beyond for k in kinds for c in CLASSES
                   if c in comps[p][0].get(k, {}) and c in PROPOSED)
    cols = ("stress", "forward", "delay", "slew", "energy", "peak >= 1 mA", "peak")
    L = ["## Summary", "",
         "Each candidate's largest error against the reference over every figure of every run studied "
         "(the runs that stopped early left out), how many figures are beyond the proposed convergence "
         "tolerance (below), and its transient CPU over the old control's (full run):", "",
         "| candidate | " + " | ".join(cols) + " | beyond the tolerance | CPU |", "|---|" + "---|" * (len(cols) + 2)]
    for p in present:
        L.append(f"| {p} | " + " | ".join(fmt_value(largest(comps, p, kinds, c)[0], c) for c in cols)
                 + f" | {beyond(p)} | {overall(p)} |")
    if c2:
        def ref_err(cls):
            es = [c2[k][cls] for k in c2 if cls in c2[k] and c2[k][cls].n]
            return max((e.abs[0] if AS[cls] == "abs" else e.rel[0] for e in es), default=None)
        L.append("| ref against ref2 (the reference's check, its subset) | "
                 + " | ".join(fmt_value(ref_err(c), c) for c in cols) + f" | | ref: {overall('ref')} |")
    keys = "\n".join(f"{k} = {spec.value('tolerance.' + k):g}" + (f"    # {why}" if why else "")
                     for k, why in SPEC_KEYS)
    # what tests/test_step_control.py holds the spec to: each candidate's
    # control, how many figures are beyond the tolerance, and per class the
    # figure nearest its edge (candidate's, reference's value and where)
    SUMMARY.write_text(json.dumps({
        "chosen": CHOSEN,
        "candidates": {p: {"control": {k: CANDIDATES[p][k] for k in ("tmax", "trtol", "chgtol")},
                           "beyond": beyond(p),
                           "nearest": {c: list(e.share[1:]) for c in CLASSES if c in PROPOSED
                                       for e in [max((comps[p][0][k][c] for k in kinds if c in comps[p][0].get(k, {})),
                                                     key=lambda e: e.share[0], default=None)] if e and e.n}}
                       for p in present}}, indent=1, sort_keys=True) + "\n")
    L += ["", "## Proposal", "",
          f"The step control: keep spec.toml's `bench.tmax = 1e-9`, `bench.trtol = 1`, `bench.chgtol = 1e-17` "
          f"(`{CHOSEN}`, what fa86158 wrote). Its convergence tolerance, the keys of spec.toml's `[tolerance]` "
          "that `frast.spec.within(x, ref, unit, \"converge\")` reads (the IOVDD peak current as unit `peak`), "
          "as the study reads them:", "",
          "```toml", keys, "```", "",
          "Why:",
          f"* `{CHOSEN}` is within it at every figure of every run studied ({beyond(CHOSEN)} beyond); its largest "
          "share of it per class is in the last tables below. The reference's own error (ref against ref2, "
          "on its subset) is a small part of the stress and forward tolerance, so a candidate's error is "
          "its own, not the reference's.",
          "* Neither tolerance alone does it: trtol 1 with the default chgtol (`trtol1`, "
          f"{fmt_value(largest(comps, 'trtol1', kinds, 'stress')[0], 'stress')}) and chgtol 1e-17 with the "
          f"default trtol (`chgtol`, {fmt_value(largest(comps, 'chgtol', kinds, 'forward')[0], 'forward')}) are "
          "tens of mV off in stress and forward bias: with a charge tolerance of 1e-14 C the truncation "
          "error of the fF-scale inner nodes is not controlled, and with trtol 7 each step may carry seven "
          "times the truncation error, so fast overshoots are stepped over. Both change forward-bias "
          "verdicts against stress.forward_limit (the collected figures' table below).",
          "* The cheaper ones break: `trtol2` is up to "
          f"{fmt_value(largest(comps, 'trtol2', kinds, 'stress')[0], 'stress')} off in stress "
          f"({beyond('trtol2')} figures beyond the tolerance); `old` (the fixed 10 ps step with "
          f"ngspice's defaults) up to {fmt_value(largest(comps, 'old', kinds, 'stress')[0], 'stress')} in stress "
          f"and forward bias and {fmt_value(largest(comps, 'old', kinds, 'peak >= 1 mA')[0], 'peak >= 1 mA')} "
          "in the IOVDD peak of an edge.",
          f"* `chg16` (chgtol 1e-16) is also within the tolerance at a little less CPU ({overall('chg16')} "
          f"against {overall(CHOSEN)} of old's), with less margin in stress, slew and peak current; the "
          f"study shows no figure it misses, so it is the step if CPU must fall further. `{CHOSEN}` keeps "
          "the margin.",
          "* The tolerance's numbers: 10 mV on a stress or forward maximum (the committed figures' floor, "
          "half the 20 mV by which the independent deck may differ); 1 % (floor 1 ps) on delay and slew "
          "and 1 % on energy: the committed figures' relative tolerance; 2 % (floor 50 uA) on the IOVDD "
          "peak, the least converged figure (a spike shorter than the step is sampled, not integrated): "
          "the chosen control is within about 1 % of it on every edge that draws a milliamp or more. The "
          "static currents are read at t = 0, the operating point, which the step control does not touch "
          "(the same in every variant).",
          "* On the 10 us power-up ramp tmax is the bench's unit there (5 ns, ramp / 2000) in every "
          "candidate, as in the old control: every candidate is within 0.2 mV of the reference (tmax "
          "1.25 ns), and trtol 1 costs 1.1 to 1.2 times old's CPU there.",
          "",
          "## Found on the way (not changed here: the study changes nothing under frast/)", "",
          "* Every power-up run with VDD first and the 10 ns ramp that was run (mos_sf and mos_ss, -40 C) "
          "stops with ngspice's `Timestep too small` about 11 ns in, near the end of the VDD ramp (node "
          "nn2_a, or vvg2#branch), of 33 ns: in every control, the reference and its check included, so it "
          "is not the step control's doing. The VDDIO ramp of these runs is never simulated. Neither "
          "held.power_up_run nor sim.simulate checks that a transient reached its end (a run whose "
          "waveform ends early is measured as it is), and the independent deck stops at the same time, so "
          "agreement does not catch it either. UNMET.md's forward-bias rows of the isolated p-wells "
          "(0.413-0.414 V) name such runs ('power-up VDD first 10ns' at mos_sf and mos_tt -40 C). A hook "
          "would be a check in sim.simulate (or the benches) that the waveform's last time is the deck's "
          "t_end.",
          *scan_lines(run),
          "* sim.step_control() returns three values (option line, unit, tmax); its docstring says two. It "
          "takes tmax = max(bench.tmax, unit), so a tmax below the print step (this study's reference) "
          "cannot be said through the spec: the study replaces sim.step_control for ref and ref2.",
          ""]
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", type=Path, default=DEFAULT_RUN)
    ap.add_argument("--netlist", type=Path, default=None,
                    help="extracted netlist (default: $FRAST_BUILD/frast_drvstage/pex/frast_drvstage_pex.spice)")
    ap.add_argument("--smoke", action="store_true", help="the first held point only, every variant")
    ap.add_argument("--compare-only", action="store_true", help="write the table from the kept results")
    ap.add_argument("--remeasure", metavar="CAND", help="run the independent deck on CAND's worst runs")
    ap.add_argument("--only", nargs="*", metavar="VARIANT:BENCH",
                    help="run only these tasks (e.g. ref2:power_up) where their results are missing")
    ap.add_argument("--power-up-scan", action="store_true",
                    help="the power-up, VDD first, 10 ns, at every corner and temperature: does it reach its end?")
    ap.add_argument("--old-check", action="store_true",
                    help="the old control with and without its option line: the same waveforms?")
    ap.add_argument("--table", type=Path, default=HERE / "table.md")
    args = ap.parse_args()
    kit.check()
    run = args.run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    netlist = (args.netlist or runner.BUILD / CELL / "pex" / f"{CELL}_pex.spice").resolve()
    if args.old_check:
        print(old_check(run))
    elif args.power_up_scan:
        print(power_up_scan(run, netlist))
    elif not args.compare_only and not args.remeasure:
        simulate(run, netlist, args.smoke, args.only)
    rem = None
    if args.remeasure:
        rem = remeasure_check(run, args.remeasure)
    elif (run / f"remeasure_{CHOSEN}.json").exists():
        rem = json.loads((run / f"remeasure_{CHOSEN}.json").read_text())["rows"]
    text = table(run, rem)
    args.table.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
