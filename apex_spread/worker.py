import ctypes
import json
import math
import os
import re
import signal
import sys
import time
from pathlib import Path

import numpy as np

from .ngspice import Ngspice, NgspiceError
from .store import write_text

MAX_DOUBLINGS = 3
PR_SET_PDEATHSIG = 1
OUTPUT_TAIL = 20   # lines of ngspice output kept with a failure
PROTOCOL = "apex-spread worker 4"  # rendered into every deck, so a protocol change invalidates the cache

TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(.*)$")


class DeckError(Exception):
    pass


def split_deck(text: str) -> tuple[list[str], list[str], list[list[str]]]:
    """Circuit lines, control preamble and one block of control lines per point."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise DeckError("deck has no .control ... .endc block") from None
    circuit = lines[:start] + [".end"]
    preamble: list[str] = []
    blocks: list[list[str]] = []
    for line in lines[start + 1:end]:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("* point "):
            blocks.append([stripped])
        elif stripped.startswith("* measure "):
            if blocks:
                blocks[-1].append(stripped)
        elif stripped.startswith("*"):
            continue
        elif blocks:
            blocks[-1].append(stripped)
        else:
            preamble.append(stripped)
    return circuit, preamble, blocks


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def resident_kb() -> int:
    with open("/proc/self/statm") as handle:
        pages = int(handle.read().split()[1])
    return pages * os.sysconf("SC_PAGE_SIZE") // 1024


def crossings(wave: np.ndarray, level: float, edge: str) -> np.ndarray:
    """Indices of the samples after which the wave crosses level in the direction of edge."""
    above = wave >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    return np.flatnonzero(above[:-1] & ~above[1:])


def crossing(time: np.ndarray, wave: np.ndarray, level: float, edge: str) -> float | None:
    """Time of the first crossing of level in the direction of edge."""
    hits = crossings(wave, level, edge)
    if hits.size == 0:
        return None
    index = hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def crossing_count(wave: np.ndarray, level: float, edge: str) -> int:
    """How many times the wave crosses level in the direction of edge."""
    return int(crossings(wave, level, edge).size)


def measure(spice: Ngspice, directive: list[str]) -> float | None:
    name, kind = directive[0], directive[1]
    time = spice.array("time")
    if kind == "delay":
        source, source_edge, source_level, target, target_edge, target_level = directive[2:8]
        start = crossing(time, spice.array(source), float(source_level), source_edge)
        if start is None:
            raise DeckError(f"{name}: the input {source} never crosses {source_level}")
        # search from the start, because a slow ramp can switch the output before its own midpoint
        end = crossing(time, spice.array(target), float(target_level), target_edge)
        return None if end is None else end - start
    if kind == "cross":
        # the time of the first crossing, from which decks rendered from this result take their stop time
        target, edge, level = directive[2], directive[3], float(directive[4])
        return crossing(time, spice.array(target), level, edge)
    if kind == "count":
        # a glitch on a timed net shows as a second crossing, or as one against its edge
        target, edge, level = directive[2], directive[3], float(directive[4])
        return float(crossing_count(spice.array(target), level, edge))
    if kind == "slew":
        target, edge, low, high = directive[2], directive[3], float(directive[4]), float(directive[5])
        wave = spice.array(target)
        near, far = (low, high) if edge == "rise" else (high, low)
        far_time = crossing(time, wave, far, edge)
        if far_time is None:
            return None
        near_time = crossing(time, wave, near, edge)
        if near_time is None or near_time > far_time:
            raise DeckError(f"{name}: {target} reaches {far} before it leaves {near}")
        return far_time - near_time
    if kind == "charge":
        current = spice.array(directive[2])
        return float(np.trapezoid(current, time))
    raise DeckError(f"unknown measure kind {kind!r} in: {' '.join(directive)}")


def run_point(spice: Ngspice, block: list[str]) -> tuple[dict[str, float], int, int]:
    """Values, window doublings and time points (over every attempt) of one point.

    The lines up to the tran line set the point up and run it. The lines after it run once the point is
    measured, and clear its vectors and stop condition."""
    name = block[0].split(maxsplit=2)[2]
    commands = [line for line in block[1:] if not line.startswith("*")]
    directives = [line.split()[2:] for line in block[1:] if line.startswith("* measure ")]
    tran_index = next((index for index, line in enumerate(commands) if TRAN.match(line)), None)
    if tran_index is None:
        raise DeckError(f"point {name} has no tran line")
    if not directives:
        raise DeckError(f"point {name} has no measure line")
    setup, cleanup = commands[:tran_index], commands[tran_index + 1:]
    step, stop, rest = TRAN.match(commands[tran_index]).groups()
    stop_time = spice_number(stop)

    time_points = 0
    for doubling in range(MAX_DOUBLINGS + 1):
        for line in setup:
            spice.command(line)
        spice.command(f"tran {step} {stop_time:.6e}{rest}")
        try:
            values = {directive[0]: measure(spice, directive) for directive in directives}
        except DeckError as error:
            raise DeckError(f"point {name}: {error}") from None
        time_points += len(spice.array("time"))
        for line in cleanup:
            spice.command(line)
        spice.output.clear()
        missing = [key for key, value in values.items() if value is None]
        if not missing:
            bad = [key for key, value in values.items() if not math.isfinite(value)]
            if bad:
                raise DeckError(f"point {name}: {', '.join(bad)} is not a finite number")
            return values, doubling, time_points
        stop_time *= 2
    raise DeckError(f"point {name}: no crossing for {', '.join(missing)} "
                    f"after {MAX_DOUBLINGS} window doublings (window {stop_time / 2:.3e} s)")


def run_deck(text: str) -> dict:
    circuit, preamble, blocks = split_deck(text)
    spice = Ngspice()
    try:
        return run_blocks(spice, circuit, preamble, blocks)
    except (DeckError, NgspiceError):
        # ngspice's own lines say why a load or a command failed, so they go beside the error
        print("\n".join(line.rstrip() for line in spice.output[-OUTPUT_TAIL:]), file=sys.stderr)
        raise


def run_blocks(spice: Ngspice, circuit: list[str], preamble: list[str], blocks: list[list[str]]) -> dict:
    for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
        spice.command(setting)
    version = spice.version()
    spice.circuit(circuit)
    for line in preamble:
        spice.command(line)
    load_seconds = time.process_time()   # start of the worker and load of the circuit, once a deck

    values: dict[str, float] = {}
    doublings: dict[str, int] = {}
    time_points: dict[str, int] = {}
    seconds: dict[str, float] = {}    # processor time of each point, for the cost studies
    resident: list[int] = []
    for block in blocks:
        name = block[0].split()[2]
        start = time.process_time()
        point_values, count, time_points[name] = run_point(spice, block)
        seconds[name] = time.process_time() - start
        values.update(point_values)
        if count:
            doublings[name] = count
        resident.append(resident_kb())
    return {"status": "ok", "ngspice": version, "values": values, "doublings": doublings,
            "points": len(blocks), "time_points": time_points, "cpu_seconds": seconds, "load_seconds": load_seconds,
            "resident_kb": resident}


def die_with_runner():
    # A runner killed by SIGKILL cannot end its workers, so each worker asks the kernel to end it then.
    runner = os.environ.get("APEX_RUNNER_PID")
    if not runner:
        return
    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    if os.getppid() != int(runner):
        sys.exit(1)


def main(argv: list[str]) -> int:
    if argv[:1] == ["--version"]:
        print(Ngspice().version())
        return 0
    if len(argv) != 2:
        print("usage: python -m apex_spread.worker DECK RESULT", file=sys.stderr)
        return 2
    deck, result = Path(argv[0]), Path(argv[1])
    die_with_runner()
    try:
        data = run_deck(deck.read_text())
    except (DeckError, NgspiceError, OSError) as error:
        print(f"deck failed: {error}", file=sys.stderr)
        return 1
    write_text(result, json.dumps(data, indent=1, sort_keys=True, allow_nan=False))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
