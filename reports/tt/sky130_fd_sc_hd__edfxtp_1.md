# sky130_fd_sc_hd__edfxtp_1 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- single state: D carries the data, DE high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 303.00 | 303.12 | 0.12 | 7.82 | 0.133 | 7.32 | 8.33 |
| clk_q | delay | rise | g03 | 0.01 | 0.00925239 | 380.26 | 380.44 | 0.18 | 8.54 | 0.128 | 8.00 | 9.09 |
| clk_q | delay | rise | g05 | 0.01 | 0.0647307 | 794.50 | 794.76 | 0.26 | 15.71 | 0.182 | 14.36 | 17.07 |
| clk_q | delay | rise | g06 | 0.01 | 0.171214 | 1578.68 | 1579.05 | 0.37 | 34.10 | 0.195 | 31.04 | 37.19 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 344.18 | 343.76 | -0.42 | 10.35 | 0.070 | 10.17 | 10.53 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00925239 | 421.00 | 420.63 | -0.37 | 10.89 | 0.073 | 10.66 | 11.12 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0647307 | 835.21 | 834.94 | -0.27 | 17.08 | 0.144 | 16.08 | 18.08 |
| clk_q | delay | rise | g36 | 0.122474 | 0.171214 | 1619.38 | 1619.22 | -0.16 | 34.72 | 0.187 | 31.92 | 37.56 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 456.47 | 452.36 | -4.12 | 36.16 | 0.037 | 36.94 | 35.37 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00925239 | 533.24 | 529.18 | -4.06 | 36.30 | 0.036 | 37.07 | 35.53 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0647307 | 947.92 | 943.97 | -3.96 | 38.48 | 0.027 | 39.34 | 37.62 |
| clk_q | delay | rise | g56 | 0.650743 | 0.171214 | 1732.05 | 1728.21 | -3.84 | 48.78 | 0.064 | 48.67 | 48.89 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 532.77 | 523.67 | -9.10 | 76.93 | 0.068 | 77.65 | 76.22 |
| clk_q | delay | rise | g63 | 1.5 | 0.00925239 | 609.57 | 600.53 | -9.05 | 76.99 | 0.068 | 77.69 | 76.30 |
| clk_q | delay | rise | g65 | 1.5 | 0.0647307 | 1024.26 | 1015.29 | -8.97 | 77.98 | 0.058 | 78.96 | 77.00 |
| clk_q | delay | rise | g66 | 1.5 | 0.171214 | 1808.41 | 1799.54 | -8.87 | 83.42 | 0.047 | 84.64 | 82.21 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 327.65 | 326.06 | -1.59 | 12.89 | 0.469 | 10.79 | 15.06 |
| clk_q | delay | fall | g03 | 0.01 | 0.00925239 | 413.72 | 412.13 | -1.59 | 15.07 | 0.547 | 12.04 | 18.23 |
| clk_q | delay | fall | g05 | 0.01 | 0.0647307 | 660.67 | 658.37 | -2.30 | 19.81 | 0.507 | 16.23 | 23.54 |
| clk_q | delay | fall | g06 | 0.01 | 0.171214 | 1012.08 | 1008.96 | -3.12 | 32.63 | 0.551 | 25.90 | 39.65 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 366.28 | 364.21 | -2.07 | 14.19 | 0.400 | 12.40 | 16.04 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00925239 | 453.64 | 451.45 | -2.19 | 16.46 | 0.455 | 13.94 | 19.08 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0647307 | 700.63 | 697.82 | -2.81 | 21.18 | 0.502 | 17.51 | 25.01 |
| clk_q | delay | fall | g36 | 0.122474 | 0.171214 | 1052.05 | 1048.41 | -3.64 | 33.62 | 0.577 | 26.48 | 41.10 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 477.25 | 471.43 | -5.82 | 37.77 | 0.080 | 38.37 | 37.17 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00925239 | 564.98 | 558.97 | -6.01 | 38.84 | 0.106 | 39.02 | 38.67 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0647307 | 812.10 | 805.53 | -6.56 | 41.41 | 0.191 | 40.10 | 42.76 |
| clk_q | delay | fall | g56 | 0.650743 | 0.171214 | 1163.51 | 1156.12 | -7.39 | 49.74 | 0.397 | 43.59 | 56.12 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 556.54 | 545.47 | -11.07 | 78.10 | 0.077 | 79.11 | 77.10 |
| clk_q | delay | fall | g63 | 1.5 | 0.00925239 | 644.35 | 633.12 | -11.23 | 78.75 | 0.081 | 79.65 | 77.85 |
| clk_q | delay | fall | g65 | 1.5 | 0.0647307 | 891.68 | 879.73 | -11.95 | 80.37 | 0.113 | 80.33 | 80.45 |
| clk_q | delay | fall | g66 | 1.5 | 0.171214 | 1243.13 | 1230.36 | -12.77 | 85.68 | 0.210 | 82.00 | 89.46 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 32.38 | 32.44 | 0.06 | 0.65 | 0.178 | 0.58 | 0.72 |
| clk_q | slew | rise | g03 | 0.01 | 0.00925239 | 121.06 | 121.13 | 0.06 | 2.70 | 0.188 | 2.46 | 2.95 |
| clk_q | slew | rise | g05 | 0.01 | 0.0647307 | 696.53 | 696.64 | 0.11 | 16.43 | 0.188 | 15.03 | 17.84 |
| clk_q | slew | rise | g06 | 0.01 | 0.171214 | 1812.79 | 1813.05 | 0.26 | 43.03 | 0.187 | 39.40 | 46.70 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 32.39 | 32.44 | 0.05 | 0.65 | 0.180 | 0.58 | 0.72 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00925239 | 121.11 | 121.17 | 0.05 | 2.70 | 0.188 | 2.46 | 2.94 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0647307 | 696.55 | 696.66 | 0.11 | 16.43 | 0.188 | 15.03 | 17.84 |
| clk_q | slew | rise | g36 | 0.122474 | 0.171214 | 1812.80 | 1813.06 | 0.26 | 43.02 | 0.187 | 39.40 | 46.69 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 32.42 | 32.47 | 0.06 | 0.64 | 0.182 | 0.57 | 0.72 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00925239 | 121.10 | 121.18 | 0.07 | 2.70 | 0.188 | 2.45 | 2.95 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0647307 | 696.65 | 696.73 | 0.08 | 16.43 | 0.188 | 15.04 | 17.83 |
| clk_q | slew | rise | g56 | 0.650743 | 0.171214 | 1812.78 | 1813.08 | 0.30 | 43.02 | 0.187 | 39.38 | 46.71 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 32.51 | 32.56 | 0.05 | 0.64 | 0.177 | 0.57 | 0.71 |
| clk_q | slew | rise | g63 | 1.5 | 0.00925239 | 121.13 | 121.22 | 0.09 | 2.70 | 0.186 | 2.45 | 2.95 |
| clk_q | slew | rise | g65 | 1.5 | 0.0647307 | 696.62 | 696.73 | 0.11 | 16.43 | 0.188 | 15.03 | 17.84 |
| clk_q | slew | rise | g66 | 1.5 | 0.171214 | 1812.83 | 1813.08 | 0.25 | 43.02 | 0.187 | 39.40 | 46.69 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 55.97 | 55.64 | -0.34 | 1.95 | 0.001 | 2.07 | 1.84 |
| clk_q | slew | fall | g03 | 0.01 | 0.00925239 | 114.25 | 113.62 | -0.63 | 3.46 | 0.143 | 3.45 | 3.47 |
| clk_q | slew | fall | g05 | 0.01 | 0.0647307 | 324.48 | 324.00 | -0.49 | 10.60 | 0.511 | 8.42 | 12.87 |
| clk_q | slew | fall | g06 | 0.01 | 0.171214 | 746.86 | 744.94 | -1.91 | 31.34 | 0.475 | 25.51 | 37.37 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 53.90 | 53.89 | -0.01 | 2.21 | 0.519 | 1.72 | 2.72 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00925239 | 113.06 | 112.71 | -0.35 | 3.45 | 0.324 | 3.07 | 3.83 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0647307 | 324.59 | 324.13 | -0.46 | 10.60 | 0.511 | 8.40 | 12.87 |
| clk_q | slew | fall | g36 | 0.122474 | 0.171214 | 746.88 | 744.97 | -1.91 | 31.33 | 0.475 | 25.50 | 37.37 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 54.02 | 53.89 | -0.13 | 1.96 | 0.320 | 1.72 | 2.20 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00925239 | 113.25 | 112.81 | -0.44 | 3.26 | 0.217 | 3.09 | 3.42 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0647307 | 324.89 | 324.55 | -0.34 | 10.57 | 0.512 | 8.34 | 12.88 |
| clk_q | slew | fall | g56 | 0.650743 | 0.171214 | 746.99 | 745.09 | -1.90 | 31.33 | 0.475 | 25.50 | 37.36 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 54.37 | 54.27 | -0.10 | 1.89 | 0.336 | 1.65 | 2.14 |
| clk_q | slew | fall | g63 | 1.5 | 0.00925239 | 113.47 | 113.05 | -0.42 | 3.20 | 0.227 | 3.01 | 3.38 |
| clk_q | slew | fall | g65 | 1.5 | 0.0647307 | 325.22 | 324.62 | -0.60 | 10.55 | 0.509 | 8.42 | 12.76 |
| clk_q | slew | fall | g66 | 1.5 | 0.171214 | 747.03 | 745.12 | -1.91 | 31.32 | 0.476 | 25.49 | 37.36 |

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
| u0 | delay | rise | std_dev | 12.03 | 12.57 | +0.54 | +4.5 | pass |
| u0 | delay | rise | mean_shift | 0.21 | 0.20 | -0.01 | -6.9 | pass |
| u0 | delay | rise | early_sigma | 11.10 | 11.60 | +0.50 | +4.5 | pass |
| u0 | delay | rise | late_sigma | 12.96 | 13.55 | +0.59 | +4.5 | pass |
| u0 | delay | rise | skewness | 0.161 | 0.156 | | | |
| u0 | delay | fall | std_dev | 17.46 | 17.74 | +0.28 | +1.6 | pass |
| u0 | delay | fall | mean_shift | -2.22 | -2.01 | +0.21 | +9.5 | pass |
| u0 | delay | fall | early_sigma | 14.53 | 14.42 | -0.11 | -0.7 | pass |
| u0 | delay | fall | late_sigma | 20.52 | 21.21 | +0.69 | +3.4 | pass |
| u0 | delay | fall | skewness | 0.485 | 0.523 | | | |
| u0 | slew | rise | std_dev | 10.19 | 10.26 | +0.07 | +0.7 | pass |
| u0 | slew | rise | mean_shift | 0.07 | 0.09 | +0.02 | +20.6 | pass |
| u0 | slew | rise | early_sigma | 9.32 | 9.38 | +0.06 | +0.6 | pass |
| u0 | slew | rise | late_sigma | 11.06 | 11.15 | +0.09 | +0.8 | pass |
| u0 | slew | rise | skewness | 0.187 | 0.188 | | | |
| u0 | slew | fall | std_dev | 6.25 | 7.39 | +1.15 | +18.3 | pass |
| u0 | slew | fall | mean_shift | -0.57 | -0.54 | +0.02 | +4.1 | pass |
| u0 | slew | fall | early_sigma | 5.12 | 6.18 | +1.06 | +20.8 | pass |
| u0 | slew | fall | late_sigma | 7.42 | 8.65 | +1.23 | +16.6 | pass |
| u0 | slew | fall | skewness | 0.488 | 0.350 | | | |
| u1 | delay | rise | std_dev | 9.37 | 9.52 | +0.15 | +1.6 | pass |
| u1 | delay | rise | mean_shift | -0.15 | -0.21 | -0.06 | -39.6 | pass |
| u1 | delay | rise | early_sigma | 8.97 | 9.22 | +0.24 | +2.7 | pass |
| u1 | delay | rise | late_sigma | 9.77 | 9.84 | +0.06 | +0.6 | pass |
| u1 | delay | rise | skewness | 0.108 | 0.094 | | | |
| u1 | delay | fall | std_dev | 14.22 | 14.13 | -0.10 | -0.7 | pass |
| u1 | delay | fall | mean_shift | -1.71 | -1.91 | -0.20 | -11.6 | pass |
| u1 | delay | fall | early_sigma | 11.74 | 12.07 | +0.33 | +2.8 | pass |
| u1 | delay | fall | late_sigma | 16.81 | 16.26 | -0.55 | -3.3 | pass |
| u1 | delay | fall | skewness | 0.495 | 0.438 | | | |
| u1 | slew | rise | std_dev | 0.99 | 1.03 | +0.04 | +4.0 | pass |
| u1 | slew | rise | mean_shift | 0.07 | 0.06 | -0.01 | -21.0 | pass |
| u1 | slew | rise | early_sigma | 0.89 | 0.93 | +0.04 | +4.6 | pass |
| u1 | slew | rise | late_sigma | 1.10 | 1.14 | +0.04 | +3.6 | pass |
| u1 | slew | rise | skewness | 0.181 | 0.181 | | | |
| u1 | slew | fall | std_dev | 2.80 | 2.37 | -0.43 | -15.5 | pass |
| u1 | slew | fall | mean_shift | -0.14 | -0.19 | -0.05 | -39.8 | pass |
| u1 | slew | fall | early_sigma | 2.35 | 2.11 | -0.25 | -10.5 | pass |
| u1 | slew | fall | late_sigma | 3.27 | 2.64 | -0.62 | -19.1 | pass |
| u1 | slew | fall | skewness | 0.406 | 0.314 | | | |
| u2 | delay | rise | std_dev | 25.16 | 25.49 | +0.33 | +1.3 | pass |
| u2 | delay | rise | mean_shift | -2.63 | -2.53 | +0.10 | +3.9 | pass |
| u2 | delay | rise | early_sigma | 25.79 | 25.85 | +0.06 | +0.2 | pass |
| u2 | delay | rise | late_sigma | 24.54 | 25.13 | +0.59 | +2.4 | pass |
| u2 | delay | rise | skewness | 0.023 | 0.051 | | | |
| u2 | delay | fall | std_dev | 27.96 | 28.79 | +0.83 | +3.0 | pass |
| u2 | delay | fall | mean_shift | -4.41 | -4.34 | +0.07 | +1.6 | pass |
| u2 | delay | fall | early_sigma | 27.58 | 28.06 | +0.48 | +1.7 | pass |
| u2 | delay | fall | late_sigma | 28.36 | 29.56 | +1.20 | +4.2 | pass |
| u2 | delay | fall | skewness | 0.150 | 0.237 | | | |
| u2 | slew | rise | std_dev | 1.81 | 1.86 | +0.05 | +2.9 | pass |
| u2 | slew | rise | mean_shift | 0.06 | 0.06 | -0.00 | -0.9 | pass |
| u2 | slew | rise | early_sigma | 1.64 | 1.69 | +0.05 | +3.1 | pass |
| u2 | slew | rise | late_sigma | 1.99 | 2.04 | +0.05 | +2.7 | pass |
| u2 | slew | rise | skewness | 0.191 | 0.185 | | | |
| u2 | slew | fall | std_dev | 3.08 | 2.82 | -0.26 | -8.5 | pass |
| u2 | slew | fall | mean_shift | -0.13 | -0.27 | -0.14 | -108.8 | pass |
| u2 | slew | fall | early_sigma | 2.67 | 2.53 | -0.14 | -5.1 | pass |
| u2 | slew | fall | late_sigma | 3.51 | 3.12 | -0.39 | -11.1 | pass |
| u2 | slew | fall | skewness | 0.340 | 0.320 | | | |
| u3 | delay | rise | std_dev | 56.50 | 57.35 | +0.85 | +1.5 | pass |
| u3 | delay | rise | mean_shift | -5.99 | -5.91 | +0.08 | +1.4 | pass |
| u3 | delay | rise | early_sigma | 57.59 | 58.08 | +0.49 | +0.8 | pass |
| u3 | delay | rise | late_sigma | 55.42 | 56.63 | +1.21 | +2.2 | pass |
| u3 | delay | rise | skewness | 0.036 | 0.046 | | | |
| u3 | delay | fall | std_dev | 59.04 | 59.60 | +0.56 | +0.9 | pass |
| u3 | delay | fall | mean_shift | -9.02 | -9.01 | +0.00 | +0.0 | pass |
| u3 | delay | fall | early_sigma | 57.06 | 57.13 | +0.07 | +0.1 | pass |
| u3 | delay | fall | late_sigma | 61.08 | 62.16 | +1.08 | +1.8 | pass |
| u3 | delay | fall | skewness | 0.191 | 0.222 | | | |
| u3 | slew | rise | std_dev | 26.58 | 26.55 | -0.02 | -0.1 | pass |
| u3 | slew | rise | mean_shift | 0.18 | 0.16 | -0.02 | -8.9 | pass |
| u3 | slew | rise | early_sigma | 24.33 | 24.31 | -0.02 | -0.1 | pass |
| u3 | slew | rise | late_sigma | 28.86 | 28.83 | -0.03 | -0.1 | pass |
| u3 | slew | rise | skewness | 0.187 | 0.187 | | | |
| u3 | slew | fall | std_dev | 18.44 | 18.47 | +0.02 | +0.1 | pass |
| u3 | slew | fall | mean_shift | -1.00 | -1.00 | -0.00 | -0.3 | pass |
| u3 | slew | fall | early_sigma | 14.79 | 14.89 | +0.10 | +0.7 | pass |
| u3 | slew | fall | late_sigma | 22.24 | 22.17 | -0.07 | -0.3 | pass |
| u3 | slew | fall | skewness | 0.499 | 0.497 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002036 | 0.002037 |
| D | 0.001989 | 0.001926 |
| DE | 0.003601 | 0.003587 |
