import json

import numpy as np
import pytest

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "ratio_tie.json"
TOLERANCE = 0.1     # share of the deck residual that the fit may miss by
FLOORS = 3.0        # even floors that R(0.1) may miss by instead
TIES = ("largest residual", "largest passing residual")


@pytest.fixture(scope="module")
def fixture():
    return json.loads(FIXTURE.read_text())


@pytest.fixture(params=range(len(TIES)), ids=TIES)
def tie(request, fixture):
    return fixture["ties"][request.param]


def fitted(tie: dict, step: float) -> float:
    """R(e) = c2·e² + c4·e⁴ of the least-squares quartic through the sweep, in ps."""
    delays = [delay * 1e12 for delay in tie["sweep"]["delay"]]
    coefficients = np.polynomial.polynomial.polyfit(tie["sweep"]["x"], delays, 4)
    return coefficients[2] * step ** 2 + coefficients[4] * step ** 4


def deck(tie: dict, name: str) -> float:
    return tie["check_linear"][name] * 1e12


def ties_at_one(fit: float, residual: float) -> bool:
    return abs(fit - residual) <= TOLERANCE * abs(residual)


def ties_at_a_tenth(fit: float, residual: float, floor: float) -> bool:
    return abs(fit - residual) <= max(TOLERANCE * abs(residual), FLOORS * floor)


# FIXTURE
def test_both_ties_sit_at_one_point_and_table_with_a_passing_second_pair(fixture):
    assert fixture["generated_by"].startswith("study/ratio_tie.py at commit ")
    first, second = fixture["ties"]
    assert (first["point"], first["table"]) == (second["point"], second["table"])
    assert first["parameter"] != second["parameter"]
    assert abs(first["check_linear"]["R(1)"]) > abs(second["check_linear"]["R(1)"])
    assert second["check_linear"]["class"] in ("quadratic", "linear")


def test_sweep_holds_eleven_values_from_minus_one_to_one(tie):
    assert tie["sweep"]["x"] == [(index - 5) / 5 for index in range(11)]
    assert len(tie["sweep"]["delay"]) == len(tie["sweep"]["decks"]) == 11


def test_sweep_runs_at_the_step_of_r1_and_r01_at_the_deck_rules_step(tie):
    steps = tie["check_linear"]["max_step"]
    assert tie["point"]["max_step"] == steps["R(1)"] == 1e-12
    assert steps["R(0.1)"] == 5e-12


def test_sweep_at_zero_is_the_zero_deck_of_r1(tie):
    assert tie["sweep"]["delay"][tie["sweep"]["x"].index(0.0)] == tie["check_linear"]["D(0)"]


def test_sweep_ends_are_the_check_linear_deck_values(tie):
    # one point alone in its deck against the same point among eleven others
    assert tie["sweep"]["delay"][0] == tie["check_linear"]["D(-1)"]
    assert tie["sweep"]["delay"][-1] == tie["check_linear"]["D(+1)"]
    for step, name, centre in ((1, "R(1)", tie["check_linear"]["D(0)"]), (0.1, "R(0.1)", tie["D0"])):
        high, low = tie["check_linear"][f"D(+{step:g})"], tie["check_linear"][f"D(-{step:g})"]
        assert (high + low) / 2 - centre == tie["check_linear"][name]


def test_even_floor_is_the_largest_of_the_pairs_step_pattern_and_fine_spreads(tie):
    figures = tie["check_linear"]
    assert figures["F"] == max(figures["F_step"], figures["F_pattern"], figures["F_fine"])


# TIE
def test_quartic_ties_the_residual_at_one_sigma(tie):
    assert ties_at_one(fitted(tie, 1.0), deck(tie, "R(1)"))


@pytest.mark.parametrize("index", [
    pytest.param(0, id=TIES[0], marks=pytest.mark.xfail(strict=True, reason=(
        "R_fit(0.1) = -0.0185 ps from the 1 ps sweep against the decks' R(0.1) = -0.00224 ps at 5 ps misses by "
        "0.0163 ps, past max(10 %, 3F = 0.0106 ps); the sweep rises by 2.27 ps a sigma over [0, 1] and by up to "
        "7.22 ps a sigma below 0 (x = -1 to -0.8), which no quartic over [-1, 1] follows near 0"))),
    pytest.param(1, id=TIES[1]),
])
def test_quartic_ties_the_residual_at_a_tenth_sigma(fixture, index):
    tie = fixture["ties"][index]
    assert ties_at_a_tenth(fitted(tie, 0.1), deck(tie, "R(0.1)"), deck(tie, "F"))


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_a_doubled_halved_or_swapped_residual_fails_the_one_sigma_bound(tie, factor):
    assert not ties_at_one(fitted(tie, 1.0), factor * deck(tie, "R(1)"))
