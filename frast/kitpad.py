"""The kit's pad the stage is held against: its timing at the stated load,
read from the kit's own Liberty (liberty-parser reads the format).

rate.reference_pad (sg13g2_IOPadTriOut16mA) at rate.reference_corner
(typ_1p2V_3p3V_25C): the data arc (related pin c2p) to its pad pin, delay
(cell_rise, cell_fall) and 10-90 % transition (the library's slew
thresholds) at the spec's stated load, interpolated linearly in load at the
table's smallest input slew (the stage's own inputs switch in
bench.input_edge, faster than any of the table's).
"""
import functools

import numpy as np

from . import kit, spec


class LibertyError(ValueError):
    pass


def liberty_path():
    return kit.path(f"libs.ref/sg13g2_io/lib/sg13g2_io_{spec.value('rate.reference_corner')}.lib")


@functools.lru_cache(maxsize=None)
def reference(load=None):
    """{'rise': {'delay': s, 'slew': s}, 'fall': {...}} of the reference pad
    at load (F; default load.stated)."""
    from liberty.parser import parse_liberty
    load = spec.value("load.stated") if load is None else load
    path = liberty_path()
    try:
        lib = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"no Liberty at {path}") from None
    name = spec.value("rate.reference_pad")
    cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == name]
    if not cells:
        raise LibertyError(f"{path.name}: no cell {name}")
    # its transitions must be the stage's 10-90 %
    for edge in ("rise", "fall"):
        lo, hi = (float(lib[f"slew_{k}_threshold_pct_{edge}"]) / 100 for k in ("lower", "upper"))
        if (lo, hi) != (spec.value("swing.low"), spec.value("swing.high")):
            raise LibertyError(f"{path.name}: slews measured {lo:.0%}-{hi:.0%}, the stage's "
                               f"{spec.value('swing.low'):.0%}-{spec.value('swing.high'):.0%}")
    t_unit = _unit(lib["time_unit"], "s")
    c_unit = _cap_unit(lib["capacitive_load_unit"])
    arcs = [t for p in cells[0].get_groups("pin") if str(p.args[0]).strip('"') == "pad"
            for t in p.get_groups("timing") if str(t["related_pin"]).strip('"') == "c2p"]
    if not arcs:
        raise LibertyError(f"{path.name}: {name} has no c2p -> pad arc")
    out = {}
    for edge, delay, slew in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
        out[edge] = {what: _at(arcs[0].get_groups(table)[0], load / c_unit) * t_unit
                     for what, table in (("delay", delay), ("slew", slew))}
    return out


def _at(table, load):
    """The table's value at its smallest input slew (index_1) and at load
    (index_2, in the library's unit), linear in load (extrapolated past the
    last index, as a timer does)."""
    loads = np.asarray(table.get_array("index_2")).ravel()
    values = np.asarray(table.get_array("values"))[0]
    i = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    return float(values[i] + (load - loads[i]) * (values[i + 1] - values[i]) / (loads[i + 1] - loads[i]))


def _unit(text, base):
    text = str(text).strip('"')
    scale = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}
    if text not in scale:
        raise LibertyError(f"time_unit {text!r} not understood")
    return scale[text]


def _cap_unit(attr):
    value, unit = attr if isinstance(attr, (list, tuple)) else (1, attr)
    scale = {"pf": 1e-12, "ff": 1e-15}
    unit = str(unit).strip('"').lower()
    if unit not in scale:
        raise LibertyError(f"capacitive_load_unit {attr!r} not understood")
    return float(value) * scale[unit]


if __name__ == "__main__":
    for edge, v in reference().items():
        print(edge, {k: f"{x * 1e12:.1f} ps" for k, x in v.items()})
