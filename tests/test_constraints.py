# ----------------------------------------------------------------------
# test_constraints.py  Setup, hold and pulse-width benches of the latch
# ----------------------------------------------------------------------
import dataclasses
import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from iffy_effort import benches, checkgrid, constraints, emit, fit, flow, kit, spice
from iffy_effort.constraints import Bisection, ConstraintError, Figure, Point

CASES = Path(__file__).parent / "cases"
LATCH = constraints.LATCH_CELL
INV_1 = "sky130_fd_sc_hd__inv_1"
VDD = 1.8
PS = 1e-12
FLAT = 300 * PS


@pytest.fixture(scope="module")
def conventions():
    return kit.read_conventions("tt")


@pytest.fixture(scope="module")
def view():
    return kit.read_cells("tt", [LATCH])[LATCH]


def paper_bench(tmp_path, conventions, view, run=spice.run_all) -> constraints.Bench:
    """The latch's bench with no netlist behind it, for decks that a stand-in runs."""
    return constraints.Bench("tt", conventions, view, kit.subckt(LATCH), tmp_path / "latch.spice", "* models",
                             tmp_path / "runs", kit.read_degrade_pct("tt", LATCH) / 100, run=run)


# ----------------------------------------------------------------------
# Stand-in latch
# ----------------------------------------------------------------------
# Reads the sources of every transient back from the deck text and answers
# as an ideal latch: D reaches Q when it crosses at least `setup` before
# SLEEP_B, Q is left alone when D crosses at least `hold` after it, and in
# between Q glitches but keeps its old level. A pulse passes D to Q when it
# is at least `width` wide between its threshold crossings.
_ALTER = re.compile(r"^alter @v(data|sleep)\[pwl\] = \[ (.*) \]$", re.MULTILINE)
_ECHO = re.compile(r'^echo "iffy (\S+) q0 ', re.MULTILINE)
_TRAN = re.compile(r"^tran (\S+) ", re.MULTILINE)


def pairs(text: str) -> list[tuple[float, float]]:
    words = [float(word) for word in text.split()]
    return list(zip(words[::2], words[1::2]))


def crossings(pwl: list[tuple[float, float]], level: float) -> list[float]:
    out = []
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


class StandIn:
    def __init__(self, setup=100 * PS, hold=-50 * PS, width=150 * PS, q0_shift=0.0, aborted=None, drop=(),
                 slow=0.0, aborts=None, quarter_shift=0.0):
        self.setup, self.hold, self.width, self.slow = setup, hold, width, slow
        # a setup limit that moves by quarter_shift in transients with less than the fixed step
        self.quarter_shift = quarter_shift
        self.q0_shift, self.aborted, self.drop = q0_shift, aborted, drop
        # with aborts = n, only the first n decks are given up
        self.aborts = aborts
        self.decks = []

    def answer(self, ident: str, data, sleep, step: float = constraints.STEP) -> dict:
        rises = data[-1][1] > data[0][1]
        old, new = (0.0, VDD) if rises else (VDD, 0.0)
        edges = crossings(sleep, VDD / 2)
        ahead = edges[0] - crossings(data, VDD / 2)[0]
        if ident.startswith("pulse."):
            # a pulse that only touches the threshold has no width
            width = edges[2] - edges[1] if len(edges) == 3 else 0.0
            taken, quiet = width >= self.width, False
        else:
            setup = self.setup + (self.quarter_shift if step < constraints.STEP else 0.0)
            taken, quiet = ahead >= setup, -ahead >= self.hold
        got = {"q0": old + self.q0_shift, "qend": new if taken else old}
        got["qmax"], got["qmin"] = (max(old, new), min(old, new)) if taken else \
            (old, old) if quiet else (max(old, VDD / 2), min(old, VDD / 2))
        if taken:
            # a slow stand-in adds slow times the D slew to its delay
            low, high = sorted((crossings(data, 0.2 * VDD)[0], crossings(data, 0.8 * VDD)[0]))
            got["dq"] = FLAT + self.slow * (high - low)
        return got

    def __call__(self, decks, cache, jobs):
        results = []
        for deck in decks:
            self.decks.append(deck)
            alters = _ALTER.findall(deck.text)
            idents = _ECHO.findall(deck.text)
            values, failed = {}, {}
            steps = [float(step) for step in _TRAN.findall(deck.text)]
            for ident, (_, data), (_, sleep), step in zip(idents, alters[::2], alters[1::2], steps):
                got = self.answer(ident, pairs(data), pairs(sleep), step)
                for name in deck.measures[ident]:
                    if name in got and name not in self.drop:
                        values.setdefault(ident, {})[name] = got[name]
                    else:
                        failed.setdefault(ident, {})[name] = ""
            aborted = self.aborted if self.aborts is None or len(self.decks) <= self.aborts else None
            results.append(spice.Result(deck, "stand-in", "", False, values, failed, aborted))
        return results


def test_stand_in_reads_every_transient_of_a_deck(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn())
    point = Point(40 * PS, 40 * PS, "rise")
    made = [constraints.setup_transient(bench, f"t{i}", point, value, FLAT) for i, value in enumerate((0, 1e-10))]
    deck = constraints.deck(bench, "case", tmp_path / "case", "setup", made)
    assert len(_ALTER.findall(deck.text)) == 4
    assert _ECHO.findall(deck.text) == ["t0", "t1"]
    assert deck.text.count("\ntran ") == 2


# ----------------------------------------------------------------------
# Verdicts just past each limit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("degrade, push, passes", [
    (0.10, 1.099, True),
    (0.10, 1.101, False),
    (0.20, 1.199, True),
    (0.20, 1.201, False),
])
def test_setup_push_out_limit(degrade, push, passes):
    assert constraints.setup_passes(push * FLAT, FLAT, 0.0, 0.0, VDD, degrade) is passes


def test_bench_takes_the_push_out_from_the_kit():
    assert constraints.prepare("tt", Path("/nonexistent"), netlist=CASES / "latch_stuck.spice").degrade == 0.10


@pytest.mark.parametrize("end, passes", [(VDD * 0.981, True), (VDD * 0.979, False), (0.0, False)])
def test_setup_needs_the_new_level_at_the_end(end, passes):
    assert constraints.setup_passes(FLAT, FLAT, end, VDD, VDD, 0.10) is passes


def test_setup_without_a_delay_fails():
    assert constraints.setup_passes(None, FLAT, VDD, VDD, VDD, 0.10) is False


@pytest.mark.parametrize("old, highest, lowest, passes", [
    (0.0, 0.099 * VDD, 0.0, True),
    (0.0, 0.101 * VDD, 0.0, False),
    (VDD, VDD, 0.901 * VDD, True),
    (VDD, VDD, 0.899 * VDD, False),
    (VDD, 1.099 * VDD, VDD, True),
    (VDD, 1.101 * VDD, VDD, False),
])
def test_hold_stray_limit(old, highest, lowest, passes):
    assert constraints.hold_passes(highest, lowest, old, old, VDD) is passes


@pytest.mark.parametrize("shift, passes", [(0.019, True), (0.021, False)])
def test_hold_end_limit(shift, passes):
    assert constraints.hold_passes(shift * VDD, 0.0, shift * VDD, 0.0, VDD) is passes


@pytest.mark.parametrize("end, passes", [(VDD * 0.981, True), (VDD * 0.979, False)])
def test_pulse_end_limit(end, passes):
    assert constraints.pulse_passes(end, VDD, VDD) is passes


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------
def run_bisection(bisection: Bisection, limit: float) -> float:
    while bisection.open:
        value = bisection.probe()
        bisection.record(value, value >= limit)
    return bisection.result()


def test_step_count_is_the_least_that_resolves():
    width = 100 * PS
    steps = constraints.steps_for(0.0, width)
    finest = constraints.resolution(0.0)
    assert width / 2 ** steps < finest <= width / 2 ** (steps - 1)


def test_bisection_one_step_short_fails():
    steps = constraints.steps_for(0.0, 100 * PS)
    with pytest.raises(ConstraintError, match=r"case: point setup\.x, bracket \[0\.000, 100\.000\] ps: after"):
        run_bisection(Bisection("setup.x", 0.0, 100 * PS, steps - 1, where="case"), 1 * PS)
    got = run_bisection(Bisection("setup.x", 0.0, 100 * PS, steps, where="case"), 1 * PS)
    assert 1 * PS <= got < 1 * PS + constraints.resolution(got)


def test_unfinished_bisection_gives_no_result():
    bisection = Bisection("setup.x", 0.0, 100 * PS, 3, where="case")
    bisection.record(bisection.probe(), True)
    with pytest.raises(ConstraintError, match="1 of 3 steps"):
        bisection.result()


@pytest.mark.parametrize("lower_passes, upper_passes, problem", [
    (True, True, "lower end passes"),
    (False, False, "upper end fails"),
])
def test_bracket_check(lower_passes, upper_passes, problem):
    bisection = Bisection("hold.rise.s5.d5", -20 * PS, 30 * PS, 8, where="deck.sp")
    with pytest.raises(ConstraintError, match=rf"deck\.sp: point hold\.rise\.s5\.d5, bracket \[-20\.000, 30\.000\] "
                                              rf"ps: the {problem}"):
        bisection.check(lower_passes, upper_passes)


# ----------------------------------------------------------------------
# Least and greatest picks, in both orders
# ----------------------------------------------------------------------
def figure(value: float) -> Figure:
    return Figure("pulse", f"pulse.x.{value}", 40 * PS, None, "rise", value, value - PS, value, (0.0, 1e-9), 12, FLAT)


@pytest.mark.parametrize("first, second", [(120 * PS, 180 * PS), (180 * PS, 120 * PS)])
def test_pulse_width_takes_the_larger_level(first, second):
    assert constraints.larger(figure(first), figure(second)).value == 180 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_window_takes_the_slowest_flat_delay_of_its_row(tmp_path, conventions, view, order):
    points = [Point(40 * PS, 5 * PS, "rise"), Point(40 * PS, 320 * PS, "rise")][::order]
    bench = paper_bench(tmp_path, conventions, view, StandIn(slow=1.0))
    outcome = constraints.characterise(bench, points, ("pulse",))
    assert outcome.flats[Point(40 * PS, 320 * PS, "rise")] == pytest.approx(FLAT + 320 * PS, abs=1e-15)
    assert {figure.flat for figure in outcome.figures} == {outcome.flats[Point(40 * PS, 320 * PS, "rise")]}


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_first_passing_in_both_orders(order):
    verdicts = {-40 * PS: False, -20 * PS: False, 0.0: True, 20 * PS: True}
    assert constraints.first_passing(dict(sorted(verdicts.items())[::order]), "case") == 0.0


@pytest.mark.parametrize("verdicts, problem", [
    ({0.0: False, 20 * PS: False}, "no separation"),
    ({0.0: False, 20 * PS: True, 40 * PS: False}, "fails again at 40.000 ps"),
    ({0.0: True, 20 * PS: True}, "from its first separation"),
])
def test_sweep_that_settles_nothing_fails(verdicts, problem):
    with pytest.raises(ConstraintError, match=problem):
        constraints.first_passing(verdicts, "case")


@pytest.mark.parametrize("lower, upper, agrees", [
    (59.9 * PS, 60.1 * PS, True),
    (79.8 * PS, 80.0 * PS, True),
    (80.0 * PS, 80.2 * PS, False),
    (39.9 * PS, 40.0 * PS, False),
])
def test_sweep_agreement_within_one_step(lower, upper, agrees):
    verdicts = {value * PS: value >= 80 for value in (0, 20, 40, 60, 80, 100)}
    if agrees:
        assert constraints.sweep_agrees(lower, upper, verdicts, 20 * PS, "case") == 80 * PS
    else:
        with pytest.raises(ConstraintError, match="the sweep first passes at 80.000 ps"):
            constraints.sweep_agrees(lower, upper, verdicts, 20 * PS, "case")


# ----------------------------------------------------------------------
# Separations between threshold crossings
# ----------------------------------------------------------------------
def threshold(conventions, edge: str) -> float:
    return VDD * getattr(conventions, f"input_threshold_pct_{edge}") / 100


@pytest.mark.parametrize("sleep_slew, data_slew, edge, separation", [
    (40 * PS, 320 * PS, "fall", 123 * PS),
    (320 * PS, 5 * PS, "rise", -456 * PS),
])
def test_setup_separation_by_hand(tmp_path, conventions, view, sleep_slew, data_slew, edge, separation):
    bench = paper_bench(tmp_path, conventions, view)
    made = constraints.setup_transient(bench, "t", Point(sleep_slew, data_slew, edge), separation, FLAT)
    data = pairs(constraints.pwl_text(made.data))
    sleep = pairs(constraints.pwl_text(made.sleep))
    (data_cross,) = crossings(data, threshold(conventions, edge))
    (sleep_cross,) = crossings(sleep, threshold(conventions, "fall"))
    assert sleep_cross - data_cross == pytest.approx(separation, abs=1e-16)
    assert data[0][1] == (0.0 if edge == "rise" else VDD)
    assert min(data[1][0], sleep[1][0]) == pytest.approx(constraints.benches.START, abs=1e-16)


def test_hold_separation_by_hand(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view)
    made = constraints.hold_transient(bench, "t", Point(40 * PS, 5 * PS, "rise"), -37 * PS, FLAT)
    (data_cross,) = crossings(made.data, VDD / 2)
    (sleep_cross,) = crossings(made.sleep, VDD / 2)
    assert data_cross - sleep_cross == pytest.approx(-37 * PS, abs=1e-16)


@pytest.mark.parametrize("width", [20 * PS, 1000 * PS])
def test_pulse_width_by_hand(tmp_path, conventions, view, width):
    bench = paper_bench(tmp_path, conventions, view)
    made = constraints.pulse_transient(bench, "t", 320 * PS, "fall", width, FLAT)
    sleep = pairs(constraints.pwl_text(made.sleep))
    close, opened, closed = crossings(sleep, VDD / 2)
    assert closed - opened == pytest.approx(width, abs=1e-16)
    (data_cross,) = crossings(made.data, VDD / 2)
    assert close < data_cross < made.before < opened
    assert sleep[0][1] == VDD and sleep[-1][1] == 0.0

    # a pulse narrower than its two edges is cut off below the rail
    top = max(value for time, value in sleep if time > made.before)
    assert (top == VDD) is (width == 1000 * PS)


def test_pulse_of_no_width_touches_the_threshold(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view)
    made = constraints.pulse_transient(bench, "t", 320 * PS, "rise", 0.0, FLAT)
    sleep = pairs(constraints.pwl_text(made.sleep))
    top = max(sleep[1:-1], key=lambda pair: pair[1] if pair[0] > made.before else -1)
    opened = made.before + 320 * PS * constraints.crossing(conventions, "rise")
    assert top[1] == pytest.approx(VDD / 2, abs=1e-6)
    assert top[0] == pytest.approx(opened, abs=1e-16)


# ----------------------------------------------------------------------
# Rounds against the stand-in
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rounds_find_the_stand_in_limits(tmp_path, conventions, view, edge):
    stand_in = StandIn(setup=123.4 * PS, hold=-56.7 * PS, width=150 * PS)
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    outcome = constraints.characterise(bench, [Point(40 * PS, 5 * PS, edge)])
    got = {figure.bench: figure for figure in outcome.figures if figure.edge == edge}
    for bench_name, limit in (("setup", 123.4 * PS), ("hold", -56.7 * PS), ("pulse", 150 * PS)):
        found = got[bench_name]
        assert found.lower < limit <= found.upper == found.value
        assert found.upper - found.lower < constraints.resolution(found.value)
    assert outcome.flats[Point(40 * PS, 5 * PS, edge)] == FLAT
    assert outcome.pulse[40 * PS].value == got["pulse"].value
    assert outcome.tally.rounds == 2 + max(figure.steps for figure in outcome.figures)
    assert outcome.tally.decks == len(stand_in.decks)
    assert {deck.name.rsplit(".", 1)[1] for deck in stand_in.decks} <= {"0", "1", "2", "3"}


# The stand-in's flat delay is 300 ps, so the upper end of the bracket lies
# near 426 ps and the flat transient near 1126 ps.
@pytest.mark.parametrize("setup, problem", [(-2e-9, "the lower end passes"), (600 * PS, "the upper end fails")])
def test_bracket_that_does_not_straddle_fails(tmp_path, conventions, view, setup, problem):
    bench = paper_bench(tmp_path, conventions, view, StandIn(setup=setup))
    with pytest.raises(ConstraintError) as error:
        constraints.characterise(bench, [Point(40 * PS, 5 * PS, "rise")], ("setup",))
    text = str(error.value)
    assert "runs/bisect.r01." in text and "/deck.sp" in text
    assert "point setup.rise.s40.d5, bracket [" in text and problem in text


def test_aborted_transient_fails(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn(aborted="Timestep too small"))
    with pytest.raises(ConstraintError, match=r"flat.r00.0.h2/deck.sp: ngspice stopped a transient after 2 halvings "
                                              r"of its step: Timestep too small"):
        constraints.characterise(bench, [Point(40 * PS, 5 * PS, "rise")])


def test_aborted_deck_runs_again_with_half_the_step(tmp_path, conventions, view):
    stand_in = StandIn(aborted="Timestep too small", aborts=1)
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    outcome = constraints.characterise(bench, [Point(40 * PS, 5 * PS, "rise")], ("setup",))
    assert outcome.tally.retried == 1
    first, again = stand_in.decks[0], stand_in.decks[1]
    assert first.name.endswith("flat.r00.0") and again.name.endswith("flat.r00.0.h1")
    assert re.findall(r"^tran (\S+) ", first.text, re.MULTILINE) == ["5e-13"]
    assert re.findall(r"^tran (\S+) ", again.text, re.MULTILINE) == ["2.5e-13"]


def test_retried_deck_keeps_a_label_that_holds_dot_h(tmp_path, conventions, view):
    # a label with ".h" in it must not be cut there when the deck runs again
    stand_in = StandIn(aborted="Timestep too small", aborts=2)
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    transient = constraints.hold_transient(bench, "hold.rise.s40.d5.t0", Point(40 * PS, 5 * PS, "rise"), 0.0, FLAT)
    constraints.run_round(bench, "sweep.hold", [transient], constraints.Tally())
    assert [deck.name.split("/")[-1] for deck in stand_in.decks] == \
        ["sweep.hold.r00.0", "sweep.hold.r00.0.h1", "sweep.hold.r00.0.h2"]


# ----------------------------------------------------------------------
# Step limit from the expected Q edge
# ----------------------------------------------------------------------
def test_step_follows_the_expected_q_slew(tmp_path, conventions, view):
    seen = []

    def q_slew(pin, edge, slew):
        seen.append((pin, edge, slew))
        return 90 * PS if pin == "D" else 30 * PS
    bench = paper_bench(tmp_path, conventions, view)
    bench.q_slew = q_slew
    point = Point(40 * PS, 320 * PS, "fall")
    assert constraints.setup_transient(bench, "s", point, 0.0, FLAT).step == pytest.approx(1.5 * PS)
    assert constraints.hold_transient(bench, "h", point, 0.0, FLAT).step == pytest.approx(1.5 * PS)
    # a pulse's Q edge follows SLEEP_B, and 30 ps over 60 lies below the floor
    pulse = constraints.pulse_transient(bench, "p", 40 * PS, "rise", 100 * PS, FLAT)
    assert pulse.step == pytest.approx(benches.STEP_FLOOR)
    assert seen == [("D", "fall", 320 * PS), ("D", "fall", 320 * PS), ("SLEEP_B", "rise", 40 * PS)]


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_expected_q_slew_that_is_not_positive_fails(tmp_path, conventions, view, slew):
    bench = paper_bench(tmp_path, conventions, view)
    bench.q_slew = lambda pin, edge, value: slew
    with pytest.raises(ConstraintError, match="expected Q slew of the arc from D .* is not positive"):
        constraints.setup_transient(bench, "s", Point(40 * PS, 5 * PS, "rise"), 0.0, FLAT)


# ----------------------------------------------------------------------
# Bracket check of a table's reading
# ----------------------------------------------------------------------
LIMITS = {"setup": 123.4 * PS, "hold": -56.7 * PS, "pulse": 150 * PS}


def bracket_of(tmp_path, conventions, view, check, moved):
    """The bracket check of a reading that lies moved bounds above the stand-in's limit."""
    stand_in = StandIn(setup=LIMITS["setup"], hold=LIMITS["hold"], width=LIMITS["pulse"])
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    key = checkgrid.Key(check, "high" if check == "pulse" else "rise", 40 * PS, None if check == "pulse" else 5 * PS)
    limit = LIMITS[check]
    # the reading r with r - bound(r) = limit + (moved - 1) bound(r), bound(r) = max(5 % |r|, 2 ps)
    reading = limit + moved * fit.bound(limit)
    for _ in range(50):
        reading = limit + moved * fit.bound(reading)
    tally = constraints.Tally()
    return constraints.brackets_of(bench, [(key, reading)], constraints.Flats(bench, tally), tally, "quarter")[key]


@pytest.mark.parametrize("check", ["setup", "hold", "pulse"])
@pytest.mark.parametrize("moved, holds", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_reading_moved_by_just_inside_or_past_the_bound(tmp_path, conventions, view, check, moved, holds):
    found = bracket_of(tmp_path, conventions, view, check, moved)
    assert found.holds is holds
    # past the bound above, the lower end passes; past it below, the upper end fails
    if not holds:
        assert (found.lower_passes, found.upper_passes) == ((True, True) if moved > 0 else (False, False))


def test_checks_of_every_sleep_slew_share_the_flat_of_their_d_slew(tmp_path, conventions, view):
    stand_in = StandIn(setup=LIMITS["setup"], hold=LIMITS["hold"], width=LIMITS["pulse"])
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    keys = [checkgrid.Key(check, "rise", sleep, data) for check in ("setup", "hold")
            for sleep in (40 * PS, 1500 * PS) for data in (5 * PS, 320 * PS)]
    keys += [checkgrid.Key("pulse", "high", sleep, None) for sleep in (40 * PS, 1500 * PS)]
    tally = constraints.Tally()
    flats = constraints.Flats(bench, tally)
    flats.need(keys)
    # one flat a D slew and edge, at the fastest SLEEP_B edge: D rising at 5 and 320 ps, and the pulse's
    # D at 5 ps falling
    assert sorted(flats.known, key=lambda p: (p.edge, p.data_slew)) == [
        Point(5 * PS, 5 * PS, "fall"), Point(5 * PS, 5 * PS, "rise"), Point(5 * PS, 320 * PS, "rise")]
    assert tally.transients == 3
    assert flats.of(keys[0]) == flats.of(keys[2])
    # the pulse takes the larger flat of both levels
    assert flats.of(keys[-1]) == max(flats.known[Point(5 * PS, 5 * PS, edge)] for edge in ("rise", "fall"))


# ----------------------------------------------------------------------
# Refined grids against the stand-in
# ----------------------------------------------------------------------
def test_flat_stand_in_needs_no_refinement(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn(setup=123.4 * PS, hold=-56.7 * PS, width=150 * PS))
    checks = constraints.refine_checks(bench, 5 * PS, 1500 * PS)
    assert [(grid.check, grid.edge) for grid in checks.refinement.grids] == list(constraints.GRIDS)
    assert all(grid.sleep == [5 * PS, 1500 * PS] for grid in checks.refinement.grids)
    assert len(checks.refinement.rounds) == 1 and not checks.refinement.rounds[0].misses
    setup = checks.refinement.grid("setup", "fall").table()
    assert all(abs(value - 123.4 * PS) < constraints.resolution(value) for row in setup for value in row)
    assert [item["check"] for item in checks.step_checks] == ["setup", "hold", "pulse"]
    assert all(item["quarter"] == item["step"] / 4 for item in checks.step_checks)


# The bisection ends within 0.2 ps of the limit, 0.016 of the bound of a 250 ps setup, so the
# cases stand 0.02 of the bound either side of the tenth.
@pytest.mark.parametrize("share, holds", [(0.08, True), (0.12, False), (-0.12, False)])
def test_quarter_step_may_move_a_figure_by_a_tenth_of_its_bound(tmp_path, conventions, view, share, holds):
    setup = 250 * PS
    stand_in = StandIn(setup=setup, hold=-56.7 * PS, width=150 * PS, quarter_shift=share * fit.bound(setup))
    bench = paper_bench(tmp_path, conventions, view, stand_in)
    if holds:
        checks = constraints.refine_checks(bench, 5 * PS, 1500 * PS, grids=(("setup", "rise"),))
        (item,) = checks.step_checks
        assert item["upper"] - item["lower"] == pytest.approx(0.2 * fit.bound(item["value"]))
        return
    with pytest.raises(ConstraintError, match=r"stepcheck\.r\d+\.\d/deck.sp: point setup\.rise\.s\S+: with a quarter "
                                              r"of its step \(0\.125 ps\) the figure \S+ ps moves by more than a "
                                              r"tenth of its bound"):
        constraints.refine_checks(bench, 5 * PS, 1500 * PS, grids=(("setup", "rise"),))


def test_grid_needs_two_slews(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn())
    with pytest.raises(ConstraintError, match="the slew axis .* is not a positive rising interval"):
        constraints.refine_checks(bench, 1500 * PS, 5 * PS)


def test_missing_final_level_fails_with_the_point(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn(drop=("qend",)))
    with pytest.raises(ConstraintError, match=r"measure qend of point setup\.rise\.s40\.d5\.flat0 failed"):
        constraints.characterise(bench, [Point(40 * PS, 5 * PS, "rise")])


def test_q_away_from_its_old_level_fails(tmp_path, conventions, view):
    bench = paper_bench(tmp_path, conventions, view, StandIn(q0_shift=0.5))
    with pytest.raises(ConstraintError, match=r"point setup\.rise\.s40\.d5\.flat0: Q sits at 0\.500 V"):
        constraints.characterise(bench, [Point(40 * PS, 5 * PS, "rise")])


def test_unknown_bench_fails(tmp_path, conventions, view):
    with pytest.raises(ConstraintError, match="bench recovery"):
        constraints.characterise(paper_bench(tmp_path, conventions, view, StandIn()), [Point(5 * PS, 5 * PS, "rise")],
                                 ("setup", "recovery"))


def test_view_without_a_latch_fails():
    inverter = kit.read_cells("tt", [INV_1])[INV_1]
    with pytest.raises(ConstraintError, match=f"{INV_1} has no latch group"):
        constraints.latch_pins(inverter)


def test_latch_pins_from_the_kit(view):
    assert constraints.latch_pins(view) == constraints.LatchPins("D", "SLEEP_B", "Q")


def test_fit_records_the_push_out_beside_the_checks(tmp_path, conventions, view, monkeypatch):
    bench = paper_bench(tmp_path, conventions, view, StandIn(setup=123.4 * PS, hold=-56.7 * PS))
    monkeypatch.setattr(constraints, "prepare", lambda *args: bench)
    monkeypatch.setattr(flow, "q_slews", lambda *args: None)
    setup = SimpleNamespace(view=view, copy=SimpleNamespace(path=tmp_path / "latch.spice"))
    arcs = [{"related": pin, "output": "Q", "knots": [5 * PS, 40 * PS], "written": {"slew_top": top}}
            for pin, top in (("D", 1500 * PS), ("SLEEP_B", 1200 * PS))]
    result = {"cells": {LATCH: {"arcs": arcs}}}
    flow.latch_checks("tt", {LATCH: setup}, result, tmp_path, None, None)
    entry = result["cells"][LATCH]["constraints"]
    assert entry["degrade"] == 0.10
    # the grids reach the top of the cell's written slew axis, the lower of its arcs'
    assert entry["setup_falling"]["rise"]["index_1"] == [5 * PS, 1200 * PS]
    assert entry["hold_falling"]["fall"]["index_2"] == [5 * PS, 1200 * PS]
    assert len(entry["setup_falling"]["rise"]["values"]) == 2
    assert entry["min_pulse_width"]["index_1"] == [5 * PS, 1200 * PS]
    assert entry["refinement"][-1]["misses"] == []
    assert emit.checks_status(entry) is None


def latch_result(tmp_path, view, bench, monkeypatch):
    monkeypatch.setattr(constraints, "prepare", lambda *args: bench)
    monkeypatch.setattr(flow, "q_slews", lambda *args: None)
    setup = SimpleNamespace(view=view, copy=SimpleNamespace(path=tmp_path / "latch.spice"))
    arcs = [{"related": pin, "output": "Q", "knots": [5 * PS, 40 * PS], "written": {"slew_top": 1500 * PS}}
            for pin in ("D", "SLEEP_B")]
    result = {"cells": {LATCH: {"arcs": arcs}}}
    flow.latch_checks("ff", {LATCH: setup}, result, tmp_path, None, None)
    return result["cells"][LATCH]["constraints"]


def test_pulse_that_stores_at_zero_width_leaves_the_checks_out(tmp_path, conventions, view, monkeypatch):
    # a pulse whose threshold crossings meet already stores D (seen at ff with 1.5 ns edges): the
    # bisection has no failing lower end, so the fit records why and the writer leaves the cell out
    bench = paper_bench(tmp_path, conventions, view, StandIn(width=-10 * PS))
    entry = latch_result(tmp_path, view, bench, monkeypatch)
    assert "refinement" not in entry and "setup_falling" not in entry
    assert re.search(r"point pulse\.\w+\.s5, bracket \[0\.000, [0-9.]+\] ps: the lower end passes", entry["failed"])
    # the deck is named from the build folder, so that a committed fit names no machine's path
    assert entry["failed"].startswith("runs/ff/")
    assert emit.checks_status(entry) == f"{emit.CHECKS_FAILED}: {entry['failed']}"


def test_a_failed_simulation_is_not_a_check_left_out(tmp_path, conventions, view, monkeypatch):
    # only a measured check that cannot be tabulated leaves the cell out; a lost measure stops the fit
    bench = paper_bench(tmp_path, conventions, view, StandIn(drop=("qend",)))
    with pytest.raises(ConstraintError, match="measure qend of point") as caught:
        latch_result(tmp_path, view, bench, monkeypatch)
    assert not isinstance(caught.value, constraints.CheckMiss)


def test_arc_without_a_written_range_leaves_the_checks_no_top():
    arcs = [{"related": "D", "output": "Q", "knots": [5 * PS], "written": None}]
    with pytest.raises(flow.FlowError, match="arc D-Q has no written range, so the check grids have no top"):
        flow.check_axis(LATCH, {"arcs": arcs})


@pytest.mark.parametrize("entry, status", [
    ({"slews": [5e-12]}, emit.CHECKS_NOT_JUDGED),
    ({"refinement": [{"misses": [{"id": "setup.rise.s80.d5"}]}]}, emit.CHECKS_MISS),
    ({"refinement": []}, emit.CHECKS_MISS),
    ({"refinement": [{"misses": [{"id": "x"}]}, {"misses": []}]}, None),
    ({"failed": "pulse.rise.s1500: the lower end passes", "refinement": [{"misses": []}]},
     f"{emit.CHECKS_FAILED}: pulse.rise.s1500: the lower end passes"),
])
def test_check_tables_that_keep_the_latch_out(entry, status):
    assert emit.checks_status(entry) == status


# ----------------------------------------------------------------------
# ngspice at tt
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge, problem", [
    ("rise", r"point setup\.rise\.s10\.d10\.flat0: Q never follows D"),
    ("fall", r"point setup\.fall\.s10\.d10\.flat0: Q sits at 0\.000 V before the edges"),
])
def test_latch_whose_q_never_moves_fails(tmp_path, edge, problem):
    bench = constraints.prepare("tt", tmp_path, netlist=CASES / "latch_stuck.spice")
    with pytest.raises(ConstraintError, match=problem):
        constraints.characterise(bench, [Point(10 * PS, 10 * PS, edge)], ("setup",))


def degrade_copy(tmp_path, pct: str) -> Path:
    """The kit's tt Liberty with the latch's setup and hold push-out set to pct."""
    text = kit.liberty_path("tt").read_text()
    start = text.index(f'cell ("{LATCH}")')
    end = text.index("\n    cell (", start)
    cell, count = re.subn(r'(timing_type : "(?:setup|hold)_falling";\s*violation_delay_degrade_pct : )[^;]*',
                          rf"\g<1>{pct}", text[start:end])
    assert count == 2
    path = tmp_path / "degrade.lib"
    path.write_text(text[:start] + cell + text[end:])
    return path


# D rises here. With D falling at tt (5 and 40 ps slews) setup is set where
# Q stops reaching its new level, and 10 and 20 % gave the same interval.
def test_larger_push_out_gives_a_smaller_setup(tmp_path):
    point = Point(5 * PS, 5 * PS, "rise")
    kit_bench = constraints.prepare("tt", tmp_path / "build")
    kit_bench.folder = tmp_path / "pct10"
    wide = kit.read_degrade_pct("tt", LATCH, path=degrade_copy(tmp_path, "20")) / 100
    wide_bench = dataclasses.replace(kit_bench, degrade=wide, folder=tmp_path / "pct20")
    assert (kit_bench.degrade, wide_bench.degrade) == (0.10, 0.20)

    (narrow_setup,) = constraints.characterise(kit_bench, [point], ("setup",)).figures
    (wide_setup,) = constraints.characterise(wide_bench, [point], ("setup",)).figures
    assert wide_setup.flat == narrow_setup.flat
    assert wide_setup.bracket == narrow_setup.bracket

    # both walk the same probes, so a resolved move ends below the other's failing end
    assert wide_setup.upper <= narrow_setup.lower
    assert wide_setup.value < narrow_setup.value


def test_sweep_agrees_with_the_bisection(tmp_path):
    bench = constraints.prepare("tt", tmp_path / "build")
    check = constraints.cross_check(bench, Point(10 * PS, 10 * PS, "fall"))
    found = check.figure
    assert check.first - check.step < found.upper and found.lower < check.first
    assert found.upper - found.lower < constraints.resolution(found.value)
    assert sum(check.verdicts.values()) >= 1 and not all(check.verdicts.values())


def test_refined_setup_agrees_with_the_sweep(tmp_path):
    # One setup figure of the committed refined fit at tt, against a coarse sweep of
    # separations at the same point, with the same step rule and flat delay.
    cell = json.loads((Path(constraints.__file__).parent / "coefficients" / "tt" / f"{LATCH}.json").read_text())
    cell = cell["fit"]
    figures = [f for f in cell["constraints"]["figures"] if f["bench"] == "setup" and f["edge"] == "fall"
               and f["sleep_slew"] == 5e-12 and f["data_slew"] == 5e-12]
    assert len(figures) == 1
    figure = figures[0]
    bench = constraints.prepare("tt", tmp_path / "build")
    bench.q_slew = flow.q_slews(LATCH, cell, bench.pins.output, bench.load)
    point = Point(5e-12, 5e-12, "fall")
    step = constraints.SWEEP_STEP
    verdicts = constraints.sweep(bench, point, figure["flat"], constraints.separations(*figure["bracket"], step),
                                 constraints.Tally())
    lower, upper = figure["interval"]
    first = constraints.sweep_agrees(lower, upper, verdicts, step, "sweep")
    assert first - step < upper and lower < first


# ----------------------------------------------------------------------
# Cost record and report
# ----------------------------------------------------------------------
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import constraint_cost  # noqa: E402


def stand_in_record(tmp_path, conventions, view) -> dict:
    bench = paper_bench(tmp_path, conventions, view, StandIn(setup=123.4 * PS, hold=-56.7 * PS))
    outcome = constraints.characterise(bench, constraints.grid())
    check = constraints.cross_check(bench, constraint_cost.CHECK_POINT)
    entry = {"command": "case", "commit": "case", "date": "case", "machine": "case", "cores": "2-5",
             "ngspice": "case", "jobs": 4, "note": "", "netlist": "latch.spice",
             **constraint_cost.figures(bench, outcome, outcome, check, 1.0, 1.0)}
    return json.loads(json.dumps(entry))


def test_report_of_a_stand_in_run(tmp_path, conventions, view):
    entry = stand_in_record(tmp_path, conventions, view)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(entry))
    text = constraint_cost.report([constraint_cost.load(path)], "case")
    assert re.search(r"^\| 5 \| 40 \| 300\.0 \| 300\.0 \| 123\.\d\d \(0\.\d\d\) \|", text, re.MULTILINE)
    assert re.search(r"^\| 320 \| 150\.\d\d \(0\.\d\d\) \|", text, re.MULTILINE)
    assert "| 1 | tt | setup.fall.s10.d10 | 20 |" in text
    assert "Corners ss and ff were not run on the fixed grid." in text
    assert "## 7. Refined grids" not in text


def test_report_of_a_refined_stand_in_run(tmp_path, conventions, view):
    fixed = tmp_path / "tt.json"
    fixed.write_text(json.dumps(stand_in_record(tmp_path, conventions, view)))
    bench = paper_bench(tmp_path, conventions, view, StandIn(setup=123.4 * PS, hold=-56.7 * PS, width=150 * PS))
    checks = constraints.refine_checks(bench, 5 * PS, 1500 * PS)
    entry = flow.constraint_entry(checks, bench.pins)
    record = {"command": "case", "commit": "case", "date": "case", "machine": "case", "cores": "2-6",
              "ngspice": "case", "jobs": 5, "note": "",
              **constraint_cost.refined_fields(checks, entry, "tt", 5 * PS, 1500 * PS, 12.0, 3.0)}
    refined = tmp_path / "tt_refined.json"
    refined.write_text(json.dumps(record))
    text = constraint_cost.report([constraint_cost.load(fixed), constraint_cost.load(refined)], "case")
    assert "## 7. Refined grids" in text
    assert ("| R1 | tt | 5 to 1500 | setup rise 2 x 2, setup fall 2 x 2, hold rise 2 x 2, hold fall 2 x 2, "
            "pulse 2 | 1 | 50 |") in text
    # twelve midpoints of each 2 x 2 grid, two of the pulse grid
    assert "| 1 | 50 | 0 (0) | - | - |" in text
    # a record whose last round still misses, or that lacks a field, fails
    record["refinement"][-1]["misses"] = [{"id": "setup.rise.s86.6.d5", "share": None}]
    refined.write_text(json.dumps(record))
    with pytest.raises(constraint_cost.CostError, match="the last round of the refinement has misses"):
        constraint_cost.load(refined)
    del record["tally"]
    refined.write_text(json.dumps(record))
    with pytest.raises(constraint_cost.CostError, match="the record has no tally"):
        constraint_cost.load(refined)


@pytest.mark.parametrize("garble, problem", [
    (lambda entry: entry.pop("sweep"), "the record has no sweep"),
    (lambda entry: entry["figures"][0].pop("interval"), "has no interval"),
    (lambda entry: entry["figures"][0].update(value=float("nan")), "is not finite"),
    (lambda entry: entry["pulse"].pop("4e-11"), "picked no pulse width for SLEEP_B 40 ps"),
])
def test_garbled_record_fails(tmp_path, conventions, view, garble, problem):
    entry = stand_in_record(tmp_path, conventions, view)
    garble(entry)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(constraint_cost.CostError, match=problem):
        constraint_cost.report([constraint_cost.load(path)], "case")
