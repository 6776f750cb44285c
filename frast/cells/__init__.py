"""Frast's cells: one folder each, frast/cells/<cell>/, holding

    cell.py               its parameters, its drawing and how benches drive it
    <cell>.cdl            its hand-written schematic
    <cell>.v              its Verilog model
    <cell>_vectors.v      the vector source of its model-following bench
    <cell>_array<N>.cdl   the hand-written netlist of its abutment array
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


def devices(name, path=None):
    """The schematic's MOS cards, split: [name, D, G, S, B, model, params...]."""
    return [l.split() for l in _schematic_lines(path or schematic(name)) if re.match(r"^[Mm]\w*\s", l)]
