# ----------------------------------------------------------------------
# test_findings.py  Findings of every kind, ranked for a designer
# ----------------------------------------------------------------------
import csv
import json
import math
import shutil

import pytest

from conftest import approx, iffy
from iffy_effort import compare, findings, fit, flow, predict, sources
from iffy_effort.compare import Ratio
from iffy_effort.findings import Finding, FindingError

PS = 1e-12
INV_1 = "sky130_fd_sc_hd__inv_1"
CELL = "sky130_fd_sc_hd__nocell_1"


def finding(severity: float, name: str = "x") -> Finding:
    return Finding("sources", name, "A-Y", "rise", "tt", "stage delay", 1.0, 1.0, "a", "b", severity, "act")


# ----------------------------------------------------------------------
# The bound and the ranking
# ----------------------------------------------------------------------
def test_bound_share_just_either_side():
    # 5 % of 100 ps, and the 2 ps floor under 40 ps
    assert findings.bound_share(105.01 * PS, 100 * PS) > 1 > findings.bound_share(104.99 * PS, 100 * PS)
    assert findings.bound_share(12.01 * PS, 10 * PS) > 1 > findings.bound_share(11.99 * PS, 10 * PS)


def test_rank_puts_the_worst_first_in_both_orders():
    low, high = finding(1.2, "low"), finding(3.4, "high")
    assert [item.cell for item in findings.rank([low, high])] == ["high", "low"]
    assert [item.cell for item in findings.rank([high, low])] == ["high", "low"]


def test_select_filters_kind_cell_and_corner_of_a_pair():
    one = finding(2.0, INV_1)
    two = Finding("kit-corners", "sky130_fd_sc_hd__lpflow_isobufsrc_4", "A-X", "fall", "ss/tt", "delay ratio", 1.6,
                  1.5, "kit", "ngspice", 1.3, "act")
    assert findings.select([one, two], kind="kit-corners") == [two]
    assert findings.select([one, two], cell="inv_1") == [one]
    assert findings.select([one, two], corner="ss") == [two]
    assert findings.select([one, two], corner="tt") == [one, two]


def test_not_resolved_findings_are_counted_and_listed_on_request():
    hidden = finding(5.0, "hidden")
    hidden.resolved = False
    text = findings.table([hidden, finding(2.0, "shown")], {})
    assert "shown" in text and "hidden" not in text
    assert "1 not resolved are counted and not listed" in text
    assert "hidden" in findings.table([hidden], {}, show_all=True)


# ----------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------
def stage(**values) -> dict:
    row = {column: "" for column in sources.COLUMNS}
    row.update({"cell": CELL, "arc": "A-Y", "corner": "tt", "state": 0, "fanout": 4, "stage": 1, "edge": "rise",
                "quantity": "delay", "role": "stage", "imposed_ps": 20.0, "t_in_ps": 40.0, "load_eq_ff": 8.0,
                "ngspice_ps": 100.0, "model_ps": 100.0})
    row.update(values)
    return row


def dcalc(value: float, slew: float, load: float, table: float, **more) -> dict:
    return {"kit_dcalc_ps": value, "kit_t_in_ps": 40.0, "kit_load_ff": 10.0, "kit_lookup_ps": 100.0 + table,
            "kit_whole_ps": value - 100.0, "kit_slew_ps": slew, "kit_load_ps": load, "kit_table_ps": table,
            "kit_slew_share": "", "kit_load_share": "", "kit_table_share": "", **more}


def write_sources(tmp_path, rows) -> "Path":
    path = tmp_path / "sources.csv"
    sources.write_csv(rows, path)
    return path


def test_source_just_past_the_bound_is_a_finding_and_just_inside_is_not(tmp_path):
    rows = [stage(model_ps=105.01), stage(edge="fall", model_ps=104.99)]
    found = findings.from_sources(write_sources(tmp_path, rows))
    assert [(item.edge, item.source) for item in found] == [("rise", "the chain model")]
    assert found[0].severity == approx(5.01 / 5.0, rel=1e-9)


def test_worst_stage_of_a_group_in_both_orders(tmp_path):
    for order in (1, -1):
        rows = [stage(model_ps=107.0, fanout=2), stage(model_ps=92.0, fanout=6)][::order]
        found = findings.from_sources(write_sources(tmp_path, rows))
        assert len(found) == 1
        assert found[0].value == 92.0 and found[0].detail["worst_fanout"] == 6
        assert found[0].detail["stages"] == 2


def test_dominant_part_in_both_orders():
    rows = [{"kit_slew_ps": -3.0, "kit_load_ps": 5.0, "kit_table_ps": 1.0}]
    assert findings.dominant(rows)[0] == "load"
    rows = [{"kit_slew_ps": 5.0, "kit_load_ps": -3.0, "kit_table_ps": 1.0}]
    assert findings.dominant(rows)[0] == "slew"


def test_report_dcalc_finding_names_its_cause_and_action(tmp_path):
    rows = [stage(**dcalc(112.0, 0.5, 9.0, 2.5))]
    found = [item for item in findings.from_sources(write_sources(tmp_path, rows))
             if item.source.startswith("report_dcalc")]
    assert len(found) == 1
    assert found[0].cause.startswith("the load part of report_dcalc's error")
    # kit load 10 fF against 8 fF delay-equivalent: +25 %, and +12 % in all at fanout 4
    assert "pin capacitance of A overstates its delay-equivalent load by 25.0 %" in found[0].action
    assert "pessimistic by 12.0 % in all at fanout 4" in found[0].action


def test_nan_in_the_sources_table_fails_naming_cell_and_arc(tmp_path):
    path = write_sources(tmp_path, [stage()])
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[sources.COLUMNS.index("model_ps")] = "nan"
    lines[1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FindingError, match=f"model_ps is not finite at {CELL} A-Y"):
        findings.from_sources(path)


def test_sources_finding_against_the_row_it_summarises(fitted, compared):
    path = fitted.build / "compare" / "sources.csv"
    rows = sources.read_csv(path)
    found = [item for item in findings.from_sources(path) if item.source == "report_dcalc with the kit's Liberty"
             and item.corner == "tt" and item.figure == "stage delay"]
    assert found
    item = max(found, key=lambda i: i.severity)
    mine = [row for row in rows if row["cell"] == item.cell and row["arc"] == item.arc and row["edge"] == item.edge
            and row["corner"] == "tt" and row["quantity"] == "delay" and row["fanout"] == item.detail["worst_fanout"]
            and row["stage"] == item.detail["worst_stage"] and row["t_in_ps"] == item.detail["worst_t_in_ps"]]
    assert len(mine) >= 1
    row = max(mine, key=lambda r: abs(r["kit_dcalc_ps"] - r["ngspice_ps"]))
    assert item.value == row["kit_dcalc_ps"]
    assert item.compared == row["ngspice_ps"]
    assert item.severity == approx(abs(row["kit_dcalc_ps"] - row["ngspice_ps"]) / fit.bound(row["ngspice_ps"]),
                                   rel=1e-9)


# ----------------------------------------------------------------------
# textbook
# ----------------------------------------------------------------------
HELDOUT = ["cell", "arc", "edge", "quantity", "context", "stage", "role", "h", "t_in", "load", "measured", "model",
           "ratio", "effort", "effort_ratio"]


def textbook_build(tmp_path, worst: float, first: float = 0.5, ratios: list[tuple[float, float]] | None = None):
    """A fit of one arc whose rise points have the ratios given, (slew, ratio) in the order written."""
    folder = tmp_path / "build" / "fit" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"corner": "tt", "cells": {CELL: {"arcs": [
        {"related": "A", "output": "Y"}]}}}))
    ratios = ratios or [(10e-12, first), (40e-12, worst), (80e-12, 0.2)]
    with (folder / "heldout.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=HELDOUT, lineterminator="\n")
        writer.writeheader()
        for edge in ("rise", "fall"):
            for quantity in ("delay", "slew"):
                for slew, ratio in ratios:
                    writer.writerow({"cell": CELL, "arc": "A-Y", "edge": edge, "quantity": quantity,
                                     "context": "lumped", "stage": 0, "role": "fit", "h": 2.0, "t_in": slew,
                                     "load": 4e-15, "measured": 5e-11, "model": 5e-11, "ratio": 0.1,
                                     "effort": 5.3e-11, "effort_ratio": ratio if edge == "rise" else 0.3})
    return tmp_path / "build"


def test_textbook_just_past_the_bound_is_a_finding_and_just_inside_is_not(tmp_path):
    found, absent = findings.from_textbook(textbook_build(tmp_path / "past", 1.001), "tt")
    assert [(item.edge, item.figure) for item in found] == [("rise", "lumped delay, textbook fit"),
                                                           ("rise", "lumped slew, textbook fit")]
    assert found[0].detail["misses_ps"] == [approx([40.0, 40.0])]
    assert found[0].action.startswith("logical effort misses the bound at input slews of 40.0 ps, and holds it "
                                      "at the other measured slews")
    assert not absent
    assert findings.from_textbook(textbook_build(tmp_path / "inside", 0.999), "tt")[0] == []


SLEWS = [5e-12, 7.07e-12, 10e-12, 14.1e-12, 20e-12, 28.3e-12, 40e-12, 56.6e-12, 80e-12]


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_textbook_misses_apart_in_every_order(tmp_path, order):
    # inv_1 fall at tt missed at 5 ps and held at 14.1, 20 and 28.3 ps, so one least slew said too much
    missing = {5e-12: 1.3, 7.07e-12: 1.1, 40e-12: 1.02, 80e-12: 2.0}
    ratios = [(slew, missing.get(slew, 0.96)) for slew in SLEWS]
    if order == "descending":
        ratios.reverse()
    elif order == "shuffled":
        ratios = [ratios[(4 * k) % len(ratios)] for k in range(len(ratios))]
    found, _ = findings.from_textbook(textbook_build(tmp_path, 0.0, ratios=ratios), "tt")
    assert [item.figure for item in found] == ["lumped delay, textbook fit", "lumped slew, textbook fit"]
    item = found[0]
    assert item.detail["misses_ps"] == [approx([5.0, 7.07]), approx([40.0, 40.0]), approx([80.0, 80.0])]
    assert item.detail["measured_ps"] == approx([5.0, 80.0])
    assert item.detail["worst_t_in_ps"] == approx(80.0) and item.severity == 2.0
    assert item.action == ("logical effort misses the bound at input slews of 5.0 to 7.1 ps (the lowest measured), "
                           "40.0 ps and 80.0 ps (the highest measured), and holds it at the other measured slews; "
                           "size with the written model where it misses")


def ranges(points: list[tuple[float, float]]) -> str:
    rows = [(slew, 2.0, ratio) for slew, ratio in points]
    return findings.slew_ranges(fit.effort_misses(rows), [slew for slew, _ in points])


def test_textbook_slew_ranges_in_words():
    at = [(slew, 0.5) for slew in SLEWS]
    miss = lambda *slews: [(slew, 1.5 if slew in slews else ratio) for slew, ratio in at]
    assert ranges(miss(5e-12, 7.07e-12)) == ("at input slews of 5.0 to 7.1 ps (the lowest measured), and holds it "
                                             "at the other measured slews")
    assert ranges(miss(5e-12)) == "at input slews of 5.0 ps (the lowest measured), and holds it at the other " \
                                  "measured slews"
    assert ranges(miss(56.6e-12, 80e-12)) == ("at input slews of 56.6 to 80.0 ps (the highest measured), and holds "
                                              "it at the other measured slews")
    assert ranges(miss(14.1e-12, 28.3e-12, 20e-12)) == ("at input slews of 14.1 to 28.3 ps, and holds it at the "
                                                        "other measured slews")
    assert ranges(miss(*SLEWS)) == "at every measured input slew, 5.0 to 80.0 ps"


def test_textbook_limit_by_hand_from_the_fit(fitted):
    rows = findings.read_heldout(fitted.build / "fit" / "tt" / "heldout.csv")
    arc = fitted.arc(INV_1)
    for edge in ("rise", "fall"):
        points = [row for row in rows if row["cell"] == INV_1 and row["context"] == "lumped" and row["edge"] == edge
                  and row["quantity"] == "delay" and flow.effort_domain(row, arc["effort_knots"])]
        slews = sorted({row["t_in"] for row in points})
        missing = [any(row["effort_ratio"] > 1.0 for row in points if row["t_in"] == slew) for slew in slews]
        hand = []
        for index, slew in enumerate(slews):
            if missing[index] and (index == 0 or not missing[index - 1]):
                hand.append([slew, slew])
            elif missing[index]:
                hand[-1][1] = slew
        assert hand == arc["edges"][edge]["delay"]["effort_misses"]


def test_textbook_point_of_a_negative_slew_fails(tmp_path):
    build = textbook_build(tmp_path, 1.5, ratios=[(10e-12, 0.5), (-40e-12, 1.5), (80e-12, 0.2)])
    with pytest.raises(FindingError, match=f"{CELL} A-Y lumped rise delay: textbook point .* not positive"):
        findings.from_textbook(build, "tt")


def test_nan_in_the_heldout_table_fails_naming_cell_and_arc(tmp_path):
    build = textbook_build(tmp_path, 1.5)
    path = build / "fit" / "tt" / "heldout.csv"
    path.write_text(path.read_text().replace(",1.5\n", ",nan\n", 1))
    with pytest.raises(FindingError, match=f"effort_ratio of {CELL} A-Y is not finite"):
        findings.from_textbook(build, "tt")


# ----------------------------------------------------------------------
# contexts
# ----------------------------------------------------------------------
def test_contexts_against_the_fit_by_hand(fitted):
    data = fitted.model
    found = findings.from_contexts(fitted.build, "tt")
    expected = []
    for cell, entry in data["cells"].items():
        for arc in entry["arcs"]:
            if "chain" not in arc:
                continue
            for edge in ("rise", "fall"):
                for quantity in ("delay", "slew"):
                    percent = flow.context_difference(arc, edge, quantity, data["t_ref"])
                    lumped = predict.at(arc, "lumped", edge, quantity, data["t_ref"], 4.0)
                    if abs(percent) / 100 * lumped > fit.bound(lumped):
                        expected.append((cell, f"{arc['related']}-{arc['output']}", edge, quantity))
    assert sorted((i.cell, i.arc, i.edge, i.figure.split()[0]) for i in found) == sorted(expected)


def test_contexts_without_t_ref_fail(tmp_path):
    folder = tmp_path / "build" / "fit" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"corner": "tt", "t_ref": None, "cells": {}}))
    with pytest.raises(FindingError, match="t_ref is None"):
        findings.from_contexts(tmp_path / "build", "tt")


# ----------------------------------------------------------------------
# kit corners
# ----------------------------------------------------------------------
def kit_rows(kit_ss: float, legacy_ss: float = 160.0) -> list[dict]:
    return [{"cell": CELL, "arc": "A-Y", "edge": "rise", "delays": {
        "kit": {"tt": 100.0, "ss": kit_ss}, "combined": {"tt": 100.0, "ss": 143.6},
        "legacy": {"tt": 100.0, "ss": legacy_ss}}}]


def test_kit_corner_just_past_the_bound_is_a_finding_and_just_inside_is_not(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text(json.dumps(kit_rows(150.8)))        # 1.508 / 1.436 = 1.0501
    found = findings.from_kit_corners(path)
    assert len(found) == 1 and found[0].corner == "ss/tt"
    assert found[0].severity == approx((1.508 / 1.436 - 1) / 0.05, rel=1e-9)
    path.write_text(json.dumps(kit_rows(150.7)))        # 1.0494
    assert findings.from_kit_corners(path) == []


def test_kit_corner_names_the_legacy_models_only_within_their_bound(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text(json.dumps(kit_rows(160.0, legacy_ss=158.0)))
    assert "legacy device models" in findings.from_kit_corners(path)[0].cause
    path.write_text(json.dumps(kit_rows(160.0, legacy_ss=170.0)))
    assert findings.from_kit_corners(path)[0].cause.startswith("neither model set")


def test_nan_kit_corner_fails_naming_cell_and_arc(tmp_path):
    path = tmp_path / "kit.json"
    rows = kit_rows(150.8)
    rows[0]["delays"]["kit"]["ss"] = math.nan
    path.write_text(json.dumps(rows))
    with pytest.raises(FindingError, match=f"{CELL} A-Y rise kit ss is nan"):
        findings.from_kit_corners(path)


# ----------------------------------------------------------------------
# sensitivity
# ----------------------------------------------------------------------
def test_sensitivity_severity_by_hand(tmp_path):
    rows = [Ratio(CELL, "A-Y", "rise", "ss/tt", "tau_g", "textbook", "lumped", 1.60, 0.01, 2.0, 1.25,
                  1.50, 1.425, 1.575, compare.FLAGGED),
            Ratio(CELL, "A-Y", "fall", "ss/tt", "tau_g", "textbook", "lumped", 1.52, 0.01, 2.0, 1.3,
                  1.50, 1.425, 1.575, compare.SHARED)]
    path = tmp_path / "sensitivity.csv"
    compare.write_csv(rows, path)
    found = findings.from_sensitivity(path)
    assert len(found) == 1 and found[0].edge == "rise"
    assert found[0].severity == approx((1.60 / 1.50 - 1) / 0.05, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_each_sensitivity_finding_follows_its_own_row(tmp_path, monkeypatch, order):
    rows = [Ratio(CELL, "A-Y", "rise", "ss/tt", "tau_g", "textbook", "lumped", 1.60, 0.01, 2.0, 1.25,
                  1.50, 1.425, 1.575, compare.FLAGGED),
            Ratio(CELL, "A-Y", "fall", "ss/tt", "tau_g", "textbook", "lumped", 1.52, 0.01, 2.0, 1.3,
                  1.50, 1.425, 1.575, compare.SHARED),
            Ratio(CELL, "A-Y", "fall", "ss/tt", "tau_p", "tangent", "chain", 1.20, 0.01, 1.2, 1.0,
                  1.40, 1.33, 1.47, compare.FLAGGED)][::order]
    path = tmp_path / "sensitivity.csv"
    compare.write_csv(rows, path)
    # a list of findings in another order than the rows must not change the pairing
    listed = compare.findings
    monkeypatch.setattr(compare, "findings", lambda ratios: listed(ratios)[::-1])
    found = {item.edge: item for item in findings.from_sensitivity(path)}
    assert sorted(found) == ["fall", "rise"]
    assert found["rise"].figure == "tau·g ratio" and found["rise"].source == "lumped textbook fit"
    assert found["rise"].detail["band"] == approx([1.425, 1.575])
    assert "its own tau at ss" in found["rise"].action
    assert found["fall"].figure == "tau·p ratio"
    assert found["fall"].source == "chain written model's tangent at fanout 4 and t_ref"
    assert found["fall"].detail["band"] == approx([1.33, 1.47])
    assert found["fall"].severity == approx((1 - 1.20 / 1.40) / 0.05, rel=1e-9)
    assert "its own parasitic delay at ss" in found["fall"].action


def test_a_ratio_inside_its_band_makes_no_finding():
    row = Ratio(CELL, "A-Y", "fall", "ss/tt", "tau_g", "textbook", "lumped", 1.52, 0.01, 2.0, 1.3,
                1.50, 1.425, 1.575, compare.SHARED)
    with pytest.raises(compare.CompareError, match="inside its band"):
        compare.finding(row)


# ----------------------------------------------------------------------
# Inputs of each kind, and the command
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kind, missing", [
    ("sensitivity", "compare/sensitivity.csv is missing"),
    ("sources", "compare/sources.csv is missing"),
    ("textbook", "fit/tt/model.json is missing"),
    ("contexts", "fit/tt/model.json is missing"),
    ("kit-corners", "kit_corners.json is missing; run iffy-effort cause first"),
])
def test_missing_input_of_a_kind_asked_for_fails(tmp_path, kind, missing):
    with pytest.raises(FindingError, match=missing):
        findings.gather(tmp_path / "build", ["tt"], [kind], tmp_path / "build" / "cause" / "kit_corners.json",
                        strict=True)


def test_every_kind_but_the_cause_record_is_needed(tmp_path):
    with pytest.raises(FindingError, match="compare/sensitivity.csv is missing"):
        findings.gather(tmp_path / "build", ["tt"], list(findings.KINDS),
                        tmp_path / "build" / "cause" / "kit_corners.json")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(FindingError, match="kind sizes: not one of"):
        findings.gather(tmp_path, ["tt"], ["sizes"])


def test_findings_command_prints_the_ranked_table(fitted, compared, tmp_path):
    # the session of fit, compare and findings, on a build without a cause run
    build = tmp_path / "build"
    for name in ("compare/sensitivity.csv", "compare/sources.csv"):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(fitted.build / name, build / name)
    for corner in ("tt", "ss", "ff"):
        (build / "fit" / corner).mkdir(parents=True)
        for name in ("model.json", "heldout.csv"):
            shutil.copy(fitted.build / "fit" / corner / name, build / "fit" / corner / name)
    run = iffy("--build", str(build), "findings")
    assert run.returncode == 0, run.stderr
    saved = json.loads((build / "findings.json").read_text())
    severities = [item["severity"] for item in saved["findings"]]
    assert severities == sorted(severities, reverse=True)
    assert {item["kind"] for item in saved["findings"]} >= {"sensitivity", "sources", "textbook", "contexts"}
    assert "kit-corners" in saved["not_run"]
    lines = run.stdout.splitlines()
    assert lines[0].startswith("severity")
    assert float(lines[1].split()[0]) == approx(severities[0], rel=0, abs=0.006)
    run = iffy("--build", str(build), "findings", "--kind", "kit-corners")
    assert run.returncode == 1
    assert "kit_corners.json is missing; run iffy-effort cause first" in run.stderr
