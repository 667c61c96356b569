import pytest

from apex_spread import cli


def test_unknown_cell_stops_the_command(tmp_path, seeded_build, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__nocell_1\n")
    assert cli.main(["nominal", str(cells), "--build", str(seeded_build), "--dry-run"]) == 2
    assert "sky130_fd_sc_hd__nocell_1 is not a cell of the kit's library" in capsys.readouterr().err


def test_wrong_kit_name_stops_the_command(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__inv_1\n")
    assert cli.main(["nominal", str(cells), "--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_cells_file_that_is_not_utf8_ends_in_one_line(tmp_path, seeded_build, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_bytes("sky130_fd_sc_hd__inv_1  # µ\n".encode("latin-1"))
    assert cli.main(["nominal", str(cells), "--build", str(seeded_build), "--dry-run"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"apex-spread: cell list {cells} is not UTF-8 text (byte 0xb5 at offset 26)"]


@pytest.mark.parametrize("value, problem", [
    ("-1", "must be at least 1, not -1"),
    ("0", "must be at least 1, not 0"),
    ("two", "must be a whole number of workers, not 'two'"),
])
def test_worker_count_below_one_or_not_a_number_ends_in_one_line(tmp_path, capsys, value, problem):
    with pytest.raises(SystemExit) as raised:
        cli.main(["nominal", "cells.txt", "--build", str(tmp_path), "-j", value])
    assert raised.value.code == 2
    assert capsys.readouterr().err.splitlines() == [f"apex-spread nominal: argument -j/--jobs: {problem}"]
    assert not list(tmp_path.iterdir())


def test_dry_run_writes_nothing(tmp_path, seeded_build, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__inv_1\n")
    before = sorted(seeded_build.rglob("*"))
    assert cli.main(["nominal", str(cells), "--build", str(seeded_build), "--dry-run"]) == 0
    assert "sky130_fd_sc_hd__inv_1: 1 deck of" in capsys.readouterr().out
    assert sorted(seeded_build.rglob("*")) == before


def test_every_option_has_help_with_its_default(capsys):
    for command in ("nominal", "liberty"):
        with pytest.raises(SystemExit):
            cli.main([command, "--help"])
        text = " ".join(capsys.readouterr().out.split())
        for option in ("--corner", "--netlist", "--kit", "--build"):
            assert option in text
        assert "(default: tt)" in text and "(default: build)" in text and "known: sky130A" in text
        assert "(default: None)" not in text and "(default: False)" not in text
        if command == "nominal":
            assert "-j JOBS, --jobs JOBS worker processes, one ngspice deck each (default: the number" in text
            assert "--dry-run print the decks and transients that would run, and write nothing" in text
