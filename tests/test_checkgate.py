# ----------------------------------------------------------------------
# test_checkgate.py  Between-points gate of the latch's check tables
# ----------------------------------------------------------------------
import re

import pytest

from iffy_effort import checkgate, checkgrid, constraints, emit, flow
from iffy_effort.checkgate import GateError

LATCH = constraints.LATCH_CELL
PS = 1e-12


@pytest.fixture(scope="module")
def written(fitted, tmp_path_factory):
    """The tt library of the fit of make main, with the latch in it."""
    out = tmp_path_factory.mktemp("gate")
    path, left_out, _ = emit.emit(fitted.build, "tt", out, "iffy-effort emit-lib --corner tt")
    assert not [item for item in left_out if item.startswith(f"{LATCH}/")], left_out
    return path


def entry_of(fitted):
    return fitted.model["cells"][LATCH]["constraints"]


def test_quarter_points_of_a_grid():
    grid = checkgrid.Grid("hold", "rise", [5 * PS, 80 * PS, 1280 * PS], [5 * PS, 1280 * PS])
    # 7 x 4 points on the axes or at their quarters, less the 3 x 2 of the grid
    assert len(grid.off_grid(checkgrid.QUARTERS)) == 7 * 4 - 3 * 2
    # none of them is a midpoint that the refinement judged
    midpoints = {(round(k.sleep, 18), round(k.data, 18)) for k in grid.off_grid(checkgrid.MIDPOINTS)}
    quarters = {(round(k.sleep, 18), round(k.data, 18)) for k in grid.off_grid(checkgrid.QUARTERS)}
    assert not midpoints & quarters


def test_written_grids_are_the_fit_s_tables(fitted, written):
    grids = {(grid.check, grid.edge): grid for grid in checkgate.written_grids(written, LATCH, "tt")}
    assert sorted(grids) == sorted(constraints.GRIDS)
    entry = entry_of(fitted)
    for (check, edge), grid in grids.items():
        if check == "pulse":
            table = entry["min_pulse_width"]
            assert grid.sleep == pytest.approx(table["index_1"], rel=1e-5)
            assert grid.table() == pytest.approx(table["values"], rel=1e-5, abs=1e-15)
        else:
            table = entry[f"{check}_falling"][edge]
            assert grid.sleep == pytest.approx(table["index_1"], rel=1e-5)
            assert grid.data == pytest.approx(table["index_2"], rel=1e-5)
            for row, expected in zip(grid.table(), table["values"]):
                assert row == pytest.approx(expected, rel=1e-5, abs=1e-15)


def garbled(tmp_path, written, change) -> str:
    text = change(written.read_text())
    path = tmp_path / written.name
    path.write_text(text)
    return path


def cut_pulse(text: str) -> str:
    start = text.index('timing_type : "min_pulse_width"')
    start = text.rindex("timing ()", 0, start)
    end = text.index("rise_constraint", start)
    end = text.index("}", text.index("}", end) + 1) + 1
    return text[:start] + text[end:]


@pytest.mark.parametrize("change, problem", [
    (cut_pulse, "has 0 pulse high tables, not 1"),
    (lambda text: re.sub(r'(hold_falling";.*?values \("[^"]*?)[-0-9.e]+,', r"\1 nope,", text, count=1,
                         flags=re.DOTALL), "cannot read values"),
    (lambda text: re.sub(r'(setup_falling";.*?index_1 \(")[-0-9.e]+, ', r"\1", text, count=1, flags=re.DOTALL),
     r"values are \d+ x \d+, not \d+ x \d+"),
    (lambda text: re.sub(r'(setup_falling";.*?values \("[^"]*?)[-0-9.e]+,', r"\1 nan,", text, count=1,
                         flags=re.DOTALL), "not finite|cannot read values"),
])
def test_garbled_written_table_fails(tmp_path, written, change, problem):
    path = garbled(tmp_path, written, change)
    with pytest.raises(GateError, match=problem):
        checkgate.written_grids(path, LATCH, "tt")


def test_missing_library_fails(tmp_path):
    with pytest.raises(GateError, match="missing; run emit-lib first"):
        checkgate.written_grids(tmp_path / "iffy_effort_tt.lib", LATCH, "tt")


def test_gate_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(GateError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER not set"):
        checkgate.from_environment(LATCH, tmp_path, 1, ["tt"])


def signoff_environment(monkeypatch, tmp_path, corner):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_gate_at_a_corner_it_does_not_judge_prints_no_figure(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "ss")
    assert checkgate.from_environment(LATCH, tmp_path, 1, ["tt"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("# not run at ss: this gate judges tt")
    assert "checked" not in out and "failed" not in out


@pytest.mark.parametrize("corners", [[], ["tt", "nokit"]])
def test_gate_with_no_or_unknown_corners_fails(monkeypatch, tmp_path, corners):
    signoff_environment(monkeypatch, tmp_path, "tt")
    with pytest.raises(GateError, match="give one or more of tt, ss, ff"):
        checkgate.from_environment(LATCH, tmp_path, 1, corners)


def test_gate_at_its_corner_without_a_fit_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "tt")
    with pytest.raises(emit.EmitError, match="model.json is missing"):
        checkgate.from_environment(LATCH, tmp_path, 1, ["tt"])


def test_one_quarter_point_on_ngspice(fitted, written, tmp_path):
    # the first quarter point of the setup table of D falling, judged as the gate does
    grids = {(grid.check, grid.edge): grid for grid in checkgate.written_grids(written, LATCH, "tt")}
    key, reading = checkgate.quarter_points([grids[("setup", "fall")]])[0]
    bench = constraints.prepare("tt", fitted.build)
    bench.folder = tmp_path / "runs"
    cell = fitted.model["cells"][LATCH]
    bench.q_slew = flow.q_slews(LATCH, cell, bench.pins.output, bench.load)
    tally = constraints.Tally()
    found = constraints.brackets_of(bench, [(key, reading)], constraints.Flats(bench, tally), tally, "quarter")[key]
    assert (found.lower_passes, found.upper_passes) == (False, True)
    assert found.upper - found.lower == pytest.approx(2 * max(0.05 * abs(reading), 2 * PS))
    # the flat transient and the two ends
    assert tally.transients == 3
