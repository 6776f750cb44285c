"""The PVT detectors' sign-off beyond their cells' own: the derivation, the
dual-detector bench, its independent re-measure, the damaged-reference run,
their rows in UNMET.md and the report (reports/pvt_detector.md).

Like frast.flow.Stages, each step runs once per Detector object, prints its
time and keeps its result; the main job (frast.flow) and the tests share it.
"""
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import agreement, cells, damage, runner, spec, unmet
from ..flow import stage as step
from ..signoff import pex as pexmod
from . import CAPS, bench, caps, derive, remeasure

REPORT = Path(__file__).resolve().parents[2] / "reports" / "pvt_detector.md"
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
    """{unmet key: measured text} of every figure the detector misses: a
    capacitor outside its range at a cap corner, a wrong code at the
    nominal temperature."""
    out = {}
    for name, c in table["cap"].items():
        for k, (lo, hi) in c["range"].items():
            if not lo <= c["mim"] < hi:
                out[f"{unmet.PVT}: {name} at {k}"] = \
                    f"{c['mim'] * 1e15:.1f} fF (range [{lo * 1e15:.1f}, {hi * 1e15:.1f}) fF)"
    for r in runs:
        if r.temp == spec.value("pvt.nominal_temperature") and r.codes and r.codes[-1] != bench.expected(r.corner):
            out[f"{unmet.PVT}: code {r.corner} {r.start}"] = f"{r.codes[-1]} (Table I {bench.expected(r.corner)})"
    return out


def check_unmet(found, path=unmet.LIST):
    """UNMET.md's pvt rows against the misses found: one row per miss, none
    for a met figure, the measured value as found."""
    rows = {r.key: r for r in unmet.rows(path) if r.key.startswith(f"{unmet.PVT}: ")}
    out = [f"not met and not in {Path(path).name}: {k} ({v})" for k, v in found.items() if k not in rows]
    for k, r in rows.items():
        if k not in found:
            out.append(f"{Path(path).name}:{r.line}: {k}: met now, so the row is stale")
            continue
        want = re.match(r"[-+\d.]+", found[k])
        got = re.match(r"[-+\d.]+", r.measured)
        if want and (not got or abs(float(got.group()) - float(want.group())) >
                     spec.value("tolerance.committed_rel") * abs(float(want.group())) + 1e-9):
            out.append(f"{Path(path).name}:{r.line}: {k}: says {r.measured!r}, measured {found[k]!r}")
        elif not want and not r.measured.startswith(found[k].split()[0]):
            out.append(f"{Path(path).name}:{r.line}: {k}: says {r.measured!r}, measured {found[k]!r}")
    return out


class Detector:
    """The steps run through frast.flow's stage decorator: once each, timed,
    printed under the name "pvt"."""
    cell, tag = unmet.PVT, ""

    def __init__(self, root=None, quick=False, unmet_list=None, stages=None):
        """stages: cell -> its Stages object (the tests share theirs); a new
        one per cell by default."""
        self.root = Path(root) if root else runner.BUILD / "pvt"
        self.errors = {}
        self.stages = stages
        self.quick = quick
        self.unmet_list = Path(unmet_list) if unmet_list else unmet.LIST
        self.results, self.times = {}, {}

    def jobs(self):
        from ..flow import jobs
        return jobs()

    @step
    def derivation(self):
        """The derivation regenerated, against the committed caps.toml and the schematics."""
        table = derive.derive(self.root / "derive", self.jobs())
        out = self.root / "derive" / "out"
        out.mkdir(parents=True, exist_ok=True)
        derive.write_toml(table, out / CAPS.name)
        derive.write_md(table, out / "derivation.md")
        diff = compare_tables(CAPS, out / CAPS.name)
        drawn = caps(out / CAPS.name)
        sch = schematic_caps()
        diff += [f"{k}: the schematic states {sch.get(k)}, the derivation {v}" for k, v in drawn.items()
                 if sch.get(k) != v]
        return dict(table=table, diff=diff, path=out / CAPS.name)

    def stage(self, cell):
        from ..flow import Stages
        return self.stages(cell) if self.stages else Stages(cell)

    @step
    def netlists(self):
        """{cell: kpex netlist} of the detector's cells, each through its own pex stage."""
        names = ("frast_pvtbias", *bench.DELAY_CELLS.values())
        with ThreadPoolExecutor(len(names)) as ex:
            return dict(zip(names, ex.map(lambda c: self.stage(c).pex(), names)))

    @step
    def bench(self):
        return bench.run_all(self.netlists(), self.root / "bench", self.jobs(), self.quick)

    @step
    def remeasure(self):
        """Each corner and temperature re-measured: frast.agreement rows, each
        naming its deck's log and the figure's name in it (codes exact,
        crossing times and currents within the re-measure tolerance, the
        switching points within resim_abs_switch)."""
        t_nom = spec.value("pvt.nominal_temperature")
        runs = [r for r in self.bench() if r.start == bench.START[0]]
        # once, before the threads: a step is not guarded against two threads
        # entering it at once, and the derivation writes its own files
        table = self.derivation()["table"]

        def one(r):
            tran, idle = remeasure.run(self.netlists(), r.corner, r.temp,
                                       self.root / "remeasure" / f"{r.corner}_{r.temp:g}")
            found = {tran: remeasure.read(tran), idle: remeasure.read(idle)}
            at = f"{r.corner} {r.temp:g} C"

            def row(key, value, measure, unit, log=tran):
                return agreement.Row(f"{at} {key}", value, found[log].get(measure), unit, log, measure,
                                     "detector")
            rows = [row("codes", r.codes, "codes", "code")]
            # every delay cell's row, also where the bench run read none (it
            # stopped): its crossing then stands against the deck's, not unchecked
            rows += [row(f"{cell} crossing", r.crossing.get(inst), f"crossing {inst}", "s")
                     for inst, cell in bench.DELAY_CELLS.items()]
            rows += [row(f"{cell} switching point", r.threshold.get(inst), f"switching point {inst}", "switch")
                     for inst, cell in bench.DELAY_CELLS.items()]
            rows += [row("clocking current", r.i_clocking, "clocking current", "a"),
                     row("idle current", r.i_idle, "idle current", "a", idle)]
            # the derivation's currents and cell capacitances predict each
            # Delay Cell 1's crossing; the independent deck measures it
            if r.temp == t_nom:
                for inst, (cur, cap) in (("XN1", ("I_NS", "C_N1")), ("XP1", ("I_PS", "C_P1"))):
                    pred = predicted_crossing(table, cur, cap, r.corner, inst)
                    rows.append(row(f"{cap} crossing predicted by the derivation", pred, f"crossing {inst}", "s"))
            return rows
        with ThreadPoolExecutor(self.jobs()) as ex:
            return [row for rows in ex.map(one, runs) for row in rows]

    @step
    def damage(self):
        """frast_ndly with its comparator's reference cut: the kit's LVS must
        see it (the cell's own damages) and the detector must give a wrong
        code at the typical corner: True if it does."""
        st = self.stage(DAMAGED)
        net, metal = st.mod.DAMAGE["inner_cut"]
        d = self.root / "damage"
        gds = damage.cut_net(st.signoff_gds(), DAMAGED, d / f"{DAMAGED}.gds", net, metal)
        nl, _ = pexmod.run(gds, st.flat_schematic(), DAMAGED, d / "pex")
        nets = dict(self.netlists(), **{DAMAGED: nl})
        typical = derive.classes("n")["typical"][0]
        r = bench.simulate(nets, typical, spec.value("pvt.nominal_temperature"), bench.START[0], d / "bench")
        return dict(caught=bool(bench.check(r)), codes=r.codes, failures=bench.check(r))

    @step
    def unmet(self):
        return check_unmet(misses(self.derivation()["table"], self.bench()), self.unmet_list)

    def all(self):
        for s in ("derivation", "bench", "remeasure", "damage", "unmet"):
            getattr(self, s)()
        return self

    def failures(self):
        r, out = self.results, []
        if "derivation" in r:
            out += [f"derivation differs from the committed caps.toml: {x}" for x in r["derivation"]["diff"]]
        missed = set(misses(r["derivation"]["table"], r.get("bench", []))) if "derivation" in r else set()
        for run in r.get("bench", []):
            for x in bench.check(run):
                key = f"{unmet.PVT}: code {run.corner} {run.start}"
                if x.startswith("code ") and "Table I" in x and key in missed:
                    continue              # an UNMET.md row (checked by unmet)
                out.append(f"detector {run.corner} {run.temp:g} C ({run.start}): {x}")
        out += agreement.failures(r.get("remeasure", []))
        if "damage" in r and not r["damage"]["caught"]:
            out.append(f"damage not caught: {DAMAGED}'s reference cut, detector codes {r['damage']['codes']}")
        out += [f"unmet list: {x}" for x in r.get("unmet", [])]
        return out


def predicted_crossing(table, cur, cap, corner, inst):
    """(C + C_par) dV / I of a Delay Cell 1 at a corner and the nominal
    temperature, from the derivation's table; None where it cannot cross in
    half a clock period (a slow corner)."""
    t = spec.value("pvt.nominal_temperature")
    vr = table["vref"][f"{corner} {t:g}"]
    dv = spec.value("supply.vdd") - vr if inst.startswith("XN") else vr
    tc = (table["cap"][cap]["mim"] + table["cpar"][f"{cap} {corner}"]) * dv / table["current"][f"{cur} {corner} {t:g}"]
    return tc if tc < table["clock_period"] / 2 else None
