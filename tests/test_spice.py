# ----------------------------------------------------------------------
# test_spice.py  Log parsing, run folders, threads and the run cache
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iffy_effort import benches, kit, spice
from iffy_effort.benches import ArcSpec, Point
from iffy_effort.spice import Deck, SpiceError
from conftest import ROOT

CASES = Path(__file__).parent / "cases"
INV_1 = "sky130_fd_sc_hd__inv_1"

GOOD_LOG = """
Circuit: * iffy-effort lumped-load bench

d0_fall             =  1.026679e-11 targ=  6.860014e-11 trig=  5.833335e-11
iffy p0 d0_fall 1.02668E-11
iffy p0 d0_rise 1.72265E-11
iffy p1 d0_fall 2.5E-11
iffy done
ngspice-45 done
"""
MEASURES = {"p0": ["d0_fall", "d0_rise"], "p1": ["d0_fall"]}


def log_deck() -> Deck:
    return Deck("case", "", MEASURES)


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------
def test_parse_log():
    values, failed = spice.parse_log(GOOD_LOG, log_deck(), "case")
    assert values == {"p0": {"d0_fall": 1.02668e-11, "d0_rise": 1.72265e-11}, "p1": {"d0_fall": 2.5e-11}}
    assert failed == {}


@pytest.mark.parametrize("text", ["", "nan", "inf"])
def test_failed_measure_kept_where_the_deck_allows_it(text):
    log = GOOD_LOG.replace("iffy p0 d0_fall 1.02668E-11", f"iffy p0 d0_fall {text}")
    deck = Deck("case", "", MEASURES, may_fail=True)
    values, failed = spice.parse_log(log, deck, "case")
    assert failed == {"p0": {"d0_fall": text}}
    assert values["p0"] == {"d0_rise": 1.72265e-11}
    with pytest.raises(SpiceError, match="d0_fall of point p0"):
        spice.parse_log(log, log_deck(), "case")


def test_missing_measure_fails_even_where_failures_are_allowed():
    log = GOOD_LOG.replace("iffy p0 d0_rise 1.72265E-11\n", "")
    with pytest.raises(SpiceError, match="d0_rise of point p0 is missing"):
        spice.parse_log(log, Deck("case", "", MEASURES, may_fail=True), "case")


def test_truncated_log_fails():
    log = GOOD_LOG.replace("iffy done\n", "")
    with pytest.raises(SpiceError, match="truncated"):
        spice.parse_log(log, log_deck(), "case")


def test_failed_measure_fails():
    # ngspice prints an empty value when a meas finds no crossing
    log = GOOD_LOG.replace("iffy p0 d0_fall 1.02668E-11", "iffy p0 d0_fall ")
    with pytest.raises(SpiceError, match="d0_fall of point p0 failed"):
        spice.parse_log(log, log_deck(), "case")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_measure_fails(text):
    log = GOOD_LOG.replace("2.5E-11", text)
    with pytest.raises(SpiceError, match="not finite"):
        spice.parse_log(log, log_deck(), "case")


def test_missing_measure_fails():
    log = GOOD_LOG.replace("iffy p0 d0_rise 1.72265E-11\n", "")
    with pytest.raises(SpiceError, match="d0_rise of point p0 is missing"):
        spice.parse_log(log, log_deck(), "case")


def test_aborted_transient_fails_with_its_own_line():
    log = (CASES / "log_timestep_too_small.txt").read_text()
    deck = Deck("case", "", {"p120": ["d0_fall"], "p121": ["d0_fall"]})
    with pytest.raises(SpiceError) as error:
        spice.parse_log(log, deck, "case")
    message = str(error.value)
    assert "Timestep too small; time = 4.63027e-09" in message
    assert 'trouble with node "xdut0.a_27_47#"' in message
    assert "tran simulation(s) aborted" in message
    assert "truncated" not in message and "missing" not in message


def test_aborted_transient_of_a_may_fail_deck_is_kept_for_the_caller():
    # the abort lines come last, from stderr
    log = (GOOD_LOG.replace("iffy p1 d0_fall 2.5E-11\n", "iffy p1 d0_fall \n")
           + "doAnalyses: TRAN:  Timestep too small; time = 2.36e-09\ntran simulation(s) aborted\n")
    deck = log_deck()
    deck.may_fail = True
    values, failed = spice.parse_log(log, deck, "case")
    assert failed == {"p1": {"d0_fall": ""}}
    assert spice.aborted(log) == "doAnalyses: TRAN:  Timestep too small; time = 2.36e-09; tran simulation(s) aborted"
    deck.may_fail = False
    with pytest.raises(SpiceError, match=r"time = 2.36e-09; tran simulation\(s\) aborted \(measures failed at p1\)"):
        spice.parse_log(log, deck, "case")


def test_aborted_transient_before_done_line():
    # ngspice goes on to the next point and the done line after an abort
    log = GOOD_LOG.replace("iffy p1 d0_fall 2.5E-11\n", "\ntran simulation(s) aborted\n")
    with pytest.raises(SpiceError, match=r"stopped a transient: tran simulation\(s\) aborted$"):
        spice.parse_log(log, log_deck(), "case")


# ----------------------------------------------------------------------
# Included files
# ----------------------------------------------------------------------
def test_included_files_follow_nesting(tmp_path, monkeypatch):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("* inner\n")
    (tmp_path / "outer.lib").write_text(".lib tt\n.include \"sub/inner.spice\"\n.endl tt\n")
    monkeypatch.setenv("TB_CASE_DIR", str(tmp_path))
    text = "* deck\n.lib \"$TB_CASE_DIR/outer.lib\" tt\n* .include absent.spice\n"
    assert spice.included_files(text, tmp_path) == [tmp_path / "outer.lib", tmp_path / "sub" / "inner.spice"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError, match="absent.spice is missing"):
        spice.included_files("* deck\n.include \"absent.spice\"\n", tmp_path)


def test_edited_include_is_read_again(tmp_path):
    # the include names of a file are kept by its bytes, so an edit that adds
    # an include is followed, and one that names a missing file fails
    (tmp_path / "inner.spice").write_text("* inner\n")
    outer = tmp_path / "outer.spice"
    outer.write_text("* outer\n")
    text = "* deck\n.include \"outer.spice\"\n"
    assert spice.included_files(text, tmp_path) == [outer]
    outer.write_text("* outer\n.include \"inner.spice\"\n")
    assert spice.included_files(text, tmp_path) == [tmp_path / "inner.spice", outer]
    outer.write_text("* outer\n.include \"gone.spice\"\n")
    with pytest.raises(SpiceError, match="gone.spice is missing"):
        spice.included_files(text, tmp_path)


# ----------------------------------------------------------------------
# One ngspice thread per run
# ----------------------------------------------------------------------
def inv_1_deck(folder: Path) -> str:
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [INV_1])[INV_1]
    subckt = kit.subckt(INV_1)
    (folder / "cells.spice").write_text(subckt.text)
    header = benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
    arc = ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])
    points = [Point(f"p{index}", 40e-12, load * 1e-15) for index, load in enumerate(range(2, 26, 2))]
    deck = benches.lumped_deck("threads", folder, "tt", conventions, view, subckt, arc, points,
                               header + "\n" + benches.include(folder / "cells.spice", folder),
                               lambda slew, load: (0.0, 30e-12))
    return deck.text


def most_threads(folders: list[Path]) -> list[int]:
    runs = [subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                             stderr=subprocess.DEVNULL) for folder in folders]
    most = [0] * len(runs)
    while any(run.poll() is None for run in runs):
        for index, run in enumerate(runs):
            try:
                status = Path(f"/proc/{run.pid}/status").read_text()
            except (FileNotFoundError, ProcessLookupError):
                continue
            found = re.search(r"^Threads:\s+(\d+)", status, re.MULTILINE)
            if found:
                most[index] = max(most[index], int(found.group(1)))
        time.sleep(0.05)
    assert [run.returncode for run in runs] == [0] * len(runs)
    return most


def test_run_folder_holds_one_thread(tmp_path):
    own = tmp_path / "own"
    spice.prepare_folder(own)
    assert "set num_threads=1" in (own / ".spiceinit").read_text().splitlines()

    # The control folder has an empty .spiceinit, so ngspice falls back to
    # its default of two OpenMP threads for the BSIM4 devices.
    control = tmp_path / "control"
    spice.prepare_folder(control)
    (control / ".spiceinit").write_text("")

    for folder in (own, control):
        (folder / "deck.sp").write_text(inv_1_deck(folder))
    assert most_threads([own, control]) == [1, 2]


# ----------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------
def rc_deck(folder: Path) -> Deck:
    spice.prepare_folder(folder)
    shutil.copy(CASES / "tb_rc.spice", folder / "tb_rc.spice")
    return Deck("rc", (CASES / "tb_rc_deck.sp").read_text(), {"p0": ["d0_rise"]}, folder)


def test_cache_hit_and_miss(tmp_path):
    cache = tmp_path / "cache"
    deck = rc_deck(tmp_path / "run")
    first = spice.run_deck(deck, cache)
    second = spice.run_deck(deck, cache)
    assert (first.cached, second.cached) == (False, True)
    assert second.key == first.key
    assert second.values == first.values
    assert 3e-12 < first.values["p0"]["d0_rise"] < 15e-12

    netlist = deck.folder / "tb_rc.spice"
    netlist.write_text(netlist.read_text().replace("r1 in out 1k", "r1 in out 2.2k"))
    edited = spice.run_deck(deck, cache)
    assert not edited.cached
    assert edited.key != first.key
    assert edited.values["p0"]["d0_rise"] > 1.5 * first.values["p0"]["d0_rise"]


def test_cache_key_holds_the_ngspice_version(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path / "run")
    key = spice.cache_key(deck.text, deck.folder)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-0 : another build")
    assert spice.cache_key(deck.text, deck.folder) != key
    assert not spice.run_deck(deck, tmp_path / "cache").cached


def test_cache_key_follows_a_same_size_edit(tmp_path):
    deck = rc_deck(tmp_path / "run")
    netlist = deck.folder / "tb_rc.spice"
    stamp = netlist.stat()
    key = spice.cache_key(deck.text, deck.folder)
    netlist.write_text(netlist.read_text().replace("r1 in out 1k", "r1 in out 2k"))
    os.utime(netlist, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert spice.cache_key(deck.text, deck.folder) != key


def test_cache_key_holds_the_spiceinit(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    deck = rc_deck(tmp_path / "run")
    first = spice.run_deck(deck, cache)
    monkeypatch.setattr(spice, "SPICEINIT", "set num_threads=1\nset ngbehavior=hsa\n")
    changed = spice.run_deck(deck, cache)
    assert not changed.cached
    assert changed.key != first.key
    assert "ngbehavior" in (deck.folder / ".spiceinit").read_text()


def test_cache_key_without_spiceinit_fails(tmp_path):
    deck = rc_deck(tmp_path / "run")
    (deck.folder / ".spiceinit").unlink()
    with pytest.raises(SpiceError, match=".spiceinit is missing"):
        spice.cache_key(deck.text, deck.folder)


# ----------------------------------------------------------------------
# Worker count
# ----------------------------------------------------------------------
def test_worker_count_follows_the_cores_allowed():
    # CI runs under taskset on two cores of a larger machine
    script = "import sys; sys.path.insert(0, sys.argv[1]); from iffy_effort import spice; print(spice.cores())"
    run = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", script, str(ROOT / "src")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "1"


# ----------------------------------------------------------------------
# Order of the runs
# ----------------------------------------------------------------------

def cost_deck(name: str, instances: int, stop: str, limit: str, tran: str = "tran") -> Deck:
    lines = [f"x{index} a b cell" for index in range(instances)] + [f"{tran} 1p {stop} 0 {limit}"]
    return Deck(name, "\n".join(lines) + "\n", {})


def test_deck_cost_counts_instances_and_steps():
    assert spice.deck_cost(cost_deck("a", 3, "1n", "1p")) == pytest.approx(3000)
    # two transients add up, and a limit twice as coarse halves the points
    two = Deck("b", "x1 a b c\ntran 1p 1n 0 2p\ntran 1p 2n 0 2p\n", {})
    assert spice.deck_cost(two) == pytest.approx(1500)
    assert spice.deck_cost(Deck("c", "* nothing\n", {})) == 1


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_costliest_decks_start_first_and_results_keep_their_order(monkeypatch, order):
    decks = [cost_deck("small", 1, "1n", "10p"), cost_deck("large", 20, "4n", "1p"),
             cost_deck("middle", 5, "2n", "2p")]
    decks = decks if order == "given" else decks[::-1]
    started = []

    def fake_run(deck, cache):
        started.append(deck.name)
        return deck.name

    monkeypatch.setattr(spice, "run_deck", fake_run)
    got = spice.run_all(decks, None, 1 + 1)
    assert got == [deck.name for deck in decks]
    assert started[0] == "large" and set(started) == {"small", "large", "middle"}
