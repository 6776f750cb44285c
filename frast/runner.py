"""Run one tool in its own run folder, keep its output there, time it.

Every stage of every cell works in build/<cell>/<stage>/ so stages and cells
can run side by side without sharing a file.

One pool: every tool run (Magic, KLayout, kpex, ngspice, Icarus) is one job
of a single pool of cores() workers, whoever asks for it: the steps of every
cell and assembly run side by side in threads of their own and only their
tool runs take a worker, so a machine's cores are busy as long as any step
has work, and never more tools run than the process may use (queued runs
are taken in PRIORITY order: what the long benches wait on first).  fanout() is
how a step runs many things at once (a bench's runs): its threads wait on
the pool, they do not add to it.

Each tool run's CPU time (its own and its children's, from wait4) is charged
to the step that asked for it (steps.py sets which), with its wall time:
reports/ci-cost.md is written from that ledger (cost.py).
"""
import contextvars
import functools
import itertools
import os
import queue
import shlex
import subprocess
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit

# FRAST_BUILD moves the build tree (one per worker when several run at once)
BUILD = Path(os.environ.get("FRAST_BUILD", Path(__file__).resolve().parent.parent / "build"))


def run_dir(cell, stage):
    d = BUILD / cell / stage
    d.mkdir(parents=True, exist_ok=True)
    return d


@dataclass
class Result:
    cmd: list
    returncode: int
    seconds: float
    log: Path

    @property
    def ok(self):
        return self.returncode == 0

    def text(self):
        return self.log.read_text(errors="replace")


class ToolFailed(RuntimeError):
    pass


@functools.cache
def cores():
    """The cores this process may use, as `nproc` counts them (its CPU
    affinity: `taskset -c 0-1` gives 2), never the machine's count."""
    return max(1, int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout))


def once(fn=None, *, key=None):
    """functools.cache for a function that runs tools in a shared folder:
    each set of arguments (or key(*args)) is computed once, and a second
    thread asking for it meanwhile waits for that result instead of running
    it beside it."""
    if fn is None:
        return lambda f: once(f, key=key)
    results, locks, guard = {}, {}, threading.Lock()

    @functools.wraps(fn)
    def wrapper(*args):
        k = key(*args) if key else args
        with guard:
            lock = locks.setdefault(k, threading.Lock())
        with lock:
            if k not in results:
                results[k] = fn(*args)
            return results[k]
    return wrapper


# The order the pool takes queued runs in, by the asking step's name (lower
# first, then first come): what the long benches wait on (layouts, the
# extracted netlists), then the benches, then the rest (DRC, LVS, LEF,
# damaged copies), which nothing waits on.  Only the order: every run is
# taken, and a free worker never waits while a run is queued.
PRIORITY = {"layout": 0, "array": 0, "signoff_gds": 0, "pex": 0,
            "bench": 1, "order": 1, "remeasure": 1, "held": 1, "damage": 1, "sims": 1, "sims_remeasure": 1,
            "rate": 1, "rate_remeasure": 1}
LAST = 2


class Pool:
    """The one pool of tool runs: cores() worker threads taking runs from
    one queue in PRIORITY order."""

    def __init__(self, workers):
        self.queue = queue.PriorityQueue()
        self.seq = itertools.count()
        for k in range(workers):
            threading.Thread(target=self._work, name=f"tool-{k}", daemon=True).start()

    def _work(self):
        while True:
            _, _, fn, fut = self.queue.get()
            if fut.set_running_or_notify_cancel():
                try:
                    fut.set_result(fn())
                except BaseException as e:
                    fut.set_exception(e)

    def submit(self, fn, *args):
        fut = Future()
        prio = PRIORITY.get(STEP.get()[1], LAST)
        self.queue.put((prio, next(self.seq), functools.partial(fn, *args), fut))
        return fut


_pool_lock = threading.Lock()
_pool = []


def pool():
    """The one pool of tool runs: cores() workers."""
    with _pool_lock:
        if not _pool:
            _pool.append(Pool(cores()))
        return _pool[0]


# the step a tool run is charged to: (owner, step), set by steps.stage
STEP = contextvars.ContextVar("frast_step", default=("-", "-"))
_ledger_lock = threading.Lock()
LEDGER = {}          # (owner, step) -> {"tool_cpu", "tool_runs", "py_cpu", "wall"}


def charge(owner, step, start=None, **amounts):
    """Add amounts (tool_cpu, tool_runs, py_cpu, wall: seconds or counts) to
    a step; start (time.monotonic()) with wall: when the step ran."""
    with _ledger_lock:
        row = LEDGER.setdefault((owner, step), dict(tool_cpu=0.0, tool_runs=0, py_cpu=0.0, wall=0.0,
                                                    start=None, end=None))
        for k, v in amounts.items():
            row[k] += v
        if start is not None:
            row["start"] = start if row["start"] is None else min(row["start"], start)
            end = start + amounts.get("wall", 0.0)
            row["end"] = end if row["end"] is None else max(row["end"], end)


_frames = threading.local()


def charged(owner, step, fn, wall=True):
    """fn() as (owner, step): its tool runs are charged there, and so is
    this thread's CPU time while it runs, less that of the steps nested in
    it (charged to their own), and (wall) its wall time."""
    stack = getattr(_frames, "stack", None)
    if stack is None:
        stack = _frames.stack = []
    token = STEP.set((owner, step))
    frame = [0.0]
    stack.append(frame)
    c0, t0 = time.thread_time(), time.monotonic()
    try:
        return fn()
    finally:
        cpu = time.thread_time() - c0
        stack.pop()
        if stack:
            stack[-1][0] += cpu
        charge(owner, step, py_cpu=cpu - frame[0],
               **({"wall": time.monotonic() - t0, "start": t0} if wall else {}))
        STEP.reset(token)


def fanout(fn, items, progress=None):
    """[fn(item) for item in items], the items side by side in threads of
    their own (as many as the pool has workers): each thread's tool runs go
    to the pool and are charged to the caller's step, and so is the
    thread's own CPU time.  The first exception is raised, after every item
    has finished.  progress: a label; done/total is printed every tenth."""
    items = list(items)
    if not items:
        return []
    owner, step = STEP.get()
    done = [0]
    lock = threading.Lock()

    def one(ctx, item):
        try:
            return ctx.run(charged, owner, step, lambda: fn(item), False)
        finally:
            if progress:
                with lock:
                    done[0] += 1
                    k = done[0]
                if k % max(1, len(items) // 10) == 0 or k == len(items):
                    print(f"{progress}: {k}/{len(items)} runs", flush=True)
    with ThreadPoolExecutor(min(len(items), cores())) as ex:
        futs = [ex.submit(one, contextvars.copy_context(), x) for x in items]
        return [f.result() for f in futs]


def _tool(cmd, cwd, log, env):
    """One tool run, in a pool worker: (exit code, CPU seconds of the tool
    and every child it waited for)."""
    with open(log, "w") as f:
        f.write("$ " + " ".join(shlex.quote(str(c)) for c in cmd) + "\n")
        f.flush()
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=env)
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, usage.ru_utime + usage.ru_stime


def run(cmd, cwd, log_name, check=False, env=None):
    """Run cmd in cwd as one job of the pool, stdout+stderr to cwd/log_name;
    never raises on exit code unless check=True (then ToolFailed names the
    log).  Its CPU and wall time are charged to the calling step."""
    if threading.current_thread().name.startswith("tool"):
        raise RuntimeError("a tool run asked for from inside the pool would wait on itself")
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = cwd / log_name
    t0 = time.monotonic()
    code, cpu = pool().submit(_tool, cmd, cwd, log, env or kit.env()).result()
    charge(*STEP.get(), tool_cpu=cpu, tool_runs=1)
    r = Result(list(cmd), code, time.monotonic() - t0, log)
    if check and not r.ok:
        tail = "\n".join(r.text().splitlines()[-15:])
        raise ToolFailed(f"{cmd[0]} exited {code}; log {log}\n{tail}")
    return r
