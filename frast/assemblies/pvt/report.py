"""reports/pvt_detector.md: the PVT detectors, from the assembly's run.

Per cell: area and devices.  The derivation (measured currents, chosen
capacitors and their margins); the code per corner, temperature and start
with the skewed inverters' currents relative to the typical corner at the
nominal temperature, so a reader sees that a slow code means slow devices;
each delay cell's crossing time per corner; the supply current idle and
clocking (the detector without its flip-flops: the bias, the delay cells and
the clock's two delay gates; the bench's flip-flops are ideal) and, apart,
the kit flip-flops' share from the independent deck (their own supply);
each comparator's switching point; the independent re-measure and the
damaged-reference run.
"""
from pathlib import Path

from ... import agreement, cells, spec
from ...report import _area
from . import bench, derive

REPORT = Path(__file__).resolve().parents[3] / "reports" / "pvt_detector.md"
DETECTOR_CELLS = ("frast_pvtbias", *bench.DELAY_CELLS.values())


def _shown(unit, v):
    """A re-measured figure in the display unit of its row's unit."""
    if isinstance(v, list) or v is None:
        return "-" if v is None else " ".join(map(str, v))
    if unit == "switch":
        return f"{v * 1e3:+.1f} mV"
    if unit == "a":
        return f"{v * 1e6:.3f} uA"
    return f"{v * 1e6:.3f} us"


def _us(v):
    return "-" if v is None else f"{v * 1e6:.3f}"


def write(det, path=REPORT):
    t_nom = spec.value("pvt.nominal_temperature")
    table = det.derivation()["table"]
    runs = det.bench()
    out = ["# The PVT variation detectors", "",
           "Paper: 2×VDD output buffer paper, Section II-A, Fig. 2, Table I "
           "(reconstructed in frast/assemblies/pvt/table1.toml). Written by `python3 -m frast.flow`; "
           "every simulation on kpex-extracted netlists of the cells below and the kit's two delay gates on "
           "the clock (from its own netlist). The bench's flip-flops are ideal (XSPICE adc_bridge, d_dff, "
           "dac_bridge; largest step "
           f"{spec.value('detector.bench_step') * 1e9:g} ns, studies/detector_ideal/); the independent deck "
           "re-simulates the nominal temperature's corners with the kit's sg13g2_dfrbp_1 and inverter "
           f"(largest step {spec.value('detector.step') * 1e9:g} ns), which must capture the same codes.", "",
           "## Cells", "", "| cell | what | area (um) | devices |", "|---|---|---|---|"]
    what = {"frast_pvtbias": "VN or VP: two diode pMOS, bulks on their sources",
            "frast_ndly": "N-Delay Cell 1 (C_N1)", "frast_ndly2": "N-Delay Cell 2 (C_N2)",
            "frast_pdly": "P-Delay Cell 1 (C_P1)", "frast_pdly2": "P-Delay Cell 2 (C_P2)"}
    for c in DETECTOR_CELLS:
        w, h = _area(det.stage(c).layout(), c)
        devs = cells.devices(c)
        caps = sum(1 for l in cells.schematic(c).read_text().splitlines() if "cap_cmim" in l)
        out.append(f"| {c} | {what[c]} | {w:.2f} x {h:.2f} = {w * h:.0f} um2 | {len(devs)} MOS"
                   + (f", {caps} cap_cmim" if caps else "") + " |")
    out += ["", "## Capacitors (frast/assemblies/pvt/derivation.md in full)", "",
            "| capacitor | MIM | C | range at " + " | range at ".join(table["cap_k"]) + " |",
            "|---|---|---|" + "---|" * len(table["cap_k"])]
    for name, c in table["cap"].items():
        out.append(f"| {name} | {c['w']:.2f} x {c['l']:.2f} um | {c['mim'] * 1e15:.1f} fF | " +
                   " | ".join(("" if lo <= c["mim"] < hi else "**outside** ") +
                              f"[{lo * 1e15:.1f}, {hi * 1e15:.1f}) fF" for lo, hi in c["range"].values()) + " |")
    # codes with the currents relative to the typical corner at the nominal temperature
    cur = table["current"]
    tn, = derive.classes("n")["typical"]
    tp, = derive.classes("p")["typical"]
    out += ["", "## Codes (NS NF PS PF) and the skewed inverters' currents", "",
            f"Currents relative to {tn} at {t_nom:g} C (I_NS for the N detector, I_PS for the P "
            f"detector). Table I's code is the target at {t_nom:g} C; elsewhere the code should "
            "follow the devices' speed (a current below the typical one reads slow).", "",
            "| corner | temperature | start | codes, each period | Table I | I_NS / typical | I_PS / typical | |",
            "|---|---|---|---|---|---|---|---|"]
    for r in sorted(runs, key=lambda r: (r.temp, spec.value("pvt.mos_corners").index(r.corner), r.start)):
        i_n = cur[f"I_NS {r.corner} {r.temp:g}"] / cur[f"I_NS {tn} {t_nom:g}"]
        i_p = cur[f"I_PS {r.corner} {r.temp:g}"] / cur[f"I_PS {tp} {t_nom:g}"]
        miss = bench.check(r)
        out.append(f"| {r.corner} | {r.temp:g} C | {r.start} | {' '.join(r.codes) or '-'} | "
                   f"{bench.expected(r.corner) if r.temp == t_nom else ''} | {i_n:.2f} | {i_p:.2f} | "
                   f"{'; '.join(miss) if miss else 'ok'} |")
    out += ["", f"## Crossing times, supply current, comparators ({t_nom:g} C and the others, clock low start)", "",
            "Time from each delay cell's input edge to its VX crossing its reference in the last "
            "period (us; '-': no crossing in the half period, the slow side of that cell); supply "
            "current from VDD (uA) with the clock held low (idle) and clocking (mean over the read "
            "periods): the detector without its flip-flops (the bias, the delay cells, the clock's two "
            "delay gates; the kit flip-flops' share is the next table's); each comparator's switching "
            "point, VX minus its reference when OUT crosses "
            f"VDD/2 (mV; window {spec.value('detector.threshold_window') * 1e3:g} mV).", "",
            "| corner | temperature | VN1 | VN2 | VP1 | VP2 | idle | clocking | switching points |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(runs, key=lambda r: (r.temp, spec.value("pvt.mos_corners").index(r.corner))):
        if r.start != bench.START[0]:
            continue
        th = ", ".join(f"{bench.DELAY_CELLS[k]} {v * 1e3:+.1f}" for k, v in r.threshold.items())
        out.append(f"| {r.corner} | {r.temp:g} C | " + " | ".join(_us(r.crossing.get(k)) for k in bench.DELAY_CELLS)
                   + f" | {r.i_idle * 1e6:.2f} | {r.i_clocking * 1e6:.2f} | {th} |")
    from .assembly import flipflop_share
    share = flipflop_share(det)
    out += ["", f"## The kit flip-flops' share ({t_nom:g} C, the independent deck)", "",
            "The four sg13g2_dfrbp_1 and the kit inverter on the N flip-flops' clock, on a supply of "
            "their own (VFF) in the independent deck's re-simulation: what the detector's current adds "
            "with the kit's flip-flops in place of the bench's ideal ones (nA).", "",
            "| corner | clocking | idle |", "|---|---|---|"]
    for corner, (clocking, idle) in share.items():
        out.append(f"| {corner} | " + " | ".join("-" if v is None else f"{v * 1e9:.2f}" for v in (clocking, idle)) + " |")
    out += ["", "## Re-measured by an independent deck (frast/assemblies/pvt/remeasure.py)", "",
            "| figure | bench | independent | |", "|---|---|---|---|"]
    for row in det.remeasure():
        ok = agreement.disagreement(row) is None
        out.append(f"| {row.key} | {_shown(row.unit, row.bench)} | {_shown(row.unit, row.independent)} | "
                   f"{'agrees' if ok else '**DISAGREES**'} |")
    from .assembly import ORDER_SEED, order_point
    c, t, st = order_point()
    diffs = det.order()
    out += ["", "## The bench on shuffled netlists", "",
            f"The cells' extracted netlists with their elements shuffled (seed {ORDER_SEED}), the bench at "
            f"{c}, {t:g} C, from the {st}: "
            + ("every figure as on the canonical netlists." if not diffs else
               "**not met** (an UNMET.md row): " + "; ".join(diffs) + "."), ""]
    d = det.damage()
    out += ["", "## Damage", "",
            f"frast_ndly with its comparator's reference (VN) cut, extracted and run in the detector "
            f"at the typical corner: codes {' '.join(d['codes']) or '-'}: "
            f"{'caught (' + '; '.join(d['failures']) + ')' if d['caught'] else '**NOT CAUGHT**'}.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out) + "\n")
    return path
