# ----------------------------------------------------------------------
# test_yosys_mapping.py  Yosys mapping onto the written library
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from iffy_effort import emit, kit, mapping
from iffy_effort.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "mapping.v"
TOP = "mapping"
EMIT_COMMAND = "iffy-effort emit-lib --corner tt -o build/"
ISOLATION = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": "X = A | SLEEP",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1": "X = A & SLEEP_B",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4":  "X = !SLEEP & A",
}
LIBRARY_CELLS = {
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    *ISOLATION,
}


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------
LOG_NAME = "yosys_mapping.txt"
GOOD_LOG = (CASES / LOG_NAME).read_text()
GOOD_CELLS = {
    "sky130_fd_sc_hd__inv_1":                1,
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2": 1,
    "sky130_fd_sc_hd__lpflow_inputiso0n_1":  1,
    "sky130_fd_sc_hd__lpflow_inputiso1p_1":  1,
    "sky130_fd_sc_hd__lpflow_isobufsrc_4":   1,
}
STAT_CELLS = """\
        5   35.034 cells
        1    3.754   sky130_fd_sc_hd__inv_1
        1    5.005   sky130_fd_sc_hd__lpflow_clkbufkapwr_2
        1    6.256   sky130_fd_sc_hd__lpflow_inputiso0n_1
        1    6.256   sky130_fd_sc_hd__lpflow_inputiso1p_1
        1   13.763   sky130_fd_sc_hd__lpflow_isobufsrc_4
"""


def edited(old: str, new: str) -> str:
    assert GOOD_LOG.count(old) == 1, f"{old!r} is not in {LOG_NAME} exactly once"
    return GOOD_LOG.replace(old, new)


def test_parse_log_good():
    counts = mapping.parse_log(GOOD_LOG, TOP, LOG_NAME)
    assert counts == GOOD_CELLS
    assert mapping.library_use(counts, LIBRARY_CELLS, LOG_NAME) == GOOD_CELLS


@pytest.mark.parametrize("old, new, message", [
    (mapping.PROVEN, mapping.DISPROVEN, "differs from its source"),
    (mapping.PROVEN + "\n", "", "0 SAT proof results"),
    (mapping.PROVEN, "SAT proof finished - no model found: SUCCES", "unparsed proof result"),
    (mapping.PROVEN, mapping.PROVEN + "\n" + mapping.PROVEN, "2 SAT proof results"),
    ("   sky130_fd_sc_hd__inv_1\n", "   sky130_fd_sc_hd__inv_1 x\n", "unparsed statistics line"),
    ("        1    3.754   sky130", "        2    3.754   sky130", "add up to 6, not the 5 cells"),
    ("9. Printing statistics.\n\n=== mapping ===", "9. Printing statistics.\n\n=== other ===", "no module mapping"),
    ("9. Printing statistics.", "9. Printing statistic", "not followed by the 'Printing statistics.' pass"),
    ("iffy-mapping cells\n", "", "no 'iffy-mapping cells' line"),
    ("iffy-mapping proof\n", "", "no 'iffy-mapping proof' line"),
    ("iffy-mapping done\n", "", "stops before 'iffy-mapping done'"),
    ("Renaming module \\mapping to \\gold.\n", "ERROR: Re-definition of cell/module sky130_fd_sc_hd__inv_1!\n",
     "Re-definition"),
    ("Renaming module \\mapping to \\gold.\n", "Warning: Found unsupported expression 'A ^^ B'.\n",
     "unsupported expression"),
    ("Renaming module \\mapping to \\gold.\n", "mapped.v:9: Warning: Identifier `\\y' is implicitly declared.\n",
     "implicitly declared"),
])
def test_parse_log_fails(old, new, message):
    with pytest.raises(MappingError, match=message):
        mapping.parse_log(edited(old, new), TOP, LOG_NAME)


def test_no_library_cell_used():
    counts = mapping.parse_log(edited(STAT_CELLS, ""), TOP, LOG_NAME)
    assert counts == {}
    with pytest.raises(MappingError, match="uses no cell of the library"):
        mapping.library_use(counts, LIBRARY_CELLS, LOG_NAME)


def test_unmapped_gate_fails():
    gate = "        1        - cells\n        1        -   $_AND_\n"
    counts = mapping.parse_log(edited(STAT_CELLS, gate), TOP, LOG_NAME)
    assert counts == {"$_AND_": 1}
    with pytest.raises(MappingError, match=r"outside the library: \$_AND_"):
        mapping.library_use(counts, LIBRARY_CELLS, LOG_NAME)


def test_one_library_cell_is_enough():
    counts = {"sky130_fd_sc_hd__inv_1": 1}
    assert mapping.library_use(counts, LIBRARY_CELLS, LOG_NAME) == counts


# ----------------------------------------------------------------------
# Library cells and the buffer for feedthroughs
# ----------------------------------------------------------------------
SMALL = """library ("small") {
    cell ("buf_large") { area : 5; pin ("A") { direction : "input"; }
                         pin ("X") { direction : "output"; function : "(A)"; } }
    cell ("buf_small") { area : 3; pin ("A") { direction : "input"; }
                         pin ("X") { direction : "output"; function : "A"; } }
    cell ("inv") { area : 1; pin ("A") { direction : "input"; }
                   pin ("Y") { direction : "output"; function : "(!A)"; } }
    cell ("and2") { area : 2; pin ("A") { direction : "input"; } pin ("B") { direction : "input"; }
                    pin ("X") { direction : "output"; function : "(A&B)"; } }
}
"""


def test_buffer_of_picks_the_smallest(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    cells = mapping.read_library(path)
    assert set(cells) == {"buf_large", "buf_small", "inv", "and2"}
    assert mapping.buffer_of(cells).name == "buf_small"
    del cells["buf_small"], cells["buf_large"]
    assert mapping.buffer_of(cells) is None


def test_read_library_missing(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        mapping.read_library(tmp_path / "nokit.lib")


def test_read_library_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.replace('function : "A"; } }', 'function : "A"; }'))
    with pytest.raises(MappingError, match="cannot parse"):
        mapping.read_library(path)


# ----------------------------------------------------------------------
# Yosys runs on the small library
# ----------------------------------------------------------------------
SMALL_DESIGN = """module small (input a, input b, output y_and, output y_inv, output y_buf);
    assign y_and = a & ~b;
    assign y_inv = ~a;
    assign y_buf = b;
endmodule
"""


@pytest.fixture
def small(tmp_path) -> tuple[Path, Path]:
    library = tmp_path / "small.lib"
    library.write_text(SMALL)
    design = tmp_path / "small.v"
    design.write_text(SMALL_DESIGN)
    return library, design


def test_run_small_library(small, tmp_path):
    library, design = small
    result = mapping.run(library, design, "small", tmp_path / "yosys")
    assert {"and2", "inv", "buf_small"} <= set(result.cells) <= {"and2", "inv", "buf_small", "buf_large"}
    assert result.netlist.is_file()


def test_run_without_a_terminal(small, tmp_path):
    # A cron job or a CI system names no terminal. The folder is deep enough that
    # abc's echo of its script line passes 80 columns, which hung Yosys before.
    library, design = small
    folder = tmp_path / ("deep_" * 12) / "yosys"
    environment = {name: os.environ[name] for name in ("PATH", "HOME", "PDK_ROOT") if name in os.environ}
    environment["TMPDIR"] = str(tmp_path)
    environment["PYTHONPATH"] = str(ROOT / "src")
    program = ("import sys; from pathlib import Path; from iffy_effort import mapping; "
               "result = mapping.run(Path(sys.argv[1]), Path(sys.argv[2]), 'small', Path(sys.argv[3])); "
               "print(sorted(result.cells))")
    try:
        done = subprocess.run([sys.executable, "-c", program, str(library), str(design), str(folder)],
                              env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail("mapping.run did not finish within 60 s with TERM unset")
    assert done.returncode == 0, done.stderr
    assert "inv" in done.stdout


def test_run_models_differ(small, tmp_path):
    library, design = small
    models = tmp_path / "models.lib"
    models.write_text(SMALL.replace('"(A&B)"', '"(A|B)"'))
    with pytest.raises(MappingError, match="proof did fail"):
        mapping.run(library, design, "small", tmp_path / "yosys", models)


def test_run_without_models(small, tmp_path):
    library, design = small
    with pytest.raises(MappingError, match="nokit.lib is missing"):
        mapping.run(library, design, "small", tmp_path / "yosys", tmp_path / "nokit.lib")


def test_run_without_yosys(small, tmp_path, monkeypatch):
    library, design = small
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not on PATH"):
        mapping.run(library, design, "small", tmp_path / "yosys")


def test_run_without_library(small, tmp_path):
    library, design = small
    with pytest.raises(MappingError, match="nokit.lib is missing"):
        mapping.run(tmp_path / "nokit.lib", design, "small", tmp_path / "yosys")


def test_run_without_buffer(small, tmp_path):
    library, design = small
    inverters = SMALL.replace('function : "(A)"', 'function : "(!A)"').replace('function : "A"', 'function : "!A"')
    library.write_text(inverters)
    with pytest.raises(MappingError, match="holds no buffer cell"):
        mapping.run(library, design, "small", tmp_path / "yosys")


def test_run_nonzero_exit(small, tmp_path):
    library, design = small
    design.write_text("module small (input a, output y);\n    assign y = ;\nendmodule\n")
    with pytest.raises(MappingError, match="exited with 1: .*small.v:2: ERROR: syntax error"):
        mapping.run(library, design, "small", tmp_path / "yosys")


# ----------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def library(fitted) -> tuple[Path, list[str]]:
    path, left_out, _ = emit.emit(fitted.build, "tt", fitted.build, EMIT_COMMAND)
    return path, left_out


def test_yosys_maps_and_proves(library, tmp_path):
    path, left_out = library
    assert path == ROOT / "build" / "lib" / "tt" / "iffy_effort_tt.lib"
    try:
        result = mapping.run(path, DESIGN, TOP, tmp_path / "yosys", kit.liberty_path("tt"))
    except MappingError as error:
        pytest.fail(f"{error}\nleft out of the library: {'; '.join(left_out) or 'none'}")

    used = ", ".join(f"{name} x{count}" for name, count in sorted(result.cells.items()))
    unused = [f"{name} ({function})" for name, function in ISOLATION.items() if name not in result.cells]
    report = (f"cells used: {used or 'none'}\nisolation cells not used: {', '.join(unused) or 'none'}\n"
              f"left out of the library: {'; '.join(left_out) or 'none'}")
    print(report)
    assert sum(result.cells.values()) >= 1, report
