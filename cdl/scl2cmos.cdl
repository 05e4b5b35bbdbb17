* scl2cmos -- STSCL A_P/A_N in (plain levels), full-swing CMOS X out (X = A).
* Hand-written LVS reference.  Source followers (half a tail unit each) shift
* the inputs down onto the pair; the pair steers one tail unit into two equal
* pfet mirror diodes, D (A_P side) and E (A_N side): both drains see the same
* load, so the split is even at vd = 0 whatever the tail's headroom.  PO mirrors
* the A_P current onto O (pull-up); PF mirrors the A_N current into the nfet
* diode NF, which NO mirrors onto O (pull-down to VGND): O trips where the two
* pair currents are equal and swings rail to rail; two inverters restore the
* edges.  (The earlier x2-mirror-against-a-VBN-sink comparison tripped at
* +30..+126 mV: the tail sat at 0.02..0.18 V, out of saturation.)
.SUBCKT scl2cmos A_P A_N X VBN VGND VNB VPWR
XSP VPWR A_P AP2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XSN VPWR A_N AN2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XSTP AP2 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XSTN AN2 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XMT TAIL VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMAP D AP2 TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMAN E AN2 TAIL VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XPD D D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPO O D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPE E E VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPF F E VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XNF F F VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNO O F VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XI1P OB O VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI1N OB O VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI2P X OB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XI2N X OB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS scl2cmos
