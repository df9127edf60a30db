# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | hold rise early sigma at u2, +4.23 ps against 3.20 ps, miss |
| SCD | nominal only, no reference set yet | | | |
| SCE | nominal only, no reference set yet | | | |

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

No reference set yet, so no moments and no LVF tables are written for this pin.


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

No reference set yet, so no moments and no LVF tables are written for this pin.
