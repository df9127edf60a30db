# sky130_fd_sc_hd__dfxtp_4 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- single state: D carries the data.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 301.87 | 302.81 | 0.94 | 8.07 | 0.222 | 6.97 | 9.18 |
| clk_q | delay | rise | g03 | 0.01 | 0.0165315 | 341.00 | 341.97 | 0.97 | 8.37 | 0.190 | 7.35 | 9.40 |
| clk_q | delay | rise | g06 | 0.01 | 0.54658 | 1321.52 | 1323.40 | 1.89 | 15.76 | -0.145 | 16.14 | 15.38 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 342.73 | 343.81 | 1.08 | 9.80 | 0.330 | 8.03 | 11.60 |
| clk_q | delay | rise | g33 | 0.122474 | 0.0165315 | 381.80 | 382.91 | 1.11 | 10.04 | 0.295 | 8.37 | 11.73 |
| clk_q | delay | rise | g36 | 0.122474 | 0.54658 | 1362.13 | 1364.21 | 2.08 | 16.89 | -0.103 | 16.97 | 16.82 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 515.48 | 522.89 | 7.41 | 72.88 | 0.519 | 54.05 | 92.31 |
| clk_q | delay | rise | g63 | 1.5 | 0.0165315 | 554.51 | 561.95 | 7.43 | 72.89 | 0.518 | 54.08 | 92.28 |
| clk_q | delay | rise | g66 | 1.5 | 0.54658 | 1535.15 | 1543.48 | 8.34 | 74.97 | 0.439 | 57.88 | 92.49 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 324.31 | 324.51 | 0.20 | 6.26 | 0.250 | 5.50 | 7.03 |
| clk_q | delay | fall | g03 | 0.01 | 0.0165315 | 358.13 | 358.30 | 0.17 | 6.51 | 0.212 | 5.84 | 7.18 |
| clk_q | delay | fall | g06 | 0.01 | 0.54658 | 807.18 | 806.88 | -0.30 | 13.38 | 0.006 | 13.44 | 13.32 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 365.01 | 365.35 | 0.35 | 8.82 | 0.286 | 7.60 | 10.07 |
| clk_q | delay | fall | g33 | 0.122474 | 0.0165315 | 398.54 | 398.85 | 0.31 | 8.98 | 0.258 | 7.85 | 10.12 |
| clk_q | delay | fall | g36 | 0.122474 | 0.54658 | 847.65 | 847.51 | -0.14 | 14.84 | -0.084 | 15.44 | 14.24 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 529.26 | 535.99 | 6.73 | 73.27 | 0.476 | 55.90 | 91.13 |
| clk_q | delay | fall | g63 | 1.5 | 0.0165315 | 562.85 | 569.56 | 6.70 | 73.29 | 0.475 | 55.96 | 91.12 |
| clk_q | delay | fall | g66 | 1.5 | 0.54658 | 1012.51 | 1018.90 | 6.39 | 74.52 | 0.366 | 60.46 | 88.87 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 25.11 | 25.14 | 0.03 | 0.51 | 0.181 | 0.46 | 0.56 |
| clk_q | slew | rise | g03 | 0.01 | 0.0165315 | 62.56 | 62.62 | 0.06 | 0.69 | -0.033 | 0.68 | 0.70 |
| clk_q | slew | rise | g06 | 0.01 | 0.54658 | 1446.77 | 1448.09 | 1.33 | 16.99 | 0.041 | 16.24 | 17.74 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.11 | 25.14 | 0.03 | 0.50 | 0.180 | 0.45 | 0.56 |
| clk_q | slew | rise | g33 | 0.122474 | 0.0165315 | 62.59 | 62.68 | 0.09 | 0.69 | -0.031 | 0.67 | 0.71 |
| clk_q | slew | rise | g36 | 0.122474 | 0.54658 | 1446.77 | 1448.09 | 1.33 | 16.99 | 0.041 | 16.24 | 17.74 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 25.22 | 25.25 | 0.03 | 0.49 | 0.184 | 0.44 | 0.54 |
| clk_q | slew | rise | g63 | 1.5 | 0.0165315 | 62.66 | 62.74 | 0.08 | 0.69 | -0.036 | 0.67 | 0.71 |
| clk_q | slew | rise | g66 | 1.5 | 0.54658 | 1446.82 | 1448.13 | 1.31 | 16.99 | 0.041 | 16.24 | 17.74 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 26.93 | 26.87 | -0.05 | 0.55 | 0.328 | 0.49 | 0.61 |
| clk_q | slew | fall | g03 | 0.01 | 0.0165315 | 47.55 | 47.54 | -0.01 | 0.73 | 0.393 | 0.61 | 0.85 |
| clk_q | slew | fall | g06 | 0.01 | 0.54658 | 588.86 | 588.26 | -0.60 | 13.99 | 0.165 | 13.17 | 14.82 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 26.99 | 26.95 | -0.05 | 0.54 | 0.333 | 0.48 | 0.61 |
| clk_q | slew | fall | g33 | 0.122474 | 0.0165315 | 47.57 | 47.58 | 0.01 | 0.73 | 0.399 | 0.60 | 0.86 |
| clk_q | slew | fall | g36 | 0.122474 | 0.54658 | 588.90 | 588.29 | -0.61 | 13.99 | 0.164 | 13.17 | 14.81 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 27.01 | 26.95 | -0.06 | 0.54 | 0.312 | 0.48 | 0.59 |
| clk_q | slew | fall | g63 | 1.5 | 0.0165315 | 47.61 | 47.61 | -0.01 | 0.73 | 0.390 | 0.61 | 0.86 |
| clk_q | slew | fall | g66 | 1.5 | 0.54658 | 589.01 | 588.38 | -0.63 | 13.99 | 0.164 | 13.18 | 14.81 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.0950568 | delay | rise | 491.09 | 490.76 | -0.33 | -0.07 | pass |
| u0 | 0.0151824 | 0.0950568 | delay | fall | 442.24 | 439.88 | -2.36 | -0.53 | pass |
| u0 | 0.0151824 | 0.0950568 | slew | rise | 263.32 | 263.82 | +0.49 | +0.19 | pass |
| u0 | 0.0151824 | 0.0950568 | slew | fall | 123.63 | 124.39 | +0.76 | +0.61 | pass |
| u1 | 0.0806684 | 0.002875 | delay | rise | 335.29 | 334.92 | -0.37 | -0.11 | pass |
| u1 | 0.0806684 | 0.002875 | delay | fall | 357.39 | 356.94 | -0.45 | -0.12 | pass |
| u1 | 0.0806684 | 0.002875 | slew | rise | 30.82 | 30.76 | -0.05 | -0.17 | pass |
| u1 | 0.0806684 | 0.002875 | slew | fall | 31.14 | 30.92 | -0.22 | -0.72 | pass |
| u2 | 0.428616 | 0.0092276 | delay | rise | 439.01 | 433.86 | -5.15 | -1.17 | pass |
| u2 | 0.428616 | 0.0092276 | delay | fall | 456.94 | 451.60 | -5.34 | -1.17 | pass |
| u2 | 0.428616 | 0.0092276 | slew | rise | 45.48 | 45.59 | +0.11 | +0.25 | pass |
| u2 | 0.428616 | 0.0092276 | slew | fall | 39.52 | 39.14 | -0.38 | -0.96 | pass |
| u3 | 0.987985 | 0.305092 | delay | rise | 1056.61 | 1049.35 | -7.26 | -0.69 | pass |
| u3 | 0.987985 | 0.305092 | delay | fall | 787.68 | 780.06 | -7.61 | -0.97 | pass |
| u3 | 0.987985 | 0.305092 | slew | rise | 813.65 | 813.73 | +0.09 | +0.01 | pass |
| u3 | 0.987985 | 0.305092 | slew | fall | 336.14 | 338.28 | +2.14 | +0.64 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 8.93 | 9.54 | +0.61 | +6.8 | pass |
| u0 | delay | rise | mean_shift | 1.11 | 1.11 | -0.00 | -0.3 | pass |
| u0 | delay | rise | early_sigma | 8.29 | 8.70 | +0.41 | +5.0 | pass |
| u0 | delay | rise | late_sigma | 9.57 | 10.39 | +0.82 | +8.5 | pass |
| u0 | delay | rise | skewness | 0.069 | 0.145 | | | |
| u0 | delay | fall | std_dev | 7.26 | 7.63 | +0.37 | +5.1 | pass |
| u0 | delay | fall | mean_shift | 0.10 | 0.11 | +0.01 | +10.2 | pass |
| u0 | delay | fall | early_sigma | 6.80 | 7.06 | +0.26 | +3.8 | pass |
| u0 | delay | fall | late_sigma | 7.73 | 8.21 | +0.49 | +6.3 | pass |
| u0 | delay | fall | skewness | 0.133 | 0.183 | | | |
| u0 | slew | rise | std_dev | 3.05 | 3.11 | +0.06 | +1.9 | pass |
| u0 | slew | rise | mean_shift | 0.24 | 0.25 | +0.01 | +4.5 | pass |
| u0 | slew | rise | early_sigma | 2.93 | 2.99 | +0.06 | +2.0 | pass |
| u0 | slew | rise | late_sigma | 3.17 | 3.23 | +0.06 | +1.8 | pass |
| u0 | slew | rise | skewness | 0.032 | -0.022 | | | |
| u0 | slew | fall | std_dev | 2.35 | 2.70 | +0.35 | +14.9 | pass |
| u0 | slew | fall | mean_shift | -0.13 | -0.10 | +0.03 | +22.4 | pass |
| u0 | slew | fall | early_sigma | 2.17 | 2.47 | +0.30 | +13.9 | pass |
| u0 | slew | fall | late_sigma | 2.53 | 2.92 | +0.40 | +15.8 | pass |
| u0 | slew | fall | skewness | 0.212 | 0.359 | | | |
| u1 | delay | rise | std_dev | 9.04 | 9.20 | +0.16 | +1.8 | pass |
| u1 | delay | rise | mean_shift | 1.06 | 1.03 | -0.03 | -2.7 | pass |
| u1 | delay | rise | early_sigma | 7.54 | 7.69 | +0.14 | +1.9 | pass |
| u1 | delay | rise | late_sigma | 10.55 | 10.73 | +0.18 | +1.7 | pass |
| u1 | delay | rise | skewness | 0.287 | 0.285 | | | |
| u1 | delay | fall | std_dev | 7.70 | 7.90 | +0.20 | +2.6 | pass |
| u1 | delay | fall | mean_shift | 0.29 | 0.29 | +0.00 | +0.3 | pass |
| u1 | delay | fall | early_sigma | 6.64 | 6.86 | +0.23 | +3.4 | pass |
| u1 | delay | fall | late_sigma | 8.78 | 8.95 | +0.17 | +1.9 | pass |
| u1 | delay | fall | skewness | 0.286 | 0.268 | | | |
| u1 | slew | rise | std_dev | 0.53 | 0.53 | +0.01 | +1.0 | pass |
| u1 | slew | rise | mean_shift | 0.03 | 0.04 | +0.01 | +30.4 | pass |
| u1 | slew | rise | early_sigma | 0.48 | 0.49 | +0.01 | +2.4 | pass |
| u1 | slew | rise | late_sigma | 0.58 | 0.58 | -0.00 | -0.1 | pass |
| u1 | slew | rise | skewness | 0.180 | 0.149 | | | |
| u1 | slew | fall | std_dev | 0.57 | 0.57 | +0.00 | +0.4 | pass |
| u1 | slew | fall | mean_shift | -0.05 | -0.04 | +0.01 | +24.4 | pass |
| u1 | slew | fall | early_sigma | 0.50 | 0.50 | +0.00 | +0.4 | pass |
| u1 | slew | fall | late_sigma | 0.64 | 0.65 | +0.00 | +0.4 | pass |
| u1 | slew | fall | skewness | 0.361 | 0.341 | | | |
| u2 | delay | rise | std_dev | 23.09 | 23.92 | +0.83 | +3.6 | pass |
| u2 | delay | rise | mean_shift | 2.34 | 2.50 | +0.16 | +6.7 | pass |
| u2 | delay | rise | early_sigma | 17.56 | 18.40 | +0.84 | +4.8 | pass |
| u2 | delay | rise | late_sigma | 28.77 | 29.59 | +0.82 | +2.8 | pass |
| u2 | delay | rise | skewness | 0.474 | 0.357 | | | |
| u2 | delay | fall | std_dev | 23.40 | 23.21 | -0.19 | -0.8 | pass |
| u2 | delay | fall | mean_shift | 1.61 | 1.75 | +0.14 | +8.6 | pass |
| u2 | delay | fall | early_sigma | 18.97 | 18.45 | -0.52 | -2.8 | pass |
| u2 | delay | fall | late_sigma | 27.93 | 28.10 | +0.17 | +0.6 | pass |
| u2 | delay | fall | skewness | 0.381 | 0.316 | | | |
| u2 | slew | rise | std_dev | 0.58 | 0.61 | +0.03 | +5.1 | pass |
| u2 | slew | rise | mean_shift | 0.05 | 0.06 | +0.01 | +18.6 | pass |
| u2 | slew | rise | early_sigma | 0.54 | 0.57 | +0.03 | +6.0 | pass |
| u2 | slew | rise | late_sigma | 0.61 | 0.64 | +0.03 | +4.3 | pass |
| u2 | slew | rise | skewness | 0.075 | 0.065 | | | |
| u2 | slew | fall | std_dev | 0.66 | 0.64 | -0.01 | -2.0 | pass |
| u2 | slew | fall | mean_shift | -0.02 | -0.02 | -0.00 | -9.3 | pass |
| u2 | slew | fall | early_sigma | 0.54 | 0.55 | +0.01 | +1.8 | pass |
| u2 | slew | fall | late_sigma | 0.78 | 0.75 | -0.04 | -4.7 | pass |
| u2 | slew | fall | skewness | 0.442 | 0.366 | | | |
| u3 | delay | rise | std_dev | 50.58 | 51.63 | +1.05 | +2.1 | pass |
| u3 | delay | rise | mean_shift | 5.49 | 5.59 | +0.09 | +1.7 | pass |
| u3 | delay | rise | early_sigma | 39.05 | 40.13 | +1.08 | +2.8 | pass |
| u3 | delay | rise | late_sigma | 62.38 | 63.44 | +1.06 | +1.7 | pass |
| u3 | delay | rise | skewness | 0.440 | 0.327 | | | |
| u3 | delay | fall | std_dev | 50.71 | 50.99 | +0.29 | +0.6 | pass |
| u3 | delay | fall | mean_shift | 4.12 | 4.13 | +0.01 | +0.1 | pass |
| u3 | delay | fall | early_sigma | 41.25 | 41.15 | -0.10 | -0.2 | pass |
| u3 | delay | fall | late_sigma | 60.35 | 61.08 | +0.72 | +1.2 | pass |
| u3 | delay | fall | skewness | 0.364 | 0.288 | | | |
| u3 | slew | rise | std_dev | 9.54 | 9.56 | +0.03 | +0.3 | pass |
| u3 | slew | rise | mean_shift | 0.78 | 0.76 | -0.03 | -3.2 | pass |
| u3 | slew | rise | early_sigma | 9.11 | 9.15 | +0.04 | +0.4 | pass |
| u3 | slew | rise | late_sigma | 9.97 | 9.98 | +0.01 | +0.1 | pass |
| u3 | slew | rise | skewness | 0.040 | 0.007 | | | |
| u3 | slew | fall | std_dev | 7.78 | 7.95 | +0.17 | +2.2 | pass |
| u3 | slew | fall | mean_shift | -0.39 | -0.34 | +0.05 | +13.9 | pass |
| u3 | slew | fall | early_sigma | 7.33 | 7.45 | +0.12 | +1.6 | pass |
| u3 | slew | fall | late_sigma | 8.23 | 8.45 | +0.23 | +2.8 | pass |
| u3 | slew | fall | skewness | 0.167 | 0.269 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002037 | 0.002037 |
| D | 0.001694 | 0.001692 |
