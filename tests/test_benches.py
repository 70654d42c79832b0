# ----------------------------------------------------------------------
# test_benches.py  Settling limit and side-state pick of the benches
# ----------------------------------------------------------------------
import pytest

from iffy_effort import benches, kit
from iffy_effort.benches import BenchError, Point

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
