"""Writes tests/cases/ci_sample_cost.json: what the step rule costs each statistical command on the CI sample, as
the ratio of the processor time of its points at their rule steps to that at 5 ps, for the CI budget test."""
import argparse
import sys
from pathlib import Path

from apex_spread import kit as kitmodule, statistical
from apex_spread.nominal import ngspice_version
from apex_spread.plan import check_rules, plan_from_nominal
from apex_spread.runner import Runner
from apex_spread.store import Shape, read_sealed, refusal, source_commit, write_sealed

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
FIXTURE = ROOT / "tests" / "cases" / "ci_sample_cost.json"
FORMAT = "apex-spread CI sample cost 1"
CORNER = "tt"
FLAVOUR = "magic"
STEP = 0.5      # sens's own step, so that these decks are those of make check-sigma


class StudyError(Exception):
    pass


def point_key(plan, point) -> tuple:
    key = plan.keys[point.name]
    return key.kind, key.group, key.edge, point.slew, point.load


def measured_seconds(build: Path, jobs: int) -> dict:
    """Per cell, the mean processor seconds of every sens point, by point key, at the rule's steps and at 5 ps,
    over the ±0.5 sigma decks of every parameter."""
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    sample = statistical.read_sample(SAMPLE, "sens")
    include, work = statistical.prepare(sample.cells(), CORNER, FLAVOUR, kit, subset, build)
    ngspice = ngspice_version()
    rendered = {}
    for item in work:
        check_rules(item.setup.cell, item.nominal, ngspice)
        select = sample.select(item.setup.cell)
        zero = {parameter.name: 0.0 for parameter in item.parameters}
        for rule in (True, False):
            plan, _ = plan_from_nominal(item.setup, item.nominal, select, statistical=rule)
            rendered[(item.setup.cell, rule)] = (plan, [
                statistical.parameter_deck(item, plan, "sens", include, ngspice, CORNER,
                                           {**zero, parameter.name: sign * STEP},
                                           f"sens {parameter.name} {sign * STEP:+g}")
                for parameter in item.parameters if parameter.sigma for sign in (1, -1)])
    outcome = Runner(build, jobs).run([deck for _, decks in rendered.values() for deck in decks], "sample cost")
    if outcome.failures:
        raise StudyError(outcome.report())
    seconds = {}
    for (cell, rule), (plan, decks) in rendered.items():
        by_point = seconds.setdefault(cell, {})
        for point in plan.points:
            times = [outcome.results[deck.sha256]["cpu_seconds"][point.name] for deck in decks]
            by_point.setdefault(point_key(plan, point), {})["rule" if rule else "5 ps"] = sum(times) / len(times)
    return seconds


def ratios(build: Path, jobs: int) -> dict:
    """Per command and cell, the processor time of its points at the rule's steps over that at 5 ps."""
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    seconds = measured_seconds(build, jobs)
    found = {}
    for command in statistical.COMMANDS:
        sample = statistical.read_sample(SAMPLE, command)
        tables, unseen = statistical.MEASURES[command]
        _, work = statistical.prepare(sample.cells(), CORNER, FLAVOUR, kit, subset, build)
        for item in work:
            plan, _ = statistical.point_plan(item, sample, tables=tables, unseen=unseen)
            costs = [seconds[item.setup.cell][point_key(plan, point)] for point in plan.points]
            found.setdefault(command, {})[item.setup.cell] = {
                "points": len(costs), "ratio": sum(cost["rule"] for cost in costs) / sum(cost["5 ps"] for cost in costs)}
    return found


def read_fixture(path: Path = FIXTURE) -> dict:
    """The ratio and point count by command and cell; a missing, garbled or unsealed file, or a ratio below 1,
    stops the caller."""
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
            if shape.get(entry, "ratio", float, where) < 1 or shape.get(entry, "points", int, where) < 1:
                raise refuse(f"holds a ratio below 1 or no point at {where.rstrip('.')}")
    return commands


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=FIXTURE)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    build = arguments.build.resolve()
    shown = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    payload = {"commands": ratios(arguments.build, arguments.jobs),
               "generated_by": f"study/sample_cost.py on the nominal results of {shown} at commit {source_commit()}"}
    write_sealed(arguments.out, FORMAT, payload)
    for command, cells in payload["commands"].items():
        for cell, entry in cells.items():
            print(f"{command} {cell}: {entry['points']} points, {entry['ratio']:.3f} times the 5 ps processor time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
