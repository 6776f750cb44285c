// Vector source for frast_casbias benches: drives the model and prints each
// input vector with the model's GN3 and GP3, so expected values come from
// the model.  PAD toggles 1/0/1/0 (driven here as an input, 0..VDDIO); VG2
// stays at its bias, logic 0 (VDDIO - VDD).  PAD starts high, as the
// stage's benches start from a preset: with PAD low from power-up GP3 floats
// between MHP's and MFP's thresholds (up to 0.14 V at VDDIO = VDD) until PAD
// first rises and MHP pulls it to VG2 (a slightly weaker first pull-up);
// every level checked here follows a PAD edge.  VG2 is the bias the stage
// never moves (frast_drvslice's vectors say why): its edges are printed as
// SKIP vectors, with the mode's why (MODE: 12 for VDDIO = VDD, 24 for
// 2 x VDD), after the simulated ones: it leaves its bias and returns to it.
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg pad, vg2;
    wire gn3, gp3;
    frast_casbias dut (.PAD(pad), .VG2(vg2), .GN3(gn3), .GP3(gp3));

    // bit order: PAD VG2 (the cell's INPUTS); outputs GN3 GP3
    task apply(input p);
        begin
            pad = p; vg2 = 1'b0;
            #1;
            $display("VEC %b %b %b%b", pad, vg2, gn3, gp3);
        end
    endtask

    // VG2's edge, stated, not simulated
    localparam BIAS_WHY = MODE == 24 ? "at 2 x VDD a moved one would put 2 x VDD on an oxide"
                                     : "at 1 x VDD a moved one would couple into a tri-stated PAD";
    task bias(input g2);
        begin
            vg2 = g2;
            #1 $display("SKIP %b %b %b%b VG2 %0s: the stage never moves a cascode gate's bias; %0s",
                        pad, vg2, gn3, gp3, g2 ? "leaves its bias" : "returns to its bias", BIAS_WHY);
        end
    endtask

    initial begin
        apply(1'b1);
        apply(1'b0);
        apply(1'b1);
        apply(1'b0);
        bias(1'b1);
        bias(1'b0);
        $finish;
    end
endmodule
