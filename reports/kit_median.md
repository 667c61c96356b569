# Kit median of the six study cells at tt

Made by make kit-median on 2026-12-20 at commit 12c2fac.
Errors of the nominal tables against the kit's own tt tables, per value that signoff's
reference check compares (reference.tt.csv), as a median of |own - kit| / kit.

## Magic netlists, layout device geometry, no wiring

| Cell | Compared values | Median error (%) |
| --- | --- | --- |
| sky130_fd_sc_hd__a2111oi_1 | 2444 | 4.1 |
| sky130_fd_sc_hd__clkbuf_8 | 396 | 15.3 |
| sky130_fd_sc_hd__fa_1 | 2424 | 12.7 |
| sky130_fd_sc_hd__mux2i_2 | 1704 | 14.7 |
| sky130_fd_sc_hd__nor4b_4 | 2108 | 13.3 |
| sky130_fd_sc_hd__xor3_1 | 1492 | 16.9 |
| all | 10568 | 11.4 |

## Kit SPICE netlists

| Cell | Compared values | Median error (%) |
| --- | --- | --- |
| sky130_fd_sc_hd__a2111oi_1 | 2704 | 15.4 |
| sky130_fd_sc_hd__clkbuf_8 | 484 | 18.4 |
| sky130_fd_sc_hd__fa_1 | 2524 | 19.4 |
| sky130_fd_sc_hd__mux2i_2 | 1912 | 22.1 |
| sky130_fd_sc_hd__nor4b_4 | 2192 | 19.1 |
| sky130_fd_sc_hd__xor3_1 | 1656 | 26.5 |
| all | 11472 | 19.6 |
