"""A cell's figures: the numbers its report states, committed beside its
drawing as figures.json so that they cannot drift from what is measured.

A figure is {"value": x, "unit": u} under a key that says what it is:

    stress <device> <pair>                     V, worst over every run
    forward <device or well> <junction>        V, worst forward bias over every run
    delay|slew|energy <A>><B> <VDDIO>V <corner> <T>C   ps, ps, pJ
    delay|slew <pin> <A>><B> <VDDIO>V <corner> <T>C     ps: another output's edge (a cell's TIMED)
    leakage <state> <VDDIO>V <corner> <T>C     nA from IOVDD in a held state
    level <pin> <state> <VDDIO>V               V: an output's largest distance from its target in a
                                               held state over the mode's band (the mode and
                                               supply.tolerance either side, every corner and
                                               temperature: collect_levels)
    current <pin> <state> <VDDIO>V <corner> <T>C  nA from a supply (not IOVDD) or a bias input

    reported <scenario>: worst pair|forward   V, a scenario reported, not gated
    floorplan under rails                      um2 of a cell's Metal3..TopMetal2 under the
                                               pad slot's rails, placed where it plans (frast.floorplan)
    floorplan outside the slot                 um2 of its boundary outside the pad slot there
    <corner> <T> C <start>: codes|<cell> crossing|<cell> switching point|clocking current|idle current
                                               the PVT detector's runs (code: exact; us, mV, uA)
    stop <transition or power-up scenario>     ns where the earliest run of it stopped short of
                                               its end (ngspice gave up), while any does
    toggle bit <VDDIO>V <corner> <T>C <C>pF code|all
                                               ps: the data rate as a toggle (signoff.rate): the
                                               shortest bit time at which every transition goes
                                               10 % to 90 % within half a bit, with the corner's
                                               code or every path on; its runs are the one at it
                                               (it passes) and 1 ps under (it fails)

each of delay, slew, energy, leakage and current with ' <C>pF' after it for a run at a PAD load other
than the light one (load_tag: a stage's HELD_LOADS add the stated load).

Each figure also names the run it came from ("run": <sweep>/<run folder>,
the worst run of a worst figure; a spread names its slowest and fastest
runs) and what the independent deck measures of that run ("measure"), so
CI re-simulates exactly the run where a committed worst was found, and
the file carries the sweeps' key (frast.record): the figures are those of
the decks the key hashes.

compare() holds the regenerated figures against the committed ones within
the spec's committed tolerance (committed_rel, or the unit's floor): `make`
writes them anew (python3 -m frast.flow), so a change shows in review.
"""
import json
import re
from pathlib import Path

from . import spec

# display unit -> (the spec's tolerance unit, SI value of one display unit)
UNITS = {"V": ("v", 1.0), "ps": ("s", 1e-12), "pJ": ("j", 1e-12), "nA": ("a", 1e-9), "mA": ("a", 1e-3),
         "um2": ("um2", 1.0), "ns": ("s", 1e-9), "us": ("s", 1e-6), "mV": ("v", 1e-3), "uA": ("a", 1e-6),
         "code": (None, None)}
DIGITS = {"V": 3, "ps": 1, "pJ": 4, "nA": 4, "mA": 3, "um2": 2, "ns": 3, "us": 4, "mV": 2, "uA": 4}


def figure(value_si, unit, run=None, measure=None):
    """A figure in its display unit; run: where it came from (a run's
    <sweep>/<folder>, or a list of them); measure: what the independent
    deck takes of that run (remeasure.deck's measure, as a list)."""
    out = {"value": round(value_si / UNITS[unit][1], DIGITS[unit]), "unit": unit}
    if run is not None:
        out["run"] = run
    if measure is not None:
        out["measure"] = list(measure)
    return out


def runs_of(f):
    """The runs a figure names (none for geometry)."""
    r = f.get("run")
    return [] if r is None else [r] if isinstance(r, str) else list(r)


def stress_key(device, pair):
    return f"stress {device} {pair}"


def forward_key(device, junction):
    return f"forward {device} {junction}"


def load_tag(load):
    """How a key names the PAD load of a run: nothing at the light load
    (load.pad, every cell's bench), else ' <C>pF' (the stated load)."""
    if load is None or abs(load - spec.value("load.pad")) <= 1e-18:
        return ""
    return f" {load * 1e12:g}pF"


def state_key(what, r):
    """Key of a static figure of the start state of a held-state run r."""
    return f"{what} {r.transition.split('>')[0]} {r.mode:g}V {r.corner} {r.temp:g}C{load_tag(r.load)}"


def edge_key(what, r):
    """Key of a timing figure of a held-state run r."""
    return f"{what} {r.transition} {r.mode:g}V {r.corner} {r.temp:g}C{load_tag(r.load)}"


# the timing figures of an edge the stage drives: (what, display unit)
EDGE_FIGURES = (("delay", "ps"), ("slew", "ps"), ("energy", "pJ"))


def timing_points():
    """The (VDDIO, corner, temperature) points whose edges are reported."""
    t_nom = spec.value("pvt.nominal_temperature")
    return [(m, c, t_nom) for m in spec.value("supply.vddio_modes") for c in spec.value("pvt.timing_corners")]


def is_timing(r):
    """A held-state run whose edge timing is a figure: the stage drives PAD
    across, at a timing point."""
    return bool(r.kind) and (r.mode, r.corner, r.temp) in timing_points()


def worst_forward(held_results):
    """{(device or well, junction): (volts, run)}: the largest forward bias of each."""
    out = {}
    for r in held_results:
        for k, v in r.forward.items():
            if k not in out or v > out[k][0]:
                out[k] = (v, r)
    return out


def collect(worst, held_results):
    """worst: {(device, pair): (volts, run)}; held_results: every run.  The
    figures: every stress maximum and junction forward bias; delay, slew and
    energy of every edge the stage drives at the timing points; the IOVDD,
    supply and bias currents of every held state there."""
    out = {stress_key(d, p): figure(v, "V", r.run, ("stress", d, p)) for (d, p), (v, r) in worst.items()}
    out.update({forward_key(d, j): figure(v, "V", r.run, ("forward", d, j))
                for (d, j), (v, r) in worst_forward(held_results).items()})
    for r in held_results:
        # static currents do not depend on the load: stated at the light one
        if (r.mode, r.corner, r.temp) in timing_points() and not load_tag(r.load):
            if r.leakage is not None and state_key("leakage", r) not in out:
                out[state_key("leakage", r)] = figure(r.leakage, "nA", r.run, ("leakage",))
            for pin, i in r.currents.items():
                if state_key(f"current {pin}", r) not in out:
                    out[state_key(f"current {pin}", r)] = figure(i, "nA", r.run, ("current", pin))
        if is_timing(r):
            for what, unit in EDGE_FIGURES:
                if getattr(r, what) is not None:
                    out[edge_key(what, r)] = figure(getattr(r, what), unit, r.run, (what,))
        if (r.mode, r.corner, r.temp) in timing_points():
            for pin, (_, delay, slew) in getattr(r, "edges", {}).items():
                out[pin_edge_key("delay", pin, r)] = figure(delay, "ps", r.run, ("delay", pin))
                out[pin_edge_key("slew", pin, r)] = figure(slew, "ps", r.run, ("slew", pin))
    return dict(sorted(out.items()))


def pin_edge_key(what, pin, r):
    """Key of a timing figure of another output than OUTPUT (a TIMED one)
    in a held-state run r."""
    return f"{what} {pin} {r.transition} {r.mode:g}V {r.corner} {r.temp:g}C{load_tag(r.load)}"


def level_key(pin, state, mode):
    """Key of an output's level in a held state over a VDDIO mode's band."""
    return f"level {pin} {state} {mode:g}V"


def collect_levels(mod, runs, mode_of):
    """A cell with LEVEL_PINS: for each such output, held state and VDDIO
    mode, the largest |level - target| (V; the module's target(pin, state,
    vddio, vdd)) over every run ending in that state in that mode's band
    (mode_of(vddio): the held-state bench at the mode, the levels sweep at
    its tolerances), naming the run where it was."""
    vdd = spec.value("supply.vdd")
    worst = {}
    for r in runs:
        state = r.transition.split(">")[-1]
        for pin, v in r.levels.items():
            dev = abs(v - mod.target(pin, state, r.mode, vdd if r.vdd is None else r.vdd))
            k = level_key(pin, state, mode_of(r.mode))
            if k not in worst or dev > worst[k][0]:
                worst[k] = (dev, r, pin)
    return {k: figure(dev, "V", r.run, ("level", pin)) for k, (dev, r, pin) in sorted(worst.items())}


def toggle_key(mode, corner, temp, load, which):
    """Key of a data rate, as the toggle's shortest bit time (signoff.rate):
    which 'code' (the corner's code) or 'all' (every path on)."""
    return f"toggle bit {mode:g}V {corner} {temp:g}C{load_tag(load)} {which}"


def is_toggle(key):
    return key.startswith("toggle bit ")


def stop_key(scenario):
    """Key of where the runs of a scenario (a transition, or a power-up's
    order and ramp) stop short of their end, when any does."""
    return f"stop {scenario}"


def collect_stops(runs):
    """For each scenario with a run ngspice gave up on ("Timestep too
    small"), the earliest such stop (ns), naming its run: a figure that
    misses until every run reaches its end (a run's maxima stop with it)."""
    out = {}
    for r in runs:
        if r.stopped is not None:
            k = stop_key(r.transition)
            if k not in out or r.stopped * 1e9 < out[k]["value"]:
                out[k] = figure(r.stopped, "ns", r.run, ("stop",))
    return out


def reported_key(scenario, what):
    """Key of a reported (not gated) scenario's worst: what is 'pair' (the
    largest |V| of any terminal pair) or 'forward' (the largest forward bias)."""
    return f"reported {scenario}: worst {what}"


def reported_worst(reported):
    """{key: (volts, run, measure)}: for each reported scenario ({name:
    [runs]}: the power-up in the order the pad does not require, the supply
    tolerances) its largest terminal pair and its largest forward bias,
    with the measure the independent deck takes of it."""
    out = {}
    for name, runs in reported.items():
        pair = max(((v, r, ("stress", d, p)) for r in runs for d, pp in r.stress.items()
                    for p, v in pp.items()), key=lambda x: x[0])
        fwd = max(((v, r, ("forward", *k)) for r in runs for k, v in r.forward.items()), key=lambda x: x[0])
        out[reported_key(name, "pair")] = pair
        out[reported_key(name, "forward")] = fwd
    return out


def collect_reported(reported):
    return {k: figure(v, "V", r.run, what) for k, (v, r, what) in reported_worst(reported).items()}


# The code bench's edges (a stage's code_states): PAD driven up and down by
# the paths of the corner's code, and by every path (uncompensated).
CODE_EDGES = {"rise": ("PDcode>PUcode", "PDall>PUall"), "fall": ("PUcode>PDcode", "PUall>PDall")}
CODE_FIGURES = EDGE_FIGURES + (("peak", "mA"),)


def spread_key(edge, mode, load, which):
    """Key of the slew spread over the MOS corners (the slowest corner's
    10-90 % slew less the fastest's), which: 'compensated' (each corner's
    code) or 'uncompensated' (every path on)."""
    return f"spread slew {edge} {mode:g}V{load_tag(load)} {which}"


def collect_codes(runs, spreads=True):
    """The code bench's figures: delay, slew, IOVDD energy and peak current
    of every edge, and (spreads) the slew spread over the corners of each
    edge and VDDIO mode, with the code and with every path on: each names
    its slowest and its fastest run."""
    out = {}
    for r in runs:
        for what, unit in CODE_FIGURES:
            if getattr(r, what) is not None:
                out[edge_key(what, r)] = figure(getattr(r, what), unit, r.run, (what,))
    if not spreads:
        return out
    corners = spec.value("pvt.mos_corners")
    for edge, trs in CODE_EDGES.items():
        for which, tr in zip(("compensated", "uncompensated"), trs):
            for mode in spec.value("supply.vddio_modes"):
                sel = [r for r in runs if r.transition == tr and r.mode == mode]
                if len(sel) == len(corners) and None not in [r.slew for r in sel]:
                    hi, lo = max(sel, key=lambda r: r.slew), min(sel, key=lambda r: r.slew)
                    out[spread_key(edge, mode, sel[0].load, which)] = figure(hi.slew - lo.slew, "ps",
                                                                             [hi.run, lo.run])
    return out


def spread_of(f, runs):
    """A committed spread re-derived from its two runs re-simulated ({run:
    HeldResult}): the first's slew less the second's; None where either
    is missing."""
    a, b = runs_of(f)
    if a not in runs or b not in runs or None in (runs[a].slew, runs[b].slew):
        return None
    return figure(runs[a].slew - runs[b].slew, f["unit"], [a, b])


def derived(key):
    """A figure not measured by a run of its own, so not re-measured by a
    deck of its own: a spread is the difference of two slews each
    re-measured (the report gives it from the independent slews too); a
    floor plan's area is geometry (KLayout's booleans on the layout)."""
    return key.startswith(("spread ", "floorplan "))


def write(figs, path, key=None):
    """JSON, one figure a line, so a review shows each changed figure;
    key: the sweeps' key the figures were measured under (frast.record)."""
    lines = [f"  {json.dumps(k)}: {json.dumps(f, sort_keys=True)}" for k, f in sorted(figs.items())]
    Path(path).write_text("{\n" + f' "key": {json.dumps(key)},\n' + ' "figures": {\n'
                          + ",\n".join(lines) + "\n }\n}\n")
    return Path(path)


def _load(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"no committed figures at {path}") from None
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: {e}") from None
    if not isinstance(data, dict) or set(data) != {"key", "figures"} or not isinstance(data["figures"], dict):
        raise ValueError(f"{path}: not {{key, figures}}")
    return data


def read(path):
    """The figures of a figures file ({key: {value, unit[, run, measure]}})."""
    data = _load(path)
    for k, f in data["figures"].items():
        if (not isinstance(f, dict) or not {"value", "unit"} <= set(f) <= {"value", "unit", "run", "measure"}
                or f["unit"] not in UNITS):
            raise ValueError(f"{path}: figure {k!r} is not {{value, unit in {sorted(UNITS)}[, run, measure]}}")
        if not all(isinstance(r, str) and "/" in r for r in runs_of(f)):
            raise ValueError(f"{path}: figure {k!r} names no run as <sweep>/<run>: {f.get('run')!r}")
    return data["figures"]


def read_key(path):
    """The sweeps' key a figures file carries; ValueError where it has none."""
    key = _load(path)["key"]
    if not isinstance(key, str) or not re.fullmatch(r"[0-9a-f]{64}", key):
        raise ValueError(f"{path}: its key {key!r} is not a sha256 (run `make`, then commit)")
    return key


def read_any(path):
    """A figures file that may also hold other units (a baseline's area)."""
    return json.loads(Path(path).read_text())


def agrees(measured, committed, unit, kind="committed"):
    """Within the spec's <kind> tolerance, both in the same display unit."""
    tol_unit, scale = UNITS[unit]
    return spec.within(measured * scale, committed * scale, tol_unit, kind)


def compare(committed, regenerated, partial=False):
    """Problems (text) between committed and regenerated figures; [] is good.
    partial: only the regenerated keys are compared (a bench run on a subset)."""
    out = []
    for k in sorted(set(committed) | set(regenerated)):
        c, r = committed.get(k), regenerated.get(k)
        if r is None:
            if not partial:
                out.append(f"{k}: committed ({c['value']} {c['unit']}) but no longer measured")
        elif c is None:
            out.append(f"{k}: measured {r['value']} {r['unit']}, not committed")
        elif c["unit"] != r["unit"] or (c["value"] != r["value"] if c["unit"] == "code"
                                        else not agrees(r["value"], c["value"], c["unit"])):
            out.append(f"{k}: measured {r['value']} {r['unit']}, committed {c['value']} {c['unit']}")
    return out
