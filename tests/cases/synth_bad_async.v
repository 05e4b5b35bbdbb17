// A register with an asynchronous reset, for tests/synth: the library's scl_dffr resets
// synchronously, so this RTL has no cell to map onto (one clear line expected).
module synth_bad_async (input wire clk, input wire rst, input wire d, output reg q);
    always @(posedge clk or posedge rst)
        if (rst) q <= 1'b0;
        else q <= d;
endmodule
