// frast_drvslice: behavioural model of one three-high stacked driver path
// with its last predriver stages (hand-written).  IN1 high turns the pull-up
// on (its stage pulls Vg1 low), IN4 low turns the pull-down on (its stage
// pulls Vg4 high); the cascode gates must be at their "on" levels (VG2 and
// GP3 low, GN3 and V09 high).  High impedance when neither path conducts,
// and x when both do (a crowbar the predriver must never ask for).
`timescale 1ns/1ps
module frast_drvslice (
    input  wire IN1,
    input  wire IN4,
    input  wire VG2,
    input  wire GP3,
    input  wire GN3,
    input  wire V09,
    output wire PAD
);
    wire pull_up   = (IN1 === 1'b1) && (VG2 === 1'b0) && (GP3 === 1'b0);
    wire pull_down = (IN4 === 1'b0) && (GN3 === 1'b1) && (V09 === 1'b1);
    assign PAD = (pull_up && pull_down) ? 1'bx :
                 pull_up                ? 1'b1 :
                 pull_down              ? 1'b0 : 1'bz;
endmodule
