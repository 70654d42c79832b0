# ----------------------------------------------------------------------
# test_cli.py  Command line and the held-out bench under signoff
# ----------------------------------------------------------------------
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from iffy_effort import extract, heldout, kit
from iffy_effort.heldout import HeldoutError
from conftest import iffy

ROOT = Path(__file__).resolve().parent.parent
INV_1 = "sky130_fd_sc_hd__inv_1"
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def quiet_environment() -> dict:
    return {name: value for name, value in os.environ.items() if name not in SIGNOFF}


# ----------------------------------------------------------------------
# Commands and exit codes
# ----------------------------------------------------------------------
@pytest.mark.parametrize("args, says", [
    (("compare", "--corners", "tt,ss"), "there is no fit at tt"),
    (("findings",), "run iffy-effort compare first")])
def test_compare_and_findings_without_their_inputs_fail(tmp_path, args, says):
    run = iffy("--build", str(tmp_path / "build"), *args)
    assert run.returncode == 1
    assert says in run.stderr


def test_fit_unknown_corner(tmp_path):
    run = iffy("--build", str(tmp_path / "build"), "fit", "--cells", "tests/cases/ci_sample.txt",
               "--corners", "ss_n40C_1v28")
    assert run.returncode == 1
    assert "corner ss_n40C_1v28" in run.stderr


def test_fit_without_inv_1(tmp_path, fitted):
    # The shared cache makes the probe and lumped runs of this cell hits,
    # because the decks name their netlist by a path relative to the build.
    build = tmp_path / "build"
    shutil.copytree(fitted.build / "cache", build / "cache")
    run = iffy("--build", str(build), "fit", "--cells", "tests/cases/tb_cells_no_inv_1.txt", "--corners", "tt")
    assert run.returncode == 1
    assert INV_1 in run.stderr
    assert not (build / "fit" / "tt" / "model.json").exists()


def test_heldout_outside_signoff(monkeypatch):
    run = iffy("heldout", "--cell", INV_1, env=quiet_environment())
    assert run.returncode == 1
    assert all(name in run.stderr for name in SIGNOFF)

    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(HeldoutError, match=", ".join(SIGNOFF)):
        heldout.from_environment(INV_1, ROOT / "build", 1)


# ----------------------------------------------------------------------
# Held-out bench under the signoff interface
# ----------------------------------------------------------------------
def signoff_header(path: Path) -> Path:
    path.write_text(f'.lib "{kit.model_lib_path()}" tt\n'
                    ".option seed=1\n"
                    ".temp 25\n"
                    ".param vdd=1.8\n")
    return path


def long_pullup(text: str) -> str:
    lines = []
    for line in text.splitlines(keepends=True):
        if "pfet" in line:
            line = re.sub(r"\bl=0\.15$", "l=0.3", line.rstrip("\n")) + "\n"
        lines.append(line)
    return "".join(lines)


@pytest.fixture(scope="module")
def heldout_runs(fitted, tmp_path_factory):
    # Both netlists are simulated at once, one ngspice each.
    folder = tmp_path_factory.mktemp("signoff")
    header = signoff_header(folder / "header.spice")
    # signoff supplies its own C-only extraction, which equals the project's
    extracted = extract.extract(INV_1, fitted.build).path.read_text()
    netlists = {"extracted": extracted, "long_pullup": long_pullup(extracted)}
    assert netlists["long_pullup"].count("l=0.3\n") == 1

    runs = {}
    for name, text in netlists.items():
        (folder / name).mkdir()
        netlist = folder / name / "cells.spice"
        netlist.write_text(text)
        env = {**quiet_environment(), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(folder / name), "SIGNOFF_CORNER": "tt"}
        runs[name] = iffy("heldout", "--cell", INV_1, env=env, wait=False)
    results = {}
    for name, run in runs.items():
        stdout, stderr = run.communicate()
        results[name] = (run.returncode, stdout, stderr)
    return results


def worst_of(stdout: str) -> float:
    lines = stdout.strip().splitlines()
    assert len(lines) > 1
    found = re.fullmatch(r"worst = ([0-9.eE+-]+)", lines[-1])
    assert found, f"last line {lines[-1]!r}"
    return float(found.group(1))


def test_heldout_extracted_netlist(heldout_runs):
    code, stdout, stderr = heldout_runs["extracted"]
    assert code == 0, stderr
    assert 0 < worst_of(stdout) <= 1


def test_heldout_long_pullup_misses(heldout_runs):
    code, stdout, stderr = heldout_runs["long_pullup"]
    assert code == 0, stderr
    assert worst_of(stdout) > 1


CHAIN_LINE = re.compile(r"# A-Y chain (rise|fall) (delay|slew): worst ([0-9.]+) of the bound "
                        r"at slew ([0-9.]+) ps and fanout ([0-9]+)")


@pytest.mark.parametrize("netlist", ["extracted", "long_pullup"])
def test_heldout_chain_lines(heldout_runs, netlist):
    code, stdout, stderr = heldout_runs[netlist]
    assert code == 0, stderr
    found = {}
    for line in stdout.splitlines():
        if line.startswith("# A-Y chain"):
            match = CHAIN_LINE.fullmatch(line)
            assert match, f"unexpected chain line {line!r}"
            edge, quantity, worst, _, fanout = match.groups()
            assert (edge, quantity) not in found
            assert 1 <= int(fanout) <= 8
            found[(edge, quantity)] = float(worst)
    assert set(found) == {(edge, quantity) for edge in ("rise", "fall") for quantity in ("delay", "slew")}

    # the last line is the worst of the lumped and chain lines together
    assert max(found.values()) <= worst_of(stdout) + 0.001


# ----------------------------------------------------------------------
# Held-out gate on an entry with nothing to compare
# ----------------------------------------------------------------------
def test_heldout_cell_without_arcs_fails(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "fit" / "tt").mkdir(parents=True)
    entry = {"passed": True, "heldout_worst": 0.0, "arcs": [], "cin": {}}
    (build / "fit" / "tt" / "model.json").write_text(json.dumps({"corner": "tt", "cells": {INV_1: entry}}))
    with pytest.raises(HeldoutError, match="no characterised arc"):
        heldout.run(INV_1, "tt", build, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")

    env = {**quiet_environment(), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "tt"}
    run = iffy("--build", str(build), "heldout", "--cell", INV_1, env=env)
    assert run.returncode == 1
    assert "worst =" not in run.stdout


# ----------------------------------------------------------------------
# Chain slews of the held-out bench
# ----------------------------------------------------------------------
def test_chain_heldout_slews():
    knots = [5e-12, 10e-12, 20e-12]
    slews = heldout.chain_heldout_slews(knots)
    middle = [pytest.approx(5e-12 * 2 ** 0.5, rel=1e-9), pytest.approx(10e-12 * 2 ** 0.5, rel=1e-9)]
    assert sorted(slews) == list(range(1, 9))
    for fanout in (1, 2, 4, 8):
        assert slews[fanout] == middle
    for fanout in (3, 5, 6, 7):
        assert len(slews[fanout]) == 5 and slews[fanout][0] == 5e-12 and slews[fanout][-1] == 20e-12


# ----------------------------------------------------------------------
# A figure just past its bound, as signoff reads it
# ----------------------------------------------------------------------
def test_heldout_figure_just_past_the_bound_prints_past_it(monkeypatch, capsys, tmp_path):
    for name in SIGNOFF:
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(heldout, "run", lambda *args, **kwargs: (1.00004, ["# A-Y rise delay: worst 1.000"]))
    assert heldout.from_environment(INV_1, ROOT / "build", 1) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == "worst = 1.00004"
    assert float(last.split(" = ")[1]) > 1
