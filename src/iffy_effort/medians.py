# ----------------------------------------------------------------------
# medians.py  Kit medians of every written corner, from the corners run
# ----------------------------------------------------------------------
# CI runs signoff/iffy_effort_corners.toml with --only reference as a
# measurement. A corner's median that misses the bound is a figure, not a
# failure, but it must stand on signoff/pending with the median of that run.
# A missing report, check, item or figure is a failure, as is a median that
# holds at a corner which is neither signed nor listed.
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import emit

PENDING = emit.PENDING
ROW_MEDIAN = re.compile(r"kit median is ([0-9]+(?:\.[0-9]+)?) %")
ROUNDING = 0.005        # a row gives the median to two decimals


class MedianError(Exception):
    pass


@dataclass
class CornerMedian:
    corner: str
    median: float
    entries: str            # signoff's words for the item
    signed: bool
    row: str | None         # the corner's row on signoff/pending

    @property
    def meets(self) -> bool:
        return self.median <= emit.MEDIAN_BOUND


def read_report(report: Path, corners: list[str]) -> dict[str, tuple[float, str]]:
    """Median and item text of every corner from signoff's report.json."""
    if not report.is_file():
        raise MedianError(f"{report} is missing; the corners run made no report")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise MedianError(f"{report} is not JSON: {error}")
    checks = data.get("checks")
    if not isinstance(checks, dict) or "reference" not in checks:
        raise MedianError(f"{report} has no reference check")
    check = checks["reference"]
    if check.get("status") not in ("pass", "fail"):
        raise MedianError(f"{report}: the reference check ended {check.get('status')!r}, not pass or fail")
    items = {item.get("name"): item for item in check.get("items", [])}
    figures = data.get("figures", {})
    out = {}
    for corner in corners:
        item = items.get(f"{corner}/extracted")
        if item is None:
            raise MedianError(f"{report}: the reference check has no item {corner}/extracted")
        if item.get("status") not in ("pass", "fail"):
            raise MedianError(f"{report}: item {corner}/extracted ended {item.get('status')!r}")
        name = f"kit_median_error_{corner}_extracted_pct"
        if name not in figures:
            raise MedianError(f"{report} has no figure {name}")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise MedianError(f"{report}: figure {name} is {figures[name]!r}, not a number")
        if not math.isfinite(value) or value < 0:
            raise MedianError(f"{report}: figure {name} is {value}")
        if (item["status"] == "pass") != (value <= emit.MEDIAN_BOUND):
            raise MedianError(f"{report}: item {corner}/extracted says {item['status']} "
                              f"but its figure is {value:.3f} % against {emit.MEDIAN_BOUND:g} %")
        out[corner] = (value, item.get("text", ""))
    return out


def pending_rows(pending: Path) -> dict[str, str]:
    if not pending.is_file():
        raise MedianError(f"{pending} is missing")
    rows = {}
    for line in pending.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def judge(corners: list[str], report: Path, configuration: Path = emit.CONFIGURATION,
          pending: Path = PENDING) -> list[CornerMedian]:
    """Every corner's median; fails where the list or the signed configuration disagrees with it."""
    if not corners:
        raise MedianError("no corner was given")
    medians = read_report(report, corners)
    signed = emit.signed_corners(configuration)
    rows = pending_rows(pending)
    out = []
    for corner in corners:
        median, text = medians[corner]
        row = rows.get(f"project:corner:{corner}")
        entry = CornerMedian(corner, median, text, corner in signed, row)
        if entry.meets and not entry.signed and row is None:
            raise MedianError(f"corner {corner}: kit median {median:.2f} % holds, but {configuration} names "
                              f"no {corner} library and {pending} has no project:corner:{corner} row")
        if not entry.meets:
            if entry.signed:
                raise MedianError(f"corner {corner}: kit median {median:.2f} % misses the "
                                  f"{emit.MEDIAN_BOUND:g} % bound, but {configuration} signs it")
            if row is None:
                raise MedianError(f"corner {corner}: kit median {median:.2f} % misses the bound and "
                                  f"{pending} has no project:corner:{corner} row")
            found = ROW_MEDIAN.search(row)
            if found is None:
                raise MedianError(f"{pending}: row project:corner:{corner} gives no 'kit median is X %'")
            if abs(float(found.group(1)) - median) > ROUNDING:
                raise MedianError(f"{pending}: row project:corner:{corner} gives a kit median of "
                                  f"{found.group(1)} %, but this run measured {median:.2f} %")
        out.append(entry)
    return out


def table(entries: list[CornerMedian]) -> str:
    lines = [f"{'corner':6s} {'median':>8s}  {'bound':>5s}  verdict"]
    for entry in entries:
        verdict = "holds" if entry.meets else "misses"
        state = "signed" if entry.signed else "left out, on signoff/pending"
        lines.append(f"{entry.corner:6s} {entry.median:7.2f} %  {emit.MEDIAN_BOUND:4g} %  {verdict}; {state}")
    return "\n".join(lines) + "\n"
