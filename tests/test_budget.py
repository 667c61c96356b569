import importlib.util
import re

from apex_spread import check_linear, cli, decks, models, nominal, paths, statistical, statistics
from apex_spread.results import read_cells
from apex_spread.runner import Runner

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sample_cost", ROOT / "study" / "sample_cost.py")
sample_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sample_cost)

CI_NOMINAL_BUDGET = 19200  # transients of the nominal stage in CI's budget, the eight cells of cells.txt
REPEATS = 20

# CI JOB
CI_LIMIT = 45 * 60         # s on 2 cores
CORES = 2
TRANSIENT_COST = 0.036     # s of one core at the 5 ps step: the nominal stage's rate in .ci/run at aa073c4, 2 cores
DECK_COST = 0.42           # s of one core to start a worker and load its circuit, the same run
# The host of .ci/run at 7705622 (2 cores) ran make check-sigma at 0.586 of what these costs gave. The statistical
# commands are counted by their own processor time, measured on the CI sample (tests/cases/ci_sample_cost.json).
HOST = 0.586
# s of the stages that time no deck themselves, in .ci/run at 12a21cc: environment 21, tests 110, compare 26, the
# cached reruns of nominal and sens before check-linear 20, the sample libraries 12, the mapping check 2, and the
# three signoff runs 83, 80 and 83
FIXED = 21 + 110 + 26 + 20 + 12 + 2 + 83 + 80 + 83
# s of one core a transient of a timed-path deck of the mapped design: make paths on this machine gave 88.6 s
# of worker processor time for 7 decks of 61 transients (build/paths/report.md); the stage is counted at its
# bound of MAX_STATES vectors on every path, with 10 s for OpenSTA and the tests that came with it
PATH_TRANSIENT_COST = 88.6 / 61
PATHS_FIXED = 10


def test_dry_run_of_ci_stays_in_budget(seeded_build, capsys):
    assert cli.main(["nominal", str(ROOT / "cells.txt"), "--dry-run", "--build", str(seeded_build)]) == 0
    printed = capsys.readouterr().out
    total = int(re.search(r"at most (\d+) transients in all", printed).group(1))
    assert 0 < total <= CI_NOMINAL_BUDGET, printed
    assert not (seeded_build / "cache").exists()


def test_memory_flat_over_repeats_of_the_largest_deck(kit, subset, tmp_path):
    # the heaviest point of every state and edge of the largest cell, twenty times in one worker
    cells = [line.split("#")[0].strip() for line in (ROOT / "cells.txt").read_text().splitlines()]
    setups = [nominal.setup_cell(cell, subset, kit, "magic", tmp_path) for cell in cells if cell]
    largest = max(setups, key=lambda setup: len(nominal.first_round(setup).points))
    heaviest = [point for point in nominal.first_round(largest).points
                if point.output and point.slew == max(group.index_1[-1] for group in largest.groups)
                and point.load == max(group.index_2[-1] for group in largest.groups if
                                      group.group.related_pin == point.pin)]
    points = [decks.Point(**{**point.__dict__, "name": f"r{repeat}{point.name}"})
              for repeat in range(REPEATS) for point in heaviest]
    include = models.generate(kit, "tt", tmp_path / "models")
    deck = nominal.cell_deck(largest, nominal.Plan(largest, points=points), "memory check", include,
                             "ngspice", "tt")
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert not outcome.failures, outcome.report()
    resident = outcome.results[deck.sha256]["resident_kb"]
    per_repeat = len(heaviest)
    after_second = 2 * per_repeat - 1
    growth = (resident[-1] - resident[after_second]) / (len(resident) - 1 - after_second)
    # a plot kept per point of this deck costs about 130 kB; ngspice itself keeps about 4 kB a transient
    assert growth < 16, resident[::per_repeat]


def statistical_seconds(kit, subset, tmp_path) -> tuple[float, int]:
    """Processor seconds and decks of sens, the reference, mc and check-linear on the CI sample, as measured in
    the run that tests/cases/ci_sample_cost.json records. The file must still match the sample: each command and
    cell runs no more points than the bound of every kit interval between two sample indices gaining its centre
    on each axis, and no more decks than every parameter with a variance moving a judged point gives."""
    include = models.generate(kit, "tt", tmp_path / "models")
    cost = sample_cost.read_fixture()
    seconds, decks_total = 0.0, 0
    for command in statistical.COMMANDS:
        sample = statistical.read_sample(ROOT / "tests" / "cases" / "ci_sample.json", command)
        assert sorted(cost[command]) == sorted(sample.cells()), command
        for cell in sample.cells():
            setup = nominal.setup_cell(cell, subset, kit, "magic", tmp_path)
            varied = sum(1 for parameter in statistics.parameters(include, setup.subckt, cell) if parameter.sigma)
            # both edges of every timing group of each arc, a non-unate arc holding two
            points = 0
            for arc in (arc for arc in sample.arcs if arc[0] == cell):
                indices, intervals = sample.points_of(arc)
                axis = len(indices) + sum(1 for index in indices if index + 1 in indices)
                groups = sum(1 for group in setup.groups
                             if (group.group.related_pin, group.group.output) == arc[1:])
                assert groups, arc
                points += 2 * groups * (axis * axis + len(intervals))
            if command == "check-linear":
                floors = min(check_linear.FLOOR_PARAMETERS, varied)
                # the quadrature round takes six nodes for every parameter at most
                decks = check_linear.deck_count(varied, floors) + (check_linear.QUADRATURE_NODES - 1) * varied
            else:
                decks = {"sens": 2 * varied, "reference": 200, "mc": 200}[command] + 1
            entry = cost[command][cell]
            assert entry["points"] <= points and entry["decks"] <= decks, (command, cell, entry, points, decks)
            seconds += entry["seconds"]
            decks_total += entry["decks"]
    return seconds, decks_total


def test_whole_ci_job_stays_in_its_budget(seeded_build, kit, subset, tmp_path, capsys):
    assert cli.main(["nominal", str(ROOT / "cells.txt"), "--dry-run", "--build", str(seeded_build)]) == 0
    printed = capsys.readouterr().out
    nominal_transients = int(re.search(r"at most (\d+) transients in all", printed).group(1))
    nominal_decks = 2 * int(re.search(r"nominal: (\d+) decks", printed).group(1))
    sigma_seconds, sigma_decks = statistical_seconds(kit, subset, tmp_path)

    # the second pass runs each table point and unseen point once, on axes of at most 2n - 1 values
    second_pass = 0
    for cell in read_cells(ROOT / "cells.txt", set(subset["cells"])):
        setup = nominal.setup_cell(cell, subset, kit, "magic", tmp_path)
        second_pass += sum(2 * ((2 * len(group.index_1) - 1) * (2 * len(group.index_2) - 1) + 5)
                           for group in setup.groups)
    transients = nominal_transients + second_pass
    path_seconds = (paths.WORST_ENDPOINTS + len(paths.SECTIONS) - 1) * paths.MAX_STATES * PATH_TRANSIENT_COST
    total = FIXED + PATHS_FIXED + (HOST * (transients * TRANSIENT_COST + 2 * nominal_decks * DECK_COST)
                                   + sigma_seconds + path_seconds) / CORES
    assert sigma_seconds > 0 and total <= CI_LIMIT, (total, transients, sigma_seconds, sigma_decks)
    print(f"CI job at most {total:.0f} s on {CORES} cores: {transients:.0f} nominal transients at 5 ps and "
          f"{sigma_seconds:.0f} s of processor time in {sigma_decks} statistical decks")
