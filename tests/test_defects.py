"""Each defect issue 26 lists is caught by a test: the defect is written as a
patch (tests/cases/defects/*.patch, each headed as a deliberate test bug and
naming the tests that must catch it), applied to a copy of the package in
tmp_path (frast/, tests/, the spec, the deliverables, UNMET.md, reports/;
never the real files), and those tests, run against the copy, must fail;
on the unpatched copy they pass.

The defects: a step's error not kept (a), runner.once taking a fresh lock
per call (b), the switching-point agreement strict at resim_abs_switch in
the independent deck's rows and in the shuffled netlists' comparison (c),
the CI-time rows held to a tolerance written in code (d), the datasheet's
evidence widened to any report with its row dropped (e), `python3 -m
frast.flow --help` an error (f).  Unit-level: no tool runs."""
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
PATCHES = REPO / "tests" / "cases" / "defects"
# the defects the issue lists, each a patch of that name
DEFECTS = ("a_step_error_not_kept", "b_once_fresh_lock", "c_switch_strict_agreement", "c_switch_strict_bench",
           "d_ci_rows_tolerance_in_code", "e_datasheet_any_report", "f_flow_help_is_an_error")
# what a copy holds: the package, the tests and what they read at the repo root
COPY = ("frast", "tests", "reports", "spec.toml", "deliverables.toml", "UNMET.md")
BANNER = "# DELIBERATE TEST BUG - never apply to the product."


def _tests(patch):
    """The tests a patch's header names: each must fail on the defect."""
    head = patch.read_text().split("\ndiff --git ", 1)[0]
    return re.findall(r"^#   (tests/\S+\.py::\w+)$", head, re.M)


def _copy(dst):
    """The package and its tests, copied to dst (no caches, no build tree)."""
    dst.mkdir(parents=True)
    for name in COPY:
        src = REPO / name
        if src.is_dir():
            shutil.copytree(src, dst / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copyfile(src, dst / name)
    return dst


def _pytest(root, tests):
    """The tests run against the copy at root: its own frast (conftest puts
    the copy's root first on sys.path), its own build tree."""
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env.update(FRAST_BUILD=str(root / "build"), PYTHONDONTWRITEBYTECODE="1",
               GIT_CEILING_DIRECTORIES=str(root.parent))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rfE", *tests],
                          cwd=root, env=env, capture_output=True, text=True)


def _digest(paths):
    return {p: hashlib.sha256((REPO / p).read_bytes()).hexdigest() for p in paths}


def test_every_defect_has_its_patch_headed_as_a_deliberate_test_bug():
    found = sorted(p.stem for p in PATCHES.glob("*.patch"))
    assert found == sorted(DEFECTS)
    for name in DEFECTS:
        patch = PATCHES / f"{name}.patch"
        assert patch.read_text().startswith(BANNER + "\n"), f"{patch.name}: its first line must say it is a deliberate test bug"
        tests = _tests(patch)
        assert tests, f"{patch.name} names no test that catches it"
        for t in tests:
            path, _, func = t.partition("::")
            assert re.search(rf"^def {func}\(", (REPO / path).read_text(), re.M), f"{patch.name}: no test {t}"


def test_the_defects_tests_pass_on_the_unpatched_copy(tmp_path):
    tests = sorted({t for name in DEFECTS for t in _tests(PATCHES / f"{name}.patch")})
    r = _pytest(_copy(tmp_path / "copy"), tests)
    assert r.returncode == 0, r.stdout[-4000:] + r.stderr[-2000:]
    assert re.search(r"^\d+ passed", r.stdout.splitlines()[-1]), r.stdout[-2000:]


@pytest.mark.parametrize("name", DEFECTS)
def test_each_defect_planted_in_a_copy_fails_its_tests(tmp_path, name):
    """The patch applies cleanly to the copy (never the real tree: git runs
    in the copy, its paths are the copy's), and every test it names fails
    there, by an assertion (a failure, not an error in collecting or
    setting up)."""
    patch = PATCHES / f"{name}.patch"
    targets = re.findall(r"^\+\+\+ b/(\S+)$", patch.read_text(), re.M)
    before = _digest(targets)
    root = _copy(tmp_path / "copy")
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    applied = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=root, env=env,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} no longer applies to the copy: {applied.stderr}"
    assert all((root / t).read_text() != (REPO / t).read_text() for t in targets), "the patch changed nothing"
    r = _pytest(root, _tests(patch))
    out = r.stdout + r.stderr
    assert r.returncode == 1, f"{name}: the tests did not fail on the defect (exit {r.returncode})\n{out[-4000:]}"
    assert "ERROR" not in r.stdout, out[-4000:]
    for t in _tests(patch):
        assert re.search(rf"^FAILED {re.escape(t)}(\[| |$)", r.stdout, re.M), f"{t} passed with {name}\n{out[-4000:]}"
    assert _digest(targets) == before, "the real files changed"
