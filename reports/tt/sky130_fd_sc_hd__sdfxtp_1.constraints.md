# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), found to 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## D, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.D.csv, 0 failed, 12.6 transients per search on average and 15 at most.

Polarities: scd0_qold: SCE low, SCD low, the output holds what the old level stores; scd0_qinv: SCE low, SCD low, the output holds the inverse; scd1_qold: SCE low, SCD high, the output holds what the old level stores; scd1_qinv: SCE low, SCD high, the output holds the inverse.

setup (setup_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 135.33 (scd1_qold) | 271.09 (scd1_qold) | 388.53 (scd0_qold) |
| 0.5 | 55.33 (scd1_qold) | 182.49 (scd0_qold) | 286.21 (scd1_qold) |
| 1.5 | 52.87 (scd0_qold) | 176.23 (scd0_qold) | 271.71 (scd0_qold) |

setup (setup_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 207.29 (scd0_qold) | 406.98 (scd0_qold) | 732.46 (scd0_qold) |
| 0.5 | 99.61 (scd0_qold) | 299.02 (scd0_qold) | 622.85 (scd0_qold) |
| 1.5 | 31.73 (scd0_qold) | 231.60 (scd0_qold) | 551.82 (scd0_qold) |

hold (hold_rising), D rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -65.90 (scd1_qinv) | -201.56 (scd0_qinv) | -286.15 (scd0_qinv) |
| 0.5 | -26.08 (scd0_qinv) | -146.48 (scd0_qinv) | -235.34 (scd0_qinv) |
| 1.5 | -29.30 (scd0_qinv) | -148.84 (scd1_qinv) | -234.38 (scd0_qinv) |

hold (hold_rising), D fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -91.32 (scd0_qinv) | -277.93 (scd0_qinv) | -506.73 (scd0_qinv) |
| 0.5 | -7.04 (scd0_qinv) | -201.17 (scd0_qinv) | -483.68 (scd0_qinv) |
| 1.5 | 51.25 (scd0_qinv) | -146.48 (scd0_qinv) | -437.86 (scd0_qinv) |

Both polarities at every point, the larger taken:

| check | edge | point | scd0_qold | scd0_qinv | scd1_qold | scd1_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -188.56 | -91.32 | -188.56 | -91.77 | scd0_qinv | 97.23 |
| hold | fall | g01 | -388.50 | -277.93 | -388.50 | -278.99 | scd0_qinv | 110.57 |
| hold | fall | g02 | -712.89 | -506.73 | -712.89 | -509.33 | scd0_qinv | 206.17 |
| hold | fall | g10 | -85.55 | -7.04 | -85.55 | -7.30 | scd0_qinv | 78.50 |
| hold | fall | g11 | -285.16 | -201.17 | -285.16 | -201.81 | scd0_qinv | 83.98 |
| hold | fall | g12 | -607.03 | -483.68 | -607.03 | -484.26 | scd0_qinv | 123.35 |
| hold | fall | g20 | -19.53 | 51.25 | -19.53 | 51.17 | scd0_qinv | 70.79 |
| hold | fall | g21 | -219.53 | -146.48 | -219.53 | -146.88 | scd0_qinv | 73.05 |
| hold | fall | g22 | -537.89 | -437.86 | -537.89 | -438.22 | scd0_qinv | 100.03 |
| hold | fall | u0 | -503.13 | -365.47 | -503.13 | -366.85 | scd0_qinv | 137.65 |
| hold | fall | u1 | -73.09 | 1.06 | -73.09 | 1.17 | scd1_qinv | 74.26 |
| hold | fall | u2 | -383.96 | -293.59 | -383.96 | -293.94 | scd0_qinv | 90.36 |
| hold | fall | u3 | -188.98 | -94.17 | -188.98 | -94.74 | scd0_qinv | 94.81 |
| hold | rise | g00 | -89.90 | -66.23 | -89.90 | -65.90 | scd1_qinv | 23.99 |
| hold | rise | g01 | -221.09 | -201.56 | -221.09 | -201.56 | scd0_qinv | 19.53 |
| hold | rise | g02 | -320.31 | -286.15 | -320.31 | -286.16 | scd0_qinv | 34.16 |
| hold | rise | g10 | -35.55 | -26.08 | -35.55 | -26.30 | scd0_qinv | 9.47 |
| hold | rise | g11 | -158.64 | -146.48 | -158.64 | -146.65 | scd0_qinv | 12.15 |
| hold | rise | g12 | -251.56 | -235.34 | -251.56 | -235.42 | scd0_qinv | 16.22 |
| hold | rise | g20 | -34.38 | -29.30 | -34.38 | -29.61 | scd0_qinv | 5.08 |
| hold | rise | g21 | -155.28 | -148.85 | -155.28 | -148.84 | scd1_qinv | 6.44 |
| hold | rise | g22 | -244.23 | -234.38 | -244.23 | -234.38 | scd0_qinv | 9.85 |
| hold | rise | u0 | -250.78 | -229.59 | -250.78 | -229.61 | scd0_qinv | 21.19 |
| hold | rise | u1 | -49.59 | -42.38 | -49.59 | -42.64 | scd0_qinv | 7.21 |
| hold | rise | u2 | -195.46 | -184.84 | -195.46 | -184.94 | scd0_qinv | 10.62 |
| hold | rise | u3 | -93.37 | -73.57 | -93.37 | -73.56 | scd1_qinv | 19.81 |
| setup | fall | g00 | 207.29 | 157.81 | 207.29 | 157.81 | scd0_qold | 49.48 |
| setup | fall | g01 | 406.98 | 356.79 | 406.98 | 357.03 | scd0_qold | 50.19 |
| setup | fall | g02 | 732.46 | 664.06 | 732.45 | 664.06 | scd0_qold | 68.40 |
| setup | fall | g10 | 99.61 | 55.77 | 99.61 | 55.77 | scd0_qold | 43.84 |
| setup | fall | g11 | 299.02 | 254.08 | 299.01 | 254.33 | scd0_qold | 44.94 |
| setup | fall | g12 | 622.85 | 564.84 | 622.85 | 564.84 | scd0_qold | 58.01 |
| setup | fall | g20 | 31.73 | -10.16 | 31.72 | -10.16 | scd0_qold | 41.88 |
| setup | fall | g21 | 231.60 | 189.45 | 231.60 | 189.84 | scd0_qold | 42.15 |
| setup | fall | g22 | 551.82 | 498.44 | 551.81 | 498.44 | scd0_qold | 53.38 |
| setup | fall | u0 | 520.94 | 467.19 | 520.94 | 467.19 | scd0_qold | 53.75 |
| setup | fall | u1 | 85.88 | 43.36 | 85.88 | 43.36 | scd0_qold | 42.52 |
| setup | fall | u2 | 397.58 | 349.22 | 397.58 | 349.61 | scd0_qold | 48.37 |
| setup | fall | u3 | 205.54 | 159.38 | 205.54 | 159.38 | scd0_qold | 46.16 |
| setup | rise | g00 | 134.99 | 70.31 | 135.33 | 70.31 | scd1_qold | 65.02 |
| setup | rise | g01 | 270.93 | 207.69 | 271.09 | 207.20 | scd1_qold | 63.88 |
| setup | rise | g02 | 388.53 | 297.66 | 388.19 | 297.66 | scd0_qold | 90.87 |
| setup | rise | g10 | 55.32 | 29.30 | 55.33 | 29.30 | scd1_qold | 26.03 |
| setup | rise | g11 | 182.49 | 150.00 | 182.48 | 150.41 | scd0_qold | 32.49 |
| setup | rise | g12 | 286.12 | 240.39 | 286.21 | 240.39 | scd1_qold | 45.82 |
| setup | rise | g20 | 52.87 | 31.54 | 52.82 | 31.79 | scd0_qold | 21.33 |
| setup | rise | g21 | 176.23 | 151.19 | 175.78 | 151.56 | scd0_qold | 25.03 |
| setup | rise | g22 | 271.71 | 237.50 | 271.63 | 237.99 | scd0_qold | 34.21 |
| setup | rise | u0 | 302.84 | 236.27 | 302.92 | 236.27 | scd1_qold | 66.66 |
| setup | rise | u1 | 69.11 | 45.31 | 69.06 | 45.31 | scd0_qold | 23.80 |
| setup | rise | u2 | 220.98 | 188.07 | 220.95 | 188.33 | scd0_qold | 32.91 |
| setup | rise | u3 | 130.97 | 77.65 | 131.21 | 77.65 | scd1_qold | 53.57 |

No reference set yet, so no moments and no LVF tables are written for this pin.


## SCD, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCD.csv, 0 failed, 12.8 transients per search on average and 15 at most.

Polarities: d0_qold: SCE high, D low, the output holds what the old level stores; d0_qinv: SCE high, D low, the output holds the inverse; d1_qold: SCE high, D high, the output holds what the old level stores; d1_qinv: SCE high, D high, the output holds the inverse.

setup (setup_rising), SCD rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 163.20 (d0_qold) | 287.89 (d0_qold) | 416.91 (d0_qold) |
| 0.5 | 82.62 (d0_qold) | 204.02 (d0_qold) | 322.88 (d0_qold) |
| 1.5 | 79.52 (d0_qold) | 200.78 (d0_qold) | 316.32 (d0_qold) |

setup (setup_rising), SCD fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 273.82 (d1_qold) | 454.31 (d1_qold) | 762.95 (d1_qold) |
| 0.5 | 166.31 (d1_qold) | 347.26 (d1_qold) | 655.70 (d1_qold) |
| 1.5 | 102.22 (d0_qold) | 282.19 (d0_qold) | 588.94 (d1_qold) |

hold (hold_rising), SCD rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -79.02 (d1_qinv) | -209.56 (d1_qinv) | -311.49 (d1_qinv) |
| 0.5 | -48.52 (d1_qinv) | -162.89 (d1_qinv) | -270.17 (d1_qinv) |
| 1.5 | -53.54 (d1_qinv) | -170.03 (d1_qinv) | -275.39 (d1_qinv) |

hold (hold_rising), SCD fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -124.96 (d0_qinv) | -295.78 (d0_qinv) | -528.22 (d0_qinv) |
| 0.5 | -55.94 (d0_qinv) | -231.36 (d0_qinv) | -502.62 (d0_qinv) |
| 1.5 | -8.89 (d0_qinv) | -186.96 (d0_qinv) | -468.44 (d0_qinv) |

Both polarities at every point, the larger taken:

| check | edge | point | d0_qold | d0_qinv | d1_qold | d1_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -250.00 | -124.96 | -255.08 | -142.71 | d0_qinv | 130.12 |
| hold | fall | g01 | -429.69 | -295.78 | -435.55 | -315.90 | d0_qinv | 139.77 |
| hold | fall | g02 | -730.47 | -528.22 | -742.58 | -559.12 | d0_qinv | 214.36 |
| hold | fall | g10 | -150.48 | -55.94 | -152.40 | -67.46 | d0_qinv | 96.47 |
| hold | fall | g11 | -330.96 | -231.36 | -333.20 | -244.99 | d0_qinv | 101.84 |
| hold | fall | g12 | -633.59 | -502.62 | -640.62 | -528.95 | d0_qinv | 138.00 |
| hold | fall | g20 | -89.90 | -8.89 | -88.46 | -15.01 | d0_qinv | 81.01 |
| hold | fall | g21 | -270.31 | -186.96 | -269.53 | -194.42 | d0_qinv | 83.36 |
| hold | fall | g22 | -573.52 | -468.44 | -576.32 | -484.68 | d0_qinv | 107.87 |
| hold | fall | u0 | -530.71 | -380.59 | -539.45 | -405.27 | d0_qinv | 158.87 |
| hold | fall | u1 | -142.58 | -55.32 | -142.97 | -64.01 | d0_qinv | 87.64 |
| hold | fall | u2 | -421.88 | -320.81 | -424.22 | -335.61 | d0_qinv | 103.42 |
| hold | fall | u3 | -251.95 | -131.14 | -258.20 | -149.32 | d0_qinv | 127.07 |
| hold | rise | g00 | -117.19 | -80.86 | -114.06 | -79.02 | d1_qinv | 38.17 |
| hold | rise | g01 | -239.06 | -217.69 | -232.42 | -209.56 | d1_qinv | 29.50 |
| hold | rise | g02 | -357.42 | -330.40 | -344.71 | -311.49 | d1_qinv | 45.93 |
| hold | rise | g10 | -62.50 | -50.78 | -60.55 | -48.52 | d1_qinv | 13.98 |
| hold | rise | g11 | -182.39 | -167.07 | -177.84 | -162.89 | d1_qinv | 19.50 |
| hold | rise | g12 | -295.41 | -281.74 | -285.94 | -270.17 | d1_qinv | 25.24 |
| hold | rise | g20 | -60.55 | -54.97 | -60.16 | -53.54 | d1_qinv | 7.01 |
| hold | rise | g21 | -180.91 | -174.22 | -178.09 | -170.03 | d1_qinv | 10.89 |
| hold | rise | g22 | -293.12 | -283.98 | -286.67 | -275.39 | d1_qinv | 17.73 |
| hold | rise | u0 | -275.39 | -256.61 | -266.41 | -244.91 | d1_qinv | 30.48 |
| hold | rise | u1 | -73.85 | -65.62 | -72.35 | -63.28 | d1_qinv | 10.57 |
| hold | rise | u2 | -228.52 | -217.40 | -223.34 | -210.98 | d1_qinv | 17.53 |
| hold | rise | u3 | -117.58 | -86.89 | -114.06 | -85.11 | d1_qinv | 32.47 |
| setup | fall | g00 | 270.28 | 204.56 | 273.82 | 220.10 | d1_qold | 69.26 |
| setup | fall | g01 | 450.39 | 383.59 | 454.31 | 399.61 | d1_qold | 70.72 |
| setup | fall | g02 | 750.78 | 670.31 | 762.95 | 696.88 | d1_qold | 92.63 |
| setup | fall | g10 | 164.93 | 111.54 | 166.31 | 119.04 | d1_qold | 54.77 |
| setup | fall | g11 | 345.20 | 289.84 | 347.26 | 298.44 | d1_qold | 57.42 |
| setup | fall | g12 | 648.93 | 584.38 | 655.70 | 600.00 | d1_qold | 71.32 |
| setup | fall | g20 | 102.22 | 52.81 | 100.39 | 56.79 | d0_qold | 49.41 |
| setup | fall | g21 | 282.19 | 231.59 | 281.24 | 236.56 | d0_qold | 50.60 |
| setup | fall | g22 | 586.28 | 526.91 | 588.94 | 537.71 | d1_qold | 62.03 |
| setup | fall | u0 | 549.47 | 482.81 | 556.87 | 501.66 | d1_qold | 74.06 |
| setup | fall | u1 | 155.70 | 103.86 | 155.97 | 110.10 | d1_qold | 52.11 |
| setup | fall | u2 | 435.56 | 378.52 | 437.50 | 387.71 | d1_qold | 58.98 |
| setup | fall | u3 | 270.45 | 209.57 | 275.39 | 223.72 | d1_qold | 65.83 |
| setup | rise | g00 | 163.20 | 85.16 | 161.33 | 83.59 | d0_qold | 79.60 |
| setup | rise | g01 | 287.89 | 222.84 | 283.58 | 215.12 | d0_qold | 72.77 |
| setup | rise | g02 | 416.91 | 338.58 | 409.01 | 321.09 | d0_qold | 95.82 |
| setup | rise | g10 | 82.62 | 53.82 | 80.56 | 51.93 | d0_qold | 30.69 |
| setup | rise | g11 | 204.02 | 170.70 | 199.61 | 166.02 | d0_qold | 38.00 |
| setup | rise | g12 | 322.88 | 285.55 | 314.20 | 274.22 | d0_qold | 48.66 |
| setup | rise | g20 | 79.52 | 57.42 | 78.88 | 55.77 | d0_qold | 23.75 |
| setup | rise | g21 | 200.78 | 176.66 | 197.66 | 172.27 | d0_qold | 28.51 |
| setup | rise | g22 | 316.32 | 286.72 | 309.66 | 278.12 | d0_qold | 38.19 |
| setup | rise | u0 | 322.53 | 262.11 | 316.79 | 250.41 | d0_qold | 72.12 |
| setup | rise | u1 | 93.75 | 68.36 | 91.80 | 66.02 | d0_qold | 27.73 |
| setup | rise | u2 | 251.17 | 220.63 | 245.25 | 213.94 | d0_qold | 37.23 |
| setup | rise | u3 | 156.12 | 90.62 | 154.18 | 89.06 | d0_qold | 67.06 |

No reference set yet, so no moments and no LVF tables are written for this pin.


## SCE, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCE.csv, 0 failed, 12.8 transients per search on average and 16 at most.

Polarities: d0scd1_qold: D low, SCD high, the output holds what the old level stores; d0scd1_qinv: D low, SCD high, the output holds the inverse; d1scd0_qold: D high, SCD low, the output holds what the old level stores; d1scd0_qinv: D high, SCD low, the output holds the inverse.

setup (setup_rising), SCE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 275.39 (d1scd0_qold) | 357.99 (d1scd0_qold) | 420.96 (d0scd1_qold) |
| 0.5 | 168.05 (d1scd0_qold) | 250.78 (d1scd0_qold) | 320.22 (d0scd1_qold) |
| 1.5 | 102.11 (d1scd0_qold) | 199.61 (d0scd1_qold) | 308.31 (d0scd1_qold) |

setup (setup_rising), SCE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 218.19 (d0scd1_qold) | 397.47 (d1scd0_qold) | 680.93 (d0scd1_qold) |
| 0.5 | 131.89 (d1scd0_qold) | 316.59 (d1scd0_qold) | 573.10 (d0scd1_qold) |
| 1.5 | 128.46 (d1scd0_qold) | 312.69 (d1scd0_qold) | 533.63 (d1scd0_qold) |

hold (hold_rising), SCE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -74.61 (d0scd1_qinv) | -215.94 (d0scd1_qinv) | -260.52 (d1scd0_qinv) |
| 0.5 | -37.89 (d0scd1_qinv) | -155.78 (d1scd0_qinv) | -182.78 (d1scd0_qinv) |
| 1.5 | -18.62 (d1scd0_qinv) | -103.12 (d1scd0_qinv) | -130.67 (d1scd0_qinv) |

hold (hold_rising), SCE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -98.05 (d0scd1_qinv) | -264.61 (d0scd1_qinv) | -482.84 (d0scd1_qinv) |
| 0.5 | -12.89 (d0scd1_qinv) | -183.95 (d0scd1_qinv) | -439.90 (d0scd1_qinv) |
| 1.5 | 46.10 (d0scd1_qinv) | -129.17 (d0scd1_qinv) | -390.60 (d0scd1_qinv) |

Both polarities at every point, the larger taken:

| check | edge | point | d0scd1_qold | d0scd1_qinv | d1scd0_qold | d1scd0_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -199.58 | -98.05 | -167.39 | -138.89 | d0scd1_qinv | 101.54 |
| hold | fall | g01 | -377.39 | -264.61 | -352.34 | -337.50 | d0scd1_qinv | 112.78 |
| hold | fall | g02 | -660.55 | -482.84 | -572.79 | -557.23 | d0scd1_qinv | 177.71 |
| hold | fall | g10 | -95.41 | -12.89 | -111.42 | -100.00 | d0scd1_qinv | 98.53 |
| hold | fall | g11 | -273.09 | -183.95 | -296.14 | -285.69 | d0scd1_qinv | 112.19 |
| hold | fall | g12 | -557.33 | -439.90 | -516.80 | -506.25 | d0scd1_qinv | 117.44 |
| hold | fall | g20 | -28.52 | 46.10 | -109.38 | -103.12 | d0scd1_qinv | 155.47 |
| hold | fall | g21 | -206.64 | -129.17 | -293.37 | -286.93 | d0scd1_qinv | 164.20 |
| hold | fall | g22 | -489.90 | -390.60 | -514.45 | -507.17 | d0scd1_qinv | 123.86 |
| hold | fall | u0 | -472.36 | -343.15 | -426.56 | -413.28 | d0scd1_qinv | 129.21 |
| hold | fall | u1 | -84.38 | -5.91 | -129.30 | -121.01 | d0scd1_qinv | 123.39 |
| hold | fall | u2 | -354.69 | -261.48 | -381.72 | -372.76 | d0scd1_qinv | 120.24 |
| hold | fall | u3 | -201.95 | -102.09 | -174.52 | -153.48 | d0scd1_qinv | 99.87 |
| hold | rise | g00 | -101.95 | -74.61 | -256.25 | -146.75 | d0scd1_qinv | 181.64 |
| hold | rise | g01 | -240.23 | -215.94 | -339.06 | -232.63 | d0scd1_qinv | 123.13 |
| hold | rise | g02 | -355.08 | -312.50 | -366.02 | -260.52 | d1scd0_qinv | 105.50 |
| hold | rise | g10 | -49.59 | -37.89 | -153.84 | -72.33 | d0scd1_qinv | 115.95 |
| hold | rise | g11 | -180.57 | -163.28 | -236.67 | -155.78 | d1scd0_qinv | 80.89 |
| hold | rise | g12 | -287.29 | -262.11 | -263.67 | -182.78 | d1scd0_qinv | 104.51 |
| hold | rise | g20 | -50.39 | -42.54 | -89.90 | -18.62 | d1scd0_qinv | 71.28 |
| hold | rise | g21 | -179.94 | -168.36 | -173.77 | -103.12 | d1scd0_qinv | 76.81 |
| hold | rise | g22 | -282.42 | -263.73 | -200.39 | -130.67 | d1scd0_qinv | 151.75 |
| hold | rise | u0 | -276.56 | -249.06 | -335.94 | -234.19 | d1scd0_qinv | 101.75 |
| hold | rise | u1 | -64.45 | -54.30 | -142.19 | -65.87 | d0scd1_qinv | 87.89 |
| hold | rise | u2 | -224.22 | -206.98 | -221.09 | -146.47 | d1scd0_qinv | 77.75 |
| hold | rise | u3 | -104.69 | -82.15 | -257.03 | -151.73 | d0scd1_qinv | 174.88 |
| setup | fall | g00 | 218.19 | 165.23 | 212.71 | 142.97 | d0scd1_qold | 75.22 |
| setup | fall | g01 | 395.89 | 341.02 | 397.47 | 341.80 | d1scd0_qold | 56.45 |
| setup | fall | g02 | 680.93 | 612.77 | 618.81 | 561.72 | d0scd1_qold | 119.21 |
| setup | fall | g10 | 109.59 | 62.50 | 131.89 | 103.12 | d1scd0_qold | 69.39 |
| setup | fall | g11 | 287.50 | 238.01 | 316.59 | 289.06 | d1scd0_qold | 78.59 |
| setup | fall | g12 | 573.10 | 514.84 | 537.46 | 509.62 | d0scd1_qold | 63.48 |
| setup | fall | g20 | 41.27 | -3.52 | 128.46 | 105.60 | d1scd0_qold | 131.98 |
| setup | fall | g21 | 219.54 | 173.44 | 312.69 | 289.06 | d1scd0_qold | 139.25 |
| setup | fall | g22 | 503.91 | 449.61 | 533.63 | 509.62 | d1scd0_qold | 84.02 |
| setup | fall | u0 | 490.00 | 433.20 | 465.36 | 417.07 | d0scd1_qold | 72.94 |
| setup | fall | u1 | 97.56 | 51.56 | 148.86 | 123.83 | d1scd0_qold | 97.30 |
| setup | fall | u2 | 368.71 | 316.80 | 401.56 | 375.41 | d1scd0_qold | 84.76 |
| setup | fall | u3 | 218.71 | 167.97 | 212.46 | 157.42 | d0scd1_qold | 61.29 |
| setup | rise | g00 | 147.75 | 78.91 | 275.39 | 223.97 | d1scd0_qold | 196.48 |
| setup | rise | g01 | 290.11 | 221.73 | 357.99 | 307.14 | d1scd0_qold | 136.26 |
| setup | rise | g02 | 420.96 | 323.44 | 385.08 | 333.98 | d0scd1_qold | 97.52 |
| setup | rise | g10 | 69.40 | 40.62 | 168.05 | 123.44 | d1scd0_qold | 127.42 |
| setup | rise | g11 | 203.52 | 166.80 | 250.78 | 206.21 | d1scd0_qold | 83.98 |
| setup | rise | g12 | 320.22 | 266.80 | 277.38 | 232.86 | d0scd1_qold | 87.36 |
| setup | rise | g20 | 68.17 | 44.92 | 102.11 | 60.16 | d1scd0_qold | 57.19 |
| setup | rise | g21 | 199.61 | 171.09 | 185.57 | 144.04 | d0scd1_qold | 55.57 |
| setup | rise | g22 | 308.31 | 266.80 | 212.11 | 171.09 | d0scd1_qold | 137.22 |
| setup | rise | u0 | 327.48 | 255.29 | 352.63 | 305.11 | d1scd0_qold | 97.34 |
| setup | rise | u1 | 83.49 | 57.03 | 155.22 | 112.02 | d1scd0_qold | 98.19 |
| setup | rise | u2 | 248.83 | 210.27 | 234.02 | 191.02 | d0scd1_qold | 57.81 |
| setup | rise | u3 | 143.24 | 85.94 | 273.84 | 226.01 | d1scd0_qold | 187.90 |

No reference set yet, so no moments and no LVF tables are written for this pin.
