"""The detector's figures re-measured by an independent plain ngspice deck.

Written from scratch here (it shares no code with bench.py): the same
extracted cells and kit instances, and ngspice's own .meas lines for what
the bench reads from waveforms in Python: each period's code (FIND ... AT),
each delay cell's crossing (WHEN its VX meets its reference, after its
input's edge in the last period), each comparator's switching point (VX
and the reference FIND ... WHEN its OUT crosses VDD/2) and the clocking
supply current (AVG).

The clocking and idle currents are the detector's without its flip-flops:
VDD feeds the bias, the delay cells and the clock's two delay gates, as in
the bench, whose flip-flops are ideal (XSPICE, no supply).  deck() keeps
the kit's flip-flops (sg13g2_dfrbp_1, and the kit inverter that gives the N
flip-flops the falling edge) on a supply of their own, VFF: they must
capture the codes the bench's ideal ones read, and VFF's mean current is
their share, reported apart ('flip-flops clocking current', and 'flip-flops
idle current' from the idle deck).
Two decks measure the same way (measures()):
- raw_deck(): the .meas lines over a bench run's own waveforms (its raw
  file, ngspice's `load`), at every corner and temperature: the figures
  re-measured, not the circuit re-simulated (a detector run is about 200
  CPU seconds; the same netlist with the same settings gives the same
  waveforms);
- deck(): the circuit written anew (instances, sources, supplies, the
  same solver options) and simulated, at the nominal temperature's
  corners, with the kit's flip-flops at their step (detector.step): a
  bench deck that simulates another circuit than it says disagrees there.
The idle current is the same circuit's operating point with the clock
held low (idle_deck()), at every point.  run*() only run the decks;
read() takes the figures back from a deck's log, so that agreement with
the bench (frast.agreement) is judged on what ngspice itself wrote.
"""
import re
from pathlib import Path

from ... import kit, runner, spec

# the detector as the paper's Fig. 2 draws it: instance, cell, input, reference, output
DETECTOR = (("XN1", "frast_ndly", "CLKD", "VN", "VNS"), ("XN2", "frast_ndly2", "VNS", "VN", "VNF"),
            ("XP1", "frast_pdly", "CLKD", "VP", "VPS"), ("XP2", "frast_pdly2", "VPS", "VP", "VPF"))


def _ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split()


def deck(netlists, corner, temp):
    vdd = spec.value("supply.vdd")
    T = 1 / spec.value("detector.clock")
    n = spec.value("detector.periods")
    tr = spec.value("detector.clock_edge")
    out = [f"* independent re-measure of the PVT detector at {corner}, {temp:g} C",
           f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
           f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} {spec.value('pvt.cap_corners')[0]}",
           f".temp {temp:g}", ".option method=gear reltol=1e-4 rshunt=1e12",
           f".include {kit.path('libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}"]
    out += [f".include {Path(p).resolve()}" for p in netlists.values()]
    # VFF: the kit's flip-flops and their clock inverter apart from VSUP
    out += [f"VSUP VDD 0 {vdd}", f"VFF VDDFF 0 {vdd}", "VGND VSS 0 0",
            f"VC CLK 0 PULSE(0 {vdd} {T / 2:.6e} {tr:.3e} {tr:.3e} {T / 2 - tr:.6e} {T:.6e})",
            f"VR RSTB 0 PWL(0 0 {T / 100:.4e} 0 {T / 100 + tr:.4e} {vdd})"]
    for name, ref in (("XBN", "VN"), ("XBP", "VP")):
        nets = {"VREF": ref, "VDD": "VDD", "VSS": "VSS"}
        out.append(f"{name} " + " ".join(nets[p] for p in _ports(netlists["frast_pvtbias"], "frast_pvtbias"))
                   + " frast_pvtbias")
    for name, cell, inp, ref, o in DETECTOR:
        # every other port kpex wrote is a labelled inner net: its own node, <instance>_<net>
        nets = {"IN": inp, ref: ref, "OUT": o, "VDD": "VDD", "VSS": "VSS"}
        out.append(f"{name} " + " ".join(nets.get(p, f"{name}_{p}") for p in _ports(netlists[cell], cell))
                   + f" {cell}")
    out += ["XG1 CLKA CLK VDD VSS sg13g2_dlygate4sd3_1", "XG2 CLKD CLKA VDD VSS sg13g2_dlygate4sd3_1",
            "XG3 CLKB CLK VDDFF VSS sg13g2_inv_1",
            "XQ1 A1 NS CLKB VNS RSTB VDDFF VSS sg13g2_dfrbp_1", "XQ2 NF A2 CLKB VNF RSTB VDDFF VSS sg13g2_dfrbp_1",
            "XQ3 PS A3 CLK VPS RSTB VDDFF VSS sg13g2_dfrbp_1", "XQ4 A4 PF CLK VPF RSTB VDDFF VSS sg13g2_dfrbp_1"]
    # the kit's flip-flops need every step this short (studies/detector_step/)
    step = spec.value("detector.step")
    out += [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
            f"tran {step:.3e} {n * T:.6e} 0 {step:.3e}", *measures("VSUP"),
            f"meas tran iff AVG i(VFF) FROM={T:.6e} TO={n * T:.6e}", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def measures(supply):
    """The .meas lines of every figure; supply: the name of the VDD source
    whose current the deck's waveforms hold."""
    vdd = spec.value("supply.vdd")
    T = 1 / spec.value("detector.clock")
    n = spec.value("detector.periods")
    meas = []
    for k in range(1, n):
        at = (k + 0.75) * T
        meas += [f"meas tran {b}_{k} FIND v({b}) AT={at:.6e}" for b in ("NS", "NF", "PS", "PF")]
    last = (n - 2) * T
    for name, _, inp, ref, _ in DETECTOR:
        sense = "RISE" if name.startswith("XN") else "FALL"
        cross = "FALL" if name.startswith("XN") else "RISE"
        meas += [f"meas tran e_{name} WHEN v({inp})={vdd / 2} {sense}=1 TD={last:.6e}",
                 f"meas tran x_{name} WHEN v({name}_VX)=v({ref}) {cross}=1 TD={last:.6e}"]
        # the comparator's switching point: VX and the reference when OUT crosses VDD/2
        o = next(x[4] for x in DETECTOR if x[0] == name)
        out_sense = "RISE" if name.startswith("XN") else "FALL"
        meas += [f"meas tran vx_{name} FIND v({name}_VX) WHEN v({o})={vdd / 2} {out_sense}=1 TD={last:.6e}",
                 f"meas tran vr_{name} FIND v({ref}) WHEN v({o})={vdd / 2} {out_sense}=1 TD={last:.6e}"]
    meas.append(f"meas tran iavg AVG i({supply}) FROM={T:.6e} TO={n * T:.6e}")
    return meas


# the vectors a bench run's raw file must hold for raw_deck(), and the name of
# its VDD source (the bench's deck writes them: frast.assemblies.pvt.bench)
RAW_NODES = ("NS", "NF", "PS", "PF", "CLKD", "VN", "VP", "VNS", "VNF", "VPS", "VPF",
             *(f"{name}_VX" for name, *_ in DETECTOR))
RAW_SUPPLY = "VDD"


def raw_deck(raw):
    """The .meas lines over a bench run's waveforms, loaded from its raw file."""
    return "\n".join([f"* independent re-measure of the PVT detector bench run {Path(raw).parent.name}, "
                      "on its own waveforms", ".control", f"load {Path(raw).resolve()}",
                      *measures(RAW_SUPPLY), "quit", ".endc", ".end"]) + "\n"


def _results(text):
    """{measure: value} of every meas result and printed value in a log;
    None for a measure ngspice reports as failed (e.g. no crossing)."""
    out = {name.lower(): None for name in re.findall(r"^\s*meas tran (\S+) .* failed!\s*$", text, re.M)}
    for name, v in re.findall(r"^(\S+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", text, re.M | re.I):
        out[name.lower()] = float(v)
    return out


def read(log):
    """{figure: value} of what one deck's log holds: from the transient deck
    'codes' (one per read period), 'crossing <inst>' (s, None: no crossing
    in the half period), 'switching point <inst>' (V, VX minus its
    reference; None without a crossing), 'clocking current' (A, VDD: the
    detector without its flip-flops) and 'flip-flops clocking current' (A,
    VFF); from the idle deck 'idle current' and 'flip-flops idle current'.
    A figure is absent where the log lacks one of its measures (neither a
    value nor ngspice's 'failed')."""
    m = _results(Path(log).read_text(errors="replace"))
    vdd = spec.value("supply.vdd")
    out = {}
    periods = [[f"{b}_{k}" for b in ("ns", "nf", "ps", "pf")] for k in range(1, spec.value("detector.periods"))]
    if all(b in m for bits in periods for b in bits):
        out["codes"] = [None if any(m[b] is None for b in bits) else
                        "".join("1" if m[b] > vdd / 2 else "0" for b in bits) for bits in periods]
    for name, *_ in DETECTOR:
        e, x, vx, vr = (f"{p}_{name.lower()}" for p in ("e", "x", "vx", "vr"))
        if e not in m or x not in m:
            continue
        # a crossing after the half period is the next period's: none in this one
        crossing = None if m[e] is None or m[x] is None or \
            m[x] - m[e] > 0.5 / spec.value("detector.clock") else m[x] - m[e]
        out[f"crossing {name}"] = crossing
        if vx in m and vr in m:
            out[f"switching point {name}"] = None if None in (m[vx], m[vr], crossing) else m[vx] - m[vr]
    for name, figure in (("iavg", "clocking current"), ("iff", "flip-flops clocking current"),
                         ("i(vsup)", "idle current"), ("i(vff)", "flip-flops idle current")):
        if name in m:
            out[figure] = None if m[name] is None else -m[name]
    return out


def run(netlists, corner, temp, run_dir):
    """The circuit written anew and simulated in run_dir; its log, for read()."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "remeasure.spice").write_text(deck(netlists, corner, temp))
    return runner.run(["ngspice", "-b", "remeasure.spice"], run_dir, "remeasure.log").log


def idle_deck(netlists, corner, temp):
    """deck() with the clock held low: its operating point, the currents of
    VSUP (the detector without its flip-flops) and VFF (the kit's
    flip-flops and their clock inverter)."""
    idle = re.sub(r"^VC CLK 0 PULSE\(.*$", "VC CLK 0 0", deck(netlists, corner, temp), flags=re.M)
    return re.sub(r"^tran .*?(?=^quit)", "op\nprint i(VSUP) i(VFF)\n", idle, flags=re.M | re.S)


def run_idle(netlists, corner, temp, run_dir):
    """idle_deck() run in run_dir; its log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "idle.spice").write_text(idle_deck(netlists, corner, temp))
    return runner.run(["ngspice", "-b", "idle.spice"], run_dir, "idle.log").log


def run_raw(raw, run_dir):
    """raw_deck() over a bench run's raw file in run_dir; its log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not Path(raw).is_file():
        raise FileNotFoundError(f"no bench waveforms at {raw} to re-measure")
    (run_dir / "remeasure_raw.spice").write_text(raw_deck(raw))
    return runner.run(["ngspice", "-b", "remeasure_raw.spice"], run_dir, "remeasure_raw.log").log
