"""The data rate as the mission defines it (spec [rate]): the highest toggle
rate at which PAD goes 10 % to 90 % within half a bit, simulated as a toggle
and bisected (frast/signoff/rate.py), and again by its independent deck
(frast/signoff/rate_deck.py).

Planted waveforms (no stage simulated): each transition's 10-90 % time just
inside half a bit passes, just past it fails, a transition that does not
reach the far level within its bit fails, one that leaves from the wrong
side fails; the bench's judge (Python over the waveform) and the deck's
(ngspice's meas on the same waveform as a source) give the same verdicts.
The bisection on planted verdicts: it finds the grid point just past the
threshold, its bounds must hold, and the found bit time passes and 1 ps
under fails or it says which does not.  On the stage (sign-off): at the
committed rate figures' runs, the found bit time passes and 1 ps under
fails, with the bench and the independent deck; a committed bit time moved
off it fails."""
import copy
import json

import numpy as np
import pytest

from frast import agreement, cells, figures, flow, runner
from frast.signoff import held, rate, rate_deck

STAGE = "frast_drvstage"
MODE = 2.4
BIT = 2.0e-9
T0 = 1.0e-9          # the lead: bench.lead_steps x bench.step (100 x 10 ps)
LO, HI = 0.24, 2.16  # 10 % and 90 % of 2.4 V (swing.low, swing.high)


def _case(bits=4, bit=BIT):
    return {"cell": STAGE, "mode": MODE, "bit": bit, "bits": bits, "t_first": T0, "level_start": "0",
            "levels": ["1" if k % 2 == 0 else "0" for k in range(bits)], "t_end": T0 + bits * bit}


def _wave(spans, starts=None, bits=4, bit=BIT, reach=None):
    """PAD as a planted toggle: in bit k a ramp whose 10-90 % time is
    spans[k], starting starts[k] after the bit's start (default 300 ps),
    to the full level (reach[k]: the fraction of VDDIO it gets to)."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for k in range(bits):
        up = k % 2 == 0
        t = T0 + k * bit + (starts[k] if starts else 300e-12)
        full = spans[k] / 0.8                      # 0-100 % of a straight ramp
        end = (reach[k] if reach else 1.0) * MODE if up else (1 - (reach[k] if reach else 1.0)) * MODE
        frac = abs(end - level) / MODE
        pts += [(t, level), (t + full * frac, end)]
        level = end
    pts.append((T0 + bits * bit, level))
    return pts


def _bench(case, pts):
    t = np.linspace(0.0, case["t_end"], 200001)
    v = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return rate.judge(MODE, case, {"time": t, "v(pad)": v})


def _deck(case, pts, tmp_path):
    """The deck's judge on the same waveform, PAD a PWL source, in ngspice."""
    lines = ["* planted toggle", "VPAD pad 0 PWL(" + " ".join(f"{t:.9e} {v:.6f}" for t, v in pts) + ")",
             "RPAD pad 0 1k", ".control", "set num_threads=1", f"tran 1e-12 {case['t_end']:.6e} 0 1e-12",
             *rate_deck.judge(case), "quit", ".endc", ".end"]
    (tmp_path / "planted.spice").write_text("\n".join(lines) + "\n")
    log = runner.run(["ngspice", "-b", "planted.spice"], tmp_path, "planted.log").log
    return rate_deck.read(log)


# (name, spans (s), starts, reach, passes)
HALF = BIT / 2
PLANTED = [
    ("every transition just inside half a bit", [HALF - 2e-12] * 4, None, None, True),
    ("one rise just past half a bit", [HALF - 2e-12, HALF - 2e-12, HALF + 2e-12, HALF - 2e-12], None, None, False),
    ("one fall just past half a bit", [HALF - 2e-12, HALF + 2e-12, HALF - 2e-12, HALF - 2e-12], None, None, False),
    ("a rise that reaches 90 % only after its bit", [HALF - 2e-12] * 4, [300e-12, 300e-12, 900e-12, 300e-12],
     None, False),
    ("a fall that stops above 10 %", [HALF - 2e-12] * 4, None, [1.0, 0.85, 1.0, 1.0], False),
]


@pytest.mark.parametrize("name,spans,starts,reach,passes", PLANTED, ids=[p[0] for p in PLANTED])
def test_bench_and_deck_judge_a_planted_toggle_alike(tmp_path, name, spans, starts, reach, passes):
    case = _case()
    pts = _wave(spans, starts, reach=reach)
    edges, why = _bench(case, pts)
    assert (not why) == passes, why
    found = _deck(case, pts, tmp_path)
    assert found["ok"] == float(passes), found
    assert found["bit"] == pytest.approx(BIT)
    if passes:
        # each transition's 10-90 % time, the bench's and the deck's
        assert max(b - a for _, a, b in edges) == pytest.approx(found["slowest"], abs=1e-12)
        assert found["slowest"] == pytest.approx(HALF - 2e-12, abs=1e-12)


@pytest.mark.parametrize("slow_bit", [0, 3])
def test_the_slowest_transition_is_the_longest_in_either_order(tmp_path, slow_bit):
    """Unequal 10-90 % times, the long one first or last: the bench's worst
    (ToggleResult.worst) and the deck's 'slowest' are the longest, not the
    shortest."""
    spans = [HALF - 400e-12] * 4
    spans[slow_bit] = HALF - 2e-12
    case = _case()
    pts = _wave(spans)
    edges, why = _bench(case, pts)
    assert why == []
    r = rate.ToggleResult(MODE, "mos_tt", 27.0, "code", BIT, "rate/planted", None, 0.0, "planted",
                          passed=True, edges=edges)
    assert r.worst == pytest.approx(HALF - 2e-12, abs=1e-12)
    assert _deck(case, pts, tmp_path)["slowest"] == pytest.approx(HALF - 2e-12, abs=1e-12)


def test_a_toggle_whose_bit_does_not_change_pad_is_refused():
    case = _case()
    case["levels"][1] = "1"
    with pytest.raises(held.BenchError, match="does not change"):
        _bench(case, _wave([HALF - 2e-12] * 4))


# ---- the toggle's schedule, and the deck's rebuilding of it ----------------------

def _netlist(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".SUBCKT frast_drvstage " + " ".join(cells.ports(STAGE)) + "\n.ENDS\n")
    return net


@pytest.mark.parametrize("point", [(2.4, "mos_tt", "code"), (1.2, "mos_ss", "all")])
def test_the_toggle_breaks_before_make_from_each_bits_start(tmp_path, point):
    mod = cells.module(STAGE)
    p = rate.plan(STAGE, _netlist(tmp_path), point, 2.4055e-9)
    case, bit = p.case, 2.4055e-9
    assert case["bits"] == mod.TOGGLE_BITS and case["bit"] == bit and case["level_start"] == "0"
    assert case["levels"] == ["1", "0"] * (mod.TOGGLE_BITS // 2)
    assert case["t_end"] == pytest.approx(T0 + mod.TOGGLE_BITS * bit)
    # every bit's changes at its start (break) and 500 ps later (make)
    offsets = sorted({round((t - T0 - round((t - T0) / bit - 0.25) * bit) * 1e12, 3) for t, _, _ in case["events"]})
    assert offsets == [0.0, 500.0]
    assert {round((t - T0) / bit - 0.25) for t, _, _ in case["events"]} == set(range(mod.TOGGLE_BITS))
    # the toggle never drives both sides: every input combination it passes through has a model output
    from frast import model
    now = {k: v for k, v in case["begin"].items() if k in mod.INPUTS}
    for _, ch, lvl in sorted(case["events"], key=lambda e: e[0]):
        now[ch] = lvl
        assert model.output(STAGE, now) != "x", now
    # the deck's rebuilding at another bit time is the bench's own schedule there
    other = rate.plan(STAGE, _netlist(tmp_path), point, 2.1e-9).case
    again = rate_deck.at_bit(json.loads(json.dumps(case)), 2.1e-9)
    assert [e[1:] for e in again["events"]] == [list(e[1:]) for e in other["events"]]
    assert [e[0] for e in again["events"]] == pytest.approx([e[0] for e in other["events"]], abs=1e-18)
    assert again["t_end"] == pytest.approx(other["t_end"], abs=1e-18)


def test_a_bit_shorter_than_its_break_and_make_is_refused(tmp_path):
    # break, then make 500 ps later: two phases fill a bit of 1000 ps
    rate.plan(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), 1.0e-9)
    with pytest.raises(held.BenchError, match="longer than a bit"):
        rate.plan(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), 0.999e-9)


def test_the_search_is_finer_than_1_ps_on_the_figures_grid():
    mod = cells.module(STAGE)
    assert rate.resolution(mod) < 1e-12
    lo, hi = mod.RATE_BOUNDS
    # every bit time the search can reach is a figure's number (0.1 ps) exactly
    for j in (0, 1, 777, 2 ** mod.RATE_STEPS):
        bit = rate.seconds(rate.ps(lo + j * rate.resolution(mod)))
        assert figures.figure(bit, "ps")["value"] == rate.ps(bit)


# ---- the bisection, on planted verdicts -----------------------------------------

def _planted_bench(monkeypatch, passes):
    """rate.simulate replaced: a toggle passes where passes(bit) says."""
    def fake(p, root):
        bit = p.case["bit"]
        return rate.ToggleResult(p.mode, p.corner, p.temp, p.case["which"], bit, p.run, None, p.load,
                                 p.transition.name, passed=passes(bit), edges=[], why=[] if passes(bit) else ["planted"])
    monkeypatch.setattr(rate, "simulate", fake)


@pytest.mark.parametrize("threshold", [2.40525e-9, 2.4055e-9, 1.7e-9])
def test_the_bisection_finds_the_grid_point_just_past_the_threshold(tmp_path, monkeypatch, threshold):
    _planted_bench(monkeypatch, lambda bit: bit >= threshold)
    mod = cells.module(STAGE)
    f = rate.bisect(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), tmp_path)
    assert threshold <= f.bit < threshold + rate.resolution(mod) + 1e-18
    assert f.found.passed and not f.under.passed and f.failures() == []
    assert f.under.bit == pytest.approx(f.bit - 1e-12)
    assert len(f.tried) == 2 + mod.RATE_STEPS + 1
    assert [f.found.run, f.under.run] == rate.runs_of(f.point, f.bit)


def test_a_bound_that_does_not_hold_is_an_error(tmp_path, monkeypatch):
    _planted_bench(monkeypatch, lambda bit: True)
    with pytest.raises(held.BenchError, match="passes at the shorter bound"):
        rate.bisect(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), tmp_path)
    _planted_bench(monkeypatch, lambda bit: False)
    with pytest.raises(held.BenchError, match="fails at the longer bound"):
        rate.bisect(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), tmp_path)


def test_a_rate_whose_run_1ps_under_passes_is_a_failure(tmp_path, monkeypatch):
    """A toggle that passes again 1 ps under the found bit time (the
    verdict not monotonic there): the rate is not proven."""
    threshold = 2.4055e-9
    _planted_bench(monkeypatch, lambda bit: bit >= threshold or abs(bit - (threshold - 1e-12)) < 1e-16)
    f = rate.bisect(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), tmp_path)
    assert f.failures() == [f"{f.under.run}: the toggle 1 ps under the found bit time passes"]
    f = rate.check(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), threshold - 0.5e-12, tmp_path)
    assert f.failures() and "fails" in f.failures()[0]


def test_the_decks_own_bisection_on_planted_verdicts(tmp_path, monkeypatch):
    mod = cells.module(STAGE)
    threshold = 2.0003e-9
    seen = []

    def run(case, run_dir):
        seen.append(case["bit"])
        log = run_dir.parent / f"{run_dir.name}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"REMEASURE ok {1 if case['bit'] >= threshold else 0}\nREMEASURE bit {case['bit']!r}\n")
        return log
    monkeypatch.setattr(rate_deck, "run", run)
    case = rate.plan(STAGE, _netlist(tmp_path), (2.4, "mos_tt", "code"), 2.4e-9).case
    bit, log = rate_deck.bisect(case, tmp_path / "b")
    assert threshold <= bit < threshold + rate.resolution(mod)
    assert rate_deck.read(log)["bit"] == bit
    assert len(seen) == 2 + mod.RATE_STEPS
    monkeypatch.setattr(rate_deck, "passes", lambda log: True)
    with pytest.raises(RuntimeError, match="do not hold the rate"):
        rate_deck.bisect(case, tmp_path / "c")


# ---- the independent deck's rows, judged on its log ---------------------------------

def _rate_row(log, bench, independent, unit, measure):
    return agreement.Row("toggle bit 2.4V mos_tt 27C 5.25pF code", bench, independent, unit, log, measure, "rate")


def test_rate_rows_are_read_back_from_the_decks_log(tmp_path):
    log = tmp_path / "toggle.log"
    log.write_text("REMEASURE ok 1\nREMEASURE bit 2.4055E-09\nREMEASURE slowest 1.20201E-09\n")
    assert agreement.disagreement(_rate_row(log, 1.0, 1.0, "verdict", "ok")) is None
    assert agreement.disagreement(_rate_row(log, 0.0, 1.0, "verdict", "ok"))
    # a bit time within the resim tolerance (5 % or 2 ps) agrees, past it does not
    assert agreement.disagreement(_rate_row(log, 2.4055e-9 / 1.049, 2.4055e-9, "s", "bit")) is None
    assert agreement.disagreement(_rate_row(log, 2.4055e-9 / 1.051, 2.4055e-9, "s", "bit"))
    # the stored value must be the log's, and the log must hold the measure
    assert agreement.disagreement(_rate_row(log, 2.4055e-9, 2.4e-9, "s", "bit"))
    assert agreement.disagreement(_rate_row(log, 1.2e-9, 1.2e-9, "s", "nothing"))
    assert agreement.disagreement(_rate_row(tmp_path / "none.log", 1.0, 1.0, "verdict", "ok"))


# ---- on the stage: the committed rates at their runs (sign-off) ---------------------

@pytest.fixture(scope="module")
def hst(stages):
    return stages(STAGE)


def _gated(hst):
    ref = hst.reference_figures()
    return {pt: b for pt, b in hst.rate_fixed(ref).items()}


@pytest.mark.signoff
def test_the_mission_rate_is_a_gated_toggle_figure_ci_simulates(hst):
    ref = hst.reference_figures()
    gated = _gated(hst)
    # both VDDIO modes, the typical corner, with the code
    assert sorted(gated) == [(1.2, "mos_tt", "code"), (2.4, "mos_tt", "code")]
    for pt in rate.points():
        k = rate.key(hst.mod, pt)
        assert ref[k]["unit"] == "ps" and ref[k]["run"] == rate.runs_of(pt, rate.bit_of(ref[k]))


@pytest.mark.signoff
def test_the_found_bit_time_passes_and_1ps_under_fails_at_the_figures_runs(hst):
    ref = hst.reference_figures()
    found = hst.rate()
    assert set(found) == set(_gated(hst))
    for pt, f in found.items():
        k = rate.key(hst.mod, pt)
        assert f.bit == rate.bit_of(ref[k])
        assert [f.found.run, f.under.run] == ref[k]["run"]
        assert f.found.passed, f.found.why
        assert not f.under.passed and f.under.why
    assert hst.recorded_verdicts().get("rate") == []


@pytest.mark.signoff
def test_the_independent_deck_passes_at_the_found_bit_time_and_fails_1ps_under(hst):
    rows = {r.key: r for r in hst.rate_remeasure()}
    for pt in _gated(hst):
        k = rate.key(hst.mod, pt)
        assert rows[f"{k}: verdict at it"].independent == 1.0
        assert rows[f"{k}: verdict 1 ps under"].independent == 0.0
    assert agreement.failures(rows.values()) == []
    # `make`'s own bisections, judged there: its record's verdict
    assert hst.recorded_verdicts().get("rate_remeasure") == []


@pytest.mark.signoff
@pytest.mark.parametrize("moved_ps,why", [(5.0, "1 ps under the found bit time passes"),
                                          (-5.0, "the toggle at the found bit time fails")])
def test_a_committed_bit_time_moved_off_the_rate_fails(hst, tmp_path, moved_ps, why):
    """The reference's gated rate 5 ps longer (1 ps under it passes too) or
    shorter (it fails there), its runs named at the moved bit time: the
    check mode's figures say so."""
    ref = copy.deepcopy(hst.reference_figures())
    pt = (2.4, "mos_tt", "code")
    k = rate.key(hst.mod, pt)
    bit = rate.bit_of(ref[k]) + moved_ps * 1e-12
    ref[k] = figures.figure(bit, "ps", rate.runs_of(pt, bit))
    v = flow.Stages(STAGE, root=tmp_path / "moved", sweeps="check", reference=ref)
    for name in ("pex", "layout", "plans", *hst.plans()):
        v.results[name] = getattr(hst, name)()
    diff = v.figures()["diff"]
    assert any(d.startswith(f"{k}: ") and why in d for d in diff), diff


@pytest.mark.signoff
def test_a_rate_figure_without_its_runs_fails(hst, tmp_path):
    ref = copy.deepcopy(hst.reference_figures())
    k = rate.key(hst.mod, (1.2, "mos_ss", "all"))
    ref[k]["run"] = ["rate/1.2V_mos_ss_all_2000ps", ref[k]["run"][1]]
    v = flow.Stages(STAGE, root=tmp_path / "runs", sweeps="check", reference=ref)
    # the stage's own plans (its extraction, not a second one): only the
    # reference differs
    for name in ("pex", "layout", "plans"):
        v.results[name] = getattr(hst, name)()
    assert [r for _, r in v.pointers_outside(ref)] == ["rate/1.2V_mos_ss_all_2000ps"]
