# ----------------------------------------------------------------------
# coefficients.py  Committed fits of cells outside the CI sample
# ----------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
from pathlib import Path

from . import kit, logic

FOLDER = Path(__file__).resolve().parent / "coefficients"
COMMAND = "iffy-effort coefficients --cells {cells} --corners {corners}"
FORMAT = 2


class CoefficientError(Exception):
    pass


def path_of(corner: str, cell: str, folder: Path = FOLDER) -> Path:
    return folder / corner / f"{kit.full_name(cell)}.json"


# ----------------------------------------------------------------------
# Writing from a fit
# ----------------------------------------------------------------------

def write(fit_data: dict, cells: list[str], command: str, folder: Path = FOLDER) -> list[Path]:
    corner = fit_data["corner"]
    written = []
    for cell in cells:
        name = kit.full_name(cell)
        if name not in fit_data["cells"]:
            raise CoefficientError(f"{name} has no fit at {corner} to commit")
        entry = fit_data["cells"][name]
        if not entry["passed"]:
            raise CoefficientError(f"{name} missed its held-out bound at {corner} "
                                   f"({entry['heldout_worst']:.2f}), so its fit is not committed")
        # the build folder of the generating run means nothing to a reader
        entry = {**entry, "netlist": {**entry["netlist"], "path": f"build/netlists/{name}.spice"}}
        path = path_of(corner, name, folder)
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"generated": f"written by {command}; do not edit", "format": FORMAT, "cell": name,
                  "corner": corner, "ngspice": fit_data["ngspice"], "fit": entry}
        path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        written.append(path)
    return written


# ----------------------------------------------------------------------
# Reading into a fit
# ----------------------------------------------------------------------

def read(corner: str, cell: str, netlist: Path, kit_name: str | None = None, folder: Path = FOLDER) -> dict:
    """The committed fit of one cell, checked against the kit and the netlist in use."""
    name = kit.full_name(cell)
    path = path_of(corner, name, folder)
    if corner not in kit.CORNERS:
        raise CoefficientError(f"{path}: corner {corner} is not one of the kit's ({', '.join(kit.CORNERS)})")
    if not path.is_file():
        raise CoefficientError(f"{path}: no committed coefficients for {name} at {corner}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CoefficientError(f"{path}: not JSON ({error})")
    for key in ("format", "cell", "corner", "fit"):
        if key not in record:
            raise CoefficientError(f"{path}: no {key!r}")
    if record["format"] != FORMAT:
        raise CoefficientError(f"{path}: format {record['format']}, not {FORMAT}")
    if record["cell"] != name or record["corner"] != corner:
        raise CoefficientError(f"{path}: holds {record['cell']} at {record['corner']}, not {name} at {corner}")

    # the cell must be the kit's, with every arc that its function gives
    try:
        view = kit.read_cells(corner, [name], kit_name)[name]
    except kit.KitError as error:
        raise CoefficientError(f"{path}: {error}")
    entry = record["fit"]
    have = {(arc.get("related"), arc.get("output")) for arc in entry.get("arcs", [])}
    for arc in logic.cell_arcs(view):
        if (arc.related_pin, arc.output) not in have:
            raise CoefficientError(f"{path}: {name} lacks the arc {arc.related_pin} to {arc.output}")
    for key in ("cin", "steady_slew", "passed", "heldout_worst", "netlist"):
        if key not in entry:
            raise CoefficientError(f"{path}: the fit of {name} has no {key!r}")

    # a fit of another netlist is stale
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    if entry["netlist"].get("sha256") != digest:
        raise CoefficientError(f"{path}: fitted on another netlist of {name} than {netlist} "
                               f"(regenerate with {COMMAND.format(cells='LIST', corners=corner)})")
    return {**entry, "committed": f"{corner}/{path.name}"}
