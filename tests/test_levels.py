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

# the level gates of two cells: the stage planted with PAD as a level pin,
# and the Vg1 generator (frast_vg1ls) as it is: (cell, a level key, another)
CASES = {"planted": (STAGE, "level PAD PU 2.4V", "level PAD PD 1.2V"),
         "frast_vg1ls": ("frast_vg1ls", "level Vg1a A 2.4V", "level Vg1c L 1.2V")}


def _stages(tmp_path, figs, which="planted"):
    cell = CASES[which][0]
    if which == "planted":
        mod = damage.module_copy(STAGE, lambda m: setattr(m, "LEVEL_PINS", ("PAD",)), "levels")
        mod.HELD = {"PU": mod.HELD["PU"], "PD": mod.HELD["PD"]}
    else:
        mod = flow.cells.module(cell)
    st = flow.Stages(cell, mod=mod, root=tmp_path / "st", unmet_list=tmp_path / "UNMET.md", sweeps="run")
    st.results["figures"] = {"regenerated": figs, "diff": [], "path": None}
    st.results["stress"] = {"misses": []}
    (tmp_path / "UNMET.md").write_text("| key | target | measured | why |\n|---|---|---|---|\n")
    return st


def _met(which="planted"):
    """Every gated figure of the cell, and each level, just inside."""
    cell = CASES[which][0]
    mod = flow.cells.module(cell)
    figs = {k: {"value": 0.0, "unit": u} for k, (_, u) in mod.gates({}).items()}
    for k in list(figs):
        if k.startswith(("toggle ", "slew ")):
            figs[k]["value"] = 1.0
    pins, states = (("PAD",), ("PU", "PD")) if which == "planted" else (mod.LEVEL_PINS, tuple(mod.HELD))
    for p in pins:
        for s in states:
            for m in (2.4, 1.2):
                figs[f"level {p} {s} {m:g}V"] = {"value": TOL - 0.01, "unit": "V", "run": "levels/x"}
    return figs


@pytest.mark.parametrize("which", CASES)
def test_levels_just_inside_pass(tmp_path, which):
    st = _stages(tmp_path, _met(which), which)
    assert st.unmet_problems(tmp_path / "UNMET.md") == []


@pytest.mark.parametrize("which,k", [(w, k) for w in CASES for k in (1, 2)])
def test_one_level_just_past_fails_alone(tmp_path, which, k):
    cell, key = CASES[which][0], CASES[which][k]
    figs = _met(which)
    figs[key]["value"] = TOL + 0.01
    problems = _stages(tmp_path, figs, which).unmet_problems(tmp_path / "UNMET.md")
    assert problems == [f"not met and not in UNMET.md: {cell}: {key} (0.11 V)"], problems


@pytest.mark.parametrize("which", CASES)
@pytest.mark.parametrize("value,unit", [(math.nan, "V"), ("0.05", "V"), (0.05, "mV"), (None, "V")])
def test_a_garbled_level_fails(tmp_path, which, value, unit):
    key = CASES[which][1]
    figs = _met(which)
    figs[key] = {"value": value, "unit": unit}
    problems = _stages(tmp_path, figs, which).unmet_problems(tmp_path / "UNMET.md")
    assert len(problems) == 1 and f"{key}: gated at 0.1 V, but its figure is" in problems[0], problems


@pytest.mark.parametrize("which", CASES)
def test_a_level_nothing_measured_fails(tmp_path, which):
    cell, key = CASES[which][0], CASES[which][2]
    figs = _met(which)
    del figs[key]
    assert _stages(tmp_path, figs, which).unmet_problems(tmp_path / "UNMET.md") == [
        f"{cell}: {key}: gated, but no figure measures it"]
