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
     - Not built yet: the fit (use case 2), ``scope:check:fit``.
   * - R2
     - A fixed bisection bracket of nominal plus and minus 200 ps covers only 2 to 3 sigma of setup at 1.5 ns related transition.
     - high
     - Bracket centred on the sample's own prediction, stepped outward, Illinois search to 0.5 ps.
     - Not built yet: constraints (use case 3), ``scope:constraint:*``.
   * - R3
     - CI could not rebuild the views or gates from an empty cache.
     - high
     - Per-sample values, z vectors and deck hashes of every set are committed under ``data/``. ``make test`` simulates the nominal tables and reference samples 1 to 4 again and holds them to the committed values within 0.1 ps, then writes the views from the committed data.
     - ``make resim`` and ``make views`` in ``.ci/run`` on a clean clone.
   * - R4
     - The constraint budget was 2.8 times too low.
     - high
     - One deck per sample, short windows, resumable jobs per pin; the budget is measured once the decks exist.
     - Clock to output measured in the README (``make bench``); constraints not built yet.
   * - R5
     - The pushout criterion had no outcome for the disabling edges of the dlclkp_2 enable.
     - high
     - Outcome judged on the GCLK pulse of the cycle.
     - Not built yet: ``scope:constraint:sky130_fd_sc_hd__dlclkp_2/GATE``.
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

A second reading of the plan, with no simulation, found six more cases. They are numbered S1 to S6 as in that review. Cases S1, S2, S5 and S6 concern parts that are not built yet, so their rule is written into the part's row in ``signoff/pending`` and is taken up when the part is built.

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
     - Not built yet: ``scope:constraint:sky130_fd_sc_hd__dlclkp_2/GATE`` carries the rule.
   * - S2
     - Playback held to 3 standard errors at n = 100 accepts a std dev 15% high, a flipped skewness of 0.3 and a dropped 6 ps mean shift.
     - Playback runs on the reference seeds, so that sampling error cancels, against the specification's 5% or 2 ps, and every JSON value is read back against the moments.
     - Not built yet: ``scope:check:playback`` carries the rule.
   * - S3
     - The LVF tables hold only the 3 by 3 slice and were never checked between their points.
     - The LVF tables are interpolated bilinearly at the four unseen points and compared with the moments of the same 200 samples measured there, within 5% or 2 ps for std dev, mean shift and the early and late sigmas. A table that misses is left out of the library and must stand in ``signoff/pending``. Skewness has no time bound and is reported.
     - ``gates.lvf_off_grid_errors`` with ``tests/test_gates.py``; the tables in ``reports/tt/*.md``. On the 3 by 3 slice, dlclkp_2, dfrtp_1 and sdfxtp_1 missed. dlclkp_2, dfrtp_1, sdfxtp_1, edfxtp_1 and dlxtp_1 were run on positions 0, 3, 5 and 6 of both axes and pass.
   * - S4
     - CI computed moments from committed samples that the current decks might no longer produce, because the row hashes were not compared.
     - ``make resim`` makes the deck text of every committed nominal and reference row without simulating it and fails on any hash that differs and on any seed that is missing, repeated or outside its set.
     - ``gates.committed_hash_problems`` and ``gates.nominal_hash_problems`` with ``tests/test_gates.py``; ``make resim`` in CI.
   * - S5
     - Three training transitions (indices 0, 3 and 6) cannot interpolate a sensitivity that follows the square root of slew within 1 ps at 0.65 ns.
     - Before the training runs, the interpolation is tried on nominal sensitivities over the full grid, and training transitions are added until it holds.
     - Not built yet: ``scope:check:fit`` carries the rule.
   * - S6
     - The 20,000-draw predictions had no acceptance limit, so a draw generator that scaled z by 1.2 would pass.
     - The paired gate stays. The 20,000-draw mean, std dev and skewness are also compared with the exact moments of the fitted quadratic for independent standard normal z, within the sampling error of 20,000 draws.
     - Not built yet: ``scope:check:fit`` carries the rule.
