* cmos2scl -- full-swing CMOS A in, STSCL X_P/X_N out (X = A).  Hand-written.
* Inverter makes AB; an STSCL pair (A, AB) with the standard tail and loads.
.SUBCKT cmos2scl A X_P X_N VBN VBP VGND VNB VPWR
XIP AB A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN AB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP X_N A TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN X_P AB TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS cmos2scl
