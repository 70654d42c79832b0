# ----------------------------------------------------------------------
# test_constraint_grid_tool.py  Misses between the latch's grid points, constraint_grid.py
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import constraint_grid  # noqa: E402
from conftest import approx  # noqa: E402

PS = 1e-12
COARSE = [5 * PS, 40 * PS, 320 * PS]
FINE = constraint_grid.fine_slews(tuple(COARSE))


def plane(sleep: float, data: float) -> float:
    # linear in both slews, so bilinear interpolation is exact; every corner differs
    return 100 * PS + 0.5 * sleep - 0.2 * data


def figures(change: dict | None = None) -> list[dict]:
    out = []
    for sleep in FINE:
        for data in FINE:
            value = plane(sleep, data)
            key = (round(sleep / PS, 6), round(data / PS, 6))
            if change and key in change:
                value = change[key]
            out.append({"bench": "setup", "edge": "fall", "sleep_slew": sleep, "data_slew": data, "value": value})
    return out


def test_fine_slews_are_the_geometric_midpoints():
    assert [s / PS for s in FINE] == approx([5, math.sqrt(200), 40, math.sqrt(12800), 320], rel=1e-12)


def test_a_plane_has_no_miss():
    rows = constraint_grid.misses(figures(), "setup", "fall", COARSE, FINE)
    assert len(rows) == 25 - 9
    assert max(row["share"] for row in rows) == approx(0.0, rel=0, abs=1e-9)


def test_miss_just_past_and_just_inside_the_bound():
    # at SLEEP_B 40 ps and D 113 ps the plane gives about 97.4 ps, so the bound is 5 % of the figure
    key = (40.0, round(math.sqrt(12800), 6))
    table = plane(40 * PS, math.sqrt(12800) * PS)
    for factor, past in ((1.0 / 0.9499, True), (1.0 / 0.9501, False)):
        rows = constraint_grid.misses(figures({key: table * factor}), "setup", "fall", COARSE, FINE)
        top = constraint_grid.worst(rows)
        assert (top["share"] > 1) is past
        assert top["data_slew"] == approx(math.sqrt(12800) * PS, rel=1e-9)


def test_worst_in_both_orders():
    rows = [{"share": 0.2}, {"share": 0.7}]
    assert constraint_grid.worst(rows)["share"] == 0.7
    assert constraint_grid.worst(rows[::-1])["share"] == 0.7
    with pytest.raises(constraint_grid.GridError, match="no figure"):
        constraint_grid.worst([])


def test_missing_or_nan_figure_fails():
    held = [f for f in figures() if not (math.isclose(f["sleep_slew"], 40 * PS) and math.isclose(f["data_slew"], 5 * PS))]
    with pytest.raises(constraint_grid.GridError, match="0 setup figures of D fall at SLEEP_B 40 ps and D 5 ps"):
        constraint_grid.misses(held, "setup", "fall", COARSE, FINE)
    with pytest.raises(constraint_grid.GridError, match="is nan"):
        constraint_grid.misses(figures({(40.0, 40.0): math.nan}), "setup", "fall", COARSE, FINE)


def test_pulse_miss_by_hand():
    widths = {5 * PS: 100 * PS, math.sqrt(200) * PS: 120 * PS, 40 * PS: 130 * PS, math.sqrt(12800) * PS: 200 * PS,
              320 * PS: 400 * PS}
    rows = constraint_grid.pulse_misses(widths, COARSE, FINE)
    first = rows[0]
    # linear between 100 and 130 ps at 14.14 ps: 100 + 30 * 9.14 / 35
    between = 100 + 30 * (math.sqrt(200) - 5) / 35
    assert first["table"] == approx(between * PS, rel=1e-9)
    assert first["share"] == approx(abs(between - 120) / 6.0, rel=1e-9)
