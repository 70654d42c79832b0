# ----------------------------------------------------------------------
# checkgrid.py  Check grids of the latch: refinement and the points between them
# ----------------------------------------------------------------------
"""Grids of the latch's setup, hold and pulse-width tables.

A grid starts from the two ends of the written slew axis on each of its axes
(SLEEP_B slew, and D slew for setup and hold) and gains the geometric midpoint
of an interval wherever the check at a midpoint misses the bound, until every
midpoint of the final grid holds. Each interval is judged at its geometric
midpoint and at its arithmetic midpoint, because STA reads a table linearly in
slew, so on a wide interval the reading errs most near the arithmetic middle:
on lpflow_inputisolatch_1 at tt, setup with D falling at SLEEP_B 1.5 ns held
at the geometric midpoint of D 5 to 86.6 ps (1.00 of the bound) and missed
by 1.26 at 29.7 and 42.4 ps. A cell is judged at all four pairs of them:
at ss, setup with D rising held at both centres of the cell of 5 to 86.6 ps
on both axes (0.64 and 0.67) and missed by 1.25 at SLEEP_B 45.8 ps, D 20.8 ps.
A miss at any of them splits its interval at the geometric midpoint. The between-points gate then judges the geometric quarter
points of every interval of the final grid, which the refinement never
simulated. The simulations are given as two callables, so
the algorithm is tested without ngspice:

    measure(keys) -> {key: figure}            a bisection at each grid point
    judge([(key, reading)]) -> {key: bool}    whether the check at key lies
                                              within the bound of the reading
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from . import fit, liberty

AXIS_POINTS = 12         # most points an axis may hold; a grid that needs more fails
MIDPOINTS = (0.5,)       # shares of an interval, geometric, that the refinement judges, with the arithmetic midpoint
QUARTERS = (0.25, 0.75)  # and that the between-points gate judges
TOLERANCE = 1e-9         # relative, for a slew on an axis


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Key:
    check: str               # setup, hold or pulse
    edge: str                # D edge of setup and hold; high for the pulse width
    sleep: float             # SLEEP_B slew (s)
    data: float | None       # D slew (s); None for the pulse width

    @property
    def id(self) -> str:
        data = "" if self.data is None else f".d{self.data * 1e12:.4g}"
        return f"{self.check}.{self.edge}.s{self.sleep * 1e12:.4g}{data}"


def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def geometric(low: float, high: float, share: float) -> float:
    if not (0 < low < high):
        raise GridError(f"interval [{low:g}, {high:g}] s is not a positive rising interval")
    return low * (high / low) ** share


def on_axis(value: float, axis: list[float]) -> bool:
    return any(math.isclose(value, point, rel_tol=TOLERANCE) for point in axis)


def between(axis: list[float], shares: tuple[float, ...]) -> list[float]:
    """Points at the given geometric shares of every interval of the axis."""
    return [geometric(low, high, share) for low, high in zip(axis, axis[1:]) for share in shares]


def middles(axis: list[float]) -> list[float]:
    """The arithmetic midpoint of every interval of the axis."""
    for low, high in zip(axis, axis[1:]):
        if not (0 < low < high):
            raise GridError(f"interval [{low:g}, {high:g}] s is not a positive rising interval")
    return [0.5 * (low + high) for low, high in zip(axis, axis[1:])]


def interval_of(axis: list[float], value: float) -> tuple[float, float]:
    for low, high in zip(axis, axis[1:]):
        if low < value < high:
            return low, high
    raise GridError(f"{ps(value)} ps lies in no interval of the axis {', '.join(ps(v) for v in axis)} ps")


@dataclass
class Grid:
    check: str
    edge: str
    sleep: list[float]
    data: list[float] | None
    values: dict[tuple[float, float | None], float] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.check} {self.edge}"

    def key(self, sleep: float, data: float | None) -> Key:
        return Key(self.check, self.edge, sleep, data)

    def points(self) -> list[tuple[float, float | None]]:
        if self.data is None:
            return [(sleep, None) for sleep in self.sleep]
        return [(sleep, data) for sleep in self.sleep for data in self.data]

    def keys(self) -> list[Key]:
        return [self.key(sleep, data) for sleep, data in self.points()]

    def off_grid(self, shares: tuple[float, ...]) -> list[Key]:
        """Every point with each coordinate on the axis or at a share of an interval, and one at least off it."""
        return self._off(lambda axis: between(axis, shares))

    def _off(self, inner: Callable[[list[float]], list[float]]) -> list[Key]:
        sleeps = sorted(self.sleep + inner(self.sleep))
        if self.data is None:
            return [self.key(sleep, None) for sleep in sleeps if not on_axis(sleep, self.sleep)]
        datas = sorted(self.data + inner(self.data))
        return [self.key(sleep, data) for sleep in sleeps for data in datas
                if not (on_axis(sleep, self.sleep) and on_axis(data, self.data))]

    def midpoints(self) -> list[Key]:
        """The points that the refinement judges: on each axis the geometric and the arithmetic midpoint
        of every interval, so two points on each interval of a line of the grid and four in each cell."""
        return self._off(lambda axis: between(axis, MIDPOINTS) + middles(axis))

    def table(self) -> list[list[float]] | list[float]:
        missing = [key.id for key in self.keys() if (key.sleep, key.data) not in self.values]
        if missing:
            raise GridError(f"{self.name}: no figure at {missing[0]}")
        if self.data is None:
            return [self.values[(sleep, None)] for sleep in self.sleep]
        return [[self.values[(sleep, data)] for data in self.data] for sleep in self.sleep]

    def reading(self, sleep: float, data: float | None) -> float:
        """The value that STA reads between the grid points: linear in slew, bilinear in two axes."""
        if self.data is None:
            table = liberty.Table(self.sleep, [0.0, 1.0], [[v, v] for v in self.table()])
            return liberty.interpolate(table, sleep, 0.0)
        return liberty.interpolate(liberty.Table(self.sleep, self.data, self.table()), sleep, data)

    def insert(self, axis: str, value: float) -> None:
        points = getattr(self, axis)
        if not on_axis(value, points):
            points.append(value)
            points.sort()


def start(check: str, edge: str, low: float, high: float, two_axes: bool) -> Grid:
    if not (0 < low < high):
        raise GridError(f"{check} {edge}: the slew axis [{low:g}, {high:g}] s is not a positive rising interval")
    return Grid(check, edge, [low, high], [low, high] if two_axes else None)


# ----------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------

@dataclass
class Miss:
    key: Key
    reading: float          # the table's value there before the point was added
    figure: float | None = None

    @property
    def share(self) -> float | None:
        """The miss as a share of the bound, once the point has its own figure."""
        if self.figure is None:
            return None
        return abs(self.figure - self.reading) / fit.bound(self.figure)


@dataclass
class Round:
    judged: int             # midpoints judged afresh in this round
    midpoints: int          # midpoints of the grids in this round
    misses: list[Miss]


@dataclass
class Refinement:
    grids: list[Grid]
    rounds: list[Round]

    def grid(self, check: str, edge: str) -> Grid:
        for grid in self.grids:
            if (grid.check, grid.edge) == (check, edge):
                return grid
        raise GridError(f"no grid for {check} {edge}")


Measure = Callable[[list[Key]], dict[Key, float]]
Judge = Callable[[list[tuple[Key, float]]], dict[Key, bool]]


def fill(grids: list[Grid], measure: Measure) -> None:
    """A figure at every grid point that has none."""
    wanted = [key for grid in grids for key in grid.keys() if (key.sleep, key.data) not in grid.values]
    if not wanted:
        return
    got = measure(wanted)
    for grid in grids:
        for key in grid.keys():
            if (key.sleep, key.data) in grid.values:
                continue
            if key not in got:
                raise GridError(f"{grid.name}: the bisections gave no figure at {key.id}")
            value = got[key]
            if not math.isfinite(value):
                raise GridError(f"{grid.name}: the figure at {key.id} is not finite ({value!r})")
            grid.values[(key.sleep, key.data)] = value


def verdicts(items: list[tuple[Key, float]], judge: Judge) -> dict[Key, bool]:
    if not items:
        return {}
    got = judge(items)
    missing = [key.id for key, _ in items if key not in got]
    if missing:
        raise GridError(f"no verdict at {missing[0]}")
    return {key: bool(got[key]) for key, _ in items}


def refine(grids: list[Grid], measure: Measure, judge: Judge, limit: int = AXIS_POINTS) -> Refinement:
    """Add the midpoint of every interval where a midpoint misses, until every midpoint holds."""
    judged: dict[tuple[Key, float], bool] = {}
    rounds: list[Round] = []
    while True:
        fill(grids, measure)
        # a midpoint whose reading has not changed keeps its verdict
        candidates = [(key, grid.reading(key.sleep, key.data)) for grid in grids for key in grid.midpoints()]
        fresh = [item for item in candidates if item not in judged]
        for key, verdict in verdicts(fresh, judge).items():
            judged[(key, dict(fresh)[key])] = verdict
        misses = [Miss(key, reading) for key, reading in candidates if not judged[(key, reading)]]
        rounds.append(Round(len(fresh), len(candidates), misses))
        if not misses:
            return Refinement(grids, rounds)
        split(grids, misses, limit)


def on_edge_of(centre: Key, other: Key, grid: Grid) -> bool:
    """Whether other is a point on an edge of the grid cell that holds centre, and not on its corners."""
    if (other.check, other.edge) != (centre.check, centre.edge) or other == centre:
        return False
    sleep_cell = interval_of(grid.sleep, centre.sleep)
    data_cell = interval_of(grid.data, centre.data)

    def inside(value: float, cell: tuple[float, float]) -> bool:
        return cell[0] < value < cell[1] and not on_axis(value, list(cell))

    def at_end(value: float, cell: tuple[float, float]) -> bool:
        return any(math.isclose(value, end, rel_tol=TOLERANCE) for end in cell)
    along_sleep = inside(other.sleep, sleep_cell) and at_end(other.data, data_cell)
    along_data = inside(other.data, data_cell) and at_end(other.sleep, sleep_cell)
    return along_sleep or along_data


def split(grids: list[Grid], misses: list[Miss], limit: int) -> None:
    """Every interval that holds a missing midpoint gains its geometric midpoint. A midpoint on a line
    of the grid splits the interval of its other axis. A cell centre that misses splits both of its
    intervals, unless a midpoint on an edge of its cell missed too: that split comes first, and the
    centre is judged again on the finer grid."""
    added: dict[tuple[int, str], set[float]] = {}
    for miss in misses:
        grid = next(grid for grid in grids if (grid.check, grid.edge) == (miss.key.check, miss.key.edge))
        centre = grid.data is not None and not on_axis(miss.key.sleep, grid.sleep) \
            and not on_axis(miss.key.data, grid.data)
        if centre and any(on_edge_of(miss.key, other.key, grid) for other in misses):
            continue
        index = next(i for i, grid in enumerate(grids) if (grid.check, grid.edge) == (miss.key.check, miss.key.edge))
        grid = grids[index]
        for axis, value in (("sleep", miss.key.sleep), ("data", miss.key.data)):
            if value is None or on_axis(value, getattr(grid, axis)):
                continue
            low, high = interval_of(getattr(grid, axis), value)
            value = geometric(low, high, 0.5)
            if len(getattr(grid, axis)) + len(added.get((index, axis), set()) | {value}) > limit:
                raise GridError(f"{grid.name}: the {'SLEEP_B' if axis == 'sleep' else 'D'} slew axis needs more "
                                f"than {limit} points; the check at {miss.key.id} misses between {ps(low)} and "
                                f"{ps(high)} ps")
            added.setdefault((index, axis), set()).add(value)
    for (index, axis), values in added.items():
        for value in values:
            grids[index].insert(axis, value)


def settle(refinement: Refinement) -> None:
    """Each miss takes the figure that its added point was given. A cell centre that waited for the
    split of an edge of its cell, and an arithmetic midpoint, which splits its interval at the geometric
    midpoint, have no figure of their own unless a later round added that point."""
    for round_ in refinement.rounds:
        for miss in round_.misses:
            grid = refinement.grid(miss.key.check, miss.key.edge)
            miss.figure = grid.values.get((miss.key.sleep, miss.key.data))
