# sky130_fd_sc_hd__dfrtp_1 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- single state: D carries the data, RESET_B high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 299.95 | 300.56 | 0.62 | 11.93 | 0.200 | 10.67 | 13.20 |
| clk_q | delay | rise | g03 | 0.01 | 0.00935082 | 376.92 | 377.59 | 0.67 | 12.58 | 0.223 | 11.12 | 14.05 |
| clk_q | delay | rise | g05 | 0.01 | 0.0658824 | 796.38 | 797.04 | 0.66 | 16.93 | 0.183 | 15.35 | 18.54 |
| clk_q | delay | rise | g06 | 0.01 | 0.174876 | 1599.00 | 1599.59 | 0.59 | 32.69 | 0.129 | 30.63 | 34.76 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 341.26 | 341.50 | 0.24 | 13.13 | 0.133 | 12.27 | 13.98 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00935082 | 418.17 | 418.47 | 0.30 | 13.72 | 0.153 | 12.70 | 14.76 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0658824 | 837.53 | 837.84 | 0.30 | 17.83 | 0.149 | 16.56 | 19.12 |
| clk_q | delay | rise | g36 | 0.122474 | 0.174876 | 1640.12 | 1640.37 | 0.24 | 33.19 | 0.127 | 31.24 | 35.15 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 450.97 | 448.95 | -2.02 | 33.42 | -0.054 | 34.89 | 31.95 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00935082 | 527.86 | 525.89 | -1.97 | 33.68 | -0.040 | 34.94 | 32.42 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0658824 | 947.60 | 945.62 | -1.98 | 35.64 | 0.008 | 36.17 | 35.11 |
| clk_q | delay | rise | g56 | 0.650743 | 0.174876 | 1750.14 | 1748.11 | -2.04 | 45.48 | 0.087 | 44.41 | 46.56 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 523.78 | 518.94 | -4.84 | 69.69 | -0.076 | 73.66 | 65.73 |
| clk_q | delay | rise | g63 | 1.5 | 0.00935082 | 600.71 | 595.92 | -4.79 | 69.83 | -0.068 | 73.55 | 66.12 |
| clk_q | delay | rise | g65 | 1.5 | 0.0658824 | 1020.33 | 1015.56 | -4.77 | 70.89 | -0.041 | 73.76 | 68.02 |
| clk_q | delay | rise | g66 | 1.5 | 0.174876 | 1822.89 | 1818.04 | -4.85 | 76.47 | 0.017 | 77.52 | 75.42 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 347.08 | 346.77 | -0.31 | 8.31 | -0.013 | 8.46 | 8.16 |
| clk_q | delay | fall | g03 | 0.01 | 0.00935082 | 403.24 | 402.75 | -0.49 | 9.18 | 0.000 | 9.34 | 9.01 |
| clk_q | delay | fall | g05 | 0.01 | 0.0658824 | 600.95 | 600.50 | -0.45 | 14.64 | 0.043 | 14.51 | 14.77 |
| clk_q | delay | fall | g06 | 0.01 | 0.174876 | 951.36 | 951.03 | -0.32 | 28.87 | 0.168 | 26.84 | 30.93 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 387.86 | 387.17 | -0.68 | 10.65 | -0.080 | 11.26 | 10.05 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00935082 | 443.73 | 442.86 | -0.87 | 11.35 | -0.068 | 11.99 | 10.72 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0658824 | 641.46 | 640.65 | -0.81 | 16.28 | -0.015 | 16.66 | 15.91 |
| clk_q | delay | fall | g36 | 0.122474 | 0.174876 | 991.86 | 991.18 | -0.68 | 29.93 | 0.132 | 28.41 | 31.47 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 493.43 | 490.57 | -2.86 | 33.99 | -0.145 | 37.14 | 30.86 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00935082 | 549.35 | 546.29 | -3.06 | 34.41 | -0.142 | 37.60 | 31.23 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0658824 | 747.73 | 744.80 | -2.93 | 36.97 | -0.161 | 40.60 | 33.36 |
| clk_q | delay | fall | g56 | 0.650743 | 0.174876 | 1098.10 | 1095.29 | -2.81 | 45.68 | -0.111 | 48.88 | 42.49 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 561.82 | 556.22 | -5.59 | 70.71 | -0.127 | 76.57 | 64.89 |
| clk_q | delay | fall | g63 | 1.5 | 0.00935082 | 617.74 | 611.96 | -5.78 | 71.04 | -0.125 | 76.94 | 65.17 |
| clk_q | delay | fall | g65 | 1.5 | 0.0658824 | 815.91 | 810.43 | -5.48 | 72.79 | -0.145 | 79.33 | 66.28 |
| clk_q | delay | fall | g66 | 1.5 | 0.174876 | 1166.29 | 1160.92 | -5.38 | 78.42 | -0.163 | 85.91 | 70.99 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 32.41 | 32.48 | 0.07 | 0.83 | 0.502 | 0.63 | 1.04 |
| clk_q | slew | rise | g03 | 0.01 | 0.00935082 | 119.04 | 119.09 | 0.05 | 2.41 | 0.074 | 2.31 | 2.51 |
| clk_q | slew | rise | g05 | 0.01 | 0.0658824 | 707.50 | 707.46 | -0.04 | 15.70 | 0.096 | 15.05 | 16.35 |
| clk_q | slew | rise | g06 | 0.01 | 0.174876 | 1850.56 | 1850.44 | -0.12 | 41.18 | 0.096 | 39.46 | 42.91 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 32.42 | 32.49 | 0.07 | 0.83 | 0.498 | 0.63 | 1.04 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00935082 | 119.11 | 119.15 | 0.04 | 2.41 | 0.075 | 2.31 | 2.50 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0658824 | 707.53 | 707.49 | -0.05 | 15.70 | 0.096 | 15.05 | 16.35 |
| clk_q | slew | rise | g36 | 0.122474 | 0.174876 | 1850.56 | 1850.44 | -0.12 | 41.18 | 0.096 | 39.46 | 42.91 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 32.46 | 32.52 | 0.07 | 0.83 | 0.502 | 0.63 | 1.04 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00935082 | 119.12 | 119.16 | 0.04 | 2.41 | 0.072 | 2.32 | 2.50 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0658824 | 707.61 | 707.55 | -0.06 | 15.70 | 0.095 | 15.05 | 16.34 |
| clk_q | slew | rise | g56 | 0.650743 | 0.174876 | 1850.57 | 1850.48 | -0.09 | 41.18 | 0.096 | 39.46 | 42.92 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 32.52 | 32.58 | 0.07 | 0.83 | 0.507 | 0.62 | 1.04 |
| clk_q | slew | rise | g63 | 1.5 | 0.00935082 | 119.15 | 119.20 | 0.05 | 2.41 | 0.071 | 2.31 | 2.50 |
| clk_q | slew | rise | g65 | 1.5 | 0.0658824 | 707.54 | 707.55 | 0.01 | 15.69 | 0.096 | 15.02 | 16.37 |
| clk_q | slew | rise | g66 | 1.5 | 0.174876 | 1850.60 | 1850.47 | -0.12 | 41.18 | 0.096 | 39.46 | 42.90 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 30.07 | 29.71 | -0.37 | 0.73 | 0.238 | 0.77 | 0.68 |
| clk_q | slew | fall | g03 | 0.01 | 0.00935082 | 69.74 | 69.62 | -0.12 | 1.70 | 0.172 | 1.61 | 1.79 |
| clk_q | slew | fall | g05 | 0.01 | 0.0658824 | 292.89 | 292.96 | 0.07 | 12.39 | 0.306 | 10.71 | 14.11 |
| clk_q | slew | fall | g06 | 0.01 | 0.174876 | 748.65 | 748.88 | 0.22 | 33.56 | 0.303 | 29.03 | 38.18 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 30.20 | 29.82 | -0.39 | 0.73 | 0.170 | 0.81 | 0.66 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00935082 | 69.82 | 69.72 | -0.11 | 1.68 | 0.181 | 1.58 | 1.78 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0658824 | 293.00 | 293.05 | 0.05 | 12.39 | 0.306 | 10.71 | 14.10 |
| clk_q | slew | fall | g36 | 0.122474 | 0.174876 | 748.68 | 748.90 | 0.22 | 33.56 | 0.303 | 29.03 | 38.17 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 30.10 | 29.77 | -0.34 | 0.72 | 0.238 | 0.76 | 0.68 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00935082 | 69.86 | 69.74 | -0.12 | 1.69 | 0.174 | 1.60 | 1.79 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0658824 | 293.32 | 293.30 | -0.02 | 12.37 | 0.310 | 10.70 | 14.08 |
| clk_q | slew | fall | g56 | 0.650743 | 0.174876 | 748.76 | 748.97 | 0.21 | 33.55 | 0.303 | 29.03 | 38.16 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 30.11 | 29.78 | -0.33 | 0.72 | 0.236 | 0.75 | 0.69 |
| clk_q | slew | fall | g63 | 1.5 | 0.00935082 | 69.87 | 69.75 | -0.12 | 1.69 | 0.178 | 1.60 | 1.78 |
| clk_q | slew | fall | g65 | 1.5 | 0.0658824 | 293.30 | 293.29 | -0.01 | 12.36 | 0.305 | 10.71 | 14.05 |
| clk_q | slew | fall | g66 | 1.5 | 0.174876 | 748.77 | 748.98 | 0.21 | 33.56 | 0.302 | 29.03 | 38.17 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.0404379 | delay | rise | 610.53 | 610.29 | -0.24 | -0.04 | pass |
| u0 | 0.0151824 | 0.0404379 | delay | fall | 519.61 | 518.10 | -1.51 | -0.29 | pass |
| u0 | 0.0151824 | 0.0404379 | slew | rise | 440.92 | 441.27 | +0.35 | +0.08 | pass |
| u0 | 0.0151824 | 0.0404379 | slew | fall | 190.24 | 191.50 | +1.26 | +0.66 | pass |
| u1 | 0.0806684 | 0.0021623 | delay | rise | 343.61 | 343.06 | -0.54 | -0.16 | pass |
| u1 | 0.0806684 | 0.0021623 | delay | fall | 388.03 | 387.30 | -0.74 | -0.19 | pass |
| u1 | 0.0806684 | 0.0021623 | slew | rise | 48.87 | 48.81 | -0.06 | -0.12 | pass |
| u1 | 0.0806684 | 0.0021623 | slew | fall | 39.43 | 39.09 | -0.34 | -0.86 | pass |
| u2 | 0.428616 | 0.0057394 | delay | rise | 465.90 | 460.62 | -5.28 | -1.13 | pass |
| u2 | 0.428616 | 0.0057394 | delay | fall | 499.10 | 493.40 | -5.70 | -1.14 | pass |
| u2 | 0.428616 | 0.0057394 | slew | rise | 83.40 | 83.70 | +0.30 | +0.35 | pass |
| u2 | 0.428616 | 0.0057394 | slew | fall | 55.21 | 54.87 | -0.34 | -0.61 | pass |
| u3 | 0.987985 | 0.107337 | delay | rise | 1289.25 | 1281.72 | -7.53 | -0.58 | pass |
| u3 | 0.987985 | 0.107337 | delay | fall | 915.56 | 908.07 | -7.49 | -0.82 | pass |
| u3 | 0.987985 | 0.107337 | slew | rise | 1142.23 | 1142.31 | +0.08 | +0.01 | pass |
| u3 | 0.987985 | 0.107337 | slew | fall | 464.98 | 466.54 | +1.56 | +0.34 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 14.38 | 15.02 | +0.64 | +4.4 | pass |
| u0 | delay | rise | mean_shift | 0.66 | 0.65 | -0.01 | -1.7 | pass |
| u0 | delay | rise | early_sigma | 12.84 | 13.51 | +0.67 | +5.2 | pass |
| u0 | delay | rise | late_sigma | 15.94 | 16.55 | +0.61 | +3.8 | pass |
| u0 | delay | rise | skewness | 0.209 | 0.198 | | | |
| u0 | delay | fall | std_dev | 11.95 | 12.27 | +0.31 | +2.6 | pass |
| u0 | delay | fall | mean_shift | -0.50 | -0.48 | +0.02 | +3.2 | pass |
| u0 | delay | fall | early_sigma | 12.09 | 12.29 | +0.20 | +1.7 | pass |
| u0 | delay | fall | late_sigma | 11.82 | 12.24 | +0.42 | +3.6 | pass |
| u0 | delay | fall | skewness | 0.007 | 0.021 | | | |
| u0 | slew | rise | std_dev | 9.74 | 9.72 | -0.02 | -0.2 | pass |
| u0 | slew | rise | mean_shift | -0.02 | -0.00 | +0.02 | +99.9 | pass |
| u0 | slew | rise | early_sigma | 9.34 | 9.31 | -0.02 | -0.2 | pass |
| u0 | slew | rise | late_sigma | 10.14 | 10.12 | -0.02 | -0.2 | pass |
| u0 | slew | rise | skewness | 0.094 | 0.086 | | | |
| u0 | slew | fall | std_dev | 7.36 | 7.58 | +0.22 | +2.9 | pass |
| u0 | slew | fall | mean_shift | 0.01 | -0.01 | -0.03 | -199.2 | pass |
| u0 | slew | fall | early_sigma | 6.39 | 6.61 | +0.23 | +3.5 | pass |
| u0 | slew | fall | late_sigma | 8.36 | 8.57 | +0.21 | +2.5 | pass |
| u0 | slew | fall | skewness | 0.301 | 0.246 | | | |
| u1 | delay | rise | std_dev | 12.77 | 12.80 | +0.02 | +0.2 | pass |
| u1 | delay | rise | mean_shift | 0.45 | 0.39 | -0.06 | -12.8 | pass |
| u1 | delay | rise | early_sigma | 11.67 | 11.76 | +0.09 | +0.8 | pass |
| u1 | delay | rise | late_sigma | 13.88 | 13.84 | -0.04 | -0.3 | pass |
| u1 | delay | rise | skewness | 0.169 | 0.162 | | | |
| u1 | delay | fall | std_dev | 9.77 | 9.93 | +0.16 | +1.6 | pass |
| u1 | delay | fall | mean_shift | -0.61 | -0.58 | +0.04 | +6.0 | pass |
| u1 | delay | fall | early_sigma | 10.14 | 10.37 | +0.23 | +2.3 | pass |
| u1 | delay | fall | late_sigma | 9.40 | 9.49 | +0.08 | +0.9 | pass |
| u1 | delay | fall | skewness | -0.038 | -0.053 | | | |
| u1 | slew | rise | std_dev | 1.02 | 1.13 | +0.11 | +10.5 | pass |
| u1 | slew | rise | mean_shift | 0.07 | 0.06 | -0.01 | -10.1 | pass |
| u1 | slew | rise | early_sigma | 0.86 | 0.95 | +0.09 | +10.6 | pass |
| u1 | slew | rise | late_sigma | 1.19 | 1.32 | +0.13 | +10.6 | pass |
| u1 | slew | rise | skewness | 0.319 | 0.420 | | | |
| u1 | slew | fall | std_dev | 0.81 | 0.91 | +0.10 | +11.9 | pass |
| u1 | slew | fall | mean_shift | -0.32 | -0.33 | -0.01 | -1.6 | pass |
| u1 | slew | fall | early_sigma | 0.89 | 0.94 | +0.06 | +6.2 | pass |
| u1 | slew | fall | late_sigma | 0.74 | 0.88 | +0.14 | +19.0 | pass |
| u1 | slew | fall | skewness | 0.089 | 0.192 | | | |
| u2 | delay | rise | std_dev | 24.22 | 25.13 | +0.91 | +3.7 | pass |
| u2 | delay | rise | mean_shift | -1.12 | -1.04 | +0.08 | +7.5 | pass |
| u2 | delay | rise | early_sigma | 24.75 | 25.50 | +0.75 | +3.0 | pass |
| u2 | delay | rise | late_sigma | 23.68 | 24.75 | +1.07 | +4.5 | pass |
| u2 | delay | rise | skewness | -0.015 | 0.034 | | | |
| u2 | delay | fall | std_dev | 24.26 | 24.49 | +0.23 | +1.0 | pass |
| u2 | delay | fall | mean_shift | -2.20 | -2.06 | +0.14 | +6.2 | pass |
| u2 | delay | fall | early_sigma | 26.54 | 26.60 | +0.06 | +0.2 | pass |
| u2 | delay | fall | late_sigma | 22.00 | 22.40 | +0.41 | +1.9 | pass |
| u2 | delay | fall | skewness | -0.143 | -0.114 | | | |
| u2 | slew | rise | std_dev | 1.62 | 1.76 | +0.14 | +8.7 | pass |
| u2 | slew | rise | mean_shift | 0.07 | 0.05 | -0.01 | -20.5 | pass |
| u2 | slew | rise | early_sigma | 1.53 | 1.63 | +0.10 | +6.3 | pass |
| u2 | slew | rise | late_sigma | 1.72 | 1.90 | +0.19 | +10.9 | pass |
| u2 | slew | rise | skewness | 0.099 | 0.247 | | | |
| u2 | slew | fall | std_dev | 1.18 | 1.30 | +0.12 | +9.8 | pass |
| u2 | slew | fall | mean_shift | -0.13 | -0.21 | -0.09 | -69.4 | pass |
| u2 | slew | fall | early_sigma | 1.17 | 1.26 | +0.09 | +8.1 | pass |
| u2 | slew | fall | late_sigma | 1.19 | 1.33 | +0.14 | +11.6 | pass |
| u2 | slew | fall | skewness | 0.104 | 0.190 | | | |
| u3 | delay | rise | std_dev | 51.82 | 52.74 | +0.92 | +1.8 | pass |
| u3 | delay | rise | mean_shift | -3.21 | -3.11 | +0.10 | +3.0 | pass |
| u3 | delay | rise | early_sigma | 52.68 | 53.56 | +0.88 | +1.7 | pass |
| u3 | delay | rise | late_sigma | 50.96 | 51.92 | +0.96 | +1.9 | pass |
| u3 | delay | rise | skewness | 0.009 | 0.015 | | | |
| u3 | delay | fall | std_dev | 53.64 | 54.04 | +0.40 | +0.7 | pass |
| u3 | delay | fall | mean_shift | -3.89 | -3.90 | -0.01 | -0.3 | pass |
| u3 | delay | fall | early_sigma | 58.88 | 58.87 | -0.01 | -0.0 | pass |
| u3 | delay | fall | late_sigma | 48.44 | 49.24 | +0.80 | +1.6 | pass |
| u3 | delay | fall | skewness | -0.165 | -0.146 | | | |
| u3 | slew | rise | std_dev | 25.39 | 25.39 | -0.00 | -0.0 | pass |
| u3 | slew | rise | mean_shift | -0.04 | -0.06 | -0.02 | -53.2 | pass |
| u3 | slew | rise | early_sigma | 24.32 | 24.33 | +0.00 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 26.47 | 26.45 | -0.01 | -0.0 | pass |
| u3 | slew | rise | skewness | 0.096 | 0.096 | | | |
| u3 | slew | fall | std_dev | 20.52 | 20.43 | -0.09 | -0.5 | pass |
| u3 | slew | fall | mean_shift | 0.08 | 0.07 | -0.02 | -18.0 | pass |
| u3 | slew | fall | early_sigma | 17.75 | 17.67 | -0.07 | -0.4 | pass |
| u3 | slew | fall | late_sigma | 23.34 | 23.23 | -0.11 | -0.5 | pass |
| u3 | slew | fall | skewness | 0.305 | 0.306 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002071 | 0.002071 |
| D | 0.002152 | 0.002148 |
| RESET_B | 0.003791 | 0.003766 |
