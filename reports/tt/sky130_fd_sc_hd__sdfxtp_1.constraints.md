# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## D, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.D.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: scd0_qold: SCE low, SCD low, the output holds what the old level stores; scd0_qinv: SCE low, SCD low, the output holds the inverse; scd1_qold: SCE low, SCD high, the output holds what the old level stores; scd1_qinv: SCE low, SCD high, the output holds the inverse.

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

Both polarities at every point, the larger taken:

| check | edge | point | scd0_qold | scd0_qinv | scd1_qold | scd1_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -188.50 | -91.00 | -188.50 | -91.50 | scd0_qinv | 97.50 |
| hold | fall | g01 | -388.50 | -278.00 | -388.50 | -279.00 | scd0_qinv | 110.50 |
| hold | fall | g02 | -712.50 | -507.00 | -712.50 | -509.50 | scd0_qinv | 205.50 |
| hold | fall | g10 | -85.50 | -7.00 | -85.50 | -7.00 | scd0_qinv | 78.50 |
| hold | fall | g11 | -285.00 | -201.00 | -285.00 | -201.50 | scd0_qinv | 84.00 |
| hold | fall | g12 | -607.00 | -483.50 | -607.00 | -484.00 | scd0_qinv | 123.50 |
| hold | fall | g20 | -19.50 | 51.50 | -19.50 | 51.00 | scd0_qinv | 71.00 |
| hold | fall | g21 | -219.50 | -146.50 | -219.50 | -146.50 | scd0_qinv | 73.00 |
| hold | fall | g22 | -538.00 | -437.50 | -538.00 | -438.00 | scd0_qinv | 100.50 |
| hold | fall | u0 | -503.50 | -365.50 | -503.50 | -366.50 | scd0_qinv | 138.00 |
| hold | fall | u1 | -73.00 | 1.50 | -73.00 | 1.00 | scd0_qinv | 74.50 |
| hold | fall | u2 | -384.00 | -293.50 | -384.00 | -293.50 | scd0_qinv | 90.50 |
| hold | fall | u3 | -189.00 | -94.00 | -189.00 | -94.50 | scd0_qinv | 95.00 |
| hold | rise | g00 | -90.00 | -66.00 | -90.00 | -66.00 | scd0_qinv | 24.00 |
| hold | rise | g01 | -221.00 | -201.50 | -221.00 | -201.50 | scd0_qinv | 19.50 |
| hold | rise | g02 | -320.00 | -286.00 | -320.50 | -286.00 | scd0_qinv | 34.50 |
| hold | rise | g10 | -35.50 | -26.00 | -35.50 | -26.00 | scd0_qinv | 9.50 |
| hold | rise | g11 | -158.50 | -146.50 | -159.00 | -146.50 | scd0_qinv | 12.50 |
| hold | rise | g12 | -251.50 | -235.00 | -251.50 | -235.00 | scd0_qinv | 16.50 |
| hold | rise | g20 | -34.50 | -29.50 | -34.50 | -29.50 | scd0_qinv | 5.00 |
| hold | rise | g21 | -155.00 | -148.50 | -155.00 | -149.00 | scd0_qinv | 6.50 |
| hold | rise | g22 | -244.00 | -234.50 | -244.50 | -234.50 | scd0_qinv | 10.00 |
| hold | rise | u0 | -251.00 | -229.50 | -251.00 | -229.50 | scd0_qinv | 21.50 |
| hold | rise | u1 | -49.50 | -42.50 | -49.50 | -42.50 | scd0_qinv | 7.00 |
| hold | rise | u2 | -195.50 | -184.50 | -195.50 | -184.50 | scd0_qinv | 11.00 |
| hold | rise | u3 | -93.50 | -73.50 | -93.50 | -73.50 | scd0_qinv | 20.00 |
| setup | fall | g00 | 207.50 | 157.50 | 207.50 | 158.00 | scd0_qold | 50.00 |
| setup | fall | g01 | 407.00 | 357.00 | 407.00 | 357.00 | scd0_qold | 50.00 |
| setup | fall | g02 | 732.50 | 664.00 | 732.50 | 664.00 | scd0_qold | 68.50 |
| setup | fall | g10 | 99.50 | 56.00 | 99.50 | 56.00 | scd0_qold | 43.50 |
| setup | fall | g11 | 299.50 | 254.00 | 299.50 | 254.50 | scd0_qold | 45.50 |
| setup | fall | g12 | 623.00 | 565.00 | 623.00 | 565.00 | scd0_qold | 58.00 |
| setup | fall | g20 | 32.00 | -10.00 | 32.00 | -10.00 | scd0_qold | 42.00 |
| setup | fall | g21 | 231.50 | 189.50 | 231.50 | 189.50 | scd0_qold | 42.00 |
| setup | fall | g22 | 552.00 | 498.50 | 552.00 | 498.50 | scd0_qold | 53.50 |
| setup | fall | u0 | 521.00 | 467.50 | 521.00 | 467.50 | scd0_qold | 53.50 |
| setup | fall | u1 | 86.00 | 43.50 | 86.00 | 43.50 | scd0_qold | 42.50 |
| setup | fall | u2 | 398.00 | 349.50 | 398.00 | 349.50 | scd0_qold | 48.50 |
| setup | fall | u3 | 206.00 | 159.50 | 206.00 | 159.50 | scd0_qold | 46.50 |
| setup | rise | g00 | 135.00 | 70.50 | 135.50 | 70.00 | scd1_qold | 65.50 |
| setup | rise | g01 | 271.00 | 207.50 | 271.50 | 207.50 | scd1_qold | 64.00 |
| setup | rise | g02 | 388.50 | 297.50 | 388.50 | 297.50 | scd0_qold | 91.00 |
| setup | rise | g10 | 55.50 | 29.50 | 55.50 | 29.50 | scd0_qold | 26.00 |
| setup | rise | g11 | 182.50 | 150.00 | 182.50 | 150.50 | scd0_qold | 32.50 |
| setup | rise | g12 | 286.50 | 240.50 | 286.50 | 240.50 | scd0_qold | 46.00 |
| setup | rise | g20 | 53.00 | 32.00 | 53.00 | 32.00 | scd0_qold | 21.00 |
| setup | rise | g21 | 176.00 | 151.50 | 176.00 | 151.50 | scd0_qold | 24.50 |
| setup | rise | g22 | 272.00 | 237.50 | 272.00 | 238.00 | scd0_qold | 34.50 |
| setup | rise | u0 | 303.00 | 236.50 | 303.00 | 236.50 | scd0_qold | 66.50 |
| setup | rise | u1 | 69.50 | 45.50 | 69.00 | 45.50 | scd0_qold | 24.00 |
| setup | rise | u2 | 221.00 | 188.50 | 221.00 | 188.50 | scd0_qold | 32.50 |
| setup | rise | u3 | 131.00 | 77.50 | 131.50 | 77.50 | scd1_qold | 54.00 |

No reference set yet, so no moments and no LVF tables are written for this pin.


## SCD, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCD.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: d0_qold: SCE high, D low, the output holds what the old level stores; d0_qinv: SCE high, D low, the output holds the inverse; d1_qold: SCE high, D high, the output holds what the old level stores; d1_qinv: SCE high, D high, the output holds the inverse.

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

Both polarities at every point, the larger taken:

| check | edge | point | d0_qold | d0_qinv | d1_qold | d1_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -250.00 | -125.00 | -255.00 | -142.50 | d0_qinv | 130.00 |
| hold | fall | g01 | -430.00 | -295.50 | -435.50 | -315.50 | d0_qinv | 140.00 |
| hold | fall | g02 | -730.50 | -528.00 | -742.50 | -559.00 | d0_qinv | 214.50 |
| hold | fall | g10 | -150.50 | -56.00 | -152.00 | -67.50 | d0_qinv | 96.00 |
| hold | fall | g11 | -331.00 | -231.00 | -333.00 | -245.00 | d0_qinv | 102.00 |
| hold | fall | g12 | -633.50 | -502.50 | -640.50 | -529.00 | d0_qinv | 138.00 |
| hold | fall | g20 | -90.00 | -9.00 | -88.50 | -15.00 | d0_qinv | 81.00 |
| hold | fall | g21 | -270.00 | -186.50 | -269.50 | -194.00 | d0_qinv | 83.50 |
| hold | fall | g22 | -573.50 | -468.50 | -576.00 | -484.50 | d0_qinv | 107.50 |
| hold | fall | u0 | -530.50 | -380.50 | -539.50 | -405.00 | d0_qinv | 159.00 |
| hold | fall | u1 | -142.50 | -55.00 | -142.50 | -64.00 | d0_qinv | 87.50 |
| hold | fall | u2 | -422.00 | -321.00 | -424.00 | -335.50 | d0_qinv | 103.00 |
| hold | fall | u3 | -252.00 | -131.00 | -258.50 | -149.50 | d0_qinv | 127.50 |
| hold | rise | g00 | -117.50 | -81.00 | -114.00 | -79.00 | d1_qinv | 38.50 |
| hold | rise | g01 | -239.00 | -217.50 | -232.50 | -209.50 | d1_qinv | 29.50 |
| hold | rise | g02 | -357.50 | -330.00 | -344.50 | -311.00 | d1_qinv | 46.50 |
| hold | rise | g10 | -62.50 | -50.50 | -60.50 | -48.50 | d1_qinv | 14.00 |
| hold | rise | g11 | -182.50 | -167.00 | -178.00 | -163.00 | d1_qinv | 19.50 |
| hold | rise | g12 | -295.00 | -281.50 | -286.00 | -270.00 | d1_qinv | 25.00 |
| hold | rise | g20 | -60.50 | -55.00 | -60.00 | -53.50 | d1_qinv | 7.00 |
| hold | rise | g21 | -181.00 | -174.50 | -178.00 | -170.00 | d1_qinv | 11.00 |
| hold | rise | g22 | -293.00 | -284.00 | -286.50 | -275.50 | d1_qinv | 17.50 |
| hold | rise | u0 | -275.50 | -256.50 | -266.50 | -245.00 | d1_qinv | 30.50 |
| hold | rise | u1 | -73.50 | -65.50 | -72.50 | -63.00 | d1_qinv | 10.50 |
| hold | rise | u2 | -228.50 | -217.50 | -223.50 | -211.00 | d1_qinv | 17.50 |
| hold | rise | u3 | -117.50 | -86.50 | -114.00 | -85.00 | d1_qinv | 32.50 |
| setup | fall | g00 | 270.50 | 204.50 | 274.00 | 220.00 | d1_qold | 69.50 |
| setup | fall | g01 | 450.50 | 383.50 | 454.50 | 399.50 | d1_qold | 71.00 |
| setup | fall | g02 | 751.00 | 670.50 | 763.00 | 697.00 | d1_qold | 92.50 |
| setup | fall | g10 | 165.00 | 111.50 | 166.50 | 119.00 | d1_qold | 55.00 |
| setup | fall | g11 | 345.50 | 290.00 | 347.00 | 298.50 | d1_qold | 57.00 |
| setup | fall | g12 | 649.00 | 584.50 | 656.00 | 600.00 | d1_qold | 71.50 |
| setup | fall | g20 | 102.00 | 53.00 | 100.50 | 57.00 | d0_qold | 49.00 |
| setup | fall | g21 | 282.50 | 231.50 | 281.50 | 236.50 | d0_qold | 51.00 |
| setup | fall | g22 | 586.50 | 527.00 | 589.00 | 538.00 | d1_qold | 62.00 |
| setup | fall | u0 | 549.50 | 483.00 | 557.00 | 501.50 | d1_qold | 74.00 |
| setup | fall | u1 | 156.00 | 104.00 | 156.00 | 110.00 | d0_qold | 52.00 |
| setup | fall | u2 | 435.50 | 378.50 | 437.50 | 388.00 | d1_qold | 59.00 |
| setup | fall | u3 | 270.50 | 209.50 | 275.50 | 224.00 | d1_qold | 66.00 |
| setup | rise | g00 | 163.00 | 85.50 | 161.50 | 83.50 | d0_qold | 79.50 |
| setup | rise | g01 | 288.00 | 223.00 | 284.00 | 215.50 | d0_qold | 72.50 |
| setup | rise | g02 | 417.00 | 339.00 | 409.00 | 321.00 | d0_qold | 96.00 |
| setup | rise | g10 | 83.00 | 54.00 | 81.00 | 52.00 | d0_qold | 31.00 |
| setup | rise | g11 | 204.00 | 170.50 | 199.50 | 166.00 | d0_qold | 38.00 |
| setup | rise | g12 | 323.00 | 285.50 | 314.50 | 274.00 | d0_qold | 49.00 |
| setup | rise | g20 | 79.50 | 57.50 | 79.00 | 56.00 | d0_qold | 23.50 |
| setup | rise | g21 | 201.00 | 177.00 | 197.50 | 172.50 | d0_qold | 28.50 |
| setup | rise | g22 | 316.00 | 287.00 | 309.50 | 278.50 | d0_qold | 37.50 |
| setup | rise | u0 | 322.50 | 262.00 | 317.00 | 250.50 | d0_qold | 72.00 |
| setup | rise | u1 | 93.50 | 68.50 | 92.00 | 66.00 | d0_qold | 27.50 |
| setup | rise | u2 | 251.00 | 220.50 | 245.50 | 214.00 | d0_qold | 37.00 |
| setup | rise | u3 | 156.50 | 91.00 | 154.50 | 89.00 | d0_qold | 67.50 |

No reference set yet, so no moments and no LVF tables are written for this pin.


## SCE, related CLK

Nominal: 208 searches in data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.SCE.csv, 0 failed, 12.1 transients per search on average and 14 at most.

Polarities: d0scd1_qold: D low, SCD high, the output holds what the old level stores; d0scd1_qinv: D low, SCD high, the output holds the inverse; d1scd0_qold: D high, SCD low, the output holds what the old level stores; d1scd0_qinv: D high, SCD low, the output holds the inverse.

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

Both polarities at every point, the larger taken:

| check | edge | point | d0scd1_qold | d0scd1_qinv | d1scd0_qold | d1scd0_qinv | taken | difference |
|---|---|---|---|---|---|---|---|---|
| hold | fall | g00 | -199.50 | -98.00 | -167.50 | -138.50 | d0scd1_qinv | 101.50 |
| hold | fall | g01 | -377.00 | -264.50 | -352.00 | -337.50 | d0scd1_qinv | 112.50 |
| hold | fall | g02 | -660.50 | -482.50 | -572.50 | -557.00 | d0scd1_qinv | 178.00 |
| hold | fall | g10 | -95.00 | -13.00 | -111.50 | -100.00 | d0scd1_qinv | 98.50 |
| hold | fall | g11 | -273.00 | -184.00 | -296.00 | -286.00 | d0scd1_qinv | 112.00 |
| hold | fall | g12 | -557.50 | -439.50 | -517.00 | -506.00 | d0scd1_qinv | 118.00 |
| hold | fall | g20 | -28.50 | 46.00 | -109.50 | -103.00 | d0scd1_qinv | 155.50 |
| hold | fall | g21 | -206.50 | -129.00 | -293.50 | -286.50 | d0scd1_qinv | 164.50 |
| hold | fall | g22 | -490.00 | -390.50 | -514.50 | -507.00 | d0scd1_qinv | 124.00 |
| hold | fall | u0 | -472.50 | -343.00 | -426.50 | -413.00 | d0scd1_qinv | 129.50 |
| hold | fall | u1 | -84.00 | -5.50 | -129.50 | -121.00 | d0scd1_qinv | 124.00 |
| hold | fall | u2 | -354.50 | -261.50 | -381.50 | -372.50 | d0scd1_qinv | 120.00 |
| hold | fall | u3 | -202.00 | -102.00 | -174.50 | -153.00 | d0scd1_qinv | 100.00 |
| hold | rise | g00 | -102.00 | -74.50 | -256.50 | -146.50 | d0scd1_qinv | 182.00 |
| hold | rise | g01 | -240.00 | -216.00 | -339.00 | -232.50 | d0scd1_qinv | 123.00 |
| hold | rise | g02 | -355.00 | -312.50 | -366.00 | -260.50 | d1scd0_qinv | 105.50 |
| hold | rise | g10 | -49.50 | -37.50 | -154.00 | -72.00 | d0scd1_qinv | 116.50 |
| hold | rise | g11 | -180.50 | -163.00 | -236.50 | -155.50 | d1scd0_qinv | 81.00 |
| hold | rise | g12 | -287.00 | -262.00 | -263.50 | -182.50 | d1scd0_qinv | 104.50 |
| hold | rise | g20 | -50.50 | -42.50 | -90.00 | -18.50 | d1scd0_qinv | 71.50 |
| hold | rise | g21 | -180.00 | -168.50 | -174.00 | -103.00 | d1scd0_qinv | 77.00 |
| hold | rise | g22 | -282.50 | -263.50 | -200.50 | -130.50 | d1scd0_qinv | 152.00 |
| hold | rise | u0 | -276.50 | -249.00 | -336.00 | -234.00 | d1scd0_qinv | 102.00 |
| hold | rise | u1 | -64.00 | -54.50 | -142.00 | -66.00 | d0scd1_qinv | 87.50 |
| hold | rise | u2 | -224.50 | -207.00 | -221.00 | -146.50 | d1scd0_qinv | 78.00 |
| hold | rise | u3 | -104.50 | -82.00 | -257.00 | -151.50 | d0scd1_qinv | 175.00 |
| setup | fall | g00 | 218.50 | 165.00 | 212.50 | 143.00 | d0scd1_qold | 75.50 |
| setup | fall | g01 | 396.00 | 341.00 | 397.50 | 342.00 | d1scd0_qold | 56.50 |
| setup | fall | g02 | 681.00 | 613.00 | 619.00 | 561.50 | d0scd1_qold | 119.50 |
| setup | fall | g10 | 110.00 | 62.50 | 132.00 | 103.50 | d1scd0_qold | 69.50 |
| setup | fall | g11 | 287.50 | 238.00 | 316.50 | 289.00 | d1scd0_qold | 78.50 |
| setup | fall | g12 | 573.50 | 515.00 | 537.50 | 509.50 | d0scd1_qold | 64.00 |
| setup | fall | g20 | 41.50 | -3.50 | 128.50 | 106.00 | d1scd0_qold | 132.00 |
| setup | fall | g21 | 219.50 | 173.50 | 312.50 | 289.50 | d1scd0_qold | 139.00 |
| setup | fall | g22 | 504.00 | 449.50 | 533.50 | 509.50 | d1scd0_qold | 84.00 |
| setup | fall | u0 | 490.00 | 433.50 | 465.50 | 417.00 | d0scd1_qold | 73.00 |
| setup | fall | u1 | 98.00 | 51.50 | 149.00 | 124.00 | d1scd0_qold | 97.50 |
| setup | fall | u2 | 369.00 | 317.00 | 401.50 | 375.50 | d1scd0_qold | 84.50 |
| setup | fall | u3 | 219.00 | 168.00 | 212.50 | 157.50 | d0scd1_qold | 61.50 |
| setup | rise | g00 | 148.00 | 79.00 | 275.50 | 224.00 | d1scd0_qold | 196.50 |
| setup | rise | g01 | 290.00 | 222.00 | 358.00 | 307.00 | d1scd0_qold | 136.00 |
| setup | rise | g02 | 421.00 | 323.50 | 385.00 | 334.00 | d0scd1_qold | 97.50 |
| setup | rise | g10 | 69.50 | 41.00 | 168.00 | 123.50 | d1scd0_qold | 127.00 |
| setup | rise | g11 | 203.50 | 167.00 | 251.00 | 206.00 | d1scd0_qold | 84.00 |
| setup | rise | g12 | 320.50 | 267.00 | 277.50 | 233.00 | d0scd1_qold | 87.50 |
| setup | rise | g20 | 68.50 | 45.00 | 102.00 | 60.00 | d1scd0_qold | 57.00 |
| setup | rise | g21 | 199.50 | 171.00 | 185.50 | 144.00 | d0scd1_qold | 55.50 |
| setup | rise | g22 | 308.50 | 266.50 | 212.50 | 171.00 | d0scd1_qold | 137.50 |
| setup | rise | u0 | 327.50 | 255.50 | 353.00 | 305.00 | d1scd0_qold | 97.50 |
| setup | rise | u1 | 83.50 | 57.00 | 155.00 | 112.00 | d1scd0_qold | 98.00 |
| setup | rise | u2 | 248.50 | 210.50 | 234.00 | 191.00 | d0scd1_qold | 57.50 |
| setup | rise | u3 | 143.00 | 86.00 | 274.00 | 226.00 | d1scd0_qold | 188.00 |

No reference set yet, so no moments and no LVF tables are written for this pin.
