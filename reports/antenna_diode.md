# One antenna diode (sky130_fd_sc_hd__diode_2) on an STSCL net

Written by `python -m stscl.characterize.diode`, 2026-12-18, ngspice-45 (stscl/characterize/diode.py; its notes give the bench).  Kit: sky130A, cell `sky130_fd_sc_hd__diode_2` of `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, device `sky130_fd_pr__diode_pw2nd_05v5` (`.model ndiode d level = 3` in `libs.tech/combined/continuous/models_diodes.spice`), corner parameters of `libs.tech/combined/sky130.lib.spice`.  DIODE (cathode) held at V, VNB (anode) and VGND at 0: reverse biased.  The whole run took 5 s.

## Geometry

The kit writes `area=4.347e+11 perim=2.64e+06`.  The model reads area in um^2 and perimeter in um after the kit's `.option scale=1.0u` (`continuous/models_global.spice`; `cj = sw_nsd_pw_cj*1e-12` F/um^2, the model's default `area = 1e12` is 1 um^2): **0.4347 um^2 and 2.64 um**.  This ngspice does not scale a level-3 diode's given `area` / `pj` (it does scale `w` / `l`), so the kit's line as written is a junction of 1e12 times that area and 1e6 times that perimeter (tt, 27 C, `python -m stscl.characterize.diode`, 2026-12-18, ngspice-45):

| V (V) | leakage as written (A) | C as written (F) |
|---|---|---|
| 1.00 | 8.6270e-04 | 4.0132e-04 |
| 1.80 | 8.6274e-04 | 3.3949e-04 |

Every figure below is of the kit's subcircuit with those two numbers converted (area x scale^2, perim x scale).  The cut-down models of the runner plus the kit's own diode subcircuit agree with the whole `.lib tt` section within 0.0e+00 (relative) at 1.80 V, 27 C (leakage 1.9018e-15 / 1.9018e-15 A, C 4.3434e-16 / 4.3434e-16 F).

## Reverse leakage (A drawn from the DIODE rail)

Made by `python -m stscl.characterize.diode`, 2026-12-18, ngspice-45.  Operating points, gmin 1e-30 S (the junction's own current; the runner's gmin of 1e-15 S would add V x 1e-15 A).

| corner | T (C) | 0.30 V | 0.56 V | 0.77 V | 1.00 V | 1.80 V |
|---|---|---|---|---|---|---|
| tt | -40 | 7.5656e-20 | 7.5712e-20 | 7.5718e-20 | 7.5720e-20 | 7.5722e-20 |
| tt | 27 | 1.8983e-15 | 1.9013e-15 | 1.9016e-15 | 1.9017e-15 | 1.9018e-15 |
| tt | 125 | 4.2806e-11 | 4.2964e-11 | 4.2982e-11 | 4.2988e-11 | 4.2992e-11 |
| ss | -40 | 7.5656e-20 | 7.5712e-20 | 7.5718e-20 | 7.5720e-20 | 7.5722e-20 |
| ss | 27 | 1.8983e-15 | 1.9013e-15 | 1.9016e-15 | 1.9017e-15 | 1.9018e-15 |
| ss | 125 | 4.2806e-11 | 4.2964e-11 | 4.2982e-11 | 4.2988e-11 | 4.2992e-11 |
| ff | -40 | 7.5656e-20 | 7.5712e-20 | 7.5718e-20 | 7.5720e-20 | 7.5722e-20 |
| ff | 27 | 1.8983e-15 | 1.9013e-15 | 1.9016e-15 | 1.9017e-15 | 1.9018e-15 |
| ff | 125 | 4.2806e-11 | 4.2964e-11 | 4.2982e-11 | 4.2988e-11 | 4.2992e-11 |

The kit's `js` / `jsw` (2.75e-15 A/um^2, 6e-16 A/um) carry no corner term, so tt, ss and ff give the same current.  The model has no generation or tunnelling term (`jtun = 0`): its reverse current is the saturation current, flat in V (+0.19 % from 0.30 to 1.80 V at tt, 27 C); it grows ~22605x from 27 to 125 C.

## Capacitance (tt, 27 C)

Made by `python -m stscl.characterize.diode`, 2026-12-18, ngspice-45.  AC analysis at 1 MHz around each DC point, C = Im(I) / (2 pi f V) with V = 1 V AC: the small-signal dC/dV of the model at the bias (no step or time-step error, the junction's conductance is negligible at this frequency).

| V (V) | C (F) | C (fF) |
|---|---|---|
| 0.30 | 5.9923e-16 | 0.5992 |
| 0.77 | 5.2224e-16 | 0.5222 |
| 1.00 | 4.9621e-16 | 0.4962 |
| 1.80 | 4.3434e-16 | 0.4343 |

Mean C (charge / swing, trapezoids of C(V) on a 50 mV grid): 0.5223 fF over 0 .. 1.80 V, 0.5088 fF over a plain rail (0.77 .. 1.00 V), 0.5742 fF over a source-follower rail (0.30 .. 0.56 V).

## Against the kit Liberty

`libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` gives the DIODE pin 0.878 fF (rise 0.900, fall 0.857 fF) at 1.8 V.  The kit model's small-signal C at 1.80 V is 0.4343 fF, **0.495 x the Liberty figure**; its mean over a 0 .. 1.80 V edge 0.5223 fF (0.595 x).  The kit model (junction alone, this geometry) does not reproduce the Liberty's figure: the Liberty's is 2.02 x its C at 1.80 V.  The Liberty's leakage_power with DIODE high, 9.41e-15 W, is 5.23e-15 A at 1.8 V, against 1.9018e-15 A of the model at 27 C.

## What it costs an STSCL net

* Leakage: at most 4.2992e-11 A (tt, 125 C, 1.80 V), 4.3e-03 of a 10 nA tail; 1.9017e-15 A at 27 C (1.9e-07 of it).  Through a load of about swing / I_SS (23 MOhm on a plain rail) the worst current moves the rail by about 1.0 mV (an estimate from these figures, not simulated).
* Capacitance: our Liberty (`views/lib/stscl__tt_025C_1v00.lib`) gives scl_buf A_P 1.134 fF (its 130 differential input rails, clocks included: 0.753 .. 6.534 fF, median 1.055 fF).  One diode on a plain rail adds 0.509 fF (0.45 of one scl_buf input), on a source-follower rail 0.574 fF (0.51 of it).  At the tail current that charge (C x swing / I, swing 0.23 V) takes 11.7 ns.  Our Liberty's scl_buf A_P -> X_P delay (mean of rise and fall, input slew 80 ns) is 98.8 ns into one scl_buf input and 110.7 ns with one diode more on that rail (+12 %, the Liberty's tables interpolated); the diode sits on one rail of the pair only and unbalances it: that rail's edges slow, the other's not.
* Simulating a routed netlist that holds diode_2 as the kit writes it gives the junction of the first table (mA, hundreds of uF): such a netlist needs the area / perim converted (or the diode removed) before ngspice.
