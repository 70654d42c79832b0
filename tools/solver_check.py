# ----------------------------------------------------------------------
# solver_check.py  KLU against the default solver on fit decks
# ----------------------------------------------------------------------
"""Whether the chain and lumped decks of a fit should use ngspice's KLU solver.

`run` reruns decks of a finished build as written and with the solver line
toggled, in folders of its own, and writes one record per corner. `report`
writes reports/solver.md from the records.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import re
import shlex
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

import bench  # noqa: E402
import chain_step  # noqa: E402
from iffy_effort import fit, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
KINDS = ("chain", "lumped")
SOLVERS = ("klu", "default")
FANOUT = 8
KLU = ".option klu"
SAME = 0.01                 # largest change, as a share of the bound, still counted as unchanged
PS = 1e-12

RULE = (f"the arc whose fanout-{FANOUT} chain deck at tt has the largest deck cost in the build (top-level "
        "instances times the time points its step limits allow, the measure the fit uses to order its runs), "
        "and at every corner that arc's fanout-8 chain deck and its lumped deck")

_PRINT = re.compile(r'^echo "iffy (\S+) (\S+) ', re.MULTILINE)


class SolverCheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Deck choice
# ----------------------------------------------------------------------

def chosen_arc(build: Path) -> tuple[str, str]:
    decks = sorted(build.glob(f"runs/tt/*/*.chain/run_f{FANOUT}/deck.sp"))
    if not decks:
        raise SolverCheckError(f"{build / 'runs' / 'tt'} holds no fanout-{FANOUT} chain deck; "
                               f"run the fit into {build} first")
    costs = {path: spice.deck_cost(spice.Deck(path.name, path.read_text(), {})) for path in decks}
    costliest = max(decks, key=lambda path: (costs[path], str(path)))
    return costliest.parents[2].name, costliest.parents[1].name.removesuffix(".chain")


def deck_files(build: Path, corner: str, cell: str, arc: str) -> dict[str, Path]:
    files = {"chain": chain_step.deck_path(build, f"{corner}/{cell}/{arc}/{FANOUT}"),
             "lumped": build / "runs" / corner / cell / arc / "deck.sp"}
    for kind, path in files.items():
        if not path.is_file():
            raise SolverCheckError(f"{path} is missing, the {kind} deck of {cell} {arc} at {corner}")
    return files


# ----------------------------------------------------------------------
# Solver line
# ----------------------------------------------------------------------

def without_klu(text: str, where: str) -> str:
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == KLU]
    if len(found) != 1:
        raise SolverCheckError(f"{where}: {len(found)} '{KLU}' lines, not exactly one")
    del lines[found[0]]
    return "".join(lines)


def with_klu(text: str, where: str) -> str:
    lines = text.splitlines(keepends=True)
    if any(line.strip() == KLU for line in lines):
        raise SolverCheckError(f"{where}: the deck already has a '{KLU}' line")

    # The option goes at the end of the header block (kit models and netlist),
    # which is where the chain template writes it.
    blank = next((index for index, line in enumerate(lines) if not line.strip()), None)
    control = next((index for index, line in enumerate(lines) if line.strip() == ".control"), None)
    if blank is None or control is None or blank > control:
        raise SolverCheckError(f"{where}: no blank line closes the deck header before .control")
    lines.insert(blank, KLU + "\n")
    return "".join(lines)


def toggled(text: str, where: str) -> tuple[str, str]:
    """The solver of the deck as written, and the deck with the other solver."""
    if any(line.strip() == KLU for line in text.splitlines()):
        return "klu", without_klu(text, where)
    return "default", with_klu(text, where)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def printed(text: str, where: str) -> dict[str, list[str]]:
    """Measure names by point, as the deck's echo lines print them."""
    measures: dict[str, list[str]] = {}
    for point, name in _PRINT.findall(text):
        measures.setdefault(point, []).append(name)
    if not measures:
        raise SolverCheckError(f"{where}: the deck prints no measures")
    return measures


def read_measures(log: str, measures: dict[str, list[str]], where: str) -> dict[str, dict[str, float]]:
    values, _ = spice.parse_log(log, spice.Deck(where, "", measures), where)
    return values


def ngspice_processes() -> int:
    count = 0
    for name in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += name.read_text().strip() == "ngspice"
        except OSError:
            continue
    return count


def run_one(text: str, folder: Path, measures: dict[str, list[str]], where: str) -> dict:
    spice.prepare_folder(folder)
    (folder / "deck.sp").write_text(text)
    wall, cpu = bench.timed([spice.NGSPICE, "-b", "deck.sp"], folder, folder / "ngspice.out")
    log = (folder / "ngspice.out").read_text(errors="replace")
    return {"cpu": cpu, "wall": wall, "values": read_measures(log, measures, where)}


def measure_deck(corner: str, kind: str, path: Path, build: Path, scratch: Path, pairs: int,
                 pool: ThreadPoolExecutor) -> dict:
    name = str(path.relative_to(build))
    where = f"{corner} {kind} deck {name}"
    text = chain_step.absolute_includes(path.read_text(), path.parent, where)
    written, other = toggled(text, where)
    texts = {written: text, next(s for s in SOLVERS if s != written): other}
    measures = printed(text, where)

    # Both solvers of a pair start together, so they share the machine's load.
    runs, values = [], {solver: [] for solver in SOLVERS}
    for pair in range(1, pairs + 1):
        load, others = os.getloadavg()[0], ngspice_processes()
        tasks = [(solver, scratch / corner / kind / f"{solver}_{pair}") for solver in texts]
        done = list(pool.map(lambda task: run_one(texts[task[0]], task[1], measures,
                                                  f"{where} with the {task[0]} solver, pair {pair}"), tasks))
        for (solver, _), got in zip(tasks, done):
            runs.append({"solver": solver, "pair": pair, "cpu": got["cpu"], "wall": got["wall"],
                         "load": load, "other_ngspice": others})
            values[solver].append(got["values"])
            print(f"{corner} {kind} {solver} {pair}: {got['cpu']:.1f} s CPU, {got['wall']:.1f} s wall", flush=True)

    return {"kind": kind, "file": name, "written": written,
            "measures": sum(len(names) for names in measures.values()), "runs": runs,
            **compare_runs(values, where)}


def compare_runs(values: dict[str, list[dict]], where: str) -> dict:
    """Largest changes between the solvers, pair by pair, and between repeats of one solver."""
    pairs = list(zip(values["default"], values["klu"]))
    times = [largest_change(before, after, where) for before, after in pairs]
    levels = [largest_change(before, after, where, levels=True) for before, after in pairs]
    repeat = {solver: max([largest_change(runs[0], again, where).share for again in runs[1:]], default=0.0)
              for solver, runs in values.items()}
    return {"change": asdict(max(times, key=lambda change: change.share)),
            "level": asdict(max(levels, key=lambda change: change.share)), "repeat": repeat}


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@dataclass
class Change:
    share: float                # of the bound, or volts for settle levels
    point: str
    name: str
    reference: float
    value: float


def settle_level(name: str) -> bool:
    return name.startswith("v")


def largest_change(reference: dict, values: dict, where: str, levels: bool = False) -> Change:
    """Largest change of a delay or slew against the reference run, or of a settle level."""
    worst = None
    for point in sorted(set(reference) | set(values)):
        for name in sorted(set(reference.get(point, {})) | set(values.get(point, {}))):
            if settle_level(name) != levels:
                continue
            if name not in reference.get(point, {}) or name not in values.get(point, {}):
                raise SolverCheckError(f"{where}: measure {name} of point {point} is in one run only")
            before, after = reference[point][name], values[point][name]
            size = abs(after - before) if levels else abs(after - before) / fit.bound(before)
            if worst is None or size > worst.share:
                worst = Change(size, point, name, before, after)
    if worst is None:
        raise SolverCheckError(f"{where}: no {'settle level' if levels else 'delay or slew'} to compare")
    return worst


def medians(entry: dict, solver: str) -> tuple[float, float]:
    """Median CPU and wall seconds of one solver's runs of a deck."""
    runs = [run for run in entry["runs"] if run["solver"] == solver]
    if not runs:
        raise SolverCheckError(f"{entry['file']}: no run with the {solver} solver")
    return statistics.median(run["cpu"] for run in runs), statistics.median(run["wall"] for run in runs)


def pair_ratios(entry: dict) -> list[float]:
    """CPU of the KLU run over that of the default run, pair by pair."""
    cpu = {(run["pair"], run["solver"]): run["cpu"] for run in entry["runs"]}
    pairs = sorted({pair for pair, _ in cpu})
    missing = [pair for pair in pairs if (pair, "klu") not in cpu or (pair, "default") not in cpu]
    if missing:
        raise SolverCheckError(f"{entry['file']}: pairs {missing} lack a run of one solver")
    return [cpu[pair, "klu"] / cpu[pair, "default"] for pair in pairs]


def verdict(records: list[dict], kind: str) -> dict:
    """KLU is kept where its median CPU is lower at every corner and no delay or slew moves past SAME."""
    corners = {record["corner"]: record for record in records}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise SolverCheckError(f"the {kind} decision needs records of {', '.join(CORNERS)}; "
                               f"{', '.join(missing)} missing")
    ratios, shares = {}, {}
    for corner in CORNERS:
        entry = deck_entry(corners[corner], kind)
        ratios[corner] = medians(entry, "klu")[0] / medians(entry, "default")[0]
        shares[corner] = entry["change"]["share"]
    cheaper = all(ratio < 1 for ratio in ratios.values())
    unchanged = all(share <= SAME for share in shares.values())
    return {"keep": cheaper and unchanged, "cheaper": cheaper, "unchanged": unchanged,
            "ratios": ratios, "shares": shares}


def deck_entry(record: dict, kind: str) -> dict:
    found = [entry for entry in record["decks"] if entry["kind"] == kind]
    if len(found) != 1:
        raise SolverCheckError(f"the {record['corner']} record holds {len(found)} {kind} decks, not one")
    return found[0]


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

RECORD_KEYS = ("command", "commit", "date", "machine", "ngspice", "corner", "pairs", "cell", "arc", "load",
               "other_ngspice", "decks")
DECK_KEYS = ("kind", "file", "written", "measures", "runs", "change", "level", "repeat")
RUN_KEYS = ("solver", "pair", "cpu", "wall", "load", "other_ngspice")


def run(build: Path, corners: list[str], pairs: int, records: Path, scratch: Path, report_path: Path) -> list[dict]:
    build = build.resolve()
    cell, arc = chosen_arc(build)
    dirty = bool(chain_step.git("status", "--porcelain", "--untracked-files=no"))
    command = ["python3", "tools/solver_check.py", "run", "--build", chain_step.shown(build),
               "--corners", *corners, "--pairs", str(pairs), "--records", chain_step.shown(records),
               "--scratch", str(scratch), "--report", chain_step.shown(report_path)]
    head = {"command": shlex.join(command),
            "commit": chain_step.git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else ""),
            "date": time.strftime("%Y-%m-%d"), "machine": f"{platform.machine()}, {os.cpu_count()} cores",
            "ngspice": spice.ngspice_version().split(" :")[0], "pairs": pairs, "cell": cell, "arc": arc}
    print(f"decks of {cell} {arc}", flush=True)

    written = []
    records.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in corners:
            files = deck_files(build, corner, cell, arc)
            load, others = os.getloadavg(), ngspice_processes()
            decks = [measure_deck(corner, kind, files[kind], build, scratch, pairs, pool) for kind in KINDS]
            record = {**head, "corner": corner,
                      "load": {"start": list(load), "end": list(os.getloadavg())},
                      "other_ngspice": {"start": others, "end": ngspice_processes()}, "decks": decks}
            (records / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
            written.append(record)
    return written


def load(path: Path) -> dict:
    if not path.is_file():
        raise SolverCheckError(f"{path} is missing; make it with tools/solver_check.py run")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise SolverCheckError(f"{path}: not a JSON record ({error})")
    try:
        chain_step.require(record, RECORD_KEYS, "the record")
        for entry in record["decks"]:
            chain_step.require(entry, DECK_KEYS, "a deck")
            for figures in entry["runs"]:
                chain_step.require(figures, RUN_KEYS, f"a run of {entry['file']}")
                chain_step.finite(figures["cpu"], entry["file"], "CPU")
            chain_step.finite(entry["change"]["share"], entry["file"], "largest change")
        for kind in KINDS:
            deck_entry(record, kind)
    except (chain_step.ChainStepError, SolverCheckError, AttributeError, TypeError, KeyError) as error:
        raise SolverCheckError(f"{path}: not a record of tools/solver_check.py run ({error})")
    return record


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def where_text(change: dict) -> str:
    if change["share"] == 0:
        return "no change"
    return (f"{change['point']} {change['name']}, {change['value'] / PS:.6g} ps against "
            f"{change['reference'] / PS:.6g} ps")


def load_text(record: dict) -> str:
    return f"{record['load']['start'][0]:.2f} / {record['load']['end'][0]:.2f}"


def results_table(records: list[dict]) -> list[str]:
    lines = ["The table gives, per corner and deck, the median over the pairs of the CPU and wall seconds "
             "of each solver, their ratio (KLU over default), the range of that CPU ratio over the pairs and the largest change of a delay or slew "
             "between the solvers as a share of the bound.", "",
             "| corner | deck | measures | CPU KLU (s) | CPU default (s) | CPU ratio | wall KLU (s) "
             "| wall default (s) | wall ratio | pair CPU ratios | largest change / bound | where "
             "| settle level change (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for kind in KINDS:
            entry = deck_entry(record, kind)
            (cpu_klu, wall_klu), (cpu_default, wall_default) = medians(entry, "klu"), medians(entry, "default")
            ratios = pair_ratios(entry)
            lines.append(f"| {record['corner']} | {kind} | {entry['measures']} | {cpu_klu:.1f} | {cpu_default:.1f} "
                         f"| {cpu_klu / cpu_default:.3f} | {wall_klu:.1f} | {wall_default:.1f} "
                         f"| {wall_klu / wall_default:.3f} | {min(ratios):.3f} to {max(ratios):.3f} "
                         f"| {entry['change']['share']:.2g} "
                         f"| {where_text(entry['change'])} | {entry['level']['share'] * 1e3:.3g} |")
    return lines


def decision_text(records: list[dict]) -> list[str]:
    lines = []
    for kind in KINDS:
        outcome = verdict(records, kind)
        ratios = ", ".join(f"{outcome['ratios'][corner]:.3f} at {corner}" for corner in CORNERS)
        pairs = [ratio for record in records for ratio in pair_ratios(deck_entry(record, kind))]
        shares = max(outcome["shares"].values())
        if outcome["keep"]:
            result = "KLU is kept"
        elif not outcome["cheaper"]:
            result = "KLU is not kept, because it is not cheaper at every corner"
        else:
            result = f"KLU is not kept, because a measure moved by more than {SAME:g} of the bound"
        lines += [""] if lines else []
        lines.append(f"On the {kind} decks the median CPU ratio is {ratios} (single pairs {min(pairs):.3f} to "
                     f"{max(pairs):.3f}), and the largest change of a delay or slew is {shares:.2g} of the bound, "
                     f"so {result}.")
    return lines


def report(records: list[dict], command: str) -> str:
    first = records[0]
    files = {kind: [deck_entry(record, kind)["file"] for record in records] for kind in KINDS}
    repeats = [f"{record['corner']} {entry['kind']} {solver} {share:.2g}"
               for record in records for entry in record["decks"]
               for solver, share in entry["repeat"].items() if share > 0]
    lines = ["# KLU solver check", "",
             f"Generated by tools/solver_check.py (`{command}`) from the records of `{first['command']}` "
             f"at commit {first['commit']} on {first['date']}.", "",
             "## 1. Method", "",
             f"The decks are chosen by one rule: {RULE}. In this build that arc is {first['cell']} "
             f"{first['arc']}, and the decks are {', '.join(files['chain'] + files['lumped'])}. Each deck runs "
             f"as the fit wrote it and with the `{KLU}` line toggled, which removes it where the deck has it and "
             "otherwise places it at the end of the deck header, where the chain template writes it. "
             f"The runs go in pairs of one run of each solver started together, {first['pairs']} pairs per deck, "
             "each run in a folder of its own with `set num_threads=1`, so at most two ngspice processes of the "
             "tool run at once.", "",
             "CPU time is the user and system time of the ngspice process and includes reading the models and "
             "the netlist. Each run's measures are parsed as the fit parses them, so a missing or non-finite "
             "measure fails the run. Delays and slews of the KLU run are compared with those of the "
             "default-solver run of the same pair, as a share of the bound max(5 % of the value, 2 ps). "
             "Settle levels are voltages, which that bound does not cover, so their largest change is given "
             "in mV and not judged.", "",
             f"KLU is kept on a deck kind only where its median CPU time is lower at every corner and no delay "
             f"or slew of that kind moves by more than {SAME:g} of the bound.", "",
             "## 2. Runs", "",
             "The runs below were made one corner after the other on one machine. The load is the one-minute "
             "load average at the start and the end of the corner, and the ngspice processes are those of other "
             "work at the same moments.", "",
             "| corner | commit | date | machine | ngspice | pairs | load start / end | other ngspice start / end |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['corner']} | {record['commit']} | {record['date']} | {record['machine']} "
                     f"| {record['ngspice']} | {record['pairs']} | {load_text(record)} "
                     f"| {record['other_ngspice']['start']} / {record['other_ngspice']['end']} |")
    others = max(max(run["other_ngspice"] for entry in record["decks"] for run in entry["runs"])
                 for record in records)
    lines += ["", (f"Other ngspice work shared the machine, up to {others} processes at the start of a pair. "
                   if others else "No other ngspice process was running at the start of any pair. ")
              + "The load average includes the two runs of the tool, and other work raises wall times more "
              "than CPU times. Both solvers of a pair ran at the same moment, so their ratio carries less of "
              "the load than the times themselves."]
    lines += ["", "## 3. Results", ""] + results_table(records)
    lines += ["", ("Repeated runs of one solver gave the same measures on every deck." if not repeats else
                   "Repeated runs of one solver moved a delay or slew by these shares of the bound: "
                   + ", ".join(repeats) + ".")]
    lines += ["", "## 4. Decision", ""] + decision_text(records)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    top = argparse.ArgumentParser(prog="solver_check.py")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="decks of a build with and without KLU")
    command.add_argument("--build", type=Path, required=True, help="build folder of a finished fit")
    command.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    command.add_argument("--pairs", type=int, default=3)
    command.add_argument("--records", type=Path, default=ROOT / "reports" / "solver")
    command.add_argument("--scratch", type=Path, default=ROOT / "build" / "solver_check",
                         help="run folders, one per ngspice process")
    command.add_argument("--report", type=Path, default=ROOT / "reports" / "solver.md")
    command = commands.add_parser("report", help="markdown report from records")
    command.add_argument("records", type=Path, nargs="+")
    command.add_argument("-o", "--out", type=Path, default=ROOT / "reports" / "solver.md")
    args = top.parse_args(argv)
    try:
        if args.command == "run":
            if args.pairs < 3:
                raise SolverCheckError(f"{args.pairs} pairs; the check needs at least 3")
            records = run(args.build, args.corners, args.pairs, args.records, args.scratch, args.report)
            paths = [args.records / f"{record['corner']}.json" for record in records]
            out = args.report
        else:
            records = [load(path) for path in args.records]
            paths, out = args.records, args.out
        line = shlex.join(["python3", "tools/solver_check.py", "report", *(chain_step.shown(p) for p in paths),
                           "-o", chain_step.shown(out)])
        text = report(records, line)
        out.write_text(text)
        print(text, end="")
    except (SolverCheckError, chain_step.ChainStepError, bench.BenchError, spice.SpiceError, OSError) as error:
        print(f"solver_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
