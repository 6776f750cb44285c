"""The one list of figures not yet met: UNMET.md at the repo root.

Each row is a markdown table row: | `<cell>: <figure key>` | <= <limit> V |
<measured> V (...) | why |.  The key names a figure the flow measures (a key
of the cell's figures, see figures.py); the target is the spec's limit; the
measured value is the flow's measurement, within the committed tolerance.
A figure that misses its target must have a row; a row whose figure is met
is stale, and a row that names no measured figure, or states another value
or target, is wrong.  No release is cut while the list holds a row.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import figures, spec

LIST = Path(__file__).resolve().parent.parent / "UNMET.md"
PVT = "pvt"          # the key prefix of the PVT detectors' rows (frast/pvt/signoff.py checks them)
NUMBER = r"([-+]?\d+(?:\.\d+)?)\s*(V|ps|pJ)\b"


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


def check(cell, figs, misses, limit=None, path=LIST):
    """figs: the cell's regenerated figures; misses: the figure keys (without
    the cell) that miss their limit; limit: {first word of a key: V}, default
    limits() (a number is the limit of every row).  Returns problems; [] is good."""
    lims = limits() if limit is None else limit
    name = Path(path).name
    listed = {r.key: r for r in rows(path) if r.key.startswith(f"{cell}: ")}
    out = []
    for k, r in sorted(listed.items()):
        fk = k[len(cell) + 2:]
        where = f"{name}:{r.line}: {k}"
        if fk not in figs:
            out.append(f"{where}: names no figure the flow measures")
            continue
        if fk not in misses:
            out.append(f"{where}: met now ({figs[fk]['value']} {figs[fk]['unit']}), so the row is stale")
            continue
        m = re.match(NUMBER, r.measured)
        f = figs[fk]
        if not m or m.group(2) != f["unit"]:
            out.append(f"{where}: measured column {r.measured!r} does not start with a value in {f['unit']}")
        elif not figures.agrees(float(m.group(1)), f["value"], f["unit"]):
            out.append(f"{where}: says {m.group(1)} {m.group(2)}, the flow measures {f['value']} {f['unit']}")
        lim = lims.get(fk.split()[0]) if isinstance(lims, dict) else lims
        t = re.match(r"<=\s*" + NUMBER, r.target)
        if lim is None or not t or float(t.group(1)) != lim or t.group(2) != "V":
            out.append(f"{where}: target {r.target!r} is not the spec's '<= {lim:g} V'"
                       if lim is not None else f"{where}: the spec gives {fk.split()[0]!r} figures no limit")
    out += [f"not met and not in {name}: {key(cell, k)} ({figs[k]['value']} {figs[k]['unit']})"
            for k in sorted(set(misses) - {x[len(cell) + 2:] for x in listed})]
    return out


def unknown_cells(known, path=LIST):
    """Rows whose key names no cell of `known` (the cells with figures)."""
    return [f"{Path(path).name}:{r.line}: {r.key}: no measured cell {r.key.split(':')[0]!r}"
            for r in rows(path) if r.key.split(":")[0] not in known]
