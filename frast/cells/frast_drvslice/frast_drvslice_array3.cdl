* frast_drvslice_array3: three slices abutted as the driving stage places
* them, every second one mirrored about its left edge (hand-written, never
* derived from the layout).  The rails IOVDD and IOVSS are shared; every other
* net of each slice is its own, so a shape that reaches a neighbour (a gate bar
* to the edge, a widened NWell2) shows as a short or an extra cell pin.
.INCLUDE frast_drvslice.cdl
.SUBCKT frast_drvslice_array3 VG1_0 VG2_0 V09_0 VG4_0 PAD_0
+ VG1_1 VG2_1 V09_1 VG4_1 PAD_1
+ VG1_2 VG2_2 V09_2 VG4_2 PAD_2 IOVDD IOVSS
X0 VG1_0 VG2_0 V09_0 VG4_0 PAD_0 IOVDD IOVSS frast_drvslice
X1 VG1_1 VG2_1 V09_1 VG4_1 PAD_1 IOVDD IOVSS frast_drvslice
X2 VG1_2 VG2_2 V09_2 VG4_2 PAD_2 IOVDD IOVSS frast_drvslice
.ENDS frast_drvslice_array3
