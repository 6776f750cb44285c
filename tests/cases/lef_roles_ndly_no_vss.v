// frast_ndly's model without its ground VSS: a schematic port the model
// does not declare, which the roles must refuse by name.
`timescale 1ns/1ps
module frast_ndly (IN, VN, OUT, VDD);
    input  IN;
    input  VN;
    output OUT;
    inout  VDD; supply1 VDD;
    assign OUT = (VN === 1'b1) ? IN : 1'bx;
endmodule
