"""Every cell through every sign-off step; each test fails CI on a miss.

The held-state tests run for the cells that name their held states (a
driving stage); every other step runs for every cell."""
import ast

import pytest

from frast import agreement, cells, figures, flow, model, spec
from frast.signoff import dcsweep, held, sim

pytestmark = pytest.mark.signoff

CELLS = cells.names()


def _names_held(cell, name="HELD"):
    """Whether a cell's module names its held states (or another name), read without importing
    it (a module may read the kit's rules when imported, and a missing kit
    must fail the tests with nokit, not their collection)."""
    tree = ast.parse((cells.folder(cell) / "cell.py").read_text())
    return any(isinstance(n, ast.Assign) and any(getattr(t, "id", None) == name for t in n.targets)
               for n in tree.body)


HELD_CELLS = [c for c in CELLS if _names_held(c)]
DC_CELLS = [c for c in CELLS if _names_held(c, "DC_SWEEP")]


@pytest.fixture(params=CELLS)
def st(request, stages):
    return stages(request.param)


@pytest.fixture(params=HELD_CELLS)
def hst(request, stages):
    return stages(request.param)


def test_drc_clean(st):
    assert st.drc() == {}, f"kit DRC violations: {st.drc()}"


def test_drc_mirrored_array_clean(st):
    assert st.drc_array() == {}, f"kit DRC violations in the abutment array: {st.drc_array()}"


def test_lvs_matches_handwritten_schematic(st):
    assert st.lvs()["match"], f"kit LVS: layout does not match {cells.schematic(st.cell).name}"


def test_lvs_names_every_labelled_net_as_the_schematic_does(st):
    assert st.lvs()["misnamed"] == []


def test_lvs_of_the_abutment_array_matches_its_handwritten_netlist(st):
    assert st.lvs_array(), f"the array does not match {cells.array_schematic(st.cell, st.array_count).name}"


def test_lef_equals_committed(st):
    assert st.lef()["diff"] == [], "\n".join(st.lef()["diff"])


def test_lef_pins_on_their_shapes(st):
    assert st.lef()["pins"] == [], "\n".join(st.lef()["pins"])


def test_lef_direction_and_use_follow_model_and_schematic(st):
    assert st.lef()["attributes"] == [], "\n".join(st.lef()["attributes"])


def test_no_kit_cell_is_equal(st):
    u = st.unique()
    assert u["compared"] > 100, f"only {u['compared']} kit cells compared"
    assert u["equal"] == [], f"equal to kit cells {u['equal']}"


@pytest.mark.parametrize("corner", spec.value("pvt.timing_corners"))
def test_post_layout_follows_model(st, corner):
    """In each of the cell's supply modes (both VDDIO modes, or the core
    supply of a cell without a pad supply)."""
    runs = {m: r for (m, c), r in st.sims().items() if c == corner}
    assert sorted(runs) == sorted(sim.modes(st.mod))
    bad = [f"{m:g} V: {x}" for m, r in runs.items() for x in r.failures]
    assert all(r.vectors > 0 for r in runs.values())
    assert bad == [], "\n".join(bad)


def _unread(rows):
    """The rows whose value their deck's own log does not hold, with why."""
    out = []
    for r in rows:
        try:
            agreement.read_back(r)
        except agreement.NotInDeck as e:
            out.append(f"{r.key}: {e}")
    return out


@pytest.mark.parametrize("corner", spec.value("pvt.timing_corners"))
def test_independent_deck_follows_every_vector_again(st, corner):
    """In each supply mode at this corner: every output at every simulated
    vector's end (a cell without inputs: at its operating point) has its
    level row and its verdict row, each read back from its deck's own log,
    and every one agrees (frast.agreement: the level within the resim
    tolerance for volts, the deck's own verdict equal to the bench's)."""
    runs = {m: r for (m, c), r in st.sims().items() if c == corner}
    assert sorted(runs) == sorted(sim.modes(st.mod))
    want = {flow.follow_key(pin, k, m, corner) + tail for m, r in runs.items() for k in range(r.vectors)
            for pin in sim.outputs(st.mod) for tail in ("", " verdict")}
    rows = [r for r in st.sims_remeasure() if r.key.removesuffix(" verdict").endswith(f" {corner}")]
    assert all(r.vectors > 0 for r in runs.values())
    # the deck ran from the vector lines the bench printed, every one of them
    assert all(len(r.printed) == r.vectors for r in runs.values() if st.mod.INPUTS)
    assert sorted(r.key for r in rows) == sorted(want)
    assert _unread(rows) == [], "\n".join(_unread(rows)[:20])
    bad = agreement.failures(rows)
    assert bad == [], "\n".join(bad[:20])


def test_held_bench_covers_every_state_edge_and_pvt_point(hst):
    """The sweep `make` runs and CI keys: every ordered pair of held states
    at every PVT point and every load, and the data pattern from every held
    state at its load."""
    runs = hst.plans()["held"]
    states = list(hst.mod.HELD)
    edges = {f"{a}>{b}" for a in states for b in states if a != b}
    if len(states) == 1:
        # a cell of one held state (a generator): that state held (held.hold)
        edges = {f"{states[0]}>{states[0]}"}
    patterns = ({f"{a}>{held.pattern_name(hst.mod, k)}" for a in states
                 for k in range(len(held.pattern_parts(hst.mod)))} if getattr(hst.mod, "PATTERN", None) else set())
    points = set(held.runs())
    loads = held.held_loads(hst.mod)
    assert {p.transition.name for p in runs} == edges | patterns
    assert {(p.mode, p.corner, p.temp) for p in runs} == points
    assert {p.load for p in runs} == set(loads)
    assert len(runs) == len(points) * (len(edges) * len(loads) + len(patterns))
    assert len({p.run for p in runs}) == len(runs)


def test_sweep_keys_equal_the_committed_record(hst):
    """Every sweep's decks, written anew from this clone's build, hash to
    the committed record's keys, the figures carry the record's key, and
    every verdict the record holds (what `make` ran that CI does not run
    again) is a pass."""
    assert hst.keys() == [], "\n".join(hst.keys())


def test_fixed_list_simulates_every_worst_figures_run(hst):
    """CI re-simulates the run of every gated or reported worst figure the
    committed figures name, and each of them gives its figure again."""
    ref = hst.reference_figures()
    worst = hst.worst_keys(ref)
    assert worst, "no worst figure to re-simulate"
    for s in hst.plans():
        getattr(hst, s)()
    simulated = hst.results_by_run()
    missing = [f"{k}: {r}" for k in worst for r in figures.runs_of(ref[k]) if r not in simulated]
    assert missing == [], "\n".join(missing)
    regen = hst.figures()["regenerated"]
    assert [k for k in worst if k not in regen] == []


def test_held_bench_never_drives_both_paths(hst):
    """Every input combination a transition passes through is one the model
    allows (no x): break before make."""
    for tr in held.transitions(hst.cell):
        now = {k: v for k, v in tr.begin.items() if k in hst.mod.INPUTS}
        for _, ch, lvl in sorted(tr.events, key=lambda e: e[0]):
            if ch in now:
                now[ch] = lvl
                assert model.output(hst.cell, now) != "x", f"{tr.name} passes through {now}"


def test_held_bench_levels_and_settled_starts(hst):
    """The runs CI simulates, and every run of `make` (its record's verdict)."""
    bad = [f for r in hst.held() for f in r.failures]
    bad += [f for s in hst.plans() for f in hst.recorded_verdicts().get(s, [f"no verdict of {s}"])]
    assert bad == [], "\n".join(bad[:20])


def test_held_bench_agrees_on_a_shuffled_netlist(hst):
    """Every transition at one point on the extracted netlist with its
    elements shuffled (a fixed seed): the same figures."""
    assert hst.order() == [], "\n".join(hst.order()[:20])


def test_oxide_stress_within_limit(hst):
    assert hst.stress()["oxide"] == [], "\n".join(hst.stress()["oxide"])


def test_committed_figures_equal_the_measured_ones(hst):
    assert hst.figures()["diff"] == [], "\n".join(hst.figures()["diff"])


def test_every_stress_maximum_and_timing_figure_is_remeasured(hst):
    """Every figure of every run CI simulates has a row (every figure of
    every run after `make`, whose verdict the record holds), and each
    row's value is in its deck's own log."""
    rows = hst.remeasure()
    ref, simulated = hst.reference_figures(), hst.results_by_run()
    assert {r.key for r in rows} == {k for k, f in ref.items() if not figures.derived(k) and "measure" in f
                                     and figures.runs_of(f)[0] in simulated}
    assert hst.recorded_verdicts().get("remeasure") == []
    assert _unread(rows) == [], "\n".join(_unread(rows))


def test_independent_remeasure_agrees(hst):
    """Judged on each deck's log (frast.agreement), not on a stored verdict."""
    bad = agreement.failures(hst.remeasure())
    assert bad == [], "\n".join(bad)


@pytest.fixture(params=DC_CELLS)
def dst(request, stages):
    return stages(request.param)


def test_dc_sweep_covers_every_point_and_gives_the_committed_figures(dst):
    """The DC sweep (signoff.dcsweep) runs every MOS corner and temperature
    over every point of spec.vg2_sweep(), and its figures (the gated worst
    distance, the reported currents) are the committed ones."""
    runs = dst.dc_sweep()
    assert {(r.corner, r.temp) for r in runs} == set(dcsweep.points())
    assert all(r.vddio == spec.vg2_sweep() for r in runs), [r.failures for r in runs]
    ref = dst.reference_figures()
    regen = dst.figures()["regenerated"]
    keys = [k for k in ref if k.startswith("dc sweep")]
    assert dcsweep.worst_key(dst.mod) in keys and len(keys) == 1 + 2 * len(spec.value("supply.vddio_modes"))
    assert figures.compare({k: ref[k] for k in keys}, {k: regen[k] for k in keys}) == []


def test_dc_sweep_agrees_with_its_independent_deck(dst):
    rows = dst.dc_remeasure()
    assert len(rows) == len(dcsweep.points()) * (1 + 2 * len(spec.value("supply.vddio_modes")))
    assert agreement.failures(rows) == []


def test_unmet_list_matches_the_measurements(hst):
    assert hst.unmet() == [], "\n".join(hst.unmet())


# Every cell's damaged copies, by name: a case that silently disappears fails.
SPINE = [
    "control: flattened, undamaged copy passes LVS",
    "control: undamaged array from the flattened copy passes array LVS",
    "Metal1 spacing below M1.b (DRC)",
]
# every cell's damages that LVS alone must catch (flow.damage_cases adds them
# to every cell, whatever its DAMAGE says): a gate one grid step shorter, a
# schematic l just past KLayout's tolerance and its control just inside, and
# two ports swapped in the .SUBCKT line (the first port that is not a supply
# and the ground), which only the array's LVS sees
def lvs_alone(signal, ground):
    return [
        "the longest gate one drawing-grid step shorter in the layout (LVS)",
        "the schematic's longest l times (1 - 2e-6), just past KLayout's 1e-6 (LVS)",
        "control: the schematic's longest l times (1 + 0.5e-6), within KLayout's 1e-6, passes LVS",
        f"ports {signal} and {ground} swapped in the schematic's .SUBCKT line (array LVS)",
    ]


HELD_DAMAGES = [
    "UNMET.md row for a met figure, a DRC rule (unmet check)",
    "control: cell file copied, widths unchanged, agrees with the committed figures",
    "a worst case re-measured at another corner (re-measure)",
    "the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures)",
    "stress limit raised in the cell file, a stress miss left unlisted (unmet check)",
]
# Every cell's damaged copies, by name: a case that silently disappears fails.
DAMAGES = {
    "frast_casbias": SPINE + lvs_alone("PAD", "IOVSS") + [
        "GN3 and GP3 swapped (LVS)",
        "inner-node labels NR and NRP swapped (LVS names)",
        "inner node NR cut (LVS)",
        "isolated p-well NR: its only tap removed (LVS)",
        "LEF pin VG2 moved off its shape (LEF check)",
        "PAD given DIRECTION OUTPUT, LEF re-committed (LEF attributes)",
    ],
    "frast_drvstage": SPINE + HELD_DAMAGES + lvs_alone("IN1_a", "IOVSS") + [
        "UNMET.md row's measured value edited (unmet check)",
        "UNMET.md row naming another run than its figure's (unmet check)",
        "only contact of a IN4_a gate finger removed (LVS)",
        "IN1_a and IN4_a swapped (LVS)",
        "inner-node labels NN1_a and NP1_b swapped (LVS names)",
        "inner node NP2_a cut (LVS)",
        "a stacked cascode's gate cut from V09 (LVS)",
        "isolated p-well NN2_b: its only tap removed (LVS)",
        "LEF pin IN1_a moved off its shape (LEF check)",
        "NWell X4_c widened to the right edge (array LVS)",
        "PAD given DIRECTION INPUT, LEF re-committed (LEF attributes)",
    ],
}
# the driving stage's three paths: one drawing (frast/cells/frast_drvstage/slice.py)
for _cell in ("frast_drvslice", "frast_drvslice_b", "frast_drvslice_c"):
    DAMAGES[_cell] = SPINE + lvs_alone("IN1", "IOVSS") + [
        "only contact of a IN4 gate finger removed (LVS)",
        "IN1 and IN4 swapped (LVS)",
        "inner-node labels NN1 and NP1 swapped (LVS names)",
        "inner node NP2 cut (LVS)",
        "isolated p-well NN2: its only tap removed (LVS)",
        "LEF pin IN1 moved off its shape (LEF check)",
        "NWell X4 widened to the right edge (array LVS)",
        "PAD given DIRECTION INPUT, LEF re-committed (LEF attributes)",
    ]
# the PVT detectors' delay cells: one drawing, the reference VN or VP
for _cell, _ref in (("frast_ndly", "VN"), ("frast_ndly2", "VN"), ("frast_pdly", "VP"), ("frast_pdly2", "VP")):
    DAMAGES[_cell] = SPINE + lvs_alone("IN", "VSS") + [
        "only contact of a VO2 gate finger removed (LVS)",
        f"IN and {_ref} swapped (LVS)",
        "inner-node labels VM and VC swapped (LVS names)",
        f"inner node {_ref} cut (LVS)",
        "LEF pin OUT moved off its shape (LEF check)",
        "OUT given DIRECTION INPUT, LEF re-committed (LEF attributes)",
    ]
DAMAGES["frast_pvtbias"] = SPINE + lvs_alone("VREF", "VSS") + [
    "LEF pin VREF moved off its shape (LEF check)",
    "NWell VREF widened to the right edge (array LVS)",
    "VREF given DIRECTION INPUT, LEF re-committed (LEF attributes)",
]


DAMAGES["frast_vg2det"] = SPINE + HELD_DAMAGES + lvs_alone("VG2", "IOVSS") + [
    # the mission's fault: VG2's only contact (MNBC2's gate) removed
    "only contact of a VG2 gate finger removed (LVS)",
    "inner-node labels H and U swapped (LVS names)",
    "inner node KC cut (LVS)",
    "isolated p-well NC: its only tap removed (LVS)",
    "LEF pin VG2 moved off its shape (LEF check)",
    "VG2 given DIRECTION INPUT, LEF re-committed (LEF attributes)",
]

DAMAGES["frast_vg1ls"] = SPINE + HELD_DAMAGES + lvs_alone("Pa", "IOVSS") + [
    "UNMET.md row's measured value edited (unmet check)",
    "UNMET.md row naming another run than its figure's (unmet check)",
    "only contact of a V09 gate finger removed (LVS)",
    "Pa and Pb swapped (LVS)",
    "inner-node labels E11_a and E21_a swapped (LVS names)",
    "inner node MD1_a cut (LVS)",
    "isolated p-well E11_a: its only tap removed (LVS)",
    "LEF pin Vg1a moved off its shape (LEF check)",
    "Vg1a given DIRECTION INPUT, LEF re-committed (LEF attributes)",
]


def test_every_cell_lists_its_damages():
    assert set(DAMAGES) == set(CELLS)


@pytest.mark.parametrize("cell,name", [(c, n) for c, names in DAMAGES.items() for n in names])
def test_damage_is_caught(stages, cell, name):
    d = stages(cell).damages()
    assert set(d) == set(DAMAGES[cell]), f"damage cases of {cell} changed: {sorted(d)}"
    assert d[name], f"{name}: {'FAILS' if name.startswith('control') else 'NOT caught'}"
