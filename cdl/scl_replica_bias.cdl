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
.ENDS scl_replica_bias
