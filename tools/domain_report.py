#!/usr/bin/env python3
# ----------------------------------------------------------------------
# domain_report.py  Written domain against the kit's limits
# ----------------------------------------------------------------------
"""Write reports/domain.md from a full fit: the written range of every cell
and corner against the kit's max_transition and max_capacitance, the
held-out worst inside the range of the earlier releases and in the
extension, the kit medians of a corners run, and the lumped transients and
ngspice CPU of two bench records."""
from __future__ import annotations

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import fit, kit  # noqa: E402

CORNERS = ("tt", "ss", "ff")


class ReportError(Exception):
    pass


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")


def earlier_range(row: dict, arc: dict) -> bool:
    """Inside the range of the earlier releases: the effort axis and loads up to fanout 8."""
    tolerance = 1 + fit.DOMAIN_TOLERANCE
    return (float(row["t_in"]) <= arc["effort_knots"][-1] * tolerance
            and float(row["h"]) <= fit.FIT_FANOUTS[-1] * tolerance)


def worst_text(rows: list[dict]) -> str:
    if not rows:
        return "-"
    top = fit.worst([{**row, "ratio": float(row["ratio"])} for row in rows])
    return (f"{top['ratio']:.2f} ({top['arc']} {top['edge']} {top['quantity']}, "
            f"{float(top['t_in']) * 1e12:.0f} ps, {float(top['load']) * 1e15:.1f} fF)")


def cell_rows(build: Path, corner: str) -> list[str]:
    data = read_json(build / "fit" / corner / "model.json")
    path = build / "fit" / corner / "heldout.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open() as handle:
        heldout = [row for row in csv.DictReader(handle) if row["context"] == "lumped" and row["role"] == "heldout"]
    lines = []
    for name, cell in data["cells"].items():
        view = kit.read_cells(corner, [name])[name]
        kit_slew = min(kit.pin_limit(corner, name, pin.name, "max_transition") for pin in view.inputs)
        kit_load = {pin.name: kit.pin_limit(corner, name, pin.name, "max_capacitance") for pin in view.outputs}
        arcs = {f"{arc['related']}-{arc['output']}": arc for arc in cell["arcs"]}
        mine = [row for row in heldout if row["cell"] == name]
        unknown = {row["arc"] for row in mine} - set(arcs)
        if unknown:
            raise ReportError(f"{path}: arcs {sorted(unknown)} of {name} are not in the fit")
        inside = [row for row in mine if earlier_range(row, arcs[row["arc"]])]
        outside = [row for row in mine if not earlier_range(row, arcs[row["arc"]])]
        written = [arc.get("written") for arc in cell["arcs"]]
        if any(entry is None for entry in written):
            range_text = "none (left out)"
        else:
            slew_top = min(entry["slew_top"] for entry in written)
            loads = ", ".join(f"{pin} {min(e['load_top'] for a, e in zip(cell['arcs'], written) if a['output'] == pin) * 1e15:.1f}"
                              for pin in kit_load)
            range_text = f"{slew_top * 1e12:.0f} ps, {loads} fF"
        kit_text = f"{kit_slew * 1e12:.0f} ps, " + ", ".join(f"{pin} {value * 1e15:.1f}" for pin, value in kit_load.items()) + " fF"
        lines.append(f"| {name.split('__')[1]} | {corner} | {range_text} | {kit_text} | {worst_text(inside)} | "
                     f"{worst_text(outside)} | {len(inside)} + {len(outside)} |")
    return lines


def lumped_cost(record: dict) -> dict[str, tuple[int, float]]:
    out = {}
    for corner in CORNERS:
        decks = [d for d in record["decks"] if d["corner"] == corner and d["kind"] == "lumped"]
        if not decks:
            raise ReportError(f"bench record of {record.get('commit')} has no lumped deck at {corner}")
        out[corner] = (sum(d["transients"] for d in decks), sum(d["bare_cpu"] for d in decks))
    return out


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True, help="build folder of a full fit of every cell")
    parser.add_argument("--fit-run", required=True, help="words naming the run that made the fit")
    parser.add_argument("--medians", type=Path, required=True, help="report.json of the corners configuration")
    parser.add_argument("--medians-run", required=True, help="words naming the run that measured the medians")
    parser.add_argument("--before", type=Path, required=True, help="bench record before the extension")
    parser.add_argument("--after", type=Path, required=True, help="bench record with the extension")
    parser.add_argument("--forms", type=Path, nargs=2, required=True, metavar=("PROOF", "ALL"),
                        help="tables printed by tools/domain_forms.py on inv_1 and lpflow_isobufsrc_4, and on "
                             "every cell, of the same fit")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "reports" / "domain.md")
    args = parser.parse_args()
    forms = []
    for path in args.forms:
        if not path.is_file():
            print(f"domain_report: {path} is missing; print it with tools/domain_forms.py", file=sys.stderr)
            return 1
        table = path.read_text().strip().splitlines()
        if not table or not table[0].startswith("| corner | form |") or len(table) != 2 + 4 * len(CORNERS):
            print(f"domain_report: {path} is not a table of tools/domain_forms.py at every corner", file=sys.stderr)
            return 1
        forms.append(table)

    try:
        rows = [line for corner in CORNERS for line in cell_rows(args.build, corner)]
        figures = read_json(args.medians).get("figures", {})
        medians = {}
        for corner in CORNERS:
            value = figures.get(f"kit_median_error_{corner}_extracted_pct")
            if value is None:
                raise ReportError(f"{args.medians} gives no kit median at {corner}")
            medians[corner] = float(value)
        before, after = read_json(args.before), read_json(args.after)
        cost_before, cost_after = lumped_cost(before), lumped_cost(after)
    except (ReportError, kit.KitError, fit.FitError, KeyError) as error:
        print(f"domain_report: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Written domain against the kit's limits",
        "",
        "Generated by tools/domain_report.py. Every arc's lumped bench runs its load axis to the kit's "
        "max_capacitance of the output pin and its slew axis to the kit's max_transition of the input pin, "
        "both read from the corner's kit Liberty. Loads past fanout 8 double up to that top, and the slew "
        "knots double from 5 ps to 640 ps and step by sqrt(2) from there to the top. The held-out points "
        "are the geometric midpoints of the loads and knots and fanouts 3, 5, 6 and 7, never fitted.",
        "",
        f"Fit: {args.fit_run}.",
        "",
        "## 1. Written range and held-out worst",
        "",
        "The written range is the slew top of the cell and the load top of each output pin. The earlier "
        "range is the effort axis (knots up to 1.2 times the steady fanout-8 slew) with loads up to fanout "
        "8 of the arc, and the extension is the rest. Held-out worst is a share of max(5 %, 2 ps), "
        "lumped context. The last column counts the held-out points of each part, both edges and both "
        "quantities.",
        "",
        "| cell | corner | written range | kit's limits | held-out worst, earlier range | "
        "held-out worst, extension | points |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## 2. Kit median over the whole range",
        "",
        f"Run: {args.medians_run}. The median error of delays and slews against the kit's tables, from "
        "signoff's reference check on the libraries of every corner.",
        "",
        "| corner | kit median (%) | bound (%) |",
        "|---|---|---|",
        *[f"| {corner} | {medians[corner]:.2f} | 10 |" for corner in CORNERS],
        "",
        "## 3. Forms of the written model",
        "",
        "tools/domain_forms.py refits the measured lumped points of the same fit with each of four forms and "
        "judges every point that the form did not fit: the held-out points, and for a form without the denser "
        "knots the points at the knots that it leaves out. Worst is a share of max(5 %, 2 ps). The form was "
        "proven on inv_1 and lpflow_isobufsrc_4 first (the first table, printed by "
        "`tools/domain_forms.py --build BUILD --cells inv_1,lpflow_isobufsrc_4` on the build of the fit "
        "named above), and the second table gives every cell (`tools/domain_forms.py --build BUILD`).",
        "",
        *forms[0],
        "",
        *forms[1],
        "",
        "## 4. Cost of the extension",
        "",
        f"Lumped decks of the full fit of the eight cells from an empty cache, bench record of "
        f"{before['commit']} against {after['commit']} (reports/bench.md). ngspice CPU is that of the bare runs.",
        "",
        "| corner | transients before | transients after | ngspice CPU before (s) | ngspice CPU after (s) |",
        "|---|---|---|---|---|",
        *[f"| {corner} | {cost_before[corner][0]} | {cost_after[corner][0]} | {cost_before[corner][1]:.0f} | "
          f"{cost_after[corner][1]:.0f} |" for corner in CORNERS],
        "",
    ]
    args.out.write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
