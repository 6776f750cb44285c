"""The main job: build and sign off every cell, with a report.

    python -m frast.flow [CELL ...]

Each stage runs in build/<cell>/<stage>/, prints its verdict and time, and
the report goes to reports/<cell>.md.  The tests (tests/) drive the same
Stages object, so what CI checks is exactly what this job does.
"""
import functools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, cells, damage, kit, report, runner, unmet
from .signoff import drc, lef, lvs, pex, sim, unique

REPO = Path(__file__).resolve().parent.parent
ARRAY_COUNT = 3


def jobs():
    """Worker threads for parallel tool runs: the cores less one."""
    return max(1, (os.cpu_count() or 2) - 1)


def stress_verdict(cell, worst, limit, unmet_list=unmet.LIST):
    """worst: {(device, pair): (volts, mode, corner)}.  An oxide pair above the
    limit fails; any other pair above it must have its row in the unmet list
    (and a row whose pair is within the limit is stale)."""
    oxide = [f"{d} {p} {v:.3f} V ({m:g} V, {c})" for (d, p), (v, m, c) in worst.items()
             if p in sim.OXIDE and v > limit]
    missed = [unmet.key(cell, "stress", d, p) for (d, p), (v, _, _) in worst.items()
              if p not in sim.OXIDE and v > limit]
    return dict(worst=worst, oxide=oxide, unmet=unmet.reconcile(cell, "stress", missed, unmet_list))


def stage(fn):
    """Run a stage once per Stages object; record and print its time."""
    @functools.wraps(fn)
    def wrapper(self):
        if fn.__name__ not in self.results:
            t0 = time.monotonic()
            print(f"[{self.cell}] {fn.__name__} ...", flush=True)
            self.results[fn.__name__] = fn(self)
            self.times[fn.__name__] = time.monotonic() - t0
            print(f"[{self.cell}] {fn.__name__} done in {self.times[fn.__name__]:.1f} s", flush=True)
        return self.results[fn.__name__]
    return wrapper


class Stages:
    array_count = ARRAY_COUNT

    def __init__(self, cell):
        kit.check()
        self.cell = cell
        self.mod = cells.module(cell)
        self.results, self.times = {}, {}

    def dir(self, name):
        return runner.run_dir(self.cell, name)

    @stage
    def layout(self):
        return build.build(self.cell)

    @stage
    def drc(self):
        return drc.run(self.layout(), self.cell, self.dir("drc"))[0]

    @stage
    def drc_array(self):
        gds, top = build.build_array(self.cell, ARRAY_COUNT)
        return drc.run(gds, top, self.dir("drc_array"))[0]

    @stage
    def lvs(self):
        return lvs.run(self.layout(), cells.schematic(self.cell), self.cell, self.dir("lvs"))[0]

    @stage
    def pex(self):
        return pex.run(self.layout(), cells.schematic(self.cell), self.cell, self.dir("pex"))[0]

    @stage
    def sims(self):
        netlist = self.pex()
        runs = [(m, c) for m in sorted(self.mod.LEVELS, reverse=True) for c in self.mod.CORNERS]

        def one(mc):
            m, c = mc
            return sim.run(self.cell, netlist, m, c, self.dir(f"sim_{m:g}V_{c}"))
        with ThreadPoolExecutor(min(jobs(), len(runs))) as ex:
            return {mc: r for mc, r in zip(runs, ex.map(one, runs))}

    @stage
    def stress(self):
        """Worst of every pair over all runs; oxide misses, and the unmet-list
        problems (missed figures not listed, stale rows)."""
        worst = {}
        for (m, c), r in self.sims().items():
            for dev, pairs in r.stress.items():
                for p, v in pairs.items():
                    if v > worst.get((dev, p), (0,))[0]:
                        worst[(dev, p)] = (v, m, c)
        return stress_verdict(self.cell, worst, self.mod.STRESS_LIMIT)

    @stage
    def lef(self):
        out = lef.write(self.layout(), self.cell, self.dir("lef"))
        committed = cells.HERE / f"{self.cell}.lef"
        diff = lef.compare(committed, out) if committed.is_file() else [f"no committed {committed.name}"]
        return dict(lef=out, diff=diff, pins=lef.check_pins_on_shapes(committed, self.layout(), self.cell))

    @stage
    def unique(self):
        found, compared = unique.find_equal(self.layout(), self.cell)
        return dict(equal=found, compared=compared)

    @stage
    def damages(self):
        """Each damaged copy and whether its step caught it."""
        d = self.dir("damage")
        gds, cell, sch = self.layout(), self.cell, cells.schematic(self.cell)

        def lvs_catches(path, tag):
            return not lvs.run(path, sch, cell, d / tag)[0]

        def drc_catches(path, tag, rules=("M1.b", "M1.e")):
            # caught only if the rule the damage breaks is among those flagged
            return any(r in drc.run(path, cell, d / tag)[0] for r in rules)

        cases = {
            # the control: flattening alone must not break LVS, or every
            # LVS catch below would prove nothing
            "control: flattened, undamaged copy passes LVS":
                lambda: not lvs_catches(damage.flat_copy(gds, cell, d / "flat.gds"), "flat"),
            "Metal1 spacing below M1.b (DRC)":
                lambda: drc_catches(damage.metal1_spacing(gds, cell, d / "m1_space.gds"), "m1_space"),
            "only contact of a VG2 gate finger removed (LVS)":
                lambda: lvs_catches(damage.remove_gate_contact(gds, cell, d / "vg2_cont.gds"), "vg2_cont"),
            "MN2 gate cut from V09 (LVS)":
                lambda: lvs_catches(damage.cut_metal1(gds, cell, d / "v09_cut.gds"), "v09_cut"),
            "VG1 and VG4 swapped (LVS)":
                lambda: lvs_catches(damage.swap_labels(gds, cell, d / "swap.gds"), "swap"),
            "inner node NP cut (LVS)":
                lambda: lvs_catches(damage.cut_between_wells(gds, cell, d / "np_cut.gds"), "np_cut"),
            "LEF pin VG1 moved off its shape (LEF check)":
                lambda: bool(lef.check_pins_on_shapes(
                    lef.damage_move_pin(cells.HERE / f"{cell}.lef", d / "moved.lef", "VG1", 1.0, 0.0),
                    gds, cell)),
        }
        with ThreadPoolExecutor(jobs()) as ex:
            futs = {name: ex.submit(fn) for name, fn in cases.items()}
            return {name: f.result() for name, f in futs.items()}

    def all(self):
        for s in ("drc", "drc_array", "lvs", "lef", "unique", "sims", "stress", "damages"):
            getattr(self, s)()
        return self

    def failures(self):
        """Every miss of every stage that has run, as text; empty is green."""
        r, out = self.results, []
        if r.get("drc"):
            out.append(f"DRC: {r['drc']}")
        if r.get("drc_array"):
            out.append(f"DRC of the {ARRAY_COUNT}-slice array: {r['drc_array']}")
        if r.get("lvs") is False:
            out.append("LVS: netlists do not match")
        if "lef" in r:
            out += [f"LEF differs from the committed one: {x}" for x in r["lef"]["diff"]]
            out += [f"LEF pin: {x}" for x in r["lef"]["pins"]]
        if r.get("unique", {}).get("equal"):
            out.append(f"equal to kit cell(s): {r['unique']['equal']}")
        for (m, c), s in r.get("sims", {}).items():
            out += [f"sim {m:g} V {c}: {x}" for x in s.failures]
        if "stress" in r:
            out += [f"oxide stress above the limit: {x}" for x in r["stress"]["oxide"]]
            out += r["stress"]["unmet"]
        out += [f"damage not caught: {n}" for n, caught in r.get("damages", {}).items() if not caught]
        return out


def main(argv):
    names = argv or list(cells.NAMES)
    try:
        kit.check()
        bad = []
        for name in names:
            st = Stages(name).all()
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
