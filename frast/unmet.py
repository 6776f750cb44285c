"""The one list of figures not yet met: UNMET.md at the repo root.

Each row is a markdown table row: | `<owner>: <figure key>` | <target> |
<measured> (...) | why |.  The owner is a cell or an assembly; the key names
a figure the flow measures (a key of the cell's figures, see figures.py, or
of the assembly's figures()); the target is the spec's limit ("<= 1.32 V")
or what the assembly says its figure must be; the measured value is the
flow's measurement, within the committed tolerance (a code: the same code),
and where the figure names the run it came from (figures.runs_of), the
measured column names that run, and no other: "(run <sweep>/<run folder>)"
(a figure of several runs: "(run <a>, <b>)").
A figure that misses its target must have a row; a row whose figure is met
is stale, and a row that names no measured figure, or states another value,
target or run, is wrong.  check() is the one checker of every owner's rows.
No release is cut while the list holds a row.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import figures, spec

LIST = Path(__file__).resolve().parent.parent / "UNMET.md"
NUMBER = r"([-+]?\d+(?:\.\d+)?)\s*(V|ps|pJ|nA|mA|fF|um2|min|ns)\b"
# how a row names the run its figure came from: "(run <sweep>/<run folder>)",
# several runs comma-separated; any other "(run" is a garbled pointer
RUN = r"\(run ([^\s,()]+/[^\s,()]+(?:, [^\s,()]+/[^\s,()]+)*)\)"


@dataclass
class Row:
    key: str
    target: str
    measured: str
    line: int


def rows(path=LIST):
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        m = re.match(r"\|\s*`([^`]+)`\s*\|([^|]*)\|([^|]*)\|", line)
        if m:
            out.append(Row(m.group(1), m.group(2).strip(), m.group(3).strip(), n))
    return out


def keys(path=LIST):
    return [r.key for r in rows(path)]


def key(cell, *what):
    return f"{cell}: " + " ".join(what)


def limits():
    """The spec's limit (V) of each kind of figure a row may name, by the
    key's first word."""
    return {"stress": spec.value("stress.limit"), "forward": spec.value("stress.forward_limit")}


def _agrees(x, f):
    """A row's measured number against the figure's, within the committed
    tolerance (figures.agrees; a unit without a floor there: relative)."""
    if f["unit"] in figures.UNITS:
        return figures.agrees(x, f["value"], f["unit"])
    return abs(x - f["value"]) <= spec.value("tolerance.committed_rel") * abs(f["value"]) + 1e-9


def _limit_target(lims):
    """target(figure key) for limits by the key's first word: '<= X V'."""
    def target(fk):
        lim = lims.get(fk.split()[0]) if isinstance(lims, dict) else lims
        return None if lim is None else f"<= {lim:g} V"
    return target


def limit_target(limit=None):
    """target(figure key): '<= X V', X the spec's limit by the key's first
    word (limits()), or `limit`."""
    return _limit_target(limits() if limit is None else limit)


def run_pointer(runs):
    """How a row's measured column names the runs a figure came from."""
    return f"(run {', '.join(runs)})"


def pointer(measured):
    """The run pointer a measured column holds ("(run ...)"), or None."""
    m = re.search(RUN, measured)
    return m.group(0) if m else None


def _run_problems(where, measured, runs):
    """A row's run pointer against the runs its figure names: the same runs,
    named once; none where the figure names none."""
    named = re.findall(RUN, measured)
    tries = measured.count("(run")
    if not runs:
        return [f"{where}: names a run ({measured!r}), its figure names none"] if tries else []
    if tries != 1 or len(named) != 1:
        return [f"{where}: measured column {measured!r} names no run as (run <sweep>/<run>) once; "
                f"the figure came from {run_pointer(runs)}"]
    if named[0].split(", ") != list(runs):
        return [f"{where}: names the run {named[0]}, the figure came from {', '.join(runs)}"]
    return []


def check(owner, figs, misses, limit=None, path=LIST, target=None):
    """owner: a cell or an assembly; figs: its figures {key: {"value",
    "unit"}} (unit "code": the value is a code, compared exactly); misses:
    the figure keys (without the owner) that miss their target; target:
    figure key -> the target text its row must state (default: '<= X V',
    X the spec's limit by the key's first word, limits(), or `limit`; unit
    "text": the measured column starts with the value's words); a figure
    that names the run it came from ("run") must be named by its row's
    run pointer (run_pointer), a figure that names none by no pointer.
    Returns problems; [] is good."""
    target = target or _limit_target(limits() if limit is None else limit)
    name = Path(path).name
    listed = {r.key: r for r in rows(path) if r.key.startswith(f"{owner}: ")}
    out = []
    for k, r in sorted(listed.items()):
        fk = k[len(owner) + 2:]
        where = f"{name}:{r.line}: {k}"
        if fk not in figs:
            out.append(f"{where}: names no figure the flow measures")
            continue
        f = figs[fk]
        if fk not in misses:
            out.append(f"{where}: met now ({f['value']} {f['unit']}), so the row is stale")
            continue
        if f["unit"] == "code":
            got = (r.measured.split() or [""])[0]
            if got != f["value"]:
                out.append(f"{where}: says {got!r}, the flow measures the code {f['value']!r}")
        elif f["unit"] == "text":
            if r.measured.split()[:len(f["value"].split())] != f["value"].split():
                out.append(f"{where}: says {r.measured!r}, the flow has {f['value']!r}")
        else:
            m = re.match(NUMBER, r.measured)
            if not m or m.group(2) != f["unit"]:
                out.append(f"{where}: measured column {r.measured!r} does not start with a value in {f['unit']}")
            elif not _agrees(float(m.group(1)), f):
                out.append(f"{where}: says {m.group(1)} {m.group(2)}, the flow measures {f['value']} {f['unit']}")
        out += _run_problems(where, r.measured, figures.runs_of(f))
        want = target(fk)
        t, w = (re.match(r"<=\s*" + NUMBER, x or "") for x in (r.target, want))
        if want is None:
            out.append(f"{where}: the spec gives {fk.split()[0]!r} figures no limit")
        elif (r.target != want if not w else
              not t or float(t.group(1)) != float(w.group(1)) or t.group(2) != w.group(2)):
            out.append(f"{where}: target {r.target!r} is not {want!r}")
    out += [f"not met and not in {name}: {key(owner, k)} ({figs[k]['value']} {figs[k]['unit']})"
            for k in sorted(set(misses) - {x[len(owner) + 2:] for x in listed})]
    return out


def unknown_cells(known, path=LIST):
    """Rows whose key names no cell of `known` (the cells with figures)."""
    return [f"{Path(path).name}:{r.line}: {r.key}: no measured cell {r.key.split(':')[0]!r}"
            for r in rows(path) if r.key.split(":")[0] not in known]
