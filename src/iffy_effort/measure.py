# ----------------------------------------------------------------------
# measure.py  Measurement tables in SI units
# ----------------------------------------------------------------------
from __future__ import annotations

import csv
import math
from pathlib import Path

# imposed is the slew of the point's driver waveform: t_in itself on a first
# stage, and the chain's input on a later one, which report_dcalc's rows name too
COLUMNS = ["cell", "arc", "edge", "corner", "context", "stage", "h", "t_in", "delay", "slew",
           "load", "role", "state", "deck", "imposed"]
NUMERIC = {"stage": int, "h": float, "t_in": float, "delay": float, "slew": float, "load": float,
           "state": int, "imposed": float}

# report_dcalc of the kit Liberty on the chains, with the input slew it used
DCALC_COLUMNS = ["cell", "arc", "corner", "state", "fanout", "stage", "instance", "edge_in", "edge_out",
                 "imposed", "t_in", "load", "delay", "slew"]
DCALC_NUMERIC = {"state": int, "fanout": int, "stage": int, "imposed": float, "t_in": float, "load": float,
                 "delay": float, "slew": float}


class MeasureError(Exception):
    pass


def write_rows(path: Path, rows: list[dict], columns: list[str] = COLUMNS) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            missing = [c for c in columns if c not in row]
            if missing:
                raise MeasureError(f"{path}: row lacks {', '.join(missing)}")
            writer.writerow({c: _text(row[c]) for c in columns})
    temporary.replace(path)


def read_rows(path: Path, columns: list[str] = COLUMNS, numeric: dict | None = None) -> list[dict]:
    numeric = NUMERIC if numeric is None else numeric
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise MeasureError(f"{path}: columns {reader.fieldnames} are not {columns}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            row = dict(raw)
            for column, kind in numeric.items():
                try:
                    row[column] = kind(raw[column])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}:{number}: {column} is {raw[column]!r}")
                if kind is float and not math.isfinite(row[column]):
                    raise MeasureError(f"{path}:{number}: {column} is not finite")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no measurement")
    return rows


def _text(value: object) -> str:
    if isinstance(value, float):
        return repr(value)
    return str(value)


# ----------------------------------------------------------------------
# Figures that signoff judges
# ----------------------------------------------------------------------
def figure_line(name: str, value: float) -> str:
    """A figure for signoff as 'name = number', at full precision: rounded to a
    few decimals, 1.00004 would print as 1.0000 and pass a bound of 1."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is {value}, not a number that can be judged")
    return f"{name} = {value!r}"
