# ----------------------------------------------------------------------
# histograms.py  Error histograms and per-cell kit errors
# ----------------------------------------------------------------------
from __future__ import annotations

import csv
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import emit, fit, logic, plots, wholechain
from . import medians as medians_module
from .plots import Error

CONFIGURATION = emit.CONFIGURATION
CORNERS_REPORT = emit.CORNERS_REPORT
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONTEXTS = ("lumped", "chain")
QUANTITIES = ("delay", "slew")
SOURCES = wholechain.SOURCES
KIT_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
HELDOUT_COLUMNS = ["cell", "arc", "edge", "quantity", "context", "role", "measured", "model", "ratio"]

# Bin edges: every bound lies on an edge, and the outer bins take the rest.
HELDOUT_EDGES = [round(0.1 * k, 10) for k in range(-20, 21)]     # share of max(5 %, 2 ps)
CHAIN_EDGES = [float(k) for k in range(-20, 21)]                  # %
KIT_EDGES = [float(k) for k in range(-50, 51, 2)]                 # %
HELDOUT_BOUND = 1.0
CHAIN_BOUND = wholechain.BOUND * 100
KIT_BOUND = emit.MEDIAN_BOUND

# The entry tables give own and kit values to six figures, so a median of
# them matches signoff's own to far better than this.
MEDIAN_TOLERANCE = 0.01     # percentage points
# Chain point lines give picoseconds to 0.01 ps and the error to 0.01 %.
CHAIN_TOLERANCE = 0.02      # percentage points
RATIO_TOLERANCE = 1e-6      # relative, own share against the fit's ratio column

_POINT = re.compile(r"^# (model|sta) (\S+) (rise|fall) input at (\S+) ps: (\S+) ps against ngspice (\S+) ps "
                    r"\(([+-]\S+) %\)$")
_FIGURE = re.compile(r"^(model|sta)_(\S+) = (\S+)$")
_NO_STA = re.compile(r"^# sta: corner \S+ is not signed, so sta has no written Liberty to read$")


class HistogramError(Exception):
    pass


# ----------------------------------------------------------------------
# Held-out points of the fit
# ----------------------------------------------------------------------

def read_heldout(build: Path, corner: str) -> list[Error]:
    """Signed held-out errors of both contexts, as shares of the bound, checked
    against the ratio column and against the fit's held-out worst per cell."""
    path = build / "fit" / corner / "heldout.csv"
    model_path = build / "fit" / corner / "model.json"
    for needed in (path, model_path):
        if not needed.is_file():
            raise HistogramError(f"{needed} is missing; `iffy-effort fit --corners {corner}` writes it")
    errors = []
    largest: dict[str, float] = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in HELDOUT_COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise HistogramError(f"{path}: no column {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            if None in row or any(row[c] in (None, "") for c in HELDOUT_COLUMNS):
                raise HistogramError(f"{path} line {line}: the row is cut short or has extra fields")
            if row["role"] != "heldout":
                continue
            try:
                measured, model, ratio = (float(row[c]) for c in ("measured", "model", "ratio"))
            except ValueError:
                raise HistogramError(f"{path} line {line}: measured, model or ratio is not a number")
            if not all(math.isfinite(v) for v in (measured, model, ratio)):
                raise HistogramError(f"{path} line {line}: measured, model or ratio is not finite")
            if row["context"] not in CONTEXTS or row["quantity"] not in QUANTITIES:
                raise HistogramError(f"{path} line {line}: context {row['context']!r} or quantity "
                                     f"{row['quantity']!r} is unknown")
            share = (model - measured) / fit.bound(measured)
            if not math.isclose(abs(share), ratio, rel_tol=RATIO_TOLERANCE, abs_tol=1e-12):
                raise HistogramError(f"{path} line {line}: ratio {ratio} does not follow from measured "
                                     f"{measured} and model {model} ({abs(share)})")
            errors.append(Error(corner, row["cell"], row["arc"], f"{row['context']} {row['quantity']}", share,
                                f"{path} line {line}"))
            largest[row["cell"]] = max(largest.get(row["cell"], 0.0), abs(share))
    if not errors:
        raise HistogramError(f"{path} holds no held-out row")

    cells = load_fit(build, corner)["cells"]
    for cell, worst in largest.items():
        if cell not in cells:
            raise HistogramError(f"{path}: {cell} has held-out rows but no fit in {model_path}")
        reported = cells[cell].get("heldout_worst")
        if not isinstance(reported, (int, float)) or not math.isclose(worst, reported, rel_tol=RATIO_TOLERANCE):
            raise HistogramError(f"{path}: the largest held-out figure of {cell} is {worst:.6f} of the bound, "
                                 f"but {model_path} reports {reported!r}")
    return errors


def load_fit(build: Path, corner: str) -> dict:
    try:
        return emit.load_fit(build, corner)
    except emit.EmitError as error:
        raise HistogramError(str(error))


def fitted_cells(build: Path, corner: str) -> tuple[list[str], list[str]]:
    """Cells characterised in this run and cells written from committed fits."""
    cells = load_fit(build, corner)["cells"]
    committed = sorted(name for name, cell in cells.items() if cell.get("committed"))
    return sorted(set(cells) - set(committed)), committed


# ----------------------------------------------------------------------
# Whole chains under signoff
# ----------------------------------------------------------------------

def chain_benches(configuration: Path) -> dict[str, str]:
    """Bench name -> cell of every whole-chain bench of the sign-off."""
    if not configuration.is_file():
        raise HistogramError(f"{configuration} is missing")
    try:
        data = tomllib.loads(configuration.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HistogramError(f"{configuration}: {error}")
    found = {bench["name"]: bench.get("cell", "") for bench in data.get("bench", [])
             if " wholechain " in f" {bench.get('command', '')} "}
    if not found:
        raise HistogramError(f"{configuration} has no whole-chain bench")
    return found


def read_chain_log(path: Path, corner: str, cell: str) -> list[Error]:
    """Point errors of one whole-chain log, checked against its own figure lines."""
    if not path.is_file():
        raise HistogramError(f"{path} is missing; `signoff run signoff/iffy_effort.toml` writes it")
    errors = []
    figures: dict[tuple[str, str], float] = {}
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or _NO_STA.match(text):
            continue
        point = _POINT.match(text)
        figure = _FIGURE.match(text)
        try:
            if point:
                source, arc, _, _, predicted, measured, printed = point.groups()
                predicted, measured, printed = float(predicted), float(measured), float(printed)
                if not all(math.isfinite(v) for v in (predicted, measured, printed)) or measured <= 0:
                    raise ValueError
                value = (predicted - measured) / measured * 100
                if abs(value - printed) > CHAIN_TOLERANCE:
                    raise HistogramError(f"{path} line {line}: error {printed:+.2f} % does not follow from "
                                         f"{predicted} and {measured} ps ({value:+.3f} %)")
                errors.append(Error(corner, cell, arc, source, value, f"{path} line {line}"))
            elif figure:
                source, arc, value = figure.groups()
                value = float(value)
                if not math.isfinite(value):
                    raise ValueError
                figures[(source, arc.replace("_", "-"))] = value
            else:
                raise HistogramError(f"{path} line {line}: unparsed line {text!r}")
        except ValueError:
            raise HistogramError(f"{path} line {line}: {text!r} holds no finite figure")

    points = {(e.panel, e.arc.replace("_", "-")) for e in errors}
    if not errors or points != set(figures):
        raise HistogramError(f"{path}: point lines of {sorted(points)} but figures of {sorted(figures)}")
    for (source, arc), figure in figures.items():
        worst = max(abs(e.value) for e in errors if e.panel == source and e.arc.replace("_", "-") == arc)
        if abs(worst - figure) > CHAIN_TOLERANCE:
            raise HistogramError(f"{path}: the worst {source} point of {arc} is {worst:.3f} %, "
                                 f"but its figure is {figure:.3f} %")
    return errors


def read_chains(configuration: Path, signoff: Path, corner: str) -> list[Error]:
    errors = []
    for name, cell in chain_benches(configuration).items():
        errors += read_chain_log(signoff / "spec" / name / corner / "command.log", corner, cell)
    return errors


# ----------------------------------------------------------------------
# Written libraries against the kit's tables
# ----------------------------------------------------------------------

def read_kit(path: Path, corner: str) -> list[Error]:
    """Signed error in % of every delay and slew entry of signoff's entry table of a corner."""
    return [e for e in read_entries(path, corner) if e.panel in TABLES]


def read_checks(path: Path, corner: str) -> list[Error]:
    """Setup, hold and pulse-width entries, which signoff compares but does not judge."""
    return [e for e in read_entries(path, corner) if e.panel not in TABLES]


def read_entries(path: Path, corner: str) -> list[Error]:
    """Signed error in % of every entry of signoff's entry table of a corner; a check's panel is
    its timing type and table."""
    if not path.is_file():
        raise HistogramError(f"{path} is missing; `make medians` (signoff run signoff/iffy_effort_corners.toml "
                             "--only reference) writes it")
    errors = []
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != KIT_COLUMNS:
        raise HistogramError(f"{path} line 1: columns {rows[0] if rows else []}, not {KIT_COLUMNS}")
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(KIT_COLUMNS):
            raise HistogramError(f"{path} line {line}: {len(row)} fields, not {len(KIT_COLUMNS)}")
        entry = dict(zip(KIT_COLUMNS, row))
        check = logic.is_check(entry["timing_type"])
        if check and entry["table"] not in ("rise_constraint", "fall_constraint"):
            raise HistogramError(f"{path} line {line}: check {entry['timing_type']} has table kind {entry['table']!r}")
        if not check and entry["table"] not in TABLES:
            raise HistogramError(f"{path} line {line}: table kind {entry['table']!r} has no panel")
        panel = f"{entry['timing_type']} {entry['table']}" if check else entry["table"]
        try:
            own, kit = float(entry["own_ps"]), float(entry["kit_ps"])
        except ValueError:
            raise HistogramError(f"{path} line {line}: own_ps {entry['own_ps']!r} or kit_ps {entry['kit_ps']!r} "
                                 "is not a number")
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
            raise HistogramError(f"{path} line {line}: own {own} ps against kit {kit} ps gives no error")
        errors.append(Error(corner, entry["cell"], entry["arc"], panel, (own - kit) / abs(kit) * 100,
                            f"{path} line {line}"))
    if not errors:
        raise HistogramError(f"{path} holds no entry")
    return errors


def check_median(errors: list[Error], report: Path, corner: str, build: Path) -> float:
    """The library median of the entries against signoff's own figure for the library now in build."""
    try:
        theirs = medians_module.read_report(report, [corner], build)[corner][0]
    except medians_module.MedianError as error:
        raise HistogramError(str(error))
    mine = statistics.median(abs(e.value) for e in errors)
    if abs(mine - theirs) > MEDIAN_TOLERANCE:
        raise HistogramError(f"{corner}: the median of the entry table is {mine:.3f} %, but {report} gives "
                             f"{theirs:.3f} %")
    return mine


@dataclass
class Medians:
    entries: int
    absolute: float
    signed: float


def medians(values: list[float]) -> Medians:
    if not values:
        raise HistogramError("no entry to take a median of")
    return Medians(len(values), statistics.median(abs(v) for v in values), statistics.median(values))


def cell_medians(errors: list[Error]) -> dict[str, dict[str, Medians]]:
    """Per cell, per table kind and over all its tables ("all")."""
    out: dict[str, dict[str, Medians]] = {}
    for cell in sorted({e.cell for e in errors}):
        mine = [e for e in errors if e.cell == cell]
        out[cell] = {table: medians([e.value for e in mine if e.panel == table])
                     for table in TABLES if any(e.panel == table for e in mine)}
        out[cell]["all"] = medians([e.value for e in mine])
    return out


# ----------------------------------------------------------------------
# Tables and pictures
# ----------------------------------------------------------------------

def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def cell_table(corner: str, errors: list[Error]) -> str:
    by_cell = cell_medians(errors)
    library = medians([e.value for e in errors])
    lines = [f"| cell | entries | all tables | {' | '.join(TABLES)} |",
             "|---|---|---|" + "---|" * len(TABLES)]

    def text(m: Medians | None) -> str:
        return "" if m is None else f"{m.absolute:.2f} ({m.signed:+.2f})"

    for cell, tables in by_cell.items():
        lines.append(f"| {short(cell)} | {tables['all'].entries} | {text(tables['all'])} | "
                     + " | ".join(text(tables.get(table)) for table in TABLES) + " |")
    whole = {table: medians([e.value for e in errors if e.panel == table]) for table in TABLES
             if any(e.panel == table for e in errors)}
    lines.append(f"| library | {library.entries} | {text(library)} | "
                 + " | ".join(text(whole.get(table)) for table in TABLES) + " |")
    return "\n".join(lines) + "\n"


def check_table(errors: list[Error]) -> str:
    lines = ["| cell | check | entries | median (signed) |", "|---|---|---|---|"]
    for cell, panel in sorted({(e.cell, e.panel) for e in errors}):
        m = medians([e.value for e in errors if e.cell == cell and e.panel == panel])
        lines.append(f"| {short(cell)} | {panel} | {m.entries} | {m.absolute:.2f} ({m.signed:+.2f}) |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def commit() -> str:
    run = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if run.returncode != 0 or not run.stdout.strip():
        raise HistogramError(f"git names no commit for this tree: {run.stderr.strip()}")
    return run.stdout.strip()


def run(corners: list[str], build: Path, out: Path, configuration: Path = CONFIGURATION,
        report: Path = CORNERS_REPORT) -> tuple[str, list[Path]]:
    """Pictures and CSVs of every corner, and the text of the per-cell kit errors."""
    if not corners:
        raise HistogramError("no corner given")
    signoff = build / "signoff" / configuration.stem
    heldout, chains, kit, checks = [], [], [], []
    afresh, committed, library_medians = {}, {}, {}
    for corner in corners:
        heldout += read_heldout(build, corner)
        afresh[corner], committed[corner] = fitted_cells(build, corner)
        chains += read_chains(configuration, signoff, corner)
        table = report.parent / "models" / f"reference.{corner}.csv"
        entries = read_kit(table, corner)
        library_medians[corner] = check_median(entries, report, corner, build)
        kit += entries
        checks += read_checks(table, corner)

    written = []
    groups = [
        ("heldout", heldout, HELDOUT_EDGES, [f"{c} {q}" for c in CONTEXTS for q in QUANTITIES], HELDOUT_BOUND,
         "share of max(5 %, 2 ps)", "held-out error (model - ngspice)", False),
        ("whole_chain", chains, CHAIN_EDGES, list(SOURCES), CHAIN_BOUND, "%",
         "whole-chain error (prediction - ngspice)", False),
        ("kit_errors", kit, KIT_EDGES, list(TABLES), KIT_BOUND, "%", "written library against the kit (own - kit)",
         True),
    ]
    for name, errors, edges, panels, bound, unit, title, median in groups:
        picture = out / f"{name}.png"
        table = out / f"{name}.csv"
        plots.write_histogram_csv(plots.histogram_rows(errors, edges, name), table)
        plots.plot(errors, corners, edges, panels, bound, unit, title, picture, median)
        written += [picture, table]

    lines = ["# Written libraries against the kit's tables", "",
             f"Generated by `iffy-effort histograms --corners {','.join(corners)}` at commit {commit()}. Each entry "
             "is the signed error (own - kit) / |kit| of one delay or slew entry of the written library, read from "
             "signoff's entry tables of the corners run (models/reference.CORNER.csv). A cell's figure is the median "
             "of the absolute error, with the median of the signed error in parentheses, in %. These figures are for "
             "the designer and gate nothing. The library median of each corner is the gate, and it matches the "
             "figure of signoff's report.", ""]
    for corner in corners:
        # a fitted cell that emit-lib left out has no entry in signoff's table
        listed = {e.cell for e in kit if e.corner == corner}
        fresh = ", ".join(short(c) for c in afresh[corner] if c in listed) or "none"
        kept = ", ".join(short(c) for c in committed[corner] if c in listed) or "none"
        left = [short(c) for c in afresh[corner] + committed[corner] if c not in listed]
        lines += [f"## {corner}", "",
                  f"Library median {library_medians[corner]:.2f} % against the bound of {KIT_BOUND:g} %. "
                  f"Fitted afresh in this run: {fresh}. Taken from committed fits: {kept}."
                  + (f" Fitted but not in the written library: {', '.join(left)}." if left else ""), "",
                  "The table lists the median errors per cell and table kind.", "",
                  cell_table(corner, [e for e in kit if e.corner == corner])]
        mine = [e for e in checks if e.corner == corner]
        if mine:
            lines += ["The written checks against the kit's are listed below. signoff compares them but does not "
                      "judge them, because their definitions vary, and they are not in the library median.", "",
                      check_table(mine)]
    text = "\n".join(lines)
    (out / "kit_errors.md").write_text(text)
    written.append(out / "kit_errors.md")
    return text, written
