Results
=======

Every figure below names the run that made it, or says that none is recorded. The runs of the library, the
kit median and the cost were made on one 8-core machine of the project's kind with ngspice-45, Magic 8.3.629
and sky130A as installed in ``/opt/pdk``.

Library at tt
-------------

The library holds sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__a2111oi_1, characterised on their Magic
netlists. Run: ``make`` and ``signoff run signoff/apex_spread.toml`` on 2026-12-20, on the tree of the commit
that adds this note.

=====================================  ==========================================================
Figure                                 Value
=====================================  ==========================================================
signoff verdict                        SIGNOFF OPEN, open items only those of ``signoff/pending``
kit median, both cells (signoff)       4.8 %
arcs on and between grid points        54 of 54 items within 5 % or 2 ps of signoff's ngspice
logic, Liberty reading, rebuilt        pass
nominal run, both cells (``make``)     1 min 36 s wall, 3,600 transients in two decks run side by side
=====================================  ==========================================================

Refinement grew the grids to 9 × 11 for clkbuf_8 and to between 8 × 13 and 10 × 13 for the five groups of
a2111oi_1, so every group gained interval centres on both axes.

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

Maximum step
------------

The transients run with a maximum step of 5 ps. A step of slew/20 was tried first and gave 101 ps against
119 ps on a2111oi_1 at 1.5 ns and 0.5 fF, because the output edge there is far faster than the input ramp.
Against a 0.05 ps step, the 5 ps step was within 0.2 ps in delay and transition at the four corners of the
same arc. No run or deck is recorded for these figures.

A run made for the design review over the kit netlists of all six cells found the 5 ps step within 0.34 ps in
delay (clkbuf_8) and 0.58 ps in transition (xor3_1), both at 10 ps and 0.5 fF. Its decks are not committed.
Both figures lie inside signoff's 2 ps.
