// The SFB drives x2 / x4 and scl_tie for OpenSTA (stscl/flow/sta.py,
// tests/views/test_views.py).  Written by hand.  Chain:
// scl_buf_sfb_4 -> scl_and2_sfb_2 -> scl_mux2_sfb_4 -> scl_xor2_sfb_2 -> scl_maj3_sfb_4
// (C from scl_tie: an OR) -> scl_and3_sfb_2 (C from scl_tie inverted: 0 -> constant 0 out).
// VBN/VBP are ports here (from a bias cell outside the block).
module sta_drive (a_p, a_n, b_p, b_n, s_p, s_n, vbn, vbp, y_p, y_n, z_p, z_n);
    input a_p, a_n, b_p, b_n, s_p, s_n, vbn, vbp;
    output y_p, y_n, z_p, z_n;
    wire one_p, one_n, n1_p, n1_n, n2_p, n2_n, n3_p, n3_n, n4_p, n4_n;

    scl_tie        t0 (.X_P(one_p), .X_N(one_n), .VBN(vbn), .VBP(vbp));
    scl_buf_sfb_4  u1 (.A_P(a_p), .A_N(a_n), .X_P(n1_p), .X_N(n1_n), .VBN(vbn), .VBP(vbp));
    scl_and2_sfb_2 u2 (.A_P(n1_p), .A_N(n1_n), .B_P(b_p), .B_N(b_n), .X_P(n2_p), .X_N(n2_n), .VBN(vbn), .VBP(vbp));
    scl_mux2_sfb_4 u3 (.A_P(n2_p), .A_N(n2_n), .B_P(n1_p), .B_N(n1_n), .S_P(s_p), .S_N(s_n),
                       .X_P(n3_p), .X_N(n3_n), .VBN(vbn), .VBP(vbp));
    scl_xor2_sfb_2 u4 (.A_P(n3_p), .A_N(n3_n), .B_P(b_p), .B_N(b_n), .X_P(n4_p), .X_N(n4_n), .VBN(vbn), .VBP(vbp));
    scl_maj3_sfb_4 u5 (.A_P(n4_p), .A_N(n4_n), .B_P(n2_p), .B_N(n2_n), .C_P(one_p), .C_N(one_n),
                       .X_P(y_p), .X_N(y_n), .VBN(vbn), .VBP(vbp));
    scl_and3_sfb_2 u6 (.A_P(n4_p), .A_N(n4_n), .B_P(n3_p), .B_N(n3_n), .C_P(one_n), .C_N(one_p),
                       .X_P(z_p), .X_N(z_n), .VBN(vbn), .VBP(vbp));
endmodule
