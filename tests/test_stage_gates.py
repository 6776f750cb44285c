"""The driving stage's own gates and benches at the stated load, each just
past its limit on each side (fixed numbers written from the mission's values:
tests/test_spec.py), and the pieces its benches are built from: the data
pattern, the power-up waveforms, the code bench's spreads, the kit's
reference pad.  The data rate's toggle and its bisection: tests/test_rate.py."""
import itertools

import pytest

from frast import figures, flow, kitpad, unmet
from frast.signoff import held, remeasure

STAGE = "frast_drvstage"
# the reference pad's rise and fall slews at 5 pF (its Liberty): each
# edge's limit; the data rate's gate is the toggle's (one bit at 400
# Mbit/s, the spec's rate in both modes: 2500 ps)
REF_PS = {"rise": 1367.4, "fall": 1281.2}
BIT_PS = 2500.0
TT_RISE = "slew PDcode>PUcode {m}V mos_tt 27C 5.25pF"
TT_FALL = "slew PUcode>PDcode {m}V mos_tt 27C 5.25pF"
TT_EDGE = {"rise": TT_RISE, "fall": TT_FALL}
TT_TOGGLE = "toggle bit {m}V mos_tt 27C 5.25pF code"


def _stages(tmp_path, figs, misses=()):
    st = flow.Stages(STAGE, root=tmp_path / "st", unmet_list=tmp_path / "UNMET.md", sweeps="run")
    st.results["figures"] = {"regenerated": figs, "diff": [], "path": None}
    st.results["stress"] = {"misses": list(misses)}
    return st


def _list(tmp_path, rows=()):
    lines = ["| key | target | measured | why |", "|---|---|---|---|"]
    lines += [f"| `{STAGE}: {k}` | {t} | {m} | planted |" for k, t, m in rows]
    (tmp_path / "UNMET.md").write_text("\n".join(lines) + "\n")
    return tmp_path / "UNMET.md"


def _met_figures():
    """Every gated figure of the stage just inside its limit."""
    figs = {"floorplan under rails": {"value": 0.0, "unit": "um2"},
            "floorplan outside the slot": {"value": 0.0, "unit": "um2"}}
    for m in (2.4, 1.2):
        figs[TT_RISE.format(m=m)] = {"value": REF_PS["rise"] - 0.1, "unit": "ps"}
        figs[TT_FALL.format(m=m)] = {"value": REF_PS["fall"] - 0.1, "unit": "ps"}
        figs[TT_TOGGLE.format(m=m)] = {"value": BIT_PS - 0.1, "unit": "ps"}
        for edge in ("rise", "fall"):
            figs[f"spread slew {edge} {m}V 5.25pF uncompensated"] = {"value": 500.0, "unit": "ps"}
            figs[f"spread slew {edge} {m}V 5.25pF compensated"] = {"value": 499.9, "unit": "ps"}
    return figs


def test_the_kits_reference_pad_at_the_stated_load():
    ref = kitpad.reference()
    assert ref["rise"]["slew"] == pytest.approx(1367.4e-12, abs=0.5e-12)
    assert ref["fall"]["slew"] == pytest.approx(1281.2e-12, abs=0.5e-12)
    assert ref["rise"]["delay"] == pytest.approx(2086.5e-12, abs=0.5e-12)


def test_the_stage_gates_name_every_slew_rate_and_spread(tmp_path):
    gates = flow.Stages(STAGE, root=tmp_path).gates(_met_figures())
    for m in (2.4, 1.2):
        assert gates[TT_RISE.format(m=m)] == (REF_PS["rise"], "ps")
        assert gates[TT_FALL.format(m=m)] == (REF_PS["fall"], "ps")
        assert gates[TT_TOGGLE.format(m=m)] == (BIT_PS, "ps")
        assert gates[f"spread slew rise {m}V 5.25pF compensated"] == (500.0, "ps")


def test_every_gate_just_inside_passes(tmp_path):
    st = _stages(tmp_path, _met_figures())
    assert st.unmet_problems(_list(tmp_path)) == []


@pytest.mark.parametrize("mode", [2.4, 1.2])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_typical_slew_just_past_the_reference_pads_fails_alone(tmp_path, mode, edge):
    figs = _met_figures()
    k = TT_EDGE[edge].format(m=mode)
    past = round(REF_PS[edge] + 0.1, 1)
    figs[k] = {"value": past, "unit": "ps"}
    problems = _stages(tmp_path, figs).unmet_problems(_list(tmp_path))
    assert problems == [f"not met and not in UNMET.md: {STAGE}: {k} ({past} ps)"]
    # listed with its value and the limit, it passes; with another target it fails
    assert _stages(tmp_path, figs).unmet_problems(
        _list(tmp_path, [(k, f"<= {REF_PS[edge]:g} ps", f"{past} ps")])) == []
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path, [(k, "<= 1250 ps", f"{past} ps")]))


@pytest.mark.parametrize("mode", [2.4, 1.2])
def test_a_typical_toggle_bit_just_past_one_over_the_rate_fails_alone(tmp_path, mode):
    """The mission's rate is judged on the simulated toggle: its shortest
    bit time at the typical corner with the code, 0.1 ps over a bit at 400
    Mbit/s, misses; its row must say so."""
    figs = _met_figures()
    k = TT_TOGGLE.format(m=mode)
    figs[k] = {"value": BIT_PS + 0.1, "unit": "ps"}
    problems = _stages(tmp_path, figs).unmet_problems(_list(tmp_path))
    assert problems == [f"not met and not in UNMET.md: {STAGE}: {k} ({BIT_PS + 0.1} ps)"]
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path, [(k, "<= 2500 ps", "2500.1 ps")])) == []
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path, [(k, "<= 2400 ps", "2500.1 ps")]))
    # the slow corner's and every path's rates are reported, not gated
    figs[k] = {"value": BIT_PS - 0.1, "unit": "ps"}
    figs["toggle bit 2.4V mos_ss 27C 5.25pF code"] = {"value": BIT_PS + 100, "unit": "ps"}
    figs["toggle bit 2.4V mos_tt 27C 5.25pF all"] = {"value": BIT_PS + 100, "unit": "ps"}
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path)) == []


@pytest.mark.parametrize("key", [TT_TOGGLE.format(m=2.4), TT_RISE.format(m=1.2), "floorplan under rails"])
def test_a_gated_figure_nothing_measured_fails(tmp_path, key):
    figs = _met_figures()
    del figs[key]
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path)) == [
        f"{STAGE}: {key}: gated, but no figure measures it"]


GARBLED = [("a string", "2.4 ns", "ps"), ("None", None, "ps"), ("NaN", float("nan"), "ps"),
           ("another unit", 2499.9, "ns")]


@pytest.mark.parametrize("key", [TT_TOGGLE.format(m=2.4), TT_FALL.format(m=1.2),
                                 "spread slew rise 2.4V 5.25pF compensated", "floorplan outside the slot"])
@pytest.mark.parametrize("what,value,unit", GARBLED, ids=[g[0] for g in GARBLED])
def test_a_garbled_gated_figure_fails(tmp_path, key, what, value, unit):
    """A gated figure that is no number, NaN, or in another unit than its
    gate's is a problem, never a pass (NaN compares false with any limit)."""
    figs = _met_figures()
    figs[key] = {"value": value, "unit": unit}
    problems = _stages(tmp_path, figs).unmet_problems(_list(tmp_path))
    assert len(problems) == 1 and problems[0].startswith(f"{STAGE}: {key}: gated at ") \
        and "but its figure is" in problems[0], problems


def test_a_gate_whose_limit_is_garbled_fails(tmp_path):
    """The compensated spread's limit is the uncompensated figure: NaN there
    leaves the gate with no limit, a problem."""
    figs = _met_figures()
    figs["spread slew fall 1.2V 5.25pF uncompensated"]["value"] = float("nan")
    problems = _stages(tmp_path, figs).unmet_problems(_list(tmp_path))
    assert problems == [f"{STAGE}: spread slew fall 1.2V 5.25pF compensated: gated at nan ps, but its "
                        f"figure is 499.9 'ps'"]


@pytest.mark.parametrize("mode", [2.4, 1.2])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_compensated_spread_just_past_the_uncompensated_fails_alone(tmp_path, mode, edge):
    figs = _met_figures()
    k = f"spread slew {edge} {mode}V 5.25pF compensated"
    figs[k] = {"value": 500.1, "unit": "ps"}
    problems = _stages(tmp_path, figs).unmet_problems(_list(tmp_path))
    assert problems == [f"not met and not in UNMET.md: {STAGE}: {k} (500.1 ps)"]


def _code_run(tr, mode, corner, slew):
    return held.HeldResult(mode, corner, 27, tr, kind="rise", slew=slew, delay=1e-9, energy=1e-12,
                           peak=1e-2, load=5.25e-12)


def test_the_spread_is_the_slowest_corner_less_the_fastest_and_one_corner_moves_it():
    corners = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]
    slews = [1.0e-9, 1.2e-9, 0.9e-9, 1.1e-9, 1.0e-9]
    runs = [_code_run(tr, m, c, s) for tr in ("PDcode>PUcode", "PDall>PUall") for m in (2.4, 1.2)
            for c, s in zip(corners, slews)]
    figs = figures.collect_codes(runs)
    assert figs["spread slew rise 2.4V 5.25pF compensated"]["value"] == pytest.approx(300.0)
    # one corner alone slower, with the code: its spread grows past the other's
    runs[1].slew = 1.3e-9
    figs = figures.collect_codes(runs)
    assert figs["spread slew rise 2.4V 5.25pF compensated"]["value"] == pytest.approx(400.0)
    assert figs["spread slew rise 2.4V 5.25pF uncompensated"]["value"] == pytest.approx(300.0)
    # a corner missing gives no spread (it is not measured over fewer corners)
    assert "spread slew rise 1.2V 5.25pF compensated" in figs
    figs = figures.collect_codes([r for r in runs if not (r.mode == 1.2 and r.corner == "mos_ff")])
    assert "spread slew rise 1.2V 5.25pF compensated" not in figs


def test_the_data_pattern_holds_a_bit_per_state_and_breaks_before_make():
    trs = {t.name: t for t in held.transitions(STAGE)}
    mod = flow.cells.module(STAGE)
    parts = held.pattern_parts(mod)
    names = [held.pattern_name(mod, k) for k in range(len(parts))]
    assert names == [f"pattern{k + 1}" for k in range(8)]
    assert {f"{s}>{n}" for s in mod.HELD for n in names} <= set(trs)
    step, bit = 10e-12, 250            # the spec's step; 2.5 ns at 400 Mbit/s
    assert held.bit_steps(mod) == bit
    for n, part in zip(names, parts):
        p = trs[f"Z0>{n}"]
        # the bus lets go at the first bit's start, the paths change after it
        assert p.events[0] == (pytest.approx(100 * step), held.EXT_ON, 0)
        starts = sorted({round((t - 100 * step) / (bit * step)) for t, ch, _ in p.events})
        # a hop at every change of state, none where a state is held on
        assert starts == [0] + [k for k in range(1, len(part)) if part[k] != part[k - 1]]
        assert p.end == part[-1] and p.make is None and p.kind is None
        assert held.is_pattern(p.name)
    assert not held.is_pattern("PU>PD") and not held.is_pattern("PU>patterned")


DRIVE = ["PD", "PD1", "PU", "PU1"]


def _runs(seq, n):
    return {tuple(seq[i:i + n]) for i in range(len(seq) - n + 1)}


def test_the_data_pattern_holds_every_ordered_pair_and_triple_of_the_drive_states():
    """Every ordered pair and triple of the states the stage drives PAD in
    (a state followed by itself included) lies whole in one run of the
    pattern; the tri-stated states are entered from, never in it."""
    mod = flow.cells.module(STAGE)
    drive = [s for s, v in mod.HELD.items() if mod.OUTPUT not in v]
    assert sorted(mod.DRIVE) == sorted(drive) == DRIVE
    parts = held.pattern_parts(mod)
    for n in (2, 3):
        every = set(itertools.product(DRIVE, repeat=n))
        assert set().union(*(_runs(p, n) for p in parts)) == every, n
    # the shortest sequence that holds them (4**3 + 2 bits), in 8 runs of 10
    # overlapping by 2 bits
    assert sum(len(p) for p in parts) - 2 * (len(parts) - 1) == 66
    assert [len(p) for p in parts] == [10] * 8
    assert all(a[-2:] == b[:2] for a, b in zip(parts, parts[1:]))


@pytest.mark.parametrize("n", [1, 2, 3])
@pytest.mark.parametrize("states", [("x",), ("x", "y"), tuple("abcde")])
def test_de_bruijn_sequences_hold_every_run_of_their_order(states, n):
    """Derived from the states: any alphabet and order gives every run of
    n states of its own, in the shortest length; a planted cut misses one."""
    mod = flow.cells.module(STAGE)
    seq = mod.de_bruijn(states, n)
    assert len(seq) == len(states) ** n + n - 1
    assert _runs(seq, n) == set(itertools.product(states, repeat=n))
    if len(states) > 1:
        assert _runs(seq[:-1], n) != set(itertools.product(states, repeat=n))


def test_a_pattern_of_held_states_is_one_run_named_pattern():
    """A flat PATTERN (a sequence of held states, as studies/pattern_order
    plants them) is one part, its run called 'pattern'; a PATTERN of parts
    is a run each, 'pattern1' on."""
    mod = flow.cells.module(STAGE)
    flat = type(mod)("flat")
    flat.PATTERN = ("PD", "PU", "PD1")
    assert held.pattern_parts(flat) == (("PD", "PU", "PD1"),)
    assert held.pattern_name(flat, 0) == "pattern"
    assert [held.pattern_name(mod, k) for k in range(2)] == ["pattern1", "pattern2"]


def test_the_pattern_cut_into_parts_keeps_every_run_and_refuses_a_bad_cut():
    mod = flow.cells.module(STAGE)
    seq = mod.de_bruijn(tuple(DRIVE), 3)
    for k in (1, 2, 4, 8):
        parts = mod.parts(seq, k, 3)
        assert set().union(*(_runs(p, 3) for p in parts)) == _runs(seq, 3)
    # parts overlapping by one state too few lose the triples across each cut
    cut = [seq[:34], seq[34:]]
    assert set().union(*(_runs(p, 3) for p in cut)) != _runs(seq, 3)
    with pytest.raises(ValueError, match="do not cut"):
        mod.parts(seq, 5, 3)


def test_a_pattern_hop_longer_than_a_bit_is_refused():
    mod = flow.cells.module(STAGE)
    part = held.pattern_parts(mod)[0]
    # Z0 to the pattern's first bit (PU): the bus lets go, then the paths
    # turn on: two phases of 50 steps; a bit of 99 steps is too short, 100 holds them
    with pytest.raises(held.BenchError, match="longer than a bit"):
        held.pattern(STAGE, mod, "Z0", bit=99)
    p = held.pattern(STAGE, mod, "Z0", bit=100)
    # a bit that holds its state (PU then PU) changes nothing: the next hop
    # starts at the next change of state, 100 steps a bit
    k = next(i for i in range(1, len(part)) if part[i] != part[i - 1])
    assert sorted({round(t / 10e-12) for t, _, _ in p.events})[:3] == [100, 150, 100 + 100 * k]


def test_power_up_waveforms_follow_the_order(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text("* empty\n")
    vdd_first = held.power_up_case(STAGE, net, "mos_tt", 27, "VDD", 10e-9)
    io_first = held.power_up_case(STAGE, net, "mos_tt", 27, "VDDIO", 10e-9)
    for case, first, second in ((vdd_first, "VDD", "IOVDD"), (io_first, "IOVDD", "VDD")):
        up = lambda rail: next(t for t, v in case["pwl"][rail] if v > 0) if any(
            v > 0 for _, v in case["pwl"][rail]) else None
        # the first supply reaches its level before the second starts
        t_first_top = next(t for t, v in case["pwl"][first] if v == max(x for _, x in case["pwl"][first]))
        assert t_first_top <= min(t for t, v in case["pwl"][second] if v > 0)
        # Vg2 never above VDD, and every pull-up's IN1 at Vg2 (off)
        vdd_at = dict(case["pwl"]["VDD"])
        assert all(v <= 1.2 + 1e-9 for _, v in case["pwl"]["VG2"])
        assert case["pwl"]["IN1_a"] == case["pwl"]["VG2"]
    # VDDIO first: VDD still 0 when VDDIO is up, so Vg2 is 0 then
    t_io_top = next(t for t, v in io_first["pwl"]["IOVDD"] if v == 2.4)
    assert dict(io_first["pwl"]["VG2"]).get(t_io_top, 0.0) == 0.0
    assert flow.required_power_up(held.HeldResult(2.4, "c", 27, held.power_up_name("VDD", 1e-8)))
    assert not flow.required_power_up(held.HeldResult(2.4, "c", 27, held.power_up_name("VDDIO", 1e-8)))


def test_the_independent_deck_writes_a_power_up_cases_waveforms_and_its_peak(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".SUBCKT frast_drvstage " + " ".join(flow.cells.ports(STAGE)) + "\n.ENDS\n")
    case = held.power_up_case(STAGE, net, "mos_tt", 27, "VDD", 10e-9)
    case["make"] = "IN4_a"
    text = remeasure.deck(case, [("peak",)])
    assert "VVDD vdd 0 PWL(" in text and "VIOVDD iovdd 0 PWL(" in text and "VVG2 vg2 0 PWL(" in text
    assert "MIN i(viovdd)" in text and f"tran {case['step']}" in text


def test_a_reported_scenarios_worst_is_its_largest_pair_and_forward_bias():
    a = held.HeldResult(2.64, "mos_ss", -40, "PU>PD", stress={"M1": {"DS": 1.30, "GS": 1.1}},
                        forward={("M1", "DB"): 0.2}, vdd=1.08)
    b = held.HeldResult(2.64, "mos_ss", -40, "PD>PU", stress={"M2": {"DS": 1.31}},
                        forward={("M2", "SB"): 0.1}, vdd=1.08)
    worst = figures.reported_worst({"VDDIO 2.64 V, VDD 1.08 V": [a, b]})
    v, r, what = worst["reported VDDIO 2.64 V, VDD 1.08 V: worst pair"]
    assert (v, r, what) == (1.31, b, ("stress", "M2", "DS"))
    v, r, what = worst["reported VDDIO 2.64 V, VDD 1.08 V: worst forward"]
    assert (v, r, what) == (0.2, a, ("forward", "M1", "DB"))


def test_the_load_names_a_figure_only_past_the_light_load():
    r = held.HeldResult(2.4, "mos_tt", 27, "PU>PD", load=100e-15)
    assert figures.edge_key("slew", r) == "slew PU>PD 2.4V mos_tt 27C"
    r.load = 5.25e-12
    assert figures.edge_key("slew", r) == "slew PU>PD 2.4V mos_tt 27C 5.25pF"


def test_a_wrong_reference_corner_is_a_clear_error(monkeypatch):
    from frast import spec
    real = spec.value
    monkeypatch.setattr(kitpad, "spec", type("S", (), {"value": staticmethod(
        lambda k, *a: "nokit_corner" if k == "rate.reference_corner" else real(k, *a))}))
    kitpad.reference.cache_clear()
    try:
        with pytest.raises(kitpad.LibertyError, match="no Liberty"):
            kitpad.reference()
    finally:
        kitpad.reference.cache_clear()


def test_the_floor_plan_gate_takes_no_area_under_the_rails(tmp_path):
    figs = {**_met_figures(), "floorplan under rails": {"value": 0.0, "unit": "um2"}}
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path)) == []
    figs["floorplan under rails"] = {"value": 0.01, "unit": "um2"}
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path)) == [
        f"not met and not in UNMET.md: {STAGE}: floorplan under rails (0.01 um2)"]


def _planted(tmp_path, layer, box):
    import klayout.db as db
    from frast import draw
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("planted")
    draw.rect(c, ly, "prBoundary", db.DBox(0, 0, 10, 10))
    draw.rect(c, ly, layer, db.DBox(*box))
    ly.write(str(tmp_path / "planted.gds"))
    return tmp_path / "planted.gds"


def test_the_floor_plan_measures_each_layer_under_its_rails(tmp_path):
    from frast import floorplan
    # the iovss rail on Metal3 spans y 7-32.5, its TopMetal2 y 8.5-31; the
    # gap between the two iovss rails on Metal3 is y 32.5-34.5
    gds = _planted(tmp_path, "Metal3", (0, 0, 2, 1))
    assert floorplan.under_rails(gds, "planted", (10, 7))["Metal3"] == pytest.approx(2.0)
    assert floorplan.under_rails(gds, "planted", (10, 32.5))["Metal3"] == pytest.approx(0.0)
    assert floorplan.under_rails(gds, "planted", (10, 32))["Metal3"] == pytest.approx(1.0)
    gds = _planted(tmp_path, "TopMetal2", (0, 0, 2, 1))
    assert floorplan.under_rails(gds, "planted", (10, 7.5))["TopMetal2"] == pytest.approx(0.0)
    assert floorplan.under_rails(gds, "planted", (10, 8.5))["TopMetal2"] == pytest.approx(2.0)
    # Metal2 is the pad's own under every rail
    gds = _planted(tmp_path, "Metal2", (0, 0, 2, 1))
    assert sum(floorplan.under_rails(gds, "planted", (10, 7)).values()) == 0.0
    assert floorplan.fits(gds, "planted", (75, 7)) and floorplan.fits(gds, "planted", (70, 7)) is None


def test_the_required_power_up_order_is_gated_and_the_other_reported(tmp_path):
    st = flow.Stages(STAGE, root=tmp_path / "st", sweeps="run")
    held_run = held.HeldResult(2.4, "mos_tt", 27, "PU>PD", stress={"MN1_a": {"DS": 1.0, "GS": 1.2}},
                               forward={("MN1_a", "DB"): 0.1})
    vdd_first = held.HeldResult(2.4, "mos_ss", -40, held.power_up_name("VDD", 1e-8),
                                stress={"MN1_a": {"DS": 1.33, "GS": 1.0}}, forward={("MN1_a", "DB"): 0.1})
    io_first = held.HeldResult(2.4, "mos_ss", -40, held.power_up_name("VDDIO", 1e-8),
                               stress={"MD1P_a": {"GD": 2.4}}, forward={("MD1P_a", "DB"): 0.5})
    st.results.update(held=[held_run], power_up=[vdd_first, io_first], tolerance=[])
    s = st.stress()
    # the required order's D-S just past the limit is a miss; the other order's oxide is not a failure
    assert s["misses"] == ["stress MN1_a DS"] and s["oxide"] == []
    worst = figures.reported_worst(st.reported())
    assert worst["reported power-up VDDIO first: worst pair"][0] == 2.4
    # the other way round: the required order's oxide over the limit fails
    st = flow.Stages(STAGE, root=tmp_path / "st2", sweeps="run")
    vdd_first.stress = {"MD1P_a": {"GD": 1.33}}
    st.results.update(held=[held_run], power_up=[vdd_first, io_first], tolerance=[])
    assert st.stress()["oxide"] and st.stress()["misses"] == []


def test_the_floor_plan_measures_what_leaves_the_slot(tmp_path):
    from frast import floorplan
    gds = _planted(tmp_path, "Metal2", (0, 0, 2, 1))          # a 10 x 10 um boundary
    assert floorplan.outside(gds, "planted", (70, 0)) == pytest.approx(0.0)
    assert floorplan.outside(gds, "planted", (70.01, 0)) == pytest.approx(0.1)
    assert floorplan.outside(gds, "planted", (-1, 170)) == pytest.approx(10.0)
    figs = {**_met_figures(), "floorplan outside the slot": {"value": 0.01, "unit": "um2"}}
    assert _stages(tmp_path, figs).unmet_problems(_list(tmp_path)) == [
        f"not met and not in UNMET.md: {STAGE}: floorplan outside the slot (0.01 um2)"]


def test_the_derivation_check_catches_a_changed_strength_or_number(tmp_path):
    """The derivation stage holds a regenerated paths.toml to the committed
    one: a strength exactly, every number within tolerance.committed_rel (1 %)."""
    import re
    from frast import cells
    from frast.cells.frast_drvstage import derive
    committed = cells.folder(STAGE)
    text = (committed / "paths.toml").read_text()
    (tmp_path / "paths.toml").write_text(text)
    assert derive.check(committed, tmp_path) == []
    a = int(re.search(r"^a = (\d+)$", text, re.M).group(1))
    (tmp_path / "paths.toml").write_text(re.sub(r"^a = \d+$", f"a = {a - 1}", text, count=1, flags=re.M))
    assert [p for p in derive.check(committed, tmp_path) if p.startswith("strength.a")]
    m = re.search(r'^("code rise mos_tt 27 2.4") = (\S+)$', text, re.M)
    for factor, caught in ((1.011, True), (1.009, False)):
        (tmp_path / "paths.toml").write_text(text.replace(m.group(0), f"{m.group(1)} = {float(m.group(2)) * factor:.6e}"))
        assert bool(derive.check(committed, tmp_path)) == caught, factor


def test_a_run_that_stops_just_short_of_its_end_is_caught_one_that_ends_is_not():
    import numpy as np
    from frast.signoff import sim
    t_end = 33e-9
    assert sim.stopped(np.array([0.0, t_end - 1e-12]), t_end).startswith("ngspice stopped at 32.999 ns")
    assert sim.stopped(np.array([0.0, t_end]), t_end) is None
    assert sim.stopped(np.array([]), t_end) is not None


def test_a_stopped_run_is_a_figure_that_misses_until_it_has_its_row(tmp_path):
    name = held.power_up_name("VDD", 1e-8)
    a = held.HeldResult(2.4, "mos_ss", -40, name, run="power_up/a", stopped=10.9e-9, t_end=33e-9)
    b = held.HeldResult(2.4, "mos_tt", 27, name, run="power_up/b", stopped=7.7e-9, t_end=33e-9)
    c = held.HeldResult(2.4, "mos_ff", -40, name, run="power_up/c", t_end=33e-9)
    # the earliest stop of the scenario, naming its run; a run that ends gives none
    figs = figures.collect_stops([a, b, c])
    assert figs == {f"stop {name}": {"value": 7.7, "unit": "ns", "run": "power_up/b", "measure": ["stop"]}}
    assert figures.collect_stops([c]) == {}
    st = _stages(tmp_path, {**_met_figures(), **figs})
    key = f"stop {name}"
    assert st.unmet_problems(_list(tmp_path)) == [f"not met and not in UNMET.md: {STAGE}: {key} (7.7 ns)"]
    assert st.unmet_problems(_list(tmp_path, [(key, flow.STOP_TARGET, "7.7 ns (run power_up/b)")])) == []
    assert st.unmet_problems(_list(tmp_path, [(key, flow.STOP_TARGET, "9.9 ns (run power_up/b)")]))
    # its row names the run of the earliest stop, not another one
    assert st.unmet_problems(_list(tmp_path, [(key, flow.STOP_TARGET, "7.7 ns (run power_up/a)")])) == [
        f"UNMET.md:3: {STAGE}: {key}: names the run power_up/a, the figure came from power_up/b"]
