// frast_pdly2: behavioural model of the P-Delay Cell 2 of the P-PVT variation
// detector (hand-written; 2×VDD output buffer paper,
// Section II-A, Fig. 2).  Given time (its benches hold each vector longer
// than any corner's delay), OUT follows IN: VPS falls once VX (the paper's VP1) has risen above VP while IN is active.
// The reference VP must be present (1); without it OUT is unknown.
`timescale 1ns/1ps
module frast_pdly2 (
    input  wire IN,
    input  wire VP,
    output wire OUT
);
    assign OUT = (VP === 1'b1) ? IN : 1'bx;
endmodule
