# ----------------------------------------------------------------------
# mapping.py  Yosys mapping onto a written library, with proof
# ----------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import benches

YOSYS = "yosys"
TIMEOUT = 300               # s
# yosys-abc echoes each command through readline. On a terminal type without
# automatic margins (TERM unset or dumb) a line past COLUMNS, such as the
# source line of a long $TMPDIR, is redrawn scrolled sideways, and Yosys 0.69
# then waits on abc after its YOSYS_ABC_DONE while abc waits on its input.
# Both are fixed here so that the run does not depend on the caller's terminal.
ABC_TERMINAL = {"TERM": "dumb", "COLUMNS": "4096"}
TEMPLATE = "mapping.ys"
CELLS_MARK = "iffy-mapping cells"
PROOF_MARK = "iffy-mapping proof"
DONE_MARK = "iffy-mapping done"
STAT_TITLE = "Printing statistics."
SAT_TITLE = "Executing SAT pass (solving SAT problems in the circuit)."
PROVEN = "SAT proof finished - no model found: SUCCESS!"
DISPROVEN = "SAT proof finished - model found: FAIL!"

_HEADER = re.compile(r"\d+(?:\.\d+)*\. (.+)")
_TOTAL = re.compile(r"\s*(\d+)\s+(?:(?:[0-9.]+|-)\s+)?cells")
_TYPE = re.compile(r"\s+(\d+)\s+(?:(?:[0-9.]+|-)\s+)?(\S+)")
_PROBLEM = re.compile(r"(?!ABC: )(?:.*: )?(?:ERROR|Warning): ")


class MappingError(Exception):
    pass


@dataclass
class LibraryCell:
    name: str
    area: float                     # um2
    inputs: list[str]
    functions: dict[str, str]       # output pin -> function


@dataclass
class Mapping:
    cells: dict[str, int]           # library cell -> instances in the mapped netlist
    netlist: Path
    log: Path


# ----------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------

def _plain(value) -> str | None:
    if value is None:
        return None
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def read_library(path: Path) -> dict[str, LibraryCell]:
    if not path.is_file():
        raise MappingError(f"{path} is missing; run iffy-effort emit-lib first")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        line = getattr(error, "line_num", None)
        near = f" near line {line}" if line is not None else ""
        raise MappingError(f"{path}: cannot parse the library{near}") from error

    cells = {}
    for cell in group.get_groups("cell"):
        name = _plain(cell.args[0])
        pins = cell.get_groups("pin")
        inputs = [_plain(pin.args[0]) for pin in pins if _plain(pin["direction"]) == "input"]
        functions = {_plain(pin.args[0]): _plain(pin["function"]) for pin in pins
                     if _plain(pin["direction"]) == "output" and pin["function"] is not None}
        try:
            area = float(cell["area"])
        except (TypeError, ValueError):
            raise MappingError(f"{path}: {name} has no numeric area")
        cells[name] = LibraryCell(name, area, inputs, functions)
    if not cells:
        raise MappingError(f"{path} holds no cell")
    return cells


def buffer_of(cells: dict[str, LibraryCell]) -> LibraryCell | None:
    """Smallest cell whose one output repeats its one input."""
    found = [cell for cell in cells.values()
             if len(cell.inputs) == 1 and len(cell.functions) == 1
             and re.sub(r"[\s()]", "", next(iter(cell.functions.values()))) == cell.inputs[0]]
    return min(found, key=lambda cell: (cell.area, cell.name), default=None)


# ----------------------------------------------------------------------
# Yosys script and run
# ----------------------------------------------------------------------

def script(library: Path, design: Path, top: str, buffer: LibraryCell, models: Path) -> str:
    text = resources.files("iffy_effort").joinpath("templates", TEMPLATE).read_text()
    return benches.render(text, {
        "TOP": top, "LIBRARY": library.name, "LIBERTY": os.path.abspath(library), "MODELS": os.path.abspath(models),
        "VERILOG": os.path.abspath(design), "BUFFER": buffer.name, "BUFFER_IN": buffer.inputs[0],
        "BUFFER_OUT": next(iter(buffer.functions))})


def run(library: Path, design: Path, top: str, folder: Path, models: Path | None = None) -> Mapping:
    """Map the design onto the library and prove it against its source.

    The proof takes the cell functions from models, or from the library itself
    when none is given.
    """
    models = library if models is None else models
    if shutil.which(YOSYS) is None:
        raise MappingError(f"{YOSYS} is not on PATH")
    for path in (design, models):
        if not path.is_file():
            raise MappingError(f"{path} is missing")
    cells = read_library(library)
    buffer = buffer_of(cells)
    if buffer is None:
        raise MappingError(f"{library} holds no buffer cell, and abc stops on a library without one")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mapping.ys").write_text(script(library, design, top, buffer, models))
    log = folder / "yosys.log"
    log.unlink(missing_ok=True)

    # abc caches its Liberty conversion under $TMPDIR, keyed on the path and
    # checked against whole-second times, so a library rewritten within the
    # second of an earlier run would be mapped from the stale conversion.
    environment = {**os.environ, "TMPDIR": str(folder.resolve()), **ABC_TERMINAL}
    try:
        done = subprocess.run([YOSYS, "-q", "-l", log.name, "-s", "mapping.ys"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{YOSYS} did not finish within {TIMEOUT} s in {folder}")
    if not log.is_file():
        raise MappingError(f"{YOSYS} wrote no log in {folder}: {(done.stdout + done.stderr)[-300:]}")
    text = log.read_text()
    if done.returncode != 0:
        errors = [line for line in text.splitlines() if "ERROR: " in line or line.startswith("ABC: Error: ")]
        raise MappingError(f"{log}: {YOSYS} exited with {done.returncode}: "
                           f"{'; '.join(errors) or (done.stdout + done.stderr)[-300:]}")

    counts = parse_log(text, top, str(log))
    return Mapping(library_use(counts, cells, str(log)), folder / "mapped.v", log)


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------

def section(lines: list[str], mark: str, title: str, where: str) -> list[str]:
    """Lines of the pass that follows a mark, up to the next pass or mark."""
    if mark not in lines:
        raise MappingError(f"{where}: no '{mark}' line")
    start = lines.index(mark) + 1
    header = next((index for index in range(start, len(lines)) if _HEADER.fullmatch(lines[index])), None)
    if header is None or _HEADER.fullmatch(lines[header]).group(1) != title:
        raise MappingError(f"{where}: '{mark}' is not followed by the '{title}' pass")
    body = []
    for line in lines[header + 1:]:
        if _HEADER.fullmatch(line) or line.startswith("iffy-mapping "):
            break
        body.append(line)
    return body


def parse_cells(body: list[str], top: str, where: str) -> dict[str, int]:
    """Instances per cell type of the top module, from stat."""
    name = f"=== {top} ==="
    if name not in body:
        raise MappingError(f"{where}: the statistics hold no module {top}")
    rest = body[body.index(name) + 1:]
    total = next((index for index, line in enumerate(rest) if _TOTAL.fullmatch(line)), None)
    if total is None:
        return {}               # stat prints no cell line for a module without cells

    counts: dict[str, int] = {}
    for line in rest[total + 1:]:
        if not line.strip():
            break
        match = _TYPE.fullmatch(line)
        if match is None:
            raise MappingError(f"{where}: unparsed statistics line {line.strip()!r}")
        if match.group(2) in counts:
            raise MappingError(f"{where}: cell type {match.group(2)} is listed twice")
        counts[match.group(2)] = int(match.group(1))
    expected = int(_TOTAL.fullmatch(rest[total]).group(1))
    if sum(counts.values()) != expected:
        raise MappingError(f"{where}: cell types add up to {sum(counts.values())}, not the {expected} cells of {top}")
    return counts


def parse_proof(body: list[str], where: str) -> None:
    results = [line.strip() for line in body if line.strip().startswith("SAT proof finished")]
    if len(results) != 1:
        raise MappingError(f"{where}: {len(results)} SAT proof results, not 1")
    if results[0] == DISPROVEN:
        raise MappingError(f"{where}: the mapped netlist differs from its source (SAT found a counterexample)")
    if results[0] != PROVEN:
        raise MappingError(f"{where}: unparsed proof result {results[0]!r}")


def parse_log(log: str, top: str, where: str) -> dict[str, int]:
    """Cell counts of the mapped netlist, once the log shows the proof."""
    lines = log.splitlines()
    problems = [line for line in lines if _PROBLEM.match(line)]
    if problems:
        raise MappingError(f"{where}: {'; '.join(problems)}")
    if DONE_MARK not in lines:
        raise MappingError(f"{where}: the log stops before '{DONE_MARK}'")
    counts = parse_cells(section(lines, CELLS_MARK, STAT_TITLE, where), top, where)
    parse_proof(section(lines, PROOF_MARK, SAT_TITLE, where), where)
    return counts


def library_use(counts: dict[str, int], cells: dict[str, LibraryCell] | set[str], where: str) -> dict[str, int]:
    foreign = sorted(set(counts) - set(cells))
    if foreign:
        raise MappingError(f"{where}: the mapped netlist holds cells outside the library: {', '.join(foreign)}")
    if not counts:
        raise MappingError(f"{where}: the mapped netlist uses no cell of the library")
    return counts
