// A small combinational block for `make synth` and tests/synth: a 4-bit add/subtract
// with carry, an equality and a magnitude flag, a parity and a 2-bit selector.
// Written by hand for the project's tests.
module synth_alu (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sub,
    input  wire [1:0] sel,
    output wire [4:0] sum,
    output wire       eq,
    output wire       gt,
    output reg        y,
    output wire       par
);
    assign sum = sub ? {1'b0, a} - {1'b0, b} : {1'b0, a} + {1'b0, b};
    assign eq  = (a == b);
    assign gt  = (a > b);
    assign par = ^{a, b};
    always @(*) begin
        case (sel)
            2'd0: y = a[0] & b[0];
            2'd1: y = a[1] | b[1];
            2'd2: y = ~(a[2] ^ b[2]);
            default: y = a[3];
        endcase
    end
endmodule
