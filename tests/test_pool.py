"""One pool sized by the cores the process may use, steps that run once
whoever asks, and the cost report (reports/ci-cost.md) that charges every
tool run's CPU to its step."""
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from frast import cost, runner, steps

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
        self.count = 0

    def names(self):
        return ("slow", "broken")

    @steps.stage
    def slow(self):
        self.count += 1
        time.sleep(0.2)
        return self.count

    @steps.stage
    def broken(self):
        raise ValueError("planted")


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


def test_the_committed_ci_time_meets_its_goals_or_has_its_rows():
    """reports/ci-cost.md: the clean-clone CI runs on 2 and on all cores."""
    assert cost.check() == [], "\n".join(cost.check())
