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

Every deck includes a model file generated into ``build/models/`` from the kit's ``libs.tech/combined``
continuous files (``parameters_fet_tt``, ``parameters_res_nom``, ``parameters_cap_nom``, ``models_global``
and ``models_fet``). Each process term ``MC_PR_SWITCH*AGAUSS(0,σ,1)`` becomes ``stat_<name>*σ`` with the
deck parameter ``stat_<name>`` in sigmas, and each mismatch term ``MC_MM_SWITCH*AGAUSS(0,1,1)`` becomes the
subcircuit parameter ``mismatch_z``, which defaults to 0 and is set per device instance. The switches keep
the kit's tt values, so terms that were left untouched (``EXP(AGAUSS(...))`` of the n-well resistor and the
``GAUSS`` terms of zero nominal) stay at zero. With every parameter at zero the include gives the delay of
the kit's ``.lib sky130.lib.spice tt`` section to 0.01 ps on a2111oi_1 A1 to Y, which a test holds.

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
Window T          20 ps + slew / 0.6 + 0.5 ns + 3 ns × load / largest load of the grid
Window extension  doubled while the output's far threshold is not crossed, at most three times
Pin capacitance   charge delivered by the input source over the window / 1.8 V, rise and fall apart,
                  at the pin's first state, the fourth slew of the kit grid and its smallest load
================  ==============================================================================

The maximum step is 5 ps everywhere. A step of slew/20 was tried first and gave 101 ps against 119 ps
at 1.5 ns and 0.5 fF on a2111oi_1, because the output edge is far faster than the input ramp there. Against
a 0.05 ps step the 5 ps step was measured within 0.2 ps in delay and transition at the four corners of that
arc.

Crossings are found by the worker from the saved vectors, read as doubles through libngspice's vector
interface, with linear interpolation between time points. ngspice's own ``meas`` passes its result through a
printed number with seven digits, so it is not used.

Arcs and states
---------------

Timing groups follow the function strings: one group per output, input and sense, with every side-input
state that sensitises the input. A non-unate input gives a positive_unate and a negative_unate group. Every
state is simulated at every point, and each table point takes the slowest state of its edge, with the
transition of that same state. A tie goes to the first state.

Grids and unseen points
-----------------------

The grid of each group starts as the kit's 7 × 7 grid of that pin. Every interval centre is simulated in every
state. Where the bilinear value of a table at a centre misses the simulated value by more than 3 %, in any of
the four tables, the centres of that interval's slew and load intervals join the axes, and the new rows and
columns are simulated in a second deck. Refinement adds centres and nothing else.

The unseen points lie at one third of the intervals (0,0), (2,2), (5,5), (0,5) and (5,0) of the kit grid. They
are never grid points or centres, so no refinement can place one on the grid. Nominal simulates every state
there and records the slowest, which is the state that the statistical runs will measure.

Rules for the parts not built yet
---------------------------------

The statistical parts (``mc``, ``sens``, ``check-linear``, the reference Monte Carlo and the sigma gate)
follow the plan, with these rules added after a second review. Each rule names the case that showed it.

Linearity classes
~~~~~~~~~~~~~~~~~

A (point, parameter) pair is judged on the even residual R(ε) = (D(ε) + D(−ε))/2 − D0 at ε = 0.1 and 1,
on the central differences C(ε) = (D(ε) − D(−ε))/(2ε), and on the noise floor F measured per point. The pair
takes the first class whose rule holds:

1. **departs (odd part)** when ``|C(1) − C(0.1)|`` exceeds three times its measured noise plus 0.05 ps. A
   cubic term D3 moves C by 0.99·D3 between the two steps and the sigma by about 2.75·D3, so 0.05 ps keeps
   an undetected cubic term below a tenth of the 1.5 ps bound.
   Case: D = D0 + 4x + x³ ps has R = 0 at both steps, but C(0.1) = 4.01 ps and C(1) = 5 ps. Its true sigma is
   7.4 ps against a sensitivity sigma of 4.25 ps.
2. **linear** when ``|R(1)| ≤ 3F`` and also ``sqrt(S² + 2(3F)²) − |S| < 0.15 ps``, so that a quadratic part
   hidden below the floor cannot move the sigma by a tenth of the bound.
   Case: 30 parameters with S = 1 ps, R(1) = 0.6 ps and F = 0.2 ps pass a floor-only rule, yet the sigma is
   7.2 ps against 5.5 ps.
3. **departs** when ``|R(0.1) − R(1)/100| > 3F``.
4. **quadratic** when ``|R(1)|/100 ≥ 3F``.
5. **negligible** when ``sqrt(S² + 2R(1)²) − |S| < 0.15 ps``.
6. **unresolved** for every other pair. An unresolved pair is never a pass.

A point is flagged when any parameter whose share of S² + 2R(1)², against the sum of that quantity over all
parameters, is at least 1 % departs or is unresolved. The share is not taken on S² alone.
Case: D = D0 + x² + 0.5x⁴ ps has S = 0 and departs correctly, but carries 0 % of S². With other parameters
giving 10 ps its true sigma is 11.7 ps.

CI sample
~~~~~~~~~

The sampled arcs run at all 16 points of the kit indices {0, 1, 5, 6} × {0, 1, 5, 6} and at the unseen
points of intervals (0,0) and (5,5), so that CI writes a sigma table with those indices and gives that
merged library to signoff. Eight points around two intervals fill no Liberty table.
