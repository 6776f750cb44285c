"""frast_pdly: P-Delay Cell 1 of the P-PVT variation detector, with C_P1.

Paper: 2×VDD output buffer paper, Section II-A, Fig. 2 (a
low-skew inverter whose weak pull-up, the pMOS stack MPS, is the measured
device, a capacitor, a comparator against VP and an inverter). The schematic
is frast_pdly.cdl; frast_pdly2 is the same cell with the other capacitor
(C_P2). The drawing is the one the four delay cells share (frast/assemblies/pvt/dly.py,
side 'p'); the capacitor's size is read from frast/assemblies/pvt/caps.toml (C_P1) when
the layout is built, so a new derivation needs no edit here.
"""
from ...assemblies.pvt import dly

# everything but the name, the side and the capacitor is the drawing's
# (frast/assemblies/pvt/dly.py cell_module: devices, layout, bench levels, damages)
globals().update(dly.cell_module("frast_pdly", side="p", cap_key="C_P1"))
