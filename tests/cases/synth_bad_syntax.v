// Bad RTL for tests/synth: a missing semicolon on line 5.
module synth_bad_syntax (input wire a, input wire b, output wire y);
    wire t;
    assign t = a & b
    assign y = ~t;
endmodule
