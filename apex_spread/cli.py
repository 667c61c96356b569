import argparse
import sys
from pathlib import Path

from . import kit as kitmodule, liberty, nominal
from .arcs import ArcError
from .kit import KitError
from .netlists import NetlistError
from .results import ResultsError, read_cells
from .runner import CacheError
from .tables import TableError


def build_root(arguments) -> Path:
    root = Path(arguments.build)
    return root if arguments.netlist == "magic" else root / f"netlist-{arguments.netlist}"


def common(parser: argparse.ArgumentParser):
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", choices=("magic", "kit"), default="magic",
                        help="characterise the Magic extraction (default) or the kit's SPICE netlist")
    parser.add_argument("--kit", default=None, help="process kit under PDK_ROOT (default: $PDK or sky130A)")
    parser.add_argument("--build", default="build")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="apex-spread")
    commands = parser.add_subparsers(dest="command", required=True)

    nominal_parser = commands.add_parser("nominal", help="NLDM tables and pin capacitance")
    nominal_parser.add_argument("cells", type=Path)
    common(nominal_parser)
    nominal_parser.add_argument("-j", "--jobs", type=int, default=None)
    nominal_parser.add_argument("--dry-run", action="store_true")

    liberty_parser = commands.add_parser("liberty", help="write one Liberty cell file per cell and the header")
    liberty_parser.add_argument("cells", type=Path, nargs="?", default=Path("cells.txt"))
    liberty_parser.add_argument("--method", choices=("nominal",), default="nominal")
    common(liberty_parser)

    arguments = parser.parse_args(argv)
    try:
        kit = kitmodule.open_kit(arguments.kit)
        subset = kitmodule.liberty_subset(kit, arguments.corner, Path(arguments.build) / "kit")
        cells = read_cells(arguments.cells, set(subset["cells"]))
        if arguments.command == "nominal":
            return nominal.run(cells, arguments.corner, arguments.netlist, kit, subset, build_root(arguments),
                               arguments.jobs, arguments.dry_run)
        return liberty.run(cells, arguments.corner, arguments.method, arguments.netlist, kit, subset,
                           build_root(arguments))
    except (KitError, NetlistError, ResultsError, CacheError, ArcError, TableError,
            nominal.NominalError) as error:
        print(f"apex-spread: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
