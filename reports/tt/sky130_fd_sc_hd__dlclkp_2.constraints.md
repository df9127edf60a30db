# sky130_fd_sc_hd__dlclkp_2 at tt: setup and hold

From the committed nominal searches and reference samples named below. A setup or hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), found to 0.5 ps. Times are in ps, rows are the related pin's transition and columns the constrained pin's, in ns. Where a pin has two polarities of its side pins, each table takes the larger value.

## GATE, related CLK

Nominal: 52 searches in data/tt/nominal/sky130_fd_sc_hd__dlclkp_2.GATE.csv, 0 failed, 12.5 transients per search on average and 14 at most.

setup (setup_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 141.91 | 248.68 | 327.08 |
| 0.5 | 88.68 | 191.72 | 263.90 |
| 1.5 | 175.78 | 274.40 | 343.08 |

setup (setup_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 155.06 | 316.27 | 553.54 |
| 0.5 | 63.28 | 224.93 | 464.65 |
| 1.5 | 7.37 | 173.09 | 414.76 |

hold (hold_rising), GATE rise:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -57.03 | -161.63 | -230.08 |
| 0.5 | -25.00 | -114.84 | -172.14 |
| 1.5 | -55.08 | -139.06 | -188.81 |

hold (hold_rising), GATE fall:

| related \ constrained | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -134.92 | -294.53 | -523.44 |
| 0.5 | -41.80 | -204.30 | -443.99 |
| 1.5 | 7.91 | -157.62 | -397.53 |

No reference set yet, so no moments and no LVF tables are written for this pin.
