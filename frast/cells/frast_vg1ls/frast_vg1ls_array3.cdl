* frast_vg1ls_array3: three Vg1 generators abutted, every second one
* mirrored about its left edge (hand-written, never derived from the
* layout).  The rails (IOVDD, IOVSS, VDD) and the bias inputs (VG2, V09)
* run through every copy and are shared; the inputs and outputs are each
* copy's own, so a shape that reaches a neighbour shows as a short.
.INCLUDE frast_vg1ls.cdl
.SUBCKT frast_vg1ls_array3 Pa_0 Pb_0 Pc_0 Vg1a_0 Vg1b_0 Vg1c_0 Pa_1 Pb_1 Pc_1 Vg1a_1 Vg1b_1 Vg1c_1
+ Pa_2 Pb_2 Pc_2 Vg1a_2 Vg1b_2 Vg1c_2 VG2 V09 VDD IOVDD IOVSS
X0 Pa_0 Pb_0 Pc_0 Vg1a_0 Vg1b_0 Vg1c_0 VG2 V09 VDD IOVDD IOVSS frast_vg1ls
X1 Pa_1 Pb_1 Pc_1 Vg1a_1 Vg1b_1 Vg1c_1 VG2 V09 VDD IOVDD IOVSS frast_vg1ls
X2 Pa_2 Pb_2 Pc_2 Vg1a_2 Vg1b_2 Vg1c_2 VG2 V09 VDD IOVDD IOVSS frast_vg1ls
.ENDS frast_vg1ls_array3
