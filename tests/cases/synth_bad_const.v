// RTL with a constant output: needs scl_tie.
module synth_bad_const (input wire a, output wire y, output wire one);
    assign y = ~a;
    assign one = 1'b1;
endmodule
