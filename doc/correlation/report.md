# Correlation report

Written by usher correlate --report from the errors files of usher correlate and signoff's run.

| Item | Value |
|---|---|
| Commit | d7e46e0 |
| Command | `usher correlate --report` |
| signoff run | `build/signoff/usher/report.json`: usher, signoff 1.6c, verdict PASS |
| Errors at typ | `build/correlate/typ/errors.csv` |
| Errors at ro_mid_ss | `build/correlate/ro_mid_ss/errors.csv` |

## Unseen points

Each delay and transition table is judged at the point a third of the way, geometrically, from each index value to the next in both axes, against a direct ngspice run of the cell's own timing deck. A point passes within max(5 % of ngspice, 2 ps).

| Corner | Points | Tables | Misses | Spread | Worst against its bound |
|---|---|---|---|---|---|
| typ | 2384 | 44 | 0 | median abs 0.25 %, worst +5.59 % | typ sg13g2_dllr_1 RESET_B to Q (clear) fall_transition at 1.58736, 0.00187578: table 62.08 ps, ngspice 64.05 ps, -3.08 % (-1.97 ps, bound 3.20 ps) |
| ro_mid_ss | 2384 | 44 | 0 | median abs 0.26 %, worst +7.46 % | ro_mid_ss sg13g2_dllr_1 RESET_B to Q (clear) fall_transition at 1.58736, 0.00187578: table 65.11 ps, ngspice 67.63 ps, -3.73 % (-2.52 ps, bound 3.38 ps) |

| Corner | Arc | Points | Worst (table, point) | Worst error | Median abs error |
|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 CLK to Q (rising_edge) | 192 | cell_fall at 1.587, 0.001876 | -1.02 % (-4.19 ps, 0.20 of bound) | 0.19 % |
| typ | sg13g2_dfrbp_1 CLK to Q_N (rising_edge) | 192 | fall_transition at 0.1175, 0.001876 | -2.18 % (-0.79 ps, 0.39 of bound) | 0.31 % |
| typ | sg13g2_dfrbp_1 RESET_B to Q (clear when !CLK) | 96 | cell_fall at 1.587, 0.0081 | -0.82 % (-4.39 ps, 0.16 of bound) | 0.17 % |
| typ | sg13g2_dfrbp_1 RESET_B to Q (clear when CLK) | 96 | cell_fall at 1.587, 0.001876 | -1.16 % (-7.27 ps, 0.23 of bound) | 0.11 % |
| typ | sg13g2_dfrbp_1 RESET_B to Q_N (preset when !CLK) | 96 | rise_transition at 0.1175, 0.001876 | -1.96 % (-0.79 ps, 0.39 of bound) | 0.30 % |
| typ | sg13g2_dfrbp_1 RESET_B to Q_N (preset when CLK) | 96 | cell_rise at 1.587, 0.001876 | -1.39 % (-8.22 ps, 0.28 of bound) | 0.17 % |
| typ | sg13g2_dllr_1 D to Q (combinational) | 192 | cell_fall at 1.587, 0.001876 | -1.14 % (-4.08 ps, 0.23 of bound) | 0.21 % |
| typ | sg13g2_dllr_1 D to Q_N (combinational) | 192 | cell_rise at 1.587, 0.001876 | -0.89 % (-3.50 ps, 0.18 of bound) | 0.20 % |
| typ | sg13g2_dllr_1 GATE_N to Q (falling_edge) | 192 | cell_fall at 1.587, 0.001876 | -1.16 % (-4.98 ps, 0.23 of bound) | 0.18 % |
| typ | sg13g2_dllr_1 GATE_N to Q_N (falling_edge) | 192 | cell_rise at 1.587, 0.001876 | -0.93 % (-4.33 ps, 0.19 of bound) | 0.18 % |
| typ | sg13g2_dllr_1 RESET_B to Q (clear) | 96 | fall_transition at 1.587, 0.001876 | -3.08 % (-1.97 ps, 0.62 of bound) | 0.45 % |
| typ | sg13g2_dllr_1 RESET_B to Q_N (preset) | 96 | rise_transition at 1.587, 0.001876 | -3.13 % (-0.96 ps, 0.48 of bound) | 0.23 % |
| typ | sg13g2_inv_1 A to Y (combinational) | 432 | rise_transition at 0.02711, 0.004568 | +4.48 % (+1.12 ps, 0.56 of bound) | 0.84 % |
| typ | sg13g2_slgcp_1 CLK to GCLK (combinational) | 224 | cell_fall at 0.8034, 0.0053 | -1.89 % (-4.62 ps, 0.38 of bound) | 0.31 % |
| ro_mid_ss | sg13g2_dfrbp_1 CLK to Q (rising_edge) | 192 | cell_fall at 0.4112, 0.001876 | -0.94 % (-2.84 ps, 0.19 of bound) | 0.19 % |
| ro_mid_ss | sg13g2_dfrbp_1 CLK to Q_N (rising_edge) | 192 | fall_transition at 0.1175, 0.001876 | -2.25 % (-0.88 ps, 0.44 of bound) | 0.33 % |
| ro_mid_ss | sg13g2_dfrbp_1 RESET_B to Q (clear when !CLK) | 96 | cell_fall at 0.4112, 0.0081 | -0.73 % (-3.04 ps, 0.15 of bound) | 0.18 % |
| ro_mid_ss | sg13g2_dfrbp_1 RESET_B to Q (clear when CLK) | 96 | cell_fall at 0.8034, 0.001876 | -1.26 % (-6.77 ps, 0.25 of bound) | 0.09 % |
| ro_mid_ss | sg13g2_dfrbp_1 RESET_B to Q_N (preset when !CLK) | 96 | rise_transition at 0.03221, 0.001876 | -2.05 % (-0.90 ps, 0.41 of bound) | 0.33 % |
| ro_mid_ss | sg13g2_dfrbp_1 RESET_B to Q_N (preset when CLK) | 96 | cell_rise at 0.8034, 0.001876 | -1.53 % (-7.70 ps, 0.31 of bound) | 0.19 % |
| ro_mid_ss | sg13g2_dllr_1 D to Q (combinational) | 192 | cell_fall at 0.4112, 0.001876 | -1.01 % (-2.93 ps, 0.20 of bound) | 0.22 % |
| ro_mid_ss | sg13g2_dllr_1 D to Q_N (combinational) | 192 | cell_rise at 0.4112, 0.001876 | -0.70 % (-2.32 ps, 0.14 of bound) | 0.19 % |
| ro_mid_ss | sg13g2_dllr_1 GATE_N to Q (falling_edge) | 192 | cell_fall at 0.4112, 0.001876 | -1.18 % (-3.68 ps, 0.24 of bound) | 0.19 % |
| ro_mid_ss | sg13g2_dllr_1 GATE_N to Q_N (falling_edge) | 192 | cell_rise at 0.4112, 0.001876 | -0.86 % (-3.00 ps, 0.17 of bound) | 0.19 % |
| ro_mid_ss | sg13g2_dllr_1 RESET_B to Q (clear) | 96 | fall_transition at 1.587, 0.001876 | -3.73 % (-2.52 ps, 0.75 of bound) | 0.54 % |
| ro_mid_ss | sg13g2_dllr_1 RESET_B to Q_N (preset) | 96 | rise_transition at 1.587, 0.001876 | -3.57 % (-1.15 ps, 0.58 of bound) | 0.24 % |
| ro_mid_ss | sg13g2_inv_1 A to Y (combinational) | 432 | rise_transition at 0.02711, 0.00156 | +7.23 % (+1.09 ps, 0.54 of bound) | 0.97 % |
| ro_mid_ss | sg13g2_slgcp_1 CLK to GCLK (combinational) | 224 | rise_transition at 0.8034, 0.001517 | -2.24 % (-0.95 ps, 0.45 of bound) | 0.26 % |

### Histogram at typ

![Unseen points at typ](unseen_typ.png)

| From (%) | To (%) | typ |
|---|---|---|
| -4.0 | -3.5 | 1 |
| -3.5 | -3.0 | 3 |
| -3.0 | -2.5 | 2 |
| -2.5 | -2.0 | 10 |
| -2.0 | -1.5 | 57 |
| -1.5 | -1.0 | 202 |
| -1.0 | -0.5 | 477 |
| -0.5 | +0.0 | 746 |
| +0.0 | +0.5 | 807 |
| +0.5 | +1.0 | 51 |
| +1.0 | +1.5 | 20 |
| +1.5 | +2.0 | 3 |
| +2.0 | +2.5 | 1 |
| +4.0 | +4.5 | 1 |
| +5.0 | +5.5 | 2 |
| +5.5 | +6.0 | 1 |

### Histogram at ro_mid_ss

![Unseen points at ro_mid_ss](unseen_ro_mid_ss.png)

| From (%) | To (%) | ro_mid_ss |
|---|---|---|
| -4.0 | -3.5 | 2 |
| -3.5 | -3.0 | 2 |
| -3.0 | -2.5 | 2 |
| -2.5 | -2.0 | 21 |
| -2.0 | -1.5 | 82 |
| -1.5 | -1.0 | 207 |
| -1.0 | -0.5 | 394 |
| -0.5 | +0.0 | 838 |
| +0.0 | +0.5 | 736 |
| +0.5 | +1.0 | 48 |
| +1.0 | +1.5 | 35 |
| +1.5 | +2.0 | 12 |
| +2.0 | +2.5 | 1 |
| +3.0 | +3.5 | 1 |
| +4.5 | +5.0 | 1 |
| +7.0 | +7.5 | 2 |

## Transition tables at typ against both definitions

The transition tables hold the largest transition over the side states that the delay is taken over, and the gate compares them with that. At 62 of the 1192 unseen points the slowest state's own transition differs from the largest. Against the largest the tables give median abs 0.12 %, worst +5.59 %, and against the slowest state's own median abs 0.13 %, worst +5.59 %, with 0 points past the bound.

![Transition tables at typ](transition_typ.png)

| From (%) | To (%) | largest over the states | slowest state's own |
|---|---|---|---|
| -3.5 | -3.0 | 2 | 1 |
| -3.0 | -2.5 | 2 | 1 |
| -2.5 | -2.0 | 5 | 4 |
| -2.0 | -1.5 | 18 | 18 |
| -1.5 | -1.0 | 57 | 56 |
| -1.0 | -0.5 | 106 | 105 |
| -0.5 | +0.0 | 220 | 219 |
| +0.0 | +0.5 | 703 | 700 |
| +0.5 | +1.0 | 51 | 50 |
| +1.0 | +1.5 | 20 | 25 |
| +1.5 | +2.0 | 3 | 4 |
| +2.0 | +2.5 | 1 | 1 |
| +2.5 | +3.0 | 0 | 1 |
| +3.0 | +3.5 | 0 | 1 |
| +3.5 | +4.0 | 0 | 1 |
| +4.0 | +4.5 | 1 | 1 |
| +5.0 | +5.5 | 2 | 3 |
| +5.5 | +6.0 | 1 | 1 |

## Transition tables at ro_mid_ss against both definitions

The transition tables hold the largest transition over the side states that the delay is taken over, and the gate compares them with that. At 81 of the 1192 unseen points the slowest state's own transition differs from the largest. Against the largest the tables give median abs 0.12 %, worst +7.46 %, and against the slowest state's own median abs 0.13 %, worst +7.46 %, with 0 points past the bound.

![Transition tables at ro_mid_ss](transition_ro_mid_ss.png)

| From (%) | To (%) | largest over the states | slowest state's own |
|---|---|---|---|
| -4.0 | -3.5 | 2 | 1 |
| -3.5 | -3.0 | 2 | 1 |
| -2.5 | -2.0 | 16 | 13 |
| -2.0 | -1.5 | 30 | 32 |
| -1.5 | -1.0 | 67 | 67 |
| -1.0 | -0.5 | 63 | 61 |
| -0.5 | +0.0 | 282 | 271 |
| +0.0 | +0.5 | 630 | 638 |
| +0.5 | +1.0 | 48 | 48 |
| +1.0 | +1.5 | 35 | 39 |
| +1.5 | +2.0 | 12 | 13 |
| +2.0 | +2.5 | 1 | 1 |
| +2.5 | +3.0 | 0 | 2 |
| +3.0 | +3.5 | 1 | 2 |
| +4.5 | +5.0 | 1 | 1 |
| +7.0 | +7.5 | 2 | 2 |

## Against the kit's tables at typ

signoff compared 3076 table entries of the written library with the kit's typ_1p20V_25C tables (`build/signoff/usher/models/reference.typ.csv`): median abs 2.31 %, worst +34.68 %.

![Tables against the kit's at typ](kit_reference_typ.png)

| From (%) | To (%) | project |
|---|---|---|
| -24.0 | -22.0 | 1 |
| -22.0 | -20.0 | 6 |
| -20.0 | -18.0 | 13 |
| -18.0 | -16.0 | 17 |
| -16.0 | -14.0 | 17 |
| -14.0 | -12.0 | 33 |
| -12.0 | -10.0 | 42 |
| -10.0 | -8.0 | 74 |
| -8.0 | -6.0 | 125 |
| -6.0 | -4.0 | 392 |
| -4.0 | -2.0 | 693 |
| -2.0 | +0.0 | 1273 |
| +0.0 | +2.0 | 123 |
| +2.0 | +4.0 | 61 |
| +4.0 | +6.0 | 36 |
| +6.0 | +8.0 | 27 |
| +8.0 | +10.0 | 26 |
| +10.0 | +12.0 | 15 |
| +12.0 | +14.0 | 26 |
| +14.0 | +16.0 | 19 |
| +16.0 | +18.0 | 14 |
| +18.0 | +20.0 | 15 |
| +20.0 | +22.0 | 11 |
| +22.0 | +24.0 | 4 |
| +24.0 | +26.0 | 1 |
| +26.0 | +28.0 | 2 |
| +28.0 | +30.0 | 5 |
| +30.0 | +32.0 | 1 |
| +34.0 | +36.0 | 4 |

## The kit's tables at the unseen points of typ

The kit's typ_1p20V_25C tables, interpolated bilinearly, against the same direct runs at 2384 points: median abs 2.35 %, worst -26.52 %, where the project's own give median abs 0.25 %, worst +5.59 %.

At 384 of the points the written table lies under a `when` that the kit does not split, and the kit's table of the arc with no `when` stands for it.

![Project and kit at typ](kit_unseen_typ.png)

| From (%) | To (%) | project | kit |
|---|---|---|---|
| -27.0 | -26.0 | 0 | 3 |
| -26.0 | -25.0 | 0 | 1 |
| -25.0 | -24.0 | 0 | 1 |
| -23.0 | -22.0 | 0 | 1 |
| -22.0 | -21.0 | 0 | 1 |
| -21.0 | -20.0 | 0 | 4 |
| -19.0 | -18.0 | 0 | 2 |
| -18.0 | -17.0 | 0 | 10 |
| -17.0 | -16.0 | 0 | 9 |
| -16.0 | -15.0 | 0 | 5 |
| -15.0 | -14.0 | 0 | 4 |
| -14.0 | -13.0 | 0 | 10 |
| -13.0 | -12.0 | 0 | 15 |
| -12.0 | -11.0 | 0 | 7 |
| -11.0 | -10.0 | 0 | 9 |
| -10.0 | -9.0 | 0 | 19 |
| -9.0 | -8.0 | 0 | 17 |
| -8.0 | -7.0 | 0 | 16 |
| -7.0 | -6.0 | 0 | 21 |
| -6.0 | -5.0 | 0 | 23 |
| -5.0 | -4.0 | 0 | 13 |
| -4.0 | -3.0 | 4 | 14 |
| -3.0 | -2.0 | 12 | 33 |
| -2.0 | -1.0 | 259 | 38 |
| -1.0 | +0.0 | 1223 | 76 |
| +0.0 | +1.0 | 858 | 454 |
| +1.0 | +2.0 | 23 | 493 |
| +2.0 | +3.0 | 1 | 309 |
| +3.0 | +4.0 | 0 | 251 |
| +4.0 | +5.0 | 1 | 178 |
| +5.0 | +6.0 | 3 | 84 |
| +6.0 | +7.0 | 0 | 55 |
| +7.0 | +8.0 | 0 | 33 |
| +8.0 | +9.0 | 0 | 39 |
| +9.0 | +10.0 | 0 | 15 |
| +10.0 | +11.0 | 0 | 14 |
| +11.0 | +12.0 | 0 | 16 |
| +12.0 | +13.0 | 0 | 20 |
| +13.0 | +14.0 | 0 | 11 |
| +14.0 | +15.0 | 0 | 9 |
| +15.0 | +16.0 | 0 | 10 |
| +16.0 | +17.0 | 0 | 8 |
| +17.0 | +18.0 | 0 | 5 |
| +18.0 | +19.0 | 0 | 4 |
| +19.0 | +20.0 | 0 | 5 |
| +20.0 | +21.0 | 0 | 6 |
| +21.0 | +22.0 | 0 | 6 |
| +22.0 | +23.0 | 0 | 4 |
| +23.0 | +24.0 | 0 | 1 |
| +24.0 | +25.0 | 0 | 2 |

## Plain and sensitivity scale at ro_mid_ss

The die's ring period is 642.74 ps against 580.43 ps at mos_tt, so k = 1.10734. At the 2384 unseen points the sensitivity scale gives median abs 0.26 %, worst +7.46 %, and the plain scale k * D_typ gives median abs 0.69 %, worst -14.49 % with 137 points past the bound.

![Scales at ro_mid_ss](scale_ro_mid_ss.png)

| From (%) | To (%) | sensitivity scale | plain scale k * D_typ |
|---|---|---|---|
| -15.0 | -14.0 | 0 | 1 |
| -13.0 | -12.0 | 0 | 1 |
| -11.0 | -10.0 | 0 | 1 |
| -10.0 | -9.0 | 0 | 2 |
| -9.0 | -8.0 | 0 | 3 |
| -8.0 | -7.0 | 0 | 3 |
| -7.0 | -6.0 | 0 | 5 |
| -6.0 | -5.0 | 0 | 9 |
| -5.0 | -4.0 | 0 | 25 |
| -4.0 | -3.0 | 4 | 40 |
| -3.0 | -2.0 | 23 | 110 |
| -2.0 | -1.0 | 289 | 194 |
| -1.0 | +0.0 | 1232 | 480 |
| +0.0 | +1.0 | 784 | 950 |
| +1.0 | +2.0 | 47 | 241 |
| +2.0 | +3.0 | 1 | 109 |
| +3.0 | +4.0 | 1 | 47 |
| +4.0 | +5.0 | 1 | 40 |
| +5.0 | +6.0 | 0 | 34 |
| +6.0 | +7.0 | 0 | 34 |
| +7.0 | +8.0 | 2 | 34 |
| +8.0 | +9.0 | 0 | 17 |
| +9.0 | +10.0 | 0 | 2 |
| +10.0 | +11.0 | 0 | 1 |
| +11.0 | +12.0 | 0 | 1 |
