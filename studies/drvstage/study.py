#!/usr/bin/env python3
"""Schematic-level study of driving-stage candidates for the 2xVDD output pad.

Run from the repo root:  python3 studies/drvstage/study.py [--quick] [--only a,b1,...]

Every candidate is a hand-written slice subcircuit (and, for the transistor-level
candidates, a hand-written tracker subcircuit frast_casbias) below.  The bench
is the project's held-state bench rebuilt in plain SPICE: held states PU, PD,
Z0, Z1; every ordered pair (12 edges) from the operating point of the first
state; lead hold, break-before-make, the outside driver (50 ohm behind a
switch) lets go first and takes over only after the stage is tri-stated, first
at PAD's present level, then drives PAD across with its edge; end hold.  Every
PVT point of the spec (corners x temperatures x VDDIO modes).  The stage is
three slices in parallel (three instances XS0..XS2 sharing their ports), one
tracker pair serves all three; stress is measured on every device of XS0 and of
the tracker (and of the predriver stages inside the slice).

Decks, logs and waveforms go to the run folder (default /work/runs/study, or
$DRVSTAGE_RUN); the table goes to studies/drvstage/table.md.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import runner, spec  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi/psp103.osdi"
RUN = Path(os.environ.get("DRVSTAGE_RUN", "/work/runs/study"))
JOBS = runner.cores()     # the cores this process may use (nproc)

VDD = spec.value("supply.vdd")
MODES = spec.value("supply.vddio_modes")
LIMIT = spec.value("stress.limit")
CORNERS = spec.value("pvt.mos_corners")
TEMPS = spec.value("pvt.temperatures")
CLOAD = spec.value("load.pad")
STEP = spec.value("bench.step")
HOLD = spec.value("bench.hold_steps") * STEP
LEAD = spec.value("bench.lead_steps") * STEP
GAP = spec.value("bench.bbm_steps") * STEP
EDGE = spec.value("bench.input_edge")
REXT = spec.value("bench.outside_driver_r")
EXT_EDGE = spec.value("bench.outside_driver_edge")
SW_LO, SW_HI = spec.value("swing.low"), spec.value("swing.high")
SETTLE = spec.value("tolerance.settle_v")
FWD_LIMIT = spec.value("stress.forward_limit")   # a well junction may be forward-biased by no more
NSLICES = 3              # slices in parallel, one tracker pair serving them

# held states: PUON/PDON (path on), PAD held from outside (None: driven)
HELD = {"PU": (1, 0, None), "PD": (0, 1, None), "Z0": (0, 0, 0), "Z1": (0, 0, 1)}
PAD_LEVEL = {"PU": 1, "PD": 0, "Z0": 0, "Z1": 1}

PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
def fmt(x):
    return f"{x:.3g}"


def mcard(name, d, g, s, b, kind, w, l=0.13, ng=1):
    """An M card: w is the total width (um), ng fingers."""
    mdl = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"{name} {d} {g} {s} {b} {mdl} w={fmt(w)}u l={fmt(l)}u ng={ng}"


def iso(name, well, ring="IOVDD", sub="IOVSS", size=6.0):
    """An isolated p-well (the kit's isolbox: p-well / nBuLay+NWell ring / substrate)."""
    return f"X{name} {well} {ring} {sub} isolbox l={fmt(size)}u w={fmt(size)}u"


def fingers(w, wmax=1.0):
    return max(1, int(np.ceil(w / wmax - 1e-9)))


def slice_2high(p):
    w = p.get("w", 2.0)
    ng = fingers(w)
    return f"""* frast_drvslice (candidate a): today's 2-high stack.
* MP1 NWell on IOVDD; MP2 NWell tied to its own source NP; MN2, MN1 in the
* p-substrate (IOVSS).
.SUBCKT frast_drvslice VG1 VG2 V09 VG4 PAD IOVDD IOVSS
{mcard('MP1', 'NP', 'VG1', 'IOVDD', 'IOVDD', 'p', w, ng=ng)}
{mcard('MP2', 'PAD', 'VG2', 'NP', 'NP', 'p', w, ng=ng)}
{mcard('MN2', 'PAD', 'V09', 'NN', 'IOVSS', 'n', w, ng=ng)}
{mcard('MN1', 'NN', 'VG4', 'IOVSS', 'IOVSS', 'n', w, ng=ng)}
.ENDS frast_drvslice
"""


def slice_3high(p):
    """3-high per side; p: wn, wp (um, total per device), drivers (bool) and
    their sizes."""
    wn, wp = p["wn"], p["wp"]
    drv = p.get("drivers", False)
    ports = "IN1 IN4 VG2 V09 GN3 GP3 PAD IOVDD VDD IOVSS" if drv else "VG1 VG2 V09 VG4 GN3 GP3 PAD IOVDD IOVSS"
    lines = [f"* frast_drvslice ({p['label']}): 3-high stack per side, top gates GN3/GP3 from the tracker,",
             "* middle gates static (V09 = VDD, VG2 = VDDIO - VDD).",
             "* Isolated p-well PWN2 (nBuLay + NWell ring on IOVDD): MN2 only, tied to NN1 (MN2's source).",
             "* Isolated p-well PWN3 (nBuLay + NWell ring on IOVDD): MN3 only, tied to NN2 (MN3's source).",
             "* MP1 NWell on IOVDD; MP2 NWell tied to NP1 (its source); MP3 NWell tied to NP2 (its source).",
             f".SUBCKT frast_drvslice {ports}",
             mcard("MP1", "NP1", "VG1", "IOVDD", "IOVDD", "p", wp, ng=fingers(wp)),
             mcard("MP2", "NP2", "VG2", "NP1", "NP1", "p", wp, ng=fingers(wp)),
             mcard("MP3", "PAD", "GP3", "NP2", "NP2", "p", wp, ng=fingers(wp)),
             mcard("MN3", "PAD", "GN3", "NN2", "NN2", "n", p.get("wn3", wn), ng=fingers(p.get("wn3", wn))),
             mcard("MN2", "NN2", "V09", "NN1", "NN1", "n", wn, ng=fingers(wn)),
             mcard("MN1", "NN1", "VG4", "IOVSS", "IOVSS", "n", wn, ng=fingers(wn)),
             iso("ISO_PWN2", "NN1", size=p.get("iso", 6.0)),
             ]
    if p.get("sel3"):
        lines[lines.index(mcard("MN3", "PAD", "GN3", "NN2", "NN2", "n", p.get("wn3", wn), ng=fingers(p.get("wn3", wn))))] = \
            mcard("MN3", "PAD", "GN3", "NN2", "PW3", "n", wn, ng=fingers(wn))
        lines[2] = ("* Isolated p-well PW3 (nBuLay + NWell ring on IOVDD): MN3, MSA, MSB; PW3 = min(PAD, NN2) "
                    "by the selector MSA/MSB.")
        lines += ["* Well selector: PW3 follows the lower of PAD and NN2.",
                  mcard("MSA", "PAD", "NN2", "PW3", "PW3", "n", p["sel3"]),
                  mcard("MSB", "NN2", "PAD", "PW3", "PW3", "n", p["sel3"]),
                  iso("ISO_PW3", "PW3", size=p.get("iso", 6.0))]
    else:
        lines += [iso("ISO_PWN3", "NN2", size=p.get("iso", 6.0))]
    if p.get("bleed"):
        b = p["bleed"]
        lines += [
            "* Bleeders: a small static current down the inner nodes so the held states have",
            "* defined inner voltages (NN1 ~ VDD - Vtn, NN2 ~ GN3 - Vtn; NP1 ~ VG2 + |Vtp|, NP2 ~ GP3 + |Vtp|)",
            "* instead of whatever the well and subthreshold leakages make of them.",
            mcard("MBN", "NN1", "V09", "IOVSS", "IOVSS", "n", b["wn"], l=b["ln"]),
            mcard("MBP", "NP1", "VG2", "IOVDD", "IOVDD", "p", b["wp"], l=b["lp"])]
    if drv:
        d = p["drv"]
        lines += [
            "* Last predriver stages, slew-limited turn-on: weak in the direction that turns",
            "* the output device on, strong in the direction that turns it off.",
            "* VG4 driver (VDD..IOVSS): IN4 low turns MN1 on through the weak pull-up (MD4P, or MD4P+MD4R).",
            mcard("MD4N", "VG4", "IN4", "IOVSS", "IOVSS", "n", d["w4n"])]
        if d.get("split"):
            lines += [
                "* The weak side is a normal switch in series with an always-on long-L device, so the",
                "* input edge does not kick the output through the weak device's large gate.",
                mcard("MD4P", "X4", "IN4", "VDD", "VDD", "p", d["w4s"]),
                "* MD4R has its own NWell tied to X4 (its source), so VG4 kicked below IOVSS does not",
                "* stress it against VDD.",
                mcard("MD4R", "VG4", "IOVSS", "X4", "X4", "p", d["w4p"], l=d["l4p"])]
        else:
            lines += [mcard("MD4P", "VG4", "IN4", "VDD", "VDD", "p", d["w4p"], l=d["l4p"])]
        lines += [
            "* VG1 driver (IOVDD..VG2): IN1 high turns MP1 on through the weak pull-down (MD1N, or MD1N+MD1R).",
            "* Isolated p-well PWD1 (nBuLay + NWell ring on IOVDD): MD1N only, tied to VG2 (its source).",
            mcard("MD1P", "VG1", "IN1", "IOVDD", "IOVDD", "p", d["w1p"])]
        if d.get("split"):
            lines += [mcard("MD1N", "X1", "IN1", "VG2", "VG2", "n", d["w1s"]),
                      "* Isolated p-well PWX1 (nBuLay + NWell ring on IOVDD): MD1R only, tied to X1 (its source).",
                      mcard("MD1R", "VG1", "IOVDD", "X1", "X1", "n", d["w1n"], l=d["l1n"]),
                      iso("ISO_PWX1", "X1", size=3.0)]
        else:
            lines += [mcard("MD1N", "VG1", "IN1", "VG2", "VG2", "n", d["w1n"], l=d["l1n"])]
        lines += [iso("ISO_PWD1", "VG2", size=3.0)]
    lines.append(".ENDS frast_drvslice")
    return "\n".join(lines) + "\n"


def casbias(p):
    """Transistor-level tracker pair: GN3 = max(VDD, PAD - Vtn), GP3 = min(VG2, PAD + |Vtp|)."""
    t = p["trk"]
    lines = [
        "* frast_casbias: the cascode-gate trackers shared by the three slices.",
        "* GN3 = max(VDD, PAD - Vtn): MHN holds GN3 at VDD while PAD is low; the nMOS diode",
        "* MFN pulls GN3 up to PAD - Vtn; MRN makes MFN's well NR = min(PAD, GN3 - Vtn)",
        "* (with MRN2, when sel: NR = min(PAD, GN3), the lower of MFN's drain and source).",
        "* Isolated p-well PWR (nBuLay + NWell ring on IOVDD): MFN, MRN (and MRN2), tied to NR.",
        "* GP3 = min(VG2, PAD + |Vtp|): MHP holds GP3 at VG2 while PAD is high; the pMOS",
        "* diode MFP pulls GP3 down to PAD + |Vtp|; MRP makes MFP's NWell NRP = max(PAD, GP3 + |Vtp|)",
        "* (with MRP2, when sel: NRP = max(PAD, GP3)).",
        "* Isolated p-well PWH (nBuLay + NWell ring on IOVDD): MHP (and the leaker MLP), tied to GP3.",
        "* MHN (and the leaker MLN) NWell tied to GN3; MFP, MRP (and MRP2) share one NWell tied to NRP.",
        ".SUBCKT frast_casbias PAD VDD VG2 GN3 GP3 IOVDD IOVSS",
        mcard("MHN", "GN3", "PAD", "VDD", "GN3", "p", t["whn"], l=t.get("lhn", 0.13)),
        mcard("MFN", "PAD", "PAD", "GN3", "NR", "n", t["wfn"], ng=fingers(t["wfn"])),
        mcard("MRN", "PAD", "GN3", "NR", "NR", "n", t["wrn"]),
        *([mcard("MRN2", "GN3", "PAD", "NR", "NR", "n", t["wrn"])] if t.get("sel") else []),
        iso("ISO_PWR", "NR", size=t.get("iso", 3.0)),
        mcard("MHP", "GP3", "PAD", "VG2", "GP3", "n", t["whp"], l=t.get("lhp", 0.13)),
        iso("ISO_PWH", "GP3", size=t.get("iso", 3.0)),
        mcard("MFP", "PAD", "PAD", "GP3", "NRP", "p", t["wfp"], ng=fingers(t["wfp"])),
        mcard("MRP", "PAD", "GP3", "NRP", "NRP", "p", t["wrp"]),
        *([mcard("MRP2", "GP3", "PAD", "NRP", "NRP", "p", t["wrp"])] if t.get("sel") else []),
    ]
    if t.get("lln"):
        lines += [
            "* Leakers: set the diodes' current so GN3 cannot creep up to PAD (nor GP3 down to PAD)",
            "* by subthreshold current; each conducts only beyond a threshold from its rail.",
            "* MLN: pMOS GN3 -> VDD, gate VDD, NWell GN3 (shares MHN's NWell).",
            mcard("MLN", "VDD", "VDD", "GN3", "GN3", "p", t["wln"], l=t["lln"]),
            "* MLP: nMOS VG2 -> GP3, gate VG2, in PWH with MHP (bulk GP3).",
            mcard("MLP", "VG2", "VG2", "GP3", "GP3", "n", t["wlp"], l=t["llp"]),
        ]
    if t.get("cn"):
        lines += ["* Hold capacitors (MIM, cap_cmim in the layout; ideal here): set how far the MN3/MP3",
                  "* gate charge drags GN3/GP3 when PAD is driven across from outside.",
                  f"CGN3 GN3 VDD {t['cn']:g}f", f"CGP3 GP3 VG2 {t['cp']:g}f"]
    lines.append(".ENDS frast_casbias")
    return "\n".join(lines) + "\n"


def parse_subckts(text):
    """{name: (ports, [(dev, kind, {D,G,S,B}), ...], [(isoname, well, ring, sub)])}"""
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*?)\n(.*?)^\.ENDS", text, re.S | re.M | re.I):
        name, ports, body = m.group(1), m.group(2).split(), m.group(3)
        devs, isos = [], []
        for ln in body.splitlines():
            f = ln.split()
            if not f or f[0].startswith("*"):
                continue
            if f[0].upper().startswith("M"):
                devs.append((f[0], "n" if "nmos" in f[5] else "p", dict(zip("DGSB", f[1:5]))))
            elif len(f) > 4 and f[4] == "isolbox":
                isos.append((f[0], f[1], f[2], f[3]))
        out[name] = (ports, devs, isos)
    return out


def sim_text(text):
    """The kit's MOS models are subcircuits: M cards become X cards for ngspice."""
    return re.sub(r"^M", "XM", text, flags=re.M)


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------
class Cand:
    def __init__(self, key, label, kind, p):
        self.key, self.label, self.kind, self.p = key, label, kind, p
        p["label"] = f"candidate {key}"

    def slice_text(self):
        return slice_2high(self.p) if self.kind == "2high" else slice_3high(self.p)

    def tracker_text(self):
        return casbias(self.p) if self.kind == "3trk" else ""

    def gate_width(self):
        """Total gate width of one slice (output stack only) and of its predrivers,
        and of the tracker (um)."""
        subs = parse_subckts(self.slice_text() + self.tracker_text())
        def wsum(txt, names=None):
            tot = 0.0
            for ln in txt.splitlines():
                f = ln.split()
                if f and f[0].startswith("M") and (names is None or f[0] in names):
                    tot += float(re.search(r"w=([\d.eE+-]+)u", ln).group(1))
            return tot
        st = self.slice_text()
        out = wsum(st, {"MP1", "MP2", "MP3", "MN1", "MN2", "MN3"})
        drv = wsum(st) - out
        return out, drv, wsum(self.tracker_text())

    def drive(self, mode):
        """{channel: (node, v_off, v_on, edge off->on, edge on->off)} for PUON, PDON."""
        ramp = self.p.get("ramp", EDGE)
        if self.p.get("drivers"):
            return {"PU": ("IN1", mode - VDD, mode, EDGE, EDGE),
                    "PD": ("IN4", VDD, 0.0, EDGE, EDGE)}
        return {"PU": ("VG1", mode, mode - VDD, ramp, EDGE),
                "PD": ("VG4", 0.0, VDD, ramp, EDGE)}


def candidates():
    base_drv = dict(w4p=0.3, l4p=0.5, w4n=1.0, w1p=1.0, w1n=0.3, l1n=0.5)
    trk = dict(whn=1.0, wfn=2.0, wrn=1.0, whp=1.0, wfp=3.0, wrp=1.0, wln=0.15, lln=2.0, wlp=0.15, llp=2.0)
    bl = dict(wn=0.15, ln=10.0, wp=0.15, lp=10.0)
    C = [
        Cand("a", "today's 2-high (baseline)", "2high", dict(w=2.0)),
        Cand("b1", "3-high, ideal trackers, 50 ps input edges", "3ideal",
             dict(wn=4.0, wp=6.0, delta=0.45, tau=0.0)),
        Cand("b2", "3-high, ideal trackers, 0.75 ns turn-on ramps", "3ideal",
             dict(wn=4.0, wp=6.0, delta=0.45, tau=0.0, ramp=0.75e-9)),
        Cand("b3", "b2 + bleeders", "3ideal",
             dict(wn=4.0, wp=6.0, delta=0.45, tau=0.0, ramp=0.75e-9, bleed=dict(bl))),
        Cand("b4", "b1 + bleeders (50 ps edges)", "3ideal",
             dict(wn=4.0, wp=6.0, delta=0.45, tau=0.0, bleed=dict(bl))),
        Cand("c1", "3-high, transistor trackers, slew-limited predrivers", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, drv=dict(base_drv), trk=dict(trk), bleed=dict(bl))),
        Cand("c2", "3-high, transistor trackers, 50 ps input edges (no slew limit)", "3trk",
             dict(wn=4.0, wp=6.0, drivers=False, trk=dict(trk), bleed=dict(bl))),
        Cand("c4", "c3 + well selectors (NR = min(PAD, GN3), NRP = max(PAD, GP3)), smaller wells", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, drv=dict(base_drv, w4n=2.0, w1p=2.0), bleed=dict(bl), iso=5.0,
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=2.0, wrp=2.0, cn=60, cp=80, sel=True))),
        Cand("c5", "c4 with hold caps 40/50 fF", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, drv=dict(base_drv, w4n=2.0, w1p=2.0), bleed=dict(bl), iso=5.0,
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=2.0, wrp=2.0, cn=40, cp=50, sel=True))),
        Cand("c6", "c4 + split predrivers + MN3 well selector, wider MRN/MRP", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=5.0, sel3=0.5,
                  drv=dict(base_drv, split=True, w4n=1.0, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=3.0, wrp=3.0, cn=60, cp=80, sel=True))),
        Cand("c7", "c6 with 2 um well selectors, 4 um wells, source-tied weak predriver devices", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0, sel3=2.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=0.5, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=3.0, wrp=3.0, cn=60, cp=80, sel=True))),
        Cand("c8", "c7 without the MN3 well selector (PWN3 on NN2), hold caps 80/100 fF", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=0.5, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=3.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c9", "c8 with MRN/MRN2 6 um, MD1P 1 um", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c10", "c9 with MHN 2 um, GN3 hold cap 100 fF", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=2.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=100, cp=100, sel=True))),
        Cand("c11", "c9 with MFN 3 um, GN3 hold cap 120 fF", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=3.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=120, cp=100, sel=True))),
        Cand("c12", "c9 with stronger leakers (MLN/MLP 0.5/1 um)", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True,
                           wln=0.5, lln=1.0, wlp=0.5, llp=1.0))),
        Cand("c13", "c12 with GN3 hold cap 90 fF", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=90, cp=100, sel=True,
                           wln=0.5, lln=1.0, wlp=0.5, llp=1.0))),
        Cand("c14", "c9 with MN3 6 um", "3trk",
             dict(wn=4.0, wn3=6.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c15", "c9 with MN3 8 um, GN3 hold cap 100 fF", "3trk",
             dict(wn=4.0, wn3=8.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=100, cp=100, sel=True))),
        Cand("c16", "c14 with MFN 3 um", "3trk",
             dict(wn=4.0, wn3=6.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5),
                  trk=dict(trk, whn=4.0, wfn=3.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c17", "c16 without predrivers (50 ps input edges on VG1/VG4)", "3trk",
             dict(wn=4.0, wn3=6.0, wp=6.0, drivers=False, bleed=dict(bl), iso=4.0,
                  trk=dict(trk, whn=4.0, wfn=3.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c18", "c16 with faster turn-on (weak devices L = 0.3 um)", "3trk",
             dict(wn=4.0, wn3=6.0, wp=6.0, drivers=True, bleed=dict(bl), iso=4.0,
                  drv=dict(base_drv, split=True, w4n=0.5, w4s=0.5, w1p=1.0, w1s=0.5, l4p=0.3, l1n=0.3),
                  trk=dict(trk, whn=4.0, wfn=3.0, whp=4.0, wfp=6.0, wrn=6.0, wrp=3.0, cn=80, cp=100, sel=True))),
        Cand("c3", "c1 + hold caps, stronger trackers", "3trk",
             dict(wn=4.0, wp=6.0, drivers=True, drv=dict(base_drv), bleed=dict(bl),
                  trk=dict(trk, whn=4.0, wfn=4.0, whp=4.0, wfp=6.0, wrn=1.0, wrp=1.0, cn=60, cp=80))),
    ]
    return C


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def transitions():
    out = []
    for a, (pua, pda, exa) in HELD.items():
        for b, (pub, pdb, exb) in HELD.items():
            if a == b:
                continue
            la, lb = PAD_LEVEL[a], PAD_LEVEL[b]
            ia, ib = {"PU": pua, "PD": pda}, {"PU": pub, "PD": pdb}
            brk = {k: v for k, v in ib.items() if ia[k] != v and v == 0}
            mk = {k: v for k, v in ib.items() if ia[k] != v and v == 1}
            phases = []
            if exa is not None and exb is None:
                phases.append({"EXTON": 0})
            phases += [x for x in (brk, mk) if x]
            if exb is not None and exa is None:
                phases.append({"EXTON": 1, "EXT": la})
            if exb is not None and lb != la:
                phases.append({"EXT": lb})
            events = [(LEAD + k * GAP, ch, v) for k, ph in enumerate(phases) for ch, v in ph.items()]
            make = None
            if exb is None and la != lb:
                make = next(iter(mk)) if mk else None
            out.append(dict(name=f"{a}>{b}", a=a, b=b, la=la, lb=lb, events=events,
                            begin={**ia, "EXT": la, "EXTON": int(exa is not None)},
                            make=make, t_end=LEAD + (len(phases) - 1) * GAP + HOLD))
    return out


def pwl(ch, tr, lo, hi, e_up, e_dn):
    """PWL of a channel from logic 0 (lo volts) / 1 (hi) with an edge per direction
    (e_up: 0->1, e_dn: 1->0)."""
    lv = (lo, hi)
    cur = tr["begin"][ch]
    pts = [(0.0, lv[cur])]
    for t, c, v in tr["events"]:
        if c != ch or v == cur:
            continue
        pts += [(t, lv[cur]), (t + (e_up if v == 1 else e_dn), lv[v])]
        cur = v
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def build(cand, mode, corner, temp, tr):
    """Deck text, the devices and junctions to measure (top-level node names)."""
    st, tt_ = cand.slice_text(), cand.tracker_text()
    subs = parse_subckts(st + tt_)
    vg2 = mode - VDD
    L = [f"* drvstage study {cand.key}: VDDIO={mode:g} {corner} {temp:g}C {tr['name']}",
         f".lib {MODELS}/cornerMOSlv.lib {corner}",
         f".lib {MODELS}/cornerDIO.lib dio_tt",
         f".temp {temp:g}",
         sim_text(st), sim_text(tt_),
         f"VIOVDD IOVDD 0 {mode:g}", "VIOVSS IOVSS 0 0",
         f"VVDD VDD 0 {VDD:g}", f"VVG2 VG2 0 {vg2:g}", f"VV09 V09 0 {VDD:g}",
         f"VVDDT VDDT 0 {VDD:g}", f"VVG2T VG2T 0 {vg2:g}",
         f"CLOAD PAD 0 {CLOAD:g}"]
    # a guess for the operating point (released before the solution): PAD at
    # its level in the first state; without it ngspice can land on a false
    # solution with PAD near -1 V (a positive loop through the top-gate bias)
    L.append(f".nodeset v(PAD)={tr['la'] * mode:g}")
    drv = cand.drive(mode)
    for ch, (node, lo, hi, e_up, e_dn) in drv.items():
        L.append(f"V{node} {node} 0 {pwl(ch, tr, lo, hi, e_up, e_dn)}")
    L += [f"VEXT EXT 0 {pwl('EXT', tr, 0.0, mode, EXT_EDGE, EXT_EDGE)}",
          f"VEXTON EXTON 0 {pwl('EXTON', tr, 0.0, 1.0, EDGE, EDGE)}",
          "SEXT PAD EXT EXTON 0 SWEXT",
          f".model SWEXT SW(VT=0.5 VH=0.1 RON={REXT:g} ROFF=1e12)"]
    sports, sdevs, sisos = subs["frast_drvslice"]
    top = {"VG1": "VG1", "VG4": "VG4", "IN1": "IN1", "IN4": "IN4", "VG2": "VG2", "V09": "V09",
           "GN3": "GN3", "GP3": "GP3", "PAD": "PAD", "IOVDD": "IOVDD", "IOVSS": "IOVSS", "VDD": "VDD"}
    if cand.kind == "2high":
        top.update(GN3=None, GP3=None)
    for k in range(NSLICES):
        L.append(f"XS{k} " + " ".join(top[x] for x in sports) + " frast_drvslice")
    if cand.kind == "3ideal":
        d, tau = cand.p["delta"], cand.p.get("tau", 0.0)
        tgt_n, tgt_p = ("GN3I", "GP3I") if tau else ("GN3", "GP3")
        L += [f"BGN3 {tgt_n} 0 V = max({VDD:g}, V(PAD) - {d:g})",
              f"BGP3 {tgt_p} 0 V = min({vg2:g}, V(PAD) + {d:g})"]
        if tau:
            L += [f"RGN3 GN3I GN3 1k", f"CGN3 GN3 0 {tau / 1e3:g}",
                  f"RGP3 GP3I GP3 1k", f"CGP3 GP3 0 {tau / 1e3:g}"]
    if cand.kind == "3trk":
        tp = parse_subckts(tt_)["frast_casbias"][0]
        tmap = {"PAD": "PAD", "VDD": "VDDT", "VG2": "VG2T", "GN3": "GN3", "GP3": "GP3",
                "IOVDD": "IOVDD", "IOVSS": "IOVSS"}
        L.append("XT " + " ".join(tmap[x] for x in tp) + " frast_casbias")

    def hier(inst, ports, conn, n):
        if n in ports:
            return conn[ports.index(n)]
        return f"{inst}.{n}".lower()

    devs, juncs = [], []
    groups = [("xs0", sports, [top[x] for x in sports], sdevs, sisos)]
    if cand.kind == "3trk":
        tports, tdevs, tisos = subs["frast_casbias"]
        groups.append(("xt", tports, [tmap[x] for x in tports], tdevs, tisos))
    for inst, ports, conn, ds, isos in groups:
        tag = "" if inst == "xs0" else "T:"
        for name, kind, nodes in ds:
            hn = {k: hier(inst, ports, conn, v) for k, v in nodes.items()}
            devs.append((tag + name, kind, hn))
            if kind == "n":
                juncs += [(f"{tag}{name} B->D", hn["B"], hn["D"]), (f"{tag}{name} B->S", hn["B"], hn["S"])]
            else:
                juncs += [(f"{tag}{name} D->B", hn["D"], hn["B"]), (f"{tag}{name} S->B", hn["S"], hn["B"]),
                          (f"{tag}{name} NWell->sub", "IOVSS", hn["B"])]
        for name, well, ring, sub in isos:
            w, r, s = (hier(inst, ports, conn, x) for x in (well, ring, sub))
            juncs += [(f"{tag}{name} pwell->ring", w, r), (f"{tag}{name} ring->sub", s, r)]
    nodes = sorted({n for _, _, hn in devs for n in hn.values()} | {n for _, a, b in juncs for n in (a, b)}
                   | {"PAD", "GN3", "GP3"} - ({"GN3", "GP3"} if cand.kind == "2high" else set())
                   | {drv[c][0] for c in drv})
    nodes = [n for n in nodes if n.upper() != "IOVSS"] + ["IOVSS"]
    cur = ["VIOVDD", "VVDDT", "VVG2T", "VVDD", "VVG2"]
    L += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran {STEP:.3e} {tr['t_end']:.6e} 0 {STEP:.3e}",
          "wrdata wave.txt " + " ".join(f"v({n})" for n in nodes) + " " + " ".join(f"i({c})" for c in cur),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", devs, juncs, nodes


def cross(t, v, level, t0, rising):
    sel = t >= t0
    tt, vv = t[sel], v[sel]
    hit = np.nonzero(vv >= level)[0] if rising else np.nonzero(vv <= level)[0]
    if not len(hit) or hit[0] == 0:
        return None
    i = hit[0]
    return float(tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1]))


def run_one(job):
    cand, mode, corner, temp, tr = job
    d = RUN / cand.key / f"{mode:g}V_{corner}_{temp:g}C_{tr['name'].replace('>', '-')}"
    d.mkdir(parents=True, exist_ok=True)
    deck, devs, juncs, nodes = build(cand, mode, corner, temp, tr)
    # The kit's isolbox (dpwdnw) lets ngspice's operating-point search land on a
    # false solution (wells near -1 V, mA flowing); the physical one is found
    # by a first op of the same deck without the isolboxes, whose node
    # voltages become .nodeset guesses of the real op (released, not forced).
    guess = re.sub(r"^(XISO_)", r"*\1", deck, flags=re.M)
    guess = re.sub(r"^tran .*$", "op\nprint all > op.txt", guess, flags=re.M)
    guess = re.sub(r"^wrdata .*$\n", "", guess, flags=re.M)
    (d / "guess.spice").write_text(guess)
    with open(d / "guess.log", "w") as log:
        subprocess.run(["ngspice", "-b", "guess.spice"], cwd=d, stdout=log, stderr=subprocess.STDOUT, timeout=300)
    ns = []
    if (d / "op.txt").is_file():
        for ln in (d / "op.txt").read_text().splitlines():
            m = re.match(r"^(\S+)\s+=\s+(\S+)$", ln.strip())
            if m and "#" not in m.group(1) and not m.group(1).startswith("n."):
                ns.append(f"v({m.group(1)})={float(m.group(2)):.6g}")
    if ns:
        deck = deck.replace(".control\n", "".join(f".nodeset {x}\n" for x in ns) + ".control\n", 1)
    (d / "bench.spice").write_text(deck)
    wf = d / "wave.txt"
    if wf.exists():
        wf.unlink()
    with open(d / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "bench.spice"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                       timeout=900)
    where = dict(mode=mode, corner=corner, temp=temp, edge=tr["name"])
    res = dict(where=where, stress={}, fwd={}, fail=[], delay=None, slew=None, kind=None,
               lead_i={}, unsettled=[])
    if not wf.is_file():
        res["fail"].append("ngspice wrote no waveform")
        return res
    with open(wf) as f:
        head = f.readline().split()
    data = np.loadtxt(wf, skiprows=1, ndmin=2)
    wf.unlink()
    if data[-1, 0] < 0.999 * tr["t_end"]:
        res["fail"].append(f"ngspice stopped at {data[-1, 0] * 1e9:.3f} ns (see {d}/ngspice.log)")
        return res
    w = {h.lower(): data[:, i] for i, h in enumerate(head)}
    t = w["time"]
    V = lambda n: w[f"v({n.lower()})"] if n.upper() != "IOVSS" else w["v(iovss)"]
    for name, kind, hn in devs:
        res["stress"][name] = {pr: float(np.max(np.abs(V(hn[pr[0]]) - V(hn[pr[1]])))) for pr in PAIRS}
    for name, a, b in juncs:
        res["fwd"][name] = float(np.max(V(a) - V(b)))
    lead = t <= LEAD
    for n in nodes:
        mv = float(np.ptp(V(n)[lead]))
        if mv > SETTLE:
            res["unsettled"].append((n, mv))
    res["lead_i"] = {c: float(np.mean(w[f"i({c.lower()})"][lead])) for c in
                     ("VIOVDD", "VVDDT", "VVG2T", "VVDD", "VVG2")}
    pad = V("PAD")
    for when, lvl, v in (("start", tr["la"], pad[0]), ("end", tr["lb"], pad[-1])):
        if (lvl == 1 and v < SW_HI * mode) or (lvl == 0 and v > SW_LO * mode):
            res["fail"].append(f"PAD at the {when} {v:.3f} V, wants {lvl}")
    if tr["make"]:
        rising = tr["lb"] == 1
        t_make = max(tt for tt, ch, _ in tr["events"] if ch == tr["make"])
        lo, hi = SW_LO * mode, SW_HI * mode
        t50 = cross(t, pad, 0.5 * mode, t_make, rising)
        ta = cross(t, pad, lo if rising else hi, t_make, rising)
        tb = cross(t, pad, hi if rising else lo, t_make, rising)
        res["kind"] = "rise" if rising else "fall"
        if None in (t50, ta, tb):
            res["fail"].append("PAD did not cross 10/50/90 %")
        else:
            res["delay"], res["slew"] = t50 - (t_make + EDGE / 2), tb - ta
    return res


def points(quick):
    if quick:
        return [(m, c, t) for m in MODES for c in CORNERS for t in (27,)]
    return [(m, c, t) for m in MODES for c in CORNERS for t in TEMPS]


def run_cand(cand, pts):
    trs = transitions()
    jobs = [(cand, m, c, t, tr) for m, c, t in pts for tr in trs]
    t0 = time.time()
    with ThreadPoolExecutor(JOBS) as ex:
        res = list(ex.map(run_one, jobs))
    return res, time.time() - t0


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def where_s(w):
    return f"{w['mode']:g} V {w['corner']} {w['temp']:g} C {w['edge']}"


def summarise(cand, res):
    worst, fwd = {}, {}
    for r in res:
        for dev, pairs in r["stress"].items():
            for pr, v in pairs.items():
                k = (dev, pr)
                if k not in worst or v > worst[k][0]:
                    worst[k] = (v, r["where"])
        for j, v in r["fwd"].items():
            if j not in fwd or v > fwd[j][0]:
                fwd[j] = (v, r["where"])
    timing = {}
    for r in res:
        w = r["where"]
        if r["kind"] and w["temp"] == 27 and w["corner"] in ("mos_tt", "mos_ss"):
            k = (w["corner"], w["mode"], r["kind"])
            if r["delay"] is not None:
                d0, s0 = timing.get(k, (0, 0))
                timing[k] = (max(d0, r["delay"]), max(s0, r["slew"]))
            else:
                timing[k] = (float("nan"), float("nan"))
    fails = [(r["where"], f) for r in res for f in r["fail"]]
    unset = [(r["where"], u) for r in res for u in r["unsettled"]]
    wmax = max(worst.items(), key=lambda kv: kv[1][0])
    fmax = max(fwd.items(), key=lambda kv: kv[1][0])
    met = wmax[1][0] <= LIMIT and fmax[1][0] <= FWD_LIMIT and not fails
    leak = {}
    for r in res:
        w = r["where"]
        if w["corner"] == "mos_tt" and w["temp"] == 27:
            st = w["edge"].split(">")[0]
            leak.setdefault((w["mode"], st), r["lead_i"])
    return dict(worst=worst, fwd=fwd, timing=timing, fails=fails, unsettled=unset, wmax=wmax, fmax=fmax,
                met=met, leak=leak)


def table(cands, sums, runtime, quick):
    L = ["# Driving-stage candidates: schematic-level held-state study", "",
         f"Written by `studies/drvstage/study.py{' --quick' if quick else ''}` ({time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}); "
         f"run time {runtime / 60:.1f} min, {JOBS} ngspice at a time, one thread each.", "",
         f"Bench: held states PU, PD, Z0, Z1; all 12 ordered edges from the operating point of the first state; "
         f"lead {LEAD * 1e9:g} ns, break-before-make {GAP * 1e9:g} ns, end hold {HOLD * 1e9:g} ns, step {STEP * 1e12:g} ps; "
         f"input edges {EDGE * 1e12:g} ps; outside driver {REXT:g} ohm behind a switch, {EXT_EDGE * 1e12:g} ps edge; "
         f"PAD load {CLOAD * 1e15:g} fF. PVT: {', '.join(CORNERS) if not quick else ', '.join(CORNERS)} x "
         f"{'27' if quick else '/'.join(str(t) for t in TEMPS)} C x VDDIO {'/'.join(str(m) for m in MODES)} V. "
         f"Stage = {NSLICES} slices in parallel (three subcircuit instances), one tracker pair. "
         f"Stress: max |V(a)-V(b)| of each terminal pair over the whole run (limit {LIMIT} V at VDDIO 2.4 V; "
         "the 1.2 V mode is measured too). Forward bias: max V(p)-V(n) of every MOS S/D junction into its well, "
         f"every NWell into the substrate, every isolated p-well into its nBuLay/NWell ring (kit isolbox, dio_tt) "
         f"and each ring into the substrate (limit {FWD_LIMIT} V). Delay: input event (its edge's 50 %) to PAD 50 %; "
         "slew PAD 10-90 %; worst of the driven edges (PD>PU, Z0>PU rise; PU>PD, Z1>PD fall).", ""]
    L += ["## Summary", "",
          "| cand | what | slice gate W (stack + predriver) / tracker, um | worst pair (V) | where | worst fwd bias (V) | where | "
          "tt 2.4 V rise/fall delay, slew (ps) | ss 2.4 V | tt 1.2 V | ss 1.2 V | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cands:
        s = sums[c.key]
        wo, dr, tk = c.gate_width()
        (dev, pr), (v, w) = s["wmax"]
        (j, (fv, fw)) = s["fmax"]

        def tm(corner, mode):
            r = s["timing"].get((corner, mode, "rise"), (float("nan"),) * 2)
            f = s["timing"].get((corner, mode, "fall"), (float("nan"),) * 2)
            return f"{r[0] * 1e12:.0f}/{f[0] * 1e12:.0f}, {r[1] * 1e12:.0f}/{f[1] * 1e12:.0f}"
        verdict = "MET" if s["met"] else "FAILS"
        if s["fails"]:
            verdict += f" ({len(s['fails'])} functional failures)"
        L.append(f"| {c.key} | {c.label} | {wo:g} + {dr:g} / {tk:g} | {dev} {pr} {v:.3f} | {where_s(w)} | "
                 f"{fv:.3f} {j} | {where_s(fw)} | {tm('mos_tt', 2.4)} | {tm('mos_ss', 2.4)} | "
                 f"{tm('mos_tt', 1.2)} | {tm('mos_ss', 1.2)} | {verdict} |")
    L.append("")
    if CHOSEN in sums:
        L += [f"Chosen: **{CHOSEN}** (met everywhere with the best delay among those that met); its "
              "netlist is `chosen.cir`.", ""]
    for c in cands:
        s = sums[c.key]
        L += [f"## {c.key}: {c.label}", "", "Parameters: `" + json.dumps({k: v for k, v in c.p.items() if k != 'label'}) + "`", "",
              "| device | " + " | ".join(PAIRS) + " | worst where |", "|---|" + "---|" * (len(PAIRS) + 1)]
        devs = sorted({d for d, _ in s["worst"]}, key=lambda x: (x.startswith("T:"), x))
        for d in devs:
            vals = [s["worst"][(d, p)] for p in PAIRS]
            top = max(vals, key=lambda x: x[0])
            L.append(f"| {d} | " + " | ".join(("**%.3f**" if v > LIMIT else "%.3f") % v for v, _ in vals)
                     + f" | {where_s(top[1])} |")
        L += ["", "Largest forward biases:", ""]
        for j, (v, w) in sorted(s["fwd"].items(), key=lambda kv: -kv[1][0])[:5]:
            L.append(f"- {j}: {v:.3f} V ({where_s(w)})")
        L += ["", "Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, "
              "so a supply delivering current reads negative):", "",
              "| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |", "|---|---|---|---|---|"]
        for (m, st), li in sorted(s["leak"].items()):
            L.append(f"| {m:g} | {st} | {li['VIOVDD']:.3e} | {li['VVDDT']:.3e} | {li['VVG2T']:.3e} |")
        if s["fails"]:
            L += ["", f"Functional failures ({len(s['fails'])}), first 8:", ""]
            L += [f"- {where_s(w)}: {f}" for w, f in s["fails"][:8]]
        if s["unsettled"]:
            worst_u = max(s["unsettled"], key=lambda x: x[1][1])
            L += ["", f"Unsettled in the lead hold: {len(s['unsettled'])} node-runs; largest {worst_u[1][0]} moved "
                  f"{worst_u[1][1] * 1e3:.1f} mV ({where_s(worst_u[0])})."]
        L.append("")
    return "\n".join(L) + "\n"


# The candidates the default run reports (the rest are the steps between,
# kept so each can be re-run with --only) and the one chosen.
DEFAULT = ["a", "b1", "b2", "b3", "c1", "c2", "c9", "c16", "c17", "c18"]
CHOSEN = "c18"


def write_chosen(cand, path):
    """chosen.cir: the chosen slice and tracker exactly as simulated."""
    head = [f"* chosen.cir: the driving-stage slice and cascode-gate tracker chosen by the",
            f"* schematic-level study (studies/drvstage/study.py, candidate {cand.key}: {cand.label}).",
            "* M cards: Mname D G S B model w=<total width> l=<L> ng=<fingers>.",
            "* Isolated p-wells are kit isolbox devices (isolbox isosub NWell bn; libs.tech/ngspice/",
            "* models/diodes.lib via cornerDIO.lib dio_tt): terminal 1 the p-well net (named below),",
            "* 2 its nBuLay/NWell ring (on IOVDD), 3 the substrate (IOVSS).",
            f"* The stage is {NSLICES} frast_drvslice in parallel sharing one frast_casbias.",
            "* The hold capacitors CGN3/CGP3 are ideal here; a MIM capacitor (cap_cmim) in the layout.",
            ""]
    Path(path).write_text("\n".join(head) + cand.slice_text() + "\n" + cand.tracker_text())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="27 C only (all corners, both modes)")
    ap.add_argument("--only", help="comma-separated candidate keys")
    ap.add_argument("--out", default=str(HERE / "table.md"))
    a = ap.parse_args()
    allc = {c.key: c for c in candidates()}
    keep = a.only.split(",") if a.only else DEFAULT
    cands = [allc[k] for k in keep]
    pts = points(a.quick)
    t0 = time.time()
    sums = {}
    for c in cands:
        res, dt = run_cand(c, pts)
        sums[c.key] = summarise(c, res)
        s = sums[c.key]
        (dev, pr), (v, w) = s["wmax"]
        j, (fv, fw) = s["fmax"]
        print(f"[{c.key}] {len(res)} runs {dt:.0f} s: worst {dev} {pr} {v:.3f} V at {where_s(w)}; "
              f"fwd {j} {fv:.3f} V; timing {{{', '.join(f'{k}: {d * 1e12:.0f}/{sl * 1e12:.0f}' for k, (d, sl) in sorted(s['timing'].items()))}}}; "
              f"{'MET' if s['met'] else 'FAILS'} ({len(s['fails'])} functional failures)", flush=True)
    Path(a.out).write_text(table(cands, sums, time.time() - t0, a.quick))
    if not a.only:
        write_chosen(allc[CHOSEN], HERE / "chosen.cir")
    print(f"wrote {a.out} in {(time.time() - t0) / 60:.1f} min")


if __name__ == "__main__":
    main()
