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
     - ``sta_read.tcl`` records which groups change OpenSTA's result; the rest go to JSON.
     - Not built yet: ``scope:check:sta_read`` (issue 3).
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
