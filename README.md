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

The nominal NLDM tables cover the full shipped grid. The LVF tables hold the slice. On the 3 by 3 slice three cells missed the LVF check between points: dlclkp_2 (fall delay late sigma +2.7 ps at u3), dfrtp_1 (rise delay std dev +3.9 ps at u3 and +2.0 ps at u0) and sdfxtp_1 (rise delay late sigma +6.01 ps at u3). These cells and the two run after them (edfxtp_1, dlxtp_1) take position 5 of both axes as well, and their reference sets were run on that slice. dfxtp_4 passes on 3 by 3.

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
| Python 3.11 | numpy, scipy, pandas, scikit-learn, liberty-parser (with its lark and sympy, which the OpenSTA study imports), matplotlib, tqdm, pytest; Dask distributed (extra `cluster`) for `--scheduler tcp://HOST:PORT` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`.

## Models and netlists

Device models come from `libs.tech/combined/sky130.lib.spice` of sky130A. Nominal values use its section `tt`. Monte Carlo samples use the mismatch-enabled section `tt_mm`, which sets `MC_MM_SWITCH=1` so that every transistor draws its own local mismatch. The netlist is the one `signoff extract signoff/jetskew.toml` writes to `build/extracted/`.

Each deck reads back the mismatch of every transistor (`delvto` of nfet_01v8 and pfet_01v8_hvt, and `vth0`, `toxe` and `voff` of special_nfet_01v8) and stores it as a normalised draw z beside the sample's values.

## Stimulus

A flip-flop captures 1, 0 and 1 on three rising clock edges, and the second and third edges are timed (Q fall, then Q rise). The data moves while the clock is high, well clear of setup and hold. The latch dlxtp_1 is driven the same way, except that D moves while GATE is low, so that Q follows at the GATE rise. Its GATE low phase is 4 ns longer than the high phase to keep D well ahead of the next GATE rise. With D only 0.25 ns ahead, GATE to Q rise came out 0.45 ps faster at g00 than with D 2.25 ns ahead. With the longer low phase, moving D a further 2 ns ahead changes GATE to Q by less than 0.1 ps at g00 and g03 (`tests/test_latch_window.py`). The clock gate dlclkp_2 holds GATE high and passes two clock pulses; the GCLK rise is timed from the second CLK rise and the GCLK fall from the following CLK fall.

A Liberty arc without `when` must carry the slowest legal side state. On sdfxtp_1 both SCE levels are legal, so the sample deck times both with the same mismatch draw, and each point and edge takes the state with the larger nominal delay (delay and slew from the same state). The report names the state taken per edge. The two states differ by less than 0.3 ps, because the scan multiplexer sits ahead of the master latch.

## Flow

| target | what it does |
|---|---|
| `make library` | kit facts, nominal grids, reference samples, moments, reports, Liberty (also the committed samples in `lib/tt/`), merge |
| `make resim` | simulates the nominal tables and reference samples 1 to 4 of every cell again and holds them to the committed values within 0.1 ps; makes the deck of every committed row and compares its hash |
| `make views` | moments, reports and Liberty under `build/` from the committed samples and fresh nominal runs, the read-back of every written figure, then the gates between grid points |
| `make merge` | joins `build/lib/tt/cells/*.lib` into `build/lib/tt/merged/jetskew__tt.lib` |
| `make staread` | times a one-arc design per arc in OpenSTA's `scalar`, `normal` and `skew_normal` modes and records which written groups change the result (`reports/tt/sta_read.md`) |
| `make bench` | five samples as one deck per sample and as one deck per point, with the ratio of their core-seconds |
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

## Early and late sigma

The `ocv_sigma_*` tables are distances from the nominal value, which is what a reader that adds a sigma to the NLDM value needs. Each is a third of the distance from nominal to the 0.135% or 99.865% quantile of the Pearson type III distribution with the measured mean, std dev and skewness. Each is therefore the mean-referenced sigma minus (early) or plus (late) a third of the mean shift, so a mean shift against the skew can make early the larger. For example edfxtp_1 delay rise at g60 has a skewness of +0.068 and a mean shift of -9.10 ps, and its tables give an early sigma of 77.65 ps against a late sigma of 76.22 ps, although the slow tail of the distribution is the longer one. This is not a swap of early and late. Of the 356 points in the written tables, 52 have the mean shift outweigh the skew in this way, 35 with a positive skew and early the larger and 17 with a negative skew and late the larger (`make views` on the committed data, 2026-12-22). `tests/test_moments.py` computes the edfxtp_1 case by hand.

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
| `.ci/run` on two cores | 13 min 7 s, green, 261 tests, both sign-off runs SIGNOFF PASS (lock N/A in the clone), with the Python packages already installed | clean clone, empty HOME, `taskset -c 0,1`, 2026-12-22 |
| one deck per point against one deck per sample | 3.95 times the core-seconds (332.5 s against 84.2 s), values equal | `make bench`, dfxtp_4, 5 samples of 13 points, 2026-12-22, 8 workers |
| dlxtp_1 reference set, 200 samples of 20 points | 10 min 47 s on 6 workers, 3640 core-seconds | `make library CELLS=sky130_fd_sc_hd__dlxtp_1 WORKERS=6`, 2026-12-22 |
| sdfxtp_1 reference set, 200 samples of 20 points in both select states | 22 min 1 s on 6 workers, 7385 core-seconds | `make library CELLS=sky130_fd_sc_hd__sdfxtp_1 WORKERS=6`, 2026-12-22 |

One deck per sample loads the models and the cell once and then alters the sources and the load between points, which keeps the sample's mismatch. That is why the per-point decks cost about four times as much.
