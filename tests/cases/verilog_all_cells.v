// Every stscl cell once, for `verilator --lint-only -Wall` and iverilog
// (tests/views/test_views.py).  Written by hand; the cell models come from
// views/verilog/stscl.v.
`timescale 1ns / 1ps
module verilog_all_cells (
    input  wire a_p, a_n, b_p, b_n, k_p, k_n, s_p, s_n, c, iref,
`ifdef USE_POWER_PINS
    input  wire vpwr, vgnd,
`endif
    output wire [29:0] y_p,
    output wire [29:0] y_n,
    output wire y_cmos, vbn, vbp
);
`ifdef USE_POWER_PINS
  `define PWR , .VPWR(vpwr), .VGND(vgnd), .VNB(vgnd)
`else
  `define PWR
`endif
    scl_replica_bias ubias (.IREF(iref), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf         u0 (.A_P(a_p), .A_N(a_n), .X_P(y_p[0]), .X_N(y_n[0]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2        u1 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[1]), .X_N(y_n[1]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2        u2 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[2]), .X_N(y_n[2]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2        u3 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[3]), .X_N(y_n[3]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and3        u4 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[4]), .X_N(y_n[4]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_maj3        u5 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[5]), .X_N(y_n[5]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_sfb_1   u6 (.A_P(a_p), .A_N(a_n), .X_P(y_p[6]), .X_N(y_n[6]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2_sfb_1  u7 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[7]), .X_N(y_n[7]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2_sfb_1  u8 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[8]), .X_N(y_n[8]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2_sfb_1  u9 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[9]), .X_N(y_n[9]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and3_sfb_1  u10 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[10]), .X_N(y_n[10]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_maj3_sfb_1  u11 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[11]), .X_N(y_n[11]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_vpwr    u12 (.A_P(a_p), .A_N(a_n), .X_P(y_p[12]), .X_N(y_n[12]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_dlatch      u13 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .Q_P(y_p[13]), .Q_N(y_n[13]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_dff         u14 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .Q_P(y_p[14]), .Q_N(y_n[14]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_dffr        u15 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .RESET_P(b_p), .RESET_N(b_n), .Q_P(y_p[15]), .Q_N(y_n[15]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_sfb_2   u16 (.A_P(a_p), .A_N(a_n), .X_P(y_p[16]), .X_N(y_n[16]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2_sfb_2  u17 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[17]), .X_N(y_n[17]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2_sfb_2  u18 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[18]), .X_N(y_n[18]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2_sfb_2  u19 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[19]), .X_N(y_n[19]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and3_sfb_2  u20 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[20]), .X_N(y_n[20]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_maj3_sfb_2  u21 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[21]), .X_N(y_n[21]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_sfb_4   u22 (.A_P(a_p), .A_N(a_n), .X_P(y_p[22]), .X_N(y_n[22]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2_sfb_4  u23 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[23]), .X_N(y_n[23]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2_sfb_4  u24 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[24]), .X_N(y_n[24]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2_sfb_4  u25 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[25]), .X_N(y_n[25]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and3_sfb_4  u26 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[26]), .X_N(y_n[26]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_maj3_sfb_4  u27 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .C_P(k_p), .C_N(k_n), .X_P(y_p[27]), .X_N(y_n[27]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_tie         u28 (.X_P(y_p[28]), .X_N(y_n[28]), .VBN(vbn), .VBP(vbp) `PWR);
    cmos2scl        u29 (.A(c), .X_P(y_p[29]), .X_N(y_n[29]), .VBN(vbn), .VBP(vbp) `PWR);
    scl2cmos        u30 (.A_P(y_p[0]), .A_N(y_n[0]), .X(y_cmos), .VBN(vbn) `PWR);
`undef PWR
endmodule
