# ----------------------------------------------------------------------
# test_axes.py  Written domain read from the kit's pin limits
# ----------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from iffy_effort import fit, flow, kit
from iffy_effort.benches import ArcSpec
from conftest import approx

ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
INV = "sky130_fd_sc_hd__inv_1"
PS = 1e-12
FF = 1e-15


def setup_of(cell: str, corner: str = "tt", kit_name: str | None = None):
    view = kit.read_cells(corner, [cell], kit_name)[cell]
    arcs = [ArcSpec(cell, "A", view.outputs[0].name, "positive_unate", [{}])]
    return SimpleNamespace(view=view, arcs=arcs, enable_arcs=[])


def kit_copy(tmp_path, monkeypatch, corner: str, edit) -> str:
    """A kit folder whose corner Liberty is the kit's, edited; its name is the installed kit's."""
    source = kit.liberty_path(corner)
    folder = tmp_path / "sky130A" / "libs.ref" / kit.LIBRARY / "lib"
    folder.mkdir(parents=True)
    (folder / source.name).write_text(edit(source.read_text()))
    for part in ("lef", "spice"):
        (tmp_path / "sky130A" / "libs.ref" / kit.LIBRARY / part).symlink_to(source.parent.parent / part)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return "sky130A"


def edit_cell(text: str, cell: str, old: str, new: str) -> str:
    """The first occurrence of old within the cell's group, replaced."""
    start = text.index(f'cell ("{cell}")')
    end = text.index("cell (", start + 1)
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new, 1) + text[end:]


# ----------------------------------------------------------------------
# Tops from the kit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner, top", [("tt", 254.527 * FF), ("ss", 154.734 * FF), ("ff", 350.657 * FF)])
def test_load_axis_top_is_the_pins_max_capacitance(corner, top):
    assert flow.output_tops(corner, setup_of(ISO, corner), None) == {"X": approx(top)}


def test_load_axis_top_is_not_the_index_top_at_ss():
    # the ss Liberty indexes inv_1 loads to 409.7 fF against a max_capacitance of 115.4 fF
    assert flow.output_tops("ss", setup_of(INV, "ss"), None) == {"Y": approx(115.366 * FF)}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slew_axis_top_is_the_inputs_max_transition(corner):
    assert flow.slew_tops(corner, setup_of(ISO, corner), None) == {"A": approx(1.5e-9), "SLEEP": approx(1.5e-9)}


def test_load_axis_follows_a_kit_copy(tmp_path, monkeypatch):
    def edit(text):
        return edit_cell(text, ISO, "max_capacitance : 0.2545270000;", "max_capacitance : 0.3000000000;")
    name = kit_copy(tmp_path, monkeypatch, "tt", edit)
    setup = setup_of(ISO, "tt", name)
    tops = flow.output_tops("tt", setup, name)
    assert tops == {"X": approx(300 * FF)}
    domain = flow.arc_domain(setup.arcs[0], [5 * PS, 10 * PS], 1.5e-9, 2.375 * FF, tops["X"])
    assert domain["fitted_h"][-1] * 2.375 * FF == approx(300 * FF)
    assert domain["load_top"] == approx(300 * FF)


def test_a_pin_without_max_capacitance_fails_naming_the_file(tmp_path, monkeypatch):
    def edit(text):
        return edit_cell(text, ISO, "max_capacitance : 0.2545270000;", "")
    name = kit_copy(tmp_path, monkeypatch, "tt", edit)
    with pytest.raises(kit.KitError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib.*pin X: missing attribute "
                                           r"max_capacitance"):
        flow.output_tops("tt", setup_of(ISO, "tt", name), name)


def test_a_garbled_max_transition_fails(tmp_path, monkeypatch):
    def edit(text):
        return edit_cell(text, INV, "max_transition : 1.5000000000;", "max_transition : -1.5;")
    name = kit_copy(tmp_path, monkeypatch, "tt", edit)
    with pytest.raises(kit.KitError, match="pin A: attribute max_transition is not a finite positive number"):
        flow.slew_tops("tt", setup_of(INV, "tt", name), name)


def test_pin_limit_refuses_another_attribute():
    with pytest.raises(kit.KitError, match="is not a pin limit"):
        kit.pin_limit("tt", INV, "Y", "capacitance")


# ----------------------------------------------------------------------
# The arc's domain
# ----------------------------------------------------------------------

def test_every_arc_of_an_output_reaches_the_same_load_top():
    setup = setup_of(ISO)
    top = flow.output_tops("tt", setup, None)["X"]
    for cin in (2.375 * FF, 8.68 * FF):
        domain = flow.arc_domain(setup.arcs[0], [5 * PS, 10 * PS], 1.5e-9, cin, top)
        loads = [h * cin for h in domain["fitted_h"]]
        assert loads[0] == approx(fit.LOAD_FLOOR)
        assert loads[-1] == approx(top)


def test_loads_past_fanout_8_double_up_to_the_top():
    domain = flow.arc_domain(setup_of(INV).arcs[0], [5 * PS, 10 * PS], 1.5e-9, 2.42 * FF, 181.284 * FF)
    high = [h for h in domain["fitted_h"] if h >= 1]
    assert high[:7] == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    assert high[-1] == approx(181.284 / 2.42)
    assert len(high) == 8
    assert [h for h in domain["heldout_h"] if h > 8] == approx([8 * 2 ** 0.5, 16 * 2 ** 0.5, 32 * 2 ** 0.5,
                                                                (64 * 181.284 / 2.42) ** 0.5])


def test_slew_knots_reach_the_top_and_keep_the_effort_axis():
    effort = fit.slew_knots(240 * PS)
    domain = flow.arc_domain(setup_of(INV).arcs[0], effort, 1.5e-9, 2.42 * FF, 181.284 * FF)
    assert domain["effort_knots"] == effort
    assert [round(k / PS, 1) for k in domain["knots"]] == [5, 10, 20, 40, 80, 160, 320, 640, 905.1, 1280, 1500]
    assert domain["slew_top"] == approx(1.5e-9)


def test_a_kit_max_capacitance_below_fanout_8_fails():
    arc = setup_of(INV).arcs[0]
    flow.arc_domain(arc, [5 * PS, 10 * PS], 1.5e-9, 2.0 * FF, 16.0 * FF)
    with pytest.raises(flow.FlowError, match="below fanout 8"):
        flow.arc_domain(arc, [5 * PS, 10 * PS], 1.5e-9, 2.0 * FF, 15.9 * FF)
