"""The independent re-measurement: a plain ngspice deck of meas and vecmax
statements, written from a run's case (case.json) without the bench's code.

It shares no code with the benches (sim.py, held.py): it reads the case (the
schedule in logic levels and times), the cell's level table and supplies, the
hand-written schematic and the extracted netlist itself, instantiates the
extracted cell as a subcircuit (the bench flattens it), builds its own
sources, and lets ngspice measure: a stress maximum by vecmax(abs(...)) over
each finger's two nodes, a delay and a slew by meas TRIG/TARG, an energy by
meas INTEG.  Each value is echoed to the deck's log as `REMEASURE <measure>
<value>`; read() takes it back from there, so that agreement with the bench
(frast.agreement, the spec's resim tolerances) is judged on what the deck
itself wrote.  It catches a wrong orientation, a swapped edge or sense, a
min for a max, a wrong scale or corner.
"""
import json
import re
from pathlib import Path

from .. import cells, kit, runner, spec

def _subckt(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .SUBCKT {cell}")
    fingers = [l.split()[:6] for l in text.splitlines()
               if l[:1] in "Xx" and len(l.split()) > 5 and l.split()[5].startswith("sg13_")]
    return m.group(1).split(), fingers


def _schematic_devices(cell):
    """{name: (model, D, G, S, B)} from the hand-written schematic's M cards
    (a composed cell's expanded flat, as its layout names the nets)."""
    text = cells.flat_netlist(cell)
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Mm" and len(f) >= 6:
            out[f[0]] = (f[5], f[1], f[2], f[3], f[4])
    return out


def _wells(netlist, mod):
    """{(name, junction): (p node, n node)} of the wells' own junctions, read
    from the extracted netlist here (as the bench names them: 'isolbox <p-well
    net>' PW-NW and SUB-NW, 'NWell <net>' SUB-NW)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    sub = [n for n, v in mod.SUPPLIES.items() if v == 0.0][0]
    out = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 5 and t[0][:1] in "Xx" and t[4] == "isolbox":
            name = "isolbox " + t[1].split(".")[0]
            out[(name, "PW-NW")] = (t[1], t[2])
            out[(name, "SUB-NW")] = (t[3], t[2])
        elif len(t) >= 6 and t[0][:1] in "Xx" and t[5] == "sg13_lv_pmos" and t[4].split(".")[0] != sub:
            out.setdefault(("NWell " + t[4].split(".")[0], "SUB-NW"), (sub, t[4]))
    return out


def _node(n, ports):
    """The name ngspice gives the subcircuit's node n from the top level."""
    return n.lower() if n in ports else f"x1.{n.lower()}"


def _fingers_of(cell, netlist, device):
    """[(D, G, S, B node)] of the fingers of one schematic device."""
    mdl, d, g, s, b = _schematic_devices(cell)[device]
    ports, fingers = _subckt(netlist, cell)
    out = []
    for _, fd, fg, fs, fb, fm in fingers:
        net = lambda n: n.split(".")[0]
        if fm != mdl or net(fg) != g or net(fb) != b or {net(fd), net(fs)} != {d, s}:
            continue
        if net(fd) != d:
            fd, fs = fs, fd
        out.append(tuple(_node(n, ports) for n in (fd, fg, fs, fb)))
    if not out:
        raise ValueError(f"{netlist}: no finger of {device} found")
    return out


def _source(name, node, start, changes, edge):
    pts = [(0.0, start)]
    level = start
    for t, v in sorted(changes):
        if v != level:
            pts.append((t, level))
            pts.append((t + edge, v))
            level = v
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def deck(case, measures):
    """The plain deck for one case and a list of measures:
    ('stress', device, pair), ('forward', device or well, junction),
    ('delay',), ('slew',), ('energy',), ('peak',), ('leakage',), ('current', pin), ('level', pin),
    ('stop',) (the last time reached, where ngspice gives up before the end)."""
    cell, mode = case["cell"], case["mode"]
    mod = cells.module(cell)
    ports, _ = _subckt(case["netlist"], cell)
    vdd = case.get("vdd")
    lv = mod.levels(mode) if vdd is None else mod.levels(mode, vdd)
    edge = spec.value("bench.input_edge")
    step = case.get("step") or spec.value("bench.step")
    # a power-up case gives every supply and input as a waveform of its own
    pwl = case.get("pwl", {})
    ev = case["events"]
    lines = [f"* independent re-measure of {cell} {case['transition']}, VDDIO {mode} V, "
             f"{case['corner']}, {case['temp']} C (frast.signoff.remeasure)",
             f".include {case['netlist']}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {case['corner']}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(case['corner'])}",
             f".options temp={case['temp']}",
             "X1 " + " ".join(p.lower() for p in ports) + f" {cell}"]
    for rail, v in mod.SUPPLIES.items():
        if rail in pwl:
            lines.append(f"V{rail} {rail.lower()} 0 PWL(" + " ".join(f"{t:.6e} {x:g}" for t, x in pwl[rail]) + ")")
            continue
        if vdd is not None and v == spec.value("supply.vdd"):
            v = vdd
        lines.append(f"V{rail} {rail.lower()} 0 DC {mode if v == 'vddio' else v}")
    for pin in mod.INPUTS:
        if pin in pwl:
            lines.append(f"V{pin} {pin.lower()} 0 PWL(" + " ".join(f"{t:.6e} {x:g}" for t, x in pwl[pin]) + ")")
            continue
        lo_hi = lv[pin]
        lines.append(_source(pin, pin.lower(), lo_hi[case["begin"][pin]],
                             [(t, lo_hi[l]) for t, c, l in ev if c == pin], edge))
    # outside driver: a level source and a switch control, as the case says
    lines.append(_source("OUT", "outlvl", mode * case["begin"]["EXT"],
                         [(t, mode * l) for t, c, l in ev if c == "EXT"],
                         spec.value("bench.outside_driver_edge")))
    lines.append(_source("OUTCTL", "outctl", float(case["begin"]["EXT_ON"]),
                         [(t, float(l)) for t, c, l in ev if c == "EXT_ON"], edge))
    lines += [f"S1 {mod.OUTPUT.lower()} outlvl outctl 0 outsw",
              f".model outsw sw vt=0.5 vh=0.1 ron={spec.value('bench.outside_driver_r')} roff=1e12",
              f"Cpad {mod.OUTPUT.lower()} 0 {case['load']}",
              # the cell's other outputs at the loads its module states
              *[f"Cout_{pin.lower()} {pin.lower()} 0 {c}" for pin, c in getattr(mod, "LOADS", {}).items()
                if pin != mod.OUTPUT],
              ".control",
              f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
              "set num_threads=1",
              # the step control the spec states for every bench (largest step,
              # truncation-error factor, charge tolerance), from the spec itself
              f"option trtol={spec.value('bench.trtol')} chgtol={spec.value('bench.chgtol')}",
              f"tran {step} {case['t_end']} 0 {max(step, spec.value('bench.tmax'))}"]
    out = mod.OUTPUT.lower()
    # static currents: read at t = 0, the start state's operating point (the
    # bench's definition; a node that floats in a held state, as GN3 and GP3
    # may at VDDIO = VDD, drifts during the lead hold and takes its currents along)
    t_static = 0
    wells = _wells(case["netlist"], mod)
    for k, m in enumerate(measures):
        tag = measure_name(k)
        if m[0] == "forward" and (m[1], m[2]) in wells:
            p_node, n_node = (_node(n, ports) for n in wells[(m[1], m[2])])
            lines.append(f"let {tag} = vecmax(v({p_node})-v({n_node}))")
        elif m[0] == "forward":
            _, device, junction = m
            # forward: the bulk above the n+ (nMOS) or below the p+ (pMOS)
            pmos = "pmos" in _schematic_devices(cell)[device][0]
            terms = []
            for f in _fingers_of(cell, case["netlist"], device):
                node = dict(zip("DGSB", f))
                a, b = (node[junction[0]], node["B"]) if pmos else (node["B"], node[junction[0]])
                terms.append(f"vecmax(v({a})-v({b}))")
            lines.append(f"let {tag} = {terms[0]}")
            for t in terms[1:]:
                lines += [f"let {tag}_f = {t}", f"if {tag}_f > {tag}", f"let {tag} = {tag}_f", "end"]
        elif m[0] == "stop":
            # where ngspice gave up on the run: the last time it reached
            lines.append(f"let {tag} = vecmax(time)")
        elif m[0] == "leakage":
            lines.append(f"meas tran {tag}_i FIND i(viovdd) AT={t_static}")
            lines.append(f"let {tag} = -{tag}_i")
        elif m[0] == "current":
            lines.append(f"meas tran {tag}_i FIND i(v{m[1].lower()}) AT={t_static}")
            lines.append(f"let {tag} = -{tag}_i")
        elif m[0] == "stress":
            _, device, pair = m
            terms = []
            for f in _fingers_of(cell, case["netlist"], device):
                node = dict(zip("DGSB", f))
                terms.append(f"vecmax(abs(v({node[pair[0]]})-v({node[pair[1]]})))")
            # the largest over fingers: a running max with let
            lines.append(f"let {tag} = {terms[0]}")
            for t in terms[1:]:
                lines.append(f"let {tag}_f = {t}")
                lines.append(f"if {tag}_f > {tag}")
                lines.append(f"let {tag} = {tag}_f")
                lines.append("end")
        elif m[0] == "level":
            # an output's level where the run ends
            lines.append(f"meas tran {tag} FIND v({m[1].lower()}) AT={case['t_end']}")
        elif m[0] == "peak":
            # the largest current drawn from IOVDD: its source's current is negative then
            lines.append(f"meas tran {tag}_i MIN i(viovdd) FROM={case['t_first']} TO={case['t_end']}")
            lines.append(f"let {tag} = -{tag}_i")
        else:
            # OUTPUT's edge, or (a measure naming its pin) another output's
            edge_of = case["edges"][m[1]] if len(m) > 1 else case
            make = edge_of["make"]
            out = m[1].lower() if len(m) > 1 else mod.OUTPUT.lower()
            t_make = max(t for t, c, _ in ev if c == make)
            up = edge_of["level_end"] == "1"
            sense = "RISE=1" if up else "FALL=1"
            if m[0] == "delay":
                lo, hi = lv[make]
                falls = [l for t, c, l in ev if c == make][-1] == 0
                lines.append(f"meas tran {tag} TRIG v({make.lower()}) VAL={(lo + hi) / 2} "
                             f"TD={t_make} {'FALL=1' if falls else 'RISE=1'} "
                             f"TARG v({out}) VAL={_swing(mod, mode)[1]} TD={t_make} {sense}")
            elif m[0] == "slew":
                p10, _, p90 = _swing(mod, mode)
                a, b = (p10, p90) if up else (p90, p10)
                lines.append(f"meas tran {tag} TRIG v({out}) VAL={a} TD={t_make} {sense} "
                             f"TARG v({out}) VAL={b} TD={t_make} {sense}")
            elif m[0] == "energy":
                lines.append(f"meas tran {tag}_q INTEG i(viovdd) FROM={case['t_first']} TO={case['t_end']}")
                lines.append(f"let {tag} = -{tag}_q * {mode}")
            else:
                raise ValueError(f"unknown measure {m!r}")
        lines.append(f'echo "REMEASURE {tag} $&{tag}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _swing(mod, mode):
    """(10 %, 50 %, 90 %) of the output's swing in volts, written here
    from the spec and the module (not held.swing_points): 0 to VDDIO, or
    the module's swing(mode) for an output whose low level is a bias."""
    if not hasattr(mod, "swing"):
        return spec.value("swing.low") * mode, mode / 2, spec.value("swing.high") * mode
    a, b = mod.swing(mode)
    return a + spec.value("swing.low") * (b - a), (a + b) / 2, a + spec.value("swing.high") * (b - a)


def _ngspice(run_dir, deck_name):
    # one job of the project's one pool of tool runs (the deck is this
    # module's own; the runner only runs it)
    return runner.run(["ngspice", "-b", deck_name], run_dir, deck_name.replace(".spice", ".log")).log


def start(netlist, text, run_dir):
    """The deck (one that .includes netlist) with .nodeset lines for its
    start: ngspice's operating point of the same deck over a copy of the
    netlist without its isolboxes (whose p-well diode can hold a false
    operating point), so the real one is found beside it.  The independent
    decks' own (this one's and the model-following bench's, follow_deck)."""
    lines = Path(netlist).read_text().splitlines()
    kept = [l for l in lines if not (len(l.split()) > 4 and l.split()[4] == "isolbox")]
    if len(kept) == len(lines):
        return text
    (run_dir / "no_isolbox.spice").write_text("\n".join(kept) + "\n")
    op = text.replace(f".include {netlist}", f".include {run_dir / 'no_isolbox.spice'}")
    # the analysis (a transient, a DC sweep: dc_deck, or a bias cell's
    # operating point: follow_deck) replaced by an op of its own
    op = op[:re.search(r"^(tran |dc |op$)", op, re.M).start()] + "op\nprint all\nquit\n.endc\n.end\n"
    (run_dir / "start.spice").write_text(op)
    found = re.findall(r"^(\S+) = (\S+)$", _ngspice(run_dir, "start.spice").read_text(), re.M)
    sets = [f".nodeset v({n})={v}" for n, v in found if "#" not in n and "(" not in n]
    if not sets:
        raise RuntimeError(f"the re-measure deck's start gave no node voltage; see {run_dir / 'start.log'}")
    return text.replace("\n.control\n", "\n" + "\n".join(sets) + "\n.control\n", 1)


def measure_name(k):
    """The name of the k-th measure in the deck and in its log's echo lines."""
    return f"m{k}"


def read(log):
    """{measure name: value} of every `REMEASURE <measure> <value>` line the
    deck echoed into its log; a measure ngspice could not evaluate echoes no
    number and is absent."""
    return echoed(log, "REMEASURE")


def echoed(log, word):
    """{measure name: value} of every `<word> m<k> <value>` line an
    independent deck echoed into its log (this one's, dc_deck's); a value
    that is no number is absent."""
    found = re.findall(rf"^{word} (m\d+) (\S+)", Path(log).read_text(errors="replace"), re.M)
    out = {}
    for name, text in found:
        try:
            out[name] = float(text)
        except ValueError:
            pass
    return out


def run(case_path, measures, run_dir):
    """Re-measure; returns the deck's log and [value] in the order of
    measures (V, s, J, A), the k-th read back from the log under
    measure_name(k)."""
    case = json.loads(Path(case_path).read_text())
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "remeasure.spice").write_text(start(case["netlist"], deck(case, measures), run_dir))
    log = _ngspice(run_dir, "remeasure.spice")
    found = read(log)
    missing = [m for k, m in enumerate(measures) if measure_name(k) not in found]
    if missing:
        raise RuntimeError(f"the re-measure deck gave no value for {missing[0]}; see {log}")
    return log, [found[measure_name(k)] for k in range(len(measures))]
