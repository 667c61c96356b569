import os
import re
import shutil
import subprocess

import pytest

from apex_spread import kit as kitmodule, models, netlists, paths, tables
from apex_spread.nominal import ngspice_version
from apex_spread.results import read_results, results_path
from apex_spread.runner import Runner

from conftest import ROOT

PS = 1e-12
NS = 1e-9
FF = 1e-15


# SYNTHETIC REPORTS
def pin_line(pin: str, kind: str, edge: str, slew: float, delay: float, time: float, cap: float | None = None):
    mark = "^" if edge == "rise" else "v"
    cap_text = f"{cap:9.5f}" if cap is not None else " " * 9
    return f"{cap_text}  {slew:9.5f}  {delay:9.5f}  {time:9.5f} {mark} {pin} ({kind})"


def path_block(start: str, end: str, stages, slew: float = 0.05313, start_edge: str = "fall",
               arrival: float | None = None) -> list[str]:
    """stages: (instance, cell, input pin, output pin, output edge, delay ns, slew ns)."""
    lines = [f"Startpoint: {start} (input port clocked by virtual)",
             f"Endpoint: {end} (output port clocked by virtual)",
             "Path Group: virtual", "Path Type: max", "",
             "      Cap      Slew     Delay      Time   Description",
             "-" * 79,
             "             0.00000    0.00000    0.00000   clock virtual (rise edge)",
             "                       0.00000    0.00000   clock network delay (ideal)",
             f"                       0.00000    0.00000 {'v' if start_edge == 'fall' else '^'} input external delay",
             pin_line(start, "in", start_edge, slew, 0.0, 0.0, cap=0.01206)]
    time, edge, input_slew = 0.0, start_edge, slew
    for instance, cell, input_pin, output_pin, output_edge, delay, output_slew in stages:
        lines.append(pin_line(f"{instance}/{input_pin}", cell, edge, input_slew, 0.0, time))
        time += delay
        lines.append(pin_line(f"{instance}/{output_pin}", cell, output_edge, output_slew, delay, time, cap=0.0024))
        edge, input_slew = output_edge, output_slew
    lines.append(pin_line(end, "out", edge, input_slew, 0.0, time))
    total = time if arrival is None else arrival
    lines += [f"                                  {total:9.5f}   data arrival time", "",
              "             0.00000  100.00000  100.00000   clock virtual (rise edge)",
              "                       0.00000  100.00000   clock network delay (ideal)",
              "                       0.00000  100.00000   clock reconvergence pessimism",
              "                       0.00000  100.00000   output external delay",
              "                                  100.00000   data required time",
              "-" * 79,
              "                                  100.00000   data required time",
              f"                                  {-total:9.5f}   data arrival time",
              "-" * 79,
              f"                                  {100 - total:9.5f}   slack (MET)", "", ""]
    return lines


FA = "sky130_fd_sc_hd__fa_1"
CARRY = path_block("a[0]", "carry_out", [("_34_", FA, "A", "COUT", "fall", 0.29118, 0.05282),
                                         ("_31_", FA, "CIN", "COUT", "fall", 0.29954, 0.08201)])
PARITY = path_block("b[1]", "parity", [("_30_", "sky130_fd_sc_hd__xor3_1", "B", "X", "fall", 0.2445, 0.0583)])
BUFFER = path_block("select", "select_out", [("_35_", "sky130_fd_sc_hd__clkbuf_8", "A", "X", "fall", 0.1162,
                                              0.0224)])


def report(sections=None, done: bool = True, before=()) -> str:
    sections = sections or {"worst": [CARRY, PARITY], "carry": [CARRY], "non_unate": [PARITY],
                            "buffer": [BUFFER]}
    lines = list(before)
    for name, blocks in sections.items():
        lines.append(f"=== paths: {name}")
        for block in blocks:
            lines += block
        lines.append(f"=== end: {name}")
    if done:
        lines.append("=== done")
    return "\n".join(lines) + "\n"


def test_a_report_gives_each_section_its_paths_and_each_path_its_stages():
    sections = paths.parse_report(report())
    [carry] = sections["carry"]
    assert carry.start == "a[0]" and carry.end == "carry_out" and carry.start_edge == "fall"
    assert [stage.instance for stage in carry.stages] == ["_34_", "_31_"]
    assert carry.stages[1].input_pin == "CIN" and carry.stages[1].delay == pytest.approx(299.54 * PS, abs=1e-16)
    assert carry.arrival == pytest.approx((0.29118 + 0.29954) * NS, abs=1e-16)
    assert carry.slew == pytest.approx(53.13 * PS, abs=1e-16)
    assert carry.stages[0].load == pytest.approx(2.4 * 1e-15, abs=1e-21)
    assert carry.stages[1].sense == "positive_unate"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("=== done\n", ""), "truncated"),
    (lambda text: text[:text.index("=== end: buffer")], "truncated"),
    (lambda text: text.replace("   data arrival time", "   data arival time", 1), "unparsed line"),
    (lambda text: text.replace("v _31_/COUT", "v _32_/COUT", 1), "not one cell's input and output"),
    (lambda text: text.replace("=== paths: buffer", "=== paths: buffers").replace("=== end: buffer", "=== end: buffers"),
     "lacks the section buffer"),
    (lambda text: "Warning: mapped.v line 3, module foo not found\n" + text, "OpenSTA: Warning"),
])
def test_a_garbled_or_truncated_report_fails(damage, message):
    with pytest.raises(paths.PathError, match=message):
        paths.parse_report(damage(report()))


def test_a_section_without_an_instance_fails():
    text = report().replace("=== paths: buffer\n", "=== paths: buffer\nno instance of sky130_fd_sc_hd__clkbuf_8\n", 1)
    with pytest.raises(paths.PathError, match="no instance of"):
        paths.parse_report(text)


def test_an_arrival_time_that_is_not_the_sum_of_the_stages_fails():
    broken = path_block("select", "select_out", [("_35_", "sky130_fd_sc_hd__clkbuf_8", "A", "X", "fall", 0.1162,
                                                   0.0224)], arrival=0.2324)
    with pytest.raises(paths.PathError, match="add up to"):
        paths.parse_path("buffer", broken)


def test_a_wire_with_a_delay_fails():
    block = list(BUFFER)
    index = next(number for number, line in enumerate(block) if "_35_/A " in line)
    block[index] = pin_line("_35_/A", "sky130_fd_sc_hd__clkbuf_8", "fall", 0.05313, 0.001, 0.001)
    with pytest.raises(paths.PathError, match="ideal wires"):
        paths.parse_path("buffer", block)


# GATE
def timed(arrival: float, delays: list[float], name: str = "p", section: str = "worst") -> paths.Timed:
    path = paths.TimingPath(section, name, "rise", "out", "rise", 50 * PS, (), arrival)
    entry = paths.Timed(path, [paths.Vector({}, ()) for _ in delays])
    entry.crossings = [[20 * PS, 20 * PS + delay] for delay in delays]
    return entry


def false_path(section: str = "worst") -> paths.Timed:
    return paths.Timed(paths.TimingPath(section, "f", "rise", "out", "rise", 50 * PS, (), 5 * NS), [])


@pytest.mark.parametrize("sign", [1, -1])
def test_a_path_just_past_ten_percent_misses_and_one_just_within_passes(sign):
    assert not timed(1000 * PS * (1 + sign * 0.1001), [1000 * PS]).passed
    assert timed(1000 * PS * (1 + sign * 0.0999), [1000 * PS]).passed


def test_the_gate_lists_the_path_past_the_limit_and_skips_a_false_one():
    within = timed(1099 * PS, [1000 * PS], "within")
    past = timed(1101 * PS, [1000 * PS], "past")
    false = false_path()
    assert paths.misses([within, past, false]) == [past]
    assert paths.misses([false, within]) == []


def test_a_stage_that_crosses_before_its_input_is_found():
    assert paths.first_early_stage([20 * PS, 70 * PS, 130 * PS]) is None
    assert paths.first_early_stage([20 * PS, 70 * PS, 60 * PS, 200 * PS]) == 1
    assert paths.first_early_stage([20 * PS, 20 * PS, 60 * PS]) == 0


def test_a_section_whose_chosen_path_times_nothing_fails():
    entries = [timed(1 * NS, [1 * NS], section="worst, carry"), timed(1 * NS, [1 * NS], section="non_unate"),
               timed(1 * NS, [1 * NS], section="buffer")]
    paths.check_sections(entries)
    entries[2].rejected = {0: "a glitch"}
    assert entries[2].false and entries[2].reason == paths.LATE_SIDE
    with pytest.raises(paths.PathError, match="section buffer: every chosen path of it times nothing"):
        paths.check_sections(entries)


@pytest.mark.parametrize("delays, slowest", [([900 * PS, 1000 * PS], 1), ([1000 * PS, 900 * PS], 0)])
def test_the_slowest_vector_stands_for_the_path_in_either_order(delays, slowest):
    entry = timed(1050 * PS, delays)
    assert entry.slowest == slowest
    assert entry.delay == pytest.approx(1000 * PS, abs=1e-18)
    assert entry.error == pytest.approx(0.05, abs=1e-12)


def test_a_rejected_vector_does_not_stand_for_the_path():
    entry = timed(1050 * PS, [900 * PS, 1000 * PS])
    entry.rejected = {1: "a side input switches after the path input"}
    assert entry.slowest == 0 and entry.delay == pytest.approx(900 * PS, abs=1e-18)


def test_the_worst_path_is_the_largest_error_in_size_in_either_order():
    small = timed(1020 * PS, [1000 * PS], "small")
    large = timed(930 * PS, [1000 * PS], "large")
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large


def test_false_paths_are_not_timed_and_no_timed_path_fails():
    false = false_path()
    assert false.false and false.reason == paths.NO_VECTOR
    assert paths.worst([false, timed(1010 * PS, [1000 * PS])]).path.start == "p"
    with pytest.raises(paths.PathError, match="no path was timed"):
        paths.worst([false])


# NETLIST
NETLIST = """\
/* Generated by Yosys */
module small(a, b, c, y, z);
  input [1:0] a;
  wire [1:0] a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a[1]),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(n1),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 u3 (
    .A(a[0]),
    .B(c),
    .Y(z)
  );
  assign { a[0] } = { c };
endmodule
"""
XOR_NETLIST = """module chain(p, q, r, w);
  input p;
  input q;
  input r;
  output w;
  wire m;
  toy_xor2 u1 (.A(p), .B(q), .Y(m));
  toy_xor2 u2 (.A(m), .B(r), .Y(w));
endmodule
"""
AND_NETLIST = """module tied(p, y);
  input p;
  output y;
  toy_and2 u1 (.A(p), .B(p), .Y(y));
endmodule
"""
FUNCTIONS = {"cells": {"sky130_fd_sc_hd__inv_1": {"pins": {"A": {"direction": "input"},
                                                           "Y": {"direction": "output", "function": "!A"}}},
                       "sky130_fd_sc_hd__nand2_1": {"pins": {"A": {"direction": "input"},
                                                             "B": {"direction": "input"},
                                                             "Y": {"direction": "output", "function": "!(A&B)"}}},
                       "toy_xor2": {"pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                             "Y": {"direction": "output", "function": "A^B"}}},
                       "toy_and2": {"pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                             "Y": {"direction": "output", "function": "A&B"}}}}}


def logic_of(text: str) -> paths.Logic:
    netlist = paths.parse_netlist(text)
    return paths.Logic(netlist, paths.functions_of(netlist, FUNCTIONS))


def test_the_netlist_gives_ports_bits_instances_and_aliases():
    netlist = paths.parse_netlist(NETLIST)
    assert netlist.inputs == ["a[1]", "a[0]", "b", "c"]
    assert netlist.outputs == ["y", "z"]
    assert [instance.name for instance in netlist.instances] == ["u1", "u2", "u3"]
    assert netlist.instances[1].pins == {"A": "n1", "B": "b", "Y": "y"}
    assert netlist.net("a[0]") == "c"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".Y(n1)", ".Y(n1").replace("  );\n  sky130_fd_sc_hd__nand2_1 u2", "  ;\n  x u2", 1),
     "unparsed"),
    (lambda text: text.replace("{ c }", "{ 1'h0 }"), "constant"),
    (lambda text: text.replace(".A(a[1])", ".A(a)"), "whole bus"),
    (lambda text: text.replace("endmodule", "endmodule\nmodule other(); endmodule"), "2 modules"),
])
def test_a_garbled_netlist_fails(damage, message):
    with pytest.raises(paths.PathError, match=message):
        paths.parse_netlist(damage(NETLIST))


def stage(instance, cell, input_pin, output_pin, input_edge, output_edge):
    return paths.Stage(instance, cell, input_pin, output_pin, input_edge, output_edge, 10 * PS, 10 * PS, 10 * PS)


def test_a_two_stage_path_is_sensitised_with_its_side_input_held_high():
    path = paths.TimingPath("worst", "a[1]", "rise", "y", "rise", 50 * PS,
                            (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall"),
                             stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "fall", "rise")), 20 * PS)
    vectors, relaxed = paths.sensitising(logic_of(NETLIST), path)
    assert not relaxed
    # u2's side input B must be 1; c is free, so the first vector of the one state has c = 0
    assert [vector.states for vector in vectors] == [((), (("B", 1),))]
    assert [vector.levels for vector in vectors] == [{"a[0]": 0, "b": 1, "c": 0}]


def test_a_path_with_the_wrong_edge_is_false():
    path = paths.TimingPath("worst", "a[1]", "rise", "y", "fall", 50 * PS,
                            (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall"),
                             stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "fall", "fall")), 20 * PS)
    vectors, _ = paths.sensitising(logic_of(NETLIST), path)
    assert vectors == []


def test_a_side_input_fed_by_the_launch_input_is_taken_only_where_nothing_holds():
    # z = !(a[0] & c) with a[0] tied to c: from c rising, u3's side input A switches with it
    path = paths.TimingPath("worst", "c", "rise", "z", "fall", 50 * PS,
                            (stage("u3", "sky130_fd_sc_hd__nand2_1", "B", "Y", "rise", "fall"),), 20 * PS)
    vectors, relaxed = paths.sensitising(logic_of(NETLIST), path)
    assert relaxed
    assert [vector.states for vector in vectors] == [((("A", 1),),)]
    assert [vector.moving for vector in vectors] == [((0, "A", "c", "rise"),)]


def test_a_switching_side_input_that_leaves_the_output_to_itself_is_refused():
    # y = p & p: falling, the side input B ends at 0, where A no longer controls y
    path = paths.TimingPath("worst", "p", "fall", "y", "fall", 50 * PS,
                            (stage("u1", "toy_and2", "A", "Y", "fall", "fall"),), 20 * PS)
    assert paths.sensitising(logic_of(AND_NETLIST), path) == ([], True)
    rising = paths.TimingPath("worst", "p", "rise", "y", "rise", 50 * PS,
                              (stage("u1", "toy_and2", "A", "Y", "rise", "rise"),), 20 * PS)
    vectors, relaxed = paths.sensitising(logic_of(AND_NETLIST), rising)
    assert relaxed and len(vectors) == 1


def test_each_combination_of_side_states_gets_one_vector_and_too_many_fail(monkeypatch):
    # w = p ^ q ^ r from p: q and r are free, and each of the four combinations senses the path
    path = paths.TimingPath("worst", "p", "rise", "w", "rise", 50 * PS,
                            (stage("u1", "toy_xor2", "A", "Y", "rise", "rise"),
                             stage("u2", "toy_xor2", "A", "Y", "rise", "rise")), 20 * PS)
    vectors, relaxed = paths.sensitising(logic_of(XOR_NETLIST), path)
    assert not relaxed and [vector.levels for vector in vectors] == [{"q": 0, "r": 0}]
    falling = paths.TimingPath("worst", "p", "rise", "w", "fall", 50 * PS,
                               (stage("u1", "toy_xor2", "A", "Y", "rise", "rise"),
                                stage("u2", "toy_xor2", "A", "Y", "rise", "fall")), 20 * PS)
    assert [vector.levels for vector in paths.sensitising(logic_of(XOR_NETLIST), falling)[0]] == [{"q": 0, "r": 1}]
    monkeypatch.setattr(paths, "MAX_STATES", 0)
    with pytest.raises(paths.PathError, match="1 side-state combinations, past the 0"):
        paths.sensitising(logic_of(XOR_NETLIST), path)


def test_a_design_with_more_inputs_than_the_limit_fails(monkeypatch):
    monkeypatch.setattr(paths, "MAX_INPUTS", 3)
    logic_of(XOR_NETLIST)
    with pytest.raises(paths.PathError, match="4 inputs, past the 3"):
        logic_of(NETLIST)


def test_a_path_through_an_instance_that_the_netlist_lacks_fails():
    path = paths.TimingPath("worst", "b", "rise", "y", "fall", 50 * PS,
                            (stage("u9", "sky130_fd_sc_hd__nand2_1", "B", "Y", "rise", "fall"),), 20 * PS)
    with pytest.raises(paths.PathError, match="not in the mapped netlist"):
        paths.sensitising(logic_of(NETLIST), path)


# CHOICE
def test_a_false_worst_path_gives_way_to_the_next_path_to_its_endpoint(monkeypatch):
    monkeypatch.setattr(paths, "WORST_ENDPOINTS", 1)
    wrong = paths.TimingPath("worst", "a[1]", "rise", "y", "fall", 50 * PS,
                             (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall"),
                              stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "fall", "fall")), 90 * PS)
    right = paths.TimingPath("worst", "a[1]", "rise", "y", "rise", 50 * PS,
                             (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall"),
                              stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "fall", "rise")), 80 * PS)
    only_false = paths.TimingPath("worst", "c", "fall", "z", "fall", 50 * PS,
                                  (stage("u3", "sky130_fd_sc_hd__nand2_1", "B", "Y", "fall", "fall"),), 70 * PS)
    other = {name: [paths.TimingPath(**{**right.__dict__, "section": name})] for name in paths.SECTIONS[1:]}
    for order in ([wrong, right, only_false], [only_false, right, wrong]):
        choice = paths.choose({"worst": order, **other}, logic_of(NETLIST))
        assert [path.key for path in choice.paths] == [right.key]
        assert choice.paths[0].section == "worst, carry, non_unate, buffer"
        assert [path.key for path in choice.skipped] == [wrong.key, only_false.key]
        assert choice.untimed == ["z"]


def test_too_few_endpoints_with_a_true_path_fail(monkeypatch):
    monkeypatch.setattr(paths, "WORST_ENDPOINTS", 2)
    right = paths.TimingPath("worst", "a[1]", "rise", "y", "rise", 50 * PS,
                             (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall"),
                              stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "fall", "rise")), 80 * PS)
    other = {name: [right] for name in paths.SECTIONS[1:]}
    with pytest.raises(paths.PathError, match="gives 1 endpoints with a true path, not 2"):
        paths.choose({"worst": [right], **other}, logic_of(NETLIST))


# SIMULATED VALUES
def relaxed_entry() -> paths.Timed:
    path = paths.TimingPath("worst", "c", "rise", "z", "fall", 50 * PS,
                            (stage("u3", "sky130_fd_sc_hd__nand2_1", "B", "Y", "rise", "fall"),), 20 * PS)
    vectors = [paths.Vector({}, ((("A", 1),),), ((0, "A", "c", "rise"),)),
               paths.Vector({"b": 1}, ((("A", 1),),), ((0, "A", "c", "rise"),))]
    entry = paths.Timed(path, vectors, relaxed=True)
    entry.points = ["p0", "p1"]
    return entry


def values(side: list[float], counts=((1, 0), (1, 0))) -> dict[str, float]:
    result = {}
    for index, (crossing, (forward, backward)) in enumerate(zip(side, counts)):
        result.update({f"p{index}_c0": 50 * PS, f"p{index}_c1": 90 * PS, f"p{index}_s1": 30 * PS,
                       f"p{index}_n1": float(forward), f"p{index}_m1": float(backward),
                       f"p{index}_x0": crossing})
    return result


def test_a_side_input_that_crosses_after_the_path_input_rejects_its_vector():
    entry = relaxed_entry()
    paths.take_values(entry, values([40 * PS, 60 * PS]))
    assert list(entry.rejected) == [1] and "switches after the path input" in entry.rejected[1]
    assert entry.kept == [0] and not entry.false
    paths.take_values(entry, values([50 * PS, 60 * PS]))
    assert entry.false and entry.reason == paths.LATE_SIDE


@pytest.mark.parametrize("counts", [((2, 1), (1, 0)), ((1, 1), (1, 0)), ((0, 0), (1, 0))])
def test_a_second_crossing_on_a_net_of_the_path_rejects_its_vector(counts):
    entry = relaxed_entry()
    paths.take_values(entry, values([40 * PS, 40 * PS], counts))
    assert list(entry.rejected) == [0] and "more than once" in entry.rejected[0]


def test_crossings_are_counted_in_each_direction():
    from apex_spread.worker import crossing_count
    import numpy as np
    pulse = np.array([0.0, 1.2, 0.1, 0.0, 1.7, 1.8])
    assert crossing_count(pulse, 0.9, "rise") == 2
    assert crossing_count(pulse, 0.9, "fall") == 1
    assert crossing_count(np.array([0.0, 0.2, 1.8]), 0.9, "rise") == 1
    assert crossing_count(np.array([0.0, 0.2, 1.8]), 0.9, "fall") == 0


# TABLE LOOKUPS
def results_of() -> dict:
    axis_1, axis_2 = [10 * PS, 50 * PS], [1 * FF, 5 * FF]
    group = {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "index_1": axis_1,
             "index_2": axis_2, "states": [{}],
             "cell_rise": [[10 * PS, 20 * PS], [30 * PS, 40 * PS]],
             "cell_fall": [[15 * PS, 25 * PS], [35 * PS, 47 * PS]],
             "state_rise": [[0, 0], [0, 0]], "state_fall": [[0, 0], [0, 0]]}
    return {"sky130_fd_sc_hd__inv_1": {"groups": [group]}}


def test_a_lookup_takes_the_table_of_the_output_edge_off_the_grid_in_both_axes():
    fall = paths.Stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall", 0, 0, 0, 4 * FF)
    rise = paths.Stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "fall", "rise", 0, 0, 0, 4 * FF)
    # u = 0.75, v = 0.75: the corners 15, 35, 25, 47 ps and 10, 30, 20, 40 ps by hand
    assert paths.lookup(results_of(), fall, 40 * PS) == pytest.approx(
        0.0625 * 15 * PS + 0.1875 * 35 * PS + 0.1875 * 25 * PS + 0.5625 * 47 * PS, abs=1e-18)
    assert paths.lookup(results_of(), rise, 40 * PS) == pytest.approx(32.5 * PS, abs=1e-18)
    assert paths.lookup(results_of(), rise, 60 * PS) is None


def test_stage_lookups_take_the_propagated_and_the_measured_slew_and_check_opensta():
    first = paths.Stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall", 0, 30 * PS, 0, 1 * FF)
    second = paths.Stage("u2", "sky130_fd_sc_hd__inv_1", "A", "Y", "fall", "rise", 0, 0, 0, 1 * FF)
    results = results_of()
    own = [paths.lookup(results, first, 10 * PS), paths.lookup(results, second, 30 * PS)]
    stages = (paths.Stage(**{**first.__dict__, "delay": own[0]}), paths.Stage(**{**second.__dict__, "delay": own[1]}))
    entry = paths.Timed(paths.TimingPath("worst", "x", "rise", "y", "rise", 10 * PS, stages, sum(own)),
                        [paths.Vector({}, ((), ()))])
    entry.crossings, entry.slews = [[0.0, own[0], sum(own)]], [[40 * PS, 25 * PS]]
    paths.stage_lookups(entry, results)
    assert entry.lookups[0] == (own[0], own[0])
    # the second stage: OpenSTA's slew is the first stage's 30 ps, ngspice's the measured 40 ps
    assert entry.lookups[1] == (pytest.approx(20 * PS, abs=1e-18), pytest.approx(25 * PS, abs=1e-18))
    wrong = paths.Stage(**{**second.__dict__, "delay": 2 * own[1]})
    entry.path = paths.TimingPath("worst", "x", "rise", "y", "rise", 10 * PS, (stages[0], wrong), sum(own))
    with pytest.raises(paths.PathError, match="gives 20.00 ps at OpenSTA's slew and load, and OpenSTA 40.00 ps"):
        paths.stage_lookups(entry, results)


# DECK
class FakeInclude:
    sha256 = "0" * 64

    def __init__(self, path):
        self.path = path

    def parameter_lines(self, process):
        return ["* no parameters"]


def test_the_deck_drives_the_launch_ramp_holds_side_levels_and_measures_every_net(tmp_path):
    netlist = paths.parse_netlist(NETLIST)
    text = "\n".join([".subckt {name} {ports}", "M1 Y A VGND VNB nfet", ".ends"])
    subckts = {}
    for cell, ports in (("sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y"),
                        ("sky130_fd_sc_hd__nand2_1", "A B VGND VNB VPB VPWR Y")):
        source = tmp_path / f"{cell}.sp"
        source.write_text(text.format(name=cell, ports=ports))
        subckt = netlists.Subckt(cell, tuple(ports.split()), (), text.format(name=cell, ports=ports))
        subckts[cell] = paths.CellNetlist(subckt, source)
    path = paths.TimingPath("worst", "a[1]", "fall", "y", "fall", 60 * PS,
                            (stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", "fall", "rise"),
                             stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", "rise", "fall")), 90 * PS)
    entry = paths.Timed(path, [paths.Vector({"a[0]": 0, "b": 1, "c": 0}, ((), (("B", 1),)))])
    deck = paths.path_deck(netlist, entry, subckts, FakeInclude(tmp_path / "models.spice"), "ngspice-45",
                           {"y": 3 * FF, "z": 2 * FF}, "tt")
    lines = deck.text.splitlines()
    # a falling ramp of 60 ps / 0.6 on a[1], b held high, c held low
    assert "alter @v_na_1_[pwl] = [ 0 1.8 2.000000e-11 1.8 1.200000e-10 0 ]" in lines
    assert "alter @v_nb[pwl] = [ 0 1.8 2.000000e-11 1.8 1.020000e-09 1.8 ]" in lines
    assert "alter @v_nc[pwl] = [ 0 0 2.000000e-11 0 1.020000e-09 0 ]" in lines
    # 50 % crossings of each net in its own direction, and 20 to 80 % slews
    assert "* measure p0_c0 cross v(na_1_) fall 0.9" in lines
    assert "* measure p0_c1 cross v(nn1) rise 0.9" in lines
    assert "* measure p0_c2 cross v(ny) fall 0.9" in lines
    assert "* measure p0_s2 slew v(ny) fall 0.36 1.44" in lines
    assert "* measure p0_n2 count v(ny) fall 0.9" in lines and "* measure p0_m2 count v(ny) rise 0.9" in lines
    assert "C_ny ny 0 3.000000e-15" in lines and "C_nz nz 0 2.000000e-15" in lines
    assert "Xnu2 nn1 nb VGND VNB VPB VPWR ny sky130_fd_sc_hd__nand2_1" in lines


# TWO STAGES BY HAND
HAND_NETLIST = """\
module top(in, side, out);
  input in;
  input side;
  output out;
  wire mid;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(mid));
  sky130_fd_sc_hd__nand2_1 u2 (.A(side), .B(mid), .Y(out));
endmodule
"""
HAND_SCRIPT = """\
read_liberty {inv}
read_liberty {nand}
read_verilog {netlist}
link_design top
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.0531329 [all_inputs]
set_load 0.0033887 [get_ports out]
report_checks -path_delay max -rise_from [get_ports in] -fields {{slew cap input_pins}} -digits 5
"""


def liberty_group(path, cell: str, related: str, pin: str):
    from liberty.parser import parse_liberty

    library = parse_liberty(path.read_text())
    group = next(item for item in library.get_groups("cell") if str(item.args[0]).strip('"') == cell)
    pins = {str(item.args[0]).strip('"'): item for item in group.get_groups("pin")}
    timing = next(item for item in pins[pin].get_groups("timing")
                  if str(item["related_pin"]).strip('"') == related and item["when"] is None)
    return pins, timing


def table(timing, name: str):
    entry = timing.get_groups(name)[0]
    return entry.get_array("index_1")[0], entry.get_array("index_2")[0], entry.get_array("values")


def test_a_two_stage_arrival_is_the_sum_of_two_table_lookups(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    inv = ROOT / "liberty" / "tt" / "nominal" / "sky130_fd_sc_hd__inv_1.lib"
    # both samples name their library alike, which OpenSTA warns of, so the second gets a name of its own
    nand = tmp_path / "nand2_1.lib"
    nand.write_text((ROOT / "liberty" / "tt" / "nominal" / "sky130_fd_sc_hd__nand2_1.lib").read_text()
                    .replace('library ("apex_spread_tt_nominal")', 'library ("apex_spread_tt_nominal_nand2")', 1))
    (tmp_path / "top.v").write_text(HAND_NETLIST)
    script = tmp_path / "hand.tcl"
    script.write_text(HAND_SCRIPT.format(inv=inv, nand=nand, netlist=tmp_path / "top.v"))
    process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                             timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0 and not re.search(r"\b(warning|error)\b", output, re.IGNORECASE), output
    lines = output.splitlines()
    path = paths.parse_path("hand", lines[next(i for i, line in enumerate(lines) if line.startswith("Startpoint")):])
    assert [(stage.instance, stage.output_edge) for stage in path.stages] == [("u1", "fall"), ("u2", "rise")]

    # in rises, so inv_1 Y falls into nand2_1 B, whose fall capacitance loads it; Y of nand2_1 then rises
    inv_pins, inv_timing = liberty_group(inv, "sky130_fd_sc_hd__inv_1", "A", "Y")
    nand_pins, nand_timing = liberty_group(nand, "sky130_fd_sc_hd__nand2_1", "B", "Y")
    load = float(nand_pins["B"]["fall_capacitance"])
    first = tables.bilinear(*table(inv_timing, "cell_fall"), 0.0531329, load)
    slew = tables.bilinear(*table(inv_timing, "fall_transition"), 0.0531329, load)
    second = tables.bilinear(*table(nand_timing, "cell_rise"), slew, 0.0033887)
    assert path.stages[0].delay / NS == pytest.approx(first, abs=2e-5)
    assert path.stages[0].slew / NS == pytest.approx(slew, abs=2e-5)
    assert path.arrival / NS == pytest.approx(first + second, abs=3e-5)


# REAL RESULTS
@pytest.mark.slow
def test_a_one_stage_path_in_ngspice_is_the_nominal_table_at_its_grid_point(tmp_path):
    """The clkbuf_8 port buffer of the mapped design, launched on the kit's slew with the kit's load on its
    output, against nominal's own deck at that grid point: a second simulation of the path measurement."""
    build = ROOT / "build"
    mapped = build / "map" / "apex_spread_tt_nominal" / "mapped.v"
    cell = "sky130_fd_sc_hd__clkbuf_8"
    nominal_path = results_path(build, "tt", "nominal", cell)
    missing = [str(path) for path in (mapped, nominal_path) if not path.exists()]
    if missing:
        if os.environ.get("APEX_REAL_RESULTS") == "1":
            pytest.fail(f"APEX_REAL_RESULTS=1, but the build lacks {', '.join(missing)}")
        pytest.skip(f"no mapped design or nominal results in build/ ({missing[0]})")
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, "tt", build / "kit", write=False)
    netlist = paths.parse_netlist(mapped.read_text())
    slew, loads, _ = paths.constraints(netlist, subset)
    [buffer] = [instance for instance in netlist.instances if instance.cell == cell]
    port = next(name for name in netlist.outputs if netlist.net(name) == netlist.net(buffer.pins["X"]))
    start = next(name for name in netlist.inputs if netlist.net(name) == netlist.net(buffer.pins["A"]))
    path = paths.TimingPath("buffer", start, "fall", port, "fall", slew,
                            (paths.Stage(buffer.name, cell, "A", "X", "fall", "fall", 0.1 * NS, 0.0, 0.1 * NS),),
                            0.1 * NS)
    vectors, _ = paths.sensitising(paths.Logic(netlist, paths.functions_of(netlist, subset)), path)
    entry = paths.Timed(path, vectors)
    include = models.generate(kit, "tt", build.resolve() / "models", write=False)
    subckts = {name: paths.CellNetlist(netlists.load(build / "netlists" / "magic" / f"{name}.sp", name, "magic"),
                                       build / "netlists" / "magic" / f"{name}.sp")
               for name in {instance.cell for instance in netlist.instances}}
    deck = paths.path_deck(netlist, entry, subckts, include, ngspice_version(), loads, "tt")
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert not outcome.failures, outcome.report()
    values = outcome.results[deck.sha256]["values"]
    delay = values["p0_c1"] - values["p0_c0"]

    data = read_results(nominal_path, "nominal", {})
    group = next(item for item in data["groups"] if item["related_pin"] == "A")
    i, j = group["index_1"].index(group["kit_index_1"][2]), group["index_2"].index(group["kit_index_2"][2])
    assert group["index_2"][j] == pytest.approx(loads[port], rel=1e-9, abs=0)
    assert delay == pytest.approx(group["cell_fall"][i][j], abs=0.5 * PS)
