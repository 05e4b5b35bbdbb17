* scl_mux2 -- STSCL MUX2, X = S ? B : A.  Hand-written LVS reference.
* BDD: S pair on TAIL (S_P -> N1, S_N -> N0); B pair on N1; A pair on N0.  Tail m=2.
.SUBCKT scl_mux2 A_P A_N B_P B_N S_P S_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMSP N1 S_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMSN N0 S_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBP X_N B_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBN X_P B_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAP X_N A_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN X_P A_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_mux2
