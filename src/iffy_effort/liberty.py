# ----------------------------------------------------------------------
# liberty.py  NLDM tables, axis refinement and Liberty writer
# ----------------------------------------------------------------------
from __future__ import annotations

from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from iffy_effort import kit
from iffy_effort.fit import bound


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Writer input
# ----------------------------------------------------------------------
@dataclass
class Table:
    index_1: list[float]            # input transition, s
    index_2: list[float]            # output load, F
    values: list[list[float]]       # s, values[i][j] at (index_1[i], index_2[j])


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str | None = None


@dataclass
class ConstraintGroup:
    related_pin: str
    timing_type: str                # setup_falling, hold_falling, ...
    rise_constraint: Table          # related pin transition by constrained pin transition, s
    fall_constraint: Table


@dataclass
class PulseWidth:
    index_1: list[float]            # the pin's own transition, s
    values: list[float]             # least high pulse, s
    related_output_pin: str | None = None


@dataclass
class InputPin:
    name: str
    capacitance: float              # F
    related_power_pin: str
    related_ground_pin: str
    max_transition: float | None = None        # s
    rise_capacitance: float | None = None      # F
    fall_capacitance: float | None = None      # F
    clock: bool | None = None
    attributes: dict[str, str] = field(default_factory=dict)
    constraints: list[ConstraintGroup] = field(default_factory=list)
    pulse_width: PulseWidth | None = None


@dataclass
class OutputPin:
    name: str
    function: str
    related_power_pin: str
    related_ground_pin: str
    max_capacitance: float          # F
    max_transition: float           # s
    timing: list[TimingGroup]
    power_down_function: str | None = None


@dataclass
class LibCell:
    name: str
    area: float                     # um2
    pg_pins: list[kit.PgPin]
    inputs: list[InputPin]
    outputs: list[OutputPin]
    latch: kit.Latch | None = None
    attributes: dict[str, str] = field(default_factory=dict)


# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

Function = Callable[[float, float], float]


def _check_axis(axis: Sequence[float], name: str) -> list[float]:
    points = [float(value) for value in axis]
    if len(points) < 2:
        raise LibertyError(f"{name} needs at least 2 points, has {len(points)}")
    for low, high in zip(points, points[1:]):
        if not low < high:
            raise LibertyError(f"{name} is not strictly increasing at {low!r}, {high!r}")
    return points


def _check_values(index_1: list[float], index_2: list[float],
                  values: Sequence[Sequence[float]]) -> None:
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"values are not {len(index_1)} x {len(index_2)}")


def _interval(axis: list[float], value: float) -> int:
    # End intervals carry on outside the grid for extrapolation
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(index_1: Sequence[float], index_2: Sequence[float],
             values: Sequence[Sequence[float]], x: float, y: float) -> float:
    index_1 = _check_axis(index_1, "index_1")
    index_2 = _check_axis(index_2, "index_2")
    _check_values(index_1, index_2, values)

    i = _interval(index_1, x)
    j = _interval(index_2, y)
    t = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (y - index_2[j]) / (index_2[j + 1] - index_2[j])

    return ((1 - t) * (1 - u) * values[i][j]
            + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1]
            + t * u * values[i + 1][j + 1])


def interpolate(table: Table, x: float, y: float, tolerance: float = 1e-6) -> float:
    """Bilinear reading of a written table inside its index only: a point past either
    top, such as a load past max_capacitance, is refused rather than extrapolated."""
    for name, axis, value in (("index_1", table.index_1, x), ("index_2", table.index_2, y)):
        low, high = axis[0], axis[-1]
        if not low - tolerance * abs(low) <= value <= high + tolerance * abs(high):
            raise LibertyError(f"{value!r} lies outside {name}, {low!r} to {high!r}")
    return bilinear(table.index_1, table.index_2, table.values, x, y)


def table_from(function: Function, axis_1: Sequence[float],
               axis_2: Sequence[float]) -> Table:
    axis_1 = _check_axis(axis_1, "axis_1")
    axis_2 = _check_axis(axis_2, "axis_2")
    values = [[float(function(x, y)) for y in axis_2] for x in axis_1]
    return Table(axis_1, axis_2, values)


# ----------------------------------------------------------------------
# Axis refinement
# ----------------------------------------------------------------------
# A centre point splits both axes only when it is clearly worse than the
# edge midpoints. A function of one variable gives equal centre and edge
# errors, and rounding alone would then add points to the other axis.
CENTRE_MARGIN = 1e-6


@dataclass
class _Worst:
    ratio: float = 0.0
    axes: tuple[int, ...] = ()
    i: int = 0
    j: int = 0


def _sampler(function: Function) -> Function:
    cache: dict[tuple[float, float], float] = {}

    def sample(x: float, y: float) -> float:
        key = (x, y)
        if key not in cache:
            cache[key] = float(function(x, y))
        return cache[key]

    return sample


def _worst_cell(samplers: list[Function], axis_1: list[float],
                axis_2: list[float], fraction: float) -> _Worst:
    worst = _Worst()

    def ratio(sample: Function, x: float, y: float, estimate: float) -> float:
        exact = sample(x, y)
        return abs(estimate - exact) / (fraction * bound(exact))

    for sample in samplers:
        for i in range(len(axis_1) - 1):
            x0, x1 = axis_1[i], axis_1[i + 1]
            xm = 0.5 * (x0 + x1)
            for j in range(len(axis_2) - 1):
                y0, y1 = axis_2[j], axis_2[j + 1]
                ym = 0.5 * (y0 + y1)
                v00, v01 = sample(x0, y0), sample(x0, y1)
                v10, v11 = sample(x1, y0), sample(x1, y1)

                # edges along axis 1, edges along axis 2, centre
                along_1 = max(ratio(sample, xm, y0, 0.5 * (v00 + v10)),
                              ratio(sample, xm, y1, 0.5 * (v01 + v11)))
                along_2 = max(ratio(sample, x0, ym, 0.5 * (v00 + v01)),
                              ratio(sample, x1, ym, 0.5 * (v10 + v11)))
                centre = ratio(sample, xm, ym, 0.25 * (v00 + v01 + v10 + v11))

                edge = max(along_1, along_2)
                if centre > edge * (1 + CENTRE_MARGIN):
                    cell = _Worst(centre, (1, 2), i, j)
                elif along_1 >= along_2:
                    cell = _Worst(along_1, (1,), i, j)
                else:
                    cell = _Worst(along_2, (2,), i, j)
                if cell.ratio > worst.ratio:
                    worst = cell

    return worst


def _split(axis: list[float], interval: int, name: str, max_points: int) -> None:
    if len(axis) + 1 > max_points:
        raise LibertyError(f"{name} would exceed {max_points} points")
    low, high = axis[interval], axis[interval + 1]
    middle = 0.5 * (low + high)
    if not low < middle < high:
        raise LibertyError(f"{name} interval {low!r}, {high!r} cannot be split")
    axis.insert(interval + 1, middle)


def refine_axes(functions: Sequence[Function], axis_1: Sequence[float],
                axis_2: Sequence[float], fraction: float = 0.1,
                max_points: int = 40) -> tuple[list[float], list[float]]:
    axis_1 = _check_axis(axis_1, "axis_1")
    axis_2 = _check_axis(axis_2, "axis_2")
    if not fraction > 0:
        raise LibertyError(f"fraction must be positive, is {fraction!r}")
    for name, axis in (("axis_1", axis_1), ("axis_2", axis_2)):
        if len(axis) > max_points:
            raise LibertyError(f"{name} already has more than {max_points} points")

    samplers = [_sampler(function) for function in functions]
    while True:
        worst = _worst_cell(samplers, axis_1, axis_2, fraction)
        if worst.ratio <= 1.0:
            return axis_1, axis_2
        if 1 in worst.axes:
            _split(axis_1, worst.i, "axis_1", max_points)
        if 2 in worst.axes:
            _split(axis_2, worst.j, "axis_2", max_points)


# ----------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------
INDENT = "    "


def _number(value: float) -> str:
    # Adding 0.0 turns a negative zero into a plain one
    return format(float(value) + 0.0, ".10g")


def _numbers(values: Sequence[float], scale: float) -> str:
    return ", ".join(_number(value / scale) for value in values)


def _template_name(rows: int, columns: int) -> str:
    return f"del_1_{rows}_{columns}"


def _template(table: Table) -> str:
    return _template_name(len(table.index_1), len(table.index_2))


class _Text:
    def __init__(self) -> None:
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append(INDENT * self.depth + text if text else "")

    def open(self, group: str, *args: str) -> None:
        quoted = ", ".join(f'"{arg}"' for arg in args)
        self.line(f"{group} ({quoted}) {{")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def string(self, name: str, value: str) -> None:
        self.line(f'{name} : "{value}";')

    def number(self, name: str, value: float) -> None:
        self.line(f"{name} : {_number(value)};")


def _tables(cells: list[LibCell]) -> list[Table]:
    return [getattr(group, name)
            for cell in cells
            for pin in cell.outputs
            for group in pin.timing
            for name in TABLES]


def _constraint_tables(cells: list[LibCell]) -> list[Table]:
    return [getattr(group, name)
            for cell in cells
            for pin in cell.inputs
            for group in pin.constraints
            for name in ("rise_constraint", "fall_constraint")]


def _pulse_widths(cells: list[LibCell]) -> list[PulseWidth]:
    return [pin.pulse_width for cell in cells for pin in cell.inputs if pin.pulse_width is not None]


def _constraint_template(table: Table) -> str:
    return f"vio_{len(table.index_1)}_{len(table.index_2)}"


def _pulse_template(width: PulseWidth) -> str:
    return f"constraint_{len(width.index_1)}"


def _write_header(text: _Text, conventions: kit.Conventions) -> None:
    volt = conventions.voltage_scale
    text.string("delay_model", "table_lookup")
    text.string("time_unit", conventions.time_unit)
    text.string("voltage_unit", conventions.voltage_unit)
    text.string("current_unit", conventions.current_unit)
    text.string("leakage_power_unit", conventions.leakage_power_unit)
    text.string("pulling_resistance_unit", conventions.pulling_resistance_unit)
    load, unit = conventions.capacitive_load_unit
    text.line(f'capacitive_load_unit ({_number(load)}, "{unit}");')

    # operating point
    text.open("operating_conditions", conventions.operating_conditions)
    text.number("process", conventions.process)
    text.number("voltage", conventions.voltage / volt)
    text.number("temperature", conventions.temperature)
    text.string("tree_type", "balanced_tree")
    text.close()
    text.string("default_operating_conditions", conventions.operating_conditions)
    text.number("nom_process", conventions.nom_process)
    text.number("nom_voltage", conventions.nom_voltage / volt)
    text.number("nom_temperature", conventions.nom_temperature)

    # thresholds
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        text.number(name, getattr(conventions, name))
    text.number("slew_derate_from_library", conventions.slew_derate)

    # supplies
    for name, voltage in conventions.voltage_map.items():
        text.line(f'voltage_map ("{name}", {_number(voltage / volt)});')


def _write_templates(text: _Text, tables: list[Table], constraints: list[Table] = (),
                     widths: list[PulseWidth] = ()) -> None:
    def ordinals(count: int) -> str:
        return ", ".join(str(n + 1) for n in range(count))

    shapes = sorted({(len(table.index_1), len(table.index_2)) for table in tables})
    for rows, columns in shapes:
        text.open("lu_table_template", _template_name(rows, columns))
        text.string("variable_1", "input_net_transition")
        text.string("variable_2", "total_output_net_capacitance")
        text.line(f'index_1 ("{ordinals(rows)}");')
        text.line(f'index_2 ("{ordinals(columns)}");')
        text.close()
    for name, table in sorted({_constraint_template(table): table for table in constraints}.items()):
        text.open("lu_table_template", name)
        text.string("variable_1", "related_pin_transition")
        text.string("variable_2", "constrained_pin_transition")
        text.line(f'index_1 ("{ordinals(len(table.index_1))}");')
        text.line(f'index_2 ("{ordinals(len(table.index_2))}");')
        text.close()
    for name, width in sorted({_pulse_template(width): width for width in widths}.items()):
        text.open("lu_table_template", name)
        text.string("variable_1", "related_pin_transition")
        text.line(f'index_1 ("{ordinals(len(width.index_1))}");')
        text.close()


def _write_table(text: _Text, name: str, table: Table,
                 conventions: kit.Conventions, template: str | None = None) -> None:
    time, cap = conventions.time_scale, conventions.cap_scale
    text.open(name, template or _template(table))
    text.line(f'index_1 ("{_numbers(table.index_1, time)}");')
    text.line(f'index_2 ("{_numbers(table.index_2, time if template else cap)}");')
    rows = [f'"{_numbers(row, time)}"' for row in table.values]
    lead = "values ("
    for number, row in enumerate(rows):
        last = number == len(rows) - 1
        text.line((lead if number == 0 else " " * len(lead)) + row
                  + (");" if last else ", \\"))
    text.close()


def _write_cell(text: _Text, cell: LibCell, conventions: kit.Conventions) -> None:
    time, cap = conventions.time_scale, conventions.cap_scale
    text.open("cell", cell.name)
    for name, value in cell.attributes.items():
        text.string(name, value)
    text.number("area", cell.area)

    for pg_pin in cell.pg_pins:
        text.open("pg_pin", pg_pin.name)
        text.string("pg_type", pg_pin.pg_type)
        text.string("voltage_name", pg_pin.voltage_name)
        if pg_pin.related_bias_pin is not None:
            text.string("related_bias_pin", pg_pin.related_bias_pin)
        if pg_pin.physical_connection is not None:
            text.string("physical_connection", pg_pin.physical_connection)
        text.close()

    if cell.latch is not None:
        latch = cell.latch
        names = [latch.state] if latch.state_n is None else [latch.state, latch.state_n]
        text.open("latch", *names)
        text.string("enable", latch.enable)
        text.string("data_in", latch.data_in)
        text.close()

    for pin in cell.inputs:
        text.open("pin", pin.name)
        text.string("direction", "input")
        text.number("capacitance", pin.capacitance / cap)
        if pin.rise_capacitance is not None:
            text.number("rise_capacitance", pin.rise_capacitance / cap)
        if pin.fall_capacitance is not None:
            text.number("fall_capacitance", pin.fall_capacitance / cap)
        if pin.max_transition is not None:
            text.number("max_transition", pin.max_transition / time)
        if pin.clock is not None:
            text.string("clock", "true" if pin.clock else "false")
        for name, value in pin.attributes.items():
            text.string(name, value)
        text.string("related_power_pin", pin.related_power_pin)
        text.string("related_ground_pin", pin.related_ground_pin)
        for group in pin.constraints:
            text.open("timing")
            text.string("related_pin", group.related_pin)
            text.string("timing_type", group.timing_type)
            for name in ("rise_constraint", "fall_constraint"):
                table = getattr(group, name)
                _write_table(text, name, table, conventions, _constraint_template(table))
            text.close()
        if pin.pulse_width is not None:
            width = pin.pulse_width
            text.open("timing")
            text.string("related_pin", pin.name)
            if width.related_output_pin is not None:
                text.string("related_output_pin", width.related_output_pin)
            text.string("timing_type", "min_pulse_width")
            text.open("rise_constraint", _pulse_template(width))
            text.line(f'index_1 ("{_numbers(width.index_1, time)}");')
            text.line(f'values ("{_numbers(width.values, time)}");')
            text.close()
            text.close()
        text.close()

    for pin in cell.outputs:
        text.open("pin", pin.name)
        text.string("direction", "output")
        text.string("function", pin.function)
        text.number("max_capacitance", pin.max_capacitance / cap)
        text.number("max_transition", pin.max_transition / time)
        text.string("related_power_pin", pin.related_power_pin)
        text.string("related_ground_pin", pin.related_ground_pin)
        if pin.power_down_function is not None:
            text.string("power_down_function", pin.power_down_function)
        for group in pin.timing:
            text.open("timing")
            text.string("related_pin", group.related_pin)
            if group.timing_sense is not None:
                text.string("timing_sense", group.timing_sense)
            text.string("timing_type", group.timing_type)
            if group.when is not None:
                text.string("when", group.when)
            for name in TABLES:
                _write_table(text, name, getattr(group, name), conventions)
            text.close()
        text.close()

    text.close()


def write_library(path: str | Path, name: str, conventions: kit.Conventions,
                  cells: list[LibCell], comment_lines: list[str]) -> None:
    Path(path).write_text(comment_text(comment_lines) + library_text(name, conventions, cells))


def comment_text(comment_lines: list[str]) -> str:
    """The comment block that heads a written library."""
    text = _Text()

    # A stray terminator in a command line would end the comment early
    text.line("/*")
    for line in comment_lines:
        text.line((" * " + line.replace("*/", "* /")).rstrip())
    text.line(" */")
    return "\n".join(text.lines) + "\n"


def library_text(name: str, conventions: kit.Conventions, cells: list[LibCell]) -> str:
    """The library group, below its comment block."""
    tables = _tables(cells)
    constraints = _constraint_tables(cells)
    widths = _pulse_widths(cells)
    for table in tables + constraints:
        _check_values(_check_axis(table.index_1, "index_1"),
                      _check_axis(table.index_2, "index_2"), table.values)
    for width in widths:
        if len(width.values) != len(_check_axis(width.index_1, "index_1")):
            raise LibertyError(f"a pulse width has {len(width.values)} values for {len(width.index_1)} slews")

    text = _Text()
    text.open("library", name)
    _write_header(text, conventions)
    _write_templates(text, tables, constraints, widths)
    for cell in cells:
        text.line("")
        _write_cell(text, cell, conventions)
    text.close()
    return "\n".join(text.lines) + "\n"
