* scl_and3_sfb_4 -- STSCL-SFB AND3 x4, X = A & B & C.  Hand-written LVS reference.
* Drive x4: core and followers as in scl_and3_sfb_1; each follower tail is 4 fingers
* of W=0.42 L=2 (one finger ~5 nA; x1 has 2): square-root rule, 2*sqrt(4) = 4 fingers exactly.
* BDD: C pair on TAIL (C_P -> N2, C_N -> Y_P), B pair on N2 (B_P -> N1, B_N -> Y_P),
* A pair on N1; core Y_P/Y_N.
.SUBCKT scl_and3_sfb_4 A_P A_N B_P B_N C_P C_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMCP N2 C_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCN Y_P C_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBP N1 B_P N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBN Y_P B_N N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAP Y_N A_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN Y_P A_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP Y_P VBP VPWR Y_P sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XLN Y_N VBP VPWR Y_N sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XSP VPWR Y_P X_P VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSN VPWR Y_N X_N VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSTP X_P VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
XSTN X_N VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
.ENDS scl_and3_sfb_4
