* frast_ndly_array3: three delay cells abutted, every second one mirrored about
* its left edge (hand-written, never derived from the layout).  The rails
* VDD and VSS run through every copy; IN, the reference, OUT and every inner
* net are each copy's own, so a shape that reaches a neighbour shows as a short.
.INCLUDE frast_ndly.cdl
.SUBCKT frast_ndly_array3 IN_0 VN_0 OUT_0 IN_1 VN_1 OUT_1 IN_2 VN_2 OUT_2 VDD VSS
X0 IN_0 VN_0 OUT_0 VDD VSS frast_ndly
X1 IN_1 VN_1 OUT_1 VDD VSS frast_ndly
X2 IN_2 VN_2 OUT_2 VDD VSS frast_ndly
.ENDS frast_ndly_array3
