#!/usr/bin/env python3
"""The detector bench with ideal flip-flops: which time step do its figures need?

    python3 studies/detector_ideal/study.py [--jobs N] [--pex DIR] [--run DIR]
        [--settings NAME,...] [--orders 1,2,3] [--table-only]

The bench (frast.assemblies.pvt.bench: deck() and read(); its flip-flops the
ideal XSPICE ones, bench.flipflops()) at every point of the bench (the five
MOS corners at three temperatures from the clock low, the five at the
nominal temperature from the clock high), on the canonical extracted
netlists (<cell>_pex.spice in DIR, or a build tree's <cell>/pex/), once per
setting (SETTINGS: which flip-flops, the largest step, and whether the
held-state benches' step control, frast.signoff.sim.step_control's trtol
and chgtol, is added).  Every setting against the reference, the ideal bench
at REFERENCE's step; the reference's own convergence: a finer step at the
lowest temperature's points (where the most delay cells cross).  The kit
flip-flops' bench (the bench as it was: sg13g2_dfrbp_1 behind the kit's
inverter, every step 1 ns) against the same reference, its flip-flops and
inverter on a supply of their own (VFF) so that its VDD current is the same
circuit's as the ideal bench's; VFF's mean is the flip-flops' share.

The figures: the codes and check()'s verdict, each delay cell's crossing
time, each comparator's switching point, the clocking and idle currents.
The tolerances a candidate must meet at every point (tolerance()): the
codes and verdicts equal; each crossing within half the clock's edge
(detector.clock_edge: the flip-flops sample on that edge, so a crossing is
compared with an instant no sharper, and the report gives crossings to the
ns); each switching point within a quarter of the re-measure tolerance
(tolerance.resim_abs_switch); the currents within the committed tolerance
(tolerance.committed_rel).  Of the candidates that meet them, the finest
whose CPU is within CPU_SLACK of the cheapest's is the bench's step (spec
detector.bench_step): a coarser one that costs the same buys nothing.  A tenth of the clock's edge, the crossing tolerance
first set, is finer than the reference resolves: its own crossings move by
up to 82 ps either way from 0.25 to 0.125 ns (the table's convergence rows).

CPU: ngspice's user + system seconds (/usr/bin/time) of the transient and
of the idle operating point, per run; the table gives ratios against the
kit flip-flops' bench at 1 ns (the machine is shared: ratios, not seconds).

--orders: the order step's point (frast.assemblies.pvt.assembly.order_point)
on the netlists shuffled with these seeds (frast.signoff.pex.shuffled; seed
1 is the assembly's), each setting given, against the canonical order's run.

Writes studies/detector_ideal/table.md.  Decks, logs and results.json go to
the run folder (default $FRAST_BUILD/studies/detector_ideal); waveforms and
raw files are deleted once read.  A run whose results.json exists is read
back, not run again.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import runner, spec  # noqa: E402
from frast.assemblies.pvt import assembly, bench  # noqa: E402
from frast.signoff import pex, sim  # noqa: E402

CELLS = ("frast_pvtbias", *bench.DELAY_CELLS.values())


def kit_flipflops(supply="VDD"):
    """The bench's flip-flops as they were: the kit's sg13g2_dfrbp_1 (Q Q_N
    CLK D RESET_B VDD VSS) from its own netlist, the N ones on the kit's
    inverter (the falling-edge capture), on the detector's VDD or on a
    supply of their own (VFF)."""
    return [f"VFF VFF 0 {spec.value('supply.vdd')}"] * (supply == "VFF") + [
            f"XCI CLKB CLK {supply} VSS sg13g2_inv_1",
            f"XFNS QNS NS CLKB VNS RSTB {supply} VSS sg13g2_dfrbp_1",
            f"XFNF NF QNF CLKB VNF RSTB {supply} VSS sg13g2_dfrbp_1",
            f"XFPS PS QPS CLK VPS RSTB {supply} VSS sg13g2_dfrbp_1",
            f"XFPF QPF PF CLK VPF RSTB {supply} VSS sg13g2_dfrbp_1"]


# name: (flip-flops, largest step in s, with the held-state benches' trtol
# and chgtol, the points: "all" or "convergence" (the lowest temperature))
SETTINGS = {"kit 1ns": ("kit", 1e-9, False, "all"),
            "kit 1ns vff": ("kit vff", 1e-9, False, "all"),
            "ideal 0.125ns": ("ideal", 0.125e-9, False, "convergence"),
            "ideal 0.25ns": ("ideal", 0.25e-9, False, "all"),
            "ideal 0.5ns": ("ideal", 0.5e-9, False, "convergence"),
            "ideal 1ns": ("ideal", 1e-9, False, "all"),
            "ideal 2ns": ("ideal", 2e-9, False, "all"),
            "ideal 5ns": ("ideal", 5e-9, False, "all"),
            "ideal 10ns": ("ideal", 10e-9, False, "all"),
            "ideal 20ns": ("ideal", 20e-9, False, "all"),
            "ideal 5ns tc": ("ideal", 5e-9, True, "all"),
            "ideal 10ns tc": ("ideal", 10e-9, True, "all")}
REFERENCE = "ideal 0.25ns"
KIT = "kit 1ns"
KIT_VFF = "kit 1ns vff"
# the candidates for the bench's step, finest first
CANDIDATES = ("ideal 1ns", "ideal 2ns", "ideal 5ns", "ideal 10ns", "ideal 20ns", "ideal 5ns tc", "ideal 10ns tc")


# a candidate costs "the same" as the cheapest within this fraction of its CPU
# (the machine is shared: ratios move by a few per cent from run to run)
CPU_SLACK = 0.05


def choose(results, verdicts):
    """Of the candidates that meet the tolerance at every point, the finest
    whose CPU ratio is within CPU_SLACK of the cheapest's."""
    ok = {n: cpu_ratio(results, n)[0] for n in CANDIDATES if verdicts.get(n)}
    if not ok:
        return None
    cheapest = min(ok.values())
    return min((n for n, c in ok.items() if c <= cheapest * (1 + CPU_SLACK)),
               key=lambda n: (SETTINGS[n][1], SETTINGS[n][2]))


def tolerance():
    """(crossing s, switching point V, current relative) a candidate must
    meet at every point against the reference."""
    return (spec.value("detector.clock_edge") / 2, spec.value("tolerance.resim_abs_switch") / 4,
            spec.value("tolerance.committed_rel"))


def deck(netlists, point, setting, idle=False):
    ffs, step, tc, _ = SETTINGS[setting]
    corner, temp, start = point
    kit = {"kit": kit_flipflops, "kit vff": lambda: kit_flipflops("VFF")}
    text = bench.deck(netlists, corner, temp, start, None if idle else "wave.txt", idle=idle, step=step,
                      flipflops=kit.get(ffs, bench.flipflops))
    if tc:
        # the held-state benches' trtol and chgtol before the transient
        text = text.replace("\ntran ", f"\n{sim.step_control()[0]}\ntran ", 1)
    if ffs == "kit vff":
        # the flip-flops' own supply current beside VDD's
        text = re.sub(r"^(wrdata .*)$", r"\1 i(VFF)", text, flags=re.M)
        text = text.replace("print i(VDD)", "print i(VDD) i(VFF)")
    # the waveforms are read from wrdata's text; no raw file for the re-measure
    return re.sub(r"^write .*\n", "", text, flags=re.M)


def timed(deck_name, run_dir, log):
    """ngspice on a deck under /usr/bin/time: (exit code, CPU s)."""
    tf = run_dir / (log + ".time")
    r = runner.run(["/usr/bin/time", "-f", "%U %S", "-o", tf.name, "ngspice", "-b", deck_name], run_dir, log)
    try:
        user, system = (float(x) for x in tf.read_text().split()[-2:])
    except (OSError, ValueError):
        user = system = float("nan")
    return r.returncode, user + system


def run_point(netlists, point, setting, run_dir, idle=True):
    """One run (transient, then the idle operating point) as the bench reads
    it; a dict of its figures and CPU seconds (results.json)."""
    res_file = run_dir / "results.json"
    if res_file.is_file():
        return json.loads(res_file.read_text())
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "bench.spice").write_text(deck(netlists, point, setting))
    wave = run_dir / "wave.txt"
    wave.unlink(missing_ok=True)
    rc, cpu = timed("bench.spice", run_dir, "bench.log")
    log = (run_dir / "bench.log").read_text(errors="replace")
    run = bench.Run(*point)
    i_ff, steps = None, 0
    if wave.is_file():
        w = sim.read_wrdata(wave)
        bench.read(run, w)
        steps = len(w["time"]) - 1
        if "i(vff)" in w and not run.failures:
            t, T = w["time"], 1 / spec.value("detector.clock")
            sel = (t >= T) & (t <= spec.value("detector.periods") * T)
            i_ff = float(-np.trapezoid(w["i(vff)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        wave.unlink()
    else:
        run.failures.append("ngspice wrote no waveform")
    stop = re.search(r"(timestep too small.*)", log, re.I)
    if stop and not any("stopped" in f for f in run.failures):
        run.failures.append(stop.group(1).strip())
    idle_cpu, i_ff_idle = 0.0, None
    if idle:
        (run_dir / "idle.spice").write_text(deck(netlists, point, setting, idle=True))
        _, idle_cpu = timed("idle.spice", run_dir, "idle.log")
        text = (run_dir / "idle.log").read_text(errors="replace")
        m = re.search(r"^i\(vdd\)\s*=\s*(\S+)", text, re.M | re.I)
        if m:
            run.i_idle = -float(m.group(1))
        else:
            run.failures.append("no idle current")
        m = re.search(r"^i\(vff\)\s*=\s*(\S+)", text, re.M | re.I)
        i_ff_idle = -float(m.group(1)) if m else None
    out = {k: v for k, v in asdict(run).items() if k not in ("deck", "raw")}
    out.update(point=list(point), setting=setting, rc=rc, cpu=cpu, idle_cpu=idle_cpu, steps=steps,
               verdict=bench.check(run), i_ff_clocking=i_ff, i_ff_idle=i_ff_idle,
               stopped=stop.group(1).strip() if stop else None)
    res_file.write_text(json.dumps(out, indent=1))
    return out


# a point's name in text and its run folder's, as the bench names them
label, folder = bench.label, bench.folder


def points_of(which):
    pts = bench.points()
    if which == "all":
        return pts
    lowest = min(spec.value("pvt.temperatures"))
    return [p for p in pts if p[1] == lowest and p[2] == bench.START[0]]


def errors(ref, got):
    """{figure: (worst |difference|, where)} of a run against the reference
    run at its point; a figure one run has and the other lacks is inf."""
    inf = float("inf")
    out = {"codes": (0.0 if got["codes"] == ref["codes"] and got["verdict"] == ref["verdict"] else inf, "")}
    for fig in ("crossing", "threshold"):
        worst = (0.0, "")
        for inst in bench.DELAY_CELLS:
            a, b = got[fig].get(inst), ref[fig].get(inst)
            d = (0.0 if a is b else inf) if a is None or b is None else abs(a - b)
            if d > worst[0] or not worst[1]:
                worst = (d, inst)
        out[fig] = worst
    for fig in ("i_clocking", "i_idle"):
        out[fig] = (abs(got[fig] - ref[fig]) / abs(ref[fig]) if ref[fig] else inf, "")
    return out


def summary(results, name, ref):
    """Per figure the worst error over the points this setting and the
    reference both ran, with where; the points whose codes differ."""
    worst, codes = {}, []
    for p, r in results.get(name, {}).items():
        if p not in ref:
            continue
        for fig, (d, inst) in errors(ref[p], r).items():
            if fig == "codes":
                if d:
                    codes.append(f"{label(p)}: {' '.join(r['codes']) or '-'} ({'; '.join(r['verdict']) or 'ok'})")
                continue
            if fig not in worst or d > worst[fig][0]:
                worst[fig] = (d, f"{label(p)} {inst}".strip())
    return worst, codes


def meets(worst, codes, n_run, n_points):
    tc, tsw, trel = tolerance()
    lim = {"crossing": tc, "threshold": tsw, "i_clocking": trel, "i_idle": trel}
    return n_run == n_points and not codes and all(worst.get(f, (float("inf"),))[0] <= v for f, v in lim.items())


def fmt(fig, d):
    if d == float("inf"):
        return "differs"
    if fig == "crossing":
        return f"{d * 1e12:.1f} ps"
    if fig == "threshold":
        return f"{d * 1e3:.3f} mV"
    return f"{d * 100:.3f} %"


def cpu_ratio(results, name, base=KIT):
    """(sum over the common points of this setting's run CPU over the kit
    bench's, the smallest and largest per-point ratio); a run's CPU is its
    transient's and its idle point's."""
    a, b = results.get(name, {}), results.get(base, {})
    common = [p for p in a if p in b and not a[p]["stopped"] and not b[p]["stopped"]]
    if not common:
        return None
    tot = lambda r: r["cpu"] + r["idle_cpu"]
    per = [tot(a[p]) / tot(b[p]) for p in common]
    return sum(tot(a[p]) for p in common) / sum(tot(b[p]) for p in common), min(per), max(per)


FIGS = ("crossing", "threshold", "i_clocking", "i_idle")


def table(results):
    ref = results.get(REFERENCE, {})
    tc, tsw, trel = tolerance()
    out = ["# Detector bench with ideal flip-flops: the time step against the figures", "",
           "Written by `python3 studies/detector_ideal/study.py` (the bench's deck and reader, "
           "frast/assemblies/pvt/bench.py, on the canonical extracted netlists; every point of the bench). "
           f"Each setting against the reference `{REFERENCE}` (ideal flip-flops, every step "
           f"{SETTINGS[REFERENCE][1] * 1e9:g} ns at the most). `{KIT}` is the bench as it was (the kit's "
           "sg13g2_dfrbp_1 behind its inverter, every step 1 ns at the most); "
           f"`{KIT_VFF}` the same with the kit's flip-flops and inverter on a supply of their own (VFF), so "
           "that VDD's current is the same circuit's as the ideal bench's; `tc` adds the held-state benches' step control (trtol, chgtol: "
           "frast.signoff.sim.step_control) to the largest step.", "",
           f"Tolerance a candidate must meet at every point: codes and verdicts equal; crossings within "
           f"{tc * 1e12:.0f} ps (half the clock's edge, detector.clock_edge, on which the flip-flops sample; "
           "a tenth of it, first set, is finer than the reference resolves: see the convergence rows); "
           "switching points within "
           f"{tsw * 1e3:g} mV (a quarter of tolerance.resim_abs_switch); clocking and idle currents within "
           f"{trel * 100:g} % (tolerance.committed_rel). A cell: the worst difference over the points and "
           "the four delay cells, and where.", "",
           "CPU: ngspice's user + system seconds of a run's transient and idle operating point; the ratio "
           f"of the setting's sum over the points to the `{KIT}` bench's on the same points "
           "(per-point smallest and largest in brackets). The machine is shared: ratios, not seconds.", "",
           f"The column 'crossing against {KIT}': the same difference against the bench as it was, not "
           "counted in the verdict.", "",
           "| setting | points | stopped | codes and verdicts | crossing | switching point | clocking "
           f"current | idle current | crossing against {KIT} | CPU / {KIT} | meets |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = {}
    for name in SETTINGS:
        rs = results.get(name, {})
        if not rs:
            continue
        n_points = len(points_of(SETTINGS[name][3]))
        stopped = [f"{label(p)} ({r['stopped'] or '; '.join(r['failures'])})" for p, r in rs.items()
                   if r["stopped"] or any("stopped" in f for f in r["failures"])]
        ratio = cpu_ratio(results, name)
        ratio = "-" if ratio is None else f"{ratio[0]:.3f} ({ratio[1]:.2f}-{ratio[2]:.2f})"
        against_kit = summary(results, name, results.get(KIT, {}))[0].get("crossing") if name != KIT else None
        against_kit = "-" if against_kit is None else f"{fmt('crossing', against_kit[0])} ({against_kit[1]})"
        if name == REFERENCE:
            cells = ["(reference)"] * 5
            ok = "reference"
        else:
            worst, codes = summary(results, name, ref)
            cells = [f"differ on {len(codes)}: " + "; ".join(codes) if codes else "equal"]
            cells += [f"{fmt(f, worst[f][0])} ({worst[f][1]})" if f in worst else "-" for f in FIGS]
            good = meets(worst, codes, len(rs), n_points) and not stopped
            verdicts[name] = good
            ok = "yes" if good else "no"
        out.append(f"| {name} | {len(rs)} of {n_points} | {'; '.join(stopped) or 'none'} | "
                   + " | ".join(cells) + f" | {against_kit} | {ratio} | {ok} |")
    chosen = choose(results, verdicts)
    out += ["", f"Chosen: {chosen or 'none'}, the finest candidate that meets the tolerance at every point "
            f"with a CPU within {CPU_SLACK * 100:g} % of the cheapest one that meets it (a coarser step that "
            "costs the same buys nothing and moves the figures farther).", ""]
    out += per_point(results)
    out += kit_share(results)
    return "\n".join(out), chosen


def per_point(results):
    """Each point's codes, crossings and CPU per setting, and the reference's figures."""
    names = [n for n in SETTINGS if results.get(n)]
    out = ["## Per point: crossing difference to the reference (worst cell, ps) and CPU / kit 1ns", "",
           "| point | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    ref, kit = results.get(REFERENCE, {}), results.get(KIT, {})
    for p in bench.points():
        cells = []
        for n in names:
            r = results[n].get(p)
            if r is None:
                cells.append("-")
                continue
            e = errors(ref[p], r) if p in ref else None
            d = "-" if e is None or n == REFERENCE else (
                "codes differ" if e["codes"][0] else f"{e['crossing'][0] * 1e12:.1f}")
            k = kit.get(p)
            ratio = f"{(r['cpu'] + r['idle_cpu']) / (k['cpu'] + k['idle_cpu']):.2f}" if k else "-"
            cells.append(f"{d} / {ratio}")
        out.append(f"| {label(p)} | " + " | ".join(cells) + " |")
    out += ["", f"## Reference figures ({REFERENCE})", "",
            "| point | codes | verdict | crossing XN1 XN2 XP1 XP2 (ns) | switching point XN1 XN2 XP1 XP2 (mV) "
            "| clocking (uA) | idle (uA) |", "|---|---|---|---|---|---|---|"]
    for p in bench.points():
        r = ref.get(p)
        if r is None:
            continue
        # each delay cell's crossing (ns) and switching point (mV), '-' where it has none
        each = lambda fig, unit: " ".join("-" if r[fig].get(i) is None else unit(r[fig][i]) for i in bench.DELAY_CELLS)
        out.append(f"| {label(p)} | {' '.join(r['codes'])} | {'; '.join(r['verdict']) or 'ok'} | "
                   f"{each('crossing', lambda v: f'{v * 1e9:.3f}')} | {each('threshold', lambda v: f'{v * 1e3:.2f}')} | "
                   f"{r['i_clocking'] * 1e6:.3f} | {r['i_idle'] * 1e6:.3f} |")
    return out + [""]


def kit_share(results):
    """The clocking and idle currents before and after: the bench as it was
    (the kit's flip-flops on VDD), the kit flip-flops' own supply (VFF) and
    the detector's VDD beside it, the ideal bench's (the reference)."""
    kit, vff, ref = (results.get(n, {}) for n in (KIT, KIT_VFF, REFERENCE))
    if not vff:
        return []
    out = ["## The currents before and after, and the kit flip-flops' share", "",
           f"`{KIT}`: the bench as it was, its VDD feeding the kit's flip-flops and inverter too (the "
           f"clocking and idle currents the report gave). `{KIT_VFF}`: the same circuit, the flip-flops and "
           "inverter on VFF: VDD's current is the detector without its flip-flops (the bias, the delay cells, "
           f"the clock's two delay gates), VFF's their share. `{REFERENCE}`: the ideal bench's VDD. uA; "
           "'-': the run stopped.", "",
           f"| point | clocking, {KIT} | clocking, {KIT_VFF} VDD | its VFF | clocking, {REFERENCE} | "
           f"idle, {KIT} | idle, {KIT_VFF} VDD | its VFF | idle, {REFERENCE} |",
           "|---|---|---|---|---|---|---|---|---|"]

    def us(r, k):
        stopped = r is None or (k in ("i_clocking", "i_ff_clocking") and r["stopped"])
        return "-" if stopped or r.get(k) is None else f"{r[k] * 1e6:.4f}"
    for p in bench.points():
        a, b, c = kit.get(p), vff.get(p), ref.get(p)
        if b is None:
            continue
        out.append(f"| {label(p)} | {us(a, 'i_clocking')} | {us(b, 'i_clocking')} | {us(b, 'i_ff_clocking')} | "
                   f"{us(c, 'i_clocking')} | {us(a, 'i_idle')} | {us(b, 'i_idle')} | {us(b, 'i_ff_idle')} | "
                   f"{us(c, 'i_idle')} |")
    return out + [""]


def orders_table(run):
    """The order step's point on shuffled netlists: where each run ended and
    what differs from the canonical order's run at the same setting."""
    rows = []
    for res in sorted(Path(run, "orders").glob("*/s*/results.json")):
        r = json.loads(res.read_text())
        seed = int(res.parent.name[1:])
        base = Path(run, r["setting"].replace(" ", "_"), folder(tuple(r["point"])), "results.json")
        diffs, moved = "-", "-"
        if base.is_file() and not r["stopped"] and not r["failures"]:
            b = bench.Run(*r["point"])
            o = bench.Run(*r["point"])
            for x, d in ((b, json.loads(base.read_text())), (o, r)):
                x.codes, x.crossing, x.threshold = d["codes"], d["crossing"], d["threshold"]
                x.i_clocking, x.i_idle, x.failures = d["i_clocking"], d["i_idle"], d["failures"]
            diffs = "; ".join(bench.disagreements(b, o)) or "the same figures"
            moved = f"{errors(json.loads(base.read_text()), r)['crossing'][0] * 1e12:.1f} ps"
        end = r["stopped"] or "; ".join(r["failures"]) or "ran to the end"
        rows.append(f"| {r['setting']} | {seed} | {end} | {' '.join(r['codes']) or '-'} | {diffs} | {moved} |")
    if not rows:
        return ""
    c, t, s = assembly.order_point()
    return "\n".join(["", "## The order step's point on shuffled netlists", "",
                      f"{c}, {t:g} C, from the {s}: the canonical netlists shuffled (frast.signoff.pex.shuffled, "
                      f"seed {assembly.ORDER_SEED} is the assembly's order step), against the canonical order's run "
                      "of the same setting under the bench's own comparison (bench.disagreements: codes exactly, "
                      "crossings and currents within the re-measure tolerances, switching points within "
                      "resim_abs_switch). `python3 studies/detector_ideal/study.py --orders 1,2,3,4,5 "
                      "--settings ...`.", "",
                      "| setting | seed | end | codes | against the canonical order | largest crossing "
                      "difference |", "|---|---|---|---|---|---|",
                      *rows, ""])


def netlists_of(pex_dir, out_dir):
    """{cell: the canonical netlist} (frast.signoff.pex.canonical, as the
    pex stage writes it) of every cell, from pex_dir."""
    out_dir.mkdir(parents=True, exist_ok=True)
    nets = {}
    for cell in CELLS:
        src = next((f for f in (Path(pex_dir) / f"{cell}_pex.spice", Path(pex_dir) / cell / "pex" / f"{cell}_pex.spice")
                    if f.is_file()), None)
        if src is None:
            sys.exit(f"no {cell}_pex.spice in {pex_dir} (nor in {pex_dir}/{cell}/pex)")
        nets[cell] = out_dir / f"{cell}_pex.spice"
        nets[cell].write_text(pex.canonical(src.read_text(), src))
    return nets


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=runner.cores(), help="ngspice runs at a time (default: nproc)")
    ap.add_argument("--pex", default=runner.BUILD, help="folder of <cell>_pex.spice, or a build tree")
    ap.add_argument("--run", default=runner.BUILD / "studies" / "detector_ideal", help="run folder")
    ap.add_argument("--settings", default=",".join(SETTINGS), help=f"of: {', '.join(SETTINGS)}")
    ap.add_argument("--orders", default="", help="comma-separated seeds: the order step's point shuffled")
    ap.add_argument("--points", default="", help="only the points whose folder name (e.g. "
                    "mos_ff_-40_clock_low) holds one of these comma-separated words")
    ap.add_argument("--table-only", action="store_true", help="the table from the runs already there")
    a = ap.parse_args(argv)
    run = Path(a.run)
    nets = netlists_of(a.pex, run / "net")
    settings = [s for s in a.settings.split(",") if s]
    if a.orders:
        point = assembly.order_point()
        jobs = [(n, sd) for sd in (int(x) for x in a.orders.split(",")) for n in settings]

        def order_one(job):
            n, sd = job
            d = run / "net" / f"s{sd}"
            d.mkdir(parents=True, exist_ok=True)
            shuffled = {c: pex.shuffled(p, sd, d / p.name) for c, p in nets.items()}
            r = run_point(shuffled, point, n, run / "orders" / n.replace(" ", "_") / f"s{sd}")
            print(f"[detector_ideal] order {sd} {n}: {r['stopped'] or r['failures'] or r['codes']}", flush=True)
        if not a.table_only:
            with ThreadPoolExecutor(a.jobs) as ex:
                list(ex.map(order_one, jobs))
    only = [w for w in a.points.split(",") if w]
    jobs = [(n, p) for n in settings for p in points_of(SETTINGS[n][3])
            if not only or any(w in folder(p) for w in only)]
    # the longest runs first (the kit's flip-flops about double a run), so
    # that no core waits on one long run at the end
    jobs.sort(key=lambda j: -(1 if SETTINGS[j[0]][0] == "ideal" else 2) / SETTINGS[j[0]][1])

    def one(job):
        n, p = job
        d = run / n.replace(" ", "_") / folder(p)
        if a.table_only or a.orders:
            f = d / "results.json"
            return n, p, json.loads(f.read_text()) if f.is_file() else None
        r = run_point(nets, p, n, d)
        print(f"[detector_ideal] {n} {label(p)}: {r['codes']} cpu {r['cpu']:.0f} s "
              f"{'; '.join(r['verdict']) or 'ok'}", flush=True)
        return n, p, r
    results = {}
    with ThreadPoolExecutor(a.jobs) as ex:
        for n, p, r in ex.map(one, jobs):
            if r is not None:
                results.setdefault(n, {})[p] = r
    text, chosen = table(results)
    text += orders_table(run)
    (HERE / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
