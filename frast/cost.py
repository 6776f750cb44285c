"""reports/ci-cost.md: what a run of the tests (CI) or of the main job (`make`) costs.

    python3 -m frast.cost ci install=33 test=2100     (.ci/run: its stages' wall times)

Written at the end of every run of the whole test suite and of the main
job (reports/ci-cost.md in CI, build/cost.md elsewhere: out_path()) from the runner's ledger (runner.LEDGER):
per cell or assembly and per step, the wall time of the step (from its
start to its end, waits on the pool included), the CPU seconds of its tool
runs (wait4: the tool and its children) and of the project's own threads
working for it, and the tool runs; the sums; the cores the process could
use (`nproc`).  The file keeps one section per job and core count: CI on
all cores, CI pinned to 2 (`taskset -c 0-1`) and `make` on all cores stand
side by side; a run replaces its own section only.  CI's sections are
held to the spec's goals (ci.cores, ci.goal_minutes); `make`'s, which runs
every sweep, is reported.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import runner, spec

REPO = Path(__file__).resolve().parent.parent
REPORT = REPO / "reports" / "ci-cost.md"
JOBS = ("CI", "make")


def head():
    goals = ", ".join(f"{m} minutes on {c} cores" for c, m in zip(spec.value("ci.cores"),
                                                                 spec.value("ci.goal_minutes")))
    return f"""# What a CI run costs

Written by every run of the tests (CI) and of the main job (`make`)
(`frast/cost.py`) from the runner's ledger: every tool run (Magic, KLayout,
kpex, ngspice, Icarus) is one job of one pool of `nproc` workers, and its CPU
time (the tool and its children, from wait4) is charged to the step that
asked for it, with the project's own threads' CPU.  A step's wall time runs
from its start to its end, its waits on the pool included (steps of every
cell run at once).  One section per job and core count, each of a clean
clone: CI (`.ci/run`, its stage times at the top of the section) on all
cores and pinned to 2 (`taskset -c 0-1`), and `make` on all cores (every
sweep simulated).  The specification's goal for CI: {goals}.
"""


def commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True)
    return r.stdout.strip() or "unknown"


def section(wall, ledger=None, cores=None, job="CI"):
    """The markdown section of one run: wall (s) of the whole run."""
    ledger = runner.LEDGER if ledger is None else ledger
    cores = cores or runner.cores()
    self_cpu = resource.getrusage(resource.RUSAGE_SELF)
    py_total = self_cpu.ru_utime + self_cpu.ru_stime
    tool = sum(r["tool_cpu"] for r in ledger.values())
    runs = sum(r["tool_runs"] for r in ledger.values())
    owners = sorted({o for o, _ in ledger})
    lines = [f"## {job} on {cores} cores", "",
             f"Commit {commit()}; {cores} cores (nproc).", ""]
    lines += ["| run | value |", "|---|---|",
              f"| wall | {wall:.0f} s ({wall / 60:.1f} min) |",
              f"| CPU of tool runs | {tool:.0f} s in {runs} runs |",
              f"| CPU of the project's Python (the whole process) | {py_total:.0f} s |",
              f"| CPU in all | {tool + py_total:.0f} s |",
              f"| cores busy on average (CPU / wall) | {(tool + py_total) / max(wall, 1e-9):.2f} of {cores} |",
              "", "### Per cell and assembly", "",
              "| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |",
              "|---|---|---|---|---|"]
    for o in owners:
        rows = [r for (oo, _), r in ledger.items() if oo == o]
        starts = [r["start"] for r in rows if r["start"] is not None]
        ends = [r["end"] for r in rows if r["end"] is not None]
        span = (max(ends) - min(starts)) if starts and ends else 0.0
        lines.append(f"| {o} | {span:.0f} s | {sum(r['tool_cpu'] for r in rows):.0f} s | "
                     f"{sum(r['py_cpu'] for r in rows):.0f} s | {sum(r['tool_runs'] for r in rows)} |")
    lines += ["", "### Per step", "", "| cell | step | wall | tool CPU | Python CPU | tool runs |",
              "|---|---|---|---|---|---|"]
    for (o, s), r in sorted(ledger.items(), key=lambda kv: -(kv[1]["tool_cpu"] + kv[1]["py_cpu"])):
        lines.append(f"| {o} | {s} | {r['wall']:.1f} s | {r['tool_cpu']:.1f} s | {r['py_cpu']:.1f} s | "
                     f"{r['tool_runs']} |")
    return "\n".join(lines) + "\n"


SECTION = re.compile(rf"^## ({'|'.join(JOBS)}) on (\d+) cores$", re.M)


def sections(text):
    """{(job, cores): section text} of a report."""
    parts = re.split(rf"^(?=## (?:{'|'.join(JOBS)}) on \d+ cores$)", text, flags=re.M)
    out = {}
    for p in parts:
        m = SECTION.match(p)
        if m:
            out[(m.group(1), int(m.group(2)))] = p
    return out


def out_path():
    """Where a run writes its cost: reports/ci-cost.md in CI (the CI
    environment variable set, as `.ci/run` is called, or for a measured
    `make` of a clean clone), else build/cost.md, so a local run never
    replaces a measurement."""
    return REPORT if os.environ.get("CI") else runner.BUILD / "cost.md"


def _save(path, parts):
    order = sorted(parts, key=lambda k: (JOBS.index(k[0]), k[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(head() + "\n" + "\n".join(parts[k] for k in order))
    tmp.replace(path)


def write(wall, path=None, ledger=None, cores=None, job="CI"):
    """Write this run's section into the report (out_path()), keeping the
    other sections; a CI stage table already in this section is dropped:
    the run is new."""
    path = Path(path or out_path())
    cores = cores or runner.cores()
    old = sections(path.read_text()) if path.is_file() else {}
    old[(job, cores)] = section(wall, ledger, cores, job)
    _save(path, old)
    return path


def add_ci(stages, path=None, cores=None):
    """Put .ci/run's stage times ({name: s}) at the top of this core
    count's CI section (out_path() unless given)."""
    path = Path(path or out_path())
    cores = cores or runner.cores()
    old = sections(path.read_text()) if path.is_file() else {}
    if ("CI", cores) not in old:
        raise SystemExit(f"error: {path} has no CI section for {cores} cores: did the tests run?")
    table = ["| CI stage | wall |", "|---|---|"] + \
        [f"| {k} | {v:.0f} s ({v / 60:.1f} min) |" for k, v in stages.items()] + \
        [f"| all | {sum(stages.values()):.0f} s ({sum(stages.values()) / 60:.1f} min) |", ""]
    body = re.sub(r"\| CI stage \| wall \|.*?\n\n", "", old[("CI", cores)], flags=re.S)
    first, _, rest = body.partition("\n\n")
    second, _, rest2 = rest.partition("\n\n")
    old[("CI", cores)] = first + "\n\n" + second + "\n\n" + "\n".join(table) + "\n" + rest2
    _save(path, old)
    return path


OWNER = "ci"        # the key prefix of the unmet rows of CI's time
NOT_MEASURED = "not measured"


def measured(path=REPORT):
    """{cores: minutes} of the CI runs the report holds (each section's
    'all' row of its CI stage table)."""
    out = {}
    for (job, cores), text in (sections(Path(path).read_text()) if Path(path).is_file() else {}).items():
        m = re.search(r"^\| all \| (\d+) s ", text, re.M)
        if m and job == "CI":
            out[cores] = round(int(m.group(1)) / 60, 1)
    return out


def figures(path=REPORT):
    """(figures, missed keys) of CI's time for the one unmet check: 'wall
    on <n> cores' in minutes for each core count of the spec's ci.cores,
    missed above its goal; a count the report has not measured is missed
    too, its value the text 'not measured' (its row says so)."""
    goals = dict(zip(spec.value("ci.cores"), spec.value("ci.goal_minutes")))
    got = measured(path)
    figs, missed = {}, []
    for cores, goal in goals.items():
        key = f"wall on {cores} cores"
        if cores not in got:
            figs[key] = {"value": NOT_MEASURED, "unit": "text"}
            missed.append(key)
            continue
        figs[key] = {"value": got[cores], "unit": "min"}
        if got[cores] > goal:
            missed.append(key)
    return figs, missed


def target(key):
    cores = int(key.split()[2])
    return f"<= {dict(zip(spec.value('ci.cores'), spec.value('ci.goal_minutes')))[cores]} min"


def check(path=REPORT, unmet_list=None):
    """CI's measured time against its goals, through the one unmet check."""
    from . import unmet
    figs, missed = figures(path)
    return unmet.check(OWNER, figs, missed, path=unmet_list or unmet.LIST, target=target)


def main(argv):
    if len(argv) < 2 or argv[0] != "ci" or not all(re.fullmatch(r"\w+=\d+(\.\d+)?", a) for a in argv[1:]):
        print("usage: python3 -m frast.cost ci STAGE=SECONDS ...", file=sys.stderr)
        return 2
    stages = {a.split("=")[0]: float(a.split("=")[1]) for a in argv[1:]}
    print(add_ci(stages))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
