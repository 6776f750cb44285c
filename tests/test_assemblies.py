"""An assembly is a folder declared like a cell (frast/assemblies/<name>/
assembly.py) and run by the flow's one Assembly class: no sub-flow of its
own, and no import of the flow."""
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from frast import assemblies, cells, flow, unmet

REPO = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", assemblies.names())
def test_an_assembly_declares_its_cells_steps_figures_and_report(name):
    mod = assemblies.module(name)
    assert mod.CELLS and set(mod.CELLS) <= set(cells.names())
    assert mod.STEPS and all(callable(f) for f in mod.STEPS.values())
    assert not {"netlists", "unmet"} & set(mod.STEPS)        # the flow's own steps
    assert callable(mod.figures) and callable(mod.target) and callable(mod.failures)
    assert callable(mod.REPORT.write)


def test_no_assembly_imports_the_flow():
    code = ("import sys; import frast.assemblies as a\n"
            "for n in a.names(): a.module(n)\n"
            "print('frast.flow' in sys.modules)")
    out = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == "False"


def test_an_unknown_assembly_is_refused():
    with pytest.raises(KeyError, match="unknown assembly 'nosuch'"):
        assemblies.module("nosuch")


def test_a_planted_assembly_runs_through_the_flow(tmp_path):
    """A module with one step and one figure past its target: the flow runs
    the step once, and its row goes through the one unmet check."""
    calls = []

    def count(a):
        calls.append(a)
        return 1
    mod = SimpleNamespace(CELLS=(), STEPS={"count": count},
                          figures=lambda a: ({"count": {"value": str(a.count()), "unit": "text"}}, ["count"]),
                          target=lambda k: "none", failures=lambda a: [])
    listed = tmp_path / "UNMET.md"
    listed.write_text("")
    a = flow.Assembly("planted", root=tmp_path, unmet_list=listed, stages=lambda c: None, mod=mod)
    assert a.names() == ("netlists", "count", "unmet")
    a.all()
    assert calls == [a] and a.count() == 1
    assert a.results["unmet"] and "planted: count" in a.results["unmet"][0]
    listed.write_text("| `planted: count` | none | 1 | why |\n")
    b = flow.Assembly("planted", root=tmp_path, unmet_list=listed, stages=lambda c: None, mod=mod)
    assert b.unmet() == [] and b.failures() == []
    assert unmet.rows(listed)[0].key == "planted: count"
