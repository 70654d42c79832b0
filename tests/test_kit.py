# ----------------------------------------------------------------------
# test_kit.py  Kit Liberty, LEF and netlist readers
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from iffy_effort import kit
from iffy_effort.kit import KitError
from conftest import approx

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Kit folders
# ----------------------------------------------------------------------
def test_kit_under_pdk_root():
    assert kit.kit_dir().is_dir()
    assert kit.liberty_path("tt").name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.model_lib_path().name == "sky130.lib.spice"


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_dir("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.liberty_path("tt", kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_dir()


def test_unknown_corner_fails():
    # a corner that the kit has and the project does not build
    with pytest.raises(KitError, match="ss_n40C_1v28"):
        kit.liberty_path("ss_n40C_1v28")
    with pytest.raises(KitError, match="ss_n40C_1v28"):
        kit.read_conventions("ss_n40C_1v28")


# ----------------------------------------------------------------------
# Header conventions
# ----------------------------------------------------------------------
def test_tt_conventions():
    tt = kit.read_conventions("tt")
    assert tt.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert tt.operating_conditions == "tt_025C_1v80"
    assert tt.voltage == approx(1.8)
    assert tt.temperature == approx(25.0)
    assert tt.process == approx(1.0)
    assert tt.nom_voltage == approx(1.8)
    assert tt.nom_temperature == approx(25.0)
    assert tt.input_threshold_pct_rise == tt.input_threshold_pct_fall == 50.0
    assert tt.output_threshold_pct_rise == tt.output_threshold_pct_fall == 50.0
    assert tt.slew_lower_threshold_pct_rise == tt.slew_lower_threshold_pct_fall == 20.0
    assert tt.slew_upper_threshold_pct_rise == tt.slew_upper_threshold_pct_fall == 80.0
    assert tt.slew_derate == 1.0
    assert tt.time_unit == "1ns"
    assert tt.capacitive_load_unit == (1.0, "pf")
    assert tt.time_scale == approx(1e-9, rel=1e-12)
    assert tt.cap_scale == approx(1e-12, rel=1e-12)
    assert tt.voltage_scale == 1.0
    assert tt.voltage_map["KAPWR"] == approx(1.8)
    assert tt.voltage_map["VGND"] == 0.0


def test_corner_voltages():
    assert kit.read_conventions("ss").voltage == approx(1.6)
    assert kit.read_conventions("ff").voltage == approx(1.95)


def test_header_units_are_scaled():
    case = kit.read_conventions("tt", path=CASES / "header_units.lib")
    assert case.library == "units_case"
    assert case.time_scale == approx(1e-12, rel=1e-12)
    assert case.cap_scale == approx(1e-15, rel=1e-12)
    assert case.voltage_scale == approx(1e-3, rel=1e-12)
    assert case.operating_conditions == "slow_hot"
    assert case.voltage == approx(1.5)
    assert case.temperature == 125.0
    assert case.voltage_map == approx({"VPWR": 1.5, "VGND": 0.0})
    assert case.slew_derate == 0.5


def test_header_without_derate_fails():
    path = CASES / "header_no_derate.lib"
    with pytest.raises(KitError) as error:
        kit.read_conventions("tt", path=path)
    assert str(path) in str(error.value)
    assert "slew_derate_from_library" in str(error.value)


def test_garbled_header_fails():
    path = CASES / "header_garbled.lib"
    with pytest.raises(KitError, match="header_garbled.lib"):
        kit.read_conventions("tt", path=path)


# ----------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------
def test_latch_cell_view():
    view = kit.read_cells("tt", ["lpflow_inputisolatch_1"])["lpflow_inputisolatch_1"]
    assert view.name == "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    assert view.area == approx(kit.lef_area("lpflow_inputisolatch_1"), abs=1e-12)
    assert [pin.name for pin in view.pins] == ["D", "Q", "SLEEP_B"]
    assert [pin.name for pin in view.inputs] == ["D", "SLEEP_B"]
    assert view.pin("Q").function == "IQ"
    assert view.latch == kit.Latch("IQ", "IQ_N", "D", "SLEEP_B")
    assert view.attributes["is_isolation_cell"] == "true"
    assert "area" not in view.attributes
    timing = {(t.related_pin, t.timing_type) for t in view.pin("D").timing}
    assert timing == {("SLEEP_B", "setup_falling"), ("SLEEP_B", "hold_falling")}


def test_kapwr_cell_view():
    view = kit.read_cells("tt", ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"])
    view = view["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]
    assert view.attributes["always_on"] == "true"
    pg = {pin.name: pin for pin in view.pg_pins}
    assert pg["KAPWR"].pg_type == "backup_power"
    assert pg["VPWR"].related_bias_pin == "VPB"
    assert pg["VNB"].physical_connection == "device_layer"
    assert view.pin("A").related_power_pin == "KAPWR"
    assert view.pin("Y").timing == [kit.KitTiming("A", "combinational", "negative_unate")]


def test_cell_slice_skips_quoted_and_commented_braces():
    path = CASES / "header_units.lib"
    view = kit.read_cells("tt", ["inv_1"], path=path)["inv_1"]
    assert view.attributes["cell_footprint"] == "brace } in a string"
    assert [pin.name for pin in view.pins] == ["A", "Y"]
    assert view.area == approx(3.7536, abs=1e-9)


def test_missing_cell_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__no_such_cell.*tt_025C_1v80"):
        kit.read_cells("tt", ["no_such_cell"])


# ----------------------------------------------------------------------
# LEF and netlists
# ----------------------------------------------------------------------
def test_lef_area():
    assert kit.lef_area("sky130_fd_sc_hd__inv_1") == approx(3.7536, abs=1e-9)
    with pytest.raises(KitError, match="no_such_cell"):
        kit.lef_area("no_such_cell")


def test_subckt_ports():
    cell = kit.subckt("lpflow_clkinvkapwr_2")
    assert cell.ports == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.text.startswith(".subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 ")
    assert cell.text.rstrip().lower().endswith(".ends")


def test_subckt_continuation_line():
    cell = kit.subckt("lpflow_isobufsrckapwr_16")
    assert cell.ports == ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


FAKE_NETLIST = """* fake cell library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    netlist = folder / "sky130_fd_sc_hd.spice"
    netlist.write_text(FAKE_NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("PDK", raising=False)
    return netlist


def test_copy_netlist(fake_kit, tmp_path):
    build = tmp_path / "build"

    # fresh copy
    first = kit.copy_netlist("inv_1", build)
    assert first.path == build / "netlists" / "sky130_fd_sc_hd__inv_1.spice"
    assert not first.edited
    assert first.path.read_text() == kit.subckt("inv_1").text
    assert (build / "netlists" / "sky130_fd_sc_hd__inv_1.kit.sha256").is_file()

    # edited copy survives
    faulty = first.path.read_text().replace("w=650000u", "w=300000u")
    first.path.write_text(faulty)
    kept = kit.copy_netlist("inv_1", build)
    assert kept.edited
    assert kept.path.read_text() == faulty

    # kit change rewrites the copy
    fake_kit.write_text(FAKE_NETLIST.replace("l=150000u", "l=180000u"))
    renewed = kit.copy_netlist("inv_1", build)
    assert not renewed.edited
    assert "l=180000u" in renewed.path.read_text()
    assert "w=300000u" not in renewed.path.read_text()


def test_copy_netlist_without_hash_rewrites(fake_kit, tmp_path):
    build = tmp_path / "build"
    copy = kit.copy_netlist("inv_1", build).path
    copy.write_text("* stale\n")
    (build / "netlists" / "sky130_fd_sc_hd__inv_1.kit.sha256").unlink()
    again = kit.copy_netlist("inv_1", build)
    assert not again.edited
    assert again.path.read_text() == kit.subckt("inv_1").text


def test_kit_pin_capacitance_is_read_in_farads():
    view = kit.read_cells("tt", ["lpflow_clkinvkapwr_2"])["lpflow_clkinvkapwr_2"]
    pin = view.pin("A")
    assert pin.kit_capacitance["capacitance"] == approx(5.187e-15)
    assert pin.kit_capacitance["rise_capacitance"] > pin.kit_capacitance["fall_capacitance"]
    assert "capacitance" not in pin.attributes
