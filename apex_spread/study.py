import datetime
import hashlib
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import check_linear, models, nominal, statistical
from .nominal import ngspice_version
from .kit import Kit
from .store import Shape, read_sealed, read_text_file, refusal, source_commit, write_sealed, write_text

COMMANDS = ("nominal", "sens", "reference", "mc", "check-linear")
SAMPLES = 200
# Processor seconds of a transient and of a deck's start and circuit load, on this project's machine: nominal
# from the decks of the eight-cell nominal results at 97664a9 (13,794 transients, 317 s), the statistical
# commands from the decks of the CI sample's results at the same commit (sens 220 decks of 7,384 transients,
# the reference 804 of 2,814, mc 804 of 27,738, check-linear 1,578 of 7,740, its quadrature round included).
# The CI sample mixes light and heavy loads, so the statistical step rule's share of the cost is an estimate.
TRANSIENT_SECONDS = {"nominal": 0.0228, "sens": 0.0504, "reference": 0.0426, "mc": 0.0464, "check-linear": 0.0952}
DECK_SECONDS = 0.20


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Count:
    cell: str
    command: str
    decks: int
    transients: int

    @property
    def seconds(self) -> float:
        return self.transients * TRANSIENT_SECONDS[self.command] + self.decks * DECK_SECONDS


def nominal_counts(cells: list[str], kit: Kit, subset: dict, flavour: str) -> list[Count]:
    """Both rounds of nominal, the second at its bound; the netlists go to a scratch folder."""
    counts = []
    with tempfile.TemporaryDirectory(prefix="apex-study-") as scratch:
        for cell in cells:
            setup = nominal.setup_cell(cell, subset, kit, flavour, Path(scratch))
            first = len(nominal.first_round(setup).points)
            counts.append(Count(cell, "nominal", 2, first + nominal.second_round_bound(setup)))
    return counts


def statistical_counts(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path,
                       samples: int = SAMPLES) -> list[Count]:
    """Every table and unseen point of the nominal results of each cell, as each statistical command plans
    them; check-linear's first round, with the three floor parameters. Its quadrature round is not counted."""
    _, work = statistical.prepare(cells, corner, flavour, kit, subset, build)
    counts = []
    for item in work:
        cell = item.setup.cell
        for command in statistical.COMMANDS:
            tables, unseen = statistical.MEASURES[command]
            plan, _ = statistical.point_plan(item, None, tables=tables, unseen=unseen)
            decks = check_linear.planned_decks(item) if command == "check-linear" else \
                statistical.deck_count(command, item, samples)
            counts.append(Count(cell, command, decks, decks * len(plan.points)))
    return counts


def table(counts: list[Count]) -> list[str]:
    lines = ["| Cell | Command | Decks | Transients | Core-hours |", "| --- | --- | ---: | ---: | ---: |"]
    for count in counts:
        lines.append(f"| {count.cell} | {count.command} | {count.decks:,} | {count.transients:,} | "
                     f"{count.seconds / 3600:.2f} |")
    for command in COMMANDS:
        chosen = [count for count in counts if count.command == command]
        if chosen:
            lines.append(f"| all | {command} | {sum(count.decks for count in chosen):,} | "
                         f"{sum(count.transients for count in chosen):,} | "
                         f"{sum(count.seconds for count in chosen) / 3600:.2f} |")
    lines.append(f"| all | all | {sum(count.decks for count in counts):,} | "
                 f"{sum(count.transients for count in counts):,} | {core_hours(counts):.2f} |")
    return lines


def core_hours(counts: list[Count]) -> float:
    return sum(count.seconds for count in counts) / 3600


def dry_run(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, out=None) -> int:
    """The study's decks and transients per cell and command, and its processor time at the measured costs.
    The statistical commands plan from the nominal results, which must exist."""
    out = out or sys.stdout
    models.generate(kit, corner, build.resolve() / "models", write=False)
    counts = nominal_counts(cells, kit, subset, flavour)
    counts += statistical_counts(cells, corner, flavour, kit, subset, build)
    counts.sort(key=lambda count: (cells.index(count.cell), COMMANDS.index(count.command)))
    out.write("\n".join(table(counts)) + "\n")
    out.write(f"study: {core_hours(counts):.1f} core-hours at the measured costs, {core_hours(counts) / 2:.1f} h on "
              f"2 cores\n")
    return 0


# PROGRESS
def progress(counts: list[Count], command: str) -> str:
    """Transients of the commands before this one, counted as done, and of it and those after, as left."""
    if command not in COMMANDS:
        raise StudyError(f"no study command {command!r} (known: {', '.join(COMMANDS)})")
    done = sum(count.transients for count in counts if COMMANDS.index(count.command) < COMMANDS.index(command))
    left = sum(count.transients for count in counts) - done
    hours = sum(count.seconds for count in counts if COMMANDS.index(count.command) >= COMMANDS.index(command))
    return (f"study: {command} next; {done:,} transients done and {left:,} left, {hours / 3600:.1f} core-hours at "
            f"the measured costs")


# PROVENANCE
ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
LIBRARIES = ROOT / "liberty" / "tt" / "study"
REPORTS = ROOT / "reports" / "study"
MANIFEST = REPORTS / "manifest.json"
MANIFEST_FORMAT = "apex-spread study manifest 1"
# what a study value depends on besides the kit's own files, by name
MADE_FROM = {
    "renderer": ("apex_spread/decks.py", "apex_spread/plan.py", "apex_spread/nominal.py", "apex_spread/worker.py",
                 "apex_spread/netlists.py", "apex_spread/arcs.py", "apex_spread/tables.py"),
    "deck templates": ("decks/cell.sp", "decks/point.sp"),
    "step rule": ("apex_spread/decks.py",),
    "statistics": ("apex_spread/statistics.py", "apex_spread/process_terms.py", "apex_spread/models.py",
                   "apex_spread/statistical.py"),
    "linearity": ("apex_spread/check_linear.py", "apex_spread/linearity.py"),
    "writer": ("apex_spread/liberty.py",),
}


def made_from(include, ngspice: str) -> dict[str, str]:
    """The digest of each part that made a study's values, the model include's and the ngspice version."""
    found = {}
    for name, files in MADE_FROM.items():
        digest = hashlib.sha256()
        for file in files:
            digest.update(file.encode() + b"\0" + (ROOT / file).read_bytes())
        found[name] = digest.hexdigest()
    found["model include"] = include.sha256
    found["ngspice"] = ngspice
    return found


def read_manifest(path: Path = MANIFEST) -> dict:
    refuse = refusal("study manifest", path, "rerun make study", StudyError)
    payload = read_sealed(path, MANIFEST_FORMAT, refuse)
    shape = Shape(refuse)
    for name in ("date", "commit", "command"):
        shape.get(payload, name, str, "")
    digests = shape.get(payload, "made_from", dict, "")
    parts = sorted([*MADE_FROM, "model include", "ngspice"])
    if sorted(digests) != parts:
        raise refuse(f"records {', '.join(sorted(digests))}, not {', '.join(parts)}")
    cells = shape.get(payload, "cells", list, "")
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise refuse("names no cell")
    return payload


def stale_parts(manifest: dict, current: dict[str, str]) -> list[str]:
    return [name for name in sorted(current) if manifest["made_from"].get(name) != current[name]]


def committed_state(include, ngspice: str, libraries: Path = LIBRARIES, manifest: Path = MANIFEST) -> str:
    """What the tree holds of the study: none, current, or stale with the parts that changed since its run. A
    library of a cell or method that the manifest does not name, or a method without every named cell, fails."""
    found = sorted(libraries.glob("*/*.lib")) if libraries.is_dir() else []
    if not found:
        return "no study library is committed"
    recorded = read_manifest(manifest)
    expected = {(method, f"{cell}.lib") for method in ("mc", "sens") for cell in recorded["cells"]}
    present = {(path.parent.name, path.name) for path in found}
    if present != expected:
        odd = sorted(present ^ expected)[0]
        raise StudyError(f"{libraries} holds {'/'.join(odd)} against the manifest's cells, or lacks it")
    stale = stale_parts(recorded, made_from(include, ngspice))
    if stale:
        return f"the committed study libraries are stale: {', '.join(stale)} changed since the study ran"
    return f"{len(found)} study libraries are committed and current"


def write_manifest(cells: list[str], command: str, include, ngspice: str, path: Path = MANIFEST):
    write_sealed(path, MANIFEST_FORMAT, {
        "date": datetime.date.today().isoformat(), "commit": source_commit(), "command": command,
        "cells": cells, "made_from": made_from(include, ngspice)})


def run_line(command: str) -> str:
    return f"Study run of {datetime.date.today().isoformat()} at commit {source_commit()}: {command}."


def stamp_libraries(source: Path, method: str, cells: list[str], command: str, destination: Path = LIBRARIES):
    """The one-cell samples of a study library, copied into the tree with the run on their first line."""
    line = f"/* {run_line(command)} reports/study/manifest.json records what made it. */\n"
    for cell in cells:
        text = (source / f"{cell}.lib").read_text()
        write_text(destination / method / f"{cell}.lib", line + text)


STAMPED_REPORTS = ("dry_run.md", "check_sigma.md")


def stamp_reports(command: str, folder: Path = REPORTS):
    """The study's own short reports, with the run on their first line; compare's report names its run itself."""
    for name in STAMPED_REPORTS:
        path = folder / name
        if not path.is_file():
            raise StudyError(f"the study report {path} is missing; run make study first")
        write_text(path, f"{run_line(command)}\n\n{path.read_text()}")


# VALUES
def sigma_tables(text: str) -> dict[tuple, dict[tuple[float, float], float]]:
    """Every ocv_sigma value of a Liberty file by (cell, pin, related pin, sense, table) and (slew, load), as
    printed."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:  # the parser raises its own lark errors
        raise StudyError(f"a Liberty file could not be parsed: {error}") from error

    def plain(value) -> str:
        return str(value).strip('"')

    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing["when"] is not None:
                    continue
                for group in timing.groups:
                    if not group.group_name.startswith("ocv_sigma_"):
                        continue
                    key = (plain(cell.args[0]), plain(pin.args[0]), plain(timing["related_pin"]),
                           plain(timing["timing_sense"]), group.group_name)
                    axis_1, axis_2 = group.get_array("index_1")[0], group.get_array("index_2")[0]
                    values = group.get_array("values")
                    found[key] = {(float(x), float(y)): float(values[i][j])
                                  for i, x in enumerate(axis_1) for j, y in enumerate(axis_2)}
    return found


def shared_points(study_text: str, sample_text: str) -> int:
    study, sample = sigma_tables(study_text), sigma_tables(sample_text)
    return sum(1 for key, values in sample.items() for point in values if point in study.get(key, {}))


def shared_differences(study_text: str, sample_text: str) -> list[str]:
    """Points that a study library and a CI sample library share where their sigma differs as printed. Each
    value depends only on its deck, so the two must agree wherever both hold one."""
    study, sample = sigma_tables(study_text), sigma_tables(sample_text)
    differences = []
    for key, values in sample.items():
        for point, value in values.items():
            if key in study and point in study[key] and study[key][point] != value:
                differences.append(f"{' '.join(key)} at {point[0]:g} ns and {point[1]:g} pF: study "
                                   f"{study[key][point]:g}, CI sample {value:g}")
    return differences


def record(cells: list[str], corner: str, kit: Kit, build: Path, command: str, out=None) -> int:
    """The study's libraries and manifest in the tree, once its run has written them under build."""
    out = out or sys.stdout
    include = models.generate(kit, corner, build.resolve() / "models", write=False)
    ngspice = ngspice_version()
    for method in ("mc", "sens"):
        source = build / "lib" / corner / method / "samples"
        missing = [cell for cell in cells if not (source / f"{cell}.lib").is_file()]
        if missing:
            raise StudyError(f"the {method} library of {', '.join(missing)} is missing under {source}; run make "
                             f"study first")
        stamp_libraries(source, method, cells, command)
    stamp_reports(command)
    write_manifest(cells, command, include, ngspice)
    out.write(f"study: {2 * len(cells)} libraries in {LIBRARIES}, manifest {MANIFEST}\n")
    return 0


STALE_ROW = "study:miss:stale-study-libraries"


def check(corner: str, kit: Kit, build: Path, libraries: Path = LIBRARIES, manifest: Path = MANIFEST,
          pending: Path = PENDING, out=None) -> int:
    """0 when no study library is committed, or when every one holds the CI sample's values where both hold one
    and is current or stands on the pending list as stale until the study reruns; 1 otherwise."""
    out = out or sys.stdout
    include = models.generate(kit, corner, build.resolve() / "models", write=False)
    state = committed_state(include, ngspice_version(), libraries, manifest)
    out.write(f"study: {state}\n")
    if state == "no study library is committed":
        return 0
    listed = any(line.split(None, 1)[0] == STALE_ROW
                 for line in read_text_file(pending, "pending list", StudyError).splitlines() if line.strip())
    stale = state.startswith("the committed study libraries are stale")
    failed = stale != listed
    if listed and not stale:
        out.write(f"study: {STALE_ROW} stands on the pending list, but the study is current; remove the row\n")
    compared = 0
    for path in sorted(libraries.glob("*/*.lib")):
        sample = build / statistical.SAMPLE_ROOT / "lib" / corner / path.parent.name / "samples" / path.name
        if not sample.is_file():
            raise StudyError(f"the CI sample library {sample} is missing; run the CI sample's libraries first")
        sample_text = sample.read_text()
        if not sigma_tables(sample_text):
            continue
        shared = shared_points(path.read_text(), sample_text)
        if not shared:
            raise StudyError(f"{path} shares no sigma point with the CI sample library {sample}")
        compared += shared
        differences = shared_differences(path.read_text(), sample_text)
        for difference in differences:
            out.write(f"study: {path.parent.name} {difference}\n")
        failed = failed or bool(differences)
    out.write(f"study: {compared} sigma values compared with the CI sample; a cell whose sample library holds no "
              f"sigma is held by the digests alone\n")
    return 1 if failed else 0
