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
