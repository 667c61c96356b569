import math
import sys
from pathlib import Path
from string import Template

import pytest

from apex_spread.runner import CACHE_FORMAT, MAX_ATTEMPTS, CacheError, Deck, Runner
from apex_spread.store import write_sealed

CASES = Path(__file__).parent / "cases"
TAU = 1e-9


def rc_deck(window: float, tail: str = "", label: str = "rc") -> Deck:
    text = Template((CASES / "decks" / "rc.sp").read_text()).substitute(window=f"{window:.6e}", tail=tail)
    return Deck(text=text, label=label)


def test_rc_delay_and_slew_by_hand(tmp_path):
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([rc_deck(6e-9)])
    values = outcome.results[rc_deck(6e-9).sha256]["values"]
    # 10 ps ramp: the output is a step response delayed by about half the ramp
    assert values["p0_delay"] == pytest.approx(TAU * math.log(2), rel=0.01, abs=0)
    assert values["p0_slew"] == pytest.approx(TAU * math.log(4), rel=0.01, abs=0)


@pytest.mark.parametrize("window, doublings, passes", [(0.3e-9, 3, True), (0.15e-9, None, False)])
def test_window_doublings_just_past_limit(tmp_path, window, doublings, passes):
    # the output's 80 % crossing lies 1.63 ns after the start: 0.3 ns needs three doublings, 0.15 ns four
    deck = rc_deck(window)
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    if passes:
        assert outcome.results[deck.sha256]["doublings"] == {"p0": doublings}
    else:
        assert not outcome.results
        assert "3 window doublings" in outcome.failures[0].message


def test_quitting_deck_fails_alone(tmp_path):
    good = [rc_deck(6e-9, label="first"), rc_deck(7e-9, label="second")]
    quitting = rc_deck(6e-9, tail="quit", label="quitting")
    outcome = Runner(tmp_path, jobs=2, progress_stream=None).run([good[0], quitting, good[1]])
    assert set(outcome.results) == {deck.sha256 for deck in good}
    assert [failure.deck.sha256 for failure in outcome.failures] == [quitting.sha256]
    assert quitting.sha256 in outcome.report()
    assert (tmp_path / "cache" / f"{quitting.sha256}.json").exists() is False


def test_failing_deck_is_not_resubmitted_after_two_attempts(tmp_path):
    quitting = rc_deck(6e-9, tail="quit")
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([quitting])
    assert outcome.failures[0].attempts == MAX_ATTEMPTS == 2
    attempts = sorted(path.name.rsplit("-", 1)[0] for path in (tmp_path / "run").iterdir())
    assert attempts == [f"{quitting.sha256[:16]}-1", f"{quitting.sha256[:16]}-2"]


def test_deck_failing_once_passes_on_resubmission(tmp_path):
    worker = [sys.executable, str(CASES / "flaky_worker.py")]
    deck = rc_deck(6e-9)
    outcome = Runner(tmp_path, jobs=1, worker=worker, progress_stream=None).run([deck])
    assert deck.sha256 in outcome.results and not outcome.failures


def test_cache_is_used_and_keyed_by_deck_text(tmp_path):
    deck = rc_deck(6e-9)
    first = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    second = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert (first.simulated, second.cached) == (1, 1)
    assert second.results[deck.sha256]["values"] == first.results[deck.sha256]["values"]


def test_corrupt_cache_entry_fails(tmp_path):
    deck = rc_deck(6e-9)
    (tmp_path / "cache").mkdir()
    entry = tmp_path / "cache" / f"{deck.sha256}.json"
    entry.write_text('{"status": "ok", "valu')
    with pytest.raises(CacheError, match="garbled"):
        Runner(tmp_path, jobs=1, progress_stream=None).run([deck])


def test_cache_entry_of_another_deck_fails(tmp_path):
    deck = rc_deck(6e-9)
    (tmp_path / "cache").mkdir()
    write_sealed(tmp_path / "cache" / f"{deck.sha256}.json", CACHE_FORMAT,
                 {"status": "ok", "deck_sha256": "0000", "values": {"p0_delay": 1e-9}, "ngspice": "ngspice-45",
                  "points": 1, "doublings": {}})
    with pytest.raises(CacheError, match="does not belong"):
        Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
