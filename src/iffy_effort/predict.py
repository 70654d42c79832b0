# ----------------------------------------------------------------------
# predict.py  The written model of a fit at a point, read from its model.json
# ----------------------------------------------------------------------
# The fit (flow.py) runs the benches and builds the models; this module only
# reads what it wrote, so that compare and findings need none of the runs.
from __future__ import annotations

import math

from . import fit

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
CONTEXTS = ("lumped", "chain")


class PredictError(Exception):
    pass


def arc_model(arc: dict, context: str, edge: str, quantity: str) -> fit.Model:
    """The written model of one arc, load context, output edge and quantity."""
    where = f"{arc.get('related')}-{arc.get('output')} {context} {edge} {quantity}"
    if context not in CONTEXTS:
        raise PredictError(f"{where}: context {context!r} is not one of {', '.join(CONTEXTS)}")
    if edge not in EDGES or quantity not in QUANTITIES:
        raise PredictError(f"{where}: no such edge or quantity")
    if context == "chain":
        if "chain" not in arc:
            raise PredictError(f"{where}: the arc has no chain context")
        edges = arc["chain"]["edges"]
    else:
        edges = arc["edges"]
    try:
        return fit.Model.from_json(edges[edge][quantity]["model"])
    except (KeyError, TypeError) as error:
        raise PredictError(f"{where}: the fit holds no model ({error})") from None


def at(arc: dict, context: str, edge: str, quantity: str, slew: float, h: float) -> float:
    """The model's delay or output slew (s) at an input slew (s) and electrical effort."""
    model = arc_model(arc, context, edge, quantity)
    try:
        value = model(slew, h)
    except fit.FitError as error:
        raise PredictError(f"{arc.get('related')}-{arc.get('output')} {context} {edge} {quantity}: {error}") from None
    if not math.isfinite(value):
        raise PredictError(f"{arc.get('related')}-{arc.get('output')} {context} {edge} {quantity}: "
                           f"the model gives {value!r} at {slew * 1e12:.2f} ps and fanout {h:g}")
    return value


def equivalent_load(cell: dict, pin: str, edge: str, fanout: float) -> float:
    """Delay-equivalent load (F) of fanout copies of a pin whose input makes edge: the
    lumped load that gives the chain fit's delay at fanout 4 and t_ref, per copy."""
    try:
        per_copy = cell["pin_capacitance"][pin][edge]["equivalent"]
    except (KeyError, TypeError):
        raise PredictError(f"pin {pin} has no delay-equivalent capacitance for a {edge} input in the fit") from None
    if not (isinstance(per_copy, (int, float)) and math.isfinite(per_copy) and per_copy > 0):
        raise PredictError(f"pin {pin}: delay-equivalent capacitance {per_copy!r} is not a positive number")
    return fanout * per_copy
