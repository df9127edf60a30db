# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | hold rise early sigma at u2, +4.23 ps against 3.20 ps, miss |
| SCD | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | setup rise late sigma at u2, +3.69 ps against 3.15 ps, miss |
| SCE | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | hold rise late sigma at u2, +3.78 ps against 2.76 ps, miss |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value the output holds, or a clock gate's GATE history), each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__sdfxtp_1.constraints.md`, written by the views and not committed.

## D, related CLK

Nominal: 320 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.D.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: scd0_qold: SCE low, SCD low, the output holds what the old level stores; scd0_qinv: SCE low, SCD low, the output holds the inverse of what the old level stores; scd1_qold: SCE low, SCD high, the output holds what the old level stores; scd1_qinv: SCE low, SCD high, the output holds the inverse of what the old level stores.

setup (setup_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 135.50 (scd0_qold) | 271.50 (scd1_qold) | 388.50 (scd0_qold) |
| 0.5 | 55.50 (scd0_qold) | 183.00 (scd0_qold) | 286.50 (scd0_qold) |
| 1.5 | 53.00 (scd0_qold) | 176.00 (scd0_qold) | 272.00 (scd0_qold) |

setup (setup_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 207.50 (scd0_qold) | 407.00 (scd0_qold) | 732.50 (scd0_qold) |
| 0.5 | 99.50 (scd0_qold) | 299.50 (scd0_qold) | 623.00 (scd0_qold) |
| 1.5 | 32.00 (scd0_qold) | 231.50 (scd0_qold) | 552.00 (scd0_qold) |

hold (hold_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -77.00 (scd0_qinv) | -203.00 (scd0_qinv) | -286.00 (scd0_qinv) |
| 0.5 | -27.00 (scd0_qinv) | -148.00 (scd0_qinv) | -235.00 (scd0_qinv) |
| 1.5 | -29.50 (scd0_qinv) | -148.50 (scd0_qinv) | -234.50 (scd0_qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -91.50 (scd0_qinv) | -278.50 (scd0_qinv) | -508.50 (scd0_qinv) |
| 0.5 | -7.00 (scd0_qinv) | -201.50 (scd0_qinv) | -484.00 (scd0_qinv) |
| 1.5 | 51.50 (scd0_qinv) | -146.50 (scd0_qinv) | -437.50 (scd0_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of D. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | scd0_qold 19, scd1_qold 1 | what the old level stores | late sigma | u2 | +4.26 | 3.31 | miss | left out, misses the bound at 1 of the unseen points |
| setup | fall | scd0_qold 20 | what the old level stores | late sigma | u0 | +1.06 | 2.00 | pass | written |
| hold | rise | scd0_qinv 20 | the inverse of what the old level stores | early sigma | u2 | +4.23 | 3.20 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | scd0_qinv 20 | the inverse of what the old level stores | early sigma | u0 | +1.57 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.07 ± 0.45 | 10.85 ± 0.53 | 6.32 ± 0.31 | 4.21 ± 0.21 |
| 0.01 | 0.122475 | 11.52 ± 0.59 | 10.99 ± 0.55 | 9.12 ± 0.46 | 4.50 ± 0.23 |
| 0.01 | 0.5 | 29.16 ± 1.49 | 12.03 ± 0.63 | 27.98 ± 1.42 | 7.35 ± 0.39 |
| 0.01 | 1.5 | 78.61 ± 4.03 | 23.07 ± 1.18 | 76.76 ± 3.94 | 22.94 ± 1.14 |
| 0.122475 | 0.01 | 11.44 ± 0.55 | 12.59 ± 0.59 | 9.56 ± 0.45 | 7.79 ± 0.36 |
| 0.122475 | 0.122475 | 13.57 ± 0.70 | 12.75 ± 0.61 | 11.73 ± 0.61 | 8.03 ± 0.38 |
| 0.122475 | 0.5 | 30.34 ± 1.60 | 13.61 ± 0.69 | 29.36 ± 1.54 | 9.73 ± 0.50 |
| 0.122475 | 1.5 | 79.34 ± 4.11 | 23.74 ± 1.22 | 77.72 ± 4.03 | 22.60 ± 1.12 |
| 0.5 | 0.01 | 28.91 ± 1.30 | 30.77 ± 1.40 | 27.49 ± 1.25 | 25.44 ± 1.16 |
| 0.5 | 0.122475 | 30.02 ± 1.40 | 30.87 ± 1.41 | 28.59 ± 1.35 | 25.50 ± 1.17 |
| 0.5 | 0.5 | 41.49 ± 2.23 | 31.26 ± 1.44 | 40.14 ± 2.18 | 25.93 ± 1.19 |
| 0.5 | 1.5 | 85.51 ± 4.62 | 36.27 ± 1.78 | 83.78 ± 4.53 | 30.60 ± 1.52 |
| 1.5 | 0.01 | 77.09 ± 3.55 | 79.22 ± 3.67 | 72.91 ± 3.38 | 70.18 ± 3.21 |
| 1.5 | 0.122475 | 77.86 ± 3.62 | 79.16 ± 3.67 | 73.67 ± 3.44 | 70.22 ± 3.22 |
| 1.5 | 0.5 | 84.24 ± 4.16 | 79.36 ± 3.67 | 79.90 ± 3.98 | 69.78 ± 3.18 |
| 1.5 | 1.5 | 115.29 ± 6.31 | 81.47 ± 3.77 | 110.54 ± 6.08 | 69.25 ± 3.14 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.83 ± 0.64 | 1.86 ± 0.77 | -0.64 ± 0.45 | -0.65 ± 0.30 |
| 0.01 | 0.122475 | 0.71 ± 0.81 | 2.04 ± 0.78 | -0.48 ± 0.65 | -0.88 ± 0.32 |
| 0.01 | 0.5 | 1.34 ± 2.06 | 2.34 ± 0.85 | -1.24 ± 1.98 | -0.99 ± 0.52 |
| 0.01 | 1.5 | 4.48 ± 5.56 | 3.06 ± 1.63 | -4.16 ± 5.43 | -3.30 ± 1.62 |
| 0.122475 | 0.01 | 1.36 ± 0.81 | 2.46 ± 0.89 | -1.17 ± 0.68 | -1.26 ± 0.55 |
| 0.122475 | 0.122475 | 1.20 ± 0.96 | 2.16 ± 0.90 | -0.95 ± 0.83 | -1.30 ± 0.57 |
| 0.122475 | 0.5 | 1.85 ± 2.15 | 2.23 ± 0.96 | -1.89 ± 2.08 | -1.44 ± 0.69 |
| 0.122475 | 1.5 | 5.18 ± 5.61 | 3.30 ± 1.68 | -4.87 ± 5.50 | -3.18 ± 1.60 |
| 0.5 | 0.01 | 2.75 ± 2.04 | 4.08 ± 2.18 | -2.32 ± 1.94 | -2.60 ± 1.80 |
| 0.5 | 0.122475 | 2.92 ± 2.12 | 4.21 ± 2.18 | -2.22 ± 2.02 | -2.66 ± 1.80 |
| 0.5 | 0.5 | 3.26 ± 2.93 | 3.86 ± 2.21 | -3.33 ± 2.84 | -2.76 ± 1.83 |
| 0.5 | 1.5 | 6.56 ± 6.05 | 5.32 ± 2.56 | -6.38 ± 5.92 | -3.88 ± 2.16 |
| 1.5 | 0.01 | 5.42 ± 5.45 | 7.29 ± 5.60 | -5.32 ± 5.16 | -5.37 ± 4.96 |
| 1.5 | 0.122475 | 5.80 ± 5.51 | 7.57 ± 5.60 | -5.74 ± 5.21 | -5.14 ± 4.97 |
| 1.5 | 0.5 | 6.40 ± 5.96 | 7.81 ± 5.61 | -6.44 ± 5.65 | -5.37 ± 4.93 |
| 1.5 | 1.5 | 9.45 ± 8.15 | 8.84 ± 5.76 | -9.15 ± 7.82 | -6.45 ± 4.90 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.135 ± 0.168 | 0.131 ± 0.192 | -0.271 ± 0.143 | -0.157 ± 0.142 |
| 0.01 | 0.122475 | 0.110 ± 0.180 | 0.120 ± 0.197 | -0.223 ± 0.160 | -0.140 ± 0.148 |
| 0.01 | 0.5 | 0.179 ± 0.164 | 0.022 ± 0.201 | -0.261 ± 0.158 | 0.029 ± 0.168 |
| 0.01 | 1.5 | 0.310 ± 0.160 | -0.197 ± 0.169 | -0.346 ± 0.160 | 0.069 ± 0.167 |
| 0.122475 | 0.01 | -0.025 ± 0.153 | 0.118 ± 0.165 | 0.048 ± 0.154 | -0.201 ± 0.136 |
| 0.122475 | 0.122475 | -0.034 ± 0.178 | 0.107 ± 0.172 | 0.060 ± 0.181 | -0.204 ± 0.142 |
| 0.122475 | 0.5 | 0.108 ± 0.174 | 0.079 ± 0.187 | -0.152 ± 0.171 | -0.232 ± 0.164 |
| 0.122475 | 1.5 | 0.284 ± 0.163 | -0.098 ± 0.172 | -0.310 ± 0.163 | 0.045 ± 0.160 |
| 0.5 | 0.01 | -0.094 ± 0.133 | 0.091 ± 0.141 | 0.101 ± 0.138 | -0.044 ± 0.144 |
| 0.5 | 0.122475 | -0.142 ± 0.142 | 0.089 ± 0.143 | 0.159 ± 0.149 | -0.042 ± 0.145 |
| 0.5 | 0.5 | -0.160 ± 0.185 | 0.111 ± 0.148 | 0.160 ± 0.191 | -0.105 ± 0.149 |
| 0.5 | 1.5 | 0.125 ± 0.179 | 0.168 ± 0.164 | -0.147 ± 0.179 | -0.227 ± 0.150 |
| 1.5 | 0.01 | -0.084 ± 0.142 | 0.011 ± 0.146 | 0.089 ± 0.145 | 0.070 ± 0.144 |
| 1.5 | 0.122475 | -0.109 ± 0.143 | 0.009 ± 0.146 | 0.113 ± 0.146 | 0.076 ± 0.144 |
| 1.5 | 0.5 | -0.209 ± 0.156 | 0.025 ± 0.147 | 0.218 ± 0.162 | 0.063 ± 0.144 |
| 1.5 | 1.5 | -0.164 ± 0.190 | 0.098 ± 0.152 | 0.149 ± 0.194 | -0.033 ± 0.145 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 8.25 ± 0.75 | 9.60 ± 0.96 | 7.30 ± 0.55 | 4.73 ± 0.40 |
| 0.01 | 0.122475 | 10.72 ± 1.07 | 9.72 ± 1.01 | 10.19 ± 0.87 | 5.08 ± 0.43 |
| 0.01 | 0.5 | 26.41 ± 2.48 | 11.13 ± 1.28 | 31.66 ± 2.81 | 7.59 ± 0.73 |
| 0.01 | 1.5 | 66.43 ± 5.94 | 24.08 ± 2.43 | 90.03 ± 8.22 | 23.34 ± 1.95 |
| 0.122475 | 0.01 | 11.11 ± 0.96 | 11.11 ± 0.95 | 9.75 ± 0.79 | 8.91 ± 0.65 |
| 0.122475 | 0.122475 | 13.38 ± 1.34 | 11.42 ± 1.02 | 11.74 ± 1.13 | 9.19 ± 0.70 |
| 0.122475 | 0.5 | 28.27 ± 2.88 | 12.39 ± 1.28 | 31.98 ± 2.96 | 11.21 ± 0.98 |
| 0.122475 | 1.5 | 67.71 ± 6.32 | 23.68 ± 2.50 | 90.12 ± 8.27 | 23.21 ± 1.90 |
| 0.5 | 0.01 | 29.21 ± 2.30 | 28.17 ± 2.16 | 27.03 ± 2.00 | 26.80 ± 2.14 |
| 0.5 | 0.122475 | 30.94 ± 2.61 | 28.25 ± 2.20 | 27.31 ± 2.16 | 26.86 ± 2.13 |
| 0.5 | 0.5 | 43.37 ± 4.57 | 28.43 ± 2.25 | 38.42 ± 3.92 | 28.07 ± 2.28 |
| 0.5 | 1.5 | 78.61 ± 8.34 | 31.81 ± 2.87 | 91.40 ± 8.83 | 35.00 ± 2.91 |
| 1.5 | 0.01 | 78.17 ± 6.29 | 76.40 ± 6.12 | 71.82 ± 5.73 | 69.79 ± 5.54 |
| 1.5 | 0.122475 | 79.70 ± 6.55 | 76.32 ± 6.16 | 71.88 ± 5.70 | 69.57 ± 5.52 |
| 1.5 | 0.5 | 89.97 ± 8.26 | 75.86 ± 6.14 | 74.38 ± 6.36 | 69.63 ± 5.50 |
| 1.5 | 1.5 | 120.58 ± 13.08 | 74.98 ± 6.03 | 106.29 ± 11.07 | 72.40 ± 5.81 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.89 ± 0.93 | 12.10 ± 1.21 | 5.36 ± 0.48 | 3.70 ± 0.28 |
| 0.01 | 0.122475 | 12.32 ± 1.21 | 12.25 ± 1.25 | 8.07 ± 0.78 | 3.93 ± 0.33 |
| 0.01 | 0.5 | 31.93 ± 2.92 | 12.93 ± 1.28 | 24.35 ± 2.20 | 7.12 ± 0.67 |
| 0.01 | 1.5 | 91.00 ± 8.33 | 22.09 ± 1.85 | 63.75 ± 5.67 | 22.55 ± 2.23 |
| 0.122475 | 0.01 | 11.76 ± 0.99 | 14.07 ± 1.26 | 9.38 ± 0.85 | 6.68 ± 0.54 |
| 0.122475 | 0.122475 | 13.76 ± 1.33 | 14.07 ± 1.31 | 11.73 ± 1.23 | 6.88 ± 0.58 |
| 0.122475 | 0.5 | 32.41 ± 3.06 | 14.83 ± 1.45 | 26.76 ± 2.72 | 8.25 ± 0.81 |
| 0.122475 | 1.5 | 91.14 ± 8.39 | 23.81 ± 2.01 | 65.53 ± 6.11 | 21.99 ± 2.08 |
| 0.5 | 0.01 | 28.62 ± 2.03 | 33.38 ± 2.66 | 27.96 ± 2.25 | 24.07 ± 1.91 |
| 0.5 | 0.122475 | 29.11 ± 2.19 | 33.49 ± 2.69 | 29.88 ± 2.60 | 24.13 ± 1.94 |
| 0.5 | 0.5 | 39.64 ± 3.96 | 34.10 ± 2.84 | 41.89 ± 4.57 | 23.81 ± 1.94 |
| 0.5 | 1.5 | 92.45 ± 8.95 | 40.76 ± 3.69 | 76.21 ± 8.16 | 26.25 ± 2.28 |
| 1.5 | 0.01 | 76.02 ± 5.94 | 82.05 ± 6.72 | 74.02 ± 6.05 | 70.58 ± 5.62 |
| 1.5 | 0.122475 | 76.05 ± 5.91 | 82.01 ± 6.70 | 75.48 ± 6.32 | 70.88 ± 5.68 |
| 1.5 | 0.5 | 78.61 ± 6.53 | 82.85 ± 6.81 | 85.53 ± 8.06 | 69.94 ± 5.62 |
| 1.5 | 1.5 | 110.08 ± 11.32 | 87.99 ± 7.50 | 114.84 ± 12.70 | 66.10 ± 5.20 |

Search cost: 16000 searches, 8.49 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 280.9 core-seconds per sample, 56186 for the set.


## SCD, related CLK

Nominal: 320 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCD.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: d0_qold: SCE high, D low, the output holds what the old level stores; d0_qinv: SCE high, D low, the output holds the inverse of what the old level stores; d1_qold: SCE high, D high, the output holds what the old level stores; d1_qinv: SCE high, D high, the output holds the inverse of what the old level stores.

setup (setup_rising), SCD rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 163.50 (d0_qold) | 288.00 (d0_qold) | 417.00 (d0_qold) |
| 0.5 | 83.00 (d0_qold) | 204.50 (d0_qold) | 323.00 (d0_qold) |
| 1.5 | 79.50 (d0_qold) | 201.00 (d0_qold) | 316.00 (d0_qold) |

setup (setup_rising), SCD fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 274.00 (d1_qold) | 454.50 (d1_qold) | 763.00 (d1_qold) |
| 0.5 | 166.50 (d1_qold) | 347.00 (d1_qold) | 656.00 (d1_qold) |
| 1.5 | 102.00 (d0_qold) | 282.50 (d0_qold) | 589.00 (d1_qold) |

hold (hold_rising), SCD rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -98.50 (d1_qinv) | -213.00 (d1_qinv) | -312.00 (d1_qinv) |
| 0.5 | -50.50 (d1_qinv) | -166.50 (d1_qinv) | -270.50 (d1_qinv) |
| 1.5 | -53.50 (d1_qinv) | -170.00 (d1_qinv) | -276.00 (d1_qinv) |

hold (hold_rising), SCD fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -126.50 (d0_qinv) | -297.50 (d0_qinv) | -530.50 (d0_qinv) |
| 0.5 | -57.00 (d0_qinv) | -232.50 (d0_qinv) | -503.50 (d0_qinv) |
| 1.5 | -9.50 (d0_qinv) | -187.50 (d0_qinv) | -469.00 (d0_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.SCD.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of SCD. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | d0_qold 20 | what the old level stores | late sigma | u2 | +3.69 | 3.15 | miss | left out, misses the bound at 1 of the unseen points |
| setup | fall | d1_qold 16, d0_qold 4 | what the old level stores | late sigma | u0 | +0.70 | 2.00 | pass | written |
| hold | rise | d1_qinv 20 | the inverse of what the old level stores | early sigma | u2 | +3.51 | 3.06 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | d0_qinv 20 | the inverse of what the old level stores | late sigma | u0 | +0.99 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.75 ± 0.54 | 12.65 ± 0.63 | 6.83 ± 0.37 | 4.63 ± 0.24 |
| 0.01 | 0.122475 | 11.41 ± 0.55 | 12.95 ± 0.63 | 8.80 ± 0.40 | 4.93 ± 0.25 |
| 0.01 | 0.5 | 26.53 ± 1.15 | 14.41 ± 0.67 | 25.40 ± 1.11 | 7.81 ± 0.37 |
| 0.01 | 1.5 | 72.26 ± 3.19 | 24.14 ± 1.09 | 70.40 ± 3.11 | 19.76 ± 0.95 |
| 0.122475 | 0.01 | 11.77 ± 0.66 | 14.16 ± 0.67 | 9.58 ± 0.55 | 8.35 ± 0.39 |
| 0.122475 | 0.122475 | 13.15 ± 0.66 | 14.41 ± 0.68 | 11.08 ± 0.54 | 8.57 ± 0.40 |
| 0.122475 | 0.5 | 27.32 ± 1.18 | 15.74 ± 0.74 | 26.25 ± 1.12 | 10.42 ± 0.50 |
| 0.122475 | 1.5 | 72.52 ± 3.18 | 24.89 ± 1.15 | 70.76 ± 3.09 | 20.57 ± 1.00 |
| 0.5 | 0.01 | 28.56 ± 1.45 | 31.80 ± 1.44 | 26.96 ± 1.38 | 25.43 ± 1.16 |
| 0.5 | 0.122475 | 29.10 ± 1.46 | 31.95 ± 1.45 | 27.52 ± 1.39 | 25.54 ± 1.16 |
| 0.5 | 0.5 | 37.52 ± 1.78 | 32.60 ± 1.48 | 36.09 ± 1.70 | 26.45 ± 1.20 |
| 0.5 | 1.5 | 76.76 ± 3.34 | 38.04 ± 1.77 | 74.99 ± 3.24 | 31.18 ± 1.45 |
| 1.5 | 0.01 | 76.51 ± 3.69 | 79.73 ± 3.69 | 72.23 ± 3.50 | 70.02 ± 3.20 |
| 1.5 | 0.122475 | 76.77 ± 3.69 | 79.73 ± 3.69 | 72.49 ± 3.50 | 69.93 ± 3.20 |
| 1.5 | 0.5 | 80.10 ± 3.87 | 80.30 ± 3.71 | 75.80 ± 3.68 | 69.94 ± 3.18 |
| 1.5 | 1.5 | 104.11 ± 4.92 | 83.25 ± 3.80 | 99.71 ± 4.70 | 71.04 ± 3.17 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 2.12 ± 0.69 | 2.35 ± 0.89 | -1.44 ± 0.48 | -0.73 ± 0.33 |
| 0.01 | 0.122475 | 2.47 ± 0.81 | 2.39 ± 0.92 | -1.78 ± 0.62 | -0.74 ± 0.35 |
| 0.01 | 0.5 | 4.12 ± 1.88 | 2.29 ± 1.02 | -3.60 ± 1.80 | -0.64 ± 0.55 |
| 0.01 | 1.5 | 10.28 ± 5.11 | 2.62 ± 1.71 | -9.45 ± 4.98 | -2.16 ± 1.40 |
| 0.122475 | 0.01 | 2.43 ± 0.83 | 2.52 ± 1.00 | -1.83 ± 0.68 | -1.63 ± 0.59 |
| 0.122475 | 0.122475 | 2.80 ± 0.93 | 2.58 ± 1.02 | -2.14 ± 0.78 | -1.19 ± 0.61 |
| 0.122475 | 0.5 | 4.50 ± 1.93 | 2.60 ± 1.11 | -4.18 ± 1.86 | -1.21 ± 0.74 |
| 0.122475 | 1.5 | 10.43 ± 5.13 | 3.37 ± 1.76 | -10.09 ± 5.00 | -2.28 ± 1.45 |
| 0.5 | 0.01 | 3.61 ± 2.02 | 4.17 ± 2.25 | -3.32 ± 1.91 | -2.70 ± 1.80 |
| 0.5 | 0.122475 | 4.04 ± 2.06 | 4.13 ± 2.26 | -3.79 ± 1.95 | -2.85 ± 1.81 |
| 0.5 | 0.5 | 5.60 ± 2.65 | 4.31 ± 2.30 | -5.26 ± 2.55 | -2.77 ± 1.87 |
| 0.5 | 1.5 | 12.08 ± 5.43 | 4.69 ± 2.69 | -11.57 ± 5.30 | -3.34 ± 2.20 |
| 1.5 | 0.01 | 6.80 ± 5.41 | 7.62 ± 5.64 | -6.38 ± 5.11 | -5.32 ± 4.95 |
| 1.5 | 0.122475 | 7.02 ± 5.43 | 7.34 ± 5.64 | -6.89 ± 5.13 | -5.56 ± 4.94 |
| 1.5 | 0.5 | 8.58 ± 5.66 | 7.48 ± 5.68 | -8.59 ± 5.36 | -5.35 ± 4.95 |
| 1.5 | 1.5 | 15.15 ± 7.36 | 8.45 ± 5.89 | -14.60 ± 7.05 | -5.73 ± 5.02 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.041 ± 0.189 | 0.095 ± 0.169 | -0.208 ± 0.187 | 0.137 ± 0.152 |
| 0.01 | 0.122475 | -0.196 ± 0.132 | 0.077 ± 0.164 | 0.022 ± 0.122 | 0.089 ± 0.148 |
| 0.01 | 0.5 | 0.012 ± 0.112 | 0.005 ± 0.148 | -0.098 ± 0.119 | 0.081 ± 0.129 |
| 0.01 | 1.5 | 0.128 ± 0.118 | -0.147 ± 0.145 | -0.157 ± 0.121 | 0.209 ± 0.141 |
| 0.122475 | 0.01 | -0.042 ± 0.190 | 0.051 ± 0.153 | -0.062 ± 0.211 | 0.018 ± 0.133 |
| 0.122475 | 0.122475 | -0.200 ± 0.148 | 0.036 ± 0.152 | 0.123 ± 0.151 | 0.006 ± 0.138 |
| 0.122475 | 0.5 | -0.031 ± 0.109 | -0.004 ± 0.153 | -0.034 ± 0.108 | -0.014 ± 0.150 |
| 0.122475 | 1.5 | 0.110 ± 0.115 | -0.115 ± 0.156 | -0.133 ± 0.117 | 0.148 ± 0.144 |
| 0.5 | 0.01 | -0.008 ± 0.176 | 0.022 ± 0.144 | -0.002 ± 0.183 | 0.044 ± 0.145 |
| 0.5 | 0.122475 | -0.055 ± 0.173 | 0.020 ± 0.144 | 0.040 ± 0.178 | 0.037 ± 0.143 |
| 0.5 | 0.5 | -0.100 ± 0.141 | 0.028 ± 0.142 | 0.076 ± 0.141 | 0.012 ± 0.138 |
| 0.5 | 1.5 | 0.027 ± 0.110 | 0.002 ± 0.155 | -0.051 ± 0.109 | 0.039 ± 0.156 |
| 1.5 | 0.01 | -0.039 ± 0.159 | -0.021 ± 0.146 | 0.036 ± 0.163 | 0.109 ± 0.144 |
| 1.5 | 0.122475 | -0.048 ± 0.159 | -0.017 ± 0.146 | 0.047 ± 0.163 | 0.107 ± 0.144 |
| 1.5 | 0.5 | -0.083 ± 0.162 | -0.008 ± 0.144 | 0.078 ± 0.165 | 0.101 ± 0.140 |
| 1.5 | 1.5 | -0.088 ± 0.139 | 0.004 ± 0.139 | 0.073 ± 0.138 | 0.104 ± 0.134 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.22 ± 0.98 | 11.33 ± 0.98 | 7.94 ± 0.85 | 4.59 ± 0.36 |
| 0.01 | 0.122475 | 11.58 ± 0.94 | 11.72 ± 0.99 | 9.30 ± 0.68 | 4.98 ± 0.40 |
| 0.01 | 0.5 | 25.02 ± 1.57 | 13.62 ± 1.14 | 27.71 ± 1.86 | 7.74 ± 0.61 |
| 0.01 | 1.5 | 64.75 ± 4.40 | 24.85 ± 2.13 | 78.47 ± 5.32 | 18.66 ± 1.38 |
| 0.122475 | 0.01 | 11.18 ± 1.24 | 13.00 ± 1.02 | 10.45 ± 1.23 | 8.83 ± 0.63 |
| 0.122475 | 0.122475 | 13.39 ± 1.25 | 13.32 ± 1.06 | 11.18 ± 0.88 | 8.94 ± 0.66 |
| 0.122475 | 0.5 | 26.19 ± 1.68 | 14.90 ± 1.31 | 28.04 ± 1.67 | 10.88 ± 0.85 |
| 0.122475 | 1.5 | 65.52 ± 4.37 | 25.04 ± 2.36 | 78.31 ± 5.09 | 19.99 ± 1.54 |
| 0.5 | 0.01 | 27.46 ± 2.64 | 30.09 ± 2.31 | 28.08 ± 2.85 | 25.83 ± 2.06 |
| 0.5 | 0.122475 | 28.46 ± 2.82 | 30.29 ± 2.34 | 28.29 ± 2.66 | 26.07 ± 2.07 |
| 0.5 | 0.5 | 37.32 ± 3.35 | 30.76 ± 2.41 | 36.63 ± 2.50 | 27.23 ± 2.09 |
| 0.5 | 1.5 | 71.80 ± 4.86 | 36.45 ± 3.39 | 80.53 ± 4.72 | 31.75 ± 2.38 |
| 1.5 | 0.01 | 75.55 ± 6.52 | 77.94 ± 6.26 | 73.19 ± 6.67 | 68.40 ± 5.43 |
| 1.5 | 0.122475 | 76.07 ± 6.67 | 77.90 ± 6.24 | 73.28 ± 6.55 | 68.47 ± 5.43 |
| 1.5 | 0.5 | 80.19 ± 7.53 | 78.09 ± 6.16 | 76.05 ± 6.44 | 68.60 ± 5.36 |
| 1.5 | 1.5 | 103.16 ± 9.22 | 80.28 ± 6.20 | 101.34 ± 6.75 | 69.67 ± 5.14 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 10.28 ± 1.06 | 13.97 ± 1.34 | 5.72 ± 0.54 | 4.67 ± 0.44 |
| 0.01 | 0.122475 | 11.25 ± 0.81 | 14.19 ± 1.32 | 8.29 ± 0.55 | 4.87 ± 0.44 |
| 0.01 | 0.5 | 28.05 ± 1.84 | 15.21 ± 1.21 | 23.10 ± 1.55 | 7.88 ± 0.59 |
| 0.01 | 1.5 | 79.81 ± 5.36 | 23.45 ± 1.68 | 62.38 ± 4.35 | 20.89 ± 1.80 |
| 0.122475 | 0.01 | 12.36 ± 1.29 | 15.32 ± 1.36 | 8.70 ± 0.98 | 7.87 ± 0.65 |
| 0.122475 | 0.122475 | 12.93 ± 0.98 | 15.50 ± 1.36 | 10.97 ± 1.00 | 8.20 ± 0.69 |
| 0.122475 | 0.5 | 28.45 ± 1.75 | 16.57 ± 1.35 | 24.45 ± 1.58 | 9.95 ± 0.90 |
| 0.122475 | 1.5 | 79.54 ± 5.19 | 24.75 ± 1.85 | 63.24 ± 4.28 | 21.16 ± 1.87 |
| 0.5 | 0.01 | 29.66 ± 2.90 | 33.50 ± 2.74 | 25.83 ± 2.54 | 25.03 ± 2.02 |
| 0.5 | 0.122475 | 29.74 ± 2.72 | 33.61 ± 2.74 | 26.75 ± 2.70 | 25.01 ± 1.99 |
| 0.5 | 0.5 | 37.73 ± 2.58 | 34.43 ± 2.76 | 35.56 ± 3.19 | 25.66 ± 2.00 |
| 0.5 | 1.5 | 81.72 ± 4.83 | 39.64 ± 3.10 | 69.44 ± 4.68 | 30.61 ± 2.91 |
| 1.5 | 0.01 | 77.46 ± 6.92 | 81.52 ± 6.71 | 71.27 ± 6.28 | 71.66 ± 5.73 |
| 1.5 | 0.122475 | 77.46 ± 6.82 | 81.55 ± 6.72 | 71.70 ± 6.43 | 71.41 ± 5.70 |
| 1.5 | 0.5 | 80.01 ± 6.70 | 82.51 ± 6.75 | 75.56 ± 7.27 | 71.30 ± 5.56 |
| 1.5 | 1.5 | 105.08 ± 7.05 | 86.23 ± 6.83 | 98.09 ± 8.72 | 72.42 ± 5.48 |

Search cost: 16000 searches, 8.31 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 264.7 core-seconds per sample, 52931 for the set.


## SCE, related CLK

Nominal: 320 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCE.csv, 0 failed, 12.1 transients per search on average and 14 at most.

Polarities: d0scd1_qold: D low, SCD high, the output holds what the old level stores; d0scd1_qinv: D low, SCD high, the output holds the inverse of what the old level stores; d1scd0_qold: D high, SCD low, the output holds what the old level stores; d1scd0_qinv: D high, SCD low, the output holds the inverse of what the old level stores.

setup (setup_rising), SCE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 275.50 (d1scd0_qold) | 358.00 (d1scd0_qold) | 421.00 (d0scd1_qold) |
| 0.5 | 168.00 (d1scd0_qold) | 251.00 (d1scd0_qold) | 320.50 (d0scd1_qold) |
| 1.5 | 102.00 (d1scd0_qold) | 199.50 (d0scd1_qold) | 308.50 (d0scd1_qold) |

setup (setup_rising), SCE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 218.50 (d0scd1_qold) | 398.00 (d1scd0_qold) | 681.00 (d0scd1_qold) |
| 0.5 | 132.00 (d1scd0_qold) | 317.00 (d1scd0_qold) | 573.50 (d0scd1_qold) |
| 1.5 | 128.50 (d1scd0_qold) | 312.50 (d1scd0_qold) | 533.50 (d1scd0_qold) |

hold (hold_rising), SCE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -86.50 (d0scd1_qinv) | -217.50 (d0scd1_qinv) | -261.00 (d1scd0_qinv) |
| 0.5 | -38.50 (d0scd1_qinv) | -156.00 (d1scd0_qinv) | -182.50 (d1scd0_qinv) |
| 1.5 | -18.50 (d1scd0_qinv) | -103.00 (d1scd0_qinv) | -130.50 (d1scd0_qinv) |

hold (hold_rising), SCE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -99.50 (d0scd1_qinv) | -266.00 (d0scd1_qinv) | -484.50 (d0scd1_qinv) |
| 0.5 | -13.50 (d0scd1_qinv) | -185.00 (d0scd1_qinv) | -440.50 (d0scd1_qinv) |
| 1.5 | 46.00 (d0scd1_qinv) | -129.50 (d0scd1_qinv) | -391.00 (d0scd1_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.SCE.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of SCE. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | d1scd0_qold 14, d0scd1_qold 6 | what the old level stores | late sigma | u2 | +4.75 | 3.55 | miss | left out, misses the bound at 2 of the unseen points |
| setup | fall | d1scd0_qold 11, d0scd1_qold 9 | what the old level stores | late sigma | u2 | +2.25 | 2.41 | pass | written |
| hold | rise | d0scd1_qinv 10, d1scd0_qinv 10 | the inverse of what the old level stores | late sigma | u2 | +3.78 | 2.76 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | d0scd1_qinv 20 | the inverse of what the old level stores | early sigma | u0 | +1.16 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 12.55 ± 0.67 | 10.94 ± 0.54 | 6.32 ± 0.33 | 4.29 ± 0.21 |
| 0.01 | 0.122475 | 14.48 ± 0.83 | 10.58 ± 0.50 | 9.07 ± 0.47 | 4.62 ± 0.21 |
| 0.01 | 0.5 | 30.50 ± 1.51 | 13.84 ± 0.71 | 28.24 ± 1.46 | 7.74 ± 0.36 |
| 0.01 | 1.5 | 84.16 ± 4.39 | 24.08 ± 1.19 | 75.78 ± 3.46 | 21.09 ± 1.07 |
| 0.122475 | 0.01 | 14.03 ± 0.70 | 12.69 ± 0.59 | 9.12 ± 0.52 | 7.88 ± 0.36 |
| 0.122475 | 0.122475 | 15.77 ± 0.85 | 12.90 ± 0.58 | 11.14 ± 0.62 | 8.18 ± 0.37 |
| 0.122475 | 0.5 | 31.06 ± 1.53 | 14.49 ± 0.60 | 28.92 ± 1.53 | 10.43 ± 0.47 |
| 0.122475 | 1.5 | 84.48 ± 4.44 | 24.97 ± 1.16 | 75.83 ± 3.44 | 21.96 ± 1.05 |
| 0.5 | 0.01 | 31.48 ± 1.42 | 29.35 ± 1.26 | 26.80 ± 1.36 | 25.30 ± 1.16 |
| 0.5 | 0.122475 | 32.14 ± 1.46 | 29.34 ± 1.26 | 27.52 ± 1.44 | 25.37 ± 1.16 |
| 0.5 | 0.5 | 41.33 ± 1.98 | 30.42 ± 1.31 | 37.37 ± 1.78 | 26.46 ± 1.19 |
| 0.5 | 1.5 | 88.41 ± 4.79 | 38.39 ± 1.65 | 78.70 ± 3.59 | 32.60 ± 1.44 |
| 1.5 | 0.01 | 79.38 ± 3.65 | 77.08 ± 3.47 | 70.25 ± 3.19 | 69.76 ± 3.19 |
| 1.5 | 0.122475 | 79.45 ± 3.62 | 77.03 ± 3.47 | 70.49 ± 3.17 | 69.81 ± 3.20 |
| 1.5 | 0.5 | 81.72 ± 4.29 | 77.45 ± 3.42 | 74.66 ± 3.39 | 69.76 ± 3.17 |
| 1.5 | 1.5 | 113.67 ± 6.37 | 81.08 ± 3.60 | 100.66 ± 4.70 | 71.54 ± 3.16 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 2.44 ± 0.89 | 1.96 ± 0.77 | -1.07 ± 0.45 | -0.73 ± 0.30 |
| 0.01 | 0.122475 | 2.65 ± 1.02 | 0.88 ± 0.75 | -1.08 ± 0.64 | -1.00 ± 0.33 |
| 0.01 | 0.5 | 4.09 ± 2.16 | 0.78 ± 0.98 | -1.39 ± 2.00 | -1.35 ± 0.55 |
| 0.01 | 1.5 | 7.84 ± 5.95 | 4.79 ± 1.70 | -5.94 ± 5.36 | -4.64 ± 1.49 |
| 0.122475 | 0.01 | 2.63 ± 0.99 | 2.46 ± 0.90 | -1.42 ± 0.64 | -1.28 ± 0.56 |
| 0.122475 | 0.122475 | 2.83 ± 1.12 | 2.36 ± 0.91 | -1.28 ± 0.79 | -1.40 ± 0.58 |
| 0.122475 | 0.5 | 4.16 ± 2.20 | 2.59 ± 1.02 | -1.89 ± 2.05 | -1.60 ± 0.74 |
| 0.122475 | 1.5 | 8.22 ± 5.97 | 4.87 ± 1.77 | -6.39 ± 5.36 | -4.58 ± 1.55 |
| 0.5 | 0.01 | 4.65 ± 2.23 | 2.59 ± 2.08 | -2.88 ± 1.89 | -2.62 ± 1.79 |
| 0.5 | 0.122475 | 4.29 ± 2.27 | 2.99 ± 2.07 | -2.78 ± 1.95 | -2.85 ± 1.79 |
| 0.5 | 0.5 | 5.62 ± 2.92 | 2.59 ± 2.15 | -4.11 ± 2.64 | -3.23 ± 1.87 |
| 0.5 | 1.5 | 9.88 ± 6.25 | 6.47 ± 2.71 | -8.09 ± 5.57 | -5.47 ± 2.31 |
| 1.5 | 0.01 | 7.93 ± 5.61 | 5.48 ± 5.45 | -5.68 ± 4.97 | -5.26 ± 4.93 |
| 1.5 | 0.122475 | 7.82 ± 5.62 | 5.72 ± 5.45 | -5.67 ± 4.98 | -4.99 ± 4.94 |
| 1.5 | 0.5 | 7.70 ± 5.78 | 5.89 ± 5.48 | -7.08 ± 5.28 | -5.51 ± 4.93 |
| 1.5 | 1.5 | 12.50 ± 8.04 | 7.03 ± 5.73 | -10.55 ± 7.12 | -7.70 ± 5.06 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.137 ± 0.204 | 0.156 ± 0.195 | -0.117 ± 0.178 | -0.168 ± 0.136 |
| 0.01 | 0.122475 | 0.234 ± 0.231 | 0.216 ± 0.137 | -0.075 ± 0.174 | -0.075 ± 0.125 |
| 0.01 | 0.5 | 0.172 ± 0.174 | 0.294 ± 0.164 | -0.053 ± 0.188 | 0.035 ± 0.125 |
| 0.01 | 1.5 | 0.097 ± 0.194 | 0.313 ± 0.140 | -0.041 ± 0.141 | -0.032 ± 0.149 |
| 0.122475 | 0.01 | 0.084 ± 0.176 | 0.118 ± 0.164 | -0.004 ± 0.213 | -0.191 ± 0.134 |
| 0.122475 | 0.122475 | 0.156 ± 0.207 | 0.127 ± 0.154 | -0.000 ± 0.202 | -0.200 ± 0.129 |
| 0.122475 | 0.5 | 0.171 ± 0.177 | 0.165 ± 0.123 | -0.042 ± 0.188 | -0.166 ± 0.133 |
| 0.122475 | 1.5 | 0.094 ± 0.194 | 0.258 ± 0.127 | -0.061 ± 0.143 | -0.109 ± 0.140 |
| 0.5 | 0.01 | 0.039 ± 0.132 | -0.084 ± 0.122 | 0.019 ± 0.180 | -0.040 ± 0.143 |
| 0.5 | 0.122475 | 0.058 ± 0.122 | -0.085 ± 0.122 | 0.020 ± 0.191 | -0.048 ± 0.143 |
| 0.5 | 0.5 | 0.145 ± 0.160 | -0.087 ± 0.127 | -0.166 ± 0.152 | -0.085 ± 0.136 |
| 0.5 | 1.5 | 0.081 ± 0.190 | 0.155 ± 0.125 | -0.113 ± 0.148 | -0.143 ± 0.129 |
| 1.5 | 0.01 | -0.007 ± 0.141 | -0.089 ± 0.135 | 0.086 ± 0.138 | 0.080 ± 0.143 |
| 1.5 | 0.122475 | -0.001 ± 0.131 | -0.089 ± 0.134 | 0.070 ± 0.128 | 0.079 ± 0.143 |
| 1.5 | 0.5 | -0.030 ± 0.187 | -0.103 ± 0.130 | -0.014 ± 0.119 | 0.074 ± 0.140 |
| 1.5 | 1.5 | 0.031 ± 0.198 | -0.100 ± 0.137 | -0.131 ± 0.146 | 0.043 ± 0.132 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 10.97 ± 1.07 | 9.53 ± 0.95 | 7.01 ± 0.73 | 4.85 ± 0.39 |
| 0.01 | 0.122475 | 12.11 ± 1.38 | 9.28 ± 0.78 | 9.74 ± 1.01 | 5.11 ± 0.37 |
| 0.01 | 0.5 | 26.82 ± 2.38 | 11.80 ± 1.07 | 29.36 ± 3.30 | 8.07 ± 0.54 |
| 0.01 | 1.5 | 77.94 ± 7.18 | 19.18 ± 1.61 | 79.15 ± 6.17 | 22.93 ± 1.86 |
| 0.122475 | 0.01 | 12.63 ± 1.08 | 11.20 ± 0.94 | 9.61 ± 1.15 | 8.97 ± 0.65 |
| 0.122475 | 0.122475 | 13.74 ± 1.42 | 11.39 ± 0.89 | 11.57 ± 1.37 | 9.37 ± 0.66 |
| 0.122475 | 0.5 | 27.32 ± 2.45 | 12.58 ± 0.80 | 30.10 ± 3.39 | 11.73 ± 0.81 |
| 0.122475 | 1.5 | 78.21 ± 7.24 | 20.51 ± 1.57 | 80.02 ± 6.31 | 24.55 ± 1.79 |
| 0.5 | 0.01 | 29.38 ± 2.12 | 29.58 ± 2.18 | 27.54 ± 2.76 | 26.63 ± 2.12 |
| 0.5 | 0.122475 | 29.89 ± 2.09 | 29.46 ± 2.18 | 28.21 ± 3.03 | 26.86 ± 2.14 |
| 0.5 | 0.5 | 36.82 ± 3.15 | 30.72 ± 2.38 | 41.51 ± 3.60 | 28.53 ± 2.16 |
| 0.5 | 1.5 | 81.95 ± 7.85 | 33.61 ± 2.54 | 85.38 ± 7.09 | 36.51 ± 2.21 |
| 1.5 | 0.01 | 76.96 ± 5.96 | 78.32 ± 6.07 | 69.47 ± 5.37 | 69.02 ± 5.45 |
| 1.5 | 0.122475 | 76.89 ± 5.65 | 78.16 ± 6.05 | 70.20 ± 5.18 | 69.02 ± 5.50 |
| 1.5 | 0.5 | 80.24 ± 7.90 | 79.03 ± 5.99 | 77.49 ± 5.55 | 69.30 ± 5.41 |
| 1.5 | 1.5 | 107.92 ± 11.30 | 82.36 ± 6.72 | 110.07 ± 9.26 | 72.73 ± 5.08 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 14.13 ± 1.63 | 12.35 ± 1.26 | 5.64 ± 0.51 | 3.72 ± 0.28 |
| 0.01 | 0.122475 | 16.87 ± 2.13 | 11.90 ± 0.88 | 8.41 ± 0.72 | 4.13 ± 0.29 |
| 0.01 | 0.5 | 34.21 ± 3.36 | 15.92 ± 1.48 | 27.11 ± 2.38 | 7.42 ± 0.59 |
| 0.01 | 1.5 | 90.41 ± 10.19 | 29.04 ± 2.21 | 72.41 ± 5.55 | 19.24 ± 1.76 |
| 0.122475 | 0.01 | 15.42 ± 1.58 | 14.18 ± 1.26 | 8.62 ± 0.96 | 6.78 ± 0.54 |
| 0.122475 | 0.122475 | 17.81 ± 2.04 | 14.42 ± 1.20 | 10.72 ± 1.09 | 6.99 ± 0.53 |
| 0.122475 | 0.5 | 34.81 ± 3.45 | 16.42 ± 1.06 | 27.75 ± 2.52 | 9.13 ± 0.73 |
| 0.122475 | 1.5 | 90.76 ± 10.23 | 29.47 ± 2.01 | 71.65 ± 5.51 | 19.37 ± 1.68 |
| 0.5 | 0.01 | 33.57 ± 2.59 | 29.12 ± 1.80 | 26.06 ± 2.50 | 23.98 ± 1.90 |
| 0.5 | 0.122475 | 34.40 ± 2.53 | 29.22 ± 1.80 | 26.84 ± 2.67 | 23.89 ± 1.88 |
| 0.5 | 0.5 | 45.87 ± 4.11 | 30.11 ± 1.87 | 33.25 ± 2.71 | 24.38 ± 1.83 |
| 0.5 | 1.5 | 94.89 ± 10.57 | 43.20 ± 2.65 | 72.06 ± 5.54 | 28.72 ± 2.40 |
| 1.5 | 0.01 | 81.79 ± 6.56 | 75.86 ± 5.57 | 71.03 ± 5.45 | 70.50 ± 5.61 |
| 1.5 | 0.122475 | 82.00 ± 6.26 | 75.90 ± 5.54 | 70.80 ± 5.14 | 70.61 ± 5.60 |
| 1.5 | 0.5 | 83.20 ± 8.87 | 75.89 ± 5.22 | 71.84 ± 4.99 | 70.22 ± 5.42 |
| 1.5 | 1.5 | 119.43 ± 13.57 | 79.83 ± 5.47 | 91.29 ± 7.10 | 70.35 ± 5.30 |

Search cost: 16000 searches, 8.36 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 400.7 core-seconds per sample, 80131 for the set.
