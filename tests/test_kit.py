# ----------------------------------------------------------------------
# test_kit.py  Kit Liberty, LEF and netlist readers
# ----------------------------------------------------------------------
import re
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


# ----------------------------------------------------------------------
# Check push-out
# ----------------------------------------------------------------------
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
DEGRADE_LINE = re.compile(r'(timing_type : "(setup|hold)_falling";\s*)violation_delay_degrade_pct : ([^;]*);')


@pytest.fixture(scope="module")
def latch_liberty() -> str:
    """The kit's tt header and the latch's cell group, closed as one library."""
    text = kit.liberty_path("tt").read_text()
    header = text[:text.index("\n    cell (")]
    start = text.index(f'\n    cell ("{LATCH}")')
    end = text.index("\n    cell (", start + 1)
    return header + text[start:end] + "\n}\n"


def degrade_case(tmp_path, text: str, values: dict[str, str | None]) -> Path:
    """A copy whose setup and hold groups carry the given values, None dropping the attribute."""
    def edit(match):
        value = values.get(match.group(2), match.group(3))
        return match.group(1) + (f"violation_delay_degrade_pct : {value};" if value is not None else "")

    edited, count = DEGRADE_LINE.subn(edit, text)
    assert count == 2
    path = tmp_path / "latch_case.lib"
    path.write_text(edited)
    return path


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_latch_degrade_from_the_kit(corner):
    assert kit.read_degrade_pct(corner, LATCH) == 10.0


def test_trimmed_copy_reads_like_the_kit(tmp_path, latch_liberty):
    path = degrade_case(tmp_path, latch_liberty, {})
    assert kit.read_degrade_pct("tt", LATCH, path=path) == 10.0
    assert kit.read_cells("tt", [LATCH], path=path)[LATCH].latch == kit.Latch("IQ", "IQ_N", "D", "SLEEP_B")


@pytest.mark.parametrize("values, got", [
    ({"setup": "20", "hold": "20"}, 20.0),
    ({"setup": "0.001", "hold": "0.001"}, 0.001),
])
def test_degrade_of_a_copy(tmp_path, latch_liberty, values, got):
    assert kit.read_degrade_pct("tt", LATCH, path=degrade_case(tmp_path, latch_liberty, values)) == got


@pytest.mark.parametrize("kind, timing_type", [("setup", "setup_falling"), ("hold", "hold_falling")])
def test_degrade_missing_from_one_check_fails(tmp_path, latch_liberty, kind, timing_type):
    path = degrade_case(tmp_path, latch_liberty, {kind: None})
    with pytest.raises(KitError) as error:
        kit.read_degrade_pct("tt", LATCH, path=path)
    text = str(error.value)
    assert text.startswith(f"{path}: cell {LATCH} pin D {timing_type} against SLEEP_B")
    assert "missing attribute violation_delay_degrade_pct" in text


@pytest.mark.parametrize("setup, hold", [("10", "20"), ("20", "10")])
def test_degrade_that_differs_between_checks_fails(tmp_path, latch_liberty, setup, hold):
    path = degrade_case(tmp_path, latch_liberty, {"setup": setup, "hold": hold})
    with pytest.raises(KitError) as error:
        kit.read_degrade_pct("tt", LATCH, path=path)
    text = str(error.value)
    assert text.startswith(f"{path}: cell {LATCH}: attribute violation_delay_degrade_pct differs")
    assert f"setup_falling against SLEEP_B gives {setup}" in text
    assert f"hold_falling against SLEEP_B gives {hold}" in text


@pytest.mark.parametrize("value", ["ten", '"10"', "nan", "1e400", "10ns", "0", "-10"])
def test_garbled_degrade_fails(tmp_path, latch_liberty, value):
    path = degrade_case(tmp_path, latch_liberty, {"hold": value})
    with pytest.raises(KitError) as error:
        kit.read_degrade_pct("tt", LATCH, path=path)
    text = str(error.value)
    assert text.startswith(f"{path}: cell {LATCH} pin D hold_falling against SLEEP_B")
    assert "violation_delay_degrade_pct is not a finite positive number" in text


def test_degrade_given_twice_fails(tmp_path, latch_liberty):
    path = degrade_case(tmp_path, latch_liberty, {"setup": "10; violation_delay_degrade_pct : 10"})
    with pytest.raises(KitError, match="pin D setup_falling against SLEEP_B: attribute "
                                       "violation_delay_degrade_pct given 2 times"):
        kit.read_degrade_pct("tt", LATCH, path=path)


def test_degrade_of_a_cell_without_checks_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1 has no setup or hold group to give "
                                       "violation_delay_degrade_pct"):
        kit.read_degrade_pct("tt", "inv_1")


def test_degrade_of_an_unknown_kit_or_file_fails(tmp_path):
    with pytest.raises(KitError, match="kit nokit not found"):
        kit.read_degrade_pct("tt", LATCH, kit="nokit")
    with pytest.raises(KitError, match=f"Liberty not found: {tmp_path / 'none.lib'}"):
        kit.read_degrade_pct("tt", LATCH, path=tmp_path / "none.lib")
