# Runs at tt

This record is kept by hand, and no make target writes it. It holds the run-by-run detail that the README no longer carries: which command ran which set, on how many workers, when and for how long, and the probes and comparisons that led to the present design. Every entry below was moved from the README as it stood at commit 2b934ce, with its figures unchanged. Where the README gave no command or date, the entry names the commit that first recorded it.

## Clock to output reference sets

The reference samples of the six cells were run on this machine by the steps of `make library` (`run_nominal` and `run_samples`, then in `src/jetskew/cli.py` and now in `src/jetskew/runs/sets.py`), seeds 1 to 200 for every cell, 0 failed. dfxtp_4, dfrtp_1, edfxtp_1 and dlclkp_2 were run with 2 workers, one cell after another. sdfxtp_1 was run again on the 4 by 4 slice and dlxtp_1 again with the longer GATE low phase, each with `make library CELLS=... WORKERS=6`.

| run | result | command and date |
|---|---|---|
| dlxtp_1 reference set, 200 samples of 20 points | 10 min 47 s on 6 workers, 3640 core-seconds | `make library CELLS=sky130_fd_sc_hd__dlxtp_1 WORKERS=6`, 2026-12-22 |
| sdfxtp_1 reference set, 200 samples of 20 points in both select states | 22 min 1 s on 6 workers, 7385 core-seconds | `make library CELLS=sky130_fd_sc_hd__sdfxtp_1 WORKERS=6`, 2026-12-22 |
| sign-off | SIGNOFF PASS (lock, liberty, rebuilt, reference, logic, arcs, faults) on the merged library and on the six per-cell files | `make test`, 8 workers, 8 min 23 s, 2026-12-22 |

## LVF slice

The first slice was 3 by 3 (positions 0, 3 and 6 of both axes). On it three cells missed the LVF check between points: dlclkp_2 (fall delay late sigma +2.7 ps at u3), dfrtp_1 (rise delay std dev +3.9 ps at u3 and +2.0 ps at u0) and sdfxtp_1 (rise delay late sigma +6.01 ps at u3). These cells and the two run after them (edfxtp_1, dlxtp_1) take position 5 of both axes as well, and their reference sets were run on that slice. dfxtp_4 passes on 3 by 3. These misses were recorded on 2026-12-22 (commits 6bc247a and e97df40).

## Stimulus probes

| probe | result | recorded in |
|---|---|---|
| dlxtp_1 data lead | with D only 0.25 ns ahead of the GATE rise, GATE to Q rise came out 0.45 ps faster at g00 than with D 2.25 ns ahead, which is why the GATE low phase is 4 ns longer than the high phase | commit e97df40, 2026-12-22 |
| time step of the setup and hold transients | against a 1 ps step, the 2.5 ps step moved the values of dfxtp_4 D by at most 0.27 ps at five grid points, in a probe made before the 0.5 ns settling was added | commit d5a59fb, 2026-12-23 |

## Setup and hold

The first nominal tables used only the stored value that the old level stores (`qold`), and sign-off failed six hold tables of dfxtp_4 and sdfxtp_1, by 10 to 22 ps at the point it simulates (commit 5027af5). Both stored values are searched now (README, Setup and hold).

The first constraint LVF grid of dfxtp_4 D was the shipped 3 by 3. On it the first 32 samples missed the bound between points at u3 (0.07 ns on both pins) in all four tables, by up to 1.6 ps of setup rise early sigma, so both LVF axes take the shipped transition index 0.1224745 ns as well. On the 4 by 4 grid every figure passes at all four unseen points. The closest is hold rise late sigma at u2 (0.87 ns on both pins), +3.31 ps against a bound of 3.48 ps, and the largest std dev of the tables is 108.4 ps (setup rise at 1.5 ns on both pins), with mean shifts from -7.6 to +7.4 ps and skewness from -0.50 to +0.52 (`reports/tt/sky130_fd_sc_hd__dfxtp_4.constraints.md`, commit 0799bf2, 2026-12-23).

### sdfxtp_1 reference sets

| run | result | command and date |
|---|---|---|
| nominal searches of D, SCD and SCE at the points that 0.1224745 ns adds | 12 decks, 0 failed, 2 min 56 s on 8 workers | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/D sky130_fd_sc_hd__sdfxtp_1/SCD sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal --workers 8`, 2026-12-24 |
| D reference set, seeds 1 to 200 | 0 of 16,000 searches failed, 184.9 core-seconds per sample, 00:59 to 02:26. Seeds 1 to 28 ran on 7 workers, then the job was stopped at its batch boundary and resumed on 8 | the same with `--sets nominal reference`, first `--workers 7`, then `--workers 8`, 2026-12-24 |
| SCD reference set, seeds 1 to 200 | 0 of 16,000 searches failed, 182.2 core-seconds per sample, 02:26 to 03:47 on 8 workers | the same run, 2026-12-24 |
| SCE reference set, seeds 1 to 120 | 0 failed, 205.5 core-seconds per sample, 03:47 to 04:58 on 6 workers; the job was stopped there, with SCE's `reference = true` taken out of `config/constraints.toml` until the set was whole | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCE --workers 6`, 2026-12-24 |
| SCE reference set, seeds 121 to 200 | resumed from the rows of seeds 1 to 120 by seed and deck hash; of its first batch of 32 seeds (97 to 128) only the 8 without a row ran. 0 of 16,000 searches failed over the set, 8.36 transients per search, 228.0 core-seconds per sample for seeds 121 to 200, 05:38 to 06:48 on 8 workers beside the fit's training job (`python3 -m jetskew.cli training --workers 8` from 05:59) | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal reference --workers 8`, 2026-12-24 |

The LVF check between points of the D set was first read on its first 28 samples, where setup rise and hold rise missed at u2 by +5.0 and +5.5 ps against 2.0 ps. On the 200 samples they still miss there, by +4.35 ps of late sigma against 3.30 ps and +4.15 ps of early sigma against 3.20 ps, and SCD's rise tables miss at the same point. The setup spread of D is almost all in two devices: a linear fit of the g11 setup rise values in the 40 z values leaves 0.6 ps of 41.5 ps (R² 0.9998), with 27.4 ps per sigma on the delvto of x30 and x31 and opposite signs. The first 28 samples happened to draw little of that pair, 22.6 ps of predicted spread against 43.6 ps in the other 172.

### The first search

The first search started at the nominal value plus and minus 200 ps (0 plus and minus 200 ps in the nominal decks). While both ends agreed, the agreeing end moved outward by the bracket's width, at most five times. Inside the bracket it took a regula falsi step with the Illinois halving where the step lay in the middle half of the bracket and the end figures were within a factor of 10 of each other, and bisection otherwise. It stopped when the passing and failing ends were within 0.5 ps, at most 16 transients, and reported the passing end. Its body was written out once per case, so one dfxtp_4 D sample deck was 19,521 lines. These figures stood in the README's setup and hold budget up to commit 31ad1c8.

| run | result | command and date |
|---|---|---|
| dfxtp_4 D reference set, seeds 1 to 200 | 0 of 16,000 searches failed, 12.10 transients per search on average, 14 at the 99th percentile and 15 at most, 3.15 core-seconds per search with its reference transient, 252.3 per sample of 20 points, 50,460 core-seconds (14.0 core-hours), 1 h 50 min on 8 workers | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 --workers 8`, 2026-12-23 |
| nominal searches, six pins in every polarity | 940 in 36 decks, 12.64 transients on average and 16 at most, 3,750 core-seconds, 0 failed | `python3 -m jetskew.cli constraints --sets nominal --workers 8`, 2026-12-23 |

### The search on the lattice

Three things about the ngspice 45 control language shaped `templates/search.sp`, each found with a probe deck on 2026-12-23. A vector made by `let` belongs to the plot that is current, and every `tran` makes a new plot, so the search keeps its state in vectors of the const plot, which `destroy all` leaves alone. A `continue` inside a `while` that is nested in a `foreach` goes on with the next item of the `foreach`, so the loop has no `continue` and decides its next step with nested `if` blocks. `compose` reads a minus sign in its list as a subtraction (`compose a values 1 1 -1 -1` gave the two values 1 and -1), so the deck writes a negative number in parentheses.

Before the runs, single dfxtp_4 D samples were searched with the new deck by a probe script (not kept). Seed 1 with the std dev ratios took 7.35 transients per search and 159 core-seconds, seed 2 without them 8.68 transients and 189 core-seconds, and both agreed with the first search's values within 0.46 ps.

The nominal searches of the six pins were run again with the new decks (`python3 -m jetskew.cli constraints --sets nominal --workers 8`, 2026-12-23): 940 searches in 36 decks, 0 failed, 12.16 transients on average and 14 at most, 3,399 core-seconds. Every value lies within 0.491 ps of the first search's. Each search of a nominal deck starts at 0 plus and minus 256 ps. The polarity that a table takes changed at 8 points, 7 of sdfxtp_1 D and 1 of SCD, where the two polarities lie within 0.5 ps of each other.

| run | result | command and date |
|---|---|---|
| dfxtp_4 D reference set, seeds 1 to 200, the bracket ratios from `config/brackets/tt/sky130_fd_sc_hd__dfxtp_4.D.csv` (written from the first search's set) | 0 of 16,000 searches failed, 7.22 transients per search on average, 12 at the 99th percentile and 14 at most, 156.3 core-seconds per sample, 31,253 core-seconds, 1 h 20 min on 7 workers. Against the first search's committed values: largest difference 0.500 ps, none beyond 0.5 ps, 12,114 larger, 3,855 smaller, 31 equal, z values unchanged | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 --pins sky130_fd_sc_hd__dfxtp_4/D --workers 7`, 2026-12-23 |
| four samples of each other pin, no bracket file | 8.42 to 9.96 transients per search, 124 to 148 core-seconds per sample | `python3 -m jetskew.cli searchbench --cells sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlclkp_2 --samples 4 --workers 7`, 2026-12-23 |


## Sensitivity fit

| run | result | command and date |
|---|---|---|
| the fit's sets against the reference set, one run | 1.42 times the core-seconds: training 60 decks of 16 points, 1025 s, plus 76 one-sigma decks of 53 points, 3000 s, against 200 reference decks of 13 points, 2831 s (from 14.2, 17.1 and 39.5 s per deck). The fit covers 53 points per arc and the reference set 13, and a reference set on the same 53 points would take about 11,600 s at the same cost per point | `make fitbench`, dfxtp_4, 4 decks of each kind in one pool, 6 workers, 2026-12-23 |
| one-sigma decks and training sets of all six cells | 18,566 and 6,744 core-seconds (sdfxtp_1 6,317 and 1,808 in both select states) | `python3 -m jetskew.cli training` with 7 workers, the per-deck core-seconds of the run's cache entries, 2026-12-23 |

The following probes and results were recorded with the fit in commit 0a11a92 (2026-12-23). The README gave no separate command for them.

- A nominal deck whose every parameter is set to a sample's read-back values reproduces that sample's delays within 0.0001 ps (dfxtp_4 at g63, seed 1), so the offset decks move the same parameters as the kit's mismatch.
- Two quadratic parameters served at every training point (largest residual 2.55 ps, dlclkp_2).
- Without the restricted pairing, the 20,000-draw std dev missed the draws gate at g66 on edfxtp_1 (+0.38 ps) and dlclkp_2 (-0.25 ps). The cross products of two parameters that both carry variance (78 and 32 ps on edfxtp_1) kept the sampling error of plain random draws.
- Interpolated bilinearly from the training points, the sensitivities gave the linear std dev and the curvature's mean shift within 0.2 ps at only 1695 of 2072 comparisons outside training. The worst was -1.31 ps on the slew fall mean shift of edfxtp_1 at g55, and -1.06 ps on a std dev (dlclkp_2 delay rise at g53).
- Training points off the grid did not close that gap. On dfxtp_4, with every position of both axes trained, the unseen points still missed by 0.39 ps.
- The corrections that the fit interpolates have a norm of at most 0.80 ps (edfxtp_1), against std devs of up to 84 ps over the training points.

All three settings of the former `[fit] anchor` in `config/samples.toml` were run through both gates on the committed 16-point sets, with each judged point's own one-sigma decks in the model (`make views`, 2026-12-23). That design was replaced, see Sensitivity fit on the training points alone.

| anchor | what comes from the one-sigma decks | paired misses | worst std dev error | worst mean shift error |
|---|---|---|---|---|
| `linear` (written) | linear terms | 0 of 1260 | +0.38 ps (dlxtp_1 delay fall at g65) | -0.57 ps (edfxtp_1 slew fall at g55) |
| `sensitivity` | linear terms and curvatures | 0 of 1260 | +0.41 ps (dfrtp_1 slew fall) | +0.68 ps (edfxtp_1 delay fall) |
| `none` | nothing, the fitted coefficients are interpolated, as the first design had it | 3, all edfxtp_1 | -1.25 ps (edfxtp_1 delay fall at g53) | -0.73 ps (edfxtp_1 slew fall) |

The curvatures carry the time step's noise on slews into large loads. On dfxtp_4 the sum of b_k for the slew fall jumps between +0.68 and -0.39 ps across neighbouring points of load positions 4 to 6, where the delay's is smooth.

## Sensitivity fit on the training points alone

| run | result | command and date |
|---|---|---|
| one-sigma decks and training sets of all six cells on the 6 by 6 training grid (positions 0, 2, 3.6, 4, 4.75 and 6 of both axes), the one-sigma decks at half the window's step | 408 one-sigma decks, 22,023 core-seconds, and 360 training decks, 10,635 core-seconds, 0 failed (sdfxtp_1 7,223 and 3,057 in both select states), 06:10 to 07:46 on 8 workers, beside the SCE reference job until 06:48 and with cores 0 and 1 given to a CI run from 06:54 to 07:25, so part of the CPU time ran on shared cores | `python3 -m jetskew.cli training --workers 8`, 2026-12-24, the per-deck core-seconds of the run's cache entries |
| the same with positions 1, 3.6, 4.75 and 5.25 added (8 by 8, 64 points) | stopped after about 26 one-sigma decks of dfxtp_4, at 96 core-seconds a deck beside the SCE job; the sets would have taken about 22 core-hours | the same, 05:59 to 06:10, 2026-12-24 |
| nominal decks of the training points off the grid, and the views | one deck of 20 points per cell, 0 failed; 7 arcs miss the cross-validation, every arc passes both gates | `make library WORKERS=8`, then `python3 -m jetskew.cli views --workers 8` after the `scope:fit` rows were listed, 2026-12-24 |
| time step | `make stepbench` on dfxtp_4, README, Sensitivity fit, Time step | `python3 -m jetskew.cli stepbench --cells sky130_fd_sc_hd__dfxtp_4 --workers 2`, 2026-12-24 |
| cross-validation on the 16-point sets, before the added positions | every delay arc missed half the bound with position 2 or 4 of one axis left out, by up to 1.32 ps of std dev (edfxtp_1 delay fall), and edfxtp_1 slew fall by 1.82 ps with load position 4 left out | a scratch script calling `checks.fit.fit_cell` on the committed 16-point sets, 2026-12-24, not kept |

`make fitbench` (`python3 -m jetskew.cli fitbench --cells sky130_fd_sc_hd__dfxtp_4 --samples 4 --workers 4`, cores 0 to 3, 2026-12-24): reference 13.1, training 22.3, one-sigma 40.5 and full-grid Monte Carlo 34.2 core-seconds per deck; the fit's sets 1.69 times the reference set and 0.65 times a reference set on the full 7 by 7 grid.

## Early and late sigma

Of the 356 points in the written tables, 52 have the mean shift outweigh the skew, so that the early and late sigmas rank against the skew. 35 have a positive skew with early the larger, and 17 a negative skew with late the larger (`make views` on the committed data, 2026-12-22).

## OpenSTA

On dfxtp_4 CLK to Q at 0.122 ns and 0.0165 pF, the sigma-only copy in `normal` mode gave a late rise of 417.001 ps, which is 381.802 + 3 × 11.733 ps, and an early rise of 356.689 ps, which is 381.802 - 3 × 8.371 ps (`make staread`, recorded in commit e97df40, 2026-12-22). Those rows stood in `reports/tt/sta_read.md` as committed at 2b934ce. The study now writes its tables per arc under `build/sta_read/tt/`.

## GATE histories of the clock gate

| run | result | command and date |
|---|---|---|
| earlier clock cycles and phases, dlclkp_2 GATE hold fall at CLK 0.5 ns, GATE 0.01 ns, scanned in 0.5 ps steps | GATE held: -42.0 ps with one, two or three earlier cycles and with phases of 2 or 4 ns; GATE moved after the last earlier rise: -31.5 ps with one or two earlier cycles and with phases of 2 or 4 ns | a scratch script with its own PWL decks, not kept in the tree, 2026-12-25 |
| nominal searches of dlclkp_2 GATE in both histories | 104 searches in 4 decks, 0 failed, 12.1 transients per search on average and 14 at most, 674 core-seconds | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dlclkp_2 --pins sky130_fd_sc_hd__dlclkp_2/GATE --sets nominal --workers 4`, 2026-12-25 |
| search bench of dlclkp_2 GATE with the running clock | 52 searches per sample, 9.59 transients per search, 14 at most, 268.1 core-seconds per sample, 14.9 core-hours for 200 samples of 13 points | `python3 -m jetskew.cli searchbench --cells sky130_fd_sc_hd__dlclkp_2 --pins sky130_fd_sc_hd__dlclkp_2/GATE --samples 4 --workers 4`, beside `make library WORKERS=4` on the other four cores, 2026-12-25 |
| views and the Liberty samples | the dlclkp_2 Liberty sample and the four constraint reports written again, no sample simulated | `make library WORKERS=4`, 6 min 56 s, 2026-12-25 |

## Settle time of the setup and hold decks

| run | result | command and date |
|---|---|---|
| nominal decks of the six pins with 1 and 2 ns to settle | 100 decks, 0 failed, 11,476 core-seconds, 25 min 44 s on 8 workers. Doubling 1 ns moved 31 of 1,328 searches by 2 lattice steps | a scratch script that builds the product's nominal decks with `ConstraintBench(..., side_setup=...)` and runs them through `runner.run_decks`, not kept in the tree, 2026-12-25 |
| the same with 1.5 and 3 ns | 100 decks, 0 failed, 13,437 core-seconds, 30 min 7 s on 8 workers. Doubling 1.5 ns moves 23 searches by 2 steps, all on sdfxtp_1 SCD and SCE with the inverse stored value and a falling pin | the same script, 2026-12-25 |
| `reports/tt/settle.md` | written from the cache of the two runs above, which hold the same deck texts, with no deck simulated again | `python3 -m jetskew.cli settlebench`, 2026-12-25 |
| sdfxtp_1 SCD hold fall and setup fall at CLK and SCD 0.5 ns (d0, qinv), 1.5 to 48 ns to settle | hold -232.5, -233.5, -234.0, -234.5, -235.5, -236.0 ps and setup 291.5, 292.0, 293.0, 294.0, 294.5, 295.5 ps with 1.5, 3, 6, 12, 24 and 48 ns. The drift goes on at 0.5 to 1 ps per doubling and does not settle within any settle time the decks could afford | a scratch script with one product deck per settle time, not kept in the tree, 2026-12-25 |
| nominal tables of the six pins with 1.5 ns | 1,328 searches, 0 failed, written from the cache of the 1.5 ns run | `python3 -m jetskew.cli constraints --sets nominal --workers 8`, 2026-12-25 |
| dfxtp_4 D reference set with 1.5 ns, seeds 1 to 200 | 0 of 16,000 searches failed, 7.22 transients per search, 191.9 core-seconds per sample, 38,370 core-seconds. Seeds 1 to 28 ran in the main work tree from 04:03, the job was stopped at that batch boundary and resumed in a second work tree at 04:19 with the finished decks answered from the shared cache, and seed 200 was written at 05:53. CI on two cores and a views and sign-off run on two cores ran beside it for part of the time. The job went on to sdfxtp_1 D there | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__dfxtp_4/D sky130_fd_sc_hd__sdfxtp_1/D sky130_fd_sc_hd__sdfxtp_1/SCD sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal reference --workers 7`, 2026-12-25 |
| views and the Liberty samples | the dfxtp_4, sdfxtp_1, edfxtp_1 and dlclkp_2 Liberty samples and constraint reports written again; the sdfxtp_1 sets of the 0.5 ns decks removed first | `python3 -m jetskew.cli library --workers 1`, 2026-12-25 |
| sdfxtp_1 D reference set with 1.5 ns, seeds 1 to 200 | 0 of 16,000 searches failed, 8.49 transients per search, 280.9 core-seconds per sample (250.2 over seeds 1 to 32, which ran alone), 56,186 core-seconds, 08:58 to 11:13 on 8 workers, in a second work tree with `reference = true` on the three sdfxtp_1 pins. The SCD set ran beside it from 09:21 in its own job, at first sharing the cores equally and from 09:31 with its session's autogroup at nice 19, so that it took the cores the D job left idle | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/D --sets nominal reference --workers 8`, 2026-12-25 |
| views and the Liberty samples with the sdfxtp_1 D set | the sdfxtp_1 Liberty sample gains the setup fall and hold fall LVF of D; its setup rise and hold rise miss between points at u2 and are left out; `reports/tt/sta_read.md` written again | `python3 -m jetskew.cli library --workers 2` and `make staread`, 2026-12-25 |
| sdfxtp_1 SCD reference set with 1.5 ns, seeds 1 to 200 | 0 of 16,000 searches failed, 8.31 transients per search, 264.7 core-seconds per sample (235.6 over seeds 161 to 200, which ran alone), 52,931 core-seconds, 09:21 to 13:08 on 8 workers in the second work tree; beside the D set until 11:13 and a clean-clone CI from 11:24 to 11:49. The SCE job that followed it was stopped at 13:09 before its first batch was written | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCD --sets nominal reference --workers 8`, 2026-12-25 |
| views and the Liberty samples with the sdfxtp_1 SCD set | the sdfxtp_1 Liberty sample gains the setup fall and hold fall LVF of SCD; its setup rise and hold rise miss between points at u2 and are left out; `reports/tt/sta_read.md` written again | `python3 -m jetskew.cli library --workers 8` and `make staread`, 2026-12-25 |
| sdfxtp_1 SCE reference set with 1.5 ns, seeds 1 to 200 | 0 of 16,000 searches failed, 8.36 transients per search, 400.7 core-seconds per sample, 80,131 core-seconds, 15:22 to 18:20 on 8 workers in a second work tree, on a slower host than the sets above (the row below). Beside it ran only that row's deck and, from 17:54, a `library` run on the first 160 samples, both with their session's autogroup at nice 19; the `library` run was stopped when the set was whole | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal reference --workers 8`, 2026-12-25 |
| seed 1 of the sdfxtp_1 D set, run again on the SCE set's host | the committed deck (the same deck hash): 361.4 core-seconds against the set's 215.8, 1.67 times, and the same 80 values and 80 transient counts | a scratch script that builds the deck with `constraint.reference_deck` and runs it through `runner.run_deck`, not kept in the tree, 2026-12-25, at nice 19 beside the SCE set |
| views and the Liberty samples with the sdfxtp_1 SCE set | the sdfxtp_1 Liberty sample gains the setup fall and hold fall LVF of SCE; its setup rise misses between points at u0 and u2 and its hold rise at u2, and both are left out; `reports/tt/sta_read.md` written again | `python3 -m jetskew.cli library --workers 8`, run twice: the first run, 5 min 43 s, wrote everything and failed on the two left-out rise tables that had no row in `signoff/pending`, and the second, 5 min 59 s, after their rows were added; then `make staread`, 2026-12-25 |

## CI and the main job

| run | result | command and date |
|---|---|---|
| `.ci/run` on two cores, before the package was laid out by stage | 45 min 12 s, green, 477 passed and 1 listed miss | clean clone of commit 0799bf2, empty HOME, `taskset -c 0,1`, 2026-12-23 |
| `.ci/run` on two cores | 40 min 2 s, green, 524 passed and 1 listed miss, the clone unchanged afterwards | clean clone of commit a4fa2bf, empty HOME, `taskset -c 0,1`, 2026-12-23 |
| `.ci/run` on two cores, `make resim` in one pool with the nominal constraint grids in the polarity each table takes | 25 min 58 s, green, 626 passed and 3 listed misses, the clone unchanged afterwards | clean clone of commit 4778417, empty HOME, `taskset -c 0,1`, 2026-12-23 |
| `make library` on three workers | 24 min 53 s, every committed file unchanged, no sample simulated again | clean clone of commit a4fa2bf, `make library WORKERS=3`, `taskset -c 2,3,4`, empty HOME, 2026-12-23 |
| `make library` on three workers, the nominal setup and hold searches resumed by deck hash | 5 min 26 s, every committed file unchanged, no nominal setup and hold deck and no sample simulated again | clean clone of commit 4778417, `make library WORKERS=3`, `taskset -c 2,3,4`, empty HOME, 2026-12-23 |
| `.ci/run` on two cores, with both GATE histories | 39 min 53 s, green, 805 passed and 2 listed misses, the clone unchanged afterwards | clean clone of commit 32a7eed, empty HOME, `taskset -c 0,1`, 2026-12-25 |
| `.ci/run` on eight cores, with the 1.5 ns settle time | 19 min 43 s, green, 819 passed and 2 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), the constraint goal at 14.769% against 20, the clone unchanged afterwards; the sdfxtp_1 D reference job ran beside it at nice 19 on 7 workers | clean clone of commit af09fe2, empty HOME, 2026-12-25 |
