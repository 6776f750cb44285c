#!/usr/bin/env python3
"""The data rate's toggle: how many bits does it need?

Run from the repo root, after `make` has written the stage's figures (its
committed data rates) and its extraction exists:

    python3 studies/toggle_bits/study.py [figures.json]

(the figures file whose data rates it takes: the stage's committed one unless given)

The data rate (frast/signoff/rate.py) is the shortest bit time at which a
toggle of the stage module's TOGGLE_BITS bits, from PAD settled low, moves
every transition 10 % to 90 % within half a bit.  The first rise leaves a
settled state; the ones after it do not.  This runs, at every data-rate
point, the toggle at its committed bit time and 1 ps under it with
TOGGLE_BITS bits and with twice as many, and compares each transition's
10-90 % time and the verdicts: where the longer toggle's slowest transition
is within half the bisection's resolution of the shorter's, its shortest
bit time is within one step of the search of the shorter's (a verdict at a
bit time whose slowest transition is within that much of half a bit may
flip: the found bit time sits within a step of the threshold by its
construction).  The table goes to studies/toggle_bits/table.md.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from frast import cells, figures, runner  # noqa: E402
from frast.signoff import rate  # noqa: E402

STAGE = "frast_drvstage"


def main():
    mod = cells.module(STAGE)
    netlist = runner.BUILD / STAGE / "pex" / f"{STAGE}_pex.spice"
    figs = figures.read(sys.argv[1] if len(sys.argv) > 1 else cells.figures(STAGE))
    base = mod.TOGGLE_BITS
    todo = []
    for pt in rate.points():
        bit = rate.bit_of(figs[rate.key(mod, pt)])
        for b in (bit, bit - rate.UNDER):
            todo += [(pt, b, n) for n in (base, 2 * base)]

    # plan() reads TOGGLE_BITS as it plans: one at a time, then simulated side by side
    planned = []
    for pt, b, n in todo:
        mod.TOGGLE_BITS = n
        planned.append(rate.plan(STAGE, netlist, pt, b))
    mod.TOGGLE_BITS = base
    runner.LEDGER.clear()
    res = dict(zip(todo, runner.fanout(lambda p: rate.simulate(p, runner.BUILD / "toggle_bits" / str(p.case["bits"])),
                                       planned)))
    cpu = sum(v["tool_cpu"] for v in runner.LEDGER.values())
    half = rate.resolution(mod) / 2
    lines = ["# The data rate's toggle: its number of bits", "",
             f"Written by `python3 studies/toggle_bits/study.py`: at every data-rate point, the toggle at the "
             f"committed bit time (found) and 1 ps under it, with TOGGLE_BITS = {base} bits and with {2 * base}; "
             "each transition's 10-90 % time (a fall's 90-10 %) in ps. 'settled rise' is the first rise (from PAD "
             "settled low), 'toggled rise' and 'toggled fall' the slowest of the others.", "",
             f"| VDDIO | corner | paths | bit time (ps) | bits | verdict | settled rise | toggled rise | "
             f"toggled fall | slowest, {2 * base} less {base} bits |", "|---|---|---|---|---|---|---|---|---|---|"]
    same, flips = True, []
    for pt in rate.points():
        bit = rate.bit_of(figs[rate.key(mod, pt)])
        for b in (bit, bit - rate.UNDER):
            short, long_ = res[(pt, b, base)], res[(pt, b, 2 * base)]
            same &= abs(long_.worst - short.worst) <= half
            if short.passed != long_.passed:
                flips.append(f"{pt[0]:g} V {pt[1]} {pt[2]} at {rate.ps(b):g} ps: the slowest transition "
                             f"{short.worst * 1e12:.3f} ps with {base} bits, {long_.worst * 1e12:.3f} ps with "
                             f"{2 * base}, half a bit {b / 2 * 1e12:g} ps")
            for n, r in ((base, short), (2 * base, long_)):
                spans = [(k, (y - x) * 1e12) for k, x, y in r.edges]
                settled = spans[0][1]
                rises = max(s for k, s in spans[1:] if k == "rise")
                falls = max(s for k, s in spans if k == "fall")
                diff = f"{(long_.worst - short.worst) * 1e12:+.3f}" if n == 2 * base else ""
                lines.append(f"| {pt[0]:g} V | {pt[1]} | {pt[2]} | {rate.ps(b):g} | {n} | "
                             f"{'pass' if r.passed else 'fail'} | {settled:.2f} | {rises:.2f} | {falls:.2f} | {diff} |")
    lines += ["", f"With {2 * base} bits the slowest transition is within half the bisection's resolution "
              f"({half * 1e12:g} ps) of the {base}-bit toggle's at every point and bit time: "
              + ("yes, so more bits would move no rate by more than one step of the search "
                 f"({2 * half * 1e12:g} ps)." if same else "**NO**: the toggle needs more bits."),
              "", "Verdicts that differ (the slowest transition within a step's half of half a bit):", "",
              *([f"- {x}" for x in flips] or ["- none"]),
              "", f"CPU of the runs (ngspice): {cpu:.0f} s (a shared machine)."]
    (HERE / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
