# ----------------------------------------------------------------------
# chain_step.py  Step limit of the chain decks against finer steps
# ----------------------------------------------------------------------
"""Why the chain decks keep their step limit, measured again on demand.

Transients of chosen chain-deck points of a full fit are rerun at coarser
steps and with the step left to ngspice, against the same transients at a
quarter of the step. The variant decks and their logs go under
BUILD/chain_step, and the record holds measures only.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import platform
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import fit, flow, kit, spice  # noqa: E402

QUANTITIES = {"d": "delay", "i": "input slew", "o": "output slew"}
LTE_OPTIONS = ".option chgtol=1e-20 trtol=1 reltol=1e-4 abstol=1e-14"
LTE_STEPS = 50          # least number of steps over the transient with the limit lifted

_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
_MEAS = re.compile(r"^meas tran (\S+) ")
_ECHO = re.compile(r'^echo "iffy (\S+) (\S+) ')
_PWL = re.compile(r"= \[([^\]]*)\]")
_INCLUDE = re.compile(r'^([ \t]*\.(?:include|lib)[ \t]+)("?)([^"\s]+)\2', re.IGNORECASE | re.MULTILINE)
_RESULT = re.compile(r"^iffy (\S+) (\S+) ?(.*)$", re.MULTILINE)
_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
_NAME = re.compile(r"^([dio])(\w+)_(\d+)_(\d+)$")


class ChainStepError(Exception):
    pass


@dataclass
class Variant:
    name: str
    scale: float                # step limit against the deck's own
    lifted: bool = False        # step limit a fiftieth of the transient
    options: str = ""
    label: str = ""
    may_abort: bool = False     # transients ngspice gives up are recorded, not fatal


VARIANTS = [
    Variant("x0.25", 0.25, label="quarter step, the reference"),
    Variant("x1", 1.0, label="the fit's own deck"),
    Variant("x2", 2.0, label="twice the step"),
    Variant("x4", 4.0, label="four times the step"),
    Variant("lte", 1.0, lifted=True, options=LTE_OPTIONS, label="step chosen by the truncation-error control",
            may_abort=True),
]
REFERENCE = VARIANTS[0].name


# ----------------------------------------------------------------------
# Chain deck text
# ----------------------------------------------------------------------

@dataclass
class Transient:
    point: str
    edge: str                   # input edge of the chain
    step: float
    stop: str                   # as written, so the variants keep the same window
    alters: list[str]
    measures: list[str] = field(default_factory=list)

    @property
    def names(self) -> list[str]:
        return [match.group(1) for line in self.measures if (match := _MEAS.match(line))]


@dataclass
class ChainDeck:
    head: list[str]
    saves: list[str]
    transients: list[Transient]
    tail: list[str]


def input_edge(alter: str, where: str) -> str:
    match = _PWL.search(alter)
    values = match.group(1).split() if match else []
    if len(values) < 4:
        raise ChainStepError(f"{where}: cannot read the input edge of {alter[:60]!r}")
    return "rise" if float(values[-1]) > float(values[1]) else "fall"


def parse(text: str, where: str) -> ChainDeck:
    lines = text.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise ChainStepError(f"{where}: no .control block")
    start, end = lines.index(".control"), lines.index(".endc")
    saves: list[str] = []
    transients: list[Transient] = []
    current: Transient | None = None
    pending: list[str] = []

    for line in lines[start + 1:end]:
        if line.startswith("save "):
            if transients or pending:
                raise ChainStepError(f"{where}: save line after the first transient")
            saves.append(line)
        elif line.startswith("alter "):
            pending.append(line)
        elif line.startswith("tran "):
            match = _TRAN.match(line)
            if not match or not pending:
                raise ChainStepError(f"{where}: {line!r} has no alter before it or is not 'tran STEP STOP 0 STEP'")
            edges = {input_edge(alter, where) for alter in pending}
            if len(edges) != 1:
                raise ChainStepError(f"{where}: the chains of {line!r} start on different edges")
            current = Transient("", edges.pop(), float(match.group(1)), match.group(2), pending)
            transients.append(current)
            pending = []
        elif line.startswith(("meas ", 'echo "iffy ')) and line != 'echo "iffy done"':
            if current is None:
                raise ChainStepError(f"{where}: {line[:60]!r} comes before any transient")
            current.measures.append(line)
        elif line.strip() and line not in ('echo "iffy done"', "quit") and not line.startswith("*"):
            raise ChainStepError(f"{where}: unexpected line in the .control block: {line[:60]!r}")

    for transient in transients:
        points = {match.group(1) for line in transient.measures if (match := _ECHO.match(line))}
        if len(points) != 1:
            raise ChainStepError(f"{where}: a transient echoes points {sorted(points)}, not exactly one")
        transient.point = points.pop()
    if not transients:
        raise ChainStepError(f"{where}: no transient in the .control block")
    return ChainDeck(lines[:start], saves, transients, lines[end + 1:])


def pick(deck: ChainDeck, points: list[str], where: str) -> list[Transient]:
    """The transients of the named points, both input edges of each, in the deck's order."""
    for point in points:
        edges = sorted(t.edge for t in deck.transients if t.point == point)
        if edges != ["fall", "rise"]:
            held = list(dict.fromkeys(t.point for t in deck.transients))
            raise ChainStepError(f"{where}: point {point} is not in the deck with both input edges "
                                 f"(points {', '.join(held)})")
    return [t for t in deck.transients if t.point in points]


def absolute_includes(text: str, folder: Path, where: str) -> str:
    """Included files of a deck by absolute path, resolved from its own folder."""
    def resolve(match: re.Match) -> str:
        name = match.group(3)
        if name.startswith("/"):
            return match.group(0)
        path = (folder / name).resolve()
        if not path.is_file():
            raise ChainStepError(f"{where}: included file {path} is missing")
        return f'{match.group(1)}"{path}"'
    return _INCLUDE.sub(resolve, text)


def tran_line(transient: Transient, variant: Variant) -> str:
    step = transient.step * variant.scale
    limit = float(transient.stop) / LTE_STEPS if variant.lifted else step
    return f"tran {step:.6g} {transient.stop} 0 {limit:.6g}"


def variant_text(deck: ChainDeck, transients: list[Transient], variant: Variant, where: str) -> str:
    head = list(deck.head)
    if variant.options:
        if ".option klu" not in head:
            raise ChainStepError(f"{where}: no '.option klu' line to place the options after")
        head.insert(head.index(".option klu") + 1, variant.options)
    body = []
    for transient in transients:
        body += transient.alters + [tran_line(transient, variant)] + transient.measures
    return "\n".join(head + [".control"] + deck.saves + body + ['echo "iffy done"', "quit", ".endc"]
                     + deck.tail) + "\n"


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def run_variant(text: str, folder: Path, transients: list[Transient], may_abort: bool = False) -> dict:
    """CPU seconds, data rows per transient and the d, i and o measures of one variant deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.out", "w") as log:
        process = subprocess.Popen([spice.NGSPICE, "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise ChainStepError(f"{folder / 'deck.sp'}: ngspice exited with {code} (log {folder / 'ngspice.out'})")
    output = (folder / "ngspice.out").read_text(errors="replace")
    rows, values, aborted = read_log(output, transients, str(folder / "deck.sp"), may_abort)
    return {"cpu": usage.ru_utime + usage.ru_stime, "rows": rows, "values": values, "aborted": aborted}


def read_log(output: str, transients: list[Transient], where: str,
             may_abort: bool = False) -> tuple[list[int], dict, list[dict]]:
    """Data rows per transient, the d, i and o measures by point and the transients ngspice gave up."""
    stopped = spice.aborted(output)
    if stopped and not may_abort:
        raise ChainStepError(f"{where}: ngspice stopped a transient: {stopped}")
    if spice.DONE not in output:
        raise ChainStepError(f"{where}: the ngspice log is truncated (no '{spice.DONE}' line)")
    rows = [int(count) for count in _ROWS.findall(output)]
    if len(rows) != len(transients):
        raise ChainStepError(f"{where}: ngspice reports data rows of {len(rows)} transients, not {len(transients)}")
    printed = {(point, name): text.strip() for point, name, text in _RESULT.findall(output) if point != "done"}
    if not printed:
        raise ChainStepError(f"{where}: ngspice printed no measures")

    values: dict[str, dict[str, float]] = {}
    aborted = []
    for transient in transients:
        names = [name for name in transient.names if name[0] in QUANTITIES]
        for name in names:
            if (transient.point, name) not in printed:
                raise ChainStepError(f"{where}: measure {name} of point {transient.point} is missing from the log")
        if may_abort and not any(printed[transient.point, name] for name in names):
            aborted.append({"point": transient.point, "edge": transient.edge})
            continue
        for name in names:
            values.setdefault(transient.point, {})[name] = finite(printed[transient.point, name], where,
                                                                  f"{transient.point} {name}")

    # stderr is not in step with stdout in the log, so an abort is matched to
    # its transient by the measures it left empty, and the counts must agree
    stops = output.count("Timestep too small")
    if stops != len(aborted):
        raise ChainStepError(f"{where}: ngspice stopped {stops} transients, but {len(aborted)} printed no measures")
    return rows, values, aborted


def finite(text, where: str, what: str) -> float:
    try:
        number = float(text)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise ChainStepError(f"{where}: {what} is not a finite number ({str(text).strip() or 'no value'})")
    return number


def deck_path(build: Path, spec: str) -> Path:
    parts = spec.split("/")
    if len(parts) != 4 or not parts[3].isdigit():
        raise ChainStepError(f"deck {spec!r} is not CORNER/CELL/ARC/FANOUT")
    corner, cell, arc, fanout = parts
    return build / "runs" / corner / cell / f"{arc}.chain" / f"run_f{fanout}" / "deck.sp"


def git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def shown(path: Path) -> str:
    """A path relative to the repository root, or its bare name where it lies outside."""
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def run(build: Path, specs: list[str], points: list[str], jobs: int, record: Path, note: str = "") -> dict:
    build = build.resolve()
    decks, tasks = [], []
    for spec in specs:
        path = deck_path(build, spec)
        if not path.is_file():
            raise ChainStepError(f"{path} is missing; run the fit into {build} first")
        text = absolute_includes(path.read_text(), path.parent, str(path))
        deck = parse(text, str(path))
        transients = pick(deck, points, str(path))
        entry = {"deck": spec, "file": str(path.relative_to(build)),
                 "slew_derate": kit.read_conventions(spec.split("/")[0]).slew_derate,
                 "transients": [{"point": t.point, "edge": t.edge, "step": t.step, "stop": float(t.stop),
                                 "measures": [name for name in t.names if name[0] in QUANTITIES]}
                                for t in transients],
                 "variants": {}}
        decks.append(entry)
        for variant in VARIANTS:
            folder = build / "chain_step" / spec.replace("/", os.sep) / variant.name
            tasks.append((entry, variant, folder, variant_text(deck, transients, variant, str(path)), transients))

    def one(task) -> None:
        entry, variant, folder, text, transients = task
        figures = run_variant(text, folder, transients, variant.may_abort)
        entry["variants"][variant.name] = {"folder": str(folder.relative_to(build)),
                                           "tran": [tran_line(t, variant) for t in transients], **figures}
        stopped = f", {len(figures['aborted'])} transients aborted" if figures["aborted"] else ""
        print(f"{entry['deck']} {variant.name}: {figures['cpu']:.1f} s CPU, {sum(figures['rows'])} rows{stopped}",
              flush=True)

    # the slowest variants first
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, sorted(tasks, key=lambda task: task[1].scale)))
    for entry in decks:
        entry["variants"] = {variant.name: entry["variants"][variant.name] for variant in VARIANTS}
        for variant in VARIANTS[1:]:
            largest_change(entry, variant.name, f"{entry['deck']} {variant.name}")

    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    command = ["python3", "tools/chain_step.py", "run", "--build", shown(build), "--deck", *specs,
               "--points", ",".join(points), "--jobs", str(jobs), "--record", shown(record)]
    if note:
        command += ["--note", note]
    commit = git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else "")
    figures = {"command": shlex.join(command), "commit": commit,
               "date": time.strftime("%Y-%m-%d"), "machine": f"{platform.machine()}, {os.cpu_count()} cores",
               "ngspice": spice.ngspice_version().split(" :")[0], "jobs": jobs, "build": shown(build), "points": points,
               "note": note, "decks": decks}
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# ----------------------------------------------------------------------
# Change against the reference
# ----------------------------------------------------------------------

@dataclass
class Change:
    share: float                # of a tenth of the bound
    point: str
    name: str
    reference: float
    value: float


def share(value: float, reference: float) -> float:
    return abs(value - reference) / (flow.STEP_CHECK_SHARE * fit.bound(reference))


def worst_change(reference: dict, values: dict, where: str, derate: float = 1.0) -> Change:
    """Largest change of any d, i or o measure against the reference, slews divided by the derate."""
    worst = None
    for point, names in reference.items():
        for name, expected in names.items():
            if name[0] not in QUANTITIES:
                continue
            if name not in values.get(point, {}):
                raise ChainStepError(f"{where}: measure {name} of point {point} is missing, the reference has it")
            scale = 1.0 if name[0] == "d" else 1.0 / derate
            change = Change(share(values[point][name] * scale, expected * scale), point, name,
                            expected * scale, values[point][name] * scale)
            if worst is None or change.share > worst.share:
                worst = change
    for point, names in values.items():
        for name in names:
            if name not in reference.get(point, {}):
                raise ChainStepError(f"{where}: measure {name} of point {point} is not in the reference")
    if worst is None:
        raise ChainStepError(f"{where}: the reference holds no delay or slew")
    return worst


def transient_of(entry: dict, point: str, edge: str | None = None, name: str | None = None) -> dict:
    for transient in entry["transients"]:
        if transient["point"] == point and edge in (None, transient["edge"]) and name in (None, *transient["measures"]):
            return transient
    raise ChainStepError(f"{entry['deck']}: no transient of point {point} {edge or name or ''} in the record")


def largest_change(entry: dict, variant: str, where: str) -> Change | None:
    """Largest change of a variant over the transients it finished; None where it finished none."""
    runs = entry["variants"]
    reference = {point: dict(names) for point, names in runs[REFERENCE]["values"].items()}
    for stopped in runs[variant]["aborted"]:
        transient = transient_of(entry, stopped["point"], edge=stopped["edge"])
        for name in transient["measures"]:
            reference[transient["point"]].pop(name, None)
    reference = {point: names for point, names in reference.items() if names}
    if not reference:
        return None
    return worst_change(reference, runs[variant]["values"], where, entry["slew_derate"])


def describe(change: Change, entry: dict) -> str:
    match = _NAME.match(change.name)
    if not match:
        raise ChainStepError(f"{entry['deck']}: measure {change.name} is not named KIND CHAIN_STAGE_ORDER")
    kind, chain, stage, _ = match.groups()
    edge = transient_of(entry, change.point, name=change.name)["edge"]
    return (f"{change.point} {chain} stage {stage}, input {edge}, {QUANTITIES[kind]} "
            f"{change.value * 1e12:.3f} ps against {change.reference * 1e12:.3f} ps")


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

RECORD_KEYS = ("command", "commit", "date", "machine", "ngspice", "jobs", "points", "decks")
DECK_KEYS = ("deck", "file", "slew_derate", "transients", "variants")
TRANSIENT_KEYS = ("point", "edge", "step", "stop", "measures")
VARIANT_KEYS = ("folder", "tran", "cpu", "rows", "values", "aborted")


def require(mapping, keys: tuple[str, ...], what: str) -> None:
    if not isinstance(mapping, dict):
        raise ChainStepError(f"{what} is not a mapping")
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise ChainStepError(f"{what} lacks {', '.join(missing)}")


def load(path: Path) -> dict:
    if not path.is_file():
        raise ChainStepError(f"{path} is missing; make it with tools/chain_step.py run")
    try:
        figures = json.loads(path.read_text())
    except ValueError as error:
        raise ChainStepError(f"{path}: not a JSON record ({error})")
    try:
        require(figures, RECORD_KEYS, "the record")
        if not figures["decks"]:
            raise ChainStepError("the record holds no deck")
        for entry in figures["decks"]:
            require(entry, DECK_KEYS, "a deck")
            finite(entry["slew_derate"], entry["deck"], "slew_derate")
            for transient in entry["transients"]:
                require(transient, TRANSIENT_KEYS, f"a transient of {entry['deck']}")
            for variant in VARIANTS:
                require(entry["variants"], (variant.name,), f"deck {entry['deck']}")
                got = entry["variants"][variant.name]
                require(got, VARIANT_KEYS, f"variant {variant.name} of {entry['deck']}")
                finite(got["cpu"], entry["deck"], f"{variant.name} CPU")
                if not got["rows"] or not all(isinstance(count, int) for count in got["rows"]):
                    raise ChainStepError(f"variant {variant.name} of {entry['deck']} has no data rows")
                for point, names in got["values"].items():
                    for name, value in names.items():
                        finite(value, entry["deck"], f"{variant.name} {point} {name}")
    except (ChainStepError, AttributeError, TypeError) as error:
        raise ChainStepError(f"{path}: not a record of tools/chain_step.py run ({error})")
    return figures


def input_slews(entry: dict) -> str:
    reference = entry["variants"][REFERENCE]["values"]
    parts = []
    for point in dict.fromkeys(t["point"] for t in entry["transients"]):
        first = [value for name, value in reference[point].items()
                 if (match := _NAME.match(name)) and match.group(1) == "i" and match.group(3) == "0"]
        parts.append(f"{point} {min(first) / entry['slew_derate'] * 1e12:.1f} ps")
    return ", ".join(parts)


def step_text(entry: dict) -> str:
    steps = sorted({t["step"] for t in entry["transients"]})
    return " to ".join(dict.fromkeys(f"{step * 1e12:.3g}" for step in (steps[0], steps[-1])))


def tran_form(variant: Variant) -> str:
    step = "STEP" if variant.scale == 1 else ("STEP/4" if variant.scale == 0.25 else f"{variant.scale:g}*STEP")
    limit = f"STOP/{LTE_STEPS}" if variant.lifted else step
    return f"tran {step} STOP 0 {limit}"


def aborted_text(entry: dict, variant: str) -> str:
    stopped = entry["variants"][variant]["aborted"]
    return f"{len(stopped)} of {len(entry['transients'])} transients aborted"


def deck_table(entry: dict, number: int) -> list[str]:
    runs = entry["variants"]
    lines = [f"The deck {entry['file']} of run {number} holds a step limit of {step_text(entry)} ps. "
             f"The input slews of its points, as the reference measures them at the first stage, are "
             f"{input_slews(entry)}. The table gives the variants of section 1 on the transients of these "
             f"points.", "",
             "| variant | tran line of the first transient | ngspice CPU (s) | CPU against x1 | data rows "
             "| largest change / tenth of bound | where |",
             "|---|---|---|---|---|---|---|"]
    notes = []
    for variant in VARIANTS:
        got = runs[variant.name]
        if variant.name == REFERENCE:
            worst, where = "reference", ""
        else:
            change = largest_change(entry, variant.name, f"{entry['deck']} {variant.name}")
            worst = f"{change.share:.2f}" if change else "none finished"
            where = describe(change, entry) if change else ""
        if got["aborted"]:
            worst += f" ({aborted_text(entry, variant.name)})"
            stopped = ", ".join(f"{s['point']} {s['edge']}" for s in got["aborted"])
            notes.append(f"ngspice gave up {len(got['aborted'])} transients of variant {variant.name} "
                         f"(Timestep too small): {stopped}. Its CPU time and data rows include them up to "
                         f"the point where they stopped, and its largest change covers the other transients only.")
        lines.append(f"| {variant.name} | `{got['tran'][0]}` | {got['cpu']:.1f} | {got['cpu'] / runs['x1']['cpu']:.2f} "
                     f"| {sum(got['rows'])} | {worst} | {where} |")
    return lines + ([""] + notes if notes else [])


def summary(records: list[dict]) -> list[str]:
    lines = ["The table below gives, per deck, the largest change of each variant as a share of a tenth of the "
             "bound (above 1 fails the fit's step check) and the CPU time of the lte variant against that of "
             "the deck's own step.", "",
             "| run | deck | step limit (ps) | x1 | x2 | x4 | lte | lte CPU against x1 |",
             "|---|---|---|---|---|---|---|---|"]
    decks = [(number, entry) for number, figures in enumerate(records, start=1) for entry in figures["decks"]]
    doubled, cheaper, finished = 0, 0, 0
    for number, entry in decks:
        cells = []
        for name in ("x1", "x2", "x4", "lte"):
            change = largest_change(entry, name, f"{entry['deck']} {name}")
            if entry["variants"][name]["aborted"]:
                cells.append(aborted_text(entry, name))
            else:
                cells.append(f"{change.share:.2f}")
        lte = entry["variants"]["lte"]
        ratio = lte["cpu"] / entry["variants"]["x1"]["cpu"]
        doubled += largest_change(entry, "x2", entry["deck"]).share > 1
        if not lte["aborted"]:
            finished += 1
            cheaper += ratio < 1
        lines.append(f"| {number} | {entry['deck']} | {step_text(entry)} | {' | '.join(cells)} | "
                     f"{'not comparable' if lte['aborted'] else f'{ratio:.2f}'} |")
    lines += ["", f"At twice the step limit, {doubled} of {len(decks)} decks moved a stage delay or slew by more "
              f"than a tenth of the bound. The lte variant finished every transient of {finished} of "
              f"{len(decks)} decks and took less CPU time than the deck's own step on "
              f"{cheaper or 'none'} of them."]
    return lines


def report(records: list[dict], command: str) -> str:
    lines = ["# Chain step limit calibration", "",
             f"Generated by tools/chain_step.py (`{command}`) from the records of these runs:", ""]
    for number, figures in enumerate(records, start=1):
        lines.append(f"- Run {number}: `{figures['command']}` at commit {figures['commit']} on {figures['date']}.")
    lines += ["",
              "The chain decks of the fit run at one step limit per fanout (chain.chain_step), and the fit "
              "checks the first point of fanouts 1 and 8 again at a quarter of that step. Each run below takes "
              "the transients of some points from chain decks of a full fit, both input edges of each point and "
              "every chain of the deck, and runs them again in the variants of section 1. Every variant is a deck "
              "of its own, run by one ngspice process with one thread.", "",
              "## 1. Variants", "",
              "The variants differ only in their tran lines and options. STEP is the deck's own step limit and "
              "STOP the end of the transient, which starts at 0.", "",
              "| variant | tran line | options | meaning |", "|---|---|---|---|"]
    for variant in VARIANTS:
        options = f"`{variant.options}` after `.option klu`" if variant.options else "the deck's own"
        lines.append(f"| {variant.name} | `{tran_form(variant)}` | {options} | {variant.label} |")
    lines += ["",
              "The change of a measure is taken against the reference as a share of a tenth of fit.bound of the "
              f"reference value, which is what the fit's step check allows (flow.STEP_CHECK_SHARE = "
              f"{flow.STEP_CHECK_SHARE:g}). Every stage delay (d), input slew (i) and output slew (o) of every "
              "point and input edge is compared, slews divided by the corner's slew_derate as the fit does. "
              "CPU is the user and system time of the ngspice process, which includes reading the models and "
              "the netlist once. Data rows are summed over the transients of the deck, and unlike CPU times they "
              "do not depend on what else runs on the machine. A transient that ngspice "
              "gives up fails the run, except in the lte variant, where it is recorded and named below.", "",
              "## 2. Runs", "",
              "The runs below were made on the machines named in the table.", "",
              "| run | commit | date | machine | ngspice | ngspice processes at once | points | note |",
              "|---|---|---|---|---|---|---|---|"]
    for number, figures in enumerate(records, start=1):
        lines.append(f"| {number} | {figures['commit']} | {figures['date']} | {figures['machine']} | "
                     f"{figures['ngspice']} | {figures['jobs']} | {', '.join(figures['points'])} | "
                     f"{figures.get('note') or ''} |")
    lines += ["", "## 3. Summary", ""] + summary(records)
    lines += ["", "## 4. Decks", ""]
    decks = [(number, entry) for number, figures in enumerate(records, start=1) for entry in figures["decks"]]
    for index, (number, entry) in enumerate(decks, start=1):
        lines += [f"### 4.{index}. {entry['deck']}", ""] + deck_table(entry, number) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    top = argparse.ArgumentParser(prog="chain_step.py")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="variants of chain deck transients against a quarter step")
    command.add_argument("--build", type=Path, required=True, help="build folder of a full fit")
    command.add_argument("--deck", nargs="+", required=True, metavar="CORNER/CELL/ARC/FANOUT")
    command.add_argument("--points", default="t0,t8,t16")
    command.add_argument("--jobs", type=int, default=4)
    command.add_argument("--record", type=Path, required=True)
    command.add_argument("--note", default="", help="anything the report should say about the run")
    command = commands.add_parser("report", help="markdown report from records")
    command.add_argument("records", type=Path, nargs="+")
    command.add_argument("-o", "--out", type=Path, default=ROOT / "reports" / "chain_step.md")
    args = top.parse_args(argv)
    try:
        if args.command == "run":
            run(args.build, args.deck, args.points.split(","), args.jobs, args.record, args.note)
        else:
            records = [load(path) for path in args.records]
            line = shlex.join(["python3", "tools/chain_step.py", "report", *(shown(p) for p in args.records),
                               "-o", shown(args.out)])
            text = report(records, line)
            args.out.write_text(text)
            print(text, end="")
    except (ChainStepError, OSError, kit.KitError, spice.SpiceError) as error:
        print(f"chain_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
