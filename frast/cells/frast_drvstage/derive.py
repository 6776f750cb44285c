"""The driving stage's three weighted paths a, b, c from measured currents.

    python3 -m frast.cells.frast_drvstage.derive [--out DIR]

writes paths.toml (the chosen strengths a, b, c and the figures they were
chosen and predicted from) and derivation.md (the tables) to the build
tree (<FRAST_BUILD>/frast_drvstage/derivation/), or to DIR; the committed
copies live beside this file, and check(committed, regenerated) lists what
differs, so CI can regenerate and compare as it does the PVT detectors'
capacitors.

The paper: the 2×VDD output buffer paper, Section II-C (the codes
Ncode[3:1] and Pcode[3:1] switch the driving stage's three paths: all
three at the slow corner, two at the typical one, one at the fast one)
and Section II-D (the driving stage of Fig. 5, three parallel switches).

Unit.  Strength 1 is the first frast_drvslice's (its stack, its last
predriver stages: four fingers of MN1 at 1 um ...); the drawing realises
strength s as 2 s fingers of twice those widths (slice.py), so strengths
are integers.  The schematic stage here is path a's hand-written schematic
(frast_drvslice.cdl, drawn at the committed strength, drawn_strength())
scaled by the M cards' multiplier m = s / drawn_strength() on the stack
(MP1-MP3, MN1-MN3) and on the last predriver stages (MD4N, MD4P, MD4R,
MD1P, MD1N, MD1R), so Vg1 and Vg4 keep today's edge at any strength; the
bleeders (MBN, MBP) stay one per path.  The trackers (frast_casbias) grow
with the paths at today's ratio, one to three slices of strength 1
(tracker_strength), in their hold MIMs only: one today's tracker cannot
hold GN3 and GP3 against the gate-drain coupling of a stage many times
today's, and the stage's rise then stalls above the target whatever the
paths' strength.  The MIMs do the holding: with them grown and the devices
as today's the edges are faster than with both grown (the devices' own
junctions load GN3 and GP3), so the stage keeps today's frast_casbias and
adds the rest of the hold capacitance beside it; the derivation states the
stage with one tracker, and with its devices grown too, beside it.

Codes.  Path a is always on; the N side's code (the nMOS detector's bits
NS, NF) turns on a+b+c where NS = 1, a where NF = 1, else a+b; the P side's
(PS, PF) likewise.  The code at each corner and temperature is the one the
PVT detectors read there (the detectors' report, "The PVT variation
detectors", its re-measured codes), not Table I's: away from the nominal
temperature the detectors read the devices' speed, which the temperature
moves too.  The detector runs on VDD, so the code is the same in both
VDDIO modes.

1. Current.  At every corner x temperature x VDDIO mode, one slice
   (strength 1) with the trackers: its inputs at their levels with one side
   on, PAD held by a source swept over the edge's 10-90 % range.  Which
   level of IN1 and IN4 turns a side on is read from the stage's held
   states (frast_drvstage.HELD): the last predriver stages invert, so IN1
   high (Vg1 low) pulls up and IN4 low (Vg4 high) pulls down.  A linear load C crosses
   that range in C dV / I_eff exactly when I_eff is the harmonic mean of the
   current over the sweep: I_eff is the unit current; the current at
   VDDIO/2 is stated beside it.
2. Ratio.  The drive at a corner is I_eff(corner) x (the strength its code
   turns on).  For one side and mode the spread is max/min of it over the
   corners at the nominal temperature.  One slice holds both stacks, so
   the two sides share one a:b:c; the criterion: the least worst spread
   over both sides and both VDDIO modes.  Each side's own best is stated
   beside it.  Scale: the typical code's strength a+b is the least integer
   at which the predicted 10-90 % rise and fall at the typical corner, the nominal
   temperature, 2 x VDD, with the typical code, are LAYOUT_MARGIN faster
   than the reference pad's (the kit's Liberty at the stated load): a fit
   slew = k0 + k1 / S over two strengths gives the first guess, a
   transient of the chosen paths confirms it (else a+b grows by one).
   a and c then follow, integers, from the criterion at that a+b.
3. Prediction.  The stage (trackers, three paths at a, b, c) into
   load.stated + load.pad_own: a rising and a falling edge at every
   corner x temperature x mode, with the point's code and with every path
   on; 10-90 % slews, 50 % delays (from the inputs' 50 %), the spreads
   (max/min over the corners at the nominal temperature), the highest data
   rate at each timing corner (an edge's 10-90 % within half a bit: 1 / (2
   slew) of the slower edge), and IOVDD's peak current and energy per edge.

Left out of the schematic stage: the isolated p-wells' diodes (the kit's
isolbox: their tubs are unnamed inner nets of the schematic, so they would
float; reverse-biased, they add leakage and a little capacitance on inner
nodes, nothing on PAD against the load).  The trackers' hold MIMs are in
(cap_cmim at the first of pvt.cap_corners).
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from ... import cells, kit, kitpad, runner, spec
from ...assemblies.pvt import derive as pvt_derive
from ...signoff import sim

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
CELL = "frast_drvstage"
SLICE, TRACKER = "frast_drvslice", "frast_casbias"
PATHS = ("a", "b", "c")
PATHS_TOML = "paths.toml"
# the first stage: one frast_casbias to three equal slices of strength 1
FIRST_SLICES = 3
# The frast_casbias the stage places (their devices in parallel, each with
# its hold MIMs): post-layout, with one, GN3 stays 1.40 V above PAD when the
# stage pulls PAD down fast at the light load (the MIMs hold GN3 while one
# tracker's MHN drains it): gate oxides over the limit; with four none is
# (studies/trackers/table.md, the extracted stage with the trackers'
# devices multiplied)
CASBIAS = 4
DERIVATION_MD = "derivation.md"
# the detector's report, where its codes at every corner and temperature are read
DETECTOR_REPORT = REPO / "reports" / "pvt_detector.md"
# the devices a path's strength multiplies: the stack and the last predriver
# stages (so Vg1 and Vg4 move as fast at any strength); the bleeders not
SCALED = ("MP1", "MP2", "MP3", "MN1", "MN2", "MN3",
          "MD4N", "MD4P", "MD4R", "MD1P", "MD1N", "MD1R")
# the paths each detector class turns on (Section II-C: slow all three, typical two, fast one)
ON = {"slow": ("a", "b", "c"), "typical": ("a", "b"), "fast": ("a",)}
SWEEP_POINTS = 41             # points of each DC sweep of PAD over the edge's 10-90 % range
# The schematic is drawn this much faster than the reference pad at the
# typical corner: room for the layout's parasitics (wiring on PAD, VG1, VG4).
LAYOUT_MARGIN = 0.15
# Total strengths of the two transients that fit slew = k0 + k1 / S at the
# typical corner: today's stage (three slices) and one well above the target.
FIT_STRENGTHS = (3, 24)
C_MAX = 4                     # c is searched up to C_MAX x (a + b)
# Steps of each transient (counts of bench.step, never seconds): the lead
# (bench.lead_steps) in the pulled-down state, then each edge's hold, twice
# the benches' bench.hold_steps: the stated load takes far longer than the
# benches' light one, and an edge's energy is read over its whole hold.
HOLD_FACTOR = 2


class DerivationError(RuntimeError):
    pass


# ---- the codes ---------------------------------------------------------------

def detector_codes(path=DETECTOR_REPORT):
    """{(corner, temp): 'NSNFPSPF'} as the detectors' report reads them (its
    rows '| mos_xx <T> C codes | <code> <code> ... |', the bench's column;
    the re-simulated rows repeat some and are not read).  Every period a
    row lists must give the same code."""
    out = {}
    row = re.compile(r"^\|\s*(\S+)\s+(-?\d+(?:\.\d+)?)\s+C codes\s*\|\s*([01 ]+?)\s*\|")
    for line in Path(path).read_text().splitlines():
        m = row.match(line)
        if not m:
            continue
        codes = m.group(3).split()
        if len(set(codes)) != 1 or len(codes[0]) != 4:
            raise DerivationError(f"{path}: {line!r}: the periods disagree, no one code to use")
        out[m.group(1), float(m.group(2))] = codes[0]
    for c in spec.value("pvt.mos_corners"):
        for t in spec.value("pvt.temperatures"):
            if (c, float(t)) not in out:
                raise DerivationError(f"{path} gives no code at {c}, {t:g} C")
    return out


def side_class(code, side):
    """'slow', 'typical' or 'fast' of one side (n: NS NF, p: PS PF) of a code."""
    s, f = (int(x) for x in (code[0:2] if side == "n" else code[2:4]))
    if s and f:
        raise DerivationError(f"code {code}: the {side} detector reads slow and fast at once")
    return "slow" if s else "fast" if f else "typical"


# ---- the reference pad ---------------------------------------------------------

def reference_slews():
    """{'rise', 'fall'} s: the reference pad's PAD transition (10-90 %) at
    the stated load, from the kit's Liberty (frast.kitpad reads it)."""
    ref = kitpad.reference()
    return {e: ref[e]["slew"] for e in ("rise", "fall")}


# ---- the decks -------------------------------------------------------------------

def _models(corner, temp):
    return [f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
            f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} {spec.value('pvt.cap_corners')[0]}",
            f".temp {temp:g}"]


def _control(body):
    return [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}",
            "set num_threads=1", *body, "quit", ".endc", ".end"]


def _cards(cell):
    """The cell's hand-written schematic, flat, as deck cards: kit devices
    (MOS, MIM) as X cards, the isolated p-wells' diodes left out."""
    out = []
    for f in cells.subckts(cells.schematic(cell))[cell][1]:
        if len(f) > 4 and f[4] == "isolbox":
            continue
        if f[0][0] in "Mm" or "cap_cmim" in f:
            f = ["X" + f[0]] + f[1:]
        out.append(f)
    return out


def drawn_strength():
    """The strength frast_drvslice (path a) is drawn at: the committed
    paths.toml's, which its hand-written schematic states."""
    return tomllib.loads((cells.folder(CELL) / PATHS_TOML).read_text())["strength"]["a"]


def slice_subckt():
    """frast_drvslice as a subcircuit of one parameter, its strength s: its
    stack and last predriver stages scaled by s over the strength it is
    drawn at (drawn_strength), so strength 1 is the first slice's."""
    ports = cells.ports(SLICE)
    lines = [f".SUBCKT {SLICE}_s " + " ".join(ports) + " s=1"]
    drawn = drawn_strength()
    for f in _cards(SLICE):
        scaled = f[0][1:] in SCALED
        lines.append(" ".join(f) + (f" m={{s/{drawn}}}" if scaled else ""))
    missing = set(SCALED) - {f[0][1:] for f in _cards(SLICE)}
    if missing:
        raise DerivationError(f"{SLICE}'s schematic has no {sorted(missing)}")
    return lines + [f".ENDS {SLICE}_s"]


def _slice(name, strength, in1, in4):
    nets = {"IN1": in1, "IN4": in4}
    return f"X{name} " + " ".join(nets.get(p, p) for p in cells.ports(SLICE)) + f" {SLICE}_s s={strength}"


def _supplies(vddio):
    """Supplies and the bias inputs at their levels (frast_drvstage.levels)."""
    vdd = spec.value("supply.vdd")
    lv = cells.module(CELL).levels(vddio)
    bias = cells.module(CELL).BIAS
    return [f"VIOVDD IOVDD 0 {vddio:g}", "VIOVSS IOVSS 0 0", f"VVDD VDD 0 {vdd:g}",
            *(f"V{n} {n} 0 {lv[n][b]:g}" for n, b in bias.items())]


# a deck's lines run in run_dir as <name>.spice: (its log's text, the log)
_ngspice = pvt_derive._ngspice


def _values(text):
    """{name: float} of every 'name = value' ngspice printed."""
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


def bits():
    """{'IN1': (off, on), 'IN4': (off, on)}: the logic level of each
    predriver input that turns its side of a path off and on, as the
    stage's held states give them (IN1 on pulls up, IN4 on pulls down)."""
    mod = cells.module(CELL)
    held, path = mod.HELD, mod.SLICES[0]
    return {"IN1": (held["Z0"][f"IN1_{path}"], held["PU"][f"IN1_{path}"]),
            "IN4": (held["Z0"][f"IN4_{path}"], held["PD"][f"IN4_{path}"])}


def swing(vddio):
    """(10 %, 90 %) of VDDIO: the edge's measured range."""
    return spec.value("swing.low") * vddio, spec.value("swing.high") * vddio


def unit_current(corner, temp, vddio, run_dir):
    """{'pull_down', 'pull_up'}: {'eff', 'mid'} A of one slice (strength 1)
    with the trackers, PAD held and swept over 10-90 %: the harmonic mean over
    the sweep, and the current at VDDIO/2."""
    lv = cells.module(SLICE).levels(vddio)
    (in1_off, in1_on), (in4_off, in4_on) = bits().values()
    lo, hi = swing(vddio)
    step = (hi - lo) / (SWEEP_POINTS - 1)
    mid = (SWEEP_POINTS - 1) // 2
    sweep = f"dc VPAD {lo:.6g} {hi:.6g} {step:.6g}"
    measure = lambda side: [sweep, "let ipad = abs(i(VPAD))",
                            f"let {side}_eff = 1 / mean(1 / ipad)", f"let {side}_mid = ipad[{mid}]",
                            f"print {side}_eff", f"print {side}_mid"]
    deck = [f"* {SLICE} (strength 1) with {TRACKER}: the stack's current, PAD swept, "
            f"{corner} {temp:g} C VDDIO {vddio:g}",
            *_models(corner, temp), *slice_subckt(), *(" ".join(f) for f in _cards(TRACKER)),
            _slice("A", 1, "IN1", "IN4"), *_supplies(vddio),
            # pull-down first: MN1 on, MP1 off; then the other way round
            f"VIN1 IN1 0 {lv['IN1'][in1_off]:g}", f"VIN4 IN4 0 {lv['IN4'][in4_on]:g}",
            f"VPAD PAD 0 {vddio / 2:g}",
            *_control([*measure("pd"),
                       f"alter VIN1 = {lv['IN1'][in1_on]:g}", f"alter VIN4 = {lv['IN4'][in4_off]:g}",
                       *measure("pu")])]
    text, log = _ngspice(deck, run_dir, f"unit_{corner}_{temp:g}_{vddio:g}")
    v = _values(text)
    try:
        return {"pull_down": {"eff": v["pd_eff"], "mid": v["pd_mid"]},
                "pull_up": {"eff": v["pu_eff"], "mid": v["pu_mid"]}}
    except KeyError as e:
        raise DerivationError(f"ngspice printed no {e}; see {log}") from None


def times():
    """(step, input edge, lead, hold) s of every transient, from the spec's counts."""
    step = spec.value("bench.step")
    return (step, spec.value("bench.input_edge"), spec.value("bench.lead_steps") * step,
            HOLD_FACTOR * spec.value("bench.hold_steps") * step)


def tracker_strength(total):
    """The trackers' strength for paths of `total` strength: today's ratio,
    one frast_casbias to the first stage's FIRST_SLICES slices of strength
    1, so each tracker holds as much MP3 and MN3 gate as the first stage's."""
    return math.ceil(total / FIRST_SLICES)


def tracker_cards(strength, mim=None):
    """frast_casbias's cards with every device multiplied by strength and
    its hold MIMs by mim (default: strength too)."""
    mim = strength if mim is None else mim
    return [" ".join([x for x in f if not x.startswith("m=")] + [f"m={mim if 'cap_cmim' in f else strength}"])
            for f in _cards(TRACKER)]


def transient(corner, temp, vddio, strengths, up, down, run_dir, name, tracker=1, mim=None):
    """One rising and one falling edge of the stage into the stated load.
    strengths {path: s}; up, down: the paths that pull up on the rising
    edge and down on the falling one; tracker, mim: frast_casbias's
    strength and its hold MIMs' (tracker_cards).  From the pulled-down state
    (its operating point), the inputs switch to pulling up after the lead,
    back to pulling down a hold later; {figure: value} (None: not reached)."""
    step, edge, lead, hold = times()
    lv = cells.module(SLICE).levels(vddio)
    (in1_off, in1_on), (in4_off, in4_on) = bits().values()
    t_up, t_down, t_end = lead, lead + hold, lead + 2 * hold
    lo, hi = swing(vddio)
    load = spec.value("load.stated") + spec.value("load.pad_own")
    lines = [f"* {CELL}: trackers x {tracker} (MIMs x {tracker if mim is None else mim}) and paths "
             f"{strengths}, up {''.join(up)}, down {''.join(down)}, {corner} {temp:g} C VDDIO {vddio:g}",
             *_models(corner, temp), *slice_subckt(), *tracker_cards(tracker, mim),
             *_supplies(vddio), f"CLOAD PAD 0 {load:g}"]
    for p, s in strengths.items():
        lines.append(_slice(p.upper(), s, f"IN1_{p}", f"IN4_{p}"))
        pd = lv["IN4"][in4_on if p in down else in4_off]
        in1 = [(t_up, lv["IN1"][in1_on if p in up else in1_off]), (t_down, lv["IN1"][in1_off])]
        in4 = [(t_up, lv["IN4"][in4_off]), (t_down, pd)]
        lines.append(f"VIN1_{p} IN1_{p} 0 {sim.pwl(sim.ramp_points(in1, lv['IN1'][in1_off], edge))}")
        lines.append(f"VIN4_{p} IN4_{p} 0 {sim.pwl(sim.ramp_points(in4, pd, edge))}")
    meas = [f"meas tran r10 WHEN v(PAD)={lo:.6g} RISE=1 FROM={t_up:.6e}",
            f"meas tran r50 WHEN v(PAD)={vddio / 2:.6g} RISE=1 FROM={t_up:.6e}",
            f"meas tran r90 WHEN v(PAD)={hi:.6g} RISE=1 FROM={t_up:.6e}",
            f"meas tran f90 WHEN v(PAD)={hi:.6g} FALL=1 FROM={t_down:.6e}",
            f"meas tran f50 WHEN v(PAD)={vddio / 2:.6g} FALL=1 FROM={t_down:.6e}",
            f"meas tran f10 WHEN v(PAD)={lo:.6g} FALL=1 FROM={t_down:.6e}",
            # IOVDD delivers current out of its + node: i(VIOVDD) < 0
            f"meas tran ipk_r MIN i(VIOVDD) FROM={t_up:.6e} TO={t_down:.6e}",
            f"meas tran ipk_f MIN i(VIOVDD) FROM={t_down:.6e} TO={t_end:.6e}",
            f"meas tran q_r INTEG i(VIOVDD) FROM={t_up:.6e} TO={t_down:.6e}",
            f"meas tran q_f INTEG i(VIOVDD) FROM={t_down:.6e} TO={t_end:.6e}",
            f"meas tran is_r FIND i(VIOVDD) AT={t_down:.6e}",
            f"meas tran is_f FIND i(VIOVDD) AT={t_end:.6e}",
            f"meas tran gn3_max MAX v(GN3) FROM={t_up:.6e} TO={t_end:.6e}",
            f"meas tran gn3_min MIN v(GN3) FROM={t_up:.6e} TO={t_end:.6e}",
            f"meas tran gp3_max MAX v(GP3) FROM={t_up:.6e} TO={t_end:.6e}",
            f"meas tran gp3_min MIN v(GP3) FROM={t_up:.6e} TO={t_end:.6e}"]
    keys = [m.split()[2] for m in meas]
    lines += _control([f"tran {step:.3e} {t_end:.6e} 0 {step:.3e}", *meas,
                       *(f"print {k}" for k in keys)])
    text, log = _ngspice(lines, run_dir, name)
    v = _values(text)
    if "is_f" not in v:
        raise DerivationError(f"the transient did not finish; see {log}")
    t_in = edge / 2          # the inputs' 50 %, after their edge starts
    get = lambda a, b: v[b] - v[a] if a in v and b in v else None
    return {"rise": get("r10", "r90"), "fall": get("f90", "f10"),
            "delay_rise": v["r50"] - t_up - t_in if "r50" in v else None,
            "delay_fall": v["f50"] - t_down - t_in if "f50" in v else None,
            "ipeak_rise": -v["ipk_r"], "ipeak_fall": -v["ipk_f"],
            "energy_rise": -v["q_r"] * vddio, "energy_fall": -v["q_f"] * vddio,
            "istatic_rise": -v["is_r"], "istatic_fall": -v["is_f"],
            "gn3": (v["gn3_min"], v["gn3_max"]), "gp3": (v["gp3_min"], v["gp3_max"])}


# ---- the choice --------------------------------------------------------------------

def typical():
    """The typical corner: Table I's (both detectors read it typical)."""
    (n,), (p,) = (pvt_derive.classes(side)["typical"] for side in ("n", "p"))
    if n != p:
        raise DerivationError(f"Table I's typical corners differ: N {n}, P {p}")
    return n


def strength_on(strengths, cls):
    return sum(strengths[p] for p in ON[cls])


def spread(cur, codes, strengths, side, vddio):
    """max/min over the corners at the nominal temperature of one side's
    drive: I_eff(corner) x the strength that corner's code turns on."""
    t_nom = float(spec.value("pvt.nominal_temperature"))
    key = "pull_down" if side == "n" else "pull_up"
    d = [cur[c, t_nom, vddio][key]["eff"] * strength_on(strengths, side_class(codes[c, t_nom], side))
         for c in spec.value("pvt.mos_corners")]
    return max(d) / min(d)


def criterion(cur, codes, strengths, sides=("n", "p")):
    """The worst spread over the sides and both VDDIO modes."""
    return max(spread(cur, codes, strengths, s, m) for s in sides for m in spec.value("supply.vddio_modes"))


def best_ratio(cur, codes, sides, grid=0.002, span=2.0):
    """The continuous a : b : c (a = 1) of least criterion(sides): a grid over
    x = (a+b)/a and y = (a+b+c)/a, each step up to span."""
    t_nom = float(spec.value("pvt.nominal_temperature"))
    steps = np.arange(0, span + grid / 2, grid)
    x = 1 + steps[:, None] + 0 * steps[None, :]
    y = x + steps[None, :]
    on = {"fast": 1 + 0 * x, "typical": x, "slow": y}
    worst = 0 * x
    for side in sides:
        key = "pull_down" if side == "n" else "pull_up"
        for m in spec.value("supply.vddio_modes"):
            d = [cur[c, t_nom, m][key]["eff"] * on[side_class(codes[c, t_nom], side)]
                 for c in spec.value("pvt.mos_corners")]
            worst = np.maximum(worst, np.max(d, axis=0) / np.min(d, axis=0))
    i, j = np.unravel_index(np.argmin(worst), worst.shape)
    return float(worst[i, j]), {"a": 1.0, "b": float(x[i, j] - 1), "c": float(y[i, j] - x[i, j])}


def best_integers(cur, codes, ab, sides=("n", "p")):
    """The integer a, b, c >= 1 with a + b = ab of least criterion(sides)
    (ties: the smaller c, then the larger a)."""
    best = None
    for a in range(ab - 1, 0, -1):
        for c in range(1, C_MAX * ab + 1):
            s = {"a": a, "b": ab - a, "c": c}
            k = criterion(cur, codes, s, sides)
            if best is None or k < best[0] - 1e-12:
                best = (k, s)
    return best


# ---- the run --------------------------------------------------------------------------

def derive(run_dir, log=print):
    corners = spec.value("pvt.mos_corners")
    temps = [float(t) for t in spec.value("pvt.temperatures")]
    modes = spec.value("supply.vddio_modes")
    t_nom = float(spec.value("pvt.nominal_temperature"))
    typ = typical()
    high = max(modes)
    run_dir = Path(run_dir)
    codes = detector_codes()
    ref = reference_slews()
    target = {e: (1 - LAYOUT_MARGIN) * ref[e] for e in ref}
    log(f"derive: reference pad {spec.value('rate.reference_pad')}: rise {ref['rise'] * 1e9:.3f} ns, "
        f"fall {ref['fall'] * 1e9:.3f} ns; target {target['rise'] * 1e9:.3f} / {target['fall'] * 1e9:.3f} ns")

    # 1. the unit current at every point
    points = [(c, t, m) for m in modes for t in temps for c in corners]
    log(f"derive: unit currents, {len(points)} runs")
    cur = dict(zip(points, runner.fanout(lambda p: unit_current(*p, run_dir / "unit"), points,
                                         progress="derive: unit currents")))

    # 2. the ratio, then the scale
    ratio = {side: best_ratio(cur, codes, (side,)) for side in ("n", "p")}
    ratio["both"] = best_ratio(cur, codes, ("n", "p"))
    log("derive: best continuous a:b:c " + ", ".join(
        f"{k} 1:{r['b']:.2f}:{r['c']:.2f} (spread {s:.3f})" for k, (s, r) in ratio.items()))
    # the trackers grow with the paths (tracker_strength): one today's
    # frast_casbias cannot hold GN3 and GP3 against a stage many times
    # today's (the one-tracker runs below show it)
    fit = runner.fanout(lambda S: transient(typ, t_nom, high, {"a": S}, ("a",), ("a",),
                                            run_dir / "fit", f"fit_{S}", CASBIAS, tracker_strength(S)),
                        FIT_STRENGTHS, progress="derive: fit runs")
    (S1, S2), (f1, f2) = FIT_STRENGTHS, fit
    need = {}
    for e in ("rise", "fall"):
        k1 = (f1[e] - f2[e]) / (1 / S1 - 1 / S2)
        k0 = f1[e] - k1 / S1
        if target[e] <= k0:
            raise DerivationError(f"the {e} cannot reach {target[e] * 1e9:.3f} ns at any strength: "
                                  f"its floor k0 is {k0 * 1e9:.3f} ns")
        need[e] = dict(k0=k0, k1=k1, S=k1 / (target[e] - k0))
    ab = math.ceil(max(n["S"] for n in need.values()) - 1e-9)
    log(f"derive: the fit asks a+b >= {max(n['S'] for n in need.values()):.2f}: a+b = {ab}")
    for _ in range(4):
        k, strengths = best_integers(cur, codes, ab)
        tracker = tracker_strength(sum(strengths.values()))
        tt = transient(typ, t_nom, high, strengths, ON["typical"], ON["typical"], run_dir / "scale",
                       f"scale_{ab}", CASBIAS, tracker)
        log(f"derive: a, b, c = {strengths['a']}, {strengths['b']}, {strengths['c']}, hold MIMs x {tracker}: "
            f"at {typ} rise {_ns(tt['rise'])} ns, fall {_ns(tt['fall'])} ns")
        if all(tt[e] is not None and tt[e] <= target[e] for e in ("rise", "fall")):
            break
        ab += 1
    else:
        raise DerivationError(f"a+b = {ab} still misses the target")
    own = {side: best_integers(cur, codes, ab, (side,)) for side in ("n", "p")}

    # 3. the prediction at every point, with the point's code and with every path on
    runs = {}
    for c, t, m in points:
        code = codes[c, t]
        up, down = ON[side_class(code, "p")], ON[side_class(code, "n")]
        runs[c, t, m, "code"] = (up, down)
        runs[c, t, m, "all"] = (PATHS, PATHS)
    # a point whose code turns every path on both ways runs once
    todo = sorted({(c, t, m, up, down) for (c, t, m, _), (up, down) in runs.items()},
                  key=lambda r: (r[2], r[1], r[0], r[3], r[4]))
    log(f"derive: predictions, {len(todo)} transients")
    name = lambda r: f"{r[0]}_{r[1]:g}_{r[2]:g}_up{''.join(r[3])}_dn{''.join(r[4])}"
    res = dict(zip(todo, runner.fanout(lambda r: transient(*r[:3], strengths, r[3], r[4],
                                                           run_dir / "predict", name(r), CASBIAS, tracker),
                                       todo, progress="derive: predictions")))
    pred = {k: res[(k[0], k[1], k[2], *v)] for k, v in runs.items()}
    # the same paths at the typical corner with one today's frast_casbias,
    # and with its devices grown with its hold MIMs: which of the trackers'
    # parts must grow with the paths
    alt = [(m, trk, mim) for m in modes for trk, mim in ((1, 1), (tracker, tracker))]
    trackers = dict(zip(alt, runner.fanout(
        lambda r: transient(typ, t_nom, r[0], strengths, ON["typical"], ON["typical"], run_dir / "trackers",
                            f"trackers_{r[0]:g}_{r[1]}_{r[2]}", r[1], r[2]), alt,
        progress="derive: tracker runs")))
    for m in modes:
        trackers[m, CASBIAS, tracker] = pred[typ, t_nom, m, "code"]
    return dict(codes=codes, ref=ref, target=target, cur=cur, ratio=ratio, need=need, fit=fit,
                strengths=strengths, tracker=tracker, criterion=k, own=own, pred=pred, tt_check=tt,
                trackers=trackers)


def spreads(table, which):
    """{(edge, mode): max/min of the slew over the corners at the nominal temperature}."""
    t_nom = float(spec.value("pvt.nominal_temperature"))
    out = {}
    for m in spec.value("supply.vddio_modes"):
        for e in ("rise", "fall"):
            v = [table["pred"][c, t_nom, m, which][e] for c in spec.value("pvt.mos_corners")]
            out[e, m] = max(v) / min(v) if all(x is not None for x in v) else None
    return out


def rates(table):
    """{(corner, mode): bit/s} at the timing corners, the nominal temperature, the
    point's code: an edge's 10-90 % within half a bit."""
    t_nom = float(spec.value("pvt.nominal_temperature"))
    out = {}
    for c in spec.value("pvt.timing_corners"):
        for m in spec.value("supply.vddio_modes"):
            p = table["pred"][c, t_nom, m, "code"]
            s = [p["rise"], p["fall"]]
            out[c, m] = 1 / (2 * max(s)) if None not in s else None
    return out


# ---- the outputs ------------------------------------------------------------------------

def _key(*parts):
    return '"' + " ".join(p if isinstance(p, str) else f"{p:g}" for p in parts) + '"'


def _num(v):
    return '"not reached"' if v is None else f"{v:.4e}"


def write_toml(table, path):
    s = table["strengths"]
    lines = ["# The driving stage's three weighted paths, derived from measured currents.",
             "# Written by python3 -m frast.cells.frast_drvstage.derive (frast/cells/frast_drvstage/derive.py",
             "# says how); CI regenerates this file and compares (derive.check).",
             "# Unit of strength: the first frast_drvslice's (its stack and last predriver stages);",
             "# the drawing realises strength s as s times its fingers.  Path a is always on; the",
             "# detectors' slow code turns on a+b+c, the typical a+b, the fast a.", "",
             "[strength]", f"a = {s['a']}", f"b = {s['b']}", f"c = {s['c']}", "",
             "[tracker]", "# the hold capacitance on GN3 and GP3 in multiples of one frast_casbias's MIMs:",
             "# today's ratio, one tracker's to the stage's three slices of strength 1",
             f"mim = {table['tracker']}",
             "# the frast_casbias the stage places, each with its own hold MIMs (derive.py CASBIAS says why)",
             f"casbias = {CASBIAS}", "",
             "[code]", "# NS NF PS PF as the PVT detectors read them (their report's re-measured codes)"]
    lines += [f"{_key(c, t)} = \"{v}\"" for (c, t), v in table["codes"].items()]
    lines += ["", "[current]",
              "# A: one slice (strength 1) with the trackers, PAD held: harmonic mean over 10-90 % (eff)",
              "# and at VDDIO/2 (mid)"]
    for (c, t, m), d in table["cur"].items():
        for side, v in d.items():
            lines += [f"{_key(side, k, c, t, m)} = {_num(x)}" for k, x in v.items()]
    lines += ["", "[reference]", "# s: the reference pad's 10-90 % at the stated load (kit Liberty), "
              f"and the target ({LAYOUT_MARGIN:.0%} faster)"]
    lines += [f"{e} = {_num(v)}" for e, v in table["ref"].items()]
    lines += [f"target_{e} = {_num(v)}" for e, v in table["target"].items()]
    lines += ["", "[prediction]", "# s, A, J: the stage into load.stated + load.pad_own; code: the point's "
              "detector code, all: every path on"]
    for (c, t, m, w), p in table["pred"].items():
        for f in ("rise", "fall", "delay_rise", "delay_fall"):
            lines.append(f"{_key(w, f, c, t, m)} = {_num(p[f])}")
    t_nom = float(spec.value("pvt.nominal_temperature"))
    typ = typical()
    lines += ["", "[supply]", f"# IOVDD at {typ}, {t_nom:g} C, the point's code: peak current (A), "
              "energy per edge over its hold (J)"]
    for m in spec.value("supply.vddio_modes"):
        p = table["pred"][typ, t_nom, m, "code"]
        lines += [f"{_key(f, m)} = {_num(p[f])}" for f in ("ipeak_rise", "ipeak_fall", "energy_rise", "energy_fall")]
    lines += ["", "[trackers]", f"# s: {typ}, {t_nom:g} C, typical code: the slews with the trackers' devices x d and "
              "their hold MIMs x m (\"d m\")"]
    for (m, trk, mim), p in table["trackers"].items():
        lines += [f"{_key(e, f'{trk} {mim}', m)} = {_num(p[e])}" for e in ("rise", "fall")]
    lines += ["", "[spread]", "# max/min of the slew over the corners at the nominal temperature"]
    for w in ("code", "all"):
        lines += [f"{_key(w, e, m)} = {_num(v)}" for (e, m), v in spreads(table, w).items()]
    lines += ["", "[rate]", "# bit/s: the highest at which each edge's 10-90 % fits in half a bit"]
    lines += [f"{_key(c, m)} = {_num(v)}" for (c, m), v in rates(table).items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def _ns(v):
    return "-" if v is None else f"{v * 1e9:.3f}"


def write_md(table, path, runtime=None):
    s = table["strengths"]
    corners = spec.value("pvt.mos_corners")
    temps = [float(t) for t in spec.value("pvt.temperatures")]
    modes = spec.value("supply.vddio_modes")
    t_nom = float(spec.value("pvt.nominal_temperature"))
    typ, high = typical(), max(modes)
    load = spec.value("load.stated") + spec.value("load.pad_own")
    out = ["# The driving stage's weighted paths", "",
           "Written by `python3 -m frast.cells.frast_drvstage.derive` (its docstring gives the derivation). "
           "The paths and their codes: 2×VDD output buffer paper, Section II-C (slow corner: three paths, "
           "typical: two, a+b, fast: one, a) and Section II-D (the driving stage of Fig. 5). "
           "Schematic level: the hand-written frast_drvslice and frast_casbias, the kit's models, "
           "each MOS corner of cornerMOSlv.lib.", "",
           f"Strength 1 is the first frast_drvslice's (path a's schematic scaled down); every prediction's load is "
           f"load.stated + load.pad_own = {load * 1e12:g} pF.", "",
           "## Chosen", "",
           "| path | strength | on in |", "|---|---|---|",
           f"| a | {s['a']} | every code |", f"| b | {s['b']} | typical and slow |", f"| c | {s['c']} | slow |",
           "", f"Total {sum(s.values())} (today's stage: 3); the hold MIMs on GN3 and GP3 x "
           f"{table['tracker']} (from {CASBIAS} frast_casbias and the stage's own MIMs), today's one to three (see Trackers below). "
           f"Criterion: the least worst spread of the drive (I_eff x strength on) over the five corners "
           f"at {t_nom:g} C, taken over both sides and both VDDIO modes (one slice holds both stacks, so "
           f"one a:b:c serves both): {table['criterion']:.3f}. "
           f"The scale: a+b = {s['a'] + s['b']}, the least integer whose typical-code edges at {typ}, "
           f"{t_nom:g} C, {high:g} V are {LAYOUT_MARGIN:.0%} faster than the reference pad.", ""]
    out += ["### The ratio each side asks for", "",
            "| side | best a:b:c (continuous, a = 1) | its spread | best integers at this a+b | its spread "
            "| the chosen a:b:c's spread on this side |", "|---|---|---|---|---|---|"]
    for side, label in (("n", "N (pull-down, NS NF)"), ("p", "P (pull-up, PS PF)"), ("both", "both")):
        k, r = table["ratio"][side]
        sides = ("n", "p") if side == "both" else (side,)
        ki, si = (table["criterion"], s) if side == "both" else table["own"][side]
        mine = criterion(table["cur"], table["codes"], s, sides)
        out.append(f"| {label} | 1 : {r['b']:.2f} : {r['c']:.2f} | {k:.3f} | {si['a']} : {si['b']} : {si['c']} "
                   f"| {ki:.3f} | {mine:.3f} |")
    rn, rp = table["ratio"]["n"][1], table["ratio"]["p"][1]
    out += ["", f"The N side alone wants 1 : {rn['b']:.2f} : {rn['c']:.2f}, the P side 1 : {rp['b']:.2f} : "
            f"{rp['c']:.2f}: the sides want different ratios. The shared paths cost each side its spread "
            "above (last column against the fifth column's own best); a path of a strength per side "
            "(drawn as two widths in one slice) would give each side its own row.", ""]
    # codes
    out += ["## Codes (NS NF PS PF)", "",
            "As the PVT detectors read them at each point (their report, \"The PVT variation detectors\", "
            "its re-measured codes), not Table I's: the N side's paths follow NS/NF, the P side's PS/PF.", "",
            "| corner | " + " | ".join(f"{t:g} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    for c in corners:
        row = []
        for t in temps:
            code = table["codes"][c, t]
            row.append(f"{code} (N {'+'.join(ON[side_class(code, 'n')])}, P {'+'.join(ON[side_class(code, 'p')])})")
        out.append(f"| {c} | " + " | ".join(row) + " |")
    # currents
    out += ["", "## Unit currents", "",
            "One slice (strength 1) with the trackers, its inputs at their levels with one side on, PAD "
            "held by a source swept over 10-90 % of VDDIO: I_eff, the harmonic mean over the sweep (a "
            "linear load crosses 10-90 % in C dV / I_eff), and in brackets the current at VDDIO/2; mA.", ""]
    for m in modes:
        out += [f"### VDDIO = {m:g} V", "",
                "| corner | pull-down " + " | pull-down ".join(f"{t:g} C" for t in temps) +
                " | pull-up " + " | pull-up ".join(f"{t:g} C" for t in temps) + " |",
                "|---|" + "---|" * (2 * len(temps))]
        for c in corners:
            cells_ = [f"{table['cur'][c, t, m][k]['eff'] * 1e3:.3f} ({table['cur'][c, t, m][k]['mid'] * 1e3:.3f})"
                      for k in ("pull_down", "pull_up") for t in temps]
            out.append(f"| {c} | " + " | ".join(cells_) + " |")
        out.append("")
    out += [f"Drive at {t_nom:g} C relative to {typ} (I_eff x strength on, the point's code; uncompensated: "
            "I_eff alone):", "",
            "| VDDIO | side | " + " | ".join(corners) + " | spread | uncompensated spread |",
            "|---|---|" + "---|" * (len(corners) + 2)]
    for m in modes:
        for side, key in (("n", "pull_down"), ("p", "pull_up")):
            i = {c: table["cur"][c, t_nom, m][key]["eff"] for c in corners}
            d = {c: i[c] * strength_on(s, side_class(table["codes"][c, t_nom], side)) for c in corners}
            out.append(f"| {m:g} V | {side.upper()} | " + " | ".join(f"{d[c] / d[typ]:.3f}" for c in corners) +
                       f" | {max(d.values()) / min(d.values()):.3f} | {max(i.values()) / min(i.values()):.3f} |")
    # the scale
    ref, tgt = table["ref"], table["target"]
    out += ["", "## Scale", "",
            f"Reference: the kit's {spec.value('rate.reference_pad')} ({spec.value('rate.reference_corner')} "
            f"Liberty) at {spec.value('load.stated') * 1e12:g} pF: rise {_ns(ref['rise'])} ns, fall "
            f"{_ns(ref['fall'])} ns; the schematic's target, {LAYOUT_MARGIN:.0%} faster for the layout's "
            f"parasitics: {_ns(tgt['rise'])} ns, {_ns(tgt['fall'])} ns.", "",
            "| fit at | trackers | rise | fall |", "|---|---|---|---|"]
    for S, f in zip(FIT_STRENGTHS, table["fit"]):
        out.append(f"| one path of strength {S} | x {tracker_strength(S)} | {_ns(f['rise'])} ns | "
                   f"{_ns(f['fall'])} ns |")
    out += ["", "slew = k0 + k1 / S: " + "; ".join(
        f"{e}: k0 {_ns(n['k0'])} ns, k1 {n['k1'] * 1e9:.2f} ns, S >= {n['S']:.2f}" for e, n in table["need"].items()),
        "", f"The chosen paths at {typ}, {t_nom:g} C, {high:g} V, typical code (a+b): rise "
        f"{_ns(table['tt_check']['rise'])} ns, fall {_ns(table['tt_check']['fall'])} ns. "
        f"The rise sets the scale: the fall alone would ask a+b >= {table['need']['fall']['S']:.1f}, "
        f"so the N stack, at today's ratio of N to P width in a slice, is stronger than the target needs.", ""]
    # predictions
    out += ["## Predicted edges", "",
            "The stage (trackers, paths a, b, c) into the load, from its operating point pulled down: "
            "a rising edge, a hold, a falling edge; 10-90 % slew and 50 % delay from the inputs' 50 %, ns. "
            "code: the point's detector code; all: every path on.", ""]
    for m in modes:
        out += [f"### VDDIO = {m:g} V", "",
                "| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) "
                "| rise (all) | fall (all) | delay rise (all) | delay fall (all) |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
        for t in temps:
            for c in corners:
                p, a = table["pred"][c, t, m, "code"], table["pred"][c, t, m, "all"]
                out.append(f"| {c} | {t:g} C | {table['codes'][c, t]} | " +
                           " | ".join(_ns(x[f]) for x in (p, a)
                                      for f in ("rise", "fall", "delay_rise", "delay_fall")) + " |")
        out.append("")
    out += [f"## Spread (max/min of the slew over the corners at {t_nom:g} C)", "",
            "| VDDIO | edge | compensated (code) | uncompensated (all on) |", "|---|---|---|---|"]
    sc, sa = spreads(table, "code"), spreads(table, "all")
    fmt = lambda v: "-" if v is None else f"{v:.3f}"
    for m in modes:
        for e in ("rise", "fall"):
            out.append(f"| {m:g} V | {e} | {fmt(sc[e, m])} | {fmt(sa[e, m])} |")
    out += ["", "## Highest data rate", "",
            f"At {t_nom:g} C with the point's code: each edge's 10-90 % within half a bit, so 1 / (2 x the "
            "slower edge's slew) (one bit per half period of the toggle, rate.bits_per_s).", "",
            "| corner | VDDIO | rate | required |", "|---|---|---|---|"]
    req = dict(zip(modes, spec.value("rate.bits_per_s")))
    for (c, m), v in rates(table).items():
        out.append(f"| {c} | {m:g} V | {'-' if v is None else f'{v / 1e6:.0f} Mbit/s'} | {req[m] / 1e6:.0f} Mbit/s |")
    out += ["", f"## IOVDD at {typ}, {t_nom:g} C, the point's code", "",
            "Peak current out of IOVDD and its energy per edge (over the edge's hold, "
            f"{HOLD_FACTOR * spec.value('bench.hold_steps')} steps, with the static current at the hold's end).", "",
            "| VDDIO | edge | peak | energy | static at the end |", "|---|---|---|---|---|"]
    for m in modes:
        p = table["pred"][typ, t_nom, m, "code"]
        for e in ("rise", "fall"):
            out.append(f"| {m:g} V | {e} | {p['ipeak_' + e] * 1e3:.1f} mA | {p['energy_' + e] * 1e12:.2f} pJ "
                       f"| {p['istatic_' + e] * 1e6:.2f} uA |")
    out += ["", "## Trackers", "",
            f"One today's frast_casbias drives GN3 and GP3 into three slices of strength 1; the paths here "
            f"are {sum(s.values())}. Through MN3's and MP3's gate-drain capacitance a PAD edge pulls "
            "GN3 and GP3 along; the trackers' hold MIMs (CGN3, CGP3) are what holds them. "
            f"At {typ}, {t_nom:g} C, typical code, the chosen paths with the trackers' devices x d and "
            "hold MIMs x m: slews, ns, and GN3, GP3 (min, max) during the edges, V.", "",
            "| VDDIO | d | m | rise | fall | GN3 | GP3 |", "|---|---|---|---|---|---|---|"]
    for (m, trk, mim), p in sorted(table["trackers"].items(), key=lambda kv: (-kv[0][0], kv[0][1], kv[0][2])):
        out.append(f"| {m:g} V | {trk} | {mim} | {_ns(p['rise'])} | {_ns(p['fall'])} | "
                   f"{p['gn3'][0]:.3f}, {p['gn3'][1]:.3f} | {p['gp3'][0]:.3f}, {p['gp3'][1]:.3f} |")
    out += ["", "The trackers' outputs during the edges (min, max), V, at the nominal temperature, the point's code:", "",
            "| corner | VDDIO | GN3 | GP3 |", "|---|---|---|---|"]
    for m in modes:
        for c in corners:
            p = table["pred"][c, t_nom, m, "code"]
            out.append(f"| {c} | {m:g} V | {p['gn3'][0]:.3f}, {p['gn3'][1]:.3f} | {p['gp3'][0]:.3f}, {p['gp3'][1]:.3f} |")
    if runtime:
        out += ["", f"Runs: {runtime}."]
    Path(path).write_text("\n".join(out) + "\n")
    return path


# ---- the comparison CI makes --------------------------------------------------------------

def _flatten(d, prefix=""):
    out = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(_flatten(v, f"{prefix}{k}."))
        else:
            out[prefix + k] = v
    return out


def check(committed_dir, regenerated_dir):
    """What differs between the committed paths.toml and a regenerated one:
    the strengths (the paths' and the trackers') exactly, every other number within tolerance.committed_rel,
    every text (a code, 'not reached') exactly; [] where they agree."""
    rel = spec.value("tolerance.committed_rel")
    a, b = (_flatten(tomllib.loads((Path(d) / PATHS_TOML).read_text()))
            for d in (committed_dir, regenerated_dir))
    out = []
    for k in sorted(set(a) | set(b)):
        if k not in a or k not in b:
            out.append(f"{k}: only in the {'regenerated' if k in b else 'committed'} file")
            continue
        x, y = a[k], b[k]
        if k.startswith(("strength.", "tracker.")) or isinstance(x, str) or isinstance(y, str):
            if x != y:
                out.append(f"{k}: committed {x}, regenerated {y}")
        elif abs(x - y) > rel * max(abs(x), abs(y)):
            out.append(f"{k}: committed {x:.4e}, regenerated {y:.4e} (more than {rel:.0%} apart)")
    return out


FILES = (PATHS_TOML, DERIVATION_MD)


def regenerate(out):
    """The derivation run anew into out (the flow's derivation stage): its
    paths.toml and derivation.md, for check() against the committed ones."""
    out = Path(out)
    table = derive(out / "runs", log=lambda *a: None)
    n = sum(1 for _ in (out / "runs").rglob("*.log"))
    write_toml(table, out / PATHS_TOML)
    write_md(table, out / DERIVATION_MD, f"{n} ngspice runs, one thread each")
    return out


def main(argv=None):
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=None,
                    help="where paths.toml and derivation.md go (default: the build tree)")
    a = ap.parse_args(argv)
    out = a.out or runner.BUILD / CELL / "derivation"
    t0 = time.monotonic()
    try:
        kit.check()
        table = derive(runner.BUILD / CELL / "derive")
    except kit.NoKit as e:
        print(f"error: {e}")
        return 2
    cpu = sum(r["tool_cpu"] for r in runner.LEDGER.values())
    n = sum(r["tool_runs"] for r in runner.LEDGER.values())
    runtime = f"{n} ngspice runs, {cpu:.0f} s of ngspice CPU, {time.monotonic() - t0:.0f} s wall on {runner.cores()} cores"
    out.mkdir(parents=True, exist_ok=True)
    write_toml(table, out / PATHS_TOML)
    # the committed table states the runs, not their seconds (which vary)
    write_md(table, out / DERIVATION_MD, f"{n} ngspice runs, one thread each")
    s = table["strengths"]
    print(f"frast.cells.frast_drvstage.derive: a, b, c = {s['a']}, {s['b']}, {s['c']}; {runtime}")
    print(f"frast.cells.frast_drvstage.derive: wrote {out / PATHS_TOML} and {out / DERIVATION_MD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
