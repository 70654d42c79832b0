# ----------------------------------------------------------------------
# test_chain_step_tool.py  Deck variants and figures of chain_step.py
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import chain_step  # noqa: E402
from conftest import approx  # noqa: E402

PS = 1e-12
STOP = "7.81049e-10"


def edge(point: str, order: str, rising: bool) -> list[str]:
    levels = ("0", "1.8") if rising else ("1.8", "0")
    lines = [f"alter @vin_f2[pwl] = [ 0 {levels[0]} 5e-11 {levels[0]} 6.4e-11 {levels[1]} ]",
             f"tran 2e-12 {STOP} 0 2e-12"]
    for stage in ("0", "1"):
        name = f"f2_{stage}_{order}"
        lines += [f"meas tran {kind}{name} trig v(in_f2) val=0.9 rise=1 targ v(out_f2) val=0.9 fall=1"
                  for kind in "dio"]
        lines.append(f"meas tran v{name} find v(out_f2) at=7.7e-10")
        lines += [f'echo "iffy {point} {kind}{name} $&{kind}{name}"' for kind in "diov"]
    return lines


DECK = "\n".join(
    ["* iffy-effort chain bench: inv A to Y at tt, fanouts 2, 2 stages",
     '.include "../netlists/inv.spice"',
     ".option klu", "vin_f2 in_f2 0 pwl(0 0 5e-11 0 6.4e-11 1.8)", ".control",
     "save v(in_f2) v(out_f2)"]
    + edge("t0", "1", True) + edge("t0", "2", False) + edge("t1", "1", True) + edge("t1", "2", False)
    + ['echo "iffy done"', "quit", ".endc", ".end"]) + "\n"


def build_with_deck(tmp_path: Path) -> Path:
    folder = tmp_path / "runs" / "tt" / "inv" / "A-Y.chain" / "run_f2"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(DECK.replace("../netlists/", "../../../../../netlists/"))
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "inv.spice").write_text(".subckt inv A Y\n.ends\n")
    return tmp_path


def test_deck_splits_into_transients_of_each_point_and_edge():
    deck = chain_step.parse(DECK, "deck.sp")
    assert [(t.point, t.edge) for t in deck.transients] == [("t0", "rise"), ("t0", "fall"), ("t1", "rise"),
                                                           ("t1", "fall")]
    assert deck.saves == ["save v(in_f2) v(out_f2)"]
    assert deck.transients[1].step == approx(2 * PS)
    assert deck.transients[3].names == [f"{kind}f2_{stage}_2" for stage in "01" for kind in "diov"]


def test_variants_rewrite_the_step_and_options_of_the_picked_point():
    deck = chain_step.parse(DECK, "deck.sp")
    picked = chain_step.pick(deck, ["t1"], "deck.sp")
    variants = {variant.name: variant for variant in chain_step.VARIANTS}

    text = chain_step.variant_text(deck, picked, variants["x2"], "deck.sp")
    assert text.count(f"tran 4e-12 {STOP} 0 4e-12") == 2
    assert "iffy t0" not in text and text.count('echo "iffy t1 df2_0_') == 2
    assert ".option chgtol" not in text

    text = chain_step.variant_text(deck, picked, variants["lte"], "deck.sp")
    lines = text.splitlines()
    assert lines[lines.index(".option klu") + 1] == chain_step.LTE_OPTIONS
    assert text.count(f"tran 2e-12 {STOP} 0 1.5621e-11") == 2
    assert chain_step.parse(text, "variant").transients[0].point == "t1"


def test_relative_include_is_made_absolute_from_the_deck_folder(tmp_path):
    build = build_with_deck(tmp_path)
    folder = build / "runs" / "tt" / "inv" / "A-Y.chain" / "run_f2"
    text = chain_step.absolute_includes((folder / "deck.sp").read_text(), folder, "deck.sp")
    assert f'.include "{(tmp_path / "netlists" / "inv.spice").resolve()}"' in text
    with pytest.raises(chain_step.ChainStepError, match="missing.spice is missing"):
        chain_step.absolute_includes('.include "missing.spice"\n', folder, "deck.sp")


def test_largest_change_wins_in_both_orders():
    # 0.3 ps on 100 ps (0.6 of 0.5 ps) against 0.6 ps on 400 ps (0.3 of 2 ps)
    reference = {"t0": {"df2_0_1": 100 * PS, "of2_1_2": 400 * PS}}
    moved = {"t0": {"df2_0_1": 100.3 * PS, "of2_1_2": 400.6 * PS}}
    swapped = {"t0": {"of2_1_2": 400.6 * PS, "df2_0_1": 100.3 * PS}}
    for values in (moved, swapped):
        change = chain_step.worst_change(reference, values, "test")
        assert (change.name, change.share) == ("df2_0_1", approx(0.6))
    reference = {"t0": dict(reversed(list(reference["t0"].items())))}
    assert chain_step.worst_change(reference, moved, "test").name == "df2_0_1"


def test_change_at_a_tenth_of_the_bound_is_a_share_of_one():
    reference = {"t1": {"if2_0_1": 100 * PS, "df2_0_1": 10 * PS}}
    past = chain_step.worst_change(reference, {"t1": {"if2_0_1": 100.501 * PS, "df2_0_1": 10 * PS}}, "test")
    inside = chain_step.worst_change(reference, {"t1": {"if2_0_1": 100.499 * PS, "df2_0_1": 10 * PS}}, "test")
    floor = chain_step.worst_change(reference, {"t1": {"if2_0_1": 100 * PS, "df2_0_1": 10.201 * PS}}, "test")
    assert past.share > 1 > inside.share
    assert floor.share == approx(1.005)


def test_measure_missing_from_a_variant_fails():
    reference = {"t0": {"df2_0_1": 100 * PS, "of2_0_1": 50 * PS}}
    with pytest.raises(chain_step.ChainStepError, match="of2_0_1 of point t0 is missing"):
        chain_step.worst_change(reference, {"t0": {"df2_0_1": 100 * PS}}, "test")


def test_missing_point_fails_with_the_deck_named(tmp_path):
    build = build_with_deck(tmp_path)
    with pytest.raises(chain_step.ChainStepError, match=r"run_f2/deck.sp: point t5 is not in the deck"):
        chain_step.run(build, ["tt/inv/A-Y/2"], ["t0", "t5"], 1, tmp_path / "record.json")
    with pytest.raises(chain_step.ChainStepError, match=r"run_f4/deck.sp is missing"):
        chain_step.run(build, ["tt/inv/A-Y/4"], ["t0"], 1, tmp_path / "record.json")


def log_of(picked: list, empty: str = "") -> str:
    lines = ["No. of Data Rows : 400"] * len(picked)
    lines += [f"iffy {t.point} {name} {'' if t.edge == empty else '1e-10'}" for t in picked for name in t.names]
    return "\n".join(lines + ["iffy done"])


def test_log_without_a_finite_measure_fails():
    picked = chain_step.pick(chain_step.parse(DECK, "deck.sp"), ["t0"], "deck.sp")
    rows, values, aborted = chain_step.read_log(log_of(picked), picked, "run.sp")
    assert rows == [400, 400] and len(values["t0"]) == 12 and not aborted
    with pytest.raises(chain_step.ChainStepError, match="run.sp: t0 of2_1_2 is not a finite number"):
        chain_step.read_log(log_of(picked).replace("of2_1_2 1e-10", "of2_1_2 nan"), picked, "run.sp")
    with pytest.raises(chain_step.ChainStepError, match="run.sp: ngspice printed no measures"):
        chain_step.read_log("No. of Data Rows : 400\n" * 2 + "iffy done\n", picked, "run.sp")


def test_transient_given_up_fails_unless_the_variant_records_it():
    picked = chain_step.pick(chain_step.parse(DECK, "deck.sp"), ["t0"], "deck.sp")
    log = "doAnalyses: TRAN:  Timestep too small; time = 5e-11\n" + log_of(picked, empty="fall")
    with pytest.raises(chain_step.ChainStepError, match="run.sp: ngspice stopped a transient"):
        chain_step.read_log(log, picked, "run.sp")
    _, values, aborted = chain_step.read_log(log, picked, "run.sp", may_abort=True)
    assert aborted == [{"point": "t0", "edge": "fall"}] and sorted(values["t0"])[0] == "df2_0_1"
    with pytest.raises(chain_step.ChainStepError, match="stopped 0 transients, but 1 printed no measures"):
        chain_step.read_log(log_of(picked, empty="fall"), picked, "run.sp", may_abort=True)


def test_garbled_record_fails_with_the_file_named(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"command": "run", "decks": [')
    with pytest.raises(chain_step.ChainStepError, match="record.json: not a JSON record"):
        chain_step.load(path)
    path.write_text(json.dumps({"command": "run", "decks": []}))
    with pytest.raises(chain_step.ChainStepError, match="record.json: not a record .* lacks commit"):
        chain_step.load(path)


def test_report_names_the_tool_run_and_largest_change(tmp_path):
    names = ["df2_0_1", "if2_0_1", "of2_0_1"]
    reference = {"t0": {"df2_0_1": 100 * PS, "if2_0_1": 5 * PS, "of2_0_1": 40 * PS}}

    def figures(delay: float) -> dict:
        return {"folder": "chain_step/x", "tran": ["tran 2e-12 1e-9 0 2e-12"], "cpu": 2.0, "rows": [500],
                "values": {"t0": {**reference["t0"], "df2_0_1": delay}}, "aborted": []}

    runs = {variant.name: figures(100 * PS) for variant in chain_step.VARIANTS}
    runs["x2"] = figures(100.6 * PS)
    record = {"command": "python3 tools/chain_step.py run", "commit": "abc1234", "date": "DATE",
              "machine": "x86_64, 8 cores", "ngspice": "ngspice-45", "jobs": 4, "points": ["t0"], "note": "",
              "decks": [{"deck": "tt/inv/A-Y/2", "file": "runs/tt/inv/A-Y.chain/run_f2/deck.sp", "slew_derate": 1.0,
                         "transients": [{"point": "t0", "edge": "rise", "step": 2 * PS, "stop": 1e-9,
                                         "measures": names}],
                         "variants": runs}]}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    text = chain_step.report([chain_step.load(path)], "python3 tools/chain_step.py report record.json")
    assert text.splitlines()[2].startswith("Generated by tools/chain_step.py")
    assert "at commit abc1234 on DATE" in text
    assert "| x2 | `tran 2e-12 1e-9 0 2e-12` | 2.0 | 1.00 | 500 | 1.20 | t0 f2 stage 0, input rise, delay" in text
    assert "1 of 1 decks moved" in text
