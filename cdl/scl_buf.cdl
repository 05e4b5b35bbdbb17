* scl_buf -- STSCL buffer, X = A.  Hand-written LVS reference (not generated).
* Tail written as one device with m=2 (layout: 2 parallel fingers of W=0.42).
.SUBCKT scl_buf A_P A_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP X_N A_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN X_P A_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_buf
