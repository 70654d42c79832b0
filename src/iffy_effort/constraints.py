# ----------------------------------------------------------------------
# constraints.py  Setup, hold and pulse-width benches of the latch
# ----------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import benches, checkgrid, extract, fit, kit, spice
from .benches import render
from .spice import Deck

LATCH_CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
BENCHES = ("setup", "hold", "pulse")
EDGES = ("rise", "fall")

# Grid of the first version, the same at every corner
SLEWS = (5e-12, 40e-12, 320e-12)   # SLEEP_B and D slews (s)
LOAD = 2e-15                       # on Q (F)

HOLD_SHARE = 0.10       # share of the swing Q may stray from its old level
RESOLUTION_SHARE = 0.1  # final interval against fit.bound of the result
WINDOW_DELAYS = 2.0     # flat D to Q delays after the last input edge
STEP = 0.5e-12          # step limit; half of it moved no figure by 0.01 ps at tt
FLAT_GUESS = 1e-9       # D to Q delay assumed by the first flat transient
FLAT_RETRIES = 2
STEP_RETRIES = 2        # halvings of the step of a deck that ngspice gave up
STEP_CHECK_SHARE = 0.1  # of the bound, that a quarter of the step may move a figure
SWEEP_STEP = 20e-12

# Every round is cut into this many decks, dealt in turn, so that four
# cores run together. The count is fixed, not taken from the machine,
# because the decks and so the cache keys must not depend on it.
DECKS_PER_ROUND = 4

Runner = Callable[[list[Deck], Path | None, int | None], list[spice.Result]]


class ConstraintError(Exception):
    pass


class CheckMiss(ConstraintError):
    """A check that the benches ran but cannot tabulate: a bisection whose bracket ends do not fail and
    pass, or a grid that needs more points than it may hold. The fit leaves the cell's checks out with it."""


# ----------------------------------------------------------------------
# The latch and its bench
# ----------------------------------------------------------------------

@dataclass
class LatchPins:
    data: str
    enable: str
    output: str


def latch_pins(view: kit.CellView) -> LatchPins:
    latch = view.latch
    if latch is None:
        raise ConstraintError(f"{view.name} has no latch group in the kit Liberty")
    outputs = [pin.name for pin in view.outputs if pin.function == latch.state]
    if len(outputs) != 1:
        raise ConstraintError(f"{view.name}: {len(outputs)} outputs follow the latch state {latch.state}, not 1")
    for name in (latch.data_in, latch.enable):
        if view.pin(name).direction != "input":
            raise ConstraintError(f"{view.name}: latch pin {name} is not an input")
    return LatchPins(latch.data_in, latch.enable, outputs[0])


@dataclass
class Bench:
    corner: str
    conventions: kit.Conventions
    view: kit.CellView
    subckt: kit.Subckt
    netlist: Path
    header: str             # model lines, without the netlist
    folder: Path            # run folders of the corner go below it
    degrade: float          # share of the flat D to Q delay that setup may add
    cache: Path | None = None
    jobs: int | None = None
    run: Runner = spice.run_all
    load: float = LOAD
    step: float = STEP
    # expected Q slew (s) of the arc from a pin, for a Q edge and an input slew; without
    # it every transient takes the fixed step
    q_slew: Callable[[str, str, float], float] | None = None

    @property
    def pins(self) -> LatchPins:
        return latch_pins(self.view)

    def step_for(self, pin: str, edge: str, slew: float) -> float:
        """Step limit of a transient whose Q edge follows the arc from pin at that input slew."""
        if self.q_slew is None:
            return self.step
        expected = self.q_slew(pin, edge, slew)
        if not (math.isfinite(expected) and expected > 0):
            raise ConstraintError(f"expected Q slew of the arc from {pin} ({edge}, input slew {ps(slew)} ps) "
                                  f"is not positive: {expected!r}")
        # the rule of the lumped bench: the measures interpolate Q's edge
        return benches.output_step(expected)

    def swing(self, pin: str) -> float:
        return benches.swing(self.view, self.conventions, pin)


def prepare(corner: str, build: Path, kit_name: str | None = None, netlist: Path | None = None,
            cache: Path | None = None, jobs: int | None = None) -> Bench:
    """The latch on its C-only extraction, or on a given netlist."""
    conventions = kit.read_conventions(corner, kit_name)
    view = kit.read_cells(corner, [LATCH_CELL], kit_name)[LATCH_CELL]
    latch_pins(view)
    path = netlist if netlist is not None else extract.extract(LATCH_CELL, build, kit_name).path
    degrade = kit.read_degrade_pct(corner, LATCH_CELL, kit_name) / 100
    header = benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(kit_name), conventions.temperature)
    return Bench(corner, conventions, view, kit.subckt(LATCH_CELL, path=path), path, header,
                 Path(build) / "runs" / corner, degrade, cache, jobs)


# ----------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------

Pwl = list[tuple[float, float]]


def crossing(conventions: kit.Conventions, edge: str) -> float:
    """Time from the start of an input edge to its threshold crossing, in slews."""
    share = getattr(conventions, f"input_threshold_pct_{edge}") / 100
    share = share if edge == "rise" else 1 - share
    offsets = benches.edge_offsets(conventions, edge)
    for (t0, s0), (t1, s1) in zip(offsets, offsets[1:]):
        if s0 <= share <= s1:
            return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    raise ConstraintError(f"input threshold {share} lies outside the driver waveform")


def edge(conventions: kit.Conventions, vin: float, cross: float, slew: float, direction: str) -> Pwl:
    """One driver edge whose threshold crossing falls at time cross, from its resting level at 0."""
    start = cross - slew * crossing(conventions, direction)
    if start <= 0:
        raise ConstraintError(f"a {direction} edge of slew {slew:g} s crossing at {cross:g} s starts before 0")
    text = benches.edge_values(conventions, vin, start, slew, direction).split()
    return [(float(time), float(value)) for time, value in zip(text[::2], text[1::2])]


def edge_end(conventions: kit.Conventions, cross: float, slew: float, direction: str) -> float:
    return cross + slew * (benches.edge_length(conventions, direction) - crossing(conventions, direction))


def value_at(pwl: Pwl, time: float) -> float:
    if time <= pwl[0][0]:
        return pwl[0][1]
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    return pwl[-1][1]


def combine(first: Pwl, second: Pwl, pick: Callable[[float, float], float]) -> Pwl:
    """The pointwise min or max of two waveforms, with a corner wherever they cross."""
    times = sorted({time for time, _ in first} | {time for time, _ in second})
    out: Pwl = []
    for t0, t1 in zip(times, times[1:] + [None]):
        a0, b0 = value_at(first, t0), value_at(second, t0)
        out.append((t0, pick(a0, b0)))
        if t1 is None:
            break
        a1, b1 = value_at(first, t1), value_at(second, t1)
        if (a0 - b0) * (a1 - b1) < 0:
            time = t0 + (a0 - b0) / ((a0 - b0) - (a1 - b1)) * (t1 - t0)
            if t0 < time < t1:
                out.append((time, value_at(first, time)))
    return out


def pwl_text(pwl: Pwl) -> str:
    for (t0, _), (t1, _) in zip(pwl, pwl[1:]):
        if not t1 > t0:
            raise ConstraintError(f"waveform does not rise in time ({t0:g} then {t1:g} s)")
    return " ".join(f"{time:.9g} {benches.spice_number(value)}" for time, value in pwl)


# ----------------------------------------------------------------------
# Grid points and their transients
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    sleep_slew: float
    data_slew: float
    edge: str               # D edge; Q follows it

    @property
    def id(self) -> str:
        return f"{self.edge}.s{self.sleep_slew * 1e12:g}.d{self.data_slew * 1e12:g}"


@dataclass
class Transient:
    id: str
    data: Pwl
    sleep: Pwl
    before: float           # Q is read here at its old level
    end: float              # and here for its final level
    edge: str               # D edge
    delay: bool = False     # D to Q measure
    extremes: bool = False  # highest and lowest Q over the transient
    step: float = STEP      # step limit (s)

    @property
    def measures(self) -> list[str]:
        return (["q0", "qend"] + (["dq"] if self.delay else [])
                + (["qmax", "qmin"] if self.extremes else []))


def separated(bench: Bench, ident: str, point: Point, offset: float, window: float, **measures) -> Transient:
    """D crossing offset after SLEEP_B's falling crossing; D starts at the old level."""
    conventions = bench.conventions
    pins = bench.pins
    head_data = point.data_slew * crossing(conventions, point.edge)
    head_sleep = point.sleep_slew * crossing(conventions, "fall")
    sleep_cross = benches.START + max(head_sleep, head_data - offset)
    data_cross = sleep_cross + offset
    last = max(edge_end(conventions, sleep_cross, point.sleep_slew, "fall"),
               edge_end(conventions, data_cross, point.data_slew, point.edge))
    return Transient(
        ident,
        edge(conventions, bench.swing(pins.data), data_cross, point.data_slew, point.edge),
        edge(conventions, bench.swing(pins.enable), sleep_cross, point.sleep_slew, "fall"),
        benches.START / 2, last + window, point.edge, **measures,
        step=bench.step_for(pins.data, point.edge, point.data_slew))


def setup_transient(bench: Bench, ident: str, point: Point, separation: float, flat: float) -> Transient:
    return separated(bench, ident, point, -separation, WINDOW_DELAYS * flat, delay=True)


def hold_transient(bench: Bench, ident: str, point: Point, separation: float, flat: float) -> Transient:
    return separated(bench, ident, point, separation, WINDOW_DELAYS * flat, extremes=True)


def pulse_transient(bench: Bench, ident: str, sleep_slew: float, level: str, width: float,
                    flat: float) -> Transient:
    """SLEEP_B closes, D moves to its new level, then SLEEP_B pulses high for width."""
    # D moves at the smallest grid slew, because its slew plays no part
    # once it has settled before the pulse. The latch rests one flat delay
    # before and after the D edge. Resting 3.2 ns instead moved the pulse
    # widths of the 5 and 320 ps rows by at most 0.3 ps at tt and 0.6 ps
    # at ss, well inside a tenth of the bound.
    conventions = bench.conventions
    pins = bench.pins
    vdata = bench.swing(pins.data)
    vsleep = bench.swing(pins.enable)
    data_slew = min(SLEWS)

    close = benches.START + sleep_slew * crossing(conventions, "fall")
    closed = edge_end(conventions, close, sleep_slew, "fall")
    data_cross = closed + flat + data_slew * crossing(conventions, level)
    rise_start = edge_end(conventions, data_cross, data_slew, level) + flat
    rise_cross = rise_start + sleep_slew * crossing(conventions, "rise")
    fall_cross = rise_cross + width
    last = max(edge_end(conventions, rise_cross, sleep_slew, "rise"),
               edge_end(conventions, fall_cross, sleep_slew, "fall"))

    # The pulse is the lower of a rising and a falling driver edge that
    # cross the threshold exactly width apart, so a pulse narrower than its
    # edges is cut off below the rail and keeps its width.
    pulse = combine(edge(conventions, vsleep, rise_cross, sleep_slew, "rise"),
                    edge(conventions, vsleep, fall_cross, sleep_slew, "fall"), min)
    sleep = combine(edge(conventions, vsleep, close, sleep_slew, "fall"), pulse, max)
    return Transient(ident, edge(conventions, vdata, data_cross, data_slew, level), sleep,
                     rise_start, last + WINDOW_DELAYS * flat, level,
                     step=bench.step_for(pins.enable, level, sleep_slew))


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def settled(level: float, rail: float, swing: float) -> bool:
    return abs(level - rail) <= benches.SETTLE_TOLERANCE * swing


def setup_passes(delay: float | None, flat: float, end: float, new: float, swing: float, degrade: float) -> bool:
    if delay is None:
        return False
    return delay <= (1 + degrade) * flat and settled(end, new, swing)


def hold_passes(highest: float, lowest: float, end: float, old: float, swing: float) -> bool:
    stray = max(abs(highest - old), abs(lowest - old))
    return stray <= HOLD_SHARE * swing and settled(end, old, swing)


def pulse_passes(end: float, new: float, swing: float) -> bool:
    return settled(end, new, swing)


def rails_of(bench: Bench, direction: str) -> tuple[float, float]:
    """Old and new level of Q for a D edge."""
    swing = bench.swing(bench.pins.output)
    return (0.0, swing) if direction == "rise" else (swing, 0.0)


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

def resolution(value: float) -> float:
    return RESOLUTION_SHARE * fit.bound(value)


def steps_for(lower: float, upper: float) -> int:
    """Least count of halvings that leaves an interval below the finest resolution."""
    finest = resolution(0.0)
    width = upper - lower
    if not (math.isfinite(width) and width > 0):
        raise ConstraintError(f"bracket [{lower:g}, {upper:g}] s is empty")
    steps = 0
    while width / 2 ** steps >= finest:
        steps += 1
    return steps


def ps(value: float) -> str:
    return f"{value * 1e12:.3f}"


@dataclass
class Bisection:
    point: str
    lower: float            # fails
    upper: float            # passes
    steps: int
    taken: int = 0
    where: str = "(no deck)"
    bracket: tuple[float, float] = (0.0, 0.0)

    def __post_init__(self) -> None:
        self.bracket = (self.lower, self.upper)

    def describe(self) -> str:
        return f"{self.where}: point {self.point}, bracket [{ps(self.bracket[0])}, {ps(self.bracket[1])}] ps"

    def check(self, lower_passes: bool, upper_passes: bool) -> None:
        if lower_passes:
            raise CheckMiss(f"{self.describe()}: the lower end passes")
        if not upper_passes:
            raise CheckMiss(f"{self.describe()}: the upper end fails")

    @property
    def open(self) -> bool:
        return self.taken < self.steps

    def probe(self) -> float:
        return 0.5 * (self.lower + self.upper)

    def record(self, value: float, passes: bool) -> None:
        if not (self.lower < value < self.upper):
            raise ConstraintError(f"{self.describe()}: {ps(value)} ps lies outside [{ps(self.lower)}, "
                                  f"{ps(self.upper)}] ps")
        if passes:
            self.upper = value
        else:
            self.lower = value
        self.taken += 1

    def result(self) -> float:
        if self.open:
            raise ConstraintError(f"{self.describe()}: {self.taken} of {self.steps} steps taken")
        if not self.upper - self.lower < resolution(self.upper):
            raise ConstraintError(
                f"{self.describe()}: after {self.steps} steps the interval [{ps(self.lower)}, {ps(self.upper)}] ps "
                f"is not below {ps(resolution(self.upper))} ps")
        return self.upper


# ----------------------------------------------------------------------
# Decks and rounds
# ----------------------------------------------------------------------

def deck(bench: Bench, name: str, folder: Path, label: str, transients: list[Transient]) -> Deck:
    parts = benches.template("constraint.sp")
    pins = bench.pins
    conventions = bench.conventions
    vdata = bench.swing(pins.data)
    vout = bench.swing(pins.output)
    if not transients:
        raise ConstraintError(f"{name}: a constraint deck needs at least one transient")

    blocks = []
    for transient in transients:
        values = {"ID": transient.id, "DATA": pwl_text(transient.data), "SLEEP": pwl_text(transient.sleep),
                  "STEP": transient.step, "STOP": transient.end + 5e-12, "BEFORE": transient.before,
                  "END": transient.end, "EDGE": transient.edge,
                  "VIN": vdata * getattr(conventions, f"input_threshold_pct_{transient.edge}") / 100,
                  "VOUT": vout * getattr(conventions, f"output_threshold_pct_{transient.edge}") / 100}
        block = render(parts["transient"], values)
        if transient.delay:
            block += render(parts["delay"], values)
        if transient.extremes:
            block += render(parts["extremes"], values)
        blocks.append(block.rstrip("\n"))

    nets = {pins.data: "data", pins.enable: "sleep", pins.output: "q"}
    text = render(parts["deck"], {
        "CELL": bench.view.name, "BENCH": label, "CORNER": bench.corner,
        "HEADER": bench.header + "\n" + benches.include(bench.netlist, folder),
        "RAILS": benches.rails(bench.view, conventions),
        "DATA": pwl_text(transients[0].data), "SLEEP": pwl_text(transients[0].sleep),
        "CONNECTIONS": benches.connections(bench.subckt, bench.view, nets, {}, "open"),
        "LOAD": bench.load, "TRANSIENTS": "\n".join(blocks)})
    return Deck(name=name, text=text, measures={t.id: t.measures for t in transients}, folder=folder,
                may_fail=True)


@dataclass
class Measured:
    values: dict[str, float]
    failed: dict[str, str]
    where: str

    def level(self, ident: str, name: str) -> float:
        if name not in self.values:
            raise ConstraintError(spice.measure_failure(self.where, ident, name, self.failed.get(name, "")))
        return self.values[name]


@dataclass
class Tally:
    transients: int = 0
    decks: int = 0
    rounds: int = 0
    cached: int = 0
    retried: int = 0        # transients run again with half the step


def run_round(bench: Bench, label: str, transients: list[Transient], tally: Tally) -> dict[str, Measured]:
    """One round of transients, dealt over DECKS_PER_ROUND decks. A deck in which ngspice
    gave a transient up runs again with every step halved, at most STEP_RETRIES times."""
    number = tally.rounds
    count = min(DECKS_PER_ROUND, len(transients))
    # each deck keeps the name of its first run, with ".hN" after it once its step is halved N times
    waiting = {f"{label}.r{number:02d}.{index}": transients[index::count] for index in range(count)}
    measured: dict[str, Measured] = {}
    for halvings in range(STEP_RETRIES + 1):
        names = [base if halvings == 0 else f"{base}.h{halvings}" for base in waiting]
        decks = [deck(bench, f"{bench.corner}/{name}", bench.folder / name, label, members)
                 for name, members in zip(names, waiting.values())]
        results = bench.run(decks, bench.cache, bench.jobs)
        tally.transients += sum(len(members) for members in waiting.values())
        tally.decks += len(decks)
        tally.cached += sum(1 for result in results if result.cached)
        again = {}
        for (base, members), result in zip(waiting.items(), results):
            where = str(result.deck.folder / "deck.sp")
            if result.aborted:
                if halvings == STEP_RETRIES:
                    raise ConstraintError(f"{where}: ngspice stopped a transient after {STEP_RETRIES} halvings of "
                                          f"its step: {result.aborted}")
                again[base] = [dataclasses.replace(t, step=t.step / 2) for t in members]
                tally.retried += len(members)
                continue
            for ident in result.deck.measures:
                measured[ident] = Measured(result.values.get(ident, {}), result.failed.get(ident, {}), where)
        waiting = again
        if not waiting:
            break
    tally.rounds += 1
    return measured


def start_level(bench: Bench, transient: Transient, got: Measured, old: float) -> None:
    level = got.level(transient.id, "q0")
    if not settled(level, old, bench.swing(bench.pins.output)):
        raise ConstraintError(f"{got.where}: point {transient.id}: Q sits at {level:.3f} V before the edges, "
                              f"not at its old level {old:.3f} V")


# ----------------------------------------------------------------------
# Flat D to Q delay
# ----------------------------------------------------------------------

def span(bench: Bench, point: Point, delay: float) -> float:
    """A separation of the delay plus both whole input edges."""
    conventions = bench.conventions
    return (delay + point.data_slew * benches.edge_length(conventions, point.edge)
            + point.sleep_slew * benches.edge_length(conventions, "fall"))


def flat_delays(bench: Bench, points: list[Point], tally: Tally) -> dict[Point, float]:
    """D to Q delay per point, at a separation that leaves it flat."""
    # The first transient assumes FLAT_GUESS. A point whose delay exceeds
    # its assumption runs again at twice the delay, because the separation
    # must hold the measured delay and both whole edges.
    guess = {point: FLAT_GUESS for point in points}
    flats: dict[Point, float] = {}
    for attempt in range(FLAT_RETRIES + 1):
        waiting = [point for point in points if point not in flats]
        if not waiting:
            break
        transients = {f"setup.{point.id}.flat{attempt}": point for point in waiting}
        made = {ident: setup_transient(bench, ident, point, span(bench, point, guess[point]), guess[point])
                for ident, point in transients.items()}
        measured = run_round(bench, "flat", list(made.values()), tally)
        for ident, point in transients.items():
            got = measured[ident]
            old, new = rails_of(bench, point.edge)
            start_level(bench, made[ident], got, old)
            if "dq" not in got.values:
                raise ConstraintError(f"{got.where}: point {ident}: Q never follows D at a separation of "
                                      f"{ps(span(bench, point, guess[point]))} ps (measure dq: "
                                      f"{got.failed.get('dq', '').strip() or 'no value'})")
            delay = got.values["dq"]
            if not settled(got.level(ident, "qend"), new, bench.swing(bench.pins.output)):
                raise ConstraintError(f"{got.where}: point {ident}: Q ends at {got.values['qend']:.3f} V, "
                                      f"not at its new level {new:.3f} V")
            if not delay > 0:
                raise ConstraintError(f"{got.where}: point {ident}: D to Q delay {ps(delay)} ps is not positive")
            if delay <= guess[point]:
                flats[point] = delay
            else:
                guess[point] = 2 * delay
    missing = [point.id for point in points if point not in flats]
    if missing:
        raise ConstraintError(f"flat D to Q delay of {', '.join(missing)} exceeds its separation after "
                              f"{FLAT_RETRIES} retries")
    return flats


# ----------------------------------------------------------------------
# Constraint jobs
# ----------------------------------------------------------------------

@dataclass
class Job:
    bench: str              # setup, hold or pulse
    id: str
    flat: float             # D to Q delay that sets the window
    bisection: Bisection
    make: Callable[[str, float], Transient]
    judge: Callable[[Transient, Measured], bool]
    sleep_slew: float
    data_slew: float | None
    edge: str               # D edge, or for pulse the level D takes


def brackets(bench: Bench, point: Point, flat: float) -> tuple[float, float]:
    # At a separation of one span either way, the whole D edge and the
    # flat D to Q delay after it lie on one side of the whole SLEEP_B edge.
    reach = span(bench, point, flat)
    return -reach, reach


def pulse_bracket(bench: Bench, sleep_slew: float, flat: float) -> tuple[float, float]:
    # A pulse that touches the threshold for an instant must fail. The upper
    # end keeps SLEEP_B fully high for one flat D to Q delay.
    return 0.0, flat + sleep_slew * benches.edge_length(bench.conventions, "rise")


def setup_job(bench: Bench, point: Point, flat: float) -> Job:
    old, new = rails_of(bench, point.edge)
    swing = bench.swing(bench.pins.output)
    ident = f"setup.{point.id}"

    def judge(transient: Transient, got: Measured) -> bool:
        start_level(bench, transient, got, old)
        delay = got.values.get("dq")
        return setup_passes(delay, flat, got.level(transient.id, "qend"), new, swing, bench.degrade)

    lower, upper = brackets(bench, point, flat)
    return Job("setup", ident, flat, Bisection(ident, lower, upper, steps_for(lower, upper)),
               lambda name, value: setup_transient(bench, name, point, value, flat), judge,
               point.sleep_slew, point.data_slew, point.edge)


def hold_job(bench: Bench, point: Point, flat: float) -> Job:
    old, _ = rails_of(bench, point.edge)
    swing = bench.swing(bench.pins.output)
    ident = f"hold.{point.id}"

    def judge(transient: Transient, got: Measured) -> bool:
        start_level(bench, transient, got, old)
        return hold_passes(got.level(transient.id, "qmax"), got.level(transient.id, "qmin"),
                           got.level(transient.id, "qend"), old, swing)

    lower, upper = brackets(bench, point, flat)
    return Job("hold", ident, flat, Bisection(ident, lower, upper, steps_for(lower, upper)),
               lambda name, value: hold_transient(bench, name, point, value, flat), judge,
               point.sleep_slew, point.data_slew, point.edge)


def pulse_job(bench: Bench, sleep_slew: float, level: str, flat: float) -> Job:
    old, new = rails_of(bench, level)
    swing = bench.swing(bench.pins.output)
    ident = f"pulse.{level}.s{sleep_slew * 1e12:g}"

    def judge(transient: Transient, got: Measured) -> bool:
        start_level(bench, transient, got, old)
        return pulse_passes(got.level(transient.id, "qend"), new, swing)

    lower, upper = pulse_bracket(bench, sleep_slew, flat)
    return Job("pulse", ident, flat, Bisection(ident, lower, upper, steps_for(lower, upper)),
               lambda name, value: pulse_transient(bench, name, sleep_slew, level, value, flat), judge,
               sleep_slew, None, level)


def bisect(bench: Bench, jobs: list[Job], tally: Tally, label: str = "bisect") -> None:
    """Bracket checks, then one step of every open bisection per round."""
    made = {}
    for job in jobs:
        for end, value in (("low", job.bisection.lower), ("high", job.bisection.upper)):
            made[f"{job.id}.{end}"] = job.make(f"{job.id}.{end}", value)
    measured = run_round(bench, label, list(made.values()), tally)
    for job in jobs:
        low, high = f"{job.id}.low", f"{job.id}.high"
        job.bisection.where = measured[low].where
        job.bisection.check(job.judge(made[low], measured[low]), job.judge(made[high], measured[high]))

    while any(job.bisection.open for job in jobs):
        active = [job for job in jobs if job.bisection.open]
        made = {}
        for job in active:
            name = f"{job.id}.b{job.bisection.taken + 1:02d}"
            made[name] = (job, job.bisection.probe(), job.make(name, job.bisection.probe()))
        measured = run_round(bench, label, [transient for _, _, transient in made.values()], tally)
        for name, (job, value, transient) in made.items():
            job.bisection.record(value, job.judge(transient, measured[name]))


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class Figure:
    bench: str
    id: str
    sleep_slew: float
    data_slew: float | None
    edge: str
    value: float
    lower: float            # final interval
    upper: float
    bracket: tuple[float, float]
    steps: int
    flat: float

    def record(self) -> dict:
        return {"bench": self.bench, "id": self.id, "sleep_slew": self.sleep_slew, "data_slew": self.data_slew,
                "edge": self.edge, "value": self.value, "interval": [self.lower, self.upper],
                "bracket": list(self.bracket), "steps": self.steps, "flat": self.flat}


@dataclass
class Outcome:
    corner: str
    points: list[Point]
    flats: dict[Point, float]
    figures: list[Figure]
    tally: Tally
    flat_transients: int
    pulse: dict[float, Figure] = field(default_factory=dict)   # SLEEP_B slew -> the larger of both levels


def larger(first: Figure, second: Figure) -> Figure:
    return second if second.value > first.value else first


def grid(slews: tuple[float, ...] = SLEWS) -> list[Point]:
    return [Point(sleep, data, direction) for sleep in slews for data in slews for direction in EDGES]


def characterise(bench: Bench, points: list[Point], kinds: tuple[str, ...] = BENCHES) -> Outcome:
    unknown = [kind for kind in kinds if kind not in BENCHES]
    if unknown or not kinds:
        raise ConstraintError(f"bench {', '.join(unknown) or '(none given)'}: not one of {', '.join(BENCHES)}")
    if not points:
        raise ConstraintError("no grid point to characterise")
    tally = Tally()
    flats = flat_delays(bench, points, tally)
    flat_transients = tally.transients

    jobs: list[Job] = []
    if "setup" in kinds:
        jobs += [setup_job(bench, point, flats[point]) for point in points]
    if "hold" in kinds:
        jobs += [hold_job(bench, point, flats[point]) for point in points]
    if "pulse" in kinds:
        for sleep_slew in dict.fromkeys(point.sleep_slew for point in points):
            row = max(flat for point, flat in flats.items() if point.sleep_slew == sleep_slew)
            jobs += [pulse_job(bench, sleep_slew, level, row) for level in EDGES]
    bisect(bench, jobs, tally)

    figures = []
    for job in jobs:
        value = job.bisection.result()
        figures.append(Figure(job.bench, job.id, job.sleep_slew, job.data_slew, job.edge, value,
                              job.bisection.lower, job.bisection.upper, job.bisection.bracket,
                              job.bisection.steps, job.flat))
    pulse: dict[float, Figure] = {}
    for figure in figures:
        if figure.bench == "pulse":
            pulse[figure.sleep_slew] = larger(pulse[figure.sleep_slew], figure) if figure.sleep_slew in pulse \
                else figure
    return Outcome(bench.corner, points, flats, figures, tally, flat_transients, pulse)


# ----------------------------------------------------------------------
# Cross-check by a sweep of separations
# ----------------------------------------------------------------------

def first_passing(verdicts: dict[float, bool], where: str) -> float:
    """Least passing separation of a sweep in which every larger one passes too."""
    ordered = sorted(verdicts)
    passing = [value for value in ordered if verdicts[value]]
    if not passing:
        raise ConstraintError(f"{where}: no separation of the sweep passes")
    first = passing[0]
    late = [value for value in ordered if value > first and not verdicts[value]]
    if late:
        raise ConstraintError(f"{where}: the sweep passes at {ps(first)} ps but fails again at "
                              f"{', '.join(ps(value) for value in late)} ps")
    if first == ordered[0]:
        raise ConstraintError(f"{where}: the sweep passes from its first separation {ps(first)} ps on")
    return first


def sweep(bench: Bench, point: Point, flat: float, separations: list[float], tally: Tally) -> dict[float, bool]:
    """Setup verdicts of one point over the given separations, in one deck."""
    old, new = rails_of(bench, point.edge)
    swing = bench.swing(bench.pins.output)
    made = {f"sweep.{point.id}.{index:03d}": (value, setup_transient(bench, f"sweep.{point.id}.{index:03d}",
                                                                     point, value, flat))
            for index, value in enumerate(separations)}
    name = f"sweep.{point.id}"
    folder = bench.folder / name
    result = bench.run([deck(bench, f"{bench.corner}/{name}", folder, "sweep",
                             [transient for _, transient in made.values()])], bench.cache, 1)[0]
    where = str(folder / "deck.sp")
    if result.aborted:
        raise ConstraintError(f"{where}: ngspice stopped a transient: {result.aborted}")
    tally.transients += len(made)
    tally.decks += 1
    tally.rounds += 1
    tally.cached += int(result.cached)

    verdicts = {}
    for ident, (value, transient) in made.items():
        got = Measured(result.values.get(ident, {}), result.failed.get(ident, {}), where)
        start_level(bench, transient, got, old)
        verdicts[value] = setup_passes(got.values.get("dq"), flat, got.level(ident, "qend"), new, swing,
                                       bench.degrade)
    return verdicts


def sweep_agrees(lower: float, upper: float, verdicts: dict[float, bool], step: float, where: str) -> float:
    """The sweep's first passing separation, which must hold the bisection's final interval within one step."""
    # lower fails and upper passes, so with a sweep that fails up to
    # first - step and passes from first on, both must straddle the same step.
    first = first_passing(verdicts, where)
    if not (first - step < upper and lower < first):
        raise ConstraintError(f"{where}: the bisection ends at [{ps(lower)}, {ps(upper)}] ps, the sweep first "
                              f"passes at {ps(first)} ps in steps of {ps(step)} ps")
    return first


def separations(lower: float, upper: float, step: float) -> list[float]:
    count = math.floor((upper - lower) / step + 1e-9)
    return [lower + index * step for index in range(count + 1)]


@dataclass
class CrossCheck:
    figure: Figure
    first: float            # first passing separation of the sweep
    step: float
    verdicts: dict[float, bool]
    tally: Tally


def cross_check(bench: Bench, point: Point, step: float = SWEEP_STEP) -> CrossCheck:
    """Setup of one point by bisection, then by a sweep over its bracket."""
    outcome = characterise(bench, [point], ("setup",))
    figure = outcome.figures[0]
    tally = outcome.tally
    verdicts = sweep(bench, point, figure.flat, separations(*figure.bracket, step), tally)
    first = sweep_agrees(figure.lower, figure.upper, verdicts, step, str(bench.folder / f"sweep.{point.id}"))
    return CrossCheck(figure, first, step, verdicts, tally)


# ----------------------------------------------------------------------
# Refined grids
# ----------------------------------------------------------------------
# Every check grid runs from the first knot to the top of the written slew
# axis and is refined by checkgrid.refine: a figure by bisection at each grid
# point, and at each geometric midpoint a bracket check of the table's
# reading, which holds where the reading less the bound fails and the
# reading plus the bound passes, and the same at each arithmetic midpoint.
# The same bracket check judges the quarter points of the between-points gate.

GRIDS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("pulse", "high"))


def point_of(key: checkgrid.Key) -> Point:
    if key.data is None:
        raise ConstraintError(f"{key.id} has no D slew")
    return Point(key.sleep, key.data, key.edge)


FLAT_SLEEP = min(SLEWS)     # SLEEP_B slew of the flat transients of the check grids


def flat_points(key: checkgrid.Key) -> list[Point]:
    """The flat D to Q delay that a check of the grids needs. It depends on the D slew and edge only:
    its transient holds the delay and both whole edges before SLEEP_B moves, and the refined fit at tt
    gave one flat to the femtosecond at every SLEEP_B slew of each D slew (6 to 8 slews from 5 ps to
    1.5 ns). So every SLEEP_B slew takes the flat of the fastest SLEEP_B edge, the shortest transient."""
    if key.check == "pulse":
        # the pulse transient moves D at the smallest grid slew (pulse_transient)
        return [Point(FLAT_SLEEP, min(SLEWS), level) for level in EDGES]
    point = point_of(key)
    return [Point(FLAT_SLEEP, point.data_slew, point.edge)]


@dataclass
class Flats:
    """Flat D to Q delays, simulated once per D slew and edge (flat_points)."""
    bench: Bench
    tally: Tally
    known: dict[Point, float] = field(default_factory=dict)

    def need(self, keys: list[checkgrid.Key]) -> None:
        wanted = list(dict.fromkeys(point for key in keys for point in flat_points(key) if point not in self.known))
        if wanted:
            self.known.update(flat_delays(self.bench, wanted, self.tally))

    def of(self, key: checkgrid.Key) -> float:
        return max(self.known[point] for point in flat_points(key))


def key_jobs(bench: Bench, key: checkgrid.Key, flat: float) -> list[Job]:
    if key.check == "setup":
        return [setup_job(bench, point_of(key), flat)]
    if key.check == "hold":
        return [hold_job(bench, point_of(key), flat)]
    if key.check == "pulse":
        return [pulse_job(bench, key.sleep, level, flat) for level in EDGES]
    raise ConstraintError(f"{key.id}: check {key.check!r} is not one of {', '.join(BENCHES)}")


@dataclass
class Measurer:
    """The bisections of the refinement, with every figure and job kept for the record and the step check."""
    bench: Bench
    flats: Flats
    tally: Tally
    done: dict[checkgrid.Key, list[tuple[Job, Figure]]] = field(default_factory=dict)

    def __call__(self, keys: list[checkgrid.Key]) -> dict[checkgrid.Key, float]:
        self.flats.need(keys)
        jobs = {key: key_jobs(self.bench, key, self.flats.of(key)) for key in keys}
        bisect(self.bench, [job for group in jobs.values() for job in group], self.tally)
        out = {}
        for key, group in jobs.items():
            pairs = []
            for job in group:
                found = job.bisection
                pairs.append((job, Figure(job.bench, job.id, job.sleep_slew, job.data_slew, job.edge, found.result(),
                                          found.lower, found.upper, found.bracket, found.steps, job.flat)))
            self.done[key] = pairs
            # the pulse width is the larger of both levels
            out[key] = max(figure.value for _, figure in pairs)
        return out


@dataclass
class Bracket:
    key: checkgrid.Key
    reading: float
    lower: float            # reading less the bound: must fail
    upper: float            # reading plus the bound: must pass
    lower_passes: bool
    upper_passes: bool

    @property
    def holds(self) -> bool:
        return not self.lower_passes and self.upper_passes


def bracket_ends(key: checkgrid.Key, reading: float) -> tuple[float, float]:
    if not math.isfinite(reading):
        raise ConstraintError(f"{key.id}: the table reads {reading!r}")
    bound = fit.bound(reading)
    lower = reading - bound
    # a pulse of no width only touches the threshold (pulse_bracket), and a narrower one is no pulse
    if key.check == "pulse":
        lower = max(lower, 0.0)
    return lower, reading + bound


def brackets_of(bench: Bench, items: list[tuple[checkgrid.Key, float]], flats: Flats, tally: Tally,
                label: str) -> dict[checkgrid.Key, Bracket]:
    """Two separations a point (four for a pulse width, both levels): the reading less and plus the bound."""
    flats.need([key for key, _ in items])
    ends = {key: bracket_ends(key, reading) for key, reading in items}
    made = {}
    for key, _ in items:
        lower, upper = ends[key]
        for job in key_jobs(bench, key, flats.of(key)):
            for end, value in (("low", lower), ("high", upper)):
                name = f"{job.id}.{label}.{end}"
                made[name] = (key, job, end, job.make(name, value))
    measured = run_round(bench, label, [transient for *_, transient in made.values()], tally)
    passes: dict[tuple[checkgrid.Key, str], list[bool]] = {}
    for name, (key, job, end, transient) in made.items():
        passes.setdefault((key, end), []).append(job.judge(transient, measured[name]))
    out = {}
    for key, reading in items:
        # every level must pass for a pulse to pass
        out[key] = Bracket(key, reading, *ends[key], all(passes[(key, "low")]), all(passes[(key, "high")]))
    return out


@dataclass
class Checks:
    corner: str
    refinement: checkgrid.Refinement
    figures: dict[checkgrid.Key, list[Figure]]
    flats: dict[Point, float]
    tally: Tally
    step_checks: list[dict]


def refine_checks(bench: Bench, low: float, high: float, grids: tuple[tuple[str, str], ...] = GRIDS,
                  limit: int = checkgrid.AXIS_POINTS) -> Checks:
    """Check grids from low to high on every axis, refined until every midpoint holds."""
    if not grids:
        raise ConstraintError("no check grid to refine")
    tally = Tally()
    flats = Flats(bench, tally)
    measurer = Measurer(bench, flats, tally)

    def judge(items: list[tuple[checkgrid.Key, float]]) -> dict[checkgrid.Key, bool]:
        return {key: found.holds for key, found in brackets_of(bench, items, flats, tally, "midpoint").items()}

    try:
        start = [checkgrid.start(check, edge, low, high, check != "pulse") for check, edge in grids]
        refinement = checkgrid.refine(start, measurer, judge, limit)
        checkgrid.settle(refinement)
    except checkgrid.GridError as error:
        raise CheckMiss(f"{bench.view.name} at {bench.corner}: {error}") from None
    figures = {key: [figure for _, figure in pairs] for key, pairs in measurer.done.items()}
    return Checks(bench.corner, refinement, figures, dict(flats.known), tally, step_check(bench, measurer, tally))


def step_check(bench: Bench, measurer: Measurer, tally: Tally) -> list[dict]:
    """The figure of each check whose step is finest for its window, again with a quarter of the step: it must
    lie within a tenth of the bound of the figure, that is the figure less a tenth of the bound must still
    fail and the figure plus a tenth must still pass (section 4.4)."""
    chosen: dict[str, tuple[float, Job, Figure]] = {}
    for pairs in measurer.done.values():
        for job, figure in pairs:
            transient = job.make("window", figure.upper)
            ratio = transient.end / transient.step
            if job.bench not in chosen or ratio > chosen[job.bench][0]:
                chosen[job.bench] = (ratio, job, figure)
    made = {}
    ends = {}
    for check, (_, job, figure) in chosen.items():
        share = STEP_CHECK_SHARE * fit.bound(figure.value)
        ends[check] = (figure.value - share, figure.value + share)
        for end, value in zip(("low", "high"), ends[check]):
            name = f"{job.id}.stepcheck.{end}"
            full = job.make(name, value)
            made[name] = (full.step, dataclasses.replace(full, step=full.step / 4))
    measured = run_round(bench, "stepcheck", [transient for _, transient in made.values()], tally)
    out = []
    for check, (_, job, figure) in chosen.items():
        low, high = f"{job.id}.stepcheck.low", f"{job.id}.stepcheck.high"
        lower_passes = job.judge(made[low][1], measured[low])
        upper_passes = job.judge(made[high][1], measured[high])
        step = made[low][0]
        if lower_passes or not upper_passes:
            raise ConstraintError(
                f"{measured[low].where}: point {job.id}: with a quarter of its step ({ps(step / 4)} ps) the figure "
                f"{ps(figure.value)} ps moves by more than a tenth of its bound: at {ps(ends[check][0])} ps it "
                f"{'passes' if lower_passes else 'fails'} (must fail), at {ps(ends[check][1])} ps it "
                f"{'passes' if upper_passes else 'fails'} (must pass)")
        out.append({"check": check, "id": job.id, "step": step, "quarter": step / 4, "value": figure.value,
                    "lower": ends[check][0], "upper": ends[check][1], "held": True})
    return out
