# ----------------------------------------------------------------------
# kit.py  Kit Liberty headers, cell views, LEF and netlists
# ----------------------------------------------------------------------
from __future__ import annotations

import hashlib
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit


class KitError(Exception):
    pass


# corner -> (kit Liberty, device model section)
CORNERS = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80", "tt"),
    "ss": ("sky130_fd_sc_hd__ss_100C_1v60", "ss"),
    "ff": ("sky130_fd_sc_hd__ff_n40C_1v95", "ff"),
}


@dataclass
class Conventions:
    corner: str
    path: Path                      # the kit Liberty read
    library: str                    # its library name
    time_unit: str                  # as written, e.g. "1ns"
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]   # e.g. (1.0, "pf")
    time_scale: float               # seconds per time unit
    cap_scale: float                # farads per capacitance unit
    voltage_scale: float            # volts per voltage unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate: float
    operating_conditions: str
    process: float
    voltage: float                  # volts
    temperature: float              # degrees C
    nom_process: float
    nom_voltage: float              # volts
    nom_temperature: float
    voltage_map: dict[str, float] = field(default_factory=dict)   # volts


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class KitTiming:
    related_pin: str
    timing_type: str
    timing_sense: str | None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    timing: list[KitTiming] = field(default_factory=list)
    attributes: dict[str, str] = field(default_factory=dict)   # other non-numeric pin metadata
    kit_capacitance: dict[str, float] = field(default_factory=dict)   # F, for comparison only


@dataclass
class Latch:
    state: str
    state_n: str | None
    data_in: str
    enable: str


@dataclass
class CellView:
    name: str
    area: float                     # square microns, from the LEF
    pg_pins: list[PgPin]
    pins: list[Pin]
    latch: Latch | None = None
    attributes: dict[str, str] = field(default_factory=dict)   # other cell-level metadata

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"{self.name} has no pin {name}")

    @property
    def inputs(self) -> list[Pin]:
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[Pin]:
        return [p for p in self.pins if p.direction == "output"]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    text: str                       # from .subckt to .ends, newline-terminated


@dataclass
class NetlistCopy:
    path: Path
    edited: bool                    # the copy differs from the kit's subcircuit


# ----------------------------------------------------------------------
# Kit folders
# ----------------------------------------------------------------------
LIBRARY = "sky130_fd_sc_hd"
# the cell whose lumped fit defines the corner's tau
REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"
CELL_PREFIX = LIBRARY + "__"


def full_name(cell: str) -> str:
    return cell if cell.startswith(CELL_PREFIX) else CELL_PREFIX + cell


def kit_dir(kit: str | None = None) -> Path:
    kit = kit or os.environ.get("PDK") or "sky130A"
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit} cannot be found")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit} not found: no folder {folder}")
    return folder


def _kit_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def liberty_path(corner: str, kit: str | None = None) -> Path:
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    name = CORNERS[corner][0]
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "lib" / f"{name}.lib"
    return _kit_file(path, f"Liberty for corner {corner}")


def model_lib_path(kit: str | None = None) -> Path:
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    return _kit_file(path, "device model library")


def lef_path(kit: str | None = None) -> Path:
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    return _kit_file(path, "cell LEF")


def spice_path(kit: str | None = None) -> Path:
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    return _kit_file(path, "cell netlist")


# ----------------------------------------------------------------------
# Liberty slicing
# ----------------------------------------------------------------------
# Parsing a whole kit Liberty takes seconds, so only the header and the
# cell groups asked for are cut out and handed to the parser.
_LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]|\bcell\s*\(', re.S)


def _stamp(path: Path) -> tuple[str, int, int]:
    stat = path.stat()
    return str(path.resolve()), stat.st_mtime_ns, stat.st_size


@lru_cache(maxsize=8)
def _liberty_text(stamp: tuple[str, int, int]) -> str:
    return Path(stamp[0]).read_text(errors="replace")


def _parse(text: str, path: Path, what: str, line_offset: int = 0) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        where = f" near line {line + line_offset}" if line is not None else ""
        cause = getattr(error, "e", error)
        raise KitError(f"{path}: cannot parse {what}{where} ({type(cause).__name__})") from error


@lru_cache(maxsize=16)
def _header_group(stamp: tuple[str, int, int]) -> Group:
    text = _liberty_text(stamp)
    path = Path(stamp[0])
    depth = 0
    for match in _LIBERTY_TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
        elif token.startswith("cell") and depth == 1:
            return _parse(text[:match.start()] + "\n}\n", path, "library header")
    return _parse(text, path, "library header")


def _in_comment(text: str, position: int) -> bool:
    return text.rfind("/*", 0, position) > text.rfind("*/", 0, position)


@lru_cache(maxsize=256)
def _cell_group(stamp: tuple[str, int, int], cell: str) -> Group:
    text = _liberty_text(stamp)
    path = Path(stamp[0])
    opening = re.compile(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')

    start = 0
    while True:
        found = opening.search(text, start)
        if found is None:
            raise KitError(f"cell {cell} not found in {path}")
        if not _in_comment(text, found.start()):
            break
        start = found.end()

    depth = 0
    for match in _LIBERTY_TOKEN.finditer(text, found.end() - 1):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                body = text[found.start():match.end()]
                offset = text.count("\n", 0, found.start()) - 1
                library = _parse("library (slice) {\n" + body + "\n}\n", path, f"cell {cell}", offset)
                return library.groups[0]
    raise KitError(f"{path}: cell {cell} has unbalanced braces")


def _plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return str(value)
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# ----------------------------------------------------------------------
# Header conventions
# ----------------------------------------------------------------------
_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit_scale(written: str, base: str, path: Path, name: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*", written)
    if match is None or not match.group(2).lower().endswith(base.lower()):
        raise KitError(f"{path}: attribute {name} has an unknown unit {written!r}")
    prefix = match.group(2)[:-len(base)]
    if prefix not in _PREFIXES:
        raise KitError(f"{path}: attribute {name} has an unknown unit prefix {written!r}")
    return float(match.group(1) or 1.0) * _PREFIXES[prefix]


class _Reader:
    def __init__(self, group: Group, path: Path):
        self.group = group
        self.path = path

    def value(self, name: str):
        values = self.group.get_attributes(name)
        if not values:
            raise KitError(f"{self.path}: missing attribute {name}")
        if len(values) > 1:
            raise KitError(f"{self.path}: attribute {name} given {len(values)} times")
        return _plain(values[0])

    def text(self, name: str) -> str:
        return str(self.value(name))

    def number(self, name: str) -> float:
        value = self.value(name)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"{self.path}: attribute {name} is not a number: {value!r}") from None


def read_conventions(corner: str, kit: str | None = None, path: Path | None = None) -> Conventions:
    path = Path(path) if path is not None else liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"Liberty not found: {path}")
    header = _header_group(_stamp(path))
    if header.group_name != "library" or not header.args:
        raise KitError(f"{path}: no library group")
    read = _Reader(header, path)

    # units
    time_unit = read.text("time_unit")
    voltage_unit = read.text("voltage_unit")
    load_unit = read.value("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or not _is_number(load_unit[0]):
        raise KitError(f"{path}: attribute capacitive_load_unit is malformed: {load_unit!r}")
    load_unit = (float(load_unit[0]), str(load_unit[1]))
    time_scale = _unit_scale(time_unit, "s", path, "time_unit")
    voltage_scale = _unit_scale(voltage_unit, "V", path, "voltage_unit")
    cap_scale = load_unit[0] * _unit_scale(load_unit[1], "f", path, "capacitive_load_unit")

    # operating conditions
    conditions_name = read.text("default_operating_conditions")
    groups = header.get_groups("operating_conditions", conditions_name)
    if len(groups) != 1:
        raise KitError(f'{path}: missing group operating_conditions ("{conditions_name}")')
    conditions = _Reader(groups[0], path)

    # supplies
    voltage_map = {}
    for entry in header.get_attributes("voltage_map"):
        entry = _plain(entry)
        if not isinstance(entry, list) or len(entry) != 2 or not _is_number(entry[1]):
            raise KitError(f"{path}: malformed voltage_map {entry!r}")
        voltage_map[str(entry[0])] = float(entry[1]) * voltage_scale

    return Conventions(
        corner=corner,
        path=path,
        library=str(_plain(header.args[0])),
        time_unit=time_unit,
        voltage_unit=voltage_unit,
        current_unit=read.text("current_unit"),
        leakage_power_unit=read.text("leakage_power_unit"),
        pulling_resistance_unit=read.text("pulling_resistance_unit"),
        capacitive_load_unit=load_unit,
        time_scale=time_scale,
        cap_scale=cap_scale,
        voltage_scale=voltage_scale,
        input_threshold_pct_rise=read.number("input_threshold_pct_rise"),
        input_threshold_pct_fall=read.number("input_threshold_pct_fall"),
        output_threshold_pct_rise=read.number("output_threshold_pct_rise"),
        output_threshold_pct_fall=read.number("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=read.number("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=read.number("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=read.number("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=read.number("slew_upper_threshold_pct_fall"),
        slew_derate=read.number("slew_derate_from_library"),
        operating_conditions=conditions_name,
        process=conditions.number("process"),
        voltage=conditions.number("voltage") * voltage_scale,
        temperature=conditions.number("temperature"),
        nom_process=read.number("nom_process"),
        nom_voltage=read.number("nom_voltage") * voltage_scale,
        nom_temperature=read.number("nom_temperature"),
        voltage_map=voltage_map,
    )


# ----------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------
def _names(group: Group) -> list[str]:
    return [str(_plain(arg)) for arg in group.args]


def _optional(group: Group, name: str) -> str | None:
    values = group.get_attributes(name)
    return str(_plain(values[0])) if values else None


def table_axis(table: Group, name: str, where: str) -> list[float]:
    """index_1 or index_2 of a Liberty table, in the library's units."""
    try:
        array = table.get_array(name)
    except Exception as error:
        raise KitError(f"{where}: cannot read {name} ({type(error).__name__})") from None
    if array.ndim != 2 or array.shape[0] != 1:
        raise KitError(f"{where}: {name} is not one row")
    return [float(value) for value in array[0]]


def table_values(table: Group, rows: int, columns: int, where: str) -> list[list[float]]:
    """values of a Liberty table, rows by index_1, in the library's units."""
    try:
        array = table.get_array("values")
    except Exception as error:
        raise KitError(f"{where}: cannot read values ({type(error).__name__})") from None
    if array.shape != (rows, columns):
        raise KitError(f"{where}: values are {array.shape[0]} x {array.shape[1]}, not {rows} x {columns}")
    return [[float(value) for value in row] for row in array]


def _metadata(group: Group, skip: set[str]) -> dict[str, str]:
    # Numeric attributes (capacitance, leakage, area) are the kit's own
    # results and stay out, so they cannot leak into the written Liberty.
    kept = {}
    for attribute in group.attributes:
        value = _plain(attribute.value)
        if attribute.name in skip or _is_number(value) or isinstance(value, list):
            continue
        kept[attribute.name] = str(value)
    return kept


def _timing(group: Group) -> list[KitTiming]:
    related = _optional(group, "related_pin") or ""
    timing_type = _optional(group, "timing_type") or "combinational"
    sense = _optional(group, "timing_sense")
    return [KitTiming(pin, timing_type, sense) for pin in related.split()]


KIT_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def _kit_capacitance(group: Group, cap_scale: float) -> dict[str, float]:
    out = {}
    for attribute in KIT_CAPACITANCES:
        value = _optional(group, attribute)
        if value is not None:
            try:
                out[attribute] = float(value) * cap_scale
            except ValueError:
                raise KitError(f"pin attribute {attribute} is {value!r}, not a number")
    return out


def _cell_view(group: Group, name: str, area: float, cap_scale: float) -> CellView:
    pg_pins = []
    for pg in group.get_groups("pg_pin"):
        for pg_name in _names(pg):
            pg_pins.append(PgPin(
                name=pg_name,
                pg_type=_optional(pg, "pg_type") or "",
                voltage_name=_optional(pg, "voltage_name") or pg_name,
                related_bias_pin=_optional(pg, "related_bias_pin"),
                physical_connection=_optional(pg, "physical_connection"),
            ))

    pins = []
    pin_fields = {"direction", "function", "related_power_pin", "related_ground_pin"}
    for pin_group in group.get_groups("pin"):
        timing = [arc for sub in pin_group.get_groups("timing") for arc in _timing(sub)]
        for pin_name in _names(pin_group):
            pins.append(Pin(
                name=pin_name,
                direction=_optional(pin_group, "direction") or "",
                function=_optional(pin_group, "function"),
                related_power_pin=_optional(pin_group, "related_power_pin"),
                related_ground_pin=_optional(pin_group, "related_ground_pin"),
                timing=list(timing),
                attributes=_metadata(pin_group, pin_fields),
                kit_capacitance=_kit_capacitance(pin_group, cap_scale),
            ))

    latch = None
    latches = group.get_groups("latch")
    if len(latches) > 1:
        raise KitError(f"cell {name} has {len(latches)} latch groups")
    if latches:
        state = _names(latches[0])
        data_in = _optional(latches[0], "data_in")
        enable = _optional(latches[0], "enable")
        if not state or data_in is None or enable is None:
            raise KitError(f"cell {name} has an incomplete latch group")
        latch = Latch(state[0], state[1] if len(state) > 1 else None, data_in, enable)

    return CellView(
        name=name,
        area=area,
        pg_pins=pg_pins,
        pins=pins,
        latch=latch,
        attributes=_metadata(group, {"area"}),
    )


def read_cells(corner: str, names, kit: str | None = None,
               path: Path | None = None) -> dict[str, CellView]:
    path = Path(path) if path is not None else liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"Liberty not found: {path}")
    stamp = _stamp(path)
    cap_scale = read_conventions(corner, kit, path).cap_scale
    views = {}
    for cell in names:
        name = full_name(cell)
        views[cell] = _cell_view(_cell_group(stamp, name), name, lef_area(name, kit), cap_scale)
    return views


def arc_timings(path: Path, cell: str, related: str, output: str, is_check) -> list[Group]:
    """Timing groups of a cell's arc from related to output, checks left out."""
    # logic imports this module, so its test for a check comes in as is_check
    group = _cell_group(_stamp(Path(path)), cell)
    timings = []
    for pin in group.get_groups("pin"):
        if output not in _names(pin):
            continue
        for timing in pin.get_groups("timing"):
            related_pins = (_optional(timing, "related_pin") or "").split()
            timing_type = _optional(timing, "timing_type") or "combinational"
            if related in related_pins and not is_check(timing_type):
                timings.append(timing)
    return timings


# ----------------------------------------------------------------------
# Check push-out
# ----------------------------------------------------------------------
DEGRADE_ATTRIBUTE = "violation_delay_degrade_pct"
CHECK_KINDS = ("setup", "hold")


def read_degrade_pct(corner: str, cell: str, kit: str | None = None, path: Path | None = None) -> float:
    """violation_delay_degrade_pct of the cell's setup and hold groups, which must all agree."""
    path = Path(path) if path is not None else liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"Liberty not found: {path}")
    name = full_name(cell)
    group = _cell_group(_stamp(path), name)

    found: list[tuple[str, float]] = []
    kinds = set()
    for pin_group in group.get_groups("pin"):
        pins = " ".join(_names(pin_group))
        for timing in pin_group.get_groups("timing"):
            timing_type = _optional(timing, "timing_type") or ""
            kind = timing_type.split("_")[0]
            if kind not in CHECK_KINDS:
                continue
            kinds.add(kind)
            check = f"pin {pins} {timing_type} against {_optional(timing, 'related_pin') or '(no pin)'}"
            found.append((check, _positive(timing, DEGRADE_ATTRIBUTE, f"{path}: cell {name} {check}")))

    missing = [kind for kind in CHECK_KINDS if kind not in kinds]
    if missing:
        raise KitError(f"{path}: cell {name} has no {' or '.join(missing)} group to give {DEGRADE_ATTRIBUTE}")
    if len({value for _, value in found}) > 1:
        listed = "; ".join(f"{check} gives {value:g}" for check, value in found)
        raise KitError(f"{path}: cell {name}: attribute {DEGRADE_ATTRIBUTE} differs between its checks ({listed})")
    return found[0][1]


# ----------------------------------------------------------------------
# Pin limits
# ----------------------------------------------------------------------
LIMITS = {"max_capacitance": "cap_scale", "max_transition": "time_scale"}


def pin_limit(corner: str, cell: str, pin: str, attribute: str, kit: str | None = None,
              path: Path | None = None) -> float:
    """max_capacitance (F) or max_transition (s) of one pin, as the corner's Liberty gives it."""
    if attribute not in LIMITS:
        raise KitError(f"{attribute} is not a pin limit ({', '.join(LIMITS)})")
    path = Path(path) if path is not None else liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"Liberty not found: {path}")
    name = full_name(cell)
    group = _cell_group(_stamp(path), name)
    groups = [g for g in group.get_groups("pin") if pin in _names(g)]
    if len(groups) != 1:
        raise KitError(f"{path}: cell {name} has {len(groups)} groups for pin {pin}")
    value = _positive(groups[0], attribute, f"{path}: cell {name} pin {pin}")
    scale = getattr(read_conventions(corner, kit, path), LIMITS[attribute])
    return value * scale


def _positive(group, attribute: str, where: str) -> float:
    """The one finite positive value of an attribute of a group; missing, repeated or garbled fails."""
    values = [_plain(value) for value in group.get_attributes(attribute)]
    if not values:
        raise KitError(f"{where}: missing attribute {attribute}")
    if len(values) > 1:
        raise KitError(f"{where}: attribute {attribute} given {len(values)} times")
    value = values[0]
    if not (_is_number(value) and math.isfinite(value) and value > 0):
        raise KitError(f"{where}: attribute {attribute} is not a finite positive number: {value!r}")
    return float(value)


# ----------------------------------------------------------------------
# LEF area
# ----------------------------------------------------------------------
def lef_area(cell: str, kit: str | None = None) -> float:
    name = full_name(cell)
    path = lef_path(kit)
    text = path.read_text(errors="replace")
    start = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$", text, re.M)
    if start is None:
        raise KitError(f"macro {name} not found in {path}")
    end = re.compile(r"^\s*END\s+" + re.escape(name) + r"\s*$", re.M).search(text, start.end())
    block = text[start.end():end.start() if end else len(text)]
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", block, re.M)
    if size is None:
        raise KitError(f"macro {name} in {path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
def subckt(cell: str, kit: str | None = None, path: Path | None = None) -> Subckt:
    name = full_name(cell)
    path = Path(path) if path is not None else spice_path(kit)
    if not path.is_file():
        raise KitError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    start = re.search(r"^\.subckt\s+" + re.escape(name) + r"(?=\s)", text, re.M | re.I)
    if start is None:
        raise KitError(f"subcircuit {name} not found in {path}")
    end = re.compile(r"^\.ends\b[^\n]*(\n|$)", re.M | re.I).search(text, start.end())
    if end is None:
        raise KitError(f"subcircuit {name} in {path} has no .ends")
    body = text[start.start():end.end()]
    if not body.endswith("\n"):
        body += "\n"

    # port list, with continuation lines
    lines = body.splitlines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    ports = [word for word in words if "=" not in word]
    return Subckt(name=name, ports=ports, text=body)


def copy_netlist(cell: str, build_dir: Path, kit: str | None = None) -> NetlistCopy:
    kit_subckt = subckt(cell, kit)
    digest = hashlib.sha256(kit_subckt.text.encode()).hexdigest()
    folder = Path(build_dir) / "netlists"
    copy = folder / f"{kit_subckt.name}.spice"
    recorded = folder / f"{kit_subckt.name}.kit.sha256"

    # An edited copy is kept while the kit text is unchanged, because a
    # planted netlist fault lives in the copy and must survive a refit.
    if copy.is_file() and recorded.is_file():
        if recorded.read_text().split()[:1] == [digest]:
            return NetlistCopy(path=copy, edited=copy.read_text() != kit_subckt.text)

    folder.mkdir(parents=True, exist_ok=True)
    copy.write_text(kit_subckt.text)
    recorded.write_text(digest + "\n")
    return NetlistCopy(path=copy, edited=False)
