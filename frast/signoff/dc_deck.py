"""The DC sweep's independent re-measure: a plain ngspice deck of meas
statements, written without the sweep's code (dcsweep.py, sim.py).

It instantiates the extracted cell as a subcircuit, builds its own supplies
from the cell's SUPPLIES, sweeps the swept supply by its own .dc over the
spec's [vg2] range and step, writes the output's distance from its target
as a behavioural source of its own (abs(v(out) - max(0, v(supply) -
VDD)), the spec's [vg2] law written anew), and lets ngspice measure: its
MAX over the sweep, and each supply's largest current over each VDDIO
mode's band (meas dc ... MIN of the source's current between the band's
ends, negated).  Each value is echoed to the log as `DCMEASURE <measure>
<value>`; read() takes it back from there, so that frast.agreement judges
the log itself.  The start is remeasure.start's (the operating point beside
the one without the isolated wells' diodes), shared by the independent
decks.
"""
import re
from pathlib import Path

from .. import cells, kit, runner, spec
from . import remeasure


def _ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .SUBCKT {cell}")
    return m.group(1).split()


def measures(cell):
    """[(name, what)] the deck measures: ('worst',) and ('current', supply,
    mode) for each supply and VDDIO mode."""
    sw = cells.module(cell).DC_SWEEP
    out = [("m0", ("worst",))]
    for s in sw["currents"]:
        for m in spec.value("supply.vddio_modes"):
            out.append((f"m{len(out)}", ("current", s, m)))
    return out


def deck(cell, netlist, corner, temp):
    mod = cells.module(cell)
    sw = mod.DC_SWEEP
    lo, hi = spec.value("vg2.vddio_range")
    step = spec.value("vg2.sweep_step")
    vdd = spec.value("supply.vdd")
    tol = spec.value("supply.tolerance")
    out, sup = sw["pin"].lower(), sw["supply"].lower()
    lines = [f"* independent re-measure of {cell}'s DC sweep, {corner}, {temp} C (frast.signoff.dc_deck)",
             f".include {netlist}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {corner}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(corner)}",
             f".options temp={temp}",
             "X1 " + " ".join(p.lower() for p in _ports(netlist, cell)) + f" {cell}"]
    for rail, v in mod.SUPPLIES.items():
        lines.append(f"V{rail} {rail.lower()} 0 DC {lo if v == 'vddio' else v}")
    lines.append(f"CLOAD {out} 0 {spec.value('load.pad'):g}")
    lines.append(f"BERR err 0 V=abs(v({out}) - max(0, v({sup}) - {vdd:g}))")
    lines += [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1",
              f"dc V{sw['supply']} {lo:g} {hi:g} {step:g}"]
    for name, m in measures(cell):
        if m[0] == "worst":
            lines.append(f"meas dc {name} MAX v(err)")
        else:
            _, s, mode = m
            # the band's ends half a step outward: each end point counts
            lines.append(f"meas dc {name}_i MIN i(v{s.lower()}) FROM={mode * (1 - tol) - step / 2:.6g} "
                         f"TO={mode * (1 + tol) + step / 2:.6g}")
            lines.append(f"let {name} = -{name}_i")
        lines.append(f'echo "DCMEASURE {name} $&{name}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log):
    """{measure name: value} of every `DCMEASURE <measure> <value>` line."""
    return remeasure.echoed(log, "DCMEASURE")


def run(cell, netlist, corner, temp, run_dir):
    """The deck run; returns its log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    (run_dir / "dc_deck.spice").write_text(remeasure.start(netlist, deck(cell, netlist, corner, temp), run_dir))
    return runner.run(["ngspice", "-b", "dc_deck.spice"], run_dir, "dc_deck.log").log
