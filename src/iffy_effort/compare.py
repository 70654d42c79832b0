# ----------------------------------------------------------------------
# compare.py  Corner sensitivity of tau·g and tau·p against the library median
# ----------------------------------------------------------------------
# For every arc and output edge of the combinational cells, the ss/tt and
# ff/tt ratios of tau·g and tau·p: from the textbook fit (its slope and
# intercept, each corner with its own tau) and from the written model's
# tangent at fanout 4 and each corner's t_ref, in the lumped and the chain
# context. The library median of each ratio, per output edge, corner pair,
# quantity, source and context, is the shared part; a ratio outside
# median x 0.95 to median x 1.05 is cell-specific. A flag whose departure
# from the median lies within two standard errors is not resolved.
from __future__ import annotations

import csv
import io
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import kit, measure
from .kit import REFERENCE_CELL
from .predict import EDGES

# Per-cell-type delay impact of variations (Statistical Analysis and Design,
# "Delay impact of variations")
BAND_SHARE = 0.05
RESOLVED_SIGMAS = 2.0
BASE = "tt"
QUANTITIES = ("tau_g", "tau_p")
SOURCES = ("textbook", "tangent")
CONTEXTS = ("lumped", "chain")
SHARED, FLAGGED, UNRESOLVED = "shared", "cell-specific", "not resolved"
NAMES = {"tau_g": "tau·g", "tau_p": "tau·p"}
# the fields of model.json that hold each figure and its standard error
FIELDS = {("textbook", "tau_g"): ("effort", "slope", "slope_error"),
          ("textbook", "tau_p"): ("effort", "intercept", "intercept_error"),
          ("tangent", "tau_g"): ("local", "tau_g", "tau_g_error"),
          ("tangent", "tau_p"): ("local", "tau_p", "tau_p_error")}


class CompareError(Exception):
    pass


@dataclass
class Ratio:
    cell: str
    arc: str
    edge: str
    pair: str           # "ss/tt"
    quantity: str       # tau_g or tau_p
    source: str         # textbook or tangent
    context: str        # lumped or chain
    value: float
    error: float
    top: float          # the figure at the corner, and at tt
    bottom: float
    median: float = math.nan
    low: float = math.nan
    high: float = math.nan
    verdict: str = ""
    note: str = ""

    @property
    def group(self) -> tuple[str, str, str, str, str]:
        return self.edge, self.pair, self.quantity, self.source, self.context


COLUMNS = [f.name for f in fields(Ratio)]


# ----------------------------------------------------------------------
# The rule
# ----------------------------------------------------------------------

def band(median: float, share: float = BAND_SHARE) -> tuple[float, float]:
    """Lower and upper edge of the band around a library median."""
    # a negative median (a tau·p that changes sign) turns the two products round
    one, other = median * (1 - share), median * (1 + share)
    return min(one, other), max(one, other)


def library_median(values: list[float]) -> float:
    if not values:
        raise CompareError("a median of no ratios")
    if not all(math.isfinite(v) for v in values):
        raise CompareError(f"a median of ratios that are not all finite: {values}")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def verdict(value: float, error: float, median: float) -> str:
    low, high = band(median)
    if low <= value <= high:
        return SHARED
    if abs(value - median) <= RESOLVED_SIGMAS * error:
        return UNRESOLVED
    return FLAGGED


def judge(ratios: list[Ratio]) -> list[Ratio]:
    """The median of every group, and each ratio's band and verdict."""
    groups: dict[tuple, list[Ratio]] = {}
    for ratio in ratios:
        groups.setdefault(ratio.group, []).append(ratio)
    for members in groups.values():
        median = library_median([r.value for r in members])
        low, high = band(median)
        for r in members:
            r.median, r.low, r.high = median, low, high
            r.verdict = verdict(r.value, r.error, median)
    return ratios


# ----------------------------------------------------------------------
# Figures of the fits
# ----------------------------------------------------------------------

def figure(fits: dict[str, dict], corner: str, cell: str, arc: str, edge: str, quantity: str, source: str,
           context: str) -> tuple[float, float | None, str | None]:
    """One figure and its standard error from model.json of a corner, or no error and the
    reason that the fit gives for it."""
    where = f"{cell} {arc} {edge} at {corner}"
    data = fits.get(corner)
    if data is None:
        raise CompareError(f"{where}: there is no fit at {corner} (build/fit/{corner}/model.json)")
    entry = data.get("cells", {}).get(cell)
    if entry is None:
        raise CompareError(f"{where}: {cell} has no fit at {corner}")
    found = [a for a in entry.get("arcs", []) if f"{a.get('related')}-{a.get('output')}" == arc]
    if not found:
        raise CompareError(f"{where}: arc {arc} has no fit at {corner}")
    arc_entry = found[0]
    if context == "chain":
        if "chain" not in arc_entry:
            raise CompareError(f"{where}: the arc has no chain fit at {corner}")
        arc_entry = arc_entry["chain"]
    group, name, error_name = FIELDS[(source, quantity)]
    try:
        block = arc_entry["edges"][edge]["delay"][group]
    except KeyError as missing:
        raise CompareError(f"{where}: {context} {source} fit has no {missing} in model.json")
    value, error = block.get(name), block.get(error_name)
    if error is None:
        if block.get("error_reason"):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"{where}: {context} {source} {NAMES[quantity]} is {value!r}, not a finite number")
            return float(value), None, block["error_reason"]
        raise CompareError(f"{where}: {context} {source} {NAMES[quantity]} has no standard error in model.json")
    for label, number in ((NAMES[quantity], value), ("its standard error", error)):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise CompareError(f"{where}: {context} {source} {label} is {number!r}, not a finite number")
    if error <= 0:
        raise CompareError(f"{where}: {context} {source} {NAMES[quantity]} has a standard error of {error}, "
                           "so the fit gave none")
    return float(value), float(error), None


def ratio_of(top: tuple[float, float], bottom: tuple[float, float], where: str) -> tuple[float, float]:
    """A ratio of two independent figures and its standard error."""
    (a, error_a), (b, error_b) = top, bottom
    if b == 0:
        raise CompareError(f"{where}: the figure at {BASE} is zero, so it has no ratio")
    value = a / b
    error = abs(value) * math.hypot(error_a / a if a else math.inf, error_b / b)
    if not math.isfinite(value) or not math.isfinite(error):
        raise CompareError(f"{where}: the ratio {a!r} / {b!r} is not finite")
    return value, error


def combinational(fits: dict[str, dict], kit_name: str | None) -> list[str]:
    """Cells of the base corner's fit that hold no latch, in the fit's order."""
    names = list(fits[BASE].get("cells", {}))
    views = kit.read_cells(BASE, names, kit_name)
    return [name for name in names if views[name].latch is None]


def ratios(fits: dict[str, dict], corners: list[str], kit_name: str | None = None
           ) -> tuple[list[Ratio], dict[tuple[str, str], str]]:
    """Every ratio, judged, and the sources and contexts left out because their fits give no
    standard error, with the fits' reason."""
    if BASE not in corners or BASE not in fits:
        raise CompareError(f"the ratios are taken against {BASE}, which has no fit here")
    others = [c for c in corners if c != BASE]
    if not others:
        raise CompareError(f"no corner to compare with {BASE}")
    out = []
    left_out: dict[tuple[str, str], str] = {}
    for cell in combinational(fits, kit_name):
        for arc in fits[BASE]["cells"][cell]["arcs"]:
            name = f"{arc['related']}-{arc['output']}"
            contexts = [c for c in CONTEXTS if c == "lumped" or "chain" in arc]
            for corner in others:
                for edge in EDGES:
                    for context in contexts:
                        for source in SOURCES:
                            for quantity in QUANTITIES:
                                where = f"{cell} {name} {edge} {corner}/{BASE} {context} {source} {NAMES[quantity]}"
                                top = figure(fits, corner, cell, name, edge, quantity, source, context)
                                bottom = figure(fits, BASE, cell, name, edge, quantity, source, context)
                                reason = top[2] or bottom[2]
                                if reason:
                                    left_out.setdefault((source, context), reason)
                                    continue
                                value, error = ratio_of(top[:2], bottom[:2], where)
                                ratio = Ratio(cell, name, edge, f"{corner}/{BASE}", quantity, source, context,
                                              value, error, top[0], bottom[0])
                                if defines_tau(ratio):
                                    ratio.note = reference_note(fits, corner)
                                out.append(ratio)
    if not out:
        raise CompareError("no ratio could be taken")
    return judge(out), left_out


def defines_tau(ratio: Ratio) -> bool:
    """tau is the mean of inv_1's rise and fall textbook tau·g in the lumped context,
    so these two rows, and no other, are the parts of it."""
    return (ratio.cell == REFERENCE_CELL and ratio.quantity == "tau_g" and ratio.source == "textbook"
            and ratio.context == "lumped")


def reference_note(fits: dict[str, dict], corner: str) -> str:
    taus = [fits[c].get("tau") for c in (corner, BASE)]
    if not all(isinstance(t, (int, float)) and t > 0 for t in taus):
        raise CompareError(f"the fit at {corner} or {BASE} has no tau")
    # Each edge's own ratio differs from tau's wherever rise and fall move apart.
    return (f"tau is the mean of this arc's rise and fall textbook tau·g in the lumped context; "
            f"tau's own ratio is {taus[0] / taus[1]:.3f}")


# ----------------------------------------------------------------------
# Files and tables
# ----------------------------------------------------------------------

def load_fits(build: Path, corners: list[str]) -> dict[str, dict]:
    fits = {}
    for corner in corners:
        path = build / "fit" / corner / "model.json"
        if not path.is_file():
            raise CompareError(f"there is no fit at {corner}: {path} is missing; run iffy-effort fit "
                               f"--corners {','.join(corners)}")
        try:
            fits[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CompareError(f"{path} is not JSON: {error}")
    return fits


def write_csv(rows: list[Ratio], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in asdict(row).items()})


def read_csv(path: Path) -> list[Ratio]:
    if not path.is_file():
        raise CompareError(f"{path} is missing; run iffy-effort compare first")
    numeric = {f.name: float for f in fields(Ratio) if f.type in ("float", float)}
    try:
        raw = measure.read_rows(path, COLUMNS, numeric)
    except measure.MeasureError as error:
        raise CompareError(str(error))
    rows = []
    for number, row in enumerate(raw, 2):
        if row["verdict"] not in (SHARED, FLAGGED, UNRESOLVED):
            raise CompareError(f"{path} line {number}: verdict {row['verdict']!r}")
        rows.append(Ratio(**row))
    if not rows:
        raise CompareError(f"{path} holds no ratio")
    return rows


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def table(rows: list[Ratio], left_out: dict[tuple[str, str], str] | None = None) -> str:
    out = io.StringIO()
    out.write(f"{'cell':24} {'arc':9} {'edge':4} {'pair':5} {'figure':6} {'source':8} {'context':7} "
              f"{'ratio':>7} {'error':>6} {'median':>7} {'band':>15}  verdict\n")
    for r in rows:
        out.write(f"{short(r.cell):24} {r.arc:9} {r.edge:4} {r.pair:5} {NAMES[r.quantity]:6} {r.source:8} "
                  f"{r.context:7} {r.value:7.3f} {r.error:6.3f} {r.median:7.3f} {r.low:7.3f}-{r.high:<7.3f}  "
                  f"{r.verdict}{'  (' + r.note + ')' if r.note else ''}\n")
    counts = {v: sum(r.verdict == v for r in rows) for v in (SHARED, FLAGGED, UNRESOLVED)}
    out.write(f"{len(rows)} ratios: {counts[SHARED]} shared, {counts[FLAGGED]} cell-specific, "
              f"{counts[UNRESOLVED]} not resolved\n")
    for (source, context), reason in (left_out or {}).items():
        out.write(f"left out: the {source} ratios of the {context} context, because {reason}\n")
    return out.getvalue()


def plot(rows: list[Ratio], path: Path) -> None:
    """Each ratio against its library median, per corner pair and figure, with the band."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pairs = sorted({r.pair for r in rows}, key=lambda p: (p != "ss/tt", p))
    labels = sorted({(short(r.cell), r.arc, r.edge) for r in rows})
    position = {label: index for index, label in enumerate(labels)}
    low, high = band(1.0)
    figure_, axes = pyplot.subplots(len(pairs), len(QUANTITIES), figsize=(14, 4.5 * len(pairs)), squeeze=False)
    markers = {("textbook", "lumped"): "o", ("tangent", "lumped"): "s", ("textbook", "chain"): "^",
               ("tangent", "chain"): "D"}
    for i, pair in enumerate(pairs):
        for j, quantity in enumerate(QUANTITIES):
            axis = axes[i][j]
            axis.axhspan(low, high, color="0.85", label=f"band ({low:.2f} to {high:.2f} of the median)")
            for (source, context), marker in markers.items():
                mine = [r for r in rows if r.pair == pair and r.quantity == quantity and r.source == source
                        and r.context == context]
                if not mine:
                    continue
                xs = [position[(short(r.cell), r.arc, r.edge)] for r in mine]
                ys = [r.value / r.median for r in mine]
                es = [r.error / abs(r.median) for r in mine]
                axis.errorbar(xs, ys, yerr=es, fmt=marker, ms=4, capsize=2, label=f"{source}, {context}")
            axis.set_title(f"{pair}: {NAMES[quantity]} against its library median per edge")
            axis.set_xticks(range(len(labels)))
            axis.set_xticklabels([f"{c} {a} {e}" for c, a, e in labels], rotation=75, fontsize=7)
            axis.set_ylabel("ratio / library median")
            axis.legend(fontsize=7)
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=110)
    pyplot.close(figure_)


# ----------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------

def action(row: Ratio) -> str:
    corner = row.pair.split("/")[0]
    if row.verdict == UNRESOLVED:
        return (f"not resolved: the departure from the median lies within {RESOLVED_SIGMAS:g} standard errors; "
                f"characterise more points of this arc at {corner} and {BASE} before it is judged")
    if row.quantity == "tau_g":
        return f"give this cell its own tau at {corner} before effort-based sizing is trusted"
    return f"give this cell its own parasitic delay at {corner} before effort-based sizing is trusted"


def finding(r: Ratio) -> dict:
    """The finding of one ratio outside its band."""
    if r.verdict == SHARED:
        raise CompareError(f"{short(r.cell)} {r.arc} {r.edge} {r.pair} {NAMES[r.quantity]} lies inside its band, "
                           "so it makes no finding")
    corner = r.pair.split("/")[0]
    measurement = "ngspice lumped runs" if r.context == "lumped" else "ngspice chain runs"
    fit_name = "textbook fit" if r.source == "textbook" else "written model's tangent at fanout 4 and t_ref"
    text = (f"{short(r.cell)} {r.arc} {r.edge} at {corner}: {NAMES[r.quantity]} is {r.value:.3f} "
            f"(± {r.error:.3f}) of {BASE} where the library median of {r.edge} is {r.median:.3f} "
            f"({measurement}, {r.context} {fit_name}). Action: {action(r)}.")
    return {"cell": r.cell, "arc": r.arc, "edge": r.edge, "corner_pair": r.pair,
            "figure": NAMES[r.quantity], "value": r.value, "error": r.error, "median": r.median,
            "band": [r.low, r.high], "verdict": r.verdict, "source": f"{r.context} {fit_name}",
            "measurement": measurement, "action": action(r), "text": text}


def findings(rows: list[Ratio]) -> list[dict]:
    return [finding(r) for r in rows if r.verdict != SHARED]
