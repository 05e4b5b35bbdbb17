* ring8_sfb_g033 -- eight-stage STSCL ring oscillator, plain scl_mux2_sfb_1p5 as buffers.
* Hand-written LVS reference (issue 6).  Each MUX selects A (S_P = VGND,
* S_N = VPWR, B_P = B_N = VGND); stage i drives N<i>P/N<i>N into stage i+1;
* stage 7 closes the loop crossed (N7P -> A_N of stage 0, N7N -> A_P).
* One scl_replica_bias (IREF from the pin) biases all eight gates.
* Metal load capacitors on N<i>P/N<i>N are wiring only (no devices).
.include scl_replica_bias.cdl
.include scl_mux2_sfb_1p5.cdl
.SUBCKT ring8_sfb_g033 IREF VGND VPWR
XB IREF VBN VBP VGND VGND VPWR scl_replica_bias
X0 N7N N7P VGND VGND VGND VPWR N0P N0N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X1 N0P N0N VGND VGND VGND VPWR N1P N1N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X2 N1P N1N VGND VGND VGND VPWR N2P N2N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X3 N2P N2N VGND VGND VGND VPWR N3P N3N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X4 N3P N3N VGND VGND VGND VPWR N4P N4N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X5 N4P N4N VGND VGND VGND VPWR N5P N5N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X6 N5P N5N VGND VGND VGND VPWR N6P N6N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
X7 N6P N6N VGND VGND VGND VPWR N7P N7N VBN VBP VGND VGND VPWR scl_mux2_sfb_1p5
.ENDS ring8_sfb_g033
