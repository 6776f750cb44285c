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
HEIGHT = 33.0
RAIL = 0.62
TRACKS = {
    "VDD": (5.51, 0.6),
    "V09": (7.24, 0.5),
    "GN3": (14.05, 0.5),
    "PAD": (15.915, 1.0),
    "GP3": (17.78, 0.5),
    "VG2": (24.06, 0.5),
}
