"""Bad input gets a clear error, never a silent wrong result."""
import subprocess
import sys
from pathlib import Path

import pytest

from frast import cells, magic_devgen
from frast.signoff import lef, pex


@pytest.mark.parametrize("params,msg", [
    ({"w": 0.1}, "below the kit's minimum"),
    ({"l": 0.1}, "below the kit's minimum"),
    ({"nf": 0}, "whole number"),
    ({"nf": 1.5}, "whole number"),
    ({"wdth": 1}, "unknown generator parameter"),
])
def test_device_generator_rejects_bad_parameters(tmp_path, params, msg):
    with pytest.raises(ValueError, match=msg):
        magic_devgen.generate({"d": ("sg13_lv_nmos", params)}, tmp_path)


def test_device_generator_rejects_unknown_device(tmp_path):
    with pytest.raises(ValueError, match="is not one of"):
        magic_devgen.generate({"d": ("sg13_hv_nmos", {})}, tmp_path)


def test_unknown_cell():
    with pytest.raises(ValueError, match="unknown cell"):
        cells.module("frast_nosuchcell")


def test_pex_node_names_that_would_collide():
    with pytest.raises(ValueError, match="both become"):
        pex.sanitise("X1 $1 n1 b c sg13_lv_nmos\n")


CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("lef_*.lef")))
def test_malformed_lef(case):
    with pytest.raises(ValueError):
        lef.read(CASES / case)


def test_lef_that_opendb_cannot_read(tmp_path, stages):
    stages("frast_drvslice")
    with pytest.raises(ValueError, match="OpenDB could not read it"):
        lef.attributes(CASES / "lef_truncated.lef", tmp_path)


STAGE = "frast_drvstage"


def _bad_cell(edit):
    from frast import damage
    return damage.module_copy(STAGE, edit, "bad")


# the planted module is passed, never patched in: the flow's steps run
# beside the tests and read the cells' own modules
def test_held_state_driven_and_held_from_outside(stages):
    """A state that holds PAD from outside while the model drives it."""
    stages(STAGE)
    from frast.signoff import held
    mod = _bad_cell(lambda m: m.HELD.update(PU={**m.HELD["PU"], "PAD": 0}))
    with pytest.raises(held.BenchError, match="the two drivers would fight"):
        held.transitions(STAGE, mod)


def test_held_state_left_floating(stages):
    """A tri-state with nothing holding PAD is no held state."""
    stages(STAGE)
    from frast.signoff import held
    mod = _bad_cell(lambda m: m.HELD.update(Z0={k: v for k, v in m.HELD["Z0"].items() if k != "PAD"}))
    with pytest.raises(held.BenchError, match="needs PAD held from outside"):
        held.transitions(STAGE, mod)


def test_extracted_finger_on_an_unnamed_net(tmp_path, stages):
    stages("frast_drvslice")
    from frast.signoff import held
    net = tmp_path / "x.spice"
    net.write_text(".SUBCKT frast_drvslice IOVDD VG1 VG2 V09 VG4 PAD IOVSS\n"
                   "Xn1 IOVDD VG1 n2 IOVDD sg13_lv_pmos w=1e-06 l=1.3e-07\n.ENDS\n")
    with pytest.raises(held.BenchError, match="label every net"):
        held.finger_map("frast_drvslice", net)


@pytest.mark.parametrize("case,why", [
    ("netlist_unknown_sub.cdl", "unknown subcircuit nosuchcell"),
    ("netlist_port_count.cdl", "gives 3 nets to leaf's 2 ports"),
    ("netlist_missing_include.cdl", "no netlist"),
])
def test_malformed_hierarchical_netlist(case, why):
    from frast import cells
    with pytest.raises(ValueError, match=why):
        cells.flat_netlist("top", CASES / case)


def test_flat_netlist_names_inner_nets_by_instance(tmp_path):
    """An instance's inner nets and devices take its tag; its ports the nets it is given."""
    from frast import cells
    p = tmp_path / "h.cdl"
    p.write_text(".SUBCKT leaf A B\nM1 A B N N sg13_lv_nmos w=1u l=0.13u ng=1\n.ENDS leaf\n"
                 ".SUBCKT top X Y\nX0 X Y leaf\nXq Y X leaf\n.ENDS top\n")
    devs = cells.devices("top", p)
    assert [d[:5] for d in devs] == [["M1_0", "X", "Y", "N_0", "N_0"], ["M1_q", "Y", "X", "N_q", "N_q"]]


# ---- the main job's command line ------------------------------------------------
REPO = Path(__file__).resolve().parent.parent


def _flow(*argv):
    return subprocess.run([sys.executable, "-m", "frast.flow", *argv], cwd=REPO, capture_output=True, text=True)


@pytest.mark.parametrize("argv", [["--help"], ["-h"], ["--recommit", "--help"], ["-h", "frast_drvstage"]])
def test_the_main_job_prints_its_usage_on_help_and_exits_0(argv):
    """--help is asked for, not an error: the usage, the options and the
    known cells and assemblies on stdout, exit 0, nothing run."""
    from frast import assemblies, cells
    r = _flow(*argv)
    assert r.returncode == 0, r.stderr
    assert r.stderr == "" and r.stdout.startswith("usage: python3 -m frast.flow ")
    for word in ("--recommit", "-h, --help", *cells.names(), *assemblies.names()):
        assert word in r.stdout, word
    assert "signed off" not in r.stdout and "nokit" not in r.stdout


@pytest.mark.parametrize("argv", [["--hlep"], ["-x"], ["--help=1"], ["--recommit", "--nosuchoption"]])
def test_the_main_job_still_refuses_an_unknown_option_with_exit_2(argv):
    r = _flow(*argv)
    assert r.returncode == 2
    assert r.stdout == "" and r.stderr.count("\n") == 1 and "Traceback" not in r.stderr
    bad = next(a for a in argv if a != "--recommit")
    assert r.stderr.startswith(f"error: unknown option {bad!r}; usage: python3 -m frast.flow ")

# the damages LVS alone must catch (frast.damage): each raises where it cannot act
def _one_gate(tmp_path, l_um):
    """A GDS cell 'g' with one gate of length l_um (GatPoly across Activ)."""
    import klayout.db as db
    from frast import draw
    ly = draw.new_layout()
    top = ly.create_cell("g")
    draw.rect(top, ly, "Activ", draw.box(0, 0, 3, 0.5))
    draw.rect(top, ly, "GatPoly", draw.box(1, -0.2, 1 + l_um, 0.7))
    out = tmp_path / "g.gds"
    top.write(str(out))
    return out, db


def test_shorter_gate_needs_a_gate(tmp_path):
    from frast import damage, draw
    ly = draw.new_layout()
    top = ly.create_cell("g")
    draw.rect(top, ly, "Metal1", draw.box(0, 0, 1, 1))
    top.write(str(tmp_path / "m.gds"))
    with pytest.raises(ValueError, match="no rectangular gate"):
        damage.shorter_gate(tmp_path / "m.gds", "g", tmp_path / "out.gds")


def test_shorter_gate_never_goes_under_gat_a(tmp_path):
    from frast import damage
    gds, _ = _one_gate(tmp_path, 0.13)
    with pytest.raises(ValueError, match="under Gat.a"):
        damage.shorter_gate(gds, "g", tmp_path / "out.gds")


def test_shorter_gate_moves_one_edge_one_grid_step(tmp_path):
    """A 1 um gate comes out 0.995 um long, its width the same."""
    from frast import damage
    gds, db = _one_gate(tmp_path, 1.0)
    out = damage.shorter_gate(gds, "g", tmp_path / "out.gds")
    ly = db.Layout()
    ly.read(str(out))
    gates, _ = damage._gates(ly, ly.cell("g"))
    assert [(length, b.height(), axis) for length, b, axis in gates] == [(995, 500, "x")]


def test_scaled_length_needs_a_mos_card(tmp_path):
    from frast import damage
    p = tmp_path / "c.cdl"
    p.write_text(".SUBCKT c A B\nC1 A B cap_cmim w=1u l=1u m=1\n.ENDS c\n")
    with pytest.raises(ValueError, match="no MOS card"):
        damage.scaled_length(p, tmp_path / "out.cdl", 1.0)


def test_scaled_length_writes_every_digit(tmp_path):
    from frast import damage
    p = tmp_path / "c.cdl"
    p.write_text(".SUBCKT c A B\nM1 A B B B sg13_lv_nmos w=1u l=0.13u ng=1\n"
                 "M2 A A B B sg13_lv_nmos w=1u l=10u ng=1\n.ENDS c\n")
    out = damage.scaled_length(p, tmp_path / "out.cdl", 1 + damage.LVS_RELATIVE / 2).read_text()
    assert "M2 A A B B sg13_lv_nmos w=1u l=10.000005u ng=1" in out and "l=0.13u" in out


def test_swap_pair_needs_a_signal_and_a_ground():
    from types import SimpleNamespace
    from frast import damage
    with pytest.raises(ValueError, match="no port that is not a supply"):
        damage.swap_pair(SimpleNamespace(__name__="x", SUPPLIES={"VDD": 1.2}), ["A", "VDD"])
    with pytest.raises(ValueError, match="no port that is not a supply"):
        damage.swap_pair(SimpleNamespace(__name__="x", SUPPLIES={"VDD": 1.2, "VSS": 0.0}), ["VDD", "VSS"])
    assert damage.swap_pair(SimpleNamespace(__name__="x", SUPPLIES={"VDD": 1.2, "VSS": 0.0}),
                            ["VDD", "A", "VSS", "B"]) == ("A", "VSS")


def test_swapped_ports_needs_both_ports(tmp_path):
    from frast import cells, damage
    with pytest.raises(ValueError, match="has no ports"):
        damage.swapped_ports(cells.schematic("frast_pvtbias"), "frast_pvtbias", tmp_path / "x.cdl", "VREF", "NONE")
    with pytest.raises(ValueError, match="0 .SUBCKT"):
        damage.swapped_ports(cells.schematic("frast_pvtbias"), "frast_nocell", tmp_path / "x.cdl", "VREF", "VSS")


def test_swapped_ports_changes_the_order_alone(tmp_path):
    """The stage's copy: IN1_a and IOVSS trade places, its subcells still read."""
    from frast import cells, damage
    out = damage.swapped_ports(cells.schematic("frast_drvstage"), "frast_drvstage",
                               tmp_path / "frast_drvstage.cdl", "IN1_a", "IOVSS")
    ports = cells.ports("frast_drvstage")
    i, j = ports.index("IN1_a"), ports.index("IOVSS")
    ports[i], ports[j] = ports[j], ports[i]
    assert cells.ports("frast_drvstage", out) == ports
    assert cells.devices("frast_drvstage", out) == cells.devices("frast_drvstage")


def test_array_netlist_that_names_no_port():
    from frast import build
    assert build.array_ports(["A", "VSS"], ["VSS", "A_0"], 0, "x") == {"A": "A_0", "VSS": "VSS"}
    with pytest.raises(ValueError, match="no net B_1 or B"):
        build.array_ports(["A", "B"], ["A_1", "C"], 1, "x")
    with pytest.raises(ValueError, match="name no port"):
        build.array_ports(["A", "B"], ["A", "B_0", "C"], 0, "x")
