# sky130_fd_sc_hd__dfxtp_4 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | 200 samples, 0 failed | setup rise, setup fall, hold rise, hold fall | none | hold rise late sigma at u2, +3.24 ps against 3.48 ps, pass |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value the output holds, or a clock gate's GATE history), each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__dfxtp_4.constraints.md`, written by the views and not committed.

## D, related CLK

Nominal: 160 searches in data/tt/nominal/sky130_fd_sc_hd__dfxtp_4.D.csv, 0 failed, 12.1 transients per search on average and 14 at most.

Polarities: qold: the output holds what the old level stores; qinv: the output holds the inverse of what the old level stores.

setup (setup_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 73.00 (qold) | 183.50 (qold) | 254.50 (qold) |
| 0.5 | 0.00 (qold) | 99.00 (qold) | 156.00 (qold) |
| 1.5 | -5.50 (qold) | 88.00 (qold) | 139.00 (qold) |

setup (setup_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 110.00 (qold) | 331.00 (qold) | 657.50 (qold) |
| 0.5 | 9.00 (qold) | 224.00 (qold) | 545.00 (qold) |
| 1.5 | -53.00 (qold) | 159.50 (qold) | 475.00 (qold) |

hold (hold_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -31.00 (qinv) | -128.50 (qinv) | -170.00 (qinv) |
| 0.5 | 23.00 (qinv) | -67.50 (qinv) | -107.50 (qinv) |
| 1.5 | 23.50 (qinv) | -65.00 (qinv) | -105.00 (qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -35.50 (qinv) | -237.00 (qinv) | -492.00 (qinv) |
| 0.5 | 60.50 (qinv) | -144.50 (qinv) | -422.50 (qinv) |
| 1.5 | 114.00 (qinv) | -88.00 (qinv) | -368.50 (qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__dfxtp_4.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of D. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | qold 20 | what the old level stores | early sigma | u2 | +3.17 | 3.63 | pass | written |
| setup | fall | qold 20 | what the old level stores | late sigma | u3 | +0.57 | 2.00 | pass | written |
| hold | rise | qinv 20 | the inverse of what the old level stores | late sigma | u2 | +3.24 | 3.48 | pass | written |
| hold | fall | qinv 20 | the inverse of what the old level stores | early sigma | u2 | +0.75 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 5.68 ± 0.28 | 9.13 ± 0.46 | 3.49 ± 0.16 | 4.74 ± 0.26 |
| 0.01 | 0.122475 | 9.07 ± 0.40 | 9.44 ± 0.47 | 7.71 ± 0.31 | 5.19 ± 0.28 |
| 0.01 | 0.5 | 28.27 ± 1.12 | 12.33 ± 0.57 | 27.67 ± 1.08 | 9.86 ± 0.48 |
| 0.01 | 1.5 | 78.15 ± 3.04 | 27.20 ± 1.24 | 76.75 ± 2.98 | 25.49 ± 1.20 |
| 0.122475 | 0.01 | 8.41 ± 0.43 | 10.67 ± 0.57 | 7.43 ± 0.38 | 7.65 ± 0.44 |
| 0.122475 | 0.122475 | 10.91 ± 0.53 | 11.06 ± 0.59 | 10.19 ± 0.48 | 7.95 ± 0.44 |
| 0.122475 | 0.5 | 29.03 ± 1.18 | 13.82 ± 0.67 | 28.43 ± 1.14 | 11.68 ± 0.60 |
| 0.122475 | 1.5 | 78.39 ± 3.05 | 27.86 ± 1.30 | 77.11 ± 3.00 | 26.23 ± 1.29 |
| 0.5 | 0.01 | 26.60 ± 1.42 | 27.76 ± 1.58 | 25.43 ± 1.36 | 25.01 ± 1.42 |
| 0.5 | 0.122475 | 27.71 ± 1.48 | 27.78 ± 1.58 | 26.57 ± 1.42 | 25.05 ± 1.43 |
| 0.5 | 0.5 | 38.70 ± 1.90 | 29.55 ± 1.64 | 37.57 ± 1.82 | 26.25 ± 1.47 |
| 0.5 | 1.5 | 82.41 ± 3.41 | 38.69 ± 2.03 | 80.93 ± 3.31 | 34.88 ± 1.90 |
| 1.5 | 0.01 | 73.25 ± 3.97 | 74.04 ± 4.16 | 69.66 ± 3.81 | 68.81 ± 3.90 |
| 1.5 | 0.122475 | 73.93 ± 4.01 | 74.14 ± 4.17 | 70.23 ± 3.85 | 68.87 ± 3.91 |
| 1.5 | 0.5 | 79.40 ± 4.28 | 75.11 ± 4.21 | 75.36 ± 4.10 | 68.71 ± 3.90 |
| 1.5 | 1.5 | 108.42 ± 5.33 | 80.38 ± 4.46 | 103.97 ± 5.07 | 71.02 ± 4.01 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.42 ± 0.40 | -0.42 ± 0.65 | 0.27 ± 0.25 | 0.61 ± 0.33 |
| 0.01 | 0.122475 | -0.21 ± 0.64 | -0.57 ± 0.67 | 0.19 ± 0.54 | 0.37 ± 0.37 |
| 0.01 | 0.5 | 0.74 ± 2.00 | -0.45 ± 0.87 | -0.96 ± 1.96 | 0.61 ± 0.70 |
| 0.01 | 1.5 | 3.77 ± 5.53 | -1.25 ± 1.92 | -3.79 ± 5.43 | -0.85 ± 1.80 |
| 0.122475 | 0.01 | -0.76 ± 0.59 | -0.69 ± 0.75 | 0.75 ± 0.53 | 0.85 ± 0.54 |
| 0.122475 | 0.122475 | -0.74 ± 0.77 | -0.58 ± 0.78 | 0.34 ± 0.72 | 0.74 ± 0.56 |
| 0.122475 | 0.5 | 0.59 ± 2.05 | -1.09 ± 0.98 | -0.34 ± 2.01 | 0.98 ± 0.83 |
| 0.122475 | 1.5 | 3.53 ± 5.54 | -1.00 ± 1.97 | -3.53 ± 5.45 | 0.21 ± 1.85 |
| 0.5 | 0.01 | -2.89 ± 1.88 | -2.51 ± 1.96 | 2.69 ± 1.80 | 2.19 ± 1.77 |
| 0.5 | 0.122475 | -2.88 ± 1.96 | -2.52 ± 1.96 | 2.43 ± 1.88 | 2.69 ± 1.77 |
| 0.5 | 0.5 | -1.59 ± 2.74 | -2.42 ± 2.09 | 1.45 ± 2.66 | 2.79 ± 1.86 |
| 0.5 | 1.5 | 1.33 ± 5.83 | -2.94 ± 2.74 | -1.55 ± 5.72 | 2.23 ± 2.47 |
| 1.5 | 0.01 | -7.88 ± 5.18 | -7.14 ± 5.24 | 7.43 ± 4.93 | 7.21 ± 4.87 |
| 1.5 | 0.122475 | -7.61 ± 5.23 | -6.99 ± 5.24 | 7.09 ± 4.97 | 7.36 ± 4.87 |
| 1.5 | 0.5 | -6.55 ± 5.61 | -7.29 ± 5.31 | 6.08 ± 5.33 | 7.18 ± 4.86 |
| 1.5 | 1.5 | -3.85 ± 7.67 | -7.64 ± 5.68 | 2.84 ± 7.35 | 6.90 ± 5.02 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.185 ± 0.154 | -0.051 ± 0.156 | -0.056 ± 0.146 | 0.190 ± 0.192 |
| 0.01 | 0.122475 | -0.067 ± 0.132 | -0.052 ± 0.152 | 0.007 ± 0.117 | 0.200 ± 0.178 |
| 0.01 | 0.5 | -0.035 ± 0.109 | -0.106 ± 0.129 | 0.019 ± 0.110 | 0.051 ± 0.152 |
| 0.01 | 1.5 | -0.017 ± 0.110 | -0.058 ± 0.119 | 0.005 ± 0.111 | 0.098 ± 0.140 |
| 0.122475 | 0.01 | -0.294 ± 0.164 | -0.222 ± 0.182 | 0.369 ± 0.164 | 0.351 ± 0.194 |
| 0.122475 | 0.122475 | -0.184 ± 0.166 | -0.224 ± 0.176 | 0.184 ± 0.165 | 0.305 ± 0.185 |
| 0.122475 | 0.5 | -0.044 ± 0.114 | -0.163 ± 0.146 | 0.029 ± 0.115 | 0.070 ± 0.167 |
| 0.122475 | 1.5 | -0.015 ± 0.110 | -0.044 ± 0.130 | 0.004 ± 0.111 | 0.028 ± 0.153 |
| 0.5 | 0.01 | -0.450 ± 0.163 | -0.397 ± 0.186 | 0.477 ± 0.163 | 0.454 ± 0.186 |
| 0.5 | 0.122475 | -0.450 ± 0.176 | -0.386 ± 0.185 | 0.468 ± 0.177 | 0.450 ± 0.185 |
| 0.5 | 0.5 | -0.231 ± 0.174 | -0.322 ± 0.182 | 0.221 ± 0.176 | 0.337 ± 0.188 |
| 0.5 | 1.5 | -0.041 ± 0.123 | -0.095 ± 0.190 | 0.029 ± 0.123 | 0.040 ± 0.204 |
| 1.5 | 0.01 | -0.490 ± 0.163 | -0.468 ± 0.176 | 0.516 ± 0.166 | 0.507 ± 0.178 |
| 1.5 | 0.122475 | -0.498 ± 0.167 | -0.468 ± 0.176 | 0.524 ± 0.171 | 0.506 ± 0.179 |
| 1.5 | 0.5 | -0.466 ± 0.185 | -0.443 ± 0.177 | 0.486 ± 0.191 | 0.490 ± 0.181 |
| 1.5 | 1.5 | -0.234 ± 0.178 | -0.328 ± 0.186 | 0.221 ± 0.180 | 0.356 ± 0.195 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 6.29 ± 0.53 | 9.48 ± 0.75 | 3.49 ± 0.27 | 4.14 ± 0.45 |
| 0.01 | 0.122475 | 9.41 ± 0.71 | 9.85 ± 0.76 | 7.62 ± 0.48 | 4.61 ± 0.45 |
| 0.01 | 0.5 | 28.46 ± 1.61 | 13.07 ± 0.98 | 27.76 ± 1.69 | 9.44 ± 0.76 |
| 0.01 | 1.5 | 77.47 ± 4.23 | 28.32 ± 2.18 | 77.85 ± 4.76 | 24.67 ± 1.87 |
| 0.122475 | 0.01 | 9.77 ± 0.82 | 11.96 ± 1.18 | 5.98 ± 0.58 | 6.20 ± 0.69 |
| 0.122475 | 0.122475 | 12.05 ± 1.08 | 12.35 ± 1.19 | 9.25 ± 0.77 | 6.64 ± 0.70 |
| 0.122475 | 0.5 | 29.39 ± 1.82 | 15.18 ± 1.28 | 28.18 ± 1.74 | 10.99 ± 0.96 |
| 0.122475 | 1.5 | 77.74 ± 4.27 | 28.75 ± 2.43 | 78.14 ± 4.76 | 25.83 ± 2.07 |
| 0.5 | 0.01 | 32.93 ± 2.84 | 33.54 ± 3.41 | 19.26 ± 1.93 | 19.34 ± 2.16 |
| 0.5 | 0.122475 | 34.26 ± 3.13 | 33.42 ± 3.39 | 20.36 ± 2.09 | 19.25 ± 2.16 |
| 0.5 | 0.5 | 43.22 ± 4.12 | 34.62 ± 3.46 | 33.42 ± 2.90 | 21.44 ± 2.39 |
| 0.5 | 1.5 | 83.47 ± 5.64 | 41.30 ± 4.44 | 80.39 ± 5.09 | 33.51 ± 3.50 |
| 1.5 | 0.01 | 91.97 ± 8.00 | 91.95 ± 8.73 | 51.62 ± 5.34 | 51.30 ± 5.60 |
| 1.5 | 0.122475 | 92.95 ± 8.25 | 92.00 ± 8.74 | 51.96 ± 5.40 | 51.33 ± 5.63 |
| 1.5 | 0.5 | 98.15 ± 9.46 | 92.44 ± 8.80 | 57.43 ± 6.15 | 51.72 ± 5.71 |
| 1.5 | 1.5 | 121.04 ± 11.82 | 94.71 ± 9.34 | 92.88 ± 8.16 | 57.66 ± 6.63 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 5.08 ± 0.45 | 8.78 ± 0.85 | 3.50 ± 0.28 | 5.34 ± 0.55 |
| 0.01 | 0.122475 | 8.72 ± 0.61 | 9.03 ± 0.85 | 7.79 ± 0.49 | 5.77 ± 0.57 |
| 0.01 | 0.5 | 28.08 ± 1.69 | 11.60 ± 0.83 | 27.58 ± 1.53 | 10.29 ± 0.90 |
| 0.01 | 1.5 | 78.83 ± 4.75 | 26.08 ± 1.56 | 75.65 ± 4.17 | 26.32 ± 2.13 |
| 0.122475 | 0.01 | 7.07 ± 0.72 | 9.40 ± 0.97 | 8.91 ± 0.78 | 9.14 ± 0.96 |
| 0.122475 | 0.122475 | 9.78 ± 0.88 | 9.77 ± 0.96 | 11.15 ± 1.03 | 9.29 ± 0.95 |
| 0.122475 | 0.5 | 28.66 ± 1.76 | 12.46 ± 0.98 | 28.68 ± 1.74 | 12.37 ± 1.20 |
| 0.122475 | 1.5 | 79.04 ± 4.77 | 26.98 ± 1.69 | 76.07 ± 4.20 | 26.63 ± 2.43 |
| 0.5 | 0.01 | 20.44 ± 2.08 | 22.11 ± 2.39 | 31.77 ± 2.77 | 30.82 ± 3.06 |
| 0.5 | 0.122475 | 21.32 ± 2.24 | 22.26 ± 2.39 | 32.96 ± 3.10 | 31.00 ± 3.06 |
| 0.5 | 0.5 | 34.23 ± 3.06 | 24.57 ± 2.57 | 41.77 ± 4.07 | 31.15 ± 3.11 |
| 0.5 | 1.5 | 81.35 ± 5.20 | 36.08 ± 3.50 | 81.47 ± 5.46 | 36.25 ± 4.15 |
| 1.5 | 0.01 | 55.06 ± 5.62 | 56.61 ± 6.07 | 88.26 ± 7.85 | 86.85 ± 8.30 |
| 1.5 | 0.122475 | 55.45 ± 5.70 | 56.75 ± 6.08 | 89.08 ± 8.12 | 86.93 ± 8.33 |
| 1.5 | 0.5 | 61.15 ± 6.50 | 58.22 ± 6.28 | 93.81 ± 9.41 | 86.19 ± 8.33 |
| 1.5 | 1.5 | 95.96 ± 8.63 | 66.30 ± 7.33 | 115.19 ± 11.57 | 84.64 ± 8.68 |

Search cost: 16000 searches, 7.22 transients per search on average, 12 at the 99th percentile and 14 at most, besides one reference transient per search whose output moves; 156.3 core-seconds per sample, 31253 for the set.
