# sky130_fd_sc_hd__dfxtp_4 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | 200 samples, 0 failed | setup rise, setup fall, hold rise, hold fall | none | hold rise late sigma at u2, +3.28 ps against 3.48 ps, pass |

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
| 1.5 | -5.50 (qold) | 88.00 (qold) | 138.50 (qold) |

setup (setup_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 110.00 (qold) | 331.00 (qold) | 657.50 (qold) |
| 0.5 | 9.00 (qold) | 224.00 (qold) | 545.00 (qold) |
| 1.5 | -53.00 (qold) | 159.50 (qold) | 475.00 (qold) |

hold (hold_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -32.00 (qinv) | -128.50 (qinv) | -170.00 (qinv) |
| 0.5 | 23.00 (qinv) | -67.50 (qinv) | -107.50 (qinv) |
| 1.5 | 23.50 (qinv) | -65.50 (qinv) | -105.50 (qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -35.50 (qinv) | -237.00 (qinv) | -493.00 (qinv) |
| 0.5 | 60.00 (qinv) | -144.50 (qinv) | -422.50 (qinv) |
| 1.5 | 114.00 (qinv) | -88.00 (qinv) | -369.00 (qinv) |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__dfxtp_4.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

LVF tables of D. The polarity is counted over the points of the LVF grid and the unseen points, and the worst figure is the largest error between points against its bound of 5% or 2 ps.

| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |
|---|---|---|---|---|---|---|---|---|---|
| setup | rise | qold 20 | what the old level stores | early sigma | u2 | +3.16 | 3.63 | pass | written |
| setup | fall | qold 20 | what the old level stores | late sigma | u3 | +0.60 | 2.00 | pass | written |
| hold | rise | qinv 20 | the inverse of what the old level stores | late sigma | u2 | +3.28 | 3.48 | pass | written |
| hold | fall | qinv 20 | the inverse of what the old level stores | early sigma | u2 | +0.78 | 2.00 | pass | written |

Std dev (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 5.71 ± 0.28 | 9.14 ± 0.46 | 3.55 ± 0.16 | 4.72 ± 0.26 |
| 0.01 | 0.122475 | 9.06 ± 0.41 | 9.44 ± 0.47 | 7.72 ± 0.31 | 5.17 ± 0.27 |
| 0.01 | 0.5 | 28.27 ± 1.12 | 12.33 ± 0.57 | 27.66 ± 1.08 | 9.86 ± 0.48 |
| 0.01 | 1.5 | 78.14 ± 3.03 | 27.20 ± 1.24 | 76.75 ± 2.99 | 25.49 ± 1.20 |
| 0.122475 | 0.01 | 8.42 ± 0.43 | 10.68 ± 0.57 | 7.48 ± 0.38 | 7.65 ± 0.44 |
| 0.122475 | 0.122475 | 10.91 ± 0.53 | 11.06 ± 0.58 | 10.19 ± 0.49 | 7.93 ± 0.44 |
| 0.122475 | 0.5 | 29.01 ± 1.18 | 13.81 ± 0.66 | 28.41 ± 1.14 | 11.71 ± 0.60 |
| 0.122475 | 1.5 | 78.39 ± 3.05 | 27.86 ± 1.30 | 77.11 ± 3.00 | 26.23 ± 1.29 |
| 0.5 | 0.01 | 26.61 ± 1.42 | 27.75 ± 1.58 | 25.42 ± 1.36 | 25.01 ± 1.42 |
| 0.5 | 0.122475 | 27.71 ± 1.48 | 27.78 ± 1.57 | 26.58 ± 1.42 | 25.04 ± 1.42 |
| 0.5 | 0.5 | 38.70 ± 1.90 | 29.56 ± 1.64 | 37.56 ± 1.82 | 26.25 ± 1.47 |
| 0.5 | 1.5 | 82.41 ± 3.41 | 38.69 ± 2.03 | 80.93 ± 3.31 | 34.89 ± 1.90 |
| 1.5 | 0.01 | 73.26 ± 3.97 | 74.02 ± 4.16 | 69.65 ± 3.81 | 68.81 ± 3.90 |
| 1.5 | 0.122475 | 73.93 ± 4.01 | 74.14 ± 4.17 | 70.24 ± 3.85 | 68.87 ± 3.91 |
| 1.5 | 0.5 | 79.40 ± 4.28 | 75.12 ± 4.21 | 75.36 ± 4.10 | 68.70 ± 3.90 |
| 1.5 | 1.5 | 108.42 ± 5.33 | 80.38 ± 4.46 | 103.94 ± 5.07 | 71.00 ± 4.01 |

Mean shift (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.32 ± 0.40 | -0.41 ± 0.65 | 0.00 ± 0.25 | 0.53 ± 0.33 |
| 0.01 | 0.122475 | -0.15 ± 0.64 | -0.55 ± 0.67 | -0.02 ± 0.55 | 0.27 ± 0.37 |
| 0.01 | 0.5 | 0.76 ± 2.00 | -0.45 ± 0.87 | -1.08 ± 1.96 | 0.44 ± 0.70 |
| 0.01 | 1.5 | 3.79 ± 5.53 | -1.25 ± 1.92 | -3.83 ± 5.43 | -0.35 ± 1.80 |
| 0.122475 | 0.01 | -0.74 ± 0.60 | -0.67 ± 0.76 | 0.68 ± 0.53 | 0.79 ± 0.54 |
| 0.122475 | 0.122475 | -0.70 ± 0.77 | -0.56 ± 0.78 | 0.51 ± 0.72 | 0.69 ± 0.56 |
| 0.122475 | 0.5 | 0.11 ± 2.05 | -1.08 ± 0.98 | -0.46 ± 2.01 | 0.85 ± 0.83 |
| 0.122475 | 1.5 | 3.53 ± 5.54 | -1.00 ± 1.97 | -3.53 ± 5.45 | 0.43 ± 1.85 |
| 0.5 | 0.01 | -2.89 ± 1.88 | -2.48 ± 1.96 | 2.63 ± 1.80 | 2.64 ± 1.77 |
| 0.5 | 0.122475 | -2.88 ± 1.96 | -2.50 ± 1.96 | 2.36 ± 1.88 | 2.63 ± 1.77 |
| 0.5 | 0.5 | -1.59 ± 2.74 | -2.41 ± 2.09 | 1.31 ± 2.66 | 2.75 ± 1.86 |
| 0.5 | 1.5 | 1.33 ± 5.83 | -2.93 ± 2.74 | -1.55 ± 5.72 | 2.14 ± 2.47 |
| 1.5 | 0.01 | -7.89 ± 5.18 | -7.12 ± 5.23 | 7.41 ± 4.92 | 7.20 ± 4.87 |
| 1.5 | 0.122475 | -7.62 ± 5.23 | -6.98 ± 5.24 | 7.05 ± 4.97 | 7.33 ± 4.87 |
| 1.5 | 0.5 | -6.56 ± 5.61 | -7.28 ± 5.31 | 6.56 ± 5.33 | 7.14 ± 4.86 |
| 1.5 | 1.5 | -3.36 ± 7.67 | -7.62 ± 5.68 | 3.31 ± 7.35 | 7.35 ± 5.02 |

Skewness:

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.186 ± 0.154 | -0.047 ± 0.157 | -0.068 ± 0.141 | 0.199 ± 0.194 |
| 0.01 | 0.122475 | -0.072 ± 0.133 | -0.054 ± 0.151 | 0.003 ± 0.117 | 0.189 ± 0.174 |
| 0.01 | 0.5 | -0.035 ± 0.109 | -0.106 ± 0.129 | 0.014 ± 0.111 | 0.049 ± 0.152 |
| 0.01 | 1.5 | -0.016 ± 0.110 | -0.058 ± 0.119 | 0.005 ± 0.111 | 0.096 ± 0.141 |
| 0.122475 | 0.01 | -0.291 ± 0.165 | -0.221 ± 0.182 | 0.369 ± 0.163 | 0.354 ± 0.195 |
| 0.122475 | 0.122475 | -0.180 ± 0.166 | -0.221 ± 0.175 | 0.185 ± 0.170 | 0.299 ± 0.187 |
| 0.122475 | 0.5 | -0.043 ± 0.114 | -0.160 ± 0.145 | 0.028 ± 0.115 | 0.074 ± 0.167 |
| 0.122475 | 1.5 | -0.015 ± 0.110 | -0.044 ± 0.130 | 0.004 ± 0.111 | 0.026 ± 0.154 |
| 0.5 | 0.01 | -0.450 ± 0.163 | -0.399 ± 0.186 | 0.476 ± 0.164 | 0.449 ± 0.186 |
| 0.5 | 0.122475 | -0.451 ± 0.176 | -0.386 ± 0.185 | 0.466 ± 0.178 | 0.448 ± 0.185 |
| 0.5 | 0.5 | -0.231 ± 0.174 | -0.322 ± 0.182 | 0.222 ± 0.176 | 0.333 ± 0.188 |
| 0.5 | 1.5 | -0.041 ± 0.123 | -0.096 ± 0.190 | 0.030 ± 0.123 | 0.039 ± 0.205 |
| 1.5 | 0.01 | -0.491 ± 0.163 | -0.468 ± 0.176 | 0.516 ± 0.166 | 0.507 ± 0.178 |
| 1.5 | 0.122475 | -0.498 ± 0.167 | -0.468 ± 0.176 | 0.524 ± 0.171 | 0.506 ± 0.179 |
| 1.5 | 0.5 | -0.466 ± 0.184 | -0.443 ± 0.177 | 0.487 ± 0.191 | 0.491 ± 0.181 |
| 1.5 | 1.5 | -0.234 ± 0.178 | -0.328 ± 0.186 | 0.221 ± 0.180 | 0.356 ± 0.195 |

Early sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 6.29 ± 0.53 | 9.46 ± 0.75 | 3.65 ± 0.28 | 4.13 ± 0.45 |
| 0.01 | 0.122475 | 9.40 ± 0.72 | 9.85 ± 0.76 | 7.72 ± 0.49 | 4.65 ± 0.44 |
| 0.01 | 0.5 | 28.46 ± 1.61 | 13.07 ± 0.98 | 27.84 ± 1.70 | 9.50 ± 0.75 |
| 0.01 | 1.5 | 77.45 ± 4.23 | 28.33 ± 2.18 | 77.87 ± 4.76 | 24.52 ± 1.87 |
| 0.122475 | 0.01 | 9.76 ± 0.82 | 11.96 ± 1.18 | 6.05 ± 0.58 | 6.20 ± 0.69 |
| 0.122475 | 0.122475 | 12.02 ± 1.08 | 12.34 ± 1.19 | 9.19 ± 0.79 | 6.66 ± 0.70 |
| 0.122475 | 0.5 | 29.53 ± 1.81 | 15.16 ± 1.27 | 28.22 ± 1.75 | 11.04 ± 0.95 |
| 0.122475 | 1.5 | 77.74 ± 4.27 | 28.74 ± 2.43 | 78.14 ± 4.76 | 25.78 ± 2.08 |
| 0.5 | 0.01 | 32.93 ± 2.84 | 33.54 ± 3.41 | 19.30 ± 1.95 | 19.25 ± 2.16 |
| 0.5 | 0.122475 | 34.27 ± 3.13 | 33.41 ± 3.39 | 20.41 ± 2.10 | 19.28 ± 2.15 |
| 0.5 | 0.5 | 43.22 ± 4.12 | 34.61 ± 3.46 | 33.45 ± 2.90 | 21.50 ± 2.39 |
| 0.5 | 1.5 | 83.47 ± 5.64 | 41.31 ± 4.44 | 80.39 ± 5.09 | 33.57 ± 3.52 |
| 1.5 | 0.01 | 92.00 ± 8.02 | 91.91 ± 8.72 | 51.62 ± 5.34 | 51.29 ± 5.60 |
| 1.5 | 0.122475 | 92.95 ± 8.25 | 92.00 ± 8.74 | 51.98 ± 5.40 | 51.33 ± 5.63 |
| 1.5 | 0.5 | 98.16 ± 9.46 | 92.44 ± 8.80 | 57.26 ± 6.15 | 51.70 ± 5.71 |
| 1.5 | 1.5 | 120.87 ± 11.82 | 94.71 ± 9.34 | 92.72 ± 8.16 | 57.49 ± 6.63 |

Late sigma (ps):

| related (ns) | constrained (ns) | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 5.14 ± 0.45 | 8.81 ± 0.86 | 3.44 ± 0.28 | 5.32 ± 0.55 |
| 0.01 | 0.122475 | 8.72 ± 0.61 | 9.03 ± 0.85 | 7.72 ± 0.48 | 5.69 ± 0.56 |
| 0.01 | 0.5 | 28.08 ± 1.69 | 11.60 ± 0.83 | 27.47 ± 1.53 | 10.22 ± 0.90 |
| 0.01 | 1.5 | 78.84 ± 4.75 | 26.08 ± 1.56 | 75.63 ± 4.18 | 26.47 ± 2.13 |
| 0.122475 | 0.01 | 7.10 ± 0.72 | 9.42 ± 0.97 | 8.94 ± 0.78 | 9.13 ± 0.97 |
| 0.122475 | 0.122475 | 9.81 ± 0.89 | 9.79 ± 0.96 | 11.20 ± 1.05 | 9.23 ± 0.95 |
| 0.122475 | 0.5 | 28.50 ± 1.76 | 12.47 ± 0.98 | 28.61 ± 1.74 | 12.38 ± 1.20 |
| 0.122475 | 1.5 | 79.04 ± 4.77 | 26.98 ± 1.69 | 76.08 ± 4.20 | 26.68 ± 2.44 |
| 0.5 | 0.01 | 20.44 ± 2.08 | 22.10 ± 2.39 | 31.71 ± 2.78 | 30.92 ± 3.05 |
| 0.5 | 0.122475 | 21.32 ± 2.24 | 22.27 ± 2.39 | 32.92 ± 3.10 | 30.94 ± 3.04 |
| 0.5 | 0.5 | 34.24 ± 3.06 | 24.59 ± 2.57 | 41.72 ± 4.08 | 31.08 ± 3.10 |
| 0.5 | 1.5 | 81.35 ± 5.20 | 36.07 ± 3.50 | 81.48 ± 5.46 | 36.21 ± 4.16 |
| 1.5 | 0.01 | 55.04 ± 5.62 | 56.62 ± 6.07 | 88.23 ± 7.85 | 86.86 ± 8.30 |
| 1.5 | 0.122475 | 55.45 ± 5.70 | 56.76 ± 6.08 | 89.07 ± 8.12 | 86.93 ± 8.34 |
| 1.5 | 0.5 | 61.15 ± 6.50 | 58.22 ± 6.28 | 93.98 ± 9.41 | 86.19 ± 8.34 |
| 1.5 | 1.5 | 96.13 ± 8.63 | 66.29 ± 7.33 | 115.29 ± 11.57 | 84.77 ± 8.67 |

Search cost: 16000 searches, 7.22 transients per search on average, 12 at the 99th percentile and 14 at most, besides one reference transient per search whose output moves; 191.9 core-seconds per sample, 38370 for the set.
