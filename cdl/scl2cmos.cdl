* scl2cmos -- STSCL A_P/A_N in (plain levels), full-swing CMOS X out (X = A).
* Hand-written LVS reference.  Source followers shift the inputs down (the
* pfet mirror diode needs ~0.65 V of VSG, so the pair must sit low); the pair
* steers the tail current; the A_P side is mirrored (x2) by a pfet onto node O,
* which a 1-unit VBN sink pulls down; two inverters restore the edges.
.SUBCKT scl2cmos A_P A_N X VBN VGND VNB VPWR
XSP VPWR A_P AP2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XSN VPWR A_N AN2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XSTP AP2 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XSTN AN2 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP D AP2 TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN VPWR AN2 TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPD D D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPO O D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2
XMS O VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XI1P OB O VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI1N OB O VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI2P X OB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI2N X OB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS scl2cmos
