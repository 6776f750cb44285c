"""The dual PVT variation detector, an assembly of five cells (2×VDD output
buffer paper, Section II-A, Fig. 2, Table I): two frast_pvtbias (VN, VP)
and the four delay cells, simulated together on their extracted netlists
with the kit's delay gates on the clock and ideal flip-flops (bench.py);
the independent deck re-simulates the nominal temperature's corners with
the kit's flip-flops on a supply of their own (remeasure.py), which must
capture the same codes and whose current is reported apart
(flipflop_share()).

The flow (frast.flow.Assembly) runs it like a cell: the cells' netlists,
then STEPS (the derivation of the capacitors, the dual-detector bench, its
shuffled run, its independent re-measure, its figures, the damaged
comparator reference, the keys), then the one unmet check of figures()
(frast.unmet.check), and REPORT writes reports/pvt_detector.md.  Each step
is a function of the Assembly object `a`: a.netlists(), a.derivation(),
a.dir(name), a.stage(cell).

Its sweeps (frast.record): the bench at every point, the shuffled run and
the independent re-measure.  `make` (a.sweeps "run") runs them all and
writes figures.json and record.json here; CI ("check") writes their decks
anew and holds them to the record's keys, and simulates the fixed list:
the nominal temperature's five corners from the clock low, each re-measured
on its own waveforms and re-simulated with the kit's flip-flops.
"""
import tomllib
from pathlib import Path

from ... import agreement, cells, damage, figures as figmod, record, runner, spec
from ...signoff import pex as pexmod
from . import CAPS, bench, caps, derive, remeasure
from . import report as REPORT

CELLS = ("frast_pvtbias", *bench.DELAY_CELLS.values())
# what --recommit copies into this folder: the regenerated derivation
RECOMMIT = {"derivation": ("caps.toml", "derivation.md")}

DAMAGED = "frast_ndly"         # the cell whose comparator reference the damage cuts


def compare_tables(committed, regenerated, rel=None):
    """The differences between two caps.toml files: sizes exactly, every
    other number within the committed tolerance (relative)."""
    rel = spec.value("tolerance.committed_rel") if rel is None else rel
    a, b = (tomllib.loads(Path(p).read_text()) for p in (committed, regenerated))
    out = []

    def walk(x, y, where):
        if isinstance(x, dict) or isinstance(y, dict):
            if not (isinstance(x, dict) and isinstance(y, dict)):
                out.append(f"{where}: one is a table, the other not")
                return
            for k in sorted(set(x) | set(y)):
                if k not in x or k not in y:
                    out.append(f"{where}.{k}: only in the {'committed' if k in x else 'regenerated'} file")
                else:
                    walk(x[k], y[k], f"{where}.{k}")
        elif isinstance(x, list):
            for i, (p, q) in enumerate(zip(x, y)):
                walk(p, q, f"{where}[{i}]")
        elif where.endswith((".w", ".l")):
            if x != y:
                out.append(f"{where}: committed {x}, regenerated {y}")
        elif abs(x - y) > rel * max(abs(x), abs(y)):
            out.append(f"{where}: committed {x:.4g}, regenerated {y:.4g}")
    walk(a, b, "caps")
    return out


def schematic_caps():
    """{capacitor: (w, l)} as each delay cell's hand-written schematic states it."""
    out = {}
    for cell, _, _, cap in derive.CELLS:
        for f in (l.split() for l in cells.schematic(cell).read_text().splitlines()):
            if "cap_cmim" in f:
                kv = dict(x.split("=") for x in f if "=" in x)
                out[cap] = (float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u")))
    return out


def misses(table, runs):
    """(figures, missed keys) for the one unmet list: each capacitor at
    each cap corner (fF, with its range: missed outside it) and each run's
    code at the nominal temperature (missed where it is not Table I's)."""
    figs, missed = {}, []
    for name, c in table["cap"].items():
        for k, (lo, hi) in c["range"].items():
            key = f"{name} at {k}"
            figs[key] = {"value": round(c["mim"] * 1e15, 1), "unit": "fF",
                         "note": f"range [{lo * 1e15:.1f}, {hi * 1e15:.1f}) fF"}
            if not lo <= c["mim"] < hi:
                missed.append(key)
    for r in runs:
        if r.temp == spec.value("pvt.nominal_temperature") and r.codes:
            key = f"code {r.corner} {r.start}"
            figs[key] = {"value": r.codes[-1], "unit": "code", "note": f"Table I {bench.expected(r.corner)}"}
            if r.codes[-1] != bench.expected(r.corner):
                missed.append(key)
    return figs, missed


def figures(a):
    """misses() and the order step's verdict: 'the same figures', or where
    the shuffled order stopped ngspice, or what differs."""
    figs, missed = misses(a.derivation()["table"], a.bench())
    diffs = a.order()
    figs[order_key()] = {"value": "; ".join(diffs) if diffs else SAME, "unit": "text"}
    if diffs:
        missed.append(order_key())
    return figs, missed


SAME = "the same figures"


def target(key):
    """The target column of an unmet row of this assembly."""
    if key.startswith("code "):
        return "Table I's code"
    return SAME + " as the canonical order" if key == order_key() else "inside its range"


def derivation(a):
    """The derivation regenerated, against the committed caps.toml and the schematics."""
    table = derive.derive(a.root / "derive")
    out = a.root / "derive" / "out"
    out.mkdir(parents=True, exist_ok=True)
    derive.write_toml(table, out / CAPS.name)
    derive.write_md(table, out / "derivation.md")
    diff = compare_tables(CAPS, out / CAPS.name)
    drawn = caps(out / CAPS.name)
    sch = schematic_caps()
    diff += [f"{k}: the schematic states {sch.get(k)}, the derivation {v}" for k, v in drawn.items()
             if sch.get(k) != v]
    return dict(table=table, diff=diff, path=out / CAPS.name)


def fixed_points():
    """The bench's points CI simulates: the nominal temperature's, every
    corner, from the clock low (those the independent deck re-simulates
    with the kit's flip-flops)."""
    t = spec.value("pvt.nominal_temperature")
    return [p for p in bench.points() if p[1] == t and p[2] == bench.START[0]]


def bench_(a):
    """Every point (`make`), or the fixed list's (CI)."""
    pts = None if a.sweeps == "run" else fixed_points()
    return bench.run_all(a.netlists(), a.root / "bench", a.quick, pts)


def remeasure_(a):
    """Each corner and temperature re-measured: frast.agreement rows, each
    naming its deck's log and the figure's name in it (codes exact,
    crossing times and currents within the re-measure tolerance, the
    switching points within resim_abs_switch).
    - Every bench run from the clock low: the independent .meas lines over
      its own waveforms (remeasure.raw_deck), and its idle current from the
      independent deck's operating point.
    - At the nominal temperature, every corner: the independent deck also
      simulates the circuit anew, with the kit's flip-flops where the
      bench has ideal ones: rows '(re-simulated)'; they show the bench
      simulates the circuit it says and that the kit's flip-flops capture
      the codes the ideal ones read.  The clocking and idle currents are
      the detector's without its flip-flops on both sides (the deck's kit
      flip-flops are on VFF: flipflop_share())."""
    t_nom = spec.value("pvt.nominal_temperature")
    runs = [r for r in a.bench() if r.start == bench.START[0]]
    where = lambda r: a.root / "remeasure" / f"{r.corner}_{r.temp:g}"

    def logs(r):
        d = where(r)
        out = dict(raw=remeasure.run_raw(r.raw, d), idle=remeasure.run_idle(a.netlists(), r.corner, r.temp, d))
        if r.temp == t_nom:
            out["sim"] = remeasure.run(a.netlists(), r.corner, r.temp, d)
        return out
    table = a.derivation()["table"]
    out = []
    for r, lg in zip(runs, runner.fanout(logs, runs)):
        found = {log: remeasure.read(log) for log in lg.values()}

        def row(key, value, measure, unit, log):
            return agreement.Row(f"{r.corner} {r.temp:g} C {key}", value, found[log].get(measure), unit, log,
                                 measure, "detector")
        for kind, log in (("", lg["raw"]), (" (re-simulated)", lg.get("sim"))):
            if log is None:
                continue
            out.append(row("codes" + kind, r.codes, "codes", "code", log))
            # every delay cell's row, also where the bench run read none (it
            # stopped): its crossing then stands against the deck's, not unchecked
            out += [row(f"{cell} crossing{kind}", r.crossing.get(inst), f"crossing {inst}", "s", log)
                    for inst, cell in bench.DELAY_CELLS.items()]
            out += [row(f"{cell} switching point{kind}", r.threshold.get(inst), f"switching point {inst}",
                        "switch", log) for inst, cell in bench.DELAY_CELLS.items()]
            out.append(row("clocking current" + kind, r.i_clocking, "clocking current", "a", log))
        out.append(row("idle current", r.i_idle, "idle current", "a", lg["idle"]))
        # the derivation's currents and cell capacitances predict each
        # Delay Cell 1's crossing; the independent deck measures it
        if r.temp == t_nom:
            for inst, (cur, cap) in (("XN1", ("I_NS", "C_N1")), ("XP1", ("I_PS", "C_P1"))):
                pred = predicted_crossing(table, cur, cap, r.corner, inst)
                out.append(row(f"{cap} crossing predicted by the derivation", pred, f"crossing {inst}", "s",
                               lg["raw"]))
    return out


def flipflop_share(a):
    """{corner: (clocking A, idle A)} of the kit's flip-flops and their
    clock inverter at the nominal temperature, from the independent deck
    (their own supply VFF: remeasure.deck()), read from its logs: the part
    of the detector's current the bench's ideal flip-flops leave out."""
    out = {}
    t_nom = spec.value("pvt.nominal_temperature")
    for row in a.remeasure():
        corner = row.key.split()[0]
        if row.key == f"{corner} {t_nom:g} C clocking current (re-simulated)":
            clocking = remeasure.read(row.log).get("flip-flops clocking current")
            out[corner] = (clocking, out.get(corner, (None, None))[1])
        elif row.key == f"{corner} {t_nom:g} C idle current":
            idle = remeasure.read(row.log).get("flip-flops idle current")
            out[corner] = (out.get(corner, (None, None))[0], idle)
    return out


def damage_(a):
    """frast_ndly with its comparator's reference cut: the kit's LVS must
    see it (the cell's own damages) and the detector must give a wrong
    code at the typical corner: True if it does."""
    st = a.stage(DAMAGED)
    net, metal = st.mod.DAMAGE["inner_cut"]
    d = a.root / "damage"
    gds = damage.cut_net(st.signoff_gds(), DAMAGED, d / f"{DAMAGED}.gds", net, metal)
    nl, _ = pexmod.run(gds, st.flat_schematic(), DAMAGED, d / "pex")
    nets = dict(a.netlists(), **{DAMAGED: nl})
    typical = derive.classes("n")["typical"][0]
    r = bench.simulate(nets, typical, spec.value("pvt.nominal_temperature"), bench.START[0], d / "bench")
    return dict(caught=bool(bench.check(r)), codes=r.codes, failures=bench.check(r))


# the seed of the cells' netlists shuffled for the order step
ORDER_SEED = 1


def shuffled_netlists(a):
    """The cells' extracted netlists with their elements in another order
    and their inner nets renumbered (pex.shuffled, seed ORDER_SEED): what
    kpex might have written."""
    d = a.root / "shuffled"
    return {c: pexmod.shuffled(p, ORDER_SEED, d / Path(p).name) for c, p in a.netlists().items()}


def order_point():
    """Where shuffled orders stopped ngspice ("Timestep too small") while
    the bench simulated the kit's flip-flops (studies/detector_step/; with
    the ideal ones five orders run to the end there, studies/detector_ideal/):
    the corner fast on both sides, the lowest temperature, from the clock
    low."""
    fast, = set(derive.classes("n")["fast"]) & set(derive.classes("p")["fast"])
    return fast, min(spec.value("pvt.temperatures")), bench.START[0]


def order_key():
    c, t, s = order_point()
    return f"shuffled netlists {c} {t:g} C {s}"


def order_(a):
    """The bench at order_point() on the cells' netlists shuffled
    (shuffled_netlists()): it must reach the end and give the same codes,
    crossings, switching points and currents as the bench's run on the
    canonical netlists.  The differences, [] if none; a run ngspice could
    not finish says where it stopped.  Run by `make`; CI reads the verdict
    its record holds."""
    if a.sweeps == "check":
        return recorded(a)["verdicts"].get("order", ["no verdict of the order sweep in the record"])
    c, t, s = order_point()
    base, = (r for r in a.bench() if (r.corner, r.temp, r.start) == (c, t, s))
    r = bench.simulate(shuffled_netlists(a), c, t, s, a.root / "order" / bench.folder((c, t, s)))
    return [x for x in r.failures if x.startswith("ngspice stopped")] or bench.disagreements(base, r)


# ---- figures and records ----------------------------------------------------
HERE = Path(__file__).resolve().parent
FIGURES = HERE / "figures.json"
RECORD = HERE / record.RECORD


def run_figures(r):
    """A bench run's figures: its codes (every read period), each delay
    cell's crossing and switching point where it has one, the clocking
    and idle currents (the detector without its flip-flops), each naming
    its run (bench/<folder>)."""
    point = (r.corner, r.temp, r.start)
    run, where = f"bench/{bench.folder(point)}", bench.label(point)
    out = {f"{where}: codes": {"value": " ".join(r.codes), "unit": "code", "run": run}}
    for inst, cell in bench.DELAY_CELLS.items():
        if r.crossing.get(inst) is not None:
            out[f"{where}: {cell} crossing"] = figmod.figure(r.crossing[inst], "us", run)
        if r.threshold.get(inst) is not None:
            out[f"{where}: {cell} switching point"] = figmod.figure(r.threshold[inst], "mV", run)
    out[f"{where}: clocking current"] = figmod.figure(r.i_clocking, "uA", run)
    out[f"{where}: idle current"] = figmod.figure(r.i_idle, "uA", run)
    return out


def measured_(a):
    """The figures of every bench run, and what differs from the committed
    ones (figures.json here): after `make` every point's, written; in CI
    the fixed list's, each within the committed tolerance."""
    regen = {}
    for r in a.bench():
        regen.update(run_figures(r))
    diff = []
    if a.sweeps == "check":
        try:
            diff = figmod.compare(figmod.read(FIGURES), regen, partial=True)
        except ValueError as e:
            diff = [str(e)]
    return dict(regenerated=regen, diff=diff)


def sweep_decks(a):
    """{sweep: {deck name: text}} of every sweep (nothing simulated): the
    bench's transient and idle decks at every point, the shuffled run's,
    and the independent decks: each clock-low run re-measured on its own
    waveforms (raw_deck) and at its operating point (idle_deck), each
    nominal one re-simulated (deck)."""
    nets = a.netlists()
    t_nom = spec.value("pvt.nominal_temperature")
    out = {"bench": {}, "order": {}, "remeasure": {}}
    for p in bench.points(a.quick):
        c, t, s = p
        name = bench.folder(p)
        out["bench"][name] = bench.deck(nets, c, t, s, "wave.txt")
        out["bench"][f"{name} idle"] = bench.deck(nets, c, t, s, None, idle=True)
        if s == bench.START[0]:
            out["remeasure"][f"{c}_{t:g} raw"] = remeasure.raw_deck(a.root / "bench" / name / bench.RAW)
            out["remeasure"][f"{c}_{t:g} idle"] = remeasure.idle_deck(nets, c, t)
            if t == t_nom:
                out["remeasure"][f"{c}_{t:g} sim"] = remeasure.deck(nets, c, t)
    c, t, s = order_point()
    out["order"][bench.folder((c, t, s))] = bench.deck(shuffled_netlists(a), c, t, s, "wave.txt")
    return out


def sweeps(a):
    """{sweep: record.sweep()} of sweep_decks()."""
    return {name: record.sweep(d) for name, d in sweep_decks(a).items()}


def recorded(a):
    return record.read(RECORD)


def keys_(a):
    """CI: the committed record's keys against the decks written anew, the
    figures' key against the record's, and the record's verdicts (each a
    pass); [] after `make`, which writes the record (write_record)."""
    if a.sweeps == "run":
        return []
    try:
        committed = recorded(a)
    except record.RecordError as e:
        return [str(e)]
    out = record.differences(committed["sweeps"], sweeps(a))
    try:
        if figmod.read_key(FIGURES) != committed["key"]:
            out.append(f"{FIGURES.name} carries another key than {RECORD.name}; {record.COMMAND}")
    except ValueError as e:
        out.append(str(e))
    for sweep, fails in committed["verdicts"].items():
        out += [f"the record's {sweep} sweep failed: {x}" for x in fails]
    return out


def bench_failures(a):
    """The bench runs' misses that are not rows of the unmet list."""
    r, out = a.results, []
    missed = set(misses(a.derivation()["table"], a.bench())[1])
    for run in a.bench():
        for x in bench.check(run):
            if x.startswith("code ") and "Table I" in x and f"code {run.corner} {run.start}" in missed:
                continue              # an UNMET.md row (checked by the one unmet check)
            out.append(f"detector {run.corner} {run.temp:g} C ({run.start}): {x}")
    return out


def write_record(a):
    """`make`: figures.json (with the record's key) and record.json here,
    from every sweep; the verdicts of what CI does not run again."""
    sw = sweeps(a)
    record.write(sw, {"bench": bench_failures(a), "order": list(a.order()),
                      "remeasure": agreement.failures(a.remeasure())}, RECORD)
    figmod.write(a.measured()["regenerated"], FIGURES, record.key(sw))
    return [FIGURES.name, RECORD.name]


def failures(a):
    r, out = a.results, []
    out += [f"sweep record: {x}" for x in r.get("keys", [])]
    if a.sweeps == "check":
        out += [f"figures: {x}" for x in r.get("measured", {}).get("diff", [])]
    if "derivation" in r:
        out += [f"derivation differs from the committed caps.toml: {x}" for x in r["derivation"]["diff"]]
    if "derivation" in r and "bench" in r:
        out += bench_failures(a)
    out += [f"shuffled netlists: {x}" for x in r.get("order", [])]
    out += agreement.failures(r.get("remeasure", []))
    if "damage" in r and not r["damage"]["caught"]:
        out.append(f"damage not caught: {DAMAGED}'s reference cut, detector codes {r['damage']['codes']}")
    return out


# its steps, in order: name -> function of the Assembly object
STEPS = {"derivation": derivation, "bench": bench_, "order": order_, "remeasure": remeasure_,
         "measured": measured_, "damage": damage_, "keys": keys_}


def predicted_crossing(table, cur, cap, corner, inst):
    """(C + C_par) dV / I of a Delay Cell 1 at a corner and the nominal
    temperature, from the derivation's table; None where it cannot cross in
    half a clock period (a slow corner)."""
    t = spec.value("pvt.nominal_temperature")
    vr = table["vref"][f"{corner} {t:g}"]
    dv = spec.value("supply.vdd") - vr if inst.startswith("XN") else vr
    tc = (table["cap"][cap]["mim"] + table["cpar"][f"{cap} {corner}"]) * dv / table["current"][f"{cur} {corner} {t:g}"]
    return tc if tc < table["clock_period"] / 2 else None
