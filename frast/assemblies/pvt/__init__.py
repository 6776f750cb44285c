"""The PVT variation detectors (the 2×VDD output buffer paper,
Section II-A, Fig. 2, Table I): the derivation of their capacitors
(derive.py, output caps.toml), the drawing their four delay cells share
(dly.py) and the dual-detector bench (bench.py, Table I in table1.toml).
"""
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
CAPS = HERE / "caps.toml"
TABLE1 = HERE / "table1.toml"


def caps(path=None):
    """{capacitor: (w, l)} in um of each cap_cmim, as the derivation chose
    them (caps.toml, written by python3 -m frast.assemblies.pvt.derive)."""
    path = Path(path or CAPS)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run python3 -m frast.assemblies.pvt.derive")
    data = tomllib.loads(path.read_text())
    return {name: (float(c["w"]), float(c["l"])) for name, c in data["cap"].items()}
