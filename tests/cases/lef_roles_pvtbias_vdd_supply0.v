// frast_pvtbias's model with VDD declared ground (supply0): in the schematic
// VDD is MB1's bulk, an NWell tie, so the roles must refuse it.
`timescale 1ns/1ps
module frast_pvtbias (VREF, VDD, VSS);
    output VREF;
    inout  VDD; supply0 VDD;
    inout  VSS; supply0 VSS;
    assign VREF = 1'b1;
endmodule
