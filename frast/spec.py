"""The mission's numbers: spec.toml at the repo root, the one place they are written.

``value("stress.limit")`` returns 1.32.  Every cell module, bench and check
reads its supplies, limits, corners, temperatures, load, clock and
tolerances here; none repeats a number.  From a shell (a Makefile, an SDC
writer): ``python3 -m frast.spec stress.limit``.
"""
import functools
import sys
import tomllib
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "spec.toml"


class SpecError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def load(path=SPEC):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no spec file at {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None


def value(key, path=SPEC):
    """The value at a dotted key, e.g. 'supply.vdd'."""
    node = load(path)
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{Path(path).name} has no {key!r}")
        node = node[part]
    return node


def keys(path=SPEC, node=None, prefix=""):
    """Every dotted key that holds a value."""
    node = load(path) if node is None else node
    out = []
    for k, v in node.items():
        out += keys(path, v, f"{prefix}{k}.") if isinstance(v, dict) else [prefix + k]
    return out


def within(measured, reference, unit, kind="committed", path=SPEC):
    """True if measured is within the spec's tolerance of reference:
    <kind>_rel of it (<kind>_rel_<unit> where the spec gives one), or the
    absolute floor <kind>_abs_<unit> (unit s, v or j)."""
    tol = value("tolerance", path)
    rel = tol.get(f"{kind}_rel_{unit}", value(f"tolerance.{kind}_rel", path))
    floor = value(f"tolerance.{kind}_abs_{unit}", path)
    return abs(measured - reference) <= max(rel * abs(reference), floor)


def vg2_target(vddio, vdd):
    """VG2's target at these supplies, the spec's [vg2] law: max(0, VDDIO - VDD)."""
    return max(0.0, vddio - vdd)


def vg2_sweep(path=SPEC):
    """The VDDIO levels (V) of VG2's DC sweep: vg2.vddio_range from its
    first value to its last in steps of vg2.sweep_step, both ends included."""
    lo, hi = value("vg2.vddio_range", path)
    step = value("vg2.sweep_step", path)
    if not (step > 0 and hi > lo):
        raise SpecError(f"vg2: the range {lo}..{hi} V in steps of {step} V is empty")
    n = round((hi - lo) / step)
    if abs(lo + n * step - hi) > 1e-9:
        raise SpecError(f"vg2: {step} V does not divide the range {lo}..{hi} V")
    return [round(lo + i * step, 6) for i in range(n + 1)]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m frast.spec <dotted.key>")
    try:
        print(value(sys.argv[1]))
    except SpecError as e:
        sys.exit(f"error: {e}")
