// Bad RTL for tests/synth: q is not assigned when en is low (a latch).
module synth_bad_latch (input wire en, input wire d, output reg q);
    always @(*) begin
        if (en)
            q = d;
    end
endmodule
