Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second
review of the plan added four cases. A third review, by one reviewer who had the specification, the plan and the
method note, judged the changes that the nominal flow and the second review's rules made, partly with its own
ngspice runs on the kit netlists. A fourth review, by one fresh reviewer who had the specification, the plan and
the change, judged the repair of the runner (sealed files, stop signals, path-free decks) with its own runs in a
scratch folder. A sixth review, by one fresh reviewer who had the specification, the method note and the
statistical chain (mc, sens, the reference, the gate and the LVF writer), worked cases through it with its own
runs on a copy of the project. A fifth review, by one fresh reviewer who had the specification, the method note
and the change, judged the early end of each transient and the stop time taken from nominal, with its own
ngspice runs on the study cells in a scratch folder. A seventh review, by one fresh reviewer who had the
specification, the plan, the method note and the linearity audit (``check-linear``, its classes and the comments
of the sens library), worked synthetic responses through the classifier and ran its own decks of the CI sample
at maximum steps from 0.25 to 6 ps on a copy of the project. An eighth review, by one fresh reviewer with the
same documents and the mended audit, compared the flags with exact per-parameter sigmas from Gauss-Hermite
sweeps at 1 ps and residuals at 0.5 ps on a copy of the project. A review of the statistical commands ran
``.ci/run`` on a clean clone beside other jobs and followed the README on a fresh machine; its rows are marked
"review of the commands". After the statistical work landed, the plan was changed to draw the ``statistics``
block of the kit's ``models_global``, and one fresh reviewer who had the specification, the changed plan and the
work items that follow from it judged the change; its rows are marked "plan review". Three later changes were
each judged by one fresh reviewer with the specification, the plan and the change, partly with its own OpenSTA
and ngspice runs in a scratch folder: the timing groups of switching arcs (rows marked "review of the when
groups"), the timed paths (rows marked "review of the timed paths") and the full study's count, check and first
lever (rows marked "review of the study levers"). The table keeps each failing case with its fix and what covers
it, and adds the faults found while the nominal flow and the runner repair were built. A part that is not built
yet says so, and its case stands in ``signoff/pending`` until it is.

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
       standard errors. Over 1,000 synthetic linear responses the gated figure never missed 1.5 ps while the
       plain one missed at its predicted rate.
     - ``tests/test_gate.py``, ``make check-sigma`` in CI, the planted faults of signoff
   * - CI could not finish in 60 minutes on 2 cores (219,000 transients for one arc a cell).
     - serious
     - CI runs nominal for the library cells only and the statistical chain on a fixed sample. The nominal
       dry run prints its transient count, at most 4,188 for the two cells against 7,800 in the budget.
       The whole job, with the statistical sample bounded from the sample file, comes to at most 1,190 s on
       2 cores at the measured cost.
     - ``tests/test_budget.py``, stage times in ``.ci/run``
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
     - Unseen points lie at one third of an interval and refinement adds interval centres only. The gate
       refuses a table whose grid holds a gate coordinate.
     - ``tests/test_tables.py::test_unseen_points_are_never_grid_points_or_centres``, ``tests/test_gate.py``
   * - Both methods wrote the same per-cell Liberty file.
     - serious
     - Files go to ``build/lib/tt/METHOD/``, one merged library per method, and a sample run under
       ``build/sample/``.
     - ``tests/test_liberty.py::test_liberty_writes_cell_and_sample``, ``tests/test_lvf.py``
   * - Results carried no provenance, so new nominal tables could be merged with old sigma.
     - serious
     - Each results file records the digests of the kit Liberty, the LEF, the model include and the netlist,
       and the reader refuses a stale or missing file. An mc or sens result records the digest of the nominal
       result it used, and ``liberty`` refuses it once nominal has changed.
     - ``tests/test_liberty.py::test_stale_netlist_is_refused``,
       ``tests/test_liberty.py::test_missing_and_garbled_results_fail``
   * - Pending sigma rows outside the CI sample cannot be judged in CI.
     - minor
     - Each row names the run that judged it, and the gate prints rows outside the sample as not rerun.
     - ``tests/test_gate.py``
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
     - mc refuses the reference seed.
     - ``tests/test_statistical.py::test_mc_refuses_the_reference_seed_and_sens_a_step_past_its_limits``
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
     - A class on the odd part, C(1) − S, comes first (method note, linearity classes).
     - ``tests/test_linearity.py::test_review2_cubic_classed_linear``
   * - The CI sample of intervals (0,0) and (5,5) fills no Liberty sigma table, so CI never writes or reads a
       fresh LVF table.
     - serious
     - The sample runs all 16 points of indices {0, 1, 5, 6} squared (method note, CI sample), and CI gives
       the mc and sens libraries with those tables to signoff.
     - ``.ci/run`` (signoff runs with ``-D method=mc`` and ``-D method=sens``), ``tests/test_lvf.py``
   * - A noisy point (30 parameters, S = 1 ps, R(1) = 0.6 ps, F = 0.2 ps) is classed linear with a 1.7 ps
       sigma error.
     - serious
     - The linear class also needs the floor's own effect on sigma below 0.15 ps.
     - ``tests/test_linearity.py::test_review2_noisy_point_linear``
   * - A departing parameter with zero slope (D = D0 + x² + 0.5x⁴ ps) is dropped by the 1 % share of S².
     - serious
     - The share is taken on S² + 2R(1)², and a pair whose own sigma shift reaches 0.15 ps flags the point
       whatever its share.
     - ``tests/test_linearity.py::test_review2_flat_slope_departs``
   * - ngspice's ``meas`` passes its result through a printed number of 7 digits (1.542286e-09 s for
       1.5422856e-09 s).
     - moderate
     - The worker finds crossings and integrates charge from the saved vectors, read as doubles.
     - ``tests/test_measure.py``
   * - A maximum step of slew/20 gave 101 ps against 119 ps on a2111oi_1 at 1.5 ns and 0.5 fF, because the
       output edge is far faster than the input ramp.
     - serious
     - A 5 ps maximum step everywhere, measured within 0.63 ps in delay and 0.53 ps in transition of a
       0.05 ps step at the grid corners of every group of seven cells.
     - signoff ``arcs`` in CI (54 of 54 items), ``study/step_study.py`` (results note, Maximum step)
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
       it can move the sigma by 0.15 ps.
     - ``tests/test_linearity.py::test_review3_floor_near_zero``
   * - C(0.1) carries 0.1 ps of noise (a2111oi_1 A1 to Y at 282 ps and 7.9 fF), so a rule on C(1) − C(0.1)
       with a 0.05 ps tolerance passes D = D0 + 4x + 0.3x³ ps with a 0.88 ps sigma error.
     - moderate
     - The odd part is judged on C(1) − S, and a pair whose odd floor exceeds the tolerance is unresolved.
     - ``tests/test_linearity.py::test_review3_odd_part_noise``
   * - Tolerances per pair do not bound the point: 30 pairs just inside every rule (S = 4 ps, R(1) = 0.78 ps,
       D3 = 0.05 ps) leave a 1.55 ps error unflagged.
     - moderate
     - The hidden variance of the passing pairs is summed per point and held to a 0.15 ps sigma shift.
     - ``tests/test_linearity.py::test_review3_per_point_sum``
   * - A pure quartic (D4 = 0.674 ps beside 10 ps) carries 0.9 % of the S² + 2R(1)² sum and is not flagged.
     - minor
     - A departing or unresolved pair whose own sigma shift reaches 0.15 ps flags the point.
     - ``tests/test_linearity.py::test_review3_quartic_share``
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
     - The CI sample adds the refined axis values inside the sampled intervals.
     - ``tests/test_statistical.py::test_sample_axis_keeps_kit_indices_and_the_refined_values_between_them``
   * - The 16-point CI sample with refinement needs about 34,000 transients against the plan's 19,100, about
       41 minutes on 2 cores at the plan's 0.1 s a transient.
     - minor
     - The sample of 28,928 transients was measured at 0.037 s a transient and 0.42 s a deck for the start
       and circuit load, and a test holds the whole job within 30 minutes on 2 cores.
     - ``tests/test_budget.py::test_whole_ci_job_stays_in_its_budget``
   * - The method note claimed 0.2 ps for the 5 ps step from one arc, while other cells reach 0.34 ps in delay
       and 0.58 ps in transition.
     - minor
     - Both understated it. The step study over the grid corners of every group of seven cells found 0.63 ps
       in delay and 0.53 ps in transition, which the results note gives. All lie inside signoff's 2 ps.
     - signoff ``arcs`` in CI, ``study/step_study.py`` (results note, Maximum step)
   * - A cache entry whose value was multiplied by ten, or set to NaN, was used with exit 0, and the NaN
       reached ``cell_rise``. A results file edited by hand was used the same way.
     - serious
     - Cache entries, results files and the kit subset hold their payload beside its sha256. The reader refuses
       a wrong digest, a missing key or value and any number that is not finite, in one line that names the
       file and how to rebuild it, and reruns nothing over it. The worker fails a deck with a value that is
       not finite.
     - ``tests/test_build_tree.py`` (damaged cache and results), ``tests/test_store.py``
   * - SIGINT waited about 100 s for the running decks, a second SIGINT changed nothing, and SIGTERM left a
       worker running with no parent.
     - serious
     - Workers run in their own session and are killed by pid on SIGINT or SIGTERM. Their run folders are
       deleted, finished cache entries stay, and the command exits with 130 or 143 and one line. A worker
       whose runner dies is ended by the kernel's parent-death signal.
     - ``tests/test_interrupt.py::test_stop_signal_ends_every_worker_and_keeps_the_cache``
   * - A build folder moved to another path reran every deck (175 s), because the deck named its include by
       an absolute path.
     - moderate
     - The include is linked into each run folder and named by its file name, with its sha256 in the deck.
     - ``tests/test_build_tree.py::test_moved_tree_simulates_nothing``
   * - A non-UTF-8 cells file, ``-j -1``, a read-only build folder and a cache or results file with a key
       missing ended in a traceback, and ``-j 0`` was accepted.
     - minor
     - Each ends with exit 2 and one line.
     - ``tests/test_cli.py``, ``tests/test_build_tree.py::test_read_only_build_folder_ends_in_one_line``
   * - ``--dry-run`` wrote the kit subset, the model include and the netlists into the build folder.
     - minor
     - A dry run writes nothing, and extracts netlists into a scratch folder that it removes.
     - ``tests/test_cli.py::test_dry_run_writes_nothing``
   * - Two runs of one deck in one build folder shared its run folder, so a stop in one run deleted the other
       run's folder and killed its decks (fourth review).
     - serious
     - Each attempt makes a run folder of its own, and the runner deletes only its own folders.
     - ``tests/test_interrupt.py::test_stopping_one_run_leaves_another_run_of_the_same_deck_alone``
   * - The generated include named the kit files by the path as typed, so the same kit through another
       ``PDK_ROOT`` reran every deck and ``liberty`` refused the results as stale (fourth review).
     - serious
     - The include names each kit file by its path inside the kit.
     - ``tests/test_build_tree.py::test_kit_through_another_path_simulates_nothing``
   * - A build whose ``run`` folder is a link to another disk failed every deck, and the failure did not say
       why (fourth review).
     - minor
     - The include is linked into the run folder, and the worker prints ngspice's last lines with a failure.
     - ``tests/test_build_tree.py::test_run_and_model_folders_elsewhere_still_run``
   * - A resealed cache entry without one value, or a kit subset without its header, ended in a traceback
       (fourth review).
     - minor
     - A result must hold every value that the deck's measure lines name, and the kit subset is checked for
       every key that the commands read.
     - ``tests/test_build_tree.py`` (``without_one_value``), ``tests/test_kit.py``
   * - The stop line counted the decks of the current round only (fourth review).
     - minor
     - The count covers every round of the command.
     - ``tests/test_interrupt.py::test_stop_signal_ends_every_worker_and_keeps_the_cache``
   * - The seal was taken on the object in memory, so a payload with integer keys was refused when read back,
       and a value that JSON cannot hold ended in a traceback (fourth review).
     - minor
     - The digest is taken on the payload as a reader parses it, and such a value is refused in one line.
     - ``tests/test_store.py``
   * - A SIGINT that the parent had set to be ignored, as in a background job of a script, still stopped the
       run (fourth review).
     - minor
     - A signal that is ignored on entry stays ignored.
     - ``tests/test_interrupt.py::test_interrupt_ignored_by_the_parent_stays_ignored``
   * - An unwritable cache folder was found only after a deck had run, and the message named a hidden
       temporary file (fourth review).
     - minor
     - The runner writes and removes a probe file in the cache and run folders before any deck starts.
     - ``tests/test_build_tree.py::test_unwritable_cache_stops_before_any_deck``
   * - A kit subset read back from the cache had its keys sorted, so the order of the operating conditions in
       the written header depended on whether the subset came from the cache.
     - minor
     - The sealed file keeps the payload's own order, and only the digest sorts the keys.
     - ``tests/test_store.py::test_key_order_of_the_payload_survives``, signoff ``rebuilt``
   * - ngspice's ``delete all``, which removes a point's stop condition, also removes the save list, so from
       the second point of a deck every node and current was kept (77 vectors on clkbuf_8 against 8) and the
       a2111oi_1 second-pass deck grew by 20.7 MB (fifth review, found here as well).
     - minor
     - Each point issues its save list again after the stop condition is deleted. Values were not affected.
     - ``tests/test_window.py::test_stop_condition_goes_with_its_point_and_the_save_list_stays``
   * - A stop time taken from nominal could end before the input's midpoint, where the worker fails the deck
       at once instead of doubling: a2111oi_1 D1 to Y at 1.5 ns and 0.5 fF with a nominal far crossing of
       300 ps gives T = 600 ps (fifth review, found here as well by the fallback test). A correct nominal
       result never gets there, because its far crossing came at least 23 ps after the input's midpoint in
       every cell that the reviewer ran.
     - minor
     - T is at least the end of the input ramp. A missing input midpoint stays a failure of the stimulus.
     - ``tests/test_window.py::test_stop_time_has_a_floor_and_doubles_the_time_to_the_far_crossing``,
       ``test_sample_slower_than_its_stop_time_crosses_through_the_doubling``
   * - A sealed nominal result with a far crossing of 5 ps ended ``second-pass`` in a traceback, and a
       swapped end table would have been read (fifth review).
     - minor
     - The reader refuses a far crossing that does not come after the output's midpoint (20 ps + slew / 1.2 +
       delay), in the tables and at the unseen points.
     - ``tests/test_window.py::test_far_crossing_before_the_output_midpoint_is_refused``,
       ``tests/test_liberty.py::test_missing_and_garbled_results_fail``
   * - A nominal result made under other deck rules (ngspice version, maximum step, worker protocol) would
       still choose the states and stop times of later decks (fifth review).
     - minor
     - Nominal records its protocol, and a result is refused for rendering when any of the three differs.
     - ``tests/test_window.py::test_nominal_result_under_other_deck_rules_is_refused``
   * - A crossing that falls in the last step before T moves, because ngspice trims that step to land on T.
       On a2111oi_1 A1 fall at 1.5 ns and 31.1 fF, T = t_far + 0.3 ps moved the transition by −6.1 fs and the
       delay not at all (fifth review).
     - minor
     - None needed. T is twice the time to nominal's far crossing, and the reviewer's corner with every
       parameter 6 sigma slow reached at most 77 % of T.
     - the reviewer's one-point decks, not committed
   * - The time points of a doubled point counted its last attempt only, while its processor time counted
       every attempt, so a cost study would understate time points (fifth review).
     - minor
     - The worker sums time points over every attempt.
     - ``tests/test_window.py::test_sample_slower_than_its_stop_time_crosses_through_the_doubling``
   * - Cases found sound by the fifth review: the slowest sample at the heaviest point (T at least 53 sigma
       of t_far past nominal), a sample that switches 255 ps before the input midpoint, pairs at ±0.08 sigma
       (D(+) − D(−) bit-identical under five stop times, including one deck doubled), the 100 ps floor (below
       it the grid changes), non-unate and two-output cells (400 points of four cells, stopped runs equal to
       unstopped ones), and the pin capacitance and refinement decks.
     - none
     - No change.
     - the reviewer's runs in a scratch folder, not committed; ``make second-pass`` in CI
   * - The kit's native Monte Carlo gives every device and every use of a process ``.param`` its own draw
       (two references to sw_polycd read −1.51 nm and +0.56 nm), so it cannot stand for a die-to-die shift.
     - serious
     - Process terms are drawn once per sample from keyed streams and shared by every device and cell.
       The native full-switch sigma is given beside the project's as a measured difference (results note).
     - ``tests/test_kit_ties.py``, ``tests/test_statistics.py``
   * - A plain 200-sample sigma tie to the kit's ``tt_mm`` Monte Carlo passes transition fall at 2.84
       standard errors only.
     - minor
     - A paired run of the include at the kit's own draws reproduces every native sample to 3e-7 ps, which
       is the tie that holds.
     - ``tests/test_kit_ties.py``
   * - The issue asked for one deck a sample holding every cell. Idle cells would be simulated at every time
       step of every point, about six times the devices of the average cell over the six study cells.
     - moderate
     - One deck a cell and sample. The keyed streams give every cell of a sample the same process draw. The
       factor is estimated from device counts and was not run.
     - method note (Monte Carlo)
   * - Six of the eight process terms have no effect on these cells (the zvt threshold, metal widths and
       capacitor terms), yet sens spends two decks on each, 12 of 36 decks of a2111oi_1.
     - minor
     - A process term is a parameter of a cell only when it reaches one of the cell's device models through
       the ``.param`` chains of the model text, so the idle terms run no deck and are listed with the
       subcircuits that do read them.
     - ``tests/test_process_terms.py``, ``tests/test_statistics.py``
   * - The Monte Carlo decks carried the sample index in their text, so the planted fault of one seed for
       every sample ran 400 distinct decks instead of sharing one.
     - minor
     - A deck is named by its drawn values alone, so identical samples share one deck and the fault costs
       one deck a cell.
     - signoff ``faults`` (``one-seed-every-sample-unchecked``)
   * - The process threshold and oxide terms of the kit's ``models_global`` statistics block are not drawn.
       The pfet_01v8_hvt term alone moves a2111oi_1 A1 to Y cell_rise at (5,5) by 55.2 ps a kit sigma, against
       the library's whole sigma of 25.95 ps, and nfet_01v8 adds 17.9 ps at cell_fall (sixth review). The gate
       cannot see it, because the reference draws the same terms.
     - serious
     - The block's process terms are drawn once per sample beside the ngspice terms (see the plan review rows
       below). The kit's own ngspice Monte Carlo still does not draw them, and ``sens`` gives the sigma of its
       subset beside the full one.
     - ``tests/test_kit_ties.py``, ``tests/test_process_terms.py``, ``make check-sigma`` in CI
   * - The mc rule is per point and as wide as 7.3 ps (four standard errors of the difference at the heaviest
       points), so every mc sigma scaled by 1.15 still passes (sixth review).
     - serious
     - Kept as the issue words it, because a plain 200-sample sigma carries a standard error of about σ/20
       and holding it to 1.5 ps would fail an exact mc at a quarter of the heaviest points. A control-variate
       mc would borrow the sensitivities and stop being an independent method. The rule and its width are in
       the method note and each row prints its false-miss rate.
     - ``tests/test_gate.py``, reports/check_sigma.md
   * - A 200-sample draw table whose stream recurs every second sample passed the check of the drawn streams
       for 250 of 300 seeds, and so did one stream shared by every parameter (sixth review).
     - minor
     - The check refuses a repeated draw and, from 50 samples on, two parameters whose draws correlate past
       5/sqrt(n) (0.354 at 200; the largest of the real streams is 0.253).
     - ``tests/test_statistics.py``
   * - The committed mc and sens samples hold the CI sample's sub-grid, and a table value between its indices
       was never simulated (a2111oi_1 cell_fall 4.03 ps against a fresh sens 3.16 ps at interval (2,2)), with
       nothing in the file to say so (sixth review).
     - minor
     - Each sigma group from a sample run carries a comment that only its index values were simulated.
     - ``liberty/tt/mc``, ``liberty/tt/sens``
   * - The statistical commands did not compare nominal's ngspice version with their own (sixth review).
     - minor
     - mc, sens and the reference refuse a nominal result made under another ngspice version, protocol or
       step.
     - ``tests/test_window.py::test_nominal_result_under_other_deck_rules_is_refused``
   * - A listed arc whose error changes sign is still reported as a miss, because the pending row keeps the
       size only (sixth review).
     - minor
     - Not mended. No arc is listed today.
     - none

   * - A departure read as quadratic: D = 20x + x⁴ ps with F = 0.5 fs has a ratio of 10,000 and departs past
       3F, but its shift from R(1) alone is 0.05 ps, so it was classed quadratic with a 2.27 ps sigma error
       (seventh review).
     - serious
     - Where the residual departs past 3F, D2 and D4 are solved from R(0.1) and R(1), and the pair's shift and
       weight take the even variance 2·D2² + 24·D2·D4 + 96·D4².
     - ``tests/test_linearity.py::test_review7_quartic_over_a_linear_slope``
   * - A quartic whose departure stays within 3F is read as quadratic: D = 4x + 0.1x² + 0.9x⁴ ps beside a
       30 ps parameter, at F = 3 fs, leaves a 1.29 ps sigma error unflagged (seventh review).
     - moderate
     - Open. At e1 = 0.1 a quartic below 3F/0.0099 is not resolved, and a rule that assumed the largest such
       quartic everywhere would flag every point at the sample's floors.
     - pending: ``study:miss:review7-quartic-below-floor``,
       ``tests/test_linearity.py::test_review7_quartic_below_the_floor`` (strict xfail)
   * - At the 5 ps step, 3G exceeded 0.05 ps at 9 of the 24 points of the CI sample (up to 0.27 ps at
       fall_transition, 10 ps and 0.5 fF), so every pair there was unresolved whatever the response. C(1) − S
       scattered by ±0.07 ps over maximum steps of 4 to 6 ps and converged to 0.002 ps at 0.25 ps (seventh
       review).
     - moderate
     - The odd check and its floor run at 1 ps (floor over 0.9, 1 and 1.1 ps), where 3G stays within 0.016 ps,
       with C(h) from the same decks. The step error of sens's S (at most 0.076 ps) is printed.
     - ``make check-linear SAMPLE=tests/cases/ci_sample.json`` in CI, ``reports/floor_study.md``
   * - A pair's own odd floor exceeded the three-parameter floor at 18 of 432 pairs, by up to 4.3 times, and a
       floor larger than the pair's own hid an odd part of 0.058 ps behind 3G (seventh review and the floor
       study).
     - moderate
     - Each floor parameter keeps its own G, and a pair is unresolved when ``|C(1) − S| + 3G`` passes the
       tolerance, so a wide odd floor can no longer pass a departure. The floor study lists every pair whose
       own G exceeds the estimate.
     - ``reports/floor_study.md``, ``tests/test_linearity.py::test_odd_tolerance_limit``
   * - A per-point even floor above a pair's own can hide a departure: X5 at fall_transition, interval (0,0),
       had F = 0.0063 ps from the three floor parameters against its own 5.7e-5 ps, and on its own floor it
       departed with a sigma shift of 0.34 ps (floor study). The eighth review showed that this departure was
       the 5 ps step error of R(1), which the 1 ps R(1) removes.
     - moderate
     - Every pair has its own even floor, from 4 decks at 5 ps a parameter.
     - ``tests/test_check_linear.py::test_point_pairs_from_deck_values_by_hand``
   * - ``--floor-parameters all`` gave every pair the largest floor over all parameters, not its own (seventh
       review).
     - moderate
     - A floor parameter keeps its own floors.
     - ``tests/test_check_linear.py::test_point_pairs_from_deck_values_by_hand``
   * - The worst-sign cubic of the point sum flagged rise_transition at the unseen point of interval (5,5)
       with 0.198 ps, although the odd part's sign was resolved and the measured sign gives −0.109 ps (seventh
       review).
     - minor
     - The measured sign is taken where ``|C(1) − S|`` exceeds 3G, and the point flags on the size of the
       shift either way.
     - ``tests/test_linearity.py::test_pair_variance_matches_quadrature``
   * - The printed sigma shift of an odd-part departure left out the cubic (0.005 ps against −0.29 ps for the
       poly critical dimension at cell_rise, 10 ps and 31 fF), and the worst reason was ranked on it (seventh
       review).
     - minor
     - The shift is the signed difference of the pair's polynomial sigma and ``|S|``.
     - ``tests/test_linearity.py::test_review3_quartic_share``
   * - Six process terms move no point of a2111oi_1 and ran 48 of the 182 decks of the sample (seventh review).
     - minor
     - A parameter whose ``sens`` decks gave every judged value alike runs no deck and is listed.
     - ``tests/test_check_linear.py::test_a_parameter_that_moves_no_judged_point_runs_no_deck``
   * - 0.05 ps of C(1) − S allows 0.183 ps of sigma, not a tenth of the bound (seventh review).
     - minor
     - The tolerance is 0.04 ps (0.147 ps of sigma).
     - ``tests/test_linearity.py::test_the_odd_limit_keeps_one_cubic_below_a_tenth_of_the_bound``
   * - Every even departure of the CI sample came from the 5 ps step: R(1) of X9 at fall_transition, 10 ps and
       31 fF, is 0.384 ps at 5 ps and 0.386 ps at 0.5 ps, but R(0.1) moves from −0.3 fs to 3.9 fs, and the step
       error is shared by the 4.5, 5 and 5.5 ps decks, so F never saw it. Three points were flagged for it,
       whose exact sigmas differ from sens by 0.01 to 0.12 ps (eighth review).
     - serious
     - R(1) is taken at 1 ps against a 1 ps zero deck, and F also holds the difference of R(0.1) between 5 and
       1 ps. The three points are no longer flagged, and no other class or flag changed.
     - ``make check-linear`` in CI, ``tests/test_check_linear.py::test_point_pairs_from_deck_values_by_hand``
   * - The polynomial sigma shift overstates: +11.9 ps for the poly critical dimension at cell_fall, 1.5 ns and
       31 fF, where the exact pair sigma is 4.40 ps against 14.95 ps and the point's sigma moves by 0.10 ps, and
       the sens library printed it as the error (eighth review).
     - moderate
     - Each parameter that departs or stays unresolved anywhere is run at the 7 Gauss-Hermite nodes, and the
       sens library and ``compare`` print the point's quadrature shift. The pair's figure is labelled as the
       polynomial's.
     - ``tests/test_check_linear.py::test_node_variance_is_exact_for_a_quartic``,
       ``tests/test_check_linear.py::test_quadrature_figures_by_hand``
   * - Compare held the flags to ``|sens − mc|`` against three mc standard errors, 0.27 to 7.5 ps at the judged
       table points, which cannot resolve the 0.15 ps that a flag concerns. The gated reference at the judged
       unseen points (standard error 0.016 to 0.127 ps) contradicted two flags' polynomial figures (eighth
       review).
     - moderate
     - Compare counts the flags against ``|gated − sens|`` past the larger of 0.15 ps and three standard errors
       at the judged unseen points, and keeps the mc count as context.
     - ``tests/test_compare.py``, ``reports/compare/compare.md``
   * - The step error of sens's slopes reaches 0.105 ps at a point (fall_transition, interval (0,0): 1.800 ps
       at 5 ps against 1.905 ps from the 1 ps slopes and 1.932 ± 0.022 ps gated), but only the largest per-pair
       difference was printed (eighth review).
     - minor
     - Each point records its step shift, and ``check-linear`` and ``compare`` print the largest. It is not a
       linearity flag, because its cause is the step of ``sens``.
     - ``tests/test_check_linear.py::test_quadrature_figures_by_hand``
   * - ``.ci/run`` on a clean clone at 9635d8d, beside other jobs on 8 cores (load average 7.7), failed two
       interrupt tests that waited a fixed 5 s for a stopped run to exit. The same two failed again in a run
       of ``.ci/run`` at 9635d8d beside 16 busy loops on 8 cores (review of the commands).
     - moderate
     - Each wait is ten times a whole driver run with one short ladder, timed in the same test run, and a stop
       is proved by counts: the slow deck left no cache entry, the stop message counts the decks that
       finished, no worker and no temporary file is left, and the run resumes from the cache. The first
       ``.ci/run`` with this rule, at fbf4404 on 2 cores, failed the two-run test once more, because the first
       run's short ladder finished before the second run's worker started. That ladder is now held with
       SIGSTOP until the second run has stopped.
     - ``tests/test_interrupt.py``, passing beside 12 busy loops on 6 cores and in ``.ci/run`` at 1c15688
   * - ``mc --seed -1 --dry-run`` ended in numpy's traceback with exit status 1 (review of the commands).
     - minor
     - The seed is checked with the other arguments, and one below 0 is refused with exit status 2.
     - ``tests/test_cli.py::test_seed_below_zero_or_not_a_number_ends_in_the_argument_check``
   * - ``compare`` wrote into the committed ``reports/compare`` whatever ``--build`` named (review of the
       commands).
     - minor
     - The report goes under the build folder unless ``--report`` names another, and
       ``make compare REPORT=reports/compare`` writes the committed one.
     - ``tests/test_compare.py::test_compare_writes_under_the_build_folder_by_default``
   * - Argument messages named workers for samples and parameters, ``check-linear --help`` printed its default
       twice, ``--floor-parameters 999`` was taken as every parameter, ``--eps -0.1,1`` got argparse's generic
       message, a read-only library folder was named by a temporary file, and ``liberty --method sens`` did not
       say that results of the CI sample existed (review of the commands).
     - minor
     - Each count is named in its own unit, a floor count past a cell's parameters is refused, a value of
       ``--eps`` that starts with a minus sign reaches the step check, a refused write names the file asked
       for, and liberty names the sample results beside missing full ones.
     - ``tests/test_cli.py``, ``tests/test_check_linear.py``, ``tests/test_build_tree.py``,
       ``tests/test_lvf.py``
   * - mc, sens, the reference and check-linear loaded their points through the second pass's module, and
       check-linear imported four private helpers of ``statistical.py`` (review of the commands).
     - minor
     - The loader is ``plan.py``, and every name that two modules share is public in the module that owns
       it. The CI sample's results have the same digests before and after.
     - ``tests/test_modules.py``, the CI sample's results digests
   * - The plan drew only what ngspice evaluates. At a2111oi_1 A1 falling to Y rising, 1.5 ns and 31.14 fF,
       the kit's own files with ``sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`` at +9 and −9 mV gave 1,626.3 and
       1,472.9 ps around 1,546.6 ps, about 77 ps a sigma, against a whole drawn sigma of 26 ps (plan review).
     - serious
     - The process section of the block is read, and its terms are drawn once per sample beside the ngspice
       terms. ``sens`` gives the sigma of the ngspice subset beside the full one, and the Liberty carries the
       full sigma. On the CI sample the full sigma at the unseen point of (5,5) of a2111oi_1 cell_rise is
       61.0 ps against 25.9 ps for the subset (results note).
     - ``tests/test_kit_ties.py`` (one tie per new term), ``tests/test_process_terms.py``, ``make check-sigma``
       in CI
   * - A sigma check on both forms stopped the run on the terms it was meant to draw. ``sw_nsd_pw_cj`` reads
       GAUSS(0, 0.025, 1) of a zero nominal in ngspice (sigma 0) and 2.5 % of 1.35e-3 in the block (3.375e-5)
       (plan review).
     - serious
     - Both forms are compared as absolute sigmas. A zero sigma means that form draws nothing, and only two
       non-zero sigmas that differ stop the run.
     - ``tests/test_process_terms.py``
   * - A hand value of the bare 6 and 9 mV would not tie to ngspice, because the kit scales each threshold term
       by the geometry factor of the device's ``delvto`` expression (plan review).
     - moderate
     - The hand value is the block's sigma times that factor, 2.995 for the nfet_01v8 of a2111oi_1 and 3.037 for
       its pfet_01v8_hvt, so 17.97 and 27.34 mV, and both are read back from ngspice.
     - ``tests/test_kit_ties.py``
   * - ``sw_tox_lv_mc`` appears in the devices only on commented lines, so a search for the name finds no
       device, yet it reaches the overlap capacitances through ``sw_tox_lv`` and ``sw_func_tox_lv_ratio``
       (plan review).
     - moderate
     - Reach is found by following the ``.param`` chains from each device subcircuit. Every drawn term carries
       its chain in the results files, and every idle term the subcircuits that read it.
     - ``tests/test_process_terms.py``, the sw_tox_lv_mc tie in ``tests/test_kit_ties.py``
   * - The threshold terms' curvature raised the gated standard error past the 0.375 ps of a decided row
       (plan review, estimated at 0.5 to 0.7 ps at the (5,5) points).
     - moderate
     - Each parameter's quadratic coefficient, from the even residual of the ``sens`` decks, joins the control
       variate through z² − 1. On the CI sample a linear control variate gives 0.40 and 0.45 ps at a2111oi_1
       cell_rise and rise_transition (5,5), and the quadratic one 0.22 ps.
     - ``tests/test_gate.py``, ``make check-sigma`` in CI
   * - A finer step for the statistical decks broke check-linear's zero deck. check-linear took D0 from
       nominal's 5 ps decks, and at fa_1 A to SUM fall, 10 ps and 0.5 fF, the step error is −0.628 ps at 5 ps
       and −0.068 ps at 1 ps, so R(0.1) would carry about 0.56 ps at a point moved to 1 ps (plan review).
     - serious
     - Every value that is differenced with another comes from the same step. sens, mc and the reference run a
       zero deck a cell at their own steps, and check-linear takes each residual against the zero deck of its
       own maximum step. Only the second pass still compares with nominal at 5 ps. At inv_1's unseen point of
       (0,0), stepped at 0.77 ps (rise) and 0.32 ps (fall) by the rule, R(0.1) stays within 5 fs, and taken
       against nominal's value it reads 0.19 to 0.71 ps.
     - ``tests/test_step_rule.py``, ``tests/test_check_linear.py::test_point_pairs_from_deck_values_by_hand``
   * - sens of clkbuf_8's transitions at light loads was not smooth and sat far from mc: rise_transition at
       10 ps gave 0.428, 0.979 and 0.363 ps at 0.5, 1.12 and 1.75 fF against mc 0.649 to 0.687 ps, and 11 table
       points lay past three mc standard errors. The 5 ps step left three to four steps on a 17 ps edge.
     - serious
     - The statistical decks step at min(5 ps, 0.04 of the point's nominal transition), chosen from a step study
       at 5, 3, 2, 1 and 0.25 ps on those points (results note).
     - ``tests/test_step_rule.py``, the CI sample's compare report
   * - ``pytest.approx`` on values in seconds, farads or coulombs without ``abs=`` kept its default absolute
       tolerance of 1e-12, so 67 assertions accepted anything within a picosecond or passed whatever the value
       (a capacitance of 3e-15 F held to ±1e-12 F).
     - moderate
     - Every such assertion now gives ``abs=0`` beside its relative tolerance. One test then failed on the
       product: the sens slope of stat_sw_polycd at inv_1 cell_fall (0,0) lies 5.7 % from a ±1 sigma hand
       difference, past the test's 5 %. It stays in as a strict xfail and stands in ``signoff/pending``.
     - ``tests/test_check_linear.py``, ``tests/test_window.py``, ``tests/test_capacitance.py`` and 13 other
       test files (commits fe130d2 and 7705622)
   * - With the step rule the budget test bounded the CI job at 2,202 s at the costs measured in .ci/run at
       aa073c4, past its 1,800 s, while .ci/run at 7705622 on 2 cores ran ``make check-sigma`` in 604 s, 0.586 of
       what those costs give.
     - moderate
     - The statistical commands enter the bound by their processor time measured on the CI sample, and the
       nominal costs are scaled by the speed of the host of 7705622. At the slower host's speed the bound passes
       the budget, which stands in ``signoff/pending``. With the seven cells the budget became the 45 minutes
       of the library work item, and check-linear takes the new arcs at their unseen point alone, because with
       the four table points too it spent 3,460 s of processor time on them.
     - ``tests/test_budget.py``, ``study/sample_cost.py``
   * - Yosys could map no design onto the seven study cells. ABC maps every two-input node of its graph on its own
       and never ties pins of a larger cell, so it needs a two-input AND, NAND, OR or NOR cell, and none of the
       seven is one (ABC stopped with an assertion in ``Nf_ManCutMatch``).
     - serious
     - sky130_fd_sc_hd__nand2_1 joins the library beside inv_1 as a mapping cell. ABC never maps onto a cell of
       two outputs either, so full adders are extracted and placed on fa_1 before ABC runs. The design then maps
       onto every cell of the library and is proved equal to the RTL by SAT.
     - ``tests/test_map.py``, ``make map`` in CI
   * - In fa_1 CIN to COUT the slowest side state changes inside the grid, and the bilinear rise_transition at
       1.29 ns and 4.76 fF is 4.6 ps (5.7 %) above ngspice. B to COUT and B to SUM switch state too.
     - serious
     - Such a group is written as a default group (the slowest state's delay and the largest transition of any
       state, both continuous) and one group per state with its ``when`` and ``sdf_cond``. Nominal keeps every
       state's tables of a group that switches in its first round and refines on them too. At 162 points in the
       grid cells where the state changes, with points on both sides of each change, every table lies within
       5 % or 2 ps of ngspice (``reports/state_switch.md``), so the three groups are in the library again. The
       default group carries delay sigma only (``study:miss:switching-group-sigma``).
     - ``tests/test_switching_groups.py``, ``tests/test_held_arcs.py``, ``tests/test_state_switch.py`` (the study
       on CI's own nominal results)
   * - xor3_1 A to X positive_unate cell_rise misses the gate at (5,5) by +1.634 ps. The CI sample runs this arc on
       kit indices 5 and 6 alone, and the bilinear sens sigma between them (51.080 ps) lies past the gated
       49.446 ps, while the point's own sens sigma is 49.303 ps.
     - moderate
     - The arc is left out of the sigma tables of the sample libraries and listed under ``study:sigma:``.
     - ``make check-sigma`` in CI
   * - Review of the when groups. With case analysis that fixes A and B of fa_1, OpenSTA takes the ``when`` group,
       which carried no sigma, so on the CI-sample mc library CIN rise to COUT rise at 1.0 ns and 100 fF timed
       0.9873 ns against 1.1964 ns with no case (the 3 sigma margin of 209 ps was lost without a warning).
     - serious
     - The ``when`` groups are written into the nominal library only. In the mc and sens libraries the arc is
       its default group, so case analysis falls back to it and keeps its delay sigma.
     - ``tests/test_switching_groups.py``
   * - Review of the when groups. OpenSTA ranks arcs by mean plus three sigma, and the two states of fa_1 CIN to
       COUT rise lie 0.15 to 9 ps apart beside a delay sigma of 44 to 100 ps, so the sigma of the slowest state
       is not the sigma of the arc, and the default sigma table changes state where the slowest state does. The
       states' own sigmas were not measured.
     - moderate
     - Not built: mc and sens measure the chosen state only. ``study:miss:switching-group-sigma`` holds it, with
       a strict xfail.
     - ``tests/test_switching_groups.py`` (strict xfail)
   * - Review of the when groups. A group whose slowest state changes only at a refined point had no state tables,
       so the writer refused it, and the study stopped on it even when it was held out.
     - moderate
     - Nominal keeps the states' tables of every group whose written tables switch, once the first round's
       centres show that they need no interval that the refinement left out, and stops otherwise. The study
       skips held arcs. No group of the eight cells is affected (the refined points agree with the first round
       in all 20 groups of several states).
     - ``tests/test_switching_groups.py``, ``tests/test_state_switch.py``
   * - Review of the when groups. Four planted changes passed every test: the ``when`` groups written with the
       default tables, the envelope judgement at the centres removed, state tables written for every group of
       several states, and the results check made on the rise edge alone.
     - moderate
     - Tests with states whose transitions cross, a case that only the envelope judgement finds, a group that
       never switches, a damaged fall table and a group that switches on its fall edge alone.
     - ``tests/test_switching_groups.py``
   * - Review of the when groups. Under case analysis OpenSTA takes the selected ``when`` group's delay but still
       the largest slew of every arc (CIN to COUT rise at 1.5 ns and 0.5 fF with A=1 B=0: 58.6 ps against that
       state's 48.6 ps). The method note said otherwise.
     - minor
     - The method note gives what OpenSTA does. The slew is pessimistic, not wrong in sign.
     - none (OpenSTA's behaviour, run by the review)
   * - Review of the when groups. A group whose state changes only at an interval centre outside the final grid
       keeps its states' tables, while its written state tables show one state, so the study checks no point
       of it, and points on both sides of a change are counted per arc, not per grid cell (fa_1 B to SUM fall
       grid cell (5,4) had all 9 points in state 0).
     - minor
     - The Liberty comment names both cases. A 7 × 7 probe of every mixed grid cell by the review (882 points)
       gave the same worst shares of the bound as the 9 points (0.35, 0.14 and 0.36 against 0.34, 0.12 and
       0.36), so the points were kept.
     - ``reports/state_switch.md``
   * - Review of the timed paths. OpenSTA's worst path to ``eight`` (a[0] fall through the carry chain into
       nor4b_4 D_N, 1361.5 ps) is false, and the check took one path per endpoint, so ``eight`` was never timed.
       Its worst true path (b[0] rise through _32_ CIN to SUM into nor4b_4 A, 821.6 ps) is 6.4 % slow in
       OpenSTA.
     - serious
     - The script reports up to 50 paths to each endpoint for each pair of launch and capture edges (one edge
       pair at a time, because ``-unique_paths_to_endpoint`` keeps one path through a set of pins whatever its
       edges), and the worst true path of each endpoint is taken. The report lists the false paths passed over
       and any endpoint left without a true path.
     - ``tests/test_paths.py``, ``make paths`` in CI
   * - Review of the timed paths. Where a side input switches with the launch input, the output switches when
       the later of the two arrives, so a side input that arrives last was timed as the path (a[0] rise through
       _34_ A to SUM into nor4b_4 B: 551.3 ps in OpenSTA against 772.1 ps, −28.6 % with a correct library).
     - serious
     - Each switching side input's crossing is measured, and a vector in which it comes after its stage's path
       input times nothing. A path with no vector left is false and says why.
     - ``tests/test_paths.py``
   * - Review of the timed paths. A glitch on a net of the path would have been taken as its edge, because the
       first 50 % crossing in the path's direction is the one measured.
     - moderate
     - The worker counts the crossings of each net of the path in both directions, and a vector with any other
       count than one in the path's direction and none against it times nothing.
     - ``tests/test_paths.py``
   * - Review of the timed paths. Five planted changes passed the tests: no control check in the relaxed rule,
       slews at 10 to 90 %, the table lookup on the rise table only, the lookup at the stage's own output slew,
       and inverted side-input levels in the deck. The stage figures had no hand calculation.
     - moderate
     - Tests for each. Every run also recomputes each stage's delay from the nominal table at OpenSTA's slew and
       load and stops when it differs from OpenSTA's by more than 0.5 ps or 0.2 %.
     - ``tests/test_paths.py``, ``make paths`` in CI
   * - Review of the timed paths. The count limit of 64 vectors a path did not bound the 45 minutes of CI.
     - moderate
     - 32 vectors a path, and the budget test counts every path at that bound (2,554 s). A design with more than
       16 inputs, whose every vector the sensitisation simulates, stops the check.
     - ``tests/test_budget.py``, ``tests/test_paths.py``
   * - Review of the timed paths. The stimulus of a path is a ramp at the launch input only. Each later stage sees
       the real waveform of the stage before it, where OpenSTA's table assumes a ramp of the propagated slew.
     - moderate
     - The report splits each stage's error, and runs the cell alone where the side state is not the table's or
       switches. On the seven timed paths of the first full run, the propagated slew moves the table's delay by
       at most 7.7 ps, and the table at ngspice's own input slew lies within 3 ps of the stage in the path on
       18 of the 26 stages. Where the side state differs from the table's, the cell alone with a ramp at the
       measured slew gives the stage in the path within 0.8 ps (a2111oi_1 C1 to Y: 220.3 ps alone and 219.5 ps
       in the path, against 266.3 ps alone in the table's state), so the 47 ps of that stage is OpenSTA's
       slowest-state pessimism, not the ramp. Where side inputs switch during the path (nor4b_4 A to Y on the
       path to ``eight``, whose B and C fall first), the cell alone with them held gives 214.1 ps against
       168.1 ps in the path, a history effect of the stack that no table holds. On stages whose side inputs
       hold in the table's state, the largest residuals are 10.1 ps (2.6 %, fa_1 CIN to SUM) and −5.6 ps
       (4.7 %, fa_1 CIN to COUT rise), which the real waveform and the load give together and which this check
       does not part. Every path stays within 6.4 %.
     - ``make paths`` in CI (``reports/timed_paths.md``)
   * - Plan review. The study budget could not hold after the new terms and the step rule: check-linear alone
       needed 62.8 core-hours before the terms, and the plan's 16 core-hours had no count behind them.
     - serious
     - The dry run of the study (``make study DRY_RUN=1``) counts every command's decks and transients from
       nominal's results, with the new terms and the step rule, at processor costs measured on the CI sample:
       101.4 core-hours for the six cells, 82.1 of them in check-linear. No lever is built (next rows), and
       ``study:miss:check-linear-full-cost`` carries 101.4 against 16. The budget test is a snapshot that fails
       past 101.4, so the study cannot grow unnoticed.
     - ``tests/test_study.py``
   * - Plan review. check-linear's cost grows with the number of pairs, and most pairs carry a sliver of their
       point's variance.
     - serious
     - Not built. A lever that dropped every pair under 1 % of its point's S² whose sens residual R(0.5) lay
       within 0.05 ps, carrying 2·(R(0.5)/0.25)² as an allowance, was built and run on the CI sample: 508 of 780
       pairs dropped, no class or flag changed, processor time 1,043 s against 414 s. Its review (next three
       rows) found that it let real departures through, so it was withdrawn before it landed. A lever that keeps
       an odd measurement for every dropped pair (its ±e2 decks at 5 ps, which would resolve both the cubic and
       the quartic) is the next candidate, and its cost is not measured.
     - ``study/pair_skip.py`` (``reports/pair_skip.md``)
   * - Review of the study levers. The sens residual at one step sees no odd part, so a small-share cubic
       departure passes: D = 0.5·x − x³ ps beside a 10 ps parameter has S = 0.25 ps and R(0.5) = 0, is
       dropped, and nothing flags, against a true shift of +0.59 ps that every deck classes as departing.
     - serious
     - The lever was withdrawn. A dropped pair must keep an odd measurement.
     - none (the lever is not in the product)
   * - Review of the study levers. A quartic within the bound passes (D4 = 0.674 ps beside 10 ps gives
       R(0.5) = 0.042 ps and a true shift of +1.98 ps), the zero-slope departure scaled to R(0.5) = 0.0498 ps
       is dropped at a2111oi_1's 2.26 ps point where every deck flags it, and at ``sens --step 0.25`` the bound
       on R(h) admits far larger curvatures.
     - serious
     - The lever was withdrawn. A bound must hold the even variance itself, which needs a second even step,
       and must not depend on the sens step.
     - none (the lever is not in the product)
   * - Review of the study levers. The 0.05 ps bound was chosen on the data that validated it: of the nine
       small-share pairs that do not pass with every deck, all odd departures of stat_sw_polycd, the closest
       (xor3_1 cell_rise (5,5), R(0.5) = 0.080 ps) stood 1.6 times above the bound. Four planted changes to the
       residual's wiring passed the tests.
     - serious
     - The lever was withdrawn, with its tests.
     - none (the lever is not in the product)
   * - Plan review. A study library checked only at the CI sample's points can go stale unnoticed.
     - moderate
     - ``make study`` records the cells and the digests of the renderer, the deck templates, the step rule, the
       statistics, the linearity audit, the Liberty writer, the model include and the ngspice version in
       ``reports/study/manifest.json``. ``make study-check`` runs in CI. It holds each committed study library
       to the CI sample's values at every point both hold and to the current digests, and a stale study fails
       unless the pending list holds it. No study library is committed yet, and the check says so.
     - ``tests/test_study.py``, ``make study-check`` in CI
   * - Review of the study levers. The study check passed a library whose sample library was missing, a library
       of a cell that the manifest does not name, a library that shares no point with its sample, and three of
       the six cells (clkbuf_8, mux2i_2, nor4b_4) have no sigma in the sample libraries at all. Its digests left
       out the mc and sens code, the Liberty writer, the netlist reader and the ngspice version, and a stale row
       on the pending list never expired.
     - serious (latent until a study library is committed)
     - A missing sample library, a library that shares no sigma point, and libraries other than the manifest's
       cells fail. The digests cover those files and the ngspice version. A stale row beside a current study
       fails. A cell whose sample holds no sigma is held by the digests alone, and the check prints how many
       values it compared.
     - ``tests/test_study.py``
   * - Plan review. Refinement chosen at the gate's own points would make an unseen point one that the fit saw.
     - moderate
     - Not reached: no sigma refinement is built, and sigma stays on nominal's refined grid, which no gate row
       chooses. The 7 × 7 sigma grid with refinement judged at interval centres is a lever still to build, and
       until it is, ``study:miss:sigma-interpolation-between-unseen-points`` says that the 31 intervals without
       an unseen point are never examined.
     - none yet
   * - The sample libraries hold sigma only at their index values; extrapolated, fa_1 CIN to COUT
       cell_rise and xor3_1 A to X fall_transition go negative.
     - serious
     - Said in the README and the results note; listed until study libraries replace them.
     - ``study:miss:sample-sigma-extrapolation``
