"""The main job: build and sign off every cell and assembly, with a report.

    python -m frast.flow [--recommit] [CELL | ASSEMBLY ...]

Each stage runs in build/<name>/<stage>/, prints its verdict and time, and
the report goes to reports/<name>.md.  Every stage of every cell and
assembly starts at once (steps.start): each waits only on the stages it
reads, and their tool runs share the one pool of `nproc` workers
(runner.pool).  The tests (tests/) drive the same Session, so what CI checks
is exactly what this job does.  --recommit copies the regenerated LEF and
figures into the cell's folder after the run (a design change re-commits
them, so review shows them); an assembly re-commits what its module names.
"""
import copy
import importlib
import shutil
import sys
import time
from pathlib import Path

from . import (agreement, assemblies, build, cells, cost, damage, deliverables, figures, floorplan, kit,
               report, runner, spec, unmet)
from .signoff import drc, follow_deck, held, lef, lvs, pex, remeasure, sim, unique
from .steps import Steps, run_all, run_step, stage

REPO = Path(__file__).resolve().parent.parent
ARRAY_COUNT = 3
# Every stage the main job runs, in order (each pulls in what it needs); the
# held-state stages only for a cell that names its held states (HELD).
ALL = ("derivation", "drc", "drc_array", "lvs", "lvs_array", "lef", "unique", "sims", "sims_remeasure", "held",
       "codes", "power_up", "tolerance", "order", "stress", "figures", "remeasure", "unmet", "damages")
HELD_STAGES = ("held", "codes", "power_up", "tolerance", "order", "stress", "figures", "remeasure", "unmet")
# the seed of the extracted netlists shuffled for the order stage
ORDER_SEED = 1


def stages_of(mod):
    """The stages of a cell: the held-state ones where it names held states;
    the power-up bench where it says how its inputs follow the supplies
    (power_up); the supply tolerances where it names the loads of its
    held-state bench (HELD_LOADS: a stage)."""
    extra = {"power_up": hasattr(mod, "power_up"), "tolerance": hasattr(mod, "HELD_LOADS"),
             "codes": hasattr(mod, "code_states"), "derivation": hasattr(mod, "DERIVATION")}
    return tuple(s for s in ALL if (getattr(mod, "HELD", None) or s not in HELD_STAGES)
                 and extra.get(s, True))


def follow_key(pin, vector, mode, corner):
    """The figure a row of the model-following bench's re-measure stands
    for: an output's level at the end of a simulated vector (its index
    among the VEC lines; 0: a bias cell's operating point) in one run."""
    return f"follow {pin} vector {vector} {mode:g}V {corner}"


def follow_rows(res, log):
    """[agreement.Row] of one model-following run (sim.SimResult) against its
    independent deck's log: for every level the bench read (res.levels), the
    level (volts, within the resim tolerance) and the verdict (1 or 0,
    exactly) the deck gave it, each as the deck's own reader takes it back
    from the log (None where the log holds none: no agreement)."""
    found = follow_deck.read(log) if log is not None and Path(log).is_file() else {}
    rows = []
    for lv in res.levels:
        key = follow_key(lv.pin, lv.vector, res.mode, res.corner)
        v, ok = (follow_deck.measure_name(lv.pin, lv.vector, w) for w in ("v", "ok"))
        rows += [agreement.Row(key, lv.volts, found.get(v), "v", log, v, "follow"),
                 agreement.Row(f"{key} verdict", float(lv.ok), found.get(ok), "verdict", log, ok, "follow")]
    return rows


def required_power_up(r):
    """A power-up run in the order the pad requires (supply.power_up_first):
    its stress counts as the bench's; the other order's is reported."""
    return r.transition.startswith(held.power_up_name(spec.value("supply.power_up_first"), 0).rsplit(" ", 1)[0])


def stress_verdict(worst, limit=None):
    """worst: {(device, pair): (volts, where)}.  Returns (oxide, misses): the
    gate-oxide pairs above the limit (stress.limit unless given; always a
    failure), and the keys of the other pairs above it (each must be an
    UNMET.md row)."""
    limit = spec.value("stress.limit") if limit is None else limit
    oxide = [f"{d} {p} {v:.3f} V ({where})" for (d, p), (v, where) in worst.items()
             if p in held.OXIDE and v > limit]
    misses = [figures.stress_key(d, p) for (d, p), (v, _) in worst.items()
              if p not in held.OXIDE and v > limit]
    return oxide, misses


def forward_misses(forward, limit=None):
    """forward: {(device or well, junction): (volts, where)}.  The keys of the
    junctions forward-biased above the limit (stress.forward_limit unless
    given; each must be an UNMET.md row)."""
    limit = spec.value("stress.forward_limit") if limit is None else limit
    return [figures.forward_key(d, j) for (d, j), (v, _) in forward.items() if v > limit]


def where(r):
    """Where a held-state run was: VDDIO, corner, temperature, edge."""
    vdd = f" VDD {r.vdd:g} V," if r.vdd is not None else ""
    return f"{r.mode:g} V,{vdd} {r.corner}, {r.temp:g} C,{figures.load_tag(r.load)} {r.transition}"


class Stages(Steps):
    """Every sign-off step of one cell, each run once and kept.

    A damaged copy passes its own module (mod), schematic, build folder
    (root), the PVT points its held-state bench runs (points; default every
    point of the spec) and its unmet list."""
    array_count = ARRAY_COUNT

    def __init__(self, cell, mod=None, schematic=None, root=None, points=None, unmet_list=None,
                 overrides=None):
        kit.check()
        super().__init__(root or runner.BUILD / cell)
        self.cell = cell
        self.mod = mod or cells.module(cell)
        self.overrides = overrides or {}
        self.schematic = Path(schematic) if schematic else cells.schematic(cell)
        self.tag = "" if root is None else f" ({self.root.name})"
        self.points = points
        self.unmet_list = Path(unmet_list) if unmet_list else unmet.LIST

    def names(self):
        return stages_of(self.mod)

    @stage
    def layout(self):
        return build.build(self.cell, self.mod, self.dir("layout"), self.overrides)

    @stage
    def signoff_gds(self):
        """The flat copy LVS, kpex and the benches read (build.signoff_copy)."""
        return build.signoff_copy(self.layout(), self.cell, self.dir("signoff") / f"{self.cell}.gds")

    @stage
    def flat_schematic(self):
        """The hand-written schematic expanded flat (cells.flat_netlist)."""
        return cells.write_flat(self.cell, self.dir("signoff") / f"{self.cell}.cdl", self.schematic)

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
        gds = self.signoff_gds()
        ok, _ = lvs.run(gds, self.flat_schematic(), self.cell, self.dir("lvs"))
        return dict(match=ok, misnamed=lvs.misnamed(self.dir("lvs"), gds) if ok else [])

    @stage
    def lvs_array(self):
        gds, top = self.array()
        return array_lvs(self.cell, gds, top, self.dir("lvs_array"))

    @stage
    def pex(self):
        return pex.run(self.signoff_gds(), self.flat_schematic(), self.cell, self.dir("pex"))[0]

    @stage
    def sims(self):
        """The model-following bench: each supply mode (both VDDIO modes, or
        the core supply of a cell without a pad supply) at the timing corners."""
        netlist = self.pex()
        runs = [(m, c) for m in sim.modes(self.mod) for c in spec.value("pvt.timing_corners")]

        def one(mc):
            m, c = mc
            return sim.run(self.cell, netlist, m, c, self.dir(f"sim_{m:g}V_{c}"))
        return dict(zip(runs, runner.fanout(one, runs)))

    @stage
    def sims_remeasure(self):
        """Every output at every simulated vector's end of every run of the
        model-following bench (the operating point of a cell without
        inputs), re-measured and judged again by its independent deck
        (signoff.follow_deck) from the vector lines the run printed:
        frast.agreement rows (follow_rows), each naming the deck's log and
        the measure in it."""
        netlist = self.pex()

        def one(item):
            (m, c), r = item
            log = follow_deck.run(self.cell, netlist, r.printed, m, c, r.temp, self.dir(f"follow_{m:g}V_{c}"))
            return follow_rows(r, log)
        return [row for rows in runner.fanout(one, self.sims().items()) for row in rows]

    @stage
    def held(self):
        """The held-state bench: every edge from every held state at every PVT point."""
        return held.run_all(self.cell, self.pex(), self.dir("held"), self.points, label=self.cell + self.tag)

    def order_point(self):
        """The PVT point of the order stage: the highest VDDIO, the first
        MOS corner (typical), the nominal temperature."""
        return (max(spec.value("supply.vddio_modes")), spec.value("pvt.mos_corners")[0],
                spec.value("pvt.nominal_temperature"))

    def has(self, name):
        return name in stages_of(self.mod)

    @stage
    def derivation(self):
        """A cell whose parameters a derivation chooses (DERIVATION: its
        module, with regenerate() and check()): run anew, its files held
        against the committed ones; the differences, [] if none."""
        d = importlib.import_module(self.mod.DERIVATION)
        return d.check(cells.folder(self.cell), d.regenerate(self.dir("derivation")))

    @stage
    def power_up(self):
        """The power-up bench (held.power_up_all): each supply first, each ramp."""
        return held.power_up_all(self.cell, self.pex(), self.dir("power_up"), label=self.cell + self.tag)

    @stage
    def codes(self):
        """The code bench (held.code_runs): each corner's code and every path, at the stated load."""
        return held.code_runs(self.cell, self.pex(), self.dir("codes"), label=self.cell + self.tag)

    def gates(self, regen):
        """{figure key: (limit, unit)} of the cell's own gates (its module's
        gates(): a stage's slew at the typical corner, its compensated spread)."""
        return self.mod.gates(regen) if hasattr(self.mod, "gates") else {}

    @stage
    def tolerance(self):
        """Every held-state edge at the supply tolerances (held.tolerance_points)."""
        return held.tolerance_runs(self.cell, self.pex(), self.dir("tolerance"), label=self.cell + self.tag)

    def gated(self):
        """The runs whose stress and forward bias are gated: the held-state
        bench (its data pattern too) and the power-up in the required order.
        A copy on a subset of the PVT points (a damage) has the bench alone."""
        runs = list(self.held())
        if self.points is None and self.has("power_up"):
            runs += [r for r in self.power_up() if required_power_up(r)]
        return runs

    def reported(self):
        """{scenario: [runs]} of the runs whose stress is reported, not gated:
        the power-up in the other order, each supply tolerance point."""
        if self.points is not None:
            return {}
        out = {}
        if self.has("power_up"):
            for r in self.power_up():
                if not required_power_up(r):
                    out.setdefault(r.transition.rsplit(" ", 1)[0], []).append(r)
        if self.has("tolerance"):
            for r in self.tolerance():
                out.setdefault(f"VDDIO {r.mode:g} V, VDD {r.vdd:g} V", []).append(r)
        return out

    @stage
    def order(self):
        """The held-state bench at one point, every transition, on the
        extracted netlist with its elements in another order and its inner
        nets renumbered (pex.shuffled, seed ORDER_SEED): ngspice must reach
        the same figures whatever order kpex writes; the differences, [] if
        none (held.disagreements)."""
        d = self.dir("order")
        nl = pex.shuffled(self.pex(), ORDER_SEED, d / f"{self.cell}_shuffled.spice")
        point = self.order_point()
        base = {(r.transition, r.load): r for r in self.held() if (r.mode, r.corner, r.temp) == point}
        runs = held.run_all(self.cell, nl, d, [point], label=f"{self.cell}{self.tag} order")
        return [x for r in runs for x in held.disagreements(base[(r.transition, r.load)], r)]

    @stage
    def stress(self):
        """The worst of each pair over every run (runs: with the run; worst:
        with where it was), the oxide failures and the misses to list: pairs
        above stress.limit and junctions forward-biased above
        stress.forward_limit."""
        runs = held.worst(self.gated())
        worst = {k: (v, where(r)) for k, (v, r) in runs.items()}
        oxide, misses = stress_verdict(worst, spec.value("stress.limit"))
        fwd_runs = figures.worst_forward(self.gated())
        forward = {k: (v, where(r)) for k, (v, r) in fwd_runs.items()}
        misses += forward_misses(forward, spec.value("stress.forward_limit"))
        return dict(worst=worst, runs=runs, oxide=oxide, misses=misses, forward=forward,
                    forward_runs=fwd_runs)

    @stage
    def figures(self):
        """The regenerated figures, written to build/<cell>/figures/, and what
        differs from the committed ones (figures.json in the cell's folder)."""
        regen = figures.collect(self.stress()["runs"], self.gated())
        regen.update(figures.collect_reported(self.reported()))
        if self.points is None and self.has("codes"):
            regen.update(figures.collect_codes(self.codes()))
        if hasattr(self.mod, "slot_place"):
            at = self.mod.slot_place(report._area(self.layout(), self.cell)[0])
            under = floorplan.under_rails(self.layout(), self.cell, at)
            regen["floorplan under rails"] = figures.figure(sum(under.values()), "um2")
            regen["floorplan outside the slot"] = figures.figure(
                floorplan.outside(self.layout(), self.cell, at), "um2")
        if self.points is not None:
            # a bench on a subset of the PVT points has no worst case to state
            regen = {k: v for k, v in regen.items() if not k.startswith(("stress ", "forward "))}
        out = figures.write(regen, self.dir("figures") / "figures.json")
        committed = cells.figures(self.cell)
        diff = (figures.compare(figures.read(committed), regen, partial=self.points is not None)
                if committed.is_file() else [f"no committed {committed.name} in {committed.parent}"])
        return dict(regenerated=regen, path=out, diff=diff)

    @stage
    def remeasure(self):
        """Every stress maximum and every timing figure, re-measured by the
        independent deck: frast.agreement rows, each naming its deck's log
        and measure (agreement.disagreement judges them)."""
        todo = {}
        for (d, p), (v, r) in self.stress()["runs"].items():
            todo.setdefault(r.case, []).append((("stress", d, p), figures.stress_key(d, p), v, "v"))
        for (d, j), (v, r) in self.stress()["forward_runs"].items():
            todo.setdefault(r.case, []).append((("forward", d, j), figures.forward_key(d, j), v, "v"))
        for key, (v, r, what) in figures.reported_worst(self.reported()).items():
            todo.setdefault(r.case, []).append((what, key, v, "v"))
        for r in (self.codes() if self.points is None and self.has("codes") else []):
            for what, unit in figures.CODE_FIGURES:
                if getattr(r, what) is not None:
                    todo.setdefault(r.case, []).append(((what,), figures.edge_key(what, r), getattr(r, what),
                                                        figures.UNITS[unit][0]))
        regen = self.figures()["regenerated"]
        static = set()
        for r in self.held():
            k = figures.state_key("leakage", r)
            # the first run from each held state at each point re-measures its static currents
            if k in regen and k not in static:
                static.add(k)
                todo.setdefault(r.case, []).append((("leakage",), k, r.leakage, "a"))
                for pin, i in r.currents.items():
                    todo[r.case].append((("current", pin), figures.state_key(f"current {pin}", r), i, "a"))
        for r in self.held():
            for what, unit in figures.EDGE_FIGURES:
                k = figures.edge_key(what, r)
                if k in regen:
                    todo.setdefault(r.case, []).append(((what,), k, getattr(r, what), figures.UNITS[unit][0]))

        def one(item):
            case, ms = item
            log, vals = remeasure.run(case, [m for m, *_ in ms], self.dir("remeasure") / case.parent.name)
            return [agreement.Row(k, v, x, u, log, remeasure.measure_name(i), "held")
                    for i, ((_, k, v, u), x) in enumerate(zip(ms, vals))]
        return sorted((row for rows in runner.fanout(one, todo.items()) for row in rows), key=lambda r: r.key)

    def unmet_problems(self, path):
        """The cell's rows of the unmet list at path against its figures:
        the stress and forward-bias misses (limits by the key's first word)
        and the misses of the cell's own gates (each with its limit)."""
        regen = self.figures()["regenerated"]
        gates = self.gates(regen)
        misses = self.stress()["misses"] + [k for k, (lim, _) in gates.items()
                                            if k in regen and regen[k]["value"] > lim]
        default = unmet.limit_target()

        def target(k):
            return f"<= {gates[k][0]:g} {gates[k][1]}" if k in gates else default(k)
        return unmet.check(self.cell, regen, misses, path=path, target=target)

    @stage
    def unmet(self):
        return (self.unmet_problems(self.unmet_list)
                # a row must name a cell whose figures the flow measures
                + unmet.unknown_cells(unmet_owners(), self.unmet_list))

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

    def failures(self):
        """Every miss of every stage that has run, as text; empty is green."""
        r, out = self.results, []
        if r.get("drc"):
            out.append(f"DRC: {r['drc']}")
        if r.get("drc_array"):
            out.append(f"DRC of the {ARRAY_COUNT}-cell abutment array: {r['drc_array']}")
        if "lvs" in r:
            out += ([] if r["lvs"]["match"] else ["LVS: netlists do not match"])
            out += [f"LVS names: {x}" for x in r["lvs"]["misnamed"]]
        if r.get("lvs_array") is False:
            out.append(f"LVS of the {ARRAY_COUNT}-cell abutment array: no match with its hand-written netlist")
        if "lef" in r:
            out += [f"LEF differs from the committed one: {x}" for x in r["lef"]["diff"]]
            out += [f"LEF pin: {x}" for x in r["lef"]["pins"] + r["lef"]["attributes"]]
        if r.get("unique", {}).get("equal"):
            out.append(f"equal to kit cell(s): {r['unique']['equal']}")
        for (m, c), s in r.get("sims", {}).items():
            out += [f"sim {m:g} V {c}: {x}" for x in s.failures]
        out += agreement.failures(r.get("sims_remeasure", []))
        for h in r.get("held", []):
            out += [f"held-state bench {where(h)}: {x}" for x in h.failures]
        out += [f"shuffled netlist: {x}" for x in r.get("order", [])]
        out += [f"derivation differs from the committed files: {x}" for x in r.get("derivation", [])]
        if "stress" in r:
            out += [f"oxide stress above the limit: {x}" for x in r["stress"]["oxide"]]
        if "figures" in r:
            out += [f"figures: {x}" for x in r["figures"]["diff"]]
        out += agreement.failures(r.get("remeasure", []))
        out += [f"unmet list: {x}" for x in r.get("unmet", [])]
        out += [f"damage not caught: {n}" for n, caught in r.get("damages", {}).items()
                if not caught and not n.startswith("control")]
        out += [f"damage control fails: {n}" for n, ok in r.get("damages", {}).items()
                if n.startswith("control") and not ok]
        return out

    def recommit(self):
        """Copy the regenerated LEF (and figures, for a cell with a held-state
        bench) into the cell's folder; returns the stages to run again."""
        shutil.copyfile(self.lef()["lef"], cells.lef(self.cell))
        done = ["lef"]
        if self.has("derivation"):
            d = importlib.import_module(self.mod.DERIVATION)
            for name in d.FILES:
                shutil.copyfile(self.dir("derivation") / name, cells.folder(self.cell) / name)
            done.append("derivation")
        if "figures" in stages_of(self.mod):
            shutil.copyfile(self.figures()["path"], cells.figures(self.cell))
            done.append("figures")
        return done


def array_lvs(cell, gds, top, run_dir):
    """The abutment array, flat, against its hand-written netlist expanded flat."""
    run_dir = Path(run_dir)
    flat = build.signoff_copy(gds, top, run_dir / "signoff" / f"{top}.gds")
    sch = cells.write_flat(top, run_dir / "signoff" / f"{top}.cdl", cells.array_schematic(cell, ARRAY_COUNT))
    return lvs.run(flat, sch, top, run_dir)[0]


def damage_cases(st):
    """{name: caught} for every damaged copy of st's cell.  Names starting with
    'control' are undamaged controls, which must pass (True)."""
    d = st.dir("damage")
    gds, cell, sch = st.signoff_gds(), st.cell, st.flat_schematic()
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
        return not array_lvs(cell, arr, top, d / tag / "lvs")

    def unmet_catches(tag, **edits):
        path = damage.unmet_copy(st.unmet_list, d / tag / "UNMET.md", **edits)
        return bool(st.unmet_problems(path))

    def scaled_devices(tag, factor):
        """Every device's width times factor in layout and schematic alike;
        nothing re-committed.  The copy must still pass LVS (it is a
        consistent design); then its figures at the timing points are held
        against the committed ones: True if they differ."""
        # the devices each module lets this damage narrow (NARROWED), in the
        # cell and in every subcell it is composed of
        mods = {c: damage.module_copy(c, lambda m: damage.narrower(m, factor), tag)
                for c in (cell, *getattr(st.mod, "SUBCELLS", ()))}
        stack = {n for m in mods.values() for n in getattr(m, "NARROWED", ())}
        root = d / tag
        root.mkdir(parents=True, exist_ok=True)
        nsch = damage.scaled_widths(sch, root / f"{cell}.cdl", factor, stack)
        v = Stages(cell, mod=mods[cell], schematic=nsch, root=root, points=figures.timing_points(),
                   overrides=mods)
        if not v.lvs()["match"]:
            raise RuntimeError(f"the {tag} copy of {cell} fails LVS against its own schematic; "
                               f"see {root / 'lvs'}")
        return bool(v.figures()["diff"])

    def limit_in_cell_file():
        """A stress limit raised in the cell file, with a miss the flow must
        still see: the cell's stress rows dropped from UNMET.md, or (a cell
        with none) one D-S maximum pushed over the spec's limit in a copy of
        its runs.  The flow reads the limit from the spec alone."""
        mod = damage.module_copy(cell, lambda m: setattr(m, "STRESS_LIMIT", 2 * limit), "limit")
        rows = [k for k in unmet.keys(st.unmet_list) if k.startswith(f"{cell}: stress")]
        runs = st.held()
        if not rows:
            runs = [copy.deepcopy(r) for r in runs]
            r = runs[0]
            dev = next(iter(r.stress))
            r.stress[dev]["DS"] = limit + 0.05
        v = Stages(cell, mod=mod, root=d / "limit",
                   unmet_list=damage.unmet_copy(st.unmet_list, d / "limit" / "UNMET.md", drop=rows))
        v.results["held"] = runs             # the same simulations: only the verdict differs
        for name in ("codes", "power_up", "tolerance"):
            if st.has(name):
                v.results[name] = getattr(st, name)()
        return bool(v.unmet())

    # the LEF the lef stage checks: the committed one (the regenerated one
    # for a cell with none committed yet)
    lef_path = cells.lef(cell) if cells.lef(cell).is_file() else st.lef()["lef"]
    dmg = getattr(st.mod, "DAMAGE", {})
    # the rail the spacing damage grows: the cell's ground
    ground = next(n for n, v in st.mod.SUPPLIES.items() if v == 0.0)
    cases = {
        # the control: flattening alone must not break LVS, or every
        # LVS catch below would prove nothing
        "control: flattened, undamaged copy passes LVS":
            lambda: not lvs_catches(damage.flat_copy(gds, cell, d / "flat.gds"), "flat"),
        "control: undamaged array from the flattened copy passes array LVS":
            lambda: not array_lvs_catches(damage.flat_copy(gds, cell, d / "flat_a.gds"), "flat_array"),
        "Metal1 spacing below M1.b (DRC)":
            lambda: drc_catches(damage.metal1_spacing(gds, cell, d / "m1_space.gds", net=ground), "m1_space"),
    }
    # the cell names the nets its damaged copies hit (DAMAGE in its cell.py)
    if "contact" in dmg:
        net = dmg["contact"]
        cases[f"only contact of a {net} gate finger removed (LVS)"] = \
            lambda: lvs_catches(damage.remove_gate_contact(gds, cell, d / "gate_cont.gds", net), "gate_cont")
    if "swap" in dmg:
        a, b, metal = dmg["swap"]
        cases[f"{a} and {b} swapped (LVS)"] = \
            lambda: lvs_catches(damage.swap_labels(gds, cell, d / "swap.gds", a, b, metal), "swap")
    if "names" in dmg:
        na, nb, nmetal = dmg["names"]
        cases[f"inner-node labels {na} and {nb} swapped (LVS names)"] = \
            lambda: lvs_catches(damage.swap_labels(gds, cell, d / "names.gds", na, nb, nmetal), "names")
    if "inner_cut" in dmg:
        inner, imetal = dmg["inner_cut"]
        cases[f"inner node {inner} cut (LVS)"] = \
            lambda: lvs_catches(damage.cut_net(gds, cell, d / "inner_cut.gds", inner, imetal), "inner_cut")
    if "gate_cut" in dmg:
        gnet, gmetal = dmg["gate_cut"]
        cases[f"a stacked cascode's gate cut from {gnet} (LVS)"] = \
            lambda: lvs_catches(damage.cut_gate(gds, cell, d / "gate_cut.gds", gnet, gmetal), "gate_cut")
    if "well_tap" in dmg:
        cases[f"isolated p-well {dmg['well_tap']}: its only tap removed (LVS)"] = \
            lambda: lvs_catches(damage.remove_well_tap(gds, cell, d / "well_tap.gds", dmg["well_tap"]),
                                "well_tap")
    if "pin" in dmg:
        cases[f"LEF pin {dmg['pin']} moved off its shape (LEF check)"] = \
            lambda: bool(lef.check_pins_on_shapes(
                lef.damage_move_pin(lef_path, d / "moved.lef", dmg["pin"], 1.0, 0.0), gds, cell))
    if "edge_well" in dmg:
        cases[f"NWell {dmg['edge_well']} widened to the right edge (array LVS)"] = \
            lambda: array_lvs_catches(damage.well_to_edge(gds, cell, d / "well_edge.gds", dmg["edge_well"]),
                                      "well_edge")
    if "direction" in dmg:
        dpin, old, new = dmg["direction"]
        cases[f"{dpin} given DIRECTION {new}, LEF re-committed (LEF attributes)"] = \
            lambda: bool(lef.check_attributes(
                damage.text_copy(lef_path, d / "direction.lef", f"DIRECTION {old}", f"DIRECTION {new}"),
                cell, d / "direction"))
    if getattr(st.mod, "HELD", None):
        cases.update(held_damage_cases(st, d, scaled_devices, limit_in_cell_file, unmet_catches))
    return dict(zip(cases, runner.fanout(lambda fn: fn(), cases.values())))


def held_damage_cases(st, d, scaled_devices, limit_in_cell_file, unmet_catches):
    """The damages of a cell with a held-state bench: its figures, its
    re-measurement and its rows in the unmet list."""
    cell = st.cell
    row_of = lambda k: next(r for r in unmet.rows(st.unmet_list) if r.key == k)
    first_row = next((r.key for r in unmet.rows(st.unmet_list) if r.key.startswith(f"{cell}: ")), None)
    cases = {
        "UNMET.md row for a met figure, a DRC rule (unmet check)":
            lambda: unmet_catches("row_drc", add=[f"| `{cell}: drc M1.b` | 0 violations | 1 | damage |"]),
        # the control: the same path with widths unchanged must agree
        "control: cell file copied, widths unchanged, agrees with the committed figures":
            lambda: not scaled_devices("same", 1.0),
        "a worst case re-measured at another corner (re-measure)": lambda: remeasure_other_corner(st, d),
        "the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures)":
            lambda: scaled_devices("narrow", 0.8),
        "stress limit raised in the cell file, a stress miss left unlisted (unmet check)": limit_in_cell_file,
    }
    if first_row:
        cases["UNMET.md row's measured value edited (unmet check)"] = lambda: unmet_catches(
            "row_value", edit=lambda l: l.replace(row_of(first_row).measured, "1.90 V (edited)")
            if f"`{first_row}`" in l else l)
    return cases


def remeasure_other_corner(st, d):
    """The independent deck must see the run it is given: the slowest edge's
    case, re-measured at the corner where that edge is fastest, must disagree
    with the bench, as agreement.disagreement judges the deck's log (a deck
    that gives no value raises: it does not count as caught)."""
    r = max((x for x in st.held() if x.delay), key=lambda x: x.delay)
    fast = min((x for x in st.held() if x.delay and (x.mode, x.temp, x.transition, x.load) ==
                (r.mode, r.temp, r.transition, r.load)), key=lambda x: x.delay)
    case = damage.text_copy(r.case, d / "other_corner" / "case.json", f'"corner": "{r.corner}"',
                            f'"corner": "{fast.corner}"')
    log, [x] = remeasure.run(case, [("delay",)], d / "other_corner")
    row = agreement.Row(figures.edge_key("delay", r), r.delay, x, "s", log, remeasure.measure_name(0), "held")
    return agreement.disagreement(row) is not None


def unmet_owners():
    """What a row of the unmet list may be keyed by: a cell whose figures
    the flow measures, an assembly, or the deliverables not built."""
    return ([c for c in cells.names() if getattr(cells.module(c), "HELD", None)]
            + assemblies.names() + [deliverables.PREFIX, cost.OWNER])


class Assembly(Steps):
    """An assembly's sign-off, declared in frast/assemblies/<name>/assembly.py:
    the extracted netlists of its CELLS (each through its cell's own pex
    stage), then its STEPS (functions of this object, each run once like a
    stage), then the one unmet check of the figures() it measures."""

    def __init__(self, name, stages=None, root=None, unmet_list=None, quick=False, mod=None):
        kit.check()
        super().__init__(root or runner.BUILD / name)
        self.cell = name
        self.mod = mod or assemblies.module(name)
        self.tag = "" if root is None else f" ({self.root.name})"
        self.stages = stages or Session().stage
        self.unmet_list = Path(unmet_list) if unmet_list else unmet.LIST
        self.quick = quick

    def names(self):
        return ("netlists", *self.mod.STEPS, "unmet")

    def __getattr__(self, name):
        mod = self.__dict__.get("mod")
        if mod is None or name not in mod.STEPS:
            raise AttributeError(name)
        fn = mod.STEPS[name]
        return lambda: run_step(self, name, lambda: fn(self))

    @stage
    def netlists(self):
        """{cell: kpex netlist} of its cells."""
        cs = self.mod.CELLS
        return dict(zip(cs, runner.fanout(lambda c: self.stage(c).pex(), cs)))

    @stage
    def unmet(self):
        figs, misses = self.mod.figures(self)
        return unmet.check(self.cell, figs, misses, path=self.unmet_list, target=self.mod.target)

    # after the steps: inside the class body `stage` is the decorator above this
    def stage(self, cell):
        """The Stages object of one of its cells (the session's)."""
        return self.stages(cell)

    def failures(self):
        return self.mod.failures(self) + [f"unmet list: {x}" for x in self.results.get("unmet", [])]

    def report(self):
        return self.mod.REPORT.write(self)

    def recommit(self):
        """Copy what the assembly regenerates and commits (its RECOMMIT:
        {step: [file name]}) into its folder."""
        done = []
        for step, files in getattr(self.mod, "RECOMMIT", {}).items():
            src = getattr(self, step)()["path"].parent
            for f in files:
                shutil.copyfile(src / f, assemblies.ROOT / self.cell / f)
                done.append(f)
        return done


class Session:
    """One Stages object per cell and one Assembly per assembly, shared by
    every step that reads them (the main job's, or a test session's)."""

    def __init__(self):
        self.objects = {}

    def stage(self, cell):
        if cell not in self.objects:
            self.objects[cell] = Stages(cell)
        return self.objects[cell]

    def assembly(self, name):
        if name not in self.objects:
            self.objects[name] = Assembly(name, stages=self.stage)
        return self.objects[name]

    def get(self, name):
        return self.assembly(name) if name in assemblies.names() else self.stage(name)


USAGE = "usage: python3 -m frast.flow [--recommit] [CELL | ASSEMBLY ...]"


def parse(argv):
    """(recommit, names) from the command line: the cells and assemblies
    named, or every one of them; a UsageError (one line: what is wrong and
    what is known) on an unknown option or name."""
    opts = [a for a in argv if a.startswith("-")]
    bad = [a for a in opts if a != "--recommit"]
    if bad:
        raise UsageError(f"unknown option {bad[0]!r}; {USAGE}")
    args = [a for a in argv if not a.startswith("-")]
    known = cells.names()
    unknown = [a for a in args if a not in known and a not in assemblies.names()]
    if unknown:
        raise UsageError(f"unknown cell {unknown[0]!r}; the cells are {', '.join(known)} "
                         f"(and the assemblies {', '.join(assemblies.names())})")
    return bool(opts), args or list(known) + assemblies.names()


class UsageError(ValueError):
    pass


def main(argv):
    try:
        recommit, names = parse(argv)
    except UsageError as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        return 2
    t0 = time.monotonic()
    try:
        kit.check()
        session = Session()
        objs = [session.get(n) for n in names]
        print(f"frast: {len(objs)} cells and assemblies, {runner.cores()} cores (nproc)", flush=True)
        run_all(objs)
        bad = []
        for o in objs:
            if o.errors:
                bad += [f"{o.cell}: {s}: {type(e).__name__}: {e}" for s, e in o.errors.items()]
                continue
            if recommit:
                again = o.recommit()
                print(f"[{o.cell}] re-committed its {' and '.join(again)}")
                for s in again:
                    if s in o.results:
                        del o.results[s]
                        getattr(o, s)()
            path = o.report() if isinstance(o, Assembly) else report.write(o)
            print(f"[{o.cell}] report: {path.relative_to(REPO)}")
            bad += [f"{o.cell}: {x}" for x in o.failures()]
        # every deliverable not built is a row of the one list, and only those
        bad += [f"deliverables: {x}" for x in deliverables.check()]
        # CI's measured time against its goals (reports/ci-cost.md)
        bad += [f"ci time: {x}" for x in cost.check()]
    except kit.NoKit as e:
        print(f"error: {e}", flush=True)
        return 2
    print(f"[cost] {cost.write(time.monotonic() - t0)}")
    print(Path(unmet.LIST).read_text())
    for b in bad:
        print("FAIL", b)
    print("frast: " + ("all cells signed off" if not bad else f"{len(bad)} failure(s)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
