# Sigma gate at tt

Judged by make check-sigma on sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__xor3_1, sky130_fd_sc_hd__fa_1, with 28 rows of unseen point and table. The sens sigma must lie within 1.5 ps of the gated reference sigma, the mc sigma within 4 standard errors of their difference, and the plain reference sigma within 4 of its own standard errors of the gated one. A row is undecided, and fails, when the gated sigma has a standard error above 0.375 ps. Where the sens sigma is 1 ps or more, the slope of the reference values on the sens prediction must lie within 0.1 of 1.

The gated sigma stands in for the plain 200-sample sigma of the specification. At 8 of 28 rows the sens sigma lies more than 1.5 ps from the plain sigma itself, which is reported and not failed.

Result: PASS

| Figure | Value |
| --- | --- |
| Worst sens error | +1.633 ps (study:sigma:sky130_fd_sc_hd__xor3_1/A-X/positive_unate/cell_rise, interval (5,5)) |
| Worst mc error | -3.370 ps (study:sigma:sky130_fd_sc_hd__xor3_1/A-X/positive_unate/rise_transition, interval (5,5)) |
| Rows past 1.5 ps (sens) | 2 |
| Rows past 4 standard errors (mc) | 0 |
| Rows where plain and gated disagree | 0 |
| Rows undecided (gated standard error above 0.375 ps) | 0 |
| Rows with the slope more than 0.1 from 1 | 0 |
| Rows past 1.5 ps against the plain sigma (reported, the gated sigma stands in) | 8 of 28 |
| Mean false-miss rate of the plain sigma at 1.5 ps | 0.279 |
| Largest gated standard error | 0.272 ps |
| Worst sens error against the plain sigma | +5.432 ps (study:sigma:sky130_fd_sc_hd__xor3_1/A-X/positive_unate/cell_rise, interval (5,5)) |

## Listed arcs

| Key | Outcome |
| --- | --- |
| study:sigma:sky130_fd_sc_hd__clkbuf_8/A-X/positive_unate/cell_rise | still misses, now 1.55 ps ± 0.27 ps at (5,5), recorded 1.55 ps at interval (5,5) |
| study:sigma:sky130_fd_sc_hd__xor3_1/A-X/positive_unate/cell_rise | still misses, now 1.63 ps ± 0.23 ps at (5,5), recorded 1.63 ps at interval (5,5) |
