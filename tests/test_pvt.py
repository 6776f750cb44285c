"""The PVT detectors: the derivation, the dual-detector bench on extracted
netlists, its independent re-measure, the damaged reference, the unmet rows,
and every gate's case just past its limit (which must fail) and just inside
(which must pass)."""
import copy
import math
import re

import pytest

from frast import agreement, cells, spec, unmet
from frast.signoff import pex as pexmod
from frast.assemblies.pvt import assembly as signoff
from frast.assemblies.pvt import bench, derive, remeasure

pytestmark = pytest.mark.signoff


# ---- Table I -------------------------------------------------------------

def test_table1_gives_each_corner_its_own_code():
    t = derive.table1()
    assert sorted(t) == sorted(spec.value("pvt.mos_corners"))
    codes = ["".join(str(r[b]) for b in bench.BITS) for r in t.values()]
    assert len(set(codes)) == len(codes)
    # NS and NF (PS and PF) never both: a corner is slow, typical or fast
    assert all(not (r["NS"] and r["NF"]) and not (r["PS"] and r["PF"]) for r in t.values())


def test_detector_classes_follow_table1():
    for side in "np":
        cl = derive.classes(side)
        assert len(cl["typical"]) == 1 and len(cl["slow"]) == 2 and len(cl["fast"]) == 2


# ---- the derivation ---------------------------------------------------------

def test_derivation_table_equals_the_committed_one(det):
    assert det.derivation()["diff"] == [], "\n".join(det.derivation()["diff"])


def test_paper_equation_4_is_reported_empty_for_this_kit(det):
    """(4) needs the typical current at least twice the slow one; this kit's
    corners are far closer, and the table must say so."""
    lo, hi = det.derivation()["table"]["paper"]["C_N1"]
    assert hi < lo


def test_every_capacitor_is_inside_its_range_at_cap_typ(det):
    table = det.derivation()["table"]
    typ = spec.value("pvt.cap_corners")[0]
    for name, c in table["cap"].items():
        lo, hi = c["range"][typ]
        assert lo <= c["mim"] < hi, f"{name}: {c['mim']:.4g} F outside [{lo:.4g}, {hi:.4g})"


def _one_cap_table(C, lo, hi):
    return {"cap": {"C_N1": {"mim": C, "range": {"cap_typ": (lo, hi)}}}}


@pytest.mark.parametrize("where", ["low", "high"])
def test_gate_capacitance_just_outside_its_range_fails(where):
    lo, hi = 900e-15, 1050e-15
    C = lo * 0.99 if where == "low" else hi * 1.01
    assert derive.check(_one_cap_table(C, lo, hi)) != []


@pytest.mark.parametrize("where", ["low", "high"])
def test_gate_capacitance_just_inside_its_range_passes(where):
    lo, hi = 900e-15, 1050e-15
    C = lo * 1.01 if where == "low" else hi * 0.99
    assert derive.check(_one_cap_table(C, lo, hi)) == []


def test_choice_is_the_geometric_middle():
    assert derive.choose(900.0, 1100.0) == pytest.approx(math.sqrt(900 * 1100))
    assert derive.choose(-5.0, 100.0) == 50.0
    with pytest.raises(derive.DerivationError, match="empty"):
        derive.choose(1100.0, 900.0)


def test_mim_side_gives_back_its_capacitance():
    area, peri = 1.5e-15, 40e-18
    w = derive.mim_side(600e-15, area, peri)
    assert area * w * w + 4 * peri * w == pytest.approx(600e-15, rel=1e-3)


def test_a_changed_committed_table_is_caught(det, tmp_path):
    committed = signoff.CAPS.read_text()
    bad = tmp_path / "caps.toml"
    bad.write_text(committed.replace("[cap.C_N1]\nw = ", "[cap.C_N1]\nw = 1"))
    assert signoff.compare_tables(bad, det.derivation()["path"]) != []


def test_schematics_state_the_derived_sizes():
    drawn = signoff.caps(signoff.CAPS)
    assert signoff.schematic_caps() == drawn


# ---- the dual-detector bench ------------------------------------------------

def test_bench_covers_every_corner_temperature_and_start(det):
    """The sweep `make` runs and CI keys: every corner, temperature and
    start; CI simulates the fixed list, the nominal temperature's corners
    from the clock low (those the independent deck re-simulates)."""
    decks = signoff.sweep_decks(det)["bench"]
    assert set(decks) == {bench.folder(p) for p in bench.points()} | {f"{bench.folder(p)} idle" for p in bench.points()}
    got = {(r.corner, r.temp, r.start) for r in det.bench()}
    t = spec.value("pvt.nominal_temperature")
    assert got == {(c, t, bench.START[0]) for c in spec.value("pvt.mos_corners")} == set(signoff.fixed_points())


def test_the_detectors_sweep_keys_equal_the_committed_record(det):
    """Every deck of the bench, the shuffled run and the independent
    re-measure, written anew, hashes to the committed record's keys; the
    figures carry its key; every verdict it holds is a pass."""
    assert det.keys() == [], "\n".join(det.keys())


def test_the_fixed_lists_figures_equal_the_committed_ones(det):
    """Each re-simulated point's codes, crossings, switching points and
    currents within the committed tolerance of the committed figures."""
    m = det.measured()
    assert m["diff"] == [], "\n".join(m["diff"])
    assert len(m["regenerated"]) >= 5 * 3


def test_a_detector_figure_edited_past_its_tolerance_or_a_code_bit_off_fails(det, tmp_path):
    from frast import figures
    committed = figures.read(signoff.FIGURES)
    regen = det.measured()["regenerated"]
    key = next(k for k in regen if k.endswith("frast_ndly crossing"))
    code = next(k for k in regen if k.endswith(": codes"))
    edited = {**committed, key: {**committed[key], "value": round(committed[key]["value"] * 1.0105, 4)}}
    assert [d.split(":")[:2] for d in figures.compare(edited, regen, partial=True)] == [key.split(":")[:2]]
    inside = {**committed, key: {**committed[key], "value": round(committed[key]["value"] * 1.0095, 4)}}
    assert figures.compare(inside, regen, partial=True) == []
    bits = committed[code]["value"]
    flipped = ("1" if bits[0] == "0" else "0") + bits[1:]
    assert figures.compare({**committed, code: {**committed[code], "value": flipped}}, regen, partial=True)


def test_detector_gives_each_corner_its_code_stable_and_thresholds_in_window(det):
    _, missed = signoff.misses(det.derivation()["table"], det.bench())
    bad = []
    for r in det.bench():
        for x in bench.check(r):
            if x.startswith("code ") and "Table I" in x and f"code {r.corner} {r.start}" in missed:
                continue          # an UNMET.md row, checked below
            bad.append(f"{r.corner} {r.temp:g} C ({r.start}): {x}")
    assert bad == [], "\n".join(bad)


def test_five_distinct_codes_at_the_nominal_temperature(det):
    t = spec.value("pvt.nominal_temperature")
    codes = {r.corner: r.codes[-1] for r in det.bench() if r.temp == t and r.start == bench.START[0] and r.codes}
    assert len(codes) == len(spec.value("pvt.mos_corners"))
    assert len(set(codes.values())) == len(codes), codes


def test_independent_remeasure_agrees(det):
    """Judged on each deck's log (frast.agreement), not on a stored verdict:
    the .meas lines over every run's waveforms, and the circuit simulated
    anew at every corner of the nominal temperature."""
    bad = agreement.failures(det.remeasure())
    assert bad == [], "\n".join(bad)


def test_bench_on_shuffled_netlists_agrees_or_has_its_row(det):
    """The bench on the cells' netlists shuffled (a fixed seed) where an
    order stopped ngspice: the same figures, or an UNMET.md row that says
    where it stopped (the one unmet check).  `make` runs it; CI reads its
    verdict in the record."""
    figs, missed = signoff.figures(det)
    key = signoff.order_key()
    assert (key in missed) == bool(det.order())
    assert det.unmet() == [], "\n".join(det.unmet())


# ---- the flip-flops in the decks (no simulation) -----------------------------

def _netlists(tmp_path):
    """Stand-ins for the extracted netlists: each cell's schematic ports and
    a delay cell's labelled inner net VX, all the decks' instance lines read."""
    out = {}
    for cell in signoff.CELLS:
        extra = ["VX"] if cell in bench.DELAY_CELLS.values() else []
        out[cell] = tmp_path / f"{cell}_pex.spice"
        out[cell].write_text(f".subckt {cell} {' '.join(cells.ports(cell) + extra)}\n.ends\n")
    return out


def _ideal_sampling(text):
    """{analog node: (data node, clock, 'Q' or 'Q_N', reset)} of every
    XSPICE d_dff of a deck whose output a dac_bridge writes, followed back
    through its bridges and inverters: a clock 'CLK' or '~CLK', a reset
    '~RSTB' where d_dff's (active high) reset is the kit's RESET_B inverted."""
    models = dict(re.findall(r"^\.model (\S+) (\w+)\(", text, re.M))
    a2d, d2a, inv, ffs = {}, {}, {}, []
    for line in text.splitlines():
        if not line.startswith("A"):
            continue
        toks = [g.split() if g else t for g, t in re.findall(r"\[([^\]]*)\]|(\S+)", line)][1:]
        *ports, model = toks
        kind = models[model]
        if kind == "adc_bridge":
            a2d.update(zip(ports[1], ports[0]))
        elif kind == "dac_bridge":
            d2a.update(zip(ports[1], ports[0]))
        elif kind == "d_inverter":
            inv[ports[1]] = ports[0]
        elif kind == "d_dff":
            ffs.append(ports)
    analog = lambda d: "~" + a2d[inv[d]] if d in inv else a2d[d]
    out = {}
    for node, d in d2a.items():
        for data, clk, _set, reset, q, qn in ffs:
            if d in (q, qn):
                out[node] = (analog(data), analog(clk), "Q" if d == q else "Q_N", analog(reset))
    return out


# the module's polarity (bench.py): NS is Q_N of the flip-flop on VNS, NF is Q
# (VNF), both at the clock's falling edge; PS is Q (VPS), PF is Q_N (VPF), at
# its rising edge; every one reset by RESET_B low
POLARITY = {"NS": ("VNS", "~CLK", "Q_N", "~RSTB"), "NF": ("VNF", "~CLK", "Q", "~RSTB"),
            "PS": ("VPS", "CLK", "Q", "~RSTB"), "PF": ("VPF", "CLK", "Q_N", "~RSTB")}


def test_bench_deck_samples_with_ideal_flipflops_in_the_module_polarity(tmp_path):
    corner = spec.value("pvt.mos_corners")[0]
    text = bench.deck(_netlists(tmp_path), corner, spec.value("pvt.nominal_temperature"), bench.START[0], "w.txt")
    assert _ideal_sampling(text) == POLARITY
    # the bridges switch at VDD/2; no kit flip-flop or inverter is left, the
    # kit's two delay gates still give the delay cells their clock edge
    vdd = spec.value("supply.vdd")
    adc = re.search(r"^\.model \S+ adc_bridge\((.*)\)$", text, re.M).group(1)
    assert f"in_low={vdd / 2:g}" in adc and f"in_high={vdd / 2:g}" in adc
    assert "sg13g2_dfrbp" not in text and "sg13g2_inv" not in text
    gates = re.findall(r"^X\S+ (\S+) (\S+) VDD VSS sg13g2_dlygate4sd3_1$", text, re.M)
    assert gates == [("CLKA", "CLK"), ("CLKD", "CLKA")]
    assert f"tran {spec.value('detector.bench_step'):.3e} " in text


@pytest.mark.parametrize("edit", ["NS on Q", "N on the rising edge", "PF on Q"])
def test_a_deck_with_a_flipflop_wired_otherwise_is_caught(tmp_path, edit):
    corner = spec.value("pvt.mos_corners")[0]
    text = bench.deck(_netlists(tmp_path), corner, spec.value("pvt.nominal_temperature"), bench.START[0], "w.txt")
    old, new = {"NS on Q": ("DRST DQNS DNS ", "DRST DNS DQNS "),
                "N on the rising edge": ("AFNF DVNF DCLKB ", "AFNF DVNF DCLK "),
                "PF on Q": ("DRST DQPF DPF ", "DRST DPF DQPF ")}[edit]
    assert text.count(old) == 1
    assert _ideal_sampling(text.replace(old, new)) != POLARITY


def _kit_instances(text, cell):
    """{instance: {port: node}} of a kit cell's instances in a deck, its
    ports from the kit's own netlist."""
    ports = pexmod.ports(bench.kit_stdcells(), cell)
    return {t[0]: dict(zip(ports, t[1:-1])) for t in (l.split() for l in text.splitlines())
            if t and t[-1] == cell}


def test_independent_deck_has_the_kit_flipflops_on_their_own_supply(tmp_path):
    nets = _netlists(tmp_path)
    corner = spec.value("pvt.mos_corners")[0]
    text = remeasure.deck(nets, corner, spec.value("pvt.nominal_temperature"))
    supply = dict(re.findall(r"^(VSUP|VFF) (\S+) 0 ", text, re.M))
    ffs = _kit_instances(text, "sg13g2_dfrbp_1")
    inverters = _kit_instances(text, "sg13g2_inv_1")
    assert len(ffs) == 4 and len(inverters) == 1
    assert {p["VDD"] for p in [*ffs.values(), *inverters.values()]} == {supply["VFF"]}
    assert supply["VFF"] != supply["VSUP"]
    # VSUP feeds the circuit the bench keeps: the bias, the delay cells and the
    # clock's delay gates, and nothing else
    fed = sorted(t[0] for t in (l.split() for l in text.splitlines())
                 if t and t[0].startswith("X") and supply["VSUP"] in t[1:-1])
    assert fed == sorted(["XBN", "XBP", *bench.DELAY_CELLS, "XG1", "XG2"])
    # the kit's flip-flops in the bench's polarity: NS is Q_N of the one on VNS, ...
    clk = {i["Y"]: "~" + i["A"] for i in inverters.values()}
    found = {}
    for p in ffs.values():
        for pin in ("Q", "Q_N"):
            if p[pin] in POLARITY:
                found[p[pin]] = (p["D"], clk.get(p["CLK"], p["CLK"]), pin, "~" + p["RESET_B"])
    assert found == POLARITY
    # the clocking current of both, the flip-flops' apart; the idle deck's too
    assert re.search(r"^meas tran iavg AVG i\(VSUP\)", text, re.M)
    assert re.search(r"^meas tran iff AVG i\(VFF\)", text, re.M)
    idle = remeasure.idle_deck(nets, corner, spec.value("pvt.nominal_temperature"))
    assert "print i(VSUP) i(VFF)" in idle and re.search(r"^VC CLK 0 0$", idle, re.M)
    assert f"tran {spec.value('detector.step'):.3e} " in text


def test_a_flipflop_on_the_detector_supply_is_caught(tmp_path):
    text = remeasure.deck(_netlists(tmp_path), spec.value("pvt.mos_corners")[0], spec.value("pvt.nominal_temperature"))
    bad = text.replace("RSTB VDDFF VSS sg13g2_dfrbp_1", "RSTB VDD VSS sg13g2_dfrbp_1", 1)
    assert bad != text
    assert len({p["VDD"] for p in _kit_instances(bad, "sg13g2_dfrbp_1").values()}) == 2


def test_independent_deck_reads_the_flipflops_share(tmp_path):
    tran = tmp_path / "remeasure.log"
    tran.write_text("iavg                =  -2.75e-06 from=  1e-05 to=  4e-05\n"
                    "iff                 =  -1.5e-08 from=  1e-05 to=  4e-05\n")
    assert remeasure.read(tran) == {"clocking current": 2.75e-06, "flip-flops clocking current": 1.5e-08}
    idle = tmp_path / "idle.log"
    idle.write_text("No. of Data Rows : 1\ni(vsup) = -4.38e-06\ni(vff) = -2.0e-09\n")
    assert remeasure.read(idle) == {"idle current": 4.38e-06, "flip-flops idle current": 2.0e-09}


def test_comparator_reference_cut_gives_a_wrong_code(det):
    d = det.damage()
    assert d["caught"], f"codes {d['codes']}"


def test_unmet_rows_match_the_misses(det):
    assert det.unmet() == [], "\n".join(det.unmet())


def _run(codes, corner=None, temp=None, threshold=None):
    corner = corner or derive.classes("n")["typical"][0]
    r = bench.Run(corner, spec.value("pvt.nominal_temperature") if temp is None else temp, bench.START[0])
    r.codes = list(codes)
    r.threshold = threshold or {}
    return r


@pytest.mark.parametrize("bit", range(4))
def test_gate_a_code_one_bit_off_fails(bit):
    for corner in spec.value("pvt.mos_corners"):
        good = bench.expected(corner)
        bad = good[:bit] + ("1" if good[bit] == "0" else "0") + good[bit + 1:]
        assert bench.check(_run([good] * 3, corner)) == []          # detector.stable_periods
        assert any("Table I" in x for x in bench.check(_run([bad] * 3, corner)))


def test_gate_a_code_that_changes_between_periods_fails():
    corner = spec.value("pvt.mos_corners")[0]
    good = bench.expected(corner)
    other = bench.expected(spec.value("pvt.mos_corners")[1])
    # detector.stable_periods: 3; the code stable on the last two alone fails
    assert any("not stable" in x for x in bench.check(_run([other] + [good] * 2, corner)))


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_comparator_threshold_just_past_its_window_fails(sign):
    corner = spec.value("pvt.mos_corners")[0]
    code = [bench.expected(corner)] * 3                 # detector.stable_periods
    # detector.threshold_window: 0.02 V either side of the reference
    assert bench.check(_run(code, corner, threshold={"XN1": sign * 0.021})) != []
    assert bench.check(_run(code, corner, threshold={"XN1": sign * 0.019})) == []


def test_gate_an_unmet_row_for_a_met_capacitor_fails(tmp_path):
    """The detector's rows go through the one unmet check (frast.unmet.check)."""
    figs = {"C_N1 at cap_bcs": {"value": 967.2, "unit": "fF"}, "C_P1 at cap_bcs": {"value": 602.0, "unit": "fF"},
            "C_N2 at cap_wcs": {"value": 74.6, "unit": "fF"}}
    missed = ["C_N1 at cap_bcs"]
    chk = lambda m=missed: unmet.check("pvt", figs, m, path=listed, target=signoff.target)
    listed = tmp_path / "UNMET.md"
    listed.write_text("| `pvt: C_N1 at cap_bcs` | inside its range | 967.2 fF (range) | why |\n"
                      "| `pvt: C_P1 at cap_bcs` | inside its range | 602.0 fF (range) | why |\n")
    assert any("C_P1" in p and "stale" in p for p in chk())
    listed.write_text("| `pvt: C_N1 at cap_bcs` | inside its range | 967.2 fF (range) | why |\n")
    assert chk() == []
    # a measured value 1.5 % off (committed_rel 1 %) and one 0.5 % off
    listed.write_text("| `pvt: C_N1 at cap_bcs` | inside its range | 981.7 fF (range) | why |\n")
    assert chk() != []
    listed.write_text("| `pvt: C_N1 at cap_bcs` | inside its range | 972.0 fF (range) | why |\n")
    assert chk() == []
    listed.write_text("| `pvt: C_N1 at cap_bcs` | <= 1.32 V | 967.2 fF (range) | why |\n")
    assert any("target" in p for p in chk())
    listed.write_text("| `pvt: C_N1 at cap_bcs` | inside its range | 967.2 fF (range) | why |\n")
    assert chk(missed + ["C_N2 at cap_wcs"]) != []


def test_gate_an_unmet_code_row_states_the_code_measured(tmp_path):
    figs = {"code mos_ss clock low": {"value": "0110", "unit": "code"}}
    listed = tmp_path / "UNMET.md"
    chk = lambda: unmet.check("pvt", figs, ["code mos_ss clock low"], path=listed, target=signoff.target)
    listed.write_text("| `pvt: code mos_ss clock low` | Table I's code | 0110 (Table I 1010) | why |\n")
    assert chk() == []
    listed.write_text("| `pvt: code mos_ss clock low` | Table I's code | 0111 (Table I 1010) | why |\n")
    assert chk() != []
    listed.write_text("| `pvt: code mos_ss clock low` | inside its range | 0110 (Table I 1010) | why |\n")
    assert chk() != []
