import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "map" / "run_map.py"
CELLS = ROOT / "tests" / "cases" / "map_cells.lib"


def run_map(*arguments) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(DRIVER), *map(str, arguments)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def without(text: str, *cells: str) -> str:
    for cell in cells:
        text, count = re.subn(r'  /\* [A-Z ]+ \*/\n  cell \("%s"\) \{.*?\n  \}\n\n?' % cell, "", text, flags=re.S)
        assert count == 1, cell
    return text


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The design mapped onto the hand-written library, and its run."""
    report = tmp_path_factory.mktemp("map") / "report.md"
    result = run_map(CELLS, "--report", report)
    return result, report, report.parent / CELLS.stem / "mapped.v"


# GOOD LIBRARY
def test_good_library_passes(mapped):
    result, report, netlist = mapped
    assert result.returncode == 0, result.stderr
    text = report.read_text()
    assert "| Result | PASS |" in text
    # four full adders from extract_fa and one buffer for select_out, besides ABC's gates
    for row in ("| map_fa | 4 |", "| map_buf | 1 |"):
        assert row in text
    assert re.search(r"\| map_nand2 \| [1-9]", text) and re.search(r"\| map_inv \| [1-9]", text)
    assert "equivalent to the RTL" in text
    assert "$_" not in netlist.read_text()


def test_netlist_given_back_passes(mapped, tmp_path):
    _, _, netlist = mapped
    result = run_map(CELLS, "--netlist", netlist, "--report", tmp_path / "report.md")
    assert result.returncode == 0, result.stderr


# INCOMPLETE LIBRARIES
@pytest.mark.parametrize("cells, gap", [
    (("map_nand2", "map_nor2"), "no two-input cell of the AND or OR kind"),
    (("map_inv",), "no inverter"),
    (("map_buf",), "no buffer"),
])
def test_missing_cell_fails(tmp_path, cells, gap):
    liberty = tmp_path / "incomplete.lib"
    liberty.write_text(without(CELLS.read_text(), *cells))
    result = run_map(liberty, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "could not be mapped" in result.stderr and gap in result.stderr
    assert "| Result | FAIL |" in (tmp_path / "report.md").read_text()


def test_missing_library_fails(tmp_path):
    result = run_map(tmp_path / "absent.lib", "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_garbled_library_fails(tmp_path):
    text = CELLS.read_text()
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(text[: len(text) // 2])
    result = run_map(liberty, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "could not be parsed" in result.stderr


# TAMPERED NETLISTS
def tampered(netlist: Path, folder: Path, old: str, new: str) -> Path:
    text = netlist.read_text()
    assert old in text
    changed = folder / "tampered.v"
    changed.write_text(text.replace(old, new, 1))
    return changed


def test_planted_wrong_cell_fails_the_proof(mapped, tmp_path):
    # a NOR2 in place of a NAND2 is still a library cell, so only the proof can catch it
    _, _, netlist = mapped
    changed = tampered(netlist, tmp_path, "map_nand2 ", "map_nor2 ")
    result = run_map(CELLS, "--netlist", changed, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "SAT proof finished - model found: FAIL!" in result.stderr


def test_cell_outside_library_fails(mapped, tmp_path):
    _, _, netlist = mapped
    changed = tampered(netlist, tmp_path, "map_nand2 ", "map_and2 ")
    result = run_map(CELLS, "--netlist", changed, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "map_and2" in result.stderr and "not part of the design" in result.stderr


def test_generic_logic_fails(mapped, tmp_path):
    _, _, netlist = mapped
    text = netlist.read_text()
    match = re.search(r"  map_inv (\S+) \(\n    \.A\(([^)]+)\),\n    \.Y\(([^)]+)\)\n  \);\n", text)
    assert match
    changed = tmp_path / "generic.v"
    changed.write_text(text.replace(match.group(0), f"  assign {match.group(3)} = ~{match.group(2)};\n", 1))
    result = run_map(CELLS, "--netlist", changed, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "select" in result.stderr


def test_dropped_cell_fails(mapped, tmp_path):
    _, _, netlist = mapped
    text = netlist.read_text()
    match = re.search(r"  map_inv \S+ \(\n.*?\n  \);\n", text, flags=re.S)
    assert match
    changed = tmp_path / "dropped.v"
    changed.write_text(text.replace(match.group(0), "", 1))
    result = run_map(CELLS, "--netlist", changed, "--report", tmp_path / "report.md")
    assert result.returncode == 1
    assert "has no driver" in result.stderr
