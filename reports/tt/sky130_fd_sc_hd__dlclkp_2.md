# sky130_fd_sc_hd__dlclkp_2 at tt: clock to output moments

From 200 reference samples in `data/tt/reference/sky130_fd_sc_hd__dlclkp_2.csv.gz` (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for the mean shift, and for the others the bootstrap's (2000 resamples, numpy seed 70001).

## Side states

- single state: the clock pulses, GATE high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_gclk | delay | rise | g00 | 0.01 | 0.0005 | 108.72 | 109.89 | 1.17 ± 0.39 | 5.57 ± 0.27 | 0.008 ± 0.142 | 5.16 ± 0.47 | 5.98 ± 0.45 |
| clk_gclk | delay | rise | g03 | 0.01 | 0.0121599 | 165.26 | 166.59 | 1.32 ± 0.44 | 6.27 ± 0.31 | 0.015 ± 0.141 | 5.78 ± 0.51 | 6.75 ± 0.52 |
| clk_gclk | delay | rise | g05 | 0.01 | 0.102071 | 501.12 | 502.59 | 1.47 ± 0.65 | 9.17 ± 0.44 | 0.044 ± 0.123 | 8.50 ± 0.69 | 9.83 ± 0.66 |
| clk_gclk | delay | rise | g06 | 0.01 | 0.295725 | 1214.28 | 1215.92 | 1.64 ± 1.42 | 20.15 ± 1.03 | 0.104 ± 0.140 | 18.67 ± 1.65 | 21.63 ± 1.71 |
| clk_gclk | delay | rise | g30 | 0.122474 | 0.0005 | 140.34 | 141.42 | 1.07 ± 0.58 | 8.16 ± 0.42 | 0.048 ± 0.177 | 7.63 ± 0.74 | 8.69 ± 0.86 |
| clk_gclk | delay | rise | g33 | 0.122474 | 0.0121599 | 196.77 | 198.00 | 1.24 ± 0.63 | 8.84 ± 0.46 | 0.054 ± 0.175 | 8.22 ± 0.79 | 9.47 ± 0.93 |
| clk_gclk | delay | rise | g35 | 0.122474 | 0.102071 | 532.67 | 534.04 | 1.37 ± 0.79 | 11.20 ± 0.51 | 0.005 ± 0.132 | 10.71 ± 0.81 | 11.68 ± 0.85 |
| clk_gclk | delay | rise | g36 | 0.122474 | 0.295725 | 1245.92 | 1247.47 | 1.55 ± 1.50 | 21.19 ± 1.03 | 0.059 ± 0.144 | 20.12 ± 1.73 | 22.26 ± 1.76 |
| clk_gclk | delay | rise | g50 | 0.650743 | 0.0005 | 233.45 | 235.14 | 1.69 ± 2.34 | 33.06 ± 1.62 | 0.090 ± 0.152 | 31.17 ± 2.75 | 34.96 ± 2.90 |
| clk_gclk | delay | rise | g53 | 0.650743 | 0.0121599 | 296.60 | 298.41 | 1.81 ± 2.36 | 33.41 ± 1.64 | 0.089 ± 0.153 | 31.49 ± 2.80 | 35.33 ± 2.93 |
| clk_gclk | delay | rise | g55 | 0.650743 | 0.102071 | 634.70 | 636.63 | 1.93 ± 2.41 | 34.08 ± 1.63 | 0.044 ± 0.152 | 32.78 ± 2.90 | 35.39 ± 2.83 |
| clk_gclk | delay | rise | g56 | 0.650743 | 0.295725 | 1348.16 | 1350.25 | 2.09 ± 2.72 | 38.51 ± 1.71 | -0.029 ± 0.138 | 38.31 ± 2.99 | 38.72 ± 2.75 |
| clk_gclk | delay | rise | g60 | 1.5 | 0.0005 | 291.08 | 295.02 | 3.94 ± 5.02 | 71.00 ± 3.47 | 0.129 ± 0.150 | 65.62 ± 5.72 | 76.40 ± 6.29 |
| clk_gclk | delay | rise | g63 | 1.5 | 0.0121599 | 366.87 | 370.77 | 3.90 ± 5.07 | 71.68 ± 3.50 | 0.128 ± 0.150 | 66.31 ± 5.80 | 77.08 ± 6.32 |
| clk_gclk | delay | rise | g65 | 1.5 | 0.102071 | 707.61 | 711.63 | 4.02 ± 5.11 | 72.22 ± 3.49 | 0.109 ± 0.151 | 67.39 ± 5.93 | 77.08 ± 6.25 |
| clk_gclk | delay | rise | g66 | 1.5 | 0.295725 | 1421.68 | 1425.88 | 4.20 ± 5.25 | 74.21 ± 3.46 | 0.057 ± 0.148 | 70.94 ± 6.09 | 77.50 ± 5.98 |
| clk_gclk | delay | fall | g00 | 0.01 | 0.0005 | 117.97 | 118.03 | 0.05 ± 0.24 | 3.36 ± 0.15 | -0.104 ± 0.134 | 3.50 ± 0.27 | 3.23 ± 0.23 |
| clk_gclk | delay | fall | g03 | 0.01 | 0.0121599 | 156.44 | 156.57 | 0.13 ± 0.28 | 3.99 ± 0.18 | -0.107 ± 0.136 | 4.13 ± 0.32 | 3.84 ± 0.28 |
| clk_gclk | delay | fall | g05 | 0.01 | 0.102071 | 313.97 | 314.20 | 0.23 ± 0.54 | 7.66 ± 0.36 | 0.055 ± 0.143 | 7.40 ± 0.60 | 7.93 ± 0.64 |
| clk_gclk | delay | fall | g06 | 0.01 | 0.295725 | 623.77 | 624.10 | 0.33 ± 1.21 | 17.12 ± 0.80 | 0.173 ± 0.140 | 15.70 ± 1.24 | 18.55 ± 1.46 |
| clk_gclk | delay | fall | g30 | 0.122474 | 0.0005 | 168.04 | 168.14 | 0.10 ± 0.27 | 3.76 ± 0.17 | -0.099 ± 0.133 | 3.90 ± 0.29 | 3.63 ± 0.26 |
| clk_gclk | delay | fall | g33 | 0.122474 | 0.0121599 | 206.40 | 206.58 | 0.17 ± 0.31 | 4.38 ± 0.19 | -0.105 ± 0.135 | 4.53 ± 0.34 | 4.23 ± 0.30 |
| clk_gclk | delay | fall | g35 | 0.122474 | 0.102071 | 364.10 | 364.39 | 0.28 ± 0.56 | 7.92 ± 0.37 | 0.039 ± 0.145 | 7.69 ± 0.63 | 8.15 ± 0.66 |
| clk_gclk | delay | fall | g36 | 0.122474 | 0.295725 | 674.32 | 674.70 | 0.39 ± 1.22 | 17.27 ± 0.81 | 0.173 ± 0.140 | 15.82 ± 1.25 | 18.73 ± 1.49 |
| clk_gclk | delay | fall | g50 | 0.650743 | 0.0005 | 373.63 | 374.12 | 0.49 ± 0.66 | 9.35 ± 0.41 | -0.170 ± 0.130 | 9.89 ± 0.71 | 8.81 ± 0.61 |
| clk_gclk | delay | fall | g53 | 0.650743 | 0.0121599 | 421.40 | 421.96 | 0.56 ± 0.67 | 9.45 ± 0.41 | -0.165 ± 0.129 | 9.96 ± 0.72 | 8.94 ± 0.61 |
| clk_gclk | delay | fall | g55 | 0.650743 | 0.102071 | 585.83 | 586.49 | 0.67 ± 0.82 | 11.57 ± 0.52 | -0.195 ± 0.133 | 12.36 ± 0.97 | 10.80 ± 0.73 |
| clk_gclk | delay | fall | g56 | 0.650743 | 0.295725 | 896.89 | 897.68 | 0.79 ± 1.38 | 19.55 ± 0.91 | 0.037 ± 0.137 | 18.97 ± 1.52 | 20.14 ± 1.52 |
| clk_gclk | delay | fall | g60 | 1.5 | 0.0005 | 584.44 | 586.29 | 1.85 ± 1.44 | 20.31 ± 0.86 | -0.117 ± 0.122 | 20.76 ± 1.39 | 19.87 ± 1.30 |
| clk_gclk | delay | fall | g63 | 1.5 | 0.0121599 | 648.03 | 649.87 | 1.83 ± 1.43 | 20.28 ± 0.86 | -0.127 ± 0.122 | 20.82 ± 1.42 | 19.76 ± 1.29 |
| clk_gclk | delay | fall | g65 | 1.5 | 0.102071 | 829.96 | 831.91 | 1.95 ± 1.50 | 21.22 ± 0.91 | -0.209 ± 0.121 | 22.55 ± 1.59 | 19.92 ± 1.23 |
| clk_gclk | delay | fall | g66 | 1.5 | 0.295725 | 1142.44 | 1144.52 | 2.09 ± 1.89 | 26.72 ± 1.18 | -0.211 ± 0.125 | 28.55 ± 2.16 | 24.92 ± 1.55 |
| clk_gclk | slew | rise | g00 | 0.01 | 0.0005 | 26.40 | 26.59 | 0.18 ± 0.05 | 0.76 ± 0.04 | -0.015 ± 0.149 | 0.70 ± 0.07 | 0.81 ± 0.06 |
| clk_gclk | slew | rise | g03 | 0.01 | 0.0121599 | 84.45 | 84.64 | 0.18 ± 0.09 | 1.30 ± 0.06 | 0.064 ± 0.132 | 1.20 ± 0.10 | 1.40 ± 0.10 |
| clk_gclk | slew | rise | g05 | 0.01 | 0.102071 | 550.19 | 550.36 | 0.17 ± 0.65 | 9.16 ± 0.48 | 0.115 ± 0.158 | 8.63 ± 0.81 | 9.69 ± 0.85 |
| clk_gclk | slew | rise | g06 | 0.01 | 0.295725 | 1565.69 | 1566.11 | 0.42 ± 1.86 | 26.24 ± 1.37 | 0.115 ± 0.158 | 24.76 ± 2.33 | 27.72 ± 2.44 |
| clk_gclk | slew | rise | g30 | 0.122474 | 0.0005 | 26.47 | 26.67 | 0.20 ± 0.05 | 0.72 ± 0.04 | 0.075 ± 0.141 | 0.63 ± 0.06 | 0.81 ± 0.06 |
| clk_gclk | slew | rise | g33 | 0.122474 | 0.0121599 | 84.56 | 84.75 | 0.19 ± 0.09 | 1.29 ± 0.06 | 0.065 ± 0.133 | 1.19 ± 0.10 | 1.39 ± 0.10 |
| clk_gclk | slew | rise | g35 | 0.122474 | 0.102071 | 550.20 | 550.39 | 0.19 ± 0.65 | 9.16 ± 0.48 | 0.115 ± 0.158 | 8.63 ± 0.81 | 9.69 ± 0.85 |
| clk_gclk | slew | rise | g36 | 0.122474 | 0.295725 | 1565.68 | 1566.11 | 0.43 ± 1.86 | 26.24 ± 1.37 | 0.115 ± 0.158 | 24.76 ± 2.33 | 27.72 ± 2.44 |
| clk_gclk | slew | rise | g50 | 0.650743 | 0.0005 | 36.15 | 36.18 | 0.03 ± 0.02 | 0.29 ± 0.01 | -0.116 ± 0.191 | 0.29 ± 0.03 | 0.28 ± 0.03 |
| clk_gclk | slew | rise | g53 | 0.650743 | 0.0121599 | 91.34 | 91.50 | 0.16 ± 0.08 | 1.10 ± 0.05 | 0.110 ± 0.138 | 0.99 ± 0.09 | 1.21 ± 0.09 |
| clk_gclk | slew | rise | g55 | 0.650743 | 0.102071 | 551.27 | 551.41 | 0.13 ± 0.65 | 9.14 ± 0.48 | 0.118 ± 0.157 | 8.62 ± 0.80 | 9.66 ± 0.85 |
| clk_gclk | slew | rise | g56 | 0.650743 | 0.295725 | 1565.71 | 1566.15 | 0.44 ± 1.86 | 26.24 ± 1.37 | 0.115 ± 0.158 | 24.76 ± 2.33 | 27.73 ± 2.44 |
| clk_gclk | slew | rise | g60 | 1.5 | 0.0005 | 50.82 | 50.73 | -0.09 ± 0.06 | 0.84 ± 0.04 | -0.084 ± 0.155 | 0.90 ± 0.08 | 0.78 ± 0.06 |
| clk_gclk | slew | rise | g63 | 1.5 | 0.0121599 | 103.96 | 104.03 | 0.07 ± 0.08 | 1.07 ± 0.05 | -0.117 ± 0.138 | 1.10 ± 0.08 | 1.03 ± 0.08 |
| clk_gclk | slew | rise | g65 | 1.5 | 0.102071 | 552.77 | 553.00 | 0.23 ± 0.65 | 9.12 ± 0.48 | 0.116 ± 0.158 | 8.58 ± 0.81 | 9.67 ± 0.85 |
| clk_gclk | slew | rise | g66 | 1.5 | 0.295725 | 1566.87 | 1567.29 | 0.42 ± 1.85 | 26.23 ± 1.37 | 0.115 ± 0.158 | 24.75 ± 2.32 | 27.72 ± 2.43 |
| clk_gclk | slew | fall | g00 | 0.01 | 0.0005 | 22.81 | 22.87 | 0.06 ± 0.03 | 0.49 ± 0.02 | 0.150 ± 0.121 | 0.43 ± 0.03 | 0.54 ± 0.03 |
| clk_gclk | slew | fall | g03 | 0.01 | 0.0121599 | 49.40 | 49.49 | 0.09 ± 0.07 | 0.94 ± 0.04 | 0.023 ± 0.147 | 0.90 ± 0.07 | 0.98 ± 0.08 |
| clk_gclk | slew | fall | g05 | 0.01 | 0.102071 | 228.40 | 228.52 | 0.12 ± 0.50 | 7.02 ± 0.32 | 0.207 ± 0.138 | 6.34 ± 0.49 | 7.71 ± 0.59 |
| clk_gclk | slew | fall | g06 | 0.01 | 0.295725 | 634.43 | 634.70 | 0.27 ± 1.45 | 20.45 ± 0.94 | 0.194 ± 0.138 | 18.61 ± 1.43 | 22.31 ± 1.72 |
| clk_gclk | slew | fall | g30 | 0.122474 | 0.0005 | 22.81 | 22.87 | 0.06 ± 0.03 | 0.48 ± 0.02 | 0.150 ± 0.121 | 0.43 ± 0.03 | 0.54 ± 0.03 |
| clk_gclk | slew | fall | g33 | 0.122474 | 0.0121599 | 49.59 | 49.66 | 0.07 ± 0.07 | 0.93 ± 0.04 | 0.016 ± 0.146 | 0.90 ± 0.07 | 0.97 ± 0.08 |
| clk_gclk | slew | fall | g35 | 0.122474 | 0.102071 | 228.45 | 228.61 | 0.16 ± 0.50 | 7.02 ± 0.32 | 0.208 ± 0.138 | 6.32 ± 0.49 | 7.72 ± 0.59 |
| clk_gclk | slew | fall | g36 | 0.122474 | 0.295725 | 634.46 | 634.73 | 0.27 ± 1.45 | 20.45 ± 0.94 | 0.194 ± 0.138 | 18.61 ± 1.43 | 22.31 ± 1.72 |
| clk_gclk | slew | fall | g50 | 0.650743 | 0.0005 | 35.51 | 35.53 | 0.02 ± 0.03 | 0.44 ± 0.02 | -0.047 ± 0.125 | 0.44 ± 0.03 | 0.44 ± 0.03 |
| clk_gclk | slew | fall | g53 | 0.650743 | 0.0121599 | 61.40 | 61.49 | 0.09 ± 0.02 | 0.31 ± 0.02 | -0.022 ± 0.208 | 0.28 ± 0.03 | 0.33 ± 0.04 |
| clk_gclk | slew | fall | g55 | 0.650743 | 0.102071 | 231.95 | 232.01 | 0.06 ± 0.48 | 6.75 ± 0.31 | 0.216 ± 0.139 | 6.09 ± 0.47 | 7.42 ± 0.58 |
| clk_gclk | slew | fall | g56 | 0.650743 | 0.295725 | 634.73 | 635.02 | 0.29 ± 1.44 | 20.42 ± 0.94 | 0.194 ± 0.138 | 18.57 ± 1.43 | 22.29 ± 1.72 |
| clk_gclk | slew | fall | g60 | 1.5 | 0.0005 | 54.37 | 54.36 | -0.01 ± 0.08 | 1.07 ± 0.06 | -0.562 ± 0.148 | 1.34 ± 0.11 | 0.81 ± 0.07 |
| clk_gclk | slew | fall | g63 | 1.5 | 0.0121599 | 85.23 | 85.29 | 0.06 ± 0.09 | 1.26 ± 0.07 | -0.469 ± 0.149 | 1.50 ± 0.13 | 1.03 ± 0.09 |
| clk_gclk | slew | fall | g65 | 1.5 | 0.102071 | 243.17 | 243.18 | 0.00 ± 0.44 | 6.16 ± 0.29 | 0.259 ± 0.144 | 5.46 ± 0.44 | 6.88 ± 0.56 |
| clk_gclk | slew | fall | g66 | 1.5 | 0.295725 | 637.94 | 638.25 | 0.31 ± 1.43 | 20.29 ± 0.93 | 0.196 ± 0.138 | 18.43 ± 1.42 | 22.17 ± 1.71 |

## Off-grid check

Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.
The bound is 5% or 2 ps, whichever is larger.

| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|
| u0 | 0.0151824 | 0.0599665 | delay | rise | 347.38 | 346.94 | -0.44 | -0.13 | pass |
| u0 | 0.0151824 | 0.0599665 | delay | fall | 247.39 | 246.07 | -1.31 | -0.53 | pass |
| u0 | 0.0151824 | 0.0599665 | slew | rise | 329.78 | 330.36 | +0.59 | +0.18 | pass |
| u0 | 0.0151824 | 0.0599665 | slew | fall | 142.94 | 143.93 | +0.99 | +0.69 | pass |
| u1 | 0.0806684 | 0.0024658 | delay | rise | 141.21 | 140.79 | -0.42 | -0.30 | pass |
| u1 | 0.0806684 | 0.0024658 | delay | fall | 158.41 | 158.12 | -0.29 | -0.18 | pass |
| u1 | 0.0806684 | 0.0024658 | slew | rise | 36.94 | 36.83 | -0.11 | -0.29 | pass |
| u1 | 0.0806684 | 0.0024658 | slew | fall | 28.43 | 28.27 | -0.16 | -0.57 | pass |
| u2 | 0.428616 | 0.0071439 | delay | rise | 242.17 | 237.19 | -4.98 | -2.06 | pass |
| u2 | 0.428616 | 0.0071439 | delay | fall | 328.06 | 320.90 | -7.16 | -2.18 | pass |
| u2 | 0.428616 | 0.0071439 | slew | rise | 64.52 | 64.58 | +0.06 | +0.09 | pass |
| u2 | 0.428616 | 0.0071439 | slew | fall | 44.60 | 44.44 | -0.16 | -0.37 | pass |
| u3 | 0.987985 | 0.173738 | delay | rise | 935.52 | 927.78 | -7.74 | -0.83 | pass |
| u3 | 0.987985 | 0.173738 | delay | fall | 809.11 | 798.10 | -11.02 | -1.36 | pass |
| u3 | 0.987985 | 0.173738 | slew | rise | 927.07 | 927.24 | +0.17 | +0.02 | pass |
| u3 | 0.987985 | 0.173738 | slew | fall | 381.42 | 384.29 | +2.87 | +0.75 | pass |

## LVF between grid points

The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, whichever is larger. Skewness has no time bound and is shown without a result.

| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | delay | rise | std_dev | 7.55 ± 0.36 | 7.91 | +0.36 | +4.8 | pass |
| u0 | delay | rise | mean_shift | 1.42 ± 0.53 | 1.40 | -0.02 | -1.6 | pass |
| u0 | delay | rise | early_sigma | 7.02 ± 0.55 | 7.33 | +0.31 | +4.4 | pass |
| u0 | delay | rise | late_sigma | 8.08 ± 0.56 | 8.49 | +0.41 | +5.1 | pass |
| u0 | delay | rise | skewness | 0.017 ± 0.122 | 0.030 | | | |
| u0 | delay | fall | std_dev | 5.86 ± 0.27 | 5.96 | +0.10 | +1.6 | pass |
| u0 | delay | fall | mean_shift | 0.20 ± 0.41 | 0.18 | -0.01 | -7.1 | pass |
| u0 | delay | fall | early_sigma | 5.87 ± 0.48 | 5.88 | +0.02 | +0.3 | pass |
| u0 | delay | fall | late_sigma | 5.85 ± 0.46 | 6.03 | +0.17 | +3.0 | pass |
| u0 | delay | fall | skewness | -0.028 ± 0.144 | -0.021 | | | |
| u0 | slew | rise | std_dev | 5.42 ± 0.28 | 5.48 | +0.06 | +1.0 | pass |
| u0 | slew | rise | mean_shift | 0.14 ± 0.38 | 0.18 | +0.04 | +31.0 | pass |
| u0 | slew | rise | early_sigma | 5.10 ± 0.48 | 5.15 | +0.05 | +1.0 | pass |
| u0 | slew | rise | late_sigma | 5.75 ± 0.50 | 5.80 | +0.06 | +1.0 | pass |
| u0 | slew | rise | skewness | 0.116 ± 0.157 | 0.091 | | | |
| u0 | slew | fall | std_dev | 4.06 ± 0.19 | 4.18 | +0.12 | +2.9 | pass |
| u0 | slew | fall | mean_shift | 0.10 ± 0.29 | 0.11 | +0.01 | +8.5 | pass |
| u0 | slew | fall | early_sigma | 3.63 ± 0.28 | 3.79 | +0.16 | +4.4 | pass |
| u0 | slew | fall | late_sigma | 4.49 ± 0.35 | 4.56 | +0.08 | +1.7 | pass |
| u0 | slew | fall | skewness | 0.219 ± 0.137 | 0.121 | | | |
| u1 | delay | rise | std_dev | 7.15 ± 0.37 | 7.32 | +0.16 | +2.3 | pass |
| u1 | delay | rise | mean_shift | 1.17 ± 0.51 | 1.14 | -0.03 | -2.6 | pass |
| u1 | delay | rise | early_sigma | 6.63 ± 0.65 | 6.81 | +0.18 | +2.7 | pass |
| u1 | delay | rise | late_sigma | 7.67 ± 0.75 | 7.82 | +0.15 | +1.9 | pass |
| u1 | delay | rise | skewness | 0.040 ± 0.177 | 0.034 | | | |
| u1 | delay | fall | std_dev | 3.76 ± 0.17 | 3.72 | -0.04 | -1.1 | pass |
| u1 | delay | fall | mean_shift | 0.11 ± 0.27 | 0.10 | -0.01 | -11.1 | pass |
| u1 | delay | fall | early_sigma | 3.89 ± 0.29 | 3.86 | -0.03 | -0.8 | pass |
| u1 | delay | fall | late_sigma | 3.64 ± 0.26 | 3.58 | -0.05 | -1.4 | pass |
| u1 | delay | fall | skewness | -0.097 ± 0.134 | -0.102 | | | |
| u1 | slew | rise | std_dev | 0.83 ± 0.04 | 0.83 | -0.00 | -0.1 | pass |
| u1 | slew | rise | mean_shift | 0.20 ± 0.06 | 0.19 | -0.01 | -5.6 | pass |
| u1 | slew | rise | early_sigma | 0.77 ± 0.07 | 0.75 | -0.02 | -2.8 | pass |
| u1 | slew | rise | late_sigma | 0.89 ± 0.07 | 0.91 | +0.02 | +2.3 | pass |
| u1 | slew | rise | skewness | -0.020 ± 0.139 | 0.045 | | | |
| u1 | slew | fall | std_dev | 0.54 ± 0.02 | 0.56 | +0.02 | +4.0 | pass |
| u1 | slew | fall | mean_shift | 0.08 ± 0.04 | 0.06 | -0.02 | -21.7 | pass |
| u1 | slew | fall | early_sigma | 0.50 ± 0.03 | 0.51 | +0.01 | +1.8 | pass |
| u1 | slew | fall | late_sigma | 0.58 ± 0.04 | 0.61 | +0.03 | +5.9 | pass |
| u1 | slew | fall | skewness | 0.042 ± 0.120 | 0.128 | | | |
| u2 | delay | rise | std_dev | 22.70 ± 1.12 | 22.87 | +0.17 | +0.7 | pass |
| u2 | delay | rise | mean_shift | 1.38 ± 1.61 | 1.51 | +0.13 | +9.8 | pass |
| u2 | delay | rise | early_sigma | 21.50 ± 1.94 | 21.52 | +0.02 | +0.1 | pass |
| u2 | delay | rise | late_sigma | 23.91 ± 2.02 | 24.23 | +0.32 | +1.3 | pass |
| u2 | delay | rise | skewness | 0.074 ± 0.155 | 0.074 | | | |
| u2 | delay | fall | std_dev | 6.66 ± 0.29 | 7.18 | +0.52 | +7.9 | pass |
| u2 | delay | fall | mean_shift | 0.31 ± 0.47 | 0.37 | +0.06 | +17.6 | pass |
| u2 | delay | fall | early_sigma | 7.05 ± 0.52 | 7.54 | +0.50 | +7.1 | pass |
| u2 | delay | fall | late_sigma | 6.27 ± 0.43 | 6.82 | +0.55 | +8.8 | pass |
| u2 | delay | fall | skewness | -0.167 ± 0.130 | -0.140 | | | |
| u2 | slew | rise | std_dev | 0.79 ± 0.04 | 0.87 | +0.09 | +11.2 | pass |
| u2 | slew | rise | mean_shift | 0.19 ± 0.06 | 0.14 | -0.05 | -25.9 | pass |
| u2 | slew | rise | early_sigma | 0.70 ± 0.06 | 0.80 | +0.10 | +14.0 | pass |
| u2 | slew | rise | late_sigma | 0.87 ± 0.06 | 0.95 | +0.08 | +9.0 | pass |
| u2 | slew | rise | skewness | 0.059 ± 0.123 | 0.036 | | | |
| u2 | slew | fall | std_dev | 0.22 ± 0.01 | 0.52 | +0.30 | +138.1 | pass |
| u2 | slew | fall | mean_shift | 0.12 ± 0.02 | 0.06 | -0.05 | -44.5 | pass |
| u2 | slew | fall | early_sigma | 0.16 ± 0.02 | 0.50 | +0.33 | +207.4 | pass |
| u2 | slew | fall | late_sigma | 0.28 ± 0.02 | 0.55 | +0.27 | +97.6 | pass |
| u2 | slew | fall | skewness | 0.197 ± 0.146 | 0.012 | | | |
| u3 | delay | rise | std_dev | 50.33 ± 2.38 | 50.51 | +0.18 | +0.4 | pass |
| u3 | delay | rise | mean_shift | 2.77 ± 3.56 | 2.82 | +0.05 | +1.9 | pass |
| u3 | delay | rise | early_sigma | 48.29 ± 4.21 | 48.28 | -0.01 | -0.0 | pass |
| u3 | delay | rise | late_sigma | 52.37 ± 4.11 | 52.75 | +0.38 | +0.7 | pass |
| u3 | delay | rise | skewness | 0.050 ± 0.150 | 0.046 | | | |
| u3 | delay | fall | std_dev | 17.40 ± 0.78 | 17.99 | +0.60 | +3.4 | pass |
| u3 | delay | fall | mean_shift | 1.18 ± 1.23 | 1.22 | +0.04 | +3.7 | pass |
| u3 | delay | fall | early_sigma | 18.62 ± 1.45 | 18.76 | +0.14 | +0.8 | pass |
| u3 | delay | fall | late_sigma | 16.19 ± 1.05 | 17.24 | +1.05 | +6.5 | pass |
| u3 | delay | fall | skewness | -0.208 ± 0.130 | -0.149 | | | |
| u3 | slew | rise | std_dev | 15.47 ± 0.81 | 15.46 | -0.01 | -0.1 | pass |
| u3 | slew | rise | mean_shift | 0.26 ± 1.09 | 0.27 | +0.01 | +3.7 | pass |
| u3 | slew | rise | early_sigma | 14.59 ± 1.37 | 14.58 | -0.01 | -0.0 | pass |
| u3 | slew | rise | late_sigma | 16.36 ± 1.44 | 16.35 | -0.01 | -0.1 | pass |
| u3 | slew | rise | skewness | 0.117 ± 0.158 | 0.116 | | | |
| u3 | slew | fall | std_dev | 11.78 ± 0.54 | 11.64 | -0.14 | -1.2 | pass |
| u3 | slew | fall | mean_shift | 0.23 ± 0.83 | 0.13 | -0.10 | -41.6 | pass |
| u3 | slew | fall | early_sigma | 10.65 ± 0.82 | 10.53 | -0.12 | -1.1 | pass |
| u3 | slew | fall | late_sigma | 12.93 ± 1.00 | 12.77 | -0.16 | -1.2 | pass |
| u3 | slew | fall | skewness | 0.204 ± 0.139 | 0.219 | | | |

## Sensitivity fit

Fitted from training seeds 10001 to 10060 at 6 by 6 training points (transitions 0.01, 0.0531329, 0.202141, 0.282311, 0.528128, 1.5 ns; loads 0.0005, 0.00419704, 0.0230208, 0.0352302, 0.0782358, 0.295725 pF) and 48 one-sigma sensitivity decks there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by cross-validation on those points; 20,000 Latin hypercube draws (seed 50001). Times in ps.

### Choice of the interpolation

Leave-one-position-out cross-validation on the training points alone: each inner training row and column is left out in turn, the fits at the other training points are carried to it, and its moments are compared with those of its own fit. Every candidate (what is carried, the surface and the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is half of the bound (0.5 ps on mean shift and std dev, 0.2 on skewness), and the fit's noise, the residual over the square root of the training count, may take a third (design review U2). The gates below ran after the choice. The worst left-out point of each figure:

| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |
|---|---|---|---|---|---|---|---|---|
| clk_gclk | delay | rise | linear, spline, linear axes | -0.13 at x6b | -0.25 at xb4 | -0.091 at x2b | 0.156 at g66 | pass |
| clk_gclk | delay | fall | linear, bilinear, linear axes | +0.18 at xb6 | +0.34 at g42 | +0.041 at x2b | 0.329 at g66 | pass |
| clk_gclk | slew | rise | linear, bilinear, linear axes | -0.15 at x6b | -0.15 at x6b | +0.119 at xa2 | 0.016 at g60 | pass |
| clk_gclk | slew | fall | linear, bilinear, linear axes | +0.27 at x6b | -0.23 at g62 | -0.255 at xb2 | 0.038 at x6a | miss |

Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):

| carried | surface | axes | arcs within the limit | worst share |
|---|---|---|---|---|
| linear | bilinear | linear | 2 of 4 | 1.56 |
| linear | bilinear | log | 0 of 4 | 19.40 |
| linear | smooth | linear | 0 of 4 | 3.00 |
| linear | smooth | log | 0 of 4 | 17.57 |
| linear | spline | linear | 1 of 4 | 1.98 |
| linear | spline | log | 0 of 4 | 7.40 |
| none | bilinear | linear | 2 of 4 | 1.86 |
| none | bilinear | log | 0 of 4 | 19.37 |
| none | smooth | linear | 0 of 4 | 3.01 |
| none | smooth | log | 0 of 4 | 17.55 |
| none | spline | linear | 1 of 4 | 2.97 |
| none | spline | log | 0 of 4 | 7.40 |

`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted corrections, and `none` the fitted coefficients alone.

### Fits at the training points

Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the leave-one-out residual over the square root of the training count within a third of the 1 ps bound (residual at most 2.58 ps).

| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |
|---|---|---|---|---|---|---|
| clk_gclk | delay | rise | 36 | 36 | 1.212 at g66 | x9.delvto x7.delvto |
| clk_gclk | delay | fall | 36 | 36 | 2.545 at g66 | x13.delvto x12.delvto |
| clk_gclk | slew | rise | 36 | 36 | 0.125 at g60 | x9.delvto x5.delvto |
| clk_gclk | slew | fall | 36 | 36 | 0.291 at x6a | x9.delvto x13.delvto |

### Paired gate

The fit at each reference sample's own z, with the residual variance added, against the 200 direct values at the points that no training sample measured. Direct figures carry their standard error. The 20,000-draw prediction is shown beside and is not gated against the direct figure.

| arc | quantity | edge | point | figure | direct | fitted (paired) | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| clk_gclk | delay | rise | g03 | mean_shift | 1.32 ± 0.44 | 1.36 | 0.67 | +0.039 | 1.00 | pass |
| clk_gclk | delay | rise | g03 | std_dev | 6.27 ± 0.31 | 6.35 | 6.48 | +0.084 | 1.00 | pass |
| clk_gclk | delay | rise | g03 | skewness | 0.015 ± 0.141 | 0.008 | 0.286 | -0.0070 | 0.400 | pass |
| clk_gclk | delay | rise | g05 | mean_shift | 1.47 ± 0.65 | 1.51 | 0.78 | +0.045 | 1.00 | pass |
| clk_gclk | delay | rise | g05 | std_dev | 9.17 ± 0.44 | 9.15 | 9.33 | -0.015 | 1.00 | pass |
| clk_gclk | delay | rise | g05 | skewness | 0.044 ± 0.123 | -0.049 | 0.004 | -0.0931 | 0.400 | pass |
| clk_gclk | delay | rise | g30 | mean_shift | 1.07 ± 0.58 | 1.08 | 0.44 | +0.007 | 1.00 | pass |
| clk_gclk | delay | rise | g30 | std_dev | 8.16 ± 0.42 | 8.32 | 8.81 | +0.163 | 1.00 | pass |
| clk_gclk | delay | rise | g30 | skewness | 0.048 ± 0.177 | 0.029 | 0.091 | -0.0196 | 0.400 | pass |
| clk_gclk | delay | rise | g33 | mean_shift | 1.24 ± 0.63 | 1.24 | 0.53 | -0.003 | 1.00 | pass |
| clk_gclk | delay | rise | g33 | std_dev | 8.84 ± 0.46 | 8.92 | 9.44 | +0.073 | 1.00 | pass |
| clk_gclk | delay | rise | g33 | skewness | 0.054 ± 0.175 | 0.027 | 0.105 | -0.0269 | 0.400 | pass |
| clk_gclk | delay | rise | g35 | mean_shift | 1.37 ± 0.79 | 1.31 | 0.64 | -0.064 | 1.00 | pass |
| clk_gclk | delay | rise | g35 | std_dev | 11.20 ± 0.51 | 11.17 | 11.68 | -0.021 | 1.00 | pass |
| clk_gclk | delay | rise | g35 | skewness | 0.005 ± 0.132 | -0.007 | 0.075 | -0.0119 | 0.400 | pass |
| clk_gclk | delay | rise | g36 | mean_shift | 1.55 ± 1.50 | 1.53 | 0.85 | -0.020 | 1.00 | pass |
| clk_gclk | delay | rise | g36 | std_dev | 21.19 ± 1.03 | 21.21 | 20.95 | +0.022 | 1.00 | pass |
| clk_gclk | delay | rise | g36 | skewness | 0.059 ± 0.144 | 0.018 | 0.023 | -0.0407 | 0.400 | pass |
| clk_gclk | delay | rise | g50 | mean_shift | 1.69 ± 2.34 | 1.62 | 0.45 | -0.072 | 1.00 | pass |
| clk_gclk | delay | rise | g50 | std_dev | 33.06 ± 1.62 | 33.05 | 35.54 | -0.016 | 1.00 | pass |
| clk_gclk | delay | rise | g50 | skewness | 0.090 ± 0.152 | 0.083 | 0.053 | -0.0074 | 0.400 | pass |
| clk_gclk | delay | rise | g53 | mean_shift | 1.81 ± 2.36 | 1.76 | 0.56 | -0.057 | 1.00 | pass |
| clk_gclk | delay | rise | g53 | std_dev | 33.41 ± 1.64 | 33.40 | 35.91 | -0.014 | 1.00 | pass |
| clk_gclk | delay | rise | g53 | skewness | 0.089 ± 0.153 | 0.085 | 0.057 | -0.0036 | 0.400 | pass |
| clk_gclk | delay | rise | g55 | mean_shift | 1.93 ± 2.41 | 1.92 | 0.71 | -0.007 | 1.00 | pass |
| clk_gclk | delay | rise | g55 | std_dev | 34.08 ± 1.63 | 33.97 | 36.47 | -0.120 | 1.00 | pass |
| clk_gclk | delay | rise | g55 | skewness | 0.044 ± 0.152 | 0.034 | 0.044 | -0.0100 | 0.400 | pass |
| clk_gclk | delay | rise | g56 | mean_shift | 2.09 ± 2.72 | 2.09 | 0.90 | -0.003 | 1.00 | pass |
| clk_gclk | delay | rise | g56 | std_dev | 38.51 ± 1.71 | 38.49 | 40.58 | -0.022 | 1.00 | pass |
| clk_gclk | delay | rise | g56 | skewness | -0.029 ± 0.138 | -0.048 | 0.019 | -0.0192 | 0.400 | pass |
| clk_gclk | delay | rise | g63 | mean_shift | 3.90 ± 5.07 | 3.77 | 1.52 | -0.128 | 1.00 | pass |
| clk_gclk | delay | rise | g63 | std_dev | 71.68 ± 3.50 | 71.77 | 77.17 | +0.092 | 1.00 | pass |
| clk_gclk | delay | rise | g63 | skewness | 0.128 ± 0.150 | 0.114 | 0.084 | -0.0139 | 0.400 | pass |
| clk_gclk | delay | rise | g65 | mean_shift | 4.02 ± 5.11 | 4.09 | 1.81 | +0.075 | 1.00 | pass |
| clk_gclk | delay | rise | g65 | std_dev | 72.22 ± 3.49 | 72.13 | 77.65 | -0.092 | 1.00 | pass |
| clk_gclk | delay | rise | g65 | skewness | 0.109 ± 0.151 | 0.086 | 0.075 | -0.0229 | 0.400 | pass |
| clk_gclk | delay | rise | u0 | mean_shift | 1.42 ± 0.53 | 1.44 | 0.73 | +0.024 | 1.00 | pass |
| clk_gclk | delay | rise | u0 | std_dev | 7.55 ± 0.36 | 7.53 | 7.80 | -0.024 | 1.00 | pass |
| clk_gclk | delay | rise | u0 | skewness | 0.017 ± 0.122 | -0.035 | 0.126 | -0.0519 | 0.400 | pass |
| clk_gclk | delay | rise | u1 | mean_shift | 1.17 ± 0.51 | 1.17 | 0.52 | +0.004 | 1.00 | pass |
| clk_gclk | delay | rise | u1 | std_dev | 7.15 ± 0.37 | 7.17 | 7.49 | +0.018 | 1.00 | pass |
| clk_gclk | delay | rise | u1 | skewness | 0.040 ± 0.177 | 0.023 | 0.161 | -0.0169 | 0.400 | pass |
| clk_gclk | delay | rise | u2 | mean_shift | 1.38 ± 1.61 | 1.38 | 0.47 | +0.006 | 1.00 | pass |
| clk_gclk | delay | rise | u2 | std_dev | 22.70 ± 1.12 | 22.78 | 24.50 | +0.079 | 1.00 | pass |
| clk_gclk | delay | rise | u2 | skewness | 0.074 ± 0.155 | 0.074 | 0.050 | +0.0004 | 0.400 | pass |
| clk_gclk | delay | rise | u3 | mean_shift | 2.77 ± 3.56 | 2.83 | 1.20 | +0.064 | 1.00 | pass |
| clk_gclk | delay | rise | u3 | std_dev | 50.33 ± 2.38 | 49.94 | 53.61 | -0.387 | 1.00 | pass |
| clk_gclk | delay | rise | u3 | skewness | 0.050 ± 0.150 | 0.033 | 0.053 | -0.0165 | 0.400 | pass |
| clk_gclk | delay | fall | g03 | mean_shift | 0.13 ± 0.28 | 0.13 | 0.07 | +0.003 | 1.00 | pass |
| clk_gclk | delay | fall | g03 | std_dev | 3.99 ± 0.18 | 3.95 | 3.96 | -0.033 | 1.00 | pass |
| clk_gclk | delay | fall | g03 | skewness | -0.107 ± 0.136 | -0.155 | 0.100 | -0.0472 | 0.400 | pass |
| clk_gclk | delay | fall | g05 | mean_shift | 0.23 ± 0.54 | 0.24 | 0.22 | +0.014 | 1.00 | pass |
| clk_gclk | delay | fall | g05 | std_dev | 7.66 ± 0.36 | 7.68 | 7.43 | +0.017 | 1.00 | pass |
| clk_gclk | delay | fall | g05 | skewness | 0.055 ± 0.143 | 0.028 | 0.096 | -0.0270 | 0.400 | pass |
| clk_gclk | delay | fall | g30 | mean_shift | 0.10 ± 0.27 | 0.13 | 0.03 | +0.024 | 1.00 | pass |
| clk_gclk | delay | fall | g30 | std_dev | 3.76 ± 0.17 | 3.78 | 3.79 | +0.018 | 1.00 | pass |
| clk_gclk | delay | fall | g30 | skewness | -0.099 ± 0.133 | -0.147 | 0.095 | -0.0479 | 0.400 | pass |
| clk_gclk | delay | fall | g33 | mean_shift | 0.17 ± 0.31 | 0.19 | 0.10 | +0.013 | 1.00 | pass |
| clk_gclk | delay | fall | g33 | std_dev | 4.38 ± 0.19 | 4.35 | 4.35 | -0.033 | 1.00 | pass |
| clk_gclk | delay | fall | g33 | skewness | -0.105 ± 0.135 | -0.154 | 0.095 | -0.0488 | 0.400 | pass |
| clk_gclk | delay | fall | g35 | mean_shift | 0.28 ± 0.56 | 0.29 | 0.25 | +0.010 | 1.00 | pass |
| clk_gclk | delay | fall | g35 | std_dev | 7.92 ± 0.37 | 7.94 | 7.69 | +0.024 | 1.00 | pass |
| clk_gclk | delay | fall | g35 | skewness | 0.039 ± 0.145 | -0.031 | 0.057 | -0.0705 | 0.400 | pass |
| clk_gclk | delay | fall | g36 | mean_shift | 0.39 ± 1.22 | 0.42 | 0.50 | +0.028 | 1.00 | pass |
| clk_gclk | delay | fall | g36 | std_dev | 17.27 ± 0.81 | 17.29 | 16.52 | +0.022 | 1.00 | pass |
| clk_gclk | delay | fall | g36 | skewness | 0.173 ± 0.140 | 0.168 | 0.142 | -0.0043 | 0.400 | pass |
| clk_gclk | delay | fall | g50 | mean_shift | 0.49 ± 0.66 | 0.62 | 0.37 | +0.134 | 1.00 | pass |
| clk_gclk | delay | fall | g50 | std_dev | 9.35 ± 0.41 | 9.26 | 9.51 | -0.082 | 1.00 | pass |
| clk_gclk | delay | fall | g50 | skewness | -0.170 ± 0.130 | -0.178 | 0.039 | -0.0074 | 0.400 | pass |
| clk_gclk | delay | fall | g53 | mean_shift | 0.56 ± 0.67 | 0.67 | 0.43 | +0.107 | 1.00 | pass |
| clk_gclk | delay | fall | g53 | std_dev | 9.45 ± 0.41 | 9.41 | 9.67 | -0.035 | 1.00 | pass |
| clk_gclk | delay | fall | g53 | skewness | -0.165 ± 0.129 | -0.182 | 0.045 | -0.0169 | 0.400 | pass |
| clk_gclk | delay | fall | g55 | mean_shift | 0.67 ± 0.82 | 0.77 | 0.58 | +0.102 | 1.00 | pass |
| clk_gclk | delay | fall | g55 | std_dev | 11.57 ± 0.52 | 11.55 | 11.58 | -0.024 | 1.00 | pass |
| clk_gclk | delay | fall | g55 | skewness | -0.195 ± 0.133 | -0.228 | 0.047 | -0.0330 | 0.400 | pass |
| clk_gclk | delay | fall | g56 | mean_shift | 0.79 ± 1.38 | 0.98 | 0.91 | +0.197 | 1.00 | pass |
| clk_gclk | delay | fall | g56 | std_dev | 19.55 ± 0.91 | 19.53 | 19.00 | -0.020 | 1.00 | pass |
| clk_gclk | delay | fall | g56 | skewness | 0.037 ± 0.137 | 0.010 | 0.091 | -0.0262 | 0.400 | pass |
| clk_gclk | delay | fall | g63 | mean_shift | 1.83 ± 1.43 | 1.76 | 1.46 | -0.079 | 1.00 | pass |
| clk_gclk | delay | fall | g63 | std_dev | 20.28 ± 0.86 | 20.24 | 21.30 | -0.042 | 1.00 | pass |
| clk_gclk | delay | fall | g63 | skewness | -0.127 ± 0.122 | -0.138 | 0.044 | -0.0107 | 0.400 | pass |
| clk_gclk | delay | fall | g65 | mean_shift | 1.95 ± 1.50 | 1.98 | 1.67 | +0.029 | 1.00 | pass |
| clk_gclk | delay | fall | g65 | std_dev | 21.22 ± 0.91 | 21.30 | 22.15 | +0.077 | 1.00 | pass |
| clk_gclk | delay | fall | g65 | skewness | -0.209 ± 0.121 | -0.226 | 0.037 | -0.0167 | 0.400 | pass |
| clk_gclk | delay | fall | u0 | mean_shift | 0.20 ± 0.41 | 0.21 | 0.16 | +0.010 | 1.00 | pass |
| clk_gclk | delay | fall | u0 | std_dev | 5.86 ± 0.27 | 5.86 | 5.74 | +0.004 | 1.00 | pass |
| clk_gclk | delay | fall | u0 | skewness | -0.028 ± 0.144 | -0.081 | 0.069 | -0.0538 | 0.400 | pass |
| clk_gclk | delay | fall | u1 | mean_shift | 0.11 ± 0.27 | 0.12 | 0.04 | +0.015 | 1.00 | pass |
| clk_gclk | delay | fall | u1 | std_dev | 3.76 ± 0.17 | 3.76 | 3.76 | -0.004 | 1.00 | pass |
| clk_gclk | delay | fall | u1 | skewness | -0.097 ± 0.134 | -0.141 | 0.103 | -0.0442 | 0.400 | pass |
| clk_gclk | delay | fall | u2 | mean_shift | 0.31 ± 0.47 | 0.39 | 0.20 | +0.079 | 1.00 | pass |
| clk_gclk | delay | fall | u2 | std_dev | 6.66 ± 0.29 | 6.69 | 6.81 | +0.039 | 1.00 | pass |
| clk_gclk | delay | fall | u2 | skewness | -0.167 ± 0.130 | -0.182 | 0.050 | -0.0152 | 0.400 | pass |
| clk_gclk | delay | fall | u3 | mean_shift | 1.18 ± 1.23 | 1.38 | 1.17 | +0.197 | 1.00 | pass |
| clk_gclk | delay | fall | u3 | std_dev | 17.40 ± 0.78 | 17.38 | 17.55 | -0.017 | 1.00 | pass |
| clk_gclk | delay | fall | u3 | skewness | -0.208 ± 0.130 | -0.233 | 0.047 | -0.0247 | 0.400 | pass |
| clk_gclk | slew | rise | g03 | mean_shift | 0.18 ± 0.09 | 0.18 | 0.11 | -0.003 | 1.00 | pass |
| clk_gclk | slew | rise | g03 | std_dev | 1.30 ± 0.06 | 1.30 | 1.31 | -0.001 | 1.00 | pass |
| clk_gclk | slew | rise | g03 | skewness | 0.064 ± 0.132 | 0.016 | 0.043 | -0.0478 | 0.400 | pass |
| clk_gclk | slew | rise | g05 | mean_shift | 0.17 ± 0.65 | 0.18 | 0.18 | +0.008 | 1.00 | pass |
| clk_gclk | slew | rise | g05 | std_dev | 9.16 ± 0.48 | 9.16 | 8.67 | -0.003 | 1.00 | pass |
| clk_gclk | slew | rise | g05 | skewness | 0.115 ± 0.158 | 0.111 | 0.100 | -0.0044 | 0.400 | pass |
| clk_gclk | slew | rise | g30 | mean_shift | 0.20 ± 0.05 | 0.15 | 0.07 | -0.050 | 1.00 | pass |
| clk_gclk | slew | rise | g30 | std_dev | 0.72 ± 0.04 | 0.65 | 0.66 | -0.074 | 1.00 | pass |
| clk_gclk | slew | rise | g30 | skewness | 0.075 ± 0.141 | -0.041 | 0.310 | -0.1158 | 0.400 | pass |
| clk_gclk | slew | rise | g33 | mean_shift | 0.19 ± 0.09 | 0.18 | 0.12 | -0.009 | 1.00 | pass |
| clk_gclk | slew | rise | g33 | std_dev | 1.29 ± 0.06 | 1.25 | 1.25 | -0.038 | 1.00 | pass |
| clk_gclk | slew | rise | g33 | skewness | 0.065 ± 0.133 | 0.019 | 0.030 | -0.0452 | 0.400 | pass |
| clk_gclk | slew | rise | g35 | mean_shift | 0.19 ± 0.65 | 0.17 | 0.17 | -0.019 | 1.00 | pass |
| clk_gclk | slew | rise | g35 | std_dev | 9.16 ± 0.48 | 9.15 | 8.66 | -0.007 | 1.00 | pass |
| clk_gclk | slew | rise | g35 | skewness | 0.115 ± 0.158 | 0.107 | 0.097 | -0.0077 | 0.400 | pass |
| clk_gclk | slew | rise | g36 | mean_shift | 0.43 ± 1.86 | 0.43 | 0.46 | -0.006 | 1.00 | pass |
| clk_gclk | slew | rise | g36 | std_dev | 26.24 ± 1.37 | 26.24 | 24.81 | +0.004 | 1.00 | pass |
| clk_gclk | slew | rise | g36 | skewness | 0.115 ± 0.158 | 0.112 | 0.102 | -0.0025 | 0.400 | pass |
| clk_gclk | slew | rise | g50 | mean_shift | 0.03 ± 0.02 | 0.06 | 0.04 | +0.031 | 1.00 | pass |
| clk_gclk | slew | rise | g50 | std_dev | 0.29 ± 0.01 | 0.32 | 0.34 | +0.037 | 1.00 | pass |
| clk_gclk | slew | rise | g50 | skewness | -0.116 ± 0.191 | -0.001 | 0.040 | +0.1149 | 0.400 | pass |
| clk_gclk | slew | rise | g53 | mean_shift | 0.16 ± 0.08 | 0.13 | 0.09 | -0.028 | 1.00 | pass |
| clk_gclk | slew | rise | g53 | std_dev | 1.10 ± 0.05 | 1.11 | 1.10 | +0.009 | 1.00 | pass |
| clk_gclk | slew | rise | g53 | skewness | 0.110 ± 0.138 | 0.044 | 0.048 | -0.0656 | 0.400 | pass |
| clk_gclk | slew | rise | g55 | mean_shift | 0.13 ± 0.65 | 0.24 | 0.24 | +0.103 | 1.00 | pass |
| clk_gclk | slew | rise | g55 | std_dev | 9.14 ± 0.48 | 9.12 | 8.63 | -0.022 | 1.00 | pass |
| clk_gclk | slew | rise | g55 | skewness | 0.118 ± 0.157 | 0.114 | 0.101 | -0.0037 | 0.400 | pass |
| clk_gclk | slew | rise | g56 | mean_shift | 0.44 ± 1.86 | 0.43 | 0.46 | -0.010 | 1.00 | pass |
| clk_gclk | slew | rise | g56 | std_dev | 26.24 ± 1.37 | 26.24 | 24.80 | -0.001 | 1.00 | pass |
| clk_gclk | slew | rise | g56 | skewness | 0.115 ± 0.158 | 0.112 | 0.101 | -0.0031 | 0.400 | pass |
| clk_gclk | slew | rise | g63 | mean_shift | 0.07 ± 0.08 | 0.02 | 0.01 | -0.041 | 1.00 | pass |
| clk_gclk | slew | rise | g63 | std_dev | 1.07 ± 0.05 | 1.11 | 1.12 | +0.048 | 1.00 | pass |
| clk_gclk | slew | rise | g63 | skewness | -0.117 ± 0.138 | -0.083 | -0.022 | +0.0332 | 0.400 | pass |
| clk_gclk | slew | rise | g65 | mean_shift | 0.23 ± 0.65 | 0.29 | 0.28 | +0.057 | 1.00 | pass |
| clk_gclk | slew | rise | g65 | std_dev | 9.12 ± 0.48 | 9.08 | 8.60 | -0.043 | 1.00 | pass |
| clk_gclk | slew | rise | g65 | skewness | 0.116 ± 0.158 | 0.108 | 0.098 | -0.0081 | 0.400 | pass |
| clk_gclk | slew | rise | u0 | mean_shift | 0.14 ± 0.38 | 0.15 | 0.13 | +0.011 | 1.00 | pass |
| clk_gclk | slew | rise | u0 | std_dev | 5.42 ± 0.28 | 5.42 | 5.14 | -0.006 | 1.00 | pass |
| clk_gclk | slew | rise | u0 | skewness | 0.116 ± 0.157 | 0.103 | 0.092 | -0.0123 | 0.400 | pass |
| clk_gclk | slew | rise | u1 | mean_shift | 0.20 ± 0.06 | 0.18 | 0.10 | -0.025 | 1.00 | pass |
| clk_gclk | slew | rise | u1 | std_dev | 0.83 ± 0.04 | 0.77 | 0.80 | -0.061 | 1.00 | pass |
| clk_gclk | slew | rise | u1 | skewness | -0.020 ± 0.139 | -0.039 | 0.233 | -0.0184 | 0.400 | pass |
| clk_gclk | slew | rise | u2 | mean_shift | 0.19 ± 0.06 | 0.17 | 0.11 | -0.025 | 1.00 | pass |
| clk_gclk | slew | rise | u2 | std_dev | 0.79 ± 0.04 | 0.77 | 0.78 | -0.016 | 1.00 | pass |
| clk_gclk | slew | rise | u2 | skewness | 0.059 ± 0.123 | -0.005 | 0.059 | -0.0639 | 0.400 | pass |
| clk_gclk | slew | rise | u3 | mean_shift | 0.26 ± 1.09 | 0.32 | 0.33 | +0.059 | 1.00 | pass |
| clk_gclk | slew | rise | u3 | std_dev | 15.47 ± 0.81 | 15.44 | 14.60 | -0.030 | 1.00 | pass |
| clk_gclk | slew | rise | u3 | skewness | 0.117 ± 0.158 | 0.112 | 0.101 | -0.0046 | 0.400 | pass |
| clk_gclk | slew | fall | g03 | mean_shift | 0.09 ± 0.07 | 0.09 | 0.08 | -0.004 | 1.00 | pass |
| clk_gclk | slew | fall | g03 | std_dev | 0.94 ± 0.04 | 0.94 | 0.91 | -0.007 | 1.00 | pass |
| clk_gclk | slew | fall | g03 | skewness | 0.023 ± 0.147 | 0.017 | 0.145 | -0.0060 | 0.400 | pass |
| clk_gclk | slew | fall | g05 | mean_shift | 0.12 ± 0.50 | 0.13 | 0.21 | +0.007 | 1.00 | pass |
| clk_gclk | slew | fall | g05 | std_dev | 7.02 ± 0.32 | 7.01 | 6.69 | -0.017 | 1.00 | pass |
| clk_gclk | slew | fall | g05 | skewness | 0.207 ± 0.138 | 0.215 | 0.176 | +0.0080 | 0.400 | pass |
| clk_gclk | slew | fall | g30 | mean_shift | 0.06 ± 0.03 | 0.06 | 0.06 | +0.001 | 1.00 | pass |
| clk_gclk | slew | fall | g30 | std_dev | 0.48 ± 0.02 | 0.47 | 0.50 | -0.011 | 1.00 | pass |
| clk_gclk | slew | fall | g30 | skewness | 0.150 ± 0.121 | 0.104 | 0.085 | -0.0464 | 0.400 | pass |
| clk_gclk | slew | fall | g33 | mean_shift | 0.07 ± 0.07 | 0.09 | 0.09 | +0.021 | 1.00 | pass |
| clk_gclk | slew | fall | g33 | std_dev | 0.93 ± 0.04 | 0.93 | 0.91 | -0.004 | 1.00 | pass |
| clk_gclk | slew | fall | g33 | skewness | 0.016 ± 0.146 | 0.033 | 0.162 | +0.0168 | 0.400 | pass |
| clk_gclk | slew | fall | g35 | mean_shift | 0.16 ± 0.50 | 0.11 | 0.20 | -0.049 | 1.00 | pass |
| clk_gclk | slew | fall | g35 | std_dev | 7.02 ± 0.32 | 7.00 | 6.68 | -0.020 | 1.00 | pass |
| clk_gclk | slew | fall | g35 | skewness | 0.208 ± 0.138 | 0.209 | 0.169 | +0.0009 | 0.400 | pass |
| clk_gclk | slew | fall | g36 | mean_shift | 0.27 ± 1.45 | 0.29 | 0.55 | +0.021 | 1.00 | pass |
| clk_gclk | slew | fall | g36 | std_dev | 20.45 ± 0.94 | 20.46 | 19.56 | +0.017 | 1.00 | pass |
| clk_gclk | slew | fall | g36 | skewness | 0.194 ± 0.138 | 0.199 | 0.166 | +0.0048 | 0.400 | pass |
| clk_gclk | slew | fall | g50 | mean_shift | 0.02 ± 0.03 | 0.01 | 0.02 | -0.015 | 1.00 | pass |
| clk_gclk | slew | fall | g50 | std_dev | 0.44 ± 0.02 | 0.46 | 0.47 | +0.025 | 1.00 | pass |
| clk_gclk | slew | fall | g50 | skewness | -0.047 ± 0.125 | -0.039 | -0.028 | +0.0073 | 0.400 | pass |
| clk_gclk | slew | fall | g53 | mean_shift | 0.09 ± 0.02 | 0.08 | 0.09 | -0.008 | 1.00 | pass |
| clk_gclk | slew | fall | g53 | std_dev | 0.31 ± 0.02 | 0.41 | 0.42 | +0.108 | 1.00 | pass |
| clk_gclk | slew | fall | g53 | skewness | -0.022 ± 0.208 | 0.184 | 0.097 | +0.2063 | 0.400 | pass |
| clk_gclk | slew | fall | g55 | mean_shift | 0.06 ± 0.48 | 0.05 | 0.13 | -0.011 | 1.00 | pass |
| clk_gclk | slew | fall | g55 | std_dev | 6.75 ± 0.31 | 6.70 | 6.39 | -0.047 | 1.00 | pass |
| clk_gclk | slew | fall | g55 | skewness | 0.216 ± 0.139 | 0.197 | 0.154 | -0.0189 | 0.400 | pass |
| clk_gclk | slew | fall | g56 | mean_shift | 0.29 ± 1.44 | 0.34 | 0.61 | +0.054 | 1.00 | pass |
| clk_gclk | slew | fall | g56 | std_dev | 20.42 ± 0.94 | 20.42 | 19.52 | +0.004 | 1.00 | pass |
| clk_gclk | slew | fall | g56 | skewness | 0.194 ± 0.138 | 0.200 | 0.169 | +0.0057 | 0.400 | pass |
| clk_gclk | slew | fall | g63 | mean_shift | 0.06 ± 0.09 | 0.03 | 0.01 | -0.037 | 1.00 | pass |
| clk_gclk | slew | fall | g63 | std_dev | 1.26 ± 0.07 | 1.19 | 1.30 | -0.071 | 1.00 | pass |
| clk_gclk | slew | fall | g63 | skewness | -0.469 ± 0.149 | -0.365 | -0.373 | +0.1035 | 0.400 | pass |
| clk_gclk | slew | fall | g65 | mean_shift | 0.00 ± 0.44 | -0.08 | -0.02 | -0.082 | 1.00 | pass |
| clk_gclk | slew | fall | g65 | std_dev | 6.16 ± 0.29 | 6.07 | 5.74 | -0.095 | 1.00 | pass |
| clk_gclk | slew | fall | g65 | skewness | 0.259 ± 0.144 | 0.256 | 0.198 | -0.0028 | 0.400 | pass |
| clk_gclk | slew | fall | u0 | mean_shift | 0.10 ± 0.29 | 0.10 | 0.14 | +0.005 | 1.00 | pass |
| clk_gclk | slew | fall | u0 | std_dev | 4.06 ± 0.19 | 4.08 | 3.89 | +0.023 | 1.00 | pass |
| clk_gclk | slew | fall | u0 | skewness | 0.219 ± 0.137 | 0.227 | 0.184 | +0.0087 | 0.400 | pass |
| clk_gclk | slew | fall | u1 | mean_shift | 0.08 ± 0.04 | 0.07 | 0.07 | -0.009 | 1.00 | pass |
| clk_gclk | slew | fall | u1 | std_dev | 0.54 ± 0.02 | 0.53 | 0.55 | -0.011 | 1.00 | pass |
| clk_gclk | slew | fall | u1 | skewness | 0.042 ± 0.120 | -0.015 | 0.106 | -0.0567 | 0.400 | pass |
| clk_gclk | slew | fall | u2 | mean_shift | 0.12 ± 0.02 | 0.08 | 0.09 | -0.032 | 1.00 | pass |
| clk_gclk | slew | fall | u2 | std_dev | 0.22 ± 0.01 | 0.29 | 0.31 | +0.073 | 1.00 | pass |
| clk_gclk | slew | fall | u2 | skewness | 0.197 ± 0.146 | 0.069 | 0.166 | -0.1281 | 0.400 | pass |
| clk_gclk | slew | fall | u3 | mean_shift | 0.23 ± 0.83 | 0.12 | 0.27 | -0.108 | 1.00 | pass |
| clk_gclk | slew | fall | u3 | std_dev | 11.78 ± 0.54 | 11.60 | 11.06 | -0.182 | 1.00 | pass |
| clk_gclk | slew | fall | u3 | skewness | 0.204 ± 0.139 | 0.207 | 0.170 | +0.0039 | 0.400 | pass |

### Draws gate

The 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every point of the full grid and the unseen points, within a quarter of the bound. 636 of 636 comparisons pass; the worst per arc, quantity and edge:

| arc | quantity | edge | point | figure | exact | 20,000 draws | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| clk_gclk | delay | fall | g03 | skewness | 0.068 | 0.100 | +0.0323 | 0.100 | pass |
| clk_gclk | delay | rise | g46 | skewness | 0.016 | -0.004 | -0.0203 | 0.100 | pass |
| clk_gclk | slew | fall | g62 | skewness | -0.325 | -0.291 | +0.0340 | 0.100 | pass |
| clk_gclk | slew | rise | g40 | skewness | 0.518 | 0.498 | -0.0206 | 0.100 | pass |

Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:

- clk_gclk slew fall: cross-validation skewness at xb2 (load 0.00419704 left out, linear bilinear linear): -0.255, limit 0.200

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.004646 | 0.004628 |
| GATE | 0.001912 | 0.001892 |
