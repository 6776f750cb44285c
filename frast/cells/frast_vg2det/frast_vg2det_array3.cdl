* frast_vg2det_array3: three generators abutted, every second one mirrored
* about its left edge (hand-written).  IOVSS is shared (the substrate under
* every copy's taps); VG2, VDD, IOVDD and the inner nets are each copy's own:
* nothing of one copy reaches its neighbour.
.INCLUDE frast_vg2det.cdl
.SUBCKT frast_vg2det_array3 VG2_0 VG2_1 VG2_2 VDD_0 VDD_1 VDD_2 IOVDD_0 IOVDD_1 IOVDD_2 IOVSS
X0 VG2_0 VDD_0 IOVDD_0 IOVSS frast_vg2det
X1 VG2_1 VDD_1 IOVDD_1 IOVSS frast_vg2det
X2 VG2_2 VDD_2 IOVDD_2 IOVSS frast_vg2det
.ENDS frast_vg2det_array3
