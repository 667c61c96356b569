# apex-spread

apex-spread characterises sky130_fd_sc_hd cells at the tt corner in ngspice and writes Liberty from its own
runs. The study compares two ways of computing LVF sigma, a Monte Carlo over the kit's process and mismatch
statistics and central-difference sensitivities in quadrature, and names the table points where the
linear assumption fails. The nominal NLDM tables for sky130_fd_sc_hd__clkbuf_8 and
sky130_fd_sc_hd__a2111oi_1 are built and signed off at tt. The statistical commands are not built yet
(see `signoff/pending`).

## Set-up and use

On a fresh machine, from a clone:

```
make          # virtual environment, nominal characterisation and the merged library
make test     # virtual environment and the tests
```

Both create `.venv` when it is missing and install numpy, liberty-parser and pytest into it.
`make signoff` runs the sign-off on the library just built.

The machine must provide:

| Tool | Used for |
| --- | --- |
| ngspice 45 with libngspice | every simulation, driven through ctypes |
| Magic | extracting the cell netlists from the kit layout |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | Liberty header, grids, functions, LEF, layouts and models |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

## Commands

| Command | Writes |
| --- | --- |
| `apex-spread nominal cells.txt --corner tt` | `build/results/tt/nominal/CELL.json` |
| `apex-spread liberty --method nominal` | `build/lib/tt/nominal/cells/CELL.lib`, header and one-cell samples |
| `make liberty` | also the merged `build/lib/tt/apex_spread_tt_nominal.lib` |
| `make samples` | the committed samples in `liberty/tt/nominal/` |
| `make kit-median` | the six-cell kit median of both netlists, `reports/kit_median.md` |

Common options are `-j N` (workers, default the number of cores), `--dry-run` (prints the decks and
transients a command would run), `--netlist kit` (the kit's SPICE netlists instead of the Magic extraction,
written under `build/netlist-kit/`) and `--build DIR`.

`cells.txt` lists one cell a line. A study cell that is not in the library yet stays in it as a comment with
its reason.

## Sign-off

`signoff run signoff/apex_spread.toml` judges the merged library: OpenSTA and Yosys reading it, logic,
arcs on and between grid points against fresh ngspice runs of the same netlists, the kit median and the
committed samples. Every item not met yet stands in `signoff/pending`, which CI prints. `.ci/run` is the CI
job: it builds, runs `make test` and the sign-off, and fails on anything else than `SIGNOFF PASS` or
`SIGNOFF OPEN`.

## Documents

- `doc/method.rst`: stimulus, measurement, grids and the rules for the parts still to be built
- `doc/results.rst`: measured figures, each with the run that made it
- `doc/design_review.rst`: the review table
