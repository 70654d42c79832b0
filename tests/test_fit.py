# ----------------------------------------------------------------------
# test_fit.py  Bound, domain rules, written model and textbook fit
# ----------------------------------------------------------------------
import math

import numpy as np

import pytest

from iffy_effort import fit
from iffy_effort.fit import Effort, FitError, Model, fit_model
from conftest import approx

PS = 1e-12


# ----------------------------------------------------------------------
# Bound and pass rule
# ----------------------------------------------------------------------
def test_bound_floor_and_share():
    assert fit.bound(40 * PS) == 2 * PS
    assert fit.bound(39 * PS) == 2 * PS
    assert fit.bound(41 * PS) == approx(2.05 * PS, rel=1e-12)
    assert fit.bound(-41 * PS) == approx(2.05 * PS, rel=1e-12)


def test_ratio_is_taken_on_the_measured_value():
    assert fit.ratio(42 * PS, 40 * PS) == approx(1.0, rel=1e-12)
    assert fit.ratio(38 * PS, 40 * PS) == approx(1.0, rel=1e-12)
    assert fit.ratio(40 * PS, 42 * PS) == approx(2 / 2.1, rel=1e-12)
    assert fit.ratio(10 * PS, 11 * PS) == approx(0.5, rel=1e-12)


def test_passes_at_the_limit():
    assert fit.passes(1.0)
    assert not fit.passes(1.0 + 1e-9)
    assert fit.passes(0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_passes_needs_a_finite_value(value):
    assert not fit.passes(value)


# ----------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------
@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_picks_the_larger(ratios):
    rows = [{"ratio": r, "effort_ratio": 1 - r} for r in ratios]
    assert fit.worst(rows)["ratio"] == 0.7
    assert fit.worst(rows, "effort_ratio")["effort_ratio"] == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(FitError):
        fit.worst([])


def held_row(ratio, slew_ps, h):
    return {"cell": "sky130_fd_sc_hd__inv_1", "arc": "A-Y", "edge": "fall", "quantity": "delay",
            "t_in": slew_ps * PS, "h": h, "ratio": ratio}


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.3"])
def test_worst_refuses_a_non_finite_ratio(position, bad):
    rows = [held_row(3.0, 20, 2.0), held_row(0.4, 40, 5.0)]
    if position == "first":
        rows.insert(0, held_row(bad, 113, 3.0))
    else:
        rows.append(held_row(bad, 113, 3.0))
    with pytest.raises(FitError) as error:
        fit.worst(rows)
    message = str(error.value)
    for part in ("sky130_fd_sc_hd__inv_1", "A-Y", "fall", "delay", "slew 113.0 ps", "fanout 3"):
        assert part in message


def test_worst_of_a_miss_behind_nan_is_no_pass():
    # A NaN first hid a 3.0 miss, and the cell then passed with a worst of 0.
    rows = [{"ratio": math.nan, "h": 1.0}, {"ratio": 3.0, "h": 2.0}]
    with pytest.raises(FitError, match="fanout 1"):
        fit.worst(rows)


# ----------------------------------------------------------------------
# Slew knots
# ----------------------------------------------------------------------
ON_80 = 80 * PS / fit.SLEW_MARGIN


@pytest.mark.parametrize("steady, top", [
    (ON_80, 80 * PS),                   # 1.2 x steady slew falls on a knot
    (ON_80 * (1 + 1e-7), 80 * PS),      # inside the domain tolerance
    (ON_80 * (1 + 1e-5), 160 * PS),     # just above the knot
    (5 * PS, 10 * PS),                  # below the first knot
])
def test_slew_knots(steady, top):
    knots = fit.slew_knots(steady)
    assert knots[0] == fit.FIRST_KNOT
    assert knots[-1] == approx(top, rel=1e-12)
    assert all(b == 2 * a for a, b in zip(knots, knots[1:]))


@pytest.mark.parametrize("steady", [0.0, -10 * PS, math.nan])
def test_slew_knots_need_a_positive_slew(steady):
    with pytest.raises(FitError):
        fit.slew_knots(steady)


# ----------------------------------------------------------------------
# Fanouts
# ----------------------------------------------------------------------
def mid(a, b):
    return math.sqrt(a * b)


@pytest.mark.parametrize("floor, low, held_low", [
    (0.111, [0.111, 0.25, 0.5], [mid(0.111, 0.25), mid(0.25, 0.5), mid(0.5, 1)]),
    (0.243, [0.243, 0.5], [mid(0.243, 0.5), mid(0.5, 1)]),
    (0.4, [0.4], [mid(0.4, 1)]),
])
def test_fanouts_below_one(floor, low, held_low):
    fitted, held = fit.fanouts(floor, 8.0)
    assert fitted == approx(low + [1, 2, 4, 8], rel=1e-12)
    assert held == approx(held_low + [3, 5, 6, 7], rel=1e-12)


@pytest.mark.parametrize("floor", [1.0, 1.5])
def test_fanouts_floor_at_or_above_one_fails(floor):
    with pytest.raises(FitError, match="fanout 1"):
        fit.fanouts(floor, 8.0)


def test_fanouts_top_below_eight_fails():
    with pytest.raises(FitError, match="fanout 8"):
        fit.fanouts(0.243, 7.9)
    with pytest.raises(FitError, match="fanout 8"):
        fit.fanouts(0.243, 8.0 * (1 - 2e-6))
    fitted, _ = fit.fanouts(0.243, 8.0 * (1 - 0.5e-6))
    assert fitted[-1] == 8.0


def test_fanouts_top_above_eight():
    fitted, held = fit.fanouts(0.243, 20.0)
    assert fitted == approx([0.243, 0.5, 1, 2, 4, 8, 16, 20], rel=1e-12)
    assert held == approx([mid(0.243, 0.5), mid(0.5, 1), 3, 5, 6, 7, mid(8, 16), mid(16, 20)],
                                 rel=1e-12)


@pytest.mark.parametrize("floor", [1 / (2 * math.sqrt(2)), 0.3535536])
def test_fanouts_at_the_halving_boundary(floor):
    fitted, held = fit.fanouts(floor, 8.0)
    assert all(b > a for a, b in zip(fitted, fitted[1:]))
    assert not set(held) & set(fitted)


# ----------------------------------------------------------------------
# Written model by hand
# ----------------------------------------------------------------------
KNOTS = [10 * PS, 20 * PS, 40 * PS]
COEFFICIENTS = [
    [5.0 * PS, 3.0 * PS, 8.0 * PS, -0.5 * PS],
    [7.0 * PS, 2.0 * PS, 9.0 * PS, -0.3 * PS],
    [12.0 * PS, 1.0 * PS, 11.0 * PS, -0.1 * PS],
]
H_RANGE = (0.25, 8.0)


def hand_model() -> Model:
    return Model(list(KNOTS), [list(row) for row in COEFFICIENTS], H_RANGE)


def cubic(row, h):
    a, b, c, d = row
    return a + b * math.sqrt(h) + c * h + d * h * math.sqrt(h)


def test_model_between_knots():
    # slew 25 ps lies a quarter of the way from the 20 ps to the 40 ps knot
    h = 3.0
    at_20 = 7.0 + 2.0 * math.sqrt(3) + 27.0 - 0.9 * math.sqrt(3)
    at_40 = 12.0 + math.sqrt(3) + 33.0 - 0.3 * math.sqrt(3)
    expected = (0.75 * at_20 + 0.25 * at_40) * PS
    assert hand_model()(25 * PS, h) == approx(expected, rel=1e-12)
    assert at_20 * PS == approx(cubic(COEFFICIENTS[1], h), rel=1e-12)


def test_model_at_a_knot():
    model = hand_model()
    for knot, row in zip(KNOTS, COEFFICIENTS):
        assert model(knot, 5.0) == approx(cubic(row, 5.0), rel=1e-12)


@pytest.mark.parametrize("slew, h", [
    (9 * PS, 1.0), (41 * PS, 1.0), (20 * PS, 0.2), (20 * PS, 8.5),
])
def test_model_outside_the_fit_fails(slew, h):
    with pytest.raises(FitError):
        hand_model()(slew, h)


# each end of both axes, with the domain tolerance of 1e-6
OUTSIDE = 2e-6
INSIDE = 0.5e-6
ENDS = [
    ("slew", KNOTS[0], -1),
    ("slew", KNOTS[-1], +1),
    ("h", H_RANGE[0], -1),
    ("h", H_RANGE[1], +1),
]


def at_end(axis, end, direction, share):
    value = end * (1 + direction * share)
    return (value, 2.0) if axis == "slew" else (20 * PS, value)


@pytest.mark.parametrize("axis, end, direction", ENDS)
def test_model_domain_just_outside_fails(axis, end, direction):
    with pytest.raises(FitError, match="outside"):
        hand_model()(*at_end(axis, end, direction, OUTSIDE))


@pytest.mark.parametrize("axis, end, direction", ENDS)
def test_model_domain_just_inside_passes(axis, end, direction):
    assert hand_model()(*at_end(axis, end, direction, INSIDE)) > 0


def test_model_json_round_trip():
    model = hand_model()
    again = Model.from_json(model.to_json())
    assert again(30 * PS, 2.0) == model(30 * PS, 2.0)
    data = model.to_json()
    data["powers"] = [0.0, 1.0]
    with pytest.raises(FitError, match="powers"):
        Model.from_json(data)


def test_tangent_against_finite_difference():
    model = hand_model()
    slew, h, step = 30 * PS, 3.0, 1e-4
    slope, intercept = model.tangent(slew, h)
    numeric = (model(slew, h + step) - model(slew, h - step)) / (2 * step)
    assert slope == approx(numeric, rel=1e-6)
    assert intercept == approx(model(slew, h) - slope * h, rel=1e-12)


# ----------------------------------------------------------------------
# Fits from synthetic points
# ----------------------------------------------------------------------
FIT_H = [0.25, 0.5, 1.0, 2.0, 4.0, 8.0]


def test_fit_model_recovers_coefficients():
    truth = hand_model()
    points = [(t, h, truth(t, h)) for t in KNOTS for h in FIT_H]
    model = fit.fit_model(points, KNOTS)
    assert model.knots == KNOTS
    assert model.h_range == H_RANGE
    for got, want in zip(model.coefficients, COEFFICIENTS):
        assert got == approx(want, rel=1e-6)


def test_fit_model_needs_four_points_per_knot():
    truth = hand_model()
    points = [(t, h, truth(t, h)) for t in KNOTS for h in FIT_H if t != KNOTS[1] or h < 1]
    with pytest.raises(FitError, match="fewer than 4"):
        fit.fit_model(points, KNOTS)


TRUE_EFFORT = Effort(slope=15 * PS, intercept=12 * PS, k=0.3, m=0.02)
EFFORT_POINTS = [(t * PS, h, TRUE_EFFORT(t * PS, h)) for t in (10, 20, 40, 80) for h in (1, 2, 4, 8)]


def test_fit_effort_recovers_terms():
    effort = fit.fit_effort(EFFORT_POINTS)
    assert effort.slope == approx(TRUE_EFFORT.slope, rel=1e-6)
    assert effort.intercept == approx(TRUE_EFFORT.intercept, rel=1e-6)
    assert effort.k == approx(TRUE_EFFORT.k, rel=1e-6)
    assert effort.m == approx(TRUE_EFFORT.m, rel=1e-6)


def test_fit_effort_needs_four_points():
    with pytest.raises(FitError):
        fit.fit_effort(EFFORT_POINTS[:3])


SLEWS = [5 * PS, 10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS]


def grid(missing: list[float], share: float = 1.2) -> list[tuple[float, float, float]]:
    """(slew, h, ratio) points on fanouts 1 to 8, one of them missing at each slew given."""
    return [(slew, h, share if slew in missing and h == 8 else 0.5) for slew in SLEWS for h in (1, 2, 4, 8)]


def runs(points) -> list[tuple]:
    return [(run.low, run.high, run.bottom, run.top) for run in fit.effort_misses(points)]


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_effort_misses_apart_in_every_order(order):
    points = grid([5 * PS, 10 * PS, 40 * PS, 160 * PS])
    if order == "descending":
        points.reverse()
    elif order == "shuffled":
        points = [points[(7 * k) % len(points)] for k in range(len(points))]
        assert sorted(points) == sorted(grid([5 * PS, 10 * PS, 40 * PS, 160 * PS]))
    assert runs(points) == [(5 * PS, 10 * PS, True, False), (40 * PS, 40 * PS, False, False),
                            (160 * PS, 160 * PS, False, True)]


@pytest.mark.parametrize("missing, expected", [
    ([5 * PS, 10 * PS], [(5 * PS, 10 * PS, True, False)]),
    ([80 * PS, 160 * PS], [(80 * PS, 160 * PS, False, True)]),
    ([20 * PS, 40 * PS], [(20 * PS, 40 * PS, False, False)]),
    (SLEWS, [(5 * PS, 160 * PS, True, True)]),
    ([], []),
])
def test_effort_misses_in_one_run(missing, expected):
    assert runs(grid(missing)) == expected
    assert runs(grid(missing)[::-1]) == expected


def test_effort_misses_just_past_the_bound_and_on_it():
    assert runs(grid([40 * PS], share=1.0000001)) == [(40 * PS, 40 * PS, False, False)]
    assert runs(grid([40 * PS], share=1.0)) == []


def test_effort_misses_leave_fanouts_below_one_out():
    below = [(20 * PS, 0.5, 3.0), (40 * PS, 0.5, 3.0)]
    assert runs(grid([]) + below) == []
    # a slew held only below fanout 1 is no measured slew of the form, so the runs either side join
    assert runs(grid([5 * PS, 10 * PS]) + [(7 * PS, 0.5, 0.1)]) == [(5 * PS, 10 * PS, True, False)]
    # fanout 1 within the domain tolerance is judged
    assert runs(grid([]) + [(40 * PS, 1.0 - 1e-7, 1.5)]) == [(40 * PS, 40 * PS, False, False)]


@pytest.mark.parametrize("points, says", [
    ([], "no textbook point at fanout 1"),
    ([(20 * PS, 0.5, 3.0)], "no textbook point at fanout 1"),
    ([(20 * PS, 2.0, math.nan)], "not a finite number"),
    (grid([40 * PS]) + [(20 * PS, 2.0, math.nan)], "not a finite number"),
    ([(math.inf, 2.0, 0.5)], "not a finite number"),
    ([(20 * PS, 2.0, "0.5")], "not a finite number"),
    ([(20 * PS, 2.0)], "not an input slew, fanout and ratio"),
    ([None], "not an input slew, fanout and ratio"),
    ([(-20 * PS, 2.0, 0.5)], "not positive"),
    ([(20 * PS, 2.0, -0.5)], "negative ratio"),
])
def test_effort_misses_of_empty_or_garbled_points_fail(points, says):
    with pytest.raises(FitError, match=says):
        fit.effort_misses(points)


def test_effort_misses_of_a_textbook_fit():
    # the form is 20 % slow at fanout 8 from 40 ps up, so the run reaches the top
    points = [(slew, h, fit.ratio(TRUE_EFFORT(slew, h), value * 1.2 if slew >= 40 * PS and h == 8 else value))
              for slew, h, value in EFFORT_POINTS]
    assert runs(points) == [(40 * PS, 80 * PS, False, True)]
    assert runs(points[::-1]) == [(40 * PS, 80 * PS, False, True)]


def test_tau_is_the_mean_slope():
    rise = Effort(slope=15 * PS, intercept=0, k=0, m=0)
    fall = Effort(slope=5 * PS, intercept=0, k=0, m=0)
    assert fit.tau_from(rise, fall) == approx(10 * PS, rel=1e-12)


# ----------------------------------------------------------------------
# Standard error of the tangent
# ----------------------------------------------------------------------
def covariant_model(covariance) -> Model:
    knots = [10e-12, 20e-12]
    rows = [[1e-12, 2e-12, 3e-12, 4e-12], [2e-12, 3e-12, 4e-12, 5e-12]]
    return Model(knots, rows, (0.25, 8.0), covariance=np.asarray(covariance, dtype=float))


def test_tangent_errors_by_hand():
    # only the second knot's h term is uncertain, so halfway between the
    # knots the slope error is half its error times d(h)/dh = 1 ...
    powers = list(Model([1e-12], [[0, 0, 0, 0]], (1, 1)).powers)
    index = 4 + powers.index(1.0)
    covariance = np.zeros((8, 8))
    covariance[index, index] = (2e-13) ** 2
    model = covariant_model(covariance)
    slope, intercept = model.tangent_errors(15e-12, 4.0)
    assert slope == approx(0.5 * 2e-13, rel=1e-9)
    # ... and h - h = 0 of it reaches the intercept
    assert intercept == approx(0.0, abs=1e-20)


def test_tangent_errors_follow_the_slew_between_knots():
    covariance = np.eye(8) * (1e-13) ** 2
    model = covariant_model(covariance)
    near_first = model.tangent_errors(11e-12, 4.0)
    middle = model.tangent_errors(15e-12, 4.0)
    # two independent knots weigh least at the middle
    assert middle[0] < near_first[0] and middle[1] < near_first[1]


def test_tangent_errors_need_the_covariance():
    model = Model([10e-12, 20e-12], [[1e-12] * 4, [2e-12] * 4], (0.25, 8.0))
    with pytest.raises(FitError, match="no covariance"):
        model.tangent_errors(15e-12, 4.0)


def test_tangent_errors_of_a_fit_against_resampling():
    # a second estimate: refit noisy copies and take the spread of the slope
    knots = [5e-12, 10e-12, 20e-12]
    rng = np.random.default_rng(7)
    clean = [(t, h, (10 + 3 * h + 2 * np.sqrt(h)) * 1e-12 * (1 + t / 40e-12))
             for t in knots for h in (0.25, 0.5, 1, 2, 4, 8)]
    noise = 0.01
    slopes = []
    for _ in range(60):
        noisy = [(t, h, v * (1 + noise * rng.standard_normal())) for t, h, v in clean]
        slopes.append(fit_model(noisy, knots).tangent(10e-12, 4.0)[0])
    model = fit_model([(t, h, v * (1 + noise * rng.standard_normal())) for t, h, v in clean], knots)
    assert model.tangent_errors(10e-12, 4.0)[0] == approx(float(np.std(slopes)), rel=0.5)


# ----------------------------------------------------------------------
# A fit with no spare point has no standard error
# ----------------------------------------------------------------------
def noisy_points(fanouts: list[float], knots: list[float]) -> list[tuple[float, float, float]]:
    # a curve that the four terms cannot meet exactly, with a little noise
    return [(t, h, 10 * PS + 3 * PS * h + 2 * PS * math.log(1 + h) + 0.05 * PS * ((i * 7) % 5 - 2) + t * 0.2)
            for i, (t, h) in enumerate((t, h) for t in knots for h in fanouts)]


def test_a_knot_with_one_point_per_term_leaves_no_standard_error():
    knots = [10 * PS, 20 * PS]
    exact = fit_model(noisy_points([1.0, 2.0, 4.0, 8.0], knots), knots)
    assert exact.covariance is None and "have as many fit points as the 4 terms" in exact.no_error
    with pytest.raises(FitError, match="as many fit points as the 4 terms"):
        exact.tangent_errors(15 * PS, 4.0)
    # one point more at every knot gives a residual, and so an error
    spare = fit_model(noisy_points([1.0, 2.0, 4.0, 6.0, 8.0], knots), knots)
    assert spare.no_error is None
    slope, intercept = spare.tangent_errors(15 * PS, 4.0)
    assert slope > 1e-16 and intercept > 1e-16


def test_textbook_fit_without_spare_point_has_no_error():
    # four points for the four parameters leave lmfit nothing to estimate the error from
    points = [(10 * PS, h, 10 * PS + 3 * PS * h) for h in (1.0, 2.0)] + \
             [(40 * PS, h, 14 * PS + 3.5 * PS * h) for h in (1.0, 4.0)]
    effort = fit.fit_effort(points)
    assert effort.slope_error is None and effort.intercept_error is None
    # a fifth point gives both
    effort = fit.fit_effort(points + [(20 * PS, 3.0, 12.5 * PS + 3.2 * PS * 3.0)])
    assert effort.slope_error > 0 and effort.intercept_error > 0
