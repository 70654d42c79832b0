# ----------------------------------------------------------------------
# constraint_grid.py  Whether the latch's 3 x 3 check grid holds between its points
# ----------------------------------------------------------------------
"""Setup, hold and pulse width of the latch between the points of its grid.

`run` characterises the latch at one corner on a grid with the geometric
midpoint added between each pair of the constraints.SLEWS (5 x 5 for setup
and hold, 5 for the pulse width), and writes a JSON record. `report` writes
reports/constraint_grid.md from records: each figure off the 3 x 3 grid
against the bilinear value (linear in slew, as STA reads a table) of the
3 x 3 table, as a share of fit.bound of the measured figure.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import platform
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import constraints, fit, liberty, spice  # noqa: E402

PS = 1e-12


class GridError(Exception):
    pass


def git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def fine_slews(coarse: tuple[float, ...] = constraints.SLEWS) -> list[float]:
    """The coarse slews with the geometric midpoint of each pair between them."""
    out = [coarse[0]]
    for low, high in zip(coarse, coarse[1:]):
        out += [math.sqrt(low * high), high]
    return out


def on(value: float, axis: list[float]) -> bool:
    return any(math.isclose(value, point, rel_tol=1e-9) for point in axis)


# ----------------------------------------------------------------------
# Interpolation misses
# ----------------------------------------------------------------------
def table_of(figures: list[dict], bench: str, edge: str, axis: list[float]) -> list[list[float]]:
    """The bench's figures of one D edge on axis x axis, rows by SLEEP_B slew."""
    rows = []
    for sleep in axis:
        row = []
        for data in axis:
            found = [f for f in figures if f["bench"] == bench and f["edge"] == edge
                     and math.isclose(f["sleep_slew"], sleep, rel_tol=1e-9)
                     and math.isclose(f["data_slew"], data, rel_tol=1e-9)]
            if len(found) != 1:
                raise GridError(f"{len(found)} {bench} figures of D {edge} at SLEEP_B {sleep / PS:g} ps and "
                                f"D {data / PS:g} ps, not 1")
            value = found[0]["value"]
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise GridError(f"{bench} D {edge} at SLEEP_B {sleep / PS:g} ps, D {data / PS:g} ps is {value!r}")
            row.append(value)
        rows.append(row)
    return rows


def misses(figures: list[dict], bench: str, edge: str, coarse: list[float], fine: list[float]) -> list[dict]:
    """Every figure off the coarse grid against the coarse table, as a share of its bound."""
    table = table_of(figures, bench, edge, coarse)
    out = []
    for sleep in fine:
        for data in fine:
            if on(sleep, coarse) and on(data, coarse):
                continue
            measured = [f for f in figures if f["bench"] == bench and f["edge"] == edge
                        and math.isclose(f["sleep_slew"], sleep, rel_tol=1e-9)
                        and math.isclose(f["data_slew"], data, rel_tol=1e-9)]
            if len(measured) != 1:
                raise GridError(f"{len(measured)} {bench} figures of D {edge} at SLEEP_B {sleep / PS:g} ps and "
                                f"D {data / PS:g} ps, not 1")
            value = measured[0]["value"]
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise GridError(f"{bench} D {edge} at SLEEP_B {sleep / PS:g} ps, D {data / PS:g} ps is {value!r}")
            between = liberty.bilinear(coarse, coarse, table, sleep, data)
            out.append({"bench": bench, "edge": edge, "sleep_slew": sleep, "data_slew": data, "measured": value,
                        "table": between, "share": abs(between - value) / fit.bound(abs(value))})
    return out


def pulse_misses(figures: dict[float, float], coarse: list[float], fine: list[float]) -> list[dict]:
    """Pulse widths off the coarse slews against linear interpolation between the coarse ones."""
    out = []
    for slew in fine:
        if on(slew, coarse):
            continue
        found = [value for key, value in figures.items() if math.isclose(key, slew, rel_tol=1e-9)]
        if len(found) != 1:
            raise GridError(f"{len(found)} pulse widths at SLEEP_B {slew / PS:g} ps, not 1")
        ends = []
        for point in coarse:
            near = [value for key, value in figures.items() if math.isclose(key, point, rel_tol=1e-9)]
            if len(near) != 1:
                raise GridError(f"{len(near)} pulse widths at SLEEP_B {point / PS:g} ps, not 1")
            ends.append(near[0])
        index = max(k for k in range(len(coarse) - 1) if coarse[k] <= slew)
        share = (slew - coarse[index]) / (coarse[index + 1] - coarse[index])
        between = ends[index] + share * (ends[index + 1] - ends[index])
        out.append({"bench": "pulse", "edge": "-", "sleep_slew": slew, "data_slew": None, "measured": found[0],
                    "table": between, "share": abs(between - found[0]) / fit.bound(abs(found[0]))})
    return out


def worst(rows: list[dict]) -> dict:
    if not rows:
        raise GridError("no figure off the grid")
    top = rows[0]
    for row in rows[1:]:
        if row["share"] > top["share"]:
            top = row
    return top


# ----------------------------------------------------------------------
# Run and report
# ----------------------------------------------------------------------
def run(corner: str, build: Path, jobs: int, record: Path, note: str = "") -> dict:
    bench = constraints.prepare(corner, build.resolve(), jobs=jobs)
    bench.cache = build.resolve() / "cache" / corner
    fine = fine_slews()
    points = constraints.grid(tuple(fine))
    start, cpu = time.monotonic(), os.times()
    outcome = constraints.characterise(bench, points)
    after = os.times()
    entry = {
        "command": shlex.join(["python3", "tools/constraint_grid.py", "run", "--corner", corner, "--build",
                               str(build), "--jobs", str(jobs), "--record", str(record)]),
        "commit": git("rev-parse", "--short", "HEAD") + ("+changes" if git("status", "--porcelain", "--", "src", "tools")
                                                         else ""),
        "date": time.strftime("%Y-%m-%d"),
        "machine": f"{platform.machine()}, {os.cpu_count()} cores",
        "ngspice": spice.ngspice_version().split(" :")[0], "corner": corner, "slews": fine,
        "coarse": list(constraints.SLEWS), "transients": outcome.tally.transients, "decks": outcome.tally.decks,
        "cached": outcome.tally.cached, "wall": time.monotonic() - start,
        "cpu": (after.children_user + after.children_system) - (cpu.children_user + cpu.children_system),
        "note": note, "figures": [figure.record() for figure in outcome.figures],
        "pulse": {repr(slew): figure.value for slew, figure in outcome.pulse.items()},
    }
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(entry, indent=1) + "\n")
    return entry


def load(path: Path) -> dict:
    try:
        entry = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise GridError(f"{path}: cannot read the record ({error})") from None
    missing = [key for key in ("command", "commit", "corner", "slews", "coarse", "figures", "pulse", "transients",
                               "cpu") if key not in entry]
    if missing:
        raise GridError(f"{path}: the record has no {', '.join(missing)}")
    return entry


def all_misses(entry: dict) -> list[dict]:
    coarse, fine = entry["coarse"], entry["slews"]
    rows = []
    for bench in ("setup", "hold"):
        for edge in constraints.EDGES:
            rows += misses(entry["figures"], bench, edge, coarse, fine)
    rows += pulse_misses({float(k): v for k, v in entry["pulse"].items()}, coarse, fine)
    return rows


def report(paths: list[Path]) -> str:
    lines = ["# Latch checks between the points of their grid", "",
             "Generated by tools/constraint_grid.py (`python3 tools/constraint_grid.py report "
             + " ".join(str(p) for p in paths) + " -o reports/constraint_grid.md`). Each run characterises "
             "lpflow_inputisolatch_1 on its C-only extraction at one corner with the geometric midpoint added "
             "between each pair of the grid's slews (5, 40 and 320 ps), and compares every figure off the 3 x 3 "
             "grid with the value that STA reads from the 3 x 3 table there: bilinear, linear in slew. The miss is "
             "a share of max(5 % of the measured figure, 2 ps), the bound of the project's tables; 1 is the bound.",
             ""]
    for path in paths:
        entry = load(path)
        rows = all_misses(entry)
        top = worst(rows)
        lines += [f"## {entry['corner']}", "",
                  f"Run: `{entry['command']}` at commit {entry['commit']} on {entry['date']} ({entry['machine']}, "
                  f"{entry['ngspice']}), {entry['transients']} transients, {entry['cpu']:.0f} s of ngspice CPU."
                  + (f" {entry['note']}" if entry.get("note") else ""), "",
                  "| check | D edge | SLEEP_B slew (ps) | D slew (ps) | measured (ps) | 3 x 3 table (ps) | share of bound |",
                  "|---|---|---|---|---|---|---|"]
        for row in sorted(rows, key=lambda r: -r["share"])[:12]:
            data = "-" if row["data_slew"] is None else f"{row['data_slew'] / PS:.1f}"
            lines.append(f"| {row['bench']} | {row['edge']} | {row['sleep_slew'] / PS:.1f} | {data} | "
                         f"{row['measured'] / PS:.2f} | {row['table'] / PS:.2f} | {row['share']:.2f} |")
        over = [row for row in rows if row["share"] > 1]
        lines += ["", f"{len(rows)} figures off the grid; the largest miss is {top['share']:.2f} of the bound "
                      f"({top['bench']}, D {top['edge']}, SLEEP_B {top['sleep_slew'] / PS:.1f} ps); "
                      f"{len(over)} miss by more than the bound.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run")
    command.add_argument("--corner", required=True)
    command.add_argument("--build", type=Path, default=Path("build/constraint_grid"))
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--record", type=Path, required=True)
    command.add_argument("--note", default="", help="what else ran on the machine")
    command = commands.add_parser("report")
    command.add_argument("records", type=Path, nargs="+")
    command.add_argument("-o", "--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            entry = run(args.corner, args.build, args.jobs, args.record, args.note)
            top = worst(all_misses(entry))
            print(f"{args.corner}: {entry['transients']} transients, largest miss {top['share']:.2f} of the bound")
        else:
            args.out.write_text(report(args.records))
            print(f"wrote {args.out}")
    except (GridError, constraints.ConstraintError, spice.SpiceError) as error:
        print(f"constraint_grid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
