"""Bad input gets a clear error, never a silent wrong result."""
from pathlib import Path

import pytest

from frast import cells, magic_devgen
from frast.signoff import lef, pex


@pytest.mark.parametrize("params,msg", [
    ({"w": 0.1}, "below the kit's minimum"),
    ({"l": 0.1}, "below the kit's minimum"),
    ({"nf": 0}, "whole number"),
    ({"nf": 1.5}, "whole number"),
    ({"wdth": 1}, "unknown generator parameter"),
])
def test_device_generator_rejects_bad_parameters(tmp_path, params, msg):
    with pytest.raises(ValueError, match=msg):
        magic_devgen.generate({"d": ("sg13_lv_nmos", params)}, tmp_path)


def test_device_generator_rejects_unknown_device(tmp_path):
    with pytest.raises(ValueError, match="is not one of"):
        magic_devgen.generate({"d": ("sg13_hv_nmos", {})}, tmp_path)


def test_unknown_cell():
    with pytest.raises(ValueError, match="unknown cell"):
        cells.module("frast_nosuchcell")


def test_pex_node_names_that_would_collide():
    with pytest.raises(ValueError, match="both become"):
        pex.sanitise("X1 $1 n1 b c sg13_lv_nmos\n")


CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("lef_*.lef")))
def test_malformed_lef(case):
    with pytest.raises(ValueError):
        lef.read(CASES / case)
