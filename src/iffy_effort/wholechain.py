# ----------------------------------------------------------------------
# wholechain.py  Whole chains: ngspice, the model and sta compared
# ----------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import benches, chain, emit, fit, flow, kit, measure, predict, sources
from .benches import ArcSpec

FANOUT = 4
STAGES = 5
BOUND = 0.10                # share of the ngspice path delay
INPUT_DELAY = 10e-9         # s, data into a latch chain, inside its enable's open phase
EDGES = ("rise", "fall")


class WholeChainError(Exception):
    pass


@dataclass
class Simulated:
    spec: chain.ChainSpec
    stages: list[dict]      # ngspice, one row per point, input edge and stage
    dcalc: list[dict]       # report_dcalc of the kit Liberty


def arc_entries(data: dict, name: str, corner: str) -> list[dict]:
    """Arcs of the cell that have a chain context; a latch's enable arc has lumped rows only."""
    if name not in data["cells"]:
        raise WholeChainError(f"{name} has no fit at {corner}")
    arcs = [arc for arc in data["cells"][name]["arcs"] if "chain" in arc]
    if not arcs:
        raise WholeChainError(f"{name} has no characterised arc at {corner}")
    return arcs


def arc_entry(data: dict, name: str, corner: str) -> dict:
    return arc_entries(data, name, corner)[0]


def arc_spec(name: str, arc: dict) -> ArcSpec:
    return ArcSpec(name, arc["related"], arc["output"], arc["sense"], arc["side_states"])


def figure_name(source: str, arc: dict) -> str:
    """Name of an arc's whole-chain figure, as signoff/iffy_effort.toml reads it."""
    return f"{source}_{arc['related']}_{arc['output']}"


# ----------------------------------------------------------------------
# ngspice on one chain
# ----------------------------------------------------------------------

def simulate(name: str, folder: Path, corner: str, conventions: kit.Conventions, view: kit.CellView,
             subckt: kit.Subckt, spec: ArcSpec, fanout: int, stages: int, slews: list[float], header: str,
             window: float, cache: Path | None, workers: int | None, kit_name: str | None = None,
             steady: float = 0.0) -> Simulated:
    model = chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path(kit_name))
    chains = chain.prepare(name, folder, kit.liberty_path(corner, kit_name), conventions, view, subckt, spec,
                           [fanout], stages, slews, header, window, model, steady=steady)
    return run_chains([chains], cache, workers)[0]


def run_chains(prepared: list[chain.ArcChains], cache: Path | None, workers: int | None) -> list[Simulated]:
    """The decks of every prepared chain in one pool, measured chain by chain."""
    runs = benches.run_settled([job for chains in prepared for job in chains.jobs], cache, workers)
    return [Simulated(chains.specs[0], chain.measured_stages(chains, result), chain.dcalc_rows(chains))
            for chains, result in zip(prepared, flow.split_runs(prepared, runs))]


def simulate_arcs(name: str, folder: Path, corner: str, conventions: kit.Conventions, view: kit.CellView,
                  subckt: kit.Subckt, arcs: list[dict], header: str, workers: int | None,
                  kit_name: str | None = None) -> list[Simulated]:
    """One chain through each arc's related pin, the other pins at their sensitising
    state, at every knot of that arc; the decks of every arc share one pool."""
    model = chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path(kit_name))
    prepared = []
    for arc in arcs:
        spec = arc_spec(name, arc)
        prepared.append(chain.prepare(f"{name}/{spec.name}.whole", folder / spec.name,
                                      kit.liberty_path(corner, kit_name), conventions, view, subckt, spec, [FANOUT],
                                      STAGES, list(arc["effort_knots"]), header, flow.chain_window(arc, STAGES), model))
    return run_chains(prepared, None, workers)


def path_delay(rows: list[dict], point: str, source: str) -> float:
    mine = [r for r in rows if r["point"] == point and r["source"] == source]
    if not mine:
        raise WholeChainError(f"no stage of point {point} for a {source} input")
    return sum(r["delay"] for r in mine)


# ----------------------------------------------------------------------
# The chain model, stage by stage with its own slews
# ----------------------------------------------------------------------

def model_stages(arc: dict, fanout: int, stages: int, slew: float, first: str) -> list[dict]:
    models = {(edge, quantity): fit.Model.from_json(arc["chain"]["edges"][edge][quantity]["model"])
              for edge in EDGES for quantity in ("delay", "slew")}
    rows = []
    t_in = slew
    for stage, (edge_in, edge_out) in enumerate(chain.stage_edges(arc["sense"], stages, first)):
        delay = models[(edge_out, "delay")](t_in, fanout)
        t_out = models[(edge_out, "slew")](t_in, fanout)
        rows.append({"stage": stage, "edge_in": edge_in, "edge": edge_out, "t_in": t_in, "delay": delay,
                     "slew": t_out})
        t_in = t_out
    return rows


# ----------------------------------------------------------------------
# sta with a written Liberty on the same chain
# ----------------------------------------------------------------------
_PATH = re.compile(r"^iffy-path (\S+) (rise|fall)$", re.MULTILINE)
# A constrained report repeats the arrival, negated, in its slack sum.
_ARRIVAL = re.compile(r"^\s*([^-\s]\S*)\s+data arrival time$", re.MULTILINE)


def sta_paths(folder: Path, liberty: Path, view: kit.CellView, spec: chain.ChainSpec, slews: list[float],
              conventions: kit.Conventions) -> dict[tuple[float, str], float]:
    """Arrival at the chain output per imposed slew and input edge."""
    if shutil.which(chain.STA) is None:
        raise WholeChainError(f"{chain.STA} is not on PATH")
    if not liberty.is_file():
        raise WholeChainError(f"{liberty} is missing; run iffy-effort emit-lib first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(chain.verilog(view, [spec]))
    ends = {first: chain.stage_edges(spec.arc.sense, spec.stages, first)[-1][1] for first in EDGES}
    if chain.clocked(view):
        # sta splits a latch chain at every latch and lends each the time it
        # needs, so the chain is the output arrival less the input delay.
        delay = INPUT_DELAY / conventions.time_scale
        clock = "\n".join([chain.clock_lines(view, conventions),
                           f"set_input_delay {delay:.9g} -clock {chain.CLOCK_NAME} [get_ports {spec.port_in}]",
                           f"set_output_delay 0 -clock {chain.CLOCK_NAME} [get_ports {spec.port_out}]"])
        report = f"report_checks -$out_edge($edge)_to [get_ports {spec.port_out}] -path_delay max -digits 6"
        offset = INPUT_DELAY
    else:
        clock = ""
        report = (f"report_checks -${{edge}}_from [get_ports {spec.port_in}] -to [get_ports {spec.port_out}] "
                  "-unconstrained -digits 6")
        offset = 0.0
    script = benches.render(resources.files("iffy_effort").joinpath("templates", "path.tcl").read_text(), {
        "CELL": view.name, "RELATED": spec.arc.related, "OUTPUT": spec.arc.output, "CORNER": conventions.corner,
        "LIBERTY": os.path.abspath(liberty), "VERILOG": "chain.v", "TOP": chain.TOP,
        "SLEWS": " ".join(f"{slew / conventions.time_scale:.9g}" for slew in slews),
        "CLOCK": clock, "EDGES": " ".join(f"{first} {ends[first]}" for first in EDGES), "REPORT": report})
    (folder / "path.tcl").write_text(script)
    run = subprocess.run([chain.STA, "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "sta.out").write_text(log)
    return parse_paths(log, conventions, str(folder / "sta.out"), run.returncode, len(slews), offset)


def parse_paths(log: str, conventions: kit.Conventions, where: str, code: int = 0,
                expected: int | None = None, offset: float = 0.0) -> dict[tuple[float, str], float]:
    """Arrival per imposed slew and input edge, less offset (s)."""
    problems = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if code != 0 or problems:
        raise WholeChainError(f"{where}: sta exited with {code}: {'; '.join(problems) or log[-300:]}")
    if chain.STA_DONE not in log:
        raise WholeChainError(f"{where}: the sta log is truncated (no '{chain.STA_DONE}' line)")
    markers = list(_PATH.finditer(log))
    if not markers or (expected is not None and len(markers) != 2 * expected):
        raise WholeChainError(f"{where}: {len(markers)} path reports, not {2 * (expected or 1)}")
    ends = [m.start() for m in markers[1:]] + [log.index(chain.STA_DONE)]
    out = {}
    for marker, end in zip(markers, ends):
        arrivals = _ARRIVAL.findall(log[marker.end():end])
        if len(arrivals) != 1:
            raise WholeChainError(f"{where}: path at {marker.group(1)} {marker.group(2)} gives "
                                  f"{len(arrivals)} arrival times")
        try:
            value = float(arrivals[0]) * conventions.time_scale - offset
        except ValueError:
            raise WholeChainError(f"{where}: arrival {arrivals[0]!r} is not a number")
        key = (float(marker.group(1)) * conventions.time_scale, marker.group(2))
        if key in out:
            raise WholeChainError(f"{where}: path at {marker.group(1)} {marker.group(2)} is reported twice")
        out[key] = value
    return out


# ----------------------------------------------------------------------
# Whole-chain error
# ----------------------------------------------------------------------

def error(predicted: float, measured: float) -> float:
    return (predicted - measured) / measured


def worst(rows: list[dict]) -> dict:
    """Row of the largest absolute error."""
    return fit.worst([{**row, "size": abs(row["error"])} for row in rows], "size")


def passes(share: float) -> bool:
    return fit.passes(share / BOUND)


def compare(simulated: Simulated, slews: list[float], predict) -> list[dict]:
    rows = []
    for index, slew in enumerate(slews):
        for source in EDGES:
            measured = path_delay(simulated.stages, f"t{index}", source)
            predicted = predict(slew, source)
            rows.append({"slew": slew, "source": source, "measured": measured, "predicted": predicted,
                         "error": error(predicted, measured)})
    return rows


SOURCES = ("model", "sta")


def bench(cell: str, corner: str, sources: list[str], build: Path, header: Path, netlist: Path, folder: Path,
          workers: int | None, kit_name: str | None = None) -> list[tuple[dict, dict[str, tuple[float, list[str]]]]]:
    """Every arc of the cell, with the worst error and point lines of each source
    against one simulation of that arc's chain."""
    unknown = [source for source in sources if source not in SOURCES]
    if unknown or not sources:
        raise WholeChainError(f"no whole-chain source {', '.join(unknown) or '(none)'} ({', '.join(SOURCES)})")
    data = emit.load_fit(build, corner)
    name = kit.full_name(cell)
    arcs = arc_entries(data, name, corner)
    if not data["cells"][name]["passed"]:
        raise WholeChainError(f"{name} was left out of the {corner} library")
    conventions = kit.read_conventions(corner, kit_name)
    view = kit.read_cells(corner, [name], kit_name)[name]
    subckt = kit.subckt(name, path=netlist)
    simulated = simulate_arcs(f"{name}/whole", folder / "chain", corner, conventions, view, subckt, arcs,
                              benches.header_signoff(header, netlist), workers, kit_name)

    out = []
    for arc, run in zip(arcs, simulated):
        slews = list(arc["effort_knots"])
        arc_name = arc_spec(name, arc).name
        results = {}
        for source in sources:
            if source == "model":
                def predict(slew, edge, arc=arc):
                    return sum(r["delay"] for r in model_stages(arc, FANOUT, STAGES, slew, edge))
            else:
                lib = emit.library_path(build, corner)
                arrivals = sta_paths(folder / "sta" / arc_name, lib, view, run.spec, slews, conventions)

                def predict(slew, edge, arrivals=arrivals):
                    for (imposed, path_edge), value in arrivals.items():
                        if path_edge == edge and abs(imposed - slew) <= 1e-6 * slew:
                            return value
                    raise WholeChainError(f"sta gives no {edge} path at {slew * 1e12:.2f} ps")
            rows = compare(run, slews, predict)
            lines = [f"# {source} {arc_name} {row['source']} input at {row['slew'] * 1e12:.1f} ps: "
                     f"{row['predicted'] * 1e12:.2f} ps against ngspice {row['measured'] * 1e12:.2f} ps "
                     f"({row['error'] * 100:+.2f} %)" for row in rows]
            results[source] = (abs(worst(rows)["error"]), lines)
        out.append((arc, results))
    return out


def from_environment(cell: str, against: str, build: Path, workers: int | None) -> int:
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(v)]
    if missing:
        raise WholeChainError(f"{', '.join(missing)} not set; this command runs under signoff")
    corner = os.environ["SIGNOFF_CORNER"]

    # Both sources share one simulation. sta reads the written Liberty of a
    # signed corner that holds the cell, so elsewhere the model is compared alone.
    why_not = None
    if against == "both":
        if corner not in emit.signed_corners():
            why_not = f"corner {corner} is not signed, so sta has no written Liberty to read"
        elif not written_in(emit.library_path(build, corner), kit.full_name(cell)):
            why_not = f"the {corner} library leaves {kit.full_name(cell)} out, so sta has no table of it to read"
        sources = ["model"] if why_not else ["model", "sta"]
    else:
        sources = [against]
    results = bench(cell, corner, sources, build, Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / against, workers)
    for line in figure_lines(results, sources):
        print(line)
    if why_not:
        print(f"# sta: {why_not}")
    return 0


def written_in(path: Path, name: str) -> bool:
    """Whether a written library holds the cell; a missing library fails."""
    if not path.is_file():
        raise WholeChainError(f"{path} is missing; run emit-lib first")
    return re.search(r'^\s*cell \("' + re.escape(name) + r'"\)', path.read_text(), re.MULTILINE) is not None


def figure_lines(results: list[tuple[dict, dict[str, tuple[float, list[str]]]]], sources: list[str]) -> list[str]:
    """Point lines of every arc and source, then one figure per arc and source in %."""
    lines = [line for _, by_source in results for source in sources for line in by_source[source][1]]
    lines += [measure.figure_line(figure_name(source, arc), by_source[source][0] * 100)
              for arc, by_source in results for source in sources]
    return lines


# ----------------------------------------------------------------------
# iffy-effort chain: one chain, stage by stage
# ----------------------------------------------------------------------
DEFAULT_SLEW = 50e-12


def ensure_fit(name: str, corner: str, build: Path, workers: int | None, kit_name: str | None) -> dict:
    """The corner's fit, characterised first where it lacks the cell."""
    path = build / "fit" / corner / "model.json"
    cells = []
    if path.is_file():
        data = emit.load_fit(build, corner)
        if name in data["cells"]:
            return data
        cells = list(data["cells"])
    wanted = list(dict.fromkeys([flow.REFERENCE_CELL, *cells, name]))
    flow.characterise(wanted, [corner], build, workers, kit_name)
    return emit.load_fit(build, corner)


def session(cell: str, stages: int, fanout: int, corner: str, slew: float, build: Path, workers: int | None,
            kit_name: str | None = None) -> tuple[list[str], dict[str, dict[str, float]]]:
    """The lines of the chain view, and per input edge the chain's ngspice and report_dcalc
    sums with the sums of report_dcalc's parts (s)."""
    name = kit.full_name(cell)
    if corner not in kit.CORNERS:
        raise WholeChainError(f"corner {corner}: not one of {', '.join(kit.CORNERS)}")
    data = ensure_fit(name, corner, build, workers, kit_name)
    arc = arc_entry(data, name, corner)
    conventions = kit.read_conventions(corner, kit_name)
    view = kit.read_cells(corner, [name], kit_name)[name]
    copy = flow.netlist(name, build, kit_name, data["cells"][name]["netlist"].get("kind", "extracted"))
    subckt = kit.subckt(name, path=copy.path)
    spec = arc_spec(name, arc)
    folder = build / "runs" / corner / name / f"{spec.name}.chain{stages}x{fanout}"
    header = (benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(kit_name), conventions.temperature)
              + "\n" + benches.include(copy.path, folder / "run"))
    window = flow.chain_window(arc, stages)
    simulated = simulate(f"{name}/{spec.name}.chain", folder, corner, conventions, view, subckt, spec, fanout,
                         stages, [slew], header, window, build / "cache", workers, kit_name)

    ps = 1e12
    # report_dcalc minus ngspice in its parts (sources.split): the slew that sta
    # propagates, the kit's pin capacitance, and the kit's table itself
    entry = data["cells"][name]
    tables = sources.arc_tables(kit.liberty_path(corner, kit_name), corner, name, arc["related"], arc["output"],
                                kit_name)
    lines = [f"{name} {spec.name}, {stages} stages at fanout {fanout}, {slew * ps:.1f} ps input, {corner}",
             "  ngspice: the project's run; model: chain fit, stage by stage with its own slews; "
             "report_dcalc: sta with the kit Liberty",
             "  report_dcalc - ngspice = slew + load + table: the kit's table at sta's slew against ngspice's, "
             "at sta's load against the delay-equivalent load, and against ngspice",
             "",
             f"{'input':5s} {'stage':>5s} {'edge':4s} {'t_in':>8s} {'ngspice':>8s} {'model':>8s} "
             f"{'t_in sta':>8s} {'dcalc':>8s} {'slew':>7s} {'load':>7s} {'table':>7s}   (ps)"]
    totals = {}
    for source in EDGES:
        predicted = model_stages(arc, fanout, stages, slew, source)
        measured = sorted((r for r in simulated.stages if r["source"] == source), key=lambda r: r["stage"])
        calculated = []
        parts = []
        for row, guess in zip(measured, predicted):
            found = [d for d in simulated.dcalc if d["stage"] == row["stage"] and d["edge_in"] == row["edge_in"]]
            if len(found) != 1:
                raise WholeChainError(f"report_dcalc gives {len(found)} rows for stage {row['stage']} "
                                      f"with a {row['edge_in']} input")
            calculated.append(found[0])
            load_eq = predict.equivalent_load(entry, arc["related"], row["edge"], fanout)
            part = sources.split(tables[(row["edge"], "delay")], row["delay"], row["t_in"], load_eq,
                                 {"t_in": found[0]["t_in"], "load": found[0]["load"], "value": found[0]["delay"]},
                                 f"{name} {spec.name} {source} input, stage {row['stage']}")
            parts.append(part)
            lines.append(f"{source:5s} {row['stage']:5d} {row['edge']:4s} {row['t_in'] * ps:8.2f} "
                         f"{row['delay'] * ps:8.2f} {guess['delay'] * ps:8.2f} {found[0]['t_in'] * ps:8.2f} "
                         f"{found[0]['delay'] * ps:8.2f} {part.slew * ps:7.2f} {part.load * ps:7.2f} "
                         f"{part.table * ps:7.2f}")
        lines.append(f"{source:5s} {'sum':>5s} {'':4s} {'':8s} {path_delay(simulated.stages, 't0', source) * ps:8.2f} "
                     f"{sum(g['delay'] for g in predicted) * ps:8.2f} {'':8s} "
                     f"{sum(d['delay'] for d in calculated) * ps:8.2f} {sum(p.slew for p in parts) * ps:7.2f} "
                     f"{sum(p.load for p in parts) * ps:7.2f} {sum(p.table for p in parts) * ps:7.2f}")
        lines.append("")
        totals[source] = {"ngspice": path_delay(simulated.stages, "t0", source),
                          "dcalc": sum(d["delay"] for d in calculated),
                          **{part: sum(getattr(p, part) for p in parts) for part in sources.PARTS}}
    return lines, totals
