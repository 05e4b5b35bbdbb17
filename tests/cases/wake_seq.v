// wake_seq: a clocked wake-up pattern counter (32 flip-flops), the CI design of the clock tree.
// A 16-bit shift register samples din on every rising clk; when it reads 16'hA5C3 the 16-bit
// hit counter counts up.  rst (synchronous) clears both.  Written for the project's tests.
module wake_seq (input wire clk, input wire rst, input wire din, output wire hit, output wire [3:0] cnt_hi);
    reg [15:0] sh;
    reg [15:0] cnt;
    assign hit = (sh == 16'hA5C3);
    assign cnt_hi = cnt[15:12];
    always @(posedge clk) begin
        if (rst) begin
            sh <= 16'd0;
            cnt <= 16'd0;
        end else begin
            sh <= {sh[14:0], din};
            if (hit) cnt <= cnt + 16'd1;
        end
    end
endmodule
