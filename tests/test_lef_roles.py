"""The LEF's DIRECTION and USE follow the cell's Verilog model and the
schematic's wells, never a table of the cell's own: planted model copies
(tests/cases/lef_roles_*.v) that say otherwise must be caught."""
import re

import pytest

from frast import cells, model
from frast.signoff import lef


@pytest.mark.parametrize("cell", cells.names())
def test_committed_lef_follows_model(cell, stages, tmp_path):
    stages(cell)            # the kit (its tech LEF for OpenDB), or nokit
    assert lef.check_attributes(cells.lef(cell), cell, tmp_path) == []


def test_input_declared_output_is_reported(cases, stages, tmp_path):
    """The committed LEF against a model whose VN is an output: VN alone."""
    stages("frast_ndly")
    problems = lef.check_attributes(cells.lef("frast_ndly"), "frast_ndly", tmp_path,
                                    model_path=cases / "lef_roles_ndly_vn_output.v")
    assert len(problems) == 1 and problems[0].startswith("pin VN: LEF says DIRECTION INPUT"), problems


def test_planted_model_leaves_the_cell_model_alone(cases):
    planted = cases / "lef_roles_ndly_vn_output.v"
    assert model.ports("frast_ndly", planted)["VN"] == "output"
    assert model.ports("frast_ndly")["VN"] == "input"
    assert lef.roles("frast_ndly")["VN"] == "input"


def test_ground_on_an_nwell_tie_is_refused(cases):
    """VDD is MB1's pMOS bulk: a model making it supply0 disagrees."""
    with pytest.raises(ValueError, match=r"port VDD is ground \(supply0\).*power tie: NWell of MB1"):
        lef.roles("frast_pvtbias", model_path=cases / "lef_roles_pvtbias_vdd_supply0.v")


def test_power_on_an_isolbox_substrate_is_refused(cases):
    """IOVSS is no MOS bulk, only the isolboxes' substrate terminal."""
    with pytest.raises(ValueError, match=r"port IOVSS is power \(supply1\).*ground tie: substrate of D1, D2"):
        lef.roles("frast_casbias", model_path=cases / "lef_roles_casbias_iovss_supply1.v")


def test_schematic_port_missing_from_model(cases):
    case = cases / "lef_roles_ndly_no_vss.v"
    with pytest.raises(ValueError, match=re.escape(str(case)) + r": module frast_ndly does not declare schematic port\(s\) \['VSS'\]"):
        lef.roles("frast_ndly", model_path=case)


def test_supplies_and_bias_cell_roles():
    """Supplies read from the model (supply1, supply0), and a cell without
    inputs has a one-row truth table, so its output's role is the model's."""
    assert model.supplies("frast_casbias") == {"VDD": "power", "IOVDD": "power", "IOVSS": "ground"}
    assert model.truth_table("frast_pvtbias") == {"": "1"}
    assert lef.roles("frast_pvtbias") == {"VREF": "output", "VDD": "power", "VSS": "ground"}


def test_model_port_missing_from_schematic(cases):
    with pytest.raises(ValueError, match=r"port\(s\) \['EN'\] of module frast_pvtbias are no ports of"):
        lef.roles("frast_pvtbias", model_path=cases / "lef_roles_pvtbias_extra_port.v")


@pytest.mark.parametrize("cell", cells.names())
def test_bench_supplies_are_the_models(cell, stages):
    """The benches' supplies (cell.py SUPPLIES: a rail and its level) are the
    model's: the same ports, ground at 0 V and power above it."""
    mod = stages(cell).mod
    want = {p: ("ground" if v == 0.0 else "power") for p, v in mod.SUPPLIES.items()}
    assert model.supplies(cell) == want
