# OpenSTA read of the written Liberty groups

Made by `python3 -m jetskew.staread --lib build/lib/tt/merged/jetskew__tt.lib --corner tt` with OpenSTA 3.1.0, quantile 3. The tables behind it are in `build/sta_read/tt`.

Each arc was timed alone: one instance of the cell, the related pin driven from a port with a clock (or an input delay), the output on a port with a load, at one point of the LVF slice. Every mode ran in its own `sta` process. The arc was timed on two copies of its cell's library, both written back by liberty-parser. The copy as written holds every group that jetskew writes. The sigma-only copy is the same library with every `ocv_std_dev_*`, `ocv_mean_shift_*` and `ocv_skewness_*` group taken out of each timing group of the cell, so that an arc keeps only its NLDM tables and its early and late `ocv_sigma_*` tables. In the copy as written each table group was doubled, and each LVF group removed, and the arc was timed again. In the sigma-only copy the same was done to each `ocv_sigma_*` group. A group counts as used in a copy and mode when either change moved a delay, slew or arrival moment that OpenSTA reports for the output (by more than 0.002 fs). A group used in no copy and no mode is listed as unused, and so is a group that OpenSTA warns about, by name or by a warning that goes away when the group is removed. The study stops on a table that is zero at the point, as neither change could show its use there.

Each setup and hold check was timed alone in the same way: one instance of the cell, the related pin on a port with a 2 ns clock, the constrained pin driven from a port with an input delay of 0 on that clock, and the outputs left open. Unless a point is given, it lies halfway between grid points, so that a table written as zero at a grid point still shows when doubled. A setup check is the max path and a hold check the min path to the constrained pin, read from its library setup or hold time line together with the required time and the slack, and `report_required -report_variance` gave the figures that OpenSTA keeps for the required time. The same two copies were made and perturbed, and a group counts as used when a change moved a setup or hold time, a required time, a slack or one of those figures. Where a check holds `ocv_*_constraint` groups, both copies were also timed unperturbed with those groups renamed to `ocv_*_constraiint`, the name under which OpenSTA 3.1.0 looks them up. These controls show whether the design sees a constraint LVF group that OpenSTA reads. They decide no group.

## sky130_fd_sc_hd__dfrtp_1 CLK to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0658824 pF. Side pins held: RESET_B = 1. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 947.599 | nominal |
| as written | scalar | delay | late | fall | 747.726 | nominal |
| as written | scalar | delay | early | rise | 947.599 | nominal |
| as written | scalar | delay | early | fall | 747.726 | nominal |
| as written | scalar | slew | late | rise | 707.607 | nominal |
| as written | scalar | slew | late | fall | 293.320 | nominal |
| as written | scalar | slew | early | rise | 707.607 | nominal |
| as written | scalar | slew | early | fall | 293.320 | nominal |
| as written | normal | delay | late | rise | 1054.513 | nominal_std_dev |
| as written | normal | delay | late | fall | 858.624 | nominal_std_dev |
| as written | normal | delay | early | rise | 840.685 | nominal_std_dev |
| as written | normal | delay | early | fall | 636.828 | nominal_std_dev |
| as written | normal | slew | late | rise | 754.692 | nominal_std_dev |
| as written | normal | slew | late | fall | 330.433 | nominal_std_dev |
| as written | normal | slew | early | rise | 660.522 | nominal_std_dev |
| as written | normal | slew | early | fall | 256.207 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 1052.917 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 847.753 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 838.321 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 641.845 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 756.633 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 335.523 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 658.469 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 251.071 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 947.599 | nominal |
| sigma-only | scalar | delay | late | fall | 747.726 | nominal |
| sigma-only | scalar | delay | early | rise | 947.599 | nominal |
| sigma-only | scalar | delay | early | fall | 747.726 | nominal |
| sigma-only | scalar | slew | late | rise | 707.607 | nominal |
| sigma-only | scalar | slew | late | fall | 293.320 | nominal |
| sigma-only | scalar | slew | early | rise | 707.607 | nominal |
| sigma-only | scalar | slew | early | fall | 293.320 | nominal |
| sigma-only | normal | delay | late | rise | 1052.917 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 847.800 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 839.089 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 625.923 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 756.639 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 335.557 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 662.457 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 261.229 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 947.599 | nominal |
| sigma-only | skew_normal | delay | late | fall | 747.726 | nominal |
| sigma-only | skew_normal | delay | early | rise | 947.599 | nominal |
| sigma-only | skew_normal | delay | early | fall | 747.726 | nominal |
| sigma-only | skew_normal | slew | late | rise | 707.607 | nominal |
| sigma-only | skew_normal | slew | late | fall | 293.320 | nominal |
| sigma-only | skew_normal | slew | early | rise | 707.607 | nominal |
| sigma-only | skew_normal | slew | early | fall | 293.320 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__dfxtp_4 D setup to CLK (setup_rising)

Point: CLK transition 0.0662372 ns, D transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| ocv_sigma_rise_constraint | early | no | no | no | no | no | no |
| ocv_sigma_rise_constraint | late | no | no | no | no | no | no |
| ocv_std_dev_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_mean_shift_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_skewness_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_sigma_fall_constraint | early | no | no | no | no | no | no |
| ocv_sigma_fall_constraint | late | no | no | no | no | no | no |
| ocv_std_dev_fall_constraint |  | no | no | no | absent | absent | absent |
| ocv_mean_shift_fall_constraint |  | no | no | no | absent | absent | absent |
| ocv_skewness_fall_constraint |  | no | no | no | absent | absent | absent |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 208.538 | 1791.462 | 1791.462 | none | nominal |
| as written | scalar | fall | 481.431 | 1518.569 | 1518.569 | none | nominal |
| as written | normal | rise | 208.538 | 1791.462 | 1791.462 | [0.000000000] | nominal |
| as written | normal | fall | 481.431 | 1518.569 | 1518.569 | [0.000000000] | nominal |
| as written | skew_normal | rise | 208.538 | 1791.462 | 1791.462 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 481.431 | 1518.569 | 1518.569 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 208.538 | 1791.462 | 1791.462 | none | nominal |
| sigma-only | scalar | fall | 481.431 | 1518.569 | 1518.569 | none | nominal |
| sigma-only | normal | rise | 208.538 | 1791.462 | 1791.462 | [0.000000000] | nominal |
| sigma-only | normal | fall | 481.431 | 1518.569 | 1518.569 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 208.538 | 1791.462 | 1791.462 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 481.431 | 1518.569 | 1518.569 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written, OpenSTA's spelling | scalar | rise | 208.538 | 1791.462 | 1791.462 | none | nominal |
| as written, OpenSTA's spelling | scalar | fall | 481.431 | 1518.569 | 1518.569 | none | nominal |
| as written, OpenSTA's spelling | normal | rise | 368.901 | 1631.099 | 1631.099 | [0.053454254] | nominal_std_dev |
| as written, OpenSTA's spelling | normal | fall | 542.351 | 1457.649 | 1457.649 | [0.020306749] | nominal_std_dev |
| as written, OpenSTA's spelling | skew_normal | rise | 368.865 | 1631.135 | 1631.135 | [-0.001916250, 0.053454254, -0.027387749] | skew_symmetric skew_cornish_fisher |
| as written, OpenSTA's spelling | skew_normal | fall | 538.956 | 1461.044 | 1461.044 | [0.000921250, 0.020306749, -0.091381498] | skew_symmetric skew_cornish_fisher |
| sigma-only, OpenSTA's spelling | scalar | rise | 208.538 | 1791.462 | 1791.462 | none | nominal |
| sigma-only, OpenSTA's spelling | scalar | fall | 481.431 | 1518.569 | 1518.569 | none | nominal |
| sigma-only, OpenSTA's spelling | normal | rise | 369.247 | 1630.753 | 1630.753 | [0.053569749] | nominal_sigma |
| sigma-only, OpenSTA's spelling | normal | fall | 539.333 | 1460.667 | 1460.667 | [0.019300750] | nominal_sigma |
| sigma-only, OpenSTA's spelling | skew_normal | rise | 208.538 | 1791.462 | 1791.462 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only, OpenSTA's spelling | skew_normal | fall | 481.431 | 1518.569 | 1518.569 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal |
| as written | skew_normal | nominal |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal |
| sigma-only | skew_normal | nominal |
| as written, OpenSTA's spelling | scalar | nominal |
| as written, OpenSTA's spelling | normal | nominal_std_dev |
| as written, OpenSTA's spelling | skew_normal | skew_symmetric skew_cornish_fisher |
| sigma-only, OpenSTA's spelling | scalar | nominal |
| sigma-only, OpenSTA's spelling | normal | nominal_sigma |
| sigma-only, OpenSTA's spelling | skew_normal | nominal |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |
| as written, OpenSTA's spelling | none |
| sigma-only, OpenSTA's spelling | none |

## sky130_fd_sc_hd__dfxtp_4 D hold to CLK (hold_rising)

Point: CLK transition 0.0662372 ns, D transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| ocv_sigma_rise_constraint | early | no | no | no | no | no | no |
| ocv_sigma_rise_constraint | late | no | no | no | no | no | no |
| ocv_std_dev_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_mean_shift_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_skewness_rise_constraint |  | no | no | no | absent | absent | absent |
| ocv_sigma_fall_constraint | early | no | no | no | no | no | no |
| ocv_sigma_fall_constraint | late | no | no | no | no | no | no |
| ocv_std_dev_fall_constraint |  | no | no | no | absent | absent | absent |
| ocv_mean_shift_fall_constraint |  | no | no | no | absent | absent | absent |
| ocv_skewness_fall_constraint |  | no | no | no | absent | absent | absent |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -142.183 | -142.183 | 142.183 | none | nominal |
| as written | scalar | fall | -355.214 | -355.214 | 355.214 | none | nominal |
| as written | normal | rise | -142.183 | -142.183 | 142.183 | [0.000000000] | nominal |
| as written | normal | fall | -355.214 | -355.214 | 355.214 | [0.000000000] | nominal |
| as written | skew_normal | rise | -142.183 | -142.183 | 142.183 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -355.214 | -355.214 | 355.214 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -142.183 | -142.183 | 142.183 | none | nominal |
| sigma-only | scalar | fall | -355.214 | -355.214 | 355.214 | none | nominal |
| sigma-only | normal | rise | -142.183 | -142.183 | 142.183 | [0.000000000] | nominal |
| sigma-only | normal | fall | -355.214 | -355.214 | 355.214 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -142.183 | -142.183 | 142.183 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -355.214 | -355.214 | 355.214 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written, OpenSTA's spelling | scalar | rise | -142.183 | -142.183 | 142.183 | none | nominal |
| as written, OpenSTA's spelling | scalar | fall | -355.214 | -355.214 | 355.214 | none | nominal |
| as written, OpenSTA's spelling | normal | rise | 15.265 | 15.265 | -15.265 | [0.052482501] | nominal_std_dev |
| as written, OpenSTA's spelling | normal | fall | -300.245 | -300.245 | 300.245 | [0.018323001] | nominal_std_dev |
| as written, OpenSTA's spelling | skew_normal | rise | 13.933 | 13.933 | -13.933 | [-0.002269500, 0.052482501, 0.013397750] | skew_symmetric skew_cornish_fisher |
| as written, OpenSTA's spelling | skew_normal | fall | -298.657 | -298.657 | 298.657 | [0.000117750, 0.018323001, 0.060208250] | skew_symmetric skew_cornish_fisher |
| sigma-only, OpenSTA's spelling | scalar | rise | -142.183 | -142.183 | 142.183 | none | nominal |
| sigma-only, OpenSTA's spelling | scalar | fall | -355.214 | -355.214 | 355.214 | none | nominal |
| sigma-only, OpenSTA's spelling | normal | rise | 16.865 | 16.865 | -16.865 | [0.053015754] | nominal_sigma |
| sigma-only, OpenSTA's spelling | normal | fall | -301.849 | -301.849 | 301.849 | [0.017788500] | nominal_sigma |
| sigma-only, OpenSTA's spelling | skew_normal | rise | -142.183 | -142.183 | 142.183 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only, OpenSTA's spelling | skew_normal | fall | -355.214 | -355.214 | 355.214 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal |
| as written | skew_normal | nominal |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal |
| sigma-only | skew_normal | nominal |
| as written, OpenSTA's spelling | scalar | nominal |
| as written, OpenSTA's spelling | normal | nominal_std_dev |
| as written, OpenSTA's spelling | skew_normal | skew_symmetric skew_cornish_fisher |
| sigma-only, OpenSTA's spelling | scalar | nominal |
| sigma-only, OpenSTA's spelling | normal | nominal_sigma |
| sigma-only, OpenSTA's spelling | skew_normal | nominal |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |
| as written, OpenSTA's spelling | none |
| sigma-only, OpenSTA's spelling | none |

## sky130_fd_sc_hd__dfxtp_4 CLK to Q (rising_edge)

Point: input transition 0.122474 ns, load 0.0165315 pF. Side pins held: none. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 381.802 | nominal |
| as written | scalar | delay | late | fall | 398.537 | nominal |
| as written | scalar | delay | early | rise | 381.802 | nominal |
| as written | scalar | delay | early | fall | 398.537 | nominal |
| as written | scalar | slew | late | rise | 62.586 | nominal |
| as written | scalar | slew | late | fall | 47.572 | nominal |
| as written | scalar | slew | early | rise | 62.586 | nominal |
| as written | scalar | slew | early | fall | 47.572 | nominal |
| as written | normal | delay | late | rise | 411.922 | nominal_std_dev |
| as written | normal | delay | late | fall | 425.471 | nominal_std_dev |
| as written | normal | delay | early | rise | 351.682 | nominal_std_dev |
| as written | normal | delay | early | fall | 371.603 | nominal_std_dev |
| as written | normal | slew | late | rise | 64.665 | nominal_std_dev |
| as written | normal | slew | late | fall | 49.762 | nominal_std_dev |
| as written | normal | slew | early | rise | 60.507 | nominal_std_dev |
| as written | normal | slew | early | fall | 45.382 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 416.978 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 428.874 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 348.842 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 368.826 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 64.726 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 50.162 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 60.626 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 45.004 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 381.802 | nominal |
| sigma-only | scalar | delay | late | fall | 398.537 | nominal |
| sigma-only | scalar | delay | early | rise | 381.802 | nominal |
| sigma-only | scalar | delay | early | fall | 398.537 | nominal |
| sigma-only | scalar | slew | late | rise | 62.586 | nominal |
| sigma-only | scalar | slew | late | fall | 47.572 | nominal |
| sigma-only | scalar | slew | early | rise | 62.586 | nominal |
| sigma-only | scalar | slew | early | fall | 47.572 | nominal |
| sigma-only | normal | delay | late | rise | 417.001 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 428.891 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 356.689 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 374.975 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 64.725 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 50.167 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 60.567 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 45.775 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 381.802 | nominal |
| sigma-only | skew_normal | delay | late | fall | 398.537 | nominal |
| sigma-only | skew_normal | delay | early | rise | 381.802 | nominal |
| sigma-only | skew_normal | delay | early | fall | 398.537 | nominal |
| sigma-only | skew_normal | slew | late | rise | 62.586 | nominal |
| sigma-only | skew_normal | slew | late | fall | 47.572 | nominal |
| sigma-only | skew_normal | slew | early | rise | 62.586 | nominal |
| sigma-only | skew_normal | slew | early | fall | 47.572 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__dlclkp_2 GATE setup to CLK (setup_rising)

Point: CLK transition 0.255 ns, GATE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 257.845 | 1742.155 | 1742.155 | none | nominal |
| as written | scalar | fall | 389.848 | 1610.152 | 1610.152 | none | nominal |
| as written | normal | rise | 257.845 | 1742.155 | 1742.155 | [0.000000000] | nominal |
| as written | normal | fall | 389.848 | 1610.152 | 1610.152 | [0.000000000] | nominal |
| as written | skew_normal | rise | 257.845 | 1742.155 | 1742.155 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 389.848 | 1610.152 | 1610.152 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 257.845 | 1742.155 | 1742.155 | none | nominal |
| sigma-only | scalar | fall | 389.848 | 1610.152 | 1610.152 | none | nominal |
| sigma-only | normal | rise | 257.845 | 1742.155 | 1742.155 | [0.000000000] | nominal |
| sigma-only | normal | fall | 389.848 | 1610.152 | 1610.152 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 257.845 | 1742.155 | 1742.155 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 389.848 | 1610.152 | 1610.152 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__dlclkp_2 GATE hold to CLK (hold_rising)

Point: CLK transition 0.255 ns, GATE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -169.674 | -169.674 | 169.674 | none | nominal |
| as written | scalar | fall | -366.566 | -366.566 | 366.566 | none | nominal |
| as written | normal | rise | -169.674 | -169.674 | 169.674 | [0.000000000] | nominal |
| as written | normal | fall | -366.566 | -366.566 | 366.566 | [0.000000000] | nominal |
| as written | skew_normal | rise | -169.674 | -169.674 | 169.674 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -366.566 | -366.566 | 366.566 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -169.674 | -169.674 | 169.674 | none | nominal |
| sigma-only | scalar | fall | -366.566 | -366.566 | 366.566 | none | nominal |
| sigma-only | normal | rise | -169.674 | -169.674 | 169.674 | [0.000000000] | nominal |
| sigma-only | normal | fall | -366.566 | -366.566 | 366.566 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -169.674 | -169.674 | 169.674 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -366.566 | -366.566 | 366.566 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__dlclkp_2 CLK to GCLK (combinational)

Point: input transition 0.650743 ns, load 0.102071 pF. Side pins held: GATE = 1. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 634.701 | nominal |
| as written | scalar | delay | late | fall | 585.825 | nominal |
| as written | scalar | delay | early | rise | 634.701 | nominal |
| as written | scalar | delay | early | fall | 585.825 | nominal |
| as written | scalar | slew | late | rise | 551.272 | nominal |
| as written | scalar | slew | late | fall | 231.955 | nominal |
| as written | scalar | slew | early | rise | 551.272 | nominal |
| as written | scalar | slew | early | fall | 231.955 | nominal |
| as written | normal | delay | late | rise | 736.956 | nominal_std_dev |
| as written | normal | delay | late | fall | 620.537 | nominal_std_dev |
| as written | normal | delay | early | rise | 532.446 | nominal_std_dev |
| as written | normal | delay | early | fall | 551.112 | nominal_std_dev |
| as written | normal | slew | late | rise | 578.686 | nominal_std_dev |
| as written | normal | slew | late | fall | 252.208 | nominal_std_dev |
| as written | normal | slew | early | rise | 523.858 | nominal_std_dev |
| as written | normal | slew | early | fall | 211.702 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 740.870 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 618.194 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 532.388 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 554.789 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 580.255 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 254.213 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 522.559 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 209.815 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 634.701 | nominal |
| sigma-only | scalar | delay | late | fall | 585.825 | nominal |
| sigma-only | scalar | delay | early | rise | 634.701 | nominal |
| sigma-only | scalar | delay | early | fall | 585.825 | nominal |
| sigma-only | scalar | slew | late | rise | 551.272 | nominal |
| sigma-only | scalar | slew | late | fall | 231.955 | nominal |
| sigma-only | scalar | slew | early | rise | 551.272 | nominal |
| sigma-only | scalar | slew | early | fall | 231.955 | nominal |
| sigma-only | normal | delay | late | rise | 740.871 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 618.218 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 536.358 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 548.754 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 580.261 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 254.224 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 525.421 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 213.688 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 634.701 | nominal |
| sigma-only | skew_normal | delay | late | fall | 585.825 | nominal |
| sigma-only | skew_normal | delay | early | rise | 634.701 | nominal |
| sigma-only | skew_normal | delay | early | fall | 585.825 | nominal |
| sigma-only | skew_normal | slew | late | rise | 551.272 | nominal |
| sigma-only | skew_normal | slew | late | fall | 231.955 | nominal |
| sigma-only | skew_normal | slew | early | rise | 551.272 | nominal |
| sigma-only | skew_normal | slew | early | fall | 231.955 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__dlxtp_1 GATE to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0612504 pF. Side pins held: none. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 858.569 | nominal |
| as written | scalar | delay | late | fall | 588.932 | nominal |
| as written | scalar | delay | early | rise | 858.569 | nominal |
| as written | scalar | delay | early | fall | 588.932 | nominal |
| as written | scalar | slew | late | rise | 657.795 | nominal |
| as written | scalar | slew | late | fall | 266.622 | nominal |
| as written | scalar | slew | early | rise | 657.795 | nominal |
| as written | scalar | slew | early | fall | 266.622 | nominal |
| as written | normal | delay | late | rise | 971.900 | nominal_std_dev |
| as written | normal | delay | late | fall | 697.739 | nominal_std_dev |
| as written | normal | delay | early | rise | 745.238 | nominal_std_dev |
| as written | normal | delay | early | fall | 480.125 | nominal_std_dev |
| as written | normal | slew | late | rise | 699.987 | nominal_std_dev |
| as written | normal | slew | late | fall | 299.400 | nominal_std_dev |
| as written | normal | slew | early | rise | 615.603 | nominal_std_dev |
| as written | normal | slew | early | fall | 233.844 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 972.592 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 698.803 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 744.936 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 478.814 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 701.241 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 305.716 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 614.897 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 228.556 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 858.569 | nominal |
| sigma-only | scalar | delay | late | fall | 588.932 | nominal |
| sigma-only | scalar | delay | early | rise | 858.569 | nominal |
| sigma-only | scalar | delay | early | fall | 588.932 | nominal |
| sigma-only | scalar | slew | late | rise | 657.795 | nominal |
| sigma-only | scalar | slew | late | fall | 266.622 | nominal |
| sigma-only | scalar | slew | early | rise | 657.795 | nominal |
| sigma-only | scalar | slew | early | fall | 266.622 | nominal |
| sigma-only | normal | delay | late | rise | 972.590 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 698.804 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 745.928 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 481.190 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 701.241 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 305.760 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 616.857 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 240.054 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 858.569 | nominal |
| sigma-only | skew_normal | delay | late | fall | 588.932 | nominal |
| sigma-only | skew_normal | delay | early | rise | 858.569 | nominal |
| sigma-only | skew_normal | delay | early | fall | 588.932 | nominal |
| sigma-only | skew_normal | slew | late | rise | 657.795 | nominal |
| sigma-only | skew_normal | slew | late | fall | 266.622 | nominal |
| sigma-only | skew_normal | slew | early | rise | 657.795 | nominal |
| sigma-only | skew_normal | slew | early | fall | 266.622 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__edfxtp_1 DE setup to CLK (setup_rising)

Point: CLK transition 0.255 ns, DE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 378.003 | 1621.997 | 1621.997 | none | nominal |
| as written | scalar | fall | 509.549 | 1490.451 | 1490.451 | none | nominal |
| as written | normal | rise | 378.003 | 1621.997 | 1621.997 | [0.000000000] | nominal |
| as written | normal | fall | 509.549 | 1490.451 | 1490.451 | [0.000000000] | nominal |
| as written | skew_normal | rise | 378.003 | 1621.997 | 1621.997 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 509.549 | 1490.451 | 1490.451 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 378.003 | 1621.997 | 1621.997 | none | nominal |
| sigma-only | scalar | fall | 509.549 | 1490.451 | 1490.451 | none | nominal |
| sigma-only | normal | rise | 378.003 | 1621.997 | 1621.997 | [0.000000000] | nominal |
| sigma-only | normal | fall | 509.549 | 1490.451 | 1490.451 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 378.003 | 1621.997 | 1621.997 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 509.549 | 1490.451 | 1490.451 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__edfxtp_1 DE hold to CLK (hold_rising)

Point: CLK transition 0.255 ns, DE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -259.104 | -259.104 | 259.104 | none | nominal |
| as written | scalar | fall | -430.325 | -430.325 | 430.325 | none | nominal |
| as written | normal | rise | -259.104 | -259.104 | 259.104 | [0.000000000] | nominal |
| as written | normal | fall | -430.325 | -430.325 | 430.325 | [0.000000000] | nominal |
| as written | skew_normal | rise | -259.104 | -259.104 | 259.104 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -430.325 | -430.325 | 430.325 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -259.104 | -259.104 | 259.104 | none | nominal |
| sigma-only | scalar | fall | -430.325 | -430.325 | 430.325 | none | nominal |
| sigma-only | normal | rise | -259.104 | -259.104 | 259.104 | [0.000000000] | nominal |
| sigma-only | normal | fall | -430.325 | -430.325 | 430.325 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -259.104 | -259.104 | 259.104 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -430.325 | -430.325 | 430.325 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__edfxtp_1 CLK to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0647307 pF. Side pins held: none. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 947.923 | nominal |
| as written | scalar | delay | late | fall | 812.097 | nominal |
| as written | scalar | delay | early | rise | 947.923 | nominal |
| as written | scalar | delay | early | fall | 812.097 | nominal |
| as written | scalar | slew | late | rise | 696.650 | nominal |
| as written | scalar | slew | late | fall | 324.893 | nominal |
| as written | scalar | slew | early | rise | 696.650 | nominal |
| as written | scalar | slew | early | fall | 324.893 | nominal |
| as written | normal | delay | late | rise | 1063.363 | nominal_std_dev |
| as written | normal | delay | late | fall | 936.324 | nominal_std_dev |
| as written | normal | delay | early | rise | 832.483 | nominal_std_dev |
| as written | normal | delay | early | fall | 687.870 | nominal_std_dev |
| as written | normal | slew | late | rise | 745.931 | nominal_std_dev |
| as written | normal | slew | late | fall | 356.597 | nominal_std_dev |
| as written | normal | slew | early | rise | 647.369 | nominal_std_dev |
| as written | normal | slew | early | fall | 293.189 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 1060.774 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 940.330 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 827.160 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 670.740 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 750.131 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 363.475 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 643.331 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 285.625 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 947.923 | nominal |
| sigma-only | scalar | delay | late | fall | 812.097 | nominal |
| sigma-only | scalar | delay | early | rise | 947.923 | nominal |
| sigma-only | scalar | delay | early | fall | 812.097 | nominal |
| sigma-only | scalar | slew | late | rise | 696.650 | nominal |
| sigma-only | scalar | slew | late | fall | 324.893 | nominal |
| sigma-only | scalar | slew | early | rise | 696.650 | nominal |
| sigma-only | scalar | slew | early | fall | 324.893 | nominal |
| sigma-only | normal | delay | late | rise | 1060.774 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 940.380 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 829.894 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 691.800 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 750.152 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 363.533 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 651.539 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 299.879 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 947.923 | nominal |
| sigma-only | skew_normal | delay | late | fall | 812.097 | nominal |
| sigma-only | skew_normal | delay | early | rise | 947.923 | nominal |
| sigma-only | skew_normal | delay | early | fall | 812.097 | nominal |
| sigma-only | skew_normal | slew | late | rise | 696.650 | nominal |
| sigma-only | skew_normal | slew | late | fall | 324.893 | nominal |
| sigma-only | skew_normal | slew | early | rise | 696.650 | nominal |
| sigma-only | skew_normal | slew | early | fall | 324.893 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 D setup to CLK (setup_rising)

Point: CLK transition 0.255 ns, D transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 282.079 | 1717.921 | 1717.921 | none | nominal |
| as written | scalar | fall | 515.328 | 1484.672 | 1484.672 | none | nominal |
| as written | normal | rise | 282.079 | 1717.921 | 1717.921 | [0.000000000] | nominal |
| as written | normal | fall | 515.328 | 1484.672 | 1484.672 | [0.000000000] | nominal |
| as written | skew_normal | rise | 282.079 | 1717.921 | 1717.921 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 515.328 | 1484.672 | 1484.672 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 282.079 | 1717.921 | 1717.921 | none | nominal |
| sigma-only | scalar | fall | 515.328 | 1484.672 | 1484.672 | none | nominal |
| sigma-only | normal | rise | 282.079 | 1717.921 | 1717.921 | [0.000000000] | nominal |
| sigma-only | normal | fall | 515.328 | 1484.672 | 1484.672 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 282.079 | 1717.921 | 1717.921 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 515.328 | 1484.672 | 1484.672 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 D hold to CLK (hold_rising)

Point: CLK transition 0.255 ns, D transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -217.385 | -217.385 | 217.385 | none | nominal |
| as written | scalar | fall | -367.376 | -367.376 | 367.376 | none | nominal |
| as written | normal | rise | -217.385 | -217.385 | 217.385 | [0.000000000] | nominal |
| as written | normal | fall | -367.376 | -367.376 | 367.376 | [0.000000000] | nominal |
| as written | skew_normal | rise | -217.385 | -217.385 | 217.385 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -367.376 | -367.376 | 367.376 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -217.385 | -217.385 | 217.385 | none | nominal |
| sigma-only | scalar | fall | -367.376 | -367.376 | 367.376 | none | nominal |
| sigma-only | normal | rise | -217.385 | -217.385 | 217.385 | [0.000000000] | nominal |
| sigma-only | normal | fall | -367.376 | -367.376 | 367.376 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -217.385 | -217.385 | 217.385 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -367.376 | -367.376 | 367.376 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 CLK to Q (rising_edge)

Point: input transition 0.650743 ns, load 0.0621241 pF. Side pins held: none. Related pin launched by a clock.

Where each group was used, with the formulas that give its own delay or slew both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| cell_rise |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| cell_fall |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| rise_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| fall_transition |  | nominal | nominal_std_dev | skew_symmetric | not perturbed | not perturbed | not perturbed |
| ocv_sigma_cell_rise | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_rise |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_rise |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_cell_fall | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_cell_fall | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_cell_fall |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_cell_fall |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_rise_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_rise_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_rise_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_rise_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_sigma_fall_transition | early | no | no | no | no | nominal_sigma | no |
| ocv_sigma_fall_transition | late | no | no | no | no | nominal_sigma | no |
| ocv_std_dev_fall_transition |  | no | nominal_std_dev | skew_symmetric | absent | absent | absent |
| ocv_mean_shift_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |
| ocv_skewness_fall_transition |  | no | no | skew_symmetric | absent | absent | absent |

Delays and output slews that OpenSTA reported on each copy, in ps, and the formulas that give them within 1 fs:

| copy | mode | quantity | side | edge | reported | formulas that give it |
|---|---|---|---|---|---|---|
| as written | scalar | delay | late | rise | 880.775 | nominal |
| as written | scalar | delay | late | fall | 645.157 | nominal |
| as written | scalar | delay | early | rise | 880.775 | nominal |
| as written | scalar | delay | early | fall | 645.157 | nominal |
| as written | scalar | slew | late | rise | 667.071 | nominal |
| as written | scalar | slew | late | fall | 270.481 | nominal |
| as written | scalar | slew | early | rise | 667.071 | nominal |
| as written | scalar | slew | early | fall | 270.481 | nominal |
| as written | normal | delay | late | rise | 993.740 | nominal_std_dev |
| as written | normal | delay | late | fall | 758.809 | nominal_std_dev |
| as written | normal | delay | early | rise | 767.810 | nominal_std_dev |
| as written | normal | delay | early | fall | 531.505 | nominal_std_dev |
| as written | normal | slew | late | rise | 715.149 | nominal_std_dev |
| as written | normal | slew | late | fall | 304.543 | nominal_std_dev |
| as written | normal | slew | early | rise | 618.993 | nominal_std_dev |
| as written | normal | slew | early | fall | 236.419 | nominal_std_dev |
| as written | skew_normal | delay | late | rise | 984.353 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | late | fall | 756.086 | nominal_sigma skew_symmetric skew_cornish_fisher |
| as written | skew_normal | delay | early | rise | 775.001 | skew_symmetric |
| as written | skew_normal | delay | early | fall | 526.962 | skew_symmetric |
| as written | skew_normal | slew | late | rise | 714.370 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | late | fall | 307.148 | skew_symmetric skew_cornish_fisher |
| as written | skew_normal | slew | early | rise | 623.464 | skew_symmetric |
| as written | skew_normal | slew | early | fall | 233.427 | skew_symmetric |
| sigma-only | scalar | delay | late | rise | 880.775 | nominal |
| sigma-only | scalar | delay | late | fall | 645.157 | nominal |
| sigma-only | scalar | delay | early | rise | 880.775 | nominal |
| sigma-only | scalar | delay | early | fall | 645.157 | nominal |
| sigma-only | scalar | slew | late | rise | 667.071 | nominal |
| sigma-only | scalar | slew | late | fall | 270.481 | nominal |
| sigma-only | scalar | slew | early | rise | 667.071 | nominal |
| sigma-only | scalar | slew | early | fall | 270.481 | nominal |
| sigma-only | normal | delay | late | rise | 984.404 | nominal_sigma |
| sigma-only | normal | delay | late | fall | 756.085 | nominal_sigma |
| sigma-only | normal | delay | early | rise | 758.390 | nominal_sigma |
| sigma-only | normal | delay | early | fall | 528.781 | nominal_sigma |
| sigma-only | normal | slew | late | rise | 714.381 | nominal_sigma |
| sigma-only | normal | slew | late | fall | 307.159 | nominal_sigma |
| sigma-only | normal | slew | early | rise | 618.204 | nominal_sigma |
| sigma-only | normal | slew | early | fall | 239.008 | nominal_sigma |
| sigma-only | skew_normal | delay | late | rise | 880.775 | nominal |
| sigma-only | skew_normal | delay | late | fall | 645.157 | nominal |
| sigma-only | skew_normal | delay | early | rise | 880.775 | nominal |
| sigma-only | skew_normal | delay | early | fall | 645.157 | nominal |
| sigma-only | skew_normal | slew | late | rise | 667.071 | nominal |
| sigma-only | skew_normal | slew | late | fall | 270.481 | nominal |
| sigma-only | skew_normal | slew | early | rise | 667.071 | nominal |
| sigma-only | skew_normal | slew | early | fall | 270.481 | nominal |

| copy | mode | formulas that give every delay and slew above that has LVF groups |
|---|---|---|
| as written | scalar | nominal |
| as written | normal | nominal_std_dev |
| as written | skew_normal | skew_symmetric |
| sigma-only | scalar | nominal |
| sigma-only | normal | nominal_sigma |
| sigma-only | skew_normal | nominal |

Removing one group moved these results. The formulas are those that give the group's own delay or slew from the remaining groups:

| copy | removed group | sigma type | mode | late | early |
|---|---|---|---|---|---|
| as written | ocv_std_dev_cell_rise |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_rise |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_rise |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_rise |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_cell_fall |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_cell_fall |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_cell_fall |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_cell_fall |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_rise_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_rise_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_rise_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_rise_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| as written | ocv_std_dev_fall_transition |  | normal | nominal_sigma | nominal_sigma |
| as written | ocv_std_dev_fall_transition |  | skew_normal | shift | shift |
| as written | ocv_mean_shift_fall_transition |  | skew_normal | skew_symmetric skew_cornish_fisher | skew_symmetric |
| as written | ocv_skewness_fall_transition |  | skew_normal | shift_std_dev skew_symmetric skew_cornish_fisher | shift_std_dev skew_symmetric skew_cornish_fisher |
| sigma-only | ocv_sigma_cell_rise | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_rise | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_cell_fall | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_cell_fall | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_rise_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_rise_transition | late | normal | nominal | nominal_sigma |
| sigma-only | ocv_sigma_fall_transition | early | normal | nominal_sigma | nominal |
| sigma-only | ocv_sigma_fall_transition | late | normal | nominal | nominal_sigma |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 SCD setup to CLK (setup_rising)

Point: CLK transition 0.255 ns, SCD transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 307.926 | 1692.074 | 1692.074 | none | nominal |
| as written | scalar | fall | 555.055 | 1444.944 | 1444.944 | none | nominal |
| as written | normal | rise | 307.926 | 1692.074 | 1692.074 | [0.000000000] | nominal |
| as written | normal | fall | 555.055 | 1444.944 | 1444.944 | [0.000000000] | nominal |
| as written | skew_normal | rise | 307.926 | 1692.074 | 1692.074 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 555.055 | 1444.944 | 1444.944 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 307.926 | 1692.074 | 1692.074 | none | nominal |
| sigma-only | scalar | fall | 555.055 | 1444.944 | 1444.944 | none | nominal |
| sigma-only | normal | rise | 307.926 | 1692.074 | 1692.074 | [0.000000000] | nominal |
| sigma-only | normal | fall | 555.055 | 1444.944 | 1444.944 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 307.926 | 1692.074 | 1692.074 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 555.055 | 1444.944 | 1444.944 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 SCD hold to CLK (hold_rising)

Point: CLK transition 0.255 ns, SCD transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -238.528 | -238.528 | 238.528 | none | nominal |
| as written | scalar | fall | -389.497 | -389.497 | 389.497 | none | nominal |
| as written | normal | rise | -238.528 | -238.528 | 238.528 | [0.000000000] | nominal |
| as written | normal | fall | -389.497 | -389.497 | 389.497 | [0.000000000] | nominal |
| as written | skew_normal | rise | -238.528 | -238.528 | 238.528 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -389.497 | -389.497 | 389.497 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -238.528 | -238.528 | 238.528 | none | nominal |
| sigma-only | scalar | fall | -389.497 | -389.497 | 389.497 | none | nominal |
| sigma-only | normal | rise | -238.528 | -238.528 | 238.528 | [0.000000000] | nominal |
| sigma-only | normal | fall | -389.497 | -389.497 | 389.497 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -238.528 | -238.528 | 238.528 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -389.497 | -389.497 | 389.497 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 SCE setup to CLK (setup_rising)

Point: CLK transition 0.255 ns, SCE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own setup time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Setup times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the setup time within 1 fs:

| copy | mode | edge | setup time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | 337.488 | 1662.512 | 1662.512 | none | nominal |
| as written | scalar | fall | 492.022 | 1507.978 | 1507.978 | none | nominal |
| as written | normal | rise | 337.488 | 1662.512 | 1662.512 | [0.000000000] | nominal |
| as written | normal | fall | 492.022 | 1507.978 | 1507.978 | [0.000000000] | nominal |
| as written | skew_normal | rise | 337.488 | 1662.512 | 1662.512 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | 492.022 | 1507.978 | 1507.978 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | 337.488 | 1662.512 | 1662.512 | none | nominal |
| sigma-only | scalar | fall | 492.022 | 1507.978 | 1507.978 | none | nominal |
| sigma-only | normal | rise | 337.488 | 1662.512 | 1662.512 | [0.000000000] | nominal |
| sigma-only | normal | fall | 492.022 | 1507.978 | 1507.978 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | 337.488 | 1662.512 | 1662.512 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | 492.022 | 1507.978 | 1507.978 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every setup time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## sky130_fd_sc_hd__sdfxtp_1 SCE hold to CLK (hold_rising)

Point: CLK transition 0.255 ns, SCE transition 1 ns. Side pins held: none.

Where each group was used, with the formulas that give its own hold time both as timed and with the group doubled. A group marked used moved a result that no formula gives. Absent means that the copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.

| group | sigma type | as written scalar | as written normal | as written skew_normal | sigma-only scalar | sigma-only normal | sigma-only skew_normal |
|---|---|---|---|---|---|---|---|
| rise_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |
| fall_constraint |  | nominal | nominal | nominal | not perturbed | not perturbed | not perturbed |

Hold times, required times and slacks that OpenSTA reported on each copy, in ps, with the figures that it printed in brackets after the required time, and the formulas that give the hold time within 1 fs:

| copy | mode | edge | hold time | required | slack | in brackets after the required time | formulas that give it |
|---|---|---|---|---|---|---|---|
| as written | scalar | rise | -203.755 | -203.755 | 203.755 | none | nominal |
| as written | scalar | fall | -342.823 | -342.823 | 342.823 | none | nominal |
| as written | normal | rise | -203.755 | -203.755 | 203.755 | [0.000000000] | nominal |
| as written | normal | fall | -342.823 | -342.823 | 342.823 | [0.000000000] | nominal |
| as written | skew_normal | rise | -203.755 | -203.755 | 203.755 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| as written | skew_normal | fall | -342.823 | -342.823 | 342.823 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | scalar | rise | -203.755 | -203.755 | 203.755 | none | nominal |
| sigma-only | scalar | fall | -342.823 | -342.823 | 342.823 | none | nominal |
| sigma-only | normal | rise | -203.755 | -203.755 | 203.755 | [0.000000000] | nominal |
| sigma-only | normal | fall | -342.823 | -342.823 | 342.823 | [0.000000000] | nominal |
| sigma-only | skew_normal | rise | -203.755 | -203.755 | 203.755 | [0.000000000, 0.000000000, 0.000000000] | nominal |
| sigma-only | skew_normal | fall | -342.823 | -342.823 | 342.823 | [0.000000000, 0.000000000, 0.000000000] | nominal |

| copy | mode | formulas that give every hold time above that has LVF groups |
|---|---|---|
| as written | scalar | no LVF group |
| as written | normal | no LVF group |
| as written | skew_normal | no LVF group |
| sigma-only | scalar | no LVF group |
| sigma-only | normal | no LVF group |
| sigma-only | skew_normal | no LVF group |

| copy | OpenSTA warnings in its runs |
|---|---|
| as written | none |
| sigma-only | none |

## Formulas

q is the quantile, the sign is + for late and - for early. A setup or hold time takes the + sign on both sides, with the late sigma for setup and the early sigma for hold.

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

## Groups used in no copy and no mode

| cell | arc | group | sigma type | why |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_mean_shift_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_mean_shift_rise_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_sigma_fall_constraint | early | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_sigma_fall_constraint | late | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_sigma_rise_constraint | early | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_sigma_rise_constraint | late | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_skewness_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_skewness_rise_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_std_dev_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | ocv_std_dev_rise_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_mean_shift_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_mean_shift_rise_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_sigma_fall_constraint | early | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_sigma_fall_constraint | late | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_sigma_rise_constraint | early | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_sigma_rise_constraint | late | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_skewness_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_skewness_rise_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_std_dev_fall_constraint |  | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | ocv_std_dev_rise_constraint |  | moved nothing |

Only the one point above was timed for each arc and check.
