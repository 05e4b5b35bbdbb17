// A registered 3-bit counter with synchronous clear and enable, for tests/synth
// (needs a flip-flop cell in the Liberty).
module synth_dff (input wire clk, input wire clr, input wire en, output reg [2:0] q);
    always @(posedge clk) begin
        if (clr)
            q <= 3'd0;
        else if (en)
            q <= q + 3'd1;
    end
endmodule
