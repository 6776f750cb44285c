#!/usr/bin/env python3
"""The delay cells' model-following bench: does its largest step matter?

Run from the repo root, after the cells' extractions exist (`make`, or the
flow's pex stage):

    python3 studies/follow_step/study.py

The four delay cells (frast_ndly, frast_ndly2, frast_pdly, frast_pdly2) run
on the detector's time base: every vector held detector.vector_steps steps
of detector.step (1 ns), edges of detector.clock_edge, their module's solver
options.  This runs their model-following bench (frast.signoff.sim.run) at
both timing corners twice on the same extracted netlists: with every step
1 ns long (the tran line's largest step = its print step), and with the
largest step detector.bench_step (10 ns; the print step still 1 ns), the
detector bench's step (studies/detector_ideal/).  Every output level at
every vector's end and its verdict are compared; the CPU of the two runs
(wait4, the project's runner) is put side by side.  The table goes to
studies/follow_step/table.md.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from frast import runner, spec  # noqa: E402
from frast.signoff import sim  # noqa: E402

CELLS = ("frast_ndly", "frast_ndly2", "frast_pdly", "frast_pdly2")
ORIGINAL = sim.deck_control


def control(tmax):
    """sim.deck_control with the fixed-step tran line's largest step tmax."""
    def dc(out_file, t_end, nodes, currents=("VIOVDD",), step=None, fixed=False, tmax_=None):
        lines = ORIGINAL(out_file, t_end, nodes, currents, step, fixed)
        return [f"tran {step:.3e} {t_end:.6e} 0 {tmax:.3e}" if l.startswith("tran ") else l for l in lines]
    return dc


def main():
    runs = [(c, k) for c in CELLS for k in spec.value("pvt.timing_corners")]
    vdd = spec.value("supply.vdd")
    out, cpu = {}, {}
    for tag, tmax in (("every step 1 ns", spec.value("detector.step")),
                      ("largest step 10 ns", spec.value("detector.bench_step"))):
        sim.deck_control = control(tmax)
        runner.LEDGER.clear()
        res = runner.fanout(lambda x: sim.run(x[0], runner.BUILD / x[0] / "pex" / f"{x[0]}_pex.spice", vdd, x[1],
                                              runner.BUILD / "follow_step" / tag.replace(" ", "_") / f"{x[0]}_{x[1]}"),
                            runs)
        cpu[tag] = sum(v["tool_cpu"] for v in runner.LEDGER.values())
        out[tag] = dict(zip(runs, res))
    a, b = out.values()
    lines = ["# The delay cells' model-following bench: its largest step", "",
             "Written by `python3 studies/follow_step/study.py`: the four delay cells at both timing corners, "
             "the core supply, every step 1 ns long against a largest step of 10 ns (the print step 1 ns in both); "
             "the output level at every vector's end.", "",
             "| cell | corner | vectors | failures (1 ns / 10 ns) | verdicts equal | largest level difference |",
             "|---|---|---|---|---|---|"]
    for k in runs:
        x, y = a[k], b[k]
        same = [l.ok for l in x.levels] == [l.ok for l in y.levels] and len(x.levels) == len(y.levels)
        d = max(abs(p.volts - q.volts) for p, q in zip(x.levels, y.levels))
        lines.append(f"| {k[0]} | {k[1]} | {x.vectors} | {len(x.failures)} / {len(y.failures)} | "
                     f"{'yes' if same else 'no'} | {d:.2e} V |")
    (t1, c1), (t2, c2) = cpu.items()
    lines += ["", f"CPU of the runs (ngspice): {t2} / {t1} = {c2 / c1:.2f} (a shared machine: the ratio, not the "
              "seconds).", ""]
    (HERE / "table.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
