* scl_dlatch -- STSCL D latch, Q follows D while CLK is high, holds while CLK is low.
* Hand-written LVS reference.
* CLK pair on TAIL (CLK_P -> N1, CLK_N -> N0); D pair on N1 (track); on N0 the hold pair,
* gated by the latch's own outputs: Q_P high pulls Q_N (Q stays high).  Tail m=2.
.SUBCKT scl_dlatch CLK_P CLK_N D_P D_N Q_P Q_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMCP N1 CLK_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCN N0 CLK_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDP Q_N D_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDN Q_P D_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHP Q_N Q_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHN Q_P Q_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP Q_P VBP VPWR Q_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN Q_N VBP VPWR Q_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_dlatch
