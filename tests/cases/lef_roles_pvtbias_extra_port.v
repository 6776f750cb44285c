// frast_pvtbias's model with an enable EN the schematic does not have: the
// model is then no model of this cell, and the roles must refuse it.
`timescale 1ns/1ps
module frast_pvtbias (VREF, EN, VDD, VSS);
    output VREF;
    input  EN;
    inout  VDD; supply1 VDD;
    inout  VSS; supply0 VSS;
    assign VREF = EN;
endmodule
