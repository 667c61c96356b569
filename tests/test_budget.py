import re

from apex_spread import cli, decks, models, nominal
from apex_spread.runner import Runner

from conftest import ROOT

CI_NOMINAL_BUDGET = 7800   # transients of the nominal stage in CI's budget
REPEATS = 20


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
    deck = nominal._cell_deck(largest, nominal.Plan(largest, points=points), "memory check", include,
                              "ngspice", "tt")
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert not outcome.failures, outcome.report()
    resident = outcome.results[deck.sha256]["resident_kb"]
    per_repeat = len(heaviest)
    after_second = 2 * per_repeat - 1
    growth = (resident[-1] - resident[after_second]) / (len(resident) - 1 - after_second)
    # a plot kept per point of this deck costs about 130 kB; ngspice itself keeps about 4 kB a transient
    assert growth < 16, resident[::per_repeat]
