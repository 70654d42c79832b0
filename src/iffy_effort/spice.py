# ----------------------------------------------------------------------
# spice.py  ngspice runs, run folders and the result cache
# ----------------------------------------------------------------------
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

NGSPICE = "ngspice"
SPICEINIT = "set num_threads=1\n"
DONE = "iffy done"
ABORTED = ("Timestep too small", "simulation(s) aborted")

# .include FILE, or .lib FILE SECTION (a one-word .lib opens a section)
_INCLUDE = re.compile(r"^[ \t]*\.(?:include[ \t]+|lib[ \t]+(?=\S+[ \t]+\S))(\"[^\"]+\"|'[^']+'|\S+)",
                      re.IGNORECASE | re.MULTILINE)
_RESULT = re.compile(r"^iffy (\S+) (\S+) ?(.*)$", re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass
class Deck:
    name: str                       # run folder name, unique within a corner
    text: str
    measures: dict[str, list[str]]  # point id -> measure names every run must return
    folder: Path | None = None
    may_fail: bool = False          # failed measures go to Result.failed for the caller to judge
    files: dict[str, str] = field(default_factory=dict)    # written beside the deck before it runs


@dataclass
class Result:
    deck: Deck
    key: str
    log: str
    cached: bool
    values: dict[str, dict[str, float]] = field(default_factory=dict)
    failed: dict[str, dict[str, str]] = field(default_factory=dict)
    aborted: str | None = None      # ngspice's own lines where it gave up a transient (may_fail decks)


# ----------------------------------------------------------------------
# Tool version and included files
# ----------------------------------------------------------------------

@lru_cache(maxsize=None)
def ngspice_version() -> str:
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")
    out = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True).stdout
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError(f"cannot read the version of {NGSPICE}: {out[:200]!r}")


# The include names found in a file, by the SHA-256 of its bytes: a file is
# read and hashed on every call, and scanned for includes only when its
# bytes are new to this process.
_NAMES_BY_DIGEST: dict[str, tuple[str, ...]] = {}


def _include_names(text: str) -> tuple[str, ...]:
    return tuple(match.group(1).strip("\"'") for match in _INCLUDE.finditer(text))


def _included(text: str, folder: Path) -> list[tuple[Path, str]]:
    """Every file that the deck includes, nested ones too, with the SHA-256 of its bytes, by path."""
    seen: dict[Path, str] = {}
    pending = [(_include_names(text), folder)]
    while pending:
        names, base = pending.pop()
        for name in names:
            path = (base / os.path.expandvars(name)).resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise SpiceError(f"included file {path} is missing")
            data = path.read_bytes()
            digest = hashlib.sha256(data).hexdigest()
            seen[path] = digest
            if digest not in _NAMES_BY_DIGEST:
                _NAMES_BY_DIGEST[digest] = _include_names(data.decode("utf-8", errors="replace"))
            pending.append((_NAMES_BY_DIGEST[digest], path.parent))
    return sorted(seen.items())


def included_files(text: str, folder: Path) -> list[Path]:
    return [path for path, _ in _included(text, folder)]


def cache_key(text: str, folder: Path) -> str:
    # every included file is read and hashed on every call (3.5 MB of models take about 10 ms)
    init = folder / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"{init} is missing, so the run's start-up lines are unknown")
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(hashlib.sha256(init.read_bytes()).hexdigest().encode())
    for _, file_digest in _included(text, folder):
        digest.update(file_digest.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def aborted(log: str) -> str | None:
    """ngspice's own lines where it gave up a transient, or None."""
    # ngspice writes them to stderr, so their place in the log names no point.
    if not any(mark in log for mark in ABORTED):
        return None
    lines = [line.strip() for line in log.splitlines() if any(mark in line for mark in ABORTED)]
    if not lines:
        return None
    return "; ".join(dict.fromkeys(lines))


def measure_failure(where: str, point: str, name: str, text: str) -> str:
    if text.strip() and _finite_text(text) is None:
        return f"{where}: measure {name} of point {point} is not finite ({text.strip()})"
    return f"{where}: measure {name} of point {point} failed ({text.strip() or 'no value'})"


def _finite_text(text: str) -> float | None:
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def parse_log(log: str, deck: Deck, where: str) -> tuple[dict[str, dict[str, float]], dict[str, dict[str, str]]]:
    """Measures by point, and the failed ones where the deck allows them."""
    # An aborted transient leaves its measures empty, which would hide the cause.
    stopped = aborted(log)
    if stopped and not deck.may_fail:
        empty = sorted({point for point, _, text in _RESULT.findall(log) if _finite_text(text) is None} - {"done"})
        raise SpiceError(f"{where}: ngspice stopped a transient: {stopped}"
                         + (f" (measures failed at {', '.join(empty)})" if empty else ""))
    if DONE not in log:
        raise SpiceError(f"{where}: the ngspice log is truncated (no '{DONE}' line)")
    values: dict[str, dict[str, float]] = {}
    failed: dict[str, dict[str, str]] = {}
    for point, name, text in _RESULT.findall(log):
        if point == "done":
            continue
        number = _finite_text(text)
        if number is None:
            if not deck.may_fail:
                raise SpiceError(measure_failure(where, point, name, text))
            failed.setdefault(point, {})[name] = text.strip()
            continue
        values.setdefault(point, {})[name] = number
    for point, names in deck.measures.items():
        for name in names:
            if name not in values.get(point, {}) and name not in failed.get(point, {}):
                raise SpiceError(f"{where}: measure {name} of point {point} is missing from the log")
    return values, failed


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def prepare_folder(folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def run_deck(deck: Deck, cache: Path | None) -> Result:
    folder = deck.folder
    if folder is None:
        raise SpiceError(f"deck {deck.name} has no run folder")
    prepare_folder(folder)
    for name, text in deck.files.items():
        (folder / name).write_text(text)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck.text)
    key = cache_key(deck.text, folder)

    cached_log = cache / f"{key}.out" if cache is not None else None
    if cached_log is not None and cached_log.is_file():
        log = cached_log.read_text()
        return Result(deck, key, log, True, *parse_log(log, deck, f"{deck_path} (cached {cached_log.name})"),
                      aborted=aborted(log))

    proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(log)
    if proc.returncode != 0:
        stopped = aborted(log)
        raise SpiceError(f"{deck_path}: ngspice exited with {proc.returncode}"
                         + (f" after it stopped a transient: {stopped}" if stopped else ""))
    values, failed = parse_log(log, deck, str(deck_path))
    if cached_log is not None:
        cache.mkdir(parents=True, exist_ok=True)
        temporary = cached_log.with_suffix(".tmp")
        temporary.write_text(log)
        temporary.replace(cached_log)
    return Result(deck, key, log, False, values, failed, aborted=aborted(log))


def cores() -> int:
    # the cores this process may run on, which taskset or a container can limit below os.cpu_count()
    return len(os.sched_getaffinity(0)) or 1


_TRAN = re.compile(r"^tran\s+\S+\s+(\S+)(?:\s+\S+\s+(\S+))?", re.MULTILINE | re.IGNORECASE)
_INSTANCE = re.compile(r"^x\S*\s", re.MULTILINE | re.IGNORECASE)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text: str) -> float:
    """A SPICE time, with or without its scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip().lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def deck_cost(deck: Deck) -> float:
    """Rough cost of a deck: its top-level instances times the time points its step limits allow."""
    points = 0.0
    for stop, limit in _TRAN.findall(deck.text):
        try:
            points += _seconds(stop) / _seconds(limit) if limit else 1.0
        except (ValueError, ZeroDivisionError):
            points += 1.0
    return max(1, len(_INSTANCE.findall(deck.text))) * max(points, 1.0)


def run_all(decks: list[Deck], cache: Path | None, jobs: int | None = None) -> list[Result]:
    """Results in the order of the decks. The costliest decks start first, so that
    no worker is left alone with a long deck at the end of the pool."""
    jobs = jobs or cores()
    if jobs == 1 or len(decks) <= 1:
        return [run_deck(deck, cache) for deck in decks]
    order = sorted(range(len(decks)), key=lambda index: -deck_cost(decks[index]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {index: pool.submit(run_deck, decks[index], cache) for index in order}
        return [futures[index].result() for index in range(len(decks))]
