"""The held-state bench: stress, timing and energy of a cell from every state it rests in.

A cell module names its held states (HELD: logic levels of the switching
inputs, and PAD's level where the stage is tri-stated and an outside driver
holds PAD) and its bias inputs (BIAS, static in every state).  For every
ordered pair of held states (A, B) one transient:

  * starts in A from ngspice's operating point, so every floating inner node
    is at its DC level, and holds A for bench.lead_steps steps (every device
    node must stay put: the start is settled);
  * goes to B as the predriver and the bus would: the outside driver releases
    PAD before the stage drives it; inputs that turn a path off change first
    and those that turn one on bench.bbm_steps steps later (the order comes
    from the Verilog model: a change that alone would give x waits); the
    outside driver takes PAD over only after the stage is tri-stated, first at
    PAD's present level, then drives it across;
  * holds B for bench.hold_steps steps; PAD must end at B's level.

Every device's six terminal pairs are measured with D and S named by the
schematic's nets (the extracted netlist's node names carry them: the layout
labels every net), never guessed from voltages.  Each run also writes its
case (case.json: the schedule in logic levels and times), from which the
independent deck (remeasure.py) rebuilds the run without this code.
"""
import copy
import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, figures, model, runner, spec
from . import pex, sim

# Terminal pairs: the first three stress a gate oxide, D-S the channel, the
# last two a junction.
PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")
OXIDE = ("GS", "GD", "GB")
# Junctions whose forward bias is measured (stress.forward_limit): each MOS
# drain and source into its well, and each well into what surrounds it.
JUNCTIONS = ("DB", "SB")
EXT, EXT_ON = "EXT", "EXT_ON"     # the outside driver's level and its switch


class BenchError(ValueError):
    pass


@dataclass
class Transition:
    name: str            # "A>B"
    start: str
    end: str
    begin: dict          # channel -> logic level at t = 0 (inputs, EXT, EXT_ON)
    events: list         # [(t, channel, level)], time order
    make: str = None     # the input whose change drives PAD across (delay reference)
    t_first: float = 0.0 # time of the first event
    t_end: float = 0.0
    level_start: str = "0"   # PAD's logic level in A and in B
    level_end: str = "0"

    @property
    def kind(self):
        """'rise' or 'fall' when the stage drives PAD across, else None."""
        if self.make is None or self.level_start == self.level_end:
            return None
        return "rise" if self.level_end == "1" else "fall"


def _inputs(mod, state):
    s = mod.HELD[state]
    return {**mod.BIAS, **{k: v for k, v in s.items() if k != mod.OUTPUT}}


def bits(mod, state):
    """{input: logic level} of a held state (its bias inputs at theirs)."""
    return {k: int(v) for k, v in _inputs(mod, state).items()}


def _pad_level(cell, mod, state):
    """PAD's logic level in a held state, and whether the outside driver holds it."""
    held = mod.HELD[state].get(mod.OUTPUT)
    out = model.output(cell, _inputs(mod, state))
    if held is not None:
        if out != "z":
            raise BenchError(f"{cell}: state {state} holds {mod.OUTPUT} from outside while the "
                             f"model drives it ({out}): the two drivers would fight")
        return str(held), True
    if out not in "01":
        raise BenchError(f"{cell}: in state {state} the model gives {out}; a state the stage "
                         f"does not drive needs {mod.OUTPUT} held from outside")
    return out, False


def _hop(cell, mod, a, b):
    """The phases (each {channel: level}, bench.bbm_steps apart) that take
    the cell from held state a to b as the predriver and the bus would, the
    input whose change drives PAD across in b (None where the outside driver
    does), and PAD's levels in a and b."""
    ia, ib = _inputs(mod, a), _inputs(mod, b)
    (la, ext_a), (lb, ext_b) = _pad_level(cell, mod, a), _pad_level(cell, mod, b)
    changed = {k: ib[k] for k in ib if ia[k] != ib[k]}
    # break: the changes that alone give no x; make: the rest, after
    brk = {k: v for k, v in changed.items() if model.output(cell, {**ia, k: v}) != "x"}
    mk = {k: v for k, v in changed.items() if k not in brk}
    if model.output(cell, {**ia, **brk}) == "x":
        raise BenchError(f"{cell}: {a}>{b} has no break-before-make order")
    phases = []
    if ext_a and not ext_b:
        phases.append({EXT_ON: 0})                   # the bus lets go first
    phases += [p for p in (brk, mk) if p]
    if ext_b and not ext_a:
        phases.append({EXT_ON: 1, EXT: int(la)})     # takes over at PAD's level
    if ext_b and lb != la:
        phases.append({EXT: int(lb)})                # and drives it across
    # the delay is measured from the input whose change turns the stage on
    # (the last gate phase), when the stage drives PAD in B
    make = min(mk or brk) if (mk or brk) and not ext_b else None
    return phases, make, la, lb


def transitions(cell, mod=None):
    """Every ordered pair of the cell's held states, as the predriver drives
    it, and, for a cell with a PATTERN, the data pattern (each of its
    parts, pattern_parts) from every held state (mod: a copy of the cell's
    module, default its own)."""
    mod = mod or cells.module(cell)
    step = spec.value("bench.step")
    t0 = spec.value("bench.lead_steps") * step
    gap = spec.value("bench.bbm_steps") * step
    out = []
    if len(mod.HELD) == 1:
        # a cell with one held state (a generator without inputs): its
        # bench is that state held at every point (hold())
        out.append(hold(cell, mod, next(iter(mod.HELD))))
    for a in mod.HELD:
        for b in mod.HELD:
            if a == b:
                continue
            phases, make, la, lb = _hop(cell, mod, a, b)
            events = [(t0 + k * gap, ch, lvl) for k, p in enumerate(phases) for ch, lvl in p.items()]
            out.append(Transition(
                name=f"{a}>{b}", start=a, end=b,
                begin={**_inputs(mod, a), EXT: int(la), EXT_ON: int(_pad_level(cell, mod, a)[1])},
                events=events, make=make, t_first=t0,
                t_end=t0 + (len(phases) - 1) * gap + spec.value("bench.hold_steps") * step,
                level_start=la, level_end=lb))
    if getattr(mod, "PATTERN", None):
        out += [pattern(cell, mod, a, part=k) for k in range(len(pattern_parts(mod))) for a in mod.HELD]
    return out


def hold(cell, mod, state):
    """State `state` held, nothing changed: from its operating point for
    bench.lead_steps + bench.hold_steps steps ("<state>><state>")."""
    step = spec.value("bench.step")
    t0 = spec.value("bench.lead_steps") * step
    la, ext = _pad_level(cell, mod, state)
    return Transition(name=f"{state}>{state}", start=state, end=state,
                      begin={**_inputs(mod, state), EXT: int(la), EXT_ON: int(ext)}, events=[], make=None,
                      t_first=t0, t_end=t0 + spec.value("bench.hold_steps") * step, level_start=la, level_end=la)


def pattern_parts(mod):
    """The runs the data PATTERN is simulated in: its parts where it is a
    sequence of parts (each a sequence of held states), else the one."""
    pat = tuple(mod.PATTERN)
    return (pat,) if all(isinstance(s, str) for s in pat) else tuple(tuple(p) for p in pat)


def pattern_name(mod, part):
    """What a run of the pattern is called after its start state's '>':
    'pattern', or 'pattern<k>' (k from 1) where it runs in parts."""
    return "pattern" if len(pattern_parts(mod)) == 1 else f"pattern{part + 1}"


def is_pattern(name):
    """A run of the data pattern (a transition's name)."""
    return re.search(r">pattern\d*$", name) is not None


def bit_steps(mod, mode=None):
    """Steps of one bit of the data pattern: the spec's data rate (the
    highest VDDIO mode's, the faster one where they differ), in bench steps."""
    rates = spec.value("rate.bits_per_s")
    return max(1, round(1 / max(rates) / spec.value("bench.step")))


def bit_events(cell, mod, states, starts, bit, slack=0.0):
    """The events of a sequence of held states, one a bit: the change into
    states[k + 1] a hop as the held-state transitions make it (break, then
    make bench.bbm_steps later) from starts[k] (s), none where the state
    stays.  A hop longer than a bit (bit * (1 + slack) s) is an error.  The
    data pattern (pattern()) and the data rate's toggle (rate.toggle) are
    both built here; each gives its own bit starts, so that its times are
    the floats it always wrote."""
    gap = spec.value("bench.bbm_steps") * spec.value("bench.step")
    events = []
    for a, b, t in zip(states, states[1:], starts):
        if a == b:
            continue
        phases, _, _, _ = _hop(cell, mod, a, b)
        if len(phases) * gap > bit * (1 + slack):
            raise BenchError(f"{cell}: {a}>{b} takes {len(phases)} phases of "
                             f"{gap * 1e12:g} ps, longer than a bit ({bit * 1e12:g} ps)")
        events += [(t + k * gap, ch, lvl) for k, p in enumerate(phases) for ch, lvl in p.items()]
    return events


def pattern(cell, mod, start, bit=None, part=0):
    """The cell's data PATTERN (held states, one a bit at the spec's data
    rate; pattern_parts: its part `part`) entered from held state `start`:
    each bit's change is a hop as the held-state transitions make it
    (break, then make bench.bbm_steps later), starting at the bit's start
    (bit: steps a bit, default the spec's data rate's); the last state is
    then held bench.hold_steps steps.  Its stress and forward bias count as
    the held-state bench's; it has no timing figure (make is None)."""
    step = spec.value("bench.step")
    t0 = spec.value("bench.lead_steps") * step
    bit = (bit or bit_steps(mod)) * step
    states = [start] + list(pattern_parts(mod)[part])
    starts, t = [], t0
    for _ in states[1:]:
        starts.append(t)
        t += bit
    events = bit_events(cell, mod, states, starts, bit)
    la, ext_a = _pad_level(cell, mod, start)
    lb, _ = _pad_level(cell, mod, states[-1])
    return Transition(name=f"{start}>{pattern_name(mod, part)}", start=start, end=states[-1],
                      begin={**_inputs(mod, start), EXT: int(la), EXT_ON: int(ext_a)}, events=events,
                      make=None, t_first=t0, t_end=t - bit + spec.value("bench.hold_steps") * step,
                      level_start=la, level_end=lb)


def finger_map(cell, netlist):
    """[(finger, device, {D,G,S,B: node})] for every MOS finger of an extracted
    netlist.  A node's net is its name up to the first '.'; a finger belongs
    to the schematic device with its gate and bulk nets and its two channel
    nets, and its D is the node on that device's drain net."""
    sch = cells.devices(cell)
    out = []
    for name, d, g, s, b, mdl in pex.devices(netlist):
        net = {n: n.split(".")[0] for n in (d, g, s, b)}
        hits = [x for x in sch if x[5] == mdl and x[2] == net[g] and x[4] == net[b]
                and {x[1], x[3]} == {net[d], net[s]}]
        if not hits:
            raise BenchError(f"{netlist}: finger {name} ({mdl} D {d} G {g} S {s} B {b}) matches no "
                             f"device of {cells.schematic(cell).name}: label every net in the layout")
        dev = hits[0]
        dn, sn = (d, s) if net[d] == dev[1] else (s, d)
        out.append((name, dev[0], {"D": dn, "G": g, "S": sn, "B": b}))
    return out


def stress_of(fingers, wave):
    """{device: {pair: max |V|}} over the fingers of each device."""
    out = {}
    for _, dev, nodes in fingers:
        v = {k: wave[f"v({n.lower()})"] for k, n in nodes.items()}
        pairs = out.setdefault(dev, {})
        for p in PAIRS:
            pairs[p] = max(pairs.get(p, 0.0), float(np.max(np.abs(v[p[0]] - v[p[1]]))))
    return out


def forward_of(cell, fingers, well_list, wave):
    """{(device, junction): largest forward bias (V)}: an nMOS junction is
    forward when its bulk is above its drain or source, a pMOS one when below;
    a well (well_list, from wells()) when it is above (p) or below (n) what
    surrounds it."""
    out = {}
    model_of = {d[0]: d[5] for d in cells.devices(cell)}
    for _, dev, nodes in fingers:
        v = {k: wave[f"v({n.lower()})"] for k, n in nodes.items()}
        sign = -1.0 if "pmos" in model_of[dev] else 1.0
        for j in JUNCTIONS:
            fwd = float(np.max(sign * (v[j[1]] - v[j[0]])))
            out[(dev, j)] = max(out.get((dev, j), -np.inf), fwd)
    for name, kind, p_node, n_node in well_list:
        fwd = float(np.max(wave[f"v({p_node.lower()})"] - wave[f"v({n_node.lower()})"]))
        out[(name, kind)] = max(out.get((name, kind), -np.inf), fwd)
    return out


def wells(cell, netlist):
    """[(name, junction, p node, n node)] of the wells' own junctions, read
    from the extracted netlist: each isolated p-well (an isolbox: p-well,
    its NWell ring and nBuLay, the substrate) into its ring ('PW-NW') and the
    substrate into the ring ('SUB-NW'); each pMOS NWell into the substrate
    ('SUB-NW').  The substrate is the cell's ground rail (SUPPLIES at 0 V)."""
    mod = cells.module(cell)
    sub = next(n for n, v in mod.SUPPLIES.items() if v == 0.0)
    net = lambda n: n.split(".")[0]
    out = {}
    for t in pex.isolboxes(netlist):
        pw, nw, bn = t[1:4]
        out[(f"isolbox {net(pw)}", "PW-NW")] = (pw, nw)
        out[(f"isolbox {net(pw)}", "SUB-NW")] = (bn, nw)
    for _, d, g, s, b, mdl in pex.devices(netlist):
        if "pmos" in mdl and net(b) != net(sub):
            out.setdefault((f"NWell {net(b)}", "SUB-NW"), (sub, b))
    return [(name, j, pn, nn) for (name, j), (pn, nn) in sorted(out.items())]


def unsettled(wave, nodes, t_first, where):
    """The start must be settled: no node may move more than
    tolerance.settle_v before the first event (the lead hold)."""
    lead = wave["time"] <= t_first
    tol = spec.value("tolerance.settle_v")
    out = []
    for n in nodes:
        moved = float(np.ptp(wave[f"v({n.lower()})"][lead]))
        if moved > tol:
            out.append(f"{where}: node {n} moved {moved:.3f} V in the "
                       f"{spec.value('bench.lead_steps')}-step lead: the start is not settled")
    return out


def cross(t, v, level, t0, rising):
    """First time after t0 that v crosses level in the given sense, or None."""
    sel = t >= t0
    tt, vv = t[sel], v[sel]
    if not len(vv):
        return None
    hit = np.nonzero(vv >= level)[0] if rising else np.nonzero(vv <= level)[0]
    if not len(hit) or hit[0] == 0:
        return None
    i = hit[0]
    return float(tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1]))


@dataclass
class HeldResult:
    mode: float
    corner: str
    temp: float
    transition: str
    kind: str = None                     # 'rise' / 'fall' when the stage drives PAD across
    stress: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    delay: float = None                  # s, make input 50 % to PAD 50 %
    slew: float = None                   # s, PAD 10-90 % (rise) or 90-10 % (fall)
    energy: float = None                 # J from IOVDD, first event to the end of the hold
    peak: float = None                   # A: the largest current drawn from IOVDD after the first event
    leakage: float = None                # A drawn from IOVDD in the start state (its operating point)
    currents: dict = field(default_factory=dict)  # source -> A drawn from it in the start state
                                                  # (every supply but IOVDD and ground, every bias input)
    forward: dict = field(default_factory=dict)  # (device or well, junction) -> largest forward V
    levels: dict = field(default_factory=dict)   # output -> V at the run's end (a cell with LEVEL_PINS)
    edges: dict = field(default_factory=dict)    # output -> (kind, delay s, slew s): a TIMED output's edge
    case: Path = None
    load: float = None                   # F on PAD (held_loads())
    vdd: float = None                    # V: the core supply where it is not the spec's (tolerances)
    run: str = None                      # <sweep>/<run folder> (Planned.run): where a figure came from
    stopped: float = None                # s: where ngspice gave up, for a run that did not reach its end
    t_end: float = None                  # s: the run's planned end


def held_loads(mod):
    """The PAD loads (F) the held-state bench runs every transition at: the
    module's HELD_LOADS (a stage: the light load and the stated one), or
    the load of every bench (sim.loads)."""
    return tuple(getattr(mod, "HELD_LOADS", None) or (sim.loads(mod)[mod.OUTPUT],))


def case_of(cell, netlist, mode, corner, temp, tr, load, vdd=None):
    """What the independent deck needs to rebuild this run: plain data
    (a cell with TIMED outputs: each other output's edge, its make input
    and its end level)."""
    out = dict(cell=cell, netlist=str(Path(netlist).resolve()), mode=mode, corner=corner, temp=temp,
               load=load, vdd=vdd, transition=tr.name, begin=tr.begin, events=tr.events, make=tr.make,
               t_first=tr.t_first, t_end=tr.t_end, level_end=tr.level_end)
    mod = cells.module(cell)
    if getattr(mod, "TIMED", None):
        out["edges"] = {p: {"make": m, "level_end": lb} for p, (m, _, lb) in pin_edges(cell, mod, tr).items()}
    return out


def levels_at(mod, mode, vdd):
    """The module's input levels at this VDDIO, and at vdd where given."""
    return mod.levels(mode) if vdd is None else mod.levels(mode, vdd)


def probes(cell, netlist):
    """(fingers, wells, nodes) of an extracted netlist: finger_map(),
    wells() and every node a run writes (each finger's terminals, the
    wells' junction nodes, the output and the inputs), read once per
    netlist."""
    return _probes(cell, str(Path(netlist).resolve()))


@runner.once
def _probes(cell, netlist):
    mod = cells.module(cell)
    fingers, well_list = finger_map(cell, netlist), wells(cell, netlist)
    nodes = sorted({n for _, _, t in fingers for n in t.values()} | {mod.OUTPUT, *mod.INPUTS}
                   | set(getattr(mod, "LEVEL_PINS", ())) | {n for w in well_list for n in w[2:]})
    return fingers, well_list, nodes


def deck(cell, netlist, mode, corner, temp, tr, out_file, nodes, load, vdd=None):
    mod = cells.module(cell)
    lv = levels_at(mod, mode, vdd)
    edge = spec.value("bench.input_edge")
    lines = sim.deck_head(cell, netlist, mode, corner, temp, f"held-state bench {tr.name}", load=load,
                          vdd=vdd)

    def source(ch, levels, edge_s):
        changes = [(t, levels[lvl]) for t, c, lvl in tr.events if c == ch]
        return sim.pwl(sim.ramp_points(changes, levels[tr.begin[ch]], edge_s))

    for pin in mod.INPUTS:
        lines.append(f"V{pin} {pin} 0 {source(pin, lv[pin], edge)}")
    # the outside driver: a source behind a switch of outside_driver_r
    lines += [f"VEXT EXT 0 {source(EXT, (0.0, mode), spec.value('bench.outside_driver_edge'))}",
              f"VEXTON EXTON 0 {source(EXT_ON, (0.0, 1.0), edge)}",
              *_outside_switch(mod)]
    return "\n".join(lines + sim.deck_control(out_file, tr.t_end, nodes, currents(mod))) + "\n"


def _outside_switch(mod):
    return [f"SEXT {mod.OUTPUT} EXT EXTON 0 SWEXT",
            f".model SWEXT SW(VT=0.5 VH=0.1 RON={spec.value('bench.outside_driver_r'):g} ROFF=1e12)"]


def sources(mod):
    """The pins whose source currents a run records besides IOVDD's: the
    other supplies (not the ground) and the bias inputs."""
    return tuple(p for p, v in mod.SUPPLIES.items() if v != 0.0 and p != "IOVDD") + tuple(getattr(mod, "BIAS", {}))


def currents(mod):
    """The sources whose currents a run records: IOVDD's and sources()'."""
    return ("VIOVDD", *(f"V{p}" for p in sources(mod)))


def measure(cell, fingers, well_list, mode, tr, wave, res):
    """Fill res from one run's waveforms: stress, settledness, levels, timing, energy."""
    mod = cells.module(cell)
    t = wave["time"]
    pad = wave[f"v({mod.OUTPUT.lower()})"]
    res.stress = stress_of(fingers, wave)
    res.failures += unsettled(wave, sorted({n for _, _, x in fingers for n in x.values()}),
                              tr.t_first, f"{tr.name}: hold of {tr.start}")
    for when, lvl, v in (("start", tr.level_start, pad[0]), ("end", tr.level_end, pad[-1])):
        # an output at a bias level (not a logic swing) has its window
        state = tr.start if when == "start" else tr.end
        win = mod.window(mod.OUTPUT, lvl, mode, bits(mod, state)) if hasattr(mod, "window") else None
        why = sim.level_problem(float(v), lvl, mode, win)
        if why:
            res.failures.append(f"{tr.name}: {mod.OUTPUT} at the {when} (state "
                                f"{tr.start if when == 'start' else tr.end}) {why}")
    i_dd = wave["i(viovdd)"]
    after = t >= tr.t_first
    res.energy = float(-np.trapezoid(i_dd[after], t[after]) * mode)
    res.peak = float(np.max(-i_dd[after]))
    # t = 0 is the operating point of the start state: its static currents
    res.leakage = float(-i_dd[0])
    res.currents = {p: float(-wave[f"i(v{p.lower()})"][0]) for p in sources(mod)}
    res.forward = forward_of(cell, fingers, well_list, wave)
    res.levels = {p: float(wave[f"v({p.lower()})"][-1]) for p in getattr(mod, "LEVEL_PINS", ())}
    res.kind = tr.kind
    if res.kind:
        rising = res.kind == "rise"
        t_make = max(tt for tt, ch, _ in tr.events if ch == tr.make)
        timed = edge_times(mod, mode, t, pad, t_make, rising)
        if timed is None:
            res.failures.append(f"{tr.name}: {mod.OUTPUT} did not cross 10/50/90 % after {tr.make}")
        else:
            res.delay, res.slew = timed
    # the cell's other timed outputs (TIMED): each edge from the input that makes it
    for pin, (make, _, lvl) in pin_edges(cell, mod, tr).items():
        rising = lvl == "1"
        t_make = max(tt for tt, ch, _ in tr.events if ch == make)
        timed = edge_times(mod, mode, t, wave[f"v({pin.lower()})"], t_make, rising)
        if timed is None:
            res.failures.append(f"{tr.name}: {pin} did not cross 10/50/90 % after {make}")
        else:
            res.edges[pin] = ("rise" if rising else "fall", *timed)


def edge_times(mod, mode, t, v, t_make, rising):
    """(delay, slew) in s of an output's edge v after the make input's
    change at t_make: its 50 % from the input's 50 % (half the bench's input
    edge later), its 10-90 % time (swing_points); None where it does not
    cross all three."""
    lo, mid, hi = swing_points(mod, mode)
    t50 = cross(t, v, mid, t_make, rising)
    ta = cross(t, v, lo if rising else hi, t_make, rising)
    tb = cross(t, v, hi if rising else lo, t_make, rising)
    if None in (t50, ta, tb):
        return None
    return t50 - (t_make + spec.value("bench.input_edge") / 2), tb - ta


def pin_edges(cell, mod, tr):
    """{output: (make input, level in the start state, level in the end
    state)} of every output of the module's TIMED but its OUTPUT that the
    model moves in transition tr: the input that makes each edge is the
    first changed input (INPUTS order) that alone moves that output."""
    out = {}
    timed = [p for p in getattr(mod, "TIMED", ()) if p != mod.OUTPUT]
    if not timed or not tr.events:
        # (a cell without TIMED outputs reads nothing: its code bench's
        # transitions name states of a module copy, not of its own HELD)
        return out
    a, b = bits(mod, tr.start), bits(mod, tr.end)
    for pin in timed:
        table = model.truth_table(cell, outputs=(pin,))
        word = lambda x: "".join(str(int(x[p])) for p in mod.INPUTS)
        la, lb = table[word(a)], table[word(b)]
        if la == lb or la not in "01" or lb not in "01":
            continue
        make = next(p for p in mod.INPUTS if a[p] != b[p] and table[word({**a, p: b[p]})] == lb)
        out[pin] = (make, la, lb)
    return out


def swing_points(mod, mode):
    """(10 %, 50 %, 90 %) points in volts of the output's swing at this
    VDDIO: 0 to VDDIO, or the module's swing(mode) (an output whose low
    level is a bias, frast_vg1ls's VG2..VDDIO)."""
    a, b = mod.swing(mode) if hasattr(mod, "swing") else (0.0, mode)
    span = b - a
    return (a + spec.value("swing.low") * span, a + 0.5 * span, a + spec.value("swing.high") * span)


# ---- Planned runs: what a sweep simulates, written before anything runs -------

@dataclass
class Planned:
    """One transient of a sweep, planned: its single-run deck (waveforms to
    wave.txt), its case (case.json, what the independent deck reads), the
    folder it is known by under its sweep's folder (name) and the group of
    runs it shares one ngspice process with (group: the same start state,
    PVT point and netlist, so the same operating point)."""
    sweep: str
    name: str
    group: str
    deck: str
    case: dict
    cell: str
    netlist: str
    mode: float
    corner: str
    temp: float
    transition: Transition = None     # None: a power-up run
    load: float = None
    vdd: float = None

    @property
    def run(self):
        """How a figure names the run it came from: <sweep>/<run folder>."""
        return f"{self.sweep}/{self.name}"


def _planned(sweep, cell, netlist, mode, corner, temp, tr, load, vdd, name, group):
    _, _, nodes = probes(cell, netlist)
    text = deck(cell, netlist, mode, corner, temp, tr, "wave.txt", nodes, load, vdd)
    return Planned(sweep, name, group, text, case_of(cell, netlist, mode, corner, temp, tr, load, vdd),
                   cell, str(Path(netlist).resolve()), mode, corner, temp, tr, load, vdd)


def runs():
    """Every (mode, corner, temperature) of the spec."""
    return [(m, c, t) for m in spec.value("supply.vddio_modes") for c in spec.value("pvt.mos_corners")
            for t in spec.value("pvt.temperatures")]


def _point(m, c, t, v=None):
    return f"{m:g}V_{'' if v is None else f'vdd{v:g}_'}{c}_{t:g}C"


def plan_held(cell, netlist, points=None, sweep="held"):
    """The held-state bench: every transition at every PVT point (points:
    [(mode, corner, temp)], default runs()) and every load (held_loads),
    the data pattern at the load its rate is stated for (PATTERN_LOAD);
    the runs from one start state at one point are one group."""
    trs, mod = transitions(cell), cells.module(cell)
    out = []
    for m, c, t in (points or runs()):
        for ld in held_loads(mod):
            for tr in trs:
                if is_pattern(tr.name) and ld != getattr(mod, "PATTERN_LOAD", ld):
                    continue
                tag = figures.load_tag(ld).replace(" ", "_")
                out.append(_planned(sweep, cell, netlist, m, c, t, tr, ld, None,
                                    f"{_point(m, c, t)}{tag}_{tr.name.replace('>', '-')}",
                                    f"{_point(m, c, t)}_from_{tr.start}"))
    return out


def code_modules(mod):
    """{which: module copy} of the code bench: for each MOS corner the
    stage's module holding the corner's code states (code_states(corner)),
    and under None the one holding every path's; no data pattern."""
    out = {}
    for which in (*spec.value("pvt.mos_corners"), None):
        copy_mod = type(mod)(mod.__name__)
        copy_mod.__dict__.update(mod.__dict__)
        copy_mod.HELD = mod.code_states(which)
        copy_mod.PATTERN = None
        out[which] = copy_mod
    return out


def plan_codes(cell, netlist):
    """The code bench of a stage (a module with code_states()): at the
    stated load (PATTERN_LOAD), the nominal temperature, every VDDIO mode
    and MOS corner, PAD driven up and down by the paths of the corner's
    code and by every path (the uncompensated stage), each edge a held-state
    transition (break before make, from the start state's operating point)."""
    mod = cells.module(cell)
    t = spec.value("pvt.nominal_temperature")
    mods = code_modules(mod)
    out = []
    for corner in spec.value("pvt.mos_corners"):
        for which in (corner, None):
            for tr in transitions(cell, mods[which]):
                for m in spec.value("supply.vddio_modes"):
                    name = f"{m:g}V_{corner}_{tr.name.replace('>', '-')}"
                    out.append(_planned("codes", cell, netlist, m, corner, t, tr, mod.PATTERN_LOAD, None,
                                        name, f"{m:g}V_{corner}_from_{tr.start}"))
    return out


def tolerance_points():
    """The supply tolerances' runs, reported beside the bench: VDDIO and VDD
    each supply.tolerance above and below, at the highest VDDIO mode, at
    the spec's tolerance points (corner, temperature)."""
    tol, vdd = spec.value("supply.tolerance"), spec.value("supply.vdd")
    top = max(spec.value("supply.vddio_modes"))
    return [(round(top * a, 6), round(vdd * b, 6), c, t)
            for a in (1 + tol, 1 - tol) for b in (1 + tol, 1 - tol)
            for c, t in spec.value("supply.tolerance_points")]


def plan_tolerance(cell, netlist):
    """Every held-state transition (not the pattern) at each tolerance
    point, at the light load (the fastest edges)."""
    mod = cells.module(cell)
    trs = [tr for tr in transitions(cell) if not is_pattern(tr.name)]
    ld = held_loads(mod)[0]
    return [_planned("tolerance", cell, netlist, m, c, t, tr, ld, v,
                     f"{_point(m, c, t, v)}_{tr.name.replace('>', '-')}", f"{_point(m, c, t, v)}_from_{tr.start}")
            for m, v, c, t in tolerance_points() for tr in trs]


def level_points():
    """(VDDIO, its mode) of the levels sweep: each VDDIO mode
    supply.tolerance below and above (the mode itself is the held-state
    bench's), VDD at its level."""
    tol = spec.value("supply.tolerance")
    return [(round(m * a, 6), m) for m in spec.value("supply.vddio_modes") for a in (1 - tol, 1 + tol)]


def mode_of(vddio):
    """The VDDIO mode a VDDIO level belongs to: the nearest."""
    return min(spec.value("supply.vddio_modes"), key=lambda m: abs(m - vddio))


def plan_levels(cell, netlist):
    """A cell with LEVEL_PINS (outputs at levels with a target): every held
    state held (hold()) at each level_points() VDDIO, every MOS corner and
    temperature, at the light load; one group a state and point."""
    mod = cells.module(cell)
    ld = held_loads(mod)[0]
    out = []
    for v, _ in level_points():
        for c in spec.value("pvt.mos_corners"):
            for t in spec.value("pvt.temperatures"):
                for a in mod.HELD:
                    name = f"{_point(v, c, t)}_{a}-{a}"
                    out.append(_planned("levels", cell, netlist, v, c, t, hold(cell, mod, a), ld, None, name, name))
    return out


def power_up_points():
    """(corner, temperature, supply first, ramp) of the power-up bench:
    every corner and temperature, each supply first, each ramp."""
    return [(c, t, first, ramp) for c in spec.value("pvt.mos_corners") for t in spec.value("pvt.temperatures")
            for first in ("VDD", "VDDIO") for ramp in spec.value("supply.power_up_ramps")]


def power_up_name(first, ramp):
    return f"power-up {first} first {ramp * 1e9:g}ns"


def power_up_case(cell, netlist, corner, temp, first, ramp):
    """The power-up run as the independent deck reads it: the highest VDDIO
    mode; every supply and input as a waveform of its own (pwl): the lead
    at 0 V, the first supply's ramp, a hold, the other's ramp, a hold; the
    inputs as the module's power_up() gives them from the two supplies
    (sampled where they bend: the ramps' ends and power_up_samples points
    along each ramp); the outside driver off, PAD on the light load.  The
    step is the bench's, or the ramp over bench.power_up_steps where that
    is longer."""
    mod = cells.module(cell)
    vdd, top = spec.value("supply.vdd"), max(spec.value("supply.vddio_modes"))
    step = max(spec.value("bench.step"), ramp / spec.value("bench.power_up_steps"))
    t0 = spec.value("bench.lead_steps") * step
    hold = spec.value("bench.hold_steps") * step
    t1 = t0 + ramp + hold                      # the second ramp starts
    t_end = t1 + ramp + hold
    rail_io = next(n for n, v in mod.SUPPLIES.items() if v == "vddio")
    rail_dd = next(n for n, v in mod.SUPPLIES.items() if v == vdd)
    start = {rail_dd: t0 if first == "VDD" else t1, rail_io: t0 if first == "VDDIO" else t1}
    level = {rail_io: top, rail_dd: vdd}

    def supply(rail):
        a = start[rail]
        return lambda t: level[rail] * min(max((t - a) / ramp, 0.0), 1.0)
    v_io, v_dd = supply(rail_io), supply(rail_dd)
    n = spec.value("bench.power_up_samples")
    times = sorted({0.0, t_end} | {a + ramp * k / n for a in (t0, t1) for k in range(n + 1)})
    pwl = {rail: [(t, supply(rail)(t)) for t in (0.0, start[rail], start[rail] + ramp, t_end)]
           for rail in (rail_io, rail_dd)}
    for pin in mod.INPUTS:
        pwl[pin] = [(t, round(mod.power_up(v_io(t), v_dd(t))[pin], 6)) for t in times]
    begin = {**{p: 0 for p in mod.INPUTS}, EXT: 0, EXT_ON: 0}
    return dict(cell=cell, netlist=str(Path(netlist).resolve()), mode=top, corner=corner, temp=temp,
                load=held_loads(mod)[0], vdd=None, transition=power_up_name(first, ramp), begin=begin,
                events=[], make=None, t_first=t0, t_end=t_end, level_end="0", pwl=pwl, step=step)


def power_up_deck(cell, netlist, case, nodes):
    """The power-up run's deck: the bench's head with every supply and
    input a waveform of its own (the case's pwl), the outside driver off."""
    mod = cells.module(cell)
    lines = sim.deck_head(cell, netlist, case["mode"], case["corner"], case["temp"], case["transition"],
                          load=case["load"])
    out = []
    for line in lines:
        f = line.split()
        if f and f[0][:1] == "V" and f[0][1:] in case["pwl"] and f[1] == f[0][1:]:
            line = f"{f[0]} {f[1]} 0 {sim.pwl(case['pwl'][f[1]])}"
        out.append(line)
    out += [f"V{pin} {pin} 0 {sim.pwl(case['pwl'][pin])}" for pin in mod.INPUTS]
    out += ["VEXT EXT 0 0", "VEXTON EXTON 0 0", *_outside_switch(mod)]
    return "\n".join(out + sim.deck_control("wave.txt", case["t_end"], nodes, currents(mod),
                                            step=case["step"])) + "\n"


def plan_power_up(cell, netlist):
    """Every power-up run (power_up_points); the runs at one corner and
    temperature (every supply and input at 0 V at t = 0) are one group."""
    _, _, nodes = probes(cell, netlist)
    out = []
    for c, t, first, ramp in power_up_points():
        case = power_up_case(cell, netlist, c, t, first, ramp)
        out.append(Planned("power_up", f"{c}_{t:g}C_{first}_first_{ramp * 1e9:g}ns", f"{c}_{t:g}C",
                           power_up_deck(cell, netlist, case, nodes), case, cell, str(Path(netlist).resolve()),
                           case["mode"], c, t, None, case["load"]))
    return out


def groups(planned):
    """{group: [Planned]} in the order the runs were planned."""
    out = {}
    for p in planned:
        out.setdefault(p.group, []).append(p)
    return out


def group_deck(members):
    """The deck one ngspice process runs for a group (sim.group_deck): each
    run's transient in turn, its waveforms to wave_<k>.txt."""
    return sim.group_deck([p.deck for p in members])


def execute(planned, root, label=None, what="held-state bench"):
    """Simulate planned runs, one ngspice process a group (its transients
    share the operating point of their start state: one hint, one
    circuit), the groups side by side in the one pool; [HeldResult] in the
    order planned.  Each run's case.json goes to root/<run folder>, each
    group's deck and logs to root/<group> (a group of one run: the same
    folder)."""
    root = Path(root).resolve()
    by_group = groups(planned)

    def one(members):
        for p in members:
            d = root / p.name
            d.mkdir(parents=True, exist_ok=True)
            (d / "case.json").write_text(json.dumps(p.case, indent=1))
        text = group_deck(members)
        gdir = root / (members[0].name if len(members) == 1 else members[0].group)
        gdir.mkdir(parents=True, exist_ok=True)
        results = _measured(hashlib.sha256(text.encode()).hexdigest(), text, gdir, tuple(members))
        out = []
        for p, r in zip(members, results):
            r = copy.deepcopy(r)
            r.case, r.load, r.vdd, r.run = root / p.name / "case.json", p.load, p.vdd, p.run
            out.append(r)
        return out
    done = runner.fanout(one, list(by_group.values()), progress=f"[{label}] {what}, groups of runs" if label else None)
    found = {r.run: r for rs in done for r in rs}
    return [found[p.run] for p in planned]


@runner.once(key=lambda text_hash, *_: text_hash)
def _measured(text_hash, text, run_dir, members):
    """The figures of one group's runs, once per deck text: a copy of the
    cell whose extracted netlist is the same byte for byte (the
    widths-unchanged damage control) asks for the same decks and gets the
    same runs (their logs in the first run's folder)."""
    waves, _ = sim.simulate_group(text, run_dir, len(members))
    out = []
    for p, wave in zip(members, waves):
        fingers, well_list, _ = probes(p.cell, p.netlist)
        if p.transition is None:
            res = HeldResult(p.mode, p.corner, p.temp, p.case["transition"])
            res.stress = stress_of(fingers, wave)
            res.forward = forward_of(p.cell, fingers, well_list, wave)
        else:
            res = HeldResult(p.mode, p.corner, p.temp, p.transition.name)
            measure(p.cell, fingers, well_list, p.mode, p.transition, wave, res)
        # a run ngspice gave up on keeps what it reached (its maxima are a
        # lower bound), and says where it stopped: a figure of its own
        # (figures.collect_stops), never a run passed over
        res.t_end = p.case["t_end"]
        if sim.stopped(wave["time"], res.t_end):
            res.stopped = float(wave["time"][-1])
        out.append(res)
    return out


def run_all(cell, netlist, root, points=None, label=None):
    """The held-state bench (plan_held), simulated."""
    return execute(plan_held(cell, netlist, points), root, label or cell)


def code_runs(cell, netlist, root, label=None):
    """The code bench (plan_codes), simulated."""
    return execute(plan_codes(cell, netlist), root, label or cell, "code bench")


def tolerance_runs(cell, netlist, root, label=None):
    """The supply tolerances (plan_tolerance), simulated."""
    return execute(plan_tolerance(cell, netlist), root, label or cell, "supply tolerances")


def power_up_all(cell, netlist, root, label=None):
    """Every power-up run (plan_power_up), simulated: stress and forward
    bias of every device (no level is checked: PAD floats while the stage
    is tri-stated)."""
    return execute(plan_power_up(cell, netlist), root, label or cell, "power-up")


def disagreements(base, other):
    """What differs between two runs of the same transition at the same
    point (the held-state figures, within the re-measure tolerances: stress
    and forward bias in V, delay and slew in s, energy in J, the static
    currents in A; the failures must be the same), as text."""
    out = []
    where = f"{base.transition} {base.mode:g} V {base.corner} {base.temp:g} C{figures.load_tag(base.load)}"

    def cmp(what, a, b, unit):
        if (a is None) != (b is None) or (a is not None and not spec.within(b, a, unit, "resim")):
            out.append(f"{where}: {what} {a} against {b}")
    for dev, pairs in base.stress.items():
        for p, v in pairs.items():
            cmp(f"stress {dev} {p}", v, other.stress.get(dev, {}).get(p), "v")
    for k, v in base.forward.items():
        cmp(f"forward {' '.join(k)}", v, other.forward.get(k), "v")
    for what, unit in (("delay", "s"), ("slew", "s"), ("energy", "j"), ("leakage", "a")):
        cmp(what, getattr(base, what), getattr(other, what), unit)
    for pin, i in base.currents.items():
        cmp(f"current {pin}", i, other.currents.get(pin), "a")
    if bool(base.failures) != bool(other.failures):
        out.append(f"{where}: failures {base.failures} against {other.failures}")
    return out


def value_of(r, measure):
    """The bench's value of what a figure measures of run r (the measures
    of remeasure.deck: ('stress', device, pair), ('forward', device or
    well, junction), ('leakage',), ('current', pin), ('delay',) ...)."""
    kind, *rest = measure
    if kind == "stop":
        return r.stopped
    if kind == "stress":
        return r.stress[rest[0]][rest[1]]
    if kind == "forward":
        return r.forward[tuple(rest)]
    if kind == "current":
        return r.currents[rest[0]]
    if kind == "level":
        return r.levels[rest[0]]
    if kind in ("delay", "slew") and rest:
        # a TIMED output's edge: (kind, delay, slew)
        return r.edges[rest[0]][1 if kind == "delay" else 2]
    return getattr(r, kind)


def worst(results):
    """{(device, pair): (volts, HeldResult)}: the largest of each pair over all runs."""
    out = {}
    for r in results:
        for dev, pairs in r.stress.items():
            for p, v in pairs.items():
                if (dev, p) not in out or v > out[(dev, p)][0]:
                    out[(dev, p)] = (v, r)
    return out
