Results
=======

Every figure below names the run that made it, or says that none is recorded. The runs of the library, the
kit median and the cost were made on one 8-core machine of the project's kind with ngspice-45, Magic 8.3.629
and sky130A as installed in ``/opt/pdk``.

Library at tt
-------------

The library holds the six study cells (a2111oi_1, mux2i_2, fa_1, xor3_1, nor4b_4 and clkbuf_8) and inv_1 and
nand2_1, the mapping cells, characterised on their Magic netlists. fa_1 B to COUT, CIN to COUT and B to SUM,
whose slowest side state changes inside the grid, are written as a default group and one ``when`` group per
state. Run: ``make``, ``signoff run signoff/apex_spread.toml`` and ``signoff run signoff/apex_spread.toml -D
method=sens -D build=build/sample`` on 2026-12-21, on the tree of the commit that adds this note.

=====================================  ==========================================================
Figure                                 Value
=====================================  ==========================================================
liberty, logic, reference              pass (28, 9 and 1 items)
arcs on and between grid points        326 of 326 items within 5 % or 2 ps of signoff's ngspice,
                                       48 of them on the ``when`` groups
kit median, eight cells (signoff)      11.3 % over 14,156 values, against the specification's 25 %
=====================================  ==========================================================

==========  ================  =================
Cell        Values compared   Median error (%)
==========  ================  =================
a2111oi_1   2,444             4.1
clkbuf_8    396               15.3
fa_1        4,184             13.5
inv_1       676               8.7
mux2i_2     1,704             14.7
nand2_1     1,152             5.4
nor4b_4     2,108             13.3
xor3_1      1,492             16.9
all         14,156            11.3
==========  ================  =================

The medians are of ``|own − kit| / kit`` over signoff's reference table (``python -m apex_spread.kit_median``
on its ``reference.tt.csv``). signoff compares the ``when`` groups of fa_1 with the kit's tables too, so fa_1
counts 4,184 values against 1,544 when its three switching groups were held out (11.3 % then).

The tables of the three switching groups were compared with ngspice inside every grid cell where the slowest
state changes (``.venv/bin/python study/state_switch.py --build build``, ``reports/state_switch.md``). All 162
points lie within 5 % or 2 ps, and the largest errors are below.

=========================  =====  =================  ======================  ==========================
Group                      Edge   Points (state 0,   Worst default           Worst without the rule
                                  state 1 slowest)   transition error        (slowest state's transition)
=========================  =====  =================  ======================  ==========================
fa_1 B to COUT             rise   29, 25             0.836 ps (0.5 %)        −0.868 ps (−1.8 %)
fa_1 CIN to COUT           rise   47, 43             0.244 ps (0.6 %)        4.639 ps (5.7 %)
fa_1 B to SUM              fall   16, 2              2.769 ps (0.7 %)        5.853 ps (2.3 %)
=========================  =====  =================  ======================  ==========================

The mapping check (``make map`` on this library) maps ``tests/cases/map_design.v`` onto every cell and proves it:
a2111oi_1 1, clkbuf_8 1, fa_1 4, inv_1 4, mux2i_2 4, nand2_1 6, nor4b_4 1 and xor3_1 3 instances.

Timed paths
-----------

Run: ``apex-spread paths cells.txt --also build/sample/lib/tt/apex_spread_tt_mc.lib
build/sample/lib/tt/apex_spread_tt_sens.lib --report reports/timed_paths.md`` on 2026-12-21, at commit
32a8110, on the library and mapped design of this note (report in ``reports/timed_paths.md``; ``make paths``
writes the same into ``build/paths/`` in CI). OpenSTA read the nominal, mc and sens libraries with no warning.
The inputs take a 53.13 ps slew and each output the load at index 2 of its driver's kit grid. The check took
10 decks of 67 transients and 89.2 s of worker processor time.

==================================================================  ============  ============  =======
Path (launch, endpoint, cells)                                      OpenSTA (ps)  ngspice (ps)  Error
==================================================================  ============  ============  =======
a[0] fall to quiet: four fa_1 carries, a2111oi_1 C1                 1378.2        1319.5        +4.4 %
a[0] fall to sum[3]: three fa_1 carries, fa_1 CIN to SUM            1215.1        1204.7        +0.9 %
a[0] fall to carry_out: four fa_1 carries                           1109.4        1105.9        +0.3 %
a[0] fall to sum[2]: two fa_1 carries, fa_1 CIN to SUM              996.3         988.3         +0.8 %
b[0] rise to eight: two fa_1 carries, fa_1 CIN to SUM, nor4b_4 A    821.6         772.3         +6.4 %
b[1] fall to parity: inv_1, two nand2_1, two xor3_1                 566.5         555.0         +2.1 %
select fall to select_out: clkbuf_8                                 116.2         116.2         0.0 %
==================================================================  ============  ============  =======

Every path lies within the specification's 10 %, and five of the seven within the compass goal of 3 %. The
paths to ``quiet`` and ``eight`` miss the goal, and both are pessimistic. On the first, OpenSTA times
a2111oi_1 C1 to Y in its slowest side state (A1=1 A2=0), which the path never reaches, and the cell alone in
the path's state gives the stage in the path within 0.8 ps. On the second, nor4b_4's side inputs B and C fall
before A, and the stage is 46 ps faster than the cell alone with them held. OpenSTA's worst path to ``eight``
(1361.5 ps, through the whole carry chain) and 24 more to it are false and were passed over. The path to
``select_out`` ends on a point of the kit grid, so its table value is a simulated value.

Cost of the full study
----------------------

Run: ``apex-spread study study/cells_six.txt --dry-run`` on 2026-12-21 at commit d0130d1, on the nominal
results of the six cells in ``build/`` (the same count as ``make study DRY_RUN=1``). Core-hours are at the
processor costs of the method note (Full study), and check-linear is its first round.

=========  =======  =====  =========  =====  ============  =====
Cell       nominal  sens   reference  mc     check-linear  all
=========  =======  =====  =========  =====  ============  =====
a2111oi_1  0.02     0.63   0.13       3.18   11.25         15.2
mux2i_2    0.01     0.64   0.11       2.22   11.30         14.3
fa_1       0.04     1.30   0.23       3.15   22.69         27.4
xor3_1     0.03     0.67   0.15       1.94   11.75         14.5
nor4b_4    0.01     1.28   0.11       2.74   22.20         26.3
clkbuf_8   0.00     0.16   0.03       0.52   2.86          3.6
all        0.12     4.67   0.76       13.76  82.06         101.4
=========  =======  =====  =========  =====  ============  =====

The study counts 4,566,914 transients in 6,078 decks, 50.7 hours on 2 cores, against the 16 core-hours that it
must reach. No lever of the study work item is built. A lever that drops every pair whose S² carries under 1 %
of its point's sum and whose even residual at ±0.5 sigma from the sens decks lies within 0.05 ps was built and
run on the CI sample. It dropped 508 of the 780 pairs, all of them linear, quadratic or negligible with every
deck, changed no flag, and cut check-linear's processor time there from 1,043 s to 414 s. The review of the
lever showed that a residual at one step sees no odd part and cannot tell a quartic from a quadratic, so a
small-share cubic departure (D = 0.5·x − x³ ps beside a 10 ps parameter, a true shift of +0.59 ps) or a quartic
within the bound (+1.98 ps) would have passed unflagged, and the CI sample's safety rested on one pair with a
1.6-fold margin. The lever was withdrawn (design review). The share of pairs that such a rule would drop on the
CI sample is in ``reports/pair_skip.md`` (``.venv/bin/python study/pair_skip.py`` at commit d0130d1).

The costs are pooled over the CI sample's cells. ``make study STUDY_CELLS=sky130_fd_sc_hd__inv_1`` at commit
e7df340, run whole on four cores of a clone, spent 1,003 s of worker processor time in 637 decks of 151,382
transients, where the dry run counted 2.8 core-hours, so a cell of two devices costs about a tenth of the pooled
rate a transient. The run went through every command and wrote both libraries and the manifest. Its gate failed
at three of inv_1's 20 unseen rows (``study:miss:inv1-study-probe``).

Sigma on the CI sample
----------------------

Run: ``make check-sigma SAMPLE=tests/cases/ci_sample.json JOBS=5`` on 2026-12-21 with the tree of commit
7705622, which draws every process statistic that ships with the kit and steps each point by the statistical
step rule, on six cores shared with other runs (reports in ``reports/check_sigma.md`` and
``reports/sigma_sample.md``, written at the same commit). The sample holds a2111oi_1 A1 to Y and clkbuf_8 A to
X, both edges, at the kit indices {0, 1, 5, 6} of both axes with the refined values inside intervals 0 and 5,
and at the unseen points of intervals (0,0) and (5,5). The whole command, nominal from the cache, took
4 min 56 s with five workers.

===========================  =======  ==========
Command                      Decks    Transients
===========================  =======  ==========
``sens --step 0.5``          90       5,210
``reference`` (seed 1007)    402      1,608
``mc`` (seed 7)              402      22,110
===========================  =======  ==========

The sens sigma at the unseen points, as its table gives it by bilinear interpolation, lies within 0.44 ps of
the gated reference at 15 of the 16 rows. clkbuf_8 A to X cell_rise at (5,5) misses the specification's 1.5 ps
by +1.548 ps (47.898 ps against 46.349 ± 0.265 ps). The point's own sens sigma there is 46.497 ps, 0.15 ps from
the reference, so the miss is the table's interpolation between its grid points, where the sigma has grown
with the threshold terms. The arc stands in ``signoff/pending`` and is left out of the sigma tables of the
sample libraries. The mc sigma lies within four standard errors of the gated figure everywhere, the largest gap
being 2.65 ps on a standard error of 1.88 ps (a2111oi_1 cell_fall at (5,5)). No row is undecided. The largest
gated standard error is 0.265 ps. The step rule moved only the rows of interval (0,0): clkbuf_8 rise_transition
there now reads 0.666 ps from sens against the gated 0.666 ± 0.011 ps, where the 5 ps decks gave 0.781 against
0.617 ± 0.087 ps.

========================================  =========  =========  ==========  ==========
Unseen point, table                       sens (ps)  mc (ps)    gated (ps)  plain (ps)
========================================  =========  =========  ==========  ==========
a2111oi_1 A1 to Y (5,5), cell_rise        61.01      59.24      61.30       58.62
a2111oi_1 A1 to Y (5,5), cell_fall        34.61      37.42      34.78       33.18
clkbuf_8 A to X (5,5), cell_rise          47.90      46.81      46.35       48.98
clkbuf_8 A to X (5,5), cell_fall          30.46      30.09      29.58       29.11
========================================  =========  =========  ==========  ==========

Before the block's terms were drawn (commit aed35c4, same sample), the same four rows gave a gated sigma of
25.80, 29.65, 36.19 and 20.22 ps. The quadratic terms of the control variate are what keep the rows decided.
The same reference values with a linear control variate give a standard error of 0.40 and 0.45 ps at
a2111oi_1 cell_rise and rise_transition (5,5), past the 0.375 ps of a decided row, and 0.22 ps with the
quadratic terms.

The two arc kinds that joined the sample later, xor3_1 A to X in both senses and fa_1 CIN to COUT, run at kit
indices 5 and 6 and the unseen point of (5,5) (``make check-sigma SAMPLE=tests/cases/ci_sample.json`` at commit
02164cd, 28 rows in all; ``reports/check_sigma.md``). Eleven of their twelve rows lie within 1.5 ps of the gated
reference. xor3_1 positive_unate cell_rise misses by +1.634 ps (51.080 ps against 49.446 ± 0.235 ps), where its
table holds only kit indices 5 and 6, and the point's own sens sigma is 49.303 ps, so the miss is the bilinear
value between two far grid points. That arc stands in ``signoff/pending``. fa_1 CIN to COUT cell_rise comes
closest of the rest at +1.443 ps. Run at the unseen point of (5,5) alone, check-linear flags all 8 points of
xor3_1 and 3 of the 4 of fa_1, and against the gated reference one point lies past its limit (fa_1 CIN to COUT
fall_transition at (5,5), +0.428 ps against a limit of 0.422 ps, flagged; ``reports/compare/compare.md``).
An earlier run that also took the four table points flagged 40 of 40 and 27 of 28 and spent 3,460 s of
processor time. The gate's verdicts hold at the sample's index values only, and outside kit indices 5 and 6 the
committed tables of those two arcs extrapolate to a negative sigma: OpenSTA's ``report_dcalc`` on the sens
library as committed at d73308c reads fa_1 CIN to COUT ``ocv_sigma_cell_rise`` as −7.22 ps (the mc library
−9.16 ps) at the unseen point of interval (0,0), 14.35 ps and 0.77 fF (``signoff/pending``,
``study:miss:sample-sigma-extrapolation``).

What the kit's ngspice Monte Carlo leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sens results give, at every point, the sigma of the terms that the kit's own ngspice Monte Carlo draws
(the poly and active critical dimensions and the mismatch terms) beside the full sigma. The table gives both at
the unseen points of the same run, with the share of the full variance of the four largest terms. The pfet
column is ``sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`` and the nfet column
``sw_vth0_sky130_fd_pr__nfet_01v8_mc``. ``reports/sigma_sample.md`` gives every term.

=============================  ========  ========  ======  ======  ======  ========
Unseen point, table            Full      ngspice   pfet    nfet    poly    mismatch
                               (ps)      (ps)      vth %   vth %   CD %    %
=============================  ========  ========  ======  ======  ======  ========
a2111oi_1 (0,0) cell_rise      10.82     4.63      78.6    0.0     9.4     5.6
a2111oi_1 (0,0) cell_fall      2.37      1.91      5.1     29.2    1.3     56.7
a2111oi_1 (0,0) rise_trans.    6.61      2.58      79.8    0.0     5.0     5.5
a2111oi_1 (0,0) fall_trans.    2.46      1.90      9.7     28.2    0.5     49.0
a2111oi_1 (5,5) cell_rise      61.01     25.91     81.8    0.0     9.6     6.9
a2111oi_1 (5,5) cell_fall      34.66     29.67     0.1     26.5    0.4     71.2
a2111oi_1 (5,5) rise_trans.    47.66     19.12     83.8    0.0     6.7     6.2
a2111oi_1 (5,5) fall_trans.    4.22      3.71      3.1     18.9    0.9     35.9
clkbuf_8 (0,0) cell_rise       4.00      3.47      3.7     20.8    7.4     57.8
clkbuf_8 (0,0) cell_fall       3.69      2.02      53.2    16.3    2.6     20.4
clkbuf_8 (0,0) rise_trans.     0.67      0.58      7.1     14.7    0.0     60.1
clkbuf_8 (0,0) fall_trans.     0.51      0.29      61.0    2.0     0.1     17.1
clkbuf_8 (5,5) cell_rise       46.50     36.18     17.9    21.6    1.0     56.4
clkbuf_8 (5,5) cell_fall       29.63     20.29     37.5    15.6    20.0    18.2
clkbuf_8 (5,5) rise_trans.     28.27     7.62      92.7    0.0     0.2     3.1
clkbuf_8 (5,5) fall_trans.     20.66     14.83     0.0     48.5    3.2     30.0
=============================  ========  ========  ======  ======  ======  ========

The rising output of a2111oi_1 is pulled up through four levels of pfet_01v8_hvt and takes about 80 % of its
variance from the pfet threshold term, so the ngspice subset gives only 39 to 43 % of its sigma. Its falling
output takes most of its variance from mismatch and the nfet threshold, and the subset gives 77 to 88 % of the
sigma there. At clkbuf_8 the subset gives 27 % of rise_transition at (5,5), where the pfet threshold takes
93 %, and 55 to 87 % at the other rows. The active critical dimension takes 41 % at a2111oi_1
fall_transition (5,5). The oxide and junction terms stay below 3 % everywhere. The Liberty carries the full
sigma.

Linearity on the CI sample
--------------------------

Run: ``make compare SAMPLE=tests/cases/ci_sample.json REPORT=reports/compare JOBS=5`` at commit 7705622, on the
results of the run above (reports in ``reports/compare/``). ``check-linear`` judged a2111oi_1 A1 to Y, both
edges, at the four corners of the kit grid and the unseen points of intervals (0,0) and (5,5), 24 table points
in delay and transition. Every one of the 17 parameters moves a judged point, so 408 pairs were judged. The
figures of ``reports/floor_study.md`` below come from a run before the block's terms were drawn and before the
step rule, and have not been rerun.

=====================================  ==============================================================
Figure                                 Value
=====================================  ==============================================================
decks                                  346 of 12 transients, of which 12 are the quadrature nodes of
                                       the poly critical dimension and the pfet threshold term
pair classes                           228 quadratic, 139 negligible, 21 linear,
                                       15 departs (odd part), 5 unresolved
flagged points                         13 of 24
largest odd floor G                    0.0053 ps, so 3G stays below the 0.04 ps tolerance everywhere
largest step shift of sens             +0.034 ps (rise_transition at a table point)
=====================================  ==============================================================

The pfet threshold term departs in its odd part at every rising point of the heavy-load column, where it
carries 82 to 84 % of the variance. Taken by quadrature with the poly critical dimension, it moves the sigma by
+0.34 to +0.47 ps there (cell_rise and rise_transition at 10 ps and at 1.5 ns, 31.14 fF) and by +0.25 and
+0.32 ps at the unseen point of (5,5). The sens sigma at these points is therefore off by a fifth to a third of
the 1.5 ps bound through the curvature of one term.

Against the gated reference at the 8 judged unseen points, no point lies past the larger of 0.15 ps and
three standard errors. At the two flagged rising points of (5,5), gated − sens is +0.289 and +0.328 ps, within
three standard errors (0.65 ps) and close to the quadrature shifts of +0.247 and +0.322 ps. Before the step
rule, fall_transition at (0,0) lay +0.168 ps past sens, of which +0.141 ps was the step shift of sens alone.
Against mc, no table point of either cell lies past three mc standard errors. With the 5 ps step, 11 clkbuf_8
transitions at loads up to 1.75 fF did.

Step rule study
---------------

Run: ``.venv/bin/python study/step_rule_study.py``, its decks simulated at commit 9afa0a6 before the rule, with
the decks of the product and only the maximum step changed, and the report rewritten from the deck cache at
7705622 (``reports/step_rule_study.md``, 5.6 min of wall time with five or six workers). It holds the CI sample's clkbuf_8 points at loads up to 1.75 fF at
every sampled slew and the unseen points of interval (0,0) of both cells. At each step it ran the zero deck
and the ±0.5 sigma pair of every parameter, and mc (200 samples, seed 7) at 5 and 1 ps. Transition sigma in
ps at the points where 5 ps failed:

=================================  =====  =====  =====  =====  ======  =============  =============
Point, transition                  5 ps   3 ps   2 ps   1 ps   0.25    mc 5 ps        mc 1 ps
=================================  =====  =====  =====  =====  ======  =============  =============
clkbuf_8 rise, 10 ps, 0.5 fF       0.428  0.539  0.710  0.646  0.658   0.649 ± 0.033  0.662 ± 0.033
clkbuf_8 rise, 10 ps, 1.12 fF      0.979  0.601  0.643  0.677  0.672   0.673 ± 0.034  0.679 ± 0.034
clkbuf_8 rise, 10 ps, 1.75 fF      0.363  0.785  0.667  0.692  0.690   0.687 ± 0.034  0.699 ± 0.035
clkbuf_8 rise, 23.05 ps, 0.5 fF    0.260  0.521  0.676  0.650  0.659   0.652 ± 0.033  0.661 ± 0.033
clkbuf_8 rise, 23.05 ps, 1.12 fF   0.999  0.723  0.664  0.693  0.672   0.664 ± 0.033  0.680 ± 0.034
clkbuf_8 rise, unseen (0,0)        0.215  0.466  0.675  0.650  0.669   0.652 ± 0.033  0.674 ± 0.034
clkbuf_8 fall, 10 ps, 1.12 fF      0.675  0.700  0.505  0.523  0.512   0.516 ± 0.026  0.519 ± 0.026
clkbuf_8 fall, 10 ps, 1.75 fF      0.281  0.416  0.504  0.514  0.521   0.515 ± 0.026  0.530 ± 0.027
clkbuf_8 fall, 23.05 ps, 1.75 fF   0.291  0.444  0.561  0.512  0.521   0.517 ± 0.026  0.529 ± 0.027
clkbuf_8 fall, 650.7 ps, 1.12 fF   0.572  0.426  0.414  0.413  0.412   0.471 ± 0.024  0.473 ± 0.024
clkbuf_8 fall, unseen (0,0)        0.373  0.477  0.493  0.518  0.509   0.505 ± 0.025  0.516 ± 0.026
=================================  =====  =====  =====  =====  ======  =============  =============

The cause is the step. At these points the output edge spans 3.2 to 7.9 maximum steps of 5 ps, and the error
of ngspice's interpolated crossings changes from one parameter vector to the next by 0.025 to 0.080 ps, 0.34 to
1.21 times the difference D+ − D− being measured. mc takes the same spread in quadrature beside a much larger
sigma and moved by at most 0.7 of its standard errors between 5 and 1 ps. Delay sigma stayed within three mc
standard errors at every point and step. A point settles when its sigma at that step and every finer one lies
within 0.05 ps of the 0.25 ps figure. Every point settled at a step of at most 0.049 of its nominal transition,
and a share of 0.073 was too coarse at a2111oi_1 fall (0,0), so the rule takes 0.04. A transient cost 1.6, 2.2,
4.3 and 14.8 times its 5 ps processor time at 3, 2, 1 and 0.25 ps. At 0.25 ps sens sits below mc at 33 of the 34
transition points, by more than two mc standard errors at 7 slow-slew points (up to 2.7 at clkbuf_8 fall,
1075 ps and 1.75 fF). The mc figures share their samples across points, so these are not independent checks,
and the cause is not known.

Two sweeps of eleven values in [−1, 1] at cell_fall, 1.5 ns and 31.14 fF, at the 1 ps step of R(1), tie the
measured residuals to a second simulation (``study/ratio_tie.py``, fixture ``tests/cases/ratio_tie.json``). A
least-squares quartic through the sweep of X5's mismatch, classed quadratic, gives R(1) = 0.14726 ps against the
decks' 0.14728 ps and R(0.1) = 0.00147 ps against 0.00160 ps, within 10 % or 3F. The sweep of the poly critical
dimension, which departs in its odd part, gives R(1) = −1.602 ps against −1.560 ps, but R(0.1) = −0.0185 ps
against the decks' −0.00224 ps, past 3F = 0.0106 ps, because no quartic follows that sweep near 0. It stands in
``signoff/pending``.

The odd floor is taken from three parameters a point. On the sample it is below the pair's own at 34 of 288
pairs, by up to 2.84 times, and no class or flag changes when every pair takes its own
(``reports/floor_study.md``). A pair costs 12 transients at 5 ps and 6 at 1 ps beyond ``sens``, a point 2 at
5 ps and 25 at 1 ps, and each parameter that the quadrature takes 6 at 1 ps. Over the six study cells that is
1,636,764 transients at 5 ps and 985,602 at 1 ps, 62.8 core-hours or 7.9 h on 8 cores at the costs above, from
the six-cell nominal results and not run, with the quadrature taken for the poly critical dimension alone as on
the sample.

Ties of the statistical model to the kit
----------------------------------------

Every figure comes from ngspice-45 on a2111oi_1. Ties 1 and 2 run in ``tests/test_kit_ties.py``. The Monte
Carlo figures come from ``.venv/bin/python study/native_mismatch.py -j 3``, which took 14 min with three
workers on a shared machine and wrote ``tests/cases/native_mismatch.json`` at commit 7a5f134. The tests read
that file and do not rerun the kit's Monte Carlo.

**Threshold shift.** One device of each type, at mismatch_z = 1, is read back from ngspice. The hand value is
the kit's slope over sqrt(W·L) from ``models_fet.spice``, scaled for the nfet by the geometry factors of its
delvto (2.995 at W 0.65, L 0.15).

===========================  =========  =========  ==========================
Device                       Hand       delvto     Threshold at the op point
===========================  =========  =========  ==========================
sky130_fd_pr__nfet_01v8      32.19 mV   32.19 mV   32.06 mV (−0.40 %)
sky130_fd_pr__pfet_01v8_hvt  14.20 mV   14.20 mV   14.18 mV (−0.16 %)
===========================  =========  =========  ==========================

At stat_sw_polycd = stat_sw_activecd = 1 the devices' lint moves by −1.5 nm and wint by +5 nm, the kit's
sigmas.

**One process value per sample.** In sample 4 of seed 7 the ten devices of a2111oi_1 share one Leff and one
Weff shift, while each delvto follows its own draw. Under the kit's switches a deck with two references to
sw_polycd reads two different values, because ngspice evaluates a ``.param`` that holds AGAUSS again at every
use. The difference this makes is measured, not tied. At A1 to Y, 1.5 ns and 31.1 fF, over 100 samples each
(the kit's tt section with both switches at 1 and seeds 2001 to 2100, against the include with seed 7):

=================  ==============  ==============
Quantity           Include (ps)    Kit, native (ps)
=================  ==============  ==============
delay rise         34.3 ± 2.4      27.5 ± 2.0
delay fall         47.0 ± 3.3      43.5 ± 3.1
transition rise    25.8 ± 1.8      20.7 ± 1.5
transition fall    4.75 ± 0.34     4.76 ± 0.34
=================  ==============  ==============

The native run spreads each process term over independent devices, which averages much of it out. At 100
samples the rise difference is 2.2 standard errors, so it is not resolved.

**Mismatch alone.** Both runs take 200 samples at the same point with every process term at zero: the include
with seed 7, the kit's ``tt_mm`` section with seeds 1 to 200. The sigmas must differ by at most three standard
errors of their difference, with se = σ/sqrt(2(n − 1)) each.

=================  ============  ===========  ====================
Quantity           Include (ps)  tt_mm (ps)   Difference
=================  ============  ===========  ====================
delay rise         22.89         24.24        −0.81 SE
delay fall         48.42         47.47        +0.28 SE
transition rise    17.35         17.93        −0.47 SE
transition fall    3.36          4.11         −2.84 SE
=================  ============  ===========  ====================

Transition fall only just passes. A paired run takes each device's native draw, read back as delvto, and runs
the include at those draws. It gives every native sample to 3e-7 ps, so the gap is the drawing alone, and
that paired test is the tie that holds the include to the kit.

Kit median of the six study cells
---------------------------------

Run: ``make kit-median`` on 2026-12-20 (report in ``reports/kit_median.md``). It characterises the six cells
twice, once on the Magic netlists and once on the kit's SPICE netlists, and takes the errors from signoff's
reference check. The median is of ``|own − kit| / kit`` over every value that the check compares. The
overall figures equal signoff's own (11.4 % and 19.6 %).

==========  ===============================  =====================
Cell        Magic netlists, median (%)       Kit netlists, median (%)
==========  ===============================  =====================
a2111oi_1   4.1                              15.4
mux2i_2     14.7                             22.1
fa_1        12.7                             19.4
xor3_1      16.9                             26.5
nor4b_4     13.3                             19.1
clkbuf_8    15.3                             18.4
all         11.4                             19.6
==========  ===============================  =====================

Every cell meets the specification's 25 % on its Magic netlist. On the kit's netlists, which carry no junction
geometry, xor3_1 misses it at 26.5 %. The library is built from the Magic netlists only.

With all six cells in a library built by that run, ``signoff run signoff/apex_spread.toml -D build=build/six``
passed the arcs check (251 of 251 items) and the logic check. The four cells outside the library fail only
their pending presence rows, so they can enter the library without a change to the method.

Cost
----

The six-cell nominal run on the Magic netlists simulated 12,800 transients (9,398 in the first decks and the
rest in the refinement decks) in 6 min 33 s with four workers, while the kit-netlist run used the other four
cores. It used 13 min 53 s of processor time, about 0.065 s a transient with the 5 ps maximum step. One deck
holds one cell, so the largest cell (fa_1, 3,246 first-round transients) sets the wall time.

Early end of each transient
---------------------------

Every arc point now ends at ngspice's ``stop when`` condition, just after its output's far threshold, and
decks rendered from a nominal result take their stop time from nominal's far crossing (method note, Decks
rendered from a nominal result). Run: ``.venv/bin/python study/window_cost.py --repeats 5 --jobs 2`` at
commit b89d081 (report in ``reports/window_cost.md``). It ran nominal's first-pass decks (A) and the second
pass (B) of the two library cells as rendered, beside the same decks without the stop line (A0 and B0) and
the second pass's points at the first-pass stop time without it (B1), interleaved over five repeats with two
workers on a machine shared with other runs.

=========================  ===========  ===============  ===========================
Variant                    Transients   Time points      Processor ms per transient,
                                        per transient    mean (range over repeats)
=========================  ===========  ===============  ===========================
A, first pass              2,172        174.0            25.5 (21.8 to 28.2)
A0, first pass, no stop    2,172        396.4            48.4 (42.5 to 55.0)
B, second pass             1,480        197.7            27.7 (22.2 to 33.0)
B0, second pass, no stop   1,480        381.2            49.6 (39.8 to 54.8)
B1, B0 at the old window   1,480        420.3            54.0 (44.6 to 60.0)
=========================  ===========  ===============  ===========================

The per-transient cost of the second pass against the first pass before the change (B/A0) is 0.57 (0.52 to
0.62 over the repeats), and for the same points before and after (B/B1) it is 0.52 (0.45 to 0.60). The stop
condition makes nearly all of the saving. The stop time from nominal alone (B0/B1) gives 0.92, because twice
the time to the far crossing lies past the first-pass window at 678 of the 1,480 points. Every delay, slew and
far crossing of A equals A0's bit for bit (32,400 values), and every value of B equals B0's and B1's (22,200
values each).

``make second-pass`` in the same commit found all 1,480 points of the second pass equal to the first pass in
every value, with no doubled window.

At these costs the 1,114,800 Monte Carlo transients of the 200-sample study (5,574 a sample over the refined
grids of the six cells) take 1.07 h on 8 cores (0.86 to 1.28 h), against 1.88 h at the cost before the
change (1.65 to 2.13 h). This stands on the two library cells alone. The other four cells and a deck with
drawn parameters were not timed, and the start and circuit load of each deck are left out.

Maximum step
------------

The transients run with a maximum step of 5 ps. A step of slew/20 was tried first and gave 101 ps against
119 ps on a2111oi_1 at 1.5 ns and 0.5 fF, because the output edge there is far faster than the input ramp.
No run or deck is recorded for that figure.

Run: ``.venv/bin/python study/step_study.py`` on the code of commit 1536ddf (report in
``reports/step_study.md``). It ran every timing group of the seven cells (the six study cells and inv_1, on
their Magic netlists) in every side state and at both output edges, at the four corners of the kit grid, 424
transients a variant and 848 values. Each variant differs from the rendered deck in its tran and option lines
only, and is compared with a 0.05 ps maximum step.

=========================  ===========  ================  ============  ==============  ===============
Variant                    Worst delay  Worst transition  Values past   Time points     Processor s
                           (ps)         (ps)              0.1 ps        per transient   per transient
=========================  ===========  ================  ============  ==============  ===============
5 ps maximum step          −0.628       +0.533            309           339             0.077
1 ps maximum step          −0.068       −0.037            0             1,627           0.408
no limit on the tran line  −0.068       −0.037            0             1,627           0.408
``trtol=1``                −0.068       −0.037            0             1,627           0.391
``reltol=1e-4``            −0.062       +0.031            0             1,627           0.406
``method=gear``            −0.069       +0.052            0             1,627           0.383
``nostepsizelimit``        +16.357      +45.090           818           45              0.013
0.05 ps maximum step       0            0                 reference     32,240          6.20
=========================  ===========  ================  ============  ==============  ===============

The step error of the project's 5 ps step is therefore 0.63 ps in delay (fa_1 A to SUM, positive_unate,
B=0 CIN=0, falling output at 10 ps and 0.5 fF) and 0.53 ps in transition (fa_1 A to SUM, negative_unate,
B=1 CIN=0, rising output at 10 ps and 0.5 fF). Per cell the delay error runs from 0.29 ps (inv_1) to
0.63 ps (fa_1), and every worst case lies at the fast slew. The earlier figures of 0.2 ps (one arc) and
0.34 ps (the kit netlists of six cells, no recorded run) understated it. All lie inside signoff's 2 ps.

Without a maximum step on the tran line ngspice limits the step to the 1 ps print step, so every variant
with ngspice's own tolerances that stays within 0.1 ps is a 1 ps step, and ``trtol=1`` changed no value. It
costs 4.8 times the time points and 4.8 to 5.3 times the processor time of the 5 ps step. Under ``set
nostepsizelimit`` the step follows the window and the transition misses by 45 ps. No step control was
adopted for the Monte Carlo and reference decks, which keep the 5 ps step. Steps between 1 and 5 ps, the
interior grid points and decks with drawn parameters were not run. The 0.05 ps reference itself moves by up
to 0.059 ps in delay under ``reltol=1e-4``.
