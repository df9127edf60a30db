Design review
=============

The plan was reviewed before design work against the requirements. The findings below are those of the first review, numbered as there. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. Where the part is not built yet, the row names the issue that builds it, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fit gate judged the noise of a 200-sample direct estimate. CLK to Q on dfxtp_4 has a std dev of 73 to 75 ps at 1.5 ns clock transition (``reports/tt/sky130_fd_sc_hd__dfxtp_4.md``), so the standard error of the direct mean is about 5 ps against a 1 ps bound.
     - high
     - The gate is paired: the fit is evaluated at each reference sample's own z vector, which the reference set stores beside its values.
     - ``checks.fit.fit_cell`` in ``make views`` on the committed sets, at every slice point with position 3 or 5 in either axis and the four unseen points; the "Paired gate" table of each ``reports/tt/<cell>.md``. The constraint fit is not built yet (``scope:check:fit:constraints``).
   * - R2
     - A fixed bisection bracket of nominal plus and minus 200 ps covers only 2 to 3 sigma of setup at 1.5 ns related transition.
     - high
     - Bracket centred on the sample's own prediction, stepped outward, Illinois search to 0.5 ps. As built after U1, the first search of each figure in a sample is its nominal value plus and minus 256 ps and a later one the sample's own prediction plus and minus 4 ps, and an end that agrees moves outward with the half-width doubled, up to 4 ns either side.
     - ``tests/test_search.py``: roots 1 ns beyond the prediction are found by doubling, and a figure with no sign change within 4 ns fails with its reason. The dfxtp_4 D reference set of the search on the lattice: 0 of its 16,000 searches failed, none at (1.5 ns, 1.5 ns), where the setup rise std dev is 108.4 ps.
   * - R3
     - CI could not rebuild the views or gates from an empty cache.
     - high
     - Per-sample values, z vectors and deck hashes of every set are committed under ``data/``. ``make test`` simulates the nominal tables and reference samples 1 to 4 again and holds them to the committed values within 0.1 ps, then writes the views from the committed data.
     - ``make resim`` and ``make views`` in ``.ci/run`` on a clean clone.
   * - R4
     - The constraint budget was 2.8 times too low.
     - high
     - One deck per sample, short windows, resumable jobs per pin; the budget is measured once the decks exist.
     - Clock to output measured in the README (``make bench``). Constraints: the budget table in the README (Setup and hold budget), measured on the dfxtp_4 D reference set.
   * - R5
     - The pushout criterion had no outcome for the disabling edges of the dlclkp_2 enable.
     - high
     - Outcome judged on the GCLK pulse of the cycle.
     - ``tests/test_criterion.py``: a GCLK pulse with each edge just inside and just past 10% of its delay, and a blocked pulse just under and just over 10% of VPWR. The nominal run of dlclkp_2 GATE: 52 searches, every check and edge, none failed (``reports/tt/sky130_fd_sc_hd__dlclkp_2.constraints.md``).
   * - R6
     - Playback by capture rate could not see a skewness flip, an early and late swap or a small mean shift.
     - high
     - Playback repeats the per-sample measurement on fresh seeds and compares every JSON figure within 3 standard errors.
     - Not built yet: ``scope:check:playback``.
   * - R7
     - OpenSTA 3.1.0 in ``normal`` mode takes the std dev group and ignores the sigmas and the mean shift.
     - medium
     - ``tcl/sta_read.tcl`` times a one-arc design per arc in ``scalar``, ``normal`` and ``skew_normal`` modes, and each group is doubled or removed in a copy of the library. OpenSTA 3.1.0 uses the std dev group in ``normal`` mode and adds mean shift and skewness in ``skew_normal``. It uses the ``ocv_sigma_*`` groups only in a sigma-only copy without std dev, mean shift and skewness, in ``normal`` mode. A group that OpenSTA uses in no copy and no mode stands in ``signoff/pending`` as ``scope:json:*`` until JSON and playback take it.
     - ``make staread`` in CI on the merged library and its sigma-only copy, ``reports/tt/sta_read.md``; ``tests/test_staread.py`` compares the three modes' delays with hand values from the library's tables at one point, and times a one-buffer library with sigma groups only.
   * - R8
     - The Cornish-Fisher early sigma folds back above G1 = 1 and turns negative at G1 = 2.4 with sd 4 ps and shift 1.6 ps.
     - medium
     - Early and late come from Pearson type III quantiles, which are monotone. A distance of zero or less raises ``NonPositiveSigma`` and the table is left out and listed.
     - ``tests/test_moments.py``: G1 of plus and minus 1.5 and 2.4 with shifts of both signs, and cases just past zero distance on each side.
   * - R9
     - OpenSTA ``skew_normal`` may put the early point on the wrong side for a positive skew.
     - medium
     - The path check compares early and late arrivals separately.
     - Not built yet: ``scope:check:timed_paths``.

Second review
-------------

A second reading of the plan, with no simulation, found six more cases. They are numbered S1 to S6 as in that review. Cases S1 and S2 concern parts that are not built yet, so their rule is written into the part's row in ``signoff/pending`` and is taken up when the part is built. S5 and S6 came with the fit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - S1
     - A rising GATE hold on dlclkp_2 judged by "both GCLK edges within 10%" fails for a safe late edge (no pulse) and passes an early edge that enables the clock, so the search finds the setup boundary instead.
     - Hold is judged by the old GATE value. A rising GATE passes while GCLK stays below 10% of VPWR; a falling GATE passes while both GCLK edges lie within 10% of their reference delays.
     - ``ConstraintBench.moves`` and ``tests/test_criterion.py::test_outcomes_follow_the_acted_value`` (rising GATE: setup passes the pulse, hold blocks it; falling GATE the reverse), and the same tests as R5.
   * - S2
     - Playback held to 3 standard errors at n = 100 accepts a std dev 15% high, a flipped skewness of 0.3 and a dropped 6 ps mean shift.
     - Playback runs on the reference seeds, so that sampling error cancels, against the specification's 5% or 2 ps, and every JSON value is read back against the moments.
     - Not built yet: ``scope:check:playback`` carries the rule.
   * - S3
     - The LVF tables hold only the 3 by 3 slice and were never checked between their points.
     - The LVF tables are interpolated bilinearly at the four unseen points and compared with the moments of the same 200 samples measured there, within 5% or 2 ps for std dev, mean shift and the early and late sigmas. A table that misses is left out of the library and must stand in ``signoff/pending``. Skewness has no time bound and is reported.
     - ``checks.between_points.lvf_errors`` with ``tests/test_gates.py``; the tables in ``reports/tt/*.md``. On the 3 by 3 slice, dlclkp_2, dfrtp_1 and sdfxtp_1 missed. dlclkp_2, dfrtp_1, sdfxtp_1, edfxtp_1 and dlxtp_1 were run on positions 0, 3, 5 and 6 of both axes and pass.
   * - S4
     - CI computed moments from committed samples that the current decks might no longer produce, because the row hashes were not compared.
     - ``make resim`` makes the deck text of every committed nominal and reference row without simulating it and fails on any hash that differs and on any seed that is missing, repeated or outside its set.
     - ``checks.hashes.committed_hash_problems`` and ``checks.hashes.nominal_hash_problems`` with ``tests/test_gates.py``; ``make resim`` in CI.
   * - S5
     - Three training transitions (indices 0, 3 and 6) cannot interpolate a sensitivity that follows the square root of slew within 1 ps at 0.65 ns.
     - Before the training runs, the interpolation is tried on nominal sensitivities over the full grid, and training transitions are added until it holds.
     - Covered by what covers U2 below: the cross-validation on the training points, which decides where training positions are added. As built, positions 3.6 and 4.75 are added on both axes.
   * - S6
     - The 20,000-draw predictions had no acceptance limit, so a draw generator that scaled z by 1.2 would pass.
     - The paired gate stays. The 20,000-draw mean, std dev and skewness are also compared with the exact moments of the fitted quadratic for independent standard normal z, within a quarter of the paired gate's bound (T1 below).
     - The draws gate in ``checks.fit.fit_cell`` at every grid and unseen point, in ``make views``; ``tests/test_fit.py::test_draws_scaled_by_a_fifth_fail_the_draws_check`` applies ``tests/cases/draws_scaled.patch`` (z scaled by 1.2) to a copy, where the check fails on the std dev.

Review of the fit plan
----------------------

The plan for the sensitivity fit and for setup and hold was read again once clock to output had landed on all six cells. Findings T1 and T2 of that review come from fits on the committed reference tables, and T3 and T4 from nominal probes on the kit's plain netlist. T5 concerns the playback plan. They are numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - T1
     - Cutting the fit to the parameters that carry 99% of the linear variance left a residual of about 7 ps at dfxtp_4 g63 (std dev 72.9 ps), and 15 of 40 random splits of the reference set (fit on 60, paired check on 140) missed 1 ps at that point. 20,000 plain random draws added 0.5 ps more.
     - Every linear term is kept, with the squares and cross products of the two or three leading parameters. The draws are a Latin hypercube (seed 50001) and are held to the fitted quadratic's exact moments within a quarter of the bound. As built, the fit also regresses only what the one-sigma linear sensitivities leave (T2), and the Latin hypercube is paired by rank (Iman and Conover), because without it the draws missed the quarter bound on the std dev at g66 of edfxtp_1 (+0.38 ps) and dlclkp_2 (-0.25 ps).
     - ``tests/test_fit_data.py::test_split_of_the_reference_set``: 20 fixed splits (numpy seeds 0 to 19) at dfxtp_4 g63, delay and slew, rise and fall, each a test case; 0 of the 80 miss, the worst errors are 0.18 ps of mean shift, 0.21 ps of std dev and 0.04 of skewness (``pytest -s``, 2026-12-23). The draws gate as for S6; ``tests/test_fit.py`` also holds the pairing to a case where the plain Latin hypercube misses. The draws gate as for S6.
   * - T2
     - Interpolated sensitivities could not be held to 1% of the simulated ones, because some change sign across the grid (dlclkp_2 CLK to GCLK fall, ``x9`` threshold).
     - The first fix was a pre-check of the interpolated sensitivities against each point's own one-sigma decks within a fifth of the bound, with the fit taking every point's own linear terms. That put the judged points' own decks in the model (W1 below) and is no longer part of the design. The sensitivities are judged as part of the fit's cross-validation on the training points instead (U2).
     - ``tests/test_fit_data.py`` checks the sign change of ``x9`` along the training rows at load position 0 and that the cross-validation judges dlclkp_2 delay fall in ps against half the bound. On the 6 by 6 training grid dlclkp_2 delay fall takes 0.68 of its cross-validation limit (``linear``, ``bilinear``) and passes both gates (README, Figures, 2026-12-24).
   * - T3
     - The SCE and DE side states come in two polarities with setup times about 100 ps apart, and a table on the faster one fails sign-off.
     - Nominal searches every polarity at every point and edge and the table takes the larger; the Monte Carlo searches that polarity. As built, the stored value is a polarity too where either value lets the pin decide (D, SCD, SCE): hold judged on a staying output alone came out 4 to 206 ps below the hold of a moving output across the grid, and sign-off failed six hold tables of dfxtp_4 and sdfxtp_1 on their first nominal run, by 10 to 22 ps at the point it simulates.
     - ``tests/test_setuphold.py``: the SCE table takes the slower polarity with unequal values in both orders, every committed table equals the largest polarity, and the SCE polarities differ by more than 50 ps at g00. ``tests/test_scan_constraints.py``: every case of the D, SCD and SCE reference decks reads back the side levels and stored value of the polarity its table takes, again with unequal values in both orders. The polarity of each point in ``reports/tt/*.constraints.md``, both polarities at every point in ``build/reports/tt/*.constraints.md``. Sign-off's ``arcs`` check on every constraint table.
   * - T4
     - Near the boundary the output slows and then does not move at all, so a secant on the delay has no value on the failing side, and the search needs 10 to 12 transients.
     - The search works on the output's crossing time clipped to the window's end, less the criterion's limit (or the excursion from the rail for a staying output). The Illinois step of the first version saved nothing on the dfxtp_4 D set (12.1 transients per search), so the search on the lattice bisects and narrows the first bracket by a prediction instead (U1). The budget is measured on the first pin.
     - ``tests/test_search.py``: figures with a flat failing side, a cliff (a staying output), a root outside the first bracket, no sign change, and too few transients, run in ngspice through the loop of ``templates/search.sp``. ``tests/test_criterion.py`` on synthetic waveforms through ``templates/criterion.sp``. Transients per search and the budget in the README.
   * - T5
     - Playback on the reference seeds at the JSON's own points runs the very decks that made the JSON, so each value is compared with itself and the check cannot fail.
     - Playback simulates the unseen points, which no JSON table holds, in decks of their own on the reference seeds, and holds the JSON tables interpolated there to the moments of those runs within 5% or 2 ps. The JSON values are read back against the moments apart from that, and the fresh-seed playback set is a reported score.
     - The playback report and a patched copy with one JSON table shifted by 6%. Not built yet: ``scope:check:playback``.

Review after the fit and the first constraint pin
-------------------------------------------------

The revised plan for the search, the fit, the JSON and CI was read again once the fit and the first constraint pin had landed. Findings U1 to U5 come from models and fits run on the committed data, with no new simulation, and are numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A search replayed in a deck of its own starts from nominal plus and minus 200 ps, but in the sample deck from a predicted bracket, and bisection can then end in another 0.5 ps interval. In a bisection model 63% of 20,000 replays differed by more than 0.1 ps, which would fail the 216 replays in CI on every run. The prediction also scaled the previous point's deviation by an unsigned ratio of std devs, while setup and hold of one sample correlate at -0.89 to -1.00, and this gave 10 transients per search instead of 8.
     - high
     - Bracket ends lie on a fixed 0.5 ps lattice and half-widths are 0.5 ps times a power of two. Any first bracket then returns the same least passing lattice value, and a replay must match it exactly. A prediction is carried only within one figure (setup or hold, rise or fall).
     - ``tests/test_constraint_deck.py``: one dfxtp_4 D sample searched at g11 from nominal plus and minus 256 ps and from the prediction made at a21 gives exactly equal values. ``tests/test_search.py``: one root found from three first brackets is the same lattice value, and the predicted centre with std dev ratios of 2 and 0.5. The dfxtp_4 D reference set searched again with the new decks agrees with every one of the first search's 16,000 values within 0.5 ps, one lattice step, and none lies beyond 1 ps (README, Setup and hold budget). ``make resim`` holds the constraint replays to the committed values exactly.
   * - U2
     - With the linear terms interpolated from the 16 training points, edfxtp_1 delay fall at g35 passed the 1 ps std dev bound at 0.998 ps, and it missed in 19 of 19 resamples of the 60 training rows (1.00 to 1.17 ps). Interpolation bias and fit noise each used part of the bound, and nothing limited their sum.
     - high
     - The bound is split. The interpolation error, measured by leave-one-position-out cross-validation on the training points, may take at most half of it, and the fit noise at most a third. Where the cross-validation takes more than half, training points are added (shipped positions other than 3 and 5, or off-grid values at least 20% from every judged value). An arc that still misses is left out and listed.
     - ``checks.fit.choose`` and ``stats.crossval`` in ``make views``: the cross-validation table per arc in each ``reports/tt/<cell>.md``, with every candidate's worst share, and the paired gate run after the choice. On the committed sets with positions 3.6 and 4.75 added to both axes (36 training points), 21 of 28 arcs meet the split and 7 miss it by up to 0.77 ps of std dev against 0.5 ps and stand in ``signoff/pending`` as ``scope:fit`` rows; every arc passes both gates (README, Figures, 2026-12-24). ``tests/test_crossval.py`` holds the split just under and just over half the bound and a third, the surfaces on synthetic grids, and the 20% clearance of an added training value.
   * - U3
     - Constraint training on 0.01, 0.1224745 and 1.5 ns has one inner value per axis. Leaving it out in cross-validation leaves a straight line, which tests the 0.01 to 1.5 ns span instead of the interval that holds 0.5 and 0.866 ns. With 200-sample sensitivities as a best case, the judged std dev errors reached -1.70 ps of the 2 ps bound.
     - high
     - Training takes five values per axis (0.01, 0.1224745, 0.3, 0.65 and 1.5 ns). That is 25 points and 100 searches per training sample, about 4 core-hours per pin.
     - The cross-validation and the paired gate of the constraint fit. Not built yet. The issue "The fit judged at points it never saw: training-point data only, the interpolation chosen by cross-validation" builds it, and the constraint fit stands in ``signoff/pending`` as ``scope:check:fit:constraints``.
   * - U4
     - With five more pins, CI on two cores came to about 864 constraint searches and 48 minutes before any path sample (nominal tables, one search per reference table, two playback seeds and two training samples of every set). Replays of whole samples would exceed the specification's 60 minutes.
     - medium
     - The constraint replay is counted in the design at about 360 searches (216 nominal in the polarity each table takes, 24 reference, 96 playback searches of seed 1, 24 training), all in one process pool. Every other committed row is held by its deck hash.
     - The two-core CI time in the README, which must stay under 45 minutes: 25 min 58 s on a clean clone of commit 4778417, with the 97 re-simulated decks in one pool and the nominal constraint grids in the polarity each table takes.
   * - U5
     - The JSON gave one index set per quantity and edge, while the nominal table (7 by 7, or the shipped 3 by 3) and the moment tables (the slice, or 4 by 4) lie on different grids. A reader that took the slice's indices for the nominal was 37 ps (8%) off at u2 of dfxtp_4 CLK to Q, and neither the read-back nor playback would have seen it.
     - medium
     - Each JSON table carries its own indices, and the nominal table stays on its full grid.
     - The JSON reader test, which interpolates the JSON at the unseen points and holds nominal plus mean shift to the direct mean within 5% or 2 ps. Not built yet. The JSON stands in ``signoff/pending`` as ``scope:check:playback``.

Review of the control-variate moments and the timed paths
---------------------------------------------------------

The plan was read again after the control-variate moments and the timed-path check had been added to it. Findings V1 to V6 come from the committed data, Pearson III sampling and OpenSTA on the committed libraries, with no new ngspice run, and are numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The relative standard error of a 3-sigma distance from 200 path samples is 9 to 11%. Against the 10% path bound a perfect model fails about a third of the comparisons and a model 10% off passes about half. A regression on raw z cannot be made, because a path of dlclkp_2 and five dfxtp_4 has 214 mismatch parameters.
     - high
     - The path moments use one control variate per stage, the stage cell's model evaluated at that instance's z. The gate's standard error is stated and must be at most a third of the bound, or the path takes more samples.
     - The standard error column of the path report. Not built yet. The timed paths stand in ``signoff/pending`` as ``scope:check:timed_paths``.
   * - V2
     - The plan did not state which estimator the Liberty carries. Direct and regression moments differ by more than 10% in the 3-sigma distance at 68 of 266 delay rows, and later checks would measure draw noise. Regression moments differ from the direct unseen-point moments beyond 5% or 2 ps at 25 of 112 comparisons (edfxtp_1 delay fall u3, -9.02 against +1.82 ps), which would fail the check between points even with perfect interpolation.
     - high
     - Liberty and JSON carry the control-variate moments, and each check that compares written moments uses the same estimator on both sides. The direct moments stay in the reports and the JSON under their own names, held by the scipy.stats check.
     - The read-back and between-points checks on the control-variate tables, and an independent recomputation of them, with the 1,000-seed runs as the second simulation. Not built yet, and no open issue builds the control-variate moments yet.
   * - V3
     - An ideal clock at the start of the path drops the dlclkp_2 stage from OpenSTA's path (arrival 0.357 ns against 0.843 ns with a propagated clock) and gives the flip-flop a clock slew of zero, below the first index.
     - medium
     - Clocks are propagated through the cells (``set_propagated_clock``). The check fails unless OpenSTA's path lists one cell per stage of the deck.
     - A path test that counts the stages. Not built yet. The timed paths stand in ``signoff/pending`` as ``scope:check:timed_paths``.
   * - V4
     - The closed-form skewness of the fitted quadratic leaves out the residual's third moment and the cross terms. It gave 0.141 ± 0.016 against 0.180 ± 0.017 at edfxtp_1 CLK to Q fall g03, and +0.020 against +0.062 at dfxtp_4 delay rise g06. The quoted standard errors were those of the 1,000-seed study, not of 200 samples.
     - medium
     - Each moment is the direct moment, less the model's moment over the samples' z, plus the model's exact moment, with a bootstrap that chooses the leading parameters again in each resample. The quoted errors are the 200-sample ones (about ±0.04 ps and ±0.004 at g60).
     - A synthetic sample with a skewed residual, and the comparison with the 1,000 seeds at dfxtp_4 g60 and g55. Not built yet, and no open issue builds the control-variate moments yet.
   * - V5
     - CI already took 45 min 12 s on two cores, and the plan added path samples and control-variate standard errors without counting them. A 2,000-resample bootstrap of every regression moment would cost about 49 core-minutes.
     - medium
     - About 200 resamples, or analytic errors. The path samples, their nominal decks and their OpenSTA runs are counted in the CI budget before they are added.
     - The two-core CI time in the README, held as for U4. Not built yet. The timed paths stand in ``signoff/pending`` as ``scope:check:timed_paths``.
   * - V6
     - No reader's early arrival was judged. The OpenSTA ``skew_normal`` early distance is sd (3 + 4 G1 / 3), 9% too long at G1 0.1 and 56% at 0.5, and an early side judged on the Monte Carlo's own quantile is compared with itself.
     - medium
     - The early side is judged in ``normal`` mode on the sigma-only copy of the library, at nominal minus 3 early sigmas. The ``skew_normal`` early comparison is still reported, and a miss stands in ``signoff/pending`` by path as a named miss of the reader.
     - The path report and its rows in ``signoff/pending``. Not built yet. The timed paths stand in ``signoff/pending`` as ``scope:check:timed_paths``.

Findings of the project's own probes
------------------------------------

The sensitivity fit was tried as a user would check its acceptance, on the committed data (architecture, Sensitivity fit, 2026-12-23), and the clock gate's hold against an ordinary history of its clock.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At every judged point the model read that point's own one-sigma decks: ``fitcheck.fit_cell`` took the linear terms from ``sensitivity_model`` at the judged label, and the interpolated training fits added only corrections of at most 0.80 ps against std devs of 14 to 84 ps. The gate tested the interpolation of the corrections, not a prediction at a point that nothing had simulated.
     - high
     - The model reads the training samples, the one-sigma decks and the nominal values at the training points and nothing else that was simulated with mismatch or an offset. The one-sigma decks run at the training points only, and what is carried between them, and how, is chosen by cross-validation on the training points (U2).
     - ``tests/test_fit_data.py::test_no_judged_point_reaches_the_fit`` removes every column of a point outside training from the one-sigma, training and nominal inputs of dfxtp_4 and gets the same choice and predicted moments at every judged point to the last digit. ``tests/test_step_study.py`` holds the one-sigma decks to the training points alone. The gate run of README, Figures (2026-12-24): every arc passes the paired and draws gates at the judged points.
   * - W2
     - dlclkp_2 GATE was searched after one history. After a one-cycle enable, hold fall at CLK 0.5 ns, GATE 0.01 ns is -31.5 ps, written -41.5 ps.
     - high
     - Both GATE histories searched on a running clock, the larger taken.
     - ``tests/test_gate_history.py``
   * - W3
     - sdfxtp_1 and edfxtp_1 hold at 0.01 ns edges, searched 0.5 ns after the old level moved: 11 to 20 ps pessimistic.
     - high
     - Settle time 1.5 ns; 23 SCD and SCE searches still drift 1 ps per doubling (listed).
     - ``tests/test_settle_time.py``, ``reports/tt/settle.md``
