// frast_casbias: behavioural model of the PAD trackers (hand-written).
// GN3 and GP3 are analog bias levels that follow PAD; logically each sits at
// the level that turns its slices' top device on, whatever PAD does: GN3 at
// its high level (VDD, or PAD - Vtn), GP3 at its low level (VG2, or
// PAD + |Vtp|).  The analog level is checked by cell.py's window().
`timescale 1ns/1ps
module frast_casbias (
    input  wire PAD,
    input  wire VG2,
    output wire GN3,
    output wire GP3
);
    assign GN3 = 1'b1;
    assign GP3 = 1'b0;
endmodule
