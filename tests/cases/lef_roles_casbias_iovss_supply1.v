// frast_casbias's model with IOVSS declared power (supply1): in the
// schematic IOVSS is no MOS bulk but both isolboxes' substrate terminal, a
// substrate tie, so the roles must refuse it.
`timescale 1ns/1ps
module frast_casbias (PAD, VDD, VG2, GN3, GP3, IOVDD, IOVSS);
    input  PAD;
    inout  VDD;   supply1 VDD;
    input  VG2;
    output GN3;
    output GP3;
    inout  IOVDD; supply1 IOVDD;
    inout  IOVSS; supply1 IOVSS;
    assign GN3 = 1'b1;
    assign GP3 = 1'b0;
endmodule
