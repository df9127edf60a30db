# jetskew

jetskew produces reference moment-based variation data for sky130_fd_sc_hd sequential cells. For every timing arc and grid point it reports the nominal value, mean, mean shift, standard deviation and skewness, measured by our own ngspice Monte Carlo runs on the kit's C-extracted transistor netlists. The numbers reach the user as Liberty with NLDM and LVF tables, as per-sample tables under `data/`, and as a short report per cell under `reports/`.

The first cell is sky130_fd_sc_hd__dfxtp_4 at tt, with CLK to Q rise and fall on the 3 by 3 slice of the shipped 7 by 7 grid (indices 0, 3 and 6 of each axis) from 200 samples.

## Set-up

The main job, on the default cell and corner (dfxtp_4 at tt):

    pip install -e ".[test]" && make library

The tests, as CI runs them:

    pip install -e ".[test]" && make test

`make library` resumes from the committed per-sample tables: a sample whose row was made by the same deck is not simulated again.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread |
| `signoff` | the project's sign-off; `make test` ends with `signoff run signoff/jetskew.toml` |
| OpenSTA, Yosys | read by `signoff` |
| Python 3.11 | numpy, scipy, pandas, scikit-learn, liberty-parser, matplotlib, tqdm, pytest |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`.

## Models and netlists

Device models come from `libs.tech/combined/sky130.lib.spice` of sky130A. Nominal values use its section `tt`. Monte Carlo samples use the mismatch-enabled section `tt_mm`, which sets `MC_MM_SWITCH=1` so that every transistor draws its own local mismatch. The netlist is the one `signoff extract signoff/jetskew.toml` writes to `build/extracted/`.

Each deck reads back the mismatch of every transistor (`delvto` of nfet_01v8 and pfet_01v8_hvt, and `vth0`, `toxe` and `voff` of special_nfet_01v8) and stores it as a normalised draw z beside the sample's values.

## Flow

| target | what it does |
|---|---|
| `make library` | kit facts, nominal grid, reference samples, moments, report, Liberty, merge |
| `make resim` | simulates the nominal tables and reference samples 1 to 4 again and holds them to the committed values within 0.1 ps |
| `make views` | moments, report and Liberty from the committed samples and fresh nominal runs, then the off-grid gate |
| `make merge` | joins `build/lib/tt/cells/*.lib` into `build/lib/tt/jetskew__tt.lib` |
| `make bench` | five samples as one deck per sample and as one deck per point, with the ratio of their core-seconds |
| `make test` | unit tests, `resim`, `views`, `signoff` |

Open items stand in `signoff/pending`, which CI prints.

## Figures

| figure | value | run |
|---|---|---|
| reference samples, dfxtp_4 CLK to Q | 200 (seeds 1 to 200), 0 failed | `make library`, 2026-12-22, 7 workers on 8 cores, 7 min 17 s |
| off-grid largest error, nominal delay and slew at the four unseen points | 7.61 ps (0.97%) on CLK to Q fall delay at point u3, bound 39.4 ps; largest in percent 1.17% at u2 | the same run, `reports/tt/sky130_fd_sc_hd__dfxtp_4.md` |
| sign-off | SIGNOFF PASS (liberty, reference, logic, arcs) | `signoff run signoff/jetskew.toml` in `.ci/run` on a clean clone, 2026-12-22 |
| `.ci/run` on two cores | 1 min 43 s, green, with the Python packages already installed | clean clone, empty HOME, `taskset -c 0,1`, 2026-12-22 |
| one deck per point against one deck per sample | 3.95 times the core-seconds (332.5 s against 84.2 s), values equal | `make bench`, 5 samples of 13 points, 2026-12-22, 8 workers |

One deck per sample loads the models and the cell once and then alters the sources and the load between points, which keeps the sample's mismatch. That is why the per-point decks cost about four times as much.
