# Settle time of the setup and hold decks, tt

MISS: doubling the settle time from 1.5 ns to 3 ns moves a nominal setup or hold search by at most 2 lattice steps (1 ps), against a limit of one step (0.5 ps). The largest move is sky130_fd_sc_hd__sdfxtp_1/SCD scd_hold_fall_g11_d0_qinv, -232.50 ps to -233.50 ps.

Written by `make settlebench` (src/jetskew/runs/bench.py, settle_study). It runs the nominal decks of every constrained pin, every polarity, stored value and history, on the grid, the added LVF points and the unseen points, once with the decks' settle time (SIDE_SETUP in src/jetskew/decks/constraint.py) and once with twice it. The settle time runs from the end of the side pins' and the old level's move to the start of both edges. A search returns the least passing value on the 0.5 ps lattice, so a move is a whole number of steps. Core-seconds: 1.5 ns 6,081, 3 ns 7,356.

| pin | searches | moved by one step | moved by more | largest move | at | ps, short | ps, long |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_4/D | 160 | 11 | 0 | +0.5 | d_setup_fall_g01_qold | 331.00 | 331.50 |
| sky130_fd_sc_hd__sdfxtp_1/D | 320 | 9 | 0 | +0.5 | d_setup_rise_g01_scd0_qold | 271.00 | 271.50 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | 320 | 95 | 18 | -1 | scd_hold_fall_g11_d0_qinv | -232.50 | -233.50 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | 320 | 43 | 5 | -1 | sce_hold_fall_g01_d0scd1_qinv | -266.00 | -267.00 |
| sky130_fd_sc_hd__edfxtp_1/DE | 104 | 43 | 0 | +0.5 | de_setup_rise_g00_d0 | 348.50 | 349.00 |
| sky130_fd_sc_hd__dlclkp_2/GATE | 104 | 5 | 0 | +0.5 | gate_setup_rise_g00_moved | 146.50 | 147.00 |

Searches that move by more than one step:

| pin | search | ps, short | ps, long | steps |
|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_g11_d0_qinv | -232.50 | -233.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_g10_d0_qinv | 112.50 | 113.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_g21_d0_qinv | 232.50 | 233.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_g21_d0_qinv | -187.50 | -188.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_g22_d0_qinv | -469.00 | -470.00 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_a12_d0_qinv | 353.50 | 354.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_a11_d0_qinv | 216.50 | 217.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_a10_d0_qinv | 174.50 | 175.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_a10_d0_qinv | -99.50 | -100.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_a21_d0_qinv | 154.50 | 155.50 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_a21_d0_qinv | -98.50 | -99.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_a31_d0_qinv | -52.50 | -53.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_u0_d0_qinv | -382.00 | -383.00 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_u2_d0_qinv | 380.00 | 381.00 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_u2_d0_qinv | -322.00 | -323.00 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_setup_fall_u3_d0_qinv | 211.00 | 212.00 | +2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_g02_d1_qinv | -561.00 | -562.00 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCD | scd_hold_fall_u0_d1_qinv | -406.50 | -407.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | sce_hold_fall_g01_d0scd1_qinv | -266.00 | -267.00 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | sce_hold_fall_g02_d0scd1_qinv | -484.50 | -485.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | sce_hold_fall_a01_d0scd1_qinv | -140.50 | -141.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | sce_hold_fall_u0_d0scd1_qinv | -344.50 | -345.50 | -2 |
| sky130_fd_sc_hd__sdfxtp_1/SCE | sce_hold_fall_u3_d0scd1_qinv | -103.00 | -104.00 | -2 |
