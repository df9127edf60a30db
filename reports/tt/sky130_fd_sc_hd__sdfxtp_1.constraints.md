# sky130_fd_sc_hd__sdfxtp_1 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| D | nominal only, no reference set yet | | | |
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

No reference set yet, so no moments and no LVF tables are written for this pin.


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
