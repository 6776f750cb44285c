"""Sweep records (frast.record): each sweep's committed figures tied to its
inputs by one key, and the fixed list CI simulates instead of the sweeps.

The key must change with a deck changed by one character, a changed model
file and a changed simulator version; two clean builds give the same key; a
committed figure edited just past its tolerance fails, just inside passes;
a figure naming a run that is not in its sweep fails; a missing or garbled
key fails.  Grouped runs (one ngspice process for the runs that share a
start state) give the same figures as the runs alone."""
import copy
import dataclasses
import json
import os
import shutil

import pytest

from frast import figures, flow, kit, record, spec
from frast.signoff import held

STAGE = "frast_drvstage"


def _deck(line=""):
    models = kit.path("libs.tech/ngspice/models/cornerMOSlv.lib")
    return (f"* a bench\n.lib {models} mos_tt\nV1 a 0 1.2\nR1 a 0 1k{line}\n.control\n"
            f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}\ntran 1e-11 1e-9 0 1e-9\n"
            "quit\n.endc\n.end\n")


def test_a_deck_changed_by_one_character_changes_the_key():
    a = record.sweep({"g1": _deck(), "g2": _deck("\nR2 a 0 2k")})
    b = record.sweep({"g1": _deck(), "g2": _deck("\nR2 a 0 3k")})
    assert a["key"] != b["key"]
    assert record.differences({"held": a}, {"held": b}) == [
        f"sweep held: key differs: deck g2 differs; {record.COMMAND}"]
    # the same decks: the same key, nothing to say
    assert record.sweep({"g1": _deck(), "g2": _deck("\nR2 a 0 2k")}) == a
    assert record.differences({"held": a}, {"held": a}) == []


def test_the_key_names_no_machine_path_and_knows_the_models_it_reads():
    s = record.sweep({"g1": _deck()})
    assert set(s["files"]) == {"$KIT/libs.tech/ngspice/models/cornerMOSlv.lib",
                               "$KIT/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                               "$KIT/libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
                               "$KIT/libs.tech/ngspice/osdi/psp103.osdi"}
    with pytest.raises(record.RecordError, match="outside the kit"):
        record.digest(f".include {shutil.which('ngspice')}\n")


def test_a_changed_model_file_changes_the_key(tmp_path, monkeypatch):
    """The same deck text, read from a kit whose model parameters file
    differs by one line: the kit files' hashes enter the key."""
    base = record.sweep({"g1": _deck()})
    real = kit.root()
    fake = tmp_path / "pdk" / kit.KIT_NAME
    models = "libs.tech/ngspice/models"
    for top in real.iterdir():
        if top.name != "libs.tech":
            (fake / top.name).parent.mkdir(parents=True, exist_ok=True)
            (fake / top.name).symlink_to(top)
    for sub in (real / "libs.tech").iterdir():
        if sub.name != "ngspice":
            (fake / "libs.tech" / sub.name).parent.mkdir(parents=True, exist_ok=True)
            (fake / "libs.tech" / sub.name).symlink_to(sub)
    shutil.copytree(real / "libs.tech/ngspice", fake / "libs.tech/ngspice", symlinks=True)
    parm = fake / models / "sg13g2_moslv_parm.lib"
    parm.write_text(parm.read_text() + "* one line more\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    changed = record.sweep({"g1": _deck()})
    assert changed["decks"] == base["decks"]          # the text, machine paths removed, is the same
    assert changed["key"] != base["key"]
    assert record.differences({"held": base}, {"held": changed}) == [
        f"sweep held: key differs: the kit file $KIT/{models}/sg13g2_moslv_parm.lib differs; {record.COMMAND}"]


def test_a_changed_simulator_version_changes_the_key(monkeypatch):
    base = record.sweep({"g1": _deck()})
    monkeypatch.setattr(record, "simulator", lambda: "ngspice-46 : Circuit level simulation program")
    other = record.sweep({"g1": _deck()})
    assert other["key"] != base["key"]
    assert "the simulator is 'ngspice-46" in record.differences({"held": base}, {"held": other})[0]


def _stage_record(tmp_path, sweeps, verdicts=None):
    p = tmp_path / "record.json"
    record.write(sweeps, verdicts or {}, p)
    return p


def test_a_missing_or_garbled_record_or_key_fails(tmp_path):
    sweeps = {"held": record.sweep({"g1": _deck()})}
    good = _stage_record(tmp_path, sweeps)
    assert record.read(good)["key"] == record.key(sweeps)
    with pytest.raises(record.RecordError, match="no committed"):
        record.read(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text(good.read_text()[:-20])
    with pytest.raises(record.RecordError, match="not JSON"):
        record.read(bad)
    data = json.loads(good.read_text())
    data["sweeps"]["held"]["key"] = "0" * 64            # a sweep's key edited: the record's key no longer its own
    bad.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="garbled"):
        record.read(bad)
    figs = tmp_path / "figures.json"
    figures.write({"a": figures.figure(1.0, "V", "held/x", ("stress", "M1", "DS"))}, figs, None)
    with pytest.raises(ValueError, match="key"):
        figures.read_key(figs)
    figures.write({"a": figures.figure(1.0, "V", "held/x")}, figs, "abc")
    with pytest.raises(ValueError, match="key"):
        figures.read_key(figs)


# ---- on the stage's own sweeps and fixed list -------------------------------

@pytest.fixture(scope="module")
def hst(stages):
    return stages(STAGE)


@pytest.mark.signoff
def test_the_stages_keys_fail_with_a_missing_record_or_a_figures_key_of_another(hst, tmp_path):
    # nothing simulated: the same object's decks against copies of its record
    v = flow.Stages(STAGE, root=tmp_path / "v", sweeps="check")
    v.results.update({k: hst.results[k] if k in hst.results else getattr(hst, k)()
                      for k in ("pex", "plans", "order_plan")})
    v.reference = hst.reference_figures()
    v.record_path = tmp_path / "none.json"
    assert v.keys() and v.keys()[0].startswith(f"no committed none.json at {v.record_path}")
    w = flow.Stages(STAGE, root=tmp_path / "w", sweeps="check")
    w.results.update({k: v.results[k] for k in ("pex", "plans", "order_plan")})
    w.reference = v.reference
    figs = tmp_path / "figures.json"
    figures.write(hst.reference_figures(), figs, "f" * 64)
    w.figures_path = figs
    assert any("carries another key" in x for x in w.keys())


def _copy(hst, tmp_path, reference):
    """A Stages object of the stage holding hst's simulations, judged
    against another reference (nothing simulated again)."""
    v = flow.Stages(STAGE, root=tmp_path / "copy", sweeps="check", reference=reference)
    for k in ("pex", "layout", "plans", *hst.plans()):
        v.results[k] = getattr(hst, k)()
    return v


@pytest.mark.signoff
@pytest.mark.parametrize("inside", [False, True])
@pytest.mark.parametrize("kind", ["stress", "forward"])
def test_a_committed_worst_figure_edited_just_past_its_tolerance_fails(hst, tmp_path, kind, inside):
    ref = copy.deepcopy(hst.reference_figures())
    key = next(k for k in hst.worst_keys(ref) if k.startswith(kind + " "))
    # the committed tolerance: committed_rel of the value, or the volts' floor
    tol = max(spec.value("tolerance.committed_rel") * abs(ref[key]["value"]), spec.value("tolerance.committed_abs_v"))
    ref[key]["value"] = round(ref[key]["value"] + (0.9 if inside else 1.1) * tol, 4)
    # what the edit adds to the differences the committed figures have (none, after `make`)
    diff = set(_copy(hst, tmp_path, ref).figures()["diff"]) - set(hst.figures()["diff"])
    assert [d.split(":")[0] for d in diff] == ([] if inside else [key])


@pytest.mark.signoff
def test_a_figure_naming_a_run_that_is_not_in_its_sweep_fails(hst, tmp_path):
    ref = copy.deepcopy(hst.reference_figures())
    key = next(k for k in hst.worst_keys(ref) if k.startswith("stress "))
    ref[key]["run"] = "held/2.4V_mos_tt_27C_PU-nowhere"
    diff = _copy(hst, tmp_path, ref).figures()["diff"]
    assert f"{key}: names the run held/2.4V_mos_tt_27C_PU-nowhere, which is not a run of its sweep" in diff


@pytest.mark.signoff
def test_grouped_runs_give_the_figures_of_the_runs_alone(hst, tmp_path):
    """The fixed list's largest group (runs sharing a start state, a PVT
    point and the netlist, one ngspice process), each of its runs again
    alone: every figure the same, bit for bit."""
    fixed = hst.fixed("held")
    group = max(held.groups(fixed).values(), key=len)
    assert len(group) >= 2, "no group of two runs in the fixed list"
    together = {r.run: r for r in hst.held() if r.run in {p.run for p in group}}
    alone = held.execute([dataclasses.replace(p, group=p.name) for p in group], tmp_path / "alone")
    for r in alone:
        t = together[r.run]
        for what in ("stress", "forward", "delay", "slew", "energy", "peak", "leakage", "currents", "failures"):
            assert getattr(r, what) == getattr(t, what), f"{r.run}: {what}"


@pytest.mark.signoff
def test_two_clean_builds_give_the_same_key(hst):
    """The widths-unchanged damage control is a second clean build of the
    stage (its own layout and decks, from a copy of the cell file): its
    flat layout and schematic are the stage's bytes, so its extraction is
    the stage's (Stages.pex; two kpex runs on one layout give one netlist:
    test_pex_order, and CI's keys hold every extraction to `make`'s), and
    its record equals the stage's, key for key."""
    hst.damages()
    same = hst.copies["same"]
    assert same.signoff_gds().read_bytes() == hst.signoff_gds().read_bytes()
    assert same.flat_schematic().read_bytes() == hst.flat_schematic().read_bytes()
    assert same.record() == hst.record()
