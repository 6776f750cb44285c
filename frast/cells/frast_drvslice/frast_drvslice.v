// frast_drvslice: behavioural model of one stacked driver path (hand-written).
// Pull-up when both pMOS conduct (VG1 and VG2 low), pull-down when both nMOS
// conduct (V09 and VG4 high), high impedance when neither path conducts, and
// x when both do (a crowbar the predriver must never ask for).
`timescale 1ns/1ps
module frast_drvslice (
    input  wire VG1,
    input  wire VG2,
    input  wire V09,
    input  wire VG4,
    output wire PAD
);
    wire pull_up   = (VG1 === 1'b0) && (VG2 === 1'b0);
    wire pull_down = (V09 === 1'b1) && (VG4 === 1'b1);
    assign PAD = (pull_up && pull_down) ? 1'bx :
                 pull_up                ? 1'b1 :
                 pull_down              ? 1'b0 : 1'bz;
endmodule
