import argparse
import hashlib
import itertools
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from apex_spread.arcs import ArcError, parse_function
from apex_spread.store import source_commit

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
DESIGN = ROOT / "tests" / "cases" / "map_design.v"
TOP = "map_design"
REPORT = ROOT / "build" / "map" / "report.md"
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
WARNING = re.compile(r"^(?!ABC: )(?:\S+ )?[Ww]arning: ")
TROUBLE = re.compile(r"^ABC: Error|Assertion|^ERROR: |^SAT proof finished - model found")


class MapError(Exception):
    pass


class YosysStopped(MapError):
    pass


@dataclass
class Cell:
    name: str
    area: float
    inputs: list[str]
    outputs: dict[str, tuple[int, ...]]  # truth table over the inputs, first input as the highest bit


@dataclass
class Outcome:
    liberty: Path
    digest: str = ""
    library_cells: list[str] = field(default_factory=list)
    counts: dict[str, int] = field(default_factory=dict)
    area: float | None = None
    adder: str | None = None
    buffer: str | None = None
    proof: str = ""
    failure: str = ""

    @property
    def passed(self) -> bool:
        return not self.failure


# LIBERTY
def _plain(value) -> str:
    text = str(value)
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def read_cells(liberty: Path) -> dict[str, Cell]:
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:  # the parser raises its own lark errors
        raise MapError(f"Liberty file {liberty} could not be parsed: {error}") from error

    cells = {}
    for group in library.get_groups("cell"):
        name = _plain(group.args[0])
        inputs, functions = [], {}
        for pin in group.get_groups("pin"):
            direction = _plain(pin["direction"]) if pin["direction"] is not None else None
            if direction == "input":
                inputs.append(_plain(pin.args[0]))
            elif direction == "output" and pin["function"] is not None:
                functions[_plain(pin.args[0])] = _plain(pin["function"])
        outputs = {}
        for pin, text in functions.items():
            try:
                evaluate = parse_function(text)
                outputs[pin] = tuple(evaluate(dict(zip(inputs, levels)))
                                     for levels in itertools.product((0, 1), repeat=len(inputs)))
            except ArcError as error:
                raise MapError(f"Liberty file {liberty}, cell {name}, pin {pin}: {error}") from error
        area = group["area"]
        cells[name] = Cell(name, float(area) if area is not None else 0.0, inputs, outputs)
    if not cells:
        raise MapError(f"Liberty file {liberty} holds no cell")
    return cells


def _table(count: int, rule) -> tuple[int, ...]:
    return tuple(int(rule(levels)) for levels in itertools.product((0, 1), repeat=count))


def find_buffer(cells: dict[str, Cell]) -> tuple[Cell, str, str] | None:
    identity = _table(1, lambda levels: levels[0])
    found = [cell for cell in cells.values()
             if len(cell.inputs) == 1 and list(cell.outputs.values()) == [identity]]
    if not found:
        return None
    cell = min(found, key=lambda cell: (cell.area, cell.name))
    return cell, cell.inputs[0], next(iter(cell.outputs))


def find_full_adder(cells: dict[str, Cell]) -> tuple[Cell, str, str] | None:
    majority = _table(3, lambda levels: sum(levels) >= 2)
    parity = _table(3, lambda levels: sum(levels) % 2)
    for cell in sorted(cells.values(), key=lambda cell: (cell.area, cell.name)):
        if len(cell.inputs) != 3 or len(cell.outputs) != 2:
            continue
        carry = [pin for pin, table in cell.outputs.items() if table == majority]
        total = [pin for pin, table in cell.outputs.items() if table == parity]
        if carry and total:
            return cell, carry[0], total[0]
    return None


def library_gaps(cells: dict[str, Cell]) -> list[str]:
    gaps = []
    if not any(len(cell.inputs) == 1 and table == _table(1, lambda levels: 1 - levels[0])
               for cell in cells.values() for table in cell.outputs.values()):
        gaps.append("The library has no inverter.")
    if find_buffer(cells) is None:
        gaps.append("The library has no buffer, and the ABC built into Yosys stops with a segmentation fault "
                    "(status B) without one.")
    if not any(len(cell.inputs) == 2 and sum(table) in (1, 3)
               for cell in cells.values() for table in cell.outputs.values()):
        gaps.append("The library has no two-input cell of the AND or OR kind (AND2, NAND2, OR2, NOR2), which "
                    "ABC needs because it matches every node of its AND-inverter graph on that node's own two "
                    "fanins and never ties two pins of a larger cell together.")
    return gaps


def adder_map(cell: Cell, carry: str, total: str) -> str:
    first, second, third = cell.inputs
    return f"""(* techmap_celltype = "$fa" *)
module map_full_adder (A, B, C, X, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;

    genvar index;
    generate
        for (index = 0; index < WIDTH; index = index + 1) begin : slice
            {cell.name} adder (.{first}(A[index]), .{second}(B[index]), .{third}(C[index]),
                .{carry}(X[index]), .{total}(Y[index]));
        end
    endgenerate
endmodule
"""


# YOSYS
def yosys_binary() -> str:
    binary = shutil.which("yosys")
    if binary is None:
        raise MapError("yosys is not installed on this machine")
    return binary


def yosys_version(binary: str) -> str:
    result = subprocess.run([binary, "-V"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise MapError(f"{binary} -V failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_yosys(binary: str, script: Path, log: Path, settings: dict[str, str]) -> list[str]:
    environment = dict(os.environ, **settings)
    log.unlink(missing_ok=True)
    result = subprocess.run([binary, "-q", "-l", str(log), "-c", str(script)], env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    if result.returncode != 0:
        # an assertion inside ABC reaches stderr only
        trouble = [line.strip() for line in lines + result.stderr.splitlines()
                   if TROUBLE.search(line) or WARNING.match(line)]
        if not trouble:
            trouble = [line.strip() for line in result.stderr.splitlines() if line.strip()][-3:]
        raise YosysStopped(f"yosys {script.name} stopped with exit code {result.returncode}: "
                           + " / ".join(dict.fromkeys(trouble)) + f" (log {shown(log)})")
    warnings = [line.strip() for line in lines if WARNING.match(line)]
    if warnings:
        raise MapError(f"Yosys warned in {script.name}: " + " / ".join(dict.fromkeys(warnings))
                       + f" (log {shown(log)}).")
    return lines


# CHECK
def check_library(binary: str, liberty: Path, design: Path, top: str, work: Path,
                  netlist: Path | None) -> Outcome:
    outcome = Outcome(liberty)
    try:
        if not liberty.is_file():
            raise MapError(f"Liberty file {liberty} does not exist.")
        outcome.digest = hashlib.sha256(liberty.read_bytes()).hexdigest()
        cells = read_cells(liberty)
        outcome.library_cells = sorted(cells)
        work.mkdir(parents=True, exist_ok=True)

        settings = {"MAP_LIBERTY": str(liberty), "MAP_DESIGN": str(design), "MAP_TOP": top,
                    "MAP_ADDER": "", "MAP_BUFFER": ""}
        adder = find_full_adder(cells)
        if adder is not None:
            outcome.adder = adder[0].name
            (work / "full_adder_map.v").write_text(adder_map(*adder))
            settings["MAP_ADDER"] = str(work / "full_adder_map.v")
        buffer = find_buffer(cells)
        if buffer is not None:
            outcome.buffer = buffer[0].name
            settings["MAP_BUFFER"] = " ".join((buffer[0].name, buffer[1], buffer[2]))

        # mapping
        if netlist is None:
            netlist = work / "mapped.v"
            settings["MAP_NETLIST"] = str(netlist)
            try:
                run_yosys(binary, HERE / "map.tcl", work / "map.log", settings)
            except YosysStopped as error:
                gaps = " ".join(library_gaps(cells))
                raise MapError(f"The design could not be mapped onto the library, {error}. {gaps}".rstrip()) from error
        elif not netlist.is_file():
            raise MapError(f"Netlist {netlist} does not exist.")

        # cells and proof
        settings["MAP_NETLIST"] = str(netlist)
        settings["MAP_STATISTICS"] = str(work / "statistics.json")
        (work / "statistics.json").unlink(missing_ok=True)
        try:
            lines = run_yosys(binary, HERE / "check.tcl", work / "check.log", settings)
        except YosysStopped as error:
            if "model found: FAIL" in str(error):
                raise MapError(f"The netlist is not equivalent to the RTL, {error}.") from error
            raise MapError(f"The netlist failed the check of its cells, {error}.") from error
        outcome.counts, outcome.area = read_statistics(work / "statistics.json", top)
        foreign = sorted(set(outcome.counts) - set(cells))
        if foreign:
            raise MapError(f"The netlist holds cells outside the library: {', '.join(foreign)}.")
        if not outcome.counts:
            raise MapError("The netlist holds no cell.")
        if sum(PROOF_PASSED in line for line in lines) != 1:
            raise MapError(f"The equivalence proof did not report success (log {shown(work / 'check.log')}).")
        outcome.proof = "equivalent to the RTL (SAT, miter over every output)"
    except MapError as error:
        outcome.failure = str(error)
    return outcome


def read_statistics(path: Path, top: str) -> tuple[dict[str, int], float]:
    try:
        data = json.loads(path.read_text())
        module = data["modules"]["\\" + top]
        counts = {name.removeprefix("\\"): int(count) for name, count in module["num_cells_by_type"].items()}
        return counts, float(module["area"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MapError(f"Statistics {path} could not be read: {error!r}.") from error


# REPORT
def shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write_report(path: Path, outcomes: list[Outcome], design: Path, top: str, version: str, command: str):
    passed = all(outcome.passed for outcome in outcomes)
    lines = [
        "Generated by map/run_map.py. Rebuild it with the command under Run rather than editing it.",
        "",
        "# Mapping check",
        "",
        f"We map `{top}` ({shown(design)}) onto each library below with Yosys and ABC. Full adders are "
        "extracted and placed on the library's full adder first when it has one, because ABC never maps "
        "onto a cell with two outputs. An output fed straight from an input gets the library's smallest "
        "buffer. The netlist is read back with the library cells as blackboxes, so that any other cell "
        "fails, and is then proved equivalent to the RTL by SAT on a miter of every output, with the cells "
        "taken from their Liberty functions.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "| --- | --- |",
        f"| Command | `{command}` |",
        f"| Commit | {source_commit(('map', 'tests/cases/map_design.v'))} |",
        f"| Date | {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')} |",
        f"| Yosys | {version} |",
        f"| Result | {'PASS' if passed else 'FAIL'} |",
        "",
        "| Library | sha256 | Result |",
        "| --- | --- | --- |",
    ]
    for outcome in outcomes:
        lines.append(f"| {shown(outcome.liberty)} | {outcome.digest[:12] or '-'} | "
                     f"{'PASS' if outcome.passed else 'FAIL'} |")
    for outcome in outcomes:
        lines += ["", f"## {shown(outcome.liberty)}", ""]
        if outcome.library_cells:
            lines.append(f"The library holds {len(outcome.library_cells)} cells: "
                         + ", ".join(outcome.library_cells) + ".")
            lines.append("")
        if outcome.failure:
            lines += [f"FAIL. {outcome.failure}"]
            continue
        if outcome.adder:
            lines.append(f"Full adders go onto {outcome.adder}.")
        else:
            lines.append("The library has no full adder, so ABC maps the adder.")
        if outcome.buffer:
            lines.append(f"Port buffers are {outcome.buffer}.")
        else:
            lines.append("The library has no buffer, so an output fed straight from an input stays a wire.")
        lines.append("")
        lines += ["| Cell | Instances |", "| --- | --- |"]
        for name, count in sorted(outcome.counts.items()):
            lines.append(f"| {name} | {count} |")
        lines.append(f"| Total | {sum(outcome.counts.values())} |")
        lines.append("")
        unused = [name for name in outcome.library_cells if name not in outcome.counts]
        if unused:
            lines.append("Not used: " + ", ".join(unused) + ".")
            lines.append("")
        lines.append(f"The cells' area adds up to {outcome.area:.4g}. The netlist is {outcome.proof}.")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# COMMAND
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="run_map.py",
                                     description="Map a small design onto each Liberty file with Yosys and "
                                                 "prove it equivalent to the RTL.")
    parser.add_argument("liberty", nargs="+", type=Path, help="merged Liberty file")
    parser.add_argument("--design", type=Path, default=DESIGN, help="Verilog of the design")
    parser.add_argument("--top", default=TOP, help="top module")
    parser.add_argument("--report", type=Path, default=REPORT,
                        help="markdown report; each library's netlist and logs go beside it")
    parser.add_argument("--netlist", type=Path,
                        help="check this mapped netlist instead of mapping, with a single library")
    arguments = parser.parse_args(argv)
    if arguments.netlist is not None and len(arguments.liberty) != 1:
        parser.error("--netlist takes a single library")
    stems = [path.stem for path in arguments.liberty]
    repeated = sorted({stem for stem in stems if stems.count(stem) > 1})
    if repeated:
        parser.error(f"libraries with the same name would share a work folder: {', '.join(repeated)}")

    command = shlex.join(["map/run_map.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        binary = yosys_binary()
        version = yosys_version(binary)
        if not arguments.design.is_file():
            raise MapError(f"design {arguments.design} does not exist")
    except MapError as error:
        print(f"map: {error}", file=sys.stderr)
        return 1

    outcomes = []
    for liberty in arguments.liberty:
        work = arguments.report.parent / liberty.stem
        outcome = check_library(binary, liberty, arguments.design, arguments.top, work, arguments.netlist)
        outcomes.append(outcome)
        if outcome.passed:
            used = ", ".join(f"{name} {count}" for name, count in sorted(outcome.counts.items()))
            print(f"map: PASS {liberty}: {used}")
        else:
            print(f"map: FAIL {liberty}: {outcome.failure}", file=sys.stderr)
    write_report(arguments.report, outcomes, arguments.design, arguments.top, version, command)
    print(f"map: report {shown(arguments.report)}")
    return 0 if all(outcome.passed for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
