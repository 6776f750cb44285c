"""frast_vg1ls, the Vg1 generator: its gates just past and just inside their
limits (planted figures through the one unmet check, no simulation), the
windows its benches judge its outputs by (a low level at VG2's, not 0 V),
its targets, its swing's 10/50/90 % points in the bench and in the
independent deck, its power-up inputs, and its grid router on planted
shapes."""
import math
import re

import klayout.db as db
import pytest

from frast import cells, figures, flow, spec
from frast.cells.frast_vg1ls import route
from frast.signoff import held, remeasure, sim

CELL = "frast_vg1ls"
TOL = 0.1          # levels.tolerance, the mission's number (tests/test_spec.py)


def _mod():
    return cells.module(CELL)


def _stages(tmp_path, figs):
    st = flow.Stages(CELL, root=tmp_path / "st", unmet_list=tmp_path / "UNMET.md", sweeps="run")
    st.results["figures"] = {"regenerated": figs, "diff": [], "path": None}
    st.results["stress"] = {"misses": []}
    (tmp_path / "UNMET.md").write_text("| key | target | measured | why |\n|---|---|---|---|\n")
    return st


def _met():
    """Every gated figure of the generator just inside its limit: each
    output's level in each held state and mode 0.09 V from its target, the
    floor plan's areas 0."""
    figs = {k: {"value": 0.0, "unit": u} for k, (_, u) in _mod().gates({}).items()}
    for pin in _mod().LEVEL_PINS:
        for s in _mod().HELD:
            for m in spec.value("supply.vddio_modes"):
                figs[figures.level_key(pin, s, m)] = {"value": TOL - 0.01, "unit": "V", "run": "levels/x"}
    return figs


def test_every_level_gate_is_there():
    gates = flow.Stages(CELL, sweeps="run").gates({})
    keys = [k for k in gates if k.startswith("level ")]
    assert len(keys) == 3 * 4 * 2 and all(gates[k] == (TOL, "V") for k in keys)
    assert gates["floorplan under rails"] == (0.0, "um2") and gates["floorplan outside the slot"] == (0.0, "um2")


@pytest.mark.parametrize("key", ["floorplan under rails", "floorplan outside the slot"])
def test_the_floor_plan_just_past_fails(tmp_path, key):
    """(The level gates' cases just past, garbled and missing, for this cell
    too: tests/test_levels.py.)"""
    figs = _met()
    figs[key]["value"] = 0.01
    problems = _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md")
    assert problems == [f"not met and not in UNMET.md: {CELL}: {key} (0.01 um2)"], problems


def test_the_floor_plan_just_inside_passes(tmp_path):
    assert _stages(tmp_path, _met()).unmet_problems(tmp_path / "UNMET.md") == []


# ---- the windows: a 0 at VG2's level, a 1 from swing.high x VDDIO -------------

@pytest.mark.parametrize("mode,v,ok", [
    (2.4, 1.31, False), (2.4, 1.29, True), (2.4, 1.09, False), (2.4, 1.11, True),   # VG2 = 1.2 V
    (1.2, 0.11, False), (1.2, 0.09, True), (1.2, -0.11, False),                     # VG2 = 0
    (2.4, 0.0, False),                                                              # 0 V is no Vg1 low
])
def test_the_low_window_is_vg2s_level(mode, v, ok):
    win = _mod().window("Vg1b", "0", mode, {})
    assert (sim.level_problem(v, "0", mode, win) is None) == ok


@pytest.mark.parametrize("mode,v,ok", [(2.4, 2.159, False), (2.4, 2.161, True), (2.4, 2.51, False),
                                       (1.2, 1.079, False), (1.2, 1.081, True)])
def test_the_high_window(mode, v, ok):
    win = _mod().window("Vg1a", "1", mode, {})
    assert (sim.level_problem(v, "1", mode, win) is None) == ok


def test_targets_follow_each_input():
    m = _mod()
    assert m.target("Vg1a", "L", 2.64, 1.2) == pytest.approx(1.44)
    assert m.target("Vg1a", "H", 2.64, 1.2) == 2.64
    assert m.target("Vg1a", "A", 1.08, 1.2) == 1.08 and m.target("Vg1b", "A", 1.08, 1.2) == 0.0
    assert m.target("Vg1c", "BC", 2.16, 1.2) == 2.16 and m.target("Vg1a", "BC", 2.16, 1.2) == pytest.approx(0.96)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_level_is_the_larger_in_either_order(order):
    """Two runs of the levels sweep in the 2.4 V mode's band, unequal: the
    figure is the larger distance, whichever comes first."""
    a = held.HeldResult(2.64, "mos_tt", 27, "L>L")
    a.levels, a.run = {"Vg1a": 1.44 + 0.08}, "levels/far"
    b = held.HeldResult(2.16, "mos_ss", 27, "L>L")
    b.levels, b.run = {"Vg1a": 0.96 - 0.02}, "levels/near"
    figs = figures.collect_levels(_mod(), [a, b][::order], held.mode_of)
    assert figs["level Vg1a L 2.4V"]["value"] == 0.08 and figs["level Vg1a L 2.4V"]["run"] == "levels/far"


# ---- the swing's points: the bench's and the independent deck's ---------------

def test_the_swing_points_are_on_vg2_to_vddio():
    lo, mid, hi = held.swing_points(_mod(), 2.4)
    assert (lo, mid, hi) == pytest.approx((1.32, 1.8, 2.28))
    assert remeasure._swing(_mod(), 2.4) == pytest.approx((lo, mid, hi))
    assert held.swing_points(_mod(), 1.2) == pytest.approx((0.12, 0.6, 1.08))


def test_a_cell_without_a_swing_keeps_0_to_vddio():
    stage = cells.module("frast_drvstage")
    assert held.swing_points(stage, 2.4) == pytest.approx((0.24, 1.2, 2.16))
    # the independent deck writes the very numbers it always wrote (its decks' keys unchanged)
    assert remeasure._swing(stage, 2.4) == (spec.value("swing.low") * 2.4, 2.4 / 2, spec.value("swing.high") * 2.4)


@pytest.mark.parametrize("vddio,vdd,vg2", [(2.4, 1.2, 1.2), (0.5, 1.2, 0.0), (2.4, 0.6, 0.6), (1.3, 1.2, 0.1)])
def test_power_up_inputs(vddio, vdd, vg2):
    p = _mod().power_up(vddio, vdd)
    assert p["VG2"] == pytest.approx(vg2) and p["V09"] == vdd and p["Pa"] == p["Pb"] == p["Pc"] == 0.0


def test_the_slot_place_is_above_the_vg2_generators_band():
    from frast import floorplan
    w, h, _ = floorplan.slot()
    x, y = _mod().slot_place(79.0)
    assert y >= 66.0 and y + _mod().HEIGHT == pytest.approx(h) and x == pytest.approx((w - 79.0) / 2)


# ---- the grid router on planted shapes ------------------------------------------

def _two_terminals(*walls):
    """Net A's two terminals, at x 1 and 8, and net B's walls (on both
    metals), indexed."""
    r = route.Router(0.0, 0.0, 10.0, 10.0)
    r.add("Metal1", db.DBox(1.0, 1.0, 1.5, 1.5), "A")
    r.add("Metal1", db.DBox(8.0, 1.0, 8.5, 1.5), "A")
    for w in walls:
        for metal in route.LAYERS:
            r.add(metal, w, "B")
    r._index()
    return r


def test_two_terminals_are_joined_and_another_nets_shape_is_avoided():
    # a wall of net B between them, open above y = 6
    r = _two_terminals(db.DBox(4.5, 0.0, 5.0, 6.0))
    r.route("A")
    nodes = [n for p in r.paths["A"] for n in p]
    assert all(r.xy(i, j)[1] > 6.0 for _, i, j in nodes if 4.0 < r.xy(i, j)[0] < 5.5)


@pytest.mark.parametrize("wall,why", [
    (db.DBox(7.5, 0.5, 9.0, 2.0), "no usable grid node"),    # the second terminal buried under B
    (db.DBox(4.5, 0.0, 5.0, 10.0), "no path"),               # a wall of B across the grid
])
def test_a_terminal_out_of_reach_fails(wall, why):
    r = _two_terminals(wall)
    with pytest.raises(route.RouteError, match=why):
        r.route("A")


def test_a_via_never_lands_near_the_nets_own_shape():
    """A node within the spacing of its own net's shape takes no via (its
    pad would leave a notch): the kind the search reads is 'near' there."""
    r = route.Router(0.0, 0.0, 10.0, 10.0)
    b = db.DBox(2.0, 2.0, 3.0, 3.0)
    r.add("Metal1", b, "A")
    r._index()
    near = [(0, i, j) for i in range(r.nx) for j in range(r.ny)
            if (0, i, j) in r.state and r.kind((0, i, j), "A") == "near"]
    assert near and all(r.kind(n, "B") is None for n in near)


# ---- the other outputs' edges (TIMED): which input makes each, and the deck ----

def _transition(name):
    return next(t for t in held.transitions(CELL) if t.name == name)


def test_each_other_outputs_edge_comes_from_its_own_input():
    mod = _mod()
    assert held.pin_edges(CELL, mod, _transition("L>H")) == {"Vg1b": ("Pb", "0", "1"), "Vg1c": ("Pc", "0", "1")}
    assert held.pin_edges(CELL, mod, _transition("L>A")) == {}          # b and c stay at VG2
    assert held.pin_edges(CELL, mod, _transition("A>BC")) == {"Vg1b": ("Pb", "0", "1"), "Vg1c": ("Pc", "0", "1")}
    assert held.pin_edges(CELL, mod, _transition("H>BC")) == {}         # Vg1a is OUTPUT's, timed as before
    assert held.pin_edges(CELL, mod, _transition("BC>L")) == {"Vg1b": ("Pb", "1", "0"), "Vg1c": ("Pc", "1", "0")}


def _case(tmp_path, name, mode):
    tr = _transition(name)
    net = tmp_path / "x.spice"
    net.write_text(f".SUBCKT {CELL} " + " ".join(cells.ports(CELL)) + f"\n.ENDS {CELL}\n")
    return held.case_of(CELL, net, mode, "mos_tt", 27, tr, 30e-15)


def test_the_independent_deck_times_another_output_from_its_own_input(tmp_path):
    case = _case(tmp_path, "BC>L", 2.4)
    assert case["edges"] == {"Vg1b": {"make": "Pb", "level_end": "0"}, "Vg1c": {"make": "Pc", "level_end": "0"}}
    text = remeasure.deck(case, [("delay", "Vg1c"), ("slew", "Vg1c")])
    d = re.search(r"meas tran m0 TRIG v\((\w+)\) VAL=(\S+) .* TARG v\((\w+)\) VAL=(\S+) .* FALL=1", text)
    assert d and d.group(1) == "pc" and float(d.group(2)) == pytest.approx(0.6)
    assert d.group(3) == "vg1c" and float(d.group(4)) == pytest.approx(1.8)
    # slew on VG2..VDDIO: 90 % (2.28 V) to 10 % (1.32 V), falling
    s = re.search(r"meas tran m1 TRIG v\(vg1c\) VAL=(\S+) .* TARG v\(vg1c\) VAL=(\S+) ", text)
    assert s and float(s.group(1)) == pytest.approx(2.28) and float(s.group(2)) == pytest.approx(1.32)


def test_a_case_without_the_outputs_edge_cannot_be_remeasured(tmp_path):
    case = _case(tmp_path, "L>A", 2.4)
    with pytest.raises(KeyError):
        remeasure.deck(case, [("delay", "Vg1b")])


@pytest.mark.parametrize("order", [1, -1])
def test_the_other_outputs_edges_are_figures_of_their_own(order):
    """Two runs at timing points with unequal edges: each gives its own
    figure, whichever comes first."""
    runs = []
    for c, d in (("mos_tt", 400e-12), ("mos_ss", 500e-12)):
        r = held.HeldResult(2.4, c, 27, "L>H", kind="rise", delay=300e-12, slew=60e-12)
        r.edges, r.run = {"Vg1b": ("rise", d, 50e-12)}, f"held/{c}"
        runs.append(r)
    figs = figures.collect({}, runs[::order])
    assert figs["delay Vg1b L>H 2.4V mos_tt 27C"]["value"] == 400.0
    assert figs["delay Vg1b L>H 2.4V mos_ss 27C"] == {"value": 500.0, "unit": "ps", "run": "held/mos_ss",
                                                      "measure": ["delay", "Vg1b"]}
    assert held.value_of(runs[0], ("delay", "Vg1b")) == 400e-12


def test_a_cell_without_timed_outputs_reads_no_state_of_its_own():
    """The stage's code bench runs transitions between states of a module
    copy (PDcode, PUcode), which its own HELD lacks: a cell without TIMED
    outputs gives no other edges, whatever the transition's states."""
    stage = cells.module("frast_drvstage")
    tr = held.Transition("PDcode>PUcode", "PDcode", "PUcode", {}, [(1e-9, "IN1_a", 1)])
    assert held.pin_edges("frast_drvstage", stage, tr) == {}
