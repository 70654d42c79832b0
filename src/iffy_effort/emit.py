# ----------------------------------------------------------------------
# emit.py  Liberty library from the lumped fits of a corner
# ----------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
import tomllib
from pathlib import Path
from typing import Callable

from . import fit, kit, liberty, logic

CELL_ATTRIBUTES = ("always_on", "cell_footprint")
# Written on the pins of a latch, whose enable sta must see as a clock
LATCH_PIN_ATTRIBUTES = ("isolation_cell_data_pin", "isolation_cell_enable_pin")
TABLE_MODELS = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
}


# STA interpolates a check table between its points. A fit whose check
# tables were written on a fixed grid, with no refinement until every
# midpoint holds, leaves the cell out.
CHECKS_NOT_JUDGED = ("setup, hold and pulse-width tables are not judged between their grid points, "
                     "so the cell is not characterised within the bound")
CHECKS_MISS = "the refinement of its check grids ended with midpoints that miss the bound"
CHECKS_FAILED = "its check grids could not be tabulated"


class EmitError(Exception):
    pass


# ----------------------------------------------------------------------
# Signed and left-out corners
# ----------------------------------------------------------------------
# A corner is signed where the sign-off configuration names its library.
# Every other characterised corner is still written, and its kit median is
# measured by the corners configuration, whose report gives the figure.
CONFIGURATION = Path("signoff/iffy_effort.toml")
CORNERS_REPORT = Path("build/signoff/iffy_effort_corners/report.json")
PENDING = Path("signoff/pending")
MEDIAN_BOUND = 10.0     # % for extracted netlists, signoff's reference check


def signed_corners(configuration: Path = CONFIGURATION) -> set[str]:
    if not configuration.is_file():
        raise EmitError(f"{configuration} is missing, so no corner can be called signed")
    try:
        data = tomllib.loads(configuration.read_text())
    except tomllib.TOMLDecodeError as error:
        raise EmitError(f"{configuration}: {error}")
    return {corner["name"] for corner in data.get("corner", []) if corner.get("lib")}


def library_path(build: Path, corner: str) -> Path:
    return build / "lib" / corner / f"iffy_effort_{corner}.lib"


def file_hash(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def library_body(text: str) -> str:
    """A written library without its leading comment, which holds the corner's status."""
    if not text.startswith("/*\n") or "\n */\n" not in text:
        raise EmitError("a written library starts with its comment block")
    return text.split("\n */\n", 1)[1]


def read_corners_report(report: Path) -> dict:
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise EmitError(f"{report} is not JSON: {error}")
    if not isinstance(data, dict):
        raise EmitError(f"{report} holds no report")
    return data


def recorded_hash(data: dict, library: Path) -> str | None:
    """The hash that signoff recorded for a library among the inputs of its run."""
    inputs = data.get("inputs")
    if not isinstance(inputs, dict):
        return None
    for name, value in inputs.items():
        if Path(name).resolve() == library.resolve():
            return value
    return None


def measured_median(corner: str, report: Path = CORNERS_REPORT, library: Path | None = None,
                    body: str | None = None) -> tuple[float | None, str]:
    """Kit median of a corner from the corners run, or None and the reason where that run
    did not measure these very tables."""
    if not report.is_file():
        return None, f"{report} is missing"
    data = read_corners_report(report)
    value = data.get("figures", {}).get(f"kit_median_error_{corner}_extracted_pct")
    if value is None:
        return None, f"{report} gives no median at {corner}"
    library = library_path(Path("build"), corner) if library is None else library
    recorded = recorded_hash(data, library)
    if recorded is None:
        return None, f"{report} gives no hash of {library}"
    # The median holds for the tables that signoff read. A library written
    # since then, or about to be written with other tables, has none yet.
    if not library.is_file() or file_hash(library) != recorded:
        return None, f"{report} measured another {library}"
    if body is not None and library_body(library.read_text()) != body:
        return None, f"{report} measured other tables than the ones written now"
    return float(value), ""


def pending_reason(corner: str, pending: Path = PENDING) -> str | None:
    """The reason of the corner's row on the open-items list, or None."""
    if not pending.is_file():
        return None
    for line in pending.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key == f"project:corner:{corner}":
            return reason.strip()
    return None


def corner_status(corner: str, configuration: Path = CONFIGURATION, report: Path = CORNERS_REPORT,
                  pending: Path = PENDING, library: Path | None = None, body: str | None = None) -> str:
    median, why_not = measured_median(corner, report, library, body)
    measured = (f"kit median {median:.1f} % against {MEDIAN_BOUND:g} % ({report})" if median is not None
                else f"kit median not measured yet ({why_not})")
    if corner in signed_corners(configuration):
        return f"signed: {configuration} names this library; {measured}"
    reason = pending_reason(corner, pending)
    why = f"; {pending}: {reason}" if reason else f"; {pending} has no project:corner:{corner} row"
    return f"left out of the signed configuration ({configuration} names no {corner} library); {measured}{why}"


def load_fit(build: Path, corner: str) -> dict:
    path = build / "fit" / corner / "model.json"
    if not path.is_file():
        raise EmitError(f"{path} is missing; run iffy-effort fit first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise EmitError(f"{path} is not JSON: {error}")
    if data.get("corner") != corner:
        raise EmitError(f"{path} holds corner {data.get('corner')!r}, not {corner}")
    return data


def missing_groups(view: kit.CellView, cell: dict) -> list[str]:
    """Kit timing groups of a cell that its fit does not characterise."""
    built = {(arc["output"], arc["related"], arc["timing_type"]) for arc in cell.get("arcs", [])}
    checks = cell.get("constraints")
    if checks:
        data, enable = checks["constrained_pin"], checks["related_pin"]
        built |= {(data, enable, "setup_falling"), (data, enable, "hold_falling"),
                  (enable, enable, "min_pulse_width")}
    missing = []
    for item in logic.unbuilt_kit_timing(view, built):
        pin, related, kind = item.pin, item.timing.related_pin, item.timing.timing_type
        if related == pin:
            missing.append(f"{pin} {kind}")
        elif logic.is_check(kind):
            missing.append(f"{pin} {kind} against {related}")
        else:
            missing.append(f"{related} to {pin} {kind}")
    return list(dict.fromkeys(missing))


def written_range(arc: dict) -> dict:
    written = arc.get("written")
    if written is None:
        raise EmitError(f"arc {arc.get('related')}-{arc.get('output')} has no written range in its fit")
    return written


def arc_tables(arc: dict) -> liberty.TimingGroup:
    """Tables of one arc on its written range, whose corners are a knot and a fitted load."""
    cin = arc["cin"]
    written = written_range(arc)
    tolerance = 1 + fit.DOMAIN_TOLERANCE
    knots = [k for k in arc["knots"] if k <= written["slew_top"] * tolerance]
    loads = [h * cin for h in arc["fitted_h"] if h * cin <= written["load_top"] * tolerance]
    models = {name: fit.Model.from_json(arc["edges"][edge][quantity]["model"])
              for name, (edge, quantity) in TABLE_MODELS.items()}
    functions = [lambda slew, load, m=model: m(slew, load / cin) for model in models.values()]
    slews, loads = liberty.refine_axes(functions, knots, loads)
    tables = {name: liberty.table_from(f, slews, loads) for name, f in zip(models, functions)}
    return liberty.TimingGroup(related_pin=arc["related"], timing_sense=arc["sense"],
                               timing_type=arc["timing_type"], **tables)


def latch_pin(written: liberty.InputPin, pin: kit.Pin, cell: dict, view: kit.CellView) -> None:
    """Clock and isolation flags of a latch pin, its setup and hold or its pulse width."""
    checks = cell.get("constraints")
    if not checks:
        raise EmitError(f"{view.name} has no setup, hold or pulse width in its fit")
    written.clock = pin.attributes.get("clock") == "true"
    written.attributes = {k: pin.attributes[k] for k in LATCH_PIN_ATTRIBUTES if k in pin.attributes}
    if pin.name == checks["constrained_pin"]:
        for timing_type in ("setup_falling", "hold_falling"):
            tables = {}
            for edge in ("rise", "fall"):
                table = checks[timing_type][edge]
                tables[edge] = liberty.Table(table["index_1"], table["index_2"], table["values"])
            written.constraints.append(liberty.ConstraintGroup(checks["related_pin"], timing_type, tables["rise"],
                                                               tables["fall"]))
    if pin.name == checks["related_pin"]:
        width = checks["min_pulse_width"]
        written.pulse_width = liberty.PulseWidth(width["index_1"], width["values"], checks["output"])


def checks_status(checks: dict) -> str | None:
    """Why the check tables of a fit keep its cell out, or None where they hold between their points."""
    if "failed" in checks:
        return f"{CHECKS_FAILED}: {checks['failed']}"
    if "refinement" not in checks:
        return CHECKS_NOT_JUDGED
    rounds = checks["refinement"]
    if not rounds or rounds[-1]["misses"]:
        return CHECKS_MISS
    return None


def lib_cell(name: str, cell: dict, view: kit.CellView) -> liberty.LibCell:
    top_slew = min(written_range(arc)["slew_top"] for arc in cell["arcs"])
    inputs = []
    equivalent = cell.get("pin_capacitance", {})
    for pin in view.inputs:
        if pin.name not in cell["cin"]:
            raise EmitError(f"{name} pin {pin.name} has no measured capacitance")
        if pin.name not in equivalent:
            raise EmitError(f"{name} pin {pin.name} has no delay-equivalent capacitance")
        written = liberty.InputPin(pin.name, cell["cin"][pin.name], pin.related_power_pin,
                                   pin.related_ground_pin, max_transition=top_slew,
                                   rise_capacitance=equivalent[pin.name]["rise"]["written"],
                                   fall_capacitance=equivalent[pin.name]["fall"]["written"])
        if view.latch is not None:
            latch_pin(written, pin, cell, view)
        inputs.append(written)
    outputs = []
    for pin in view.outputs:
        arcs = [arc for arc in cell["arcs"] if arc["output"] == pin.name]
        if not arcs:
            raise EmitError(f"{name} output {pin.name} has no characterised arc")
        outputs.append(liberty.OutputPin(
            name=pin.name, function=pin.function, related_power_pin=pin.related_power_pin,
            related_ground_pin=pin.related_ground_pin,
            max_capacitance=min(written_range(arc)["load_top"] for arc in arcs), max_transition=top_slew,
            timing=[arc_tables(arc) for arc in arcs],
            power_down_function=pin.attributes.get("power_down_function")))
    attributes = {k: v for k, v in view.attributes.items() if k in CELL_ATTRIBUTES}
    return liberty.LibCell(name=name, area=view.area, pg_pins=view.pg_pins, inputs=inputs,
                           outputs=outputs, latch=view.latch, attributes=attributes)


def emit(build: Path, corner: str, out: Path, command: str, kit_name: str | None = None,
         status_of: Callable[[Path, str], str] | None = None) -> tuple[Path, list[str], str | None]:
    """Writes the corner's library. status_of gives the corner's status from the path of the
    library and its text below the comment, before the file is replaced."""
    data = load_fit(build, corner)
    conventions = kit.read_conventions(corner, kit_name)
    names = list(data["cells"])
    views = kit.read_cells(corner, names, kit_name)
    smallest = min(c for cell in data["cells"].values() for c in cell["cin"].values())
    if not fit.LOAD_FLOOR < smallest:
        raise EmitError(f"the load axis starts at {fit.LOAD_FLOOR * 1e15:.2f} fF, not below the smallest "
                        f"input capacitance {smallest * 1e15:.2f} fF")

    cells = []
    left_out = []
    for name, cell in data["cells"].items():
        missing = missing_groups(views[name], cell)
        if missing:
            left_out.append(f"{name}/{corner}: kit timing groups not characterised: {', '.join(missing)}")
        elif not cell["passed"]:
            left_out.append(f"{name}/{corner}: held-out worst {cell['heldout_worst']:.2f} of the bound")
        elif cell.get("constraints") and (why := checks_status(cell["constraints"])):
            left_out.append(f"{name}/{corner}: {why}")
        else:
            cells.append(lib_cell(name, cell, views[name]))
    if not cells:
        raise EmitError(f"no cell at {corner} passed its held-out bound")

    kinds = {cell["netlist"].get("kind", "extracted") for cell in data["cells"].values()}
    if len(kinds) != 1:
        raise EmitError(f"the fit at {corner} mixes netlist kinds ({', '.join(sorted(kinds))})")
    basis = ("C-only extractions of the kit's layout" if kinds == {"extracted"}
             else "the kit's plain netlists, not the extracted ones that signoff simulates")
    written = {cell.name for cell in cells}
    committed = [name for name, cell in data["cells"].items() if cell.get("committed") and name in written]

    library = f"iffy_effort_{corner}"
    path = library_path(out, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    comment = [
        f"{library}: written by iffy-effort emit-lib from build/fit/{corner}/model.json",
        f"command: {command}",
        "Tables are the fitted lumped-load model of the project's own ngspice runs",
        f"({data['ngspice']}, kit Liberty {conventions.library} for the header)",
        f"on {basis}.",
        "Every input edge had the driver waveform of src/iffy_effort/templates/driver_waveform.txt,",
        "which signoff/iffy_effort.toml gives under [models] waveform, and started from the",
        "operating point before it. rise_capacitance and fall_capacitance are delay-equivalent",
        "loads from chains of like cells.",
    ]
    if committed:
        comment.append("Written from committed fits (src/iffy_effort/coefficients/): " + ", ".join(committed) + ".")
    body = liberty.library_text(library, conventions, cells)
    status = None
    if status_of is not None:
        status = status_of(path, body)
        comment.append(f"Corner {corner}: {status}.")
    path.write_text(liberty.comment_text(comment) + body)
    (path.parent / "left_out.txt").write_text("".join(line + "\n" for line in left_out))
    return path, left_out, status
