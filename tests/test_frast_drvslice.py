"""frast_drvslice through every sign-off step; each test fails CI on a miss."""
import pytest

from frast import cells, model, spec
from frast.signoff import held

CELL = "frast_drvslice"


@pytest.fixture(scope="module")
def st(stages):
    return stages(CELL)


def test_drc_clean(st):
    assert st.drc() == {}, f"kit DRC violations: {st.drc()}"


def test_drc_mirrored_array_clean(st):
    assert st.drc_array() == {}, f"kit DRC violations in the abutment array: {st.drc_array()}"


def test_lvs_matches_handwritten_schematic(st):
    assert st.lvs()["match"], "kit LVS: layout does not match frast_drvslice.cdl"


def test_lvs_names_every_labelled_net_as_the_schematic_does(st):
    assert st.lvs()["misnamed"] == []


def test_lvs_of_the_abutment_array_matches_its_handwritten_netlist(st):
    assert st.lvs_array(), f"the array does not match {cells.array_schematic(CELL, st.array_count).name}"


def test_lef_equals_committed(st):
    assert st.lef()["diff"] == [], "\n".join(st.lef()["diff"])


def test_lef_pins_on_their_shapes(st):
    assert st.lef()["pins"] == [], "\n".join(st.lef()["pins"])


def test_lef_direction_and_use_follow_model_and_schematic(st):
    assert st.lef()["attributes"] == [], "\n".join(st.lef()["attributes"])


def test_no_kit_cell_is_equal(st):
    u = st.unique()
    assert u["compared"] > 100, f"only {u['compared']} kit cells compared"
    assert u["equal"] == [], f"equal to kit cells {u['equal']}"


@pytest.mark.parametrize("mode", spec.value("supply.vddio_modes"))
@pytest.mark.parametrize("corner", spec.value("pvt.timing_corners"))
def test_post_layout_follows_model(st, mode, corner):
    r = st.sims()[(mode, corner)]
    assert r.vectors > 0
    assert r.failures == [], "\n".join(r.failures)


def test_held_bench_covers_every_state_edge_and_pvt_point(st):
    runs = st.held()
    states = list(st.mod.HELD)
    edges = {f"{a}>{b}" for a in states for b in states if a != b}
    points = set(held.runs())
    assert {r.transition for r in runs} == edges
    assert {(r.mode, r.corner, r.temp) for r in runs} == points
    assert len(runs) == len(edges) * len(points)


def test_held_bench_never_drives_both_paths(st):
    """Every input combination a transition passes through is one the model
    allows (no x): break before make."""
    for tr in held.transitions(CELL):
        now = {k: v for k, v in tr.begin.items() if k in st.mod.INPUTS}
        for _, ch, lvl in sorted(tr.events, key=lambda e: e[0]):
            if ch in now:
                now[ch] = lvl
                assert model.output(CELL, now) != "x", f"{tr.name} passes through {now}"


def test_held_bench_levels_and_settled_starts(st):
    bad = [f for r in st.held() for f in r.failures]
    assert bad == [], "\n".join(bad[:20])


def test_oxide_stress_within_limit(st):
    assert st.stress()["oxide"] == [], "\n".join(st.stress()["oxide"])


def test_committed_figures_equal_the_measured_ones(st):
    assert st.figures()["diff"] == [], "\n".join(st.figures()["diff"])


def test_every_stress_maximum_and_timing_figure_is_remeasured(st):
    rows = {k for k, *_ in st.remeasure()}
    assert rows == set(st.figures()["regenerated"])


def test_independent_remeasure_agrees(st):
    bad = [f"{k}: bench {v:.4g}, independent {x:.4g}" for k, v, x, _, ok in st.remeasure() if not ok]
    assert bad == [], "\n".join(bad)


def test_unmet_list_matches_the_measurements(st):
    assert st.unmet() == [], "\n".join(st.unmet())


DAMAGES = [
    "control: flattened, undamaged copy passes LVS",
    "control: undamaged array from the flattened copy passes array LVS",
    "Metal1 spacing below M1.b (DRC)",
    "only contact of a VG2 gate finger removed (LVS)",
    "MN2 gate cut from V09 (LVS)",
    "VG1 and VG4 swapped (LVS)",
    "inner-node labels NN and NP swapped (LVS names)",
    "inner node NP cut (LVS)",
    "LEF pin VG1 moved off its shape (LEF check)",
    "gate bars drawn to the left edge, LEF re-committed (array LVS)",
    "NWell2 widened to the left edge, LEF re-committed (array LVS)",
    "PAD given DIRECTION INPUT, LEF re-committed (LEF attributes)",
    "UNMET.md row for a met figure, a DRC rule (unmet check)",
    "UNMET.md row's measured value edited (unmet check)",
    "a worst case re-measured at another corner (re-measure)",
    "control: cell file copied, widths unchanged, agrees with the committed figures",
    "every device 20 % narrower in layout and schematic (committed figures)",
    "stress limit raised in the cell file, stress rows dropped (unmet check)",
]


@pytest.mark.parametrize("name", DAMAGES)
def test_damage_is_caught(st, name):
    d = st.damages()
    assert set(d) == set(DAMAGES), f"damage cases changed: {sorted(d)}"
    assert d[name], f"{name}: {'FAILS' if name.startswith('control') else 'NOT caught'}"
