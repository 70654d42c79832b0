# ----------------------------------------------------------------------
# test_wholechain.py  Whole chains against the model and sta
# ----------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from iffy_effort import emit, extract, kit, wholechain
from iffy_effort.fit import FitError, Model
from iffy_effort.wholechain import WholeChainError
from conftest import approx, iffy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INV_1 = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
EMIT_COMMAND = "iffy-effort emit-lib --corner tt -o build/"
EDGES = ("rise", "fall")
PS = 1e-12
ROUNDING = 0.0051       # ps, the chain command prints two decimals


@pytest.fixture(scope="module")
def conventions():
    return kit.read_conventions("tt")


@pytest.fixture(scope="module")
def library(fitted) -> Path:
    # Written with the command of make main, so the committed sample still matches.
    path, left_out, _ = emit.emit(fitted.build, "tt", fitted.build, EMIT_COMMAND)
    # every cell is written at tt, the latch with its refined check tables
    assert left_out == []
    return path


# ----------------------------------------------------------------------
# sta path log
# ----------------------------------------------------------------------
GOOD_LOG = (CASES / "whole_paths.txt").read_text()
GOOD_ARRIVALS = {(0.01, "rise"): 0.335667, (0.01, "fall"): 0.388307,
                 (0.08, "rise"): 0.370252, (0.08, "fall"): 0.431151}     # ns, as the log prints them


def reports(log: str) -> list[tuple[int, int]]:
    starts = [m.start() for m in re.finditer(r"^iffy-path ", log, re.MULTILINE)]
    return list(zip(starts, starts[1:] + [log.index("iffy-sta done")]))


def test_parse_paths_good_log(conventions):
    got = wholechain.parse_paths(GOOD_LOG, conventions, "whole_paths.txt", 0, 2)
    assert len(got) == 4
    for (slew, edge), arrival in GOOD_ARRIVALS.items():
        found = [value for (imposed, side), value in got.items()
                 if side == edge and imposed == approx(slew * 1e-9, rel=1e-9)]
        assert len(found) == 1, f"no single {edge} path at {slew} ns"
        assert found[0] == approx(arrival * 1e-9, rel=1e-9)


def no_done_line(log: str) -> str:
    return log.replace("iffy-sta done\n", "")


def one_report_fewer(log: str) -> str:
    start, end = reports(log)[1]
    return log[:start] + log[end:]


def two_arrivals(log: str) -> str:
    line = re.search(r"^.*data arrival time\n", log, re.MULTILINE).group(0)
    return log.replace(line, line + line, 1)


def garbled_arrival(log: str) -> str:
    return log.replace("0.335667   data arrival time", "0.33x667   data arrival time", 1)


def error_line(log: str) -> str:
    return log.replace("iffy-sta done", "Error: path.tcl line 9, no paths found.\niffy-sta done")


def warning_line(log: str) -> str:
    return log.replace("iffy-sta done", "Warning: chain.v line 4, module sky130_fd_sc_hd__inv_1 not found.\n"
                                        "iffy-sta done")


def repeated_report(log: str) -> str:
    # the rising report at 10 ps stands in the place of the falling one
    (start, end), (other, after), *_ = reports(log)
    return log[:other] + log[start:end] + log[after:]


@pytest.mark.parametrize("spoil, message", [
    (no_done_line, "truncated"),
    (one_report_fewer, "3 path reports, not 4"),
    (two_arrivals, "2 arrival times"),
    (garbled_arrival, "is not a number"),
    (error_line, "Error: path.tcl"),
    (warning_line, "Warning: chain.v"),
])
def test_parse_paths_bad_log_fails(conventions, spoil, message):
    log = spoil(GOOD_LOG)
    assert log != GOOD_LOG
    with pytest.raises(WholeChainError, match=message):
        wholechain.parse_paths(log, conventions, "case", 0, 2)


def test_parse_paths_exit_code_fails(conventions):
    with pytest.raises(WholeChainError, match="exited with 1"):
        wholechain.parse_paths(GOOD_LOG, conventions, "case", 1, 2)


def test_parse_paths_repeated_report_fails(conventions):
    log = repeated_report(GOOD_LOG)
    assert log.count("iffy-path 0.01 rise") == 2 and "iffy-path 0.01 fall" not in log
    with pytest.raises(WholeChainError):
        wholechain.parse_paths(log, conventions, "case", 0, 2)


# ----------------------------------------------------------------------
# Error, worst and the 10 % gate
# ----------------------------------------------------------------------
def test_error_is_a_share_of_the_measured_delay():
    assert wholechain.error(110 * PS, 100 * PS) == approx(0.10, rel=1e-12)
    assert wholechain.error(90 * PS, 100 * PS) == approx(-0.10, rel=1e-12)


@pytest.mark.parametrize("errors, expected", [
    ([-0.08, 0.05], -0.08),
    ([0.05, -0.08], -0.08),
    ([0.08, -0.05], 0.08),
    ([-0.05, 0.08], 0.08),
    ([0.01, -0.03, 0.02], -0.03),
])
def test_worst_is_the_largest_absolute_error(errors, expected):
    rows = [{"source": "rise", "slew": 10 * PS * (k + 1), "error": e} for k, e in enumerate(errors)]
    assert wholechain.worst(rows)["error"] == expected


def test_bound_is_exactly_ten_percent():
    assert wholechain.passes(0.10)
    assert wholechain.passes(0.10 * (1 - 1e-6))
    assert not wholechain.passes(0.10 * (1 + 1e-6))


def test_nan_error_fails():
    rows = [{"source": "rise", "slew": 10 * PS, "error": 0.01},
            {"source": "fall", "slew": 10 * PS, "error": float("nan")}]
    with pytest.raises(FitError, match="nan"):
        wholechain.worst(rows)
    assert not wholechain.passes(float("nan"))


# ----------------------------------------------------------------------
# Chain model stage by stage
# ----------------------------------------------------------------------
# Lines in slew t and fanout h, in ps:
#   delay rise 20 + 0.2 (t - 10) + 5 h      slew rise  8 + 0.1 (t - 10) + 6 h
#   delay fall 10 + 0.1 (t - 10) + 3 h      slew fall  6 + 0.05 (t - 10) + 4 h
KNOTS = [10 * PS, 100 * PS]
LINES = {
    ("rise", "delay"): (20, 0.2, 5),
    ("fall", "delay"): (10, 0.1, 3),
    ("rise", "slew"):  (8, 0.1, 6),
    ("fall", "slew"):  (6, 0.05, 4),
}


def line_model(base: float, per_slew: float, per_h: float) -> dict:
    rows = [[(base + per_slew * (knot / PS - 10)) * PS, 0.0, per_h * PS, 0.0] for knot in KNOTS]
    return Model(KNOTS, rows, (1.0, 8.0)).to_json()


def hand_arc(sense: str) -> dict:
    edges = {edge: {quantity: {"model": line_model(*LINES[(edge, quantity)])} for quantity in ("delay", "slew")}
             for edge in EDGES}
    return {"related": "A", "output": "Y", "sense": sense, "chain": {"edges": edges}}


# stage by stage from 50 ps at fanout 4: (edge in, edge out, t_in, delay, slew) in ps
HAND_STAGES = {
    ("negative_unate", "rise"): [("rise", "fall", 50.0, 26.0, 24.0),
                                 ("fall", "rise", 24.0, 42.8, 33.4),
                                 ("rise", "fall", 33.4, 24.34, 23.17)],
    ("negative_unate", "fall"): [("fall", "rise", 50.0, 48.0, 36.0),
                                 ("rise", "fall", 36.0, 24.6, 23.3),
                                 ("fall", "rise", 23.3, 42.66, 33.33)],
    ("positive_unate", "rise"): [("rise", "rise", 50.0, 48.0, 36.0),
                                 ("rise", "rise", 36.0, 45.2, 34.6),
                                 ("rise", "rise", 34.6, 44.92, 34.46)],
    ("positive_unate", "fall"): [("fall", "fall", 50.0, 26.0, 24.0),
                                 ("fall", "fall", 24.0, 23.4, 22.7),
                                 ("fall", "fall", 22.7, 23.27, 22.635)],
}


@pytest.mark.parametrize("sense, first", list(HAND_STAGES))
def test_model_stages_by_hand(sense, first):
    rows = wholechain.model_stages(hand_arc(sense), 4, 3, 50 * PS, first)
    assert [row["stage"] for row in rows] == [0, 1, 2]
    for row, (edge_in, edge_out, t_in, delay, slew) in zip(rows, HAND_STAGES[(sense, first)]):
        assert (row["edge_in"], row["edge"]) == (edge_in, edge_out)
        assert row["t_in"] == approx(t_in * PS, rel=1e-9)
        assert row["delay"] == approx(delay * PS, rel=1e-9)
        assert row["slew"] == approx(slew * PS, rel=1e-9)
    for before, after in zip(rows, rows[1:]):
        assert after["t_in"] == before["slew"]
        assert after["edge_in"] == before["edge"]


def test_model_stages_leaving_the_knots_fails():
    # 3 ps lies below the first knot of 10 ps
    with pytest.raises(FitError, match="outside the fitted"):
        wholechain.model_stages(hand_arc("negative_unate"), 4, 3, 3 * PS, "rise")


# ----------------------------------------------------------------------
# iffy-effort chain on the fitted build
# ----------------------------------------------------------------------
STAGE_ROW = re.compile(r"^(rise|fall)\s+(\d+)\s+(rise|fall)" + r"\s+([0-9.]+)" * 5 + r"\s+(-?[0-9.]+)" * 3 + r"$")
SUM_ROW = re.compile(r"^(rise|fall)\s+sum" + r"\s+([0-9.]+)" * 3 + r"\s+(-?[0-9.]+)" * 3 + r"$")
CHAIN_STAGES = 5
STAGE_SHARE = 0.10      # a stage of the chain model against ngspice


@pytest.fixture(scope="module")
def chain_session(fitted):
    run = iffy("chain", CLKINV, "--stages", str(CHAIN_STAGES), "--fanout", "4", "--corner", "tt")
    assert run.returncode == 0, run.stderr
    return run.stdout


def stage_rows(stdout: str) -> dict[str, list[dict]]:
    columns = ("t_in", "ngspice", "model", "t_in_sta", "dcalc", "slew", "load", "table")
    out: dict[str, list[dict]] = {edge: [] for edge in EDGES}
    for line in stdout.splitlines():
        found = STAGE_ROW.match(line)
        if found:
            source, stage, edge = found.group(1), int(found.group(2)), found.group(3)
            out[source].append({"stage": stage, "edge": edge,
                                **dict(zip(columns, map(float, found.groups()[3:])))})
    return out


def sum_rows(stdout: str) -> dict[str, dict]:
    out = {}
    for line in stdout.splitlines():
        found = SUM_ROW.match(line)
        if found:
            assert found.group(1) not in out, f"two sum rows for a {found.group(1)} input"
            out[found.group(1)] = dict(zip(("ngspice", "model", "dcalc", "slew", "load", "table"),
                                           map(float, found.groups()[1:])))
    return out


def test_chain_command_columns(chain_session):
    header = [line for line in chain_session.splitlines() if line.startswith("input")]
    assert len(header) == 1
    assert header[0].split()[:8] == ["input", "stage", "edge", "t_in", "ngspice", "model", "t_in", "sta"]
    assert "dcalc" in header[0]
    assert CLKINV in chain_session.splitlines()[0] and "50.0 ps" in chain_session.splitlines()[0]


@pytest.mark.parametrize("source", EDGES)
def test_chain_command_rows(fitted, chain_session, source):
    rows = stage_rows(chain_session)[source]
    totals = sum_rows(chain_session)
    flip = {"rise": "fall", "fall": "rise"}

    # one row per stage, inverting edges
    assert [row["stage"] for row in rows] == list(range(CHAIN_STAGES))
    assert [row["edge"] for row in rows] == [flip[source], source] * 2 + [flip[source]]
    assert rows[0]["t_in"] == approx(50.0, rel=0, abs=ROUNDING)
    assert rows[0]["t_in_sta"] == approx(50.0, rel=0, abs=ROUNDING)

    # model column by hand from the stored chain model
    predicted = wholechain.model_stages(fitted.arc(CLKINV), 4, CHAIN_STAGES, 50 * PS, source)
    for row, guess in zip(rows, predicted):
        assert row["model"] == approx(guess["delay"] / PS, rel=0, abs=ROUNDING)
        assert row["ngspice"] == approx(row["model"], rel=STAGE_SHARE)

    # report_dcalc's parts add up to its error on every stage, to the printed digits
    for row in rows:
        assert row["slew"] + row["load"] + row["table"] == approx(row["dcalc"] - row["ngspice"], rel=0,
                                                                  abs=5 * ROUNDING)
    assert rows[0]["slew"] == approx(0.0, rel=0, abs=ROUNDING)

    # sum rows
    assert source in totals
    for column in ("ngspice", "model", "dcalc", "slew", "load", "table"):
        assert totals[source][column] == approx(sum(row[column] for row in rows), rel=0,
                                                abs=ROUNDING * (CHAIN_STAGES + 1))


def test_chain_command_unknown_corner():
    run = iffy("chain", CLKINV, "--stages", "5", "--fanout", "4", "--corner", "ss_n40C_1v28")
    assert run.returncode == 1
    assert "corner ss_n40C_1v28" in run.stderr
    assert run.stdout == ""


# ----------------------------------------------------------------------
# Whole-chain bench under the signoff interface
# ----------------------------------------------------------------------
AGAINST = ("model", "sta")
BENCH_ROW = re.compile(r"^# (model|sta) A-Y (rise|fall) input at ([0-9.]+) ps: ([0-9.]+) ps against ngspice "
                       r"([0-9.]+) ps \(([+-][0-9.]+) %\)$")


@pytest.fixture(scope="module")
def whole_runs(fitted, library, tmp_path_factory):
    # One run gives both sources from one simulation, as under signoff.
    folder = tmp_path_factory.mktemp("signoff")
    header = folder / "header.spice"
    header.write_text(f'.lib "{kit.model_lib_path()}" tt\n'
                      ".option seed=1\n"
                      ".temp 25\n"
                      ".param vdd=1.8\n")
    # signoff supplies its own C-only extraction, which equals the project's
    netlist = folder / "cells.spice"
    netlist.write_text(extract.extract(INV_1, fitted.build).path.read_text())
    quiet = {name: value for name, value in os.environ.items() if name not in SIGNOFF}
    env = {**quiet, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}
    run = iffy("wholechain", "--cell", INV_1, "--against", "both", env=env)
    lines = run.stdout.strip().splitlines()
    figures = [line for line in lines if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in figures] == [f"{against}_A_Y" for against in AGAINST], \
        run.stdout[-500:] + run.stderr
    results = {}
    for against, figure in zip(AGAINST, figures):
        mine = [line for line in lines if line.startswith(f"# {against} ")]
        text = "\n".join(mine + [f"worst = {figure.split(' = ')[1]}"]) + "\n"
        results[against] = (run.returncode, text, run.stderr)
    return results


def bench_rows(stdout: str, against: str) -> list[dict]:
    rows = []
    for line in stdout.strip().splitlines()[:-1]:
        found = BENCH_ROW.match(line)
        assert found, f"unexpected line {line!r}"
        assert found.group(1) == against
        rows.append({"source": found.group(2), "slew": float(found.group(3)), "predicted": float(found.group(4)),
                     "measured": float(found.group(5)), "error": float(found.group(6))})
    return rows


def worst_of(stdout: str) -> float:
    found = re.fullmatch(r"worst = ([0-9.eE+-]+)", stdout.strip().splitlines()[-1])
    assert found, f"last line {stdout.strip().splitlines()[-1]!r}"
    return float(found.group(1))


@pytest.mark.parametrize("against", AGAINST)
def test_whole_chain_extracted_netlist(fitted, whole_runs, against):
    code, stdout, stderr = whole_runs[against]
    assert code == 0, stderr
    rows = bench_rows(stdout, against)
    # whole chains run at the effort knots, where the chain context was fitted
    knots = fitted.arc(INV_1)["effort_knots"]
    assert sorted((row["slew"], row["source"]) for row in rows) == sorted(
        (round(knot / PS, 1), source) for knot in knots for source in EDGES)

    worst = worst_of(stdout)
    assert 0 < worst < 100 * wholechain.BOUND
    assert worst == approx(max(abs(row["error"]) for row in rows), rel=0, abs=0.006)


def test_whole_chain_model_figures_by_hand(fitted, whole_runs):
    # the model figure is the sum of the stored chain model, stage by stage
    arc = fitted.arc(INV_1)
    for row in bench_rows(whole_runs["model"][1], "model"):
        stages = wholechain.model_stages(arc, wholechain.FANOUT, wholechain.STAGES, row["slew"] * PS, row["source"])
        assert row["predicted"] == approx(sum(stage["delay"] for stage in stages) / PS, rel=0, abs=0.006)
        assert row["error"] == approx(100 * (row["predicted"] - row["measured"]) / row["measured"], rel=0, abs=0.006)


def test_whole_chain_runs_agree_on_ngspice(whole_runs):
    measured = [{(row["slew"], row["source"]): row["measured"] for row in bench_rows(whole_runs[against][1], against)}
                for against in AGAINST]
    assert measured[0] == measured[1]
    # the falling input meets three rising outputs of inv_1, so its path is the slower
    assert all(measured[0][(slew, "fall")] > measured[0][(slew, "rise")] for slew, _ in measured[0])


# ----------------------------------------------------------------------
# Whole chains of every arc
# ----------------------------------------------------------------------
def configuration() -> dict:
    import tomllib
    return tomllib.loads((ROOT / "signoff" / "iffy_effort.toml").read_text())


def test_every_arc_of_every_fitted_cell_has_its_whole_chain_rows(fitted):
    config = configuration()
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {spec["name"]: spec for spec in config["spec"] if spec["name"].startswith("chain_")}
    # sta reads the signed library, so a cell left out of it has model rows only
    _, left_out, _ = emit.emit(fitted.build, "tt", fitted.build, "iffy-effort emit-lib --corner tt -o build/")
    written = {name for name in fitted.model["cells"] if not any(item.startswith(f"{name}/") for item in left_out)}
    assert written
    # sta's rows stand at the corners whose library is signed, that is named in the configuration
    signed = [corner["name"] for corner in config["corner"] if corner.get("lib")]
    assert signed and signed[0] == "tt"
    expected = set()
    for corner, model in fitted.corners.items():
        for name, cell in model["cells"].items():
            short = name.removeprefix("sky130_fd_sc_hd__")
            bench = benches.get(f"chain_{short}")
            assert bench is not None, f"{name} at {corner} has no whole-chain bench"
            against = "both" if name in written else "model"
            assert bench["cell"] == name and f"--against {against}" in bench["command"]
            # a latch enable arc has lumped rows only, and so no whole chain
            for arc in wholechain.arc_entries(model, name, corner):
                for source in ("model", "sta") if name in written else ("model",):
                    figure = wholechain.figure_name(source, arc)
                    row = f"chain_{source}_{short}_{figure.removeprefix(source + '_')}"
                    expected.add(row)
                    assert row in rows, f"{name} {arc['related']} to {arc['output']} at {corner}: no row {row}"
                    assert rows[row]["figure"] == f"chain_{short}.{figure}"
                    assert rows[row]["max"] == 100 * wholechain.BOUND
                    assert rows[row].get("corners") == (signed if source == "sta" else None)
    # no row for an arc that no fit has
    assert set(rows) == expected
    lumped_only = [(name, arc["related"]) for model in fitted.corners.values() for name, cell in model["cells"].items()
                   for arc in cell["arcs"] if "chain" not in arc]
    assert lumped_only and all(arc == "SLEEP_B" for _, arc in lumped_only)


def test_figure_lines_of_two_arcs():
    arcs = [{"related": "A", "output": "X"}, {"related": "SLEEP", "output": "X"}]
    results = [(arcs[0], {"model": (0.0212, ["# model A-X point"]), "sta": (0.10000004, ["# sta A-X point"])}),
               (arcs[1], {"model": (0.0311, ["# model SLEEP-X point"]), "sta": (0.05, ["# sta SLEEP-X point"])})]
    lines = wholechain.figure_lines(results, ["model", "sta"])
    assert lines[:4] == ["# model A-X point", "# sta A-X point", "# model SLEEP-X point", "# sta SLEEP-X point"]
    figures = dict(line.split(" = ") for line in lines[4:])
    assert list(figures) == ["model_A_X", "sta_A_X", "model_SLEEP_X", "sta_SLEEP_X"]
    # just past the 10 % bound stays past it when printed
    assert float(figures["sta_A_X"]) > 100 * wholechain.BOUND
    assert float(figures["model_SLEEP_X"]) == approx(3.11, rel=1e-12)
    only_model = wholechain.figure_lines(results, ["model"])
    assert [line.split(" = ")[0] for line in only_model if not line.startswith("#")] == ["model_A_X", "model_SLEEP_X"]


def test_cell_without_arcs_has_no_whole_chain():
    with pytest.raises(WholeChainError, match="no characterised arc"):
        wholechain.arc_entries({"cells": {INV_1: {"arcs": []}}}, INV_1, "tt")
    with pytest.raises(WholeChainError, match="has no fit at tt"):
        wholechain.arc_entries({"cells": {}}, INV_1, "tt")


# ----------------------------------------------------------------------
# sta reads a written library only where it holds the cell
# ----------------------------------------------------------------------
def test_written_in_finds_a_cell_of_the_library(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text('library ("x") {\n    cell ("sky130_fd_sc_hd__inv_1") {\n    }\n}\n'
                    '/* cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") left out */\n')
    assert wholechain.written_in(path, "sky130_fd_sc_hd__inv_1")
    # a cell named only in a comment, or a cell whose name begins the same, is not written
    assert not wholechain.written_in(path, "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    assert not wholechain.written_in(path, "sky130_fd_sc_hd__inv")


def test_written_in_a_missing_library_fails(tmp_path):
    with pytest.raises(wholechain.WholeChainError, match="missing; run emit-lib first"):
        wholechain.written_in(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_1")
