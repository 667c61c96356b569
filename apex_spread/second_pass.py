"""nominal's second pass: every table and unseen point of the nominal results rendered as the statistical decks
render them (plan.plan_from_nominal), run at the nominal parameters, and each value compared with the first pass,
which ran to the full window."""
import sys
from pathlib import Path

from .kit import Kit
from .nominal import NominalError, Plan, cell_deck, ngspice_version
from .plan import QUANTITIES, check_rules, load_cells, plan_from_nominal
from .results import results_path, write_results
from .runner import Runner

LIMIT = 0.01e-12      # every value of the second pass stays this close to the first pass, s


def differences(plan: Plan, expected: dict[str, dict[str, float]], values: dict[str, float]) -> list[dict]:
    """One row per point: the second pass's values less the first pass's, by quantity."""
    rows = []
    for point in plan.points:
        key = plan.keys[point.name]
        names = {"delay": f"{point.name}_delay", "transition": f"{point.name}_slew", "end": f"{point.name}_end"}
        missing = [name for name in names.values() if name not in values]
        if missing:
            raise NominalError(f"{plan.setup.cell}: the second pass has no value {missing[0]}")
        measured = {quantity: values[name] for quantity, name in names.items()}
        rows.append({"point": point.name, "kind": key.kind, "group": key.group, "state": key.state,
                     "edge": key.edge, "slew": point.slew, "load": point.load, "stop": point.window,
                     **{quantity: measured[quantity] - expected[point.name][quantity] for quantity in QUANTITIES}})
    return rows


def worst(rows: list[dict], quantity: str) -> dict | None:
    """The row of largest absolute difference in quantity; the first such row where several tie."""
    best = None
    for row in rows:
        if best is None or abs(row[quantity]) > abs(best[quantity]):
            best = row
    return best


def misses(rows: list[dict], limit: float = LIMIT) -> list[dict]:
    return [row for row in rows if any(abs(row[quantity]) > limit for quantity in QUANTITIES)]


def run(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
        dry_run: bool, out=None) -> int:
    out = out or sys.stdout
    include, loaded = load_cells(cells, corner, flavour, kit, subset, build)
    work = [(setup, result, *plan_from_nominal(setup, result)) for setup, result in loaded]
    if dry_run:
        for setup, _, plan, _ in work:
            out.write(f"{setup.cell}: 1 deck of {len(plan.points)} transients\n")
        return 0

    ngspice = ngspice_version()
    for setup, result, _, _ in work:
        check_rules(setup.cell, result, ngspice)
    rendered = [cell_deck(setup, plan, "nominal second pass", include, ngspice, corner)
               for setup, _, plan, _ in work]
    outcome = Runner(build, jobs).run(rendered, "nominal second pass")
    out.write(outcome.summary() + "\n")
    status = 0
    for (setup, result, plan, expected), deck in zip(work, rendered):
        data = outcome.results.get(deck.sha256)
        if data is None:
            status = 1
            continue
        rows = differences(plan, expected, data["values"])
        missed = misses(rows)
        summary = {quantity: worst(rows, quantity) for quantity in QUANTITIES}
        identical = sum(all(row[quantity] == 0.0 for quantity in QUANTITIES) for row in rows)
        path = results_path(build, corner, "second-pass", setup.cell)
        write_results(path, {
            "kind": "second-pass", "cell": setup.cell, "corner": corner, "limit": LIMIT, "rows": rows,
            "worst": summary, "misses": len(missed), "identical": identical, "doublings": data["doublings"],
            "time_points": sum(data["time_points"].values()),
            "provenance": {"inputs": result["provenance"]["inputs"], "nominal_decks": result["provenance"]["decks"],
                           "decks": [deck.sha256], "ngspice": ngspice}})
        text = ", ".join(f"{quantity} {abs(summary[quantity][quantity]) * 1e12:.4f} ps"
                         for quantity in QUANTITIES)
        out.write(f"{setup.cell}: {len(rows)} points, {identical} equal to the first pass in every value, "
                  f"largest difference {text}; {len(missed)} past {LIMIT * 1e12:g} ps, "
                  f"{len(data['doublings'])} doubled windows; {path}\n")
        for row in missed:
            out.write(f"  miss: {row['point']} group {row['group']} {row['edge']} slew {row['slew'] * 1e12:.4g} ps "
                      f"load {row['load'] * 1e15:.4g} fF: "
                      + ", ".join(f"{quantity} {row[quantity] * 1e12:+.4f} ps" for quantity in QUANTITIES) + "\n")
        if missed:
            status = 1
    if outcome.failures:
        sys.stderr.write(outcome.report() + "\n")
        status = 1
    return status
