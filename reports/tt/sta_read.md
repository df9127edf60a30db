# OpenSTA read of the written Liberty groups

Made by `python3 -m jetskew.staread --lib build/lib/tt/merged/jetskew__tt.lib --corner tt` with OpenSTA 3.1.0, quantile 3. The tables behind it are in `build/sta_read/tt`.

Each arc was timed alone: one instance of the cell, the related pin driven from a port with a clock (or an input delay), the output on a port with a load, at one point of the LVF slice. Every mode ran in its own `sta` process. Each table group was then doubled, and each LVF group removed, in a copy of the library, and the arc was timed again. A group counts as used in a mode when either change moved a delay, slew or arrival moment that OpenSTA reports for the output (by more than 0.002 fs).

## sky130_fd_sc_hd__dfrtp_1 CLK to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0658824 pF. Side pins held: RESET_B = 1. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_rise | early | no | no | no |
| ocv_sigma_cell_rise | late | no | no | no |
| ocv_std_dev_cell_rise |  | no | yes | yes |
| ocv_mean_shift_cell_rise |  | no | no | yes |
| ocv_skewness_cell_rise |  | no | no | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 947.599 | nominal |
| scalar | delay | late | fall | 747.726 | nominal |
| scalar | delay | early | rise | 947.599 | nominal |
| scalar | delay | early | fall | 747.726 | nominal |
| scalar | slew | late | rise | 707.607 | nominal |
| scalar | slew | late | fall | 293.320 | nominal |
| scalar | slew | early | rise | 707.607 | nominal |
| scalar | slew | early | fall | 293.320 | nominal |
| normal | delay | late | rise | 1054.513 | nominal_std_dev |
| normal | delay | late | fall | 858.624 | nominal_std_dev |
| normal | delay | early | rise | 840.685 | nominal_std_dev |
| normal | delay | early | fall | 636.828 | nominal_std_dev |
| normal | slew | late | rise | 754.692 | nominal_std_dev |
| normal | slew | late | fall | 330.433 | nominal_std_dev |
| normal | slew | early | rise | 660.522 | nominal_std_dev |
| normal | slew | early | fall | 256.207 | nominal_std_dev |
| skew_normal | delay | late | rise | 1052.917 | nominal_sigma skew_symmetric skew_cornish_fisher |
| skew_normal | delay | late | fall | 847.753 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 838.321 | skew_symmetric |
| skew_normal | delay | early | fall | 641.845 | skew_symmetric |
| skew_normal | slew | late | rise | 756.633 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 335.523 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 658.469 | skew_symmetric |
| skew_normal | slew | early | fall | 251.071 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## sky130_fd_sc_hd__dfxtp_4 CLK to Q (rising_edge)

Point: input transition 0.122474 ns, load 0.0165315 pF. Side pins held: none. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_rise | early | no | no | no |
| ocv_sigma_cell_rise | late | no | no | no |
| ocv_std_dev_cell_rise |  | no | yes | yes |
| ocv_mean_shift_cell_rise |  | no | no | yes |
| ocv_skewness_cell_rise |  | no | no | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 381.802 | nominal |
| scalar | delay | late | fall | 398.537 | nominal |
| scalar | delay | early | rise | 381.802 | nominal |
| scalar | delay | early | fall | 398.537 | nominal |
| scalar | slew | late | rise | 62.586 | nominal |
| scalar | slew | late | fall | 47.572 | nominal |
| scalar | slew | early | rise | 62.586 | nominal |
| scalar | slew | early | fall | 47.572 | nominal |
| normal | delay | late | rise | 411.922 | nominal_std_dev |
| normal | delay | late | fall | 425.471 | nominal_std_dev |
| normal | delay | early | rise | 351.682 | nominal_std_dev |
| normal | delay | early | fall | 371.603 | nominal_std_dev |
| normal | slew | late | rise | 64.665 | nominal_std_dev |
| normal | slew | late | fall | 49.762 | nominal_std_dev |
| normal | slew | early | rise | 60.507 | nominal_std_dev |
| normal | slew | early | fall | 45.382 | nominal_std_dev |
| skew_normal | delay | late | rise | 416.978 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | late | fall | 428.874 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 348.842 | skew_symmetric |
| skew_normal | delay | early | fall | 368.826 | skew_symmetric |
| skew_normal | slew | late | rise | 64.726 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 50.162 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 60.626 | skew_symmetric |
| skew_normal | slew | early | fall | 45.004 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## sky130_fd_sc_hd__dlclkp_2 CLK to GCLK (combinational)

Point: input transition 0.650743 ns, load 0.102071 pF. Side pins held: GATE = 1. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_rise | early | no | no | no |
| ocv_sigma_cell_rise | late | no | no | no |
| ocv_std_dev_cell_rise |  | no | yes | yes |
| ocv_mean_shift_cell_rise |  | no | no | yes |
| ocv_skewness_cell_rise |  | no | no | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 634.701 | nominal |
| scalar | delay | late | fall | 585.825 | nominal |
| scalar | delay | early | rise | 634.701 | nominal |
| scalar | delay | early | fall | 585.825 | nominal |
| scalar | slew | late | rise | 551.272 | nominal |
| scalar | slew | late | fall | 231.955 | nominal |
| scalar | slew | early | rise | 551.272 | nominal |
| scalar | slew | early | fall | 231.955 | nominal |
| normal | delay | late | rise | 736.956 | nominal_std_dev |
| normal | delay | late | fall | 620.537 | nominal_std_dev |
| normal | delay | early | rise | 532.446 | nominal_std_dev |
| normal | delay | early | fall | 551.112 | nominal_std_dev |
| normal | slew | late | rise | 578.686 | nominal_std_dev |
| normal | slew | late | fall | 252.208 | nominal_std_dev |
| normal | slew | early | rise | 523.858 | nominal_std_dev |
| normal | slew | early | fall | 211.702 | nominal_std_dev |
| skew_normal | delay | late | rise | 740.870 | nominal_sigma skew_symmetric skew_cornish_fisher |
| skew_normal | delay | late | fall | 618.194 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 532.388 | skew_symmetric |
| skew_normal | delay | early | fall | 554.789 | skew_symmetric |
| skew_normal | slew | late | rise | 580.255 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 254.213 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 522.559 | skew_symmetric |
| skew_normal | slew | early | fall | 209.815 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## sky130_fd_sc_hd__dlxtp_1 GATE to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0612504 pF. Side pins held: none. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_rise | early | no | no | no |
| ocv_sigma_cell_rise | late | no | no | no |
| ocv_std_dev_cell_rise |  | no | yes | yes |
| ocv_mean_shift_cell_rise |  | no | no | yes |
| ocv_skewness_cell_rise |  | no | no | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 856.977 | nominal |
| scalar | delay | late | fall | 588.936 | nominal |
| scalar | delay | early | rise | 856.977 | nominal |
| scalar | delay | early | fall | 588.936 | nominal |
| scalar | slew | late | rise | 657.813 | nominal |
| scalar | slew | late | fall | 266.621 | nominal |
| scalar | slew | early | rise | 657.813 | nominal |
| scalar | slew | early | fall | 266.621 | nominal |
| normal | delay | late | rise | 970.695 | nominal_std_dev |
| normal | delay | late | fall | 697.746 | nominal_std_dev |
| normal | delay | early | rise | 743.259 | nominal_std_dev |
| normal | delay | early | fall | 480.126 | nominal_std_dev |
| normal | slew | late | rise | 700.005 | nominal_std_dev |
| normal | slew | late | fall | 299.399 | nominal_std_dev |
| normal | slew | early | rise | 615.621 | nominal_std_dev |
| normal | slew | early | fall | 233.843 | nominal_std_dev |
| skew_normal | delay | late | rise | 972.400 | nominal_sigma skew_symmetric skew_cornish_fisher |
| skew_normal | delay | late | fall | 698.812 | nominal_sigma skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 743.423 | skew_symmetric |
| skew_normal | delay | early | fall | 478.816 | skew_symmetric |
| skew_normal | slew | late | rise | 701.245 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 305.715 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 614.897 | skew_symmetric |
| skew_normal | slew | early | fall | 228.555 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## sky130_fd_sc_hd__edfxtp_1 CLK to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0647307 pF. Side pins held: none. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_rise | early | no | no | no |
| ocv_sigma_cell_rise | late | no | no | no |
| ocv_std_dev_cell_rise |  | no | yes | yes |
| ocv_mean_shift_cell_rise |  | no | no | yes |
| ocv_skewness_cell_rise |  | no | no | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 947.923 | nominal |
| scalar | delay | late | fall | 812.097 | nominal |
| scalar | delay | early | rise | 947.923 | nominal |
| scalar | delay | early | fall | 812.097 | nominal |
| scalar | slew | late | rise | 696.650 | nominal |
| scalar | slew | late | fall | 324.893 | nominal |
| scalar | slew | early | rise | 696.650 | nominal |
| scalar | slew | early | fall | 324.893 | nominal |
| normal | delay | late | rise | 1063.363 | nominal_std_dev |
| normal | delay | late | fall | 936.324 | nominal_std_dev |
| normal | delay | early | rise | 832.483 | nominal_std_dev |
| normal | delay | early | fall | 687.870 | nominal_std_dev |
| normal | slew | late | rise | 745.931 | nominal_std_dev |
| normal | slew | late | fall | 356.597 | nominal_std_dev |
| normal | slew | early | rise | 647.369 | nominal_std_dev |
| normal | slew | early | fall | 293.189 | nominal_std_dev |
| skew_normal | delay | late | rise | 1060.774 | nominal_sigma skew_symmetric skew_cornish_fisher |
| skew_normal | delay | late | fall | 940.330 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 827.160 | skew_symmetric |
| skew_normal | delay | early | fall | 670.740 | skew_symmetric |
| skew_normal | slew | late | rise | 750.131 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 363.475 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 643.331 | skew_symmetric |
| skew_normal | slew | early | fall | 285.625 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## sky130_fd_sc_hd__sdfxtp_1 CLK to Q (rising_edge)

Point: input transition 0.122474 ns, load 0.009027 pF. Side pins held: none. Related pin launched by a clock.

| group | sigma type | scalar | normal | skew_normal |
|---|---|---|---|---|
| cell_rise |  | yes | yes | yes |
| cell_fall |  | yes | yes | yes |
| rise_transition |  | yes | yes | yes |
| fall_transition |  | yes | yes | yes |
| ocv_sigma_cell_fall | early | no | no | no |
| ocv_sigma_cell_fall | late | no | no | no |
| ocv_std_dev_cell_fall |  | no | yes | yes |
| ocv_mean_shift_cell_fall |  | no | no | yes |
| ocv_skewness_cell_fall |  | no | no | yes |
| ocv_sigma_rise_transition | early | no | no | no |
| ocv_sigma_rise_transition | late | no | no | no |
| ocv_std_dev_rise_transition |  | no | yes | yes |
| ocv_mean_shift_rise_transition |  | no | no | yes |
| ocv_skewness_rise_transition |  | no | no | yes |
| ocv_sigma_fall_transition | early | no | no | no |
| ocv_sigma_fall_transition | late | no | no | no |
| ocv_std_dev_fall_transition |  | no | yes | yes |
| ocv_mean_shift_fall_transition |  | no | no | yes |
| ocv_skewness_fall_transition |  | no | no | yes |

Delays and output slews that OpenSTA reported with the library as written, in ps, and the formulas (legend below) that give them within 1 fs:

| mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|
| scalar | delay | late | rise | 378.689 | nominal |
| scalar | delay | late | fall | 365.555 | nominal |
| scalar | delay | early | rise | 378.689 | nominal |
| scalar | delay | early | fall | 365.555 | nominal |
| scalar | slew | late | rise | 110.913 | nominal |
| scalar | slew | late | fall | 52.615 | nominal |
| scalar | slew | early | rise | 110.913 | nominal |
| scalar | slew | early | fall | 52.615 | nominal |
| normal | delay | late | rise | 378.689 | nominal |
| normal | delay | late | fall | 395.483 | nominal_std_dev |
| normal | delay | early | rise | 378.689 | nominal |
| normal | delay | early | fall | 335.627 | nominal_std_dev |
| normal | slew | late | rise | 118.659 | nominal_std_dev |
| normal | slew | late | fall | 57.568 | nominal_std_dev |
| normal | slew | early | rise | 103.167 | nominal_std_dev |
| normal | slew | early | fall | 47.662 | nominal_std_dev |
| skew_normal | delay | late | rise | 378.689 | nominal |
| skew_normal | delay | late | fall | 395.546 | skew_symmetric skew_cornish_fisher |
| skew_normal | delay | early | rise | 378.689 | nominal |
| skew_normal | delay | early | fall | 332.986 | skew_symmetric |
| skew_normal | slew | late | rise | 118.555 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | late | fall | 57.953 | skew_symmetric skew_cornish_fisher |
| skew_normal | slew | early | rise | 103.921 | skew_symmetric |
| skew_normal | slew | early | fall | 47.091 | skew_symmetric |

| mode | formulas that give every delay and slew above that has LVF groups |
|---|---|
| scalar | nominal |
| normal | nominal_std_dev |
| skew_normal | skew_symmetric |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| removed group | sigma type | mode | late | early |
|---|---|---|---|---|
| ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |

OpenSTA warnings on the library as written: none.

## Formulas

q is the quantile, the sign is + for late and - for early.

| name | formula |
|---|---|
| nominal | nominal |
| nominal_std_dev | nominal ± q std dev |
| nominal_sigma | nominal ± q sigma of the side |
| shift | nominal + mean shift |
| shift_std_dev | nominal + mean shift ± q std dev |
| shift_sigma | nominal + mean shift ± q sigma of the side |
| skew_symmetric | nominal + mean shift ± std dev (q + (q² - 1) G1 / 6) |
| skew_cornish_fisher | nominal + mean shift + std dev (±q + (q² - 1) G1 / 6) |

## Groups used in no mode

| cell | arc | group | sigma type |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_cell_rise | early |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_cell_rise | late |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__dfrtp_1 | clk_q | ocv_sigma_rise_transition | late |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_cell_rise | early |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_cell_rise | late |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | ocv_sigma_rise_transition | late |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_cell_rise | early |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_cell_rise | late |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | ocv_sigma_rise_transition | late |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_cell_rise | early |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_cell_rise | late |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | ocv_sigma_rise_transition | late |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_cell_rise | early |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_cell_rise | late |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | ocv_sigma_rise_transition | late |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_cell_fall | early |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_cell_fall | late |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_fall_transition | early |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_fall_transition | late |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_rise_transition | early |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | ocv_sigma_rise_transition | late |

Constraint arcs were not timed. Only the one point above was timed for each arc.
