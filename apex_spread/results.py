import json
import os
from pathlib import Path

from . import __version__

FORMAT = "apex-spread results 1"


class ResultsError(Exception):
    pass


def read_cells(path: Path, known: set[str]) -> list[str]:
    if not path.is_file():
        raise ResultsError(f"cell list {path} is missing")
    cells = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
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
    data = dict(data, format=FORMAT, package=__version__)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".tmp{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    os.replace(temporary, path)


def read_results(path: Path, kind: str, provenance: dict[str, str]) -> dict:
    """Reads one results file and checks that it was made from the given inputs."""
    if not path.is_file():
        raise ResultsError(f"results file {path} is missing; run apex-spread {kind} first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"results file {path} is garbled ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("kind") != kind:
        raise ResultsError(f"results file {path} is not a {kind} results file of this format")
    recorded = data.get("provenance", {}).get("inputs", {})
    stale = [name for name, digest in provenance.items() if recorded.get(name) != digest]
    if stale:
        raise ResultsError(f"results file {path} is stale: {', '.join(sorted(stale))} changed since it "
                           f"was written; rerun apex-spread {kind}")
    return data
