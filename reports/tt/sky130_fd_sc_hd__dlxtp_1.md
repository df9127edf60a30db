# sky130_fd_sc_hd__dlxtp_1 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__dlxtp_1.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- single state: D carries the data.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | rise | g00 | 0.01 | 0.0005 | 284.06 | 285.06 | 1.01 ± 0.56 | 7.89 ± 0.42 | 0.245 ± 0.191 | 6.71 ± 0.61 | 9.10 ± 1.00 |
| gate_q | delay | rise | g03 | 0.01 | 0.00895062 | 350.41 | 351.46 | 1.05 ± 0.58 | 8.27 ± 0.45 | 0.262 ± 0.205 | 6.96 ± 0.66 | 9.58 ± 1.14 |
| gate_q | delay | rise | g05 | 0.01 | 0.0612504 | 737.46 | 738.67 | 1.20 ± 0.97 | 13.67 ± 0.74 | 0.184 ± 0.185 | 12.16 ± 1.24 | 15.20 ± 1.57 |
| gate_q | delay | rise | g06 | 0.01 | 0.160227 | 1466.18 | 1467.67 | 1.50 ± 2.03 | 28.72 ± 1.52 | 0.102 ± 0.181 | 26.92 ± 2.55 | 30.53 ± 3.18 |
| gate_q | delay | rise | g30 | 0.122474 | 0.0005 | 321.99 | 322.73 | 0.75 ± 0.74 | 10.52 ± 0.54 | 0.111 ± 0.182 | 9.76 ± 0.98 | 11.29 ± 1.10 |
| gate_q | delay | rise | g33 | 0.122474 | 0.00895062 | 388.32 | 389.09 | 0.77 ± 0.76 | 10.81 ± 0.56 | 0.127 ± 0.182 | 9.95 ± 0.95 | 11.68 ± 1.19 |
| gate_q | delay | rise | g35 | 0.122474 | 0.0612504 | 774.84 | 775.94 | 1.10 ± 1.09 | 15.39 ± 0.78 | 0.176 ± 0.171 | 13.83 ± 1.24 | 16.97 ± 1.66 |
| gate_q | delay | rise | g36 | 0.122474 | 0.160227 | 1503.55 | 1504.95 | 1.40 ± 2.10 | 29.64 ± 1.54 | 0.130 ± 0.172 | 27.47 ± 2.52 | 31.81 ± 3.14 |
| gate_q | delay | rise | g50 | 0.650743 | 0.0005 | 404.82 | 405.12 | 0.30 ± 2.54 | 35.98 ± 1.74 | -0.015 ± 0.158 | 36.13 ± 3.44 | 35.83 ± 2.79 |
| gate_q | delay | rise | g53 | 0.650743 | 0.00895062 | 471.16 | 471.48 | 0.32 ± 2.55 | 36.10 ± 1.74 | -0.014 ± 0.155 | 36.21 ± 3.37 | 35.98 ± 2.78 |
| gate_q | delay | rise | g55 | 0.650743 | 0.0612504 | 858.57 | 858.76 | 0.19 ± 2.67 | 37.78 ± 1.74 | 0.010 ± 0.132 | 37.55 ± 2.85 | 38.01 ± 2.79 |
| gate_q | delay | rise | g56 | 0.650743 | 0.160227 | 1587.19 | 1587.68 | 0.49 ± 3.23 | 45.71 ± 2.02 | 0.083 ± 0.128 | 43.86 ± 2.88 | 47.57 ± 3.58 |
| gate_q | delay | rise | g60 | 1.5 | 0.0005 | 453.38 | 453.43 | 0.05 ± 5.36 | 75.82 ± 3.68 | 0.013 ± 0.155 | 75.37 ± 6.87 | 76.27 ± 6.13 |
| gate_q | delay | rise | g63 | 1.5 | 0.00895062 | 519.75 | 519.83 | 0.07 ± 5.37 | 75.90 ± 3.68 | 0.013 ± 0.154 | 75.43 ± 6.80 | 76.37 ± 6.12 |
| gate_q | delay | rise | g65 | 1.5 | 0.0612504 | 907.05 | 907.03 | -0.03 ± 5.43 | 76.79 ± 3.64 | 0.016 ± 0.144 | 76.24 ± 6.29 | 77.34 ± 6.07 |
| gate_q | delay | rise | g66 | 1.5 | 0.160227 | 1635.69 | 1635.95 | 0.26 ± 5.74 | 81.19 ± 3.69 | 0.040 ± 0.128 | 79.65 ± 5.51 | 82.73 ± 6.22 |
| gate_q | delay | fall | g00 | 0.01 | 0.0005 | 259.31 | 259.70 | 0.40 ± 0.36 | 5.07 ± 0.25 | 0.192 ± 0.168 | 4.51 ± 0.36 | 5.64 ± 0.55 |
| gate_q | delay | fall | g03 | 0.01 | 0.00895062 | 297.76 | 298.22 | 0.46 ± 0.39 | 5.49 ± 0.27 | 0.229 ± 0.165 | 4.79 ± 0.40 | 6.21 ± 0.57 |
| gate_q | delay | fall | g05 | 0.01 | 0.0612504 | 468.83 | 469.53 | 0.70 ± 0.75 | 10.56 ± 0.57 | 0.316 ± 0.169 | 8.86 ± 0.88 | 12.29 ± 1.15 |
| gate_q | delay | fall | g06 | 0.01 | 0.160227 | 786.70 | 787.85 | 1.15 ± 1.63 | 23.01 ± 1.26 | 0.352 ± 0.175 | 19.08 ± 1.84 | 27.02 ± 2.69 |
| gate_q | delay | fall | g30 | 0.122474 | 0.0005 | 298.05 | 298.19 | 0.14 ± 0.59 | 8.31 ± 0.38 | 0.044 ± 0.150 | 8.11 ± 0.52 | 8.52 ± 0.78 |
| gate_q | delay | fall | g33 | 0.122474 | 0.00895062 | 336.59 | 336.79 | 0.21 ± 0.61 | 8.58 ± 0.39 | 0.083 ± 0.151 | 8.19 ± 0.54 | 8.97 ± 0.82 |
| gate_q | delay | fall | g35 | 0.122474 | 0.0612504 | 507.87 | 508.31 | 0.43 ± 0.88 | 12.50 ± 0.66 | 0.234 ± 0.166 | 11.07 ± 1.02 | 13.95 ± 1.31 |
| gate_q | delay | fall | g36 | 0.122474 | 0.160227 | 825.73 | 826.62 | 0.89 ± 1.70 | 24.04 ± 1.33 | 0.316 ± 0.176 | 20.42 ± 2.00 | 27.74 ± 2.78 |
| gate_q | delay | fall | g50 | 0.650743 | 0.0005 | 378.09 | 377.84 | -0.25 ± 2.46 | 34.85 ± 1.64 | -0.001 ± 0.143 | 34.95 ± 2.70 | 34.75 ± 2.84 |
| gate_q | delay | fall | g53 | 0.650743 | 0.00895062 | 416.63 | 416.45 | -0.18 ± 2.47 | 34.93 ± 1.64 | 0.004 ± 0.142 | 34.93 ± 2.67 | 34.92 ± 2.86 |
| gate_q | delay | fall | g55 | 0.650743 | 0.0612504 | 588.93 | 588.81 | -0.12 ± 2.56 | 36.27 ± 1.71 | 0.025 ± 0.146 | 35.91 ± 2.71 | 36.62 ± 3.11 |
| gate_q | delay | fall | g56 | 0.650743 | 0.160227 | 906.76 | 907.09 | 0.33 ± 2.97 | 42.01 ± 2.08 | 0.071 ± 0.155 | 40.57 ± 3.26 | 43.45 ± 3.98 |
| gate_q | delay | fall | g60 | 1.5 | 0.0005 | 418.79 | 418.44 | -0.35 ± 5.26 | 74.37 ± 3.57 | 0.023 ± 0.147 | 73.71 ± 6.05 | 75.02 ± 6.19 |
| gate_q | delay | fall | g63 | 1.5 | 0.00895062 | 457.33 | 457.04 | -0.29 ± 5.26 | 74.41 ± 3.57 | 0.025 ± 0.147 | 73.68 ± 6.02 | 75.14 ± 6.19 |
| gate_q | delay | fall | g65 | 1.5 | 0.0612504 | 629.23 | 629.21 | -0.02 ± 5.32 | 75.18 ± 3.59 | 0.029 ± 0.147 | 74.23 ± 5.97 | 76.13 ± 6.32 |
| gate_q | delay | fall | g66 | 1.5 | 0.160227 | 947.06 | 947.50 | 0.45 ± 5.54 | 78.36 ± 3.76 | 0.035 ± 0.149 | 76.99 ± 6.08 | 79.73 ± 6.82 |
| gate_q | slew | rise | g00 | 0.01 | 0.0005 | 25.72 | 25.76 | 0.04 ± 0.02 | 0.34 ± 0.02 | 0.215 ± 0.191 | 0.29 ± 0.03 | 0.38 ± 0.04 |
| gate_q | slew | rise | g03 | 0.01 | 0.00895062 | 110.09 | 110.15 | 0.05 ± 0.16 | 2.27 ± 0.12 | 0.059 ± 0.196 | 2.20 ± 0.20 | 2.35 ± 0.28 |
| gate_q | slew | rise | g05 | 0.01 | 0.0612504 | 657.70 | 657.96 | 0.27 ± 0.99 | 14.07 ± 0.74 | 0.053 ± 0.195 | 13.65 ± 1.21 | 14.49 ± 1.70 |
| gate_q | slew | rise | g06 | 0.01 | 0.160227 | 1695.70 | 1696.39 | 0.68 ± 2.57 | 36.35 ± 1.91 | 0.053 ± 0.195 | 35.28 ± 3.12 | 37.43 ± 4.39 |
| gate_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.73 | 25.76 | 0.04 ± 0.02 | 0.34 ± 0.02 | 0.212 ± 0.190 | 0.29 ± 0.03 | 0.38 ± 0.04 |
| gate_q | slew | rise | g33 | 0.122474 | 0.00895062 | 110.15 | 110.19 | 0.04 ± 0.16 | 2.27 ± 0.12 | 0.053 ± 0.195 | 2.21 ± 0.20 | 2.34 ± 0.27 |
| gate_q | slew | rise | g35 | 0.122474 | 0.0612504 | 657.73 | 657.99 | 0.26 ± 0.99 | 14.07 ± 0.74 | 0.053 ± 0.195 | 13.65 ± 1.21 | 14.49 ± 1.70 |
| gate_q | slew | rise | g36 | 0.122474 | 0.160227 | 1695.70 | 1696.38 | 0.68 ± 2.57 | 36.35 ± 1.91 | 0.053 ± 0.195 | 35.28 ± 3.12 | 37.43 ± 4.39 |
| gate_q | slew | rise | g50 | 0.650743 | 0.0005 | 25.74 | 25.78 | 0.05 ± 0.02 | 0.34 ± 0.02 | 0.214 ± 0.190 | 0.29 ± 0.03 | 0.38 ± 0.04 |
| gate_q | slew | rise | g53 | 0.650743 | 0.00895062 | 110.15 | 110.19 | 0.04 ± 0.16 | 2.28 ± 0.12 | 0.060 ± 0.195 | 2.20 ± 0.20 | 2.35 ± 0.27 |
| gate_q | slew | rise | g55 | 0.650743 | 0.0612504 | 657.80 | 658.07 | 0.27 ± 0.99 | 14.06 ± 0.74 | 0.052 ± 0.195 | 13.65 ± 1.21 | 14.48 ± 1.69 |
| gate_q | slew | rise | g56 | 0.650743 | 0.160227 | 1695.73 | 1696.40 | 0.67 ± 2.57 | 36.35 ± 1.91 | 0.053 ± 0.195 | 35.28 ± 3.12 | 37.43 ± 4.39 |
| gate_q | slew | rise | g60 | 1.5 | 0.0005 | 25.78 | 25.82 | 0.04 ± 0.02 | 0.33 ± 0.02 | 0.228 ± 0.193 | 0.29 ± 0.03 | 0.38 ± 0.04 |
| gate_q | slew | rise | g63 | 1.5 | 0.00895062 | 110.16 | 110.20 | 0.04 ± 0.16 | 2.27 ± 0.12 | 0.056 ± 0.195 | 2.20 ± 0.20 | 2.34 ± 0.27 |
| gate_q | slew | rise | g65 | 1.5 | 0.0612504 | 657.78 | 658.06 | 0.28 ± 0.99 | 14.07 ± 0.74 | 0.053 ± 0.196 | 13.64 ± 1.21 | 14.49 ± 1.70 |
| gate_q | slew | rise | g66 | 1.5 | 0.160227 | 1695.73 | 1696.40 | 0.67 ± 2.57 | 36.35 ± 1.91 | 0.053 ± 0.195 | 35.28 ± 3.12 | 37.43 ± 4.39 |
| gate_q | slew | fall | g00 | 0.01 | 0.0005 | 17.83 | 17.88 | 0.05 ± 0.02 | 0.25 ± 0.01 | -0.012 ± 0.154 | 0.23 ± 0.02 | 0.26 ± 0.02 |
| gate_q | slew | fall | g03 | 0.01 | 0.00895062 | 51.79 | 51.87 | 0.08 ± 0.11 | 1.56 ± 0.08 | 0.334 ± 0.163 | 1.31 ± 0.11 | 1.82 ± 0.17 |
| gate_q | slew | fall | g05 | 0.01 | 0.0612504 | 266.46 | 266.86 | 0.39 ± 0.77 | 10.93 ± 0.59 | 0.396 ± 0.173 | 8.91 ± 0.82 | 13.01 ± 1.29 |
| gate_q | slew | fall | g06 | 0.01 | 0.160227 | 684.18 | 685.18 | 1.01 ± 2.00 | 28.32 ± 1.53 | 0.396 ± 0.173 | 23.09 ± 2.13 | 33.67 ± 3.35 |
| gate_q | slew | fall | g30 | 0.122474 | 0.0005 | 17.83 | 17.89 | 0.06 ± 0.02 | 0.25 ± 0.01 | -0.017 ± 0.155 | 0.23 ± 0.02 | 0.26 ± 0.02 |
| gate_q | slew | fall | g33 | 0.122474 | 0.00895062 | 51.99 | 52.04 | 0.06 ± 0.11 | 1.55 ± 0.08 | 0.331 ± 0.163 | 1.31 ± 0.11 | 1.80 ± 0.17 |
| gate_q | slew | fall | g35 | 0.122474 | 0.0612504 | 266.53 | 266.93 | 0.40 ± 0.77 | 10.93 ± 0.59 | 0.397 ± 0.173 | 8.90 ± 0.82 | 13.00 ± 1.29 |
| gate_q | slew | fall | g36 | 0.122474 | 0.160227 | 684.20 | 685.21 | 1.01 ± 2.00 | 28.31 ± 1.53 | 0.396 ± 0.173 | 23.09 ± 2.13 | 33.67 ± 3.35 |
| gate_q | slew | fall | g50 | 0.650743 | 0.0005 | 17.84 | 17.89 | 0.05 ± 0.02 | 0.25 ± 0.01 | -0.022 ± 0.153 | 0.23 ± 0.02 | 0.26 ± 0.02 |
| gate_q | slew | fall | g53 | 0.650743 | 0.00895062 | 51.98 | 52.04 | 0.05 ± 0.11 | 1.55 ± 0.08 | 0.328 ± 0.162 | 1.31 ± 0.11 | 1.80 ± 0.17 |
| gate_q | slew | fall | g55 | 0.650743 | 0.0612504 | 266.62 | 267.14 | 0.51 ± 0.77 | 10.93 ± 0.59 | 0.398 ± 0.173 | 8.86 ± 0.82 | 13.05 ± 1.29 |
| gate_q | slew | fall | g56 | 0.650743 | 0.160227 | 684.23 | 685.30 | 1.07 ± 2.00 | 28.31 ± 1.53 | 0.396 ± 0.173 | 23.06 ± 2.13 | 33.69 ± 3.35 |
| gate_q | slew | fall | g60 | 1.5 | 0.0005 | 17.86 | 17.90 | 0.04 ± 0.02 | 0.25 ± 0.01 | -0.006 ± 0.149 | 0.23 ± 0.02 | 0.26 ± 0.02 |
| gate_q | slew | fall | g63 | 1.5 | 0.00895062 | 52.02 | 52.04 | 0.03 ± 0.11 | 1.55 ± 0.08 | 0.335 ± 0.164 | 1.31 ± 0.11 | 1.79 ± 0.17 |
| gate_q | slew | fall | g65 | 1.5 | 0.0612504 | 266.83 | 267.14 | 0.31 ± 0.77 | 10.93 ± 0.59 | 0.396 ± 0.172 | 8.94 ± 0.82 | 12.97 ± 1.29 |
| gate_q | slew | fall | g66 | 1.5 | 0.160227 | 684.32 | 685.29 | 0.98 ± 2.00 | 28.31 ± 1.53 | 0.396 ± 0.173 | 23.09 ± 2.13 | 33.66 ± 3.35 |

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
| u0 | delay | rise | std_dev | 10.78 ± 0.59 | 11.35 | +0.57 | +5.3 | pass |
| u0 | delay | rise | mean_shift | 1.13 ± 0.76 | 1.13 | -0.00 | -0.3 | pass |
| u0 | delay | rise | early_sigma | 9.31 ± 0.96 | 9.94 | +0.63 | +6.8 | pass |
| u0 | delay | rise | late_sigma | 12.27 ± 1.39 | 12.77 | +0.51 | +4.1 | pass |
| u0 | delay | rise | skewness | 0.230 ± 0.202 | 0.216 | | | |
| u0 | delay | fall | std_dev | 8.00 ± 0.42 | 8.41 | +0.41 | +5.1 | pass |
| u0 | delay | fall | mean_shift | 0.59 ± 0.57 | 0.58 | -0.01 | -1.5 | pass |
| u0 | delay | fall | early_sigma | 6.76 ± 0.67 | 7.17 | +0.40 | +6.0 | pass |
| u0 | delay | fall | late_sigma | 9.25 ± 0.83 | 9.67 | +0.42 | +4.5 | pass |
| u0 | delay | fall | skewness | 0.296 ± 0.168 | 0.272 | | | |
| u0 | slew | rise | std_dev | 8.80 ± 0.46 | 8.80 | -0.01 | -0.1 | pass |
| u0 | slew | rise | mean_shift | 0.16 ± 0.62 | 0.17 | +0.01 | +4.7 | pass |
| u0 | slew | rise | early_sigma | 8.54 ± 0.76 | 8.53 | -0.01 | -0.1 | pass |
| u0 | slew | rise | late_sigma | 9.06 ± 1.06 | 9.06 | -0.00 | -0.0 | pass |
| u0 | slew | rise | skewness | 0.053 ± 0.195 | 0.055 | | | |
| u0 | slew | fall | std_dev | 6.76 ± 0.36 | 6.74 | -0.02 | -0.2 | pass |
| u0 | slew | fall | mean_shift | 0.25 ± 0.48 | 0.25 | +0.00 | +0.9 | pass |
| u0 | slew | fall | early_sigma | 5.51 ± 0.51 | 5.51 | +0.00 | +0.0 | pass |
| u0 | slew | fall | late_sigma | 8.04 ± 0.80 | 8.01 | -0.04 | -0.4 | pass |
| u0 | slew | fall | skewness | 0.395 ± 0.172 | 0.368 | | | |
| u1 | delay | rise | std_dev | 9.20 ± 0.48 | 9.61 | +0.41 | +4.5 | pass |
| u1 | delay | rise | mean_shift | 0.90 ± 0.65 | 0.85 | -0.05 | -5.5 | pass |
| u1 | delay | rise | early_sigma | 8.13 ± 0.77 | 8.66 | +0.53 | +6.6 | pass |
| u1 | delay | rise | late_sigma | 10.27 ± 1.08 | 10.56 | +0.29 | +2.8 | pass |
| u1 | delay | rise | skewness | 0.189 ± 0.186 | 0.164 | | | |
| u1 | delay | fall | std_dev | 6.65 ± 0.31 | 7.17 | +0.52 | +7.8 | pass |
| u1 | delay | fall | mean_shift | 0.30 ± 0.47 | 0.25 | -0.05 | -17.0 | pass |
| u1 | delay | fall | early_sigma | 6.17 ± 0.43 | 6.80 | +0.63 | +10.1 | pass |
| u1 | delay | fall | late_sigma | 7.13 ± 0.68 | 7.54 | +0.41 | +5.8 | pass |
| u1 | delay | fall | skewness | 0.129 ± 0.160 | 0.106 | | | |
| u1 | slew | rise | std_dev | 0.67 ± 0.04 | 0.71 | +0.04 | +5.7 | pass |
| u1 | slew | rise | mean_shift | 0.05 ± 0.05 | 0.04 | -0.01 | -20.5 | pass |
| u1 | slew | rise | early_sigma | 0.62 ± 0.06 | 0.66 | +0.04 | +5.7 | pass |
| u1 | slew | rise | late_sigma | 0.72 ± 0.08 | 0.76 | +0.04 | +5.7 | pass |
| u1 | slew | rise | skewness | 0.102 ± 0.190 | 0.183 | | | |
| u1 | slew | fall | std_dev | 0.45 ± 0.02 | 0.50 | +0.05 | +11.2 | pass |
| u1 | slew | fall | mean_shift | 0.06 ± 0.03 | 0.06 | -0.00 | -3.4 | pass |
| u1 | slew | fall | early_sigma | 0.39 ± 0.03 | 0.44 | +0.04 | +11.2 | pass |
| u1 | slew | fall | late_sigma | 0.50 ± 0.04 | 0.56 | +0.06 | +11.3 | pass |
| u1 | slew | fall | skewness | 0.178 ± 0.141 | 0.051 | | | |
| u2 | delay | rise | std_dev | 25.18 ± 1.22 | 25.39 | +0.21 | +0.8 | pass |
| u2 | delay | rise | mean_shift | 0.46 ± 1.78 | 0.50 | +0.04 | +8.2 | pass |
| u2 | delay | rise | early_sigma | 25.20 ± 2.44 | 25.11 | -0.08 | -0.3 | pass |
| u2 | delay | rise | late_sigma | 25.16 ± 1.95 | 25.66 | +0.51 | +2.0 | pass |
| u2 | delay | rise | skewness | -0.016 ± 0.160 | 0.042 | | | |
| u2 | delay | fall | std_dev | 23.90 ± 1.11 | 23.79 | -0.11 | -0.5 | pass |
| u2 | delay | fall | mean_shift | -0.09 ± 1.69 | -0.04 | +0.05 | +52.2 | pass |
| u2 | delay | fall | early_sigma | 23.95 ± 1.75 | 23.68 | -0.27 | -1.1 | pass |
| u2 | delay | fall | late_sigma | 23.85 ± 1.96 | 23.89 | +0.04 | +0.2 | pass |
| u2 | delay | fall | skewness | -0.002 ± 0.141 | 0.029 | | | |
| u2 | slew | rise | std_dev | 1.48 ± 0.08 | 1.49 | +0.02 | +1.1 | pass |
| u2 | slew | rise | mean_shift | 0.06 ± 0.10 | 0.04 | -0.02 | -32.5 | pass |
| u2 | slew | rise | early_sigma | 1.41 ± 0.13 | 1.43 | +0.02 | +1.2 | pass |
| u2 | slew | rise | late_sigma | 1.54 ± 0.18 | 1.55 | +0.01 | +0.9 | pass |
| u2 | slew | rise | skewness | 0.064 ± 0.195 | 0.120 | | | |
| u2 | slew | fall | std_dev | 0.98 ± 0.05 | 1.02 | +0.04 | +3.9 | pass |
| u2 | slew | fall | mean_shift | 0.06 ± 0.07 | 0.05 | -0.00 | -2.5 | pass |
| u2 | slew | fall | early_sigma | 0.84 ± 0.07 | 0.87 | +0.03 | +3.3 | pass |
| u2 | slew | fall | late_sigma | 1.13 ± 0.10 | 1.18 | +0.05 | +4.4 | pass |
| u2 | slew | fall | skewness | 0.282 ± 0.159 | 0.188 | | | |
| u3 | delay | rise | std_dev | 55.25 ± 2.52 | 55.76 | +0.51 | +0.9 | pass |
| u3 | delay | rise | mean_shift | -0.05 ± 3.91 | 0.22 | +0.27 | +535.4 | pass |
| u3 | delay | rise | early_sigma | 54.68 ± 3.92 | 54.88 | +0.20 | +0.4 | pass |
| u3 | delay | rise | late_sigma | 55.82 ± 4.14 | 56.65 | +0.82 | +1.5 | pass |
| u3 | delay | rise | skewness | 0.024 ± 0.129 | 0.033 | | | |
| u3 | delay | fall | std_dev | 53.33 ± 2.53 | 53.53 | +0.19 | +0.4 | pass |
| u3 | delay | fall | mean_shift | -0.09 ± 3.77 | 0.09 | +0.18 | +204.1 | pass |
| u3 | delay | fall | early_sigma | 52.69 ± 4.08 | 52.62 | -0.07 | -0.1 | pass |
| u3 | delay | fall | late_sigma | 53.97 ± 4.59 | 54.43 | +0.46 | +0.8 | pass |
| u3 | delay | fall | skewness | 0.028 ± 0.147 | 0.038 | | | |
| u3 | slew | rise | std_dev | 22.58 ± 1.19 | 22.58 | -0.00 | -0.0 | pass |
| u3 | slew | rise | mean_shift | 0.44 ± 1.60 | 0.43 | -0.01 | -2.0 | pass |
| u3 | slew | rise | early_sigma | 21.90 ± 1.94 | 21.91 | +0.01 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 23.26 ± 2.73 | 23.25 | -0.01 | -0.0 | pass |
| u3 | slew | rise | skewness | 0.053 ± 0.195 | 0.053 | | | |
| u3 | slew | fall | std_dev | 17.60 ± 0.95 | 17.57 | -0.03 | -0.2 | pass |
| u3 | slew | fall | mean_shift | 0.58 ± 1.24 | 0.66 | +0.08 | +13.4 | pass |
| u3 | slew | fall | early_sigma | 14.36 ± 1.32 | 14.31 | -0.05 | -0.4 | pass |
| u3 | slew | fall | late_sigma | 20.91 ± 2.08 | 20.91 | -0.00 | -0.0 | pass |
| u3 | slew | fall | skewness | 0.396 ± 0.173 | 0.397 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00342157, 0.0159379, 0.0234143, 0.0481617, 0.160227 pF) and 48 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| gate_q | delay | rise | none, bilinear, linear axes | +0.50 at xbb | -0.77 at xb4 | -0.062 at g22 | 0.148 at x6b | miss |
| gate_q | delay | fall | linear, spline, linear axes | -0.32 at xb4 | +0.42 at g20 | -0.070 at xbb | 0.116 at g66 | pass |
| gate_q | slew | rise | linear, bilinear, linear axes | -0.07 at x4b | -0.03 at x0a | -0.030 at xa2 | 0.009 at xbb | pass |
| gate_q | slew | fall | none, bilinear, linear axes | +0.22 at x4b | -0.12 at xbb | -0.082 at g22 | 0.022 at x4b | pass |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 2 of 4 | 1.61 |
| linear | bilinear | log | 0 of 4 | 18.42 |
| linear | smooth | linear | 2 of 4 | 2.83 |
| linear | smooth | log | 0 of 4 | 16.91 |
| linear | spline | linear | 2 of 4 | 2.76 |
| linear | spline | log | 0 of 4 | 7.05 |
| none | bilinear | linear | 2 of 4 | 1.55 |
| none | bilinear | log | 0 of 4 | 18.47 |
| none | smooth | linear | 2 of 4 | 2.86 |
| none | smooth | log | 0 of 4 | 17.05 |
| none | spline | linear | 2 of 4 | 2.67 |
| none | spline | log | 0 of 4 | 7.13 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| gate_q | delay | rise | 36 | 36 | 1.144 at x6b | x17.delvto x12.delvto |
| gate_q | delay | fall | 36 | 36 | 0.901 at g66 | x17.delvto x3.delvto |
| gate_q | slew | rise | 36 | 36 | 0.071 at xbb | x12.delvto x7.delvto |
| gate_q | slew | fall | 36 | 36 | 0.169 at x4b | x3.delvto x4.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | rise | g03 | mean_shift | 1.05 ± 0.58 | 0.92 | 0.40 | -0.129 | 1.00 | pass |
| gate_q | delay | rise | g03 | std_dev | 8.27 ± 0.45 | 8.21 | 8.31 | -0.056 | 1.00 | pass |
| gate_q | delay | rise | g03 | skewness | 0.262 ± 0.205 | 0.171 | 0.055 | -0.0911 | 0.400 | pass |
| gate_q | delay | rise | g05 | mean_shift | 1.20 ± 0.97 | 1.10 | 0.62 | -0.105 | 1.00 | pass |
| gate_q | delay | rise | g05 | std_dev | 13.67 ± 0.74 | 13.61 | 13.82 | -0.060 | 1.00 | pass |
| gate_q | delay | rise | g05 | skewness | 0.184 ± 0.185 | 0.184 | 0.107 | -0.0007 | 0.400 | pass |
| gate_q | delay | rise | g30 | mean_shift | 0.75 ± 0.74 | 0.84 | 0.42 | +0.096 | 1.00 | pass |
| gate_q | delay | rise | g30 | std_dev | 10.52 ± 0.54 | 10.84 | 10.84 | +0.320 | 1.00 | pass |
| gate_q | delay | rise | g30 | skewness | 0.111 ± 0.182 | 0.142 | 0.107 | +0.0310 | 0.400 | pass |
| gate_q | delay | rise | g33 | mean_shift | 0.77 ± 0.76 | 0.89 | 0.46 | +0.121 | 1.00 | pass |
| gate_q | delay | rise | g33 | std_dev | 10.81 ± 0.56 | 11.12 | 11.07 | +0.309 | 1.00 | pass |
| gate_q | delay | rise | g33 | skewness | 0.127 ± 0.182 | 0.159 | 0.113 | +0.0312 | 0.400 | pass |
| gate_q | delay | rise | g35 | mean_shift | 1.10 ± 1.09 | 0.86 | 0.53 | -0.241 | 1.00 | pass |
| gate_q | delay | rise | g35 | std_dev | 15.39 ± 0.78 | 15.55 | 15.59 | +0.158 | 1.00 | pass |
| gate_q | delay | rise | g35 | skewness | 0.176 ± 0.171 | 0.166 | 0.100 | -0.0099 | 0.400 | pass |
| gate_q | delay | rise | g36 | mean_shift | 1.40 ± 2.10 | 1.22 | 0.98 | -0.181 | 1.00 | pass |
| gate_q | delay | rise | g36 | std_dev | 29.64 ± 1.54 | 29.65 | 30.41 | +0.016 | 1.00 | pass |
| gate_q | delay | rise | g36 | skewness | 0.130 ± 0.172 | 0.135 | 0.143 | +0.0058 | 0.400 | pass |
| gate_q | delay | rise | g50 | mean_shift | 0.30 ± 2.54 | 0.29 | 0.68 | -0.009 | 1.00 | pass |
| gate_q | delay | rise | g50 | std_dev | 35.98 ± 1.74 | 35.78 | 35.45 | -0.194 | 1.00 | pass |
| gate_q | delay | rise | g50 | skewness | -0.015 ± 0.158 | -0.023 | 0.069 | -0.0080 | 0.400 | pass |
| gate_q | delay | rise | g53 | mean_shift | 0.32 ± 2.55 | 0.32 | 0.70 | +0.001 | 1.00 | pass |
| gate_q | delay | rise | g53 | std_dev | 36.10 ± 1.74 | 35.90 | 35.53 | -0.194 | 1.00 | pass |
| gate_q | delay | rise | g53 | skewness | -0.014 ± 0.155 | -0.021 | 0.070 | -0.0073 | 0.400 | pass |
| gate_q | delay | rise | g55 | mean_shift | 0.19 ± 2.67 | 0.10 | 0.56 | -0.098 | 1.00 | pass |
| gate_q | delay | rise | g55 | std_dev | 37.78 ± 1.74 | 37.51 | 37.09 | -0.268 | 1.00 | pass |
| gate_q | delay | rise | g55 | skewness | 0.010 ± 0.132 | 0.008 | 0.081 | -0.0015 | 0.400 | pass |
| gate_q | delay | rise | g56 | mean_shift | 0.49 ± 3.23 | 0.37 | 0.94 | -0.114 | 1.00 | pass |
| gate_q | delay | rise | g56 | std_dev | 45.71 ± 2.02 | 45.46 | 45.38 | -0.252 | 1.00 | pass |
| gate_q | delay | rise | g56 | skewness | 0.083 ± 0.128 | 0.089 | 0.101 | +0.0054 | 0.400 | pass |
| gate_q | delay | rise | g63 | mean_shift | 0.07 ± 5.37 | 0.01 | 1.60 | -0.061 | 1.00 | pass |
| gate_q | delay | rise | g63 | std_dev | 75.90 ± 3.68 | 76.19 | 75.64 | +0.291 | 1.00 | pass |
| gate_q | delay | rise | g63 | skewness | 0.013 ± 0.154 | 0.010 | 0.100 | -0.0030 | 0.400 | pass |
| gate_q | delay | rise | g65 | mean_shift | -0.03 ± 5.43 | -0.02 | 1.65 | +0.014 | 1.00 | pass |
| gate_q | delay | rise | g65 | std_dev | 76.79 ± 3.64 | 76.97 | 76.31 | +0.188 | 1.00 | pass |
| gate_q | delay | rise | g65 | skewness | 0.016 ± 0.144 | 0.016 | 0.107 | -0.0001 | 0.400 | pass |
| gate_q | delay | rise | u0 | mean_shift | 1.13 ± 0.76 | 1.03 | 0.53 | -0.101 | 1.00 | pass |
| gate_q | delay | rise | u0 | std_dev | 10.78 ± 0.59 | 10.74 | 10.84 | -0.041 | 1.00 | pass |
| gate_q | delay | rise | u0 | skewness | 0.230 ± 0.202 | 0.193 | 0.070 | -0.0370 | 0.400 | pass |
| gate_q | delay | rise | u1 | mean_shift | 0.90 ± 0.65 | 0.95 | 0.46 | +0.047 | 1.00 | pass |
| gate_q | delay | rise | u1 | std_dev | 9.20 ± 0.48 | 9.44 | 9.50 | +0.244 | 1.00 | pass |
| gate_q | delay | rise | u1 | skewness | 0.189 ± 0.186 | 0.202 | 0.118 | +0.0135 | 0.400 | pass |
| gate_q | delay | rise | u2 | mean_shift | 0.46 ± 1.78 | 0.46 | 0.50 | -0.002 | 1.00 | pass |
| gate_q | delay | rise | u2 | std_dev | 25.18 ± 1.22 | 25.12 | 24.84 | -0.062 | 1.00 | pass |
| gate_q | delay | rise | u2 | skewness | -0.016 ± 0.160 | -0.020 | 0.062 | -0.0049 | 0.400 | pass |
| gate_q | delay | rise | u3 | mean_shift | -0.05 ± 3.91 | 0.16 | 1.15 | +0.213 | 1.00 | pass |
| gate_q | delay | rise | u3 | std_dev | 55.25 ± 2.52 | 54.76 | 54.23 | -0.494 | 1.00 | pass |
| gate_q | delay | rise | u3 | skewness | 0.024 ± 0.129 | 0.026 | 0.097 | +0.0021 | 0.400 | pass |
| gate_q | delay | fall | g03 | mean_shift | 0.46 ± 0.39 | 0.49 | 0.68 | +0.025 | 1.00 | pass |
| gate_q | delay | fall | g03 | std_dev | 5.49 ± 0.27 | 5.50 | 6.09 | +0.010 | 1.00 | pass |
| gate_q | delay | fall | g03 | skewness | 0.229 ± 0.165 | 0.207 | 0.042 | -0.0218 | 0.400 | pass |
| gate_q | delay | fall | g05 | mean_shift | 0.70 ± 0.75 | 0.71 | 0.97 | +0.006 | 1.00 | pass |
| gate_q | delay | fall | g05 | std_dev | 10.56 ± 0.57 | 10.53 | 11.34 | -0.032 | 1.00 | pass |
| gate_q | delay | fall | g05 | skewness | 0.316 ± 0.169 | 0.289 | 0.134 | -0.0266 | 0.400 | pass |
| gate_q | delay | fall | g30 | mean_shift | 0.14 ± 0.59 | 0.22 | 0.51 | +0.079 | 1.00 | pass |
| gate_q | delay | fall | g30 | std_dev | 8.31 ± 0.38 | 8.38 | 8.73 | +0.061 | 1.00 | pass |
| gate_q | delay | fall | g30 | skewness | 0.044 ± 0.150 | 0.081 | 0.069 | +0.0374 | 0.400 | pass |
| gate_q | delay | fall | g33 | mean_shift | 0.21 ± 0.61 | 0.30 | 0.59 | +0.090 | 1.00 | pass |
| gate_q | delay | fall | g33 | std_dev | 8.58 ± 0.39 | 8.58 | 8.99 | +0.003 | 1.00 | pass |
| gate_q | delay | fall | g33 | skewness | 0.083 ± 0.151 | 0.120 | 0.044 | +0.0370 | 0.400 | pass |
| gate_q | delay | fall | g35 | mean_shift | 0.43 ± 0.88 | 0.56 | 0.91 | +0.121 | 1.00 | pass |
| gate_q | delay | fall | g35 | std_dev | 12.50 ± 0.66 | 12.51 | 13.13 | +0.006 | 1.00 | pass |
| gate_q | delay | fall | g35 | skewness | 0.234 ± 0.166 | 0.235 | 0.096 | +0.0010 | 0.400 | pass |
| gate_q | delay | fall | g36 | mean_shift | 0.89 ± 1.70 | 1.02 | 1.47 | +0.133 | 1.00 | pass |
| gate_q | delay | fall | g36 | std_dev | 24.04 ± 1.33 | 23.96 | 25.28 | -0.081 | 1.00 | pass |
| gate_q | delay | fall | g36 | skewness | 0.316 ± 0.176 | 0.295 | 0.172 | -0.0208 | 0.400 | pass |
| gate_q | delay | fall | g50 | mean_shift | -0.25 ± 2.46 | -0.30 | 0.76 | -0.055 | 1.00 | pass |
| gate_q | delay | fall | g50 | std_dev | 34.85 ± 1.64 | 34.96 | 34.97 | +0.109 | 1.00 | pass |
| gate_q | delay | fall | g50 | skewness | -0.001 ± 0.143 | -0.010 | 0.055 | -0.0089 | 0.400 | pass |
| gate_q | delay | fall | g53 | mean_shift | -0.18 ± 2.47 | -0.25 | 0.83 | -0.068 | 1.00 | pass |
| gate_q | delay | fall | g53 | std_dev | 34.93 ± 1.64 | 35.04 | 35.05 | +0.115 | 1.00 | pass |
| gate_q | delay | fall | g53 | skewness | 0.004 ± 0.142 | -0.010 | 0.049 | -0.0135 | 0.400 | pass |
| gate_q | delay | fall | g55 | mean_shift | -0.12 ± 2.56 | -0.26 | 0.85 | -0.132 | 1.00 | pass |
| gate_q | delay | fall | g55 | std_dev | 36.27 ± 1.71 | 36.25 | 36.21 | -0.021 | 1.00 | pass |
| gate_q | delay | fall | g55 | skewness | 0.025 ± 0.146 | 0.024 | 0.057 | -0.0001 | 0.400 | pass |
| gate_q | delay | fall | g56 | mean_shift | 0.33 ± 2.97 | 0.35 | 1.56 | +0.025 | 1.00 | pass |
| gate_q | delay | fall | g56 | std_dev | 42.01 ± 2.08 | 41.94 | 42.17 | -0.066 | 1.00 | pass |
| gate_q | delay | fall | g56 | skewness | 0.071 ± 0.155 | 0.072 | 0.069 | +0.0006 | 0.400 | pass |
| gate_q | delay | fall | g63 | mean_shift | -0.29 ± 5.26 | -0.50 | 1.70 | -0.203 | 1.00 | pass |
| gate_q | delay | fall | g63 | std_dev | 74.41 ± 3.57 | 74.73 | 74.50 | +0.323 | 1.00 | pass |
| gate_q | delay | fall | g63 | skewness | 0.025 ± 0.147 | 0.011 | 0.082 | -0.0143 | 0.400 | pass |
| gate_q | delay | fall | g65 | mean_shift | -0.02 ± 5.32 | -0.23 | 2.00 | -0.215 | 1.00 | pass |
| gate_q | delay | fall | g65 | std_dev | 75.18 ± 3.59 | 75.39 | 75.00 | +0.207 | 1.00 | pass |
| gate_q | delay | fall | g65 | skewness | 0.029 ± 0.147 | 0.018 | 0.081 | -0.0105 | 0.400 | pass |
| gate_q | delay | fall | u0 | mean_shift | 0.59 ± 0.57 | 0.60 | 0.84 | +0.010 | 1.00 | pass |
| gate_q | delay | fall | u0 | std_dev | 8.00 ± 0.42 | 7.98 | 8.67 | -0.017 | 1.00 | pass |
| gate_q | delay | fall | u0 | skewness | 0.296 ± 0.168 | 0.271 | 0.092 | -0.0249 | 0.400 | pass |
| gate_q | delay | fall | u1 | mean_shift | 0.30 ± 0.47 | 0.34 | 0.58 | +0.042 | 1.00 | pass |
| gate_q | delay | fall | u1 | std_dev | 6.65 ± 0.31 | 6.77 | 7.21 | +0.113 | 1.00 | pass |
| gate_q | delay | fall | u1 | skewness | 0.129 ± 0.160 | 0.146 | 0.084 | +0.0179 | 0.400 | pass |
| gate_q | delay | fall | u2 | mean_shift | -0.09 ± 1.69 | -0.10 | 0.66 | -0.005 | 1.00 | pass |
| gate_q | delay | fall | u2 | std_dev | 23.90 ± 1.11 | 23.96 | 24.07 | +0.061 | 1.00 | pass |
| gate_q | delay | fall | u2 | skewness | -0.002 ± 0.141 | -0.001 | 0.046 | +0.0011 | 0.400 | pass |
| gate_q | delay | fall | u3 | mean_shift | -0.09 ± 3.77 | -0.30 | 1.28 | -0.208 | 1.00 | pass |
| gate_q | delay | fall | u3 | std_dev | 53.33 ± 2.53 | 53.14 | 52.92 | -0.194 | 1.00 | pass |
| gate_q | delay | fall | u3 | skewness | 0.028 ± 0.147 | 0.033 | 0.077 | +0.0050 | 0.400 | pass |
| gate_q | slew | rise | g03 | mean_shift | 0.05 ± 0.16 | 0.06 | 0.07 | +0.007 | 1.00 | pass |
| gate_q | slew | rise | g03 | std_dev | 2.27 ± 0.12 | 2.25 | 2.36 | -0.026 | 1.00 | pass |
| gate_q | slew | rise | g03 | skewness | 0.059 ± 0.196 | 0.058 | 0.148 | -0.0011 | 0.400 | pass |
| gate_q | slew | rise | g05 | mean_shift | 0.27 ± 0.99 | 0.27 | 0.36 | +0.003 | 1.00 | pass |
| gate_q | slew | rise | g05 | std_dev | 14.07 ± 0.74 | 14.06 | 14.73 | -0.003 | 1.00 | pass |
| gate_q | slew | rise | g05 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0004 | 0.400 | pass |
| gate_q | slew | rise | g30 | mean_shift | 0.04 ± 0.02 | 0.05 | 0.04 | +0.015 | 1.00 | pass |
| gate_q | slew | rise | g30 | std_dev | 0.34 ± 0.02 | 0.34 | 0.35 | +0.001 | 1.00 | pass |
| gate_q | slew | rise | g30 | skewness | 0.212 ± 0.190 | 0.173 | 0.121 | -0.0388 | 0.400 | pass |
| gate_q | slew | rise | g33 | mean_shift | 0.04 ± 0.16 | 0.06 | 0.07 | +0.021 | 1.00 | pass |
| gate_q | slew | rise | g33 | std_dev | 2.27 ± 0.12 | 2.25 | 2.35 | -0.025 | 1.00 | pass |
| gate_q | slew | rise | g33 | skewness | 0.053 ± 0.195 | 0.056 | 0.144 | +0.0027 | 0.400 | pass |
| gate_q | slew | rise | g35 | mean_shift | 0.26 ± 0.99 | 0.26 | 0.34 | -0.006 | 1.00 | pass |
| gate_q | slew | rise | g35 | std_dev | 14.07 ± 0.74 | 14.06 | 14.73 | -0.004 | 1.00 | pass |
| gate_q | slew | rise | g35 | skewness | 0.053 ± 0.195 | 0.051 | 0.144 | -0.0013 | 0.400 | pass |
| gate_q | slew | rise | g36 | mean_shift | 0.68 ± 2.57 | 0.68 | 0.91 | +0.001 | 1.00 | pass |
| gate_q | slew | rise | g36 | std_dev | 36.35 ± 1.91 | 36.34 | 38.07 | -0.009 | 1.00 | pass |
| gate_q | slew | rise | g36 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0005 | 0.400 | pass |
| gate_q | slew | rise | g50 | mean_shift | 0.05 ± 0.02 | 0.05 | 0.04 | +0.005 | 1.00 | pass |
| gate_q | slew | rise | g50 | std_dev | 0.34 ± 0.02 | 0.34 | 0.35 | +0.001 | 1.00 | pass |
| gate_q | slew | rise | g50 | skewness | 0.214 ± 0.190 | 0.163 | 0.112 | -0.0513 | 0.400 | pass |
| gate_q | slew | rise | g53 | mean_shift | 0.04 ± 0.16 | 0.08 | 0.08 | +0.034 | 1.00 | pass |
| gate_q | slew | rise | g53 | std_dev | 2.28 ± 0.12 | 2.25 | 2.35 | -0.029 | 1.00 | pass |
| gate_q | slew | rise | g53 | skewness | 0.060 ± 0.195 | 0.054 | 0.142 | -0.0065 | 0.400 | pass |
| gate_q | slew | rise | g55 | mean_shift | 0.27 ± 0.99 | 0.24 | 0.33 | -0.030 | 1.00 | pass |
| gate_q | slew | rise | g55 | std_dev | 14.06 ± 0.74 | 14.06 | 14.73 | -0.003 | 1.00 | pass |
| gate_q | slew | rise | g55 | skewness | 0.052 ± 0.195 | 0.048 | 0.140 | -0.0039 | 0.400 | pass |
| gate_q | slew | rise | g56 | mean_shift | 0.67 ± 2.57 | 0.71 | 0.94 | +0.041 | 1.00 | pass |
| gate_q | slew | rise | g56 | std_dev | 36.35 ± 1.91 | 36.34 | 38.06 | -0.013 | 1.00 | pass |
| gate_q | slew | rise | g56 | skewness | 0.053 ± 0.195 | 0.052 | 0.145 | -0.0003 | 0.400 | pass |
| gate_q | slew | rise | g63 | mean_shift | 0.04 ± 0.16 | 0.08 | 0.09 | +0.043 | 1.00 | pass |
| gate_q | slew | rise | g63 | std_dev | 2.27 ± 0.12 | 2.25 | 2.35 | -0.026 | 1.00 | pass |
| gate_q | slew | rise | g63 | skewness | 0.056 ± 0.195 | 0.053 | 0.141 | -0.0032 | 0.400 | pass |
| gate_q | slew | rise | g65 | mean_shift | 0.28 ± 0.99 | 0.26 | 0.35 | -0.021 | 1.00 | pass |
| gate_q | slew | rise | g65 | std_dev | 14.07 ± 0.74 | 14.06 | 14.73 | -0.006 | 1.00 | pass |
| gate_q | slew | rise | g65 | skewness | 0.053 ± 0.196 | 0.057 | 0.149 | +0.0043 | 0.400 | pass |
| gate_q | slew | rise | u0 | mean_shift | 0.16 ± 0.62 | 0.18 | 0.23 | +0.012 | 1.00 | pass |
| gate_q | slew | rise | u0 | std_dev | 8.80 ± 0.46 | 8.80 | 9.22 | -0.001 | 1.00 | pass |
| gate_q | slew | rise | u0 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0005 | 0.400 | pass |
| gate_q | slew | rise | u1 | mean_shift | 0.05 ± 0.05 | 0.05 | 0.04 | -0.002 | 1.00 | pass |
| gate_q | slew | rise | u1 | std_dev | 0.67 ± 0.04 | 0.67 | 0.71 | +0.004 | 1.00 | pass |
| gate_q | slew | rise | u1 | skewness | 0.102 ± 0.190 | 0.081 | 0.137 | -0.0213 | 0.400 | pass |
| gate_q | slew | rise | u2 | mean_shift | 0.06 ± 0.10 | 0.05 | 0.05 | -0.010 | 1.00 | pass |
| gate_q | slew | rise | u2 | std_dev | 1.48 ± 0.08 | 1.46 | 1.53 | -0.017 | 1.00 | pass |
| gate_q | slew | rise | u2 | skewness | 0.064 ± 0.195 | 0.060 | 0.145 | -0.0044 | 0.400 | pass |
| gate_q | slew | rise | u3 | mean_shift | 0.44 ± 1.60 | 0.42 | 0.56 | -0.015 | 1.00 | pass |
| gate_q | slew | rise | u3 | std_dev | 22.58 ± 1.19 | 22.57 | 23.64 | -0.008 | 1.00 | pass |
| gate_q | slew | rise | u3 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0008 | 0.400 | pass |
| gate_q | slew | fall | g03 | mean_shift | 0.08 ± 0.11 | 0.09 | 0.11 | +0.009 | 1.00 | pass |
| gate_q | slew | fall | g03 | std_dev | 1.56 ± 0.08 | 1.59 | 1.70 | +0.025 | 1.00 | pass |
| gate_q | slew | fall | g03 | skewness | 0.334 ± 0.163 | 0.323 | 0.270 | -0.0112 | 0.400 | pass |
| gate_q | slew | fall | g05 | mean_shift | 0.39 ± 0.77 | 0.38 | 0.47 | -0.012 | 1.00 | pass |
| gate_q | slew | fall | g05 | std_dev | 10.93 ± 0.59 | 10.88 | 11.54 | -0.050 | 1.00 | pass |
| gate_q | slew | fall | g05 | skewness | 0.396 ± 0.173 | 0.380 | 0.238 | -0.0159 | 0.400 | pass |
| gate_q | slew | fall | g30 | mean_shift | 0.06 ± 0.02 | 0.05 | 0.07 | -0.002 | 1.00 | pass |
| gate_q | slew | fall | g30 | std_dev | 0.25 ± 0.01 | 0.26 | 0.29 | +0.013 | 1.00 | pass |
| gate_q | slew | fall | g30 | skewness | -0.017 ± 0.155 | 0.148 | 0.162 | +0.1650 | 0.400 | pass |
| gate_q | slew | fall | g33 | mean_shift | 0.06 ± 0.11 | 0.09 | 0.11 | +0.035 | 1.00 | pass |
| gate_q | slew | fall | g33 | std_dev | 1.55 ± 0.08 | 1.58 | 1.70 | +0.030 | 1.00 | pass |
| gate_q | slew | fall | g33 | skewness | 0.331 ± 0.163 | 0.334 | 0.278 | +0.0033 | 0.400 | pass |
| gate_q | slew | fall | g35 | mean_shift | 0.40 ± 0.77 | 0.42 | 0.51 | +0.021 | 1.00 | pass |
| gate_q | slew | fall | g35 | std_dev | 10.93 ± 0.59 | 10.87 | 11.53 | -0.055 | 1.00 | pass |
| gate_q | slew | fall | g35 | skewness | 0.397 ± 0.173 | 0.377 | 0.235 | -0.0195 | 0.400 | pass |
| gate_q | slew | fall | g36 | mean_shift | 1.01 ± 2.00 | 0.97 | 1.19 | -0.040 | 1.00 | pass |
| gate_q | slew | fall | g36 | std_dev | 28.31 ± 1.53 | 28.25 | 29.95 | -0.060 | 1.00 | pass |
| gate_q | slew | fall | g36 | skewness | 0.396 ± 0.173 | 0.380 | 0.234 | -0.0156 | 0.400 | pass |
| gate_q | slew | fall | g50 | mean_shift | 0.05 ± 0.02 | 0.05 | 0.06 | -0.004 | 1.00 | pass |
| gate_q | slew | fall | g50 | std_dev | 0.25 ± 0.01 | 0.26 | 0.29 | +0.013 | 1.00 | pass |
| gate_q | slew | fall | g50 | skewness | -0.022 ± 0.153 | 0.132 | 0.137 | +0.1541 | 0.400 | pass |
| gate_q | slew | fall | g53 | mean_shift | 0.05 ± 0.11 | 0.10 | 0.12 | +0.043 | 1.00 | pass |
| gate_q | slew | fall | g53 | std_dev | 1.55 ± 0.08 | 1.58 | 1.70 | +0.024 | 1.00 | pass |
| gate_q | slew | fall | g53 | skewness | 0.328 ± 0.162 | 0.324 | 0.275 | -0.0040 | 0.400 | pass |
| gate_q | slew | fall | g55 | mean_shift | 0.51 ± 0.77 | 0.49 | 0.58 | -0.022 | 1.00 | pass |
| gate_q | slew | fall | g55 | std_dev | 10.93 ± 0.59 | 10.90 | 11.55 | -0.028 | 1.00 | pass |
| gate_q | slew | fall | g55 | skewness | 0.398 ± 0.173 | 0.380 | 0.238 | -0.0181 | 0.400 | pass |
| gate_q | slew | fall | g56 | mean_shift | 1.07 ± 2.00 | 0.93 | 1.16 | -0.136 | 1.00 | pass |
| gate_q | slew | fall | g56 | std_dev | 28.31 ± 1.53 | 28.25 | 29.95 | -0.059 | 1.00 | pass |
| gate_q | slew | fall | g56 | skewness | 0.396 ± 0.173 | 0.380 | 0.234 | -0.0166 | 0.400 | pass |
| gate_q | slew | fall | g63 | mean_shift | 0.03 ± 0.11 | 0.12 | 0.14 | +0.094 | 1.00 | pass |
| gate_q | slew | fall | g63 | std_dev | 1.55 ± 0.08 | 1.59 | 1.70 | +0.035 | 1.00 | pass |
| gate_q | slew | fall | g63 | skewness | 0.335 ± 0.164 | 0.350 | 0.289 | +0.0155 | 0.400 | pass |
| gate_q | slew | fall | g65 | mean_shift | 0.31 ± 0.77 | 0.53 | 0.62 | +0.217 | 1.00 | pass |
| gate_q | slew | fall | g65 | std_dev | 10.93 ± 0.59 | 10.86 | 11.53 | -0.065 | 1.00 | pass |
| gate_q | slew | fall | g65 | skewness | 0.396 ± 0.172 | 0.372 | 0.231 | -0.0243 | 0.400 | pass |
| gate_q | slew | fall | u0 | mean_shift | 0.25 ± 0.48 | 0.24 | 0.30 | -0.006 | 1.00 | pass |
| gate_q | slew | fall | u0 | std_dev | 6.76 ± 0.36 | 6.74 | 7.15 | -0.026 | 1.00 | pass |
| gate_q | slew | fall | u0 | skewness | 0.395 ± 0.172 | 0.378 | 0.242 | -0.0175 | 0.400 | pass |
| gate_q | slew | fall | u1 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.08 | +0.006 | 1.00 | pass |
| gate_q | slew | fall | u1 | std_dev | 0.45 ± 0.02 | 0.46 | 0.51 | +0.013 | 1.00 | pass |
| gate_q | slew | fall | u1 | skewness | 0.178 ± 0.141 | 0.127 | 0.248 | -0.0511 | 0.400 | pass |
| gate_q | slew | fall | u2 | mean_shift | 0.06 ± 0.07 | 0.07 | 0.09 | +0.010 | 1.00 | pass |
| gate_q | slew | fall | u2 | std_dev | 0.98 ± 0.05 | 1.00 | 1.09 | +0.015 | 1.00 | pass |
| gate_q | slew | fall | u2 | skewness | 0.282 ± 0.159 | 0.270 | 0.281 | -0.0118 | 0.400 | pass |
| gate_q | slew | fall | u3 | mean_shift | 0.58 ± 1.24 | 0.67 | 0.81 | +0.087 | 1.00 | pass |
| gate_q | slew | fall | u3 | std_dev | 17.60 ± 0.95 | 17.52 | 18.58 | -0.075 | 1.00 | pass |
| gate_q | slew | fall | u3 | skewness | 0.396 ± 0.173 | 0.379 | 0.235 | -0.0170 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | fall | g02 | skewness | 0.102 | 0.060 | -0.0419 | 0.100 | pass |
| gate_q | delay | rise | g56 | skewness | 0.075 | 0.101 | +0.0264 | 0.100 | pass |
| gate_q | slew | fall | g01 | skewness | 0.173 | 0.180 | +0.0072 | 0.100 | pass |
| gate_q | slew | rise | g00 | skewness | 0.104 | 0.112 | +0.0086 | 0.100 | pass |

Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:

- gate_q delay rise: cross-validation std_dev at xb4 (transition 0.528128 left out, none bilinear linear): -0.767 ps, limit 0.500 ps

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| D | 0.002046 | 0.002045 |
| GATE | 0.001984 | 0.001983 |
