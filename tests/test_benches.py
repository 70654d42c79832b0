# ----------------------------------------------------------------------
# test_benches.py  Settling limit and side-state pick of the benches
# ----------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from iffy_effort import benches, kit, spice
from iffy_effort.benches import BenchError, Point
from conftest import approx

VOUT = 1.8
LIMIT = benches.SETTLE_TOLERANCE * VOUT
POINT = Point("p0", 40e-12, 8e-15)


@pytest.fixture(scope="module")
def conventions():
    return kit.read_conventions("tt")


def state_values(index: int, fall: float, rise: float, v_1: float = 0.0, v_2: float = VOUT) -> dict:
    # the first edge of a negative-unate arc is the falling output
    return {f"d{index}_fall": fall, f"s{index}_fall": 2 * fall, f"v{index}_1": v_1,
            f"d{index}_rise": rise, f"s{index}_rise": 2 * rise, f"v{index}_2": v_2}


def pick(conventions, states: list[dict]) -> dict:
    values = {POINT.id: {k: v for state in states for k, v in state.items()}}
    return benches.lumped_values(values, POINT, "negative_unate", len(states), VOUT, conventions, "case")


# ----------------------------------------------------------------------
# Settling before the next edge
# ----------------------------------------------------------------------
@pytest.mark.parametrize("v_1, v_2", [
    (LIMIT * 0.999, VOUT),
    (0.0, VOUT - LIMIT * 0.999),
    (-LIMIT * 0.999, VOUT + LIMIT * 0.999),
])
def test_lumped_settled_just_inside(conventions, v_1, v_2):
    got = pick(conventions, [state_values(0, 20e-12, 30e-12, v_1, v_2)])
    assert got["fall"][0] == 20e-12
    assert got["rise"][0] == 30e-12


@pytest.mark.parametrize("v_1, v_2", [
    (LIMIT * 1.001, VOUT),
    (0.0, VOUT - LIMIT * 1.001),
    (-LIMIT * 1.001, VOUT),
])
def test_lumped_unsettled_just_past(conventions, v_1, v_2):
    with pytest.raises(BenchError, match="too short"):
        pick(conventions, [state_values(0, 20e-12, 30e-12, v_1, v_2)])


@pytest.mark.parametrize("level, settled", [
    (LIMIT * 0.999, True),
    (LIMIT * 1.001, False),
    (-LIMIT * 0.999, True),
    (VOUT - LIMIT * 0.999, True),
    (VOUT - LIMIT * 1.001, False),
    (VOUT + LIMIT * 1.001, False),
    (VOUT / 2, False),
])
def test_chain_settled(level, settled):
    assert benches.chain_settled(level, VOUT) is settled


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------
@pytest.mark.parametrize("first, second, slow", [
    ((50e-12, 30e-12), (40e-12, 35e-12), {"fall": 0, "rise": 1}),
    ((40e-12, 35e-12), (50e-12, 30e-12), {"fall": 1, "rise": 0}),
])
def test_lumped_picks_the_slowest_state(conventions, first, second, slow):
    got = pick(conventions, [state_values(0, *first), state_values(1, *second)])
    for edge, column in (("fall", 0), ("rise", 1)):
        delay = max(first[column], second[column])
        assert got[edge] == (delay, 2 * delay / conventions.slew_derate, slow[edge])


def test_output_edges():
    assert benches.output_edges("negative_unate") == ("fall", "rise")
    assert benches.output_edges("positive_unate") == ("rise", "fall")
    with pytest.raises(BenchError):
        benches.output_edges("non_unate")


def test_render_needs_every_token():
    assert benches.render("r @A@ @B@", {"A": 1.5e-15, "B": "x"}) == "r 1.5e-15 x"
    with pytest.raises(BenchError, match="@C@"):
        benches.render("@C@", {})


# ----------------------------------------------------------------------
# Settling retries on inv_1 at tt
# ----------------------------------------------------------------------
# With a negligible expected output the window is the 0.1 ns floor. At a
# 40 ps input, 4 fF settles in it, 7 fF needs one doubling and 40 fF is
# still short after three (measured on this machine).
INV_1 = "sky130_fd_sc_hd__inv_1"
FF = 1e-15


def inv_1_job(folder, points) -> benches.LumpedJob:
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [INV_1])[INV_1]
    subckt = kit.subckt(INV_1)
    (folder / "cells.spice").write_text(subckt.text)
    # relative include, as the flow writes it
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
              + "\n" + benches.include(folder / "cells.spice", folder / "run"))
    arc = benches.ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])
    return benches.LumpedJob("retry", folder / "run", "tt", conventions, view, subckt, arc, points, header,
                             lambda slew, load: (0.0, 1e-12))


def test_short_window_settles_on_a_retry(tmp_path):
    job = inv_1_job(tmp_path, [Point("quick", 40e-12, 4 * FF), Point("slow", 40e-12, 7 * FF)])
    run = benches.run_settled([job], None, 1)[0]
    assert run.decks["quick"] == tmp_path / "run" / "deck.sp"
    assert run.decks["slow"] == tmp_path / "run.retry1" / "deck.sp"
    assert run.keys["quick"] != run.keys["slow"]
    assert not (tmp_path / "run.retry2").exists()
    # each transient of the retry runs twice as long after its input edge
    text = run.decks["slow"].read_text()
    stops = [float(word) for word in re.findall(r"^tran \S+ (\S+) 0 \S+$", text, re.M)]
    doubled = benches.settle_wait(Point("slow", 40e-12, 7 * FF, window=2.0), job.conventions, job.expect)
    assert doubled == approx(2 * benches.SETTLE_FLOOR)
    assert len(stops) == 2
    for stop, edge in zip(stops, ("rise", "fall")):
        end = benches.START + 40e-12 * benches.edge_length(job.conventions, edge)
        assert stop - 5e-12 - end == approx(doubled, rel=1e-5)
    assert "point quick" not in text
    got = benches.lumped_values(run.values, Point("slow", 40e-12, 7 * FF), "negative_unate", 1, VOUT,
                                job.conventions, "case")
    assert got["fall"][0] < got["rise"][0]


def test_window_that_never_suffices_fails_after_three_doublings(tmp_path):
    point = Point("never", 40e-12, 40 * FF)
    job = inv_1_job(tmp_path, [point])
    last = benches.settle_wait(Point("never", 40e-12, 40 * FF, window=8.0), job.conventions, job.expect)
    with pytest.raises(BenchError) as error:
        benches.run_settled([job], None, 1)
    message = str(error.value)
    assert str(tmp_path / "run.retry3" / "deck.sp") in message
    assert "point never" in message
    assert "after 3 doublings" in message
    assert f"last window {last * 1e9:.3f} ns" in message
    assert not (tmp_path / "run.retry4").exists()


def fake_results(values, failed):
    def run_all(decks, cache, workers):
        return [spice.Result(deck, "key", "", False, values, failed) for deck in decks]
    return run_all


def test_settled_point_with_a_failed_measure_fails(tmp_path, monkeypatch):
    job = inv_1_job(tmp_path, [Point("p0", 40e-12, 4 * FF)])
    settled = {"p0": {"v0_1": 0.0, "v0_2": VOUT, "s0_fall": 1e-11, "d0_rise": 1e-11, "s0_rise": 1e-11}}
    monkeypatch.setattr(spice, "run_all", fake_results(settled, {"p0": {"d0_fall": ""}}))
    with pytest.raises(BenchError, match="measure d0_fall of point p0 failed"):
        benches.run_settled([job], None, 1)


def test_failed_settling_level_fails(tmp_path, monkeypatch):
    job = inv_1_job(tmp_path, [Point("p0", 40e-12, 4 * FF)])
    values = {"p0": {"v0_1": 0.0, "d0_fall": 1e-11, "s0_fall": 1e-11, "d0_rise": 1e-11, "s0_rise": 1e-11}}
    monkeypatch.setattr(spice, "run_all", fake_results(values, {"p0": {"v0_2": ""}}))
    with pytest.raises(BenchError, match="measure v0_2 of point p0 failed"):
        benches.run_settled([job], None, 1)


# ----------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------
def test_driver_waveform_is_the_signoff_one():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "iffy_effort.toml").read_text())
    assert [tuple(point) for point in config["models"]["waveform"]] == benches.driver_waveform()


@pytest.mark.parametrize("text, problem", [
    ("0 0\n1 0.5\n", "share 0 to share 1"),
    ("0 0.1\n1 1\n", "share 0 to share 1"),
    ("0 0\n1 0.6\n1 1\n", "must both rise"),
    ("0 0\n0.5 0.7\n0.6 0.5\n1 1\n", "must both rise"),
    ("0 0\n0.5 x\n1 1\n", "cannot read"),
    ("0 0\n", "share 0 to share 1"),
])
def test_garbled_driver_waveform_fails(text, problem):
    with pytest.raises(BenchError, match=problem):
        benches.driver_waveform(text)


def test_edge_offsets_by_hand(conventions):
    # a shape whose 20 % and 80 % points lie 3 time units apart
    shape = [(0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (4.0, 0.8), (6.0, 1.0)]
    rise = benches.edge_offsets(conventions, "rise", shape)
    assert rise == [(approx(t / 3), share) for t, share in
                    [(0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (4.0, 0.8), (6.0, 1.0)]]

    # the falling edge runs from 80 % to 20 % of the rail, shares 0.2 to 0.8 again
    fall = benches.edge_offsets(conventions, "fall", shape)
    assert [offset for offset, _ in fall] == [approx(t / 3) for t in (0.0, 1.0, 2.0, 4.0, 6.0)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_values_cross_the_thresholds_one_slew_apart(conventions, edge):
    # the PWL of the committed shape at a 40 ps slew, read back by hand
    slew = 40e-12
    words = [float(word) for word in benches.edge_values(conventions, VOUT, 50e-12, slew, edge).split()]
    points = list(zip(words[0::2], words[1::2]))
    rest, top = (0.0, VOUT) if edge == "rise" else (VOUT, 0.0)
    assert points[0] == (0.0, rest) and points[1] == (approx(50e-12), rest)
    assert points[-1][1] == top

    def crossing(level):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        raise AssertionError(f"no crossing of {level}")

    low, high = crossing(0.2 * VOUT), crossing(0.8 * VOUT)
    assert (high - low if edge == "rise" else low - high) == approx(slew, rel=1e-4)
    assert points[-1][0] - 50e-12 == approx(slew * benches.edge_length(conventions, edge), rel=1e-6)


def test_edge_values_refuse_a_zero_slew(conventions):
    with pytest.raises(benches.BenchError, match="does not rise in time"):
        benches.edge_values(conventions, VOUT, 50e-12, 0.0, "rise")


def test_edge_values_refuse_an_unknown_edge(conventions):
    with pytest.raises(benches.BenchError, match="not 'up'"):
        benches.edge_values(conventions, VOUT, 50e-12, 40e-12, "up")


# ----------------------------------------------------------------------
# Transients that ngspice gives up
# ----------------------------------------------------------------------
class FakeJob:
    """Two points whose levels settle; a deck's results come from the test."""

    def __init__(self, tmp_path, conventions):
        self.folder = tmp_path / "run"
        self.conventions = conventions
        self.points = [Point("p0", 40e-12, 4 * FF), Point("p1", 40e-12, 8 * FF, step=1e-12)]
        self.decks = []

    def deck(self, points, attempt):
        deck = spice.Deck(f"fake{attempt}", "", {}, benches.retry_folder(self.folder, attempt), may_fail=True)
        self.decks.append(list(points))
        return deck

    def levels(self, point):
        return ["v0_1"]

    def unsettled(self, got, point):
        return None if got["v0_1"] == 0.0 else f"point {point.id} sits at {got['v0_1']} V"

    def wait(self, point):
        return 1e-9

    def step(self, point):
        return point.step or benches.output_step(30e-12)


def fake_runs(monkeypatch, outcomes):
    """outcomes[attempt] maps a point id to 'ok', 'short' (not settled) or 'aborted'."""
    calls = []

    def run_all(decks, cache, workers):
        results = []
        for deck in decks:
            attempt = len(calls)
            calls.append(deck)
            result = spice.Result(deck, f"key{attempt}", "", False)
            for point, outcome in outcomes[attempt].items():
                if outcome == "ok":
                    result.values[point] = {"v0_1": 0.0, "d0_rise": 1e-11}
                elif outcome == "short":
                    result.values[point] = {"v0_1": 0.9}
                    result.failed[point] = {"d0_rise": ""}
                else:
                    result.values[point] = {}
                    result.failed[point] = {"v0_1": "", "d0_rise": ""}
                    result.aborted = "doAnalyses: TRAN:  Timestep too small; tran simulation(s) aborted"
            results.append(result)
        return results
    monkeypatch.setattr(spice, "run_all", run_all)


def test_aborted_point_runs_again_at_half_its_step(tmp_path, monkeypatch, conventions):
    job = FakeJob(tmp_path, conventions)
    fake_runs(monkeypatch, [{"p0": "ok", "p1": "aborted"}, {"p1": "ok"}])
    run = benches.run_settled([job], None, 1)[0]
    assert [p.id for p in job.decks[1]] == ["p1"]
    assert job.decks[1][0].step == approx(0.5e-12)
    assert job.decks[1][0].halvings == 1
    assert run.keys == {"p0": "key0", "p1": "key1"}


def test_aborted_point_without_its_own_step_halves_the_bench_step(tmp_path, monkeypatch, conventions):
    job = FakeJob(tmp_path, conventions)
    fake_runs(monkeypatch, [{"p0": "aborted", "p1": "ok"}, {"p0": "ok"}])
    benches.run_settled([job], None, 1)
    assert job.decks[1][0].step == approx(benches.output_step(30e-12) / 2)


def test_aborted_point_fails_after_its_last_halving(tmp_path, monkeypatch, conventions):
    job = FakeJob(tmp_path, conventions)
    fake_runs(monkeypatch, [{"p0": "ok", "p1": "aborted"}] + [{"p1": "aborted"}] * benches.STEP_RETRIES)
    with pytest.raises(BenchError) as error:
        benches.run_settled([job], None, 1)
    message = str(error.value)
    assert "Timestep too small" in message
    assert f"point p1, after {benches.STEP_RETRIES} halvings of its step" in message
    assert f"run.retry{benches.STEP_RETRIES}/deck.sp" in message


def test_abort_that_names_no_point_fails(tmp_path, monkeypatch, conventions):
    job = FakeJob(tmp_path, conventions)
    fake_runs(monkeypatch, [{"p0": "ok", "p1": "ok"}])
    original = spice.run_all

    def with_abort(decks, cache, workers):
        results = original(decks, cache, workers)
        results[0].aborted = "tran simulation(s) aborted"
        return results
    monkeypatch.setattr(spice, "run_all", with_abort)
    with pytest.raises(BenchError, match="no point's level measures show which: tran simulation"):
        benches.run_settled([job], None, 1)


def test_unsettled_point_in_an_aborted_deck_doubles_its_window(tmp_path, monkeypatch, conventions):
    # p0 is stopped by ngspice, p1 only needs a longer window
    job = FakeJob(tmp_path, conventions)
    fake_runs(monkeypatch, [{"p0": "aborted", "p1": "short"}, {"p0": "ok", "p1": "ok"}])
    benches.run_settled([job], None, 1)
    retried = {point.id: point for point in job.decks[1]}
    assert (retried["p0"].halvings, retried["p0"].window) == (1, 1.0)
    assert (retried["p1"].halvings, retried["p1"].window) == (0, 2.0)
    assert retried["p1"].step == 1e-12


# ----------------------------------------------------------------------
# Model section in place of .lib FILE SECTION
# ----------------------------------------------------------------------
def write_library(folder, body: str):
    (folder / "models").mkdir(exist_ok=True)
    (folder / "models" / "fet_tt.spice").write_text("* fet\n")
    (folder / "models" / "fet_ss.spice").write_text("* fet\n")
    path = folder / "models.lib.spice"
    path.write_text(body)
    return path


LIBRARY = """* two sections
.lib tt
.param corner_factor=1
* a comment
.include models/fet_tt.spice
.endl tt
.LIB ss
.param corner_factor=2
.include "models/fet_ss.spice"
.ENDL ss
"""


def test_model_section_keeps_its_own_lines_with_absolute_includes(tmp_path):
    path = write_library(tmp_path, LIBRARY)
    got = benches.model_section(path, "ss").splitlines()
    assert got[1:] == [".param corner_factor=2", f'.include "{(tmp_path / "models" / "fet_ss.spice").resolve()}"']
    assert "fet_tt" not in benches.model_section(path, "ss")
    assert "corner_factor=1" in benches.model_section(path, "tt")


@pytest.mark.parametrize("body, problem", [
    (LIBRARY, "no section ff"),
    (".lib ff\n.param a=1\n", "has no .endl"),
    (".lib ff\n.lib other.spice tt\n.endl ff\n", "neither .param nor .include"),
    (".lib ff\n.include models/missing.spice\n.endl ff\n", "missing.spice is missing"),
])
def test_garbled_model_section_fails(tmp_path, body, problem):
    path = write_library(tmp_path, body)
    with pytest.raises(BenchError, match=problem):
        benches.model_section(path, "ff")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        benches.model_section(tmp_path / "nokit.lib.spice", "tt")


def test_model_section_gives_the_results_of_the_lib_line(tmp_path):
    """One inverter point, once under `.lib FILE tt` and once under the section's own lines."""
    netlist = kit.copy_netlist("sky130_fd_sc_hd__inv_1", tmp_path / "build").path
    logs = []
    for label, models in (("lib", f'.lib "{kit.model_lib_path()}" tt'),
                          ("section", benches.model_section(kit.model_lib_path(), "tt"))):
        folder = tmp_path / label
        spice.prepare_folder(folder)
        (folder / "deck.sp").write_text(
            f"* inverter\n{models}\n.temp 25\n.include \"{netlist}\"\n"
            "vpwr VPWR 0 1.8\nvgnd VGND 0 0\nvin a 0 pwl(0 0 50p 0 90p 1.8)\n"
            "x1 a VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1\nc1 y 0 5f\n"
            ".control\ntran 1p 400p\nmeas tran d trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
            'echo "iffy p0 d $&d"\nquit\n.endc\n.end\n')
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        logs.append(re.findall(r"^iffy p0 d (\S+)$", run.stdout, re.MULTILINE))
    assert logs[0] and logs[0] == logs[1]


# ----------------------------------------------------------------------
# Each edge from its operating point
# ----------------------------------------------------------------------
# lpflow_isobufsrc_4 SLEEP to X rises later the longer the cell has rested
# since SLEEP rose: 57.65, 58.68, 59.54, 60.25, 60.76 and 61.14 ps after
# 0.1, 0.5, 2, 8, 30 and 100 ns at tt with a 14.1 ps input on its C-only
# extraction, and 62.21 ps from the operating point with SLEEP high (runs
# on this machine). So each edge starts from its own operating point, and
# the window after it must not move the result.
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def test_edge_does_not_depend_on_the_window_before_it(tmp_path):
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [ISOBUF])[ISOBUF]
    copy = kit.copy_netlist(ISOBUF, tmp_path / "build")
    subckt = kit.subckt(ISOBUF, path=copy.path)
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
              + f'\n.include "{copy.path.resolve()}"')
    arc = benches.ArcSpec(ISOBUF, "SLEEP", "X", "negative_unate", [{"A": 1}])
    got = {}
    for window in (1.0, 4.0):
        job = benches.LumpedJob(f"window{window}", tmp_path / f"w{window}", "tt", conventions, view, subckt, arc,
                                [Point("p0", 14.142e-12, 0.2 * FF, window=window)], header,
                                lambda slew, load: (0.0, 30e-12))
        run = benches.run_settled([job], None, 1)[0]
        got[window] = benches.lumped_values(run.values, Point("p0", 14.142e-12, 0.2 * FF), arc.sense, 1, VOUT,
                                            conventions, "case")
    for edge in ("rise", "fall"):
        short, long = got[1.0][edge][0], got[4.0][edge][0]
        assert abs(short - long) < 0.01 * max(0.05 * long, 2e-12), (edge, short, long)


# ----------------------------------------------------------------------
# Window and step from the expected output
# ----------------------------------------------------------------------
def test_input_tail_by_hand(conventions):
    # the committed driver edge runs 2.8159 slews and crosses 50 % at 0.9464
    assert benches.input_tail(conventions) == approx(2.8159 - 0.9464, rel=1e-4)


def test_settle_wait_by_hand(conventions):
    point = Point("p0", 40e-12, 8 * FF)
    tail = benches.input_tail(conventions)
    want = benches.SETTLE_MARGIN * (150e-12 + benches.SETTLE_TAIL * 120e-12) - 40e-12 * tail
    assert benches.settle_wait(point, conventions, lambda slew, load: (150e-12, 120e-12)) == approx(want)
    doubled = Point("p0", 40e-12, 8 * FF, window=2.0)
    assert benches.settle_wait(doubled, conventions, lambda slew, load: (150e-12, 120e-12)) == approx(2 * want)


def test_settle_wait_floor_just_past(conventions):
    # an expected output whose window lands just either side of the floor
    point = Point("p0", 40e-12, 8 * FF)
    tail = benches.input_tail(conventions)
    slew = (benches.SETTLE_FLOOR + 40e-12 * tail) / (benches.SETTLE_MARGIN * benches.SETTLE_TAIL)
    above = benches.settle_wait(point, conventions, lambda s, l: (0.0, slew * 1.001))
    below = benches.settle_wait(point, conventions, lambda s, l: (0.0, slew * 0.999))
    assert above > benches.SETTLE_FLOOR
    assert below == benches.SETTLE_FLOOR


@pytest.mark.parametrize("expected", [(float("nan"), 1e-11), (0.0, 0.0), (0.0, float("inf")), (1e-11, -1e-12)])
def test_settle_wait_refuses_a_garbled_expectation(conventions, expected):
    with pytest.raises(BenchError, match="give no window"):
        benches.settle_wait(Point("p0", 40e-12, 8 * FF), conventions, lambda s, l: expected)


def test_output_step_floor_just_past():
    edge = benches.STEP_FLOOR * benches.STEPS_PER_EDGE
    assert benches.output_step(edge * 1.001) == approx(edge * 1.001 / benches.STEPS_PER_EDGE)
    assert benches.output_step(edge * 1.001) > benches.STEP_FLOOR
    assert benches.output_step(edge * 0.999) == benches.STEP_FLOOR
    assert benches.output_step(600e-12) == approx(10e-12)


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_output_step_refuses_a_garbled_slew(slew):
    with pytest.raises(BenchError, match="not positive"):
        benches.output_step(slew)


def test_point_step_keeps_its_own():
    expect = lambda s, l: (1e-10, 600e-12)
    assert benches.point_step(Point("p0", 40e-12, 8 * FF), expect) == approx(10e-12)
    assert benches.point_step(Point("p0", 40e-12, 8 * FF, step=1e-12), expect) == 1e-12


# inv_1 at tt, 40 ps into 9.69 fF, reaches 2 % of its rail 227.7 ps after its
# input edge ends (first full fit of the eight cells). With the probe figures
# of that fit the window is 506 ps; with 0.4 of them it is 170 ps, short once.
INV_1_PROBE = (2.29367e-10, 2.42618e-10, 2.42144e-15)


@pytest.mark.parametrize("scale, attempts", [(1.0, 0), (0.4, 1)])
def test_probe_window_settles_or_retries_once(tmp_path, scale, attempts):
    from iffy_effort import flow
    delay8, slew8, cin = INV_1_PROBE
    expect = flow.expected_output(scale * delay8, scale * slew8, cin)
    job = inv_1_job(tmp_path, [Point("p0", 40e-12, 9.69 * FF)])
    job.expect = expect
    run = benches.run_settled([job], None, 1)[0]
    assert run.decks["p0"] == benches.retry_folder(tmp_path / "run", attempts) / "deck.sp"
    assert not benches.retry_folder(tmp_path / "run", attempts + 1).exists()


def test_save_line_keeps_the_measured_nodes_once():
    measures = ("meas tran d0 trig v(rel) val=0.9 rise=1 targ v(out0) val=0.9 fall=1\n"
                "meas tran v0 find v(out0) at=1e-9\nmeas tran d1 trig v(rel) val=0.9 rise=1 targ v(x1/Y) val=0.9 fall=1")
    assert benches.save_line(measures) == "save v(rel) v(out0) v(x1/Y)"


def test_save_line_without_a_node_fails():
    with pytest.raises(BenchError, match="read no node"):
        benches.save_line("echo nothing\n")


# ----------------------------------------------------------------------
# Decks split into parts for an idle worker
# ----------------------------------------------------------------------
def test_lone_deck_splits_for_two_workers():
    assert benches.split_counts([10.0], [9], 2) == [2]
    assert benches.split_counts([10.0], [9], 1) == [1]


def test_deck_at_its_share_stays_whole_and_one_just_past_splits():
    # share = (6 + 6) / 2 = 6: a deck at its share is whole
    assert benches.split_counts([6.0, 6.0], [4, 4], 2) == [1, 1]
    # share = (6.01 + 5.99) / 2 = 6: the dearer deck is just past it
    assert benches.split_counts([6.01, 5.99], [4, 4], 2) == [2, 1]
    assert benches.split_counts([5.99, 6.01], [4, 4], 2) == [1, 2]


def test_parts_never_exceed_the_points_or_the_workers():
    assert benches.split_counts([100.0, 1.0], [1, 3], 4) == [1, 1]
    assert benches.split_counts([100.0, 1.0], [50, 3], 4) == [4, 1]


@pytest.mark.parametrize("costs, points, problem", [
    ([1.0, 2.0], [3], "2 deck costs for 1 decks"),
    ([float("nan")], [3], "not a positive number"),
    ([0.0], [3], "not a positive number"),
])
def test_garbled_deck_costs_fail(costs, points, problem):
    with pytest.raises(BenchError, match=problem):
        benches.split_counts(costs, points, 2)


def test_points_are_dealt_in_turn():
    assert benches.split_points(list("abcde"), 2) == [list("ace"), list("bd")]
    with pytest.raises(BenchError, match="cannot make 3 parts"):
        benches.split_points(list("ab"), 3)


def test_part_folders_sit_beside_the_first():
    folder = benches.retry_folder(Path("runs/tt/inv_1/A-Y"), 0, 2)
    assert folder == Path("runs/tt/inv_1/A-Y.part2")
    assert benches.retry_folder(Path("runs/tt/inv_1/A-Y"), 1, 1) == Path("runs/tt/inv_1/A-Y.retry1.part1")
    assert benches.run_name("inv_1/A-Y", 1, 1) == "inv_1/A-Y.retry1.part1"


def test_split_deck_gives_the_values_of_the_whole_one(tmp_path):
    """A second simulation: the same points run whole on one worker and in parts on two."""
    points = [Point(f"p{n}", slew, load * FF)
              for n, (slew, load) in enumerate([(10e-12, 2), (40e-12, 4), (80e-12, 3), (20e-12, 6)])]
    runs = {}
    for workers in (1, 2):
        (tmp_path / f"w{workers}").mkdir()
        job = inv_1_job(tmp_path / f"w{workers}", points)
        job.expect = lambda slew, load: (30e-12, 60e-12)
        runs[workers] = benches.run_settled([job], None, workers)[0]
    assert {path.parent.name for path in runs[1].decks.values()} == {"run"}
    assert {path.parent.name for path in runs[2].decks.values()} == {"run.part1", "run.part2"}
    assert runs[2].decks["p0"].parent.name == "run.part1"
    assert runs[2].decks["p1"].parent.name == "run.part2"
    assert runs[2].values == runs[1].values
