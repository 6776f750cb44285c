"""Frast's cells: each module is one cell's parameters and drawing; beside it
<cell>.cdl is its hand-written schematic and <cell>.v its Verilog model."""
import importlib
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ("frast_drvslice",)


def module(name):
    if name not in NAMES:
        raise ValueError(f"unknown cell {name!r}; Frast has {NAMES}")
    return importlib.import_module(f"{__name__}.{name}")


def schematic(name):
    return HERE / f"{name}.cdl"


def model(name):
    return HERE / f"{name}.v"


def _schematic_lines(name):
    """The schematic's lines with SPICE continuations ('+') joined."""
    return re.sub(r"\n\+", " ", schematic(name).read_text()).splitlines()


def ports(name):
    """The port list of the .SUBCKT line of <cell>.cdl."""
    for line in _schematic_lines(name):
        f = line.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise ValueError(f"{schematic(name)}: no .SUBCKT {name}")


def devices(name):
    """The schematic's MOS cards, split: [name, D, G, S, B, model, params...]."""
    return [l.split() for l in _schematic_lines(name) if re.match(r"^[Mm]\w*\s", l)]
