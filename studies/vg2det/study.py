#!/usr/bin/env python3
"""Schematic-level study of frast_vg2det, the Vg2 generator of the pad
(2×VDD output buffer paper, Section II-D 2), Fig. 6), for this project's
driving stage (frast_drvstage).

Run from the repo root (one ngspice a core, one thread each; the decks,
logs and waveforms go to the run folder, never into the repository):

    nice -n 19 taskset -c 2-7 python3 studies/vg2det/study.py --stage <the stage's extracted netlist>
        [--run DIR] [--only levels,band,power_up,load,charge,decap,stage,remeasure]
        [--pvt corner:temp,...] [--quick] [--table-only]

About 10 minutes on 6 cores; every section by default, into DIR/summary.json
(a section run alone replaces its part), then table.md.  --table-only
writes table.md again from DIR/summary.json; --pvt runs the levels, band
and power-up at those points only (not the study's figures).

The candidate is the hand-written schematic beside this file
(frast_vg2det.cdl); every deck simulates it as written (its M cards as the
kit's subcircuits, its isolbox cards at the w and l that give the card's a
and p, the tub on IOVDD as the ring ties it, its cap_cmim at cap_typ).  The
stage is its kpex netlist (a CI clone's build/frast_drvstage/pex/
frast_drvstage_pex.spice), driven as the held-state bench drives it
(frast/signoff/held.py: its transitions, break before make, the outside
driver), with VG2 from the generator instead of an ideal source and each
IN1 as an ideal Vg1 generator would give it: VG2 + (VDDIO - VG2) x its
logic level (the frast_vg1ls still to come; its low level is VG2's).

Sections (table.md, in this order):
  levels    the operating point at VDDIO 1.08 .. 2.64 V (the spec's modes
            and tolerance), VDD 1.2 V, every MOS corner and temperature:
            the generator alone, and with the stage in each of its held
            states (its DC load on VG2); VG2 against VDDIO - VDD (2 x VDD
            mode), 0 and max(0, VDDIO - VDD) (1 x VDD mode); the static
            currents of the generator from IOVDD and VDD (own 0 V sources in
            its supply pins); every device pair and junction at every point.
  band      VDDIO swept 0 -> 2.64 -> 0 V in BAND_STEPS steps each way (VDD
            1.2 V up first): where VG2 leaves 0.1 V and where it comes
            within 0.1 V of VDDIO - VDD, up and down, every corner and
            temperature; bench (numpy) and ngspice .meas (FIND ... WHEN).
  power_up  the generator and the stage (tri-stated, PAD at the light load,
            inputs as the stage's power_up() gives them with VG2 the
            generator's): VDD first then VDDIO 0 -> 2.4 V in 10 ns and in
            10 us, and VDDIO first (reported), every corner and temperature;
            every pair and junction of the generator (and the stage's).
  load      the stage's held-state transitions (and the data pattern's
            first run) at the stated load (spec load.stated + load.pad_own),
            mos_tt and mos_ss, 27 C, both modes, held LOAD_HOLD_STEPS bench
            steps after the last event: VG2's deviation from its level
            before the first event, and the time until it stays within
            RECOVER_V of that level; the stage's worst pair and junction
            with the generator against the same runs with an ideal VG2.
  charge    the charge an ideal VG2 takes in over the stage's edges (mos_tt,
            both modes), as drawn and with the stage's GP3 hold MIMs re-tied
            from VG2 to IOVSS (a what-if on the extracted netlist).
  decap     the load runs PD>PU and PU>PD with the decoupling (MCDEC, CDECS) at
            DECAP_SCALES of its size: what a smaller one costs.
  stage     the stage with an ideal VG2 (the held-state transitions at the
            light load, where its stress peaks): at VDDIO 2.64 V with VG2 =
            VDD (the paper's level), VDDIO - VDD and VDDIO / 2; and inside
            the band with VG2 = 0 (a switch between the bands) against
            VG2 = VDDIO - VDD.
  remeasure the worst generator pair and junction of each transient group,
            and the stage's worst pair in the load runs, by ngspice's .meas
            on the same decks.
--quick: levels and band at mos_tt 27 C only, no power-up, the load runs
of 2.4 V mos_tt.
"""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import cells, figures, kit, runner, spec  # noqa: E402
from frast.signoff import held, sim  # noqa: E402

CAND = HERE / "frast_vg2det.cdl"
STAGE = "frast_drvstage"
PRE = "g_"                    # the generator's inner nets in a flattened deck

# the spec's numbers this study runs at (spec.toml)
VDD, TOL, RAMPS = (spec.value(f"supply.{k}") for k in ("vdd", "tolerance", "power_up_ramps"))
MODES = sorted(spec.value("supply.vddio_modes"))
LIMIT, FWD = spec.value("stress.limit"), spec.value("stress.forward_limit")
CORNERS, TEMPS, TNOM, TIMING = (spec.value(f"pvt.{k}") for k in
                                ("mos_corners", "temperatures", "nominal_temperature", "timing_corners"))
STEP = spec.value("bench.step")
# the level test's VDDIO points: each mode and its tolerance
POINTS = [round(m * (1 + s * TOL), 6) for m in MODES for s in (-1, 0, 1)]
BANDS = [(round(m * (1 - TOL), 6), round(m * (1 + TOL), 6)) for m in MODES]
WINDOW = 0.1                  # V: the level test's window (the issue's: within 0.1 V of target)
BAND_STEPS = 5000             # steps of each 0 -> 2.64 V (and back) ramp of the band sweep
BAND_STEP = 20e-9             # s a step: 100 us a ramp, slow against the regulator (< 1 us)
LOAD_HOLD_STEPS = 40000       # bench steps held after the last event of a load run (400 ns)
RECOVER_V = 0.02              # V: recovered once VG2 stays within this of its level before
STATES = ("PU", "PD", "Z0", "Z1")    # the stage's held states of the DC test (PU1, PD1: path a's)
STAGE_POINTS = [("mos_ss", -40), ("mos_ff", 125), ("mos_fs", 125), ("mos_tt", 27)]


def mode_of(vddio):
    """1 x VDD below the midpoint of the two bands, 2 x VDD above."""
    return MODES[0] if vddio < (BANDS[0][1] + BANDS[1][0]) / 2 else MODES[1]


def target(vddio):
    """The stage's levels() at its two modes: VDDIO - VDD in the 2 x VDD mode,
    0 in the 1 x VDD mode."""
    return vddio - VDD if mode_of(vddio) == MODES[1] else 0.0


def law(vddio, vdd=VDD):
    """The stage's power-up assumption, clamp(VDDIO - VDD, 0, VDD), here
    max(0, VDDIO - VDD): what its benches hold VG2 at in both modes."""
    return max(0.0, vddio - vdd)


# ---- the candidate ----------------------------------------------------------

@dataclass
class Dev:
    name: str
    kind: str          # M, D (isolbox), C (cap_cmim)
    nets: list
    model: str
    params: dict


def candidate(path=CAND):
    """(ports, [Dev]) of the hand-written schematic."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(r"^\.SUBCKT\s+\S+\s+(.*?)$(.*?)^\.ENDS", text, re.S | re.M | re.I)
    ports, devs = m.group(1).split(), []
    for line in m.group(2).splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        n = {"M": 4, "D": 3, "C": 2}[t[0][0].upper()]
        devs.append(Dev(t[0], t[0][0].upper(), t[1:n + 1], t[n + 1],
                        dict(kv.split("=") for kv in t[n + 2:])))
    return ports, devs


def si(x):
    """A SPICE number with a unit suffix (u, p, f, n) as a float."""
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(x[:-1]) * mult[x[-1]] if x[-1] in mult else float(x)


def net(x, ports, pre=PRE):
    """A schematic net as the flattened deck names it: ports as they are, a
    tub (the kit's LVS names no net on it) on IOVDD, its ring's tie, the
    rest prefixed."""
    if x in ports:
        return x
    return "IOVDD" if x.upper().startswith("TUB") else pre + x


def gen_lines(ports, devs, pre=PRE):
    """The candidate as ngspice cards, flattened."""
    out = ["* frast_vg2det (studies/vg2det/frast_vg2det.cdl), flattened"]
    for d in devs:
        nets = " ".join(net(x, ports, pre) for x in d.nets)
        if d.kind == "M":
            p = d.params
            out.append(f"X{d.name} {nets} {d.model} w={p['w']} l={p['l']} ng={p.get('ng', '1')}")
        elif d.kind == "D":
            # w x l = a and 2 (w + l) = p of the nBuLay (isolbox's own w, l)
            a, p = si(d.params["a"]) * 1e12, si(d.params["p"]) * 1e6
            s = p / 2
            w = (s + math.sqrt(max(s * s - 4 * a, 0.0))) / 2
            out.append(f"X{d.name} {nets} {d.model} w={w:.4f}u l={s - w:.4f}u")
        else:
            p = d.params
            out.append(f"X{d.name} {nets} {d.model} w={p['w']} l={p['l']} m={p.get('m', '1')}")
    return out


def gen_nodes(ports, devs, pre=PRE):
    return sorted({net(x, ports, pre) for d in devs for x in d.nets})


CAP_LIB = f".lib {kit.path('libs.tech/ngspice/models/cornerCAP.lib')} cap_typ"   # CDECS's card


def models(corner, temp):
    """The kit's MOS, diode (isolbox) and MIM models at a corner, and the temperature."""
    libs = (("cornerMOSlv.lib", corner), ("cornerDIO.lib", kit.diode_corner(corner)))
    return [f".lib {kit.path('libs.tech/ngspice/models/' + f)} {c}" for f, c in libs] + [CAP_LIB, f".temp {temp:g}"]


def op_control():
    """The control block of an operating point: every node and branch printed."""
    return [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
            "op", "print all", "quit", ".endc", ".end"]


# ---- stress of the generator's devices --------------------------------------

def gen_stress(ports, devs, v, pre=PRE):
    """({(device, pair): max |V|}, {(device or well, junction): max forward V},
    {MIM: max |V|}) of the generator's devices from node waveforms v (name
    -> array, lower case; an operating point: arrays of one)."""
    g = lambda x: v[net(x, ports, pre).lower()]
    pairs, fwd, mim = {}, {}, {}
    for d in devs:
        if d.kind == "M":
            t = dict(zip("DGSB", (g(x) for x in d.nets)))
            for p in held.PAIRS:
                pairs[(d.name, p)] = float(np.max(np.abs(t[p[0]] - t[p[1]])))
            sign = -1.0 if "pmos" in d.model else 1.0
            for j in held.JUNCTIONS:
                fwd[(d.name, j)] = float(np.max(sign * (t[j[1]] - t[j[0]])))
            if "pmos" in d.model and net(d.nets[3], ports, pre) != "IOVSS":
                fwd[(f"NWell {d.nets[3]}", "SUB-NW")] = float(np.max(g("IOVSS") - t["B"]))
        elif d.kind == "D":
            pw, ring, sub = (g(x) for x in d.nets)
            fwd[(f"isolbox {d.nets[0]}", "PW-NW")] = float(np.max(pw - ring))
            fwd[(f"isolbox {d.nets[0]}", "SUB-NW")] = float(np.max(sub - ring))
        else:
            mim[d.name] = float(np.max(np.abs(g(d.nets[0]) - g(d.nets[1]))))
    return pairs, fwd, mim


def merge_max(acc, new, where):
    for k, v in new.items():
        if k not in acc or v > acc[k][0]:
            acc[k] = (v, where)


# ---- running decks -----------------------------------------------------------

def op_run(text, run_dir):
    """The operating point of a deck (its control block: op, print all),
    from sim.op_hint's nodesets; {name: value}, names lower case."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    hint = sim.op_hint(text, run_dir)
    if hint:
        text = text.replace("\n.control\n", "\n" + "\n".join(hint) + "\n.control\n", 1)
    (run_dir / "op.spice").write_text(text)
    r = runner.run(["ngspice", "-b", "op.spice"], run_dir, "op.log")
    vals = {n.lower(): float(x) for n, x in re.findall(r"^(\S+) = (\S+)$", r.text(), re.M)}
    if "vg2" not in vals:
        raise runner.ToolFailed(f"no operating point; see {r.log}")
    return vals


def tran_run(text, run_dir, t_end):
    """A transient deck (writes wave.txt and prints its .meas); (waveforms,
    {meas: value}, stopped-or-None)."""
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    wave, r = sim.simulate(text, run_dir)
    meas = {n.lower(): float(x) for n, x in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", r.text(), re.M)}
    return wave, meas, sim.stopped(wave["time"], t_end)


# ---- levels: operating points --------------------------------------------------

def stage_body(netlist):
    """The stage's extracted cell, flattened (sim.deck_head's way)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    return re.search(r"^\.SUBCKT.*?\n(.*?)^\.ENDS", text, re.S | re.M | re.I).group(1).rstrip()


def supplies(vddio, vdd=VDD):
    """The rails, as sim.deck_head names them."""
    return ["VIOVSS IOVSS 0 0", f"VIOVDD IOVDD 0 {vddio:g}", f"VVDD VDD 0 {vdd:g}"]


def bare(wave):
    """Waveforms by bare node name (v(x) -> x), lower case."""
    return {k[2:-1]: v for k, v in wave.items() if k.startswith("v(")}


def gen_supply_lines(ports, devs):
    """The generator with its supply pins on sources of its own: VGIO, VGDD
    (0 V) from the rails, so that its currents are read apart."""
    lines = gen_lines(ports, devs)
    ren = {"IOVDD": "G_IOVDD", "VDD": "G_VDD"}
    out = []
    for line in lines:
        t = line.split()
        if t and t[0].startswith("X"):
            k = 5 if "sg13_lv" in line else (4 if "isolbox" in line else 3)
            t = [t[0]] + [ren.get(x, x) for x in t[1:k]] + t[k:]
            line = " ".join(t)
        out.append(line)
    return out + ["VGIO G_IOVDD IOVDD 0", "VGDD G_VDD VDD 0"]


def gen_view(vals):
    """Operating-point values as arrays of one, by node name."""
    return {k: np.array([x]) for k, x in vals.items()}


def level_deck(ports, devs, corner, temp, vddio, netlist=None, state=None):
    lines = [f"* frast_vg2det operating point: VDDIO {vddio:g} V, {corner}, {temp:g} C, "
             + (f"stage in {state}" if state else "alone"), *models(corner, temp)]
    lines += gen_supply_lines(ports, devs)
    lines += supplies(vddio)
    if netlist:
        mod = cells.module(STAGE)
        lines += ["* the stage, extracted", stage_body(netlist)]
        lv = mod.levels(vddio)
        ins = {**mod.BIAS, **{k: v for k, v in mod.HELD[state].items() if k != mod.OUTPUT}}
        for pin in mod.INPUTS:
            if pin == "VG2":
                continue
            if pin.startswith("IN1_"):
                # an ideal Vg1 generator: VG2, or VDDIO
                lines.append(f"B{pin} {pin} 0 V = {'V(IOVDD)' if ins[pin] else 'V(VG2)'}")
            else:
                lines.append(f"V{pin} {pin} 0 {lv[pin][ins[pin]]:g}")
        pad = mod.HELD[state].get(mod.OUTPUT)
        if pad is not None:
            lines.append(f"VPAD PADX 0 {vddio if pad else 0:g}")
            lines.append(f"RPAD PAD PADX {spec.value('bench.outside_driver_r'):g}")
        lines.append(f"CLOAD PAD 0 {spec.value('load.pad'):g}")
    return "\n".join(lines + op_control()) + "\n"


def run_levels(ports, devs, root, pvt, netlist):
    jobs = [(c, t, v, s) for c, t in pvt for v in POINTS for s in ((None,) + (STATES if netlist else ()))]

    def one(j):
        c, t, v, s = j
        d = root / "levels" / f"{c}_{t:g}C_{v:g}V_{s or 'alone'}"
        vals = op_run(level_deck(ports, devs, c, t, v, netlist if s else None, s), d)
        pairs, fwd, mim = gen_stress(ports, devs, gen_view(vals))
        return dict(corner=c, temp=t, vddio=v, state=s, vg2=vals["vg2"],
                    i_io=-vals["vgio#branch"], i_dd=-vals["vgdd#branch"],
                    pairs=pairs, fwd=fwd, mim=mim)
    return runner.fanout(one, jobs, progress="levels")


# ---- band: slow VDDIO sweeps ------------------------------------------------

def band_deck(ports, devs, corner, temp):
    n, dt = BAND_STEPS, BAND_STEP
    top = max(POINTS)
    t1 = n * dt                      # VDD's ramp and settle before VDDIO moves
    t2, t3 = 2 * t1, 3 * t1
    nodes = gen_nodes(ports, devs)
    lines = [f"* frast_vg2det band sweep: {corner}, {temp:g} C", *models(corner, temp),
             *gen_lines(ports, devs), "VIOVSS IOVSS 0 0",
             f"VVDD VDD 0 PWL(0 0 {t1 / 10:.6e} {VDD:g})",
             f"VIOVDD IOVDD 0 PWL(0 0 {t1:.6e} 0 {t2:.6e} {top:g} {t3:.6e} 0)"]
    meas = [f"meas tran up_leave FIND v(iovdd) WHEN v(vg2)={WINDOW:g} RISE=1",
            f"meas tran dn_leave FIND v(iovdd) WHEN v(vg2)={WINDOW:g} FALL=LAST",
            f"meas tran vg2_top FIND v(vg2) AT={t2:.6e}"]
    ctl = sim.deck_control("wave.txt", t3, nodes, ("VIOVDD", "VVDD"), step=dt)
    return "\n".join(lines + ctl[:-3] + meas + ctl[-3:]) + "\n", (t1, t2, t3)


def run_band(ports, devs, root, pvt):
    def one(j):
        c, t = j
        text, (t1, t2, t3) = band_deck(ports, devs, c, t)
        w, meas, stop = tran_run(text, root / "band" / f"{c}_{t:g}C", t3)
        tt, vio, vg = w["time"], w["v(iovdd)"], w["v(vg2)"]
        out = dict(corner=c, temp=t, stopped=stop, meas=meas)
        for side, sel in (("up", (tt >= t1) & (tt <= t2)), ("down", tt > t2)):
            x, y = vio[sel], vg[sel]
            order = np.argsort(x)
            x, y = x[order], y[order]
            zero = y <= WINDOW                  # within 0.1 V of 0
            track = np.abs(y - (x - VDD)) <= WINDOW
            # the highest VDDIO below which VG2 is within 0.1 V of 0 all the way,
            # and the lowest above which it tracks VDDIO - VDD all the way
            out[f"{side}_zero_to"] = float(x[np.argmin(zero)] if not zero.all() else x[-1])
            out[f"{side}_track_from"] = float(x[np.nonzero(~track)[0][-1] + 1] if not track.all() else x[0])
            out[f"{side}_x"], out[f"{side}_y"] = x, y
        # the sweep's own stress (its points are quasi-DC)
        out["pairs"], out["fwd"], out["mim"] = gen_stress(ports, devs, bare(w))
        grid = np.linspace(0.0, max(POINTS), 265)
        out["hyst"] = float(np.max(np.abs(np.interp(grid, out["up_x"], out["up_y"])
                                          - np.interp(grid, out["down_x"], out["down_y"]))))
        out["law_err"] = float(np.max(np.abs(np.interp(grid, out["up_x"], out["up_y"])
                                             - np.maximum(0, grid - VDD))))
        for k in ("up_x", "up_y", "down_x", "down_y"):
            out[k] = None
        return out
    return runner.fanout(one, pvt, progress="band")


# ---- the stage with the generator -------------------------------------------

def logic_source(tr, ch, edge, levels):
    changes = [(t, levels[lvl]) for t, c, lvl in tr.events if c == ch]
    return sim.pwl(sim.ramp_points(changes, levels[tr.begin[ch]], edge))


def stage_deck(ports, devs, netlist, mode, corner, temp, tr, load, nodes, t_end, ideal=None):
    """The held-state bench's deck of one transition (held.deck's sources,
    the outside driver) with VG2 from the generator, or an ideal VG2 at
    `ideal` V; each IN1 an ideal Vg1 generator: VG2 + (VDDIO - VG2) x its
    logic level."""
    mod = cells.module(STAGE)
    lv = mod.levels(mode)
    edge = spec.value("bench.input_edge")
    lines = sim.deck_head(STAGE, netlist, mode, corner, temp, f"with frast_vg2det {tr.name}", load=load)
    lines.insert(1, CAP_LIB)
    if ideal is None:
        lines += gen_supply_lines(ports, devs)
    else:
        lines.append(f"VVG2 VG2 0 {ideal:g}")
    for pin in mod.INPUTS:
        if pin == "VG2":
            continue
        if pin.startswith("IN1_"):
            lines.append(f"VL{pin} L{pin} 0 {logic_source(tr, pin, edge, (0.0, 1.0))}")
            lines.append(f"B{pin} {pin} 0 V = V(VG2) + (V(IOVDD) - V(VG2)) * V(L{pin})")
        else:
            lines.append(f"V{pin} {pin} 0 {logic_source(tr, pin, edge, lv[pin])}")
    lines += [f"VEXT EXT 0 {logic_source(tr, held.EXT, spec.value('bench.outside_driver_edge'), (0.0, mode))}",
              f"VEXTON EXTON 0 {logic_source(tr, held.EXT_ON, edge, (0.0, 1.0))}",
              *held._outside_switch(mod)]
    t0 = tr.t_first
    meas = [f"meas tran vg2_before FIND v(vg2) AT={t0:.6e}",
            f"meas tran vg2_max MAX v(vg2) FROM={t0:.6e} TO={t_end:.6e}",
            f"meas tran vg2_min MIN v(vg2) FROM={t0:.6e} TO={t_end:.6e}"]
    ctl = sim.deck_control("wave.txt", t_end, nodes, ("VIOVDD", "VVDD") + (("VVG2",) if ideal is not None else ()))
    ctl = ctl[:-3] + meas + ctl[-3:]
    return "\n".join(lines + ctl) + "\n"


def stretched(tr, hold_steps):
    """A transition held hold_steps bench steps after its last event."""
    last = max([t for t, _, _ in tr.events] or [tr.t_first])
    return last + hold_steps * STEP


def run_load(ports, devs, root, netlist, points, names, ideal=True):
    fingers, wells, probe = held.probes(STAGE, netlist)
    base = set(probe) | {"VG2", "IOVDD", "VDD"}
    nodes = {False: sorted(base | set(gen_nodes(ports, devs))), True: sorted(base)}
    trs = {t.name: t for t in held.transitions(STAGE)}
    load = spec.value("load.stated") + spec.value("load.pad_own")
    jobs = [(m, c, t, n, i) for m, c, t in points for n in names for i in ((False, True) if ideal else (False,))]

    def one(j):
        m, c, t, n, ideal = j
        tr = trs[n]
        t_end = stretched(tr, LOAD_HOLD_STEPS)
        d = root / "load" / f"{m:g}V_{c}_{t:g}C_{n.replace('>', '-')}{'_ideal' if ideal else ''}"
        text = stage_deck(ports, devs, netlist, m, c, t, tr, load, nodes[ideal], t_end,
                          ideal=cells.module(STAGE).levels(m)["VG2"][0] if ideal else None)
        w, meas, stop = tran_run(text, d, t_end)
        tt, vg = w["time"], w["v(vg2)"]
        t0 = tr.t_first
        before = float(np.interp(t0, tt, vg))
        after = tt >= t0
        dev = vg[after] - before
        off = np.nonzero(np.abs(dev) > RECOVER_V)[0]
        rec = float(tt[after][off[-1]] - max(tt2 for tt2, _, _ in tr.events)) if len(off) else 0.0
        out = dict(mode=m, corner=c, temp=t, name=n, ideal=ideal, stopped=stop, meas=meas,
                   before=before, dmax=float(dev.max()), dmin=float(dev.min()), recover=rec,
                   settled_end=bool(len(off) == 0 or off[-1] < len(dev) - 1),
                   stage=held.stress_of(fingers, w), stage_fwd=held.forward_of(STAGE, fingers, wells, w))
        if not ideal:
            out["pairs"], out["fwd"], out["mim"] = gen_stress(ports, devs, bare(w))
        return out
    return runner.fanout(one, jobs, progress="load")


# ---- power-up: the generator and the stage while the supplies ramp ---------

def power_up_deck(ports, devs, netlist, case, nodes):
    """held.power_up_deck's run (every supply and input a waveform of its
    own, the outside driver off) with VG2 from the generator instead of its
    source and each IN1 on VG2 (an ideal Vg1 generator's low level: the
    stage is tri-stated)."""
    out = []
    for line in held.power_up_deck(STAGE, netlist, case, nodes).splitlines():
        f = line.split()
        if f[:1] == ["VVG2"]:
            out += gen_supply_lines(ports, devs)
            continue
        if f and f[0].startswith("VIN1_"):
            line = f"B{f[0][1:]} {f[1]} 0 V = V(VG2)"
        elif f[:1] == ["wrdata"]:
            line = " ".join(x for x in f if x.lower() != "i(vvg2)")
        elif f[:1] == ["quit"]:
            out += [f"meas tran vg2_max MAX v(vg2) FROM=0 TO={case['t_end']:.6e}",
                    f"meas tran vg2_min MIN v(vg2) FROM=0 TO={case['t_end']:.6e}"]
        out.append(line)
    out.insert(1, CAP_LIB)
    return "\n".join(out) + "\n"


# The stage's VG2 as a lumped load where the generator's power-up runs
# without it: its extracted capacitance from VG2 (0.87 pF, nearly all the
# GP3 hold MIMs: GP3 sits near PAD + |Vtp| while the stage is tri-stated
# and PAD low) to IOVSS, and its MP2 gates' (about 0.3 pF, their NP1 pulled
# to IOVDD by MBP) to IOVDD.
LUMPED = (("IOVSS", 0.87e-12), ("IOVDD", 0.3e-12))


def power_up_alone_deck(ports, devs, case, nodes):
    """The generator alone (its VG2 on LUMPED) on the power-up run's supplies."""
    lines = [f"* frast_vg2det alone: {case['transition']}, {case['corner']}, {case['temp']:g} C",
             *models(case["corner"], case["temp"]), *gen_supply_lines(ports, devs),
             "VIOVSS IOVSS 0 0", f"VIOVDD IOVDD 0 {sim.pwl(case['pwl']['IOVDD'])}",
             f"VVDD VDD 0 {sim.pwl(case['pwl']['VDD'])}",
             *(f"CSTAGE{k} VG2 {n} {c:g}" for k, (n, c) in enumerate(LUMPED))]
    ctl = sim.deck_control("wave.txt", case["t_end"], nodes, ("VIOVDD", "VVDD"), step=case["step"])
    return "\n".join(lines + ctl) + "\n"


def run_power_up(ports, devs, root, netlist, pvt):
    fingers, wells, probe = held.probes(STAGE, netlist)
    gnodes = gen_nodes(ports, devs)
    nodes = sorted(set(probe) | set(gnodes) | {"VG2", "IOVDD", "VDD"})
    jobs = [(c, t, first, ramp, alone) for c, t in pvt for first in ("VDD", "VDDIO") for ramp in RAMPS
            for alone in (True, False)]

    def one(j):
        c, t, first, ramp, alone = j
        case = held.power_up_case(STAGE, netlist, c, t, first, ramp)
        d = root / "power_up" / f"{c}_{t:g}C_{first}_first_{ramp * 1e9:g}ns{'_alone' if alone else ''}"
        text = (power_up_alone_deck(ports, devs, case, gnodes) if alone
                else power_up_deck(ports, devs, netlist, case, nodes))
        w, meas, stop = tran_run(text, d, case["t_end"])
        v = bare(w)
        # VG2 against the stage's power-up assumption, from where both supplies are up
        law_v = np.clip(v["iovdd"] - v["vdd"], 0.0, v["vdd"])
        pairs, fwd, mim = gen_stress(ports, devs, v)
        out = dict(corner=c, temp=t, first=first, ramp=ramp, alone=alone, stopped=stop, meas=meas,
                   vg2_max=float(v["vg2"].max()), vg2_min=float(v["vg2"].min()),
                   law_dev=float(np.max(np.abs(v["vg2"] - law_v))), pairs=pairs, fwd=fwd, mim=mim)
        if not alone:
            out["stage"] = held.stress_of(fingers, w)
            out["stage_fwd"] = held.forward_of(STAGE, fingers, wells, w)
        return out
    return runner.fanout(one, jobs, progress="power-up")


# ---- the stage with an ideal VG2 at other levels ----------------------------

def run_stage(root, netlist, cases):
    """cases: [(tag, VDDIO, VG2 level, points, transitions or None)]: the
    held-state transitions at the light load with VG2 (and each IN1's low
    level, the Vg1 generator's) at the level; {tag: (worst pairs, worst
    forward)}."""
    mod = cells.module(STAGE)
    orig = mod.levels
    out = {}
    try:
        for tag, vddio, vg2, points, only in cases:
            def lv(mode, vdd=None, vg2=vg2):
                o = orig(mode, vdd)
                return {k: ((vg2, v[1]) if k == "VG2" or k.startswith("IN1_") else v) for k, v in o.items()}
            mod.levels = lv
            trs = [t for t in held.transitions(STAGE) if not held.is_pattern(t.name)
                   and (only is None or t.name in only)]
            planned = [held._planned("stage", STAGE, netlist, vddio, c, float(t), tr, spec.value("load.pad"), None,
                                     f"{tag}_{c}_{t:g}C_{tr.name.replace('>', '-')}", f"{tag}_{c}_{t:g}C_from_{tr.start}")
                       for c, t in points for tr in trs]
            res = held.execute(planned, root / "stage", tag, "stage with an ideal VG2")
            w = held.worst(res)
            pairs = sorted(((v, d, p, r.corner, r.temp, r.transition) for (d, p), (v, r) in w.items()), reverse=True)
            fw = sorted(((v, k, r.corner, r.temp, r.transition) for k, (v, r) in figures.worst_forward(res).items()),
                        reverse=True)
            out[tag] = dict(vddio=vddio, vg2=vg2, pairs=pairs[:6], fwd=fw[:2],
                            over=sorted({d for v, d, p, *_ in pairs if v > LIMIT}),
                            failures=sum(len(r.failures) for r in res))
    finally:
        mod.levels = orig
    return out


# ---- the charge the stage's edges move on an ideal VG2 ---------------------------

CHARGE_NAMES = ("PD>PU", "PU>PD", "Z0>Z1", "Z1>Z0")


def moved_cgp3(netlist, out):
    """The extracted stage with its GP3-VG2 coupling (the hold MIMs CGP3 of
    every frast_casbias and CGP3X, extracted as one Cext) on IOVSS instead
    of VG2: a what-if for the stage's designer, not the stage."""
    text = Path(netlist).read_text()
    new, n = re.subn(r"^(Cext_\d+ )GP3 VG2 (\S+)$", r"\1GP3 IOVSS \2", text, flags=re.M)
    if n != 1:
        raise ValueError(f"{netlist}: {n} GP3-VG2 capacitors, expected one")
    Path(out).write_text(new)
    return Path(out)


def run_charge(root, netlist):
    """The charge an ideal VG2 source takes in (+: VG2 sinks) over each edge,
    at the stated load, mos_tt 27 C, both modes, with the stage as it is and
    with its GP3 hold MIMs on IOVSS (moved_cgp3)."""
    fingers, wells, probe = held.probes(STAGE, netlist)
    nodes = sorted(set(probe) | {"VG2", "IOVDD", "VDD"})
    alt = moved_cgp3(netlist, root / "stage_cgp3_on_iovss.spice")
    trs = {t.name: t for t in held.transitions(STAGE)}
    load = spec.value("load.stated") + spec.value("load.pad_own")
    jobs = [(m, n, which) for m in reversed(MODES) for n in CHARGE_NAMES for which in ("as drawn", "CGP3 on IOVSS")]

    def one(j):
        m, n, which = j
        tr, nl = trs[n], (netlist if which == "as drawn" else alt)
        t_end = stretched(tr, spec.value("bench.hold_steps"))
        d = root / "charge" / f"{m:g}V_{n.replace('>', '-')}_{'drawn' if which == 'as drawn' else 'cgp3'}"
        text = stage_deck(None, None, nl, m, "mos_tt", TNOM, tr, load, nodes, t_end,
                          ideal=cells.module(STAGE).levels(m)["VG2"][0])
        w, meas, stop = tran_run(text, d, t_end)
        t, i = w["time"], w["i(vvg2)"]
        q = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
        return dict(mode=m, name=n, which=which, q_end=float(q[-1]), q_max=float(q.max()), q_min=float(q.min()),
                    i_max=float(i.max()), i_min=float(i.min()), stopped=stop)
    return runner.fanout(one, jobs, progress="charge")


# ---- the decoupling's size ------------------------------------------------------

DECAP_SCALES = (0.5, 0.75, 1.0)
DECAP_NAMES = ("PD>PU", "PU>PD")


def scaled(devs, k):
    """The candidate with its decoupling (MCDEC's width, CDECS's area) times k."""
    out = []
    for d in devs:
        p = dict(d.params)
        if d.name == "MCDEC":
            p["w"] = f"{si(p['w']) * 1e6 * k:.4g}u"
        elif d.name == "CDECS":
            for x in ("w", "l"):
                p[x] = f"{si(p[x]) * 1e6 * math.sqrt(k):.4g}u"
        out.append(Dev(d.name, d.kind, d.nets, d.model, p))
    return out


def run_decap(ports, devs, root, netlist, points):
    out = {}
    for k in DECAP_SCALES:
        rs = run_load(ports, scaled(devs, k), root / f"decap_{k:g}", netlist, points, DECAP_NAMES, ideal=False)
        out[f"{k:g}"] = rs
    return out


# ---- the independent re-measure ---------------------------------------------------

def remeasure(ports, devs, root, s):
    """The worst generator pair and junction of each transient group,
    measured again by ngspice's own .meas (MAX and MIN of v(a,b)) on the
    same deck (its bench.spice: the same netlist, nodesets and step control,
    so the same waveforms), its waveform file not written; [(figure, bench,
    .meas, agree)] within tolerance.resim_abs_v."""
    tol = spec.value("tolerance.resim_abs_v")
    groups = {"power-up VDD first": [r for r in s.get("power_up", []) if r["first"] == "VDD"],
              "load": [r for r in s.get("load", []) if not r["ideal"]]}
    dev = {d.name: d for d in devs}
    jobs = []
    for g, rs in groups.items():
        for key, kind in (("pairs", "pair"), ("fwd", "junction")):
            best = max(((v, k, r) for r in rs for k, v in r[key].items()), default=None, key=lambda x: x[0])
            if best is None:
                continue
            v, k, r = best
            name, what = k.split(" ", 1) if kind == "pair" else k.rsplit(" ", 1)
            jobs.append((g, kind, name, what, v, r))

    # the stage's worst pair in the load runs with the generator: every finger of its device
    load_runs = groups["load"]
    if load_runs and s.get("netlist"):
        v, k, r = max(((v, f"{d} {p_}", r) for r in load_runs for d, pp in r["stage"].items() for p_, v in pp.items()),
                      key=lambda x: x[0])
        jobs.append(("load (the stage)", "stage", k.split()[0], k.split()[1], v, r))

    def nodes_of(kind, name, what):
        if kind == "pair":
            t = dict(zip("DGSB", (net(x, ports) for x in dev[name].nets)))
            return t[what[0]], t[what[1]], 1.0
        if name.startswith("isolbox "):
            d = next(x for x in devs if x.kind == "D" and x.nets[0] == name.split()[1])
            pw, ring, sub = (net(x, ports) for x in d.nets)
            return (pw, ring, 1.0) if what == "PW-NW" else (sub, ring, 1.0)
        if name.startswith("NWell "):
            return "IOVSS", net(name.split()[1], ports), 1.0
        t = dict(zip("DGSB", (net(x, ports) for x in dev[name].nets)))
        sign = -1.0 if "pmos" in dev[name].model else 1.0
        a, b = (t["B"], t[what[0]]) if sign > 0 else (t[what[0]], t["B"])
        return a, b, 1.0

    def one(j):
        g, kind, name, what, v, r = j
        src = root / ("power_up" if g.startswith("power") else "load")
        folder = (f"{r['corner']}_{r['temp']:g}C_{r['first']}_first_{r['ramp'] * 1e9:g}ns{'_alone' if r['alone'] else ''}"
                  if g.startswith("power") else f"{r['mode']:g}V_{r['corner']}_{r['temp']:g}C_{r['name'].replace('>', '-')}")
        text = (src / folder / "bench.spice").read_text()
        if kind == "stage":
            fingers = [f for f in held.probes(STAGE, s["netlist"])[0] if f[1] == name]
            pairs = [(f[2][what[0]], f[2][what[1]]) for f in fingers]
        else:
            pairs = [nodes_of(kind, name, what)[:2]]
        meas = []
        for k, (a, b) in enumerate(pairs):
            meas += [f"let rmd{k} = v({a}) - v({b})", f"meas tran rm_max{k} MAX rmd{k}", f"meas tran rm_min{k} MIN rmd{k}"]
        text = re.sub(r"^wrdata .*$", "\n".join(meas), text, flags=re.M)
        d = root / "remeasure" / f"{folder}_{name}_{what}".replace(" ", "_")
        d.mkdir(parents=True, exist_ok=True)
        (d / "deck.spice").write_text(text)
        out = runner.run(["ngspice", "-b", "deck.spice"], d, "ngspice.log").text()
        m = {n.lower(): float(x) for n, x in re.findall(r"^(rm_\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
        if len([x for x in m if x.startswith("rm_max")]) != len(pairs):
            got = float("nan")
        elif kind == "junction":
            got = m["rm_max0"]
        else:
            got = max(max(abs(m[f"rm_max{k}"]), abs(m[f"rm_min{k}"])) for k in range(len(pairs)))
        return dict(group=g, figure=f"{name} {what}", bench=v, meas=got, agree=bool(abs(got - v) <= tol),
                    where=folder)
    return runner.fanout(one, jobs, progress="re-measure")


# ---- main ------------------------------------------------------------------------

LOAD_NAMES = [t for t in ("PD>PU", "PU>PD", "Z0>PU", "Z1>PD", "PD1>PU1", "PU1>PD1", "PU>Z1", "PD>Z0",
                          "Z0>Z1", "Z1>Z0", "PU>pattern1")]


def jsonable(x):
    if isinstance(x, dict):
        return {(" ".join(k) if isinstance(k, tuple) else str(k)): jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [jsonable(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    return x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--stage", required=True, help="the stage's extracted netlist (kpex)")
    ap.add_argument("--run", default=str(runner.BUILD / "vg2det"), help="run folder (decks, logs, summary.json)")
    ap.add_argument("--only", default="levels,band,power_up,load,charge,decap,stage,remeasure")
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--table-only", action="store_true")
    ap.add_argument("--pvt", default=None, help="corner:temp[,corner:temp...] instead of every point")
    a = ap.parse_args(argv)
    root = Path(a.run).resolve()
    root.mkdir(parents=True, exist_ok=True)
    summary_file = root / "summary.json"
    if a.table_only:
        write_table(json.loads(summary_file.read_text()))
        return
    ports, devs = candidate()
    netlist = Path(a.stage).resolve()
    pvt = [("mos_tt", TNOM)] if a.quick else [(c, t) for c in CORNERS for t in TEMPS]
    if a.pvt:
        pvt = [(x.split(":")[0], float(x.split(":")[1])) for x in a.pvt.split(",")]
    only = a.only.split(",")
    summary = json.loads(summary_file.read_text()) if summary_file.exists() else {}
    summary["netlist"] = str(netlist)
    import subprocess
    summary["commit"] = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                       text=True).stdout.strip()
    summary["ngspice"] = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.split("\n")[1].strip()
    summary["quick"] = a.quick
    if "levels" in only:
        summary["levels"] = jsonable(run_levels(ports, devs, root, pvt, netlist))
    if "band" in only:
        summary["band"] = jsonable(run_band(ports, devs, root, pvt))
    if "power_up" in only and (a.pvt or not a.quick):
        summary["power_up"] = jsonable(run_power_up(ports, devs, root, netlist, pvt))
    if "load" in only:
        pts = ([(2.4, "mos_tt", TNOM)] if a.quick and not a.pvt else
               [(m, c, TNOM) for m in reversed(MODES) for c in TIMING])
        summary["load"] = jsonable(run_load(ports, devs, root, netlist, pts, LOAD_NAMES))
    if "charge" in only:
        summary["charge"] = jsonable(run_charge(root, netlist))
    if "decap" in only:
        pts = [(m, c, TNOM) for m in reversed(MODES) for c in TIMING]
        summary["decap"] = jsonable(run_decap(ports, devs, root, netlist, pts))
    if "stage" in only:
        top = max(POINTS)
        cases = [(f"2.64V_vg2_{v:g}", top, v, STAGE_POINTS, None)
                 for v in (VDD, round(top - VDD, 6), round(top / 2, 6))]
        cases += [(f"band_{x:g}V_vg2_{v:g}", x, v, STAGE_POINTS, ("Z0>Z1", "Z1>Z0"))
                  for x in (1.32, 1.5, 1.75, 2.0) for v in (0.0, round(max(0.0, x - VDD), 6))]
        summary["stage"] = jsonable(run_stage(root, netlist, cases))
    if "remeasure" in only:
        summary["remeasure"] = jsonable(remeasure(ports, devs, root, summary))
    summary_file.write_text(json.dumps(summary, indent=1))
    write_table(summary)


def fmt_where(*xs):
    return ", ".join(str(x) for x in xs if x not in (None, ""))


def worst_items(rows, key, where):
    """{item: (value, where)} over rows' dicts rows[i][key] (item -> value)."""
    out = {}
    for r in rows:
        for k, v in (r.get(key) or {}).items():
            if k not in out or v > out[k][0]:
                out[k] = (v, where(r))
    return out


def pvt(r):
    return f"{r['corner']} {r['temp']:g} C"


def section(title, *text, level=2):
    """A heading and its paragraphs, each followed by an empty line."""
    return ["#" * level + " " + title, "", *(x for t in text for x in (t, ""))]


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def stress_rows(items, limit, n=None):
    rows = sorted(((v, k, w) for k, (v, w) in items.items()), reverse=True)
    return [(k, f"{v:.3f}", "**over**" if v > limit else "", w) for v, k, w in rows[:n]]


def ngspice_version(s):
    m = re.search(r"ngspice-\S+", s.get("ngspice", ""))
    return m.group(0) if m else "ngspice"


WRITERS = {}     # part of table.md -> the function writing it from the summary (and its key's value)


def _parts(s, keys):
    """The parts of table.md of these keys of the summary that it holds."""
    out = []
    for k in keys:
        if k == "stress" or s.get(k):
            part = WRITERS[k](s, s.get(k))
            out += part + ([""] if part[-1:] != [""] else [])
    return out


def _levels_md(s, lv):
    L = section("Levels (item 1): operating points, VDD 1.2 V",
          f"Every MOS corner x {', '.join(f'{t:g}' for t in TEMPS)} C; the generator alone and with the "
          f"stage in each of {', '.join(STATES)} (its DC load on VG2: the stage's GP3 leakers MLP draw up to "
          f"{max((r['i_io'] for r in lv if r['state']), default=0) * 1e6 - max((r['i_io'] for r in lv if not r['state']), default=0) * 1e6:.0f} uA "
          f"more from it in PD and Z0). Window: {WINDOW:g} V.")
    rows = []
    for v in POINTS:
        here = [r for r in lv if abs(r["vddio"] - v) < 1e-9]
        e_t = max(here, key=lambda r: abs(r["vg2"] - target(v)))
        e_l = max(here, key=lambda r: abs(r["vg2"] - law(v)))
        lo, hi = min(r["vg2"] for r in here), max(r["vg2"] for r in here)
        rows.append((f"{v:g}", f"{target(v):.2f}", f"{lo:.3f} .. {hi:.3f}",
                     f"{e_t['vg2'] - target(v):+.3f} ({pvt(e_t)}, {e_t['state'] or 'alone'})",
                     "pass" if abs(e_t['vg2'] - target(v)) <= WINDOW else "**fail**",
                     f"{law(v):.2f}", f"{e_l['vg2'] - law(v):+.3f} ({pvt(e_l)}, {e_l['state'] or 'alone'})",
                     "pass" if abs(e_l['vg2'] - law(v)) <= WINDOW else "**fail**"))
    L += table(("VDDIO (V)", "target (V)", "VG2 over every point (V)", "worst VG2 - target (V)", f"within {WINDOW:g} V",
                "law (V)", "worst VG2 - law (V)", f"within {WINDOW:g} V"), rows)
    L += ["", "VG2 - target at each point, the generator alone (V):", ""]
    grid = {}
    for r in lv:
        if r["state"] is None:
            grid.setdefault(pvt(r), {})[r["vddio"]] = r["vg2"] - target(r["vddio"])
    L += table(("corner",) + tuple(f"{v:g} V" for v in POINTS),
               [(k,) + tuple(f"{g.get(v, float('nan')):+.3f}" for v in POINTS) for k, g in grid.items()])
    L += [""] + section("Static current (item 3): the generator's own supply pins",
          "The largest over every corner and temperature, alone and with the stage (with the stage in PD "
          "or Z0 the generator also supplies the stage's DC load on VG2):")
    rows = []
    for v in POINTS:
        for alone in (True, False):
            here = [r for r in lv if abs(r["vddio"] - v) < 1e-9 and (r["state"] is None) == alone]
            a = max(here, key=lambda r: r["i_io"])
            b = max(here, key=lambda r: r["i_dd"])
            rows.append((f"{v:g}", "alone" if alone else "with the stage",
                         f"{a['i_io'] * 1e6:.1f} ({pvt(a)}{'' if alone else ', ' + a['state']})",
                         f"{b['i_dd'] * 1e6:.2f} ({pvt(b)}{'' if alone else ', ' + b['state']})"))
    return L + table(("VDDIO (V)", "", "from IOVDD (uA)", "from VDD (uA)"), rows)


def _band_md(s, bd):
    L = section("Where VG2 leaves 0 (item 2: the switching band)",
          f"VDDIO swept 0 -> {max(POINTS):g} -> 0 V, {BAND_STEPS} steps of {BAND_STEP * 1e9:g} ns each way, "
          f"VDD up first. 'VG2 <= {WINDOW:g} V up to': the lowest VDDIO where VG2 exceeds {WINDOW:g} V "
          f"(bench / ngspice .meas FIND v(iovdd) WHEN v(vg2)={WINDOW:g}); 'tracks from': the VDDIO above which VG2 "
          f"stays within {WINDOW:g} V of VDDIO - VDD; the law's error and the up/down difference over the whole sweep.")
    rows = [(pvt(b), f"{b['up_zero_to']:.3f} / {b['meas'].get('up_leave', float('nan')):.3f}",
             f"{b['down_zero_to']:.3f} / {b['meas'].get('dn_leave', float('nan')):.3f}",
             f"{b['up_track_from']:.3f}", f"{b['down_track_from']:.3f}", f"{b['law_err']:.3f}", f"{b['hyst'] * 1e3:.1f}",
             b["stopped"] or "") for b in bd]
    L += table(("corner", f"up: VG2 <= {WINDOW:g} V up to (V)", f"down: VG2 <= {WINDOW:g} V up to (V)",
                "up: tracks from (V)", "down: tracks from (V)", "max abs(VG2 - law) (V)", "up - down (mV)", "stopped"), rows)
    lo = min(min(b["up_zero_to"], b["down_zero_to"]) for b in bd)
    hi = max(max(b["up_zero_to"], b["down_zero_to"]) for b in bd)
    tr = max(max(b["up_track_from"], b["down_track_from"]) for b in bd)
    L += ["", f"VG2 leaves {WINDOW:g} V between VDDIO {lo:.3f} and {hi:.3f} V (every corner, both directions) and tracks "
          f"VDDIO - VDD within {WINDOW:g} V from {tr:.3f} V up: there is no switch, the knee is at VDDIO = VDD "
          f"(the top of the 1 x VDD band); README.md says why there is no switch between the bands.", ""]
    return L


def _stress_md(s, _):
    """The worst pair of each generator device and its worst junctions, per group of runs."""
    L = section("Stress and forward bias of the generator's devices (item 4)",
                f"Limits: every terminal pair {LIMIT:g} V, every junction forward {FWD:g} V. The worst of each device "
                f"pair and junction over the runs named; MIM voltages (CDECS: no gate oxide) apart.")
    power_up = lambda first: [(r, f"{r['first']} first {r['ramp'] * 1e9:g} ns {pvt(r)} "
                                  f"{'alone' if r['alone'] else 'with the stage'}")
                              for r in s.get("power_up", []) if r["first"] == first]
    groups = [("DC points (the levels, with and without the stage) and the band sweeps",
               [(r, f"op {r['vddio']:g} V {pvt(r)} {r['state'] or 'alone'}") for r in s.get("levels", [])]
               + [(b, f"band sweep {pvt(b)}") for b in s.get("band", [])]),
              ("power-up, VDD first (alone and with the stage)", power_up("VDD")),
              ("the load runs",
               [(r, f"{r['mode']:g} V {pvt(r)} {r['name']}") for r in s.get("load", []) if not r["ideal"]]),
              ("power-up, VDDIO first (reported: the pad requires VDD first)", power_up("VDDIO"))]
    for title, rs in groups:
        if not rs:
            continue
        where = {id(r): w for r, w in rs}
        pairs = worst_items([r for r, _ in rs], "pairs", lambda r: where[id(r)])
        per_dev = {}
        for (k, (v, w)) in pairs.items():
            dev = k.split()[0]
            if dev not in per_dev or v > per_dev[dev][0]:
                per_dev[dev] = (v, w, k)
        fwd = worst_items([r for r, _ in rs], "fwd", lambda r: where[id(r)])
        mim = worst_items([r for r, _ in rs], "mim", lambda r: where[id(r)])
        L += section(title, level=3)
        L += table(("device", "worst pair", f"V (limit {LIMIT:g})", "", "where"),
                   [(d, k.split()[1], f"{v:.3f}", "**over**" if v > LIMIT else "", w)
                    for d, (v, w, k) in sorted(per_dev.items(), key=lambda x: -x[1][0])])
        L += [""]
        L += table(("junction", f"forward V (limit {FWD:g})", "", "where"), stress_rows(fwd, FWD, 6))
        if mim:
            L += ["", "MIM: " + ", ".join(f"{k} {v:.3f} V ({w})" for k, (v, w) in mim.items())]
        L.append("")
    return L


def _power_up_md(s, pu):
    L = section("Power-up (item 4)",
          "The power-up bench's supplies (held.power_up_case: lead, the first supply's ramp, a hold of "
          "bench.hold_steps, the second's ramp, a hold), the stage tri-stated with its inputs as its power_up() "
          "gives them and each IN1 on VG2; VG2 from the generator. 'alone': the generator with the stage's VG2 "
          f"load lumped ({', '.join(f'{c * 1e12:g} pF to {n}' for n, c in LUMPED)}). abs(VG2 - law): the largest "
          "difference from clamp(VDDIO - VDD, 0, VDD) over the run (while VDDIO ramps in 10 ns VG2 moves by its "
          "decoupling's ratio, not by the law). The worst over every corner and temperature, with where; "
          "VG2's range bench / .meas (with the stage).")
    rows = []
    for first in ("VDD", "VDDIO"):
        for ramp in RAMPS:
            for alone in (True, False):
                rs = [r for r in pu if r["first"] == first and r["ramp"] == ramp and r["alone"] == alone]
                if not rs:
                    continue
                lo = min(rs, key=lambda r: r["vg2_min"])
                hi = max(rs, key=lambda r: r["vg2_max"])
                ld_ = max(rs, key=lambda r: r["law_dev"])
                g = max(((v, k, pvt(r)) for r in rs for k, v in r["pairs"].items()))
                gf = max(((v, k, pvt(r)) for r in rs for k, v in r["fwd"].items()))
                st = (max(((v, f"{d} {p_}", pvt(r)) for r in rs for d, pp in r["stage"].items() for p_, v in pp.items()))
                      if not alone else None)
                sf = max(((v, k, pvt(r)) for r in rs for k, v in r["stage_fwd"].items())) if not alone else None
                stops = [r for r in rs if r["stopped"]]
                meas = "" if alone else (f" / {min(r['meas'].get('vg2_min', float('nan')) for r in rs):.3f} .. "
                                         f"{max(r['meas'].get('vg2_max', float('nan')) for r in rs):.3f}")
                rows.append((first, f"{ramp * 1e9:g}", "alone" if alone else "with the stage",
                             f"{lo['vg2_min']:.3f} .. {hi['vg2_max']:.3f}{meas}",
                             f"{ld_['law_dev']:.3f} ({pvt(ld_)})",
                             f"{g[1]} {g[0]:.3f} ({g[2]})" + (" **over**" if g[0] > LIMIT else ""),
                             f"{gf[1]} {gf[0]:.3f} ({gf[2]})" + (" **over**" if gf[0] > FWD else ""),
                             f"{st[1]} {st[0]:.3f} ({st[2]})" if st else "",
                             f"{sf[1]} {sf[0]:.3f} ({sf[2]})" if sf else "",
                             (f"{len(stops)} of {len(rs)}, from {min(float(r['stopped'].split()[3]) for r in stops):g} ns"
                              if stops else "")))
    L += table(("first", "ramp (ns)", "", "VG2 min .. max (V)", "abs(VG2 - law) (V)", "generator's worst pair (V)",
                "its worst junction (V)", "stage's worst pair (V)", "stage's worst junction (V)", "runs stopped"), rows)
    L += ["", "A stopped run is one ngspice gave up on ('Timestep too small'): its maxima are up to where it "
          "stopped. The stage's own VDD-first 10 ns power-up stops the same way without the generator (its "
          "isolated p-wells at fc*php, UNMET.md and studies/powerup/), so the generator's stress at that "
          "power-up is taken from the runs without the stage ('alone'), which reach their end.", ""]
    return L


def _load_md(s, ld):
    L = section("Load and recovery (item 5): the stage's edges on VG2",
          f"The stage (kpex) at the stated load ({(spec.value('load.stated') + spec.value('load.pad_own')) * 1e12:g} pF), "
          f"each transition as the held-state bench makes it, held {LOAD_HOLD_STEPS} bench steps "
          f"({LOAD_HOLD_STEPS * STEP * 1e9:g} ns) after its last event. Deviation: VG2 against its level just before "
          f"the first event (bench / .meas MAX, MIN); recovery: from the last event until VG2 stays within "
          f"{RECOVER_V * 1e3:g} mV of that level. The stage's worst pair with the generator against the same run with "
          f"an ideal VG2 (the bench's level).")
    ideal = {(r["mode"], r["corner"], r["name"]): r for r in ld if r["ideal"]}
    rows = []
    for r in (x for x in ld if not x["ideal"]):
        i = ideal.get((r["mode"], r["corner"], r["name"]))
        m = r["meas"]
        sw = max(((v, f"{d} {p}") for d, pp in r["stage"].items() for p, v in pp.items()))
        iw = max(((v, f"{d} {p}") for d, pp in i["stage"].items() for p, v in pp.items())) if i else (float("nan"), "")
        rows.append((f"{r['mode']:g}", r["corner"], r["name"], f"{r['before']:.3f}",
                     f"{r['dmax'] * 1e3:+.0f} / {(m.get('vg2_max', 0) - m.get('vg2_before', 0)) * 1e3:+.0f}",
                     f"{r['dmin'] * 1e3:+.0f} / {(m.get('vg2_min', 0) - m.get('vg2_before', 0)) * 1e3:+.0f}",
                     f"{r['recover'] * 1e9:.0f}" + ("" if r["settled_end"] else " (not by the end)"),
                     f"{sw[1]} {sw[0]:.3f}" + (" **over**" if sw[0] > LIMIT else ""), f"{iw[1]} {iw[0]:.3f}",
                     r["stopped"] or ""))
    return L + table(("VDDIO", "corner", "transition", "VG2 before (V)", "max (mV)", "min (mV)", "recovery (ns)",
                      "stage's worst pair, generator (V)", "ideal VG2 (V)", "stopped"), rows)


def _charge_md(s, ch):
    L = section("The charge the edges move on VG2",
          "An ideal VG2 at the bench's level, the stated load, mos_tt 27 C: the charge its source takes in over the "
          "edge (+: VG2 must sink it) and its peak currents; 'CGP3 on IOVSS': the same stage with its GP3-to-VG2 "
          "extracted coupling (the hold MIMs CGP3, CGP3X) re-tied to IOVSS, a what-if for the stage, not the stage.", level=3)
    return L + table(("VDDIO", "transition", "stage", "charge (pC)", "peak in / out (mA)"),
               [(f"{r['mode']:g}", r["name"], r["which"], f"{r['q_end'] * 1e12:+.2f}",
                 f"{r['i_max'] * 1e3:.2f} / {-r['i_min'] * 1e3:.2f}") for r in ch])


def _decap_md(s, dc):
    L = section("The decoupling's size",
          "PD>PU and PU>PD at the stated load with MCDEC's width and CDECS's area scaled:", level=3)
    rows = []
    for k, rs in dc.items():
        for r in rs:
            sw = max(((v, f"{d} {p}") for d, pp in r["stage"].items() for p, v in pp.items()))
            g = max(r["pairs"].items(), key=lambda x: x[1])
            rows.append((k, f"{r['mode']:g}", r["corner"], r["name"], f"{r['dmax'] * 1e3:+.0f}", f"{r['dmin'] * 1e3:+.0f}",
                         f"{r['recover'] * 1e9:.0f}", f"{sw[1]} {sw[0]:.3f}", f"{g[0]} {g[1]:.3f}"))
    return L + table(("scale", "VDDIO", "corner", "transition", "max (mV)", "min (mV)", "recovery (ns)",
                "stage's worst pair (V)", "generator's worst pair (V)"), rows)


def _stage_md(s, sg):
    L = section("The stage with an ideal VG2 at other levels (item 1: the target)",
          f"The held-state transitions (light load, {spec.value('load.pad') * 1e15:g} fF) at "
          f"{', '.join(f'{c} {t:g} C' for c, t in STAGE_POINTS)}, VG2 and each IN1's low level at the level given; "
          "inside the band only Z0>Z1 and Z1>Z0 (the stage is tri-stated while the supplies ramp).")
    rows = []
    for tag, r in sg.items():
        p = r["pairs"][0] if r["pairs"] else (0, "", "", "", "", "")
        f = r["fwd"][0] if r["fwd"] else (0, "", "", "", "")
        rows.append((f"{r['vddio']:g}", f"{r['vg2']:g}", f"{p[1]} {p[2]} {p[0]:.3f} ({p[3]} {p[4]:g} C, {p[5]})",
                     ", ".join(r["over"][:8]) + (" ..." if len(r["over"]) > 8 else ""),
                     f"{' '.join(f[1])} {f[0]:.3f}", r["failures"]))
    return L + table(("VDDIO (V)", "VG2 (V)", "worst pair (V)", f"devices over {LIMIT:g} V", "worst junction (V)", "failures"), rows)


def _remeasure_md(s, rm):
    L = section("The independent re-measure",
          "The worst generator pair and junction of each transient group, and the stage's worst pair in the load "
          "runs with the generator (every finger of its device), measured again by ngspice's .meas "
          "(MAX and MIN of v(a,b)) on the run's own deck without its waveform file; agreement within "
          f"tolerance.resim_abs_v ({spec.value('tolerance.resim_abs_v'):g} V). The band's switching points, the load "
          "runs' deviations and the power-up runs' VG2 range carry their .meas beside the bench's above.")
    return L + table(("group", "figure", "bench (V)", ".meas (V)", "agree", "run"),
               [(r["group"], r["figure"], f"{r['bench']:.4f}", f"{r['meas']:.4f}", "yes" if r["agree"] else "**no**",
                 r["where"]) for r in rm])

WRITERS.update(levels=_levels_md, band=_band_md, stress=_stress_md, power_up=_power_up_md, load=_load_md,
               charge=_charge_md, decap=_decap_md, stage=_stage_md, remeasure=_remeasure_md)


def write_table(s, path=HERE / "table.md"):
    L = []
    ports, devs = candidate()
    L += ["# frast_vg2det: the Vg2 generator, schematic-level study", "",
          f"Written by `python3 studies/vg2det/study.py --stage <the stage's kpex netlist>` "
          f"(commit {s.get('commit', '?')}, "
          f"{ngspice_version(s)}); the stage's netlist: a CI clone's "
          f"build/frast_drvstage/pex/frast_drvstage_pex.spice (kpex 2.5D, the stage of this commit). "
          f"One ngspice a run, one thread; the kit's cornerMOSlv, cornerDIO and cornerCAP (cap_typ) models, "
          f"the held-state bench's step control (bench.tmax, trtol, chgtol). "
          f"The candidate is `frast_vg2det.cdl` beside this file; its header says how it works and why. "
          f"VG2's targets: the stage's levels() at its two modes, VDDIO - VDD in the 2 x VDD mode and 0 in the "
          f"1 x VDD mode (`target`), and its power-up assumption max(0, VDDIO - VDD) (`law`).", ""]
    if s.get("quick"):
        L += ["**A quick run (mos_tt 27 C only): not the study's figures.**", ""]
    L += section("The candidate")
    L += table(("device", "D G S B / terminals", "model", "size"),
               [(d.name, " ".join(d.nets), d.model, " ".join(f"{k}={v}" for k, v in d.params.items())) for d in devs])
    L.append("")
    L += _parts(s, ("levels", "band", "stress", "power_up", "load", "charge", "decap", "stage", "remeasure"))
    path.write_text("\n".join(L) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
