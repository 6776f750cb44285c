"""Shared fixtures: one flow Session for the whole test session, so each
sign-off step runs once however many tests read it.

Once the tests are collected, every step of every cell and assembly they
read starts at once (steps.start), in the one pool of `nproc` workers: a
test then waits only for the steps it reads, while the others go on.  At
the end the reports and reports/ci-cost.md are written.

A missing kit fails every test that needs it, and the session's last line is
`nokit <path>` (in CI a nokit is a failure, never a skip)."""
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from frast import assemblies, cells, cost, damage, flow, kit, report, steps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
_session = []
_nokit = []
_t0 = []


def _flow():
    if not _session:
        _session.append(flow.Session())
    return _session[0]


@pytest.fixture(scope="session")
def stages():
    def get(cell):
        try:
            return _flow().stage(cell)
        except kit.NoKit as e:
            _nokit.append(e)
            pytest.fail(str(e), pytrace=False)
    return get


@pytest.fixture(scope="session")
def det(stages):
    """The PVT detector assembly (frast/assemblies/pvt/) on the session's cells."""
    try:
        return _flow().assembly("pvt")
    except kit.NoKit as e:
        _nokit.append(e)
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def cases():
    return CASES


def pytest_sessionstart(session):
    _t0.append(time.monotonic())


def pytest_configure(config):
    config.addinivalue_line("markers", "signoff: a sign-off test; what it reads is started with the "
                            "session (every step of its cell or assembly)")


def _read_by(items):
    """The cells and assemblies the collected sign-off tests read (marked
    signoff: they read every step): a cell parameter of a test (st, hst,
    cell) or the detector fixture (det).  Other tests run the steps they
    read when they read them."""
    names = set()
    for it in items:
        if not it.get_closest_marker("signoff"):
            continue
        params = getattr(getattr(it, "callspec", None), "params", {})
        names |= {v for k, v in params.items() if k in ("st", "hst", "cell") and v in cells.names()}
        if "det" in it.fixturenames:
            names.add("pvt")
    return names


def pytest_collection_finish(session):
    """Start every step of what the tests read, all at once."""
    names = _read_by(session.items)
    if not names:
        return
    try:
        objs = [_flow().get(n) for n in sorted(names)]
    except kit.NoKit:
        return                       # each test that needs the kit fails with nokit
    steps.start(objs)


def pytest_terminal_summary(terminalreporter):
    objs = _session[0].objects if _session else {}
    for name, o in objs.items():
        # the reports are `make`'s (every sweep run); CI simulates the fixed list only
        if getattr(o, "sweeps", "check") == "run" and set(o.names()) <= set(o.results):
            path = o.report() if name in assemblies.names() else report.write(o)
            terminalreporter.write_line(f"report: {path}")
        for n, caught in o.results.get("damages", {}).items():
            terminalreporter.write_line(f"damage {name}: {n}: {damage.damage_verdict(n, caught)}")
        for s, t in o.times.items():
            terminalreporter.write_line(f"stage time {name} {s}: {t:.1f} s")
    # a run of the whole suite (every cell and assembly) is a CI run: its cost
    if set(objs) >= set(cells.names()) | set(assemblies.names()):
        terminalreporter.write_line(f"cost: {cost.write(time.monotonic() - _t0[0])}")


def pytest_unconfigure(config):
    if _nokit:
        print(f"nokit {_nokit[0].path}")
