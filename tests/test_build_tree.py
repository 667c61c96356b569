import json
import os
import shutil
import subprocess
import sys

import pytest

from apex_spread import cli
from apex_spread.results import results_path
from apex_spread.store import write_sealed

from conftest import INVERTER as CELL, ROOT, copy_tree


@pytest.fixture
def tree(inv_tree):
    return inv_tree


def copy(tree, destination):
    return copy_tree(tree, destination)


def nominal(top, capsys) -> tuple[int, str, str]:
    status = cli.main(["nominal", str(top / "cells.txt"), "--build", str(top / "build"), "-j", "2"])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def liberty(top, capsys) -> tuple[int, str, str]:
    status = cli.main(["liberty", str(top / "cells.txt"), "--build", str(top / "build")])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


# MOVED TREE
def test_moved_tree_simulates_nothing(tree, tmp_path, capsys):
    moved = tmp_path / "elsewhere" / "deeper"
    moved.parent.mkdir()
    shutil.move(copy(tree, tmp_path / "first"), moved)
    status, out, err = nominal(moved, capsys)
    assert status == 0, err
    assert "nominal round 1: 1 deck, 1 from the cache, 0 simulated, 0 failed" in out
    assert "nominal round 2 (refinement): 1 deck, 1 from the cache, 0 simulated, 0 failed" in out
    assert liberty(moved, capsys)[0] == 0


def test_kit_through_another_path_simulates_nothing(tree, tmp_path, capsys, monkeypatch):
    top = copy(tree, tmp_path / "top")
    (tmp_path / "pdk").symlink_to(os.environ["PDK_ROOT"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, out, err = nominal(top, capsys)
    assert status == 0, err
    assert out.count(" 1 from the cache, 0 simulated, 0 failed") == 2
    assert liberty(top, capsys)[0] == 0


def test_run_and_model_folders_elsewhere_still_run(tree, tmp_path, capsys):
    top = copy(tree, tmp_path / "top")
    for name in ("run", "models"):
        (tmp_path / "elsewhere" / name).mkdir(parents=True)
        shutil.rmtree(top / "build" / name)
        (top / "build" / name).symlink_to(tmp_path / "elsewhere" / name)
    entries = sorted((top / "build" / "cache").iterdir())
    entries[0].unlink()
    status, out, err = nominal(top, capsys)
    assert status == 0, err
    assert "1 deck, 0 from the cache, 1 simulated, 0 failed" in out
    assert "1 deck, 1 from the cache, 0 simulated, 0 failed" in out
    assert sorted((top / "build" / "cache").iterdir()) == entries


# DAMAGED CACHE ENTRIES
def tenfold(payload):
    name = sorted(payload["values"])[0]
    payload["values"][name] *= 10
    return payload, False, "does not match its own sha256"


def not_a_number(payload):
    payload["values"][sorted(payload["values"])[0]] = float("nan")
    return payload, False, "non-finite number NaN"


def without_values(payload):
    del payload["values"]
    return payload, True, "lacks key values"


def without_one_value(payload):
    name = sorted(payload["values"])[0]
    del payload["values"][name]
    return payload, True, f"lacks the value {name}"


def damage(path, change):
    entry = json.loads(path.read_text())
    payload, reseal, problem = change(entry["payload"])
    if reseal:
        write_sealed(path, entry["format"], payload)
    else:
        path.write_text(json.dumps(dict(entry, payload=payload), indent=1))
    return problem


@pytest.mark.parametrize("change", [tenfold, not_a_number, without_values, without_one_value])
def test_damaged_cache_entry_stops_the_run_by_name(tree, tmp_path, capsys, change):
    top = copy(tree, tmp_path / "top")
    entry = sorted((top / "build" / "cache").iterdir())[0]
    problem = damage(entry, change)
    before = entry.read_bytes(), sorted((top / "build" / "run").iterdir())
    status, out, err = nominal(top, capsys)
    assert status == 2
    assert err.splitlines() == [err.strip()] and err.startswith(f"apex-spread: cache entry {entry} ")
    assert problem in err and "delete it to rerun its deck" in err
    assert (entry.read_bytes(), sorted((top / "build" / "run").iterdir())) == before


# DAMAGED RESULTS
def short_row(payload):
    row = payload["groups"][0]["cell_rise"][0]
    row.pop()
    return payload, True, f"holds {len(row)} values at groups[0].cell_rise[0], where {len(row) + 1} belong"


def table_not_a_number(payload):
    payload["groups"][0]["cell_rise"][1][2] = float("nan")
    return payload, False, "non-finite number NaN"


def table_tenfold(payload):
    payload["groups"][0]["cell_rise"][1][2] *= 10
    return payload, False, "does not match its own sha256"


def without_groups(payload):
    del payload["groups"]
    return payload, True, "lacks key groups"


@pytest.mark.parametrize("change", [table_tenfold, table_not_a_number, without_groups, short_row])
def test_damaged_results_file_stops_liberty_by_name(tree, tmp_path, capsys, change):
    top = copy(tree, tmp_path / "top")
    path = results_path(top / "build", "tt", "nominal", CELL)
    problem = damage(path, change)
    status, out, err = liberty(top, capsys)
    assert status == 2
    assert err.splitlines() == [err.strip()] and err.startswith(f"apex-spread: results file {path} ")
    assert problem in err and err.strip().endswith("rerun apex-spread nominal to rebuild it")
    assert not (top / "build" / "lib").exists()


# READ-ONLY FOLDERS
def unprivileged(arguments: list[str]) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "apex_spread", *arguments]
    if os.geteuid() == 0:
        # root writes through permission bits, so the run drops that capability
        command = ["setpriv", "--bounding-set=-dac_override,-dac_read_search",
                   "--inh-caps=-dac_override,-dac_read_search", *command]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)


def read_only(folder, arguments: list[str]) -> subprocess.CompletedProcess:
    """The command run without the right to write through folder's permission bits, with folder read-only."""
    folder.chmod(0o555)
    try:
        return unprivileged(arguments)
    finally:
        folder.chmod(0o755)


def test_read_only_build_folder_ends_in_one_line(tree, tmp_path):
    top = tmp_path / "top"
    (top / "build").mkdir(parents=True)
    shutil.copytree(tree / "build" / "kit", top / "build" / "kit")
    run = read_only(top / "build", ["nominal", str(tree / "cells.txt"), "--build", str(top / "build")])
    assert run.returncode == 2
    assert run.stderr.splitlines() == [f"apex-spread: cannot use {top / 'build' / 'models'}: Permission denied"]


def test_read_only_library_folder_names_the_file_that_was_asked_for(tree, tmp_path, capsys):
    top = copy(tree, tmp_path / "top")
    assert liberty(top, capsys)[0] == 0
    folder = top / "build" / "lib" / "tt" / "nominal"
    run = read_only(folder, ["liberty", str(top / "cells.txt"), "--build", str(top / "build")])
    assert run.returncode == 2
    assert run.stderr.splitlines() == [f"apex-spread: cannot use {folder / 'header.lib'}: Permission denied"]
    assert not [path for path in folder.rglob("*") if ".tmp" in path.name]


def test_unwritable_cache_stops_before_any_deck(tree, tmp_path):
    top = copy(tree, tmp_path / "top")
    cache = top / "build" / "cache"
    for entry in cache.iterdir():
        entry.unlink()
    shutil.rmtree(top / "build" / "run")
    run = read_only(cache, ["nominal", str(top / "cells.txt"), "--build", str(top / "build")])
    assert run.returncode == 2
    assert run.stderr.splitlines() == [f"apex-spread: cannot use {cache}: Permission denied"]
    assert not (top / "build" / "run").exists()
