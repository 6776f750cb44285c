"""Where the IHP SG13G2 kit is, and a clear stop when it is not there.

Every path into the kit goes through here, so a missing or partial kit is
reported once, with the path that was tried, ending in the word ``nokit``.
"""
import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Files the flow cannot run without: if any is missing the kit is unusable.
REQUIRED = (
    "libs.tech/magic/ihp-sg13g2.magicrc",
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "libs.tech/klayout/tech/sg13g2.lyp",
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/cornerDIO.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "libs.ref/sg13g2_io/gds/sg13g2_io.gds",
)


class NoKit(RuntimeError):
    """The kit is missing or incomplete.  str() ends with 'nokit <path>'."""

    def __init__(self, path, missing):
        self.path = Path(path)
        self.missing = missing
        super().__init__(f"SG13G2 kit unusable: {missing} not found; nokit {self.path}")


def root():
    """The kit folder: $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk)."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / KIT_NAME


def check():
    """Return the kit folder, or raise NoKit naming the first missing file."""
    kit = root()
    if not kit.is_dir():
        raise NoKit(kit, "kit folder")
    for rel in REQUIRED:
        if not (kit / rel).is_file():
            raise NoKit(kit, rel)
    return kit


def path(rel):
    """Absolute path of a file inside the kit (checked)."""
    return check() / rel


def diode_corner(mos_corner):
    """The section of cornerDIO.lib (the isolbox's well diodes) for a MOS
    corner: its own where the kit has one (tt, ss, ff), typical for the mixed ones."""
    speed = mos_corner.split("_")[-1]
    return f"dio_{speed}" if speed in ("tt", "ss", "ff") else "dio_tt"


def env():
    """Environment for the kit's tools: PDK must name IHP's kit, not sky130A."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(root().parent)
    e["PDK"] = KIT_NAME
    return e
