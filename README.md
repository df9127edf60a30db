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

The nominal NLDM tables cover the full shipped grid, and the LVF tables hold the slice. A slice starts from positions 0, 3 and 6 of both axes and takes position 5 as well where the 3 by 3 slice misses the LVF check between points. The sensitivity fit of use case 2 predicts the moments of every clock to output arc on the full grid from 60 training samples and one-sigma nominal decks, and is held to the reference sets at the points that no training sample measured (Sensitivity fit, below).

Setup and hold of the six constrained pins of the specification (D on dfxtp_4, D, SCD and SCE on sdfxtp_1, DE on edfxtp_1, GATE on dlclkp_2) are written as nominal `rise_constraint` and `fall_constraint` tables on the shipped 3 by 3 grid. D on dfxtp_4 also has its 200-sample reference set, moments and constraint LVF groups, and D, SCD and SCE on sdfxtp_1 their reference sets, moments and the setup fall and hold fall LVF groups (their rise tables miss between points, README, Setup and hold). The reference sets of DE and GATE are not run yet; both stand in `signoff/pending`.

## Set-up

The main job, on the default cells and corner (the six cells at tt):

    pip install -e ".[test]" && make library

The tests, as CI runs them:

    pip install -e ".[test,cluster]" && make test

The Makefile puts the checkout's own `src/` first on `PYTHONPATH`, so make runs this checkout's code and writes only into it, whichever checkout pip installed. CI runs `.ci/run`, which checks for the tools, installs the package with both extras and runs `make test` with one worker per core.

`make library` resumes from the committed tables. On a clean clone it checks the names, extracts the netlists and simulates the nominal clock to output decks of the six cells. Every committed nominal setup and hold search and every committed sample whose rows carry the hash of the deck that the current sources make is skipped. It then writes the moments, the fit, the gates, the reports and the Liberty, and merges the library. `make library` on a clean clone took 5 min 26 s on three workers, ran no nominal setup and hold deck and no sample, and left every committed file unchanged (`make library WORKERS=3` on a clean clone of commit 4778417, `taskset -c 2,3,4`, empty HOME, 2026-12-23). Before the nominal setup and hold searches resumed it took 24 min 53 s (commit a4fa2bf).

Note that the deck hash covers the ngspice version line and every file the deck includes (the kit's models and the extracted netlist) as well as the deck text. Another ngspice version or a different extraction makes the committed rows stale, and `make library` then simulates all sets again.

One cell or one constrained pin can be run alone:

    make library CELLS=sky130_fd_sc_hd__dlxtp_1
    make constraints PINS=sky130_fd_sc_hd__sdfxtp_1/SCE

PINS takes the CELL/PIN keys of `config/constraints.toml` and limits the constraints step of `make library` in the same way. A pin's reference set is run only where its entry sets `reference = true`. WORKERS sets the size of the process pool (one worker per core by default), and CORNER selects the corner (tt is the only one so far).

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread |
| `signoff` | the project's sign-off. `make test` ends with `signoff run signoff/jetskew.toml` on the merged library and again with `-D variant=cells` on the six per-cell files |
| OpenSTA 3.1.0 | `make staread`, and read by `signoff` |
| Yosys | read by `signoff` |
| Python 3.11 | numpy, scipy, pandas, scikit-learn, liberty-parser, lark and sympy (which the OpenSTA study and the constraint decks import), matplotlib, tqdm, pytest, and Dask distributed (extra `cluster`) for `--scheduler tcp://HOST:PORT` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`.

## Flow

| target | what it does |
|---|---|
| `make names` | refuses an unknown cell, pin or corner with exit status 2 and lists the known ones, and runs first in every target that extracts |
| `make extract` | `signoff extract signoff/jetskew.toml`, which writes the C-extracted netlists to `build/extracted/<cell>.spice` |
| `make library` | nominal setup and hold of the constrained pins (PINS, or all pins of CELLS) and their reference sets where `config/constraints.toml` asks, nominal grids, reference samples, the fit's sensitivity decks and training samples, moments, the fit, reports, Liberty (also the committed samples in `lib/tt/`), merge |
| `make constraints` | the constraints step alone, resumed from `data/tt/`, writing a batch of samples at a time |
| `make training` | the fit's sensitivity decks and training samples alone, resumed from `data/tt/` |
| `make resim` | simulates the subset in `[ci]` of `config/samples.toml` again in one process pool and holds it to the committed values, within 0.1 ps for clock to output (nominal tables, reference samples 1 to 4 and training samples 10001 and 10002 of every cell) and exactly for setup and hold (the nominal constraint grid of every pin in the polarity each table takes, and one search per constraint table of each reference set at seed 1, g11), and compares the hash of each committed row with the deck that the current sources make |
| `make views` | moments with their standard errors, the fit and its gates, the gates between grid points, reports, and Liberty under `build/` with the read-back of every written figure, from the committed samples and the cached nominal runs |
| `make merge` | joins `build/lib/tt/cells/*.lib` into `build/lib/tt/merged/jetskew__tt.lib` |
| `make staread` | runs `python3 -m jetskew.checks.staread` on the merged library, which times a one-arc design per arc and check in OpenSTA's `scalar`, `normal` and `skew_normal` modes and records which written groups change the result (`reports/tt/sta_read.md`, tables per arc under `build/sta_read/tt/`) |
| `make bench` | core-seconds of one deck per sample against one deck per point, five samples of the first cell |
| `make fitbench` | core-seconds of the fit's sets (training samples and one-sigma decks at the training points) against the reference set's and against a reference set on the full 7 by 7 grid, four decks of each kind of the first cell in one pool |
| `make stepbench` | the nominal values and one parameter's linear term at g55, g66 and g22 of the first cell at the window's transient step, half of it and a quarter of it (README, Sensitivity fit, Time step) |
| `make searchbench` | transients per search and core-seconds per sample of four reference samples of each constrained pin (PINS, or all pins of CELLS), and the core-hours of its whole set at that rate |
| `make settlebench` | nominal setup and hold of every constrained pin (PINS, or all pins of CELLS) with the decks' settle time and with twice it, every search's move in lattice steps, `reports/tt/settle.md` for all six pins and `build/tt/settle.md` for fewer (README, Setup and hold) |
| `make figures` | prints the two tables of Figures, from the last `make views` and sign-off run |
| `make test` | unit tests, `resim`, `views`, `staread`, `signoff` |

Every jetskew command refuses an unknown name in the same way before any work. `python3 -m jetskew.cli <command> --scheduler tcp://HOST:PORT` sends the same decks to a Dask distributed cluster instead of the local pool. Each worker then needs the same checkout path, tools and extracted netlists. Open items stand in `signoff/pending`, which CI prints.

## Source layout

The package under `src/jetskew/` is laid out by stage.

| stage | place | contents |
|---|---|---|
| kit | `kit.py` | thresholds, units, templates, conditions, pin functions and areas from the shipped tt Liberty and the kit's LEF, cached in `build/kit/<corner>.json` |
| configuration | `config.py` | roots of the checkout, reading and validation of `config/*.toml` |
| decks | `decks/` | `netlist.py` (extracted netlist, mismatch read-back), `points.py` (slice, unseen and training points), `testbench.py` (clock to output), `constraint.py` (setup and hold), `search.py` (the search's limits and case order). The clock to output decks are made from `templates/testbench.sp`, the setup and hold decks from `templates/constraint.sp` with its case, transient and criterion parts (and `templates/gate_history.sp`, the clock gate's earlier clock cycle) and the search loop `templates/search.sp` |
| runs | `runs/` | `runner.py` (ngspice and the cache), `dataset.py` (per-sample tables), `sets.py` (the sets, resumed by deck hash), `bench.py` |
| statistics | `stats/` | `moments.py`, `tables.py`, `sensitivity.py`, `fit.py` (the quadratic, its surfaces and draws), `crossval.py` (leave-one-position-out on the training grid) |
| views | `views/` | `liberty.py`, `reports.py` (reports and histograms), `write.py` (reads and checks the committed tables, then writes all views) |
| checks | `checks/` | `between_points.py`, `hashes.py`, `fit.py`, `pending.py`, `resim.py`, and the OpenSTA study in `staread/` |
| command line | `cli.py` | parses the arguments and calls one function per command |

## Configuration

`config.py` refuses any key that its schema does not name, so a misspelt key fails instead of falling back to a default.

| setting | where |
|---|---|
| seeds and sample counts of the sets | `config/samples.toml` `[sets]`, as `first_seed` and `count`: reference 1 to 200, training 10001 to 10060, and `sets.nominal` the one seed that the nominal decks set as their option (they draw no mismatch) |
| which constrained pins have a reference set | `config/constraints.toml`, `reference = true` under the pin, with the seeds of `sets.reference` |
| LVF slice of a cell | `config/cells.toml`, `lvf_transitions` and `lvf_loads` (positions of the shipped grid), or else `[points] slice` of `config/samples.toml` |
| LVF values added to a pin's constraint grid | `config/constraints.toml`, `lvf_added` (ns) |
| lattice and limits of the setup and hold search | `config/constraints.toml` `[search]`, counts of lattice steps, doublings and transients |
| std devs that scale a predicted bracket | `config/brackets/<corner>/<cell>.<pin>.csv`, written once by `jetskew brackets` |
| unseen points, training positions and the positions added to the training grid | `config/samples.toml` `[points]` |
| draws and seed of the fit | `config/samples.toml` `[fit]` |
| transient step of the one-sigma decks, as a divisor of the window's | `config/samples.toml` `[sensitivity]` |
| the subset that CI simulates again | `config/samples.toml` `[ci]` |

A constrained pin's sample of a given seed draws the same mismatch as the clock to output sample of that seed. The z values of all 200 dfxtp_4 D samples equal those of the dfxtp_4 CLK to Q set.

## Data and outputs

The committed per-sample tables under `data/<corner>/<set>/` are the durable record, and everything under `build/` is made from them. Times are in ns and capacitances in pF. Each sample table has one row per sample deck, with its `seed` and `deck_hash`, and a value column per measure.

| table | one row per | columns |
|---|---|---|
| `nominal/<cell>.csv` | measure | `measure`, `value`, `deck`, `deck_hash`, with pin capacitance as `charge_<pin>_<edge>` (pF) |
| `nominal/<cell>.<pin>.csv` | search | `measure`, `value`, `transients`, `failures`, `deck`, `deck_hash`, with the polarity and stored value searched at the end of the measure (`sce_hold_fall_u0_d0scd1_qinv`) |
| `reference/<cell>.csv.gz`, `training/<cell>.csv.gz` | sample deck | `seed`, `deck_hash`, `<arc>_<quantity>_<edge>_<point>`, `failures`, `z:<instance>.<parameter>` |
| `reference/<cell>.<pin>.csv.gz` | sample deck | `seed`, `deck_hash`, `core_seconds`, `<pin>_<check>_<edge>_<point>` with a `_transients` column per search, `failures`, `z:<instance>.<parameter>` |
| `sensitivity/<cell>.csv.gz` | one-sigma deck | `parameter`, `offset`, `z`, `deck`, `deck_hash`, `<arc>_<quantity>_<edge>_<point>` |

A clock to output value column such as `clk_q_delay_rise_g36` names the arc (`clk_q`, `gate_q`, `clk_gclk`, and `clk_q_sce0` or `clk_q_sce1` for the select states of sdfxtp_1), the quantity (`delay` or `slew`), the output edge and the point. `g<i><j>` is position i of the input transition axis and j of the load axis of the shipped grid, `x<i><j>` a training point with an added position on either axis (a letter, README, Sensitivity fit), and `u<n>` is unseen point n. A constraint column such as `d_setup_rise_g11` names the pin in lower case, the check, the edge of the constrained pin and the point, where `g<i><j>` lies on the shipped 3 by 3 grid (related by constrained transition), `a<i><j>` on the LVF grid with the added values and `u<n>` between grid points. The `z:` columns hold the normalised mismatch draws (`z:x28.delvto`). `failures` is empty when the sample passed. Otherwise it lists each failed measure with its reason, and that measure's value is left empty.

Every committed table that the views use is read and checked before any view is written. A value that is not a number fails with the file, the row (by seed, measure or deck) and the column, and a truncated or unreadable file or a row without its deck hash fails with its name. The command then exits with status 2.

| output | where |
|---|---|
| extracted netlists | `build/extracted/<cell>.spice` |
| cache, and failed decks with their logs | `build/cache/<hash>.json`, `build/runs/failed/<deck>/` |
| moment tables (ns) | `build/moments/<corner>/<cell>.csv` |
| gates between points | `build/moments/<corner>/<cell>.off_grid.csv` (nominal) and `.lvf_off_grid.csv` (LVF) |
| fit tables (ps) | `build/fit/<corner>/<cell>.csv` and `.md` (predicted moments), `.paired.csv`, `.draws.csv`, `.sizing.csv`, `.crossval.csv` (every candidate at every left-out point), `.choice.csv` (the chosen candidate per arc) |
| histograms | `build/reports/<corner>/<cell>/<arc>_<quantity>_<edge>_<point>.png` |
| Liberty | `build/lib/<corner>/cells/<cell>.lib`, `build/lib/<corner>/merged/jetskew__<corner>.lib`, and the committed samples `lib/<corner>/<cell>.lib` from `make library` |
| reports | `reports/<corner>/<cell>.md`, `<cell>.constraints.md`, `sky130_fd_sc_hd__dfxtp_4.fit.md`, `sta_read.md` |
| setup and hold per point, both polarities and every LVF comparison between points | `build/reports/<corner>/<cell>.constraints.md` |

A histogram shows a point's reference samples in ps with the nominal and the mean as two lines, and states the std dev, the skewness and the sample count. The reports name the data files they came from, so `make views` leaves the committed reports unchanged while `data/` is unchanged.

## Models and netlists

Device models come from `libs.tech/combined/sky130.lib.spice` of sky130A. Nominal values use its section `tt`. Monte Carlo samples use the mismatch-enabled section `tt_mm`, which sets `MC_MM_SWITCH=1` so that every transistor draws its own local mismatch. The netlist is the one `signoff extract signoff/jetskew.toml` writes to `build/extracted/`.

Each deck reads back the mismatch of every transistor (`delvto` of nfet_01v8 and pfet_01v8_hvt, and `vth0`, `toxe` and `voff` of special_nfet_01v8) and stores it as a normalised draw z beside the sample's values.

A deck is made from `templates/testbench.sp` and run with `ngspice -b` on one thread. One deck holds one sample of one cell. It loads the models and the cell once and then alters the sources and the load between points, which keeps the sample's mismatch. `make bench` on dfxtp_4 (5 samples of 13 points, 8 workers, 2026-12-22) found one deck per point to take 3.95 times the core-seconds of one deck per sample (332.5 s against 84.2 s), with equal values.

## Stimulus

A flip-flop captures 1, 0 and 1 on three rising clock edges, and the second and third edges are timed (Q fall, then Q rise). The data moves while the clock is high, well clear of setup and hold. The latch dlxtp_1 is driven the same way, except that D moves while GATE is low, so that Q follows at the GATE rise. Its GATE low phase is 4 ns longer than the high phase to keep D well ahead of the next GATE rise, and `tests/test_latch_window.py` checks that moving D a further 2 ns ahead changes GATE to Q by less than 0.1 ps at g00 and g03. The clock gate dlclkp_2 holds GATE high and passes two clock pulses. The GCLK rise is timed from the second CLK rise and the GCLK fall from the following CLK fall.

A Liberty arc without `when` must carry the slowest legal side state. On sdfxtp_1 both SCE levels are legal, so the sample deck times both with the same mismatch draw, and each point and edge takes the state with the larger nominal delay (delay and slew from the same state). The report names the state taken per edge. The two states differ by less than 0.3 ps in nominal delay (`reports/tt/sky130_fd_sc_hd__sdfxtp_1.md`), because the scan multiplexer sits ahead of the master latch.

## Setup and hold

Setup and hold are found per sample by a search inside the deck's control block, so that the models and the cell load once per sample. Each of the six pins is searched against its rising clock on the shipped 3 by 3 grid (`vio_3_3_1`, related pin transition by constrained pin transition, 0.01, 0.5 and 1.5 ns), rise and fall of the constrained pin, plus four unseen points at the geometric middles of the intervals ([0, 1], [1, 0], [1, 1] and [0, 0]). Each figure is the offset between the 50% crossings of the constrained and the related pin, and setup counts before the clock edge, hold after it.

The pushout limit is the kit's `violation_delay_degrade_pct`, which is 10 in the shipped library. It is read from there and written into each constraint group. Setup acts on the new value of the constrained pin and hold on the old one, and the outcome that the test must produce follows from that value and the value the cell holds.

| expected outcome | passes while |
|---|---|
| the output moves | the clock to output delay is at most 10% above its value with the constrained edge 2 ns away, and the output ends within 10% of VPWR of its new rail |
| the output stays | the output stays within 10% of VPWR of its rail from the capturing edge to the end of the window |
| dlclkp_2 passes the pulse (GATE high acted on) | both GCLK edges lie within 10% of their delays with GATE 2 ns away, and GCLK reaches its rail and returns |
| dlclkp_2 blocks the pulse (GATE low acted on) | GCLK stays below 10% of VPWR |

Each transient first stores a value with a fast preset clock pulse, then sets the side pins and the constrained pin's old level at 0.6 ns. Both edges start at least 1.5 ns later (the settle time, `SIDE_SETUP` in `src/jetskew/decks/constraint.py`), the capturing edge as early as the offset allows, and the window ends 1 ns after it (for dlclkp_2, after the clock's fall). Edges are linear ramps by the library's slew thresholds and derate, the output carries the first load of its axis (0.0005 pF), and the time step is 2.5 ps.

`make settlebench` searches every nominal point of the six pins with the settle time and with twice it (`reports/tt/settle.md`). Doubling 1.5 ns moves 1,305 of the 1,328 searches by at most one lattice step (0.5 ps). The other 23, on sdfxtp_1 SCD and SCE with the inverse stored value and a falling pin, move by two steps (1 ps), and stand in `signoff/pending`. The one searched further does not settle within 48 ns: SCD hold fall at CLK and SCD 0.5 ns (d0, qinv) is -232.5, -233.5, -234.0, -234.5, -235.5 and -236.0 ps with 1.5, 3, 6, 12, 24 and 48 ns to settle, 0.5 to 1 ps per doubling, inside the bound of 5% (11.6 ps there) (a probe not kept in the tree, `reports/tt/runs.md`). `tests/test_settle_time.py` holds sdfxtp_1 D hold rise at CLK and D 0.01 ns, where the old level settles last, searched with the settle time to a search with 2 ns within 5% or 2 ps, and to the committed table.

The clock gate is searched with its clock running, because its boundary depends on what GATE did at the previous clock edge. In a dlclkp_2 deck the preset pulse is one earlier clock cycle at the point's CLK transition, with each phase 2 ns longer than the ramp, and the checked CLK rise comes after that cycle's low phase. GATE is searched in two histories, which take the place of polarities. In `held` it sits at its old level through the earlier cycle, and in `moved` it sits at the other level through the earlier rise and takes its old level 0.3 ns after that rise's 50% crossing (a one-cycle enable or disable from a flip-flop on the same clock). Each table takes the larger value, and `reports/tt/sky130_fd_sc_hd__dlclkp_2.constraints.md` names the history per point and edge. In the committed nominal searches (`python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dlclkp_2 --pins sky130_fd_sc_hd__dlclkp_2/GATE --sets nominal --workers 4`, 2026-12-25) `moved` gives the larger hold at every point, by 6.5 to 12.5 ps on a falling GATE and 2.5 to 5.0 ps on a rising one, and the larger setup rise at CLK 0.01 ns (by 2.5 to 4.5 ps), while `held` is within 1 ps of the earlier tables, which were searched after a fast preset pulse alone. `tests/test_gate_history.py` holds six hold values of the written library (hold fall at CLK 0.5 and 1.5 ns with GATE 0.01 and 0.5 ns, hold rise at CLK 0.5 and 1.5 ns with GATE 0.01 ns) to a hand-built deck with three earlier clock cycles, GATE moved on its own ramp and a bisection of its own, within 5% or 2 ps.

The stored value is chosen from the cell's `next_state` so that the old and new levels of the pin store different values. Where either stored value serves (D, SCD and SCE), both are searched. With the value that the old level stores (`qold`) hold is judged on a staying output, and with the inverse (`qinv`) on a moving one. In the committed nominal tables (`python3 -m jetskew.cli constraints --sets nominal`, 2026-12-23) `qinv` gives the larger hold at every point, by 4 to 206 ps over the four pins. The side pins come in polarities as well (SCD on D, D on SCD, D and SCD at opposite levels on SCE, D opposite the stored Q on DE), and the nominal run searches each polarity at each point and edge. Each table takes the larger value, and `reports/tt/<cell>.constraints.md` names the polarity per point and edge. The Monte Carlo searches the polarity that each table takes.

The search works on a figure that is zero or less when the test passes (the output's crossing time less the criterion's limit, clipped at the window's end, or the output's excursion from its rail less 10% of VPWR). It is one control-language loop, `templates/search.sp`, over the cases that the deck lists as vectors (`templates/constraint.sp`), so a dfxtp_4 D sample deck of 80 searches is 433 lines. Each transient of a case sets only the PWL points that move with the offset. Near the boundary the output first slows down and then does not move at all, so the figure has a cliff and a flat failing side, and the search bisects.

Every bracket end is a multiple of 0.5 ps and every half-width is 0.5 ps times a power of two. Bisection therefore ends at the least passing multiple of 0.5 ps whatever the first bracket was, and a search replayed in a deck of its own must give exactly the committed value (design review U1). The first search of each figure (setup or hold, rise or fall) in a sample deck starts at its nominal value, rounded onto the lattice, plus and minus 256 ps. A later search of the same figure starts at its nominal value plus the deviation that the same sample showed at the nearest point searched before it, scaled by the ratio of the two points' std devs, plus and minus 4 ps. Setup and hold of one sample correlate at -0.89 to -1.00, so a prediction is never carried from one figure to another. While both ends agree, the agreeing end moves outward and the half-width doubles, up to 4 ns either side (4 doublings from 256 ps, 10 from 4 ps), and then the search fails with its reason. The nominal decks have no nominal value to predict from, so each of their searches starts at 0 plus and minus 256 ps. A failed search is recorded with its reason and gets no value. The limits are counts in `[search]` of `config/constraints.toml`.

The std devs of the prediction come from `config/brackets/<corner>/<cell>.<pin>.csv`, which `python3 -m jetskew.cli brackets --pins <cell>/<pin>` writes once from the pin's committed reference set. The file is frozen, because the sample decks carry its ratios and a new one would change every deck hash, and the command refuses to overwrite it. A pin without the file takes a ratio of 1. The dfxtp_4 D file was written from the reference set of the earlier search (regula falsi from plus and minus 200 ps), before it was replaced. The 4 ps half-width was chosen with a model of this search run on that set's values in a probe that is not kept in the tree (2026-12-23, each later point predicted from the one before it in the deck's order): 2, 4 and 8 ps gave 7.0, 7.1 and 7.6 transients per search with the ratios and 8.2, 8.0 and 8.1 without them, and 4 ps has the smaller 99th percentile (12 against 13).

Both LVF axes of D on dfxtp_4 take the shipped transition index 0.1224745 ns as well (`lvf_added`), because on the shipped 3 by 3 grid the constraint LVF tables missed the bound between points at u3 (0.07 ns on both pins). A reference sample of that pin therefore measures 20 points, the 9 of the grid, 7 that the added value makes and the 4 unseen points, which is 80 searches. D, SCD and SCE on sdfxtp_1 take the same 4 by 4 LVF grid. The three sets pass setup fall and hold fall between points and miss setup rise and hold rise at u2, the middle of the last interval of both axes (0.866 ns): on D +4.26 ps of late sigma against 3.31 ps and +4.23 ps of early sigma against 3.20 ps, on SCD +3.69 ps of late sigma against 3.15 ps and +3.51 ps of early sigma against 3.06 ps, on SCE +4.75 ps and +3.78 ps of late sigma against 3.55 ps and 2.76 ps. SCE setup rise also misses at u0 (CLK 0.0707 ns, SCE 0.866 ns), by +3.36 ps of late sigma against 2.58 ps. Only their fall tables are written, and a value inside the last interval of both axes is due (`signoff/pending`). The moments and gates are in `reports/tt/<cell>.constraints.md`, with the per-point detail in `build/reports/tt/<cell>.constraints.md`.

A constraint sample deck is run with the same seed as the clock to output sample of its cell, so both draw the same mismatch (`tests/test_scan_constraints.py` holds the z values equal). The side pins of the scan flip-flop are read back from each rendered deck: SCE low with SCD at the level the table takes when D is searched, SCE high when SCD is, and D and SCD at opposite levels when SCE is.

### Against the kit

Sign-off compares every written constraint table with the kit's and reports the median distance as `kit_median_error_tt_constraints_pct`, without a bound of its own. We bound it at 20% with a `[[goal]]` in `signoff/jetskew.toml`, so a miss fails sign-off and CI, and it never stands in `signoff/pending`. The bound is one class bound for all constraints, twice the specification's 10% for delays and slews on extracted netlists, and it rests on a measurement. A study of dfxtp_4 D with an independent testbench (2026-12-23) found no constraint definition that closes the gap: output load, a farther reference edge, 5% or 20% pushout, the 50% crossing alone and other readings of the ramp each left the 1.5 ns clock row 18 to 55 ps off. The kit's own CLK to Q table is 32 ps slower than ours at 1.5 ns clock transition, which points at the clock input stage rather than the criterion. Sign-off's goal check does the comparison, so the project has no test of its own for it.

### Setup and hold budget

Each pin's reference set is its own resumable job, which writes its rows to `data/` in batches as they finish. The dfxtp_4 D set and the sdfxtp_1 D, SCD and SCE sets were run again with the 1.5 ns settle time (seeds 1 to 200, the same 20 points), and their values were compared with the sets of the 0.5 ns decks (commit 9661e7f) before they were committed. The z values of every sample are unchanged.

| figure | value | run |
|---|---|---|
| failed searches | 0 of 16,000 | dfxtp_4 D reference set, seeds 1 to 200, `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__dfxtp_4 sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__dfxtp_4/D sky130_fd_sc_hd__sdfxtp_1/D sky130_fd_sc_hd__sdfxtp_1/SCD sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal reference --workers 7`, 2026-12-25, stopped and resumed once at a batch boundary |
| against the set of the 0.5 ns decks | 0.08 ps lower on average; 708 values differ by more than one lattice step, 142 by more than 1 ps, none by more than 2 ps. The largest mean move is hold rise at g00 (CLK and D 0.01 ns), -1.27 ps | the same set against commit 9661e7f |
| transients per search | 7.22 on average, 12 at the 99th percentile, 14 at most (24 allowed), besides one reference transient per search whose output moves | the same |
| core-seconds | 2.40 per search with its reference transient, 191.9 per sample of 20 points, 1.23 times the 156.3 of the 0.5 ns decks | the same, beside other runs for part of it |
| the set | 38,370 core-seconds (10.7 core-hours), 1 h 50 min on 7 workers | the same |
| sdfxtp_1 D, failed searches | 0 of 16,000 | sdfxtp_1 D reference set, seeds 1 to 200, `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/D --sets nominal reference --workers 8`, 2026-12-25, 08:58 to 11:13 |
| sdfxtp_1 D, against the set of the 0.5 ns decks | 0.64 ps lower on average. The 1,000 hold rise values at the five points where CLK and D are both at 0.1224745 ns or faster (g00, a01, a10, a11, u3) are 5.5 to 14 ps lower, hold rise at g00 by 11.26 ps on average (-66.37 to -77.64 ps): the old level had not settled there. The other 15,000 differ by at most 2.5 ps, 0.13 ps lower on average | the same set against commit 9661e7f |
| sdfxtp_1 D, transients per search | 8.49 on average, 14 at the 99th percentile, 16 at most | the same |
| sdfxtp_1 D, core-seconds | 250.2 per sample over seeds 1 to 32, which ran alone on 8 workers, 1.35 times the 184.9 of the 0.5 ns decks; 280.9 over the set, whose later batches ran beside the SCD set and a views run | the same |
| sdfxtp_1 D, the set | 56,186 core-seconds (15.6 core-hours), 2 h 15 min on 8 workers | the same |
| sdfxtp_1 SCD, failed searches | 0 of 16,000 | sdfxtp_1 SCD reference set, seeds 1 to 200, `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCD --sets nominal reference --workers 8`, 2026-12-25, 09:21 to 13:08, taking the cores the D set left idle until 11:13 |
| sdfxtp_1 SCD, against the set of the 0.5 ns decks | 1.53 ps lower on average. The 1,000 hold rise values at the five points where CLK and SCD are both at 0.1224745 ns or faster (g00, a01, a10, a11, u3) are 10.5 to 24.5 ps lower, hold rise at g00 by 20.19 ps on average (-79.75 to -99.94 ps): the old level had not settled there. The other 15,000 differ by at most 5.5 ps (3 beyond 5 ps), 0.58 ps lower on average | the same set against commit 9661e7f |
| sdfxtp_1 SCD, transients per search | 8.31 on average, 14 at the 99th percentile, 16 at most | the same |
| sdfxtp_1 SCD, core-seconds | 235.6 per sample over seeds 161 to 200, which ran alone on 8 workers, 1.29 times the 182.2 of the 0.5 ns decks; 264.7 over the set | the same |
| sdfxtp_1 SCD, the set | 52,931 core-seconds (14.7 core-hours) | the same |
| sdfxtp_1 SCE, failed searches | 0 of 16,000 | sdfxtp_1 SCE reference set, seeds 1 to 200, `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/SCE --sets nominal reference --workers 8`, 2026-12-25, 15:22 to 18:20 |
| sdfxtp_1 SCE, against the set of the 0.5 ns decks | 0.88 ps lower on average. The 1,000 hold rise values at the five points where CLK and SCE are both at 0.1224745 ns or faster (g00, a01, a10, a11, u3) are 5.5 to 14.5 ps lower, hold rise at g00 by 12.18 ps on average (-75.38 to -87.57 ps): the old level had not settled there. The other 15,000 differ by at most 3 ps, 0.34 ps lower on average | the same set against commit 9661e7f |
| sdfxtp_1 SCE, transients per search | 8.36 on average, 14 at the 99th percentile, 16 at most | the same |
| sdfxtp_1 SCE, core-seconds | 400.7 per sample on 8 workers, with only two short jobs beside it at nice 19, on a slower host than the other sets had: seed 1 of the sdfxtp_1 D set, run again there from its committed deck, took 361.4 core-seconds against the set's 215.8 (1.67 times) and gave the same 80 values and transients. Scaled by that one ratio, SCE is about 1.12 times the 214.5 of the 0.5 ns decks | the same, and a scratch script that runs that deck through `runner.run_deck`, not kept in the tree (`reports/tt/runs.md`) |
| sdfxtp_1 SCE, the set | 80,131 core-seconds (22.3 core-hours) on that host, 2 h 58 min on 8 workers | the same |
| nominal searches, six pins in every polarity | 1,328 in 50 decks, 12.15 transients on average and 14 at most, 6,081 core-seconds, 0 failed | the 1.5 ns half of `make settlebench`, 2026-12-25 (reports/tt/runs.md) |

The sdfxtp_1 D, SCD and SCE sets of the 0.5 ns decks (commit 9661e7f, removed since) ran on the 4 by 4 LVF grid, so each sample measured 20 points and 80 searches like dfxtp_4 D. No pin of sdfxtp_1 has a bracket file, so their predictions take a ratio of 1. Each sample is one deck run with the seed of the sdfxtp_1 clock to output sample, so the two share their mismatch draw.

| pin | failed searches | transients per search, mean | 99th percentile | worst | core-seconds per search | core-seconds per sample | the set | run |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 D | 0 of 16,000 | 8.50 | 14 | 16 | 2.31 | 184.9 | 36,982 core-seconds (10.3 core-hours) | `python3 -m jetskew.cli constraints --cells sky130_fd_sc_hd__sdfxtp_1 --pins sky130_fd_sc_hd__sdfxtp_1/D sky130_fd_sc_hd__sdfxtp_1/SCD sky130_fd_sc_hd__sdfxtp_1/SCE --workers 8`, 2026-12-24 (seeds 1 to 28 on 7 workers) |
| sdfxtp_1 SCD | 0 of 16,000 | 8.31 | 14 | 16 | 2.28 | 182.2 | 36,433 core-seconds (10.1 core-hours) | the same |
| sdfxtp_1 SCE | 0 of 16,000 | 8.36 | 14 | 16 | 2.68 | 214.5 | 42,897 core-seconds (11.9 core-hours) | seeds 1 to 120 with `--pins sky130_fd_sc_hd__sdfxtp_1/SCE --workers 6`, 2026-12-24, and seeds 121 to 200 resumed with `--sets nominal reference --workers 8` the same day |

A D or SCD sample costs less than the bench's 13-point sample scaled to 20 points (214 and 194 core-seconds), because the added points lie near the points searched before them, so D took 8.50 transients per search on the set against 9.23 on the bench. The SCD set took 1 h 21 min on 8 workers, and D 1 h 26 min, of which its first 28 samples ran on 7. SCE cost more than its estimate of 10.8 core-hours: 205.5 core-seconds per sample over seeds 1 to 120, which ran alone on 6 workers, and 228.0 over seeds 121 to 200, which ran on 8 workers beside the fit's training job, where the CPU time of each run grows although SCE took fewer transients per search there (8.26 against 8.43). The remaining sets are estimated below on the same 4 by 4 grid from the bench's 13-point samples, times 1.39, the mean ratio of the D and SCD sets to the bench; SCE's first 120 samples came to 1.47 times its bench figure.

| pin | search bench, core-seconds per 13-point sample | estimate, core-seconds per 20-point sample | estimate, core-hours for 200 samples |
|---|---|---|---|
| edfxtp_1 DE | 148.0 | 206 | 11.4 |
| dlclkp_2 GATE | 268.1 | 373 | 20.7 |

The bench figures and these estimates are of the 0.5 ns decks; with 1.5 ns they grow by 1.23 to 1.35 times, as the dfxtp_4 D set and the first 32 samples of the sdfxtp_1 D set did.

The dlclkp_2 GATE bench ran its decks with the running clock of the GATE histories (`python3 -m jetskew.cli searchbench --cells sky130_fd_sc_hd__dlclkp_2 --pins sky130_fd_sc_hd__dlclkp_2/GATE --samples 4 --workers 4`, 2026-12-25, beside `make library` on the other four cores), at 9.59 transients per search. Its transients simulate about twice the time of the other pins', because each starts with a whole clock cycle at the point's CLK transition.

### Path and constraint sigma

A setup or hold time varies apart from the path that it checks, so a timing engine adds the two sigmas as a statistical sum, sqrt(sigma_path² + sigma_H²), where the path's own sigma is the statistical sum of its launch and capture sides (Accurate Signoff with Advanced Variation Methodology, the slides on statistical constraint variation). The linear sum sigma_path + sigma_H overstates it most when the two are equal, by sqrt(2) - 1 = 41.4%, which the slides round to 40%. `check_sigma` in `src/jetskew/stats/moments.py` gives the slack sigma of a check. Setup takes the late launch and early capture sigmas, hold the early launch and late capture, and both take the constraint's late sigma, because a larger setup or hold time always eats slack. `tests/test_check_sigma.py` recomputes the largest pessimism and holds every side to unequal early and late inputs in both orders.

## Gates between grid points

Two gates compare tables with direct runs at four unseen points per arc, which lie inside grid intervals and are on no table. The nominal gate holds the bilinearly interpolated NLDM delay and slew to the direct nominal run. The LVF gate holds the interpolated std dev, mean shift and early and late sigma to the moments of the same 200 samples measured at the unseen point. A sample deck evaluates all points with one mismatch draw, so the sampling error is shared and largely cancels. Both bounds are 5% or 2 ps, whichever is larger. A nominal miss fails the run. An LVF table that misses is left out of the library and must stand in `signoff/pending` with its error.

## Early and late sigma

The `ocv_sigma_*` tables are distances from the nominal value, which is what a reader that adds a sigma to the NLDM value needs. Each is a third of the distance from nominal to the 0.135% or 99.865% quantile of the Pearson type III distribution with the measured mean, std dev and skewness. Each is therefore the mean-referenced sigma minus (early) or plus (late) a third of the mean shift, so a mean shift against the skew can make early the larger. For example edfxtp_1 delay rise at g60 has a skewness of +0.068 and a mean shift of -9.10 ps, and its tables give an early sigma of 77.65 ps against a late sigma of 76.22 ps (`reports/tt/sky130_fd_sc_hd__edfxtp_1.md`), although the slow tail of the distribution is the longer one. This is not a swap of early and late. `tests/test_moments.py` computes the edfxtp_1 case by hand.

## Standard errors

Every direct moment in the reports carries its standard error, written as x ± e. The mean shift's is s / sqrt(n), which holds for any distribution because the nominal value is fixed. The std dev, the skewness and the early and late sigmas take the bootstrap's standard error (`scipy.stats.bootstrap`, 2000 resamples, numpy seed 70001), because their analytic forms assume a normal distribution.

A shift or a skewness within two standard errors of zero should be read as consistent with zero, and one further out is worth checking against the draws of the leading parameter. On dfxtp_4 CLK to Q rise at g60 (1.5 ns clock transition, 0.0005 pF) the reference set gives a mean shift of +7.41 ± 5.15 ps and a skewness of +0.519 ± 0.156 (`reports/tt/sky130_fd_sc_hd__dfxtp_4.md`). Almost all of that spread comes from the threshold of one transistor, `x28`, at about 77 ps per sigma, and the 200 committed draws of its z happen to have a mean of +0.077, a standard deviation of 0.954 and a skewness of +0.40. So about 6 ps of the shift and most of the skewness belong to the draws, although the skewness lies 3.3 standard errors from zero. The fit, which integrates the normal mismatch instead of sampling it, gives +1.50 ps, 77.34 ps and +0.082 there (`build/fit/tt/sky130_fd_sc_hd__dfxtp_4.csv`), and its figure is the one to take where its paired gate holds.

## Skewness bound

The specification bounds the fit's skewness error at 0.4 and asks for the reason. For n normal samples the standard error of G1 is sqrt(6 n (n - 1) / ((n - 2)(n + 1)(n + 3))), which at n = 200 is 0.1719 (`tests/test_fit.py`). The bound is therefore 2.3 standard errors of a direct 200-sample estimate. A direct estimate lies within 0.4 of the true skewness about 98% of the time, and a flipped sign on a skewness above 0.2 puts a figure past the bound. The bootstrap on our own samples gives a larger figure where the values have heavy tails. The largest is 0.234, on sdfxtp_1 delay rise at g03 (skewness +0.385, `reports/tt/sky130_fd_sc_hd__sdfxtp_1.md`), against which 0.4 is 1.7 standard errors. Because the fit gate is paired, the direct figure and the fit share their z draws and most of this sampling error cancels in the comparison, so the bound then measures the fit.

## Sensitivity fit

Use case 2 predicts the moments of every clock to output arc at points where nothing was simulated with mismatch or with a parameter offset, from 60 training samples. It is built on all six cells, rise and fall, delay and slew, in both select states of sdfxtp_1.

| set | decks | points | committed in |
|---|---|---|---|
| training | seeds 10001 to 10060, one deck per sample, with the z read-back | the training grid: positions 0, 2, 4 and 6 of both shipped axes and the added positions 3.6 and 4.75 (36 points) | `data/tt/training/` |
| sensitivity | two nominal decks per mismatch parameter, the parameter one sigma up and one sigma down (`alter` of the instance's `delvto`, `altermod` of a special_nfet_01v8 instance's own model), the offset read back, at half the window's transient step | the same 36 training points | `data/tt/sensitivity/` |

Each one-sigma deck reads the mismatch back, and a deck that moved any parameter but its own fails.

A position between shipped positions i and i + 1 is the geometric blend of their values, so 3.6 is 0.2021 ns of transition and 4.75 is 0.5281 ns on every cell; on the load axis the values follow each cell's own axis. A training point with an added value is labelled `x<row><column>`, with `a` for 3.6 and `b` for 4.75 (`xa4`, `x4b`). An added value must lie at least 20% away, as a ratio, from every judged value of its axis (positions 3 and 5 and the unseen points' values), and positions 3 and 5 are refused (`config/samples.toml` `[points]`).

### What the fit reads

The prediction at any point reads the training samples, the one-sigma decks at the training points and the nominal values at the training points, and nothing else that was simulated with mismatch or an offset. The judged points are the slice points with position 3 or 5 in either axis and the four unseen points. The nominal value at a judged point is not part of the model, because the fit predicts y - nominal. `tests/test_fit_data.py::test_no_judged_point_reaches_the_fit` removes every column of a point outside training from the one-sigma, training and nominal inputs of dfxtp_4 and gets the same choice and the same predicted moments at every judged point, to the last digit.

At each training point, quantity and edge, scikit-learn's `RidgeCV` fits y - nominal less the part that the one-sigma decks give, on all linear terms plus the squares and cross products of the two or three parameters with the largest a_k². The count is the smallest that keeps the leave-one-out residual over sqrt(60) within a third of the 1 ps bound (`build/fit/tt/<cell>.sizing.csv`). a_k is half the difference of a parameter's two one-sigma decks. What the fit carries between training points is one of two:

| carried | the model at a training point |
|---|---|
| `linear` | a_k z_k of the one-sigma decks plus the fitted corrections |
| `none` | the fitted coefficients alone |

The curvature of the one-sigma decks (half their second difference) is not carried, because the decks run at half the step of the nominal deck that it would be taken against, and the step moves a nominal value by up to 1.1 ps (Time step below).

Each is carried as one quadratic in z (its constant, linear terms, B and residual variance), by a surface over transition and load: `bilinear`; `smooth`, the least-squares polynomial of degree 2 in each axis over the whole training grid (solved with `scipy.linalg.lstsq`); or `spline`, the natural cubic spline through every training value in each axis (`scipy.interpolate.CubicSpline`). Each takes the axes on a linear or a logarithmic scale. The residual variance is always carried bilinearly, so it stays positive. At any point the model is that quadratic, with the residual as an independent normal term. 20,000 Latin hypercube draws (`scipy.stats.qmc.LatinHypercube`, seed 50001) give the predicted moments on the full grid and at the unseen points, in `build/fit/tt/<cell>.csv` and `.md` (committed for dfxtp_4 as `reports/tt/sky130_fd_sc_hd__dfxtp_4.fit.md`).

The draws are paired by rank after the Latin hypercube (Iman and Conover's restricted pairing, `restricted_pairing` in `src/jetskew/stats/fit.py`), which permutes each column so that no two correlate and keeps one value per stratum in each column. A Latin hypercube alone pairs the parameters at random, so the cross products of two parameters that both carry variance keep the sampling error of plain random draws.

### Choice by cross-validation

What is carried, the surface and the axes' scale (12 candidates) are chosen per arc on the training points alone (`src/jetskew/stats/crossval.py`). Each inner row and each inner column of the training grid is left out in turn, the fits at the other training points are carried to it, and the exact moments of the carried model there are compared with those of the left-out point's own fit. The candidate with the least worst share of its limit is taken. The bound is split (design review U2): the cross-validation error may take half of it (0.5 ps of mean shift and std dev, 0.2 of skewness), and the fit's noise, the residual over sqrt(60), a third. An arc that misses either share is left out of the fitted table and stands in `signoff/pending` as `scope:fit:<cell>/<arc>_<quantity>_<edge>` with the cross-validation figure as its reason. A left-out row spans two intervals of the training grid, so the cross-validation judges a wider step than any the model bridges.

With positions 0, 2, 4 and 6 alone, every delay arc of the six cells missed half the bound when position 2 or 4 of one axis was left out (by up to 1.32 ps of std dev on edfxtp_1 delay fall, with transition 0.28 ns left out), and edfxtp_1 slew fall by 1.82 ps with load position 4 left out (`python3` on the committed 16-point sets in the session of 2026-12-24, not kept). The sensitivities bend between 0.05 and 0.5 ns of transition and at the lower loads, so positions 3.6 and 4.75 were added on both axes, where a straight line between the shipped training positions bends most. Position 1 was not taken: with the committed one-sigma decks at positions 0, 1, 2, 4 and 6, leaving out position 1 changed the linear std dev by at most 0.09 ps on any arc. A first run with positions 1, 3.6, 4.75 and 5.25 added (64 points) was stopped after about 26 one-sigma decks of dfxtp_4, because at 96 core-seconds a deck the two sets would have taken about 22 core-hours.

On the 6 by 6 training grid (36 points) 21 of the 28 arcs meet the split and 7 do not: dfrtp_1 delay fall, both select states of sdfxtp_1 delay fall, edfxtp_1 delay fall and slew fall, dlxtp_1 delay rise and dlclkp_2 slew fall. They are left out of the fitted table and stand in `signoff/pending` with their cross-validation figure. Four of them miss with transition 0.528 ns (position 4.75) left out, where the fold spans 0.28 to 1.5 ns, by up to 0.77 ps of std dev against 0.5, and three with a load left out. Every arc meets the noise share; the closest is dlclkp_2 at 0.329 ps of residual over sqrt(60) against 0.333. The `spline` surface was added to the candidates after the cross-validation of dfxtp_4 and dfrtp_1 on this grid, where `bilinear` and `smooth` missed on every delay arc with the top row left out; the scratch runs that showed that also printed those two cells' paired gate, which passed. The choice per arc is in Figures and in `reports/tt/<cell>.md`.

The scratch runs on the committed 16-point sets, before positions 3.6 and 4.75 were added, computed the paired gate of all six cells beside the cross-validation (dfxtp_4 paired std dev worst +0.86 ps at g30). The added positions were chosen from the cross-validation and the linear terms at the training positions, not from that gate. A probe of the committed data (architecture, Sensitivity fit, 2026-12-23) had already scored 14 variants of the interpolation on the reference sets before this design: the linear terms of each judged point's own one-sigma decks (worst paired std dev 0.38 ps), the linear terms of the 16 training points' decks interpolated bilinearly (`linear`, `bilinear`, linear axes here; worst 0.998 ps, edfxtp_1 delay fall at g35), the fitted coefficients alone (`none`; two edfxtp_1 arcs missed, std dev -1.25 ps at g53 and skewness -0.402 at g30), a cubic through the four training positions (856 ps against 18 ps at u3), and logarithmic axes (2.6 to 12 ps high). So for those candidates the gates below are not an independent test of the reference sets.

### Gates

Two gates hold the prediction, at every slice point with position 3 or 5 in either axis and at the four unseen points, after the choice is fixed:

| gate | compares | bound |
|---|---|---|
| paired | the fit at each reference sample's own z, with the residual variance added, against the 200 direct values of the same samples | std dev and mean shift 1 ps, skewness 0.4 (the specification's) |
| draws | the 20,000-draw mean shift, std dev and skewness against the fitted quadratic's exact moments (mean c0 + tr B, variance a·a + 2 tr B² plus the residual, third central moment 6 aᵀBa + 8 tr B³), at every grid and unseen point | a quarter of the paired bound |

An arc whose fit misses either gate is left out of the fitted table and must stand in `signoff/pending` as `scope:fit:<cell>/<arc>_<quantity>_<edge>`. `make views` fails on a miss that is not listed and on a listed arc that passes. The cross-validation of each arc, every candidate's worst share, the fits at the training points and both gates are in `reports/tt/<cell>.md`.

### Cost

`make fitbench` ran 4 decks of each kind for dfxtp_4 in one pool of 4 workers (2026-12-24): a reference deck of 13 points took 13.1 core-seconds, a training deck of the 36 training points 22.3, a one-sigma deck of the same points at half the step 40.5, and a Monte Carlo deck of the full 7 by 7 grid 34.2. The fit's sets (60 training decks and 76 one-sigma decks, 4,416 core-seconds) cost 1.69 times the reference set of 200 samples (2,621) and 0.65 times a reference set of 200 samples on the full 7 by 7 grid that the fit covers (6,831). On all six cells the training and one-sigma sets took 10,635 and 22,023 core-seconds (`reports/tt/runs.md`). The one-sigma decks run at the training points only; on the 53 points of the former design they took 18,566 core-seconds at the window's step.

### Time step

The clock to output decks take their transient step from the window: a twentieth of the shorter of the clock ramp and an estimate of the output's, between 1 and 20 ps. `make stepbench` simulates, at g55, g66 and g22 of dfxtp_4, the nominal deck and the decks with `x28.delvto` one sigma up and down (the parameter with the largest linear term of delay fall at g66), at the window's step, half of it and a quarter of it.

From the window's step to a quarter of it, the nominal delay at g55 falls by 1.11 ps on the output fall and 0.58 ps on the rise, at g66 by 0.65 and 0.49 ps, and at g22 by at most 0.01 ps; the nominal slews move by at most 0.38 ps. The linear term of `x28.delvto` moves by at most 0.058 ps on a delay (g66 delay fall, 76.2 ps per sigma) and by 0.112 ps on the slew fall at g55, a term that is itself 0.112 ps at the window's step and 0.000 at a quarter of it. At half the step no linear term lies more than 0.011 ps from its value at a quarter. The one-sigma decks therefore run at half the window's step (`[sensitivity] step_divisor = 2` in `config/samples.toml`); at the three points the nine decks took 16.0, 17.9 and 22.5 core-seconds at the three steps (`make stepbench` on dfxtp_4 with 2 workers, 2026-12-24).

The reference, training and nominal decks keep the window's step, and a change there would make new sets. Their nominal delays are up to 1.11 ps slow at g55, where the between-points gate allows 32 ps (5% of 646 ps), and the kit's comparison 10%. A linear term moves by at most 0.058 ps on a delay, within a tenth of the fit's 1 ps bound, and the 0.112 ps slew term adds its square to a variance, so it moves a std dev by far less. Both lie within a tenth of the gates' bounds, so the step of those sets is left to a later issue.

## OpenSTA and the LVF groups

`make staread` times each arc alone in OpenSTA's three pocv modes, on the library as written and on a sigma-only copy that keeps the NLDM tables and the early and late `ocv_sigma_*` tables but no std dev, mean shift or skewness group. Each group is doubled and removed in turn, and the reported arrivals are matched with formulas of the written tables (`reports/tt/sta_read.md`). OpenSTA 3.1.0 reads both copies without a warning.

| copy | `scalar` | `normal` | `skew_normal` |
|---|---|---|---|
| as written | nominal | nominal ± q std dev | nominal + shift ± sd (q + (q² - 1) G1 / 6) |
| sigma-only | nominal | late: nominal + q late sigma, early: nominal - q early sigma | nominal |

OpenSTA therefore uses every written clock to output group in some copy and mode. The early and late sigmas reach the arrival only where an arc has no std dev group, and then they are read as distances from nominal, as we write them. In `skew_normal` the early arrival of the library as written comes out with the skew term of the wrong sign (design review R9).

Setup and hold checks are timed the same way (`tcl/sta_check.tcl`), with the related pin on a 2 ns clock, the constrained pin from a port with an input delay on that clock, setup as the max path and hold as the min path. OpenSTA 3.1.0 reads `rise_constraint` and `fall_constraint` in every mode and uses none of the eight constraint LVF groups in any mode or copy, without a warning. Its binary looks them up as `ocv_*_constraiint`. In a control copy with the groups renamed to that spelling, `normal` mode adds 3 std devs to the setup or hold time and `skew_normal` adds the mean shift and the skewed term. We write Liberty's names. The eight constraint LVF groups stand in `signoff/pending` as `scope:json:*` until the JSON and its playback take them, and the study fails unless those groups stand there and no other group does.

## Planted faults

The four Liberty faults of the specification are patches under `tests/faults/`, which sign-off applies to a copy of the project (`[[fault]]` in `signoff/jetskew.toml`). They flip the sign of the skewness, write zeros for the mean shift of the delay rise arc (up to 8.3 ps on dfxtp_4, `reports/tt/sky130_fd_sc_hd__dfxtp_4.md`), swap early and late, and write the std dev in ps. In each copy the Liberty read-back test writes every cell from the committed data and must fail on a value outside the read-back bound of 0.1% or 0.01 ps.

## Figures

Per cell, from `make test` on the committed data, 2026-12-22 (printed by `make figures`). Errors between points are the worst against their bound over the four unseen points, rise and fall, delay and slew.

| cell | arc | samples | failed runs | LVF points | nominal between points, worst | LVF between points, worst | LVF tables left out |
|---|---|---|---|---|---|---|---|
| dfxtp_4 | clk_q | 200 | 0 | 3 by 3 | -5.15 ps (-1.17%) at u2, delay rise, bound 21.95 ps | +1.08 ps at u3, delay rise early_sigma, bound 2.00 ps | none |
| dfrtp_1 | clk_q | 200 | 0 | 4 by 4 | -5.70 ps (-1.14%) at u2, delay fall, bound 24.95 ps | +1.07 ps at u2, delay rise late_sigma, bound 2.00 ps | none |
| sdfxtp_1 | clk_q | 200 | 0 | 4 by 4 | -5.04 ps (-1.19%) at u2, delay fall, bound 21.26 ps | +1.92 ps at u3, delay rise late_sigma, bound 2.49 ps | none |
| edfxtp_1 | clk_q | 200 | 0 | 4 by 4 | -6.56 ps (-1.31%) at u2, delay fall, bound 25.08 ps | +1.23 ps at u0, slew fall late_sigma, bound 2.00 ps | none |
| dlxtp_1 | gate_q | 200 | 0 | 4 by 4 | -4.42 ps (-1.16%) at u2, delay fall, bound 19.02 ps | +0.63 ps at u0, delay rise early_sigma, bound 2.00 ps | none |
| dlclkp_2 | clk_gclk | 200 | 0 | 4 by 4 | -7.16 ps (-2.18%) at u2, delay fall, bound 16.40 ps | +1.05 ps at u3, delay fall late_sigma, bound 2.00 ps | none |

Kit median error from `signoff run` (jetskew, PASS): 4.2683 % (at most 10), the median of 1176 entries; sky130_fd_sc_hd__dfrtp_1 is furthest, at 7.14%. The constraint tables against the kit's, a goal of the same run: 14.769 (at most 20) (pass). From `.ci/run` on a clean clone of commit af09fe2, 2026-12-25.

The sensitivity fit per arc, from `make library WORKERS=8` and `python3 -m jetskew.cli views --workers 8` on the committed sets with the 6 by 6 training grid, 2026-12-24 (printed by `make figures`): the chosen candidate, its worst cross-validation share of half the bound, the worst paired error of each figure and the worst draws error against its bound. Every arc passes both gates; the 7 marked miss fail the cross-validation, are left out of the fitted table and stand in `signoff/pending`.

| cell | arc | quantity | edge | chosen | cross-validation, worst share of half the bound | mean shift, worst (ps) | std dev, worst (ps) | skewness, worst | draws, worst share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| dfxtp_4 | clk_q | delay | fall | none, spline, linear | 0.70 | -0.68 at u3 | +0.33 at g63 | -0.025 at u1 | 0.18 | pass |
| dfxtp_4 | clk_q | delay | rise | linear, spline, linear | 0.43 | +0.25 at u3 | +0.14 at g63 | -0.056 at g03 | 0.16 | pass |
| dfxtp_4 | clk_q | slew | fall | none, smooth, linear | 0.41 | -0.09 at g63 | -0.34 at u3 | +0.189 at g30 | 0.20 | pass |
| dfxtp_4 | clk_q | slew | rise | linear, bilinear, linear | 0.35 | -0.07 at u3 | -0.03 at g36 | -0.072 at u0 | 0.20 | pass |
| dfrtp_1 | clk_q | delay | fall | linear, bilinear, linear | 1.42 | -0.16 at g65 | +0.45 at g30 | -0.100 at g03 | 0.28 | miss |
| dfrtp_1 | clk_q | delay | rise | linear, spline, linear | 0.74 | +0.18 at g56 | +0.32 at g65 | -0.101 at g03 | 0.29 | pass |
| dfrtp_1 | clk_q | slew | fall | none, smooth, linear | 0.93 | +0.24 at g55 | -0.52 at u3 | +0.090 at g30 | 0.09 | pass |
| dfrtp_1 | clk_q | slew | rise | linear, bilinear, linear | 0.10 | -0.10 at g65 | +0.02 at g56 | -0.048 at u1 | 0.03 | pass |
| sdfxtp_1 | clk_q_sce0 | delay | fall | none, spline, linear | 1.16 | -0.78 at u3 | +0.23 at g33 | -0.023 at g03 | 0.11 | miss |
| sdfxtp_1 | clk_q_sce0 | delay | rise | linear, spline, linear | 0.59 | -0.25 at g36 | -0.37 at u3 | -0.098 at u0 | 0.26 | pass |
| sdfxtp_1 | clk_q_sce0 | slew | fall | linear, bilinear, linear | 0.37 | -0.15 at g55 | +0.04 at g56 | -0.124 at u1 | 0.32 | pass |
| sdfxtp_1 | clk_q_sce0 | slew | rise | linear, bilinear, linear | 0.20 | -0.03 at g55 | -0.03 at g56 | -0.024 at g53 | 0.05 | pass |
| sdfxtp_1 | clk_q_sce1 | delay | fall | none, spline, linear | 1.14 | -0.74 at u3 | -0.22 at u3 | -0.033 at g03 | 0.11 | miss |
| sdfxtp_1 | clk_q_sce1 | delay | rise | linear, spline, linear | 0.59 | -0.25 at g36 | -0.37 at u3 | -0.098 at u0 | 0.26 | pass |
| sdfxtp_1 | clk_q_sce1 | slew | fall | linear, bilinear, linear | 0.38 | -0.16 at g55 | +0.04 at g56 | -0.110 at g50 | 0.13 | pass |
| sdfxtp_1 | clk_q_sce1 | slew | rise | none, bilinear, linear | 0.20 | -0.03 at g55 | -0.03 at g63 | +0.019 at g50 | 0.05 | pass |
| edfxtp_1 | clk_q | delay | fall | none, bilinear, linear | 1.24 | +0.20 at g50 | -0.68 at g53 | -0.150 at g03 | 0.27 | miss |
| edfxtp_1 | clk_q | delay | rise | linear, spline, linear | 0.76 | +0.19 at u3 | +0.35 at g63 | -0.065 at g03 | 0.12 | pass |
| edfxtp_1 | clk_q | slew | fall | none, bilinear, linear | 1.49 | -0.43 at g55 | -0.54 at g33 | -0.395 at g30 | 0.28 | miss |
| edfxtp_1 | clk_q | slew | rise | none, bilinear, linear | 0.18 | -0.07 at g56 | -0.04 at g03 | +0.022 at g63 | 0.18 | pass |
| dlxtp_1 | gate_q | delay | fall | linear, spline, linear | 0.85 | -0.21 at g65 | +0.32 at g63 | +0.037 at g30 | 0.42 | pass |
| dlxtp_1 | gate_q | delay | rise | none, bilinear, linear | 1.53 | -0.24 at g35 | -0.49 at u3 | -0.091 at g03 | 0.26 | miss |
| dlxtp_1 | gate_q | slew | fall | none, bilinear, linear | 0.45 | +0.22 at g65 | -0.07 at u3 | +0.165 at g30 | 0.07 | pass |
| dlxtp_1 | gate_q | slew | rise | linear, bilinear, linear | 0.15 | +0.04 at g63 | -0.03 at g53 | -0.051 at g50 | 0.09 | pass |
| dlclkp_2 | clk_gclk | delay | fall | linear, bilinear, linear | 0.68 | +0.20 at u3 | -0.08 at g50 | -0.071 at g35 | 0.32 | pass |
| dlclkp_2 | clk_gclk | delay | rise | linear, spline, linear | 0.50 | -0.13 at g63 | -0.39 at u3 | -0.093 at g05 | 0.20 | pass |
| dlclkp_2 | clk_gclk | slew | fall | linear, bilinear, linear | 1.28 | -0.11 at u3 | -0.18 at u3 | +0.206 at g53 | 0.34 | miss |
| dlclkp_2 | clk_gclk | slew | rise | linear, bilinear, linear | 0.59 | +0.10 at g55 | -0.07 at g30 | -0.116 at g30 | 0.21 | pass |

| figure | value | run |
|---|---|---|
| `.ci/run` on two cores | 29 min 42 s, green, 645 passed and 3 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), with the Python packages already installed. `make resim` sent its 99 decks to one pool, with the nominal constraint grids in the polarity each table takes and one search per table of the dfxtp_4 D, sdfxtp_1 D and SCD reference sets. `make staread` wrote `reports/tt/sta_read.md` again with the new sdfxtp_1 constraint LVF groups, which was committed afterwards. The specification allows 60 minutes and the design 45 | clean clone of commit 3e3c834, empty HOME, `taskset -c 0,1`, 2026-12-24 |
| `.ci/run` on two cores, again | 30 min 13 s, green, 645 passed and 3 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), and the clone unchanged afterwards | clean clone of commit 7ce752c, empty HOME, `taskset -c 0,1`, 2026-12-24, with the SCE reference job running on the other six cores |
| `.ci/run` on two cores, with the SCE reference set | 30 min 25 s, green, 646 passed and 3 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), the constraint goal at 15.281% against 20, `make resim` with 100 decks in one pool, and the clone unchanged afterwards | clean clone of commit c55838d, empty HOME, `taskset -c 0,1`, 2026-12-24, with the fit's training job (`python3 -m jetskew.cli training --workers 8`) on cores 2 to 7 |
| `.ci/run` on two cores, with the fit on the training points alone | 28 min 40 s, green, 789 passed and 2 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), `make resim` with 106 decks in one pool (training samples 10001 and 10002 on the 36 training points, and the nominal decks of the training points off the grid), and the clone unchanged afterwards | clean clone of commit d4522de, empty HOME, `taskset -c 0,1`, 2026-12-24, the other six cores idle |
| `.ci/run` on two cores, with both GATE histories | 39 min 53 s, green, 805 passed and 2 listed misses, both sign-off runs SIGNOFF PASS (lock N/A in the clone), the constraint goal at 14.892% against 20, `make resim` with 106 decks in one pool (the dlclkp_2 GATE nominal grid in the history each table takes, whose transients each simulate a clock cycle first), and the clone unchanged afterwards | clean clone of commit 32a7eed, empty HOME, `taskset -c 0,1`, 2026-12-25 |

The runs behind the committed sets and the probes behind the design choices, with their commands, workers, dates and times, are kept by hand in `reports/tt/runs.md`, which no make target writes.
