* frast_drvslice_b_array3: three slices abutted as the driving stage places
* them, every second one mirrored about its left edge (hand-written, never
* derived from the layout).  The rails IOVDD and IOVSS and the Metal3 tracks
* (VDD, V09, GN3, PAD, GP3, VG2) run through every slice and are shared;
* IN1, IN4 and every inner node are each slice's own, so a shape that
* reaches a neighbour (an NWell widened to the edge) shows as a short.
.INCLUDE frast_drvslice_b.cdl
.SUBCKT frast_drvslice_b_array3 IN1_0 IN4_0 IN1_1 IN4_1 IN1_2 IN4_2
+ VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS
X0 IN1_0 IN4_0 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice_b
X1 IN1_1 IN4_1 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice_b
X2 IN1_2 IN4_2 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice_b
.ENDS frast_drvslice_b_array3
