# sky130_fd_sc_hd__dfxtp_4 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__dfxtp_4.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- single state: D carries the data.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 301.87 | 302.81 | 0.94 ± 0.57 | 8.07 ± 0.35 | 0.222 ± 0.118 | 6.97 ± 0.45 | 9.18 ± 0.62 |
| clk_q | delay | rise | g03 | 0.01 | 0.0165315 | 341.00 | 341.97 | 0.97 ± 0.59 | 8.37 ± 0.36 | 0.190 ± 0.116 | 7.35 ± 0.47 | 9.40 ± 0.62 |
| clk_q | delay | rise | g06 | 0.01 | 0.54658 | 1321.52 | 1323.40 | 1.89 ± 1.11 | 15.76 ± 0.81 | -0.145 ± 0.156 | 16.14 ± 1.49 | 15.38 ± 1.35 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 342.73 | 343.81 | 1.08 ± 0.69 | 9.80 ± 0.45 | 0.330 ± 0.131 | 8.03 ± 0.64 | 11.60 ± 0.79 |
| clk_q | delay | rise | g33 | 0.122474 | 0.0165315 | 381.80 | 382.91 | 1.11 ± 0.71 | 10.04 ± 0.45 | 0.295 ± 0.130 | 8.37 ± 0.65 | 11.73 ± 0.78 |
| clk_q | delay | rise | g36 | 0.122474 | 0.54658 | 1362.13 | 1364.21 | 2.08 ± 1.19 | 16.89 ± 0.87 | -0.103 ± 0.153 | 16.97 ± 1.58 | 16.82 ± 1.42 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 515.48 | 522.89 | 7.41 ± 5.15 | 72.88 ± 3.95 | 0.519 ± 0.156 | 54.05 ± 5.26 | 92.31 ± 7.95 |
| clk_q | delay | rise | g63 | 1.5 | 0.0165315 | 554.51 | 561.95 | 7.43 ± 5.15 | 72.89 ± 3.94 | 0.518 ± 0.156 | 54.08 ± 5.26 | 92.28 ± 7.93 |
| clk_q | delay | rise | g66 | 1.5 | 0.54658 | 1535.15 | 1543.48 | 8.34 ± 5.30 | 74.97 ± 3.92 | 0.439 ± 0.151 | 57.88 ± 5.77 | 92.49 ± 7.21 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 324.31 | 324.51 | 0.20 ± 0.44 | 6.26 ± 0.33 | 0.250 ± 0.227 | 5.50 ± 0.62 | 7.03 ± 0.86 |
| clk_q | delay | fall | g03 | 0.01 | 0.0165315 | 358.13 | 358.30 | 0.17 ± 0.46 | 6.51 ± 0.34 | 0.212 ± 0.219 | 5.84 ± 0.64 | 7.18 ± 0.85 |
| clk_q | delay | fall | g06 | 0.01 | 0.54658 | 807.18 | 806.88 | -0.30 ± 0.95 | 13.38 ± 0.53 | 0.006 ± 0.112 | 13.44 ± 0.79 | 13.32 ± 0.78 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 365.01 | 365.35 | 0.35 ± 0.62 | 8.82 ± 0.48 | 0.286 ± 0.217 | 7.60 ± 0.86 | 10.07 ± 1.18 |
| clk_q | delay | fall | g33 | 0.122474 | 0.0165315 | 398.54 | 398.85 | 0.31 ± 0.63 | 8.98 ± 0.49 | 0.258 ± 0.217 | 7.85 ± 0.88 | 10.12 ± 1.19 |
| clk_q | delay | fall | g36 | 0.122474 | 0.54658 | 847.65 | 847.51 | -0.14 ± 1.05 | 14.84 ± 0.62 | -0.084 ± 0.125 | 15.44 ± 1.05 | 14.24 ± 0.92 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 529.26 | 535.99 | 6.73 ± 5.18 | 73.27 ± 4.06 | 0.476 ± 0.171 | 55.90 ± 5.78 | 91.13 ± 8.51 |
| clk_q | delay | fall | g63 | 1.5 | 0.0165315 | 562.85 | 569.56 | 6.70 ± 5.18 | 73.29 ± 4.06 | 0.475 ± 0.171 | 55.96 ± 5.79 | 91.12 ± 8.54 |
| clk_q | delay | fall | g66 | 1.5 | 0.54658 | 1012.51 | 1018.90 | 6.39 ± 5.27 | 74.52 ± 4.10 | 0.366 ± 0.180 | 60.46 ± 6.58 | 88.87 ± 8.53 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 25.11 | 25.14 | 0.03 ± 0.04 | 0.51 ± 0.02 | 0.181 ± 0.125 | 0.46 ± 0.03 | 0.56 ± 0.04 |
| clk_q | slew | rise | g03 | 0.01 | 0.0165315 | 62.56 | 62.62 | 0.06 ± 0.05 | 0.69 ± 0.03 | -0.033 ± 0.150 | 0.68 ± 0.06 | 0.70 ± 0.06 |
| clk_q | slew | rise | g06 | 0.01 | 0.54658 | 1446.77 | 1448.09 | 1.33 ± 1.20 | 16.99 ± 0.85 | 0.041 ± 0.163 | 16.24 ± 1.50 | 17.74 ± 1.61 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.11 | 25.14 | 0.03 ± 0.04 | 0.50 ± 0.02 | 0.180 ± 0.125 | 0.45 ± 0.03 | 0.56 ± 0.04 |
| clk_q | slew | rise | g33 | 0.122474 | 0.0165315 | 62.59 | 62.68 | 0.09 ± 0.05 | 0.69 ± 0.03 | -0.031 ± 0.150 | 0.67 ± 0.06 | 0.71 ± 0.06 |
| clk_q | slew | rise | g36 | 0.122474 | 0.54658 | 1446.77 | 1448.09 | 1.33 ± 1.20 | 16.99 ± 0.85 | 0.041 ± 0.163 | 16.24 ± 1.50 | 17.74 ± 1.61 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 25.22 | 25.25 | 0.03 ± 0.03 | 0.49 ± 0.02 | 0.184 ± 0.124 | 0.44 ± 0.03 | 0.54 ± 0.04 |
| clk_q | slew | rise | g63 | 1.5 | 0.0165315 | 62.66 | 62.74 | 0.08 ± 0.05 | 0.69 ± 0.03 | -0.036 ± 0.150 | 0.67 ± 0.06 | 0.71 ± 0.06 |
| clk_q | slew | rise | g66 | 1.5 | 0.54658 | 1446.82 | 1448.13 | 1.31 ± 1.20 | 16.99 ± 0.85 | 0.041 ± 0.163 | 16.24 ± 1.50 | 17.74 ± 1.61 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 26.93 | 26.87 | -0.05 ± 0.04 | 0.55 ± 0.03 | 0.328 ± 0.151 | 0.49 ± 0.03 | 0.61 ± 0.06 |
| clk_q | slew | fall | g03 | 0.01 | 0.0165315 | 47.55 | 47.54 | -0.01 ± 0.05 | 0.73 ± 0.03 | 0.393 ± 0.135 | 0.61 ± 0.04 | 0.85 ± 0.07 |
| clk_q | slew | fall | g06 | 0.01 | 0.54658 | 588.86 | 588.26 | -0.60 ± 0.99 | 13.99 ± 0.64 | 0.165 ± 0.130 | 13.17 ± 0.84 | 14.82 ± 1.19 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 26.99 | 26.95 | -0.05 ± 0.04 | 0.54 ± 0.03 | 0.333 ± 0.152 | 0.48 ± 0.03 | 0.61 ± 0.05 |
| clk_q | slew | fall | g33 | 0.122474 | 0.0165315 | 47.57 | 47.58 | 0.01 ± 0.05 | 0.73 ± 0.03 | 0.399 ± 0.137 | 0.60 ± 0.04 | 0.86 ± 0.07 |
| clk_q | slew | fall | g36 | 0.122474 | 0.54658 | 588.90 | 588.29 | -0.61 ± 0.99 | 13.99 ± 0.64 | 0.164 ± 0.130 | 13.17 ± 0.84 | 14.81 ± 1.19 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 27.01 | 26.95 | -0.06 ± 0.04 | 0.54 ± 0.02 | 0.312 ± 0.151 | 0.48 ± 0.03 | 0.59 ± 0.05 |
| clk_q | slew | fall | g63 | 1.5 | 0.0165315 | 47.61 | 47.61 | -0.01 ± 0.05 | 0.73 ± 0.03 | 0.390 ± 0.137 | 0.61 ± 0.04 | 0.86 ± 0.07 |
| clk_q | slew | fall | g66 | 1.5 | 0.54658 | 589.01 | 588.38 | -0.63 ± 0.99 | 13.99 ± 0.64 | 0.164 ± 0.130 | 13.18 ± 0.84 | 14.81 ± 1.19 |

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
| u0 | delay | rise | std_dev | 8.93 ± 0.38 | 9.54 | +0.61 | +6.8 | pass |
| u0 | delay | rise | mean_shift | 1.11 ± 0.63 | 1.11 | -0.00 | -0.3 | pass |
| u0 | delay | rise | early_sigma | 8.29 ± 0.58 | 8.70 | +0.41 | +5.0 | pass |
| u0 | delay | rise | late_sigma | 9.57 ± 0.60 | 10.39 | +0.82 | +8.5 | pass |
| u0 | delay | rise | skewness | 0.069 ± 0.117 | 0.145 | | | |
| u0 | delay | fall | std_dev | 7.26 ± 0.36 | 7.63 | +0.37 | +5.1 | pass |
| u0 | delay | fall | mean_shift | 0.10 ± 0.51 | 0.11 | +0.01 | +10.2 | pass |
| u0 | delay | fall | early_sigma | 6.80 ± 0.65 | 7.06 | +0.26 | +3.8 | pass |
| u0 | delay | fall | late_sigma | 7.73 ± 0.83 | 8.21 | +0.49 | +6.3 | pass |
| u0 | delay | fall | skewness | 0.133 ± 0.194 | 0.183 | | | |
| u0 | slew | rise | std_dev | 3.05 ± 0.15 | 3.11 | +0.06 | +1.9 | pass |
| u0 | slew | rise | mean_shift | 0.24 ± 0.22 | 0.25 | +0.01 | +4.5 | pass |
| u0 | slew | rise | early_sigma | 2.93 ± 0.27 | 2.99 | +0.06 | +2.0 | pass |
| u0 | slew | rise | late_sigma | 3.17 ± 0.29 | 3.23 | +0.06 | +1.8 | pass |
| u0 | slew | rise | skewness | 0.032 ± 0.164 | -0.022 | | | |
| u0 | slew | fall | std_dev | 2.35 ± 0.11 | 2.70 | +0.35 | +14.9 | pass |
| u0 | slew | fall | mean_shift | -0.13 ± 0.17 | -0.10 | +0.03 | +22.4 | pass |
| u0 | slew | fall | early_sigma | 2.17 ± 0.14 | 2.47 | +0.30 | +13.9 | pass |
| u0 | slew | fall | late_sigma | 2.53 ± 0.19 | 2.92 | +0.40 | +15.8 | pass |
| u0 | slew | fall | skewness | 0.212 ± 0.125 | 0.359 | | | |
| u1 | delay | rise | std_dev | 9.04 ± 0.40 | 9.20 | +0.16 | +1.8 | pass |
| u1 | delay | rise | mean_shift | 1.06 ± 0.64 | 1.03 | -0.03 | -2.7 | pass |
| u1 | delay | rise | early_sigma | 7.54 ± 0.55 | 7.69 | +0.14 | +1.9 | pass |
| u1 | delay | rise | late_sigma | 10.55 ± 0.70 | 10.73 | +0.18 | +1.7 | pass |
| u1 | delay | rise | skewness | 0.287 ± 0.125 | 0.285 | | | |
| u1 | delay | fall | std_dev | 7.70 ± 0.42 | 7.90 | +0.20 | +2.6 | pass |
| u1 | delay | fall | mean_shift | 0.29 ± 0.54 | 0.29 | +0.00 | +0.3 | pass |
| u1 | delay | fall | early_sigma | 6.64 ± 0.76 | 6.86 | +0.23 | +3.4 | pass |
| u1 | delay | fall | late_sigma | 8.78 ± 1.06 | 8.95 | +0.17 | +1.9 | pass |
| u1 | delay | fall | skewness | 0.286 ± 0.223 | 0.268 | | | |
| u1 | slew | rise | std_dev | 0.53 ± 0.02 | 0.53 | +0.01 | +1.0 | pass |
| u1 | slew | rise | mean_shift | 0.03 ± 0.04 | 0.04 | +0.01 | +30.4 | pass |
| u1 | slew | rise | early_sigma | 0.48 ± 0.04 | 0.49 | +0.01 | +2.4 | pass |
| u1 | slew | rise | late_sigma | 0.58 ± 0.04 | 0.58 | -0.00 | -0.1 | pass |
| u1 | slew | rise | skewness | 0.180 ± 0.121 | 0.149 | | | |
| u1 | slew | fall | std_dev | 0.57 ± 0.03 | 0.57 | +0.00 | +0.4 | pass |
| u1 | slew | fall | mean_shift | -0.05 ± 0.04 | -0.04 | +0.01 | +24.4 | pass |
| u1 | slew | fall | early_sigma | 0.50 ± 0.03 | 0.50 | +0.00 | +0.4 | pass |
| u1 | slew | fall | late_sigma | 0.64 ± 0.05 | 0.65 | +0.00 | +0.4 | pass |
| u1 | slew | fall | skewness | 0.361 ± 0.132 | 0.341 | | | |
| u2 | delay | rise | std_dev | 23.09 ± 1.19 | 23.92 | +0.83 | +3.6 | pass |
| u2 | delay | rise | mean_shift | 2.34 ± 1.63 | 2.50 | +0.16 | +6.7 | pass |
| u2 | delay | rise | early_sigma | 17.56 ± 1.60 | 18.40 | +0.84 | +4.8 | pass |
| u2 | delay | rise | late_sigma | 28.77 ± 2.28 | 29.59 | +0.82 | +2.8 | pass |
| u2 | delay | rise | skewness | 0.474 ± 0.146 | 0.357 | | | |
| u2 | delay | fall | std_dev | 23.40 ± 1.29 | 23.21 | -0.19 | -0.8 | pass |
| u2 | delay | fall | mean_shift | 1.61 ± 1.65 | 1.75 | +0.14 | +8.6 | pass |
| u2 | delay | fall | early_sigma | 18.97 ± 1.96 | 18.45 | -0.52 | -2.8 | pass |
| u2 | delay | fall | late_sigma | 27.93 ± 2.80 | 28.10 | +0.17 | +0.6 | pass |
| u2 | delay | fall | skewness | 0.381 ± 0.181 | 0.316 | | | |
| u2 | slew | rise | std_dev | 0.58 ± 0.03 | 0.61 | +0.03 | +5.1 | pass |
| u2 | slew | rise | mean_shift | 0.05 ± 0.04 | 0.06 | +0.01 | +18.6 | pass |
| u2 | slew | rise | early_sigma | 0.54 ± 0.05 | 0.57 | +0.03 | +6.0 | pass |
| u2 | slew | rise | late_sigma | 0.61 ± 0.04 | 0.64 | +0.03 | +4.3 | pass |
| u2 | slew | rise | skewness | 0.075 ± 0.127 | 0.065 | | | |
| u2 | slew | fall | std_dev | 0.66 ± 0.03 | 0.64 | -0.01 | -2.0 | pass |
| u2 | slew | fall | mean_shift | -0.02 ± 0.05 | -0.02 | -0.00 | -9.3 | pass |
| u2 | slew | fall | early_sigma | 0.54 ± 0.03 | 0.55 | +0.01 | +1.8 | pass |
| u2 | slew | fall | late_sigma | 0.78 ± 0.06 | 0.75 | -0.04 | -4.7 | pass |
| u2 | slew | fall | skewness | 0.442 ± 0.136 | 0.366 | | | |
| u3 | delay | rise | std_dev | 50.58 ± 2.63 | 51.63 | +1.05 | +2.1 | pass |
| u3 | delay | rise | mean_shift | 5.49 ± 3.58 | 5.59 | +0.09 | +1.7 | pass |
| u3 | delay | rise | early_sigma | 39.05 ± 3.81 | 40.13 | +1.08 | +2.8 | pass |
| u3 | delay | rise | late_sigma | 62.38 ± 4.89 | 63.44 | +1.06 | +1.7 | pass |
| u3 | delay | rise | skewness | 0.440 ± 0.150 | 0.327 | | | |
| u3 | delay | fall | std_dev | 50.71 ± 2.79 | 50.99 | +0.29 | +0.6 | pass |
| u3 | delay | fall | mean_shift | 4.12 ± 3.59 | 4.13 | +0.01 | +0.1 | pass |
| u3 | delay | fall | early_sigma | 41.25 ± 4.41 | 41.15 | -0.10 | -0.2 | pass |
| u3 | delay | fall | late_sigma | 60.35 ± 5.84 | 61.08 | +0.72 | +1.2 | pass |
| u3 | delay | fall | skewness | 0.364 ± 0.179 | 0.288 | | | |
| u3 | slew | rise | std_dev | 9.54 ± 0.48 | 9.56 | +0.03 | +0.3 | pass |
| u3 | slew | rise | mean_shift | 0.78 ± 0.67 | 0.76 | -0.03 | -3.2 | pass |
| u3 | slew | rise | early_sigma | 9.11 ± 0.84 | 9.15 | +0.04 | +0.4 | pass |
| u3 | slew | rise | late_sigma | 9.97 ± 0.90 | 9.98 | +0.01 | +0.1 | pass |
| u3 | slew | rise | skewness | 0.040 ± 0.163 | 0.007 | | | |
| u3 | slew | fall | std_dev | 7.78 ± 0.35 | 7.95 | +0.17 | +2.2 | pass |
| u3 | slew | fall | mean_shift | -0.39 ± 0.55 | -0.34 | +0.05 | +13.9 | pass |
| u3 | slew | fall | early_sigma | 7.33 ± 0.47 | 7.45 | +0.12 | +1.6 | pass |
| u3 | slew | fall | late_sigma | 8.23 ± 0.66 | 8.45 | +0.23 | +2.8 | pass |
| u3 | slew | fall | skewness | 0.167 ± 0.129 | 0.269 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00515068, 0.0332798, 0.053059, 0.127232, 0.54658 pF) and 76 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | linear, spline, linear axes | -0.20 at xb6 | +0.21 at g20 | -0.052 at xb6 | 0.110 at g66 | pass |
| clk_q | delay | fall | none, spline, linear axes | -0.35 at xb6 | +0.34 at xbb | +0.063 at xa6 | 0.140 at g60 | pass |
| clk_q | slew | rise | linear, bilinear, linear axes | -0.12 at xbb | -0.05 at xbb | -0.071 at xb2 | 0.029 at g46 | pass |
| clk_q | slew | fall | none, smooth, linear axes | +0.12 at xbb | -0.20 at x4b | +0.083 at xb4 | 0.083 at g66 | pass |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 2 of 4 | 1.55 |
| linear | bilinear | log | 0 of 4 | 19.14 |
| linear | smooth | linear | 2 of 4 | 4.33 |
| linear | smooth | log | 0 of 4 | 16.72 |
| linear | spline | linear | 4 of 4 | 0.90 |
| linear | spline | log | 0 of 4 | 7.39 |
| none | bilinear | linear | 2 of 4 | 1.54 |
| none | bilinear | log | 0 of 4 | 19.09 |
| none | smooth | linear | 2 of 4 | 4.42 |
| none | smooth | log | 0 of 4 | 16.67 |
| none | spline | linear | 4 of 4 | 0.93 |
| none | spline | log | 0 of 4 | 7.37 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| clk_q | delay | rise | 36 | 36 | 0.855 at g66 | x28.delvto x17.delvto |
| clk_q | delay | fall | 36 | 36 | 1.082 at g60 | x28.delvto x24.delvto |
| clk_q | slew | rise | 36 | 36 | 0.222 at g46 | x0.delvto x18.delvto |
| clk_q | slew | fall | 36 | 36 | 0.639 at g66 | x19.delvto x16.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g03 | mean_shift | 0.97 ± 0.59 | 0.81 | 0.59 | -0.161 | 1.00 | pass |
| clk_q | delay | rise | g03 | std_dev | 8.37 ± 0.36 | 8.35 | 9.04 | -0.023 | 1.00 | pass |
| clk_q | delay | rise | g03 | skewness | 0.190 ± 0.116 | 0.134 | 0.083 | -0.0556 | 0.400 | pass |
| clk_q | delay | rise | g30 | mean_shift | 1.08 ± 0.69 | 0.98 | 0.46 | -0.095 | 1.00 | pass |
| clk_q | delay | rise | g30 | std_dev | 9.80 ± 0.45 | 9.91 | 11.11 | +0.108 | 1.00 | pass |
| clk_q | delay | rise | g30 | skewness | 0.330 ± 0.131 | 0.307 | 0.054 | -0.0227 | 0.400 | pass |
| clk_q | delay | rise | g33 | mean_shift | 1.11 ± 0.71 | 1.01 | 0.49 | -0.100 | 1.00 | pass |
| clk_q | delay | rise | g33 | std_dev | 10.04 ± 0.45 | 10.18 | 11.37 | +0.136 | 1.00 | pass |
| clk_q | delay | rise | g33 | skewness | 0.295 ± 0.130 | 0.269 | 0.053 | -0.0257 | 0.400 | pass |
| clk_q | delay | rise | g36 | mean_shift | 2.08 ± 1.19 | 1.93 | 0.59 | -0.159 | 1.00 | pass |
| clk_q | delay | rise | g36 | std_dev | 16.89 ± 0.87 | 16.93 | 16.65 | +0.034 | 1.00 | pass |
| clk_q | delay | rise | g36 | skewness | -0.103 ± 0.153 | -0.157 | 0.009 | -0.0540 | 0.400 | pass |
| clk_q | delay | rise | g63 | mean_shift | 7.43 ± 5.15 | 7.30 | 1.50 | -0.137 | 1.00 | pass |
| clk_q | delay | rise | g63 | std_dev | 72.89 ± 3.94 | 73.03 | 77.37 | +0.143 | 1.00 | pass |
| clk_q | delay | rise | g63 | skewness | 0.518 ± 0.156 | 0.517 | 0.082 | -0.0014 | 0.400 | pass |
| clk_q | delay | rise | u0 | mean_shift | 1.11 ± 0.63 | 0.93 | 0.61 | -0.181 | 1.00 | pass |
| clk_q | delay | rise | u0 | std_dev | 8.93 ± 0.38 | 8.88 | 9.41 | -0.047 | 1.00 | pass |
| clk_q | delay | rise | u0 | skewness | 0.069 ± 0.117 | 0.023 | 0.083 | -0.0456 | 0.400 | pass |
| clk_q | delay | rise | u1 | mean_shift | 1.06 ± 0.64 | 0.90 | 0.53 | -0.154 | 1.00 | pass |
| clk_q | delay | rise | u1 | std_dev | 9.04 ± 0.40 | 9.02 | 10.01 | -0.015 | 1.00 | pass |
| clk_q | delay | rise | u1 | skewness | 0.287 ± 0.125 | 0.255 | 0.083 | -0.0325 | 0.400 | pass |
| clk_q | delay | rise | u2 | mean_shift | 2.34 ± 1.63 | 2.23 | 0.49 | -0.109 | 1.00 | pass |
| clk_q | delay | rise | u2 | std_dev | 23.09 ± 1.19 | 23.10 | 25.39 | +0.004 | 1.00 | pass |
| clk_q | delay | rise | u2 | skewness | 0.474 ± 0.146 | 0.473 | 0.032 | -0.0010 | 0.400 | pass |
| clk_q | delay | rise | u3 | mean_shift | 5.49 ± 3.58 | 5.75 | 1.37 | +0.253 | 1.00 | pass |
| clk_q | delay | rise | u3 | std_dev | 50.58 ± 2.63 | 50.47 | 53.16 | -0.101 | 1.00 | pass |
| clk_q | delay | rise | u3 | skewness | 0.440 ± 0.150 | 0.465 | 0.085 | +0.0244 | 0.400 | pass |
| clk_q | delay | fall | g03 | mean_shift | 0.17 ± 0.46 | 0.11 | 0.45 | -0.057 | 1.00 | pass |
| clk_q | delay | fall | g03 | std_dev | 6.51 ± 0.34 | 6.57 | 6.81 | +0.058 | 1.00 | pass |
| clk_q | delay | fall | g03 | skewness | 0.212 ± 0.219 | 0.190 | 0.148 | -0.0223 | 0.400 | pass |
| clk_q | delay | fall | g30 | mean_shift | 0.35 ± 0.62 | 0.36 | 0.33 | +0.014 | 1.00 | pass |
| clk_q | delay | fall | g30 | std_dev | 8.82 ± 0.48 | 9.05 | 9.49 | +0.231 | 1.00 | pass |
| clk_q | delay | fall | g30 | skewness | 0.286 ± 0.217 | 0.276 | 0.111 | -0.0097 | 0.400 | pass |
| clk_q | delay | fall | g33 | mean_shift | 0.31 ± 0.63 | 0.29 | 0.34 | -0.020 | 1.00 | pass |
| clk_q | delay | fall | g33 | std_dev | 8.98 ± 0.49 | 9.26 | 9.68 | +0.287 | 1.00 | pass |
| clk_q | delay | fall | g33 | skewness | 0.258 ± 0.217 | 0.253 | 0.106 | -0.0054 | 0.400 | pass |
| clk_q | delay | fall | g36 | mean_shift | -0.14 ± 1.05 | -0.08 | 0.70 | +0.054 | 1.00 | pass |
| clk_q | delay | fall | g36 | std_dev | 14.84 ± 0.62 | 15.09 | 14.53 | +0.258 | 1.00 | pass |
| clk_q | delay | fall | g36 | skewness | -0.084 ± 0.125 | -0.074 | 0.081 | +0.0108 | 0.400 | pass |
| clk_q | delay | fall | g63 | mean_shift | 6.70 ± 5.18 | 6.73 | 1.51 | +0.030 | 1.00 | pass |
| clk_q | delay | fall | g63 | std_dev | 73.29 ± 4.06 | 73.62 | 76.49 | +0.330 | 1.00 | pass |
| clk_q | delay | fall | g63 | skewness | 0.475 ± 0.171 | 0.481 | 0.102 | +0.0064 | 0.400 | pass |
| clk_q | delay | fall | u0 | mean_shift | 0.10 ± 0.51 | 0.06 | 0.53 | -0.038 | 1.00 | pass |
| clk_q | delay | fall | u0 | std_dev | 7.26 ± 0.36 | 7.33 | 7.49 | +0.069 | 1.00 | pass |
| clk_q | delay | fall | u0 | skewness | 0.133 ± 0.194 | 0.120 | 0.124 | -0.0124 | 0.400 | pass |
| clk_q | delay | fall | u1 | mean_shift | 0.29 ± 0.54 | 0.26 | 0.38 | -0.025 | 1.00 | pass |
| clk_q | delay | fall | u1 | std_dev | 7.70 ± 0.42 | 7.82 | 8.16 | +0.117 | 1.00 | pass |
| clk_q | delay | fall | u1 | skewness | 0.286 ± 0.223 | 0.261 | 0.143 | -0.0248 | 0.400 | pass |
| clk_q | delay | fall | u2 | mean_shift | 1.61 ± 1.65 | 1.60 | 0.37 | -0.012 | 1.00 | pass |
| clk_q | delay | fall | u2 | std_dev | 23.40 ± 1.29 | 23.54 | 24.65 | +0.140 | 1.00 | pass |
| clk_q | delay | fall | u2 | skewness | 0.381 ± 0.181 | 0.381 | 0.056 | -0.0003 | 0.400 | pass |
| clk_q | delay | fall | u3 | mean_shift | 4.12 ± 3.59 | 3.45 | 0.59 | -0.676 | 1.00 | pass |
| clk_q | delay | fall | u3 | std_dev | 50.71 ± 2.79 | 50.83 | 52.68 | +0.126 | 1.00 | pass |
| clk_q | delay | fall | u3 | skewness | 0.364 ± 0.179 | 0.353 | 0.069 | -0.0116 | 0.400 | pass |
| clk_q | slew | rise | g03 | mean_shift | 0.06 ± 0.05 | 0.06 | 0.03 | -0.004 | 1.00 | pass |
| clk_q | slew | rise | g03 | std_dev | 0.69 ± 0.03 | 0.70 | 0.67 | +0.008 | 1.00 | pass |
| clk_q | slew | rise | g03 | skewness | -0.033 ± 0.150 | -0.084 | 0.055 | -0.0512 | 0.400 | pass |
| clk_q | slew | rise | g30 | mean_shift | 0.03 ± 0.04 | 0.03 | 0.04 | -0.006 | 1.00 | pass |
| clk_q | slew | rise | g30 | std_dev | 0.50 ± 0.02 | 0.51 | 0.51 | +0.006 | 1.00 | pass |
| clk_q | slew | rise | g30 | skewness | 0.180 ± 0.125 | 0.114 | 0.164 | -0.0663 | 0.400 | pass |
| clk_q | slew | rise | g33 | mean_shift | 0.09 ± 0.05 | 0.06 | 0.03 | -0.030 | 1.00 | pass |
| clk_q | slew | rise | g33 | std_dev | 0.69 ± 0.03 | 0.70 | 0.67 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | g33 | skewness | -0.031 ± 0.150 | -0.085 | 0.054 | -0.0538 | 0.400 | pass |
| clk_q | slew | rise | g36 | mean_shift | 1.33 ± 1.20 | 1.27 | 0.18 | -0.063 | 1.00 | pass |
| clk_q | slew | rise | g36 | std_dev | 16.99 ± 0.85 | 16.96 | 16.20 | -0.033 | 1.00 | pass |
| clk_q | slew | rise | g36 | skewness | 0.041 ± 0.163 | -0.028 | 0.025 | -0.0686 | 0.400 | pass |
| clk_q | slew | rise | g63 | mean_shift | 0.08 ± 0.05 | 0.05 | 0.03 | -0.033 | 1.00 | pass |
| clk_q | slew | rise | g63 | std_dev | 0.69 ± 0.03 | 0.70 | 0.66 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | g63 | skewness | -0.036 ± 0.150 | -0.087 | 0.053 | -0.0510 | 0.400 | pass |
| clk_q | slew | rise | u0 | mean_shift | 0.24 ± 0.22 | 0.23 | 0.04 | -0.012 | 1.00 | pass |
| clk_q | slew | rise | u0 | std_dev | 3.05 ± 0.15 | 3.04 | 2.90 | -0.011 | 1.00 | pass |
| clk_q | slew | rise | u0 | skewness | 0.032 ± 0.164 | -0.041 | 0.025 | -0.0724 | 0.400 | pass |
| clk_q | slew | rise | u1 | mean_shift | 0.03 ± 0.04 | 0.04 | 0.04 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | u1 | std_dev | 0.53 ± 0.02 | 0.52 | 0.52 | -0.003 | 1.00 | pass |
| clk_q | slew | rise | u1 | skewness | 0.180 ± 0.121 | 0.124 | 0.180 | -0.0559 | 0.400 | pass |
| clk_q | slew | rise | u2 | mean_shift | 0.05 ± 0.04 | 0.05 | 0.04 | -0.005 | 1.00 | pass |
| clk_q | slew | rise | u2 | std_dev | 0.58 ± 0.03 | 0.58 | 0.56 | +0.004 | 1.00 | pass |
| clk_q | slew | rise | u2 | skewness | 0.075 ± 0.127 | 0.029 | 0.128 | -0.0460 | 0.400 | pass |
| clk_q | slew | rise | u3 | mean_shift | 0.78 ± 0.67 | 0.71 | 0.10 | -0.073 | 1.00 | pass |
| clk_q | slew | rise | u3 | std_dev | 9.54 ± 0.48 | 9.52 | 9.09 | -0.017 | 1.00 | pass |
| clk_q | slew | rise | u3 | skewness | 0.040 ± 0.163 | -0.028 | 0.025 | -0.0687 | 0.400 | pass |
| clk_q | slew | fall | g03 | mean_shift | -0.01 ± 0.05 | -0.06 | 0.05 | -0.050 | 1.00 | pass |
| clk_q | slew | fall | g03 | std_dev | 0.73 ± 0.03 | 0.70 | 0.64 | -0.029 | 1.00 | pass |
| clk_q | slew | fall | g03 | skewness | 0.393 ± 0.135 | 0.252 | 0.161 | -0.1407 | 0.400 | pass |
| clk_q | slew | fall | g30 | mean_shift | -0.05 ± 0.04 | -0.05 | 0.04 | -0.008 | 1.00 | pass |
| clk_q | slew | fall | g30 | std_dev | 0.54 ± 0.03 | 0.56 | 0.53 | +0.019 | 1.00 | pass |
| clk_q | slew | fall | g30 | skewness | 0.333 ± 0.152 | 0.522 | 0.319 | +0.1895 | 0.400 | pass |
| clk_q | slew | fall | g33 | mean_shift | 0.01 ± 0.05 | -0.06 | 0.05 | -0.075 | 1.00 | pass |
| clk_q | slew | fall | g33 | std_dev | 0.73 ± 0.03 | 0.70 | 0.64 | -0.028 | 1.00 | pass |
| clk_q | slew | fall | g33 | skewness | 0.399 ± 0.137 | 0.253 | 0.154 | -0.1462 | 0.400 | pass |
| clk_q | slew | fall | g36 | mean_shift | -0.61 ± 0.99 | -0.62 | 0.26 | -0.013 | 1.00 | pass |
| clk_q | slew | fall | g36 | std_dev | 13.99 ± 0.64 | 13.93 | 12.72 | -0.055 | 1.00 | pass |
| clk_q | slew | fall | g36 | skewness | 0.164 ± 0.130 | 0.067 | -0.007 | -0.0976 | 0.400 | pass |
| clk_q | slew | fall | g63 | mean_shift | -0.01 ± 0.05 | -0.09 | 0.02 | -0.088 | 1.00 | pass |
| clk_q | slew | fall | g63 | std_dev | 0.73 ± 0.03 | 0.70 | 0.64 | -0.030 | 1.00 | pass |
| clk_q | slew | fall | g63 | skewness | 0.390 ± 0.137 | 0.265 | 0.145 | -0.1251 | 0.400 | pass |
| clk_q | slew | fall | u0 | mean_shift | -0.13 ± 0.17 | -0.13 | 0.09 | -0.002 | 1.00 | pass |
| clk_q | slew | fall | u0 | std_dev | 2.35 ± 0.11 | 2.34 | 2.13 | -0.008 | 1.00 | pass |
| clk_q | slew | fall | u0 | skewness | 0.212 ± 0.125 | 0.122 | 0.003 | -0.0903 | 0.400 | pass |
| clk_q | slew | fall | u1 | mean_shift | -0.05 ± 0.04 | -0.05 | 0.04 | -0.001 | 1.00 | pass |
| clk_q | slew | fall | u1 | std_dev | 0.57 ± 0.03 | 0.57 | 0.54 | +0.001 | 1.00 | pass |
| clk_q | slew | fall | u1 | skewness | 0.361 ± 0.132 | 0.481 | 0.308 | +0.1195 | 0.400 | pass |
| clk_q | slew | fall | u2 | mean_shift | -0.02 ± 0.05 | -0.06 | 0.04 | -0.046 | 1.00 | pass |
| clk_q | slew | fall | u2 | std_dev | 0.66 ± 0.03 | 0.61 | 0.57 | -0.043 | 1.00 | pass |
| clk_q | slew | fall | u2 | skewness | 0.442 ± 0.136 | 0.371 | 0.219 | -0.0702 | 0.400 | pass |
| clk_q | slew | fall | u3 | mean_shift | -0.39 ± 0.55 | -0.35 | 0.18 | +0.043 | 1.00 | pass |
| clk_q | slew | fall | u3 | std_dev | 7.78 ± 0.35 | 7.43 | 6.79 | -0.342 | 1.00 | pass |
| clk_q | slew | fall | u3 | skewness | 0.167 ± 0.129 | 0.082 | -0.008 | -0.0854 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | fall | g00 | skewness | 0.180 | 0.162 | -0.0175 | 0.100 | pass |
| clk_q | delay | rise | g30 | skewness | 0.071 | 0.054 | -0.0163 | 0.100 | pass |
| clk_q | slew | fall | g05 | skewness | 0.022 | 0.002 | -0.0202 | 0.100 | pass |
| clk_q | slew | rise | g04 | skewness | 0.006 | 0.026 | +0.0196 | 0.100 | pass |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002037 | 0.002037 |
| D | 0.001694 | 0.001692 |
