# sky130_fd_sc_hd__dlclkp_2 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| GATE | nominal only, no reference set yet | | | |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__dlclkp_2.constraints.md`, written by the views and not committed.

## GATE, related CLK

Nominal: 52 searches in data/tt/nominal/sky130_fd_sc_hd__dlclkp_2.GATE.csv, 0 failed, 12.1 transients per search on average and 14 at most.

setup (setup_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 142.00 | 249.00 | 327.00 |
| 0.5 | 89.00 | 192.00 | 264.00 |
| 1.5 | 175.50 | 274.50 | 343.00 |

setup (setup_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 155.00 | 316.50 | 553.50 |
| 0.5 | 63.50 | 225.00 | 465.00 |
| 1.5 | 7.00 | 173.50 | 415.00 |

hold (hold_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -57.00 | -161.50 | -230.00 |
| 0.5 | -25.00 | -114.50 | -172.00 |
| 1.5 | -55.00 | -139.00 | -188.50 |

hold (hold_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -135.00 | -294.50 | -523.50 |
| 0.5 | -41.50 | -204.50 | -444.00 |
| 1.5 | 8.00 | -157.50 | -397.50 |

No reference set yet, so no moments and no LVF tables are written for this pin.
