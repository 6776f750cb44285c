"""The kit's KLayout DRC (run_drc.py --no_density) on one GDS.

Returns the violations as {rule: count}, read from the report database the
deck writes; an empty dict is clean.  A deck that crashes is an error, never
a pass.
"""
import sys
from pathlib import Path

import klayout.rdb as rdb

from .. import kit, runner


def run(gds, topcell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    deck = kit.path("libs.tech/klayout/tech/drc/run_drc.py")
    r = runner.run([sys.executable, deck, f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
                    f"--run_dir={run_dir.resolve()}", "--no_density"], run_dir, "drc.log")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise runner.ToolFailed(f"DRC wrote no report (exit {r.returncode}); see {r.log}")
    violations = {}
    for rep in reports:
        db = rdb.ReportDatabase("")
        db.load(str(rep))
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).name()
            violations[name] = violations.get(name, 0) + 1
    if r.returncode not in (0, 1) or (r.returncode == 1 and not violations):
        raise runner.ToolFailed(f"DRC exited {r.returncode} with no violation recorded; see {r.log}")
    return violations, r
