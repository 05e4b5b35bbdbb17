* scl_and2 -- STSCL AND2, X = A & B.  Hand-written LVS reference.
* BDD: B pair on TAIL (B_P -> N1, B_N -> X_P), A pair on N1.  Tail m=2.
.SUBCKT scl_and2 A_P A_N B_P B_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMBP N1 B_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBN X_P B_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAP X_N A_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN X_P A_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_and2
