# ----------------------------------------------------------------------
# test_chain.py  Chains of like cells through sta and ngspice
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest
from conftest import approx

from iffy_effort import benches, chain, kit
from iffy_effort.benches import ArcSpec, Point
from iffy_effort.chain import ChainError

CASES = Path(__file__).parent / "cases"
DCALC_LOG = CASES / "chain_dcalc.txt"

INV_1     = "sky130_fd_sc_hd__inv_1"
CLKINV    = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH     = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
HALF_ADD  = "sky130_fd_sc_hd__ha_1"
A21OI     = "sky130_fd_sc_hd__a21oi_1"

SLEW = 40e-12

INV_ARC       = ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])
CLKINV_ARC    = ArcSpec(CLKINV, "A", "Y", "negative_unate", [{}])
ISOBUFSRC_ARC = ArcSpec(ISOBUFSRC, "A", "X", "positive_unate", [{"SLEEP": 0}])
LATCH_ARC     = ArcSpec(LATCH, "D", "Q", "positive_unate", [{"SLEEP_B": 1}])


def view_of(corner: str, cell: str) -> kit.CellView:
    return kit.read_cells(corner, [cell])[cell]


def model_line(corner: str) -> str:
    return chain.model_line(kit.CORNERS[corner][1], kit.model_lib_path())


def sta_run(folder: Path, corner: str, arc: ArcSpec, fanouts: list[int], stages: int) -> dict:
    conventions = kit.read_conventions(corner)
    view = view_of(corner, arc.cell)
    specs = chain.chain_specs(arc, fanouts, stages)
    run = chain.run_sta(folder, kit.liberty_path(corner), view, kit.subckt(arc.cell), specs, [SLEW],
                        conventions, model_line(corner))
    return {"folder": folder, "conventions": conventions, "view": view, "run": run,
            "specs": {spec.prefix: spec for spec in specs}}


def finish(case: dict, prefix: str, text: str | None = None, conventions=None) -> str:
    text = case["run"].decks[prefix] if text is None else text
    return chain.finish(text, case["specs"][prefix], case["view"], conventions or case["conventions"], "case")


def edit(text: str, pattern: str, replacement: str) -> str:
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"no line matches {pattern!r}"
    return changed


def top_names(body: str) -> list[str]:
    # element names outside subcircuits, lower case as ngspice reads them
    top = re.sub(r"^\.subckt .*?^\.ends\n", "", body, flags=re.MULTILINE | re.DOTALL)
    return [line.split()[0].lower() for line in top.splitlines() if line.strip() and not line.startswith("*")]


@pytest.fixture(scope="module")
def tt():
    return kit.read_conventions("tt")


@pytest.fixture(scope="module")
def clkinv_tt(tmp_path_factory):
    return sta_run(tmp_path_factory.mktemp("clkinv_tt"), "tt", CLKINV_ARC, [1, 2], 2)


@pytest.fixture(scope="module")
def clkinv_ss(tmp_path_factory):
    return sta_run(tmp_path_factory.mktemp("clkinv_ss"), "ss", CLKINV_ARC, [1], 2)


@pytest.fixture(scope="module")
def isobufsrc_tt(tmp_path_factory):
    return sta_run(tmp_path_factory.mktemp("isobufsrc_tt"), "tt", ISOBUFSRC_ARC, [1], 2)


# ----------------------------------------------------------------------
# Verilog chains
# ----------------------------------------------------------------------
def instances(verilog: str, cell: str) -> dict[str, str]:
    found = re.findall(rf"^  {cell} (\S+) \((.*)\);$", verilog, re.MULTILINE)
    return dict(found)


def test_verilog_of_two_side_states():
    # COUT of the half adder with B held at either level, SUM left open
    arc = ArcSpec(HALF_ADD, "A", "COUT", "positive_unate", [{"B": 1}, {"B": 0}])
    specs = chain.chain_specs(arc, [1, 3], 2)
    assert [spec.prefix for spec in specs] == ["s0f1", "s0f3", "s1f1", "s1f3"]
    text = chain.verilog(view_of("tt", HALF_ADD), specs)

    ports = ", ".join(f"in_{p}, out_{p}" for p in ("s0f1", "s0f3", "s1f1", "s1f3"))
    assert f"module {chain.TOP} ({ports});" in text
    cells = instances(text, HALF_ADD)
    assert len(cells) == (1 * 2 + 1) * 2 + (3 * 2 + 1) * 2

    for spec, level in ((specs[1], 1), (specs[3], 0)):
        p = spec.prefix
        assert f"  input in_{p};" in text and f"  output out_{p};" in text
        assert f"  assign out_{p} = {p}_n2;" in text
        assert cells[f"{p}_s0"] == f".A(in_{p}), .B(1'b{level}), .COUT({p}_n1), .SUM()"
        assert cells[f"{p}_s1"] == f".A({p}_n1), .B(1'b{level}), .COUT({p}_n2), .SUM()"
        inner = sorted(name for name in cells if name.startswith(f"{p}_l0_"))
        last = sorted(name for name in cells if name.startswith(f"{p}_l1_"))
        assert inner == [f"{p}_l0_0", f"{p}_l0_1"]
        assert last == [f"{p}_l1_0", f"{p}_l1_1", f"{p}_l1_2"]
        assert cells[f"{p}_l0_1"] == f".A({p}_n1), .B(1'b{level}), .COUT(), .SUM()"
        assert cells[f"{p}_l1_2"] == f".A({p}_n2), .B(1'b{level}), .COUT(), .SUM()"

    assert not any(name.startswith("s0f1_l0_") for name in cells)
    assert [name for name in cells if name.startswith("s1f1_l1_")] == ["s1f1_l1_0"]


def test_verilog_of_one_stage():
    specs = chain.chain_specs(INV_ARC, [2], 1)
    cells = instances(chain.verilog(view_of("tt", INV_1), specs), INV_1)
    assert cells == {"f2_s0": ".A(in_f2), .Y(f2_n1)", "f2_l0_0": ".A(f2_n1), .Y()", "f2_l0_1": ".A(f2_n1), .Y()"}


@pytest.mark.parametrize("fanouts, stages", [([1], 0), ([0], 2), ([1.5], 2)])
def test_chain_shape_past_its_limits_fails(fanouts, stages):
    with pytest.raises(ChainError):
        chain.chain_specs(INV_ARC, fanouts, stages)


def test_side_pin_without_a_level_fails():
    arc = ArcSpec(ISOBUFSRC, "A", "X", "positive_unate", [{}])
    with pytest.raises(ChainError, match="SLEEP"):
        chain.verilog(view_of("tt", ISOBUFSRC), chain.chain_specs(arc, [1], 2))


# ----------------------------------------------------------------------
# Port-only stubs and sta error 1605
# ----------------------------------------------------------------------
def test_stub_holds_the_ports_alone():
    subckt = kit.subckt(CLKINV)
    lines = chain.stubs(subckt).splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert body == [f".subckt {CLKINV} A KAPWR VGND VNB VPB VPWR Y", ".ends"]


def test_stubs_get_past_error_1605(tmp_path, monkeypatch):
    folder = tmp_path / "sta"
    deck = folder / "path_f1_1.sp"

    # the kit netlist instantiates the device subcircuits, which sta refuses
    with monkeypatch.context() as patch:
        patch.setattr(chain, "stubs", lambda subckt: kit.spice_path().read_text())
        with pytest.raises(ChainError, match="1605"):
            sta_run(folder, "tt", CLKINV_ARC, [1], 2)
    assert not deck.is_file() or not deck.read_text().strip()

    case = sta_run(folder, "tt", CLKINV_ARC, [1], 2)
    assert (folder / "stubs.spice").read_text() == chain.stubs(kit.subckt(CLKINV))
    assert case["run"].decks["f1"] == deck.read_text()
    assert "xstage3 f1_s1/A f1_s1/Y out_f1 stage3" in deck.read_text()


# ----------------------------------------------------------------------
# Path decks of write_path_spice
# ----------------------------------------------------------------------
def test_finish_joins_at_one_ohm(clkinv_tt):
    raw = clkinv_tt["run"].decks["f2"]
    assert raw.count("1.000e-04") == 6
    body = finish(clkinv_tt, "f2")
    resistors = re.findall(r"^R\d+ \S+ \S+ (\S+)$", body, re.MULTILINE)
    assert len(resistors) == 6
    assert all(float(value) == chain.JOIN_OHMS for value in resistors)
    assert "1.000e-04" not in body
    assert ".end\n" not in body and ".include" not in body and "pwl" not in body


def test_two_finished_chains_share_a_deck(clkinv_tt):
    bodies = {prefix: finish(clkinv_tt, prefix) for prefix in ("f1", "f2")}
    for prefix, body in bodies.items():
        subckts = re.findall(r"^\.subckt (\S+) ", body, re.MULTILINE)
        assert subckts == [f"{prefix}_stage{n}" for n in (1, 2, 3)]
        assert top_names(body) == [f"x{name}" for name in subckts]
        assert all(re.search(rf"^x{name} .* {name}$", body, re.MULTILINE) for name in subckts)
        assert not re.search(r"(?<!\w)x?stage\d", body)

    names = top_names(bodies["f1"]) + top_names(bodies["f2"])
    subckts = [name for body in bodies.values() for name in re.findall(r"^\.subckt (\S+) ", body, re.MULTILINE)]
    assert len(names) == 6 and len(set(names)) == len(names)
    assert len(set(subckts)) == len(subckts) == 6


def test_finish_keeps_values_just_inside_tolerance(clkinv_tt):
    text = edit(clkinv_tt["run"].decks["f1"], r"^(R1 f1_s0/Y f1_s1/A) \S+$", r"\1 1.0009e-04")
    text = edit(text, r"^(v\d+ f1_s0/KAPWR 0) \S+$", r"\1 1.8004")
    body = finish(clkinv_tt, "f1", text)
    assert "R1 f1_s0/Y f1_s1/A 1\n" in body


BROKEN_DECKS = {
    "empty":             lambda text: "",
    "blank":             lambda text: "\n  \n",
    "no end":            lambda text: text[:text.rindex(".end")],
    "cut in half":       lambda text: text[:len(text) // 2],
    "no stage section":  lambda text: text.replace("* Stage instances", "* Stages"),
    "no instances":      lambda text: re.sub(r"^xstage.*\n", "", text, flags=re.MULTILINE),
    "other chain":       lambda text: text.replace("in_f1", "in_f9"),
    "no input source":   lambda text: edit(text, r"^v1 in_f1 0 pwl\($", "v1 in_f1 0 0"),
    "join of 100 Ohm":   lambda text: edit(text, r"^(R1 f1_s0/Y f1_s1/A) \S+$", r"\1 1.000e+02"),
    "join just past":    lambda text: edit(text, r"^(R1 f1_s0/Y f1_s1/A) \S+$", r"\1 1.0011e-04"),
    "KAPWR at 1.6 V":    lambda text: edit(text, r"^(v\d+ f1_s0/KAPWR 0) \S+$", r"\1 1.600"),
    "KAPWR just past":   lambda text: edit(text, r"^(v\d+ f1_s0/KAPWR 0) \S+$", r"\1 1.8006"),
    "VPWR at 0 V":       lambda text: edit(text, r"^(v\d+ f1_l1_0/VPWR 0) \S+$", r"\1 0.000"),
    "no VNB source":     lambda text: edit(text, r"^v\d+ f1_s0/VNB 0 \S+\n", ""),
    "source on output":  lambda text: edit(text, r"^(v\d+ f1_s0/VNB 0) \S+$", "v3 f1_s0/Y 0 0.000"),
}


@pytest.mark.parametrize("damage", BROKEN_DECKS.values(), ids=BROKEN_DECKS.keys())
def test_broken_path_deck_fails(clkinv_tt, damage):
    with pytest.raises(ChainError):
        finish(clkinv_tt, "f1", damage(clkinv_tt["run"].decks["f1"]))


def test_side_pin_on_the_wrong_rail_fails(isobufsrc_tt):
    text = isobufsrc_tt["run"].decks["f1"]
    assert re.search(r"^v\d+ f1_s0/SLEEP 0 0\.000$", text, re.MULTILINE)
    finish(isobufsrc_tt, "f1")
    with pytest.raises(ChainError, match="SLEEP"):
        finish(isobufsrc_tt, "f1", edit(text, r"^(v\d+ f1_s0/SLEEP 0) \S+$", r"\1 1.800"))


# ----------------------------------------------------------------------
# KAPWR from the voltage_map
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case, volts", [("clkinv_tt", 1.8), ("clkinv_ss", 1.6)])
def test_kapwr_follows_the_voltage_map(request, case, volts):
    case = request.getfixturevalue(case)
    conventions = case["conventions"]
    assert conventions.voltage_map["KAPWR"] == volts
    body = finish(case, "f1")
    chain.check_rails(body, case["specs"]["f1"], case["view"], conventions, "case")
    kapwr = re.findall(r"^v\d+ \S+/KAPWR 0 (\S+)$", body, re.MULTILINE)
    assert len(kapwr) == 3
    assert all(float(value) == volts for value in kapwr)


def test_ss_deck_fails_the_tt_rails(clkinv_ss, tt):
    with pytest.raises(ChainError, match="KAPWR"):
        finish(clkinv_ss, "f1", conventions=tt)


# ----------------------------------------------------------------------
# Model file and path arguments
# ----------------------------------------------------------------------
def test_chain_deck_takes_its_models_from_the_header(clkinv_tt, tt, tmp_path):
    specs = list(clkinv_tt["specs"].values())
    bodies = {spec.prefix: finish(clkinv_tt, spec.prefix) for spec in specs}
    netlist = benches.include(tmp_path / "cells.spice", tmp_path / "run")
    header = benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), tt.temperature) + "\n" + netlist
    deck = chain.chain_deck("case", tmp_path / "run", tt, clkinv_tt["view"], specs, bodies,
                            [Point("t0", SLEW, 0.0)], header, lambda point: 1e-9)

    lines = deck.text.splitlines()
    # the header's own model lines, ahead of the chains and before the netlist, and not sta's model.spice
    section = benches.model_section(kit.model_lib_path(), "tt").splitlines()
    start = lines.index(section[0])
    assert lines[start:start + len(section)] == section
    assert start < lines.index("* chain inputs: one edge of the driver waveform per transient, set per point and edge")
    includes = [line for line in lines if re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE)]
    assert includes == [line for line in section if line.startswith(".include")] + [netlist]
    assert not re.search(r"model\.spice|stubs\.spice|path_f\d", deck.text)


def tcl_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if not line.lstrip().startswith("#")]


def test_paths_are_named_by_their_ports(clkinv_tt):
    written = tcl_lines((clkinv_tt["folder"] / "chain.tcl").read_text())
    template = tcl_lines(chain._tcl_template())
    assert not any("-through" in line for line in written + template)
    assert any("write_path_spice -path_args [list -from $from -to $to -unconstrained]" in line
               for line in written)
    assert "foreach {from to file} {in_f1 out_f1 path_f1 in_f2 out_f2 path_f2} {" in written


# ----------------------------------------------------------------------
# report_dcalc log
# ----------------------------------------------------------------------
def test_parse_dcalc(tt):
    rows = chain.parse_dcalc(DCALC_LOG.read_text(), tt, "case")
    assert [(row["instance"], row["edge_in"], row["edge_out"]) for row in rows] == [
        ("f1_s0", "rise", "fall"), ("f1_s0", "fall", "rise"), ("f1_s1", "rise", "fall"), ("f1_s1", "fall", "rise")]
    expected = [
        # t_in       load        delay       slew
        (40.000e-12, 4.849e-15, 43.139e-12, 27.746e-12),
        (40.000e-12, 5.526e-15, 42.862e-12, 28.806e-12),
        (28.806e-12, 4.849e-15, 39.206e-12, 26.957e-12),
        (27.746e-12, 5.526e-15, 37.404e-12, 27.685e-12),
    ]
    for row, (t_in, load, delay, slew) in zip(rows, expected):
        assert row["imposed"] == approx(40e-12)
        assert row["t_in"] == approx(t_in)
        assert row["load"] == approx(load)
        assert row["delay"] == approx(delay)
        assert row["slew"] == approx(slew)


BROKEN_LOGS = [
    pytest.param("iffy-dcalc ", "dcalc ", -1, id="no marker"),
    pytest.param("Delay = 0.043139\n", "", 1, id="no delay"),
    pytest.param("Slew = 0.027746\n", "", 1, id="no slew"),
    pytest.param("Delay = 0.043139\n", "Delay = 0.043139\nDelay = 0.043139\n", 1, id="two delays"),
    pytest.param("Delay = 0.043139", "Delay = 0.04313g", 1, id="garbled delay"),
    pytest.param("Delay = 0.043139", "Delay = nan", 1, id="delay nan"),
    pytest.param("Slew = 0.027746", "Slew = 0.0277x6", 1, id="garbled slew"),
    pytest.param("input_net_transition = 0.040000", "input_net_transition = 0.04o000", 1, id="garbled t_in"),
    pytest.param("capacitance = 0.004849", "capacitance = 0.00484g", 1, id="garbled load"),
    pytest.param("iffy-dcalc 0.04 f1_s0", "iffy-dcalc 0.o4 f1_s0", 1, id="garbled imposed"),
]


@pytest.mark.parametrize("old, new, count", BROKEN_LOGS)
def test_broken_dcalc_log_fails(tt, old, new, count):
    log = DCALC_LOG.read_text()
    assert old in log
    with pytest.raises(ChainError):
        chain.parse_dcalc(log.replace(old, new, count), tt, "case")


def test_dcalc_chunk_of_one_arc_fails(tt):
    log = DCALC_LOG.read_text()
    start = log.index("A v -> Y ^")
    cut = log[:start] + log[log.index("iffy-dcalc", start):]
    assert cut.count("Delay = ") == 3
    with pytest.raises(ChainError, match="f1_s0 at 0.04 gave 1 arcs"):
        chain.parse_dcalc(cut, tt, "case")


# ----------------------------------------------------------------------
# sta runs that go wrong
# ----------------------------------------------------------------------
def run_inv(folder: Path, paths: bool = True) -> chain.StaRun:
    conventions = kit.read_conventions("tt")
    specs = chain.chain_specs(INV_ARC, [1], 2)
    return chain.run_sta(folder, kit.liberty_path("tt"), view_of("tt", INV_1), kit.subckt(INV_1), specs, [SLEW],
                         conventions, model_line("tt"), paths)


@pytest.fixture
def fake_sta(tmp_path, monkeypatch):
    # A shell script stands in for sta and prints a given log.
    def install(log: str, status: int = 0) -> None:
        (tmp_path / "fake.log").write_text(log)
        script = tmp_path / "fake_sta"
        script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'fake.log'}'\nexit {status}\n")
        script.chmod(0o755)
        monkeypatch.setattr(chain, "STA", str(script))
    return install


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ChainError, match="not on PATH"):
        run_inv(tmp_path / "sta")


def test_sta_of_another_name_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "STA", "sta-absent")
    with pytest.raises(ChainError, match="sta-absent is not on PATH"):
        run_inv(tmp_path / "sta")


def test_fake_sta_with_a_whole_log_passes(tmp_path, fake_sta):
    fake_sta(DCALC_LOG.read_text())
    assert len(run_inv(tmp_path / "sta", paths=False).dcalc) == 4


def test_truncated_sta_log_fails(tmp_path, fake_sta):
    fake_sta(DCALC_LOG.read_text().replace(chain.STA_DONE, ""))
    with pytest.raises(ChainError, match="truncated"):
        run_inv(tmp_path / "sta", paths=False)


@pytest.mark.parametrize("line", [
    "Error: chain.tcl line 4, cell sky130_fd_sc_hd__inv_1 not found.",
    "Warning: chain.v line 5, module sky130_fd_sc_hd__inv_1 not found.",
])
def test_sta_error_or_warning_fails(tmp_path, fake_sta, line):
    fake_sta(DCALC_LOG.read_text().replace(chain.STA_DONE, line + "\n" + chain.STA_DONE))
    with pytest.raises(ChainError, match=line.split()[0]):
        run_inv(tmp_path / "sta", paths=False)


def test_sta_exit_status_fails(tmp_path, fake_sta):
    fake_sta(DCALC_LOG.read_text(), status=1)
    with pytest.raises(ChainError, match="exited with 1"):
        run_inv(tmp_path / "sta", paths=False)


def test_stale_deck_is_not_taken(tmp_path, fake_sta):
    (tmp_path / "sta").mkdir()
    (tmp_path / "sta" / "path_f1_1.sp").write_text("* Path from in_f1 ^ to out_f1 v\n.end\n")
    fake_sta(DCALC_LOG.read_text())
    with pytest.raises(ChainError, match="wrote no deck"):
        run_inv(tmp_path / "sta")


# ----------------------------------------------------------------------
# Stage edges
# ----------------------------------------------------------------------
@pytest.mark.parametrize("sense, first, edges", [
    ("positive_unate", "rise", [("rise", "rise")] * 3),
    ("positive_unate", "fall", [("fall", "fall")] * 3),
    ("negative_unate", "rise", [("rise", "fall"), ("fall", "rise"), ("rise", "fall")]),
    ("negative_unate", "fall", [("fall", "rise"), ("rise", "fall"), ("fall", "rise")]),
])
def test_stage_edges(sense, first, edges):
    assert chain.stage_edges(sense, 3, first) == edges


def test_non_unate_stages_fail():
    with pytest.raises(ChainError, match="non_unate"):
        chain.stage_edges("non_unate", 3, "rise")


# ----------------------------------------------------------------------
# Measured stages
# ----------------------------------------------------------------------
# B1 to Y of a21oi_1 with A1 and A2 low, or A1 high and A2 low.
A21OI_ARC = ArcSpec(A21OI, "B1", "Y", "negative_unate", [{"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}])
POINT = Point("t0", SLEW, 0.0)


def a21oi_chains(tt) -> chain.ArcChains:
    specs = chain.chain_specs(A21OI_ARC, [2], 2)
    job = chain.ChainJob("case", Path("case"), tt, view_of("tt", A21OI), specs,
                         {spec.prefix: "" for spec in specs}, [POINT], "", 0.0)
    return chain.ArcChains([job], chain.StaRun("", {}))


def a21oi_runs(values: dict) -> list[benches.SettledRun]:
    return [benches.SettledRun(values, {POINT.id: "key"}, {POINT.id: Path("case/deck.sp")})]


def a21oi_values(chains, tt, delays: dict[int, tuple[float, float]], first_share: float = 0.0) -> dict:
    # Delays are given per side state and source edge, and stage 1 is 1 ps slower.
    deck = chains.jobs[0].deck(chains.jobs[0].points, 0)
    values = {}
    for name in deck.measures[POINT.id]:
        kind, prefix, stage, order = name[0], *name[1:].rsplit("_", 2)
        state = int(prefix[1:prefix.index("f")])
        slew = SLEW * (1 + first_share) if stage == "0" else 30e-12
        values[name] = {"d": delays[state][int(order) - 1] + int(stage) * 1e-12,
                        "i": slew * tt.slew_derate, "o": 25e-12 * tt.slew_derate, "v": 0.9}[kind]
    assert len(values) == 2 * 2 * 2 * 4
    return {POINT.id: values}


@pytest.mark.parametrize("share", [0.005, -0.005])
def test_first_input_slew_just_inside(tt, share):
    chains = a21oi_chains(tt)
    values = a21oi_values(chains, tt, {0: (30e-12, 30e-12), 1: (20e-12, 20e-12)}, share)
    rows = chain.measured_stages(chains, a21oi_runs(values))
    assert all(row["t_in"] == SLEW for row in rows if row["stage"] == 0)
    assert all(row["t_in"] == approx(30e-12) for row in rows if row["stage"] == 1)


@pytest.mark.parametrize("share", [0.015, -0.015])
def test_first_input_slew_just_past(tt, share):
    chains = a21oi_chains(tt)
    values = a21oi_values(chains, tt, {0: (30e-12, 30e-12), 1: (20e-12, 20e-12)}, share)
    with pytest.raises(ChainError, match=r"case/deck.sp: chain s0f2 takes .* not the imposed 40.00 ps"):
        chain.measured_stages(chains, a21oi_runs(values))


@pytest.mark.parametrize("state_0, state_1, slow", [
    ((50e-12, 30e-12), (40e-12, 35e-12), {"rise": 0, "fall": 1}),
    ((40e-12, 35e-12), (50e-12, 30e-12), {"rise": 1, "fall": 0}),
])
def test_slowest_side_state_is_kept(tt, state_0, state_1, slow):
    chains = a21oi_chains(tt)
    values = a21oi_values(chains, tt, {0: state_0, 1: state_1})
    rows = chain.measured_stages(chains, a21oi_runs(values))
    assert len(rows) == 4
    for row in rows:
        column = 0 if row["source"] == "rise" else 1
        assert row["state"] == slow[row["source"]]
        assert row["delay"] == max(state_0[column], state_1[column]) + row["stage"] * 1e-12
        assert (row["fanout"], row["point"], row["imposed"]) == (2, "t0", SLEW)


# ----------------------------------------------------------------------
# Own chains of the latch
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def latch(tt):
    view = view_of("tt", LATCH)
    subckt = kit.subckt(LATCH)
    specs = chain.chain_specs(LATCH_ARC, [1, 2], 2)
    return view, {spec.prefix: (spec, chain.own_body(spec, view, subckt, tt)) for spec in specs}


def test_own_body_of_the_latch(latch, tt):
    view, bodies = latch
    assert view.latch is not None
    wanted = {"SLEEP_B": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    for spec, body in bodies.values():
        resistors = re.findall(r"^R\w*\d+ \S+ \S+ (\S+)$", body, re.MULTILINE)
        assert len(resistors) == 2 * spec.fanout + 2
        assert all(float(value) == chain.JOIN_OHMS for value in resistors)

        cells = re.findall(rf"^x(\S+) .* {LATCH}$", body, re.MULTILINE)
        assert len(cells) == spec.stages * spec.fanout + 1
        sources = re.findall(r"^v\w*\d+ (\S+)/(\S+) 0 (\S+)$", body, re.MULTILINE)
        for cell in cells:
            tied = {pin: float(value) for label, pin, value in sources if label == cell}
            assert tied == wanted, cell
        chain.check_rails(body, spec, view, tt, "case")

    assert "Rf1_1 in_f1 f1_s0/D 1\n" in bodies["f1"][1]
    assert "f1_s1/Q out_f1 1\n" in bodies["f1"][1]


def test_own_body_rail_fault_fails(latch, tt):
    view, bodies = latch
    spec, body = bodies["f1"]
    with pytest.raises(ChainError, match="SLEEP_B"):
        chain.check_rails(edit(body, r"^(v\w*\d+ f1_s1/SLEEP_B 0) \S+$", r"\1 0.000"), spec, view, tt, "case")


def test_own_chains_share_a_deck(latch):
    _, bodies = latch
    names = [name for _, body in bodies.values() for name in top_names(body)]
    assert len(set(names)) == len(names)


def test_latch_chain_is_written_without_sta_paths(tmp_path, tt):
    prepared = chain.prepare("latch", tmp_path, kit.liberty_path("tt"), tt, view_of("tt", LATCH), kit.subckt(LATCH),
                             LATCH_ARC, [1], 2, [SLEW], "* header", 0.0, model_line("tt"))
    assert prepared.sta.decks == {}
    assert not list((tmp_path / "sta").glob("path_*"))
    assert prepared.jobs[0].bodies["f1"].startswith("* chain f1, written by iffy-effort")
    assert len(prepared.sta.dcalc) == 4


def test_latch_enable_is_a_clock_port_and_other_cells_have_none(tt):
    latch_view = view_of("tt", LATCH)
    spec = chain.chain_specs(LATCH_ARC, [2], 2)[0]
    text = chain.verilog(latch_view, [spec])
    assert f"input {chain.ENABLE_PORT};" in text
    assert text.count(f".SLEEP_B({chain.ENABLE_PORT})") == 2 * 2 + 1
    assert "1'b1" not in text
    assert chain.clock_lines(latch_view, tt) == (f"create_clock -name enable -period 1000 -waveform {{0 500}} "
                                                 f"[get_ports {chain.ENABLE_PORT}]")
    inverter = view_of("tt", INV_1)
    assert chain.clock_lines(inverter, tt) == ""
    assert chain.ENABLE_PORT not in chain.verilog(inverter, chain.chain_specs(INV_ARC, [2], 2))


LATCH_TT_20PS = {  # report_dcalc of the kit's tt Liberty, 3 stages at fanout 4, 20 ps into the first
    ("f4_s0", "rise"): (20.00, 181.434), ("f4_s0", "fall"): (20.00, 323.570),
    ("f4_s1", "rise"): (88.586, 202.201), ("f4_s1", "fall"): (86.348, 346.635),
}


def test_latch_chain_carries_the_real_slew_to_its_second_stage(tmp_path, tt):
    # With the enable tied to 1 the second stage saw 0 ps and 174.7 ps (design-review R18).
    spec = chain.chain_specs(LATCH_ARC, [4], 3)[0]
    run = chain.run_sta(tmp_path, kit.liberty_path("tt"), view_of("tt", LATCH), kit.subckt(LATCH), [spec],
                        [20e-12], tt, model_line("tt"), paths=False)
    got = {(row["instance"], row["edge_in"]): (row["t_in"] * 1e12, row["delay"] * 1e12) for row in run.dcalc}
    for key, value in LATCH_TT_20PS.items():
        assert got[key] == approx(value, rel=1e-4)
    stage_0 = {row["edge_out"]: row["slew"] for row in run.dcalc if row["instance"] == "f4_s0"}
    # sta gives the net the larger slew of the D and enable arcs of its driver
    for row in run.dcalc:
        if row["instance"] != "f4_s0":
            assert row["t_in"] > 0 and row["t_in"] == approx(stage_0[row["edge_in"]], rel=0.01)


def test_latch_chain_reaches_its_output_in_sta(tmp_path, tt):
    from iffy_effort import wholechain
    spec = chain.chain_specs(LATCH_ARC, [4], 3)[0]
    view = view_of("tt", LATCH)
    arrivals = wholechain.sta_paths(tmp_path / "path", kit.liberty_path("tt"), view, spec, [20e-12], tt)
    run = chain.run_sta(tmp_path / "dcalc", kit.liberty_path("tt"), view, kit.subckt(LATCH), [spec], [20e-12], tt,
                        model_line("tt"), paths=False)
    by_edge = {edge: value for (_, edge), value in arrivals.items()}
    assert len(arrivals) == 2
    for edge in ("rise", "fall"):
        stages = [row["delay"] for row in run.dcalc if row["edge_in"] == edge]
        assert len(stages) == 3
        # the output arrival less the input delay is the sum of the three stages
        assert by_edge[edge] == approx(sum(stages), rel=1e-5)
    assert by_edge["rise"] == approx((181.434 + 2 * 202.201) * 1e-12, rel=1e-5)
    script = (tmp_path / "path" / "path.tcl").read_text()
    assert "set_input_delay 10 -clock enable" in script and "-unconstrained" not in script


# ----------------------------------------------------------------------
# Settling of every stage
# ----------------------------------------------------------------------
VOUT = 1.8
LIMIT = benches.SETTLE_TOLERANCE * VOUT


def rail_levels(specs) -> dict[str, float]:
    levels = {}
    for spec in specs:
        for order, first in (("1", "rise"), ("2", "fall")):
            for stage, (_, edge_out) in enumerate(chain.stage_edges(spec.arc.sense, spec.stages, first)):
                levels[f"v{spec.prefix}_{stage}_{order}"] = VOUT if edge_out == "rise" else 0.0
    return levels


@pytest.mark.parametrize("name, offset, settled", [
    ("vf1_0_1", LIMIT * 0.999, True),
    ("vf1_0_1", LIMIT * 1.001, False),
    ("vf1_0_1", -LIMIT * 1.001, False),
    ("vf1_1_1", -LIMIT * 0.999, True),
    ("vf1_1_1", -LIMIT * 1.001, False),
    ("vf1_1_2", LIMIT * 0.999, True),
    ("vf1_1_2", LIMIT * 1.001, False),
    ("vf1_0_2", -LIMIT * 1.001, False),
    ("vf1_0_2", LIMIT * 1.001, False),
])
def test_unsettled(name, offset, settled):
    specs = chain.chain_specs(INV_ARC, [1], 2)
    got = rail_levels(specs)
    assert chain.unsettled(got, POINT, specs, VOUT) is None
    got[name] += offset
    problem = chain.unsettled(got, POINT, specs, VOUT)
    assert (problem is None) is settled
    if not settled:
        stage = name.split("_")[1]
        assert f"chain f1 stage {stage} output sits at" in problem


# ----------------------------------------------------------------------
# End to end: inv_1 through sta and ngspice
# ----------------------------------------------------------------------
def test_inv_1_chains_end_to_end(tmp_path, tt):
    subckt = kit.subckt(INV_1)
    (tmp_path / "cells.spice").write_text(subckt.text)
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), tt.temperature)
              + "\n" + benches.include(tmp_path / "cells.spice", tmp_path / "run"))
    prepared = chain.prepare("inv_1/A-Y.chain", tmp_path, kit.liberty_path("tt"), tt, view_of("tt", INV_1), subckt,
                             INV_ARC, [1, 2], 3, [SLEW], header, 0.0, model_line("tt"))
    runs = benches.run_settled(prepared.jobs, None, 1)
    assert [job.folder.name for job in prepared.jobs] == ["run_f1", "run_f2"]
    rows = chain.measured_stages(prepared, runs)
    assert len(rows) == 2 * 3 * 2

    assert all(row["delay"] > 0 for row in rows)
    for fanout in (1, 2):
        for source in ("rise", "fall"):
            stages = sorted((row for row in rows if row["fanout"] == fanout and row["source"] == source),
                            key=lambda row: row["stage"])
            assert stages[0]["edge_in"] == source
            assert all(row["edge"] != row["edge_in"] for row in stages)
            assert all(after["edge_in"] == before["edge"] for before, after in zip(stages, stages[1:]))
            assert stages[0]["t_in"] == SLEW
            measured = runs[fanout - 1].values["t0"][f"if{fanout}_0_{'1' if source == 'rise' else '2'}"] / tt.slew_derate
            assert measured == approx(SLEW, rel=chain.IMPOSED_SHARE)

    middle = {(row["fanout"], row["source"]): row["delay"] for row in rows if row["stage"] == 1}
    assert middle[(2, "rise")] > middle[(1, "rise")] and middle[(2, "fall")] > middle[(1, "fall")]


# ----------------------------------------------------------------------
# Step and window of a fanout's deck
# ----------------------------------------------------------------------
def steady_for_step(step: float, fanout: int, tt) -> float:
    """The steady slew that gives a chain deck exactly this step before its limits."""
    scale = min(benches.ramp_scale(tt, "rise"), benches.ramp_scale(tt, "fall"))
    return step * 20 / scale / (chain.FASTEST_SHARE * fanout / 8)


@pytest.mark.parametrize("share, expected", [(0.999, chain.CHAIN_STEP), (1.001, 1.001 * chain.CHAIN_STEP)])
def test_chain_step_just_above_and_below_its_floor(tt, share, expected):
    steady = steady_for_step(chain.CHAIN_STEP * share, 8, tt)
    assert chain.chain_step(steady, 8, tt) == approx(expected)


@pytest.mark.parametrize("share, expected", [(0.999, 0.999), (1.001, 1.0)])
def test_chain_step_just_below_and_above_its_ceiling(tt, share, expected):
    steady = steady_for_step(chain.CHAIN_STEP_CEILING * share, 8, tt)
    assert chain.chain_step(steady, 8, tt) == approx(expected * chain.CHAIN_STEP_CEILING)


def test_chain_step_grows_with_fanout(tt):
    steady = steady_for_step(4e-12, 8, tt)
    assert chain.chain_step(steady, 4, tt) == approx(chain.CHAIN_STEP)
    assert chain.chain_step(steady, 8, tt) == approx(4e-12)


def test_per_fanout_values_must_name_exactly_the_fanouts():
    assert chain.per_fanout_values("x", "windows", 2.0, [1, 3]) == {1: 2.0, 3: 2.0}
    assert chain.per_fanout_values("x", "windows", {3: 1.0, 1: 2.0}, [1, 3]) == {1: 2.0, 3: 1.0}
    with pytest.raises(chain.ChainError, match="windows are given for fanouts \\[1\\], not \\[1, 3\\]"):
        chain.per_fanout_values("x", "windows", {1: 2.0}, [1, 3])
    with pytest.raises(chain.ChainError, match="not \\[1, 3\\]"):
        chain.per_fanout_values("x", "measured stages", {1: 1, 3: 1, 4: 1}, [1, 3])


def test_chain_lengths_per_fanout():
    specs = chain.chain_specs(INV_ARC, [1, 3], {1: 3, 3: 2})
    assert {spec.fanout: spec.stages for spec in specs} == {1: 3, 3: 2}
    with pytest.raises(ChainError, match="at least one stage, not 0"):
        chain.chain_specs(INV_ARC, [1, 3], {1: 3, 3: 0})
    with pytest.raises(ChainError, match="stages are given for fanouts"):
        chain.chain_specs(INV_ARC, [1, 3], {1: 3})


def test_measured_stages_past_the_chain_fail():
    arc = ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])
    view = view_of("tt", INV_1)
    for lengths, measured in ((2, {1: 0, 2: 1}), (2, {1: 1, 2: 3}), ({1: 3, 2: 2}, {1: 3, 2: 3})):
        with pytest.raises(chain.ChainError, match="measured stages of a 2-stage chain at fanout"):
            chain.prepare("x", Path("/nonexistent"), Path("/nonexistent.lib"), None, view, kit.subckt(INV_1),
                          arc, [1, 2], lengths, [SLEW], "", 1e-9, "", measured=measured)


def test_window_share_of_fanouts():
    assert chain.window_share(8) == 1.0
    assert chain.window_share(1) == approx(9 / 16)
    assert chain.window_share(4) < chain.window_share(5)
