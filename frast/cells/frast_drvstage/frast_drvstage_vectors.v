// Vector source for frast_drvstage benches: drives the model and prints each
// input vector with the model's PAD, so expected values come from the model.
// VG2 and V09 are bias levels the stage never moves (frast_drvslice's
// vectors say why); their edges are printed as SKIP vectors, with the
// mode's why, after the simulated ones: each leaves its bias from the last
// simulated vector (the tri-state) and returns to it.  Every code of paths
// that the predriver can ask for (path a alone, a and b, all three) pulls up
// and pulls down, each after the opposite preset; the tri-state is held
// after each preset too.
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg [2:0] in1, in4;
    reg vg2, v09;
    wire pad;
    // in1[0], in4[0]: path a; [1]: path b; [2]: path c
    frast_drvstage dut (.IN1_a(in1[0]), .IN4_a(in4[0]), .IN1_b(in1[1]), .IN4_b(in4[1]),
                        .IN1_c(in1[2]), .IN4_c(in4[2]), .VG2(vg2), .V09(v09), .PAD(pad));

    // bit order: IN1_a IN4_a IN1_b IN4_b IN1_c IN4_c VG2 V09 (the cell's INPUTS)
    localparam CROWBAR = "crowbar: paths pull both ways, which the predriver's break-before-make never asks for";
    localparam BIAS_WHY = MODE == 24 ? "at 2 x VDD a moved one would put 2 x VDD on an oxide"
                                     : "at 1 x VDD a moved one would couple into a tri-stated PAD";
    task apply(input [2:0] a, input [2:0] b);
        begin
            in1 = a; in4 = b; vg2 = 1'b0; v09 = 1'b1;
            #1;
            if (pad === 1'bx)
                $display("SKIP %b %b %b %b %b %b %b %b %b %0s", in1[0], in4[0], in1[1], in4[1], in1[2], in4[2], vg2, v09, pad, CROWBAR);
            else
                $display("VEC %b %b %b %b %b %b %b %b %b", in1[0], in4[0], in1[1], in4[1], in1[2], in4[2], vg2, v09, pad);
        end
    endtask

    // a bias input's edge, stated, not simulated
    task bias(input g2, input g9, input [8*3:1] pin);
        begin
            vg2 = g2; v09 = g9;
            #1 $display("SKIP %b %b %b %b %b %b %b %b %b %0s %0s: the stage never moves a cascode gate's bias; %0s",
                        in1[0], in4[0], in1[1], in4[1], in1[2], in4[2], vg2, v09, pad, pin,
                        (!g2 && g9) ? "returns to its bias" : "leaves its bias", BIAS_WHY);
        end
    endtask

    integer c;
    reg [2:0] code;
    initial begin
        for (c = 1; c < 8; c = c + 1) begin
            code = c[2:0];
            if (c == 1 || c == 3 || c == 7) begin      // path a, a and b, all three
                apply(3'b000, 3'b000);                  // preset: all pull down
                apply(code, 3'b111);                    // the code pulls up
                apply(3'b000, 3'b111);                  // tri-state, PAD held
                apply(3'b000, ~code);                   // the code pulls down
                apply(3'b000, 3'b111);                  // tri-state
            end
        end
        bias(1'b1, 1'b1, "VG2"); bias(1'b0, 1'b1, "VG2");
        bias(1'b0, 1'b0, "V09"); bias(1'b0, 1'b1, "V09");
        $finish;
    end
endmodule
