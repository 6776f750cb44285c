"""The kit's KLayout LVS (run_lvs.py) of one GDS against a hand-written schematic.

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read
from its summary line, 'Comparison mode: PASS'.  LVS matches nets by
topology; misnamed() then checks that every net the layout names (a pin or
an inner-node label) is paired with the schematic net of that name, since
the benches read devices' terminals by those names.
"""
import sys
from pathlib import Path

import klayout.db as db

from .. import kit, runner

PASS = "Comparison mode: PASS"


def run(gds, schematic, topcell, run_dir, deep=False):
    """Returns (match: bool, Result).  The extracted netlist is
    run_dir/<topcell>_extracted.cir.  deep keeps the hierarchy (an array of
    instances is compared instance by instance)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = kit.path("libs.tech/klayout/tech/lvs/run_lvs.py")
    # KLayout appends to its layout log (<layout>.log) and run_lvs.py reads
    # its verdict from that log: a log left by an earlier run in this folder
    # ("Congratulations! Netlists match.") would make a mismatch now a pass
    (run_dir / f"{Path(gds).stem}.log").unlink(missing_ok=True)
    r = runner.run([sys.executable, deck, f"--layout={Path(gds).resolve()}",
                    f"--netlist={Path(schematic).resolve()}", f"--topcell={topcell}",
                    f"--run_dir={Path(run_dir).resolve()}"] + (["--run_mode=deep"] if deep else []),
                   run_dir, "lvs.log")
    text = r.text()
    if "Comparison mode:" not in text:
        raise runner.ToolFailed(f"LVS gave no verdict (exit {r.returncode}); see {r.log}")
    return PASS in text, r


def misnamed(run_dir, gds):
    """Named layout nets paired with a schematic net of another name: [text].
    run_lvs.py names its database after the layout file."""
    path = Path(run_dir) / f"{Path(gds).stem}.lvsdb"
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(path))
    xref, out = lvsdb.xref(), []
    for cp in xref.each_circuit_pair():
        for n in xref.each_net_pair(cp):
            a, b = n.first(), n.second()
            if a is None or b is None or "$" in a.expanded_name():
                continue
            if a.expanded_name().upper() != b.expanded_name().upper():
                out.append(f"layout net {a.expanded_name()} is the schematic's {b.expanded_name()}")
    return out
