"""frast_drvslice_b: path b, one of the two paths the code logic adds at the typical and slow corners.

Architecture: 2×VDD output buffer paper, Section II-D, Fig. 5 (a three-high
stacked pMOS/nMOS path with its bleeders and the last, slew-limited
predriver stage of each side) and Section II-C (the paths weighted).  The
schematic is frast_drvslice_b.cdl.  The drawing is the one the three paths share
(frast/cells/frast_drvstage/slice.py, path 'b'); its strength is read from
frast/cells/frast_drvstage/paths.toml when the cell is loaded, so a new
derivation needs no edit here (its schematic states the widths by hand).
"""
from ..frast_drvstage import slice as drawing

# everything but the name and the path is the drawing's (frast/cells/
# frast_drvstage/slice.py cell_module: devices, layout, bench levels, damages)
globals().update(drawing.cell_module("frast_drvslice_b", path="b"))
