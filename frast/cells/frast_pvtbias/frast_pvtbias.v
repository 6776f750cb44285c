// frast_pvtbias: behavioural model of the PVT detectors' bias circuit
// (hand-written; 2×VDD output buffer paper, Section II-A):
// VREF is a level, VDD/2, always present.  Its bench checks the level at the
// operating point (the cell has no input to switch).
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_pvtbias (VREF, VDD, VSS);
    output VREF;
    inout  VDD; supply1 VDD;
    inout  VSS; supply0 VSS;
    assign VREF = 1'b1;
endmodule
