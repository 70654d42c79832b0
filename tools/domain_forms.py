#!/usr/bin/env python3
# ----------------------------------------------------------------------
# domain_forms.py  Written-model forms over the kit's whole domain
# ----------------------------------------------------------------------
"""Refit the measured lumped points of a fit over the written domain with
and without the segment beyond fanout 8 and the denser knots above 640 ps,
and print the worst error of each form on the points that it never saw."""
from __future__ import annotations

import argparse
import math
from pathlib import Path

from iffy_effort import fit, kit, measure

FORMS = (
    ("one segment, knots of ratio 2", False, False),
    ("one segment, knots of ratio sqrt(2) above 640 ps", False, True),
    ("segment beyond fanout 8, knots of ratio 2", True, False),
    ("segment beyond fanout 8, knots of ratio sqrt(2) above 640 ps (written)", True, True),
)


def dense_only(knot: float, top: float) -> bool:
    """A knot that the sqrt(2) spacing adds to the ratio-2 series."""
    if knot >= top * (1 - fit.DOMAIN_TOLERANCE):
        return False
    steps = math.log2(knot / fit.FIRST_KNOT)
    return abs(steps - round(steps)) > 1e-6


def worst_of_form(rows: list[dict], split: bool, dense: bool) -> list[dict]:
    out = []
    keys = sorted({(r["cell"], r["arc"], r["edge"]) for r in rows})
    for cell, arc, edge in keys:
        mine = [r for r in rows if (r["cell"], r["arc"], r["edge"]) == (cell, arc, edge)]
        measured_knots = sorted({r["t_in"] for r in mine if r["role"] == "fit"})
        top = measured_knots[-1]
        knots = [k for k in measured_knots if dense or not dense_only(k, top)]
        for quantity in ("delay", "slew"):
            fitted = [r for r in mine if r["role"] == "fit" and r["t_in"] in knots]
            model = fit.fit_model([(r["t_in"], r["h"], r[quantity]) for r in fitted], knots,
                                  split=fit.SPLIT_FANOUT if split else None, hinges=fit.HINGES)
            judged = [r for r in mine if r not in fitted]
            if not judged:
                raise SystemExit(f"{cell} {arc} {edge}: no point outside the fit to judge")
            for r in judged:
                out.append({"cell": cell, "arc": arc, "edge": edge, "quantity": quantity, "h": r["h"],
                            "t_in": r["t_in"], "load": r["load"],
                            "ratio": fit.ratio(model(r["t_in"], r["h"]), r[quantity]),
                            "measured": r[quantity], "model": model(r["t_in"], r["h"])})
    return out


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cells", default=None, help="comma-separated cells (default: every cell measured)")
    args = parser.parse_args()
    cells = None if args.cells is None else {kit.full_name(cell) for cell in args.cells.split(",")}
    print("| corner | form | judged points | worst | at |")
    print("|---|---|---|---|---|")
    for corner in args.corners.split(","):
        rows = []
        for path in sorted((args.build / "measure" / corner).glob("*.csv")):
            if not path.name.endswith(".dcalc.csv") and (cells is None or path.stem in cells):
                rows += [r for r in measure.read_rows(path) if r["context"] == "lumped"]
        if not rows or (cells is not None and {r["cell"] for r in rows} != cells):
            raise SystemExit(f"not every cell asked for is measured under {args.build / 'measure' / corner}")
        for name, split, dense in FORMS:
            judged = worst_of_form(rows, split, dense)
            top = fit.worst(judged)
            print(f"| {corner} | {name} | {len(judged)} | {top['ratio']:.2f} | "
                  f"{top['cell'].split('__')[1]} {top['arc']} {top['edge']} {top['quantity']}, "
                  f"{top['t_in'] * 1e12:.0f} ps, {top['load'] * 1e15:.1f} fF: "
                  f"{top['measured'] * 1e12:.2f} ps measured, {top['model'] * 1e12:.2f} ps modelled |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
