* frast_pdly2_array3: three delay cells abutted, every second one mirrored about
* its left edge (hand-written, never derived from the layout).  The rails
* VDD and VSS run through every copy; IN, the reference, OUT and every inner
* net are each copy's own, so a shape that reaches a neighbour shows as a short.
.INCLUDE frast_pdly2.cdl
.SUBCKT frast_pdly2_array3 IN_0 VP_0 OUT_0 IN_1 VP_1 OUT_1 IN_2 VP_2 OUT_2 VDD VSS
X0 IN_0 VP_0 OUT_0 VDD VSS frast_pdly2
X1 IN_1 VP_1 OUT_1 VDD VSS frast_pdly2
X2 IN_2 VP_2 OUT_2 VDD VSS frast_pdly2
.ENDS frast_pdly2_array3
