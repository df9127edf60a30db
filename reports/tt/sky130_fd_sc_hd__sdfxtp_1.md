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

Fitted from training seeds 10001 to 10060 at 4 by 4 training points (transitions 0.01, 0.0531329, 0.282311, 1.5 ns; loads 0.0005, 0.00344101, 0.0236811, 0.162974 pF), 80 one-sigma sensitivity decks, linear interpolation of the fitted coefficients (anchor linear), and 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Pre-check of the interpolation

Linear std dev and the curvature's mean shift from the one-sigma sensitivity decks, interpolated from the training points, against the same figures simulated at every point outside training. The worst point per arc, quantity and edge:

| arc | quantity | edge | point | figure | simulated | interpolated | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | fall | u3 | std_dev | 54.719 | 53.776 | -0.944 | 0.20 | miss |
| clk_q_sce0 | delay | rise | u3 | std_dev | 56.153 | 55.263 | -0.890 | 0.20 | miss |
| clk_q_sce0 | slew | fall | g63 | mean_shift | 0.649 | 0.055 | -0.594 | 0.20 | miss |
| clk_q_sce0 | slew | rise | g54 | mean_shift | -0.037 | 0.295 | +0.332 | 0.20 | miss |
| clk_q_sce1 | delay | fall | u3 | std_dev | 54.717 | 53.771 | -0.947 | 0.20 | miss |
| clk_q_sce1 | delay | rise | u3 | std_dev | 56.153 | 55.262 | -0.891 | 0.20 | miss |
| clk_q_sce1 | slew | fall | g63 | mean_shift | 0.257 | -0.495 | -0.751 | 0.20 | miss |
| clk_q_sce1 | slew | rise | g54 | mean_shift | -0.039 | 0.295 | +0.334 | 0.20 | miss |

490 of 592 pre-check comparisons pass. Where they miss, the sensitivities do not interpolate within the bound, which is why the fit takes each point's linear terms from its own one-sigma decks and interpolates only what it fits (README, Sensitivity fit).

### Fits at the training points

Kept quadratic parameters and the leave-one-out residual of each fit. The sizing rule keeps the residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | point | quadratic parameters | residual (ps) | rule |
|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | rise | g00 | x30.delvto x26.delvto | 0.197 | met |
| clk_q_sce0 | delay | rise | g02 | x30.delvto x26.delvto | 0.197 | met |
| clk_q_sce0 | delay | rise | g04 | x30.delvto x7.delvto | 0.412 | met |
| clk_q_sce0 | delay | rise | g06 | x7.delvto x30.delvto | 0.450 | met |
| clk_q_sce0 | delay | rise | g20 | x30.delvto x26.delvto | 0.194 | met |
| clk_q_sce0 | delay | rise | g22 | x30.delvto x26.delvto | 0.193 | met |
| clk_q_sce0 | delay | rise | g24 | x30.delvto x7.delvto | 0.409 | met |
| clk_q_sce0 | delay | rise | g26 | x7.delvto x30.delvto | 0.448 | met |
| clk_q_sce0 | delay | rise | g40 | x30.delvto x26.delvto | 0.150 | met |
| clk_q_sce0 | delay | rise | g42 | x30.delvto x26.delvto | 0.147 | met |
| clk_q_sce0 | delay | rise | g44 | x30.delvto x7.delvto | 0.330 | met |
| clk_q_sce0 | delay | rise | g46 | x7.delvto x30.delvto | 0.402 | met |
| clk_q_sce0 | delay | rise | g60 | x30.delvto x25.delvto | 0.862 | met |
| clk_q_sce0 | delay | rise | g62 | x30.delvto x25.delvto | 0.864 | met |
| clk_q_sce0 | delay | rise | g64 | x30.delvto x25.delvto | 0.849 | met |
| clk_q_sce0 | delay | rise | g66 | x30.delvto x7.delvto | 0.841 | met |
| clk_q_sce0 | delay | fall | g00 | x30.delvto x28.delvto | 0.158 | met |
| clk_q_sce0 | delay | fall | g02 | x30.delvto x28.delvto | 0.182 | met |
| clk_q_sce0 | delay | fall | g04 | x30.delvto x13.delvto | 0.233 | met |
| clk_q_sce0 | delay | fall | g06 | x13.delvto x30.delvto | 0.290 | met |
| clk_q_sce0 | delay | fall | g20 | x30.delvto x28.delvto | 0.153 | met |
| clk_q_sce0 | delay | fall | g22 | x30.delvto x28.delvto | 0.177 | met |
| clk_q_sce0 | delay | fall | g24 | x30.delvto x13.delvto | 0.230 | met |
| clk_q_sce0 | delay | fall | g26 | x13.delvto x30.delvto | 0.289 | met |
| clk_q_sce0 | delay | fall | g40 | x30.delvto x28.delvto | 0.124 | met |
| clk_q_sce0 | delay | fall | g42 | x30.delvto x28.delvto | 0.141 | met |
| clk_q_sce0 | delay | fall | g44 | x30.delvto x13.delvto | 0.187 | met |
| clk_q_sce0 | delay | fall | g46 | x13.delvto x30.delvto | 0.256 | met |
| clk_q_sce0 | delay | fall | g60 | x30.delvto x28.delvto | 0.735 | met |
| clk_q_sce0 | delay | fall | g62 | x30.delvto x28.delvto | 0.732 | met |
| clk_q_sce0 | delay | fall | g64 | x30.delvto x13.delvto | 0.756 | met |
| clk_q_sce0 | delay | fall | g66 | x30.delvto x13.delvto | 0.815 | met |
| clk_q_sce0 | slew | rise | g00 | x7.delvto x26.delvto | 0.009 | met |
| clk_q_sce0 | slew | rise | g02 | x7.delvto x26.delvto | 0.006 | met |
| clk_q_sce0 | slew | rise | g04 | x7.delvto x26.delvto | 0.018 | met |
| clk_q_sce0 | slew | rise | g06 | x7.delvto x26.delvto | 0.107 | met |
| clk_q_sce0 | slew | rise | g20 | x7.delvto x26.delvto | 0.009 | met |
| clk_q_sce0 | slew | rise | g22 | x7.delvto x26.delvto | 0.016 | met |
| clk_q_sce0 | slew | rise | g24 | x7.delvto x26.delvto | 0.017 | met |
| clk_q_sce0 | slew | rise | g26 | x7.delvto x26.delvto | 0.108 | met |
| clk_q_sce0 | slew | rise | g40 | x7.delvto x26.delvto | 0.010 | met |
| clk_q_sce0 | slew | rise | g42 | x7.delvto x26.delvto | 0.016 | met |
| clk_q_sce0 | slew | rise | g44 | x7.delvto x26.delvto | 0.052 | met |
| clk_q_sce0 | slew | rise | g46 | x7.delvto x26.delvto | 0.119 | met |
| clk_q_sce0 | slew | rise | g60 | x7.delvto x26.delvto | 0.011 | met |
| clk_q_sce0 | slew | rise | g62 | x7.delvto x26.delvto | 0.012 | met |
| clk_q_sce0 | slew | rise | g64 | x7.delvto x30.delvto | 0.042 | met |
| clk_q_sce0 | slew | rise | g66 | x7.delvto x26.delvto | 0.103 | met |
| clk_q_sce0 | slew | fall | g00 | x5.delvto x13.delvto | 0.082 | met |
| clk_q_sce0 | slew | fall | g02 | x13.delvto x5.delvto | 0.063 | met |
| clk_q_sce0 | slew | fall | g04 | x13.delvto x5.delvto | 0.033 | met |
| clk_q_sce0 | slew | fall | g06 | x13.delvto x5.delvto | 0.215 | met |
| clk_q_sce0 | slew | fall | g20 | x5.delvto x13.delvto | 0.081 | met |
| clk_q_sce0 | slew | fall | g22 | x13.delvto x5.delvto | 0.067 | met |
| clk_q_sce0 | slew | fall | g24 | x13.delvto x5.delvto | 0.048 | met |
| clk_q_sce0 | slew | fall | g26 | x13.delvto x5.delvto | 0.215 | met |
| clk_q_sce0 | slew | fall | g40 | x13.delvto x5.delvto | 0.079 | met |
| clk_q_sce0 | slew | fall | g42 | x13.delvto x5.delvto | 0.058 | met |
| clk_q_sce0 | slew | fall | g44 | x13.delvto x5.delvto | 0.151 | met |
| clk_q_sce0 | slew | fall | g46 | x13.delvto x30.delvto | 0.211 | met |
| clk_q_sce0 | slew | fall | g60 | x13.delvto x5.delvto | 0.072 | met |
| clk_q_sce0 | slew | fall | g62 | x13.delvto x5.delvto | 0.046 | met |
| clk_q_sce0 | slew | fall | g64 | x13.delvto x5.delvto | 0.121 | met |
| clk_q_sce0 | slew | fall | g66 | x13.delvto x5.delvto | 0.220 | met |
| clk_q_sce1 | delay | rise | g00 | x30.delvto x26.delvto | 0.196 | met |
| clk_q_sce1 | delay | rise | g02 | x30.delvto x26.delvto | 0.195 | met |
| clk_q_sce1 | delay | rise | g04 | x30.delvto x7.delvto | 0.412 | met |
| clk_q_sce1 | delay | rise | g06 | x7.delvto x30.delvto | 0.449 | met |
| clk_q_sce1 | delay | rise | g20 | x30.delvto x26.delvto | 0.193 | met |
| clk_q_sce1 | delay | rise | g22 | x30.delvto x26.delvto | 0.192 | met |
| clk_q_sce1 | delay | rise | g24 | x30.delvto x7.delvto | 0.409 | met |
| clk_q_sce1 | delay | rise | g26 | x7.delvto x30.delvto | 0.447 | met |
| clk_q_sce1 | delay | rise | g40 | x30.delvto x26.delvto | 0.150 | met |
| clk_q_sce1 | delay | rise | g42 | x30.delvto x26.delvto | 0.148 | met |
| clk_q_sce1 | delay | rise | g44 | x30.delvto x7.delvto | 0.331 | met |
| clk_q_sce1 | delay | rise | g46 | x7.delvto x30.delvto | 0.403 | met |
| clk_q_sce1 | delay | rise | g60 | x30.delvto x25.delvto | 0.863 | met |
| clk_q_sce1 | delay | rise | g62 | x30.delvto x25.delvto | 0.865 | met |
| clk_q_sce1 | delay | rise | g64 | x30.delvto x25.delvto | 0.851 | met |
| clk_q_sce1 | delay | rise | g66 | x30.delvto x7.delvto | 0.842 | met |
| clk_q_sce1 | delay | fall | g00 | x30.delvto x28.delvto | 0.160 | met |
| clk_q_sce1 | delay | fall | g02 | x30.delvto x28.delvto | 0.186 | met |
| clk_q_sce1 | delay | fall | g04 | x30.delvto x13.delvto | 0.217 | met |
| clk_q_sce1 | delay | fall | g06 | x13.delvto x30.delvto | 0.267 | met |
| clk_q_sce1 | delay | fall | g20 | x30.delvto x28.delvto | 0.158 | met |
| clk_q_sce1 | delay | fall | g22 | x30.delvto x28.delvto | 0.186 | met |
| clk_q_sce1 | delay | fall | g24 | x30.delvto x13.delvto | 0.220 | met |
| clk_q_sce1 | delay | fall | g26 | x13.delvto x30.delvto | 0.271 | met |
| clk_q_sce1 | delay | fall | g40 | x30.delvto x28.delvto | 0.124 | met |
| clk_q_sce1 | delay | fall | g42 | x30.delvto x28.delvto | 0.154 | met |
| clk_q_sce1 | delay | fall | g44 | x30.delvto x13.delvto | 0.198 | met |
| clk_q_sce1 | delay | fall | g46 | x13.delvto x30.delvto | 0.240 | met |
| clk_q_sce1 | delay | fall | g60 | x30.delvto x28.delvto | 0.737 | met |
| clk_q_sce1 | delay | fall | g62 | x30.delvto x28.delvto | 0.749 | met |
| clk_q_sce1 | delay | fall | g64 | x30.delvto x13.delvto | 0.784 | met |
| clk_q_sce1 | delay | fall | g66 | x30.delvto x13.delvto | 0.839 | met |
| clk_q_sce1 | slew | rise | g00 | x7.delvto x26.delvto | 0.009 | met |
| clk_q_sce1 | slew | rise | g02 | x7.delvto x26.delvto | 0.006 | met |
| clk_q_sce1 | slew | rise | g04 | x7.delvto x26.delvto | 0.017 | met |
| clk_q_sce1 | slew | rise | g06 | x7.delvto x26.delvto | 0.107 | met |
| clk_q_sce1 | slew | rise | g20 | x7.delvto x26.delvto | 0.009 | met |
| clk_q_sce1 | slew | rise | g22 | x7.delvto x26.delvto | 0.017 | met |
| clk_q_sce1 | slew | rise | g24 | x7.delvto x26.delvto | 0.017 | met |
| clk_q_sce1 | slew | rise | g26 | x7.delvto x26.delvto | 0.107 | met |
| clk_q_sce1 | slew | rise | g40 | x7.delvto x26.delvto | 0.010 | met |
| clk_q_sce1 | slew | rise | g42 | x7.delvto x26.delvto | 0.016 | met |
| clk_q_sce1 | slew | rise | g44 | x7.delvto x26.delvto | 0.052 | met |
| clk_q_sce1 | slew | rise | g46 | x7.delvto x26.delvto | 0.119 | met |
| clk_q_sce1 | slew | rise | g60 | x7.delvto x26.delvto | 0.011 | met |
| clk_q_sce1 | slew | rise | g62 | x7.delvto x26.delvto | 0.012 | met |
| clk_q_sce1 | slew | rise | g64 | x7.delvto x30.delvto | 0.042 | met |
| clk_q_sce1 | slew | rise | g66 | x7.delvto x26.delvto | 0.103 | met |
| clk_q_sce1 | slew | fall | g00 | x13.delvto x5.delvto | 0.130 | met |
| clk_q_sce1 | slew | fall | g02 | x13.delvto x5.delvto | 0.072 | met |
| clk_q_sce1 | slew | fall | g04 | x13.delvto x5.delvto | 0.034 | met |
| clk_q_sce1 | slew | fall | g06 | x13.delvto x5.delvto | 0.215 | met |
| clk_q_sce1 | slew | fall | g20 | x5.delvto x13.delvto | 0.127 | met |
| clk_q_sce1 | slew | fall | g22 | x13.delvto x5.delvto | 0.071 | met |
| clk_q_sce1 | slew | fall | g24 | x13.delvto x5.delvto | 0.049 | met |
| clk_q_sce1 | slew | fall | g26 | x13.delvto x5.delvto | 0.215 | met |
| clk_q_sce1 | slew | fall | g40 | x13.delvto x5.delvto | 0.124 | met |
| clk_q_sce1 | slew | fall | g42 | x13.delvto x5.delvto | 0.064 | met |
| clk_q_sce1 | slew | fall | g44 | x13.delvto x5.delvto | 0.151 | met |
| clk_q_sce1 | slew | fall | g46 | x13.delvto x30.delvto | 0.211 | met |
| clk_q_sce1 | slew | fall | g60 | x13.delvto x5.delvto | 0.115 | met |
| clk_q_sce1 | slew | fall | g62 | x13.delvto x5.delvto | 0.056 | met |
| clk_q_sce1 | slew | fall | g64 | x13.delvto x5.delvto | 0.118 | met |
| clk_q_sce1 | slew | fall | g66 | x13.delvto x5.delvto | 0.220 | met |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | rise | g03 | mean_shift | 0.38 ± 0.59 | 0.29 | 0.59 | -0.090 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g03 | std_dev | 8.33 ± 0.50 | 8.25 | 8.46 | -0.081 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g03 | skewness | 0.385 ± 0.234 | 0.273 | 0.091 | -0.1123 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g05 | mean_shift | 1.52 ± 1.03 | 1.42 | 0.81 | -0.101 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g05 | std_dev | 14.50 ± 0.75 | 14.47 | 14.07 | -0.031 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g05 | skewness | 0.014 ± 0.186 | -0.050 | 0.061 | -0.0641 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g30 | mean_shift | -0.22 ± 0.74 | -0.26 | 0.48 | -0.035 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g30 | std_dev | 10.52 ± 0.58 | 10.40 | 10.46 | -0.120 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g30 | skewness | 0.305 ± 0.194 | 0.251 | 0.104 | -0.0542 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g33 | mean_shift | -0.03 ± 0.76 | -0.08 | 0.52 | -0.056 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g33 | std_dev | 10.72 ± 0.60 | 10.62 | 10.72 | -0.103 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g33 | skewness | 0.229 ± 0.217 | 0.171 | 0.086 | -0.0576 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g35 | mean_shift | 1.16 ± 1.12 | 1.05 | 0.74 | -0.111 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g35 | std_dev | 15.84 ± 0.84 | 15.79 | 15.55 | -0.045 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g35 | skewness | -0.002 ± 0.203 | -0.052 | 0.047 | -0.0496 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g36 | mean_shift | 3.32 ± 2.29 | 3.18 | 1.14 | -0.134 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g36 | std_dev | 32.40 ± 1.53 | 32.34 | 30.83 | -0.058 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g36 | skewness | -0.050 ± 0.152 | -0.089 | 0.083 | -0.0389 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g50 | mean_shift | -2.50 ± 2.58 | -2.47 | 0.71 | +0.031 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g50 | std_dev | 36.53 ± 1.72 | 36.54 | 36.41 | +0.006 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g50 | skewness | 0.056 ± 0.142 | 0.056 | 0.071 | -0.0002 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g53 | mean_shift | -2.33 ± 2.58 | -2.30 | 0.75 | +0.029 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g53 | std_dev | 36.49 ± 1.74 | 36.50 | 36.48 | +0.012 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g53 | skewness | 0.019 ± 0.146 | 0.016 | 0.066 | -0.0027 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g55 | mean_shift | -1.10 ± 2.66 | -1.17 | 0.96 | -0.068 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g55 | std_dev | 37.66 ± 1.93 | 37.69 | 38.20 | +0.036 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g55 | skewness | -0.165 ± 0.180 | -0.174 | 0.041 | -0.0084 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g56 | mean_shift | 1.08 ± 3.26 | 1.00 | 1.39 | -0.082 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g56 | std_dev | 46.10 ± 2.42 | 46.09 | 46.56 | -0.015 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g56 | skewness | -0.196 ± 0.196 | -0.206 | 0.030 | -0.0095 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g63 | mean_shift | -5.07 ± 5.46 | -5.11 | 1.58 | -0.042 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g63 | std_dev | 77.27 ± 3.63 | 77.47 | 77.67 | +0.199 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g63 | skewness | 0.042 ± 0.143 | 0.032 | 0.084 | -0.0102 | 0.400 | pass |
| clk_q_sce0 | delay | rise | g65 | mean_shift | -3.86 ± 5.47 | -3.97 | 1.81 | -0.112 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g65 | std_dev | 77.33 ± 3.74 | 77.54 | 78.51 | +0.212 | 1.00 | pass |
| clk_q_sce0 | delay | rise | g65 | skewness | -0.073 ± 0.153 | -0.084 | 0.076 | -0.0103 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u0 | mean_shift | 1.00 ± 0.79 | 0.90 | 0.71 | -0.093 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u0 | std_dev | 11.14 ± 0.61 | 11.11 | 11.03 | -0.032 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u0 | skewness | 0.110 ± 0.217 | 0.025 | 0.048 | -0.0856 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u1 | mean_shift | 0.02 ± 0.67 | -0.07 | 0.53 | -0.095 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u1 | std_dev | 9.44 ± 0.54 | 9.34 | 9.47 | -0.099 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u1 | skewness | 0.375 ± 0.208 | 0.286 | 0.115 | -0.0890 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u2 | mean_shift | -1.55 ± 1.79 | -1.57 | 0.52 | -0.016 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u2 | std_dev | 25.35 ± 1.22 | 25.33 | 25.25 | -0.028 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u2 | skewness | 0.044 ± 0.150 | 0.037 | 0.057 | -0.0066 | 0.400 | pass |
| clk_q_sce0 | delay | rise | u3 | mean_shift | -1.54 ± 3.89 | -1.49 | 1.46 | +0.048 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u3 | std_dev | 55.07 ± 2.81 | 55.15 | 56.17 | +0.081 | 1.00 | pass |
| clk_q_sce0 | delay | rise | u3 | skewness | -0.196 ± 0.177 | -0.201 | 0.051 | -0.0059 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g03 | mean_shift | -0.76 ± 0.52 | -0.80 | 0.59 | -0.033 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g03 | std_dev | 7.31 ± 0.33 | 7.34 | 6.99 | +0.037 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g03 | skewness | 0.193 ± 0.132 | 0.161 | 0.129 | -0.0326 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g05 | mean_shift | -0.92 ± 0.87 | -0.97 | 0.87 | -0.052 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g05 | std_dev | 12.29 ± 0.56 | 12.36 | 12.01 | +0.067 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g05 | skewness | 0.220 ± 0.134 | 0.214 | 0.168 | -0.0065 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g30 | mean_shift | -1.18 ± 0.68 | -1.14 | 0.46 | +0.036 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g30 | std_dev | 9.65 ± 0.43 | 9.64 | 9.29 | -0.012 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g30 | skewness | 0.111 ± 0.140 | 0.113 | 0.113 | +0.0020 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g33 | mean_shift | -1.17 ± 0.71 | -1.15 | 0.52 | +0.021 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g33 | std_dev | 9.97 ± 0.44 | 9.97 | 9.57 | -0.003 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g33 | skewness | 0.102 ± 0.133 | 0.103 | 0.105 | +0.0009 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g35 | mean_shift | -1.28 ± 1.00 | -1.31 | 0.81 | -0.024 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g35 | std_dev | 14.14 ± 0.62 | 14.18 | 13.67 | +0.033 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g35 | skewness | 0.160 ± 0.131 | 0.158 | 0.131 | -0.0023 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g36 | mean_shift | -1.60 ± 1.84 | -1.58 | 1.41 | +0.015 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g36 | std_dev | 26.05 ± 1.17 | 26.12 | 25.99 | +0.076 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g36 | skewness | 0.216 ± 0.120 | 0.211 | 0.197 | -0.0054 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g50 | mean_shift | -3.46 ± 2.55 | -3.38 | 0.71 | +0.087 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g50 | std_dev | 36.06 ± 1.65 | 36.11 | 35.86 | +0.042 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g50 | skewness | 0.019 ± 0.144 | 0.024 | 0.070 | +0.0050 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g53 | mean_shift | -3.46 ± 2.56 | -3.38 | 0.78 | +0.071 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g53 | std_dev | 36.20 ± 1.64 | 36.24 | 35.95 | +0.043 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g53 | skewness | 0.019 ± 0.142 | 0.025 | 0.070 | +0.0062 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g55 | mean_shift | -3.55 ± 2.68 | -3.51 | 1.11 | +0.038 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g55 | std_dev | 37.89 ± 1.64 | 37.81 | 37.11 | -0.074 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g55 | skewness | 0.018 ± 0.129 | 0.025 | 0.067 | +0.0071 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g56 | mean_shift | -3.85 ± 3.13 | -3.70 | 1.79 | +0.152 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g56 | std_dev | 44.32 ± 1.88 | 44.32 | 43.25 | +0.004 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g56 | skewness | 0.062 ± 0.119 | 0.065 | 0.080 | +0.0034 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g63 | mean_shift | -6.23 ± 5.42 | -6.22 | 1.65 | +0.009 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g63 | std_dev | 76.67 ± 3.52 | 76.84 | 76.89 | +0.177 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g63 | skewness | 0.044 ± 0.145 | 0.041 | 0.091 | -0.0035 | 0.400 | pass |
| clk_q_sce0 | delay | fall | g65 | mean_shift | -6.22 ± 5.49 | -6.33 | 1.98 | -0.107 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g65 | std_dev | 77.69 ± 3.49 | 77.87 | 77.50 | +0.180 | 1.00 | pass |
| clk_q_sce0 | delay | fall | g65 | skewness | 0.039 ± 0.139 | 0.037 | 0.091 | -0.0018 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u0 | mean_shift | -0.86 ± 0.69 | -0.91 | 0.73 | -0.052 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u0 | std_dev | 9.78 ± 0.44 | 9.84 | 9.42 | +0.060 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u0 | skewness | 0.199 ± 0.138 | 0.187 | 0.141 | -0.0123 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u1 | mean_shift | -0.94 ± 0.60 | -0.98 | 0.51 | -0.036 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u1 | std_dev | 8.45 ± 0.38 | 8.47 | 8.14 | +0.020 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u1 | skewness | 0.172 ± 0.137 | 0.143 | 0.134 | -0.0294 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u2 | mean_shift | -2.59 ± 1.77 | -2.57 | 0.53 | +0.023 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u2 | std_dev | 24.98 ± 1.12 | 25.00 | 24.65 | +0.022 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u2 | skewness | 0.015 ± 0.142 | 0.017 | 0.054 | +0.0023 | 0.400 | pass |
| clk_q_sce0 | delay | fall | u3 | mean_shift | -4.72 ± 3.93 | -4.73 | 1.72 | -0.011 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u3 | std_dev | 55.52 ± 2.41 | 55.62 | 54.79 | +0.102 | 1.00 | pass |
| clk_q_sce0 | delay | fall | u3 | skewness | 0.027 ± 0.129 | 0.032 | 0.078 | +0.0053 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g03 | mean_shift | 0.30 ± 0.18 | 0.31 | 0.07 | +0.003 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g03 | std_dev | 2.58 ± 0.12 | 2.58 | 2.41 | -0.000 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g03 | skewness | -0.124 ± 0.148 | -0.130 | 0.140 | -0.0065 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g05 | mean_shift | 1.85 ± 1.13 | 1.85 | 0.36 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g05 | std_dev | 16.03 ± 0.74 | 16.02 | 14.94 | -0.009 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g05 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0049 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g30 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | +0.002 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g30 | std_dev | 0.40 ± 0.02 | 0.40 | 0.38 | -0.003 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g30 | skewness | -0.057 ± 0.166 | -0.042 | 0.150 | +0.0153 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g33 | mean_shift | 0.33 ± 0.18 | 0.31 | 0.07 | -0.015 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g33 | std_dev | 2.58 ± 0.12 | 2.57 | 2.40 | -0.008 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g33 | skewness | -0.125 ± 0.147 | -0.129 | 0.139 | -0.0045 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g35 | mean_shift | 1.87 ± 1.13 | 1.85 | 0.36 | -0.013 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g35 | std_dev | 16.02 ± 0.74 | 16.01 | 14.94 | -0.011 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g35 | skewness | -0.123 ± 0.146 | -0.127 | 0.138 | -0.0040 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g36 | mean_shift | 4.79 ± 2.94 | 4.78 | 0.92 | -0.009 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g36 | std_dev | 41.53 ± 1.91 | 41.50 | 38.71 | -0.029 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g36 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0047 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g50 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g50 | std_dev | 0.40 ± 0.02 | 0.39 | 0.37 | -0.012 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g50 | skewness | -0.059 ± 0.167 | -0.067 | 0.132 | -0.0071 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g53 | mean_shift | 0.32 ± 0.18 | 0.31 | 0.07 | -0.010 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g53 | std_dev | 2.58 ± 0.12 | 2.59 | 2.42 | +0.012 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g53 | skewness | -0.122 ± 0.148 | -0.140 | 0.131 | -0.0181 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g55 | mean_shift | 1.85 ± 1.13 | 1.87 | 0.38 | +0.027 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g55 | std_dev | 16.03 ± 0.74 | 16.02 | 14.93 | -0.008 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g55 | skewness | -0.123 ± 0.146 | -0.130 | 0.137 | -0.0075 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g56 | mean_shift | 4.79 ± 2.94 | 4.78 | 0.92 | -0.016 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g56 | std_dev | 41.53 ± 1.91 | 41.50 | 38.71 | -0.024 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g56 | skewness | -0.123 ± 0.146 | -0.127 | 0.137 | -0.0043 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g63 | mean_shift | 0.30 ± 0.18 | 0.31 | 0.07 | +0.010 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g63 | std_dev | 2.58 ± 0.12 | 2.55 | 2.38 | -0.032 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g63 | skewness | -0.124 ± 0.147 | -0.136 | 0.131 | -0.0116 | 0.400 | pass |
| clk_q_sce0 | slew | rise | g65 | mean_shift | 1.80 ± 1.13 | 1.82 | 0.34 | +0.024 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g65 | std_dev | 16.03 ± 0.74 | 15.99 | 14.92 | -0.033 | 1.00 | pass |
| clk_q_sce0 | slew | rise | g65 | skewness | -0.122 ± 0.146 | -0.128 | 0.134 | -0.0054 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u0 | mean_shift | 1.15 ± 0.71 | 1.15 | 0.22 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u0 | std_dev | 10.01 ± 0.46 | 10.01 | 9.33 | -0.005 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u0 | skewness | -0.123 ± 0.146 | -0.127 | 0.137 | -0.0049 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u1 | mean_shift | 0.10 ± 0.06 | 0.11 | 0.04 | +0.006 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u1 | std_dev | 0.78 ± 0.04 | 0.77 | 0.71 | -0.011 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u1 | skewness | -0.127 ± 0.165 | -0.130 | 0.149 | -0.0027 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u2 | mean_shift | 0.23 ± 0.12 | 0.21 | 0.05 | -0.020 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u2 | std_dev | 1.69 ± 0.08 | 1.68 | 1.56 | -0.007 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u2 | skewness | -0.128 ± 0.150 | -0.146 | 0.128 | -0.0177 | 0.400 | pass |
| clk_q_sce0 | slew | rise | u3 | mean_shift | 2.95 ± 1.82 | 2.97 | 0.57 | +0.018 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u3 | std_dev | 25.76 ± 1.19 | 25.74 | 24.01 | -0.017 | 1.00 | pass |
| clk_q_sce0 | slew | rise | u3 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0048 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g03 | mean_shift | -0.01 ± 0.12 | -0.01 | 0.11 | +0.007 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g03 | std_dev | 1.66 ± 0.07 | 1.67 | 1.69 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g03 | skewness | 0.212 ± 0.112 | 0.188 | 0.241 | -0.0233 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g05 | mean_shift | -0.25 ± 0.80 | -0.24 | 0.49 | +0.006 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g05 | std_dev | 11.36 ± 0.49 | 11.38 | 11.76 | +0.015 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g05 | skewness | 0.183 ± 0.109 | 0.181 | 0.246 | -0.0022 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g30 | mean_shift | -0.02 ± 0.02 | -0.02 | 0.01 | +0.003 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g30 | std_dev | 0.33 ± 0.01 | 0.35 | 0.32 | +0.012 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g30 | skewness | 0.054 ± 0.124 | -0.002 | 0.058 | -0.0562 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g33 | mean_shift | -0.05 ± 0.12 | 0.00 | 0.11 | +0.053 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g33 | std_dev | 1.65 ± 0.07 | 1.68 | 1.70 | +0.026 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g33 | skewness | 0.214 ± 0.111 | 0.169 | 0.233 | -0.0452 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g35 | mean_shift | -0.27 ± 0.80 | -0.24 | 0.49 | +0.029 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g35 | std_dev | 11.36 ± 0.49 | 11.38 | 11.76 | +0.023 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g35 | skewness | 0.184 ± 0.109 | 0.180 | 0.245 | -0.0036 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g36 | mean_shift | -0.67 ± 2.09 | -0.66 | 1.23 | +0.004 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g36 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.040 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g36 | skewness | 0.181 ± 0.109 | 0.180 | 0.243 | -0.0017 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g50 | mean_shift | -0.01 ± 0.02 | -0.02 | 0.00 | -0.017 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g50 | std_dev | 0.33 ± 0.01 | 0.35 | 0.33 | +0.019 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g50 | skewness | 0.050 ± 0.124 | 0.007 | 0.044 | -0.0435 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g53 | mean_shift | -0.03 ± 0.12 | 0.01 | 0.12 | +0.034 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g53 | std_dev | 1.65 ± 0.07 | 1.65 | 1.67 | +0.000 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g53 | skewness | 0.214 ± 0.112 | 0.176 | 0.243 | -0.0381 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g55 | mean_shift | -0.20 ± 0.80 | -0.20 | 0.51 | -0.002 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g55 | std_dev | 11.35 ± 0.49 | 11.48 | 11.88 | +0.126 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g55 | skewness | 0.185 ± 0.110 | 0.176 | 0.245 | -0.0092 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g56 | mean_shift | -0.69 ± 2.08 | -0.68 | 1.23 | +0.011 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g56 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.046 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g56 | skewness | 0.181 ± 0.109 | 0.180 | 0.244 | -0.0008 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g63 | mean_shift | 0.03 ± 0.12 | -0.01 | 0.09 | -0.040 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g63 | std_dev | 1.65 ± 0.07 | 1.65 | 1.67 | -0.004 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g63 | skewness | 0.205 ± 0.111 | 0.175 | 0.240 | -0.0300 | 0.400 | pass |
| clk_q_sce0 | slew | fall | g65 | mean_shift | -0.22 ± 0.80 | -0.21 | 0.51 | +0.007 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g65 | std_dev | 11.34 ± 0.49 | 11.51 | 11.90 | +0.166 | 1.00 | pass |
| clk_q_sce0 | slew | fall | g65 | skewness | 0.180 ± 0.109 | 0.174 | 0.244 | -0.0063 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u0 | mean_shift | -0.15 ± 0.50 | -0.14 | 0.31 | +0.001 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u0 | std_dev | 7.03 ± 0.30 | 7.04 | 7.26 | +0.009 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u0 | skewness | 0.187 ± 0.109 | 0.184 | 0.250 | -0.0028 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u1 | mean_shift | 0.01 ± 0.04 | 0.01 | 0.04 | +0.006 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u1 | std_dev | 0.54 ± 0.02 | 0.56 | 0.53 | +0.014 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u1 | skewness | 0.207 ± 0.126 | 0.051 | 0.103 | -0.1567 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u2 | mean_shift | 0.01 ± 0.08 | 0.01 | 0.10 | +0.001 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u2 | std_dev | 1.08 ± 0.05 | 1.11 | 1.11 | +0.030 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u2 | skewness | 0.223 ± 0.115 | 0.199 | 0.219 | -0.0240 | 0.400 | pass |
| clk_q_sce0 | slew | fall | u3 | mean_shift | -0.30 ± 1.29 | -0.40 | 0.78 | -0.100 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u3 | std_dev | 18.30 ± 0.79 | 18.37 | 19.00 | +0.077 | 1.00 | pass |
| clk_q_sce0 | slew | fall | u3 | skewness | 0.182 ± 0.109 | 0.180 | 0.245 | -0.0017 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g03 | mean_shift | 0.37 ± 0.59 | 0.28 | 0.59 | -0.089 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g03 | std_dev | 8.33 ± 0.50 | 8.25 | 8.46 | -0.081 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g03 | skewness | 0.385 ± 0.234 | 0.272 | 0.092 | -0.1129 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g05 | mean_shift | 1.52 ± 1.03 | 1.42 | 0.81 | -0.101 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g05 | std_dev | 14.50 ± 0.75 | 14.47 | 14.07 | -0.031 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g05 | skewness | 0.014 ± 0.186 | -0.050 | 0.061 | -0.0644 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g30 | mean_shift | -0.23 ± 0.74 | -0.26 | 0.48 | -0.035 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g30 | std_dev | 10.52 ± 0.58 | 10.40 | 10.46 | -0.120 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g30 | skewness | 0.304 ± 0.195 | 0.250 | 0.105 | -0.0545 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g33 | mean_shift | -0.03 ± 0.76 | -0.08 | 0.52 | -0.056 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g33 | std_dev | 10.72 ± 0.61 | 10.62 | 10.72 | -0.102 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g33 | skewness | 0.228 ± 0.218 | 0.170 | 0.086 | -0.0578 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g35 | mean_shift | 1.16 ± 1.12 | 1.05 | 0.74 | -0.111 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g35 | std_dev | 15.84 ± 0.84 | 15.79 | 15.55 | -0.043 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g35 | skewness | -0.002 ± 0.203 | -0.052 | 0.048 | -0.0496 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g36 | mean_shift | 3.32 ± 2.29 | 3.18 | 1.14 | -0.135 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g36 | std_dev | 32.40 ± 1.53 | 32.34 | 30.83 | -0.057 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g36 | skewness | -0.050 ± 0.152 | -0.089 | 0.083 | -0.0390 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g50 | mean_shift | -2.51 ± 2.58 | -2.48 | 0.71 | +0.031 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g50 | std_dev | 36.53 ± 1.72 | 36.53 | 36.41 | +0.007 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g50 | skewness | 0.056 ± 0.142 | 0.056 | 0.071 | -0.0001 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g53 | mean_shift | -2.33 ± 2.58 | -2.30 | 0.75 | +0.029 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g53 | std_dev | 36.48 ± 1.74 | 36.50 | 36.49 | +0.013 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g53 | skewness | 0.018 ± 0.146 | 0.016 | 0.066 | -0.0027 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g55 | mean_shift | -1.10 ± 2.66 | -1.17 | 0.96 | -0.070 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g55 | std_dev | 37.65 ± 1.93 | 37.69 | 38.20 | +0.038 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g55 | skewness | -0.165 ± 0.180 | -0.174 | 0.041 | -0.0084 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g56 | mean_shift | 1.08 ± 3.26 | 0.99 | 1.38 | -0.083 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g56 | std_dev | 46.10 ± 2.42 | 46.08 | 46.56 | -0.014 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g56 | skewness | -0.196 ± 0.196 | -0.206 | 0.030 | -0.0095 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g63 | mean_shift | -5.07 ± 5.46 | -5.11 | 1.58 | -0.043 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g63 | std_dev | 77.27 ± 3.63 | 77.47 | 77.67 | +0.199 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g63 | skewness | 0.042 ± 0.144 | 0.032 | 0.084 | -0.0102 | 0.400 | pass |
| clk_q_sce1 | delay | rise | g65 | mean_shift | -3.86 ± 5.47 | -3.97 | 1.81 | -0.113 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g65 | std_dev | 77.32 ± 3.74 | 77.54 | 78.51 | +0.213 | 1.00 | pass |
| clk_q_sce1 | delay | rise | g65 | skewness | -0.073 ± 0.153 | -0.084 | 0.076 | -0.0103 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u0 | mean_shift | 0.99 ± 0.79 | 0.90 | 0.71 | -0.093 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u0 | std_dev | 11.14 ± 0.62 | 11.11 | 11.03 | -0.031 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u0 | skewness | 0.110 ± 0.217 | 0.024 | 0.048 | -0.0859 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u1 | mean_shift | 0.02 ± 0.67 | -0.07 | 0.53 | -0.095 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u1 | std_dev | 9.44 ± 0.54 | 9.34 | 9.47 | -0.098 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u1 | skewness | 0.374 ± 0.209 | 0.285 | 0.115 | -0.0893 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u2 | mean_shift | -1.55 ± 1.79 | -1.57 | 0.52 | -0.016 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u2 | std_dev | 25.35 ± 1.22 | 25.32 | 25.25 | -0.026 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u2 | skewness | 0.043 ± 0.150 | 0.037 | 0.057 | -0.0065 | 0.400 | pass |
| clk_q_sce1 | delay | rise | u3 | mean_shift | -1.54 ± 3.89 | -1.50 | 1.46 | +0.046 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u3 | std_dev | 55.07 ± 2.81 | 55.15 | 56.17 | +0.082 | 1.00 | pass |
| clk_q_sce1 | delay | rise | u3 | skewness | -0.196 ± 0.178 | -0.202 | 0.051 | -0.0058 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g03 | mean_shift | -0.90 ± 0.52 | -0.93 | 0.44 | -0.031 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g03 | std_dev | 7.31 ± 0.33 | 7.29 | 6.93 | -0.017 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g03 | skewness | 0.192 ± 0.132 | 0.161 | 0.138 | -0.0305 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g05 | mean_shift | -1.04 ± 0.87 | -1.11 | 0.73 | -0.063 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g05 | std_dev | 12.29 ± 0.56 | 12.33 | 11.98 | +0.037 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g05 | skewness | 0.220 ± 0.134 | 0.217 | 0.177 | -0.0029 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g30 | mean_shift | -1.22 ± 0.68 | -1.20 | 0.40 | +0.027 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g30 | std_dev | 9.65 ± 0.43 | 9.61 | 9.26 | -0.042 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g30 | skewness | 0.110 ± 0.140 | 0.111 | 0.113 | +0.0002 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g33 | mean_shift | -1.29 ± 0.71 | -1.26 | 0.40 | +0.025 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g33 | std_dev | 9.98 ± 0.44 | 9.93 | 9.52 | -0.049 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g33 | skewness | 0.102 ± 0.134 | 0.102 | 0.111 | +0.0008 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g35 | mean_shift | -1.39 ± 1.00 | -1.43 | 0.69 | -0.035 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g35 | std_dev | 14.14 ± 0.62 | 14.14 | 13.63 | +0.000 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g35 | skewness | 0.160 ± 0.132 | 0.161 | 0.138 | +0.0012 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g36 | mean_shift | -1.70 ± 1.84 | -1.69 | 1.29 | +0.004 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g36 | std_dev | 26.05 ± 1.17 | 26.10 | 25.97 | +0.052 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g36 | skewness | 0.216 ± 0.120 | 0.213 | 0.201 | -0.0031 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g50 | mean_shift | -3.46 ± 2.55 | -3.39 | 0.70 | +0.070 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g50 | std_dev | 36.06 ± 1.65 | 36.09 | 35.85 | +0.023 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g50 | skewness | 0.019 ± 0.144 | 0.025 | 0.070 | +0.0056 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g53 | mean_shift | -3.53 ± 2.56 | -3.46 | 0.69 | +0.068 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g53 | std_dev | 36.19 ± 1.64 | 36.21 | 35.91 | +0.013 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g53 | skewness | 0.019 ± 0.142 | 0.025 | 0.071 | +0.0062 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g55 | mean_shift | -3.63 ± 2.68 | -3.61 | 1.01 | +0.027 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g55 | std_dev | 37.88 ± 1.64 | 37.78 | 37.07 | -0.101 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g55 | skewness | 0.018 ± 0.129 | 0.025 | 0.069 | +0.0073 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g56 | mean_shift | -3.93 ± 3.13 | -3.79 | 1.69 | +0.141 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g56 | std_dev | 44.32 ± 1.88 | 44.28 | 43.21 | -0.038 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g56 | skewness | 0.062 ± 0.119 | 0.066 | 0.082 | +0.0039 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g63 | mean_shift | -6.29 ± 5.42 | -6.27 | 1.60 | +0.016 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g63 | std_dev | 76.66 ± 3.52 | 76.83 | 76.87 | +0.165 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g63 | skewness | 0.044 ± 0.145 | 0.041 | 0.092 | -0.0036 | 0.400 | pass |
| clk_q_sce1 | delay | fall | g65 | mean_shift | -6.28 ± 5.49 | -6.39 | 1.92 | -0.111 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g65 | std_dev | 77.69 ± 3.49 | 77.86 | 77.47 | +0.165 | 1.00 | pass |
| clk_q_sce1 | delay | fall | g65 | skewness | 0.039 ± 0.139 | 0.037 | 0.091 | -0.0019 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u0 | mean_shift | -0.99 ± 0.69 | -1.05 | 0.59 | -0.061 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u0 | std_dev | 9.78 ± 0.44 | 9.80 | 9.38 | +0.022 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u0 | skewness | 0.199 ± 0.138 | 0.191 | 0.152 | -0.0075 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u1 | mean_shift | -1.03 ± 0.60 | -1.07 | 0.41 | -0.032 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u1 | std_dev | 8.45 ± 0.38 | 8.42 | 8.08 | -0.026 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u1 | skewness | 0.172 ± 0.137 | 0.140 | 0.136 | -0.0321 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u2 | mean_shift | -2.67 ± 1.77 | -2.65 | 0.44 | +0.019 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u2 | std_dev | 24.98 ± 1.12 | 24.96 | 24.61 | -0.016 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u2 | skewness | 0.015 ± 0.142 | 0.017 | 0.057 | +0.0023 | 0.400 | pass |
| clk_q_sce1 | delay | fall | u3 | mean_shift | -4.79 ± 3.93 | -4.81 | 1.63 | -0.021 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u3 | std_dev | 55.52 ± 2.41 | 55.60 | 54.76 | +0.080 | 1.00 | pass |
| clk_q_sce1 | delay | fall | u3 | skewness | 0.027 ± 0.129 | 0.032 | 0.080 | +0.0054 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g03 | mean_shift | 0.30 ± 0.18 | 0.31 | 0.07 | +0.003 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g03 | std_dev | 2.58 ± 0.12 | 2.58 | 2.41 | -0.000 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g03 | skewness | -0.124 ± 0.148 | -0.130 | 0.140 | -0.0063 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g05 | mean_shift | 1.85 ± 1.13 | 1.85 | 0.36 | -0.001 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g05 | std_dev | 16.03 ± 0.74 | 16.02 | 14.94 | -0.008 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g05 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0048 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g30 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | +0.002 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g30 | std_dev | 0.40 ± 0.02 | 0.40 | 0.38 | -0.002 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g30 | skewness | -0.058 ± 0.166 | -0.043 | 0.149 | +0.0149 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g33 | mean_shift | 0.33 ± 0.18 | 0.31 | 0.07 | -0.015 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g33 | std_dev | 2.58 ± 0.12 | 2.57 | 2.40 | -0.008 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g33 | skewness | -0.125 ± 0.147 | -0.128 | 0.140 | -0.0035 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g35 | mean_shift | 1.86 ± 1.13 | 1.85 | 0.36 | -0.012 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g35 | std_dev | 16.02 ± 0.74 | 16.01 | 14.94 | -0.011 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g35 | skewness | -0.123 ± 0.146 | -0.127 | 0.138 | -0.0041 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g36 | mean_shift | 4.79 ± 2.94 | 4.78 | 0.92 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g36 | std_dev | 41.53 ± 1.91 | 41.50 | 38.71 | -0.031 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g36 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0047 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g50 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.03 | -0.002 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g50 | std_dev | 0.40 ± 0.02 | 0.39 | 0.37 | -0.011 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g50 | skewness | -0.059 ± 0.167 | -0.063 | 0.134 | -0.0036 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g53 | mean_shift | 0.32 ± 0.18 | 0.31 | 0.07 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g53 | std_dev | 2.58 ± 0.12 | 2.59 | 2.42 | +0.012 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g53 | skewness | -0.122 ± 0.148 | -0.138 | 0.133 | -0.0161 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g55 | mean_shift | 1.85 ± 1.13 | 1.87 | 0.38 | +0.026 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g55 | std_dev | 16.03 ± 0.74 | 16.02 | 14.93 | -0.008 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g55 | skewness | -0.123 ± 0.146 | -0.130 | 0.137 | -0.0075 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g56 | mean_shift | 4.80 ± 2.94 | 4.78 | 0.92 | -0.017 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g56 | std_dev | 41.53 ± 1.91 | 41.50 | 38.71 | -0.025 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g56 | skewness | -0.123 ± 0.146 | -0.127 | 0.137 | -0.0043 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g63 | mean_shift | 0.30 ± 0.18 | 0.31 | 0.07 | +0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g63 | std_dev | 2.58 ± 0.12 | 2.55 | 2.38 | -0.032 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g63 | skewness | -0.124 ± 0.147 | -0.136 | 0.131 | -0.0118 | 0.400 | pass |
| clk_q_sce1 | slew | rise | g65 | mean_shift | 1.80 ± 1.13 | 1.82 | 0.34 | +0.024 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g65 | std_dev | 16.03 ± 0.74 | 15.99 | 14.92 | -0.033 | 1.00 | pass |
| clk_q_sce1 | slew | rise | g65 | skewness | -0.122 ± 0.146 | -0.128 | 0.134 | -0.0054 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u0 | mean_shift | 1.15 ± 0.71 | 1.15 | 0.22 | +0.002 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u0 | std_dev | 10.01 ± 0.46 | 10.01 | 9.33 | -0.004 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u0 | skewness | -0.123 ± 0.146 | -0.127 | 0.138 | -0.0048 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u1 | mean_shift | 0.10 ± 0.06 | 0.11 | 0.04 | +0.007 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u1 | std_dev | 0.78 ± 0.04 | 0.77 | 0.71 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u1 | skewness | -0.127 ± 0.164 | -0.129 | 0.150 | -0.0015 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u2 | mean_shift | 0.23 ± 0.12 | 0.21 | 0.05 | -0.019 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u2 | std_dev | 1.69 ± 0.08 | 1.68 | 1.56 | -0.007 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u2 | skewness | -0.128 ± 0.150 | -0.142 | 0.133 | -0.0131 | 0.400 | pass |
| clk_q_sce1 | slew | rise | u3 | mean_shift | 2.95 ± 1.82 | 2.97 | 0.57 | +0.018 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u3 | std_dev | 25.76 ± 1.19 | 25.74 | 24.01 | -0.016 | 1.00 | pass |
| clk_q_sce1 | slew | rise | u3 | skewness | -0.122 ± 0.146 | -0.127 | 0.137 | -0.0047 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g03 | mean_shift | -0.05 ± 0.12 | -0.07 | 0.04 | -0.021 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g03 | std_dev | 1.66 ± 0.07 | 1.68 | 1.70 | +0.014 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g03 | skewness | 0.214 ± 0.112 | 0.196 | 0.266 | -0.0174 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g05 | mean_shift | -0.25 ± 0.80 | -0.25 | 0.48 | -0.003 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g05 | std_dev | 11.36 ± 0.49 | 11.38 | 11.76 | +0.018 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g05 | skewness | 0.183 ± 0.109 | 0.180 | 0.245 | -0.0035 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g30 | mean_shift | -0.10 ± 0.02 | -0.11 | -0.09 | -0.006 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g30 | std_dev | 0.34 ± 0.02 | 0.36 | 0.34 | +0.023 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g30 | skewness | 0.104 ± 0.130 | 0.012 | 0.097 | -0.0919 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g33 | mean_shift | -0.09 ± 0.12 | -0.07 | 0.04 | +0.025 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g33 | std_dev | 1.65 ± 0.07 | 1.70 | 1.72 | +0.045 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g33 | skewness | 0.217 ± 0.111 | 0.182 | 0.262 | -0.0348 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g35 | mean_shift | -0.27 ± 0.80 | -0.25 | 0.48 | +0.022 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g35 | std_dev | 11.36 ± 0.49 | 11.39 | 11.77 | +0.033 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g35 | skewness | 0.184 ± 0.109 | 0.179 | 0.244 | -0.0047 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g36 | mean_shift | -0.66 ± 2.09 | -0.66 | 1.24 | +0.001 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g36 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.039 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g36 | skewness | 0.181 ± 0.109 | 0.180 | 0.243 | -0.0019 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g50 | mean_shift | -0.09 ± 0.02 | -0.10 | -0.08 | -0.010 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g50 | std_dev | 0.34 ± 0.01 | 0.37 | 0.35 | +0.033 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g50 | skewness | 0.095 ± 0.131 | -0.037 | 0.056 | -0.1316 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g53 | mean_shift | -0.07 ± 0.12 | -0.05 | 0.06 | +0.022 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g53 | std_dev | 1.65 ± 0.07 | 1.67 | 1.69 | +0.020 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g53 | skewness | 0.217 ± 0.111 | 0.182 | 0.264 | -0.0344 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g55 | mean_shift | -0.19 ± 0.80 | -0.21 | 0.50 | -0.020 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g55 | std_dev | 11.35 ± 0.49 | 11.48 | 11.87 | +0.124 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g55 | skewness | 0.185 ± 0.110 | 0.175 | 0.245 | -0.0100 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g56 | mean_shift | -0.69 ± 2.08 | -0.68 | 1.23 | +0.012 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g56 | std_dev | 29.49 ± 1.27 | 29.53 | 30.52 | +0.046 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g56 | skewness | 0.181 ± 0.109 | 0.180 | 0.244 | -0.0008 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g63 | mean_shift | -0.00 ± 0.12 | -0.06 | 0.04 | -0.058 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g63 | std_dev | 1.65 ± 0.07 | 1.65 | 1.68 | -0.000 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g63 | skewness | 0.207 ± 0.111 | 0.183 | 0.257 | -0.0243 | 0.400 | pass |
| clk_q_sce1 | slew | fall | g65 | mean_shift | -0.21 ± 0.80 | -0.22 | 0.49 | -0.006 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g65 | std_dev | 11.34 ± 0.49 | 11.51 | 11.90 | +0.166 | 1.00 | pass |
| clk_q_sce1 | slew | fall | g65 | skewness | 0.180 ± 0.109 | 0.173 | 0.244 | -0.0074 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u0 | mean_shift | -0.15 ± 0.50 | -0.16 | 0.30 | -0.005 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u0 | std_dev | 7.03 ± 0.30 | 7.04 | 7.26 | +0.012 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u0 | skewness | 0.187 ± 0.109 | 0.183 | 0.248 | -0.0044 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u1 | mean_shift | -0.08 ± 0.04 | -0.08 | -0.05 | -0.002 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u1 | std_dev | 0.54 ± 0.02 | 0.56 | 0.53 | +0.016 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u1 | skewness | 0.234 ± 0.126 | 0.148 | 0.189 | -0.0856 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u2 | mean_shift | -0.03 ± 0.08 | -0.05 | 0.03 | -0.023 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u2 | std_dev | 1.08 ± 0.05 | 1.12 | 1.12 | +0.040 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u2 | skewness | 0.227 ± 0.114 | 0.218 | 0.265 | -0.0085 | 0.400 | pass |
| clk_q_sce1 | slew | fall | u3 | mean_shift | -0.30 ± 1.29 | -0.40 | 0.78 | -0.102 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u3 | std_dev | 18.30 ± 0.79 | 18.38 | 19.00 | +0.082 | 1.00 | pass |
| clk_q_sce1 | slew | fall | u3 | skewness | 0.182 ± 0.109 | 0.180 | 0.244 | -0.0019 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 1272 of 1272 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_q_sce0 | delay | fall | g00 | skewness | 0.168 | 0.157 | -0.0112 | 0.100 | pass |
| clk_q_sce0 | delay | rise | g56 | skewness | 0.056 | 0.030 | -0.0259 | 0.100 | pass |
| clk_q_sce0 | slew | fall | g40 | skewness | 0.073 | 0.041 | -0.0321 | 0.100 | pass |
| clk_q_sce0 | slew | rise | g61 | skewness | 0.123 | 0.129 | +0.0056 | 0.100 | pass |
| clk_q_sce1 | delay | fall | g00 | skewness | 0.164 | 0.154 | -0.0105 | 0.100 | pass |
| clk_q_sce1 | delay | rise | g56 | skewness | 0.056 | 0.030 | -0.0258 | 0.100 | pass |
| clk_q_sce1 | slew | fall | u1 | skewness | 0.202 | 0.189 | -0.0129 | 0.100 | pass |
| clk_q_sce1 | slew | rise | g61 | skewness | 0.124 | 0.130 | +0.0055 | 0.100 | pass |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.002037 | 0.002037 |
| D | 0.001798 | 0.001770 |
| SCD | 0.001689 | 0.001677 |
| SCE | 0.003739 | 0.003774 |
