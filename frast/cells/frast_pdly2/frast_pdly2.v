// frast_pdly2: behavioural model of the P-Delay Cell 2 of the P-PVT variation
// detector (hand-written; 2×VDD output buffer paper,
// Section II-A, Fig. 2).  Given time (its benches hold each vector longer
// than any corner's delay), OUT follows IN: VPS falls once VX (the paper's VP1) has risen above VP while IN is active.
// The reference VP must be present (1); without it OUT is unknown.
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_pdly2 (IN, VP, OUT, VDD, VSS);
    input  IN;
    input  VP;
    output OUT;
    inout  VDD; supply1 VDD;
    inout  VSS; supply0 VSS;
    assign OUT = (VP === 1'b1) ? IN : 1'bx;
endmodule
