# apex-spread

apex-spread characterises sky130_fd_sc_hd cells at the tt corner in ngspice and writes Liberty from its own
runs. The study compares two ways of computing LVF sigma, a Monte Carlo over the kit's process and mismatch
statistics and central-difference sensitivities in quadrature, and names the table points where the linear
assumption fails. The nominal NLDM tables of the six study cells (a2111oi_1, mux2i_2, fa_1, xor3_1, nor4b_4
and clkbuf_8) and of inv_1 and nand2_1, which the mapping check needs, are built and signed off at tt. Three
groups of fa_1, whose slowest side state changes inside the grid, are written with one `when` group per state
beside a default group that bounds them. `mc`, `sens`, the reference Monte Carlo and the sigma gate run in CI
on a fixed sample of four arcs, and write LVF libraries for both methods. The committed mc and sens libraries
are the CI sample's. Their sigma tables hold only the index values that the sample simulated, and a timing tool
extrapolates them elsewhere, where fa_1 CIN to COUT cell_rise and xor3_1 A to X fall_transition reach a
negative sigma. They are not sign-off views. `check-linear` classes each (point, parameter) pair by its
residuals at two steps and flags the points where the sensitivity sigma cannot be trusted, and `compare` writes
the error histograms, the named list of flagged points and the flag against the Monte Carlo comparison. CI runs
both on a fixed sample of three arcs. The committed report of that sample is in `reports/compare/`. Yosys maps
a small design onto every library that CI writes and proves the netlist equal to the RTL, and OpenSTA's worst
paths of that design are held to 10 % of ngspice runs of the same netlist.

## Set-up and use

On a fresh machine, from a clone:

```
make          # virtual environment, nominal characterisation and the merged library
make test     # virtual environment and the tests
```

Both create `.venv` when it is missing and install numpy, liberty-parser, matplotlib, pytest and pytest-xdist
into it. Every target runs as many workers as `nproc` gives, and `JOBS=N` on the make command line sets
another count (`make JOBS=2`, `make test JOBS=2`). The command
itself is `.venv/bin/apex-spread`, or `apex-spread` after `. .venv/bin/activate`. `make signoff` runs the
sign-off on the library just built. On 2 cores, as in CI, and with an empty HOME, `.ci/run` on a fresh clone
took 36 min 43 s at commit 12a21cc (2026-12-21): 21 s for the virtual environment, 176 s for `make` (eight
cells), 80 s for `make second-pass`, 16 min 43 s for `make check-sigma` on the CI sample, 527 s for
`make check-linear`, 26 s for `make compare`, 2 s for the mapping check, 110 s for the tests and about 80 s for
each of the three signoff runs. The same machine kind has been much slower on a busy host: at commit 8eb95b8 the
two-cell job took 35 min 45 s against 15 min 35 s at 15e3ec8.

The machine must provide:

| Tool | Used for |
| --- | --- |
| ngspice 45 with libngspice | every simulation, driven through ctypes |
| Magic | extracting the cell netlists from the kit layout |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | Liberty header, grids, functions, LEF, layouts and models |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Yosys with its built-in ABC | the mapping check (`make map`) |
| OpenSTA (`sta`) | the timed paths (`make paths`) |
| `setpriv` (util-linux) | tests of read-only folders, which drop root's right to write through them |

libngspice is found by the system's library search. `APEX_NGSPICE_LIB` names another copy of the library
(for example `/usr/local/lib/libngspice.so`), and the workers load that one.

## Commands

| Command | Writes |
| --- | --- |
| `apex-spread nominal cells.txt --corner tt` | `build/results/tt/nominal/CELL.json` |
| `apex-spread second-pass cells.txt` | `build/results/tt/second-pass/CELL.json`, every value against the first pass |
| `apex-spread mc cells.txt --samples 200 --seed 7` | `build/results/tt/mc/CELL.json`, sigma, mean shift and skewness at every table point |
| `apex-spread sens cells.txt --step 0.5` | `build/results/tt/sens/CELL.json`, sigma with its process and mismatch parts, the sigma of the terms that the kit's own ngspice Monte Carlo draws, and every sensitivity and curvature |
| `apex-spread reference cells.txt` | `build/results/tt/reference/CELL.json`, 200 samples with seed 1007 at the unseen points |
| `apex-spread check-sigma cells.txt` | the sigma gate at every unseen point; exit 1 when it fails |
| `apex-spread check-linear cells.txt --eps 0.1,1` | `build/results/tt/check-linear/CELL.json`, the class of every (point, parameter) pair and the flag of every point |
| `apex-spread compare` | `build/reports/compare/` (`build/sample/reports/compare/` with `--sample`): histograms, the named list of flagged points and the flag against the comparison |
| `apex-spread liberty --method nominal` | `build/lib/tt/nominal/cells/CELL.lib`, header, footer and one-cell samples |
| `make liberty` | also the merged `build/lib/tt/apex_spread_tt_nominal.lib` (`METHOD=mc` or `sens` likewise) |
| `make second-pass` | the second pass over the cells of `cells.txt`, which CI runs after `make` |
| `make check-sigma SAMPLE=tests/cases/ci_sample.json` | sens, the reference, mc and the gate on the CI sample, under `build/sample/` |
| `make check-linear SAMPLE=tests/cases/ci_sample.json` | the second pass, sens and check-linear on the CI sample |
| `make compare SAMPLE=tests/cases/ci_sample.json` | everything above on the CI sample, then `compare` |
| `make compare SAMPLE=tests/cases/ci_sample.json REPORT=reports/compare` | the same, written over the committed report |
| `make liberty METHOD=mc SAMPLE=tests/cases/ci_sample.json` | the mc library of the CI sample (`sens` likewise) |
| `make samples` | the committed samples in `liberty/tt/nominal/` |
| `make kit-median` | the six-cell kit median of both netlists, `reports/kit_median.md` |
| `make map MAP_LIBS="LIB ..."` | Yosys maps `tests/cases/map_design.v` onto each library and proves it, `build/map/report.md` |
| `make study STUDY_CELLS="CELL ..."` | every point of the named cells (default: the six study cells) through nominal, sens, the reference, mc, check-linear, the gate and compare in `build/study/`, then the mc and sens libraries into `liberty/tt/study/` and the reports into `reports/study/`, each with its date, commit and command |
| `make study DRY_RUN=1 STUDY_CELLS="CELL ..."` | nominal for the named cells, then the decks, transients and core-hours of every command |
| `make study-check` | the committed study libraries against the sources that made them and the CI sample's values |
| `make paths` | OpenSTA's worst paths of the mapped design against ngspice on the same netlist, `build/paths/report.md`; exit 1 when a path misses 10 % (`PATHS_ALSO="LIB ..."` names libraries the script must read with no warning) |

Every command takes these options (`apex-spread COMMAND --help` gives each default):

| Option | Meaning |
| --- | --- |
| `--corner` | process corner; `tt` is the only one known |
| `--netlist` | `magic` (the Magic extraction) or `kit` (the kit's SPICE netlists, under `build/netlist-kit/`) |
| `--kit` | process kit under `$PDK_ROOT`, by default `$PDK` where it is set and `sky130A` otherwise; `sky130A` is the only one known |
| `--build` | build folder, `build` by default |

`mc`, `sens`, `reference`, `check-sigma`, `check-linear`, `compare` and `liberty` also take `--sample FILE`,
which restricts them to the arcs and points that the CI sample file gives for the command and writes under
`build/sample/`, so that a sample run never stands in for a full one. The commands that run decks (`nominal`,
`second-pass`, `mc`, `sens`, `reference` and `check-linear`) also take `-j N`, the number of worker processes
(the number of cores by default), and `--dry-run`, which prints the decks and transients that would run and writes
nothing. `liberty` runs no deck and takes neither.

A dry run prints, for each cell, the decks that would run and the transients in each, then the decks and
transients of the whole command. It gives no time, because the cost of a transient has been measured only on
the CI sample (`doc/results.rst`).

Only `make liberty` merges a library. `apex-spread liberty` writes the header, the footer and one file per cell,
and make joins them into `build/lib/tt/apex_spread_tt_METHOD.lib` in the order of `cells.txt`. That merged file
is what OpenSTA and `signoff` read.

`compare.md` embeds its four PNG histograms from the same folder, so a Markdown viewer shows the report with
its figures. The PNG files also open in any image viewer.

`cells.txt` lists one cell a line. A study cell that is not in the library yet stays in it as a comment with
its reason. A timing group whose slowest side state changes inside its grid is written as a default group (the
slowest state's delay and the largest transition of any state) and one group per state with its `when` and
`sdf_cond`. A group held out under `study:arc:` in `signoff/pending` is left out of every written library.

## The full study

The study runs every table and unseen point of the six cells through every command. It does not fit in CI,
so it runs apart, in chunks that resume from `build/study/cache` after a stop. The dry run counts it from
nominal's results at the processor costs measured on this project's machine. For one cell
(`make study DRY_RUN=1 STUDY_CELLS=sky130_fd_sc_hd__clkbuf_8` on 2026-12-21 at commit d0130d1):

| Command | Decks | Transients | Core-hours |
| --- | ---: | ---: | ---: |
| nominal | 2 | 350 | 0.00 |
| sens | 55 | 11,440 | 0.16 |
| reference | 201 | 2,010 | 0.03 |
| mc | 201 | 39,798 | 0.52 |
| check-linear | 514 | 106,912 | 2.86 |
| all | 973 | 160,510 | 3.58 |

The six cells count 101.4 core-hours, 82.1 of them in check-linear, against the 16 that the study must reach
(`study:miss:check-linear-full-cost`). The study has not run, and no study library is committed.

## Runs, the cache and interruption

Every timing point ends at ngspice's `stop when` condition, at the first time point after the output has
passed its far threshold and the input its midpoint, with the same values as a run to the whole window.
`second-pass` renders every table and unseen point of the nominal results in its chosen side state, with a
stop time taken from nominal's own far crossing there, as the statistical decks will, and fails when any
value differs from the first pass by more than 0.01 ps.

Each deck is cached in `build/cache/` by the sha256 of its text, and the deck names its model include by a
path relative to its run folder, so a build folder can be moved without a rerun. A progress bar per round
gives the round, its transients and the decks done, and each round ends with a line giving the decks taken
from the cache and those simulated. The bar counts finished decks only. A nominal run of one cell is one deck a
round, so its bar stays at 0/1 until the round ends.

Ctrl-C (SIGINT) or SIGTERM ends every worker within a few seconds and exits with 130 or 143. Every finished
deck stays in the cache and no partial file is left, so the same command resumes where the run stopped.

Every cache entry, results file and kit subset carries the sha256 of its own content. A file that was edited,
damaged or holds a value that is not a finite number stops the command with one line that names the file
and says how to rebuild it. Nothing is rerun over such a file, so that it can be inspected first.

## Sign-off

`signoff run signoff/apex_spread.toml` judges the merged library: OpenSTA and Yosys reading it, logic,
arcs on and between grid points against fresh ngspice runs of the same netlists, the kit median and the
committed samples. Every item not met yet stands in `signoff/pending`, which CI prints. `.ci/run` is the CI
job: it builds, runs `make test` and the sign-off, and fails on anything else than `SIGNOFF PASS` or
`SIGNOFF OPEN`.

## Documents

- `doc/method.rst`: stimulus, measurement, grids, the statistical commands and the linearity classes
- `doc/results.rst`: measured figures, each with the run that made it
- `doc/design_review.rst`: the review table
