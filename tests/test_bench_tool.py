# ----------------------------------------------------------------------
# test_bench_tool.py  Figures of the benchmark and settling-time tools
# ----------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench  # noqa: E402
import settle_times  # noqa: E402
from conftest import approx  # noqa: E402

PS = 1e-12
COLUMNS = ["cell", "arc", "edge", "quantity", "context", "stage", "role", "h", "t_in", "load", "measured",
           "model", "ratio", "effort", "effort_ratio"]


def heldout(build: Path, corner: str, measured: list[float]) -> None:
    folder = build / "fit" / corner
    folder.mkdir(parents=True)
    with (folder / "heldout.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for index, value in enumerate(measured):
            writer.writerow({"cell": "inv_1", "arc": "A-Y", "edge": "rise", "quantity": "delay",
                             "context": "lumped", "stage": 0, "role": "heldout", "h": 3.0,
                             "t_in": repr(10 * PS * (index + 1)), "load": repr(4e-15), "measured": repr(value),
                             "model": "0", "ratio": "0", "effort": "0", "effort_ratio": "0"})


def builds(tmp_path, before: dict, after: dict) -> tuple[Path, Path]:
    for name, values in (("before", before), ("after", after)):
        for corner in bench.CORNERS:
            heldout(tmp_path / name, corner, values.get(corner, [100 * PS, 200 * PS]))
    return tmp_path / "before", tmp_path / "after"


def test_heldout_change_picks_the_largest_in_both_orders(tmp_path):
    # 0.4 ps on 100 ps (0.08 of 5 ps) against 0.5 ps on 200 ps (0.05 of 10 ps)
    before, after = builds(tmp_path, {"ss": [100 * PS, 200 * PS]}, {"ss": [100.4 * PS, 200.5 * PS]})
    share, where = bench.heldout_change(before, after)
    assert share == approx(0.08, rel=1e-6)
    assert where.startswith("ss inv_1 A-Y rise delay")
    share, _ = bench.heldout_change(after, before)
    assert share == approx(0.4 / 5.02, rel=1e-6)


def test_heldout_change_on_the_2_ps_floor(tmp_path):
    before, after = builds(tmp_path, {"ff": [10 * PS, 20 * PS]}, {"ff": [10.3 * PS, 20 * PS]})
    assert bench.heldout_change(before, after)[0] == approx(0.15, rel=1e-6)


def test_heldout_change_of_other_points_fails(tmp_path):
    before, after = builds(tmp_path, {"tt": [100 * PS, 200 * PS]}, {"tt": [100 * PS]})
    with pytest.raises(bench.BenchError, match="held-out rows at tt"):
        bench.heldout_change(before, after)


def test_heldout_points_within_a_thousandth_are_the_same():
    assert bench.same("1.23397e-10", "1.23396e-10")
    assert not bench.same("1.0e-10", "1.0011e-10")
    assert not bench.same("1.0011e-10", "1.0e-10")


def test_heldout_change_without_a_fit_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="heldout.csv is missing"):
        bench.heldout_change(tmp_path / "none", tmp_path / "none")


def test_tally_counts_first_and_retry_decks():
    decks = [{"corner": "tt", "kind": "lumped", "attempt": 0, "transients": 100, "bare_cpu": 5.0},
             {"corner": "tt", "kind": "lumped", "attempt": 1, "transients": 30, "bare_cpu": 2.0},
             {"corner": "ss", "kind": "chain", "attempt": 0, "transients": 20, "bare_cpu": 9.0}]
    totals = bench.tally({"decks": decks})
    assert totals["tt", "lumped"] == {"decks": 1, "transients": 100, "retried": 30, "cpu": 7.0}
    assert totals["ss", "chain"]["retried"] == 0
    assert totals["ff", "probe"]["transients"] == 0


def test_deck_kinds_and_attempts():
    assert bench.deck_kind(Path("runs/tt/inv_1/probe")) == "probe"
    assert bench.deck_kind(Path("runs/tt/inv_1/A-Y.chain/run_f4.retry1")) == "chain"
    assert bench.deck_kind(Path("runs/tt/inv_1/A-Y.retry2")) == "lumped"
    assert bench.attempt_of(Path("runs/tt/inv_1/A-Y.retry2")) == 2
    # a deck split into parts for an idle worker keeps its kind and attempt
    assert bench.attempt_of(Path("runs/tt/inv_1/A-Y.retry2.part1")) == 2
    assert bench.attempt_of(Path("runs/tt/inv_1/A-Y.part2")) == 0
    assert bench.deck_kind(Path("runs/tt/inv_1/A-Y.chain/run_f4.retry1.part2")) == "chain"
    assert bench.attempt_of(Path("runs/tt/inv_1/A-Y")) == 0


def test_latch_check_decks_are_a_kind_of_their_own_with_their_round():
    folder = Path("runs/tt/lpflow_inputisolatch_1/checks/bisect.r07.2")
    assert bench.deck_kind(folder) == "constraint"
    assert bench.round_of(folder) == 7
    assert bench.round_of(Path("runs/tt/lpflow_inputisolatch_1/checks/flat.r00.1")) == 0
    with pytest.raises(bench.BenchError, match="no round"):
        bench.round_of(Path("runs/tt/lpflow_inputisolatch_1/checks/bisect"))


def test_bare_runs_take_check_rounds_in_order_after_the_timing_decks(tmp_path, monkeypatch):
    order = []
    monkeypatch.setattr(bench, "timed", lambda command, folder, log=None: (order.append(Path(folder).name), (0.0, 0.0))[1])
    decks = [{"corner": "tt", "kind": "constraint", "attempt": 0, "round": 2, "folder": "bisect.r02.0"},
             {"corner": "tt", "kind": "constraint", "attempt": 0, "round": 1, "folder": "bisect.r01.0"},
             {"corner": "tt", "kind": "lumped", "attempt": 1, "round": None, "folder": "A-Y.retry1"},
             {"corner": "tt", "kind": "chain", "attempt": 0, "round": None, "folder": "run_f8"},
             {"corner": "tt", "kind": "probe", "attempt": 0, "round": None, "folder": "probe"}]
    bench.bare_runs(decks, 1)
    assert order == ["probe", "run_f8", "A-Y.retry1", "bisect.r01.0", "bisect.r02.0"]


def test_census_of_a_missing_corner_fails(tmp_path):
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    with pytest.raises(bench.BenchError, match="did not run at ss"):
        bench.census(tmp_path)


def test_stretched_deck_adds_a_band_entry_after_each_slew():
    deck = ("alter @vrel[pwl] = [ 0 0 5e-11 0 1e-10 1.8 ]\n"
            "tran 1e-12 3.05e-10 0 1e-12\n"
            "meas tran s0_fall trig v(out0) val=1.44 fall=1 targ v(out0) val=0.36 fall=1\n"
            'echo "iffy p0 s0_fall $&s0_fall"\n')
    text = settle_times.stretched(deck, 1.8)
    # window 0.2 ns after the edge's end at 0.1 ns, four times as long
    assert "tran 1.6e-12 9.05e-10 0 1.6e-12" in text
    assert "meas tran q0_fall when v(out0)=0.036 fall=LAST" in text
    assert 'echo "iffy p0 q0_fall $&qq0_fall"' in text


def test_stretched_deck_without_a_driver_edge_fails():
    with pytest.raises(settle_times.SettleError, match="before any driver edge"):
        settle_times.stretched("tran 1e-12 3e-10 0 1e-12\n", 1.8)


def test_settle_time_lies_between_the_windows_that_fail_and_pass(tmp_path):
    # tests/test_benches.py runs inv_1 at tt, 40 ps into 9.69 fF, with windows
    # of 170 ps (short once) and 340 ps (settled); the band entry measured by
    # the stretched deck must fall between them
    from iffy_effort import benches, flow, kit
    from iffy_effort.benches import Point
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", ["sky130_fd_sc_hd__inv_1"])["sky130_fd_sc_hd__inv_1"]
    subckt = kit.subckt("sky130_fd_sc_hd__inv_1")
    (tmp_path / "cells.spice").write_text(subckt.text)
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
              + "\n" + benches.include(tmp_path / "cells.spice", tmp_path / "run"))
    arc = benches.ArcSpec("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", [{}])
    expect = flow.expected_output(0.4 * 2.29367e-10, 0.4 * 2.42618e-10, 2.42144e-15)
    point = Point("p0", 40e-12, 9.69e-15)
    deck = benches.lumped_deck("settle", tmp_path / "run", "tt", conventions, view, subckt, arc, [point], header,
                               expect)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text(deck.text)
    short = benches.settle_wait(point, conventions, expect)
    measured = settle_times.settle_times(tmp_path / "run" / "deck.sp", tmp_path / "stretched", 1.8)["p0"]
    assert short < measured < 2 * short
