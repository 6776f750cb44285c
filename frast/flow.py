"""The main job: build and sign off every cell and assembly, with a report.

    python -m frast.flow [-h | --help] [--recommit] [CELL | ASSEMBLY ...]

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
import json
import math
import shutil
import sys
import time
from pathlib import Path

from . import (agreement, assemblies, build, cells, cost, damage, deliverables, figures, floorplan, kit,
               report, runner, spec, unmet)
from . import record as recordmod
from .signoff import dc_deck, dcsweep, drc, follow_deck, held, lef, lvs, pex, rate, rate_deck, remeasure, sim, unique
from .steps import Steps, run_all, run_step, stage

REPO = Path(__file__).resolve().parent.parent
ARRAY_COUNT = 3
# Every stage the main job runs, in order (each pulls in what it needs); the
# held-state stages only for a cell that names its held states (HELD).
ALL = ("derivation", "drc", "drc_array", "lvs", "lvs_array", "lef", "unique", "sims", "sims_remeasure",
       "dc_sweep", "dc_remeasure", "held",
       "codes", "rate", "power_up", "tolerance", "levels", "order", "stress", "figures", "remeasure",
       "rate_remeasure", "keys", "unmet", "damages")
HELD_STAGES = ("held", "codes", "rate", "power_up", "tolerance", "levels", "order", "stress", "figures",
               "remeasure", "rate_remeasure", "keys", "unmet")
# The sweeps whose runs give a held-state cell's figures: how each is
# planned (held.plan_*) and what its progress lines call it.
SWEEP_PLANS = {"held": held.plan_held, "codes": held.plan_codes, "power_up": held.plan_power_up,
               "tolerance": held.plan_tolerance, "levels": held.plan_levels}
SWEEP_WHAT = {"held": "held-state bench", "codes": "code bench", "power_up": "power-up",
              "tolerance": "supply tolerances", "levels": "output levels at the VDDIO tolerances"}
# the target of a stop figure's row: its runs simulated to their end
STOP_TARGET = "every run to its end"
# `make` runs every sweep ("run"); CI checks their keys and simulates the fixed list ("check")
SWEEP_MODES = ("run", "check")
# the seed of the extracted netlists shuffled for the order stage
ORDER_SEED = 1


def stages_of(mod):
    """The stages of a cell: the held-state ones where it names held states;
    the power-up bench where it says how its inputs follow the supplies
    (power_up); the supply tolerances where it names the loads of its
    held-state bench (HELD_LOADS: a stage); the data rate as a toggle where
    it says how to search for it (RATE_BOUNDS, with its code states); the
    levels sweep where its outputs have target levels (LEVEL_PINS); the DC
    sweep where it declares one (DC_SWEEP: signoff.dcsweep)."""
    rate_search = hasattr(mod, "code_states") and hasattr(mod, "RATE_BOUNDS")
    extra = {"power_up": hasattr(mod, "power_up"), "tolerance": hasattr(mod, "HELD_LOADS"),
             "levels": hasattr(mod, "LEVEL_PINS"),
             "dc_sweep": hasattr(mod, "DC_SWEEP"), "dc_remeasure": hasattr(mod, "DC_SWEEP"),
             "codes": hasattr(mod, "code_states"), "derivation": hasattr(mod, "DERIVATION"),
             "rate": rate_search, "rate_remeasure": rate_search}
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


def _finite(x):
    """A real, finite number (not a string, None, a bool or NaN)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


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
    # `not v <= limit`: a value that is no number (NaN) is above every limit
    oxide = [f"{d} {p} {v:.3f} V ({where})" for (d, p), (v, where) in worst.items()
             if p in held.OXIDE and not v <= limit]
    misses = [figures.stress_key(d, p) for (d, p), (v, _) in worst.items()
              if p not in held.OXIDE and not v <= limit]
    return oxide, misses


def forward_misses(forward, limit=None):
    """forward: {(device or well, junction): (volts, where)}.  The keys of the
    junctions forward-biased above the limit (stress.forward_limit unless
    given; each must be an UNMET.md row)."""
    limit = spec.value("stress.forward_limit") if limit is None else limit
    return [figures.forward_key(d, j) for (d, j), (v, _) in forward.items() if not v <= limit]


def where(r):
    """Where a held-state run was: VDDIO, corner, temperature, edge."""
    vdd = f" VDD {r.vdd:g} V," if r.vdd is not None else ""
    return f"{r.mode:g} V,{vdd} {r.corner}, {r.temp:g} C,{figures.load_tag(r.load)} {r.transition}"


class Stages(Steps):
    """Every sign-off step of one cell, each run once and kept.

    sweeps: "run" (`make`: every sweep of the held-state benches simulated,
    its figures and record written) or "check" (CI: every sweep's decks
    written anew and held to the committed keys, and the fixed list
    simulated: the run of every gated or reported worst figure of the
    reference figures, the committed ones unless given).  A damaged copy
    passes its own module (mod), schematic, build folder (root), the
    figures its fixed list comes from (reference) and its unmet list."""
    array_count = ARRAY_COUNT

    def __init__(self, cell, mod=None, schematic=None, root=None, unmet_list=None, overrides=None,
                 sweeps="check", reference=None, copy_of=None):
        kit.check()
        super().__init__(root or runner.BUILD / cell)
        if sweeps not in SWEEP_MODES:
            raise ValueError(f"sweeps must be one of {SWEEP_MODES}, not {sweeps!r}")
        self.cell = cell
        self.mod = mod or cells.module(cell)
        self.overrides = overrides or {}
        self.schematic = Path(schematic) if schematic else cells.schematic(cell)
        self.tag = "" if root is None else f" ({self.root.name})"
        self.sweeps = sweeps
        self.reference = reference
        self.unmet_list = Path(unmet_list) if unmet_list else unmet.LIST
        # a damaged copy's undamaged cell: where the copy's flat layout and
        # schematic are its bytes, its extraction is that cell's (pex())
        self.copy_of = copy_of
        # where its committed figures and record are (a test points them elsewhere)
        self.copies = {}              # damaged copies by tag (flow.damage_cases)
        self.figures_path = cells.figures(cell)
        self.record_path = cells.folder(cell) / recordmod.RECORD

    def names(self):
        # `make` writes the record (write_record) where CI checks it (keys)
        return tuple(n for n in stages_of(self.mod) if not (n == "keys" and self.sweeps == "run"))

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
        """The extracted netlist (kpex).  A copy whose flat layout and flat
        schematic are byte for byte its cell's (a damage's control) takes the
        cell's netlist: kpex is a function of those two files (the same
        bytes from two runs: test_pex_order, and CI's key check, which holds
        CI's extraction of every cell to `make`'s)."""
        base = self.copy_of
        if base is not None and all(a.read_bytes() == b.read_bytes() for a, b in
                                    ((self.signoff_gds(), base.signoff_gds()),
                                     (self.flat_schematic(), base.flat_schematic()))):
            out = self.dir("pex") / base.pex().name
            shutil.copyfile(base.pex(), out)
            return out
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
    def dc_sweep(self):
        """A generator's DC sweep (signoff.dcsweep): its output over VDDIO at
        every MOS corner and temperature, simulated by `make` and CI alike
        (15 runs of one .dc each); [dcsweep.DcResult]."""
        return dcsweep.run_all(self.cell, self.pex(), self.dir("dc_sweep"))

    @stage
    def dc_remeasure(self):
        """Every run of the DC sweep re-measured by its independent deck
        (signoff.dc_deck): its worst distance from the target and each
        supply's largest current in each mode's band, frast.agreement rows
        on the deck's log."""
        netlist, mod = self.pex(), self.mod

        def one(r):
            log = dc_deck.run(self.cell, netlist, r.corner, r.temp, self.dir("dc_remeasure") /
                              dcsweep.run_name(r.corner, r.temp))
            found = dc_deck.read(log)
            rows = []
            for name, m in dc_deck.measures(self.cell):
                if r.failures:
                    bench = None
                elif m[0] == "worst":
                    bench = dcsweep.run_worst(mod, r)[0]
                else:
                    bench = dcsweep.run_currents(r, m[1], m[2])
                key = (f"{dcsweep.worst_key(mod)} {r.run}" if m[0] == "worst"
                       else f"{dcsweep.current_key(m[1], m[2])} {r.run}")
                rows.append(agreement.Row(key, bench, found.get(name), "v" if m[0] == "worst" else "a",
                                          log, name, "dc"))
            return rows
        return [row for rows in runner.fanout(one, self.dc_sweep()) for row in rows]

    # ---- the sweeps ------------------------------------------------------

    @stage
    def plans(self):
        """{sweep: [held.Planned]} of every sweep whose runs give the cell's
        figures (nothing simulated): the held-state bench, and where the
        cell has them the code bench, the power-up and the supply
        tolerances."""
        nl, out = self.pex(), {}
        for name, plan in SWEEP_PLANS.items():
            if name == "held" or self.has(name):
                out[name] = plan(self.cell, nl)
        return out

    def reference_figures(self):
        """The figures the fixed list is read from: given (a damaged copy:
        its undamaged cell's), else the committed ones."""
        if self.reference is None:
            self.reference = figures.read(self.figures_path)
        return self.reference

    def damage_reference(self):
        """The figures a damaged copy's fixed list comes from and is held
        against: the undamaged cell's, as this run knows them (the
        reference in CI, the regenerated ones after `make`'s sweeps)."""
        return self.reference_figures() if self.sweeps == "check" else self.figures()["regenerated"]

    def worst_keys(self, figs):
        """The gated or reported worst figures: every stress and forward-bias
        maximum, every reported scenario's worst, and the cell's own gates'
        figures (a spread by its slowest and fastest runs)."""
        gates = self.gates(figs)
        return [k for k in figs if k.startswith(("stress ", "forward ", "reported ", "stop ")) or k in gates]

    def fixed(self, sweep):
        """The runs of a sweep CI simulates: those the reference's worst
        figures name (worst_keys), in the order planned."""
        ref = self.reference_figures()
        want = {r for k in self.worst_keys(ref) for r in figures.runs_of(ref[k])}
        return [p for p in self.plans()[sweep] if p.run in want]

    def _sweep(self, name):
        todo = self.plans()[name] if self.sweeps == "run" else self.fixed(name)
        return held.execute(todo, self.dir(name), self.cell + self.tag, SWEEP_WHAT[name])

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
        """The held-state bench: every edge from every held state at every
        PVT point (make), or the runs of its worst figures (CI)."""
        return self._sweep("held")

    @stage
    def power_up(self):
        """The power-up bench (held.plan_power_up): each supply first, each ramp."""
        return self._sweep("power_up")

    @stage
    def codes(self):
        """The code bench (held.plan_codes): each corner's code and every path, at the stated load."""
        return self._sweep("codes")

    @stage
    def tolerance(self):
        """Every held-state edge at the supply tolerances (held.plan_tolerance)."""
        return self._sweep("tolerance")

    @stage
    def levels(self):
        """Every held state held at each VDDIO mode's tolerances, every MOS
        corner and temperature (held.plan_levels): its outputs' levels
        (LEVEL_PINS) against their targets."""
        return self._sweep("levels")

    @stage
    def rate(self):
        """The data rate as a toggle (signoff.rate), {point: rate.Found}:
        `make` bisects every point (rate.points()) and simulates its bit
        time and 1 ps under; CI simulates those two runs of each gated rate
        the reference states (rate_fixed), nothing bisected."""
        nl = self.pex()
        if self.sweeps == "run":
            return {f.point: f for f in rate.all_points(self.cell, nl, self.dir("rate"), self.cell + self.tag)}
        todo = self.rate_fixed(self.reference_figures())
        done = runner.fanout(lambda pt: rate.check(self.cell, nl, pt, todo[pt], self.dir("rate")), list(todo))
        return dict(zip(todo, done))

    def rate_bits(self, figs):
        """{point: bit time (s)} of every data rate figs state."""
        if not self.has("rate"):
            return {}
        return {pt: rate.bit_of(figs[rate.key(self.mod, pt)]) for pt in rate.points()
                if rate.key(self.mod, pt) in figs}

    def rate_fixed(self, figs):
        """{point: bit time} of the rates CI simulates again: those gated
        (worst_keys)."""
        want = set(self.worst_keys(figs))
        return {pt: b for pt, b in self.rate_bits(figs).items() if rate.key(self.mod, pt) in want}

    @stage
    def rate_remeasure(self):
        """The data rate by its independent deck (signoff.rate_deck), at
        every point the rate stage simulated: the deck's verdict on the
        toggle at the bench's bit time (it passes) and 1 ps under (it
        fails) and the slowest transition's 10-90 % time there; after
        `make` also the deck's own bisection, whose bit time must agree
        with the bench's.  frast.agreement rows, each naming the deck's log
        and its measure there."""
        def one(f):
            k = rate.key(self.mod, f.point)
            root = self.dir("rate_remeasure") / rate.run_name(*f.point, f.bit)
            log_at = rate_deck.run(json.loads(f.found.case.read_text()), root / "at")
            log_under = rate_deck.run(json.loads(f.under.case.read_text()), root / "under")
            at, under = rate_deck.read(log_at), rate_deck.read(log_under)
            rows = [agreement.Row(f"{k}: verdict at it", float(f.found.passed), at["ok"], "verdict", log_at,
                                  "ok", "rate"),
                    agreement.Row(f"{k}: verdict 1 ps under", float(f.under.passed), under["ok"], "verdict",
                                  log_under, "ok", "rate"),
                    agreement.Row(f"{k}: slowest 10-90 % at it", f.found.worst, at["slowest"], "s", log_at,
                                  "slowest", "rate")]
            if self.sweeps == "run":
                _, log = rate_deck.bisect(json.loads(f.found.case.read_text()), root / "bisect")
                rows.append(agreement.Row(k, f.bit, rate_deck.read(log)["bit"], "s", log, "bit", "rate"))
            return rows
        return [row for rows in runner.fanout(one, self.rate().values()) for row in rows]

    def results_by_run(self):
        """{run: result} of every run the sweeps simulate (each sweep's
        step, waited for): the benches' HeldResults, the data rate's
        toggle runs (rate.ToggleResult) and the DC sweep's (dcsweep.DcResult)."""
        out = {r.run: r for name in self.plans() for r in getattr(self, name)()}
        if self.has("rate"):
            out.update({r.run: r for f in self.rate().values() for r in f.tried})
        if self.has("dc_sweep"):
            out.update({r.run: r for r in self.dc_sweep()})
        return out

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

    def gates(self, regen):
        """{figure key: (limit, unit)} of the cell's own gates (its module's
        gates(): a stage's slew at the typical corner, its compensated
        spread) and, for a cell with LEVEL_PINS, each output's level in each
        held state and VDDIO mode within levels.tolerance of its target."""
        out = dict(self.mod.gates(regen)) if hasattr(self.mod, "gates") else {}
        if self.has("dc_sweep"):
            # the DC sweep's worst distance from the target, as a level's
            out[dcsweep.worst_key(self.mod)] = (spec.value("levels.tolerance"), "V")
        if self.has("levels"):
            tol = spec.value("levels.tolerance")
            out.update({figures.level_key(p, s, m): (tol, "V") for p in self.mod.LEVEL_PINS for s in self.mod.HELD
                        for m in spec.value("supply.vddio_modes")})
        return out

    def gated(self):
        """The runs whose stress and forward bias are gated: the held-state
        bench (its data pattern too) and the power-up in the required order."""
        runs = list(self.held())
        if self.has("power_up"):
            runs += [r for r in self.power_up() if required_power_up(r)]
        return runs

    def reported(self):
        """{scenario: [runs]} of the runs whose stress is reported, not gated:
        the power-up in the other order, each supply tolerance point."""
        out = {}
        if self.has("power_up"):
            for r in self.power_up():
                if not required_power_up(r):
                    out.setdefault(r.transition.rsplit(" ", 1)[0], []).append(r)
        if self.has("tolerance"):
            for r in self.tolerance():
                out.setdefault(f"VDDIO {r.mode:g} V, VDD {r.vdd:g} V", []).append(r)
        if self.has("levels"):
            # the held states at the VDDIO tolerances: reported, as the tolerances are
            for r in self.levels():
                out.setdefault(f"VDDIO {r.mode:g} V, held", []).append(r)
        return out

    @stage
    def order_plan(self):
        """The held-state bench at one point, every transition, on the
        extracted netlist with its elements in another order and its inner
        nets renumbered (pex.shuffled, seed ORDER_SEED)."""
        nl = pex.shuffled(self.pex(), ORDER_SEED, self.dir("order") / f"{self.cell}_shuffled.spice")
        return held.plan_held(self.cell, nl, [self.order_point()], sweep="order")

    @stage
    def order(self):
        """ngspice must reach the same figures whatever order kpex writes:
        the differences between the bench's runs at the order point and
        the same runs on the shuffled netlist (order_plan), [] if none
        (held.disagreements).  Run by `make`; CI reads the verdict its
        record holds."""
        if self.sweeps == "check":
            return self.recorded_verdicts().get("order", ["no verdict of the order sweep in the record"])
        point = self.order_point()
        base = {(r.transition, r.load): r for r in self.held() if (r.mode, r.corner, r.temp) == point}
        runs = held.execute(self.order_plan(), self.dir("order"), f"{self.cell}{self.tag} order")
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
        """The figures of the runs simulated, written to build/<cell>/figures/,
        and what differs from the reference (the committed figures.json in
        the cell's folder): all of them after `make`'s full sweeps; in CI
        those of the fixed list, each within the committed tolerance, and
        every run a committed figure names must be a run of its sweep."""
        regen = figures.collect(self.stress()["runs"], self.gated())
        regen.update(figures.collect_reported(self.reported()))
        regen.update(figures.collect_stops(self.results_by_run().values()))
        if self.has("codes"):
            regen.update(figures.collect_codes(self.codes(), spreads=self.sweeps == "run"))
        if self.has("levels"):
            regen.update(figures.collect_levels(self.mod, list(self.held()) + list(self.levels()), held.mode_of))
        diff = []
        if self.has("dc_sweep"):
            try:
                regen.update(dcsweep.collect(self.mod, self.dc_sweep()))
            except dcsweep.SweepError as e:
                diff.append(f"DC sweep: {e}")
        if self.has("rate"):
            # a rate is its bit time where the toggle passes there and fails
            # 1 ps under (CI: the committed bit time proven by its two runs)
            for f in self.rate().values():
                bad = f.failures()
                diff += [f"{rate.key(self.mod, f.point)}: {x}" for x in bad]
                if not bad:
                    regen.update(rate.figure(self.mod, f))
        if hasattr(self.mod, "slot_place"):
            at = self.mod.slot_place(report._area(self.layout(), self.cell)[0])
            under = floorplan.under_rails(self.layout(), self.cell, at)
            regen["floorplan under rails"] = figures.figure(sum(under.values()), "um2")
            regen["floorplan outside the slot"] = figures.figure(
                floorplan.outside(self.layout(), self.cell, at), "um2")
            # a MIM's plates on a rail of its own net: allowed, reported (a
            # cell with none has no such figure)
            mim = floorplan.mim_on_rails(self.layout(), self.cell, at)
            if mim > 0:
                regen[floorplan.MIM_KEY] = figures.figure(mim, "um2")
        if self.sweeps == "check":
            ref = self.reference_figures()
            by_run = self.results_by_run()
            for k, f in ref.items():
                if k.startswith("spread "):
                    again = figures.spread_of(f, by_run)
                    if again is not None:
                        regen[k] = again
            diff += [f"{k}: names the run {r}, which is not a run of its sweep" for k, r in
                     self.pointers_outside(ref)]
            # a stress or forward maximum is the worst over every run; over
            # the fixed list only the runs the reference names count
            regen = {k: v for k, v in regen.items() if k in ref or not k.startswith(("stress ", "forward "))}
            diff += figures.compare(ref, regen, partial=True)
        else:
            try:
                diff += figures.compare(figures.read(self.figures_path), regen)
            except ValueError as e:
                diff.append(str(e))
        out = figures.write(regen, self.dir("figures") / "figures.json")
        return dict(regenerated=regen, path=out, diff=diff)

    def pointers_outside(self, figs):
        """[(figure, run)] of every run a figure names that no sweep plans
        (a data rate: its runs are those at its bit time and 1 ps under)."""
        planned = {p.run for ps in self.plans().values() for p in ps}
        planned |= {r for pt, b in self.rate_bits(figs).items() for r in rate.runs_of(pt, b)}
        if self.has("dc_sweep"):
            planned |= {f"{dcsweep.SWEEP}/{dcsweep.run_name(c, t)}" for c, t in dcsweep.points()}
        return [(k, r) for k, f in figs.items() for r in figures.runs_of(f) if r not in planned]

    def remeasure_plan(self, figs):
        """{run: [(measure, figure key, unit)]} of every figure with a run
        and a measure: what the independent deck measures of each run,
        in figure-key order (so the deck of a run is the same text in
        `make` and in CI)."""
        todo = {}
        for k in sorted(figs):
            f = figs[k]
            if "measure" in f and not figures.derived(k):
                todo.setdefault(figures.runs_of(f)[0], []).append(
                    (tuple(f["measure"]), k, figures.UNITS[f["unit"]][0]))
        return todo

    def remeasure_decks(self, figs):
        """{run: the independent deck's text} of remeasure_plan(figs) (no
        simulation): the sweep the record keys as 'remeasure'."""
        planned = {p.run: p for ps in self.plans().values() for p in ps}
        return {run: remeasure.deck(planned[run].case, [m for m, _, _ in items])
                for run, items in self.remeasure_plan(figs).items() if run in planned}

    @stage
    def remeasure(self):
        """Every figure of every run simulated, re-measured by the
        independent deck: frast.agreement rows, each naming its deck's log
        and measure (agreement.disagreement judges them).  The measures of
        a run are those the figures (the regenerated ones after `make`,
        the reference's in CI) name for it."""
        figs = self.figures()["regenerated"] if self.sweeps == "run" else self.reference_figures()
        by_run = self.results_by_run()
        todo = [(by_run[run], items) for run, items in self.remeasure_plan(figs).items() if run in by_run]

        def one(item):
            r, items = item
            log, vals = remeasure.run(r.case, [m for m, _, _ in items], self.dir("remeasure") / r.case.parent.name)
            return [agreement.Row(k, held.value_of(r, m), x, u, log, remeasure.measure_name(i), "held")
                    for i, ((m, k, u), x) in enumerate(zip(items, vals))]
        return sorted((row for rows in runner.fanout(one, todo) for row in rows), key=lambda r: r.key)

    # ---- the record: every sweep's decks, keyed ---------------------------

    @stage
    def record(self):
        """{sweep: record.sweep()} of every sweep's decks, written anew
        (nothing simulated): the benches' groups (one deck a group), the
        order sweep's, and the independent deck of every figure's run (of
        the regenerated figures after `make`, the reference's in CI)."""
        decks = {name: {g: held.group_deck(ms) for g, ms in held.groups(ps).items()}
                 for name, ps in {**self.plans(), "order": self.order_plan()}.items()}
        figs = self.figures()["regenerated"] if self.sweeps == "run" else self.reference_figures()
        decks["remeasure"] = self.remeasure_decks(figs)
        if self.has("rate"):
            # the data rate's runs its figures name (the bisection's others
            # lead to them): the bench's decks and the independent deck's
            runs = [rate.plan(self.cell, self.pex(), pt, bit) for pt, b in self.rate_bits(figs).items()
                    for bit in (b, b - rate.UNDER)]
            decks["rate"] = {p.name: p.deck for p in runs}
            decks["rate_remeasure"] = {p.name: rate_deck.deck(p.case) for p in runs}
        return {name: recordmod.sweep(d) for name, d in decks.items()}

    def recorded(self):
        """The committed record (record.json in the cell's folder)."""
        return recordmod.read(self.record_path)

    def recorded_verdicts(self):
        return self.recorded()["verdicts"]

    @stage
    def keys(self):
        """CI: what differs between the committed record and the decks
        written anew (record.differences), and the figures' key against the
        record's; every verdict the record holds must be a pass.  [] if
        nothing."""
        try:
            committed = self.recorded()
        except recordmod.RecordError as e:
            return [str(e)]
        out = recordmod.differences(committed["sweeps"], self.record())
        try:
            if figures.read_key(self.figures_path) != committed["key"]:
                out.append(f"{self.figures_path.name} carries another key than "
                           f"{recordmod.RECORD}; {recordmod.COMMAND}")
        except ValueError as e:
            out.append(str(e))
        for sweep, fails in committed["verdicts"].items():
            out += [f"the record's {sweep} sweep failed: {x}" for x in fails]
        return out

    def verdicts(self):
        """{sweep: [failure]} of what `make` ran that CI does not simulate
        again: each run's levels and settled start, the shuffled order, the
        independent deck's agreement."""
        out = {name: [f"{where(h)}: {x}" for h in self.results.get(name, []) for x in h.failures]
               for name in self.plans()}
        out["order"] = list(self.order())
        out["remeasure"] = agreement.failures(self.remeasure())
        if self.has("rate"):
            out["rate"] = [x for f in self.rate().values() for x in f.failures()]
            out["rate_remeasure"] = agreement.failures(self.rate_remeasure())
        return out

    def write_record(self):
        """`make`: the figures (carrying the record's key) and record.json
        written into the cell's folder, from this run's full sweeps."""
        if self.sweeps != "run":
            raise RuntimeError("only a run of every sweep (sweeps='run') writes a record")
        sweeps = self.record()
        recordmod.write(sweeps, self.verdicts(), self.record_path)
        figures.write(self.figures()["regenerated"], self.figures_path, recordmod.key(sweeps))
        return [self.figures_path.name, self.record_path.name]

    def unmet_problems(self, path):
        """The cell's rows of the unmet list at path against its figures:
        the stress and forward-bias misses (limits by the key's first word)
        and the misses of the cell's own gates (each with its limit)."""
        regen = self.figures()["regenerated"]
        if self.sweeps == "check":
            # the figures CI did not simulate are the reference's
            regen = {**self.reference_figures(), **regen}
        gates = self.gates(regen)
        # a gated figure that is no finite number in the gate's unit (or a
        # limit that is none) cannot be judged: a problem, never a pass
        bad = {k for k, (lim, unit) in gates.items() if k in regen
               and not (_finite(regen[k].get("value")) and _finite(lim) and regen[k].get("unit") == unit)}
        garbled = [f"{self.cell}: {k}: gated at {gates[k][0]!r} {gates[k][1]}, but its figure is "
                   f"{regen[k].get('value')!r} {regen[k].get('unit')!r}" for k in sorted(bad)]
        misses = self.stress()["misses"] + [k for k, (lim, _) in gates.items()
                                            if k in regen and k not in bad and regen[k]["value"] > lim]
        # a run ngspice gave up on is a miss until it reaches its end
        misses += [k for k in regen if k.startswith("stop ")]
        default = unmet.limit_target()

        def target(k):
            if k.startswith("stop "):
                return STOP_TARGET
            return f"<= {gates[k][0]:g} {gates[k][1]}" if k in gates else default(k)
        # a gate whose figure nothing measured cannot pass
        unmeasured = [f"{self.cell}: {k}: gated, but no figure measures it" for k in sorted(gates) if k not in regen]
        if garbled:
            return unmeasured + garbled
        return unmeasured + unmet.check(self.cell, regen, misses, path=path, target=target)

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
        out += [f"DC sweep: {x}" for d in r.get("dc_sweep", []) for x in d.failures]
        out += agreement.failures(r.get("dc_remeasure", []))
        for name in SWEEP_PLANS:
            for h in r.get(name, []):
                out += [f"{SWEEP_WHAT[name]} {where(h)}: {x}" for x in h.failures]
        out += [f"shuffled netlist: {x}" for x in r.get("order", [])]
        out += [f"sweep record: {x}" for x in r.get("keys", [])]
        out += [f"derivation differs from the committed files: {x}" for x in r.get("derivation", [])]
        if "stress" in r:
            out += [f"oxide stress above the limit: {x}" for x in r["stress"]["oxide"]]
        if "figures" in r and self.sweeps == "check":
            # after `make`'s full sweeps a changed figure is written, not a miss
            out += [f"figures: {x}" for x in r["figures"]["diff"]]
        out += agreement.failures(r.get("remeasure", []))
        out += [f"data rate: {x}" for f in r.get("rate", {}).values() for x in f.failures()]
        out += agreement.failures(r.get("rate_remeasure", []))
        out += [f"unmet list: {x}" for x in r.get("unmet", [])]
        out += [f"damage not caught: {n}" for n, caught in r.get("damages", {}).items()
                if not caught and not n.startswith("control")]
        out += [f"damage control fails: {n}" for n, ok in r.get("damages", {}).items()
                if n.startswith("control") and not ok]
        return out

    def recommit(self):
        """Copy the regenerated LEF (and a derivation's files) into the
        cell's folder; returns the stages to run again.  (Figures and the
        record are written by every `make`: write_record.)"""
        shutil.copyfile(self.lef()["lef"], cells.lef(self.cell))
        done = ["lef"]
        if self.has("derivation"):
            d = importlib.import_module(self.mod.DERIVATION)
            for name in d.FILES:
                shutil.copyfile(self.dir("derivation") / name, cells.folder(self.cell) / name)
            done.append("derivation")
        return done


def array_lvs(cell, gds, top, run_dir, netlist=None):
    """The abutment array, flat, against its hand-written netlist (or
    `netlist`, a damaged copy) expanded flat.  The kit's deck runs in its
    strict port mode (flag_missing_ports): every top-level pin of the netlist
    must lie on the layout net of its own name, so nets that only trade
    names fail too."""
    run_dir = Path(run_dir)
    flat = build.signoff_copy(gds, top, run_dir / "signoff" / f"{top}.gds")
    sch = cells.write_flat(top, run_dir / "signoff" / f"{top}.cdl",
                           netlist or cells.array_schematic(cell, ARRAY_COUNT))
    return lvs.run(flat, sch, top, run_dir)[0]


def damage_cases(st):
    """{name: caught} for every damaged copy of st's cell.  Names starting with
    'control' are undamaged controls, which must pass (True)."""
    d = st.dir("damage")
    gds, cell, sch = st.signoff_gds(), st.cell, st.flat_schematic()
    limit = spec.value("stress.limit")

    def lvs_catches(path, tag, schematic=None):
        """LVS as the lvs stage runs it: a mismatch or a misnamed net."""
        ok, _ = lvs.run(path, schematic or sch, cell, d / tag)
        return not ok or bool(lvs.misnamed(d / tag, path))

    def drc_catches(path, tag, rules=("M1.b", "M1.e")):
        # caught only if the rule the damage breaks is among those flagged
        return any(r in drc.run(path, cell, d / tag)[0] for r in rules)

    def array_lvs_catches(path, tag):
        arr, top = build.build_array(cell, path, d / tag, ARRAY_COUNT)
        return not array_lvs(cell, arr, top, d / tag / "lvs")

    def ports_caught(a, b):
        """The schematic's copy with ports a and b swapped in its .SUBCKT
        line, the layout untouched: the array, built and compared as the
        lvs_array stage does from that copy and a copy of the array netlist
        beside it (which instantiates the cell by position), must fail.
        The cell's own LVS would not see it: the kit's deck pairs the top
        circuit's pins by name, whatever their order."""
        root = d / "ports"
        damage.swapped_ports(st.schematic, cell, root / st.schematic.name, a, b)
        net = root / cells.array_schematic(cell, ARRAY_COUNT).name
        shutil.copyfile(cells.array_schematic(cell, ARRAY_COUNT), net)
        arr, top = build.build_array(cell, gds, root / "array", ARRAY_COUNT, netlist=net)
        return not array_lvs(cell, arr, top, root / "lvs", netlist=net)

    def unmet_catches(tag, **edits):
        path = damage.unmet_copy(st.unmet_list, d / tag / "UNMET.md", **edits)
        return bool(st.unmet_problems(path))

    def scaled_devices(tag, factor):
        """Every device's width times factor in layout and schematic alike;
        nothing re-committed.  The copy must still pass LVS (it is a
        consistent design); then the runs of its worst figures (the fixed
        list, as CI runs it) are held against the undamaged cell's figures
        (damage_reference): True if they differ."""
        # the devices each module lets this damage narrow (NARROWED), in the
        # cell and in every subcell it is composed of
        mods = {c: damage.module_copy(c, lambda m: damage.narrower(m, factor), tag)
                for c in (cell, *getattr(st.mod, "SUBCELLS", ()))}
        stack = {n for m in mods.values() for n in getattr(m, "NARROWED", ())}
        root = d / tag
        root.mkdir(parents=True, exist_ok=True)
        nsch = damage.scaled_widths(sch, root / f"{cell}.cdl", factor, stack)
        v = Stages(cell, mod=mods[cell], schematic=nsch, root=root, overrides=mods, sweeps="check",
                   reference=st.damage_reference(), copy_of=st)
        if not v.lvs()["match"]:
            raise RuntimeError(f"the {tag} copy of {cell} fails LVS against its own schematic; "
                               f"see {root / 'lvs'}")
        st.copies[tag] = v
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
        v = Stages(cell, mod=mod, root=d / "limit", sweeps=st.sweeps, reference=st.damage_reference(),
                   unmet_list=damage.unmet_copy(st.unmet_list, d / "limit" / "UNMET.md", drop=rows))
        v.results["held"] = runs             # the same simulations: only the verdict differs
        for name in ("codes", "rate", "power_up", "tolerance", "plans", "layout"):
            if name == "plans" or name == "layout" or st.has(name):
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
    # every cell, whatever its DAMAGE says: damages LVS alone must catch,
    # each just past the kit's LVS setup (damage.LVS_RELATIVE), and the
    # control just inside it
    a, b = damage.swap_pair(st.mod, cells.ports(cell, st.schematic))
    inside, past = 1 + damage.LVS_RELATIVE / 2, 1 - 2 * damage.LVS_RELATIVE
    cases.update({
        "the longest gate one drawing-grid step shorter in the layout (LVS)":
            lambda: lvs_catches(damage.shorter_gate(gds, cell, d / "shorter.gds"), "shorter"),
        "the schematic's longest l times (1 - 2e-6), just past KLayout's 1e-6 (LVS)":
            lambda: lvs_catches(gds, "l_past", damage.scaled_length(sch, d / "l_past" / sch.name, past)),
        "control: the schematic's longest l times (1 + 0.5e-6), within KLayout's 1e-6, passes LVS":
            lambda: not lvs_catches(gds, "l_inside", damage.scaled_length(sch, d / "l_inside" / sch.name,
                                                                          inside)),
        f"ports {a} and {b} swapped in the schematic's .SUBCKT line (array LVS)": lambda: ports_caught(a, b),
    })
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
        # first in the fan-out: the copies that extract and simulate again
        # are the longest chain of the cell's damages, so they take a thread
        # at once rather than after the LVS runs queued before them
        held_cases = held_damage_cases(st, d, scaled_devices, limit_in_cell_file, unmet_catches)
        cases = {**held_cases, **cases}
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
    # a row that names a run: its pointer moved to another run of the cell's
    # sweeps, its value left as it is
    run_row = next((r for r in unmet.rows(st.unmet_list) if r.key.startswith(f"{cell}: ")
                    and unmet.pointer(r.measured)), None)
    if run_row:
        def other_run():
            named = unmet.pointer(run_row.measured)
            other = next(p.run for ps in st.plans().values() for p in ps
                         if unmet.run_pointer([p.run]) != named)
            return unmet_catches("row_run", edit=lambda l: l.replace(named, unmet.run_pointer([other]))
                                 if f"`{run_row.key}`" in l else l)
        cases["UNMET.md row naming another run than its figure's (unmet check)"] = other_run
    return cases


def remeasure_other_corner(st, d):
    """The independent deck must see the run it is given: the slowest
    edge's case of every run simulated (a cell without edges, a generator:
    the run drawing the most static current from IOVDD), re-measured at
    another corner (the fast one, or the slow one for a run at the fast
    corner), must disagree with the bench, as agreement.disagreement judges
    the deck's log (a deck that gives no value raises: it does not count as
    caught)."""
    runs = list(st.results_by_run().values())
    timed = [x for x in runs if getattr(x, "delay", None)]
    if timed:
        r = max(timed, key=lambda x: x.delay)
        what, key, bench, unit = ("delay",), figures.edge_key("delay", r), r.delay, "s"
    else:
        r = max((x for x in runs if getattr(x, "leakage", None) is not None), key=lambda x: x.leakage)
        what, key, bench, unit = ("leakage",), figures.state_key("leakage", r), r.leakage, "a"
    corners = spec.value("pvt.mos_corners")
    fast = [c for c in corners if c.endswith("ff")][0]
    other = fast if r.corner != fast else [c for c in corners if c.endswith("ss")][0]
    case = damage.text_copy(r.case, d / "other_corner" / "case.json", f'"corner": "{r.corner}"',
                            f'"corner": "{other}"')
    log, [x] = remeasure.run(case, [what], d / "other_corner")
    row = agreement.Row(key, bench, x, unit, log, remeasure.measure_name(0), "held")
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

    def __init__(self, name, stages=None, root=None, unmet_list=None, quick=False, mod=None, sweeps="check"):
        kit.check()
        super().__init__(root or runner.BUILD / name)
        self.cell = name
        self.mod = mod or assemblies.module(name)
        self.tag = "" if root is None else f" ({self.root.name})"
        self.sweeps = sweeps
        self.stages = stages or Session(sweeps).stage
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

    def write_record(self):
        """`make`: the assembly's figures and record into its folder (its
        module's write_record)."""
        return self.mod.write_record(self)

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
    every step that reads them: the main job's (sweeps "run": every sweep
    simulated, figures and records written) or a test session's ("check":
    the sweeps' keys held to the records, the fixed list simulated)."""

    def __init__(self, sweeps="check"):
        if sweeps not in SWEEP_MODES:
            raise ValueError(f"sweeps must be one of {SWEEP_MODES}, not {sweeps!r}")
        self.objects = {}
        self.sweeps = sweeps

    def stage(self, cell):
        if cell not in self.objects:
            self.objects[cell] = Stages(cell, sweeps=self.sweeps)
        return self.objects[cell]

    def assembly(self, name):
        if name not in self.objects:
            self.objects[name] = Assembly(name, stages=self.stage, sweeps=self.sweeps)
        return self.objects[name]

    def get(self, name):
        return self.assembly(name) if name in assemblies.names() else self.stage(name)


USAGE = "usage: python3 -m frast.flow [-h | --help] [--recommit] [CELL | ASSEMBLY ...]"
HELP = ("-h", "--help")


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


def help_text():
    """What --help (-h) prints: the usage, what each argument means, and the
    cells and assemblies a run may name."""
    return (f"{USAGE}\n\n"
            "Build and sign off the cells and assemblies named (every one without a name),\n"
            "run every sweep, write each one's figures, record and report.\n\n"
            "  --recommit   copy the regenerated LEF and a derivation's files into the\n"
            "               cell's (assembly's) folder after the run\n"
            "  -h, --help   print this and exit\n\n"
            f"cells: {', '.join(cells.names())}\n"
            f"assemblies: {', '.join(assemblies.names())}\n")


def main(argv):
    if any(a in HELP for a in argv):
        print(help_text(), end="", flush=True)
        return 0
    try:
        recommit, names = parse(argv)
    except UsageError as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        return 2
    t0 = time.monotonic()
    try:
        kit.check()
        session = Session(sweeps="run")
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
            if getattr(o.mod, "HELD", None) or hasattr(o.mod, "write_record"):
                # every sweep ran: its figures and keys into the cell's (assembly's) folder
                print(f"[{o.cell}] wrote {' and '.join(o.write_record())}"
                      + (f" ({len(o.results['figures']['diff'])} figures changed)" if "figures" in o.results else ""))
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
    print(f"[cost] {cost.write(time.monotonic() - t0, job='make')}")
    print(Path(unmet.LIST).read_text())
    for b in bad:
        print("FAIL", b)
    print("frast: " + ("all cells signed off" if not bad else f"{len(bad)} failure(s)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
