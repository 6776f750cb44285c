* frast_pvtbias_array3: three bias cells abutted, every second one mirrored
* about its left edge (hand-written).  VDD and VSS run through every copy;
* VREF and MB2's NWell (on VREF) are each copy's own.
.INCLUDE frast_pvtbias.cdl
.SUBCKT frast_pvtbias_array3 VREF_0 VREF_1 VREF_2 VDD VSS
X0 VREF_0 VDD VSS frast_pvtbias
X1 VREF_1 VDD VSS frast_pvtbias
X2 VREF_2 VDD VSS frast_pvtbias
.ENDS frast_pvtbias_array3
