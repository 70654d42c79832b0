# ----------------------------------------------------------------------
# test_domain.py  Written domain: knots, segment beyond fanout 8, range
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from iffy_effort import emit, fit, flow, liberty
from iffy_effort.benches import ArcSpec
from conftest import approx

PS = 1e-12
FF = 1e-15
CIN = 2.42 * FF
TOP_LOAD = 181.284 * FF
EFFORT_KNOTS = fit.slew_knots(240 * PS)
ARC = ArcSpec("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", [{}])


def domain():
    return flow.arc_domain(ARC, EFFORT_KNOTS, 1.5e-9, CIN, TOP_LOAD)


# a cell that is not a textbook gate: concave in h, and slew and load interact
def delay_of(t: float, h: float, edge: str) -> float:
    scale = 1.0 if edge == "rise" else 0.6
    return (scale * (10 * PS + 5 * PS * h + 8 * PS * math.sqrt(h) + 3 * PS * math.log(1 + h)) + 0.2 * t
            + 0.002 * h * t * (1 + t / (1 * 1e-9)))


def slew_of(t: float, h: float, edge: str) -> float:
    return 0.7 * delay_of(t, h, edge) + 0.05 * t


def rows_of(a_domain: dict) -> list[dict]:
    rows = []
    for sample in fit.samples(a_domain["knots"], a_domain["fitted_h"], a_domain["heldout_h"]):
        for edge in ("rise", "fall"):
            rows.append({"cell": ARC.cell, "arc": ARC.name, "edge": edge, "context": "lumped", "stage": 0,
                         "role": sample.role, "t_in": sample.slew, "h": sample.h, "load": sample.h * CIN,
                         "delay": delay_of(sample.slew, sample.h, edge), "slew": slew_of(sample.slew, sample.h, edge)})
    return rows


# ----------------------------------------------------------------------
# Knots
# ----------------------------------------------------------------------

def test_written_knots_ratio_2_then_sqrt_2_and_the_top():
    knots = fit.written_knots(EFFORT_KNOTS, 1.5e-9, 640 * PS)
    assert knots == approx([5 * PS * 2 ** e for e in range(8)] + [640 * PS * 2 ** 0.5, 1280 * PS, 1500 * PS])
    assert fit.written_knots(EFFORT_KNOTS, 1.5e-9) == approx([5 * PS * 2 ** e for e in range(9)] + [1500 * PS])


def test_written_knots_keep_a_top_just_past_a_knot():
    knots = fit.written_knots(EFFORT_KNOTS, 1280 * PS * 1.001)
    assert knots[-2:] == approx([1280 * PS, 1280 * PS * 1.001])
    assert fit.written_knots(EFFORT_KNOTS, 1280 * PS)[-2:] == approx([640 * PS, 1280 * PS])


def test_written_knots_refuse_an_effort_axis_past_the_top_or_off_the_series():
    with pytest.raises(fit.FitError, match="runs past the written top"):
        fit.written_knots(EFFORT_KNOTS, 300 * PS)
    with pytest.raises(fit.FitError, match="is not a knot of the written axis"):
        fit.written_knots([5 * PS, 12 * PS], 1.5e-9)
    with pytest.raises(fit.FitError, match="not above the first knot"):
        fit.written_knots([], 4 * PS)


# ----------------------------------------------------------------------
# Segment beyond fanout 8
# ----------------------------------------------------------------------

def hinge_function(t: float, h: float) -> float:
    low = min(h, 8.0)
    return (3 * PS + 2 * PS * low ** 0.5 + 4 * PS * low + 0.1 * PS * low ** 1.5 + 0.1 * t
            + 6 * PS * max(h - 8.0, 0.0) - 3 * PS * max(math.sqrt(h) - math.sqrt(8.0), 0.0))


def test_the_segment_beyond_fanout_8_is_recovered_and_continuous():
    knots = [10 * PS, 100 * PS]
    hs = [0.5, 1, 2, 4, 8, 16, 32, 64]
    points = [(t, h, hinge_function(t, h)) for t in knots for h in hs]
    model = fit.fit_model(points, knots, split=8.0, hinges=fit.HINGES)
    assert model.hinges == ("linear", "sqrt")
    for t, h in ((10 * PS, 45.0), (55 * PS, 11.0), (100 * PS, 3.0)):
        assert model(t, h) == approx(hinge_function(t, h), rel=1e-6)
    below, above = model(50 * PS, 8.0 * (1 - 1e-9)), model(50 * PS, 8.0 * (1 + 1e-9))
    assert above == approx(below, rel=1e-6)


def test_hinges_stop_at_the_fanouts_beyond_the_split():
    knots = [10 * PS, 100 * PS]
    points = [(t, h, hinge_function(t, h)) for t in knots for h in (0.5, 1, 2, 4, 8, 16)]
    assert fit.fit_model(points, knots, split=8.0, hinges=fit.HINGES).hinges == ("linear",)
    points = [(t, h, hinge_function(t, min(h, 8.0))) for t in knots for h in (0.5, 1, 2, 4, 8)]
    assert fit.fit_model(points, knots, split=8.0, hinges=fit.HINGES).hinges == ()


def test_tangent_slopes_on_either_side_of_the_split():
    knots = [10 * PS, 100 * PS]
    points = [(t, h, hinge_function(t, h)) for t in knots for h in (0.5, 1, 2, 4, 8, 16, 32, 64)]
    model = fit.fit_model(points, knots, split=8.0, hinges=fit.HINGES)
    for h in (4.0, 20.0):
        step = 1e-4
        numeric = (model(50 * PS, h + step) - model(50 * PS, h - step)) / (2 * step)
        slope, intercept = model.tangent(50 * PS, h)
        assert slope == approx(numeric, rel=1e-5)
        assert intercept + slope * h == approx(model(50 * PS, h), rel=1e-9)


def test_a_model_without_its_segment_or_with_a_garbled_one_fails():
    model = fit.Model([1 * PS, 2 * PS], [[1 * PS] * 5, [2 * PS] * 5], (0.5, 16.0), split=8.0, hinges=("linear",))
    data = model.to_json()
    assert fit.Model.from_json(data)(1.5 * PS, 12.0) == approx(fit.Model.from_json(data)(1.5 * PS, 12.0))
    for key in ("split", "hinges"):
        broken = {k: v for k, v in data.items() if k != key}
        with pytest.raises(fit.FitError, match=f"no '{key}'"):
            fit.Model.from_json(broken)
    with pytest.raises(fit.FitError, match="are not among"):
        fit.Model.from_json({**data, "hinges": ["cube"]})
    with pytest.raises(fit.FitError, match="must hold 5 coefficients"):
        fit.Model.from_json({**data, "coefficients": [[1 * PS] * 4, [2 * PS] * 4]})


# ----------------------------------------------------------------------
# Textbook fit and tau stay on fanouts 1 to 8 and the effort axis
# ----------------------------------------------------------------------

def test_textbook_fit_and_tau_are_unchanged_by_the_extension():
    whole = domain()
    rows = rows_of(whole)
    edges = flow.fit_context(ARC.cell, ARC, rows, whole["knots"], "lumped", [], None, whole["effort_knots"])
    efforts = {}
    for edge in ("rise", "fall"):
        inside = [(r["t_in"], r["h"], r["delay"]) for r in rows if r["edge"] == edge and r["role"] == "fit"
                  and 1 <= r["h"] <= 8 and r["t_in"] <= EFFORT_KNOTS[-1] * (1 + 1e-9)]
        efforts[edge] = fit.fit_effort(inside)
        assert edges[edge]["delay"]["effort"]["slope"] == approx(efforts[edge].slope, rel=1e-9)
        assert edges[edge]["delay"]["effort"]["intercept"] == approx(efforts[edge].intercept, rel=1e-9)
    tau = fit.tau_from(fit.Effort(**edges["rise"]["delay"]["effort"]), fit.Effort(**edges["fall"]["delay"]["effort"]))
    assert tau == approx(fit.tau_from(efforts["rise"], efforts["fall"]), rel=1e-9)

    # the same form over the whole domain would move tau, so the test has something to catch
    extended = {edge: fit.fit_effort([(r["t_in"], r["h"], r["delay"]) for r in rows
                                      if r["edge"] == edge and r["role"] == "fit" and r["h"] >= 1])
                for edge in ("rise", "fall")}
    assert abs(fit.tau_from(extended["rise"], extended["fall"]) / tau - 1) > 0.05


def test_effort_domain_edges():
    knots = EFFORT_KNOTS
    assert flow.effort_domain({"h": 1.0, "t_in": knots[-1]}, knots)
    assert flow.effort_domain({"h": 8.0, "t_in": 5 * PS}, knots)
    assert not flow.effort_domain({"h": 8.01, "t_in": 5 * PS}, knots)
    assert not flow.effort_domain({"h": 0.99, "t_in": 5 * PS}, knots)
    assert not flow.effort_domain({"h": 4.0, "t_in": knots[-1] * 1.001}, knots)


# ----------------------------------------------------------------------
# Written rectangle
# ----------------------------------------------------------------------
SLEWS = [320 * PS, 640 * PS, 1500 * PS]
LOADS = [8 * FF, 32 * FF, 64 * FF]


def grid_points(miss_at=None, ratio=1.5):
    points = []
    for slew in [10 * PS, 320 * PS, 450 * PS, 640 * PS, 1000 * PS, 1500 * PS]:
        for load in [1 * FF, 8 * FF, 16 * FF, 32 * FF, 45 * FF, 64 * FF]:
            share = ratio if miss_at is not None and (slew, load) == miss_at else 0.5
            points.append((slew, load, share))
    return points


def test_the_whole_domain_is_written_where_every_point_holds():
    assert fit.written_rectangle(grid_points(), SLEWS, LOADS) == (1500 * PS, 64 * FF)


def test_a_point_just_past_the_bound_cuts_the_rectangle_and_one_at_it_does_not():
    assert fit.written_rectangle(grid_points((1500 * PS, 64 * FF), 1.0), SLEWS, LOADS) == (1500 * PS, 64 * FF)
    got = fit.written_rectangle(grid_points((1500 * PS, 64 * FF), 1.0001), SLEWS, LOADS)
    assert got in ((1500 * PS, 32 * FF), (640 * PS, 64 * FF))


@pytest.mark.parametrize("miss, expected", [((1000 * PS, 64 * FF), (1500 * PS, 32 * FF)),
                                            ((1500 * PS, 45 * FF), (640 * PS, 64 * FF))])
def test_the_rectangle_keeps_the_most_points(miss, expected):
    # a miss at a far load costs one load column, a miss at a slow slew one slew row
    points = grid_points(miss)
    if miss[1] == 64 * FF:
        points = [p for p in points if p[1] != 45 * FF]
    else:
        points = [p for p in points if p[0] != 1000 * PS]
    assert fit.written_rectangle(points, SLEWS, LOADS) == expected


def test_a_miss_on_the_effort_domain_leaves_no_rectangle():
    assert fit.written_rectangle(grid_points((10 * PS, 8 * FF)), SLEWS, LOADS) is None


def test_a_garbled_point_or_no_candidate_fails():
    with pytest.raises(fit.FitError, match="not a finite slew"):
        fit.written_rectangle([(1 * PS, 1 * FF, float("nan"))], SLEWS, LOADS)
    with pytest.raises(fit.FitError, match="not a finite slew"):
        fit.written_rectangle([(1 * PS, 1 * FF)], SLEWS, LOADS)
    with pytest.raises(fit.FitError, match="no candidate"):
        fit.written_rectangle([], [], LOADS)


def test_the_cell_shares_the_least_slew_top_and_the_pin_the_least_load_top():
    whole = domain()
    cell = {"arcs": [{**whole, "related": "A", "output": "Y"}, {**whole, "related": "B", "output": "Y"}]}
    rows = []
    for arc_name, miss in (("A-Y", (whole["knots"][-1], None)), ("B-Y", (None, TOP_LOAD))):
        for sample in fit.samples(whole["knots"], whole["fitted_h"], whole["heldout_h"]):
            if sample.role != "heldout":
                continue
            load = sample.h * CIN
            off = ((miss[0] is not None and sample.slew > 1280 * PS * 1.01) or
                   (miss[1] is not None and load > 64 * CIN * 1.01))
            rows.append({"cell": "c", "context": "lumped", "arc": arc_name, "role": "heldout",
                         "t_in": sample.slew, "load": load, "ratio": 2.0 if off else 0.5})
    ranges = flow.written_ranges("c", cell, rows)
    for arc_name in ("A-Y", "B-Y"):
        assert ranges[arc_name]["slew_top"] == approx(1280 * PS)
        assert ranges[arc_name]["load_top"] == approx(64 * CIN)
        assert not ranges[arc_name]["whole"]


# ----------------------------------------------------------------------
# Written tables over the domain
# ----------------------------------------------------------------------

def fitted_arc(written=None):
    whole = domain()
    rows = rows_of(whole)
    edges = flow.fit_context(ARC.cell, ARC, rows, whole["knots"], "lumped", [], None, whole["effort_knots"])
    top = {"slew_top": whole["knots"][-1], "load_top": TOP_LOAD, "whole": True}
    return {**whole, "related": "A", "output": "Y", "sense": "negative_unate", "timing_type": "combinational",
            "edges": edges, "written": written or top}


def test_written_tables_interpolate_within_a_tenth_of_the_bound_in_the_last_intervals():
    arc = fitted_arc()
    group = emit.arc_tables(arc)
    table = group.cell_rise
    assert table.index_1[-1] == approx(1.5e-9) and table.index_2[-1] == approx(TOP_LOAD)
    corners = [table.values[i][j] for i in (-2, -1) for j in (-2, -1)]
    assert len(set(corners)) == 4
    model = fit.Model.from_json(arc["edges"]["rise"]["delay"]["model"])
    x = 0.37 * table.index_1[-2] + 0.63 * table.index_1[-1]
    y = 0.71 * table.index_2[-2] + 0.29 * table.index_2[-1]
    exact = model(x, y / CIN)
    assert abs(liberty.interpolate(table, x, y) - exact) <= 0.1 * fit.bound(exact)
    # and the model itself against the function it was fitted to
    assert abs(exact - delay_of(x, y / CIN, "rise")) <= fit.bound(exact)


def test_a_load_just_past_max_capacitance_is_refused():
    table = emit.arc_tables(fitted_arc()).cell_fall
    liberty.interpolate(table, 100 * PS, TOP_LOAD)
    with pytest.raises(liberty.LibertyError, match="outside index_2"):
        liberty.interpolate(table, 100 * PS, TOP_LOAD * 1.001)
    with pytest.raises(liberty.LibertyError, match="outside index_1"):
        liberty.interpolate(table, 1.5e-9 * 1.001, 10 * FF)


def test_tables_stop_at_the_written_rectangle():
    arc = fitted_arc({"slew_top": 1280 * PS, "load_top": 64 * CIN, "whole": False})
    table = emit.arc_tables(arc).rise_transition
    assert table.index_1[-1] == approx(1280 * PS)
    assert table.index_2[-1] == approx(64 * CIN)


def test_an_arc_without_a_written_range_fails():
    arc = fitted_arc()
    del arc["written"]
    with pytest.raises(emit.EmitError, match="no written range"):
        emit.arc_tables(arc)


def test_held_out_rows_simulate_the_written_range_only():
    from iffy_effort import heldout
    whole = domain()
    arc = {**whole, "related": "A", "output": "Y",
           "written": {"slew_top": whole["knots"][-1], "load_top": TOP_LOAD, "whole": True}}
    every = heldout.arc_points(arc)
    assert max(p.slew for p in every) == approx(1.5e-9) and max(p.load for p in every) > 64 * CIN
    cut = heldout.arc_points({**arc, "written": {"slew_top": 1280 * PS, "load_top": 64 * CIN, "whole": False}})
    assert 0 < len(cut) < len(every)
    assert max(p.slew for p in cut) <= 1280 * PS and max(p.load for p in cut) <= 64 * CIN * (1 + 1e-9)
    with pytest.raises(heldout.HeldoutError, match="no written range"):
        heldout.arc_points({k: v for k, v in arc.items() if k != "written"})
