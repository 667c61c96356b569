Method
======

apex-spread characterises sky130_fd_sc_hd cells in ngspice at the tt corner (1.80 V, 25 °C) and writes
Liberty from its own runs. The kit's tt Liberty file is read for its header, its index grids and its function
strings, and for nothing else. This note gives the rules that the nominal characterisation follows and the
rules that the statistical parts must follow when they are built.

Netlists
--------

The characterised netlist is extracted from the kit's layout with Magic (``ext2spice lvs``,
``cthresh infinite``, ``rthresh infinite``), so every device carries its layout geometry (AD, AS, PD, PS)
and the netlist holds no wiring resistance or capacitance. A device without all six geometry values, a
device model other than ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt``, or any R or C line
stops the run. ``--netlist kit`` characterises the kit's own SPICE netlist instead, which carries no junction
geometry, for the comparison in the results note.

Models
------

Every deck includes a model file generated into ``build/models/`` from the kit's ``libs.tech/combined`` continuous
files (``parameters_fet_tt``, ``parameters_res_nom``, ``parameters_cap_nom``, ``models_global`` and
``models_fet``). Each Gaussian process term, of the ngspice lines or of the ``statistics`` block (see Statistical
parameters), gains ``process_mc_factor*stat_<name>*σ`` on its definition line, with the deck parameter
``stat_<name>`` in sigmas, and each mismatch term ``MC_MM_SWITCH*AGAUSS(0,1,1)`` becomes the subcircuit parameter
``mismatch_z``, which defaults to 0 and is set per device instance. The switches keep the kit's tt values, so the
lognormal terms, which are left untouched (``EXP(AGAUSS(...))`` of the resistors, contacts and local interconnect
capacitance), stay at zero. With every parameter at zero the include gives the delay of the kit's ``.lib
sky130.lib.spice tt`` section to 0.01 ps on a2111oi_1 A1 to Y, which a test holds.

Stimulus and measurement
------------------------

================  ==============================================================================
Item              Rule
================  ==============================================================================
Input             PWL ramp from rail to rail, starting at 20 ps, full length slew / 0.6
Side inputs       constant at the levels of the sensitising state
Load              ideal capacitor on the measured output, other outputs unloaded
Delay             input 50 % to output 50 %
Transition        output 20 % to 80 % (rise) or 80 % to 20 % (fall)
Transient         ``tran 1p T 0 5p`` with ``.temp 25``
Window T          20 ps + slew / 0.6 + 0.5 ns + 3 ns × load / largest load of the grid, in nominal;
                  taken from nominal's far crossing in decks rendered from a nominal result
Early end         ngspice ``stop when`` the output is past its far threshold and the input past its
                  midpoint
Window extension  doubled while the output's far threshold is not crossed, at most three times
Pin capacitance   charge delivered by the input source over the window / 1.8 V, rise and fall apart,
                  at the pin's first state, the fourth slew of the kit grid and its smallest load
================  ==============================================================================

The maximum step is 5 ps at every point and in every deck, the Monte Carlo and reference decks included,
except the odd check of ``check-linear`` and its floor decks (Linearity classes). A
step that follows the input slew is too coarse where the output edge is far faster than the input ramp, so
a fixed step is used. ngspice's own step control without a fixed limit misses a 0.05 ps-step run by tens of
picoseconds, and every tighter tolerance that stays within 0.1 ps of it does so only under a 1 ps limit, at
about five times the cost, so it is not used. The step studies are given in the results note (Maximum step).

Every measured crossing is the first one of its level and direction, and each comes before the stop
condition holds, so a transient that ends at the first time point after it gives every value bit for bit as
the run to T would. The six-cell study found half of all time points after the far threshold. A pin
capacitance point integrates the input current over the whole window and runs to T.

Crossings are found by the worker from the saved vectors, read as doubles through libngspice's vector
interface, with linear interpolation between time points. ngspice's own ``meas`` passes its result through a
printed number with seven digits, so it is not used.

Arcs and states
---------------

Timing groups follow the function strings: one group per output, input and sense, with every side-input
state that sensitises the input. A non-unate input gives a positive_unate and a negative_unate group. Every
state is simulated at every point, and each table point takes the slowest state of its edge, with the
transition of that same state. A tie goes to the first state.

The seven cells bring every arc kind of the study. xor3_1 (A, B and C), fa_1 (A, B and CIN to SUM) and
mux2i_2 (S) have non-unate inputs, fa_1 has two outputs (COUT and SUM), nor4b_4 has an inverted input (D_N), and
the side states of mux2i_2 and a2111oi_1 differ in speed. None of these cells has a three-state or bidirectional
pin. A deck holds one cell, so a deck of one sample holds every arc of both outputs of fa_1, with the load on the
measured output only, and every statistical point is measured in the side state that nominal chose there.

Where the slowest state changes inside a group's grid, a transition table that takes the slowest state's
transition switches from one state's surface to the other's, so it jumps. In fa_1 CIN to COUT rise the two
states' delays nearly tie at 1.29 ns and 4.76 fF while their transitions differ by 11 %, and such a table is
4.6 ps (5.7 %) above ngspice there. Refinement adds centres and cannot mend a jump. Such a group is therefore
written in two parts:

- a default timing group, whose delay is the slowest state's and whose transition is the largest transition
  of any sensitising state at each point, so that both tables are continuous and bound every state;
- one timing group per sensitising state, with its ``when`` and ``sdf_cond``, holding that state's own delay
  and transition.

The default group's transition at a point can therefore belong to another state than its delay. OpenSTA, with
no case analysis, takes the largest delay and the largest slew over the default and the ``when`` groups, which
is the default group's value. Under case analysis it takes the delay of the ``when`` group that the constants
select, but still the largest slew of every arc (fa_1 CIN to COUT rise at 1.5 ns and 0.5 fF with A=1 B=0: that
state's delay, and a slew 20.6 % above that state's own).

A group switches when its slowest state differs among the kit grid points and interval centres of the first
round, and nominal then keeps every state's tables on the refined axes, and judges each state's tables and the
largest transition at the centres as it judges the slowest state's. A group whose state changes only at a
refined point also keeps its states' tables, once the first round's centres show that they need no interval
that the refinement left out, and nominal stops otherwise. On the eight cells only fa_1 B to COUT rise, CIN to
COUT rise and B to SUM fall switch.

The statistical methods measure only the state that nominal chose at each point. The default group of a
switching group therefore carries ``ocv_sigma_cell_rise`` and ``ocv_sigma_cell_fall`` of the slowest state and
no transition sigma, because its transition may be another state's. The ``when`` groups are written into the
nominal library only, because in an mc or sens library they would carry no sigma and a case analysis that
selects one would time the arc with none. ``study:miss:switching-group-sigma`` lists this.

``study/state_switch.py`` checks the rule. In every grid cell whose corners carry different states it simulates
every state at the centre, at the thirds and at 0.1 and 0.9 of both axes, and compares the default delay with
the slowest state's, the default transition with the largest of the states' and each ``when`` group with its own
state, within 5 % or 2 ps. On the nominal results of the eight cells all 162 points pass, with points on both
sides of the change in each of the three groups (``reports/state_switch.md``), and CI runs the same check on the
results it has just built (``tests/test_state_switch.py``).

Grids and unseen points
-----------------------

The grid of each group starts as the kit's 7 × 7 grid of that pin. Every interval centre is simulated in every
state. Where the bilinear value of a table at a centre misses the simulated value by more than 3 %, in any of
the four tables, the centres of that interval's slew and load intervals join the axes, and the new rows and
columns are simulated in a second deck. Refinement adds centres and nothing else.

The unseen points lie at one third of the intervals (0,0), (2,2), (5,5), (0,5) and (5,0) of the kit grid. They
are never grid points or centres, so no refinement can place one on the grid. Nominal simulates every state
there and records the slowest, which is the state that the statistical runs will measure.

Decks, runs and the cache
-------------------------

One deck holds one cell and every point of one round. Its text alone determines the run: it carries the
worker protocol, the ngspice version, the sha256 of the model include and of the netlist, the parameter
values and, on each point's title line, the pin, edges, side state, slew and load, which every failure message
repeats. The deck names the model include by a path relative to its run folder (``build/run/HASH-ATTEMPT``)
and holds the netlist inline, so the sha256 of the text, which keys the cache, depends on content only.

A worker is a short-lived process in its own session, one a deck. It ends itself when the runner dies, through
the kernel's parent-death signal. On SIGINT or SIGTERM the runner kills every live worker by its pid, deletes
their run folders, keeps every cache entry already written and exits with 128 plus the signal number. A second
signal changes nothing.

Decks rendered from a nominal result
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The statistical decks and nominal's second pass (``apex-spread second-pass``) measure every table point and
unseen point of a group in the side state that nominal recorded there. Nominal also records that state's far
crossing t_far, the time at which the output passes its far threshold, and the point's stop time is

    T = max(100 ps, 20 ps + slew / 0.6, t_far + (t_far − 20 ps) + 20 ps)

from the nominal result alone. Decks that are differenced against each other (±h, ±ε and the zero deck) therefore
share every stop time and the maximum step, so their time grids differ only where the circuit does. The margin
doubles the time from the input's start to the far crossing, which no sample within a few sigma reaches, and the
stop condition ends each sample at its own crossing, so the margin costs nothing. A slower sample falls back on
the doubling of the window. The input ramp always ends inside T, because a missing input midpoint is a broken
stimulus and fails the deck at once, whereas a missing output crossing doubles the window. ngspice's first time
step is min(T / 100, 1 ps) / 10, so the floor of 100 ps keeps it at 0.1 ps, as in nominal's first pass.

The statistical decks (``sens``, ``mc``, the reference and ``check-linear``) step at most
min(5 ps, 0.04 · t_tr), with t_tr the point's nominal output transition, so the cap holds from a 125 ps
transition on. A ±0.5 sigma pair differences two crossing times, and at 5 ps a light-load edge of 16 to 18 ps
spans three to four steps. The interpolation error of its crossings then changed from one parameter vector
to the next by 0.025 to 0.080 ps, which was 0.34 to 1.21 times the difference being measured, so clkbuf_8's
light-load transition sigma came out too low at one load and too high at the next. In the step study (results
note) every point's sens sigma settled within 0.05 ps of its 0.25 ps value once the step was at most 0.049 of
its transition, and a share of 0.073 was too coarse at one point. One rule serves every statistical command,
because the gate compares them. Every value that is differenced with another comes from the same step. ``sens``,
``mc`` and the reference each run a zero deck a cell at their own steps, which gives the D0 of the curvatures and
mc's mean shift, and ``check-linear`` takes each residual against the zero deck of its own maximum step. A deck
whose maximum step is varied (the floors at 0.9 and 1.1, the 1 ps odd check) scales every point's rule step by
the same factor. The second pass keeps nominal's 5 ps.

The rule costs most where edges are fast. On the nominal results of the six study cells it takes 2,758 of
5,574 points below 5 ps, the least step being 0.53 ps (nor4b_4 at a 13.3 ps transition, below the 16 ps of the
fastest point studied), and at the study's measured rates it raises the mean processor time of a transient to
1.68 times that at 5 ps (``reports/step_rule_cost.md``). On the CI sample, measured on the sens decks, the
ratio is 1.16 for a2111oi_1 and 2.13 for clkbuf_8 (``tests/cases/ci_sample_cost.json``).

The second pass runs these points at the nominal parameters and compares each delay, transition and far
crossing with the first pass, which ran to the window of the table above. It fails when any value differs by
more than 0.01 ps.

Cache entries, results files and the kit subset are JSON files that hold their payload beside the sha256 of
its canonical form. No number that is not finite can be written, and the reader refuses a file whose digest,
format, keys or values do not hold. A deck that failed twice is reported and never given a value.

Mapping check
-------------

Yosys maps a small combinational design (``tests/cases/map_design.v``, a 4-bit ripple-carry adder with a parity
bit and an operand select) onto every merged library that CI writes, nominal, mc and sens, with ``abc
-liberty``. ABC never maps onto a cell of two outputs, so full adders are first extracted (``extract_fa``) and
placed on the library's full adder, and an output fed straight from an input gets the smallest buffer. The
netlist is read back with the library cells as blackboxes, so that any other cell fails, and is proved equal to
the RTL by SAT on a miter of every output, with each cell's logic taken from its Liberty function. A mapping
failure, a cell outside the library, a Yosys warning or an undecided proof fails the check. ABC needs a
two-input gate, so inv_1 and nand2_1 are in the library beside the six study cells. The report
(``build/map/report.md``) lists the cells that the mapper used.

Timed paths
-----------

OpenSTA times the design mapped onto the nominal library (``sta/timed_paths.tcl``) with ideal wires and a
virtual clock. Every input gets the slew at index 2 of the kit's slews (53.13 ps), and every output the load at
index 2 of the kit's loads of the cell that drives it. The script reports up to 50 paths to each endpoint, worst
first, and up to 50 paths through fa_1 COUT, through xor3_1 X and through clkbuf_8 X, each pair of launch and
capture edges apart, with each stage's delay, slew and load. It reads the mc and sens libraries too, and any
OpenSTA warning or error fails the check. The timed paths are the worst true path to each of the five worst
endpoints and the worst true path of each of the three other sections. A false path is passed over for the
next path to the same endpoint, and the report lists both.

ngspice runs the same netlist on the cells' Magic netlists, with the same ramp on the path's launch input
(rail to rail over slew / 0.6, as in characterisation) and each output's load as a capacitor. The other
inputs take every vector under which each net of the path switches with OpenSTA's edge, found by simulating the
netlist's logic from the cells' Liberty functions over every vector of the primary inputs (at most 16):

- vectors that hold every side input of every stage are taken first;
- where there are none, vectors are taken under which each stage's output follows its path input once the side
  inputs have their final levels (on the carry path into a2111oi_1 C1 the launch input a[0] also drives A1), and
  such a vector times the path only if ngspice sees each switching side input cross before its stage's path
  input;
- a vector under which a net of the path crosses 50 % more than once, or against its edge, times nothing;
- a path that no vector sensitises is reported as false and is not timed.

One vector is simulated for each combination of side states along the path, at most 32 a path, and the
slowest stands for the path, because OpenSTA takes the slowest state of each arc. Each net's crossing is its
50 % crossing in the path's direction. A path whose delay differs from OpenSTA's arrival by more than 10 % of
the ngspice delay fails CI, and each report section must time at least one path. Each stage's delay is also
taken from the nominal result's table at OpenSTA's slew and load, and a difference of more than 0.5 ps or
0.2 % from OpenSTA's own stage delay stops the check. The report gives each stage's delay and slew from both
tools, the table's delay at the slew that ngspice measured, and the side state of both. A stage whose side
state is not the table's, or whose side inputs switch, is run again as the cell alone in the path's state and
in the table's, so that the error of a path can be traced to the propagated slew, the side state and what
remains (the real input waveform, the load and any switching side input).

Full study
----------

``make study`` runs every table and unseen point of the named cells through nominal, sens, the reference, mc,
check-linear, the gate and compare in ``build/study``. Its deck cache lets a stopped run resume where it stopped,
so the study runs in chunks. Before each command it prints the transients done and left. A gate miss is a finding
of the study and is kept in its report, so the run goes on. The mc and sens libraries are copied into
``liberty/tt/study`` with the date, commit and command of the run on their first line, as are the dry run and
the gate's report in ``reports/study`` (compare's report names its run itself), and
``reports/study/manifest.json`` records the cells and the digests of what made them: the renderer
(``decks.py``, ``plan.py``, ``nominal.py``, ``worker.py``, ``netlists.py``, ``arcs.py``, ``tables.py``), the
deck templates, the step rule, the statistics (``statistics.py``, ``process_terms.py``, ``models.py``,
``statistical.py``), the linearity audit, the Liberty writer, the generated model include and the ngspice
version.

The dry run counts each command's decks and transients from nominal's results as the commands plan them,
check-linear's first round with three floor parameters, and prices them at the processor time of a transient
and of a deck's start measured on this project's machine (nominal 0.0228 s a transient from its eight-cell
decks, sens 0.0504, the reference 0.0426, mc 0.0464 and check-linear 0.0952 from the CI sample's decks, and
0.20 s a deck). The CI sample mixes light and heavy loads, so the statistical step rule's share of the cost is
an estimate. check-linear is counted at its first round, and its quadrature round is not counted.

``make study-check`` runs in CI. With no study library committed it says so. Otherwise the libraries must be
those of the manifest's cells, each must share at least one sigma point with its CI sample library and hold the
same value there, as printed, and the manifest's digests must equal the current ones. A cell whose sample library
holds no sigma is held by the digests alone. A stale study fails CI unless ``signoff/pending`` holds it as
``study:miss:stale-study-libraries`` until the study reruns, and that row fails CI once the study is current.

Statistical commands
--------------------

``mc``, ``sens``, the reference Monte Carlo, the sigma gate (``check-sigma``), ``check-linear`` and ``compare``
are built and run in CI on the CI sample. The rules of the linearity classes and of the CI sample were added
after a second and a third review, and each names the case that showed it.

Statistical parameters
~~~~~~~~~~~~~~~~~~~~~~

The kit states its process variation in two forms in ``libs.tech/combined/continuous``. The ngspice lines of
the parameter files draw some terms themselves, as ``MC_PR_SWITCH`` times ``AGAUSS``, ``GAUSS`` or
``EXP(AGAUSS)``. The process section of the ``statistics`` block in ``models_global``, written for another
simulator and a comment to ngspice, varies more. It holds the threshold of each device family
(``sw_vth0_..._mc``), the thin oxide (``sw_tox_lv_mc``), and the junction and LDD terms at 2.5 % of their
nominal, whose ngspice lines read a ``GAUSS`` of a zero nominal and so never move. We draw the union, because
the specification asks for every statistic that ships with sky130_fd_pr. The mismatch term is the per-device
``MC_MM_SWITCH*AGAUSS`` of ``models_fet``.

``apex_spread/process_terms.py`` reads every ``vary NAME dist=... std=...*process_mc_factor`` line of the
block's process section, where ``percent=yes`` means a percentage of the parameter's nominal at the corner.
A line of that section in any other form stops the run. A term found in both forms is drawn once. The two
sigmas are compared as absolute values. A form whose sigma is zero draws nothing, so the other form's sigma is
taken, and two non-zero sigmas that differ stop the run. The include turns every Gaussian term into a deck
parameter ``stat_<name>`` in sigmas, added to the term's nominal on its own definition line.

A term belongs to a cell when it reaches one of the cell's device models. Reach is found by following the
``.param`` chains of the model text from the device's subcircuit, with comments left out. ``sw_tox_lv_mc``,
for example, appears in the devices only on commented lines, yet it reaches the overlap capacitances through
``sw_tox_lv`` and ``sw_func_tox_lv_ratio``. A lognormal term that reaches a device stops the run, because only
Gaussian terms are drawn, and none reaches the two device models of the study cells. Every results file of
``mc``, ``sens``, the reference and ``check-linear`` lists each drawn term with its chain and each idle term with
the subcircuits that do read it. Seven terms reach nfet_01v8 and pfet_01v8_hvt:

============================================  ====================  =======  =======================================
Term                                          Sigma                 ngspice  Reaches
============================================  ====================  =======  =======================================
``sw_polycd``                                 1.5 nm                yes      ``lint`` of both model cards
``sw_activecd``                               5 nm                  yes      ``wint`` of both model cards
``sw_vth0_sky130_fd_pr__nfet_01v8_mc``        6 mV                  no       ``delvto`` of nfet_01v8, through
                                                                             ``swx_vth``
``sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc``    9 mV                  no       ``delvto`` of pfet_01v8_hvt
``sw_tox_lv_mc``                              0.0375 nm             no       overlap capacitances, through
                                                                             ``sw_func_tox_lv_ratio``
``sw_nsd_pw_cj``                              2.5 % of 1.35e-3      no       junction capacitance of nfet_01v8
``sw_psd_nw_cj``                              2.5 % of 7.408e-4     no       junction capacitance of pfet_01v8_hvt
============================================  ====================  =======  =======================================

The ngspice column says whether the kit's own ngspice Monte Carlo draws the term. A threshold term moves a
device's threshold by its sigma times the geometry factor of that device's ``delvto`` expression, 2.995 for the
nfet_01v8 of a2111oi_1 (w 0.65, l 0.15) and 3.037 for its pfet_01v8_hvt (w 1, l 0.15), so 17.97 and 27.34 mV at
one sigma. The Liberty carries the full sigma. ``sens`` also gives the sigma of the subset that the kit's own
ngspice Monte Carlo draws, so that the part it misses is measured.

Each process term (``stat_<name>``) is drawn once per sample and shared by every device, because it stands for
a die-to-die shift. Each mismatch term (``mismatch_z``) is drawn per device instance. The kit's native Monte
Carlo cannot serve for the process part, because ngspice evaluates a ``.param`` that holds ``AGAUSS`` again
at every use, so every device would take its own process draw. Every statistical deck measures, at each
point, only the state that nominal recorded there.

Monte Carlo
~~~~~~~~~~~

``mc`` runs 200 samples with seed 7 unless told otherwise. Sample k draws each parameter from numpy's PCG64 seeded
with ``SeedSequence(seed, spawn_key=(k, id))``, where id is the CRC32 of the parameter's full name (with cell and
device for a mismatch term). A sample's process values are therefore the same in every cell, and no value depends
on which other cells are listed. One deck holds one cell at one sample, with every arc and point of that cell
inside it. One deck for all cells of a sample would evaluate the devices of every idle cell at every time step of
every point, about six times the device count of the average cell over the six study cells (132 devices against
22), while the keyed streams already give every cell of a die the same process draw. This estimate rests on the
device counts, not on a run. The sigma at a point is the sample standard deviation with ddof = 1, reported with
the mean shift from the zero deck at the same steps and the skewness. Before any deck runs, the sample mean and
standard deviation of every drawn parameter must lie inside their 99.99 % sampling intervals, which stops a
collapsed or repeated stream. ``mc`` refuses seed 1007, which belongs to the reference.

Sensitivity
~~~~~~~~~~~

``sens`` runs two decks for each statistical parameter of a cell (every process term that reaches the cell and
one mismatch term per device), at ±h·σ with h = 0.5. The sensitivity is S = (D(h) − D(−h))/(2h) in seconds
per sigma, and the sensitivity sigma is the square root of the sum of S² over the parameters. The kit's
parameters are independent, so the sum is exact for a linear response. The results give the process part and
the mismatch part apart, each as its own root sum of squares, because a path adds the first linearly and the
second in quadrature. They also give the sigma of the ngspice subset (the terms that the kit's own ngspice
Monte Carlo draws) and, per parameter, the quadratic coefficient Q = (D(h) + D(−h) − 2·D0)/(2h²), with D0 the
value of the zero deck at the point, which the sigma gate uses. A term of zero variance is listed and runs no deck.

Linearity classes
~~~~~~~~~~~~~~~~~

``check-linear --eps e1,e2`` (0.1,1 by default) carries over the two checks that the AC small-signal analysis
reference page applies to its zero-frequency gain (section Correctness). There the gain H(0) is held to a
central difference of two DC solves, and the nonlinear part of the response must grow about a hundredfold for a
tenfold input amplitude, as the square of the amplitude. Here the input is one statistical parameter x in
sigmas and the response is a delay or transition D(x) = D0 + D1·x + D2·x² + D3·x³ + D4·x⁴. The central
difference C(ε) = (D(ε) − D(−ε))/(2ε) = D1 + D3·ε² stands for the derivative, and C(e2) must agree with the
sensitivity C(h) (the odd-part class below). The even residual R(ε) = (D(ε) + D(−ε))/2 − D0 = D2·ε² + D4·ε⁴
stands for the nonlinear part, and its expected ratio for the two steps is (e2/e1)², 100 for a tenfold step
(the departure class below). The one-sided residual D(ε) − D0 − S·ε also carries D3·(ε³ − h²·ε), whose tenfold
ratio is −31.25 at h = 0.5, which is why the even part is judged.

We judge each (point, parameter) pair with these decks, every one holding every judged point of the cell:

=================  ====================  ==============  =========================================
Decks              Steps (sigmas)        Maximum step    Use
=================  ====================  ==============  =========================================
residual           ±0.8·e1, ±e1,         5 ps            R(e1) against the zero deck, and the
                   ±1.2·e1, and 0                        small-step spread of F
fine residual      ±e1, ±e2, and 0       1 ps            R(e2), and the step term of F
odd check          ±e2, ±h               1 ps            C(e2) − C(h)
residual floor     ±e1, and 0            4.5 and 5.5 ps  F, for every parameter
odd floor          ±e2, ±h               0.9 and 1.1 ps  G, for three parameters a point
quadrature         7 Gauss-Hermite       1 ps            the sigma of each parameter that departs
                   nodes                                 or stays unresolved anywhere
=================  ====================  ==============  =========================================

Every maximum step is scaled per point by the statistical step rule (Decks rendered from a nominal result). D0 is
the zero deck of the residual's own maximum step, and S = C(h) is taken from the ``sens`` result and not rerun. A
residual at e1 is a few femtoseconds, so a D0 from nominal's 5 ps decks would carry the step's whole error
wherever the rule moves a point: at fa_1 A to SUM fall, 10 ps and 0.5 fF, the step error is −0.628 ps at 5 ps and
−0.068 ps at 1 ps (plan review). R(e2) is taken at 1 ps against the zero deck at 1 ps. At 5 ps its step error is
shared by the decks of 4.5, 5 and 5.5 ps, so no floor over the maximum step sees it, and it made four even
departures on the CI sample that a 0.5 ps step does not show (X9 at fall_transition, 10 ps and 31 fF, with R(1) of
0.384 ps against a departure of 4.2 fs). ``check-linear`` refuses a ``sens`` result made from another nominal
result.

The odd check runs at a 1 ps maximum step because C(e2) − C(h) is a few tens of femtoseconds, and at fast
edges the 5 ps step moves it by about 0.05 ps rms (a2111oi_1 A1 to Y fall_transition at 10 ps and 0.5 fF,
maximum steps of 4 to 6 ps), so that the odd part could not be told from the step at 9 of the 24 points of
the CI sample. Over 0.9, 1 and 1.1 ps the same spread stays within 5.3 fs at every point. Both differences of
the odd part come from the 1 ps decks, and the difference between S and C(h) at 1 ps is printed as the step
error of ``sens`` (at most 0.076 ps on the CI sample).

A parameter whose ``sens`` decks gave every judged value bit for bit alike at ±h reaches none of the cell's
devices and is listed with its reason. A response even in the parameter would give the same, so one deck at +e2
and 1 ps must equal the zero deck there at every value, or the run stops. Since a cell takes only the process
terms that reach its devices, none of the CI sample is such a term. A pair is judged on these quantities, where
the spread of a few values is the largest less the smallest:

* S = C(h), the sensitivity, and the odd part C(e2) − C(h) from the 1 ps decks, which gives
  D3 = (C(e2) − C(h))/(e2² − h²) and D1 = S − h²·D3.
* R(ε), the even residual. Where R(e1) departs from R(e2)/(e2/e1)² by more than 3F, D2 and D4 are solved from
  R(e1) and R(e2); elsewhere the residual is read as quadratic, D2 = R(e2)/e2².
* F, the even floor. It is the largest of the spread of R(e1) over the residual floor decks (4.5, 5 and
  5.5 ps), e1² times the spread of R(ε)/ε² over the three small steps, and the difference of R(e1) between
  5 ps and 1 ps. The first alone reads near zero wherever the step limit does not bind, although the step
  pattern still moves R by a fraction of a femtosecond, and the last holds the step error that R(e1) keeps
  against R(e2).
* G, the odd floor, the spread of C(e2) − C(h) over the odd floor decks (0.9, 1 and 1.1 ps).
* The variance of the pair for a unit normal x, D1² + 6·D1·D3 + 15·D3² + 2·D2² + 24·D2·D4 + 96·D4², and its
  sigma shift, the signed difference of its root and ``|S|``. The weight of the pair in its point is S² and
  the even part of that variance. This polynomial through the steps decides the classes and flags, and it
  can overstate the shift where the response is not a polynomial (below).

The odd floor over the maximum step would need 8 more decks at 1 ps for every parameter. It is taken for three
parameters a point instead, those of largest sum of S² over the cell's judged points. Each of them keeps its
own G, and every other pair takes the largest G of the three. An estimate above a pair's own G cannot pass a
departure, because the odd rule below leaves the pair unresolved wherever the floor straddles the tolerance.
The even floor stays per pair, because it costs 4 decks at 5 ps a parameter and an estimate above the pair's
own can hide a departure. ``--floor-parameters all`` gives every pair its own G, and the floor study
(``study/floor_study.py``, ``reports/floor_study.md``) compares the two on the CI sample. A pair costs 12
transients at 5 ps and 6 at 1 ps beyond ``sens``, and a point 3 more at 5 ps and 25 at 1 ps. The quadrature
round adds 6 at 1 ps for each parameter that it takes.

Every parameter that departs or stays unresolved at some judged point is run in a second round at the 7 nodes
of Gauss-Hermite quadrature (±1.15, ±2.37 and ±3.75 sigma, with the zero deck at 1 ps), which gives the
variance of its response exactly up to degree six. Each point records the change of its sigma when these
parameters replace their slopes, both at 1 ps (the quadrature shift), and the change of the sens sigma when
the slopes at 1 ps replace those of ``sens`` at 5 ps (the step shift). The flags keep the rules below. The
quadrature shift is the figure that the sens library and ``compare`` print for a flagged point, because the
polynomial overstates: the poly critical dimension at cell_fall, 1.5 ns and 31 fF, has a polynomial shift of
+11.9 ps, while the quadrature moves the point's sigma by +0.11 ps.

The rules below are written for the default steps (e2 = 1, e1 = 0.1, h = 0.5). For other steps, R(1) reads
R(e2), R(0.1) reads R(e1), 100 reads (e2/e1)², 0.75 reads e2² − h² and C(1) − S reads C(e2) − C(h). The pair
takes the first class whose rule holds:

1. **departs (odd part)** when ``|C(1) − S| − 3G > 0.04 ps``, and **unresolved** when
   ``|C(1) − S| + 3G > 0.04 ps``, because the floor then leaves the odd part on both sides of the tolerance. A
   cubic term D3 moves C(1) − S by 0.75·D3 and the sigma by about 2.75·D3, so 0.04 ps keeps one undetected
   cubic term at 0.147 ps, below a tenth of the 1.5 ps bound. The odd part is judged on C(1) − S and not on
   C(1) − C(0.1), because C(0.1) divides the simulator's noise by 0.2 (0.1 ps of noise was measured on
   a2111oi_1 A1 to Y at 282 ps and 7.9 fF).
   Case: D = D0 + 4x + x³ ps has R = 0 at both steps, but C(1) − S = 0.75 ps. Its true sigma is 7.4 ps
   against a sensitivity sigma of 4.25 ps.
2. **linear** when ``|R(1)| ≤ 3F`` and ``sqrt(S² + 2(3F)²) − |S| < 0.15 ps``, so that a quadratic part
   hidden below the floor cannot move the sigma by a tenth of the bound.
   Case: 30 parameters with S = 1 ps, R(1) = 0.6 ps and F = 0.2 ps pass a floor-only rule, yet the sigma is
   7.2 ps against 5.5 ps.
3. **departs** when ``|R(0.1) − R(1)/100| > 3F`` and the sigma shift of the pair is at least 0.15 ps either
   way. A departure that cannot move the sigma falls through to the later classes.
   Case: on clkbuf_8 A to X at 10 ps and 909 fF each output nfet has S = 6.04 ps, R(1) = 0.7 fs and a
   departure of 0.045 fs against a floor of 0.006 fs, which is the step pattern and not the delay.
   Case: D = D0 + 20x + x⁴ ps has a ratio of 10,000. Read as quadratic its shift is 0.05 ps, but its true sigma
   is 22.27 ps against 20 ps, which the quartic's even variance 96·D4² gives.
4. **quadratic** when ``|R(1)|/100 ≥ 3F``.
5. **negligible** when the sigma shift of the pair is within 0.15 ps.
6. **unresolved** for every other pair. An unresolved pair is never a pass.

A point is flagged when one of these holds:

* A departing or unresolved pair carries at least 1 % of the point's sum of weights, or its own sigma shift
  is at least 0.15 ps either way. The share is not taken on S² alone.
  Case: D = D0 + x² + 0.5x⁴ ps has S = 0 and departs, but carries 0 % of S². With other parameters giving
  10 ps its true sigma is 11.7 ps. A pure quartic with D4 = 0.674 ps beside 10 ps carries 0.9 % of
  S² + 2R(1)² and would escape a 1 % share read as quadratic. With its departure resolved, its even variance
  96·D4² carries 30 % and moves its own sigma by 6.6 ps.
* The pairs that flag nothing by the first rule may together move the sigma by 0.15 ps or more either way.
  Each adds its variance less S² to the point's Σ S², with a cubic of magnitude ``|C(1) − S| + 3G`` in the
  sign that adds the most where the floor does not resolve its sign, and the measured cubic elsewhere. The sum
  takes departing and unresolved pairs that fell below both limits of the first rule as well as the passing
  ones.
  Case: 30 parameters with S = 4 ps, R(1) = 0.78 ps and D3 = 0.05 ps each pass every pair rule, yet the
  sigma is 23.5 ps against 21.9 ps.

A point without pairs is flagged, and so is a point whose sum of weights is zero while a pair departs or is
unresolved, because nothing there shows the linear sigma to hold. A flagged point records, for every pair
that flags it, the class, the measured ratio R(1)/R(0.1), the sigma shift, the share and the reason.

A quartic below 3F/0.0099 is not resolved at e1 = 0.1 (0.9 ps at F = 3 fs), so a response such as
D = 4x + 0.1x² + 0.9x⁴ ps beside a 30 ps parameter passes as quadratic with a 1.3 ps sigma error. This is a
listed miss of the method.

The results are written to ``build/results/tt/check-linear/CELL.json`` with the digests of the ``sens``,
nominal and second-pass results that they used, and ``compare`` and the sens library read them. The sens
library carries, in each timing group, a comment that lists the group's flagged points, says that the
sensitivity sigma there is not trusted, and names how many points were judged. A group that ``check-linear``
did not judge says so, because a missing verdict is not a pass.

Compare
~~~~~~~

``compare`` reads the nominal, ``sens``, ``mc``, reference and ``check-linear`` results and writes its report
under the build folder (``build/sample/reports/compare/`` for the CI sample), or where ``--report`` names. The
committed ``reports/compare/`` is written by naming it. It compares sens with mc at every table point, against the
mc sigma's standard error s/sqrt(2(m − 1)), and each method's interpolated sigma with the gated reference at the
unseen points (the rows of ``check-sigma``). Errors are split by arc class (delay or transition, rise or fall, and
the timing sense) and by table region, the quadrant of the kit's own 7 × 7 grid in which a point lies (intervals 0
to 2 are fast slew or light load). Below the histograms it prints the named list of flagged points, departing
pairs apart from unresolved ones, with each point's quadrature shift. A flag concerns 0.15 ps of sigma, which
three standard errors of a 200-sample mc sigma (0.27 to 7.5 ps at the judged table points of the CI sample) cannot
resolve. The flags are therefore counted against the gated reference at the judged unseen points, where the gated
sigma's standard error is 0.016 to 0.127 ps: a point is above when ``|gated − sens|`` exceeds the larger of 0.15
ps and three standard errors, with sens's own sigma at the unseen point. The count against ``|sens − mc|`` at the
table points is kept as context. A point that ``check-linear`` did not judge is counted as not checked and never
as unflagged.

Reference Monte Carlo and sigma gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is a 200-sample Monte Carlo with seed 1007, run directly at the unseen points in the state that
nominal recorded there. A plain 200-sample sigma has a standard error of σ/sqrt(2·199), 1.3 ps at 26 ps, so an
exact sensitivity sigma would miss 1.5 ps by chance at a quarter of the heaviest points. The reference therefore
also evaluates the prediction L = Σ S·z + Σ Q·(z² − 1) of ``sens`` on its own draws z (in sigmas) and estimates
the variance as s²(D) − s²(L) + Σ S² + 2 Σ Q². This estimate is unbiased for any sensitivities and curvatures, and
it is the one that is gated. The plain sample sigma is reported beside it with its expected rate of false misses,
and the two must agree within four standard errors of the plain estimate, which fails a collapsed sampler.

The gated variance is V = s²(D) − s²(L) + Σ S² + 2 Σ Q², with s² the sample variance (ddof = 1), D the reference
values and L the prediction on the reference's own draws. The sample variance is unbiased for any distribution.
The draws are independent standard normals, z² − 1 has mean 0, variance 2 and no covariance with z, and the S and
Q do not depend on the draws, so E[s²(L)] = Σ S² + 2 Σ Q² and E[V] = Var(D) for any S and Q. They change only the
spread of V. When D is exactly quadratic with these S and Q, D − L is constant and V carries no sampling error.
The quadratic terms were added when the kit's threshold terms were drawn. Those terms bend the delay at slow slews
(+79.7 and −73.6 ps at ±1 sigma of the pfet_01v8_hvt threshold at a2111oi_1 A1 to Y, 1.5 ns and 31.14 fF), and
with a linear L that bend alone put the gated standard error near 0.5 to 0.7 ps at the (5,5) points, past the
0.375 ps at which a row is undecided. With w = (D − D̄)² − (L − L̄)², the standard error of V is n/(n − 1) ·
s(w)/sqrt(n) to first order, and that of the gated sigma sqrt(V) is se(V)/(2 sqrt(V)). A negative or zero V is an
error and is never taken as zero.

The false-miss rate of a figure with standard error e at a limit a is erfc(a/(e·sqrt(2))), the chance that an
exact figure lands more than a away by sampling alone. At 26 ps and 200 samples the plain sigma has
e = 1.3 ps and misses 1.5 ps at a rate of 0.25. The mc sigma, interpolated from its table, is held to the gated
figure within four standard errors of their difference, sqrt(e_mc² + e_gated²) with
e_mc = s_mc/sqrt(2(m − 1)), a false-miss rate of 6.3e-5 per row, and not to 1.5 ps. Both mc and the
reference must hold at least 200 samples.

A row is undecided, and fails, when the standard error of its gated sigma is above 0.375 ps, a quarter of the
limit, because wrong sensitivities widen that error and the 1.5 ps decision would then rest on chance. Where
the sens sigma is 1 ps or more, the least-squares slope of the reference values on the linear prediction must
lie within 0.1 of 1. Below 1 ps the sensitivities are noise, so the slope is printed and not held. The process
and mismatch parts of the sens sigma are recomputed from the sensitivities. The specification compares the
sens sigma with a plain 200-sample sigma, and the gated sigma stands in for it. The gate prints sens − plain on
every row and counts the rows that miss 1.5 ps on that comparison, and the count does not fail the gate.

The sigma that a table gives at an unseen point is its bilinear interpolation, the rule that OpenSTA applies. It
must lie within 1.5 ps of the reference at every unseen point, for delay and transition sigma alike. A table whose
grid holds the coordinate of an unseen point is refused. An arc whose sigma misses is left out of the sigma tables
of the written library and is listed by name in ``signoff/pending`` with its error and the run that judged it. The
list is an input to the gate and is never filled from the run being judged, because a fault in the writer would
otherwise only empty the library. The gate fails when an unlisted arc misses, when a listed arc no longer misses,
and when the error of a listed arc grows by more than two standard errors. In CI it judges the arcs of the sample
and prints every other row as not rerun, with the run that judged it.

CI sample
~~~~~~~~~

The sample holds a2111oi_1 A1 to Y and clkbuf_8 A to X at the points below, and two arc kinds that carry the
most risk at interval (5,5) alone: xor3_1 A to X in both senses (non-unate) and fa_1 CIN to COUT, a second
output beside SUM. These two run at the kit indices {5, 6} with the refined values between them and at the
unseen point of (5,5) through ``sens``, ``mc`` and the reference, so that the gate can interpolate there, and
through ``check-linear`` at the unseen point alone. With the four table points as well, check-linear spent
3,460 s of processor time on the two cells, about half of CI's 45 minutes on 2 cores, against 772 s at the
unseen point. mux2i_2 S and nor4b_4 D_N are covered by the full study only. A cell outside the sample is
written into the sample libraries with its nominal tables and no sigma.

The first two arcs run at all 16 points of the kit indices {0, 1, 5, 6} × {0, 1, 5, 6}, at every refined
axis value that nominal added inside intervals 0 and 5 of either axis, and at the unseen points of intervals
(0,0) and (5,5). CI then writes a sigma table whose values over those intervals are those of the shipped
table, and gives that merged library to signoff. Eight points around two intervals fill no Liberty table, and
a table on the kit indices alone differs from the refined one (28.97 ps against 29.08 ps at the unseen point
of interval (5,5) of a2111oi_1 A1 to Y).

The sample file (``tests/cases/ci_sample.json``) gives a point list per command. ``sens`` runs the points
above, ``mc`` their table points and the reference their unseen points. ``check-linear`` runs a2111oi_1 A1 to Y,
both edges, at the four corners of the kit grid (kit indices 0 and 6, with no refined value between them) and
at the unseen points of intervals (0,0) and (5,5), which are 24 table points in delay and transition. A command
refuses a sample whose entry for it asks for points that it never measures. ``compare`` runs on everything
that CI computed, and a point that ``check-linear`` did not judge is counted as not checked.

The statistical commands on the sample ran 220 sens decks, 804 reference decks, 804 mc decks and 1,578
check-linear decks, 3,195 s of processor time in all, as measured on the sample's results
(``study/sample_cost.py``, ``tests/cases/ci_sample_cost.json``). A test bounds the whole CI job from that time,
the nominal dry run at the costs of ``.ci/run`` at commit aa073c4 scaled by the speed of the host of 7705622
(0.586), and the measured time of the stages that run no deck, and fails past 45 minutes on 2 cores. It also
fails when the sample asks for more points or decks than the measured run held. On a host as slow as that of
aa073c4 the job would take about 4,000 s, and ``signoff/pending`` lists it. Another test holds the dry-run
transient count of the nominal stage within its budget of 19,200 for the eight cells.