"""The one list holds every deliverable not built, and only those: each
kind of evidence, built and not built, against a planted table and list;
then the project's own table against UNMET.md."""
import shutil
import subprocess
import sys

import pytest

from frast import flow, deliverables, unmet

REPO = deliverables.REPO


@pytest.fixture
def planted(cases, tmp_path):
    """(table, unmet list, root): a copy of the planted case in tmp_path,
    with nothing of frast_cellx built."""
    src = cases / "deliverables"
    table, listed = tmp_path / "table.toml", tmp_path / "UNMET.md"
    shutil.copyfile(src / "table.toml", table)
    shutil.copyfile(src / "unmet.md", listed)
    return table, listed, tmp_path / "root"


def _drop(listed, key):
    listed.write_text("".join(l for l in listed.read_text().splitlines(keepends=True) if f"`{key}`" not in l))


def _add(listed, row):
    listed.write_text(listed.read_text() + row + "\n")


def test_the_planted_list_passes(planted, stages):
    stages("frast_drvstage")
    table, listed, root = planted
    assert deliverables.check(table, listed, root) == []


@pytest.mark.parametrize("key", ["frast_cellx", "three views", "fault: none such", "acceptance: none such"])
def test_a_deliverable_not_built_without_its_row_fails(planted, stages, key):
    stages("frast_drvstage")
    table, listed, root = planted
    _drop(listed, f"build: {key}")
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and got[0].startswith(f"not built and not in UNMET.md: build: {key} ("), got


def test_a_cell_folder_makes_its_row_stale(planted, stages):
    stages("frast_drvstage")
    table, listed, root = planted
    (root / "frast/cells/frast_cellx").mkdir(parents=True)
    assert deliverables.check(table, listed, root) == []       # a folder alone is no cell
    (root / "frast/cells/frast_cellx/cell.py").write_text("")
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and "build: frast_cellx: built now" in got[0] and "stale" in got[0]


def test_a_path_counts_its_matches(planted, stages):
    stages("frast_drvstage")
    table, listed, root = planted
    views = root / "frast/cells/frast_cellx"
    views.mkdir(parents=True)
    for corner in ("typ", "slow"):                    # one short of three: not built
        (views / f"frast_cellx_{corner}.lib").write_text("")
    assert deliverables.check(table, listed, root) == []
    (views / "frast_cellx_fast.lib").write_text("")
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and "build: three views: built now" in got[0]


@pytest.mark.parametrize("key", ["fault: V09 cut", "acceptance: stress"])
def test_a_row_for_a_built_damage_or_figure_is_stale(planted, stages, key):
    stages("frast_drvstage")
    table, listed, root = planted
    _add(listed, f"| `build: {key}` | built | not built | planted |")
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and f"build: {key}: built now" in got[0]


def test_a_row_for_no_deliverable_or_with_other_words_fails(planted, stages):
    stages("frast_drvstage")
    table, listed, root = planted
    _add(listed, "| `build: frast_nosuch` | built | not built | planted |")
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and "no such deliverable" in got[0]
    _drop(listed, "build: frast_nosuch")
    listed.write_text(listed.read_text().replace("| `build: three views` | built | not built |",
                                                 "| `build: three views` | built | 2 of 3 |"))
    got = deliverables.check(table, listed, root)
    assert len(got) == 1 and "must read 'built' and 'not built'" in got[0]


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace('cell = "frast_cellx"', 'cell = "frast_cellx"\npath = "x"'), "names \\['cell', 'path'\\]"),
    (lambda t: t.replace('cell = "frast_cellx"\n', ''), "names no evidence"),
    (lambda t: t.replace("count = 3", "count = 0"), "count must be"),
    (lambda t: t.replace('group = "cell"\n', 'group = "cell"\ncount = 2\n'), "only with a path"),
    (lambda t: t.replace('damage = ["frast_drvstage", "gate_cut", "V09"]', 'damage = ["frast_drvstage", "gate_cut"]'),
     "damage must be 3 strings"),
    (lambda t: t.replace('key = "three views"', 'key = "frast_cellx"'), "listed twice"),
    (lambda t: t.replace('what = "three Liberty files"', 'wat = "three Liberty files"'), "no what"),
    (lambda t: t.replace('[[deliverable]]\nkey = "frast_cellx"', '[[deliverable]\nkey = "frast_cellx"'), "table.toml"),
])
def test_a_malformed_table_is_a_clear_error(planted, edit, why):
    table, _, _ = planted
    table.write_text(edit(table.read_text()))
    with pytest.raises(deliverables.DeliverableError, match=why):
        deliverables.load(table)


def test_no_table_is_a_clear_error(tmp_path):
    with pytest.raises(deliverables.DeliverableError, match="no deliverables table"):
        deliverables.load(tmp_path / "none.toml")


def test_every_deliverable_not_built_is_a_row_and_no_built_one_is(stages):
    """The project's own table against UNMET.md (the named faults read the
    cells' DAMAGE, which needs the kit)."""
    stages("frast_drvstage")
    assert deliverables.check() == [], "\n".join(deliverables.check())


def test_the_mission_deliverables_are_in_the_table():
    """The table names each deliverable the mission lists; a dropped one
    would silently leave the list short."""
    keys = {d.key for d in deliverables.load()}
    assert {"frast_vg2det", "frast_vg1ls", "frast_pdrv_oe", "frast_leakred", "frast_codelogic",
            "frast_mux2", "frast_mux2 Liberty", "frast_rowblock", "frast_txpad", "frast_ring",
            "datasheet", "acceptance: detector codes", "acceptance: data rate",
            "acceptance: slew spread", "acceptance: leakage reduction",
            "fault: mux select and data swapped", "fault: Vg2 contact removed",
            "fault: cascode gate cut from V09", "fault: comparator reference cut",
            "frast_rxschmitt", "frast_biopad", "frast_txpad33"} <= keys


def test_unmet_rows_name_a_known_prefix():
    assert unmet.unknown_cells(flow.unmet_owners()) == []
    assert set(flow.unmet_owners()) >= {"frast_drvstage", "pvt", "ci", deliverables.PREFIX}


@pytest.mark.parametrize("argv,said", [
    (["nosuchcell"], "unknown cell 'nosuchcell'; the cells are frast_casbias, "),
    (["--nosuchoption"], "unknown option '--nosuchoption'; usage: python3 -m frast.flow"),
])
def test_the_main_job_rejects_a_bad_argument_in_one_line(argv, said):
    r = subprocess.run([sys.executable, "-m", "frast.flow", *argv], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stdout == "" and r.stderr.count("\n") == 1 and "Traceback" not in r.stderr
    assert r.stderr.startswith(f"error: {said}")
