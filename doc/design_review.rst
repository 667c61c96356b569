Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second
review of the plan added four cases. A third review, by one reviewer who had the specification, the plan and
the method note, judged the changes that the nominal flow and the second review's rules made, partly with
its own ngspice runs on the kit netlists. The table keeps each failing case with its fix and what covers it, and
adds the faults found while the nominal flow was built. A part that is not built yet says so, and its case
stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The 1.5 ps sigma gate was decided by the reference's own noise: an exact sensitivity sigma misses
       1.5 ps by chance at 14 to 25 % of the heaviest points of a2111oi_1 A1 to Y.
     - serious
     - Control-variate estimate of the reference variance, plain sigma reported beside it and held to four
       standard errors. Not built yet.
     - pending: ``study:command:mc``, ``study:command:sens``, ``study:fault:*``
   * - CI could not finish in 60 minutes on 2 cores (219,000 transients for one arc a cell).
     - serious
     - CI runs nominal for the library cells only and the statistical chain on a fixed sample. The nominal
       dry run prints its transient count, at most 4,188 for the two cells against 7,800 in the budget.
       The statistical sample is not built yet.
     - ``tests/test_budget.py::test_dry_run_of_ci_stays_in_budget``, stage times in ``.ci/run``
   * - The linearity classes had a gap, the floor from repeated runs was zero, and printed values keep only
       7 digits.
     - serious
     - Values are read as doubles (see the 7-digit row below). The ordered classes and the floor from
       different time grids are not built yet.
     - ``tests/test_measure.py``, pending: ``study:command:check-linear``
   * - Plots piled up in each worker: an fa_1 deck keeps about 82 MB, and an out-of-memory kill breaks the
       whole pool.
     - serious
     - ``destroy all`` after every point, only the ports saved, one short-lived worker process a deck started
       by a thread pool.
     - ``tests/test_budget.py::test_memory_flat_over_repeats_of_the_largest_deck``,
       ``tests/test_runner.py::test_quitting_deck_fails_alone``
   * - The kit's plain netlists missed the 25 % kit median (28.3 % over 232 points).
     - serious
     - Magic netlists with layout device geometry and no wiring, named by signoff's ``netlist`` key. Both
       netlists are measured for the six cells.
     - signoff ``reference`` in CI, ``make kit-median`` (results note)
   * - Grid refinement could turn an unseen point into a grid point.
     - serious
     - Unseen points lie at one third of an interval and refinement adds interval centres only. The gate's
       refusal of a table holding a gate coordinate is not built yet.
     - ``tests/test_tables.py::test_unseen_points_are_never_grid_points_or_centres``
   * - Both methods wrote the same per-cell Liberty file.
     - serious
     - Files go to ``build/lib/tt/METHOD/``, one merged library per method. Only ``nominal`` exists so far.
     - ``tests/test_liberty.py::test_liberty_writes_cell_and_sample``
   * - Results carried no provenance, so new nominal tables could be merged with old sigma.
     - serious
     - Each results file records the digests of the kit Liberty, the LEF, the model include and the netlist,
       and the reader refuses a stale or missing file. The mc and sens links of the chain are not built yet.
     - ``tests/test_liberty.py::test_stale_netlist_is_refused``,
       ``tests/test_liberty.py::test_missing_and_garbled_results_fail``
   * - Pending sigma rows outside the CI sample cannot be judged in CI.
     - minor
     - Each row will name the run that judged it. Not built yet.
     - pending: ``study:sigma:*``
   * - A window set as a multiple of the delay fails where the slew is far longer than the delay.
     - minor
     - The window covers the output's far threshold from the slew and load, and is doubled at most three
       times.
     - ``tests/test_runner.py::test_window_doublings_just_past_limit``
   * - The cache key left out the generated model include.
     - minor
     - The include's sha256 and the netlist's are comment lines of the deck text.
     - ``tests/test_models.py::test_zero_parameters_reproduce_the_kit_tt_section``
   * - ``mc --seed 1007`` would repeat the reference.
     - minor
     - mc refuses the reference seed. Not built yet.
     - pending: ``study:command:mc``
   * - The reference needs a side state at unseen points.
     - minor
     - Nominal runs every state at the unseen points and records the slowest with every state's delay.
     - nominal results of every CI run (``unseen`` of each group)
   * - The budget table summed to 3.7 h on 8 cores against a one-hour goal.
     - minor
     - The plan states the measured budget. The full study runs outside CI.
     - pending: ``study:run:full-study``
   * - A cubic response D = D0 + 4x + x³ ps passes the linear rule (R = 0 at both steps) with a sigma error of
       3.2 ps.
     - serious
     - A class on the odd part, C(1) − S, comes first (method note, linearity classes). Not built yet.
     - pending: ``study:miss:review2-cubic-classed-linear``
   * - The CI sample of intervals (0,0) and (5,5) fills no Liberty sigma table, so CI never writes or reads a
       fresh LVF table.
     - serious
     - The sample runs all 16 points of indices {0, 1, 5, 6} squared (method note, CI sample). Not built yet.
     - pending: ``study:miss:review2-ci-sigma-table``
   * - A noisy point (30 parameters, S = 1 ps, R(1) = 0.6 ps, F = 0.2 ps) is classed linear with a 1.7 ps
       sigma error.
     - serious
     - The linear class also needs the floor's own effect on sigma below 0.15 ps. Not built yet.
     - pending: ``study:miss:review2-noisy-point-linear``
   * - A departing parameter with zero slope (D = D0 + x² + 0.5x⁴ ps) is dropped by the 1 % share of S².
     - serious
     - The share is taken on S² + 2R(1)², and a pair whose own sigma shift reaches 0.15 ps flags the point
       whatever its share. Not built yet.
     - pending: ``study:miss:review2-flat-slope-departs``
   * - ngspice's ``meas`` passes its result through a printed number of 7 digits (1.542286e-09 s for
       1.5422856e-09 s).
     - moderate
     - The worker finds crossings and integrates charge from the saved vectors, read as doubles.
     - ``tests/test_measure.py``
   * - A maximum step of slew/20 gave 101 ps against 119 ps on a2111oi_1 at 1.5 ns and 0.5 fF, because the
       output edge is far faster than the input ramp.
     - serious
     - A 5 ps maximum step everywhere, measured within 0.2 ps of a 0.05 ps step at the corners of that arc.
     - signoff ``arcs`` in CI (54 of 54 items)
   * - On the kit's netlists a slow ramp switches the output before the input's midpoint, so a search after
       that midpoint found no crossing and the deck failed (a2111oi_1 D1 fall and mux2i_2 at 1.5 ns).
     - serious
     - The output crossing is searched from the start of the transient, so the delay can be negative.
     - ``tests/test_measure.py::test_output_switching_before_the_input_midpoint_gives_a_negative_delay``
   * - ngspice reads the kit's ``{a} + b`` parameter form only while ``b`` holds ``AGAUSS``, so the generated
       include did not load once ``AGAUSS`` was replaced.
     - serious
     - The generated line puts the whole sum inside one brace.
     - ``tests/test_models.py::test_zero_parameters_reproduce_the_kit_tt_section``
   * - ngspice keeps about 4 kB a transient after ``destroy all`` (3.5 kB measured over 440 transients).
     - minor
     - Inside libngspice, so not fixed here. It is about 30 MB on the largest planned deck, and the memory
       test bounds the growth at 16 kB a point, an eighth of a kept plot.
     - ``tests/test_budget.py::test_memory_flat_over_repeats_of_the_largest_deck``
   * - Magic exits with status 0 after a Tcl error and then waits at its prompt, and creates an empty cell
       for a missing layout.
     - moderate
     - The script checks the layout, catches errors and exits with status 1, and Magic runs with stdin closed.
     - ``tests/test_netlists.py``
   * - The floor from ±10 % maximum-step decks reads near zero where the 5 ps limit does not bind, so a
       sub-femtosecond step pattern classes a pair as departing (clkbuf_8 A to X at 10 ps and 909 fF, about
       one point in seven of a 28-point probe).
     - serious
     - The floor also takes the spread of R(ε)/ε² at ε = 0.08, 0.1 and 0.12, and a departure counts only when
       it can move the sigma by 0.15 ps. Not built yet.
     - pending: ``study:miss:review3-floor-near-zero``
   * - C(0.1) carries 0.1 ps of noise (a2111oi_1 A1 to Y at 282 ps and 7.9 fF), so a rule on C(1) − C(0.1)
       with a 0.05 ps tolerance passes D = D0 + 4x + 0.3x³ ps with a 0.88 ps sigma error.
     - moderate
     - The odd part is judged on C(1) − S, and a pair whose odd floor exceeds the tolerance is unresolved.
       Not built yet.
     - pending: ``study:miss:review3-odd-part-noise``
   * - Tolerances per pair do not bound the point: 30 pairs just inside every rule (S = 4 ps, R(1) = 0.78 ps,
       D3 = 0.05 ps) leave a 1.55 ps error unflagged.
     - moderate
     - The hidden variance of the passing pairs is summed per point and held to a 0.15 ps sigma shift. Not
       built yet.
     - pending: ``study:miss:review3-per-point-sum``
   * - A pure quartic (D4 = 0.674 ps beside 10 ps) carries 0.9 % of the S² + 2R(1)² sum and is not flagged.
     - minor
     - A departing or unresolved pair whose own sigma shift reaches 0.15 ps flags the point. Not built yet.
     - pending: ``study:miss:review3-quartic-share``
   * - Refinement adds both centres of a missed interval, although every miss measured lay along the slew
       axis. The grids grow to 117 to 156 points against 63 to 99 for a per-axis rule, and the sigma runs
       will cost about 2.4 times more over the full study.
     - moderate
     - Open. The nominal cost is small (3,600 transients for the two library cells) and signoff's checks
       pass. The rule is to be settled, with a measured budget, when the sigma runs are built.
     - pending: ``study:miss:review3-refinement-both-axes``
   * - A CI sigma table on the kit indices {0, 1, 5, 6} is not the shipped table where refinement added
       values inside intervals 0 and 5 (28.97 ps against 29.08 ps at an unseen point of a2111oi_1 A1 to Y).
     - minor
     - The CI sample adds the refined axis values inside the sampled intervals. Not built yet.
     - pending: ``study:miss:review3-ci-table-unrefined``
   * - The 16-point CI sample with refinement needs about 34,000 transients against the plan's 19,100, about
       41 minutes on 2 cores at the plan's 0.1 s a transient.
     - minor
     - The budget is to be measured again when the sample is built. Measured cost here is 0.065 s a
       transient. The built nominal stage is held by its test.
     - pending: ``study:miss:review3-ci-budget``
   * - The method note claimed 0.2 ps for the 5 ps step from one arc, while other cells reach 0.34 ps in delay
       and 0.58 ps in transition.
     - minor
     - The note gives both figures. Both lie inside signoff's 2 ps.
     - signoff ``arcs`` in CI
