* frast_casbias_array3: three trackers abutted, every second one mirrored
* about its left edge (hand-written, never derived from the layout).  Every
* port (the rails, VDD and the tracks PAD, GN3, GP3, VG2) runs through every
* copy and is shared; only the inner nets (NR, NRP, the tubs) are each
* copy's own, so a well or strap that reaches a neighbour shows as a short.
.INCLUDE frast_casbias.cdl
.SUBCKT frast_casbias_array3 PAD VDD VG2 GN3 GP3 IOVDD IOVSS
X0 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
X1 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
X2 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
.ENDS frast_casbias_array3
