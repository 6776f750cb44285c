// Vector source for frast_drvslice benches: drives the model and prints each
// input vector with the model's PAD, so expected values come from the model.
//
// MODE 12 (VDDIO = VDD): every input may take either level: all 16 vectors.
// MODE 24 (VDDIO = 2 x VDD): VG2 and V09 are bias nodes (Vg2 = VDD, V09 = VDD)
// and must not move, or an oxide sees 2 x VDD; VG1 and VG4 take all 4 pairs.
// Each vector is applied twice, once after a pull-up preset and once after a
// pull-down preset, so every output edge and every hold is exercised.
// A vector the model answers x for (both paths on: a crowbar, which the
// predriver's break-before-make never asks for) is printed as SKIP, with the
// reason, and is not simulated: at 2 x VDD it would put VDDIO across the
// cascodes by design, not by fault.
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg vg1, vg2, v09, vg4;
    wire pad;
    frast_drvslice dut (.VG1(vg1), .VG2(vg2), .V09(v09), .VG4(vg4), .PAD(pad));

    task apply(input [3:0] v);
        begin
            {vg1, vg2, v09, vg4} = v;
            #1;
            if (pad === 1'bx)
                $display("SKIP %b %b %b %b x crowbar", vg1, vg2, v09, vg4);
            else
                $display("VEC %b %b %b %b %b", vg1, vg2, v09, vg4, pad);
        end
    endtask

    integer i;
    reg [3:0] v;
    initial begin
        for (i = 0; i < 16; i = i + 1) begin
            v = i[3:0];
            if (MODE == 12 || (v[2] == 1'b0 && v[1] == 1'b1)) begin
                apply(MODE == 12 ? 4'b0000 : 4'b0010);   // preset: pull-up
                apply(v);
                apply(4'b1111 & (MODE == 12 ? 4'b1111 : 4'b1011)); // preset: pull-down
                apply(v);
            end
        end
        $finish;
    end
endmodule
