#!/usr/bin/env python3
"""Is the PVT detector bench's 1 ns largest step finer than its figures need?

    python3 studies/detector_step/study.py [--jobs N] [--pex DIR] [--run DIR]
        [--settings 1ns,2ns,5ns] [--points WORD,...] [--quick] [--table-only]
    python3 studies/detector_step/study.py --orders 1,2,3 --points mos_ff_-40 --settings 1ns,1ns_klu

The bench (frast.pvt.bench: deck() and read()) at every point (five MOS
corners at three temperatures from the clock low, the five corners at the
nominal temperature from the clock high) on the canonical extracted netlists
(frast.signoff.pex.canonical() of DIR/<cell>_pex.spice, or of a build tree's
<cell>/pex/<cell>_pex.spice, written into the run folder), once per setting
(SETTINGS: the largest time step, reltol and further .option words).  Every
setting's figures against the reference setting's (the bench's own, 1 ns and
reltol 1e-4): the codes equal, each delay cell's crossing within 5 % or 2 ps,
each comparator's switching point within 2 mV, the clocking and idle
currents within 5 % or 5 pA.  CPU time of each ngspice run from
/usr/bin/time.  One ngspice thread per run (the deck sets num_threads=1), N
runs at a time (default: nproc; on a shared machine give fewer); a run whose
results.json exists is read back, not re-run, and several study processes may
share a run folder (a running.pid mark per run; --reverse for the second).

--orders runs the settings on shuffled element orders instead
(frast.signoff.pex.shuffled, fixed seeds; seed 0 the canonical order), into
RUN/orders/, for ngspice's "Timestep too small"; the table lists every such
run found there.

Writes studies/detector_step/table.md.  Decks, logs and results go to the run
folder (default $FRAST_BUILD/studies/detector_step); waveforms are deleted
once read.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import runner  # noqa: E402
from frast.assemblies.pvt import bench  # noqa: E402
from frast.signoff import pex, sim  # noqa: E402

CELLS = ("frast_pvtbias", "frast_ndly", "frast_ndly2", "frast_pdly", "frast_pdly2")
# name: (largest step s, reltol, further .option words); "1ns" is the bench's
# own setting before this study (ngspice's defaults otherwise: trtol 7, Sparse
# 1.3), the reference; "_tr1" settings add trtol=1, "_klu" ngspice's KLU solver
SETTINGS = {"1ns": (1e-9, 1e-4, ""), "2ns": (2e-9, 1e-4, ""), "5ns": (5e-9, 1e-4, ""),
            "2ns_rt1e-3": (2e-9, 1e-3, ""), "5ns_rt1e-3": (5e-9, 1e-3, ""),
            "1ns_tr1": (1e-9, 1e-4, "trtol=1"), "2ns_tr1": (2e-9, 1e-4, "trtol=1"),
            "5ns_tr1": (5e-9, 1e-4, "trtol=1"),
            "1ns_klu": (1e-9, 1e-4, "klu"), "2ns_klu": (2e-9, 1e-4, "klu"),
            "1ns_cshunt": (1e-9, 1e-4, "cshunt=1e-16")}
REFERENCE = "1ns"
# tolerances: (relative, absolute)
TOL_CROSSING = (0.05, 2e-12)
TOL_THRESHOLD = 2e-3
TOL_CURRENT = (0.05, 5e-12)


def canonical_netlists(src, out_dir):
    """{cell: extracted netlist} written in the canonical order into out_dir."""
    out_dir.mkdir(parents=True, exist_ok=True)
    nets = {}
    for cell, f in src.items():
        dst = out_dir / f"{cell}_pex.spice"
        dst.write_text(pex.canonical(Path(f).read_text(), f))
        nets[cell] = dst
    return nets


# the solver line every setting starts from: the bench's before this study
BASE_SOLVER = ".option method=gear reltol=1e-4 rshunt=1e12"


def solver(reltol, extra=""):
    s = re.sub(r"reltol=\S+", f"reltol={reltol:g}", BASE_SOLVER)
    return s + (" " + extra if extra else "")


def set_deck(text, step, reltol, extra="", edit=None):
    """The bench's deck with another largest step and reltol (and extra
    options, and any further edit(text))."""
    text = re.sub(r"^\.option .*$", lambda m: solver(reltol, extra), text, count=1, flags=re.M)
    text = re.sub(r"^tran \S+ (\S+) 0 \S+$", lambda m: f"tran {step:.3e} {m.group(1)} 0 {step:.3e}",
                  text, flags=re.M)
    # ngspice's own count of iterations and accepted and rejected time points
    text = re.sub(r"^(wrdata .*)$", r"\1\nrusage all", text, flags=re.M)
    return edit(text) if edit else text


def timed(deck_name, run_dir, log):
    """Run ngspice on a deck under /usr/bin/time: (exit code, wall s, CPU s)."""
    tf = run_dir / (log + ".time")
    r = runner.run(["/usr/bin/time", "-f", "%e %U %S", "-o", tf.name, "ngspice", "-b", deck_name],
                   run_dir, log)
    try:
        wall, user, sys_ = (float(x) for x in tf.read_text().split()[-3:])
    except (OSError, ValueError):
        wall = user = sys_ = float("nan")
    return r.returncode, wall, user + sys_


def run_point(netlists, point, step, reltol, run_dir, extra="", edit=None, idle=True):
    """One bench run (transient, then the idle operating point) with the
    given step and solver; returns a dict of the bench's figures and times."""
    corner, temp, start = point
    run_dir = Path(run_dir)
    res_file = run_dir / "results.json"
    if res_file.is_file():
        return json.loads(res_file.read_text())
    run_dir.mkdir(parents=True, exist_ok=True)
    if not _claim(run_dir):
        return None          # another study process runs this point now
    try:
        return _run_point(netlists, point, step, reltol, run_dir, extra, edit, idle)
    finally:
        (run_dir / "running.pid").unlink(missing_ok=True)


def _claim(run_dir):
    """Mark run_dir as this process's (several study processes may share a
    run folder); False if a live process holds it."""
    mark = run_dir / "running.pid"
    for _ in range(2):
        try:
            fd = os.open(mark, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            try:
                pid = int(mark.read_text() or 0)
                os.kill(pid, 0)
                return False
            except (ValueError, ProcessLookupError, FileNotFoundError):
                mark.unlink(missing_ok=True)      # a dead process's mark
                continue
        os.write(fd, str(os.getpid()).encode())
        os.close(fd)
        return True
    return False


def _run_point(netlists, point, step, reltol, run_dir, extra, edit, idle):
    corner, temp, start = point
    res_file = run_dir / "results.json"
    run = bench.Run(corner, temp, start)
    (run_dir / "detector.spice").write_text(
        set_deck(bench.deck(netlists, corner, temp, start, "wave.txt"), step, reltol, extra, edit))
    wave = run_dir / "wave.txt"
    if wave.exists():
        wave.unlink()
    rc, wall, cpu = timed("detector.spice", run_dir, "ngspice.log")
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    stop = re.search(r"(timestep too small.*|Transient solution failed.*)", log, re.I)
    diag = {k.lower().replace(" ", "_"): float(v) for k, v in
            re.findall(r"^(Transient iterations|Accepted timepoints|Rejected timepoints) = (\S+)", log, re.M)}
    if wave.is_file():
        w = sim.read_wrdata(wave)
        bench.read(run, w)
        t = w["time"]
        steps = len(t) - 1
        if steps > 1:
            dt = np.diff(t)
            k = int(np.argmin(dt))
            diag.update(min_step=float(dt[k]), min_step_at=float(t[k]),
                        steps_below_1ps=int(np.sum(dt < 1e-12)))
        wave.unlink()
    else:
        run.failures.append("ngspice wrote no waveform")
        steps = 0
    if stop:
        run.failures.append(stop.group(1).strip())
    idle_cpu = 0.0
    if idle:
        (run_dir / "idle.spice").write_text(
            set_deck(bench.deck(netlists, corner, temp, start, None, idle=True), step, reltol, extra, edit))
        _, _, idle_cpu = timed("idle.spice", run_dir, "idle.log")
        m = re.search(r"^i\(vdd\)\s*=\s*(\S+)", (run_dir / "idle.log").read_text(errors="replace"), re.M | re.I)
        if m:
            run.i_idle = -float(m.group(1))
        else:
            run.failures.append("no idle current")
    out = {k: v for k, v in asdict(run).items() if k != "deck"}
    out.update(point=list(point), step=step, reltol=reltol, extra=extra, rc=rc, wall=wall, cpu=cpu,
               idle_cpu=idle_cpu, steps=steps, stopped=bool(stop), diag=diag)
    res_file.write_text(json.dumps(out, indent=1))
    return out


# a point's name in text and its run folder's, as the bench names them
label, folder = bench.label, bench.folder


def _rel_excess(a, b, rel, absol):
    """How far a is from b as a multiple of its tolerance (max(rel*|b|, abs))."""
    return abs(a - b) / max(rel * abs(b), absol)


def compare(ref, got):
    """{figure: (worst |difference|, its tolerance ratio, where)} of one run against the reference run."""
    out = {}
    where = label(tuple(ref["point"]))

    def put(fig, diff, ratio, unit_where):
        if fig not in out or ratio > out[fig][1]:
            out[fig] = (diff, ratio, unit_where)
    if ref["failures"] and not ref["codes"] or got["failures"] and not got["codes"]:
        put("run", None, float("inf"), where + ": " + "; ".join(got["failures"] or ref["failures"]))
        return out
    put("codes", 0 if got["codes"] == ref["codes"] else None,
        0.0 if got["codes"] == ref["codes"] else float("inf"), where)
    for inst in bench.DELAY_CELLS:
        a, b = got["crossing"].get(inst), ref["crossing"].get(inst)
        if a is None or b is None:
            put("crossing", None, 0.0 if a is b else float("inf"), f"{where} {inst}")
        else:
            put("crossing", abs(a - b), _rel_excess(a, b, *TOL_CROSSING), f"{where} {inst}")
        a, b = got["threshold"].get(inst), ref["threshold"].get(inst)
        if a is None or b is None:
            put("threshold", None, 0.0 if a is b else float("inf"), f"{where} {inst}")
        else:
            put("threshold", abs(a - b), abs(a - b) / TOL_THRESHOLD, f"{where} {inst}")
    for fig in ("i_clocking", "i_idle"):
        a, b = got[fig], ref[fig]
        put(fig, abs(a - b), _rel_excess(a, b, *TOL_CURRENT), where)
    return out


def fmt(fig, diff):
    if diff is None:
        return "differs"
    if fig == "codes":
        return "equal"
    if fig == "crossing":
        return f"{diff * 1e12:.2f} ps"
    if fig == "threshold":
        return f"{diff * 1e3:.3f} mV"
    return f"{diff * 1e12:.2f} pA" if diff < 1e-9 else f"{diff * 1e9:.3f} nA"


FIGS = ("codes", "crossing", "threshold", "i_clocking", "i_idle")


def table(results, settings, points):
    ref = {tuple(r["point"]): r for r in results.get(REFERENCE, [])}
    lines = ["# Detector bench: largest time step and reltol against the figures", "",
             "Written by `studies/detector_step/study.py` (the bench's deck, frast.pvt.bench, "
             "on canonical extracted netlists; every point of the bench).  Each setting against "
             f"the reference `{REFERENCE}` (step {SETTINGS[REFERENCE][0] * 1e9:g} ns, reltol "
             f"{SETTINGS[REFERENCE][1]:g}, the bench's solver line before this study).  Tolerances: "
             "codes equal; crossing 5 % or 2 ps; switching point (threshold) 2 mV; clocking and idle "
             "current 5 % or 5 pA.  A figure's cell: the worst absolute difference over the points run "
             "and the four delay cells, its ratio to the tolerance (<= 1 agrees), where, and on how many "
             "points it missed.  Stopped: runs ngspice did not finish.  CPU: ngspice user+system "
             "seconds of the transient per run (one thread), mean and max over the finished runs.", "",
             "| setting | step | reltol | options | points run | stopped | " + " | ".join(FIGS) +
             " | CPU s mean | CPU s max | all agree |",
             "|---|---|---|---|---|---|" + "---|" * len(FIGS) + "---|---|---|"]
    verdicts = {}
    for name in settings:
        rs = results.get(name, [])
        step, rt, extra = SETTINGS[name]
        worst, missed, stopped, code_diffs = {}, {}, [], []
        for r in rs:
            p = tuple(r["point"])
            if r["failures"] and not r["codes"]:
                stopped.append(f"{label(p)} ({'; '.join(r['failures'])})")
                continue
            if name == REFERENCE or p not in ref:
                continue
            for fig, v in compare(ref[p], r).items():
                if fig == "codes":
                    continue
                if v[1] > 1:
                    missed.setdefault(fig, set()).add(p)
                if fig not in worst or v[1] > worst[fig][1]:
                    worst[fig] = v
            if r["codes"] != ref[p]["codes"]:
                code_diffs.append(f"{label(p)}: {' '.join(r['codes'])} against {' '.join(ref[p]['codes'])}")
        cells = []
        for fig in FIGS:
            if name == REFERENCE:
                cells.append("(reference)")
            elif fig == "codes":
                cells.append(f"differ on {len(code_diffs)}: " + "; ".join(code_diffs) if code_diffs else "equal")
            elif fig in worst:
                d, ratio, where = worst[fig]
                n = len(missed.get(fig, ()))
                cells.append(f"{fmt(fig, d)} ({ratio:.2f}; {where}; missed on {n})")
            else:
                cells.append("-")
        cpus = [r["cpu"] for r in rs if not (r["failures"] and not r["codes"])]
        ok = len(rs) == len(points) and not stopped and not code_diffs and all(v[1] <= 1 for v in worst.values())
        verdicts[name] = ok
        lines.append(f"| {name} | {step * 1e9:g} ns | {rt:g} | {extra or '-'} | "
                     f"{len(rs)} of {len(points)} | {'; '.join(stopped) or 'none'} | " + " | ".join(cells) +
                     f" | {sum(cpus) / max(len(cpus), 1):.1f} | {max(cpus, default=0):.1f} | "
                     f"{'yes' if ok else 'no'} |")
    lines += ["", "## Per point: CPU seconds of the transient (time steps taken)", "",
              "| point | " + " | ".join(settings) + " |", "|---|" + "---|" * len(settings)]
    by = {n: {tuple(r["point"]): r for r in results.get(n, [])} for n in settings}
    for p in points:
        cells = []
        for n in settings:
            r = by[n].get(p)
            cells.append("-" if r is None else f"{r['cpu']:.0f} ({r['steps']})" +
                         (" FAILED" if r["failures"] and not r["codes"] else ""))
        lines.append(f"| {label(p)} | " + " | ".join(cells) + " |")
    lines += ["", "## Reference figures", "",
              "| point | codes | crossing XN1 XN2 XP1 XP2 (ns) | threshold XN1 XN2 XP1 XP2 (mV) | "
              "I clocking (uA) | I idle (nA) |", "|---|---|---|---|---|---|"]
    for p in points:
        r = by[REFERENCE].get(p)
        if r is None:
            continue
        cr = " ".join("-" if r["crossing"].get(i) is None else f"{r['crossing'][i] * 1e9:.2f}"
                      for i in bench.DELAY_CELLS)
        th = " ".join("-" if r["threshold"].get(i) is None else f"{r['threshold'][i] * 1e3:.2f}"
                      for i in bench.DELAY_CELLS)
        lines.append(f"| {label(p)} | {' '.join(r['codes'])} | {cr} | {th} | "
                     f"{r['i_clocking'] * 1e6:.3f} | {r['i_idle'] * 1e9:.3f} |")
    good = [n for n in settings if verdicts.get(n)]
    coarsest = max(good, key=lambda n: (SETTINGS[n][0], SETTINGS[n][1]), default=None)
    lines += ["", f"Coarsest setting where every figure agrees at every point: "
              f"{coarsest or 'none'}.", ""]
    return "\n".join(lines), coarsest


def shuffled_netlists(src, seed, out_dir):
    """The extracted netlists as given (--pex, e.g. as kpex wrote them) with
    their elements and unnamed nets shuffled (frast.signoff.pex.shuffled, a
    fixed seed): the same circuit in another order; seed 0: the canonical
    order."""
    out_dir.mkdir(parents=True, exist_ok=True)
    nets = {}
    for cell, f in src.items():
        dst = out_dir / f"{cell}_pex.spice"
        if seed == 0:
            dst.write_text(pex.canonical(Path(f).read_text(), f))
        elif not dst.is_file():
            pex.shuffled(f, seed, dst)
        nets[cell] = dst
    return nets


def orders_table(run):
    """The runs under run/orders/<setting>/s<seed>_<point>/: which element
    orders and solver options ran to the end."""
    rows = []
    for res in sorted(Path(run).glob("orders/*/*/results.json")):
        r = json.loads(res.read_text())
        deck = (res.parent / "detector.spice").read_text()
        tend = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        opts = re.search(r"^\.option (.*)$", deck, re.M).group(1)
        seed = int(re.match(r"s(\d+)_", res.parent.name).group(1))
        stop = next((f for f in r["failures"] if "Timestep" in f), None)
        rows.append((label(tuple(r["point"])), seed, r["step"], opts, tend, stop, r["cpu"], r.get("codes")))
    if not rows:
        return ""
    lines = ["", "## Element order and solver options: which runs reached their end", "",
             "The bench's deck on shuffled netlists (frast.signoff.pex.shuffled of the netlists as kpex "
             "wrote them, seed 0: the canonical order), per point, step and .option line; some runs "
             "were cut short on purpose (end).  With --orders the settings given and the reference "
             "run on each seed.  "
             "`python3 studies/detector_step/study.py --orders 1,2,3 --points mos_ff_-40 --settings ...`.", "",
             "| point | seed | step | .option | end | result | CPU s | codes |", "|---|---|---|---|---|---|---|---|"]
    for pt, seed, step, opts, tend, stop, cpu, codes in sorted(rows):
        lines.append(f"| {pt} | {seed} | {step * 1e9:g} ns | {opts} | {tend * 1e6:g} us | "
                     f"{stop or 'ran to the end'} | {cpu:.0f} | {' '.join(codes or []) or '-'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=runner.cores(), help="ngspice runs at a time (default: nproc)")
    ap.add_argument("--pex", default=os.environ.get("DETSTUDY_PEX", runner.BUILD),
                    help="folder of <cell>_pex.spice, or a build tree with <cell>/pex/<cell>_pex.spice")
    ap.add_argument("--run", default=runner.BUILD / "studies" / "detector_step", help="run folder")
    ap.add_argument("--settings", default="1ns,2ns,5ns", help=f"of {','.join(SETTINGS)}")
    ap.add_argument("--quick", action="store_true", help="the nominal temperature only")
    ap.add_argument("--points", default="",
                    help="only the points whose run folder name (e.g. mos_sf_-40_clock_low) contains "
                         "one of these comma-separated words")
    ap.add_argument("--orders", default="",
                    help="comma-separated seeds: run the settings on shuffled element orders "
                         "(into RUN/orders/) instead of the step comparison")
    ap.add_argument("--table-only", action="store_true",
                    help="write the table from the runs already in the run folder, run nothing")
    ap.add_argument("--reverse", action="store_true",
                    help="take the points last first (a second process sharing the run folder)")
    a = ap.parse_args(argv)
    src = {}
    for cell in CELLS:
        for f in (Path(a.pex) / f"{cell}_pex.spice", Path(a.pex) / cell / "pex" / f"{cell}_pex.spice"):
            if f.is_file():
                src[cell] = f
                break
        else:
            sys.exit(f"no {cell}_pex.spice in {a.pex} (nor in {a.pex}/{cell}/pex)")
    nets = canonical_netlists(src, Path(a.run) / "net")
    settings = [s for s in a.settings.split(",") if s]
    if REFERENCE not in settings:
        settings.insert(0, REFERENCE)
    points = bench.points(a.quick)
    only = [w for w in a.points.split(",") if w]
    jobs = [(n, p) for p in points for n in settings
            if not only or any(w in folder(p) for w in only)]
    if a.reverse:
        jobs.reverse()

    def one(job):
        n, p = job
        step, rt, extra = SETTINGS[n]
        if a.table_only:
            res = Path(a.run) / n / folder(p) / "results.json"
            return n, json.loads(res.read_text()) if res.is_file() else None
        r = run_point(nets, p, step, rt, Path(a.run) / n / folder(p), extra=extra)
        if r is None:
            print(f"[detector_step] {n} {label(p)}: run by another process", flush=True)
            return n, None
        print(f"[detector_step] {n} {label(p)}: codes {r['codes']} cpu {r['cpu']:.1f} s"
              f"{' ' + '; '.join(r['failures']) if r['failures'] else ''}", flush=True)
        return n, r
    if a.orders:
        seeds = [int(x) for x in a.orders.split(",") if x]
        ojobs = [(n, p, sd) for sd in seeds for p in points for n in settings
                 if not only or any(w in folder(p) for w in only)]

        def order_one(job):
            n, p, sd = job
            step, rt, extra = SETTINGS[n]
            nets_sd = shuffled_netlists(src, sd, Path(a.run) / "orders" / "net" / f"s{sd}")
            r = run_point(nets_sd, p, step, rt, Path(a.run) / "orders" / n / f"s{sd}_{folder(p)}",
                          extra=extra, idle=False)
            if r is not None:
                print(f"[detector_step] order {sd} {n} {label(p)}: {r['failures'] or r['codes']}", flush=True)
        if not a.table_only:
            with ThreadPoolExecutor(a.jobs) as ex:
                list(ex.map(order_one, ojobs))
        text = orders_table(a.run)
        print(text)
        return 0
    results = {}
    with ThreadPoolExecutor(a.jobs) as ex:
        for n, r in ex.map(one, jobs):
            if r is not None:
                results.setdefault(n, []).append(r)
    text, coarsest = table(results, settings, points)
    text += orders_table(a.run)
    (HERE / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
