* scl_replica_bias -- replica bias for the STSCL cells.  Hand-written LVS reference.
* VBN: IREF flows into the diode MR1 (one tail unit); VBN is its gate voltage,
*   passed by MPS (gate VPWR, no DC current) so IREF and VBN stay two pins.
* Replica: ML1 = 4 gate loads (gate VBP, drain = bulk = REP) carrying 4 tail
*   units (NSR, gate VBN): REP is the low output of a gate, VDD - REP its swing.
* Swing sensor: PA (weak diode, 2 tail units from NSA) sets X = VDD - VSG(PA);
*   PF (strong follower, source = bulk = REP, gate X) carries
*   I_F = (K_F/K_A) * I_A * exp(-(VDD - REP)/(n UT)).
* Comparison at VBP (the only high-impedance node): I_F mirrored NDF->NMF and
*   PDF->PUF pulls VBP up; NSK (16 half units in series = 1/32 tail unit)
*   pulls it down.  Equilibrium: VDD - REP = n UT ln(64 * K_F/K_A), PTAT.
* CP (VBP to VPWR) holds VBP against supply steps; CN filters VBN.
.SUBCKT scl_replica_bias IREF VBN VBP VGND VNB VPWR
XMR1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=2
XMPS IREF VPWR VBN VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XML1 REP VBP VPWR REP sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 m=4
XNSR REP VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=8
XPA X X VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1
XNSA X VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=4
XPF D X REP REP sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=24
XNDF D D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XNMF PG D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XPDF PG PG VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=4
XPUF VBP PG VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=1 m=4
XNSK0 VBP VBN K0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK1 K0 VBN K1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK2 K1 VBN K2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK3 K2 VBN K3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK4 K3 VBN K4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK5 K4 VBN K5 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK6 K5 VBN K6 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK7 K6 VBN K7 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK8 K7 VBN K8 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK9 K8 VBN K9 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK10 K9 VBN K10 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK11 K10 VBN K11 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK12 K11 VBN K12 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK13 K12 VBN K13 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK14 K13 VBN K14 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XNSK15 K14 VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2
XCP VPWR VBP VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=2 m=16
XCN VGND VBN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 m=16
.ENDS scl_replica_bias
