import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "window_cost.py"
SPEC = importlib.util.spec_from_file_location("window_cost", PATH)
window_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(window_cost)
StudyError = window_cost.StudyError


def result(points=None, seconds=None):
    return {"time_points": points if points is not None else {"p0": 120, "p1": 80},
            "cpu_seconds": seconds if seconds is not None else {"p0": 0.25, "p1": 0.05}}


# DIFFERENCES
def test_largest_difference_in_either_order():
    first = {"p0_delay": 10e-12, "p0_slew": 20e-12, "p1_end": 300e-12}
    second = {"p0_delay": 13e-12, "p0_slew": 19e-12, "p1_end": 295e-12}
    names = sorted(first)
    for one, other in ((first, second), (second, first)):
        largest, count = window_cost.difference(one, other, names)
        assert largest == pytest.approx(5e-12, rel=1e-6, abs=0)
        assert count == 3


def test_one_unit_in_the_last_place_differs():
    value = 123.456e-12
    largest, count = window_cost.difference({"p0_delay": value}, {"p0_delay": math.nextafter(value, 1.0)},
                                            ["p0_delay"])
    assert count == 1
    assert 0 < largest < 1e-25
    assert window_cost.difference({"p0_delay": value}, {"p0_delay": value}, ["p0_delay"]) == (0.0, 0)


def test_missing_or_unreadable_value_fails():
    with pytest.raises(StudyError, match="p0_end is missing"):
        window_cost.difference({"p0_end": 1e-10}, {}, ["p0_end"])
    with pytest.raises(StudyError, match="p0_end is missing"):
        window_cost.difference({}, {"p0_end": 1e-10}, ["p0_end"])
    for bad in (float("nan"), None, "1e-10", True):
        with pytest.raises(StudyError, match="not a finite number"):
            window_cost.difference({"p0_end": 1e-10}, {"p0_end": bad}, ["p0_end"])


# WORKER RESULTS
def test_deck_cost_sums_the_points():
    assert window_cost.deck_cost(result(), ["p0", "p1"]) == (2, 200, pytest.approx(0.30))


@pytest.mark.parametrize("garbled, message", [
    (result(points={"p0": 120}), "lacks point p1"),
    (result(seconds={"p0": 0.25, "p1": 0.05, "p2": 0.1}), "holds point p2"),
    (result(seconds={"p0": 0.25, "p1": float("inf")}), "not a finite number"),
    (result(seconds={"p0": 0.25, "p1": -0.05}), "cpu_seconds.p1"),
    (result(points={"p0": 120, "p1": 80.5}), "time_points.p1"),
    (result(points={"p0": 120, "p1": "80"}), "not a finite number"),
    ({"cpu_seconds": {"p0": 0.25, "p1": 0.05}}, "no time_points"),
    ({"time_points": {"p0": 120, "p1": 80}, "cpu_seconds": [0.25, 0.05]}, "no cpu_seconds"),
    ([], "not an object"),
])
def test_garbled_worker_result_fails(garbled, message):
    with pytest.raises(StudyError, match=message):
        window_cost.deck_cost(garbled, ["p0", "p1"])


# REPEATS
def test_spread_and_ratios():
    assert window_cost.spread([3.0, 1.0, 2.0]) == (2.0, 1.0, 3.0)
    assert window_cost.ratios([1.0, 3.0], [2.0, 4.0]) == [0.5, 0.75]


def test_empty_or_uneven_repeats_fail():
    with pytest.raises(StudyError, match="no repeats"):
        window_cost.spread([])
    with pytest.raises(StudyError, match="not a finite number"):
        window_cost.spread([1.0, float("nan")])
    with pytest.raises(StudyError, match="2 repeats against 1"):
        window_cost.ratios([1.0, 2.0], [1.0])
    with pytest.raises(StudyError, match="ratio over 0"):
        window_cost.ratios([1.0], [0.0])


# DECK TEXT
DECK = """* apex-spread cell nominal second pass
* sha256 0 model
.control
* point p0 A rise
stop when v(x) > 1.44 when v(a) > 0.9
tran 1.000e-12 2.080305e-10 0 5.000e-12
* point p1 A fall
stop when v(x) < 0.36 when v(a) < 0.9
tran 1.000e-12 3.000000e-10 0 5.000e-12
.endc
"""


def test_stop_lines_and_stop_times():
    text, removed = window_cost.without_stop_lines(DECK)
    assert removed == 2 and "stop when" not in text
    stops = {"p0": 5.4e-10, "p1": 6e-10}
    changed = window_cost.with_stop_times(text, stops, {"p0": 2.080305e-10, "p1": 3e-10})
    assert "tran 1.000e-12 5.400000e-10 0 5.000e-12\n" in changed
    assert "tran 1.000e-12 6.000000e-10 0 5.000e-12\n" in changed
    with pytest.raises(StudyError, match="not the one rendered"):
        window_cost.with_stop_times(text, stops, {"p0": 2.1e-10, "p1": 3e-10})
    with pytest.raises(StudyError, match="1 tran lines replaced for 2 points"):
        window_cost.with_stop_times(text.replace("tran 1.000e-12 3.0", "* tran 1.000e-12 3.0"), stops,
                                    {"p0": 2.080305e-10, "p1": 3e-10})


def test_repeat_mark_follows_the_title():
    lines = window_cost.marked(DECK, "B0", 2).splitlines()
    assert lines[:2] == ["* apex-spread cell nominal second pass", "* repeat 2 variant B0"]
