# ----------------------------------------------------------------------
# flow.py  Characterisation runs behind the fit command
# ----------------------------------------------------------------------
from __future__ import annotations

import csv
import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from . import benches, fit, kit, logic, measure, spice
from .benches import ArcSpec, ChainSpec, Point

REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"
STEP_CHECK_SHARE = 0.1
QUANTITIES = ("delay", "slew")
EDGES = ("rise", "fall")


class FlowError(Exception):
    pass


@dataclass
class CellSetup:
    view: kit.CellView
    subckt: kit.Subckt
    copy: kit.NetlistCopy
    arcs: list[ArcSpec]
    timing_types: dict[str, str]


def read_cell_list(path: Path) -> list[str]:
    if not path.is_file():
        raise FlowError(f"cell list {path} is missing")
    names = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    names = list(dict.fromkeys(kit.full_name(n) for n in names if n))
    if not names:
        raise FlowError(f"cell list {path} names no cell")
    return names


def setup_cells(corner: str, names: list[str], build: Path, kit_name: str | None) -> dict[str, CellSetup]:
    views = kit.read_cells(corner, names, kit_name)
    setups = {}
    for name in names:
        view = views[name]
        arcs = logic.cell_arcs(view)
        if not arcs:
            raise FlowError(f"{name} has no timing arc to characterise")
        copy = kit.copy_netlist(name, build, kit_name)
        setups[name] = CellSetup(
            view=view, subckt=kit.subckt(name, path=copy.path), copy=copy,
            arcs=[ArcSpec(name, a.related_pin, a.output, a.timing_sense, a.side_states or [{}]) for a in arcs],
            timing_types={f"{a.related_pin}-{a.output}": a.timing_type for a in arcs})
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
          build: Path, jobs: int | None) -> tuple[dict, dict, float | None]:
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
    results = spice.run_all(decks, build / "cache", jobs)

    cin: dict[str, dict[str, float]] = {}
    steady: dict[str, float] = {}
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
        for chain in chains_of[name]:
            vout = benches.swing(setup.view, conventions, chain.arc.output)
            for stage in CHAIN_NODES:
                got = values[f"{chain.id}_{stage}"]
                for level in ("v_1", "v_2"):
                    if not benches.chain_settled(got[level], vout):
                        raise FlowError(f"{where}: chain {chain.id} node {stage} has not settled ({got[level]:.3f} V)")
                if chain.fanout == 8:
                    slews += [got["slew_rise"], got["slew_fall"]]
        steady[name] = largest(slews) / conventions.slew_derate
        if name == REFERENCE_CELL:
            inner = values[f"fo4_{benches.CHAIN_STAGES - 1}"]
            t_ref = 0.5 * (inner["slew_rise"] + inner["slew_fall"]) / conventions.slew_derate
    return cin, steady, t_ref


# ----------------------------------------------------------------------
# Lumped-load bench
# ----------------------------------------------------------------------

def output_tops(setup: CellSetup, cin: dict[str, float]) -> dict[str, float]:
    tops: dict[str, float] = {}
    for arc in setup.arcs:
        tops[arc.output] = max(tops.get(arc.output, 0.0), fit.FIT_FANOUTS[-1] * cin[arc.related])
    return tops


def arc_domain(arc: ArcSpec, knots: list[float], cin: float, load_top: float) -> dict:
    fitted, held = fit.fanouts(fit.LOAD_FLOOR / cin, load_top / cin)
    return {"knots": knots, "cin": cin, "fitted_h": fitted, "heldout_h": held, "load_top": load_top}


def slew_estimate(steady_slew: float, cin: float):
    return lambda slew, load: steady_slew * load / (8 * cin) + 0.3 * slew


def domain_points(domain: dict) -> list[tuple[Point, str]]:
    out = []
    for index, sample in enumerate(fit.samples(domain["knots"], domain["fitted_h"], domain["heldout_h"])):
        out.append((Point(f"p{index}", sample.slew, sample.h * domain["cin"]), sample.role))
    return out


def step_check_point(domain: dict, conventions: kit.Conventions) -> tuple[Point, Point]:
    slew = domain["knots"][-1]
    load = domain["fitted_h"][0] * domain["cin"]
    step = benches.step_for(slew, conventions)
    return Point("step_full", slew, load, step), Point("step_quarter", slew, load, step / 4)


def lumped(corner: str, conventions: kit.Conventions, setups: dict[str, CellSetup], header: str,
           cin: dict, steady: dict, build: Path, jobs: int | None) -> tuple[dict, dict]:
    lumped_jobs = []
    plans = []
    domains: dict[str, dict[str, dict]] = {}
    for name, setup in setups.items():
        knots = fit.slew_knots(steady[name])
        tops = output_tops(setup, cin[name])
        domains[name] = {}
        for index, arc in enumerate(setup.arcs):
            domain = arc_domain(arc, knots, cin[name][arc.related], tops[arc.output])
            domains[name][arc.name] = domain
            points = domain_points(domain)
            extra = list(step_check_point(domain, conventions)) if index == 0 else []
            folder = build / "runs" / corner / name / arc.name
            netlist = benches.include(setup.copy.path, folder)
            lumped_jobs.append(benches.LumpedJob(
                f"{name}/{arc.name}", folder, corner, conventions, setup.view, setup.subckt, arc,
                [p for p, _ in points] + extra, header + "\n" + netlist,
                slew_estimate(steady[name], domain["cin"])))
            plans.append((name, setup, arc, domain, points, extra))
    results = benches.run_lumped(lumped_jobs, build / "cache", jobs)

    rows: dict[str, list[dict]] = {name: [] for name in setups}
    for (name, setup, arc, domain, points, extra), result in zip(plans, results):
        vout = benches.swing(setup.view, conventions, arc.output)
        states = len(arc.side_states)
        for point, role in points:
            where = str(result.decks[point.id])
            got = benches.lumped_values(result.values, point, arc.sense, states, vout, conventions, where)
            for edge, (delay, slew, state) in got.items():
                rows[name].append({
                    "cell": name, "arc": arc.name, "edge": edge, "corner": corner, "context": "lumped",
                    "stage": 0, "h": point.load / domain["cin"], "t_in": point.slew, "delay": delay,
                    "slew": slew, "load": point.load, "role": role, "state": state,
                    "deck": result.keys[point.id]})
        if extra:
            where = str(result.decks[extra[0].id])
            full = benches.lumped_values(result.values, extra[0], arc.sense, states, vout, conventions, where)
            quarter = benches.lumped_values(result.values, extra[1], arc.sense, states, vout, conventions, where)
            for edge in EDGES:
                for column in (0, 1):
                    a, b = full[edge][column], quarter[edge][column]
                    if not step_agrees(a, b):
                        raise FlowError(
                            f"{where}: {QUANTITIES[column]} {edge} moved {abs(a - b) * 1e12:.3f} ps at a quarter "
                            f"of the time step, more than a tenth of the bound")
    return rows, domains


def step_agrees(full: float, quarter: float) -> bool:
    return abs(full - quarter) <= STEP_CHECK_SHARE * fit.bound(quarter)


# ----------------------------------------------------------------------
# Fits and outputs
# ----------------------------------------------------------------------

def effort_domain(row: dict) -> bool:
    return row["h"] >= 1.0 - fit.DOMAIN_TOLERANCE


def fit_corner(corner: str, setups: dict[str, CellSetup], rows: dict[str, list[dict]], domains: dict,
               cin: dict, steady: dict, t_ref: float | None) -> tuple[dict, list[dict]]:
    require_reference(setups)
    cells: dict[str, dict] = {}
    heldout_rows: list[dict] = []
    for name, setup in setups.items():
        arcs_out = []
        for arc in setup.arcs:
            domain = domains[name][arc.name]
            edges: dict[str, dict] = {}
            for edge in EDGES:
                edges[edge] = {}
                for quantity in QUANTITIES:
                    mine = [r for r in rows[name] if r["arc"] == arc.name and r["edge"] == edge]
                    fitted = [(r["t_in"], r["h"], r[quantity]) for r in mine if r["role"] == "fit"]
                    textbook = [(r["t_in"], r["h"], r[quantity]) for r in mine if r["role"] == "fit" and effort_domain(r)]
                    model = fit.fit_model(fitted, domain["knots"])
                    effort = fit.fit_effort(textbook)
                    for r in mine:
                        heldout_rows.append({
                            "cell": name, "arc": arc.name, "edge": edge, "quantity": quantity,
                            "role": r["role"], "h": r["h"], "t_in": r["t_in"], "load": r["load"],
                            "measured": r[quantity], "model": model(r["t_in"], r["h"]),
                            "ratio": fit.ratio(model(r["t_in"], r["h"]), r[quantity]),
                            "effort": effort(r["t_in"], r["h"]),
                            "effort_ratio": fit.ratio(effort(r["t_in"], r["h"]), r[quantity])})
                    # the textbook form is judged where it was fitted, fanout 1 and up
                    edges[edge][quantity] = {
                        "model": model.to_json(), "effort": effort.to_json(),
                        "effort_fails_above": fit.effort_fails_above(
                            effort, [(r["t_in"], r["h"], r[quantity]) for r in mine if effort_domain(r)])}
            arcs_out.append({
                "related": arc.related, "output": arc.output, "sense": arc.sense,
                "timing_type": setup.timing_types[arc.name], "side_states": arc.side_states,
                **domain, "edges": edges})
        cells[name] = {
            "netlist": {"path": str(setup.copy.path), "edited": setup.copy.edited,
                        "sha256": hashlib.sha256(setup.copy.path.read_bytes()).hexdigest()},
            "cin": cin[name], "steady_slew": steady[name], "arcs": arcs_out}

    # tau from the reference inverter
    reference = cells[REFERENCE_CELL]["arcs"][0]["edges"]
    tau = fit.tau_from(fit.Effort(**reference["rise"]["delay"]["effort"]),
                       fit.Effort(**reference["fall"]["delay"]["effort"]))
    for name, cell in cells.items():
        tops = []
        for arc in cell["arcs"]:
            arc["heldout"] = {}
            for edge in EDGES:
                arc["heldout"][edge] = {}
                for quantity in QUANTITIES:
                    mine = [r for r in heldout_rows if r["cell"] == name and r["arc"] == f"{arc['related']}-{arc['output']}"
                            and r["edge"] == edge and r["quantity"] == quantity]
                    held = [r for r in mine if r["role"] == "heldout"]
                    top = fit.worst(held)
                    arc["heldout"][edge][quantity] = {
                        "worst": top["ratio"], "at_slew": top["t_in"], "at_h": top["h"],
                        "effort_worst": fit.worst([r for r in mine if effort_domain(r)], "effort_ratio")["effort_ratio"]}
                    tops.append(top)
                    entry = arc["edges"][edge][quantity]
                    effort = entry["effort"]
                    entry["g"] = effort["slope"] / tau
                    entry["p"] = effort["intercept"] / tau
                    if t_ref is not None:
                        model = fit.Model.from_json(entry["model"])
                        slope, intercept = model.tangent(t_ref, 4.0)
                        entry["local"] = {"tau_g": slope, "tau_p": intercept, "g": slope / tau, "p": intercept / tau}
        if not tops:
            raise FlowError(f"{name} has no held-out point at {corner}")
        cell["heldout_worst"] = fit.worst(tops)["ratio"]
        cell["passed"] = fit.passes(cell["heldout_worst"])
    return {"corner": corner, "tau": tau, "t_ref": t_ref, "load_floor": fit.LOAD_FLOOR,
            "ngspice": spice.ngspice_version(), "cells": cells}, heldout_rows


HELDOUT_COLUMNS = ["cell", "arc", "edge", "quantity", "role", "h", "t_in", "load", "measured", "model",
                   "ratio", "effort", "effort_ratio"]


def write_outputs(build: Path, corner: str, rows: dict, result: dict, heldout_rows: list[dict]) -> None:
    for name, cell_rows in rows.items():
        measure.write_rows(build / "measure" / corner / f"{name}.csv", cell_rows)
    folder = build / "fit" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    with (folder / "heldout.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=HELDOUT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in heldout_rows:
            writer.writerow({k: repr(v) if isinstance(v, float) else v for k, v in row.items()})
    (folder / "summary.txt").write_text(summary(result))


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
                     + ("pass" if cell["passed"] else "MISS"))
    lines += ["",
              "g, p: textbook fit, tau (g h + p) + (k + m h) t, on fanouts 1 to 8",
              "g4, p4: tangent of the written model at fanout 4 and t_ref, in units of tau",
              "held-out, textbook: worst error as a share of max(5 %, 2 ps)"]
    return "\n".join(lines) + "\n"


def characterise(cells: list[str], corners: list[str], build: Path, jobs: int | None,
                 kit_name: str | None = None) -> dict[str, dict]:
    unknown = [c for c in corners if c not in kit.CORNERS]
    if unknown or not corners:
        raise FlowError(f"corner {', '.join(unknown) or '(none given)'}: not one of {', '.join(kit.CORNERS)}")
    require_reference(cells)
    out = {}
    for corner in corners:
        conventions = kit.read_conventions(corner, kit_name)
        setups = setup_cells(corner, cells, build, kit_name)
        header = benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(kit_name), conventions.temperature)
        cin, steady, t_ref = probe(corner, conventions, setups, header, build, jobs)
        rows, domains = lumped(corner, conventions, setups, header, cin, steady, build, jobs)
        result, heldout_rows = fit_corner(corner, setups, rows, domains, cin, steady, t_ref)
        write_outputs(build, corner, rows, result, heldout_rows)
        out[corner] = result
    return out
