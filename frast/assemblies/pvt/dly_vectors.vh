// The vector source the four delay cells share, as they share one drawing
// (frast/assemblies/pvt/dly.py): each cell's <cell>_vectors.v defines DLY_CELL (its
// module), DLY_REF (its reference, VN or VP) and DLY_ACTIVE (the level of
// IN that turns its measured stack on) and includes this file.
//
// Drives the model and prints each input vector with the model's OUT, so
// expected values come from the model.  IN starts active (the operating
// point with IN held) and takes both edges twice.  The reference is
// frast_pvtbias's VREF, VDD / 2 in every state: a bias, never an edge (the
// bench drives both of its logic levels at VDD / 2), and without it the
// model's OUT is x.  Its edges are printed as SKIP vectors, with why, after
// the simulated ones.  (MODE is kept for the bench's interface.)
`timescale 1ns/1ps
`define DLY_STR(x) `"x`"
module vectors;
    parameter MODE = 12;
    reg in, ref_;
    wire out;
    `DLY_CELL dut (.IN(in), .`DLY_REF(ref_), .OUT(out));

    // bit order: IN, then the reference (the cell's INPUTS)
    task apply(input v);
        begin
            in = v; ref_ = 1'b1;
            #1 $display("VEC %b %b %b", in, ref_, out);
        end
    endtask

    // the reference's edge, stated, not simulated
    localparam WHY = "frast_pvtbias holds it at VDD / 2 in every state, it never moves (without it OUT is x)";
    task reference(input r);
        begin
            ref_ = r;
            #1 $display("SKIP %b %b %b %s %0s: %0s", in, ref_, out, `DLY_STR(`DLY_REF),
                        r ? "rises" : "falls", WHY);
        end
    endtask

    initial begin
        apply(`DLY_ACTIVE);
        apply(!`DLY_ACTIVE);
        apply(`DLY_ACTIVE);
        apply(!`DLY_ACTIVE);
        reference(1'b0);
        reference(1'b1);
        $finish;
    end
endmodule
