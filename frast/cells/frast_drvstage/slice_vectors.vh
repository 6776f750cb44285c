// The vector source the driving stage's three paths share (frast_drvslice,
// frast_drvslice_b, frast_drvslice_c; each path's <cell>_vectors.v defines
// SLICE_CELL, its module, and includes this): drives the model and prints
// each input vector with the model's PAD, so expected values come from the model.
//
// In both modes the cascode gates VG2, GP3, GN3 and V09 are bias nodes
// (VG2 = GP3 = VDDIO - VDD, GN3 = V09 = VDD: the paper's Vg2 and V09, and
// frast_casbias's levels) that the stage never moves: at 2 x VDD a moved one
// would put 2 x VDD on an oxide, and at 1 x VDD it would couple into a
// tri-stated PAD.  Their edges are printed as SKIP vectors, with the mode's
// why (MODE: 12 for VDDIO = VDD, 24 for 2 x VDD), after the simulated ones:
// each leaves its bias from the last simulated vector and returns to it.
// IN1 and IN4 take all 4 pairs.
// Each vector is applied twice, once after a pull-up preset and once after a
// pull-down preset, so every output edge and every hold is exercised.
// A vector the model answers x for (both paths on: a crowbar, which the
// predriver's break-before-make never asks for) is printed as SKIP, with the
// reason, and is not simulated.
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg in1, vg2, gp3, gn3, v09, in4;
    wire pad;
    `SLICE_CELL dut (.IN1(in1), .IN4(in4), .VG2(vg2), .GP3(gp3), .GN3(gn3), .V09(v09), .PAD(pad));

    // bit order: IN1 VG2 GP3 GN3 V09 IN4 (the cell's INPUTS)
    localparam [5:0] BIAS_MASK = 6'b011110, BIAS_LEVEL = 6'b000110;
    localparam CROWBAR = "crowbar: both paths on, which the predriver's break-before-make never asks for";
    localparam BIAS_WHY = MODE == 24 ? "at 2 x VDD a moved one would put 2 x VDD on an oxide"
                                     : "at 1 x VDD a moved one would couple into a tri-stated PAD";
    reg [5:0] last;     // the last simulated vector

    task apply(input [5:0] v);
        begin
            {in1, vg2, gp3, gn3, v09, in4} = v;
            #1;
            if (pad === 1'bx)
                $display("SKIP %b %b %b %b %b %b %b %0s", in1, vg2, gp3, gn3, v09, in4, pad, CROWBAR);
            else begin
                $display("VEC %b %b %b %b %b %b %b", in1, vg2, gp3, gn3, v09, in4, pad);
                last = v;
            end
        end
    endtask

    // a bias input's edge, stated, not simulated
    task bias(input [5:0] v, input [8*3:1] pin);
        begin
            {in1, vg2, gp3, gn3, v09, in4} = v;
            #1 $display("SKIP %b %b %b %b %b %b %b %0s %0s: the stage never moves a cascode gate's bias; %0s",
                        in1, vg2, gp3, gn3, v09, in4, pad, pin,
                        (v & BIAS_MASK) == BIAS_LEVEL ? "returns to its bias" : "leaves its bias", BIAS_WHY);
        end
    endtask

    integer i;
    reg [5:0] v;
    initial begin
        for (i = 0; i < 64; i = i + 1) begin
            v = i[5:0];
            if ((v & BIAS_MASK) == BIAS_LEVEL) begin
                apply(6'b100111);   // preset: pull-up (IN1 = 1, IN4 = 1)
                apply(v);
                apply(6'b000110);   // preset: pull-down (IN1 = 0, IN4 = 0)
                apply(v);
            end
        end
        bias(last ^ 6'b010000, "VG2"); bias(last, "VG2");
        bias(last ^ 6'b001000, "GP3"); bias(last, "GP3");
        bias(last ^ 6'b000100, "GN3"); bias(last, "GN3");
        bias(last ^ 6'b000010, "V09"); bias(last, "V09");
        $finish;
    end
endmodule
