import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT

DRIVER = Path(__file__).parent / "cases" / "interrupted_run.py"
START_LIMIT = 60      # s for the quick deck to finish and both ladders to start
EXIT_LIMIT = 5        # s from the signal to the exit of the run and every worker


def workers(build: Path) -> set[int]:
    found = set()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().decode(errors="replace")
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        if "apex_spread.worker" in command and str(build) in command and state != "Z":
            found.add(int(entry.name))
    return found


def start(build: Path, slow: int) -> subprocess.Popen:
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), str(DRIVER.parent)]))
    return subprocess.Popen([sys.executable, str(DRIVER), str(build), str(slow)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=environment)


def wait_for(condition, limit: float) -> bool:
    end = time.monotonic() + limit
    while time.monotonic() < end:
        if condition():
            return True
        time.sleep(0.1)
    return False


@pytest.mark.parametrize("signals, status", [((signal.SIGINT, signal.SIGINT), 130), ((signal.SIGTERM,), 143),
                                             ((signal.SIGKILL,), -signal.SIGKILL)])
def test_stop_signal_ends_every_worker_and_keeps_the_cache(tmp_path, signals, status):
    build = tmp_path / "build"
    run = start(build, 2)
    try:
        ready = wait_for(lambda: len(list((build / "cache").glob("*.json"))) == 1 and len(workers(build)) == 2,
                         START_LIMIT)
        assert ready, "the quick deck did not finish or the two ladders did not start"
        running = workers(build)
        began = time.monotonic()
        for number in signals:
            run.send_signal(number)
            time.sleep(0.1)
        _, errors = run.communicate(timeout=EXIT_LIMIT)
        assert run.returncode == status
        assert time.monotonic() - began < EXIT_LIMIT
    finally:
        run.kill()
        run.wait()
    assert wait_for(lambda: not (workers(build) & running), EXIT_LIMIT), "a worker outlived the run"
    if status < 0:
        return

    name = signal.Signals(signals[0]).name
    assert errors.splitlines() == [f"apex-spread: stopped by {name} after 1 of 3 decks had finished "
                                   f"(1 simulated, 0 from the cache); a rerun resumes from the cache"]
    leftovers = [path for path in build.rglob("*") if ".tmp" in path.name]
    assert not leftovers
    assert len(list((build / "cache").iterdir())) == 1
    assert len(list((build / "run").iterdir())) == 1

    resumed = start(build, 0)
    output, errors = resumed.communicate(timeout=START_LIMIT)
    assert resumed.returncode == 0, errors
    assert output.strip() == "interruption check: 1 deck, 1 from the cache, 0 simulated, 0 failed"
