# sky130_fd_sc_hd__edfxtp_1 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## DE, related CLK

Nominal: 104 searches in data/tt/nominal/sky130_fd_sc_hd__edfxtp_1.DE.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: d0: D low; d1: D high.

setup (setup_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 348.00 (d0) | 427.00 (d0) | 447.00 (d0) |
| 0.5 | 230.00 (d0) | 309.00 (d0) | 329.00 (d0) |
| 1.5 | 157.50 (d0) | 236.50 (d0) | 293.50 (d1) |

setup (setup_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 228.00 (d1) | 409.50 (d1) | 714.00 (d1) |
| 0.5 | 122.00 (d0) | 303.50 (d1) | 611.50 (d1) |
| 1.5 | 118.50 (d0) | 297.00 (d0) | 539.50 (d1) |

hold (hold_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -115.00 (d1) | -236.00 (d1) | -353.00 (d1) |
| 0.5 | -62.50 (d1) | -181.00 (d1) | -266.00 (d0) |
| 1.5 | -60.50 (d1) | -174.00 (d0) | -194.00 (d0) |

hold (hold_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -155.50 (d0) | -353.50 (d0) | -564.00 (d0) |
| 0.5 | -113.50 (d1) | -295.00 (d1) | -508.50 (d0) |
| 1.5 | -42.00 (d1) | -225.00 (d1) | -503.00 (d0) |

Both polarities at every point, the larger taken:

| check | edge | point | d0 | d1 | taken | difference |
|---|---|---|---|---|---|---|
| hold | fall | g00 | -155.50 | -217.50 | d0 | 62.00 |
| hold | fall | g01 | -353.50 | -399.00 | d0 | 45.50 |
| hold | fall | g02 | -564.00 | -700.00 | d0 | 136.00 |
| hold | fall | g10 | -117.00 | -113.50 | d1 | 3.50 |
| hold | fall | g11 | -298.00 | -295.00 | d1 | 3.00 |
| hold | fall | g12 | -508.50 | -601.50 | d0 | 93.00 |
| hold | fall | g20 | -114.00 | -42.00 | d1 | 72.00 |
| hold | fall | g21 | -293.00 | -225.00 | d1 | 68.00 |
| hold | fall | g22 | -503.00 | -531.50 | d0 | 28.50 |
| hold | fall | u0 | -424.50 | -502.50 | d0 | 78.00 |
| hold | fall | u1 | -136.50 | -101.50 | d1 | 35.00 |
| hold | fall | u2 | -377.50 | -383.00 | d0 | 5.50 |
| hold | fall | u3 | -172.00 | -222.50 | d0 | 50.50 |
| hold | rise | g00 | -274.00 | -115.00 | d1 | 159.00 |
| hold | rise | g01 | -353.00 | -236.00 | d1 | 117.00 |
| hold | rise | g02 | -373.00 | -353.00 | d1 | 20.00 |
| hold | rise | g10 | -167.00 | -62.50 | d1 | 104.50 |
| hold | rise | g11 | -246.00 | -181.00 | d1 | 65.00 |
| hold | rise | g12 | -266.00 | -293.50 | d0 | 27.50 |
| hold | rise | g20 | -94.50 | -60.50 | d1 | 34.00 |
| hold | rise | g21 | -174.00 | -179.50 | d0 | 5.50 |
| hold | rise | g22 | -194.00 | -291.50 | d0 | 97.50 |
| hold | rise | u0 | -348.00 | -272.50 | d1 | 75.50 |
| hold | rise | u1 | -151.50 | -74.00 | d1 | 77.50 |
| hold | rise | u2 | -224.00 | -227.50 | d0 | 3.50 |
| hold | rise | u3 | -274.50 | -115.50 | d1 | 159.00 |
| setup | fall | g00 | 162.00 | 228.00 | d1 | 66.00 |
| setup | fall | g01 | 360.50 | 409.50 | d1 | 49.00 |
| setup | fall | g02 | 570.50 | 714.00 | d1 | 143.50 |
| setup | fall | g10 | 122.00 | 122.00 | d0 | 0.00 |
| setup | fall | g11 | 303.00 | 303.50 | d1 | 0.50 |
| setup | fall | g12 | 513.50 | 611.50 | d1 | 98.00 |
| setup | fall | g20 | 118.50 | 49.00 | d0 | 69.50 |
| setup | fall | g21 | 297.00 | 232.00 | d0 | 65.00 |
| setup | fall | g22 | 507.00 | 539.50 | d1 | 32.50 |
| setup | fall | u0 | 430.50 | 513.50 | d1 | 83.00 |
| setup | fall | u1 | 141.50 | 109.50 | d0 | 32.00 |
| setup | fall | u2 | 382.50 | 391.00 | d1 | 8.50 |
| setup | fall | u3 | 178.00 | 232.50 | d1 | 54.50 |
| setup | rise | g00 | 348.00 | 119.00 | d0 | 229.00 |
| setup | rise | g01 | 427.00 | 240.50 | d0 | 186.50 |
| setup | rise | g02 | 447.00 | 360.00 | d0 | 87.00 |
| setup | rise | g10 | 230.00 | 64.50 | d0 | 165.50 |
| setup | rise | g11 | 309.00 | 183.50 | d0 | 125.50 |
| setup | rise | g12 | 329.00 | 296.50 | d0 | 32.50 |
| setup | rise | g20 | 157.50 | 62.50 | d0 | 95.00 |
| setup | rise | g21 | 236.50 | 181.50 | d0 | 55.00 |
| setup | rise | g22 | 256.00 | 293.50 | d1 | 37.50 |
| setup | rise | u0 | 415.50 | 277.00 | d0 | 138.50 |
| setup | rise | u1 | 214.50 | 76.00 | d0 | 138.50 |
| setup | rise | u2 | 287.00 | 229.50 | d0 | 57.50 |
| setup | rise | u3 | 342.50 | 119.00 | d0 | 223.50 |

No reference set yet, so no moments and no LVF tables are written for this pin.
