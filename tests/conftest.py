"""Shared fixtures: one Stages object per cell for the whole session, so each
sign-off step runs once however many tests read it.

A missing kit fails every test that needs it, and the session's last line is
`nokit <path>` (in CI a nokit is a failure, never a skip)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from frast import damage, flow, kit, report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
_stages = {}
_nokit = []
_detector = []


@pytest.fixture(scope="session")
def stages():
    def get(cell):
        if cell not in _stages:
            try:
                _stages[cell] = flow.Stages(cell)
            except kit.NoKit as e:
                _nokit.append(e)
                pytest.fail(str(e), pytrace=False)
        return _stages[cell]
    return get


@pytest.fixture(scope="session")
def det(stages):
    """The PVT detectors' sign-off (frast/pvt/signoff.py) on the session's cells."""
    from frast.pvt.signoff import Detector
    if not _detector:
        _detector.append(Detector(stages=stages))
    return _detector[0]


@pytest.fixture(scope="session")
def cases():
    return CASES


def pytest_terminal_summary(terminalreporter):
    for cell, st in _stages.items():
        if set(flow.stages_of(st.mod)) <= set(st.results):
            path = report.write(st)
            terminalreporter.write_line(f"report: {path}")
        for name, caught in st.results.get("damages", {}).items():
            terminalreporter.write_line(f"damage {cell}: {name}: {damage.damage_verdict(name, caught)}")
        for s, t in st.times.items():
            terminalreporter.write_line(f"stage time {cell} {s}: {t:.1f} s")
    for d in _detector:
        if {"derivation", "bench", "remeasure", "damage"} <= set(d.results):
            from frast.pvt import report as pvt_report
            terminalreporter.write_line(f"report: {pvt_report.write(d)}")
        for s, t in d.times.items():
            terminalreporter.write_line(f"stage time pvt {s}: {t:.1f} s")


def pytest_unconfigure(config):
    if _nokit:
        print(f"nokit {_nokit[0].path}")
