"""The stage's stress and forward-bias maxima over every run of `make`'s
held-state bench (30 PVT points, both loads, the pattern from every held
state at the stated load), with three data patterns:

    python3 studies/pattern_order/compare.py TEN_BITS PAIRS PARTS OUT

each a figures.json of frast_drvstage written by `python3 -m frast.flow
frast_drvstage` with that PATTERN (ten bits: the commit before it changed,
c4cfeab; pairs: every ordered pair, de_bruijn(DRIVE, 2) in one run, its
stress and forward figures kept here as figures_pairs.json; parts: every
ordered triple in 4 runs of 18 bits, the committed one).  Writes OUT:
every pair or junction whose worst differs by more than the convergence
tolerance between the three, and the largest D-S maxima, each with its run.
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from frast import spec  # noqa: E402

TAGS = ("ten bits", "pairs", "parts")
SOURCES = {"ten bits": "the committed figures.json before the pattern changed (c4cfeab), the pattern "
                       "PD PU PD PD PU PU PD1 PU1 PU1 PD1",
           "pairs": "figures_pairs.json here (PATTERN = de_bruijn(DRIVE, 2), 17 bits in one run; its stress "
                    "and forward figures)",
           "parts": "the committed figures.json (de_bruijn(DRIVE, 3) in 4 runs of 18 bits)"}


def load(path):
    figs = json.loads(Path(path).read_text())
    figs = figs.get("figures", figs)
    return {k: f for k, f in figs.items() if k.startswith(("stress ", "forward "))}


def main(argv):
    figs = dict(zip(TAGS, (load(p) for p in argv[:3])))
    tol = spec.value("tolerance.converge_abs_v")
    keys = sorted(set.intersection(*(set(f) for f in figs.values())))
    top = lambda k: max(figs[t][k]["value"] for t in TAGS)
    differ = [k for k in keys if top(k) - min(figs[t][k]["value"] for t in TAGS) > tol]
    ds = sorted((k for k in keys if k.startswith("stress ") and k.endswith(" DS")), key=lambda k: -top(k))[:12]
    rows = sorted(set(differ) | set(ds), key=lambda k: -top(k))
    lines = ["# Worst stress and forward bias over make's held-state bench, by data pattern", "",
             "Written by `studies/pattern_order/compare.py` from three figures.json of frast_drvstage, each from "
             "`python3 -m frast.flow frast_drvstage` (every run of every sweep): " + "; ".join(
                 f"{t}: {SOURCES[t]}" for t in TAGS) + ".", "",
             f"Every pair or junction whose worst differs by more than the convergence tolerance "
             f"({tol * 1e3:g} mV) between the three ({len(differ)} of {len(keys)}), and the twelve largest D-S "
             "maxima. Each value with its run (VDDIO, corner, temperature, load, start > pattern part).", "",
             "| figure | " + " | ".join(TAGS) + " |", "|---|" + "---|" * len(TAGS)]
    for k in rows:
        cols = [f"{figs[t][k]['value']:.3f} ({figs[t][k]['run'].split('/', 1)[1]})" for t in TAGS]
        lines.append(f"| {k} | " + " | ".join(cols) + " |")
    Path(argv[3]).write_text("\n".join(lines) + "\n")
    print(argv[3])


if __name__ == "__main__":
    main(sys.argv[1:])
