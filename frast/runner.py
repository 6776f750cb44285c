"""Run one tool in its own run folder, keep its output there, time it.

Every stage of every cell works in build/<cell>/<stage>/ so stages and cells
can run side by side without sharing a file.
"""
import os
import shlex
import subprocess
import time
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


def run(cmd, cwd, log_name, check=False, env=None):
    """Run cmd in cwd, stdout+stderr to cwd/log_name; never raises on exit code
    unless check=True (then ToolFailed names the log)."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = cwd / log_name
    t0 = time.monotonic()
    with open(log, "w") as f:
        f.write("$ " + " ".join(shlex.quote(str(c)) for c in cmd) + "\n")
        f.flush()
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, env=env or kit.env())
    r = Result(list(cmd), p.returncode, time.monotonic() - t0, log)
    if check and not r.ok:
        tail = "\n".join(r.text().splitlines()[-15:])
        raise ToolFailed(f"{cmd[0]} exited {p.returncode}; log {log}\n{tail}")
    return r
