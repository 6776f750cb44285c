"""Assemblies: cells signed off together, each a folder like a cell's.

frast/assemblies/<name>/assembly.py declares one: CELLS (whose extracted
netlists it simulates), STEPS (its own steps, each a function of the flow's
Assembly object, run once like a cell's stages), figures() (what it
measures, for the one unmet list), failures() and its REPORT module.  The
flow (frast.flow.Assembly) runs it like a cell; a new assembly (the stage
with its Vg1/Vg2 cells, the predriver chain, the pad) is a new folder.
"""
import importlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent


def names():
    return sorted(p.parent.name for p in ROOT.glob("*/assembly.py"))


def module(name):
    if name not in names():
        raise KeyError(f"unknown assembly {name!r}; the assemblies are {', '.join(names())}")
    return importlib.import_module(f"frast.assemblies.{name}.assembly")
