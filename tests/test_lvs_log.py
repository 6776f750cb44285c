"""The kit's run_lvs.py reads its verdict from KLayout's layout log
(<layout>.log in the run folder), which KLayout appends to: a second LVS in
the same folder of a layout of the same name must not read the first one's
'Congratulations! Netlists match.' (frast.signoff.lvs.run removes the old
log first).  A matching layout, then a damaged one under the same name in
the same folder: the second must fail."""
import shutil

import pytest

from frast import build, cells, damage
from frast.signoff import lvs

pytestmark = pytest.mark.signoff

CELL = "frast_pvtbias"


def test_a_mismatch_after_a_match_in_the_same_folder_fails(tmp_path):
    gds = build.signoff_copy(build.build(CELL, out_dir=tmp_path / "layout"), CELL, tmp_path / "flat.gds")
    sch = cells.write_flat(CELL, tmp_path / f"{CELL}.cdl")
    run = tmp_path / "lvs"
    same = tmp_path / "x" / "cell.gds"
    same.parent.mkdir()
    shutil.copyfile(gds, same)
    assert lvs.run(same, sch, CELL, run)[0]
    # VREF and VDD swapped, written under the same name
    damage.swap_labels(gds, CELL, same, "VREF", "VDD", "Metal1")
    assert not lvs.run(same, sch, CELL, run)[0]
