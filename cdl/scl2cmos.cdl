* scl2cmos -- STSCL A_P/A_N in, full-swing CMOS X out (X = A).  Hand-written.
* Pair steers the tail current; A_P side mirrored (x2) by a pfet onto node O,
* which a 1-unit VBN sink pulls down; two inverters restore the edges.
.SUBCKT scl2cmos A_P A_N X VBN VGND VNB VPWR
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP D A_P TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN VPWR A_N TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPD D D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPO O D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2
XMS O VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XI1P OB O VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI1N OB O VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI2P X OB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI2N X OB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS scl2cmos
