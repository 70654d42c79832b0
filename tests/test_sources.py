# ----------------------------------------------------------------------
# test_sources.py  Four sources of every chain stage, and report_dcalc taken apart
# ----------------------------------------------------------------------
import csv
import math
import shutil
from pathlib import Path

import pytest

from conftest import approx, iffy
from iffy_effort import kit, measure, predict, sources
from iffy_effort.sources import SourcesError, Split, Table

PS = 1e-12
FF = 1e-15
INV_1 = "sky130_fd_sc_hd__inv_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CASES = Path(__file__).resolve().parent / "cases"
ADD_UP = 0.01       # ps: report_dcalc's printed 1 fs steps, and the CSV's own rounding of nothing


@pytest.fixture(scope="module")
def table(fitted):
    run = iffy("emit-lib", "--corner", "tt", "-o", "build/")
    assert run.returncode == 0, run.stderr
    rows, left_out = sources.table_rows(fitted.build, ["tt"])
    return rows, left_out


# ----------------------------------------------------------------------
# The table of the fit's chain stages
# ----------------------------------------------------------------------
def test_every_measured_chain_stage_has_a_row(fitted, table):
    rows, _ = table
    for cell, measured in fitted.rows.items():
        stages = [r for r in measured if r["context"] == "chain"]
        mine = [r for r in rows if r["cell"] == cell]
        assert len(mine) == 2 * len(stages), cell


def test_parts_add_up_to_report_dcalc_minus_ngspice_on_every_row(table):
    rows, _ = table
    largest = 0.0
    for row in rows:
        for library in sources.LIBRARIES:
            assert row[f"{library}_whole_ps"] == approx(row[f"{library}_dcalc_ps"] - row["ngspice_ps"], rel=1e-9,
                                                        abs=1e-9)
            total = sum(row[f"{library}_{part}_ps"] for part in sources.PARTS)
            miss = abs(total - (row[f"{library}_dcalc_ps"] - row["ngspice_ps"]))
            assert miss <= ADD_UP, f"{row['cell']} {row['arc']} {library}: parts miss by {miss} ps"
            largest = max(largest, miss)
    assert largest > 0.0        # the identity holds to sta's digits, not by construction


def test_stage_zero_has_no_slew_part(table):
    # sta and ngspice both take the imposed slew at the first stage
    rows, _ = table
    first = [row for row in rows if row["stage"] == 0]
    assert first
    for row in first:
        assert row["kit_t_in_ps"] == approx(row["t_in_ps"], rel=0, abs=0.001)
        assert abs(row["kit_slew_ps"]) <= ADD_UP


def test_kit_table_reproduces_report_dcalc_on_every_logged_stage(fitted):
    # including stages whose slew lies below the table's first index (5 ps against 10 ps)
    outside = 0
    for cell in fitted.rows:
        logged = measure.read_rows(fitted.build / "measure" / "tt" / f"{cell}.dcalc.csv", measure.DCALC_COLUMNS,
                                   measure.DCALC_NUMERIC)
        arcs = {f"{a['related']}-{a['output']}": a for a in fitted.model["cells"][cell]["arcs"]}
        for name, arc in arcs.items():
            tables = sources.arc_tables(kit.liberty_path("tt"), "tt", cell, arc["related"], arc["output"])
            for row in [r for r in logged if r["arc"] == name]:
                for quantity in ("delay", "slew"):
                    lookup = tables[(row["edge_out"], quantity)]
                    got = lookup(row["t_in"], row["load"])
                    assert abs(got - row[quantity]) <= lookup.rounding(row["t_in"], row["load"]), \
                        f"{cell} {name} {row['instance']} {quantity}"
                if row["t_in"] < lookup.index_1[0]:
                    outside += 1
    assert outside > 0


def test_report_dcalc_by_hand_from_the_kit_table(fitted):
    # inv_1, fanout 4, stage 1 of the 40 ps chain: the kit's cell_rise read from the file
    logged = measure.read_rows(fitted.build / "measure" / "tt" / f"{INV_1}.dcalc.csv", measure.DCALC_COLUMNS,
                               measure.DCALC_NUMERIC)
    row = [r for r in logged if r["fanout"] == 4 and r["stage"] == 1 and r["edge_out"] == "rise"
           and r["imposed"] == approx(40 * PS, rel=1e-6)][0]
    group = kit._cell_group(kit._stamp(kit.liberty_path("tt")), INV_1)
    raw = group.get_group("pin", "Y").get_group("timing").get_group("cell_rise")
    index_1 = [float(v) for v in raw.get_array("index_1")[0]]      # ns
    index_2 = [float(v) for v in raw.get_array("index_2")[0]]      # pF
    values = raw.get_array("values")
    slew, load = row["t_in"] / 1e-9, row["load"] / 1e-12
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
    t = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    hand = ((1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1] + t * u * values[i + 1][j + 1]) * 1e-9
    assert row["delay"] == approx(hand, rel=0, abs=2e-15)
    tables = sources.arc_tables(kit.liberty_path("tt"), "tt", INV_1, "A", "Y")
    assert tables[("rise", "delay")](row["t_in"], row["load"]) == approx(hand, rel=1e-12)
    # a swapped edge or a load in fF read as pF would miss by far more than a part of the bound
    assert abs(tables[("fall", "delay")](row["t_in"], row["load"]) - hand) > 0.05 * hand
    assert abs(tables[("rise", "delay")](row["t_in"], row["load"] * 1e3) - hand) > 0.05 * hand


def test_written_report_dcalc_is_sta_with_the_written_liberty(fitted, table):
    # the written Liberty's pin capacitances: the delay-equivalent ones of the fit, within the factor
    rows, _ = table
    entry = fitted.model["cells"][INV_1]
    for row in [r for r in rows if r["cell"] == INV_1 and r["quantity"] == "delay"][:50]:
        written = entry["pin_capacitance"]["A"][row["edge"]]["written"]
        assert row["written_load_ff"] == approx(row["fanout"] * written / FF, rel=0, abs=0.002)
        assert row["load_eq_ff"] == approx(row["fanout"] * entry["pin_capacitance"]["A"][row["edge"]]["equivalent"]
                                           / FF, rel=1e-9)


def test_model_column_by_hand(fitted, table):
    rows, _ = table
    arc = fitted.arc(INV_1)
    row = [r for r in rows if r["cell"] == INV_1 and r["stage"] == 2 and r["fanout"] == 8
           and r["quantity"] == "slew"][0]
    hand = predict.arc_model(arc, "chain", row["edge"], "slew")(row["t_in_ps"] * PS, 8)
    assert row["model_ps"] == approx(hand / PS, rel=1e-12)


# ----------------------------------------------------------------------
# The split
# ----------------------------------------------------------------------
def corners_table() -> Table:
    # every corner differs; slews 10, 20, 40 ps by loads 1, 2, 4 fF
    return Table([10 * PS, 20 * PS, 40 * PS], [1 * FF, 2 * FF, 4 * FF],
                 [[10 * PS, 14 * PS, 21 * PS], [13 * PS, 18 * PS, 26 * PS], [19 * PS, 25 * PS, 36 * PS]], "case")


def test_table_off_the_grid_in_the_last_interval():
    # slew 30 ps, load 3 fF: t = u = 0.5 in the last interval of both axes
    hand = 0.25 * (18 + 26 + 25 + 36) * PS
    assert corners_table()(30 * PS, 3 * FF) == approx(hand, rel=1e-12)


def test_table_extrapolates_linearly_below_and_above_its_index():
    # slew 5 ps (t = -0.5 in the first interval), load 1 fF; load 6 fF (u = 2 in the last), slew 40 ps
    assert corners_table()(5 * PS, 1 * FF) == approx((10 - 0.5 * 3) * PS, rel=1e-12)
    assert corners_table()(40 * PS, 6 * FF) == approx((25 + 2 * 11) * PS, rel=1e-12)


def test_split_by_hand():
    lookup = corners_table()
    sta = {"t_in": 20 * PS, "load": 4 * FF, "value": 26 * PS}
    parts = sources.split(lookup, 30 * PS, 10 * PS, 2 * FF, sta, "case")
    assert parts.whole == approx(-4 * PS, rel=1e-12)
    assert parts.slew == approx((26 - 21) * PS, rel=1e-12)
    assert parts.load == approx((21 - 14) * PS, rel=1e-12)
    assert parts.table == approx((14 - 30) * PS, rel=1e-12)


def test_parts_that_miss_the_whole_fail():
    lookup = corners_table()
    allowed = lookup.rounding(20 * PS, 4 * FF)
    inside = {"t_in": 20 * PS, "load": 4 * FF, "value": 26 * PS + 0.9 * allowed}
    sources.split(lookup, 30 * PS, 10 * PS, 2 * FF, inside, "case")
    past = {**inside, "value": 26 * PS + 1.1 * allowed}
    with pytest.raises(SourcesError, match="case: .*miss the whole"):
        sources.split(lookup, 30 * PS, 10 * PS, 2 * FF, past, "case")


def test_rounding_follows_the_table_slope():
    # at 15 ps and 1.5 fF: 0.5 fs of output, 0.5 fs of slew times 0.35, 0.5 aF of load times 4.5 ps/fF
    lookup = corners_table()
    expected = 0.5e-15 * (1 + 0.35) + 0.5e-18 * 4.5e-12 / 1e-15 + sources.FLOAT_MARGIN
    assert lookup.rounding(15 * PS, 1.5 * FF) == approx(expected, rel=1e-6)


@pytest.mark.parametrize("field", ["t_in", "load", "value"])
def test_split_of_a_nan_fails(field):
    sta = {"t_in": 20 * PS, "load": 4 * FF, "value": 26 * PS, field: math.nan}
    with pytest.raises(SourcesError, match="case: report_dcalc .* is nan"):
        sources.split(corners_table(), 30 * PS, 10 * PS, 2 * FF, sta, "case")


def test_share_needs_a_whole_past_its_floor():
    assert Split(0.99 * sources.SHARE_FLOOR, 1.0, 0.0, 0.0).shares() == {"slew": None, "load": None,
                                                                         "table": None}
    shares = Split(1.01 * sources.SHARE_FLOOR, 0.5e-14, 0.5e-14, 0.01e-14).shares()
    assert shares["slew"] == approx(0.5 / 1.01, rel=1e-9)


def test_worst_keeps_the_largest_magnitude_in_both_orders():
    assert sources.worst([0.01, -0.03]) == -0.03
    assert sources.worst([-0.03, 0.01]) == -0.03
    assert sources.worst([0.02, -0.02]) == 0.02
    with pytest.raises(SourcesError, match="no value"):
        sources.worst([])


def test_summary_median_and_worst_by_hand():
    base = {"cell": INV_1, "arc": "A-Y", "edge": "rise", "corner": "tt", "quantity": "delay", "ngspice_ps": 100.0,
            "model_ps": 100.0, "kit_lookup_ps": 100.0, "written_lookup_ps": "", "written_dcalc_ps": "",
            **{f"kit_{p}_share": 0.0 for p in sources.PARTS}}
    rows = [{**base, "kit_dcalc_ps": 90.0, "kit_slew_share": 0.2},
            {**base, "kit_dcalc_ps": 104.0, "kit_slew_share": 0.4},
            {**base, "kit_dcalc_ps": 80.0, "kit_slew_share": ""}]
    item = sources.summarise(rows)[0]
    assert item.errors["report_dcalc"] == approx((-0.10, -0.20), rel=1e-9)
    assert item.errors["written table"] is None
    assert item.shares["slew"] == approx(0.3, rel=1e-9)
    assert item.undefined == 1


# ----------------------------------------------------------------------
# Inputs that are missing or garbled
# ----------------------------------------------------------------------
@pytest.fixture
def copy(fitted, tmp_path):
    build = tmp_path / "build"
    (build / "fit" / "tt").mkdir(parents=True)
    (build / "measure" / "tt").mkdir(parents=True)
    shutil.copy(fitted.build / "fit" / "tt" / "model.json", build / "fit" / "tt")
    for suffix in (".csv", ".dcalc.csv"):
        shutil.copy(fitted.build / "measure" / "tt" / f"{INV_1}{suffix}", build / "measure" / "tt")
    entry = fitted.model["cells"][INV_1]
    return build, entry


def test_copied_inputs_give_the_rows(copy):
    build, entry = copy
    rows, reason = sources.cell_rows(build, "tt", INV_1, entry, None)
    assert rows and reason == "no written Liberty of this corner"
    assert all(row["written_dcalc_ps"] == "" for row in rows)


def test_dcalc_table_without_a_column_fails(copy):
    build, entry = copy
    path = build / "measure" / "tt" / f"{INV_1}.dcalc.csv"
    lines = path.read_text().splitlines()
    dropped = [",".join(line.split(",")[:-1]) for line in lines]
    path.write_text("\n".join(dropped) + "\n")
    with pytest.raises(SourcesError, match=f"{INV_1}.dcalc.csv: columns"):
        sources.cell_rows(build, "tt", INV_1, entry, None)


def test_stage_that_report_dcalc_lacks_fails(copy):
    build, entry = copy
    path = build / "measure" / "tt" / f"{INV_1}.dcalc.csv"
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    gone = next(r for r in rows if r["fanout"] == "2" and r["stage"] == "1" and r["edge_out"] == "rise")
    kept = [r for r in rows if r is not gone]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=measure.DCALC_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(kept)
    with pytest.raises(SourcesError, match=r"dcalc.csv: 0 report_dcalc rows for the stage that ngspice has at "
                                           r"\S+inv_1 A-Y tt state 0 fanout 2 stage 1 rise output"):
        sources.cell_rows(build, "tt", INV_1, entry, None)


def test_nan_in_the_dcalc_table_fails(copy):
    build, entry = copy
    path = build / "measure" / "tt" / f"{INV_1}.dcalc.csv"
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[measure.DCALC_COLUMNS.index("delay")] = "nan"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SourcesError, match=f"{INV_1}.dcalc.csv:4: delay is not finite"):
        sources.cell_rows(build, "tt", INV_1, entry, None)


def test_missing_measurement_fails(copy):
    build, entry = copy
    (build / "measure" / "tt" / f"{INV_1}.csv").unlink()
    with pytest.raises(SourcesError, match=f"{INV_1}.csv is missing; run iffy-effort fit first"):
        sources.cell_rows(build, "tt", INV_1, entry, None)


def test_missing_delay_equivalent_capacitance_fails(copy):
    build, entry = copy
    del entry["pin_capacitance"]["A"]["rise"]
    with pytest.raises(predict.PredictError, match="pin A has no delay-equivalent capacitance for a rise input"):
        sources.cell_rows(build, "tt", INV_1, entry, None)


def test_sources_table_read_back_fails_on_a_garbled_row(table, tmp_path):
    rows, _ = table
    path = tmp_path / "sources.csv"
    sources.write_csv(rows[:4], path)
    assert len(sources.read_csv(path)) == 4
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[sources.COLUMNS.index("kit_dcalc_ps")] = "12ps"
    lines[2] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SourcesError, match="sources.csv:3: kit_dcalc_ps is '12ps'"):
        sources.read_csv(path)


def small_rows() -> list[dict]:
    rows = []
    for number, (edge, ngspice) in enumerate((("rise", 0.1 + 0.2), ("fall", 1e-05))):
        row = {column: "" for column in sources.COLUMNS}
        row.update({"cell": INV_1, "arc": "A-Y", "corner": "tt", "state": 0, "fanout": 4, "stage": number,
                    "edge": edge, "quantity": "delay", "role": "stage", "imposed_ps": 20.0, "t_in_ps": 41.25,
                    "load_eq_ff": 7.0 / 3.0, "ngspice_ps": ngspice, "model_ps": -2.5e-17, "kit_slew_share": 1 / 7})
        rows.append(row)
    return rows


def test_sources_table_is_written_as_before(tmp_path):
    # the case was written from these rows by the writer that measure.write_rows replaced
    written = tmp_path / "sources.csv"
    sources.write_csv(small_rows(), written)
    assert written.read_bytes() == (CASES / "sources_small.csv").read_bytes()


def test_sources_table_without_a_column_fails(tmp_path):
    rows = small_rows()
    del rows[1]["kit_slew_share"]
    with pytest.raises(SourcesError, match="sources.csv: row lacks kit_slew_share"):
        sources.write_csv(rows, tmp_path / "sources.csv")


def test_kit_view_without_the_arc_fails():
    with pytest.raises(SourcesError, match="0 timing groups from B to Y"):
        sources.arc_tables(kit.liberty_path("tt"), "tt", INV_1, "B", "Y")
