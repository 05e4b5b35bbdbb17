* scl_maj3 -- STSCL MAJ3, X = majority(A, B, C).  Hand-written LVS reference.
* Reduced BDD: A pair on TAIL (A_P -> N1, A_N -> N0); B pair on N1 (B_P -> X_N,
* B_N -> N2); B pair on N0 (B_P -> N2, B_N -> X_P); C pair on N2 (shared).  Tail m=2.
.SUBCKT scl_maj3 A_P A_N B_P B_N C_P C_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP N1 A_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN N0 A_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMB1P X_N B_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMB1N N2 B_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMB0P N2 B_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMB0N X_P B_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCP X_N C_P N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCN X_P C_N N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_maj3
