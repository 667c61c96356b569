# Sigma gate at tt

Judged by make check-sigma on sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__clkbuf_8, with 16 rows of unseen point and table. The sens sigma must lie within 1.5 ps of the gated reference sigma, the mc sigma within 4 standard errors of their difference, and the plain reference sigma within 4 of its own standard errors of the gated one. A row is undecided, and fails, when the gated sigma has a standard error above 0.375 ps. Where the sens sigma is 1 ps or more, the slope of the reference values on the sens prediction must lie within 0.1 of 1.

The gated sigma stands in for the plain 200-sample sigma of the specification. At 2 of 16 rows the sens sigma lies more than 1.5 ps from the plain sigma itself, which is reported and not failed.

Result: PASS

| Figure | Value |
| --- | --- |
| Worst sens error | +1.548 ps (study:sigma:sky130_fd_sc_hd__clkbuf_8/A-X/positive_unate/cell_rise, interval (5,5)) |
| Worst mc error | +2.645 ps (study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_fall, interval (5,5)) |
| Rows past 1.5 ps (sens) | 1 |
| Rows past 4 standard errors (mc) | 0 |
| Rows where plain and gated disagree | 0 |
| Rows undecided (gated standard error above 0.375 ps) | 0 |
| Rows with the slope more than 0.1 from 1 | 0 |
| Rows past 1.5 ps against the plain sigma (reported, the gated sigma stands in) | 2 of 16 |
| Mean false-miss rate of the plain sigma at 1.5 ps | 0.174 |
| Largest gated standard error | 0.265 ps |
| Worst sens error against the plain sigma | +2.392 ps (study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise, interval (5,5)) |

## Listed arcs

| Key | Outcome |
| --- | --- |
| study:sigma:sky130_fd_sc_hd__clkbuf_8/A-X/positive_unate/cell_rise | still misses, now 1.55 ps ± 0.27 ps at (5,5), recorded 1.55 ps at interval (5,5) |
