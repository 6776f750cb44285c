"""The frame every cell of the driving stage is drawn in, so that cells abut:
slices side by side (every second one mirrored) and frast_casbias beside them.

    HEIGHT      the cell height (um): prBoundary from 0 to HEIGHT
    RAIL        IOVSS on Metal1 from 0 to RAIL, IOVDD from HEIGHT - RAIL to HEIGHT,
                both the full width (a substrate tap under IOVSS, an NWell tap under IOVDD)
    TRACKS      the nets every cell of the stage shares, each a Metal3 bar the full
                width of every cell: {net: (y centre, width)} in um

A cell reads these; none repeats them.  The slice sets them (its bias gate
bars sit on their tracks, so each drops to its gate by one via stack), and
every other cell of the stage reaches them where it likes.
"""
# The slices' stack devices are S = 2 times as tall per finger as the first
# slice's (frast/cells/frast_drvstage/slice.py), so the frame is 9.4 um
# taller than the 33 um it was; each track sits where the slices' drawing
# puts its gate bar (or MD4P's tap, or the PAD bar) at the lowest.
HEIGHT = 42.4
RAIL = 0.62
TRACKS = {
    "VDD": (6.51, 0.6),
    "V09": (9.24, 0.5),
    "GN3": (17.55, 0.5),
    "PAD": (19.415, 1.0),
    "GP3": (21.28, 0.5),
    "VG2": (30.56, 0.5),
}
