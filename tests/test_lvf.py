import io
import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from apex_spread import liberty, models, nominal
from apex_spread.results import ResultsError, results_path, write_results

CELL = "sky130_fd_sc_hd__a2111oi_1"
SLEWS = [1e-11, 4e-11, 1.5e-10]
LOADS = [1e-15, 3e-15, 9e-15]
SIGMA_SLEWS = SLEWS[:2]  # a sample runs a subset of the nominal axes
BASE = {"cell_rise": 1e-12, "cell_fall": 2e-12, "rise_transition": 3e-12, "fall_transition": 4e-12}
FUNCTION = "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"


def nominal_result(shift: float = 0.0) -> dict:
    groups = []
    for pin in ("A1", "B1"):
        group = {"output": "Y", "related_pin": pin, "timing_sense": "negative_unate", "timing_type": "combinational",
                 "index_1": list(SLEWS), "index_2": list(LOADS), "states": [{}], "unseen": []}
        for number, table in enumerate(liberty.TABLES):
            group[table] = [[(number + 1) * 1e-10 + i * 1e-11 + j * 1e-12 + shift for j in range(3)]
                            for i in range(3)]
        for edge in ("rise", "fall"):
            group[f"state_{edge}"] = [[0, 0, 0]] * 3
            group[f"end_{edge}"] = [[1e-8, 1e-8, 1e-8]] * 3
        groups.append(group)
    pins = {pin: {"direction": "input", "rise_capacitance": 2e-15, "fall_capacitance": 2.1e-15}
            for pin in ("A1", "A2", "B1", "C1", "D1")}
    pins["Y"] = {"direction": "output", "function": FUNCTION}
    return {"kind": "nominal", "cell": CELL, "corner": "tt", "area": 8.7584, "pins": pins, "groups": groups}


def sigma(table: str, i: int, j: int) -> float:
    return BASE[table] + i * 1e-13 + j * 1e-14


def method_result(method: str, nominal_sha256: str) -> dict:
    group = {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "timing_type": "combinational",
             "index_1": list(SIGMA_SLEWS), "index_2": list(LOADS)}
    for table in liberty.TABLES:
        group[table] = {"sigma": [[sigma(table, i, j) for j in range(len(LOADS))] for i in range(len(SIGMA_SLEWS))],
                        "mean_shift": [[0.0] * len(LOADS)] * len(SIGMA_SLEWS)}
    return {"kind": method, "cell": CELL, "corner": "tt", "options": {"samples": 200}, "groups": [group],
            "provenance": {"inputs": {}, "nominal": {"sha256": nominal_sha256}}}


@dataclass
class Tree:
    build: Path
    sample: Path
    pending: Path
    inputs: dict

    def nominal(self) -> Path:
        return results_path(self.build, "tt", "nominal", CELL)

    def method(self, method: str) -> Path:
        return results_path(self.sample, "tt", method, CELL)

    def write_nominal(self, shift: float = 0.0):
        write_results(self.nominal(), dict(nominal_result(shift), provenance={"inputs": self.inputs}))

    def write_method(self, method: str, change=None):
        data = method_result(method, json.loads(self.nominal().read_text())["sha256"])
        if change:
            change(data["groups"][0])
        write_results(self.method(method), data)

    def library(self, kit, subset, method: str = "mc") -> Path:
        liberty.run([CELL], "tt", method, "magic", kit, subset, self.build, io.StringIO(), results_root=self.sample,
                    lib_root=self.sample, pending=self.pending)
        return self.sample / "lib" / "tt" / method


@pytest.fixture
def tree(kit, tmp_path) -> Tree:
    build = tmp_path / "build"
    netlist = build / "netlists" / "magic" / f"{CELL}.sp"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt x A1 A2 B1 C1 D1 Y\n.ends\n")
    include = models.generate(kit, "tt", build.resolve() / "models")
    inputs = nominal.input_digests(kit, "tt", include, netlist)
    pending = tmp_path / "pending"
    pending.write_text("study:command:mc   not built yet\n"
                       "study:sigma:*   arcs whose sigma misses at an unseen point\n")
    result = Tree(build, build / "sample", pending, inputs)
    result.write_nominal()
    for method in ("mc", "sens"):
        result.write_method(method)
    return result


def timing_groups(folder: Path) -> dict[str, object]:
    cell = parse_liberty((folder / "samples" / f"{CELL}.lib").read_text()).get_groups("cell")[0]
    pin = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Y"][0]
    return {group["related_pin"].value: group for group in pin.get_groups("timing")}


# READ BACK
@pytest.mark.parametrize("method", ["mc", "sens"])
def test_sigma_tables_read_back(kit, subset, tree, method):
    folder = tree.library(kit, subset, method)
    groups = timing_groups(folder)
    for table in liberty.TABLES:
        entry = groups["A1"].get_groups(f"ocv_sigma_{table}")[0]
        assert entry["sigma_type"].value == "early_and_late"
        assert entry.get_array("index_1").tolist() == [[0.01, 0.04]]
        assert entry.get_array("index_2").tolist() == [[0.001, 0.003, 0.009]]
        expected = numpy.array([[sigma(table, i, j) * 1e9 for j in range(3)] for i in range(2)])
        assert entry.get_array("values") == pytest.approx(expected, abs=1e-10)
    assert groups_with_sigma(groups) == ["A1"]
    text = (folder / "cells" / f"{CELL}.lib").read_text()
    assert f"/* no {method} sigma tables: the {method} results hold no sigma for this arc */" in text
    assert "del_1_2_3" in (folder / "header.lib").read_text()


def test_unit_conversion_by_hand(kit, subset, tree):
    text = (tree.library(kit, subset) / "cells" / f"{CELL}.lib").read_text()
    fall = text[text.index("ocv_sigma_cell_fall"):text.index("ocv_sigma_rise_transition")]
    # 40 ps and 3 fF are 0.04 ns and 0.003 pF; cell_fall sigma there is 2 + 0.1 + 0.01 ps
    assert 'index_1 ("0.0100000000, 0.0400000000");' in fall
    assert 'index_2 ("0.0010000000, 0.0030000000, 0.0090000000");' in fall
    assert '"0.0021000000, 0.0021100000, 0.0021200000"' in fall


# PENDING ROWS
def test_pending_row_leaves_out_the_group(kit, subset, tree):
    row = f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rise"
    tree.pending.write_text(tree.pending.read_text() + f"{row}   1.7 ps at interval (5,5), run: make check-sigma\n")
    folder = tree.library(kit, subset)
    assert not groups_with_sigma(timing_groups(folder))
    assert f"/* no mc sigma tables while pending: {row} */" in (folder / "cells" / f"{CELL}.lib").read_text()


def groups_with_sigma(groups: dict) -> list[str]:
    return [pin for pin, group in groups.items() if group.get_groups("ocv_sigma_cell_rise")]


REASON = "1.7 ps at interval (5,5), run: make check-sigma"


@pytest.mark.parametrize("row, message", [
    (f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rize   {REASON}", "garbled"),
    (f"study:sigma:{CELL}/A1/negative_unate/cell_rise   {REASON}", "garbled"),
    (f"study:sigma:{CELL}/A1-Y/unate/cell_rise   {REASON}", "garbled"),
    (f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rise", "garbled reason"),
    (f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rise   misses", "garbled reason"),
    (f"study:sigma:sky130_fd_sc_hd__nand9_1/A-Y/negative_unate/cell_rise   {REASON}", "not a cell of the kit"),
    (f"study:sigma:{CELL}/B2-Y/negative_unate/cell_rise   {REASON}", "names no timing group"),
    (f"study:sigma  {REASON}", "garbled"),
])
def test_garbled_pending_row_fails(kit, subset, tree, row, message):
    tree.pending.write_text(tree.pending.read_text() + row + "\n")
    with pytest.raises(ResultsError, match=message):
        tree.library(kit, subset)


def test_project_pending_list_reads(subset):
    assert isinstance(liberty.pending_sigma(liberty.PENDING, set(subset["cells"])), dict)


def test_missing_pending_list_fails(kit, subset, tree):
    tree.pending.unlink()
    with pytest.raises(ResultsError, match="pending list .* is missing"):
        tree.library(kit, subset)


# CHAIN
def test_nominal_rerun_after_mc_is_refused(kit, subset, tree):
    assert groups_with_sigma(timing_groups(tree.library(kit, subset))) == ["A1"]
    tree.write_nominal(shift=1e-13)
    with pytest.raises(ResultsError, match=r"^results file \S+ is stale: .*; rerun apex-spread mc$"):
        tree.library(kit, subset)


def test_missing_and_garbled_method_results_fail(kit, subset, tree):
    path = tree.method("mc")
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ResultsError, match="is garbled .*rerun apex-spread mc"):
        tree.library(kit, subset)
    path.unlink()
    with pytest.raises(ResultsError, match="is missing; rerun apex-spread mc"):
        tree.library(kit, subset)


@pytest.mark.parametrize("method", ["mc", "sens"])
def test_missing_full_results_name_the_sample_results_beside_them(kit, subset, tree, method):
    full = results_path(tree.build, "tt", method, CELL)

    def library():
        liberty.run([CELL], "tt", method, "magic", kit, subset, tree.build, io.StringIO(), pending=tree.pending)

    with pytest.raises(ResultsError) as raised:
        library()
    assert str(raised.value) == (f"results file {full} is missing; {method} results of the CI sample exist in "
                                 f"{tree.method(method)}, which liberty reads with --sample FILE")
    tree.method(method).unlink()
    with pytest.raises(ResultsError, match=f"^results file {full} is missing; rerun apex-spread {method} to "):
        library()


# LIMITS
def set_sigma(value):
    return lambda group: group["cell_fall"]["sigma"][1].__setitem__(2, value)


@pytest.mark.parametrize("change, message", [
    (set_sigma(-1e-18), r"sigma -1e-18 s at groups\[0\].cell_fall.sigma\[1\]\[2\]"),
    (lambda group: group["index_1"].__setitem__(1, 4.0001e-11), "not a value of the nominal axis"),
    (lambda group: group.__setitem__("related_pin", "C1"), "arc C1-Y/negative_unate"),
    (lambda group: group.pop("rise_transition"), "lacks key groups"),
    (lambda group: group["fall_transition"]["sigma"].pop(), "1 rows at groups"),
])
def test_bad_sigma_is_refused(kit, subset, tree, change, message):
    tree.write_method("mc", change)
    with pytest.raises(ResultsError, match=message):
        tree.library(kit, subset)


def test_zero_sigma_is_kept(kit, subset, tree):
    tree.write_method("mc", set_sigma(0.0))
    folder = tree.library(kit, subset)
    values = timing_groups(folder)["A1"].get_groups("ocv_sigma_cell_fall")[0].get_array("values")
    assert values[1][2] == 0.0


def test_sigma_past_the_largest_double_is_refused(kit, subset, tree):
    tree.write_method("mc", set_sigma(123.25))
    path = tree.method("mc")
    path.write_text(path.read_text().replace("123.25", "1.8e308"))
    with pytest.raises(ResultsError, match="garbled .*non-finite number 1.8e308"):
        tree.library(kit, subset)


# OPENSTA
STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [get_ports out]
set_input_transition 0.04 [get_ports in]
set_load 0.003 [get_ports out]
set sta_pocv_mode normal
report_checks -rise_to [get_ports out] -fields variation -digits 6
report_checks -fall_to [get_ports out] -fields variation -digits 6
"""
NETLIST = f"""\
module top (in, out);
  input in;
  output out;
  {CELL} u1 (.A1(in), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(out));
endmodule
"""


def test_opensta_reads_the_merged_library(kit, subset, tree, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH; the LVF library cannot be checked")
    folder = tree.library(kit, subset)

    # merged as make liberty merges it
    library = tmp_path / "apex_spread_tt_mc.lib"
    library.write_text("".join((folder / name).read_text()
                               for name in ("header.lib", f"cells/{CELL}.lib", "footer.lib")))
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "lvf.tcl"
    script.write_text(STA_SCRIPT.format(library=library, netlist=netlist))
    process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                             timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.IGNORECASE), output

    # A1 falling gives Y rising, so the first report is cell_rise and the second cell_fall
    sigmas = [float(value) for value in re.findall(r"^\s*([0-9.]+)\s+sigma\s*$", output, re.MULTILINE)]
    assert sigmas == pytest.approx([sigma("cell_rise", 1, 1) * 1e9, sigma("cell_fall", 1, 1) * 1e9], abs=1e-6), output


# CHECK-LINEAR COMMENT
def linear_point(table: str, slew: float, load: float, reasons=(), interval=None, pin: str = "A1") -> dict:
    return {"group": 0 if pin == "A1" else 1, "output": "Y", "related_pin": pin, "timing_sense": "negative_unate",
            "table": table, "kind": "unseen" if interval else "grid", "state": 0, "slew": slew, "load": load,
            "interval": interval, "flagged": bool(reasons), "reasons": list(reasons), "pairs": [],
            "quadrature_shift": 0.05e-12 if reasons else 0.0}


def pair_reason(parameter: str, kind: str, shift: float) -> dict:
    return {"parameter": parameter, "class": kind, "rule": "", "ratio": 100.0, "shift": shift, "share": 0.5,
            "reason": f"{parameter} {kind}: it carries 50 % of the point's sum of S² + 2R²"}


HIDDEN = {"parameter": None, "class": None, "rule": None, "ratio": None, "shift": 1.978e-13, "share": None,
          "reason": "the pairs that flag nothing may together hide a sigma shift of 0.1978 ps"}
UNFLAGGED = [linear_point(table, slew, LOADS[0]) for table in liberty.TABLES for slew in SIGMA_SLEWS]
FLAGGED = [
    linear_point("cell_rise", SLEWS[0], LOADS[0]),
    linear_point("cell_fall", SLEWS[1], LOADS[1], [pair_reason("stat_sw_polycd", "departs (odd part)", 2.317e-12),
                                                    pair_reason(f"{CELL}/X9/mismatch_z", "unresolved", 2.77e-15)]),
    linear_point("rise_transition", 2.5e-11, 2e-15, [HIDDEN], interval=[0, 1]),
]


def linear_path(tree: Tree) -> Path:
    return results_path(tree.sample, "tt", "check-linear", CELL)


def write_linear(tree: Tree, points: list[dict], sens_sha256: str | None = None):
    sealed = sens_sha256 or json.loads(tree.method("sens").read_text())["sha256"]
    write_results(linear_path(tree), {
        "kind": "check-linear", "cell": CELL, "corner": "tt", "points": points,
        "provenance": {"inputs": tree.inputs, "sens": {"sha256": sealed, "decks": []}}})


def linear_comment(folder: Path, pin: str) -> str | None:
    """The check-linear comment of one timing group, with its line breaks and indent folded to spaces."""
    text = (folder / "cells" / f"{CELL}.lib").read_text()
    group = [part for part in text.split("timing () {")[1:] if f'related_pin : "{pin}";' in part][0]
    found = re.findall(r"/\* (check-linear.*?) \*/", group, re.DOTALL)
    assert len(found) <= 1, group
    return " ".join(found[0].split()) if found else None


def test_flagged_points_are_listed(kit, subset, tree):
    write_linear(tree, FLAGGED)
    note = linear_comment(tree.library(kit, subset, "sens"), "A1")
    assert note.startswith("check-linear judged 3 points of this group.")
    assert "In cell_rise it judged 1 of the 6 table points that sens computed, at (10 ps, 1 fF)." in note
    assert "In rise_transition it judged 1 unseen point, at (25 ps, 2 fF) in interval (0, 1)." in note
    assert "The other points were not checked." in note
    assert ("2 of the 3 judged points were flagged. The sensitivity sigma at these points is not trusted, because "
            "the linear assumption failed there or could not be shown.") in note
    assert ("cell_fall at (40 ps, 3 fF), sigma change by quadrature +0.05 ps: stat_sw_polycd departs (odd part), "
            f"polynomial sigma shift 2.32 ps {CELL}/X9/mismatch_z unresolved, polynomial sigma shift 0.00277 ps") in note
    assert ("rise_transition at (25 ps, 2 fF), unseen in interval (0, 1), sigma change by quadrature +0.05 ps: the "
            "pairs that flag nothing may together hide a sigma shift of 0.198 ps") in note
    assert "cell_rise at (10 ps, 1 fF):" not in note


def test_judged_group_without_flags_says_so(kit, subset, tree):
    write_linear(tree, UNFLAGGED)
    note = linear_comment(tree.library(kit, subset, "sens"), "A1")
    assert ("In each of cell_rise, cell_fall, rise_transition and fall_transition it judged 2 of the 6 table points "
            "that sens computed, at (10 ps, 1 fF) and (40 ps, 1 fF).") in note
    assert note.endswith("The other points were not checked. None of the 8 judged points was flagged.")


def test_unjudged_group_and_cell_without_result_are_not_checked(kit, subset, tree):
    write_linear(tree, UNFLAGGED)
    folder = tree.library(kit, subset, "sens")
    assert linear_comment(folder, "B1").startswith("check-linear: not checked. The check-linear result of this cell "
                                                   "judges other timing groups only")
    assert groups_with_sigma(timing_groups(folder)) == ["A1"]

    linear_path(tree).unlink()
    folder = tree.library(kit, subset, "sens")
    for pin in ("A1", "B1"):
        note = linear_comment(folder, pin)
        assert note.startswith("check-linear: not checked. There is no check-linear result for this cell")
        assert "flagged" not in note


def test_pending_group_keeps_its_comment(kit, subset, tree):
    write_linear(tree, FLAGGED)
    row = f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rise"
    tree.pending.write_text(tree.pending.read_text() + f"{row}   {REASON}\n")
    folder = tree.library(kit, subset, "sens")
    assert not groups_with_sigma(timing_groups(folder))
    assert "2 of the 3 judged points were flagged" in linear_comment(folder, "A1")


def replace_in_linear(old: str, new: str):
    def change(tree: Tree):
        path = linear_path(tree)
        path.write_text(path.read_text().replace(old, new, 1))
    return change


def rewrite_sens(tree: Tree):
    tree.write_method("sens", set_sigma(1e-12))


@pytest.mark.parametrize("change, message", [
    (lambda tree: linear_path(tree).write_text(linear_path(tree).read_text()[:-40]), "is garbled"),
    (replace_in_linear('"stat_sw_polycd"', '"stat_sw_activecd"'), "does not match its own sha256"),
    (lambda tree: write_linear(tree, FLAGGED, "0" * 64), r"made from another sens result \(000000000000 against"),
    (rewrite_sens, "made from another sens result"),
    (lambda tree: write_linear(tree, []), "judges no point"),
    (lambda tree: write_linear(tree, [dict(FLAGGED[1], reasons=[])]), r"holds flagged True at points\[0\].flagged"),
    (lambda tree: write_linear(tree, [linear_point("cell_rise", SLEWS[2], LOADS[0])]), "not a point of the sens"),
    (lambda tree: write_linear(tree, [linear_point("cell_rise", SLEWS[0], LOADS[0], pin="B1")]),
     "arc B1-Y/negative_unate .* holds no sigma"),
])
def test_damaged_or_foreign_linear_result_fails(kit, subset, tree, change, message):
    write_linear(tree, FLAGGED)
    change(tree)
    with pytest.raises(ResultsError, match=message):
        tree.library(kit, subset, "sens")


@pytest.mark.parametrize("method", ["mc", "nominal"])
def test_other_libraries_carry_no_linearity_comment(kit, subset, tree, method):
    write_linear(tree, FLAGGED)
    folder = tree.library(kit, subset, method)
    assert "check-linear" not in (folder / "samples" / f"{CELL}.lib").read_text()


def test_comment_stays_liberty_legal(kit, subset, tree):
    name = f"{CELL}/X9/odd*/name_with_Δ_" + "long_" * 30
    write_linear(tree, [linear_point("cell_fall", SLEWS[1], LOADS[1], [pair_reason(name, "unresolved", 1e-12)])])
    folder = tree.library(kit, subset, "sens")
    text = (folder / "samples" / f"{CELL}.lib").read_text()
    assert text.isascii()
    start = text.index("/* check-linear judged")
    end = text.index("*/", start) + 2
    assert text[start:end].count("/*") == 1
    assert "unresolved, polynomial sigma shift 1 ps */" in text[start:end]
    assert max(len(line) for line in text[start:end].splitlines()) <= 110
    assert groups_with_sigma(timing_groups(folder)) == ["A1"]
