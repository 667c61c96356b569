import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

EXTRACT_SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract.tcl"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
FLAVOURS = ("magic", "kit")
LOG_TAIL = 20  # lines

SUFFIXES = {
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "mil": Decimal("25.4e-6"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, str, str, str]  # d g s b
    model: str
    params: dict[str, float]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    text: str


def _error(cell: str, source: object, detail: str) -> NetlistError:
    return NetlistError(f"{cell} in {source}: {detail}")


# VALUES
def parse_value(token: str) -> float:
    match = NUMBER.fullmatch(token)
    if match is None:
        raise ValueError(f"not a number: {token}")
    mantissa, suffix = match.groups()
    scale = Decimal(1)
    if suffix:
        if suffix.lower() not in SUFFIXES:
            raise ValueError(f"unknown suffix in {token}")
        scale = SUFFIXES[suffix.lower()]

    # Scale in Decimal, so 550000u reads as 0.55 rather than 0.5499999999999999.
    try:
        return float(Decimal(mantissa) * scale)
    except InvalidOperation as exc:
        raise ValueError(f"not a number: {token}") from exc


# PARSING
# Continuation lines are joined and comments dropped. Each line keeps its span in the text.
def _logical_lines(text: str) -> list[tuple[int, int, str]]:
    lines: list[tuple[int, int, str]] = []
    offset = 0
    for raw in text.splitlines(keepends=True):
        start = offset
        offset += len(raw)
        end = start + len(raw.rstrip("\r\n"))
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            first, _, joined = lines[-1]
            lines[-1] = (first, end, f"{joined} {line[1:].strip()}")
            continue
        lines.append((start, end, line))
    return lines


def _parse_device(line: str, cell: str, source: str) -> Device:
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    while tokens and "=" not in tokens[0]:
        positional.append(tokens.pop(0))
    if len(positional) != 6:
        raise _error(cell, source, f"expected a name, four nodes and a model in: {line}")
    name, drain, gate, source_node, bulk, model = positional

    params: dict[str, float] = {}
    for token in tokens:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or key in params:
            raise _error(cell, source, f"device {name} has a bad or repeated parameter {token}")
        try:
            params[key] = parse_value(value)
        except ValueError as exc:
            raise _error(cell, source, f"device {name} parameter {key}: {exc}") from exc

    return Device(name, (drain, gate, source_node, bulk), model, params)


def parse_subckt(text: str, cell: str, source: str) -> Subckt:
    lines = _logical_lines(text)
    headers = [
        index for index, (_, _, line) in enumerate(lines)
        if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]
    ]
    if not headers:
        raise _error(cell, source, "no such subckt")
    if len(headers) > 1:
        raise _error(cell, source, "subckt is defined more than once")

    # HEADER
    start, _, header = lines[headers[0]]
    ports = tuple(header.split()[2:])
    for port in ports:
        if "=" in port:
            raise _error(cell, source, f"subckt parameters are not supported: {port}")
    if len(set(ports)) != len(ports):
        raise _error(cell, source, "repeated port")

    # BODY
    devices: list[Device] = []
    names: set[str] = set()
    for _, end, line in lines[headers[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            label = line.split()[1:2]
            if label and label != [cell]:
                raise _error(cell, source, f"subckt closed by {line}")
            return Subckt(cell, ports, tuple(devices), text[start:end])

        # A resistor or capacitor here would be wiring parasitics.
        if not keyword.startswith("x"):
            raise _error(cell, source, f"unexpected line: {line}")
        device = _parse_device(line, cell, source)
        if device.name.lower() in names:
            raise _error(cell, source, f"device {device.name} appears twice")
        names.add(device.name.lower())
        devices.append(device)

    raise _error(cell, source, "no .ends")


# CHECKS
def check_models(subckt: Subckt, source: str) -> None:
    if not subckt.devices:
        raise _error(subckt.name, source, "subckt holds no devices")
    for device in subckt.devices:
        if device.model not in MODELS:
            raise _error(subckt.name, source, f"device {device.name} uses model {device.model}")


def check_geometry(subckt: Subckt, source: str) -> None:
    check_models(subckt, source)
    for device in subckt.devices:
        for key in GEOMETRY:
            if key not in device.params:
                raise _error(subckt.name, source, f"device {device.name} has no {key}")
            if not device.params[key] > 0:
                raise _error(
                    subckt.name, source,
                    f"device {device.name} has {key}={device.params[key]:g}, which must be positive",
                )


# OUTPUT
def _write(path: Path, stamp: str, subckt: Subckt) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(f"* {stamp}\n{subckt.text}\n")
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def load(path: Path, cell: str, flavour: str) -> Subckt:
    if flavour not in FLAVOURS:
        raise ValueError(f"flavour must be one of {', '.join(FLAVOURS)}, not {flavour}")
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as exc:
        raise _error(cell, path, f"cannot read netlist ({exc.strerror})") from exc

    subckt = parse_subckt(text, cell, str(path))
    if flavour == "magic":
        check_geometry(subckt, str(path))
    else:
        check_models(subckt, str(path))
    return subckt


# KIT NETLIST
def kit_netlist(cell: str, spice_file: Path, out_dir: Path) -> Path:
    try:
        text = Path(spice_file).read_text(encoding="utf-8")
    except OSError as exc:
        raise _error(cell, spice_file, f"cannot read kit netlist ({exc.strerror})") from exc

    subckt = parse_subckt(text, cell, str(spice_file))
    check_models(subckt, str(spice_file))

    path = Path(out_dir) / f"{cell}.sp"
    _write(path, f"Copied by apex-spread from the kit SPICE netlist {Path(spice_file).name}", subckt)
    load(path, cell, "kit")
    return path


# MAGIC EXTRACTION
def magic_version(magic: str) -> str | None:
    try:
        result = subprocess.run([magic, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except (OSError, subprocess.SubprocessError):
        return None
    match = re.search(r"\d+(?:\.\d+)+", result.stdout)
    if result.returncode != 0 or match is None:
        return None
    return match.group(0)


def _tail(log: str) -> str:
    return "\n".join(log.strip().splitlines()[-LOG_TAIL:])


def extract_magic(cell: str, pdk_root: Path, out_dir: Path) -> Path:
    pdk_root = Path(pdk_root).resolve()
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    mag_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    layout = mag_dir / f"{cell}.mag"
    magic = shutil.which("magic")
    if magic is None:
        raise _error(cell, layout, "magic is not on PATH")
    for needed in (EXTRACT_SCRIPT, rcfile, layout):
        if not needed.is_file():
            raise _error(cell, needed, "file not found")

    # RUN
    # Magic writes .ext files into its working folder, so it runs in a scratch folder.
    # stdin is closed because Magic falls back to its prompt when a script ends early.
    with tempfile.TemporaryDirectory(prefix="apex-magic-") as scratch:
        env = dict(os.environ, PDK_ROOT=str(pdk_root), APEX_CELL=cell,
                   APEX_MAG_DIR=str(mag_dir), APEX_OUT_DIR=scratch)
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT_SCRIPT)]
        result = subprocess.run(command, cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = result.stdout

        spice = Path(scratch) / f"{cell}.spice"
        if result.returncode != 0:
            raise _error(cell, layout, f"Magic exited with status {result.returncode}\n{_tail(log)}")
        if not spice.is_file():
            raise _error(cell, spice, f"Magic wrote no netlist\n{_tail(log)}")
        try:
            subckt = parse_subckt(spice.read_text(encoding="utf-8"), cell, str(spice))
        except NetlistError as exc:
            raise NetlistError(f"{exc}\n{_tail(log)}") from exc

    check_geometry(subckt, f"Magic extraction of {layout}")

    # OUTPUT
    version = magic_version(magic)
    tool = f"Magic {version}" if version else "Magic"
    path = Path(out_dir) / f"{cell}.sp"
    _write(path, f"Generated by apex-spread from the kit layout with {tool}", subckt)
    load(path, cell, "magic")
    return path
