# ----------------------------------------------------------------------
# chain.py  Chains of like cells through sta and write_path_spice
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import benches, kit, loads
from .benches import ArcSpec, Point
from .kit import CellView, Conventions
from .spice import Deck

STA = "sta"
STA_DONE = "iffy-sta done"
JOIN_OHMS = 1.0
STA_JOIN_OHMS = 1e-4
TOP = "iffy_chain"
# With a latch's enable tied to 1, sta stops every path at the first latch
# and gives the next stage a zero input slew, so the enable is a clock port
# whose open phase outlasts any chain.
ENABLE_PORT = "iffy_enable"
CLOCK_NAME = "enable"
CLOCK_PERIOD = 1e-6     # s


class ChainError(Exception):
    pass


# ----------------------------------------------------------------------
# Chain layout
# ----------------------------------------------------------------------
# Stage k of chain PREFIX is instance PREFIX_s{k}. It drives the next stage
# and fanout - 1 copies of the same input pin, and the last stage drives
# fanout terminal copies, so every measured stage sees fanout gate loads.

@dataclass
class ChainSpec:
    prefix: str                 # f4, or s1f4 where an arc has more than one side state
    arc: ArcSpec
    fanout: int
    stages: int
    side: dict[str, int]
    state: int = 0              # index of the side state
    measured: int | None = None  # first stages that are measured and must settle (default: all)

    def measured_edges(self, first: str) -> list[tuple[str, str]]:
        """Input and output edge of every measured stage when the chain input makes edge first."""
        edges = stage_edges(self.arc.sense, self.stages, first)
        return edges if self.measured is None else edges[:self.measured]

    @property
    def port_in(self) -> str:
        return f"in_{self.prefix}"

    @property
    def port_out(self) -> str:
        return f"out_{self.prefix}"

    def stage(self, index: int) -> str:
        return f"{self.prefix}_s{index}"

    def pin_in(self, index: int) -> str:
        return f"{self.stage(index)}/{self.arc.related}"

    def pin_out(self, index: int) -> str:
        return f"{self.stage(index)}/{self.arc.output}"


def chain_specs(arc: ArcSpec, fanouts: list[int], stages: int | dict[int, int]) -> list[ChainSpec]:
    """Chains of every side state and fanout; stages is one length, or one per fanout."""
    lengths = per_fanout_values(arc.name, "stages", stages, fanouts)
    for length in lengths.values():
        if length < 1:
            raise ChainError(f"a chain needs at least one stage, not {length}")
    states = arc.side_states or [{}]
    specs = []
    for state, side in enumerate(states):
        for fanout in fanouts:
            if fanout < 1 or int(fanout) != fanout:
                raise ChainError(f"fanout {fanout} is not a whole number of gate loads")
            prefix = f"f{int(fanout)}" if len(states) == 1 else f"s{state}f{int(fanout)}"
            specs.append(ChainSpec(prefix, arc, int(fanout), lengths[fanout], side, state))
    return specs


def stage_edges(sense: str, stages: int, first: str) -> list[tuple[str, str]]:
    """Input and output edge of every stage when the chain input makes edge first."""
    flip = {"rise": "fall", "fall": "rise"}
    if sense not in ("positive_unate", "negative_unate"):
        raise ChainError(f"a chain of {sense} stages has no defined edge")
    edges = []
    edge = first
    for _ in range(stages):
        out = edge if sense == "positive_unate" else flip[edge]
        edges.append((edge, out))
        edge = out
    return edges


# ----------------------------------------------------------------------
# Verilog and port-only stubs for sta
# ----------------------------------------------------------------------

def _pins(view: CellView, chain: ChainSpec, net_in: str, net_out: str | None) -> str:
    pins = []
    for pin in view.pins:
        if pin.name == chain.arc.related:
            pins.append(f".{pin.name}({net_in})")
        elif clocked(view) and pin.name == view.latch.enable:
            pins.append(f".{pin.name}({ENABLE_PORT})")
        elif pin.direction == "input":
            if pin.name not in chain.side:
                raise ChainError(f"{view.name} input {pin.name} has no level in the side state {chain.side}")
            pins.append(f".{pin.name}(1'b{chain.side[pin.name]})")
        elif pin.name == chain.arc.output and net_out is not None:
            pins.append(f".{pin.name}({net_out})")
        else:
            pins.append(f".{pin.name}()")
    return ", ".join(pins)


def clocked(view: CellView) -> bool:
    """A latch whose enable sta sees as a clock port (design-review R18)."""
    return view.latch is not None


def clock_lines(view: CellView, conventions: Conventions) -> str:
    """Enable of a latch chain clocked from a port, open for far longer than the chain."""
    if not clocked(view):
        return ""
    period = _library_time(CLOCK_PERIOD, conventions)
    half = _library_time(CLOCK_PERIOD / 2, conventions)
    return f"create_clock -name {CLOCK_NAME} -period {period} -waveform {{0 {half}}} [get_ports {ENABLE_PORT}]"


def verilog(view: CellView, chains: list[ChainSpec]) -> str:
    ports = [port for chain in chains for port in (chain.port_in, chain.port_out)]
    ports += [ENABLE_PORT] if clocked(view) else []
    lines = [f"// iffy-effort chain bench: {view.name}, written by iffy-effort",
             f"module {TOP} ({', '.join(ports)});"]
    if clocked(view):
        lines.append(f"  input {ENABLE_PORT};")
    for chain in chains:
        lines.append(f"  input {chain.port_in};")
        lines.append(f"  output {chain.port_out};")
        nets = [chain.port_in] + [f"{chain.prefix}_n{k + 1}" for k in range(chain.stages)]
        lines.append(f"  wire {', '.join(nets[1:])};")
        for k in range(chain.stages):
            lines.append(f"  {view.name} {chain.stage(k)} ({_pins(view, chain, nets[k], nets[k + 1])});")
            copies = chain.fanout if k == chain.stages - 1 else chain.fanout - 1
            for copy in range(copies):
                lines.append(f"  {view.name} {chain.prefix}_l{k}_{copy} ({_pins(view, chain, nets[k + 1], None)});")
        lines.append(f"  assign {chain.port_out} = {nets[-1]};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stubs(subckt: kit.Subckt) -> str:
    # write_path_spice stops with error 1605 on a subcircuit file whose cells
    # instantiate other subcircuits, so sta sees the ports alone.
    return f"* port-only stub of {subckt.name} for sta\n.subckt {subckt.name} {' '.join(subckt.ports)}\n.ends\n"


# ----------------------------------------------------------------------
# sta run
# ----------------------------------------------------------------------

@dataclass
class StaRun:
    log: str
    decks: dict[str, str]               # chain prefix -> path deck text
    dcalc: list[dict] = field(default_factory=list)


def _library_time(seconds: float, conventions: Conventions) -> str:
    return f"{seconds / conventions.time_scale:.9g}"


def power_pins(view: CellView) -> tuple[str, str]:
    power = [pg.name for pg in view.pg_pins if pg.pg_type == "primary_power"]
    ground = [pg.name for pg in view.pg_pins if pg.pg_type == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise ChainError(f"{view.name} has no single primary power and ground pin ({power}, {ground})")
    return power[0], ground[0]


def run_sta(folder: Path, liberty: Path, view: CellView, subckt: kit.Subckt, chains: list[ChainSpec],
            slews: list[float], conventions: Conventions, model_line: str, paths: bool = True) -> StaRun:
    if shutil.which(STA) is None:
        raise ChainError(f"{STA} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("path_*"):
        old.unlink()
    (folder / "chain.v").write_text(verilog(view, chains))
    (folder / "stubs.spice").write_text(stubs(subckt))
    (folder / "model.spice").write_text(model_line + "\n")
    arc = chains[0].arc
    power, ground = power_pins(view)
    stages = " ".join(f"{chain.stage(k)} {arc.related} {arc.output}"
                      for chain in chains for k in range(chain.stages))
    path_list = " ".join(f"{chain.port_in} {chain.port_out} path_{chain.prefix}" for chain in chains) if paths else ""
    script = benches.render(_tcl_template(), {
        "CELL": view.name, "RELATED": arc.related, "OUTPUT": arc.output, "CORNER": conventions.corner,
        "LIBERTY": liberty, "VERILOG": "chain.v", "TOP": TOP,
        "SLEWS": " ".join(_library_time(slew, conventions) for slew in slews),
        "STAGES": stages, "PATHS": path_list, "STUBS": "stubs.spice", "MODEL": "model.spice",
        "POWER": power, "GROUND": ground, "CLOCK": clock_lines(view, conventions)})
    (folder / "chain.tcl").write_text(script)

    run = subprocess.run([STA, "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "sta.out").write_text(log)
    where = folder / "sta.out"
    problems = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if run.returncode != 0 or problems:
        raise ChainError(f"{where}: sta exited with {run.returncode}: {'; '.join(problems) or log[-300:]}")
    if STA_DONE not in log:
        raise ChainError(f"{where}: the sta log is truncated (no '{STA_DONE}' line)")

    decks = {}
    for chain in chains if paths else []:
        path = folder / f"path_{chain.prefix}_1.sp"
        if not path.is_file():
            raise ChainError(f"{where}: write_path_spice wrote no deck for {chain.port_in} to {chain.port_out}")
        decks[chain.prefix] = path.read_text()
    return StaRun(log, decks, parse_dcalc(log, conventions, str(where)))


def _tcl_template() -> str:
    return resources.files("iffy_effort").joinpath("templates", "chain.tcl").read_text()


# ----------------------------------------------------------------------
# report_dcalc log
# ----------------------------------------------------------------------
_MARKER = re.compile(r"^iffy-dcalc (\S+) (\S+)$", re.MULTILINE)
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$", re.MULTILINE)
_FIELD = {
    "t_in": re.compile(r"input_net_transition = (\S+)"),
    "load": re.compile(r"total_output_net_capacitance = (\S+)"),
    "delay": re.compile(r"^Delay = (\S+)$", re.MULTILINE),
    "slew": re.compile(r"^Slew = (\S+)$", re.MULTILINE),
}
_EDGE = {"^": "rise", "v": "fall"}


def parse_dcalc(log: str, conventions: Conventions, where: str) -> list[dict]:
    """Delay, slew and the input slew that report_dcalc used, per stage arc."""
    rows = []
    markers = list(_MARKER.finditer(log))
    if not markers:
        raise ChainError(f"{where}: no report_dcalc section in the sta log")
    ends = [m.start() for m in markers[1:]] + [log.find(STA_DONE) if STA_DONE in log else len(log)]
    for marker, end in zip(markers, ends):
        imposed, instance = marker.groups()
        try:
            imposed_time = float(imposed) * conventions.time_scale
        except ValueError:
            raise ChainError(f"{where}: report_dcalc marker gives slew {imposed!r}")
        chunk = log[marker.end():end]
        arcs = list(_ARC.finditer(chunk))
        if len(arcs) != 2:
            raise ChainError(f"{where}: report_dcalc of {instance} at {imposed} gave {len(arcs)} arcs, not 2")
        bounds = [a.start() for a in arcs[1:]] + [len(chunk)]
        for found, stop in zip(arcs, bounds):
            body = chunk[found.end():stop]
            row = {"instance": instance, "imposed": imposed_time,
                   "edge_in": _EDGE[found.group(2)], "edge_out": _EDGE[found.group(4)]}
            for name, pattern in _FIELD.items():
                values = pattern.findall(body)
                if name in ("delay", "slew") and len(values) != 1:
                    raise ChainError(f"{where}: report_dcalc of {instance} {found.group(0)} gives "
                                     f"{len(values)} '{name}' lines")
                if not values:
                    raise ChainError(f"{where}: report_dcalc of {instance} {found.group(0)} gives no {name}")
                try:
                    number = float(values[0])
                except ValueError:
                    raise ChainError(f"{where}: report_dcalc of {instance} gives {name} {values[0]!r}")
                if not math.isfinite(number):
                    raise ChainError(f"{where}: report_dcalc of {instance} gives {name} {values[0]!r}")
                scale = conventions.cap_scale if name == "load" else conventions.time_scale
                row[name] = number * scale
            rows.append(row)
    return rows


# ----------------------------------------------------------------------
# Finishing the decks of write_path_spice
# ----------------------------------------------------------------------
_SOURCE = re.compile(r"^v1 (\S+) 0 pwl\(\n(?:\+.*\n)*?\+\)\n", re.MULTILINE)
_SUBCKT = re.compile(r"^\.subckt (stage\d+) .*?^\.ends\n", re.MULTILINE | re.DOTALL)
_INSTANCE = re.compile(r"^xstage(\d+) (.*) (stage\d+)$", re.MULTILINE)
_RESISTOR = re.compile(r"^(R\d+) (\S+) (\S+) (\S+)$", re.MULTILINE)
_PG_SOURCE = re.compile(r"^(v\w*\d+) ([^/\s]+)/(\S+) 0 (\S+)$", re.MULTILINE)


def finish(text: str, chain: ChainSpec, view: CellView, conventions: Conventions, where: str) -> str:
    """The stages of one path deck, renamed for a shared deck and repaired."""
    if not text.strip():
        raise ChainError(f"{where}: the deck of write_path_spice is empty")
    if not text.startswith(f"* Path from {chain.port_in} ") or not text.rstrip().endswith(".end"):
        raise ChainError(f"{where}: the deck of write_path_spice is truncated or not a path deck")
    if "* Stage instances" not in text:
        raise ChainError(f"{where}: the deck of write_path_spice has no stage instances")
    source = _SOURCE.search(text)
    if source is None or source.group(1) != chain.port_in:
        raise ChainError(f"{where}: no input source on {chain.port_in}")

    instances = _INSTANCE.findall(text)
    subckts = _SUBCKT.findall(text)
    if len(instances) != chain.stages + 1 or len(subckts) != chain.stages + 1:
        raise ChainError(f"{where}: {len(instances)} stage instances and {len(subckts)} stage subcircuits "
                         f"for a chain of {chain.stages} stages")
    body = text[text.index("* Stage instances"):text.rstrip().rindex(".end")]
    body = re.sub(r"\b(x?)stage(\d+)\b", lambda m: f"{m.group(1)}{chain.prefix}_stage{m.group(2)}", body)

    # The 0.1 mOhm joins make the operating point of a long chain very slow
    # or singular, so they are written as 1 Ohm.
    def join(match: re.Match) -> str:
        name, a, b, value = match.groups()
        try:
            ohms = float(value)
        except ValueError:
            raise ChainError(f"{where}: resistor {name} {a} {b} is {value!r}, not a value")
        if not math.isclose(ohms, STA_JOIN_OHMS, rel_tol=1e-3):
            raise ChainError(f"{where}: resistor {name} {a} {b} is {value} Ohm, not a pin join")
        return f"{name} {a} {b} {benches.spice_number(JOIN_OHMS)}"
    body = _RESISTOR.sub(join, body)

    check_rails(body, chain, view, conventions, where)
    return body.rstrip("\n") + "\n"


def check_rails(body: str, chain: ChainSpec, view: CellView, conventions: Conventions, where: str) -> None:
    """Every pg pin at its voltage_map value, every side pin at its rail."""
    pg = {pin.name for pin in view.pg_pins}
    seen = 0
    for _, instance, pin, value in _PG_SOURCE.findall(body):
        if pin in pg:
            want = benches.pin_voltage(view, conventions, pin)
        elif pin in chain.side:
            want = benches.pin_voltage(view, conventions, benches.side_rail(view, pin, chain.side[pin]))
        else:
            raise ChainError(f"{where}: source on {instance}/{pin}, which is neither a rail nor a side pin")
        try:
            volts = float(value)
        except ValueError:
            raise ChainError(f"{where}: {instance}/{pin} is tied to {value!r}, not a voltage")
        if not math.isclose(volts, want, abs_tol=5e-4):
            raise ChainError(f"{where}: {instance}/{pin} is tied to {value} V, not {want:.3f} V")
        seen += 1
    instances = chain.stages * chain.fanout + 1   # stages, their copies and the terminal loads
    expected = instances * (len(pg) + len(chain.side))
    if seen != expected:
        raise ChainError(f"{where}: {seen} rail and side sources for {instances} cells, not {expected}")


def own_body(chain: ChainSpec, view: CellView, subckt: kit.Subckt, conventions: Conventions) -> str:
    """The stages of one chain from the project's own template, for a path sta cannot write."""
    pg = {pin.name for pin in view.pg_pins}
    arc = chain.arc
    lines = [f"* chain {chain.prefix}, written by iffy-effort: sta writes no path through a transparent latch"]
    sources = []

    def instance(label: str, net_in: str, net_out: str | None) -> None:
        nodes = []
        for port in subckt.ports:
            node = f"{label}/{port}"
            if port in pg:
                sources.append((node, benches.pin_voltage(view, conventions, port)))
            elif port in chain.side:
                rail = benches.side_rail(view, port, chain.side[port])
                sources.append((node, benches.pin_voltage(view, conventions, rail)))
            nodes.append(node)
        lines.append(f"x{label} {' '.join(nodes)} {view.name}")

    def join(a: str, b: str) -> None:
        lines.append(f"R{chain.prefix}_{len(lines)} {a} {b} {benches.spice_number(JOIN_OHMS)}")

    join(chain.port_in, chain.pin_in(0))
    for k in range(chain.stages):
        instance(chain.stage(k), chain.pin_in(k), chain.pin_out(k))
        if k + 1 < chain.stages:
            join(chain.pin_out(k), chain.pin_in(k + 1))
        else:
            join(chain.pin_out(k), chain.port_out)
        copies = chain.fanout if k == chain.stages - 1 else chain.fanout - 1
        for copy in range(copies):
            label = f"{chain.prefix}_l{k}_{copy}"
            instance(label, f"{label}/{arc.related}", None)
            join(chain.pin_out(k), f"{label}/{arc.related}")
    lines += [f"v{chain.prefix}_{index + 1} {node} 0 {value:.3f}" for index, (node, value) in enumerate(sources)]
    body = "\n".join(lines) + "\n"
    check_rails(body, chain, view, conventions, f"own chain {chain.prefix}")
    return body


def load_groups(chain: ChainSpec) -> dict[str, list[str]]:
    """The side loads of every stage and the terminal loads of the last, by stage."""
    groups = {}
    for k in range(chain.stages):
        copies = chain.fanout if k == chain.stages - 1 else chain.fanout - 1
        groups[chain.stage(k)] = [f"{chain.prefix}_l{k}_{copy}" for copy in range(copies)]
    return groups


def merge_loads(body: str, chain: ChainSpec, subckt: kit.Subckt, where: str) -> tuple[str, set[int]]:
    # Identical loads on one net carry identical currents, so each group runs
    # as one scaled copy. ngspice drops m on the cell's own instance for the
    # cell's transistors, so the multiplier sits on the kit devices inside.
    try:
        return loads.merge_body(body, load_groups(chain), subckt, chain.arc.related, where)
    except loads.LoadError as error:
        raise ChainError(str(error)) from None


# ----------------------------------------------------------------------
# Chain deck for ngspice
# ----------------------------------------------------------------------

def chain_deck(name: str, folder: Path, conventions: Conventions, view: CellView, chains: list[ChainSpec],
               bodies: dict[str, str], points: list[Point], header: str, wait_of,
               copies: dict[str, str] | None = None) -> Deck:
    """copies maps the file name of each scaled copy that the bodies use to its text."""
    if not points:
        raise ChainError(f"{name}: a chain deck needs at least one point")
    parts = benches.template("chain.sp")
    arc = chains[0].arc
    vin = benches.swing(view, conventions, arc.related)
    vout = benches.swing(view, conventions, arc.output)

    def pwl(point: Point, edge: str) -> str:
        return benches.edge_values(conventions, vin, benches.START, point.slew, edge)

    sources = [benches.render(parts["source"], {"PORT": chain.port_in, "VALUES": pwl(points[0], "rise")}).rstrip("\n")
               for chain in chains]

    # one transient per input edge, each from the operating point before it
    blocks = []
    measures: dict[str, list[str]] = {}
    for point in points:
        step = point.step or benches.step_for(point.slew, conventions)
        names = []
        for order, first in (("1", "rise"), ("2", "fall")):
            settle = benches.START + point.slew * benches.edge_length(conventions, first) + wait_of(point)
            lines = []
            for chain in chains:
                for stage, (edge_in, edge_out) in enumerate(chain.measured_edges(first)):
                    ident = f"{chain.prefix}_{stage}"
                    lines.append(benches.render(parts["measure"], {
                        "ID": ident, "ORDER": order, "POINT": point.id,
                        "IN": chain.pin_in(stage), "OUT": chain.pin_out(stage),
                        "EDGE_IN": edge_in, "EDGE_OUT": edge_out,
                        "VIN": vin * getattr(conventions, f"input_threshold_pct_{edge_in}") / 100,
                        "VOUT": vout * getattr(conventions, f"output_threshold_pct_{edge_out}") / 100,
                        "IN_FROM": benches.slew_from(conventions, edge_in, vin),
                        "IN_TO": benches.slew_to(conventions, edge_in, vin),
                        "OUT_FROM": benches.slew_from(conventions, edge_out, vout),
                        "OUT_TO": benches.slew_to(conventions, edge_out, vout),
                        "SETTLE": settle}).rstrip("\n"))
                    names += [f"{kind}{ident}_{order}" for kind in "diov"]
            alters = [benches.render(parts["alter"], {"PORT": chain.port_in, "VALUES": pwl(point, first)}).rstrip("\n")
                      for chain in chains]
            blocks.append(benches.render(parts["edge"], {
                "ALTERS": "\n".join(alters), "STEP": step, "STOP": settle + 5e-12,
                "MEASURES": "\n".join(lines)}).rstrip("\n"))
        measures[point.id] = names

    text = benches.render(parts["deck"], {
        "CELL": view.name, "RELATED": arc.related, "OUTPUT": arc.output, "CORNER": conventions.corner,
        "FANOUTS": " ".join(dict.fromkeys(str(chain.fanout) for chain in chains)), "STAGES": chains[0].stages,
        "HEADER": header, "SOURCES": "\n".join(sources),
        "COPIES": "\n".join(f'.include "{file}"' for file in sorted(copies or {})) or "* none",
        "CHAINS": "\n".join(bodies[chain.prefix].rstrip("\n") for chain in chains),
        "SAVES": benches.save_line("\n".join(blocks)), "POINTS": "\n".join(blocks)})
    return Deck(name=name, text=text, measures=measures, folder=folder, files=dict(copies or {}))


def unsettled(got: dict[str, float], point: Point, chains: list[ChainSpec], vout: float) -> str | None:
    for chain in chains:
        for order, first in (("1", "rise"), ("2", "fall")):
            for stage, (_, edge_out) in enumerate(chain.measured_edges(first)):
                level = got[f"v{chain.prefix}_{stage}_{order}"]
                rail = vout if edge_out == "rise" else 0.0
                if abs(level - rail) > benches.SETTLE_TOLERANCE * vout:
                    return (f"point {point.id} chain {chain.prefix} stage {stage} output sits at {level:.3f} V "
                            f"at the end of its window")
    return None


def level_names(chains: list[ChainSpec]) -> list[str]:
    return [f"v{chain.prefix}_{stage}_{order}" for chain in chains for order in "12"
            for stage in range(len(chain.measured_edges("rise")))]


@dataclass
class ChainJob:
    name: str
    folder: Path
    conventions: Conventions
    view: CellView
    chains: list[ChainSpec]
    bodies: dict[str, str]
    points: list[Point]
    header: str
    window: float               # estimated settling window of one edge (s)
    copies: dict[str, str] = field(default_factory=dict)    # scaled copies the bodies use, by file name

    def deck(self, points: list[Point], attempt: int, part: int = 0) -> Deck:
        folder = benches.retry_folder(self.folder, attempt, part)
        deck = chain_deck(benches.run_name(self.name, attempt, part), folder, self.conventions, self.view,
                          self.chains, self.bodies, points, self.header, self.wait, self.copies)
        deck.may_fail = True
        return deck

    def levels(self, point: Point) -> list[str]:
        return level_names(self.chains)

    def unsettled(self, got: dict[str, float], point: Point) -> str | None:
        vout = benches.swing(self.view, self.conventions, self.chains[0].arc.output)
        return unsettled(got, point, self.chains, vout)

    def wait(self, point: Point) -> float:
        # from the end of the input edge; each edge starts from its own operating point
        return point.window * max(benches.SETTLE_FLOOR, self.window)

    def step(self, point: Point) -> float:
        if point.step is None:
            raise ChainError(f"{self.name}: point {point.id} has no step limit")
        return point.step


def stage_values(values: dict[str, dict[str, float]], point: Point, chain: ChainSpec,
                 conventions: Conventions) -> list[dict]:
    """Delay and slews of every stage for both input edges of one point."""
    rows = []
    got = values[point.id]
    for order, first in (("1", "rise"), ("2", "fall")):
        for stage, (edge_in, edge_out) in enumerate(chain.measured_edges(first)):
            ident = f"{chain.prefix}_{stage}_{order}"
            rows.append({
                "chain": chain.prefix, "fanout": chain.fanout, "stage": stage, "source": first,
                "edge_in": edge_in, "edge": edge_out, "delay": got[f"d{ident}"],
                "t_in": got[f"i{ident}"] / conventions.slew_derate,
                "slew": got[f"o{ident}"] / conventions.slew_derate})
    return rows


def model_line(corner_section: str, model_lib: Path) -> str:
    return f'.lib "{model_lib}" {corner_section}'


# ----------------------------------------------------------------------
# One arc's chains, from Verilog to the ngspice job
# ----------------------------------------------------------------------
IMPOSED_SHARE = 0.01    # the first stage's measured input slew against the ramp

# Chain decks run at a step limit of 2 ps or more, because the later stages'
# edges are slow. Measured on lpflow_clkinvkapwr_2 at tt with 5 and 10 ps
# inputs, every stage delay and slew moved by 0.08 ps at most from a 0.25 ps
# limit while the deck ran 3.2 times faster. A deck whose stages are slower
# still gets a twentieth of the ramp of its fastest expected stage edge, up to
# 5 ps. At 10 ps the first stage slew of lpflow_isobufsrc_4 SLEEP to X at
# fanout 8 moved 0.48 ps at a quarter step on the kit's plain netlist, past a
# tenth of the bound. The quarter-step points of the first and last fanout
# check both ends. A limit taken per point from the slower of the imposed
# edge and the stage edges, up to 20 ps, made the chain decks of the CI sample
# at tt slower, not faster (981 s of runs against 775 s on this machine), so
# the limit stays one per fanout.
CHAIN_STEP = 2e-12
CHAIN_STEP_CEILING = 5e-12
FASTEST_SHARE = 0.3     # fastest stage edge at a fanout, against steady slew x fanout / 8
STEP_CHECK = "step_quarter"


def chain_step(steady: float, fanout: int, conventions: Conventions) -> float:
    fastest = FASTEST_SHARE * steady * fanout / 8
    ramp = fastest * min(benches.ramp_scale(conventions, "rise"), benches.ramp_scale(conventions, "fall"))
    return min(CHAIN_STEP_CEILING, max(CHAIN_STEP, ramp / 20))


def window_share(fanout: int) -> float:
    """Settling window of a fanout against that of fanout 8."""
    # A buffer's stage delay falls far less than its load below fanout 8,
    # so the window keeps half of its fanout-8 length at fanout 0.
    return (fanout + 8) / 16


@dataclass
class ArcChains:
    jobs: list[ChainJob]        # one deck per fanout, every side state in it
    sta: StaRun

    @property
    def specs(self) -> list[ChainSpec]:
        return [spec for job in self.jobs for spec in job.chains]

    @property
    def step_check(self) -> bool:
        return any(point.id == STEP_CHECK for job in self.jobs for point in job.points)


# The chains of every fanout once shared one deck, so that the models were
# loaded once. Measured on lpflow_clkinvkapwr_8 at tt with one 40 ps point,
# that deck took 192 s (30 s of subcircuit expansion alone) against 5.1 s
# for the fanout-1 chain and 15.6 s for the fanout-8 chain on their own, so
# every fanout has a deck of its own.
def prepare(name: str, folder: Path, liberty: Path, conventions: Conventions, view: CellView,
            subckt: kit.Subckt, arc: ArcSpec, fanouts: list[int], stages: int | dict[int, int],
            slews: list[float] | dict[int, list[float]], header: str, window: float | dict[int, float],
            model: str, step_check: bool = False, steady: float = 0.0,
            measured: int | dict[int, int] | None = None) -> ArcChains:
    """Chains of one arc; stages is one length for every fanout or one per fanout, and so is
    slews a list. window is the settling window of a fanout-8 chain, one for every fanout or one
    per fanout, and steady the cell's steady fanout-8 slew. With measured (one count, or one per
    fanout), only the first stages are measured and their window suffices: the later stages still
    load them."""
    per_fanout = per_fanout_values(name, "slews", slews, fanouts)
    if not all(per_fanout.values()):
        raise ChainError(f"{name}: a fanout has no slew")
    every = sorted({slew for values in per_fanout.values() for slew in values})
    ident = {slew: f"t{index}" for index, slew in enumerate(every)}
    windows = per_fanout_values(name, "windows", window, fanouts)

    specs = chain_specs(arc, fanouts, stages)
    if measured is not None:
        counts = per_fanout_values(name, "measured stages", measured, fanouts)
        for spec in specs:
            if not 1 <= counts[spec.fanout] <= spec.stages:
                raise ChainError(f"{name}: {counts[spec.fanout]} measured stages of a {spec.stages}-stage chain "
                                 f"at fanout {spec.fanout}")
            spec.measured = counts[spec.fanout]
    own = view.latch is not None
    sta = run_sta(folder / "sta", liberty, view, subckt, specs, every, conventions, model, paths=not own)
    if own:
        bodies = {spec.prefix: own_body(spec, view, subckt, conventions) for spec in specs}
    else:
        bodies = {spec.prefix: finish(sta.decks[spec.prefix], spec, view, conventions,
                                      str(folder / "sta" / f"path_{spec.prefix}_1.sp")) for spec in specs}
    counts = {}
    for spec in specs:
        bodies[spec.prefix], counts[spec.prefix] = merge_loads(bodies[spec.prefix], spec, subckt,
                                                               f"{name} chain {spec.prefix}")
    jobs = []
    for fanout in fanouts:
        mine = [spec for spec in specs if spec.fanout == fanout]
        step = chain_step(steady, fanout, conventions)
        points = [Point(ident[slew], slew, 0.0, step) for slew in sorted(per_fanout[fanout])]
        if step_check and fanout in (fanouts[0], fanouts[-1]):
            points.append(Point(STEP_CHECK, points[0].slew, 0.0, step / 4))
        used = {count for spec in mine for count in counts[spec.prefix]}
        copies = {loads.copy_file(view.name, count): loads.scaled_copy(subckt, count) for count in sorted(used)}
        jobs.append(ChainJob(f"{name}/f{fanout}", folder / f"run_f{fanout}", conventions, view, mine,
                             {spec.prefix: bodies[spec.prefix] for spec in mine}, points, header,
                             windows[fanout] * window_share(fanout), copies))
    return ArcChains(jobs, sta)


def per_fanout_values(name: str, what: str, given, fanouts: list[int]) -> dict:
    """One value for every fanout, or a dict that must name exactly the fanouts."""
    if not isinstance(given, dict):
        return {fanout: given for fanout in fanouts}
    if sorted(given) != sorted(fanouts):
        raise ChainError(f"{name}: {what} are given for fanouts {sorted(given)}, not {sorted(fanouts)}")
    return dict(given)


def measured_stages(chains: ArcChains, runs: list, check: bool = False) -> list[dict]:
    """Stage rows of every point, the slowest side state kept where an arc has several.
    runs holds the settled run of every job. With check, the rows of the first
    point and of its quarter-step rerun."""
    if len(runs) != len(chains.jobs):
        raise ChainError(f"{len(runs)} runs for {len(chains.jobs)} chain decks")
    best: dict[tuple, dict] = {}
    for job, run in zip(chains.jobs, runs):
        if check:
            points = [job.points[0]] + [point for point in job.points if point.id == STEP_CHECK]
            if len(points) == 1:
                continue
        else:
            points = [point for point in job.points if point.id != STEP_CHECK]
        for point in points:
            for spec in job.chains:
                for row in stage_values(run.values, point, spec, job.conventions):
                    if row["stage"] == 0:
                        measured = row["t_in"]
                        if abs(measured - point.slew) > IMPOSED_SHARE * point.slew:
                            raise ChainError(f"{run.decks[point.id]}: chain {spec.prefix} takes "
                                             f"{measured * 1e12:.2f} ps at its first input, not the imposed "
                                             f"{point.slew * 1e12:.2f} ps")
                        row["t_in"] = point.slew
                    row.update(point=point.id, imposed=point.slew, state=spec.state,
                               deck=run.keys[point.id], where=str(run.decks[point.id]))
                    key = (point.id, spec.fanout, row["stage"], row["source"])
                    if key not in best or row["delay"] > best[key]["delay"]:
                        best[key] = row
    return list(best.values())


def dcalc_rows(chains: ArcChains) -> list[dict]:
    stages = {spec.stage(k): (spec, k) for spec in chains.specs for k in range(spec.stages)}
    rows = []
    for row in chains.sta.dcalc:
        if row["instance"] not in stages:
            raise ChainError(f"report_dcalc names {row['instance']}, which is no stage of the chains")
        spec, stage = stages[row["instance"]]
        rows.append({**row, "state": spec.state, "fanout": spec.fanout, "stage": stage})
    return rows
