import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .store import Shape, read_sealed, refusal, write_sealed

MAX_ATTEMPTS = 2        # a deck that fails twice is not resubmitted
CACHE_FORMAT = "apex-spread deck result 1"
POLL = 0.2              # s between checks for a stop signal while decks run
SIGNALS = (signal.SIGINT, signal.SIGTERM)


class CacheError(Exception):
    pass


@dataclass
class Tally:
    """Decks finished by every run of this process since the command began."""
    simulated: int = 0
    cached: int = 0
    failed: int = 0

    def reset(self):
        self.simulated = self.cached = self.failed = 0


TALLY = Tally()


class Interrupted(BaseException):
    """A run stopped by SIGINT or SIGTERM. A BaseException, so that no handler of errors swallows it."""

    def __init__(self, signal_number: int):
        super().__init__(signal_number)
        self.signal_number = signal_number
        self.tally = Tally(TALLY.simulated, TALLY.cached, TALLY.failed)

    @property
    def exit_status(self) -> int:
        return 128 + self.signal_number

    def __str__(self) -> str:
        name = signal.Signals(self.signal_number).name
        tally = self.tally
        finished = tally.simulated + tally.cached + tally.failed
        return (f"stopped by {name} after {finished} deck{'' if finished == 1 else 's'} had finished "
                f"({tally.simulated} simulated, {tally.cached} from the cache, {tally.failed} failed); "
                f"a rerun resumes from the cache")


@dataclass
class Deck:
    text: str
    label: str
    transients: int = 0
    files: dict[str, Path] = field(default_factory=dict)   # linked into the run folder under these names

    @property
    def value_names(self) -> set[str]:
        return {line.split()[2] for line in self.text.splitlines() if line.startswith("* measure ")}

    @property
    def sha256(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()


@dataclass
class Failure:
    deck: Deck
    attempts: int
    message: str


@dataclass
class Outcome:
    title: str = "decks"
    results: dict[str, dict] = field(default_factory=dict)   # deck sha256: worker result
    failures: list[Failure] = field(default_factory=list)
    simulated: int = 0
    cached: int = 0

    def report(self) -> str:
        lines = [f"deck {failure.deck.sha256} ({failure.deck.label}) failed after "
                 f"{failure.attempts} attempt(s): {failure.message}" for failure in self.failures]
        return "\n".join(lines)

    def summary(self) -> str:
        total = self.cached + self.simulated + len(self.failures)
        decks = "deck" if total == 1 else "decks"
        return (f"{self.title}: {total} {decks}, {self.cached} from the cache, {self.simulated} simulated, "
                f"{len(self.failures)} failed")


# CACHE
def check_result(payload: dict, deck: Deck, refuse) -> dict:
    shape = Shape(refuse)
    if shape.get(payload, "status", str, "") != "ok":
        raise refuse(f"has status {payload['status']!r}, not 'ok'")
    shape.get(payload, "ngspice", str, "")
    shape.get(payload, "points", int, "")
    shape.get(payload, "doublings", dict, "")
    values = shape.get(payload, "values", dict, "")
    missing = sorted(deck.value_names - set(values))
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise refuse(f"lacks the value {missing[0]}{more}")
    for name, value in values.items():
        shape.check(value, float, f"values.{name}")
    return payload


def read_cache(path: Path, deck: Deck) -> dict | None:
    if not path.exists():
        return None
    refuse = refusal("cache entry", path, "inspect it, then delete it to rerun its deck", CacheError)
    payload = read_sealed(path, CACHE_FORMAT, refuse)
    if payload.get("deck_sha256") != deck.sha256:
        raise refuse(f"does not belong to deck {deck.sha256}")
    return check_result(payload, deck, refuse)


def probe(folder: Path):
    """Fails with the folder's name before any deck runs, rather than after the first deck is lost."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(prefix=".probe", dir=folder)
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(folder)) from None


class Progress:
    def __init__(self, total: int, title: str, stream=sys.stderr):
        self.total, self.done, self.title, self.stream = total, 0, title, stream
        self.lock = threading.Lock()
        self.enabled = total > 0 and stream is not None

    def step(self):
        with self.lock:
            self.done += 1
            if self.enabled:
                width = 30
                filled = width * self.done // self.total
                self.stream.write(f"\r{self.title} [{'#' * filled}{'.' * (width - filled)}] "
                                  f"{self.done}/{self.total} decks")
                if self.done == self.total:
                    self.stream.write("\n")
                self.stream.flush()

    def close(self):
        with self.lock:
            if self.enabled and 0 < self.done < self.total:
                self.stream.write("\n")
                self.stream.flush()


# STOP SIGNALS
class Stop:
    """Live worker processes and the first stop signal that arrived while they ran."""

    def __init__(self):
        self.signal_number: int | None = None
        self.closed = False
        self.lock = threading.Lock()
        self.processes: dict[int, subprocess.Popen] = {}
        self.previous = {}

    def handle(self, signal_number, frame):
        # a second signal changes nothing: the first one is already being served
        if self.signal_number is None:
            self.signal_number = signal_number

    def install(self):
        # a signal that the parent set to be ignored stays ignored, as in a background job of a script
        if threading.current_thread() is threading.main_thread():
            self.previous = {number: signal.signal(number, self.handle) for number in SIGNALS
                             if signal.getsignal(number) is not signal.SIG_IGN}

    def restore(self):
        # after a stop signal the process is on its way out, and a further signal must not break that path
        for number, handler in self.previous.items():
            signal.signal(number, handler if self.signal_number is None else signal.SIG_IGN)

    def start(self, command: list[str], **options) -> subprocess.Popen | None:
        with self.lock:
            if self.closed or self.signal_number is not None:
                return None
            process = subprocess.Popen(command, start_new_session=True, **options)
            self.processes[process.pid] = process
            return process

    def finish(self, process: subprocess.Popen):
        with self.lock:
            self.processes.pop(process.pid, None)

    def kill_all(self):
        with self.lock:
            self.closed = True
            for process in self.processes.values():
                try:
                    os.kill(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass


class Runner:
    def __init__(self, build: Path, jobs: int | None = None, worker: list[str] | None = None,
                 progress_stream=sys.stderr):
        self.cache = build.resolve() / "cache"
        self.runs = build.resolve() / "run"
        self.jobs = jobs or os.cpu_count() or 1
        self.worker = worker or [sys.executable, "-m", "apex_spread.worker"]
        self.progress_stream = progress_stream
        self.lock = threading.Lock()

    def _attempt(self, deck: Deck, attempt: int, stop: Stop) -> tuple[dict | None, str]:
        # a folder of its own, because another run may work on the same deck in the same build folder
        folder = Path(tempfile.mkdtemp(prefix=f"{deck.sha256[:16]}-{attempt}-", dir=self.runs))
        for name, source in deck.files.items():
            if not Path(source).is_file():
                return None, f"input file {source} is missing"
            (folder / name).symlink_to(Path(source).resolve())
        deck_path = folder / "deck.sp"
        deck_path.write_text(deck.text)
        result_path = folder / "result.json"
        environment = dict(os.environ, OMP_NUM_THREADS="1", APEX_RUNNER_PID=str(os.getpid()))
        package_root = str(Path(__file__).resolve().parent.parent)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [package_root, environment.get("PYTHONPATH")]))
        with open(folder / "output.txt", "w") as output:
            process = stop.start([*self.worker, str(deck_path), str(result_path)], cwd=folder, stdout=output,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
            if process is None:
                shutil.rmtree(folder)
                return None, "not started"
            returncode = process.wait()
            stop.finish(process)
        if returncode == -signal.SIGKILL and stop.closed:
            shutil.rmtree(folder, ignore_errors=True)
            return None, "stopped"
        log = (folder / "output.txt").read_text(errors="replace").strip().splitlines()
        if returncode != 0 or not result_path.is_file():
            tail = " | ".join(log[-3:]) or "no output"
            return None, f"worker exit status {returncode} in {folder}: {tail}"
        try:
            data = json.loads(result_path.read_text())
            if not isinstance(data, dict):
                raise ValueError("not an object")
            check_result(data, deck, lambda problem: CacheError(problem))
        except (ValueError, CacheError) as error:
            return None, f"worker wrote a bad result in {folder} ({str(error).splitlines()[0]})"
        return data, ""

    def _run_one(self, deck: Deck, outcome: Outcome, progress: Progress, stop: Stop):
        entry = self.cache / f"{deck.sha256}.json"
        message = ""
        for attempt in range(1, MAX_ATTEMPTS + 1):
            data, message = self._attempt(deck, attempt, stop)
            if data is not None:
                data["deck_sha256"] = deck.sha256
                write_sealed(entry, CACHE_FORMAT, data)
                with self.lock:
                    outcome.results[deck.sha256] = data
                    outcome.simulated += 1
                    TALLY.simulated += 1
                progress.step()
                return
            if stop.closed or stop.signal_number is not None:
                return
        with self.lock:
            outcome.failures.append(Failure(deck, MAX_ATTEMPTS, message))
            TALLY.failed += 1
        progress.step()

    def run(self, decks: list[Deck], title: str = "decks") -> Outcome:
        probe(self.cache)
        probe(self.runs)
        unique = list({deck.sha256: deck for deck in decks}.values())
        transients = sum(deck.transients for deck in unique)
        outcome = Outcome(title)
        progress = Progress(len(unique), f"{title}, {transients:,} transients" if transients else title,
                            self.progress_stream)

        # damaged cache entries stop the run before any deck starts
        found = {deck.sha256: read_cache(self.cache / f"{deck.sha256}.json", deck) for deck in unique}
        pending = [deck for deck in unique if found[deck.sha256] is None]
        for sha256, cached in found.items():
            if cached is not None:
                outcome.results[sha256] = cached
                outcome.cached += 1
                TALLY.cached += 1
                progress.step()

        stop = Stop()
        stop.install()
        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = {pool.submit(self._run_one, deck, outcome, progress, stop) for deck in pending}
            while futures and stop.signal_number is None:
                done, futures = wait(futures, timeout=POLL, return_when=FIRST_COMPLETED)
                for future in done:
                    future.result()
        finally:
            stop.kill_all()
            # workers already killed, so the threads still running end at once
            pool.shutdown(wait=True, cancel_futures=True)
            stop.restore()
            progress.close()
        if stop.signal_number is not None:
            raise Interrupted(stop.signal_number)
        return outcome
