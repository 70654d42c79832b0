# ----------------------------------------------------------------------
# fit.py  Logical-effort and written-model fits per arc and edge
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
FIRST_KNOT = 5e-12      # inv_1's fanout-1 chain gives 9.69 ps slews at tt
SLEW_MARGIN = 1.2
LOAD_FLOOR = 0.5e-15
FIT_FANOUTS = (1.0, 2.0, 4.0, 8.0)
HELDOUT_FANOUTS = (3.0, 5.0, 6.0, 7.0)

# Powers of h in the written model: a cubic in sqrt(h).  The h**1.5 term was
# added when the load axis was taken down to LOAD_FLOOR, because the form
# A + B h + E sqrt(h) then missed the held-out bound on output slews.
POWERS = (0.0, 0.5, 1.0, 1.5)
DOMAIN_TOLERANCE = 1e-6

# Beyond fanout 8 the written model has a segment of its own: the cubic in
# sqrt(h) is held at its fanout-8 value and hinge terms in h carry the rest,
# so the far loads cannot bend the curve that logical effort is read from.
SPLIT_FANOUT = FIT_FANOUTS[-1]
HINGES = ("linear", "sqrt")
# Above this input slew the knots are spaced by sqrt(2) rather than 2.
DENSE_KNOTS_FROM = 640e-12


class FitError(Exception):
    pass


def bound(value: float) -> float:
    return max(BOUND_SHARE * abs(value), BOUND_FLOOR)


def ratio(model: float, measured: float) -> float:
    return abs(model - measured) / bound(measured)


def passes(worst_ratio: float) -> bool:
    return math.isfinite(worst_ratio) and worst_ratio <= 1.0


IDENTITY = ("cell", "arc", "edge", "quantity", "point", "t_in", "slew", "h")


def describe(row: dict) -> str:
    words = []
    for name in IDENTITY:
        if name not in row:
            continue
        value = row[name]
        if name in ("t_in", "slew"):
            words.append(f"slew {value * 1e12:.1f} ps")
        elif name == "h":
            words.append(f"fanout {value:.3g}")
        else:
            words.append(str(value))
    return " ".join(words) or "an unnamed row"


def worst(rows: list[dict], key: str = "ratio") -> dict:
    # A NaN never compares greater, so it would hide a miss behind it.
    if not rows:
        raise FitError("no rows to pick a worst from")
    for row in rows:
        value = row.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{key} is {value!r} at {describe(row)}")
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best


# ----------------------------------------------------------------------
# Domain and point rules
# ----------------------------------------------------------------------

def slew_knots(steady_slew: float) -> list[float]:
    if not steady_slew > 0:
        raise FitError(f"steady slew {steady_slew} is not positive")
    top = SLEW_MARGIN * steady_slew
    knots = [FIRST_KNOT]
    while knots[-1] < top * (1 - DOMAIN_TOLERANCE):
        knots.append(knots[-1] * 2)
    return knots


def written_knots(effort_knots: list[float], top: float, dense_from: float | None = None) -> list[float]:
    """Slew knots of the written model: ratio 2 from the first knot, ratio sqrt(2) from
    dense_from on, and the top itself the last knot. Every knot of the effort axis is kept."""
    if not top > FIRST_KNOT:
        raise FitError(f"slew axis top {top * 1e12:.1f} ps is not above the first knot")
    if not effort_knots or effort_knots[-1] > top * (1 + DOMAIN_TOLERANCE):
        raise FitError(f"the effort axis runs past the written top {top * 1e12:.1f} ps")
    knots = [FIRST_KNOT]
    exponent = 0.0
    while True:
        dense = dense_from is not None and knots[-1] >= dense_from * (1 - DOMAIN_TOLERANCE)
        exponent += 0.5 if dense else 1.0
        following = FIRST_KNOT * 2.0 ** exponent
        if following >= top * (1 - DOMAIN_TOLERANCE):
            break
        knots.append(following)
    knots.append(top)
    for knot in effort_knots:
        if not any(abs(knot - k) <= DOMAIN_TOLERANCE * knot for k in knots):
            raise FitError(f"effort knot {knot * 1e12:.1f} ps is not a knot of the written axis")
    return knots


def geometric_midpoints(values: list[float]) -> list[float]:
    return [math.sqrt(a * b) for a, b in zip(values, values[1:])]


def fanouts(h_floor: float, h_top: float) -> tuple[list[float], list[float]]:
    """Fitted and held-out electrical efforts for one arc."""
    if not 0 < h_floor < 1:
        raise FitError(f"load floor h = {h_floor:.3g} is not below fanout 1")
    if h_top < FIT_FANOUTS[-1] * (1 - DOMAIN_TOLERANCE):
        raise FitError(f"load axis top h = {h_top:.3g} is below fanout 8")
    # below fanout 1 the fitted loads halve down to the floor
    low = [h_floor]
    while True:
        candidate = 2.0 ** math.floor(math.log2(low[-1] * 2 * math.sqrt(2)))
        if candidate >= 1.0:
            break
        low.append(candidate)
    high = [*FIT_FANOUTS]
    while high[-1] * 2 < h_top * (1 - DOMAIN_TOLERANCE):
        high.append(high[-1] * 2)
    if h_top > high[-1] * (1 + DOMAIN_TOLERANCE):
        high.append(h_top)
    held = [*geometric_midpoints(low + [1.0]), *HELDOUT_FANOUTS, *geometric_midpoints(high[3:])]
    return low + high, sorted(held)


def written_rectangle(points: list[tuple[float, float, float]], slews: list[float],
                      loads: list[float]) -> tuple[float, float] | None:
    """Top slew and top load of the rectangle, with corners on the candidate axes, that holds
    the most (slew, load, ratio) points all within the bound; None where even the least misses.
    Ties go to the larger slew, then the larger load."""
    if not slews or not loads:
        raise FitError("no candidate top slew or top load for the written rectangle")
    for point in points:
        if len(point) != 3 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in point):
            raise FitError(f"written-range point {point!r} is not a finite slew, load and ratio")
    best = None
    for slew_top in sorted(slews):
        for load_top in sorted(loads):
            inside = [ratio for slew, load, ratio in points
                      if slew <= slew_top * (1 + DOMAIN_TOLERANCE) and load <= load_top * (1 + DOMAIN_TOLERANCE)]
            if any(ratio > 1.0 for ratio in inside):
                continue
            if best is None or len(inside) >= best[0]:
                best = (len(inside), slew_top, load_top)
    return None if best is None else (best[1], best[2])


@dataclass
class Sample:
    role: str           # fit, heldout
    slew: float
    h: float


def samples(knots: list[float], fitted: list[float], held: list[float]) -> list[Sample]:
    out = [Sample("fit", t, h) for t in knots for h in fitted]
    out += [Sample("heldout", t, h) for t in knots for h in held]
    out += [Sample("heldout", t, h) for t in geometric_midpoints(knots) for h in sorted(fitted + held)]
    return out


# ----------------------------------------------------------------------
# Written model
# ----------------------------------------------------------------------

def hinge(name: str, h, split: float):
    if name == "linear":
        return np.maximum(np.asarray(h, dtype=float) - split, 0.0)
    if name == "sqrt":
        return np.maximum(np.sqrt(np.asarray(h, dtype=float)) - math.sqrt(split), 0.0)
    raise FitError(f"unknown hinge term {name!r}")


def hinge_slope(name: str, h: float, split: float) -> float:
    if h <= split:
        return 0.0
    return 1.0 if name == "linear" else 0.5 / math.sqrt(h)


def basis(h, powers: tuple[float, ...], split: float | None, hinges: tuple[str, ...]) -> np.ndarray:
    """Terms of the written model at one fanout or an array of them, last axis by term."""
    h = np.asarray(h, dtype=float)
    held = h if split is None else np.minimum(h, split)
    terms = [held ** p for p in powers] + [hinge(name, h, split) for name in hinges]
    return np.stack(terms, axis=-1)


@dataclass
class Model:
    knots: list[float]
    coefficients: list[list[float]]     # per knot, per term
    h_range: tuple[float, float]
    errors: list[list[float]] = field(default_factory=list)   # standard errors, same shape
    powers: tuple[float, ...] = POWERS
    covariance: np.ndarray | None = None    # of the coefficients, knot by knot; kept by the fit only
    no_error: str | None = None             # why a fit has no covariance
    split: float | None = None              # fanout where the hinge terms start
    hinges: tuple[str, ...] = ()

    def terms(self, slew: float) -> np.ndarray:
        self.check(slew, None)
        table = np.asarray(self.coefficients)
        return np.array([np.interp(slew, self.knots, table[:, j]) for j in range(table.shape[1])])

    def check(self, slew: float, h: float | None) -> None:
        low, high = self.knots[0], self.knots[-1]
        if not low * (1 - DOMAIN_TOLERANCE) <= slew <= high * (1 + DOMAIN_TOLERANCE):
            raise FitError(f"slew {slew * 1e12:.2f} ps lies outside the fitted {low * 1e12:.0f} to {high * 1e12:.0f} ps")
        if h is not None and not self.h_range[0] * (1 - DOMAIN_TOLERANCE) <= h <= self.h_range[1] * (1 + DOMAIN_TOLERANCE):
            raise FitError(f"fanout {h:.3g} lies outside the fitted {self.h_range[0]:.3g} to {self.h_range[1]:.3g}")

    def basis(self, h: float) -> np.ndarray:
        return basis(h, self.powers, self.split, self.hinges)

    def basis_slope(self, h: float) -> np.ndarray:
        held = self.split is None or h < self.split
        slopes = [p * h ** (p - 1) if p and held else 0.0 for p in self.powers]
        return np.array(slopes + [hinge_slope(name, h, self.split) for name in self.hinges])

    def __call__(self, slew: float, h: float) -> float:
        self.check(slew, h)
        return float(self.terms(slew) @ self.basis(h))

    def tangent(self, slew: float, h: float) -> tuple[float, float]:
        """Slope and intercept of the tangent in h at (slew, h)."""
        slope = float(self.terms(slew) @ self.basis_slope(h))
        return slope, self(slew, h) - slope * h

    def tangent_errors(self, slew: float, h: float) -> tuple[float, float]:
        """Standard errors of the tangent's slope and intercept, from the fit's covariance."""
        if self.covariance is None:
            raise FitError(self.no_error or "the model holds no covariance, so its tangent has no standard error")
        self.check(slew, h)
        unit = np.eye(len(self.knots))
        weights = np.array([np.interp(slew, self.knots, unit[k]) for k in range(len(self.knots))])
        slope = self.basis_slope(h)
        intercept = self.basis(h) - slope * h
        errors = []
        for row in (slope, intercept):
            gradient = np.outer(weights, row).ravel()
            errors.append(float(np.sqrt(max(gradient @ self.covariance @ gradient, 0.0))))
        return errors[0], errors[1]

    def to_json(self) -> dict:
        return {"knots": self.knots, "coefficients": self.coefficients, "h_range": list(self.h_range),
                "powers": list(self.powers), "errors": self.errors, "split": self.split,
                "hinges": list(self.hinges)}

    @classmethod
    def from_json(cls, data: dict) -> "Model":
        if tuple(data["powers"]) != POWERS:
            raise FitError(f"model powers {data['powers']} differ from this version's {list(POWERS)}")
        for key in ("split", "hinges"):
            if key not in data:
                raise FitError(f"model has no {key!r}; it was written before the segment beyond fanout 8")
        hinges = tuple(data["hinges"])
        unknown = [name for name in hinges if name not in HINGES]
        if unknown:
            raise FitError(f"model hinge terms {unknown} are not among {list(HINGES)}")
        coefficients = [list(row) for row in data["coefficients"]]
        width = len(POWERS) + len(hinges)
        if any(len(row) != width for row in coefficients):
            raise FitError(f"model rows must hold {width} coefficients, one per term")
        return cls(list(data["knots"]), coefficients, tuple(data["h_range"]),
                   [list(row) for row in data.get("errors", [])], split=data["split"], hinges=hinges)


def fit_model(points: list[tuple[float, float, float]], knots: list[float],
              powers: tuple[float, ...] = POWERS, split: float | None = None,
              hinges: tuple[str, ...] = ()) -> Model:
    """Fit the written model to (slew, h, value) points that lie on the knots. Hinge terms
    are kept only as far as the fitted fanouts beyond split can set them."""
    slews = np.array([p[0] for p in points])
    hs = np.array([p[1] for p in points])
    values = np.array([p[2] for p in points])
    if split is None:
        hinges = ()
    else:
        beyond = len({round(h, 9) for h in hs if h > split * (1 + DOMAIN_TOLERANCE)})
        hinges = tuple(hinges[:beyond])
    width = len(powers) + len(hinges)
    params = lmfit.Parameters()
    for k in range(len(knots)):
        for j in range(width):
            params.add(f"c{k}_{j}", value=0.0)
    scale = np.array([bound(v) for v in values])
    terms = basis(hs, powers, split, hinges)
    weights = _hat_weights(slews, knots)
    if not np.all(weights.sum(axis=1) > 0):
        raise FitError("a fit point lies outside the knots")
    exact = []
    for k in range(len(knots)):
        count = np.count_nonzero(weights[:, k] > 0.5)
        if count < width:
            raise FitError(f"knot {knots[k] * 1e12:.1f} ps has fewer than {width} fit points")
        if count == width:
            exact.append(knots[k])

    def residual(p: lmfit.Parameters) -> np.ndarray:
        table = np.array([[p[f"c{k}_{j}"].value for j in range(width)] for k in range(len(knots))])
        model = np.sum((weights @ table) * terms, axis=1)
        return (model - values) / scale

    result = lmfit.minimize(residual, params, method="leastsq")
    table = [[result.params[f"c{k}_{j}"].value for j in range(width)] for k in range(len(knots))]
    errors = [[result.params[f"c{k}_{j}"].stderr or 0.0 for j in range(width)] for k in range(len(knots))]
    h_range = (float(hs.min()), float(hs.max()))
    shape = {"split": split, "hinges": hinges}
    if exact:
        # A knot with as many points as terms is met exactly, so the residual
        # gives its coefficients no error: lmfit scales their covariance by a
        # residual of rounding size (1e-26 s on the chain fits of inv_1 at tt).
        reason = (f"{len(exact)} knots ({', '.join(f'{k * 1e12:g}' for k in exact)} ps) have as many fit points "
                  f"as the {width} terms, so the fit has no residual to give its figures a standard error")
        return Model(list(knots), table, h_range, [], tuple(powers), None, reason, **shape)
    if result.covar is None:
        raise FitError("the fit gave no covariance, so its figures would have no standard error")
    # lmfit orders the covariance as the parameters were added, knot by knot
    order = [f"c{k}_{j}" for k in range(len(knots)) for j in range(width)]
    if list(result.var_names) != order:
        raise FitError(f"fit parameters came back as {result.var_names[:3]}..., not knot by knot")
    return Model(list(knots), table, h_range, errors, tuple(powers), np.asarray(result.covar), **shape)


def _hat_weights(slews: np.ndarray, knots: list[float]) -> np.ndarray:
    weights = np.zeros((len(slews), len(knots)))
    for k in range(len(knots)):
        unit = np.zeros(len(knots))
        unit[k] = 1.0
        weights[:, k] = np.interp(slews, knots, unit, left=0.0, right=0.0)
    for i, slew in enumerate(slews):
        if abs(slew - knots[0]) <= knots[0] * DOMAIN_TOLERANCE:
            weights[i, :] = 0.0
            weights[i, 0] = 1.0
        if abs(slew - knots[-1]) <= knots[-1] * DOMAIN_TOLERANCE:
            weights[i, :] = 0.0
            weights[i, -1] = 1.0
    return weights


# ----------------------------------------------------------------------
# Textbook logical-effort fit
# ----------------------------------------------------------------------

@dataclass
class Effort:
    slope: float        # tau * g (s)
    intercept: float    # tau * p (s)
    k: float            # slew term, dimensionless
    m: float            # slew term per unit fanout
    slope_error: float | None = None
    intercept_error: float | None = None

    def __call__(self, slew: float, h: float) -> float:
        return self.slope * h + self.intercept + (self.k + self.m * h) * slew

    def to_json(self) -> dict:
        return dict(self.__dict__)


def fit_effort(points: list[tuple[float, float, float]]) -> Effort:
    if len(points) < 4:
        raise FitError(f"the logical-effort fit needs 4 points, got {len(points)}")
    slews = np.array([p[0] for p in points])
    hs = np.array([p[1] for p in points])
    values = np.array([p[2] for p in points])
    scale = np.array([bound(v) for v in values])
    params = lmfit.Parameters()
    params.add("slope", value=1e-11)
    params.add("intercept", value=1e-11)
    params.add("k", value=0.1)
    params.add("m", value=0.0)

    def residual(p: lmfit.Parameters) -> np.ndarray:
        model = p["slope"] * hs + p["intercept"] + (p["k"] + p["m"] * hs) * slews
        return (model - values) / scale

    result = lmfit.minimize(residual, params, method="leastsq")
    p = result.params
    # A standard error that lmfit could not estimate stays None, never zero:
    # with no spare point it reports 0.0 for a fit that meets every point.
    def error(value) -> float | None:
        spare = len(points) > len(params)
        return float(value) if spare and value is not None and math.isfinite(value) and value > 0 else None

    return Effort(p["slope"].value, p["intercept"].value, p["k"].value, p["m"].value,
                  error(p["slope"].stderr), error(p["intercept"].stderr))


@dataclass
class Misses:
    low: float          # lowest and highest missing slew of the run (s)
    high: float
    bottom: bool        # the run starts at the lowest measured slew
    top: bool           # the run ends at the highest measured slew


def effort_misses(points: list[tuple[float, float, float]]) -> list[Misses]:
    """Runs of neighbouring measured input slews at which a (slew, h, ratio) point of the
    textbook fit misses the bound, lowest first. Fanouts below 1 are not judged."""
    judged = []
    for point in points:
        try:
            slew, h, share = point
        except (TypeError, ValueError):
            raise FitError(f"textbook point {point!r} is not an input slew, fanout and ratio") from None
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (slew, h, share)):
            raise FitError(f"textbook point {point!r} holds a value that is not a finite number")
        if slew <= 0 or h <= 0 or share < 0:
            raise FitError(f"textbook point {point!r} has a slew or fanout that is not positive, or a negative ratio")
        if h >= 1.0 - DOMAIN_TOLERANCE:
            judged.append((slew, share))
    if not judged:
        raise FitError("no textbook point at fanout 1 or above to judge")

    slews = sorted({slew for slew, _ in judged})
    missing = {slew for slew, share in judged if share > 1.0}
    runs: list[Misses] = []
    for index, slew in enumerate(slews):
        if slew not in missing:
            continue
        if index > 0 and slews[index - 1] in missing:
            runs[-1].high = slew
        else:
            runs.append(Misses(slew, slew, index == 0, False))
    for run in runs:
        run.top = run.high == slews[-1]
    return runs


def tau_from(reference_rise: Effort, reference_fall: Effort) -> float:
    return 0.5 * (reference_rise.slope + reference_fall.slope)
