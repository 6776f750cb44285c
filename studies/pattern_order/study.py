"""The data pattern's order: which runs of drive states the held-state
bench's pattern must hold to find the stage's worst stress.

    python3 studies/pattern_order/study.py NETLIST OUT_DIR [POINT ...]

NETLIST: frast_drvstage's extracted netlist (build/frast_drvstage/pex/
frast_drvstage_pex.spice); POINT: an index into held.runs() (default the
points where the committed stress and forward maxima of the pattern runs
lie).  Four patterns, each from every held state at the stated load
(PATTERN_LOAD), one state a bit at the spec's rate, each run alone (its own
ngspice process and operating point):

  * ten bits:  the pattern before (PD PU PD PD PU PU PD1 PU1 PU1 PD1, typed);
  * pairs:     every ordered pair of the drive states, a de Bruijn sequence
               of order 2 (17 bits), one run;
  * triples:   every ordered triple, order 3 (66 bits), one run;
  * parts:     the same 66 bits in the stage's PATTERN_PARTS runs of 18
               bits overlapping by two (what the bench runs).

It writes table.md: each pattern's worst of every device pair and junction
over the points (the largest ten D-S, and every one that differs by more
than the convergence tolerance between patterns), where it was, and the
CPU (the ledger's: every ngspice run's own CPU) per pattern run.
"""
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from frast import cells, figures, runner, spec  # noqa: E402
from frast.signoff import held  # noqa: E402

CELL = "frast_drvstage"
TEN_BITS = ("PD", "PU", "PD", "PD", "PU", "PU", "PD1", "PU1", "PU1", "PD1")
# 2.4 V: mos_ss -40 C, 27 C, 125 C, mos_ff 125 C; 1.2 V: mos_ss -40 C, 125 C
POINTS = (3, 4, 5, 8, 18, 20)


def variants(mod):
    seq3 = mod.de_bruijn(mod.DRIVE, 3)
    return {"ten bits": TEN_BITS, "pairs": mod.de_bruijn(mod.DRIVE, 2), "triples": seq3,
            "parts": mod.parts(seq3, mod.PATTERN_PARTS, 3)}


def plan(mod, netlist, tag, pattern, points):
    m = type(mod)(mod.__name__)
    m.__dict__.update(mod.__dict__)
    m.PATTERN = pattern
    out = []
    for mo, c, t in points:
        for a in mod.HELD:
            for k in range(len(held.pattern_parts(m))):
                tr = held.pattern(CELL, m, a, part=k)
                name = f"{held._point(mo, c, t)}_{tr.name.replace('>', '-')}"
                out.append(held._planned(tag.replace(" ", "_"), CELL, netlist, mo, c, t, tr, mod.PATTERN_LOAD,
                                         None, name, name))
    return out


def main(argv):
    netlist, root = Path(argv[0]).resolve(), Path(argv[1]).resolve()
    idx = [int(x) for x in argv[2:]] or list(POINTS)
    points = [held.runs()[i] for i in idx]
    mod = cells.module(CELL)
    results, cost = {}, {}
    for tag, pattern in variants(mod).items():
        planned = plan(mod, netlist, tag, pattern, points)
        # every variant starts its runs from the same operating points: the
        # first one pays for them; a run's own CPU is its ngspice process's
        t0 = time.monotonic()
        res = runner.charged("study", tag, lambda: held.execute(planned, root / tag.replace(" ", "_")))
        row = runner.LEDGER[("study", tag)]
        results[tag] = res
        cost[tag] = dict(runs=len(planned), cpu=row["tool_cpu"], tool_runs=row["tool_runs"],
                         wall=time.monotonic() - t0, stops=sum(1 for r in res if r.stopped))
        print(tag, cost[tag], flush=True)
    write(root / "table.md", results, cost, points, variants(mod))


def worst_of(res):
    out = {}
    for k, (v, r) in held.worst(res).items():
        out[("stress", *k)] = (v, r)
    for k, v in figures.worst_forward(res).items():
        out[("forward", *k)] = v
    return out


def write(path, results, cost, points, pats):
    tol = spec.value("tolerance.converge_abs_v")
    w = {tag: worst_of(r) for tag, r in results.items()}
    tags = list(results)
    lines = ["# The data pattern's order: ten bits, every pair, every triple", "",
             f"Written by `studies/pattern_order/study.py`: frast_drvstage's extracted netlist, the stated load, "
             f"one state a bit at the spec's rate, each pattern from every held state at "
             + ", ".join(f"{m:g} V {c} {t:g} C" for m, c, t in points) + ".", ""]
    for tag, p in pats.items():
        shown = " | ".join(" ".join(x) for x in p) if not isinstance(p[0], str) else " ".join(p)
        lines.append(f"* {tag}: {shown}")
    lines += ["", "## CPU", "",
              "| pattern | runs | bits a run | ngspice CPU (s) | CPU a run (s) | runs stopped short |",
              "|---|---|---|---|---|---|"]
    for tag in tags:
        c, p = cost[tag], pats[tag]
        bits = len(p) if isinstance(p[0], str) else len(p[0])
        note = " (with the operating points)" if tag == tags[0] else ""
        lines.append(f"| {tag} | {c['runs']} | {bits} | {c['cpu']:.0f}{note} | {c['cpu'] / c['runs']:.1f} | {c['stops']} |")
    keys = sorted(set().union(*w.values()))
    ds = sorted((k for k in keys if k[0] == "stress" and k[2] == "DS"), key=lambda k: -max(w[t][k][0] for t in tags))
    differ = [k for k in keys if max(w[t][k][0] for t in tags) - min(w[t][k][0] for t in tags) > tol]
    shown = list(dict.fromkeys(ds[:10] + sorted(differ, key=lambda k: -max(w[t][k][0] for t in tags))))
    lines += ["", "## Worst over the points (V), and where", "",
              f"The ten largest D-S maxima, and every pair or junction whose worst differs by more than the convergence "
              f"tolerance ({tol * 1e3:g} mV) between the patterns ({len(differ)} of {len(keys)}).", "",
              "| figure | " + " | ".join(tags) + " |", "|---|" + "---|" * len(tags)]
    for k in shown:
        cols = []
        for t in tags:
            v, r = w[t][k]
            cols.append(f"{v:.3f} ({r.mode:g} V {r.corner} {r.temp:g} C {r.transition})")
        lines.append(f"| {k[0]} {k[1]} {k[2]} | " + " | ".join(cols) + " |")
    path.write_text("\n".join(lines) + "\n")
    print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
