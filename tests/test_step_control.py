"""The benches' step control is the one its convergence study chose, and
the study's chosen control is converged under the spec's convergence
tolerance (studies/step_control/: every figure of six full PVT points of
the held-state bench at both loads with its pattern, every code-bench run,
the power-up at two corners and the tolerance runs, against a reference at
a quarter of the step; summary.json is what the study wrote)."""
import json
from pathlib import Path

import pytest

from frast import spec

SUMMARY = Path(__file__).resolve().parent.parent / "studies" / "step_control" / "summary.json"
UNIT = {"stress": "v", "forward": "v", "delay": "s", "slew": "s", "energy": "j", "peak": "peak",
        "leakage": "a", "current": "a"}


def _summary():
    return json.loads(SUMMARY.read_text())


def unconverged(nearest):
    """The classes whose figure nearest the tolerance's edge ({class: [where,
    candidate's value, reference's]}) is not within the spec's convergence
    tolerance of the reference."""
    return [f"{cls}: {where}: {c!r} against {r!r}" for cls, (where, c, r) in sorted(nearest.items())
            if not spec.within(c, r, UNIT[cls], "converge")]


def test_the_benches_run_the_studys_chosen_step_control():
    s = _summary()
    chosen = s["candidates"][s["chosen"]]["control"]
    assert chosen == {"tmax": spec.value("bench.tmax"), "trtol": spec.value("bench.trtol"),
                      "chgtol": spec.value("bench.chgtol")}


def test_the_chosen_control_is_converged_at_every_figure_studied():
    s = _summary()
    c = s["candidates"][s["chosen"]]
    assert c["beyond"] == 0
    assert set(c["nearest"]) == set(UNIT)
    assert unconverged(c["nearest"]) == []


def test_the_old_fixed_step_is_not_converged():
    """The control before it (a fixed 10 ps step, ngspice's default trtol
    and chgtol) misses the tolerance the study holds them to."""
    old = _summary()["candidates"]["old"]
    assert old["beyond"] > 0 and unconverged(old["nearest"])


@pytest.mark.parametrize("cls,past,ok", [("stress", 0.0101, False), ("stress", -0.0101, False),
                                         ("stress", 0.0099, True), ("slew", 1.011, False),
                                         ("slew", 0.989, False), ("slew", 1.009, True),
                                         ("peak", 1.021, False), ("peak", 1.019, True)])
def test_a_figure_just_past_the_convergence_tolerance_fails_just_inside_passes(cls, past, ok):
    ref = {"stress": 1.2, "slew": 600e-12, "peak": 0.01}[cls]
    c = ref + past if cls == "stress" else ref * past
    assert (unconverged({cls: ["planted", c, ref]}) == []) == ok
