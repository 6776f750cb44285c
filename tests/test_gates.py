"""Every gate, just past its limit on each side, must fail; just inside, pass.

The gates read their limits from the spec; the cases here are fixed numbers
written from the mission's values (tests/test_spec.py holds them), never read
back from the spec they test: 0.01 V past a limit in volts, 10 % of a floor
or 0.1 % of a relative limit past it."""
import numpy as np
import pytest

from frast import agreement, figures, flow, unmet
from frast.signoff import held, sim



# ---- stress: oxide, junction and channel pairs ----------------------------
@pytest.mark.parametrize("pair", ["GS", "DB", "DS"])
def test_stress_pair_just_over_the_limit_fails_just_under_passes(pair):
    oxide, misses = flow.stress_verdict({("M1", pair): (1.33, "here")})
    assert (oxide if pair in held.OXIDE else misses), f"{pair} at 1.33 V passed"
    assert flow.stress_verdict({("M1", pair): (1.31, "here")}) == ([], [])


@pytest.mark.parametrize("pair", ["GS", "DS"])
def test_a_stress_value_that_is_no_number_fails(pair):
    oxide, misses = flow.stress_verdict({("M1", pair): (float("nan"), "here")})
    assert (oxide if pair in held.OXIDE else misses), f"{pair} at NaN passed"
    assert flow.forward_misses({("MN3", "DB"): (float("nan"), "x")}) == ["forward MN3 DB"]


def test_a_junction_miss_without_a_row_fails_and_with_a_row_passes(cases):
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V"}, "stress M1 DB": {"value": 1.4, "unit": "V"}}
    assert unmet.check("c", figs, ["stress M1 DS"], path=cases / "unmet_gate.md") == []
    problems = unmet.check("c", figs, ["stress M1 DS", "stress M1 DB"], path=cases / "unmet_gate.md")
    assert problems == ["not met and not in unmet_gate.md: c: stress M1 DB (1.4 V)"]


# ---- PAD swing: 0.9 and 0.1 of VDDIO ----------------------------------------
# (VDDIO, 0.9 x VDDIO, 0.1 x VDDIO)
@pytest.mark.parametrize("vddio,hi,lo", [(2.4, 2.16, 0.24), (1.2, 1.08, 0.12)])
def test_swing_high_and_low(vddio, hi, lo):
    assert sim.level_problem(hi - 0.01, "1", vddio)
    assert sim.level_problem(hi + 0.01, "1", vddio) is None
    assert sim.level_problem(lo + 0.01, "0", vddio)
    assert sim.level_problem(lo - 0.01, "0", vddio) is None


def _wave(levels, hold):
    n = 200
    t = np.linspace(0, len(levels) * hold, n * len(levels) + 1)
    v = np.append(np.repeat(levels, n), levels[-1])
    return {"time": t, "v(PAD)": v}


def test_model_following_check_on_a_waveform(stages):
    stages("frast_drvslice")
    _, _, hold = sim.bench_times()
    vddio, hi, lo = 2.4, 2.16, 0.24          # VDDIO, 0.9 and 0.1 of it
    vecs = [("0010", "1"), ("1011", "0"), ("1010", "z")]
    ok = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi + 0.01, lo - 0.01, lo - 0.01], hold))
    assert ok.failures == []
    short = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi - 0.01, lo + 0.01, lo + 0.01], hold))
    assert len(short.failures) == 2 and "model says 1" in short.failures[0]
    # a z output may drift by less than swing.low x VDDIO, not more
    drift = sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi, 0, lo + 0.01], hold))
    assert any("model says z" in f for f in drift.failures)
    assert sim.check("frast_drvslice", vecs, vddio, "c", _wave([hi, 0, lo - 0.01], hold)).failures == []


# ---- a held state must be settled at its start --------------------------------
def test_settled_start():
    t = np.linspace(0, 2e-9, 201)
    for moved, bad in ((0.011, True), (0.009, False)):          # tolerance.settle_v: 0.01 V
        w = {"time": t, "v(nn)": np.linspace(0.5, 0.5 + moved, 201)}
        assert bool(held.unsettled(w, ["NN"], 2e-9, "test")) == bad


# ---- committed figures: 1 % or the unit's floor --------------------------------
@pytest.mark.parametrize("unit,big,small_floor", [("ps", 600.0, 0.5), ("V", 2.0, 0.01), ("pJ", 0.6, 0.001),
                                                   ("nA", 1000.0, 0.001)])
def test_committed_figure_tolerance(unit, big, small_floor):
    rel = 0.01                                   # tolerance.committed_rel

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
    rel = 0.01     # tolerance.committed_rel
    for measured, ok in ((row * (1 + 1.1 * rel), False), (row * (1 - 1.1 * rel), False),
                         (row * (1 + 0.9 * rel), True), (row * (1 - 0.9 * rel), True)):
        figs = {"stress M1 DS": {"value": round(measured, 3), "unit": "V"}}
        problems = unmet.check("c", figs, ["stress M1 DS"], path=cases / "unmet_gate.md")
        assert (problems == []) == ok, (measured, problems)


def test_unmet_row_that_is_met_or_unknown_or_has_another_target(cases):
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V"}}
    assert "stale" in unmet.check("c", figs, [], path=cases / "unmet_gate.md")[0]
    assert "names no figure" in unmet.check("c", {}, [], path=cases / "unmet_gate.md")[0]
    assert "target" in unmet.check("c", figs, ["stress M1 DS"], path=cases / "unmet_wrong_target.md")[0]
    assert unmet.unknown_cells(["d"], cases / "unmet_gate.md")


RUN = "held/2.4V_mos_ss_27C_PU-PD"        # the run the row in unmet_run.md names


@pytest.mark.parametrize("tag,pointer,says", [
    ("right", f"(run {RUN})", None),
    ("another run", "(run held/2.4V_mos_ss_27C_PD-PU)", "names the run held/2.4V_mos_ss_27C_PD-PU"),
    ("another sweep", "(run power_up/mos_ss_27C_VDD_first_10ns)", "names the run power_up/"),
    ("another point", "(run held/2.4V_mos_ss_-40C_PU-PD)", "names the run held/2.4V_mos_ss_-40C_PU-PD"),
    ("no closing bracket", f"(run {RUN}", "names no run"),
    ("no sweep", "(run 2.4V_mos_ss_27C_PU-PD)", "names no run"),
    ("empty", "(run )", "names no run"),
    ("missing", "", "names no run"),
    ("named twice", f"(run {RUN}) (run {RUN})", "names no run"),
    ("two runs", f"(run {RUN}, held/2.4V_mos_ss_27C_PD-PU)", "names the run"),
])
def test_unmet_row_names_the_run_its_figure_came_from(cases, tmp_path, tag, pointer, says):
    """A row's run pointer is the run its figure came from: the right one
    passes, another run (of the same sweep or another), a garbled or
    missing pointer fails.  The damaged lists are copies of the case's."""
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V", "run": RUN}}
    listed = tmp_path / "UNMET.md"
    listed.write_text((cases / "unmet_run.md").read_text().replace(f" (run {RUN})", f" {pointer}".rstrip()))
    problems = unmet.check("c", figs, ["stress M1 DS"], path=listed)
    if says is None:
        assert problems == []
    else:
        assert len(problems) == 1 and says in problems[0], problems


def test_unmet_row_of_a_figure_of_several_runs_names_them_all(cases, tmp_path):
    """A figure of two runs (a spread: its slowest and fastest): the row
    names both, in the figure's order."""
    a, b = "codes/2.4V_mos_ss_PDcode-PUcode", "codes/2.4V_mos_ff_PDcode-PUcode"
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V", "run": [a, b]}}
    listed = tmp_path / "UNMET.md"
    for pointer, ok in ((f"(run {a}, {b})", True), (f"(run {b}, {a})", False), (f"(run {a})", False)):
        listed.write_text((cases / "unmet_run.md").read_text().replace(f"(run {RUN})", pointer))
        assert (unmet.check("c", figs, ["stress M1 DS"], path=listed) == []) == ok, pointer


def test_unmet_row_names_no_run_where_its_figure_names_none(cases):
    figs = {"stress M1 DS": {"value": 2.0, "unit": "V"}}
    assert unmet.check("c", figs, ["stress M1 DS"], path=cases / "unmet_gate.md") == []
    problems = unmet.check("c", figs, ["stress M1 DS"], path=cases / "unmet_run.md")
    assert len(problems) == 1 and "its figure names none" in problems[0]


def test_unmet_forward_row_takes_the_forward_limit(cases):
    """A forward-bias row's target is stress.forward_limit, not stress.limit."""
    figs = {"forward M1 DB": {"value": 0.5, "unit": "V"}}
    assert unmet.check("c", figs, ["forward M1 DB"], path=cases / "unmet_forward.md") == []
    wrong = {"stress": 1.32, "forward": 0.31}
    assert "target" in unmet.check("c", figs, ["forward M1 DB"], wrong, cases / "unmet_forward.md")[0]


# ---- the independent re-measure: 0.02 V, 5 % or 2 ps -------------------------
def test_resim_agreement():
    # resim_abs_v 0.02 V (resim_rel_v 0: the floor alone)
    assert not agreement.within(1.30, 1.322, "v")
    assert not agreement.within(1.30, 1.278, "v")
    assert agreement.within(1.30, 1.318, "v")
    assert agreement.within(1.30, 1.282, "v")
    # resim_rel 5 %, on each side
    assert not agreement.within(600e-12, 600e-12 * 1.051, "s")
    assert not agreement.within(600e-12, 600e-12 * 0.949, "s")
    assert agreement.within(600e-12, 600e-12 * 1.049, "s")
    assert agreement.within(600e-12, 600e-12 * 0.951, "s")
    # resim_abs_s 2 ps
    assert not agreement.within(10e-12, 12.2e-12, "s")
    assert agreement.within(10e-12, 11.8e-12, "s")
    # resim_abs_a 5 pA: a held state's static current
    assert not agreement.within(0.0, 5.5e-12, "a")
    assert agreement.within(0.0, 4.5e-12, "a")
    assert not agreement.within(7.7e-6, 7.7e-6 * 1.051, "a")
    assert agreement.within(7.7e-6, 7.7e-6 * 1.049, "a")
    # resim_abs_j 5 fJ
    assert not agreement.within(0.0, 5.5e-15, "j")
    assert agreement.within(0.0, 4.5e-15, "j")
    # what the re-measure is for: a factor of 2, a swapped edge, min for max
    assert not agreement.within(623e-12, 2 * 623e-12, "s")
    assert not agreement.within(623e-12, 316e-12, "s")
    assert not agreement.within(2.195, 1.21, "v")


# ---- junction forward bias: stress.forward_limit ------------------------------
def test_forward_bias_limit():
    fwd = {("MN3", "DB"): (0.31, "x"), ("isolbox NN1", "PW-NW"): (0.29, "y")}
    assert flow.forward_misses(fwd) == ["forward MN3 DB"]


# ---- a bias output's window (frast_casbias's GN3, GP3) --------------------------
def test_window_edges():
    lo, hi = 1.0, 2.0
    assert sim.level_problem(2.01, "1", 2.4, (lo, hi))
    assert sim.level_problem(1.99, "1", 2.4, (lo, hi)) is None
    assert sim.level_problem(0.99, "1", 2.4, (lo, hi))
    assert sim.level_problem(1.01, "1", 2.4, (lo, hi)) is None


# ---- order: the same bench on a shuffled netlist, re-measure tolerances -----
def _held_run(**change):
    r = held.HeldResult(2.4, "mos_tt", 27, "PU>PD", stress={"M1": {"DS": 1.0, "GS": 1.1}},
                        forward={("M1", "DB"): 0.2}, delay=100e-12, slew=50e-12, energy=1e-13,
                        leakage=1e-9, currents={"V09": 1e-9})
    for k, v in change.items():
        setattr(r, k, v)
    return r


@pytest.mark.parametrize("what,past,inside", [
    # resim_abs_v 0.02 V on stress and forward bias, each item alone, each side
    ("stress", {"M1": {"DS": 1.021, "GS": 1.1}}, {"M1": {"DS": 1.019, "GS": 1.1}}),
    ("stress", {"M1": {"DS": 0.979, "GS": 1.1}}, {"M1": {"DS": 0.981, "GS": 1.1}}),
    ("stress", {"M1": {"DS": 1.0, "GS": 1.121}}, {"M1": {"DS": 1.0, "GS": 1.119}}),
    ("forward", {("M1", "DB"): 0.221}, {("M1", "DB"): 0.219}),
    ("forward", {("M1", "DB"): 0.179}, {("M1", "DB"): 0.181}),
    # resim_rel 5 % (above the floors) on delay, slew, energy, leakage, currents
    ("delay", 105.1e-12, 104.9e-12), ("delay", 94.9e-12, 95.1e-12),
    ("slew", 52.6e-12, 52.4e-12), ("slew", 47.4e-12, 47.6e-12),
    ("energy", 1.052e-13, 1.048e-13), ("energy", 0.948e-13, 0.952e-13),
    ("leakage", 1.051e-9, 1.049e-9), ("leakage", 0.949e-9, 0.951e-9),
    ("currents", {"V09": 1.051e-9}, {"V09": 1.049e-9}),
])
def test_a_held_run_on_a_shuffled_netlist_just_past_the_tolerance_fails(what, past, inside):
    base = _held_run()
    assert held.disagreements(base, _held_run()) == []
    assert held.disagreements(base, _held_run(**{what: past})) != []
    assert held.disagreements(base, _held_run(**{what: inside})) == []


def test_a_held_run_that_fails_on_a_shuffled_netlist_alone_fails():
    assert held.disagreements(_held_run(), _held_run(failures=["PAD did not cross"])) != []
    assert held.disagreements(_held_run(), _held_run(delay=None)) != []


def _det_run(**change):
    from frast.assemblies.pvt import bench
    r = bench.Run("mos_tt", 27, bench.START[0], codes=["0000"] * 3,
                  crossing={"XN1": 4e-6, "XN2": None, "XP1": 3e-6, "XP2": 1e-6},
                  threshold={"XN1": -0.010, "XP1": -0.003}, i_clocking=4e-6, i_idle=6e-6)
    for k, v in change.items():
        setattr(r, k, dict(getattr(r, k), **v) if isinstance(v, dict) else v)
    return r


@pytest.mark.parametrize("what,past,inside", [
    # crossing: resim_rel 5 %; switching point: resim_abs_switch 2 mV; currents 5 %
    ("crossing", {"XN1": 4.201e-6}, {"XN1": 4.199e-6}), ("crossing", {"XN1": 3.799e-6}, {"XN1": 3.801e-6}),
    ("crossing", {"XP2": 1.051e-6}, {"XP2": 1.049e-6}),
    ("threshold", {"XN1": -0.0121}, {"XN1": -0.0119}), ("threshold", {"XN1": -0.0079}, {"XN1": -0.0081}),
    ("i_clocking", 4.201e-6, 4.199e-6), ("i_idle", 5.699e-6, 5.701e-6),
])
def test_a_detector_run_on_shuffled_netlists_just_past_the_tolerance_fails(what, past, inside):
    from frast.assemblies.pvt import bench
    base = _det_run()
    assert bench.disagreements(base, _det_run()) == []
    assert bench.disagreements(base, _det_run(**{what: past})) != []
    assert bench.disagreements(base, _det_run(**{what: inside})) == []


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_a_detector_switching_point_exactly_at_resim_abs_switch_agrees(side):
    """A comparator's switching point on the shuffled netlists: exactly
    2 mV (resim_abs_switch) from the canonical run's agrees, the next float
    past it does not (the canonical run's point is 0.0, so each difference
    is exactly the number written)."""
    import math

    from frast.assemblies.pvt import bench
    tol = 0.002
    base = _det_run(threshold={"XN1": 0.0})
    at, past, inside = side * tol, side * math.nextafter(tol, 1.0), side * math.nextafter(tol, 0.0)
    assert bench.disagreements(base, _det_run(threshold={"XN1": at})) == [], \
        "a switching point exactly at resim_abs_switch disagreed"
    assert bench.disagreements(base, _det_run(threshold={"XN1": inside})) == []
    got = bench.disagreements(base, _det_run(threshold={"XN1": past}))
    assert len(got) == 1 and "frast_ndly switching point 0.0 against" in got[0], got


def test_a_detector_run_with_another_code_or_a_stop_fails():
    from frast.assemblies.pvt import bench
    assert bench.disagreements(_det_run(), _det_run(codes=["0000", "0000", "0001"])) != []
    assert bench.disagreements(_det_run(), _det_run(crossing={"XN2": 1e-6})) != []
    assert bench.disagreements(_det_run(), _det_run(failures=["ngspice stopped at 20.03 us of 40 us"])) != []
