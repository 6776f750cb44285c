// frast_casbias: behavioural model of the PAD trackers (hand-written).
// GN3 and GP3 are analog bias levels that follow PAD; logically each sits at
// the level that turns its slices' top device on, whatever PAD does: GN3 at
// its high level (VDD, or PAD - Vtn), GP3 at its low level (VG2, or
// PAD + |Vtp|).  The analog level is checked by cell.py's window().
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_casbias (PAD, VDD, VG2, GN3, GP3, IOVDD, IOVSS);
    input  PAD;
    inout  VDD;   supply1 VDD;
    input  VG2;
    output GN3;
    output GP3;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply0 IOVSS;
    assign GN3 = 1'b1;
    assign GP3 = 1'b0;
endmodule
