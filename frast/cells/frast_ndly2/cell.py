"""frast_ndly2: N-Delay Cell 2 of the N-PVT variation detector, with C_N2.

Paper: 2×VDD output buffer paper, Section II-A, Fig. 2 (a
high-skew inverter whose weak pull-down, the nMOS stack MNS, is the measured
device, a capacitor, a comparator against VN and an inverter). The schematic
is frast_ndly2.cdl; frast_ndly is the same cell with the other capacitor
(C_N1). The drawing is the one the four delay cells share (frast/assemblies/pvt/dly.py,
side 'n'); the capacitor's size is read from frast/assemblies/pvt/caps.toml (C_N2) when
the layout is built, so a new derivation needs no edit here.
"""
from ...assemblies.pvt import dly

# everything but the name, the side and the capacitor is the drawing's
# (frast/assemblies/pvt/dly.py cell_module: devices, layout, bench levels, damages)
globals().update(dly.cell_module("frast_ndly2", side="n", cap_key="C_N2"))
