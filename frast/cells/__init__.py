"""Frast's cells: one folder each, frast/cells/<cell>/, holding

    cell.py               its parameters, its drawing and how benches drive it
    <cell>.cdl            its hand-written schematic
    <cell>.v              its Verilog model: every schematic port, a supply
                          as supply1 (power) or supply0 (ground)
    <cell>_vectors.v      the vector source of its model-following bench
    <cell>_array<N>.cdl   the hand-written netlist of its abutment array

A composed cell (a driving stage of slices and their bias cells) names its
subcells in SUBCELLS and instantiates them in its schematic with X cards; the
sign-off steps see it flat: flat_netlist() expands the hand-written
hierarchy, naming an instance's inner net <net>_<tag> and its device
<device>_<tag> (tag: the instance name without its X), and the layout labels
the same names (build.py).
    <cell>.lef            its committed LEF view
    figures.json          its committed figures (what the report shows)

A newcomer adds a cell by adding a folder; nothing here lists them.
"""
import importlib
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent


def names():
    return tuple(sorted(p.parent.name for p in HERE.glob("*/cell.py")))


def module(name):
    if name not in names():
        raise ValueError(f"unknown cell {name!r}; Frast has {names()}")
    return importlib.import_module(f"{__name__}.{name}.cell")


def folder(name):
    return HERE / name


def schematic(name):
    return folder(name) / f"{name}.cdl"


def model(name):
    return folder(name) / f"{name}.v"


def vectors(name):
    return folder(name) / f"{name}_vectors.v"


def lef(name):
    return folder(name) / f"{name}.lef"


def figures(name):
    return folder(name) / "figures.json"


def array_schematic(name, count):
    return folder(name) / f"{name}_array{count}.cdl"


def _schematic_lines(path):
    """The schematic's lines with SPICE continuations ('+') joined."""
    return re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()


def ports(name, path=None):
    """The port list of the .SUBCKT line of <cell>.cdl."""
    path = path or schematic(name)
    for line in _schematic_lines(path):
        f = line.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise ValueError(f"{path}: no .SUBCKT {name}")


def subckts(path, seen=None):
    """{name: (ports, [card fields])} of every .SUBCKT in a netlist and the
    files it .INCLUDEs (paths relative to it)."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    out, cur = {}, None
    for n, line in enumerate(_schematic_lines(path), 1):
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        kw = f[0].upper()
        if kw == ".INCLUDE":
            out.update(subckts(path.parent / f[1].strip("'\""), seen))
        elif kw == ".SUBCKT":
            if len(f) < 2:
                raise ValueError(f"{path}:{n}: .SUBCKT without a name")
            cur = f[1]
            out[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif kw == ".ENDS":
            cur = None
        elif cur is not None:
            out[cur][1].append(f)
    return out


def _expand(circuits, name, nets, tag, depth=0):
    """The leaf cards of circuit `name`, its ports mapped by `nets` and every
    inner net and device suffixed with tag."""
    if depth > 8:
        raise ValueError(f"{name}: subcircuits nested deeper than 8 (a loop?)")
    ports, cards = circuits[name]
    sfx = f"_{tag}" if tag else ""
    net = lambda n: nets.get(n, n + sfx) if n != "0" else n
    out = []
    for f in cards:
        if f[0][0] in "Xx":
            pins = [x for x in f[1:] if "=" not in x]
            sub = pins[-1]
            if sub not in circuits:
                if sub.startswith("sg13_") or sub == "isolbox":     # a kit device written as X
                    out.append([f[0] + sfx] + [net(x) if "=" not in x and x != sub else x for x in f[1:]])
                    continue
                raise ValueError(f"{name}: instance {f[0]} of unknown subcircuit {sub}")
            sub_ports = circuits[sub][0]
            if len(pins) - 1 != len(sub_ports):
                raise ValueError(f"{name}: {f[0]} gives {len(pins) - 1} nets to {sub}'s "
                                 f"{len(sub_ports)} ports")
            inner_tag = f[0][1:] + sfx
            out += _expand(circuits, sub, dict(zip(sub_ports, [net(x) for x in pins[:-1]])),
                           inner_tag, depth + 1)
        else:
            # nets, then the model (or value), then parameters: M D G S B model,
            # D S I Bn isolbox, C a b value
            n_nets = len([x for x in f[1:] if "=" not in x]) - 1
            out.append([f[0] + sfx] + [net(x) for x in f[1:1 + n_nets]] + f[1 + n_nets:])
    return out


def _flat(name, path):
    """(ports, leaf cards) of circuit `name` in the netlist at path, expanded."""
    circuits = subckts(path)
    if name not in circuits:
        raise ValueError(f"{path}: no .SUBCKT {name}")
    ports = circuits[name][0]
    return ports, _expand(circuits, name, {p: p for p in ports}, "")


def flat_netlist(name, path=None):
    """The cell's hand-written netlist expanded to one flat .SUBCKT (text)."""
    path = Path(path or schematic(name))
    ports, cards = _flat(name, path)
    return "\n".join([f"* {name}: {path.name} expanded flat by frast.cells.flat_netlist",
                      f".SUBCKT {name} " + " ".join(ports), *(" ".join(c) for c in cards),
                      f".ENDS {name}"]) + "\n"


def write_flat(name, out, path=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(flat_netlist(name, path))
    return out


def devices(name, path=None):
    """The schematic's MOS cards, flat, split: [name, D, G, S, B, model, params...]."""
    _, cards = _flat(name, Path(path or schematic(name)))
    return [c for c in cards if c[0][0] in "Mm"]


def isolboxes(name, path=None):
    """The schematic's isolated p-wells, flat, split: [name, p-well, tub,
    substrate, 'isolbox', params...] (a D card, or an X card of the kit's
    isolbox)."""
    _, cards = _flat(name, Path(path or schematic(name)))
    return [c for c in cards if c[0][0] in "DdXx" and len(c) > 4 and c[4] == "isolbox"]
