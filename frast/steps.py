"""Steps: what a cell's and an assembly's sign-off are made of.

A step is a method decorated with @stage: it runs once per object, whoever
calls it first, from whichever thread; every other caller waits for that
run and gets its result (or its error again).  Steps pull in what they need
by calling other steps, so an object's steps can all be started at once
(start()): each waits only on the steps it reads, never on an unrelated one,
and the tool runs they ask for share the one pool (runner.pool()).

Each step's wall time, its tool runs' CPU and its own threads' CPU are
charged to it (runner.LEDGER), for reports/ci-cost.md.
"""
import functools
import threading
import time
from pathlib import Path

from . import runner

def run_step(obj, name, fn):
    """Run fn as obj's step `name`: once, timed, printed; see stage()."""
    with obj._steps_lock:
        lock = obj._locks.setdefault(name, threading.Lock())
    with lock:
        if name in obj.errors:
            raise obj.errors[name]
        if name in obj.results:
            return obj.results[name]
        t0 = time.monotonic()
        print(f"[{obj.cell}{obj.tag}] {name} ...", flush=True)
        try:
            obj.results[name] = runner.charged(obj.cell + obj.tag, name, fn)
        except Exception as e:
            obj.errors[name] = e
            raise
        finally:
            obj.times[name] = time.monotonic() - t0
        print(f"[{obj.cell}{obj.tag}] {name} done in {obj.times[name]:.1f} s", flush=True)
        return obj.results[name]


def stage(fn):
    """Run a step once per object; record and print its time.  A step that
    raised raises the same error again, without running again."""
    @functools.wraps(fn)
    def wrapper(self):
        return run_step(self, fn.__name__, lambda: fn(self))
    return wrapper


class Steps:
    """What a cell's Stages and an assembly share: a build folder, the
    results, times and errors of its steps, and a lock per step."""
    cell = "-"
    tag = ""

    def __init__(self, root):
        self.root = Path(root)
        self.results, self.times, self.errors = {}, {}, {}
        self._locks = {}
        self._steps_lock = threading.Lock()

    def dir(self, name):
        d = self.root / name
        d.mkdir(parents=True, exist_ok=True)
        return d

    def names(self):
        """The steps its all() runs, in order."""
        raise NotImplementedError

    def all(self):
        for s in self.names():
            getattr(self, s)()
        return self


def start(objects):
    """Start every step of every object at once, each in a thread of its
    own; returns the threads.  A step's error stays with its object (a
    later call raises it) and is not raised here."""
    threads = []
    for obj in objects:
        for s in obj.names():
            def one(o=obj, name=s):
                try:
                    getattr(o, name)()
                except Exception:
                    pass                  # kept in o.errors; the caller asks for it
            t = threading.Thread(target=one, name=f"{obj.cell}{obj.tag}:{s}", daemon=True)
            t.start()
            threads.append(t)
    return threads


def run_all(objects):
    """start() every step of every object and wait for all of them."""
    for t in start(objects):
        t.join()
    return objects
