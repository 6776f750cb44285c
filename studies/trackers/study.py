#!/usr/bin/env python3
"""How many frast_casbias the driving stage needs: its extracted netlist
with the trackers' devices multiplied, run through the held-state bench at
the points where the stage's stress peaked.

Run from the repo root, after a flow run of frast_drvstage:
    python3 studies/trackers/study.py <extracted netlist> K [K ...]

For each K, every MOS line of the trackers (the schematic's devices on
frast_casbias's instances, frast.signoff.held.finger_map) in the extracted
netlist gets its multiplier m times K: K frast_casbias in parallel, their
hold MIMs as drawn.  The held-state bench (frast.signoff.held.run_all, every
transition, both loads, the data pattern) runs at POINTS; the table gives
the largest terminal pair, whether any gate oxide is over stress.limit, the
largest forward bias and the 10-90 % slew of the stage's own edges at the
stated load.  Decks and logs: $FRAST_BUILD/trackers (default build/trackers).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from frast import figures, runner, spec  # noqa: E402
from frast.signoff import held  # noqa: E402

CELL = "frast_drvstage"
# where the stage's post-layout stress peaked (the flow's stress stage), and
# the slow and fast corners at the lowest temperature
POINTS = [(2.4, "mos_fs", 125), (2.4, "mos_ss", -40), (2.4, "mos_ff", -40), (1.2, "mos_ss", -40)]


def multiplied(netlist, k, out):
    names = {f for f, dev, _ in held.finger_map(CELL, netlist) if "_T" in dev}
    lines = []
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if t and t[0] in names:
            m = next((float(x[2:]) for x in t if x.startswith("m=")), 1.0)
            line = " ".join([x for x in t if not x.startswith("m=")] + [f"m={m * k:g}"])
        lines.append(line)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    netlist, ks = Path(argv[0]), [float(k) for k in argv[1:]]
    root = runner.BUILD / "trackers"
    root.mkdir(parents=True, exist_ok=True)
    limit = spec.value("stress.limit")
    print("| trackers' devices | largest pair (V) | gate oxide over the limit | largest forward bias (V) | "
          "stated-load slew PD>PU / PU>PD at mos_fs (ps) |")
    print("|---|---|---|---|---|")
    for k in ks:
        nl = multiplied(netlist, k, root / f"x{k:g}.spice")
        rs = held.run_all(CELL, nl, root / f"x{k:g}", POINTS)
        worst = held.worst(rs)
        v, d, p = max((v, d, p) for (d, p), (v, _) in worst.items())
        ox = sorted(((v, d, p) for (d, p), (v, _) in worst.items() if p in held.OXIDE and v > limit), reverse=True)
        fv, fk = max((v, k2) for k2, (v, _) in figures.worst_forward(rs).items())
        slew = {r.transition: r.slew for r in rs if r.kind and r.corner == "mos_fs" and figures.load_tag(r.load)
                and r.mode == 2.4 and r.transition in ("PD>PU", "PU>PD")}
        print(f"| x {k:g} | {d} {p} {v:.3f} | " + (", ".join(f"{dd} {pp} {vv:.3f}" for vv, dd, pp in ox[:3]) or "none")
              + f" | {' '.join(fk)} {fv:.3f} | {slew.get('PD>PU', 0) * 1e12:.0f} / {slew.get('PU>PD', 0) * 1e12:.0f} |",
              flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
