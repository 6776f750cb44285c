"""The one list of figures not yet met: UNMET.md at the repo root.

Each row is a markdown table row whose first cell is its key, e.g.
`frast_drvslice: stress MN2 DB`.  A figure that misses its target must have
a row; a row whose figure is now met is stale and must go (so the list stays
true).  No release is cut while the list holds a row.
"""
import re
from pathlib import Path

LIST = Path(__file__).resolve().parent.parent / "UNMET.md"


def keys(path=LIST):
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\|\s*`([^`]+)`\s*\|", line)
        if m:
            out.append(m.group(1))
    return out


def key(cell, *what):
    return f"{cell}: " + " ".join(what)


def reconcile(cell, prefix, missed, path=LIST):
    """missed: keys (under `cell: prefix`) whose figure is not met now.
    Returns problems: a miss with no row, or a row that is met now."""
    listed = {k for k in keys(path) if k.startswith(key(cell, prefix))}
    missed = set(missed)
    return ([f"not met and not in {Path(path).name}: {k}" for k in sorted(missed - listed)] +
            [f"met now, so its row in {Path(path).name} is stale: {k}" for k in sorted(listed - missed)])
