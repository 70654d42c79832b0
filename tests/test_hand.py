# ----------------------------------------------------------------------
# test_hand.py  Fit results against hand sums and second simulations
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from iffy_effort import benches, extract, flow, kit, spice
from iffy_effort.fit import Effort, Model
from iffy_effort.spice import Deck
from conftest import approx

CASES = Path(__file__).parent / "cases"
INV_1 = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
PS = 1e-12
FF = 1e-15
KNOT = 10 * PS
ROUNDING = 0.0051       # summary.txt prints efforts to two decimals


def hand_slope(fitted, cell: str, edge: str, quantity: str = "delay") -> float:
    first = fitted.measured(cell, edge, 1.0, KNOT)[quantity]
    last = fitted.measured(cell, edge, 8.0, KNOT)[quantity]
    return (last - first) / 7


def delay_entry(fitted, cell: str, edge: str) -> dict:
    return fitted.arc(cell)["edges"][edge]["delay"]


def printed(fitted, cell: str, edge: str, quantity: str) -> dict[str, float]:
    """g, p, g4 and p4 of one row of the lumped table of summary.txt."""
    lumped = fitted.summary.split("chain context")[0]
    rows = [line.split() for line in lumped.splitlines()]
    found = [row for row in rows if row[:1] == [cell] and row[2:4] == [edge, quantity]]
    assert len(found) == 1, f"summary.txt has {len(found)} rows for {cell} {edge} {quantity}"
    return dict(zip(("g", "p", "g4", "p4"), map(float, found[0][4:8])))


# ----------------------------------------------------------------------
# Corner unit tau
# ----------------------------------------------------------------------
def test_tau_by_hand(fitted):
    hand = sum(hand_slope(fitted, INV_1, edge) for edge in EDGES) / 2
    found = re.search(r"\btau = ([0-9.eE+-]+) ps\b", fitted.summary)
    assert found, "summary.txt gives no 'tau = X ps'"
    reported = float(found.group(1)) * PS
    assert reported == approx(hand, rel=0.25), (
        f"reported tau {reported / PS:.3g} ps disagrees with the hand calculation {hand / PS:.3g} ps")
    assert fitted.model["tau"] == approx(reported, rel=0.01)


def test_inv_1_mean_delay_effort_is_one(fitted):
    mean = sum(delay_entry(fitted, INV_1, edge)["g"] for edge in EDGES) / 2
    assert mean == approx(1.0, abs=1e-9)


@pytest.mark.parametrize("cell", [INV_1, CLKINV])
@pytest.mark.parametrize("edge", EDGES)
def test_delay_slope_by_hand(fitted, cell, edge):
    # the textbook slope in h at the 10 ps knot is tau*g + m*t
    effort = delay_entry(fitted, cell, edge)["effort"]
    assert effort["slope"] + effort["m"] * KNOT == approx(hand_slope(fitted, cell, edge), rel=0.25)


# ----------------------------------------------------------------------
# Logical effort of lpflow_clkinvkapwr_2
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge", EDGES)
def test_clkinv_effort_by_hand(fitted, edge):
    entry = delay_entry(fitted, CLKINV, edge)
    assert entry["g"] == approx(hand_slope(fitted, CLKINV, edge) / fitted.model["tau"], rel=0.25)
    assert entry["g"] * fitted.model["tau"] == approx(entry["effort"]["slope"], rel=1e-9)
    assert entry["p"] * fitted.model["tau"] == approx(entry["effort"]["intercept"], rel=1e-9)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_clkinv_textbook_at_fanout_4(fitted, edge, other):
    # Rise and fall of this cell are only about 6 % apart at fanout 4, so the
    # prediction must also lie nearer its own edge than the other one.
    predicted = Effort(**delay_entry(fitted, CLKINV, edge)["effort"])(KNOT, 4.0)
    own = fitted.measured(CLKINV, edge, 4.0, KNOT)["delay"]
    swapped = fitted.measured(CLKINV, other, 4.0, KNOT)["delay"]
    assert predicted == approx(own, rel=0.25)
    assert abs(predicted - own) < abs(predicted - swapped)


# ----------------------------------------------------------------------
# Slew efforts by hand
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", [INV_1, CLKINV])
@pytest.mark.parametrize("edge", EDGES)
def test_slew_effort_by_hand(fitted, cell, edge):
    # The delay column lies more than 25 % off these slopes.  The slew edges of
    # lpflow_clkinvkapwr_2 are only 3 % apart, so only inv_1 catches a swap.
    entry = fitted.arc(cell)["edges"][edge]["slew"]
    slope = entry["g"] * fitted.model["tau"] + entry["effort"]["m"] * KNOT
    assert slope == approx(hand_slope(fitted, cell, edge, "slew"), rel=0.15)
    assert printed(fitted, cell, edge, "slew")["g"] == approx(entry["g"], abs=ROUNDING)


@pytest.mark.parametrize("cell, edge", [
    (INV_1, "rise"),
    (INV_1, "fall"),
    (CLKINV, "rise"),
    (CLKINV, "fall"),
])
def test_slew_parasitic_by_hand(fitted, cell, edge):
    # intercept of the line through fanouts 1 and 8 at the 10 ps knot
    entry = fitted.arc(cell)["edges"][edge]["slew"]
    first = fitted.measured(cell, edge, 1.0, KNOT)["slew"]
    last = fitted.measured(cell, edge, 8.0, KNOT)["slew"]
    hand = (8 * first - last) / 7
    intercept = entry["p"] * fitted.model["tau"] + entry["effort"]["k"] * KNOT
    assert intercept == approx(hand, rel=0.15)


def textbook_by_algebra(fitted, cell: str, edge: str, quantity: str) -> np.ndarray:
    """tau g, tau p (ps), k and m of the weighted textbook fit, solved directly."""
    # the textbook fit is made on fanouts 1 to 8 and the effort knots only
    effort_knots = fitted.arc(cell)["effort_knots"]
    rows = [r for r in fitted.rows[cell]
            if r["context"] == "lumped" and r["edge"] == edge and r["role"] == "fit"
            and flow.effort_domain(r, effort_knots)]
    h = np.array([r["h"] for r in rows])
    t = np.array([r["t_in"] / PS for r in rows])
    value = np.array([r[quantity] / PS for r in rows])
    bound = np.maximum(0.05 * value, 2.0)
    basis = np.stack([h, np.ones_like(h), t, h * t], axis=1)
    solution, *_ = np.linalg.lstsq(basis / bound[:, None], value / bound, rcond=None)
    return solution


@pytest.mark.parametrize("cell", [INV_1, CLKINV])
@pytest.mark.parametrize("edge", EDGES)
def test_slew_parasitic_by_algebra(fitted, cell, edge):
    # The textbook form misses single points by more than tau p, so no pair
    # of measured points pins slew p down exactly. The fit is linear in its
    # terms, so the same weighted least squares is solved here by linear
    # algebra from the measured rows.
    entry = fitted.arc(cell)["edges"][edge]["slew"]
    tau_g, tau_p, _, _ = textbook_by_algebra(fitted, cell, edge, "slew")
    assert entry["p"] * fitted.model["tau"] / PS == approx(tau_p, rel=1e-3)
    assert entry["g"] * fitted.model["tau"] / PS == approx(tau_g, rel=1e-3)
    assert printed(fitted, cell, edge, "slew")["p"] == approx(entry["p"], abs=ROUNDING)


# ----------------------------------------------------------------------
# Direct runs of inv_1 from the decks in tests/cases
# ----------------------------------------------------------------------
START = 50 * PS
TURN = 1.5e-9           # falling input edge
STOP = 3e-9
STEP = 0.5 * PS
MID_SLEW = 60 * PS      # halfway between the 40 and 80 ps knots
MID_FANOUT = 6.0
CHAIN_SLEW = 80 * PS


WAVEFORM = Path(__file__).parent.parent / "src" / "iffy_effort" / "templates" / "driver_waveform.txt"


def driver_pwl(slew: float, vdd: float, conventions) -> str:
    """Both edges of the committed driver waveform, its 20 % to 80 % time scaled to the slew."""
    rows = [line.split() for line in WAVEFORM.read_text().splitlines() if line.strip() and not line.startswith("*")]
    times = [float(time) for time, _ in rows]
    shares = [float(share) for _, share in rows]
    low = conventions.slew_lower_threshold_pct_rise / 100
    high = conventions.slew_upper_threshold_pct_rise / 100
    assert low in shares and high in shares
    scale = slew * conventions.slew_derate / (times[shares.index(high)] - times[shares.index(low)])
    points = [(0.0, 0.0)]
    points += [(START + (time - times[0]) * scale, share * vdd) for time, share in zip(times, shares)]
    points += [(TURN + (time - times[0]) * scale, (1 - share) * vdd) for time, share in zip(times, shares)]
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


@pytest.fixture(scope="module")
def direct(fitted, tmp_path_factory) -> dict[str, dict[str, float]]:
    conventions = kit.read_conventions("tt")
    netlist = fitted.build / "netlists" / f"{INV_1}.spice"
    assert kit.subckt(INV_1, path=netlist).ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    vdd = conventions.voltage_map["VPWR"]
    cin = fitted.arc(INV_1)["cin"]
    root = tmp_path_factory.mktemp("direct")

    # values both decks share
    common = {
        "HEADER": benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature),
        "VDD": vdd,
        "STEP": STEP, "STOP": STOP,
        "VIN_RISE": vdd * conventions.input_threshold_pct_rise / 100,
        "VIN_FALL": vdd * conventions.input_threshold_pct_fall / 100,
        "VOUT_RISE": vdd * conventions.output_threshold_pct_rise / 100,
        "VOUT_FALL": vdd * conventions.output_threshold_pct_fall / 100,
        "LOW_RISE": vdd * conventions.slew_lower_threshold_pct_rise / 100,
        "UP_RISE": vdd * conventions.slew_upper_threshold_pct_rise / 100,
        "UP_FALL": vdd * conventions.slew_upper_threshold_pct_fall / 100,
        "LOW_FALL": vdd * conventions.slew_lower_threshold_pct_fall / 100}
    measures = ["delay_rise", "delay_fall", "slew_rise", "slew_fall"]
    plans = [
        ("tb_inv_1_lumped.sp", {"SOURCE_REF": driver_pwl(fitted.model["t_ref"], vdd, conventions),
                                "SOURCE_MID": driver_pwl(MID_SLEW, vdd, conventions),
                                "LOAD_3": 3 * cin, "LOAD_4": 4 * cin, "LOAD_5": 5 * cin,
                                "LOAD_MID": MID_FANOUT * cin},
         {point: measures for point in ("h3", "h4", "h5", "mid")}),
        ("tb_inv_1_fo4_chain.sp", {"SOURCE": driver_pwl(CHAIN_SLEW, vdd, conventions)},
         {node: ["slew_rise", "slew_fall"] for node in ("n3", "n4")})]

    decks = []
    for name, values, wanted in plans:
        folder = root / Path(name).stem
        text = benches.render((CASES / name).read_text(), {
            **common, **values, "NETLIST": benches.include(netlist, folder)})
        decks.append(Deck(Path(name).stem, text, wanted, folder))
    results = spice.run_all(decks, None, 2)

    # slews in library terms, as the fit reports them
    out = {}
    for result in results:
        for point, got in result.values.items():
            out[point] = {name: value / conventions.slew_derate if name.startswith("slew") else value
                          for name, value in got.items()}
    return out


# ----------------------------------------------------------------------
# Tangent figures at t_ref
# ----------------------------------------------------------------------
@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("edge", EDGES)
def test_tangent_at_fanout_4_against_a_direct_run(fitted, direct, edge, quantity):
    # The two edges of inv_1 differ by 2x or more in g4.  p4 is checked through
    # the tangent's value at fanout 4, because d(4) - 4 slope would carry four
    # times the error of the central difference.
    entry = fitted.arc(INV_1)["edges"][edge][quantity]
    tau = fitted.model["tau"]
    key = f"{quantity}_{edge}"
    slope = (direct["h5"][key] - direct["h3"][key]) / 2
    assert entry["local"]["g"] * tau == approx(slope, rel=0.10)
    assert (4 * entry["local"]["g"] + entry["local"]["p"]) * tau == approx(direct["h4"][key], rel=0.05)
    figures = printed(fitted, INV_1, edge, quantity)
    assert figures["g4"] == approx(entry["local"]["g"], abs=ROUNDING)
    assert figures["p4"] == approx(entry["local"]["p"], abs=ROUNDING)


# ----------------------------------------------------------------------
# Reference slew against a second fanout-4 chain
# ----------------------------------------------------------------------
T_REF_SHARE = 0.02


def test_t_ref_against_a_second_chain(fitted, direct):
    # t_ref is the mean of both edges, so a swap cannot move it.  The edges lie
    # far apart, so a t_ref taken from one edge alone would miss.
    rise, fall = direct["n4"]["slew_rise"], direct["n4"]["slew_fall"]
    steady = (rise + fall) / 2
    assert abs(rise - fall) / 2 > 2 * T_REF_SHARE * steady
    assert fitted.model["t_ref"] == approx(steady, rel=T_REF_SHARE)

    found = re.search(r"\bt_ref = ([0-9.]+) ps\b", fitted.summary)
    assert found, "summary.txt gives no 't_ref = X ps'"
    assert float(found.group(1)) * PS == approx(fitted.model["t_ref"], abs=0.05 * PS + 1e-18)


# ----------------------------------------------------------------------
# Written model at a point the fit never saw
# ----------------------------------------------------------------------
def test_model_against_a_direct_run(fitted, direct):
    arc = fitted.arc(INV_1)
    assert MID_FANOUT not in arc["fitted_h"] and MID_SLEW not in arc["knots"]
    assert arc["knots"][0] < MID_SLEW < arc["knots"][-1]
    for edge in EDGES:
        for quantity in QUANTITIES:
            model = Model.from_json(arc["edges"][edge][quantity]["model"])
            measured = direct["mid"][f"{quantity}_{edge}"]
            assert model(MID_SLEW, MID_FANOUT) == approx(measured, rel=0.05), f"{edge} {quantity}"


# ----------------------------------------------------------------------
# Input capacitance by a small-signal run
# ----------------------------------------------------------------------
AC_FREQUENCY = 1e6


def test_cin_against_small_signal(fitted, tmp_path):
    conventions = kit.read_conventions("tt")
    subckt = kit.subckt(INV_1, path=extract.extract(INV_1, fitted.build).path)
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
    assert charge == approx(small_signal, rel=0.30)


def test_cin_range_and_gate_area(fitted):
    inv_1 = fitted.model["cells"][INV_1]["cin"]["A"]
    clkinv = fitted.model["cells"][CLKINV]["cin"]["A"]
    assert 1.5 * FF < inv_1 < 3 * FF
    # gate width 3 x 1.0 + 2 x 0.42 um against 1.0 + 0.65 um
    assert clkinv > 1.8 * inv_1


# ----------------------------------------------------------------------
# Extraction against the plain netlist
# ----------------------------------------------------------------------
def test_extracted_pin_capacitance_by_hand(fitted, tmp_path):
    # The capacitors on A add their value to its charge over swing, and the
    # one from A to Y twice, because Y swings the other way.
    text = extract.extract(INV_1, fitted.build).path.read_text()
    added = 0.0
    for line in text.splitlines():
        if line.startswith("C"):
            _, a, b, value = line.split()
            if "A" in (a, b):
                added += (2 if {a, b} == {"A", "Y"} else 1) * float(value.rstrip("f")) * FF
    assert added == approx(0.3667 * FF, rel=1e-3)

    conventions = kit.read_conventions("tt")
    setups = flow.setup_cells("tt", [INV_1], tmp_path, None, "plain")
    header = benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
    plain = flow.probe("tt", conventions, setups, header, tmp_path, 1)[0][INV_1]["A"]
    extracted = fitted.model["cells"][INV_1]["cin"]["A"]
    assert extracted - plain == approx(added, rel=0.10), (
        f"extraction adds {(extracted - plain) / FF:.3f} fF to A against a hand sum of {added / FF:.3f} fF")


# ----------------------------------------------------------------------
# Corner unit tau at ss and ff from two direct inv_1 runs at the corner
# ----------------------------------------------------------------------
TAU_SLEW = 5 * PS       # the first knot, where the slew term of the slope is smallest
TAU_SHARE = 0.10        # textbook slope over all knots against the slope at the first one


def direct_tau(fitted, corner: str, folder: Path) -> float:
    conventions = kit.read_conventions(corner)
    netlist = fitted.build / "netlists" / f"{INV_1}.spice"
    vdd = conventions.voltage_map["VPWR"]
    cin = fitted.corners[corner]["cells"][INV_1]["arcs"][0]["cin"]
    text = benches.render((CASES / "tb_inv_1_tau.sp").read_text(), {
        "HEADER": benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(), conventions.temperature),
        "NETLIST": benches.include(netlist, folder), "VDD": vdd, "STEP": STEP, "STOP": STOP,
        "SOURCE": driver_pwl(TAU_SLEW, vdd, conventions), "LOAD_1": cin, "LOAD_8": 8 * cin,
        "VIN_RISE": vdd * conventions.input_threshold_pct_rise / 100,
        "VIN_FALL": vdd * conventions.input_threshold_pct_fall / 100,
        "VOUT_RISE": vdd * conventions.output_threshold_pct_rise / 100,
        "VOUT_FALL": vdd * conventions.output_threshold_pct_fall / 100})
    measures = {point: ["delay_rise", "delay_fall"] for point in ("h1", "h8")}
    got = spice.run_all([Deck(f"tau_{corner}", text, measures, folder)], None, 1)[0].values
    return sum((got["h8"][f"delay_{edge}"] - got["h1"][f"delay_{edge}"]) / 7 for edge in EDGES) / 2


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_tau_at_the_corner_by_hand(fitted, corner, tmp_path):
    hand = direct_tau(fitted, corner, tmp_path / corner)
    reported = fitted.corners[corner]["tau"]
    assert reported == approx(hand, rel=TAU_SHARE), (
        f"tau at {corner} {reported / PS:.3g} ps disagrees with the hand calculation {hand / PS:.3g} ps")
    # the corners lie further apart than the tolerance, so a tau taken from another corner misses
    others = [fitted.corners[other]["tau"] for other in fitted.corners if other != corner]
    assert all(abs(other - hand) > TAU_SHARE * hand for other in others)
