# sky130_fd_sc_hd__dfxtp_4 at tt: setup and hold

Made by `make library` from the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), found to 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## D, related CLK

Nominal: 160 searches in data/tt/nominal/sky130_fd_sc_hd__dfxtp_4.D.csv, 0 failed, 12.3 transients per search on average and 14 at most.

Polarities: qold: the output holds what the old level stores; qinv: the output holds the inverse.

setup (setup_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 72.72 (qold) | 183.58 (qold) | 254.48 (qold) |
| 0.5 | 0.00 (qold) | 98.90 (qold) | 156.28 (qold) |
| 1.5 | -5.88 (qold) | 87.89 (qold) | 138.51 (qold) |

setup (setup_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 109.74 (qold) | 331.00 (qold) | 657.06 (qold) |
| 0.5 | 8.73 (qold) | 223.94 (qold) | 544.56 (qold) |
| 1.5 | -53.12 (qold) | 159.34 (qold) | 474.61 (qold) |

hold (hold_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -30.86 (qinv) | -128.54 (qinv) | -169.98 (qinv) |
| 0.5 | 22.95 (qinv) | -67.68 (qinv) | -107.49 (qinv) |
| 1.5 | 23.44 (qinv) | -65.23 (qinv) | -105.30 (qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -35.49 (qinv) | -236.92 (qinv) | -492.08 (qinv) |
| 0.5 | 60.20 (qinv) | -144.53 (qinv) | -422.62 (qinv) |
| 1.5 | 114.05 (qinv) | -88.32 (qinv) | -368.65 (qinv) |

Both polarities at every point, the larger taken:

| check | edge | point | qold | qinv | taken | difference |
|---|---|---|---|---|---|---|
| hold | fall | a01 | -145.66 | -85.69 | qinv | 59.98 |
| hold | fall | a10 | -60.94 | -2.73 | qinv | 58.20 |
| hold | fall | a11 | -110.94 | -52.21 | qinv | 58.72 |
| hold | fall | a12 | -280.08 | -204.58 | qinv | 75.49 |
| hold | fall | a13 | -599.59 | -471.48 | qinv | 128.10 |
| hold | fall | a21 | -48.07 | 8.09 | qinv | 56.16 |
| hold | fall | a31 | 10.95 | 62.99 | qinv | 52.03 |
| hold | fall | g00 | -95.40 | -35.49 | qinv | 59.91 |
| hold | fall | g01 | -316.02 | -236.92 | qinv | 79.09 |
| hold | fall | g02 | -637.89 | -492.08 | qinv | 145.81 |
| hold | fall | g10 | 2.48 | 60.20 | qinv | 57.72 |
| hold | fall | g11 | -211.93 | -144.53 | qinv | 67.39 |
| hold | fall | g12 | -528.91 | -422.62 | qinv | 106.29 |
| hold | fall | g20 | 62.50 | 114.05 | qinv | 51.55 |
| hold | fall | g21 | -148.81 | -88.32 | qinv | 60.48 |
| hold | fall | g22 | -460.55 | -368.65 | qinv | 91.90 |
| hold | fall | u0 | -428.12 | -328.19 | qinv | 99.94 |
| hold | fall | u1 | 7.34 | 62.42 | qinv | 55.08 |
| hold | fall | u2 | -307.42 | -229.86 | qinv | 77.57 |
| hold | fall | u3 | -101.95 | -42.39 | qinv | 59.56 |
| hold | rise | a01 | -78.91 | -68.36 | qinv | 10.55 |
| hold | rise | a10 | -14.45 | -4.89 | qinv | 9.56 |
| hold | rise | a11 | -51.56 | -41.28 | qinv | 10.28 |
| hold | rise | a12 | -113.67 | -98.83 | qinv | 14.84 |
| hold | rise | a13 | -164.65 | -139.72 | qinv | 24.93 |
| hold | rise | a21 | -19.53 | -11.46 | qinv | 8.07 |
| hold | rise | a31 | -14.06 | -9.38 | qinv | 4.69 |
| hold | rise | g00 | -41.80 | -30.86 | qinv | 10.94 |
| hold | rise | g01 | -145.19 | -128.54 | qinv | 16.65 |
| hold | rise | g02 | -200.00 | -169.98 | qinv | 30.02 |
| hold | rise | g10 | 15.54 | 22.95 | qinv | 7.42 |
| hold | rise | g11 | -78.91 | -67.68 | qinv | 11.22 |
| hold | rise | g12 | -125.39 | -107.49 | qinv | 17.90 |
| hold | rise | g20 | 19.24 | 23.44 | qinv | 4.20 |
| hold | rise | g21 | -71.88 | -65.23 | qinv | 6.64 |
| hold | rise | g22 | -116.41 | -105.30 | qinv | 11.10 |
| hold | rise | u0 | -155.28 | -134.86 | qinv | 20.41 |
| hold | rise | u1 | 3.31 | 9.77 | qinv | 6.46 |
| hold | rise | u2 | -95.41 | -83.98 | qinv | 11.42 |
| hold | rise | u3 | -46.18 | -36.02 | qinv | 10.16 |
| setup | fall | a01 | 160.12 | 123.44 | qold | 36.68 |
| setup | fall | a10 | 73.77 | 38.07 | qold | 35.70 |
| setup | fall | a11 | 123.89 | 87.71 | qold | 36.18 |
| setup | fall | a12 | 293.75 | 253.06 | qold | 40.69 |
| setup | fall | a13 | 616.99 | 558.20 | qold | 58.79 |
| setup | fall | a21 | 59.33 | 23.56 | qold | 35.77 |
| setup | fall | a31 | -1.56 | -35.94 | qold | 34.38 |
| setup | fall | g00 | 109.74 | 73.05 | qold | 36.69 |
| setup | fall | g01 | 331.00 | 289.84 | qold | 41.16 |
| setup | fall | g02 | 657.06 | 594.04 | qold | 63.02 |
| setup | fall | g10 | 8.73 | -27.73 | qold | 36.46 |
| setup | fall | g11 | 223.94 | 183.99 | qold | 39.96 |
| setup | fall | g12 | 544.56 | 487.50 | qold | 57.06 |
| setup | fall | g20 | -53.12 | -87.50 | qold | 34.38 |
| setup | fall | g21 | 159.34 | 121.48 | qold | 37.86 |
| setup | fall | g22 | 474.61 | 421.16 | qold | 53.45 |
| setup | fall | u0 | 444.14 | 396.09 | qold | 48.05 |
| setup | fall | u1 | 2.90 | -32.81 | qold | 35.71 |
| setup | fall | u2 | 320.40 | 274.61 | qold | 45.79 |
| setup | fall | u3 | 115.21 | 78.91 | qold | 36.30 |
| setup | rise | a01 | 109.98 | 71.88 | qold | 38.11 |
| setup | rise | a10 | 34.92 | 8.08 | qold | 26.84 |
| setup | rise | a11 | 72.14 | 44.53 | qold | 27.61 |
| setup | rise | a12 | 142.68 | 103.85 | qold | 38.83 |
| setup | rise | a13 | 210.66 | 147.66 | qold | 63.00 |
| setup | rise | a21 | 35.57 | 14.51 | qold | 21.05 |
| setup | rise | a31 | 27.75 | 11.71 | qold | 16.03 |
| setup | rise | g00 | 72.72 | 34.38 | qold | 38.34 |
| setup | rise | g01 | 183.58 | 133.98 | qold | 49.60 |
| setup | rise | g02 | 254.48 | 180.08 | qold | 74.40 |
| setup | rise | g10 | 0.00 | -20.31 | qold | 20.31 |
| setup | rise | g11 | 98.90 | 71.48 | qold | 27.42 |
| setup | rise | g12 | 156.28 | 113.07 | qold | 43.21 |
| setup | rise | g20 | -5.88 | -21.09 | qold | 15.21 |
| setup | rise | g21 | 87.89 | 67.97 | qold | 19.92 |
| setup | rise | g22 | 138.51 | 109.14 | qold | 29.37 |
| setup | rise | u0 | 196.19 | 141.41 | qold | 54.78 |
| setup | rise | u1 | 11.53 | -7.03 | qold | 18.56 |
| setup | rise | u2 | 117.19 | 87.71 | qold | 29.48 |
| setup | rise | u3 | 70.55 | 39.06 | qold | 31.48 |

Reference: 200 samples (seeds 1 to 200) in data/tt/reference/sky130_fd_sc_hd__dfxtp_4.D.csv.gz, 0 failed. Each sample's deck searched every point in the polarity its table takes, its first bracket the nominal value plus and minus 200 ps. A figure written as x ± e carries its standard error e.

| check | edge | point | related (ns) | constrained (ns) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | g00 | 0.01 | 0.01 | 72.72 | 72.45 | -0.27 ± 0.40 | 5.68 ± 0.28 | -0.182 ± 0.157 | 6.23 ± 0.54 | 5.13 ± 0.45 |
| setup | rise | a01 | 0.01 | 0.122475 | 109.98 | 109.66 | -0.33 ± 0.64 | 9.06 ± 0.41 | -0.079 ± 0.132 | 9.49 ± 0.72 | 8.64 ± 0.61 |
| setup | rise | g01 | 0.01 | 0.5 | 183.58 | 184.09 | 0.51 ± 2.00 | 28.28 ± 1.12 | -0.034 ± 0.109 | 28.53 ± 1.60 | 28.02 ± 1.69 |
| setup | rise | g02 | 0.01 | 1.5 | 254.48 | 258.15 | 3.66 ± 5.52 | 78.13 ± 3.03 | -0.016 ± 0.110 | 77.47 ± 4.23 | 78.79 ± 4.75 |
| setup | rise | a10 | 0.122475 | 0.01 | 34.92 | 34.07 | -0.85 ± 0.59 | 8.41 ± 0.44 | -0.287 ± 0.171 | 9.77 ± 0.84 | 7.06 ± 0.74 |
| setup | rise | a11 | 0.122475 | 0.122475 | 72.14 | 71.62 | -0.52 ± 0.77 | 10.91 ± 0.53 | -0.183 ± 0.166 | 11.98 ± 1.08 | 9.86 ± 0.88 |
| setup | rise | a12 | 0.122475 | 0.5 | 142.68 | 142.93 | 0.25 ± 2.05 | 29.02 ± 1.18 | -0.044 ± 0.114 | 29.50 ± 1.82 | 28.53 ± 1.76 |
| setup | rise | a13 | 0.122475 | 1.5 | 210.66 | 213.90 | 3.24 ± 5.54 | 78.39 ± 3.05 | -0.015 ± 0.110 | 77.84 ± 4.28 | 78.93 ± 4.77 |
| setup | rise | g10 | 0.5 | 0.01 | 0.00 | -3.00 | -3.00 ± 1.88 | 26.59 ± 1.42 | -0.450 ± 0.163 | 32.96 ± 2.84 | 20.39 ± 2.08 |
| setup | rise | a21 | 0.5 | 0.122475 | 35.57 | 33.00 | -2.56 ± 1.96 | 27.70 ± 1.48 | -0.449 ± 0.175 | 34.13 ± 3.13 | 21.44 ± 2.24 |
| setup | rise | g11 | 0.5 | 0.5 | 98.90 | 97.27 | -1.63 ± 2.74 | 38.69 ± 1.90 | -0.232 ± 0.174 | 43.24 ± 4.13 | 34.20 ± 3.05 |
| setup | rise | g12 | 0.5 | 1.5 | 156.28 | 157.24 | 0.95 ± 5.83 | 82.41 ± 3.41 | -0.041 ± 0.123 | 83.60 ± 5.64 | 81.23 ± 5.19 |
| setup | rise | g20 | 1.5 | 0.01 | -5.88 | -13.48 | -7.60 ± 5.18 | 73.26 ± 3.97 | -0.490 ± 0.163 | 91.88 ± 8.00 | 55.16 ± 5.62 |
| setup | rise | a31 | 1.5 | 0.122475 | 27.75 | 20.31 | -7.43 ± 5.23 | 73.94 ± 4.01 | -0.498 ± 0.167 | 92.90 ± 8.26 | 55.52 ± 5.70 |
| setup | rise | g21 | 1.5 | 0.5 | 87.89 | 81.36 | -6.53 ± 5.62 | 79.43 ± 4.28 | -0.466 ± 0.184 | 98.20 ± 9.46 | 61.17 ± 6.49 |
| setup | rise | g22 | 1.5 | 1.5 | 138.51 | 135.06 | -3.45 ± 7.67 | 108.44 ± 5.34 | -0.234 ± 0.178 | 120.92 ± 11.83 | 96.13 ± 8.64 |
| setup | fall | g00 | 0.01 | 0.01 | 109.74 | 109.45 | -0.29 ± 0.64 | 9.12 ± 0.46 | -0.050 ± 0.156 | 9.41 ± 0.75 | 8.82 ± 0.86 |
| setup | fall | a01 | 0.01 | 0.122475 | 160.12 | 159.77 | -0.35 ± 0.67 | 9.45 ± 0.47 | -0.063 ± 0.149 | 9.83 ± 0.76 | 9.06 ± 0.84 |
| setup | fall | g01 | 0.01 | 0.5 | 331.00 | 330.39 | -0.61 ± 0.87 | 12.34 ± 0.56 | -0.106 ± 0.128 | 13.13 ± 0.97 | 11.56 ± 0.83 |
| setup | fall | g02 | 0.01 | 1.5 | 657.06 | 656.10 | -0.96 ± 1.92 | 27.19 ± 1.24 | -0.060 ± 0.119 | 28.24 ± 2.18 | 26.14 ± 1.56 |
| setup | fall | a10 | 0.122475 | 0.01 | 73.77 | 73.16 | -0.61 ± 0.75 | 10.66 ± 0.57 | -0.224 ± 0.182 | 11.93 ± 1.18 | 9.40 ± 0.96 |
| setup | fall | a11 | 0.122475 | 0.122475 | 123.89 | 123.27 | -0.62 ± 0.78 | 11.06 ± 0.58 | -0.220 ± 0.174 | 12.35 ± 1.18 | 9.78 ± 0.95 |
| setup | fall | a12 | 0.122475 | 0.5 | 293.75 | 292.76 | -0.99 ± 0.98 | 13.82 ± 0.66 | -0.156 ± 0.146 | 15.11 ± 1.28 | 12.54 ± 0.98 |
| setup | fall | a13 | 0.122475 | 1.5 | 616.99 | 615.86 | -1.13 ± 1.97 | 27.87 ± 1.30 | -0.043 ± 0.130 | 28.78 ± 2.44 | 26.96 ± 1.70 |
| setup | fall | g10 | 0.5 | 0.01 | 8.73 | 6.36 | -2.36 ± 1.96 | 27.75 ± 1.58 | -0.399 ± 0.186 | 33.50 ± 3.41 | 22.13 ± 2.38 |
| setup | fall | a21 | 0.5 | 0.122475 | 59.33 | 56.85 | -2.48 ± 1.96 | 27.79 ± 1.58 | -0.389 ± 0.185 | 33.46 ± 3.38 | 22.24 ± 2.39 |
| setup | fall | g11 | 0.5 | 0.5 | 223.94 | 221.42 | -2.53 ± 2.09 | 29.56 ± 1.64 | -0.321 ± 0.182 | 34.65 ± 3.46 | 24.56 ± 2.57 |
| setup | fall | g12 | 0.5 | 1.5 | 544.56 | 541.93 | -2.63 ± 2.74 | 38.69 ± 2.03 | -0.094 ± 0.190 | 41.19 ± 4.44 | 36.20 ± 3.50 |
| setup | fall | g20 | 1.5 | 0.01 | -53.12 | -60.27 | -7.14 ± 5.24 | 74.05 ± 4.16 | -0.467 ± 0.176 | 91.93 ± 8.72 | 56.65 ± 6.07 |
| setup | fall | a31 | 1.5 | 0.122475 | -1.56 | -8.65 | -7.09 ± 5.24 | 74.16 ± 4.17 | -0.468 ± 0.176 | 92.06 ± 8.74 | 56.73 ± 6.08 |
| setup | fall | g21 | 1.5 | 0.5 | 159.34 | 152.05 | -7.29 ± 5.31 | 75.12 ± 4.21 | -0.443 ± 0.177 | 92.46 ± 8.80 | 58.20 ± 6.28 |
| setup | fall | g22 | 1.5 | 1.5 | 474.61 | 467.21 | -7.40 ± 5.68 | 80.38 ± 4.46 | -0.327 ± 0.186 | 94.62 ± 9.33 | 66.39 ± 7.33 |
| hold | rise | g00 | 0.01 | 0.01 | -30.86 | -30.83 | 0.03 ± 0.25 | 3.47 ± 0.16 | -0.084 ± 0.147 | 3.59 ± 0.28 | 3.35 ± 0.28 |
| hold | rise | a01 | 0.01 | 0.122475 | -68.36 | -68.42 | -0.06 ± 0.55 | 7.72 ± 0.31 | 0.003 ± 0.117 | 7.73 ± 0.48 | 7.71 ± 0.48 |
| hold | rise | g01 | 0.01 | 0.5 | -128.54 | -129.58 | -1.04 ± 1.95 | 27.64 ± 1.08 | 0.018 ± 0.111 | 27.77 ± 1.70 | 27.51 ± 1.53 |
| hold | rise | g02 | 0.01 | 1.5 | -169.98 | -173.94 | -3.96 ± 5.43 | 76.75 ± 2.99 | 0.005 ± 0.111 | 77.89 ± 4.76 | 75.62 ± 4.18 |
| hold | rise | a10 | 0.122475 | 0.01 | -4.89 | -4.36 | 0.52 ± 0.52 | 7.41 ± 0.38 | 0.371 ± 0.161 | 6.04 ± 0.57 | 8.82 ± 0.76 |
| hold | rise | a11 | 0.122475 | 0.122475 | -41.28 | -40.78 | 0.50 ± 0.72 | 10.20 ± 0.49 | 0.188 ± 0.168 | 9.19 ± 0.78 | 11.22 ± 1.04 |
| hold | rise | a12 | 0.122475 | 0.5 | -98.83 | -99.46 | -0.63 ± 2.01 | 28.43 ± 1.14 | 0.026 ± 0.115 | 28.31 ± 1.75 | 28.54 ± 1.74 |
| hold | rise | a13 | 0.122475 | 1.5 | -139.72 | -143.17 | -3.45 ± 5.45 | 77.11 ± 3.00 | 0.005 ± 0.111 | 78.09 ± 4.76 | 76.13 ± 4.20 |
| hold | rise | g10 | 0.5 | 0.01 | 22.95 | 25.58 | 2.63 ± 1.80 | 25.42 ± 1.36 | 0.476 ± 0.164 | 19.29 ± 1.94 | 31.72 ± 2.79 |
| hold | rise | a21 | 0.5 | 0.122475 | -11.46 | -9.18 | 2.28 ± 1.88 | 26.57 ± 1.41 | 0.467 ± 0.177 | 20.42 ± 2.09 | 32.89 ± 3.08 |
| hold | rise | g11 | 0.5 | 0.5 | -67.68 | -66.14 | 1.54 ± 2.66 | 37.58 ± 1.82 | 0.220 ± 0.175 | 33.41 ± 2.89 | 41.79 ± 4.06 |
| hold | rise | g12 | 0.5 | 1.5 | -107.49 | -109.19 | -1.70 ± 5.72 | 80.95 ± 3.31 | 0.029 ± 0.123 | 80.49 ± 5.09 | 81.42 ± 5.46 |
| hold | rise | g20 | 1.5 | 0.01 | 23.44 | 30.83 | 7.39 ± 4.93 | 69.68 ± 3.81 | 0.516 ± 0.166 | 51.65 ± 5.33 | 88.27 ± 7.84 |
| hold | rise | a31 | 1.5 | 0.122475 | -9.38 | -2.01 | 7.37 ± 4.96 | 70.21 ± 3.85 | 0.524 ± 0.171 | 51.84 ± 5.40 | 89.15 ± 8.12 |
| hold | rise | g21 | 1.5 | 0.5 | -65.23 | -59.03 | 6.20 ± 5.33 | 75.35 ± 4.10 | 0.485 ± 0.191 | 57.41 ± 6.16 | 93.80 ± 9.41 |
| hold | rise | g22 | 1.5 | 1.5 | -105.30 | -102.29 | 3.01 ± 7.35 | 103.94 ± 5.07 | 0.222 ± 0.181 | 92.77 ± 8.16 | 115.25 ± 11.59 |
| hold | fall | g00 | 0.01 | 0.01 | -35.49 | -35.04 | 0.45 ± 0.33 | 4.71 ± 0.26 | 0.211 ± 0.193 | 4.12 ± 0.45 | 5.30 ± 0.55 |
| hold | fall | a01 | 0.01 | 0.122475 | -85.69 | -85.27 | 0.42 ± 0.37 | 5.17 ± 0.27 | 0.194 ± 0.177 | 4.59 ± 0.45 | 5.76 ± 0.57 |
| hold | fall | g01 | 0.01 | 0.5 | -236.92 | -236.53 | 0.40 ± 0.70 | 9.85 ± 0.48 | 0.051 ± 0.152 | 9.50 ± 0.75 | 10.21 ± 0.90 |
| hold | fall | g02 | 0.01 | 1.5 | -492.08 | -492.98 | -0.90 ± 1.80 | 25.50 ± 1.20 | 0.094 ± 0.140 | 24.74 ± 1.88 | 26.27 ± 2.12 |
| hold | fall | a10 | 0.122475 | 0.01 | -2.73 | -2.31 | 0.42 ± 0.54 | 7.66 ± 0.44 | 0.356 ± 0.194 | 6.32 ± 0.69 | 9.02 ± 0.96 |
| hold | fall | a11 | 0.122475 | 0.122475 | -52.21 | -51.41 | 0.80 ± 0.56 | 7.95 ± 0.44 | 0.310 ± 0.187 | 6.60 ± 0.70 | 9.32 ± 0.95 |
| hold | fall | a12 | 0.122475 | 0.5 | -204.58 | -203.67 | 0.91 ± 0.83 | 11.71 ± 0.60 | 0.065 ± 0.167 | 11.07 ± 0.96 | 12.35 ± 1.20 |
| hold | fall | a13 | 0.122475 | 1.5 | -471.48 | -471.42 | 0.06 ± 1.85 | 26.23 ± 1.29 | 0.031 ± 0.153 | 25.85 ± 2.06 | 26.61 ± 2.43 |
| hold | fall | g10 | 0.5 | 0.01 | 60.20 | 62.55 | 2.35 ± 1.77 | 25.01 ± 1.42 | 0.451 ± 0.184 | 19.33 ± 2.15 | 30.84 ± 3.04 |
| hold | fall | a21 | 0.5 | 0.122475 | 8.09 | 10.53 | 2.44 ± 1.77 | 25.05 ± 1.42 | 0.449 ± 0.185 | 19.35 ± 2.15 | 30.90 ± 3.05 |
| hold | fall | g11 | 0.5 | 0.5 | -144.53 | -141.84 | 2.69 ± 1.86 | 26.27 ± 1.47 | 0.335 ± 0.188 | 21.52 ± 2.39 | 31.10 ± 3.10 |
| hold | fall | g12 | 0.5 | 1.5 | -422.62 | -420.36 | 2.26 ± 2.47 | 34.88 ± 1.90 | 0.040 ± 0.205 | 33.50 ± 3.51 | 36.25 ± 4.16 |
| hold | fall | g20 | 1.5 | 0.01 | 114.05 | 121.09 | 7.04 ± 4.87 | 68.81 ± 3.90 | 0.508 ± 0.178 | 51.34 ± 5.60 | 86.80 ± 8.29 |
| hold | fall | a31 | 1.5 | 0.122475 | 62.99 | 70.20 | 7.22 ± 4.87 | 68.85 ± 3.90 | 0.507 ± 0.179 | 51.34 ± 5.61 | 86.89 ± 8.32 |
| hold | fall | g21 | 1.5 | 0.5 | -88.32 | -80.97 | 7.35 ± 4.86 | 68.72 ± 3.90 | 0.490 ± 0.181 | 51.67 ± 5.72 | 86.26 ± 8.34 |
| hold | fall | g22 | 1.5 | 1.5 | -368.65 | -361.72 | 6.92 ± 5.02 | 71.00 ± 4.01 | 0.355 ± 0.195 | 57.65 ± 6.64 | 84.60 ± 8.68 |

LVF tables interpolated at the four unseen points against the moments of the same samples there, bound 5% or 2 ps:

| point | check | edge | figure | direct | table | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| u0 | setup | rise | std_dev | 47.15 ± 1.85 | 46.83 | -0.32 | 2.36 | pass |
| u0 | setup | rise | mean_shift | 1.64 ± 3.33 | 1.49 | -0.15 | 2.00 | pass |
| u0 | setup | rise | early_sigma | 47.17 ± 2.61 | 46.85 | -0.32 | 2.36 | pass |
| u0 | setup | rise | late_sigma | 47.14 ± 2.84 | 46.81 | -0.33 | 2.36 | pass |
| u0 | setup | fall | std_dev | 17.94 ± 0.82 | 18.42 | +0.48 | 2.00 | pass |
| u0 | setup | fall | mean_shift | -0.94 ± 1.27 | -0.90 | +0.04 | 2.00 | pass |
| u0 | setup | fall | early_sigma | 18.90 ± 1.49 | 19.45 | +0.55 | 2.00 | pass |
| u0 | setup | fall | late_sigma | 16.99 ± 1.08 | 17.39 | +0.41 | 2.00 | pass |
| u0 | hold | rise | std_dev | 46.32 ± 1.81 | 45.96 | -0.36 | 2.32 | pass |
| u0 | hold | rise | mean_shift | -1.93 ± 3.28 | -1.87 | +0.07 | 2.00 | pass |
| u0 | hold | rise | early_sigma | 46.68 ± 2.85 | 46.34 | -0.34 | 2.33 | pass |
| u0 | hold | rise | late_sigma | 45.96 ± 2.55 | 45.57 | -0.38 | 2.30 | pass |
| u0 | hold | fall | std_dev | 15.85 ± 0.78 | 16.36 | +0.51 | 2.00 | pass |
| u0 | hold | fall | mean_shift | 0.20 ± 1.12 | 0.29 | +0.09 | 2.00 | pass |
| u0 | hold | fall | early_sigma | 15.56 ± 1.23 | 15.83 | +0.28 | 2.00 | pass |
| u0 | hold | fall | late_sigma | 16.14 ± 1.49 | 16.89 | +0.75 | 2.00 | pass |
| u1 | setup | rise | std_dev | 44.48 ± 2.39 | 44.19 | -0.29 | 2.22 | pass |
| u1 | setup | rise | mean_shift | -4.51 ± 3.14 | -4.50 | +0.00 | 2.00 | pass |
| u1 | setup | rise | early_sigma | 55.59 ± 4.87 | 55.13 | -0.46 | 2.78 | pass |
| u1 | setup | rise | late_sigma | 33.67 ± 3.43 | 33.55 | -0.12 | 2.00 | pass |
| u1 | setup | fall | std_dev | 45.18 ± 2.55 | 44.73 | -0.45 | 2.26 | pass |
| u1 | setup | fall | mean_shift | -4.17 ± 3.19 | -4.14 | +0.02 | 2.00 | pass |
| u1 | setup | fall | early_sigma | 55.47 ± 5.41 | 54.90 | -0.58 | 2.77 | pass |
| u1 | setup | fall | late_sigma | 35.15 ± 3.77 | 34.82 | -0.33 | 2.00 | pass |
| u1 | hold | rise | std_dev | 42.42 ± 2.30 | 42.12 | -0.30 | 2.12 | pass |
| u1 | hold | rise | mean_shift | 4.29 ± 3.00 | 4.25 | -0.04 | 2.00 | pass |
| u1 | hold | rise | early_sigma | 31.78 ± 3.25 | 31.56 | -0.22 | 2.00 | pass |
| u1 | hold | rise | late_sigma | 53.38 ± 4.81 | 53.00 | -0.39 | 2.67 | pass |
| u1 | hold | fall | std_dev | 41.59 ± 2.36 | 41.06 | -0.52 | 2.08 | pass |
| u1 | hold | fall | mean_shift | 4.03 ± 2.94 | 4.13 | +0.10 | 2.00 | pass |
| u1 | hold | fall | early_sigma | 31.57 ± 3.47 | 31.05 | -0.51 | 2.00 | pass |
| u1 | hold | fall | late_sigma | 51.90 ± 5.02 | 51.36 | -0.53 | 2.59 | pass |
| u2 | setup | rise | std_dev | 64.87 ± 3.18 | 67.64 | +2.77 | 3.24 | pass |
| u2 | setup | rise | mean_shift | -2.74 ± 4.59 | -2.41 | +0.33 | 2.00 | pass |
| u2 | setup | rise | early_sigma | 72.64 ± 6.97 | 75.77 | +3.13 | 3.63 | pass |
| u2 | setup | rise | late_sigma | 57.20 ± 5.11 | 59.67 | +2.47 | 2.86 | pass |
| u2 | setup | fall | std_dev | 48.63 ± 2.69 | 49.06 | +0.43 | 2.43 | pass |
| u2 | setup | fall | mean_shift | -4.48 ± 3.44 | -4.31 | +0.17 | 2.00 | pass |
| u2 | setup | fall | early_sigma | 57.24 ± 5.63 | 57.62 | +0.38 | 2.86 | pass |
| u2 | setup | fall | late_sigma | 40.17 ± 4.30 | 40.67 | +0.50 | 2.01 | pass |
| u2 | hold | rise | std_dev | 62.63 ± 3.04 | 65.30 | +2.67 | 3.13 | pass |
| u2 | hold | rise | mean_shift | 2.12 ± 4.43 | 2.07 | -0.05 | 2.00 | pass |
| u2 | hold | rise | early_sigma | 55.75 ± 4.86 | 57.86 | +2.11 | 2.79 | pass |
| u2 | hold | rise | late_sigma | 69.59 ± 6.88 | 72.90 | +3.31 | 3.48 | pass |
| u2 | hold | fall | std_dev | 43.35 ± 2.43 | 44.11 | +0.75 | 2.17 | pass |
| u2 | hold | fall | mean_shift | 4.47 ± 3.07 | 4.24 | -0.23 | 2.00 | pass |
| u2 | hold | fall | early_sigma | 35.27 ± 3.98 | 36.13 | +0.86 | 2.00 | pass |
| u2 | hold | fall | late_sigma | 51.58 ± 5.18 | 52.26 | +0.68 | 2.58 | pass |
| u3 | setup | rise | std_dev | 7.95 ± 0.39 | 8.72 | +0.78 | 2.00 | pass |
| u3 | setup | rise | mean_shift | -0.69 ± 0.56 | -0.50 | +0.19 | 2.00 | pass |
| u3 | setup | rise | early_sigma | 8.73 ± 0.75 | 9.60 | +0.86 | 2.00 | pass |
| u3 | setup | rise | late_sigma | 7.17 ± 0.65 | 7.86 | +0.69 | 2.00 | pass |
| u3 | setup | fall | std_dev | 9.75 ± 0.50 | 10.15 | +0.39 | 2.00 | pass |
| u3 | setup | fall | mean_shift | -0.69 ± 0.69 | -0.48 | +0.20 | 2.00 | pass |
| u3 | setup | fall | early_sigma | 10.78 ± 0.95 | 11.00 | +0.22 | 2.00 | pass |
| u3 | setup | fall | late_sigma | 8.73 ± 0.85 | 9.30 | +0.57 | 2.00 | pass |
| u3 | hold | rise | std_dev | 6.49 ± 0.30 | 7.47 | +0.98 | 2.00 | pass |
| u3 | hold | rise | mean_shift | 0.43 ± 0.46 | 0.27 | -0.16 | 2.00 | pass |
| u3 | hold | rise | early_sigma | 5.97 ± 0.50 | 6.86 | +0.89 | 2.00 | pass |
| u3 | hold | rise | late_sigma | 7.01 ± 0.62 | 8.09 | +1.08 | 2.00 | pass |
| u3 | hold | fall | std_dev | 6.05 ± 0.33 | 6.50 | +0.45 | 2.00 | pass |
| u3 | hold | fall | mean_shift | 0.58 ± 0.43 | 0.54 | -0.04 | 2.00 | pass |
| u3 | hold | fall | early_sigma | 5.12 ± 0.52 | 5.51 | +0.39 | 2.00 | pass |
| u3 | hold | fall | late_sigma | 7.00 ± 0.72 | 7.51 | +0.51 | 2.00 | pass |

LVF tables left out: none.

Search cost: 16000 searches, 12.10 transients per search on average and 15 at most; 252.3 core-seconds per sample, 50460 for the set.
