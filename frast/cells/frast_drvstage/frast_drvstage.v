// frast_drvstage: behavioural model of the driving stage (hand-written):
// three paths (a, b, c) on one PAD, each as its path's model with its top gates
// at the levels frast_casbias holds them (on).  PAD is 1 when some path
// pulls up and none down, 0 the other way round, z when none conducts and x
// when paths pull both ways (a crowbar the predriver must never ask for).
// GN3 and GP3, the trackers' outputs, sit at their "on" levels whatever PAD
// does (frast_casbias's model); their analog levels are its bench's to check.
// Its ports are the schematic's, supplies included (supply1 a power rail,
// supply0 a ground rail): the LEF's DIRECTION and USE are read from them.
`timescale 1ns/1ps
module frast_drvstage (IN1_a, IN4_a, IN1_b, IN4_b, IN1_c, IN4_c, VG2, V09, PAD, GN3, GP3,
                       VDD, IOVDD, IOVSS);
    input  IN1_a; input IN4_a;
    input  IN1_b; input IN4_b;
    input  IN1_c; input IN4_c;
    input  VG2;
    input  V09;
    output PAD;
    output GN3;
    output GP3;
    inout  VDD;   supply1 VDD;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply0 IOVSS;
    assign GN3 = 1'b1;
    assign GP3 = 1'b0;
    wire up   = ((IN1_a === 1'b1) || (IN1_b === 1'b1) || (IN1_c === 1'b1)) && (VG2 === 1'b0);
    wire down = ((IN4_a === 1'b0) || (IN4_b === 1'b0) || (IN4_c === 1'b0)) && (V09 === 1'b1);
    assign PAD = (up && down) ? 1'bx :
                 up           ? 1'b1 :
                 down         ? 1'b0 : 1'bz;
endmodule
