"""The model-following bench's independent deck (frast.signoff.follow_deck),
judged on its own log (frast.agreement).

Planted cases without a simulation, over small logs written here in the
deck's format: a bench level 50 mV off its deck's disagrees (and just past
the resim tolerance on either side fails, just inside passes); a bench
verdict its deck does not give disagrees; a log without the measure, or a
measure ngspice could not evaluate, fails (agreement.NotInDeck), and so does
a missing log.  The deck's text, written for each cell from a fake netlist
with its ports: every output measured at every vector's end, the step
control as the spec states it for the cell's time base, the operating point
of a cell without inputs.  The deck's own verdict rule, run in ngspice on
levels set by hand just past each limit and just inside.  On one cell's own
runs (frast_drvslice: its extraction and bench only, no full flow), the deck
measured at another vector's end disagrees wherever the output toggled, and
a real bench level edited by 50 mV disagrees.

The limits are fixed numbers written from the mission's values
(tests/test_spec.py holds the spec to them), never read back from the spec."""
import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from frast import agreement, cells, flow, runner
from frast.signoff import follow_deck, sim

RESIM_V = 0.02          # V: tolerance.resim_abs_v (resim_rel_v is 0)
# (VDDIO, 0.9 and 0.1 of it): swing.high and swing.low
SWING = {2.4: (2.16, 0.24), 1.2: (1.08, 0.12)}
TOGGLING = "frast_drvslice"     # PAD follows IN1 and IN4 across the rails


# ---- rows over logs written here --------------------------------------------

def _log(path, values):
    """A deck's log as ngspice writes it: {measure: value}, an empty echo where
    ngspice could not evaluate the measure (None)."""
    lines = ["Note: No compatibility mode selected!", "", "No. of Data Rows : 7012", ""]
    lines += [f"REMEASURE {k} {'' if v is None else repr(v)}" for k, v in values.items()]
    path.write_text("\n".join(lines + ["ngspice-45 done", ""]))
    return path


def _run(levels, mode=2.4, corner="mos_tt"):
    """A bench run (sim.SimResult's fields the rows read): PAD's levels, each
    with the bench's verdict."""
    return SimpleNamespace(mode=mode, corner=corner, levels=[
        sim.Level("PAD", k, (k + 1) * 5e-9 - 50e-12, v, e, None, ok) for k, (v, e, ok) in enumerate(levels)])


BENCH = [(2.39, "1", True), (0.001, "0", True), (0.003, "z", True)]
DECK = {"v_pad_0": 2.395, "ok_pad_0": 1.0, "v_pad_1": 0.0012, "ok_pad_1": 1.0, "v_pad_2": 0.0031, "ok_pad_2": 1.0}


def test_rows_over_the_decks_log_agree(tmp_path):
    """The control: the same levels and verdicts agree, every row read back."""
    rows = flow.follow_rows(_run(BENCH), _log(tmp_path / "follow.log", DECK))
    assert len(rows) == 2 * len(BENCH)
    assert agreement.failures(rows) == []
    assert [agreement.read_back(r) for r in rows] == [DECK[r.measure] for r in rows]


@pytest.mark.parametrize("edit", [0.05, -0.05])
def test_a_bench_level_edited_by_50_mV_disagrees(tmp_path, edit):
    bench = [list(x) for x in BENCH]
    bench[1][0] += edit
    bad = agreement.failures(flow.follow_rows(_run(bench), _log(tmp_path / "follow.log", DECK)))
    assert bad == [f"re-measure disagrees: {flow.follow_key('PAD', 1, 2.4, 'mos_tt')}: "
                   f"bench {bench[1][0]:.4g}, independent {DECK['v_pad_1']:.4g}"]


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_a_level_just_past_the_tolerance_fails_just_inside_passes(tmp_path, side):
    log = _log(tmp_path / "follow.log", DECK)
    for off, fails in ((1.01 * RESIM_V, True), (0.99 * RESIM_V, False)):
        bench = [(DECK["v_pad_0"] + side * off, "1", True)]
        rows = flow.follow_rows(_run(bench), log)
        assert bool(agreement.failures(rows)) == fails, off


def test_a_verdict_the_deck_does_not_give_disagrees(tmp_path):
    """The bench passed a level its deck failed (and the other way)."""
    log = _log(tmp_path / "follow.log", DECK | {"ok_pad_2": 0.0})
    bad = agreement.failures(flow.follow_rows(_run(BENCH), log))
    assert bad == [f"re-measure disagrees: {flow.follow_key('PAD', 2, 2.4, 'mos_tt')} verdict: bench 1, independent 0"]
    failed = [(v, e, k != 0) for k, (v, e, _) in enumerate(BENCH)]
    bad = agreement.failures(flow.follow_rows(_run(failed), _log(tmp_path / "ok.log", DECK)))
    assert bad == [f"re-measure disagrees: {flow.follow_key('PAD', 0, 2.4, 'mos_tt')} verdict: bench 0, independent 1"]


@pytest.mark.parametrize("gone", ["v_pad_1", "ok_pad_1"])
def test_a_log_without_the_measure_fails(tmp_path, gone):
    rows = flow.follow_rows(_run(BENCH), _log(tmp_path / "follow.log", {k: v for k, v in DECK.items() if k != gone}))
    row = next(r for r in rows if r.measure == gone)
    with pytest.raises(agreement.NotInDeck):
        agreement.read_back(row)
    assert agreement.failures(rows) == [f"re-measure disagrees: {row.key}: "
                                                     f"{row.log} holds no {gone}"]
    # a measure ngspice could not evaluate (its echo holds no number) is as absent
    rows = flow.follow_rows(_run(BENCH), _log(tmp_path / "empty.log", DECK | {gone: None}))
    with pytest.raises(agreement.NotInDeck):
        agreement.read_back(next(r for r in rows if r.measure == gone))


def test_a_row_storing_the_bench_value_while_its_log_says_another_fails(tmp_path):
    log = _log(tmp_path / "follow.log", DECK | {"v_pad_0": 2.0})
    row = replace(flow.follow_rows(_run(BENCH), log)[0], independent=BENCH[0][0])
    with pytest.raises(agreement.NotInDeck):
        agreement.read_back(row)
    assert agreement.disagreement(row)


def test_a_missing_log_fails(tmp_path):
    for log in (tmp_path / "never_ran.log", None):
        rows = flow.follow_rows(_run(BENCH), log)
        assert len(rows) == 2 * len(BENCH)
        assert len(agreement.failures(rows)) == len(rows)
        with pytest.raises(agreement.NotInDeck):
            agreement.read_back(rows[0])


def test_flow_failures_name_the_follow_rows(tmp_path):
    """Stages.failures() reports the sims_remeasure stage's disagreements."""
    rows = flow.follow_rows(_run(BENCH), tmp_path / "never_ran.log")
    out = flow.Stages.failures(SimpleNamespace(results={"sims_remeasure": rows}))
    assert len(out) == len(rows) and all(x.startswith("re-measure disagrees: follow PAD vector ") for x in out)


# ---- the deck's text, for every cell ------------------------------------------

# the mission's bench time bases: (step, gate input edge, vector hold) in s
GATE_BASE = (10e-12, 50e-12, 500 * 10e-12)
DETECTOR_BASE = (1e-9, 1e-9, 20000 * 1e-9)


def _fake_netlist(path, cell):
    """A netlist with the cell's subcircuit line alone: enough to write its deck."""
    path.write_text(f".SUBCKT {cell} " + " ".join(cells.ports(cell)) + "\n.ENDS\n")
    return path


@pytest.mark.parametrize("cell", cells.names())
def test_the_deck_measures_every_output_at_every_vectors_end(stages, tmp_path, cell):
    mod = stages(cell).mod
    outs = sim.outputs(mod)
    net = _fake_netlist(tmp_path / "cell.spice", cell)
    mode = max(sim.modes(mod))
    if not mod.INPUTS:
        text = follow_deck.deck(cell, net, [], mode, "mos_tt", 27)
        assert "\nop\n" in text and "\ntran " not in text
        assert f"print {' '.join(f'v({o.lower()})' for o in outs)}" in text
        for o in outs:
            assert f'echo "REMEASURE v_{o.lower()}_0 $&v_{o.lower()}_0"' in text
        return
    printed = [line for line in sim.printout(cell, mode, tmp_path / "vectors").splitlines()
               if line.startswith("VEC ")]
    text = follow_deck.deck(cell, net, printed, mode, "mos_ss", 27)
    detector = getattr(mod, "BENCH", None) == "detector"
    step, edge, hold = DETECTOR_BASE if detector else GATE_BASE
    found = re.findall(r"^meas tran v_(\S+)_(\d+) FIND v\((\S+)\) AT=(\S+)$", text, re.M)
    assert sorted((p, int(k)) for p, k, _, _ in found) == sorted((o.lower(), k) for o in outs
                                                                 for k in range(len(printed)))
    for pin, k, node, t in found:
        assert node == pin
        assert float(t) == pytest.approx((int(k) + 1) * hold - edge, rel=1e-12)
        assert f'echo "REMEASURE v_{pin}_{k} $&v_{pin}_{k}"' in text
        assert f'echo "REMEASURE ok_{pin}_{k} $&ok_{pin}_{k}"' in text
    t_end = len(printed) * hold
    tran = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert len(tran) == 1
    got = [float(x) for x in tran[0]]
    if detector:
        # the detector's time base: its print step, the detector bench's
        # largest step (10 ns), and the solver options its module names
        assert got == pytest.approx([step, t_end, 10e-9], rel=1e-12)
        assert mod.SOLVER in text.splitlines()
        assert "option trtol" not in text
    else:
        # bench.trtol 1, bench.chgtol 1e-17, bench.tmax 1 ns
        assert got == pytest.approx([step, t_end, 1e-9], rel=1e-12)
        assert re.search(r"^option trtol=1 chgtol=1e-17$", text, re.M)
    # the extracted cell as a subcircuit, not flattened as the bench has it
    assert f".include {net}" in text and re.search(rf"^X1 .* {cell}$", text, re.M)


# ---- the deck's own verdict, run in ngspice -----------------------------------

def _verdicts(tmp_path, cases):
    """{tag: the deck's verdict} of judge() on levels set by hand: cases
    [(tag, volts, rule, tag of the level before)]."""
    lines = ["* the follow deck's verdicts on levels set by hand", "V1 a 0 DC 1", "R1 a 0 1k", ".control"]
    for tag, volts, held_to, before in cases:
        lines += [f"let v_{tag} = {volts!r}"] + follow_deck.judge(tag, held_to, before and f"v_{before}")
    (tmp_path / "verdicts.spice").write_text("\n".join(lines + ["quit", ".endc", ".end", ""]))
    log = runner.run(["ngspice", "-b", "verdicts.spice"], tmp_path, "verdicts.log").log
    found = follow_deck.read(log)
    return {tag: found.get(f"ok_{tag}") for tag, *_ in cases}


@pytest.mark.parametrize("vddio", [2.4, 1.2])
def test_the_decks_verdict_just_past_each_limit_fails_just_inside_passes(stages, tmp_path, vddio):
    mod = stages(TOGGLING).mod
    hi, lo = SWING[vddio]
    bits = "0" * len(mod.INPUTS)
    one, zero, z = (follow_deck.rule(mod, "PAD", e, vddio, bits) for e in "10z")
    assert one[0] == "in" and one[1] == pytest.approx(hi) and one[2] is None
    assert zero[0] == "in" and zero[1] is None and zero[2] == pytest.approx(lo)
    assert z[0] == "hold" and z[1] == pytest.approx(lo)
    got = _verdicts(tmp_path, [
        ("one_in", hi + 0.01, one, None), ("one_out", hi - 0.01, one, None),
        ("zero_in", lo - 0.01, zero, None), ("zero_out", lo + 0.01, zero, None),
        ("before", 1.0, None, None),
        ("z_in", 1.0 + lo - 0.01, z, "before"), ("z_out", 1.0 - lo - 0.01, z, "before"),
        ("z_first", 1.0, z, None),                       # a z with no level before it
        ("x", 1.0, follow_deck.rule(mod, "PAD", "x", vddio, bits), None),
    ])
    assert got == {"one_in": 1, "one_out": 0, "zero_in": 1, "zero_out": 0, "before": 0,
                   "z_in": 1, "z_out": 0, "z_first": 0, "x": 0}


def test_the_decks_verdict_on_a_window(stages, tmp_path):
    """A bias cell's window (frast_pvtbias: VDD / 2 within the detector's
    threshold window, 0.58 to 0.62 V): just outside on either side fails."""
    mod = stages("frast_pvtbias").mod
    held_to = ("in", *mod.window("VREF", None, 1.2, {}))
    assert held_to[1:] == pytest.approx((0.58, 0.62))
    got = _verdicts(tmp_path, [("low", 0.579, held_to, None), ("in", 0.6, held_to, None),
                               ("high", 0.621, held_to, None)])
    assert got == {"low": 0, "in": 1, "high": 0}


# ---- one cell's own runs: its extraction and bench, no full flow ---------------

def _toggling_run(stages):
    st = stages(TOGGLING)
    (mode, corner), res = next(((m, c), r) for (m, c), r in st.sims().items() if m == max(sim.modes(st.mod)))
    return st, mode, corner, res


def test_a_deck_measured_at_another_vectors_end_disagrees(stages, tmp_path):
    """Each vector's levels read at the next vector's end (the last at the
    first's): every level whose output moved between those two vectors
    disagrees, every other agrees, so the stage's agreement is no accident
    of a quiet output."""
    st, mode, corner, res = _toggling_run(stages)
    assert not agreement.failures([r for r in st.sims_remeasure()
                                   if r.key.removesuffix(" verdict").endswith(f" {mode:g}V {corner}")])
    ends = follow_deck.ends(st.mod, res.vectors)
    log = follow_deck.run(TOGGLING, st.pex(), res.printed, mode, corner, res.temp, tmp_path / "wrong_time",
                          at=ends[1:] + ends[:1])
    rows = flow.follow_rows(res, log)
    level = {(lv.pin, lv.vector): lv.volts for lv in res.levels}
    moved = {flow.follow_key(p, k, mode, corner) for (p, k), v in level.items()
             if abs(level[(p, (k + 1) % res.vectors)] - v) > 2 * RESIM_V}
    assert moved, f"{TOGGLING}'s output never toggled"
    off = {r.key for r in rows if r.unit == "v" and agreement.disagreement(r)}
    assert off == moved


def test_a_real_level_edited_by_50_mV_disagrees(stages):
    st, mode, corner, res = _toggling_run(stages)
    log = next(r.log for r in st.sims_remeasure() if r.key.endswith(f" {mode:g}V {corner}"))
    k = len(res.levels) // 2
    edited = replace(res, levels=[lv._replace(volts=lv.volts + 0.05) if i == k else lv
                                  for i, lv in enumerate(res.levels)])
    bad = agreement.failures(flow.follow_rows(edited, log))
    lv = res.levels[k]
    assert len(bad) == 1 and bad[0].startswith(
        f"re-measure disagrees: {flow.follow_key(lv.pin, lv.vector, mode, corner)}: ")
