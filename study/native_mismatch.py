import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from apex_spread import decks, kit as kitmodule, models, statistics
from apex_spread.kit import KitError, sha256_file
from apex_spread.ngspice import Ngspice
from apex_spread.nominal import EDGES, TEMPERATURE, VDD, NominalError, ngspice_version, read_nominal, setup_cell
from apex_spread.results import ResultsError
from apex_spread.runner import Deck, Runner
from apex_spread.plan import check_rules, plan_from_nominal
from apex_spread.store import Shape, StoreError, read_sealed, refusal, write_sealed
from apex_spread.worker import split_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__a2111oi_1"
PIN = "A1"
CORNER = "tt"
FLAVOUR = "magic"
SEED = 7
JOBS = 3
FIXTURE = ROOT / "tests" / "cases" / "native_mismatch.json"
FORMAT = "apex-spread native mismatch 1"
QUANTITIES = {"delay": "_delay", "transition": "_slew"}
SECTION = "tt"
MISMATCH_SECTION = "tt_mm"
FULL_SWITCH_FILE = "sky130_tt_full_switch.spice"
WORKER_FILES = ("__init__.py", "worker.py", "ngspice.py", "store.py")

SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")   # as the worker sets them

RUNS = {                # samples
    "project_mismatch": 200,
    "native_mismatch": 200,
    "project_native_draws": 200,
    "project_full": 100,
    "native_full": 100,
}
NATIVE_SEEDS = {        # .option seed, one a deck
    "native_mismatch": range(1, 201),
    "project_native_draws": range(1, 201),
    "native_full": range(2001, 2101),
}


class StudyError(Exception):
    pass


# STATISTICS
def sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no spread")
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def sigma_error(spread: float, count: int) -> float:
    """Standard error of a sample standard deviation of a normal population."""
    return spread / math.sqrt(2 * (count - 1))


def summary(values: dict[str, dict[str, list[float]]]) -> dict:
    return {kind: {quantity: {edge: float(function(values[quantity][edge])) for edge in EDGES}
                   for quantity in QUANTITIES}
            for kind, function in (("mean", np.mean), ("sigma", sigma))}


# DECKS
def arc_points(setup, result: dict) -> dict[str, decks.Point]:
    """The largest slew and load of the kit grid of PIN to its output, both output edges, in nominal's
    chosen state and with its stop time."""
    plan, _ = plan_from_nominal(setup, result)
    group = next(index for index, entry in enumerate(setup.groups) if entry.group.related_pin == PIN)
    slew, load = setup.groups[group].index_1[-1], setup.groups[group].index_2[-1]
    found = {}
    for point in plan.points:
        key = plan.keys[point.name]
        if key.kind == "grid" and key.group == group and point.slew == slew and point.load == load:
            found[key.edge] = point
    if sorted(found) != sorted(EDGES):
        raise StudyError(f"{CELL}: the nominal result holds no point of {PIN} at slew {slew:g} s and load "
                         f"{load:g} F for both edges")
    return {edge: found[edge] for edge in EDGES}


def full_switch_section(kit, folder: Path) -> Path:
    """The kit's tt section with both Monte Carlo switches at 1, its includes made absolute."""
    library = kit.combined / "sky130.lib.spice"
    text = library.read_text()
    match = re.search(rf"^\.lib {SECTION}\s*$(.*?)^\.endl {SECTION}\s*$", text, re.M | re.S)
    if not match:
        raise StudyError(f"{library} has no section {SECTION}")
    lines = []
    switched = set()
    for line in match.group(1).strip().splitlines():
        setting = re.fullmatch(r"\.param (MC_MM_SWITCH|MC_PR_SWITCH)=0", line.strip())
        if setting:
            switched.add(setting.group(1))
            line = f".param {setting.group(1)}=1"
        include = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", line.strip())
        if include:
            line = f'.include "{kit.combined / include.group(1)}"'
        lines.append(line)
    if switched != {"MC_MM_SWITCH", "MC_PR_SWITCH"}:
        raise StudyError(f"the {SECTION} section of {library} does not set both switches to 0")
    header = [f"* the {SECTION} section of {library.name} (sha256 {sha256_file(library)}) with both switches at 1"]
    path = folder / FULL_SWITCH_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + lines) + "\n")
    return path


def native_text(text: str, include: models.ModelInclude, model_lines: list[str], vector: str) -> str:
    """A rendered deck at zero parameters, moved from the model include to the kit's own Monte Carlo."""
    lines = []
    dropped = included = 0
    for line in text.splitlines():
        if line.startswith(".param stat_") or line == f"* sha256 {include.sha256} {include.path.name}":
            dropped += 1
            continue
        if line == f".include {include.path.name}":
            included += 1
            lines.extend(model_lines)
            continue
        if line.startswith("* parameters "):
            line = f"* parameters {vector}"
        lines.append(line)
    if included != 1 or dropped != len(include.process) + 1:
        raise StudyError("the rendered deck does not hold the include, its digest and every process parameter once")
    joined = "\n".join(lines) + "\n"
    joined, count = re.subn(r" mismatch_z=0(?=\s)", "", joined)
    if count == 0 or "mismatch_z" in joined:
        raise StudyError("the rendered deck carries mismatch values where zero belongs")
    return joined


def cell_deck(setup, include, ngspice: str, points: list[decks.Point], purpose: str, vector: str,
              process: dict[str, float], mismatch: dict[str, float]) -> Deck:
    return decks.CellDeck(cell=setup.cell, purpose=purpose, subckt=setup.subckt,
                          netlist_name=setup.netlist_path.name, netlist_sha256=sha256_file(setup.netlist_path),
                          include=include, ngspice=ngspice, inputs=setup.inputs, outputs=setup.outputs,
                          vdd=VDD[CORNER], temperature=TEMPERATURE[CORNER], points=points, process=process,
                          mismatch=mismatch, vector=vector).render()


def cell_text(setup, include, mismatch: dict[str, float]) -> str:
    """The circuit of a rendered deck, for reading device values."""
    point = decks.Point(name="p0", pin=PIN, input_edge="rise", levels=setup.groups[0].group.states[0],
                        slew=1e-10, load=1e-15, window=1e-9, output=setup.outputs[0], output_edge="fall")
    return cell_deck(setup, include, "ngspice", [point], "delvto", "delvto", {}, mismatch).text


def all_decks(kit, setup, include, ngspice: str, points: list[decks.Point], template: str,
              work: Path) -> dict[str, list[Deck]]:
    found = statistics.parameters(include, setup.subckt, CELL)
    table = statistics.draws(SEED, max(RUNS["project_mismatch"], RUNS["project_full"]), found)
    statistics.check_draws(table[:RUNS["project_mismatch"]], found)
    statistics.check_draws(table[:RUNS["project_full"]], found)

    # project
    runs: dict[str, list[Deck]] = {"project_mismatch": [], "project_full": []}
    for sample, values in enumerate(table):
        process, mismatch = statistics.deck_values(values, found)
        if sample < RUNS["project_mismatch"]:
            runs["project_mismatch"].append(cell_deck(setup, include, ngspice, points, "mismatch tie",
                                                      f"seed {SEED} sample {sample}, mismatch only", {}, mismatch))
        if sample < RUNS["project_full"]:
            runs["project_full"].append(cell_deck(setup, include, ngspice, points, "full switch tie",
                                                  f"seed {SEED} sample {sample}", process, mismatch))

    # native
    library = kit.combined / "sky130.lib.spice"
    section = full_switch_section(kit, work / "models")
    runs["native_mismatch"] = [
        Deck(native_text(template, include, [f"* sha256 {sha256_file(library)} {library.name}",
                                             f".lib {library} {MISMATCH_SECTION}", f".option seed={seed}"],
                         f"{MISMATCH_SECTION} seed {seed}"),
             f"{CELL} native {MISMATCH_SECTION} seed {seed}", len(points))
        for seed in NATIVE_SEEDS["native_mismatch"]]
    runs["native_full"] = [
        Deck(native_text(template, include, [f"* sha256 {sha256_file(section)} {section.name}",
                                             f".include {section.name}", f".option seed={seed}"],
                         f"{SECTION} full switch seed {seed}"),
             f"{CELL} native {SECTION} full switch seed {seed}", len(points), {section.name: section})
        for seed in NATIVE_SEEDS["native_full"]]
    return runs


# NATIVE DRAWS
def delvto_names(setup) -> list[str]:
    return [f"@m.xdut.{device.name.lower()}.m{device.model}[delvto]" for device in setup.subckt.devices]


def read_delvto(deck: Path, names: list[str]) -> int:
    """Prints the named delvto values of a deck's circuit, in a process of its own."""
    spice = Ngspice()
    for setting in SETTINGS:
        spice.command(setting)
    spice.circuit(split_deck(deck.read_text())[0])
    print(json.dumps([float(spice.array(name)[0]) for name in names]))
    return 0


def native_draws(kit, setup, include, template: str, work: Path, jobs: int) -> list[dict[str, float]]:
    """Each device's mismatch draw, in sigmas, under every seed of the native mismatch run.

    The draws are read back as delvto under the kit's continuous files with the switches of tt_mm, which
    load in well under a second, and scaled by the include's own delvto at mismatch_z 0 and 1. The decks
    that run the include at these draws show whether they are the draws of the whole tt_mm section."""
    folder = work / "draws"
    folder.mkdir(parents=True, exist_ok=True)
    names = delvto_names(setup)
    switches = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f'.include "{path}"' for path in models.source_files(kit, CORNER)]
    texts = {f"unit_{level}": cell_text(setup, include, {device.name: float(level) for device in setup.subckt.devices})
             for level in (0, 1)}
    for seed in NATIVE_SEEDS["native_mismatch"]:
        texts[f"seed_{seed}"] = native_text(template, include, [*switches, *files, f".option seed={seed}"],
                                            f"continuous files, switches of {MISMATCH_SECTION}, seed {seed}")

    def read(item: tuple[str, str]) -> tuple[str, list[float]]:
        name, text = item
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        process = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--delvto", str(deck.resolve()),
                                  *names], cwd=include.path.parent, capture_output=True, text=True)
        if process.returncode != 0:
            raise StudyError(f"delvto of {deck} could not be read: {process.stderr.strip()[-300:]}")
        return name, json.loads(process.stdout.strip().splitlines()[-1])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        offsets = dict(pool.map(read, texts.items()))
    zero, one = offsets["unit_0"], offsets["unit_1"]
    if any(not high > low for low, high in zip(zero, one)):
        raise StudyError("mismatch_z of 1 does not raise the delvto of every device")
    return [{device.name: (value - low) / (high - low)
             for device, value, low, high in zip(setup.subckt.devices, offsets[f"seed_{seed}"], zero, one)}
            for seed in NATIVE_SEEDS["native_mismatch"]]


def check_native_draws(table: list[dict[str, float]], setup, include):
    """The native draws must pass the check that every project stream passes."""
    found = [parameter for parameter in statistics.parameters(include, setup.subckt, CELL)
             if parameter.kind == "mismatch"]
    statistics.check_draws([{parameter.name: row[parameter.device] for parameter in found} for row in table], found)


def draws_decks(setup, include, ngspice: str, points: list[decks.Point], table: list[dict[str, float]]) -> list[Deck]:
    return [cell_deck(setup, include, ngspice, points, "native draws tie", f"{MISMATCH_SECTION} seed {seed} draws",
                      {}, row) for seed, row in zip(NATIVE_SEEDS["project_native_draws"], table)]


# RUN
def worker_digest() -> str:
    """The code that the workers run, which others may edit while the study runs."""
    digest = hashlib.sha256()
    for name in WORKER_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / "apex_spread" / name).read_bytes())
    return digest.hexdigest()


def commit() -> str:
    def git(*arguments: str) -> str:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                              check=True).stdout.strip()
    changed = git("status", "--porcelain", "--", *[f"apex_spread/{name}" for name in WORKER_FILES], "decks")
    return git("rev-parse", "--short", "HEAD") + (" with local changes to the worker or decks" if changed else "")


def collect(outcome, runs: dict[str, list[Deck]], points: dict[str, decks.Point], ngspice: str) -> dict:
    collected = {}
    for name, run in runs.items():
        values = {quantity: {edge: [] for edge in EDGES} for quantity in QUANTITIES}
        doublings = 0
        for deck in run:
            result = outcome.results.get(deck.sha256)
            if result is None:
                raise StudyError(f"{name}: deck {deck.label} failed")
            if result["ngspice"] != ngspice:
                raise StudyError(f"{name}: deck {deck.label} ran under {result['ngspice']}, not {ngspice}")
            doublings += len(result["doublings"])
            for quantity, suffix in QUANTITIES.items():
                for edge, point in points.items():
                    values[quantity][edge].append(result["values"][point.name + suffix])
        collected[name] = {"samples": len(run), **values, **summary(values), "doublings": doublings}
    return collected


def result_value(result: dict, point: decks.Point, edge: str, quantity: str) -> float:
    group = next(entry for entry in result["groups"] if entry["related_pin"] == PIN)
    i, j = group["index_1"].index(point.slew), group["index_2"].index(point.load)
    return group[f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"][i][j]


def main(argv: list[str]) -> int:
    if argv[:1] == ["--delvto"]:
        return read_delvto(Path(argv[1]), argv[2:])
    parser = argparse.ArgumentParser(description="mismatch and full-switch sigma of the model include against "
                                                 "the kit's own Monte Carlo, on a2111oi_1 A1 to Y")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"worker processes, at most {JOBS}")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")
    work = arguments.build / "study" / "ties"
    code = worker_digest()

    # set-up
    kit = kitmodule.open_kit(os.environ.get("PDK", "sky130A"))
    include = models.generate(kit, CORNER, work.resolve() / "models")
    subset = kitmodule.liberty_subset(kit, CORNER, arguments.build / "kit", write=False)
    setup = setup_cell(CELL, subset, kit, FLAVOUR, work)
    result = read_nominal(arguments.build, CORNER, FLAVOUR, kit, include, CELL)
    if sha256_file(setup.netlist_path) != result["provenance"]["inputs"]["netlist"]:
        raise StudyError(f"{CELL}: the netlist extracted now differs from the nominal result's")
    ngspice = ngspice_version()
    check_rules(CELL, result, ngspice)
    points = arc_points(setup, result)
    template = cell_deck(setup, include, ngspice, list(points.values()), "native tie", "nominal", {}, {}).text
    runs = all_decks(kit, setup, include, ngspice, list(points.values()), template, work)
    draws = native_draws(kit, setup, include, template, work, arguments.jobs)
    check_native_draws(draws, setup, include)
    runs["project_native_draws"] = draws_decks(setup, include, ngspice, list(points.values()), draws)
    for name, count in RUNS.items():
        if len(runs[name]) != count or len({deck.sha256 for deck in runs[name]}) != count:
            raise StudyError(f"{name}: {len(runs[name])} decks, not {count} distinct ones")

    # native decks first, because each spends 8 to 10 s loading the kit's whole section
    order = [deck for name in ("native_mismatch", "native_full", "project_mismatch", "project_native_draws",
                               "project_full") for deck in runs[name]]
    outcome = Runner(work, arguments.jobs).run(order, "native mismatch study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)
        return 1
    if worker_digest() != code:
        raise StudyError("the worker code changed during the run; run the study again")

    collected = collect(outcome, runs, points, ngspice)
    for name, seeds in NATIVE_SEEDS.items():
        collected[name]["seeds"] = list(seeds)
    for name in ("project_mismatch", "project_full"):
        collected[name]["seed"] = SEED
    collected["project_native_draws"]["draws"] = {device.name: [row[device.name] for row in draws]
                                                  for device in setup.subckt.devices}
    collected["project_mismatch"]["process"] = "every stat_ parameter at 0"
    collected["native_mismatch"]["section"] = f"sky130.lib.spice {MISMATCH_SECTION}"
    collected["native_full"]["section"] = f"sky130.lib.spice {SECTION} with MC_PR_SWITCH=1 and MC_MM_SWITCH=1"
    arc = {edge: {"input_edge": point.input_edge, "state": dict(point.levels), "stop": point.window}
           for edge, point in points.items()}
    payload = {
        "cell": CELL, "pin": PIN, "output": points[EDGES[0]].output, "slew": points[EDGES[0]].slew,
        "load": points[EDGES[0]].load, "edges": arc,
        "nominal": {quantity: {edge: result_value(result, points[edge], edge, quantity) for edge in EDGES}
                    for quantity in QUANTITIES},
        "command": " ".join([".venv/bin/python study/native_mismatch.py", *argv]),
        "ngspice": ngspice, "kit": kit.name, "commit": commit(), "worker_sha256": code,
        "model_include_sha256": include.sha256, "netlist_sha256": sha256_file(setup.netlist_path),
        "runs": collected}
    write_sealed(arguments.fixture, FORMAT, payload)
    for name, run in collected.items():
        print(f"{name:20s} " + "  ".join(f"{quantity} {edge} {run['sigma'][quantity][edge] * 1e12:7.3f} ps"
                                          for quantity in QUANTITIES for edge in EDGES))
    print(f"wrote {arguments.fixture}")
    return 0


# FIXTURE
def read_fixture(path: Path) -> dict:
    refuse = refusal("native mismatch fixture", path, "rerun study/native_mismatch.py", StudyError)
    payload = read_sealed(path, FORMAT, refuse)
    shape = Shape(refuse)
    for key in ("cell", "pin", "output", "command", "ngspice", "kit", "commit"):
        shape.get(payload, key, str, "")
    for key in ("slew", "load"):
        if shape.get(payload, key, float, "") <= 0:
            raise refuse(f"holds {payload[key]!r} at {key}, which must be positive")
    for quantity in QUANTITIES:
        shape.row([shape.get(payload["nominal"], quantity, dict, "nominal.").get(edge) for edge in EDGES],
                  f"nominal.{quantity}", len(EDGES))

    runs = shape.get(payload, "runs", dict, "")
    if sorted(runs) != sorted(RUNS):
        raise refuse(f"holds the runs {', '.join(sorted(runs))}, not {', '.join(sorted(RUNS))}")
    for name, count in RUNS.items():
        run = shape.get(runs, name, dict, "runs.")
        where = f"runs.{name}."
        if shape.get(run, "samples", int, where) != count:
            raise refuse(f"holds {run['samples']} samples at {where}samples, where {count} belong")
        if name in NATIVE_SEEDS:
            seeds = shape.get(run, "seeds", list, where)
            if len(seeds) != count or len(set(seeds)) != count or not all(
                    isinstance(seed, int) and not isinstance(seed, bool) and seed > 0 for seed in seeds):
                raise refuse(f"holds no {count} distinct positive seeds at {where}seeds")
        else:
            shape.get(run, "seed", int, where)
        if name == "project_native_draws":
            for device, values in shape.get(run, "draws", dict, where).items():
                shape.row(values, f"{where}draws.{device}", count)
        for quantity in QUANTITIES:
            table = shape.get(run, quantity, dict, where)
            for edge in EDGES:
                values = shape.row(shape.get(table, edge, list, f"{where}{quantity}."),
                                   f"{where}{quantity}.{edge}", count)
                if min(values) <= 0:
                    raise refuse(f"holds a value that is not positive at {where}{quantity}.{edge}")
                recorded = shape.get(shape.get(shape.get(run, "sigma", dict, where), quantity, dict,
                                               f"{where}sigma."), edge, float, f"{where}sigma.{quantity}.")
                if not math.isclose(recorded, sigma(values), rel_tol=1e-12):
                    raise refuse(f"holds a sigma at {where}sigma.{quantity}.{edge} that its samples do not give")
    return payload


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, KitError, NominalError, ResultsError, StoreError, statistics.StatisticsError) as error:
        print(f"native_mismatch: {error}", file=sys.stderr)
        sys.exit(2)
