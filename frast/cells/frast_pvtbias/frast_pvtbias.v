// frast_pvtbias: behavioural model of the PVT detectors' bias circuit
// (hand-written; 2×VDD output buffer paper, Section II-A):
// VREF is a level, VDD/2, always present.  Its bench checks the level at the
// operating point (the cell has no input to switch).
`timescale 1ns/1ps
module frast_pvtbias (
    output wire VREF
);
    assign VREF = 1'b1;
endmodule
