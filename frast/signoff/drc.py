"""The kit's KLayout DRC (run_drc.py --no_density) on one GDS.

Returns the violations as {rule: count}, read from the report database the
deck writes; an empty dict is clean.  A deck that crashes is an error, never
a pass.
"""
import sys
from pathlib import Path

import klayout.rdb as rdb

from .. import kit, runner


# KLayout 0.30.8 here, run with the deck's default of one thread per core,
# sometimes segfaults while freeing its deep shape store after the deck has
# finished, and once hung for 14 minutes in the sg13g2_maximal deck.  With one
# thread (--density_thr sets the thread count of every deck, not only
# density's) 8 runs side by side were all clean; and cells run side by side
# anyway.  A run that still crashes is run again, at most ATTEMPTS times in
# all; any other failure is final.
ATTEMPTS = 3
CRASH = "ERROR: Signal number: 11"


def run(gds, topcell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = kit.path("libs.tech/klayout/tech/drc/run_drc.py")
    for attempt in range(1, ATTEMPTS + 1):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        r = runner.run([sys.executable, deck, f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
                        f"--run_dir={run_dir.resolve()}", "--no_density", "--density_thr=1"],
                       run_dir, "drc.log")
        if r.ok or CRASH not in r.text():
            break
        print(f"drc: KLayout crashed in its clean-up ({r.log}); attempt {attempt} of {ATTEMPTS}")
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
