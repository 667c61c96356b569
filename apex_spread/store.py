import hashlib
import json
import math
import os
import subprocess
from pathlib import Path

KEYS = {"format", "sha256", "payload"}

ROOT = Path(__file__).resolve().parent.parent


class StoreError(Exception):
    pass


def canonical(payload) -> bytes:
    # allow_nan=False makes a NaN or an infinity fail the write instead of reaching a file
    return json.dumps(payload, sort_keys=True, separators=(",", ":"), allow_nan=False).encode()


def digest(payload) -> str:
    return hashlib.sha256(canonical(payload)).hexdigest()


def sealed_digest(payload) -> str:
    # taken on the payload as a reader will parse it, so that integer keys become the strings it sees
    return digest(json.loads(canonical(payload)))


def read_text_file(path: Path, what: str, error=StoreError) -> str:
    """A UTF-8 text file, or one line that names it and says what is wrong."""
    try:
        return path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise error(f"{what} {path} is missing") from None
    except IsADirectoryError:
        raise error(f"{what} {path} is a folder, not a file") from None
    except UnicodeDecodeError as problem:
        raise error(f"{what} {path} is not UTF-8 text (byte 0x{problem.object[problem.start]:02x} at offset "
                    f"{problem.start})") from None
    except OSError as problem:
        raise error(f"{what} {path} cannot be read ({problem.strerror})") from None


def write_bytes(path: Path, data: bytes):
    """Writes through a temporary file, so that no reader and no interruption leaves half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        # the temporary file is this function's own, so the error names the file that was asked for
        raise type(error)(error.errno, error.strerror, str(path)) from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def write_text(path: Path, text: str):
    write_bytes(path, text.encode())


def check_imported_from(root: Path):
    """Stops a study whose apex_spread is not that of its own tree, so that its report names the code it ran."""
    if ROOT != root.resolve():
        raise StoreError(f"apex_spread is imported from {ROOT / 'apex_spread'}, not from {root}; set "
                         f"PYTHONPATH={root}")


def source_digest() -> str:
    """One digest over the package and the deck templates that the workers use, for a study that must not mix
    runs of two sources."""
    digest = hashlib.sha256()
    for path in sorted([*(ROOT / "apex_spread").glob("*.py"), *(ROOT / "decks").glob("*.sp")]):
        digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def source_commit(paths: tuple[str, ...] = ("apex_spread", "decks")) -> str:
    """The short commit of the project, with the product files that differ from it in the working tree, or
    unknown outside a git clone."""
    def git(*arguments: str) -> str:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=30,
                              check=True).stdout

    try:
        source = git("rev-parse", "--short", "HEAD").strip() or "unknown"
        changed = git("status", "--porcelain", "--", *paths).splitlines()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    if changed:
        source += " with uncommitted changes to " + ", ".join(line[3:] for line in changed)
    return source


def write_sealed(path: Path, form: str, payload: dict):
    try:
        # the file keeps the payload's own key order, which the kit subset needs, and the digest sorts
        text = json.dumps({"format": form, "sha256": sealed_digest(payload), "payload": payload}, indent=1,
                          allow_nan=False)
    except (TypeError, ValueError) as error:
        raise StoreError(f"{path} was not written: {error}") from None
    write_text(path, text + "\n")


def _finite(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"non-finite number {text}")
    return value


def _constant(text: str):
    raise ValueError(f"non-finite number {text}")


def refusal(what: str, path: Path, rebuild: str, error=StoreError):
    """The one-line error for a file: what it is, its path, the problem and how to rebuild it."""
    return lambda problem: error(f"{what} {path} {problem}; {rebuild}")


def read_sealed(path: Path, form: str, refuse) -> dict:
    """The payload of a sealed file, refused with one line when the file is damaged, edited or foreign."""
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise refuse("is missing") from None
    try:
        data = json.loads(raw.decode("utf-8"), parse_float=_finite, parse_constant=_constant)
    except UnicodeDecodeError:
        raise refuse("is not UTF-8 text") from None
    except ValueError as error:
        raise refuse(f"is garbled ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict) or set(data) != KEYS or not isinstance(data["payload"], dict):
        raise refuse(f"is not a sealed file (it must hold exactly the keys {', '.join(sorted(KEYS))})")
    if data["format"] != form:
        raise refuse(f"has format {data['format']!r}, not {form!r}")
    if data["sha256"] != digest(data["payload"]):
        raise refuse("does not match its own sha256, so it was edited or damaged after it was written")
    return data["payload"]


# SHAPE CHECKS
class Shape:
    """Walks a payload and names the first key that is missing or of the wrong kind."""

    def __init__(self, refuse):
        self.refuse = refuse

    def get(self, mapping: dict, key: str, kind, where: str):
        if not isinstance(mapping, dict) or key not in mapping:
            raise self.refuse(f"lacks key {where}{key}")
        return self.check(mapping[key], kind, f"{where}{key}")

    def check(self, value, kind, where: str):
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise self.refuse(f"holds {value!r} at {where}, where a finite number belongs")
            return float(value)
        if not isinstance(value, kind):
            raise self.refuse(f"holds {type(value).__name__} at {where}, where a {kind.__name__} belongs")
        return value

    def row(self, values, where: str, length: int | None = None) -> list[float]:
        self.check(values, list, where)
        if length is not None and len(values) != length:
            raise self.refuse(f"holds {len(values)} values at {where}, where {length} belong")
        return [self.check(value, float, f"{where}[{index}]") for index, value in enumerate(values)]
