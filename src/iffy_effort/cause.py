# ----------------------------------------------------------------------
# cause.py  Corner ratios of kit tables and two model sets
# ----------------------------------------------------------------------
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, fit, flow, kit, liberty, logic
from .benches import LumpedJob, Point

CELLS = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
)
BASE = "tt"
SLEW = 32e-12           # Liberty slew between the slew thresholds (s)
LOAD = 4e-15            # F
SHARE = fit.BOUND_SHARE
MODELS = ("legacy", "combined")
SOURCES = ("kit",) + MODELS
KIT_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
POINT = "p0"

# The window only has to outlast the output edge. run_settled doubles it
# wherever an output has not reached its rail, so a rough guess will do.
# The step limit stays the input edge's, which at this one fast point is
# the finer one.
OUTPUT_SLEW_GUESS = 0.2e-9


class CauseError(Exception):
    pass


# ----------------------------------------------------------------------
# Model sets
# ----------------------------------------------------------------------
def legacy_model_path(kit_name: str | None = None) -> Path:
    path = kit.kit_dir(kit_name) / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not path.is_file():
        raise CauseError(f"legacy device model library not found: {path}")
    return path


def model_path(models: str, kit_name: str | None = None) -> Path:
    if models == "combined":
        return kit.model_lib_path(kit_name)
    if models == "legacy":
        return legacy_model_path(kit_name)
    raise CauseError(f"model set {models!r}: not one of {', '.join(MODELS)}")


def header(models: str, corner: str, conventions: kit.Conventions, kit_name: str | None = None) -> str:
    return benches.header_own(kit.CORNERS[corner][1], model_path(models, kit_name), conventions.temperature)


# ----------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------
def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear value of a table at (x, y), which must lie on the grid."""
    for axis, value, name in ((index_1, x, "index_1"), (index_2, y, "index_2")):
        if len(axis) < 2:
            raise CauseError(f"{name} needs at least 2 points, has {len(axis)}")
        if not axis[0] <= value <= axis[-1]:
            raise CauseError(f"{value:g} lies outside {name} ({axis[0]:g} to {axis[-1]:g})")
    try:
        return liberty.bilinear(index_1, index_2, values, x, y)
    except liberty.LibertyError as error:
        raise CauseError(str(error)) from None


@dataclass
class KitValue:
    delay: float        # s
    groups: int         # timing groups of the arc in the kit cell
    when: list[str]     # their when conditions, where given


def _axis(table, name: str, where: str) -> list[float]:
    try:
        return kit.table_axis(table, name, where)
    except kit.KitError as error:
        raise CauseError(str(error)) from None


def _values(table, rows: int, columns: int, where: str) -> list[list[float]]:
    try:
        return kit.table_values(table, rows, columns, where)
    except kit.KitError as error:
        raise CauseError(str(error)) from None


def kit_delay(corner: str, cell: str, related: str, output: str, edge: str, conventions: kit.Conventions,
              kit_name: str | None = None, path: Path | None = None) -> KitValue:
    """Delay of one arc and output edge in the kit table, at SLEW and LOAD."""
    path = Path(path) if path is not None else kit.liberty_path(corner, kit_name)
    if not path.is_file():
        raise CauseError(f"Liberty not found: {path}")
    name = kit.full_name(cell)
    table_name = KIT_TABLES[edge]
    timings = kit.arc_timings(path, name, related, output, logic.is_check)
    if not timings:
        raise CauseError(f"{path}: {name} has no timing group from {related} to {output}")

    # The slowest group is kept where the kit gives several, as the bench
    # keeps its slowest side state.
    delays = []
    for number, timing in enumerate(timings):
        where = f"{path}: {name} {related} to {output} timing group {number + 1} {table_name}"
        tables = timing.get_groups(table_name)
        if len(tables) != 1:
            raise CauseError(f"{where}: {len(tables)} tables, not 1")
        index_1 = _axis(tables[0], "index_1", where)
        index_2 = _axis(tables[0], "index_2", where)
        values = _values(tables[0], len(index_1), len(index_2), where)
        try:
            value = interpolate(index_1, index_2, values, SLEW / conventions.time_scale,
                                LOAD / conventions.cap_scale)
        except CauseError as error:
            raise CauseError(f"{where}: {error}") from None
        delays.append(value * conventions.time_scale)
    whens = [kit._optional(timing, "when") for timing in timings]
    return KitValue(max(delays), len(timings), [when for when in whens if when])


# ----------------------------------------------------------------------
# Cause rule
# ----------------------------------------------------------------------
def within(kit_ratio: float, model_ratio: float, share: float = SHARE) -> bool:
    for value in (kit_ratio, model_ratio):
        if not value > 0:
            raise CauseError(f"ratio {value!r} is not a positive number")
    return abs(kit_ratio / model_ratio - 1) <= share


def legacy_named(kit_ratio: float, legacy_ratio: float, combined_ratio: float, share: float = SHARE) -> bool:
    """Whether the kit's ratio lies within the bound of the legacy ratio and outside it of the combined one."""
    return within(kit_ratio, legacy_ratio, share) and not within(kit_ratio, combined_ratio, share)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    arc: str
    edge: str
    delays: dict[str, dict[str, float]] = field(default_factory=dict)   # source -> corner -> s
    decks: dict[str, dict[str, str]] = field(default_factory=dict)      # model set -> corner -> deck
    kit_groups: dict[str, KitValue] = field(default_factory=dict)       # corner -> kit value
    side_states: list[dict[str, int]] = field(default_factory=list)

    def ratio(self, source: str, corner: str) -> float:
        return self.delays[source][corner] / self.delays[source][BASE]

    def near(self, corner: str) -> list[str]:
        """The model sets whose ratio lies within the bound of the kit's."""
        return [models for models in MODELS if within(self.ratio("kit", corner), self.ratio(models, corner))]

    def cause(self, corner: str) -> str:
        named = legacy_named(self.ratio("kit", corner), self.ratio("legacy", corner),
                             self.ratio("combined", corner))
        return "legacy models" if named else ""


def check_corners(corners: list[str]) -> list[str]:
    unknown = [corner for corner in corners if corner not in kit.CORNERS]
    if unknown or not corners:
        raise CauseError(f"corner {', '.join(unknown) or '(none given)'}: not one of {', '.join(kit.CORNERS)}")
    if BASE not in corners or len(set(corners)) < 2:
        raise CauseError(f"the ratios are taken over {BASE}, so the corners must hold {BASE} and another one")
    return list(dict.fromkeys(corners))


def run(cells: list[str], corners: list[str], build: Path, jobs: int | None = None,
        kit_name: str | None = None) -> list[Row]:
    corners = check_corners(corners)
    names = [kit.full_name(cell) for cell in cells]
    if not names:
        raise CauseError("no cell to run")
    rows: dict[tuple[str, str, str], Row] = {}
    plans = []
    lumped = []
    for corner in corners:
        conventions = kit.read_conventions(corner, kit_name)
        setups = flow.setup_cells(corner, names, build, kit_name)
        for models in MODELS:
            text = header(models, corner, conventions, kit_name)
            for name, setup in setups.items():
                for arc in setup.arcs:
                    folder = build / "cause" / models / corner / name / arc.name
                    netlist = benches.include(setup.copy.path, folder)
                    lumped.append(LumpedJob(
                        f"cause/{models}/{corner}/{name}/{arc.name}", folder, corner, conventions, setup.view,
                        setup.subckt, arc, [Point(POINT, SLEW, LOAD, benches.step_for(SLEW, conventions))],
                        text + "\n" + netlist, lambda slew, load: (0.0, OUTPUT_SLEW_GUESS)))
                    plans.append((models, corner, conventions, setup, arc))

        # kit tables of the same arcs
        for name, setup in setups.items():
            for arc in setup.arcs:
                for edge in flow.EDGES:
                    row = rows.setdefault((name, arc.name, edge), Row(name, arc.name, edge,
                                                                      side_states=arc.side_states))
                    value = kit_delay(corner, name, arc.related, arc.output, edge, conventions, kit_name)
                    row.delays.setdefault("kit", {})[corner] = value.delay
                    row.kit_groups[corner] = value

    results = benches.run_settled(lumped, build / "cache", jobs)
    for (models, corner, conventions, setup, arc), result in zip(plans, results):
        point = Point(POINT, SLEW, LOAD)
        where = str(result.decks[POINT])
        vout = benches.swing(setup.view, conventions, arc.output)
        got = benches.lumped_values(result.values, point, arc.sense, len(arc.side_states), vout, conventions,
                                    where)
        for edge, (delay, _, _) in got.items():
            row = rows[(setup.view.name, arc.name, edge)]
            row.delays.setdefault(models, {})[corner] = delay
            row.decks.setdefault(models, {})[corner] = where
    return list(rows.values())


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def short(name: str) -> str:
    return name.removeprefix(kit.CELL_PREFIX)


def report(rows: list[Row], corners: list[str], command: str) -> str:
    others = [corner for corner in corners if corner != BASE]
    several = sorted({f"{short(row.cell)} {row.arc}" for row in rows
                      for value in row.kit_groups.values() if value.groups > 1})
    held = list(dict.fromkeys(
        f"{short(row.cell)} {row.arc} ({', '.join(f'{pin}={level}' for pin, level in state.items())})"
        for row in rows for state in row.side_states if state))
    many = sorted({f"{short(row.cell)} {row.arc}" for row in rows if len(row.side_states) > 1})
    lines = [
        "# Kit corners against the legacy and combined device models",
        "",
        "## 1. Bench",
        "",
        "The kit's ss and ff Liberty tables lie wider apart than the corners of the combined device models "
        "that the characterisation uses. This bench measures, per arc and output edge, whether the legacy "
        "discrete models of the kit (`.lib` sections tt, ss and ff of the legacy ngspice model library, "
        "libs.tech/ngspice) explain that spread. It only reports, and no figure of a written library comes "
        "from the legacy models.",
        "",
        f"Every arc of the {len({row.cell for row in rows})} combinational cells is simulated at one point, "
        f"an input slew of {SLEW * 1e12:g} ps between the corner's slew thresholds and a load of "
        f"{LOAD * 1e15:g} fF, on the C-only extraction of the kit's layout. The input edge has the driver "
        "waveform of the lumped bench, and the corner's thresholds, supplies and temperature come from the "
        "kit Liberty of that corner. Each corner runs once with the combined models and once with the legacy "
        "models, with the same decks apart from the `.lib` line.",
        "",
        "Side pins are held at the sensitising state found from the cell's function"
        + (f": {', '.join(held)}." if held else ".")
        + (" Where an arc has several such states, the slowest is kept: " + ", ".join(many) + "."
           if many else " Every arc has exactly one such state."),
        "",
        "The kit delay is the bilinear interpolation of the arc's cell_rise or cell_fall table in the kit "
        "Liberty of the corner, at the same slew and load. "
        + ("Every arc has exactly one timing group in the kit, with no when condition."
           if not several else
           "Where the kit gives several timing groups for an arc, the slowest is kept: "
           + ", ".join(several) + "."),
        "",
        "## 2. Cause rule",
        "",
        f"The legacy models are named as the cause for an arc, edge and corner pair only where the kit's "
        f"ratio lies within {SHARE * 100:g} % of the legacy ratio and more than {SHARE * 100:g} % from the "
        "combined one (|kit/legacy - 1| <= 0.05 and |kit/combined - 1| > 0.05), the relative share of the "
        "held-out rule. Elsewhere the three ratios are given without a cause.",
        "",
        "## 3. Corner ratios",
        "",
        "The ratios of the delay at each corner to the delay at tt are listed below.",
        "",
    ]
    head = ["cell", "arc", "edge"]
    rule = ["---", "---", "---"]
    for corner in others:
        head += [f"{corner}/tt kit", f"{corner}/tt legacy", f"{corner}/tt combined", f"{corner} cause"]
        rule += ["---:", "---:", "---:", "---"]
    lines += ["| " + " | ".join(head) + " |", "|" + "|".join(rule) + "|"]
    for row in rows:
        cells = [short(row.cell), row.arc, row.edge]
        for corner in others:
            cells += [f"{row.ratio(source, corner):.2f}" for source in SOURCES]
            cells.append(row.cause(corner) or "none")
        lines.append("| " + " | ".join(cells) + " |")

    named = [(row, corner) for row in rows for corner in others if row.cause(corner)]
    lines += ["", f"The legacy models are named for {len(named)} of {len(rows) * len(others)} arc, edge and "
              "corner pairs."]
    unnamed = {"both": [], "neither": [], "combined": []}
    for row in rows:
        for corner in others:
            if row.cause(corner):
                continue
            near = row.near(corner)
            kind = "both" if len(near) == 2 else "neither" if not near else "combined"
            unnamed[kind].append(f"{short(row.cell)} {row.arc} {row.edge} {corner}/tt")
    texts = {"both": "both model sets lie within the bound of the kit's ratio",
             "neither": "neither model set lies within the bound of the kit's ratio",
             "combined": "only the combined models lie within the bound of the kit's ratio"}
    for kind, pairs in unnamed.items():
        if pairs:
            lines.append(f"No cause is named where {texts[kind]}: {', '.join(pairs)}.")

    lines += ["", "## 4. Delays", "",
              "The delays behind the ratios are listed below, in ps.", ""]
    head = ["cell", "arc", "edge"]
    rule = ["---", "---", "---"]
    for corner in corners:
        head += [f"{corner} {source}" for source in SOURCES]
        rule += ["---:"] * len(SOURCES)
    lines += ["| " + " | ".join(head) + " |", "|" + "|".join(rule) + "|"]
    for row in rows:
        cells = [short(row.cell), row.arc, row.edge]
        for corner in corners:
            cells += [f"{row.delays[source][corner] * 1e12:.1f}" for source in SOURCES]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## 5. Run", "",
              f"Every figure above was made by `{command}`, run in the root of the tree of the commit that "
              "adds this report. Its decks are under build/cause/<models>/<corner>/<cell>/<arc>/deck.sp."]
    return "\n".join(lines) + "\n"


def write_record(rows: list[Row], path: Path) -> None:
    """The delays of every arc, edge, source and corner, which findings reads."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([{"cell": row.cell, "arc": row.arc, "edge": row.edge, "delays": row.delays}
                                for row in rows], indent=1) + "\n")
