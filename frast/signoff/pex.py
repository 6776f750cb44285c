"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, capacitance (CC mode).

Capacitance only, ground and coupling: the driving stage's held-state bench
runs 900 transients; with resistances (RC mode) one run of the stage took
45 s (8 s with kpex's TICER reduction) against 1.6 s here, which would not
fit CI's hour.  The benches' stress and forward-bias maxima agreed between
RC and CC on the runs compared (within 0.015 V).

kpex runs on Python 3.12 in its own venv (.venv-kpex, made by `make venv`);
FRAST_KPEX overrides the executable.  One thread, always: its default is 32.
The netlist it writes is copied to run_dir/<cell>_pex.spice with node names
made safe for ngspice ('$' starts a comment there, so it must go).
"""
import os
import re
from pathlib import Path

from .. import runner

REPO = Path(__file__).resolve().parents[2]
KPEX_VERSION = "0.6.12"


def kpex_exe():
    exe = Path(os.environ.get("FRAST_KPEX", REPO / ".venv-kpex" / "bin" / "kpex"))
    if not exe.is_file():
        raise runner.ToolFailed(f"kpex not found at {exe}: run `make venv` (or set FRAST_KPEX)")
    return exe


def safe_node(name):
    return name.replace("\\$", "n").replace("$", "n")


def sanitise(text):
    """Rename nodes so ngspice reads them; refuse if two names collide."""
    out, seen = [], {}
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            out.append(line)
            continue
        toks = line.split()
        new = [safe_node(t) for t in toks]
        for a, b in zip(toks, new):
            if seen.setdefault(b, a) != a:
                raise ValueError(f"node names {seen[b]!r} and {a!r} both become {b!r}")
        out.append(" ".join(new))
    return "\n".join(out) + "\n"


def run(gds, schematic, cell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    r = runner.run([kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--threads", "1",
                    "--gds", Path(gds).resolve(), "--schematic", Path(schematic).resolve(),
                    "--cell", cell, "--2.5D", "--mode", "CC", "--out-dir", (run_dir / "kpex").resolve()],
                   run_dir, "pex.log", check=True)
    found = sorted((run_dir / "kpex").glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if not found:
        raise runner.ToolFailed(f"kpex wrote no netlist; see {r.log}")
    out = run_dir / f"{cell}_pex.spice"
    out.write_text(sanitise(found[0].read_text()))
    return out, r


def devices(netlist):
    """The MOS fingers of an extracted netlist: [(name, d, g, s, b, model)]."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and t[5].startswith("sg13_"):
            out.append(tuple(t[:6]))
    return out


def isolboxes(netlist):
    """The isolated wells of an extracted netlist: [(name, p-well, NWell, substrate)]."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    return [tuple(t[:4]) for t in (l.split() for l in text.splitlines())
            if t and t[0][0] in "Xx" and len(t) >= 5 and t[4] == "isolbox"]


def ports(netlist, cell):
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text(),
                  re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .SUBCKT {cell}")
    return m.group(1).split()
