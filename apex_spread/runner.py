import hashlib
import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

MAX_ATTEMPTS = 2  # a deck that fails twice is not resubmitted


class CacheError(Exception):
    pass


@dataclass
class Deck:
    text: str
    label: str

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
    results: dict[str, dict] = field(default_factory=dict)   # deck sha256: worker result
    failures: list[Failure] = field(default_factory=list)
    simulated: int = 0
    cached: int = 0

    def report(self) -> str:
        lines = [f"deck {failure.deck.sha256} ({failure.deck.label}) failed after "
                 f"{failure.attempts} attempt(s): {failure.message}" for failure in self.failures]
        return "\n".join(lines)


def read_cache(path: Path, sha256: str) -> dict | None:
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CacheError(f"cache entry {path} is garbled ({error}); delete it to rerun the deck") from None
    if not isinstance(data, dict) or data.get("status") != "ok" or data.get("deck_sha256") != sha256 \
            or not isinstance(data.get("values"), dict):
        raise CacheError(f"cache entry {path} does not belong to deck {sha256}; delete it to rerun the deck")
    return data


class Progress:
    def __init__(self, total: int, stream=sys.stderr):
        self.total, self.done, self.stream = total, 0, stream
        self.lock = threading.Lock()
        self.enabled = total > 0 and stream is not None

    def step(self):
        with self.lock:
            self.done += 1
            if self.enabled:
                width = 30
                filled = width * self.done // self.total
                self.stream.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {self.done}/{self.total} decks")
                if self.done == self.total:
                    self.stream.write("\n")
                self.stream.flush()


class Runner:
    def __init__(self, build: Path, jobs: int | None = None, worker: list[str] | None = None,
                 progress_stream=sys.stderr):
        self.cache = build.resolve() / "cache"
        self.runs = build.resolve() / "run"
        self.jobs = jobs or os.cpu_count() or 1
        self.worker = worker or [sys.executable, "-m", "apex_spread.worker"]
        self.progress_stream = progress_stream

    def _attempt(self, deck: Deck, attempt: int) -> tuple[dict | None, str]:
        folder = self.runs / f"{deck.sha256[:16]}-{attempt}"
        folder.mkdir(parents=True, exist_ok=True)
        deck_path = folder / "deck.sp"
        deck_path.write_text(deck.text)
        result_path = folder / "result.json"
        result_path.unlink(missing_ok=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        package_root = str(Path(__file__).resolve().parent.parent)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [package_root, environment.get("PYTHONPATH")]))
        with open(folder / "output.txt", "w") as output:
            process = subprocess.run([*self.worker, str(deck_path), str(result_path)], cwd=folder,
                                     stdout=output, stderr=subprocess.STDOUT, env=environment)
        log = (folder / "output.txt").read_text(errors="replace").strip().splitlines()
        if process.returncode != 0 or not result_path.is_file():
            tail = " | ".join(log[-3:]) or "no output"
            return None, f"worker exit status {process.returncode}: {tail}"
        try:
            data = json.loads(result_path.read_text())
        except json.JSONDecodeError as error:
            return None, f"worker wrote a garbled result ({error})"
        return data, ""

    def _run_one(self, deck: Deck, outcome: Outcome, progress: Progress):
        entry = self.cache / f"{deck.sha256}.json"
        cached = read_cache(entry, deck.sha256)
        if cached is not None:
            outcome.results[deck.sha256] = cached
            outcome.cached += 1
            progress.step()
            return
        message = ""
        for attempt in range(1, MAX_ATTEMPTS + 1):
            data, message = self._attempt(deck, attempt)
            if data is not None:
                data["deck_sha256"] = deck.sha256
                temporary = entry.with_name(entry.name + f".tmp{threading.get_ident()}")
                temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
                os.replace(temporary, entry)
                outcome.results[deck.sha256] = data
                outcome.simulated += 1
                progress.step()
                return
        outcome.failures.append(Failure(deck, MAX_ATTEMPTS, message))
        progress.step()

    def run(self, decks: list[Deck]) -> Outcome:
        self.cache.mkdir(parents=True, exist_ok=True)
        unique = list({deck.sha256: deck for deck in decks}.values())
        outcome = Outcome()

        # garbled cache entries stop the run before any deck starts
        for deck in unique:
            read_cache(self.cache / f"{deck.sha256}.json", deck.sha256)

        progress = Progress(len(unique), self.progress_stream)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for future in [pool.submit(self._run_one, deck, outcome, progress) for deck in unique]:
                future.result()
        return outcome
