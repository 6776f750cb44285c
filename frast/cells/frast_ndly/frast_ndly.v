// frast_ndly: behavioural model of the N-Delay Cell 1 of the N-PVT variation
// detector (hand-written; 2×VDD output buffer paper,
// Section II-A, Fig. 2).  Given time (its benches hold each vector longer
// than any corner's delay), OUT follows IN: VNS pulses high once VX (the paper's VN1) has fallen below VN while IN is active.
// The reference VN must be present (1); without it OUT is unknown.
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_ndly (IN, VN, OUT, VDD, VSS);
    input  IN;
    input  VN;
    output OUT;
    inout  VDD; supply1 VDD;
    inout  VSS; supply0 VSS;
    assign OUT = (VN === 1'b1) ? IN : 1'bx;
endmodule
