# ----------------------------------------------------------------------
# test_coefficients.py  Committed fits of cells outside the CI sample
# ----------------------------------------------------------------------
import hashlib
import json

import pytest

from iffy_effort import coefficients
from iffy_effort.coefficients import CoefficientError

ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def arc(related: str) -> dict:
    return {"related": related, "output": "X", "edges": {}, "chain": {"edges": {}}}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / f"{ISO}.spice"
    path.write_text(f".subckt {ISO} A SLEEP VGND VNB VPB VPWR X\n.ends\n")
    return path


def fit_data(netlist, arcs=("A", "SLEEP"), passed=True) -> dict:
    entry = {"cin": {"A": 1.7e-15, "SLEEP": 1.6e-15}, "steady_slew": 2e-10, "passed": passed,
             "heldout_worst": 0.5 if passed else 1.2, "arcs": [arc(a) for a in arcs],
             "netlist": {"sha256": hashlib.sha256(netlist.read_bytes()).hexdigest()}}
    return {"corner": "tt", "ngspice": "ngspice-45", "cells": {ISO: entry}}


def test_round_trip(tmp_path, netlist):
    paths = coefficients.write(fit_data(netlist), [ISO], "iffy-effort coefficients --cells x --corners tt",
                               tmp_path / "committed")
    assert paths == [tmp_path / "committed" / "tt" / f"{ISO}.json"]
    record = json.loads(paths[0].read_text())
    assert record["generated"].startswith("written by iffy-effort coefficients")
    entry = coefficients.read("tt", ISO, netlist, folder=tmp_path / "committed")
    assert entry["committed"] == f"tt/{ISO}.json"
    assert [a["related"] for a in entry["arcs"]] == ["A", "SLEEP"]


def test_write_refuses_a_missed_cell(tmp_path, netlist):
    with pytest.raises(CoefficientError, match="missed its held-out bound"):
        coefficients.write(fit_data(netlist, passed=False), [ISO], "c", tmp_path)


def test_write_refuses_a_cell_without_fit(tmp_path, netlist):
    with pytest.raises(CoefficientError, match="inv_1 has no fit at tt"):
        coefficients.write(fit_data(netlist), ["inv_1"], "c", tmp_path)


def committed(tmp_path, netlist, change) -> None:
    record = {"generated": "case", "format": coefficients.FORMAT, "cell": ISO, "corner": "tt",
              "ngspice": "ngspice-45", "fit": fit_data(netlist)["cells"][ISO]}
    change(record)
    path = tmp_path / "tt" / f"{ISO}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("change, message", [
    (lambda r: r["fit"].update(arcs=[arc("A")]), "lacks the arc SLEEP to X"),
    (lambda r: r.update(cell="sky130_fd_sc_hd__inv_1"), "holds sky130_fd_sc_hd__inv_1 at tt, not"),
    (lambda r: r.update(corner="ss"), "at ss, not"),
    (lambda r: r.pop("fit"), "no 'fit'"),
    (lambda r: r.update(format=0), "format 0"),
    (lambda r: r["fit"].pop("netlist"), "has no 'netlist'"),
    (lambda r: r["fit"]["netlist"].update(sha256="0" * 64), "fitted on another netlist"),
])
def test_read_refuses(tmp_path, netlist, change, message):
    committed(tmp_path, netlist, change)
    with pytest.raises(CoefficientError, match=message) as error:
        coefficients.read("tt", ISO, netlist, folder=tmp_path)
    assert f"{ISO}.json" in str(error.value)


def test_read_refuses_garbled_json(tmp_path, netlist):
    path = tmp_path / "tt" / f"{ISO}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": ')
    with pytest.raises(CoefficientError, match="not JSON"):
        coefficients.read("tt", ISO, netlist, folder=tmp_path)


def test_read_refuses_a_missing_file(tmp_path, netlist):
    with pytest.raises(CoefficientError, match=f"no committed coefficients for {ISO} at tt"):
        coefficients.read("tt", ISO, netlist, folder=tmp_path)


def test_read_refuses_a_corner_the_kit_lacks(tmp_path, netlist):
    with pytest.raises(CoefficientError, match="corner nocorner is not one of the kit's"):
        coefficients.read("nocorner", ISO, netlist, folder=tmp_path)


def test_read_refuses_a_cell_the_kit_lacks(tmp_path, netlist):
    name = "sky130_fd_sc_hd__nocell_1"
    path = tmp_path / "tt" / f"{name}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"format": coefficients.FORMAT, "cell": name, "corner": "tt", "fit": {}}))
    with pytest.raises(CoefficientError, match=f"{name}.json: .*nocell_1"):
        coefficients.read("tt", name, netlist, folder=tmp_path)


def test_read_refuses_an_unknown_kit(tmp_path, netlist):
    committed(tmp_path, netlist, lambda r: None)
    with pytest.raises(CoefficientError, match="nokit"):
        coefficients.read("tt", ISO, netlist, kit_name="nokit", folder=tmp_path)
