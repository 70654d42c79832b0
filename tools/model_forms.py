#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_forms.py  Held-out error of candidate model forms
# ----------------------------------------------------------------------
"""Refit the measured lumped points of a corner with several forms in h and
print the worst error of each, as a share of the bound."""
from __future__ import annotations

import argparse
from pathlib import Path

from iffy_effort import fit, measure

FORMS = {
    "A + B h + E sqrt(h)": (0.0, 1.0, 0.5),
    "A + E sqrt(h) + B h + F h^1.5 (written)": fit.POWERS,
}


def worst_by_form(rows: list[dict], powers: tuple[float, ...], fitted_on: str, judged_on: str) -> dict:
    """fitted_on and judged_on: 'all' loads or 'high' (fanout 1 and up) or 'low' (below 1)."""
    def keep(row: dict, which: str) -> bool:
        high = row["h"] >= 1 - fit.DOMAIN_TOLERANCE
        return which == "all" or (which == "high") == high

    out = {}
    rows = [r for r in rows if r["context"] == "lumped"]
    keys = sorted({(r["cell"], r["arc"], r["edge"]) for r in rows})
    for cell, arc, edge in keys:
        mine = [r for r in rows if (r["cell"], r["arc"], r["edge"]) == (cell, arc, edge)]
        knots = sorted({r["t_in"] for r in mine if r["role"] == "fit"})
        for quantity in ("delay", "slew"):
            points = [(r["t_in"], r["h"], r[quantity]) for r in mine if r["role"] == "fit" and keep(r, fitted_on)]
            model = fit.fit_model(points, knots, powers)
            model.h_range = (0.0, float("inf"))
            judged = [r for r in mine if keep(r, judged_on) and (r["role"] == "heldout" or judged_on != fitted_on)]
            held = [{"ratio": fit.ratio(model(r["t_in"], r["h"]), r[quantity]), "h": r["h"], "t": r["t_in"]}
                    for r in judged]
            out[(cell, arc, edge, quantity)] = fit.worst(held)
    return out


CASES = (
    ("high", "high", "fanouts 1 to 8", "held-out points"),
    ("high", "low", "fanouts 1 to 8", "every point below fanout 1, extrapolated"),
    ("all", "all", "0.5 fF to fanout 8", "held-out points"),
)


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    rows = []
    for path in sorted((args.build / "measure" / args.corner).glob("*.csv")):
        if path.name.endswith(".dcalc.csv"):
            continue
        rows += measure.read_rows(path)
    if not rows:
        raise SystemExit(f"no measurements under {args.build / 'measure' / args.corner}")

    print("| form | fitted on | judged on | worst | at |")
    print("|---|---|---|---|---|")
    for name, powers in FORMS.items():
        for fitted_on, judged_on, fitted_text, judged_text in CASES:
            table = worst_by_form(rows, powers, fitted_on, judged_on)
            key, top = max(table.items(), key=lambda item: item[1]["ratio"])
            cell, arc, edge, quantity = key
            print(f"| {name} | {fitted_text} | {judged_text} | {top['ratio']:.2f} | "
                  f"{cell.split('__')[1]} {arc} {edge} {quantity}, fanout {top['h']:.2f}, {top['t'] * 1e12:.0f} ps |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
