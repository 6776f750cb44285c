"""A generator's DC sweep: its output over VDDIO (spec [vg2]).

A cell whose module declares DC_SWEEP = {"pin": ..., "supply": ...,
"currents": (...)} (frast_vg2det: VG2 over IOVDD) is swept post-layout:
its extracted netlist at every MOS corner and temperature, the supply swept
over spec.vg2_sweep() by one ngspice .dc each point (corner, temperature),
the core supply at its level, the output on its light load.  The operating
point at the sweep's first value starts beside the one without the isolated
wells' diodes (sim.op_hint: with them ngspice can land on a false one).

Figures (figures()): the output's largest distance from the module's target
(target(pin, None, vddio, vdd)) over every point, gated at levels.tolerance
by the cell's gates(); and, per VDDIO mode, the largest static current drawn
from each supply over the mode's band (the mode supply.tolerance either side),
reported.  dc_deck.py re-measures each run with its own plain deck.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, figures, kit, runner, spec
from . import sim

SWEEP = "dc_sweep"


class SweepError(ValueError):
    pass


@dataclass
class DcResult:
    corner: str
    temp: float
    vddio: list = field(default_factory=list)        # V, the swept supply
    level: list = field(default_factory=list)        # V, the output at each point
    currents: dict = field(default_factory=dict)     # supply -> [A drawn from it]
    failures: list = field(default_factory=list)
    run: str = None                                  # dc_sweep/<corner>_<temp>C
    deck: Path = None
    stopped: float = None                            # as a transient's (flow.results_by_run): a .dc
                                                     # that stops short is a failure above instead

    def where(self):
        return f"{self.corner}, {self.temp:g} C"


def points():
    """(corner, temperature) of every run."""
    return [(c, t) for c in spec.value("pvt.mos_corners") for t in spec.value("pvt.temperatures")]


def run_name(corner, temp):
    return f"{corner}_{temp:g}C"


def sweep_line(source):
    """The .dc statement over spec.vg2_sweep(): its first value, last value
    and step."""
    pts = spec.vg2_sweep()
    step = round(pts[1] - pts[0], 6)
    return f"dc V{source} {pts[0]:g} {pts[-1]:g} {step:g}"


def deck(cell, netlist, corner, temp, out_file="dc.txt"):
    """The sweep's deck: the bench's head (the extracted cell flattened, its
    supplies, the light load) with the swept supply at the sweep's first
    value, and the .dc over the sweep."""
    mod = cells.module(cell)
    sw = mod.DC_SWEEP
    first = spec.vg2_sweep()[0]
    lines = sim.deck_head(cell, netlist, first, corner, temp, f"DC sweep of {sw['pin']}")
    probes = [f"v({sw['supply'].lower()})", f"v({sw['pin'].lower()})"] + [f"i(v{s.lower()})" for s in sw["currents"]]
    lines += [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", sweep_line(sw["supply"]),
              f"wrdata {out_file} " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(cell, wave, res):
    """Fill res from the sweep's data; every point of spec.vg2_sweep() must
    be there, in order, each value a finite number (else a failure)."""
    sw = cells.module(cell).DC_SWEEP
    pts = spec.vg2_sweep()
    try:
        vio = wave[f"v({sw['supply'].lower()})"]
        lv = wave[f"v({sw['pin'].lower()})"]
        cur = {s: -wave[f"i(v{s.lower()})"] for s in sw["currents"]}
    except KeyError as e:
        res.failures.append(f"{res.where()}: the sweep wrote no {e}")
        return res
    if len(vio) != len(pts) or np.max(np.abs(vio - np.array(pts))) > 1e-6:
        res.failures.append(f"{res.where()}: the sweep ran {len(vio)} points, not the {len(pts)} of "
                            f"spec.vg2_sweep()")
        return res
    arrays = [lv, *cur.values()]
    if not all(np.all(np.isfinite(a)) for a in arrays):
        res.failures.append(f"{res.where()}: a value of the sweep is no number")
        return res
    res.vddio, res.level = [float(x) for x in vio], [float(x) for x in lv]
    res.currents = {s: [float(x) for x in a] for s, a in cur.items()}
    return res


def run(cell, netlist, corner, temp, run_dir):
    """One run: the sweep at a corner and temperature, simulated."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    res = DcResult(corner, temp, run=f"{SWEEP}/{run_name(corner, temp)}")
    text = deck(cell, netlist, corner, temp)
    hint = sim.op_hint(text, run_dir)
    if hint:
        text = text.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
    res.deck = run_dir / "dc.spice"
    res.deck.write_text(text)
    out = run_dir / "dc.txt"
    out.unlink(missing_ok=True)
    r = runner.run(["ngspice", "-b", "dc.spice"], run_dir, "ngspice.log")
    if not out.is_file():
        res.failures.append(f"{res.where()}: ngspice wrote no sweep (exit {r.returncode}); see {r.log}")
        return res
    read(cell, sim.read_wrdata(out), res)
    out.unlink()
    return res


def run_all(cell, netlist, root):
    """Every run (points()), in the one pool."""
    return runner.fanout(lambda p: run(cell, netlist, *p, Path(root) / run_name(*p)), points())


def distances(mod, res, vdd=None):
    """|level - target| at each point of one run."""
    vdd = spec.value("supply.vdd") if vdd is None else vdd
    pin = mod.DC_SWEEP["pin"]
    return [abs(v - mod.target(pin, None, x, vdd)) for x, v in zip(res.vddio, res.level)]


def worst_key(mod):
    return f"dc sweep {mod.DC_SWEEP['pin']}: worst |{mod.DC_SWEEP['pin']} - target|"


def current_key(supply, mode):
    return f"dc sweep current {supply} {mode:g}V"


def band(mode):
    """(lo, hi) V of a VDDIO mode's band: supply.tolerance either side."""
    tol = spec.value("supply.tolerance")
    return round(mode * (1 - tol), 6), round(mode * (1 + tol), 6)


def run_worst(mod, res):
    """(distance, VDDIO) of one run's largest distance from the target."""
    d = distances(mod, res)
    i = int(np.argmax(d))
    return d[i], res.vddio[i]


def run_currents(res, supply, mode):
    """The largest current drawn from supply over a mode's band (A) in one run."""
    lo, hi = band(mode)
    vals = [i for x, i in zip(res.vddio, res.currents[supply]) if lo - 1e-9 <= x <= hi + 1e-9]
    if not vals:
        raise SweepError(f"{res.where()}: no point of the sweep in the {mode:g} V band {lo}..{hi} V")
    return max(vals)


def collect(mod, results):
    """The sweep's figures: the worst distance over every run (gated by the
    cell) and, per mode and supply, the largest static current (reported),
    each naming its run.  A run with a failure, a value that is no number or
    no run at all cannot give a figure: SweepError."""
    if not results:
        raise SweepError("no run of the DC sweep")
    bad = [x for r in results for x in r.failures]
    if bad:
        raise SweepError("; ".join(bad))
    out = {}
    best = None
    for r in results:
        d, _ = run_worst(mod, r)
        if not math.isfinite(d):
            raise SweepError(f"{r.where()}: its worst distance is {d!r}")
        if best is None or d > best[0]:
            best = (d, r)
    out[worst_key(mod)] = figures.figure(best[0], "V", best[1].run)
    for supply in mod.DC_SWEEP["currents"]:
        for mode in spec.value("supply.vddio_modes"):
            i, r = max(((run_currents(r, supply, mode), r) for r in results), key=lambda x: x[0])
            out[current_key(supply, mode)] = figures.figure(i, "uA", r.run)
    return out
