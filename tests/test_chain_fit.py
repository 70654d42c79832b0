# ----------------------------------------------------------------------
# test_chain_fit.py  Chain-context fit, pin capacitance and report_dcalc
# ----------------------------------------------------------------------
import re
from collections import defaultdict

import pytest
from liberty.parser import parse_liberty

from iffy_effort import benches, chain, emit, fit, flow, kit, liberty, measure, spice, wholechain
from iffy_effort.benches import ArcSpec, Point
from iffy_effort.fit import Model
from iffy_effort.flow import FlowError
from iffy_effort.measure import MeasureError
from conftest import approx

INV_1 = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CELLS = (INV_1, CLKINV)
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
FANOUTS = set(range(1, 9))
EMIT_COMMAND = "iffy-effort emit-lib --corner tt -o build/"
PS = 1e-12
FF = 1e-15
TOLERANCE = 1e-6        # relative, for times and loads written with six digits or more
PRINTED = 1e-15         # s, last digit of report_dcalc -digits 6 in ns


def chain_rows(fitted, cell: str) -> list[dict]:
    rows = [row for row in fitted.rows[cell] if row["context"] == "chain"]
    assert rows, f"{cell} has no chain row"
    return rows


def knots_of(fitted, cell: str, arc_name: str) -> list[float]:
    found = [arc["knots"] for arc in fitted.model["cells"][cell]["arcs"]
             if f"{arc['related']}-{arc['output']}" == arc_name]
    assert len(found) == 1
    return found[0]


def first_edge(sense: str, edge_out: str) -> str:
    return edge_out if sense == "positive_unate" else FLIP[edge_out]


# ----------------------------------------------------------------------
# R8: every chain stage inside the slew axis
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_chain_slews_inside_the_axis(fitted, cell):
    rows = chain_rows(fitted, cell)
    assert {row["stage"] for row in rows} == set(range(flow.CHAIN_FIT_STAGES))
    for row in rows:
        knots = knots_of(fitted, cell, row["arc"])
        low, high = knots[0] * (1 - fit.DOMAIN_TOLERANCE), knots[-1] * (1 + fit.DOMAIN_TOLERANCE)
        assert low <= row["t_in"] <= high, (
            f"{cell} fanout {row['h']:g} stage {row['stage']} {row['edge']}: {row['t_in'] / PS:.2f} ps")


AXIS = [5 * PS, 10 * PS, 20 * PS, 40 * PS]
ARC = ArcSpec(INV_1, "A", "Y", "negative_unate", [{}])


def axis_row(slew: float) -> dict:
    return {"context": "chain", "h": 4.0, "stage": 2, "edge": "rise", "t_in": slew}


@pytest.mark.parametrize("slew", [
    AXIS[0], AXIS[-1], 12 * PS,
    AXIS[0] * (1 - 0.5e-6), AXIS[-1] * (1 + 0.5e-6),
])
def test_inside_axis_passes(slew):
    flow.inside_axis(INV_1, ARC, axis_row(slew), AXIS)


@pytest.mark.parametrize("slew", [AXIS[0] * (1 - 2e-6), AXIS[-1] * (1 + 2e-6)])
def test_inside_axis_fails_just_outside(slew):
    with pytest.raises(FlowError, match="outside the slew axis"):
        flow.inside_axis(INV_1, ARC, axis_row(slew), AXIS)


# ----------------------------------------------------------------------
# R7: all fanouts of an arc in one ngspice run
# ----------------------------------------------------------------------
MEASURE = re.compile(r"^iffy (\S+) (\S+) (\S+)$", re.MULTILINE)


def read_log(fitted, key: str) -> dict[tuple[str, str], float]:
    text = (fitted.build / "cache" / f"{key}.out").read_text()
    return {(point, name): float(value) for point, name, value in MEASURE.findall(text)}


@pytest.mark.parametrize("cell", CELLS)
def test_every_fanout_has_a_deck_of_its_own(fitted, cell):
    rows = chain_rows(fitted, cell)
    lumped = {row["deck"] for row in fitted.rows[cell] if row["context"] == "lumped"}
    groups: dict[tuple, list[dict]] = defaultdict(list)
    for row in rows:
        if row["stage"] == 0:
            groups[(row["arc"], row["t_in"])].append(row)

    for (arc_name, slew), group in groups.items():
        assert {int(row["h"]) for row in group} == FANOUTS, f"{cell} {slew / PS:.2f} ps"
        keys = {row["deck"] for row in group}
        assert len(keys) == len(FANOUTS), f"{cell} {arc_name} at {slew / PS:.2f} ps: fanouts share a deck"
        assert not keys & lumped

    # the cached log of each deck gives its own fanout's first-stage delays and no other
    sense = fitted.arc(cell)["sense"]
    slews = flow.chain_slews(knots_of(fitted, cell, "A-Y"))
    logs: dict[str, dict] = {}
    for (arc_name, slew), group in groups.items():
        index = [k for k, imposed in enumerate(slews) if abs(imposed - slew) <= TOLERANCE * imposed]
        assert len(index) == 1
        for row in group:
            if row["deck"] not in logs:
                logs[row["deck"]] = read_log(fitted, row["deck"])
            log = logs[row["deck"]]
            order = "1" if first_edge(sense, row["edge"]) == "rise" else "2"
            assert log[(f"t{index[0]}", f"df{int(row['h'])}_0_{order}")] == row["delay"]
            assert {name[2] for _, name in log if name.startswith("df")} == {str(int(row["h"]))}

    # later stages come from the same decks
    assert {row["deck"] for row in rows if row["stage"] > 0} <= {row["deck"] for group in groups.values()
                                                                 for row in group}


# ----------------------------------------------------------------------
# Delay-equivalent pin capacitance
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def library(fitted):
    # Written with the command of make main, so the committed sample still matches.
    path, left_out, _ = emit.emit(fitted.build, "tt", fitted.build, EMIT_COMMAND)
    # every cell is written at tt, the latch with its refined check tables
    assert left_out == []
    return parse_liberty(path.read_text())


def hand_fanout(arc: dict, edge: str, slew: float) -> float:
    """Fanout at which the lumped delay meets the chain delay at fanout 4, by linear interpolation."""
    lumped = Model.from_json(arc["edges"][edge]["delay"]["model"])
    target = Model.from_json(arc["chain"]["edges"][edge]["delay"]["model"])(slew, 4.0)
    for low in range(1, 8):
        below, above = lumped(slew, low), lumped(slew, low + 1)
        if below <= target <= above:
            return low + (target - below) / (above - below)
    raise AssertionError(f"chain delay {target / PS:.2f} ps is not bracketed by fanouts 1 to 8")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGES)
def test_equivalent_capacitance_by_hand(fitted, cell, edge):
    entry = fitted.model["cells"][cell]
    arc = entry["arcs"][0]
    charge = entry["cin"]["A"]
    found = entry["pin_capacitance"]["A"][edge]
    hand = hand_fanout(arc, edge, fitted.model["t_ref"]) * charge / 4
    assert found["equivalent"] == approx(hand, rel=0.01)
    limited = min(max(hand, charge / flow.CAPACITANCE_FACTOR), charge * flow.CAPACITANCE_FACTOR)
    assert found["written"] == approx(limited, rel=0.01)


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_writes_rise_and_fall_capacitance(fitted, library, cell):
    assert library["capacitive_load_unit"][1] == "pf"
    pin = library.get_group("cell", cell).get_group("pin", "A")
    written = fitted.model["cells"][cell]["pin_capacitance"]["A"]
    for edge in EDGES:
        assert float(pin[f"{edge}_capacitance"]) * 1e-12 == approx(written[edge]["written"], rel=TOLERANCE)

    # the two edges differ by far more than the tolerance, so a swap would show
    rise, fall = written["rise"]["written"], written["fall"]["written"]
    assert abs(rise - fall) > 0.15 * min(rise, fall)


# ----------------------------------------------------------------------
# within_factor and equivalent_fanout
# ----------------------------------------------------------------------
REFERENCE = 2 * FF
FACTOR = flow.CAPACITANCE_FACTOR


@pytest.mark.parametrize("value, expected", [
    (2.5 * FF, 2.5 * FF),
    (1.6 * FF, 1.6 * FF),
    (REFERENCE * FACTOR, REFERENCE * FACTOR),
    (REFERENCE / FACTOR, REFERENCE / FACTOR),
    (REFERENCE * FACTOR * (1 - 1e-6), REFERENCE * FACTOR * (1 - 1e-6)),
    (REFERENCE / FACTOR * (1 + 1e-6), REFERENCE / FACTOR * (1 + 1e-6)),
    (REFERENCE * FACTOR * (1 + 1e-6), REFERENCE * FACTOR),
    (REFERENCE / FACTOR * (1 - 1e-6), REFERENCE / FACTOR),
    (4 * FF, REFERENCE * FACTOR),
    (1 * FF, REFERENCE / FACTOR),
])
def test_within_factor(value, expected):
    assert flow.within_factor(value, REFERENCE) == approx(expected, rel=1e-12)


# delay 10 ps + 6 ps sqrt(h) at every slew, fanouts 0.25 to 8
ROOT_MODEL = Model([10 * PS, 100 * PS], [[10 * PS, 6 * PS, 0.0, 0.0]] * 2, (0.25, 8.0))


@pytest.mark.parametrize("h", [0.5, 1.0, 3.0, 6.5, 7.9])
@pytest.mark.parametrize("slew", [10 * PS, 40 * PS])
def test_equivalent_fanout_by_hand(h, slew):
    target = (10 + 6 * h ** 0.5) * PS
    assert flow.equivalent_fanout(ROOT_MODEL, target, slew) == approx(h, rel=1e-9)


@pytest.mark.parametrize("h", [0.25, 8.0])
def test_equivalent_fanout_at_the_ends(h):
    assert flow.equivalent_fanout(ROOT_MODEL, ROOT_MODEL(20 * PS, h), 20 * PS) == approx(h, rel=1e-9)


@pytest.mark.parametrize("target", [
    (10 + 6 * 0.25 ** 0.5) * PS * (1 - 1e-6),
    (10 + 6 * 8 ** 0.5) * PS * (1 + 1e-6),
])
def test_equivalent_fanout_outside_the_model_fails(target):
    with pytest.raises(FlowError, match="outside the lumped model"):
        flow.equivalent_fanout(ROOT_MODEL, target, 20 * PS)


# ----------------------------------------------------------------------
# Whole chain against the lumped bench at the written capacitance
# ----------------------------------------------------------------------
# A 5-stage fanout-4 chain of inv_1 is simulated at t_ref. Each stage is
# then run on the lumped bench at its own measured input slew, loaded by
# 4 x the written capacitance of its output edge, and the lumped delays
# are added up. The swapped and doubled loads run in the same deck to show
# that the tolerance catches them.
SUM_SHARE = 0.025
LOADS = {"written": lambda caps, edge: 4 * caps[edge],
         "swapped": lambda caps, edge: 4 * caps[FLIP[edge]],
         "doubled": lambda caps, edge: 8 * caps[edge]}


@pytest.fixture(scope="module")
def second(fitted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [INV_1])[INV_1]
    netlist = fitted.build / "netlists" / f"{INV_1}.spice"
    subckt = kit.subckt(INV_1, path=netlist)
    entry = fitted.model["cells"][INV_1]
    arc = entry["arcs"][0]
    spec = wholechain.arc_spec(INV_1, arc)

    # An absolute include keeps the deck text, and so its cache key, the same
    # from one temporary folder to the next.
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
              + f'\n.include "{netlist.resolve()}"')
    window = flow.chain_window(arc, wholechain.STAGES)
    simulated = wholechain.simulate(f"{INV_1}/second", folder / "chain", "tt", conventions, view, subckt, spec,
                                    wholechain.FANOUT, wholechain.STAGES, [fitted.model["t_ref"]], header,
                                    window, fitted.build / "cache", 1)

    # lumped bench, every stage and load in one deck
    caps = {edge: entry["pin_capacitance"]["A"][edge]["written"] for edge in EDGES}
    points = {}
    for kind, load in LOADS.items():
        for row in simulated.stages:
            points[(kind, row["source"], row["stage"])] = Point(
                f"{kind}_{row['source']}_{row['stage']}", row["t_in"], load(caps, row["edge"]))
    deck = benches.lumped_deck(f"{INV_1}/second", folder / "lumped", "tt", conventions, view, subckt, spec,
                               list(points.values()), header,
                               flow.expected_output(entry["arcs"][0]["arc_steady_delay"],
                                                    entry["arcs"][0]["arc_steady_slew"], entry["cin"]["A"]))
    result = spice.run_deck(deck, fitted.build / "cache")
    vout = benches.swing(view, conventions, spec.output)

    sums = {}
    for kind in LOADS:
        for source in EDGES:
            total = 0.0
            for row in simulated.stages:
                if row["source"] != source:
                    continue
                got = benches.lumped_values(result.values, points[(kind, source, row["stage"])], spec.sense, 1,
                                            vout, conventions, str(folder / "lumped" / "deck.sp"))
                total += got[row["edge"]][0]
            sums[(kind, source)] = total
    return simulated, sums


@pytest.mark.parametrize("source", EDGES)
def test_whole_chain_sum_against_lumped_bench(fitted, second, source):
    simulated, sums = second
    rows = sorted((row for row in simulated.stages if row["source"] == source), key=lambda row: row["stage"])
    assert [row["stage"] for row in rows] == list(range(wholechain.STAGES))
    assert rows[0]["t_in"] == fitted.model["t_ref"]
    for before, after in zip(rows, rows[1:]):
        assert after["edge_in"] == before["edge"]

    measured = wholechain.path_delay(simulated.stages, "t0", source)
    assert sums[("written", source)] == approx(measured, rel=SUM_SHARE)


def test_swapped_or_doubled_capacitance_misses(second):
    simulated, sums = second
    for kind in ("swapped", "doubled"):
        errors = [sums[(kind, source)] / wholechain.path_delay(simulated.stages, "t0", source) - 1
                  for source in EDGES]
        assert max(abs(error) for error in errors) > SUM_SHARE, f"{kind}: {errors}"


# ----------------------------------------------------------------------
# report_dcalc table
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def dcalc(fitted):
    return {cell: measure.read_rows(fitted.build / "measure" / "tt" / f"{cell}.dcalc.csv",
                                    measure.DCALC_COLUMNS, measure.DCALC_NUMERIC) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_dcalc_table_is_complete(fitted, dcalc, cell):
    rows = dcalc[cell]
    # the chain context stays on the effort knots (fanouts 1 to 8)
    slews = flow.chain_slews(fitted.arc(cell)["effort_knots"])
    seen = set()
    for row in rows:
        index = [k for k, slew in enumerate(slews) if abs(slew - row["imposed"]) <= TOLERANCE * slew]
        assert len(index) == 1, f"imposed slew {row['imposed']!r} is no chain slew"
        seen.add((row["fanout"], row["stage"], row["edge_in"], index[0]))
        assert row["edge_out"] == FLIP[row["edge_in"]]
        assert row["instance"] == f"f{row['fanout']}_s{row['stage']}"
    # every stage of every chain, three at the fitted fanouts and two at the others
    lengths = flow.chain_lengths()
    expected = {(fanout, stage, edge, k) for fanout in FANOUTS for stage in range(lengths[fanout])
                for edge in EDGES for k in range(len(slews))}
    assert seen == expected
    assert len(rows) == len(expected)


@pytest.mark.parametrize("cell", CELLS)
def test_dcalc_slews_in_seconds(dcalc, cell):
    # report_dcalc -digits 6 prints 1 fs steps in ns, so 7.0711 ps reads 7.071 ps
    rows = dcalc[cell]
    by_key = {(row["fanout"], row["imposed"], row["stage"], row["edge_out"]): row for row in rows}
    for row in rows:
        for name in ("t_in", "delay", "slew"):
            assert 1 * PS < row[name] < 1e3 * PS, f"{name} {row[name]!r}"
        assert 0.5 * FF * row["fanout"] < row["load"] < 20 * FF * row["fanout"]
        if row["stage"] == 0:
            assert row["t_in"] == approx(row["imposed"], rel=0, abs=PRINTED / 2)
        else:
            before = by_key[(row["fanout"], row["imposed"], row["stage"] - 1, row["edge_in"])]
            assert row["t_in"] == approx(before["slew"], rel=0, abs=PRINTED / 2)


def kit_cell(cell: str):
    path = kit.liberty_path("tt")
    return kit._cell_group(kit._stamp(path), cell)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge_in", EDGES)
def test_dcalc_by_hand_from_the_kit_tables(dcalc, cell, edge_in):
    # fanout 4, first stage, 40 ps knot: bilinear in the kit's own tables
    conventions = kit.read_conventions("tt")
    group = kit_cell(cell)
    found = [row for row in dcalc[cell] if row["fanout"] == 4 and row["stage"] == 0 and row["edge_in"] == edge_in
             and abs(row["imposed"] - 40 * PS) <= TOLERANCE * 40 * PS]
    assert len(found) == 1
    row = found[0]
    edge_out = row["edge_out"]

    pin = group.get_group("pin", "A")
    assert row["load"] == approx(4 * float(pin[f"{edge_out}_capacitance"]) * conventions.cap_scale, rel=1e-4)

    timing = group.get_group("pin", "Y").get_group("timing")
    for name, column in ((f"cell_{edge_out}", "delay"), (f"{edge_out}_transition", "slew")):
        table = timing.get_group(name)
        index_1 = [value * conventions.time_scale for value in table.get_array("index_1")[0]]
        index_2 = [value * conventions.cap_scale for value in table.get_array("index_2")[0]]
        values = (table.get_array("values") * conventions.time_scale).tolist()
        hand = liberty.bilinear(index_1, index_2, values, row["t_in"], row["load"])
        assert row[column] == approx(hand, rel=1e-4), name


def test_dcalc_table_missing_or_garbled_fails(fitted, tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_rows(tmp_path / "absent.dcalc.csv", measure.DCALC_COLUMNS, measure.DCALC_NUMERIC)

    source = fitted.build / "measure" / "tt" / f"{INV_1}.dcalc.csv"
    with pytest.raises(MeasureError, match="columns"):
        measure.read_rows(source)

    lines = source.read_text().splitlines(keepends=True)
    fields = lines[1].split(",")
    fields[measure.DCALC_COLUMNS.index("t_in")] = "5.0e-12ps"
    garbled = tmp_path / "garbled.dcalc.csv"
    garbled.write_text(lines[0] + ",".join(fields) + "".join(lines[2:]))
    with pytest.raises(MeasureError, match="t_in"):
        measure.read_rows(garbled, measure.DCALC_COLUMNS, measure.DCALC_NUMERIC)


# ----------------------------------------------------------------------
# Held-out chains measure their first stage alone, in one stage's window, on two stages
# ----------------------------------------------------------------------
def test_first_stage_alone_gives_the_first_stage_of_the_whole_chain(fitted, tmp_path):
    # the later stages still load the first, and a transient that ends sooner
    # cannot change what happened before its end
    conventions = kit.read_conventions("tt")
    view = kit.read_cells("tt", [CLKINV])[CLKINV]
    netlist = fitted.build / "netlists" / f"{CLKINV}.spice"
    subckt = kit.subckt(CLKINV, path=netlist)
    arc = fitted.model["cells"][CLKINV]["arcs"][0]
    spec = wholechain.arc_spec(CLKINV, arc)
    header = (benches.header_own(kit.CORNERS["tt"][1], kit.model_lib_path(), conventions.temperature)
              + f'\n.include "{netlist.resolve()}"')
    slews = {fanout: [arc["knots"][1]] for fanout in (1, 8)}
    model = chain.model_line(kit.CORNERS["tt"][1], kit.model_lib_path())
    got = {}
    # whole chains; first stages alone, on chains of three and of two stages (the held-out chains);
    # and the fit's way: every stage at a fitted fanout, the first alone on two stages elsewhere
    fit_way = ({1: flow.CHAIN_FIT_STAGES, 8: flow.HELDOUT_CHAIN_LENGTH}, {1: flow.CHAIN_FIT_STAGES, 8: 1})
    for label, lengths, measured in (("whole", flow.CHAIN_FIT_STAGES, None), ("first", flow.CHAIN_FIT_STAGES, 1),
                                     ("short", flow.HELDOUT_CHAIN_LENGTH, 1), ("mixed", *fit_way)):
        counts = measured if isinstance(measured, dict) else {f: measured or flow.CHAIN_FIT_STAGES for f in (1, 8)}
        chains = chain.prepare(f"{CLKINV}/{label}", tmp_path / label, kit.liberty_path("tt"), conventions,
                                    view, subckt, spec, [1, 8], lengths, slews, header,
                                    {f: flow.chain_window(arc, n) for f, n in counts.items()}, model,
                                    steady=arc["arc_steady_slew"], measured=measured)
        runs = benches.run_settled(chains.jobs, None, 2)
        got[label] = {(r["fanout"], r["stage"], r["source"]): r for r in chain.measured_stages(chains, runs)}
    assert sorted(got["first"]) == sorted(key for key in got["whole"] if key[1] == 0)
    assert sorted(got["short"]) == sorted(got["first"])
    assert sorted(got["mixed"]) == sorted(key for key in got["whole"] if key[0] == 1 or key[1] == 0)
    assert any(key[1] == 2 for key in got["whole"])
    for label in ("first", "short", "mixed"):
        for key, row in got[label].items():
            for quantity in ("delay", "slew"):
                whole = got["whole"][key][quantity]
                assert abs(row[quantity] - whole) < 0.01 * fit.bound(whole), (label, key, quantity, row[quantity],
                                                                             whole)
