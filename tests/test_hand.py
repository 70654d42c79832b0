# ----------------------------------------------------------------------
# test_hand.py  Fit results against hand sums and second simulations
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from iffy_effort import benches, kit, spice
from iffy_effort.benches import ArcSpec, Point
from iffy_effort.fit import Effort, Model
from iffy_effort.spice import Deck

CASES = Path(__file__).parent / "cases"
INV_1 = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
EDGES = ("rise", "fall")
PS = 1e-12
FF = 1e-15
KNOT = 10 * PS


def hand_slope(fitted, cell: str, edge: str) -> float:
    d1 = fitted.measured(cell, edge, 1.0, KNOT)["delay"]
    d8 = fitted.measured(cell, edge, 8.0, KNOT)["delay"]
    return (d8 - d1) / 7


def delay_entry(fitted, cell: str, edge: str) -> dict:
    return fitted.arc(cell)["edges"][edge]["delay"]


# ----------------------------------------------------------------------
# Corner unit tau
# ----------------------------------------------------------------------
def test_tau_by_hand(fitted):
    hand = sum(hand_slope(fitted, INV_1, edge) for edge in EDGES) / 2
    found = re.search(r"\btau = ([0-9.eE+-]+) ps\b", fitted.summary)
    assert found, "summary.txt gives no 'tau = X ps'"
    reported = float(found.group(1)) * PS
    assert reported == pytest.approx(hand, rel=0.25), (
        f"reported tau {reported / PS:.3g} ps disagrees with the hand calculation {hand / PS:.3g} ps")
    assert fitted.model["tau"] == pytest.approx(reported, rel=0.01)


def test_inv_1_mean_delay_effort_is_one(fitted):
    mean = sum(delay_entry(fitted, INV_1, edge)["g"] for edge in EDGES) / 2
    assert mean == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("cell", [INV_1, CLKINV])
@pytest.mark.parametrize("edge", EDGES)
def test_delay_slope_by_hand(fitted, cell, edge):
    # the textbook slope in h at the 10 ps knot is tau*g + m*t
    effort = delay_entry(fitted, cell, edge)["effort"]
    assert effort["slope"] + effort["m"] * KNOT == pytest.approx(hand_slope(fitted, cell, edge), rel=0.25)


# ----------------------------------------------------------------------
# Logical effort of lpflow_clkinvkapwr_2
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge", EDGES)
def test_clkinv_effort_by_hand(fitted, edge):
    entry = delay_entry(fitted, CLKINV, edge)
    assert entry["g"] == pytest.approx(hand_slope(fitted, CLKINV, edge) / fitted.model["tau"], rel=0.25)
    assert entry["g"] * fitted.model["tau"] == pytest.approx(entry["effort"]["slope"], rel=1e-9)
    assert entry["p"] * fitted.model["tau"] == pytest.approx(entry["effort"]["intercept"], rel=1e-9)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_clkinv_textbook_at_fanout_4(fitted, edge, other):
    # Rise and fall of this cell are only about 6 % apart at fanout 4, so the
    # prediction must also lie nearer its own edge than the other one.
    predicted = Effort(**delay_entry(fitted, CLKINV, edge)["effort"])(KNOT, 4.0)
    own = fitted.measured(CLKINV, edge, 4.0, KNOT)["delay"]
    swapped = fitted.measured(CLKINV, other, 4.0, KNOT)["delay"]
    assert predicted == pytest.approx(own, rel=0.25)
    assert abs(predicted - own) < abs(predicted - swapped)


# ----------------------------------------------------------------------
# Written model against a direct fanout-4 run
# ----------------------------------------------------------------------
FO4_SLEW = 40 * PS


def test_fo4_against_a_direct_run(fitted, tmp_path):
    arc = fitted.arc(INV_1)
    cin = arc["cin"]
    models = {(edge, quantity): Model.from_json(arc["edges"][edge][quantity]["model"])
              for edge in EDGES for quantity in ("delay", "slew")}
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [INV_1])[INV_1]
    spec = ArcSpec(INV_1, arc["related"], arc["output"], arc["sense"], arc["side_states"])
    folder = tmp_path / "fo4"
    header = benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
    netlist = benches.include(fitted.build / "netlists" / f"{INV_1}.spice", folder)
    point = Point("fo4", FO4_SLEW, 4 * cin)

    def out_slew(slew, load):
        return max(models[(edge, "slew")](slew, load / cin) for edge in EDGES)

    deck = benches.lumped_deck("fo4", folder, "tt", conventions, view, kit.subckt(INV_1), spec, [point],
                               header + "\n" + netlist, out_slew)
    result = spice.run_deck(deck, None)
    got = benches.lumped_values(result.values, point, spec.sense, len(spec.side_states),
                                benches.swing(view, conventions, spec.output), conventions, "fo4")
    for edge in EDGES:
        delay, slew, _ = got[edge]
        assert models[(edge, "delay")](FO4_SLEW, 4.0) == pytest.approx(delay, rel=0.05), edge
        assert models[(edge, "slew")](FO4_SLEW, 4.0) == pytest.approx(slew, rel=0.05), edge


# ----------------------------------------------------------------------
# Input capacitance by a small-signal run
# ----------------------------------------------------------------------
AC_FREQUENCY = 1e6


def test_cin_against_small_signal(fitted, tmp_path):
    conventions = kit.read_conventions("tt")
    subckt = kit.subckt(INV_1)
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    folder = tmp_path / "ac"
    folder.mkdir()
    (folder / "cells.spice").write_text(subckt.text)
    text = benches.render((CASES / "tb_cin_ac.sp").read_text(), {
        "HEADER": benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature),
        "NETLIST": '.include "cells.spice"',
        "VDD": conventions.voltage_map["VPWR"],
        "FREQ": f"{AC_FREQUENCY:g}"})
    result = spice.run_deck(Deck("cin_ac", text, {"low": ["cin"], "high": ["cin"]}, folder), None)

    # the deck divides Im(I) by 2 pi f for its 1 V drive
    low, high = result.values["low"]["cin"], result.values["high"]["cin"]
    assert low > 0 and high > 0
    small_signal = (low + high) / 2
    charge = fitted.model["cells"][INV_1]["cin"]["A"]
    assert charge == pytest.approx(small_signal, rel=0.30)


def test_cin_range_and_gate_area(fitted):
    inv_1 = fitted.model["cells"][INV_1]["cin"]["A"]
    clkinv = fitted.model["cells"][CLKINV]["cin"]["A"]
    assert 1.5 * FF < inv_1 < 3 * FF
    # gate width 3 x 1.0 + 2 x 0.42 um against 1.0 + 0.65 um
    assert clkinv > 1.8 * inv_1
