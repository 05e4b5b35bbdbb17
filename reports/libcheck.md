# Liberty files against the independent bench

Written by `python -m stscl.verify.libcheck --report` (stscl/verify/libcheck.py): the fixed list of
entries of each file re-simulated with the bench's own decks and compared with the file.  Tolerances:
delay 1 % (at least 0.5), transition 1 % (at least 0.2), power 2 % (at least 1e-06), leakage 0.2 % (at least 0.02), capacitance 1 % (at least 1e-05) in the files' units (ns, pJ, nW, pF); a constraint passes at its value and fails 32 ns x 10 nA / IREF
earlier.  Swap: the entry and its counterpart (the other edge, state or level) differ by more than twice
the tolerance, so a swap of the two shows (`-`: they do not, `n/a`: no counterpart).

Run: `python -m stscl.verify.libcheck --report`, 2026-12-18, commit e501ffb

## stscl__tt_025C_1v00: 173 of 173 entries agree

| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |
|---|---|---|---|---|---|---|---|---|---|
| scl_and3 | - | - | leakage | !A_P&!B_P&!C_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&!B_P&C_P | 10.41 | 10.414 | -0.04 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&B_P&!C_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&B_P&C_P | 10.37 | 10.374 | -0.04 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&!B_P&!C_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&!B_P&C_P | 10.41 | 10.414 | -0.04 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&B_P&!C_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&B_P&C_P | 10.37 | 10.374 | -0.04 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_rise | 300, 0.03 | 885.2 | 885.21 | -0.00 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 300, 0.03 | 832.2 | 832.04 | +0.02 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 300, 0.03 | 1495 | 1495.1 | -0.01 % | - | agrees |
| scl_and3 | X_P | C_P | fall_transition | 300, 0.03 | 1524 | 1523.7 | +0.02 % | - | agrees |
| scl_and3 | X_P | C_P | rise_power | 300, 0.03 | 6e-06 | 6.36e-06 | -5.66 % | - | agrees |
| scl_and3 | X_P | C_P | fall_power | 300, 0.03 | 6e-06 | 6.36e-06 | -5.66 % | - | agrees |
| scl_and3 | X_P | C_P | cell_rise | 1000, 0.01 | 451.1 | 450.72 | +0.08 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 1000, 0.01 | 388.3 | 387.89 | +0.11 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 1000, 0.01 | 661.6 | 661.19 | +0.06 % | yes | agrees |
| scl_and3 | X_P | C_P | fall_transition | 1000, 0.01 | 705.4 | 704.87 | +0.07 % | yes | agrees |
| scl_and3 | C_P | - | rise_capacitance | - | 0.001149 | 0.001147 | +0.17 % | yes | agrees |
| scl_and3 | C_P | - | fall_capacitance | - | 0.001114 | 0.0011138 | +0.02 % | yes | agrees |
| scl_and3 | C_P | - | capacitance | - | 0.001149 | 0.001147 | +0.17 % | n/a | agrees |
| scl_and2 | - | - | leakage | !A_P&!B_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and2 | - | - | leakage | !A_P&B_P | 10.41 | 10.414 | -0.04 % | yes | agrees |
| scl_and2 | - | - | leakage | A_P&!B_P | 10.48 | 10.478 | +0.02 % | yes | agrees |
| scl_and2 | - | - | leakage | A_P&B_P | 10.41 | 10.414 | -0.04 % | yes | agrees |
| scl_and2 | X_N | B_N | cell_rise | 300, 0.03 | 807.2 | 807.07 | +0.02 % | yes | agrees |
| scl_and2 | X_N | B_N | cell_fall | 300, 0.03 | 834.2 | 834.09 | +0.01 % | yes | agrees |
| scl_and2 | X_N | B_N | rise_transition | 300, 0.03 | 1487 | 1486.7 | +0.02 % | - | agrees |
| scl_and2 | X_N | B_N | fall_transition | 300, 0.03 | 1474 | 1474.3 | -0.02 % | - | agrees |
| scl_and2 | X_N | B_N | rise_power | 300, 0.03 | 7e-06 | 6.7998e-06 | +2.94 % | - | agrees |
| scl_and2 | X_N | B_N | fall_power | 300, 0.03 | 7e-06 | 6.7998e-06 | +2.94 % | - | agrees |
| scl_and2 | B_N | - | rise_capacitance | - | 0.001137 | 0.001136 | +0.08 % | - | agrees |
| scl_and2 | B_N | - | fall_capacitance | - | 0.001136 | 0.0011358 | +0.02 % | - | agrees |
| scl_and2 | B_N | - | capacitance | - | 0.001137 | 0.001136 | +0.08 % | n/a | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&!B_P&!C_P | 29.64 | 29.644 | -0.01 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&!B_P&C_P | 29.54 | 29.546 | -0.02 % | - | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&B_P&!C_P | 29.64 | 29.644 | -0.01 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&B_P&C_P | 29.48 | 29.48 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&!B_P&!C_P | 29.64 | 29.644 | -0.01 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&!B_P&C_P | 29.54 | 29.546 | -0.02 % | - | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&B_P&!C_P | 29.64 | 29.644 | -0.01 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&B_P&C_P | 29.48 | 29.48 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_rise | 300, 0.03 | 381.6 | 381.28 | +0.08 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_fall | 300, 0.03 | 335.2 | 334.97 | +0.07 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_transition | 300, 0.03 | 537.4 | 537.71 | -0.06 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_transition | 300, 0.03 | 492 | 492.35 | -0.07 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_power | 300, 0.03 | 0.0001044 | 0.00010446 | -0.06 % | - | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_power | 300, 0.03 | 0.0001044 | 0.00010446 | -0.06 % | - | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_rise | 1000, 0.03 | 445.5 | 444.96 | +0.12 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_fall | 1000, 0.03 | 319.8 | 319.7 | +0.03 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_transition | 1000, 0.03 | 547 | 546.71 | +0.05 % | - | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_transition | 1000, 0.03 | 543.4 | 542.73 | +0.12 % | - | agrees |
| scl_and3_sfb_1 | C_P | - | rise_capacitance | - | 0.001109 | 0.0011071 | +0.18 % | yes | agrees |
| scl_and3_sfb_1 | C_P | - | fall_capacitance | - | 0.001073 | 0.0010776 | -0.43 % | yes | agrees |
| scl_and3_sfb_1 | C_P | - | capacitance | - | 0.001109 | 0.0011071 | +0.18 % | n/a | agrees |
| scl_and2_sfb_2 | - | - | leakage | !A_P&!B_P | 39.7 | 39.699 | +0.00 % | - | agrees |
| scl_and2_sfb_2 | - | - | leakage | !A_P&B_P | 39.6 | 39.603 | -0.01 % | - | agrees |
| scl_and2_sfb_2 | - | - | leakage | A_P&!B_P | 39.7 | 39.699 | +0.00 % | - | agrees |
| scl_and2_sfb_2 | - | - | leakage | A_P&B_P | 39.6 | 39.603 | -0.01 % | - | agrees |
| scl_and2_sfb_2 | X_P | B_P | cell_rise | 300, 0.03 | 289.6 | 289.3 | +0.10 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | cell_fall | 300, 0.03 | 254.1 | 253.83 | +0.11 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | rise_transition | 300, 0.03 | 374.6 | 374.58 | +0.00 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | fall_transition | 300, 0.03 | 362.7 | 362.53 | +0.05 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | rise_power | 300, 0.03 | 8.5e-05 | 8.5639e-05 | -0.75 % | - | agrees |
| scl_and2_sfb_2 | X_P | B_P | fall_power | 300, 0.03 | 8.5e-05 | 8.5639e-05 | -0.75 % | - | agrees |
| scl_and2_sfb_2 | B_P | - | rise_capacitance | - | 0.001069 | 0.0010679 | +0.10 % | yes | agrees |
| scl_and2_sfb_2 | B_P | - | fall_capacitance | - | 0.001039 | 0.0010429 | -0.37 % | yes | agrees |
| scl_and2_sfb_2 | B_P | - | capacitance | - | 0.001069 | 0.0010679 | +0.10 % | n/a | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&!B_P&!C_P | 49.72 | 49.72 | +0.00 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&!B_P&C_P | 49.62 | 49.627 | -0.01 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&B_P&!C_P | 49.72 | 49.72 | +0.00 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&B_P&C_P | 49.56 | 49.565 | -0.01 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&!B_P&!C_P | 49.72 | 49.72 | +0.00 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&!B_P&C_P | 49.62 | 49.627 | -0.01 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&B_P&!C_P | 49.72 | 49.72 | -0.00 % | - | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&B_P&C_P | 49.56 | 49.565 | -0.01 % | - | agrees |
| scl_and3_sfb_4 | X_P | C_P | cell_rise | 300, 0.03 | 315.2 | 314.69 | +0.16 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | cell_fall | 300, 0.03 | 249 | 248.54 | +0.19 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | rise_transition | 300, 0.03 | 351.7 | 350.32 | +0.39 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | fall_transition | 300, 0.03 | 332.8 | 332.23 | +0.17 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | rise_power | 300, 0.03 | 6.4e-05 | 6.422e-05 | -0.34 % | - | agrees |
| scl_and3_sfb_4 | X_P | C_P | fall_power | 300, 0.03 | 6.4e-05 | 6.422e-05 | -0.34 % | - | agrees |
| scl_and3_sfb_4 | C_P | - | rise_capacitance | - | 0.001109 | 0.0011071 | +0.18 % | yes | agrees |
| scl_and3_sfb_4 | C_P | - | fall_capacitance | - | 0.001072 | 0.0010768 | -0.44 % | yes | agrees |
| scl_and3_sfb_4 | C_P | - | capacitance | - | 0.001109 | 0.0011071 | +0.18 % | n/a | agrees |
| cmos2scl | - | - | leakage | !A | 10.48 | 10.478 | +0.02 % | - | agrees |
| cmos2scl | - | - | leakage | A | 10.48 | 10.483 | -0.03 % | - | agrees |
| cmos2scl | X_P | A | cell_rise | 10, 0.01 | 347.4 | 347.4 | -0.00 % | yes | agrees |
| cmos2scl | X_P | A | cell_fall | 10, 0.01 | 337.7 | 337.74 | -0.01 % | yes | agrees |
| cmos2scl | X_P | A | rise_transition | 10, 0.01 | 600.2 | 600.2 | +0.00 % | - | agrees |
| cmos2scl | X_P | A | fall_transition | 10, 0.01 | 603 | 603 | +0.00 % | - | agrees |
| cmos2scl | X_P | A | rise_power | 10, 0.01 | 0.0004632 | 0.00046315 | +0.01 % | - | agrees |
| cmos2scl | X_P | A | fall_power | 10, 0.01 | 0.0004632 | 0.00046315 | +0.01 % | - | agrees |
| cmos2scl | X_P | A | cell_rise | 30, 0.03 | 813.7 | 813.75 | -0.01 % | yes | agrees |
| cmos2scl | X_P | A | cell_fall | 30, 0.03 | 789.9 | 789.86 | +0.01 % | yes | agrees |
| cmos2scl | X_P | A | rise_transition | 30, 0.03 | 1450 | 1449.7 | +0.02 % | - | agrees |
| cmos2scl | X_P | A | fall_transition | 30, 0.03 | 1452 | 1452.4 | -0.03 % | - | agrees |
| cmos2scl | A | - | rise_capacitance | - | 0.002764 | 0.0027636 | +0.02 % | - | agrees |
| cmos2scl | A | - | fall_capacitance | - | 0.002764 | 0.0027643 | -0.01 % | - | agrees |
| cmos2scl | A | - | capacitance | - | 0.002764 | 0.0027643 | -0.01 % | n/a | agrees |
| scl2cmos | - | - | leakage | !A_P | 28.53 | 28.534 | -0.01 % | yes | agrees |
| scl2cmos | - | - | leakage | A_P | 19.38 | 19.386 | -0.03 % | yes | agrees |
| scl2cmos | X | A_P | cell_rise | 300, 0.01 | 561.6 | 561.66 | -0.01 % | yes | agrees |
| scl2cmos | X | A_P | cell_fall | 300, 0.01 | 575.7 | 575.64 | +0.01 % | yes | agrees |
| scl2cmos | X | A_P | rise_transition | 300, 0.01 | 7.052 | 7.0488 | +0.04 % | yes | agrees |
| scl2cmos | X | A_P | fall_transition | 300, 0.01 | 6.167 | 6.1641 | +0.05 % | yes | agrees |
| scl2cmos | X | A_P | rise_power | 300, 0.01 | 0.006036 | 0.0060398 | -0.06 % | - | agrees |
| scl2cmos | X | A_P | fall_power | 300, 0.01 | 0.006036 | 0.0060398 | -0.06 % | - | agrees |
| scl2cmos | X | A_P | cell_rise | 1000, 0.03 | 621.6 | 621.44 | +0.03 % | - | agrees |
| scl2cmos | X | A_P | cell_fall | 1000, 0.03 | 622.9 | 622.69 | +0.03 % | - | agrees |
| scl2cmos | X | A_P | rise_transition | 1000, 0.03 | 8.413 | 8.4075 | +0.07 % | yes | agrees |
| scl2cmos | X | A_P | fall_transition | 1000, 0.03 | 6.85 | 6.8453 | +0.07 % | yes | agrees |
| scl2cmos | A_P | - | rise_capacitance | - | 0.0007568 | 0.00075586 | +0.12 % | - | agrees |
| scl2cmos | A_P | - | fall_capacitance | - | 0.0007569 | 0.00075587 | +0.14 % | - | agrees |
| scl2cmos | A_P | - | capacitance | - | 0.0007569 | 0.00075587 | +0.14 % | n/a | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_rise | 300, 0.01 | 407.5 | 407.14 | +0.09 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_fall | 300, 0.01 | 401.3 | 400.9 | +0.10 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | rise_transition | 300, 0.01 | 687.8 | 687.92 | -0.02 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | fall_transition | 300, 0.01 | 692.2 | 692.46 | -0.04 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_rise | 3000, 0.001 | 193.9 | 194.46 | -0.29 % | yes | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_fall | 3000, 0.001 | 169.3 | 169.99 | -0.41 % | yes | agrees |
| scl_dlatch | Q_P | CLK_P | rise_transition | 3000, 0.001 | 501.4 | 500.46 | +0.19 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | fall_transition | 3000, 0.001 | 494.6 | 493.93 | +0.14 % | - | agrees |
| scl_dlatch | D_P | CLK_P | setup_rise | - | 383.8 | at 383.8 ns passes (d2q 382.8 ns, +7.9 % of 354.8 ns), must pass; at 351.8 ns fails (d2q 460.8 ns, +29.9 % of 354.8 ns), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | setup_fall | - | 392.7 | at 392.7 ns passes (d2q 369.5 ns, +6.3 % of 347.7 ns), must pass; at 360.7 ns fails (d2q 401.1 ns, +15.4 % of 347.7 ns), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | hold_rise | - | -332.3 | at -332.3 ns passes (Q keeps its value), must pass; at -364.3 ns fails (Q ends at 333 mV), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | hold_fall | - | -324.3 | at -324.3 ns passes (Q keeps its value), must pass; at -356.3 ns fails (Q ends at -333 mV), must fail | - | - | agrees |
| scl_dlatch | CLK_P | - | mpw_high | - | 409.5 | at 409.5 ns passes (Q ends at 333 mV), must pass; at 377.5 ns fails (Q ends at -333 mV), must fail | - | n/a | agrees |
| scl_dlatch | D_P | - | rise_capacitance | - | 0.0009466 | 0.00094445 | +0.23 % | - | agrees |
| scl_dlatch | D_P | - | fall_capacitance | - | 0.0009451 | 0.0009464 | -0.14 % | - | agrees |
| scl_dlatch | D_P | - | capacitance | - | 0.0009466 | 0.0009464 | +0.02 % | n/a | agrees |
| scl_dlatch | CLK_P | - | rise_capacitance | - | 0.0009827 | 0.00098027 | +0.25 % | - | agrees |
| scl_dlatch | CLK_P | - | fall_capacitance | - | 0.0009797 | 0.00097724 | +0.25 % | - | agrees |
| scl_dlatch | CLK_P | - | capacitance | - | 0.0009827 | 0.00098027 | +0.25 % | n/a | agrees |
| scl_dlatch | - | - | leakage | - | 10.42 | 10.418 | +0.02 % | n/a | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 300, 0.01 | 392.3 | 392.12 | +0.04 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 300, 0.01 | 392.4 | 392.17 | +0.06 % | - | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 300, 0.01 | 662.8 | 662.76 | +0.01 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 300, 0.01 | 665.4 | 665.56 | -0.02 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 3000, 0.001 | 178.1 | 178.74 | -0.36 % | yes | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 3000, 0.001 | 167.3 | 168.08 | -0.46 % | yes | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 3000, 0.001 | 476.6 | 475.78 | +0.17 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 3000, 0.001 | 473.3 | 472.74 | +0.12 % | - | agrees |
| scl_dff | D_P | CLK_P | setup_rise | - | 176.3 | at 176.3 ns passes (c2q 404.0 ns, +3.0 % of 392.1 ns), must pass; at 144.3 ns fails (c2q 465.5 ns, +18.7 % of 392.1 ns), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | setup_fall | - | 176.3 | at 176.3 ns passes (c2q 406.9 ns, +3.7 % of 392.2 ns), must pass; at 144.3 ns fails (c2q 447.0 ns, +14.0 % of 392.2 ns), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_rise | - | -116.5 | at -116.5 ns passes (c2q 420.6 ns, +7.2 % of 392.2 ns), must pass; at -148.5 ns fails (Q ends at 333 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_fall | - | -116.5 | at -116.5 ns passes (c2q 427.4 ns, +9.0 % of 392.1 ns), must pass; at -148.5 ns fails (Q ends at -333 mV), must fail | - | - | agrees |
| scl_dff | CLK_P | - | mpw_high | - | 393.6 | at 393.6 ns passes (Q ends at 333 mV), must pass; at 361.6 ns fails (Q ends at -333 mV), must fail | - | yes | agrees |
| scl_dff | CLK_P | - | mpw_low | - | 204.4 | at 204.4 ns passes (c2q 409.7 ns, +4.5 % of 392.1 ns), must pass; at 172.4 ns fails (Q ends at -333 mV), must fail | - | yes | agrees |
| scl_dff | D_P | - | rise_capacitance | - | 0.001013 | 0.0010108 | +0.22 % | - | agrees |
| scl_dff | D_P | - | fall_capacitance | - | 0.001014 | 0.0010102 | +0.37 % | - | agrees |
| scl_dff | D_P | - | capacitance | - | 0.001014 | 0.0010108 | +0.32 % | n/a | agrees |
| scl_dff | CLK_P | - | rise_capacitance | - | 0.005991 | 0.0059788 | +0.20 % | - | agrees |
| scl_dff | CLK_P | - | fall_capacitance | - | 0.005986 | 0.0059753 | +0.18 % | - | agrees |
| scl_dff | CLK_P | - | capacitance | - | 0.005991 | 0.0059788 | +0.20 % | n/a | agrees |
| scl_dff | - | - | leakage | - | 20.83 | 20.831 | -0.01 % | n/a | agrees |
| scl_dffr | Q_P | CLK_P | c2q_rise | 300, 0.01 | 392.4 | 392.18 | +0.05 % | - | agrees |
| scl_dffr | Q_P | CLK_P | c2q_fall | 300, 0.01 | 392.4 | 392.22 | +0.05 % | - | agrees |
| scl_dffr | Q_P | CLK_P | rise_transition | 300, 0.01 | 662.8 | 662.74 | +0.01 % | - | agrees |
| scl_dffr | Q_P | CLK_P | fall_transition | 300, 0.01 | 665.4 | 665.54 | -0.02 % | - | agrees |
| scl_dffr | D_P | CLK_P | setup_rise | - | 154.4 | at 154.4 ns passes (c2q 409.6 ns, +4.4 % of 392.2 ns), must pass; at 122.4 ns fails (c2q 454.3 ns, +15.8 % of 392.2 ns), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | setup_fall | - | 154.4 | at 154.4 ns passes (c2q 406.6 ns, +3.7 % of 392.2 ns), must pass; at 122.4 ns fails (c2q 475.3 ns, +21.2 % of 392.2 ns), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | hold_rise | - | -81.61 | at -81.6 ns passes (c2q 421.6 ns, +7.5 % of 392.2 ns), must pass; at -113.6 ns fails (Q ends at 333 mV), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | hold_fall | - | -88.58 | at -88.6 ns passes (c2q 423.3 ns, +7.9 % of 392.2 ns), must pass; at -120.6 ns fails (Q ends at -333 mV), must fail | - | - | agrees |
| scl_dffr | CLK_P | - | mpw_high | - | 398.2 | at 398.2 ns passes (Q ends at 333 mV), must pass; at 366.2 ns fails (Q ends at -333 mV), must fail | - | yes | agrees |
| scl_dffr | CLK_P | - | mpw_low | - | 248.2 | at 248.2 ns passes (c2q 406.4 ns, +3.6 % of 392.2 ns), must pass; at 216.2 ns fails (c2q 533.3 ns, +36.0 % of 392.2 ns), must fail | - | yes | agrees |
| scl_dffr | D_P | - | rise_capacitance | - | 0.001006 | 0.0010036 | +0.24 % | - | agrees |
| scl_dffr | D_P | - | fall_capacitance | - | 0.001006 | 0.001003 | +0.30 % | - | agrees |
| scl_dffr | D_P | - | capacitance | - | 0.001006 | 0.0010036 | +0.24 % | n/a | agrees |
| scl_dffr | CLK_P | - | rise_capacitance | - | 0.006534 | 0.00652 | +0.21 % | - | agrees |
| scl_dffr | CLK_P | - | fall_capacitance | - | 0.006528 | 0.0065165 | +0.18 % | - | agrees |
| scl_dffr | CLK_P | - | capacitance | - | 0.006534 | 0.00652 | +0.21 % | n/a | agrees |
| scl_dffr | - | - | leakage | - | 20.79 | 20.794 | -0.02 % | n/a | agrees |

## stscl__ss_025C_1v00: 173 of 173 entries agree

| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |
|---|---|---|---|---|---|---|---|---|---|
| scl_and3 | - | - | leakage | !A_P&!B_P&!C_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&!B_P&C_P | 10.2 | 10.196 | +0.04 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&B_P&!C_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | !A_P&B_P&C_P | 10.16 | 10.159 | +0.01 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&!B_P&!C_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&!B_P&C_P | 10.2 | 10.196 | +0.04 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&B_P&!C_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and3 | - | - | leakage | A_P&B_P&C_P | 10.16 | 10.159 | +0.01 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_rise | 300, 0.03 | 883.2 | 883.16 | +0.00 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 300, 0.03 | 826.3 | 826.16 | +0.02 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 300, 0.03 | 1476 | 1476.2 | -0.02 % | - | agrees |
| scl_and3 | X_P | C_P | fall_transition | 300, 0.03 | 1504 | 1504.3 | -0.02 % | - | agrees |
| scl_and3 | X_P | C_P | rise_power | 300, 0.03 | 7e-06 | 6.5225e-06 | +7.32 % | - | agrees |
| scl_and3 | X_P | C_P | fall_power | 300, 0.03 | 7e-06 | 6.5225e-06 | +7.32 % | - | agrees |
| scl_and3 | X_P | C_P | cell_rise | 1000, 0.01 | 457.2 | 456.83 | +0.08 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 1000, 0.01 | 379.7 | 379.38 | +0.09 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 1000, 0.01 | 656.3 | 655.9 | +0.06 % | yes | agrees |
| scl_and3 | X_P | C_P | fall_transition | 1000, 0.01 | 700 | 699.52 | +0.07 % | yes | agrees |
| scl_and3 | C_P | - | rise_capacitance | - | 0.001149 | 0.0011466 | +0.21 % | yes | agrees |
| scl_and3 | C_P | - | fall_capacitance | - | 0.001119 | 0.0011151 | +0.35 % | yes | agrees |
| scl_and3 | C_P | - | capacitance | - | 0.001149 | 0.0011466 | +0.21 % | n/a | agrees |
| scl_and2 | - | - | leakage | !A_P&!B_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and2 | - | - | leakage | !A_P&B_P | 10.2 | 10.196 | +0.04 % | yes | agrees |
| scl_and2 | - | - | leakage | A_P&!B_P | 10.26 | 10.258 | +0.02 % | yes | agrees |
| scl_and2 | - | - | leakage | A_P&B_P | 10.2 | 10.196 | +0.04 % | yes | agrees |
| scl_and2 | X_N | B_N | cell_rise | 300, 0.03 | 800.8 | 800.69 | +0.01 % | yes | agrees |
| scl_and2 | X_N | B_N | cell_fall | 300, 0.03 | 831.4 | 831.31 | +0.01 % | yes | agrees |
| scl_and2 | X_N | B_N | rise_transition | 300, 0.03 | 1467 | 1467.3 | -0.02 % | - | agrees |
| scl_and2 | X_N | B_N | fall_transition | 300, 0.03 | 1455 | 1455.3 | -0.02 % | - | agrees |
| scl_and2 | X_N | B_N | rise_power | 300, 0.03 | 7e-06 | 6.9658e-06 | +0.49 % | - | agrees |
| scl_and2 | X_N | B_N | fall_power | 300, 0.03 | 7e-06 | 6.9658e-06 | +0.49 % | - | agrees |
| scl_and2 | B_N | - | rise_capacitance | - | 0.00113 | 0.0011296 | +0.03 % | - | agrees |
| scl_and2 | B_N | - | fall_capacitance | - | 0.00113 | 0.0011294 | +0.05 % | - | agrees |
| scl_and2 | B_N | - | capacitance | - | 0.00113 | 0.0011296 | +0.03 % | n/a | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&!B_P&!C_P | 29.01 | 29.01 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&!B_P&C_P | 28.78 | 28.779 | +0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&B_P&!C_P | 29.01 | 29.01 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | !A_P&B_P&C_P | 28.54 | 28.548 | -0.03 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&!B_P&!C_P | 29.01 | 29.01 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&!B_P&C_P | 28.78 | 28.779 | +0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&B_P&!C_P | 29.01 | 29.01 | -0.00 % | yes | agrees |
| scl_and3_sfb_1 | - | - | leakage | A_P&B_P&C_P | 28.54 | 28.549 | -0.03 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_rise | 300, 0.03 | 382.7 | 382.46 | +0.06 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_fall | 300, 0.03 | 319.2 | 319.05 | +0.05 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_transition | 300, 0.03 | 574.8 | 575.65 | -0.15 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_transition | 300, 0.03 | 508 | 508.3 | -0.06 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_power | 300, 0.03 | 0.0001044 | 0.00010439 | +0.01 % | - | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_power | 300, 0.03 | 0.0001044 | 0.00010439 | +0.01 % | - | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_rise | 1000, 0.03 | 462.5 | 461.91 | +0.13 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | cell_fall | 1000, 0.03 | 294.7 | 294.72 | -0.01 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | rise_transition | 1000, 0.03 | 693.9 | 693.83 | +0.01 % | yes | agrees |
| scl_and3_sfb_1 | X_P | C_P | fall_transition | 1000, 0.03 | 639.3 | 638.63 | +0.11 % | yes | agrees |
| scl_and3_sfb_1 | C_P | - | rise_capacitance | - | 0.001108 | 0.0011068 | +0.11 % | yes | agrees |
| scl_and3_sfb_1 | C_P | - | fall_capacitance | - | 0.001073 | 0.0010785 | -0.51 % | yes | agrees |
| scl_and3_sfb_1 | C_P | - | capacitance | - | 0.001108 | 0.0011068 | +0.11 % | n/a | agrees |
| scl_and2_sfb_2 | - | - | leakage | !A_P&!B_P | 38.9 | 38.905 | -0.01 % | yes | agrees |
| scl_and2_sfb_2 | - | - | leakage | !A_P&B_P | 38.68 | 38.68 | +0.00 % | yes | agrees |
| scl_and2_sfb_2 | - | - | leakage | A_P&!B_P | 38.9 | 38.905 | -0.01 % | yes | agrees |
| scl_and2_sfb_2 | - | - | leakage | A_P&B_P | 38.68 | 38.68 | +0.00 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | cell_rise | 300, 0.03 | 290.6 | 290.25 | +0.12 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | cell_fall | 300, 0.03 | 243.1 | 242.9 | +0.08 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | rise_transition | 300, 0.03 | 398.2 | 397.48 | +0.18 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | fall_transition | 300, 0.03 | 378.2 | 377.87 | +0.09 % | yes | agrees |
| scl_and2_sfb_2 | X_P | B_P | rise_power | 300, 0.03 | 8.7e-05 | 8.7047e-05 | -0.05 % | - | agrees |
| scl_and2_sfb_2 | X_P | B_P | fall_power | 300, 0.03 | 8.7e-05 | 8.7047e-05 | -0.05 % | - | agrees |
| scl_and2_sfb_2 | B_P | - | rise_capacitance | - | 0.001068 | 0.0010667 | +0.12 % | yes | agrees |
| scl_and2_sfb_2 | B_P | - | fall_capacitance | - | 0.001039 | 0.0010426 | -0.34 % | yes | agrees |
| scl_and2_sfb_2 | B_P | - | capacitance | - | 0.001068 | 0.0010667 | +0.12 % | n/a | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&!B_P&!C_P | 48.77 | 48.769 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&!B_P&C_P | 48.55 | 48.55 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&B_P&!C_P | 48.77 | 48.769 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | !A_P&B_P&C_P | 48.33 | 48.331 | -0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&!B_P&!C_P | 48.77 | 48.769 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&!B_P&C_P | 48.55 | 48.55 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&B_P&!C_P | 48.77 | 48.769 | +0.00 % | yes | agrees |
| scl_and3_sfb_4 | - | - | leakage | A_P&B_P&C_P | 48.33 | 48.332 | -0.00 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | cell_rise | 300, 0.03 | 326.6 | 326.24 | +0.11 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | cell_fall | 300, 0.03 | 243 | 242.69 | +0.13 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | rise_transition | 300, 0.03 | 395.8 | 396.16 | -0.09 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | fall_transition | 300, 0.03 | 341.4 | 340.65 | +0.22 % | yes | agrees |
| scl_and3_sfb_4 | X_P | C_P | rise_power | 300, 0.03 | 7.3e-05 | 7.3136e-05 | -0.19 % | - | agrees |
| scl_and3_sfb_4 | X_P | C_P | fall_power | 300, 0.03 | 7.3e-05 | 7.3136e-05 | -0.19 % | - | agrees |
| scl_and3_sfb_4 | C_P | - | rise_capacitance | - | 0.001108 | 0.0011068 | +0.11 % | yes | agrees |
| scl_and3_sfb_4 | C_P | - | fall_capacitance | - | 0.001073 | 0.0010778 | -0.44 % | yes | agrees |
| scl_and3_sfb_4 | C_P | - | capacitance | - | 0.001108 | 0.0011068 | +0.11 % | n/a | agrees |
| cmos2scl | - | - | leakage | !A | 10.26 | 10.258 | +0.02 % | - | agrees |
| cmos2scl | - | - | leakage | A | 10.26 | 10.258 | +0.02 % | - | agrees |
| cmos2scl | X_P | A | cell_rise | 10, 0.01 | 348.1 | 348.05 | +0.01 % | yes | agrees |
| cmos2scl | X_P | A | cell_fall | 10, 0.01 | 337.1 | 337.13 | -0.01 % | yes | agrees |
| cmos2scl | X_P | A | rise_transition | 10, 0.01 | 593.4 | 593.38 | +0.00 % | - | agrees |
| cmos2scl | X_P | A | fall_transition | 10, 0.01 | 595.9 | 595.92 | -0.00 % | - | agrees |
| cmos2scl | X_P | A | rise_power | 10, 0.01 | 0.0004747 | 0.00047457 | +0.03 % | - | agrees |
| cmos2scl | X_P | A | fall_power | 10, 0.01 | 0.0004747 | 0.00047457 | +0.03 % | - | agrees |
| cmos2scl | X_P | A | cell_rise | 30, 0.03 | 813.9 | 813.88 | +0.00 % | yes | agrees |
| cmos2scl | X_P | A | cell_fall | 30, 0.03 | 786.5 | 786.48 | +0.00 % | yes | agrees |
| cmos2scl | X_P | A | rise_transition | 30, 0.03 | 1430 | 1430.4 | -0.03 % | - | agrees |
| cmos2scl | X_P | A | fall_transition | 30, 0.03 | 1433 | 1432.8 | +0.01 % | - | agrees |
| cmos2scl | A | - | rise_capacitance | - | 0.002704 | 0.0027039 | +0.00 % | - | agrees |
| cmos2scl | A | - | fall_capacitance | - | 0.002704 | 0.0027046 | -0.02 % | - | agrees |
| cmos2scl | A | - | capacitance | - | 0.002704 | 0.0027046 | -0.02 % | n/a | agrees |
| scl2cmos | - | - | leakage | !A_P | 27.55 | 27.554 | -0.01 % | yes | agrees |
| scl2cmos | - | - | leakage | A_P | 18.81 | 18.815 | -0.03 % | yes | agrees |
| scl2cmos | X | A_P | cell_rise | 300, 0.01 | 651.3 | 651.14 | +0.02 % | yes | agrees |
| scl2cmos | X | A_P | cell_fall | 300, 0.01 | 684.4 | 684.15 | +0.04 % | yes | agrees |
| scl2cmos | X | A_P | rise_transition | 300, 0.01 | 7.352 | 7.3464 | +0.08 % | - | agrees |
| scl2cmos | X | A_P | fall_transition | 300, 0.01 | 7.04 | 7.0348 | +0.07 % | - | agrees |
| scl2cmos | X | A_P | rise_power | 300, 0.01 | 0.005485 | 0.005487 | -0.04 % | - | agrees |
| scl2cmos | X | A_P | fall_power | 300, 0.01 | 0.005485 | 0.005487 | -0.04 % | - | agrees |
| scl2cmos | X | A_P | cell_rise | 1000, 0.03 | 795.1 | 794.64 | +0.06 % | yes | agrees |
| scl2cmos | X | A_P | cell_fall | 1000, 0.03 | 829.6 | 828.96 | +0.08 % | yes | agrees |
| scl2cmos | X | A_P | rise_transition | 1000, 0.03 | 8.91 | 8.9031 | +0.08 % | yes | agrees |
| scl2cmos | X | A_P | fall_transition | 1000, 0.03 | 7.554 | 7.5473 | +0.09 % | yes | agrees |
| scl2cmos | A_P | - | rise_capacitance | - | 0.0007558 | 0.00075586 | -0.01 % | - | agrees |
| scl2cmos | A_P | - | fall_capacitance | - | 0.0007559 | 0.00075587 | +0.00 % | - | agrees |
| scl2cmos | A_P | - | capacitance | - | 0.0007559 | 0.00075587 | +0.00 % | n/a | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_rise | 300, 0.01 | 405.9 | 405.54 | +0.09 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_fall | 300, 0.01 | 400.4 | 399.94 | +0.11 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | rise_transition | 300, 0.01 | 679.1 | 679.29 | -0.03 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | fall_transition | 300, 0.01 | 683.1 | 683.5 | -0.06 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_rise | 3000, 0.001 | 193.5 | 194.09 | -0.30 % | yes | agrees |
| scl_dlatch | Q_P | CLK_P | c2q_fall | 3000, 0.001 | 170.8 | 171.52 | -0.42 % | yes | agrees |
| scl_dlatch | Q_P | CLK_P | rise_transition | 3000, 0.001 | 505.9 | 504.9 | +0.20 % | - | agrees |
| scl_dlatch | Q_P | CLK_P | fall_transition | 3000, 0.001 | 498.3 | 497.57 | +0.15 % | - | agrees |
| scl_dlatch | D_P | CLK_P | setup_rise | - | 383.1 | at 383.1 ns passes (d2q 377.6 ns, +7.8 % of 350.4 ns), must pass; at 351.1 ns fails (d2q 434.0 ns, +23.8 % of 350.4 ns), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | setup_fall | - | 392 | at 392.0 ns passes (d2q 365.8 ns, +6.4 % of 343.8 ns), must pass; at 360.0 ns fails (d2q 395.4 ns, +15.0 % of 343.8 ns), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | hold_rise | - | -331.7 | at -331.7 ns passes (Q keeps its value), must pass; at -363.7 ns fails (Q ends at 324 mV), must fail | - | - | agrees |
| scl_dlatch | D_P | CLK_P | hold_fall | - | -324.6 | at -324.6 ns passes (Q keeps its value), must pass; at -356.6 ns fails (Q ends at -324 mV), must fail | - | - | agrees |
| scl_dlatch | CLK_P | - | mpw_high | - | 408.8 | at 408.8 ns passes (Q ends at 324 mV), must pass; at 376.8 ns fails (Q ends at -324 mV), must fail | - | n/a | agrees |
| scl_dlatch | D_P | - | rise_capacitance | - | 0.0009091 | 0.00090683 | +0.25 % | - | agrees |
| scl_dlatch | D_P | - | fall_capacitance | - | 0.0009154 | 0.00091623 | -0.09 % | - | agrees |
| scl_dlatch | D_P | - | capacitance | - | 0.0009154 | 0.00091623 | -0.09 % | n/a | agrees |
| scl_dlatch | CLK_P | - | rise_capacitance | - | 0.0009909 | 0.00098917 | +0.17 % | - | agrees |
| scl_dlatch | CLK_P | - | fall_capacitance | - | 0.0009869 | 0.00098456 | +0.24 % | - | agrees |
| scl_dlatch | CLK_P | - | capacitance | - | 0.0009909 | 0.00098917 | +0.17 % | n/a | agrees |
| scl_dlatch | - | - | leakage | - | 10.2 | 10.198 | +0.02 % | n/a | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 300, 0.01 | 391.2 | 391.01 | +0.05 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 300, 0.01 | 391.5 | 391.3 | +0.05 % | - | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 300, 0.01 | 654.5 | 654.3 | +0.03 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 300, 0.01 | 657 | 657 | +0.00 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 3000, 0.001 | 177.9 | 178.6 | -0.39 % | yes | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 3000, 0.001 | 167.8 | 168.68 | -0.52 % | yes | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 3000, 0.001 | 481.8 | 481.03 | +0.16 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 3000, 0.001 | 478.1 | 477.48 | +0.13 % | - | agrees |
| scl_dff | D_P | CLK_P | setup_rise | - | 168.2 | at 168.2 ns passes (c2q 408.7 ns, +4.5 % of 391.0 ns), must pass; at 136.2 ns fails (c2q 569.3 ns, +45.6 % of 391.0 ns), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | setup_fall | - | 168.2 | at 168.2 ns passes (c2q 411.4 ns, +5.1 % of 391.3 ns), must pass; at 136.2 ns fails (c2q 479.4 ns, +22.5 % of 391.3 ns), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_rise | - | -116.3 | at -116.3 ns passes (c2q 423.4 ns, +8.2 % of 391.3 ns), must pass; at -148.3 ns fails (Q ends at 324 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_fall | - | -108.3 | at -108.3 ns passes (c2q 417.7 ns, +6.8 % of 391.0 ns), must pass; at -140.3 ns fails (Q ends at -324 mV), must fail | - | - | agrees |
| scl_dff | CLK_P | - | mpw_high | - | 393.3 | at 393.3 ns passes (Q ends at 324 mV), must pass; at 361.3 ns fails (Q ends at -324 mV), must fail | - | yes | agrees |
| scl_dff | CLK_P | - | mpw_low | - | 204.3 | at 204.3 ns passes (c2q 405.1 ns, +3.6 % of 391.0 ns), must pass; at 172.3 ns fails (Q ends at -324 mV), must fail | - | yes | agrees |
| scl_dff | D_P | - | rise_capacitance | - | 0.001007 | 0.0010051 | +0.19 % | - | agrees |
| scl_dff | D_P | - | fall_capacitance | - | 0.001008 | 0.0010046 | +0.34 % | - | agrees |
| scl_dff | D_P | - | capacitance | - | 0.001008 | 0.0010051 | +0.28 % | n/a | agrees |
| scl_dff | CLK_P | - | rise_capacitance | - | 0.006005 | 0.0059933 | +0.20 % | - | agrees |
| scl_dff | CLK_P | - | fall_capacitance | - | 0.005997 | 0.0059864 | +0.18 % | - | agrees |
| scl_dff | CLK_P | - | capacitance | - | 0.006005 | 0.0059933 | +0.20 % | n/a | agrees |
| scl_dff | - | - | leakage | - | 20.39 | 20.394 | -0.02 % | n/a | agrees |
| scl_dffr | Q_P | CLK_P | c2q_rise | 300, 0.01 | 391.3 | 391.08 | +0.06 % | - | agrees |
| scl_dffr | Q_P | CLK_P | c2q_fall | 300, 0.01 | 391.5 | 391.34 | +0.04 % | - | agrees |
| scl_dffr | Q_P | CLK_P | rise_transition | 300, 0.01 | 654.5 | 654.28 | +0.03 % | - | agrees |
| scl_dffr | Q_P | CLK_P | fall_transition | 300, 0.01 | 657 | 657 | +0.00 % | - | agrees |
| scl_dffr | D_P | CLK_P | setup_rise | - | 147.3 | at 147.3 ns passes (c2q 412.1 ns, +5.4 % of 391.1 ns), must pass; at 115.3 ns fails (c2q 472.4 ns, +20.8 % of 391.1 ns), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | setup_fall | - | 147.3 | at 147.3 ns passes (c2q 409.7 ns, +4.7 % of 391.3 ns), must pass; at 115.3 ns fails (c2q 513.9 ns, +31.3 % of 391.3 ns), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | hold_rise | - | -81.51 | at -81.5 ns passes (c2q 421.6 ns, +7.7 % of 391.3 ns), must pass; at -113.5 ns fails (Q ends at 324 mV), must fail | - | - | agrees |
| scl_dffr | D_P | CLK_P | hold_fall | - | -80.48 | at -80.5 ns passes (c2q 418.1 ns, +6.9 % of 391.1 ns), must pass; at -112.5 ns fails (Q ends at -324 mV), must fail | - | - | agrees |
| scl_dffr | CLK_P | - | mpw_high | - | 394.4 | at 394.4 ns passes (Q ends at 324 mV), must pass; at 362.4 ns fails (Q ends at -324 mV), must fail | - | yes | agrees |
| scl_dffr | CLK_P | - | mpw_low | - | 245.9 | at 245.9 ns passes (c2q 406.0 ns, +3.8 % of 391.1 ns), must pass; at 213.9 ns fails (Q ends at -324 mV), must fail | - | yes | agrees |
| scl_dffr | D_P | - | rise_capacitance | - | 0.001 | 0.00099793 | +0.21 % | - | agrees |
| scl_dffr | D_P | - | fall_capacitance | - | 0.001 | 0.00099736 | +0.27 % | - | agrees |
| scl_dffr | D_P | - | capacitance | - | 0.001 | 0.00099793 | +0.21 % | n/a | agrees |
| scl_dffr | CLK_P | - | rise_capacitance | - | 0.006547 | 0.0065343 | +0.20 % | - | agrees |
| scl_dffr | CLK_P | - | fall_capacitance | - | 0.006539 | 0.0065274 | +0.18 % | - | agrees |
| scl_dffr | CLK_P | - | capacitance | - | 0.006547 | 0.0065343 | +0.20 % | n/a | agrees |
| scl_dffr | - | - | leakage | - | 20.36 | 20.358 | +0.01 % | n/a | agrees |

## stscl_1na__tt_025C_1v00: 37 of 37 entries agree

| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |
|---|---|---|---|---|---|---|---|---|---|
| scl_and3 | X_P | C_P | cell_rise | 300, 0.03 | 7156 | 7155.9 | +0.00 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 300, 0.03 | 6778 | 6777.3 | +0.01 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 300, 0.03 | 12310 | 12311 | -0.01 % | - | agrees |
| scl_and3 | X_P | C_P | fall_transition | 300, 0.03 | 12550 | 12549 | +0.01 % | - | agrees |
| scl_and3 | X_P | C_P | rise_power | 300, 0.03 | 6e-06 | 6.306e-06 | -4.85 % | - | agrees |
| scl_and3 | X_P | C_P | fall_power | 300, 0.03 | 6e-06 | 6.306e-06 | -4.85 % | - | agrees |
| scl_and3 | C_P | - | rise_capacitance | - | 0.001089 | 0.0010882 | +0.07 % | yes | agrees |
| scl_and3 | C_P | - | fall_capacitance | - | 0.00106 | 0.0010604 | -0.04 % | yes | agrees |
| scl_and3 | C_P | - | capacitance | - | 0.001089 | 0.0010882 | +0.07 % | n/a | agrees |
| scl2cmos | - | - | leakage | !A_P | 3.063 | 3.0635 | -0.02 % | yes | agrees |
| scl2cmos | - | - | leakage | A_P | 2.071 | 2.0712 | -0.01 % | yes | agrees |
| scl2cmos | X | A_P | cell_rise | 300, 0.01 | 4434 | 4435.8 | -0.04 % | - | agrees |
| scl2cmos | X | A_P | cell_fall | 300, 0.01 | 4454 | 4455.2 | -0.03 % | - | agrees |
| scl2cmos | X | A_P | rise_transition | 300, 0.01 | 48.26 | 48.249 | +0.02 % | yes | agrees |
| scl2cmos | X | A_P | fall_transition | 300, 0.01 | 32.14 | 32.12 | +0.06 % | yes | agrees |
| scl2cmos | X | A_P | rise_power | 300, 0.01 | 0.01563 | 0.015631 | -0.01 % | - | agrees |
| scl2cmos | X | A_P | fall_power | 300, 0.01 | 0.01563 | 0.015631 | -0.01 % | - | agrees |
| scl2cmos | A_P | - | rise_capacitance | - | 0.000754 | 0.00075401 | -0.00 % | - | agrees |
| scl2cmos | A_P | - | fall_capacitance | - | 0.0007538 | 0.00075382 | -0.00 % | - | agrees |
| scl2cmos | A_P | - | capacitance | - | 0.000754 | 0.00075401 | -0.00 % | n/a | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 300, 0.01 | 3245 | 3248.3 | -0.10 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 300, 0.01 | 3247 | 3250.4 | -0.10 % | - | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 300, 0.01 | 5519 | 5518.3 | +0.01 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 300, 0.01 | 5532 | 5534.4 | -0.04 % | - | agrees |
| scl_dff | D_P | CLK_P | setup_rise | - | 1339 | at 1339.0 ns passes (c2q 3403.1 ns, +4.8 % of 3248.3 ns), must pass; at 1019.0 ns fails (Q ends at -285 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | setup_fall | - | 1346 | at 1346.0 ns passes (c2q 3422.7 ns, +5.3 % of 3250.4 ns), must pass; at 1026.0 ns fails (Q ends at 285 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_rise | - | -864 | at -864.0 ns passes (c2q 3439.2 ns, +5.8 % of 3250.4 ns), must pass; at -1184.0 ns fails (Q ends at 285 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_fall | - | -849.4 | at -849.4 ns passes (c2q 3437.8 ns, +5.8 % of 3248.3 ns), must pass; at -1169.4 ns fails (Q ends at -285 mV), must fail | - | - | agrees |
| scl_dff | CLK_P | - | mpw_high | - | 3257 | at 3257.0 ns passes (Q ends at 285 mV), must pass; at 2937.0 ns fails (Q ends at -284 mV), must fail | - | yes | agrees |
| scl_dff | CLK_P | - | mpw_low | - | 1617 | at 1617.0 ns passes (c2q 3403.1 ns, +4.8 % of 3248.3 ns), must pass; at 1297.0 ns fails (Q ends at -285 mV), must fail | - | yes | agrees |
| scl_dff | D_P | - | rise_capacitance | - | 0.0009756 | 0.00097627 | -0.07 % | - | agrees |
| scl_dff | D_P | - | fall_capacitance | - | 0.0009744 | 0.00097483 | -0.04 % | - | agrees |
| scl_dff | D_P | - | capacitance | - | 0.0009756 | 0.00097627 | -0.07 % | n/a | agrees |
| scl_dff | CLK_P | - | rise_capacitance | - | 0.005887 | 0.0058816 | +0.09 % | - | agrees |
| scl_dff | CLK_P | - | fall_capacitance | - | 0.005878 | 0.0058819 | -0.07 % | - | agrees |
| scl_dff | CLK_P | - | capacitance | - | 0.005887 | 0.0058819 | +0.09 % | n/a | agrees |
| scl_dff | - | - | leakage | - | 2.192 | 2.1955 | -0.16 % | n/a | agrees |

## stscl__tt_025C_1v80: 37 of 37 entries agree

| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |
|---|---|---|---|---|---|---|---|---|---|
| scl_and3 | X_P | C_P | cell_rise | 300, 0.03 | 802.1 | 802.07 | +0.00 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 300, 0.03 | 749.6 | 749.51 | +0.01 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 300, 0.03 | 1380 | 1379.7 | +0.02 % | yes | agrees |
| scl_and3 | X_P | C_P | fall_transition | 300, 0.03 | 1408 | 1408.4 | -0.03 % | - | agrees |
| scl_and3 | X_P | C_P | rise_power | 300, 0.03 | 9e-06 | 9.3793e-06 | -4.04 % | - | agrees |
| scl_and3 | X_P | C_P | fall_power | 300, 0.03 | 9e-06 | 9.3793e-06 | -4.04 % | - | agrees |
| scl_and3 | C_P | - | rise_capacitance | - | 0.001115 | 0.0011152 | -0.02 % | yes | agrees |
| scl_and3 | C_P | - | fall_capacitance | - | 0.00108 | 0.0010762 | +0.36 % | yes | agrees |
| scl_and3 | C_P | - | capacitance | - | 0.001115 | 0.0011152 | -0.02 % | n/a | agrees |
| scl2cmos | - | - | leakage | !A_P | 62.66 | 62.667 | -0.01 % | yes | agrees |
| scl2cmos | - | - | leakage | A_P | 42.1 | 42.1 | -0.00 % | yes | agrees |
| scl2cmos | X | A_P | cell_rise | 300, 0.01 | 584.7 | 584.68 | +0.00 % | - | agrees |
| scl2cmos | X | A_P | cell_fall | 300, 0.01 | 578.7 | 578.41 | +0.05 % | - | agrees |
| scl2cmos | X | A_P | rise_transition | 300, 0.01 | 3.145 | 3.1445 | +0.01 % | yes | agrees |
| scl2cmos | X | A_P | fall_transition | 300, 0.01 | 2.638 | 2.6382 | -0.01 % | yes | agrees |
| scl2cmos | X | A_P | rise_power | 300, 0.01 | 1.423 | 1.4221 | +0.07 % | - | agrees |
| scl2cmos | X | A_P | fall_power | 300, 0.01 | 1.423 | 1.4221 | +0.07 % | - | agrees |
| scl2cmos | A_P | - | rise_capacitance | - | 0.0007216 | 0.00072061 | +0.14 % | - | agrees |
| scl2cmos | A_P | - | fall_capacitance | - | 0.0007216 | 0.00072062 | +0.14 % | - | agrees |
| scl2cmos | A_P | - | capacitance | - | 0.0007216 | 0.00072062 | +0.14 % | n/a | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 300, 0.01 | 352.1 | 351.95 | +0.04 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 300, 0.01 | 351.5 | 351.35 | +0.04 % | - | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 300, 0.01 | 609.9 | 609.85 | +0.01 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 300, 0.01 | 613 | 613.22 | -0.04 % | - | agrees |
| scl_dff | D_P | CLK_P | setup_rise | - | 151.1 | at 151.1 ns passes (c2q 372.6 ns, +5.9 % of 351.9 ns), must pass; at 119.1 ns fails (Q ends at -363 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | setup_fall | - | 147.8 | at 147.8 ns passes (c2q 376.2 ns, +7.1 % of 351.4 ns), must pass; at 115.8 ns fails (Q ends at 363 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_rise | - | -103.8 | at -103.8 ns passes (c2q 377.5 ns, +7.4 % of 351.4 ns), must pass; at -135.8 ns fails (Q ends at 363 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_fall | - | -97.17 | at -97.2 ns passes (c2q 376.2 ns, +6.9 % of 351.9 ns), must pass; at -129.2 ns fails (Q ends at -363 mV), must fail | - | - | agrees |
| scl_dff | CLK_P | - | mpw_high | - | 360.3 | at 360.3 ns passes (Q ends at 363 mV), must pass; at 328.3 ns fails (Q ends at -363 mV), must fail | - | yes | agrees |
| scl_dff | CLK_P | - | mpw_low | - | 183 | at 183.0 ns passes (c2q 364.3 ns, +3.5 % of 351.9 ns), must pass; at 151.0 ns fails (Q ends at -363 mV), must fail | - | yes | agrees |
| scl_dff | D_P | - | rise_capacitance | - | 0.0009768 | 0.00097434 | +0.25 % | - | agrees |
| scl_dff | D_P | - | fall_capacitance | - | 0.0009776 | 0.00097378 | +0.39 % | - | agrees |
| scl_dff | D_P | - | capacitance | - | 0.0009776 | 0.00097434 | +0.33 % | n/a | agrees |
| scl_dff | CLK_P | - | rise_capacitance | - | 0.005936 | 0.0059232 | +0.22 % | - | agrees |
| scl_dff | CLK_P | - | fall_capacitance | - | 0.005927 | 0.0059161 | +0.18 % | - | agrees |
| scl_dff | CLK_P | - | capacitance | - | 0.005936 | 0.0059232 | +0.22 % | n/a | agrees |
| scl_dff | - | - | leakage | - | 45.04 | 45.047 | -0.01 % | n/a | agrees |

## stscl__tt_n40C_1v00: 37 of 37 entries agree

| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |
|---|---|---|---|---|---|---|---|---|---|
| scl_and3 | X_P | C_P | cell_rise | 300, 0.03 | 799.5 | 799.43 | +0.01 % | yes | agrees |
| scl_and3 | X_P | C_P | cell_fall | 300, 0.03 | 745.6 | 745.52 | +0.01 % | yes | agrees |
| scl_and3 | X_P | C_P | rise_transition | 300, 0.03 | 1331 | 1331.4 | -0.03 % | - | agrees |
| scl_and3 | X_P | C_P | fall_transition | 300, 0.03 | 1353 | 1352.6 | +0.03 % | - | agrees |
| scl_and3 | X_P | C_P | rise_power | 300, 0.03 | 5e-06 | 4.8789e-06 | +2.48 % | - | agrees |
| scl_and3 | X_P | C_P | fall_power | 300, 0.03 | 5e-06 | 4.8789e-06 | +2.48 % | - | agrees |
| scl_and3 | C_P | - | rise_capacitance | - | 0.001154 | 0.0011538 | +0.01 % | yes | agrees |
| scl_and3 | C_P | - | fall_capacitance | - | 0.001116 | 0.0011167 | -0.06 % | yes | agrees |
| scl_and3 | C_P | - | capacitance | - | 0.001154 | 0.0011538 | +0.01 % | n/a | agrees |
| scl2cmos | - | - | leakage | !A_P | 24.25 | 24.252 | -0.01 % | yes | agrees |
| scl2cmos | - | - | leakage | A_P | 17.1 | 17.097 | +0.02 % | yes | agrees |
| scl2cmos | X | A_P | cell_rise | 300, 0.01 | 791.1 | 791.04 | +0.01 % | yes | agrees |
| scl2cmos | X | A_P | cell_fall | 300, 0.01 | 864.1 | 863.97 | +0.02 % | yes | agrees |
| scl2cmos | X | A_P | rise_transition | 300, 0.01 | 8.052 | 8.0461 | +0.07 % | - | agrees |
| scl2cmos | X | A_P | fall_transition | 300, 0.01 | 8.164 | 8.1578 | +0.08 % | - | agrees |
| scl2cmos | X | A_P | rise_power | 300, 0.01 | 0.005173 | 0.005176 | -0.06 % | - | agrees |
| scl2cmos | X | A_P | fall_power | 300, 0.01 | 0.005173 | 0.005176 | -0.06 % | - | agrees |
| scl2cmos | A_P | - | rise_capacitance | - | 0.0007588 | 0.00075883 | -0.00 % | - | agrees |
| scl2cmos | A_P | - | fall_capacitance | - | 0.0007589 | 0.00075884 | +0.01 % | - | agrees |
| scl2cmos | A_P | - | capacitance | - | 0.0007589 | 0.00075884 | +0.01 % | n/a | agrees |
| scl_dff | Q_P | CLK_P | c2q_rise | 300, 0.01 | 350.5 | 350.34 | +0.05 % | - | agrees |
| scl_dff | Q_P | CLK_P | c2q_fall | 300, 0.01 | 350.8 | 350.61 | +0.06 % | - | agrees |
| scl_dff | Q_P | CLK_P | rise_transition | 300, 0.01 | 585.6 | 585.7 | -0.02 % | - | agrees |
| scl_dff | Q_P | CLK_P | fall_transition | 300, 0.01 | 587.8 | 588.04 | -0.04 % | - | agrees |
| scl_dff | D_P | CLK_P | setup_rise | - | 147.6 | at 147.6 ns passes (c2q 369.5 ns, +5.5 % of 350.3 ns), must pass; at 115.6 ns fails (Q ends at -291 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | setup_fall | - | 144.3 | at 144.3 ns passes (c2q 374.4 ns, +6.8 % of 350.6 ns), must pass; at 112.3 ns fails (Q ends at 291 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_rise | - | -105 | at -105.0 ns passes (c2q 376.3 ns, +7.3 % of 350.6 ns), must pass; at -137.0 ns fails (Q ends at 291 mV), must fail | - | - | agrees |
| scl_dff | D_P | CLK_P | hold_fall | - | -105 | at -105.0 ns passes (c2q 380.1 ns, +8.5 % of 350.3 ns), must pass; at -137.0 ns fails (Q ends at -291 mV), must fail | - | - | agrees |
| scl_dff | CLK_P | - | mpw_high | - | 359.8 | at 359.8 ns passes (Q ends at 291 mV), must pass; at 327.8 ns fails (Q ends at -291 mV), must fail | - | yes | agrees |
| scl_dff | CLK_P | - | mpw_low | - | 174.8 | at 174.8 ns passes (c2q 371.9 ns, +6.1 % of 350.3 ns), must pass; at 142.8 ns fails (Q ends at -291 mV), must fail | - | yes | agrees |
| scl_dff | D_P | - | rise_capacitance | - | 0.001013 | 0.0010113 | +0.17 % | - | agrees |
| scl_dff | D_P | - | fall_capacitance | - | 0.001014 | 0.0010108 | +0.32 % | - | agrees |
| scl_dff | D_P | - | capacitance | - | 0.001014 | 0.0010113 | +0.26 % | n/a | agrees |
| scl_dff | CLK_P | - | rise_capacitance | - | 0.006017 | 0.0060052 | +0.20 % | - | agrees |
| scl_dff | CLK_P | - | fall_capacitance | - | 0.006008 | 0.0059967 | +0.19 % | - | agrees |
| scl_dff | CLK_P | - | capacitance | - | 0.006017 | 0.0060052 | +0.20 % | n/a | agrees |
| scl_dff | - | - | leakage | - | 20.2 | 20.201 | -0.01 % | n/a | agrees |
