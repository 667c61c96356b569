import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .store import Shape, read_sealed, refusal, write_sealed

LIBRARY = "sky130_fd_sc_hd"
KITS = ("sky130A",)
CORNERS = {"tt": "tt_025C_1v80"}
SUBSET_VERSION = 3
SUBSET_FORMAT = "apex-spread kit subset 3"

HEADER_ATTRIBUTES = (
    "technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions", "driver_model",
)
REQUIRED_ATTRIBUTES = HEADER_ATTRIBUTES[:20]


class KitError(Exception):
    pass


def sha256_file(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def cells(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def combined(self) -> Path:
        return self.root / "libs.tech" / "combined"

    @property
    def lef(self) -> Path:
        return self.cells / "lef" / f"{LIBRARY}.lef"

    @property
    def spice(self) -> Path:
        return self.cells / "spice" / f"{LIBRARY}.spice"

    @property
    def magic_rc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    def liberty(self, corner: str) -> Path:
        if corner not in CORNERS:
            raise KitError(f"corner {corner!r} is not characterised (known: {', '.join(CORNERS)})")
        return self.cells / "lib" / f"{LIBRARY}__{CORNERS[corner]}.lib"


def open_kit(name: str | None = None, pdk_root: str | Path | None = None) -> Kit:
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported; apex-spread characterises {', '.join(KITS)}")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = Kit(name, pdk_root / name)
    for path in (kit.cells, kit.combined):
        if not path.is_dir():
            raise KitError(f"kit {name}: folder {path} is missing (is PDK_ROOT={pdk_root} right?)")
    return kit


def require(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} {path} is missing")
    return path


# LIBERTY SUBSET
def _value(attribute):
    value = attribute.value
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return _plain(value)


def _plain(value):
    if isinstance(value, (int, float)):
        return value
    text = str(value)
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _numbers(group, name: str) -> list[float]:
    return [float(item) for item in group.get_array(name).flatten()]


def _extract(liberty_text: str, source: Path) -> dict:
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(liberty_text)
    except Exception as error:  # the parser raises its own lark errors
        raise KitError(f"kit Liberty {source} could not be parsed: {error}") from error

    header = {}
    voltage_map = []
    for attribute in library.attributes:
        if attribute.name in HEADER_ATTRIBUTES:
            header[attribute.name] = _value(attribute)
        elif attribute.name == "voltage_map":
            voltage_map.append(_value(attribute))
    missing = [name for name in REQUIRED_ATTRIBUTES if name not in header]
    if missing:
        raise KitError(f"kit Liberty {source} lacks header attributes: {', '.join(missing)}")

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[_plain(group.args[0])] = {attribute.name: _value(attribute) for attribute in group.attributes}
    waveforms = []
    for group in library.get_groups("normalized_driver_waveform"):
        name = [attribute for attribute in group.attributes if attribute.name == "driver_waveform_name"]
        waveforms.append({
            "template": _plain(group.args[0]),
            "name": _value(name[0]) if name else None,
            "index_1": _numbers(group, "index_1"),
            "index_2": _numbers(group, "index_2"),
            "values": group.get_array("values").tolist(),
        })

    cells = {}
    for cell in library.get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            attributes = {attribute.name: _value(attribute) for attribute in pin.attributes}
            entry = {"direction": attributes.get("direction")}
            if "function" in attributes:
                entry["function"] = attributes["function"]
            grids = {}
            for timing in pin.get_groups("timing"):
                related = _plain(timing["related_pin"])
                tables = [group for group in timing.groups if group.group_name == "cell_rise"]
                if tables:
                    grids[related] = {"index_1": _numbers(tables[0], "index_1"),
                                      "index_2": _numbers(tables[0], "index_2")}
            if grids:
                entry["grids"] = grids
            pins[_plain(pin.args[0])] = entry
        cells[_plain(cell.args[0])] = {"pins": pins}

    return {"header": header, "voltage_map": voltage_map, "operating_conditions": conditions,
            "driver_waveforms": waveforms, "cells": cells}


def liberty_subset(kit: Kit, corner: str, cache: Path, write: bool = True) -> dict:
    """Header, grids and functions of the kit's Liberty, cached by the file's sha256."""
    source = require(kit.liberty(corner), "kit Liberty")
    digest = sha256_file(source)
    cached = cache / f"liberty-{digest}-{SUBSET_VERSION}.json"
    if cached.is_file():
        rebuild = "delete it, and the next command parses the kit Liberty again"
        refuse = refusal("kit subset cache", cached, rebuild, KitError)
        data = read_sealed(cached, SUBSET_FORMAT, refuse)
        check_subset(data, refuse)
        if data["sha256"] != digest:
            raise refuse("was made from another kit Liberty")
        return data
    data = _extract(source.read_text(), source)
    data.update({"version": SUBSET_VERSION, "sha256": digest, "source": str(source), "corner": corner})
    if write:
        write_sealed(cached, SUBSET_FORMAT, data)
    return data


def check_subset(data: dict, refuse):
    shape = Shape(refuse)
    shape.get(data, "sha256", str, "")
    header = shape.get(data, "header", dict, "")
    for name in REQUIRED_ATTRIBUTES:
        shape.get(header, name, object, "header.")
    shape.get(data, "voltage_map", list, "")
    shape.get(data, "operating_conditions", dict, "")
    shape.get(data, "driver_waveforms", list, "")
    for name, cell in shape.get(data, "cells", dict, "").items():
        for pin, entry in shape.get(cell, "pins", dict, f"cells.{name}.").items():
            shape.get(entry, "direction", str, f"cells.{name}.pins.{pin}.")


# LEF AREA
def cell_area(kit: Kit, cell: str) -> float:
    text = require(kit.lef, "kit LEF").read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"kit LEF {kit.lef} has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"kit LEF macro {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
