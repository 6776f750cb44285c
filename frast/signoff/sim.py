"""Post-layout transient of one cell in ngspice, checked against its Verilog model.

1. The cell's vector source (<cell>_vectors.v) drives the Verilog model in
   Icarus; every printed vector carries the model's expected output:
       VEC  <bits> <expected>         simulated
       SKIP <bits> <expected> <why>   not simulated, and why
   bits one per input in INPUTS order (spaces between them allowed),
   expected one character per output (outputs()).
2. The extracted netlist is simulated with the VEC vectors as PWL sources, at
   a corner of cornerMOSlv.lib, a temperature and one VDDIO mode, one thread.
3. At the end of each vector each output must be >= swing.high x VDDIO for 1,
   <= swing.low x VDDIO for 0, and hold the level of the vector before for
   z; a cell whose outputs are bias levels, not logic swings, gives each its
   window (the module's window(pin, level, vddio, inputs) -> (lo, hi) volts).
   Any other expected value (x: the model cannot say) fails, as does a z
   with no level before it: a vector the bench cannot check is a SKIP.
4. coverage() holds the listing against the model's truth table: every
   expected value is the model's, every x is a SKIP, and every input takes
   both edges (simulated, or stated by a SKIP with its why).

The deck pieces here (the extracted cell, supplies, load, the control block)
serve every bench of the project; held.py is the held-state stress bench.
"""
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import cells, kit, model, runner, spec


class VectorError(RuntimeError):
    pass


def bench_times(mod=None):
    """(step, input edge, vector hold) in s, from the spec's step counts.  A
    cell whose module says BENCH = "detector" (the PVT detectors' delay
    cells, which take microseconds to switch) is driven on the detector's
    time base: its clock edge, step and vector hold."""
    if getattr(mod, "BENCH", None) == "detector":
        step = spec.value("detector.step")
        return step, spec.value("detector.clock_edge"), spec.value("detector.vector_steps") * step
    step = spec.value("bench.step")
    return step, spec.value("bench.input_edge"), spec.value("bench.vector_steps") * step


def modes(mod):
    """The supply modes a cell's benches run in: each VDDIO mode for a cell
    on the pad supply, the core supply alone for a cell without one."""
    if "vddio" in getattr(mod, "SUPPLIES", {}).values():
        return list(spec.value("supply.vddio_modes"))
    return [spec.value("supply.vdd")]


class Vector(NamedTuple):
    """One printed vector: its input bits (INPUTS order, e.g. '0010'), the
    model's expected output (one character per output) and, for a vector the
    bench does not simulate (a SKIP line), why; empty for a VEC line."""
    bits: str
    expected: str
    why: str = ""


def parse(text, mod):
    """[Vector] of a vector source's printout, in the order printed.  A VEC
    or SKIP line that does not read as its format says is an error, never
    passed over; so is a SKIP without its why."""
    n, n_out = len(mod.INPUTS), len(outputs(mod))
    out = []
    for line in text.splitlines():
        kind, *words = line.split() or [""]
        if kind not in ("VEC", "SKIP"):
            continue
        bits = ""
        while words and len(bits) < n and re.fullmatch("[01]+", words[0]):
            bits += words.pop(0)
        if len(bits) != n or not words:
            raise VectorError(f"{line!r}: wanted {n} input bits ({' '.join(mod.INPUTS)}), "
                              f"then the expected output")
        expected, why = words[0], " ".join(words[1:])
        if len(expected) != n_out:
            raise VectorError(f"{line!r}: {len(expected)} expected values, the cell has {outputs(mod)}")
        if kind == "VEC" and why:
            raise VectorError(f"{line!r}: a VEC line ends at its expected output")
        if kind == "SKIP" and not why:
            raise VectorError(f"{line!r}: a SKIP line says why the bench does not simulate it")
        out.append(Vector(bits, expected, why))
    return out


def printout(cell, mode, run_dir):
    """What the cell's vector source prints in this supply mode (its MODE
    parameter: round(mode x 10)), as text: Icarus's own output."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    exe = run_dir / f"vectors_{int(round(mode * 10))}"
    # relative includes: the delay cells' sources include the one they share
    runner.run(["iverilog", "-g2012", "-grelative-include", f"-Pvectors.MODE={int(round(mode * 10))}",
                "-o", exe, cells.model(cell), cells.vectors(cell)], run_dir, "iverilog.log", check=True)
    return runner.run(["vvp", "-n", exe], run_dir, "vectors.log", check=True).text()


def vectors(cell, mode, run_dir, text=None):
    """[Vector] the cell's vector source prints in this supply mode
    (printout(), or its text where given), VEC and SKIP lines in order."""
    out = parse(printout(cell, mode, run_dir) if text is None else text, cells.module(cell))
    if not simulated(out):
        raise VectorError(f"the vector source printed no simulated vector; see {Path(run_dir) / 'vectors.log'}")
    return out


def simulated(listing):
    """The vectors of a listing the bench drives (its VEC lines), in order."""
    return [v for v in listing if not v.why]


def coverage(cell, listing):
    """What a vector listing ([Vector], as printed) misses of the cell's
    model, as text; empty when it covers it.
    - Every vector's expected output is the model's truth-table row.
    - Every vector the model answers x for is a SKIP (with its why): the
      bench cannot check an x; nor a z as its first simulated vector.
    - Every input takes both edges, 0->1 and 1->0: two consecutive simulated
      vectors (as the bench drives them) show it, or a SKIP vector states it
      (its bits differ from the vector printed just before it in that
      input, that way)."""
    mod = cells.module(cell)
    table = model.truth_table(cell, outputs=outputs(mod))
    problems = []
    for v in listing:
        line = f"{'SKIP' if v.why else 'VEC'} {v.bits} {v.expected}"
        if v.expected != table[v.bits]:
            problems.append(f"{line}: the model says {table[v.bits]}")
        if not v.why and "x" in table[v.bits]:
            problems.append(f"{line}: the model answers x, which the bench cannot check: a SKIP with its why")
    sims = simulated(listing)
    if not sims:
        problems.append("no simulated vector")
    elif "z" in sims[0].expected:
        problems.append(f"VEC {sims[0].bits} {sims[0].expected}: the first simulated vector expects z, "
                        f"with no level before it to hold")
    pairs = list(zip(sims, sims[1:])) + [(a, b) for a, b in zip(listing, listing[1:]) if b.why]
    edges = {(i, a.bits[i] + b.bits[i]) for a, b in pairs for i in range(len(mod.INPUTS))}
    for i, pin in enumerate(mod.INPUTS):
        for edge, name in (("01", "rising"), ("10", "falling")):
            if (i, edge) not in edges:
                problems.append(f"{pin}: no {name} edge ({edge[0]}->{edge[1]}): no two consecutive "
                                f"simulated vectors show it and no SKIP vector states it")
    return problems


def input_edge(mod, pin):
    """An input's 0-100 % ramp: the bench's input edge for a gate input
    (bench_times); a pad node
    the cell takes as an input (its OUTPUT is not PAD) moves no faster than
    the outside driver drives the bus (bench.outside_driver_edge)."""
    if pin == "PAD" and getattr(mod, "OUTPUT", None) != "PAD":
        return spec.value("bench.outside_driver_edge")
    return bench_times(mod)[1]


def outputs(mod):
    """The cell's outputs: OUTPUTS, or its one OUTPUT."""
    return tuple(getattr(mod, "OUTPUTS", (mod.OUTPUT,)))


def loads(mod):
    """{output: F} the benches load: the module's LOADS, or the PAD load on
    its one OUTPUT."""
    return dict(getattr(mod, "LOADS", {mod.OUTPUT: spec.value("load.pad")}))


def pwl(points):
    """A PWL source body from [(t, v)]."""
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def ramp_points(changes, start, edge):
    """[(t, v)] of a source that starts at `start` and ramps in `edge` to each
    (t, v) of `changes` (sorted by t)."""
    pts, v0 = [(0.0, start)], start
    for t, v in changes:
        if v != v0:
            pts += [(t, v0), (t + edge, v)]
            v0 = v
    return pts


def deck_head(cell, netlist, mode, corner, temp, title, load=None, vdd=None):
    """The lines every bench starts with: models, temperature, the extracted
    cell flattened (so its node names are top-level), supplies and load
    (loads(), or load on the cell's OUTPUT where given; vdd: the core
    supply's level where it is not the spec's)."""
    mod = cells.module(cell)
    # continuation lines joined first: a long port list must not spill
    # into the deck line above the body
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"^\.SUBCKT.*?\n(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not body:
        raise ValueError(f"{netlist}: no .SUBCKT ... .ENDS body")
    lines = [f"* {cell} {title}: VDDIO={mode:g} V, {corner}, {temp:g} C",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(corner)}",
             f".temp {temp:g}",
             "* extracted cell, flattened so its node names are top-level names",
             body.group(1).rstrip()]
    for net, v in mod.SUPPLIES.items():
        if vdd is not None and v == spec.value("supply.vdd"):
            v = vdd
        lines.append(f"V{net} {net} 0 {mode if v == 'vddio' else v}")
    # a given load is the OUTPUT's; every other output keeps its LOADS
    for net, c in ({**loads(mod), mod.OUTPUT: load} if load is not None else loads(mod)).items():
        lines.append(f"CLOAD_{net} {net} 0 {c:g}")
    return lines


def step_control(unit=None):
    """The transient's step control: the tran line's first number (the
    print step) `unit` (bench.step unless given: a power-up bench's longer
    one), its largest step bench.tmax (or unit, where that is longer), and
    ngspice's truncation-error factor and charge tolerance (bench.trtol,
    bench.chgtol); all from the spec, chosen by the convergence study
    (studies/step_control/).  Returns (option line, print step, tmax).  A
    largest step below the print step is not said through the spec (the
    study's finer reference replaces this function)."""
    unit = unit or spec.value("bench.step")
    tmax = max(spec.value("bench.tmax"), unit)
    return (f"option trtol={spec.value('bench.trtol'):g} chgtol={spec.value('bench.chgtol'):g}", unit, tmax)


def deck_control(out_file, t_end, nodes, currents=("VIOVDD",), step=None, fixed=False):
    """The control block: OSDI models, one thread, the transient under
    step_control() (print step `step`, default bench.step), or where fixed
    (a cell on the detector's time base, whose solver options its module
    names) the print step `step` and the largest step the detector bench's,
    detector.bench_step (studies/follow_step/: every level and verdict as
    with every step `step` long); the waveforms written to out_file."""
    if fixed:
        opts, unit, tmax = [], step, max(step, spec.value("detector.bench_step"))
    else:
        opt, unit, tmax = step_control(step)
        opts = [opt]
    return [".control",
            f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
            "set num_threads=1",
            *opts,
            "set wr_singlescale", "set wr_vecnames",
            f"tran {unit:.3e} {t_end:.6e} 0 {tmax:.3e}",
            f"wrdata {out_file} " + " ".join(f"v({n})" for n in nodes)
            + " " + " ".join(f"i({c})" for c in currents),
            "quit", ".endc", ".end"]


def op_deck(deck_text):
    """The operating-point deck of op_hint(): the bench's circuit without
    its isolated wells' diodes, each PWL source at its t = 0 value (all an
    operating point reads of it) and one title, so that every run that
    starts from the same state at the same point asks for the same text.
    None for a deck without isolated wells."""
    lines, wells = ["* operating-point hint"], 0
    circuit, _, control = deck_text.partition("\n.control\n")
    for line in circuit.splitlines()[1:]:
        t = line.split()
        if len(t) > 4 and t[0][:1] in "Xx" and t[4] == "isolbox":
            wells += 1
            continue
        m = re.match(r"^(V\S+ \S+ \S+) PWL\(\S+ (\S+)[ )]", line)
        if m:
            line = f"{m.group(1)} {m.group(2)}"
        # a load's value does not enter the operating point: runs at
        # either PAD load share it
        line = re.sub(r"^(CLOAD_\S+ \S+ \S+) \S+$", r"\1 1", line)
        lines.append(line)
    # of the control block the models and the one thread; the rest (step
    # control, transients, a group's alter lines) is the transients' own
    lines += [".control", *(l for l in control.splitlines() if l.startswith(("pre_osdi ", "set num_threads"))),
              "op", "print all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n" if wells else None


@runner.once(key=lambda text_hash, text, run_dir: text_hash)
def _op_point(text_hash, text, run_dir):
    """The nodesets of one operating-point deck, run once per text
    (op_deck's text is what it depends on), in the first asker's run_dir."""
    (run_dir / "op_hint.spice").write_text(text)
    r = runner.run(["ngspice", "-b", "op_hint.spice"], run_dir, "op_hint.log")
    found = re.findall(r"^(\S+) = (\S+)$", r.text(), re.M)
    volts = [(n, v) for n, v in found if "#" not in n and not n.startswith(("i(", "@"))]
    if not volts:
        raise runner.ToolFailed(f"the operating-point hint found no node voltage; see {r.log}")
    return tuple(f".nodeset v({n.removeprefix('v(').removesuffix(')')})={v}" for n, v in volts)


def op_hint(deck_text, run_dir):
    """`.nodeset` lines for the deck's operating point, from the same circuit
    without its isolated wells' diodes.  With them (the kit's isolbox), the
    operating point may settle on a false solution (a forward-biased
    p-well/deep-n-well diode carrying milliamps); their reverse leakage
    barely moves a node, so the point without them is a start beside the
    true one.  The nodesets are released once the point is found.  Runs
    that share a start state at a PVT point share one operating-point run
    (op_deck(): the same text; the held-state bench's 30 transitions start
    from 6 states)."""
    text = op_deck(deck_text)
    if text is None:
        return []
    return list(_op_point(hashlib.sha256(text.encode()).hexdigest(), text, Path(run_dir)))


def stopped(t, t_end):
    """Why a transient's waveforms (t: its time points) did not reach the
    deck's end (ngspice gave up: "Timestep too small"), or None."""
    if len(t) and t[-1] >= t_end * (1 - 1e-6):
        return None
    return f"ngspice stopped at {(t[-1] if len(t) else 0.0) * 1e9:.3f} ns of {t_end * 1e9:g} ns"


def _split(text):
    """(circuit lines, control lines) of a single-run deck; its title, tran
    and wrdata lines are the run's own."""
    head, sep, ctl = text.partition("\n.control\n")
    if not sep:
        raise ValueError("a deck without a .control block cannot join a group")
    return head.splitlines()[1:], ctl.splitlines()


def _value(card):
    """(name, value) of a V or C card: the name lower-cased as ngspice
    knows it, the value as alter takes it (a PWL's points as a vector)."""
    f = card.split(None, 3)
    m = re.fullmatch(r"PWL\((.*)\)", f[3].strip(), re.S)
    return f[0].lower(), (f"@{f[0].lower()}[pwl] = [ {m.group(1)} ]" if m else f"{f[0].lower()} = {f[3].strip()}")


def group_deck(decks):
    """One deck that runs the transients of several single-run decks in one
    ngspice process, so the circuit is read once: the first deck's circuit
    (and title), then for each run the sources and capacitors whose values
    differ from the run before set with `alter`, its own tran line, its
    waveforms to wave_<k>.txt and `destroy all` (the vectors, not the
    circuit).  Each tran finds its own operating point from the same
    nodesets, so a run gives the same figures in a group as alone.  Every
    deck must be the same circuit: lines other than V and C cards alike,
    and those with the same names."""
    parts = [_split(d) for d in decks]
    first_lines, first_ctl = parts[0]
    keep = [l for l in first_ctl if not l.startswith(("tran ", "wrdata ", "quit", ".endc", ".end"))]
    body = [decks[0].splitlines()[0], *first_lines, ".control", *keep]
    prev = first_lines
    for k, (lines, ctl) in enumerate(parts):
        if len(lines) != len(prev):
            raise ValueError(f"deck {k} of the group is another circuit ({len(lines)} lines, not {len(prev)})")
        for a, b in zip(prev, lines):
            if a == b:
                continue
            if a.split()[:1] != b.split()[:1] or a[:1].upper() not in "VC":
                raise ValueError(f"deck {k} of the group is another circuit: {a!r} against {b!r}")
            body.append("alter " + _value(b)[1])
        own = [l for l in ctl if l.startswith(("option ",))]
        if own != [l for l in first_ctl if l.startswith("option ")]:
            raise ValueError(f"deck {k} of the group has other options: {own}")
        tran = next(l for l in ctl if l.startswith("tran "))
        wr = next(l for l in ctl if l.startswith("wrdata "))
        body += [tran, re.sub(r"^wrdata \S+", f"wrdata wave_{k}.txt", wr)]
        body.append("destroy all")
        prev = lines
    return "\n".join(body + ["quit", ".endc", ".end"]) + "\n"


def simulate_group(deck_text, run_dir, n):
    """Run a group deck (group_deck) of n transients in run_dir; [waveforms]
    in order, as simulate() gives one."""
    run_dir = Path(run_dir)
    hint = op_hint(deck_text, run_dir)
    if hint:
        deck_text = deck_text.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
    (run_dir / "bench.spice").write_text(deck_text)
    files = [run_dir / f"wave_{k}.txt" for k in range(n)]
    for f in files:
        f.unlink(missing_ok=True)
    r = runner.run(["ngspice", "-b", "bench.spice"], run_dir, "ngspice.log")
    missing = [f.name for f in files if not f.is_file()]
    if missing:
        raise runner.ToolFailed(f"ngspice wrote no {missing[0]} (exit {r.returncode}); see {r.log}")
    waves = [read_wrdata(f) for f in files]
    for f in files:
        f.unlink()
    return waves, r


def simulate(deck_text, run_dir):
    """Run ngspice on the deck in run_dir; the waveforms as {name: array},
    names lower-cased.  The waveform file is removed (never kept).  A deck
    with isolated wells starts from op_hint()'s nodesets."""
    run_dir = Path(run_dir)
    hint = op_hint(deck_text, run_dir)
    if hint:
        deck_text = deck_text.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
    (run_dir / "bench.spice").write_text(deck_text)
    wave_file = run_dir / "wave.txt"
    if wave_file.exists():
        wave_file.unlink()
    r = runner.run(["ngspice", "-b", "bench.spice"], run_dir, "ngspice.log")
    if not wave_file.is_file():
        raise runner.ToolFailed(f"ngspice wrote no waveform (exit {r.returncode}); see {r.log}")
    wave = read_wrdata(wave_file)
    wave_file.unlink()
    return wave, r


def deck(cell, netlist, vecs, mode, corner, temp, out_file):
    mod = cells.module(cell)
    step, edge, hold = bench_times(mod)
    lines = deck_head(cell, netlist, mode, corner, temp, "model-following bench")
    lv = mod.levels(mode)
    for i, pin in enumerate(mod.INPUTS):
        lo, hi = lv[pin]
        bits = [v[0][i] for v in vecs]
        changes = [(k * hold, hi if bits[k] == "1" else lo) for k in range(1, len(bits))]
        ramp = input_edge(mod, pin)
        lines.append(f"V{pin} {pin} 0 {pwl(ramp_points(changes, hi if bits[0] == '1' else lo, ramp))}")
    if getattr(mod, "SOLVER", None):
        lines.append(mod.SOLVER)         # solver options the cell's module names
    currents = [f"V{n}" for n, v in mod.SUPPLIES.items() if v == "vddio"] or ["VVDD"]
    return "\n".join(lines + deck_control(out_file, len(vecs) * hold, list(outputs(mod)),
                                          currents, step, fixed=getattr(mod, "BENCH", None) == "detector")) + "\n"


class Level(NamedTuple):
    """One output's level at one simulated vector's end, as the bench read
    and judged it (what an independent deck re-measures: signoff.follow_deck).
    against: the (lo, hi) volts it had to lie in, an open side None (a 1:
    (swing.high x VDDIO, None); a z: the level before it, +- swing.low x
    VDDIO); None where nothing could be (an x, a z with no level before).
    A cell without inputs has one Level per output at its operating point
    (vector 0, time None)."""
    pin: str
    vector: int             # its index among the simulated vectors (the VEC lines, in order)
    time: float | None      # s: where it was read
    volts: float
    expected: str           # the model's value: '0', '1', 'z' (anything else fails); '' at an
                            # operating point, which its window alone judges
    against: tuple | None
    ok: bool                # the bench's verdict on it


@dataclass
class SimResult:
    mode: float
    corner: str
    temp: float = None
    failures: list = field(default_factory=list)
    seconds: float = 0.0
    vectors: int = 0
    skipped: list = field(default_factory=list)     # [Vector] the source marks SKIP, with why
    levels: list = field(default_factory=list)      # [Level]: every output at every simulated vector's end
    printed: list = field(default_factory=list)     # the VEC lines as the vector source printed them


def read_wrdata(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def level_problem(v, expected, mode, window=None):
    """Why a settled output level v (V) is not the logic level expected
    ('1' or '0') at this VDDIO, or None: a 1 needs >= swing.high x VDDIO,
    a 0 <= swing.low x VDDIO; window (lo, hi) replaces both where given."""
    if window is not None:
        lo, hi = window
        if not lo <= v <= hi:
            return f"{v:.3f} V, model says {expected} (needs {lo:.3f} to {hi:.3f})"
        return None
    hi, lo = spec.value("swing.high") * mode, spec.value("swing.low") * mode
    if expected == "1" and v < hi:
        return f"{v:.3f} V, model says 1 (needs >= {hi:.2f})"
    if expected == "0" and v > lo:
        return f"{v:.3f} V, model says 0 (needs <= {lo:.2f})"
    return None


def check(cell, vecs, mode, corner, wave, temp=None):
    """Each simulated vector's settled output against the model's value: a
    1 or 0 its level (or window), a z the level of the vector before; any
    other value (x) fails, as does a z with no vector before it."""
    mod = cells.module(cell)
    _, edge, hold = bench_times(mod)
    res = SimResult(mode, corner, temp, vectors=len(vecs))
    wave = {k.lower(): v for k, v in wave.items()}
    t = wave["time"]
    why = stopped(t, len(vecs) * hold)
    if why:
        # a level past the waveform's end would be its last sample again
        res.failures.append(why)
        return res
    window = getattr(mod, "window", None)
    for i, pin in enumerate(outputs(mod)):
        out, end_v = wave[f"v({pin.lower()})"], None
        for k, (bits, outs, *_) in enumerate(vecs):
            exp = outs[i]
            t_end = (k + 1) * hold - edge
            v = float(np.interp(t_end, t, out))
            where = f"vector {k} ({bits}) at {t_end * 1e9:.2f} ns: {pin}="
            why, against = None, None
            if exp in ("0", "1"):
                inputs = {name: int(b) for name, b in zip(mod.INPUTS, bits)}
                win = window(pin, exp, mode, inputs) if window else None
                why = level_problem(v, exp, mode, win)
                against = win or ((spec.value("swing.high") * mode, None) if exp == "1"
                                  else (None, spec.value("swing.low") * mode))
            elif exp == "z" and end_v is None:
                why = f"{v:.3f} V, model says z with no level before it to hold"
            elif exp == "z":
                against = (end_v - spec.value("swing.low") * mode, end_v + spec.value("swing.low") * mode)
                if abs(v - end_v) > spec.value("swing.low") * mode:
                    why = f"{v:.3f} V, model says z: it moved from {end_v:.3f} V"
            else:
                why = (f"{v:.3f} V, model says {exp}: a simulated vector must "
                       f"expect 0, 1 or z (one the bench cannot check is a SKIP)")
            if why:
                res.failures.append(where + why)
            # kept for the independent deck: what was read, where, and its verdict
            res.levels.append(Level(pin, k, t_end, v, exp, against, why is None))
            end_v = v
    return res


def run_levels(cell, netlist, mode, corner, run_dir, temp):
    """A cell with no inputs (a bias cell): its operating point, each output
    against the window its module gives (window(pin, None, vddio, {}))."""
    mod = cells.module(cell)
    lines = deck_head(cell, netlist, mode, corner, temp, "operating point")
    outs = list(outputs(mod))
    lines += [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
              "set num_threads=1", "op", "print " + " ".join(f"v({o})" for o in outs),
              "quit", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    # with isolated wells, from beside the point without their diodes (op_hint)
    hint = op_hint(text, run_dir)
    if hint:
        text = text.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
    (run_dir / "bench.spice").write_text(text)
    r = runner.run(["ngspice", "-b", "bench.spice"], run_dir, "ngspice.log")
    res = SimResult(mode, corner, temp, vectors=1, seconds=r.seconds)
    for o in outs:
        m = re.search(rf"^v\({o}\)\s*=\s*(\S+)", r.text(), re.M | re.I)
        if not m:
            res.failures.append(f"no operating point of {o}; see {r.log}")
            continue
        win = mod.window(o, None, mode, {})
        why = level_problem(float(m.group(1)), "1", mode, win)
        if why:
            res.failures.append(f"{o}={why}")
        res.levels.append(Level(o, 0, None, float(m.group(1)), "", win, why is None))
    return res


def run(cell, netlist, mode, corner, run_dir, temp=None):
    temp = spec.value("pvt.nominal_temperature") if temp is None else temp
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not cells.module(cell).INPUTS:
        return run_levels(cell, netlist, mode, corner, run_dir, temp)
    text = printout(cell, mode, run_dir)
    listing = vectors(cell, mode, run_dir, text)
    vecs = simulated(listing)
    wave, r = simulate(deck(cell, netlist, vecs, mode, corner, temp, "wave.txt"), run_dir)
    res = check(cell, vecs, mode, corner, wave, temp)
    res.seconds = r.seconds
    res.skipped = [v for v in listing if v.why]
    # the source's own VEC lines, as printed: the independent deck's data
    res.printed = [line for line in text.splitlines() if line.split()[:1] == ["VEC"]]
    return res
