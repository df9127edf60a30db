# sky130_fd_sc_hd__dlclkp_2 at tt: clock to output moments

Made by `make views` from 200 reference samples (seeds 1 to 200), 0 failed.
Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.
Times are in ps. Skewness is G1.

## Side states

- single state: the clock pulses, GATE high.

## Moments

| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clk_gclk | delay | rise | g00 | 0.01 | 0.0005 | 108.72 | 109.89 | 1.17 | 5.57 | 0.008 | 5.16 | 5.98 |
| clk_gclk | delay | rise | g03 | 0.01 | 0.0121599 | 165.26 | 166.59 | 1.32 | 6.27 | 0.015 | 5.78 | 6.75 |
| clk_gclk | delay | rise | g05 | 0.01 | 0.102071 | 501.12 | 502.59 | 1.47 | 9.17 | 0.044 | 8.50 | 9.83 |
| clk_gclk | delay | rise | g06 | 0.01 | 0.295725 | 1214.28 | 1215.92 | 1.64 | 20.15 | 0.104 | 18.67 | 21.63 |
| clk_gclk | delay | rise | g30 | 0.122474 | 0.0005 | 140.34 | 141.42 | 1.07 | 8.16 | 0.048 | 7.63 | 8.69 |
| clk_gclk | delay | rise | g33 | 0.122474 | 0.0121599 | 196.77 | 198.00 | 1.24 | 8.84 | 0.054 | 8.22 | 9.47 |
| clk_gclk | delay | rise | g35 | 0.122474 | 0.102071 | 532.67 | 534.04 | 1.37 | 11.20 | 0.005 | 10.71 | 11.68 |
| clk_gclk | delay | rise | g36 | 0.122474 | 0.295725 | 1245.92 | 1247.47 | 1.55 | 21.19 | 0.059 | 20.12 | 22.26 |
| clk_gclk | delay | rise | g50 | 0.650743 | 0.0005 | 233.45 | 235.14 | 1.69 | 33.06 | 0.090 | 31.17 | 34.96 |
| clk_gclk | delay | rise | g53 | 0.650743 | 0.0121599 | 296.60 | 298.41 | 1.81 | 33.41 | 0.089 | 31.49 | 35.33 |
| clk_gclk | delay | rise | g55 | 0.650743 | 0.102071 | 634.70 | 636.63 | 1.93 | 34.08 | 0.044 | 32.78 | 35.39 |
| clk_gclk | delay | rise | g56 | 0.650743 | 0.295725 | 1348.16 | 1350.25 | 2.09 | 38.51 | -0.029 | 38.31 | 38.72 |
| clk_gclk | delay | rise | g60 | 1.5 | 0.0005 | 291.08 | 295.02 | 3.94 | 71.00 | 0.129 | 65.62 | 76.40 |
| clk_gclk | delay | rise | g63 | 1.5 | 0.0121599 | 366.87 | 370.77 | 3.90 | 71.68 | 0.128 | 66.31 | 77.08 |
| clk_gclk | delay | rise | g65 | 1.5 | 0.102071 | 707.61 | 711.63 | 4.02 | 72.22 | 0.109 | 67.39 | 77.08 |
| clk_gclk | delay | rise | g66 | 1.5 | 0.295725 | 1421.68 | 1425.88 | 4.20 | 74.21 | 0.057 | 70.94 | 77.50 |
| clk_gclk | delay | fall | g00 | 0.01 | 0.0005 | 117.97 | 118.03 | 0.05 | 3.36 | -0.104 | 3.50 | 3.23 |
| clk_gclk | delay | fall | g03 | 0.01 | 0.0121599 | 156.44 | 156.57 | 0.13 | 3.99 | -0.107 | 4.13 | 3.84 |
| clk_gclk | delay | fall | g05 | 0.01 | 0.102071 | 313.97 | 314.20 | 0.23 | 7.66 | 0.055 | 7.40 | 7.93 |
| clk_gclk | delay | fall | g06 | 0.01 | 0.295725 | 623.77 | 624.10 | 0.33 | 17.12 | 0.173 | 15.70 | 18.55 |
| clk_gclk | delay | fall | g30 | 0.122474 | 0.0005 | 168.04 | 168.14 | 0.10 | 3.76 | -0.099 | 3.90 | 3.63 |
| clk_gclk | delay | fall | g33 | 0.122474 | 0.0121599 | 206.40 | 206.58 | 0.17 | 4.38 | -0.105 | 4.53 | 4.23 |
| clk_gclk | delay | fall | g35 | 0.122474 | 0.102071 | 364.10 | 364.39 | 0.28 | 7.92 | 0.039 | 7.69 | 8.15 |
| clk_gclk | delay | fall | g36 | 0.122474 | 0.295725 | 674.32 | 674.70 | 0.39 | 17.27 | 0.173 | 15.82 | 18.73 |
| clk_gclk | delay | fall | g50 | 0.650743 | 0.0005 | 373.63 | 374.12 | 0.49 | 9.35 | -0.170 | 9.89 | 8.81 |
| clk_gclk | delay | fall | g53 | 0.650743 | 0.0121599 | 421.40 | 421.96 | 0.56 | 9.45 | -0.165 | 9.96 | 8.94 |
| clk_gclk | delay | fall | g55 | 0.650743 | 0.102071 | 585.83 | 586.49 | 0.67 | 11.57 | -0.195 | 12.36 | 10.80 |
| clk_gclk | delay | fall | g56 | 0.650743 | 0.295725 | 896.89 | 897.68 | 0.79 | 19.55 | 0.037 | 18.97 | 20.14 |
| clk_gclk | delay | fall | g60 | 1.5 | 0.0005 | 584.44 | 586.29 | 1.85 | 20.31 | -0.117 | 20.76 | 19.87 |
| clk_gclk | delay | fall | g63 | 1.5 | 0.0121599 | 648.03 | 649.87 | 1.83 | 20.28 | -0.127 | 20.82 | 19.76 |
| clk_gclk | delay | fall | g65 | 1.5 | 0.102071 | 829.96 | 831.91 | 1.95 | 21.22 | -0.209 | 22.55 | 19.92 |
| clk_gclk | delay | fall | g66 | 1.5 | 0.295725 | 1142.44 | 1144.52 | 2.09 | 26.72 | -0.211 | 28.55 | 24.92 |
| clk_gclk | slew | rise | g00 | 0.01 | 0.0005 | 26.40 | 26.59 | 0.18 | 0.76 | -0.015 | 0.70 | 0.81 |
| clk_gclk | slew | rise | g03 | 0.01 | 0.0121599 | 84.45 | 84.64 | 0.18 | 1.30 | 0.064 | 1.20 | 1.40 |
| clk_gclk | slew | rise | g05 | 0.01 | 0.102071 | 550.19 | 550.36 | 0.17 | 9.16 | 0.115 | 8.63 | 9.69 |
| clk_gclk | slew | rise | g06 | 0.01 | 0.295725 | 1565.69 | 1566.11 | 0.42 | 26.24 | 0.115 | 24.76 | 27.72 |
| clk_gclk | slew | rise | g30 | 0.122474 | 0.0005 | 26.47 | 26.67 | 0.20 | 0.72 | 0.075 | 0.63 | 0.81 |
| clk_gclk | slew | rise | g33 | 0.122474 | 0.0121599 | 84.56 | 84.75 | 0.19 | 1.29 | 0.065 | 1.19 | 1.39 |
| clk_gclk | slew | rise | g35 | 0.122474 | 0.102071 | 550.20 | 550.39 | 0.19 | 9.16 | 0.115 | 8.63 | 9.69 |
| clk_gclk | slew | rise | g36 | 0.122474 | 0.295725 | 1565.68 | 1566.11 | 0.43 | 26.24 | 0.115 | 24.76 | 27.72 |
| clk_gclk | slew | rise | g50 | 0.650743 | 0.0005 | 36.15 | 36.18 | 0.03 | 0.29 | -0.116 | 0.29 | 0.28 |
| clk_gclk | slew | rise | g53 | 0.650743 | 0.0121599 | 91.34 | 91.50 | 0.16 | 1.10 | 0.110 | 0.99 | 1.21 |
| clk_gclk | slew | rise | g55 | 0.650743 | 0.102071 | 551.27 | 551.41 | 0.13 | 9.14 | 0.118 | 8.62 | 9.66 |
| clk_gclk | slew | rise | g56 | 0.650743 | 0.295725 | 1565.71 | 1566.15 | 0.44 | 26.24 | 0.115 | 24.76 | 27.73 |
| clk_gclk | slew | rise | g60 | 1.5 | 0.0005 | 50.82 | 50.73 | -0.09 | 0.84 | -0.084 | 0.90 | 0.78 |
| clk_gclk | slew | rise | g63 | 1.5 | 0.0121599 | 103.96 | 104.03 | 0.07 | 1.07 | -0.117 | 1.10 | 1.03 |
| clk_gclk | slew | rise | g65 | 1.5 | 0.102071 | 552.77 | 553.00 | 0.23 | 9.12 | 0.116 | 8.58 | 9.67 |
| clk_gclk | slew | rise | g66 | 1.5 | 0.295725 | 1566.87 | 1567.29 | 0.42 | 26.23 | 0.115 | 24.75 | 27.72 |
| clk_gclk | slew | fall | g00 | 0.01 | 0.0005 | 22.81 | 22.87 | 0.06 | 0.49 | 0.150 | 0.43 | 0.54 |
| clk_gclk | slew | fall | g03 | 0.01 | 0.0121599 | 49.40 | 49.49 | 0.09 | 0.94 | 0.023 | 0.90 | 0.98 |
| clk_gclk | slew | fall | g05 | 0.01 | 0.102071 | 228.40 | 228.52 | 0.12 | 7.02 | 0.207 | 6.34 | 7.71 |
| clk_gclk | slew | fall | g06 | 0.01 | 0.295725 | 634.43 | 634.70 | 0.27 | 20.45 | 0.194 | 18.61 | 22.31 |
| clk_gclk | slew | fall | g30 | 0.122474 | 0.0005 | 22.81 | 22.87 | 0.06 | 0.48 | 0.150 | 0.43 | 0.54 |
| clk_gclk | slew | fall | g33 | 0.122474 | 0.0121599 | 49.59 | 49.66 | 0.07 | 0.93 | 0.016 | 0.90 | 0.97 |
| clk_gclk | slew | fall | g35 | 0.122474 | 0.102071 | 228.45 | 228.61 | 0.16 | 7.02 | 0.208 | 6.32 | 7.72 |
| clk_gclk | slew | fall | g36 | 0.122474 | 0.295725 | 634.46 | 634.73 | 0.27 | 20.45 | 0.194 | 18.61 | 22.31 |
| clk_gclk | slew | fall | g50 | 0.650743 | 0.0005 | 35.51 | 35.53 | 0.02 | 0.44 | -0.047 | 0.44 | 0.44 |
| clk_gclk | slew | fall | g53 | 0.650743 | 0.0121599 | 61.40 | 61.49 | 0.09 | 0.31 | -0.022 | 0.28 | 0.33 |
| clk_gclk | slew | fall | g55 | 0.650743 | 0.102071 | 231.95 | 232.01 | 0.06 | 6.75 | 0.216 | 6.09 | 7.42 |
| clk_gclk | slew | fall | g56 | 0.650743 | 0.295725 | 634.73 | 635.02 | 0.29 | 20.42 | 0.194 | 18.57 | 22.29 |
| clk_gclk | slew | fall | g60 | 1.5 | 0.0005 | 54.37 | 54.36 | -0.01 | 1.07 | -0.562 | 1.34 | 0.81 |
| clk_gclk | slew | fall | g63 | 1.5 | 0.0121599 | 85.23 | 85.29 | 0.06 | 1.26 | -0.469 | 1.50 | 1.03 |
| clk_gclk | slew | fall | g65 | 1.5 | 0.102071 | 243.17 | 243.18 | 0.00 | 6.16 | 0.259 | 5.46 | 6.88 |
| clk_gclk | slew | fall | g66 | 1.5 | 0.295725 | 637.94 | 638.25 | 0.31 | 20.29 | 0.196 | 18.43 | 22.17 |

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
| u0 | delay | rise | std_dev | 7.55 | 7.91 | +0.36 | +4.8 | pass |
| u0 | delay | rise | mean_shift | 1.42 | 1.40 | -0.02 | -1.6 | pass |
| u0 | delay | rise | early_sigma | 7.02 | 7.33 | +0.31 | +4.4 | pass |
| u0 | delay | rise | late_sigma | 8.08 | 8.49 | +0.41 | +5.1 | pass |
| u0 | delay | rise | skewness | 0.017 | 0.030 | | | |
| u0 | delay | fall | std_dev | 5.86 | 5.96 | +0.10 | +1.6 | pass |
| u0 | delay | fall | mean_shift | 0.20 | 0.18 | -0.01 | -7.1 | pass |
| u0 | delay | fall | early_sigma | 5.87 | 5.88 | +0.02 | +0.3 | pass |
| u0 | delay | fall | late_sigma | 5.85 | 6.03 | +0.17 | +3.0 | pass |
| u0 | delay | fall | skewness | -0.028 | -0.021 | | | |
| u0 | slew | rise | std_dev | 5.42 | 5.48 | +0.06 | +1.0 | pass |
| u0 | slew | rise | mean_shift | 0.14 | 0.18 | +0.04 | +31.0 | pass |
| u0 | slew | rise | early_sigma | 5.10 | 5.15 | +0.05 | +1.0 | pass |
| u0 | slew | rise | late_sigma | 5.75 | 5.80 | +0.06 | +1.0 | pass |
| u0 | slew | rise | skewness | 0.116 | 0.091 | | | |
| u0 | slew | fall | std_dev | 4.06 | 4.18 | +0.12 | +2.9 | pass |
| u0 | slew | fall | mean_shift | 0.10 | 0.11 | +0.01 | +8.5 | pass |
| u0 | slew | fall | early_sigma | 3.63 | 3.79 | +0.16 | +4.4 | pass |
| u0 | slew | fall | late_sigma | 4.49 | 4.56 | +0.08 | +1.7 | pass |
| u0 | slew | fall | skewness | 0.219 | 0.121 | | | |
| u1 | delay | rise | std_dev | 7.15 | 7.32 | +0.16 | +2.3 | pass |
| u1 | delay | rise | mean_shift | 1.17 | 1.14 | -0.03 | -2.6 | pass |
| u1 | delay | rise | early_sigma | 6.63 | 6.81 | +0.18 | +2.7 | pass |
| u1 | delay | rise | late_sigma | 7.67 | 7.82 | +0.15 | +1.9 | pass |
| u1 | delay | rise | skewness | 0.040 | 0.034 | | | |
| u1 | delay | fall | std_dev | 3.76 | 3.72 | -0.04 | -1.1 | pass |
| u1 | delay | fall | mean_shift | 0.11 | 0.10 | -0.01 | -11.1 | pass |
| u1 | delay | fall | early_sigma | 3.89 | 3.86 | -0.03 | -0.8 | pass |
| u1 | delay | fall | late_sigma | 3.64 | 3.58 | -0.05 | -1.4 | pass |
| u1 | delay | fall | skewness | -0.097 | -0.102 | | | |
| u1 | slew | rise | std_dev | 0.83 | 0.83 | -0.00 | -0.1 | pass |
| u1 | slew | rise | mean_shift | 0.20 | 0.19 | -0.01 | -5.6 | pass |
| u1 | slew | rise | early_sigma | 0.77 | 0.75 | -0.02 | -2.8 | pass |
| u1 | slew | rise | late_sigma | 0.89 | 0.91 | +0.02 | +2.3 | pass |
| u1 | slew | rise | skewness | -0.020 | 0.045 | | | |
| u1 | slew | fall | std_dev | 0.54 | 0.56 | +0.02 | +4.0 | pass |
| u1 | slew | fall | mean_shift | 0.08 | 0.06 | -0.02 | -21.7 | pass |
| u1 | slew | fall | early_sigma | 0.50 | 0.51 | +0.01 | +1.8 | pass |
| u1 | slew | fall | late_sigma | 0.58 | 0.61 | +0.03 | +5.9 | pass |
| u1 | slew | fall | skewness | 0.042 | 0.128 | | | |
| u2 | delay | rise | std_dev | 22.70 | 22.87 | +0.17 | +0.7 | pass |
| u2 | delay | rise | mean_shift | 1.38 | 1.51 | +0.13 | +9.8 | pass |
| u2 | delay | rise | early_sigma | 21.50 | 21.52 | +0.02 | +0.1 | pass |
| u2 | delay | rise | late_sigma | 23.91 | 24.23 | +0.32 | +1.3 | pass |
| u2 | delay | rise | skewness | 0.074 | 0.074 | | | |
| u2 | delay | fall | std_dev | 6.66 | 7.18 | +0.52 | +7.9 | pass |
| u2 | delay | fall | mean_shift | 0.31 | 0.37 | +0.06 | +17.6 | pass |
| u2 | delay | fall | early_sigma | 7.05 | 7.54 | +0.50 | +7.1 | pass |
| u2 | delay | fall | late_sigma | 6.27 | 6.82 | +0.55 | +8.8 | pass |
| u2 | delay | fall | skewness | -0.167 | -0.140 | | | |
| u2 | slew | rise | std_dev | 0.79 | 0.87 | +0.09 | +11.2 | pass |
| u2 | slew | rise | mean_shift | 0.19 | 0.14 | -0.05 | -25.9 | pass |
| u2 | slew | rise | early_sigma | 0.70 | 0.80 | +0.10 | +14.0 | pass |
| u2 | slew | rise | late_sigma | 0.87 | 0.95 | +0.08 | +9.0 | pass |
| u2 | slew | rise | skewness | 0.059 | 0.036 | | | |
| u2 | slew | fall | std_dev | 0.22 | 0.52 | +0.30 | +138.1 | pass |
| u2 | slew | fall | mean_shift | 0.12 | 0.06 | -0.05 | -44.5 | pass |
| u2 | slew | fall | early_sigma | 0.16 | 0.50 | +0.33 | +207.4 | pass |
| u2 | slew | fall | late_sigma | 0.28 | 0.55 | +0.27 | +97.6 | pass |
| u2 | slew | fall | skewness | 0.197 | 0.012 | | | |
| u3 | delay | rise | std_dev | 50.33 | 50.51 | +0.18 | +0.4 | pass |
| u3 | delay | rise | mean_shift | 2.77 | 2.82 | +0.05 | +1.9 | pass |
| u3 | delay | rise | early_sigma | 48.29 | 48.28 | -0.01 | -0.0 | pass |
| u3 | delay | rise | late_sigma | 52.37 | 52.75 | +0.38 | +0.7 | pass |
| u3 | delay | rise | skewness | 0.050 | 0.046 | | | |
| u3 | delay | fall | std_dev | 17.40 | 17.99 | +0.60 | +3.4 | pass |
| u3 | delay | fall | mean_shift | 1.18 | 1.22 | +0.04 | +3.7 | pass |
| u3 | delay | fall | early_sigma | 18.62 | 18.76 | +0.14 | +0.8 | pass |
| u3 | delay | fall | late_sigma | 16.19 | 17.24 | +1.05 | +6.5 | pass |
| u3 | delay | fall | skewness | -0.208 | -0.149 | | | |
| u3 | slew | rise | std_dev | 15.47 | 15.46 | -0.01 | -0.1 | pass |
| u3 | slew | rise | mean_shift | 0.26 | 0.27 | +0.01 | +3.7 | pass |
| u3 | slew | rise | early_sigma | 14.59 | 14.58 | -0.01 | -0.0 | pass |
| u3 | slew | rise | late_sigma | 16.36 | 16.35 | -0.01 | -0.1 | pass |
| u3 | slew | rise | skewness | 0.117 | 0.116 | | | |
| u3 | slew | fall | std_dev | 11.78 | 11.64 | -0.14 | -1.2 | pass |
| u3 | slew | fall | mean_shift | 0.23 | 0.13 | -0.10 | -41.6 | pass |
| u3 | slew | fall | early_sigma | 10.65 | 10.53 | -0.12 | -1.1 | pass |
| u3 | slew | fall | late_sigma | 12.93 | 12.77 | -0.16 | -1.2 | pass |
| u3 | slew | fall | skewness | 0.204 | 0.219 | | | |

## Input capacitance

| pin | rise (pF) | fall (pF) |
|---|---|---|
| CLK | 0.004646 | 0.004628 |
| GATE | 0.001912 | 0.001892 |
