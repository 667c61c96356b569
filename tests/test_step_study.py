import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "study" / "step_study.py"
spec = importlib.util.spec_from_file_location("step_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

PS = 1e-12


def corner(slow=False, pin="A"):
    return study.Corner("sky130_fd_sc_hd__inv_1", pin, "Y", "negative_unate", "no side inputs", "rise",
                        1.5e-9 if slow else 1e-11, 5e-16, slow)


def result(values: dict[str, tuple[float, float]], time_points=100, seconds=0.01) -> dict:
    flat = {}
    for name, (delay, transition) in values.items():
        flat[f"{name}_delay"], flat[f"{name}_slew"], flat[f"{name}_end"] = delay, transition, 1e-9
    return {"status": "ok", "values": flat, "time_points": {name: time_points for name in values},
            "cpu_seconds": {name: seconds for name in values}}


def row(delay=0.0, transition=0.0, pin="A"):
    return study.Row(corner(pin=pin), delay, transition, 100, 0.01)


# VERDICT
@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("error, adoptable", [(0.1001 * PS, False), (-0.1001 * PS, False), (0.0999 * PS, True),
                                              (-0.0999 * PS, True)])
def test_limit_is_a_tenth_of_a_picosecond(quantity, error, adoptable):
    rows = [row(), row(**{quantity: error})]
    judged = study.verdict(rows)
    assert judged.adoptable is adoptable
    assert judged.miss == pytest.approx(abs(error) - 0.1 * PS, rel=1e-6, abs=0)
    assert judged.over == (0 if adoptable else 1)


def test_errors_are_taken_against_the_reference():
    corners = {"p0": corner(), "p1": corner(slow=True)}
    reference = result({"p0": (20 * PS, 16 * PS), "p1": (270 * PS, 150 * PS)})
    variant = result({"p0": (20.2 * PS, 15.9 * PS), "p1": (270 * PS, 150.05 * PS)})
    rows = study.errors(corners, variant, reference)
    assert rows[0].delay == pytest.approx(0.2 * PS, rel=1e-6, abs=0)
    assert rows[0].transition == pytest.approx(-0.1 * PS, rel=1e-6, abs=0)
    assert rows[1].transition == pytest.approx(0.05 * PS, rel=1e-6, abs=0)
    assert not study.verdict(rows).adoptable


# WORST PICK
@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("first", [True, False])
def test_worst_is_the_largest_magnitude_in_either_order(quantity, first):
    large, small = row(pin="B", **{quantity: -0.3 * PS}), row(pin="C", **{quantity: 0.2 * PS})
    rows = [large, small] if first else [small, large]
    assert study.worst(rows, quantity) is large


def test_cost_splits_slow_and_fast_slews():
    rows = [study.Row(corner(slow=True), 0, 0, 1000, 0.2), study.Row(corner(), 0, 0, 100, 0.02),
            study.Row(corner(), 0, 0, 300, 0.04)]
    spend = study.cost(rows)
    assert spend["slow"] == (1000, 0.2)
    assert spend["fast"] == pytest.approx((200, 0.03))
    assert spend["all"][0] == pytest.approx(1400 / 3)


def test_identical_results_name_the_first_earlier_variant():
    same = {"cell": result({"p0": (20 * PS, 16 * PS)})}
    other = {"cell": result({"p0": (20 * PS, 16 * PS)}, time_points=101)}
    results = {"a": other, "b": same, "c": {"cell": result({"p0": (20 * PS, 16 * PS)})}, "d": other}
    assert [study.identical_to(name, results) for name in results] == [None, None, "b", "a"]


# BAD RESULTS
def test_missing_reference_value_raises():
    corners = {"p0": corner(), "p1": corner(slow=True)}
    variant = result({"p0": (20 * PS, 16 * PS), "p1": (270 * PS, 150 * PS)})
    reference = result({"p0": (20 * PS, 16 * PS), "p1": (270 * PS, 150 * PS)})
    del reference["values"]["p1_slew"]
    with pytest.raises(study.StudyError, match="p1_slew"):
        study.errors(corners, variant, reference)


def test_missing_time_points_raise():
    variant = result({"p0": (20 * PS, 16 * PS)})
    del variant["time_points"]["p0"]
    with pytest.raises(study.StudyError, match="time_points"):
        study.errors({"p0": corner()}, variant, result({"p0": (20 * PS, 16 * PS)}))


@pytest.mark.parametrize("damage", [
    lambda data: data.update(status="failed"),
    lambda data: data.update(values=[]),
    lambda data: data["values"].update(p0_delay="2.1e-11"),
    lambda data: data["values"].update(p0_delay=math.nan),
    lambda data: data["values"].update(p0_slew=None),
    lambda data: data["values"].update(p0_slew=True),
    lambda data: data["time_points"].update(p0=1.5),
    lambda data: data.pop("cpu_seconds"),
])
def test_garbled_result_raises(damage):
    variant = result({"p0": (20 * PS, 16 * PS)})
    damage(variant)
    with pytest.raises(study.StudyError):
        study.errors({"p0": corner()}, variant, result({"p0": (20 * PS, 16 * PS)}))


@pytest.mark.parametrize("pick", [study.worst, lambda rows, _: study.verdict(rows), lambda rows, _: study.cost(rows)])
def test_no_rows_raise(pick):
    with pytest.raises(study.StudyError):
        pick([], "delay")


# DECK EDITS
DECK = """* apex-spread cell step study
.control
save v(a) v(y)
* point p0 A fall to Y rise
stop when v(y) > 1.44 when v(a) < 0.9
tran 1.000e-12 5.449410e-10 0 5.000e-12
* point p1 A rise to Y fall
stop when v(y) < 0.36 when v(a) > 0.9
tran 1.000e-12 6.020000e-09 0 5.000e-12
.endc
.end
"""


def test_edit_replaces_every_maximum_step_and_keeps_the_stop_conditions():
    text = study.edit_deck(DECK, 0.05e-12, ("option trtol=1",))
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("tran ")] == ["tran 1.000e-12 5.449410e-10 0 5.000e-14",
                                                                      "tran 1.000e-12 6.020000e-09 0 5.000e-14"]
    assert lines.index("option trtol=1") == lines.index("* point p0 A fall to Y rise") - 1
    assert sum(line.startswith("stop when ") for line in lines) == 2


def test_edit_can_leave_the_maximum_step_to_ngspice():
    text = study.edit_deck(DECK, None)
    assert "tran 1.000e-12 6.020000e-09\n" in text


@pytest.mark.parametrize("damage", [lambda text: text.replace("stop when v(y) < 0.36 when v(a) > 0.9\n", ""),
                                    lambda text: text.replace(" 0 5.000e-12\n* point p1", "\n* point p1"),
                                    lambda text: text.replace("tran 1.000e-12 6.020000e-09 0 5.000e-12\n", "")])
def test_edit_refuses_an_unexpected_deck(damage):
    with pytest.raises(study.StudyError):
        study.edit_deck(damage(DECK), 0.05e-12)


def test_option_listing_is_read_back():
    listing = "Integration Method = GEAR\nreltol      (current) = 0.0001\ntrtol = 1.000000\ndelmin = 1e-23\n"
    assert study.parse_options(listing) == {"method": "gear", "trtol": 1.0, "reltol": 1e-4,
                                            "max_step": pytest.approx(1e-12, rel=1e-6, abs=0)}
    with pytest.raises(study.StudyError, match="trtol"):
        study.parse_options(listing.replace("trtol", "xtrtol"))
