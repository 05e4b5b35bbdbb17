* scl_tie -- STSCL tie cell: X_P high (VPWR), X_N low (VPWR - swing), i.e. logic 1 on X_P.
* Hand-written LVS reference.  The replica half circuit with both loads: the tail
* (1 unit) pulls its current through one pair device whose gate sits on X_P, where the
* X_P load carries no current and holds X_P at VPWR; X_N drops by the tail current
* through its load, as the low rail of any gate.
.SUBCKT scl_tie X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMH X_N X_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR X_P sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
XLN X_N VBP VPWR X_N sky130_fd_pr__pfet_01v8 W=0.84 L=1.2
.ENDS scl_tie
