# ----------------------------------------------------------------------
# test_measure.py  Measurement tables, written and read back
# ----------------------------------------------------------------------
import pytest

from iffy_effort import measure
from iffy_effort.measure import COLUMNS, MeasureError

ROW = {"cell": "sky130_fd_sc_hd__inv_1", "arc": "A-Y", "edge": "rise", "corner": "tt",
       "context": "lumped", "stage": 0, "h": 4.0, "t_in": 4e-11, "delay": 8.96117e-11,
       "slew": 1.1e-10, "load": 8.22501e-15, "role": "fit", "state": 0, "deck": "0" * 64}


def header() -> str:
    return ",".join(COLUMNS)


def line(**changes) -> str:
    row = {**ROW, **changes}
    return ",".join(str(row[c]) for c in COLUMNS)


def test_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    measure.write_rows(path, [ROW, {**ROW, "edge": "fall", "h": 1 / 3}])
    rows = measure.read_rows(path)
    assert rows[0] == ROW
    assert rows[1]["h"] == 1 / 3
    assert isinstance(rows[0]["stage"], int)


def test_write_needs_every_column(tmp_path):
    row = dict(ROW)
    del row["load"]
    with pytest.raises(MeasureError, match="load"):
        measure.write_rows(tmp_path / "table.csv", [row])


# ----------------------------------------------------------------------
# Garbled tables
# ----------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_rows(tmp_path / "absent.csv")


@pytest.mark.parametrize("columns", [
    COLUMNS[:-1],
    COLUMNS[1:] + COLUMNS[:1],
    [*COLUMNS[:6], "fanout", *COLUMNS[7:]],
])
def test_wrong_columns_fail(tmp_path, columns):
    path = tmp_path / "table.csv"
    path.write_text(",".join(columns) + "\n" + line() + "\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_rows(path)


@pytest.mark.parametrize("changes, column", [
    ({"delay": "fast"}, "delay"),
    ({"h": ""}, "h"),
    ({"stage": "0.5"}, "stage"),
    ({"slew": "nan"}, "slew"),
    ({"load": "inf"}, "load"),
])
def test_bad_cell_fails(tmp_path, changes, column):
    path = tmp_path / "table.csv"
    path.write_text(header() + "\n" + line() + "\n" + line(**changes) + "\n")
    with pytest.raises(MeasureError, match=f":3: {column} "):
        measure.read_rows(path)


def test_header_only_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(header() + "\n")
    with pytest.raises(MeasureError, match="no measurement"):
        measure.read_rows(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_rows(path)
