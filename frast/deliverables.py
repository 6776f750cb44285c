"""Every deliverable of the mission and whether it is built: deliverables.toml
at the repo root, checked against UNMET.md.

Each deliverable names one piece of evidence (a cell folder, a path, a
declared damage, a committed figure; deliverables.toml says which).  One not
built must be a row of UNMET.md keyed `build: <key>` with target "built" and
measured "not built"; a built one must have no row.  So the list is empty
only when every cell, view, block, acceptance figure and named fault exists,
and every figure is met (frast.unmet checks those rows).

    python3 -m frast.deliverables     prints each deliverable, built or not,
                                      and the problems with UNMET.md
"""
import glob
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, figures, unmet

REPO = Path(__file__).resolve().parent.parent
TABLE = REPO / "deliverables.toml"
PREFIX = "build"                  # the key prefix of a deliverable's UNMET.md row
TARGET, MISSING = "built", "not built"
EVIDENCE = ("cell", "path", "damage", "figure")


class DeliverableError(ValueError):
    pass


@dataclass
class Deliverable:
    key: str
    group: str
    what: str
    evidence: str                 # one of EVIDENCE
    value: object
    count: int = 1

    @property
    def row_key(self):
        return f"{PREFIX}: {self.key}"


def load(path=TABLE):
    """The deliverables, in the table's order; DeliverableError (naming the
    file and entry) on a malformed table."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("deliverable", [])
    except FileNotFoundError:
        raise DeliverableError(f"no deliverables table at {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise DeliverableError(f"{path}: {e}") from None
    out, seen = [], set()
    for n, e in enumerate(entries, 1):
        where = f"{path.name}: deliverable {n} ({e.get('key', 'no key')})"
        missing = [f for f in ("key", "group", "what") if not isinstance(e.get(f), str) or not e[f]]
        if missing:
            raise DeliverableError(f"{where}: no {', '.join(missing)}")
        kinds = [k for k in EVIDENCE if k in e]
        if len(kinds) != 1:
            raise DeliverableError(f"{where}: names {kinds or 'no evidence'}; one of {EVIDENCE}")
        unknown = set(e) - {"key", "group", "what", "count", *EVIDENCE}
        if unknown:
            raise DeliverableError(f"{where}: unknown field(s) {sorted(unknown)}")
        k = kinds[0]
        shape = {"cell": (str, 1), "path": (str, 1), "damage": (list, 3), "figure": (list, 2)}[k]
        v = e[k]
        if not isinstance(v, shape[0]) or (isinstance(v, list) and len(v) != shape[1]) or not v:
            raise DeliverableError(f"{where}: {k} must be {'a string' if shape[0] is str else f'{shape[1]} strings'}")
        count = e.get("count", 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1 or (count != 1 and k != "path"):
            raise DeliverableError(f"{where}: count must be a whole number >= 1, and only with a path")
        if e["key"] in seen:
            raise DeliverableError(f"{where}: the key is listed twice")
        seen.add(e["key"])
        out.append(Deliverable(e["key"], e["group"], e["what"], k, v, count))
    if not out:
        raise DeliverableError(f"{path}: no [[deliverable]]")
    return out


def built(d, root=REPO):
    """(built?, what shows it) for one deliverable."""
    if d.evidence == "cell":
        f = Path("frast/cells") / d.value / "cell.py"
        return (Path(root) / f).is_file(), str(f)
    if d.evidence == "path":
        found = glob.glob(str(Path(root) / d.value))
        return len(found) >= d.count, f"{len(found)} of {d.count} at {d.value}"
    if d.evidence == "damage":
        cell, kind, net = d.value
        if cell not in cells.names():
            return False, f"no cell {cell}"
        declared = getattr(cells.module(cell), "DAMAGE", {}).get(kind)
        names = declared if isinstance(declared, (tuple, list)) else (declared,)
        return net in names, f"{cell}'s DAMAGE[{kind!r}] = {declared!r}"
    cell, prefix = d.value
    f = cells.figures(cell) if cell in cells.names() else None
    keys = figures.read(f) if f and f.is_file() else {}
    return any(k.startswith(prefix) for k in keys), f"{cell}'s figures.json, keys '{prefix}...'"


def check(table=TABLE, path=unmet.LIST, root=REPO):
    """Problems between the deliverables and UNMET.md's `build:` rows; [] is good."""
    name = Path(path).name
    items = load(table)
    rows = {r.key: r for r in unmet.rows(path) if r.key.startswith(f"{PREFIX}: ")}
    known = {d.row_key for d in items}
    out = [f"{name}:{r.line}: {k}: no such deliverable in {Path(table).name}"
           for k, r in rows.items() if k not in known]
    for d in items:
        ok, shown = built(d, root)
        r = rows.get(d.row_key)
        if ok and r:
            out.append(f"{name}:{r.line}: {d.row_key}: built now ({shown}), so the row is stale")
        elif not ok and not r:
            out.append(f"not built and not in {name}: {d.row_key} ({shown})")
        elif r and (r.target != TARGET or r.measured != MISSING):
            out.append(f"{name}:{r.line}: {d.row_key}: target and measured must read "
                       f"'{TARGET}' and '{MISSING}', not {r.target!r} and {r.measured!r}")
    return out


def rows(table=TABLE, root=REPO):
    """The UNMET.md rows the deliverables not built call for, in the table's order."""
    return [f"| `{d.row_key}` | {TARGET} | {MISSING} | {d.group}: {d.what} |"
            for d in load(table) if not built(d, root)[0]]


if __name__ == "__main__":
    try:
        for d in load():
            ok, shown = built(d)
            print(f"{'built' if ok else 'NOT BUILT':9}  {d.key}  ({shown})")
        problems = check()
    except DeliverableError as e:
        sys.exit(f"error: {e}")
    for p in problems:
        print("FAIL", p)
    sys.exit(1 if problems else 0)
