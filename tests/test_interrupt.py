import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT

DRIVER = Path(__file__).parent / "cases" / "interrupted_run.py"
START_LIMIT = 60      # s for the quick deck to finish and the ladders to start
EXIT_LIMIT = 5        # s from the signal to the exit of the run and every worker
LONG = "100n"         # ladder window of about 70 s
SHORT = "10n"         # ladder window of about 7 s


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
def test_stop_signal_ends_every_worker_and_keeps_the_cache(tmp_path, signals, status):
    build = tmp_path / "build"
    run = start(build, 2)
    try:
        ready = wait_for(lambda: cached(build) == 1 and len(workers(build)) == 2, START_LIMIT)
        assert ready, "the quick deck did not finish or the two ladders did not start"
        running = workers(build)
        began = time.monotonic()
        for number in signals:
            run.send_signal(number)
            time.sleep(0.1)
        output, errors = run.communicate(timeout=EXIT_LIMIT)
        assert run.returncode == status
        assert time.monotonic() - began < EXIT_LIMIT
    finally:
        run.kill()
        run.wait()
    assert wait_for(lambda: not (workers(build) & running), EXIT_LIMIT), "a worker outlived the run"
    if status < 0:
        return

    # both rounds count: the quick deck was simulated in the first and taken from the cache in the second
    name = signal.Signals(signals[0]).name
    assert output.splitlines() == ["first round: 1 deck, 0 from the cache, 1 simulated, 0 failed"]
    assert errors.splitlines() == [f"apex-spread: stopped by {name} after 2 decks had finished (1 simulated, "
                                   f"1 from the cache, 0 failed); a rerun resumes from the cache"]
    assert not [path for path in build.rglob("*") if ".tmp" in path.name]
    assert cached(build) == 1
    assert len(list((build / "run").iterdir())) == 1

    resumed = start(build, 0)
    output, errors = resumed.communicate(timeout=START_LIMIT)
    assert resumed.returncode == 0, errors
    assert output.splitlines() == ["first round: 1 deck, 1 from the cache, 0 simulated, 0 failed",
                                   "second round: 1 deck, 1 from the cache, 0 simulated, 0 failed"]


def test_stopping_one_run_leaves_another_run_of_the_same_deck_alone(tmp_path):
    build = tmp_path / "build"
    first = start(build, 1, SHORT)
    second = None
    try:
        assert wait_for(lambda: len(workers(build, first.pid)) == 1, START_LIMIT)
        second = start(build, 1, SHORT)
        assert wait_for(lambda: len(workers(build, second.pid)) == 1, START_LIMIT)
        second.send_signal(signal.SIGINT)
        assert second.wait(timeout=EXIT_LIMIT) == 130
        output, errors = first.communicate(timeout=START_LIMIT)
        assert first.returncode == 0, errors
    finally:
        for run in (first, second):
            if run:
                run.kill()
                run.wait()
    assert output.splitlines()[-1] == "second round: 2 decks, 1 from the cache, 1 simulated, 0 failed"
    assert cached(build) == 2


def test_interrupt_ignored_by_the_parent_stays_ignored(tmp_path):
    build = tmp_path / "build"
    run = start(build, 1, ignore_interrupt=True)
    try:
        assert wait_for(lambda: len(workers(build)) == 1, START_LIMIT)
        run.send_signal(signal.SIGINT)
        with pytest.raises(subprocess.TimeoutExpired):
            run.wait(timeout=1)
        run.send_signal(signal.SIGTERM)
        assert run.wait(timeout=EXIT_LIMIT) == 143
    finally:
        run.kill()
        run.wait()
