"""The main job: build and sign off every cell, with a report.

    python -m frast.flow [--recommit] [CELL ...]

Each stage runs in build/<cell>/<stage>/, prints its verdict and time, and
the report goes to reports/<cell>.md.  The tests (tests/) drive the same
Stages object, so what CI checks is exactly what this job does.
--recommit copies the regenerated LEF and figures into the cell's folder
after the run (a design change re-commits them, so review shows them).
"""
import functools
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, cells, damage, figures, kit, report, runner, spec, unmet
from .signoff import drc, held, lef, lvs, pex, remeasure, sim, unique

REPO = Path(__file__).resolve().parent.parent
ARRAY_COUNT = 3
# Every stage the main job runs, in order (each pulls in what it needs).
ALL = ("drc", "drc_array", "lvs", "lvs_array", "lef", "unique", "sims", "held", "stress",
       "figures", "remeasure", "unmet", "damages")


def jobs():
    """Worker threads for parallel tool runs: the cores less one."""
    return max(1, (os.cpu_count() or 2) - 1)


def stress_verdict(worst, limit):
    """worst: {(device, pair): (volts, where)}.  Returns (oxide, misses): the
    gate-oxide pairs above the limit (always a failure), and the keys of the
    other pairs above it (each must be an UNMET.md row)."""
    oxide = [f"{d} {p} {v:.3f} V ({where})" for (d, p), (v, where) in worst.items()
             if p in held.OXIDE and v > limit]
    misses = [figures.stress_key(d, p) for (d, p), (v, _) in worst.items()
              if p not in held.OXIDE and v > limit]
    return oxide, misses


def where(r):
    """Where a held-state run was: VDDIO, corner, temperature, edge."""
    return f"{r.mode:g} V, {r.corner}, {r.temp:g} C, {r.transition}"


def resim_agrees(bench, independent, unit):
    return spec.within(independent, bench, unit, "resim")


def stage(fn):
    """Run a stage once per Stages object; record and print its time.  A
    stage that raised raises the same error again, without running again."""
    @functools.wraps(fn)
    def wrapper(self):
        name = fn.__name__
        if name in self.errors:
            raise self.errors[name]
        if name not in self.results:
            t0 = time.monotonic()
            print(f"[{self.cell}{self.tag}] {name} ...", flush=True)
            try:
                self.results[name] = fn(self)
            except Exception as e:
                self.errors[name] = e
                raise
            finally:
                self.times[name] = time.monotonic() - t0
            print(f"[{self.cell}{self.tag}] {name} done in {self.times[name]:.1f} s", flush=True)
        return self.results[name]
    return wrapper


class Stages:
    """Every sign-off step of one cell, each run once and kept.

    A damaged copy passes its own module (mod), schematic, build folder
    (root), the PVT points its held-state bench runs (points; default every
    point of the spec) and its unmet list."""
    array_count = ARRAY_COUNT

    def __init__(self, cell, mod=None, schematic=None, root=None, points=None, unmet_list=None):
        kit.check()
        self.cell = cell
        self.mod = mod or cells.module(cell)
        self.schematic = Path(schematic) if schematic else cells.schematic(cell)
        self.root = Path(root) if root else runner.BUILD / cell
        self.tag = "" if root is None else f" ({self.root.name})"
        self.points = points
        self.unmet_list = Path(unmet_list) if unmet_list else unmet.LIST
        self.results, self.times, self.errors = {}, {}, {}

    def dir(self, name):
        d = self.root / name
        d.mkdir(parents=True, exist_ok=True)
        return d

    @stage
    def layout(self):
        return build.build(self.cell, self.mod, self.dir("layout"))

    @stage
    def drc(self):
        return drc.run(self.layout(), self.cell, self.dir("drc"))[0]

    @stage
    def array(self):
        return build.build_array(self.cell, self.layout(), self.dir("array"), ARRAY_COUNT)

    @stage
    def drc_array(self):
        gds, top = self.array()
        return drc.run(gds, top, self.dir("drc_array"))[0]

    @stage
    def lvs(self):
        ok, _ = lvs.run(self.layout(), self.schematic, self.cell, self.dir("lvs"))
        return dict(match=ok, misnamed=lvs.misnamed(self.dir("lvs"), self.layout()) if ok else [])

    @stage
    def lvs_array(self):
        gds, top = self.array()
        return lvs.run(gds, cells.array_schematic(self.cell, ARRAY_COUNT), top, self.dir("lvs_array"),
                       deep=True)[0]

    @stage
    def pex(self):
        return pex.run(self.layout(), self.schematic, self.cell, self.dir("pex"))[0]

    @stage
    def sims(self):
        """The model-following bench: both VDDIO modes at the timing corners."""
        netlist = self.pex()
        runs = [(m, c) for m in spec.value("supply.vddio_modes") for c in spec.value("pvt.timing_corners")]

        def one(mc):
            m, c = mc
            return sim.run(self.cell, netlist, m, c, self.dir(f"sim_{m:g}V_{c}"))
        with ThreadPoolExecutor(min(jobs(), len(runs))) as ex:
            return {mc: r for mc, r in zip(runs, ex.map(one, runs))}

    @stage
    def held(self):
        """The held-state bench: every edge from every held state at every PVT point."""
        return held.run_all(self.cell, self.pex(), self.dir("held"), jobs(), self.points,
                            label=self.cell + self.tag)

    @stage
    def stress(self):
        """The worst of each pair over every run (runs: with the run; worst:
        with where it was), the oxide failures and the misses to list."""
        runs = held.worst(self.held())
        worst = {k: (v, where(r)) for k, (v, r) in runs.items()}
        oxide, misses = stress_verdict(worst, spec.value("stress.limit"))
        return dict(worst=worst, runs=runs, oxide=oxide, misses=misses)

    @stage
    def figures(self):
        """The regenerated figures, written to build/<cell>/figures/, and what
        differs from the committed ones (figures.json in the cell's folder)."""
        regen = figures.collect(self.stress()["runs"], self.held())
        if self.points is not None:
            # a bench on a subset of the PVT points has no worst case to state
            regen = {k: v for k, v in regen.items() if not k.startswith("stress ")}
        out = figures.write(regen, self.dir("figures") / "figures.json")
        committed = cells.figures(self.cell)
        diff = (figures.compare(figures.read(committed), regen, partial=self.points is not None)
                if committed.is_file() else [f"no committed {committed.name} in {committed.parent}"])
        return dict(regenerated=regen, path=out, diff=diff)

    @stage
    def remeasure(self):
        """Every stress maximum and every timing figure, re-measured by the
        independent deck; rows (key, bench, independent, unit, agrees)."""
        todo = {}
        for (d, p), (v, r) in self.stress()["runs"].items():
            todo.setdefault(r.case, []).append((("stress", d, p), figures.stress_key(d, p), v, "v"))
        regen = self.figures()["regenerated"]
        for r in self.held():
            for what, unit in figures.EDGE_FIGURES:
                k = figures.edge_key(what, r)
                if k in regen:
                    todo.setdefault(r.case, []).append(((what,), k, getattr(r, what), figures.UNITS[unit][0]))

        def one(item):
            case, ms = item
            vals = remeasure.run(case, [m for m, *_ in ms], self.dir("remeasure") / case.parent.name)
            return [(k, v, x, u, resim_agrees(v, x, u)) for (_, k, v, u), x in zip(ms, vals)]
        with ThreadPoolExecutor(jobs()) as ex:
            return sorted(row for rows in ex.map(one, todo.items()) for row in rows)

    @stage
    def unmet(self):
        return (unmet.check(self.cell, self.figures()["regenerated"], self.stress()["misses"],
                            spec.value("stress.limit"), self.unmet_list)
                + unmet.unknown_cells(cells.names(), self.unmet_list))

    @stage
    def lef(self):
        out = lef.write(self.layout(), self.cell, self.dir("lef"))
        committed = cells.lef(self.cell)
        if not committed.is_file():
            return dict(lef=out, diff=[f"no committed {committed.name}"], pins=[], attributes=[])
        return dict(lef=out, diff=lef.compare(committed, out),
                    pins=lef.check_pins_on_shapes(committed, self.layout(), self.cell),
                    attributes=lef.check_attributes(committed, self.cell, self.dir("lef_pins")))

    @stage
    def unique(self):
        found, compared = unique.find_equal(self.layout(), self.cell)
        return dict(equal=found, compared=compared)

    @stage
    def damages(self):
        """Each damaged copy and whether its step caught it."""
        return damage_cases(self)

    def all(self):
        for s in ALL:
            getattr(self, s)()
        return self

    def failures(self):
        """Every miss of every stage that has run, as text; empty is green."""
        r, out = self.results, []
        if r.get("drc"):
            out.append(f"DRC: {r['drc']}")
        if r.get("drc_array"):
            out.append(f"DRC of the {ARRAY_COUNT}-slice array: {r['drc_array']}")
        if "lvs" in r:
            out += ([] if r["lvs"]["match"] else ["LVS: netlists do not match"])
            out += [f"LVS names: {x}" for x in r["lvs"]["misnamed"]]
        if r.get("lvs_array") is False:
            out.append(f"LVS of the {ARRAY_COUNT}-slice array: no match with its hand-written netlist")
        if "lef" in r:
            out += [f"LEF differs from the committed one: {x}" for x in r["lef"]["diff"]]
            out += [f"LEF pin: {x}" for x in r["lef"]["pins"] + r["lef"]["attributes"]]
        if r.get("unique", {}).get("equal"):
            out.append(f"equal to kit cell(s): {r['unique']['equal']}")
        for (m, c), s in r.get("sims", {}).items():
            out += [f"sim {m:g} V {c}: {x}" for x in s.failures]
        for h in r.get("held", []):
            out += [f"held-state bench {where(h)}: {x}" for x in h.failures]
        if "stress" in r:
            out += [f"oxide stress above the limit: {x}" for x in r["stress"]["oxide"]]
        if "figures" in r:
            out += [f"figures: {x}" for x in r["figures"]["diff"]]
        out += [f"re-measure disagrees: {k}: bench {v:.4g}, independent {x:.4g}"
                for k, v, x, _, ok in r.get("remeasure", []) if not ok]
        out += [f"unmet list: {x}" for x in r.get("unmet", [])]
        out += [f"damage not caught: {n}" for n, caught in r.get("damages", {}).items()
                if not caught and not n.startswith("control")]
        out += [f"damage control fails: {n}" for n, ok in r.get("damages", {}).items()
                if n.startswith("control") and not ok]
        return out

    def recommit(self):
        """Copy the regenerated LEF and figures into the cell's folder."""
        shutil.copyfile(self.lef()["lef"], cells.lef(self.cell))
        shutil.copyfile(self.figures()["path"], cells.figures(self.cell))


def damage_cases(st):
    """{name: caught} for every damaged copy of st's cell.  Names starting with
    'control' are undamaged controls, which must pass (True)."""
    d = st.dir("damage")
    gds, cell, sch = st.layout(), st.cell, st.schematic
    limit = spec.value("stress.limit")

    def lvs_catches(path, tag):
        """LVS as the lvs stage runs it: a mismatch or a misnamed net."""
        ok, _ = lvs.run(path, sch, cell, d / tag)
        return not ok or bool(lvs.misnamed(d / tag, path))

    def drc_catches(path, tag, rules=("M1.b", "M1.e")):
        # caught only if the rule the damage breaks is among those flagged
        return any(r in drc.run(path, cell, d / tag)[0] for r in rules)

    def array_lvs_catches(path, tag):
        arr, top = build.build_array(cell, path, d / tag, ARRAY_COUNT)
        return not lvs.run(arr, cells.array_schematic(cell, ARRAY_COUNT), top, d / tag / "lvs", deep=True)[0]

    def unmet_catches(tag, **edits):
        path = damage.unmet_copy(st.unmet_list, d / tag / "UNMET.md", **edits)
        return bool(unmet.check(cell, st.figures()["regenerated"], st.stress()["misses"], limit, path))

    def scaled_devices(tag, factor):
        """Every device's width times factor in layout and schematic alike;
        nothing re-committed.  The copy must still pass LVS (it is a
        consistent design); then its figures at the timing points are held
        against the committed ones: True if they differ."""
        mod = damage.module_copy(cell, lambda m: setattr(m, "W_FINGER", factor * m.W_FINGER), tag)
        root = d / tag
        root.mkdir(parents=True, exist_ok=True)
        nsch = damage.scaled_widths(sch, root / f"{cell}.cdl", factor)
        v = Stages(cell, mod=mod, schematic=nsch, root=root, points=figures.timing_points())
        if not v.lvs()["match"]:
            raise RuntimeError(f"the {tag} copy of {cell} fails LVS against its own schematic; "
                               f"see {root / 'lvs'}")
        return bool(v.figures()["diff"])

    def limit_in_cell_file():
        """A stress limit raised in the cell file and the stress rows dropped
        from UNMET.md: the flow reads the limit from the spec alone."""
        mod = damage.module_copy(cell, lambda m: setattr(m, "STRESS_LIMIT", 2 * limit), "limit")
        rows = [k for k in unmet.keys(st.unmet_list) if k.startswith(f"{cell}: stress")]
        if not rows:
            raise RuntimeError(f"{st.unmet_list} has no stress row of {cell} to drop")
        v = Stages(cell, mod=mod, root=d / "limit",
                   unmet_list=damage.unmet_copy(st.unmet_list, d / "limit" / "UNMET.md", drop=rows))
        v.results["held"] = st.held()        # the same simulations: only the verdict differs
        return bool(v.unmet())

    lef_path = cells.lef(cell)
    row_of = lambda k: next(r for r in unmet.rows(st.unmet_list) if r.key == k)
    first_row = next((r.key for r in unmet.rows(st.unmet_list) if r.key.startswith(f"{cell}: ")), None)
    cases = {
        # the control: flattening alone must not break LVS, or every
        # LVS catch below would prove nothing
        "control: flattened, undamaged copy passes LVS":
            lambda: not lvs_catches(damage.flat_copy(gds, cell, d / "flat.gds"), "flat"),
        "control: undamaged array from the flattened copy passes array LVS":
            lambda: not array_lvs_catches(damage.flat_copy(gds, cell, d / "flat_a.gds"), "flat_array"),
        "Metal1 spacing below M1.b (DRC)":
            lambda: drc_catches(damage.metal1_spacing(gds, cell, d / "m1_space.gds"), "m1_space"),
        "only contact of a VG2 gate finger removed (LVS)":
            lambda: lvs_catches(damage.remove_gate_contact(gds, cell, d / "vg2_cont.gds"), "vg2_cont"),
        "MN2 gate cut from V09 (LVS)":
            lambda: lvs_catches(damage.cut_metal1(gds, cell, d / "v09_cut.gds"), "v09_cut"),
        "VG1 and VG4 swapped (LVS)":
            lambda: lvs_catches(damage.swap_labels(gds, cell, d / "swap.gds"), "swap"),
        "inner-node labels NN and NP swapped (LVS names)":
            lambda: lvs_catches(damage.swap_labels(gds, cell, d / "nn_np.gds", "NN", "NP", "Metal2"), "nn_np"),
        "inner node NP cut (LVS)":
            lambda: lvs_catches(damage.cut_between_wells(gds, cell, d / "np_cut.gds"), "np_cut"),
        "LEF pin VG1 moved off its shape (LEF check)":
            lambda: bool(lef.check_pins_on_shapes(
                lef.damage_move_pin(lef_path, d / "moved.lef", "VG1", 1.0, 0.0), gds, cell)),
        "gate bars drawn to the left edge, LEF re-committed (array LVS)":
            lambda: array_lvs_catches(damage.inputs_to_edge(gds, cell, d / "bars_edge.gds",
                                                            list(st.mod.GATE.values())), "bars_edge"),
        "NWell2 widened to the left edge, LEF re-committed (array LVS)":
            lambda: array_lvs_catches(damage.lower_nwell_to_edge(gds, cell, d / "nw2_edge.gds"), "nw2_edge"),
        "PAD given DIRECTION INPUT, LEF re-committed (LEF attributes)":
            lambda: bool(lef.check_attributes(
                damage.text_copy(lef_path, d / "pad_input.lef", "DIRECTION OUTPUT TRISTATE", "DIRECTION INPUT"),
                cell, d / "pad_input")),
        "UNMET.md row for a met figure, a DRC rule (unmet check)":
            lambda: unmet_catches("row_drc", add=[f"| `{cell}: drc M1.b` | 0 violations | 1 | damage |"]),
        "UNMET.md row's measured value edited (unmet check)":
            lambda: unmet_catches("row_value", edit=lambda l: l.replace(
                row_of(first_row).measured, "1.90 V (edited)") if f"`{first_row}`" in l else l),
        # the control: the same path with widths unchanged must agree
        "control: cell file copied, widths unchanged, agrees with the committed figures":
            lambda: not scaled_devices("same", 1.0),
        "a worst case re-measured at another corner (re-measure)": lambda: remeasure_other_corner(st, d),
        "every device 20 % narrower in layout and schematic (committed figures)":
            lambda: scaled_devices("narrow", 0.8),
        "stress limit raised in the cell file, stress rows dropped (unmet check)": limit_in_cell_file,
    }
    with ThreadPoolExecutor(jobs()) as ex:
        futs = {name: ex.submit(fn) for name, fn in cases.items()}
        return {name: f.result() for name, f in futs.items()}


def remeasure_other_corner(st, d):
    """The independent deck must see the run it is given: the slowest edge's
    case, re-measured at the corner where that edge is fastest, must disagree
    with the bench."""
    r = max((x for x in st.held() if x.delay), key=lambda x: x.delay)
    fast = min((x for x in st.held() if x.delay and (x.mode, x.temp, x.transition) ==
                (r.mode, r.temp, r.transition)), key=lambda x: x.delay)
    case = damage.text_copy(r.case, d / "other_corner" / "case.json", f'"corner": "{r.corner}"',
                            f'"corner": "{fast.corner}"')
    [x] = remeasure.run(case, [("delay",)], d / "other_corner")
    return not resim_agrees(r.delay, x, "s")


def main(argv):
    recommit = "--recommit" in argv
    names = [a for a in argv if a != "--recommit"] or list(cells.names())
    try:
        kit.check()
        bad = []
        for name in names:
            st = Stages(name).all()
            if recommit:
                st.recommit()
                print(f"[{name}] re-committed {cells.lef(name).name} and {cells.figures(name).name}")
                for s in ("lef", "figures"):
                    del st.results[s]
                st.lef(), st.figures()
            path = report.write(st)
            print(f"[{name}] report: {path.relative_to(REPO)}")
            bad += [f"{name}: {x}" for x in st.failures()]
    except kit.NoKit as e:
        print(f"error: {e}", flush=True)
        return 2
    print(Path(unmet.LIST).read_text())
    for b in bad:
        print("FAIL", b)
    print("frast: " + ("all cells signed off" if not bad else f"{len(bad)} failure(s)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
