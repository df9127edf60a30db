# sky130_fd_sc_hd__dfxtp_4 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## D, related CLK

Nominal: 160 searches in data/tt/nominal/sky130_fd_sc_hd__dfxtp_4.D.csv, 0 failed, 12.1 transients per search on average and 14 at most.

Polarities: qold: the output holds what the old level stores; qinv: the output holds the inverse.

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

Both polarities at every point, the larger taken:

| check | edge | point | qold | qinv | taken | difference |
|---|---|---|---|---|---|---|
| hold | fall | a01 | -145.50 | -85.50 | qinv | 60.00 |
| hold | fall | a10 | -61.00 | -3.00 | qinv | 58.00 |
| hold | fall | a11 | -111.00 | -52.00 | qinv | 59.00 |
| hold | fall | a12 | -280.00 | -204.50 | qinv | 75.50 |
| hold | fall | a13 | -599.50 | -471.50 | qinv | 128.00 |
| hold | fall | a21 | -48.00 | 8.00 | qinv | 56.00 |
| hold | fall | a31 | 11.00 | 63.00 | qinv | 52.00 |
| hold | fall | g00 | -95.00 | -35.50 | qinv | 59.50 |
| hold | fall | g01 | -316.00 | -237.00 | qinv | 79.00 |
| hold | fall | g02 | -637.50 | -492.00 | qinv | 145.50 |
| hold | fall | g10 | 2.50 | 60.50 | qinv | 58.00 |
| hold | fall | g11 | -212.00 | -144.50 | qinv | 67.50 |
| hold | fall | g12 | -529.00 | -422.50 | qinv | 106.50 |
| hold | fall | g20 | 62.50 | 114.00 | qinv | 51.50 |
| hold | fall | g21 | -149.00 | -88.00 | qinv | 61.00 |
| hold | fall | g22 | -460.50 | -368.50 | qinv | 92.00 |
| hold | fall | u0 | -428.00 | -328.50 | qinv | 99.50 |
| hold | fall | u1 | 7.50 | 62.50 | qinv | 55.00 |
| hold | fall | u2 | -307.50 | -229.50 | qinv | 78.00 |
| hold | fall | u3 | -101.50 | -42.00 | qinv | 59.50 |
| hold | rise | a01 | -79.00 | -68.50 | qinv | 10.50 |
| hold | rise | a10 | -14.50 | -5.00 | qinv | 9.50 |
| hold | rise | a11 | -51.50 | -41.00 | qinv | 10.50 |
| hold | rise | a12 | -113.50 | -99.00 | qinv | 14.50 |
| hold | rise | a13 | -164.50 | -139.50 | qinv | 25.00 |
| hold | rise | a21 | -19.50 | -11.50 | qinv | 8.00 |
| hold | rise | a31 | -14.00 | -9.00 | qinv | 5.00 |
| hold | rise | g00 | -41.50 | -31.00 | qinv | 10.50 |
| hold | rise | g01 | -145.00 | -128.50 | qinv | 16.50 |
| hold | rise | g02 | -200.00 | -170.00 | qinv | 30.00 |
| hold | rise | g10 | 15.50 | 23.00 | qinv | 7.50 |
| hold | rise | g11 | -79.00 | -67.50 | qinv | 11.50 |
| hold | rise | g12 | -125.50 | -107.50 | qinv | 18.00 |
| hold | rise | g20 | 19.50 | 23.50 | qinv | 4.00 |
| hold | rise | g21 | -72.00 | -65.00 | qinv | 7.00 |
| hold | rise | g22 | -116.50 | -105.00 | qinv | 11.50 |
| hold | rise | u0 | -155.00 | -135.00 | qinv | 20.00 |
| hold | rise | u1 | 3.50 | 10.00 | qinv | 6.50 |
| hold | rise | u2 | -95.50 | -84.00 | qinv | 11.50 |
| hold | rise | u3 | -46.00 | -36.00 | qinv | 10.00 |
| setup | fall | a01 | 160.50 | 123.50 | qold | 37.00 |
| setup | fall | a10 | 74.00 | 38.00 | qold | 36.00 |
| setup | fall | a11 | 124.00 | 88.00 | qold | 36.00 |
| setup | fall | a12 | 294.00 | 253.00 | qold | 41.00 |
| setup | fall | a13 | 617.00 | 558.50 | qold | 58.50 |
| setup | fall | a21 | 59.50 | 23.50 | qold | 36.00 |
| setup | fall | a31 | -1.50 | -36.00 | qold | 34.50 |
| setup | fall | g00 | 110.00 | 73.00 | qold | 37.00 |
| setup | fall | g01 | 331.00 | 290.00 | qold | 41.00 |
| setup | fall | g02 | 657.50 | 594.00 | qold | 63.50 |
| setup | fall | g10 | 9.00 | -28.00 | qold | 37.00 |
| setup | fall | g11 | 224.00 | 184.00 | qold | 40.00 |
| setup | fall | g12 | 545.00 | 487.50 | qold | 57.50 |
| setup | fall | g20 | -53.00 | -87.50 | qold | 34.50 |
| setup | fall | g21 | 159.50 | 121.50 | qold | 38.00 |
| setup | fall | g22 | 475.00 | 421.00 | qold | 54.00 |
| setup | fall | u0 | 444.50 | 396.00 | qold | 48.50 |
| setup | fall | u1 | 3.00 | -33.00 | qold | 36.00 |
| setup | fall | u2 | 320.50 | 274.50 | qold | 46.00 |
| setup | fall | u3 | 115.50 | 79.00 | qold | 36.50 |
| setup | rise | a01 | 110.00 | 72.00 | qold | 38.00 |
| setup | rise | a10 | 35.00 | 8.00 | qold | 27.00 |
| setup | rise | a11 | 72.50 | 45.00 | qold | 27.50 |
| setup | rise | a12 | 142.50 | 104.00 | qold | 38.50 |
| setup | rise | a13 | 210.50 | 147.50 | qold | 63.00 |
| setup | rise | a21 | 36.00 | 14.50 | qold | 21.50 |
| setup | rise | a31 | 28.00 | 12.00 | qold | 16.00 |
| setup | rise | g00 | 73.00 | 34.50 | qold | 38.50 |
| setup | rise | g01 | 183.50 | 134.00 | qold | 49.50 |
| setup | rise | g02 | 254.50 | 180.00 | qold | 74.50 |
| setup | rise | g10 | 0.00 | -20.00 | qold | 20.00 |
| setup | rise | g11 | 99.00 | 71.50 | qold | 27.50 |
| setup | rise | g12 | 156.00 | 113.00 | qold | 43.00 |
| setup | rise | g20 | -5.50 | -21.00 | qold | 15.50 |
| setup | rise | g21 | 88.00 | 68.00 | qold | 20.00 |
| setup | rise | g22 | 139.00 | 109.00 | qold | 30.00 |
| setup | rise | u0 | 196.50 | 141.50 | qold | 55.00 |
| setup | rise | u1 | 12.00 | -7.00 | qold | 19.00 |
| setup | rise | u2 | 117.00 | 88.00 | qold | 29.00 |
| setup | rise | u3 | 70.50 | 39.00 | qold | 31.50 |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__dfxtp_4.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes. The first search of each figure started at its nominal value plus and minus 256 ps, a later one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket spread where it has one, plus and minus 4 ps. A figure written as x ± e carries its standard error e.

| check | edge | point | related (ns) | constrained (ns) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | g00 | 0.01 | 0.01 | 73.00 | 72.58 | -0.42 ± 0.40 | 5.68 ± 0.28 | -0.185 ± 0.154 | 6.29 ± 0.53 | 5.08 ± 0.45 |
| setup | rise | a01 | 0.01 | 0.122475 | 110.00 | 109.79 | -0.21 ± 0.64 | 9.07 ± 0.40 | -0.067 ± 0.132 | 9.41 ± 0.71 | 8.72 ± 0.61 |
| setup | rise | g01 | 0.01 | 0.5 | 183.50 | 184.24 | 0.74 ± 2.00 | 28.27 ± 1.12 | -0.035 ± 0.109 | 28.46 ± 1.61 | 28.08 ± 1.69 |
| setup | rise | g02 | 0.01 | 1.5 | 254.50 | 258.27 | 3.77 ± 5.53 | 78.15 ± 3.04 | -0.017 ± 0.110 | 77.47 ± 4.23 | 78.83 ± 4.75 |
| setup | rise | a10 | 0.122475 | 0.01 | 35.00 | 34.24 | -0.76 ± 0.59 | 8.41 ± 0.43 | -0.294 ± 0.164 | 9.77 ± 0.82 | 7.07 ± 0.72 |
| setup | rise | a11 | 0.122475 | 0.122475 | 72.50 | 71.76 | -0.74 ± 0.77 | 10.91 ± 0.53 | -0.184 ± 0.166 | 12.05 ± 1.08 | 9.78 ± 0.88 |
| setup | rise | a12 | 0.122475 | 0.5 | 142.50 | 143.09 | 0.59 ± 2.05 | 29.03 ± 1.18 | -0.044 ± 0.114 | 29.39 ± 1.82 | 28.66 ± 1.76 |
| setup | rise | a13 | 0.122475 | 1.5 | 210.50 | 214.03 | 3.53 ± 5.54 | 78.39 ± 3.05 | -0.015 ± 0.110 | 77.74 ± 4.27 | 79.04 ± 4.77 |
| setup | rise | g10 | 0.5 | 0.01 | 0.00 | -2.89 | -2.89 ± 1.88 | 26.60 ± 1.42 | -0.450 ± 0.163 | 32.93 ± 2.84 | 20.44 ± 2.08 |
| setup | rise | a21 | 0.5 | 0.122475 | 36.00 | 33.12 | -2.88 ± 1.96 | 27.71 ± 1.48 | -0.450 ± 0.176 | 34.26 ± 3.13 | 21.32 ± 2.24 |
| setup | rise | g11 | 0.5 | 0.5 | 99.00 | 97.41 | -1.59 ± 2.74 | 38.70 ± 1.90 | -0.231 ± 0.174 | 43.22 ± 4.12 | 34.23 ± 3.06 |
| setup | rise | g12 | 0.5 | 1.5 | 156.00 | 157.33 | 1.33 ± 5.83 | 82.41 ± 3.41 | -0.041 ± 0.123 | 83.47 ± 5.64 | 81.35 ± 5.20 |
| setup | rise | g20 | 1.5 | 0.01 | -5.50 | -13.38 | -7.88 ± 5.18 | 73.25 ± 3.97 | -0.490 ± 0.163 | 91.97 ± 8.00 | 55.06 ± 5.62 |
| setup | rise | a31 | 1.5 | 0.122475 | 28.00 | 20.39 | -7.61 ± 5.23 | 73.93 ± 4.01 | -0.498 ± 0.167 | 92.95 ± 8.25 | 55.45 ± 5.70 |
| setup | rise | g21 | 1.5 | 0.5 | 88.00 | 81.45 | -6.55 ± 5.61 | 79.40 ± 4.28 | -0.466 ± 0.185 | 98.15 ± 9.46 | 61.15 ± 6.50 |
| setup | rise | g22 | 1.5 | 1.5 | 139.00 | 135.15 | -3.85 ± 7.67 | 108.42 ± 5.33 | -0.234 ± 0.178 | 121.04 ± 11.82 | 95.96 ± 8.63 |
| setup | fall | g00 | 0.01 | 0.01 | 110.00 | 109.58 | -0.42 ± 0.65 | 9.13 ± 0.46 | -0.051 ± 0.156 | 9.48 ± 0.75 | 8.78 ± 0.85 |
| setup | fall | a01 | 0.01 | 0.122475 | 160.50 | 159.93 | -0.57 ± 0.67 | 9.44 ± 0.47 | -0.052 ± 0.152 | 9.85 ± 0.76 | 9.03 ± 0.85 |
| setup | fall | g01 | 0.01 | 0.5 | 331.00 | 330.55 | -0.45 ± 0.87 | 12.33 ± 0.57 | -0.106 ± 0.129 | 13.07 ± 0.98 | 11.60 ± 0.83 |
| setup | fall | g02 | 0.01 | 1.5 | 657.50 | 656.25 | -1.25 ± 1.92 | 27.20 ± 1.24 | -0.058 ± 0.119 | 28.32 ± 2.18 | 26.08 ± 1.56 |
| setup | fall | a10 | 0.122475 | 0.01 | 74.00 | 73.31 | -0.69 ± 0.75 | 10.67 ± 0.57 | -0.222 ± 0.182 | 11.96 ± 1.18 | 9.40 ± 0.97 |
| setup | fall | a11 | 0.122475 | 0.122475 | 124.00 | 123.42 | -0.58 ± 0.78 | 11.06 ± 0.59 | -0.224 ± 0.176 | 12.35 ± 1.19 | 9.77 ± 0.96 |
| setup | fall | a12 | 0.122475 | 0.5 | 294.00 | 292.91 | -1.09 ± 0.98 | 13.82 ± 0.67 | -0.163 ± 0.146 | 15.18 ± 1.28 | 12.46 ± 0.98 |
| setup | fall | a13 | 0.122475 | 1.5 | 617.00 | 616.00 | -1.00 ± 1.97 | 27.86 ± 1.30 | -0.044 ± 0.130 | 28.75 ± 2.43 | 26.98 ± 1.69 |
| setup | fall | g10 | 0.5 | 0.01 | 9.00 | 6.49 | -2.51 ± 1.96 | 27.76 ± 1.58 | -0.397 ± 0.186 | 33.54 ± 3.41 | 22.11 ± 2.39 |
| setup | fall | a21 | 0.5 | 0.122475 | 59.50 | 56.98 | -2.52 ± 1.96 | 27.78 ± 1.58 | -0.386 ± 0.185 | 33.42 ± 3.39 | 22.26 ± 2.39 |
| setup | fall | g11 | 0.5 | 0.5 | 224.00 | 221.59 | -2.42 ± 2.09 | 29.55 ± 1.64 | -0.322 ± 0.182 | 34.62 ± 3.46 | 24.57 ± 2.57 |
| setup | fall | g12 | 0.5 | 1.5 | 545.00 | 542.06 | -2.94 ± 2.74 | 38.69 ± 2.03 | -0.095 ± 0.190 | 41.30 ± 4.44 | 36.08 ± 3.50 |
| setup | fall | g20 | 1.5 | 0.01 | -53.00 | -60.14 | -7.14 ± 5.24 | 74.04 ± 4.16 | -0.468 ± 0.176 | 91.95 ± 8.73 | 56.61 ± 6.07 |
| setup | fall | a31 | 1.5 | 0.122475 | -1.50 | -8.49 | -6.99 ± 5.24 | 74.14 ± 4.17 | -0.468 ± 0.176 | 92.00 ± 8.74 | 56.75 ± 6.08 |
| setup | fall | g21 | 1.5 | 0.5 | 159.50 | 152.21 | -7.29 ± 5.31 | 75.11 ± 4.21 | -0.443 ± 0.177 | 92.44 ± 8.80 | 58.22 ± 6.28 |
| setup | fall | g22 | 1.5 | 1.5 | 475.00 | 467.36 | -7.64 ± 5.68 | 80.38 ± 4.46 | -0.328 ± 0.186 | 94.71 ± 9.34 | 66.30 ± 7.33 |
| hold | rise | g00 | 0.01 | 0.01 | -31.00 | -30.73 | 0.27 ± 0.25 | 3.49 ± 0.16 | -0.056 ± 0.146 | 3.49 ± 0.27 | 3.50 ± 0.28 |
| hold | rise | a01 | 0.01 | 0.122475 | -68.50 | -68.31 | 0.19 ± 0.54 | 7.71 ± 0.31 | 0.007 ± 0.117 | 7.62 ± 0.48 | 7.79 ± 0.49 |
| hold | rise | g01 | 0.01 | 0.5 | -128.50 | -129.46 | -0.96 ± 1.96 | 27.67 ± 1.08 | 0.019 ± 0.110 | 27.76 ± 1.69 | 27.58 ± 1.53 |
| hold | rise | g02 | 0.01 | 1.5 | -170.00 | -173.79 | -3.79 ± 5.43 | 76.75 ± 2.98 | 0.005 ± 0.111 | 77.85 ± 4.76 | 75.65 ± 4.17 |
| hold | rise | a10 | 0.122475 | 0.01 | -5.00 | -4.25 | 0.75 ± 0.53 | 7.43 ± 0.38 | 0.369 ± 0.164 | 5.98 ± 0.58 | 8.91 ± 0.78 |
| hold | rise | a11 | 0.122475 | 0.122475 | -41.00 | -40.66 | 0.34 ± 0.72 | 10.19 ± 0.48 | 0.184 ± 0.165 | 9.25 ± 0.77 | 11.15 ± 1.03 |
| hold | rise | a12 | 0.122475 | 0.5 | -99.00 | -99.34 | -0.34 ± 2.01 | 28.43 ± 1.14 | 0.029 ± 0.115 | 28.18 ± 1.74 | 28.68 ± 1.74 |
| hold | rise | a13 | 0.122475 | 1.5 | -139.50 | -143.03 | -3.53 ± 5.45 | 77.11 ± 3.00 | 0.004 ± 0.111 | 78.14 ± 4.76 | 76.07 ± 4.20 |
| hold | rise | g10 | 0.5 | 0.01 | 23.00 | 25.69 | 2.69 ± 1.80 | 25.43 ± 1.36 | 0.477 ± 0.163 | 19.26 ± 1.93 | 31.77 ± 2.77 |
| hold | rise | a21 | 0.5 | 0.122475 | -11.50 | -9.07 | 2.43 ± 1.88 | 26.57 ± 1.42 | 0.468 ± 0.177 | 20.36 ± 2.09 | 32.96 ± 3.10 |
| hold | rise | g11 | 0.5 | 0.5 | -67.50 | -66.05 | 1.45 ± 2.66 | 37.57 ± 1.82 | 0.221 ± 0.176 | 33.42 ± 2.90 | 41.77 ± 4.07 |
| hold | rise | g12 | 0.5 | 1.5 | -107.50 | -109.05 | -1.55 ± 5.72 | 80.93 ± 3.31 | 0.029 ± 0.123 | 80.39 ± 5.09 | 81.47 ± 5.46 |
| hold | rise | g20 | 1.5 | 0.01 | 23.50 | 30.93 | 7.43 ± 4.93 | 69.66 ± 3.81 | 0.516 ± 0.166 | 51.62 ± 5.34 | 88.26 ± 7.85 |
| hold | rise | a31 | 1.5 | 0.122475 | -9.00 | -1.91 | 7.09 ± 4.97 | 70.23 ± 3.85 | 0.524 ± 0.171 | 51.96 ± 5.40 | 89.08 ± 8.12 |
| hold | rise | g21 | 1.5 | 0.5 | -65.00 | -58.92 | 6.08 ± 5.33 | 75.36 ± 4.10 | 0.486 ± 0.191 | 57.43 ± 6.15 | 93.81 ± 9.41 |
| hold | rise | g22 | 1.5 | 1.5 | -105.00 | -102.16 | 2.84 ± 7.35 | 103.97 ± 5.07 | 0.221 ± 0.180 | 92.88 ± 8.16 | 115.19 ± 11.57 |
| hold | fall | g00 | 0.01 | 0.01 | -35.50 | -34.89 | 0.61 ± 0.33 | 4.74 ± 0.26 | 0.190 ± 0.192 | 4.14 ± 0.45 | 5.34 ± 0.55 |
| hold | fall | a01 | 0.01 | 0.122475 | -85.50 | -85.13 | 0.37 ± 0.37 | 5.19 ± 0.28 | 0.200 ± 0.178 | 4.61 ± 0.45 | 5.77 ± 0.57 |
| hold | fall | g01 | 0.01 | 0.5 | -237.00 | -236.39 | 0.61 ± 0.70 | 9.86 ± 0.48 | 0.051 ± 0.152 | 9.44 ± 0.76 | 10.29 ± 0.90 |
| hold | fall | g02 | 0.01 | 1.5 | -492.00 | -492.85 | -0.85 ± 1.80 | 25.49 ± 1.20 | 0.098 ± 0.140 | 24.67 ± 1.87 | 26.32 ± 2.13 |
| hold | fall | a10 | 0.122475 | 0.01 | -3.00 | -2.15 | 0.85 ± 0.54 | 7.65 ± 0.44 | 0.351 ± 0.194 | 6.20 ± 0.69 | 9.14 ± 0.96 |
| hold | fall | a11 | 0.122475 | 0.122475 | -52.00 | -51.26 | 0.74 ± 0.56 | 7.95 ± 0.44 | 0.305 ± 0.185 | 6.64 ± 0.70 | 9.29 ± 0.95 |
| hold | fall | a12 | 0.122475 | 0.5 | -204.50 | -203.52 | 0.98 ± 0.83 | 11.68 ± 0.60 | 0.070 ± 0.167 | 10.99 ± 0.96 | 12.37 ± 1.20 |
| hold | fall | a13 | 0.122475 | 1.5 | -471.50 | -471.29 | 0.21 ± 1.85 | 26.23 ± 1.29 | 0.028 ± 0.153 | 25.83 ± 2.07 | 26.63 ± 2.43 |
| hold | fall | g10 | 0.5 | 0.01 | 60.50 | 62.69 | 2.19 ± 1.77 | 25.01 ± 1.42 | 0.454 ± 0.186 | 19.34 ± 2.16 | 30.82 ± 3.06 |
| hold | fall | a21 | 0.5 | 0.122475 | 8.00 | 10.69 | 2.69 ± 1.77 | 25.05 ± 1.43 | 0.450 ± 0.185 | 19.25 ± 2.16 | 31.00 ± 3.06 |
| hold | fall | g11 | 0.5 | 0.5 | -144.50 | -141.71 | 2.79 ± 1.86 | 26.25 ± 1.47 | 0.337 ± 0.188 | 21.44 ± 2.39 | 31.15 ± 3.11 |
| hold | fall | g12 | 0.5 | 1.5 | -422.50 | -420.26 | 2.23 ± 2.47 | 34.88 ± 1.90 | 0.040 ± 0.204 | 33.51 ± 3.50 | 36.25 ± 4.15 |
| hold | fall | g20 | 1.5 | 0.01 | 114.00 | 121.21 | 7.21 ± 4.87 | 68.81 ± 3.90 | 0.507 ± 0.178 | 51.30 ± 5.60 | 86.85 ± 8.30 |
| hold | fall | a31 | 1.5 | 0.122475 | 63.00 | 70.36 | 7.36 ± 4.87 | 68.87 ± 3.91 | 0.506 ± 0.179 | 51.33 ± 5.63 | 86.93 ± 8.33 |
| hold | fall | g21 | 1.5 | 0.5 | -88.00 | -80.82 | 7.18 ± 4.86 | 68.71 ± 3.90 | 0.490 ± 0.181 | 51.72 ± 5.71 | 86.19 ± 8.33 |
| hold | fall | g22 | 1.5 | 1.5 | -368.50 | -361.60 | 6.90 ± 5.02 | 71.02 ± 4.01 | 0.356 ± 0.195 | 57.66 ± 6.63 | 84.64 ± 8.68 |

LVF tables interpolated at the four unseen points against the moments of the same samples there, bound 5% or 2 ps:

| point | check | edge | figure | direct | table | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | setup | rise | std_dev | 47.16 ± 1.85 | 46.83 | -0.32 | 2.36 | pass |
| u0 | setup | rise | mean_shift | 1.43 ± 3.33 | 1.75 | +0.32 | 2.00 | pass |
| u0 | setup | rise | early_sigma | 47.25 ± 2.62 | 46.77 | -0.47 | 2.36 | pass |
| u0 | setup | rise | late_sigma | 47.07 ± 2.84 | 46.90 | -0.17 | 2.35 | pass |
| u0 | setup | fall | std_dev | 17.94 ± 0.82 | 18.41 | +0.47 | 2.00 | pass |
| u0 | setup | fall | mean_shift | -1.17 ± 1.27 | -0.91 | +0.25 | 2.00 | pass |
| u0 | setup | fall | early_sigma | 18.97 ± 1.50 | 19.46 | +0.48 | 2.00 | pass |
| u0 | setup | fall | late_sigma | 16.91 ± 1.08 | 17.37 | +0.46 | 2.00 | pass |
| u0 | hold | rise | std_dev | 46.28 ± 1.80 | 45.96 | -0.31 | 2.31 | pass |
| u0 | hold | rise | mean_shift | -1.68 ± 3.27 | -1.73 | -0.05 | 2.00 | pass |
| u0 | hold | rise | early_sigma | 46.55 ± 2.84 | 46.29 | -0.25 | 2.33 | pass |
| u0 | hold | rise | late_sigma | 46.01 ± 2.54 | 45.64 | -0.37 | 2.30 | pass |
| u0 | hold | fall | std_dev | 15.85 ± 0.78 | 16.35 | +0.51 | 2.00 | pass |
| u0 | hold | fall | mean_shift | 0.62 ± 1.12 | 0.41 | -0.20 | 2.00 | pass |
| u0 | hold | fall | early_sigma | 15.42 ± 1.23 | 15.77 | +0.35 | 2.00 | pass |
| u0 | hold | fall | late_sigma | 16.27 ± 1.49 | 16.93 | +0.66 | 2.00 | pass |
| u1 | setup | rise | std_dev | 44.47 ± 2.40 | 44.19 | -0.28 | 2.22 | pass |
| u1 | setup | rise | mean_shift | -4.90 ± 3.14 | -4.66 | +0.24 | 2.00 | pass |
| u1 | setup | rise | early_sigma | 55.73 ± 4.89 | 55.19 | -0.54 | 2.79 | pass |
| u1 | setup | rise | late_sigma | 33.53 ± 3.44 | 33.49 | -0.04 | 2.00 | pass |
| u1 | setup | fall | std_dev | 45.18 ± 2.55 | 44.73 | -0.45 | 2.26 | pass |
| u1 | setup | fall | mean_shift | -4.12 ± 3.19 | -4.18 | -0.06 | 2.00 | pass |
| u1 | setup | fall | early_sigma | 55.48 ± 5.41 | 54.89 | -0.59 | 2.77 | pass |
| u1 | setup | fall | late_sigma | 35.14 ± 3.77 | 34.82 | -0.32 | 2.00 | pass |
| u1 | hold | rise | std_dev | 42.44 ± 2.30 | 42.12 | -0.31 | 2.12 | pass |
| u1 | hold | rise | mean_shift | 4.14 ± 3.00 | 4.27 | +0.13 | 2.00 | pass |
| u1 | hold | rise | early_sigma | 31.84 ± 3.25 | 31.55 | -0.29 | 2.00 | pass |
| u1 | hold | rise | late_sigma | 53.35 ± 4.80 | 53.01 | -0.34 | 2.67 | pass |
| u1 | hold | fall | std_dev | 41.55 ± 2.36 | 41.07 | -0.49 | 2.08 | pass |
| u1 | hold | fall | mean_shift | 4.09 ± 2.94 | 4.23 | +0.14 | 2.00 | pass |
| u1 | hold | fall | early_sigma | 31.55 ± 3.47 | 31.01 | -0.53 | 2.00 | pass |
| u1 | hold | fall | late_sigma | 51.84 ± 5.02 | 51.41 | -0.44 | 2.59 | pass |
| u2 | setup | rise | std_dev | 64.87 ± 3.19 | 67.63 | +2.75 | 3.24 | pass |
| u2 | setup | rise | mean_shift | -2.47 ± 4.59 | -2.37 | +0.10 | 2.00 | pass |
| u2 | setup | rise | early_sigma | 72.56 ± 6.99 | 75.73 | +3.17 | 3.63 | pass |
| u2 | setup | rise | late_sigma | 57.29 ± 5.12 | 59.68 | +2.39 | 2.86 | pass |
| u2 | setup | fall | std_dev | 48.63 ± 2.69 | 49.05 | +0.43 | 2.43 | pass |
| u2 | setup | fall | mean_shift | -4.42 ± 3.44 | -4.37 | +0.05 | 2.00 | pass |
| u2 | setup | fall | early_sigma | 57.22 ± 5.64 | 57.64 | +0.42 | 2.86 | pass |
| u2 | setup | fall | late_sigma | 40.19 ± 4.31 | 40.64 | +0.46 | 2.01 | pass |
| u2 | hold | rise | std_dev | 62.64 ± 3.05 | 65.30 | +2.66 | 3.13 | pass |
| u2 | hold | rise | mean_shift | 2.25 ± 4.43 | 2.02 | -0.23 | 2.00 | pass |
| u2 | hold | rise | early_sigma | 55.72 ± 4.87 | 57.86 | +2.14 | 2.79 | pass |
| u2 | hold | rise | late_sigma | 69.65 ± 6.90 | 72.90 | +3.24 | 3.48 | pass |
| u2 | hold | fall | std_dev | 43.35 ± 2.43 | 44.11 | +0.75 | 2.17 | pass |
| u2 | hold | fall | mean_shift | 4.26 ± 3.07 | 4.23 | -0.03 | 2.00 | pass |
| u2 | hold | fall | early_sigma | 35.37 ± 4.00 | 36.12 | +0.75 | 2.00 | pass |
| u2 | hold | fall | late_sigma | 51.48 ± 5.20 | 52.27 | +0.79 | 2.57 | pass |
| u3 | setup | rise | std_dev | 7.96 ± 0.39 | 8.72 | +0.76 | 2.00 | pass |
| u3 | setup | rise | mean_shift | -0.52 ± 0.56 | -0.55 | -0.02 | 2.00 | pass |
| u3 | setup | rise | early_sigma | 8.68 ± 0.75 | 9.61 | +0.92 | 2.00 | pass |
| u3 | setup | rise | late_sigma | 7.24 ± 0.65 | 7.85 | +0.61 | 2.00 | pass |
| u3 | setup | fall | std_dev | 9.76 ± 0.50 | 10.15 | +0.39 | 2.00 | pass |
| u3 | setup | fall | mean_shift | -0.84 ± 0.69 | -0.57 | +0.26 | 2.00 | pass |
| u3 | setup | fall | early_sigma | 10.81 ± 0.95 | 11.02 | +0.21 | 2.00 | pass |
| u3 | setup | fall | late_sigma | 8.72 ± 0.85 | 9.29 | +0.57 | 2.00 | pass |
| u3 | hold | rise | std_dev | 6.49 ± 0.31 | 7.47 | +0.98 | 2.00 | pass |
| u3 | hold | rise | mean_shift | 0.55 ± 0.46 | 0.39 | -0.16 | 2.00 | pass |
| u3 | hold | rise | early_sigma | 5.97 ± 0.50 | 6.81 | +0.85 | 2.00 | pass |
| u3 | hold | rise | late_sigma | 7.02 ± 0.63 | 8.14 | +1.12 | 2.00 | pass |
| u3 | hold | fall | std_dev | 6.06 ± 0.34 | 6.51 | +0.45 | 2.00 | pass |
| u3 | hold | fall | mean_shift | 0.30 ± 0.43 | 0.65 | +0.35 | 2.00 | pass |
| u3 | hold | fall | early_sigma | 5.23 ± 0.53 | 5.50 | +0.26 | 2.00 | pass |
| u3 | hold | fall | late_sigma | 6.89 ± 0.73 | 7.54 | +0.65 | 2.00 | pass |

LVF tables left out: none.

Search cost: 16000 searches, 7.22 transients per search on average, 12 at the 99th percentile and 14 at most, besides one reference transient per search whose output moves; 156.3 core-seconds per sample, 31253 for the set.
