# ----------------------------------------------------------------------
# sources.py  Every chain stage from four sources, and report_dcalc's error taken apart
# ----------------------------------------------------------------------
# A chain stage of the fit is compared as ngspice ran it (its own input
# slew, its real gate loads), as the written chain model predicts it, as
# report_dcalc gave it with the kit's Liberty (the slew and load that sta
# used), and as the kit's and the written tables give it at ngspice's slew
# and the stage's delay-equivalent load. report_dcalc minus ngspice splits
# into three parts that add up to it:
#
#   slew  = K(s_sta, C_sta) - K(s_ngspice, C_sta)
#   load  = K(s_ngspice, C_sta) - K(s_ngspice, C_eq)
#   table = K(s_ngspice, C_eq) - ngspice
#
# because K(s_sta, C_sta) is report_dcalc's own figure when K is evaluated
# as OpenSTA does: bilinear in the table, extrapolated linearly outside its
# index (liberty.bilinear). The same split is made for sta with the
# written Liberty, from a report_dcalc of its own on the same chains.
from __future__ import annotations

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import chain, emit, kit, liberty, logic, measure, plots, predict
from .benches import ArcSpec
from .predict import EDGES, QUANTITIES

LIBRARIES = ("kit", "written")
PARTS = ("slew", "load", "table")
# report_dcalc prints the input slew of its marker to 9 digits
IMPOSED_MATCH = 1e-6
# report_dcalc -digits 6 prints ns and pF in steps of 1 fs and 1 aF. Its
# figure, its input slew and its load each round by half a step, so K at the
# printed slew and load may miss the printed figure by half a step of each,
# the last two times the table's slope there, and no more.
TIME_STEP = 1e-15
CAP_STEP = 1e-18
FLOAT_MARGIN = 1e-16
# Below 10 fs a whole has no meaningful share.
SHARE_FLOOR = 1e-14
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
PS = 1e12
FF = 1e15


class SourcesError(Exception):
    pass


# ----------------------------------------------------------------------
# Liberty tables of one arc, in SI units
# ----------------------------------------------------------------------
@dataclass
class Table:
    index_1: list[float]        # input slew (s)
    index_2: list[float]        # load (F)
    values: list[list[float]]   # s
    where: str

    def __call__(self, slew: float, load: float) -> float:
        try:
            return liberty.bilinear(self.index_1, self.index_2, self.values, slew, load)
        except liberty.LibertyError as error:
            raise SourcesError(f"{self.where}: {error}") from None

    def rounding(self, slew: float, load: float) -> float:
        """How far the table at a printed slew and load may lie from a printed figure."""
        here = self(slew, load)
        by_slew = max(abs(self(slew + d, load) - here) for d in (TIME_STEP, -TIME_STEP)) / TIME_STEP
        by_load = max(abs(self(slew, load + d) - here) for d in (CAP_STEP, -CAP_STEP)) / CAP_STEP
        return 0.5 * TIME_STEP * (1 + by_slew) + 0.5 * CAP_STEP * by_load + FLOAT_MARGIN


def arc_tables(path: Path, corner: str, cell: str, related: str, output: str,
               kit_name: str | None = None) -> dict[tuple[str, str], Table]:
    """cell_rise, cell_fall, rise_transition and fall_transition of the one timing
    group from related to output, keyed by output edge and quantity."""
    path = Path(path)
    if not path.is_file():
        raise SourcesError(f"Liberty not found: {path}")
    try:
        conventions = kit.read_conventions(corner, kit_name, path)
        timings = kit.arc_timings(path, cell, related, output, logic.is_check)
    except kit.KitError as error:
        raise SourcesError(str(error)) from None
    if len(timings) != 1:
        raise SourcesError(f"{path}: {cell} has {len(timings)} timing groups from {related} to {output}, not 1")
    tables = {}
    for key, name in TABLES.items():
        where = f"{path}: {cell} {related} to {output} {name}"
        found = timings[0].get_groups(name)
        if len(found) != 1:
            raise SourcesError(f"{where}: {len(found)} tables, not 1")
        try:
            index_1 = kit.table_axis(found[0], "index_1", where)
            index_2 = kit.table_axis(found[0], "index_2", where)
            values = kit.table_values(found[0], len(index_1), len(index_2), where)
        except kit.KitError as error:
            raise SourcesError(str(error)) from None
        tables[key] = Table([x * conventions.time_scale for x in index_1],
                            [c * conventions.cap_scale for c in index_2],
                            [[v * conventions.time_scale for v in row] for row in values], where)
    return tables


# ----------------------------------------------------------------------
# report_dcalc taken apart
# ----------------------------------------------------------------------
@dataclass
class Split:
    whole: float        # report_dcalc minus ngspice (s)
    slew: float
    load: float
    table: float

    def shares(self) -> dict[str, float | None]:
        """Each part as a share of the whole; none where the whole is below SHARE_FLOOR."""
        if abs(self.whole) < SHARE_FLOOR:
            return {part: None for part in PARTS}
        return {part: getattr(self, part) / self.whole for part in PARTS}


def split(table: Table, measured: float, slew: float, load_eq: float, sta: dict, where: str) -> Split:
    """report_dcalc minus ngspice in its three parts; sta holds the t_in, load and
    figure that report_dcalc logged for the stage and quantity."""
    for name, value in (("ngspice", measured), ("ngspice input slew", slew), ("delay-equivalent load", load_eq),
                        ("report_dcalc input slew", sta["t_in"]), ("report_dcalc load", sta["load"]),
                        ("report_dcalc figure", sta["value"])):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SourcesError(f"{where}: {name} is {value!r}, not a number")
    at_sta = table(sta["t_in"], sta["load"])
    at_slew = table(slew, sta["load"])
    at_eq = table(slew, load_eq)
    parts = Split(sta["value"] - measured, at_sta - at_slew, at_slew - at_eq, at_eq - measured)
    residual = parts.whole - (parts.slew + parts.load + parts.table)
    allowed = table.rounding(sta["t_in"], sta["load"])
    if abs(residual) > allowed:
        raise SourcesError(f"{where}: the table gives {at_sta * PS:.4f} ps at report_dcalc's slew and load where "
                           f"report_dcalc gives {sta['value'] * PS:.4f} ps, so the parts miss the whole by "
                           f"{residual * PS * 1e3:.2f} fs (the printed digits allow {allowed * PS * 1e3:.2f} fs)")
    return parts


# ----------------------------------------------------------------------
# Stages of the fit, joined with report_dcalc
# ----------------------------------------------------------------------
def stage_key(row: dict, edge: str) -> tuple:
    return (row["arc"], row["state"], int(row["fanout"]), row["stage"], edge)


def index_dcalc(rows: list[dict], path: Path) -> dict[tuple, list[dict]]:
    found: dict[tuple, list[dict]] = {}
    for row in rows:
        found.setdefault(stage_key(row, row["edge_out"]), []).append(row)
    return found


def find_dcalc(index: dict[tuple, list[dict]], key: tuple, imposed: float, path: Path, where: str) -> dict:
    rows = [row for row in index.get(key, []) if abs(row["imposed"] - imposed) <= IMPOSED_MATCH * imposed]
    if len(rows) != 1:
        raise SourcesError(f"{path}: {len(rows)} report_dcalc rows for the stage that ngspice has at {where}")
    return rows[0]


def stage_where(cell: str, row: dict, corner: str) -> str:
    return (f"{cell} {row['arc']} {corner} state {row['state']} fanout {int(row['h'])} stage {row['stage']} "
            f"{row['edge']} output, chain input {row['imposed'] * PS:.2f} ps")


# ----------------------------------------------------------------------
# sta with the written Liberty on the fit's chains
# ----------------------------------------------------------------------
def written_dcalc(folder: Path, written: Path, corner: str, cell: str, arc: dict, dcalc_rows: list[dict],
                  kit_name: str | None = None) -> list[dict]:
    """report_dcalc of the written Liberty on the chains that the fit's sta run held:
    the same fanouts, lengths, side states and imposed slews."""
    mine = [row for row in dcalc_rows if row["arc"] == f"{arc['related']}-{arc['output']}"]
    if not mine:
        raise SourcesError(f"{cell} {arc['related']}-{arc['output']} at {corner}: no report_dcalc row of the kit run")
    lengths: dict[int, int] = {}
    for row in mine:
        lengths[row["fanout"]] = max(lengths.get(row["fanout"], 0), row["stage"] + 1)
    slews = sorted({row["imposed"] for row in mine})
    spec = ArcSpec(cell, arc["related"], arc["output"], arc["sense"], arc["side_states"])
    fanouts = sorted(lengths)
    specs = chain.chain_specs(spec, fanouts, lengths)
    conventions = kit.read_conventions(corner, kit_name)
    view = kit.read_cells(corner, [cell], kit_name)[cell]
    subckt = kit.subckt(cell, kit_name)
    model = chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path(kit_name))
    try:
        run = chain.run_sta(folder, written.resolve(), view, subckt, specs, slews, conventions, model, paths=False)
    except chain.ChainError as error:
        raise SourcesError(str(error)) from None
    stages = {item.stage(k): (item, k) for item in specs for k in range(item.stages)}
    rows = []
    for row in run.dcalc:
        if row["instance"] not in stages:
            raise SourcesError(f"{folder / 'sta.out'}: report_dcalc names {row['instance']}, no stage of the chains")
        item, stage = stages[row["instance"]]
        rows.append({**row, "arc": spec.name, "state": item.state, "fanout": item.fanout, "stage": stage})
    return rows


# ----------------------------------------------------------------------
# The sources table
# ----------------------------------------------------------------------
COLUMNS = (["cell", "arc", "corner", "state", "fanout", "stage", "edge", "quantity", "role",
            "imposed_ps", "t_in_ps", "load_eq_ff",
            "ngspice_ps", "model_ps",
            "kit_dcalc_ps", "kit_t_in_ps", "kit_load_ff", "kit_lookup_ps",
            "written_dcalc_ps", "written_t_in_ps", "written_load_ff", "written_lookup_ps"]
           + [f"{library}_{part}_ps" for library in LIBRARIES for part in ("whole",) + PARTS]
           + [f"{library}_{part}_share" for library in LIBRARIES for part in PARTS])


def cell_rows(build: Path, corner: str, name: str, entry: dict, written: Path | None,
              kit_name: str | None = None) -> tuple[list[dict], str | None]:
    """Rows of every measured chain stage of one cell, and why the written Liberty is
    left out where it is."""
    measure_path = build / "measure" / corner / f"{name}.csv"
    dcalc_path = build / "measure" / corner / f"{name}.dcalc.csv"
    try:
        stages = [row for row in measure.read_rows(measure_path) if row["context"] == "chain"]
        kit_dcalc = measure.read_rows(dcalc_path, measure.DCALC_COLUMNS, measure.DCALC_NUMERIC)
    except measure.MeasureError as error:
        raise SourcesError(f"{error}; run iffy-effort fit first") from None
    if not stages:
        raise SourcesError(f"{measure_path} holds no chain stage")
    kit_index = index_dcalc(kit_dcalc, dcalc_path)
    reason = None
    if written is None:
        reason = "no written Liberty of this corner"
    elif not entry["passed"]:
        reason = "the cell is left out of the written Liberty"

    out = []
    for arc in entry["arcs"]:
        if "chain" not in arc:
            continue
        arc_name = f"{arc['related']}-{arc['output']}"
        mine = [row for row in stages if row["arc"] == arc_name]
        if not mine:
            raise SourcesError(f"{measure_path}: no chain stage of {arc_name}")
        tables = {"kit": arc_tables(kit.liberty_path(corner, kit_name), corner, name, arc["related"],
                                    arc["output"], kit_name)}
        index = {"kit": kit_index}
        if reason is None:
            tables["written"] = arc_tables(written, corner, name, arc["related"], arc["output"], kit_name)
            folder = build / "compare" / "sta" / corner / name / arc_name
            index["written"] = index_dcalc(written_dcalc(folder, written, corner, name, arc, kit_dcalc, kit_name),
                                           folder / "sta.out")
        for row in mine:
            where = stage_where(name, row, corner)
            fanout = int(row["h"])
            if fanout != row["h"]:
                raise SourcesError(f"{measure_path}: chain stage at {where} has fanout {row['h']!r}")
            load_eq = predict.equivalent_load(entry, arc["related"], row["edge"], fanout)
            key = (arc_name, row["state"], fanout, row["stage"], row["edge"])
            sta = {library: find_dcalc(index[library], key, row["imposed"],
                                       dcalc_path if library == "kit" else build / "compare" / "sta", where)
                   for library in index}
            for quantity in QUANTITIES:
                measured = row[quantity]
                try:
                    model = predict.at(arc, "chain", row["edge"], quantity, row["t_in"], fanout)
                except predict.PredictError as error:
                    raise SourcesError(f"{where}: {error}") from None
                line = {"cell": name, "arc": arc_name, "corner": corner, "state": row["state"], "fanout": fanout,
                        "stage": row["stage"], "edge": row["edge"], "quantity": quantity, "role": row["role"],
                        "imposed_ps": row["imposed"] * PS, "t_in_ps": row["t_in"] * PS, "load_eq_ff": load_eq * FF,
                        "ngspice_ps": measured * PS, "model_ps": model * PS}
                for library in LIBRARIES:
                    if library not in tables:
                        for column in ("dcalc_ps", "t_in_ps", "load_ff", "lookup_ps", "whole_ps", "slew_ps",
                                       "load_ps", "table_ps", "slew_share", "load_share", "table_share"):
                            line[f"{library}_{column}"] = ""
                        continue
                    logged = sta[library]
                    table = tables[library][(row["edge"], quantity)]
                    parts = split(table, measured, row["t_in"], load_eq,
                                  {"t_in": logged["t_in"], "load": logged["load"], "value": logged[quantity]},
                                  f"{where} {quantity} ({library} Liberty)")
                    line.update({f"{library}_dcalc_ps": logged[quantity] * PS,
                                 f"{library}_t_in_ps": logged["t_in"] * PS,
                                 f"{library}_load_ff": logged["load"] * FF,
                                 f"{library}_lookup_ps": table(row["t_in"], load_eq) * PS,
                                 f"{library}_whole_ps": parts.whole * PS})
                    for part, share in parts.shares().items():
                        line[f"{library}_{part}_ps"] = getattr(parts, part) * PS
                        line[f"{library}_{part}_share"] = "" if share is None else share
                out.append(line)
    return out, reason


def table_rows(build: Path, corners: list[str], kit_name: str | None = None) -> tuple[list[dict], dict[str, str]]:
    """Rows of every cell and corner with chain stages, and the cells and corners left out, with the reason."""
    rows: list[dict] = []
    left_out: dict[str, str] = {}
    for corner in corners:
        data = emit.load_fit(build, corner)
        lib = emit.library_path(build, corner)
        written = lib if lib.is_file() else None
        for name, entry in sorted(data["cells"].items()):
            if not any("chain" in arc for arc in entry.get("arcs", [])):
                left_out[f"{name} {corner}"] = "no arc with a chain context"
                continue
            if any(arc.get("timing_type", "combinational") != "combinational" for arc in entry["arcs"]):
                left_out[f"{name} {corner}"] = "a latch: its chains are the project's own decks (project:compare:latch)"
                continue
            if "committed" in entry:
                left_out[f"{name} {corner}"] = "written from its committed fit, so no chain was run"
                continue
            mine, reason = cell_rows(build, corner, name, entry, written, kit_name)
            if reason:
                left_out[f"{name} {corner} written Liberty"] = reason
            rows += mine
    if not rows:
        raise SourcesError(f"no chain stage at {', '.join(corners)}; run iffy-effort fit first")
    return rows, left_out


def write_csv(rows: list[dict], path: Path) -> None:
    try:
        measure.write_rows(path, rows, COLUMNS)
    except measure.MeasureError as error:
        raise SourcesError(str(error)) from None


# ----------------------------------------------------------------------
# Summary per cell, arc, edge and corner
# ----------------------------------------------------------------------
SOURCE_COLUMNS = {"model": "model_ps", "report_dcalc": "kit_dcalc_ps", "kit table": "kit_lookup_ps",
                  "written table": "written_lookup_ps", "written dcalc": "written_dcalc_ps"}


def error(row: dict, column: str) -> float | None:
    """A source's error against ngspice, signed, as a share of ngspice; none where it was not run."""
    if row[column] == "":
        return None
    return (row[column] - row["ngspice_ps"]) / row["ngspice_ps"]


def worst(values: list[float]) -> float:
    """The value of largest magnitude, the first of equals."""
    if not values:
        raise SourcesError("no value to pick the worst of")
    top = values[0]
    for value in values[1:]:
        if abs(value) > abs(top):
            top = value
    return top


@dataclass
class Summary:
    cell: str
    arc: str
    edge: str
    corner: str
    quantity: str
    stages: int
    errors: dict[str, tuple[float, float] | None]   # source -> (median, worst), signed
    shares: dict[str, float | None]                  # part of report_dcalc's error -> median share
    undefined: int                                   # stages whose whole is below SHARE_FLOOR


def summarise(rows: list[dict], quantity: str = "delay") -> list[Summary]:
    groups: dict[tuple, list[dict]] = {}
    for row in rows:
        if row["quantity"] == quantity:
            groups.setdefault((row["cell"], row["arc"], row["edge"], row["corner"]), []).append(row)
    out = []
    for (cell, arc, edge, corner), mine in sorted(groups.items()):
        errors = {}
        for source, column in SOURCE_COLUMNS.items():
            values = [error(row, column) for row in mine]
            known = [value for value in values if value is not None]
            errors[source] = (statistics.median(known), worst(known)) if known else None
        shares = {}
        defined = [row for row in mine if row["kit_slew_share"] != ""]
        for part in PARTS:
            shares[part] = statistics.median([row[f"kit_{part}_share"] for row in defined]) if defined else None
        out.append(Summary(cell, arc, edge, corner, quantity, len(mine), errors, shares, len(mine) - len(defined)))
    return out


def read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        raise SourcesError(f"{path} is missing; run iffy-effort compare first")
    numeric = [c for c in COLUMNS if c.endswith(("_ps", "_ff", "_share"))]
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise SourcesError(f"{path}: columns are not those of a sources table")
        for number, raw in enumerate(reader, start=2):
            row = dict(raw)
            for column in numeric:
                if raw[column] == "":
                    continue
                try:
                    row[column] = float(raw[column])
                except ValueError:
                    raise SourcesError(f"{path}:{number}: {column} is {raw[column]!r}") from None
                if not math.isfinite(row[column]):
                    raise SourcesError(f"{path}:{number}: {column} is not finite at {row['cell']} {row['arc']}")
            for column in ("state", "fanout", "stage"):
                try:
                    row[column] = int(raw[column])
                except ValueError:
                    raise SourcesError(f"{path}:{number}: {column} is {raw[column]!r}") from None
            rows.append(row)
    if not rows:
        raise SourcesError(f"{path} holds no stage")
    return rows


def _percent(value: float | None) -> str:
    return "-" if value is None else f"{value * 100:+.1f}"


def summary_table(items: list[Summary]) -> str:
    head = ("cell", "arc", "edge", "corner", "stages", "model", "dcalc", "kit tbl", "wr tbl", "wr dcalc",
            "slew", "load", "table")
    lines = [f"stage delay against ngspice, median and worst in % (signed), and the median share of each part "
             f"of report_dcalc's error with the kit's Liberty",
             "  ".join(f"{h:>12}" if i > 3 else f"{h:<26}" if i == 0 else f"{h:<8}" for i, h in enumerate(head))]
    for item in items:
        cells = [f"{item.cell.replace('sky130_fd_sc_hd__', ''):<26}", f"{item.arc:<8}", f"{item.edge:<8}",
                 f"{item.corner:<8}", f"{item.stages:>12}"]
        for source in SOURCE_COLUMNS:
            figure = item.errors[source]
            cells.append(f"{'-':>12}" if figure is None else f"{_percent(figure[0]) + '/' + _percent(figure[1]):>12}")
        for part in PARTS:
            share = item.shares[part]
            cells.append(f"{'-':>12}" if share is None else f"{share * 100:>11.0f}%")
        lines.append("  ".join(cells))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Histograms of each source's stage error, and the report
# ----------------------------------------------------------------------
ERROR_EDGES = [2.5 * k for k in range(-20, 21)]     # %, the held-out 5 % on an edge
ERROR_BOUND = 5.0


def errors(rows: list[dict], quantity: str = "delay") -> list[plots.Error]:
    """Each source's signed stage error against ngspice in %, as histogram figures."""
    out = []
    for row in rows:
        if row["quantity"] != quantity:
            continue
        for source, column in SOURCE_COLUMNS.items():
            value = error(row, column)
            if value is not None:
                where = stage_where(row["cell"], {**row, "h": row["fanout"], "imposed": row["imposed_ps"] / PS},
                                    row["corner"])
                out.append(plots.Error(row["corner"], row["cell"], row["arc"], source, value * 100, where))
    return out


def draw(rows: list[dict], corners: list[str], folder: Path) -> list[Path]:
    written = []
    for quantity in QUANTITIES:
        figures = errors(rows, quantity)
        table = folder / f"sources_{quantity}.csv"
        picture = folder / f"sources_{quantity}.png"
        plots.write_histogram_csv(plots.histogram_rows(figures, ERROR_EDGES, f"sources {quantity}"), table)
        plots.plot(figures, corners, ERROR_EDGES, list(SOURCE_COLUMNS), ERROR_BOUND, "%",
                   f"chain stage {quantity} against ngspice (source - ngspice)", picture, median=True)
        written += [table, picture]
    return written


def report(corners: list[str], rows: list[dict], left_out: dict[str, str],
           chains: dict[str, tuple[list[str], dict[str, dict[str, float]]]], command: str, commit: str) -> str:
    lines = ["# Four sources of every chain stage", "",
             f"Generated by `{command}` at commit {commit}, from the fit in the build folder. Every chain stage of "
             "the fit is compared as ngspice ran it, as the chain model predicts it at the stage's own input slew and "
             "fanout, as report_dcalc gave it with the kit's Liberty (at the input slew and load that sta used), "
             "as the kit's and the written Liberty's tables give it at ngspice's input slew and the stage's "
             "delay-equivalent load (fanout times the pin's delay-equivalent capacitance of the fit, for the load's "
             "input edge), and as report_dcalc gave it with the written Liberty on the same chains. Errors are "
             "signed, (source - ngspice) / ngspice, median and worst over the stages of each cell, arc, output edge "
             "and corner, in %. The chain stages include later stages, whose input slew is the chain's own. "
             "Cells with chain stages in this fit: "
             + ", ".join(sorted({row["cell"].replace("sky130_fd_sc_hd__", "") for row in rows}))
             + f", at {', '.join(corners)}; the cells left out are listed below with the reason.", "",
             "report_dcalc minus ngspice is split into three parts that add up to it: **slew**, the kit's table at "
             "sta's input slew minus at ngspice's, at sta's load; **load**, the table at sta's load minus at the "
             "delay-equivalent load, at ngspice's slew; **table**, the table there minus ngspice. The table is "
             "evaluated as OpenSTA evaluates it, bilinear with linear extrapolation outside its index, and at sta's "
             "own slew and load it reproduces report_dcalc's figure within the digits that sta prints on every "
             "stage (else compare fails naming the stage). The shares are the medians over the stages of part / "
             "whole; a stage whose whole is below 10 fs has no share.", ""]
    for quantity in QUANTITIES:
        items = summarise(rows, quantity)
        lines += [f"## Stage {quantity}", "", "| cell | arc | edge | corner | stages | "
                  + " | ".join(SOURCE_COLUMNS) + " | slew | load | table |",
                  "|---|---|---|---|---|" + "---|" * (len(SOURCE_COLUMNS) + len(PARTS))]
        for item in items:
            figures = [("-" if item.errors[s] is None else f"{_percent(item.errors[s][0])} / {_percent(item.errors[s][1])}")
                       for s in SOURCE_COLUMNS]
            shares = ["-" if item.shares[p] is None else f"{item.shares[p] * 100:.0f} %" for p in PARTS]
            lines.append(f"| {item.cell.replace('sky130_fd_sc_hd__', '')} | {item.arc} | {item.edge} | {item.corner} "
                         f"| {item.stages} | " + " | ".join(figures + shares) + " |")
        undefined = sum(item.undefined for item in items)
        lines += ["", f"{undefined} stages had a whole below 10 fs and no share.", ""]
    if left_out:
        lines += ["## Left out", ""] + [f"- {key}: {reason}" for key, reason in sorted(left_out.items())] + [""]
    lines += ["## Whole chains", "",
              "Each block is `iffy-effort chain CELL --stages 5 --fanout 4 --corner tt --slew 20` on the same build: "
              "the five-stage fanout-4 chain of the cell's first arc, both input edges, with report_dcalc's error "
              "split stage by stage and summed over the chain.", ""]
    for cell, (block, totals) in chains.items():
        lines += [f"### {cell.replace('sky130_fd_sc_hd__', '')}", ""]
        for source, total in totals.items():
            whole = total["dcalc"] - total["ngspice"]
            lines.append(f"- {source} input: report_dcalc gives {total['dcalc'] * PS:.1f} ps against ngspice's "
                         f"{total['ngspice'] * PS:.1f} ps ({whole / total['ngspice'] * 100:+.1f} %); of the "
                         f"{whole * PS:+.1f} ps, the slew that sta propagates gives {total['slew'] * PS:+.1f} ps, "
                         f"the kit's pin capacitance against the delay-equivalent load {total['load'] * PS:+.1f} ps, "
                         f"and the kit's table against ngspice {total['table'] * PS:+.1f} ps.")
        lines += ["", "```"] + block + ["```", ""]
    return "\n".join(lines)
