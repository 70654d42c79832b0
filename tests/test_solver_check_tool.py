# ----------------------------------------------------------------------
# test_solver_check_tool.py  Solver toggle and figures of solver_check.py
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import solver_check  # noqa: E402
from conftest import approx  # noqa: E402
from iffy_effort import spice  # noqa: E402

PS = 1e-12
DECK = (Path(__file__).resolve().parent / "cases" / "solver_chain_deck.sp").read_text()


# ----------------------------------------------------------------------
# Solver line
# ----------------------------------------------------------------------

def test_solver_line_toggles_both_ways():
    solver, plain = solver_check.toggled(DECK, "deck.sp")
    assert solver == "klu"
    assert ".option klu" not in plain and plain.count("\n") == DECK.count("\n") - 1

    solver, back = solver_check.toggled(plain, "deck.sp")
    assert solver == "default" and back == DECK
    lines = back.splitlines()
    assert lines[lines.index(".option klu") + 1] == ""
    assert lines.index(".option klu") < lines.index(".control")


def test_deck_without_the_expected_line_fails():
    plain = solver_check.without_klu(DECK, "deck.sp")
    with pytest.raises(solver_check.SolverCheckError, match="deck.sp: 0 '.option klu' lines"):
        solver_check.without_klu(plain, "deck.sp")
    with pytest.raises(solver_check.SolverCheckError, match="2 '.option klu' lines"):
        solver_check.without_klu(DECK.replace(".option klu\n", ".option klu\n.option klu\n"), "deck.sp")
    with pytest.raises(solver_check.SolverCheckError, match="already has a '.option klu' line"):
        solver_check.with_klu(DECK, "deck.sp")
    solid = "\n".join(line for line in plain.splitlines() if line.strip()) + "\n"
    with pytest.raises(solver_check.SolverCheckError, match="no blank line closes the deck header"):
        solver_check.with_klu(solid, "deck.sp")


# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

def test_printed_measures_of_the_deck():
    assert solver_check.printed(DECK, "deck.sp") == {"t0": ["df2_0_1", "vf2_0_1"]}
    with pytest.raises(solver_check.SolverCheckError, match="deck.sp: the deck prints no measures"):
        solver_check.printed(".control\necho \"iffy done\"\n.endc\n", "deck.sp")


def test_log_with_a_missing_or_non_finite_measure_fails():
    measures = solver_check.printed(DECK, "deck.sp")
    good = "iffy t0 df2_0_1 6.46099E-11\niffy t0 vf2_0_1 4.04197E-05\niffy done\n"
    assert solver_check.read_measures(good, measures, "tt chain") == {"t0": {"df2_0_1": approx(64.6099 * PS),
                                                                             "vf2_0_1": approx(4.04197e-5)}}
    with pytest.raises(spice.SpiceError, match="tt chain: measure vf2_0_1 of point t0 is missing"):
        solver_check.read_measures("iffy t0 df2_0_1 6.46099E-11\niffy done\n", measures, "tt chain")
    with pytest.raises(spice.SpiceError, match="tt chain: measure df2_0_1 of point t0 is not finite"):
        solver_check.read_measures(good.replace("6.46099E-11", "nan"), measures, "tt chain")
    with pytest.raises(spice.SpiceError, match="tt chain: measure df2_0_1 of point t0 failed"):
        solver_check.read_measures(good.replace(" 6.46099E-11", ""), measures, "tt chain")
    with pytest.raises(spice.SpiceError, match="truncated"):
        solver_check.read_measures(good.replace("iffy done\n", ""), measures, "tt chain")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_largest_change_wins_in_both_orders():
    # 0.3 ps on 100 ps is 0.06 of the bound, 0.6 ps on 400 ps is 0.03
    reference = {"p0": {"d0_rise": 100 * PS, "s0_rise": 400 * PS}}
    first = {"p0": {"d0_rise": 100.3 * PS, "s0_rise": 400.6 * PS}}
    last = {"p0": {"d0_rise": 100.3 * PS, "s0_rise": 401.6 * PS}}
    for values in (first, {"p0": dict(reversed(list(first["p0"].items())))}):
        change = solver_check.largest_change(reference, values, "test")
        assert (change.name, change.share) == ("d0_rise", approx(0.06))
    change = solver_check.largest_change(reference, last, "test")
    assert (change.name, change.share) == ("s0_rise", approx(0.08))
    assert solver_check.largest_change(last, reference, "test").name == "s0_rise"


def test_settle_levels_are_compared_apart_in_volts():
    reference = {"t0": {"df2_0_1": 100 * PS, "vf2_0_1": 1e-5}}
    values = {"t0": {"df2_0_1": 100 * PS, "vf2_0_1": 3e-5}}
    assert solver_check.largest_change(reference, values, "test").share == 0
    level = solver_check.largest_change(reference, values, "test", levels=True)
    assert (level.name, level.share) == ("vf2_0_1", approx(2e-5))


def test_measure_of_one_run_only_fails():
    reference = {"t0": {"df2_0_1": 100 * PS, "of2_0_1": 50 * PS}}
    with pytest.raises(solver_check.SolverCheckError, match="test: measure of2_0_1 of point t0 is in one run only"):
        solver_check.largest_change(reference, {"t0": {"df2_0_1": 100 * PS}}, "test")
    with pytest.raises(solver_check.SolverCheckError, match="test: measure of2_0_1 of point t0 is in one run only"):
        solver_check.largest_change({"t0": {"df2_0_1": 100 * PS}}, reference, "test")


def test_median_of_the_cpu_times():
    runs = [{"solver": "klu", "cpu": cpu, "wall": cpu + 1} for cpu in (3.0, 1.0, 2.0)]
    runs += [{"solver": "default", "cpu": cpu, "wall": cpu} for cpu in (4.0, 1.0, 3.0, 2.0)]
    entry = {"file": "deck.sp", "runs": runs}
    assert solver_check.medians(entry, "klu") == (approx(2.0), approx(3.0))
    assert solver_check.medians(entry, "default") == (approx(2.5), approx(2.5))
    with pytest.raises(solver_check.SolverCheckError, match="deck.sp: no run with the klu solver"):
        solver_check.medians({"file": "deck.sp", "runs": runs[3:]}, "klu")


def test_pair_ratios_follow_the_pairs():
    runs = [{"solver": "default", "pair": 2, "cpu": 8.0}, {"solver": "klu", "pair": 1, "cpu": 9.0},
            {"solver": "klu", "pair": 2, "cpu": 10.0}, {"solver": "default", "pair": 1, "cpu": 12.0}]
    assert solver_check.pair_ratios({"file": "deck.sp", "runs": runs}) == [approx(0.75), approx(1.25)]
    with pytest.raises(solver_check.SolverCheckError, match=r"deck.sp: pairs \[2\] lack a run of one solver"):
        solver_check.pair_ratios({"file": "deck.sp", "runs": runs[1:]})


# ----------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------

def change_of(value: float) -> dict:
    change = solver_check.largest_change({"p0": {"d0_rise": 100 * PS}}, {"p0": {"d0_rise": value}}, "test")
    return solver_check.asdict(change)


def record(corner: str, klu_cpu: float = 9.0, moved: float = 100 * PS) -> dict:
    decks = []
    for kind in solver_check.KINDS:
        runs = [{"solver": solver, "pair": pair, "cpu": cpu, "wall": cpu, "load": 2.0, "other_ngspice": 0}
                for pair in (1, 2, 3) for solver, cpu in (("klu", klu_cpu), ("default", 10.0))]
        level = {"share": 0.0, "point": "p0", "name": "v0_1", "reference": 1.8, "value": 1.8}
        decks.append({"kind": kind, "file": f"runs/{corner}/cell/A-Y/deck.sp", "written": "default",
                      "measures": 3, "runs": runs, "change": change_of(moved), "level": level,
                      "repeat": {"klu": 0.0, "default": 0.0}})
    return {"command": "python3 tools/solver_check.py run", "commit": "abc1234", "date": "DATE",
            "machine": "x86_64, 8 cores", "ngspice": "ngspice-45", "corner": corner, "pairs": 3, "cell": "cell",
            "arc": "A-Y", "load": {"start": [2.0, 2.0, 2.0], "end": [2.0, 2.0, 2.0]},
            "other_ngspice": {"start": 0, "end": 0}, "decks": decks}


def test_change_just_past_a_hundredth_of_the_bound_drops_klu():
    # 0.05 ps is a hundredth of the 5 ps bound of 100 ps
    inside = [record(corner, moved=100.0499 * PS) for corner in solver_check.CORNERS]
    past = inside[:1] + [record("ss", moved=100.0501 * PS)] + inside[2:]
    assert solver_check.verdict(inside, "chain")["keep"]
    outcome = solver_check.verdict(past, "chain")
    assert not outcome["keep"] and outcome["cheaper"] and outcome["shares"]["ss"] > solver_check.SAME


def test_klu_dearer_at_one_corner_is_dropped():
    records = [record("tt"), record("ss", klu_cpu=10.0), record("ff")]
    outcome = solver_check.verdict(records, "lumped")
    assert not outcome["keep"] and outcome["unchanged"]
    assert outcome["ratios"] == {"tt": approx(0.9), "ss": approx(1.0), "ff": approx(0.9)}
    with pytest.raises(solver_check.SolverCheckError, match="needs records of tt, ss, ff; ff missing"):
        solver_check.verdict(records[:2], "lumped")


def test_report_names_the_tool_and_the_figures(tmp_path):
    paths = []
    for corner in solver_check.CORNERS:
        paths.append(tmp_path / f"{corner}.json")
        paths[-1].write_text(json.dumps(record(corner, moved=100.02 * PS)))
    records = [solver_check.load(path) for path in paths]
    text = solver_check.report(records, "python3 tools/solver_check.py report tt.json ss.json ff.json")
    assert text.splitlines()[2].startswith("Generated by tools/solver_check.py (`python3 tools/solver_check.py "
                                           "report")
    assert "| tt | chain | 3 | 9.0 | 10.0 | 0.900 | 9.0 | 10.0 | 0.900 | 0.900 to 0.900 |" in text
    assert "0.004 | p0 d0_rise, 100.02 ps against 100 ps" in text
    assert text.count("so KLU is kept") == 2


def test_garbled_record_fails_with_the_file_named(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"command": "run", "decks": [')
    with pytest.raises(solver_check.SolverCheckError, match="tt.json: not a JSON record"):
        solver_check.load(path)
    entry = record("tt")
    entry["decks"] = entry["decks"][:1]
    path.write_text(json.dumps(entry))
    with pytest.raises(solver_check.SolverCheckError, match="tt.json: not a record .* 0 lumped decks"):
        solver_check.load(path)
    entry = record("tt")
    entry["decks"][0]["runs"][0]["cpu"] = "nan"
    path.write_text(json.dumps(entry))
    with pytest.raises(solver_check.SolverCheckError, match="tt.json: not a record .* CPU is not a finite number"):
        solver_check.load(path)


# ----------------------------------------------------------------------
# Deck choice
# ----------------------------------------------------------------------

def test_costliest_fanout_8_chain_deck_at_tt_picks_the_arc(tmp_path):
    with pytest.raises(solver_check.SolverCheckError, match="holds no fanout-8 chain deck"):
        solver_check.chosen_arc(tmp_path)
    for cell, transients in (("inv_1", 1), ("inv_2", 3), ("inv_4", 2)):
        folder = tmp_path / "runs" / "tt" / cell / "A-Y.chain" / "run_f8"
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text("x1 a y inv\n.control\n" + "tran 1e-12 1e-9 0 1e-12\n" * transients)
    assert solver_check.chosen_arc(tmp_path) == ("inv_2", "A-Y")
    with pytest.raises(solver_check.SolverCheckError, match="deck.sp is missing, the lumped deck of inv_2 A-Y"):
        solver_check.deck_files(tmp_path, "tt", "inv_2", "A-Y")
