// A small structural block of stscl cells for OpenSTA (stscl/sta.py,
// tests/test_views.py).  Written by hand.  Plain chain:
// scl_buf -> scl_and2 -> scl_mux2 -> scl_xor2 -> scl_buf_vpwr; SFB chain:
// scl_buf_sfb_1 -> scl_and2_sfb_1 -> scl_mux2_sfb_1 -> scl_xor2_sfb_1.
// VBN/VBP are ports here (from a bias cell outside the block).
module sta_block (a_p, a_n, b_p, b_n, s_p, s_n, vbn, vbp, y_p, y_n, z_p, z_n);
    input a_p, a_n, b_p, b_n, s_p, s_n, vbn, vbp;
    output y_p, y_n, z_p, z_n;
    wire n1_p, n1_n, n2_p, n2_n, n3_p, n3_n, n4_p, n4_n;
    wire m1_p, m1_n, m2_p, m2_n, m3_p, m3_n;

    scl_buf       u1 (.A_P(a_p), .A_N(a_n), .X_P(n1_p), .X_N(n1_n), .VBN(vbn), .VBP(vbp));
    scl_and2      u2 (.A_P(n1_p), .A_N(n1_n), .B_P(b_p), .B_N(b_n), .X_P(n2_p), .X_N(n2_n), .VBN(vbn), .VBP(vbp));
    scl_mux2      u3 (.A_P(n2_p), .A_N(n2_n), .B_P(n1_p), .B_N(n1_n), .S_P(s_p), .S_N(s_n),
                      .X_P(n3_p), .X_N(n3_n), .VBN(vbn), .VBP(vbp));
    scl_xor2      u4 (.A_P(n3_p), .A_N(n3_n), .B_P(b_p), .B_N(b_n), .X_P(n4_p), .X_N(n4_n), .VBN(vbn), .VBP(vbp));
    scl_buf_vpwr  u5 (.A_P(n4_p), .A_N(n4_n), .X_P(y_p), .X_N(y_n), .VBN(vbn), .VBP(vbp));

    scl_buf_sfb_1  v1 (.A_P(a_p), .A_N(a_n), .X_P(m1_p), .X_N(m1_n), .VBN(vbn), .VBP(vbp));
    scl_and2_sfb_1 v2 (.A_P(m1_p), .A_N(m1_n), .B_P(m1_p), .B_N(m1_n), .X_P(m2_p), .X_N(m2_n), .VBN(vbn), .VBP(vbp));
    scl_mux2_sfb_1 v3 (.A_P(m2_p), .A_N(m2_n), .B_P(m1_p), .B_N(m1_n), .S_P(m1_p), .S_N(m1_n),
                       .X_P(m3_p), .X_N(m3_n), .VBN(vbn), .VBP(vbp));
    scl_xor2_sfb_1 v4 (.A_P(m3_p), .A_N(m3_n), .B_P(m2_p), .B_N(m2_n), .X_P(z_p), .X_N(z_n), .VBN(vbn), .VBP(vbp));
endmodule
