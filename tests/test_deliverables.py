"""The one list holds every deliverable not built, and only those: each
kind of evidence, built and not built, against a planted table and list;
then the project's own table against UNMET.md."""
import re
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


# ---- the table against the mission's own list ------------------------------------

# Each deliverable of the mission and its evidence, as the mission states it
# (written here once, from the mission; deliverables.toml must say the same):
# a widened glob, a dropped or added deliverable, a changed count or a
# changed cell, net or figure fails, naming the deliverable.
MISSION = {
    "frast_vg2det": {"cell": "frast_vg2det"},
    "frast_vg1ls": {"cell": "frast_vg1ls"},
    "frast_pdrv_oe": {"cell": "frast_pdrv_oe"},
    "frast_leakred": {"cell": "frast_leakred"},
    "frast_codelogic": {"path": "frast/blocks/frast_codelogic"},
    "frast_mux2": {"cell": "frast_mux2"},
    "frast_mux2 Liberty": {"path": "frast/cells/frast_mux2/*.lib", "count": 3},
    "frast_rowblock": {"path": "frast/blocks/frast_rowblock"},
    "frast_txpad": {"cell": "frast_txpad"},
    "frast_txpad Liberty": {"path": "frast/cells/frast_txpad/*.lib", "count": 3},
    "frast_ring": {"path": "frast/blocks/frast_ring"},
    "datasheet": {"path": "reports/frast_txpad_datasheet.md"},
    "acceptance: detector codes": {"path": "reports/pvt_detector.md"},
    "acceptance: data rate": {"figure": ["frast_txpad", "data rate"]},
    "acceptance: slew spread": {"figure": ["frast_txpad", "slew spread"]},
    "acceptance: leakage reduction": {"figure": ["frast_txpad", "leakage reduction"]},
    "fault: mux select and data swapped": {"damage": ["frast_mux2", "swap", "S"]},
    "fault: Vg2 contact removed": {"damage": ["frast_vg2det", "contact", "VG2"]},
    "fault: cascode gate cut from V09": {"damage": ["frast_drvstage", "gate_cut", "V09"]},
    "fault: comparator reference cut": {"damage": ["frast_ndly", "inner_cut", "VN"]},
    "frast_rxschmitt": {"cell": "frast_rxschmitt"},
    "frast_biopad": {"cell": "frast_biopad"},
    "frast_txpad33": {"cell": "frast_txpad33"},
}


def _evidence(d):
    """A deliverable's evidence as MISSION writes it (a count only where it is not 1)."""
    return {d.evidence: d.value} | ({"count": d.count} if d.count != 1 else {})


def mismatches(table=deliverables.TABLE):
    """Every difference between the table and the mission's list, each
    naming its deliverable: one the mission has and the table lacks, one
    the table adds, evidence (its kind, value or count) that differs."""
    items = {d.key: d for d in deliverables.load(table)}
    out = [f"{k}: in the table, not in the mission's list" for k in items if k not in MISSION]
    for k, want in MISSION.items():
        if k not in items:
            out.append(f"{k}: in the mission's list, not in the table")
        elif _evidence(items[k]) != want:
            out.append(f"{k}: the table's evidence is {_evidence(items[k])}, the mission's {want}")
    return out


COUNTS = {"two": 2, "three": 3, "four": 4, "five": 5, "six": 6}


def looser_than_its_what(d):
    """Why a deliverable's evidence would count something other than what
    its `what` names as built (None: as strict as it says).  A cell is its
    own folder; a path names the thing it is of (the frast_ cell or block
    its key or its what names first), has no wildcard in its folders, and a
    wildcard only for as many files as the what counts ('three corners':
    count 3), never for one file (a glob for one file takes any match); a
    figure's key prefix and a damage's cell are the what's own words; a
    deliverable of the group cell is shown by its cell.py."""
    what = d.what.lower()
    if d.group == "cell" and d.evidence != "cell":
        return f"a cell shown by {d.evidence} {d.value!r}, not by its cell.py (a folder alone is no cell)"
    if d.evidence == "cell":
        return None if d.value == d.key else f"its cell {d.value!r} is not the deliverable {d.key!r}"
    if d.evidence == "path":
        folder, _, name = d.value.rpartition("/")
        wild = any(c in d.value for c in "*?[")
        if any(c in folder for c in "*?["):
            return f"a wildcard in the folders of {d.value!r}: any cell's or block's files count"
        if wild and d.count == 1:
            return f"{d.value!r} is a glob for one file: any file it matches counts"
        stated = [n for w, n in COUNTS.items() if f" {w} " in f" {what} "]
        if d.count != 1 and stated != [d.count]:
            return f"count {d.count}, the what counts {stated or 'nothing'}"
        own = re.search(r"frast_\w+", d.key) or re.search(r"frast_\w+", d.what)
        if own and own.group(0) not in d.value:
            return f"{d.value!r} does not name {own.group(0)}, whose it is"
        return None
    if d.evidence == "figure":
        prefix = d.value[1].strip().lower()
        return None if prefix and prefix in what else f"its figure prefix {d.value[1]!r} is not the what's"
    cell, _, net = d.value
    return None if cell.lower() in what and net.lower() in what else f"its damage {d.value} is not the what's"


def test_the_deliverables_are_the_missions_with_its_evidence():
    assert mismatches() == [], "\n".join(mismatches())


def test_each_deliverables_evidence_is_as_strict_as_its_what():
    loose = [f"{d.key}: {why}" for d in deliverables.load() if (why := looser_than_its_what(d))]
    assert loose == [], "\n".join(loose)


def _table_edited(tmp_path, old, new):
    text = deliverables.TABLE.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "deliverables.toml"
    p.write_text(text.replace(old, new))
    return p


DATASHEET = '[[deliverable]]\nkey = "datasheet"\ngroup = "view"\n'


# one planted change per kind: each alone must be caught, naming its deliverable
@pytest.mark.parametrize("old,new,key,loose", [
    ('path = "reports/frast_txpad_datasheet.md"', 'path = "reports/frast_*.md"', "datasheet", True),
    ('path = "reports/frast_txpad_datasheet.md"', 'path = "reports/frast_txpad*.md"', "datasheet", True),
    ('path = "reports/frast_txpad_datasheet.md"', 'path = "reports/frast_drvstage.md"', "datasheet", True),
    ('path = "frast/cells/frast_mux2/*.lib"\ncount = 3', 'path = "frast/cells/frast_mux2/*.lib"\ncount = 2',
     "frast_mux2 Liberty", True),
    ('path = "frast/cells/frast_txpad/*.lib"', 'path = "frast/cells/*/*.lib"', "frast_txpad Liberty", True),
    ('cell = "frast_vg2det"', 'cell = "frast_vg2"', "frast_vg2det", True),
    ('cell = "frast_txpad"\n', 'path = "frast/cells/frast_txpad"\n', "frast_txpad", True),
    ('path = "frast/blocks/frast_codelogic"', 'path = "frast/blocks/*"', "frast_codelogic", True),
    ('figure = ["frast_txpad", "slew spread"]', 'figure = ["frast_txpad", "slew"]', "acceptance: slew spread", False),
    ('figure = ["frast_txpad", "data rate"]', 'figure = ["frast_txpad", " "]', "acceptance: data rate", True),
    ('damage = ["frast_vg2det", "contact", "VG2"]', 'damage = ["frast_vg2det", "contact", "VDD"]',
     "fault: Vg2 contact removed", True),
    ('path = "reports/pvt_detector.md"', 'path = "reports/*.md"', "acceptance: detector codes", True),
])
def test_each_evidence_changed_alone_is_caught_naming_its_deliverable(tmp_path, old, new, key, loose):
    table = _table_edited(tmp_path, old, new)
    got = mismatches(table)
    assert len(got) == 1 and got[0].startswith(f"{key}: the table's evidence is "), got
    found = [d.key for d in deliverables.load(table) if looser_than_its_what(d)]
    assert found == ([key] if loose else []), found


def test_a_deliverable_dropped_or_added_is_caught(tmp_path):
    text = deliverables.TABLE.read_text()
    start = text.index(DATASHEET)
    end = text.index("[[deliverable]]", start + 1)
    dropped = tmp_path / "dropped.toml"
    dropped.write_text(text[:start] + text[end:])
    assert mismatches(dropped) == ["datasheet: in the mission's list, not in the table"]
    added = tmp_path / "added.toml"
    added.write_text(text + '\n[[deliverable]]\nkey = "frast_extra"\ngroup = "cell"\nwhat = "planted"\n'
                     'cell = "frast_extra"\n')
    assert mismatches(added) == ["frast_extra: in the table, not in the mission's list"]


def test_no_table_or_a_malformed_one_fails_the_mission_check(tmp_path):
    with pytest.raises(deliverables.DeliverableError, match="no deliverables table"):
        mismatches(tmp_path / "none.toml")
    garbled = tmp_path / "deliverables.toml"
    garbled.write_text(deliverables.TABLE.read_text().replace("[[deliverable]]", "[[deliverable]", 1))
    with pytest.raises(deliverables.DeliverableError, match="deliverables.toml"):
        mismatches(garbled)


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
