from pathlib import Path

from . import __version__
from .decks import START
from .store import Shape, read_sealed, read_text_file, refusal, write_sealed

FORMAT = "apex-spread results 3"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# beside the Liberty tables: the state nominal chose and the time of its far crossing, for decks rendered later
CHOICES = ("state_rise", "state_fall", "end_rise", "end_fall")


class ResultsError(Exception):
    pass


def read_cells(path: Path, known: set[str]) -> list[str]:
    text = read_text_file(path, "cell list", ResultsError)
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if len(name.split()) != 1:
            raise ResultsError(f"{path}:{number}: one cell a line, got {name!r}")
        if name not in known:
            raise ResultsError(f"{path}:{number}: {name} is not a cell of the kit's library")
        if name in cells:
            raise ResultsError(f"{path}:{number}: {name} is listed twice")
        cells.append(name)
    if not cells:
        raise ResultsError(f"cell list {path} names no cell")
    return cells


def results_path(build: Path, corner: str, kind: str, cell: str) -> Path:
    return build / "results" / corner / kind / f"{cell}.json"


def write_results(path: Path, data: dict):
    write_sealed(path, FORMAT, dict(data, package=__version__))


def read_results(path: Path, kind: str, provenance: dict[str, str]) -> dict:
    """Reads one results file, checks its seal and its shape, and that it was made from the given inputs."""
    refuse = refusal("results file", path, f"rerun apex-spread {kind} to rebuild it", ResultsError)
    data = read_sealed(path, FORMAT, refuse)
    shape = Shape(refuse)
    if shape.get(data, "kind", str, "") != kind:
        raise refuse(f"holds {data['kind']} results, not {kind}")
    recorded = shape.get(shape.get(data, "provenance", dict, ""), "inputs", dict, "provenance.")
    stale = [name for name, digest in provenance.items() if recorded.get(name) != digest]
    if stale:
        raise ResultsError(f"results file {path} is stale: {', '.join(sorted(stale))} changed since it "
                           f"was written; rerun apex-spread {kind}")
    if kind == "nominal":
        check_nominal(data, shape)
    return data


def check_nominal(data: dict, shape: Shape):
    shape.get(data, "cell", str, "")
    if shape.get(data, "area", float, "") <= 0:
        raise shape.refuse(f"holds area {data['area']!r}, which must be positive")
    pins = shape.get(data, "pins", dict, "")
    for pin, entry in pins.items():
        where = f"pins.{pin}."
        direction = shape.get(entry, "direction", str, where)
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                if shape.get(entry, key, float, where) <= 0:
                    raise shape.refuse(f"holds {entry[key]!r} at {where}{key}, which must be positive")
        elif direction == "output":
            shape.get(entry, "function", str, where)
        else:
            raise shape.refuse(f"holds direction {direction!r} at {where}direction")

    groups = shape.get(data, "groups", list, "")
    if not groups:
        raise shape.refuse("holds no timing groups")
    for index, group in enumerate(groups):
        where = f"groups[{index}]."
        shape.check(group, dict, where.rstrip("."))
        for key in ("output", "related_pin", "timing_sense", "timing_type"):
            shape.get(group, key, str, where)
        if group["output"] not in pins:
            raise shape.refuse(f"names output {group['output']!r} at {where}output, which is not a pin")
        axis_1 = shape.row(shape.get(group, "index_1", list, where), f"{where}index_1")
        axis_2 = shape.row(shape.get(group, "index_2", list, where), f"{where}index_2")
        for name, axis in (("index_1", axis_1), ("index_2", axis_2)):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise shape.refuse(f"holds {where}{name}, which is not a rising axis of two or more values")
        for table in TABLES + CHOICES:
            rows = shape.get(group, table, list, where)
            if len(rows) != len(axis_1):
                raise shape.refuse(f"holds {len(rows)} rows at {where}{table}, where {len(axis_1)} belong")
            for row_index, row in enumerate(rows):
                shape.row(row, f"{where}{table}[{row_index}]", len(axis_2))
        for edge in ("rise", "fall"):
            for i, slew in enumerate(axis_1):
                for j in range(len(axis_2)):
                    check_end(shape, group[f"end_{edge}"][i][j], slew, group[f"cell_{edge}"][i][j],
                              f"{where}end_{edge}[{i}][{j}]")
        count = len(shape.get(group, "states", list, where))
        chosen = [state for edge in ("rise", "fall") for row in group[f"state_{edge}"] for state in row]
        for index_point, point in enumerate(shape.get(group, "unseen", list, where)):
            for edge in ("rise", "fall"):
                entry = shape.get(point, edge, dict, f"{where}unseen[{index_point}].")
                for key in ("delay", "transition", "end"):
                    shape.get(entry, key, float, f"{where}unseen[{index_point}].{edge}.")
                chosen.append(shape.get(entry, "state", int, f"{where}unseen[{index_point}].{edge}."))
                check_end(shape, entry["end"], shape.get(point, "slew", float, f"{where}unseen[{index_point}]."),
                          entry["delay"], f"{where}unseen[{index_point}].{edge}.end")
        if any(not isinstance(state, int) or isinstance(state, bool) or not 0 <= state < count for state in chosen):
            raise shape.refuse(f"names a side state at {where} that is not one of its {count} states")
        if "state_tables" in group:
            check_state_tables(shape, group, count, len(axis_1), len(axis_2), where)


def check_state_tables(shape: Shape, group: dict, count: int, rows: int, columns: int, where: str):
    """Each state's own tables fit the axes, and the default tables hold the chosen state's delay."""
    per_state = shape.get(group, "state_tables", list, where)
    if len(per_state) != count:
        raise shape.refuse(f"holds {len(per_state)} entries at {where}state_tables, where {count} states belong")
    for state, entry in enumerate(per_state):
        place = f"{where}state_tables[{state}]."
        shape.check(entry, dict, place.rstrip("."))
        for table in TABLES:
            values = shape.get(entry, table, list, place)
            if len(values) != rows:
                raise shape.refuse(f"holds {len(values)} rows at {place}{table}, where {rows} belong")
            for row_index, row in enumerate(values):
                if any(value <= 0 for value in shape.row(row, f"{place}{table}[{row_index}]", columns)):
                    raise shape.refuse(f"holds a value at {place}{table}[{row_index}] that is not positive")
    for edge in ("rise", "fall"):
        for i in range(rows):
            for j in range(columns):
                state = group[f"state_{edge}"][i][j]
                if per_state[state][f"cell_{edge}"][i][j] != group[f"cell_{edge}"][i][j]:
                    raise shape.refuse(f"holds cell_{edge}[{i}][{j}], which is not the delay of state {state} "
                                       f"in {where}state_tables")


def check_end(shape: Shape, end: float, slew: float, delay: float, where: str):
    """The output passes its far threshold after its midpoint, which comes delay after the input's."""
    midpoint = START + slew / 1.2 + delay
    if not end > midpoint:
        raise shape.refuse(f"holds a far crossing of {end!r} s at {where}, before the output's midpoint at "
                           f"{midpoint:.6g} s")
