#!/usr/bin/env python3
"""Is bench.step = 10 ps finer than the held-state figures need?

Run from the repo root:

    python3 studies/held_step/study.py [--run DIR] [--netlist FILE]
                                       [--points K] [--only a|b] [--compare-only]

Runs the driving stage's held-state bench (frast.signoff.held.run_all, every
transition at every PVT point: 2 VDDIO modes x 5 corners x 3 temperatures x
30 transitions = 900 runs) twice on the same extracted netlist:

  a  as spec.toml says: bench.step 10 ps, hold/lead/bbm/vector steps 1000/100/50/500;
  b  bench.step 20 ps with every step count halved (500/50/25/250), so every
     hold lasts as long as in a.

Variant b is an override of frast.spec.value in this process (spec.toml is
not touched).  Every ngspice child is reaped with os.wait4, so each run's CPU
(user + system) of its operating-point hint and of its transient is measured
(frast.runner.run is replaced here by the same call with that measurement).

Then every figure of every run of b is held against a (stress of each device
pair and junction forward bias within 0.02 V; delay and slew within 5 % or
2 ps; IOVDD energy 5 % or 5 fJ; held-state leakage and bias/supply currents
5 % or 5 pA; the failures list empty in both or in neither), and so are the
collected figures (frast.figures.collect), with the spec's resim tolerances
(which are those numbers).  The runs of the worst stress and forward-bias
disagreements are run once more at 5 ps (every count doubled, variant c),
one at a time, to show whether 10 ps is itself converged there.  The op-hint decks are compared with every PWL
source reduced to its t = 0 value (and the title comment dropped): how many
distinct ones the 900 runs hold.  The table goes to studies/held_step/table.md.

The runs share the project's one pool (frast.runner): as many at a time as
`nproc` counts cores; on a shared machine pin fewer with taskset.
--points K runs the first K PVT points only (a smoke test; the table then
says so).  Results are kept as JSON in the run folder, so --compare-only
rewrites the table without simulating.
"""
import argparse
import hashlib
import json
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import figures, kit, runner, spec  # noqa: E402
from frast.signoff import held  # noqa: E402

CELL = "frast_drvstage"
DEFAULT_NETLIST = "/work/frast-ci/build/frast_drvstage/pex/frast_drvstage_pex.spice"
STEP_KEYS = ("bench.hold_steps", "bench.lead_steps", "bench.bbm_steps", "bench.vector_steps")


def variant_overrides(name):
    """The spec values a variant changes: b doubles the step and halves every
    count; c (the refinement check) halves the step and doubles every count."""
    if name == "a":
        return {}
    base = spec.load()["bench"]
    if name == "c":
        return {"bench.step": base["step"] / 2, **{k: 2 * base[k.split(".")[1]] for k in STEP_KEYS}}
    out = {"bench.step": 2 * base["step"]}
    for k in STEP_KEYS:
        n = base[k.split(".")[1]]
        if n % 2:
            raise SystemExit(f"{k} = {n} is odd: halving it changes the duration")
        out[k] = n // 2
    return out


# ---- spec override -----------------------------------------------------------
_VALUE = spec.value
OVERRIDE = {}


def _value(key, path=spec.SPEC):
    if Path(path) == spec.SPEC and key in OVERRIDE:
        return OVERRIDE[key]
    return _VALUE(key, path)


spec.value = _value

# ---- runner.run with the child's CPU time --------------------------------------
CPU = {}          # (run folder, log name) -> (user + system s, wall s)


def _run(cmd, cwd, log_name, check=False, env=None):
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = cwd / log_name
    t0 = time.monotonic()
    with open(log, "w") as f:
        f.write("$ " + " ".join(shlex.quote(str(c)) for c in cmd) + "\n")
        f.flush()
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=env or kit.env())
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    CPU[(str(cwd.resolve()), log_name)] = (ru.ru_utime + ru.ru_stime, wall)
    r = runner.Result(list(cmd), p.returncode, wall, log)
    if check and not r.ok:
        raise runner.ToolFailed(f"{cmd[0]} exited {p.returncode}; log {log}")
    return r


runner.run = _run


# ---- results as plain data ---------------------------------------------------
def run_key(r):
    return f"{r.mode:g}V {r.corner} {r.temp:g}C {r.transition}"


def to_json(r):
    return dict(mode=r.mode, corner=r.corner, temp=r.temp, transition=r.transition, kind=r.kind,
                stress=r.stress, failures=r.failures, delay=r.delay, slew=r.slew, energy=r.energy,
                leakage=r.leakage, currents=r.currents,
                forward=[[d, j, v] for (d, j), v in r.forward.items()], case=str(r.case))


def from_json(d):
    d = dict(d)
    d["forward"] = {(a, b): v for a, b, v in d["forward"]}
    d["case"] = Path(d["case"])
    return held.HeldResult(**d)


def simulate(name, run, netlist, points):
    OVERRIDE.clear()
    OVERRIDE.update(variant_overrides(name))
    root = run / name
    pts = held.runs()[:points] if points else None
    t0 = time.monotonic()
    results = held.run_all(CELL, netlist, root, pts, label=f"{CELL} step {name}")
    wall = time.monotonic() - t0
    cpu = {}
    for r in results:
        d = str(Path(r.case).parent.resolve())
        cpu[run_key(r)] = dict(op_hint=CPU.get((d, "op_hint.log"), (None, None)),
                               tran=CPU.get((d, "ngspice.log"), (None, None)), dir=d)
    out = dict(variant=name, overrides=dict(OVERRIDE), jobs=runner.cores(), wall=wall, points=points,
               results=[to_json(r) for r in results], cpu=cpu)
    (run / f"results_{name}.json").write_text(json.dumps(out, indent=0))
    OVERRIDE.clear()
    return out


# ---- comparison ---------------------------------------------------------------
def tol(unit):
    """(relative, absolute floor) of the spec's resim tolerance in SI units."""
    t = spec.load()["tolerance"]
    return t.get(f"resim_rel_{unit}", t["resim_rel"]), t[f"resim_abs_{unit}"]


class Worst:
    """The worst disagreement of one kind: the largest share of its tolerance used."""

    def __init__(self, kind, unit, scale, label):
        self.kind, self.unit, self.scale, self.label = kind, unit, scale, label
        self.rel, self.floor = tol(unit)
        self.n = self.bad = 0
        self.best = None       # (share, a, b, where)
        self.missing = []

    def add(self, a, b, where):
        if a is None or b is None:
            if a is not None or b is not None:
                self.missing.append(f"{where}: a={a}, b={b}")
            return
        self.n += 1
        allowed = max(self.rel * abs(a), self.floor)
        share = abs(b - a) / allowed
        self.bad += share > 1
        if self.best is None or share > self.best[0]:
            self.best = (share, a, b, where)

    def row(self):
        if self.best is None:
            return f"| {self.label} | 0 | - | - | - | - | - | {len(self.missing)} | |"
        share, a, b, where = self.best
        s = self.scale
        allowed = max(self.rel * abs(a), self.floor)
        return (f"| {self.label} | {self.n} | {a / s:.4g} | {b / s:.4g} | {(b - a) / s:+.3g} | "
                f"{allowed / s:.3g} | {share:.2f} | {self.bad + len(self.missing)} | {where} |")


HEAD = ("| figure | compared | a (10 ps) | b (20 ps) | b - a | allowed | share of tolerance "
        "| misses | where (worst) |\n|---|---|---|---|---|---|---|---|---|")


def refine(run, netlist, worsts):
    """The runs of the worst stress and forward-bias disagreements again at
    half of a's step (variant c, 5 ps, every count doubled): is a itself
    converged there?  worsts: [(kind, run key, figure)]; returns rows of
    (kind, where, a, b, c)."""
    OVERRIDE.clear()
    OVERRIDE.update(variant_overrides("c"))
    trs = {t.name: t for t in held.transitions(CELL)}
    fingers, wl = held.finger_map(CELL, netlist), held.wells(CELL, netlist)
    done = {}
    try:
        for kind, key, fig, va, vb in worsts:
            if key not in done:
                mode, corner, temp, name = key.split()
                mode, temp = float(mode[:-1]), float(temp[:-1])
                d = run / "c" / f"{mode:g}V_{corner}_{temp:g}C_{name.replace('>', '-')}"
                done[key] = held.run_one(CELL, netlist, mode, corner, temp, trs[name], d)
            r = done[key]
            dev, what = fig.rsplit(" ", 1)
            vc = r.stress[dev][what] if kind == "stress" else r.forward[(dev, what)]
            yield kind, f"{key}, {fig}", va, vb, vc
    finally:
        OVERRIDE.clear()


def compare_runs(ra, rb):
    ka = {run_key(r): r for r in ra}
    kb = {run_key(r): r for r in rb}
    w = dict(stress=Worst("stress", "v", 1.0, "stress maximum (V)"),
             forward=Worst("forward", "v", 1.0, "forward bias (V)"),
             delay=Worst("delay", "s", 1e-12, "delay (ps)"),
             slew=Worst("slew", "s", 1e-12, "slew (ps)"),
             energy=Worst("energy", "j", 1e-15, "IOVDD energy (fJ)"),
             leakage=Worst("leakage", "a", 1e-12, "IOVDD leakage (pA)"),
             current=Worst("current", "a", 1e-12, "supply/bias current (pA)"))
    fail = dict(both_empty=0, both=0, differ=[])
    only = sorted(set(ka) ^ set(kb))
    for k in sorted(set(ka) & set(kb)):
        a, b = ka[k], kb[k]
        for dev in sorted(set(a.stress) | set(b.stress)):
            for p in held.PAIRS:
                w["stress"].add(a.stress.get(dev, {}).get(p), b.stress.get(dev, {}).get(p), f"{k}, {dev} {p}")
        for fk in sorted(set(a.forward) | set(b.forward)):
            w["forward"].add(a.forward.get(fk), b.forward.get(fk), f"{k}, {fk[0]} {fk[1]}")
        for what in ("delay", "slew", "energy", "leakage"):
            w[what].add(getattr(a, what), getattr(b, what), k)
        for pin in sorted(set(a.currents) | set(b.currents)):
            w["current"].add(a.currents.get(pin), b.currents.get(pin), f"{k}, {pin}")
        ea, eb = not a.failures, not b.failures
        if ea and eb:
            fail["both_empty"] += 1
        elif not ea and not eb:
            fail["both"] += 1
        else:
            fail["differ"].append(f"{k}: a {a.failures or 'none'}; b {b.failures or 'none'}")
    return w, fail, only


def compare_figures(fa, fb):
    kinds = {}
    missing = sorted(set(fa) ^ set(fb))
    for k in sorted(set(fa) & set(fb)):
        kind = k.split()[0]
        unit = fa[k]["unit"]
        tunit, scale = figures.UNITS[unit]
        if kind not in kinds:
            kinds[kind] = Worst(kind, tunit, scale, f"{kind} ({unit})")
        kinds[kind].add(fa[k]["value"] * scale, fb[k]["value"] * scale, k)
    return kinds, missing


# ---- op-hint decks --------------------------------------------------------------
PWL = re.compile(r"PWL\(\s*(\S+)\s+(\S+)[^)]*\)")


def reduced(text):
    """An op-hint deck with every PWL source at its t = 0 value and the title comment dropped."""
    lines = text.splitlines()[1:]
    return "\n".join(PWL.sub(lambda m: f"DC {m.group(2)}", ln) for ln in lines)


def nodesets(bench):
    return tuple(sorted(ln for ln in bench.read_text().splitlines() if ln.startswith(".nodeset")))


def op_hint_study(data):
    """Distinct reduced op-hint decks over the runs of each variant; whether the
    runs sharing one got the same nodesets; whether a's and b's decks are the same."""
    out = {}
    raw = {}
    for name, d in data.items():
        groups = defaultdict(list)
        for k, c in d["cpu"].items():
            deck = Path(c["dir"]) / "op_hint.spice"
            text = deck.read_text()
            raw.setdefault(k, {})[name] = hashlib.sha256(text.encode()).hexdigest()
            groups[hashlib.sha256(reduced(text).encode()).hexdigest()].append(Path(c["dir"]))
        same = sum(len({nodesets(p / "bench.spice") for p in g}) == 1 for g in groups.values())
        starts = {(r["mode"], r["corner"], r["temp"], r["transition"].split(">")[0]) for r in d["results"]}
        out[name] = dict(decks=len(d["cpu"]), distinct=len(groups), starts=len(starts), same_nodesets=same,
                         sizes=sorted({len(g) for g in groups.values()}))
    if len(data) == 2:
        out["a_eq_b"] = sum(len(set(v.values())) == 1 for v in raw.values() if len(v) == 2)
    return out


# ---- table ----------------------------------------------------------------------
def cpu_rows(d):
    op = [c["op_hint"][0] for c in d["cpu"].values() if c["op_hint"][0] is not None]
    tr = [c["tran"][0] for c in d["cpu"].values() if c["tran"][0] is not None]
    tot = [o + t for o, t in zip(op, tr)]
    f = lambda xs: f"{statistics.mean(xs):.2f} / {statistics.median(xs):.2f} / {min(xs):.2f} / {max(xs):.2f}"
    share = sum(op) / (sum(op) + sum(tr))
    return (f"| {d['variant']} ({d['overrides'].get('bench.step', spec.load()['bench']['step']) * 1e12:g} ps) "
            f"| {len(tr)} | {f(op)} | {f(tr)} | {f(tot)} | {100 * share:.1f} % | {sum(tot) / 60:.1f} min "
            f"| {d['wall'] / 60:.1f} min ({d['jobs']} jobs) |"), statistics.mean(tot)


def table(data, netlist, refine_run=None):
    a, b = data["a"], data["b"]
    ra = [from_json(r) for r in a["results"]]
    rb = [from_json(r) for r in b["results"]]
    w, fail, only = compare_runs(ra, rb)
    fa = figures.collect(held.worst(ra), ra)
    fb = figures.collect(held.worst(rb), rb)
    fw, fmiss = compare_figures(fa, fb)
    ops = op_hint_study(data)
    L = ["# Held-state bench: bench.step 10 ps against 20 ps",
         "",
         "Written by `studies/held_step/study.py`; the bench is frast.signoff.held.run_all on "
         f"{CELL}'s extracted netlist (`{netlist}`, kpex, as the CI built it).",
         "",
         f"* a: as spec.toml says: step 10 ps, hold/lead/bbm/vector 1000/100/50/500 steps.",
         f"* b: {', '.join(f'{k} = {v:g}' for k, v in b['overrides'].items())}: every duration as in a.",
         f"* {len(ra)} runs in a, {len(rb)} in b"
         + (f" (the first {a['points']} PVT points only)" if a["points"] else
            " (2 VDDIO modes x 5 corners x 3 temperatures x 30 transitions)")
         + "; b is held against a with the spec's resim tolerances: stress and forward bias 0.02 V; "
           "delay and slew 5 % or 2 ps; energy 5 % or 5 fJ; leakage and currents 5 % or 5 pA.",
         "",
         "## Every run, b against a",
         "",
         "The row is the run and figure that uses most of its tolerance (share 1.00 = at the limit).",
         "",
         HEAD]
    L += [x.row() for x in w.values()]
    L += ["",
          f"Failures lists: empty in both {fail['both_empty']}, non-empty in both {fail['both']}, "
          f"empty in one only {len(fail['differ'])}." + (f" Runs in one variant only: {only}." if only else "")]
    L += [f"* {x}" for x in fail["differ"][:20]]
    miss = [m for x in w.values() for m in x.missing]
    if miss:
        L += ["", "Figures measured in one variant only:"] + [f"* {m}" for m in miss[:20]]
    L += ["", "## Collected figures (figures.collect), b against a", "", HEAD]
    L += [x.row() for x in fw.values()]
    L += ["", f"Keys in one variant only: {fmiss if fmiss else 'none'}; "
              f"{len(fa)} figures in a, {len(fb)} in b."]
    over = [f"{k}: a {fa[k]['value']} V, b {fb[k]['value']} V" for k in sorted(set(fa) & set(fb))
            if fa[k]["unit"] == "V" and abs(fb[k]["value"] - fa[k]["value"]) > 0.02]
    if over:
        L += ["", "Collected stress and forward figures beyond 0.02 V:"] + [f"* {x}" for x in over]
    limits = {"stress": spec.value("stress.limit"), "forward": spec.value("stress.forward_limit")}
    flips = [f"{k}: a {fa[k]['value']} V, b {fb[k]['value']} V (limit {limits[k.split()[0]]} V)"
             for k in sorted(set(fa) & set(fb)) if k.split()[0] in limits
             and (fa[k]["value"] > limits[k.split()[0]]) != (fb[k]["value"] > limits[k.split()[0]])]
    L += ["", f"Verdicts against stress.limit / stress.forward_limit that 20 ps changes: {len(flips)}"
              + (":" if flips else ".")] + [f"* {x}" for x in flips]
    worsts = []
    for kind in ("stress", "forward"):
        if w[kind].best:
            _, va, vb, where = w[kind].best
            key, fig = where.split(", ", 1)
            worsts.append((kind, key, fig, va, vb))
    if worsts and refine_run is not None:
        L += ["", "## The worst two again at 5 ps (every count doubled): is 10 ps converged there?", "",
              "| figure | where | a (10 ps) | b (20 ps) | c (5 ps) | a - c | b - c |", "|---|---|---|---|---|---|---|"]
        for kind, where, va, vb, vc in refine(refine_run, netlist, worsts):
            L.append(f"| {kind} (V) | {where} | {va:.4f} | {vb:.4f} | {vc:.4f} | {va - vc:+.4f} | {vb - vc:+.4f} |")
    ra_cpu, mean_a = cpu_rows(a)
    rb_cpu, mean_b = cpu_rows(b)
    L += ["", "## CPU per run (user + system of the ngspice children, s: mean / median / min / max)", "",
          "| variant | runs | op-hint run | transient | both | op-hint share | CPU total | wall |",
          "|---|---|---|---|---|---|---|---|", ra_cpu, rb_cpu, "",
          f"b takes {100 * mean_b / mean_a:.0f} % of a's CPU per run."]
    L += ["", "## Operating-point hint decks", "",
          "Each run's op_hint.spice with every PWL source reduced to its t = 0 value (DC) and the "
          "title comment (which names the transition) dropped; runs whose reduced decks are the "
          "same content share one operating point.", "",
          "| variant | decks | distinct | (PVT point, start state) pairs | runs per distinct deck "
          "| distinct decks whose runs all got the same .nodeset lines |", "|---|---|---|---|---|---|"]
    for name in ("a", "b"):
        o = ops[name]
        L.append(f"| {name} | {o['decks']} | {o['distinct']} | {o['starts']} | {o['sizes']} | {o['same_nodesets']} |")
    if "a_eq_b" in ops:
        L += ["", f"Op-hint decks byte-identical between a and b (the tran line is not in them; "
                  f"the PWL times are durations): {ops['a_eq_b']} of {len(ra)}."]
    text = "\n".join(L) + "\n"
    (HERE / "table.md").write_text(text)
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", type=Path, default=Path(os.environ.get("HELD_STEP_RUN", "/work/runs/heldstudy")))
    ap.add_argument("--netlist", type=Path, default=None,
                    help=f"extracted netlist (default: <run>/{CELL}_pex.spice, copied from {DEFAULT_NETLIST})")
    ap.add_argument("--points", type=int, default=None, help="the first K PVT points only (a smoke test)")
    ap.add_argument("--only", choices=("a", "b"), help="simulate one variant only")
    ap.add_argument("--compare-only", action="store_true", help="write the table from the kept results")
    ap.add_argument("--no-refine", action="store_true",
                    help="skip the 5 ps runs of the worst stress and forward-bias disagreements")
    args = ap.parse_args()
    kit.check()
    run = args.run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    netlist = args.netlist
    if netlist is None:
        netlist = run / f"{CELL}_pex.spice"
        if not netlist.exists():
            netlist.write_bytes(Path(DEFAULT_NETLIST).read_bytes())
    netlist = netlist.resolve()
    data = {}
    for name in ("a", "b"):
        kept = run / f"results_{name}.json"
        if args.compare_only or (args.only and args.only != name):
            if kept.exists():
                data[name] = json.loads(kept.read_text())
            continue
        data[name] = simulate(name, run, netlist, args.points)
    if set(data) == {"a", "b"}:
        print(table(data, netlist, None if args.no_refine else run))


if __name__ == "__main__":
    main()
