# sky130_fd_sc_hd__edfxtp_1 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| DE | nominal only, no reference set yet | | | |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value the output holds, or a clock gate's GATE history), each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__edfxtp_1.constraints.md`, written by the views and not committed.

## DE, related CLK

Nominal: 104 searches in data/tt/nominal/sky130_fd_sc_hd__edfxtp_1.DE.csv, 0 failed, 12.2 transients per search on average and 14 at most.

Polarities: d0: D low; d1: D high.

setup (setup_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 348.50 (d0) | 427.50 (d0) | 447.50 (d0) |
| 0.5 | 230.50 (d0) | 309.50 (d0) | 329.50 (d0) |
| 1.5 | 157.50 (d0) | 236.50 (d0) | 293.50 (d1) |

setup (setup_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 229.00 (d1) | 410.50 (d1) | 714.50 (d1) |
| 0.5 | 125.00 (d0) | 304.00 (d0) | 611.50 (d1) |
| 1.5 | 118.50 (d0) | 297.00 (d0) | 540.00 (d1) |

hold (hold_rising), DE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -115.50 (d1) | -236.50 (d1) | -353.50 (d1) |
| 0.5 | -62.50 (d1) | -181.50 (d1) | -266.50 (d0) |
| 1.5 | -61.00 (d1) | -174.50 (d0) | -194.00 (d0) |

hold (hold_rising), DE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -175.50 (d0) | -354.00 (d0) | -564.00 (d0) |
| 0.5 | -114.00 (d1) | -296.00 (d1) | -508.50 (d0) |
| 1.5 | -42.00 (d1) | -225.50 (d1) | -503.00 (d0) |

No reference set yet, so no moments and no LVF tables are written for this pin.
