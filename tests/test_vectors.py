"""The model-following bench's vectors against the model they follow.

Every cell with inputs, in each of its supply modes: every printed vector's
expected output is the model's truth-table row, every vector the model
answers x for is a SKIP with its why, and every input takes both edges
(sim.coverage).  The planted listings in cases/ must each fail it, and the
bench's check must fail a simulated vector it cannot check."""
import numpy as np
import pytest

from frast import cells, runner, spec
from frast.signoff import sim

# read without importing a cell module (a missing kit must fail the tests, not their collection)
VECTOR_CELLS = [c for c in cells.names() if cells.vectors(c).is_file()]


def test_every_cell_with_inputs_has_a_vector_source(stages):
    for cell in cells.names():
        assert bool(stages(cell).mod.INPUTS) == cells.vectors(cell).is_file(), cell


@pytest.mark.parametrize("cell", VECTOR_CELLS)
def test_vectors_cover_the_model(stages, cell):
    mod = stages(cell).mod
    bad = []
    for m in sim.modes(mod):
        listing = sim.vectors(cell, m, runner.run_dir(cell, f"vectors_{m:g}V"))
        bad += [f"{m:g} V: {p}" for p in sim.coverage(cell, listing)]
    assert bad == [], "\n".join(bad)


@pytest.mark.parametrize("case,cell,problem", [
    ("vectors_no_falling_edge.txt", "frast_ndly", "IN: no falling edge"),
    ("vectors_reference_never_falls.txt", "frast_ndly", "VN: no falling edge"),
    ("vectors_expected_disagrees.txt", "frast_ndly", "VEC 01 1: the model says 0"),
    ("vectors_vec_expects_x.txt", "frast_drvslice", "VEC 100110 x: the model answers x"),
    ("vectors_first_expects_z.txt", "frast_drvslice", "VEC 000111 z: the first simulated vector expects z"),
])
def test_planted_vectors_fail_coverage(stages, cases, case, cell, problem):
    problems = sim.coverage(cell, sim.parse((cases / case).read_text(), stages(cell).mod))
    assert len(problems) == 1 and problems[0].startswith(problem), problems


@pytest.mark.parametrize("line", [
    "SKIP 1 0 x",                 # no why
    "VEC 1 1 1 held",             # a VEC line ends at its expected output
    "VEC 1 1",                    # no expected output
    "VEC 1 1 0 1",                # a bit too many
    "SKIP 1 x 1 VN unknown",      # an input bit that is no logic level
    "VEC 1 1 10",                 # two expected values for one output
])
def test_vector_lines_that_do_not_read_fail(stages, line):
    with pytest.raises(sim.VectorError):
        sim.parse(line, stages("frast_ndly").mod)


def _wave(levels, hold):
    t = np.linspace(0, len(levels) * hold, 200 * len(levels) + 1)
    return {"time": t, "v(PAD)": np.append(np.repeat(levels, 200), levels[-1])}


def test_check_fails_what_the_bench_cannot_check_on_model_following_vectors(stages):
    """A simulated x (or any value but 0, 1, z) and a z with no level before
    it are failures, whatever the waveform."""
    stages("frast_drvslice")
    _, _, hold = sim.bench_times()
    vddio = max(spec.value("supply.vddio_modes"))
    hi, lo = spec.value("swing.high") * vddio, spec.value("swing.low") * vddio
    for vecs, levels, says in (([("100111", "1"), ("100110", "x")], [hi, hi], "model says x"),
                               ([("100111", "1"), ("100110", "?")], [hi, hi], "model says ?"),
                               ([("000111", "z"), ("100111", "1")], [lo, hi], "no level before it")):
        res = sim.check("frast_drvslice", vecs, vddio, "c", _wave(levels, hold))
        assert len(res.failures) == 1 and says in res.failures[0], res.failures
