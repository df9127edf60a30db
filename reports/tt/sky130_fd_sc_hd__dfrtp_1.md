# sky130_fd_sc_hd__dfrtp_1 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__dfrtp_1.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- single state: D carries the data, RESET_B high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 299.95 | 300.56 | 0.62 ± 0.84 | 11.93 ± 0.58 | 0.200 ± 0.149 | 10.67 ± 0.82 | 13.20 ± 1.18 |
| clk_q | delay | rise | g03 | 0.01 | 0.00935082 | 376.92 | 377.59 | 0.67 ± 0.89 | 12.58 ± 0.62 | 0.223 ± 0.155 | 11.12 ± 0.93 | 14.05 ± 1.26 |
| clk_q | delay | rise | g05 | 0.01 | 0.0658824 | 796.38 | 797.04 | 0.66 ± 1.20 | 16.93 ± 0.94 | 0.183 ± 0.227 | 15.35 ± 1.95 | 18.54 ± 2.13 |
| clk_q | delay | rise | g06 | 0.01 | 0.174876 | 1599.00 | 1599.59 | 0.59 ± 2.31 | 32.69 ± 1.68 | 0.129 ± 0.190 | 30.63 ± 3.16 | 34.76 ± 3.54 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 341.26 | 341.50 | 0.24 ± 0.93 | 13.13 ± 0.63 | 0.133 ± 0.141 | 12.27 ± 0.89 | 13.98 ± 1.22 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00935082 | 418.17 | 418.47 | 0.30 ± 0.97 | 13.72 ± 0.66 | 0.153 ± 0.143 | 12.70 ± 0.95 | 14.76 ± 1.29 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0658824 | 837.53 | 837.84 | 0.30 ± 1.26 | 17.83 ± 0.96 | 0.149 ± 0.211 | 16.56 ± 1.89 | 19.12 ± 2.14 |
| clk_q | delay | rise | g36 | 0.122474 | 0.174876 | 1640.12 | 1640.37 | 0.24 ± 2.35 | 33.19 ± 1.71 | 0.127 ± 0.189 | 31.24 ± 3.20 | 35.15 ± 3.60 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 450.97 | 448.95 | -2.02 ± 2.36 | 33.42 ± 1.58 | -0.054 ± 0.140 | 34.89 ± 2.71 | 31.95 ± 2.61 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00935082 | 527.86 | 525.89 | -1.97 ± 2.38 | 33.68 ± 1.57 | -0.040 ± 0.136 | 34.94 ± 2.64 | 32.42 ± 2.55 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0658824 | 947.60 | 945.62 | -1.98 ± 2.52 | 35.64 ± 1.58 | 0.008 ± 0.115 | 36.17 ± 2.41 | 35.11 ± 2.36 |
| clk_q | delay | rise | g56 | 0.650743 | 0.174876 | 1750.14 | 1748.11 | -2.04 ± 3.22 | 45.48 ± 2.10 | 0.087 ± 0.127 | 44.41 ± 3.12 | 46.56 ± 3.59 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 523.78 | 518.94 | -4.84 ± 4.93 | 69.69 ± 3.32 | -0.076 ± 0.139 | 73.66 ± 5.81 | 65.73 ± 5.31 |
| clk_q | delay | rise | g63 | 1.5 | 0.00935082 | 600.71 | 595.92 | -4.79 ± 4.94 | 69.83 ± 3.30 | -0.068 ± 0.138 | 73.55 ± 5.75 | 66.12 ± 5.26 |
| clk_q | delay | rise | g65 | 1.5 | 0.0658824 | 1020.33 | 1015.56 | -4.77 ± 5.01 | 70.89 ± 3.23 | -0.041 ± 0.129 | 73.76 ± 5.47 | 68.02 ± 4.91 |
| clk_q | delay | rise | g66 | 1.5 | 0.174876 | 1822.89 | 1818.04 | -4.85 ± 5.41 | 76.47 ± 3.34 | 0.017 ± 0.117 | 77.52 ± 5.28 | 75.42 ± 4.85 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 347.08 | 346.77 | -0.31 ± 0.59 | 8.31 ± 0.46 | -0.013 ± 0.229 | 8.46 ± 1.07 | 8.16 ± 0.93 |
| clk_q | delay | fall | g03 | 0.01 | 0.00935082 | 403.24 | 402.75 | -0.49 ± 0.65 | 9.18 ± 0.50 | 0.000 ± 0.220 | 9.34 ± 1.12 | 9.01 ± 1.01 |
| clk_q | delay | fall | g05 | 0.01 | 0.0658824 | 600.95 | 600.50 | -0.45 ± 1.04 | 14.64 ± 0.74 | 0.043 ± 0.181 | 14.51 ± 1.33 | 14.77 ± 1.55 |
| clk_q | delay | fall | g06 | 0.01 | 0.174876 | 951.36 | 951.03 | -0.32 ± 2.04 | 28.87 ± 1.41 | 0.168 ± 0.183 | 26.84 ± 2.30 | 30.93 ± 3.28 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 387.86 | 387.17 | -0.68 ± 0.75 | 10.65 ± 0.57 | -0.080 ± 0.204 | 11.26 ± 1.28 | 10.05 ± 1.05 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00935082 | 443.73 | 442.86 | -0.87 ± 0.80 | 11.35 ± 0.61 | -0.068 ± 0.202 | 11.99 ± 1.35 | 10.72 ± 1.12 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0658824 | 641.46 | 640.65 | -0.81 ± 1.15 | 16.28 ± 0.83 | -0.015 ± 0.181 | 16.66 ± 1.57 | 15.91 ± 1.64 |
| clk_q | delay | fall | g36 | 0.122474 | 0.174876 | 991.86 | 991.18 | -0.68 ± 2.12 | 29.93 ± 1.47 | 0.132 ± 0.189 | 28.41 ± 2.50 | 31.47 ± 3.45 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 493.43 | 490.57 | -2.86 ± 2.40 | 33.99 ± 1.66 | -0.145 ± 0.146 | 37.14 ± 3.12 | 30.86 ± 2.60 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00935082 | 549.35 | 546.29 | -3.06 ± 2.43 | 34.41 ± 1.69 | -0.142 ± 0.148 | 37.60 ± 3.18 | 31.23 ± 2.66 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0658824 | 747.73 | 744.80 | -2.93 ± 2.61 | 36.97 ± 1.83 | -0.161 ± 0.152 | 40.60 ± 3.53 | 33.36 ± 2.89 |
| clk_q | delay | fall | g56 | 0.650743 | 0.174876 | 1098.10 | 1095.29 | -2.81 ± 3.23 | 45.68 ± 2.25 | -0.111 ± 0.169 | 48.88 ± 4.30 | 42.49 ± 4.18 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 561.82 | 556.22 | -5.59 ± 5.00 | 70.71 ± 3.40 | -0.127 ± 0.139 | 76.57 ± 6.16 | 64.89 ± 5.21 |
| clk_q | delay | fall | g63 | 1.5 | 0.00935082 | 617.74 | 611.96 | -5.78 ± 5.02 | 71.04 ± 3.43 | -0.125 ± 0.139 | 76.94 ± 6.21 | 65.17 ± 5.26 |
| clk_q | delay | fall | g65 | 1.5 | 0.0658824 | 815.91 | 810.43 | -5.48 ± 5.15 | 72.79 ± 3.53 | -0.145 ± 0.142 | 79.33 ± 6.54 | 66.28 ± 5.40 |
| clk_q | delay | fall | g66 | 1.5 | 0.174876 | 1166.29 | 1160.92 | -5.38 ± 5.55 | 78.42 ± 3.81 | -0.163 ± 0.148 | 85.91 ± 7.23 | 70.99 ± 5.99 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 32.41 | 32.48 | 0.07 ± 0.06 | 0.83 ± 0.05 | 0.502 ± 0.178 | 0.63 ± 0.06 | 1.04 ± 0.10 |
| clk_q | slew | rise | g03 | 0.01 | 0.00935082 | 119.04 | 119.09 | 0.05 ± 0.17 | 2.41 ± 0.11 | 0.074 ± 0.150 | 2.31 ± 0.18 | 2.51 ± 0.22 |
| clk_q | slew | rise | g05 | 0.01 | 0.0658824 | 707.50 | 707.46 | -0.04 ± 1.11 | 15.70 ± 0.68 | 0.096 ± 0.120 | 15.05 ± 0.99 | 16.35 ± 1.14 |
| clk_q | slew | rise | g06 | 0.01 | 0.174876 | 1850.56 | 1850.44 | -0.12 ± 2.91 | 41.18 ± 1.80 | 0.096 ± 0.120 | 39.46 ± 2.59 | 42.91 ± 2.98 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 32.42 | 32.49 | 0.07 ± 0.06 | 0.83 ± 0.05 | 0.498 ± 0.177 | 0.63 ± 0.06 | 1.04 ± 0.10 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00935082 | 119.11 | 119.15 | 0.04 ± 0.17 | 2.41 ± 0.11 | 0.075 ± 0.150 | 2.31 ± 0.18 | 2.50 ± 0.22 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0658824 | 707.53 | 707.49 | -0.05 ± 1.11 | 15.70 ± 0.68 | 0.096 ± 0.120 | 15.05 ± 0.99 | 16.35 ± 1.14 |
| clk_q | slew | rise | g36 | 0.122474 | 0.174876 | 1850.56 | 1850.44 | -0.12 ± 2.91 | 41.18 ± 1.80 | 0.096 ± 0.120 | 39.46 ± 2.59 | 42.91 ± 2.98 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 32.46 | 32.52 | 0.07 ± 0.06 | 0.83 ± 0.05 | 0.502 ± 0.177 | 0.63 ± 0.06 | 1.04 ± 0.10 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00935082 | 119.12 | 119.16 | 0.04 ± 0.17 | 2.41 ± 0.11 | 0.072 ± 0.150 | 2.32 ± 0.18 | 2.50 ± 0.22 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0658824 | 707.61 | 707.55 | -0.06 ± 1.11 | 15.70 ± 0.68 | 0.095 ± 0.120 | 15.05 ± 0.99 | 16.34 ± 1.14 |
| clk_q | slew | rise | g56 | 0.650743 | 0.174876 | 1850.57 | 1850.48 | -0.09 ± 2.91 | 41.18 ± 1.80 | 0.096 ± 0.120 | 39.46 ± 2.59 | 42.92 ± 2.98 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 32.52 | 32.58 | 0.07 ± 0.06 | 0.83 ± 0.04 | 0.507 ± 0.178 | 0.62 ± 0.06 | 1.04 ± 0.10 |
| clk_q | slew | rise | g63 | 1.5 | 0.00935082 | 119.15 | 119.20 | 0.05 ± 0.17 | 2.41 ± 0.11 | 0.071 ± 0.150 | 2.31 ± 0.18 | 2.50 ± 0.22 |
| clk_q | slew | rise | g65 | 1.5 | 0.0658824 | 707.54 | 707.55 | 0.01 ± 1.11 | 15.69 ± 0.68 | 0.096 ± 0.120 | 15.02 ± 0.99 | 16.37 ± 1.14 |
| clk_q | slew | rise | g66 | 1.5 | 0.174876 | 1850.60 | 1850.47 | -0.12 ± 2.91 | 41.18 ± 1.80 | 0.096 ± 0.120 | 39.46 ± 2.59 | 42.90 ± 2.98 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 30.07 | 29.71 | -0.37 ± 0.05 | 0.73 ± 0.04 | 0.238 ± 0.151 | 0.77 ± 0.05 | 0.68 ± 0.07 |
| clk_q | slew | fall | g03 | 0.01 | 0.00935082 | 69.74 | 69.62 | -0.12 ± 0.12 | 1.70 ± 0.09 | 0.172 ± 0.204 | 1.61 ± 0.15 | 1.79 ± 0.21 |
| clk_q | slew | fall | g05 | 0.01 | 0.0658824 | 292.89 | 292.96 | 0.07 ± 0.88 | 12.39 ± 0.62 | 0.306 ± 0.181 | 10.71 ± 0.95 | 14.11 ± 1.42 |
| clk_q | slew | fall | g06 | 0.01 | 0.174876 | 748.65 | 748.88 | 0.22 ± 2.37 | 33.56 ± 1.66 | 0.303 ± 0.178 | 29.03 ± 2.54 | 38.18 ± 3.78 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 30.20 | 29.82 | -0.39 ± 0.05 | 0.73 ± 0.04 | 0.170 ± 0.140 | 0.81 ± 0.05 | 0.66 ± 0.07 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00935082 | 69.82 | 69.72 | -0.11 ± 0.12 | 1.68 ± 0.09 | 0.181 ± 0.205 | 1.58 ± 0.15 | 1.78 ± 0.21 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0658824 | 293.00 | 293.05 | 0.05 ± 0.88 | 12.39 ± 0.62 | 0.306 ± 0.181 | 10.71 ± 0.95 | 14.10 ± 1.42 |
| clk_q | slew | fall | g36 | 0.122474 | 0.174876 | 748.68 | 748.90 | 0.22 ± 2.37 | 33.56 ± 1.66 | 0.303 ± 0.178 | 29.03 ± 2.54 | 38.17 ± 3.78 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 30.10 | 29.77 | -0.34 ± 0.05 | 0.72 ± 0.04 | 0.238 ± 0.154 | 0.76 ± 0.05 | 0.68 ± 0.07 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00935082 | 69.86 | 69.74 | -0.12 ± 0.12 | 1.69 ± 0.09 | 0.174 ± 0.206 | 1.60 ± 0.15 | 1.79 ± 0.21 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0658824 | 293.32 | 293.30 | -0.02 ± 0.87 | 12.37 ± 0.62 | 0.310 ± 0.181 | 10.70 ± 0.94 | 14.08 ± 1.42 |
| clk_q | slew | fall | g56 | 0.650743 | 0.174876 | 748.76 | 748.97 | 0.21 ± 2.37 | 33.55 ± 1.66 | 0.303 ± 0.178 | 29.03 ± 2.53 | 38.16 ± 3.77 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 30.11 | 29.78 | -0.33 ± 0.05 | 0.72 ± 0.04 | 0.236 ± 0.155 | 0.75 ± 0.05 | 0.69 ± 0.07 |
| clk_q | slew | fall | g63 | 1.5 | 0.00935082 | 69.87 | 69.75 | -0.12 ± 0.12 | 1.69 ± 0.09 | 0.178 ± 0.205 | 1.60 ± 0.15 | 1.78 ± 0.21 |
| clk_q | slew | fall | g65 | 1.5 | 0.0658824 | 293.30 | 293.29 | -0.01 ± 0.87 | 12.36 ± 0.61 | 0.305 ± 0.180 | 10.71 ± 0.94 | 14.05 ± 1.41 |
| clk_q | slew | fall | g66 | 1.5 | 0.174876 | 748.77 | 748.98 | 0.21 ± 2.37 | 33.56 ± 1.66 | 0.302 ± 0.178 | 29.03 ± 2.54 | 38.17 ± 3.78 |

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
| u0 | delay | rise | std_dev | 14.38 ± 0.78 | 15.02 | +0.64 | +4.4 | pass |
| u0 | delay | rise | mean_shift | 0.66 ± 1.02 | 0.65 | -0.01 | -1.7 | pass |
| u0 | delay | rise | early_sigma | 12.84 ± 1.49 | 13.51 | +0.67 | +5.2 | pass |
| u0 | delay | rise | late_sigma | 15.94 ± 1.70 | 16.55 | +0.61 | +3.8 | pass |
| u0 | delay | rise | skewness | 0.209 ± 0.206 | 0.198 | | | |
| u0 | delay | fall | std_dev | 11.95 ± 0.62 | 12.27 | +0.31 | +2.6 | pass |
| u0 | delay | fall | mean_shift | -0.50 ± 0.85 | -0.48 | +0.02 | +3.2 | pass |
| u0 | delay | fall | early_sigma | 12.09 ± 1.22 | 12.29 | +0.20 | +1.7 | pass |
| u0 | delay | fall | late_sigma | 11.82 ± 1.24 | 12.24 | +0.42 | +3.6 | pass |
| u0 | delay | fall | skewness | 0.007 ± 0.189 | 0.021 | | | |
| u0 | slew | rise | std_dev | 9.74 ± 0.43 | 9.72 | -0.02 | -0.2 | pass |
| u0 | slew | rise | mean_shift | -0.02 ± 0.69 | -0.00 | +0.02 | +99.9 | pass |
| u0 | slew | rise | early_sigma | 9.34 ± 0.62 | 9.31 | -0.02 | -0.2 | pass |
| u0 | slew | rise | late_sigma | 10.14 ± 0.71 | 10.12 | -0.02 | -0.2 | pass |
| u0 | slew | rise | skewness | 0.094 ± 0.121 | 0.086 | | | |
| u0 | slew | fall | std_dev | 7.36 ± 0.37 | 7.58 | +0.22 | +2.9 | pass |
| u0 | slew | fall | mean_shift | 0.01 ± 0.52 | -0.01 | -0.03 | -199.2 | pass |
| u0 | slew | fall | early_sigma | 6.39 ± 0.57 | 6.61 | +0.23 | +3.5 | pass |
| u0 | slew | fall | late_sigma | 8.36 ± 0.87 | 8.57 | +0.21 | +2.5 | pass |
| u0 | slew | fall | skewness | 0.301 ± 0.186 | 0.246 | | | |
| u1 | delay | rise | std_dev | 12.77 ± 0.61 | 12.80 | +0.02 | +0.2 | pass |
| u1 | delay | rise | mean_shift | 0.45 ± 0.90 | 0.39 | -0.06 | -12.8 | pass |
| u1 | delay | rise | early_sigma | 11.67 ± 0.87 | 11.76 | +0.09 | +0.8 | pass |
| u1 | delay | rise | late_sigma | 13.88 ± 1.22 | 13.84 | -0.04 | -0.3 | pass |
| u1 | delay | rise | skewness | 0.169 ± 0.144 | 0.162 | | | |
| u1 | delay | fall | std_dev | 9.77 ± 0.53 | 9.93 | +0.16 | +1.6 | pass |
| u1 | delay | fall | mean_shift | -0.61 ± 0.69 | -0.58 | +0.04 | +6.0 | pass |
| u1 | delay | fall | early_sigma | 10.14 ± 1.19 | 10.37 | +0.23 | +2.3 | pass |
| u1 | delay | fall | late_sigma | 9.40 ± 1.01 | 9.49 | +0.08 | +0.9 | pass |
| u1 | delay | fall | skewness | -0.038 ± 0.212 | -0.053 | | | |
| u1 | slew | rise | std_dev | 1.02 ± 0.06 | 1.13 | +0.11 | +10.5 | pass |
| u1 | slew | rise | mean_shift | 0.07 ± 0.07 | 0.06 | -0.01 | -10.1 | pass |
| u1 | slew | rise | early_sigma | 0.86 ± 0.10 | 0.95 | +0.09 | +10.6 | pass |
| u1 | slew | rise | late_sigma | 1.19 ± 0.14 | 1.32 | +0.13 | +10.6 | pass |
| u1 | slew | rise | skewness | 0.319 ± 0.223 | 0.420 | | | |
| u1 | slew | fall | std_dev | 0.81 ± 0.04 | 0.91 | +0.10 | +11.9 | pass |
| u1 | slew | fall | mean_shift | -0.32 ± 0.06 | -0.33 | -0.01 | -1.6 | pass |
| u1 | slew | fall | early_sigma | 0.89 ± 0.06 | 0.94 | +0.06 | +6.2 | pass |
| u1 | slew | fall | late_sigma | 0.74 ± 0.07 | 0.88 | +0.14 | +19.0 | pass |
| u1 | slew | fall | skewness | 0.089 ± 0.135 | 0.192 | | | |
| u2 | delay | rise | std_dev | 24.22 ± 1.13 | 25.13 | +0.91 | +3.7 | pass |
| u2 | delay | rise | mean_shift | -1.12 ± 1.71 | -1.04 | +0.08 | +7.5 | pass |
| u2 | delay | rise | early_sigma | 24.75 ± 1.83 | 25.50 | +0.75 | +3.0 | pass |
| u2 | delay | rise | late_sigma | 23.68 ± 1.87 | 24.75 | +1.07 | +4.5 | pass |
| u2 | delay | rise | skewness | -0.015 ± 0.133 | 0.034 | | | |
| u2 | delay | fall | std_dev | 24.26 ± 1.21 | 24.49 | +0.23 | +1.0 | pass |
| u2 | delay | fall | mean_shift | -2.20 ± 1.72 | -2.06 | +0.14 | +6.2 | pass |
| u2 | delay | fall | early_sigma | 26.54 ± 2.36 | 26.60 | +0.06 | +0.2 | pass |
| u2 | delay | fall | late_sigma | 22.00 ± 1.95 | 22.40 | +0.41 | +1.9 | pass |
| u2 | delay | fall | skewness | -0.143 ± 0.156 | -0.114 | | | |
| u2 | slew | rise | std_dev | 1.62 ± 0.08 | 1.76 | +0.14 | +8.7 | pass |
| u2 | slew | rise | mean_shift | 0.07 ± 0.11 | 0.05 | -0.01 | -20.5 | pass |
| u2 | slew | rise | early_sigma | 1.53 ± 0.14 | 1.63 | +0.10 | +6.3 | pass |
| u2 | slew | rise | late_sigma | 1.72 ± 0.19 | 1.90 | +0.19 | +10.9 | pass |
| u2 | slew | rise | skewness | 0.099 ± 0.191 | 0.247 | | | |
| u2 | slew | fall | std_dev | 1.18 ± 0.06 | 1.30 | +0.12 | +9.8 | pass |
| u2 | slew | fall | mean_shift | -0.13 ± 0.08 | -0.21 | -0.09 | -69.4 | pass |
| u2 | slew | fall | early_sigma | 1.17 ± 0.10 | 1.26 | +0.09 | +8.1 | pass |
| u2 | slew | fall | late_sigma | 1.19 ± 0.13 | 1.33 | +0.14 | +11.6 | pass |
| u2 | slew | fall | skewness | 0.104 ± 0.184 | 0.190 | | | |
| u3 | delay | rise | std_dev | 51.82 ± 2.28 | 52.74 | +0.92 | +1.8 | pass |
| u3 | delay | rise | mean_shift | -3.21 ± 3.66 | -3.11 | +0.10 | +3.0 | pass |
| u3 | delay | rise | early_sigma | 52.68 ± 3.56 | 53.56 | +0.88 | +1.7 | pass |
| u3 | delay | rise | late_sigma | 50.96 ± 3.32 | 51.92 | +0.96 | +1.9 | pass |
| u3 | delay | rise | skewness | 0.009 ± 0.116 | 0.015 | | | |
| u3 | delay | fall | std_dev | 53.64 ± 2.62 | 54.04 | +0.40 | +0.7 | pass |
| u3 | delay | fall | mean_shift | -3.89 ± 3.79 | -3.90 | -0.01 | -0.3 | pass |
| u3 | delay | fall | early_sigma | 58.88 ± 5.00 | 58.87 | -0.01 | -0.0 | pass |
| u3 | delay | fall | late_sigma | 48.44 ± 4.11 | 49.24 | +0.80 | +1.6 | pass |
| u3 | delay | fall | skewness | -0.165 ± 0.149 | -0.146 | | | |
| u3 | slew | rise | std_dev | 25.39 ± 1.11 | 25.39 | -0.00 | -0.0 | pass |
| u3 | slew | rise | mean_shift | -0.04 ± 1.80 | -0.06 | -0.02 | -53.2 | pass |
| u3 | slew | rise | early_sigma | 24.32 ± 1.60 | 24.33 | +0.00 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 26.47 ± 1.84 | 26.45 | -0.01 | -0.0 | pass |
| u3 | slew | rise | skewness | 0.096 ± 0.120 | 0.096 | | | |
| u3 | slew | fall | std_dev | 20.52 ± 1.02 | 20.43 | -0.09 | -0.5 | pass |
| u3 | slew | fall | mean_shift | 0.08 ± 1.45 | 0.07 | -0.02 | -18.0 | pass |
| u3 | slew | fall | early_sigma | 17.75 ± 1.56 | 17.67 | -0.07 | -0.4 | pass |
| u3 | slew | fall | late_sigma | 23.34 ± 2.32 | 23.23 | -0.11 | -0.5 | pass |
| u3 | slew | fall | skewness | 0.305 ± 0.179 | 0.306 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00352281, 0.0167967, 0.0248204, 0.0516154, 0.174876 pF) and 72 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | linear, spline, linear axes | +0.07 at xa4 | +0.37 at xbb | -0.017 at xbb | 0.164 at g66 | pass |
| clk_q | delay | fall | linear, bilinear, linear axes | +0.41 at xab | -0.71 at xb0 | -0.045 at x2a | 0.138 at g66 | miss |
| clk_q | slew | rise | linear, bilinear, linear axes | +0.05 at x6b | -0.05 at xab | +0.010 at xaa | 0.015 at xa6 | pass |
| clk_q | slew | fall | none, smooth, linear axes | +0.39 at xab | -0.46 at x6b | +0.155 at g22 | 0.035 at g00 | pass |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 2 of 4 | 1.42 |
| linear | bilinear | log | 0 of 4 | 19.07 |
| linear | smooth | linear | 2 of 4 | 4.67 |
| linear | smooth | log | 0 of 4 | 17.49 |
| linear | spline | linear | 2 of 4 | 2.92 |
| linear | spline | log | 0 of 4 | 7.26 |
| none | bilinear | linear | 1 of 4 | 1.44 |
| none | bilinear | log | 0 of 4 | 18.98 |
| none | smooth | linear | 2 of 4 | 4.64 |
| none | smooth | log | 0 of 4 | 17.24 |
| none | spline | linear | 1 of 4 | 2.90 |
| none | spline | log | 0 of 4 | 7.23 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| clk_q | delay | rise | 36 | 36 | 1.274 at g66 | x26.delvto x6.delvto |
| clk_q | delay | fall | 36 | 36 | 1.070 at g66 | x26.delvto x22.delvto |
| clk_q | slew | rise | 36 | 36 | 0.116 at xa6 | x6.delvto x2.delvto |
| clk_q | slew | fall | 36 | 36 | 0.274 at g00 | x17.delvto x22.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g03 | mean_shift | 0.67 ± 0.89 | 0.79 | 1.31 | +0.119 | 1.00 | pass |
| clk_q | delay | rise | g03 | std_dev | 12.58 ± 0.62 | 12.55 | 12.33 | -0.028 | 1.00 | pass |
| clk_q | delay | rise | g03 | skewness | 0.223 ± 0.155 | 0.121 | 0.107 | -0.1013 | 0.400 | pass |
| clk_q | delay | rise | g05 | mean_shift | 0.66 ± 1.20 | 0.77 | 1.51 | +0.113 | 1.00 | pass |
| clk_q | delay | rise | g05 | std_dev | 16.93 ± 0.94 | 16.78 | 17.21 | -0.158 | 1.00 | pass |
| clk_q | delay | rise | g05 | skewness | 0.183 ± 0.227 | 0.133 | 0.072 | -0.0496 | 0.400 | pass |
| clk_q | delay | rise | g30 | mean_shift | 0.24 ± 0.93 | 0.29 | 1.06 | +0.057 | 1.00 | pass |
| clk_q | delay | rise | g30 | std_dev | 13.13 ± 0.63 | 13.14 | 13.53 | +0.017 | 1.00 | pass |
| clk_q | delay | rise | g30 | skewness | 0.133 ± 0.141 | 0.066 | 0.080 | -0.0669 | 0.400 | pass |
| clk_q | delay | rise | g33 | mean_shift | 0.30 ± 0.97 | 0.38 | 1.20 | +0.086 | 1.00 | pass |
| clk_q | delay | rise | g33 | std_dev | 13.72 ± 0.66 | 13.82 | 14.14 | +0.097 | 1.00 | pass |
| clk_q | delay | rise | g33 | skewness | 0.153 ± 0.143 | 0.076 | 0.072 | -0.0774 | 0.400 | pass |
| clk_q | delay | rise | g35 | mean_shift | 0.30 ± 1.26 | 0.38 | 1.44 | +0.077 | 1.00 | pass |
| clk_q | delay | rise | g35 | std_dev | 17.83 ± 0.96 | 17.80 | 18.53 | -0.038 | 1.00 | pass |
| clk_q | delay | rise | g35 | skewness | 0.149 ± 0.211 | 0.082 | 0.035 | -0.0670 | 0.400 | pass |
| clk_q | delay | rise | g36 | mean_shift | 0.24 ± 2.35 | 0.34 | 1.91 | +0.097 | 1.00 | pass |
| clk_q | delay | rise | g36 | std_dev | 33.19 ± 1.71 | 33.15 | 34.19 | -0.042 | 1.00 | pass |
| clk_q | delay | rise | g36 | skewness | 0.127 ± 0.189 | 0.097 | 0.086 | -0.0309 | 0.400 | pass |
| clk_q | delay | rise | g50 | mean_shift | -2.02 ± 2.36 | -1.97 | 1.15 | +0.048 | 1.00 | pass |
| clk_q | delay | rise | g50 | std_dev | 33.42 ± 1.58 | 33.45 | 37.35 | +0.035 | 1.00 | pass |
| clk_q | delay | rise | g50 | skewness | -0.054 ± 0.140 | -0.076 | 0.012 | -0.0220 | 0.400 | pass |
| clk_q | delay | rise | g53 | mean_shift | -1.97 ± 2.38 | -1.90 | 1.29 | +0.071 | 1.00 | pass |
| clk_q | delay | rise | g53 | std_dev | 33.68 ± 1.57 | 33.74 | 37.59 | +0.061 | 1.00 | pass |
| clk_q | delay | rise | g53 | skewness | -0.040 ± 0.136 | -0.060 | 0.012 | -0.0193 | 0.400 | pass |
| clk_q | delay | rise | g55 | mean_shift | -1.98 ± 2.52 | -1.91 | 1.57 | +0.074 | 1.00 | pass |
| clk_q | delay | rise | g55 | std_dev | 35.64 ± 1.58 | 35.57 | 39.36 | -0.072 | 1.00 | pass |
| clk_q | delay | rise | g55 | skewness | 0.008 ± 0.115 | -0.005 | 0.016 | -0.0128 | 0.400 | pass |
| clk_q | delay | rise | g56 | mean_shift | -2.04 ± 3.22 | -1.86 | 2.09 | +0.178 | 1.00 | pass |
| clk_q | delay | rise | g56 | std_dev | 45.48 ± 2.10 | 45.40 | 48.69 | -0.086 | 1.00 | pass |
| clk_q | delay | rise | g56 | skewness | 0.087 ± 0.127 | 0.073 | 0.033 | -0.0139 | 0.400 | pass |
| clk_q | delay | rise | g63 | mean_shift | -4.79 ± 4.94 | -4.85 | 1.94 | -0.062 | 1.00 | pass |
| clk_q | delay | rise | g63 | std_dev | 69.83 ± 3.30 | 70.10 | 78.30 | +0.265 | 1.00 | pass |
| clk_q | delay | rise | g63 | skewness | -0.068 ± 0.138 | -0.103 | 0.034 | -0.0348 | 0.400 | pass |
| clk_q | delay | rise | g65 | mean_shift | -4.77 ± 5.01 | -4.80 | 2.25 | -0.033 | 1.00 | pass |
| clk_q | delay | rise | g65 | std_dev | 70.89 ± 3.23 | 71.21 | 79.24 | +0.324 | 1.00 | pass |
| clk_q | delay | rise | g65 | skewness | -0.041 ± 0.129 | -0.083 | 0.018 | -0.0421 | 0.400 | pass |
| clk_q | delay | rise | u0 | mean_shift | 0.66 ± 1.02 | 0.77 | 1.43 | +0.112 | 1.00 | pass |
| clk_q | delay | rise | u0 | std_dev | 14.38 ± 0.78 | 14.27 | 14.45 | -0.112 | 1.00 | pass |
| clk_q | delay | rise | u0 | skewness | 0.209 ± 0.206 | 0.122 | 0.072 | -0.0864 | 0.400 | pass |
| clk_q | delay | rise | u1 | mean_shift | 0.45 ± 0.90 | 0.51 | 1.16 | +0.069 | 1.00 | pass |
| clk_q | delay | rise | u1 | std_dev | 12.77 ± 0.61 | 12.67 | 12.77 | -0.107 | 1.00 | pass |
| clk_q | delay | rise | u1 | skewness | 0.169 ± 0.144 | 0.088 | 0.099 | -0.0806 | 0.400 | pass |
| clk_q | delay | rise | u2 | mean_shift | -1.12 ± 1.71 | -1.05 | 1.11 | +0.076 | 1.00 | pass |
| clk_q | delay | rise | u2 | std_dev | 24.22 ± 1.13 | 24.24 | 26.77 | +0.022 | 1.00 | pass |
| clk_q | delay | rise | u2 | skewness | -0.015 ± 0.133 | -0.034 | 0.006 | -0.0190 | 0.400 | pass |
| clk_q | delay | rise | u3 | mean_shift | -3.21 ± 3.66 | -3.05 | 2.08 | +0.162 | 1.00 | pass |
| clk_q | delay | rise | u3 | std_dev | 51.82 ± 2.28 | 51.66 | 57.03 | -0.163 | 1.00 | pass |
| clk_q | delay | rise | u3 | skewness | 0.009 ± 0.116 | -0.010 | 0.020 | -0.0191 | 0.400 | pass |
| clk_q | delay | fall | g03 | mean_shift | -0.49 ± 0.65 | -0.42 | 0.45 | +0.070 | 1.00 | pass |
| clk_q | delay | fall | g03 | std_dev | 9.18 ± 0.50 | 9.16 | 9.24 | -0.013 | 1.00 | pass |
| clk_q | delay | fall | g03 | skewness | 0.000 ± 0.220 | -0.099 | 0.103 | -0.0999 | 0.400 | pass |
| clk_q | delay | fall | g05 | mean_shift | -0.45 ± 1.04 | -0.41 | 0.79 | +0.043 | 1.00 | pass |
| clk_q | delay | fall | g05 | std_dev | 14.64 ± 0.74 | 14.72 | 14.65 | +0.080 | 1.00 | pass |
| clk_q | delay | fall | g05 | skewness | 0.043 ± 0.181 | -0.022 | 0.124 | -0.0656 | 0.400 | pass |
| clk_q | delay | fall | g30 | mean_shift | -0.68 ± 0.75 | -0.66 | 0.43 | +0.021 | 1.00 | pass |
| clk_q | delay | fall | g30 | std_dev | 10.65 ± 0.57 | 11.10 | 11.20 | +0.448 | 1.00 | pass |
| clk_q | delay | fall | g30 | skewness | -0.080 ± 0.204 | -0.136 | 0.108 | -0.0556 | 0.400 | pass |
| clk_q | delay | fall | g33 | mean_shift | -0.87 ± 0.80 | -0.85 | 0.38 | +0.022 | 1.00 | pass |
| clk_q | delay | fall | g33 | std_dev | 11.35 ± 0.61 | 11.77 | 11.80 | +0.416 | 1.00 | pass |
| clk_q | delay | fall | g33 | skewness | -0.068 ± 0.202 | -0.121 | 0.103 | -0.0528 | 0.400 | pass |
| clk_q | delay | fall | g35 | mean_shift | -0.81 ± 1.15 | -0.92 | 0.66 | -0.109 | 1.00 | pass |
| clk_q | delay | fall | g35 | std_dev | 16.28 ± 0.83 | 16.54 | 16.29 | +0.259 | 1.00 | pass |
| clk_q | delay | fall | g35 | skewness | -0.015 ± 0.181 | -0.045 | 0.130 | -0.0304 | 0.400 | pass |
| clk_q | delay | fall | g36 | mean_shift | -0.68 ± 2.12 | -0.80 | 1.31 | -0.116 | 1.00 | pass |
| clk_q | delay | fall | g36 | std_dev | 29.93 ± 1.47 | 29.96 | 29.23 | +0.024 | 1.00 | pass |
| clk_q | delay | fall | g36 | skewness | 0.132 ± 0.189 | 0.124 | 0.199 | -0.0081 | 0.400 | pass |
| clk_q | delay | fall | g50 | mean_shift | -2.86 ± 2.40 | -2.80 | 0.63 | +0.065 | 1.00 | pass |
| clk_q | delay | fall | g50 | std_dev | 33.99 ± 1.66 | 33.81 | 36.02 | -0.179 | 1.00 | pass |
| clk_q | delay | fall | g50 | skewness | -0.145 ± 0.146 | -0.170 | 0.054 | -0.0254 | 0.400 | pass |
| clk_q | delay | fall | g53 | mean_shift | -3.06 ± 2.43 | -2.98 | 0.58 | +0.077 | 1.00 | pass |
| clk_q | delay | fall | g53 | std_dev | 34.41 ± 1.69 | 34.18 | 36.20 | -0.225 | 1.00 | pass |
| clk_q | delay | fall | g53 | skewness | -0.142 ± 0.148 | -0.168 | 0.054 | -0.0266 | 0.400 | pass |
| clk_q | delay | fall | g55 | mean_shift | -2.93 ± 2.61 | -3.00 | 0.92 | -0.070 | 1.00 | pass |
| clk_q | delay | fall | g55 | std_dev | 36.97 ± 1.83 | 36.79 | 37.93 | -0.173 | 1.00 | pass |
| clk_q | delay | fall | g55 | skewness | -0.161 ± 0.152 | -0.187 | 0.060 | -0.0256 | 0.400 | pass |
| clk_q | delay | fall | g56 | mean_shift | -2.81 ± 3.23 | -2.89 | 1.56 | -0.080 | 1.00 | pass |
| clk_q | delay | fall | g56 | std_dev | 45.68 ± 2.25 | 45.45 | 45.04 | -0.229 | 1.00 | pass |
| clk_q | delay | fall | g56 | skewness | -0.111 ± 0.169 | -0.123 | 0.101 | -0.0118 | 0.400 | pass |
| clk_q | delay | fall | g63 | mean_shift | -5.78 ± 5.02 | -5.88 | 1.32 | -0.102 | 1.00 | pass |
| clk_q | delay | fall | g63 | std_dev | 71.04 ± 3.43 | 71.23 | 77.22 | +0.189 | 1.00 | pass |
| clk_q | delay | fall | g63 | skewness | -0.125 ± 0.139 | -0.161 | 0.063 | -0.0352 | 0.400 | pass |
| clk_q | delay | fall | g65 | mean_shift | -5.48 ± 5.15 | -5.64 | 1.91 | -0.156 | 1.00 | pass |
| clk_q | delay | fall | g65 | std_dev | 72.79 ± 3.53 | 72.97 | 78.02 | +0.187 | 1.00 | pass |
| clk_q | delay | fall | g65 | skewness | -0.145 ± 0.142 | -0.180 | 0.066 | -0.0347 | 0.400 | pass |
| clk_q | delay | fall | u0 | mean_shift | -0.50 ± 0.85 | -0.44 | 0.64 | +0.057 | 1.00 | pass |
| clk_q | delay | fall | u0 | std_dev | 11.95 ± 0.62 | 12.02 | 12.02 | +0.064 | 1.00 | pass |
| clk_q | delay | fall | u0 | skewness | 0.007 ± 0.189 | -0.072 | 0.102 | -0.0784 | 0.400 | pass |
| clk_q | delay | fall | u1 | mean_shift | -0.61 ± 0.69 | -0.56 | 0.42 | +0.053 | 1.00 | pass |
| clk_q | delay | fall | u1 | std_dev | 9.77 ± 0.53 | 10.00 | 10.06 | +0.230 | 1.00 | pass |
| clk_q | delay | fall | u1 | skewness | -0.038 ± 0.212 | -0.107 | 0.126 | -0.0692 | 0.400 | pass |
| clk_q | delay | fall | u2 | mean_shift | -2.20 ± 1.72 | -2.15 | 0.38 | +0.046 | 1.00 | pass |
| clk_q | delay | fall | u2 | std_dev | 24.26 ± 1.21 | 24.20 | 25.25 | -0.061 | 1.00 | pass |
| clk_q | delay | fall | u2 | skewness | -0.143 ± 0.156 | -0.172 | 0.050 | -0.0291 | 0.400 | pass |
| clk_q | delay | fall | u3 | mean_shift | -3.89 ± 3.79 | -4.01 | 1.56 | -0.118 | 1.00 | pass |
| clk_q | delay | fall | u3 | std_dev | 53.64 ± 2.62 | 53.19 | 55.16 | -0.447 | 1.00 | pass |
| clk_q | delay | fall | u3 | skewness | -0.165 ± 0.149 | -0.189 | 0.070 | -0.0247 | 0.400 | pass |
| clk_q | slew | rise | g03 | mean_shift | 0.05 ± 0.17 | 0.06 | 0.13 | +0.008 | 1.00 | pass |
| clk_q | slew | rise | g03 | std_dev | 2.41 ± 0.11 | 2.42 | 2.43 | +0.010 | 1.00 | pass |
| clk_q | slew | rise | g03 | skewness | 0.074 ± 0.150 | 0.073 | 0.132 | -0.0008 | 0.400 | pass |
| clk_q | slew | rise | g05 | mean_shift | -0.04 ± 1.11 | -0.04 | 0.39 | +0.001 | 1.00 | pass |
| clk_q | slew | rise | g05 | std_dev | 15.70 ± 0.68 | 15.70 | 15.83 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | g05 | skewness | 0.096 ± 0.120 | 0.097 | 0.144 | +0.0012 | 0.400 | pass |
| clk_q | slew | rise | g30 | mean_shift | 0.07 ± 0.06 | 0.08 | 0.10 | +0.009 | 1.00 | pass |
| clk_q | slew | rise | g30 | std_dev | 0.83 ± 0.05 | 0.84 | 0.78 | +0.001 | 1.00 | pass |
| clk_q | slew | rise | g30 | skewness | 0.498 ± 0.177 | 0.484 | 0.265 | -0.0139 | 0.400 | pass |
| clk_q | slew | rise | g33 | mean_shift | 0.04 ± 0.17 | 0.05 | 0.12 | +0.012 | 1.00 | pass |
| clk_q | slew | rise | g33 | std_dev | 2.41 ± 0.11 | 2.42 | 2.43 | +0.014 | 1.00 | pass |
| clk_q | slew | rise | g33 | skewness | 0.075 ± 0.150 | 0.073 | 0.130 | -0.0028 | 0.400 | pass |
| clk_q | slew | rise | g35 | mean_shift | -0.05 ± 1.11 | -0.04 | 0.39 | +0.008 | 1.00 | pass |
| clk_q | slew | rise | g35 | std_dev | 15.70 ± 0.68 | 15.70 | 15.84 | +0.006 | 1.00 | pass |
| clk_q | slew | rise | g35 | skewness | 0.096 ± 0.120 | 0.097 | 0.144 | +0.0012 | 0.400 | pass |
| clk_q | slew | rise | g36 | mean_shift | -0.12 ± 2.91 | -0.13 | 0.99 | -0.011 | 1.00 | pass |
| clk_q | slew | rise | g36 | std_dev | 41.18 ± 1.80 | 41.20 | 41.56 | +0.017 | 1.00 | pass |
| clk_q | slew | rise | g36 | skewness | 0.096 ± 0.120 | 0.097 | 0.143 | +0.0009 | 0.400 | pass |
| clk_q | slew | rise | g50 | mean_shift | 0.07 ± 0.06 | 0.08 | 0.10 | +0.010 | 1.00 | pass |
| clk_q | slew | rise | g50 | std_dev | 0.83 ± 0.05 | 0.83 | 0.78 | +0.001 | 1.00 | pass |
| clk_q | slew | rise | g50 | skewness | 0.502 ± 0.177 | 0.478 | 0.263 | -0.0231 | 0.400 | pass |
| clk_q | slew | rise | g53 | mean_shift | 0.04 ± 0.17 | 0.06 | 0.13 | +0.016 | 1.00 | pass |
| clk_q | slew | rise | g53 | std_dev | 2.41 ± 0.11 | 2.42 | 2.43 | +0.013 | 1.00 | pass |
| clk_q | slew | rise | g53 | skewness | 0.072 ± 0.150 | 0.077 | 0.135 | +0.0047 | 0.400 | pass |
| clk_q | slew | rise | g55 | mean_shift | -0.06 ± 1.11 | -0.06 | 0.36 | -0.004 | 1.00 | pass |
| clk_q | slew | rise | g55 | std_dev | 15.70 ± 0.68 | 15.71 | 15.84 | +0.012 | 1.00 | pass |
| clk_q | slew | rise | g55 | skewness | 0.095 ± 0.120 | 0.095 | 0.141 | -0.0006 | 0.400 | pass |
| clk_q | slew | rise | g56 | mean_shift | -0.09 ± 2.91 | -0.13 | 0.99 | -0.034 | 1.00 | pass |
| clk_q | slew | rise | g56 | std_dev | 41.18 ± 1.80 | 41.20 | 41.56 | +0.022 | 1.00 | pass |
| clk_q | slew | rise | g56 | skewness | 0.096 ± 0.120 | 0.097 | 0.143 | +0.0011 | 0.400 | pass |
| clk_q | slew | rise | g63 | mean_shift | 0.05 ± 0.17 | 0.06 | 0.14 | +0.010 | 1.00 | pass |
| clk_q | slew | rise | g63 | std_dev | 2.41 ± 0.11 | 2.42 | 2.43 | +0.013 | 1.00 | pass |
| clk_q | slew | rise | g63 | skewness | 0.071 ± 0.150 | 0.074 | 0.131 | +0.0026 | 0.400 | pass |
| clk_q | slew | rise | g65 | mean_shift | 0.01 ± 1.11 | -0.08 | 0.34 | -0.095 | 1.00 | pass |
| clk_q | slew | rise | g65 | std_dev | 15.69 ± 0.68 | 15.70 | 15.83 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | g65 | skewness | 0.096 ± 0.120 | 0.094 | 0.141 | -0.0018 | 0.400 | pass |
| clk_q | slew | rise | u0 | mean_shift | -0.02 ± 0.69 | -0.01 | 0.25 | +0.005 | 1.00 | pass |
| clk_q | slew | rise | u0 | std_dev | 9.74 ± 0.43 | 9.73 | 9.81 | -0.006 | 1.00 | pass |
| clk_q | slew | rise | u0 | skewness | 0.094 ± 0.121 | 0.095 | 0.145 | +0.0007 | 0.400 | pass |
| clk_q | slew | rise | u1 | mean_shift | 0.07 ± 0.07 | 0.07 | 0.10 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | u1 | std_dev | 1.02 ± 0.06 | 1.01 | 0.97 | -0.016 | 1.00 | pass |
| clk_q | slew | rise | u1 | skewness | 0.319 ± 0.223 | 0.271 | 0.138 | -0.0476 | 0.400 | pass |
| clk_q | slew | rise | u2 | mean_shift | 0.07 ± 0.11 | 0.07 | 0.12 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | u2 | std_dev | 1.62 ± 0.08 | 1.63 | 1.62 | +0.009 | 1.00 | pass |
| clk_q | slew | rise | u2 | skewness | 0.099 ± 0.191 | 0.093 | 0.122 | -0.0065 | 0.400 | pass |
| clk_q | slew | rise | u3 | mean_shift | -0.04 ± 1.80 | -0.09 | 0.60 | -0.053 | 1.00 | pass |
| clk_q | slew | rise | u3 | std_dev | 25.39 ± 1.11 | 25.40 | 25.62 | +0.011 | 1.00 | pass |
| clk_q | slew | rise | u3 | skewness | 0.096 ± 0.120 | 0.096 | 0.142 | +0.0001 | 0.400 | pass |
| clk_q | slew | fall | g03 | mean_shift | -0.12 ± 0.12 | -0.20 | -0.04 | -0.080 | 1.00 | pass |
| clk_q | slew | fall | g03 | std_dev | 1.70 ± 0.09 | 1.75 | 1.82 | +0.047 | 1.00 | pass |
| clk_q | slew | fall | g03 | skewness | 0.172 ± 0.204 | 0.154 | 0.202 | -0.0178 | 0.400 | pass |
| clk_q | slew | fall | g05 | mean_shift | 0.07 ± 0.88 | 0.18 | 0.64 | +0.104 | 1.00 | pass |
| clk_q | slew | fall | g05 | std_dev | 12.39 ± 0.62 | 12.11 | 11.88 | -0.281 | 1.00 | pass |
| clk_q | slew | fall | g05 | skewness | 0.306 ± 0.181 | 0.301 | 0.258 | -0.0054 | 0.400 | pass |
| clk_q | slew | fall | g30 | mean_shift | -0.39 ± 0.05 | -0.28 | -0.17 | +0.109 | 1.00 | pass |
| clk_q | slew | fall | g30 | std_dev | 0.73 ± 0.04 | 0.82 | 0.85 | +0.089 | 1.00 | pass |
| clk_q | slew | fall | g30 | skewness | 0.170 ± 0.140 | 0.260 | 0.229 | +0.0899 | 0.400 | pass |
| clk_q | slew | fall | g33 | mean_shift | -0.11 ± 0.12 | -0.19 | -0.04 | -0.087 | 1.00 | pass |
| clk_q | slew | fall | g33 | std_dev | 1.68 ± 0.09 | 1.75 | 1.82 | +0.066 | 1.00 | pass |
| clk_q | slew | fall | g33 | skewness | 0.181 ± 0.205 | 0.156 | 0.203 | -0.0243 | 0.400 | pass |
| clk_q | slew | fall | g35 | mean_shift | 0.05 ± 0.88 | 0.19 | 0.66 | +0.142 | 1.00 | pass |
| clk_q | slew | fall | g35 | std_dev | 12.39 ± 0.62 | 12.10 | 11.86 | -0.290 | 1.00 | pass |
| clk_q | slew | fall | g35 | skewness | 0.306 ± 0.181 | 0.302 | 0.259 | -0.0042 | 0.400 | pass |
| clk_q | slew | fall | g36 | mean_shift | 0.22 ± 2.37 | 0.19 | 1.32 | -0.033 | 1.00 | pass |
| clk_q | slew | fall | g36 | std_dev | 33.56 ± 1.66 | 33.50 | 32.68 | -0.052 | 1.00 | pass |
| clk_q | slew | fall | g36 | skewness | 0.303 ± 0.178 | 0.297 | 0.244 | -0.0059 | 0.400 | pass |
| clk_q | slew | fall | g50 | mean_shift | -0.34 ± 0.05 | -0.28 | -0.17 | +0.055 | 1.00 | pass |
| clk_q | slew | fall | g50 | std_dev | 0.72 ± 0.04 | 0.83 | 0.86 | +0.106 | 1.00 | pass |
| clk_q | slew | fall | g50 | skewness | 0.238 ± 0.154 | 0.275 | 0.232 | +0.0374 | 0.400 | pass |
| clk_q | slew | fall | g53 | mean_shift | -0.12 ± 0.12 | -0.19 | -0.04 | -0.075 | 1.00 | pass |
| clk_q | slew | fall | g53 | std_dev | 1.69 ± 0.09 | 1.74 | 1.82 | +0.047 | 1.00 | pass |
| clk_q | slew | fall | g53 | skewness | 0.174 ± 0.206 | 0.168 | 0.209 | -0.0065 | 0.400 | pass |
| clk_q | slew | fall | g55 | mean_shift | -0.02 ± 0.87 | 0.21 | 0.68 | +0.236 | 1.00 | pass |
| clk_q | slew | fall | g55 | std_dev | 12.37 ± 0.62 | 12.05 | 11.81 | -0.317 | 1.00 | pass |
| clk_q | slew | fall | g55 | skewness | 0.310 ± 0.181 | 0.308 | 0.265 | -0.0020 | 0.400 | pass |
| clk_q | slew | fall | g56 | mean_shift | 0.21 ± 2.37 | 0.16 | 1.29 | -0.051 | 1.00 | pass |
| clk_q | slew | fall | g56 | std_dev | 33.55 ± 1.66 | 33.51 | 32.69 | -0.045 | 1.00 | pass |
| clk_q | slew | fall | g56 | skewness | 0.303 ± 0.178 | 0.296 | 0.244 | -0.0064 | 0.400 | pass |
| clk_q | slew | fall | g63 | mean_shift | -0.12 ± 0.12 | -0.21 | -0.06 | -0.091 | 1.00 | pass |
| clk_q | slew | fall | g63 | std_dev | 1.69 ± 0.09 | 1.74 | 1.82 | +0.047 | 1.00 | pass |
| clk_q | slew | fall | g63 | skewness | 0.178 ± 0.205 | 0.184 | 0.220 | +0.0058 | 0.400 | pass |
| clk_q | slew | fall | g65 | mean_shift | -0.01 ± 0.87 | 0.07 | 0.52 | +0.078 | 1.00 | pass |
| clk_q | slew | fall | g65 | std_dev | 12.36 ± 0.61 | 12.06 | 11.83 | -0.299 | 1.00 | pass |
| clk_q | slew | fall | g65 | skewness | 0.305 ± 0.180 | 0.319 | 0.271 | +0.0140 | 0.400 | pass |
| clk_q | slew | fall | u0 | mean_shift | 0.01 ± 0.52 | 0.04 | 0.36 | +0.027 | 1.00 | pass |
| clk_q | slew | fall | u0 | std_dev | 7.36 ± 0.37 | 7.34 | 7.25 | -0.023 | 1.00 | pass |
| clk_q | slew | fall | u0 | skewness | 0.301 ± 0.186 | 0.294 | 0.260 | -0.0077 | 0.400 | pass |
| clk_q | slew | fall | u1 | mean_shift | -0.32 ± 0.06 | -0.26 | -0.15 | +0.062 | 1.00 | pass |
| clk_q | slew | fall | u1 | std_dev | 0.81 ± 0.04 | 0.85 | 0.91 | +0.032 | 1.00 | pass |
| clk_q | slew | fall | u1 | skewness | 0.089 ± 0.135 | 0.137 | 0.168 | +0.0480 | 0.400 | pass |
| clk_q | slew | fall | u2 | mean_shift | -0.13 ± 0.08 | -0.23 | -0.09 | -0.102 | 1.00 | pass |
| clk_q | slew | fall | u2 | std_dev | 1.18 ± 0.06 | 1.20 | 1.29 | +0.020 | 1.00 | pass |
| clk_q | slew | fall | u2 | skewness | 0.104 ± 0.184 | 0.078 | 0.160 | -0.0257 | 0.400 | pass |
| clk_q | slew | fall | u3 | mean_shift | 0.08 ± 1.45 | 0.29 | 0.99 | +0.205 | 1.00 | pass |
| clk_q | slew | fall | u3 | std_dev | 20.52 ± 1.02 | 20.00 | 19.54 | -0.515 | 1.00 | pass |
| clk_q | slew | fall | u3 | skewness | 0.305 ± 0.179 | 0.308 | 0.259 | +0.0029 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | fall | u1 | skewness | 0.098 | 0.126 | +0.0283 | 0.100 | pass |
| clk_q | delay | rise | g44 | skewness | 0.037 | 0.008 | -0.0289 | 0.100 | pass |
| clk_q | slew | fall | g63 | skewness | 0.229 | 0.220 | -0.0090 | 0.100 | pass |
| clk_q | slew | rise | g61 | skewness | 0.194 | 0.197 | +0.0026 | 0.100 | pass |

Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:

- clk_q delay fall: cross-validation std_dev at xb0 (transition 0.528128 left out, linear bilinear linear): -0.711 ps, limit 0.500 ps

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002071 | 0.002071 |
| D | 0.002152 | 0.002148 |
| RESET_B | 0.003791 | 0.003766 |
