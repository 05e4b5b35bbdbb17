* scl_buf_sfb_1 -- STSCL-SFB buffer x1, X = A.  Hand-written LVS reference.
* Core outputs Y_P/Y_N (loads W=0.7 L=1.2 for the raised core swing), source
* followers onto X_P/X_N, follower tails = 1 unit (m=2 of W=0.42 L=2) each.
.SUBCKT scl_buf_sfb_1 A_P A_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP Y_N A_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN Y_P A_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP Y_P VBP VPWR Y_P sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XLN Y_N VBP VPWR Y_N sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XSP VPWR Y_P X_P VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSN VPWR Y_N X_N VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSTP X_P VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XSTN X_N VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
.ENDS scl_buf_sfb_1
