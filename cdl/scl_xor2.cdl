* scl_xor2 -- STSCL XOR2, X = A ^ B.  Hand-written LVS reference.
* BDD: B pair on TAIL (B_P -> N1, B_N -> N0); A pair on N1 crossed (X = !A);
* A pair on N0 straight (X = A).  Tail m=2.
.SUBCKT scl_xor2 A_P A_N B_P B_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMBP N1 B_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMBN N0 B_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMA1P X_P A_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMA1N X_N A_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMA0P X_N A_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMA0N X_P A_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_xor2
