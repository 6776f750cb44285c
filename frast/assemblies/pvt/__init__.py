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
# The detector's solver options, for its bench and its delay cells'
# model-following bench (the cells declare it: dly.py).  gear with reltol
# 1e-4 for the slow VX ramps; rshunt (1 TOhm from every node, 0.6 pA at VN
# against the bias divider's 55 nA) keeps VN and VP from floating.
# With the kit's flip-flops in the circuit, ngspice stopped with "Timestep
# too small" at some element orders (studies/detector_step/): a Newton
# attempt at a delay cell's output edge failed and so did every retry down
# to 1e-21 s.  No option tried removed it, each only moved it to another
# order or point: cshunt, KLU, trtol, pivrel, itl4, reltol, trap.  The bench's
# flip-flops are ideal now and every order tried runs to the end
# (studies/detector_ideal/); the independent deck still simulates the kit's,
# on the canonical netlists (pex.canonical), where every point has run to
# the end.
SOLVER = ".option method=gear reltol=1e-4 rshunt=1e12"


def caps(path=None):
    """{capacitor: (w, l)} in um of each cap_cmim, as the derivation chose
    them (caps.toml, written by python3 -m frast.assemblies.pvt.derive)."""
    path = Path(path or CAPS)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run python3 -m frast.assemblies.pvt.derive")
    data = tomllib.loads(path.read_text())
    return {name: (float(c["w"]), float(c["l"])) for name, c in data["cap"].items()}
