# ----------------------------------------------------------------------
# flow.py  Characterisation runs behind the fit command
# ----------------------------------------------------------------------
from __future__ import annotations

import csv
import hashlib
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, chain, checkgrid, coefficients, constraints, extract, fit, kit, logic, measure, spice
from .benches import ArcSpec, ChainSpec, Point
from .predict import EDGES, QUANTITIES

REFERENCE_CELL = kit.REFERENCE_CELL
STEP_CHECK_SHARE = 0.1


class FlowError(Exception):
    pass


@dataclass
class CellSetup:
    view: kit.CellView
    subckt: kit.Subckt
    copy: kit.NetlistCopy
    arcs: list[ArcSpec]
    timing_types: dict[str, str]
    netlist_kind: str = "extracted"
    enable_arcs: list[ArcSpec] = field(default_factory=list)   # latch enable to output, lumped only


def read_cell_list(path: Path) -> list[str]:
    if not path.is_file():
        raise FlowError(f"cell list {path} is missing")
    names = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    names = list(dict.fromkeys(kit.full_name(n) for n in names if n))
    if not names:
        raise FlowError(f"cell list {path} names no cell")
    return names


NETLISTS = ("extracted", "plain")


def netlist(name: str, build: Path, kit_name: str | None, kind: str = "extracted") -> kit.NetlistCopy:
    """The cell's C-only extraction, or for comparison the kit's plain netlist."""
    if kind == "extracted":
        return extract.extract(name, build, kit_name)
    if kind == "plain":
        return kit.copy_netlist(name, build, kit_name)
    raise FlowError(f"netlist kind {kind!r}: not one of {', '.join(NETLISTS)}")


def setup_cells(corner: str, names: list[str], build: Path, kit_name: str | None,
                netlists: str = "extracted") -> dict[str, CellSetup]:
    views = kit.read_cells(corner, names, kit_name)
    setups = {}
    for name in names:
        view = views[name]
        arcs = logic.cell_arcs(view)
        if not arcs:
            raise FlowError(f"{name} has no timing arc to characterise")
        enables = logic.enable_arcs(view)
        copy = netlist(name, build, kit_name, netlists)
        setups[name] = CellSetup(
            view=view, subckt=kit.subckt(name, path=copy.path), copy=copy,
            arcs=[ArcSpec(name, a.related_pin, a.output, a.timing_sense, a.side_states or [{}]) for a in arcs],
            timing_types={f"{a.related_pin}-{a.output}": a.timing_type for a in arcs + enables},
            netlist_kind=netlists,
            enable_arcs=[ArcSpec(name, a.related_pin, a.output, a.timing_sense, a.side_states) for a in enables])
    return setups


def require_reference(names) -> None:
    if REFERENCE_CELL not in names:
        raise FlowError(f"tau is taken from {REFERENCE_CELL}, which is not in the cell list")


def cin_side_states(setup: CellSetup) -> dict[str, dict[str, int]]:
    states = {}
    for pin in setup.view.inputs:
        arcs = [a for a in setup.arcs if a.related == pin.name]
        if arcs:
            states[pin.name] = arcs[0].side_states[0]
        else:
            states[pin.name] = {p.name: 0 for p in setup.view.inputs if p.name != pin.name}
    return states


# ----------------------------------------------------------------------
# Probe: input capacitance and steady slews
# ----------------------------------------------------------------------

PROBE_WINDOW = {"tt": 3e-9, "ff": 2.5e-9, "ss": 6e-9}
CHAIN_NODES = (benches.CHAIN_STAGES - 1, benches.CHAIN_STAGES)


def largest(values: list[float]) -> float:
    if not values:
        raise FlowError("no steady slew was measured")
    top = values[0]
    for value in values[1:]:
        if value > top:
            top = value
    return top


def probe(corner: str, conventions: kit.Conventions, setups: dict[str, CellSetup], header: str,
          build: Path, jobs: int | None) -> tuple[dict, dict, float | None, dict, dict]:
    decks, chains_of = probe_decks(corner, conventions, setups, header, build)
    return probe_values(conventions, setups, chains_of, spice.run_all(decks, build / "cache", jobs))


def probe_decks(corner: str, conventions: kit.Conventions, setups: dict[str, CellSetup], header: str,
                build: Path) -> tuple[list, dict[str, list[ChainSpec]]]:
    """One probe deck a cell, and the chains that each deck holds."""
    decks = []
    chains_of: dict[str, list[ChainSpec]] = {}
    for name, setup in setups.items():
        folder = build / "runs" / corner / name / "probe"
        chains = chains_of[name] = []
        for index, arc in enumerate(setup.arcs):
            for state, side in enumerate(arc.side_states):
                chains.append(ChainSpec(f"fo8_{index}_{state}", arc, 8, side))
        if name == REFERENCE_CELL:
            chains.append(ChainSpec("fo4", setup.arcs[0], 4, setup.arcs[0].side_states[0]))
        netlist = benches.include(setup.copy.path, folder)
        decks.append(benches.probe_deck(
            f"{name}/probe", folder, corner, conventions, setup.view, setup.subckt,
            cin_side_states(setup), chains, header + "\n" + netlist, PROBE_WINDOW[corner]))
    return decks, chains_of


def probe_values(conventions: kit.Conventions, setups: dict[str, CellSetup], chains_of: dict[str, list[ChainSpec]],
                 results: list) -> tuple[dict, dict, float | None, dict, dict]:
    """Input capacitance, steady slews and t_ref from the probe runs, one a cell in the order of setups."""
    if len(results) != len(setups):
        raise FlowError(f"{len(results)} probe runs for {len(setups)} cells")
    cin: dict[str, dict[str, float]] = {}
    steady: dict[str, float] = {}
    arc_steady: dict[str, dict[str, float]] = {}
    arc_delay: dict[str, dict[str, float]] = {}
    t_ref = None
    for (name, setup), result in zip(setups.items(), results):
        where = str(result.deck.folder / "deck.sp")
        values = result.values
        cin[name] = {}
        for pin in setup.view.inputs:
            vin = benches.swing(setup.view, conventions, pin.name)
            charge = values[f"cin_{pin.name}"]
            cin[name][pin.name] = 0.5 * (abs(charge["q_rise"]) + abs(charge["q_fall"])) / vin
        slews = []
        arc_steady[name] = {}
        arc_delay[name] = {}
        for probe_chain in chains_of[name]:
            if probe_chain.fanout == 8:
                got = values[f"{probe_chain.id}_delay"]
                arc_delay[name][probe_chain.arc.name] = largest(
                    [arc_delay[name].get(probe_chain.arc.name, 0.0), got["delay_rise"], got["delay_fall"]])
            vout = benches.swing(setup.view, conventions, probe_chain.arc.output)
            for stage in CHAIN_NODES:
                got = values[f"{probe_chain.id}_{stage}"]
                for level in ("v_1", "v_2"):
                    if not benches.chain_settled(got[level], vout):
                        raise FlowError(f"{where}: chain {probe_chain.id} node {stage} has not settled ({got[level]:.3f} V)")
                if probe_chain.fanout == 8:
                    slews += [got["slew_rise"], got["slew_fall"]]
                    mine = largest([got["slew_rise"], got["slew_fall"]]) / conventions.slew_derate
                    arc_steady[name][probe_chain.arc.name] = largest(
                        [arc_steady[name].get(probe_chain.arc.name, 0.0), mine])
        steady[name] = largest(slews) / conventions.slew_derate
        if name == REFERENCE_CELL:
            inner = values[f"fo4_{benches.CHAIN_STAGES - 1}"]
            t_ref = 0.5 * (inner["slew_rise"] + inner["slew_fall"]) / conventions.slew_derate
    return cin, steady, t_ref, arc_steady, arc_delay


# ----------------------------------------------------------------------
# Lumped-load bench
# ----------------------------------------------------------------------

def output_tops(corner: str, setup: CellSetup, kit_name: str | None) -> dict[str, float]:
    """Top of each output pin's load axis: the pin's max_capacitance in the corner's kit Liberty."""
    return {pin.name: kit.pin_limit(corner, setup.view.name, pin.name, "max_capacitance", kit_name)
            for pin in setup.view.outputs}


def slew_tops(corner: str, setup: CellSetup, kit_name: str | None) -> dict[str, float]:
    """Top of each input pin's slew axis: the pin's max_transition in the corner's kit Liberty."""
    return {pin.name: kit.pin_limit(corner, setup.view.name, pin.name, "max_transition", kit_name)
            for pin in setup.view.inputs}


def arc_domain(arc: ArcSpec, effort_knots: list[float], slew_top: float, cin: float, load_top: float) -> dict:
    """Written domain of one arc: slew knots to the kit's max_transition and loads to its max_capacitance.
    The textbook fit and the chain context keep the effort axis and fanouts 1 to 8."""
    if load_top < fit.FIT_FANOUTS[-1] * cin * (1 - fit.DOMAIN_TOLERANCE):
        raise FlowError(f"{arc.name}: the kit's max_capacitance {load_top * 1e15:.2f} fF lies below fanout 8 "
                        f"({fit.FIT_FANOUTS[-1] * cin * 1e15:.2f} fF), where logical effort is fitted")
    knots = fit.written_knots(effort_knots, slew_top, fit.DENSE_KNOTS_FROM)
    fitted, held = fit.fanouts(fit.LOAD_FLOOR / cin, load_top / cin)
    return {"knots": knots, "effort_knots": list(effort_knots), "cin": cin, "fitted_h": fitted,
            "heldout_h": held, "load_top": load_top, "slew_top": slew_top}


# Expected output of a lumped point, from the probe's fanout-8 chain of its
# arc: delay and slew fall linearly with the load to a share of their
# fanout-8 values, and the delay grows with the input slew. Against the
# first full fit of the eight cells at tt and ss (4208 points) the delay
# share keeps the window above the measured settling time, and the slew
# share keeps the expected slew within 1.22 times the measured one, so the
# step limit is never much coarser than STEPS_PER_EDGE asks.
EXPECT_DELAY_SHARE = 0.7    # of the fanout-8 stage delay, left at no load
EXPECT_DELAY_SLEW = 0.4     # delay per unit of input slew
EXPECT_SLEW_SHARE = 0.05    # of the fanout-8 output slew, left at no load


def expected_output(delay8: float, slew8: float, cin: float) -> benches.Expect:
    if not (delay8 > 0 and slew8 > 0 and cin > 0):
        raise FlowError(f"probe figures delay {delay8!r}, slew {slew8!r} and input capacitance {cin!r} "
                        "must be positive")
    top = fit.FIT_FANOUTS[-1] * cin

    def expect(slew: float, load: float) -> tuple[float, float]:
        share = load / top
        return (delay8 * (EXPECT_DELAY_SHARE + (1 - EXPECT_DELAY_SHARE) * share) + EXPECT_DELAY_SLEW * slew,
                slew8 * (EXPECT_SLEW_SHARE + (1 - EXPECT_SLEW_SHARE) * share))
    return expect


def domain_points(domain: dict) -> list[tuple[Point, str]]:
    out = []
    for index, sample in enumerate(fit.samples(domain["knots"], domain["fitted_h"], domain["heldout_h"])):
        out.append((Point(f"p{index}", sample.slew, sample.h * domain["cin"]), sample.role))
    return out


def step_check_point(points: list[Point], expect: benches.Expect) -> tuple[Point, Point]:
    """The point whose step is coarsest against its input edge, and its quarter-step copy."""
    # The fastest input into the largest load: its step follows a slow
    # output edge while its input edge is short (design review R20).
    if not points:
        raise FlowError("no lumped point to check the step on")
    worst = points[0]
    for point in points[1:]:
        if (point.slew, -point.load) < (worst.slew, -worst.load):
            worst = point
    step = benches.point_step(worst, expect)
    return worst, Point(chain.STEP_CHECK, worst.slew, worst.load, step / 4)


@dataclass
class LumpedPlan:
    name: str
    setup: CellSetup
    arc: ArcSpec
    domain: dict
    points: list[tuple[Point, str]]
    check: tuple[Point, Point]      # a point of the arc and its quarter-step copy
    enable: bool = False            # latch enable arc, on the enable bench


# A chain through a latch's enable moves the output one way only, so the
# enable arc has lumped rows only (design-review R18).
LUMPED_ONLY = "a chain through the latch enable moves the output one way only"


def opening_edge(timing_type: str) -> str:
    if timing_type not in logic.EDGE_TIMING:
        raise FlowError(f"an enable arc of timing type {timing_type!r} has no opening edge")
    return "rise" if timing_type == "rising_edge" else "fall"


def lumped_jobs(corner: str, conventions: kit.Conventions, setups: dict[str, CellSetup], header: str,
                cin: dict, steady: dict, arc_steady: dict, arc_delay: dict,
                build: Path, kit_name: str | None = None) -> tuple[list, list[LumpedPlan], dict]:
    jobs = []
    plans = []
    domains: dict[str, dict[str, dict]] = {}
    for name, setup in setups.items():
        knots = fit.slew_knots(steady[name])
        tops = output_tops(corner, setup, kit_name)
        slews = slew_tops(corner, setup, kit_name)
        domains[name] = {}
        for arc in setup.arcs:
            domain = arc_domain(arc, knots, slews[arc.related], cin[name][arc.related], tops[arc.output])
            domains[name][arc.name] = domain
            points = domain_points(domain)
            expect = expected_output(arc_delay[name][arc.name], arc_steady[name][arc.name], domain["cin"])
            check = step_check_point([p for p, _ in points], expect)
            folder = build / "runs" / corner / name / arc.name
            netlist = benches.include(setup.copy.path, folder)
            jobs.append(benches.LumpedJob(
                f"{name}/{arc.name}", folder, corner, conventions, setup.view, setup.subckt, arc,
                [p for p, _ in points] + [check[1]], header + "\n" + netlist, expect))
            plans.append(LumpedPlan(name, setup, arc, domain, points, check))

        # The enable arc drives the output stage of the data arc, so its
        # windows start from the data arc's probe figures.
        for arc in setup.enable_arcs:
            source = [a for a in setup.arcs if a.output == arc.output]
            if not source:
                raise FlowError(f"{name} {arc.name}: no data arc drives {arc.output}, so no probe figure "
                                "sets its windows")
            domain = arc_domain(arc, knots, slews[arc.related], cin[name][arc.related], tops[arc.output])
            domains[name][arc.name] = domain
            points = domain_points(domain)
            expect = expected_output(arc_delay[name][source[0].name], arc_steady[name][source[0].name],
                                     domain["cin"])
            check = step_check_point([p for p, _ in points], expect)
            folder = build / "runs" / corner / name / arc.name
            netlist = benches.include(setup.copy.path, folder)
            jobs.append(benches.EnableJob(
                f"{name}/{arc.name}", folder, corner, conventions, setup.view, setup.subckt, arc,
                [p for p, _ in points] + [check[1]], header + "\n" + netlist, expect,
                opening_edge(setup.timing_types[arc.name])))
            plans.append(LumpedPlan(name, setup, arc, domain, points, check, enable=True))
    return jobs, plans, domains


def plan_values(plan: LumpedPlan, values: dict, point: Point, conventions: kit.Conventions,
                where: str) -> dict[str, tuple[float, float, int]]:
    vout = benches.swing(plan.setup.view, conventions, plan.arc.output)
    if plan.enable:
        edges = benches.enable_edges(plan.arc, plan.setup.view.latch.data_in)
        return benches.enable_values(values, point, edges, vout, conventions, where)
    return benches.lumped_values(values, point, plan.arc.sense, len(plan.arc.side_states), vout, conventions,
                                 where)


def lumped_rows(corner: str, conventions: kit.Conventions, plans: list[LumpedPlan], results: list,
                rows: dict[str, list[dict]], checks: list[dict] | None = None) -> None:
    for plan, result in zip(plans, results):
        arc = plan.arc
        for point, role in plan.points:
            where = str(result.decks[point.id])
            got = plan_values(plan, result.values, point, conventions, where)
            for edge, (delay, slew, state) in got.items():
                rows[plan.name].append({
                    "cell": plan.name, "arc": arc.name, "edge": edge, "corner": corner, "context": "lumped",
                    "stage": 0, "h": point.load / plan.domain["cin"], "t_in": point.slew, "delay": delay,
                    "slew": slew, "load": point.load, "role": role, "state": state,
                    "deck": result.keys[point.id], "imposed": point.slew})
        point, quarter_point = plan.check
        full = plan_values(plan, result.values, point, conventions, str(result.decks[point.id]))
        where = str(result.decks[quarter_point.id])
        quarter = plan_values(plan, result.values, quarter_point, conventions, where)
        for edge in EDGES:
            for column in (0, 1):
                a, b = full[edge][column], quarter[edge][column]
                if not step_agrees(a, b):
                    raise FlowError(
                        f"{where}: {QUANTITIES[column]} {edge} of point {point.id} moved {abs(a - b) * 1e12:.3f} ps "
                        f"at a quarter of the time step, more than a tenth of the bound")
                if checks is not None:
                    checks.append(check_row(plan.name, arc.name, "lumped", point, 0, edge, QUANTITIES[column], a, b))


# ----------------------------------------------------------------------
# Chain bench
# ----------------------------------------------------------------------
# The chains of fit points are 3 stages long. The first stage is driven by
# the driver waveform at a knot or a midpoint and gives the fitted and
# held-out points of the chain context. Later stages run at the chain's own
# slews.
CHAIN_FANOUTS = list(range(1, 9))
CHAIN_FIT_STAGES = 3
# The fanouts that the fit never sees hold held-out points on their first
# stage only, so only that stage is measured there, in the window of one
# stage. Its chain is two stages long: the second, which drives its own
# fanout of terminal copies, loads the first as the second stage of a
# fitted chain does. Measured at tt on lpflow_clkinvkapwr_8 (fanouts 3 and
# 6) and lpflow_isobufsrc_4 (both arcs, fanout 7) at the first, middle and
# last knot, the first stage of the two-stage chain kept its delay and slew
# within 0.0018 of the bound of the three-stage one, and the decks ran in
# 11.5 s against 16 to 23 s. Stage rows are left to the fitted fanouts,
# whose fanout-8 chain runs the slowest stages.
HELDOUT_CHAIN_STAGES = 1
HELDOUT_CHAIN_LENGTH = 2
# The settling window of a chain after its input edge is the time its
# stages take at fanout 8 (the probe's stage delay), and the tail of the last
# output to within SETTLE_TOLERANCE of its rail (about 1.5 slews), with a
# margin. Stage delay alone, not slew, sets a buffer's time: the A to X
# chains of lpflow_isobufsrc_4 at tt needed their window doubled on 11 of 15
# points when it was 1.5 steady slews a stage.
CHAIN_MARGIN = 1.25
CHAIN_TAIL = 1.5            # steady fanout-8 slews after the last stage's delay


@dataclass
class ChainPlan:
    name: str
    arc: ArcSpec
    chains: chain.ArcChains
    knots: list[float]


def chain_window(arc: dict, stages: int = CHAIN_FIT_STAGES) -> float:
    """Settling window of a fanout-8 chain of the arc after its input edge."""
    missing = [key for key in ("arc_steady_slew", "arc_steady_delay") if key not in arc]
    if missing:
        raise FlowError(f"the fit of arc {arc.get('related')}-{arc.get('output')} has no {', '.join(missing)}; "
                        "fit it again")
    return CHAIN_MARGIN * (stages * arc["arc_steady_delay"] + CHAIN_TAIL * arc["arc_steady_slew"])


def chain_stages_measured() -> dict[int, int]:
    """Measured stages of the fit's chains per fanout: every stage where the fit reads one."""
    return {fanout: CHAIN_FIT_STAGES if fanout in fit.FIT_FANOUTS else HELDOUT_CHAIN_STAGES
            for fanout in CHAIN_FANOUTS}


def chain_lengths() -> dict[int, int]:
    """Stages of the fit's chains per fanout."""
    return {fanout: CHAIN_FIT_STAGES if fanout in fit.FIT_FANOUTS else HELDOUT_CHAIN_LENGTH
            for fanout in CHAIN_FANOUTS}


def chain_slews(knots: list[float]) -> list[float]:
    return sorted(knots + fit.geometric_midpoints(knots))


def chain_role(row: dict, knots: list[float]) -> str:
    if row["stage"] > 0:
        return "stage"
    on_knot = any(abs(row["imposed"] - knot) <= knot * fit.DOMAIN_TOLERANCE for knot in knots)
    return "fit" if on_knot and row["fanout"] in fit.FIT_FANOUTS else "heldout"


def chain_jobs(corner: str, conventions: kit.Conventions, setups: dict[str, CellSetup], header: str,
               steady: dict, domains: dict, build: Path, kit_name: str | None) -> list[ChainPlan]:
    plans = []
    liberty = kit.liberty_path(corner, kit_name)
    model = chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path(kit_name))
    measured = chain_stages_measured()
    for name, setup in setups.items():
        for index, arc in enumerate(setup.arcs):
            knots = domains[name][arc.name]["effort_knots"]
            folder = build / "runs" / corner / name / f"{arc.name}.chain"
            netlist = benches.include(setup.copy.path, folder / "run")
            chains = chain.prepare(f"{name}/{arc.name}.chain", folder, liberty, conventions, setup.view,
                                   setup.subckt, arc, CHAIN_FANOUTS, chain_lengths(), chain_slews(knots),
                                   header + "\n" + netlist,
                                   {f: chain_window(domains[name][arc.name], n) for f, n in measured.items()},
                                   model, step_check=True, steady=domains[name][arc.name]["arc_steady_slew"],
                                   measured=measured)
            plans.append(ChainPlan(name, arc, chains, knots))
    return plans


def chain_rows(corner: str, plans: list[ChainPlan], results: list, cin: dict,
               rows: dict[str, list[dict]], dcalc: dict[str, list[dict]], checks: list[dict] | None = None) -> None:
    for plan, result in zip(plans, results):
        arc = plan.arc
        for row in chain.measured_stages(plan.chains, result):
            rows[plan.name].append({
                "cell": plan.name, "arc": arc.name, "edge": row["edge"], "corner": corner, "context": "chain",
                "stage": row["stage"], "h": float(row["fanout"]), "t_in": row["t_in"], "delay": row["delay"],
                "slew": row["slew"], "load": row["fanout"] * cin[plan.name][arc.related],
                "role": chain_role(row, plan.knots), "state": row["state"], "deck": row["deck"],
                "imposed": row["imposed"]})
        for row in chain.dcalc_rows(plan.chains):
            dcalc.setdefault(plan.name, []).append({"cell": plan.name, "arc": arc.name, "corner": corner, **row})
        if plan.chains.step_check:
            chain_step_check(plan, result, checks)


def split_runs(arcs: list[chain.ArcChains], runs: list) -> list[list]:
    """The flat list of chain runs, grouped by the arc whose decks they are."""
    out = []
    for chains in arcs:
        count = len(chains.jobs)
        if len(runs) < count:
            raise FlowError(f"{count} chain decks of an arc but only {len(runs)} runs left")
        out.append(runs[:count])
        runs = runs[count:]
    if runs:
        raise FlowError(f"{len(runs)} chain runs belong to no arc")
    return out


def chain_step_check(plan: ChainPlan, result, checks: list[dict] | None = None) -> None:
    rows = chain.measured_stages(plan.chains, result, check=True)
    full = {(r["fanout"], r["stage"], r["source"]): r for r in rows if r["point"] != chain.STEP_CHECK}
    for row in rows:
        if row["point"] != chain.STEP_CHECK:
            continue
        other = full[(row["fanout"], row["stage"], row["source"])]
        for quantity in QUANTITIES:
            if not step_agrees(other[quantity], row[quantity]):
                raise FlowError(
                    f"{row['where']}: chain f{row['fanout']} stage {row['stage']} {quantity} moved "
                    f"{abs(other[quantity] - row[quantity]) * 1e12:.3f} ps at a quarter of the time step, "
                    f"more than a tenth of the bound")
            if checks is not None:
                point = Point(other["point"], other["imposed"], 0.0)
                checks.append(check_row(plan.name, plan.arc.name, f"chain f{row['fanout']}", point, row["stage"],
                                        row["edge"], quantity, other[quantity], row[quantity]))


def step_agrees(full: float, quarter: float) -> bool:
    return abs(full - quarter) <= STEP_CHECK_SHARE * fit.bound(quarter)


def check_row(cell: str, arc: str, kind: str, point: Point, stage: int, edge: str, quantity: str,
              full: float, quarter: float) -> dict:
    """One quarter-step comparison, its change as a share of what the check allows."""
    return {"cell": cell, "arc": arc, "kind": kind, "point": point.id, "t_in": point.slew, "load": point.load,
            "stage": stage, "edge": edge, "quantity": quantity, "full": full, "quarter": quarter,
            "share": abs(full - quarter) / (STEP_CHECK_SHARE * fit.bound(quarter))}


# ----------------------------------------------------------------------
# Fits and outputs
# ----------------------------------------------------------------------

def effort_domain(row: dict, effort_knots: list[float]) -> bool:
    """Fanouts 1 to 8 on the effort axis, where the textbook fit is made and judged."""
    tolerance = fit.DOMAIN_TOLERANCE
    return (1.0 - tolerance <= row["h"] <= fit.FIT_FANOUTS[-1] * (1 + tolerance)
            and row["t_in"] <= effort_knots[-1] * (1 + tolerance))


def fit_context(name: str, arc: ArcSpec, rows: list[dict], knots: list[float], context: str,
                heldout_rows: list[dict], t_ref: float | None = None,
                effort_knots: list[float] | None = None) -> dict:
    """Written model and textbook fit of one arc in one load context, per edge and quantity."""
    effort_knots = knots if effort_knots is None else effort_knots
    edges: dict[str, dict] = {}
    for edge in EDGES:
        edges[edge] = {}
        mine = [r for r in rows if r["context"] == context and r["arc"] == arc.name and r["edge"] == edge]
        for quantity in QUANTITIES:
            fitted = [(r["t_in"], r["h"], r[quantity]) for r in mine if r["role"] == "fit"]
            textbook = [(r["t_in"], r["h"], r[quantity]) for r in mine
                        if r["role"] == "fit" and effort_domain(r, effort_knots)]
            model = fit.fit_model(fitted, knots, split=fit.SPLIT_FANOUT, hinges=fit.HINGES)
            effort = fit.fit_effort(textbook)
            for r in mine:
                inside_axis(name, arc, r, knots)
                predicted = model(r["t_in"], r["h"])
                heldout_rows.append({
                    "cell": name, "arc": arc.name, "edge": edge, "quantity": quantity, "context": context,
                    "stage": r["stage"], "role": r["role"], "h": r["h"], "t_in": r["t_in"], "load": r["load"],
                    "measured": r[quantity], "model": predicted, "ratio": fit.ratio(predicted, r[quantity]),
                    "effort": effort(r["t_in"], r["h"]),
                    "effort_ratio": fit.ratio(effort(r["t_in"], r["h"]), r[quantity])})
            # the textbook form is judged where it was fitted
            misses = fit.effort_misses([(r["t_in"], r["h"], fit.ratio(effort(r["t_in"], r["h"]), r[quantity]))
                                        for r in mine if effort_domain(r, effort_knots)])
            edges[edge][quantity] = {
                "model": model.to_json(), "effort": effort.to_json(),
                "effort_misses": [[run.low, run.high] for run in misses]}
            if t_ref is not None:
                where = {"slew": t_ref, "h": EQUIVALENT_FANOUT}
                if model.covariance is None:
                    # the chain fit holds one point per term at every knot (fanouts 1, 2, 4 and 8)
                    edges[edge][quantity]["local_error"] = {"tau_g": None, "tau_p": None, **where,
                                                            "reason": model.no_error}
                else:
                    slope_error, intercept_error = model.tangent_errors(t_ref, EQUIVALENT_FANOUT)
                    edges[edge][quantity]["local_error"] = {"tau_g": slope_error, "tau_p": intercept_error,
                                                            **where}
    return edges


def inside_axis(name: str, arc: ArcSpec, row: dict, knots: list[float]) -> None:
    # Every chain stage must run inside the fitted slew axis, or STA would
    # read the model outside the range where it was judged.
    low, high = knots[0], knots[-1]
    if not low * (1 - fit.DOMAIN_TOLERANCE) <= row["t_in"] <= high * (1 + fit.DOMAIN_TOLERANCE):
        raise FlowError(f"{name} {arc.name} {row['context']} fanout {row['h']:g} stage {row['stage']} "
                        f"{row['edge']}: input slew {row['t_in'] * 1e12:.2f} ps lies outside the slew axis "
                        f"{low * 1e12:.0f} to {high * 1e12:.0f} ps")


def inside(row: dict, written: dict | None) -> bool:
    if written is None:
        return True
    tolerance = 1 + fit.DOMAIN_TOLERANCE
    return row["t_in"] <= written["slew_top"] * tolerance and row["load"] <= written["load_top"] * tolerance


def worst_of(name: str, arc: dict, context: str, heldout_rows: list[dict], role: str,
             written: dict | None = None) -> dict:
    effort_knots = arc["effort_knots"]
    out: dict[str, dict] = {}
    for edge in EDGES:
        out[edge] = {}
        for quantity in QUANTITIES:
            mine = [r for r in heldout_rows if r["cell"] == name and r["context"] == context
                    and r["arc"] == f"{arc['related']}-{arc['output']}" and r["edge"] == edge
                    and r["quantity"] == quantity]
            top = fit.worst([r for r in mine if r["role"] == role and inside(r, written)])
            out[edge][quantity] = {
                "worst": top["ratio"], "at_slew": top["t_in"], "at_h": top["h"],
                "effort_worst": fit.worst([r for r in mine if effort_domain(r, effort_knots)],
                                          "effort_ratio")["effort_ratio"]}
    return out


def written_ranges(name: str, cell: dict, heldout_rows: list[dict]) -> dict[str, dict | None]:
    """Written range of every arc: the whole domain where its held-out points hold, else the
    rectangle that holds the most of them, shared by the arcs of a cell (the slew top) and of
    an output pin (the load top). None for every arc where one arc misses even on the effort
    domain, which leaves the cell out."""
    rectangles = {}
    for arc in cell["arcs"]:
        arc_name = f"{arc['related']}-{arc['output']}"
        points = [(r["t_in"], r["load"], r["ratio"]) for r in heldout_rows
                  if r["cell"] == name and r["context"] == "lumped" and r["arc"] == arc_name
                  and r["role"] == "heldout"]
        least_slew = arc["effort_knots"][-1] * (1 - fit.DOMAIN_TOLERANCE)
        least_load = fit.FIT_FANOUTS[-1] * arc["cin"] * (1 - fit.DOMAIN_TOLERANCE)
        slews = [k for k in arc["knots"] if k >= least_slew]
        loads = [h * arc["cin"] for h in arc["fitted_h"] if h * arc["cin"] >= least_load]
        rectangles[arc_name] = fit.written_rectangle(points, slews, loads)
    if any(rectangle is None for rectangle in rectangles.values()):
        return {arc_name: None for arc_name in rectangles}
    slew_top = min(slew for slew, _ in rectangles.values())
    out = {}
    for arc in cell["arcs"]:
        arc_name = f"{arc['related']}-{arc['output']}"
        load_top = min(rectangles[f"{other['related']}-{other['output']}"][1] for other in cell["arcs"]
                       if other["output"] == arc["output"])
        whole = (slew_top >= arc["knots"][-1] * (1 - fit.DOMAIN_TOLERANCE)
                 and load_top >= arc["load_top"] * (1 - fit.DOMAIN_TOLERANCE))
        out[arc_name] = {"slew_top": slew_top, "load_top": load_top, "whole": whole}
    return out


def add_figures(edges: dict, tau: float, t_ref: float | None) -> None:
    for edge in EDGES:
        for quantity in QUANTITIES:
            entry = edges[edge][quantity]
            effort = entry["effort"]
            entry["g"] = effort["slope"] / tau
            entry["p"] = effort["intercept"] / tau
            if t_ref is not None:
                slope, intercept = fit.Model.from_json(entry["model"]).tangent(t_ref, EQUIVALENT_FANOUT)
                entry["local"] = {"tau_g": slope, "tau_p": intercept, "g": slope / tau, "p": intercept / tau}
                errors = entry.get("local_error")
                if errors is None or abs(errors["slew"] - t_ref) > fit.DOMAIN_TOLERANCE * t_ref:
                    raise FlowError(f"the tangent at t_ref = {t_ref * 1e12:.2f} ps has no standard error "
                                    "from its fit; the fit was made at another t_ref")
                entry["local"].update(tau_g_error=errors["tau_g"], tau_p_error=errors["tau_p"])
                if errors["tau_g"] is None or errors["tau_p"] is None:
                    if not errors.get("reason"):
                        raise FlowError("the tangent at t_ref has no standard error and its fit gives no reason")
                    entry["local"]["error_reason"] = errors["reason"]


def fit_corner(corner: str, setups: dict[str, CellSetup], rows: dict[str, list[dict]], domains: dict,
               cin: dict, steady: dict, t_ref: float | None) -> tuple[dict, list[dict]]:
    require_reference(setups)
    cells: dict[str, dict] = {}
    heldout_rows: list[dict] = []
    for name, setup in setups.items():
        arcs_out = []
        for arc in setup.arcs + setup.enable_arcs:
            domain = domains[name][arc.name]
            entry = {
                "related": arc.related, "output": arc.output, "sense": arc.sense,
                "timing_type": setup.timing_types[arc.name], "side_states": arc.side_states, **domain,
                "edges": fit_context(name, arc, rows[name], domain["knots"], "lumped", heldout_rows, t_ref,
                                     domain["effort_knots"])}
            if arc in setup.enable_arcs:
                entry["lumped_only"] = LUMPED_ONLY
                arcs_out.append(entry)
                continue
            if not any(r["context"] == "chain" and r["arc"] == arc.name for r in rows[name]):
                raise FlowError(f"{name} {arc.name} has no chain point at {corner}")
            entry["chain"] = {
                "fanouts": CHAIN_FANOUTS, "stages": CHAIN_FIT_STAGES,
                "edges": fit_context(name, arc, rows[name], domain["effort_knots"], "chain", heldout_rows, t_ref)}
            arcs_out.append(entry)
        cells[name] = {
            "netlist": {"path": str(setup.copy.path), "edited": setup.copy.edited, "kind": setup.netlist_kind,
                        "sha256": hashlib.sha256(setup.copy.path.read_bytes()).hexdigest()},
            "cin": cin[name], "steady_slew": steady[name], "arcs": arcs_out}

    # tau from the reference inverter
    reference = cells[REFERENCE_CELL]["arcs"][0]["edges"]
    tau = fit.tau_from(fit.Effort(**reference["rise"]["delay"]["effort"]),
                       fit.Effort(**reference["fall"]["delay"]["effort"]))
    for name, cell in cells.items():
        tops = []
        written = written_ranges(name, cell, heldout_rows)
        for arc in cell["arcs"]:
            arc["written"] = written[f"{arc['related']}-{arc['output']}"]
            arc["heldout"] = worst_of(name, arc, "lumped", heldout_rows, "heldout", arc["written"])
            if arc["written"] is not None and not arc["written"]["whole"]:
                arc["heldout_outside"] = worst_of(name, arc, "lumped", heldout_rows, "heldout")
            add_figures(arc["edges"], tau, t_ref)
            tables = [arc["heldout"]]
            if "chain" in arc:
                arc["chain"]["heldout"] = worst_of(name, arc, "chain", heldout_rows, "heldout")
                arc["chain"]["stages_worst"] = worst_of(name, arc, "chain", heldout_rows, "stage")
                add_figures(arc["chain"]["edges"], tau, t_ref)
                tables.append(arc["chain"]["heldout"])
            for table in tables:
                tops += [{"ratio": table[edge][quantity]["worst"], "arc": f"{arc['related']}-{arc['output']}",
                          "edge": edge, "quantity": quantity} for edge in EDGES for quantity in QUANTITIES]
        if not tops:
            raise FlowError(f"{name} has no held-out point at {corner}")
        cell["heldout_worst"] = fit.worst(tops)["ratio"]
        cell["passed"] = fit.passes(cell["heldout_worst"])
        if t_ref is not None:
            cell["pin_capacitance"] = pin_capacitances(cell, t_ref)
    return {"corner": corner, "tau": tau, "t_ref": t_ref, "load_floor": fit.LOAD_FLOOR,
            "ngspice": spice.ngspice_version(), "cells": cells}, heldout_rows


# ----------------------------------------------------------------------
# Delay-equivalent pin capacitance
# ----------------------------------------------------------------------
# A gate load does not act like its charge-equivalent capacitor, so each
# input pin gets the load per input edge that gives the lumped model the
# delay of a fanout-4 chain of the cell, kept within the factor that the
# sign-off allows against charge over swing.
EQUIVALENT_FANOUT = 4.0
CAPACITANCE_FACTOR = 1.35


def equivalent_fanout(lumped: fit.Model, target: float, slew: float) -> float:
    """Electrical effort at which the lumped model gives the target delay, by bisection."""
    low, high = lumped.h_range
    if not lumped(slew, low) <= target <= lumped(slew, high):
        raise FlowError(f"chain delay {target * 1e12:.2f} ps lies outside the lumped model's "
                        f"{lumped(slew, low) * 1e12:.2f} to {lumped(slew, high) * 1e12:.2f} ps")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if lumped(slew, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def within_factor(value: float, reference: float, factor: float = CAPACITANCE_FACTOR) -> float:
    return min(max(value, reference / factor), reference * factor)


def pin_capacitances(cell: dict, t_ref: float) -> dict[str, dict]:
    out: dict[str, dict] = {}
    for arc in cell["arcs"]:
        pin = arc["related"]
        if pin in out or "chain" not in arc:
            continue
        charge = cell["cin"][pin]
        out[pin] = {}
        for edge in EDGES:
            # the loads' input edge is the driver's output edge
            lumped = fit.Model.from_json(arc["edges"][edge]["delay"]["model"])
            chained = fit.Model.from_json(arc["chain"]["edges"][edge]["delay"]["model"])
            target = chained(t_ref, EQUIVALENT_FANOUT)
            h = equivalent_fanout(lumped, target, t_ref)
            equivalent = h * charge / EQUIVALENT_FANOUT
            out[pin][edge] = {"equivalent": equivalent, "written": within_factor(equivalent, charge),
                              "arc": f"{arc['related']}-{arc['output']}", "chain_delay": target, "h": h}

    # A pin whose arcs have no chain context (a latch enable) keeps its charge over swing.
    for arc in cell["arcs"]:
        pin = arc["related"]
        if pin not in out:
            charge = cell["cin"][pin]
            out[pin] = {edge: {"equivalent": charge, "written": charge, "arc": f"{arc['related']}-{arc['output']}",
                               "basis": "charge over swing: the arc has no chain context"} for edge in EDGES}
    return out


# ----------------------------------------------------------------------
# Latch checks
# ----------------------------------------------------------------------

def constraint_entry(checks: constraints.Checks, pins: constraints.LatchPins) -> dict:
    """Setup and hold tables by enable slew (index_1) and data slew (index_2), each on its own refined
    grid, the pulse width by enable slew, and the midpoints that the refinement judged."""
    refinement = checks.refinement
    entry = {"related_pin": pins.enable, "constrained_pin": pins.data, "output": pins.output,
             "load": constraints.LOAD, "axis_points": checkgrid.AXIS_POINTS}
    for bench, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        entry[timing_type] = {}
        for edge in EDGES:
            grid = refinement.grid(bench, edge)
            entry[timing_type][edge] = {"index_1": list(grid.sleep), "index_2": list(grid.data),
                                        "values": grid.table()}
    pulse = refinement.grid("pulse", "high")
    entry["min_pulse_width"] = {"index_1": list(pulse.sleep), "values": pulse.table()}
    entry["refinement"] = [
        {"judged": round_.judged, "midpoints": round_.midpoints,
         "misses": [{"id": miss.key.id, "check": miss.key.check, "edge": miss.key.edge, "sleep_slew": miss.key.sleep,
                     "data_slew": miss.key.data, "reading": miss.reading, "figure": miss.figure,
                     "share": miss.share} for miss in round_.misses]}
        for round_ in refinement.rounds]
    if refinement.rounds[-1].misses:
        raise FlowError("the last round of the check refinement still has misses")
    entry["figures"] = [figure.record() for figures in checks.figures.values() for figure in figures]
    entry["step_check"] = checks.step_checks
    tally = checks.tally
    entry["tally"] = {"transients": tally.transients, "decks": tally.decks, "rounds": tally.rounds,
                      "retried": tally.retried}
    return entry


def check_axis(name: str, cell: dict) -> tuple[float, float]:
    """The check grids run from the first knot to the top of the cell's written slew axis."""
    unwritten = [f"{arc['related']}-{arc['output']}" for arc in cell["arcs"] if arc.get("written") is None]
    if unwritten:
        raise FlowError(f"{name}: arc {unwritten[0]} has no written range, so the check grids have no top")
    return min(arc["knots"][0] for arc in cell["arcs"]), min(arc["written"]["slew_top"] for arc in cell["arcs"])


def q_slews(name: str, cell: dict, output: str, load: float):
    """Expected Q slew of the arc from a pin, for a Q edge and an input slew: its written lumped model."""
    models = {}
    for arc in cell["arcs"]:
        if arc["output"] == output:
            for edge in EDGES:
                models[(arc["related"], edge)] = (fit.Model.from_json(arc["edges"][edge]["slew"]["model"]), arc["cin"])

    def expected(pin: str, edge: str, slew: float) -> float:
        if (pin, edge) not in models:
            raise FlowError(f"{name}: no arc from {pin} to {output} gives the {edge} slew of {output}")
        model, cin = models[(pin, edge)]
        return model(slew, load / cin)
    return expected


def latch_checks(corner: str, setups: dict[str, CellSetup], result: dict, build: Path, jobs: int | None,
                 kit_name: str | None) -> None:
    for name, setup in setups.items():
        if setup.view.latch is None:
            continue
        cell = result["cells"][name]
        bench = constraints.prepare(corner, build, kit_name, setup.copy.path, build / "cache", jobs)
        bench.folder = build / "runs" / corner / name / "checks"
        bench.q_slew = q_slews(name, cell, bench.pins.output, bench.load)
        try:
            checks = constraints.refine_checks(bench, *check_axis(name, cell))
        except constraints.CheckMiss as error:
            # measured, not tabulated: the writer leaves the cell out with this reason
            message = str(error).replace(f"{Path(build).resolve()}/", "")
            print(f"{name} at {corner}: no check tables: {message}", file=sys.stderr)
            cell["constraints"] = {"related_pin": bench.pins.enable, "constrained_pin": bench.pins.data,
                                   "output": bench.pins.output, "degrade": bench.degrade, "failed": message}
            continue
        entry = constraint_entry(checks, bench.pins)
        entry["degrade"] = bench.degrade
        cell["constraints"] = entry


HELDOUT_COLUMNS = ["cell", "arc", "edge", "quantity", "context", "stage", "role", "h", "t_in", "load",
                   "measured", "model", "ratio", "effort", "effort_ratio"]


def write_outputs(build: Path, corner: str, rows: dict, result: dict, heldout_rows: list[dict],
                  dcalc: dict[str, list[dict]]) -> None:
    for name, cell_rows in rows.items():
        measure.write_rows(build / "measure" / corner / f"{name}.csv", cell_rows)
    for name, cell_rows in dcalc.items():
        measure.write_rows(build / "measure" / corner / f"{name}.dcalc.csv", cell_rows, measure.DCALC_COLUMNS)
    folder = build / "fit" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    with (folder / "heldout.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=HELDOUT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in heldout_rows:
            writer.writerow({k: repr(v) if isinstance(v, float) else v for k, v in row.items()})
    (folder / "summary.txt").write_text(summary(result))


CHECK_COLUMNS = ["cell", "arc", "kind", "point", "t_in", "load", "stage", "edge", "quantity", "full", "quarter",
                 "share"]


def write_checks(path: Path, checks: list[dict]) -> None:
    """Every quarter-step comparison of the corner, share 1 being what the check allows."""
    if not checks:
        raise FlowError(f"no step check was run for {path}")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CHECK_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in checks:
            writer.writerow({k: repr(v) if isinstance(v, float) else v for k, v in row.items()})


def summary(result: dict) -> str:
    ps = 1e12
    lines = [f"corner {result['corner']}: tau = {result['tau'] * ps:.2f} ps"
             + (f", t_ref = {result['t_ref'] * ps:.1f} ps" if result["t_ref"] else ""),
             "",
             f"{'cell':40s} {'arc':6s} {'edge':4s} {'qty':5s} {'g':>6s} {'p':>6s} {'g4':>6s} {'p4':>6s} "
             f"{'held-out':>8s} {'textbook':>8s}"]
    for name, cell in result["cells"].items():
        for arc in cell["arcs"]:
            for edge in EDGES:
                for quantity in QUANTITIES:
                    entry = arc["edges"][edge][quantity]
                    held = arc["heldout"][edge][quantity]
                    local = entry.get("local", {"g": float("nan"), "p": float("nan")})
                    lines.append(f"{name:40s} {arc['related'] + '-' + arc['output']:6s} {edge:4s} {quantity:5s} "
                                 f"{entry['g']:6.2f} {entry['p']:6.2f} {local['g']:6.2f} {local['p']:6.2f} "
                                 f"{held['worst']:8.2f} {held['effort_worst']:8.2f}")
        lines.append(f"{name:40s} {'':6s} {'':4s} {'':5s} {'':27s} {cell['heldout_worst']:8.2f} "
                     + ("pass" if cell["passed"] else "MISS")
                     + (f" (committed {cell['committed']})" if cell.get("committed") else ""))
    lines += ["", "chain context: first stage of 3-stage chains of like cells at fanouts 1 to 8", "",
              f"{'cell':40s} {'arc':6s} {'edge':4s} {'qty':5s} {'g':>6s} {'p':>6s} {'g4':>6s} {'p4':>6s} "
              f"{'held-out':>8s} {'stages':>8s} {'vs lumped':>9s}"]
    for name, cell in result["cells"].items():
        for arc in (arc for arc in cell["arcs"] if "chain" in arc):
            for edge in EDGES:
                for quantity in QUANTITIES:
                    entry = arc["chain"]["edges"][edge][quantity]
                    local = entry.get("local", {"g": float("nan"), "p": float("nan")})
                    lines.append(f"{name:40s} {arc['related'] + '-' + arc['output']:6s} {edge:4s} {quantity:5s} "
                                 f"{entry['g']:6.2f} {entry['p']:6.2f} {local['g']:6.2f} {local['p']:6.2f} "
                                 f"{arc['chain']['heldout'][edge][quantity]['worst']:8.2f} "
                                 f"{arc['chain']['stages_worst'][edge][quantity]['worst']:8.2f} "
                                 f"{context_difference(arc, edge, quantity, result['t_ref']):8.1f}%")
    lines += ["", f"{'cell':40s} {'pin':7s} {'charge':>7s} {'rise':>7s} {'fall':>7s}   (fF)"]
    for name, cell in result["cells"].items():
        for pin, edges in cell.get("pin_capacitance", {}).items():
            marks = [f"{edge} {edges[edge]['equivalent'] * 1e15:.3f} kept within {CAPACITANCE_FACTOR}"
                     for edge in EDGES if edges[edge]["written"] != edges[edge]["equivalent"]]
            lines.append(f"{name:40s} {pin:7s} {cell['cin'][pin] * 1e15:7.3f} {edges['rise']['written'] * 1e15:7.3f} "
                         f"{edges['fall']['written'] * 1e15:7.3f}" + (f"   ({'; '.join(marks)})" if marks else ""))
    for name, cell in result["cells"].items():
        checks = cell.get("constraints")
        if not checks:
            continue
        if "failed" in checks:
            lines += ["", f"{name}: no check tables: {checks['failed']}"]
            continue
        if "refinement" not in checks:
            # a committed fit of the fixed grid, which emit-lib leaves out
            lines += ["", f"{name}: check tables on the fixed grid of an earlier fit, not refined"]
            continue
        lines += ["", f"{name}: {checks['constrained_pin']} against {checks['related_pin']} falling (ps), rows "
                      f"{checks['related_pin']} slew and columns {checks['constrained_pin']} slew, "
                      f"{checks['load'] * 1e15:g} fF on {checks['output']}"]
        for timing_type in ("setup_falling", "hold_falling"):
            for edge in EDGES:
                table = checks[timing_type][edge]
                lines.append(f"  {timing_type} {edge}: rows " + " ".join(f"{v * ps:g}" for v in table["index_1"])
                             + ", columns " + " ".join(f"{v * ps:g}" for v in table["index_2"]))
                lines += ["    " + " ".join(f"{v * ps:8.2f}" for v in row) for row in table["values"]]
        width = checks["min_pulse_width"]
        lines.append(f"  min_pulse_width high: " + " ".join(f"{v * ps:g}" for v in width["index_1"]))
        lines.append("    " + " ".join(f"{v * ps:8.2f}" for v in width["values"]))
        rounds = checks["refinement"]
        lines.append(f"  refinement: {len(rounds)} rounds, midpoints judged "
                     + ", ".join(str(round_["judged"]) for round_ in rounds) + "; misses "
                     + ", ".join(str(len(round_["misses"])) for round_ in rounds))
    lines += ["",
              "g, p: textbook fit, tau (g h + p) + (k + m h) t, on fanouts 1 to 8",
              "g4, p4: tangent of the written model at fanout 4 and t_ref, in units of tau",
              "held-out, textbook: worst error as a share of max(5 %, 2 ps)",
              "stages: worst error of the chain model on the later stages, at the chain's own slews",
              "vs lumped: chain model against the lumped model at fanout 4 and t_ref",
              "rise, fall: delay-equivalent pin capacitance per input edge, written as rise_ and fall_capacitance"]
    return "\n".join(lines) + "\n"


def context_difference(arc: dict, edge: str, quantity: str, t_ref: float | None) -> float:
    if t_ref is None:
        return float("nan")
    lumped = fit.Model.from_json(arc["edges"][edge][quantity]["model"])(t_ref, EQUIVALENT_FANOUT)
    chained = fit.Model.from_json(arc["chain"]["edges"][edge][quantity]["model"])(t_ref, EQUIVALENT_FANOUT)
    return 100 * (chained - lumped) / lumped


def add_committed(result: dict, committed: list[str], build: Path, kit_name: str | None) -> None:
    """Cells written from their committed fits, with this run's tau and t_ref."""
    corner = result["corner"]
    for name in committed:
        if name in result["cells"]:
            raise FlowError(f"{name} is both characterised and taken from its committed fit")
        cell = coefficients.read(corner, name, extract.extract(name, build, kit_name).path, kit_name)
        for arc in cell["arcs"]:
            add_figures(arc["edges"], result["tau"], result["t_ref"])
            if "chain" in arc:
                add_figures(arc["chain"]["edges"], result["tau"], result["t_ref"])
        if result["t_ref"] is not None:
            cell["pin_capacitance"] = pin_capacitances(cell, result["t_ref"])
        result["cells"][name] = cell


def characterise(cells: list[str], corners: list[str], build: Path, jobs: int | None,
                 kit_name: str | None = None, netlists: str = "extracted",
                 committed: list[str] = ()) -> dict[str, dict]:
    unknown = [c for c in corners if c not in kit.CORNERS]
    if unknown or not corners:
        raise FlowError(f"corner {', '.join(unknown) or '(none given)'}: not one of {', '.join(kit.CORNERS)}")
    require_reference(cells)
    if committed and netlists != "extracted":
        raise FlowError("committed fits are of the extracted netlists, so they cannot join a fit of plain ones")
    # Every corner's probes share one pool, and then every corner's lumped and
    # chain decks share another, so that no worker waits at the end of a
    # corner's pool while the next corner's decks are still unwritten.
    plans = {}
    for corner in corners:
        conventions = kit.read_conventions(corner, kit_name)
        setups = setup_cells(corner, cells, build, kit_name, netlists)
        header = benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(kit_name), conventions.temperature)
        decks, chains_of = probe_decks(corner, conventions, setups, header, build)
        plans[corner] = {"conventions": conventions, "setups": setups, "header": header, "probe": decks,
                         "chains_of": chains_of}
    probes = spice.run_all([deck for plan in plans.values() for deck in plan["probe"]], build / "cache", jobs)

    pool = []
    for corner, plan in plans.items():
        conventions, setups, header = plan["conventions"], plan["setups"], plan["header"]
        mine, probes = probes[:len(plan["probe"])], probes[len(plan["probe"]):]
        cin, steady, t_ref, arc_steady, arc_delay = probe_values(conventions, setups, plan["chains_of"], mine)
        lumped, lumped_plans, domains = lumped_jobs(corner, conventions, setups, header, cin, steady, arc_steady,
                                                    arc_delay, build, kit_name)
        for name, arcs in domains.items():
            for arc_name, domain in arcs.items():
                if arc_name in arc_steady[name]:
                    domain["arc_steady_slew"] = arc_steady[name][arc_name]
                    domain["arc_steady_delay"] = arc_delay[name][arc_name]
        chains = chain_jobs(corner, conventions, setups, header, steady, domains, build, kit_name)
        chain_decks = [job for chain_plan in chains for job in chain_plan.chains.jobs]
        plan.update(cin=cin, steady=steady, t_ref=t_ref, domains=domains, lumped=lumped_plans, chains=chains,
                    jobs=len(lumped) + len(chain_decks), lumped_jobs=len(lumped))
        pool += lumped + chain_decks
    results = benches.run_settled(pool, build / "cache", jobs)

    out = {}
    for corner, plan in plans.items():
        conventions, setups = plan["conventions"], plan["setups"]
        mine, results = results[:plan["jobs"]], results[plan["jobs"]:]
        rows: dict[str, list[dict]] = {name: [] for name in setups}
        dcalc: dict[str, list[dict]] = {}
        checks: list[dict] = []
        lumped_rows(corner, conventions, plan["lumped"], mine[:plan["lumped_jobs"]], rows, checks)
        chain_rows(corner, plan["chains"], split_runs([p.chains for p in plan["chains"]], mine[plan["lumped_jobs"]:]),
                   plan["cin"], rows, dcalc, checks)

        result, heldout_rows = fit_corner(corner, setups, rows, plan["domains"], plan["cin"], plan["steady"],
                                          plan["t_ref"])
        latch_checks(corner, setups, result, build, jobs, kit_name)
        add_committed(result, list(committed), build, kit_name)
        write_outputs(build, corner, rows, result, heldout_rows, dcalc)
        write_checks(build / "fit" / corner / "step_check.csv", checks)
        out[corner] = result
    return out
