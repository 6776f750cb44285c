"""frast_drvslice through every sign-off step; each test fails CI on a miss."""
import pytest


CELL = "frast_drvslice"


@pytest.fixture(scope="module")
def st(stages):
    return stages(CELL)


def test_drc_clean(st):
    assert st.drc() == {}, f"kit DRC violations: {st.drc()}"


def test_drc_mirrored_array_clean(st):
    assert st.drc_array() == {}, f"kit DRC violations in the abutment array: {st.drc_array()}"


def test_lvs_matches_handwritten_schematic(st):
    assert st.lvs(), "kit LVS: layout does not match frast_drvslice.cdl"


def test_lef_equals_committed(st):
    assert st.lef()["diff"] == [], "\n".join(st.lef()["diff"])


def test_lef_pins_on_their_shapes(st):
    assert st.lef()["pins"] == [], "\n".join(st.lef()["pins"])


def test_no_kit_cell_is_equal(st):
    u = st.unique()
    assert u["compared"] > 100, f"only {u['compared']} kit cells compared"
    assert u["equal"] == [], f"equal to kit cells {u['equal']}"


@pytest.mark.parametrize("mode,corner", [(2.4, "mos_tt"), (2.4, "mos_ss"), (1.2, "mos_tt"), (1.2, "mos_ss")])
def test_post_layout_follows_model(st, mode, corner):
    r = st.sims()[(mode, corner)]
    assert r.vectors > 0
    assert r.failures == [], "\n".join(r.failures)
    # every output edge was measured: one delay per 0->1 and 1->0 change
    assert r.edges.get("rise") and r.edges.get("fall"), f"edges measured: {r.edges}"


def test_oxide_stress_within_limit(st):
    assert st.stress()["oxide"] == [], "\n".join(st.stress()["oxide"])


def test_stress_misses_are_in_the_unmet_list(st):
    assert st.stress()["unmet"] == [], "\n".join(st.stress()["unmet"])


DAMAGES = [
    "control: flattened, undamaged copy passes LVS",
    "Metal1 spacing below M1.b (DRC)",
    "only contact of a VG2 gate finger removed (LVS)",
    "MN2 gate cut from V09 (LVS)",
    "VG1 and VG4 swapped (LVS)",
    "inner node NP cut (LVS)",
    "LEF pin VG1 moved off its shape (LEF check)",
]


@pytest.mark.parametrize("name", DAMAGES)
def test_damage_is_caught(st, name):
    d = st.damages()
    assert set(d) == set(DAMAGES), f"damage cases changed: {sorted(d)}"
    assert d[name], f"{name}: NOT caught"
