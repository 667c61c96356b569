"""Writes tests/cases/ci_sample_cost.json: the processor time that each statistical command spent on each cell of
the CI sample, read from the results of build/sample and the deck cache, for the CI budget test."""
import argparse
import json
import sys
from pathlib import Path

from apex_spread import kit as kitmodule, statistical
from apex_spread.results import read_results, results_path
from apex_spread.store import Shape, read_sealed, refusal, source_commit, write_sealed

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
FIXTURE = ROOT / "tests" / "cases" / "ci_sample_cost.json"
FORMAT = "apex-spread CI sample cost 2"
CORNER = "tt"
FLAVOUR = "magic"


class StudyError(Exception):
    pass


def deck_seconds(build: Path, sha256: str) -> float:
    """Processor seconds of one cached deck: its points and the worker's start and circuit load."""
    path = build / "cache" / f"{sha256}.json"
    try:
        result = json.loads(path.read_text())["payload"]
    except (OSError, ValueError, KeyError):
        raise StudyError(f"cache entry {path} is missing or unreadable; run the CI sample first") from None
    try:
        return float(sum(result["cpu_seconds"].values()) + result["load_seconds"])
    except (KeyError, TypeError, AttributeError):
        raise StudyError(f"cache entry {path} gives no processor time") from None


def measured(build: Path) -> dict:
    """Per command and cell: its points, its decks and their processor seconds in the CI sample's results."""
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    found = {}
    for command in statistical.COMMANDS:
        sample = statistical.read_sample(SAMPLE, command)
        tables, unseen = statistical.MEASURES[command]
        _, work = statistical.prepare(sample.cells(), CORNER, FLAVOUR, kit, subset, build)
        for item in work:
            plan, _ = statistical.point_plan(item, sample, tables=tables, unseen=unseen)
            path = results_path(build / statistical.SAMPLE_ROOT, CORNER, command, item.setup.cell)
            data = read_results(path, command, item.nominal["provenance"]["inputs"])
            if data["provenance"]["nominal"]["sha256"] != item.nominal_sha256:
                raise StudyError(f"{path} was made from another nominal result; rerun the CI sample")
            decks = data["provenance"]["decks"]
            found.setdefault(command, {})[item.setup.cell] = {
                "points": len(plan.points), "decks": len(decks),
                "seconds": sum(deck_seconds(build, sha256) for sha256 in decks)}
    return found


def read_fixture(path: Path = FIXTURE) -> dict:
    """Points, decks and processor seconds by command and cell; a missing, garbled or unsealed file stops the
    caller."""
    refuse = refusal("CI sample cost", path, "rerun .venv/bin/python study/sample_cost.py", StudyError)
    payload = read_sealed(path, FORMAT, refuse)
    shape = Shape(refuse)
    commands = shape.get(payload, "commands", dict, "")
    if sorted(commands) != sorted(statistical.COMMANDS):
        raise refuse(f"holds the commands {', '.join(sorted(commands))}, not {', '.join(sorted(statistical.COMMANDS))}")
    for command, cells in commands.items():
        shape.check(cells, dict, f"commands.{command}")
        for cell, entry in cells.items():
            where = f"commands.{command}.{cell}."
            counts = [shape.get(entry, name, int, where) for name in ("points", "decks")]
            if min(counts) < 1 or not shape.get(entry, "seconds", float, where) > 0:
                raise refuse(f"holds no point, deck or processor time at {where.rstrip('.')}")
    return commands


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=FIXTURE)
    arguments = parser.parse_args(argv)
    build = arguments.build.resolve()
    shown = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    payload = {"commands": measured(arguments.build),
               "generated_by": f"study/sample_cost.py on the CI sample results of {shown} at commit {source_commit()}"}
    write_sealed(arguments.out, FORMAT, payload)
    for command, cells in payload["commands"].items():
        for cell, entry in cells.items():
            print(f"{command} {cell}: {entry['points']} points, {entry['decks']} decks, {entry['seconds']:.0f} s of "
                  f"processor time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
