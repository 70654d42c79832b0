# ----------------------------------------------------------------------
# test_liberty.py  Table lookup, axis refinement and Liberty writer
# ----------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from iffy_effort import kit
from iffy_effort.liberty import (
    ConstraintGroup,
    InputPin,
    LibCell,
    LibertyError,
    OutputPin,
    PulseWidth,
    Table,
    TimingGroup,
    bilinear,
    bound,
    refine_axes,
    table_from,
    write_library,
)
from conftest import approx

# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------
# f(x, y) = x^2 + y^2 + x*y on x = 0, 1, 3 and y = 0, 2, 4
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 4.0]
VALUES = [[0.0, 4.0, 16.0],
          [1.0, 7.0, 21.0],
          [9.0, 19.0, 37.0]]


@pytest.mark.parametrize("x, y, expected", [
    (0.5, 1.0, 3.0),        # first cell, both axes off the grid
    (1.0, 2.0, 7.0),        # grid point
    (2.5, 2.5, 20.25),      # last interval of both axes
    (4.0, 5.0, 55.0),       # beyond both ends
    (-1.0, -1.0, -2.0),     # below both ends
])
def test_bilinear(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 1.0, 1.0], INDEX_2),
    (INDEX_1, [0.0, 4.0, 2.0]),
    ([0.0], INDEX_2),
    (INDEX_1, [2.0]),
])
def test_bilinear_bad_axis(index_1, index_2):
    values = [[1.0] * len(index_2) for _ in index_1]
    with pytest.raises(LibertyError):
        bilinear(index_1, index_2, values, 0.5, 0.5)


# ----------------------------------------------------------------------
# Error bound and refinement
# ----------------------------------------------------------------------
def test_bound():
    assert bound(40e-12) == 2e-12
    assert bound(39e-12) == 2e-12
    assert bound(-39e-12) == 2e-12
    assert bound(41e-12) == 2.05e-12


def curved(x, y):
    return 1e-11 + 2e-11 * math.sqrt(y / 1e-15) + 0.3 * x


def twisted(x, y):
    return 2e-11 + 0.5 * x * math.sqrt(y / 1e-15) / 20.0 + 0.1 * x * x / 1e-9


SLEWS = [0.01e-9, 1.5e-9]
LOADS = [0.5e-15, 0.4e-12]


def check_points(axis_1, axis_2):
    for x0, x1 in zip(axis_1, axis_1[1:]):
        for y0, y1 in zip(axis_2, axis_2[1:]):
            xm, ym = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
            yield from [(xm, ym), (xm, y0), (xm, y1), (x0, ym), (x1, ym)]


@pytest.mark.parametrize("functions", [[curved], [curved, twisted]])
def test_refine_meets_fraction(functions):
    axis_1, axis_2 = refine_axes(functions, SLEWS, LOADS, fraction=0.1)

    assert len(axis_2) > len(LOADS)
    for function in functions:
        table = table_from(function, axis_1, axis_2)
        for x, y in check_points(axis_1, axis_2):
            exact = function(x, y)
            estimate = bilinear(table.index_1, table.index_2, table.values, x, y)
            assert abs(estimate - exact) <= 0.1 * bound(exact)


def test_refine_keeps_linear_axis():
    axis_1, axis_2 = refine_axes([curved], SLEWS, LOADS)
    assert axis_1 == SLEWS
    assert axis_2 == sorted(set(axis_2))
    assert (axis_2[0], axis_2[-1]) == (LOADS[0], LOADS[-1])


def test_refine_gives_up():
    def step(x, y):
        return 1e-9 if x > 0.3e-9 else 1e-11

    with pytest.raises(LibertyError):
        refine_axes([step], SLEWS, LOADS, max_points=40)
    with pytest.raises(LibertyError):
        refine_axes([curved], SLEWS, LOADS, max_points=6)


def test_table_from():
    table = table_from(lambda x, y: x + 10 * y, [1.0, 2.0], [3.0, 4.0, 5.0])
    assert table.values == [[31.0, 41.0, 51.0], [32.0, 42.0, 52.0]]


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------
def conventions():
    return kit.Conventions(
        corner="tt",
        path=Path("sky130_fd_sc_hd__tt_025C_1v80.lib"),
        library="sky130_fd_sc_hd__tt_025C_1v80",
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1mA",
        leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm",
        capacitive_load_unit=(1.0, "pf"),
        time_scale=1e-9,
        cap_scale=1e-12,
        voltage_scale=1.0,
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate=1.0,
        operating_conditions="tt_025C_1v80",
        process=1.0,
        voltage=1.8,
        temperature=25.0,
        nom_process=1.0,
        nom_voltage=1.8,
        nom_temperature=25.0,
        voltage_map={"KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
    )


def bias_pins():
    return [
        kit.PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
        kit.PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
        kit.PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
    ]


# cell_rise of the backup-powered inverter
RISE = Table(
    index_1=[0.01e-9, 0.5e-9, 1.5e-9],
    index_2=[0.5e-15, 0.05e-12, 0.4e-12],
    values=[[12.5e-12, 60.0e-12, 350.0e-12],
            [40.0e-12, 95.0e-12, 390.0e-12],
            [90.0e-12, 150.0e-12, 460.0e-12]],
)


def inverter_timing(scale, axis_1, axis_2):
    def model(base, slope):
        return lambda x, y: scale * (base + slope * y / 1e-15 + 0.2 * x)

    return TimingGroup(
        related_pin="A",
        timing_sense="negative_unate",
        timing_type="combinational",
        cell_rise=RISE if scale == 1.0 else table_from(model(15e-12, 3.0e-12), axis_1, axis_2),
        cell_fall=table_from(model(18e-12, 2.5e-12), axis_1, axis_2),
        rise_transition=table_from(model(10e-12, 4.0e-12), axis_1, axis_2),
        fall_transition=table_from(model(9e-12, 3.5e-12), axis_1, axis_2),
    )


def cells():
    kapwr = LibCell(
        name="sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
        area=5.0048,
        pg_pins=[kit.PgPin("KAPWR", "backup_power", "KAPWR"), *bias_pins(),
                 kit.PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB")],
        inputs=[InputPin("A", 5.187e-15, "KAPWR", "VGND", max_transition=1.5e-9,
                         rise_capacitance=5.526e-15, fall_capacitance=4.849e-15)],
        outputs=[OutputPin("Y", "(!A)", "KAPWR", "VGND", 0.3955e-12, 1.4986e-9,
                           [inverter_timing(1.0, RISE.index_1, RISE.index_2)])],
        attributes={"always_on": "true"},
    )
    plain = LibCell(
        name="sky130_fd_sc_hd__inv_1",
        area=3.7536,
        pg_pins=[*bias_pins(),
                 kit.PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB")],
        inputs=[InputPin("A", 2.385e-15, "VPWR", "VGND")],
        outputs=[OutputPin("Y", "(!A)", "VPWR", "VGND", 0.1e-12, 1.5e-9,
                           [inverter_timing(1.3, [0.01e-9, 0.2e-9, 0.7e-9, 1.5e-9],
                                            [0.5e-15, 0.02e-12, 0.1e-12])],
                           power_down_function="(!VPWR + VGND)")],
    )
    return [kapwr, plain]


COMMENT = ["iffy-effort 0.1.0", "iffy-effort liberty --corner tt --out build/*/"]


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "iffy_tt.lib"
    write_library(path, "iffy_tt", conventions(), cells(), COMMENT)
    return path


def test_writer_reread(library):
    text = library.read_text()
    assert text.startswith("/*\n * iffy-effort 0.1.0\n")
    top = parse_liberty(text)

    # header
    assert top.args == ["iffy_tt"]
    assert top["delay_model"] == "table_lookup"
    assert top["time_unit"] == "1ns"
    assert top["capacitive_load_unit"][1] == "pf"
    assert top["default_operating_conditions"] == "tt_025C_1v80"
    conditions = top.get_group("operating_conditions", "tt_025C_1v80")
    assert float(conditions["voltage"]) == approx(1.8)
    assert float(conditions["temperature"]) == approx(25.0)
    assert float(top["nom_voltage"]) == approx(1.8)
    assert float(top["slew_upper_threshold_pct_fall"]) == approx(80.0)
    supplies = {str(entry[0]).strip('"'): float(entry[1])
                for entry in top.get_attributes("voltage_map")}
    assert supplies == {"KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    assert {group.args[0] for group in top.get_groups("lu_table_template")} \
        == {"del_1_3_3", "del_1_4_3"}

    # backup-powered inverter
    kapwr = top.get_group("cell", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    assert kapwr["always_on"] == "true"
    assert kapwr.get_group("pg_pin", "KAPWR")["pg_type"] == "backup_power"
    assert kapwr.get_group("pg_pin", "VNB")["physical_connection"] == "device_layer"
    pin_a = kapwr.get_group("pin", "A")
    assert float(pin_a["capacitance"]) == approx(0.005187, rel=1e-9)
    assert float(pin_a["rise_capacitance"]) == approx(0.005526, rel=1e-9)
    assert pin_a["related_power_pin"] == "KAPWR"
    pin_y = kapwr.get_group("pin", "Y")
    timing = pin_y.get_group("timing")
    assert timing["timing_sense"] == "negative_unate"
    rise = timing.get_group("cell_rise")
    assert rise.get_array("values")[0][0] == approx(0.0125, rel=1e-9)
    assert rise.get_array("index_2")[0][0] == approx(0.0005, rel=1e-9)
    assert np.allclose(rise.get_array("values") * 1e-9, RISE.values, rtol=1e-7, atol=0)

    # plain inverter
    plain = top.get_group("cell", "sky130_fd_sc_hd__inv_1")
    assert not plain.get_groups("pg_pin", "KAPWR")
    assert plain.get_group("pin", "A").get("rise_capacitance") is None
    assert plain.get_group("pin", "Y")["power_down_function"] == "(!VPWR + VGND)"
    fall = plain.get_group("pin", "Y").get_group("timing").get_group("fall_transition")
    expected = cells()[1].outputs[0].timing[0].fall_transition
    assert fall.args == ["del_1_4_3"]
    assert np.allclose(fall.get_array("index_1")[0] * 1e-9, expected.index_1, rtol=1e-7)
    assert np.allclose(fall.get_array("values") * 1e-9, expected.values, rtol=1e-7, atol=0)


def test_writer_is_deterministic(library, tmp_path):
    again = tmp_path / "again.lib"
    write_library(again, "iffy_tt", conventions(), cells(), COMMENT)
    assert again.read_bytes() == library.read_bytes()
    assert "*/" not in library.read_text().split(" */\n", 1)[0]


def sta_reads(library: Path, name: str, folder: Path) -> str:
    """sta's output of reading a library, which must hold no warning or error."""
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"puts \"cells [llength [get_lib_cells {name}/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads(library, tmp_path):
    assert "cells 2" in sta_reads(library, "iffy_tt", tmp_path)


def test_yosys_reads(library):
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_writer_latch_and_when(tmp_path):
    group = TimingGroup("SLEEP_B", "positive_unate", "rising_edge",
                        RISE, RISE, RISE, RISE, when="D")
    cell = LibCell(
        name="sky130_fd_sc_hd__lpflow_inputisolatch_1",
        area=13.7632,
        pg_pins=[*bias_pins(),
                 kit.PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB")],
        inputs=[InputPin("D", 1.62e-15, "VPWR", "VGND"),
                InputPin("SLEEP_B", 1.7e-15, "VPWR", "VGND")],
        outputs=[OutputPin("Q", "IQ", "VPWR", "VGND", 0.16e-12, 1.5e-9, [group])],
        latch=kit.Latch(state="IQ", state_n="IQ_N", data_in="D", enable="SLEEP_B"),
        attributes={"is_isolation_cell": "true"},
    )
    path = tmp_path / "latch.lib"
    write_library(path, "iffy_latch", conventions(), [cell], COMMENT)

    read = parse_liberty(path.read_text()).get_group("cell", cell.name)
    latch = read.get_group("latch")
    assert latch.args == ["IQ", "IQ_N"]
    assert (latch["enable"], latch["data_in"]) == ("SLEEP_B", "D")
    assert read.get_group("pin", "Q").get_group("timing")["when"] == "D"


SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
SETUP_RISE = Table(SLEWS, SLEWS, [[0.10e-9, 0.12e-9, 0.22e-9], [-0.17e-9, -0.06e-9, 0.03e-9],
                                  [-0.34e-9, -0.25e-9, -0.17e-9]])
SETUP_FALL = Table(SLEWS, SLEWS, [[0.30e-9, 0.44e-9, 0.61e-9], [0.22e-9, 0.36e-9, 0.58e-9],
                                  [0.15e-9, 0.29e-9, 0.51e-9]])


def latch_cell() -> LibCell:
    data_q = TimingGroup("D", "positive_unate", "combinational", RISE, RISE, RISE, RISE)
    enable_q = TimingGroup("SLEEP_B", "non_unate", "rising_edge", RISE, RISE, RISE, RISE)
    hold = ConstraintGroup("SLEEP_B", "hold_falling",
                           Table(SLEWS, SLEWS, [[-v for v in row] for row in SETUP_RISE.values]),
                           Table(SLEWS, SLEWS, [[-v for v in row] for row in SETUP_FALL.values]))
    return LibCell(
        name="sky130_fd_sc_hd__lpflow_inputisolatch_1",
        area=13.7632,
        pg_pins=[*bias_pins(), kit.PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB")],
        inputs=[InputPin("D", 1.62e-15, "VPWR", "VGND", max_transition=1.5e-9, clock=False,
                         attributes={"isolation_cell_data_pin": "true"},
                         constraints=[ConstraintGroup("SLEEP_B", "setup_falling", SETUP_RISE, SETUP_FALL), hold]),
                InputPin("SLEEP_B", 1.65e-15, "VPWR", "VGND", max_transition=1.5e-9, clock=True,
                         attributes={"isolation_cell_enable_pin": "true"},
                         pulse_width=PulseWidth(SLEWS, [0.31e-9, 0.52e-9, 0.90e-9], "Q"))],
        outputs=[OutputPin("Q", "IQ", "VPWR", "VGND", 0.16e-12, 1.5e-9, [data_q, enable_q])],
        latch=kit.Latch(state="IQ", state_n="IQ_N", data_in="D", enable="SLEEP_B"),
        attributes={"is_isolation_cell": "true"},
    )


def test_writer_latch_constraints_read_back(tmp_path):
    path = tmp_path / "latch.lib"
    write_library(path, "iffy_latch", conventions(), [latch_cell()], COMMENT)
    library = parse_liberty(path.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert templates["vio_3_3"]["variable_1"] == "related_pin_transition"
    assert templates["vio_3_3"]["variable_2"] == "constrained_pin_transition"
    assert templates["constraint_3"]["variable_1"] == "related_pin_transition"

    cell = library.get_group("cell", "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    data = cell.get_group("pin", "D")
    groups = {str(group["timing_type"]).strip('"'): group for group in data.get_groups("timing")}
    assert sorted(groups) == ["hold_falling", "setup_falling"]
    setup = groups["setup_falling"]
    assert setup["related_pin"] == "SLEEP_B"
    # rows run over the related pin's slew and columns over D's own
    assert np.allclose(setup.get_group("rise_constraint").get_array("values") * 1e-9, SETUP_RISE.values,
                       rtol=1e-7, atol=0)
    assert np.allclose(setup.get_group("fall_constraint").get_array("values") * 1e-9, SETUP_FALL.values,
                       rtol=1e-7, atol=0)
    assert np.allclose(setup.get_group("rise_constraint").get_array("index_2") * 1e-9, SLEWS, rtol=1e-7, atol=0)

    enable = cell.get_group("pin", "SLEEP_B")
    assert enable["clock"] == "true" and data["clock"] == "false"
    assert enable["isolation_cell_enable_pin"] == "true" and data["isolation_cell_data_pin"] == "true"
    width = enable.get_group("timing")
    assert tuple(str(width[key]).strip('"') for key in ("timing_type", "related_pin", "related_output_pin")) == (
        "min_pulse_width", "SLEEP_B", "Q")
    assert np.allclose(width.get_group("rise_constraint").get_array("values") * 1e-9, [0.31e-9, 0.52e-9, 0.90e-9],
                       rtol=1e-7, atol=0)


def test_opensta_and_yosys_read_the_latch(tmp_path):
    path = tmp_path / "latch.lib"
    write_library(path, "iffy_latch", conventions(), [latch_cell()], COMMENT)
    assert "cells 1" in sta_reads(path, "iffy_latch", tmp_path)
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_writer_rejects_a_pulse_width_of_another_length(tmp_path):
    cell = latch_cell()
    cell.inputs[1].pulse_width = PulseWidth(SLEWS, [0.31e-9, 0.52e-9])
    with pytest.raises(LibertyError, match="2 values for 3 slews"):
        write_library(tmp_path / "bad.lib", "iffy_latch", conventions(), [cell], COMMENT)


def test_writer_rejects_bad_table(tmp_path):
    bad = Table([0.01e-9, 1.5e-9], [0.5e-15, 0.4e-12], [[1e-11, 2e-11]])
    cell = cells()[1]
    timing = cell.outputs[0].timing[0]
    timing.cell_fall = bad
    with pytest.raises(LibertyError):
        write_library(tmp_path / "bad.lib", "iffy_tt", conventions(), [cell], COMMENT)
