# ----------------------------------------------------------------------
# plots.py  Error figures binned, tabled and drawn
# ----------------------------------------------------------------------
from __future__ import annotations

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy


class PlotError(Exception):
    pass


@dataclass
class Error:
    corner: str
    cell: str
    arc: str
    panel: str          # context and quantity, source, or table kind
    value: float        # signed: share of the bound, or %
    where: str


# ----------------------------------------------------------------------
# Binning
# ----------------------------------------------------------------------

def histogram(values: list[float], edges: list[float], where: str) -> list[int]:
    """Counts in len(edges) + 1 bins, the outer two open. A bin is closed on the
    side nearer zero, so a value on a bound counts inside it."""
    if not values:
        raise PlotError(f"{where}: no figures to draw")
    bad = [v for v in values if not isinstance(v, (int, float)) or not math.isfinite(v)]
    if bad:
        raise PlotError(f"{where}: figure {bad[0]!r} is not a finite number")
    if list(edges) != sorted(set(edges)):
        raise PlotError(f"{where}: bin edges are not strictly rising")
    counts = [0] * (len(edges) + 1)
    for value in values:
        side = "left" if value > 0 else "right"
        counts[int(numpy.searchsorted(edges, value, side=side))] += 1
    return counts


def bins(edges: list[float]) -> list[tuple[float, float]]:
    limits = [-math.inf, *edges, math.inf]
    return list(zip(limits[:-1], limits[1:]))


def histogram_rows(errors: list[Error], edges: list[float], where: str) -> list[dict]:
    rows = []
    for corner, panel in sorted({(e.corner, e.panel) for e in errors}):
        mine = [e.value for e in errors if e.corner == corner and e.panel == panel]
        counts = histogram(mine, edges, f"{where} {corner} {panel}")
        rows += [{"corner": corner, "panel": panel, "low": low, "high": high, "count": count}
                 for (low, high), count in zip(bins(edges), counts)]
    return rows


def write_histogram_csv(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "panel", "low", "high", "count"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "low": f"{row['low']:g}", "high": f"{row['high']:g}"})


# ----------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------

def plot(errors: list[Error], corners: list[str], edges: list[float], panels: list[str], bound: float, unit: str,
         title: str, path: Path, median: bool = False) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(len(corners), len(panels), figsize=(3.6 * len(panels), 2.8 * len(corners)),
                                    squeeze=False)
    width = edges[1] - edges[0]
    centres = [edges[0] - width / 2] + [(a + b) / 2 for a, b in zip(edges[:-1], edges[1:])] + [edges[-1] + width / 2]
    for i, corner in enumerate(corners):
        for j, panel in enumerate(panels):
            axis = axes[i][j]
            mine = [e.value for e in errors if e.corner == corner and e.panel == panel]
            axis.set_title(f"{corner}: {panel}", fontsize=9)
            if not mine:
                axis.text(0.5, 0.5, "no figures at this corner", ha="center", va="center", transform=axis.transAxes,
                          fontsize=8)
                continue
            counts = histogram(mine, edges, f"{title} {corner} {panel}")
            axis.bar(centres, counts, width=width * 0.9, color="0.45")
            for side in (-bound, bound):
                axis.axvline(side, color="red", linewidth=1)
            if median:
                axis.axvline(statistics.median(mine), color="blue", linewidth=1, linestyle="--",
                             label=f"median {statistics.median(mine):+.2f}")
                axis.legend(fontsize=7)
            axis.set_xlabel(unit, fontsize=8)
            axis.tick_params(labelsize=7)
    figure_.suptitle(title, fontsize=10)
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=100)
    pyplot.close(figure_)
