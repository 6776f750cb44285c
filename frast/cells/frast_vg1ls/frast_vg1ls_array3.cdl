* frast_vg1ls_array3: three Vg1 generators abutted, every second one
* mirrored about its left edge (hand-written, never derived from the
* layout).  The rails (IOVDD, IOVSS, VDD) run the full width and are shared
* by abutment; the inputs, the outputs and the bias inputs VG2 and V09
* (pins on the bottom edge, joined by the pad's wiring, not by abutment) are
* each copy's own, so a shape that reaches a neighbour shows as a short.
.INCLUDE frast_vg1ls.cdl
.SUBCKT frast_vg1ls_array3 Pa_0 Pb_0 Pc_0 Vg1a_0 Vg1b_0 Vg1c_0 VG2_0 V09_0
+ Pa_1 Pb_1 Pc_1 Vg1a_1 Vg1b_1 Vg1c_1 VG2_1 V09_1
+ Pa_2 Pb_2 Pc_2 Vg1a_2 Vg1b_2 Vg1c_2 VG2_2 V09_2 VDD IOVDD IOVSS
X0 Pa_0 Pb_0 Pc_0 Vg1a_0 Vg1b_0 Vg1c_0 VG2_0 V09_0 VDD IOVDD IOVSS frast_vg1ls
X1 Pa_1 Pb_1 Pc_1 Vg1a_1 Vg1b_1 Vg1c_1 VG2_1 V09_1 VDD IOVDD IOVSS frast_vg1ls
X2 Pa_2 Pb_2 Pc_2 Vg1a_2 Vg1b_2 Vg1c_2 VG2_2 V09_2 VDD IOVDD IOVSS frast_vg1ls
.ENDS frast_vg1ls_array3
