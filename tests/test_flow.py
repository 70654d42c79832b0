# ----------------------------------------------------------------------
# test_flow.py  Cell lists, flow limits and Liberty emission
# ----------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import pytest

from iffy_effort import benches, chain, checkgrid, constraints, emit, fit, flow, kit, liberty
from iffy_effort.benches import Point
from iffy_effort.emit import EmitError
from iffy_effort.flow import FlowError
from conftest import approx

PS = 1e-12
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
INV_1 = "sky130_fd_sc_hd__inv_1"


# ----------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------
def test_read_cell_list(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# sample\nsky130_fd_sc_hd__inv_1\n\n  lpflow_clkinvkapwr_2  # short name\n")
    assert flow.read_cell_list(path) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_cell_list(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "# only a comment\n"])
def test_empty_cell_list_fails(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(FlowError, match="names no cell"):
        flow.read_cell_list(path)


# ----------------------------------------------------------------------
# Limits inside the flow
# ----------------------------------------------------------------------
@pytest.mark.parametrize("quarter, limit", [
    (40 * PS, 0.2 * PS),        # on the 2 ps floor
    (100 * PS, 0.5 * PS),       # 5 % share
])
def test_quarter_step_limit(quarter, limit):
    assert flow.step_agrees(quarter + limit * 0.999, quarter)
    assert flow.step_agrees(quarter - limit * 0.999, quarter)
    assert not flow.step_agrees(quarter + limit * 1.001, quarter)
    assert not flow.step_agrees(quarter - limit * 1.001, quarter)


def test_effort_domain_starts_at_fanout_one():
    knots = [5 * PS, 10 * PS]
    assert flow.effort_domain({"h": 1.0, "t_in": 5 * PS}, knots)
    assert flow.effort_domain({"h": 1.0 - 1e-7, "t_in": 5 * PS}, knots)
    assert not flow.effort_domain({"h": 1.0 - 1e-5, "t_in": 5 * PS}, knots)


def test_fit_corner_needs_the_reference_inverter():
    with pytest.raises(FlowError, match=flow.REFERENCE_CELL):
        flow.fit_corner("tt", {CLKINV: None}, {CLKINV: []}, {}, {}, {}, None)


# ----------------------------------------------------------------------
# Liberty emission from the fit
# ----------------------------------------------------------------------
def write_model(build, corner, text):
    folder = build / "fit" / corner
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(text)


def test_load_fit_missing(tmp_path):
    with pytest.raises(EmitError, match="missing"):
        emit.load_fit(tmp_path, "tt")


def test_load_fit_not_json(tmp_path):
    write_model(tmp_path, "tt", '{"corner": "tt", "cells": ')
    with pytest.raises(EmitError, match="not JSON"):
        emit.load_fit(tmp_path, "tt")


def test_load_fit_wrong_corner(tmp_path, fitted):
    write_model(tmp_path, "ss", json.dumps(fitted.model))
    with pytest.raises(EmitError, match="holds corner 'tt', not ss"):
        emit.load_fit(tmp_path, "ss")


def smallest_cin(model: dict) -> float:
    return min(c for cell in model["cells"].values() for c in cell["cin"].values())


@pytest.mark.parametrize("share", [1.0, 1 + 1e-9])
def test_emit_load_floor_not_below_cin_fails(tmp_path, fitted, monkeypatch, share):
    monkeypatch.setattr(fit, "LOAD_FLOOR", smallest_cin(fitted.model) * share)
    with pytest.raises(EmitError, match="smallest input capacitance"):
        emit.emit(fitted.build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")


def test_emit_load_floor_just_below_cin(tmp_path, fitted, monkeypatch):
    monkeypatch.setattr(fit, "LOAD_FLOOR", smallest_cin(fitted.model) * (1 - 1e-9))
    path, left_out, _ = emit.emit(fitted.build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")
    assert path == tmp_path / "lib" / "tt" / "iffy_effort_tt.lib"
    text = path.read_text()
    for name, cell in fitted.model["cells"].items():
        written = cell["passed"] and not (cell.get("constraints") and emit.checks_status(cell["constraints"]))
        assert (f'cell ("{name}")' in text) is written
        assert any(line.startswith(f"{name}/tt:") for line in left_out) is not written


@pytest.mark.parametrize("values", [[1.55e-10, 1.98e-10], [1.98e-10, 1.55e-10]])
def test_largest_steady_slew_in_either_order(values):
    assert flow.largest(values) == 1.98e-10


def test_no_steady_slew_fails():
    with pytest.raises(flow.FlowError):
        flow.largest([])


# ----------------------------------------------------------------------
# Cells with kit timing groups that the fit lacks
# ----------------------------------------------------------------------
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCH_MISSING = [
    "D setup_falling against SLEEP_B",
    "D hold_falling against SLEEP_B",
    "SLEEP_B to Q rising_edge",
    "SLEEP_B min_pulse_width",
]


def latch_entry(fitted) -> dict:
    # D to Q alone, as the flow characterises it, with tables borrowed from inv_1
    entry = json.loads(json.dumps(fitted.model["cells"][INV_1]))
    arc = entry["arcs"][0]
    arc.update(related="D", output="Q", sense="positive_unate", timing_type="combinational",
               side_states=[{"SLEEP_B": 1}])
    entry["cin"] = {"D": arc["cin"], "SLEEP_B": arc["cin"]}
    return entry


def test_missing_groups_of_the_latch(fitted):
    views = kit.read_cells("tt", [LATCH, INV_1])
    assert emit.missing_groups(views[LATCH], latch_entry(fitted)) == LATCH_MISSING
    assert emit.missing_groups(views[INV_1], fitted.model["cells"][INV_1]) == []


def with_enable_arc(entry: dict) -> dict:
    # SLEEP_B to Q in the lumped context only, with the D to Q tables
    enable = json.loads(json.dumps(entry["arcs"][0]))
    enable.update(related="SLEEP_B", sense="non_unate", timing_type="rising_edge",
                  side_states=[{"D": 1}, {"D": 0}], lumped_only=flow.LUMPED_ONLY)
    del enable["chain"]
    entry["arcs"].append(enable)
    return entry


def test_missing_groups_of_the_latch_with_its_enable_arc(fitted):
    view = kit.read_cells("tt", [LATCH])[LATCH]
    entry = with_enable_arc(latch_entry(fitted))
    assert emit.missing_groups(view, entry) == [g for g in LATCH_MISSING if g != "SLEEP_B to Q rising_edge"]


def test_latch_setup_and_jobs_hold_its_enable_arc(tmp_path):
    tt = kit.read_conventions("tt")
    setups = flow.setup_cells("tt", [LATCH], tmp_path, None, "plain")
    setup = setups[LATCH]
    assert [a.name for a in setup.arcs] == ["D-Q"]
    assert [(a.name, a.sense, a.side_states) for a in setup.enable_arcs] == [
        ("SLEEP_B-Q", "non_unate", [{"D": 1}, {"D": 0}])]
    assert setup.timing_types == {"D-Q": "combinational", "SLEEP_B-Q": "rising_edge"}

    # probe figures by hand, SLEEP_B the larger pin so that it sets the load axis of Q
    cin = {LATCH: {"D": 1.7e-15, "SLEEP_B": 1.9e-15}}
    jobs, plans, domains = flow.lumped_jobs("tt", tt, setups, "* header", cin, {LATCH: 100e-12},
                                            {LATCH: {"D-Q": 100e-12}}, {LATCH: {"D-Q": 250e-12}}, tmp_path)
    assert [type(job).__name__ for job in jobs] == ["LumpedJob", "EnableJob"]
    assert [plan.enable for plan in plans] == [False, True]
    assert jobs[1].opening == "rise" and jobs[1].points[-1].id == chain.STEP_CHECK
    for arc in ("D-Q", "SLEEP_B-Q"):
        assert domains[LATCH][arc]["load_top"] == approx(162.058e-15)
        assert domains[LATCH][arc]["slew_top"] == approx(1.5e-9)
    assert domains[LATCH]["SLEEP_B-Q"]["cin"] == approx(1.9e-15)
    deck = jobs[1].deck(jobs[1].points[:2], 0)
    assert "vdata0 data0 0 pwl(" in deck.text and "alter @vrel[pwl]" in deck.text


CHECK_SLEWS = [5e-12, 40e-12, 320e-12]


def check_outcome(order: str = "given", misses: int = 0) -> constraints.Checks:
    """Refined check grids of 3 x 3 points whose entries all differ: 100 ps per enable slew step, 10 ps per
    data slew step, 1 ps for the hold."""
    grids = []
    for check, sign in (("setup", 1.0), ("hold", -1.0)):
        for edge, base in (("rise", 0.0), ("fall", 500e-12)):
            grid = checkgrid.Grid(check, edge, list(CHECK_SLEWS), list(CHECK_SLEWS))
            items = [((sleep, data), sign * (base + 100e-12 * i + 10e-12 * j + (1e-12 if check == "hold" else 0.0)))
                     for i, sleep in enumerate(CHECK_SLEWS) for j, data in enumerate(CHECK_SLEWS)]
            if order == "reversed":
                items.reverse()
            grid.values = dict(items)
            grids.append(grid)
    pulse = checkgrid.Grid("pulse", "high", list(CHECK_SLEWS), None)
    pulse.values = {(sleep, None): 207e-12 + 50e-12 * i for i, sleep in enumerate(CHECK_SLEWS)}
    grids.append(pulse)
    missed = [checkgrid.Miss(checkgrid.Key("setup", "rise", 14e-12, 5e-12), 5e-12, 9e-12)] * misses
    rounds = [checkgrid.Round(16, 16, [checkgrid.Miss(checkgrid.Key("setup", "rise", 40e-12, 5e-12), 1e-12, 10e-12)]),
              checkgrid.Round(60, 66, missed)]
    return constraints.Checks("tt", checkgrid.Refinement(grids, rounds), {}, {}, constraints.Tally(), [])


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_check_tables_run_over_enable_slew_then_data_slew(order):
    entry = flow.constraint_entry(check_outcome(order), constraints.LatchPins("D", "SLEEP_B", "Q"))
    setup = entry["setup_falling"]["rise"]
    assert setup["index_1"] == CHECK_SLEWS and setup["index_2"] == CHECK_SLEWS
    assert setup["values"][2][1] == approx(210e-12)
    assert entry["setup_falling"]["fall"]["values"][0][2] == approx(520e-12)
    assert entry["hold_falling"]["rise"]["values"][1][0] == approx(-101e-12)
    assert entry["min_pulse_width"]["index_1"] == CHECK_SLEWS
    assert entry["min_pulse_width"]["values"] == approx([207e-12, 257e-12, 307e-12])
    # the midpoint that missed, with its reading and the figure of the point it added
    (miss,) = entry["refinement"][0]["misses"]
    assert (miss["id"], miss["reading"], miss["figure"], miss["share"]) == ("setup.rise.s40.d5", 1e-12, 10e-12, 4.5)
    assert entry["refinement"][1] == {"judged": 60, "midpoints": 66, "misses": []}


def test_check_tables_with_a_missing_figure_fail():
    outcome = check_outcome()
    del outcome.refinement.grid("hold", "fall").values[(40e-12, 5e-12)]
    with pytest.raises(checkgrid.GridError, match=r"hold fall: no figure at hold\.fall\.s40\.d5"):
        flow.constraint_entry(outcome, constraints.LatchPins("D", "SLEEP_B", "Q"))


def test_check_tables_whose_last_round_missed_fail():
    with pytest.raises(FlowError, match="the last round of the check refinement still has misses"):
        flow.constraint_entry(check_outcome(misses=1), constraints.LatchPins("D", "SLEEP_B", "Q"))


def whole_latch_entry(fitted) -> dict:
    entry = with_enable_arc(latch_entry(fitted))
    entry["pin_capacitance"] = flow.pin_capacitances(entry, fitted.model["t_ref"])
    entry["constraints"] = flow.constraint_entry(check_outcome(), constraints.LatchPins("D", "SLEEP_B", "Q"))
    return entry


def build_with_latch(tmp_path: Path, fitted, entry: dict) -> Path:
    """A build folder whose tt fit is the CI fit with the latch entry added."""
    model = json.loads(json.dumps(fitted.model))
    model["cells"][LATCH] = entry
    build = tmp_path / "build"
    (build / "fit" / "tt").mkdir(parents=True)
    (build / "fit" / "tt" / "model.json").write_text(json.dumps(model))
    return build


def test_latch_cell_is_written_with_its_checks(tmp_path, fitted):
    entry = whole_latch_entry(fitted)
    view = kit.read_cells("tt", [LATCH])[LATCH]
    assert emit.missing_groups(view, entry) == []
    # SLEEP_B has no chain context, so it keeps its charge over swing
    assert entry["pin_capacitance"]["SLEEP_B"]["rise"]["written"] == entry["cin"]["SLEEP_B"]

    cells = [emit.lib_cell(name, cell, view_) for name, cell, view_ in
             ((INV_1, fitted.model["cells"][INV_1], kit.read_cells("tt", [INV_1])[INV_1]), (LATCH, entry, view))]
    path = tmp_path / "iffy_effort_tt.lib"
    path.write_text(liberty.library_text("iffy_effort_tt", kit.read_conventions("tt"), cells))
    text = path.read_text()
    cell = text[text.index(f'cell ("{LATCH}")'):]
    for words in ('timing_type : "setup_falling"', 'timing_type : "hold_falling"', 'timing_type : "min_pulse_width"',
                  'timing_type : "rising_edge"', 'clock : "true"', 'isolation_cell_enable_pin : "true"',
                  'related_output_pin : "Q"'):
        assert words in cell, words

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells iffy_effort_tt/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output


@pytest.mark.parametrize("checks, status", [
    # a fit of the fixed grid, which nothing judged between its points
    ({"slews": CHECK_SLEWS}, emit.CHECKS_NOT_JUDGED),
    # a refinement whose last round still missed
    ({"refinement": [{"judged": 5, "midpoints": 5, "misses": [{"id": "setup.rise.s86.6.d5"}]}]}, emit.CHECKS_MISS),
])
def test_emit_leaves_out_a_latch_whose_checks_do_not_hold_between_points(tmp_path, fitted, checks, status):
    # every kit group characterised and the held-out bound met, but the check tables
    # are not shown to hold between their grid points
    entry = whole_latch_entry(fitted)
    entry.update(passed=True, committed=f"tt/{LATCH}.json")
    entry["constraints"] = {**{k: v for k, v in entry["constraints"].items() if k != "refinement"}, **checks}
    build = build_with_latch(tmp_path, fitted, entry)
    path, left_out, _ = emit.emit(build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")
    text = path.read_text()
    # neither a cell nor a committed fit of the library's comment
    assert LATCH not in text
    assert f'cell ("{INV_1}")' in text
    assert [item for item in left_out if item.startswith(f"{LATCH}/")] == [f"{LATCH}/tt: {status}"]
    assert (tmp_path / "lib" / "tt" / "left_out.txt").read_text().count(LATCH) == 1


def test_emit_writes_a_latch_whose_refined_checks_hold(tmp_path, fitted):
    entry = whole_latch_entry(fitted)
    entry.update(passed=True)
    build = build_with_latch(tmp_path, fitted, entry)
    path, left_out, _ = emit.emit(build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")
    assert not [item for item in left_out if item.startswith(f"{LATCH}/")]
    cell = path.read_text()[path.read_text().index(f'cell ("{LATCH}")'):]
    # the setup table of D rising, rows by SLEEP_B slew, in ns
    setup = cell[cell.index('timing_type : "setup_falling"'):]
    setup = setup[setup.index("rise_constraint"):]
    assert 'index_1 ("0.005, 0.04, 0.32")' in setup
    assert 'values ("0, 0.01, 0.02", \\\n' in setup or '"0, 0.01, 0.02"' in setup


def test_emit_names_a_latch_that_misses_its_held_out_bound_by_that(tmp_path, fitted):
    entry = whole_latch_entry(fitted)
    entry.update(passed=False, heldout_worst=1.37)
    build = build_with_latch(tmp_path, fitted, entry)
    _, left_out, _ = emit.emit(build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")
    assert [item for item in left_out if item.startswith(f"{LATCH}/")] == [
        f"{LATCH}/tt: held-out worst 1.37 of the bound"]


def test_emit_refuses_a_latch_without_checks(tmp_path, fitted):
    entry = whole_latch_entry(fitted)
    view = kit.read_cells("tt", [LATCH])[LATCH]
    del entry["constraints"]
    assert emit.missing_groups(view, entry) == [g for g in LATCH_MISSING if g != "SLEEP_B to Q rising_edge"]
    with pytest.raises(EmitError, match="no setup, hold or pulse width"):
        emit.lib_cell(LATCH, entry, view)


def test_opening_edge_of_an_enable_arc():
    assert flow.opening_edge("rising_edge") == "rise"
    assert flow.opening_edge("falling_edge") == "fall"
    with pytest.raises(flow.FlowError, match="combinational"):
        flow.opening_edge("combinational")


def test_missing_groups_without_arcs(fitted):
    view = kit.read_cells("tt", [INV_1])[INV_1]
    assert emit.missing_groups(view, {"arcs": []}) == ["A to Y combinational"]


def test_emit_leaves_the_latch_out(tmp_path, fitted):
    build = build_with_latch(tmp_path, fitted, latch_entry(fitted))
    path, left_out, _ = emit.emit(build, "tt", tmp_path, "iffy-effort emit-lib --corner tt")
    text = path.read_text()
    assert f'cell ("{LATCH}")' not in text
    assert f'cell ("{INV_1}")' in text
    line = [item for item in left_out if item.startswith(f"{LATCH}/tt:")]
    assert len(line) == 1
    for group in LATCH_MISSING:
        assert group in line[0]
    assert not any(item.startswith(f"{INV_1}/") for item in left_out)


# ----------------------------------------------------------------------
# Chain decks per fanout
# ----------------------------------------------------------------------
class Jobs:
    def __init__(self, count):
        self.jobs = list(range(count))


def test_split_runs_groups_by_arc():
    assert flow.split_runs([Jobs(2), Jobs(3)], list("abcde")) == [["a", "b"], ["c", "d", "e"]]


@pytest.mark.parametrize("runs, message", [(list("abcdef"), "1 chain runs belong to no arc"),
                                           (list("abcd"), "3 chain decks of an arc but only 2 runs left")])
def test_split_runs_count_mismatch_fails(runs, message):
    with pytest.raises(FlowError, match=message):
        flow.split_runs([Jobs(2), Jobs(3)], runs)


def test_emit_refuses_mixed_netlist_kinds(tmp_path, fitted):
    data = json.loads((fitted.build / "fit" / "tt" / "model.json").read_text())
    first = next(iter(data["cells"]))
    data["cells"][first]["netlist"]["kind"] = "plain"
    (tmp_path / "fit" / "tt").mkdir(parents=True)
    (tmp_path / "fit" / "tt" / "model.json").write_text(json.dumps(data))
    with pytest.raises(EmitError, match="mixes netlist kinds"):
        emit.emit(tmp_path, "tt", tmp_path, "iffy-effort emit-lib --corner tt")


def test_unknown_netlist_kind_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist kind 'schematic'"):
        flow.netlist("inv_1", tmp_path, None, "schematic")


def test_committed_fits_refuse_plain_netlists(tmp_path):
    with pytest.raises(FlowError, match="committed fits are of the extracted netlists"):
        flow.characterise([flow.REFERENCE_CELL], ["tt"], tmp_path, 1, None, "plain", ["lpflow_clkbufkapwr_2"])


# ----------------------------------------------------------------------
# Signed and left-out corners
# ----------------------------------------------------------------------
CONFIGURATION = """
[[corner]]
name = "tt"
lib = ["build/lib/tt/iffy_effort_tt.lib"]

[[corner]]
name = "ss"
"""


@pytest.fixture
def configuration(tmp_path):
    path = tmp_path / "iffy_effort.toml"
    path.write_text(CONFIGURATION)
    return path


LIBRARY_TEXT = "/*\n * iffy_effort_{corner}\n */\nlibrary (iffy_effort_{corner}) {{\n}}\n"


def corners_report(tmp_path, figures, hashes: dict[str, str] | None = None) -> Path:
    """A corners report that measured the libraries now in tmp_path/build/lib, or the hashes given."""
    inputs = {}
    for corner in ("tt", "ss", "ff"):
        library = emit.library_path(tmp_path / "build", corner)
        library.parent.mkdir(parents=True, exist_ok=True)
        if not library.exists():
            library.write_text(LIBRARY_TEXT.format(corner=corner))
        inputs[str(library)] = (hashes or {}).get(corner, emit.file_hash(library))
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures, "inputs": inputs}))
    return path


def status(tmp_path, configuration, corner, report, pending=None, body=None):
    library = emit.library_path(tmp_path / "build", corner)
    return emit.corner_status(corner, configuration, report, pending or tmp_path / "absent", library, body)


def test_corner_status_signed_and_left_out(tmp_path, configuration):
    report = corners_report(tmp_path, {"kit_median_error_tt_extracted_pct": 6.97,
                                       "kit_median_error_ss_extracted_pct": 12.4})
    tt = status(tmp_path, configuration, "tt", report)
    ss = status(tmp_path, configuration, "ss", report)
    assert tt.startswith("signed:") and "kit median 7.0 % against 10 %" in tt
    assert ss.startswith("left out of the signed configuration") and "names no ss library" in ss
    assert "kit median 12.4 % against 10 %" in ss


def test_corner_status_names_the_reason_on_the_list(tmp_path, configuration):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nproject:corner:ss    ss is written, but its kit median is 12.40 %\n")
    report = tmp_path / "absent.json"
    ss = status(tmp_path, configuration, "ss", report, pending)
    ff = status(tmp_path, configuration, "ff", report, pending)
    assert ss.endswith(f"{pending}: ss is written, but its kit median is 12.40 %")
    assert ff.endswith(f"{pending} has no project:corner:ff row")
    assert "pending" not in status(tmp_path, configuration, "tt", report, pending)


def test_corner_status_without_the_corners_run(tmp_path, configuration):
    assert "kit median not measured yet" in status(tmp_path, configuration, "ss", tmp_path / "absent.json")


def test_corner_status_without_its_figure(tmp_path, configuration):
    report = corners_report(tmp_path, {"kit_median_error_tt_extracted_pct": 6.97})
    assert "not measured yet" in status(tmp_path, configuration, "ff", report)


def test_corner_status_of_a_report_of_other_libraries(tmp_path, configuration):
    figures = {f"kit_median_error_{c}_extracted_pct": 12.4 for c in ("tt", "ss", "ff")}
    report = corners_report(tmp_path, figures, {corner: "0" * 64 for corner in ("tt", "ss", "ff")})
    for corner in ("tt", "ss", "ff"):
        text = status(tmp_path, configuration, corner, report)
        assert "kit median not measured yet" in text and "kit median 12.4" not in text
        assert "measured another" in text


def test_corner_status_of_new_tables_in_a_kept_build(tmp_path, configuration):
    # The report measured the file that stands now, but emit-lib is about to
    # replace it with other tables, so the old median does not hold for them.
    report = corners_report(tmp_path, {"kit_median_error_ss_extracted_pct": 12.4})
    library = emit.library_path(tmp_path / "build", "ss")
    same = emit.library_body(library.read_text())
    assert "kit median 12.4 %" in status(tmp_path, configuration, "ss", report, body=same)
    other = status(tmp_path, configuration, "ss", report, body=same.replace("}", "  cell (x) { }\n}"))
    assert "kit median not measured yet" in other and "other tables" in other


def test_corner_status_garbled_inputs_fail(tmp_path, configuration):
    garbled = tmp_path / "report.json"
    garbled.write_text("{")
    with pytest.raises(EmitError, match="not JSON"):
        emit.corner_status("ss", configuration, garbled)
    with pytest.raises(EmitError, match="is missing"):
        emit.corner_status("ss", tmp_path / "absent.toml", tmp_path / "absent.json")
    configuration.write_text("[[corner]\n")
    with pytest.raises(EmitError, match="iffy_effort.toml"):
        emit.corner_status("ss", configuration, tmp_path / "absent.json")


def test_library_body_without_its_comment_fails():
    with pytest.raises(EmitError, match="starts with its comment block"):
        emit.library_body("library (x) {\n}\n")


# ----------------------------------------------------------------------
# Chain window from the probe's stage delay and slew
# ----------------------------------------------------------------------
def test_chain_window_by_hand():
    arc = {"related": "A", "output": "Y", "arc_steady_slew": 200e-12, "arc_steady_delay": 100e-12}
    assert flow.chain_window(arc, 3) == approx(flow.CHAIN_MARGIN * (3 * 100e-12 + flow.CHAIN_TAIL * 200e-12))
    # delay and slew enter with their own weights, so exchanging them moves the window
    swapped = {**arc, "arc_steady_slew": 100e-12, "arc_steady_delay": 200e-12}
    assert flow.chain_window(swapped, 3) > flow.chain_window(arc, 3)


def test_fit_measures_every_stage_at_fitted_fanouts_and_the_first_elsewhere():
    measured = flow.chain_stages_measured()
    assert sorted(measured) == flow.CHAIN_FANOUTS
    assert {f for f, n in measured.items() if n == flow.CHAIN_FIT_STAGES} == {1, 2, 4, 8}
    assert {f for f, n in measured.items() if n == 1} == {3, 5, 6, 7}
    lengths = flow.chain_lengths()
    assert {f for f, n in lengths.items() if n == flow.CHAIN_FIT_STAGES} == {1, 2, 4, 8}
    assert {f for f, n in lengths.items() if n == flow.HELDOUT_CHAIN_LENGTH} == {3, 5, 6, 7}
    assert all(measured[f] <= lengths[f] for f in flow.CHAIN_FANOUTS)


def test_chain_window_of_an_older_fit_fails():
    with pytest.raises(FlowError, match="A-Y has no arc_steady_delay; fit it again"):
        flow.chain_window({"related": "A", "output": "Y", "arc_steady_slew": 200e-12})


# ----------------------------------------------------------------------
# Expected output of a lumped point and the step check point
# ----------------------------------------------------------------------
def test_expected_output_by_hand():
    expect = flow.expected_output(200 * PS, 300 * PS, 2e-15)
    delay, slew = expect(50 * PS, 16e-15)       # fanout 8: the probe's own figures plus the slew term
    assert delay == approx(200 * PS + flow.EXPECT_DELAY_SLEW * 50 * PS)
    assert slew == approx(300 * PS)
    delay, slew = expect(0.0, 0.0)
    assert delay == approx(flow.EXPECT_DELAY_SHARE * 200 * PS)
    assert slew == approx(flow.EXPECT_SLEW_SHARE * 300 * PS)


@pytest.mark.parametrize("figures", [(0.0, 300 * PS, 2e-15), (200 * PS, -1.0, 2e-15), (200 * PS, 300 * PS, 0.0),
                                     (float("nan"), 300 * PS, 2e-15)])
def test_expected_output_refuses_garbled_probe_figures(figures):
    with pytest.raises(FlowError, match="must be positive"):
        flow.expected_output(*figures)


def test_step_check_point_is_the_fastest_input_into_the_largest_load():
    expect = flow.expected_output(200 * PS, 300 * PS, 2e-15)
    points = [Point("a", 40 * PS, 16e-15), Point("b", 10 * PS, 4e-15), Point("c", 10 * PS, 16e-15),
              Point("d", 80 * PS, 30e-15)]
    for order in (points, points[::-1]):
        worst, quarter = flow.step_check_point(order, expect)
        assert worst.id == "c"
        assert (quarter.slew, quarter.load) == (worst.slew, worst.load)
        assert quarter.step == approx(benches.output_step(300 * PS) / 4)


def test_step_check_point_needs_a_point():
    with pytest.raises(FlowError, match="no lumped point"):
        flow.step_check_point([], flow.expected_output(200 * PS, 300 * PS, 2e-15))


def check_run(moved: float):
    """A one-point plan whose quarter-step copy moved its fall delay by moved of the allowed share."""
    from types import SimpleNamespace
    view = kit.read_cells("tt", [INV_1])[INV_1]
    arc = benches.ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])
    point = Point("p0", 10 * PS, 16e-15)
    quarter = Point("step_quarter", 10 * PS, 16e-15, 0.1 * PS)
    delay = 100 * PS
    levels = {"v0_1": 0.0, "v0_2": 1.8}
    values = {"p0": {"d0_fall": delay, "s0_fall": 80 * PS, "d0_rise": 120 * PS, "s0_rise": 90 * PS, **levels},
              "step_quarter": {"d0_fall": delay + moved * flow.STEP_CHECK_SHARE * fit.bound(delay),
                               "s0_fall": 80 * PS, "d0_rise": 120 * PS, "s0_rise": 90 * PS, **levels}}
    run = benches.SettledRun(values, {"p0": "k", "step_quarter": "k"},
                             {"p0": Path("deck.sp"), "step_quarter": Path("deck.sp")})
    plan = flow.LumpedPlan(INV_1, SimpleNamespace(view=view), arc, {"cin": 2e-15}, [(point, "fit")], (point, quarter))
    rows = {INV_1: []}
    checks = []
    flow.lumped_rows("tt", kit.read_conventions("tt"), [plan], [run], rows, checks)
    return rows, checks


def test_lumped_step_check_passes_just_inside():
    rows, checks = check_run(0.99)
    assert len(rows[INV_1]) == 2
    assert len(checks) == 4
    worst = max(checks, key=lambda row: row["share"])
    assert (worst["edge"], worst["quantity"], worst["point"]) == ("fall", "delay", "p0")
    assert worst["share"] == approx(0.99 * fit.bound(100 * PS) / fit.bound(worst["quarter"]))


def test_step_checks_are_written_and_an_empty_list_fails(tmp_path):
    row = flow.check_row(INV_1, "A-Y", "lumped", Point("p0", 10 * PS, 16e-15), 0, "fall", "delay",
                         100 * PS, 100.2 * PS)
    assert row["share"] == approx(0.2 * PS / (flow.STEP_CHECK_SHARE * fit.bound(100.2 * PS)))
    flow.write_checks(tmp_path / "step_check.csv", [row])
    assert (tmp_path / "step_check.csv").read_text().splitlines()[0] == ",".join(flow.CHECK_COLUMNS)
    with pytest.raises(FlowError, match="no step check"):
        flow.write_checks(tmp_path / "none.csv", [])


def test_lumped_step_check_fails_just_past():
    with pytest.raises(FlowError, match="delay fall of point p0 moved .* at a quarter of the time step"):
        check_run(1.01)
