"""Extraction is reproducible: kpex writes the same circuit with its
elements in another order and its inner nets under other names from one
run to the next; the project writes it in one canonical order
(pex.canonical), so two extractions of one layout give the same bytes.  The benches' side (they
converge whatever the order) is the order stages' (test_cells.py,
test_pvt.py)."""
import pytest

from frast.signoff import pex



@pytest.fixture
def chain(cases, tmp_path):
    """The planted netlist in kpex's form (tests/cases/pex_chain.spice)."""
    return cases / "pex_chain.spice"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_a_shuffled_netlist_has_the_same_canonical_netlist(chain, tmp_path, seed):
    shuffled = pex.shuffled(chain, seed, tmp_path / "s.spice")
    assert shuffled.read_text() != chain.read_text()
    assert pex.canonical(shuffled.read_text()) == pex.canonical(chain.read_text())


def test_shuffling_is_fixed_by_its_seed(chain, tmp_path):
    one, two = (pex.shuffled(chain, 5, tmp_path / f"{k}.spice").read_text() for k in "xy")
    assert one == two


def test_an_extracted_cell_shuffled_has_the_same_canonical_netlist(stages, tmp_path):
    nl = stages("frast_pdly2").pex()
    shuffled = pex.shuffled(nl, 9, tmp_path / "s.spice")
    assert pex.canonical(shuffled.read_text()) == nl.read_text()


def test_drain_and_source_swapped_is_the_same_circuit():
    a = ".SUBCKT c A B G VSS\nX1 A G B VSS sg13_lv_nmos w=1e-06 l=1.3e-07\nC1 A n3 1f\nC2 n3 VSS 2f\n.ENDS c\n"
    b = ".SUBCKT c A B G VSS\nX7 B G A VSS sg13_lv_nmos w=1e-06 l=1.3e-07\nC9 VSS n5 2f\nC4 n5 A 1f\n.ENDS c\n"
    assert pex.canonical(a) == pex.canonical(b)


def test_another_circuit_is_another_canonical_netlist():
    """A capacitor moved to another net is not hidden by the renaming."""
    a = ".SUBCKT c A B VSS\nC1 A n3 1f\nC2 n3 VSS 2f\nC3 B VSS 1f\n.ENDS c\n"
    b = ".SUBCKT c A B VSS\nC1 A n3 1f\nC2 n3 VSS 2f\nC3 A VSS 1f\n.ENDS c\n"
    assert pex.canonical(a) != pex.canonical(b)


def test_the_date_line_is_dropped():
    text = "*** Date: 2026-12-17 09:25:18\n.SUBCKT c A VSS\nC1 A VSS 1f\n.ENDS c\n"
    assert "Date" not in pex.canonical(text)


@pytest.mark.parametrize("text,problem", [
    ("C1 A B 1f\n", "one .SUBCKT"),
    (".SUBCKT c A\nC1 A 0 1f\n.ENDS c\n.SUBCKT d A\n.ENDS d\n", "one .SUBCKT"),
    (".SUBCKT c A B\nR1 A B 1k\n.ENDS c\n", "only X and C"),
])
def test_a_malformed_netlist_is_refused(text, problem):
    with pytest.raises(pex.NetlistError, match=problem):
        pex.canonical(text, "planted")


def test_two_extractions_of_one_layout_give_the_same_bytes(stages, tmp_path):
    st = stages("frast_pdly2")
    again, _ = pex.run(st.signoff_gds(), st.flat_schematic(), st.cell, tmp_path)
    assert again.read_bytes() == st.pex().read_bytes()


def test_drain_and_source_swapped_take_their_areas_with_them():
    """D and S put in name order carry their areas and perimeters along."""
    a = (".SUBCKT c A B G VSS\nX1 A G B VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06\n"
         ".ENDS c\n")
    b = (".SUBCKT c A B G VSS\nX1 B G A VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=2e-13 ad=1e-13 ps=2e-06 pd=1e-06\n"
         ".ENDS c\n")
    assert pex.canonical(a) == pex.canonical(b)
    # the same nets with the areas the other way round are another circuit
    c = a.replace("as=1e-13 ad=2e-13", "as=2e-13 ad=1e-13")
    assert pex.canonical(a) != pex.canonical(c)


def test_identical_fingers_are_one_element_with_their_count():
    f = "G B VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1e-13 ad=1e-13 ps=1e-06 pd=1e-06"
    text = (".SUBCKT c A B G VSS\n"
            f"X1 A {f}\nX2 B G A VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1e-13 ad=1e-13 ps=1e-06 pd=1e-06\n"
            f"X3 A {f.replace('as=1e-13', 'as=3e-13')}\nC1 A VSS 1f\n.ENDS c\n")
    out = pex.merged(text)
    fingers = [l for l in out.splitlines() if l.startswith("X")]
    # X1 and X2 are one finger twice (D and S the other way round); X3's source is larger
    assert len(fingers) == 2
    assert sum(l.endswith(" m=2") for l in fingers) == 1
    assert pex.merged(out) == out                      # merging a merged netlist changes nothing
