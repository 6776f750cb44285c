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
    "supply.tolerance": 0.1,
    "supply.tolerance_points": [["mos_ss", -40], ["mos_ff", 125]],
    "supply.power_up_first": "VDD",
    "supply.power_up_ramps": [10e-9, 10e-6],
    "stress.limit": 1.32,
    "stress.forward_limit": 0.3,
    "swing.high": 0.9,
    "swing.low": 0.1,
    "levels.tolerance": 0.1,
    "vg2.vddio_range": [1.08, 2.64],
    "vg2.sweep_step": 0.01,
    "pvt.mos_corners": ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"],
    "pvt.temperatures": [-40, 27, 125],
    "pvt.nominal_temperature": 27,
    "pvt.timing_corners": ["mos_tt", "mos_ss"],
    "pvt.cap_corners": ["cap_typ", "cap_bcs", "cap_wcs"],
    "load.pad": 100e-15,
    "load.stated": 5e-12,
    "load.pad_own": 0.25e-12,
    "rate.bits_per_s": [400e6, 400e6],
    "rate.reference_pad": "sg13g2_IOPadTriOut16mA",
    "rate.reference_corner": "typ_1p2V_3p3V_25C",
    "detector.clock": 100e3,
    "detector.clock_edge": 1e-9,
    "detector.step": 1e-9,
    "detector.bench_step": 10e-9,
    "detector.periods": 4,
    "detector.stable_periods": 3,
    "detector.vector_steps": 20000,
    "detector.threshold_window": 0.02,
    "tolerance.committed_rel": 0.01,
    "tolerance.committed_abs_s": 0.5e-12,
    "tolerance.committed_abs_v": 0.01,
    "tolerance.committed_abs_j": 1e-15,
    "tolerance.committed_abs_a": 1e-12,
    "tolerance.committed_abs_um2": 0.01,
    "tolerance.resim_rel": 0.05,
    "tolerance.resim_abs_s": 2e-12,
    "tolerance.resim_abs_v": 0.02,
    "tolerance.resim_rel_v": 0.0,
    "tolerance.resim_abs_j": 5e-15,
    "tolerance.resim_abs_a": 5e-12,
    "tolerance.resim_abs_switch": 0.002,
    "tolerance.converge_rel": 0.01,
    "tolerance.converge_abs_v": 0.01,
    "tolerance.converge_rel_v": 0.0,
    "tolerance.converge_abs_s": 1e-12,
    "tolerance.converge_abs_j": 1e-15,
    "tolerance.converge_abs_a": 1e-12,
    "tolerance.converge_rel_peak": 0.02,
    "tolerance.converge_abs_peak": 50e-6,
    "tolerance.settle_v": 0.01,
    "bench.input_edge": 50e-12,
    "bench.step": 10e-12,
    "bench.tmax": 1e-9,
    "bench.trtol": 1,
    "bench.chgtol": 1e-17,
    "bench.hold_steps": 600,
    "bench.lead_steps": 100,
    "bench.bbm_steps": 50,
    "bench.vector_steps": 500,
    "bench.power_up_steps": 2000,
    "bench.power_up_samples": 20,
    "bench.outside_driver_r": 50,
    "bench.outside_driver_edge": 0.5e-9,
    "ci.cores": [2, 8],
    "ci.goal_minutes": [40, 12],
}
REPO = Path(__file__).resolve().parent.parent


def mismatches(path=spec.SPEC):
    """Every difference between the spec file and the mission's copy: a value
    that differs (type included: 27 is not 27.0 here, nor 1 True), a key the
    mission has and the spec lacks, and a key the spec has that the mission
    does not (a number nobody checks)."""
    out = [f"{k}: in the spec, not in the mission's copy" for k in spec.keys(path) if k not in MISSION]
    for k, want in MISSION.items():
        try:
            got = spec.value(k, path)
        except spec.SpecError as e:
            out.append(str(e))
            continue
        if got != want or type(got) is not type(want) or (
                isinstance(got, list) and [type(x) for x in got] != [type(x) for x in want]):
            out.append(f"{k}: spec has {got!r}, the mission {want!r}")
    return out


def test_spec_holds_the_missions_numbers():
    assert mismatches() == []


def test_the_limit_is_vdd_plus_ten_percent():
    assert spec.value("stress.limit") == pytest.approx(1.1 * spec.value("supply.vdd"))


def _edited(tmp_path, old, new):
    text = spec.SPEC.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / f"spec_{abs(hash((old, new)))}.toml"
    p.write_text(text.replace(old, new))
    return p


def test_a_changed_number_is_caught(tmp_path):
    assert mismatches(_edited(tmp_path, "limit = 1.32", "limit = 2.5")) == \
        ["stress.limit: spec has 2.5, the mission 1.32"]
    assert mismatches(_edited(tmp_path, "pad = 100e-15", "pad = 1e-12")) == \
        ["load.pad: spec has 1e-12, the mission 1e-13"]


# one planted change per value the spec holds beyond the limits: each alone
# must be caught (a tolerance, the timing corners, the settle level, the
# detector window and the bench's counts)
@pytest.mark.parametrize("old,new,key", [
    ("committed_rel = 0.01", "committed_rel = 0.02", "tolerance.committed_rel"),
    ("committed_abs_s = 0.5e-12", "committed_abs_s = 1e-12", "tolerance.committed_abs_s"),
    ("committed_abs_v = 0.01", "committed_abs_v = 0.011", "tolerance.committed_abs_v"),
    ("committed_abs_j = 1e-15", "committed_abs_j = 2e-15", "tolerance.committed_abs_j"),
    ("committed_abs_a = 1e-12", "committed_abs_a = 2e-12", "tolerance.committed_abs_a"),
    ("resim_rel = 0.05", "resim_rel = 0.051", "tolerance.resim_rel"),
    ("resim_abs_s = 2e-12", "resim_abs_s = 3e-12", "tolerance.resim_abs_s"),
    ("resim_abs_v = 0.02", "resim_abs_v = 0.021", "tolerance.resim_abs_v"),
    ("resim_rel_v = 0.0", "resim_rel_v = 0.05", "tolerance.resim_rel_v"),
    ("resim_abs_j = 5e-15", "resim_abs_j = 6e-15", "tolerance.resim_abs_j"),
    ("resim_abs_a = 5e-12", "resim_abs_a = 6e-12", "tolerance.resim_abs_a"),
    ("resim_abs_switch = 0.002", "resim_abs_switch = 0.003", "tolerance.resim_abs_switch"),
    ("converge_abs_v = 0.01", "converge_abs_v = 0.02", "tolerance.converge_abs_v"),
    ("converge_rel_peak = 0.02", "converge_rel_peak = 0.03", "tolerance.converge_rel_peak"),
    ("tmax = 1e-9", "tmax = 2e-9", "bench.tmax"),
    ("trtol = 1 ", "trtol = 2 ", "bench.trtol"),
    ("chgtol = 1e-17", "chgtol = 1e-16", "bench.chgtol"),
    ("settle_v = 0.01", "settle_v = 0.02", "tolerance.settle_v"),
    ('timing_corners = ["mos_tt", "mos_ss"]', 'timing_corners = ["mos_tt"]', "pvt.timing_corners"),
    ("nominal_temperature = 27", "nominal_temperature = 25", "pvt.nominal_temperature"),
    ("threshold_window = 0.02", "threshold_window = 0.03", "detector.threshold_window"),
    ("stable_periods = 3", "stable_periods = 2", "detector.stable_periods"),
    ("bench_step = 10e-9", "bench_step = 20e-9", "detector.bench_step"),
    ("hold_steps = 600", "hold_steps = 60", "bench.hold_steps"),
    ("outside_driver_r = 50", "outside_driver_r = 50.0", "bench.outside_driver_r"),
    ("goal_minutes = [40, 12]", "goal_minutes = [40, 13]", "ci.goal_minutes"),
    ("cores = [2, 8]", "cores = [2, 4]", "ci.cores"),
    ("vddio_range = [1.08, 2.64]", "vddio_range = [1.08, 2.4]", "vg2.vddio_range"),
    ("vddio_range = [1.08, 2.64]", "vddio_range = [1.2, 2.64]", "vg2.vddio_range"),
    ("sweep_step = 0.01", "sweep_step = 0.02", "vg2.sweep_step"),
])
def test_each_value_changed_alone_is_caught(tmp_path, old, new, key):
    got = mismatches(_edited(tmp_path, old, new))
    assert len(got) == 1 and got[0].startswith(f"{key}: spec has"), got


def test_a_key_added_or_dropped_is_caught(tmp_path):
    added = _edited(tmp_path, "settle_v = 0.01", "settle_v = 0.01\nsettle_t = 1e-9")
    assert mismatches(added) == ["tolerance.settle_t: in the spec, not in the mission's copy"]
    dropped = _edited(tmp_path, "resim_abs_switch = 0.002", "")
    assert mismatches(dropped) == [f"{dropped.name} has no 'tolerance.resim_abs_switch'"]


def _literals(path):
    """Numbers and corner names written as literals in a Python file."""
    # 0, 0.1, 0.3 and the small tolerances are also everyday geometry (um),
    # and 1e-15, 1e-12, 1e-9 the SI prefixes of every unit: not scanned
    everyday = (0.0, 0.1, 0.3, 0.01, 0.05, 0.002, 1e-15, 1e-12, 1e-9)
    numbers = {v for v in MISSION.values() if isinstance(v, float) and v not in everyday}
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


def test_vg2_target_is_vddio_minus_vdd_and_never_below_zero():
    # the law over the whole range, the 1 x VDD band's top included (no band
    # switch: at VDDIO 1.32 V VG2 is 0.12 V, not 0)
    vdd = spec.value("supply.vdd")
    assert spec.vg2_target(1.08, vdd) == 0.0
    assert spec.vg2_target(1.2, vdd) == 0.0
    assert spec.vg2_target(1.32, vdd) == pytest.approx(0.12)
    assert spec.vg2_target(2.4, vdd) == pytest.approx(1.2)
    assert spec.vg2_target(2.64, vdd) == pytest.approx(1.44)
    assert spec.vg2_target(2.4, 1.32) == pytest.approx(1.08)


def test_vg2_sweep_spans_the_range_in_its_steps(tmp_path):
    pts = spec.vg2_sweep()
    assert pts[0] == 1.08 and pts[-1] == 2.64 and len(pts) == 157
    assert all(abs(b - a - 0.01) < 1e-9 for a, b in zip(pts, pts[1:]))
    with pytest.raises(spec.SpecError, match="does not divide"):
        spec.vg2_sweep(_edited(tmp_path, "sweep_step = 0.01", "sweep_step = 0.07"))
    with pytest.raises(spec.SpecError, match="is empty"):
        spec.vg2_sweep(_edited(tmp_path, "vddio_range = [1.08, 2.64]", "vddio_range = [2.64, 1.08]"))
