"""Project files cite papers by title and section, never by a file name, and
point a user at nothing outside the project; a limit is the specification's.

A user of the library has the project alone: no reference folder beside it.
The file names checked are those of the reference folder where it is there
(CI has it beside the clone) and the shape of the numbered names the papers
once had; none is written here."""
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
REFERENCE = REPO.parent / "shared" / "reference"
NUMBERED = re.compile(r"\b\d{3}_[0-9a-f]{16}\.txt\b")
OUTSIDE = re.compile(r"\.\./shared\b")
# a limit attributed to someone other than the specification
ATTRIBUTED = re.compile(r"\b(the brief|brief's|CEO|reviewer)\b", re.I)


def tracked():
    out = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True).stdout
    return [REPO / p for p in out.decode().split("\0") if p]


def problems(files, paper_names):
    out = []
    for f in files:
        try:
            text = f.read_text()
        except (UnicodeDecodeError, IsADirectoryError, FileNotFoundError):
            continue
        for n, line in enumerate(text.splitlines(), 1):
            where = f"{f.relative_to(REPO) if f.is_relative_to(REPO) else f}:{n}"
            if NUMBERED.search(line) or any(p in line for p in paper_names):
                out.append(f"{where}: cites a paper by its file name")
            if OUTSIDE.search(line):
                out.append(f"{where}: points outside the project")
            if ATTRIBUTED.search(line):
                out.append(f"{where}: attributes something to {ATTRIBUTED.search(line).group(0)!r}")
    return out


def paper_names():
    return sorted(p.name for p in REFERENCE.glob("*.txt")) if REFERENCE.is_dir() else []


def test_no_project_file_cites_a_paper_by_file_name():
    me = Path(__file__).resolve()
    assert problems([f for f in tracked() if f.resolve() != me], paper_names()) == []


@pytest.mark.parametrize("line,why", [
    ("Paper: ../shared/reference/x.txt, Section II-A", "points outside the project"),
    # a numbered name, put together here so this file holds none
    ("# Table I of " + "123_" + "0123456789abcdef" + ".txt", "cites a paper by its file name"),
    ("FWD = 0.3   # the brief's forward-bias limit", "attributes something"),
])
def test_a_planted_citation_is_caught(tmp_path, line, why):
    f = tmp_path / "cell.py"
    f.write_text(f'"""A cell."""\n{line}\n')
    got = problems([f], [])
    assert len(got) == 1 and why in got[0]


def test_a_planted_paper_file_name_is_caught(tmp_path):
    f = tmp_path / "x.cdl"
    f.write_text("* Paper: some-paper-name.txt, Section II-D\n")
    assert problems([f], ["some-paper-name.txt"]) != []
    f.write_text("* Paper: 2×VDD output buffer paper, Section II-D\n")
    assert problems([f], ["some-paper-name.txt"]) == []
