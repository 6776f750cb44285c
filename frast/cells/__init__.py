"""Frast's cells: each module is one cell's parameters and drawing; beside it
<cell>.cdl is its hand-written schematic and <cell>.v its Verilog model."""
import importlib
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
