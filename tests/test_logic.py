# ----------------------------------------------------------------------
# test_logic.py  Function parser, sensitising states and senses
# ----------------------------------------------------------------------
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from iffy_effort import kit, logic
from iffy_effort.kit import CellView, KitTiming, Pin
from iffy_effort.logic import LogicError

KIT_CELLS = [
    "inv_1",
    "lpflow_clkinvkapwr_2",
    "lpflow_clkinvkapwr_8",
    "lpflow_clkbufkapwr_2",
    "lpflow_inputiso1p_1",
    "lpflow_inputiso0n_1",
    "lpflow_isobufsrc_4",
    "lpflow_inputisolatch_1",
]

# cell -> (kit function, arcs as related, output, sense, side states)
EXPECTED = {
    "inv_1":                ("(!A)",          [("A", "Y", "negative_unate", [{}])]),
    "lpflow_clkinvkapwr_2": ("(!A)",          [("A", "Y", "negative_unate", [{}])]),
    "lpflow_clkinvkapwr_8": ("(!A)",          [("A", "Y", "negative_unate", [{}])]),
    "lpflow_clkbufkapwr_2": ("(A)",           [("A", "X", "positive_unate", [{}])]),
    "lpflow_inputiso1p_1":  ("(A) | (SLEEP)", [("A", "X", "positive_unate", [{"SLEEP": 0}]),
                                               ("SLEEP", "X", "positive_unate", [{"A": 0}])]),
    "lpflow_inputiso0n_1":  ("(SLEEP_B&A)",   [("A", "X", "positive_unate", [{"SLEEP_B": 1}]),
                                               ("SLEEP_B", "X", "positive_unate", [{"A": 1}])]),
    "lpflow_isobufsrc_4":   ("(A&!SLEEP)",    [("A", "X", "positive_unate", [{"SLEEP": 0}]),
                                               ("SLEEP", "X", "negative_unate", [{"A": 1}])]),
}


@pytest.fixture(scope="module")
def views():
    return kit.read_cells("tt", KIT_CELLS)


def hand_cell(function: str, inputs: list[str]) -> CellView:
    pins = [Pin(name, "input") for name in inputs]
    timing = [KitTiming(name, "combinational", None) for name in inputs]
    pins.append(Pin("Y", "output", function=function, timing=timing))
    return CellView(name="hand", area=1.0, pg_pins=[], pins=pins)


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------
def truth_table(expr, names):
    return [logic.evaluate(expr, dict(zip(names, values)))
            for values in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, reference", [
    ("A | B & C", lambda a, b, c: a | (b & c)),
    ("A + B * C", lambda a, b, c: a | (b & c)),
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
    ("A B ^ C", lambda a, b, c: a & (b ^ c)),
    ("!A & B | C", lambda a, b, c: ((1 - a) & b) | c),
    ("A B + C", lambda a, b, c: (a & b) | c),
    ("A' B C'", lambda a, b, c: (1 - a) & b & (1 - c)),
    ("(A + B)' ^ C", lambda a, b, c: (1 - (a | b)) ^ c),
    ("!(A & 1) | (B & 0) | C", lambda a, b, c: (1 - a) | c),
])
def test_precedence(text, reference):
    names = ["A", "B", "C"]
    expected = [reference(*values) for values in itertools.product((0, 1), repeat=3)]
    assert truth_table(text, names) == expected


def test_xor_binds_tighter_than_and():
    assert logic.evaluate("A ^ B & C", {"A": 1, "B": 1, "C": 0}) == 0


def test_variables():
    assert logic.variables("(A&!SLEEP)") == {"A", "SLEEP"}
    assert logic.variables("1 | 0") == set()


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "", "A )", "!", "A | | B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError) as error:
        logic.parse(text)
    assert repr(text) in str(error.value)


# ----------------------------------------------------------------------
# Agreement with Yosys
# ----------------------------------------------------------------------
FUNCTIONS = Path(__file__).resolve().parent / "cases" / "functions.lib"
HEADER = re.compile(r"((?:\\\S+\s+)+)\|\s+\\(\S+)")
RULE = re.compile(r"(?:-+\s+)+\|\s+-+")
ROW = re.compile(r"((?:1'[01]\s+)+)\|\s+1'([01])")


def _text(value) -> str:
    return str(getattr(value, "value", value))


def read_functions(path: Path) -> dict[str, tuple[list[str], str, str]]:
    cases = {}
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            name = _text(pin.args[0])
            direction = _text(pin.get_attributes("direction")[0])
            if direction == "input":
                inputs.append(name)
            else:
                outputs.append((name, _text(pin.get_attributes("function")[0])))
        assert len(outputs) == 1, f"{_text(cell.args[0])}: expected one output pin"
        cases[_text(cell.args[0])] = (inputs, *outputs[0])
    return cases


CASES = read_functions(FUNCTIONS)


def read_eval_table(path: Path, inputs: list[str], output: str) -> dict[tuple[int, ...], int]:
    table = {}
    header_seen = False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or re.fullmatch(r"\d+\. Executing EVAL pass.*", stripped):
            continue
        header = HEADER.fullmatch(stripped)
        if header:
            assert header.group(1).split() == [f"\\{name}" for name in inputs], line
            assert header.group(2) == output, line
            header_seen = True
            continue
        if RULE.fullmatch(stripped):
            continue
        row = ROW.fullmatch(stripped)
        assert row, f"{path.name}: cannot read {line!r}"
        values = tuple(int(value[-1]) for value in row.group(1).split())
        assert len(values) == len(inputs) and values not in table, line
        table[values] = int(row.group(2))
    assert header_seen, f"{path.name}: no table header"
    assert len(table) == 2 ** len(inputs), f"{path.name}: {len(table)} rows"
    return table


@pytest.fixture(scope="module")
def yosys_tables(tmp_path_factory):
    # TMPDIR stays short because Yosys's abc hangs under a long temporary path.
    assert shutil.which("yosys"), "yosys is not on PATH"
    folder = tmp_path_factory.mktemp("yosys")
    lines = [f"read_liberty {FUNCTIONS}"]
    for cell, (inputs, output, _) in CASES.items():
        lines.append(f"tee -q -o {folder / cell}.txt eval -table {','.join(inputs)} -show {output} {cell}")
    script = folder / "eval.ys"
    script.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True,
                         timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: read_eval_table(folder / f"{cell}.txt", inputs, output)
            for cell, (inputs, output, _) in CASES.items()}


def test_function_cases_are_present():
    assert len(CASES) >= 4
    assert all("^" in function for _, _, function in CASES.values())


@pytest.mark.parametrize("cell", list(CASES))
def test_parser_agrees_with_yosys(yosys_tables, cell):
    inputs, _, function = CASES[cell]
    wrong = [values for values, expected in sorted(yosys_tables[cell].items())
             if logic.evaluate(function, dict(zip(inputs, values))) != expected]
    assert wrong == [], f"{function!r} differs from Yosys at {inputs} = {wrong}"


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", list(EXPECTED))
def test_kit_cell_arcs(views, cell):
    function, expected = EXPECTED[cell]
    view = views[cell]
    assert view.outputs[0].function == function

    arcs = logic.cell_arcs(view)
    found = [(arc.related_pin, arc.output, arc.timing_sense, arc.side_states) for arc in arcs]
    assert found == expected
    for arc in arcs:
        assert arc.cell == view.name
        assert arc.timing_type == "combinational"
        assert arc.enable == {}
    assert logic.unbuilt_kit_timing(view) == []


@pytest.mark.parametrize("cell", list(EXPECTED))
def test_senses_agree_with_kit(views, cell):
    view = views[cell]
    for arc in logic.cell_arcs(view):
        kit_senses = {t.timing_sense for t in view.pin(arc.output).timing
                      if t.related_pin == arc.related_pin}
        assert kit_senses == {arc.timing_sense}


def test_latch_substitution(views):
    view = views["lpflow_inputisolatch_1"]
    arcs = logic.cell_arcs(view)
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.related_pin, arc.output) == ("D", "Q")
    assert arc.timing_sense == "positive_unate"
    assert arc.timing_type == "combinational"
    assert arc.side_states == [{"SLEEP_B": 1}]
    assert arc.enable == {"SLEEP_B": 1}

    unbuilt = {(item.pin, item.timing.related_pin, item.timing.timing_type)
               for item in logic.unbuilt_kit_timing(view)}
    assert unbuilt == {
        ("Q", "SLEEP_B", "rising_edge"),
        ("D", "SLEEP_B", "setup_falling"),
        ("D", "SLEEP_B", "hold_falling"),
        ("SLEEP_B", "SLEEP_B", "min_pulse_width"),
    }


# ----------------------------------------------------------------------
# Hand-written functions
# ----------------------------------------------------------------------
def test_every_sensitising_state_is_kept():
    arcs = {arc.related_pin: arc for arc in logic.cell_arcs(hand_cell("(A&B)|(A&C)", ["A", "B", "C"]))}
    assert arcs["A"].side_states == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert arcs["A"].timing_sense == "positive_unate"
    assert arcs["B"].side_states == [{"A": 1, "C": 0}]


def test_xor_is_non_unate():
    arcs = logic.cell_arcs(hand_cell("A ^ B", ["A", "B"]))
    assert [arc.timing_sense for arc in arcs] == ["non_unate", "non_unate"]
    assert arcs[0].side_states == [{"B": 0}, {"B": 1}]


def test_redundant_input_has_no_arc():
    arcs = logic.cell_arcs(hand_cell("A | A & B", ["A", "B"]))
    assert [arc.related_pin for arc in arcs] == ["A"]


def test_missing_kit_timing_group_fails():
    view = hand_cell("A & B", ["A", "B"])
    view.pin("Y").timing = [KitTiming("A", "combinational", None)]
    with pytest.raises(LogicError, match="B to Y"):
        logic.cell_arcs(view)
