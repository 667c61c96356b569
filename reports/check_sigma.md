# Sigma gate at tt

Judged by make check-sigma on sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__clkbuf_8, with 16 rows of unseen point and table. The sens sigma must lie within 1.5 ps of the gated reference sigma, the mc sigma within 4 standard errors of their difference, and the plain reference sigma within 4 of its own standard errors of the gated one.

Result: PASS

| Figure | Value |
| --- | --- |
| Worst sens error | +0.451 ps (study:sigma:sky130_fd_sc_hd__clkbuf_8/A-X/positive_unate/cell_fall, interval (5,5)) |
| Worst mc error | -2.026 ps (study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise, interval (5,5)) |
| Rows past 1.5 ps (sens) | 0 |
| Rows past 4 standard errors (mc) | 0 |
| Rows where plain and gated disagree | 0 |
| Mean false-miss rate of the plain sigma at 1.5 ps | 0.085 |
| Largest gated standard error | 0.321 ps |
