# ----------------------------------------------------------------------
# test_compare.py  Corner-sensitivity rule: band, medians, ratios and findings
# ----------------------------------------------------------------------
import copy
import csv
import json
import math
from pathlib import Path

import pytest

from iffy_effort import benches, compare, kit, sources, spice
from iffy_effort.compare import CompareError, Ratio
from iffy_effort.spice import Deck
from conftest import approx, iffy
from test_hand import STEP, STOP, driver_pwl

CASES = Path(__file__).parent / "cases"
INV_1 = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


# ----------------------------------------------------------------------
# The band
# ----------------------------------------------------------------------
@pytest.mark.parametrize("median", [1.6, -0.4])
def test_band_edges_come_out_in_order_for_either_sign(median):
    low, high = compare.band(median)
    assert low < high
    assert sorted([low, high]) == [approx(v) for v in sorted([median * 0.95, median * 1.05])]


@pytest.mark.parametrize("share, verdict", [
    (1.0501, compare.FLAGGED), (1.0499, compare.SHARED),
    (0.9499, compare.FLAGGED), (0.9501, compare.SHARED),
    (1.0, compare.SHARED)])
def test_verdict_just_inside_and_outside_the_band(share, verdict):
    median = 1.7
    assert compare.verdict(median * share, 1e-6, median) == verdict


def test_verdict_within_two_standard_errors_is_not_resolved():
    median = 1.7
    value = median * 1.08               # 0.136 from the median
    assert compare.verdict(value, 0.069, median) == compare.UNRESOLVED
    assert compare.verdict(value, 0.067, median) == compare.FLAGGED


def band_cases() -> list[Ratio]:
    rows = []
    with (CASES / "band_ratios.csv").open() as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            rows.append((Ratio(row["cell"], row["arc"], row["edge"], "ss/tt", "tau_g", "tangent", "lumped",
                               float(row["value"]), float(row["error"]), 0.0, 0.0), row["expected"]))
    return rows


def test_band_verdict_of_every_arc():
    # rise and fall groups of different medians, as ss moves NMOS and PMOS differently
    cases = band_cases()
    judged = compare.judge([ratio for ratio, _ in cases])
    changed = [f"{r.cell} {r.arc} {r.edge}: expected {expected}, got {r.verdict}"
               for r, (_, expected) in zip(judged, cases) if r.verdict != expected]
    assert not changed, "verdict changed for " + "; ".join(changed)
    # one median over both edges would judge them otherwise
    pooled = [copy.copy(ratio) for ratio, _ in cases]
    for ratio in pooled:
        ratio.edge = "both"
    assert any(p.verdict != r.verdict for p, r in zip(compare.judge(pooled), judged))


# ----------------------------------------------------------------------
# Medians
# ----------------------------------------------------------------------
def test_median_of_an_odd_and_an_even_count():
    assert compare.library_median([3.0, 1.0, 2.0]) == 2.0
    assert compare.library_median([4.0, 1.0, 3.0, 2.0]) == 2.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_median_of_nothing_or_nan_fails(values):
    with pytest.raises(CompareError):
        compare.library_median(values)


# ----------------------------------------------------------------------
# Figures of the fits, and inputs that must fail
# ----------------------------------------------------------------------
def edge_block(slope: float, local: float) -> dict:
    return {"delay": {"effort": {"slope": slope, "intercept": 2 * slope, "slope_error": 0.01 * slope,
                                 "intercept_error": 0.02 * slope},
                      "local": {"tau_g": local, "tau_p": 3 * local, "tau_g_error": 0.01 * local,
                                "tau_p_error": 0.03 * local}}}


def small_fit(scale: float, tau: float) -> dict:
    def arc(related, output, slope):
        return {"related": related, "output": output,
                "edges": {"rise": edge_block(slope, slope), "fall": edge_block(1.2 * slope, 1.1 * slope)},
                "chain": {"edges": {"rise": edge_block(0.9 * slope, slope), "fall": edge_block(slope, slope)}}}
    return {"tau": tau, "cells": {
        INV_1: {"arcs": [arc("A", "Y", 10e-12 * scale)]},
        CLKINV: {"arcs": [arc("A", "Y", 12e-12 * scale)]},
        "sky130_fd_sc_hd__lpflow_isobufsrc_4": {"arcs": [arc("A", "X", 8e-12 * scale),
                                                         arc("SLEEP", "X", 9e-12 * scale * 1.2)]}}}


def small_fits() -> dict:
    return {"tt": small_fit(1.0, 10e-12), "ss": small_fit(1.6, 16e-12)}


def test_ratios_by_hand_and_the_reference_note():
    rows, left_out = compare.ratios(small_fits(), ["tt", "ss"])
    assert not left_out
    assert len(rows) == 4 * 2 * 2 * 2 * 2          # arcs, edges, contexts, sources, quantities
    one = next(r for r in rows if r.cell == CLKINV and r.edge == "fall" and r.source == "textbook"
               and r.quantity == "tau_g" and r.context == "lumped")
    assert one.value == approx(1.6)
    assert one.error == approx(1.6 * math.hypot(0.01, 0.01))
    sleep = next(r for r in rows if r.arc == "SLEEP-X" and r.edge == "rise" and r.source == "textbook"
                 and r.quantity == "tau_g" and r.context == "lumped")
    assert sleep.value == approx(1.6) and sleep.verdict == compare.SHARED
    noted = [r for r in rows if r.note]
    assert sorted((r.cell, r.edge, r.quantity, r.source, r.context) for r in noted) == [
        (INV_1, "fall", "tau_g", "textbook", "lumped"), (INV_1, "rise", "tau_g", "textbook", "lumped")]
    assert {r.note for r in noted} == {compare.reference_note(small_fits(), "ss")}
    assert "tau's own ratio is 1.600" in noted[0].note


def test_reference_note_stands_only_where_it_is_true(fitted):
    # tau is the mean of inv_1's lumped textbook rise and fall tau·g, so the
    # note's ratio must be the ratio of the means of its two rows
    corners = list(fitted.corners)
    rows, _ = compare.ratios(fitted.corners, corners)
    for corner in corners[1:]:
        pair = f"{corner}/tt"
        noted = [r for r in rows if r.note and r.pair == pair]
        assert sorted((r.cell, r.edge, r.source, r.context, r.quantity) for r in noted) == [
            (INV_1, edge, "textbook", "lumped", "tau_g") for edge in ("fall", "rise")]
        means = [sum(getattr(r, side) for r in noted) / 2 for side in ("top", "bottom")]
        assert means[0] == approx(fitted.corners[corner]["tau"], rel=1e-9)
        assert means[1] == approx(fitted.corners["tt"]["tau"], rel=1e-9)
        assert f"tau's own ratio is {means[0] / means[1]:.3f}" in noted[0].note
        # the tangent and chain rows of inv_1 carry no note
        assert all(not r.note for r in rows if r.cell == INV_1 and r.pair == pair and r not in noted)


def test_a_cell_that_leaves_the_band_is_flagged_by_name():
    fits = small_fits()
    fits["ss"]["cells"][CLKINV]["arcs"][0]["edges"]["rise"]["delay"]["local"]["tau_g"] *= 1.2
    rows, _ = compare.ratios(fits, ["tt", "ss"])
    flagged = {(r.cell, r.arc, r.edge, r.quantity, r.source, r.context) for r in rows
               if r.verdict == compare.FLAGGED}
    assert flagged == {(CLKINV, "A-Y", "rise", "tau_g", "tangent", "lumped")}
    found = compare.findings(rows)
    assert len(found) == 1 and found[0]["cell"] == CLKINV and found[0]["corner_pair"] == "ss/tt"
    assert "give this cell its own tau at ss" in found[0]["action"]
    assert "library median of rise is 1.600" in found[0]["text"]


def test_a_missing_corner_fails_with_the_cell_and_arc_named():
    fits = small_fits()
    with pytest.raises(CompareError, match=f"{INV_1} A-Y rise at ff: there is no fit at ff"):
        compare.ratios(fits, ["tt", "ss", "ff"])
    del fits["ss"]["cells"][CLKINV]
    with pytest.raises(CompareError, match=f"{CLKINV} A-Y rise at ss: {CLKINV} has no fit at ss"):
        compare.ratios(fits, ["tt", "ss"])


def test_a_fit_without_standard_errors_fails_with_the_cell_and_arc_named():
    fits = small_fits()
    del fits["ss"]["cells"][CLKINV]["arcs"][0]["edges"]["fall"]["delay"]["local"]["tau_p_error"]
    with pytest.raises(CompareError, match=f"{CLKINV} A-Y fall at ss: lumped tangent tau·p has no standard error"):
        compare.ratios(fits, ["tt", "ss"])
    fits = small_fits()
    fits["tt"]["cells"][INV_1]["arcs"][0]["edges"]["rise"]["delay"]["effort"]["slope_error"] = 0.0
    with pytest.raises(CompareError, match=f"{INV_1} A-Y rise at tt: .* standard error of 0.0"):
        compare.ratios(fits, ["tt", "ss"])


def test_a_nan_ratio_fails_with_the_cell_and_arc_named():
    fits = small_fits()
    fits["ss"]["cells"][CLKINV]["arcs"][0]["edges"]["rise"]["delay"]["effort"]["intercept"] = math.nan
    with pytest.raises(CompareError, match=f"{CLKINV} A-Y rise at ss: lumped textbook tau·p is nan"):
        compare.ratios(fits, ["tt", "ss"])
    fits = small_fits()
    fits["tt"]["cells"][CLKINV]["arcs"][0]["edges"]["rise"]["delay"]["effort"]["slope"] = 0.0
    with pytest.raises(CompareError, match=f"{CLKINV} A-Y rise ss/tt lumped textbook tau·g: the figure at tt is zero"):
        compare.ratios(fits, ["tt", "ss"])


def test_a_fit_with_a_reason_for_no_error_is_left_out_and_said():
    fits = small_fits()
    for corner in fits.values():
        for cell in corner["cells"].values():
            for arc in cell["arcs"]:
                for edge in arc["chain"]["edges"].values():
                    local = edge["delay"]["local"]
                    local.update(tau_g_error=None, tau_p_error=None, error_reason="no spare point")
    rows, left_out = compare.ratios(fits, ["tt", "ss"])
    assert left_out == {("tangent", "chain"): "no spare point"}
    assert not any(r.source == "tangent" and r.context == "chain" for r in rows)
    assert "left out: the tangent ratios of the chain context, because no spare point" in compare.table(rows, left_out)


def test_csv_round_trip_and_a_garbled_file(tmp_path):
    rows, _ = compare.ratios(small_fits(), ["tt", "ss"])
    path = tmp_path / "sensitivity.csv"
    compare.write_csv(rows, path)
    again = compare.read_csv(path)
    assert [(r.cell, r.arc, r.edge, r.verdict) for r in again] == [(r.cell, r.arc, r.edge, r.verdict) for r in rows]
    assert again[0].value == approx(rows[0].value, rel=1e-5)
    path.write_text(path.read_text().replace(compare.SHARED, "maybe", 1))
    with pytest.raises(CompareError, match="verdict 'maybe'"):
        compare.read_csv(path)
    with pytest.raises(CompareError, match="run iffy-effort compare first"):
        compare.read_csv(tmp_path / "missing.csv")
    compare.write_csv(rows, path)
    path.write_text(path.read_text().replace(f"{rows[0].value:.6g}", "nan", 1))
    with pytest.raises(CompareError, match="value is not finite"):
        compare.read_csv(path)


# ----------------------------------------------------------------------
# Commands on the CI fit
# ----------------------------------------------------------------------
def test_compare_and_findings_commands(fitted, compared):
    run = compared
    assert "ratios:" in run.stdout
    assert (fitted.build / "compare" / "sensitivity.png").stat().st_size > 10000
    rows = compare.read_csv(fitted.build / "compare" / "sensitivity.csv")
    assert {r.pair for r in rows} == {"ss/tt", "ff/tt"}
    # every chain stage of every corner from four sources, with its summary and histograms
    stages = sources.read_csv(fitted.build / "compare" / "sources.csv")
    assert {row["corner"] for row in stages} == {"tt", "ss", "ff"}
    assert "median share of each part of report_dcalc's error" in run.stdout
    for quantity in ("delay", "slew"):
        assert (fitted.build / "compare" / f"sources_{quantity}.png").stat().st_size > 10000
        with (fitted.build / "compare" / f"sources_{quantity}.csv").open() as handle:
            counts = [int(row["count"]) for row in csv.DictReader(handle)]
        assert sum(counts) == sum(1 for row in stages if row["quantity"] == quantity
                                  for column in sources.SOURCE_COLUMNS.values() if row[column] != "")
    run = iffy("findings")
    assert run.returncode == 0, run.stderr
    found = json.loads((fitted.build / "findings.json").read_text())["findings"]
    assert sum(item["kind"] == "sensitivity" for item in found) == sum(r.verdict != compare.SHARED for r in rows)


# ----------------------------------------------------------------------
# One ratio by hand from four direct runs
# ----------------------------------------------------------------------
RATIO_SHARE = 0.03      # secant from fanout 3 to 5 against the tangent at 4, and the model's own error


def direct_delays(fitted, corner: str, fanout: float, folder: Path) -> dict[str, float]:
    conventions = kit.read_conventions(corner)
    netlist = fitted.build / "netlists" / f"{CLKINV}.spice"
    assert kit.subckt(CLKINV, path=netlist).ports == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    vdd = conventions.voltage_map["VPWR"]
    data = fitted.corners[corner]
    cin = data["cells"][CLKINV]["arcs"][0]["cin"]
    text = benches.render((CASES / "tb_clkinvkapwr_2_load.sp").read_text(), {
        "HEADER": benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(), conventions.temperature),
        "NETLIST": benches.include(netlist, folder), "VDD": vdd, "KAPWR": conventions.voltage_map["KAPWR"],
        "STEP": STEP, "STOP": STOP, "SOURCE": driver_pwl(data["t_ref"], vdd, conventions), "LOAD": fanout * cin,
        "VIN_RISE": vdd * conventions.input_threshold_pct_rise / 100,
        "VIN_FALL": vdd * conventions.input_threshold_pct_fall / 100,
        "VOUT_RISE": vdd * conventions.output_threshold_pct_rise / 100,
        "VOUT_FALL": vdd * conventions.output_threshold_pct_fall / 100})
    deck = Deck(f"h{fanout:g}_{corner}", text, {"load": ["delay_rise", "delay_fall"]}, folder)
    got = spice.run_all([deck], None, 1)[0].values["load"]
    return {"rise": got["delay_rise"], "fall": got["delay_fall"]}


def test_one_ratio_by_hand_from_four_direct_runs(fitted, tmp_path):
    slope = {}
    for corner in ("tt", "ss"):
        three = direct_delays(fitted, corner, 3.0, tmp_path / f"{corner}_3")
        five = direct_delays(fitted, corner, 5.0, tmp_path / f"{corner}_5")
        slope[corner] = {edge: (five[edge] - three[edge]) / 2 for edge in ("rise", "fall")}
    rows, _ = compare.ratios({c: fitted.corners[c] for c in ("tt", "ss")}, ["tt", "ss"])
    reported = {r.edge: r.value for r in rows if r.cell == CLKINV and r.quantity == "tau_g"
                and r.source == "tangent" and r.context == "lumped"}
    for edge, other in (("fall", "rise"), ("rise", "fall")):
        hand = slope["ss"][edge] / slope["tt"][edge]
        assert reported[edge] == approx(hand, rel=RATIO_SHARE), (
            f"{edge}: ss/tt of tau·g {reported[edge]:.4f} disagrees with {hand:.4f} from four direct runs")
        # the other edge, and the corners the other way round, lie outside the tolerance
        assert abs(reported[other] - hand) > RATIO_SHARE * hand
        assert abs(1 / reported[edge] - hand) > RATIO_SHARE * hand
