# sky130_fd_sc_hd__sdfxtp_1 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- sce0: D carries the data, SCE low, SCD low.
- sce1: SCD carries the data, SCE high, D low.
- Output rise: the slower state is written, sce0 at 16, sce1 at 37 of 53 points; the states differ by at most 0.02 ps in nominal delay.
- Output fall: the slower state is written, sce0 at 0, sce1 at 53 of 53 points; the states differ by at most 0.26 ps in nominal delay.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_q | delay | rise | g00 | 0.01 | 0.0005 | 270.58 | 270.77 | 0.19 ± 0.57 | 8.02 ± 0.48 | 0.472 ± 0.217 | 6.32 ± 0.72 | 9.78 ± 1.16 |
| clk_q | delay | rise | g03 | 0.01 | 0.00902701 | 337.66 | 338.04 | 0.37 ± 0.59 | 8.33 ± 0.50 | 0.385 ± 0.234 | 6.81 ± 0.84 | 9.89 ± 1.24 |
| clk_q | delay | rise | g05 | 0.01 | 0.0621241 | 730.84 | 732.36 | 1.52 ± 1.03 | 14.50 ± 0.75 | 0.014 ± 0.186 | 13.90 ± 1.28 | 15.10 ± 1.61 |
| clk_q | delay | rise | g06 | 0.01 | 0.162974 | 1473.40 | 1477.08 | 3.68 ± 2.26 | 31.92 ± 1.52 | -0.076 ± 0.156 | 31.77 ± 2.63 | 32.06 ± 2.76 |
| clk_q | delay | rise | g30 | 0.122474 | 0.0005 | 311.68 | 311.46 | -0.23 ± 0.74 | 10.52 ± 0.58 | 0.304 ± 0.195 | 9.19 ± 0.96 | 11.88 ± 1.27 |
| clk_q | delay | rise | g33 | 0.122474 | 0.00902701 | 378.69 | 378.66 | -0.03 ± 0.76 | 10.72 ± 0.61 | 0.228 ± 0.218 | 9.65 ± 1.10 | 11.80 ± 1.40 |
| clk_q | delay | rise | g35 | 0.122474 | 0.0621241 | 771.77 | 772.93 | 1.16 ± 1.12 | 15.84 ± 0.84 | -0.002 ± 0.203 | 15.47 ± 1.47 | 16.21 ± 1.92 |
| clk_q | delay | rise | g36 | 0.122474 | 0.162974 | 1514.30 | 1517.62 | 3.32 ± 2.29 | 32.40 ± 1.53 | -0.050 ± 0.152 | 32.01 ± 2.47 | 32.78 ± 2.86 |
| clk_q | delay | rise | g50 | 0.650743 | 0.0005 | 420.31 | 417.80 | -2.50 ± 2.58 | 36.53 ± 1.72 | 0.056 ± 0.142 | 36.45 ± 2.93 | 36.61 ± 2.94 |
| clk_q | delay | rise | g53 | 0.650743 | 0.00902701 | 487.27 | 484.94 | -2.33 ± 2.58 | 36.49 ± 1.74 | 0.019 ± 0.146 | 36.96 ± 3.04 | 36.02 ± 2.97 |
| clk_q | delay | rise | g55 | 0.650743 | 0.0621241 | 880.77 | 879.68 | -1.10 ± 2.66 | 37.66 ± 1.93 | -0.165 ± 0.180 | 40.80 ± 3.70 | 34.54 ± 3.64 |
| clk_q | delay | rise | g56 | 0.650743 | 0.162974 | 1623.25 | 1624.32 | 1.08 ± 3.26 | 46.10 ± 2.42 | -0.196 ± 0.196 | 49.78 ± 4.46 | 42.47 ± 5.05 |
| clk_q | delay | rise | g60 | 1.5 | 0.0005 | 492.38 | 487.13 | -5.25 ± 5.47 | 77.37 ± 3.62 | 0.061 ± 0.143 | 77.01 ± 6.20 | 77.73 ± 6.22 |
| clk_q | delay | rise | g63 | 1.5 | 0.00902701 | 559.32 | 554.25 | -5.07 ± 5.46 | 77.27 ± 3.63 | 0.042 ± 0.143 | 77.52 ± 6.28 | 77.03 ± 6.20 |
| clk_q | delay | rise | g65 | 1.5 | 0.0621241 | 952.75 | 948.90 | -3.86 ± 5.47 | 77.33 ± 3.74 | -0.073 ± 0.153 | 81.13 ± 6.85 | 73.53 ± 6.36 |
| clk_q | delay | rise | g66 | 1.5 | 0.162974 | 1695.22 | 1693.54 | -1.68 ± 5.72 | 80.88 ± 4.14 | -0.214 ± 0.178 | 89.16 ± 7.95 | 72.71 ± 7.66 |
| clk_q | delay | fall | g00 | 0.01 | 0.0005 | 285.23 | 284.40 | -0.83 ± 0.49 | 6.86 ± 0.31 | 0.221 ± 0.136 | 6.47 ± 0.46 | 7.27 ± 0.59 |
| clk_q | delay | fall | g03 | 0.01 | 0.00902701 | 324.93 | 324.03 | -0.90 ± 0.52 | 7.31 ± 0.33 | 0.192 ± 0.132 | 6.99 ± 0.49 | 7.64 ± 0.59 |
| clk_q | delay | fall | g05 | 0.01 | 0.0621241 | 498.77 | 497.73 | -1.04 ± 0.87 | 12.29 ± 0.56 | 0.220 ± 0.134 | 11.45 ± 0.82 | 13.15 ± 1.01 |
| clk_q | delay | fall | g06 | 0.01 | 0.162974 | 822.65 | 821.30 | -1.35 ± 1.77 | 24.97 ± 1.12 | 0.229 ± 0.117 | 22.90 ± 1.50 | 27.08 ± 1.88 |
| clk_q | delay | fall | g30 | 0.122474 | 0.0005 | 326.35 | 325.13 | -1.22 ± 0.68 | 9.65 ± 0.43 | 0.110 ± 0.140 | 9.59 ± 0.72 | 9.72 ± 0.77 |
| clk_q | delay | fall | g33 | 0.122474 | 0.00902701 | 365.55 | 364.27 | -1.29 ± 0.71 | 9.98 ± 0.44 | 0.102 ± 0.134 | 9.96 ± 0.72 | 10.00 ± 0.75 |
| clk_q | delay | fall | g35 | 0.122474 | 0.0621241 | 539.36 | 537.97 | -1.39 ± 1.00 | 14.14 ± 0.62 | 0.160 ± 0.132 | 13.61 ± 0.96 | 14.69 ± 1.08 |
| clk_q | delay | fall | g36 | 0.122474 | 0.162974 | 863.23 | 861.54 | -1.70 ± 1.84 | 26.05 ± 1.17 | 0.216 ± 0.120 | 24.13 ± 1.62 | 28.00 ± 1.97 |
| clk_q | delay | fall | g50 | 0.650743 | 0.0005 | 431.31 | 427.84 | -3.46 ± 2.55 | 36.06 ± 1.65 | 0.019 ± 0.144 | 36.91 ± 2.94 | 35.22 ± 2.81 |
| clk_q | delay | fall | g53 | 0.650743 | 0.00902701 | 470.45 | 466.92 | -3.53 ± 2.56 | 36.19 ± 1.64 | 0.019 ± 0.142 | 37.07 ± 2.91 | 35.31 ± 2.78 |
| clk_q | delay | fall | g55 | 0.650743 | 0.0621241 | 645.16 | 641.52 | -3.63 ± 2.68 | 37.88 ± 1.64 | 0.018 ± 0.129 | 38.79 ± 2.81 | 36.98 ± 2.60 |
| clk_q | delay | fall | g56 | 0.650743 | 0.162974 | 969.00 | 965.06 | -3.93 ± 3.13 | 44.32 ± 1.88 | 0.062 ± 0.119 | 44.42 ± 3.03 | 44.23 ± 2.83 |
| clk_q | delay | fall | g60 | 1.5 | 0.0005 | 498.65 | 492.43 | -6.22 ± 5.41 | 76.57 ± 3.53 | 0.044 ± 0.146 | 77.14 ± 6.24 | 76.01 ± 6.15 |
| clk_q | delay | fall | g63 | 1.5 | 0.00902701 | 537.82 | 531.53 | -6.29 ± 5.42 | 76.66 ± 3.52 | 0.044 ± 0.145 | 77.25 ± 6.20 | 76.07 ± 6.11 |
| clk_q | delay | fall | g65 | 1.5 | 0.0621241 | 712.33 | 706.05 | -6.28 ± 5.49 | 77.69 ± 3.49 | 0.039 ± 0.139 | 78.43 ± 6.06 | 76.95 ± 5.90 |
| clk_q | delay | fall | g66 | 1.5 | 0.162974 | 1036.17 | 1029.58 | -6.59 ± 5.76 | 81.48 ± 3.54 | 0.040 ± 0.128 | 82.24 ± 5.95 | 80.73 ± 5.64 |
| clk_q | slew | rise | g00 | 0.01 | 0.0005 | 25.26 | 25.33 | 0.07 ± 0.03 | 0.40 ± 0.02 | -0.052 ± 0.165 | 0.39 ± 0.04 | 0.41 ± 0.04 |
| clk_q | slew | rise | g03 | 0.01 | 0.00902701 | 110.89 | 111.20 | 0.30 ± 0.18 | 2.58 ± 0.12 | -0.124 ± 0.148 | 2.63 ± 0.21 | 2.54 ± 0.20 |
| clk_q | slew | rise | g05 | 0.01 | 0.0621241 | 666.96 | 668.81 | 1.85 ± 1.13 | 16.03 ± 0.74 | -0.122 ± 0.146 | 16.29 ± 1.30 | 15.77 ± 1.24 |
| clk_q | slew | rise | g06 | 0.01 | 0.162974 | 1724.63 | 1729.42 | 4.79 ± 2.94 | 41.53 ± 1.91 | -0.122 ± 0.146 | 42.20 ± 3.37 | 40.87 ± 3.20 |
| clk_q | slew | rise | g30 | 0.122474 | 0.0005 | 25.28 | 25.34 | 0.06 ± 0.03 | 0.40 ± 0.02 | -0.058 ± 0.166 | 0.39 ± 0.04 | 0.41 ± 0.04 |
| clk_q | slew | rise | g33 | 0.122474 | 0.00902701 | 110.91 | 111.24 | 0.33 ± 0.18 | 2.58 ± 0.12 | -0.125 ± 0.147 | 2.62 ± 0.21 | 2.55 ± 0.20 |
| clk_q | slew | rise | g35 | 0.122474 | 0.0621241 | 666.97 | 668.84 | 1.86 ± 1.13 | 16.02 ± 0.74 | -0.123 ± 0.146 | 16.28 ± 1.30 | 15.78 ± 1.23 |
| clk_q | slew | rise | g36 | 0.122474 | 0.162974 | 1724.62 | 1729.42 | 4.79 ± 2.94 | 41.53 ± 1.91 | -0.122 ± 0.146 | 42.19 ± 3.37 | 40.87 ± 3.20 |
| clk_q | slew | rise | g50 | 0.650743 | 0.0005 | 25.32 | 25.39 | 0.06 ± 0.03 | 0.40 ± 0.02 | -0.059 ± 0.167 | 0.39 ± 0.04 | 0.41 ± 0.04 |
| clk_q | slew | rise | g53 | 0.650743 | 0.00902701 | 110.92 | 111.24 | 0.32 ± 0.18 | 2.58 ± 0.12 | -0.122 ± 0.148 | 2.62 ± 0.21 | 2.55 ± 0.20 |
| clk_q | slew | rise | g55 | 0.650743 | 0.0621241 | 667.07 | 668.92 | 1.85 ± 1.13 | 16.03 ± 0.74 | -0.123 ± 0.146 | 16.29 ± 1.30 | 15.77 ± 1.24 |
| clk_q | slew | rise | g56 | 0.650743 | 0.162974 | 1724.64 | 1729.43 | 4.79 ± 2.94 | 41.53 ± 1.91 | -0.123 ± 0.146 | 42.20 ± 3.37 | 40.87 ± 3.20 |
| clk_q | slew | rise | g60 | 1.5 | 0.0005 | 25.42 | 25.48 | 0.06 ± 0.03 | 0.39 ± 0.02 | -0.042 ± 0.167 | 0.38 ± 0.04 | 0.40 ± 0.04 |
| clk_q | slew | rise | g63 | 1.5 | 0.00902701 | 110.97 | 111.27 | 0.30 ± 0.18 | 2.58 ± 0.12 | -0.124 ± 0.147 | 2.63 ± 0.21 | 2.54 ± 0.20 |
| clk_q | slew | rise | g65 | 1.5 | 0.0621241 | 667.11 | 668.90 | 1.80 ± 1.13 | 16.03 ± 0.74 | -0.122 ± 0.146 | 16.30 ± 1.30 | 15.76 ± 1.24 |
| clk_q | slew | rise | g66 | 1.5 | 0.162974 | 1724.65 | 1729.43 | 4.78 ± 2.94 | 41.53 ± 1.91 | -0.123 ± 0.146 | 42.20 ± 3.37 | 40.87 ± 3.20 |
| clk_q | slew | fall | g00 | 0.01 | 0.0005 | 18.18 | 18.07 | -0.11 ± 0.02 | 0.34 ± 0.02 | 0.105 ± 0.131 | 0.36 ± 0.02 | 0.32 ± 0.03 |
| clk_q | slew | fall | g03 | 0.01 | 0.00902701 | 52.41 | 52.35 | -0.05 ± 0.12 | 1.66 ± 0.07 | 0.214 ± 0.112 | 1.52 ± 0.09 | 1.80 ± 0.12 |
| clk_q | slew | fall | g05 | 0.01 | 0.0621241 | 270.25 | 270.00 | -0.25 ± 0.80 | 11.36 ± 0.49 | 0.183 ± 0.109 | 10.53 ± 0.62 | 12.21 ± 0.80 |
| clk_q | slew | fall | g06 | 0.01 | 0.162974 | 695.89 | 695.23 | -0.66 ± 2.09 | 29.49 ± 1.27 | 0.181 ± 0.109 | 27.35 ± 1.62 | 31.66 ± 2.08 |
| clk_q | slew | fall | g30 | 0.122474 | 0.0005 | 18.17 | 18.07 | -0.10 ± 0.02 | 0.34 ± 0.02 | 0.104 ± 0.130 | 0.36 ± 0.02 | 0.32 ± 0.03 |
| clk_q | slew | fall | g33 | 0.122474 | 0.00902701 | 52.62 | 52.52 | -0.09 ± 0.12 | 1.65 ± 0.07 | 0.217 ± 0.111 | 1.52 ± 0.09 | 1.78 ± 0.12 |
| clk_q | slew | fall | g35 | 0.122474 | 0.0621241 | 270.35 | 270.07 | -0.27 ± 0.80 | 11.36 ± 0.49 | 0.184 ± 0.109 | 10.53 ± 0.62 | 12.20 ± 0.80 |
| clk_q | slew | fall | g36 | 0.122474 | 0.162974 | 695.92 | 695.26 | -0.66 ± 2.09 | 29.49 ± 1.27 | 0.181 ± 0.109 | 27.35 ± 1.62 | 31.66 ± 2.08 |
| clk_q | slew | fall | g50 | 0.650743 | 0.0005 | 18.17 | 18.08 | -0.09 ± 0.02 | 0.34 ± 0.01 | 0.095 ± 0.131 | 0.35 ± 0.02 | 0.32 ± 0.03 |
| clk_q | slew | fall | g53 | 0.650743 | 0.00902701 | 52.59 | 52.52 | -0.07 ± 0.12 | 1.65 ± 0.07 | 0.217 ± 0.111 | 1.52 ± 0.09 | 1.79 ± 0.12 |
| clk_q | slew | fall | g55 | 0.650743 | 0.0621241 | 270.48 | 270.29 | -0.19 ± 0.80 | 11.35 ± 0.49 | 0.185 ± 0.110 | 10.49 ± 0.62 | 12.23 ± 0.81 |
| clk_q | slew | fall | g56 | 0.650743 | 0.162974 | 696.03 | 695.35 | -0.69 ± 2.08 | 29.49 ± 1.27 | 0.181 ± 0.109 | 27.36 ± 1.62 | 31.64 ± 2.08 |
| clk_q | slew | fall | g60 | 1.5 | 0.0005 | 18.17 | 18.09 | -0.09 ± 0.02 | 0.34 ± 0.01 | 0.088 ± 0.131 | 0.35 ± 0.02 | 0.32 ± 0.03 |
| clk_q | slew | fall | g63 | 1.5 | 0.00902701 | 52.53 | 52.53 | -0.00 ± 0.12 | 1.65 ± 0.07 | 0.207 ± 0.111 | 1.50 ± 0.09 | 1.80 ± 0.12 |
| clk_q | slew | fall | g65 | 1.5 | 0.0621241 | 270.49 | 270.28 | -0.21 ± 0.80 | 11.34 ± 0.49 | 0.180 ± 0.109 | 10.51 ± 0.62 | 12.18 ± 0.80 |
| clk_q | slew | fall | g66 | 1.5 | 0.162974 | 696.03 | 695.35 | -0.68 ± 2.08 | 29.48 ± 1.27 | 0.182 ± 0.109 | 27.35 ± 1.62 | 31.65 ± 2.08 |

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
| u0 | delay | rise | std_dev | 11.14 ± 0.62 | 11.82 | +0.68 | +6.1 | pass |
| u0 | delay | rise | mean_shift | 0.99 ± 0.79 | 0.99 | -0.01 | -0.6 | pass |
| u0 | delay | rise | early_sigma | 10.27 ± 1.10 | 10.82 | +0.56 | +5.4 | pass |
| u0 | delay | rise | late_sigma | 12.02 ± 1.47 | 12.83 | +0.82 | +6.8 | pass |
| u0 | delay | rise | skewness | 0.110 ± 0.217 | 0.177 | | | |
| u0 | delay | fall | std_dev | 9.78 ± 0.44 | 10.16 | +0.38 | +3.9 | pass |
| u0 | delay | fall | mean_shift | -0.99 ± 0.69 | -1.00 | -0.01 | -1.0 | pass |
| u0 | delay | fall | early_sigma | 9.25 ± 0.68 | 9.57 | +0.31 | +3.4 | pass |
| u0 | delay | fall | late_sigma | 10.32 ± 0.81 | 10.77 | +0.45 | +4.4 | pass |
| u0 | delay | fall | skewness | 0.199 ± 0.138 | 0.204 | | | |
| u0 | slew | rise | std_dev | 10.01 ± 0.46 | 10.01 | -0.01 | -0.1 | pass |
| u0 | slew | rise | mean_shift | 1.15 ± 0.71 | 1.16 | +0.01 | +0.6 | pass |
| u0 | slew | rise | early_sigma | 10.18 ± 0.81 | 10.17 | -0.01 | -0.1 | pass |
| u0 | slew | rise | late_sigma | 9.85 ± 0.77 | 9.85 | -0.00 | -0.0 | pass |
| u0 | slew | rise | skewness | -0.123 ± 0.146 | -0.123 | | | |
| u0 | slew | fall | std_dev | 7.03 ± 0.30 | 7.02 | -0.01 | -0.1 | pass |
| u0 | slew | fall | mean_shift | -0.15 ± 0.50 | -0.16 | -0.01 | -7.6 | pass |
| u0 | slew | fall | early_sigma | 6.50 ± 0.39 | 6.50 | +0.00 | +0.0 | pass |
| u0 | slew | fall | late_sigma | 7.56 ± 0.50 | 7.55 | -0.01 | -0.1 | pass |
| u0 | slew | fall | skewness | 0.187 ± 0.109 | 0.197 | | | |
| u1 | delay | rise | std_dev | 9.44 ± 0.54 | 9.64 | +0.20 | +2.1 | pass |
| u1 | delay | rise | mean_shift | 0.02 ± 0.67 | -0.04 | -0.06 | -262.4 | pass |
| u1 | delay | rise | early_sigma | 7.89 ± 0.88 | 8.21 | +0.32 | +4.1 | pass |
| u1 | delay | rise | late_sigma | 11.03 ± 1.25 | 11.10 | +0.07 | +0.6 | pass |
| u1 | delay | rise | skewness | 0.374 ± 0.209 | 0.351 | | | |
| u1 | delay | fall | std_dev | 8.45 ± 0.38 | 8.68 | +0.23 | +2.8 | pass |
| u1 | delay | fall | mean_shift | -1.03 ± 0.60 | -1.09 | -0.05 | -5.3 | pass |
| u1 | delay | fall | early_sigma | 8.16 ± 0.59 | 8.51 | +0.35 | +4.3 | pass |
| u1 | delay | fall | late_sigma | 8.75 ± 0.69 | 8.87 | +0.11 | +1.3 | pass |
| u1 | delay | fall | skewness | 0.172 ± 0.137 | 0.148 | | | |
| u1 | slew | rise | std_dev | 0.78 ± 0.04 | 0.82 | +0.04 | +4.5 | pass |
| u1 | slew | rise | mean_shift | 0.10 ± 0.06 | 0.11 | +0.01 | +9.8 | pass |
| u1 | slew | rise | early_sigma | 0.79 ± 0.07 | 0.81 | +0.02 | +2.9 | pass |
| u1 | slew | rise | late_sigma | 0.77 ± 0.07 | 0.82 | +0.05 | +6.2 | pass |
| u1 | slew | rise | skewness | -0.127 ± 0.164 | -0.069 | | | |
| u1 | slew | fall | std_dev | 0.54 ± 0.02 | 0.59 | +0.05 | +8.8 | pass |
| u1 | slew | fall | mean_shift | -0.08 ± 0.04 | -0.10 | -0.02 | -21.8 | pass |
| u1 | slew | fall | early_sigma | 0.51 ± 0.03 | 0.58 | +0.07 | +13.0 | pass |
| u1 | slew | fall | late_sigma | 0.57 ± 0.05 | 0.60 | +0.03 | +4.9 | pass |
| u1 | slew | fall | skewness | 0.234 ± 0.126 | 0.125 | | | |
| u2 | delay | rise | std_dev | 25.35 ± 1.22 | 25.63 | +0.27 | +1.1 | pass |
| u2 | delay | rise | mean_shift | -1.55 ± 1.79 | -1.44 | +0.12 | +7.5 | pass |
| u2 | delay | rise | early_sigma | 25.38 ± 2.13 | 25.28 | -0.10 | -0.4 | pass |
| u2 | delay | rise | late_sigma | 25.33 ± 2.15 | 25.99 | +0.66 | +2.6 | pass |
| u2 | delay | rise | skewness | 0.044 ± 0.150 | 0.129 | | | |
| u2 | delay | fall | std_dev | 24.98 ± 1.12 | 25.08 | +0.11 | +0.4 | pass |
| u2 | delay | fall | mean_shift | -2.67 ± 1.77 | -2.56 | +0.11 | +4.1 | pass |
| u2 | delay | fall | early_sigma | 25.70 ± 2.00 | 25.57 | -0.13 | -0.5 | pass |
| u2 | delay | fall | late_sigma | 24.25 ± 1.90 | 24.60 | +0.35 | +1.4 | pass |
| u2 | delay | fall | skewness | 0.015 ± 0.142 | 0.055 | | | |
| u2 | slew | rise | std_dev | 1.69 ± 0.08 | 1.70 | +0.01 | +0.7 | pass |
| u2 | slew | rise | mean_shift | 0.23 ± 0.12 | 0.22 | -0.01 | -3.5 | pass |
| u2 | slew | rise | early_sigma | 1.71 ± 0.14 | 1.71 | +0.01 | +0.4 | pass |
| u2 | slew | rise | late_sigma | 1.67 ± 0.13 | 1.68 | +0.02 | +1.0 | pass |
| u2 | slew | rise | skewness | -0.128 ± 0.150 | -0.097 | | | |
| u2 | slew | fall | std_dev | 1.08 ± 0.05 | 1.12 | +0.04 | +3.9 | pass |
| u2 | slew | fall | mean_shift | -0.03 ± 0.08 | -0.09 | -0.06 | -225.1 | pass |
| u2 | slew | fall | early_sigma | 0.98 ± 0.06 | 1.05 | +0.07 | +7.1 | pass |
| u2 | slew | fall | late_sigma | 1.18 ± 0.08 | 1.19 | +0.01 | +1.2 | pass |
| u2 | slew | fall | skewness | 0.227 ± 0.114 | 0.169 | | | |
| u3 | delay | rise | std_dev | 55.07 ± 2.81 | 55.89 | +0.82 | +1.5 | pass |
| u3 | delay | rise | mean_shift | -1.54 ± 3.89 | -1.36 | +0.18 | +11.6 | pass |
| u3 | delay | rise | early_sigma | 60.39 ± 5.41 | 60.10 | -0.29 | -0.5 | pass |
| u3 | delay | rise | late_sigma | 49.80 ± 5.23 | 51.72 | +1.92 | +3.9 | pass |
| u3 | delay | rise | skewness | -0.196 ± 0.177 | -0.157 | | | |
| u3 | delay | fall | std_dev | 55.52 ± 2.41 | 55.75 | +0.23 | +0.4 | pass |
| u3 | delay | fall | mean_shift | -4.79 ± 3.93 | -4.80 | -0.01 | -0.2 | pass |
| u3 | delay | fall | early_sigma | 56.45 ± 4.08 | 56.40 | -0.04 | -0.1 | pass |
| u3 | delay | fall | late_sigma | 54.59 ± 3.83 | 55.09 | +0.50 | +0.9 | pass |
| u3 | delay | fall | skewness | 0.027 ± 0.129 | 0.037 | | | |
| u3 | slew | rise | std_dev | 25.76 ± 1.19 | 25.76 | +0.00 | +0.0 | pass |
| u3 | slew | rise | mean_shift | 2.95 ± 1.82 | 2.96 | +0.01 | +0.3 | pass |
| u3 | slew | rise | early_sigma | 26.18 ± 2.09 | 26.18 | +0.00 | +0.0 | pass |
| u3 | slew | rise | late_sigma | 25.35 ± 1.99 | 25.35 | -0.00 | -0.0 | pass |
| u3 | slew | rise | skewness | -0.122 ± 0.146 | -0.123 | | | |
| u3 | slew | fall | std_dev | 18.30 ± 0.79 | 18.27 | -0.03 | -0.1 | pass |
| u3 | slew | fall | mean_shift | -0.30 ± 1.29 | -0.39 | -0.08 | -28.0 | pass |
| u3 | slew | fall | early_sigma | 16.93 ± 1.01 | 16.93 | +0.00 | +0.0 | pass |
| u3 | slew | fall | late_sigma | 19.68 ± 1.29 | 19.63 | -0.05 | -0.3 | pass |
| u3 | slew | fall | skewness | 0.182 ± 0.109 | 0.182 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00344101, 0.0161012, 0.0236811, 0.0488141, 0.162974 pF) and 80 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | rise | linear, spline, linear axes | +0.25 at xb6 | +0.30 at xb6 | -0.075 at xbb | 0.112 at g62 | pass |
| clk_q_sce0 | delay | fall | none, spline, linear axes | +0.58 at xb6 | +0.32 at xbb | -0.026 at g22 | 0.127 at x6b | miss |
| clk_q_sce0 | slew | rise | linear, bilinear, linear axes | +0.10 at x4b | -0.03 at x6a | -0.032 at g20 | 0.016 at xb6 | pass |
| clk_q_sce0 | slew | fall | linear, bilinear, linear axes | +0.18 at x4b | -0.12 at xab | +0.050 at x4a | 0.030 at g46 | pass |
| clk_q_sce1 | delay | rise | linear, spline, linear axes | +0.25 at xb6 | +0.30 at xb6 | -0.076 at xbb | 0.112 at g62 | pass |
| clk_q_sce1 | delay | fall | none, spline, linear axes | +0.57 at xbb | +0.32 at xbb | -0.026 at g22 | 0.132 at x6b | miss |
| clk_q_sce1 | slew | rise | none, bilinear, linear axes | +0.10 at x4b | -0.04 at xba | -0.027 at g20 | 0.016 at xb6 | pass |
| clk_q_sce1 | slew | fall | linear, bilinear, linear axes | -0.19 at xba | -0.12 at xab | -0.076 at g42 | 0.030 at g46 | pass |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 4 of 8 | 1.42 |
| linear | bilinear | log | 0 of 8 | 19.33 |
| linear | smooth | linear | 4 of 8 | 4.68 |
| linear | smooth | log | 0 of 8 | 17.93 |
| linear | spline | linear | 5 of 8 | 1.26 |
| linear | spline | log | 0 of 8 | 7.37 |
| none | bilinear | linear | 4 of 8 | 1.41 |
| none | bilinear | log | 0 of 8 | 19.37 |
| none | smooth | linear | 4 of 8 | 4.68 |
| none | smooth | log | 0 of 8 | 18.02 |
| none | spline | linear | 5 of 8 | 1.16 |
| none | spline | log | 0 of 8 | 7.52 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | rise | 36 | 36 | 0.864 at g62 | x30.delvto x25.delvto |
| clk_q_sce0 | delay | fall | 36 | 36 | 0.986 at x6b | x30.delvto x13.delvto |
| clk_q_sce0 | slew | rise | 36 | 36 | 0.125 at xb6 | x7.delvto x26.delvto |
| clk_q_sce0 | slew | fall | 36 | 36 | 0.229 at g46 | x13.delvto x5.delvto |
| clk_q_sce1 | delay | rise | 36 | 36 | 0.865 at g62 | x30.delvto x25.delvto |
| clk_q_sce1 | delay | fall | 36 | 36 | 1.020 at x6b | x30.delvto x13.delvto |
| clk_q_sce1 | slew | rise | 36 | 36 | 0.125 at xb6 | x7.delvto x14.voff |
| clk_q_sce1 | slew | fall | 36 | 36 | 0.230 at g46 | x13.delvto x5.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | rise | g03 | mean_shift | 0.38 ± 0.59 | 0.28 | 0.59 | -0.098 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g03 | std_dev | 8.33 ± 0.50 | 8.26 | 8.49 | -0.072 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g03 | skewness | 0.385 ± 0.234 | 0.290 | 0.114 | -0.0949 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g05 | mean_shift | 1.52 ± 1.03 | 1.41 | 0.81 | -0.106 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g05 | std_dev | 14.50 ± 0.75 | 14.45 | 14.05 | -0.050 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g05 | skewness | 0.014 ± 0.186 | -0.052 | 0.057 | -0.0662 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g30 | mean_shift | -0.22 ± 0.74 | -0.32 | 0.45 | -0.096 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g30 | std_dev | 10.52 ± 0.58 | 10.63 | 10.68 | +0.113 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g30 | skewness | 0.305 ± 0.194 | 0.234 | 0.092 | -0.0717 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g33 | mean_shift | -0.03 ± 0.76 | -0.15 | 0.48 | -0.128 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g33 | std_dev | 10.72 ± 0.60 | 10.84 | 10.95 | +0.123 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g33 | skewness | 0.229 ± 0.217 | 0.173 | 0.095 | -0.0562 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g35 | mean_shift | 1.16 ± 1.12 | 0.94 | 0.65 | -0.220 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g35 | std_dev | 15.84 ± 0.84 | 15.89 | 15.66 | +0.051 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g35 | skewness | -0.002 ± 0.203 | -0.059 | 0.039 | -0.0567 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g36 | mean_shift | 3.32 ± 2.29 | 3.07 | 1.05 | -0.246 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g36 | std_dev | 32.40 ± 1.53 | 32.37 | 30.87 | -0.024 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g36 | skewness | -0.050 ± 0.152 | -0.088 | 0.081 | -0.0381 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g50 | mean_shift | -2.50 ± 2.58 | -2.53 | 0.67 | -0.021 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g50 | std_dev | 36.53 ± 1.72 | 36.64 | 36.41 | +0.113 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g50 | skewness | 0.056 ± 0.142 | 0.040 | 0.048 | -0.0161 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g53 | mean_shift | -2.33 ± 2.58 | -2.44 | 0.59 | -0.117 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g53 | std_dev | 36.49 ± 1.74 | 36.36 | 36.44 | -0.128 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g53 | skewness | 0.019 ± 0.146 | 0.023 | 0.078 | +0.0047 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g55 | mean_shift | -1.10 ± 2.66 | -1.27 | 0.86 | -0.168 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g55 | std_dev | 37.66 ± 1.93 | 37.46 | 37.97 | -0.190 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g55 | skewness | -0.165 ± 0.180 | -0.179 | 0.033 | -0.0143 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g56 | mean_shift | 1.08 ± 3.26 | 0.85 | 1.23 | -0.230 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g56 | std_dev | 46.10 ± 2.42 | 45.93 | 46.37 | -0.166 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g56 | skewness | -0.196 ± 0.196 | -0.211 | 0.020 | -0.0152 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g63 | mean_shift | -5.07 ± 5.46 | -5.12 | 1.57 | -0.048 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g63 | std_dev | 77.27 ± 3.63 | 77.48 | 77.68 | +0.210 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g63 | skewness | 0.042 ± 0.143 | 0.032 | 0.084 | -0.0098 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g65 | mean_shift | -3.86 ± 5.47 | -3.95 | 1.82 | -0.096 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g65 | std_dev | 77.33 ± 3.74 | 77.53 | 78.48 | +0.204 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g65 | skewness | -0.073 ± 0.153 | -0.089 | 0.071 | -0.0156 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u0 | mean_shift | 1.00 ± 0.79 | 0.91 | 0.72 | -0.084 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u0 | std_dev | 11.14 ± 0.61 | 11.13 | 11.03 | -0.014 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u0 | skewness | 0.110 ± 0.217 | 0.013 | 0.036 | -0.0976 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u1 | mean_shift | 0.02 ± 0.67 | -0.08 | 0.52 | -0.108 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u1 | std_dev | 9.44 ± 0.54 | 9.40 | 9.53 | -0.037 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u1 | skewness | 0.375 ± 0.208 | 0.282 | 0.113 | -0.0932 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u2 | mean_shift | -1.55 ± 1.79 | -1.63 | 0.46 | -0.076 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u2 | std_dev | 25.35 ± 1.22 | 25.27 | 25.22 | -0.083 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u2 | skewness | 0.044 ± 0.150 | 0.038 | 0.060 | -0.0057 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u3 | mean_shift | -1.54 ± 3.89 | -1.65 | 1.28 | -0.111 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u3 | std_dev | 55.07 ± 2.81 | 54.70 | 55.74 | -0.366 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u3 | skewness | -0.196 ± 0.177 | -0.204 | 0.047 | -0.0085 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g03 | mean_shift | -0.76 ± 0.52 | -0.79 | 0.60 | -0.027 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g03 | std_dev | 7.31 ± 0.33 | 7.35 | 7.01 | +0.042 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g03 | skewness | 0.193 ± 0.132 | 0.170 | 0.141 | -0.0226 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g05 | mean_shift | -0.92 ± 0.87 | -0.97 | 0.87 | -0.053 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g05 | std_dev | 12.29 ± 0.56 | 12.39 | 12.04 | +0.102 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g05 | skewness | 0.220 ± 0.134 | 0.216 | 0.177 | -0.0046 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g30 | mean_shift | -1.18 ± 0.68 | -1.20 | 0.43 | -0.018 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g30 | std_dev | 9.65 ± 0.43 | 9.87 | 9.52 | +0.219 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g30 | skewness | 0.111 ± 0.140 | 0.106 | 0.103 | -0.0052 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g33 | mean_shift | -1.17 ± 0.71 | -1.20 | 0.50 | -0.027 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g33 | std_dev | 9.97 ± 0.44 | 10.21 | 9.81 | +0.234 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g33 | skewness | 0.102 ± 0.133 | 0.094 | 0.095 | -0.0082 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g35 | mean_shift | -1.28 ± 1.00 | -1.44 | 0.71 | -0.162 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g35 | std_dev | 14.14 ± 0.62 | 14.37 | 13.84 | +0.227 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g35 | skewness | 0.160 ± 0.131 | 0.154 | 0.134 | -0.0059 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g36 | mean_shift | -1.60 ± 1.84 | -1.73 | 1.30 | -0.135 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g36 | std_dev | 26.05 ± 1.17 | 26.25 | 26.09 | +0.197 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g36 | skewness | 0.216 ± 0.120 | 0.216 | 0.206 | -0.0002 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g50 | mean_shift | -3.46 ± 2.55 | -3.44 | 0.64 | +0.019 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g50 | std_dev | 36.06 ± 1.65 | 36.03 | 35.80 | -0.037 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g50 | skewness | 0.019 ± 0.144 | 0.020 | 0.066 | +0.0003 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g53 | mean_shift | -3.46 ± 2.56 | -3.46 | 0.70 | +0.000 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g53 | std_dev | 36.20 ± 1.64 | 36.15 | 35.88 | -0.041 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g53 | skewness | 0.019 ± 0.142 | 0.019 | 0.065 | +0.0006 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g55 | mean_shift | -3.55 ± 2.68 | -3.94 | 0.67 | -0.393 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g55 | std_dev | 37.89 ± 1.64 | 37.79 | 37.07 | -0.096 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g55 | skewness | 0.018 ± 0.129 | 0.008 | 0.055 | -0.0098 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g56 | mean_shift | -3.85 ± 3.13 | -4.14 | 1.35 | -0.290 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g56 | std_dev | 44.32 ± 1.88 | 44.31 | 43.21 | -0.008 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g56 | skewness | 0.062 ± 0.119 | 0.058 | 0.076 | -0.0035 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g63 | mean_shift | -6.23 ± 5.42 | -6.21 | 1.63 | +0.019 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g63 | std_dev | 76.67 ± 3.52 | 76.75 | 76.90 | +0.084 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g63 | skewness | 0.044 ± 0.145 | 0.050 | 0.105 | +0.0055 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g65 | mean_shift | -6.22 ± 5.49 | -6.17 | 2.15 | +0.051 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g65 | std_dev | 77.69 ± 3.49 | 77.79 | 77.50 | +0.099 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g65 | skewness | 0.039 ± 0.139 | 0.047 | 0.105 | +0.0075 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u0 | mean_shift | -0.86 ± 0.69 | -0.91 | 0.74 | -0.046 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u0 | std_dev | 9.78 ± 0.44 | 9.86 | 9.44 | +0.080 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u0 | skewness | 0.199 ± 0.138 | 0.189 | 0.146 | -0.0101 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u1 | mean_shift | -0.94 ± 0.60 | -0.99 | 0.52 | -0.046 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u1 | std_dev | 8.45 ± 0.38 | 8.56 | 8.23 | +0.112 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u1 | skewness | 0.172 ± 0.137 | 0.152 | 0.141 | -0.0202 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u2 | mean_shift | -2.59 ± 1.77 | -2.61 | 0.49 | -0.022 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u2 | std_dev | 24.98 ± 1.12 | 25.00 | 24.67 | +0.026 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u2 | skewness | 0.015 ± 0.142 | 0.011 | 0.048 | -0.0044 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u3 | mean_shift | -4.72 ± 3.93 | -5.50 | 0.98 | -0.781 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u3 | std_dev | 55.52 ± 2.41 | 55.36 | 54.46 | -0.166 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u3 | skewness | 0.027 ± 0.129 | 0.016 | 0.069 | -0.0111 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g03 | mean_shift | 0.30 ± 0.18 | 0.30 | 0.07 | +0.000 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g03 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.023 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g03 | skewness | -0.124 ± 0.148 | -0.131 | 0.142 | -0.0069 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g05 | mean_shift | 1.85 ± 1.13 | 1.85 | 0.36 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g05 | std_dev | 16.03 ± 0.74 | 16.02 | 14.94 | -0.009 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g05 | skewness | -0.122 ± 0.146 | -0.127 | 0.138 | -0.0045 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g30 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | +0.001 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g30 | std_dev | 0.40 ± 0.02 | 0.40 | 0.38 | -0.001 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g30 | skewness | -0.057 ± 0.166 | -0.050 | 0.149 | +0.0075 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g33 | mean_shift | 0.33 ± 0.18 | 0.31 | 0.07 | -0.015 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g33 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.024 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g33 | skewness | -0.125 ± 0.147 | -0.138 | 0.134 | -0.0130 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g35 | mean_shift | 1.87 ± 1.13 | 1.84 | 0.35 | -0.023 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g35 | std_dev | 16.02 ± 0.74 | 16.01 | 14.94 | -0.012 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g35 | skewness | -0.123 ± 0.146 | -0.127 | 0.137 | -0.0044 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g36 | mean_shift | 4.79 ± 2.94 | 4.78 | 0.92 | -0.015 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g36 | std_dev | 41.53 ± 1.91 | 41.50 | 38.71 | -0.028 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g36 | skewness | -0.122 ± 0.146 | -0.128 | 0.136 | -0.0056 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g50 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.02 | -0.005 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g50 | std_dev | 0.40 ± 0.02 | 0.40 | 0.38 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g50 | skewness | -0.059 ± 0.167 | -0.069 | 0.127 | -0.0098 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g53 | mean_shift | 0.32 ± 0.18 | 0.29 | 0.06 | -0.028 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g53 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.026 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g53 | skewness | -0.122 ± 0.148 | -0.147 | 0.126 | -0.0244 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g55 | mean_shift | 1.85 ± 1.13 | 1.81 | 0.33 | -0.033 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g55 | std_dev | 16.03 ± 0.74 | 16.00 | 14.93 | -0.022 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g55 | skewness | -0.123 ± 0.146 | -0.133 | 0.132 | -0.0101 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g56 | mean_shift | 4.79 ± 2.94 | 4.77 | 0.91 | -0.026 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g56 | std_dev | 41.53 ± 1.91 | 41.49 | 38.70 | -0.034 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g56 | skewness | -0.123 ± 0.146 | -0.128 | 0.136 | -0.0058 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g63 | mean_shift | 0.30 ± 0.18 | 0.30 | 0.06 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g63 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.024 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g63 | skewness | -0.124 ± 0.147 | -0.142 | 0.132 | -0.0177 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g65 | mean_shift | 1.80 ± 1.13 | 1.81 | 0.32 | +0.013 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g65 | std_dev | 16.03 ± 0.74 | 16.02 | 14.94 | -0.010 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g65 | skewness | -0.122 ± 0.146 | -0.130 | 0.134 | -0.0079 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u0 | mean_shift | 1.15 ± 0.71 | 1.15 | 0.22 | +0.005 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u0 | std_dev | 10.01 ± 0.46 | 10.01 | 9.34 | -0.004 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u0 | skewness | -0.123 ± 0.146 | -0.127 | 0.138 | -0.0046 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u1 | mean_shift | 0.10 ± 0.06 | 0.11 | 0.04 | +0.008 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u1 | std_dev | 0.78 ± 0.04 | 0.79 | 0.73 | +0.005 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u1 | skewness | -0.127 ± 0.165 | -0.133 | 0.147 | -0.0055 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u2 | mean_shift | 0.23 ± 0.12 | 0.20 | 0.05 | -0.026 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u2 | std_dev | 1.69 ± 0.08 | 1.67 | 1.55 | -0.018 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u2 | skewness | -0.128 ± 0.150 | -0.148 | 0.129 | -0.0195 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u3 | mean_shift | 2.95 ± 1.82 | 2.94 | 0.55 | -0.007 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u3 | std_dev | 25.76 ± 1.19 | 25.74 | 24.01 | -0.022 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u3 | skewness | -0.122 ± 0.146 | -0.129 | 0.135 | -0.0072 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g03 | mean_shift | -0.01 ± 0.12 | -0.01 | 0.11 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g03 | std_dev | 1.66 ± 0.07 | 1.69 | 1.72 | +0.029 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g03 | skewness | 0.212 ± 0.112 | 0.187 | 0.242 | -0.0242 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g05 | mean_shift | -0.25 ± 0.80 | -0.24 | 0.49 | +0.005 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g05 | std_dev | 11.36 ± 0.49 | 11.35 | 11.73 | -0.011 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g05 | skewness | 0.183 ± 0.109 | 0.182 | 0.246 | -0.0015 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g30 | mean_shift | -0.02 ± 0.02 | -0.02 | 0.01 | +0.002 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g30 | std_dev | 0.33 ± 0.01 | 0.35 | 0.32 | +0.015 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g30 | skewness | 0.054 ± 0.124 | 0.004 | 0.053 | -0.0501 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g33 | mean_shift | -0.05 ± 0.12 | -0.01 | 0.10 | +0.043 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g33 | std_dev | 1.65 ± 0.07 | 1.69 | 1.71 | +0.036 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g33 | skewness | 0.214 ± 0.111 | 0.176 | 0.224 | -0.0377 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g35 | mean_shift | -0.27 ± 0.80 | -0.27 | 0.47 | +0.005 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g35 | std_dev | 11.36 ± 0.49 | 11.35 | 11.73 | -0.007 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g35 | skewness | 0.184 ± 0.109 | 0.180 | 0.241 | -0.0037 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g36 | mean_shift | -0.67 ± 2.09 | -0.66 | 1.23 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g36 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.036 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g36 | skewness | 0.181 ± 0.109 | 0.179 | 0.243 | -0.0023 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g50 | mean_shift | -0.01 ± 0.02 | -0.02 | 0.01 | -0.008 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g50 | std_dev | 0.33 ± 0.01 | 0.35 | 0.32 | +0.014 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g50 | skewness | 0.050 ± 0.124 | 0.008 | 0.051 | -0.0429 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g53 | mean_shift | -0.03 ± 0.12 | 0.04 | 0.15 | +0.065 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g53 | std_dev | 1.65 ± 0.07 | 1.68 | 1.71 | +0.034 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g53 | skewness | 0.214 ± 0.112 | 0.156 | 0.196 | -0.0581 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g55 | mean_shift | -0.20 ± 0.80 | -0.35 | 0.37 | -0.154 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g55 | std_dev | 11.35 ± 0.49 | 11.33 | 11.70 | -0.024 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g55 | skewness | 0.185 ± 0.110 | 0.168 | 0.228 | -0.0167 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g56 | mean_shift | -0.69 ± 2.08 | -0.67 | 1.23 | +0.019 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g56 | std_dev | 29.49 ± 1.27 | 29.52 | 30.52 | +0.038 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g56 | skewness | 0.181 ± 0.109 | 0.180 | 0.244 | -0.0007 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g63 | mean_shift | 0.03 ± 0.12 | 0.00 | 0.11 | -0.028 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g63 | std_dev | 1.65 ± 0.07 | 1.68 | 1.71 | +0.032 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g63 | skewness | 0.205 ± 0.111 | 0.178 | 0.229 | -0.0276 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g65 | mean_shift | -0.22 ± 0.80 | -0.24 | 0.48 | -0.025 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g65 | std_dev | 11.34 ± 0.49 | 11.34 | 11.71 | -0.000 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g65 | skewness | 0.180 ± 0.109 | 0.180 | 0.235 | +0.0003 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u0 | mean_shift | -0.15 ± 0.50 | -0.15 | 0.31 | +0.001 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u0 | std_dev | 7.03 ± 0.30 | 7.03 | 7.25 | -0.000 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u0 | skewness | 0.187 ± 0.109 | 0.185 | 0.250 | -0.0019 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u1 | mean_shift | 0.01 ± 0.04 | 0.00 | 0.04 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u1 | std_dev | 0.54 ± 0.02 | 0.55 | 0.53 | +0.009 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u1 | skewness | 0.207 ± 0.126 | 0.084 | 0.105 | -0.1238 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u2 | mean_shift | 0.01 ± 0.08 | 0.03 | 0.10 | +0.015 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u2 | std_dev | 1.08 ± 0.05 | 1.10 | 1.09 | +0.018 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u2 | skewness | 0.223 ± 0.115 | 0.150 | 0.178 | -0.0733 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u3 | mean_shift | -0.30 ± 1.29 | -0.45 | 0.73 | -0.149 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u3 | std_dev | 18.30 ± 0.79 | 18.28 | 18.89 | -0.018 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u3 | skewness | 0.182 ± 0.109 | 0.178 | 0.239 | -0.0043 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g03 | mean_shift | 0.37 ± 0.59 | 0.28 | 0.59 | -0.097 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g03 | std_dev | 8.33 ± 0.50 | 8.26 | 8.49 | -0.072 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g03 | skewness | 0.385 ± 0.234 | 0.289 | 0.114 | -0.0955 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g05 | mean_shift | 1.52 ± 1.03 | 1.41 | 0.81 | -0.106 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g05 | std_dev | 14.50 ± 0.75 | 14.45 | 14.06 | -0.049 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g05 | skewness | 0.014 ± 0.186 | -0.052 | 0.057 | -0.0664 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g30 | mean_shift | -0.23 ± 0.74 | -0.32 | 0.45 | -0.096 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g30 | std_dev | 10.52 ± 0.58 | 10.63 | 10.68 | +0.114 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g30 | skewness | 0.304 ± 0.195 | 0.233 | 0.092 | -0.0719 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g33 | mean_shift | -0.03 ± 0.76 | -0.16 | 0.48 | -0.128 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g33 | std_dev | 10.72 ± 0.61 | 10.84 | 10.95 | +0.124 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g33 | skewness | 0.228 ± 0.218 | 0.172 | 0.095 | -0.0564 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g35 | mean_shift | 1.16 ± 1.12 | 0.94 | 0.65 | -0.221 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g35 | std_dev | 15.84 ± 0.84 | 15.89 | 15.66 | +0.051 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g35 | skewness | -0.002 ± 0.203 | -0.059 | 0.039 | -0.0567 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g36 | mean_shift | 3.32 ± 2.29 | 3.07 | 1.04 | -0.246 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g36 | std_dev | 32.40 ± 1.53 | 32.37 | 30.87 | -0.023 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g36 | skewness | -0.050 ± 0.152 | -0.088 | 0.081 | -0.0382 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g50 | mean_shift | -2.51 ± 2.58 | -2.53 | 0.67 | -0.023 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g50 | std_dev | 36.53 ± 1.72 | 36.64 | 36.41 | +0.112 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g50 | skewness | 0.056 ± 0.142 | 0.040 | 0.048 | -0.0161 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g53 | mean_shift | -2.33 ± 2.58 | -2.44 | 0.59 | -0.115 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g53 | std_dev | 36.48 ± 1.74 | 36.36 | 36.44 | -0.126 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g53 | skewness | 0.018 ± 0.146 | 0.023 | 0.078 | +0.0048 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g55 | mean_shift | -1.10 ± 2.66 | -1.27 | 0.86 | -0.170 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g55 | std_dev | 37.65 ± 1.93 | 37.46 | 37.97 | -0.191 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g55 | skewness | -0.165 ± 0.180 | -0.180 | 0.033 | -0.0142 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g56 | mean_shift | 1.08 ± 3.26 | 0.84 | 1.24 | -0.231 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g56 | std_dev | 46.10 ± 2.42 | 45.93 | 46.37 | -0.165 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g56 | skewness | -0.196 ± 0.196 | -0.212 | 0.020 | -0.0152 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g63 | mean_shift | -5.07 ± 5.46 | -5.12 | 1.58 | -0.048 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g63 | std_dev | 77.27 ± 3.63 | 77.48 | 77.68 | +0.211 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g63 | skewness | 0.042 ± 0.144 | 0.032 | 0.084 | -0.0098 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g65 | mean_shift | -3.86 ± 5.47 | -3.95 | 1.82 | -0.094 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g65 | std_dev | 77.32 ± 3.74 | 77.53 | 78.48 | +0.203 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g65 | skewness | -0.073 ± 0.153 | -0.089 | 0.071 | -0.0156 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u0 | mean_shift | 0.99 ± 0.79 | 0.91 | 0.72 | -0.084 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u0 | std_dev | 11.14 ± 0.62 | 11.13 | 11.03 | -0.014 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u0 | skewness | 0.110 ± 0.217 | 0.012 | 0.036 | -0.0979 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u1 | mean_shift | 0.02 ± 0.67 | -0.09 | 0.52 | -0.108 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u1 | std_dev | 9.44 ± 0.54 | 9.40 | 9.53 | -0.036 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u1 | skewness | 0.374 ± 0.209 | 0.281 | 0.113 | -0.0935 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u2 | mean_shift | -1.55 ± 1.79 | -1.63 | 0.46 | -0.076 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u2 | std_dev | 25.35 ± 1.22 | 25.27 | 25.22 | -0.081 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u2 | skewness | 0.043 ± 0.150 | 0.037 | 0.060 | -0.0056 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u3 | mean_shift | -1.54 ± 3.89 | -1.65 | 1.28 | -0.110 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u3 | std_dev | 55.07 ± 2.81 | 54.70 | 55.74 | -0.367 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u3 | skewness | -0.196 ± 0.178 | -0.204 | 0.047 | -0.0085 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g03 | mean_shift | -0.90 ± 0.52 | -0.97 | 0.39 | -0.074 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g03 | std_dev | 7.31 ± 0.33 | 7.26 | 6.91 | -0.049 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g03 | skewness | 0.192 ± 0.132 | 0.159 | 0.145 | -0.0327 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g05 | mean_shift | -1.04 ± 0.87 | -1.10 | 0.72 | -0.059 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g05 | std_dev | 12.29 ± 0.56 | 12.33 | 11.99 | +0.043 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g05 | skewness | 0.220 ± 0.134 | 0.219 | 0.185 | -0.0009 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g30 | mean_shift | -1.22 ± 0.68 | -1.25 | 0.37 | -0.029 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g30 | std_dev | 9.65 ± 0.43 | 9.82 | 9.48 | +0.173 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g30 | skewness | 0.110 ± 0.140 | 0.102 | 0.103 | -0.0088 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g33 | mean_shift | -1.29 ± 0.71 | -1.36 | 0.31 | -0.071 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g33 | std_dev | 9.98 ± 0.44 | 10.12 | 9.72 | +0.144 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g33 | skewness | 0.102 ± 0.134 | 0.090 | 0.103 | -0.0119 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g35 | mean_shift | -1.39 ± 1.00 | -1.56 | 0.58 | -0.168 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g35 | std_dev | 14.14 ± 0.62 | 14.32 | 13.79 | +0.173 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g35 | skewness | 0.160 ± 0.132 | 0.157 | 0.142 | -0.0028 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g36 | mean_shift | -1.70 ± 1.84 | -1.85 | 1.18 | -0.151 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g36 | std_dev | 26.05 ± 1.17 | 26.22 | 26.06 | +0.169 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g36 | skewness | 0.216 ± 0.120 | 0.216 | 0.208 | +0.0003 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g50 | mean_shift | -3.46 ± 2.55 | -3.45 | 0.62 | +0.012 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g50 | std_dev | 36.06 ± 1.65 | 36.00 | 35.78 | -0.058 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g50 | skewness | 0.019 ± 0.144 | 0.020 | 0.067 | +0.0004 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g53 | mean_shift | -3.53 ± 2.56 | -3.57 | 0.57 | -0.038 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g53 | std_dev | 36.19 ± 1.64 | 36.10 | 35.84 | -0.091 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g53 | skewness | 0.019 ± 0.142 | 0.020 | 0.068 | +0.0011 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g55 | mean_shift | -3.63 ± 2.68 | -4.01 | 0.59 | -0.375 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g55 | std_dev | 37.88 ± 1.64 | 37.73 | 37.01 | -0.157 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g55 | skewness | 0.018 ± 0.129 | 0.009 | 0.058 | -0.0093 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g56 | mean_shift | -3.93 ± 3.13 | -4.22 | 1.26 | -0.286 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g56 | std_dev | 44.32 ± 1.88 | 44.27 | 43.17 | -0.048 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g56 | skewness | 0.062 ± 0.119 | 0.059 | 0.078 | -0.0029 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g63 | mean_shift | -6.29 ± 5.42 | -6.30 | 1.53 | -0.010 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g63 | std_dev | 76.66 ± 3.52 | 76.71 | 76.86 | +0.045 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g63 | skewness | 0.044 ± 0.145 | 0.050 | 0.106 | +0.0058 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g65 | mean_shift | -6.28 ± 5.49 | -6.23 | 2.09 | +0.056 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g65 | std_dev | 77.69 ± 3.49 | 77.76 | 77.47 | +0.066 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g65 | skewness | 0.039 ± 0.139 | 0.047 | 0.106 | +0.0081 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u0 | mean_shift | -0.99 ± 0.69 | -1.05 | 0.57 | -0.067 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u0 | std_dev | 9.78 ± 0.44 | 9.79 | 9.38 | +0.012 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u0 | skewness | 0.199 ± 0.138 | 0.191 | 0.156 | -0.0074 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u1 | mean_shift | -1.03 ± 0.60 | -1.09 | 0.40 | -0.054 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u1 | std_dev | 8.45 ± 0.38 | 8.49 | 8.16 | +0.043 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u1 | skewness | 0.172 ± 0.137 | 0.143 | 0.141 | -0.0285 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u2 | mean_shift | -2.67 ± 1.77 | -2.73 | 0.36 | -0.057 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u2 | std_dev | 24.98 ± 1.12 | 24.95 | 24.62 | -0.030 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u2 | skewness | 0.015 ± 0.142 | 0.010 | 0.052 | -0.0047 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u3 | mean_shift | -4.79 ± 3.93 | -5.52 | 0.94 | -0.736 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u3 | std_dev | 55.52 ± 2.41 | 55.30 | 54.41 | -0.222 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u3 | skewness | 0.027 ± 0.129 | 0.016 | 0.071 | -0.0109 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g03 | mean_shift | 0.30 ± 0.18 | 0.30 | 0.07 | +0.000 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g03 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.022 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g03 | skewness | -0.124 ± 0.148 | -0.130 | 0.143 | -0.0059 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g05 | mean_shift | 1.85 ± 1.13 | 1.85 | 0.35 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g05 | std_dev | 16.03 ± 0.74 | 16.02 | 14.94 | -0.004 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g05 | skewness | -0.122 ± 0.146 | -0.123 | 0.141 | -0.0011 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g30 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | +0.001 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g30 | std_dev | 0.40 ± 0.02 | 0.40 | 0.38 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g30 | skewness | -0.058 ± 0.166 | -0.043 | 0.158 | +0.0153 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g33 | mean_shift | 0.33 ± 0.18 | 0.31 | 0.07 | -0.013 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g33 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.023 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g33 | skewness | -0.125 ± 0.147 | -0.129 | 0.143 | -0.0046 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g35 | mean_shift | 1.86 ± 1.13 | 1.85 | 0.35 | -0.019 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g35 | std_dev | 16.02 ± 0.74 | 16.02 | 14.94 | -0.007 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g35 | skewness | -0.123 ± 0.146 | -0.123 | 0.142 | -0.0006 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g36 | mean_shift | 4.79 ± 2.94 | 4.78 | 0.91 | -0.012 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g36 | std_dev | 41.53 ± 1.91 | 41.52 | 38.72 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g36 | skewness | -0.122 ± 0.146 | -0.123 | 0.141 | -0.0008 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g50 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.02 | -0.005 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g50 | std_dev | 0.40 ± 0.02 | 0.39 | 0.38 | -0.003 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g50 | skewness | -0.059 ± 0.167 | -0.040 | 0.160 | +0.0191 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g53 | mean_shift | 0.32 ± 0.18 | 0.30 | 0.06 | -0.027 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g53 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.020 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g53 | skewness | -0.122 ± 0.148 | -0.128 | 0.146 | -0.0057 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g55 | mean_shift | 1.85 ± 1.13 | 1.82 | 0.33 | -0.031 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g55 | std_dev | 16.03 ± 0.74 | 16.01 | 14.93 | -0.018 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g55 | skewness | -0.123 ± 0.146 | -0.126 | 0.139 | -0.0030 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g56 | mean_shift | 4.80 ± 2.94 | 4.77 | 0.90 | -0.025 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g56 | std_dev | 41.53 ± 1.91 | 41.51 | 38.71 | -0.013 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g56 | skewness | -0.123 ± 0.146 | -0.123 | 0.142 | -0.0002 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g63 | mean_shift | 0.30 ± 0.18 | 0.30 | 0.06 | +0.004 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g63 | std_dev | 2.58 ± 0.12 | 2.56 | 2.38 | -0.025 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g63 | skewness | -0.124 ± 0.147 | -0.133 | 0.140 | -0.0093 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g65 | mean_shift | 1.80 ± 1.13 | 1.81 | 0.31 | +0.011 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g65 | std_dev | 16.03 ± 0.74 | 16.03 | 14.94 | +0.004 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g65 | skewness | -0.122 ± 0.146 | -0.125 | 0.141 | -0.0025 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u0 | mean_shift | 1.15 ± 0.71 | 1.15 | 0.22 | +0.003 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u0 | std_dev | 10.01 ± 0.46 | 10.01 | 9.34 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u0 | skewness | -0.123 ± 0.146 | -0.124 | 0.141 | -0.0016 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u1 | mean_shift | 0.10 ± 0.06 | 0.11 | 0.04 | +0.008 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u1 | std_dev | 0.78 ± 0.04 | 0.79 | 0.73 | +0.006 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u1 | skewness | -0.127 ± 0.164 | -0.114 | 0.165 | +0.0128 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u2 | mean_shift | 0.23 ± 0.12 | 0.20 | 0.05 | -0.025 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u2 | std_dev | 1.69 ± 0.08 | 1.67 | 1.55 | -0.014 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u2 | skewness | -0.128 ± 0.150 | -0.127 | 0.151 | +0.0010 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u3 | mean_shift | 2.95 ± 1.82 | 2.94 | 0.54 | -0.006 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u3 | std_dev | 25.76 ± 1.19 | 25.75 | 24.01 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u3 | skewness | -0.122 ± 0.146 | -0.124 | 0.141 | -0.0017 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g03 | mean_shift | -0.05 ± 0.12 | -0.07 | 0.05 | -0.015 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g03 | std_dev | 1.66 ± 0.07 | 1.69 | 1.72 | +0.032 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g03 | skewness | 0.214 ± 0.112 | 0.210 | 0.264 | -0.0033 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g05 | mean_shift | -0.25 ± 0.80 | -0.25 | 0.49 | +0.003 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g05 | std_dev | 11.36 ± 0.49 | 11.35 | 11.73 | -0.011 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g05 | skewness | 0.183 ± 0.109 | 0.182 | 0.246 | -0.0015 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g30 | mean_shift | -0.10 ± 0.02 | -0.11 | -0.09 | -0.007 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g30 | std_dev | 0.34 ± 0.02 | 0.36 | 0.34 | +0.023 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g30 | skewness | 0.104 ± 0.130 | 0.015 | 0.095 | -0.0885 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g33 | mean_shift | -0.09 ± 0.12 | -0.07 | 0.04 | +0.023 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g33 | std_dev | 1.65 ± 0.07 | 1.69 | 1.71 | +0.037 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g33 | skewness | 0.217 ± 0.111 | 0.204 | 0.254 | -0.0130 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g35 | mean_shift | -0.27 ± 0.80 | -0.27 | 0.46 | +0.003 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g35 | std_dev | 11.36 ± 0.49 | 11.35 | 11.73 | -0.007 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g35 | skewness | 0.184 ± 0.109 | 0.180 | 0.241 | -0.0036 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g36 | mean_shift | -0.66 ± 2.09 | -0.66 | 1.23 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g36 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.037 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g36 | skewness | 0.181 ± 0.109 | 0.179 | 0.243 | -0.0024 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g50 | mean_shift | -0.09 ± 0.02 | -0.09 | -0.07 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g50 | std_dev | 0.34 ± 0.01 | 0.36 | 0.34 | +0.024 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g50 | skewness | 0.095 ± 0.131 | -0.015 | 0.069 | -0.1098 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g53 | mean_shift | -0.07 ± 0.12 | -0.00 | 0.11 | +0.067 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g53 | std_dev | 1.65 ± 0.07 | 1.68 | 1.71 | +0.032 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g53 | skewness | 0.217 ± 0.111 | 0.187 | 0.234 | -0.0298 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g55 | mean_shift | -0.19 ± 0.80 | -0.35 | 0.37 | -0.159 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g55 | std_dev | 11.35 ± 0.49 | 11.33 | 11.70 | -0.025 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g55 | skewness | 0.185 ± 0.110 | 0.168 | 0.228 | -0.0167 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g56 | mean_shift | -0.69 ± 2.08 | -0.67 | 1.23 | +0.021 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g56 | std_dev | 29.49 ± 1.27 | 29.52 | 30.52 | +0.038 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g56 | skewness | 0.181 ± 0.109 | 0.180 | 0.244 | -0.0007 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g63 | mean_shift | -0.00 ± 0.12 | -0.05 | 0.06 | -0.042 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g63 | std_dev | 1.65 ± 0.07 | 1.68 | 1.71 | +0.033 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g63 | skewness | 0.207 ± 0.111 | 0.194 | 0.245 | -0.0126 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g65 | mean_shift | -0.21 ± 0.80 | -0.25 | 0.47 | -0.035 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g65 | std_dev | 11.34 ± 0.49 | 11.34 | 11.71 | +0.000 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g65 | skewness | 0.180 ± 0.109 | 0.180 | 0.235 | +0.0003 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u0 | mean_shift | -0.15 ± 0.50 | -0.15 | 0.30 | -0.000 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u0 | std_dev | 7.03 ± 0.30 | 7.03 | 7.25 | +0.000 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u0 | skewness | 0.187 ± 0.109 | 0.185 | 0.249 | -0.0022 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u1 | mean_shift | -0.08 ± 0.04 | -0.09 | -0.05 | -0.007 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u1 | std_dev | 0.54 ± 0.02 | 0.55 | 0.54 | +0.012 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u1 | skewness | 0.234 ± 0.126 | 0.180 | 0.206 | -0.0540 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u2 | mean_shift | -0.03 ± 0.08 | -0.03 | 0.04 | -0.008 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u2 | std_dev | 1.08 ± 0.05 | 1.10 | 1.10 | +0.019 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u2 | skewness | 0.227 ± 0.114 | 0.200 | 0.239 | -0.0262 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u3 | mean_shift | -0.30 ± 1.29 | -0.45 | 0.72 | -0.146 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u3 | std_dev | 18.30 ± 0.79 | 18.28 | 18.89 | -0.019 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u3 | skewness | 0.182 ± 0.109 | 0.177 | 0.239 | -0.0043 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 1272 of 1272 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | fall | g00 | skewness | 0.186 | 0.175 | -0.0113 | 0.100 | pass |
| clk_q_sce0 | delay | rise | g56 | skewness | 0.047 | 0.020 | -0.0261 | 0.100 | pass |
| clk_q_sce0 | slew | fall | g60 | skewness | 0.077 | 0.046 | -0.0316 | 0.100 | pass |
| clk_q_sce0 | slew | rise | g51 | skewness | 0.124 | 0.130 | +0.0051 | 0.100 | pass |
| clk_q_sce1 | delay | fall | g00 | skewness | 0.180 | 0.169 | -0.0109 | 0.100 | pass |
| clk_q_sce1 | delay | rise | g56 | skewness | 0.046 | 0.020 | -0.0261 | 0.100 | pass |
| clk_q_sce1 | slew | fall | g61 | skewness | 0.138 | 0.125 | -0.0130 | 0.100 | pass |
| clk_q_sce1 | slew | rise | g51 | skewness | 0.153 | 0.158 | +0.0053 | 0.100 | pass |

Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:

- clk_q_sce0 delay fall: cross-validation mean_shift at xb6 (transition 0.528128 left out, none spline linear): +0.579 ps, limit 0.500 ps
- clk_q_sce1 delay fall: cross-validation mean_shift at xbb (transition 0.528128 left out, none spline linear): +0.570 ps, limit 0.500 ps

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002037 | 0.002037 |
| D | 0.001798 | 0.001770 |
| SCD | 0.001689 | 0.001677 |
| SCE | 0.003739 | 0.003774 |
