"""frast_vg2det's own pieces, planted, no simulation: the floor plan's MIM
exception (a MIM's plates on a rail of its own net), the DC sweep's figures
and gate (VG2 within levels.tolerance of spec.vg2_target over
spec.vg2_sweep()), and its independent deck's log read back.  Every gate
just past its limit on each side, one point of several failing alone, its
input garbled or missing, the worst value in both orders."""
import math

import klayout.db as db
import pytest

from frast import agreement, cells, draw, floorplan, flow, spec
from frast.signoff import dc_deck, dcsweep

CELL = "frast_vg2det"
TOL = 0.1          # levels.tolerance, the mission's number (tests/test_spec.py)


# ---- the floor plan: a MIM's plates on a rail of its own net ------------------

def _mim_cell(tmp_path, y, m5_net="IOVSS", tm1_net="VG2", extra_m5=None, label=True, h=5):
    """A 10 x 10 cell with one 5 x h um MIM at (2, y) inside the cell: its
    Metal5 plate MIM_ENC beyond it, its TopMetal1 plate 0.2 inside it, each
    labelled with its net (label=False: none), and an extra Metal5 box."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("planted")
    draw.rect(c, ly, "prBoundary", db.DBox(0, 0, 10, 10))
    mim = db.DBox(2, y, 7, y + h)
    draw.rect(c, ly, "MIM", mim)
    draw.rect(c, ly, "Metal5", mim.enlarged(0.6, 0.6))
    draw.rect(c, ly, "TopMetal1", mim.enlarged(-0.2, -0.2))
    if label:
        draw.label(c, ly, "Metal5", db.DPoint(mim.left - 0.3, mim.center().y), m5_net)
        draw.label(c, ly, "TopMetal1", mim.center(), tm1_net)
    if extra_m5:
        draw.rect(c, ly, "Metal5", db.DBox(*extra_m5))
    ly.write(str(tmp_path / "planted.gds"))
    return tmp_path / "planted.gds"


def _plates(y):
    """um2 of both plates of _mim_cell's MIM at y."""
    return (5 + 1.2) ** 2 + (5 - 0.4) ** 2


def test_a_mim_on_the_rail_of_its_own_net_is_allowed_and_reported(tmp_path):
    # the lower iovss rail: y 7 to 32.5 on Metal5 and TopMetal1
    gds = _mim_cell(tmp_path, 2)
    assert sum(floorplan.under_rails(gds, "planted", (10, 10)).values()) == pytest.approx(0.0)
    assert floorplan.mim_on_rails(gds, "planted", (10, 10)) == pytest.approx(_plates(2))


def test_a_mim_on_a_rail_of_another_net_counts(tmp_path):
    # the iovdd rail: y 66 to 91.5
    gds = _mim_cell(tmp_path, 2)
    under = floorplan.under_rails(gds, "planted", (10, 70))
    assert under["Metal5"] == pytest.approx(6.2 ** 2) and under["TopMetal1"] == pytest.approx(4.6 ** 2)
    assert floorplan.mim_on_rails(gds, "planted", (10, 70)) == 0.0


def test_one_plate_of_the_rails_net_is_enough(tmp_path):
    # the top plate on the rail's net, the bottom plate on another
    gds = _mim_cell(tmp_path, 2, m5_net="GP3", tm1_net="IOVSS")
    assert sum(floorplan.under_rails(gds, "planted", (10, 10)).values()) == pytest.approx(0.0)


def test_a_metal5_shape_beside_the_mim_under_the_rail_counts(tmp_path):
    # a 1 x 1 um Metal5 box off the MIM's plate, under the same rail
    gds = _mim_cell(tmp_path, 2, extra_m5=(8.5, 1, 9.5, 2))
    under = floorplan.under_rails(gds, "planted", (10, 10))
    assert under["Metal5"] == pytest.approx(1.0) and under["TopMetal1"] == pytest.approx(0.0)
    assert floorplan.mim_on_rails(gds, "planted", (10, 10)) == pytest.approx(_plates(2))


def test_a_plate_just_past_the_mims_enclosure_counts(tmp_path):
    # Metal5 grown 0.01 um past MIM_ENC on one side: that sliver is no plate's
    gds = _mim_cell(tmp_path, 2, extra_m5=(1.39, 1.4, 1.4, 7.6))
    assert floorplan.under_rails(gds, "planted", (10, 10))["Metal5"] == pytest.approx(0.01 * 6.2)


def test_a_mim_in_a_gap_takes_nothing(tmp_path):
    # the gap from y 60 to 66 above the upper iovss rail: a 5 x 4 um MIM,
    # its plate from y 60.5 to 65.7
    gds = _mim_cell(tmp_path, 1, h=4)
    assert sum(floorplan.under_rails(gds, "planted", (10, 60.1)).values()) == pytest.approx(0.0)
    assert floorplan.mim_on_rails(gds, "planted", (10, 60.1)) == pytest.approx(0.0)
    # 0.6 um lower its plate reaches 0.1 um into the iovss rail (its own
    # net's: reported, not under)
    assert floorplan.mim_on_rails(gds, "planted", (10, 59.5)) == pytest.approx(0.1 * 6.2)
    assert sum(floorplan.under_rails(gds, "planted", (10, 59.5)).values()) == pytest.approx(0.0)


def test_an_unlabelled_mim_is_no_exception(tmp_path):
    gds = _mim_cell(tmp_path, 2, label=False)
    assert floorplan.under_rails(gds, "planted", (10, 10))["Metal5"] == pytest.approx(6.2 ** 2)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.under_rails(tmp_path / "none.gds", "planted", (10, 10))
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.mim_on_rails(tmp_path / "garbled.gds", "planted", (10, 10))
    gds = _mim_cell(tmp_path, 2)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.under_rails(gds, "other", (10, 10))


def test_the_cell_is_planned_in_its_band_of_the_slot():
    mod = cells.module(CELL)
    w, h, bands, gap = mod.band()
    assert w == floorplan.slot()[0] and mod.slot_place(w) == (0.0, mod.SLOT_Y)
    # the two lower iovss bands and the gap above them, from the kit's LEF
    assert bands == [(2.0, 27.5), (29.5, 55.0)] and gap == (55.0, 61.0)
    wm, lm, at = mod.mim_params()
    assert len(at) == mod.MIM_COLS * mod.MIM_ROWS and wm <= magic_max() and lm <= magic_max()


def magic_max():
    from frast import magic_devgen
    return magic_devgen.CAP_MAX


# ---- the DC sweep --------------------------------------------------------------

def _run(corner, temp, off=0.0, at=None, currents=(30e-6, 5e-6)):
    """A planted run: VG2 on its target at every point of spec.vg2_sweep(),
    `off` volts off it at VDDIO `at` (every point where None)."""
    mod = cells.module(CELL)
    vdd = spec.value("supply.vdd")
    pts = spec.vg2_sweep()
    lv = [mod.target("VG2", None, x, vdd) + (off if at is None or abs(x - at) < 1e-9 else 0.0) for x in pts]
    r = dcsweep.DcResult(corner, temp, vddio=list(pts), level=lv,
                         currents={"IOVDD": [currents[0]] * len(pts), "VDD": [currents[1]] * len(pts)},
                         run=f"{dcsweep.SWEEP}/{dcsweep.run_name(corner, temp)}")
    return r


KEY = "dc sweep VG2: worst |VG2 - target|"


def test_the_worst_key_is_the_gated_one():
    assert dcsweep.worst_key(cells.module(CELL)) == KEY


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_distance_is_the_largest_in_either_order(order):
    mod = cells.module(CELL)
    runs = [_run("mos_ff", 125, 0.08, at=1.2), _run("mos_ss", -40, -0.03, at=2.64)][::order]
    figs = dcsweep.collect(mod, runs)
    assert figs[KEY] == {"value": 0.08, "unit": "V", "run": "dc_sweep/mos_ff_125C"}


@pytest.mark.parametrize("order", [1, -1])
def test_each_modes_current_is_the_largest_in_its_band_in_either_order(order):
    mod = cells.module(CELL)
    runs = [_run("mos_ff", -40, currents=(44e-6, 5.5e-6)), _run("mos_tt", 27, currents=(30e-6, 4e-6))][::order]
    figs = dcsweep.collect(mod, runs)
    assert figs["dc sweep current IOVDD 2.4V"] == {"value": 44.0, "unit": "uA", "run": "dc_sweep/mos_ff_-40C"}
    assert figs["dc sweep current VDD 1.2V"]["value"] == 5.5


def test_a_current_outside_the_modes_band_is_not_the_modes():
    r = _run("mos_tt", 27)
    i = r.vddio.index(1.8)
    r.currents["IOVDD"][i] = 1.0          # between the bands
    assert dcsweep.run_currents(r, "IOVDD", 2.4) == 30e-6 and dcsweep.run_currents(r, "IOVDD", 1.2) == 30e-6


def _stages(tmp_path, figs):
    st = flow.Stages(CELL, root=tmp_path / "st", unmet_list=tmp_path / "UNMET.md", sweeps="run")
    st.results["figures"] = {"regenerated": figs, "diff": [], "path": None}
    st.results["stress"] = {"misses": []}
    (tmp_path / "UNMET.md").write_text("| key | target | measured | why |\n|---|---|---|---|\n")
    return st


def _met(worst):
    """Every gated figure of the cell just inside, the DC sweep's at worst."""
    mod = cells.module(CELL)
    figs = {k: {"value": 0.0, "unit": u} for k, (_, u) in mod.gates({}).items()}
    for s in mod.HELD:
        for m in spec.value("supply.vddio_modes"):
            figs[f"level VG2 {s} {m:g}V"] = {"value": TOL - 0.01, "unit": "V", "run": "levels/x"}
    figs.update(dcsweep.collect(mod, [_run(c, t) for c, t in dcsweep.points()]))
    figs[KEY]["value"] = worst
    return figs


def test_the_sweep_just_inside_passes(tmp_path):
    assert _stages(tmp_path, _met(TOL - 0.01)).unmet_problems(tmp_path / "UNMET.md") == []


def test_the_sweep_just_past_fails(tmp_path):
    problems = _stages(tmp_path, _met(TOL + 0.01)).unmet_problems(tmp_path / "UNMET.md")
    assert problems == [f"not met and not in UNMET.md: {CELL}: {KEY} (0.11 V)"], problems


@pytest.mark.parametrize("off", [TOL + 0.01, -(TOL + 0.01)])
def test_one_corner_one_point_off_fails_alone(tmp_path, off):
    mod = cells.module(CELL)
    runs = [_run(c, t) for c, t in dcsweep.points()]
    runs[7] = _run(runs[7].corner, runs[7].temp, off, at=1.77)
    figs = {**_met(0.0), **dcsweep.collect(mod, runs)}
    assert figs[KEY]["value"] == pytest.approx(TOL + 0.01) and figs[KEY]["run"] == runs[7].run
    problems = _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md")
    assert problems == [f"not met and not in UNMET.md: {CELL}: {KEY} (0.11 V)"], problems


@pytest.mark.parametrize("value,unit", [(math.nan, "V"), ("0.05", "V"), (0.05, "mV")])
def test_a_garbled_sweep_figure_fails(tmp_path, value, unit):
    figs = _met(0.05)
    figs[KEY] = {"value": value, "unit": unit}
    problems = _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md")
    assert len(problems) == 1 and f"{KEY}: gated at 0.1 V, but its figure is" in problems[0], problems


def test_a_sweep_figure_nothing_measured_fails(tmp_path):
    figs = _met(0.05)
    del figs[KEY]
    assert _stages(tmp_path, figs).unmet_problems(tmp_path / "UNMET.md") == [
        f"{CELL}: {KEY}: gated, but no figure measures it"]


def test_a_run_with_a_missing_point_or_no_number_gives_no_figure():
    mod = cells.module(CELL)
    r = _run("mos_tt", 27)
    wave = {"v(iovdd)": __import__("numpy").array(r.vddio[:-1]), "v(vg2)": __import__("numpy").array(r.level[:-1]),
            "i(viovdd)": -__import__("numpy").array(r.currents["IOVDD"][:-1]),
            "i(vvdd)": -__import__("numpy").array(r.currents["VDD"][:-1])}
    res = dcsweep.read(CELL, wave, dcsweep.DcResult("mos_tt", 27))
    assert res.failures and "not the" in res.failures[0]
    with pytest.raises(dcsweep.SweepError):
        dcsweep.collect(mod, [res])
    np = __import__("numpy")
    wave = {"v(iovdd)": np.array(r.vddio), "v(vg2)": np.array(r.level), "i(viovdd)": np.array(r.currents["IOVDD"]),
            "i(vvdd)": np.array(r.currents["VDD"])}
    wave["v(vg2)"][3] = np.nan
    res = dcsweep.read(CELL, wave, dcsweep.DcResult("mos_tt", 27))
    assert res.failures and "no number" in res.failures[0]
    del wave["i(vvdd)"]
    assert dcsweep.read(CELL, wave, dcsweep.DcResult("mos_tt", 27)).failures
    with pytest.raises(dcsweep.SweepError):
        dcsweep.collect(mod, [])


# ---- its independent deck ---------------------------------------------------------

def test_the_independent_deck_states_the_law_and_the_sweep_anew(tmp_path):
    nl = tmp_path / "x.spice"
    nl.write_text(".SUBCKT frast_vg2det VG2 VDD IOVDD IOVSS\n.ENDS\n")
    text = dc_deck.deck(CELL, nl, "mos_tt", 27)
    assert "BERR err 0 V=abs(v(vg2) - max(0, v(iovdd) - 1.2))" in text
    assert "dc VIOVDD 1.08 2.64 0.01" in text and "meas dc m0 MAX v(err)" in text
    assert len(dc_deck.measures(CELL)) == 1 + 2 * len(spec.value("supply.vddio_modes"))


def _log(tmp_path, text):
    p = tmp_path / "dc_deck.log"
    p.write_text(text)
    return p


def test_the_deck_is_judged_on_its_own_log(tmp_path):
    log = _log(tmp_path, "DCMEASURE m0 0.0735\nDCMEASURE m1 garbled\n")
    assert dc_deck.read(log) == {"m0": 0.0735}
    row = agreement.Row(KEY, 0.0736, 0.0735, "v", log, "m0", "dc")
    assert agreement.disagreement(row) is None
    # just past the resim tolerance (0.02 V) on each side, and a value the log does not hold
    assert agreement.disagreement(agreement.Row(KEY, 0.0735 + 0.021, 0.0735, "v", log, "m0", "dc"))
    assert agreement.disagreement(agreement.Row(KEY, 0.0735 - 0.021, 0.0735, "v", log, "m0", "dc"))
    assert agreement.disagreement(agreement.Row(KEY, 0.0735, 0.0735, "v", log, "m1", "dc"))
    assert agreement.disagreement(agreement.Row(KEY, 0.0735, 0.07, "v", log, "m0", "dc"))
    assert agreement.disagreement(agreement.Row(KEY, 0.0735, 0.0735, "v", tmp_path / "none.log", "m0", "dc"))


# ---- the damages that follow a net labelled on Metal2 alone -----------------------

def _gate_on_spine(tmp_path):
    """A gate (GatPoly with one Cont under a Metal1 bar) whose bar reaches a
    Metal2 spine by a Via1; the net is labelled on the spine alone, beside
    an IOVSS Metal1 rail with another Metal1 strip above it."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("planted")
    draw.rect(c, ly, "prBoundary", db.DBox(0, 0, 10, 10))
    draw.rect(c, ly, "GatPoly", db.DBox(4, 4, 4.5, 6))
    draw.rect(c, ly, "Cont", db.DBox(4.17, 5.5, 4.33, 5.66))
    draw.rect(c, ly, "Metal1", db.DBox(1.0, 5.43, 4.4, 5.73))
    draw.rect(c, ly, "Via1", db.DBox(1.06, 5.485, 1.25, 5.675))
    draw.rect(c, ly, "Metal2", db.DBox(1.0, 1.0, 1.3, 9.0))
    draw.pin(c, ly, "Metal2", db.DBox(1.0, 1.0, 1.3, 9.0), "VG2")
    draw.rect(c, ly, "Metal1", db.DBox(0, 0, 10, 0.3))
    draw.rect(c, ly, "Metal1", db.DBox(2, 0.9, 8, 1.2))
    draw.rect(c, ly, "Via1", db.DBox(1.06, 0.055, 1.25, 0.245))
    draw.rect(c, ly, "Metal2", db.DBox(1.0, 0.0, 1.3, 0.35))
    draw.pin(c, ly, "Metal2", db.DBox(1.0, 0.0, 1.3, 0.35), "IOVSS")
    ly.write(str(tmp_path / "planted.gds"))
    return tmp_path / "planted.gds"


def test_the_contact_damage_follows_a_net_labelled_on_metal2(tmp_path):
    from frast import damage
    out = damage.remove_gate_contact(_gate_on_spine(tmp_path), "planted", tmp_path / "out.gds", "VG2")
    ly = db.Layout()
    ly.read(str(out))
    assert db.Region(ly.cell("planted").shapes(draw.li(ly, "Cont"))).is_empty()
    with pytest.raises(ValueError):
        damage.remove_gate_contact(_gate_on_spine(tmp_path), "planted", tmp_path / "out2.gds", "VDD")


def test_the_spacing_damage_grows_the_lowest_metal1_of_a_net_labelled_on_metal2(tmp_path):
    from frast import damage
    from frast.rules import rule
    out = damage.metal1_spacing(_gate_on_spine(tmp_path), "planted", tmp_path / "out.gds", "IOVSS")
    ly = db.Layout()
    ly.read(str(out))
    m1 = db.Region(ly.cell("planted").shapes(draw.li(ly, "Metal1"))).merged()
    rail = [p.bbox() for p in m1.each() if p.bbox().bottom == 0][0]
    # the rail now reaches 10 nm short of M1.b below the strip above it
    assert (900 - rail.top) * 0.001 == pytest.approx(rule("M1.b") - 0.01)
