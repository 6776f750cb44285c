"""One pool sized by the cores the process may use, steps that run once
whoever asks, and the cost report (reports/ci-cost.md) that charges every
tool run's CPU to its step."""
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from frast import cost, runner, spec, steps

REPO = Path(__file__).resolve().parent.parent


def _py(code, cpus=None):
    """Run Python code in a fresh process (pinned to cpus with taskset)."""
    cmd = (["taskset", "-c", cpus] if cpus else []) + [sys.executable, "-c", code]
    return subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, check=True).stdout.strip()


def test_cores_are_what_nproc_counts_not_the_machine():
    assert _py("from frast import runner; print(runner.cores())", "0") == "1"
    assert _py("from frast import runner; print(runner.cores())", "0,1") == "2"


def test_the_pool_never_runs_more_tools_than_cores(tmp_path):
    """Six tool runs from a fan-out, pinned to 2 cores: never more than 2 at
    once (each logs its start and end), and 2 at once at some time."""
    code = f"""
from pathlib import Path
from frast import runner
d = Path({str(tmp_path)!r})
runner.fanout(lambda k: runner.run(["sh", "-c", "date +%s.%N; sleep 0.3; date +%s.%N"], d / str(k), "t.log"),
              range(6))
"""
    _py(code, "0,1")
    spans = [tuple(map(float, (tmp_path / str(k) / "t.log").read_text().split()[-2:])) for k in range(6)]
    most = max(sum(1 for a, b in spans if a <= t < b) for t, _ in spans)
    assert most == 2


def test_a_tool_runs_cpu_is_charged_to_the_step_that_asked():
    code = """
from frast import runner, steps
class S(steps.Steps):
    cell = "planted"
    @steps.stage
    def busy(self):
        return runner.run(["sh", "-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"], self.dir("busy"), "b.log")
import tempfile
S(tempfile.mkdtemp()).busy()
r = runner.LEDGER[("planted", "busy")]
print(r["tool_runs"], r["tool_cpu"] > 0.05)
"""
    assert _py(code).splitlines()[-1] == "1 True"


class _Counted(steps.Steps):
    cell = "planted"

    def __init__(self, root):
        super().__init__(root)
        self.count = self.broken_runs = 0

    def names(self):
        return ("slow", "broken")

    @steps.stage
    def slow(self):
        self.count += 1
        time.sleep(0.2)
        return self.count

    @steps.stage
    def broken(self):
        self.broken_runs += 1
        raise ValueError(f"planted failure, run {self.broken_runs}")


def test_a_step_asked_for_by_two_threads_runs_once(tmp_path):
    s = _Counted(tmp_path)
    got = []
    ts = [threading.Thread(target=lambda: got.append(s.slow())) for _ in range(4)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert got == [1, 1, 1, 1] and s.count == 1


def test_a_started_steps_error_is_raised_to_who_asks(tmp_path):
    s = _Counted(tmp_path)
    steps.run_all([s])
    assert s.results["slow"] == 1
    with pytest.raises(ValueError, match="planted"):
        s.broken()


def test_a_step_that_raised_raises_its_error_again_without_running_again(tmp_path):
    """A step's error is kept (obj.errors): every later caller, in this
    thread or another, gets that same error; none runs the step again."""
    s = _Counted(tmp_path)
    with pytest.raises(ValueError, match="run 1") as first:
        s.broken()
    errors = []

    def ask():
        try:
            s.broken()
        except ValueError as e:
            errors.append(e)
    ts = [threading.Thread(target=ask) for _ in range(3)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    with pytest.raises(ValueError, match="run 1") as again:
        s.broken()
    assert s.broken_runs == 1, f"the failed step ran {s.broken_runs} times"
    assert again.value is first.value and all(e is first.value for e in errors) and len(errors) == 3
    assert s.errors == {"broken": first.value} and "broken" not in s.results
    # started with the others (steps.start): the same, the error kept for who asks
    s = _Counted(tmp_path)
    steps.run_all([s])
    for _ in range(2):
        with pytest.raises(ValueError, match="run 1"):
            s.broken()
    assert s.broken_runs == 1


def test_once_runs_an_operating_point_once_when_two_threads_race(tmp_path):
    """runner.once as the operating-point hint uses it (sim._op_point: keyed
    by the deck's hash, run in the first asker's folder): two threads let
    go at the same instant ask for the same point; one runs it, the other
    waits for its result.  Inside the run a barrier waits for a second
    thread: it is passed only if the two run the point side by side (it
    gives up after 1 s, then the run ends alone)."""
    runs, side_by_side = [], []
    both_inside = threading.Barrier(2, timeout=1.0)

    @runner.once(key=lambda text_hash, text, run_dir: text_hash)
    def op_point(text_hash, text, run_dir):
        runs.append(run_dir)
        (run_dir / "op_hint.spice").write_text(text)
        try:
            both_inside.wait()
            side_by_side.append(run_dir)
        except threading.BrokenBarrierError:
            pass
        return f"nodesets of {text_hash}"

    folder = tmp_path / "op"
    folder.mkdir()
    go = threading.Barrier(2)
    got = []

    def ask():
        go.wait()
        got.append(op_point("h1", "* deck\n", folder))
    ts = [threading.Thread(target=ask) for _ in range(2)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert not side_by_side, "two threads ran the same operating point side by side"
    assert len(runs) == 1 and got == ["nodesets of h1"] * 2
    # asked again later, from another folder: the result, not a run
    assert op_point("h1", "* deck\n", tmp_path) == "nodesets of h1" and len(runs) == 1


def _ledger():
    return {("frast_x", "drc"): dict(tool_cpu=20.0, tool_runs=1, py_cpu=0.5, wall=30.0, start=0.0, end=30.0),
            ("pvt", "bench"): dict(tool_cpu=900.0, tool_runs=40, py_cpu=2.0, wall=300.0, start=10.0, end=310.0)}


def test_cost_report_keeps_each_core_counts_section(tmp_path):
    path = tmp_path / "ci-cost.md"
    cost.write(600.0, path, _ledger(), cores=2)
    cost.write(200.0, path, _ledger(), cores=8)
    secs = cost.sections(path.read_text())
    cost.write(900.0, path, _ledger(), cores=8, job="make")
    secs = cost.sections(path.read_text())
    assert sorted(secs) == [("CI", 2), ("CI", 8), ("make", 8)]
    assert "| wall | 600 s (10.0 min) |" in secs[("CI", 2)] and "| wall | 200 s (3.3 min) |" in secs[("CI", 8)]
    assert "| pvt | bench | 300.0 s | 900.0 s | 2.0 s | 40 |" in secs[("CI", 8)]
    cost.write(100.0, path, _ledger(), cores=8)          # the 8-core run again: its section replaced
    secs = cost.sections(path.read_text())
    assert "| wall | 100 s (1.7 min) |" in secs[("CI", 8)] and "| wall | 600 s (10.0 min) |" in secs[("CI", 2)]
    assert "| wall | 900 s (15.0 min) |" in secs[("make", 8)]
    # the make run's time is reported, never held to CI's goals
    assert cost.measured(path) == {}


def test_ci_stage_times_go_into_their_core_counts_section(tmp_path):
    path = tmp_path / "ci-cost.md"
    cost.write(600.0, path, _ledger(), cores=2)
    cost.write(200.0, path, _ledger(), cores=8)
    cost.add_ci({"install": 30.0, "test": 1500.0}, path, cores=2)
    secs = cost.sections(path.read_text())
    assert "| test | 1500 s (25.0 min) |" in secs[("CI", 2)] and "| all | 1530 s (25.5 min) |" in secs[("CI", 2)]
    assert "CI stage" not in secs[("CI", 8)]
    assert cost.measured(path) == {2: 25.5}
    with pytest.raises(SystemExit, match="no CI section for 4 cores"):
        cost.add_ci({"test": 1.0}, path, cores=4)


def test_cost_command_refuses_bad_arguments():
    r = subprocess.run([sys.executable, "-m", "frast.cost", "ci", "test=soon"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 2 and "usage" in r.stderr


def test_queued_runs_go_in_priority_order(tmp_path):
    """One worker (pinned to one core): a DRC step queues three runs, then a
    pex step asks for one: the pex run goes next, before the DRC's queued
    ones (runner.PRIORITY: what the benches wait on first)."""
    code = f"""
import threading, time
from pathlib import Path
from frast import runner
d = Path({str(tmp_path)!r})
job = lambda tag: runner.run(["sh", "-c", "date +%s.%N; sleep 0.2"], d / tag, "t.log")
drc = threading.Thread(target=lambda: runner.charged("c", "drc", lambda: runner.fanout(job, ["d1", "d2", "d3"])))
drc.start()
time.sleep(0.1)
runner.charged("c", "pex", lambda: job("p"))
drc.join()
"""
    _py(code, "0")
    start = {t: float((tmp_path / t / "t.log").read_text().split()[-1]) for t in ("d1", "d2", "d3", "p")}
    order = sorted(start, key=start.get)
    assert order[1] == "p" and order[0].startswith("d"), order


def _report(tmp_path, minutes):
    """A planted report with a CI run of `minutes` on each core count."""
    path = tmp_path / "ci-cost.md"
    for cores, m in minutes.items():
        cost.write(60.0 * m, path, _ledger(), cores=cores)
        cost.add_ci({"install": 0.0, "test": 60.0 * m}, path, cores=cores)
    return path


ROW2 = "| `ci: wall on 2 cores` | <= 40 min | {} min (all cores: 8) | why |\n"


@pytest.mark.parametrize("minutes2,row,ok", [
    (39.9, None, True),              # just inside the goal, no row
    (40.1, None, False),             # just past it without a row
    (40.1, "40.1", True),            # just past it with its row
    (39.9, "39.9", False),           # a row for a met goal is stale
    (45.0, "40.5", False),           # a row that states another value
])
def test_ci_time_past_its_goal_is_a_row_of_the_unmet_list(tmp_path, minutes2, row, ok):
    report = _report(tmp_path, {2: minutes2, 8: 10.0})
    listed = tmp_path / "UNMET.md"
    listed.write_text(ROW2.format(row) if row else "")
    assert (cost.check(report, listed) == []) == ok, cost.check(report, listed)


def test_ci_time_on_8_cores_past_its_goal_alone_fails(tmp_path):
    report = _report(tmp_path, {2: 30.0, 8: 12.1})
    listed = tmp_path / "UNMET.md"
    listed.write_text("")
    assert [p for p in cost.check(report, listed) if "8 cores" in p]


def test_a_core_count_not_measured_is_a_row_that_says_so(tmp_path):
    report = _report(tmp_path, {8: 10.0})
    listed = tmp_path / "UNMET.md"
    listed.write_text("")
    assert any("ci: wall on 2 cores" in p for p in cost.check(report, listed))
    listed.write_text("| `ci: wall on 2 cores` | <= 40 min | not measured | why |\n")
    assert cost.check(report, listed) == []
    listed.write_text("| `ci: wall on 2 cores` | <= 40 min | 35.0 min | why |\n")
    assert cost.check(report, listed) != []


# the mission's committed tolerance (tests/test_spec.py holds the spec to it),
# written here, never read back from the spec the check reads
COMMITTED_REL = 0.01


@pytest.mark.parametrize("row,ok", [
    ("45.9", False), ("44.1", False),     # 2 % off, each side
    ("45.5", False), ("44.5", False),     # 1.1 % off, just past the tolerance, each side
    ("45.46", False), ("44.54", False),   # 1.02 % off
    ("45.45", True), ("44.55", True),     # 1 % off, the edge included
    ("45.4", True), ("44.6", True),       # 0.9 % off, just inside
    ("45.2", True), ("44.8", True),       # 0.4 % off
    ("45.0", True),
])
def test_a_ci_time_row_states_the_measured_time_within_the_committed_tolerance(tmp_path, row, ok):
    """A `ci: wall on N cores` row's measured minutes against
    reports/ci-cost.md's (CI on 2 cores took 45.0 min, past its 40 min goal):
    within the committed tolerance, 1 %, and no more."""
    assert (round(abs(float(row) - 45.0) / 45.0, 12) <= COMMITTED_REL) == ok      # each case on its side
    report = _report(tmp_path, {2: 45.0, 8: 10.0})
    listed = tmp_path / "UNMET.md"
    listed.write_text(ROW2.format(row))
    got = cost.check(report, listed)
    assert (got == []) == ok, got
    if not ok:
        assert got == [f"UNMET.md:1: ci: wall on 2 cores: says {row} min, the flow measures 45.0 min"], got


def test_a_ci_time_rows_tolerance_is_the_spec_s(tmp_path, monkeypatch):
    """The tolerance the CI-time rows are held to is read from spec.toml
    (tolerance.committed_rel), not written in the code: the same row passes
    or fails as the spec's value says."""
    report = _report(tmp_path, {2: 45.0, 8: 10.0})
    listed = tmp_path / "UNMET.md"
    listed.write_text(ROW2.format("45.9"))                  # 2 % off
    assert cost.check(report, listed) != []
    read = spec.value

    def spec_with(rel):
        return lambda key, *a: rel if key == "tolerance.committed_rel" else read(key, *a)
    monkeypatch.setattr(spec, "value", spec_with(0.03))
    assert cost.check(report, listed) == []
    listed.write_text(ROW2.format("45.2"))                  # 0.4 % off
    assert cost.check(report, listed) == []
    monkeypatch.setattr(spec, "value", spec_with(0.001))
    assert cost.check(report, listed) != []


def test_the_committed_ci_time_meets_its_goals_or_has_its_rows():
    """reports/ci-cost.md: the clean-clone CI runs on 2 and on all cores."""
    assert cost.check() == [], "\n".join(cost.check())
