# ----------------------------------------------------------------------
# checkgate.py  Between-points gate of the latch's check tables, under signoff
# ----------------------------------------------------------------------
"""The geometric quarter points of every interval of the written check grids.

The refinement of the fit stops when every midpoint of its grids holds, so a
gate on those midpoints would repeat its verdict. This gate reads the setup,
hold and pulse-width tables of the written Liberty and judges each quarter
point afresh, on signoff's models and extraction, with the bracket check of
constraints.brackets_of: the separation read bilinearly from the table less
the bound must fail, and the reading plus the bound must pass. It prints the
points it checked and the points that failed, and every failing point with
its reading and the two verdicts.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

from . import checkgrid, constraints, emit, flow, kit, measure

TIMING_TYPES = {"setup_falling": "setup", "hold_falling": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}


class GateError(Exception):
    pass


def _table(group, where: str, time: float, two_axes: bool) -> tuple[list[float], list[float] | None, list]:
    """index_1, index_2 (two axes only) and values in seconds; one row of values for one axis."""
    try:
        index_1 = [value * time for value in kit.table_axis(group, "index_1", where)]
        index_2 = [value * time for value in kit.table_axis(group, "index_2", where)] if two_axes else None
        shape = (len(index_1), len(index_2)) if two_axes else (1, len(index_1))
        rows = [[value * time for value in row] for row in kit.table_values(group, *shape, where)]
    except kit.KitError as error:
        raise GateError(str(error)) from None
    if not all(math.isfinite(value) for row in rows for value in row):
        raise GateError(f"{where}: a value is not finite")
    return index_1, index_2, rows if two_axes else rows[0]


def written_grids(path: Path, cell: str, corner: str, kit_name: str | None = None) -> list[checkgrid.Grid]:
    """Setup and hold of both D edges and the pulse width, as the written Liberty gives them."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} is missing; run emit-lib first")
    name = kit.full_name(cell)
    try:
        group = kit._cell_group(kit._stamp(path), name)
        conventions = kit.read_conventions(corner, kit_name, path)
    except kit.KitError as error:
        raise GateError(str(error)) from None
    time = conventions.time_scale
    grids = []
    for pin in group.get_groups("pin"):
        pin_name = " ".join(kit._names(pin))
        for timing in pin.get_groups("timing"):
            timing_type = kit._optional(timing, "timing_type")
            where = f"{path}: cell {name} pin {pin_name} {timing_type}"
            if timing_type in TIMING_TYPES:
                for table_name, edge in TABLES.items():
                    tables = timing.get_groups(table_name)
                    if len(tables) != 1:
                        raise GateError(f"{where}: {len(tables)} {table_name} tables, not 1")
                    sleep, data, values = _table(tables[0], f"{where} {table_name}", time, True)
                    grid = checkgrid.Grid(TIMING_TYPES[timing_type], edge, sleep, data)
                    grid.values = {(s, d): values[i][j] for i, s in enumerate(sleep) for j, d in enumerate(data)}
                    grids.append(grid)
            elif timing_type == "min_pulse_width":
                tables = timing.get_groups("rise_constraint")
                if len(tables) != 1:
                    raise GateError(f"{where}: {len(tables)} rise_constraint tables, not 1")
                sleep, _, values = _table(tables[0], f"{where} rise_constraint", time, False)
                grid = checkgrid.Grid("pulse", "high", sleep, None)
                grid.values = {(s, None): value for s, value in zip(sleep, values)}
                grids.append(grid)
    wanted = [(check, edge) for check, edge in constraints.GRIDS]
    found = [(grid.check, grid.edge) for grid in grids]
    for item in wanted:
        if found.count(item) != 1:
            raise GateError(f"{path}: cell {name} has {found.count(item)} {item[0]} {item[1]} tables, not 1")
    return grids


def quarter_points(grids: list[checkgrid.Grid]) -> list[tuple[checkgrid.Key, float]]:
    return [(key, grid.reading(key.sleep, key.data)) for grid in grids for key in grid.off_grid(checkgrid.QUARTERS)]


def run(cell: str, corner: str, build: Path, header: Path, netlist: Path, folder: Path, jobs: int | None = None,
        kit_name: str | None = None) -> tuple[int, int, list[str]]:
    name = kit.full_name(cell)
    data = emit.load_fit(build, corner)
    if name not in data["cells"]:
        raise GateError(f"{name} has no fit at {corner}")
    fitted = data["cells"][name]
    if not fitted.get("constraints"):
        raise GateError(f"{name} has no check tables in its fit at {corner}")
    grids = written_grids(emit.library_path(Path(build), corner), name, corner, kit_name)
    items = quarter_points(grids)
    if not items:
        raise GateError(f"{name} at {corner}: the written grids have no quarter point")

    bench = constraints.prepare(corner, build, kit_name, netlist=Path(netlist), cache=None, jobs=jobs)
    bench.header = f'.include "{header}"'
    bench.folder = Path(folder)
    bench.q_slew = flow.q_slews(name, fitted, bench.pins.output, bench.load)
    tally = constraints.Tally()
    found = constraints.brackets_of(bench, items, constraints.Flats(bench, tally), tally, "quarter")
    failed = [bracket for bracket in found.values() if not bracket.holds]
    lines = [f"# {len(items)} quarter points of {len(grids)} written tables, {tally.transients} transients"]
    for bracket in failed:
        lines.append(f"# FAIL {bracket.key.id}: table reads {bracket.reading * 1e12:.2f} ps; at "
                     f"{bracket.lower * 1e12:.2f} ps it {'passes' if bracket.lower_passes else 'fails'} (must fail), "
                     f"at {bracket.upper * 1e12:.2f} ps it {'passes' if bracket.upper_passes else 'fails'} "
                     f"(must pass)")
    return len(items), len(failed), lines


def from_environment(cell: str, build: Path, jobs: int | None, corners: list[str]) -> int:
    """The gate at the corners that its [[spec]] rows judge; signoff runs a command bench at every corner,
    so elsewhere it says why it judged nothing and prints no figure."""
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(v)]
    if missing:
        raise GateError(f"{', '.join(missing)} not set; this command runs under signoff")
    unknown = [corner for corner in corners if corner not in kit.CORNERS]
    if not corners or unknown:
        raise GateError(f"--corners {','.join(corners)}: give one or more of {', '.join(kit.CORNERS)}")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in corners:
        print(f"# not run at {corner}: this gate judges {', '.join(corners)} (signoff/pending names the "
              "corners that wait)")
        return 0
    checked, failed, lines = run(cell, corner, build, Path(os.environ["SIGNOFF_HEADER"]),
                                 Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / "checkgate",
                                 jobs)
    for line in lines:
        print(line)
    print(measure.figure_line("checked", checked))
    print(measure.figure_line("failed", failed))
    return 0
