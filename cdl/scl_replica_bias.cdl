* scl_replica_bias -- replica bias for the STSCL cells.  Hand-written LVS reference.
* IREF (10 nA in) -> diode MR1; mirrored through PR1/PR2 into diode MR3 = VBN.
* Replica half circuit: tail MT1 (VBN), on-pair device MP1 (gate VPWR),
* load ML1 (gate VBP, drain = bulk = REP).
* Swing reference: VPWR - REP is compared with a built-in Delta-Vgs
* (n*UT*ln K): source followers MS1 (strong, gate REP) / MS2 (weak, gate
* VPWR, 2x current) feed a 5T OTA with a strong MB / weak MA pair.  Stage 2:
* pfet P2 into diode MD = VBP.  Dominant pole: MOS cap MC on O1.
.SUBCKT scl_replica_bias IREF VBN VBP VGND VNB VPWR
XMR1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMR2 PB IREF VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XPR1 PB PB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XPR2 VBN PB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMR3 VBN VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMT1 RT VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMP1 REP VPWR RT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XML1 REP VBP VPWR REP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMS1 VPWR REP S1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=16
XMS1T S1 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMS2 VPWR VPWR S2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMS2T S2 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
XMA DA S2 CS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMB O1 S1 CS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=16
XMOT CS VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XPA DA DA VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 m=2
XPB O1 DA VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 m=2
XP2 VBP O1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 m=2
XMD VBP VBP VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMC VGND O1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 m=8
.ENDS scl_replica_bias
