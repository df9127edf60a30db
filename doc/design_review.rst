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
     - Bracket centred on the sample's own prediction, stepped outward, Illinois search to 0.5 ps. As built (T4 below), the bracket is the nominal value plus and minus 200 ps and moves outward by its width up to five times.
     - ``tests/test_search.py``: a root 650 ps above and 900 ps below the first bracket is found, and a figure that never brackets fails after five outward steps. The dfxtp_4 D reference set: 0 of its 16,000 searches failed, none at (1.5 ns, 1.5 ns), where the setup rise std dev is 108.4 ps.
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
     - Covered by what covers T2 below: the pre-check ran on all six cells. Added training transitions do not make it hold, so the fit interpolates only its corrections to each point's simulated sensitivities.
   * - S6
     - The 20,000-draw predictions had no acceptance limit, so a draw generator that scaled z by 1.2 would pass.
     - The paired gate stays. The 20,000-draw mean, std dev and skewness are also compared with the exact moments of the fitted quadratic for independent standard normal z, within a quarter of the paired gate's bound (T1 below).
     - The draws gate in ``checks.fit.fit_cell`` at every grid and unseen point, in ``make views``; ``tests/test_fit.py::test_draws_scaled_by_a_fifth_fail_the_draws_check`` applies ``tests/cases/draws_scaled.patch`` (z scaled by 1.2) to a copy, where the check fails on the std dev.

Review of the fit plan
----------------------

The plan for the sensitivity fit and for setup and hold was read again once clock to output had landed on all six cells. Findings T1 and T2 of that review come from fits on the committed reference tables, and T3 and T4 from nominal probes on the kit's plain netlist. They are numbered as there.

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
     - The pre-check compares the std dev and mean computed from interpolated and simulated sensitivities within a fifth of the gate's bound (0.2 ps), at every point outside training. Positions 3 and 5 stay out of training.
     - ``sensitivity.precheck`` in ``make views`` on the committed one-sigma decks of all six cells, worst point per arc in each ``reports/tt/<cell>.md``. It misses at 377 of 2072 comparisons (worst -1.06 ps of std dev, dlclkp_2 delay rise at g53), and added training points cannot close it: on dfxtp_4 with every grid position of both axes trained, the unseen points still miss by 0.39 ps. So the fit regresses, and interpolates, only what each point's simulated linear sensitivities leave, and the misses stand in ``signoff/pending`` as ``scope:fit:precheck:<cell>``. ``tests/test_fit_data.py`` checks the sign change on dlclkp_2 (``x9`` at load position 0: +0.20, -1.35 and -8.65 ps per sigma at transition positions 3, 5 and 6) and that the pre-check judges it in ps; that the dlclkp_2 fall pre-check passes is a listed miss (``xfail``).
   * - T3
     - The SCE and DE side states come in two polarities with setup times about 100 ps apart, and a table on the faster one fails sign-off.
     - Nominal searches every polarity at every point and edge and the table takes the larger; the Monte Carlo searches that polarity. As built, the stored value is a polarity too where either value lets the pin decide (D, SCD, SCE): hold judged on a staying output alone came out 4 to 206 ps below the hold of a moving output across the grid, and sign-off failed six hold tables of dfxtp_4 and sdfxtp_1 on their first nominal run, by 10 to 22 ps at the point it simulates.
     - ``tests/test_setuphold.py``: the SCE table takes the slower polarity with unequal values in both orders, every committed table equals the largest polarity, and the SCE polarities differ by more than 50 ps at g00. The polarity tables of ``reports/tt/*.constraints.md``. Sign-off's ``arcs`` check on every constraint table.
   * - T4
     - Near the boundary the output slows and then does not move at all, so a secant on the delay has no value on the failing side, and the search needs 10 to 12 transients.
     - The search works on the output's crossing time clipped to the window's end, less the criterion's limit (or the excursion from the rail for a staying output), with an Illinois step that falls back to bisection where it would leave the middle half of the bracket or where the end figures differ tenfold, at most 16 transients. The budget is measured on the first pin.
     - ``tests/test_search.py``: figures with a flat failing side, a cliff (a staying output), a root outside the first bracket, no bracket, and too few transients, run in ngspice through the same control lines. ``tests/test_criterion.py`` on synthetic waveforms. Transients per search and the budget in the README.
