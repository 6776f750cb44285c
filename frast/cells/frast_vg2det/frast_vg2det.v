// frast_vg2det: behavioural model of the Vg2 generator (hand-written; 2×VDD
// output buffer paper, Section II-D 2), Fig. 6): VG2 is a level, max(0,
// VDDIO - VDD) (spec [vg2]), always present.  It has no input; its benches
// check the level at the operating point and over VDDIO's DC sweep.
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_vg2det (VG2, VDD, IOVDD, IOVSS);
    output VG2;
    inout  VDD;   supply1 VDD;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply0 IOVSS;
    assign VG2 = 1'b1;
endmodule
