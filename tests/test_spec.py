"""The spec file holds the mission's numbers; this test holds the mission's
own copy of each (written here once) and fails on any difference.  No other
file writes them: the code under frast/ is scanned for them as literals."""
import ast
from pathlib import Path

import pytest

from frast import spec

MISSION = {
    "supply.vdd": 1.2,
    "supply.vddio_modes": [2.4, 1.2],
    "stress.limit": 1.32,
    "stress.forward_limit": 0.3,
    "swing.high": 0.9,
    "swing.low": 0.1,
    "pvt.mos_corners": ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"],
    "pvt.temperatures": [-40, 27, 125],
    "load.pad": 100e-15,
    "detector.clock": 100e3,
    "pvt.cap_corners": ["cap_typ", "cap_bcs", "cap_wcs"],
    "tolerance.committed_rel": 0.01,
    "tolerance.committed_abs_s": 0.5e-12,
    "tolerance.resim_rel": 0.05,
    "tolerance.resim_abs_s": 2e-12,
    "tolerance.resim_abs_v": 0.02,
    "tolerance.committed_abs_v": 0.01,
}
REPO = Path(__file__).resolve().parent.parent


def mismatches(path=spec.SPEC):
    out = []
    for k, want in MISSION.items():
        try:
            got = spec.value(k, path)
        except spec.SpecError as e:
            out.append(str(e))
            continue
        if got != want:
            out.append(f"{k}: spec has {got!r}, the mission {want!r}")
    return out


def test_spec_holds_the_missions_numbers():
    assert mismatches() == []


def test_the_limit_is_vdd_plus_ten_percent():
    assert spec.value("stress.limit") == pytest.approx(1.1 * spec.value("supply.vdd"))


def test_a_changed_number_is_caught(tmp_path):
    limit, load = tmp_path / "limit.toml", tmp_path / "load.toml"
    limit.write_text(spec.SPEC.read_text().replace("limit = 1.32", "limit = 2.5"))
    assert mismatches(limit) == ["stress.limit: spec has 2.5, the mission 1.32"]
    load.write_text(spec.SPEC.read_text().replace("pad = 100e-15", "pad = 1e-12"))
    assert mismatches(load) == ["load.pad: spec has 1e-12, the mission 1e-13"]


def _literals(path):
    """Numbers and corner names written as literals in a Python file."""
    # 0.1, 0.3 and the tolerances are also everyday geometry (um): not scanned
    numbers = {v for v in MISSION.values() if isinstance(v, float) and v not in (0.1, 0.3, 0.01, 0.05)}
    numbers |= {v for k in ("supply.vddio_modes", "pvt.temperatures") for v in MISSION[k]}
    names = set(MISSION["pvt.mos_corners"])
    found = []
    for n in ast.walk(ast.parse(Path(path).read_text())):
        v = None
        if isinstance(n, ast.Constant):
            v = n.value
        elif isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub) and isinstance(n.operand, ast.Constant):
            v = -n.operand.value
        if isinstance(v, (int, float)) and not isinstance(v, bool) and v in numbers:
            found.append(f"{path}:{n.lineno}: {v}")
        elif isinstance(v, str) and any(x in v for x in names):
            found.append(f"{path}:{n.lineno}: {v!r}")
    return found


def test_no_code_repeats_a_mission_number():
    code = [p for p in (REPO / "frast").rglob("*.py") if p.name != "spec.py"]
    assert [x for p in code for x in _literals(p)] == []


def test_the_scan_sees_a_repeated_number(tmp_path):
    p = tmp_path / "cell.py"
    p.write_text("STRESS_LIMIT = 1.32\nCORNER = 'mos_ss'\nT = -40\n")
    assert len(_literals(p)) == 3


def test_spec_errors_are_clear(tmp_path):
    with pytest.raises(spec.SpecError, match="has no 'stress.nolimit'"):
        spec.value("stress.nolimit")
    bad = tmp_path / "spec.toml"
    bad.write_text("[stress\nlimit = 1\n")
    with pytest.raises(spec.SpecError, match="spec.toml"):
        spec.value("stress.limit", bad)
    with pytest.raises(spec.SpecError, match="no spec file"):
        spec.value("stress.limit", tmp_path / "missing.toml")
