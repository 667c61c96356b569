import os

import pytest

from apex_spread import check_linear, statistical, study
from apex_spread.results import read_cells

from conftest import ROOT

BUILD = ROOT / "build"
SIX = ROOT / "study" / "cells_six.txt"
# core-hours of the full study at the measured costs, as the dry run counts it at d0130d1: a snapshot that
# fails when the study grows, while the levers of the study work item must bring it to 16
STUDY_CORE_HOURS = 101.4


def test_a_count_costs_its_transients_and_decks_at_the_command_rates():
    count = study.Count("cell", "mc", 201, 20100)
    assert count.seconds == pytest.approx(20100 * 0.0464 + 201 * 0.20, rel=1e-12, abs=0)
    check = study.Count("cell", "check-linear", 10, 1000)
    assert check.seconds == pytest.approx(1000 * 0.0952 + 10 * 0.20, rel=1e-12, abs=0)
    assert study.core_hours([count, check]) == pytest.approx((count.seconds + check.seconds) / 3600, rel=1e-12)


def test_the_table_gives_each_command_its_total_and_the_study_its_sum():
    counts = [study.Count("a", "sens", 3, 30), study.Count("b", "sens", 5, 50), study.Count("a", "mc", 2, 20)]
    lines = study.table(counts)
    assert "| all | sens | 8 | 80 |" in "\n".join(lines)
    assert lines[-1].startswith("| all | all | 10 | 100 |")


def test_a_command_without_a_deck_count_fails():
    with pytest.raises(statistical.StatisticalError, match="no deck count"):
        statistical.deck_count("check-linear", None, 200)


class Parameter:
    def __init__(self, sigma: float):
        self.sigma = sigma


class Setup:
    cell = "cell"


class Item:
    """Thirteen varied parameters and one without a variance."""
    setup = Setup()
    parameters = [Parameter(1.0) for _ in range(13)] + [Parameter(0.0)]


def test_the_deck_counts_of_one_cell_follow_its_varied_parameters():
    assert statistical.deck_count("sens", Item, 200) == 27
    assert statistical.deck_count("mc", Item, 200) == 201
    assert check_linear.planned_decks(Item) == check_linear.deck_count(13, 3)
    assert check_linear.planned_decks(Item, None) == check_linear.deck_count(13, 13)


# REAL RESULTS
@pytest.mark.slow
def test_the_full_study_stays_within_the_core_hours_that_the_levers_reach(kit, subset):
    cells = read_cells(SIX, set(subset["cells"]))
    missing = [cell for cell in cells if not (BUILD / "results" / "tt" / "nominal" / f"{cell}.json").exists()]
    if missing:
        if os.environ.get("APEX_REAL_RESULTS") == "1":
            pytest.fail(f"APEX_REAL_RESULTS=1, but build/ lacks the nominal results of {', '.join(missing)}")
        pytest.skip(f"no nominal results of the six cells in build/ (missing {missing[0]})")
    counts = study.nominal_counts(cells, kit, subset, "magic")
    counts += study.statistical_counts(cells, "tt", "magic", kit, subset, BUILD)
    hours = study.core_hours(counts)
    print("\n".join(study.table(counts)))
    assert hours <= STUDY_CORE_HOURS, hours


# PROGRESS
def test_progress_counts_the_commands_before_one_as_done():
    counts = [study.Count("a", "nominal", 2, 100), study.Count("a", "sens", 3, 300),
              study.Count("a", "mc", 5, 500), study.Count("a", "check-linear", 7, 700)]
    assert "400 transients done and 1,200 left" in study.progress(counts, "reference")
    assert "0 transients done and 1,600 left" in study.progress(counts, "nominal")
    with pytest.raises(study.StudyError, match="no study command 'compare'"):
        study.progress(counts, "compare")


# RECORD
class Include:
    sha256 = "a" * 64


NGSPICE = "ngspice-45"


def test_no_committed_study_library_is_reported_as_such(tmp_path):
    assert study.committed_state(Include(), NGSPICE, tmp_path / "none", tmp_path / "manifest.json") == \
        "no study library is committed"


def stamped(tmp_path, cells=("cell",), methods=("mc", "sens")):
    libraries, manifest = tmp_path / "liberty", tmp_path / "manifest.json"
    source = tmp_path / "samples"
    source.mkdir(exist_ok=True)
    for cell in cells:
        (source / f"{cell}.lib").write_text("library (x) {\n}\n")
    for method in methods:
        study.stamp_libraries(source, method, list(cells), "make study STUDY_CELLS=cell", libraries)
    study.write_manifest(["cell"], "make study STUDY_CELLS=cell", Include(), NGSPICE, manifest)
    return libraries, manifest


def test_a_study_is_current_until_a_part_that_made_it_changes(tmp_path, monkeypatch):
    libraries, manifest = stamped(tmp_path)
    assert (libraries / "mc" / "cell.lib").read_text().startswith("/* Study run of ")
    assert study.committed_state(Include(), NGSPICE, libraries, manifest) == \
        "2 study libraries are committed and current"

    class Other:
        sha256 = "b" * 64
    assert "stale: model include changed" in study.committed_state(Other(), NGSPICE, libraries, manifest)
    assert "stale: ngspice changed" in study.committed_state(Include(), "ngspice-46", libraries, manifest)
    changed = dict(study.MADE_FROM, **{"deck templates": ("decks/cell.sp",)})
    monkeypatch.setattr(study, "MADE_FROM", changed)
    assert "stale: deck templates changed" in study.committed_state(Include(), NGSPICE, libraries, manifest)


def test_the_writer_and_the_statistics_make_a_study_stale_too():
    files = {file for files in study.MADE_FROM.values() for file in files}
    for file in ("apex_spread/liberty.py", "apex_spread/statistical.py", "apex_spread/check_linear.py",
                 "apex_spread/netlists.py", "apex_spread/decks.py", "decks/point.sp"):
        assert file in files


@pytest.mark.parametrize("cells, methods", [(("cell", "other"), ("mc", "sens")), (("cell",), ("mc",))])
def test_libraries_that_the_manifest_does_not_name_or_lacks_fail(tmp_path, cells, methods):
    libraries, manifest = stamped(tmp_path, cells, methods)
    with pytest.raises(study.StudyError, match="against the manifest's cells"):
        study.committed_state(Include(), NGSPICE, libraries, manifest)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:40], "garbled"),
    (lambda text: text.replace('"renderer"', '"painter"'), "does not match its own sha256|records"),
])
def test_a_damaged_manifest_fails(tmp_path, damage, message):
    path = tmp_path / "manifest.json"
    study.write_manifest(["cell"], "make study", Include(), NGSPICE, path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(study.StudyError, match=message):
        study.read_manifest(path)


# VALUES
LIBRARY = """library (x) {
  cell ("c") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        ocv_sigma_cell_rise ("t") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.002");
          values ("0.0010000000, 0.0020000000", "0.0030000000, 0.0040000000");
        }
      }
    }
  }
}
"""


def test_a_study_library_holds_the_sample_values_at_every_shared_point():
    assert study.shared_differences(LIBRARY, LIBRARY) == []
    # the sample holds the last column only, and one of its values differs in the last printed digit
    sample = LIBRARY.replace('index_2 ("0.001, 0.002");', 'index_2 ("0.002");').replace(
        'values ("0.0010000000, 0.0020000000", "0.0030000000, 0.0040000000");', 'values ("0.0020000000", "0.0040000001");')
    [difference] = study.shared_differences(LIBRARY, sample)
    assert "at 0.02 ns and 0.002 pF" in difference
    # a point the study library does not hold is no difference
    other = sample.replace('index_1 ("0.01, 0.02");', 'index_1 ("0.01, 0.03");')
    assert len(study.shared_differences(LIBRARY, other)) == 0


def test_a_garbled_library_fails():
    with pytest.raises(study.StudyError, match="could not be parsed"):
        study.sigma_tables(LIBRARY[:-10])


# CHECK
def recorded_study(tmp_path, text: str = LIBRARY, include=Include(), sample_text: str | None = LIBRARY):
    libraries, manifest = tmp_path / "liberty", tmp_path / "manifest.json"
    build = tmp_path / "build"
    for method in ("mc", "sens"):
        (libraries / method).mkdir(parents=True)
        (libraries / method / "c.lib").write_text(text)
        sample = build / "sample" / "lib" / "tt" / method / "samples"
        sample.mkdir(parents=True)
        if sample_text is not None:
            (sample / "c.lib").write_text(sample_text)
    study.write_manifest(["c"], "make study", include, NGSPICE, manifest)
    return libraries, manifest, build


def check(kit, tmp_path, monkeypatch, libraries, manifest, build, rows=()):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}   reason\n" for row in ("study:miss:*", *rows)))
    monkeypatch.setattr(study.models, "generate", lambda *arguments, **options: Include())
    monkeypatch.setattr(study, "ngspice_version", lambda: NGSPICE)
    return study.check("tt", kit, build, libraries, manifest, pending, out=open(os.devnull, "w"))


def test_the_check_passes_with_no_study_library(kit, tmp_path, monkeypatch):
    assert check(kit, tmp_path, monkeypatch, tmp_path / "none", tmp_path / "manifest.json", tmp_path) == 0


def test_the_check_passes_a_current_study_that_holds_the_sample_values(kit, tmp_path, monkeypatch):
    assert check(kit, tmp_path, monkeypatch, *recorded_study(tmp_path)) == 0


def test_the_check_fails_a_study_value_that_differs_from_the_sample(kit, tmp_path, monkeypatch):
    changed = LIBRARY.replace("0.0040000000", "0.0040000001")
    assert check(kit, tmp_path, monkeypatch, *recorded_study(tmp_path, changed)) == 1


def test_a_stale_study_fails_unless_the_pending_list_holds_it(kit, tmp_path, monkeypatch):
    class Old:
        sha256 = "c" * 64
    found = recorded_study(tmp_path, include=Old())
    assert check(kit, tmp_path, monkeypatch, *found) == 1
    assert check(kit, tmp_path, monkeypatch, *found, rows=(study.STALE_ROW,)) == 0


def test_a_stale_row_beside_a_current_study_fails(kit, tmp_path, monkeypatch):
    assert check(kit, tmp_path, monkeypatch, *recorded_study(tmp_path), rows=(study.STALE_ROW,)) == 1


def test_a_missing_sample_library_or_no_shared_point_fails(kit, tmp_path, monkeypatch):
    with pytest.raises(study.StudyError, match="CI sample library .* is missing"):
        check(kit, tmp_path / "a", monkeypatch, *recorded_study(tmp_path / "a", sample_text=None))
    elsewhere = LIBRARY.replace('index_1 ("0.01, 0.02");', 'index_1 ("0.05, 0.06");')
    with pytest.raises(study.StudyError, match="shares no sigma point"):
        check(kit, tmp_path / "b", monkeypatch, *recorded_study(tmp_path / "b", sample_text=elsewhere))


def test_a_sample_library_without_sigma_compares_nothing(kit, tmp_path, monkeypatch):
    plain = "library (x) {\n  cell (\"c\") {\n  }\n}\n"
    assert check(kit, tmp_path, monkeypatch, *recorded_study(tmp_path, sample_text=plain)) == 0


def test_the_short_reports_get_the_run_on_their_first_line_and_a_missing_one_fails(tmp_path):
    for name in study.STAMPED_REPORTS:
        (tmp_path / name).write_text("| Cell | Command |\n")
    study.stamp_reports("make study STUDY_CELLS=cell", tmp_path)
    for name in study.STAMPED_REPORTS:
        first, _, rest = (tmp_path / name).read_text().partition("\n\n")
        assert first.startswith("Study run of ") and first.endswith(": make study STUDY_CELLS=cell.")
        assert rest == "| Cell | Command |\n"
    (tmp_path / "dry_run.md").unlink()
    with pytest.raises(study.StudyError, match="dry_run.md is missing"):
        study.stamp_reports("make study", tmp_path)
