# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | setup rise late sigma at u2, +4.35 ps against 3.30 ps, miss |
| SCD | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | setup rise late sigma at u2, +3.78 ps against 3.15 ps, miss |
| SCE | 200 samples, 0 failed | setup fall, hold fall | setup rise, hold rise | hold rise late sigma at u2, +3.73 ps against 2.76 ps, miss |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value the output holds, or a clock gate's GATE history), each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__sdfxtp_1.constraints.md`, written by the views and not committed.

## D, related CLK

Nominal: 320 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.D.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: scd0_qold: SCE low, SCD low, the output holds what the old level stores; scd0_qinv: SCE low, SCD low, the output holds the inverse of what the old level stores; scd1_qold: SCE low, SCD high, the output holds what the old level stores; scd1_qinv: SCE low, SCD high, the output holds the inverse of what the old level stores.

setup (setup_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 135.50 (scd1_qold) | 271.50 (scd1_qold) | 388.50 (scd0_qold) |
| 0.5 | 55.50 (scd0_qold) | 182.50 (scd0_qold) | 286.50 (scd0_qold) |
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
| 0.01 | -66.00 (scd0_qinv) | -201.50 (scd0_qinv) | -286.00 (scd0_qinv) |
| 0.5 | -26.00 (scd0_qinv) | -146.50 (scd0_qinv) | -235.00 (scd0_qinv) |
| 1.5 | -29.50 (scd0_qinv) | -148.50 (scd0_qinv) | -234.50 (scd0_qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -91.00 (scd0_qinv) | -278.00 (scd0_qinv) | -507.00 (scd0_qinv) |
| 0.5 | -7.00 (scd0_qinv) | -201.00 (scd0_qinv) | -483.50 (scd0_qinv) |
| 1.5 | 51.50 (scd0_qinv) | -146.50 (scd0_qinv) | -437.50 (scd0_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of D. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | scd0_qold 13, scd1_qold 7 | what the old level stores | late sigma | u2 | +4.35 | 3.30 | miss | left out, misses the bound at 1 of the unseen points |
| setup | fall | scd0_qold 20 | what the old level stores | late sigma | u0 | +1.11 | 2.00 | pass | written |
| hold | rise | scd0_qinv 19, scd1_qinv 1 | the inverse of what the old level stores | early sigma | u2 | +4.15 | 3.20 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | scd0_qinv 20 | the inverse of what the old level stores | early sigma | u0 | +1.74 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.06 ± 0.46 | 10.84 ± 0.53 | 5.72 ± 0.28 | 4.21 ± 0.21 |
| 0.01 | 0.122475 | 11.54 ± 0.60 | 10.98 ± 0.55 | 8.93 ± 0.46 | 4.50 ± 0.23 |
| 0.01 | 0.5 | 29.15 ± 1.49 | 12.03 ± 0.63 | 28.06 ± 1.42 | 7.36 ± 0.39 |
| 0.01 | 1.5 | 78.61 ± 4.03 | 23.07 ± 1.18 | 76.75 ± 3.93 | 22.95 ± 1.13 |
| 0.122475 | 0.01 | 11.45 ± 0.55 | 12.59 ± 0.59 | 8.75 ± 0.42 | 7.80 ± 0.36 |
| 0.122475 | 0.122475 | 13.55 ± 0.70 | 12.74 ± 0.61 | 11.58 ± 0.60 | 8.04 ± 0.38 |
| 0.122475 | 0.5 | 30.33 ± 1.60 | 13.61 ± 0.69 | 29.44 ± 1.54 | 9.72 ± 0.50 |
| 0.122475 | 1.5 | 79.34 ± 4.11 | 23.74 ± 1.22 | 77.73 ± 4.03 | 22.59 ± 1.12 |
| 0.5 | 0.01 | 28.92 ± 1.30 | 30.78 ± 1.40 | 27.35 ± 1.25 | 25.42 ± 1.16 |
| 0.5 | 0.122475 | 30.01 ± 1.40 | 30.86 ± 1.41 | 28.36 ± 1.34 | 25.50 ± 1.17 |
| 0.5 | 0.5 | 41.49 ± 2.23 | 31.26 ± 1.44 | 40.19 ± 2.18 | 25.91 ± 1.19 |
| 0.5 | 1.5 | 85.51 ± 4.62 | 36.27 ± 1.78 | 83.78 ± 4.53 | 30.59 ± 1.52 |
| 1.5 | 0.01 | 77.09 ± 3.55 | 79.23 ± 3.67 | 72.91 ± 3.38 | 70.19 ± 3.21 |
| 1.5 | 0.122475 | 77.86 ± 3.62 | 79.16 ± 3.67 | 73.67 ± 3.44 | 70.23 ± 3.22 |
| 1.5 | 0.5 | 84.24 ± 4.16 | 79.36 ± 3.67 | 79.90 ± 3.98 | 69.77 ± 3.18 |
| 1.5 | 1.5 | 115.29 ± 6.31 | 81.48 ± 3.77 | 110.53 ± 6.08 | 69.24 ± 3.14 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.63 ± 0.64 | 1.84 ± 0.77 | -0.37 ± 0.40 | -1.03 ± 0.30 |
| 0.01 | 0.122475 | 0.58 ± 0.82 | 2.04 ± 0.78 | -0.45 ± 0.63 | -0.74 ± 0.32 |
| 0.01 | 0.5 | 1.31 ± 2.06 | 2.33 ± 0.85 | -1.08 ± 1.98 | -1.19 ± 0.52 |
| 0.01 | 1.5 | 4.45 ± 5.56 | 3.05 ± 1.63 | -3.94 ± 5.43 | -4.05 ± 1.62 |
| 0.122475 | 0.01 | 1.21 ± 0.81 | 2.43 ± 0.89 | -0.98 ± 0.62 | -1.19 ± 0.55 |
| 0.122475 | 0.122475 | 1.12 ± 0.96 | 2.15 ± 0.90 | -1.08 ± 0.82 | -1.23 ± 0.57 |
| 0.122475 | 0.5 | 1.81 ± 2.14 | 2.22 ± 0.96 | -1.79 ± 2.08 | -1.79 ± 0.69 |
| 0.122475 | 1.5 | 5.15 ± 5.61 | 3.29 ± 1.68 | -4.83 ± 5.50 | -3.76 ± 1.60 |
| 0.5 | 0.01 | 2.73 ± 2.04 | 4.06 ± 2.18 | -2.54 ± 1.93 | -2.55 ± 1.80 |
| 0.5 | 0.122475 | 2.88 ± 2.12 | 4.19 ± 2.18 | -2.60 ± 2.01 | -2.63 ± 1.80 |
| 0.5 | 0.5 | 3.73 ± 2.93 | 3.85 ± 2.21 | -3.12 ± 2.84 | -3.22 ± 1.83 |
| 0.5 | 1.5 | 6.56 ± 6.05 | 5.31 ± 2.56 | -6.36 ± 5.92 | -4.28 ± 2.16 |
| 1.5 | 0.01 | 5.43 ± 5.45 | 7.28 ± 5.60 | -5.30 ± 5.16 | -5.35 ± 4.96 |
| 1.5 | 0.122475 | 5.81 ± 5.51 | 7.56 ± 5.60 | -5.71 ± 5.21 | -5.62 ± 4.97 |
| 1.5 | 0.5 | 6.40 ± 5.96 | 7.79 ± 5.61 | -6.41 ± 5.65 | -5.34 ± 4.93 |
| 1.5 | 1.5 | 9.45 ± 8.15 | 8.83 ± 5.76 | -9.12 ± 7.82 | -6.39 ± 4.90 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.141 ± 0.170 | 0.134 ± 0.192 | -0.252 ± 0.157 | -0.143 ± 0.141 |
| 0.01 | 0.122475 | 0.100 ± 0.182 | 0.121 ± 0.197 | -0.214 ± 0.166 | -0.143 ± 0.151 |
| 0.01 | 0.5 | 0.180 ± 0.164 | 0.022 ± 0.201 | -0.257 ± 0.158 | 0.028 ± 0.170 |
| 0.01 | 1.5 | 0.310 ± 0.160 | -0.196 ± 0.169 | -0.346 ± 0.160 | 0.062 ± 0.163 |
| 0.122475 | 0.01 | -0.012 ± 0.154 | 0.117 ± 0.166 | 0.095 ± 0.155 | -0.198 ± 0.137 |
| 0.122475 | 0.122475 | -0.031 ± 0.178 | 0.107 ± 0.172 | 0.073 ± 0.184 | -0.195 ± 0.142 |
| 0.122475 | 0.5 | 0.106 ± 0.174 | 0.080 ± 0.187 | -0.152 ± 0.171 | -0.227 ± 0.162 |
| 0.122475 | 1.5 | 0.284 ± 0.163 | -0.097 ± 0.172 | -0.310 ± 0.163 | 0.048 ± 0.158 |
| 0.5 | 0.01 | -0.095 ± 0.134 | 0.092 ± 0.141 | 0.105 ± 0.138 | -0.043 ± 0.144 |
| 0.5 | 0.122475 | -0.141 ± 0.142 | 0.088 ± 0.142 | 0.166 ± 0.149 | -0.043 ± 0.144 |
| 0.5 | 0.5 | -0.159 ± 0.185 | 0.112 ± 0.148 | 0.161 ± 0.191 | -0.104 ± 0.148 |
| 0.5 | 1.5 | 0.125 ± 0.179 | 0.168 ± 0.164 | -0.147 ± 0.179 | -0.228 ± 0.149 |
| 1.5 | 0.01 | -0.084 ± 0.142 | 0.011 ± 0.146 | 0.089 ± 0.145 | 0.070 ± 0.144 |
| 1.5 | 0.122475 | -0.109 ± 0.143 | 0.009 ± 0.146 | 0.114 ± 0.146 | 0.076 ± 0.144 |
| 1.5 | 0.5 | -0.209 ± 0.156 | 0.025 ± 0.147 | 0.218 ± 0.162 | 0.063 ± 0.144 |
| 1.5 | 1.5 | -0.164 ± 0.190 | 0.098 ± 0.152 | 0.149 ± 0.194 | -0.033 ± 0.146 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 8.28 ± 0.76 | 9.58 ± 0.96 | 6.49 ± 0.53 | 4.82 ± 0.39 |
| 0.01 | 0.122475 | 10.84 ± 1.08 | 9.72 ± 1.01 | 9.93 ± 0.88 | 5.03 ± 0.43 |
| 0.01 | 0.5 | 26.40 ± 2.48 | 11.14 ± 1.28 | 31.64 ± 2.82 | 7.67 ± 0.73 |
| 0.01 | 1.5 | 66.43 ± 5.94 | 24.07 ± 2.43 | 89.95 ± 8.22 | 23.67 ± 1.93 |
| 0.122475 | 0.01 | 11.10 ± 0.96 | 11.13 ± 0.95 | 8.71 ± 0.70 | 8.88 ± 0.66 |
| 0.122475 | 0.122475 | 13.36 ± 1.34 | 11.42 ± 1.02 | 11.57 ± 1.12 | 9.15 ± 0.69 |
| 0.122475 | 0.5 | 28.30 ± 2.89 | 12.39 ± 1.28 | 32.04 ± 2.96 | 11.30 ± 0.97 |
| 0.122475 | 1.5 | 67.72 ± 6.31 | 23.68 ± 2.50 | 90.13 ± 8.27 | 23.37 ± 1.88 |
| 0.5 | 0.01 | 29.23 ± 2.31 | 28.18 ± 2.16 | 26.92 ± 1.99 | 26.76 ± 2.13 |
| 0.5 | 0.122475 | 30.94 ± 2.61 | 28.26 ± 2.20 | 27.14 ± 2.13 | 26.87 ± 2.14 |
| 0.5 | 0.5 | 43.20 ± 4.57 | 28.43 ± 2.25 | 38.37 ± 3.93 | 28.18 ± 2.27 |
| 0.5 | 1.5 | 78.60 ± 8.34 | 31.80 ± 2.87 | 91.40 ± 8.83 | 35.14 ± 2.90 |
| 1.5 | 0.01 | 78.17 ± 6.29 | 76.42 ± 6.12 | 71.81 ± 5.73 | 69.78 ± 5.55 |
| 1.5 | 0.122475 | 79.70 ± 6.55 | 76.31 ± 6.16 | 71.86 ± 5.69 | 69.73 ± 5.52 |
| 1.5 | 0.5 | 89.97 ± 8.26 | 75.87 ± 6.14 | 74.38 ± 6.36 | 69.60 ± 5.48 |
| 1.5 | 1.5 | 120.58 ± 13.08 | 74.98 ± 6.03 | 106.29 ± 11.08 | 72.37 ± 5.81 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.84 ± 0.95 | 12.10 ± 1.21 | 4.96 ± 0.47 | 3.60 ± 0.29 |
| 0.01 | 0.122475 | 12.25 ± 1.22 | 12.25 ± 1.25 | 7.94 ± 0.78 | 3.97 ± 0.34 |
| 0.01 | 0.5 | 31.93 ± 2.92 | 12.92 ± 1.28 | 24.53 ± 2.21 | 7.06 ± 0.68 |
| 0.01 | 1.5 | 91.00 ± 8.33 | 22.09 ± 1.86 | 63.80 ± 5.66 | 22.23 ± 2.17 |
| 0.122475 | 0.01 | 11.79 ± 1.00 | 14.06 ± 1.26 | 8.80 ± 0.80 | 6.72 ± 0.54 |
| 0.122475 | 0.122475 | 13.74 ± 1.33 | 14.07 ± 1.31 | 11.60 ± 1.23 | 6.94 ± 0.58 |
| 0.122475 | 0.5 | 32.36 ± 3.06 | 14.83 ± 1.45 | 26.86 ± 2.73 | 8.15 ± 0.80 |
| 0.122475 | 1.5 | 91.14 ± 8.39 | 23.82 ± 2.01 | 65.53 ± 6.10 | 21.81 ± 2.06 |
| 0.5 | 0.01 | 28.61 ± 2.04 | 33.38 ± 2.66 | 27.79 ± 2.24 | 24.08 ± 1.91 |
| 0.5 | 0.122475 | 29.10 ± 2.18 | 33.47 ± 2.67 | 29.59 ± 2.59 | 24.13 ± 1.94 |
| 0.5 | 0.5 | 39.81 ± 3.96 | 34.10 ± 2.84 | 42.05 ± 4.58 | 23.65 ± 1.94 |
| 0.5 | 1.5 | 92.45 ± 8.95 | 40.76 ± 3.69 | 76.22 ± 8.16 | 26.09 ± 2.27 |
| 1.5 | 0.01 | 76.03 ± 5.94 | 82.05 ± 6.72 | 74.03 ± 6.05 | 70.61 ± 5.63 |
| 1.5 | 0.122475 | 76.05 ± 5.91 | 82.01 ± 6.70 | 75.50 ± 6.31 | 70.73 ± 5.68 |
| 1.5 | 0.5 | 78.61 ± 6.53 | 82.85 ± 6.81 | 85.53 ± 8.05 | 69.95 ± 5.62 |
| 1.5 | 1.5 | 110.08 ± 11.32 | 88.00 ± 7.50 | 114.83 ± 12.70 | 66.10 ± 5.20 |

Search cost: 16000 searches, 8.50 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 184.9 core-seconds per sample, 36982 for the set.


## SCD, related CLK

Nominal: 320 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCD.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: d0_qold: SCE high, D low, the output holds what the old level stores; d0_qinv: SCE high, D low, the output holds the inverse of what the old level stores; d1_qold: SCE high, D high, the output holds what the old level stores; d1_qinv: SCE high, D high, the output holds the inverse of what the old level stores.

setup (setup_rising), SCD rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 163.00 (d0_qold) | 288.00 (d0_qold) | 417.00 (d0_qold) |
| 0.5 | 83.00 (d0_qold) | 204.00 (d0_qold) | 323.00 (d0_qold) |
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
| 0.01 | -79.00 (d1_qinv) | -209.50 (d1_qinv) | -311.00 (d1_qinv) |
| 0.5 | -48.50 (d1_qinv) | -163.00 (d1_qinv) | -270.00 (d1_qinv) |
| 1.5 | -53.50 (d1_qinv) | -170.00 (d1_qinv) | -275.50 (d1_qinv) |

hold (hold_rising), SCD fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -125.00 (d0_qinv) | -295.50 (d0_qinv) | -528.00 (d0_qinv) |
| 0.5 | -56.00 (d0_qinv) | -231.00 (d0_qinv) | -502.50 (d0_qinv) |
| 1.5 | -9.00 (d0_qinv) | -186.50 (d0_qinv) | -468.50 (d0_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.SCD.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of SCD. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | d0_qold 20 | what the old level stores | late sigma | u2 | +3.78 | 3.15 | miss | left out, misses the bound at 1 of the unseen points |
| setup | fall | d1_qold 16, d0_qold 4 | what the old level stores | late sigma | u0 | +0.70 | 2.00 | pass | written |
| hold | rise | d1_qinv 20 | the inverse of what the old level stores | early sigma | u2 | +3.52 | 3.05 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | d0_qinv 20 | the inverse of what the old level stores | late sigma | u0 | +0.92 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.73 ± 0.54 | 12.64 ± 0.63 | 6.05 ± 0.32 | 4.61 ± 0.24 |
| 0.01 | 0.122475 | 11.42 ± 0.55 | 12.95 ± 0.63 | 8.33 ± 0.37 | 4.91 ± 0.25 |
| 0.01 | 0.5 | 26.53 ± 1.15 | 14.42 ± 0.67 | 25.39 ± 1.10 | 7.81 ± 0.37 |
| 0.01 | 1.5 | 72.28 ± 3.20 | 24.14 ± 1.09 | 70.39 ± 3.11 | 19.78 ± 0.95 |
| 0.122475 | 0.01 | 11.76 ± 0.66 | 14.17 ± 0.67 | 8.19 ± 0.46 | 8.31 ± 0.39 |
| 0.122475 | 0.122475 | 13.15 ± 0.66 | 14.41 ± 0.68 | 10.69 ± 0.52 | 8.57 ± 0.40 |
| 0.122475 | 0.5 | 27.31 ± 1.18 | 15.74 ± 0.74 | 26.22 ± 1.12 | 10.41 ± 0.50 |
| 0.122475 | 1.5 | 72.52 ± 3.18 | 24.89 ± 1.15 | 70.73 ± 3.08 | 20.58 ± 0.99 |
| 0.5 | 0.01 | 28.56 ± 1.45 | 31.79 ± 1.44 | 26.65 ± 1.36 | 25.42 ± 1.16 |
| 0.5 | 0.122475 | 29.09 ± 1.47 | 31.95 ± 1.45 | 26.98 ± 1.36 | 25.51 ± 1.16 |
| 0.5 | 0.5 | 37.52 ± 1.78 | 32.60 ± 1.48 | 36.09 ± 1.71 | 26.41 ± 1.20 |
| 0.5 | 1.5 | 76.76 ± 3.34 | 38.04 ± 1.77 | 74.96 ± 3.24 | 31.17 ± 1.45 |
| 1.5 | 0.01 | 76.51 ± 3.69 | 79.73 ± 3.69 | 72.21 ± 3.49 | 69.97 ± 3.20 |
| 1.5 | 0.122475 | 76.76 ± 3.69 | 79.73 ± 3.69 | 72.50 ± 3.50 | 69.93 ± 3.19 |
| 1.5 | 0.5 | 80.09 ± 3.87 | 80.30 ± 3.71 | 75.77 ± 3.68 | 69.91 ± 3.18 |
| 1.5 | 1.5 | 104.11 ± 4.92 | 83.25 ± 3.80 | 99.67 ± 4.70 | 71.02 ± 3.17 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 2.25 ± 0.69 | 2.34 ± 0.89 | -0.75 ± 0.43 | -0.92 ± 0.33 |
| 0.01 | 0.122475 | 2.21 ± 0.81 | 2.38 ± 0.92 | -1.34 ± 0.59 | -0.78 ± 0.35 |
| 0.01 | 0.5 | 4.03 ± 1.88 | 2.28 ± 1.02 | -3.48 ± 1.80 | -1.11 ± 0.55 |
| 0.01 | 1.5 | 10.25 ± 5.11 | 2.62 ± 1.71 | -9.62 ± 4.98 | -2.97 ± 1.40 |
| 0.122475 | 0.01 | 2.63 ± 0.83 | 2.50 ± 1.00 | -1.28 ± 0.58 | -1.36 ± 0.59 |
| 0.122475 | 0.122475 | 2.56 ± 0.93 | 2.57 ± 1.02 | -1.92 ± 0.76 | -1.30 ± 0.61 |
| 0.122475 | 0.5 | 4.45 ± 1.93 | 2.60 ± 1.11 | -3.69 ± 1.85 | -1.40 ± 0.74 |
| 0.122475 | 1.5 | 10.41 ± 5.13 | 3.37 ± 1.76 | -10.03 ± 5.00 | -2.59 ± 1.45 |
| 0.5 | 0.01 | 3.57 ± 2.02 | 4.17 ± 2.25 | -3.36 ± 1.88 | -2.70 ± 1.80 |
| 0.5 | 0.122475 | 3.98 ± 2.06 | 4.11 ± 2.26 | -3.46 ± 1.91 | -2.63 ± 1.80 |
| 0.5 | 0.5 | 6.04 ± 2.65 | 4.29 ± 2.31 | -5.16 ± 2.55 | -2.95 ± 1.87 |
| 0.5 | 1.5 | 12.08 ± 5.43 | 4.69 ± 2.69 | -11.54 ± 5.30 | -3.49 ± 2.20 |
| 1.5 | 0.01 | 6.80 ± 5.41 | 7.61 ± 5.64 | -6.20 ± 5.11 | -5.17 ± 4.95 |
| 1.5 | 0.122475 | 7.02 ± 5.43 | 7.34 ± 5.64 | -6.68 ± 5.13 | -5.34 ± 4.94 |
| 1.5 | 0.5 | 8.59 ± 5.66 | 7.46 ± 5.68 | -8.29 ± 5.36 | -5.50 ± 4.94 |
| 1.5 | 1.5 | 15.15 ± 7.36 | 8.45 ± 5.89 | -14.55 ± 7.05 | -5.32 ± 5.02 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.054 ± 0.190 | 0.095 ± 0.169 | -0.196 ± 0.191 | 0.137 ± 0.151 |
| 0.01 | 0.122475 | -0.197 ± 0.132 | 0.077 ± 0.164 | 0.043 ± 0.115 | 0.096 ± 0.147 |
| 0.01 | 0.5 | 0.011 ± 0.112 | 0.004 ± 0.148 | -0.095 ± 0.119 | 0.104 ± 0.133 |
| 0.01 | 1.5 | 0.128 ± 0.118 | -0.147 ± 0.145 | -0.156 ± 0.121 | 0.228 ± 0.142 |
| 0.122475 | 0.01 | -0.054 ± 0.190 | 0.051 ± 0.153 | -0.055 ± 0.205 | 0.021 ± 0.134 |
| 0.122475 | 0.122475 | -0.200 ± 0.148 | 0.037 ± 0.152 | 0.112 ± 0.152 | 0.009 ± 0.137 |
| 0.122475 | 0.5 | -0.031 ± 0.109 | -0.004 ± 0.153 | -0.027 ± 0.109 | -0.013 ± 0.148 |
| 0.122475 | 1.5 | 0.109 ± 0.115 | -0.114 ± 0.156 | -0.133 ± 0.117 | 0.155 ± 0.142 |
| 0.5 | 0.01 | -0.005 ± 0.176 | 0.021 ± 0.143 | 0.006 ± 0.181 | 0.043 ± 0.145 |
| 0.5 | 0.122475 | -0.054 ± 0.173 | 0.021 ± 0.144 | 0.059 ± 0.177 | 0.036 ± 0.144 |
| 0.5 | 0.5 | -0.099 ± 0.141 | 0.028 ± 0.142 | 0.076 ± 0.141 | 0.015 ± 0.139 |
| 0.5 | 1.5 | 0.027 ± 0.110 | 0.002 ± 0.155 | -0.050 ± 0.109 | 0.037 ± 0.155 |
| 1.5 | 0.01 | -0.038 ± 0.159 | -0.021 ± 0.146 | 0.038 ± 0.163 | 0.109 ± 0.144 |
| 1.5 | 0.122475 | -0.048 ± 0.159 | -0.017 ± 0.146 | 0.047 ± 0.163 | 0.109 ± 0.143 |
| 1.5 | 0.5 | -0.083 ± 0.162 | -0.008 ± 0.144 | 0.079 ± 0.165 | 0.101 ± 0.140 |
| 1.5 | 1.5 | -0.088 ± 0.139 | 0.004 ± 0.139 | 0.074 ± 0.138 | 0.104 ± 0.134 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 9.21 ± 0.99 | 11.32 ± 0.98 | 6.83 ± 0.76 | 4.64 ± 0.36 |
| 0.01 | 0.122475 | 11.69 ± 0.94 | 11.71 ± 0.99 | 8.61 ± 0.60 | 4.97 ± 0.39 |
| 0.01 | 0.5 | 25.06 ± 1.57 | 13.63 ± 1.13 | 27.62 ± 1.85 | 7.82 ± 0.62 |
| 0.01 | 1.5 | 64.78 ± 4.41 | 24.85 ± 2.13 | 78.48 ± 5.31 | 18.78 ± 1.38 |
| 0.122475 | 0.01 | 11.17 ± 1.24 | 13.01 ± 1.02 | 8.82 ± 1.02 | 8.69 ± 0.63 |
| 0.122475 | 0.122475 | 13.47 ± 1.24 | 13.32 ± 1.06 | 10.80 ± 0.85 | 8.97 ± 0.66 |
| 0.122475 | 0.5 | 26.20 ± 1.68 | 14.90 ± 1.31 | 27.77 ± 1.66 | 10.93 ± 0.85 |
| 0.122475 | 1.5 | 65.56 ± 4.38 | 25.04 ± 2.36 | 78.26 ± 5.08 | 20.03 ± 1.52 |
| 0.5 | 0.01 | 27.44 ± 2.64 | 30.11 ± 2.31 | 27.70 ± 2.78 | 25.83 ± 2.06 |
| 0.5 | 0.122475 | 28.46 ± 2.83 | 30.29 ± 2.34 | 27.42 ± 2.56 | 25.97 ± 2.06 |
| 0.5 | 0.5 | 37.16 ± 3.35 | 30.77 ± 2.41 | 36.59 ± 2.51 | 27.22 ± 2.09 |
| 0.5 | 1.5 | 71.82 ± 4.86 | 36.45 ± 3.39 | 80.48 ± 4.71 | 31.83 ± 2.37 |
| 1.5 | 0.01 | 75.55 ± 6.52 | 77.94 ± 6.26 | 73.06 ± 6.65 | 68.31 ± 5.43 |
| 1.5 | 0.122475 | 76.07 ± 6.68 | 77.89 ± 6.24 | 73.22 ± 6.57 | 68.34 ± 5.42 |
| 1.5 | 0.5 | 80.19 ± 7.53 | 78.10 ± 6.16 | 75.88 ± 6.43 | 68.60 ± 5.35 |
| 1.5 | 1.5 | 103.16 ± 9.22 | 80.28 ± 6.20 | 101.26 ± 6.74 | 69.54 ± 5.16 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 10.25 ± 1.05 | 13.95 ± 1.34 | 5.27 ± 0.49 | 4.59 ± 0.44 |
| 0.01 | 0.122475 | 11.17 ± 0.81 | 14.18 ± 1.32 | 8.04 ± 0.50 | 4.86 ± 0.44 |
| 0.01 | 0.5 | 28.01 ± 1.84 | 15.21 ± 1.21 | 23.16 ± 1.55 | 7.80 ± 0.60 |
| 0.01 | 1.5 | 79.80 ± 5.36 | 23.45 ± 1.68 | 62.34 ± 4.35 | 20.81 ± 1.83 |
| 0.122475 | 0.01 | 12.35 ± 1.27 | 15.32 ± 1.36 | 7.57 ± 0.81 | 7.93 ± 0.65 |
| 0.122475 | 0.122475 | 12.84 ± 0.99 | 15.50 ± 1.36 | 10.58 ± 0.96 | 8.17 ± 0.69 |
| 0.122475 | 0.5 | 28.42 ± 1.75 | 16.58 ± 1.35 | 24.68 ± 1.59 | 9.88 ± 0.89 |
| 0.122475 | 1.5 | 79.51 ± 5.19 | 24.75 ± 1.85 | 63.24 ± 4.27 | 21.14 ± 1.85 |
| 0.5 | 0.01 | 29.68 ± 2.90 | 33.47 ± 2.72 | 25.60 ± 2.50 | 25.01 ± 2.02 |
| 0.5 | 0.122475 | 29.72 ± 2.72 | 33.62 ± 2.74 | 26.54 ± 2.68 | 25.05 ± 2.00 |
| 0.5 | 0.5 | 37.88 ± 2.58 | 34.44 ± 2.76 | 35.60 ± 3.18 | 25.61 ± 2.01 |
| 0.5 | 1.5 | 81.71 ± 4.83 | 39.64 ± 3.10 | 69.44 ± 4.68 | 30.52 ± 2.89 |
| 1.5 | 0.01 | 77.47 ± 6.92 | 81.52 ± 6.71 | 71.35 ± 6.27 | 71.65 ± 5.72 |
| 1.5 | 0.122475 | 77.45 ± 6.82 | 81.56 ± 6.72 | 71.78 ± 6.44 | 71.54 ± 5.69 |
| 1.5 | 0.5 | 80.00 ± 6.70 | 82.49 ± 6.75 | 75.67 ± 7.27 | 71.24 ± 5.57 |
| 1.5 | 1.5 | 105.09 ± 7.05 | 86.23 ± 6.83 | 98.11 ± 8.72 | 72.52 ± 5.48 |

Search cost: 16000 searches, 8.31 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 182.2 core-seconds per sample, 36433 for the set.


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
| 0.01 | 218.50 (d0scd1_qold) | 397.50 (d1scd0_qold) | 681.00 (d0scd1_qold) |
| 0.5 | 132.00 (d1scd0_qold) | 316.50 (d1scd0_qold) | 573.50 (d0scd1_qold) |
| 1.5 | 128.50 (d1scd0_qold) | 312.50 (d1scd0_qold) | 533.50 (d1scd0_qold) |

hold (hold_rising), SCE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -74.50 (d0scd1_qinv) | -216.00 (d0scd1_qinv) | -260.50 (d1scd0_qinv) |
| 0.5 | -37.50 (d0scd1_qinv) | -155.50 (d1scd0_qinv) | -182.50 (d1scd0_qinv) |
| 1.5 | -18.50 (d1scd0_qinv) | -103.00 (d1scd0_qinv) | -130.50 (d1scd0_qinv) |

hold (hold_rising), SCE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -98.00 (d0scd1_qinv) | -264.50 (d0scd1_qinv) | -482.50 (d0scd1_qinv) |
| 0.5 | -13.00 (d0scd1_qinv) | -184.00 (d0scd1_qinv) | -439.50 (d0scd1_qinv) |
| 1.5 | 46.00 (d0scd1_qinv) | -129.00 (d0scd1_qinv) | -390.50 (d0scd1_qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.SCE.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of SCE. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | d1scd0_qold 14, d0scd1_qold 6 | what the old level stores | late sigma | u2 | +4.77 | 3.55 | miss | left out, misses the bound at 2 of the unseen points |
| setup | fall | d1scd0_qold 11, d0scd1_qold 9 | what the old level stores | late sigma | u2 | +2.32 | 2.41 | pass | written |
| hold | rise | d0scd1_qinv 10, d1scd0_qinv 10 | the inverse of what the old level stores | late sigma | u2 | +3.73 | 2.76 | miss | left out, misses the bound at 1 of the unseen points |
| hold | fall | d0scd1_qinv 20 | the inverse of what the old level stores | early sigma | u0 | +1.27 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 12.55 ± 0.67 | 10.93 ± 0.54 | 5.77 ± 0.31 | 4.29 ± 0.21 |
| 0.01 | 0.122475 | 14.48 ± 0.83 | 10.62 ± 0.50 | 8.94 ± 0.45 | 4.59 ± 0.21 |
| 0.01 | 0.5 | 30.50 ± 1.51 | 13.86 ± 0.71 | 28.31 ± 1.46 | 7.74 ± 0.36 |
| 0.01 | 1.5 | 84.17 ± 4.39 | 24.07 ± 1.19 | 75.78 ± 3.46 | 21.16 ± 1.07 |
| 0.122475 | 0.01 | 14.03 ± 0.70 | 12.70 ± 0.59 | 8.30 ± 0.46 | 7.83 ± 0.36 |
| 0.122475 | 0.122475 | 15.77 ± 0.85 | 12.91 ± 0.58 | 11.06 ± 0.61 | 8.16 ± 0.37 |
| 0.122475 | 0.5 | 31.06 ± 1.53 | 14.50 ± 0.60 | 28.99 ± 1.53 | 10.41 ± 0.47 |
| 0.122475 | 1.5 | 84.47 ± 4.43 | 24.97 ± 1.16 | 75.84 ± 3.44 | 22.00 ± 1.05 |
| 0.5 | 0.01 | 31.48 ± 1.42 | 29.36 ± 1.26 | 26.64 ± 1.35 | 25.27 ± 1.16 |
| 0.5 | 0.122475 | 32.14 ± 1.46 | 29.36 ± 1.26 | 27.28 ± 1.42 | 25.34 ± 1.16 |
| 0.5 | 0.5 | 41.34 ± 1.98 | 30.42 ± 1.31 | 37.38 ± 1.78 | 26.44 ± 1.19 |
| 0.5 | 1.5 | 88.40 ± 4.79 | 38.39 ± 1.65 | 78.70 ± 3.59 | 32.61 ± 1.44 |
| 1.5 | 0.01 | 79.38 ± 3.65 | 77.08 ± 3.47 | 70.24 ± 3.19 | 69.76 ± 3.19 |
| 1.5 | 0.122475 | 79.46 ± 3.62 | 77.02 ± 3.46 | 70.50 ± 3.17 | 69.78 ± 3.19 |
| 1.5 | 0.5 | 81.72 ± 4.29 | 77.44 ± 3.42 | 74.67 ± 3.39 | 69.73 ± 3.17 |
| 1.5 | 1.5 | 113.66 ± 6.37 | 81.08 ± 3.60 | 100.65 ± 4.70 | 71.54 ± 3.16 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 2.43 ± 0.89 | 1.93 ± 0.77 | -0.88 ± 0.41 | -0.87 ± 0.30 |
| 0.01 | 0.122475 | 2.63 ± 1.02 | 0.73 ± 0.75 | -1.08 ± 0.63 | -0.63 ± 0.32 |
| 0.01 | 0.5 | 4.08 ± 2.16 | 1.23 ± 0.98 | -1.07 ± 2.00 | -1.41 ± 0.55 |
| 0.01 | 1.5 | 7.83 ± 5.95 | 4.78 ± 1.70 | -6.16 ± 5.36 | -5.04 ± 1.50 |
| 0.122475 | 0.01 | 2.61 ± 0.99 | 2.43 ± 0.90 | -1.50 ± 0.59 | -1.12 ± 0.55 |
| 0.122475 | 0.122475 | 2.81 ± 1.12 | 2.35 ± 0.91 | -1.63 ± 0.78 | -1.18 ± 0.58 |
| 0.122475 | 0.5 | 4.15 ± 2.20 | 2.58 ± 1.03 | -1.64 ± 2.05 | -1.91 ± 0.74 |
| 0.122475 | 1.5 | 8.21 ± 5.97 | 4.87 ± 1.77 | -6.72 ± 5.36 | -4.97 ± 1.56 |
| 0.5 | 0.01 | 4.62 ± 2.23 | 2.57 ± 2.08 | -2.99 ± 1.88 | -2.43 ± 1.79 |
| 0.5 | 0.122475 | 4.76 ± 2.27 | 2.94 ± 2.08 | -2.48 ± 1.93 | -2.52 ± 1.79 |
| 0.5 | 0.5 | 5.60 ± 2.92 | 3.08 ± 2.15 | -4.58 ± 2.64 | -3.24 ± 1.87 |
| 0.5 | 1.5 | 9.88 ± 6.25 | 6.46 ± 2.71 | -8.05 ± 5.56 | -5.84 ± 2.31 |
| 1.5 | 0.01 | 7.92 ± 5.61 | 5.48 ± 5.45 | -5.65 ± 4.97 | -4.92 ± 4.93 |
| 1.5 | 0.122475 | 7.81 ± 5.62 | 5.72 ± 5.45 | -6.13 ± 4.99 | -5.08 ± 4.93 |
| 1.5 | 0.5 | 7.70 ± 5.78 | 5.89 ± 5.48 | -7.04 ± 5.28 | -5.48 ± 4.93 |
| 1.5 | 1.5 | 12.51 ± 8.04 | 7.03 ± 5.73 | -10.52 ± 7.12 | -7.70 ± 5.06 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.136 ± 0.205 | 0.157 ± 0.195 | -0.126 ± 0.186 | -0.172 ± 0.137 |
| 0.01 | 0.122475 | 0.235 ± 0.231 | 0.211 ± 0.139 | -0.058 ± 0.167 | -0.086 ± 0.126 |
| 0.01 | 0.5 | 0.172 ± 0.174 | 0.294 ± 0.164 | -0.047 ± 0.186 | 0.019 ± 0.127 |
| 0.01 | 1.5 | 0.097 ± 0.194 | 0.311 ± 0.140 | -0.041 ± 0.141 | -0.012 ± 0.148 |
| 0.122475 | 0.01 | 0.083 ± 0.176 | 0.121 ± 0.163 | 0.061 ± 0.203 | -0.211 ± 0.134 |
| 0.122475 | 0.122475 | 0.159 ± 0.207 | 0.129 ± 0.154 | 0.030 ± 0.196 | -0.201 ± 0.129 |
| 0.122475 | 0.5 | 0.171 ± 0.177 | 0.165 ± 0.123 | -0.034 ± 0.188 | -0.169 ± 0.133 |
| 0.122475 | 1.5 | 0.093 ± 0.193 | 0.258 ± 0.127 | -0.060 ± 0.143 | -0.107 ± 0.139 |
| 0.5 | 0.01 | 0.039 ± 0.132 | -0.084 ± 0.122 | 0.021 ± 0.178 | -0.039 ± 0.143 |
| 0.5 | 0.122475 | 0.057 ± 0.122 | -0.086 ± 0.122 | 0.025 ± 0.189 | -0.047 ± 0.142 |
| 0.5 | 0.5 | 0.145 ± 0.160 | -0.086 ± 0.127 | -0.165 ± 0.152 | -0.084 ± 0.136 |
| 0.5 | 1.5 | 0.081 ± 0.191 | 0.155 ± 0.125 | -0.113 ± 0.148 | -0.145 ± 0.129 |
| 1.5 | 0.01 | -0.007 ± 0.140 | -0.089 ± 0.135 | 0.086 ± 0.138 | 0.081 ± 0.143 |
| 1.5 | 0.122475 | -0.001 ± 0.131 | -0.088 ± 0.134 | 0.069 ± 0.128 | 0.079 ± 0.143 |
| 1.5 | 0.5 | -0.030 ± 0.187 | -0.103 ± 0.130 | -0.014 ± 0.119 | 0.075 ± 0.140 |
| 1.5 | 1.5 | 0.031 ± 0.198 | -0.100 ± 0.137 | -0.132 ± 0.146 | 0.043 ± 0.131 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 10.99 ± 1.07 | 9.53 ± 0.95 | 6.39 ± 0.70 | 4.91 ± 0.39 |
| 0.01 | 0.122475 | 12.10 ± 1.38 | 9.39 ± 0.79 | 9.53 ± 0.96 | 4.97 ± 0.37 |
| 0.01 | 0.5 | 26.82 ± 2.38 | 11.66 ± 1.06 | 29.27 ± 3.27 | 8.15 ± 0.55 |
| 0.01 | 1.5 | 77.94 ± 7.18 | 19.19 ± 1.61 | 79.23 ± 6.18 | 22.96 ± 1.85 |
| 0.122475 | 0.01 | 12.65 ± 1.08 | 11.21 ± 0.94 | 8.57 ± 0.97 | 8.95 ± 0.65 |
| 0.122475 | 0.122475 | 13.73 ± 1.42 | 11.39 ± 0.89 | 11.45 ± 1.30 | 9.28 ± 0.66 |
| 0.122475 | 0.5 | 27.33 ± 2.45 | 12.58 ± 0.80 | 29.97 ± 3.37 | 11.83 ± 0.80 |
| 0.122475 | 1.5 | 78.23 ± 7.23 | 20.51 ± 1.57 | 80.12 ± 6.31 | 24.71 ± 1.79 |
| 0.5 | 0.01 | 29.39 ± 2.12 | 29.59 ± 2.18 | 27.39 ± 2.71 | 26.52 ± 2.11 |
| 0.5 | 0.122475 | 29.74 ± 2.09 | 29.50 ± 2.18 | 27.81 ± 2.98 | 26.70 ± 2.13 |
| 0.5 | 0.5 | 36.83 ± 3.15 | 30.55 ± 2.38 | 41.67 ± 3.60 | 28.52 ± 2.17 |
| 0.5 | 1.5 | 81.95 ± 7.85 | 33.61 ± 2.54 | 85.34 ± 7.09 | 36.67 ± 2.21 |
| 1.5 | 0.01 | 76.98 ± 5.96 | 78.31 ± 6.07 | 69.46 ± 5.37 | 68.90 ± 5.45 |
| 1.5 | 0.122475 | 76.90 ± 5.65 | 78.15 ± 6.05 | 70.38 ± 5.18 | 69.04 ± 5.49 |
| 1.5 | 0.5 | 80.23 ± 7.90 | 79.02 ± 5.99 | 77.47 ± 5.55 | 69.25 ± 5.41 |
| 1.5 | 1.5 | 107.92 ± 11.30 | 82.36 ± 6.72 | 110.07 ± 9.26 | 72.75 ± 5.08 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 14.12 ± 1.63 | 12.34 ± 1.27 | 5.16 ± 0.47 | 3.67 ± 0.28 |
| 0.01 | 0.122475 | 16.88 ± 2.13 | 11.86 ± 0.88 | 8.35 ± 0.68 | 4.20 ± 0.29 |
| 0.01 | 0.5 | 34.21 ± 3.36 | 16.09 ± 1.48 | 27.36 ± 2.37 | 7.33 ± 0.60 |
| 0.01 | 1.5 | 90.42 ± 10.20 | 29.02 ± 2.20 | 72.34 ± 5.56 | 19.37 ± 1.79 |
| 0.122475 | 0.01 | 15.42 ± 1.58 | 14.19 ± 1.26 | 8.03 ± 0.87 | 6.73 ± 0.54 |
| 0.122475 | 0.122475 | 17.83 ± 2.04 | 14.43 ± 1.20 | 10.67 ± 1.07 | 7.04 ± 0.53 |
| 0.122475 | 0.5 | 34.82 ± 3.45 | 16.43 ± 1.06 | 28.01 ± 2.52 | 8.99 ± 0.73 |
| 0.122475 | 1.5 | 90.72 ± 10.21 | 29.47 ± 2.01 | 71.57 ± 5.51 | 19.31 ± 1.68 |
| 0.5 | 0.01 | 33.56 ± 2.59 | 29.12 ± 1.80 | 25.89 ± 2.48 | 24.01 ± 1.90 |
| 0.5 | 0.122475 | 34.54 ± 2.53 | 29.22 ± 1.80 | 26.75 ± 2.64 | 23.98 ± 1.87 |
| 0.5 | 0.5 | 45.88 ± 4.11 | 30.29 ± 1.87 | 33.13 ± 2.72 | 24.37 ± 1.83 |
| 0.5 | 1.5 | 94.86 ± 10.57 | 43.20 ± 2.65 | 72.08 ± 5.54 | 28.57 ± 2.39 |
| 1.5 | 0.01 | 81.77 ± 6.56 | 75.86 ± 5.57 | 71.03 ± 5.45 | 70.64 ± 5.60 |
| 1.5 | 0.122475 | 82.01 ± 6.26 | 75.91 ± 5.54 | 70.62 ± 5.14 | 70.53 ± 5.59 |
| 1.5 | 0.5 | 83.21 ± 8.87 | 75.89 ± 5.22 | 71.86 ± 4.98 | 70.22 ± 5.42 |
| 1.5 | 1.5 | 119.40 ± 13.57 | 79.83 ± 5.47 | 91.28 ± 7.10 | 70.33 ± 5.30 |

Search cost: 16000 searches, 8.36 transients per search on average, 14 at the 99th percentile and 16 at most, besides one reference transient per search whose output moves; 214.5 core-seconds per sample, 42897 for the set.
