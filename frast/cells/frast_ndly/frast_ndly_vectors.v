// Vector source for frast_ndly benches: drives the model and prints each input
// vector with the model's OUT, so expected values come from the model.  The
// reference VN is a bias level, always present; IN starts active (the
// operating point with IN held) and takes both edges twice.  (MODE is kept
// for the bench's interface.)
`timescale 1ns/1ps
module vectors;
    parameter MODE = 12;
    reg in, ref_;
    wire out;
    frast_ndly dut (.IN(in), .VN(ref_), .OUT(out));

    task apply(input v);
        begin
            in = v; ref_ = 1'b1;
            #1 $display("VEC %b %b %b", in, ref_, out);
        end
    endtask

    initial begin
        apply(1'b1);
        apply(1'b0);
        apply(1'b1);
        apply(1'b0);
        $finish;
    end
endmodule
