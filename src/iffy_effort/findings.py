# ----------------------------------------------------------------------
# findings.py  Every disagreement as a finding, ranked for a designer
# ----------------------------------------------------------------------
# A finding names the cell, arc, edge and corner, the figure, its value and
# the value it is compared with (and where each comes from), the cause where
# one was measured, an action and a severity: the disagreement as a share
# of its bound. Kinds:
#   sensitivity  a corner ratio of tau·g or tau·p outside its band (compare)
#   sources      a source of a chain stage off ngspice by more than the held-out bound
#   textbook     the textbook logical-effort fit off its points by more than the bound
#   contexts     the lumped and chain fits apart by more than the bound at fanout 4 and t_ref
#   kit-corners  the kit's corner ratio outside the held-out bound of the project's
from __future__ import annotations

import csv
import json
import math
import statistics
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import compare, emit, fit, predict, sources
from .predict import EDGES, QUANTITIES

KINDS = ("sensitivity", "sources", "textbook", "contexts", "kit-corners")
BASE = "tt"
FANOUT = 4.0
KIT_CORNERS = Path("build/cause/kit_corners.json")
PS = 1e-12


class FindingError(Exception):
    pass


@dataclass
class Finding:
    kind: str
    cell: str
    arc: str
    edge: str
    corner: str                 # a corner, or a pair such as ss/tt
    figure: str                 # what is compared
    value: float                # the disagreeing figure
    compared: float             # the figure it is compared with
    source: str                 # where value comes from
    against: str                # where compared comes from
    severity: float             # the disagreement as a share of its bound
    action: str
    cause: str = ""
    resolved: bool = True
    detail: dict = field(default_factory=dict)
    run: str = ""

    def line(self) -> str:
        return (f"{self.severity:6.2f}  {self.kind:<11} {self.cell.replace('sky130_fd_sc_hd__', ''):<22} "
                f"{self.arc:<9} {self.edge:<4} {self.corner:<5} {self.figure}: {self.source} {self.value:.4g} "
                f"against {self.against} {self.compared:.4g}"
                + (f"; cause: {self.cause}" if self.cause else "") + f". Action: {self.action}")


def finite(value, what: str) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise FindingError(f"{what} is {value!r}, not a number")
    return float(value)


def bound_share(value: float, reference: float) -> float:
    """|value - reference| as a share of the held-out bound of the reference."""
    return abs(value - reference) / fit.bound(abs(reference))


# ----------------------------------------------------------------------
# sensitivity: the flags of compare
# ----------------------------------------------------------------------
def from_sensitivity(path: Path) -> list[Finding]:
    try:
        rows = compare.read_csv(path)
    except compare.CompareError as error:
        raise FindingError(str(error)) from None
    out = []
    for row in rows:
        if row.verdict == compare.SHARED:
            continue
        item = compare.finding(row)
        where = f"{path}: {row.cell} {row.arc} {row.edge} {row.pair}"
        value = finite(row.value, f"{where} ratio")
        median = finite(row.median, f"{where} library median")
        out.append(Finding(
            "sensitivity", row.cell, row.arc, row.edge, row.pair, item["figure"] + " ratio", value, median,
            item["source"], "library median of the edge and corner pair",
            abs(value / median - 1) / compare.BAND_SHARE, item["action"],
            resolved=row.verdict != compare.UNRESOLVED, detail={"error": row.error, "band": item["band"]},
            run=f"{path} (iffy-effort compare)"))
    return out


# ----------------------------------------------------------------------
# sources: a chain stage off ngspice
# ----------------------------------------------------------------------
SOURCE_NAMES = {"report_dcalc": "report_dcalc with the kit's Liberty", "kit table": "the kit's table",
                "model": "the chain model", "written dcalc": "report_dcalc with the written Liberty",
                "written table": "the written table"}


def dominant(rows: list[dict], library: str = "kit") -> tuple[str, dict[str, float]]:
    """The part of report_dcalc's error with the largest mean magnitude over the rows."""
    means = {part: statistics.fmean(row[f"{library}_{part}_ps"] for row in rows) for part in sources.PARTS}
    top = sources.PARTS[0]
    for part in sources.PARTS[1:]:
        if abs(means[part]) > abs(means[top]):
            top = part
    return top, means


def dcalc_action(cause: str, rows: list[dict], library: str, cell: str, pin: str) -> str:
    at = [r for r in rows if r["fanout"] == FANOUT] or rows
    share = statistics.median((r[f"{library}_dcalc_ps"] - r["ngspice_ps"]) / r["ngspice_ps"] for r in at) * 100
    sense = "optimistic" if share < 0 else "pessimistic"
    name = "the kit's" if library == "kit" else "the written"
    if cause == "load":
        load = statistics.median(r[f"{library}_load_ff"] / r["load_eq_ff"] - 1 for r in at) * 100
        side = "overstates" if load > 0 else "understates"
        return (f"{name} pin capacitance of {pin} {side} its delay-equivalent load by {abs(load):.1f} %, and sta is "
                f"{sense} by {abs(share):.1f} % in all at fanout {at[0]['fanout']}; time such chains with the written "
                f"rise_capacitance and fall_capacitance, or with the chain model")
    if cause == "slew":
        slew = statistics.median(r[f"{library}_t_in_ps"] / r["t_in_ps"] - 1 for r in at) * 100
        side = "slower" if slew > 0 else "faster"
        return (f"the input slews that sta propagates through {cell} are {abs(slew):.1f} % {side} than the chain's "
                f"own at the median, and sta is {sense} by {abs(share):.1f} % in all; do not sign a path of these "
                f"stages on {name} transition tables without a SPICE path")
    if library == "kit":
        return (f"the kit's table of this arc is off ngspice at the stage's own slew and delay-equivalent load, and "
                f"sta is {sense} by {abs(share):.1f} % at the median; read this arc from the written Liberty, or "
                f"size with the chain model")
    return (f"the written table, made for a ramp into a capacitor, is off a chain stage of like gates, and sta is "
            f"{sense} by {abs(share):.1f} % at the median; size such chains with the chain model")


def from_sources(path: Path) -> list[Finding]:
    try:
        rows = sources.read_csv(path)
    except sources.SourcesError as error:
        raise FindingError(str(error)) from None
    groups: dict[tuple, list[dict]] = {}
    for row in rows:
        groups.setdefault((row["cell"], row["arc"], row["edge"], row["corner"], row["quantity"]), []).append(row)
    out = []
    for (cell, arc, edge, corner, quantity), mine in sorted(groups.items()):
        for source, column in sources.SOURCE_COLUMNS.items():
            present = [row for row in mine if row[column] != ""]
            if not present:
                continue
            flagged = []
            for row in present:
                where = f"{path}: {cell} {arc} {corner} fanout {row['fanout']} stage {row['stage']} {source}"
                measured = finite(row["ngspice_ps"], f"{where} ngspice")
                value = finite(row[column], where)
                share = bound_share(value * PS, measured * PS)
                if share > 1:
                    flagged.append((share, row))
            if not flagged:
                continue
            top_share, top = flagged[0]
            for share, row in flagged[1:]:
                if share > top_share:
                    top_share, top = share, row
            stages = [row for _, row in flagged]
            cause = ""
            if source in ("report_dcalc", "written dcalc"):
                library = "kit" if source == "report_dcalc" else "written"
                part, means = dominant(stages, library)
                cause = (f"the {part} part of report_dcalc's error (mean over these stages: "
                         + ", ".join(f"{p} {means[p]:+.2f} ps" for p in sources.PARTS) + ")")
                action = dcalc_action(part, stages, library, cell, arc.split("-")[0])
            elif source == "model":
                action = "refit the chain context of this arc on more points before it is used for sizing"
            elif source == "kit table":
                action = ("the kit's table at the stage's own slew and delay-equivalent load is off ngspice; "
                          "read this arc from the written Liberty")
            else:
                action = ("the written table, made for a ramp into a capacitor, is off a chain stage of like gates "
                          "here; size such chains with the chain model")
            out.append(Finding(
                "sources", cell, arc, edge, corner, f"stage {quantity}", top[column], top["ngspice_ps"],
                SOURCE_NAMES[source], "ngspice", top_share, action, cause,
                detail={"unit": "ps", "stages": len(stages), "of": len(present), "worst_fanout": top["fanout"],
                        "worst_stage": top["stage"], "worst_t_in_ps": top["t_in_ps"],
                        "median_error_pct": statistics.median((r[column] - r["ngspice_ps"]) / r["ngspice_ps"]
                                                              for r in stages) * 100},
                run=f"{path} (iffy-effort compare)"))
    return out


# ----------------------------------------------------------------------
# textbook and contexts: from the fit
# ----------------------------------------------------------------------
def read_heldout(path: Path) -> list[dict]:
    if not path.is_file():
        raise FindingError(f"{path} is missing; run iffy-effort fit first")
    rows = []
    with path.open(newline="") as handle:
        for number, raw in enumerate(csv.DictReader(handle), start=2):
            row = dict(raw)
            for column in ("h", "t_in", "effort_ratio"):
                try:
                    row[column] = float(raw[column])
                except (TypeError, ValueError):
                    raise FindingError(f"{path}:{number}: {column} is {raw.get(column)!r}") from None
                if not math.isfinite(row[column]):
                    raise FindingError(f"{path}:{number}: {column} of {row['cell']} {row['arc']} is not finite")
            rows.append(row)
    if not rows:
        raise FindingError(f"{path} holds no point")
    return rows


def picoseconds(slew: float) -> str:
    return f"{slew * 1e12:.1f}" if slew < 100e-12 else f"{slew * 1e12:.0f}"


def slew_ranges(runs: list[fit.Misses], slews: list[float]) -> str:
    """Where the textbook fit misses, in words, each end a measured input slew."""
    if len(runs) == 1 and runs[0].bottom and runs[0].top:
        return f"at every measured input slew, {picoseconds(min(slews))} to {picoseconds(max(slews))} ps"
    phrases = []
    for run in runs:
        span = picoseconds(run.low) + ("" if run.low == run.high else f" to {picoseconds(run.high)}") + " ps"
        if run.bottom:
            span += " (the lowest measured)"
        elif run.top:
            span += " (the highest measured)"
        phrases.append(span)
    listed = phrases[0] if len(phrases) == 1 else ", ".join(phrases[:-1]) + " and " + phrases[-1]
    return f"at input slews of {listed}, and holds it at the other measured slews"


def from_textbook(build: Path, corner: str) -> tuple[list[Finding], list[str]]:
    """Findings, and the cells whose points this build does not hold (written from committed fits)."""
    path = build / "fit" / corner / "heldout.csv"
    data = emit.load_fit(build, corner)
    rows = read_heldout(path)
    out, absent = [], []
    for cell, entry in sorted(data["cells"].items()):
        mine = [row for row in rows if row["cell"] == cell]
        if not mine:
            absent.append(cell)
            continue
        for arc in entry["arcs"]:
            name = f"{arc['related']}-{arc['output']}"
            for context in predict.CONTEXTS:
                if context == "chain" and "chain" not in arc:
                    continue
                for edge in EDGES:
                    for quantity in QUANTITIES:
                        points = [row for row in mine if row["arc"] == name and row["context"] == context
                                  and row["edge"] == edge and row["quantity"] == quantity
                                  and row["h"] >= 1.0 - fit.DOMAIN_TOLERANCE]
                        if not points:
                            raise FindingError(f"{path}: no {context} {edge} {quantity} point of {cell} {name}")
                        top = points[0]
                        for row in points[1:]:
                            if row["effort_ratio"] > top["effort_ratio"]:
                                top = row
                        if top["effort_ratio"] <= 1.0:
                            continue
                        try:
                            runs = fit.effort_misses([(row["t_in"], row["h"], row["effort_ratio"])
                                                      for row in points])
                        except fit.FitError as error:
                            raise FindingError(f"{path}: {cell} {name} {context} {edge} {quantity}: {error}") from None
                        slews = [row["t_in"] for row in points]
                        out.append(Finding(
                            "textbook", cell, name, edge, corner, f"{context} {quantity}, textbook fit",
                            float(top["effort"]) / PS, float(top["measured"]) / PS, "textbook logical-effort fit",
                            f"ngspice ({top['role']} point)", top["effort_ratio"],
                            f"logical effort misses the bound {slew_ranges(runs, slews)}; size with the written "
                            f"model where it misses", detail={
                                "unit": "ps", "misses_ps": [[run.low * 1e12, run.high * 1e12] for run in runs],
                                "measured_ps": [min(slews) * 1e12, max(slews) * 1e12],
                                "worst_t_in_ps": top["t_in"] * 1e12, "worst_h": top["h"]},
                            run=f"{path} (iffy-effort fit)"))
    return out, absent


def from_contexts(build: Path, corner: str) -> list[Finding]:
    data = emit.load_fit(build, corner)
    path = build / "fit" / corner / "model.json"
    t_ref = data.get("t_ref")
    if not (isinstance(t_ref, (int, float)) and math.isfinite(t_ref) and t_ref > 0):
        raise FindingError(f"{path}: t_ref is {t_ref!r}, so the contexts cannot be compared at it")
    out = []
    for cell, entry in sorted(data["cells"].items()):
        for arc in entry["arcs"]:
            if "chain" not in arc:
                continue
            name = f"{arc['related']}-{arc['output']}"
            for edge in EDGES:
                for quantity in QUANTITIES:
                    try:
                        lumped = predict.at(arc, "lumped", edge, quantity, t_ref, FANOUT)
                        chained = predict.at(arc, "chain", edge, quantity, t_ref, FANOUT)
                    except predict.PredictError as error:
                        raise FindingError(f"{path}: {cell} {error}") from None
                    share = bound_share(chained, lumped)
                    if share <= 1:
                        continue
                    pin = arc["related"]
                    out.append(Finding(
                        "contexts", cell, name, edge, corner, f"{quantity} at fanout 4 and t_ref",
                        chained / PS, lumped / PS, "chain fit (gate loads)", "lumped fit (capacitor)", share,
                        f"a chain of like gates is {abs(chained / lumped - 1) * 100:.1f} % "
                        f"{'slower' if chained > lumped else 'faster'} than the Liberty's capacitor model "
                        f"says; characterise {pin} in its real load, or time it with rise_capacitance and "
                        f"fall_capacitance of the written library", detail={"unit": "ps", "t_ref_ps": t_ref / PS},
                        run=f"{path} (iffy-effort fit)"))
    return out


# ----------------------------------------------------------------------
# kit corners: from the cause bench
# ----------------------------------------------------------------------
def from_kit_corners(path: Path) -> list[Finding]:
    if not path.is_file():
        raise FindingError(f"{path} is missing; run iffy-effort cause first")
    try:
        rows = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FindingError(f"{path} is not JSON: {error}") from None
    out = []
    for row in rows:
        try:
            cell, arc, edge, delays = row["cell"], row["arc"], row["edge"], row["delays"]
        except (KeyError, TypeError):
            raise FindingError(f"{path}: a row lacks cell, arc, edge or delays") from None
        corners = [corner for corner in delays.get("kit", {}) if corner != BASE]
        for corner in corners:
            ratio = {}
            for source in ("kit", "combined", "legacy"):
                try:
                    top = finite(delays[source][corner], f"{path}: {cell} {arc} {edge} {source} {corner}")
                    bottom = finite(delays[source][BASE], f"{path}: {cell} {arc} {edge} {source} {BASE}")
                except KeyError:
                    raise FindingError(f"{path}: {cell} {arc} {edge} has no {source} delay at {corner} "
                                       f"and {BASE}") from None
                ratio[source] = top / bottom
            share = abs(ratio["kit"] / ratio["combined"] - 1) / fit.BOUND_SHARE
            if share <= 1:
                continue
            legacy = abs(ratio["kit"] / ratio["legacy"] - 1) <= fit.BOUND_SHARE
            cause = ("the kit's tables follow the legacy device models (ratio "
                     f"{ratio['legacy']:.3f}), not the combined ones" if legacy else
                     f"neither model set explains it (legacy ratio {ratio['legacy']:.3f})")
            action = (f"do not read {corner} timing of this arc from the kit's tables as if it came from the combined "
                      f"models; a design timed with the kit's {corner} Liberty is held to another device model than "
                      f"its SPICE runs" if legacy else
                      f"do not read {corner} timing of this arc from the kit's tables; use the written {corner} "
                      f"library, or SPICE")
            out.append(Finding("kit-corners", cell, arc, edge, f"{corner}/{BASE}", "delay ratio", ratio["kit"],
                               ratio["combined"], "the kit's tables", "ngspice, combined models", share, action,
                               cause, detail={"legacy_ratio": ratio["legacy"]},
                               run=f"{path} (iffy-effort cause)"))
    return out


# ----------------------------------------------------------------------
# All kinds, ranked
# ----------------------------------------------------------------------
def gather(build: Path, corners: list[str], kinds: list[str], kit_corners: Path = KIT_CORNERS,
           strict: bool = False) -> tuple[list[Finding], dict[str, str]]:
    """Findings of the kinds asked for, and the kinds or corners not run with the reason. A missing
    input fails, except the record of the cause bench, which is a bench of its own and not part of
    the session of fit, compare and findings: without strict, its absence is named among those not run."""
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise FindingError(f"kind {', '.join(unknown) or '(none)'}: not one of {', '.join(KINDS)}")
    found: list[Finding] = []
    not_run: dict[str, str] = {}

    def attempt(key: str, make, optional: bool = False) -> None:
        try:
            found.extend(make())
        except (FindingError, emit.EmitError) as error:
            if strict or not optional or "is missing" not in str(error):
                raise FindingError(str(error)) from None
            not_run[key] = str(error)

    if "sensitivity" in kinds:
        attempt("sensitivity", lambda: from_sensitivity(build / "compare" / "sensitivity.csv"))
    if "sources" in kinds:
        attempt("sources", lambda: from_sources(build / "compare" / "sources.csv"))
    for corner in corners:
        if "textbook" in kinds:
            def textbook(corner=corner):
                made, absent = from_textbook(build, corner)
                if absent:
                    not_run[f"textbook {corner}"] = (", ".join(a.replace("sky130_fd_sc_hd__", "") for a in absent)
                                                     + ": written from committed fits, so this build holds none "
                                                       "of their points")
                return made
            attempt(f"textbook {corner}", textbook)
        if "contexts" in kinds:
            attempt(f"contexts {corner}", lambda corner=corner: from_contexts(build, corner))
    if "kit-corners" in kinds:
        attempt("kit-corners", lambda: from_kit_corners(kit_corners), optional=True)
    return rank(found), not_run


def rank(items: list[Finding]) -> list[Finding]:
    """Worst first; equal severities keep their order."""
    return sorted(items, key=lambda item: -item.severity)


def select(items: list[Finding], kind: str | None = None, cell: str | None = None,
           corner: str | None = None) -> list[Finding]:
    out = []
    for item in items:
        if kind and item.kind != kind:
            continue
        if cell and cell not in item.cell:
            continue
        if corner and corner not in item.corner.split("/"):
            continue
        out.append(item)
    return out


def table(items: list[Finding], not_run: dict[str, str], show_all: bool = False) -> str:
    shown = [item for item in items if item.resolved or show_all]
    hidden = len(items) - len(shown)
    lines = ["severity (share of its bound), kind, cell, arc, edge, corner: figure, values, cause and action"]
    lines += [item.line() for item in shown]
    counts = {kind: sum(1 for item in items if item.kind == kind) for kind in KINDS}
    lines.append(f"{len(items)} findings: " + ", ".join(f"{kind} {count}" for kind, count in counts.items())
                 + (f"; {hidden} not resolved are counted and not listed (--all lists them)" if hidden else ""))
    for key, reason in not_run.items():
        lines.append(f"not run: {key}: {reason}")
    return "\n".join(lines) + "\n"


def write_json(items: list[Finding], not_run: dict[str, str], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"findings": [asdict(item) for item in items], "not_run": not_run}, indent=1) + "\n")


def report(items: list[Finding], not_run: dict[str, str], command: str, commit: str, leading: int = 5) -> str:
    corners = sorted({item.corner for item in items})
    lines = ["# Findings", "",
             f"Generated by `{command}` at commit {commit}. Each finding names the cell, arc, output edge and corner, "
             "the figure and its two values with their sources, the cause where one was measured, an action and its "
             "severity, the disagreement as a share of its bound (the held-out bound max(5 %, 2 ps) for a stage, a "
             "point or a context; the 5 % band about the library median for a corner ratio; 5 % of the project's "
             "ratio for a kit corner ratio). Findings that are not resolved (a departure within two standard "
             "errors) are counted with the others and listed only in build/findings.json.", "",
             "## Counts", "", "| kind | " + " | ".join(corners) + " | all |", "|---|" + "---|" * (len(corners) + 1)]
    for kind in KINDS:
        mine = [item for item in items if item.kind == kind]
        lines.append(f"| {kind} | " + " | ".join(str(sum(1 for i in mine if i.corner == c)) for c in corners)
                     + f" | {len(mine)} |")
    lines.append("")
    lines += ["## Inputs", "", "The findings were read from these files, each made by the command named:", ""]
    lines += [f"- {run}" for run in sorted({item.run for item in items})] + [""]
    if not_run:
        lines += ["## Not run", ""] + [f"- {key}: {reason}" for key, reason in not_run.items()] + [""]
    for kind in KINDS:
        mine = [item for item in items if item.kind == kind and item.resolved][:leading]
        if not mine:
            continue
        lines += [f"## Leading findings: {kind}", "", "| severity | cell | arc | edge | corner | figure | value | "
                  "against | cause | action |", "|---|---|---|---|---|---|---|---|---|---|"]
        for item in mine:
            lines.append(f"| {item.severity:.2f} | {item.cell.replace('sky130_fd_sc_hd__', '')} | {item.arc} | "
                         f"{item.edge} | {item.corner} | {item.figure} | {item.source} {item.value:.4g} | "
                         f"{item.against} {item.compared:.4g} | {item.cause or '-'} | {item.action} |")
        lines.append("")
    return "\n".join(lines)
