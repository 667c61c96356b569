import contextlib
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT

DRIVER = Path(__file__).parent / "cases" / "interrupted_run.py"
LONG = "100n"         # ladder window, ten times SHORT
SHORT = "10n"         # ladder window of about 7 s on an idle core
LONG_RATIO = 10
HUNG = 900            # s; ends a measuring run that hangs, and decides nothing else


@pytest.fixture(scope="module")
def limit(tmp_path_factory) -> float:
    """Ten times the wall time of a whole driver run with one SHORT ladder, measured in this test run.

    Every wait below is this limit, so a busy machine lengthens the waits as much as the runs they wait for. No
    wait decides a test: a stop is proved by the decks that finished, never by the time it took."""
    build = tmp_path_factory.mktemp("timed") / "build"
    began = time.monotonic()
    run = start(build, 1, SHORT)
    try:
        output, errors = run.communicate(timeout=HUNG)
    finally:
        run.kill()
        run.wait()
    assert run.returncode == 0, errors
    return LONG_RATIO * (time.monotonic() - began)


def workers(build: Path, parent: int | None = None) -> set[int]:
    found = set()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().decode(errors="replace")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if "apex_spread.worker" in command and str(build) in command and fields[0] != "Z" \
                and parent in (None, int(fields[1])):
            found.add(int(entry.name))
    return found


def start(build: Path, slow: int, window: str = LONG, ignore_interrupt: bool = False) -> subprocess.Popen:
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), str(DRIVER.parent)]))

    def ignore():
        signal.signal(signal.SIGINT, signal.SIG_IGN)

    return subprocess.Popen([sys.executable, str(DRIVER), str(build), str(slow), window], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=environment,
                            preexec_fn=ignore if ignore_interrupt else None)


def wait_for(condition, limit: float) -> bool:
    end = time.monotonic() + limit
    while time.monotonic() < end:
        if condition():
            return True
        time.sleep(0.1)
    return False


def cached(build: Path) -> int:
    return len(list((build / "cache").glob("*.json")))


@pytest.mark.parametrize("signals, status", [((signal.SIGINT, signal.SIGINT), 130), ((signal.SIGTERM,), 143),
                                             ((signal.SIGKILL,), -signal.SIGKILL)])
def test_stop_signal_ends_every_worker_and_keeps_the_cache(tmp_path, limit, signals, status):
    build = tmp_path / "build"
    run = start(build, 2)
    try:
        ready = wait_for(lambda: cached(build) == 1 and len(workers(build)) == 2, limit)
        assert ready, "the quick deck did not finish or the two ladders did not start"
        running = workers(build)
        for number in signals:
            run.send_signal(number)
            time.sleep(0.1)
        output, errors = run.communicate(timeout=limit)
        assert run.returncode == status
    finally:
        run.kill()
        run.wait()
    assert wait_for(lambda: not (workers(build) & running), limit), "a worker outlived the run"

    # neither ladder finished: no cache entry, so the stop came before the slow decks ended
    assert cached(build) == 1
    if status < 0:
        return

    # both rounds count: the quick deck was simulated in the first and taken from the cache in the second
    name = signal.Signals(signals[0]).name
    assert output.splitlines() == ["first round: 1 deck, 0 from the cache, 1 simulated, 0 failed"]
    assert errors.splitlines() == [f"apex-spread: stopped by {name} after 2 decks had finished (1 simulated, "
                                   f"1 from the cache, 0 failed); a rerun resumes from the cache"]
    assert not [path for path in build.rglob("*") if ".tmp" in path.name]
    assert len(list((build / "run").iterdir())) == 1

    resumed = start(build, 0)
    output, errors = resumed.communicate(timeout=limit)
    assert resumed.returncode == 0, errors
    assert output.splitlines() == ["first round: 1 deck, 1 from the cache, 0 simulated, 0 failed",
                                   "second round: 1 deck, 1 from the cache, 0 simulated, 0 failed"]


def test_stopping_one_run_leaves_another_run_of_the_same_deck_alone(tmp_path, limit):
    build = tmp_path / "build"
    first = start(build, 1, SHORT)
    second = held = None
    try:
        # the quick deck is cached first, so that every worker of either run is a ladder
        assert wait_for(lambda: cached(build) == 1 and len(workers(build, first.pid)) == 1, limit)
        # the first run's ladder is held until the second run has stopped, so that it cannot finish first
        held = workers(build, first.pid).pop()
        os.kill(held, signal.SIGSTOP)
        second = start(build, 1, SHORT)
        assert wait_for(lambda: len(workers(build, second.pid)) == 1, limit)
        second.send_signal(signal.SIGINT)
        stopped, errors = second.communicate(timeout=limit)
        assert second.returncode == 130
        assert workers(build, first.pid) == {held}
        os.kill(held, signal.SIGCONT)
        held = None
        output, problems = first.communicate(timeout=limit)
        assert first.returncode == 0, problems
    finally:
        # a worker held before it asked to die with its runner would outlive the run, so a worker still held is
        # killed here; a stopped process keeps its pid, so the pid is still its own
        if held is not None:
            with contextlib.suppress(ProcessLookupError):
                os.kill(held, signal.SIGKILL)
        for run in (first, second):
            if run:
                run.kill()
                run.wait()

    # the second run took the quick deck from the cache twice and finished no ladder of its own
    assert errors.splitlines() == ["apex-spread: stopped by SIGINT after 2 decks had finished (0 simulated, "
                                   "2 from the cache, 0 failed); a rerun resumes from the cache"]
    assert output.splitlines()[-1] == "second round: 2 decks, 1 from the cache, 1 simulated, 0 failed"
    assert cached(build) == 2


def test_interrupt_ignored_by_the_parent_stays_ignored(tmp_path, limit):
    build = tmp_path / "build"
    run = start(build, 1, ignore_interrupt=True)
    try:
        assert wait_for(lambda: cached(build) == 1 and len(workers(build)) == 1, limit)
        run.send_signal(signal.SIGINT)
        time.sleep(0.5)
        run.send_signal(signal.SIGTERM)
        output, errors = run.communicate(timeout=limit)
        assert run.returncode == 143
    finally:
        run.kill()
        run.wait()

    # a run that served SIGINT would name it, because the first stop signal is the one reported
    assert errors.splitlines() == ["apex-spread: stopped by SIGTERM after 2 decks had finished (1 simulated, "
                                   "1 from the cache, 0 failed); a rerun resumes from the cache"]
    assert cached(build) == 1
