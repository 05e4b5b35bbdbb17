* scl_dffr -- STSCL rising-edge D flip-flop with synchronous reset: Q takes D & !RESET at
* the rising edge of CLK.  Hand-written LVS reference.
* Master, tail TAIL_M (transparent while CLK is low): CLK pair (CLK_N -> K1 track, CLK_P -> K0
* hold); on K1 the RESET pair (RESET_P -> M_P: M low; RESET_N -> K2); D pair on K2; on K0 the
* hold pair gated by M_P/M_N.
* Slave, tail TAIL (transparent while CLK is high): CLK pair (CLK_P -> N1, CLK_N -> N0); M pair
* on N1; on N0 the hold pair gated by Q_P/Q_N.  Tails m=2 each.
.SUBCKT scl_dffr CLK_P CLK_N D_P D_N RESET_P RESET_N Q_P Q_N VBN VBP VGND VNB VPWR
XMTM TAIL_M VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMCPM K0 CLK_P TAIL_M VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCNM K1 CLK_N TAIL_M VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRP M_P RESET_P K1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRN K2 RESET_N K1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDP M_N D_P K2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDN M_P D_N K2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHPM M_N M_P K0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHNM M_P M_N K0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLPM M_P VBP VPWR M_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLNM M_N VBP VPWR M_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMCP N1 CLK_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCN N0 CLK_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMMP Q_N M_P N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMMN Q_P M_N N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHP Q_N Q_P N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHN Q_P Q_N N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP Q_P VBP VPWR Q_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN Q_N VBP VPWR Q_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_dffr
