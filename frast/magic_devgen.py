"""Transistors from Magic's sg13g2 device generators, run in batch.

Python writes the Tcl; Magic (``magic -dnull -noconsole`` with the kit's
magicrc) runs ``magic::gencell_makecell`` for each device and writes one GDS
per device.  Nothing about the generated geometry is assumed here: callers
read positions back from the GDS.
"""
from pathlib import Path

from . import kit, runner

# Parameters a caller may set, with the generator's own names
# (sg13g2::sg13_lv_nmos_defaults in libs.tech/magic/ihp-sg13g2-fet.tcl).
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMS = ("w", "l", "nf", "topc", "botc", "conn_gates", "viasrc", "viadrn", "viagate", "guard")
LMIN, WMIN = 0.13, 0.15
# The MIM capacitor (sg13g2::cap_cmim_defaults in libs.tech/magic/ihp-sg13g2-cap.tcl):
# w, l the MIM plate (um, 2 to 30), its bottom-plate (Metal5) tab and its
# top (TopMetal1) and bottom connections.
CAPS = ("cap_cmim",)
CAP_PARAMS = ("w", "l", "tabwidth", "bconnect", "tconnect", "ccov")
CAP_MIN, CAP_MAX = 2.0, 30.0


def _check(name, dev, params):
    if dev in CAPS:
        bad = set(params) - set(CAP_PARAMS)
        if bad:
            raise ValueError(f"{name}: unknown generator parameter(s) {sorted(bad)}; known: {CAP_PARAMS}")
        for k in ("w", "l"):
            v = float(params.get(k, CAP_MIN))
            if not CAP_MIN <= v <= CAP_MAX:
                raise ValueError(f"{name}: {k}={v} is outside the generator's {CAP_MIN} to {CAP_MAX} um")
        return
    if dev not in DEVICES + CAPS:
        raise ValueError(f"{name}: device {dev!r} is not one of {DEVICES + CAPS}")
    bad = set(params) - set(PARAMS)
    if bad:
        raise ValueError(f"{name}: unknown generator parameter(s) {sorted(bad)}; known: {PARAMS}")
    if float(params.get("l", LMIN)) < LMIN:
        raise ValueError(f"{name}: l={params['l']} is below the kit's minimum {LMIN} um")
    if float(params.get("w", WMIN)) < WMIN:
        raise ValueError(f"{name}: w={params['w']} is below the kit's minimum {WMIN} um")
    nf = params.get("nf", 1)
    if int(nf) != nf or nf < 1:
        raise ValueError(f"{name}: nf={nf} must be a whole number >= 1")


def tcl(devices):
    """Tcl that generates each device and writes <name>.gds beside it."""
    lines = ["# written by frast.magic_devgen: one generated device per GDS"]
    for name, (dev, params) in devices.items():
        args = " ".join(f"{k} {v}" for k, v in params.items())
        lines += [
            f"set c [magic::gencell_makecell sg13g2::{dev} doports 0 {args}]",
            "load $c",
            f"cellname rename $c {name}",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, out_dir):
    """devices: {cell_name: (device, {param: value})}.  Returns {name: gds path}."""
    for name, (dev, params) in devices.items():
        _check(name, dev, params)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / "devgen.tcl"
    script.write_text(tcl(devices))
    rc = kit.path("libs.tech/magic/ihp-sg13g2.magicrc")
    r = runner.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name], out_dir, "devgen.log")
    out = {n: out_dir / f"{n}.gds" for n in devices}
    missing = [str(p) for p in out.values() if not p.is_file()]
    if missing:
        raise runner.ToolFailed(f"magic wrote no {missing}; see {r.log}")
    return out
