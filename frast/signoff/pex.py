"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, capacitance (CC mode).

Capacitance only, ground and coupling: the driving stage's held-state bench
runs 900 transients; with resistances (RC mode) one run of the stage took
45 s (8 s with kpex's TICER reduction) against 1.6 s here, which would not
fit CI's hour.  The benches' stress and forward-bias maxima agreed between
RC and CC on the runs compared (within 0.015 V).

kpex runs on Python 3.12 in its own venv (.venv-kpex, made by `make venv`);
FRAST_KPEX overrides the executable.  One thread, always: its default is 32.
The netlist it writes is copied to run_dir/<cell>_pex.spice with node names
made safe for ngspice ('$' starts a comment there, so it must go) and in a
canonical order (canonical()): kpex writes the same circuit with its devices
in another order, and other names, from one run to the next (KLayout's
netlist extraction orders devices by memory address), and ngspice's matrix,
pivots and so its time steps follow the order; the same layout must give
the same bytes.
"""
import hashlib
import os
import random
import re
from pathlib import Path

from .. import runner

REPO = Path(__file__).resolve().parents[2]
KPEX_VERSION = "0.6.12"


def kpex_exe():
    exe = Path(os.environ.get("FRAST_KPEX", REPO / ".venv-kpex" / "bin" / "kpex"))
    if not exe.is_file():
        raise runner.ToolFailed(f"kpex not found at {exe}: run `make venv` (or set FRAST_KPEX)")
    return exe


def safe_node(name):
    return name.replace("\\$", "n").replace("$", "n")


def sanitise(text):
    """Rename nodes so ngspice reads them; refuse if two names collide."""
    out, seen = [], {}
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            out.append(line)
            continue
        toks = line.split()
        new = [safe_node(t) for t in toks]
        for a, b in zip(toks, new):
            if seen.setdefault(b, a) != a:
                raise ValueError(f"node names {seen[b]!r} and {a!r} both become {b!r}")
        out.append(" ".join(new))
    return "\n".join(out) + "\n"


# an unnamed net kpex numbers ($12, written n12 by safe_node); every other
# net is a port or a labelled net, whose name is the layout's
UNNAMED = re.compile(r"n\d+$")
REFINE_ROUNDS = 20        # colour refinement rounds; a netlist settles in a few


class NetlistError(ValueError):
    pass


def _elements(text, where):
    """(header comments, .SUBCKT line, [element tokens], .ENDS line) of a
    one-subcircuit netlist, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    head = [l for l in lines if l.startswith("*") and not re.match(r"\*+\s*Date:", l)]
    sub = [i for i, l in enumerate(lines) if l.upper().startswith(".SUBCKT")]
    end = [i for i, l in enumerate(lines) if l.upper().startswith(".ENDS")]
    if len(sub) != 1 or len(end) != 1 or end[0] < sub[0]:
        raise NetlistError(f"{where}: wanted one .SUBCKT ... .ENDS, found {len(sub)} and {len(end)}")
    body = [l.split() for l in lines[sub[0] + 1:end[0]] if l.strip() and not l.startswith("*")]
    return head, lines[sub[0]], body, lines[end[0]]


def _terminals(toks):
    """(nets, the rest, whether the first two nets may swap) of an element:
    a MOS (name d g s b model params) has D and S interchangeable, a
    two-terminal C either way round; a subcircuit keeps its order."""
    name = toks[0]
    if name[0] in "Cc":
        return toks[1:3], toks[3:], True
    if name[0] in "Xx":
        k = next((i for i, t in enumerate(toks[1:], 1) if "=" in t), len(toks)) - 1   # the model
        nets, rest = toks[1:k], toks[k:]
        return nets, rest, len(nets) == 4 and rest[0].startswith("sg13_")
    raise NetlistError(f"element {name}: only X and C elements are expected in a kpex netlist")


DS_PARAMS = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def _swap_ds_params(rest):
    """A MOS's model and parameters with its source's and drain's areas
    and perimeters exchanged (its D and S changed places), each parameter
    where it was."""
    vals = dict(t.split("=", 1) for t in rest if "=" in t)
    out = []
    for t in rest:
        k, eq, _ = t.partition("=")
        out.append(f"{k}={vals[DS_PARAMS[k]]}" if eq and k in DS_PARAMS and DS_PARAMS[k] in vals else t)
    return out


def merged(text, where="netlist"):
    """The canonical netlist with the fingers of each device that kpex
    writes as identical elements (the same model, nets, width, length and
    diffusion areas: in a capacitance-only extraction their nodes are the
    same nodes) written once with the kit model's multiplier m = their
    count (sg13_lv_nmos/pmos pass m to PSP's mult).  Exact for a CC
    extraction, and the benches then solve a few devices per schematic
    device instead of one per finger."""
    head, subckt, body, ends = _elements(canonical(text, where), where)
    seen, order = {}, []
    for t in body:
        key = " ".join(t[1:])
        if t[0][0] in "Xx" and len(t) > 5 and t[5].startswith("sg13_") and not any(
                x.startswith("m=") for x in t[6:]):
            if key not in seen:
                seen[key] = [t, 0]
                order.append(key)
            seen[key][1] += 1
        else:
            order.append(t)
    out = []
    for k in order:
        if isinstance(k, str):
            t, n = seen[k]
            out.append(" ".join(t + ([f"m={n}"] if n > 1 else [])))
        else:
            out.append(" ".join(k))
    return canonical("\n".join(head + [subckt] + out + [ends]) + "\n", where)


def canonical(text, where="netlist"):
    """The netlist with its elements in one order and its unnamed nets and
    elements named by what they connect, not by the order kpex met them:
    the same circuit gives the same text whatever order or names it came in.

    Unnamed nets get colours refined from their elements (kind, model,
    parameters, which terminal, the other terminals' colours) until the
    partition is stable, then are numbered n1, n2, ... in colour order;
    elements are sorted by their text with those names, D and S (and a C's
    ends) in name order, and numbered per kind."""
    head, subckt, body, ends = _elements(text, where)
    els = [_terminals(t) + (t[0],) for t in body]
    nets = {n for nets, *_ in els for n in nets}
    colour = {n: ("net", n) if not UNNAMED.match(n) else ("net?",) for n in nets}
    kind = lambda name, rest: (name[0].upper(), tuple(rest))
    for _ in range(REFINE_ROUNDS):
        sig = {n: [] for n in nets if UNNAMED.match(n)}
        for enets, rest, swap, name in els:
            for i, n in enumerate(enets):
                if n in sig:
                    role = "ds" if swap and i in (0, 2 if len(enets) == 4 else 1) else i
                    others = sorted(colour[m] for j, m in enumerate(enets) if j != i) if swap else \
                        [colour[m] for j, m in enumerate(enets) if j != i]
                    sig[n].append(repr((kind(name, rest), role, others)))
        new = dict(colour)
        for n, s in sig.items():
            new[n] = ("net?", hashlib.sha1(repr((colour[n], sorted(s))).encode()).hexdigest())
        settled = len(set(new.values())) == len(set(colour.values()))
        colour = new
        if settled:
            break
    # unnamed nets in colour order; equal colours (nets the circuit cannot
    # tell apart) by their kpex name, the only order left
    unnamed = sorted((n for n in nets if UNNAMED.match(n)),
                     key=lambda n: (colour[n], int(n[1:])))
    rename = {n: f"n{i}" for i, n in enumerate(unnamed, 1)}
    rename.update({n: n for n in nets if n not in rename})
    lines = []
    for enets, rest, swap, name in els:
        e = [rename[n] for n in enets]
        if swap:
            if len(e) == 4:
                if e[2] < e[0]:
                    # D and S change places, and so do their areas and perimeters
                    e[0], e[2] = e[2], e[0]
                    rest = _swap_ds_params(rest)
            else:
                e[0], e[1] = sorted(e[:2])
        lines.append((name[0].upper(), re.sub(r"\d+$", "", name), " ".join(e + list(rest))))
    lines.sort(key=lambda x: (x[0], x[2]))
    count, out = {}, []
    for _, prefix, rest in lines:
        count[prefix] = count.get(prefix, 0) + 1
        out.append(f"{prefix}{count[prefix]} {rest}")
    # the ports in name order: kpex writes them in another order from one
    # run to the next, and every instance reads the order from this line
    # (an independent deck's X card, the detector's instances)
    word, name, *ports = subckt.split()
    subckt = " ".join([word, name, *sorted(ports)])
    return "\n".join(head + [subckt] + out + [ends]) + "\n"


def shuffled(netlist, seed, out):
    """A copy of an extracted netlist with its elements in a random order
    (random.Random(seed)) and its unnamed nets renumbered at random: the
    same circuit as kpex might have written it.  For the benches' order
    tests."""
    head, subckt, body, ends = _elements(Path(netlist).read_text(), netlist)
    rng = random.Random(seed)
    nets = sorted({n for t in body for n in _terminals(t)[0] if UNNAMED.match(n)}, key=lambda n: int(n[1:]))
    perm = nets[:]
    rng.shuffle(perm)
    rename = dict(zip(nets, perm))
    body = [[rename.get(x, x) if 0 < i < len(t) else x for i, x in enumerate(t)] for t in body]
    rng.shuffle(body)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(head + [subckt] + [" ".join(t) for t in body] + [ends]) + "\n")
    return Path(out)


def run(gds, schematic, cell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    r = runner.run([kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--threads", "1",
                    "--gds", Path(gds).resolve(), "--schematic", Path(schematic).resolve(),
                    "--cell", cell, "--2.5D", "--mode", "CC", "--out-dir", (run_dir / "kpex").resolve()],
                   run_dir, "pex.log", check=True)
    found = sorted((run_dir / "kpex").glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if not found:
        raise runner.ToolFailed(f"kpex wrote no netlist; see {r.log}")
    out = run_dir / f"{cell}_pex.spice"
    out.write_text(merged(sanitise(found[0].read_text()), found[0]))
    return out, r


def devices(netlist):
    """The MOS fingers of an extracted netlist: [(name, d, g, s, b, model)]."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and t[5].startswith("sg13_"):
            out.append(tuple(t[:6]))
    return out


def isolboxes(netlist):
    """The isolated wells of an extracted netlist: [(name, p-well, NWell, substrate)]."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    return [tuple(t[:4]) for t in (l.split() for l in text.splitlines())
            if t and t[0][0] in "Xx" and len(t) >= 5 and t[4] == "isolbox"]


def ports(netlist, cell):
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text(),
                  re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .SUBCKT {cell}")
    return m.group(1).split()
