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

Fitted from training seeds 10001 to 10060 at 4 by 4 training points (transitions 0.01, 0.0531329, 0.282311, 1.5 ns; loads 0.0005, 0.00342157, 0.0234143, 0.160227 pF), 48 one-sigma sensitivity decks, linear interpolation of the fitted coefficients (anchor linear), and 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Pre-check of the interpolation

Linear std dev and the curvature's mean shift from the one-sigma sensitivity decks, interpolated from the training points, against the same figures simulated at every point outside training. The worst point per arc, quantity and edge:

| arc | quantity | edge | point | figure | simulated | interpolated | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | fall | g52 | std_dev | 34.928 | 33.907 | -1.021 | 0.20 | miss |
| gate_q | delay | rise | u3 | mean_shift | 0.454 | 1.521 | +1.068 | 0.20 | miss |
| gate_q | slew | fall | g63 | mean_shift | -0.509 | 0.226 | +0.736 | 0.20 | miss |
| gate_q | slew | rise | g54 | mean_shift | 0.202 | -0.040 | -0.241 | 0.20 | miss |

245 of 296 pre-check comparisons pass. Where they miss, the sensitivities do not interpolate within the bound, which is why the fit takes each point's linear terms from its own one-sigma decks and interpolates only what it fits (README, Sensitivity fit).

### Fits at the training points

Kept quadratic parameters and the leave-one-out residual of each fit. The sizing rule keeps the residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | point | quadratic parameters | residual (ps) | rule |
|---|---|---|---|---|---|---|
| gate_q | delay | rise | g00 | x7.delvto x16.delvto | 0.265 | met |
| gate_q | delay | rise | g02 | x7.delvto x16.delvto | 0.270 | met |
| gate_q | delay | rise | g04 | x7.delvto x16.delvto | 0.316 | met |
| gate_q | delay | rise | g06 | x12.delvto x7.delvto | 0.441 | met |
| gate_q | delay | rise | g20 | x7.delvto x17.delvto | 0.315 | met |
| gate_q | delay | rise | g22 | x7.delvto x17.delvto | 0.320 | met |
| gate_q | delay | rise | g24 | x7.delvto x17.delvto | 0.347 | met |
| gate_q | delay | rise | g26 | x12.delvto x7.delvto | 0.431 | met |
| gate_q | delay | rise | g40 | x17.delvto x7.delvto | 0.283 | met |
| gate_q | delay | rise | g42 | x17.delvto x7.delvto | 0.288 | met |
| gate_q | delay | rise | g44 | x17.delvto x7.delvto | 0.345 | met |
| gate_q | delay | rise | g46 | x12.delvto x17.delvto | 0.616 | met |
| gate_q | delay | rise | g60 | x17.delvto x16.delvto | 0.675 | met |
| gate_q | delay | rise | g62 | x17.delvto x16.delvto | 0.676 | met |
| gate_q | delay | rise | g64 | x17.delvto x16.delvto | 0.712 | met |
| gate_q | delay | rise | g66 | x17.delvto x12.delvto | 1.024 | met |
| gate_q | delay | fall | g00 | x17.delvto x11.delvto | 0.199 | met |
| gate_q | delay | fall | g02 | x17.delvto x3.delvto | 0.241 | met |
| gate_q | delay | fall | g04 | x3.delvto x17.delvto | 0.251 | met |
| gate_q | delay | fall | g06 | x3.delvto x17.delvto | 0.282 | met |
| gate_q | delay | fall | g20 | x17.delvto x11.delvto | 0.198 | met |
| gate_q | delay | fall | g22 | x17.delvto x3.delvto | 0.240 | met |
| gate_q | delay | fall | g24 | x3.delvto x17.delvto | 0.251 | met |
| gate_q | delay | fall | g26 | x3.delvto x17.delvto | 0.282 | met |
| gate_q | delay | fall | g40 | x17.delvto x11.delvto | 0.221 | met |
| gate_q | delay | fall | g42 | x17.delvto x3.delvto | 0.259 | met |
| gate_q | delay | fall | g44 | x17.delvto x3.delvto | 0.273 | met |
| gate_q | delay | fall | g46 | x3.delvto x17.delvto | 0.401 | met |
| gate_q | delay | fall | g60 | x17.delvto x11.delvto | 0.891 | met |
| gate_q | delay | fall | g62 | x17.delvto x11.delvto | 0.890 | met |
| gate_q | delay | fall | g64 | x17.delvto x3.delvto | 0.896 | met |
| gate_q | delay | fall | g66 | x17.delvto x3.delvto | 0.902 | met |
| gate_q | slew | rise | g00 | x12.delvto x7.delvto | 0.019 | met |
| gate_q | slew | rise | g02 | x12.delvto x7.delvto | 0.011 | met |
| gate_q | slew | rise | g04 | x12.delvto x16.delvto | 0.012 | met |
| gate_q | slew | rise | g06 | x12.delvto x7.delvto | 0.037 | met |
| gate_q | slew | rise | g20 | x12.delvto x7.delvto | 0.019 | met |
| gate_q | slew | rise | g22 | x12.delvto x7.delvto | 0.015 | met |
| gate_q | slew | rise | g24 | x12.delvto x16.delvto | 0.009 | met |
| gate_q | slew | rise | g26 | x12.delvto x7.delvto | 0.036 | met |
| gate_q | slew | rise | g40 | x12.delvto x7.delvto | 0.020 | met |
| gate_q | slew | rise | g42 | x12.delvto x7.delvto | 0.015 | met |
| gate_q | slew | rise | g44 | x12.delvto x17.delvto | 0.035 | met |
| gate_q | slew | rise | g46 | x12.delvto x7.delvto | 0.043 | met |
| gate_q | slew | rise | g60 | x12.delvto x7.delvto | 0.019 | met |
| gate_q | slew | rise | g62 | x12.delvto x7.delvto | 0.013 | met |
| gate_q | slew | rise | g64 | x12.delvto x5.delvto | 0.046 | met |
| gate_q | slew | rise | g66 | x12.delvto x7.delvto | 0.040 | met |
| gate_q | slew | fall | g00 | x10.delvto x3.delvto | 0.042 | met |
| gate_q | slew | fall | g02 | x3.delvto x10.delvto | 0.027 | met |
| gate_q | slew | fall | g04 | x3.delvto x10.delvto | 0.019 | met |
| gate_q | slew | fall | g06 | x3.delvto x10.delvto | 0.118 | met |
| gate_q | slew | fall | g20 | x10.delvto x3.delvto | 0.039 | met |
| gate_q | slew | fall | g22 | x3.delvto x10.delvto | 0.034 | met |
| gate_q | slew | fall | g24 | x3.delvto x10.delvto | 0.024 | met |
| gate_q | slew | fall | g26 | x3.delvto x10.delvto | 0.119 | met |
| gate_q | slew | fall | g40 | x10.delvto x3.delvto | 0.039 | met |
| gate_q | slew | fall | g42 | x3.delvto x10.delvto | 0.031 | met |
| gate_q | slew | fall | g44 | x3.delvto x1.toxe | 0.116 | met |
| gate_q | slew | fall | g46 | x3.delvto x10.delvto | 0.128 | met |
| gate_q | slew | fall | g60 | x10.delvto x3.delvto | 0.039 | met |
| gate_q | slew | fall | g62 | x3.delvto x10.delvto | 0.029 | met |
| gate_q | slew | fall | g64 | x3.delvto x10.delvto | 0.117 | met |
| gate_q | slew | fall | g66 | x3.delvto x17.delvto | 0.108 | met |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | rise | g03 | mean_shift | 1.05 ± 0.58 | 0.96 | 0.42 | -0.092 | 1.00 | pass |
| gate_q | delay | rise | g03 | std_dev | 8.27 ± 0.45 | 8.23 | 8.34 | -0.037 | 1.00 | pass |
| gate_q | delay | rise | g03 | skewness | 0.262 ± 0.205 | 0.171 | 0.048 | -0.0913 | 0.400 | pass |
| gate_q | delay | rise | g05 | mean_shift | 1.20 ± 0.97 | 1.13 | 0.63 | -0.077 | 1.00 | pass |
| gate_q | delay | rise | g05 | std_dev | 13.67 ± 0.74 | 13.63 | 13.86 | -0.038 | 1.00 | pass |
| gate_q | delay | rise | g05 | skewness | 0.184 ± 0.185 | 0.141 | 0.071 | -0.0437 | 0.400 | pass |
| gate_q | delay | rise | g30 | mean_shift | 0.75 ± 0.74 | 0.84 | 0.40 | +0.091 | 1.00 | pass |
| gate_q | delay | rise | g30 | std_dev | 10.52 ± 0.54 | 10.49 | 10.49 | -0.034 | 1.00 | pass |
| gate_q | delay | rise | g30 | skewness | 0.111 ± 0.182 | 0.072 | 0.033 | -0.0390 | 0.400 | pass |
| gate_q | delay | rise | g33 | mean_shift | 0.77 ± 0.76 | 0.89 | 0.46 | +0.126 | 1.00 | pass |
| gate_q | delay | rise | g33 | std_dev | 10.81 ± 0.56 | 10.77 | 10.73 | -0.040 | 1.00 | pass |
| gate_q | delay | rise | g33 | skewness | 0.127 ± 0.182 | 0.087 | 0.035 | -0.0400 | 0.400 | pass |
| gate_q | delay | rise | g35 | mean_shift | 1.10 ± 1.09 | 1.05 | 0.66 | -0.057 | 1.00 | pass |
| gate_q | delay | rise | g35 | std_dev | 15.39 ± 0.78 | 15.34 | 15.40 | -0.054 | 1.00 | pass |
| gate_q | delay | rise | g35 | skewness | 0.176 ± 0.171 | 0.130 | 0.063 | -0.0464 | 0.400 | pass |
| gate_q | delay | rise | g36 | mean_shift | 1.40 ± 2.10 | 1.21 | 0.93 | -0.187 | 1.00 | pass |
| gate_q | delay | rise | g36 | std_dev | 29.64 ± 1.54 | 29.60 | 30.37 | -0.039 | 1.00 | pass |
| gate_q | delay | rise | g36 | skewness | 0.130 ± 0.172 | 0.108 | 0.113 | -0.0218 | 0.400 | pass |
| gate_q | delay | rise | g50 | mean_shift | 0.30 ± 2.54 | 0.32 | 0.68 | +0.018 | 1.00 | pass |
| gate_q | delay | rise | g50 | std_dev | 35.98 ± 1.74 | 36.07 | 35.75 | +0.094 | 1.00 | pass |
| gate_q | delay | rise | g50 | skewness | -0.015 ± 0.158 | -0.032 | 0.059 | -0.0162 | 0.400 | pass |
| gate_q | delay | rise | g53 | mean_shift | 0.32 ± 2.55 | 0.41 | 0.78 | +0.092 | 1.00 | pass |
| gate_q | delay | rise | g53 | std_dev | 36.10 ± 1.74 | 36.18 | 35.83 | +0.087 | 1.00 | pass |
| gate_q | delay | rise | g53 | skewness | -0.014 ± 0.155 | -0.028 | 0.060 | -0.0144 | 0.400 | pass |
| gate_q | delay | rise | g55 | mean_shift | 0.19 ± 2.67 | 0.60 | 1.01 | +0.406 | 1.00 | pass |
| gate_q | delay | rise | g55 | std_dev | 37.78 ± 1.74 | 37.86 | 37.43 | +0.085 | 1.00 | pass |
| gate_q | delay | rise | g55 | skewness | 0.010 ± 0.132 | -0.002 | 0.064 | -0.0117 | 0.400 | pass |
| gate_q | delay | rise | g56 | mean_shift | 0.49 ± 3.23 | 0.55 | 1.07 | +0.060 | 1.00 | pass |
| gate_q | delay | rise | g56 | std_dev | 45.71 ± 2.02 | 45.79 | 45.69 | +0.079 | 1.00 | pass |
| gate_q | delay | rise | g56 | skewness | 0.083 ± 0.128 | 0.068 | 0.075 | -0.0151 | 0.400 | pass |
| gate_q | delay | rise | g63 | mean_shift | 0.07 ± 5.37 | -0.04 | 1.56 | -0.112 | 1.00 | pass |
| gate_q | delay | rise | g63 | std_dev | 75.90 ± 3.68 | 76.19 | 75.63 | +0.294 | 1.00 | pass |
| gate_q | delay | rise | g63 | skewness | 0.013 ± 0.154 | -0.004 | 0.085 | -0.0169 | 0.400 | pass |
| gate_q | delay | rise | g65 | mean_shift | -0.03 ± 5.43 | 0.16 | 1.82 | +0.185 | 1.00 | pass |
| gate_q | delay | rise | g65 | std_dev | 76.79 ± 3.64 | 77.12 | 76.43 | +0.339 | 1.00 | pass |
| gate_q | delay | rise | g65 | skewness | 0.016 ± 0.144 | 0.002 | 0.086 | -0.0146 | 0.400 | pass |
| gate_q | delay | rise | u0 | mean_shift | 1.13 ± 0.76 | 1.06 | 0.54 | -0.070 | 1.00 | pass |
| gate_q | delay | rise | u0 | std_dev | 10.78 ± 0.59 | 10.74 | 10.85 | -0.042 | 1.00 | pass |
| gate_q | delay | rise | u0 | skewness | 0.230 ± 0.202 | 0.164 | 0.048 | -0.0665 | 0.400 | pass |
| gate_q | delay | rise | u1 | mean_shift | 0.90 ± 0.65 | 0.92 | 0.42 | +0.020 | 1.00 | pass |
| gate_q | delay | rise | u1 | std_dev | 9.20 ± 0.48 | 9.15 | 9.22 | -0.048 | 1.00 | pass |
| gate_q | delay | rise | u1 | skewness | 0.189 ± 0.186 | 0.120 | 0.033 | -0.0686 | 0.400 | pass |
| gate_q | delay | rise | u2 | mean_shift | 0.46 ± 1.78 | 0.51 | 0.53 | +0.045 | 1.00 | pass |
| gate_q | delay | rise | u2 | std_dev | 25.18 ± 1.22 | 25.21 | 24.94 | +0.035 | 1.00 | pass |
| gate_q | delay | rise | u2 | skewness | -0.016 ± 0.160 | -0.038 | 0.042 | -0.0225 | 0.400 | pass |
| gate_q | delay | rise | u3 | mean_shift | -0.05 ± 3.91 | 0.37 | 1.35 | +0.422 | 1.00 | pass |
| gate_q | delay | rise | u3 | std_dev | 55.25 ± 2.52 | 55.48 | 54.93 | +0.227 | 1.00 | pass |
| gate_q | delay | rise | u3 | skewness | 0.024 ± 0.129 | 0.008 | 0.073 | -0.0156 | 0.400 | pass |
| gate_q | delay | fall | g03 | mean_shift | 0.46 ± 0.39 | 0.47 | 0.67 | +0.013 | 1.00 | pass |
| gate_q | delay | fall | g03 | std_dev | 5.49 ± 0.27 | 5.52 | 6.10 | +0.025 | 1.00 | pass |
| gate_q | delay | fall | g03 | skewness | 0.229 ± 0.165 | 0.210 | 0.055 | -0.0190 | 0.400 | pass |
| gate_q | delay | fall | g05 | mean_shift | 0.70 ± 0.75 | 0.71 | 0.97 | +0.005 | 1.00 | pass |
| gate_q | delay | fall | g05 | std_dev | 10.56 ± 0.57 | 10.53 | 11.34 | -0.035 | 1.00 | pass |
| gate_q | delay | fall | g05 | skewness | 0.316 ± 0.169 | 0.289 | 0.133 | -0.0271 | 0.400 | pass |
| gate_q | delay | fall | g30 | mean_shift | 0.14 ± 0.59 | 0.27 | 0.56 | +0.125 | 1.00 | pass |
| gate_q | delay | fall | g30 | std_dev | 8.31 ± 0.38 | 8.36 | 8.72 | +0.045 | 1.00 | pass |
| gate_q | delay | fall | g30 | skewness | 0.044 ± 0.150 | 0.101 | 0.092 | +0.0574 | 0.400 | pass |
| gate_q | delay | fall | g33 | mean_shift | 0.21 ± 0.61 | 0.32 | 0.62 | +0.108 | 1.00 | pass |
| gate_q | delay | fall | g33 | std_dev | 8.58 ± 0.39 | 8.59 | 8.99 | +0.005 | 1.00 | pass |
| gate_q | delay | fall | g33 | skewness | 0.083 ± 0.151 | 0.134 | 0.067 | +0.0502 | 0.400 | pass |
| gate_q | delay | fall | g35 | mean_shift | 0.43 ± 0.88 | 0.54 | 0.89 | +0.102 | 1.00 | pass |
| gate_q | delay | fall | g35 | std_dev | 12.50 ± 0.66 | 12.45 | 13.08 | -0.047 | 1.00 | pass |
| gate_q | delay | fall | g35 | skewness | 0.234 ± 0.166 | 0.233 | 0.093 | -0.0008 | 0.400 | pass |
| gate_q | delay | fall | g36 | mean_shift | 0.89 ± 1.70 | 0.98 | 1.43 | +0.089 | 1.00 | pass |
| gate_q | delay | fall | g36 | std_dev | 24.04 ± 1.33 | 23.92 | 25.24 | -0.125 | 1.00 | pass |
| gate_q | delay | fall | g36 | skewness | 0.316 ± 0.176 | 0.293 | 0.171 | -0.0228 | 0.400 | pass |
| gate_q | delay | fall | g50 | mean_shift | -0.25 ± 2.46 | -0.22 | 0.84 | +0.030 | 1.00 | pass |
| gate_q | delay | fall | g50 | std_dev | 34.85 ± 1.64 | 34.99 | 35.00 | +0.143 | 1.00 | pass |
| gate_q | delay | fall | g50 | skewness | -0.001 ± 0.143 | -0.002 | 0.065 | -0.0004 | 0.400 | pass |
| gate_q | delay | fall | g53 | mean_shift | -0.18 ± 2.47 | -0.18 | 0.89 | +0.005 | 1.00 | pass |
| gate_q | delay | fall | g53 | std_dev | 34.93 ± 1.64 | 35.05 | 35.07 | +0.122 | 1.00 | pass |
| gate_q | delay | fall | g53 | skewness | 0.004 ± 0.142 | 0.004 | 0.062 | +0.0001 | 0.400 | pass |
| gate_q | delay | fall | g55 | mean_shift | -0.12 ± 2.56 | 0.03 | 1.13 | +0.148 | 1.00 | pass |
| gate_q | delay | fall | g55 | std_dev | 36.27 ± 1.71 | 36.22 | 36.17 | -0.044 | 1.00 | pass |
| gate_q | delay | fall | g55 | skewness | 0.025 ± 0.146 | 0.022 | 0.054 | -0.0022 | 0.400 | pass |
| gate_q | delay | fall | g56 | mean_shift | 0.33 ± 2.97 | 0.47 | 1.66 | +0.136 | 1.00 | pass |
| gate_q | delay | fall | g56 | std_dev | 42.01 ± 2.08 | 41.84 | 42.05 | -0.171 | 1.00 | pass |
| gate_q | delay | fall | g56 | skewness | 0.071 ± 0.155 | 0.068 | 0.064 | -0.0037 | 0.400 | pass |
| gate_q | delay | fall | g63 | mean_shift | -0.29 ± 5.26 | -0.49 | 1.71 | -0.197 | 1.00 | pass |
| gate_q | delay | fall | g63 | std_dev | 74.41 ± 3.57 | 74.74 | 74.50 | +0.328 | 1.00 | pass |
| gate_q | delay | fall | g63 | skewness | 0.025 ± 0.147 | 0.011 | 0.083 | -0.0144 | 0.400 | pass |
| gate_q | delay | fall | g65 | mean_shift | -0.02 ± 5.32 | -0.29 | 1.95 | -0.275 | 1.00 | pass |
| gate_q | delay | fall | g65 | std_dev | 75.18 ± 3.59 | 75.56 | 75.17 | +0.376 | 1.00 | pass |
| gate_q | delay | fall | g65 | skewness | 0.029 ± 0.147 | 0.017 | 0.080 | -0.0114 | 0.400 | pass |
| gate_q | delay | fall | u0 | mean_shift | 0.59 ± 0.57 | 0.60 | 0.84 | +0.008 | 1.00 | pass |
| gate_q | delay | fall | u0 | std_dev | 8.00 ± 0.42 | 7.99 | 8.67 | -0.011 | 1.00 | pass |
| gate_q | delay | fall | u0 | skewness | 0.296 ± 0.168 | 0.270 | 0.093 | -0.0254 | 0.400 | pass |
| gate_q | delay | fall | u1 | mean_shift | 0.30 ± 0.47 | 0.36 | 0.59 | +0.056 | 1.00 | pass |
| gate_q | delay | fall | u1 | std_dev | 6.65 ± 0.31 | 6.67 | 7.12 | +0.018 | 1.00 | pass |
| gate_q | delay | fall | u1 | skewness | 0.129 ± 0.160 | 0.153 | 0.090 | +0.0248 | 0.400 | pass |
| gate_q | delay | fall | u2 | mean_shift | -0.09 ± 1.69 | -0.08 | 0.67 | +0.016 | 1.00 | pass |
| gate_q | delay | fall | u2 | std_dev | 23.90 ± 1.11 | 23.95 | 24.06 | +0.056 | 1.00 | pass |
| gate_q | delay | fall | u2 | skewness | -0.002 ± 0.141 | 0.002 | 0.049 | +0.0038 | 0.400 | pass |
| gate_q | delay | fall | u3 | mean_shift | -0.09 ± 3.77 | 0.06 | 1.66 | +0.145 | 1.00 | pass |
| gate_q | delay | fall | u3 | std_dev | 53.33 ± 2.53 | 53.45 | 53.21 | +0.114 | 1.00 | pass |
| gate_q | delay | fall | u3 | skewness | 0.028 ± 0.147 | 0.023 | 0.067 | -0.0050 | 0.400 | pass |
| gate_q | slew | rise | g03 | mean_shift | 0.05 ± 0.16 | 0.06 | 0.07 | +0.009 | 1.00 | pass |
| gate_q | slew | rise | g03 | std_dev | 2.27 ± 0.12 | 2.27 | 2.38 | -0.001 | 1.00 | pass |
| gate_q | slew | rise | g03 | skewness | 0.059 ± 0.196 | 0.056 | 0.147 | -0.0023 | 0.400 | pass |
| gate_q | slew | rise | g05 | mean_shift | 0.27 ± 0.99 | 0.28 | 0.37 | +0.012 | 1.00 | pass |
| gate_q | slew | rise | g05 | std_dev | 14.07 ± 0.74 | 14.06 | 14.73 | -0.004 | 1.00 | pass |
| gate_q | slew | rise | g05 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0008 | 0.400 | pass |
| gate_q | slew | rise | g30 | mean_shift | 0.04 ± 0.02 | 0.05 | 0.04 | +0.017 | 1.00 | pass |
| gate_q | slew | rise | g30 | std_dev | 0.34 ± 0.02 | 0.34 | 0.36 | +0.003 | 1.00 | pass |
| gate_q | slew | rise | g30 | skewness | 0.212 ± 0.190 | 0.209 | 0.143 | -0.0036 | 0.400 | pass |
| gate_q | slew | rise | g33 | mean_shift | 0.04 ± 0.16 | 0.05 | 0.06 | +0.015 | 1.00 | pass |
| gate_q | slew | rise | g33 | std_dev | 2.27 ± 0.12 | 2.29 | 2.40 | +0.018 | 1.00 | pass |
| gate_q | slew | rise | g33 | skewness | 0.053 ± 0.195 | 0.049 | 0.140 | -0.0040 | 0.400 | pass |
| gate_q | slew | rise | g35 | mean_shift | 0.26 ± 0.99 | 0.26 | 0.35 | -0.005 | 1.00 | pass |
| gate_q | slew | rise | g35 | std_dev | 14.07 ± 0.74 | 14.06 | 14.73 | -0.002 | 1.00 | pass |
| gate_q | slew | rise | g35 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0011 | 0.400 | pass |
| gate_q | slew | rise | g36 | mean_shift | 0.68 ± 2.57 | 0.68 | 0.91 | +0.002 | 1.00 | pass |
| gate_q | slew | rise | g36 | std_dev | 36.35 ± 1.91 | 36.34 | 38.07 | -0.009 | 1.00 | pass |
| gate_q | slew | rise | g36 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0005 | 0.400 | pass |
| gate_q | slew | rise | g50 | mean_shift | 0.05 ± 0.02 | 0.05 | 0.03 | +0.002 | 1.00 | pass |
| gate_q | slew | rise | g50 | std_dev | 0.34 ± 0.02 | 0.34 | 0.35 | +0.002 | 1.00 | pass |
| gate_q | slew | rise | g50 | skewness | 0.214 ± 0.190 | 0.209 | 0.145 | -0.0050 | 0.400 | pass |
| gate_q | slew | rise | g53 | mean_shift | 0.04 ± 0.16 | 0.05 | 0.06 | +0.005 | 1.00 | pass |
| gate_q | slew | rise | g53 | std_dev | 2.28 ± 0.12 | 2.28 | 2.39 | +0.008 | 1.00 | pass |
| gate_q | slew | rise | g53 | skewness | 0.060 ± 0.195 | 0.053 | 0.144 | -0.0078 | 0.400 | pass |
| gate_q | slew | rise | g55 | mean_shift | 0.27 ± 0.99 | 0.24 | 0.33 | -0.030 | 1.00 | pass |
| gate_q | slew | rise | g55 | std_dev | 14.06 ± 0.74 | 14.06 | 14.72 | -0.007 | 1.00 | pass |
| gate_q | slew | rise | g55 | skewness | 0.052 ± 0.195 | 0.053 | 0.144 | +0.0004 | 0.400 | pass |
| gate_q | slew | rise | g56 | mean_shift | 0.67 ± 2.57 | 0.68 | 0.90 | +0.007 | 1.00 | pass |
| gate_q | slew | rise | g56 | std_dev | 36.35 ± 1.91 | 36.33 | 38.06 | -0.018 | 1.00 | pass |
| gate_q | slew | rise | g56 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0006 | 0.400 | pass |
| gate_q | slew | rise | g63 | mean_shift | 0.04 ± 0.16 | 0.06 | 0.07 | +0.026 | 1.00 | pass |
| gate_q | slew | rise | g63 | std_dev | 2.27 ± 0.12 | 2.26 | 2.37 | -0.011 | 1.00 | pass |
| gate_q | slew | rise | g63 | skewness | 0.056 ± 0.195 | 0.060 | 0.150 | +0.0031 | 0.400 | pass |
| gate_q | slew | rise | g65 | mean_shift | 0.28 ± 0.99 | 0.25 | 0.34 | -0.026 | 1.00 | pass |
| gate_q | slew | rise | g65 | std_dev | 14.07 ± 0.74 | 14.06 | 14.72 | -0.011 | 1.00 | pass |
| gate_q | slew | rise | g65 | skewness | 0.053 ± 0.196 | 0.053 | 0.145 | +0.0004 | 0.400 | pass |
| gate_q | slew | rise | u0 | mean_shift | 0.16 ± 0.62 | 0.18 | 0.23 | +0.018 | 1.00 | pass |
| gate_q | slew | rise | u0 | std_dev | 8.80 ± 0.46 | 8.80 | 9.22 | -0.003 | 1.00 | pass |
| gate_q | slew | rise | u0 | skewness | 0.053 ± 0.195 | 0.052 | 0.144 | -0.0010 | 0.400 | pass |
| gate_q | slew | rise | u1 | mean_shift | 0.05 ± 0.05 | 0.05 | 0.04 | -0.002 | 1.00 | pass |
| gate_q | slew | rise | u1 | std_dev | 0.67 ± 0.04 | 0.68 | 0.71 | +0.005 | 1.00 | pass |
| gate_q | slew | rise | u1 | skewness | 0.102 ± 0.190 | 0.087 | 0.140 | -0.0148 | 0.400 | pass |
| gate_q | slew | rise | u2 | mean_shift | 0.06 ± 0.10 | 0.04 | 0.04 | -0.021 | 1.00 | pass |
| gate_q | slew | rise | u2 | std_dev | 1.48 ± 0.08 | 1.48 | 1.55 | +0.005 | 1.00 | pass |
| gate_q | slew | rise | u2 | skewness | 0.064 ± 0.195 | 0.059 | 0.146 | -0.0051 | 0.400 | pass |
| gate_q | slew | rise | u3 | mean_shift | 0.44 ± 1.60 | 0.42 | 0.55 | -0.018 | 1.00 | pass |
| gate_q | slew | rise | u3 | std_dev | 22.58 ± 1.19 | 22.57 | 23.63 | -0.015 | 1.00 | pass |
| gate_q | slew | rise | u3 | skewness | 0.053 ± 0.195 | 0.053 | 0.144 | -0.0003 | 0.400 | pass |
| gate_q | slew | fall | g03 | mean_shift | 0.08 ± 0.11 | 0.09 | 0.11 | +0.010 | 1.00 | pass |
| gate_q | slew | fall | g03 | std_dev | 1.56 ± 0.08 | 1.56 | 1.68 | -0.002 | 1.00 | pass |
| gate_q | slew | fall | g03 | skewness | 0.334 ± 0.163 | 0.318 | 0.268 | -0.0162 | 0.400 | pass |
| gate_q | slew | fall | g05 | mean_shift | 0.39 ± 0.77 | 0.39 | 0.48 | -0.005 | 1.00 | pass |
| gate_q | slew | fall | g05 | std_dev | 10.93 ± 0.59 | 10.91 | 11.57 | -0.028 | 1.00 | pass |
| gate_q | slew | fall | g05 | skewness | 0.396 ± 0.173 | 0.378 | 0.234 | -0.0183 | 0.400 | pass |
| gate_q | slew | fall | g30 | mean_shift | 0.06 ± 0.02 | 0.05 | 0.06 | -0.003 | 1.00 | pass |
| gate_q | slew | fall | g30 | std_dev | 0.25 ± 0.01 | 0.26 | 0.29 | +0.010 | 1.00 | pass |
| gate_q | slew | fall | g30 | skewness | -0.017 ± 0.155 | 0.104 | 0.130 | +0.1205 | 0.400 | pass |
| gate_q | slew | fall | g33 | mean_shift | 0.06 ± 0.11 | 0.10 | 0.12 | +0.042 | 1.00 | pass |
| gate_q | slew | fall | g33 | std_dev | 1.55 ± 0.08 | 1.59 | 1.71 | +0.039 | 1.00 | pass |
| gate_q | slew | fall | g33 | skewness | 0.331 ± 0.163 | 0.327 | 0.263 | -0.0041 | 0.400 | pass |
| gate_q | slew | fall | g35 | mean_shift | 0.40 ± 0.77 | 0.40 | 0.49 | +0.005 | 1.00 | pass |
| gate_q | slew | fall | g35 | std_dev | 10.93 ± 0.59 | 10.90 | 11.56 | -0.029 | 1.00 | pass |
| gate_q | slew | fall | g35 | skewness | 0.397 ± 0.173 | 0.378 | 0.235 | -0.0188 | 0.400 | pass |
| gate_q | slew | fall | g36 | mean_shift | 1.01 ± 2.00 | 1.00 | 1.22 | -0.006 | 1.00 | pass |
| gate_q | slew | fall | g36 | std_dev | 28.31 ± 1.53 | 28.24 | 29.94 | -0.076 | 1.00 | pass |
| gate_q | slew | fall | g36 | skewness | 0.396 ± 0.173 | 0.378 | 0.233 | -0.0180 | 0.400 | pass |
| gate_q | slew | fall | g50 | mean_shift | 0.05 ± 0.02 | 0.05 | 0.06 | -0.007 | 1.00 | pass |
| gate_q | slew | fall | g50 | std_dev | 0.25 ± 0.01 | 0.25 | 0.28 | +0.009 | 1.00 | pass |
| gate_q | slew | fall | g50 | skewness | -0.022 ± 0.153 | 0.078 | 0.112 | +0.1003 | 0.400 | pass |
| gate_q | slew | fall | g53 | mean_shift | 0.05 ± 0.11 | 0.11 | 0.13 | +0.052 | 1.00 | pass |
| gate_q | slew | fall | g53 | std_dev | 1.55 ± 0.08 | 1.54 | 1.66 | -0.010 | 1.00 | pass |
| gate_q | slew | fall | g53 | skewness | 0.328 ± 0.162 | 0.291 | 0.260 | -0.0371 | 0.400 | pass |
| gate_q | slew | fall | g55 | mean_shift | 0.51 ± 0.77 | 0.44 | 0.53 | -0.075 | 1.00 | pass |
| gate_q | slew | fall | g55 | std_dev | 10.93 ± 0.59 | 10.93 | 11.58 | +0.000 | 1.00 | pass |
| gate_q | slew | fall | g55 | skewness | 0.398 ± 0.173 | 0.378 | 0.233 | -0.0205 | 0.400 | pass |
| gate_q | slew | fall | g56 | mean_shift | 1.07 ± 2.00 | 1.02 | 1.24 | -0.053 | 1.00 | pass |
| gate_q | slew | fall | g56 | std_dev | 28.31 ± 1.53 | 28.24 | 29.94 | -0.072 | 1.00 | pass |
| gate_q | slew | fall | g56 | skewness | 0.396 ± 0.173 | 0.379 | 0.234 | -0.0169 | 0.400 | pass |
| gate_q | slew | fall | g63 | mean_shift | 0.03 ± 0.11 | 0.11 | 0.13 | +0.085 | 1.00 | pass |
| gate_q | slew | fall | g63 | std_dev | 1.55 ± 0.08 | 1.58 | 1.70 | +0.028 | 1.00 | pass |
| gate_q | slew | fall | g63 | skewness | 0.335 ± 0.164 | 0.333 | 0.270 | -0.0015 | 0.400 | pass |
| gate_q | slew | fall | g65 | mean_shift | 0.31 ± 0.77 | 0.43 | 0.52 | +0.116 | 1.00 | pass |
| gate_q | slew | fall | g65 | std_dev | 10.93 ± 0.59 | 10.99 | 11.65 | +0.064 | 1.00 | pass |
| gate_q | slew | fall | g65 | skewness | 0.396 ± 0.172 | 0.378 | 0.233 | -0.0179 | 0.400 | pass |
| gate_q | slew | fall | u0 | mean_shift | 0.25 ± 0.48 | 0.25 | 0.31 | -0.002 | 1.00 | pass |
| gate_q | slew | fall | u0 | std_dev | 6.76 ± 0.36 | 6.74 | 7.16 | -0.017 | 1.00 | pass |
| gate_q | slew | fall | u0 | skewness | 0.395 ± 0.172 | 0.376 | 0.238 | -0.0191 | 0.400 | pass |
| gate_q | slew | fall | u1 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.07 | +0.002 | 1.00 | pass |
| gate_q | slew | fall | u1 | std_dev | 0.45 ± 0.02 | 0.46 | 0.51 | +0.009 | 1.00 | pass |
| gate_q | slew | fall | u1 | skewness | 0.178 ± 0.141 | 0.089 | 0.218 | -0.0894 | 0.400 | pass |
| gate_q | slew | fall | u2 | mean_shift | 0.06 ± 0.07 | 0.08 | 0.10 | +0.024 | 1.00 | pass |
| gate_q | slew | fall | u2 | std_dev | 0.98 ± 0.05 | 0.98 | 1.06 | -0.009 | 1.00 | pass |
| gate_q | slew | fall | u2 | skewness | 0.282 ± 0.159 | 0.246 | 0.265 | -0.0361 | 0.400 | pass |
| gate_q | slew | fall | u3 | mean_shift | 0.58 ± 1.24 | 0.65 | 0.79 | +0.067 | 1.00 | pass |
| gate_q | slew | fall | u3 | std_dev | 17.60 ± 0.95 | 17.60 | 18.66 | -0.001 | 1.00 | pass |
| gate_q | slew | fall | u3 | skewness | 0.396 ± 0.173 | 0.378 | 0.233 | -0.0177 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| gate_q | delay | fall | g02 | skewness | 0.102 | 0.060 | -0.0419 | 0.100 | pass |
| gate_q | delay | rise | g56 | skewness | 0.049 | 0.075 | +0.0258 | 0.100 | pass |
| gate_q | slew | fall | g51 | skewness | 0.161 | 0.170 | +0.0095 | 0.100 | pass |
| gate_q | slew | rise | g30 | skewness | 0.134 | 0.143 | +0.0087 | 0.100 | pass |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| D | 0.002046 | 0.002045 |
| GATE | 0.001984 | 0.001983 |
