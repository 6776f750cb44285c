// frast_vg1ls: behavioural model of the Vg1 generator (hand-written): three
// non-inverting level shifters, Vg1x = Px.  Logic 1 of Vg1x is VDDIO, logic
// 0 is VG2's level (the pull-up gate's off level); the analog levels are
// checked by cell.py's window().  VG2 and V09 are bias inputs, logic 0 and
// 1 at their levels (VG2 = max(0, VDDIO - VDD), V09 = VDD); with either
// moved off its bias the model cannot say (x).  Its ports are the
// schematic's, supplies included (supply1 a power rail, supply0 a ground
// rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_vg1ls (Pa, Pb, Pc, Vg1a, Vg1b, Vg1c, VG2, V09, VDD, IOVDD, IOVSS);
    input  Pa;
    input  Pb;
    input  Pc;
    output Vg1a;
    output Vg1b;
    output Vg1c;
    input  VG2;
    input  V09;
    inout  VDD;   supply1 VDD;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply0 IOVSS;
    wire biased = (VG2 === 1'b0) && (V09 === 1'b1);
    assign Vg1a = biased ? Pa : 1'bx;
    assign Vg1b = biased ? Pb : 1'bx;
    assign Vg1c = biased ? Pc : 1'bx;
endmodule
