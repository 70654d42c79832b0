#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_forms.py  Held-out error of candidate model forms
# ----------------------------------------------------------------------
"""Refit the measured lumped points of a corner with several forms in h and
print the worst held-out error of each, as a share of the bound."""
from __future__ import annotations

import argparse
from pathlib import Path

from iffy_effort import fit, measure

FORMS = {
    "A + B h + E sqrt(h)": (0.0, 1.0, 0.5),
    "A + E sqrt(h) + B h + F h^1.5 (written)": fit.POWERS,
}


def worst_by_form(rows: list[dict], powers: tuple[float, ...], low_loads: bool) -> dict:
    out = {}
    keys = sorted({(r["cell"], r["arc"], r["edge"]) for r in rows})
    for cell, arc, edge in keys:
        mine = [r for r in rows if (r["cell"], r["arc"], r["edge"]) == (cell, arc, edge)
                and (low_loads or r["h"] >= 1 - fit.DOMAIN_TOLERANCE)]
        knots = sorted({r["t_in"] for r in mine if r["role"] == "fit"})
        for quantity in ("delay", "slew"):
            points = [(r["t_in"], r["h"], r[quantity]) for r in mine if r["role"] == "fit"]
            model = fit.fit_model(points, knots, powers)
            held = [{"ratio": fit.ratio(model(r["t_in"], r["h"]), r[quantity]), "h": r["h"], "t": r["t_in"]}
                    for r in mine if r["role"] == "heldout"]
            out[(cell, arc, edge, quantity)] = fit.worst(held)
    return out


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    rows = []
    for path in sorted((args.build / "measure" / args.corner).glob("*.csv")):
        rows += measure.read_rows(path)
    if not rows:
        raise SystemExit(f"no measurements under {args.build / 'measure' / args.corner}")

    print(f"| form | loads | worst held-out | at |")
    print(f"|---|---|---|---|")
    for name, powers in FORMS.items():
        for low_loads in (False, True):
            table = worst_by_form(rows, powers, low_loads)
            key, top = max(table.items(), key=lambda item: item[1]["ratio"])
            cell, arc, edge, quantity = key
            print(f"| {name} | {'0.5 fF to fanout 8' if low_loads else 'fanouts 1 to 8'} | {top['ratio']:.2f} | "
                  f"{cell.split('__')[1]} {arc} {edge} {quantity}, fanout {top['h']:.2f}, {top['t'] * 1e12:.0f} ps |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
