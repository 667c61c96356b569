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
    ("-1", "must be at least 1 worker, not -1"),
    ("0", "must be at least 1 worker, not 0"),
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


# ARGUMENT CHECKS
def refused(arguments: list[str], capsys) -> list[str]:
    with pytest.raises(SystemExit) as raised:
        cli.main(arguments)
    assert raised.value.code == 2
    return capsys.readouterr().err.splitlines()


@pytest.mark.parametrize("value, problem", [
    ("-1", "must be at least 0, not -1"),
    ("abc", "must be a whole number, not 'abc'"),
    ("1.5", "must be a whole number, not '1.5'"),
])
def test_seed_below_zero_or_not_a_number_ends_in_the_argument_check(tmp_path, capsys, value, problem):
    assert refused(["mc", "cells.txt", "--seed", value, "--dry-run", "--build", str(tmp_path)], capsys) == [
        f"apex-spread mc: argument --seed: {problem}"]
    assert not list(tmp_path.iterdir())


def test_seed_zero_passes_the_argument_check():
    assert cli.parser().parse_args(["mc", "cells.txt", "--seed", "0"]).seed == 0


@pytest.mark.parametrize("command", ["mc", "reference"])
@pytest.mark.parametrize("value, problem", [
    ("1.5", "must be a whole number of samples, not '1.5'"),
    ("0", "must be at least 2 samples, not 0"),
    ("1", "must be at least 2 samples, not 1"),
])
def test_sample_count_names_samples(tmp_path, capsys, command, value, problem):
    assert refused([command, "cells.txt", "--samples", value, "--build", str(tmp_path)], capsys) == [
        f"apex-spread {command}: argument --samples: {problem}"]


def test_two_samples_pass_the_argument_check():
    assert cli.parser().parse_args(["mc", "cells.txt", "--samples", "2"]).samples == 2


@pytest.mark.parametrize("value, problem", [
    ("abc", "must be a whole number of parameters or 'all', not 'abc'"),
    ("0", "must be at least 1 parameter, not 0"),
])
def test_floor_parameter_count_names_parameters(tmp_path, capsys, value, problem):
    assert refused(["check-linear", "cells.txt", "--floor-parameters", value, "--build", str(tmp_path)],
                   capsys) == [f"apex-spread check-linear: argument --floor-parameters: {problem}"]


@pytest.mark.parametrize("value, expected", [("1", 1), ("all", None)])
def test_floor_parameter_count_of_one_or_all(value, expected):
    assert cli.parser().parse_args(["check-linear", "cells.txt", "--floor-parameters", value]) \
        .floor_parameters == expected


@pytest.mark.parametrize("value", ["-0.1,1", "-.1,1", "0.1,-1"])
def test_negative_step_gets_the_step_message(tmp_path, capsys, value):
    assert refused(["check-linear", "cells.txt", "--eps", value, "--build", str(tmp_path)], capsys) == [
        f"apex-spread check-linear: argument --eps: needs two positive steps, not {value!r}"]


def test_eps_default_and_the_joined_form():
    assert cli.parser().parse_args(["check-linear", "cells.txt"]).eps == (0.1, 1.0)
    assert cli.joined(["check-linear", "c", "--eps", "-0.1,1", "--build", "-b"]) == [
        "check-linear", "c", "--eps=-0.1,1", "--build", "-b"]


def test_check_linear_help_gives_each_default_once(capsys):
    with pytest.raises(SystemExit):
        cli.main(["check-linear", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert text.count("(default: 0.1,1)") == 1
    assert text.count("(default: 3)") == 1
    assert "(0.1, 1.0)" not in text


def test_compare_help_names_the_build_folder(capsys):
    with pytest.raises(SystemExit):
        cli.main(["compare", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "(default: BUILD/reports/compare, or BUILD/sample/reports/compare with --sample)" in text
    assert cli.parser().parse_args(["compare"]).report is None
