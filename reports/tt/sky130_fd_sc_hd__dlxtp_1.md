# sky130_fd_sc_hd__dlxtp_1 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- single state: D carries the data.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | rise | g00 | 0.01 | 0.0005 | 284.06 | 285.06 | 1.01 | 7.89 | 0.245 | 6.71 | 9.10 |
| gate_q | delay | rise | g03 | 0.01 | 0.00895062 | 350.41 | 351.46 | 1.05 | 8.27 | 0.262 | 6.96 | 9.58 |
| gate_q | delay | rise | g05 | 0.01 | 0.0612504 | 737.46 | 738.67 | 1.20 | 13.67 | 0.184 | 12.16 | 15.20 |
| gate_q | delay | rise | g06 | 0.01 | 0.160227 | 1466.18 | 1467.67 | 1.50 | 28.72 | 0.102 | 26.92 | 30.53 |
| gate_q | delay | rise | g30 | 0.122474 | 0.0005 | 321.99 | 322.73 | 0.75 | 10.52 | 0.111 | 9.76 | 11.29 |
| gate_q | delay | rise | g33 | 0.122474 | 0.00895062 | 388.32 | 389.09 | 0.77 | 10.81 | 0.127 | 9.95 | 11.68 |
| gate_q | delay | rise | g35 | 0.122474 | 0.0612504 | 774.84 | 775.94 | 1.10 | 15.39 | 0.176 | 13.83 | 16.97 |
| gate_q | delay | rise | g36 | 0.122474 | 0.160227 | 1503.55 | 1504.95 | 1.40 | 29.64 | 0.130 | 27.47 | 31.81 |
| gate_q | delay | rise | g50 | 0.650743 | 0.0005 | 404.82 | 405.12 | 0.30 | 35.98 | -0.015 | 36.13 | 35.83 |
| gate_q | delay | rise | g53 | 0.650743 | 0.00895062 | 471.16 | 471.48 | 0.32 | 36.10 | -0.014 | 36.21 | 35.98 |
| gate_q | delay | rise | g55 | 0.650743 | 0.0612504 | 858.57 | 858.76 | 0.19 | 37.78 | 0.010 | 37.55 | 38.01 |
| gate_q | delay | rise | g56 | 0.650743 | 0.160227 | 1587.19 | 1587.68 | 0.49 | 45.71 | 0.083 | 43.86 | 47.57 |
| gate_q | delay | rise | g60 | 1.5 | 0.0005 | 453.38 | 453.43 | 0.05 | 75.82 | 0.013 | 75.37 | 76.27 |
| gate_q | delay | rise | g63 | 1.5 | 0.00895062 | 519.75 | 519.83 | 0.07 | 75.90 | 0.013 | 75.43 | 76.37 |
| gate_q | delay | rise | g65 | 1.5 | 0.0612504 | 907.05 | 907.03 | -0.03 | 76.79 | 0.016 | 76.24 | 77.34 |
| gate_q | delay | rise | g66 | 1.5 | 0.160227 | 1635.69 | 1635.95 | 0.26 | 81.19 | 0.040 | 79.65 | 82.73 |
| gate_q | delay | fall | g00 | 0.01 | 0.0005 | 259.31 | 259.70 | 0.40 | 5.07 | 0.192 | 4.51 | 5.64 |
| gate_q | delay | fall | g03 | 0.01 | 0.00895062 | 297.76 | 298.22 | 0.46 | 5.49 | 0.229 | 4.79 | 6.21 |
| gate_q | delay | fall | g05 | 0.01 | 0.0612504 | 468.83 | 469.53 | 0.70 | 10.56 | 0.316 | 8.86 | 12.29 |
| gate_q | delay | fall | g06 | 0.01 | 0.160227 | 786.70 | 787.85 | 1.15 | 23.01 | 0.352 | 19.08 | 27.02 |
| gate_q | delay | fall | g30 | 0.122474 | 0.0005 | 298.05 | 298.19 | 0.14 | 8.31 | 0.044 | 8.11 | 8.52 |
| gate_q | delay | fall | g33 | 0.122474 | 0.00895062 | 336.59 | 336.79 | 0.21 | 8.58 | 0.083 | 8.19 | 8.97 |
| gate_q | delay | fall | g35 | 0.122474 | 0.0612504 | 507.87 | 508.31 | 0.43 | 12.50 | 0.234 | 11.07 | 13.95 |
| gate_q | delay | fall | g36 | 0.122474 | 0.160227 | 825.73 | 826.62 | 0.89 | 24.04 | 0.316 | 20.42 | 27.74 |
| gate_q | delay | fall | g50 | 0.650743 | 0.0005 | 378.09 | 377.84 | -0.25 | 34.85 | -0.001 | 34.95 | 34.75 |
| gate_q | delay | fall | g53 | 0.650743 | 0.00895062 | 416.63 | 416.45 | -0.18 | 34.93 | 0.004 | 34.93 | 34.92 |
| gate_q | delay | fall | g55 | 0.650743 | 0.0612504 | 588.93 | 588.81 | -0.12 | 36.27 | 0.025 | 35.91 | 36.62 |
| gate_q | delay | fall | g56 | 0.650743 | 0.160227 | 906.76 | 907.09 | 0.33 | 42.01 | 0.071 | 40.57 | 43.45 |
| gate_q | delay | fall | g60 | 1.5 | 0.0005 | 418.79 | 418.44 | -0.35 | 74.37 | 0.023 | 73.71 | 75.02 |
| gate_q | delay | fall | g63 | 1.5 | 0.00895062 | 457.33 | 457.04 | -0.29 | 74.41 | 0.025 | 73.68 | 75.14 |
| gate_q | delay | fall | g65 | 1.5 | 0.0612504 | 629.23 | 629.21 | -0.02 | 75.18 | 0.029 | 74.23 | 76.13 |
| gate_q | delay | fall | g66 | 1.5 | 0.160227 | 947.06 | 947.50 | 0.45 | 78.36 | 0.035 | 76.99 | 79.73 |
| gate_q | slew | rise | g00 | 0.01 | 0.0005 | 25.72 | 25.76 | 0.04 | 0.34 | 0.215 | 0.29 | 0.38 |
| gate_q | slew | rise | g03 | 0.01 | 0.00895062 | 110.09 | 110.15 | 0.05 | 2.27 | 0.059 | 2.20 | 2.35 |
| gate_q | slew | rise | g05 | 0.01 | 0.0612504 | 657.70 | 657.96 | 0.27 | 14.07 | 0.053 | 13.65 | 14.49 |
| gate_q | slew | rise | g06 | 0.01 | 0.160227 | 1695.70 | 1696.39 | 0.68 | 36.35 | 0.053 | 35.28 | 37.43 |
| gate_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.73 | 25.76 | 0.04 | 0.34 | 0.212 | 0.29 | 0.38 |
| gate_q | slew | rise | g33 | 0.122474 | 0.00895062 | 110.15 | 110.19 | 0.04 | 2.27 | 0.053 | 2.21 | 2.34 |
| gate_q | slew | rise | g35 | 0.122474 | 0.0612504 | 657.73 | 657.99 | 0.26 | 14.07 | 0.053 | 13.65 | 14.49 |
| gate_q | slew | rise | g36 | 0.122474 | 0.160227 | 1695.70 | 1696.38 | 0.68 | 36.35 | 0.053 | 35.28 | 37.43 |
| gate_q | slew | rise | g50 | 0.650743 | 0.0005 | 25.74 | 25.78 | 0.05 | 0.34 | 0.214 | 0.29 | 0.38 |
| gate_q | slew | rise | g53 | 0.650743 | 0.00895062 | 110.15 | 110.19 | 0.04 | 2.28 | 0.060 | 2.20 | 2.35 |
| gate_q | slew | rise | g55 | 0.650743 | 0.0612504 | 657.80 | 658.07 | 0.27 | 14.06 | 0.052 | 13.65 | 14.48 |
| gate_q | slew | rise | g56 | 0.650743 | 0.160227 | 1695.73 | 1696.40 | 0.67 | 36.35 | 0.053 | 35.28 | 37.43 |
| gate_q | slew | rise | g60 | 1.5 | 0.0005 | 25.78 | 25.82 | 0.04 | 0.33 | 0.228 | 0.29 | 0.38 |
| gate_q | slew | rise | g63 | 1.5 | 0.00895062 | 110.16 | 110.20 | 0.04 | 2.27 | 0.056 | 2.20 | 2.34 |
| gate_q | slew | rise | g65 | 1.5 | 0.0612504 | 657.78 | 658.06 | 0.28 | 14.07 | 0.053 | 13.64 | 14.49 |
| gate_q | slew | rise | g66 | 1.5 | 0.160227 | 1695.73 | 1696.40 | 0.67 | 36.35 | 0.053 | 35.28 | 37.43 |
| gate_q | slew | fall | g00 | 0.01 | 0.0005 | 17.83 | 17.88 | 0.05 | 0.25 | -0.012 | 0.23 | 0.26 |
| gate_q | slew | fall | g03 | 0.01 | 0.00895062 | 51.79 | 51.87 | 0.08 | 1.56 | 0.334 | 1.31 | 1.82 |
| gate_q | slew | fall | g05 | 0.01 | 0.0612504 | 266.46 | 266.86 | 0.39 | 10.93 | 0.396 | 8.91 | 13.01 |
| gate_q | slew | fall | g06 | 0.01 | 0.160227 | 684.18 | 685.18 | 1.01 | 28.32 | 0.396 | 23.09 | 33.67 |
| gate_q | slew | fall | g30 | 0.122474 | 0.0005 | 17.83 | 17.89 | 0.06 | 0.25 | -0.017 | 0.23 | 0.26 |
| gate_q | slew | fall | g33 | 0.122474 | 0.00895062 | 51.99 | 52.04 | 0.06 | 1.55 | 0.331 | 1.31 | 1.80 |
| gate_q | slew | fall | g35 | 0.122474 | 0.0612504 | 266.53 | 266.93 | 0.40 | 10.93 | 0.397 | 8.90 | 13.00 |
| gate_q | slew | fall | g36 | 0.122474 | 0.160227 | 684.20 | 685.21 | 1.01 | 28.31 | 0.396 | 23.09 | 33.67 |
| gate_q | slew | fall | g50 | 0.650743 | 0.0005 | 17.84 | 17.89 | 0.05 | 0.25 | -0.022 | 0.23 | 0.26 |
| gate_q | slew | fall | g53 | 0.650743 | 0.00895062 | 51.98 | 52.04 | 0.05 | 1.55 | 0.328 | 1.31 | 1.80 |
| gate_q | slew | fall | g55 | 0.650743 | 0.0612504 | 266.62 | 267.14 | 0.51 | 10.93 | 0.398 | 8.86 | 13.05 |
| gate_q | slew | fall | g56 | 0.650743 | 0.160227 | 684.23 | 685.30 | 1.07 | 28.31 | 0.396 | 23.06 | 33.69 |
| gate_q | slew | fall | g60 | 1.5 | 0.0005 | 17.86 | 17.90 | 0.04 | 0.25 | -0.006 | 0.23 | 0.26 |
| gate_q | slew | fall | g63 | 1.5 | 0.00895062 | 52.02 | 52.04 | 0.03 | 1.55 | 0.335 | 1.31 | 1.79 |
| gate_q | slew | fall | g65 | 1.5 | 0.0612504 | 266.83 | 267.14 | 0.31 | 10.93 | 0.396 | 8.94 | 12.97 |
| gate_q | slew | fall | g66 | 1.5 | 0.160227 | 684.32 | 685.29 | 0.98 | 28.31 | 0.396 | 23.09 | 33.66 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.03787 | delay | rise | 566.91 | 566.72 | -0.19 | -0.03 | pass |
| u0 | 0.0151824 | 0.03787 | delay | fall | 395.49 | 395.30 | -0.19 | -0.05 | pass |
| u0 | 0.0151824 | 0.03787 | slew | rise | 412.64 | 412.69 | +0.06 | +0.01 | pass |
| u0 | 0.0151824 | 0.03787 | slew | fall | 168.63 | 169.28 | +0.65 | +0.38 | pass |
| u1 | 0.0806684 | 0.0021155 | delay | rise | 322.69 | 322.04 | -0.64 | -0.20 | pass |
| u1 | 0.0806684 | 0.0021155 | delay | fall | 294.26 | 293.38 | -0.88 | -0.30 | pass |
| u1 | 0.0806684 | 0.0021155 | slew | rise | 40.84 | 40.99 | +0.15 | +0.37 | pass |
| u1 | 0.0806684 | 0.0021155 | slew | fall | 24.93 | 24.84 | -0.09 | -0.35 | pass |
| u2 | 0.428616 | 0.005534 | delay | rise | 420.97 | 417.03 | -3.94 | -0.94 | pass |
| u2 | 0.428616 | 0.005534 | delay | fall | 380.41 | 375.99 | -4.42 | -1.16 | pass |
| u2 | 0.428616 | 0.005534 | slew | rise | 74.90 | 75.22 | +0.31 | +0.42 | pass |
| u2 | 0.428616 | 0.005534 | slew | fall | 38.63 | 38.54 | -0.09 | -0.23 | pass |
| u3 | 0.987985 | 0.0990655 | delay | rise | 1162.38 | 1156.20 | -6.18 | -0.53 | pass |
| u3 | 0.987985 | 0.0990655 | delay | fall | 732.88 | 726.37 | -6.51 | -0.89 | pass |
| u3 | 0.987985 | 0.0990655 | slew | rise | 1054.29 | 1054.35 | +0.06 | +0.01 | pass |
| u3 | 0.987985 | 0.0990655 | slew | fall | 426.10 | 426.24 | +0.14 | +0.03 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 10.78 | 11.35 | +0.57 | +5.3 | pass |
| u0 | delay | rise | mean_shift | 1.13 | 1.13 | -0.00 | -0.3 | pass |
| u0 | delay | rise | early_sigma | 9.31 | 9.94 | +0.63 | +6.8 | pass |
| u0 | delay | rise | late_sigma | 12.27 | 12.77 | +0.51 | +4.1 | pass |
| u0 | delay | rise | skewness | 0.230 | 0.216 | | | |
| u0 | delay | fall | std_dev | 8.00 | 8.41 | +0.41 | +5.1 | pass |
| u0 | delay | fall | mean_shift | 0.59 | 0.58 | -0.01 | -1.5 | pass |
| u0 | delay | fall | early_sigma | 6.76 | 7.17 | +0.40 | +6.0 | pass |
| u0 | delay | fall | late_sigma | 9.25 | 9.67 | +0.42 | +4.5 | pass |
| u0 | delay | fall | skewness | 0.296 | 0.272 | | | |
| u0 | slew | rise | std_dev | 8.80 | 8.80 | -0.01 | -0.1 | pass |
| u0 | slew | rise | mean_shift | 0.16 | 0.17 | +0.01 | +4.7 | pass |
| u0 | slew | rise | early_sigma | 8.54 | 8.53 | -0.01 | -0.1 | pass |
| u0 | slew | rise | late_sigma | 9.06 | 9.06 | -0.00 | -0.0 | pass |
| u0 | slew | rise | skewness | 0.053 | 0.055 | | | |
| u0 | slew | fall | std_dev | 6.76 | 6.74 | -0.02 | -0.2 | pass |
| u0 | slew | fall | mean_shift | 0.25 | 0.25 | +0.00 | +0.9 | pass |
| u0 | slew | fall | early_sigma | 5.51 | 5.51 | +0.00 | +0.0 | pass |
| u0 | slew | fall | late_sigma | 8.04 | 8.01 | -0.04 | -0.4 | pass |
| u0 | slew | fall | skewness | 0.395 | 0.368 | | | |
| u1 | delay | rise | std_dev | 9.20 | 9.61 | +0.41 | +4.5 | pass |
| u1 | delay | rise | mean_shift | 0.90 | 0.85 | -0.05 | -5.5 | pass |
| u1 | delay | rise | early_sigma | 8.13 | 8.66 | +0.53 | +6.6 | pass |
| u1 | delay | rise | late_sigma | 10.27 | 10.56 | +0.29 | +2.8 | pass |
| u1 | delay | rise | skewness | 0.189 | 0.164 | | | |
| u1 | delay | fall | std_dev | 6.65 | 7.17 | +0.52 | +7.8 | pass |
| u1 | delay | fall | mean_shift | 0.30 | 0.25 | -0.05 | -17.0 | pass |
| u1 | delay | fall | early_sigma | 6.17 | 6.80 | +0.63 | +10.1 | pass |
| u1 | delay | fall | late_sigma | 7.13 | 7.54 | +0.41 | +5.8 | pass |
| u1 | delay | fall | skewness | 0.129 | 0.106 | | | |
| u1 | slew | rise | std_dev | 0.67 | 0.71 | +0.04 | +5.7 | pass |
| u1 | slew | rise | mean_shift | 0.05 | 0.04 | -0.01 | -20.5 | pass |
| u1 | slew | rise | early_sigma | 0.62 | 0.66 | +0.04 | +5.7 | pass |
| u1 | slew | rise | late_sigma | 0.72 | 0.76 | +0.04 | +5.7 | pass |
| u1 | slew | rise | skewness | 0.102 | 0.183 | | | |
| u1 | slew | fall | std_dev | 0.45 | 0.50 | +0.05 | +11.2 | pass |
| u1 | slew | fall | mean_shift | 0.06 | 0.06 | -0.00 | -3.4 | pass |
| u1 | slew | fall | early_sigma | 0.39 | 0.44 | +0.04 | +11.2 | pass |
| u1 | slew | fall | late_sigma | 0.50 | 0.56 | +0.06 | +11.3 | pass |
| u1 | slew | fall | skewness | 0.178 | 0.051 | | | |
| u2 | delay | rise | std_dev | 25.18 | 25.39 | +0.21 | +0.8 | pass |
| u2 | delay | rise | mean_shift | 0.46 | 0.50 | +0.04 | +8.2 | pass |
| u2 | delay | rise | early_sigma | 25.20 | 25.11 | -0.08 | -0.3 | pass |
| u2 | delay | rise | late_sigma | 25.16 | 25.66 | +0.51 | +2.0 | pass |
| u2 | delay | rise | skewness | -0.016 | 0.042 | | | |
| u2 | delay | fall | std_dev | 23.90 | 23.79 | -0.11 | -0.5 | pass |
| u2 | delay | fall | mean_shift | -0.09 | -0.04 | +0.05 | +52.2 | pass |
| u2 | delay | fall | early_sigma | 23.95 | 23.68 | -0.27 | -1.1 | pass |
| u2 | delay | fall | late_sigma | 23.85 | 23.89 | +0.04 | +0.2 | pass |
| u2 | delay | fall | skewness | -0.002 | 0.029 | | | |
| u2 | slew | rise | std_dev | 1.48 | 1.49 | +0.02 | +1.1 | pass |
| u2 | slew | rise | mean_shift | 0.06 | 0.04 | -0.02 | -32.5 | pass |
| u2 | slew | rise | early_sigma | 1.41 | 1.43 | +0.02 | +1.2 | pass |
| u2 | slew | rise | late_sigma | 1.54 | 1.55 | +0.01 | +0.9 | pass |
| u2 | slew | rise | skewness | 0.064 | 0.120 | | | |
| u2 | slew | fall | std_dev | 0.98 | 1.02 | +0.04 | +3.9 | pass |
| u2 | slew | fall | mean_shift | 0.06 | 0.05 | -0.00 | -2.5 | pass |
| u2 | slew | fall | early_sigma | 0.84 | 0.87 | +0.03 | +3.3 | pass |
| u2 | slew | fall | late_sigma | 1.13 | 1.18 | +0.05 | +4.4 | pass |
| u2 | slew | fall | skewness | 0.282 | 0.188 | | | |
| u3 | delay | rise | std_dev | 55.25 | 55.76 | +0.51 | +0.9 | pass |
| u3 | delay | rise | mean_shift | -0.05 | 0.22 | +0.27 | +535.4 | pass |
| u3 | delay | rise | early_sigma | 54.68 | 54.88 | +0.20 | +0.4 | pass |
| u3 | delay | rise | late_sigma | 55.82 | 56.65 | +0.82 | +1.5 | pass |
| u3 | delay | rise | skewness | 0.024 | 0.033 | | | |
| u3 | delay | fall | std_dev | 53.33 | 53.53 | +0.19 | +0.4 | pass |
| u3 | delay | fall | mean_shift | -0.09 | 0.09 | +0.18 | +204.1 | pass |
| u3 | delay | fall | early_sigma | 52.69 | 52.62 | -0.07 | -0.1 | pass |
| u3 | delay | fall | late_sigma | 53.97 | 54.43 | +0.46 | +0.8 | pass |
| u3 | delay | fall | skewness | 0.028 | 0.038 | | | |
| u3 | slew | rise | std_dev | 22.58 | 22.58 | -0.00 | -0.0 | pass |
| u3 | slew | rise | mean_shift | 0.44 | 0.43 | -0.01 | -2.0 | pass |
| u3 | slew | rise | early_sigma | 21.90 | 21.91 | +0.01 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 23.26 | 23.25 | -0.01 | -0.0 | pass |
| u3 | slew | rise | skewness | 0.053 | 0.053 | | | |
| u3 | slew | fall | std_dev | 17.60 | 17.57 | -0.03 | -0.2 | pass |
| u3 | slew | fall | mean_shift | 0.58 | 0.66 | +0.08 | +13.4 | pass |
| u3 | slew | fall | early_sigma | 14.36 | 14.31 | -0.05 | -0.4 | pass |
| u3 | slew | fall | late_sigma | 20.91 | 20.91 | -0.00 | -0.0 | pass |
| u3 | slew | fall | skewness | 0.396 | 0.397 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| D | 0.002046 | 0.002045 |
| GATE | 0.001984 | 0.001983 |
