"""The dual PVT variation detector on extracted netlists: the code per corner.

Run by the detector assembly (python3 -m frast.flow pvt).

Paper: 2×VDD output buffer paper, Section II-A, Fig. 2,
Table I (reconstructed in table1.toml).  Two frast_pvtbias (VN, VP), the N
detector's frast_ndly (C_N1) and frast_ndly2 (C_N2), the P detector's
frast_pdly and frast_pdly2, all kpex-extracted.  The delay cells see the
clock through two of the kit's delay gates (sg13g2_dlygate4sd3_1, taken as
instances from the kit's own netlist, libs.ref/sg13g2_stdcell/spice, never
copied): they shape the cells' input edge, and each flip-flop has sampled
before the cells reset.

The four flip-flops are ideal (XSPICE: flipflops()): they sample VNS, VNF
at the clock's falling edge (the end of the N cells' half period, as the
kit's inverter gave the kit's flip-flops) and VPS, VPF at its rising edge,
at VDD/2, and write NS NF PS PF back as analog nodes.  The kit's
flip-flops (sg13g2_dfrbp_1) were 57 % of a run's CPU and needed every step
1 ns long (at 2 and 5 ns ngspice flipped a latch: studies/detector_step/);
the ideal ones give the same codes and verdicts at every point and let the
bench take detector.bench_step (studies/detector_ideal/).  The independent
deck (remeasure.deck()) still simulates the kit's flip-flops at the nominal
temperature's corners and must read the same codes.

Polarity: a delay cell's OUT goes high while its VX is below the reference
(frast_ndly's VNS pulses high once VN1 crosses VN; frast_pdly's VPS goes low
once VP1 crosses VP).  Table I's NS is 1 at a slow nMOS corner, where VNS
never pulses: NS is the flip-flop's Q_N; NF is Q (VNF pulses only at a fast
corner); PS is Q (VPS stays high at a slow pMOS corner); PF is Q_N.

Each run: the clock (detector.clock) for detector.periods periods from the
operating point with the clock low and every flip-flop reset; the code is
read a quarter period after each period's P capture, from the second period
on (the first P capture follows the operating point, not a charge), and must
be the same on detector.stable_periods consecutive periods.  The five MOS
corners at every temperature; at the nominal temperature once more from the
clock high (the other held state).  Largest step detector.bench_step.

Currents: VDD feeds the bias, the delay cells and the clock's delay gates:
the clocking and idle currents are the detector's without its flip-flops
(the kit flip-flops' own share is the independent deck's, on their supply).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import cells, kit, runner, spec
from ...signoff import pex as pexmod
from ...signoff import sim
from . import SOLVER, derive

BITS = ("NS", "NF", "PS", "PF")
DELAY_CELLS = {"XN1": "frast_ndly", "XN2": "frast_ndly2", "XP1": "frast_pdly", "XP2": "frast_pdly2"}
# (instance, input, reference, output): how the detector wires its delay cells
WIRING = (("XN1", "CLKD", "VN", "VNS"), ("XN2", "VNS", "VN", "VNF"),
          ("XP1", "CLKD", "VP", "VPS"), ("XP2", "VPS", "VP", "VPF"))
NODES = ("CLK", "CLKD", "VN", "VP", "VNS", "VNF", "VPS", "VPF", "NS", "NF", "PS", "PF")
START = ("clock low", "clock high")
RAW = "bench.raw"          # a run's waveforms, kept in its folder for the re-measure


@dataclass
class Run:
    corner: str
    temp: float
    start: str
    codes: list = field(default_factory=list)          # per period: 'NSNFPSPF' bits
    crossing: dict = field(default_factory=dict)       # instance: s from its input edge, or None
    threshold: dict = field(default_factory=dict)      # instance: V of VX minus the reference at OUT's switch
    i_clocking: float = 0.0                            # A from VDD, mean over the read periods
    i_idle: float = 0.0                                # A from VDD, clock held low
    failures: list = field(default_factory=list)
    deck: Path = None
    raw: Path = None                                   # its waveforms (ngspice's raw file)


def kit_stdcells():
    return kit.path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def inner(name, port):
    """The top-level node of an extracted cell's labelled inner net (kpex
    makes every labelled net a port): <instance>_<net>."""
    return f"{name}_{port}"


def instance(name, cell, netlist, nets):
    """An X card for an extracted cell, its ports in the order kpex wrote
    them: the schematic's ports as wired, each labelled inner net on a node
    of its own (inner())."""
    ports = pexmod.ports(netlist, cell)
    missing = [p for p in cells.ports(cell) if p not in nets]
    if missing or not set(cells.ports(cell)) <= set(ports):
        raise ValueError(f"{netlist}: ports {missing or cells.ports(cell)} of {cell} are not wired "
                         f"by the bench (or not in the extracted cell)")
    return f"{name} " + " ".join(nets.get(p) or inner(name, p) for p in ports) + f" {cell}"


# ideal sampling (XSPICE): the delay of its bridges, inverters and
# flip-flops, the least that matters next to the clock's edge, so the N and
# P flip-flops capture at the clock's own VDD/2 crossings, long before the
# delay gates pass the edge on to the delay cells (CLKD)
DIGITAL_DELAY = 1e-12


def flipflops():
    """The four flip-flops, ideal (XSPICE): adc_bridge at VDD/2 on the
    delay cells' outputs, the clock and the reset; d_dff (its reset active
    high: the kit's RESET_B inverted); the N flip-flops on the inverted
    clock (the falling-edge capture the kit's inverter gave); dac_bridge
    back to the analog nodes NS NF PS PF.  Polarity as the module says: NS
    is Q_N of the flip-flop on VNS, NF is Q (VNF), PS is Q (VPS), PF is
    Q_N (VPF); d_dff's ports: D CLK SET RESET Q Q_N."""
    vdd = spec.value("supply.vdd")
    d = f"{DIGITAL_DELAY:.0e}"
    return ["AADC [VNS VNF VPS VPF CLK RSTB] [DVNS DVNF DVPS DVPF DCLK DRSTB] ff_adc",
            "ACI DCLK DCLKB ff_inv",
            "ARST DRSTB DRST ff_inv",
            "AFNS DVNS DCLKB NULL DRST DQNS DNS ff",
            "AFNF DVNF DCLKB NULL DRST DNF DQNF ff",
            "AFPS DVPS DCLK NULL DRST DPS DQPS ff",
            "AFPF DVPF DCLK NULL DRST DQPF DPF ff",
            "ADAC [DNS DNF DPS DPF] [NS NF PS PF] ff_dac",
            f".model ff_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={d} fall_delay={d})",
            f".model ff_inv d_inverter(rise_delay={d} fall_delay={d})",
            f".model ff d_dff(clk_delay={d} set_delay={d} reset_delay={d} ic=0)",
            f".model ff_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
            f"t_rise={spec.value('detector.clock_edge'):.0e} t_fall={spec.value('detector.clock_edge'):.0e})"]


def deck(netlists, corner, temp, start, out_file, idle=False, step=None, flipflops=flipflops):
    """The detector deck: netlists {cell: extracted netlist}; every step
    `step` long at the most (detector.bench_step unless given);
    flipflops() the lines of the four flip-flops that write NS NF PS PF
    (the ideal ones unless given: a study's kit flip-flops)."""
    vdd = spec.value("supply.vdd")
    T = 1 / spec.value("detector.clock")
    edge = spec.value("detector.clock_edge")
    step = step or spec.value("detector.bench_step")
    tend = spec.value("detector.periods") * T
    lines = [f"* dual PVT detector, {corner}, {temp:g} C, from the {start}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} {spec.value('pvt.cap_corners')[0]}",
             f".temp {temp:g}",
             SOLVER,
             f".include {kit_stdcells()}"]
    lines += [f".include {Path(p).resolve()}" for p in netlists.values()]
    lines += [f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    if idle:
        lines.append("VCLK CLK 0 0")
    elif start == START[0]:
        lines.append(f"VCLK CLK 0 PULSE(0 {vdd} {T / 2:.6e} {edge:.3e} {edge:.3e} {T / 2 - edge:.6e} {T:.6e})")
    else:
        lines.append(f"VCLK CLK 0 PULSE({vdd} 0 {T / 2:.6e} {edge:.3e} {edge:.3e} {T / 2 - edge:.6e} {T:.6e})")
    # every flip-flop reset for the first hundredth of a period
    lines.append(f"VRST RSTB 0 PWL(0 0 {T / 100:.4e} 0 {T / 100 + edge:.4e} {vdd})")
    bias = netlists["frast_pvtbias"]
    lines.append(instance("XBN", "frast_pvtbias", bias, {"VREF": "VN", "VDD": "VDD", "VSS": "VSS"}))
    lines.append(instance("XBP", "frast_pvtbias", bias, {"VREF": "VP", "VDD": "VDD", "VSS": "VSS"}))
    for inst, inp, ref, out in WIRING:
        cell = DELAY_CELLS[inst]
        lines.append(instance(inst, cell, netlists[cell],
                              {"IN": inp, ref: ref, "OUT": out, "VDD": "VDD", "VSS": "VSS"}))
    # the kit's delay gates shape the delay cells' input edge (CLKD)
    lines += ["XD1 CLKA CLK VDD VSS sg13g2_dlygate4sd3_1",
              "XD2 CLKD CLKA VDD VSS sg13g2_dlygate4sd3_1"]
    lines += flipflops()
    ctl = [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
           "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if idle:
        ctl += ["op", f"print i(VDD)"]
    else:
        vx = [f"v({inner(inst, 'VX')})" for inst in DELAY_CELLS]
        vectors = " ".join(f"v({n})" for n in NODES) + " " + " ".join(vx) + " i(VDD)"
        # the waveforms as text for this module, and as ngspice's raw file
        # (RAW) for the independent deck's .meas lines (remeasure.raw_deck)
        ctl += [f"tran {step:.3e} {tend:.6e} 0 {step:.3e}", f"wrdata {out_file} {vectors}",
                f"write {RAW} {vectors}"]
    return "\n".join(lines + ctl + ["quit", ".endc", ".end"]) + "\n"


def _cross(t, v, level, t0, t1, rising):
    """First time in [t0, t1) v crosses level in the given sense, or None."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    a, b = v[i0:i1 - 1], v[i0 + 1:i1]
    hit = np.where((a < level) & (b >= level))[0] if rising else np.where((a > level) & (b <= level))[0]
    if not len(hit):
        return None
    k = i0 + hit[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def read(run, wave):
    """The codes, crossing times, comparator thresholds and clocking current."""
    vdd = spec.value("supply.vdd")
    T = 1 / spec.value("detector.clock")
    t = wave["time"]
    periods = spec.value("detector.periods")
    if t[-1] < periods * T * 0.999:
        run.failures.append(f"ngspice stopped at {t[-1] * 1e6:.2f} us of {periods * T * 1e6:g} us")
        return run
    for k in range(1, periods):
        ts = (k + 0.75) * T
        run.codes.append("".join("1" if np.interp(ts, t, wave[f"v({b.lower()})"]) > vdd / 2 else "0"
                                 for b in BITS))
    # the last full period: each cell's input edge, VX's crossing, OUT's switch
    t0, t1 = (periods - 1) * T - T, (periods - 1) * T + T
    for inst, inp, ref, out in WIRING:
        n_side = inst.startswith("XN")
        vx, vin, vref = wave[f"v({inner(inst, 'VX').lower()})"], wave[f"v({inp.lower()})"], wave[f"v({ref.lower()})"]
        start = _cross(t, vin, vdd / 2, t0, t1, rising=n_side)
        if start is None:
            run.crossing[inst] = None
            continue
        r = float(np.interp(start, t, vref))
        hit = _cross(t, vx, r, start, start + T / 2, rising=not n_side)
        run.crossing[inst] = None if hit is None else hit - start
        sw = _cross(t, wave[f"v({out.lower()})"], vdd / 2, start, start + T / 2, rising=n_side)
        if sw is not None:
            run.threshold[inst] = float(np.interp(sw, t, vx) - np.interp(sw, t, vref))
    sel = (t >= T) & (t <= periods * T)
    run.i_clocking = float(-np.trapezoid(wave["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return run


def expected(corner):
    row = derive.table1()[corner]
    return "".join(str(row[b]) for b in BITS)


def check(run, window=None):
    """The run's misses: a code that is not Table I's at the nominal
    temperature, a code that changes between periods, a comparator that
    switched farther than the window from its reference."""
    window = spec.value("detector.threshold_window") if window is None else window
    out = list(run.failures)
    n = spec.value("detector.stable_periods")
    if run.codes:
        if len(set(run.codes[-n:])) != 1 or len(run.codes) < n:
            out.append(f"code not stable over {n} periods: {run.codes}")
        if run.temp == spec.value("pvt.nominal_temperature") and run.codes[-1] != expected(run.corner):
            out.append(f"code {run.codes[-1]} (NS NF PS PF), Table I says {expected(run.corner)}")
    for inst, dv in run.threshold.items():
        if abs(dv) > window:
            out.append(f"{DELAY_CELLS[inst]} ({inst}) switched {dv * 1e3:+.1f} mV from its reference "
                       f"(window {window * 1e3:g} mV)")
    return out


def disagreements(base, other):
    """What differs between two runs at the same point, as text: the codes
    exactly, each delay cell's crossing (s) and the clocking and idle
    currents (A) within the re-measure tolerances, each comparator's
    switching point within resim_abs_switch; the failures must be the same."""
    out = []
    where = f"{base.corner} {base.temp:g} C ({base.start})"
    if base.codes != other.codes:
        out.append(f"{where}: codes {base.codes} against {other.codes}")

    def cmp(what, a, b, ok):
        if (a is None) != (b is None) or (a is not None and not ok(a, b)):
            out.append(f"{where}: {what} {a} against {b}")
    for inst, cell in DELAY_CELLS.items():
        cmp(f"{cell} crossing", base.crossing.get(inst), other.crossing.get(inst),
            lambda a, b: spec.within(b, a, "s", "resim"))
        cmp(f"{cell} switching point", base.threshold.get(inst), other.threshold.get(inst),
            lambda a, b: abs(a - b) <= spec.value("tolerance.resim_abs_switch"))
    for what in ("i_clocking", "i_idle"):
        cmp(what, getattr(base, what), getattr(other, what), lambda a, b: spec.within(b, a, "a", "resim"))
    if base.failures != other.failures:
        out.append(f"{where}: failures {base.failures} against {other.failures}")
    return out


def simulate(netlists, corner, temp, start, run_dir):
    """One run: the transient through the project's one simulator call
    (frast.signoff.sim.simulate: deck written, ngspice run, waveforms read
    and removed), then the idle deck's operating point.  A run ngspice
    could not finish is a failure of the run, never an exception."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    run = Run(corner, temp, start, deck=run_dir / "bench.spice", raw=run_dir / RAW)
    run.raw.unlink(missing_ok=True)          # never an earlier run's waveforms
    try:
        wave, _ = sim.simulate(deck(netlists, corner, temp, start, "wave.txt"), run_dir)
    except runner.ToolFailed as e:
        run.failures.append(str(e).splitlines()[0])
        return run
    read(run, wave)
    (run_dir / "idle.spice").write_text(deck(netlists, corner, temp, start, None, idle=True))
    r = runner.run(["ngspice", "-b", "idle.spice"], run_dir, "idle.log")
    m = re.search(r"^i\(vdd\)\s*=\s*(\S+)", r.text(), re.M | re.I)
    if m:
        run.i_idle = -float(m.group(1))
    else:
        run.failures.append(f"no idle current; see {r.log}")
    return run


def points(quick=False):
    """(corner, temperature, start) of every run."""
    nominal = spec.value("pvt.nominal_temperature")
    temps = [nominal] if quick else spec.value("pvt.temperatures")
    out = [(c, t, START[0]) for t in temps for c in spec.value("pvt.mos_corners")]
    return out + [(c, nominal, START[1]) for c in spec.value("pvt.mos_corners")]


def label(point):
    """A point's name in text: <corner> <temperature> C <start>."""
    c, t, s = point
    return f"{c} {t:g} C {s}"


def folder(point):
    """A point's run folder: <corner>_<temperature>_<start>, the start's words joined by _."""
    c, t, s = point
    return f"{c}_{t:g}_{s.replace(' ', '_')}"


def run_all(netlists, run_dir, quick=False, points_run=None):
    """Every point's run (or those of points_run), side by side in the one pool."""
    def one(p):
        c, t, s = p
        r = simulate(netlists, c, t, s, Path(run_dir) / folder(p))
        print(f"[pvt bench] {c} {t:g} C from the {s}: codes {r.codes} {check(r) or 'ok'}", flush=True)
        return r
    return runner.fanout(one, points(quick) if points_run is None else points_run)
