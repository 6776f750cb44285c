"""The data rate as the mission defines it (spec [rate]): the highest toggle
rate at which PAD reaches 10 % to 90 % within half a bit, one bit per half
period of the toggle.

A toggle run (toggle()) starts in the stage's code state that holds PAD low,
from its operating point, held bench.lead_steps steps (a settled state), then
drives PAD up and down, one state a bit, for the module's TOGGLE_BITS bits:
each change is a hop as the held-state bench makes it (break, then make
bench.bbm_steps later), starting at its bit's start.  It passes (judge())
when every transition, within its own bit [t_k, t_k + bit], first crosses
the level it leaves (swing.low x VDDIO on a rise, swing.high x VDDIO on a
fall) and then the far one, the two crossings at most half a bit apart.

bisect(): the shortest bit time at which the toggle passes, by halving the
module's RATE_BOUNDS (s: a bit time that must fail, one that must pass; a
bound that does not is an error, never a rate) RATE_STEPS times, a
resolution of (longer - shorter) / 2^RATE_STEPS.  The found bit time is the
figure (figures.toggle_key); its runs are the found one, which must pass,
and the one 1 ps under it, which must fail.  `make` bisects; CI simulates
those two runs of the gated figures again, each also with the independent
deck (rate_deck.py).  The rate is one over the bit time.

The toggle's runs are timing runs: they write PAD and the inputs alone
(their stress is not measured here: the held-state bench's data pattern
carries the stage's stress at the spec's rate).  The independent deck
rebuilds a run from its case: the held-state case with the toggle's bit
time, bit count and PAD's level in each bit.
"""
import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, figures, runner, spec
from . import held, sim

SWEEP = "rate"
# the toggle with the corner's code, and with every path on (the uncompensated stage)
WHICH = ("code", "all")
# the bit time under the found one that must fail
UNDER = 1e-12


def points():
    """(VDDIO, corner, which) of the data rate: each VDDIO mode, each timing
    corner (pvt.timing_corners), with the corner's code and with every path."""
    return [(m, c, w) for m in spec.value("supply.vddio_modes") for c in spec.value("pvt.timing_corners")
            for w in WHICH]


def states(mod, corner, which):
    """(module copy holding the two code states, the state holding PAD low,
    the one holding it high): the corner's code (code_states(corner)) or
    every path's (code_states(None))."""
    copy_mod = held.code_modules(mod)[corner if which == "code" else None]
    low = next(s for s in copy_mod.HELD if s.startswith("PD"))
    high = next(s for s in copy_mod.HELD if s.startswith("PU"))
    return copy_mod, low, high


def resolution(mod):
    """s: the bisection's resolution, (longer - shorter bound) / 2^RATE_STEPS."""
    lo, hi = mod.RATE_BOUNDS
    return (hi - lo) / 2 ** mod.RATE_STEPS


def ps(bit):
    """A bit time (s) as the ps number that names it (to 1 fs), the one form
    every bit time takes before a deck is written: the same bit time gives
    the same deck whichever way it was reached (a bisection or a figure)."""
    return round(bit * 1e12, 3)


def seconds(bit_ps):
    return bit_ps * 1e-12


def toggle(cell, mod, low, high, bit, bits):
    """The toggle as a held.Transition: from `low` (PAD held low, its
    operating point) `bits` bits of `high`, `low`, ... each `bit` s long,
    each change a hop (break, then make bench.bbm_steps later) from its
    bit's start; the run ends with the last bit."""
    step = spec.value("bench.step")
    t0 = spec.value("bench.lead_steps") * step
    seq = [low] + [high if k % 2 == 0 else low for k in range(bits)]
    # the bit time is any float here (a bisection's), not a count of bench
    # steps: a hop of exactly a bit is not refused for its rounding
    events = held.bit_events(cell, mod, seq, [t0 + k * bit for k in range(bits)], bit, slack=1e-9)
    la, ext = held._pad_level(cell, mod, low)
    lb, _ = held._pad_level(cell, mod, seq[-1])
    return held.Transition(name=f"toggle {ps(bit):g} ps", start=low, end=seq[-1],
                           begin={**held._inputs(mod, low), held.EXT: int(la), held.EXT_ON: int(ext)},
                           events=events, make=None, t_first=t0, t_end=t0 + bits * bit,
                           level_start=la, level_end=lb)


def levels(cell, mod, low, high, bits):
    """PAD's logic level in each bit of the toggle."""
    return [held._pad_level(cell, mod, high if k % 2 == 0 else low)[0] for k in range(bits)]


def run_name(mode, corner, which, bit):
    return f"{mode:g}V_{corner}_{which}_{ps(bit):g}ps"


def plan(cell, netlist, point, bit):
    """One toggle run, planned (held.Planned, its sweep 'rate'): the deck
    writes PAD and the inputs; its case is the held-state case with the
    toggle's bit time, bit count and PAD's level in each bit (what the
    independent deck rebuilds it from)."""
    mode, corner, which = point
    mod = cells.module(cell)
    copy_mod, low, high = states(mod, corner, which)
    bits = mod.TOGGLE_BITS
    bit = seconds(ps(bit))
    tr = toggle(cell, copy_mod, low, high, bit, bits)
    temp, load = spec.value("pvt.nominal_temperature"), mod.PATTERN_LOAD
    # the held-state bench's deck of the toggle, PAD alone written
    text = held.deck(cell, netlist, mode, corner, temp, tr, "wave.txt", [mod.OUTPUT], load)
    case = {**held.case_of(cell, netlist, mode, corner, temp, tr, load), "which": which, "bit": bit,
            "bits": bits, "level_start": tr.level_start, "levels": levels(cell, copy_mod, low, high, bits)}
    name = run_name(mode, corner, which, bit)
    return held.Planned(SWEEP, name, name, text, case, cell, str(Path(netlist).resolve()), mode, corner, temp,
                        tr, load)


@dataclass
class ToggleResult:
    mode: float
    corner: str
    temp: float
    which: str
    bit: float                          # s
    run: str                            # rate/<run folder>
    case: Path
    load: float
    transition: str
    passed: bool = False
    edges: list = field(default_factory=list)   # per bit: (kind, t leaving, t arriving) s, None where not crossed
    why: list = field(default_factory=list)     # why the toggle fails the criterion (empty: it passes)
    stopped: float = None               # never set: a run ngspice gave up on is an error here

    @property
    def worst(self):
        """s: the slowest transition's 10-90 % time (None where one did not cross)."""
        spans = [b - a for _, a, b in self.edges if a is not None and b is not None]
        return max(spans) if spans and len(spans) == len(self.edges) else None


def crossing(t, v, level, t0, t1, rising):
    """The first time in [t0, t1] that v crosses level in the given sense,
    or None (also where v is past level already at t0)."""
    x = held.cross(t, v, level, t0, rising)
    return x if x is not None and x <= t1 else None


def judge(mode, case, wave):
    """(edges, why) of a toggle run's waveforms: for each bit k (from t_k,
    case's events at its bit's start, to t_k + bit) PAD's crossing of the
    level it leaves and then of the far one; why lists each bit whose
    crossings are missing or more than half a bit apart."""
    t, pad = wave["time"], wave["v(pad)"]
    bit, t0 = case["bit"], case["t_first"]
    lo, hi = spec.value("swing.low") * mode, spec.value("swing.high") * mode
    edges, why = [], []
    before = case["level_start"]
    for k, level in enumerate(case["levels"]):
        a, b = t0 + k * bit, t0 + (k + 1) * bit
        rising = level == "1"
        kind = "rise" if rising else "fall"
        if level == before:
            raise held.BenchError(f"bit {k} of the toggle does not change PAD's level")
        ta = crossing(t, pad, lo if rising else hi, a, b, rising)
        tb = crossing(t, pad, hi if rising else lo, ta, b, rising) if ta is not None else None
        edges.append((kind, ta, tb))
        if ta is None or tb is None:
            why.append(f"bit {k} ({kind}): PAD does not cross {10 if rising else 90} % and then "
                       f"{90 if rising else 10} % of VDDIO within its bit")
        elif tb - ta > bit / 2:
            why.append(f"bit {k} ({kind}): 10-90 % in {(tb - ta) * 1e12:.1f} ps, more than half a bit "
                       f"({bit / 2 * 1e12:.1f} ps)")
        before = level
    return edges, why


@runner.once(key=lambda text_hash, *_: text_hash)
def _simulated(text_hash, text, run_dir, mode, case_json):
    """A toggle run's crossings and verdict, once per deck text (the toggle
    with the code at a corner whose code is every path is the same deck as
    with every path; a copy of the stage with the same netlist asks for the
    same decks)."""
    wave, _ = sim.simulate(text, run_dir)
    case = json.loads(case_json)
    why = sim.stopped(wave["time"], case["t_end"])
    if why:
        # a toggle ngspice gave up on has no verdict: never a pass or a fail
        raise held.BenchError(f"{run_dir}: {why}")
    return judge(mode, case, wave)


def simulate(p, root):
    """Simulate one planned toggle run in root/<run folder>: a ToggleResult."""
    d = Path(root).resolve() / p.name
    d.mkdir(parents=True, exist_ok=True)
    (d / "case.json").write_text(json.dumps(p.case, indent=1))
    edges, why = _simulated(hashlib.sha256(p.deck.encode()).hexdigest(), p.deck, d, p.mode,
                            json.dumps(p.case, sort_keys=True))
    return ToggleResult(p.mode, p.corner, p.temp, p.case["which"], p.case["bit"], p.run, d / "case.json", p.load,
                        p.transition.name, passed=not why, edges=list(edges), why=list(why))


@dataclass
class Found:
    """One point's data rate: its bit time (s), the run there (must pass)
    and 1 ps under it (must fail), and every run the bisection simulated."""
    point: tuple
    bit: float
    found: ToggleResult
    under: ToggleResult
    tried: list = field(default_factory=list)

    def failures(self):
        """The gate's own cases: the found bit time passes, 1 ps under fails."""
        out = []
        if not self.found.passed:
            out.append(f"{self.found.run}: the toggle at the found bit time fails: {'; '.join(self.found.why)}")
        if self.under.passed:
            out.append(f"{self.under.run}: the toggle 1 ps under the found bit time passes")
        return out


def bisect(cell, netlist, point, root):
    """The point's shortest passing bit time (module's RATE_BOUNDS halved
    RATE_STEPS times), then the runs at it and 1 ps under: a Found."""
    mod = cells.module(cell)
    lo, hi = mod.RATE_BOUNDS
    res = resolution(mod)
    tried = []

    def at(bit):
        r = simulate(plan(cell, netlist, point, bit), root)
        tried.append(r)
        return r
    if not at(hi).passed:
        raise held.BenchError(f"{cell} {point}: the toggle fails at the longer bound {hi * 1e12:g} ps "
                              f"(RATE_BOUNDS): no rate to bisect to")
    if at(lo).passed:
        raise held.BenchError(f"{cell} {point}: the toggle passes at the shorter bound {lo * 1e12:g} ps "
                              f"(RATE_BOUNDS): the rate lies beyond the search")
    j_lo, j_hi = 0, 2 ** mod.RATE_STEPS
    for _ in range(mod.RATE_STEPS):
        j = (j_lo + j_hi) // 2
        if at(lo + j * res).passed:
            j_hi = j
        else:
            j_lo = j
    bit = seconds(ps(lo + j_hi * res))
    found = next(r for r in tried if ps(r.bit) == ps(bit))
    return Found(point, bit, found, at(bit - UNDER), tried)


def check(cell, netlist, point, bit, root):
    """CI: the runs a committed rate names (its bit time and 1 ps under),
    simulated: a Found with nothing bisected."""
    found = simulate(plan(cell, netlist, point, bit), root)
    under = simulate(plan(cell, netlist, point, bit - UNDER), root)
    return Found(point, bit, found, under, [found, under])


def runs_of(point, bit):
    """The runs a rate figure names: <sweep>/<run> at its bit time and 1 ps under."""
    return [f"{SWEEP}/{run_name(*point, bit)}", f"{SWEEP}/{run_name(*point, bit - UNDER)}"]


def key(mod, point):
    mode, corner, which = point
    return figures.toggle_key(mode, corner, spec.value("pvt.nominal_temperature"), mod.PATTERN_LOAD, which)


def bit_of(fig):
    """s: the bit time a rate figure states."""
    return seconds(fig["value"]) if fig["unit"] == "ps" else None


def figure(mod, found):
    """{key: figure} of one point's data rate: its bit time in ps, naming
    the runs at it and 1 ps under."""
    return {key(mod, found.point): figures.figure(found.bit, "ps", runs_of(found.point, found.bit))}


def all_points(cell, netlist, root, label=None):
    """`make`: every point bisected (side by side; each bisection in turn)."""
    return runner.fanout(lambda pt: bisect(cell, netlist, pt, root), points(),
                         progress=f"[{label}] data rate, points" if label else None)
