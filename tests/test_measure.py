# ----------------------------------------------------------------------
# test_measure.py  Measurement tables, written and read back
# ----------------------------------------------------------------------
import numpy
import pytest

from iffy_effort import measure
from iffy_effort.measure import COLUMNS, MeasureError

ROW = {"cell": "sky130_fd_sc_hd__inv_1", "arc": "A-Y", "edge": "rise", "corner": "tt",
       "context": "lumped", "stage": 0, "h": 4.0, "t_in": 4e-11, "delay": 8.96117e-11,
       "slew": 1.1e-10, "load": 8.22501e-15, "role": "fit", "state": 0, "deck": "0" * 64,
       "imposed": 4e-11}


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


# ----------------------------------------------------------------------
# Figures printed for signoff
# ----------------------------------------------------------------------
def printed(line: str) -> float:
    name, _, value = line.partition(" = ")
    assert name == "worst"
    return float(value)


@pytest.mark.parametrize("value", [1.00004, 1.0000000001, 0.99996, 10.00004])
def test_figure_keeps_the_side_of_its_bound(value):
    # rounded to four decimals, 1.00004 printed as 1.0000 and passed max = 1
    assert printed(measure.figure_line("worst", value)) == value


def test_figure_of_a_numpy_value_is_a_plain_number():
    assert measure.figure_line("worst", numpy.float64(1.00004)) == "worst = 1.00004"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(MeasureError, match="figure worst is"):
        measure.figure_line("worst", value)
