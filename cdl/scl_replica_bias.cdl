* scl_replica_bias -- replica bias for the STSCL cells.  Hand-written LVS reference.
* VBN: IREF flows into the diode MR1 (one tail unit); VBN is its gate voltage,
*   passed by MPS (gate VPWR, no DC current) so IREF and VBN stay two pins.
* Replica: ML1 = 4 gate loads (gate VBP, drain = bulk = REP) carrying 4 tail
*   units (NSR, gate VBN): REP is the low output of a gate, VDD - REP its swing.
* Swing sensor (pfet_01v8_lvt, so X keeps headroom at 0.7 V and -40 C):
*   PA0..PA7 (a weak diode: 8 fingers in series, one W/L 8x longer) carrying 2 tail
*   units from NSA sets X = VDD - VSG(PA); PF (strong follower, source = bulk = REP,
*   gate X) carries I_F = (K_F/K_A) * I_A * exp(-(VDD - REP)/(n UT)), K_F/K_A = 24 * 8.
* Comparison at VBP (the only high-impedance node): I_F mirrored NDF->NMF and
*   PDF->PUF pulls VBP up; NSK (one half tail unit) pulls it down.
*   Equilibrium (I_F = I_K): VDD - REP = n UT ln(4 * K_F/K_A), PTAT.  NSK is a half unit
*   (not less) so that VBP, pulled to VDD by CP at power-up, slews back in ~10 us.
* CP (VBP to VPWR: an nfet_01v8_lvt with gate VPWR, channel on VBP, inverted at every
*   grid point, VGS = VDD - VBP >= 0.5 V) holds VBP against supply steps and load kicks;
*   CN filters VBN (small, so that VBN settles within the power-up ramp at IREF = 1 nA).
* Load-on clamp (125 C): the loads' p+ source / n-well junction, forward biased by the
*   swing, alone carries a tail unit at ~0.31 V (1 nA at ~0.21 V) at 125 C, below the PTAT
*   target (~0.43 V): VBP would run to VDD, the load channels turn off and the high output
*   droops.  QC1 (lvt, 8x, gate VBP) / QC2 (nfet_01v8, gate REP, drain VPWR) on the unit tail
*   QT compare VBP with REP - delta (delta ~ Vt(nfet_01v8) - Vt(lvt) + nUT ln 8 ~ 0.15 V);
*   above it QD/QM (1:4) inject the tail into X, which lowers the sensor's target.  At 27 C
*   VBP sits ~0.3 V below REP and QC2 carries the tail (10 nA at IREF 10 nA).
*   QCX/QCY (MOS capacitors, gate X, ~0.4 pF) puts the clamp path's pole far below the main
*   loop's (X is only a DC reference of the main loop); without it the clamped loop rang.
.SUBCKT scl_replica_bias IREF VBN VBP VGND VNB VPWR
XMR1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMPS IREF VPWR VBN VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XML1 REP VBP VPWR REP sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 m=4
XNSR REP VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=8
XPA0 X X A0 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA1 A0 X A1 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA2 A1 X A2 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA3 A2 X A3 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA4 A3 X A4 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA5 A4 X A5 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA6 A5 X A6 VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPA7 A6 X VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XNSA X VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
XPF D X REP REP sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 m=24
XNDF D D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XNMF PG D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XPDF PG PG VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=4
XPUF VBP PG VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=4
XNSK VBP VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XCP VBP VPWR VBP VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1.5 m=11
XCN VGND VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XQT CT VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XQC1 CD VBP CT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 m=8
XQC2 VPWR REP CT VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
XQD CD CD VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1
XQM X CD VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=4
XQCX VGND X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 m=16
XQCY VGND X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1.5 m=16
.ENDS scl_replica_bias
