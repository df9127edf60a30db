# sky130_fd_sc_hd__edfxtp_1 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), found to 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## DE, related CLK

Nominal: 104 searches in data/tt/nominal/sky130_fd_sc_hd__edfxtp_1.DE.csv, 0 failed, 12.9 transients per search on average and 15 at most.

Polarities: d0: D low; d1: D high.

setup (setup_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 347.73 (d0) | 427.05 (d0) | 447.09 (d0) |
| 0.5 | 230.11 (d0) | 308.93 (d0) | 328.95 (d0) |
| 1.5 | 157.01 (d0) | 236.11 (d0) | 293.36 (d1) |

setup (setup_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 227.83 (d1) | 409.59 (d1) | 714.06 (d1) |
| 0.5 | 121.88 (d0) | 303.50 (d1) | 611.05 (d1) |
| 1.5 | 118.36 (d0) | 296.88 (d0) | 539.45 (d1) |

hold (hold_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -115.23 (d1) | -235.94 (d1) | -353.12 (d1) |
| 0.5 | -62.50 (d1) | -181.34 (d1) | -266.01 (d0) |
| 1.5 | -60.94 (d1) | -174.21 (d0) | -193.76 (d0) |

hold (hold_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -155.72 (d0) | -353.84 (d0) | -564.04 (d0) |
| 0.5 | -113.51 (d1) | -294.97 (d1) | -508.45 (d0) |
| 1.5 | -41.98 (d1) | -225.00 (d1) | -502.83 (d0) |

Both polarities at every point, the larger taken:

| check | edge | point | d0 | d1 | taken | difference |
|---|---|---|---|---|---|---|
| hold | fall | g00 | -155.72 | -217.55 | d0 | 61.83 |
| hold | fall | g01 | -353.84 | -398.83 | d0 | 44.99 |
| hold | fall | g02 | -564.04 | -700.39 | d0 | 136.35 |
| hold | fall | g10 | -116.99 | -113.51 | d1 | 3.48 |
| hold | fall | g11 | -298.18 | -294.97 | d1 | 3.21 |
| hold | fall | g12 | -508.45 | -601.81 | d0 | 93.35 |
| hold | fall | g20 | -114.47 | -41.98 | d1 | 72.49 |
| hold | fall | g21 | -292.83 | -225.00 | d1 | 67.83 |
| hold | fall | g22 | -502.83 | -531.25 | d0 | 28.42 |
| hold | fall | u0 | -424.61 | -502.60 | d0 | 77.99 |
| hold | fall | u1 | -136.72 | -101.83 | d1 | 34.89 |
| hold | fall | u2 | -377.68 | -382.95 | d0 | 5.27 |
| hold | fall | u3 | -172.20 | -222.70 | d0 | 50.49 |
| hold | rise | g00 | -273.82 | -115.23 | d1 | 158.59 |
| hold | rise | g01 | -353.12 | -235.94 | d1 | 117.19 |
| hold | rise | g02 | -373.32 | -353.12 | d1 | 20.19 |
| hold | rise | g10 | -167.32 | -62.50 | d1 | 104.82 |
| hold | rise | g11 | -246.17 | -181.34 | d1 | 64.83 |
| hold | rise | g12 | -266.01 | -293.62 | d0 | 27.61 |
| hold | rise | g20 | -94.88 | -60.94 | d1 | 33.94 |
| hold | rise | g21 | -174.21 | -179.92 | d0 | 5.71 |
| hold | rise | g22 | -193.76 | -291.85 | d0 | 98.09 |
| hold | rise | u0 | -347.66 | -272.35 | d1 | 75.31 |
| hold | rise | u1 | -151.43 | -73.85 | d1 | 77.58 |
| hold | rise | u2 | -224.21 | -227.34 | d0 | 3.13 |
| hold | rise | u3 | -274.57 | -115.62 | d1 | 158.95 |
| setup | fall | g00 | 162.11 | 227.83 | d1 | 65.72 |
| setup | fall | g01 | 360.16 | 409.59 | d1 | 49.43 |
| setup | fall | g02 | 570.70 | 714.06 | d1 | 143.36 |
| setup | fall | g10 | 121.88 | 121.88 | d0 | 0.00 |
| setup | fall | g11 | 303.20 | 303.50 | d1 | 0.29 |
| setup | fall | g12 | 513.60 | 611.05 | d1 | 97.45 |
| setup | fall | g20 | 118.36 | 49.22 | d0 | 69.14 |
| setup | fall | g21 | 296.88 | 232.09 | d0 | 64.79 |
| setup | fall | g22 | 506.96 | 539.45 | d1 | 32.49 |
| setup | fall | u0 | 430.47 | 513.33 | d1 | 82.86 |
| setup | fall | u1 | 141.41 | 109.14 | d0 | 32.26 |
| setup | fall | u2 | 382.42 | 391.02 | d1 | 8.59 |
| setup | fall | u3 | 177.66 | 232.40 | d1 | 54.74 |
| setup | rise | g00 | 347.73 | 119.14 | d0 | 228.59 |
| setup | rise | g01 | 427.05 | 240.62 | d0 | 186.42 |
| setup | rise | g02 | 447.09 | 359.77 | d0 | 87.32 |
| setup | rise | g10 | 230.11 | 64.41 | d0 | 165.70 |
| setup | rise | g11 | 308.93 | 183.25 | d0 | 125.69 |
| setup | rise | g12 | 328.95 | 296.15 | d0 | 32.80 |
| setup | rise | g20 | 157.01 | 62.11 | d0 | 94.90 |
| setup | rise | g21 | 236.11 | 181.25 | d0 | 54.86 |
| setup | rise | g22 | 255.89 | 293.36 | d1 | 37.47 |
| setup | rise | u0 | 415.53 | 276.78 | d0 | 138.76 |
| setup | rise | u1 | 214.12 | 75.87 | d0 | 138.25 |
| setup | rise | u2 | 286.95 | 229.48 | d0 | 57.47 |
| setup | rise | u3 | 342.32 | 118.75 | d0 | 223.57 |

No reference set yet, so no moments and no LVF tables are written for this pin.
