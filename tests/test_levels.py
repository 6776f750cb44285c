"""The levels sweep (held.plan_levels, figures.collect_levels, the level
gates of flow.Stages): a generator's output in each held state within
levels.tolerance (0.1 V, the mission's number: tests/test_spec.py) of its
target, over each VDDIO mode's band.  Planted results, no simulation: the
worst distance is the largest in either order and either sign, a level just
past the tolerance fails and just inside passes, one point of several past
it fails alone, a missing or garbled figure fails."""
import math

import pytest

from frast import damage, figures, flow
from frast.signoff import held

STAGE = "frast_drvstage"
TOL = 0.1


class _Mod:
    """A planted generator module: VG2's target VDDIO - VDD in the 2.4 V
    mode, 0 in the 1.2 V one."""
    LEVEL_PINS = ("VG2",)
    HELD = {"on": {}}

    @staticmethod
    def target(pin, state, vddio, vdd):
        return vddio - vdd if vddio > 1.5 * vdd else 0.0


def _run(name, mode, v, vdd=None):
    r = held.HeldResult(mode, "mos_tt", 27, "on>on", vdd=vdd)
    r.levels, r.run = {"VG2": v}, f"levels/{name}"
    return r


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_level_is_the_largest_distance_in_either_order_and_sign(order, sign):
    # 2.64 V: target 1.44 V; 2.16 V: target 0.96 V
    runs = [_run("far", 2.64, 1.44 + sign * 0.08), _run("near", 2.16, 0.96 + sign * 0.02)][::order]
    figs = figures.collect_levels(_Mod, runs, held.mode_of)
    assert figs == {"level VG2 on 2.4V": {"value": 0.08, "unit": "V", "run": "levels/far",
                                          "measure": ["level", "VG2"]}}


def test_each_mode_has_its_own_worst():
    runs = [_run("a", 2.64, 1.40), _run("b", 1.32, 0.05), _run("c", 1.08, 0.01)]
    figs = figures.collect_levels(_Mod, runs, held.mode_of)
    assert {k: (f["value"], f["run"]) for k, f in figs.items()} == {
        "level VG2 on 2.4V": (0.04, "levels/a"), "level VG2 on 1.2V": (0.05, "levels/b")}


def test_a_run_at_another_core_supply_is_judged_at_it():
    # VDD at 1.32 V: the target at VDDIO 2.4 V is 1.08 V
    figs = figures.collect_levels(_Mod, [_run("t", 2.4, 1.08, vdd=1.32)], held.mode_of)
    assert figs["level VG2 on 2.4V"]["value"] == 0.0


def test_the_sweep_runs_each_mode_at_its_tolerances():
    assert held.level_points() == [(2.16, 2.4), (2.64, 2.4), (1.08, 1.2), (1.32, 1.2)]
    assert [held.mode_of(v) for v, _ in held.level_points()] == [2.4, 2.4, 1.2, 1.2]


def test_a_hold_changes_nothing_for_its_bench_hold():
    mod = damage.module_copy(STAGE, lambda m: None, "hold")
    tr = held.hold(STAGE, mod, "PU")
    assert tr.name == "PU>PU" and tr.events == [] and tr.make is None and tr.kind is None
    assert tr.level_start == tr.level_end == "1"
    assert tr.t_end == pytest.approx(tr.t_first + 6e-9)


def test_a_cell_of_one_held_state_is_benched_holding_it():
    mod = damage.module_copy(STAGE, lambda m: setattr(m, "HELD", {"PU": m.HELD["PU"]}), "one")
    mod.PATTERN = None
    assert [t.name for t in held.transitions(STAGE, mod)] == ["PU>PU"]


# ---- the gate, through the one unmet check -------------------------------------

def _stages(tmp_path, figs):
    mod = damage.module_copy(STAGE, lambda m: setattr(m, "LEVEL_PINS", ("PAD",)), "levels")
    mod.HELD = {"PU": mod.HELD["PU"], "PD": mod.HELD["PD"]}
    st = flow.Stages(STAGE, mod=mod, root=tmp_path / "st", unmet_list=tmp_path / "UNMET.md", sweeps="run")
    st.results["figures"] = {"regenerated": figs, "diff": [], "path": None}
    st.results["stress"] = {"misses": []}
    (tmp_path / "UNMET.md").write_text("| key | target | measured | why |\n|---|---|---|---|\n")
    return st


def _met():
    """Every gated figure of the stage, and each level, just inside."""
    figs = {k: {"value": 0.0, "unit": u} for k, (_, u) in
            flow.cells.module(STAGE).gates({}).items()}
    for k in list(figs):
        if k.startswith(("toggle ", "slew ")):
            figs[k]["value"] = 1.0
    for s in ("PU", "PD"):
        for m in (2.4, 1.2):
            figs[f"level PAD {s} {m:g}V"] = {"value": TOL - 0.01, "unit": "V", "run": "levels/x"}
    return figs


def test_levels_just_inside_pass(tmp_path):
    st = _stages(tmp_path, _met())
    assert st.unmet_problems(tmp_path / "UNMET.md") == []


@pytest.mark.parametrize("key", ["level PAD PU 2.4V", "level PAD PD 1.2V"])
def test_one_level_just_past_fails_alone(tmp_path, key):
    figs = _met()
    figs[key]["value"] = TOL + 0.01
    problems = _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md")
    assert problems == [f"not met and not in UNMET.md: {STAGE}: {key} (0.11 V)"], problems


@pytest.mark.parametrize("value,unit", [(math.nan, "V"), ("0.05", "V"), (0.05, "mV")])
def test_a_garbled_level_fails(tmp_path, value, unit):
    figs = _met()
    figs["level PAD PU 2.4V"] = {"value": value, "unit": unit}
    problems = _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md")
    assert len(problems) == 1 and "level PAD PU 2.4V: gated at 0.1 V, but its figure is" in problems[0], problems


def test_a_level_nothing_measured_fails(tmp_path):
    figs = _met()
    del figs["level PAD PD 2.4V"]
    assert _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md") == [
        f"{STAGE}: level PAD PD 2.4V: gated, but no figure measures it"]
