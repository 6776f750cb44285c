"""Every gate, just past its limit on each side, must fail; just inside, pass.

The limits come from the spec; the cases step 0.01 V (or 0.1 % of a
relative limit) past them."""
import numpy as np
import pytest

from frast import agreement, figures, flow, spec, unmet
from frast.signoff import held, sim

LIMIT = spec.value("stress.limit")
STEP = 0.01


# ---- stress: oxide, junction and channel pairs ----------------------------
@pytest.mark.parametrize("pair", ["GS", "DB", "DS"])
def test_stress_pair_just_over_the_limit_fails_just_under_passes(pair):
    oxide, misses = flow.stress_verdict({("M1", pair): (LIMIT + STEP, "here")}, LIMIT)
    assert (oxide if pair in held.OXIDE else misses), f"{pair} at {LIMIT + STEP} V passed"
    assert flow.stress_verdict({("M1", pair): (LIMIT - STEP, "here")}, LIMIT) == ([], [])


def test_a_junction_miss_without_a_row_fails_and_with_a_row_passes(cases):
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V"}, "stress M1 DB": {"value": 1.4, "unit": "V"}}
    assert unmet.check("c", figs, ["stress M1 DS"], LIMIT, cases / "unmet_gate.md") == []
    problems = unmet.check("c", figs, ["stress M1 DS", "stress M1 DB"], LIMIT, cases / "unmet_gate.md")
    assert problems == ["not met and not in unmet_gate.md: c: stress M1 DB (1.4 V)"]


# ---- PAD swing: 0.9 and 0.1 of VDDIO ----------------------------------------
@pytest.mark.parametrize("vddio", spec.value("supply.vddio_modes"))
def test_swing_high_and_low(vddio):
    hi, lo = spec.value("swing.high") * vddio, spec.value("swing.low") * vddio
    assert sim.level_problem(hi - STEP, "1", vddio)
    assert sim.level_problem(hi + STEP, "1", vddio) is None
    assert sim.level_problem(lo + STEP, "0", vddio)
    assert sim.level_problem(lo - STEP, "0", vddio) is None


def _wave(levels, hold):
    n = 200
    t = np.linspace(0, len(levels) * hold, n * len(levels) + 1)
    v = np.append(np.repeat(levels, n), levels[-1])
    return {"time": t, "v(PAD)": v}


def test_model_following_check_on_a_waveform(stages):
    stages("frast_drvslice")
    _, _, hold = sim.bench_times()
    vddio = max(spec.value("supply.vddio_modes"))
    hi, lo = spec.value("swing.high") * vddio, spec.value("swing.low") * vddio
    vecs = [("0010", "1"), ("1011", "0"), ("1010", "z")]
    ok = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi + STEP, lo - STEP, lo - STEP], hold))
    assert ok.failures == []
    short = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi - STEP, lo + STEP, lo + STEP], hold))
    assert len(short.failures) == 2 and "model says 1" in short.failures[0]
    # a z output may drift by less than swing.low x VDDIO, not more
    drift = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi, 0, lo + STEP], hold))
    assert any("model says z" in f for f in drift.failures)
    assert sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi, 0, lo - STEP], hold)).failures == []


# ---- a held state must be settled at its start --------------------------------
def test_settled_start():
    tol = spec.value("tolerance.settle_v")
    t = np.linspace(0, 2e-9, 201)
    for moved, bad in ((tol + STEP / 10, True), (tol - STEP / 10, False)):
        w = {"time": t, "v(nn)": np.linspace(0.5, 0.5 + moved, 201)}
        assert bool(held.unsettled(w, ["NN"], 2e-9, "test")) == bad


# ---- committed figures: 1 % or the unit's floor --------------------------------
@pytest.mark.parametrize("unit,big,small_floor", [("ps", 600.0, 0.5), ("V", 2.0, 0.01), ("pJ", 0.6, 0.001),
                                                   ("nA", 1000.0, 0.001)])
def test_committed_figure_tolerance(unit, big, small_floor):
    rel = spec.value("tolerance.committed_rel")

    def diff(committed, measured):
        return figures.compare({"x": {"value": committed, "unit": unit}},
                               {"x": {"value": measured, "unit": unit}})
    assert diff(big, big * (1 + 1.1 * rel))
    assert diff(big, big * (1 - 1.1 * rel))
    assert diff(big, big * (1 + 0.9 * rel)) == []
    assert diff(big, big * (1 - 0.9 * rel)) == []
    # near zero the floor rules: 1.2x the floor off fails, 0.8x passes
    assert diff(0.0, 1.2 * small_floor)
    assert diff(0.0, 0.8 * small_floor) == []


def test_figures_that_come_or_go_are_caught():
    f = {"value": 1.0, "unit": "V"}
    assert figures.compare({"a": f}, {}) == ["a: committed (1.0 V) but no longer measured"]
    assert figures.compare({}, {"a": f}) == ["a: measured 1.0 V, not committed"]
    assert figures.compare({"a": f, "b": f}, {"a": f}, partial=True) == []


# ---- UNMET.md: a row's value and target -------------------------------------
def test_unmet_row_value(cases):
    row = 2.0      # the row in unmet_gate.md
    rel = spec.value("tolerance.committed_rel")
    for measured, ok in ((row * (1 + 1.1 * rel), False), (row * (1 - 1.1 * rel), False),
                         (row * (1 + 0.9 * rel), True), (row * (1 - 0.9 * rel), True)):
        figs = {"stress M1 DS": {"value": round(measured, 3), "unit": "V"}}
        problems = unmet.check("c", figs, ["stress M1 DS"], LIMIT, cases / "unmet_gate.md")
        assert (problems == []) == ok, (measured, problems)


def test_unmet_row_that_is_met_or_unknown_or_has_another_target(cases):
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V"}}
    assert "stale" in unmet.check("c", figs, [], LIMIT, cases / "unmet_gate.md")[0]
    assert "names no figure" in unmet.check("c", {}, [], LIMIT, cases / "unmet_gate.md")[0]
    assert "target" in unmet.check("c", figs, ["stress M1 DS"], LIMIT, cases / "unmet_wrong_target.md")[0]
    assert unmet.unknown_cells(["d"], cases / "unmet_gate.md")


def test_unmet_forward_row_takes_the_forward_limit(cases):
    """A forward-bias row's target is stress.forward_limit, not stress.limit."""
    lim = spec.value("stress.forward_limit")
    figs = {"forward M1 DB": {"value": 0.5, "unit": "V"}}
    assert unmet.check("c", figs, ["forward M1 DB"], path=cases / "unmet_forward.md") == []
    wrong = {"stress": spec.value("stress.limit"), "forward": lim + STEP}
    assert "target" in unmet.check("c", figs, ["forward M1 DB"], wrong, cases / "unmet_forward.md")[0]


# ---- the independent re-measure: 0.02 V, 5 % or 2 ps -------------------------
def test_resim_agreement():
    v = spec.value("tolerance.resim_abs_v")
    assert not agreement.within(1.30, 1.30 + v + STEP / 10, "v")
    assert agreement.within(1.30, 1.30 + v - STEP / 10, "v")
    rel = spec.value("tolerance.resim_rel")
    assert not agreement.within(600e-12, 600e-12 * (1 + 1.02 * rel), "s")
    assert agreement.within(600e-12, 600e-12 * (1 + 0.98 * rel), "s")
    floor = spec.value("tolerance.resim_abs_s")
    assert not agreement.within(10e-12, 10e-12 + 1.1 * floor, "s")
    assert agreement.within(10e-12, 10e-12 + 0.9 * floor, "s")
    floor = spec.value("tolerance.resim_abs_a")      # a held state's static current
    assert not agreement.within(0.0, 1.1 * floor, "a")
    assert agreement.within(0.0, 0.9 * floor, "a")
    assert not agreement.within(7.7e-6, 7.7e-6 * (1 + 1.02 * rel), "a")
    assert agreement.within(7.7e-6, 7.7e-6 * (1 + 0.98 * rel), "a")
    # what the re-measure is for: a factor of 2, a swapped edge, min for max
    assert not agreement.within(623e-12, 2 * 623e-12, "s")
    assert not agreement.within(623e-12, 316e-12, "s")
    assert not agreement.within(2.195, 1.21, "v")


# ---- junction forward bias: stress.forward_limit ------------------------------
def test_forward_bias_limit():
    from frast import flow
    lim = spec.value("stress.forward_limit")
    fwd = {("MN3", "DB"): (lim + STEP, "x"), ("isolbox NN1", "PW-NW"): (lim - STEP, "y")}
    assert flow.forward_misses(fwd, lim) == ["forward MN3 DB"]


# ---- a bias output's window (frast_casbias's GN3, GP3) --------------------------
def test_window_edges():
    lo, hi = 1.0, 2.0
    assert sim.level_problem(hi + STEP, "1", 2.4, (lo, hi))
    assert sim.level_problem(hi - STEP, "1", 2.4, (lo, hi)) is None
    assert sim.level_problem(lo - STEP, "1", 2.4, (lo, hi))
    assert sim.level_problem(lo + STEP, "1", 2.4, (lo, hi)) is None
