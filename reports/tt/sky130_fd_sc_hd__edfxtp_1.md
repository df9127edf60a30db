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

Fitted from training seeds 10001 to 10060 at 4 by 4 training points (transitions 0.01, 0.0531329, 0.282311, 1.5 ns; loads 0.0005, 0.00349805, 0.0244727, 0.171214 pF), 84 one-sigma sensitivity decks, linear interpolation of the fitted coefficients (anchor linear), and 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Pre-check of the interpolation

Linear std dev and the curvature's mean shift from the one-sigma sensitivity decks, interpolated from the training points, against the same figures simulated at every point outside training. The worst point per arc, quantity and edge:

| arc | quantity | edge | point | figure | simulated | interpolated | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | fall | g30 | std_dev | 13.809 | 14.938 | +1.129 | 0.20 | miss |
| clk_q | delay | rise | g53 | std_dev | 36.439 | 35.588 | -0.851 | 0.20 | miss |
| clk_q | slew | fall | g55 | mean_shift | 1.510 | 0.201 | -1.309 | 0.20 | miss |
| clk_q | slew | rise | g65 | mean_shift | 0.300 | 0.705 | +0.405 | 0.20 | miss |

212 of 296 pre-check comparisons pass. Where they miss, the sensitivities do not interpolate within the bound, which is why the fit takes each point's linear terms from its own one-sigma decks and interpolates only what it fits (README, Sensitivity fit).

### Fits at the training points

Kept quadratic parameters and the leave-one-out residual of each fit. The sizing rule keeps the residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | point | quadratic parameters | residual (ps) | rule |
|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | x31.delvto x22.delvto | 0.366 | met |
| clk_q | delay | rise | g02 | x31.delvto x22.delvto | 0.403 | met |
| clk_q | delay | rise | g04 | x31.delvto x6.delvto | 0.512 | met |
| clk_q | delay | rise | g06 | x6.delvto x31.delvto | 0.637 | met |
| clk_q | delay | rise | g20 | x31.delvto x22.delvto | 0.370 | met |
| clk_q | delay | rise | g22 | x31.delvto x22.delvto | 0.406 | met |
| clk_q | delay | rise | g24 | x31.delvto x6.delvto | 0.512 | met |
| clk_q | delay | rise | g26 | x6.delvto x31.delvto | 0.644 | met |
| clk_q | delay | rise | g40 | x31.delvto x22.delvto | 0.308 | met |
| clk_q | delay | rise | g42 | x31.delvto x22.delvto | 0.345 | met |
| clk_q | delay | rise | g44 | x31.delvto x6.delvto | 0.426 | met |
| clk_q | delay | rise | g46 | x6.delvto x31.delvto | 0.605 | met |
| clk_q | delay | rise | g60 | x31.delvto x22.delvto | 0.666 | met |
| clk_q | delay | rise | g62 | x31.delvto x22.delvto | 0.692 | met |
| clk_q | delay | rise | g64 | x31.delvto x6.delvto | 0.806 | met |
| clk_q | delay | rise | g66 | x31.delvto x6.delvto | 0.883 | met |
| clk_q | delay | fall | g00 | x18.delvto x13.delvto | 0.860 | met |
| clk_q | delay | fall | g02 | x18.delvto x13.delvto | 0.831 | met |
| clk_q | delay | fall | g04 | x18.delvto x13.delvto | 0.806 | met |
| clk_q | delay | fall | g06 | x18.delvto x13.delvto | 0.901 | met |
| clk_q | delay | fall | g20 | x18.delvto x31.delvto | 0.847 | met |
| clk_q | delay | fall | g22 | x18.delvto x13.delvto | 0.856 | met |
| clk_q | delay | fall | g24 | x18.delvto x13.delvto | 0.777 | met |
| clk_q | delay | fall | g26 | x18.delvto x13.delvto | 0.882 | met |
| clk_q | delay | fall | g40 | x31.delvto x18.delvto | 0.613 | met |
| clk_q | delay | fall | g42 | x31.delvto x18.delvto | 0.625 | met |
| clk_q | delay | fall | g44 | x31.delvto x18.delvto | 0.528 | met |
| clk_q | delay | fall | g46 | x18.delvto x31.delvto | 0.466 | met |
| clk_q | delay | fall | g60 | x31.delvto x18.delvto | 0.962 | met |
| clk_q | delay | fall | g62 | x31.delvto x18.delvto | 0.999 | met |
| clk_q | delay | fall | g64 | x31.delvto x18.delvto | 0.825 | met |
| clk_q | delay | fall | g66 | x31.delvto x18.delvto | 0.902 | met |
| clk_q | slew | rise | g00 | x10.delvto x6.delvto | 0.028 | met |
| clk_q | slew | rise | g02 | x6.delvto x10.delvto | 0.029 | met |
| clk_q | slew | rise | g04 | x6.delvto x10.delvto | 0.021 | met |
| clk_q | slew | rise | g06 | x6.delvto x10.delvto | 0.126 | met |
| clk_q | slew | rise | g20 | x10.delvto x6.delvto | 0.026 | met |
| clk_q | slew | rise | g22 | x6.delvto x10.delvto | 0.031 | met |
| clk_q | slew | rise | g24 | x6.delvto x10.delvto | 0.024 | met |
| clk_q | slew | rise | g26 | x6.delvto x10.delvto | 0.126 | met |
| clk_q | slew | rise | g40 | x10.delvto x6.delvto | 0.028 | met |
| clk_q | slew | rise | g42 | x6.delvto x10.delvto | 0.028 | met |
| clk_q | slew | rise | g44 | x6.delvto x10.delvto | 0.063 | met |
| clk_q | slew | rise | g46 | x6.delvto x10.delvto | 0.119 | met |
| clk_q | slew | rise | g60 | x10.delvto x6.delvto | 0.027 | met |
| clk_q | slew | rise | g62 | x6.delvto x10.delvto | 0.028 | met |
| clk_q | slew | rise | g64 | x6.delvto x10.delvto | 0.061 | met |
| clk_q | slew | rise | g66 | x6.delvto x10.delvto | 0.118 | met |
| clk_q | slew | fall | g00 | x1.delvto x13.delvto | 0.356 | met |
| clk_q | slew | fall | g02 | x1.delvto x18.delvto | 0.251 | met |
| clk_q | slew | fall | g04 | x18.delvto x13.delvto | 0.561 | met |
| clk_q | slew | fall | g06 | x18.delvto x8.delvto | 0.227 | met |
| clk_q | slew | fall | g20 | x18.delvto x13.delvto | 0.288 | met |
| clk_q | slew | fall | g22 | x1.delvto x18.delvto | 0.144 | met |
| clk_q | slew | fall | g24 | x18.delvto x13.delvto | 0.559 | met |
| clk_q | slew | fall | g26 | x18.delvto x8.delvto | 0.224 | met |
| clk_q | slew | fall | g40 | x1.delvto x13.delvto | 0.101 | met |
| clk_q | slew | fall | g42 | x1.delvto x18.delvto | 0.132 | met |
| clk_q | slew | fall | g44 | x18.delvto x13.delvto | 0.551 | met |
| clk_q | slew | fall | g46 | x18.delvto x8.delvto | 0.215 | met |
| clk_q | slew | fall | g60 | x1.delvto x13.delvto | 0.116 | met |
| clk_q | slew | fall | g62 | x1.delvto x18.delvto | 0.145 | met |
| clk_q | slew | fall | g64 | x18.delvto x13.delvto | 0.575 | met |
| clk_q | slew | fall | g66 | x18.delvto x1.delvto | 0.172 | met |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g03 | mean_shift | 0.18 ± 0.60 | 0.12 | 0.75 | -0.060 | 1.00 | pass |
| clk_q | delay | rise | g03 | std_dev | 8.54 ± 0.40 | 8.62 | 8.30 | +0.080 | 1.00 | pass |
| clk_q | delay | rise | g03 | skewness | 0.128 ± 0.129 | 0.066 | 0.091 | -0.0619 | 0.400 | pass |
| clk_q | delay | rise | g05 | mean_shift | 0.26 ± 1.11 | 0.19 | 0.98 | -0.073 | 1.00 | pass |
| clk_q | delay | rise | g05 | std_dev | 15.71 ± 0.79 | 15.74 | 14.53 | +0.039 | 1.00 | pass |
| clk_q | delay | rise | g05 | skewness | 0.182 ± 0.155 | 0.170 | 0.086 | -0.0125 | 0.400 | pass |
| clk_q | delay | rise | g30 | mean_shift | -0.42 ± 0.73 | -0.45 | 0.62 | -0.024 | 1.00 | pass |
| clk_q | delay | rise | g30 | std_dev | 10.35 ± 0.51 | 10.39 | 10.21 | +0.043 | 1.00 | pass |
| clk_q | delay | rise | g30 | skewness | 0.070 ± 0.141 | 0.039 | 0.096 | -0.0316 | 0.400 | pass |
| clk_q | delay | rise | g33 | mean_shift | -0.37 ± 0.77 | -0.41 | 0.68 | -0.043 | 1.00 | pass |
| clk_q | delay | rise | g33 | std_dev | 10.89 ± 0.54 | 10.95 | 10.64 | +0.058 | 1.00 | pass |
| clk_q | delay | rise | g33 | skewness | 0.073 ± 0.144 | 0.039 | 0.086 | -0.0342 | 0.400 | pass |
| clk_q | delay | rise | g35 | mean_shift | -0.27 ± 1.21 | -0.35 | 0.90 | -0.082 | 1.00 | pass |
| clk_q | delay | rise | g35 | std_dev | 17.08 ± 0.86 | 17.12 | 16.01 | +0.046 | 1.00 | pass |
| clk_q | delay | rise | g35 | skewness | 0.144 ± 0.158 | 0.135 | 0.081 | -0.0092 | 0.400 | pass |
| clk_q | delay | rise | g36 | mean_shift | -0.16 ± 2.46 | -0.26 | 1.33 | -0.095 | 1.00 | pass |
| clk_q | delay | rise | g36 | std_dev | 34.72 ± 1.76 | 34.73 | 32.41 | +0.006 | 1.00 | pass |
| clk_q | delay | rise | g36 | skewness | 0.187 ± 0.160 | 0.179 | 0.109 | -0.0071 | 0.400 | pass |
| clk_q | delay | rise | g50 | mean_shift | -4.12 ± 2.56 | -4.06 | 0.84 | +0.061 | 1.00 | pass |
| clk_q | delay | rise | g50 | std_dev | 36.16 ± 1.66 | 36.27 | 36.37 | +0.117 | 1.00 | pass |
| clk_q | delay | rise | g50 | skewness | 0.037 ± 0.138 | 0.036 | 0.061 | -0.0008 | 0.400 | pass |
| clk_q | delay | rise | g53 | mean_shift | -4.06 ± 2.57 | -4.03 | 0.89 | +0.031 | 1.00 | pass |
| clk_q | delay | rise | g53 | std_dev | 36.30 ± 1.68 | 36.42 | 36.49 | +0.118 | 1.00 | pass |
| clk_q | delay | rise | g53 | skewness | 0.036 ± 0.140 | 0.036 | 0.063 | -0.0004 | 0.400 | pass |
| clk_q | delay | rise | g55 | mean_shift | -3.96 ± 2.72 | -3.99 | 1.08 | -0.035 | 1.00 | pass |
| clk_q | delay | rise | g55 | std_dev | 38.48 ± 1.83 | 38.56 | 38.37 | +0.082 | 1.00 | pass |
| clk_q | delay | rise | g55 | skewness | 0.027 ± 0.150 | 0.032 | 0.069 | +0.0052 | 0.400 | pass |
| clk_q | delay | rise | g56 | mean_shift | -3.84 ± 3.45 | -3.89 | 1.51 | -0.048 | 1.00 | pass |
| clk_q | delay | rise | g56 | std_dev | 48.78 ± 2.38 | 48.81 | 47.61 | +0.034 | 1.00 | pass |
| clk_q | delay | rise | g56 | skewness | 0.064 ± 0.157 | 0.072 | 0.078 | +0.0083 | 0.400 | pass |
| clk_q | delay | rise | g63 | mean_shift | -9.05 ± 5.44 | -9.06 | 1.70 | -0.013 | 1.00 | pass |
| clk_q | delay | rise | g63 | std_dev | 76.99 ± 3.44 | 77.27 | 77.93 | +0.280 | 1.00 | pass |
| clk_q | delay | rise | g63 | skewness | 0.068 ± 0.133 | 0.059 | 0.081 | -0.0089 | 0.400 | pass |
| clk_q | delay | rise | g65 | mean_shift | -8.97 ± 5.51 | -9.04 | 1.87 | -0.063 | 1.00 | pass |
| clk_q | delay | rise | g65 | std_dev | 77.98 ± 3.55 | 78.15 | 78.75 | +0.170 | 1.00 | pass |
| clk_q | delay | rise | g65 | skewness | 0.058 ± 0.138 | 0.052 | 0.087 | -0.0056 | 0.400 | pass |
| clk_q | delay | rise | u0 | mean_shift | 0.21 ± 0.85 | 0.14 | 0.87 | -0.070 | 1.00 | pass |
| clk_q | delay | rise | u0 | std_dev | 12.03 ± 0.60 | 12.08 | 11.22 | +0.054 | 1.00 | pass |
| clk_q | delay | rise | u0 | skewness | 0.161 ± 0.150 | 0.139 | 0.074 | -0.0223 | 0.400 | pass |
| clk_q | delay | rise | u1 | mean_shift | -0.15 ± 0.66 | -0.21 | 0.68 | -0.060 | 1.00 | pass |
| clk_q | delay | rise | u1 | std_dev | 9.37 ± 0.46 | 9.45 | 9.25 | +0.080 | 1.00 | pass |
| clk_q | delay | rise | u1 | skewness | 0.108 ± 0.135 | 0.052 | 0.108 | -0.0560 | 0.400 | pass |
| clk_q | delay | rise | u2 | mean_shift | -2.63 ± 1.78 | -2.63 | 0.67 | +0.001 | 1.00 | pass |
| clk_q | delay | rise | u2 | std_dev | 25.16 ± 1.19 | 25.26 | 25.17 | +0.096 | 1.00 | pass |
| clk_q | delay | rise | u2 | skewness | 0.023 ± 0.143 | 0.018 | 0.049 | -0.0049 | 0.400 | pass |
| clk_q | delay | rise | u3 | mean_shift | -5.99 ± 4.00 | -6.01 | 1.56 | -0.023 | 1.00 | pass |
| clk_q | delay | rise | u3 | std_dev | 56.50 ± 2.66 | 56.60 | 56.56 | +0.103 | 1.00 | pass |
| clk_q | delay | rise | u3 | skewness | 0.036 ± 0.148 | 0.041 | 0.080 | +0.0047 | 0.400 | pass |
| clk_q | delay | fall | g03 | mean_shift | -1.59 ± 1.07 | -1.63 | 0.92 | -0.045 | 1.00 | pass |
| clk_q | delay | fall | g03 | std_dev | 15.07 ± 0.73 | 15.09 | 14.93 | +0.021 | 1.00 | pass |
| clk_q | delay | fall | g03 | skewness | 0.547 ± 0.140 | 0.420 | 0.014 | -0.1268 | 0.400 | pass |
| clk_q | delay | fall | g05 | mean_shift | -2.30 ± 1.40 | -2.35 | 1.00 | -0.046 | 1.00 | pass |
| clk_q | delay | fall | g05 | std_dev | 19.81 ± 1.01 | 19.81 | 19.55 | -0.000 | 1.00 | pass |
| clk_q | delay | fall | g05 | skewness | 0.507 ± 0.145 | 0.435 | 0.059 | -0.0723 | 0.400 | pass |
| clk_q | delay | fall | g30 | mean_shift | -2.07 ± 1.00 | -1.74 | 0.93 | +0.332 | 1.00 | pass |
| clk_q | delay | fall | g30 | std_dev | 14.19 ± 0.68 | 14.00 | 13.77 | -0.182 | 1.00 | pass |
| clk_q | delay | fall | g30 | skewness | 0.400 ± 0.146 | 0.323 | 0.016 | -0.0766 | 0.400 | pass |
| clk_q | delay | fall | g33 | mean_shift | -2.19 ± 1.16 | -2.11 | 0.88 | +0.080 | 1.00 | pass |
| clk_q | delay | fall | g33 | std_dev | 16.46 ± 0.78 | 16.42 | 16.16 | -0.038 | 1.00 | pass |
| clk_q | delay | fall | g33 | skewness | 0.455 ± 0.144 | 0.380 | 0.001 | -0.0746 | 0.400 | pass |
| clk_q | delay | fall | g35 | mean_shift | -2.81 ± 1.50 | -2.90 | 0.93 | -0.088 | 1.00 | pass |
| clk_q | delay | fall | g35 | std_dev | 21.18 ± 1.07 | 21.13 | 20.70 | -0.044 | 1.00 | pass |
| clk_q | delay | fall | g35 | skewness | 0.502 ± 0.148 | 0.442 | 0.048 | -0.0610 | 0.400 | pass |
| clk_q | delay | fall | g36 | mean_shift | -3.64 ± 2.38 | -3.64 | 1.73 | -0.002 | 1.00 | pass |
| clk_q | delay | fall | g36 | std_dev | 33.62 ± 1.91 | 33.48 | 32.86 | -0.142 | 1.00 | pass |
| clk_q | delay | fall | g36 | skewness | 0.577 ± 0.178 | 0.518 | 0.120 | -0.0591 | 0.400 | pass |
| clk_q | delay | fall | g50 | mean_shift | -5.82 ± 2.67 | -5.65 | 1.02 | +0.172 | 1.00 | pass |
| clk_q | delay | fall | g50 | std_dev | 37.77 ± 1.66 | 37.76 | 37.70 | -0.009 | 1.00 | pass |
| clk_q | delay | fall | g50 | skewness | 0.080 ± 0.131 | 0.064 | 0.024 | -0.0160 | 0.400 | pass |
| clk_q | delay | fall | g53 | mean_shift | -6.01 ± 2.75 | -5.95 | 1.01 | +0.052 | 1.00 | pass |
| clk_q | delay | fall | g53 | std_dev | 38.84 ± 1.71 | 38.79 | 38.61 | -0.053 | 1.00 | pass |
| clk_q | delay | fall | g53 | skewness | 0.106 ± 0.131 | 0.093 | 0.024 | -0.0132 | 0.400 | pass |
| clk_q | delay | fall | g55 | mean_shift | -6.56 ± 2.93 | -6.66 | 1.12 | -0.095 | 1.00 | pass |
| clk_q | delay | fall | g55 | std_dev | 41.41 ± 1.86 | 41.29 | 40.64 | -0.122 | 1.00 | pass |
| clk_q | delay | fall | g55 | skewness | 0.191 ± 0.137 | 0.187 | 0.037 | -0.0044 | 0.400 | pass |
| clk_q | delay | fall | g56 | mean_shift | -7.39 ± 3.52 | -7.39 | 1.94 | -0.000 | 1.00 | pass |
| clk_q | delay | fall | g56 | std_dev | 49.74 ± 2.47 | 49.54 | 47.99 | -0.200 | 1.00 | pass |
| clk_q | delay | fall | g56 | skewness | 0.397 ± 0.163 | 0.388 | 0.060 | -0.0086 | 0.400 | pass |
| clk_q | delay | fall | g63 | mean_shift | -11.23 ± 5.57 | -11.26 | 1.74 | -0.034 | 1.00 | pass |
| clk_q | delay | fall | g63 | std_dev | 78.75 ± 3.42 | 78.80 | 79.19 | +0.055 | 1.00 | pass |
| clk_q | delay | fall | g63 | skewness | 0.081 ± 0.126 | 0.061 | 0.056 | -0.0202 | 0.400 | pass |
| clk_q | delay | fall | g65 | mean_shift | -11.95 ± 5.68 | -11.99 | 1.82 | -0.041 | 1.00 | pass |
| clk_q | delay | fall | g65 | std_dev | 80.37 ± 3.49 | 80.33 | 80.22 | -0.040 | 1.00 | pass |
| clk_q | delay | fall | g65 | skewness | 0.113 ± 0.127 | 0.102 | 0.065 | -0.0117 | 0.400 | pass |
| clk_q | delay | fall | u0 | mean_shift | -2.22 ± 1.23 | -2.20 | 0.81 | +0.017 | 1.00 | pass |
| clk_q | delay | fall | u0 | std_dev | 17.46 ± 0.85 | 17.50 | 17.28 | +0.034 | 1.00 | pass |
| clk_q | delay | fall | u0 | skewness | 0.485 ± 0.137 | 0.411 | 0.033 | -0.0743 | 0.400 | pass |
| clk_q | delay | fall | u1 | mean_shift | -1.71 ± 1.01 | -1.61 | 1.01 | +0.094 | 1.00 | pass |
| clk_q | delay | fall | u1 | std_dev | 14.22 ± 0.68 | 14.23 | 14.00 | +0.008 | 1.00 | pass |
| clk_q | delay | fall | u1 | skewness | 0.495 ± 0.143 | 0.369 | 0.017 | -0.1263 | 0.400 | pass |
| clk_q | delay | fall | u2 | mean_shift | -4.41 ± 1.98 | -4.32 | 0.87 | +0.083 | 1.00 | pass |
| clk_q | delay | fall | u2 | std_dev | 27.96 ± 1.25 | 27.89 | 27.62 | -0.066 | 1.00 | pass |
| clk_q | delay | fall | u2 | skewness | 0.150 ± 0.137 | 0.126 | 0.002 | -0.0238 | 0.400 | pass |
| clk_q | delay | fall | u3 | mean_shift | -9.02 ± 4.17 | -9.09 | 1.70 | -0.076 | 1.00 | pass |
| clk_q | delay | fall | u3 | std_dev | 59.04 ± 2.63 | 59.02 | 58.10 | -0.020 | 1.00 | pass |
| clk_q | delay | fall | u3 | skewness | 0.191 ± 0.135 | 0.185 | 0.050 | -0.0061 | 0.400 | pass |
| clk_q | slew | rise | g03 | mean_shift | 0.06 ± 0.19 | 0.06 | 0.10 | +0.000 | 1.00 | pass |
| clk_q | slew | rise | g03 | std_dev | 2.70 ± 0.14 | 2.71 | 2.52 | +0.004 | 1.00 | pass |
| clk_q | slew | rise | g03 | skewness | 0.188 ± 0.165 | 0.188 | 0.143 | +0.0004 | 0.400 | pass |
| clk_q | slew | rise | g05 | mean_shift | 0.11 ± 1.16 | 0.12 | 0.38 | +0.007 | 1.00 | pass |
| clk_q | slew | rise | g05 | std_dev | 16.43 ± 0.81 | 16.42 | 15.53 | -0.004 | 1.00 | pass |
| clk_q | slew | rise | g05 | skewness | 0.188 ± 0.162 | 0.191 | 0.146 | +0.0033 | 0.400 | pass |
| clk_q | slew | rise | g30 | mean_shift | 0.05 ± 0.05 | 0.06 | 0.05 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | g30 | std_dev | 0.65 ± 0.03 | 0.65 | 0.61 | +0.004 | 1.00 | pass |
| clk_q | slew | rise | g30 | skewness | 0.180 ± 0.153 | 0.172 | 0.178 | -0.0074 | 0.400 | pass |
| clk_q | slew | rise | g33 | mean_shift | 0.05 ± 0.19 | 0.06 | 0.09 | +0.006 | 1.00 | pass |
| clk_q | slew | rise | g33 | std_dev | 2.70 ± 0.14 | 2.71 | 2.53 | +0.011 | 1.00 | pass |
| clk_q | slew | rise | g33 | skewness | 0.188 ± 0.165 | 0.193 | 0.143 | +0.0049 | 0.400 | pass |
| clk_q | slew | rise | g35 | mean_shift | 0.11 ± 1.16 | 0.12 | 0.38 | +0.008 | 1.00 | pass |
| clk_q | slew | rise | g35 | std_dev | 16.43 ± 0.81 | 16.42 | 15.53 | -0.005 | 1.00 | pass |
| clk_q | slew | rise | g35 | skewness | 0.188 ± 0.162 | 0.192 | 0.146 | +0.0036 | 0.400 | pass |
| clk_q | slew | rise | g36 | mean_shift | 0.26 ± 3.04 | 0.28 | 0.98 | +0.019 | 1.00 | pass |
| clk_q | slew | rise | g36 | std_dev | 43.02 ± 2.11 | 43.02 | 40.68 | -0.007 | 1.00 | pass |
| clk_q | slew | rise | g36 | skewness | 0.187 ± 0.161 | 0.189 | 0.144 | +0.0029 | 0.400 | pass |
| clk_q | slew | rise | g50 | mean_shift | 0.06 ± 0.05 | 0.05 | 0.05 | -0.003 | 1.00 | pass |
| clk_q | slew | rise | g50 | std_dev | 0.64 ± 0.03 | 0.64 | 0.61 | +0.001 | 1.00 | pass |
| clk_q | slew | rise | g50 | skewness | 0.182 ± 0.152 | 0.165 | 0.177 | -0.0179 | 0.400 | pass |
| clk_q | slew | rise | g53 | mean_shift | 0.07 ± 0.19 | 0.07 | 0.10 | -0.006 | 1.00 | pass |
| clk_q | slew | rise | g53 | std_dev | 2.70 ± 0.14 | 2.72 | 2.53 | +0.017 | 1.00 | pass |
| clk_q | slew | rise | g53 | skewness | 0.188 ± 0.165 | 0.195 | 0.147 | +0.0063 | 0.400 | pass |
| clk_q | slew | rise | g55 | mean_shift | 0.08 ± 1.16 | 0.12 | 0.39 | +0.042 | 1.00 | pass |
| clk_q | slew | rise | g55 | std_dev | 16.43 ± 0.81 | 16.43 | 15.53 | +0.003 | 1.00 | pass |
| clk_q | slew | rise | g55 | skewness | 0.188 ± 0.162 | 0.193 | 0.147 | +0.0045 | 0.400 | pass |
| clk_q | slew | rise | g56 | mean_shift | 0.30 ± 3.04 | 0.28 | 0.97 | -0.027 | 1.00 | pass |
| clk_q | slew | rise | g56 | std_dev | 43.02 ± 2.11 | 43.01 | 40.67 | -0.016 | 1.00 | pass |
| clk_q | slew | rise | g56 | skewness | 0.187 ± 0.161 | 0.189 | 0.144 | +0.0024 | 0.400 | pass |
| clk_q | slew | rise | g63 | mean_shift | 0.09 ± 0.19 | 0.08 | 0.12 | -0.011 | 1.00 | pass |
| clk_q | slew | rise | g63 | std_dev | 2.70 ± 0.14 | 2.69 | 2.51 | -0.007 | 1.00 | pass |
| clk_q | slew | rise | g63 | skewness | 0.186 ± 0.165 | 0.192 | 0.148 | +0.0065 | 0.400 | pass |
| clk_q | slew | rise | g65 | mean_shift | 0.11 ± 1.16 | 0.14 | 0.42 | +0.035 | 1.00 | pass |
| clk_q | slew | rise | g65 | std_dev | 16.43 ± 0.81 | 16.39 | 15.51 | -0.035 | 1.00 | pass |
| clk_q | slew | rise | g65 | skewness | 0.188 ± 0.162 | 0.190 | 0.146 | +0.0027 | 0.400 | pass |
| clk_q | slew | rise | u0 | mean_shift | 0.07 ± 0.72 | 0.08 | 0.25 | +0.010 | 1.00 | pass |
| clk_q | slew | rise | u0 | std_dev | 10.19 ± 0.50 | 10.18 | 9.62 | -0.002 | 1.00 | pass |
| clk_q | slew | rise | u0 | skewness | 0.187 ± 0.162 | 0.193 | 0.147 | +0.0059 | 0.400 | pass |
| clk_q | slew | rise | u1 | mean_shift | 0.07 ± 0.07 | 0.06 | 0.06 | -0.008 | 1.00 | pass |
| clk_q | slew | rise | u1 | std_dev | 0.99 ± 0.05 | 0.99 | 0.92 | -0.000 | 1.00 | pass |
| clk_q | slew | rise | u1 | skewness | 0.181 ± 0.158 | 0.169 | 0.145 | -0.0117 | 0.400 | pass |
| clk_q | slew | rise | u2 | mean_shift | 0.06 ± 0.13 | 0.06 | 0.08 | +0.002 | 1.00 | pass |
| clk_q | slew | rise | u2 | std_dev | 1.81 ± 0.09 | 1.83 | 1.70 | +0.020 | 1.00 | pass |
| clk_q | slew | rise | u2 | skewness | 0.191 ± 0.164 | 0.192 | 0.143 | +0.0009 | 0.400 | pass |
| clk_q | slew | rise | u3 | mean_shift | 0.18 ± 1.88 | 0.19 | 0.61 | +0.005 | 1.00 | pass |
| clk_q | slew | rise | u3 | std_dev | 26.58 ± 1.30 | 26.57 | 25.12 | -0.012 | 1.00 | pass |
| clk_q | slew | rise | u3 | skewness | 0.187 ± 0.161 | 0.190 | 0.145 | +0.0032 | 0.400 | pass |
| clk_q | slew | fall | g03 | mean_shift | -0.63 ± 0.24 | -0.40 | 0.04 | +0.231 | 1.00 | pass |
| clk_q | slew | fall | g03 | std_dev | 3.46 ± 0.14 | 3.66 | 3.70 | +0.199 | 1.00 | pass |
| clk_q | slew | fall | g03 | skewness | 0.143 ± 0.111 | 0.350 | 0.024 | +0.2064 | 0.400 | pass |
| clk_q | slew | fall | g05 | mean_shift | -0.49 ± 0.75 | -0.89 | 0.33 | -0.410 | 1.00 | pass |
| clk_q | slew | fall | g05 | std_dev | 10.60 ± 0.65 | 10.52 | 10.36 | -0.085 | 1.00 | pass |
| clk_q | slew | fall | g05 | skewness | 0.511 ± 0.212 | 0.410 | 0.227 | -0.1011 | 0.400 | pass |
| clk_q | slew | fall | g30 | mean_shift | -0.01 ± 0.16 | -0.15 | 0.10 | -0.140 | 1.00 | pass |
| clk_q | slew | fall | g30 | std_dev | 2.21 ± 0.10 | 2.18 | 2.17 | -0.033 | 1.00 | pass |
| clk_q | slew | fall | g30 | skewness | 0.519 ± 0.128 | 0.232 | 0.016 | -0.2874 | 0.400 | pass |
| clk_q | slew | fall | g33 | mean_shift | -0.35 ± 0.24 | -0.32 | 0.12 | +0.026 | 1.00 | pass |
| clk_q | slew | fall | g33 | std_dev | 3.45 ± 0.15 | 3.71 | 3.74 | +0.259 | 1.00 | pass |
| clk_q | slew | fall | g33 | skewness | 0.324 ± 0.115 | 0.386 | 0.036 | +0.0614 | 0.400 | pass |
| clk_q | slew | fall | g35 | mean_shift | -0.46 ± 0.75 | -0.90 | 0.33 | -0.442 | 1.00 | pass |
| clk_q | slew | fall | g35 | std_dev | 10.60 ± 0.65 | 10.51 | 10.35 | -0.091 | 1.00 | pass |
| clk_q | slew | fall | g35 | skewness | 0.511 ± 0.212 | 0.409 | 0.227 | -0.1022 | 0.400 | pass |
| clk_q | slew | fall | g36 | mean_shift | -1.91 ± 2.22 | -1.92 | 1.42 | -0.015 | 1.00 | pass |
| clk_q | slew | fall | g36 | std_dev | 31.33 ± 1.94 | 31.22 | 31.14 | -0.113 | 1.00 | pass |
| clk_q | slew | fall | g36 | skewness | 0.475 ± 0.224 | 0.460 | 0.249 | -0.0154 | 0.400 | pass |
| clk_q | slew | fall | g50 | mean_shift | -0.13 ± 0.14 | -0.12 | 0.08 | +0.004 | 1.00 | pass |
| clk_q | slew | fall | g50 | std_dev | 1.96 ± 0.08 | 1.95 | 1.93 | -0.012 | 1.00 | pass |
| clk_q | slew | fall | g50 | skewness | 0.320 ± 0.117 | 0.174 | 0.024 | -0.1458 | 0.400 | pass |
| clk_q | slew | fall | g53 | mean_shift | -0.44 ± 0.23 | -0.27 | 0.11 | +0.171 | 1.00 | pass |
| clk_q | slew | fall | g53 | std_dev | 3.26 ± 0.14 | 3.44 | 3.48 | +0.180 | 1.00 | pass |
| clk_q | slew | fall | g53 | skewness | 0.217 ± 0.113 | 0.365 | 0.036 | +0.1480 | 0.400 | pass |
| clk_q | slew | fall | g55 | mean_shift | -0.34 ± 0.75 | -0.92 | 0.32 | -0.572 | 1.00 | pass |
| clk_q | slew | fall | g55 | std_dev | 10.57 ± 0.65 | 10.55 | 10.39 | -0.013 | 1.00 | pass |
| clk_q | slew | fall | g55 | skewness | 0.512 ± 0.212 | 0.410 | 0.228 | -0.1022 | 0.400 | pass |
| clk_q | slew | fall | g56 | mean_shift | -1.90 ± 2.22 | -1.92 | 1.42 | -0.021 | 1.00 | pass |
| clk_q | slew | fall | g56 | std_dev | 31.33 ± 1.94 | 31.26 | 31.19 | -0.064 | 1.00 | pass |
| clk_q | slew | fall | g56 | skewness | 0.475 ± 0.224 | 0.462 | 0.251 | -0.0132 | 0.400 | pass |
| clk_q | slew | fall | g63 | mean_shift | -0.42 ± 0.23 | -0.25 | 0.13 | +0.168 | 1.00 | pass |
| clk_q | slew | fall | g63 | std_dev | 3.20 ± 0.14 | 3.39 | 3.43 | +0.191 | 1.00 | pass |
| clk_q | slew | fall | g63 | skewness | 0.227 ± 0.113 | 0.378 | 0.039 | +0.1511 | 0.400 | pass |
| clk_q | slew | fall | g65 | mean_shift | -0.60 ± 0.75 | -0.88 | 0.34 | -0.282 | 1.00 | pass |
| clk_q | slew | fall | g65 | std_dev | 10.55 ± 0.65 | 10.40 | 10.25 | -0.151 | 1.00 | pass |
| clk_q | slew | fall | g65 | skewness | 0.509 ± 0.212 | 0.428 | 0.238 | -0.0807 | 0.400 | pass |
| clk_q | slew | fall | u0 | mean_shift | -0.57 ± 0.44 | -0.70 | 0.08 | -0.129 | 1.00 | pass |
| clk_q | slew | fall | u0 | std_dev | 6.25 ± 0.37 | 6.22 | 6.11 | -0.026 | 1.00 | pass |
| clk_q | slew | fall | u0 | skewness | 0.488 ± 0.213 | 0.307 | 0.162 | -0.1803 | 0.400 | pass |
| clk_q | slew | fall | u1 | mean_shift | -0.14 ± 0.20 | -0.15 | 0.16 | -0.016 | 1.00 | pass |
| clk_q | slew | fall | u1 | std_dev | 2.80 ± 0.12 | 2.76 | 2.75 | -0.043 | 1.00 | pass |
| clk_q | slew | fall | u1 | skewness | 0.406 ± 0.120 | 0.254 | 0.027 | -0.1518 | 0.400 | pass |
| clk_q | slew | fall | u2 | mean_shift | -0.13 ± 0.22 | -0.15 | 0.15 | -0.022 | 1.00 | pass |
| clk_q | slew | fall | u2 | std_dev | 3.08 ± 0.13 | 3.11 | 3.14 | +0.031 | 1.00 | pass |
| clk_q | slew | fall | u2 | skewness | 0.340 ± 0.120 | 0.311 | 0.031 | -0.0290 | 0.400 | pass |
| clk_q | slew | fall | u3 | mean_shift | -1.00 ± 1.30 | -1.27 | 0.74 | -0.275 | 1.00 | pass |
| clk_q | slew | fall | u3 | std_dev | 18.44 ± 1.14 | 18.31 | 18.21 | -0.128 | 1.00 | pass |
| clk_q | slew | fall | u3 | skewness | 0.499 ± 0.220 | 0.458 | 0.248 | -0.0416 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | fall | g43 | skewness | 0.014 | -0.013 | -0.0272 | 0.100 | pass |
| clk_q | delay | rise | g05 | skewness | 0.097 | 0.086 | -0.0117 | 0.100 | pass |
| clk_q | slew | fall | g62 | skewness | 0.063 | 0.037 | -0.0259 | 0.100 | pass |
| clk_q | slew | rise | g50 | skewness | 0.194 | 0.177 | -0.0172 | 0.100 | pass |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002036 | 0.002037 |
| D | 0.001989 | 0.001926 |
| DE | 0.003601 | 0.003587 |
