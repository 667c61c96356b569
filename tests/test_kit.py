import pytest

from apex_spread import kit as kitmodule
from apex_spread.kit import KitError
from apex_spread.results import ResultsError, read_cells
from apex_spread.store import write_sealed

from conftest import replace_file


def test_header_matches_the_kit(subset):
    header = subset["header"]
    assert header["time_unit"] == "1ns" and header["capacitive_load_unit"] == [1.0, "pf"]
    assert [header[f"input_threshold_pct_{edge}"] for edge in ("rise", "fall")] == [50.0, 50.0]
    assert header["slew_lower_threshold_pct_rise"] == 20.0 and header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["slew_derate_from_library"] == 1.0
    assert subset["operating_conditions"]["tt_025C_1v80"]["temperature"] == 25.0
    assert ["VPWR", 1.8] in subset["voltage_map"]


def test_grids_and_functions(subset):
    pins = subset["cells"]["sky130_fd_sc_hd__a2111oi_1"]["pins"]
    assert pins["Y"]["function"] == "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"
    grid = pins["Y"]["grids"]["A1"]
    assert len(grid["index_1"]) == 7 and grid["index_1"][-1] == 1.5
    assert grid["index_2"][-1] == pytest.approx(0.0311379)


def test_area_from_lef_by_hand(kit):
    assert kitmodule.cell_area(kit, "sky130_fd_sc_hd__a2111oi_1") == pytest.approx(3.68 * 2.72)
    with pytest.raises(KitError, match="no macro"):
        kitmodule.cell_area(kit, "sky130_fd_sc_hd__nocell_1")


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kitmodule.open_kit("nokit")


def test_missing_kit_root_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kitmodule.open_kit("sky130A", tmp_path)


def test_absent_kit_liberty_fails(fake_kit, tmp_path):
    fake_kit.liberty("tt").unlink()
    with pytest.raises(KitError, match="kit Liberty .* is missing"):
        kitmodule.liberty_subset(fake_kit, "tt", tmp_path / "cache")


def test_garbled_kit_liberty_fails(fake_kit, tmp_path):
    replace_file(fake_kit.liberty("tt"), 'library ("x") {\n  time_unit : "1ns"\n')
    with pytest.raises(KitError, match="could not be parsed"):
        kitmodule.liberty_subset(fake_kit, "tt", tmp_path / "cache")


def test_garbled_subset_cache_fails(kit, subset, tmp_path):
    cache = tmp_path / "cache"
    cache.mkdir()
    entry = cache / f"liberty-{subset['sha256']}-{kitmodule.SUBSET_VERSION}.json"
    entry.write_text("{\"header\": ")
    with pytest.raises(KitError, match="garbled"):
        kitmodule.liberty_subset(kit, "tt", cache)


def test_edited_subset_cache_fails(kit, subset, tmp_path):
    entry = tmp_path / f"liberty-{subset['sha256']}-{kitmodule.SUBSET_VERSION}.json"
    write_sealed(entry, kitmodule.SUBSET_FORMAT, subset)
    entry.write_text(entry.read_text().replace('"1ns"', '"1ps"', 1))
    with pytest.raises(KitError, match="does not match its own sha256"):
        kitmodule.liberty_subset(kit, "tt", tmp_path)


def test_subset_cache_without_its_header_fails(kit, subset, tmp_path):
    entry = tmp_path / f"liberty-{subset['sha256']}-{kitmodule.SUBSET_VERSION}.json"
    write_sealed(entry, kitmodule.SUBSET_FORMAT, {key: value for key, value in subset.items() if key != "header"})
    with pytest.raises(KitError, match=f"kit subset cache {entry} lacks key header; delete it"):
        kitmodule.liberty_subset(kit, "tt", tmp_path)


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="corner"):
        kit.liberty("nocorner")


def test_cell_list(tmp_path, subset):
    known = set(subset["cells"])
    good = tmp_path / "cells.txt"
    good.write_text("# study cells\nsky130_fd_sc_hd__clkbuf_8\n\nsky130_fd_sc_hd__a2111oi_1  # five arcs\n")
    assert read_cells(good, known) == ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__a2111oi_1"]
    for text, message in (("sky130_fd_sc_hd__nocell_1\n", "not a cell"), ("# none\n", "names no cell"),
                          ("sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2\n", "one cell a line"),
                          ("sky130_fd_sc_hd__inv_1\nsky130_fd_sc_hd__inv_1\n", "twice")):
        good.write_text(text)
        with pytest.raises(ResultsError, match=message):
            read_cells(good, known)
    with pytest.raises(ResultsError, match="missing"):
        read_cells(tmp_path / "absent.txt", known)
