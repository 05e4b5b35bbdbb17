// Every stscl cell once, for `verilator --lint-only -Wall` and iverilog
// (tests/test_views.py).  Written by hand; the cell models come from
// views/verilog/stscl.v.
`timescale 1ns / 1ps
module verilog_all_cells (
    input  wire a_p, a_n, b_p, b_n, s_p, s_n, c, iref,
`ifdef USE_POWER_PINS
    input  wire vpwr, vgnd,
`endif
    output wire [12:0] y_p,
    output wire [12:0] y_n,
    output wire y_cmos, vbn, vbp
);
`ifdef USE_POWER_PINS
  `define PWR , .VPWR(vpwr), .VGND(vgnd), .VNB(vgnd)
`else
  `define PWR
`endif
    scl_replica_bias ubias (.IREF(iref), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf        u0 (.A_P(a_p), .A_N(a_n), .X_P(y_p[0]), .X_N(y_n[0]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2       u1 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[1]), .X_N(y_n[1]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2       u2 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[2]), .X_N(y_n[2]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2       u3 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[3]), .X_N(y_n[3]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_sfb_1  u4 (.A_P(a_p), .A_N(a_n), .X_P(y_p[4]), .X_N(y_n[4]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_and2_sfb_1 u5 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[5]), .X_N(y_n[5]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2_sfb_1 u6 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[6]), .X_N(y_n[6]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_xor2_sfb_1 u7 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .X_P(y_p[7]), .X_N(y_n[7]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_vpwr   u8 (.A_P(a_p), .A_N(a_n), .X_P(y_p[8]), .X_N(y_n[8]), .VBN(vbn), .VBP(vbp) `PWR);
    cmos2scl       u9 (.A(c), .X_P(y_p[9]), .X_N(y_n[9]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_buf_sfb_2  u11 (.A_P(a_p), .A_N(a_n), .X_P(y_p[10]), .X_N(y_n[10]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_mux2_sfb_4 u12 (.A_P(a_p), .A_N(a_n), .B_P(b_p), .B_N(b_n), .S_P(s_p), .S_N(s_n), .X_P(y_p[11]), .X_N(y_n[11]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_tie        u13 (.X_P(y_p[12]), .X_N(y_n[12]), .VBN(vbn), .VBP(vbp) `PWR);
    scl2cmos       u10 (.A_P(y_p[0]), .A_N(y_n[0]), .X(y_cmos), .VBN(vbn) `PWR);
    scl_dlatch     u11 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .Q_P(y_p[10]), .Q_N(y_n[10]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_dff        u12 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .Q_P(y_p[11]), .Q_N(y_n[11]), .VBN(vbn), .VBP(vbp) `PWR);
    scl_dffr       u13 (.D_P(a_p), .D_N(a_n), .CLK_P(s_p), .CLK_N(s_n), .RESET_P(b_p), .RESET_N(b_n), .Q_P(y_p[12]), .Q_N(y_n[12]), .VBN(vbn), .VBP(vbp) `PWR);
`undef PWR
endmodule
