// The Verilog model the driving stage's three paths share (frast_drvslice,
// frast_drvslice_b, frast_drvslice_c: each path's <cell>.v defines
// SLICE_CELL, its module's name, and includes this), hand-written: one
// three-high stacked driver path with its last predriver stages.  IN1 high
// turns the pull-up on (its stage pulls Vg1 low), IN4 low turns the
// pull-down on (its stage pulls Vg4 high); the cascode gates must be at
// their "on" levels (VG2 and GP3 low, GN3 and V09 high).  High impedance
// when neither path conducts, and x when both do (a crowbar the predriver
// must never ask for).  A path's strength changes how fast, not what.
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module `SLICE_CELL (IN1, IN4, VG2, GP3, GN3, V09, PAD, VDD, IOVDD, IOVSS);
    input  IN1;
    input  IN4;
    input  VG2;
    input  GP3;
    input  GN3;
    input  V09;
    output PAD;
    inout  VDD;   supply1 VDD;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply0 IOVSS;
    wire pull_up   = (IN1 === 1'b1) && (VG2 === 1'b0) && (GP3 === 1'b0);
    wire pull_down = (IN4 === 1'b0) && (GN3 === 1'b1) && (V09 === 1'b1);
    assign PAD = (pull_up && pull_down) ? 1'bx :
                 pull_up                ? 1'b1 :
                 pull_down              ? 1'b0 : 1'bz;
endmodule
