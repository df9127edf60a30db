# sky130_fd_sc_hd__dlclkp_2 at tt: setup and hold

LVF tables of each constrained pin, and the worst LVF figure between points against its bound of 5% or 2 ps:

| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |
|---|---|---|---|---|
| GATE | nominal only, no reference set yet | | | |

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least passing multiple of 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value the output holds, or a clock gate's GATE history), each table takes the larger value.

Every point's moments, both polarities at every point and every LVF comparison between points are in `build/reports/tt/sky130_fd_sc_hd__dlclkp_2.constraints.md`, written by the views and not committed.

## GATE, related CLK

Nominal: 104 searches in data/tt/nominal/sky130_fd_sc_hd__dlclkp_2.GATE.csv, 0 failed, 12.1 transients per search on average and 14 at most.

Polarities: held: GATE at its old level through the earlier clock cycle; moved: GATE at the other level through the earlier clock rise and at its old level from 0.3 ns after it.

setup (setup_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 146.50 (moved) | 252.50 (moved) | 330.50 (moved) |
| 0.5 | 89.00 (held) | 192.00 (held) | 264.00 (held) |
| 1.5 | 175.50 (held) | 274.50 (held) | 343.00 (held) |

setup (setup_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 155.00 (held) | 316.00 (held) | 553.50 (held) |
| 0.5 | 63.00 (held) | 225.00 (held) | 465.00 (held) |
| 1.5 | 7.00 (held) | 173.00 (held) | 414.50 (held) |

hold (hold_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -54.50 (moved) | -158.00 (moved) | -225.00 (moved) |
| 0.5 | -22.00 (moved) | -111.00 (moved) | -167.00 (moved) |
| 1.5 | -52.00 (moved) | -134.50 (moved) | -184.50 (moved) |

hold (hold_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -128.50 (moved) | -286.00 (moved) | -515.50 (moved) |
| 0.5 | -31.50 (moved) | -192.00 (moved) | -435.00 (moved) |
| 1.5 | 17.00 (moved) | -147.00 (moved) | -385.50 (moved) |

No reference set yet, so no moments and no LVF tables are written for this pin.
