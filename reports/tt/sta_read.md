# OpenSTA read of the written Liberty groups

`python3 -m jetskew.checks.staread --lib build/lib/tt/merged/jetskew__tt.lib --corner tt` timed 6 delay arcs and 12 setup and hold checks of 6 cells in OpenSTA 3.1.0 at a quantile of 3. The tables of each arc are in `build/sta_read/tt/<cell>.<arc>.md`, next to its CSV files.

## Copy by mode

Each entry names the formulas (listed under Formulas) that give, within 1 fs, all the delays, slews and setup or hold times with LVF groups on the arcs of its row. Arcs without LVF groups are judged on all their figures.

| arcs | copy | scalar | normal | skew_normal |
|---|---|---|---|---|
| 6 delay arcs with LVF groups | as written | nominal | nominal ± q std dev | nominal + mean shift ± std dev (q + (q² - 1) G1 / 6) |
| 6 delay arcs with LVF groups | sigma-only | nominal | nominal ± q sigma of the side | nominal |
| 8 checks with LVF groups | as written | nominal | nominal | nominal |
| 8 checks with LVF groups | sigma-only | nominal | nominal | nominal |
| 8 checks with LVF groups | as written, OpenSTA's spelling | nominal | nominal ± q std dev | nominal + mean shift ± std dev (q + (q² - 1) G1 / 6) or nominal + mean shift + std dev (±q + (q² - 1) G1 / 6) |
| 8 checks with LVF groups | sigma-only, OpenSTA's spelling | nominal | nominal ± q sigma of the side | nominal |
| 4 checks without LVF groups | as written | nominal | nominal | nominal |
| 4 checks without LVF groups | sigma-only | nominal | nominal | nominal |

The copies with OpenSTA's spelling are controls, timed with the `ocv_*_constraint` groups renamed to `ocv_*_constraiint`. They decide no group.

## Groups used in no copy and no mode

The study fails unless each of these groups stands in `signoff/pending` as `scope:json:<group>`, and no other group does.

| cell | group | sigma type | arcs | why |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_4 | ocv_mean_shift_fall_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_mean_shift_fall_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_mean_shift_rise_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_mean_shift_rise_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | early | clk_d_setup | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | early | clk_d_hold | moved nothing, read when renamed to `ocv_sigma_fall_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | late | clk_d_hold | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | late | clk_d_setup | moved nothing, read when renamed to `ocv_sigma_fall_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_rise_constraint | early | clk_d_setup | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_rise_constraint | early | clk_d_hold | moved nothing, read when renamed to `ocv_sigma_rise_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_rise_constraint | late | clk_d_hold | moved nothing |
| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_rise_constraint | late | clk_d_setup | moved nothing, read when renamed to `ocv_sigma_rise_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_skewness_fall_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_skewness_fall_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_skewness_rise_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_skewness_rise_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_std_dev_fall_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_std_dev_fall_constraiint` (as written normal and skew_normal) |
| sky130_fd_sc_hd__dfxtp_4 | ocv_std_dev_rise_constraint |  | clk_d_hold, clk_d_setup | moved nothing, read when renamed to `ocv_std_dev_rise_constraiint` (as written normal and skew_normal) |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_mean_shift_fall_constraint |  | clk_d_hold, clk_d_setup, clk_scd_hold, clk_scd_setup, clk_sce_hold, clk_sce_setup | moved nothing, read when renamed to `ocv_mean_shift_fall_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_sigma_fall_constraint | early | clk_d_setup, clk_scd_setup, clk_sce_setup | moved nothing |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_sigma_fall_constraint | early | clk_d_hold, clk_scd_hold, clk_sce_hold | moved nothing, read when renamed to `ocv_sigma_fall_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_sigma_fall_constraint | late | clk_d_hold, clk_scd_hold, clk_sce_hold | moved nothing |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_sigma_fall_constraint | late | clk_d_setup, clk_scd_setup, clk_sce_setup | moved nothing, read when renamed to `ocv_sigma_fall_constraiint` (sigma-only normal) |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_skewness_fall_constraint |  | clk_d_hold, clk_d_setup, clk_scd_hold, clk_scd_setup, clk_sce_hold, clk_sce_setup | moved nothing, read when renamed to `ocv_skewness_fall_constraiint` (as written skew_normal) |
| sky130_fd_sc_hd__sdfxtp_1 | ocv_std_dev_fall_constraint |  | clk_d_hold, clk_d_setup, clk_scd_hold, clk_scd_setup, clk_sce_hold, clk_sce_setup | moved nothing, read when renamed to `ocv_std_dev_fall_constraiint` (as written normal and skew_normal) |

## Arcs

Each arc was timed at one point, given as the input transition and load of a delay arc or the related and constrained pin transitions of a check.

| cell | arc | timing type | point | side pins held | verdict |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | clk_q | rising_edge | 0.650743 ns, 0.0658824 pF | RESET_B = 1 | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_setup | setup_rising | CLK 0.0662372 ns, D 1 ns | none | 2 of 12 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dfxtp_4 | clk_d_hold | hold_rising | CLK 0.0662372 ns, D 1 ns | none | 2 of 12 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dfxtp_4 | clk_q | rising_edge | 0.122474 ns, 0.0165315 pF | none | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dlclkp_2 | clk_gate_setup | setup_rising | CLK 0.255 ns, GATE 1 ns | none | 2 of 2 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dlclkp_2 | clk_gate_hold | hold_rising | CLK 0.255 ns, GATE 1 ns | none | 2 of 2 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dlclkp_2 | clk_gclk | combinational | 0.650743 ns, 0.102071 pF | GATE = 1 | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__dlxtp_1 | gate_q | rising_edge | 0.650743 ns, 0.0612504 pF | none | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__edfxtp_1 | clk_de_setup | setup_rising | CLK 0.255 ns, DE 1 ns | none | 2 of 2 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__edfxtp_1 | clk_de_hold | hold_rising | CLK 0.255 ns, DE 1 ns | none | 2 of 2 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__edfxtp_1 | clk_q | rising_edge | 0.650743 ns, 0.0647307 pF | none | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_d_setup | setup_rising | CLK 0.0662372 ns, D 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_d_hold | hold_rising | CLK 0.0662372 ns, D 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_q | rising_edge | 0.650743 ns, 0.0621241 pF | none | 24 of 24 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_scd_setup | setup_rising | CLK 0.0662372 ns, SCD 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_scd_hold | hold_rising | CLK 0.0662372 ns, SCD 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_sce_setup | setup_rising | CLK 0.0662372 ns, SCE 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |
| sky130_fd_sc_hd__sdfxtp_1 | clk_sce_hold | hold_rising | CLK 0.0662372 ns, SCE 1 ns | none | 2 of 7 groups used, readings as in copy by mode, no warning |

## Formulas

q is the quantile, and the sign is + for late and - for early. A setup or hold time takes the + sign on both sides, with the late sigma for setup and the early sigma for hold.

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

## Method

Each arc was timed alone, one `sta` process per mode, on one instance of the cell with the related pin driven from a port by a clock or an input delay and the output on a port with a load. Two copies of the cell's library were timed, both written back by liberty-parser. The copy as written holds every group that jetskew writes. The sigma-only copy leaves out every `ocv_std_dev_*`, `ocv_mean_shift_*` and `ocv_skewness_*` group, so that an arc keeps only its NLDM tables and its early and late `ocv_sigma_*` tables. In the copy as written each table group was doubled and each LVF group removed in turn, and the arc was timed again. The sigma-only copy had the same done to its `ocv_sigma_*` groups. A group counts as used in a copy and mode when either change moved a delay, slew or arrival moment that OpenSTA reports for the output by more than 0.002 fs. A group that OpenSTA warns about, by name or with a warning that goes away when the group is removed, counts as unused. The study stops on a table that is zero at the point, because neither change could show its use there.

Each setup and hold check was timed the same way, with the related pin on a clock port, the constrained pin driven from a port with an input delay of 0 on that clock, and the outputs left open. Unless a point is given, it lies halfway between grid points, so that a table written as zero at a grid point still moves when doubled. A setup check is the max path and a hold check the min path to the constrained pin. A group counts as used when a change moved a setup or hold time, a required time, a slack or a figure that `report_required -report_variance` prints for the required time. Where a check holds `ocv_*_constraint` groups, both copies were also timed unperturbed with those groups renamed to `ocv_*_constraiint`, the spelling that the OpenSTA binary looks up. These controls show whether the design would see a constraint LVF group that OpenSTA reads, and they decide no group.
