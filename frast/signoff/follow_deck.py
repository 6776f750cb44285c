"""The model-following bench's independent deck: every output at every
simulated vector's end, measured again by a plain ngspice deck of `meas`
statements, with its own verdict.

It shares no code with the bench (sim.py): it reads the vector lines the
cell's vector source printed (`VEC <bits> <expected>`, passed to it as data,
parsed here), the cell's levels(), supplies, loads and window(), the spec's
bench times and step control, and the extracted netlist itself, instantiated
as a subcircuit (the bench flattens it); it writes its own sources.  Each
output's level at each vector's end is `meas tran v_<pin>_<k> FIND v(<pin>)
AT=<t>` (a cell without inputs: its operating point, `op` and `print`); the
deck then judges the level itself, in ngspice, by the rule written anew
here: a 1 at least swing.high x VDDIO, a 0 at most swing.low x VDDIO (or
the module's window), a z within swing.low x VDDIO of this deck's own level
at the vector before; anything else fails.  Both are echoed to the deck's
log as `REMEASURE <measure> <value>` (the verdict 1 or 0); read() takes them
back from there, so that agreement with the bench (frast.agreement: the
level within the spec's resim tolerance for volts, the verdict exactly) is
judged on what the deck itself wrote.
"""
import re
from pathlib import Path

from .. import cells, kit, runner, spec
from .remeasure import start

# the deck's and its log's names, in its run folder
DECK = "follow.spice"
LOG = "follow.log"


def measure_name(pin, vector, what="v"):
    """The measure of an output's level at the end of a simulated vector
    (what 'v'), or of the deck's verdict on it ('ok'), in the deck and in
    its log's echo lines (ngspice names are lower case)."""
    return f"{what}_{_tag(pin, vector)}"


def _tag(pin, vector):
    return f"{pin}_{vector}".lower()


def parse(printed, mod):
    """[(bits, expected)] of the vector source's VEC lines: the words after
    VEC are the input bits (one per input, spaces between them allowed), the
    last word one expected value per output.  A line that does not read so
    is an error."""
    outs = getattr(mod, "OUTPUTS", (mod.OUTPUT,))
    out = []
    for line in printed:
        words = line.split()
        if words[:1] != ["VEC"] or len(words) < 3:
            raise ValueError(f"{line!r}: not a VEC line")
        bits, expected = "".join(words[1:-1]), words[-1]
        if len(bits) != len(mod.INPUTS) or set(bits) - {"0", "1"} or len(expected) != len(outs):
            raise ValueError(f"{line!r}: wanted {len(mod.INPUTS)} input bits and {len(outs)} expected values")
        out.append((bits, expected))
    return out


def detector_time_base(mod):
    """Whether the cell is driven on the PVT detector's time base (its
    module says BENCH = "detector": microsecond delays)."""
    return getattr(mod, "BENCH", None) == "detector"


def times(mod):
    """(step, gate input edge, vector hold) in s, as the spec states them
    for the cell's time base."""
    if detector_time_base(mod):
        step = spec.value("detector.step")
        return step, spec.value("detector.clock_edge"), step * spec.value("detector.vector_steps")
    step = spec.value("bench.step")
    return step, spec.value("bench.input_edge"), step * spec.value("bench.vector_steps")


def ends(mod, n):
    """The time of each of n vectors' end: one gate input edge before the
    next vector's inputs start to move."""
    _, edge, hold = times(mod)
    return [(k + 1) * hold - edge for k in range(n)]


def _ramp(mod, pin):
    """An input's 0-100 % ramp: the detector clock's edge on the detector's
    time base; PAD, where the cell takes it as an input (its OUTPUT is
    another pin), as fast as the outside driver moves it; any other input
    the bench's gate input edge."""
    if detector_time_base(mod):
        return spec.value("detector.clock_edge")
    if pin == "PAD" and mod.OUTPUT != "PAD":
        return spec.value("bench.outside_driver_edge")
    return spec.value("bench.input_edge")


def _ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .SUBCKT {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def rule(mod, pin, expected, mode, bits):
    """What the deck holds an output's level to, for the model's value
    `expected` under the input bits: ('in', lo, hi) volts (an open side
    None) for a 0 or a 1: the module's window where it gives one, else at
    most swing.low or at least swing.high of VDDIO; ('hold', tol) for a z:
    within swing.low x VDDIO of the level before it; None for anything else
    (an x), which no level passes."""
    if expected == "z":
        return "hold", spec.value("swing.low") * mode
    if expected not in ("0", "1"):
        return None
    if hasattr(mod, "window"):
        return ("in", *mod.window(pin, expected, mode, {p: int(b) for p, b in zip(mod.INPUTS, bits)}))
    if expected == "1":
        return "in", spec.value("swing.high") * mode, None
    return "in", None, spec.value("swing.low") * mode


def judge(tag, held_to, before=None):
    """Control lines that set ok_<tag> to 1 where the deck's own level
    v_<tag> meets held_to (a rule()), else 0, and echo it: a z needs the
    deck's level `before` (the measure of the vector before) and fails
    without one; None fails."""
    v, ok = f"v_{tag}", f"ok_{tag}"
    conds = []
    if held_to and held_to[0] == "hold" and before is not None:
        conds = [f"abs({v} - {before}) <= {held_to[1]!r}"]
    elif held_to and held_to[0] == "in":
        _, lo, hi = held_to
        conds = ([f"{v} >= {lo!r}"] if lo is not None else []) + ([f"{v} <= {hi!r}"] if hi is not None else [])
    lines = [f"let {ok} = 0"]
    if conds:
        # nested ifs: every condition must hold
        lines += [f"if {c}" for c in conds] + [f"let {ok} = 1"] + ["end"] * len(conds)
    return lines + [f'echo "REMEASURE {ok} $&{ok}"']


def deck(cell, netlist, printed, mode, corner, temp, at=None):
    """The plain deck for one run of the bench: the cell at VDDIO `mode` (the
    core supply of a cell without a pad supply), `corner`, `temp` C, driven
    by the VEC lines printed.  at: the time each vector's levels are read
    (default ends(): each vector's end; a planted test moves them)."""
    mod = cells.module(cell)
    outs = list(getattr(mod, "OUTPUTS", (mod.OUTPUT,)))
    ports = _ports(netlist, cell)
    lines = [f"* independent re-measure of the model-following bench: {cell}, {mode:g} V, {corner}, "
             f"{temp:g} C (frast.signoff.follow_deck)",
             f".include {netlist}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(corner)}",
             f".options temp={temp}"]
    if detector_time_base(mod) and getattr(mod, "SOLVER", None):
        lines.append(mod.SOLVER)        # the solver options the cell's module names for its time base
    lines.append("X1 " + " ".join(p.lower() for p in ports) + f" {cell}")
    for rail, v in mod.SUPPLIES.items():
        lines.append(f"V{rail} {rail.lower()} 0 DC {mode if v == 'vddio' else v}")
    loads = getattr(mod, "LOADS", None) or {mod.OUTPUT: spec.value("load.pad")}
    for pin, c in loads.items():
        lines.append(f"C{pin} {pin.lower()} 0 {c}")
    ctl = [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1"]
    if not mod.INPUTS:
        # a bias cell: its operating point, each output against its window
        ctl += ["op", "print " + " ".join(f"v({o.lower()})" for o in outs)]
        for o in outs:
            v = measure_name(o, 0)
            ctl += [f"let {v} = v({o.lower()})", f'echo "REMEASURE {v} $&{v}"']
            ctl += judge(_tag(o, 0), ("in", *mod.window(o, None, mode, {})))
        return "\n".join(lines + ctl + ["quit", ".endc", ".end"]) + "\n"
    vecs = parse(printed, mod)
    step, _, hold = times(mod)
    lv = mod.levels(mode)
    for i, pin in enumerate(mod.INPUTS):
        lo, hi = lv[pin]
        level = [hi if bits[i] == "1" else lo for bits, _ in vecs]
        pts = [(0.0, level[0])]
        for k in range(1, len(vecs)):
            if level[k] != level[k - 1]:
                pts += [(k * hold, level[k - 1]), (k * hold + _ramp(mod, pin), level[k])]
        lines.append(f"V{pin} {pin.lower()} 0 PWL(" + " ".join(f"{t:.6e} {x!r}" for t, x in pts) + ")")
    t_end = len(vecs) * hold
    if detector_time_base(mod):
        # the detector's time base: its print step and the detector bench's
        # largest step, as the model-following bench runs it (studies/follow_step/)
        ctl.append(f"tran {step} {t_end} 0 {max(step, spec.value('detector.bench_step'))}")
    else:
        # the step control the spec states for every bench, read from the spec itself
        ctl += [f"option trtol={spec.value('bench.trtol')} chgtol={spec.value('bench.chgtol')}",
                f"tran {step} {t_end} 0 {max(step, spec.value('bench.tmax'))}"]
    at = at or ends(mod, len(vecs))
    for i, pin in enumerate(outs):
        before = None
        for k, (bits, expected) in enumerate(vecs):
            v = measure_name(pin, k)
            ctl += [f"meas tran {v} FIND v({pin.lower()}) AT={at[k]!r}", f'echo "REMEASURE {v} $&{v}"']
            ctl += judge(_tag(pin, k), rule(mod, pin, expected[i], mode, bits), before)
            before = v
    return "\n".join(lines + ctl + ["quit", ".endc", ".end"]) + "\n"


def read(log):
    """{measure name: value} of every `REMEASURE <measure> <value>` line the
    deck echoed into its log; a measure ngspice could not evaluate echoes no
    number and is absent."""
    out = {}
    for name, text in re.findall(r"^REMEASURE (\S+) (\S+)", Path(log).read_text(errors="replace"), re.M):
        try:
            out[name] = float(text)
        except ValueError:
            pass
    return out


def run(cell, netlist, printed, mode, corner, temp, run_dir, at=None):
    """Write and run the deck in run_dir (from the operating point found
    beside the one without the isolated wells' diodes, as the held-state
    bench's independent deck starts); its log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = deck(cell, netlist, printed, mode, corner, temp, at)
    # a transient or a bias cell's operating point alike (start() leaves a
    # deck without isolated wells as it is)
    text = start(netlist, text, run_dir)
    (run_dir / DECK).write_text(text)
    return runner.run(["ngspice", "-b", DECK], run_dir, LOG).log
