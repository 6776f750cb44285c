"""With PDK_ROOT at a folder without the kit, both the main job and the tests
end with `nokit <path>` and exit non-zero."""
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def _run(args, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run([sys.executable, *args], cwd=REPO, env=env, capture_output=True, text=True)
    lines = (p.stdout + p.stderr).strip().splitlines()
    return p.returncode, lines[-1] if lines else ""


def test_main_job_says_nokit(tmp_path):
    rc, last = _run(["-m", "frast.flow"], tmp_path)
    assert rc != 0
    assert last.endswith(f"nokit {tmp_path}/ihp-sg13g2"), last


def test_tests_say_nokit(tmp_path):
    rc, last = _run(["-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_cells.py",
                     "-k", "drc_clean and not array and frast_drvslice"], tmp_path)
    assert rc != 0
    assert last == f"nokit {tmp_path}/ihp-sg13g2", last
