# ----------------------------------------------------------------------
# test_checkgrid.py  Refinement of the latch's check grids, on functions given here
# ----------------------------------------------------------------------
import math

import pytest

from iffy_effort import checkgrid, fit, liberty
from iffy_effort.checkgrid import Grid, GridError, Key

PS = 1e-12
LOW, HIGH = 5 * PS, 1500 * PS


def exact(function):
    """Figures straight from a function of the SLEEP_B and D slews."""
    calls = []

    def measure(keys):
        calls.append(list(keys))
        return {key: function(key.sleep, key.data) for key in keys}
    measure.calls = calls
    return measure


def judged_by(function):
    """Whether the function lies within the bound of the table's reading, as the bracket check decides it."""
    calls = []

    def judge(items):
        calls.append(list(items))
        return {key: abs(function(key.sleep, key.data) - reading) <= fit.bound(reading) for key, reading in items}
    judge.calls = calls
    return judge


def grids(two_axes=True):
    return [checkgrid.start("setup", "rise", LOW, HIGH, two_axes)]


# ----------------------------------------------------------------------
# Points between the grid's own
# ----------------------------------------------------------------------
def test_geometric_shares():
    assert checkgrid.geometric(5 * PS, 1280 * PS, 0.5) == pytest.approx(80 * PS)
    assert checkgrid.geometric(5 * PS, 1280 * PS, 0.25) == pytest.approx(20 * PS)
    assert checkgrid.geometric(5 * PS, 1280 * PS, 0.75) == pytest.approx(320 * PS)


@pytest.mark.parametrize("low, high", [(0.0, 1e-9), (2e-9, 1e-9), (1e-9, 1e-9)])
def test_interval_that_is_not_positive_and_rising_fails(low, high):
    with pytest.raises(GridError, match="not a positive rising interval"):
        checkgrid.geometric(low, high, 0.5)


def test_off_grid_points_of_two_axes():
    grid = Grid("setup", "rise", [5 * PS, 80 * PS, 1280 * PS], [5 * PS, 1280 * PS])
    midpoints = grid.off_grid(checkgrid.MIDPOINTS)
    # 5 x 3 points with a coordinate off the grid, less the 3 x 2 on it
    assert len(midpoints) == 5 * 3 - 3 * 2
    assert Key("setup", "rise", 20 * PS, 80 * PS) in [Key(k.check, k.edge, round(k.sleep, 20), round(k.data, 20))
                                                     for k in midpoints]
    quarters = grid.off_grid(checkgrid.QUARTERS)
    assert len(quarters) == 7 * 4 - 3 * 2


def test_off_grid_points_of_one_axis():
    grid = Grid("pulse", "high", [5 * PS, 80 * PS, 1280 * PS], None)
    assert [round(k.sleep / PS, 6) for k in grid.off_grid(checkgrid.MIDPOINTS)] == [20, 320]
    assert [round(k.sleep / PS, 6) for k in grid.off_grid(checkgrid.QUARTERS)] == [10, 40, 160, 640]
    assert all(k.data is None for k in grid.off_grid(checkgrid.QUARTERS))


# ----------------------------------------------------------------------
# Reading between points, as STA does
# ----------------------------------------------------------------------
def corner_table():
    # every corner differs, and the last interval of both axes is read
    grid = Grid("hold", "fall", [10 * PS, 100 * PS, 400 * PS], [20 * PS, 200 * PS, 1000 * PS])
    values = [[1, 2, 4], [8, 16, 32], [64, 128, 256]]
    grid.values = {(s, d): values[i][j] * PS for i, s in enumerate(grid.sleep) for j, d in enumerate(grid.data)}
    return grid


def test_reading_off_the_grid_in_both_axes_by_hand():
    grid = corner_table()
    # first interval: t = (55 - 10) / 90 = 0.5, u = (110 - 20) / 180 = 0.5
    assert grid.reading(55 * PS, 110 * PS) == pytest.approx((1 + 8 + 2 + 16) / 4 * PS)
    # last interval of both: t = (250 - 100) / 300 = 0.5, u = (800 - 200) / 800 = 0.75
    hand = 0.5 * 0.25 * 16 + 0.5 * 0.25 * 128 + 0.5 * 0.75 * 32 + 0.5 * 0.75 * 256
    assert grid.reading(250 * PS, 800 * PS) == pytest.approx(hand * PS)
    # the axes are not swapped: a point near the far end of index_1 only
    assert grid.reading(390 * PS, 20 * PS) == pytest.approx((8 + (64 - 8) * 290 / 300) * PS)


def test_reading_of_one_axis_in_its_last_interval():
    grid = Grid("pulse", "high", [10 * PS, 100 * PS, 400 * PS], None)
    grid.values = {(10 * PS, None): 30 * PS, (100 * PS, None): 50 * PS, (400 * PS, None): 110 * PS}
    assert grid.reading(300 * PS, None) == pytest.approx((50 + 60 * 200 / 300) * PS)


@pytest.mark.parametrize("sleep, data", [(401 * PS, 200 * PS), (100 * PS, 1001 * PS), (9 * PS, 200 * PS)])
def test_reading_outside_the_grid_is_refused(sleep, data):
    with pytest.raises(liberty.LibertyError, match="lies outside"):
        corner_table().reading(sleep, data)


def test_table_with_a_missing_figure_fails():
    grid = corner_table()
    del grid.values[(100 * PS, 200 * PS)]
    with pytest.raises(GridError, match=r"hold fall: no figure at hold\.fall\.s100\.d200"):
        grid.reading(55 * PS, 110 * PS)


# ----------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------
def test_plane_needs_no_refinement():
    # bilinear in slew: every midpoint reads exactly
    def plane(s, d):
        return 50 * PS + 0.3 * s - 0.2 * d + 1e8 * s * d
    refinement = checkgrid.refine(grids(), exact(plane), judged_by(plane))
    assert len(refinement.rounds) == 1 and not refinement.rounds[0].misses
    assert refinement.grids[0].sleep == [LOW, HIGH] and refinement.grids[0].data == [LOW, HIGH]
    # the geometric and the arithmetic midpoint of each of the four edges, and their four pairs in the cell
    assert refinement.rounds[0].midpoints == refinement.rounds[0].judged == 12


def curve(s, d):
    # a knee in the SLEEP_B slew near 100 ps, flat in the D slew
    return 20 * PS + 200 * PS * math.tanh(s / (100 * PS))


def test_refinement_ends_with_every_midpoint_held():
    refinement = checkgrid.refine(grids(), exact(curve), judged_by(curve))
    checkgrid.settle(refinement)
    grid = refinement.grids[0]
    assert len(grid.sleep) > 2 and grid.data == [LOW, HIGH]
    assert not refinement.rounds[-1].misses
    for key in grid.midpoints():
        reading = grid.reading(key.sleep, key.data)
        assert abs(curve(key.sleep, key.data) - reading) <= fit.bound(reading)
    # every geometric miss off the centres became a grid point and carries its own figure, and every
    # arithmetic one split its interval at the geometric midpoint, so it has none
    misses = [miss for round_ in refinement.rounds for miss in round_.misses if miss.key.data in (LOW, HIGH)]
    own = [miss for miss in misses if checkgrid.on_axis(miss.key.sleep, grid.sleep)]
    assert own and all(miss.share > 1 for miss in own)
    assert all(miss.figure is None for miss in misses if miss not in own)


def test_a_midpoint_that_kept_its_reading_is_not_judged_again():
    judge = judged_by(curve)
    refinement = checkgrid.refine(grids(), exact(curve), judge)
    judged = [key for call in judge.calls for key, _ in call]
    assert sum(round_.judged for round_ in refinement.rounds) == len(judged)
    assert len(judged) < sum(round_.midpoints for round_ in refinement.rounds)


def hat(value, low, peak, high):
    """Piecewise linear in slew: 0 at low and high, 1 at peak."""
    if low < value <= peak:
        return (value - low) / (peak - low)
    if peak < value < high:
        return (high - value) / (high - peak)
    return 0.0


def offsets(first, second):
    """Misses at the two midpoints of the SLEEP_B axis of the given sizes in bounds, which a split
    of both intervals makes exact: hats in the SLEEP_B slew, peaked at the midpoints."""
    grid = Grid("setup", "rise", [5 * PS, 80 * PS, 1280 * PS], [5 * PS, 1280 * PS])
    bound = fit.bound(100 * PS)

    def function(s, d):
        return 100 * PS + first * bound * hat(s, 5 * PS, 20 * PS, 80 * PS) \
            + second * bound * hat(s, 80 * PS, 320 * PS, 1280 * PS)
    return grid, function


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_unequal_misses_in_both_orders_split_both_intervals(first, second):
    grid, function = offsets(first, second)
    refinement = checkgrid.refine([grid], exact(function), judged_by(function))
    assert [round(s / PS, 6) for s in grid.sleep] == [5, 20, 80, 320, 1280]
    assert grid.data == [5 * PS, 1280 * PS]
    # at the SLEEP_B slew of each peak and at the arithmetic midpoint of the larger hat (0.625 of its peak
    # there), each at both D slews of the grid and at both midpoints of the D axis
    assert len(refinement.rounds[0].misses) == 3 * 4
    assert len(refinement.rounds) == 2 and not refinement.rounds[1].misses
    checkgrid.settle(refinement)
    shares = sorted(round(miss.share, 4) for miss in refinement.rounds[0].misses if miss.figure is not None)
    bound = fit.bound(100 * PS)
    assert shares == sorted(round(size * bound / fit.bound(100 * PS + size * bound), 4)
                            for size in (first, first, second, second))
    # a point inside a cell waits for the split of its cell's edges, and an arithmetic midpoint has no
    # point of its own
    assert [miss.figure for miss in refinement.rounds[0].misses if miss.key.data not in grid.data] == [None] * 6
    arithmetic = [miss for miss in refinement.rounds[0].misses if not checkgrid.on_axis(miss.key.sleep, grid.sleep)]
    assert len(arithmetic) == 4 and all(miss.figure is None for miss in arithmetic)


@pytest.mark.parametrize("size, splits", [(0.99, False), (1.01, True)])
def test_a_midpoint_just_inside_or_just_past_the_bound(size, splits):
    grid = Grid("setup", "rise", [5 * PS, 80 * PS], [5 * PS, 1280 * PS])

    def function(s, d):
        # the reading at 20 ps is 100 ps: the function there lies size bounds of the reading off it
        return 100 * PS + size * fit.bound(100 * PS) * hat(s, 5 * PS, 20 * PS, 80 * PS)
    checkgrid.refine([grid], exact(function), judged_by(function))
    assert (len(grid.sleep) == 3) is splits


@pytest.mark.parametrize("size, splits", [(0.99, False), (1.01, True)])
def test_an_arithmetic_midpoint_just_inside_or_just_past_the_bound(size, splits):
    grid = Grid("setup", "rise", [5 * PS, 80 * PS], [5 * PS, 1280 * PS])

    def function(s, d):
        # peaked at 42.5 ps, the arithmetic midpoint, where the geometric one (20 ps) holds
        return 100 * PS + size * fit.bound(100 * PS) * hat(s, 5 * PS, 42.5 * PS, 80 * PS)
    refinement = checkgrid.refine([grid], exact(function), judged_by(function))
    first = refinement.rounds[0].misses
    assert all(miss.key.sleep == pytest.approx(42.5 * PS) for miss in first)
    # a miss there splits the interval at its geometric midpoint
    assert [round(s / PS, 6) for s in grid.sleep] == ([5, 20, 80] if splits else [5, 80])


def test_midpoints_of_a_grid():
    grid = Grid("setup", "rise", [5 * PS, 80 * PS, 1280 * PS], [5 * PS, 1280 * PS])
    keys = grid.midpoints()
    # 7 SLEEP_B slews by 4 D slews, less the 3 x 2 of the grid
    assert len(keys) == len(set(keys)) == 7 * 4 - 3 * 2
    sleeps = sorted({round(key.sleep / PS, 6) for key in keys})
    assert sleeps == [5, 20, 42.5, 80, 320, 680, 1280]
    # a cell holds every pair of a geometric and an arithmetic midpoint
    datas = {round(key.data / PS, 6) for key in keys if round(key.sleep / PS, 6) == 42.5}
    assert datas == {5, 80, 642.5, 1280}
    # none is a quarter point of the gate
    quarters = {(round(k.sleep / PS, 6), round(k.data / PS, 6)) for k in grid.off_grid(checkgrid.QUARTERS)}
    assert not quarters & {(round(k.sleep / PS, 6), round(k.data / PS, 6)) for k in keys}


def test_points_on_the_edges_of_a_cell():
    grid = Grid("setup", "rise", [5 * PS, 80 * PS, 1280 * PS], [5 * PS, 1280 * PS])
    centre = Key("setup", "rise", 42.5 * PS, 642.5 * PS)
    assert checkgrid.on_edge_of(centre, Key("setup", "rise", 20 * PS, 5 * PS), grid)
    assert checkgrid.on_edge_of(centre, Key("setup", "rise", 80 * PS, 80 * PS), grid)
    # the next cell's edge, a corner and another check are not
    assert not checkgrid.on_edge_of(centre, Key("setup", "rise", 320 * PS, 5 * PS), grid)
    assert not checkgrid.on_edge_of(centre, Key("setup", "rise", 80 * PS, 5 * PS), grid)
    assert not checkgrid.on_edge_of(centre, Key("hold", "rise", 20 * PS, 5 * PS), grid)


def test_a_cell_centre_that_misses_alone_splits_both_axes():
    grid = Grid("setup", "rise", [5 * PS, 1280 * PS], [5 * PS, 1280 * PS])

    def function(s, d):
        # a twist that vanishes on every edge of the cell: bilinear on each quarter of it
        return 100 * PS + 2 * fit.bound(100 * PS) * hat(s, 5 * PS, 80 * PS, 1280 * PS) \
            * hat(d, 5 * PS, 80 * PS, 1280 * PS)
    refinement = checkgrid.refine([grid], exact(function), judged_by(function))
    assert [round(s / PS, 6) for s in grid.sleep] == [5, 80, 1280]
    assert [round(d / PS, 6) for d in grid.data] == [5, 80, 1280]
    # only points inside the cell miss: the geometric centre (2 bounds) and the pairs of a geometric and an
    # arithmetic midpoint (1.06); the arithmetic centre holds (0.56)
    assert sorted(miss.key.id for miss in refinement.rounds[0].misses) == [
        "setup.rise.s642.5.d80", "setup.rise.s80.d642.5", "setup.rise.s80.d80"]
    assert len(refinement.rounds) == 2 and not refinement.rounds[1].misses


def test_grid_past_its_point_count_fails_naming_the_check_and_interval():
    # a function with a corner everywhere: every midpoint misses
    def zigzag(s, d):
        return 100 * PS * (1 + (math.log2(s / LOW) * 7) % 1)
    with pytest.raises(GridError, match=r"setup rise: the SLEEP_B slew axis needs more than 3 points; the check at "
                                        r"setup\.rise\.s\S+ misses between \d+\.\d and \d+\.\d ps"):
        checkgrid.refine(grids(), exact(zigzag), judged_by(zigzag), limit=3)


@pytest.mark.parametrize("garble, problem", [
    (lambda got: got.popitem(), "the bisections gave no figure at"),
    (lambda got: got.update({next(iter(got)): float("nan")}), "is not finite"),
])
def test_measure_that_gives_no_figure_fails(garble, problem):
    def measure(keys):
        got = {key: 100 * PS for key in keys}
        garble(got)
        return got
    with pytest.raises(GridError, match=problem):
        checkgrid.refine(grids(), measure, judged_by(lambda s, d: 100 * PS))


def test_judge_that_gives_no_verdict_fails():
    def judge(items):
        return {key: True for key, _ in items[1:]}
    with pytest.raises(GridError, match="no verdict at setup.rise"):
        checkgrid.refine(grids(), exact(lambda s, d: 100 * PS), judge)


def test_one_axis_grid_refines_its_only_axis():
    pulse = [checkgrid.start("pulse", "high", LOW, HIGH, False)]
    refinement = checkgrid.refine(pulse, exact(lambda s, d: curve(s, None)), judged_by(lambda s, d: curve(s, None)))
    assert refinement.grids[0].data is None and len(refinement.grids[0].sleep) > 2
