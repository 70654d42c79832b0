# ----------------------------------------------------------------------
# bench.py  Full-fit benchmark: time, transients and the ngspice floor
# ----------------------------------------------------------------------
"""Benchmark of the full fit, run by `make bench`.

`run` fits every cell of tests/cases/lpflow.txt at tt, ss and ff from an
empty cache in a build folder of its own, writes the tt library there,
counts the transients of every deck the fit left in its run folders, runs
the same decks again bare (ngspice alone, the same number at once, in the
fit's order) and records the figures as JSON. `report` writes
reports/bench.md from one or more records, and `change` gives the largest
change of any held-out figure and any written tt table entry between two
build folders, as a share of the bound.
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import fit, flow  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "lpflow.txt"
CORNERS = ("tt", "ss", "ff")
KINDS = ("probe", "lumped", "chain", "constraint")

_TRAN = re.compile(r"^\s*tran\s", re.MULTILINE)
_RETRY = re.compile(r"\.retry(\d+)(?:\.part\d+)?$")
_ROUND = re.compile(r"\.r(\d+)\.\d+$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Child processes with their own CPU time
# ----------------------------------------------------------------------

def timed(command: list[str], cwd: Path, log: Path | None = None) -> tuple[float, float]:
    """Wall and CPU seconds (user and system, children included) of one command."""
    start = time.monotonic()
    out = open(log, "w") if log else subprocess.DEVNULL
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        if log:
            out.close()
    wall = time.monotonic() - start
    if process.returncode != 0:
        raise BenchError(f"{' '.join(command)} in {cwd} exited with {process.returncode}"
                         + (f" (log {log})" if log else ""))
    return wall, usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# Decks left by the fit
# ----------------------------------------------------------------------

def deck_kind(folder: Path) -> str:
    if folder.name == "probe":
        return "probe"
    if folder.parent.name == "checks":
        return "constraint"
    if folder.parent.name.endswith(".chain") or folder.name.endswith(".chain"):
        return "chain"
    return "lumped"


def attempt_of(folder: Path) -> int:
    match = _RETRY.search(folder.name)
    return int(match.group(1)) if match else 0


def round_of(folder: Path) -> int:
    """Bisection round of a latch check deck (flat.r00.1, bisect.r07.2)."""
    match = _ROUND.search(folder.name)
    if match is None:
        raise BenchError(f"{folder} is a check deck with no round in its name")
    return int(match.group(1))


def census(build: Path) -> list[dict]:
    """Every deck of the fit with its corner, kind, attempt and transients."""
    decks = []
    for corner in CORNERS:
        base = build / "runs" / corner
        if not base.is_dir():
            raise BenchError(f"{base} is missing, so the fit did not run at {corner}")
        for path in sorted(base.rglob("deck.sp")):
            transients = len(_TRAN.findall(path.read_text()))
            if transients == 0:
                raise BenchError(f"{path} holds no tran line")
            kind = deck_kind(path.parent)
            decks.append({"corner": corner, "kind": kind, "attempt": attempt_of(path.parent),
                          "round": round_of(path.parent) if kind == "constraint" else None,
                          "transients": transients, "folder": str(path.parent)})
    if not decks:
        raise BenchError(f"no deck under {build / 'runs'}")
    return decks


def bare_runs(decks: list[dict], jobs: int) -> float:
    """Run every deck again with ngspice alone, in the fit's order and phases; total wall time."""
    # The fit runs a corner's probe decks, then its first lumped and chain
    # decks, then each round of retries, each phase in a pool of its own.
    # The latch's check decks follow, one phase per bisection round.
    lock = threading.Lock()

    def one(deck: dict) -> None:
        wall, cpu = timed(["ngspice", "-b", "deck.sp"], Path(deck["folder"]))
        with lock:
            deck["bare_wall"], deck["bare_cpu"] = wall, cpu

    total = 0.0
    for corner in CORNERS:
        mine = [d for d in decks if d["corner"] == corner]
        timing = [d for d in mine if d["kind"] in ("lumped", "chain")]
        checks = [d for d in mine if d["kind"] == "constraint"]
        phases = [[d for d in mine if d["kind"] == "probe"]]
        phases += [[d for d in timing if d["attempt"] == a] for a in sorted({d["attempt"] for d in timing})]
        phases += [[d for d in checks if d["round"] == r] for r in sorted({d["round"] for d in checks})]
        for phase in phases:
            start = time.monotonic()
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                list(pool.map(one, phase))
            total += time.monotonic() - start
    return total


def lumped_points(build: Path) -> dict[str, dict[str, int]]:
    """Fitted and held-out lumped points of every arc, per corner, by the fit's own rule."""
    out = {}
    for corner in CORNERS:
        path = build / "fit" / corner / "model.json"
        if not path.is_file():
            raise BenchError(f"{path} is missing, so the fit did not finish at {corner}")
        out[corner] = {}
        for name, cell in json.loads(path.read_text())["cells"].items():
            if cell.get("committed"):
                continue
            for arc in cell["arcs"]:
                domain = {key: arc[key] for key in ("knots", "effort_knots", "cin", "fitted_h", "heldout_h",
                                                    "load_top", "slew_top")}
                out[corner][f"{name}/{arc['related']}-{arc['output']}"] = len(flow.domain_points(domain))
    return out


def run(build: Path, jobs: int, record: Path, note: str = "") -> dict:
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    python = sys.executable
    fit_wall, fit_cpu = timed([python, "-m", "iffy_effort", "--build", str(build), "fit", "--cells", str(CELLS),
                               "--corners", ",".join(CORNERS), "--jobs", str(jobs)], ROOT, build / "fit.log")
    timed([python, "-m", "iffy_effort", "--build", str(build), "emit-lib", "--corner", "tt", "-o", str(build)],
          ROOT, build / "emit.log")
    decks = census(build)
    bare_wall = bare_runs(decks, jobs)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip())
    figures = {
        "commit": commit + ("+changes" if dirty else ""), "date": time.strftime("%Y-%m-%d"),
        "machine": f"{platform.machine()}, {os.cpu_count()} cores", "jobs": jobs,
        "fit_wall": fit_wall, "fit_cpu": fit_cpu, "bare_wall": bare_wall, "lumped_points": lumped_points(build),
        "note": note,
        "decks": [{key: value for key, value in deck.items() if key != "folder"} for deck in decks],
    }
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def tally(figures: dict) -> dict[tuple[str, str], dict]:
    out = {}
    for corner in CORNERS:
        for kind in KINDS:
            mine = [d for d in figures["decks"] if d["corner"] == corner and d["kind"] == kind]
            out[corner, kind] = {
                "decks": sum(1 for d in mine if d["attempt"] == 0),
                "transients": sum(d["transients"] for d in mine if d["attempt"] == 0),
                "retried": sum(d["transients"] for d in mine if d["attempt"] > 0),
                "cpu": sum(d["bare_cpu"] for d in mine)}
    return out


def report(records: list[dict], change_text: str | None, checks_text: str | None = None,
           settle_text: str | None = None) -> str:
    lines = ["# Full-fit benchmark", "",
             "Generated by tools/bench.py (`make bench`). Each run fits the eight cells of tests/cases/lpflow.txt",
             "at tt, ss and ff from an empty cache (`iffy-effort fit --jobs N`), then runs the same decks again",
             "with ngspice alone, N at once, in the fit's phases (probe decks, first decks, each round of",
             "retries). Retried transients are those of the retry decks, which run only points that had not",
             "settled or whose transient ngspice gave up. ngspice CPU is that of the bare runs.", "",
             "## 1. Runs", "",
             "The runs below were made on one machine.", "",
             "| run | commit | date | machine | jobs | fit wall (s) | fit CPU (s) | bare ngspice wall (s) "
             "| fit / bare |",
             "|---|---|---|---|---|---|---|---|---|"]
    for number, figures in enumerate(records, start=1):
        lines.append(f"| {number} | {figures['commit']} | {figures['date']} | {figures['machine']} | "
                     f"{figures['jobs']} | {figures['fit_wall']:.0f} | {figures['fit_cpu']:.0f} | "
                     f"{figures['bare_wall']:.0f} | {figures['fit_wall'] / figures['bare_wall']:.2f} |")
    notes = [f"Run {number}: {figures['note']}" for number, figures in enumerate(records, start=1)
             if figures.get("note")]
    if notes:
        lines += [""] + notes
    lines += ["", "## 2. Transients and ngspice CPU per corner and deck kind", ""]
    for number, figures in enumerate(records, start=1):
        lines += [f"Run {number} ({figures['commit']}):", "",
                  "| corner | deck kind | decks | transients | retried | retried share | ngspice CPU (s) |",
                  "|---|---|---|---|---|---|---|"]
        totals = tally(figures)
        for (corner, kind), row in totals.items():
            if not row["decks"] and not row["retried"]:
                continue
            share = f"{100 * row['retried'] / row['transients']:.0f} %" if row["transients"] else "-"
            lines.append(f"| {corner} | {kind} | {row['decks']} | {row['transients']} | {row['retried']} | "
                         f"{share} | {row['cpu']:.0f} |")
        cpu = sum(row["cpu"] for row in totals.values())
        lines += [f"| all | all | {sum(r['decks'] for r in totals.values())} | "
                  f"{sum(r['transients'] for r in totals.values())} | "
                  f"{sum(r['retried'] for r in totals.values())} | | {cpu:.0f} |", ""]
        points = figures.get("lumped_points")
        if points:
            parts = []
            for corner in CORNERS:
                counts = sorted(points[corner].values())
                parts.append(f"{corner} {counts[0]} to {counts[-1]} (mean {sum(counts) / len(counts):.0f})")
            lines += ["Lumped points an arc, fitted and held-out, each run with both input edges: "
                      + ", ".join(parts) + ".", ""]
    section = 3
    if change_text:
        lines += [f"## {section}. Change of the figures between the runs", "", change_text, ""]
        section += 1
    if checks_text:
        lines += [f"## {section}. Quarter-step checks of the last run", "", checks_text, ""]
        section += 1
    if settle_text:
        lines += [f"## {section}. Settling times against the lumped windows", "",
                  "tools/settle_times.py reran the first lumped deck of every arc of the first run with four "
                  "times its windows and measured when each output last entered the band of 2 % of its rail. "
                  "The table compares that time with the window that benches.settle_wait gives the same point "
                  "from the probe's figures. The window constants were chosen on these times, so the table is "
                  "their basis and not a test of them.", "", settle_text, ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def checks(build: Path) -> str:
    """The largest quarter-step change per corner and deck kind, from the fit's step_check.csv."""
    lines = ["Each row gives the largest change of a quarter-step rerun against its point, as a share of the "
             "tenth of the bound that the fit allows (1 fails the fit). Every lumped arc checks its fastest "
             "input into its largest load, and every chain arc the smallest slew at fanouts 1 and 8.", "",
             "| corner | deck kind | comparisons | largest share | where |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        path = build / "fit" / corner / "step_check.csv"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run the fit first")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        for kind in ("lumped", "chain"):
            mine = [row for row in rows if row["kind"].split()[0] == kind]
            if not mine:
                raise BenchError(f"{path} holds no {kind} step check")
            worst = mine[0]
            for row in mine[1:]:
                if float(row["share"]) > float(worst["share"]):
                    worst = row
            where = (f"{worst['cell']} {worst['arc']} {worst['kind']}, {float(worst['t_in']) * 1e12:g} ps input, "
                     f"{worst['edge']} {worst['quantity']}")
            lines.append(f"| {corner} | {kind} | {len(mine)} | {float(worst['share']):.2f} | {where} |")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Change of held-out figures and tt tables between two builds
# ----------------------------------------------------------------------

def read_heldout(build: Path, corner: str) -> list[dict]:
    path = build / "fit" / corner / "heldout.csv"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run the fit first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def same(before: str, after: str, share: float = 1e-3) -> bool:
    return abs(float(after) - float(before)) <= share * abs(float(before))


def heldout_change(before: Path, after: Path) -> tuple[float, str]:
    """Largest change of a held-out measured figure as a share of its bound, and where."""
    worst, where = -1.0, ""
    keys = ("cell", "arc", "edge", "quantity", "context", "stage", "role")
    for corner in CORNERS:
        old, new = read_heldout(before, corner), read_heldout(after, corner)
        if len(old) != len(new):
            raise BenchError(f"held-out rows at {corner}: {len(old)} before, {len(new)} after")
        for number, (a, b) in enumerate(zip(old, new), start=2):
            # later chain stages run at the chain's own measured slew, which moves with the run
            if any(a[k] != b[k] for k in keys) or not same(a["t_in"], b["t_in"]) or not same(a["load"], b["load"]):
                raise BenchError(f"held-out row {number} at {corner} is not the same point before and after")
            share = abs(float(b["measured"]) - float(a["measured"])) / fit.bound(float(a["measured"]))
            if share > worst:
                worst = share
                where = (f"{corner} {a['cell']} {a['arc']} {a['edge']} {a['quantity']} {a['context']} "
                         f"t_in {float(a['t_in']) * 1e12:.1f} ps, load {float(a['load']) * 1e15:.2f} fF: "
                         f"{float(a['measured']) * 1e12:.3f} to {float(b['measured']) * 1e12:.3f} ps")
    return worst, where


def library_tables(path: Path) -> dict[tuple, list[float]]:
    from liberty.parser import parse_liberty
    if not path.is_file():
        raise BenchError(f"{path} is missing; run emit-lib first")
    group = parse_liberty(path.read_text())
    tables = {}
    for cell in group.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for table in timing.get_groups(kind):
                        axes = tuple(tuple(float(v) for v in table.get_array(name).flatten())
                                     for name in ("index_1", "index_2") if table[name] is not None)
                        values = [float(v) for row in table.get_array("values") for v in row]
                        tables[str(cell.args[0]), str(pin.args[0]), related, kind, axes] = values
    if not tables:
        raise BenchError(f"{path} holds no delay or slew table")
    return tables


def table_change(before: Path, after: Path) -> tuple[float, str, int]:
    """Largest change of a written tt table entry as a share of its bound, where, and tables whose axes moved."""
    old = library_tables(before / "lib" / "tt" / "iffy_effort_tt.lib")
    new = library_tables(after / "lib" / "tt" / "iffy_effort_tt.lib")
    worst, where, moved = -1.0, "", 0
    for key, values in old.items():
        if key not in new:
            moved += 1
            continue
        for index, (a, b) in enumerate(zip(values, new[key])):
            # written in ns
            share = abs(b - a) * 1e-9 / fit.bound(a * 1e-9)
            if share > worst:
                worst, where = share, f"{key[0]} {key[2]} to {key[1]} {key[3]} entry {index}: {a} to {b} ns"
    return worst, where, moved


def change(before: Path, after: Path, label: str = "the two builds") -> str:
    held, held_where = heldout_change(before, after)
    table, table_where, moved = table_change(before, after)
    lines = [f"The largest change of a held-out measured figure between {label} is "
             f"{held:.3f} of its bound ({held_where}).",
             f"The largest change of a written tt table entry is {table:.3f} of its bound ({table_where})."]
    if moved:
        lines.append(f"{moved} tt tables have other axes after the change and are not compared.")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    top = argparse.ArgumentParser(prog="bench.py")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="full fit from an empty cache, then the same decks bare")
    command.add_argument("--build", type=Path, default=ROOT / "build" / "bench")
    command.add_argument("--jobs", type=int, default=5)
    command.add_argument("--record", type=Path, required=True)
    command.add_argument("--note", default="", help="what else ran on the machine during the run")
    command = commands.add_parser("report", help="reports/bench.md from records")
    command.add_argument("records", type=Path, nargs="+")
    command.add_argument("--change", type=Path, nargs=2, metavar=("BEFORE", "AFTER"),
                         help="build folders of the last two runs")
    command.add_argument("--checks", type=Path, metavar="BUILD", help="build folder whose step checks to give")
    command.add_argument("--settle", type=Path, metavar="FILE", help="table printed by tools/settle_times.py")
    command.add_argument("-o", "--out", type=Path, default=ROOT / "reports" / "bench.md")
    command = commands.add_parser("change", help="largest change of held-out figures and tt tables")
    command.add_argument("before", type=Path)
    command.add_argument("after", type=Path)
    args = top.parse_args(argv)
    try:
        if args.command == "run":
            figures = run(args.build.resolve(), args.jobs, args.record, args.note)
            print(f"fit {figures['fit_wall']:.0f} s wall, {figures['fit_cpu']:.0f} s CPU; "
                  f"bare ngspice {figures['bare_wall']:.0f} s wall")
        elif args.command == "report":
            records = []
            for path in args.records:
                if not path.is_file():
                    raise BenchError(f"{path} is missing; make it with tools/bench.py run")
                records.append(json.loads(path.read_text()))
            settle = None
            if args.settle:
                if not args.settle.is_file():
                    raise BenchError(f"{args.settle} is missing; make it with tools/settle_times.py")
                settle = args.settle.read_text().strip()
            # the two builds compared are those of the last two runs
            first, last = len(records) - 1, len(records)
            text = report(records, change(*args.change, label=f"run {first} and run {last}") if args.change else None,
                          checks(args.checks) if args.checks else None, settle)
            args.out.write_text(text)
            print(text, end="")
        else:
            print(change(args.before, args.after))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
