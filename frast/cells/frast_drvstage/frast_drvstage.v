// frast_drvstage: behavioural model of the driving stage (hand-written):
// three paths on one PAD, each as frast_drvslice's model with its top gates
// at the levels frast_casbias holds them (on).  PAD is 1 when some path
// pulls up and none down, 0 the other way round, z when none conducts and x
// when paths pull both ways (a crowbar the predriver must never ask for).
// GN3 and GP3, the trackers' outputs, sit at their "on" levels whatever PAD
// does (frast_casbias's model); their analog levels are its bench's to check.
`timescale 1ns/1ps
module frast_drvstage (
    input  wire IN1_0, input wire IN4_0,
    input  wire IN1_1, input wire IN4_1,
    input  wire IN1_2, input wire IN4_2,
    input  wire VG2,
    input  wire V09,
    output wire PAD,
    output wire GN3,
    output wire GP3
);
    assign GN3 = 1'b1;
    assign GP3 = 1'b0;
    wire up   = ((IN1_0 === 1'b1) || (IN1_1 === 1'b1) || (IN1_2 === 1'b1)) && (VG2 === 1'b0);
    wire down = ((IN4_0 === 1'b0) || (IN4_1 === 1'b0) || (IN4_2 === 1'b0)) && (V09 === 1'b1);
    assign PAD = (up && down) ? 1'bx :
                 up           ? 1'b1 :
                 down         ? 1'b0 : 1'bz;
endmodule
