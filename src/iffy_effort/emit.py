# ----------------------------------------------------------------------
# emit.py  Liberty library from the lumped fits of a corner
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from . import fit, kit, liberty, logic

CELL_ATTRIBUTES = ("always_on", "cell_footprint")
TABLE_MODELS = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
}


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


def measured_median(corner: str, report: Path = CORNERS_REPORT) -> float | None:
    """Kit median of a corner from the corners run, or None where that run has not been made."""
    if not report.is_file():
        return None
    try:
        figures = json.loads(report.read_text()).get("figures", {})
    except json.JSONDecodeError as error:
        raise EmitError(f"{report} is not JSON: {error}")
    value = figures.get(f"kit_median_error_{corner}_extracted_pct")
    return None if value is None else float(value)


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
                  pending: Path = PENDING) -> str:
    median = measured_median(corner, report)
    measured = (f"kit median {median:.1f} % against {MEDIAN_BOUND:g} % ({report})" if median is not None
                else f"kit median not measured yet ({report} is missing)")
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


def arc_tables(arc: dict) -> liberty.TimingGroup:
    cin = arc["cin"]
    models = {name: fit.Model.from_json(arc["edges"][edge][quantity]["model"])
              for name, (edge, quantity) in TABLE_MODELS.items()}
    functions = [lambda slew, load, m=model: m(slew, load / cin) for model in models.values()]
    slews, loads = liberty.refine_axes(functions, arc["knots"], [h * cin for h in arc["fitted_h"]])
    tables = {name: liberty.table_from(f, slews, loads) for name, f in zip(models, functions)}
    return liberty.TimingGroup(related_pin=arc["related"], timing_sense=arc["sense"],
                               timing_type=arc["timing_type"], **tables)


def lib_cell(name: str, cell: dict, view: kit.CellView) -> liberty.LibCell:
    top_slew = max(arc["knots"][-1] for arc in cell["arcs"])
    inputs = []
    equivalent = cell.get("pin_capacitance", {})
    for pin in view.inputs:
        if pin.name not in cell["cin"]:
            raise EmitError(f"{name} pin {pin.name} has no measured capacitance")
        if pin.name not in equivalent:
            raise EmitError(f"{name} pin {pin.name} has no delay-equivalent capacitance")
        inputs.append(liberty.InputPin(pin.name, cell["cin"][pin.name], pin.related_power_pin,
                                       pin.related_ground_pin, max_transition=top_slew,
                                       rise_capacitance=equivalent[pin.name]["rise"]["written"],
                                       fall_capacitance=equivalent[pin.name]["fall"]["written"]))
    outputs = []
    for pin in view.outputs:
        arcs = [arc for arc in cell["arcs"] if arc["output"] == pin.name]
        if not arcs:
            raise EmitError(f"{name} output {pin.name} has no characterised arc")
        outputs.append(liberty.OutputPin(
            name=pin.name, function=pin.function, related_power_pin=pin.related_power_pin,
            related_ground_pin=pin.related_ground_pin,
            max_capacitance=max(arc["load_top"] for arc in arcs), max_transition=top_slew,
            timing=[arc_tables(arc) for arc in arcs],
            power_down_function=pin.attributes.get("power_down_function")))
    attributes = {k: v for k, v in view.attributes.items() if k in CELL_ATTRIBUTES}
    return liberty.LibCell(name=name, area=view.area, pg_pins=view.pg_pins, inputs=inputs,
                           outputs=outputs, latch=view.latch, attributes=attributes)


def emit(build: Path, corner: str, out: Path, command: str, kit_name: str | None = None,
         status: str | None = None) -> tuple[Path, list[str]]:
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
        elif cell["passed"]:
            cells.append(lib_cell(name, cell, views[name]))
        else:
            left_out.append(f"{name}/{corner}: held-out worst {cell['heldout_worst']:.2f} of the bound")
    if not cells:
        raise EmitError(f"no cell at {corner} passed its held-out bound")

    kinds = {cell["netlist"].get("kind", "extracted") for cell in data["cells"].values()}
    if len(kinds) != 1:
        raise EmitError(f"the fit at {corner} mixes netlist kinds ({', '.join(sorted(kinds))})")
    basis = ("C-only extractions of the kit's layout" if kinds == {"extracted"}
             else "the kit's plain netlists, not the extracted ones that signoff simulates")
    committed = [name for name, cell in data["cells"].items() if cell.get("committed")]

    library = f"iffy_effort_{corner}"
    path = out / "lib" / corner / f"{library}.lib"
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
    if status is not None:
        comment.append(f"Corner {corner}: {status}.")
    if committed:
        comment.append("Written from committed fits (src/iffy_effort/coefficients/): " + ", ".join(committed) + ".")
    liberty.write_library(path, library, conventions, cells, comment)
    (path.parent / "left_out.txt").write_text("".join(line + "\n" for line in left_out))
    return path, left_out
