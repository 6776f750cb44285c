"""Each check, shown a known-bad input, must say so: a check that cannot fail
is a defect.  (The damaged layouts are in test_frast_drvslice.py.)"""
from pathlib import Path

import numpy as np

from frast import cells, unmet
from frast.signoff import lef, sim, unique


def test_unique_finds_a_kit_cell_equal_to_itself(stages):
    stages("frast_drvslice")           # kit present, or nokit
    found, compared = unique.self_test("sg13g2_inv_1", "sg13g2_stdcell")
    assert ("sg13g2_stdcell", "sg13g2_inv_1") in found and compared > 100


def _wave(pad, t_step):
    t = np.linspace(0, len(pad) * t_step, 200 * len(pad) + 1)
    v = np.repeat(pad, 200)
    v = np.append(v, v[-1])
    return {"time": t, "v(PAD)": v, "i(viovdd)": np.zeros_like(t)}


def test_sim_check_flags_a_wrong_level(stages):
    stages("frast_drvslice")
    mod = cells.module("frast_drvslice")
    vecs = [("0010", "1"), ("1011", "0"), ("1010", "z")]
    good = sim.check("frast_drvslice", vecs, 2.4, "mos_tt", _wave([2.4, 0.0, 0.0], mod.T_STEP))
    assert good.failures == []
    bad = sim.check("frast_drvslice", vecs, 2.4, "mos_tt", _wave([2.4, 0.5, 0.0], mod.T_STEP))
    assert any("model says 0" in f for f in bad.failures)
    drift = sim.check("frast_drvslice", vecs, 2.4, "mos_tt", _wave([2.4, 0.0, 1.0], mod.T_STEP))
    assert any("model says z" in f for f in drift.failures)


def test_unmet_reconcile_flags_missing_and_stale_rows():
    p = Path(__file__).resolve().parent / "cases" / "unmet_one_row.md"
    assert unmet.reconcile("c", "stress", ["c: stress M1 DB"], p) == []
    assert "not met" in unmet.reconcile("c", "stress", ["c: stress M1 DB", "c: stress M2 DS"], p)[0]
    assert "stale" in unmet.reconcile("c", "stress", [], p)[0]


def test_lef_compare_sees_a_changed_line(tmp_path):
    committed = cells.HERE / "frast_drvslice.lef"
    changed = tmp_path / "x.lef"
    changed.write_text(committed.read_text().replace("SIZE 3.840", "SIZE 3.850"))
    assert lef.compare(committed, committed) == []
    assert lef.compare(committed, changed) != []


def test_stress_verdict_fails_an_oxide_and_an_unlisted_junction():
    from frast import flow
    listed = Path(__file__).resolve().parent / "cases" / "unmet_one_row.md"
    ok = {("M1", "GS"): (1.2, 2.4, "mos_tt"), ("M1", "DB"): (2.4, 2.4, "mos_tt")}
    v = flow.stress_verdict("c", ok, 1.32, listed)
    assert v["oxide"] == [] and v["unmet"] == []
    bad = {("M1", "GD"): (1.4, 2.4, "mos_ss"), ("M1", "DB"): (2.4, 2.4, "mos_tt"),
           ("M2", "DS"): (1.5, 2.4, "mos_tt")}
    v = flow.stress_verdict("c", bad, 1.32, listed)
    assert v["oxide"] and "M1 GD" in v["oxide"][0]
    assert v["unmet"] == ["not met and not in unmet_one_row.md: c: stress M2 DS"]
