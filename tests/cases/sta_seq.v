// Latch and flip-flops for OpenSTA (tests/views/test_views.py): a real clock on clk_p/clk_n,
// D through a latch, a flip-flop and a flip-flop with reset.  Written by hand.
module sta_seq (d_p, d_n, clk_p, clk_n, r_p, r_n, vbn, vbp, q_p, q_n);
    input d_p, d_n, clk_p, clk_n, r_p, r_n, vbn, vbp;
    output q_p, q_n;
    wire l_p, l_n, f_p, f_n, b_p, b_n;
    scl_dlatch u1 (.D_P(d_p), .D_N(d_n), .CLK_P(clk_n), .CLK_N(clk_p), .Q_P(l_p), .Q_N(l_n), .VBN(vbn), .VBP(vbp));
    scl_dff    u2 (.D_P(l_p), .D_N(l_n), .CLK_P(clk_p), .CLK_N(clk_n), .Q_P(f_p), .Q_N(f_n), .VBN(vbn), .VBP(vbp));
    scl_buf    u3 (.A_P(f_p), .A_N(f_n), .X_P(b_p), .X_N(b_n), .VBN(vbn), .VBP(vbp));
    scl_dffr   u4 (.D_P(b_p), .D_N(b_n), .CLK_P(clk_p), .CLK_N(clk_n), .RESET_P(r_p), .RESET_N(r_n), .Q_P(q_p), .Q_N(q_n), .VBN(vbn), .VBP(vbp));
endmodule
