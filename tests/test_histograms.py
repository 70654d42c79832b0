# ----------------------------------------------------------------------
# test_histograms.py  Error histograms and per-cell kit errors
# ----------------------------------------------------------------------
import csv
import json
import math
import shutil
from pathlib import Path

import pytest

from conftest import CORNERS, approx
from iffy_effort import histograms, plots
from iffy_effort.histograms import HistogramError
from iffy_effort.plots import PlotError
from test_medians import write as write_report

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "kit_errors_small.csv"
CHAIN_LOG = CASES / "whole_chain_inv_1_tt.txt"
INV = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


# ----------------------------------------------------------------------
# Binning
# ----------------------------------------------------------------------

def bin_of(value: float, edges=histograms.HELDOUT_EDGES) -> tuple[float, float]:
    counts = plots.histogram([value], edges, "test")
    return plots.bins(edges)[counts.index(1)]


def test_a_value_on_the_bound_counts_inside_it_and_one_past_it_outside():
    assert bin_of(1.0) == approx((0.9, 1.0))
    assert bin_of(1.0 + 1e-9) == approx((1.0, 1.1))
    assert bin_of(-1.0) == approx((-1.0, -0.9))
    assert bin_of(-1.0 - 1e-9) == approx((-1.1, -1.0))


def test_kit_and_chain_bounds_lie_on_bin_edges():
    for edges, bound in ((histograms.CHAIN_EDGES, histograms.CHAIN_BOUND), (histograms.KIT_EDGES,
                                                                              histograms.KIT_BOUND)):
        assert bound in edges and -bound in edges
        assert bin_of(bound, edges)[1] == bound and bin_of(bound + 1e-6, edges)[0] == bound


def test_counts_add_up_to_the_figures_given_with_the_outer_bins():
    values = [-9.0, -1.0, -0.05, 0.0, 0.05, 0.3, 1.0, 1.7, 42.0]
    counts = plots.histogram(values, histograms.HELDOUT_EDGES, "test")
    assert sum(counts) == len(values)
    assert counts[0] == 1 and counts[-1] == 1
    assert bin_of(0.0) == approx((0.0, 0.1))


def test_a_nan_or_no_figure_fails_naming_the_input():
    with pytest.raises(PlotError, match="heldout.csv tt.*not a finite"):
        plots.histogram([0.2, math.nan], histograms.HELDOUT_EDGES, "heldout.csv tt")
    with pytest.raises(PlotError, match="heldout.csv tt: no figures"):
        plots.histogram([], histograms.HELDOUT_EDGES, "heldout.csv tt")


# ----------------------------------------------------------------------
# Kit entry tables
# ----------------------------------------------------------------------

def reversed_copy(tmp_path) -> Path:
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return path


def test_signed_error_of_one_entry_by_hand():
    errors = histograms.read_kit(SMALL, "tt")
    # own 110 ps against kit 100 ps, and own -1 ps against kit -2 ps
    assert errors[0].value == approx(10.0) and errors[0].panel == "cell_rise"
    assert errors[-1].value == approx(50.0) and errors[-1].panel == "fall_transition"
    assert errors[1].value == approx(-5.0)


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_cell_and_signed_medians_by_hand_in_both_orders(tmp_path, order):
    path = SMALL if order == "given" else reversed_copy(tmp_path)
    got = histograms.cell_medians(histograms.read_kit(path, "tt"))
    # inv_1: +10, -5, +20, +25, -25; lpflow_clkinvkapwr_2: +2, -3, +20, +50
    assert (got[INV]["all"].absolute, got[INV]["all"].signed) == approx((20.0, 10.0))
    assert (got[INV]["cell_rise"].absolute, got[INV]["cell_rise"].signed) == approx((7.5, 2.5))
    assert (got[CLKINV]["all"].absolute, got[CLKINV]["all"].signed) == approx((11.5, 11.0))
    assert got[CLKINV]["all"].entries == 4
    table = histograms.cell_table("tt", histograms.read_kit(path, "tt"))
    assert "| inv_1 | 5 | 20.00 (+10.00) | 7.50 (+2.50) |" in table
    assert "| library | 9 | 20.00 (+10.00) |" in table


@pytest.mark.parametrize("line, words", [
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,1x0,100", "line 3: own_ps"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,110", "line 3: 6 fields"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,110,0", "line 3: own 110.0 ps against kit 0.0"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,nan,100", "line 3: own nan"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_constraint,0 0,50,60", "line 3: table kind 'rise_constraint'"),
    ("sky130_fd_sc_hd__inv_1,A-Y,setup_falling,cell_rise,0 0,50,60", "line 3: check setup_falling has table kind"),
])
def test_a_garbled_entry_fails_naming_its_line(tmp_path, line, words):
    lines = SMALL.read_text().splitlines()
    lines.insert(2, line)
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HistogramError, match=words):
        histograms.read_kit(path, "tt")


def test_checks_stay_out_of_the_kit_panels_and_the_median(tmp_path):
    lines = SMALL.read_text().splitlines()
    lines += ["sky130_fd_sc_hd__inv_1,D-SLEEP_B,setup_falling,rise_constraint,0 0,150,100",
              "sky130_fd_sc_hd__inv_1,SLEEP_B-SLEEP_B,min_pulse_width,rise_constraint,0,90,100"]
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join(lines) + "\n")
    kit = histograms.read_kit(path, "tt")
    checks = histograms.read_checks(path, "tt")
    assert len(kit) == 9 and {e.panel for e in kit} == set(histograms.TABLES)
    assert [(e.panel, e.value) for e in checks] == [("setup_falling rise_constraint", approx(50.0)),
                                                     ("min_pulse_width rise_constraint", approx(-10.0))]
    table = histograms.check_table(checks)
    assert "| inv_1 | setup_falling rise_constraint | 1 | 50.00 (+50.00) |" in table


def test_a_missing_or_empty_entry_table_fails(tmp_path):
    with pytest.raises(HistogramError, match="missing; `make medians`"):
        histograms.read_kit(tmp_path / "reference.tt.csv", "tt")
    (tmp_path / "reference.tt.csv").write_text(SMALL.read_text().splitlines()[0] + "\n")
    with pytest.raises(HistogramError, match="holds no entry"):
        histograms.read_kit(tmp_path / "reference.tt.csv", "tt")
    (tmp_path / "reference.tt.csv").write_text("cell,arc,table\n")
    with pytest.raises(HistogramError, match="line 1: columns"):
        histograms.read_kit(tmp_path / "reference.tt.csv", "tt")


def test_library_median_must_match_the_corners_run(tmp_path):
    errors = histograms.read_kit(SMALL, "tt")
    report, _, _ = write_report(tmp_path, {"tt": 20.0})
    assert histograms.check_median(errors, report, "tt", tmp_path / "build") == approx(20.0)
    report, _, _ = write_report(tmp_path, {"tt": 20.0 + 1.5 * histograms.MEDIAN_TOLERANCE})
    with pytest.raises(HistogramError, match="median of the entry table is 20.000 %"):
        histograms.check_median(errors, report, "tt", tmp_path / "build")


# ----------------------------------------------------------------------
# Whole-chain logs
# ----------------------------------------------------------------------

def test_whole_chain_log_points_and_their_worst_against_the_figures():
    errors = histograms.read_chain_log(CHAIN_LOG, "tt", INV)
    assert len(errors) == 28 and {e.panel for e in errors} == {"model", "sta"}
    assert max(abs(e.value) for e in errors if e.panel == "model") == approx(2.2528, rel=1e-3)
    # 431.81 ps against 441.76 ps
    assert errors[0].value == approx((431.81 - 441.76) / 441.76 * 100)


@pytest.mark.parametrize("change, words", [
    (("(-2.25 %)", "(-3.25 %)"), "line 1: error -3.25 %"),
    (("model_A_Y = 2.252819195268119", "model_A_Y = 2.9"), "worst model point of A-Y is 2.25. %, but its figure is 2.900 %"),
    (("model_A_Y = 2.252819195268119", "model_A_Y = nan"), "holds no finite figure"),
    (("# sta A-Y fall input at 320.0 ps", "# sta A-Y fall input at 320.0 ps and"), "unparsed line"),
    (("sta_A_Y = 5.699542854943878\n", ""), "figures of"),
])
def test_a_garbled_whole_chain_log_fails(tmp_path, change, words):
    path = tmp_path / "command.log"
    text = CHAIN_LOG.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(HistogramError, match=words):
        histograms.read_chain_log(path, "tt", INV)


def test_a_missing_whole_chain_log_names_the_run_that_writes_it(tmp_path):
    with pytest.raises(HistogramError, match="signoff run signoff/iffy_effort.toml"):
        histograms.read_chain_log(tmp_path / "command.log", "tt", INV)


# ----------------------------------------------------------------------
# Held-out rows of a fit
# ----------------------------------------------------------------------

HELDOUT_HEADER = "cell,arc,edge,quantity,context,stage,role,h,t_in,load,measured,model,ratio,effort,effort_ratio"


def heldout_row(cell, context, role, measured, model, ratio=None):
    share = abs(model - measured) / max(0.05 * abs(measured), 2e-12)
    ratio = share if ratio is None else ratio
    return f"{cell},A-Y,rise,delay,{context},0,{role},1.0,1e-11,1e-15,{measured!r},{model!r},{ratio!r},0,0"


def write_fit(build: Path, corner: str, rows: list[str], worst: dict[str, float]) -> None:
    folder = build / "fit" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "heldout.csv").write_text("\n".join([HELDOUT_HEADER, *rows]) + "\n")
    (folder / "model.json").write_text(json.dumps({"corner": corner, "cells": {
        cell: {"heldout_worst": value} for cell, value in worst.items()}}))


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_held_out_shares_are_signed_and_the_largest_matches_the_fit(tmp_path, order):
    rows = [heldout_row(INV, "lumped", "heldout", 100e-12, 103e-12),
            heldout_row(INV, "chain", "heldout", 100e-12, 96e-12),
            heldout_row(INV, "lumped", "fit", 100e-12, 150e-12)]
    rows = rows if order == "given" else rows[::-1]
    write_fit(tmp_path, "tt", rows, {INV: 0.8})
    errors = histograms.read_heldout(tmp_path, "tt")
    assert sorted(e.value for e in errors) == approx([-0.8, 0.6])
    assert {e.panel for e in errors} == {"lumped delay", "chain delay"}


def test_held_out_rows_that_disagree_with_the_fit_fail(tmp_path):
    write_fit(tmp_path, "tt", [heldout_row(INV, "lumped", "heldout", 100e-12, 103e-12)], {INV: 0.7})
    with pytest.raises(HistogramError, match="largest held-out figure of .*inv_1 is 0.600000"):
        histograms.read_heldout(tmp_path, "tt")
    write_fit(tmp_path, "tt", [heldout_row(INV, "lumped", "heldout", 100e-12, 103e-12, ratio=0.61)], {INV: 0.61})
    with pytest.raises(HistogramError, match="line 2: ratio 0.61 does not follow"):
        histograms.read_heldout(tmp_path, "tt")
    row = heldout_row(INV, "lumped", "heldout", 100e-12, 103e-12)
    write_fit(tmp_path, "tt", [row.replace(repr(103e-12), "nan")], {INV: 0.6})
    with pytest.raises(HistogramError, match="line 2: measured, model or ratio is not finite"):
        histograms.read_heldout(tmp_path, "tt")
    write_fit(tmp_path, "tt", [heldout_row(INV, "lumped", "fit", 100e-12, 103e-12)], {INV: 0.6})
    with pytest.raises(HistogramError, match="holds no held-out row"):
        histograms.read_heldout(tmp_path, "tt")
    with pytest.raises(HistogramError, match="missing; `iffy-effort fit --corners ss`"):
        histograms.read_heldout(tmp_path, "ss")


def test_largest_held_out_figure_equals_the_worst_of_the_same_fit(fitted):
    for corner in CORNERS:
        errors = histograms.read_heldout(fitted.build, corner)
        cells = fitted.corners[corner]["cells"]
        drawn = {e.cell for e in errors}
        assert drawn == {name for name, cell in cells.items() if not cell.get("committed")}
        assert max(abs(e.value) for e in errors) == approx(max(cells[name]["heldout_worst"] for name in drawn))


# ----------------------------------------------------------------------
# Whole command
# ----------------------------------------------------------------------

def test_command_writes_pictures_csvs_and_the_cell_table(tmp_path):
    build = tmp_path / "build"
    write_fit(build, "tt", [heldout_row(INV, "lumped", "heldout", 100e-12, 103e-12),
                            heldout_row(INV, "chain", "heldout", 40e-12, 39e-12)], {INV: 0.6})
    configuration = tmp_path / "whole.toml"
    configuration.write_text(f'[[bench]]\nname = "chain_inv_1"\ncell = "{INV}"\n'
                             f'command = "python3 -m iffy_effort wholechain --cell {INV} --against both"\n')
    log = build / "signoff" / "whole" / "spec" / "chain_inv_1" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CHAIN_LOG, log)
    report, _, _ = write_report(tmp_path, {"tt": 20.0})
    (report.parent / "models").mkdir()
    shutil.copy(SMALL, report.parent / "models" / "reference.tt.csv")

    # a committed cell that the library leaves out is named as such, not as written
    model = build / "fit" / "tt" / "model.json"
    fit_data = json.loads(model.read_text())
    fit_data["cells"]["sky130_fd_sc_hd__lpflow_inputisolatch_1"] = {"heldout_worst": 0.2, "committed": True}
    model.write_text(json.dumps(fit_data))

    text, written = histograms.run(["tt"], build, tmp_path / "plots", configuration, report)
    assert "Library median 20.00 %" in text and "| library | 9 |" in text
    assert ("Fitted afresh in this run: inv_1. Taken from committed fits: none. "
            "Fitted but not in the written library: lpflow_inputisolatch_1.") in text
    assert {p.name for p in written} == {"heldout.png", "heldout.csv", "whole_chain.png", "whole_chain.csv",
                                         "kit_errors.png", "kit_errors.csv", "kit_errors.md"}
    assert all(p.is_file() and p.stat().st_size > 0 for p in written)
    totals = {}
    for name in ("heldout", "whole_chain", "kit_errors"):
        with (tmp_path / "plots" / f"{name}.csv").open() as handle:
            totals[name] = sum(int(row["count"]) for row in csv.DictReader(handle))
    assert totals == {"heldout": 2, "whole_chain": 28, "kit_errors": 9}

    log.unlink()
    with pytest.raises(HistogramError, match="command.log is missing"):
        histograms.run(["tt"], build, tmp_path / "plots", configuration, report)
