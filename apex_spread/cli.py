import argparse
import os
import signal
import sys
from pathlib import Path

from . import (check_linear, compare, gate, kit as kitmodule, liberty, linearity, nominal, paths, second_pass,
               statistical, statistics, study)
from .arcs import ArcError
from .kit import KitError
from .netlists import NetlistError
from .results import ResultsError, read_cells
from .runner import SIGNALS, TALLY, CacheError, Interrupted
from .store import StoreError
from .tables import TableError

ERRORS = (KitError, NetlistError, ResultsError, CacheError, ArcError, TableError, StoreError,
          nominal.NominalError, statistical.StatisticalError, statistics.StatisticsError, gate.GateError,
          linearity.LinearityError, compare.CompareError, paths.PathError, study.StudyError)


class Help(argparse.HelpFormatter):
    def _get_help_string(self, action):
        if action.default in (None, False, argparse.SUPPRESS) or "%(default)" in action.help:
            return action.help
        return f"{action.help} (default: %(default)s)"


class Parser(argparse.ArgumentParser):
    def error(self, message: str):
        self.exit(2, f"{self.prog}: {message}\n")


def whole_number(least: int, smallest: str, unit: str | None = None, other: str | None = None):
    """An argument type for a whole number (of unit) of at least least, which smallest names in words; other is
    a word that the option also takes."""
    def parse(text: str) -> int:
        try:
            value = int(text)
        except ValueError:
            words = "a whole number" + (f" of {unit}" if unit else "") + (f" or {other!r}" if other else "")
            raise argparse.ArgumentTypeError(f"must be {words}, not {text!r}") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"must be at least {smallest}, not {value}")
        return value
    return parse


jobs = whole_number(1, "1 worker", "workers")
count = whole_number(2, "2 samples", "samples")
seed = whole_number(0, "0")
floor_parameter_count = whole_number(1, "1 parameter", "parameters", "all")


def build_root(arguments) -> Path:
    root = Path(arguments.build)
    return root if arguments.netlist == "magic" else root / f"netlist-{arguments.netlist}"


def common(parser: argparse.ArgumentParser):
    parser.add_argument("--corner", default="tt", choices=sorted(kitmodule.CORNERS),
                        help="process corner of the kit Liberty and the models")
    parser.add_argument("--netlist", choices=("magic", "kit"), default="magic",
                        help="characterise the Magic extraction or the kit's SPICE netlist (written under "
                             "BUILD/netlist-kit)")
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"),
                        help=f"process kit under $PDK_ROOT, known: {', '.join(kitmodule.KITS)} (default: $PDK, "
                             f"else sky130A, here %(default)s)")
    parser.add_argument("--build", default="build", help="build folder")


def simulation(parser: argparse.ArgumentParser):
    parser.add_argument("-j", "--jobs", type=jobs, default=os.cpu_count() or 1,
                        help="worker processes, one ngspice deck each (default: the number of cores, "
                             "here %(default)s)")
    parser.add_argument("--dry-run", action="store_true",
                        help="print the decks and transients that would run, and write nothing")


def steps(text: str) -> tuple[float, float]:
    try:
        return linearity.parse_eps(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def floor_count(text: str) -> int | None:
    return None if text == "all" else floor_parameter_count(text)


def sampled(parser: argparse.ArgumentParser):
    parser.add_argument("--sample", type=Path, help="run only the arcs and points of this CI sample, and write "
                                                   "under BUILD/sample")


def parser() -> Parser:
    top = Parser(prog="apex-spread", description="LVF characterisation of sky130_fd_sc_hd cells in ngspice")
    commands = top.add_subparsers(dest="command", required=True)
    formatter = Help

    nominal_parser = commands.add_parser("nominal", help="NLDM tables and pin capacitance",
                                         formatter_class=formatter)
    nominal_parser.add_argument("cells", type=Path, help="cell list, one full cell name a line")
    common(nominal_parser)
    simulation(nominal_parser)

    second = commands.add_parser("second-pass", formatter_class=formatter,
                                 help="rerun every table and unseen point of the nominal results in its chosen "
                                      "state, stopped at a time taken from nominal's far crossing, and compare "
                                      "each value with the first pass")
    second.add_argument("cells", type=Path, help="cell list, one full cell name a line")
    common(second)
    simulation(second)

    statistical_commands = (
        ("mc", "Monte Carlo sigma at every table point",
         [("--samples", dict(type=count, default=200, help="Monte Carlo samples")),
          ("--seed", dict(type=seed, default=7, help="seed of the draws (1007 belongs to the reference)"))]),
        ("sens", "sigma from central-difference sensitivities in quadrature",
         [("--step", dict(type=float, default=0.5, help="half the difference step, in sigmas"))]),
        ("reference", "the reference Monte Carlo (seed 1007) at the unseen points",
         [("--samples", dict(type=count, default=200, help="Monte Carlo samples"))]))
    for name, text, options in statistical_commands:
        command = commands.add_parser(name, formatter_class=formatter, help=text)
        command.add_argument("cells", type=Path, help="cell list, one full cell name a line")
        for option, settings in options:
            command.add_argument(option, **settings)
        sampled(command)
        common(command)
        simulation(command)

    linear = commands.add_parser("check-linear", formatter_class=formatter,
                                 help="class every (point, parameter) pair by its residuals at two steps, and flag "
                                      "the points where the sensitivity sigma cannot be trusted")
    linear.add_argument("cells", type=Path, help="cell list, one full cell name a line")
    linear.add_argument("--eps", type=steps, default="0.1,1",
                        help="the two steps e1,e2 in sigmas; a quadratic residual grows by (e2/e1)^2 between them")
    linear.add_argument("--floor-parameters", type=floor_count, default=check_linear.FLOOR_PARAMETERS,
                        help="parameters whose decks at a varied maximum step give each point's floors, or 'all' "
                             "for every pair's own")
    sampled(linear)
    common(linear)
    simulation(linear)

    check = commands.add_parser("check-sigma", formatter_class=formatter,
                                help="hold the sens and mc sigma to the reference at every unseen point")
    check.add_argument("cells", type=Path, help="cell list, one full cell name a line")
    check.add_argument("--pending", type=Path, default=liberty.PENDING,
                       help="pending list whose study:sigma rows name the arcs that miss")
    check.add_argument("--report", type=Path, help="write the markdown report here too")
    sampled(check)
    common(check)

    comparison = commands.add_parser("compare", formatter_class=formatter,
                                     help="histograms of the sigma errors by method, arc class and table region, "
                                          "the named list of points where linearisation fails, and the flag "
                                          "against the comparison")
    comparison.add_argument("cells", type=Path, nargs="?", default=Path("cells.txt"),
                            help="cell list, one full cell name a line")
    comparison.add_argument("--report", type=Path,
                            help="folder of the summary and the histograms (default: BUILD/reports/compare, or "
                                 "BUILD/sample/reports/compare with --sample)")
    sampled(comparison)
    common(comparison)

    liberty_parser = commands.add_parser("liberty", formatter_class=formatter,
                                         help="one Liberty cell file per cell, the header and samples")
    liberty_parser.add_argument("cells", type=Path, nargs="?", default=Path("cells.txt"),
                                help="cell list, one full cell name a line")
    liberty_parser.add_argument("--method", choices=liberty.METHODS, default="nominal",
                                help="which results give the tables")
    sampled(liberty_parser)
    common(liberty_parser)

    timed = commands.add_parser("paths", formatter_class=formatter,
                                help="OpenSTA's worst paths of the mapped design against ngspice on the same netlist")
    timed.add_argument("cells", type=Path, nargs="?", default=Path("cells.txt"),
                       help="cell list, one full cell name a line")
    timed.add_argument("--liberty", type=Path, default=Path("build/lib/tt/apex_spread_tt_nominal.lib"),
                       help="the library that OpenSTA times")
    timed.add_argument("--mapped", type=Path, default=Path("build/map/apex_spread_tt_nominal/mapped.v"),
                       help="the netlist that Yosys mapped onto that library")
    timed.add_argument("--also", type=Path, nargs="*", default=[],
                       help="other libraries that the script must read with no warning")
    timed.add_argument("--report", type=Path, default=None,
                       help="the report (default: BUILD/paths/report.md)")
    timed.add_argument("-j", "--jobs", type=jobs, default=os.cpu_count() or 1,
                       help="worker processes, one ngspice deck each (default: the number of cores, here "
                            "%(default)s)")
    common(timed)

    planned = commands.add_parser("study", formatter_class=formatter,
                                  help="the full study of the named cells, which make study runs: its count, its "
                                       "progress and its record in the tree")
    planned.add_argument("cells", type=Path, help="cell list, one full cell name a line")
    action = planned.add_mutually_exclusive_group(required=True)
    action.add_argument("--dry-run", action="store_true",
                        help="print the decks, transients and core-hours of every command and write nothing")
    action.add_argument("--progress", choices=study.COMMANDS,
                        help="print the transients done and left before this command")
    action.add_argument("--check", action="store_true",
                        help="hold the committed study libraries to the sources that made them and to the CI "
                             "sample libraries under BUILD/sample")
    action.add_argument("--record", metavar="COMMAND",
                        help="copy the mc and sens libraries of the run into liberty/tt/study/ with the date, commit "
                             "and this command, and write reports/study/manifest.json")
    common(planned)
    return top


def raise_interrupted(signal_number, frame):
    for number in SIGNALS:
        signal.signal(number, signal.SIG_IGN)
    raise Interrupted(signal_number)


def guarded(action) -> int:
    """Runs a command and turns its errors and stop signals into one line and an exit status."""
    TALLY.reset()
    previous = {number: signal.signal(number, raise_interrupted) for number in SIGNALS
                if signal.getsignal(number) is not signal.SIG_IGN}
    try:
        return action()
    except ERRORS as error:
        print(f"apex-spread: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f" {error.filename}" if error.filename else ""
        print(f"apex-spread: cannot use{where}: {error.strerror or error}", file=sys.stderr)
        return 2
    except Interrupted as stop:
        print(f"apex-spread: {stop}", file=sys.stderr)
        return stop.exit_status
    finally:
        for number, handler in previous.items():
            if signal.getsignal(number) is raise_interrupted:
                signal.signal(number, handler)


def joined(argv: list[str]) -> list[str]:
    """--eps VALUE as --eps=VALUE where VALUE starts with a minus sign. argparse takes "-0.1,1" for an option
    because it is no plain negative number, and would say only that --eps lacks its argument."""
    words = []
    for word in argv:
        if words and words[-1] == "--eps" and word[:1] == "-" and (word[1:2].isdigit() or word[1:2] == "."):
            words[-1] = f"--eps={word}"
        else:
            words.append(word)
    return words


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(joined(sys.argv[1:] if argv is None else argv))
    return guarded(lambda: dispatch(arguments))


def sampled_cells(arguments, cells: list[str], command: str | None = None):
    """The command's part of the CI sample, if one is given, and the cells that it runs."""
    if not arguments.sample:
        return None, cells
    sample = statistical.read_sample(arguments.sample, command or arguments.command)
    missing = [cell for cell in sample.cells() if cell not in cells]
    if missing:
        raise statistical.StatisticalError(f"the CI sample names {', '.join(missing)}, which {arguments.cells} does "
                                           f"not list")
    return sample, sample.cells()


def dispatch(arguments) -> int:
    dry_run = getattr(arguments, "dry_run", False)
    kit = kitmodule.open_kit(arguments.kit)
    subset = kitmodule.liberty_subset(kit, arguments.corner, Path(arguments.build) / "kit", write=not dry_run)
    cells = read_cells(arguments.cells, set(subset["cells"]))
    if arguments.command == "nominal":
        return nominal.run(cells, arguments.corner, arguments.netlist, kit, subset, build_root(arguments),
                           arguments.jobs, dry_run)
    if arguments.command in ("mc", "sens", "reference"):
        sample, cells = sampled_cells(arguments, cells)
        where = (cells, arguments.corner, arguments.netlist, kit, subset, build_root(arguments), arguments.jobs,
                 dry_run)
        if arguments.command == "mc":
            return statistical.mc(*where, arguments.samples, arguments.seed, sample)
        if arguments.command == "sens":
            return statistical.sens(*where, arguments.step, sample)
        return statistical.reference(*where, arguments.samples, sample)
    if arguments.command == "check-linear":
        sample, cells = sampled_cells(arguments, cells)
        return check_linear.run(cells, arguments.corner, arguments.netlist, kit, subset, build_root(arguments),
                                arguments.jobs, dry_run, arguments.eps, arguments.floor_parameters, sample)
    if arguments.command == "check-sigma":
        root = build_root(arguments)
        # the gate judges the rows at the reference's unseen points
        sample = statistical.read_sample(arguments.sample, "reference") if arguments.sample else None
        return gate.run(statistical.output_root(root, sample), arguments.corner,
                        sample.cells() if sample else cells, arguments.pending, sys.stdout, arguments.report,
                        nominal=root)
    if arguments.command == "compare":
        root = build_root(arguments)
        # compare reads every command's results, and the sample's cells are those of sens
        sample, cells = sampled_cells(arguments, cells, "sens")
        # check-linear runs on fewer cells of the sample, and the others count as not checked
        linear = statistical.read_sample(arguments.sample, "check-linear").cells() if sample else None
        results = statistical.output_root(root, sample)
        report = arguments.report or results / "reports" / "compare"
        called = ["apex-spread", "compare", str(arguments.cells),
                  *(["--sample", str(arguments.sample)] if sample else []), "--report", str(report),
                  "--corner", arguments.corner, "--netlist", arguments.netlist, "--kit", arguments.kit,
                  "--build", arguments.build]
        return compare.run(results, root, arguments.corner, cells, report, sys.stdout, linear_cells=linear,
                           command=" ".join(called))
    if arguments.command == "study":
        root = build_root(arguments)
        if arguments.dry_run:
            return study.dry_run(cells, arguments.corner, arguments.netlist, kit, subset, root)
        if arguments.progress:
            counts = study.nominal_counts(cells, kit, subset, arguments.netlist)
            counts += study.statistical_counts(cells, arguments.corner, arguments.netlist, kit, subset, root)
            print(study.progress(counts, arguments.progress))
            return 0
        if arguments.check:
            return study.check(arguments.corner, kit, root)
        return study.record(cells, arguments.corner, kit, root, arguments.record)
    if arguments.command == "paths":
        root = build_root(arguments)
        report = arguments.report or root / "paths" / "report.md"
        called = ["apex-spread", "paths", str(arguments.cells), "--liberty", str(arguments.liberty), "--mapped",
                  str(arguments.mapped), *(["--also", *map(str, arguments.also)] if arguments.also else []),
                  "--report", str(report)]
        return paths.run(arguments.liberty, arguments.also, arguments.mapped, kit, subset, root, arguments.corner,
                         arguments.jobs, report, " ".join(called))
    if arguments.command == "second-pass":
        return second_pass.run(cells, arguments.corner, arguments.netlist, kit, subset, build_root(arguments),
                               arguments.jobs, dry_run)
    root = build_root(arguments)
    out_root = root / statistical.SAMPLE_ROOT if arguments.sample else root
    sample = statistical.read_sample(arguments.sample, "mc" if arguments.method == "mc" else "sens") \
        if arguments.sample and arguments.method != "nominal" else None
    return liberty.run(cells, arguments.corner, arguments.method, arguments.netlist, kit, subset, root,
                       results_root=out_root, lib_root=out_root, sample=sample)


if __name__ == "__main__":
    sys.exit(main())
