# ----------------------------------------------------------------------
# test_cause.py  Corner cause bench, kit tables and cause rule
# ----------------------------------------------------------------------
import json
import time
from pathlib import Path

import pytest

from iffy_effort import cause, findings, kit, logic
from iffy_effort.cause import CauseError, Row, interpolate, kit_delay, legacy_named
from conftest import approx, iffy

ROOT = Path(__file__).resolve().parent.parent
INV_1 = "sky130_fd_sc_hd__inv_1"


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 8.0],
          [2.0, 5.0, 11.0],
          [6.0, 9.0, 17.0]]


def hand(x0, x1, y0, y1, v00, v01, v10, v11, x, y):
    t = (x - x0) / (x1 - x0)
    u = (y - y0) / (y1 - y0)
    low = v00 + u * (v01 - v00)
    high = v10 + u * (v11 - v10)
    return low + t * (high - low)


@pytest.mark.parametrize("x, y, expected", [
    (1.25, 14.0, hand(1.0, 2.0, 10.0, 20.0, 1.0, 3.0, 2.0, 5.0, 1.25, 14.0)),      # first cell
    (3.5, 41.0, hand(2.0, 4.0, 20.0, 50.0, 5.0, 11.0, 9.0, 17.0, 3.5, 41.0)),      # last interval of both
    (1.5, 44.0, hand(1.0, 2.0, 20.0, 50.0, 3.0, 8.0, 5.0, 11.0, 1.5, 44.0)),       # last interval of index_2
    (2.5, 12.0, hand(2.0, 4.0, 10.0, 20.0, 2.0, 5.0, 6.0, 9.0, 2.5, 12.0)),        # last interval of index_1
    (4.0, 50.0, 17.0),
    (1.0, 10.0, 1.0),
])
def test_interpolate(x, y, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, x, y) == approx(expected, rel=1e-12)


def test_interpolate_hand_figure():
    # t = 0.75 and u = 0.7 in the last cell: 5 + 0.7 * 6 = 9.2 and 9 + 0.7 * 8 = 14.6
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.5, 41.0) == approx(9.2 + 0.75 * 5.4, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1)])
def test_interpolate_outside(x, y):
    with pytest.raises(CauseError, match="outside index_"):
        interpolate(INDEX_1, INDEX_2, VALUES, x, y)


def test_interpolate_garbled():
    with pytest.raises(CauseError, match="values are not"):
        interpolate(INDEX_1, INDEX_2, VALUES[:2], 2.0, 20.0)
    with pytest.raises(CauseError, match="index_1 needs"):
        interpolate([1.0], INDEX_2, [VALUES[0]], 1.0, 20.0)


# ----------------------------------------------------------------------
# Cause rule
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_ratio, named", [
    (1.0499, True), (1.0501, False),      # above the legacy ratio
    (0.9501, True), (0.9499, False),      # below it
])
def test_rule_legacy_limit(kit_ratio, named):
    assert legacy_named(kit_ratio, 1.0, 2.0) is named
    assert legacy_named(kit_ratio, 1.0, 0.5) is named


@pytest.mark.parametrize("combined_ratio, named", [
    (1.0 / 1.0501, True), (1.0 / 1.0499, False),      # kit above the combined ratio
    (1.0 / 0.9499, True), (1.0 / 0.9501, False),      # kit below it
])
def test_rule_combined_limit(combined_ratio, named):
    assert legacy_named(1.0, 1.0, combined_ratio) is named


def test_rule_both_orders():
    assert legacy_named(1.66, 1.65, 1.39)
    assert not legacy_named(1.66, 1.39, 1.65)
    assert legacy_named(0.68, 0.69, 0.76)
    assert not legacy_named(0.68, 0.76, 0.69)

    # both or neither near the kit
    assert not legacy_named(1.41, 1.40, 1.42)
    assert not legacy_named(1.41, 1.56, 1.34)


@pytest.mark.parametrize("ratios", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, float("nan"))])
def test_rule_garbled(ratios):
    with pytest.raises(CauseError, match="not a positive number"):
        legacy_named(*ratios)


def test_row_ratios():
    row = Row(INV_1, "A-Y", "fall", delays={
        "kit": {"tt": 30e-12, "ss": 49.8e-12, "ff": 20.4e-12},
        "legacy": {"tt": 33e-12, "ss": 54.45e-12, "ff": 22.77e-12},
        "combined": {"tt": 36e-12, "ss": 50.04e-12, "ff": 27.36e-12}})
    assert row.ratio("kit", "ss") == approx(1.66)
    assert row.ratio("legacy", "ss") == approx(1.65)
    assert row.ratio("combined", "ss") == approx(1.39)
    assert row.cause("ss") == "legacy models"
    assert row.near("ss") == ["legacy"]
    assert row.cause("ff") == "legacy models"
    row.delays["combined"]["ff"] = 24.5e-12
    assert row.cause("ff") == ""
    assert row.near("ff") == ["legacy", "combined"]
    row.delays["legacy"]["ff"] = 25.5e-12
    assert row.near("ff") == ["combined"]


def test_record_is_read_back_by_findings(tmp_path):
    row = Row(INV_1, "A-Y", "rise", delays={"kit": {"tt": 100e-12, "ss": 160e-12},
                                            "legacy": {"tt": 100e-12, "ss": 158e-12},
                                            "combined": {"tt": 100e-12, "ss": 143.6e-12}})
    path = tmp_path / "cause" / "kit_corners.json"
    cause.write_record([row], path)
    assert json.loads(path.read_text()) == [{"cell": INV_1, "arc": "A-Y", "edge": "rise", "delays": row.delays}]
    found = findings.from_kit_corners(path)
    assert [(item.cell, item.corner) for item in found] == [(INV_1, "ss/tt")]
    assert found[0].value == approx(1.6)


# ----------------------------------------------------------------------
# Kit tables and model sets
# ----------------------------------------------------------------------
def test_kit_delay_inv_1():
    conventions = kit.read_conventions("tt")
    value = kit_delay("tt", INV_1, "A", "Y", "fall", conventions)
    assert value.groups == 1 and value.when == []
    assert 10e-12 < value.delay < 100e-12


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit_delay("ss_n40C_1v28", INV_1, "A", "Y", "fall", kit.read_conventions("tt"))
    with pytest.raises(CauseError, match="corner ss_n40C_1v28"):
        cause.check_corners(["tt", "ss_n40C_1v28"])
    with pytest.raises(CauseError, match="must hold tt"):
        cause.check_corners(["ss", "ff"])
    with pytest.raises(CauseError, match="must hold tt"):
        cause.check_corners(["tt"])


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        cause.legacy_model_path("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit_delay("tt", INV_1, "A", "Y", "fall", kit.read_conventions("tt"), kit_name="nokit")


def test_unknown_model_set():
    with pytest.raises(CauseError, match="model set"):
        cause.model_path("discrete")


def test_legacy_found_through_kit(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(CauseError, match="legacy device model library not found"):
        cause.legacy_model_path()
    (folder / "sky130.lib.spice").write_text("* legacy\n")
    assert cause.legacy_model_path() == folder / "sky130.lib.spice"


def test_legacy_header():
    conventions = kit.read_conventions("ss")
    text = cause.header("legacy", "ss", conventions)
    lines = text.splitlines()
    assert lines[0] == f'* section ss of {kit.kit_dir() / "libs.tech/ngspice/sky130.lib.spice"}'
    assert f'.include "{(kit.kit_dir() / "libs.tech/ngspice/corners/ss.spice").resolve()}"' in lines
    assert "combined" not in text
    assert ".temp 100" in text


TABLE = """  cell_rise ("del_1_7_7") {
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.0005, 0.005, 0.05");
    values ("0.02, 0.03, 0.1", "0.03, 0.04, 0.12", "0.06, 0.07, 0.15");
  }
"""


def small_liberty(path: Path, rise: str = TABLE, fall: str = TABLE.replace("cell_rise", "cell_fall")) -> Path:
    path.write_text(f"""library (small) {{
cell ("sky130_fd_sc_hd__inv_1") {{
  pin ("Y") {{
    direction : "output";
    timing () {{
      related_pin : "A";
      timing_sense : "negative_unate";
{rise}{fall}    }}
  }}
}}
}}
""")
    return path


def test_kit_delay_small_table(tmp_path):
    conventions = kit.read_conventions("tt")
    path = small_liberty(tmp_path / "small.lib")
    value = kit_delay("tt", INV_1, "A", "Y", "rise", conventions, path=path)
    expected = hand(0.01, 0.05, 0.0005, 0.005, 0.02, 0.03, 0.03, 0.04, 0.032, 0.004) * 1e-9
    assert value.delay == approx(expected)


def test_kit_table_missing(tmp_path):
    conventions = kit.read_conventions("tt")
    path = small_liberty(tmp_path / "small.lib", fall="")
    with pytest.raises(CauseError, match="cell_fall: 0 tables"):
        kit_delay("tt", INV_1, "A", "Y", "fall", conventions, path=path)
    with pytest.raises(CauseError, match="no timing group from SLEEP"):
        kit_delay("tt", INV_1, "SLEEP", "Y", "rise", conventions, path=path)


def test_kit_table_garbled(tmp_path):
    conventions = kit.read_conventions("tt")
    path = small_liberty(tmp_path / "short.lib", rise=TABLE.replace('"0.06, 0.07, 0.15"', '"0.06, 0.07"'))
    with pytest.raises(CauseError, match="cell_rise"):
        kit_delay("tt", INV_1, "A", "Y", "rise", conventions, path=path)

    path = small_liberty(tmp_path / "narrow.lib", rise=TABLE.replace("0.01, 0.05", "0.04, 0.05"))
    with pytest.raises(CauseError, match="outside index_1"):
        kit_delay("tt", INV_1, "A", "Y", "rise", conventions, path=path)

    with pytest.raises(CauseError, match="Liberty not found"):
        kit_delay("tt", INV_1, "A", "Y", "rise", conventions, path=tmp_path / "none.lib")


ARC = """    timing () {
      related_pin : "A";
      timing_sense : "negative_unate";
""" + TABLE + """    }
"""
CHECK = """    timing () {
      related_pin : "A";
      timing_type : "setup_rising";
      rise_constraint ("del_1_7_7") {
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.01, 0.05, 0.2");
        values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
      }
    }
"""


@pytest.mark.parametrize("groups", [ARC + CHECK, CHECK + ARC])
def test_arc_timings_leave_the_checks_out(tmp_path, groups):
    path = tmp_path / "check.lib"
    path.write_text(f'library (small) {{\ncell ("{INV_1}") {{\n  pin ("Y") {{\n    direction : "output";\n'
                    f"{groups}  }}\n}}\n}}\n")
    timings = kit.arc_timings(path, INV_1, "A", "Y", logic.is_check)
    assert len(timings) == 1
    assert timings[0].get_groups("cell_rise") and not timings[0].get_groups("rise_constraint")
    assert len(kit.arc_timings(path, INV_1, "A", "Y", lambda timing_type: False)) == 2
    assert kit.arc_timings(path, INV_1, "B", "Y", logic.is_check) == []
    assert kit.arc_timings(path, INV_1, "A", "A", logic.is_check) == []


def test_arc_timings_of_an_unknown_cell_fail(tmp_path):
    path = small_liberty(tmp_path / "small.lib")
    with pytest.raises(kit.KitError, match="cell sky130_fd_sc_hd__nocell_1 not found"):
        kit.arc_timings(path, "sky130_fd_sc_hd__nocell_1", "A", "Y", logic.is_check)


# ----------------------------------------------------------------------
# End to end
# ----------------------------------------------------------------------
def test_inv_1_tt_ss(tmp_path):
    start = time.monotonic()
    cells = tmp_path / "cells.txt"
    cells.write_text(INV_1 + "\n")
    out = tmp_path / "kit_corners.md"
    run = iffy("cause", "--cells", str(cells), "--corners", "tt,ss", "--jobs", "2", "-o", str(out))
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "iffy-effort cause --cells" in text
    assert "| inv_1 | A-Y | rise |" in text and "| inv_1 | A-Y | fall |" in text

    # a second call is served from the cache
    rows = cause.run([INV_1], ["tt", "ss"], ROOT / "build", 2)
    assert sorted((row.arc, row.edge) for row in rows) == [("A-Y", "fall"), ("A-Y", "rise")]
    for row in rows:
        for source in cause.SOURCES:
            assert row.ratio(source, "ss") > 1.0
        legacy = Path(row.decks["legacy"]["ss"]).read_text()
        assert "* section ss of " in legacy and "libs.tech/ngspice/corners/ss.spice" in legacy
        assert "libs.tech/combined/" not in legacy
        combined = Path(row.decks["combined"]["ss"]).read_text()
        assert "libs.tech/combined/continuous/parameters_fet_ss.spice" in combined
        assert "libs.tech/ngspice/" not in combined
    assert time.monotonic() - start < 60
