"""The data rate's independent deck: a toggle run rebuilt from its case,
judged by ngspice itself, and a bisection of its own.

It shares no code with the benches (sim.py, held.py, rate.py).  The circuit,
its sources and the step control are the held-state independent deck's
(remeasure.deck on the case, with no measure of its own); to it this adds,
for every bit k of the toggle (the case's bit time, its first event t_first
and PAD's logic level in each bit), two `meas tran ... WHEN` crossings of
PAD counted from the bit's start: on a rise swing.low then swing.high of
VDDIO, on a fall swing.high then swing.low.  Each is preset to a time that
fails (ngspice leaves a vector as it was where it finds no crossing), and
the deck judges, in ngspice, by the rule written anew here: both crossings
within the bit, in that order, at most half a bit apart.  It echoes
`REMEASURE <measure> <value>`: each bit's verdict ok_<k>, the toggle's (ok:
every bit), the slowest bit's 10-90 % time (slowest) and its own bit time
(bit); read() takes them back from the log.

bisect(): its own search for the shortest passing bit time, from the cell
module's RATE_BOUNDS and RATE_STEPS (data), the toggle rebuilt at each bit
time from one case's schedule: an event at t_first + k x bit + offset (k its
bit, offset its place in the bit: the break, the make) moves to t_first +
k x bit' + offset, and the run ends with its last bit.
"""
import copy
import hashlib
from pathlib import Path

from .. import cells, runner, spec
# read(log): {measure: value} of the `REMEASURE <measure> <value>` lines, the
# model-following deck's reader (the same echo lines; a measure with no number is absent)
from .follow_deck import read
from .remeasure import _ngspice, deck as circuit_deck, start

DECK = "toggle.spice"


def at_bit(case, bit):
    """The case's toggle rebuilt at another bit time (s); the case itself
    where the bit time is its own."""
    if bit == case["bit"]:
        return case
    t0, old = case["t_first"], case["bit"]
    out = copy.deepcopy(case)
    events = []
    for t, ch, lvl in case["events"]:
        k = int((t - t0) / old + 1e-6)
        events.append([t0 + k * bit + (t - t0 - k * old), ch, lvl])
    out.update(events=events, bit=bit, t_end=t0 + case["bits"] * bit)
    return out


def judge(case):
    """Control lines: the crossings of every bit and the deck's verdicts."""
    mode, bit, t0 = case["mode"], case["bit"], case["t_first"]
    lo, hi = spec.value("swing.low") * mode, spec.value("swing.high") * mode
    pad = f"v({cells.module(case['cell']).OUTPUT.lower()})"
    lines = ["let ok = 1", "let slowest = 0"]
    for k, level in enumerate(case["levels"]):
        a, b = t0 + k * bit, t0 + (k + 1) * bit
        up = level == "1"
        sense = "RISE=1" if up else "FALL=1"
        leave, arrive = (lo, hi) if up else (hi, lo)
        x, y, ok = f"x_{k}", f"y_{k}", f"ok_{k}"
        lines += [f"let {x} = -1", f"let {y} = 1",
                  f"meas tran {x} WHEN {pad}={leave!r} {sense} TD={a!r}",
                  f"meas tran {y} WHEN {pad}={arrive!r} {sense} TD={a!r}",
                  f"let {ok} = 0",
                  f"if {x} >= {a!r}", f"if {y} > {x}", f"if {y} <= {b!r}", f"if {y} - {x} <= {bit / 2!r}",
                  f"let {ok} = 1", "end", "end", "end", "end",
                  f"if {ok} < 0.5", "let ok = 0", "end",
                  f"if {y} - {x} > slowest", f"let slowest = {y} - {x}", "end",
                  f'echo "REMEASURE {ok} $&{ok}"']
    lines += [f"let bit = {bit!r}",
              'echo "REMEASURE ok $&ok"', 'echo "REMEASURE slowest $&slowest"', 'echo "REMEASURE bit $&bit"']
    return lines


def deck(case):
    """The plain deck of one toggle run (its case, at the case's bit time)."""
    text = circuit_deck(case, [])
    head, sep, tail = text.rpartition("quit\n.endc\n")
    if not sep:
        raise ValueError("the re-measure deck has no control block to add to")
    return head + "\n".join(judge(case)) + "\n" + sep + tail


@runner.once(key=lambda text_hash, *_: text_hash)
def _logged(text_hash, text, netlist, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / DECK).write_text(start(netlist, text, run_dir))
    log = _ngspice(run_dir, DECK)
    found = read(log)
    missing = [m for m in ("ok", "bit", "slowest") if m not in found]
    if missing:
        raise RuntimeError(f"the toggle deck gave no {missing[0]}; see {log}")
    return log


def run(case, run_dir):
    """Write and run the deck of one toggle (a case dict) in run_dir (once
    per deck text); its log."""
    text = deck(case)
    return _logged(hashlib.sha256(text.encode()).hexdigest(), text, case["netlist"], Path(run_dir))


def passes(log):
    """The deck's own verdict on its toggle, read back from its log."""
    return read(log)["ok"] == 1.0


def name(bit):
    return f"{round(bit * 1e12, 3):g}ps"


def bisect(case, root):
    """The shortest bit time at which the deck's toggle passes, from the
    cell module's RATE_BOUNDS and RATE_STEPS, rebuilt from one case:
    (bit time in s, the log of the deck there).  A bound that does not
    fail (the shorter) or pass (the longer) is an error."""
    mod = cells.module(case["cell"])
    lo, hi = mod.RATE_BOUNDS
    steps = mod.RATE_STEPS
    grid = lambda j: round((lo + j * (hi - lo) / 2 ** steps) * 1e12, 3) * 1e-12
    logs = {}

    def ok(j):
        bit = grid(j)
        logs[j] = run(at_bit(case, bit), Path(root) / name(bit))
        return passes(logs[j])
    if not ok(2 ** steps) or ok(0):
        raise RuntimeError(f"the toggle deck's bounds {lo * 1e12:g} and {hi * 1e12:g} ps do not hold the "
                           f"rate (the shorter must fail, the longer pass); see {root}")
    j_lo, j_hi = 0, 2 ** steps
    for _ in range(steps):
        j = (j_lo + j_hi) // 2
        if ok(j):
            j_hi = j
        else:
            j_lo = j
    return grid(j_hi), logs[j_hi]
