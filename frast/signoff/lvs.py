"""The kit's KLayout LVS (run_lvs.py) of one GDS against a hand-written schematic.

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read
from its summary line, 'Comparison mode: PASS'.
"""
import sys
from pathlib import Path

from .. import kit, runner

PASS = "Comparison mode: PASS"


def run(gds, schematic, topcell, run_dir):
    """Returns (match: bool, Result).  The extracted netlist is
    run_dir/<topcell>_extracted.cir."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = kit.path("libs.tech/klayout/tech/lvs/run_lvs.py")
    r = runner.run([sys.executable, deck, f"--layout={Path(gds).resolve()}",
                    f"--netlist={Path(schematic).resolve()}", f"--topcell={topcell}",
                    f"--run_dir={run_dir.resolve()}"], run_dir, "lvs.log")
    text = r.text()
    if "Comparison mode:" not in text:
        raise runner.ToolFailed(f"LVS gave no verdict (exit {r.returncode}); see {r.log}")
    return PASS in text, r
