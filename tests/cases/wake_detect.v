// The wake-up detector as RTL (issue 14, item 4), for `make synth` once the library has
// flip-flops: the input is sampled every clock, compared with a reference (MODE 1: equal,
// MODE 0: at or above), a 2-bit saturating counter counts consecutive hits and a sticky
// WAKE flag rises after three; CLR clears counter and flag.  Written by hand.
module wake_detect (
    input  wire       clk,
    input  wire       clr,
    input  wire       mode,
    input  wire [3:0] sample,
    input  wire [3:0] level,
    output reg        wake,
    output reg  [1:0] count
);
    reg  [3:0] s;
    wire       hit = mode ? (s == level) : (s >= level);
    always @(posedge clk) begin
        s <= sample;
        if (clr) begin
            count <= 2'd0;
            wake <= 1'b0;
        end else begin
            count <= !hit ? 2'd0 : (count == 2'd3 ? 2'd3 : count + 2'd1);
            if (count == 2'd3)
                wake <= 1'b1;
        end
    end
endmodule
