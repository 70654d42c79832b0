# ----------------------------------------------------------------------
# benches.py  Lumped-load and probe decks from the templates
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from importlib import resources
from pathlib import Path
from typing import Callable

from . import loads, spice
from .kit import CellView, Conventions, Subckt
from .spice import Deck

START = 50e-12          # first ramp starts after the operating point
SETTLE_FLOOR = 0.1e-9    # least window after an input edge (s)
STEP_FLOOR = 0.25e-12
STEP_CEILING = 2e-12     # input-edge rule of the probe and cause decks
SETTLE_TOLERANCE = 0.02  # share of the rail an output must reach before the next edge

# Window and step of a lumped point, from its expected output delay and slew.
# An output edge reaches SETTLE_TOLERANCE of its rail about two slews after
# its threshold crossing: in the first full fit of the eight cells at tt and
# ss (4208 points) the measured time was at most the delay plus 2.0 slews
# (worst 1.04 times that sum). The margin covers the estimate.
SETTLE_MARGIN = 1.25
SETTLE_TAIL = 2.0        # output slews after the delay
STEPS_PER_EDGE = 60      # step limit is the expected output slew over this

_TOKEN = re.compile(r"@([A-Z0-9_]+)@")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------

def template(name: str) -> dict[str, str]:
    text = resources.files("iffy_effort").joinpath("templates", name).read_text()
    title, _, rest = text.partition("\n")
    sections: dict[str, str] = {}
    for chunk in rest.split("*@section ")[1:]:
        label, _, body = chunk.partition("\n")
        sections[label.strip()] = body
    sections["deck"] = title + "\n" + sections["deck"]
    return sections


def render(text: str, values: dict[str, object]) -> str:
    def substitute(match: re.Match) -> str:
        key = match.group(1)
        if key not in values:
            raise BenchError(f"template token @{key}@ has no value")
        return spice_number(values[key]) if isinstance(values[key], float) else str(values[key])
    return _TOKEN.sub(substitute, text)


def spice_number(value: float) -> str:
    return f"{value:.6g}"


_MEASURED = re.compile(r"\bv\(([^)\s]+)\)")


def save_line(measures: str) -> str:
    """A save line of the nodes that the measures read, so ngspice keeps no other vector."""
    # Keeping every node of an extracted chain took 754 MB and 10 % more
    # time on the fanout-8 chain deck of lpflow_isobufsrc_4 at ss.
    nodes = list(dict.fromkeys(_MEASURED.findall(measures)))
    if not nodes:
        raise BenchError("the measures read no node voltage")
    return "save " + " ".join(f"v({node})" for node in nodes)


# ----------------------------------------------------------------------
# Conventions in SPICE terms
# ----------------------------------------------------------------------

def ramp_scale(conventions: Conventions, edge: str) -> float:
    lower = getattr(conventions, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(conventions, f"slew_upper_threshold_pct_{edge}")
    return conventions.slew_derate / ((upper - lower) / 100.0)


# ----------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------
# Every imposed input edge has the shape of an inv_1 output in a fanout-4
# chain, scaled so that its time between the slew thresholds is the Liberty
# slew, because near that condition a straight ramp of the same slew drives
# a gate faster than the gate before it does. The shape is the same for
# both edges, as signoff takes it.
WAVEFORM = "driver_waveform.txt"


def driver_waveform(text: str | None = None) -> list[tuple[float, float]]:
    """(time, share of the transition) pairs of the committed shape."""
    if text is None:
        return list(_committed_waveform())
    return _read_waveform(text)


@lru_cache(maxsize=None)
def _committed_waveform() -> tuple[tuple[float, float], ...]:
    return tuple(_read_waveform(resources.files("iffy_effort").joinpath("templates", WAVEFORM).read_text()))


def _read_waveform(text: str) -> list[tuple[float, float]]:
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("*")[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            time, share = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{WAVEFORM}:{number}: cannot read {line!r} as time and share")
        points.append((time, share))
    if len(points) < 2 or points[0][1] != 0.0 or points[-1][1] != 1.0:
        raise BenchError(f"{WAVEFORM} must run from share 0 to share 1")
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if not (t1 > t0 and s1 > s0):
            raise BenchError(f"{WAVEFORM}: time and share must both rise, not ({t0}, {s0}) then ({t1}, {s1})")
    return points


def _time_at(points: list[tuple[float, float]], share: float) -> float:
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 <= share <= s1:
            return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    raise BenchError(f"share {share} lies outside the driver waveform")


def edge_offsets(conventions: Conventions, edge: str,
                 points: list[tuple[float, float]] | None = None) -> list[tuple[float, float]]:
    """Offsets from the start of an edge in slews, with the share of the transition."""
    points = points or driver_waveform()
    lower = getattr(conventions, f"slew_lower_threshold_pct_{edge}") / 100
    upper = getattr(conventions, f"slew_upper_threshold_pct_{edge}") / 100
    first, last = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)
    scale = conventions.slew_derate / (_time_at(points, last) - _time_at(points, first))
    return [((time - points[0][0]) * scale, share) for time, share in points]


def edge_length(conventions: Conventions, edge: str) -> float:
    """Time from the start to the end of an edge, in slews."""
    return edge_offsets(conventions, edge)[-1][0]


def edge_values(conventions: Conventions, vin: float, start: float, slew: float, edge: str) -> str:
    """Time and value pairs of one input edge from its resting level, for a pwl source or its alter."""
    if edge not in ("rise", "fall"):
        raise BenchError(f"an input edge is rise or fall, not {edge!r}")
    offsets = edge_offsets(conventions, edge)
    level = (lambda share: share * vin) if edge == "rise" else (lambda share: (1 - share) * vin)
    pairs = [(0.0, level(0.0))]
    pairs += [(start + slew * offset, level(share)) for offset, share in offsets]
    for (t0, _), (t1, _) in zip(pairs, pairs[1:]):
        if not t1 > t0:
            raise BenchError(f"driver edge of slew {slew:g} s does not rise in time ({t0:g} then {t1:g} s)")
    return " ".join(f"{time:.9g} {spice_number(value)}" for time, value in pairs)


def pin_voltage(view: CellView, conventions: Conventions, pg_name: str) -> float:
    for pg in view.pg_pins:
        if pg.name == pg_name:
            if pg.voltage_name not in conventions.voltage_map:
                raise BenchError(f"{view.name}: voltage_map has no {pg.voltage_name} for pg_pin {pg.name}")
            return conventions.voltage_map[pg.voltage_name]
    raise BenchError(f"{view.name} has no pg_pin {pg_name}")


def swing(view: CellView, conventions: Conventions, pin: str) -> float:
    power = view.pin(pin).related_power_pin
    if power is None:
        raise BenchError(f"{view.name} pin {pin} has no related_power_pin")
    return pin_voltage(view, conventions, power)


def side_rail(view: CellView, pin_name: str, level: int) -> str:
    """The pg pin that ties a constant side pin to its level."""
    pin = view.pin(pin_name)
    rail = pin.related_power_pin if level else pin.related_ground_pin
    if rail is None:
        raise BenchError(f"{view.name} pin {pin_name} has no related rail for level {level}")
    return rail


def rails(view: CellView, conventions: Conventions) -> str:
    lines = []
    for pg in view.pg_pins:
        lines.append(f"v{pg.name} {pg.name} 0 {spice_number(pin_voltage(view, conventions, pg.name))}")
    return "\n".join(lines)


def connections(subckt: Subckt, view: CellView, nets: dict[str, str], side: dict[str, int],
                dangling: str) -> str:
    # Constant side pins are tied to the rail of their own related power or ground pin.
    pg_names = {pg.name for pg in view.pg_pins}
    out = []
    for port in subckt.ports:
        if port in nets:
            out.append(nets[port])
        elif port in pg_names:
            out.append(port)
        elif port in side:
            out.append(side_rail(view, port, side[port]))
        elif view.pin(port).direction == "output":
            out.append(f"{dangling}_{port}")
        else:
            raise BenchError(f"{view.name} port {port} is neither driven, tied nor an output")
    return " ".join(out)


def header_own(corner_section: str, model_lib: Path, temperature: float) -> str:
    return (model_section(model_lib, corner_section) + "\n"
            f".temp {spice_number(temperature)}\n"
            ".option seed=1")


# ngspice reads every file that any section of a .lib file includes before it
# picks the section: `.lib sky130.lib.spice tt` took 5.4 s of the 5.5 s that a
# one-resistor deck ran, against 0.14 s for the tt section's own lines. So
# decks hold the section's lines, with its includes made absolute, as
# signoff's header does.
_SECTION_LINE = re.compile(r"^\.(lib|endl|include|param)\b[ \t]*(.*)$", re.IGNORECASE)


def model_section(model_lib: Path, section: str) -> str:
    """The lines of one section of a .lib file, includes made absolute."""
    if not model_lib.is_file():
        raise BenchError(f"device model library {model_lib} is missing")
    lines = [f"* section {section} of {model_lib}"]
    inside = found = False
    for number, line in enumerate(model_lib.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        match = _SECTION_LINE.match(stripped)
        keyword = match.group(1).lower() if match else None
        argument = match.group(2).strip() if match else ""
        if not inside:
            if keyword == "lib" and argument.lower() == section.lower():
                inside = found = True
            continue
        if keyword == "endl":
            inside = False
            break
        if not stripped or stripped.startswith("*"):
            continue
        if keyword == "param":
            lines.append(stripped)
        elif keyword == "include":
            name = argument.strip("\"'")
            path = Path(name) if Path(name).is_absolute() else model_lib.parent / name
            if not path.is_file():
                raise BenchError(f"{model_lib} line {number}: included file {path} is missing")
            lines.append(f'.include "{path.resolve()}"')
        else:
            raise BenchError(f"{model_lib} line {number}: section {section} holds {stripped!r}, "
                             "which is neither .param nor .include")
    if not found:
        raise BenchError(f"{model_lib} has no section {section}")
    if inside:
        raise BenchError(f"{model_lib}: section {section} has no .endl")
    return "\n".join(lines)


def header_signoff(header: Path, netlist: Path) -> str:
    return f'.include "{header}"\n.include "{netlist}"'


def include(path: Path, folder: Path) -> str:
    return f'.include "{os.path.relpath(path, folder)}"'


def step_for(slew: float, conventions: Conventions) -> float:
    """Step limit set by the input edge alone (probe and cause decks)."""
    ramp = slew * min(ramp_scale(conventions, "rise"), ramp_scale(conventions, "fall"))
    return min(STEP_CEILING, max(STEP_FLOOR, ramp / 40.0))


def output_step(slew: float) -> float:
    """Step limit of a lumped transient from its expected output slew."""
    # The corners of the driver waveform are breakpoints, which ngspice
    # steps on whatever the limit, so the limit only has to resolve the
    # output edge that the measures interpolate.
    if not (math.isfinite(slew) and slew > 0):
        raise BenchError(f"expected output slew {slew!r} is not positive")
    return max(STEP_FLOOR, slew / STEPS_PER_EDGE)


def input_tail(conventions: Conventions) -> float:
    """Time from an input edge's threshold crossing to its end, in slews (the shorter edge)."""
    tails = []
    for edge in ("rise", "fall"):
        offsets = edge_offsets(conventions, edge)
        share = getattr(conventions, f"input_threshold_pct_{edge}") / 100
        share = share if edge == "rise" else 1 - share
        tails.append(offsets[-1][0] - _time_at(offsets, share))
    return min(tails)


# ----------------------------------------------------------------------
# Lumped-load bench
# ----------------------------------------------------------------------

@dataclass
class Point:
    id: str
    slew: float         # input slew between the slew thresholds (s)
    load: float         # output capacitance (F)
    step: float | None = None
    window: float = 1.0  # multiple of the estimated settling window
    halvings: int = 0    # times the step was halved after ngspice gave up the transient


@dataclass
class ArcSpec:
    cell: str
    related: str
    output: str
    sense: str
    side_states: list[dict[str, int]]

    @property
    def name(self) -> str:
        return f"{self.related}-{self.output}"


def output_edges(sense: str) -> tuple[str, str]:
    # first edge follows the rising input, second the falling one
    if sense == "negative_unate":
        return "fall", "rise"
    if sense == "positive_unate":
        return "rise", "fall"
    raise BenchError(f"the lumped bench has no input edge for a {sense} arc")


# expected output delay and slew of a point, from its input slew and load
Expect = Callable[[float, float], tuple[float, float]]


def lumped_deck(name: str, folder: Path, corner: str, conventions: Conventions, view: CellView,
                subckt: Subckt, arc: ArcSpec, points: list[Point], header: str, expect: Expect) -> Deck:
    parts = template("lumped.sp")
    vin = swing(view, conventions, arc.related)
    vout = swing(view, conventions, arc.output)
    edges = output_edges(arc.sense)
    states = arc.side_states or [{}]

    if not points:
        raise BenchError(f"{name}: a lumped deck needs at least one point")

    # cells
    duts = []
    for index, side in enumerate(states):
        nets = {arc.related: "rel", arc.output: f"out{index}"}
        duts.append(render(parts["dut"], {
            "STATE": index, "CELL": view.name, "LOAD": points[0].load,
            "CONNECTIONS": connections(subckt, view, nets, side, f"open{index}")}))

    # points: one transient per input edge, each from the operating point
    # before that edge
    blocks = []
    measures: dict[str, list[str]] = {}
    for point in points:
        wait = settle_wait(point, conventions, expect)
        step = point_step(point, expect)
        names = []
        loads = [render(parts["load"], {"STATE": index, "LOAD": point.load}).rstrip("\n")
                 for index in range(len(states))]
        blocks.append("\n".join(loads))
        for order, (edge_in, edge_out) in enumerate(zip(("rise", "fall"), edges), start=1):
            settle = START + point.slew * edge_length(conventions, edge_in) + wait
            lines = []
            for index in range(len(states)):
                lines.append(render(parts["measure"], {
                    "STATE": index, "POINT": point.id, "ORDER": order, "EDGE_IN": edge_in, "EDGE_OUT": edge_out,
                    "VIN": vin * getattr(conventions, f"input_threshold_pct_{edge_in}") / 100,
                    "VOUT": vout * getattr(conventions, f"output_threshold_pct_{edge_out}") / 100,
                    "SLEW_FROM": slew_from(conventions, edge_out, vout),
                    "SLEW_TO": slew_to(conventions, edge_out, vout),
                    "SETTLE": settle}).rstrip("\n"))
                names += [f"d{index}_{edge_out}", f"s{index}_{edge_out}", f"v{index}_{order}"]
            blocks.append(render(parts["edge"], {
                "SOURCE": edge_values(conventions, vin, START, point.slew, edge_in), "STEP": step,
                "STOP": settle + 5e-12, "MEASURES": "\n".join(lines)}).rstrip("\n"))
        measures[point.id] = names

    text = render(parts["deck"], {
        "CELL": view.name, "RELATED": arc.related, "OUTPUT": arc.output, "CORNER": corner,
        "HEADER": header, "SOURCE": edge_values(conventions, vin, START, points[0].slew, "rise"),
        "RAILS": rails(view, conventions),
        "DUTS": "\n".join(d.rstrip("\n") for d in duts), "SAVES": save_line("\n".join(blocks)),
        "POINTS": "\n".join(blocks)})
    return Deck(name=name, text=text, measures=measures, folder=folder)


def settle_wait(point: Point, conventions: Conventions, expect: Expect) -> float:
    """Time from the end of an input edge to the end of its transient."""
    # Each edge starts from its own operating point, so the window only has
    # to hold the output edge; run_settled doubles it where it does not. The
    # output's delay counts from the input threshold, which the input edge
    # passes input_tail slews before its end.
    delay, slew = expect(point.slew, point.load)
    if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
        raise BenchError(f"point {point.id}: expected delay {delay!r} and slew {slew!r} give no window")
    need = SETTLE_MARGIN * (delay + SETTLE_TAIL * slew) - point.slew * input_tail(conventions)
    return point.window * max(SETTLE_FLOOR, need)


def point_step(point: Point, expect: Expect) -> float:
    return point.step or output_step(expect(point.slew, point.load)[1])


def slew_from(conventions: Conventions, edge: str, vout: float) -> float:
    if edge == "rise":
        return vout * conventions.slew_lower_threshold_pct_rise / 100
    return vout * conventions.slew_upper_threshold_pct_fall / 100


def slew_to(conventions: Conventions, edge: str, vout: float) -> float:
    if edge == "rise":
        return vout * conventions.slew_upper_threshold_pct_rise / 100
    return vout * conventions.slew_lower_threshold_pct_fall / 100


def lumped_values(values: dict[str, dict[str, float]], point: Point, sense: str, states: int,
                  vout: float, conventions: Conventions, where: str) -> dict[str, tuple[float, float, int]]:
    """Delay and slew per output edge, from the slowest side state."""
    edge1, edge2 = output_edges(sense)
    got = values[point.id]
    problem = unsettled(got, point, sense, states, vout)
    if problem:
        raise BenchError(f"{where}: {problem}, so the window is too short")
    out: dict[str, tuple[float, float, int]] = {}
    for edge in (edge1, edge2):
        best = None
        for index in range(max(states, 1)):
            delay = got[f"d{index}_{edge}"]
            slew = got[f"s{index}_{edge}"] / conventions.slew_derate
            if best is None or delay > best[0]:
                best = (delay, slew, index)
        out[edge] = best
    return out


def level_names(states: int) -> list[str]:
    return [f"v{index}_{settle}" for settle in ("1", "2") for index in range(max(states, 1))]


def unsettled(got: dict[str, float], point: Point, sense: str, states: int, vout: float) -> str | None:
    """Why a point's output has not reached its rail before the next edge, or None."""
    edge1, edge2 = output_edges(sense)
    for edge, settle in ((edge1, "1"), (edge2, "2")):
        rail = 0.0 if edge == "fall" else vout
        for index in range(max(states, 1)):
            level = got[f"v{index}_{settle}"]
            if abs(level - rail) > SETTLE_TOLERANCE * vout:
                return f"point {point.id} state {index} output sits at {level:.3f} V at the end of its window"
    return None


# ----------------------------------------------------------------------
# Runs with settling retries
# ----------------------------------------------------------------------
# A point whose output has not settled runs again in a retry deck with its
# window doubled, because the window is only an estimate from the expected
# output slew. A job gives its points, decks, level measures and windows.
SETTLE_RETRIES = 3
STEP_RETRIES = 2


def retry_folder(folder: Path, attempt: int, part: int = 0) -> Path:
    # Retry and part folders sit beside the first one, so relative includes still hold.
    name = folder.name if attempt == 0 else f"{folder.name}.retry{attempt}"
    return folder.with_name(name if part == 0 else f"{name}.part{part}")


def run_name(name: str, attempt: int, part: int = 0) -> str:
    name = name if attempt == 0 else f"{name}.retry{attempt}"
    return name if part == 0 else f"{name}.part{part}"


# A deck that costs more than its share of the pool (the pool's cost over
# its workers) leaves the other workers idle while it runs, as the one
# chain deck of a whole-chain row did on two cores. It runs as parts, each
# with some of its points, every transient as it would be in the whole deck.
def split_counts(costs: list[float], points: list[int], workers: int) -> list[int]:
    """Parts of each deck: enough that none is dearer than the pool's share of a worker."""
    if len(costs) != len(points):
        raise BenchError(f"{len(costs)} deck costs for {len(points)} decks")
    if any(not math.isfinite(cost) or cost <= 0 for cost in costs):
        raise BenchError(f"a deck cost is not a positive number: {costs}")
    if workers <= 1:
        return [1] * len(costs)
    share = sum(costs) / workers
    return [max(1, min(count, workers, math.ceil(cost / share - 1e-9))) for cost, count in zip(costs, points)]


def split_points(points: list, parts: int) -> list[list]:
    """Points dealt in turn, so that each part holds slow and fast points alike."""
    if parts < 1 or parts > len(points):
        raise BenchError(f"{len(points)} points cannot make {parts} parts")
    return [points[part::parts] for part in range(parts)]


@dataclass
class LumpedJob:
    name: str
    folder: Path
    corner: str
    conventions: Conventions
    view: CellView
    subckt: Subckt
    arc: ArcSpec
    points: list[Point]
    header: str
    expect: Expect

    def deck(self, points: list[Point], attempt: int, part: int = 0) -> Deck:
        folder = retry_folder(self.folder, attempt, part)
        deck = self.build(run_name(self.name, attempt, part), folder, points)
        deck.may_fail = True
        return deck

    def build(self, name: str, folder: Path, points: list[Point]) -> Deck:
        return lumped_deck(name, folder, self.corner, self.conventions, self.view, self.subckt, self.arc,
                           points, self.header, self.expect)

    def levels(self, point: Point) -> list[str]:
        return level_names(len(self.arc.side_states))

    def unsettled(self, got: dict[str, float], point: Point) -> str | None:
        vout = swing(self.view, self.conventions, self.arc.output)
        return unsettled(got, point, self.arc.sense, len(self.arc.side_states), vout)

    def wait(self, point: Point) -> float:
        return settle_wait(point, self.conventions, self.expect)

    def step(self, point: Point) -> float:
        return point_step(point, self.expect)


# ----------------------------------------------------------------------
# Enable bench of a latch
# ----------------------------------------------------------------------
# Each transient starts with the enable open and the data at the old level,
# closes the enable, moves the data to the new level and then opens the
# enable with the point's edge, so the output moves from the old level to
# the new one. At ss the opening delay of lpflow_inputisolatch_1 still moved
# by 1.4 ps between 200 and 400 ps of wait after the data edge, and by 0.4 ps
# between 800 ps and 3.2 ns, so the data settles for 800 ps.
ENABLE_CLOSE_SLEW = 20e-12   # closing edge and data edge
ENABLE_HOLD = 400e-12        # closed enable before the data edge
ENABLE_SETTLE = 800e-12      # data edge before the opening edge
OPPOSITE = {"rise": "fall", "fall": "rise"}


@dataclass
class EnableTimes:
    opening: str        # edge of the enable that opens the latch
    data: float         # start of the data edge (s)
    open: float         # start of the opening edge (s)


def enable_times(conventions: Conventions, opening: str) -> EnableTimes:
    if opening not in OPPOSITE:
        raise BenchError(f"an enable opens on rise or fall, not {opening!r}")
    closed = START + ENABLE_CLOSE_SLEW * edge_length(conventions, OPPOSITE[opening])
    data = closed + ENABLE_HOLD
    data_end = data + ENABLE_CLOSE_SLEW * max(edge_length(conventions, "rise"), edge_length(conventions, "fall"))
    return EnableTimes(opening, data, data_end + ENABLE_SETTLE)


def enable_source(conventions: Conventions, vin: float, times: EnableTimes, slew: float) -> str:
    """Closing edge, then the opening edge of the point, as one pwl."""
    closing = edge_values(conventions, vin, START, ENABLE_CLOSE_SLEW, OPPOSITE[times.opening])
    opening = edge_values(conventions, vin, times.open, slew, times.opening).split()[2:]
    return closing + " " + " ".join(opening)


def enable_edges(arc: ArcSpec, data_pin: str) -> list[tuple[str, int]]:
    """Output edge and final data level of every side state."""
    if arc.sense != "non_unate" or len(arc.side_states) != 2:
        raise BenchError(f"{arc.cell} {arc.name}: an enable arc has two side states and no unate sense")
    levels = [state.get(data_pin) for state in arc.side_states]
    if sorted(levels, key=str) != [0, 1]:
        raise BenchError(f"{arc.cell} {arc.name}: side states {arc.side_states} do not set {data_pin} to 0 and 1")
    # the output follows the data through the open latch
    return [("rise" if level else "fall", level) for level in levels]


def enable_deck(name: str, folder: Path, corner: str, conventions: Conventions, view: CellView,
                subckt: Subckt, arc: ArcSpec, points: list[Point], header: str, expect: Expect,
                opening: str = "rise") -> Deck:
    if view.latch is None or arc.related != view.latch.enable:
        raise BenchError(f"{name}: {view.name} has no latch enabled by {arc.related}")
    if not points:
        raise BenchError(f"{name}: an enable deck needs at least one point")
    parts = template("enable.sp")
    data_pin = view.latch.data_in
    vin = swing(view, conventions, arc.related)
    vdata = swing(view, conventions, data_pin)
    vout = swing(view, conventions, arc.output)
    edges = enable_edges(arc, data_pin)
    times = enable_times(conventions, opening)

    duts = []
    for index, (_, level) in enumerate(edges):
        nets = {arc.related: "rel", data_pin: f"data{index}", arc.output: f"out{index}"}
        duts.append(render(parts["dut"], {
            "STATE": index, "CELL": view.name, "LOAD": points[0].load,
            "DATA": edge_values(conventions, vdata, times.data, ENABLE_CLOSE_SLEW, "rise" if level else "fall"),
            "CONNECTIONS": connections(subckt, view, nets, {}, f"open{index}")}))

    blocks = []
    measures: dict[str, list[str]] = {}
    for point in points:
        settle = times.open + point.slew * edge_length(conventions, times.opening) + settle_wait(point, conventions,
                                                                                                  expect)
        blocks.append("\n".join(render(parts["load"], {"STATE": index, "LOAD": point.load}).rstrip("\n")
                                 for index in range(len(edges))))
        lines = []
        names = []
        for index, (edge_out, _) in enumerate(edges):
            lines.append(render(parts["measure"], {
                "STATE": index, "POINT": point.id, "EDGE_IN": times.opening, "EDGE_OUT": edge_out,
                "OPEN": times.open, "SETTLE": settle,
                "VIN": vin * getattr(conventions, f"input_threshold_pct_{times.opening}") / 100,
                "VOUT": vout * getattr(conventions, f"output_threshold_pct_{edge_out}") / 100,
                "SLEW_FROM": slew_from(conventions, edge_out, vout),
                "SLEW_TO": slew_to(conventions, edge_out, vout)}).rstrip("\n"))
            names += [f"h{index}", f"d{index}_{edge_out}", f"s{index}_{edge_out}", f"v{index}_1"]
        blocks.append(render(parts["edge"], {
            "SOURCE": enable_source(conventions, vin, times, point.slew), "STEP": point_step(point, expect),
            "STOP": settle + 5e-12, "MEASURES": "\n".join(lines)}).rstrip("\n"))
        measures[point.id] = names

    text = render(parts["deck"], {
        "CELL": view.name, "RELATED": arc.related, "OUTPUT": arc.output, "CORNER": corner, "HEADER": header,
        "SOURCE": enable_source(conventions, vin, times, points[0].slew), "RAILS": rails(view, conventions),
        "DUTS": "\n".join(d.rstrip("\n") for d in duts), "SAVES": save_line("\n".join(blocks)),
        "POINTS": "\n".join(blocks)})
    return Deck(name=name, text=text, measures=measures, folder=folder)


def enable_held(got: dict[str, float], point: Point, edges: list[tuple[str, int]], vout: float) -> str | None:
    """Why an output was not at its old level when the enable began to open, or None."""
    for index, (edge_out, _) in enumerate(edges):
        old = vout if edge_out == "fall" else 0.0
        level = got[f"h{index}"]
        if abs(level - old) > SETTLE_TOLERANCE * vout:
            return (f"point {point.id} state {index} output sits at {level:.3f} V, not at its old level "
                    f"{old:.3f} V, when the enable begins to open")
    return None


def enable_unsettled(got: dict[str, float], point: Point, edges: list[tuple[str, int]], vout: float) -> str | None:
    for index, (edge_out, _) in enumerate(edges):
        rail = vout if edge_out == "rise" else 0.0
        level = got[f"v{index}_1"]
        if abs(level - rail) > SETTLE_TOLERANCE * vout:
            return f"point {point.id} state {index} output sits at {level:.3f} V at the end of its window"
    return None


def enable_values(values: dict[str, dict[str, float]], point: Point, edges: list[tuple[str, int]], vout: float,
                  conventions: Conventions, where: str) -> dict[str, tuple[float, float, int]]:
    """Delay and slew per output edge, each from the latch whose data makes it."""
    got = values[point.id]
    problem = enable_held(got, point, edges, vout) or enable_unsettled(got, point, edges, vout)
    if problem:
        raise BenchError(f"{where}: {problem}")
    return {edge_out: (got[f"d{index}_{edge_out}"], got[f"s{index}_{edge_out}"] / conventions.slew_derate, index)
            for index, (edge_out, _) in enumerate(edges)}


@dataclass
class EnableJob(LumpedJob):
    opening: str = "rise"       # edge of the enable that opens the latch

    @property
    def edges(self) -> list[tuple[str, int]]:
        return enable_edges(self.arc, self.view.latch.data_in)

    def build(self, name: str, folder: Path, points: list[Point]) -> Deck:
        return enable_deck(name, folder, self.corner, self.conventions, self.view, self.subckt, self.arc,
                           points, self.header, self.expect, self.opening)

    def levels(self, point: Point) -> list[str]:
        return [f"{kind}{index}{suffix}" for index in range(2) for kind, suffix in (("h", ""), ("v", "_1"))]

    def unsettled(self, got: dict[str, float], point: Point) -> str | None:
        vout = swing(self.view, self.conventions, self.arc.output)
        # a latch that did not hold its old level has a bench fault, not a short window
        held = enable_held(got, point, self.edges, vout)
        if held:
            raise BenchError(f"{self.name}: {held}")
        return enable_unsettled(got, point, self.edges, vout)


@dataclass
class SettledRun:
    values: dict[str, dict[str, float]]   # point id -> measures
    keys: dict[str, str]                  # point id -> cache key of the run that gave it
    decks: dict[str, Path]                # point id -> deck that gave it


def stopped(result: spice.Result, job, point: Point) -> bool:
    """Whether ngspice gave up this point's transient."""
    # An aborted transient ends before the level measures at the end of its
    # point. A point that merely has not settled still has its levels.
    failed = result.failed.get(point.id, {})
    return result.aborted is not None and any(name in failed for name in job.levels(point))


def run_settled(jobs: list, cache: Path | None, workers: int | None) -> list[SettledRun]:
    runs = [SettledRun({}, {}, {}) for _ in jobs]
    waiting = [list(job.points) for job in jobs]
    workers = workers or spice.cores()
    for attempt in range(SETTLE_RETRIES + STEP_RETRIES + 1):
        active = [index for index, points in enumerate(waiting) if points]
        if not active:
            break
        whole = [jobs[index].deck(waiting[index], attempt) for index in active]
        counts = split_counts([spice.deck_cost(deck) for deck in whole], [len(waiting[i]) for i in active], workers)
        units = []      # (job index, its points in this deck, deck)
        for index, deck, count in zip(active, whole, counts):
            if count == 1:
                units.append((index, waiting[index], deck))
                continue
            for part, points in enumerate(split_points(waiting[index], count), start=1):
                units.append((index, points, jobs[index].deck(points, attempt, part)))
        again: dict[int, list[Point]] = {index: [] for index in active}
        for (index, points, deck), result in zip(units, spice.run_all([u[2] for u in units], cache, workers)):
            job = jobs[index]
            where = deck.folder / "deck.sp"
            if result.aborted and not any(stopped(result, job, point) for point in points):
                raise BenchError(f"{where}: ngspice stopped a transient, and no point's level measures show which: "
                                 f"{result.aborted}")
            for point in points:
                got = result.values.get(point.id, {})
                failed = result.failed.get(point.id, {})

                # ngspice gives up a transient now and then (timestep too small).
                # The one case studied stopped at a breakpoint of the driver and
                # ran through at half the step limit, so the point runs again so.
                if stopped(result, job, point):
                    if point.halvings == STEP_RETRIES:
                        raise BenchError(f"{where}: ngspice stopped a transient: {result.aborted} "
                                         f"(point {point.id}, after {STEP_RETRIES} halvings of its step)")
                    step = job.step(point)
                    again[index].append(Point(point.id, point.slew, point.load, step / 2, point.window,
                                              point.halvings + 1))
                    continue
                for name in job.levels(point):
                    if name in failed:
                        raise BenchError(spice.measure_failure(str(where), point.id, name, failed[name]))

                # A window that is too short also leaves delay or slew measures
                # without a crossing, so the levels are judged first.
                problem = job.unsettled(got, point)
                if problem is None and failed:
                    name, text = next(iter(failed.items()))
                    raise BenchError(spice.measure_failure(str(where), point.id, name, text))
                if problem is None:
                    runs[index].values[point.id] = got
                    runs[index].keys[point.id] = result.key
                    runs[index].decks[point.id] = where
                elif point.window >= 2 ** SETTLE_RETRIES:
                    raise BenchError(f"{where}: {problem} after {SETTLE_RETRIES} doublings of its window "
                                     f"(last window {job.wait(point) * 1e9:.3f} ns)")
                else:
                    again[index].append(Point(point.id, point.slew, point.load, point.step, point.window * 2,
                                              point.halvings))
        for index in active:
            # in the job's own order, whichever part a point ran in
            order = {point.id: n for n, point in enumerate(waiting[index])}
            waiting[index] = sorted(again[index], key=lambda point: order[point.id])
    if any(waiting):
        raise BenchError("points still wait after every retry")
    return runs


# ----------------------------------------------------------------------
# Probe deck: input capacitance and steady-slew chains
# ----------------------------------------------------------------------

PROBE_SLEW = 40e-12
CHAIN_STAGES = 4


@dataclass
class ChainSpec:
    id: str
    arc: ArcSpec
    fanout: int
    side: dict[str, int]


def probe_deck(name: str, folder: Path, corner: str, conventions: Conventions, view: CellView,
               subckt: Subckt, cin_pins: dict[str, dict[str, int]], chains: list[ChainSpec],
               header: str, window: float) -> Deck:
    parts = template("probe.sp")
    scale_rise = ramp_scale(conventions, "rise")
    scale_fall = ramp_scale(conventions, "fall")
    rise_end = START + PROBE_SLEW * scale_rise
    fall_start = rise_end + window
    fall_end = fall_start + PROBE_SLEW * scale_fall
    settle = fall_end + window
    stop = settle + 5e-12
    blocks: list[str] = []
    lines: list[str] = []
    measures: dict[str, list[str]] = {}

    def source(node: str, vin: float) -> None:
        blocks.append(render(parts["source"], {
            "NODE": node, "START": START, "RISE_END": rise_end, "FALL_START": fall_start,
            "FALL_END": fall_end, "VIN": vin}).rstrip("\n"))

    def instance(label: str, nets: dict[str, str], side: dict[str, int], cell: str | None = None) -> None:
        blocks.append(render(parts["instance"], {
            "NAME": label, "CELL": cell or view.name,
            "CONNECTIONS": connections(subckt, view, nets, side, f"open_{label}")}).rstrip("\n"))

    copies: dict[str, str] = {}

    def load_group(label: str, net: str, arc: ArcSpec, side: dict[str, int], count: int) -> None:
        # identical loads on one net, written as one scaled copy of the cell
        if count == 1:
            instance(f"{label}_0", {arc.related: net}, side)
            return
        members = [load_member(subckt, view, f"{label}_{copy}", net, arc.related, side) for copy in range(count)]
        try:
            loads.check_group(f"{name} stage {label}", members)
        except loads.LoadError as error:
            raise BenchError(str(error)) from None
        copies[loads.copy_file(view.name, count)] = loads.scaled_copy(subckt, count)
        instance(f"{label}_0", {arc.related: net}, side, loads.copy_name(view.name, count))

    # input capacitance, one cell per input pin
    for pin, side in cin_pins.items():
        node = f"cin_{pin}"
        source(node, swing(view, conventions, pin))
        instance(f"cin_{pin}", {pin: node}, side)
        lines.append(render(parts["cin_measure"], {
            "ID": f"cin_{pin}", "NODE": node, "FROM1": START - 10e-12, "TO1": fall_start - 10e-12,
            "FROM2": fall_start - 10e-12, "TO2": stop - 10e-12}).rstrip("\n"))
        measures[f"cin_{pin}"] = ["q_rise", "q_fall"]

    def vin_of(arc: ArcSpec) -> float:
        # a stage's input is the output of the stage before it
        return swing(view, conventions, arc.output)

    # chains of like cells, every stage loaded by real inputs
    for chain in chains:
        arc = chain.arc
        node = lambda stage: f"{chain.id}_n{stage}"
        source(node(0), swing(view, conventions, arc.related))
        for stage in range(CHAIN_STAGES):
            instance(f"{chain.id}_s{stage}", {arc.related: node(stage), arc.output: node(stage + 1)}, chain.side)
            extra = chain.fanout if stage == CHAIN_STAGES - 1 else chain.fanout - 1
            if extra:
                load_group(f"{chain.id}_l{stage}", node(stage + 1), arc, chain.side, extra)
        vout = swing(view, conventions, arc.output)
        # delay of the last stage for both edges at its input, which sets the chain benches' windows
        into = {"rise": "fall", "fall": "rise"} if arc.sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise BenchError(f"{view.name} {arc.name}: a probe chain of {arc.sense} stages has no defined edge")
        ident = f"{chain.id}_delay"
        lines.append(render(parts["chain_delay"], {
            "ID": ident, "IN": node(CHAIN_STAGES - 1), "OUT": node(CHAIN_STAGES),
            "VIN_RISE": vin_of(arc) * conventions.input_threshold_pct_rise / 100,
            "VIN_FALL": vin_of(arc) * conventions.input_threshold_pct_fall / 100,
            "OUT_RISE": into["rise"], "OUT_FALL": into["fall"],
            "VOUT_RISE": vout * getattr(conventions, f"output_threshold_pct_{into['rise']}") / 100,
            "VOUT_FALL": vout * getattr(conventions, f"output_threshold_pct_{into['fall']}") / 100}).rstrip("\n"))
        measures[ident] = ["delay_rise", "delay_fall"]
        for stage in range(CHAIN_STAGES - 1, CHAIN_STAGES + 1):
            ident = f"{chain.id}_{stage}"
            lines.append(render(parts["chain_measure"], {
                "ID": ident, "NODE": node(stage),
                "LOW_RISE": slew_from(conventions, "rise", vout),
                "UP_RISE": slew_to(conventions, "rise", vout),
                "UP_FALL": slew_from(conventions, "fall", vout),
                "LOW_FALL": slew_to(conventions, "fall", vout),
                "SETTLE1": fall_start, "SETTLE2": settle}).rstrip("\n"))
            measures[ident] = ["slew_rise", "slew_fall", "v_1", "v_2"]

    text = render(parts["deck"], {
        "CELL": view.name, "CORNER": corner, "HEADER": header, "RAILS": rails(view, conventions),
        "COPIES": "\n".join(f'.include "{file}"' for file in sorted(copies)) or "* none",
        "BLOCKS": "\n".join(blocks), "STEP": step_for(PROBE_SLEW, conventions), "STOP": stop,
        "MEASURES": "\n".join(lines)})
    return Deck(name=name, text=text, measures=measures, folder=folder, files=copies)


def load_member(subckt: Subckt, view: CellView, label: str, net: str, related: str,
                side: dict[str, int]) -> loads.Member:
    """One load of a probe chain as its connections describe it."""
    nodes = connections(subckt, view, {related: net}, side, f"open_{label}").split()
    ties = {port: node for port, node in zip(subckt.ports, nodes) if port != related and not node.startswith("open_")}
    opened = [port for port, node in zip(subckt.ports, nodes) if node.startswith("open_")]
    return loads.Member(label, view.name, net, related, None, ties, opened)


def chain_settled(level: float, vout: float) -> bool:
    return min(abs(level), abs(level - vout)) <= SETTLE_TOLERANCE * vout
