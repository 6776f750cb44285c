// Vector source for frast_vg1ls benches: drives the model and prints each
// input vector with the model's Vg1a Vg1b Vg1c, so expected values come
// from the model.  Pa, Pb, Pc walk through every one of their eight
// combinations in a Gray order and back (each input rises and falls, one
// at a time, and all three together), VG2 and V09 at their biases (logic
// 0 and 1).  The biases' edges are printed as SKIP vectors after the
// simulated ones, with the mode's why (MODE: 12 for VDDIO = VDD, 24 for
// 2 x VDD): each leaves its bias and returns to it, where the model says x.
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg pa, pb, pc, vg2, v09;
    wire a, b, c;
    frast_vg1ls dut (.Pa(pa), .Pb(pb), .Pc(pc), .VG2(vg2), .V09(v09), .Vg1a(a), .Vg1b(b), .Vg1c(c));

    // bit order: Pa Pb Pc VG2 V09 (the cell's INPUTS); outputs Vg1a Vg1b Vg1c
    task apply(input [2:0] p);
        begin
            {pa, pb, pc} = p; vg2 = 1'b0; v09 = 1'b1;
            #1;
            $display("VEC %b%b%b %b %b %b%b%b", pa, pb, pc, vg2, v09, a, b, c);
        end
    endtask

    localparam BIAS_WHY = MODE == 24 ? "at 2 x VDD VG2 is VDDIO - VDD and V09 VDD, set by the pad's generators"
                                     : "at 1 x VDD VG2 is 0 and V09 VDD, set by the pad's generators";
    task bias(input g2, input g9, input [8*40-1:0] what);
        begin
            vg2 = g2; v09 = g9;
            #1 $display("SKIP %b%b%b %b %b %b%b%b %0s: the generator's bias never moves; %0s",
                        pa, pb, pc, vg2, v09, a, b, c, what, BIAS_WHY);
        end
    endtask

    initial begin
        apply(3'b000);
        apply(3'b100);
        apply(3'b110);
        apply(3'b010);
        apply(3'b011);
        apply(3'b111);
        apply(3'b101);
        apply(3'b001);
        apply(3'b000);
        apply(3'b111);
        apply(3'b000);
        bias(1'b1, 1'b1, "VG2 leaves its bias");
        bias(1'b0, 1'b1, "VG2 returns to its bias");
        bias(1'b0, 1'b0, "V09 leaves its bias");
        bias(1'b0, 1'b1, "V09 returns to its bias");
        $finish;
    end
endmodule
