* scl_mux2_sfb_4 -- STSCL-SFB MUX2 x4, X = S ? B : A.  Hand-written LVS reference.
* Drive x4: core and followers as in scl_mux2_sfb_1; each follower tail is 4 fingers
* of W=0.42 L=2 (one finger ~5 nA; x1 has 2): square-root rule, 2*sqrt(4) = 4 fingers exactly.
* BDD: S pair on TAIL (S_P -> N1, S_N -> N0); B pair on N1; A pair on N0.
.SUBCKT scl_mux2_sfb_4 A_P A_N B_P B_N S_P S_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMSP N1 S_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMSN N0 S_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBP Y_N B_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBN Y_P B_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAP Y_N A_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN Y_P A_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP Y_P VBP VPWR Y_P sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XLN Y_N VBP VPWR Y_N sky130_fd_pr__pfet_01v8 W=0.7 L=1.2
XSP VPWR Y_P X_P VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSN VPWR Y_N X_N VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 m=2
XSTP X_P VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
XSTN X_N VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
.ENDS scl_mux2_sfb_4
