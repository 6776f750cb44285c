"""The re-measure agreement is judged on the independent deck's own log.

Planted cases, rows built by hand over small logs written here in ngspice's
own format (no simulation): a re-measure that stores the bench's value while
its deck's log says another fails; a row with no deck output, or whose log
lacks its measure, fails; a value in the log just past the resim tolerance
on either side fails and just inside passes, for the held-state cells' rows
(a time, a voltage, a current, an energy) and the PVT detector's (a time, a
switching point, a current, a code)."""
import math
from types import SimpleNamespace

import pytest

from frast import agreement, flow, spec
from frast.assemblies.pvt import remeasure as detector_deck

T = 1 / spec.value("detector.clock")
PERIODS = spec.value("detector.periods")
VDD = spec.value("supply.vdd")
CODE = "0110"
INSTANCES = [name for name, *_ in detector_deck.DETECTOR]


# the mission's resim tolerances, written here (tests/test_spec.py holds the
# spec to them), never read back from the spec the gate reads:
# (relative, floor) per unit; a switching point by its floor alone
RESIM = {"s": (0.05, 2e-12), "v": (0.0, 0.02), "a": (0.05, 5e-12), "j": (0.05, 5e-15),
         "switch": (0.0, 0.002)}


def _tolerance(bench, unit):
    """The resim tolerance around bench."""
    rel, floor = RESIM[unit]
    return max(rel * abs(bench), floor)


# ---- the held-state cells' deck: `REMEASURE <measure> <value>` echo lines ------

def _held_log(path, values):
    """A deck log as ngspice writes it: an echo line per measure, an empty
    echo where the measure could not be evaluated (None)."""
    lines = ["Note: No compatibility mode selected!", "", "No. of Data Rows : 1200", ""]
    lines += [f"REMEASURE m{k} {'' if v is None else repr(v)}" for k, v in enumerate(values)]
    path.write_text("\n".join(lines + ["ngspice-45 done", ""]))
    return path


def _held_row(log, bench, independent, unit="s", measure="m0"):
    return agreement.Row(f"delay A>B 2.4V mos_tt 27C ({unit})", bench, independent, unit, log, measure, "held")


# (unit, bench value): a delay, a delay under the time floor, a stress
# maximum, a bias current, a leakage under the current floor, an energy
HELD = [("s", 600e-12), ("s", 10e-12), ("v", 1.30), ("a", 7.7e-6), ("a", 1e-12), ("j", 2e-12)]


def test_held_row_storing_the_bench_value_while_its_log_says_another_fails(tmp_path):
    bench = 600e-12
    far = _held_log(tmp_path / "far.log", [2 * bench])
    near = _held_log(tmp_path / "near.log", [bench * 1.001])
    assert agreement.disagreement(_held_row(far, bench, bench))
    # even where the log's own value would agree: the stored one is not the deck's
    assert agreement.disagreement(_held_row(near, bench, bench))
    assert agreement.disagreement(_held_row(near, bench, bench * 1.001)) is None


def test_held_row_without_deck_output_fails(tmp_path):
    bench = 600e-12
    assert agreement.disagreement(_held_row(None, bench, bench))
    assert agreement.disagreement(_held_row(tmp_path / "never_ran.log", bench, bench))
    log = _held_log(tmp_path / "remeasure.log", [bench, None])
    # the log lacks the measure, or ngspice could not evaluate it
    assert agreement.disagreement(_held_row(log, bench, bench, measure="m2"))
    assert agreement.disagreement(_held_row(log, bench, bench, measure="m1"))
    with pytest.raises(agreement.NotInDeck):
        agreement.read_back(_held_row(log, bench, bench, measure="m2"))


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("unit,bench", HELD, ids=[f"{u}-{b:g}" for u, b in HELD])
def test_held_row_just_past_the_tolerance_fails_just_inside_passes(tmp_path, unit, bench, side):
    tol = _tolerance(bench, unit)
    past, inside = bench + side * 1.01 * tol, bench + side * 0.99 * tol
    log = _held_log(tmp_path / "remeasure.log", [past, inside])
    assert agreement.disagreement(_held_row(log, bench, past, unit, "m0"))
    assert agreement.disagreement(_held_row(log, bench, inside, unit, "m1")) is None


def test_flow_failures_read_the_decks_log(tmp_path):
    """Stages.failures() names a row that carries the bench's value over a
    log that says another."""
    bench = 600e-12
    rows = [_held_row(_held_log(tmp_path / "remeasure.log", [2 * bench]), bench, bench)]
    out = flow.Stages.failures(SimpleNamespace(results={"remeasure": rows}))
    assert len(out) == 1 and out[0].startswith("re-measure disagrees: ")


def test_report_marks_a_row_its_log_disagrees_with(tmp_path):
    from frast import report
    bench = 1.30
    log = _held_log(tmp_path / "remeasure.log", [bench, 1.5])
    assert "DISAGREE" not in report._pair(_held_row(log, bench, bench, "v", "m0"))
    assert "DISAGREE" in report._pair(_held_row(log, bench, bench, "v", "m1"))


# ---- the PVT detector's deck: ngspice's .meas result lines --------------------

def _detector_log(path, codes=(CODE,) * (PERIODS - 1), crossing=None, switching=None, clocking=10e-6):
    """A transient deck's log: each period's four bits, each delay cell's
    edge and VX crossing (ngspice's 'failed' where a crossing is None),
    each comparator's VX and reference at OUT's switch, the mean supply
    current."""
    crossing = dict.fromkeys(INSTANCES, 2e-6) | (crossing or {})
    switching = dict.fromkeys(INSTANCES, 0.0005) | (switching or {})
    lines = ["No. of Data Rows : 40012", ""]

    def meas(name, v):
        lines.append(f"{name.lower():<20}=  {v!r}" if v is not None else
                     f" meas tran {name.lower()} when v(x)=0.6 rise=1 failed!")
    for k, code in enumerate(codes, start=1):
        for bit, b in zip(code, ("ns", "nf", "ps", "pf")):
            meas(f"{b}_{k}", VDD if bit == "1" else 0.0)
    last = (PERIODS - 2) * T
    for inst in INSTANCES:
        e = last + T / 2 + 1e-9
        meas(f"e_{inst}", e)
        meas(f"x_{inst}", None if crossing[inst] is None else e + crossing[inst])
        vr = 0.6
        meas(f"vx_{inst}", None if crossing[inst] is None else vr + switching[inst])
        meas(f"vr_{inst}", None if crossing[inst] is None else vr)
    lines.append(f"{'iavg':<20}=  {-clocking!r} from=  {T:e} to=  {PERIODS * T:e}")
    path.write_text("\n".join(lines + ["ngspice-45 done", ""]))
    return path


def _idle_log(path, current):
    path.write_text(f"No. of Data Rows : 1\ni(vsup) = {-current!r}\nngspice-45 done\n")
    return path


def _detector_row(log, bench, independent, unit, measure):
    return agreement.Row(f"mos_tt 27 C {measure}", bench, independent, unit, log, measure, "detector")


def test_detector_log_reads_back_as_written(tmp_path):
    log = _detector_log(tmp_path / "remeasure.log", crossing={"XP2": None})
    found = detector_deck.read(log)
    assert found["codes"] == [CODE] * (PERIODS - 1)
    assert found["crossing XN1"] == pytest.approx(2e-6)
    assert found["crossing XP2"] is None and found["switching point XP2"] is None
    assert found["switching point XN1"] == pytest.approx(0.0005)
    assert found["clocking current"] == 10e-6
    assert "idle current" not in found
    assert detector_deck.read(_idle_log(tmp_path / "idle.log", 3e-6)) == {"idle current": 3e-6}


def test_detector_row_storing_the_bench_value_while_its_log_says_another_fails(tmp_path):
    log = _detector_log(tmp_path / "remeasure.log", codes=["0101"] * (PERIODS - 1), crossing={"XN1": 2.5e-6})
    bench = [CODE] * (PERIODS - 1)
    assert agreement.disagreement(_detector_row(log, bench, bench, "code", "codes"))
    assert agreement.disagreement(_detector_row(log, 2e-6, 2e-6, "s", "crossing XN1"))
    assert agreement.disagreement(_detector_row(log, 10e-6 * 1.001, 10e-6 * 1.001, "a", "clocking current"))


def test_detector_row_without_deck_output_fails(tmp_path):
    assert agreement.disagreement(_detector_row(None, 2e-6, 2e-6, "s", "crossing XN1"))
    assert agreement.disagreement(_detector_row(tmp_path / "never_ran.log", 2e-6, 2e-6, "s", "crossing XN1"))
    # the idle current read from the transient deck's log, which has none
    tran = _detector_log(tmp_path / "remeasure.log")
    assert agreement.disagreement(_detector_row(tran, 3e-6, 3e-6, "a", "idle current"))
    # a log that ends before the comparators' measures (ngspice stopped)
    cut = tmp_path / "cut.log"
    cut.write_text("".join(l + "\n" for l in tran.read_text().splitlines() if not l.startswith(("vx_", "vr_"))))
    assert agreement.disagreement(_detector_row(cut, 0.0005, 0.0005, "switch", "switching point XN1"))
    # no crossing on either side agrees only where the log says ngspice found none
    none = _detector_log(tmp_path / "none.log", crossing={"XN1": None})
    assert agreement.disagreement(_detector_row(none, None, None, "s", "crossing XN1")) is None
    assert agreement.disagreement(_detector_row(cut, None, None, "s", "crossing XX9"))
    assert agreement.disagreement(_detector_row(none, 2e-6, None, "s", "crossing XN1"))
    assert agreement.disagreement(_detector_row(tran, None, 2e-6, "s", "crossing XN1"))


def _just(bench, unit, side, factor):
    return bench + side * factor * _tolerance(bench, unit)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_detector_crossing_just_past_the_tolerance_fails_just_inside_passes(tmp_path, side):
    bench = 2e-6
    for factor, fails in ((1.01, True), (0.99, False)):
        log = _detector_log(tmp_path / f"{factor}.log", crossing={"XN1": _just(bench, "s", side, factor)})
        deck = detector_deck.read(log)["crossing XN1"]
        assert bool(agreement.disagreement(_detector_row(log, bench, deck, "s", "crossing XN1"))) == fails


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_detector_switching_point_just_past_the_tolerance_fails_just_inside_passes(tmp_path, side):
    bench = 0.0005
    for factor, fails in ((1.01, True), (0.99, False)):
        log = _detector_log(tmp_path / f"{factor}.log", switching={"XP1": _just(bench, "switch", side, factor)})
        deck = detector_deck.read(log)["switching point XP1"]
        row = _detector_row(log, bench, deck, "switch", "switching point XP1")
        assert bool(agreement.disagreement(row)) == fails


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_detector_switching_point_exactly_at_the_tolerance_agrees_just_past_it_disagrees(tmp_path, side):
    """The comparator's switching point agrees within resim_abs_switch, its
    edge included: a bench exactly 2 mV from the deck agrees, the next
    float past it does not (the deck reads 0.0 exactly: VX at its reference,
    so each difference is exactly the number written)."""
    tol = RESIM["switch"][1]
    log = _detector_log(tmp_path / "remeasure.log", switching={"XP1": 0.0})
    deck = detector_deck.read(log)["switching point XP1"]
    assert deck == 0.0

    def row(bench):
        return _detector_row(log, bench, deck, "switch", "switching point XP1")
    at, past, inside = side * tol, side * math.nextafter(tol, 1.0), side * math.nextafter(tol, 0.0)
    assert abs(deck - at) == tol and abs(deck - past) > tol
    assert agreement.disagreement(row(at)) is None, "a switching point exactly at resim_abs_switch disagreed"
    assert agreement.disagreement(row(inside)) is None
    assert agreement.disagreement(row(past)) == f"bench {past:.4g}, independent 0"
    assert agreement.disagreement(row(side * 1.01 * tol))
    # the same edge away from 0: a bench 4 mV below its reference, the deck
    # exactly 2 mV from it, then the next float farther
    base = -2 * tol
    edge = base + side * tol
    farther = math.nextafter(edge, side * math.inf)
    assert abs(edge - base) == tol and abs(farther - base) > tol
    assert agreement.within(base, edge, "switch") and not agreement.within(base, farther, "switch")


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_detector_currents_just_past_the_tolerance_fail_just_inside_pass(tmp_path, side):
    bench = 12e-6
    for factor, fails in ((1.01, True), (0.99, False)):
        value = _just(bench, "a", side, factor)
        tran = _detector_log(tmp_path / f"{factor}.log", clocking=value)
        idle = _idle_log(tmp_path / f"idle_{factor}.log", value)
        for log, measure in ((tran, "clocking current"), (idle, "idle current")):
            deck = detector_deck.read(log)[measure]
            assert bool(agreement.disagreement(_detector_row(log, bench, deck, "a", measure))) == fails


@pytest.mark.parametrize("side", ["0 to 1", "1 to 0"])
def test_detector_code_one_bit_off_fails_equal_passes(tmp_path, side):
    bit = CODE.index("0" if side == "0 to 1" else "1")
    off = CODE[:bit] + ("1" if CODE[bit] == "0" else "0") + CODE[bit + 1:]
    bench = [CODE] * (PERIODS - 1)
    bad = _detector_log(tmp_path / "off.log", codes=bench[:-1] + [off])
    good = _detector_log(tmp_path / "good.log")
    assert agreement.disagreement(_detector_row(bad, bench, bench[:-1] + [off], "code", "codes"))
    assert agreement.disagreement(_detector_row(good, bench, list(bench), "code", "codes")) is None


def test_detector_failures_read_the_decks_log(tmp_path):
    """The detector assembly's failures() name a row that carries the
    bench's value over a log that says another."""
    log = _detector_log(tmp_path / "remeasure.log", crossing={"XN1": 3e-6})
    det = flow.Assembly("pvt", root=tmp_path, stages=lambda c: None)
    det.results["remeasure"] = [_detector_row(log, 2e-6, 2e-6, "s", "crossing XN1")]
    out = det.failures()
    assert len(out) == 1 and out[0].startswith("re-measure disagrees: ")
