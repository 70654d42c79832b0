# ----------------------------------------------------------------------
# medians.py  Kit medians of every written corner, from the corners run
# ----------------------------------------------------------------------
# CI runs signoff/iffy_effort_corners.toml with --only reference as a
# measurement. A corner's median that misses the bound is a figure, not a
# failure, but it must stand on signoff/pending with the median of that run.
# A missing report, check, item or figure is a failure, as is a report of
# other libraries than the ones in the build folder, a row that quotes
# another median than the run's, and a median that holds at a corner which
# is still listed as missing or is neither signed nor listed.
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import emit

PENDING = emit.PENDING
ROW_MEDIAN = re.compile(r"kit median is ([0-9]+(?:\.[0-9]+)?) %")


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


def read_report(report: Path, corners: list[str], build: Path = Path("build")) -> dict[str, tuple[float, str]]:
    """Median and item text of every corner from signoff's report.json, which must
    have read the libraries that stand in the build folder now."""
    if not report.is_file():
        raise MedianError(f"{report} is missing; the corners run made no report")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise MedianError(f"{report} is not JSON: {error}")
    if not isinstance(data, dict):
        raise MedianError(f"{report} holds no report")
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
        library = emit.library_path(build, corner)
        recorded = emit.recorded_hash(data, library)
        if recorded is None:
            raise MedianError(f"{report} gives no hash of {library} among its inputs")
        if not library.is_file():
            raise MedianError(f"{library} is missing, so {report} measured a library that is gone")
        if emit.file_hash(library) != recorded:
            raise MedianError(f"{report} measured another {library} than the one there now "
                              f"(sha256 {recorded[:12]} against {emit.file_hash(library)[:12]}); run make medians again")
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


def quoted(row: str | None) -> str | None:
    """The median that a corner's row quotes, as written."""
    if row is None:
        return None
    found = ROW_MEDIAN.search(row)
    return None if found is None else found.group(1)


def judge(corners: list[str], report: Path, configuration: Path = emit.CONFIGURATION,
          pending: Path = PENDING, build: Path = Path("build")) -> list[CornerMedian]:
    """Every corner's median; fails where the list or the signed configuration disagrees with it."""
    if not corners:
        raise MedianError("no corner was given")
    medians = read_report(report, corners, build)
    signed = emit.signed_corners(configuration)
    rows = pending_rows(pending)
    out = []
    for corner in corners:
        median, text = medians[corner]
        key = f"project:corner:{corner}"
        row = rows.get(key)
        entry = CornerMedian(corner, median, text, corner in signed, row)
        figure = quoted(row)
        # A row that quotes a median says that the corner misses.
        if entry.meets and figure is not None:
            raise MedianError(f"corner {corner}: kit median {median:.2f} % holds, but {pending} row {key} still "
                              f"says {figure} %; name build/lib/{corner}/iffy_effort_{corner}.lib in "
                              f"{configuration} to sign the corner, and remove the row")
        if entry.meets and not entry.signed and row is None:
            raise MedianError(f"corner {corner}: kit median {median:.2f} % holds, but {configuration} names "
                              f"no {corner} library and {pending} has no {key} row")
        if not entry.meets:
            if entry.signed:
                raise MedianError(f"corner {corner}: kit median {median:.2f} % misses the "
                                  f"{emit.MEDIAN_BOUND:g} % bound, but {configuration} signs it")
            if row is None:
                raise MedianError(f"corner {corner}: kit median {median:.2f} % misses the bound and "
                                  f"{pending} has no {key} row")
            if figure is None:
                raise MedianError(f"{pending}: row {key} gives no 'kit median is X %'")
            if f"{float(figure):.2f}" != f"{median:.2f}":
                raise MedianError(f"{pending}: row {key} gives a kit median of {figure} %, "
                                  f"but this run measured {median:.2f} %")
        out.append(entry)
    return out


def table(entries: list[CornerMedian]) -> str:
    lines = [f"{'corner':6s} {'median':>8s}  {'bound':>5s}  verdict"]
    for entry in entries:
        verdict = "holds" if entry.meets else "misses"
        state = "signed" if entry.signed else "left out, on signoff/pending"
        lines.append(f"{entry.corner:6s} {entry.median:7.2f} %  {emit.MEDIAN_BOUND:4g} %  {verdict}; {state}")
    return "\n".join(lines) + "\n"
