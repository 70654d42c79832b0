# ----------------------------------------------------------------------
# test_enable.py  Enable arc of the latch on its own bench
# ----------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from conftest import approx
from iffy_effort import benches, kit, logic, spice
from iffy_effort.benches import ArcSpec, BenchError, EnableJob, Point
from iffy_effort.spice import Deck

CASES = Path(__file__).parent / "cases"
WAVEFORM = Path(__file__).resolve().parent.parent / "src" / "iffy_effort" / "templates" / "driver_waveform.txt"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
INV_1 = "sky130_fd_sc_hd__inv_1"
ARC = ArcSpec(LATCH, "SLEEP_B", "Q", "non_unate", [{"D": 1}, {"D": 0}])
EDGES = [("rise", 1), ("fall", 0)]
VDD = 1.8


@pytest.fixture(scope="module")
def tt():
    return kit.read_conventions("tt")


@pytest.fixture(scope="module")
def view():
    return kit.read_cells("tt", [LATCH])[LATCH]


def expect(slew: float, load: float) -> tuple[float, float]:
    return 0.3e-9 + 0.4 * slew, 0.1e-9


# ----------------------------------------------------------------------
# The arc and its deck
# ----------------------------------------------------------------------

def test_enable_arc_of_the_latch_and_none_elsewhere():
    views = kit.read_cells("tt", [LATCH, INV_1])
    arcs = logic.enable_arcs(views[LATCH])
    assert [(a.related_pin, a.output, a.timing_type, a.timing_sense) for a in arcs] == [
        ("SLEEP_B", "Q", "rising_edge", "non_unate")]
    assert arcs[0].side_states == [{"D": 1}, {"D": 0}]
    assert logic.enable_arcs(views[INV_1]) == []


def test_enable_edges_follow_the_data_in_both_orders():
    assert benches.enable_edges(ARC, "D") == EDGES
    swapped = ArcSpec(LATCH, "SLEEP_B", "Q", "non_unate", [{"D": 0}, {"D": 1}])
    assert benches.enable_edges(swapped, "D") == [("fall", 0), ("rise", 1)]
    for bad in ([{"D": 1}, {"D": 1}], [{"D": 1}], [{"SLEEP_B": 1}, {"D": 0}]):
        with pytest.raises(BenchError, match="side states|two side states"):
            benches.enable_edges(ArcSpec(LATCH, "SLEEP_B", "Q", "non_unate", bad), "D")


def test_enable_times_close_move_and_open_in_order(tt):
    times = benches.enable_times(tt, "rise")
    closed = benches.START + benches.ENABLE_CLOSE_SLEW * benches.edge_length(tt, "fall")
    assert times.data == approx(closed + benches.ENABLE_HOLD)
    assert times.open > times.data + benches.ENABLE_SETTLE
    values = [float(v) for v in benches.enable_source(tt, VDD, times, 40e-12).split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0.0, VDD) and pairs[-1][1] == VDD
    assert all(b[0] > a[0] for a, b in zip(pairs, pairs[1:]))
    assert any(abs(time - times.open) < 1e-15 and volts == 0.0 for time, volts in pairs)
    with pytest.raises(BenchError, match="opens on rise or fall"):
        benches.enable_times(tt, "high")


def test_enable_deck_refuses_a_cell_without_a_latch(tmp_path, tt):
    inverter = kit.read_cells("tt", [INV_1])[INV_1]
    with pytest.raises(BenchError, match=f"{INV_1} has no latch enabled by SLEEP_B"):
        benches.enable_deck("case", tmp_path, "tt", tt, inverter, kit.subckt(INV_1), ARC,
                            [Point("p0", 40e-12, 2e-15)], "* header", expect)


# ----------------------------------------------------------------------
# Levels of a run
# ----------------------------------------------------------------------

def good_levels() -> dict[str, float]:
    return {"h0": 0.001, "h1": VDD - 0.001, "v0_1": VDD, "v1_1": 0.0,
            "d0_rise": 250e-12, "s0_rise": 50e-12, "d1_fall": 300e-12, "s1_fall": 60e-12}


def test_enable_values_take_each_edge_from_its_own_latch(tt):
    got = benches.enable_values({"p0": good_levels()}, Point("p0", 40e-12, 2e-15), EDGES, VDD, tt, "case")
    assert got == {"rise": (250e-12, 50e-12 / tt.slew_derate, 0), "fall": (300e-12, 60e-12 / tt.slew_derate, 1)}


@pytest.mark.parametrize("name, value, words", [
    ("h0", 0.02 * VDD + 0.01, "state 0 output sits at .* not at its old level 0.000 V"),
    ("h1", VDD * 0.98 - 0.01, "state 1 output sits at .* not at its old level 1.800 V"),
    ("v0_1", 0.0, "state 0 output sits at 0.000 V at the end of its window"),
    ("v1_1", VDD, "state 1 output sits at 1.800 V at the end of its window"),
])
def test_a_latch_that_does_not_move_or_hold_fails_naming_the_point(tt, view, name, value, words):
    got = {**good_levels(), name: value}
    with pytest.raises(BenchError, match=f"case: point p7 {words}"):
        benches.enable_values({"p7": got}, Point("p7", 40e-12, 2e-15), EDGES, VDD, tt, "case")
    job = EnableJob("latch/SLEEP_B-Q", Path("."), "tt", tt, view, kit.subckt(LATCH), ARC, [], "", expect)
    if name.startswith("h"):
        with pytest.raises(BenchError, match="p7"):
            job.unsettled(got, Point("p7", 40e-12, 2e-15))
    else:
        assert "p7" in job.unsettled(got, Point("p7", 40e-12, 2e-15))


def test_levels_just_inside_their_tolerance_pass(tt):
    limit = benches.SETTLE_TOLERANCE * VDD
    got = {**good_levels(), "h0": limit * 0.999, "h1": VDD - limit * 0.999, "v0_1": VDD - limit * 0.999}
    assert benches.enable_values({"p0": got}, Point("p0", 40e-12, 2e-15), EDGES, VDD, tt, "case")


# ----------------------------------------------------------------------
# One point against a deck written apart from the bench
# ----------------------------------------------------------------------

def driver_edge(start: float, slew: float, rising: bool, tt) -> list[tuple[float, float]]:
    rows = [line.split() for line in WAVEFORM.read_text().splitlines() if line.strip() and not line.startswith("*")]
    times = [float(time) for time, _ in rows]
    shares = [float(share) for _, share in rows]
    low, high = tt.slew_lower_threshold_pct_rise / 100, tt.slew_upper_threshold_pct_rise / 100
    scale = slew * tt.slew_derate / (times[shares.index(high)] - times[shares.index(low)])
    return [(start + (time - times[0]) * scale, (share if rising else 1 - share) * VDD)
            for time, share in zip(times, shares)]


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def test_enable_delay_against_a_direct_run(tmp_path, tt, view):
    slew, load = 40e-12, 2e-15
    netlist = kit.copy_netlist(LATCH, tmp_path / "build").path
    header = benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(None), tt.temperature)

    folder = tmp_path / "bench"
    job = EnableJob("latch/SLEEP_B-Q", folder, "tt", tt, view, kit.subckt(LATCH, path=netlist), ARC,
                    [Point("p0", slew, load)], header + "\n" + benches.include(netlist, folder), expect)
    run = benches.run_settled([job], None, 2)[0]
    bench = benches.enable_values(run.values, Point("p0", slew, load), job.edges, VDD, tt, "bench")

    direct_folder = tmp_path / "direct"
    text = benches.render((CASES / "tb_latch_enable.sp").read_text(), {
        "HEADER": header, "NETLIST": benches.include(netlist, direct_folder), "VDD": VDD, "HALF": VDD / 2,
        "LOAD": load,
        "SLEEP": pwl([(0.0, VDD)] + driver_edge(0.1e-9, 20e-12, False, tt) + driver_edge(2.5e-9, slew, True, tt)),
        "D_RISE": pwl([(0.0, 0.0)] + driver_edge(0.6e-9, 20e-12, True, tt)),
        "D_FALL": pwl([(0.0, VDD)] + driver_edge(0.6e-9, 20e-12, False, tt))})
    deck = Deck("direct", text, {"direct": ["old_rise", "old_fall", "delay_rise", "delay_fall"]}, direct_folder)
    direct = spice.run_all([deck], None, 1)[0].values["direct"]

    assert abs(direct["old_rise"]) < 0.02 * VDD and abs(direct["old_fall"] - VDD) < 0.02 * VDD
    # rise and fall differ by about 50 ps, so a swapped edge or a factor of 2 fails here
    assert bench["rise"][0] == approx(direct["delay_rise"], rel=0.005)
    assert bench["fall"][0] == approx(direct["delay_fall"], rel=0.005)
    assert not math.isclose(bench["rise"][0], bench["fall"][0], rel_tol=0.05)
