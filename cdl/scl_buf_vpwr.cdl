* scl_buf_vpwr -- STSCL buffer, X = A, load bulk on VPWR (comparison variant).
* Load L=0.5: with bulk on VPWR the load is a current source, so at the shared
* VBP a shorter L is needed; its swing is poorly controlled (see report).
* Hand-written LVS reference.  Tail: one device, m=2.
.SUBCKT scl_buf_vpwr A_P A_N X_P X_N VBN VBP VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP X_N A_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN X_P A_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XLP X_P VBP VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XLN X_N VBP VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ENDS scl_buf_vpwr
