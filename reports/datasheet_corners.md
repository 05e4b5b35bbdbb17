# Datasheet across supply and temperature

Written by `make corners-datasheet` (stscl/characterize/cornersheet.py; its notes give the bench and the
energy model).  Corner tt; ours extracted, biased by scl_replica_bias (hand CDL) at IREF, driven and
loaded by an extracted scl_buf; hd from the kit's netlist, driven and loaded by buf_1; 10 fF on every
output rail.  Delay: mean of rise and fall.  Swing: one output rail (ours: X_P, hd: X).

## Supply (25 C)

| cell | VPWR (V) | delay 10 nA (ns) | delay 1 nA (ns) | hd delay (ns) | swing 10 nA / 1 nA (mV) | hd swing (mV) | static 10 nA / 1 nA (nA) | hd static (pA) |
|---|---|---|---|---|---|---|---|---|
| scl_and2 / and2_1 | 0.70 | 452.1 | 2907 | 53.208 | 385 / 274 | 728 | 9.61 / 1.01 | 0.05 |
| scl_and2 / and2_1 | 1.00 | 348.4 | 2852 | 1.223 | 338 / 292 | 1050 | 10.41 / 1.10 | 0.06 |
| scl_and2 / and2_1 | 1.80 | 322.6 | 2591 | 0.139 | 371 / 317 | 1875 | 12.51 / 1.33 | 3.10 |
| scl_mux2 / mux2_1 | 0.70 | 456.0 | 2920 | 73.951 | 385 / 274 | 726 | 9.61 / 1.01 | 0.09 |
| scl_mux2 / mux2_1 | 1.00 | 348.1 | 2855 | 1.857 | 338 / 292 | 1047 | 10.41 / 1.10 | 0.11 |
| scl_mux2 / mux2_1 | 1.80 | 321.2 | 2582 | 0.192 | 372 / 318 | 1862 | 12.51 / 1.33 | 2.08 |
| scl_xor2 / xor2_1 | 0.70 | 547.3 | 3105 | 108.052 | 384 / 273 | 725 | 9.61 / 1.01 | 0.11 |
| scl_xor2 / xor2_1 | 1.00 | 384.9 | 3047 | 2.358 | 336 / 291 | 1046 | 10.41 / 1.10 | 0.15 |
| scl_xor2 / xor2_1 | 1.80 | 368.8 | 2743 | 0.200 | 370 / 316 | 1864 | 12.51 / 1.33 | 1.06 |

## Temperature (1.00 V)

| cell | T (C) | delay 10 nA (ns) | delay 1 nA (ns) | hd delay (ns) | swing 10 nA / 1 nA (mV) | static 10 nA / 1 nA (nA) | hd static (pA) |
|---|---|---|---|---|---|---|---|
| scl_and2 / and2_1 | -40 | 315.4 | 2653 | 4.524 | 307 / 268 | 10.10 / 1.06 | 0.03 |
| scl_and2 / and2_1 | 25 | 348.4 | 2852 | 1.223 | 338 / 292 | 10.41 / 1.10 | 0.06 |
| scl_and2 / and2_1 | 85 | 338.2 | 2568 | 0.721 | 320 / 251 | 10.62 / 1.12 | 2.13 |
| scl_and2 / and2_1 | 125 | 273.3 | 1844 | 0.580 | 249 / 173 | 10.79 / 1.19 | 22.61 |
| scl_mux2 / mux2_1 | -40 | 313.5 | 2628 | 6.406 | 307 / 268 | 10.10 / 1.06 | 0.05 |
| scl_mux2 / mux2_1 | 25 | 348.1 | 2855 | 1.857 | 338 / 292 | 10.41 / 1.10 | 0.11 |
| scl_mux2 / mux2_1 | 85 | 339.7 | 2587 | 1.098 | 321 / 252 | 10.62 / 1.12 | 2.87 |
| scl_mux2 / mux2_1 | 125 | 274.2 | 1848 | 0.887 | 250 / 172 | 10.80 / 1.21 | 27.69 |
| scl_xor2 / xor2_1 | -40 | 333.6 | 2718 | 12.054 | 306 / 267 | 10.10 / 1.06 | 0.04 |
| scl_xor2 / xor2_1 | 25 | 384.9 | 3047 | 2.358 | 336 / 291 | 10.41 / 1.10 | 0.15 |
| scl_xor2 / xor2_1 | 85 | 378.9 | 2712 | 1.191 | 318 / 250 | 10.62 / 1.12 | 4.82 |
| scl_xor2 / xor2_1 | 125 | 297.6 | 2036 | 0.903 | 247 / 169 | 10.80 / 1.21 | 41.08 |

## Supply step (100 mV: VPWR - 50 mV -> + 50 mV, 25 C)

Change of the delay across the step, in % of the delay at the point.  At 0.70 V the step reaches
0.65 V, below the operating range of the replica bias at 10 nA (issue 12: 0.70 V is its floor): the
tails carry less there and the STSCL gate slows about twice; at 1 nA the bias still holds.

| cell | VPWR (V) | ours 10 nA | ours 1 nA | hd |
|---|---|---|---|---|
| scl_and2 / and2_1 | 0.70 | -100.4 % | -0.1 % | -175.1 % |
| scl_and2 / and2_1 | 1.00 | -0.7 % | -1.1 % | -81.1 % |
| scl_and2 / and2_1 | 1.80 | -1.1 % | -1.3 % | -9.1 % |
| scl_mux2 / mux2_1 | 0.70 | -96.0 % | -0.2 % | -172.3 % |
| scl_mux2 / mux2_1 | 1.00 | -0.8 % | -1.2 % | -80.9 % |
| scl_mux2 / mux2_1 | 1.80 | -1.1 % | -1.4 % | -10.1 % |
| scl_xor2 / xor2_1 | 0.70 | -129.7 % | +0.1 % | -173.2 % |
| scl_xor2 / xor2_1 | 1.00 | -0.2 % | -1.2 % | -90.2 % |
| scl_xor2 / xor2_1 | 1.80 | -0.6 % | -1.1 % | -10.5 % |

## Energy per operation against activity (25 C)

Per clock cycle at frequency f with activity a (output transitions per cycle): STSCL I_stat * VPWR / f;
hd a * E_tr + I_leak * VPWR / f.  Break-even a * f: below it hd uses less energy, above it the STSCL
gate; 'STSCL fast enough' compares it with 1 / (2 * delay) of the STSCL gate.

| cell | STSCL at | hd at | E_tr hd (fJ) | I_stat STSCL (nA) | I_leak hd (pA) | break-even a * f (kHz) | STSCL fast enough |
|---|---|---|---|---|---|---|---|
| scl_and2 / and2_1 | 10 nA, 1.00 V | 0.70 V | 3.48 | 10.41 | 0.05 | 2993.1 | no (1435 kHz) |
| scl_and2 / and2_1 | 10 nA, 1.00 V | 1.00 V | 7.44 | 10.41 | 0.06 | 1399.5 | yes (1435 kHz) |
| scl_and2 / and2_1 | 1 nA, 1.00 V | 0.70 V | 3.48 | 1.10 | 0.05 | 314.9 | no (175 kHz) |
| scl_and2 / and2_1 | 1 nA, 1.00 V | 1.00 V | 7.44 | 1.10 | 0.06 | 147.3 | yes (175 kHz) |
| scl_mux2 / mux2_1 | 10 nA, 1.00 V | 0.70 V | 3.57 | 10.41 | 0.09 | 2917.6 | no (1436 kHz) |
| scl_mux2 / mux2_1 | 10 nA, 1.00 V | 1.00 V | 7.68 | 10.41 | 0.11 | 1356.3 | yes (1436 kHz) |
| scl_mux2 / mux2_1 | 1 nA, 1.00 V | 0.70 V | 3.57 | 1.10 | 0.09 | 307.0 | no (175 kHz) |
| scl_mux2 / mux2_1 | 1 nA, 1.00 V | 1.00 V | 7.68 | 1.10 | 0.11 | 142.7 | yes (175 kHz) |
| scl_xor2 / xor2_1 | 10 nA, 1.00 V | 0.70 V | 3.76 | 10.41 | 0.11 | 2767.8 | no (1299 kHz) |
| scl_xor2 / xor2_1 | 10 nA, 1.00 V | 1.00 V | 8.06 | 10.41 | 0.15 | 1292.6 | yes (1299 kHz) |
| scl_xor2 / xor2_1 | 1 nA, 1.00 V | 0.70 V | 3.76 | 1.10 | 0.11 | 291.2 | no (164 kHz) |
| scl_xor2 / xor2_1 | 1 nA, 1.00 V | 1.00 V | 8.06 | 1.10 | 0.15 | 136.0 | yes (164 kHz) |

Plots: build/datasheet_corners/delay_vs_vdd.png, delay_vs_temp.png, energy_vs_activity.png.

## Liberty corners that fail

Cells below 200 mV (or without a DC solution, or whose bench stopped) at a corner of `make corners`
are left out of that file and named here (details: reports/corners.md, the files' headers, and
reports/unmet.md).

| file | min swing (mV) | failing cells |
|---|---|---|
| stscl__tt_025C_0v70.lib | 383.0 | scl_and2_sfb_1 34.7 mV; scl_and2_sfb_2 34.7 mV; scl_and2_sfb_4 34.7 mV; scl_and3_sfb_1 34.7 mV; scl_and3_sfb_2 34.7 mV; scl_and3_sfb_4 34.7 mV; scl_buf_sfb_1 34.7 mV; scl_buf_sfb_2 34.7 mV; scl_buf_sfb_4 34.7 mV; scl_maj3_sfb_1 12.3 mV; scl_maj3_sfb_2 12.3 mV; scl_maj3_sfb_4 12.3 mV; scl_mux2_sfb_1 12.3 mV; scl_mux2_sfb_2 12.3 mV; scl_mux2_sfb_4 12.3 mV; scl_xor2_sfb_1 12.3 mV; scl_xor2_sfb_2 12.3 mV; scl_xor2_sfb_4 12.3 mV |
| stscl_1na__tt_025C_0v70.lib | 267.9 | scl_and2_sfb_1 197.8 mV; scl_and2_sfb_2 197.8 mV; scl_and2_sfb_4 197.7 mV; scl_and3_sfb_1 197.8 mV; scl_and3_sfb_2 197.8 mV; scl_and3_sfb_4 197.7 mV; scl_buf_sfb_1 197.4 mV; scl_buf_sfb_2 197.3 mV; scl_buf_sfb_4 197.3 mV; scl_buf_vpwr 32.7 mV; scl_maj3_sfb_1 187.6 mV; scl_maj3_sfb_2 187.6 mV; scl_maj3_sfb_4 187.6 mV; scl_mux2_sfb_1 187.2 mV; scl_mux2_sfb_2 187.2 mV; scl_mux2_sfb_4 187.2 mV; scl_xor2_sfb_1 186.5 mV; scl_xor2_sfb_2 186.5 mV; scl_xor2_sfb_4 186.5 mV |
| stscl_1na__tt_025C_1v00.lib | 219.3 | scl_buf_vpwr 41.3 mV |
| stscl_1na__tt_025C_1v80.lib | 249.9 | scl_buf_vpwr 82.6 mV |
| stscl__tt_n40C_1v00.lib | 204.4 | scl_and3_sfb_1 186.2 mV; scl_and3_sfb_2 186.1 mV; scl_and3_sfb_4 186.1 mV; scl_maj3_sfb_1 186.1 mV; scl_maj3_sfb_2 186.0 mV; scl_maj3_sfb_4 186.0 mV |
| stscl__ss_025C_0v70.lib | 415.6 | scl2cmos: A rise {} slew 80.0 ns load 0.001 pF: X moves only 0.000 V; scl_and2_sfb_1 4.8 mV; scl_and2_sfb_2 4.8 mV; scl_and2_sfb_4 4.8 mV; scl_and3_sfb_1 4.8 mV; scl_and3_sfb_2 4.8 mV; scl_and3_sfb_4 4.8 mV; scl_buf_sfb_1 4.8 mV; scl_buf_sfb_2 4.8 mV; scl_buf_sfb_4 4.8 mV; scl_maj3_sfb_1 1.9 mV; scl_maj3_sfb_2 1.9 mV; scl_maj3_sfb_4 1.9 mV; scl_mux2_sfb_1 1.9 mV; scl_mux2_sfb_2 1.9 mV; scl_mux2_sfb_4 1.9 mV; scl_xor2_sfb_1 1.9 mV; scl_xor2_sfb_2 1.9 mV; scl_xor2_sfb_4 1.9 mV |
| stscl__ff_025C_0v70.lib | 356.9 | scl_and2_sfb_1 196.4 mV; scl_and2_sfb_2 196.3 mV; scl_and2_sfb_4 196.2 mV; scl_and3_sfb_1 196.4 mV; scl_and3_sfb_2 196.3 mV; scl_and3_sfb_4 196.2 mV; scl_buf_sfb_1 196.4 mV; scl_buf_sfb_2 196.3 mV; scl_buf_sfb_4 196.2 mV; scl_maj3_sfb_1 123.6 mV; scl_maj3_sfb_2 123.6 mV; scl_maj3_sfb_4 123.6 mV; scl_mux2_sfb_1 123.6 mV; scl_mux2_sfb_2 123.6 mV; scl_mux2_sfb_4 123.6 mV; scl_xor2_sfb_1 123.5 mV; scl_xor2_sfb_2 123.5 mV; scl_xor2_sfb_4 123.5 mV |
| stscl__ss_n40C_0v70.lib | 665.9 | scl2cmos: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and3_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_buf_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_vpwr: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dff: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dffr: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dlatch: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_maj3: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_maj3_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_maj3_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_maj3_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_mux2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_tie: Warning: Dynamic gmin stepping failed; scl_xor2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_xor2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_xor2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_xor2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs) |
