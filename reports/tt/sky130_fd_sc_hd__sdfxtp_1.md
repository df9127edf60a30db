# sky130_fd_sc_hd__sdfxtp_1 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- sce0: D carries the data, SCE low, SCD low.
- sce1: SCD carries the data, SCE high, D low.
- Output rise: the slower state is written, sce0 at 16, sce1 at 37 of 53 points; the states differ by at most 0.02 ps in nominal delay.
- Output fall: the slower state is written, sce0 at 0, sce1 at 53 of 53 points; the states differ by at most 0.26 ps in nominal delay.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 270.58 | 270.77 | 0.19 | 8.02 | 0.472 | 6.32 | 9.78 |
| clk_q | delay | rise | g03 | 0.01 | 0.00902701 | 337.66 | 338.04 | 0.37 | 8.33 | 0.385 | 6.81 | 9.89 |
| clk_q | delay | rise | g05 | 0.01 | 0.0621241 | 730.84 | 732.36 | 1.52 | 14.50 | 0.014 | 13.90 | 15.10 |
| clk_q | delay | rise | g06 | 0.01 | 0.162974 | 1473.40 | 1477.08 | 3.68 | 31.92 | -0.076 | 31.77 | 32.06 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 311.68 | 311.46 | -0.23 | 10.52 | 0.304 | 9.19 | 11.88 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00902701 | 378.69 | 378.66 | -0.03 | 10.72 | 0.228 | 9.65 | 11.80 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0621241 | 771.77 | 772.93 | 1.16 | 15.84 | -0.002 | 15.47 | 16.21 |
| clk_q | delay | rise | g36 | 0.122474 | 0.162974 | 1514.30 | 1517.62 | 3.32 | 32.40 | -0.050 | 32.01 | 32.78 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 420.31 | 417.80 | -2.50 | 36.53 | 0.056 | 36.45 | 36.61 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00902701 | 487.27 | 484.94 | -2.33 | 36.49 | 0.019 | 36.96 | 36.02 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0621241 | 880.77 | 879.68 | -1.10 | 37.66 | -0.165 | 40.80 | 34.54 |
| clk_q | delay | rise | g56 | 0.650743 | 0.162974 | 1623.25 | 1624.32 | 1.08 | 46.10 | -0.196 | 49.78 | 42.47 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 492.38 | 487.13 | -5.25 | 77.37 | 0.061 | 77.01 | 77.73 |
| clk_q | delay | rise | g63 | 1.5 | 0.00902701 | 559.32 | 554.25 | -5.07 | 77.27 | 0.042 | 77.52 | 77.03 |
| clk_q | delay | rise | g65 | 1.5 | 0.0621241 | 952.75 | 948.90 | -3.86 | 77.33 | -0.073 | 81.13 | 73.53 |
| clk_q | delay | rise | g66 | 1.5 | 0.162974 | 1695.22 | 1693.54 | -1.68 | 80.88 | -0.214 | 89.16 | 72.71 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 285.23 | 284.40 | -0.83 | 6.86 | 0.221 | 6.47 | 7.27 |
| clk_q | delay | fall | g03 | 0.01 | 0.00902701 | 324.93 | 324.03 | -0.90 | 7.31 | 0.192 | 6.99 | 7.64 |
| clk_q | delay | fall | g05 | 0.01 | 0.0621241 | 498.77 | 497.73 | -1.04 | 12.29 | 0.220 | 11.45 | 13.15 |
| clk_q | delay | fall | g06 | 0.01 | 0.162974 | 822.65 | 821.30 | -1.35 | 24.97 | 0.229 | 22.90 | 27.08 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 326.35 | 325.13 | -1.22 | 9.65 | 0.110 | 9.59 | 9.72 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00902701 | 365.55 | 364.27 | -1.29 | 9.98 | 0.102 | 9.96 | 10.00 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0621241 | 539.36 | 537.97 | -1.39 | 14.14 | 0.160 | 13.61 | 14.69 |
| clk_q | delay | fall | g36 | 0.122474 | 0.162974 | 863.23 | 861.54 | -1.70 | 26.05 | 0.216 | 24.13 | 28.00 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 431.31 | 427.84 | -3.46 | 36.06 | 0.019 | 36.91 | 35.22 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00902701 | 470.45 | 466.92 | -3.53 | 36.19 | 0.019 | 37.07 | 35.31 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0621241 | 645.16 | 641.52 | -3.63 | 37.88 | 0.018 | 38.79 | 36.98 |
| clk_q | delay | fall | g56 | 0.650743 | 0.162974 | 969.00 | 965.06 | -3.93 | 44.32 | 0.062 | 44.42 | 44.23 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 498.65 | 492.43 | -6.22 | 76.57 | 0.044 | 77.14 | 76.01 |
| clk_q | delay | fall | g63 | 1.5 | 0.00902701 | 537.82 | 531.53 | -6.29 | 76.66 | 0.044 | 77.25 | 76.07 |
| clk_q | delay | fall | g65 | 1.5 | 0.0621241 | 712.33 | 706.05 | -6.28 | 77.69 | 0.039 | 78.43 | 76.95 |
| clk_q | delay | fall | g66 | 1.5 | 0.162974 | 1036.17 | 1029.58 | -6.59 | 81.48 | 0.040 | 82.24 | 80.73 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 25.26 | 25.33 | 0.07 | 0.40 | -0.052 | 0.39 | 0.41 |
| clk_q | slew | rise | g03 | 0.01 | 0.00902701 | 110.89 | 111.20 | 0.30 | 2.58 | -0.124 | 2.63 | 2.54 |
| clk_q | slew | rise | g05 | 0.01 | 0.0621241 | 666.96 | 668.81 | 1.85 | 16.03 | -0.122 | 16.29 | 15.77 |
| clk_q | slew | rise | g06 | 0.01 | 0.162974 | 1724.63 | 1729.42 | 4.79 | 41.53 | -0.122 | 42.20 | 40.87 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.28 | 25.34 | 0.06 | 0.40 | -0.058 | 0.39 | 0.41 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00902701 | 110.91 | 111.24 | 0.33 | 2.58 | -0.125 | 2.62 | 2.55 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0621241 | 666.97 | 668.84 | 1.86 | 16.02 | -0.123 | 16.28 | 15.78 |
| clk_q | slew | rise | g36 | 0.122474 | 0.162974 | 1724.62 | 1729.42 | 4.79 | 41.53 | -0.122 | 42.19 | 40.87 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 25.32 | 25.39 | 0.06 | 0.40 | -0.059 | 0.39 | 0.41 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00902701 | 110.92 | 111.24 | 0.32 | 2.58 | -0.122 | 2.62 | 2.55 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0621241 | 667.07 | 668.92 | 1.85 | 16.03 | -0.123 | 16.29 | 15.77 |
| clk_q | slew | rise | g56 | 0.650743 | 0.162974 | 1724.64 | 1729.43 | 4.79 | 41.53 | -0.123 | 42.20 | 40.87 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 25.42 | 25.48 | 0.06 | 0.39 | -0.042 | 0.38 | 0.40 |
| clk_q | slew | rise | g63 | 1.5 | 0.00902701 | 110.97 | 111.27 | 0.30 | 2.58 | -0.124 | 2.63 | 2.54 |
| clk_q | slew | rise | g65 | 1.5 | 0.0621241 | 667.11 | 668.90 | 1.80 | 16.03 | -0.122 | 16.30 | 15.76 |
| clk_q | slew | rise | g66 | 1.5 | 0.162974 | 1724.65 | 1729.43 | 4.78 | 41.53 | -0.123 | 42.20 | 40.87 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 18.18 | 18.07 | -0.11 | 0.34 | 0.105 | 0.36 | 0.32 |
| clk_q | slew | fall | g03 | 0.01 | 0.00902701 | 52.41 | 52.35 | -0.05 | 1.66 | 0.214 | 1.52 | 1.80 |
| clk_q | slew | fall | g05 | 0.01 | 0.0621241 | 270.25 | 270.00 | -0.25 | 11.36 | 0.183 | 10.53 | 12.21 |
| clk_q | slew | fall | g06 | 0.01 | 0.162974 | 695.89 | 695.23 | -0.66 | 29.49 | 0.181 | 27.35 | 31.66 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 18.17 | 18.07 | -0.10 | 0.34 | 0.104 | 0.36 | 0.32 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00902701 | 52.62 | 52.52 | -0.09 | 1.65 | 0.217 | 1.52 | 1.78 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0621241 | 270.35 | 270.07 | -0.27 | 11.36 | 0.184 | 10.53 | 12.20 |
| clk_q | slew | fall | g36 | 0.122474 | 0.162974 | 695.92 | 695.26 | -0.66 | 29.49 | 0.181 | 27.35 | 31.66 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 18.17 | 18.08 | -0.09 | 0.34 | 0.095 | 0.35 | 0.32 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00902701 | 52.59 | 52.52 | -0.07 | 1.65 | 0.217 | 1.52 | 1.79 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0621241 | 270.48 | 270.29 | -0.19 | 11.35 | 0.185 | 10.49 | 12.23 |
| clk_q | slew | fall | g56 | 0.650743 | 0.162974 | 696.03 | 695.35 | -0.69 | 29.49 | 0.181 | 27.36 | 31.64 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 18.17 | 18.09 | -0.09 | 0.34 | 0.088 | 0.35 | 0.32 |
| clk_q | slew | fall | g63 | 1.5 | 0.00902701 | 52.53 | 52.53 | -0.00 | 1.65 | 0.207 | 1.50 | 1.80 |
| clk_q | slew | fall | g65 | 1.5 | 0.0621241 | 270.49 | 270.28 | -0.21 | 11.34 | 0.180 | 10.51 | 12.18 |
| clk_q | slew | fall | g66 | 1.5 | 0.162974 | 696.03 | 695.35 | -0.68 | 29.48 | 0.182 | 27.35 | 31.65 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.0383558 | delay | rise | 557.43 | 557.23 | -0.20 | -0.04 | pass |
| u0 | 0.0151824 | 0.0383558 | delay | fall | 424.22 | 424.01 | -0.21 | -0.05 | pass |
| u0 | 0.0151824 | 0.0383558 | slew | rise | 417.81 | 417.87 | +0.06 | +0.01 | pass |
| u0 | 0.0151824 | 0.0383558 | slew | fall | 170.80 | 171.47 | +0.67 | +0.39 | pass |
| u1 | 0.0806684 | 0.0021245 | delay | rise | 310.52 | 310.25 | -0.26 | -0.09 | pass |
| u1 | 0.0806684 | 0.0021245 | delay | fall | 321.25 | 320.82 | -0.43 | -0.13 | pass |
| u1 | 0.0806684 | 0.0021245 | slew | rise | 40.69 | 40.81 | +0.13 | +0.32 | pass |
| u1 | 0.0806684 | 0.0021245 | slew | fall | 25.35 | 25.26 | -0.09 | -0.37 | pass |
| u2 | 0.428616 | 0.0055733 | delay | rise | 427.90 | 423.16 | -4.74 | -1.11 | pass |
| u2 | 0.428616 | 0.0055733 | delay | fall | 425.19 | 420.14 | -5.04 | -1.19 | pass |
| u2 | 0.428616 | 0.0055733 | slew | rise | 75.24 | 75.53 | +0.28 | +0.38 | pass |
| u2 | 0.428616 | 0.0055733 | slew | fall | 39.11 | 39.06 | -0.05 | -0.13 | pass |
| u3 | 0.987985 | 0.100621 | delay | rise | 1200.26 | 1192.78 | -7.48 | -0.62 | pass |
| u3 | 0.987985 | 0.100621 | delay | fall | 802.71 | 795.45 | -7.26 | -0.90 | pass |
| u3 | 0.987985 | 0.100621 | slew | rise | 1070.75 | 1070.78 | +0.04 | +0.00 | pass |
| u3 | 0.987985 | 0.100621 | slew | fall | 432.62 | 432.93 | +0.31 | +0.07 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 11.14 | 11.82 | +0.68 | +6.1 | pass |
| u0 | delay | rise | mean_shift | 0.99 | 0.99 | -0.01 | -0.6 | pass |
| u0 | delay | rise | early_sigma | 10.27 | 10.82 | +0.56 | +5.4 | pass |
| u0 | delay | rise | late_sigma | 12.02 | 12.83 | +0.82 | +6.8 | pass |
| u0 | delay | rise | skewness | 0.110 | 0.177 | | | |
| u0 | delay | fall | std_dev | 9.78 | 10.16 | +0.38 | +3.9 | pass |
| u0 | delay | fall | mean_shift | -0.99 | -1.00 | -0.01 | -1.0 | pass |
| u0 | delay | fall | early_sigma | 9.25 | 9.57 | +0.31 | +3.4 | pass |
| u0 | delay | fall | late_sigma | 10.32 | 10.77 | +0.45 | +4.4 | pass |
| u0 | delay | fall | skewness | 0.199 | 0.204 | | | |
| u0 | slew | rise | std_dev | 10.01 | 10.01 | -0.01 | -0.1 | pass |
| u0 | slew | rise | mean_shift | 1.15 | 1.16 | +0.01 | +0.6 | pass |
| u0 | slew | rise | early_sigma | 10.18 | 10.17 | -0.01 | -0.1 | pass |
| u0 | slew | rise | late_sigma | 9.85 | 9.85 | -0.00 | -0.0 | pass |
| u0 | slew | rise | skewness | -0.123 | -0.123 | | | |
| u0 | slew | fall | std_dev | 7.03 | 7.02 | -0.01 | -0.1 | pass |
| u0 | slew | fall | mean_shift | -0.15 | -0.16 | -0.01 | -7.6 | pass |
| u0 | slew | fall | early_sigma | 6.50 | 6.50 | +0.00 | +0.0 | pass |
| u0 | slew | fall | late_sigma | 7.56 | 7.55 | -0.01 | -0.1 | pass |
| u0 | slew | fall | skewness | 0.187 | 0.197 | | | |
| u1 | delay | rise | std_dev | 9.44 | 9.64 | +0.20 | +2.1 | pass |
| u1 | delay | rise | mean_shift | 0.02 | -0.04 | -0.06 | -262.4 | pass |
| u1 | delay | rise | early_sigma | 7.89 | 8.21 | +0.32 | +4.1 | pass |
| u1 | delay | rise | late_sigma | 11.03 | 11.10 | +0.07 | +0.6 | pass |
| u1 | delay | rise | skewness | 0.374 | 0.351 | | | |
| u1 | delay | fall | std_dev | 8.45 | 8.68 | +0.23 | +2.8 | pass |
| u1 | delay | fall | mean_shift | -1.03 | -1.09 | -0.05 | -5.3 | pass |
| u1 | delay | fall | early_sigma | 8.16 | 8.51 | +0.35 | +4.3 | pass |
| u1 | delay | fall | late_sigma | 8.75 | 8.87 | +0.11 | +1.3 | pass |
| u1 | delay | fall | skewness | 0.172 | 0.148 | | | |
| u1 | slew | rise | std_dev | 0.78 | 0.82 | +0.04 | +4.5 | pass |
| u1 | slew | rise | mean_shift | 0.10 | 0.11 | +0.01 | +9.8 | pass |
| u1 | slew | rise | early_sigma | 0.79 | 0.81 | +0.02 | +2.9 | pass |
| u1 | slew | rise | late_sigma | 0.77 | 0.82 | +0.05 | +6.2 | pass |
| u1 | slew | rise | skewness | -0.127 | -0.069 | | | |
| u1 | slew | fall | std_dev | 0.54 | 0.59 | +0.05 | +8.8 | pass |
| u1 | slew | fall | mean_shift | -0.08 | -0.10 | -0.02 | -21.8 | pass |
| u1 | slew | fall | early_sigma | 0.51 | 0.58 | +0.07 | +13.0 | pass |
| u1 | slew | fall | late_sigma | 0.57 | 0.60 | +0.03 | +4.9 | pass |
| u1 | slew | fall | skewness | 0.234 | 0.125 | | | |
| u2 | delay | rise | std_dev | 25.35 | 25.63 | +0.27 | +1.1 | pass |
| u2 | delay | rise | mean_shift | -1.55 | -1.44 | +0.12 | +7.5 | pass |
| u2 | delay | rise | early_sigma | 25.38 | 25.28 | -0.10 | -0.4 | pass |
| u2 | delay | rise | late_sigma | 25.33 | 25.99 | +0.66 | +2.6 | pass |
| u2 | delay | rise | skewness | 0.044 | 0.129 | | | |
| u2 | delay | fall | std_dev | 24.98 | 25.08 | +0.11 | +0.4 | pass |
| u2 | delay | fall | mean_shift | -2.67 | -2.56 | +0.11 | +4.1 | pass |
| u2 | delay | fall | early_sigma | 25.70 | 25.57 | -0.13 | -0.5 | pass |
| u2 | delay | fall | late_sigma | 24.25 | 24.60 | +0.35 | +1.4 | pass |
| u2 | delay | fall | skewness | 0.015 | 0.055 | | | |
| u2 | slew | rise | std_dev | 1.69 | 1.70 | +0.01 | +0.7 | pass |
| u2 | slew | rise | mean_shift | 0.23 | 0.22 | -0.01 | -3.5 | pass |
| u2 | slew | rise | early_sigma | 1.71 | 1.71 | +0.01 | +0.4 | pass |
| u2 | slew | rise | late_sigma | 1.67 | 1.68 | +0.02 | +1.0 | pass |
| u2 | slew | rise | skewness | -0.128 | -0.097 | | | |
| u2 | slew | fall | std_dev | 1.08 | 1.12 | +0.04 | +3.9 | pass |
| u2 | slew | fall | mean_shift | -0.03 | -0.09 | -0.06 | -225.1 | pass |
| u2 | slew | fall | early_sigma | 0.98 | 1.05 | +0.07 | +7.1 | pass |
| u2 | slew | fall | late_sigma | 1.18 | 1.19 | +0.01 | +1.2 | pass |
| u2 | slew | fall | skewness | 0.227 | 0.169 | | | |
| u3 | delay | rise | std_dev | 55.07 | 55.89 | +0.82 | +1.5 | pass |
| u3 | delay | rise | mean_shift | -1.54 | -1.36 | +0.18 | +11.6 | pass |
| u3 | delay | rise | early_sigma | 60.39 | 60.10 | -0.29 | -0.5 | pass |
| u3 | delay | rise | late_sigma | 49.80 | 51.72 | +1.92 | +3.9 | pass |
| u3 | delay | rise | skewness | -0.196 | -0.157 | | | |
| u3 | delay | fall | std_dev | 55.52 | 55.75 | +0.23 | +0.4 | pass |
| u3 | delay | fall | mean_shift | -4.79 | -4.80 | -0.01 | -0.2 | pass |
| u3 | delay | fall | early_sigma | 56.45 | 56.40 | -0.04 | -0.1 | pass |
| u3 | delay | fall | late_sigma | 54.59 | 55.09 | +0.50 | +0.9 | pass |
| u3 | delay | fall | skewness | 0.027 | 0.037 | | | |
| u3 | slew | rise | std_dev | 25.76 | 25.76 | +0.00 | +0.0 | pass |
| u3 | slew | rise | mean_shift | 2.95 | 2.96 | +0.01 | +0.3 | pass |
| u3 | slew | rise | early_sigma | 26.18 | 26.18 | +0.00 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 25.35 | 25.35 | -0.00 | -0.0 | pass |
| u3 | slew | rise | skewness | -0.122 | -0.123 | | | |
| u3 | slew | fall | std_dev | 18.30 | 18.27 | -0.03 | -0.1 | pass |
| u3 | slew | fall | mean_shift | -0.30 | -0.39 | -0.08 | -28.0 | pass |
| u3 | slew | fall | early_sigma | 16.93 | 16.93 | +0.00 | +0.0 | pass |
| u3 | slew | fall | late_sigma | 19.68 | 19.63 | -0.05 | -0.3 | pass |
| u3 | slew | fall | skewness | 0.182 | 0.182 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002037 | 0.002037 |
| D | 0.001798 | 0.001770 |
| SCD | 0.001689 | 0.001677 |
| SCE | 0.003739 | 0.003774 |
