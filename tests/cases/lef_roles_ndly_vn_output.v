// frast_ndly's model with its input VN declared an output: the committed
// LEF (VN INPUT) no longer follows it, and the LEF check must name VN.
`timescale 1ns/1ps
module frast_ndly (IN, VN, OUT, VDD, VSS);
    input  IN;
    output VN;
    output OUT;
    inout  VDD; supply1 VDD;
    inout  VSS; supply0 VSS;
    assign OUT = (VN === 1'b1) ? IN : 1'bx;
endmodule
