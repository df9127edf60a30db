# jetskew

jetskew produces reference moment-based variation data for sky130_fd_sc_hd sequential cells. For every timing arc and grid point it reports the nominal value, mean, mean shift, standard deviation and skewness, measured by our own ngspice Monte Carlo runs on the kit's C-extracted transistor netlists. The numbers reach the user as Liberty with NLDM and LVF tables, as per-sample tables under `data/`, and as a short report per cell under `reports/`.

Six cells are characterised at tt, each on its clock to output arc, rise and fall, from 200 samples:

| cell | arc | side pins held | LVF slice (positions of the shipped 7 by 7 grid) |
|---|---|---|---|
| dfxtp_4 | CLK to Q | none | 0, 3, 6 by 0, 3, 6 |
| dfrtp_1 | CLK to Q | RESET_B high | 0, 3, 5, 6 by 0, 3, 5, 6 |
| sdfxtp_1 | CLK to Q | SCE low (D carries the data, SCD low) and SCE high (SCD carries the data, D low); the slower is written | 0, 3, 5, 6 by 0, 3, 5, 6 |
| edfxtp_1 | CLK to Q | DE high | 0, 3, 5, 6 by 0, 3, 5, 6 |
| dlxtp_1 | GATE to Q | none; D moves while GATE is low | 0, 3, 5, 6 by 0, 3, 5, 6 |
| dlclkp_2 | CLK to GCLK (combinational, as the shipped library has it) | GATE high | 0, 3, 5, 6 by 0, 3, 5, 6 |

Setup and hold of the six constrained pins of the specification (D on dfxtp_4, D, SCD and SCE on sdfxtp_1, DE on edfxtp_1, GATE on dlclkp_2) are written as nominal `rise_constraint` and `fall_constraint` tables on the shipped 3 by 3 grid. D on dfxtp_4 also has its 200-sample reference set, its moments and its constraint LVF groups; the other five pins' reference sets are not run yet and stand in `signoff/pending` (Setup and hold, below).

The nominal NLDM tables cover the full shipped grid. The LVF tables hold the slice. The sensitivity fit of use case 2 predicts the moments of every arc on the full grid from 60 training samples and one-sigma nominal decks, and is held to the reference sets at the points that no training sample measured (Sensitivity fit, below). On the 3 by 3 slice three cells missed the LVF check between points: dlclkp_2 (fall delay late sigma +2.7 ps at u3), dfrtp_1 (rise delay std dev +3.9 ps at u3 and +2.0 ps at u0) and sdfxtp_1 (rise delay late sigma +6.01 ps at u3). These cells and the two run after them (edfxtp_1, dlxtp_1) take position 5 of both axes as well, and their reference sets were run on that slice. dfxtp_4 passes on 3 by 3.

## Set-up

The main job, on the default cells and corner (the six cells at tt):

    pip install -e ".[test]" && make library

The tests, as CI runs them:

    pip install -e ".[test,cluster]" && make test

`make library` resumes from the committed per-sample tables: a sample whose row was made by the same deck is not simulated again, so on a clean clone it runs the nominal grids only.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread |
| `signoff` | the project's sign-off; `make test` ends with `signoff run signoff/jetskew.toml` on the merged library and again with `-D variant=cells` on the six per-cell files |
| OpenSTA 3.1.0 | `make staread`, and read by `signoff` |
| Yosys | read by `signoff` |
| Python 3.11 | numpy, scipy, pandas, scikit-learn, liberty-parser (with its lark and sympy, which the OpenSTA study and the constraint decks import), matplotlib, tqdm, pytest; Dask distributed (extra `cluster`) for `--scheduler tcp://HOST:PORT` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`.

## Models and netlists

Device models come from `libs.tech/combined/sky130.lib.spice` of sky130A. Nominal values use its section `tt`. Monte Carlo samples use the mismatch-enabled section `tt_mm`, which sets `MC_MM_SWITCH=1` so that every transistor draws its own local mismatch. The netlist is the one `signoff extract signoff/jetskew.toml` writes to `build/extracted/`.

Each deck reads back the mismatch of every transistor (`delvto` of nfet_01v8 and pfet_01v8_hvt, and `vth0`, `toxe` and `voff` of special_nfet_01v8) and stores it as a normalised draw z beside the sample's values.

## Stimulus

A flip-flop captures 1, 0 and 1 on three rising clock edges, and the second and third edges are timed (Q fall, then Q rise). The data moves while the clock is high, well clear of setup and hold. The latch dlxtp_1 is driven the same way, except that D moves while GATE is low, so that Q follows at the GATE rise. Its GATE low phase is 4 ns longer than the high phase to keep D well ahead of the next GATE rise. With D only 0.25 ns ahead, GATE to Q rise came out 0.45 ps faster at g00 than with D 2.25 ns ahead. With the longer low phase, moving D a further 2 ns ahead changes GATE to Q by less than 0.1 ps at g00 and g03 (`tests/test_latch_window.py`). The clock gate dlclkp_2 holds GATE high and passes two clock pulses; the GCLK rise is timed from the second CLK rise and the GCLK fall from the following CLK fall.

A Liberty arc without `when` must carry the slowest legal side state. On sdfxtp_1 both SCE levels are legal, so the sample deck times both with the same mismatch draw, and each point and edge takes the state with the larger nominal delay (delay and slew from the same state). The report names the state taken per edge. The two states differ by less than 0.3 ps, because the scan multiplexer sits ahead of the master latch.

## Setup and hold

Setup and hold are found per sample by a search inside the deck's control block, so that the models and the cell load once per sample. Six pins are characterised: D on dfxtp_4, D, SCD and SCE on sdfxtp_1, DE on edfxtp_1 and GATE on dlclkp_2, each against its rising clock on the shipped 3 by 3 grid (`vio_3_3_1`, related pin transition by constrained pin transition, 0.01, 0.5 and 1.5 ns), rise and fall of the constrained pin, plus four unseen points at the geometric middles of the intervals ([0, 1], [1, 0], [1, 1] and [0, 0]). Every figure is the offset between the 50% crossings of the constrained and the related pin, and setup counts before the clock edge, hold after it.

The shipped library states the criterion (`violation_delay_degrade_pct` 10), and we write it into each constraint group. Setup acts on the new value of the constrained pin and hold on the old one, and the outcome that the test must produce follows from that value and the value the cell holds.

| expected outcome | passes while |
|---|---|
| the output moves | the clock to output delay is at most 10% above its value with the constrained edge 2 ns away, and the output ends within 10% of VPWR of its new rail |
| the output stays | the output stays within 10% of VPWR of its rail from the capturing edge to the end of the window |
| dlclkp_2 passes the pulse (GATE high acted on) | both GCLK edges lie within 10% of their delays with GATE 2 ns away, and GCLK reaches its rail and returns |
| dlclkp_2 blocks the pulse (GATE low acted on) | GCLK stays below 10% of VPWR |

Each transient first stores a value with a fast preset clock pulse, then sets the side pins and the constrained pin's old level at 0.6 ns, and starts both the constrained edge and the capturing edge no earlier than 0.5 ns after that. The capturing edge is placed as early as the offset allows, so that every transient simulates only the window around it, and the window ends 1 ns after the edge (dlclkp_2: after the clock's fall). Edges are linear ramps by the library's slew thresholds and derate, the output carries the first load of the cell's output axis (0.0005 pF), and the time step is 2.5 ps. Against a 1 ps step it moved the values of dfxtp_4 D by at most 0.27 ps at five grid points, in a probe made before the 0.5 ns settling was added.

A pin decides what is stored only with its side pins at suitable levels. The stored value is chosen from the cell's `next_state` so that the old and new levels of the pin store different values. Where either stored value serves (D, SCD and SCE), both are searched. With the value that the old level stores (`qold`) hold is judged on a staying output, and with the inverse (`qinv`) on a moving one, which gives the larger hold at every point, by 4 to 206 ps over the four pins. The first nominal tables used only `qold`, and sign-off failed six hold tables of dfxtp_4 and sdfxtp_1, by 10 to 22 ps at the point it simulates. The side pins come in polarities as well (SCD on D, D on SCD, D and SCD at opposite levels on SCE, D opposite the stored Q on DE), and the nominal run searches every polarity at every point and edge. Each table takes the larger value, and `reports/tt/<cell>.constraints.md` names the polarity per point and edge. The Monte Carlo searches the polarity that each table takes.

The search works on a figure that is zero or less when the test passes: the output's crossing time less the criterion's limit, clipped at the window's end when the output never crosses, or the output's excursion from its rail less 10% of VPWR. The first bracket is the nominal value plus and minus 200 ps (0 plus and minus 200 ps for the nominal run). While both ends agree, the end that agrees moves outward by the bracket's width, at most five times, and then the search fails with its reason. Inside the bracket a regula falsi step with the Illinois halving is taken where it lies in the middle half of the bracket and the end figures are within a factor of 10 of each other, and bisection otherwise, because the figure has a cliff and a flat failing side near the boundary. The search stops when the passing and failing ends are within 0.5 ps, at most 16 transients, and reports the passing end. A failed search prints its reason, is recorded as a failure, and never gets a value.

### Setup and hold budget

The reference set of D on dfxtp_4 (seeds 1 to 200, `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 --workers 8`, 2026-12-23) measured the search and its cost. Each sample measures 20 points: the 9 of the grid, 7 that the added LVF value makes and the 4 unseen points, 80 searches in all.

| figure | value |
|---|---|
| failed searches | 0 of 16,000 |
| transients per search | 12.10 on average, 14 at the 99th percentile, 15 at most (16 allowed) |
| core-seconds per sample | 252.3 on average, 3.15 per search with its reference transient |
| the set | 50,460 core-seconds (14.0 core-hours), 1 h 50 min on 8 workers |
| nominal searches, six pins in every polarity | 940 in 36 decks, 12.64 transients on average and 16 at most, 3,750 core-seconds |

A pin whose LVF tables hold the shipped grid alone measures 13 points, about 164 core-seconds per sample and 9.1 core-hours for its 200 samples. A pin that needs the added value as D on dfxtp_4 did takes 14.0 core-hours. On eight cores that is 1.1 to 1.8 hours per pin, so the other five pins take 46 to 70 core-hours, one or two pins per working session. Each sample's deck also shares its mismatch draw with the clock to output reference sample of the same seed: the z values of all 200 dfxtp_4 D samples equal those of the dfxtp_4 CLK to Q set.

The first LVF grid was the shipped 3 by 3. On it the first 32 samples missed the bound between points at u3 (0.07 ns on both pins) in all four tables, by up to 1.6 ps of setup rise early sigma, so both LVF axes take the shipped transition index 0.1224745 ns as well (`lvf_added` in `config/constraints.toml`). On the 4 by 4 grid every figure passes at all four unseen points. The closest is hold rise late sigma at u2 (0.87 ns on both pins), +3.31 ps against a bound of 3.48 ps, and the largest std dev of the tables is 108.4 ps (setup rise at 1.5 ns on both pins), with mean shifts from -7.6 to +7.4 ps and skewness from -0.50 to +0.52 (`reports/tt/sky130_fd_sc_hd__dfxtp_4.constraints.md`).

### Path and constraint sigma

A setup or hold time varies apart from the path that it checks, so a timing engine adds the two sigmas as a statistical sum, sqrt(sigma_path² + sigma_H²), where the path's own sigma is the statistical sum of its launch and capture sides (Accurate Signoff with Advanced Variation Methodology, the slides on statistical constraint variation). The linear sum sigma_path + sigma_H overstates it most when the two are equal, by sqrt(2) - 1 = 41.4%, which the slides round to 40%. `moments.check_sigma` gives the slack sigma of a check: setup takes the late launch and early capture sigmas, hold the early launch and late capture, and both take the constraint's late sigma, because a larger setup or hold time always eats slack. `tests/test_check_sigma.py` recomputes the largest pessimism and holds every side to unequal early and late inputs in both orders.

## Flow

| target | what it does |
|---|---|
| `make library` | kit facts, nominal setup and hold of the six constrained pins and their reference sets where `config/constraints.toml` asks, nominal grids, reference samples, the fit's sensitivity decks and training samples, moments, the fit, reports, Liberty (also the committed samples in `lib/tt/`), merge |
| `make constraints` | nominal setup and hold of every constrained pin, and the reference sets, resumed from `data/tt/`, a batch of samples written at a time |
| `make training` | the fit's sensitivity decks and training samples alone, resumed from `data/tt/` |
| `make resim` | simulates the nominal tables, reference samples 1 to 4 and training samples 10001 and 10002 of every cell again and holds them to the committed values within 0.1 ps, and likewise the nominal constraint grids of all six pins in every polarity and one search per constraint table of each reference set (seed 1 at g11); makes the deck of every committed nominal, reference, training, sensitivity and constraint row and compares its hash |
| `make views` | moments with their standard errors, the sensitivity fit and its gates, reports and Liberty under `build/` from the committed samples and fresh nominal runs, the read-back of every written figure, then the gates between grid points |
| `make merge` | joins `build/lib/tt/cells/*.lib` into `build/lib/tt/merged/jetskew__tt.lib` |
| `make staread` | times a one-arc design per arc in OpenSTA's `scalar`, `normal` and `skew_normal` modes and records which written groups change the result (`reports/tt/sta_read.md`) |
| `make bench` | five samples as one deck per sample and as one deck per point, with the ratio of their core-seconds |
| `make fitbench` | four reference, four training and four sensitivity decks of dfxtp_4 in one pool, and the core-seconds of the fit's sets against the reference set's |
| `make figures` | prints the per-cell table of figures below |
| `make test` | unit tests, `resim`, `views`, `staread`, `signoff` |

Runs go to a process pool with one worker per core by default. `--scheduler tcp://HOST:PORT` sends the same decks to a Dask distributed cluster instead; every worker needs the same checkout path, tools and extracted netlists. Open items stand in `signoff/pending`, which CI prints.

## Gates between grid points

Two gates compare tables with direct runs at four unseen points per arc, which lie inside grid intervals and are on no table. The nominal gate holds the bilinearly interpolated NLDM delay and slew to the direct nominal run. The LVF gate holds the interpolated std dev, mean shift and early and late sigma to the moments of the same 200 samples measured at the unseen point. Every sample deck evaluates all points with one mismatch draw, so the sampling error is shared and largely cancels. Both bounds are 5% or 2 ps, whichever is larger. A nominal miss fails the run. An LVF table that misses is left out of the library and must stand in `signoff/pending` with its error.

## OpenSTA and the LVF groups

`make staread` times each arc alone in OpenSTA's three pocv modes, on the library as written and on a sigma-only copy that keeps the NLDM tables and the early and late `ocv_sigma_*` tables but no std dev, mean shift or skewness group. Each group is doubled and removed in turn, and the reported arrivals are matched with formulas of the written tables (`reports/tt/sta_read.md`). OpenSTA 3.1.0 reads both copies without a warning.

| copy | `scalar` | `normal` | `skew_normal` |
|---|---|---|---|
| as written | nominal | nominal ± q std dev | nominal + shift ± sd (q + (q² - 1) G1 / 6) |
| sigma-only | nominal | late: nominal + q late sigma, early: nominal - q early sigma | nominal |

OpenSTA therefore uses every written group in some copy and mode. The early and late sigmas reach the arrival only where an arc has no std dev group, and then they are read as distances from nominal, as we write them. On dfxtp_4 CLK to Q at 0.122 ns and 0.0165 pF the sigma-only copy in `normal` mode gives a late rise of 417.001 ps, which is 381.802 + 3 × 11.733 ps, and an early rise of 356.689 ps, which is 381.802 - 3 × 8.371 ps. In `skew_normal` the early arrival of the library as written comes out with the skew term of the wrong sign (design review R9).

Setup and hold checks are timed the same way (`tcl/sta_check.tcl`): one instance, the related pin on a 2 ns clock, the constrained pin from a port with an input delay on that clock, the setup check as the max path and the hold check as the min path, and each group doubled and removed in turn. OpenSTA 3.1.0 reads `rise_constraint` and `fall_constraint` in every mode and uses none of the constraint LVF groups (`ocv_sigma_*_constraint` early and late, `ocv_std_dev_*_constraint`, `ocv_mean_shift_*_constraint`, `ocv_skewness_*_constraint`) in any mode or copy, and it prints no warning about them. Its binary looks them up as `ocv_*_constraiint`. Timed with the groups renamed to that spelling, as a control that decides nothing, `normal` mode adds 3 std devs to the setup or hold time and `skew_normal` adds the mean shift and the skewed term, so the checks would see the groups under that name. We write Liberty's names. The eight constraint LVF groups stand in `signoff/pending` as `scope:json:*` until the JSON and its playback take them.

## Early and late sigma

The `ocv_sigma_*` tables are distances from the nominal value, which is what a reader that adds a sigma to the NLDM value needs. Each is a third of the distance from nominal to the 0.135% or 99.865% quantile of the Pearson type III distribution with the measured mean, std dev and skewness. Each is therefore the mean-referenced sigma minus (early) or plus (late) a third of the mean shift, so a mean shift against the skew can make early the larger. For example edfxtp_1 delay rise at g60 has a skewness of +0.068 and a mean shift of -9.10 ps, and its tables give an early sigma of 77.65 ps against a late sigma of 76.22 ps, although the slow tail of the distribution is the longer one. This is not a swap of early and late. Of the 356 points in the written tables, 52 have the mean shift outweigh the skew in this way, 35 with a positive skew and early the larger and 17 with a negative skew and late the larger (`make views` on the committed data, 2026-12-22). `tests/test_moments.py` computes the edfxtp_1 case by hand.

## Standard errors

Every direct moment in the reports carries its standard error, written as x ± e. The mean shift's is s / sqrt(n), which holds for any distribution because the nominal value is fixed. The std dev, the skewness and the early and late sigmas take the bootstrap's standard error (`scipy.stats.bootstrap`, 2000 resamples, numpy seed 70001), because their analytic forms assume a normal distribution.

A shift or a skewness within two standard errors of zero says little about the cell. On dfxtp_4 CLK to Q rise at g60 (1.5 ns clock transition, 0.0005 pF) the reference set gives a mean shift of +7.41 ± 5.15 ps, 1.4 standard errors from zero, and a skewness of +0.519 ± 0.156. Almost all of that delay's spread comes from one transistor, `x28`, at about 77 ps per sigma of its threshold, and the 200 draws of its z happen to have a mean of +0.077, a standard deviation of 0.954 and a sample skewness of +0.40. So about 6 ps of the shift and most of the skewness are the draws' own, even though the skewness lies 3.3 standard errors from zero: a standard error describes the spread of an estimate, and one draw of one dominant parameter can sit in its tail. The fit, which integrates the normal mismatch instead of sampling it, gives +1.50 ps, 77.34 ps and +0.082 there (`build/fit/tt/sky130_fd_sc_hd__dfxtp_4.csv`). A reader should treat a direct shift or skewness within two standard errors of zero as consistent with zero, should check the draws of the leading parameter before trusting one further out, and should take the fit's figure where its paired gate holds.

## Skewness bound

The specification bounds the fit's skewness error at 0.4 and asks for the reason. For n normal samples the standard error of G1 is sqrt(6 n (n - 1) / ((n - 2)(n + 1)(n + 3))), which at n = 200 is 0.1719 (`tests/test_fit.py`). The bound is therefore 2.3 standard errors of a direct 200-sample estimate: a direct estimate lies within 0.4 of the true skewness about 98% of the time, and a flipped sign on a skewness above 0.2 puts a figure past the bound. The bootstrap on our own samples gives a larger figure where the values have heavy tails: the largest is 0.234, on sdfxtp_1 delay rise at g03 (skewness +0.385), against which 0.4 is 1.7 standard errors. Because the fit gate is paired, the direct figure and the fit share their z draws and most of this sampling error cancels in the comparison; the bound then measures the fit.

## Sensitivity fit

Use case 2 predicts the moments of every clock to output arc at points where no Monte Carlo sample ran, from 60 training samples. It is built on all six cells, rise and fall, delay and slew, in both select states of sdfxtp_1.

| set | decks | points | committed in |
|---|---|---|---|
| training | seeds 10001 to 10060, one deck per sample, with the z read-back | positions 0, 2, 4 and 6 of both shipped axes (16 points) | `data/tt/training/` |
| sensitivity | two nominal decks per mismatch parameter, the parameter one sigma up and one sigma down (`alter` of the instance's `delvto`, `altermod` of a special_nfet_01v8 instance's own model), the offset read back | the 49 grid points and the 4 unseen points | `data/tt/sensitivity/` |

A nominal deck whose every parameter is set to a sample's read-back values reproduces that sample's delays within 0.0001 ps (dfxtp_4 at g63, seed 1), so the offset decks move the same parameters as the kit's mismatch.

The one-sigma decks give each parameter's linear sensitivity a_k (half the difference of the two decks) and its curvature b_k (half their second difference) at every point. At each training point, quantity and edge, scikit-learn's `RidgeCV` fits what the linear sensitivities leave, y - nominal - sum_k a_k z_k, on every linear term plus the squares and cross products of the two or three parameters with the largest a_k². The count is the smallest that keeps the leave-one-out residual over sqrt(60) within a third of the 1 ps bound; two served at every training point (largest residual 2.55 ps, dlclkp_2). The fitted coefficients and the leave-one-out residual variance are interpolated bilinearly between training points (`scipy.interpolate.RegularGridInterpolator`), and at any point the model is the simulated nominal, the simulated linear sensitivities and the interpolated fit, with the residual as an independent normal term. 20,000 Latin hypercube draws (`scipy.stats.qmc.LatinHypercube`, seed 50001) give the predicted nominal, mean, mean shift, std dev and skewness on the full grid and at the unseen points, in `build/fit/tt/<cell>.csv` and `.md`; `reports/tt/sky130_fd_sc_hd__dfxtp_4.fit.md` is that table for dfxtp_4 delay.

The draws are paired by rank after the Latin hypercube (Iman and Conover's restricted pairing, `fit.restricted_pairing`), which permutes each column so that no two correlate and keeps one value per stratum in every column. Without it the 20,000-draw std dev missed the draws gate at g66 on edfxtp_1 (+0.38 ps) and dlclkp_2 (-0.25 ps): a Latin hypercube pairs the parameters at random, so the cross products of two parameters that both carry variance (78 and 32 ps on edfxtp_1) keep the sampling error of plain random draws.

The anchoring comes from the pre-check. Interpolated bilinearly from the training points, the sensitivities themselves give the linear std dev and the curvature's mean shift within 0.2 ps (a fifth of the bound) at only 1695 of 2072 comparisons outside training; the worst is -1.31 ps on the slew fall mean shift of edfxtp_1 at g55, and -1.06 ps on a std dev (dlclkp_2 delay rise at g53). The clock-input threshold of dfxtp_4 (`x28`) moves CLK to Q by 16.4 ps per sigma at 0.28 ns, 35.7 ps at 0.65 ns and 76.9 ps at 1.5 ns, so a straight line between positions 4 and 6 is 0.9 ps short at position 5. Training points off the grid do not close it: on dfxtp_4, with every position of both axes trained, the unseen points still miss by 0.39 ps. So the pre-check's misses stand in `signoff/pending` (`scope:fit:precheck:<cell>`), and the fit interpolates only its corrections, whose norm is at most 0.80 ps (edfxtp_1), against std devs of up to 84 ps over the training points. The points where the fit is judged have no training sample, but their nominal and one-sigma decks are part of the model.

Two gates hold the prediction, at every slice point with position 3 or 5 in either axis and at the four unseen points:

| gate | compares | bound |
|---|---|---|
| paired | the fit at each reference sample's own z, with the residual variance added, against the 200 direct values of the same samples | std dev and mean shift 1 ps, skewness 0.4 (the specification's) |
| draws | the 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments (mean c0 + tr B, variance a·a + 2 tr B² plus the residual, third central moment 6 aᵀBa + 8 tr B³), at every grid and unseen point | a quarter of the paired bound |

An arc whose fit misses either gate is left out of the fitted table and must stand in `signoff/pending` as `scope:fit:<cell>/<arc>_<quantity>_<edge>`; `make views` fails on a miss that is not listed and on a listed arc that passes.

The worst paired error per arc, from `make views` on the committed sets (2026-12-23), printed by `make figures`; every arc passes both gates and no arc is left out:

| cell | arc | quantity | edge | mean shift, worst (ps) | std dev, worst (ps) | skewness, worst | draws, worst share of bound | result |
|---|---|---|---|---|---|---|---|---|
| dfxtp_4 | clk_q | delay | fall | -0.05 at g36 | +0.29 at g63 | -0.062 at u1 | 0.16 | pass |
| dfxtp_4 | clk_q | delay | rise | -0.17 at u0 | +0.15 at g63 | -0.058 at g36 | 0.16 | pass |
| dfxtp_4 | clk_q | slew | fall | -0.07 at g63 | -0.12 at u3 | -0.114 at u0 | 0.20 | pass |
| dfxtp_4 | clk_q | slew | rise | -0.08 at u3 | -0.03 at g36 | -0.077 at g63 | 0.20 | pass |
| dfrtp_1 | clk_q | delay | fall | -0.37 at g65 | +0.21 at g63 | -0.088 at g03 | 0.28 | pass |
| dfrtp_1 | clk_q | delay | rise | +0.22 at g56 | +0.25 at g63 | -0.099 at g03 | 0.29 | pass |
| dfrtp_1 | clk_q | slew | fall | +0.11 at g55 | -0.10 at g65 | +0.272 at g30 | 0.12 | pass |
| dfrtp_1 | clk_q | slew | rise | -0.05 at g65 | +0.03 at g36 | -0.050 at u1 | 0.03 | pass |
| sdfxtp_1 | clk_q_sce0 | delay | fall | +0.15 at g56 | +0.18 at g65 | -0.033 at g03 | 0.11 | pass |
| sdfxtp_1 | clk_q_sce0 | delay | rise | -0.13 at g36 | +0.21 at g65 | -0.112 at g03 | 0.26 | pass |
| sdfxtp_1 | clk_q_sce0 | slew | fall | -0.10 at u3 | +0.17 at g65 | -0.157 at u1 | 0.32 | pass |
| sdfxtp_1 | clk_q_sce0 | slew | rise | +0.03 at g55 | -0.03 at g65 | -0.018 at g53 | 0.06 | pass |
| sdfxtp_1 | clk_q_sce1 | delay | fall | +0.14 at g56 | +0.17 at g63 | -0.032 at u1 | 0.11 | pass |
| sdfxtp_1 | clk_q_sce1 | delay | rise | -0.13 at g36 | +0.21 at g65 | -0.113 at g03 | 0.26 | pass |
| sdfxtp_1 | clk_q_sce1 | slew | fall | -0.10 at u3 | +0.17 at g65 | -0.132 at g50 | 0.13 | pass |
| sdfxtp_1 | clk_q_sce1 | slew | rise | +0.03 at g55 | -0.03 at g65 | -0.016 at g53 | 0.06 | pass |
| edfxtp_1 | clk_q | delay | fall | +0.33 at g30 | -0.20 at g56 | -0.127 at g03 | 0.27 | pass |
| edfxtp_1 | clk_q | delay | rise | -0.09 at g36 | +0.28 at g63 | -0.062 at g03 | 0.12 | pass |
| edfxtp_1 | clk_q | slew | fall | -0.57 at g55 | +0.26 at g33 | -0.287 at g30 | 0.26 | pass |
| edfxtp_1 | clk_q | slew | rise | +0.04 at g55 | -0.04 at g65 | -0.018 at g50 | 0.17 | pass |
| dlxtp_1 | gate_q | delay | fall | -0.28 at g65 | +0.38 at g65 | +0.057 at g30 | 0.42 | pass |
| dlxtp_1 | gate_q | delay | rise | +0.42 at u3 | +0.34 at g65 | -0.091 at g03 | 0.26 | pass |
| dlxtp_1 | gate_q | slew | fall | +0.12 at g65 | -0.08 at g36 | +0.121 at g30 | 0.09 | pass |
| dlxtp_1 | gate_q | slew | rise | -0.03 at g55 | -0.02 at g56 | -0.015 at u1 | 0.09 | pass |
| dlclkp_2 | clk_gclk | delay | fall | +0.36 at g56 | -0.06 at g63 | -0.054 at u0 | 0.32 | pass |
| dlclkp_2 | clk_gclk | delay | rise | +0.20 at g50 | +0.03 at g53 | -0.055 at g36 | 0.20 | pass |
| dlclkp_2 | clk_gclk | slew | fall | +0.14 at g65 | -0.08 at g55 | +0.131 at g63 | 0.34 | pass |
| dlclkp_2 | clk_gclk | slew | rise | -0.08 at g65 | -0.05 at g55 | -0.126 at g30 | 0.21 | pass |

The curvature is left to the fit rather than taken from the one-sigma decks, and that choice was made on the committed data. `fit.anchor` in `config/samples.toml` selects what the fit corrects, and all three were run through both gates on the committed sets (`make views`, 2026-12-23), so these results do not test the choice independently:

| anchor | what comes from the one-sigma decks | paired misses | worst std dev error | worst mean shift error |
|---|---|---|---|---|
| `linear` (written) | linear terms | 0 of 1260 | +0.38 ps (dlxtp_1 delay fall at g65) | -0.57 ps (edfxtp_1 slew fall at g55) |
| `sensitivity` | linear terms and curvatures | 0 of 1260 | +0.41 ps (dfrtp_1 slew fall) | +0.68 ps (edfxtp_1 delay fall) |
| `none` | nothing; the fitted coefficients are interpolated, as the plan first had it | 3, all edfxtp_1 | -1.25 ps (edfxtp_1 delay fall at g53) | -0.73 ps (edfxtp_1 slew fall) |

The curvatures carry the time step's noise on slews into large loads: on dfxtp_4 the sum of b_k for the slew fall jumps between +0.68 and -0.39 ps across neighbouring points of load positions 4 to 6, where the delay's is smooth.

## Planted faults

The four Liberty faults of the specification are patches under `tests/faults/`, which sign-off applies to a copy of the project (`[[fault]]` in `signoff/jetskew.toml`). They flip the sign of the skewness, write zeros for the mean shift of the delay rise arc (up to 8.3 ps on dfxtp_4), swap early and late, and write the std dev in ps. In each copy the Liberty read-back test writes every cell from the committed data and must fail on a value outside the read-back bound of 0.1% or 0.01 ps.

## Figures

Per cell, from `make test` on the committed data, 2026-12-22 (printed by `make figures`). The reference samples were run on this machine by the steps of `make library` (`run_nominal` and `run_samples` in `src/jetskew/cli.py`), seeds 1 to 200 for every cell, 0 failed. dfxtp_4, dfrtp_1, edfxtp_1 and dlclkp_2 were run with 2 workers one cell after another. sdfxtp_1 was run again on the 4 by 4 slice and dlxtp_1 again with the longer GATE low phase, each with `make library CELLS=... WORKERS=6`. Errors between points are the worst against their bound over the four unseen points, rise and fall, delay and slew.

| cell | arc | samples | failed runs | LVF points | nominal between points, worst | LVF between points, worst | LVF tables left out |
|---|---|---|---|---|---|---|---|
| dfxtp_4 | clk_q | 200 | 0 | 3 by 3 | -5.15 ps (-1.17%) at u2, delay rise, bound 21.95 ps | +1.08 ps at u3, delay rise early_sigma, bound 2.00 ps | none |
| dfrtp_1 | clk_q | 200 | 0 | 4 by 4 | -5.70 ps (-1.14%) at u2, delay fall, bound 24.95 ps | +1.07 ps at u2, delay rise late_sigma, bound 2.00 ps | none |
| sdfxtp_1 | clk_q | 200 | 0 | 4 by 4 | -5.04 ps (-1.19%) at u2, delay fall, bound 21.26 ps | +1.92 ps at u3, delay rise late_sigma, bound 2.49 ps | none |
| edfxtp_1 | clk_q | 200 | 0 | 4 by 4 | -6.56 ps (-1.31%) at u2, delay fall, bound 25.08 ps | +1.23 ps at u0, slew fall late_sigma, bound 2.00 ps | none |
| dlxtp_1 | gate_q | 200 | 0 | 4 by 4 | -4.42 ps (-1.16%) at u2, delay fall, bound 19.02 ps | +0.63 ps at u0, delay rise early_sigma, bound 2.00 ps | none |
| dlclkp_2 | clk_gclk | 200 | 0 | 4 by 4 | -7.16 ps (-2.18%) at u2, delay fall, bound 16.40 ps | +1.05 ps at u3, delay fall late_sigma, bound 2.00 ps | none |

Kit median error from `signoff run` (jetskew, PASS): 4.2683 % (at most 10), the median of 1176 entries; sky130_fd_sc_hd__dfrtp_1 is furthest, at 7.14%.

| figure | value | run |
|---|---|---|
| sign-off | SIGNOFF PASS (lock, liberty, rebuilt, reference, logic, arcs, faults) on the merged library and on the six per-cell files | `make test`, 8 workers, 8 min 23 s, 2026-12-22 |
| `.ci/run` on two cores | 45 min 12 s, green, 477 passed and 1 listed miss, both sign-off runs SIGNOFF PASS (lock N/A in the clone), with the Python packages already installed. The specification allows 60 minutes; the plan's 45 is passed by 12 s. About 20 minutes of it are the nominal constraint grids, simulated again one pin at a time, so a pin with one or two decks leaves a core idle | clean clone of commit 0799bf2, empty HOME, `taskset -c 0,1`, 2026-12-23 |
| one deck per point against one deck per sample | 3.95 times the core-seconds (332.5 s against 84.2 s), values equal | `make bench`, dfxtp_4, 5 samples of 13 points, 2026-12-22, 8 workers |
| the fit's sets against the reference set, one run | 1.42 times the core-seconds: training 60 decks of 16 points, 1025 s, plus 76 one-sigma decks of 53 points, 3000 s, against 200 reference decks of 13 points, 2831 s (from 14.2, 17.1 and 39.5 s per deck). The fit covers 53 points per arc and the reference set 13; a reference set on the same 53 points would take about 11,600 s at the same cost per point | `make fitbench`, dfxtp_4, 4 decks of each kind in one pool, 6 workers, 2026-12-23 |
| one-sigma decks and training sets of all six cells | 18,566 and 6,744 core-seconds (sdfxtp_1 6,317 and 1,808 in both select states) | `python3 -m jetskew.cli training` with 7 workers, the per-deck core-seconds of the run's cache entries, 2026-12-23 |
| dfxtp_4 D setup and hold reference set, 200 samples of 20 points, 80 searches each | 1 h 50 min on 8 workers, 50,460 core-seconds, 0 failed | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 --workers 8`, 2026-12-23 |
| nominal setup and hold, six pins, every polarity | 940 searches in 36 decks, 3,750 core-seconds, 0 failed | `python3 -m jetskew.cli constraints --sets nominal --workers 8`, 2026-12-23 |
| dlxtp_1 reference set, 200 samples of 20 points | 10 min 47 s on 6 workers, 3640 core-seconds | `make library CELLS=sky130_fd_sc_hd__dlxtp_1 WORKERS=6`, 2026-12-22 |
| sdfxtp_1 reference set, 200 samples of 20 points in both select states | 22 min 1 s on 6 workers, 7385 core-seconds | `make library CELLS=sky130_fd_sc_hd__sdfxtp_1 WORKERS=6`, 2026-12-22 |

One deck per sample loads the models and the cell once and then alters the sources and the load between points, which keeps the sample's mismatch. That is why the per-point decks cost about four times as much.
