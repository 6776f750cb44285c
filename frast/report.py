"""A short report per cell: reports/<cell>.md, written from a Stages run."""
from pathlib import Path

import klayout.db as db

from . import cells, draw, unmet
from .damage import damage_verdict
from .signoff import sim

REPORTS = Path(__file__).resolve().parent.parent / "reports"


def _ok(flag):
    return "clean" if flag else "FAIL"


def _area(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox_per_layer(draw.li(ly, "prBoundary"))
    return b.width(), b.height()


def _edge_table(sims):
    rows = ["| VDDIO | corner | vectors (skipped) | t_pLH max / mean | t_pHL max / mean "
            "| rise 10-90 % max | fall 90-10 % max | IOVDD energy |",
            "|---|---|---|---|---|---|---|---|"]
    for (m, c), r in sims.items():
        def col(kind, i, agg):
            v = [e[i] for e in r.edges.get(kind, [])]
            return f"{agg(v) * 1e12:.0f}" if v else "-"
        mean = lambda v: sum(v) / len(v)
        rows.append(f"| {m:g} V | {c} | {r.vectors} ({len(r.skipped)}) "
                    f"| {col('rise', 0, max)} / {col('rise', 0, mean)} ps "
                    f"| {col('fall', 0, max)} / {col('fall', 0, mean)} ps "
                    f"| {col('rise', 1, max)} ps | {col('fall', 1, max)} ps | {r.energy_j * 1e12:.2f} pJ |")
    return rows


def _stress_table(st):
    worst, limit = st.results["stress"]["worst"], st.mod.STRESS_LIMIT
    listed = set(unmet.keys())
    devs = sorted({d for d, _ in worst}, key=list(st.mod.GATE).index)
    rows = ["| device | " + " | ".join(f"{p[0]}-{p[1]}" for p in sim.PAIRS) + " |",
            "|---|" + "---|" * len(sim.PAIRS)]
    for d in devs:
        cellv = []
        for p in sim.PAIRS:
            v, m, c = worst[(d, p)]
            mark = ""
            if v > limit:
                mark = " **oxide FAIL**" if p in sim.OXIDE else (
                    " (unmet list)" if unmet.key(st.cell, "stress", d, p) in listed else " (NOT LISTED)")
            cellv.append(f"{v:.2f}{mark}")
        rows.append(f"| {d} | " + " | ".join(cellv) + " |")
    return rows


def write(st):
    cell, r, mod = st.cell, st.results, st.mod
    w, h = _area(r["layout"], cell)
    dmg = r["damages"]
    lines = [
        f"# {cell}",
        "",
        (mod.__doc__ or "").strip().splitlines()[0],
        "",
        f"- Area: {w:.2f} x {h:.2f} um = {w * h:.1f} um2 (prBoundary).",
        "- Devices (hand-written schematic): " + "; ".join(
            f"{d[0]} {d[5]} {' '.join(d[6:])} (D {d[1]}, G {d[2]}, S {d[3]}, B {d[4]})" for d in cells.devices(cell)),
        f"- DRC (kit run_drc.py --no_density): cell {_ok(not r['drc'])}, "
        f"{st.array_count}-slice mirrored abutment array {_ok(not r['drc_array'])}.",
        f"- LVS (kit run_lvs.py): {'match' if r['lvs'] else 'NO MATCH'}.",
        f"- LEF (Magic lef write): {'equals the committed view' if not r['lef']['diff'] else 'DIFFERS'}; "
        f"pins on their shapes: {'yes' if not r['lef']['pins'] else 'NO'}.",
        f"- Unique: no kit cell equal in Activ/GatPoly/Metal1 among {r['unique']['compared']} "
        f"sg13g2_stdcell and sg13g2_io cells" if not r["unique"]["equal"] else
        f"- Unique: EQUAL to {r['unique']['equal']}",
        "",
        f"## Post-layout (kpex 2.5D RC, ngspice, one thread), PAD load {mod.LOAD_F * 1e15:.0f} fF",
        "",
        f"Vectors from the Verilog model in Icarus; each held {mod.T_STEP * 1e9:g} ns, input edges "
        f"{mod.T_EDGE * 1e12:g} ps. Delay from the input's 50 % to PAD's 50 %. Crowbar vectors (model x) "
        "are not driven (the predriver never asks for both paths).",
        "",
        *_edge_table(r["sims"]),
        "",
        f"## Stress: largest |V| per terminal pair over all runs (limit {mod.STRESS_LIMIT:.2f} V)",
        "",
        *_stress_table(st),
        "",
        "## Damaged copies (each must be caught)",
        "",
        *[f"- {n}: {damage_verdict(n, c)}" for n, c in dmg.items()],
        "",
        "## Stage times",
        "",
        "| stage | seconds |", "|---|---|",
        *[f"| {s} | {t:.1f} |" for s, t in st.times.items()],
        "",
    ]
    REPORTS.mkdir(exist_ok=True)
    out = REPORTS / f"{cell}.md"
    out.write_text("\n".join(lines))
    return out
