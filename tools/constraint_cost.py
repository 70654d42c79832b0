# ----------------------------------------------------------------------
# constraint_cost.py  Cost and results of the latch constraint benches
# ----------------------------------------------------------------------
"""Setup, hold and pulse-width benches of the latch at one corner.

`run` characterises the latch over constraints.grid() on its C-only
extraction from an empty cache, counts transients, decks and rounds, takes
the CPU time of every ngspice process, runs the same decks again from the
cache, cross-checks one setup point by a sweep and writes a JSON record.
`report` writes reports/constraint_cost.md from one or more records.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import platform
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import constraints, flow, kit, spice  # noqa: E402
from iffy_effort.constraints import Point  # noqa: E402

DESIGN_ESTIMATE = (1700, 2400)      # transients per corner, full grid
CHECK_POINT = Point(10e-12, 10e-12, "fall")
PS = 1e-12


class CostError(Exception):
    pass


def git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def core_list() -> str:
    """The cores this process may run on, in taskset's form (2-5)."""
    cores = sorted(os.sched_getaffinity(0))
    runs: list[list[int]] = []
    for core in cores:
        if runs and core == runs[-1][-1] + 1:
            runs[-1].append(core)
        else:
            runs.append([core])
    return ",".join(f"{run[0]}-{run[-1]}" if len(run) > 1 else str(run[0]) for run in runs)


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def figures_of(outcome: constraints.Outcome) -> list[dict]:
    return [figure.record() for figure in outcome.figures]


def figures(bench: constraints.Bench, outcome: constraints.Outcome, again: constraints.Outcome,
            check: constraints.CrossCheck, cpu: float, wall: float) -> dict:
    """The measured part of a record."""
    return {
        "corner": outcome.corner, "load": bench.load, "step": bench.step,
        "slews": list(constraints.SLEWS), "decks_per_round": constraints.DECKS_PER_ROUND,
        "transients": outcome.tally.transients, "flat_transients": outcome.flat_transients,
        "decks": outcome.tally.decks, "rounds": outcome.tally.rounds,
        "cpu": cpu, "wall": wall, "cache_rerun": {"decks": again.tally.decks, "cached": again.tally.cached},
        "flats": [{"point": point.id, "delay": delay} for point, delay in outcome.flats.items()],
        "figures": figures_of(outcome),
        "pulse": {f"{slew:g}": figure.id for slew, figure in outcome.pulse.items()},
        "sweep": {"point": check.figure.id, "step": check.step, "first": check.first,
                  "interval": [check.figure.lower, check.figure.upper], "transients": len(check.verdicts),
                  "verdicts": [[value, passed] for value, passed in sorted(check.verdicts.items())]},
    }


def run(corner: str, build: Path, jobs: int, record: Path, note: str = "") -> dict:
    build = build.resolve()
    bench = constraints.prepare(corner, build, jobs=jobs)
    points = constraints.grid()

    # Runs and cache of the corner start empty, so every transient is run
    # and timed. The extraction above is cached apart and takes no CPU here.
    shutil.rmtree(bench.folder, ignore_errors=True)
    cache = build / "cache" / corner
    shutil.rmtree(cache, ignore_errors=True)
    bench.cache = cache

    cpu, wall = children_cpu(), time.monotonic()
    outcome = constraints.characterise(bench, points)
    cpu, wall = children_cpu() - cpu, time.monotonic() - wall
    if outcome.tally.cached:
        raise CostError(f"{outcome.tally.cached} decks came from the cache, so the CPU time is short")
    print(f"{corner}: {outcome.tally.transients} transients in {outcome.tally.decks} decks and "
          f"{outcome.tally.rounds} rounds, {cpu:.1f} s ngspice CPU, {wall:.1f} s wall", flush=True)

    # the same decks again, every one from the cache
    again = constraints.characterise(bench, points)
    if again.tally.cached != again.tally.decks or figures_of(again) != figures_of(outcome):
        raise CostError(f"the run from the cache took {again.tally.cached} of {again.tally.decks} decks from it "
                        "or gave other figures")

    check = constraints.cross_check(bench, CHECK_POINT)
    print(f"{corner}: sweep of {CHECK_POINT.id} first passes at {check.first / PS:.1f} ps, bisection "
          f"{check.figure.value / PS:.3f} ps", flush=True)

    # new files of the benches count as changes too
    dirty = bool(git("status", "--porcelain", "--", "src", "tools", "tests"))
    pinned = ["taskset", "-c", core_list()] if len(os.sched_getaffinity(0)) < os.cpu_count() else []
    command = pinned + ["python3", "tools/constraint_cost.py", "run", "--corner", corner, "--build", shown(build),
                        "--jobs", str(jobs), "--record", shown(record)]
    if note:
        command += ["--note", note]
    entry = {
        "command": shlex.join(command),
        "commit": git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else ""),
        "date": time.strftime("%Y-%m-%d"),
        "machine": f"{platform.machine()}, {os.cpu_count()} cores",
        "cores": core_list(),
        "ngspice": spice.ngspice_version().split(" :")[0],
        "jobs": jobs, "note": note, "netlist": shown(bench.netlist),
        **figures(bench, outcome, again, check, cpu, wall),
    }
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(entry, indent=1) + "\n")
    return entry


# ----------------------------------------------------------------------
# Refined grids, as the fit makes them
# ----------------------------------------------------------------------

def refined_fields(checks: constraints.Checks, entry: dict, corner: str, low: float, high: float, cpu: float,
                   wall: float) -> dict:
    """The figures of a refined run, beside the fit's own entry of the check tables."""
    return {"corner": corner, "low": low, "high": high, "cpu": cpu, "wall": wall,
            "bisections": sum(len(figures) for figures in checks.figures.values()),
            "flat_points": len(checks.flats), **entry}


def refined(corner: str, fit_path: Path, build: Path, jobs: int, record: Path, note: str = "") -> dict:
    """The refined check grids of the latch, from the arcs of a fit, from an empty cache."""
    build = build.resolve()
    try:
        cell = json.loads(fit_path.read_text())["cells"][constraints.LATCH_CELL]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise CostError(f"{fit_path}: no fit of the latch ({error})") from None
    bench = constraints.prepare(corner, build, jobs=jobs)
    bench.q_slew = flow.q_slews(constraints.LATCH_CELL, cell, bench.pins.output, bench.load)
    low, high = flow.check_axis(constraints.LATCH_CELL, cell)
    shutil.rmtree(bench.folder, ignore_errors=True)
    cache = build / "cache" / corner
    shutil.rmtree(cache, ignore_errors=True)
    bench.cache = cache

    cpu, wall = children_cpu(), time.monotonic()
    checks = constraints.refine_checks(bench, low, high)
    cpu, wall = children_cpu() - cpu, time.monotonic() - wall
    if checks.tally.cached:
        raise CostError(f"{checks.tally.cached} decks came from the cache, so the CPU time is short")
    entry = flow.constraint_entry(checks, bench.pins)
    print(f"{corner}: {checks.tally.transients} transients in {checks.tally.decks} decks and "
          f"{checks.tally.rounds} rounds, {cpu:.1f} s ngspice CPU, {wall:.1f} s wall", flush=True)

    dirty = bool(git("status", "--porcelain", "--", "src", "tools", "tests"))
    pinned = ["taskset", "-c", core_list()] if len(os.sched_getaffinity(0)) < os.cpu_count() else []
    command = pinned + ["python3", "tools/constraint_cost.py", "refined", "--corner", corner, "--fit",
                        shown(fit_path), "--build", shown(build), "--jobs", str(jobs), "--record", shown(record)]
    if note:
        command += ["--note", note]
    out = {
        "command": shlex.join(command),
        "commit": git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else ""),
        "date": time.strftime("%Y-%m-%d"), "machine": f"{platform.machine()}, {os.cpu_count()} cores",
        "cores": core_list(), "ngspice": spice.ngspice_version().split(" :")[0], "jobs": jobs, "note": note,
        **refined_fields(checks, entry, corner, low, high, cpu, wall),
    }
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(out, indent=1) + "\n")
    return out


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

KEYS = ("command", "commit", "date", "machine", "cores", "ngspice", "corner", "jobs", "note", "netlist", "load",
        "step", "slews", "decks_per_round", "transients", "flat_transients", "decks", "rounds", "cpu", "wall",
        "cache_rerun", "flats", "figures", "pulse", "sweep")
BENCH_KEYS = ("bench", "id", "sleep_slew", "data_slew", "edge", "value", "interval", "bracket", "steps", "flat")


REFINED_KEYS = ("command", "commit", "date", "machine", "cores", "ngspice", "jobs", "note", "corner", "low", "high",
                "cpu", "wall", "bisections", "flat_points", "setup_falling", "hold_falling", "min_pulse_width",
                "refinement", "step_check", "tally", "axis_points")


def is_refined(entry: dict) -> bool:
    return "refinement" in entry


def load(path: Path) -> dict:
    try:
        entry = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CostError(f"{path}: cannot read the record ({error})") from None
    if is_refined(entry):
        missing = [key for key in REFINED_KEYS if key not in entry]
        if missing:
            raise CostError(f"{path}: the record has no {', '.join(missing)}")
        if not entry["refinement"] or entry["refinement"][-1]["misses"]:
            raise CostError(f"{path}: the last round of the refinement has misses or there is no round")
        if not all(math.isfinite(value) for value in (entry["cpu"], entry["wall"])):
            raise CostError(f"{path}: the CPU or wall time is not finite")
        return entry
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise CostError(f"{path}: the record has no {', '.join(missing)}")
    for figure in entry["figures"]:
        gaps = [key for key in BENCH_KEYS if key not in figure]
        if gaps:
            raise CostError(f"{path}: figure {figure.get('id', '(no id)')} has no {', '.join(gaps)}")
        if not all(math.isfinite(value) for value in (figure["value"], *figure["interval"])):
            raise CostError(f"{path}: figure {figure['id']} is not finite")
    return entry


def picoseconds(value: float) -> str:
    return f"{value / PS:.1f}"


def cell(figure: dict) -> str:
    lower, upper = figure["interval"]
    return f"{figure['value'] / PS:.2f} ({(upper - lower) / PS:.2f})"


def find(entry: dict, bench: str, sleep: float, data: float | None, edge: str) -> dict:
    for figure in entry["figures"]:
        same_data = data is None or figure["data_slew"] is not None and math.isclose(figure["data_slew"], data)
        if (figure["bench"] == bench and figure["edge"] == edge and math.isclose(figure["sleep_slew"], sleep)
                and same_data):
            return figure
    raise CostError(f"run at {entry['corner']} has no {bench} figure for SLEEP_B {sleep / PS:g} ps, "
                    f"D {'-' if data is None else f'{data / PS:g}'} ps, {edge}")


def pulse_of(entry: dict, sleep: float) -> dict:
    """The larger pulse width of a SLEEP_B slew, as the run picked it."""
    for slew, ident in entry["pulse"].items():
        if math.isclose(float(slew), sleep):
            for figure in entry["figures"]:
                if figure["id"] == ident:
                    return figure
            raise CostError(f"run at {entry['corner']} names pulse figure {ident}, which it does not hold")
    raise CostError(f"run at {entry['corner']} picked no pulse width for SLEEP_B {sleep / PS:g} ps")


def bisections(entry: dict) -> int:
    return len(entry["figures"])


def results_section(entry: dict, number: int, run_number: int) -> list[str]:
    slews = entry["slews"]
    lines = [f"### 4.{number}. {entry['corner']}", "",
             f"Setup and hold of run {run_number} are given in the table below in ps, each with the width of its "
             "final bisection interval in parentheses. The figure is the upper end of that interval, the least "
             "separation that was seen to pass.", "",
             "| SLEEP_B slew (ps) | D slew (ps) | flat D to Q, rise | flat D to Q, fall | setup, rise | setup, fall "
             "| hold, rise | hold, fall |",
             "|---|---|---|---|---|---|---|---|"]
    flats = {item["point"]: item["delay"] for item in entry["flats"]}
    for sleep in slews:
        for data in slews:
            row = [f"{sleep / PS:g}", f"{data / PS:g}"]
            for edge in constraints.EDGES:
                row.append(picoseconds(flats[Point(sleep, data, edge).id]))
            row += [cell(find(entry, bench, sleep, data, edge)) for bench in ("setup", "hold")
                    for edge in constraints.EDGES]
            lines.append("| " + " | ".join(row) + " |")
    lines += ["", f"The minimum high pulse width of SLEEP_B in run {run_number} is given below in ps per SLEEP_B "
              "slew, for D moving to each level and the larger of the two.", "",
              "| SLEEP_B slew (ps) | D rises | D falls | pulse width |", "|---|---|---|---|"]
    for sleep in slews:
        levels = [find(entry, "pulse", sleep, None, edge) for edge in constraints.EDGES]
        top = pulse_of(entry, sleep)
        lines.append(f"| {sleep / PS:g} | {cell(levels[0])} | {cell(levels[1])} | {top['value'] / PS:.2f} |")
    return lines + [""]


def grid_sizes(entry: dict) -> str:
    sizes = [f"{check} {edge} {len(entry[timing][edge]['index_1'])} x {len(entry[timing][edge]['index_2'])}"
             for check, timing in (("setup", "setup_falling"), ("hold", "hold_falling")) for edge in constraints.EDGES]
    return ", ".join(sizes + [f"pulse {len(entry['min_pulse_width']['index_1'])}"])


def axis(values: list[float]) -> str:
    return ", ".join(f"{value / PS:.4g}" for value in values)


def refined_section(entries: list[dict]) -> list[str]:
    lines = ["## 7. Refined grids", "",
             "`iffy-effort fit` refines the check grids (iffy_effort.checkgrid): each grid starts from the ends of the "
             "latch's written slew axis and gains a point between two neighbours, at their geometric midpoint, "
             "wherever the check at that midpoint or at their arithmetic midpoint misses max(5 %, 2 ps) of the "
             "bilinear reading of the grid, until every midpoint "
             f"holds or an axis would pass {entries[0]['axis_points']} points, which fails. The check transients "
             "take their step from their own edges (iffy-effort architecture, section 4.4), and a deck that ngspice gives up "
             "runs again with the step halved. The runs below rebuilt the refinement of one corner from an empty "
             "cache on the arcs of a fit, as `iffy-effort fit` does, and timed it.", "",
             "| run | corner | commit | date | machine | cores used | ngspice | command | note |",
             "|---|---|---|---|---|---|---|---|---|"]
    for number, entry in enumerate(entries, 1):
        lines.append(f"| R{number} | {entry['corner']} | {entry['commit']} | {entry['date']} | {entry['machine']} | "
                     f"{entry['cores']} | {entry['ngspice']} | `{entry['command']}` | {entry['note']} |")
    lines += ["", "The table below gives the grids that each run ended with (SLEEP_B slews by D slews), the rounds of "
              "midpoints, the bisections, the transients (those run again with half the step in parentheses) and "
              "the CPU time of the ngspice processes (user and system).", "",
              "| run | corner | slew range (ps) | grids | rounds | midpoints judged per round | bisections "
              "| flat points | transients (retried) | decks | ngspice CPU (s) | wall (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for number, entry in enumerate(entries, 1):
        tally = entry["tally"]
        judged = ", ".join(str(round_["judged"]) for round_ in entry["refinement"])
        lines.append(f"| R{number} | {entry['corner']} | {entry['low'] / PS:g} to {entry['high'] / PS:g} | "
                     f"{grid_sizes(entry)} | {len(entry['refinement'])} | {judged} | {entry['bisections']} | "
                     f"{entry['flat_points']} | {tally['transients']} ({tally['retried']}) | {tally['decks']} | "
                     f"{entry['cpu']:.0f} | {entry['wall']:.0f} |")
    lines += ["", "The misses of each round and the axes that the final grids hold (ps) are given below. A miss at a "
              "geometric midpoint of an interval became a grid point with a figure of its own, whose distance from "
              "the reading of the grid before it is its share of the bound (their count in parentheses, and the "
              "worst of them). A miss at an arithmetic midpoint, or at a cell centre that waited for the split of "
              "an edge of its cell, has no figure of its own.", ""]
    for number, entry in enumerate(entries, 1):
        lines += [f"### 7.{number}. {entry['corner']}", "",
                  "| round | midpoints judged | misses | worst miss | at |", "|---|---|---|---|---|"]
        for index, round_ in enumerate(entry["refinement"], 1):
            misses = round_["misses"]
            measured = [miss for miss in misses if miss["share"] is not None]
            worst = max(measured, key=lambda miss: abs(miss["share"])) if measured else None
            lines.append(f"| {index} | {round_['judged']} | {len(misses)} ({len(measured)}) | "
                         + (f"{abs(worst['share']):.2f} | {worst['id']} |" if worst else "- | - |"))
        lines += ["", "| table | SLEEP_B slews | D slews |", "|---|---|---|"]
        for check, timing in (("setup", "setup_falling"), ("hold", "hold_falling")):
            for edge in constraints.EDGES:
                table = entry[timing][edge]
                lines.append(f"| {check} {edge} | {axis(table['index_1'])} | {axis(table['index_2'])} |")
        lines.append(f"| pulse high | {axis(entry['min_pulse_width']['index_1'])} | - |")
        lines += ["", "The quarter-step check of each check, at its point of finest step for its window: the figure "
                  "less and plus a tenth of its bound, run again with a quarter of the step, must fail and pass.",
                  "", "| check | point | step (ps) | figure (ps) | fails at (ps) | passes at (ps) |",
                  "|---|---|---|---|---|---|"]
        for item in entry["step_check"]:
            lines.append(f"| {item['check']} | {item['id']} | {item['step'] / PS:.3g} | {item['value'] / PS:.2f} | "
                         f"{item['lower'] / PS:.2f} | {item['upper'] / PS:.2f} |")
        lines.append("")
    return lines


def report(entries: list[dict], command: str) -> str:
    refined_entries = [entry for entry in entries if is_refined(entry)]
    entries = [entry for entry in entries if not is_refined(entry)]
    if not entries:
        raise CostError("no record of the fixed grid to report")
    first = entries[0]
    lines = [
        "# Latch constraint benches",
        "",
        f"Generated by tools/constraint_cost.py (`{command}`) from the records of the runs in section 2.",
        "",
        "The benches characterise sky130_fd_sc_hd__lpflow_inputisolatch_1 on its C-only extraction "
        "(iffy_effort.constraints). Every separation is taken between the input threshold crossings of two "
        "driver-waveform edges, and every transient starts from its own operating point with SLEEP_B high and D "
        "at its old level. Setup is the least separation of a D edge before the falling SLEEP_B at which the D to "
        "Q delay is at most 1.1 times its flat value and Q holds the new level at the end. Hold is the least "
        "separation of a D edge after the falling SLEEP_B at which Q stays within 10 % of its swing from the old "
        "level and ends within the settling tolerance of it. The pulse width is the least high pulse of SLEEP_B "
        "that moves Q to the level D took while the latch was closed, the larger of both levels.",
        "",
        "Each figure is found by bisection. The bracket is checked first, its lower end must fail and its upper "
        "end must pass, and the step count is the least that leaves an interval below a tenth of the 2 ps floor "
        "of fit.bound. Every open bisection advances by one transient per round, and each round is dealt over "
        f"{first['decks_per_round']} decks that run as one ngspice process each, with one thread.",
        "",
        "## 1. Settings",
        "",
        "The settings below hold for every run.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| SLEEP_B and D slews | {', '.join(f'{slew / PS:g}' for slew in first['slews'])} ps, every pair |",
        f"| load on Q | {first['load'] * 1e15:g} fF |",
        "| D edges | rise and fall (rise_constraint and fall_constraint) |",
        f"| step limit | {first['step'] / PS:g} ps |",
        f"| window after the last input edge | {constraints.WINDOW_DELAYS:g} flat D to Q delays |",
        "| setup and hold bracket | plus and minus the flat D to Q delay and both whole input edges |",
        "| pulse bracket | 0 to the largest flat D to Q delay of the SLEEP_B slew and one whole edge |",
        f"| netlist | {first['netlist']} |",
        "",
        "## 2. Runs",
        "",
        "The runs below were made from an empty cache, pinned to the cores named in the table.",
        "",
        "| run | corner | commit | date | machine | cores used | ngspice | command | note |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for number, entry in enumerate(entries, 1):
        lines.append(f"| {number} | {entry['corner']} | {entry['commit']} | {entry['date']} | {entry['machine']} | "
                     f"{entry['cores']} | {entry['ngspice']} | `{entry['command']}` | {entry['note']} |")

    lines += ["", "## 3. Cost", "",
              "The table below gives the count of transients, decks and rounds of each run and the CPU time of its "
              "ngspice processes (user and system). A run of the same decks from the warm cache started no ngspice "
              "process and gave the same figures in every run listed.", "",
              "| run | corner | grid points | bisections | transients | transients per bisection | decks | rounds "
              "| ngspice CPU (s) | wall (s) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for number, entry in enumerate(entries, 1):
        count = bisections(entry)
        per = (entry["transients"] - entry["flat_transients"]) / count
        lines.append(f"| {number} | {entry['corner']} | {len(entry['flats'])} | {count} | {entry['transients']} | "
                     f"{per:.1f} | {entry['decks']} | {entry['rounds']} | {entry['cpu']:.0f} | {entry['wall']:.0f} |")
    counts = ", ".join(f"{entry['transients']} at {entry['corner']}" for entry in entries)
    per = max((entry["transients"] - entry["flat_transients"]) / bisections(entry) for entry in entries)
    scaled = {size: round(2 * size ** 2 + (4 * size ** 2 + 2 * size) * per) for size in (5, 6, 7)}
    lines += ["", f"The design estimated {DESIGN_ESTIMATE[0]} to {DESIGN_ESTIMATE[1]} transients a corner for the "
              f"full grid. This grid of {len(first['slews'])} slews a pin took {counts}. It holds "
              f"{len(first['flats'])} pairs of grid point and D edge, each with a flat transient, a setup and a hold "
              "bisection, and two pulse-width bisections per SLEEP_B slew. Every bisection costs its two bracket "
              "ends and its steps. At the largest count of transients per bisection above, grids of 5, 6 and 7 "
              f"slews a pin would take about {scaled[5]}, {scaled[6]} and {scaled[7]} transients, so the design's "
              "range corresponds to 5 or 6 slews a pin. These three counts are arithmetic, not runs.", "",
              "## 4. Results", ""]
    for number, entry in enumerate(entries, 1):
        lines += results_section(entry, number, number)

    lines += ["## 5. Cross-check by a sweep", "",
              "Each run also swept the setup of one point over its bracket in one deck and took the first passing "
              "separation, which must lie within one sweep step above the bisection's final interval. The table "
              "below gives the agreement.", "",
              "| run | corner | point | sweep step (ps) | transients | first passing (ps) | bisection interval (ps) |",
              "|---|---|---|---|---|---|---|"]
    for number, entry in enumerate(entries, 1):
        sweep = entry["sweep"]
        lower, upper = sweep["interval"]
        lines.append(f"| {number} | {entry['corner']} | {sweep['point']} | {sweep['step'] / PS:g} | "
                     f"{sweep['transients']} | {picoseconds(sweep['first'])} | "
                     f"{lower / PS:.2f} to {upper / PS:.2f} |")
    run_corners = {entry["corner"] for entry in entries}
    missing = [corner for corner in kit.CORNERS if corner not in run_corners]
    lines += ["", "## 6. Not run", "",
              "The runs of sections 2 to 5 measured the fixed grid of section 1 with a fixed step, which the fit no "
              "longer uses (section 7 gives the refined grids that it writes). "
              + (f"Corner {missing[0]} was not run on the fixed grid. " if len(missing) == 1 else
                 f"Corners {' and '.join(missing)} were not run on the fixed grid. " if missing else "")
              + "The load on Q was held at the one value of section 1, and no figure was compared with the kit's "
              "own tables.", ""]
    if refined_entries:
        lines += refined_section(refined_entries)
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    top = argparse.ArgumentParser(prog="constraint_cost.py")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="benches of the latch at one corner from an empty cache")
    command.add_argument("--corner", required=True, choices=list(kit.CORNERS))
    command.add_argument("--build", type=Path, default=ROOT / "build" / "constraints")
    command.add_argument("--jobs", type=int, default=4)
    command.add_argument("--record", type=Path, required=True)
    command.add_argument("--note", default="", help="anything the report should say about the run")
    command = commands.add_parser("refined", help="refined check grids of the latch at one corner, empty cache")
    command.add_argument("--corner", required=True, choices=list(kit.CORNERS))
    command.add_argument("--fit", type=Path, required=True, help="model.json of a fit that holds the latch's arcs")
    command.add_argument("--build", type=Path, default=ROOT / "build" / "constraints")
    command.add_argument("--jobs", type=int, default=4)
    command.add_argument("--record", type=Path, required=True)
    command.add_argument("--note", default="", help="anything the report should say about the run")
    command = commands.add_parser("report", help="markdown report from records")
    command.add_argument("records", type=Path, nargs="+")
    command.add_argument("-o", "--out", type=Path, default=ROOT / "reports" / "constraint_cost.md")
    args = top.parse_args(argv)
    try:
        if args.command == "run":
            run(args.corner, args.build, args.jobs, args.record, args.note)
        elif args.command == "refined":
            refined(args.corner, args.fit, args.build, args.jobs, args.record, args.note)
        else:
            entries = [load(path) for path in args.records]
            line = shlex.join(["python3", "tools/constraint_cost.py", "report", *(shown(p) for p in args.records),
                               "-o", shown(args.out)])
            text = report(entries, line)
            args.out.write_text(text)
            print(text, end="")
    except (CostError, constraints.ConstraintError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"constraint_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
