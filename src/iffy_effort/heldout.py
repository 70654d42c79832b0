# ----------------------------------------------------------------------
# heldout.py  Held-out points simulated afresh against the fit
# ----------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

from . import benches, chain, emit, fit, flow, kit, measure
from .benches import ArcSpec, Point
from .flow import EDGES, QUANTITIES


HELDOUT_STAGES = flow.HELDOUT_CHAIN_STAGES    # measured stages of the held-out chains


class HeldoutError(Exception):
    pass


def arc_points(arc: dict) -> list[Point]:
    """Held-out points of the arc's written range."""
    written = arc.get("written")
    if written is None:
        raise HeldoutError(f"arc {arc.get('related')}-{arc.get('output')} has no written range in its fit")
    points = []
    for index, sample in enumerate(fit.samples(arc["knots"], arc["fitted_h"], arc["heldout_h"])):
        point = Point(f"h{index}", sample.slew, sample.h * arc["cin"])
        if sample.role == "heldout" and flow.inside({"t_in": point.slew, "load": point.load}, written):
            points.append(point)
    return points


def chain_heldout_slews(knots: list[float]) -> dict[int, list[float]]:
    """Slews of the chain decks that hold a held-out point: the midpoints at
    every fanout, and every knot at the fanouts the fit never sees."""
    middle = fit.geometric_midpoints(knots)
    return {fanout: sorted(middle) if fanout in fit.FIT_FANOUTS else flow.chain_slews(knots)
            for fanout in flow.CHAIN_FANOUTS}


def run(cell: str, corner: str, build: Path, header: Path, netlist: Path, folder: Path,
        jobs: int | None = None, kit_name: str | None = None) -> tuple[float, list[str]]:
    data = emit.load_fit(build, corner)
    name = kit.full_name(cell)
    if name not in data["cells"]:
        raise HeldoutError(f"{name} has no fit at {corner}")
    entry = data["cells"][name]
    if not entry.get("arcs"):
        raise HeldoutError(f"{name} has no characterised arc at {corner}, so no point can be compared")
    if not entry["passed"]:
        raise HeldoutError(f"{name} was left out of the {corner} library "
                           f"(held-out worst {entry['heldout_worst']:.2f} of the bound)")
    conventions = kit.read_conventions(corner, kit_name)
    view = kit.read_cells(corner, [name], kit_name)[name]
    subckt = kit.subckt(name, path=netlist)
    text = benches.header_signoff(header, netlist)

    lumped_jobs = []
    plans = []
    for arc in entry["arcs"]:
        spec = ArcSpec(name, arc["related"], arc["output"], arc["sense"], arc["side_states"])
        models = {(edge, quantity): fit.Model.from_json(arc["edges"][edge][quantity]["model"])
                  for edge in EDGES for quantity in QUANTITIES}
        cin = arc["cin"]

        def expect(slew: float, load: float, models=models, cin=cin) -> tuple[float, float]:
            return tuple(max(models[(edge, quantity)](slew, load / cin) for edge in EDGES) for quantity in QUANTITIES)

        # A netlist under test that is slower than the fitted one runs its
        # points again with longer windows (benches.run_settled).
        points = arc_points(arc)
        if "chain" in arc:
            lumped_jobs.append(benches.LumpedJob(
                f"{name}/{spec.name}", folder / spec.name, corner, conventions, view, subckt, spec,
                points, text, expect))
        else:
            lumped_jobs.append(benches.EnableJob(
                f"{name}/{spec.name}", folder / spec.name, corner, conventions, view, subckt, spec,
                points, text, expect, flow.opening_edge(arc["timing_type"])))
        plans.append((arc, spec, models, points))

    # chains of every fanout, for the held-out points of the chain context
    liberty = kit.liberty_path(corner, kit_name)
    model = chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path(kit_name))
    # Held-out points of the chain context lie on the first stage, so only it
    # is measured, in the window of one stage, on a chain of two stages whose
    # second loads it as in the fit (flow.HELDOUT_CHAIN_LENGTH).
    chain_plans = []
    for arc, spec, _, _ in plans:
        if "chain" not in arc:
            continue
        chains = chain.prepare(f"{name}/{spec.name}.chain", folder / f"{spec.name}.chain", liberty, conventions,
                               view, subckt, spec, flow.CHAIN_FANOUTS, flow.HELDOUT_CHAIN_LENGTH,
                               chain_heldout_slews(arc["effort_knots"]), text, flow.chain_window(arc, HELDOUT_STAGES),
                               model, steady=arc["arc_steady_slew"], measured=HELDOUT_STAGES)
        chain_plans.append((arc, spec, chains))
    chain_decks = [job for _, _, chains in chain_plans for job in chains.jobs]
    results = benches.run_settled(lumped_jobs + chain_decks, None, jobs)
    chain_runs = flow.split_runs([chains for _, _, chains in chain_plans], results[len(lumped_jobs):])

    tops = []
    lines = []
    for (arc, spec, chains), result in zip(chain_plans, chain_runs):
        models = {(edge, quantity): fit.Model.from_json(arc["chain"]["edges"][edge][quantity]["model"])
                  for edge in EDGES for quantity in QUANTITIES}
        compared = {}
        for row in chain.measured_stages(chains, result):
            if flow.chain_role(row, arc["effort_knots"]) != "heldout":
                continue
            for quantity in QUANTITIES:
                value = fit.ratio(models[(row["edge"], quantity)](row["t_in"], row["fanout"]), row[quantity])
                compared.setdefault((row["edge"], quantity), []).append({
                    "cell": name, "arc": spec.name, "edge": row["edge"], "quantity": quantity,
                    "point": row["point"], "slew": row["t_in"], "h": float(row["fanout"]), "ratio": value})
        for (edge, quantity), rows in sorted(compared.items()):
            top = fit.worst(rows)
            lines.append(f"# {spec.name} chain {edge} {quantity}: worst {top['ratio']:.3f} of the bound "
                         f"at slew {top['slew'] * 1e12:.1f} ps and fanout {top['h']:.0f}")
            tops.append(top)

    for (arc, spec, models, points), result in zip(plans, results[:len(lumped_jobs)]):
        vout = benches.swing(view, conventions, spec.output)
        compared: dict[tuple[str, str], list[dict]] = {}
        for point in points:
            where = str(result.decks[point.id])
            if "chain" in arc:
                got = benches.lumped_values(result.values, point, spec.sense, len(spec.side_states), vout,
                                            conventions, where)
            else:
                edges = benches.enable_edges(spec, view.latch.data_in)
                got = benches.enable_values(result.values, point, edges, vout, conventions, where)
            h = point.load / arc["cin"]
            for edge in EDGES:
                for column, quantity in enumerate(QUANTITIES):
                    value = fit.ratio(models[(edge, quantity)](point.slew, h), got[edge][column])
                    compared.setdefault((edge, quantity), []).append({
                        "cell": name, "arc": spec.name, "edge": edge, "quantity": quantity,
                        "point": point.id, "slew": point.slew, "h": h, "ratio": value})
        for (edge, quantity), rows in sorted(compared.items()):
            top = fit.worst(rows)
            lines.append(f"# {spec.name} {edge} {quantity}: worst {top['ratio']:.3f} of the bound "
                         f"at slew {top['slew'] * 1e12:.1f} ps and fanout {top['h']:.2f}")
            tops.append(top)
    if not tops:
        raise HeldoutError(f"{name} has no held-out point to compare at {corner}")
    return fit.worst(tops)["ratio"], lines


def from_environment(cell: str, build: Path, jobs: int | None) -> int:
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(v)]
    if missing:
        raise HeldoutError(f"{', '.join(missing)} not set; this command runs under signoff")
    worst, lines = run(cell, os.environ["SIGNOFF_CORNER"], build, Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / "heldout", jobs)
    for line in lines:
        print(line)
    print(measure.figure_line("worst", worst))
    return 0
