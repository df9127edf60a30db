# sky130_fd_sc_hd__edfxtp_1 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__edfxtp_1.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- single state: D carries the data, DE high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 303.00 | 303.12 | 0.12 ± 0.55 | 7.82 ± 0.37 | 0.133 ± 0.126 | 7.32 ± 0.57 | 8.33 ± 0.59 |
| clk_q | delay | rise | g03 | 0.01 | 0.00925239 | 380.26 | 380.44 | 0.18 ± 0.60 | 8.54 ± 0.40 | 0.128 ± 0.129 | 8.00 ± 0.64 | 9.09 ± 0.64 |
| clk_q | delay | rise | g05 | 0.01 | 0.0647307 | 794.50 | 794.76 | 0.26 ± 1.11 | 15.71 ± 0.79 | 0.182 ± 0.155 | 14.36 ± 1.25 | 17.07 ± 1.49 |
| clk_q | delay | rise | g06 | 0.01 | 0.171214 | 1578.68 | 1579.05 | 0.37 ± 2.41 | 34.10 ± 1.72 | 0.195 ± 0.160 | 31.04 ± 2.75 | 37.19 ± 3.34 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 344.18 | 343.76 | -0.42 ± 0.73 | 10.35 ± 0.51 | 0.070 ± 0.141 | 10.17 ± 0.88 | 10.53 ± 0.83 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00925239 | 421.00 | 420.63 | -0.37 ± 0.77 | 10.89 ± 0.54 | 0.073 ± 0.144 | 10.66 ± 0.93 | 11.12 ± 0.88 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0647307 | 835.21 | 834.94 | -0.27 ± 1.21 | 17.08 ± 0.86 | 0.144 ± 0.158 | 16.08 ± 1.40 | 18.08 ± 1.61 |
| clk_q | delay | rise | g36 | 0.122474 | 0.171214 | 1619.38 | 1619.22 | -0.16 ± 2.46 | 34.72 ± 1.76 | 0.187 ± 0.160 | 31.92 ± 2.78 | 37.56 ± 3.41 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 456.47 | 452.36 | -4.12 ± 2.56 | 36.16 ± 1.66 | 0.037 ± 0.138 | 36.94 ± 2.91 | 35.37 ± 2.67 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00925239 | 533.24 | 529.18 | -4.06 ± 2.57 | 36.30 ± 1.68 | 0.036 ± 0.140 | 37.07 ± 2.95 | 35.53 ± 2.73 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0647307 | 947.92 | 943.97 | -3.96 ± 2.72 | 38.48 ± 1.83 | 0.027 ± 0.150 | 39.34 ± 3.17 | 37.62 ± 3.22 |
| clk_q | delay | rise | g56 | 0.650743 | 0.171214 | 1732.05 | 1728.21 | -3.84 ± 3.45 | 48.78 ± 2.38 | 0.064 ± 0.157 | 48.67 ± 3.84 | 48.89 ± 4.56 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 532.77 | 523.67 | -9.10 ± 5.44 | 76.93 ± 3.43 | 0.068 ± 0.132 | 77.65 ± 5.75 | 76.22 ± 5.52 |
| clk_q | delay | rise | g63 | 1.5 | 0.00925239 | 609.57 | 600.53 | -9.05 ± 5.44 | 76.99 ± 3.44 | 0.068 ± 0.133 | 77.69 ± 5.78 | 76.30 ± 5.59 |
| clk_q | delay | rise | g65 | 1.5 | 0.0647307 | 1024.26 | 1015.29 | -8.97 ± 5.51 | 77.98 ± 3.55 | 0.058 ± 0.138 | 78.96 ± 5.93 | 77.00 ± 6.00 |
| clk_q | delay | rise | g66 | 1.5 | 0.171214 | 1808.41 | 1799.54 | -8.87 ± 5.90 | 83.42 ± 3.90 | 0.047 ± 0.147 | 84.64 ± 6.38 | 82.21 ± 7.09 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 327.65 | 326.06 | -1.59 ± 0.91 | 12.89 ± 0.61 | 0.469 ± 0.136 | 10.79 ± 0.74 | 15.06 ± 1.18 |
| clk_q | delay | fall | g03 | 0.01 | 0.00925239 | 413.72 | 412.13 | -1.59 ± 1.07 | 15.07 ± 0.73 | 0.547 ± 0.140 | 12.04 ± 0.85 | 18.23 ± 1.45 |
| clk_q | delay | fall | g05 | 0.01 | 0.0647307 | 660.67 | 658.37 | -2.30 ± 1.40 | 19.81 ± 1.01 | 0.507 ± 0.145 | 16.23 ± 1.23 | 23.54 ± 2.01 |
| clk_q | delay | fall | g06 | 0.01 | 0.171214 | 1012.08 | 1008.96 | -3.12 ± 2.31 | 32.63 ± 1.85 | 0.551 ± 0.175 | 25.90 ± 2.43 | 39.65 ± 4.04 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 366.28 | 364.21 | -2.07 ± 1.00 | 14.19 ± 0.68 | 0.400 ± 0.146 | 12.40 ± 0.86 | 16.04 ± 1.39 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00925239 | 453.64 | 451.45 | -2.19 ± 1.16 | 16.46 ± 0.78 | 0.455 ± 0.144 | 13.94 ± 0.97 | 19.08 ± 1.58 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0647307 | 700.63 | 697.82 | -2.81 ± 1.50 | 21.18 ± 1.07 | 0.502 ± 0.148 | 17.51 ± 1.28 | 25.01 ± 2.22 |
| clk_q | delay | fall | g36 | 0.122474 | 0.171214 | 1052.05 | 1048.41 | -3.64 ± 2.38 | 33.62 ± 1.91 | 0.577 ± 0.178 | 26.48 ± 2.40 | 41.10 ± 4.30 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 477.25 | 471.43 | -5.82 ± 2.67 | 37.77 ± 1.66 | 0.080 ± 0.131 | 38.37 ± 2.69 | 37.17 ± 2.73 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00925239 | 564.98 | 558.97 | -6.01 ± 2.75 | 38.84 ± 1.71 | 0.106 ± 0.131 | 39.02 ± 2.66 | 38.67 ± 2.92 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0647307 | 812.10 | 805.53 | -6.56 ± 2.93 | 41.41 ± 1.86 | 0.191 ± 0.137 | 40.10 ± 2.70 | 42.76 ± 3.44 |
| clk_q | delay | fall | g56 | 0.650743 | 0.171214 | 1163.51 | 1156.12 | -7.39 ± 3.52 | 49.74 ± 2.47 | 0.397 ± 0.163 | 43.59 ± 3.08 | 56.12 ± 5.59 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 556.54 | 545.47 | -11.07 ± 5.52 | 78.10 ± 3.39 | 0.077 ± 0.127 | 79.11 ± 5.54 | 77.10 ± 5.37 |
| clk_q | delay | fall | g63 | 1.5 | 0.00925239 | 644.35 | 633.12 | -11.23 ± 5.57 | 78.75 ± 3.42 | 0.081 ± 0.126 | 79.65 ± 5.50 | 77.85 ± 5.44 |
| clk_q | delay | fall | g65 | 1.5 | 0.0647307 | 891.68 | 879.73 | -11.95 ± 5.68 | 80.37 ± 3.49 | 0.113 ± 0.127 | 80.33 ± 5.52 | 80.45 ± 5.65 |
| clk_q | delay | fall | g66 | 1.5 | 0.171214 | 1243.13 | 1230.36 | -12.77 ± 6.06 | 85.68 ± 3.81 | 0.210 ± 0.134 | 82.00 ± 5.52 | 89.46 ± 6.93 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 32.38 | 32.44 | 0.06 ± 0.05 | 0.65 ± 0.03 | 0.178 ± 0.152 | 0.58 ± 0.05 | 0.72 ± 0.06 |
| clk_q | slew | rise | g03 | 0.01 | 0.00925239 | 121.06 | 121.13 | 0.06 ± 0.19 | 2.70 ± 0.14 | 0.188 ± 0.165 | 2.46 ± 0.23 | 2.95 ± 0.27 |
| clk_q | slew | rise | g05 | 0.01 | 0.0647307 | 696.53 | 696.64 | 0.11 ± 1.16 | 16.43 ± 0.81 | 0.188 ± 0.162 | 15.03 ± 1.34 | 17.84 ± 1.57 |
| clk_q | slew | rise | g06 | 0.01 | 0.171214 | 1812.79 | 1813.05 | 0.26 ± 3.04 | 43.03 ± 2.11 | 0.187 ± 0.161 | 39.40 ± 3.50 | 46.70 ± 4.11 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 32.39 | 32.44 | 0.05 ± 0.05 | 0.65 ± 0.03 | 0.180 ± 0.153 | 0.58 ± 0.06 | 0.72 ± 0.06 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00925239 | 121.11 | 121.17 | 0.05 ± 0.19 | 2.70 ± 0.14 | 0.188 ± 0.165 | 2.46 ± 0.23 | 2.94 ± 0.27 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0647307 | 696.55 | 696.66 | 0.11 ± 1.16 | 16.43 ± 0.81 | 0.188 ± 0.162 | 15.03 ± 1.34 | 17.84 ± 1.57 |
| clk_q | slew | rise | g36 | 0.122474 | 0.171214 | 1812.80 | 1813.06 | 0.26 ± 3.04 | 43.02 ± 2.11 | 0.187 ± 0.161 | 39.40 ± 3.50 | 46.69 ± 4.11 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 32.42 | 32.47 | 0.06 ± 0.05 | 0.64 ± 0.03 | 0.182 ± 0.152 | 0.57 ± 0.05 | 0.72 ± 0.06 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00925239 | 121.10 | 121.18 | 0.07 ± 0.19 | 2.70 ± 0.14 | 0.188 ± 0.165 | 2.45 ± 0.23 | 2.95 ± 0.27 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0647307 | 696.65 | 696.73 | 0.08 ± 1.16 | 16.43 ± 0.81 | 0.188 ± 0.162 | 15.04 ± 1.34 | 17.83 ± 1.57 |
| clk_q | slew | rise | g56 | 0.650743 | 0.171214 | 1812.78 | 1813.08 | 0.30 ± 3.04 | 43.02 ± 2.11 | 0.187 ± 0.161 | 39.38 ± 3.50 | 46.71 ± 4.11 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 32.51 | 32.56 | 0.05 ± 0.05 | 0.64 ± 0.03 | 0.177 ± 0.152 | 0.57 ± 0.05 | 0.71 ± 0.06 |
| clk_q | slew | rise | g63 | 1.5 | 0.00925239 | 121.13 | 121.22 | 0.09 ± 0.19 | 2.70 ± 0.14 | 0.186 ± 0.165 | 2.45 ± 0.23 | 2.95 ± 0.26 |
| clk_q | slew | rise | g65 | 1.5 | 0.0647307 | 696.62 | 696.73 | 0.11 ± 1.16 | 16.43 ± 0.81 | 0.188 ± 0.162 | 15.03 ± 1.34 | 17.84 ± 1.57 |
| clk_q | slew | rise | g66 | 1.5 | 0.171214 | 1812.83 | 1813.08 | 0.25 ± 3.04 | 43.02 ± 2.11 | 0.187 ± 0.161 | 39.40 ± 3.50 | 46.69 ± 4.11 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 55.97 | 55.64 | -0.34 ± 0.14 | 1.95 ± 0.08 | 0.001 ± 0.114 | 2.07 ± 0.12 | 1.84 ± 0.12 |
| clk_q | slew | fall | g03 | 0.01 | 0.00925239 | 114.25 | 113.62 | -0.63 ± 0.24 | 3.46 ± 0.14 | 0.143 ± 0.111 | 3.45 ± 0.19 | 3.47 ± 0.23 |
| clk_q | slew | fall | g05 | 0.01 | 0.0647307 | 324.48 | 324.00 | -0.49 ± 0.75 | 10.60 ± 0.65 | 0.511 ± 0.212 | 8.42 ± 0.94 | 12.87 ± 1.55 |
| clk_q | slew | fall | g06 | 0.01 | 0.171214 | 746.86 | 744.94 | -1.91 ± 2.22 | 31.34 ± 1.94 | 0.475 ± 0.224 | 25.51 ± 3.13 | 37.37 ± 4.57 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 53.90 | 53.89 | -0.01 ± 0.16 | 2.21 ± 0.10 | 0.519 ± 0.128 | 1.72 ± 0.12 | 2.72 ± 0.20 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00925239 | 113.06 | 112.71 | -0.35 ± 0.24 | 3.45 ± 0.15 | 0.324 ± 0.115 | 3.07 ± 0.19 | 3.83 ± 0.26 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0647307 | 324.59 | 324.13 | -0.46 ± 0.75 | 10.60 ± 0.65 | 0.511 ± 0.212 | 8.40 ± 0.94 | 12.87 ± 1.55 |
| clk_q | slew | fall | g36 | 0.122474 | 0.171214 | 746.88 | 744.97 | -1.91 ± 2.22 | 31.33 ± 1.94 | 0.475 ± 0.224 | 25.50 ± 3.12 | 37.37 ± 4.56 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 54.02 | 53.89 | -0.13 ± 0.14 | 1.96 ± 0.08 | 0.320 ± 0.117 | 1.72 ± 0.11 | 2.20 ± 0.15 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00925239 | 113.25 | 112.81 | -0.44 ± 0.23 | 3.26 ± 0.14 | 0.217 ± 0.113 | 3.09 ± 0.18 | 3.42 ± 0.23 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0647307 | 324.89 | 324.55 | -0.34 ± 0.75 | 10.57 ± 0.65 | 0.512 ± 0.212 | 8.34 ± 0.94 | 12.88 ± 1.55 |
| clk_q | slew | fall | g56 | 0.650743 | 0.171214 | 746.99 | 745.09 | -1.90 ± 2.22 | 31.33 ± 1.94 | 0.475 ± 0.224 | 25.50 ± 3.12 | 37.36 ± 4.56 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 54.37 | 54.27 | -0.10 ± 0.13 | 1.89 ± 0.08 | 0.336 ± 0.117 | 1.65 ± 0.10 | 2.14 ± 0.14 |
| clk_q | slew | fall | g63 | 1.5 | 0.00925239 | 113.47 | 113.05 | -0.42 ± 0.23 | 3.20 ± 0.14 | 0.227 ± 0.113 | 3.01 ± 0.18 | 3.38 ± 0.23 |
| clk_q | slew | fall | g65 | 1.5 | 0.0647307 | 325.22 | 324.62 | -0.60 ± 0.75 | 10.55 ± 0.65 | 0.509 ± 0.212 | 8.42 ± 0.94 | 12.76 ± 1.54 |
| clk_q | slew | fall | g66 | 1.5 | 0.171214 | 747.03 | 745.12 | -1.91 ± 2.21 | 31.32 ± 1.94 | 0.476 ± 0.224 | 25.49 ± 3.12 | 37.36 ± 4.56 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.0398012 | delay | rise | 612.47 | 612.03 | -0.43 | -0.07 | pass |
| u0 | 0.0151824 | 0.0398012 | delay | fall | 570.22 | 564.34 | -5.88 | -1.03 | pass |
| u0 | 0.0151824 | 0.0398012 | slew | rise | 436.68 | 437.20 | +0.52 | +0.12 | pass |
| u0 | 0.0151824 | 0.0398012 | slew | fall | 233.82 | 233.81 | -0.01 | -0.01 | pass |
| u1 | 0.0806684 | 0.0021509 | delay | rise | 346.29 | 345.84 | -0.45 | -0.13 | pass |
| u1 | 0.0806684 | 0.0021509 | delay | fall | 374.97 | 374.18 | -0.79 | -0.21 | pass |
| u1 | 0.0806684 | 0.0021509 | slew | rise | 49.16 | 49.14 | -0.02 | -0.04 | pass |
| u1 | 0.0806684 | 0.0021509 | slew | fall | 69.50 | 68.98 | -0.51 | -0.74 | pass |
| u2 | 0.428616 | 0.0056891 | delay | rise | 469.83 | 464.59 | -5.23 | -1.11 | pass |
| u2 | 0.428616 | 0.0056891 | delay | fall | 501.63 | 495.07 | -6.56 | -1.31 | pass |
| u2 | 0.428616 | 0.0056891 | slew | rise | 84.69 | 84.92 | +0.23 | +0.27 | pass |
| u2 | 0.428616 | 0.0056891 | slew | fall | 92.75 | 91.76 | -0.99 | -1.07 | pass |
| u3 | 0.987985 | 0.105275 | delay | rise | 1284.50 | 1276.80 | -7.70 | -0.60 | pass |
| u3 | 0.987985 | 0.105275 | delay | fall | 988.05 | 977.51 | -10.54 | -1.07 | pass |
| u3 | 0.987985 | 0.105275 | slew | rise | 1121.29 | 1121.62 | +0.33 | +0.03 | pass |
| u3 | 0.987985 | 0.105275 | slew | fall | 480.75 | 485.70 | +4.95 | +1.03 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 12.03 ± 0.60 | 12.57 | +0.54 | +4.5 | pass |
| u0 | delay | rise | mean_shift | 0.21 ± 0.85 | 0.20 | -0.01 | -6.9 | pass |
| u0 | delay | rise | early_sigma | 11.10 ± 0.96 | 11.60 | +0.50 | +4.5 | pass |
| u0 | delay | rise | late_sigma | 12.96 ± 1.07 | 13.55 | +0.59 | +4.5 | pass |
| u0 | delay | rise | skewness | 0.161 ± 0.150 | 0.156 | | | |
| u0 | delay | fall | std_dev | 17.46 ± 0.85 | 17.74 | +0.28 | +1.6 | pass |
| u0 | delay | fall | mean_shift | -2.22 ± 1.23 | -2.01 | +0.21 | +9.5 | pass |
| u0 | delay | fall | early_sigma | 14.53 ± 1.04 | 14.42 | -0.11 | -0.7 | pass |
| u0 | delay | fall | late_sigma | 20.52 ± 1.65 | 21.21 | +0.69 | +3.4 | pass |
| u0 | delay | fall | skewness | 0.485 ± 0.137 | 0.523 | | | |
| u0 | slew | rise | std_dev | 10.19 ± 0.50 | 10.26 | +0.07 | +0.7 | pass |
| u0 | slew | rise | mean_shift | 0.07 ± 0.72 | 0.09 | +0.02 | +20.6 | pass |
| u0 | slew | rise | early_sigma | 9.32 ± 0.83 | 9.38 | +0.06 | +0.6 | pass |
| u0 | slew | rise | late_sigma | 11.06 ± 0.98 | 11.15 | +0.09 | +0.8 | pass |
| u0 | slew | rise | skewness | 0.187 ± 0.162 | 0.188 | | | |
| u0 | slew | fall | std_dev | 6.25 ± 0.37 | 7.39 | +1.15 | +18.3 | pass |
| u0 | slew | fall | mean_shift | -0.57 ± 0.44 | -0.54 | +0.02 | +4.1 | pass |
| u0 | slew | fall | early_sigma | 5.12 ± 0.54 | 6.18 | +1.06 | +20.8 | pass |
| u0 | slew | fall | late_sigma | 7.42 ± 0.92 | 8.65 | +1.23 | +16.6 | pass |
| u0 | slew | fall | skewness | 0.488 ± 0.213 | 0.350 | | | |
| u1 | delay | rise | std_dev | 9.37 ± 0.46 | 9.52 | +0.15 | +1.6 | pass |
| u1 | delay | rise | mean_shift | -0.15 ± 0.66 | -0.21 | -0.06 | -39.6 | pass |
| u1 | delay | rise | early_sigma | 8.97 ± 0.75 | 9.22 | +0.24 | +2.7 | pass |
| u1 | delay | rise | late_sigma | 9.77 ± 0.74 | 9.84 | +0.06 | +0.6 | pass |
| u1 | delay | rise | skewness | 0.108 ± 0.135 | 0.094 | | | |
| u1 | delay | fall | std_dev | 14.22 ± 0.68 | 14.13 | -0.10 | -0.7 | pass |
| u1 | delay | fall | mean_shift | -1.71 ± 1.01 | -1.91 | -0.20 | -11.6 | pass |
| u1 | delay | fall | early_sigma | 11.74 ± 0.82 | 12.07 | +0.33 | +2.8 | pass |
| u1 | delay | fall | late_sigma | 16.81 ± 1.39 | 16.26 | -0.55 | -3.3 | pass |
| u1 | delay | fall | skewness | 0.495 ± 0.143 | 0.438 | | | |
| u1 | slew | rise | std_dev | 0.99 ± 0.05 | 1.03 | +0.04 | +4.0 | pass |
| u1 | slew | rise | mean_shift | 0.07 ± 0.07 | 0.06 | -0.01 | -21.0 | pass |
| u1 | slew | rise | early_sigma | 0.89 ± 0.09 | 0.93 | +0.04 | +4.6 | pass |
| u1 | slew | rise | late_sigma | 1.10 ± 0.10 | 1.14 | +0.04 | +3.6 | pass |
| u1 | slew | rise | skewness | 0.181 ± 0.158 | 0.181 | | | |
| u1 | slew | fall | std_dev | 2.80 ± 0.12 | 2.37 | -0.43 | -15.5 | pass |
| u1 | slew | fall | mean_shift | -0.14 ± 0.20 | -0.19 | -0.05 | -39.8 | pass |
| u1 | slew | fall | early_sigma | 2.35 ± 0.14 | 2.11 | -0.25 | -10.5 | pass |
| u1 | slew | fall | late_sigma | 3.27 ± 0.22 | 2.64 | -0.62 | -19.1 | pass |
| u1 | slew | fall | skewness | 0.406 ± 0.120 | 0.314 | | | |
| u2 | delay | rise | std_dev | 25.16 ± 1.19 | 25.49 | +0.33 | +1.3 | pass |
| u2 | delay | rise | mean_shift | -2.63 ± 1.78 | -2.53 | +0.10 | +3.9 | pass |
| u2 | delay | rise | early_sigma | 25.79 ± 2.13 | 25.85 | +0.06 | +0.2 | pass |
| u2 | delay | rise | late_sigma | 24.54 ± 1.92 | 25.13 | +0.59 | +2.4 | pass |
| u2 | delay | rise | skewness | 0.023 ± 0.143 | 0.051 | | | |
| u2 | delay | fall | std_dev | 27.96 ± 1.25 | 28.79 | +0.83 | +3.0 | pass |
| u2 | delay | fall | mean_shift | -4.41 ± 1.98 | -4.34 | +0.07 | +1.6 | pass |
| u2 | delay | fall | early_sigma | 27.58 ± 1.88 | 28.06 | +0.48 | +1.7 | pass |
| u2 | delay | fall | late_sigma | 28.36 ± 2.26 | 29.56 | +1.20 | +4.2 | pass |
| u2 | delay | fall | skewness | 0.150 ± 0.137 | 0.237 | | | |
| u2 | slew | rise | std_dev | 1.81 ± 0.09 | 1.86 | +0.05 | +2.9 | pass |
| u2 | slew | rise | mean_shift | 0.06 ± 0.13 | 0.06 | -0.00 | -0.9 | pass |
| u2 | slew | rise | early_sigma | 1.64 ± 0.16 | 1.69 | +0.05 | +3.1 | pass |
| u2 | slew | rise | late_sigma | 1.99 ± 0.18 | 2.04 | +0.05 | +2.7 | pass |
| u2 | slew | rise | skewness | 0.191 ± 0.164 | 0.185 | | | |
| u2 | slew | fall | std_dev | 3.08 ± 0.13 | 2.82 | -0.26 | -8.5 | pass |
| u2 | slew | fall | mean_shift | -0.13 ± 0.22 | -0.27 | -0.14 | -108.8 | pass |
| u2 | slew | fall | early_sigma | 2.67 ± 0.16 | 2.53 | -0.14 | -5.1 | pass |
| u2 | slew | fall | late_sigma | 3.51 ± 0.24 | 3.12 | -0.39 | -11.1 | pass |
| u2 | slew | fall | skewness | 0.340 ± 0.120 | 0.320 | | | |
| u3 | delay | rise | std_dev | 56.50 ± 2.66 | 57.35 | +0.85 | +1.5 | pass |
| u3 | delay | rise | mean_shift | -5.99 ± 4.00 | -5.91 | +0.08 | +1.4 | pass |
| u3 | delay | rise | early_sigma | 57.59 ± 4.47 | 58.08 | +0.49 | +0.8 | pass |
| u3 | delay | rise | late_sigma | 55.42 ± 4.76 | 56.63 | +1.21 | +2.2 | pass |
| u3 | delay | rise | skewness | 0.036 ± 0.148 | 0.046 | | | |
| u3 | delay | fall | std_dev | 59.04 ± 2.63 | 59.60 | +0.56 | +0.9 | pass |
| u3 | delay | fall | mean_shift | -9.02 ± 4.17 | -9.01 | +0.00 | +0.0 | pass |
| u3 | delay | fall | early_sigma | 57.06 ± 3.85 | 57.13 | +0.07 | +0.1 | pass |
| u3 | delay | fall | late_sigma | 61.08 ± 4.80 | 62.16 | +1.08 | +1.8 | pass |
| u3 | delay | fall | skewness | 0.191 ± 0.135 | 0.222 | | | |
| u3 | slew | rise | std_dev | 26.58 ± 1.30 | 26.55 | -0.02 | -0.1 | pass |
| u3 | slew | rise | mean_shift | 0.18 ± 1.88 | 0.16 | -0.02 | -8.9 | pass |
| u3 | slew | rise | early_sigma | 24.33 ± 2.16 | 24.31 | -0.02 | -0.1 | pass |
| u3 | slew | rise | late_sigma | 28.86 ± 2.54 | 28.83 | -0.03 | -0.1 | pass |
| u3 | slew | rise | skewness | 0.187 ± 0.161 | 0.187 | | | |
| u3 | slew | fall | std_dev | 18.44 ± 1.14 | 18.47 | +0.02 | +0.1 | pass |
| u3 | slew | fall | mean_shift | -1.00 ± 1.30 | -1.00 | -0.00 | -0.3 | pass |
| u3 | slew | fall | early_sigma | 14.79 ± 1.77 | 14.89 | +0.10 | +0.7 | pass |
| u3 | slew | fall | late_sigma | 22.24 ± 2.70 | 22.17 | -0.07 | -0.3 | pass |
| u3 | slew | fall | skewness | 0.499 ± 0.220 | 0.497 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00349805, 0.0165848, 0.0244727, 0.0507578, 0.171214 pF) and 84 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | linear, spline, linear axes | -0.37 at x6b | +0.38 at xbb | +0.023 at xaa | 0.114 at g66 | pass |
| clk_q | delay | fall | none, bilinear, linear axes | +0.28 at g04 | +0.62 at x0b | -0.084 at g20 | 0.218 at g62 | miss |
| clk_q | slew | rise | none, bilinear, linear axes | +0.09 at x6b | +0.03 at x4b | -0.012 at g62 | 0.022 at xb6 | pass |
| clk_q | slew | fall | none, bilinear, linear axes | -0.57 at x4b | -0.75 at g02 | -0.252 at g02 | 0.163 at x2a | miss |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 1 of 4 | 1.77 |
| linear | bilinear | log | 0 of 4 | 19.54 |
| linear | smooth | linear | 1 of 4 | 5.37 |
| linear | smooth | log | 0 of 4 | 18.20 |
| linear | spline | linear | 2 of 4 | 1.52 |
| linear | spline | log | 0 of 4 | 7.36 |
| none | bilinear | linear | 1 of 4 | 1.49 |
| none | bilinear | log | 0 of 4 | 19.59 |
| none | smooth | linear | 1 of 4 | 5.35 |
| none | smooth | log | 0 of 4 | 18.21 |
| none | spline | linear | 1 of 4 | 1.80 |
| none | spline | log | 0 of 4 | 7.46 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| clk_q | delay | rise | 36 | 36 | 0.880 at g66 | x31.delvto x6.delvto |
| clk_q | delay | fall | 36 | 36 | 1.688 at g62 | x31.delvto x18.delvto |
| clk_q | slew | rise | 36 | 36 | 0.172 at xb6 | x6.delvto x0.delvto |
| clk_q | slew | fall | 36 | 36 | 1.265 at x2a | x18.delvto x13.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g03 | mean_shift | 0.18 ± 0.60 | 0.13 | 0.77 | -0.046 | 1.00 | pass |
| clk_q | delay | rise | g03 | std_dev | 8.54 ± 0.40 | 8.66 | 8.34 | +0.119 | 1.00 | pass |
| clk_q | delay | rise | g03 | skewness | 0.128 ± 0.129 | 0.063 | 0.089 | -0.0653 | 0.400 | pass |
| clk_q | delay | rise | g05 | mean_shift | 0.26 ± 1.11 | 0.19 | 0.98 | -0.073 | 1.00 | pass |
| clk_q | delay | rise | g05 | std_dev | 15.71 ± 0.79 | 15.73 | 14.53 | +0.030 | 1.00 | pass |
| clk_q | delay | rise | g05 | skewness | 0.182 ± 0.155 | 0.171 | 0.087 | -0.0115 | 0.400 | pass |
| clk_q | delay | rise | g30 | mean_shift | -0.42 ± 0.73 | -0.51 | 0.59 | -0.088 | 1.00 | pass |
| clk_q | delay | rise | g30 | std_dev | 10.35 ± 0.51 | 10.61 | 10.41 | +0.260 | 1.00 | pass |
| clk_q | delay | rise | g30 | skewness | 0.070 ± 0.141 | 0.027 | 0.084 | -0.0435 | 0.400 | pass |
| clk_q | delay | rise | g33 | mean_shift | -0.37 ± 0.77 | -0.46 | 0.67 | -0.089 | 1.00 | pass |
| clk_q | delay | rise | g33 | std_dev | 10.89 ± 0.54 | 11.18 | 10.86 | +0.283 | 1.00 | pass |
| clk_q | delay | rise | g33 | skewness | 0.073 ± 0.144 | 0.026 | 0.073 | -0.0470 | 0.400 | pass |
| clk_q | delay | rise | g35 | mean_shift | -0.27 ± 1.21 | -0.39 | 0.88 | -0.122 | 1.00 | pass |
| clk_q | delay | rise | g35 | std_dev | 17.08 ± 0.86 | 17.19 | 16.09 | +0.112 | 1.00 | pass |
| clk_q | delay | rise | g35 | skewness | 0.144 ± 0.158 | 0.129 | 0.079 | -0.0151 | 0.400 | pass |
| clk_q | delay | rise | g36 | mean_shift | -0.16 ± 2.46 | -0.30 | 1.32 | -0.135 | 1.00 | pass |
| clk_q | delay | rise | g36 | std_dev | 34.72 ± 1.76 | 34.76 | 32.45 | +0.034 | 1.00 | pass |
| clk_q | delay | rise | g36 | skewness | 0.187 ± 0.160 | 0.177 | 0.108 | -0.0092 | 0.400 | pass |
| clk_q | delay | rise | g50 | mean_shift | -4.12 ± 2.56 | -4.14 | 0.75 | -0.025 | 1.00 | pass |
| clk_q | delay | rise | g50 | std_dev | 36.16 ± 1.66 | 36.25 | 36.34 | +0.098 | 1.00 | pass |
| clk_q | delay | rise | g50 | skewness | 0.037 ± 0.138 | 0.028 | 0.052 | -0.0085 | 0.400 | pass |
| clk_q | delay | rise | g53 | mean_shift | -4.06 ± 2.57 | -4.08 | 0.82 | -0.024 | 1.00 | pass |
| clk_q | delay | rise | g53 | std_dev | 36.30 ± 1.68 | 36.43 | 36.46 | +0.127 | 1.00 | pass |
| clk_q | delay | rise | g53 | skewness | 0.036 ± 0.140 | 0.020 | 0.044 | -0.0161 | 0.400 | pass |
| clk_q | delay | rise | g55 | mean_shift | -3.96 ± 2.72 | -3.92 | 1.13 | +0.038 | 1.00 | pass |
| clk_q | delay | rise | g55 | std_dev | 38.48 ± 1.83 | 38.42 | 38.19 | -0.061 | 1.00 | pass |
| clk_q | delay | rise | g55 | skewness | 0.027 ± 0.150 | 0.026 | 0.064 | -0.0006 | 0.400 | pass |
| clk_q | delay | rise | g56 | mean_shift | -3.84 ± 3.45 | -3.87 | 1.53 | -0.024 | 1.00 | pass |
| clk_q | delay | rise | g56 | std_dev | 48.78 ± 2.38 | 48.69 | 47.49 | -0.090 | 1.00 | pass |
| clk_q | delay | rise | g56 | skewness | 0.064 ± 0.157 | 0.073 | 0.081 | +0.0088 | 0.400 | pass |
| clk_q | delay | rise | g63 | mean_shift | -9.05 ± 5.44 | -9.01 | 1.76 | +0.043 | 1.00 | pass |
| clk_q | delay | rise | g63 | std_dev | 76.99 ± 3.44 | 77.35 | 77.98 | +0.354 | 1.00 | pass |
| clk_q | delay | rise | g63 | skewness | 0.068 ± 0.133 | 0.058 | 0.079 | -0.0102 | 0.400 | pass |
| clk_q | delay | rise | g65 | mean_shift | -8.97 ± 5.51 | -8.94 | 1.98 | +0.032 | 1.00 | pass |
| clk_q | delay | rise | g65 | std_dev | 77.98 ± 3.55 | 78.25 | 78.83 | +0.278 | 1.00 | pass |
| clk_q | delay | rise | g65 | skewness | 0.058 ± 0.138 | 0.049 | 0.082 | -0.0086 | 0.400 | pass |
| clk_q | delay | rise | u0 | mean_shift | 0.21 ± 0.85 | 0.15 | 0.88 | -0.066 | 1.00 | pass |
| clk_q | delay | rise | u0 | std_dev | 12.03 ± 0.60 | 12.09 | 11.23 | +0.064 | 1.00 | pass |
| clk_q | delay | rise | u0 | skewness | 0.161 ± 0.150 | 0.136 | 0.073 | -0.0258 | 0.400 | pass |
| clk_q | delay | rise | u1 | mean_shift | -0.15 ± 0.66 | -0.22 | 0.68 | -0.071 | 1.00 | pass |
| clk_q | delay | rise | u1 | std_dev | 9.37 ± 0.46 | 9.50 | 9.30 | +0.128 | 1.00 | pass |
| clk_q | delay | rise | u1 | skewness | 0.108 ± 0.135 | 0.051 | 0.107 | -0.0573 | 0.400 | pass |
| clk_q | delay | rise | u2 | mean_shift | -2.63 ± 1.78 | -2.68 | 0.62 | -0.043 | 1.00 | pass |
| clk_q | delay | rise | u2 | std_dev | 25.16 ± 1.19 | 25.27 | 25.16 | +0.106 | 1.00 | pass |
| clk_q | delay | rise | u2 | skewness | 0.023 ± 0.143 | 0.007 | 0.036 | -0.0156 | 0.400 | pass |
| clk_q | delay | rise | u3 | mean_shift | -5.99 ± 4.00 | -5.80 | 1.72 | +0.194 | 1.00 | pass |
| clk_q | delay | rise | u3 | std_dev | 56.50 ± 2.66 | 56.27 | 56.15 | -0.226 | 1.00 | pass |
| clk_q | delay | rise | u3 | skewness | 0.036 ± 0.148 | 0.036 | 0.076 | -0.0002 | 0.400 | pass |
| clk_q | delay | fall | g03 | mean_shift | -1.59 ± 1.07 | -1.62 | 0.89 | -0.035 | 1.00 | pass |
| clk_q | delay | fall | g03 | std_dev | 15.07 ± 0.73 | 14.58 | 14.38 | -0.488 | 1.00 | pass |
| clk_q | delay | fall | g03 | skewness | 0.547 ± 0.140 | 0.397 | -0.005 | -0.1497 | 0.400 | pass |
| clk_q | delay | fall | g05 | mean_shift | -2.30 ± 1.40 | -2.30 | 1.00 | -0.002 | 1.00 | pass |
| clk_q | delay | fall | g05 | std_dev | 19.81 ± 1.01 | 19.79 | 19.50 | -0.013 | 1.00 | pass |
| clk_q | delay | fall | g05 | skewness | 0.507 ± 0.145 | 0.464 | 0.068 | -0.0428 | 0.400 | pass |
| clk_q | delay | fall | g30 | mean_shift | -2.07 ± 1.00 | -1.96 | 0.89 | +0.111 | 1.00 | pass |
| clk_q | delay | fall | g30 | std_dev | 14.19 ± 0.68 | 14.59 | 14.42 | +0.401 | 1.00 | pass |
| clk_q | delay | fall | g30 | skewness | 0.400 ± 0.146 | 0.336 | 0.041 | -0.0639 | 0.400 | pass |
| clk_q | delay | fall | g33 | mean_shift | -2.19 ± 1.16 | -2.26 | 0.83 | -0.067 | 1.00 | pass |
| clk_q | delay | fall | g33 | std_dev | 16.46 ± 0.78 | 16.38 | 16.16 | -0.083 | 1.00 | pass |
| clk_q | delay | fall | g33 | skewness | 0.455 ± 0.144 | 0.379 | 0.022 | -0.0763 | 0.400 | pass |
| clk_q | delay | fall | g35 | mean_shift | -2.81 ± 1.50 | -2.97 | 0.94 | -0.160 | 1.00 | pass |
| clk_q | delay | fall | g35 | std_dev | 21.18 ± 1.07 | 21.37 | 20.92 | +0.187 | 1.00 | pass |
| clk_q | delay | fall | g35 | skewness | 0.502 ± 0.148 | 0.460 | 0.053 | -0.0429 | 0.400 | pass |
| clk_q | delay | fall | g36 | mean_shift | -3.64 ± 2.38 | -3.76 | 1.68 | -0.129 | 1.00 | pass |
| clk_q | delay | fall | g36 | std_dev | 33.62 ± 1.91 | 33.62 | 32.96 | -0.007 | 1.00 | pass |
| clk_q | delay | fall | g36 | skewness | 0.577 ± 0.178 | 0.559 | 0.146 | -0.0179 | 0.400 | pass |
| clk_q | delay | fall | g50 | mean_shift | -5.82 ± 2.67 | -5.63 | 1.03 | +0.198 | 1.00 | pass |
| clk_q | delay | fall | g50 | std_dev | 37.77 ± 1.66 | 37.26 | 37.27 | -0.515 | 1.00 | pass |
| clk_q | delay | fall | g50 | skewness | 0.080 ± 0.131 | 0.074 | 0.035 | -0.0062 | 0.400 | pass |
| clk_q | delay | fall | g53 | mean_shift | -6.01 ± 2.75 | -5.92 | 1.02 | +0.089 | 1.00 | pass |
| clk_q | delay | fall | g53 | std_dev | 38.84 ± 1.71 | 38.16 | 38.07 | -0.680 | 1.00 | pass |
| clk_q | delay | fall | g53 | skewness | 0.106 ± 0.131 | 0.100 | 0.036 | -0.0061 | 0.400 | pass |
| clk_q | delay | fall | g55 | mean_shift | -6.56 ± 2.93 | -6.56 | 1.22 | -0.002 | 1.00 | pass |
| clk_q | delay | fall | g55 | std_dev | 41.41 ± 1.86 | 41.00 | 40.40 | -0.408 | 1.00 | pass |
| clk_q | delay | fall | g55 | skewness | 0.191 ± 0.137 | 0.196 | 0.040 | +0.0049 | 0.400 | pass |
| clk_q | delay | fall | g56 | mean_shift | -7.39 ± 3.52 | -7.36 | 1.94 | +0.025 | 1.00 | pass |
| clk_q | delay | fall | g56 | std_dev | 49.74 ± 2.47 | 49.24 | 47.72 | -0.495 | 1.00 | pass |
| clk_q | delay | fall | g56 | skewness | 0.397 ± 0.163 | 0.394 | 0.062 | -0.0029 | 0.400 | pass |
| clk_q | delay | fall | g63 | mean_shift | -11.23 ± 5.57 | -11.13 | 1.91 | +0.101 | 1.00 | pass |
| clk_q | delay | fall | g63 | std_dev | 78.75 ± 3.42 | 78.55 | 79.08 | -0.196 | 1.00 | pass |
| clk_q | delay | fall | g63 | skewness | 0.081 ± 0.126 | 0.076 | 0.076 | -0.0057 | 0.400 | pass |
| clk_q | delay | fall | g65 | mean_shift | -11.95 ± 5.68 | -11.92 | 1.95 | +0.032 | 1.00 | pass |
| clk_q | delay | fall | g65 | std_dev | 80.37 ± 3.49 | 80.37 | 80.30 | +0.000 | 1.00 | pass |
| clk_q | delay | fall | g65 | skewness | 0.113 ± 0.127 | 0.109 | 0.073 | -0.0038 | 0.400 | pass |
| clk_q | delay | fall | u0 | mean_shift | -2.22 ± 1.23 | -2.24 | 0.73 | -0.026 | 1.00 | pass |
| clk_q | delay | fall | u0 | std_dev | 17.46 ± 0.85 | 17.43 | 17.18 | -0.028 | 1.00 | pass |
| clk_q | delay | fall | u0 | skewness | 0.485 ± 0.137 | 0.432 | 0.033 | -0.0538 | 0.400 | pass |
| clk_q | delay | fall | u1 | mean_shift | -1.71 ± 1.01 | -1.68 | 1.00 | +0.030 | 1.00 | pass |
| clk_q | delay | fall | u1 | std_dev | 14.22 ± 0.68 | 14.15 | 14.00 | -0.076 | 1.00 | pass |
| clk_q | delay | fall | u1 | skewness | 0.495 ± 0.143 | 0.391 | 0.050 | -0.1041 | 0.400 | pass |
| clk_q | delay | fall | u2 | mean_shift | -4.41 ± 1.98 | -4.32 | 0.88 | +0.091 | 1.00 | pass |
| clk_q | delay | fall | u2 | std_dev | 27.96 ± 1.25 | 27.56 | 27.36 | -0.404 | 1.00 | pass |
| clk_q | delay | fall | u2 | skewness | 0.150 ± 0.137 | 0.134 | 0.015 | -0.0158 | 0.400 | pass |
| clk_q | delay | fall | u3 | mean_shift | -9.02 ± 4.17 | -8.99 | 1.79 | +0.028 | 1.00 | pass |
| clk_q | delay | fall | u3 | std_dev | 59.04 ± 2.63 | 58.49 | 57.60 | -0.550 | 1.00 | pass |
| clk_q | delay | fall | u3 | skewness | 0.191 ± 0.135 | 0.197 | 0.056 | +0.0056 | 0.400 | pass |
| clk_q | slew | rise | g03 | mean_shift | 0.06 ± 0.19 | 0.06 | 0.10 | -0.003 | 1.00 | pass |
| clk_q | slew | rise | g03 | std_dev | 2.70 ± 0.14 | 2.66 | 2.48 | -0.040 | 1.00 | pass |
| clk_q | slew | rise | g03 | skewness | 0.188 ± 0.165 | 0.200 | 0.150 | +0.0126 | 0.400 | pass |
| clk_q | slew | rise | g05 | mean_shift | 0.11 ± 1.16 | 0.10 | 0.37 | -0.009 | 1.00 | pass |
| clk_q | slew | rise | g05 | std_dev | 16.43 ± 0.81 | 16.41 | 15.51 | -0.022 | 1.00 | pass |
| clk_q | slew | rise | g05 | skewness | 0.188 ± 0.162 | 0.192 | 0.146 | +0.0038 | 0.400 | pass |
| clk_q | slew | rise | g30 | mean_shift | 0.05 ± 0.05 | 0.06 | 0.05 | +0.004 | 1.00 | pass |
| clk_q | slew | rise | g30 | std_dev | 0.65 ± 0.03 | 0.65 | 0.61 | +0.005 | 1.00 | pass |
| clk_q | slew | rise | g30 | skewness | 0.180 ± 0.153 | 0.174 | 0.187 | -0.0051 | 0.400 | pass |
| clk_q | slew | rise | g33 | mean_shift | 0.05 ± 0.19 | 0.06 | 0.09 | +0.005 | 1.00 | pass |
| clk_q | slew | rise | g33 | std_dev | 2.70 ± 0.14 | 2.66 | 2.48 | -0.038 | 1.00 | pass |
| clk_q | slew | rise | g33 | skewness | 0.188 ± 0.165 | 0.204 | 0.153 | +0.0158 | 0.400 | pass |
| clk_q | slew | rise | g35 | mean_shift | 0.11 ± 1.16 | 0.11 | 0.38 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | g35 | std_dev | 16.43 ± 0.81 | 16.40 | 15.51 | -0.024 | 1.00 | pass |
| clk_q | slew | rise | g35 | skewness | 0.188 ± 0.162 | 0.192 | 0.146 | +0.0038 | 0.400 | pass |
| clk_q | slew | rise | g36 | mean_shift | 0.26 ± 3.04 | 0.24 | 0.95 | -0.017 | 1.00 | pass |
| clk_q | slew | rise | g36 | std_dev | 43.02 ± 2.11 | 43.02 | 40.70 | -0.002 | 1.00 | pass |
| clk_q | slew | rise | g36 | skewness | 0.187 ± 0.161 | 0.191 | 0.145 | +0.0040 | 0.400 | pass |
| clk_q | slew | rise | g50 | mean_shift | 0.06 ± 0.05 | 0.05 | 0.05 | -0.003 | 1.00 | pass |
| clk_q | slew | rise | g50 | std_dev | 0.64 ± 0.03 | 0.65 | 0.61 | +0.005 | 1.00 | pass |
| clk_q | slew | rise | g50 | skewness | 0.182 ± 0.152 | 0.173 | 0.192 | -0.0094 | 0.400 | pass |
| clk_q | slew | rise | g53 | mean_shift | 0.07 ± 0.19 | 0.05 | 0.09 | -0.021 | 1.00 | pass |
| clk_q | slew | rise | g53 | std_dev | 2.70 ± 0.14 | 2.66 | 2.48 | -0.036 | 1.00 | pass |
| clk_q | slew | rise | g53 | skewness | 0.188 ± 0.165 | 0.204 | 0.153 | +0.0162 | 0.400 | pass |
| clk_q | slew | rise | g55 | mean_shift | 0.08 ± 1.16 | 0.10 | 0.36 | +0.015 | 1.00 | pass |
| clk_q | slew | rise | g55 | std_dev | 16.43 ± 0.81 | 16.41 | 15.52 | -0.017 | 1.00 | pass |
| clk_q | slew | rise | g55 | skewness | 0.188 ± 0.162 | 0.191 | 0.147 | +0.0034 | 0.400 | pass |
| clk_q | slew | rise | g56 | mean_shift | 0.30 ± 3.04 | 0.23 | 0.94 | -0.073 | 1.00 | pass |
| clk_q | slew | rise | g56 | std_dev | 43.02 ± 2.11 | 43.02 | 40.70 | -0.003 | 1.00 | pass |
| clk_q | slew | rise | g56 | skewness | 0.187 ± 0.161 | 0.190 | 0.145 | +0.0034 | 0.400 | pass |
| clk_q | slew | rise | g63 | mean_shift | 0.09 ± 0.19 | 0.07 | 0.11 | -0.017 | 1.00 | pass |
| clk_q | slew | rise | g63 | std_dev | 2.70 ± 0.14 | 2.66 | 2.48 | -0.037 | 1.00 | pass |
| clk_q | slew | rise | g63 | skewness | 0.186 ± 0.165 | 0.208 | 0.157 | +0.0216 | 0.400 | pass |
| clk_q | slew | rise | g65 | mean_shift | 0.11 ± 1.16 | 0.06 | 0.33 | -0.048 | 1.00 | pass |
| clk_q | slew | rise | g65 | std_dev | 16.43 ± 0.81 | 16.42 | 15.53 | -0.005 | 1.00 | pass |
| clk_q | slew | rise | g65 | skewness | 0.188 ± 0.162 | 0.193 | 0.147 | +0.0049 | 0.400 | pass |
| clk_q | slew | rise | u0 | mean_shift | 0.07 ± 0.72 | 0.08 | 0.24 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | u0 | std_dev | 10.19 ± 0.50 | 10.20 | 9.63 | +0.009 | 1.00 | pass |
| clk_q | slew | rise | u0 | skewness | 0.187 ± 0.162 | 0.193 | 0.147 | +0.0056 | 0.400 | pass |
| clk_q | slew | rise | u1 | mean_shift | 0.07 ± 0.07 | 0.06 | 0.06 | -0.011 | 1.00 | pass |
| clk_q | slew | rise | u1 | std_dev | 0.99 ± 0.05 | 0.99 | 0.92 | -0.002 | 1.00 | pass |
| clk_q | slew | rise | u1 | skewness | 0.181 ± 0.158 | 0.186 | 0.151 | +0.0051 | 0.400 | pass |
| clk_q | slew | rise | u2 | mean_shift | 0.06 ± 0.13 | 0.06 | 0.08 | -0.004 | 1.00 | pass |
| clk_q | slew | rise | u2 | std_dev | 1.81 ± 0.09 | 1.81 | 1.67 | -0.005 | 1.00 | pass |
| clk_q | slew | rise | u2 | skewness | 0.191 ± 0.164 | 0.197 | 0.148 | +0.0063 | 0.400 | pass |
| clk_q | slew | rise | u3 | mean_shift | 0.18 ± 1.88 | 0.14 | 0.57 | -0.044 | 1.00 | pass |
| clk_q | slew | rise | u3 | std_dev | 26.58 ± 1.30 | 26.55 | 25.11 | -0.034 | 1.00 | pass |
| clk_q | slew | rise | u3 | skewness | 0.187 ± 0.161 | 0.191 | 0.146 | +0.0039 | 0.400 | pass |
| clk_q | slew | fall | g03 | mean_shift | -0.63 ± 0.24 | -0.54 | -0.17 | +0.087 | 1.00 | pass |
| clk_q | slew | fall | g03 | std_dev | 3.46 ± 0.14 | 2.96 | 2.96 | -0.497 | 1.00 | pass |
| clk_q | slew | fall | g03 | skewness | 0.143 ± 0.111 | 0.362 | 0.086 | +0.2181 | 0.400 | pass |
| clk_q | slew | fall | g05 | mean_shift | -0.49 ± 0.75 | -0.65 | 0.61 | -0.166 | 1.00 | pass |
| clk_q | slew | fall | g05 | std_dev | 10.60 ± 0.65 | 10.69 | 10.49 | +0.084 | 1.00 | pass |
| clk_q | slew | fall | g05 | skewness | 0.511 ± 0.212 | 0.467 | 0.261 | -0.0444 | 0.400 | pass |
| clk_q | slew | fall | g30 | mean_shift | -0.01 ± 0.16 | -0.16 | 0.09 | -0.151 | 1.00 | pass |
| clk_q | slew | fall | g30 | std_dev | 2.21 ± 0.10 | 2.18 | 2.17 | -0.038 | 1.00 | pass |
| clk_q | slew | fall | g30 | skewness | 0.519 ± 0.128 | 0.124 | -0.067 | -0.3953 | 0.400 | pass |
| clk_q | slew | fall | g33 | mean_shift | -0.35 ± 0.24 | -0.42 | -0.07 | -0.079 | 1.00 | pass |
| clk_q | slew | fall | g33 | std_dev | 3.45 ± 0.15 | 2.91 | 2.91 | -0.536 | 1.00 | pass |
| clk_q | slew | fall | g33 | skewness | 0.324 ± 0.115 | 0.344 | 0.076 | +0.0194 | 0.400 | pass |
| clk_q | slew | fall | g35 | mean_shift | -0.46 ± 0.75 | -0.68 | 0.58 | -0.219 | 1.00 | pass |
| clk_q | slew | fall | g35 | std_dev | 10.60 ± 0.65 | 10.68 | 10.48 | +0.079 | 1.00 | pass |
| clk_q | slew | fall | g35 | skewness | 0.511 ± 0.212 | 0.467 | 0.260 | -0.0446 | 0.400 | pass |
| clk_q | slew | fall | g36 | mean_shift | -1.91 ± 2.22 | -1.89 | 1.43 | +0.013 | 1.00 | pass |
| clk_q | slew | fall | g36 | std_dev | 31.33 ± 1.94 | 31.28 | 31.17 | -0.055 | 1.00 | pass |
| clk_q | slew | fall | g36 | skewness | 0.475 ± 0.224 | 0.471 | 0.254 | -0.0041 | 0.400 | pass |
| clk_q | slew | fall | g50 | mean_shift | -0.13 ± 0.14 | -0.14 | 0.06 | -0.012 | 1.00 | pass |
| clk_q | slew | fall | g50 | std_dev | 1.96 ± 0.08 | 1.92 | 1.92 | -0.037 | 1.00 | pass |
| clk_q | slew | fall | g50 | skewness | 0.320 ± 0.117 | 0.150 | 0.017 | -0.1702 | 0.400 | pass |
| clk_q | slew | fall | g53 | mean_shift | -0.44 ± 0.23 | -0.42 | -0.10 | +0.023 | 1.00 | pass |
| clk_q | slew | fall | g53 | std_dev | 3.26 ± 0.14 | 2.74 | 2.75 | -0.513 | 1.00 | pass |
| clk_q | slew | fall | g53 | skewness | 0.217 ± 0.113 | 0.320 | 0.056 | +0.1032 | 0.400 | pass |
| clk_q | slew | fall | g55 | mean_shift | -0.34 ± 0.75 | -0.77 | 0.49 | -0.425 | 1.00 | pass |
| clk_q | slew | fall | g55 | std_dev | 10.57 ± 0.65 | 10.65 | 10.46 | +0.086 | 1.00 | pass |
| clk_q | slew | fall | g55 | skewness | 0.512 ± 0.212 | 0.461 | 0.259 | -0.0514 | 0.400 | pass |
| clk_q | slew | fall | g56 | mean_shift | -1.90 ± 2.22 | -1.91 | 1.42 | -0.008 | 1.00 | pass |
| clk_q | slew | fall | g56 | std_dev | 31.33 ± 1.94 | 31.28 | 31.18 | -0.048 | 1.00 | pass |
| clk_q | slew | fall | g56 | skewness | 0.475 ± 0.224 | 0.471 | 0.253 | -0.0049 | 0.400 | pass |
| clk_q | slew | fall | g63 | mean_shift | -0.42 ± 0.23 | -0.40 | -0.08 | +0.020 | 1.00 | pass |
| clk_q | slew | fall | g63 | std_dev | 3.20 ± 0.14 | 2.70 | 2.70 | -0.500 | 1.00 | pass |
| clk_q | slew | fall | g63 | skewness | 0.227 ± 0.113 | 0.328 | 0.062 | +0.1008 | 0.400 | pass |
| clk_q | slew | fall | g65 | mean_shift | -0.60 ± 0.75 | -0.59 | 0.66 | +0.004 | 1.00 | pass |
| clk_q | slew | fall | g65 | std_dev | 10.55 ± 0.65 | 10.63 | 10.44 | +0.078 | 1.00 | pass |
| clk_q | slew | fall | g65 | skewness | 0.509 ± 0.212 | 0.483 | 0.272 | -0.0260 | 0.400 | pass |
| clk_q | slew | fall | u0 | mean_shift | -0.57 ± 0.44 | -0.61 | 0.19 | -0.040 | 1.00 | pass |
| clk_q | slew | fall | u0 | std_dev | 6.25 ± 0.37 | 6.33 | 6.22 | +0.085 | 1.00 | pass |
| clk_q | slew | fall | u0 | skewness | 0.488 ± 0.213 | 0.393 | 0.210 | -0.0951 | 0.400 | pass |
| clk_q | slew | fall | u1 | mean_shift | -0.14 ± 0.20 | -0.16 | 0.14 | -0.022 | 1.00 | pass |
| clk_q | slew | fall | u1 | std_dev | 2.80 ± 0.12 | 2.66 | 2.66 | -0.140 | 1.00 | pass |
| clk_q | slew | fall | u1 | skewness | 0.406 ± 0.120 | 0.234 | 0.024 | -0.1721 | 0.400 | pass |
| clk_q | slew | fall | u2 | mean_shift | -0.13 ± 0.22 | -0.23 | 0.05 | -0.098 | 1.00 | pass |
| clk_q | slew | fall | u2 | std_dev | 3.08 ± 0.13 | 2.66 | 2.66 | -0.421 | 1.00 | pass |
| clk_q | slew | fall | u2 | skewness | 0.340 ± 0.120 | 0.308 | 0.079 | -0.0322 | 0.400 | pass |
| clk_q | slew | fall | u3 | mean_shift | -1.00 ± 1.30 | -1.16 | 0.89 | -0.159 | 1.00 | pass |
| clk_q | slew | fall | u3 | std_dev | 18.44 ± 1.14 | 18.43 | 18.26 | -0.012 | 1.00 | pass |
| clk_q | slew | fall | u3 | skewness | 0.499 ± 0.220 | 0.475 | 0.263 | -0.0239 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | fall | g44 | skewness | 0.049 | 0.022 | -0.0266 | 0.100 | pass |
| clk_q | delay | rise | g05 | skewness | 0.099 | 0.087 | -0.0117 | 0.100 | pass |
| clk_q | slew | fall | g54 | skewness | 0.047 | 0.075 | +0.0277 | 0.100 | pass |
| clk_q | slew | rise | g50 | skewness | 0.210 | 0.192 | -0.0179 | 0.100 | pass |

Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:

- clk_q delay fall: cross-validation std_dev at x0b (load 0.0507578 left out, none bilinear linear): +0.618 ps, limit 0.500 ps
- clk_q slew fall: cross-validation std_dev at g02 (load 0.00349805 left out, none bilinear linear): -0.747 ps, limit 0.500 ps

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002036 | 0.002037 |
| D | 0.001989 | 0.001926 |
| DE | 0.003601 | 0.003587 |
