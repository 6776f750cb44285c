"""Post-layout transient of one cell in ngspice, checked against its Verilog model.

1. The cell's vector source (<cell>_vectors.v) drives the Verilog model in
   Icarus; every printed vector carries the model's expected output.
2. The extracted netlist is simulated with those vectors as PWL sources, at a
   corner of cornerMOSlv.lib and one VDDIO mode, one thread.
3. At the end of each vector the output must be >= 0.9 VDDIO for 1, <= 0.1
   VDDIO for 0, and hold its level for z; delays and 10-90 % slews are measured
   on every output edge; every device terminal is saved for the stress check.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, kit, runner
from . import pex


# Terminal pairs: the first three stress a gate oxide, D-S the channel, the
# last two a junction.
PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")
OXIDE = ("GS", "GD", "GB")


class VectorError(RuntimeError):
    pass


def vectors(cell, mode, run_dir, skipped=None):
    """[(bits: str, expected: str)] from the model, e.g. ('0010', '1').
    Vectors the source marks SKIP (with its reason) go into `skipped`."""
    mod = cells.module(cell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = cells.HERE / f"{cell}_vectors.v"
    exe = run_dir / f"vectors_{int(mode * 10)}"
    runner.run(["iverilog", "-g2012", f"-Pvectors.MODE={int(round(mode * 10))}", "-o", exe,
                cells.model(cell), tb], run_dir, "iverilog.log", check=True)
    r = runner.run(["vvp", "-n", exe], run_dir, "vectors.log", check=True)
    out = []
    for line in r.text().splitlines():
        m = re.match(r"VEC ([01 ]+) ([01xz])$", line.strip())
        if m:
            bits = m.group(1).replace(" ", "")
            if len(bits) != len(mod.INPUTS):
                raise VectorError(f"vector {line!r} has {len(bits)} bits, cell has {mod.INPUTS}")
            out.append((bits, m.group(2)))
        elif line.startswith("SKIP") and skipped is not None:
            skipped.append(line.split(None, 1)[1])
    if not out:
        raise VectorError(f"the vector source printed no vector; see {r.log}")
    return out


def pwl(levels, bits_per_step, t_step, t_edge):
    pts = [(0.0, levels[bits_per_step[0]])]
    for k in range(1, len(bits_per_step)):
        if bits_per_step[k] != bits_per_step[k - 1]:
            t = k * t_step
            pts += [(t, levels[bits_per_step[k - 1]]), (t + t_edge, levels[bits_per_step[k]])]
    pts.append((len(bits_per_step) * t_step, levels[bits_per_step[-1]]))
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def deck(cell, netlist, vecs, mode, corner, out_file):
    mod = cells.module(cell)
    body = re.search(r"^\.SUBCKT.*?\n(.*?)^\.ENDS", Path(netlist).read_text(), re.S | re.M | re.I)
    if not body:
        raise ValueError(f"{netlist}: no .SUBCKT ... .ENDS body")
    lines = [f"* {cell} post-layout bench: VDDIO={mode} V, {corner}, written by frast.signoff.sim",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             "* extracted cell, flattened so its node names are top-level names",
             body.group(1).rstrip()]
    for net, v in mod.SUPPLIES.items():
        lines.append(f"V{net} {net} 0 {mode if v == 'vddio' else v}")
    for i, pin in enumerate(mod.INPUTS):
        lo, hi = mod.LEVELS[mode][pin]
        lines.append(f"V{pin} {pin} 0 PWL({pwl({'0': lo, '1': hi}, [b[i] for b, _ in vecs], mod.T_STEP, mod.T_EDGE)})")
    lines.append(f"CLOAD {mod.OUTPUT} 0 {mod.LOAD_F:g}")
    nodes = sorted({n for d in pex.devices(netlist) for n in d[1:5]} | {mod.OUTPUT})
    t_end = len(vecs) * mod.T_STEP
    lines += [".control",
              f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
              "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {mod.T_EDGE / 5:.3e} {t_end:.6e} 0 {mod.T_EDGE / 2:.3e}",
              f"wrdata {out_file} " + " ".join(f"v({n})" for n in nodes) + " i(VIOVDD)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class SimResult:
    mode: float
    corner: str
    failures: list = field(default_factory=list)
    edges: dict = field(default_factory=dict)     # kind -> [(delay, slew)]
    stress: dict = field(default_factory=dict)    # device -> {pair: volts}
    energy_j: float = 0.0
    seconds: float = 0.0
    vectors: int = 0
    skipped: list = field(default_factory=list)


def _cross(t, v, level, t0, rising):
    sel = t >= t0
    tt, vv = t[sel], v[sel]
    hit = np.nonzero(vv >= level)[0] if rising else np.nonzero(vv <= level)[0]
    if not len(hit) or hit[0] == 0:
        return None
    i = hit[0]
    return tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1])


def read_wrdata(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def check(cell, vecs, mode, corner, wave):
    mod = cells.module(cell)
    res = SimResult(mode, corner, vectors=len(vecs))
    wave = {k.lower(): v for k, v in wave.items()}    # ngspice keeps the deck's case
    t = wave["time"]
    pad = wave[f"v({mod.OUTPUT.lower()})"]
    end_v, prev_exp = None, None
    for k, (bits, exp) in enumerate(vecs):
        t_end = (k + 1) * mod.T_STEP - mod.T_EDGE
        v = float(np.interp(t_end, t, pad))
        where = f"vector {k} ({bits}) at {t_end * 1e9:.2f} ns: {mod.OUTPUT}={v:.3f} V"
        if exp == "1" and v < 0.9 * mode:
            res.failures.append(f"{where}, model says 1 (needs >= {0.9 * mode:.2f})")
        elif exp == "0" and v > 0.1 * mode:
            res.failures.append(f"{where}, model says 0 (needs <= {0.1 * mode:.2f})")
        elif exp == "z" and end_v is not None and abs(v - end_v) > 0.1 * mode:
            res.failures.append(f"{where}, model says z: it moved from {end_v:.3f} V")
        if prev_exp is not None and prev_exp in "01" and exp in "01" and exp != prev_exp:
            rising = exp == "1"
            t0 = k * mod.T_STEP
            t50 = _cross(t, pad, 0.5 * mode, t0 + mod.T_EDGE / 2, rising)
            a, b = (0.1, 0.9) if rising else (0.9, 0.1)
            ta, tb = _cross(t, pad, a * mode, t0, rising), _cross(t, pad, b * mode, t0, rising)
            if None not in (t50, ta, tb):
                res.edges.setdefault("rise" if rising else "fall", []).append(
                    (t50 - t0 - mod.T_EDGE / 2, tb - ta))
        end_v, prev_exp = v, (exp if prev_exp is None or exp in "01" else prev_exp)
    i_dd = wave["i(viovdd)"]
    res.energy_j = float(-np.trapezoid(i_dd, t) * mode)
    return res


def stress(cell, netlist, wave):
    """Largest |V| over each terminal pair of each schematic device.

    An extracted finger may list source and drain either way round (the MOS
    is symmetric), so each finger is oriented as the schematic would be: an
    nMOS's drain is the terminal with the higher mean voltage, a pMOS's source
    is.  Fingers map to devices by their gate net (the cell's GATE table)."""
    mod = cells.module(cell)
    gate_to_dev = {g: d for d, g in mod.GATE.items()}
    w = {k.lower(): v for k, v in wave.items()}
    out = {}
    for name, d, g, s, b, model in pex.devices(netlist):
        dev = gate_to_dev.get(g.split(".")[0])
        if dev is None:
            raise ValueError(f"{netlist}: device {name} gate {g} is on no known gate net")
        v = {k: w[f"v({n.lower()})"] for k, n in zip("DGSB", (d, g, s, b))}
        higher_is_drain = "nmos" in model
        if (v["D"].mean() < v["S"].mean()) == higher_is_drain:
            v["D"], v["S"] = v["S"], v["D"]
        pairs = out.setdefault(dev, {})
        for p in PAIRS:
            m = float(np.max(np.abs(v[p[0]] - v[p[1]])))
            pairs[p] = max(pairs.get(p, 0.0), m)
    return out


def run(cell, netlist, mode, corner, run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    skipped = []
    vecs = vectors(cell, mode, run_dir, skipped)
    text = deck(cell, netlist, vecs, mode, corner, "wave.txt")
    (run_dir / "bench.spice").write_text(text)
    r = runner.run(["ngspice", "-b", "bench.spice"], run_dir, "ngspice.log")
    wave_file = run_dir / "wave.txt"
    if not wave_file.is_file():
        raise runner.ToolFailed(f"ngspice wrote no waveform (exit {r.returncode}); see {r.log}")
    wave = read_wrdata(wave_file)
    res = check(cell, vecs, mode, corner, wave)
    res.stress = stress(cell, netlist, wave)
    res.seconds = r.seconds
    res.skipped = skipped
    wave_file.unlink()     # waveforms are not kept
    return res
